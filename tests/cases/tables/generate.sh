#!/bin/sh
# Rebuilds the small test tables tt_27.tsv and ss_125.tsv from the kit's models
set -e
cd "$(dirname "$0")/../../.."

bin/lofty-pulse tables -out build/tables-small -corners tt_27,ss_125 \
    -nmos-lengths 1,2 -pmos-lengths 1,2 -vds 0.05,1.65,3.0 -vsb 0,1.0 -vgs-step 0.05 -jobs 2
cp build/tables-small/tt_27.tsv build/tables-small/ss_125.tsv tests/cases/tables/
