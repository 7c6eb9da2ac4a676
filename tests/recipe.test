package require tcltest
namespace import ::tcltest::*
source tool/lofty.tcl

set cases tests/cases/recipe
set scratch build/tests/recipe
file delete -force $scratch
file mkdir $scratch
set spec [::lofty::spec::load spec/lfc.tcl]

proc fresh {} {
    ::lofty::recipe::reset lfc $::spec $::scratch
}

test recipe-worst-1 {worst picks the largest, larger value first} -body {
    ::lofty::recipe::worst {ss_3v0_125c 12.5 tt 9.0} max
} -result {ss_3v0_125c 12.5}

test recipe-worst-2 {worst picks the largest, larger value last} -body {
    ::lofty::recipe::worst {tt 9.0 ss_3v0_125c 12.5} max
} -result {ss_3v0_125c 12.5}

test recipe-worst-3 {worst picks the smallest in both orders} -body {
    list [::lofty::recipe::worst {a 1.0 b 2.0} min] [::lofty::recipe::worst {b 2.0 a 1.0} min]
} -result {{a 1.0} {a 1.0}}

test recipe-worst-4 {worst refuses a value that is no number} -body {
    ::lofty::recipe::worst {a 1.0 b nan?} max
} -returnCodes error -match glob -result {worst: b has no number*}

test recipe-worst-5 {worst refuses an empty list} -body {
    ::lofty::recipe::worst {} max
} -returnCodes error -match glob -result {worst: needs*}

test recipe-corner-1 {locked corners map to tables} -body {
    fresh
    list [::lofty::recipe::table_corner tt] [::lofty::recipe::table_corner ss_3v0_125c] \
            [::lofty::recipe::table_corner ff_3v6_m40c] [::lofty::recipe::table_corner ff_3v6_m40c 125]
} -result {tt_27 ss_125 ff_m40 ff_125}

test recipe-corner-2 {an unknown corner is an error} -body {
    fresh
    ::lofty::recipe::table_corner nokit_27
} -returnCodes error -result {unknown corner nokit_27}

test recipe-corner-3 {a temperature without a table is an error} -body {
    fresh
    ::lofty::recipe::table_corner tt 85
} -returnCodes error -result {no table at 85 C for corner tt}

test recipe-band-1 {a band just under a factor of two is taken} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {1.0 1.999}
    llength [::lofty::recipe::get predictions]
} -result 1

test recipe-band-2 {a band of exactly a factor of two is refused} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {1.0 2.0}
} -returnCodes error -match glob -result {*must hold 1, lie strictly between 0.5 and 2 and be narrower than a factor of two}

test recipe-band-3 {a band that changes sign is refused} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {-0.5 0.9}
} -returnCodes error -match glob -result {*must hold 1, lie strictly between 0.5 and 2 and be narrower than a factor of two}

test recipe-band-4 {a prediction for a row the specification lacks is refused} -body {
    fresh
    ::lofty::recipe::predict speed {tt} 1.0 Hz {0.9 1.1}
} -returnCodes error -result {predict: no row speed in the specification}

test recipe-band-5 {a band from 0.5 is refused, naming the row} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {0.5 1.1}
} -returnCodes error -result {predict: leakage band {0.5 1.1} must hold 1, lie strictly between 0.5 and 2 and be narrower than a factor of two}

test recipe-band-6 {a band from 0.5001 is taken} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {0.5001 1.0001}
    ::lofty::recipe::get predictions
} -result {{leakage {tt temp=125} 10.0 pA 0.5001 1.0001}}

test recipe-band-7 {a band up to 2.0 is refused} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {0.9 2.0}
} -returnCodes error -result {predict: leakage band {0.9 2.0} must hold 1, lie strictly between 0.5 and 2 and be narrower than a factor of two}

test recipe-band-8 {a band up to 1.9999 is taken} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {0.99996 1.9999}
    llength [::lofty::recipe::get predictions]
} -result 1

