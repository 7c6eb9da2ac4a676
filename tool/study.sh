#!/bin/sh
# Runs one study deck on one thread: study.sh [-o OPTIONS] DIR DECK NETLIST PROCESS VDD TEMP [PARAM=VALUE ...]
# The passives' corners come from RES and CAP in the environment (typ, bcs or wcs; typ if unset)
# The folder gets the kit's .spiceinit, the corner's models and the cell netlist; the parameters also close the
# deck, so that they override its defaults. cpu.txt holds user and system seconds.
set -e
usage="study: usage: study.sh [-o OPTIONS] DIR DECK NETLIST PROCESS VDD TEMP [PARAM=VALUE ...]"
options=
if [ "$1" = "-o" ]; then
    [ $# -ge 2 ] || { echo "$usage"; exit 2; }
    options=$2
    shift 2
fi
[ $# -ge 6 ] || { echo "$usage"; exit 2; }
dir=$1 deck=$2 netlist=$3 process=$4 vdd=$5 temp=$6
shift 6
[ -n "$PDK_ROOT" ] || { echo "study: PDK_ROOT is not set"; exit 1; }
[ -s "$deck" ] || { echo "study: no deck $deck"; exit 1; }
[ -s "$netlist" ] || { echo "study: no netlist $netlist"; exit 1; }
for passives in "${RES:-typ}" "${CAP:-typ}"; do
    case $passives in
        typ|bcs|wcs) ;;
        *) echo "study: RES and CAP must each be typ, bcs or wcs"; exit 2 ;;
    esac
done
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
rm -rf "$dir"
mkdir -p "$dir"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
cp "$netlist" "$dir/cells.spice"
{
    echo ".lib $models/cornerMOShv.lib mos_$process"
    echo ".lib $models/cornerCAP.lib cap_${CAP:-typ}"
    echo ".lib $models/cornerRES.lib res_${RES:-typ}"
    [ -z "$options" ] || echo ".option $options"
    echo ".temp $temp"
    echo ".param vdd=$vdd vreset=2.0 vthresh=1.0"
} > "$dir/corner.inc"
{
    echo "* study: $deck"
    echo ".include corner.inc"
    echo ".include cells.spice"
    sed -e 1d -e '/^\.include/d' -e '/^\.end$/d' "$deck"
    for param in "$@"; do echo ".param $param"; done
    echo ".end"
} > "$dir/run.sp"
cd "$dir"
status=0
TIMEFORMAT='%U %S' bash -c '{ time PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1; } 2> cpu.txt' || status=$?
if [ $status -ne 0 ] || grep -q 'Timestep too small\|doAnalyses: \|Error' run.log; then
    echo "study: ngspice failed in $dir (see run.log)"
    exit 1
fi