test recipe-band-9 {a band from 1.0001 is refused} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {1.0001 1.1}
} -returnCodes error -result {predict: leakage band {1.0001 1.1} must hold 1, lie strictly between 0.5 and 2 and be narrower than a factor of two}

test recipe-band-10 {a band up to 0.9999 is refused} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {0.9 0.9999}
} -returnCodes error -result {predict: leakage band {0.9 0.9999} must hold 1, lie strictly between 0.5 and 2 and be narrower than a factor of two}

test recipe-band-16 {a band of exactly a factor of two is refused, though it holds 1 inside 0.5 to 2} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {0.7 1.4}
} -returnCodes error -result {predict: leakage band {0.7 1.4} must hold 1, lie strictly between 0.5 and 2 and be narrower than a factor of two}

test recipe-band-17 {a band just under a factor of two is taken} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {0.7 1.3999}
    llength [::lofty::recipe::get predictions]
} -result 1

test recipe-band-18 {a band of 0.51 to 1.99, which lets a factor of two through, is refused} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {0.51 1.99}
} -returnCodes error -match glob -result {predict: leakage band {0.51 1.99} must hold 1,*}

test recipe-band-19 {a band of no width is refused} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {1 1}
} -returnCodes error -match glob -result {predict: leakage band {1 1} must hold 1,*}

test recipe-band-11 {a band given high end first is refused, the same band low end first is taken} -body {
    fresh
    list [catch {::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {1.2 0.8}} message] $message \
            [catch {::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {0.8 1.2}}]
} -result {1 {predict: leakage band {1.2 0.8} must hold 1, lie strictly between 0.5 and 2 and be narrower than a factor of two} 0}

test recipe-band-12 {a band from 1.5 to 2.5, which a measurement of twice the prediction would pass, is refused} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {1.5 2.5}
} -returnCodes error -result {predict: leakage band {1.5 2.5} must hold 1, lie strictly between 0.5 and 2 and be narrower than a factor of two}

test recipe-band-13 {the bands that lfc predicts with are taken} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} -7.6674 pA {0.75 1.45}
    ::lofty::recipe::predict offset {tt, 3sigma of 40 samples} -10.979 mV {0.66 1.3}
    llength [::lofty::recipe::get predictions]
} -result 2

test recipe-band-14 {a band end of NaN is refused} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {NaN 1.1}
} -returnCodes error -result {predict: leakage band {NaN 1.1} must hold 1, lie strictly between 0.5 and 2 and be narrower than a factor of two}

test recipe-band-15 {a band of one number is refused} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {0.9}
} -returnCodes error -result {predict: leakage band must be two numbers}

test recipe-device-1 {a device without a width is refused} -body {
    fresh
    ::lofty::recipe::device lfc_integrator MN sg13_hv_nmos {l 0.45 ng 1}
} -returnCodes error -result {device lfc_integrator MN has no w}

foreach {name params message} {
    nan      {w NaN l 0.45 ng 1}  {w is 'NaN', not a positive length in um}
    overflow {w 1e400 l 0.45 ng 1} {w is '1e400', not a positive length in um}
    zero     {w 2 l 0 ng 1}       {l is '0', not a positive length in um}
    fingers  {w 2 l 0.45 ng 0}    {ng is '0', not a positive integer}
    half     {w 2 l 0.45 ng 2.5}  {ng is '2.5', not a positive integer}
    no_ng    {w 2 l 0.45}         {has no ng}
} {
    test recipe-device-$name "a device with $params is refused" -body {
        fresh
        ::lofty::recipe::device lfc_integrator MN sg13_hv_nmos $params
    } -returnCodes error -result "device lfc_integrator MN $message"
}

test recipe-regeneration-1 {one e-fold of growth takes one time constant} -body {
    format %.4g [::lofty::recipe::regeneration 100e-15 10e-6 0.01 [expr {0.01 * exp(1.0)}]]
} -result 1e-08

test recipe-regeneration-2 {ten times the start takes ln 10 time constants} -body {
    format %.4g [::lofty::recipe::regeneration 393e-15 125e-6 1e-3 1e-2]
} -result 7.239e-09

test recipe-regeneration-3 {a start just above the final swing is refused} -body {
    ::lofty::recipe::regeneration 100e-15 10e-6 1.5001 1.5
} -returnCodes error -result {regeneration: start 1.5001 V must lie below final 1.5 V}

test recipe-regeneration-4 {a zero transconductance is refused} -body {
    ::lofty::recipe::regeneration 100e-15 0 1e-3 1.5
} -returnCodes error -result {regeneration: gm must be a positive number (0)}

test recipe-regeneration-5 {a garbled capacitance is refused} -body {
    ::lofty::recipe::regeneration 100fF 1e-5 1e-3 1.5
} -returnCodes error -result {regeneration: capacitance must be a positive number (100fF)}

test recipe-eval-1 {a small recipe sets its device and prediction} -body {
    fresh
    ::lofty::recipe::evaluate $cases/small.tcl
    list [::lofty::recipe::get sizes] [::lofty::recipe::get predictions]
} -result {{lfc_integrator {MN {model sg13_hv_nmos w 2.0 l 0.45 ng 1}}} {{leakage {tt temp=125} -12.5 pA 0.75 1.45}}}

test recipe-eval-2 {a garbled recipe is an error naming the file} -body {
    fresh
    ::lofty::recipe::evaluate $cases/garbled.tcl
} -returnCodes error -match glob -result {recipe tests/cases/recipe/garbled.tcl: *}

test recipe-eval-3 {a missing recipe is an error} -body {
    fresh
    ::lofty::recipe::evaluate $cases/none.tcl
} -returnCodes error -result {recipe tests/cases/recipe/none.tcl: not readable}

# The command line, on copies so that nothing committed is touched
proc size_run {recipe args} {
    file mkdir $::scratch/recipes $::scratch/out
    foreach name {small unmet garbled own band_above step} {file copy -force $::cases/$name.tcl $::scratch/recipes/$name.tcl}
    file copy -force spec/lfc.tcl $::scratch/small.spec.tcl
    set status [catch {exec tclsh bin/lofty-pulse size $recipe -recipes $::scratch/recipes \
            -spec $::scratch/specs -out $::scratch/out {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status $output
}
file mkdir $scratch/specs
foreach name {small unmet garbled own band_above step} {file copy -force spec/lfc.tcl $scratch/specs/$name.tcl}

# The test recipes have no signoff configuration of their own
set config $cases/config.toml

test recipe-cli-1 {an unmet row is printed and the run ends non-zero} -body {
    lassign [size_run unmet -config $config] status output
    list $status [string match "*unmet leakage: switch leaks too much*" $output] \
            [file exists $scratch/out/unmet.sizes.tcl]
} -result {1 1 1}

test recipe-cli-2 {a clean run writes sizes that load and predictions with a header} -body {
    lassign [size_run small -config $config] status output
    set sizes [::lofty::sizes::load $scratch/out/small.sizes.tcl]
    set handle [open $scratch/out/small.predicted.tsv]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list $status [dict get $sizes lfc_integrator MN w] [lindex $lines 1] [lindex $lines 2]
} -result [list 0 2 "row\tpoint\tpredicted\tunit\tband_low\tband_high" "leakage\ttt temp=125\t-12.5\tpA\t0.75\t1.45"]

test recipe-cli-3 {a garbled recipe writes nothing and leaves older files} -body {
    set handle [open $scratch/out/garbled.sizes.tcl w]
    puts $handle "set sizes {kept {}}"
    close $handle
    lassign [size_run garbled -config $config] status output
    set handle [open $scratch/out/garbled.sizes.tcl]
    set kept [string trim [read $handle]]
    close $handle
    list $status [string match "*error: recipe*" $output] $kept [file exists $scratch/out/garbled.predicted.tsv]
} -result {1 1 {set sizes {kept {}}} 0}

test recipe-cli-band {a band of 1.5 to 2.5 stops the sizer with one line and writes nothing} -body {
    lassign [size_run band_above -config $config] status output
    list $status [lindex [split $output \n] end] [file exists $scratch/out/band_above.predicted.tsv]
} -result {1 {lofty-pulse size: error: recipe build/tests/recipe/recipes/band_above.tcl: predict: leakage band {1.5 2.5} must hold 1, lie strictly between 0.5 and 2 and be narrower than a factor of two} 0}

test recipe-cli-step {an equation with a step instead of a root stops the sizer with one line and writes nothing} -body {
    lassign [size_run step -config $config] status output
    list $status [lindex [split $output \n] end] [file exists $scratch/out/step.sizes.tcl]
} -result {1 {lofty-pulse size: error: recipe build/tests/recipe/recipes/step.tcl: equation step: no root at 1.2999999999999998, the function jumps from -1.0 at 1.2999999999999998 to 1.0 at 1.3 (more than 1e-06, a millionth of the larger end value)} 0}

test recipe-cli-4 {a missing spec dict is one error line} -body {
    lassign [size_run nospec -config $config] status output
    list $status [llength [split [string trim $output] \n]]
} -result {1 1}

test recipe-cli-5 {an unknown option is an error} -body {
    lassign [size_run small -config $config -colour red] status output
    list $status $output
} -result {1 {lofty-pulse size: error: unknown option -colour}}

test recipe-cli-6 {the lfc recipe without tables is one error line naming the table} -body {
    set status [catch {exec tclsh bin/lofty-pulse size lfc -tables $scratch/notables -out $scratch/lfc 2>@1} output]
    list $status [regexp -line {^lofty-pulse size: error: .*table .*tt_27.tsv: not readable} $output] \
            [file exists $scratch/lfc/lfc.sizes.tcl]
} -result {1 1 0}

# Signoff configuration

test recipe-config-1 {a missing configuration is one error line and writes nothing} -body {
    file delete -force $scratch/out/small.sizes.tcl
    lassign [size_run small -config $cases/none.toml] status output
    list $status $output [file exists $scratch/out/small.sizes.tcl]
} -result [list 1 "lofty-pulse size: error: configuration $cases/none.toml: no such readable file" 0]

test recipe-config-2 {without -config the configuration is signoff/RECIPE.toml} -body {
    size_run small
} -result {1 {lofty-pulse size: error: configuration signoff/small.toml: no such readable file}}

test recipe-config-3 {a garbled configuration is one error line and writes nothing} -body {
    file delete -force $scratch/out/small.sizes.tcl
    lassign [size_run small -config $cases/config_garbled.toml] status output
    list $status [string match "lofty-pulse size: error: configuration $cases/config_garbled.toml: *" $output] \
            [llength [split $output \n]] [file exists $scratch/out/small.sizes.tcl]
} -result {1 1 1 0}

test recipe-config-4 {the recipe predicts the configuration's own row at the row's bias} -body {
    lassign [size_run own -config $cases/config_own.toml] status output
    set handle [open $scratch/out/own.predicted.tsv]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list $status [lindex $lines 2] [regexp {not predicted yet: [^\n]*offset_fast} $output]
} -result [list 0 "offset_fast\ttt ibias=2.5u\t3\tmV\t0.75\t1.45" 0]

test recipe-config-5 {without the own row the same recipe cannot read it} -body {
    size_run own -config $config
} -result [list 1 "size own:\nlofty-pulse size: error: recipe $scratch/recipes/own.tcl: key \"offset_fast\" not known in dictionary"]

test recipe-config-6 {an own row named like a row of the specification is refused} -body {
    set handle [open $scratch/clash.toml w]
    puts $handle "\[\[spec\]\]\nname = \"leakage\"\nmax = 1\n"
    close $handle
    size_run small -config $scratch/clash.toml
} -result [list 1 "lofty-pulse size: error: configuration $scratch/clash.toml: row leakage is also a row of the specification"]

test recipe-config-7 {an own row that the recipe leaves alone is listed as not predicted yet} -body {
    lassign [size_run small -config $cases/config_own.toml] status output
    list $status [regexp -line {^  not predicted yet: .*, offset_fast$} $output]
} -result {0 1}

# Mismatch constants of the kit

test recipe-kit-1 {the kit's hv PMOS constants are read in volts, fractions and microns} -body {
    ::lofty::recipe::kit_mismatch sg13_hv_pmos
} -result {delvto 0.0045 factuo 0.004 dw 0.003 dl 0.003}

test recipe-kit-2 {the NMOS constants differ from the PMOS ones} -body {
    dict get [::lofty::recipe::kit_mismatch sg13_hv_nmos] delvto
} -result 0.007

test recipe-kit-3 {a device without constants is refused} -body {
    ::lofty::recipe::kit_mismatch sg13_lv_nmos
} -returnCodes error -result {kit mismatch: no constants for 'sg13_lv_nmos'}

test recipe-kit-4 {a missing constant is refused} -body {
    ::lofty::recipe::kit_mismatch sg13_hv_pmos $cases/kit_missing.lib
} -returnCodes error -result "kit mismatch $cases/kit_missing.lib: sg13g2_hv_pmos_factuo_mm is not given exactly once"

test recipe-kit-5 {a constant given twice is refused} -body {
    ::lofty::recipe::kit_mismatch sg13_hv_pmos $cases/kit_twice.lib
} -returnCodes error -result "kit mismatch $cases/kit_twice.lib: sg13g2_hv_pmos_factuo_mm is not given exactly once"

test recipe-kit-6 {a constant that is no number is refused} -body {
    ::lofty::recipe::kit_mismatch sg13_hv_pmos $cases/kit_garbled.lib
} -returnCodes error -result "kit mismatch $cases/kit_garbled.lib: sg13g2_hv_pmos_dw_mm is '3e-9x'"

test recipe-kit-7 {a missing model file is refused} -body {
    ::lofty::recipe::kit_mismatch sg13_hv_pmos $cases/none.lib
} -returnCodes error -result "kit mismatch $cases/none.lib: not readable"

# Checks listed in signoff/pending

test recipe-pending-1 {an unmet check listed with its reason passes and says so} -body {
    lassign [size_run unmet -config $config -pending $cases/pending_listed] status output
    list $status [string match "*unmet leakage (listed in $cases/pending_listed): switch leaks too much*" $output]
} -result {0 1}

test recipe-pending-2 {a listed check that is met fails} -body {
    lassign [size_run small -config $config -pending $cases/pending_stale] status output
    list $status [string match "*listed recipe:small:leakage is met*" $output]
} -result {1 1}

test recipe-pending-3 {a listing for another recipe does not cover the check} -body {
    lassign [size_run unmet -config $config -pending $cases/pending_other] status output
    list $status [regexp -line {^  unmet leakage: switch leaks too much$} $output]
} -result {1 1}

test recipe-pending-4 {a missing pending file is an error} -body {
    lassign [size_run unmet -config $config -pending $cases/none_pending] status output
    list $status [lindex [split $output \n] end]
} -result [list 1 "lofty-pulse size: error: pending $cases/none_pending: no such readable file"]

test recipe-pending-5 {a recipe row without its reason is refused with its line} -body {
    lindex [size_run unmet -config $config -pending $cases/pending_garbled] 1
} -match glob -result "*error: pending $cases/pending_garbled line 2: a recipe row is recipe:RECIPE:CHECK and its reason"

test recipe-pending-6 {a check listed twice is refused} -body {
    lindex [size_run unmet -config $config -pending $cases/pending_twice] 1
} -match glob -result "*error: pending $cases/pending_twice line 3: recipe:unmet:leakage is listed twice"

cleanupTests
