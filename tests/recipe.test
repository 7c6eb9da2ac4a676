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
} -returnCodes error -match glob -result {*narrower than a factor of two}

test recipe-band-3 {a band that changes sign is refused} -body {
    fresh
    ::lofty::recipe::predict leakage {tt temp=125} 10.0 pA {-0.5 0.9}
} -returnCodes error -match glob -result {*must be positive*}

test recipe-band-4 {a prediction for a row the specification lacks is refused} -body {
    fresh
    ::lofty::recipe::predict speed {tt} 1.0 Hz {0.9 1.1}
} -returnCodes error -result {predict: no row speed in the specification}

test recipe-device-1 {a device without a width is refused} -body {
    fresh
    ::lofty::recipe::device lfc_integrator MN sg13_hv_nmos {l 0.45}
} -returnCodes error -result {device lfc_integrator MN: w must be a positive number}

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
    foreach name {small unmet garbled} {file copy -force $::cases/$name.tcl $::scratch/recipes/$name.tcl}
    file copy -force spec/lfc.tcl $::scratch/small.spec.tcl
    set status [catch {exec tclsh bin/lofty-pulse size $recipe -recipes $::scratch/recipes \
            -spec $::scratch/specs -out $::scratch/out {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status $output
}
file mkdir $scratch/specs
foreach name {small unmet garbled} {file copy -force spec/lfc.tcl $scratch/specs/$name.tcl}

test recipe-cli-1 {an unmet row is printed and the run ends non-zero} -body {
    lassign [size_run unmet] status output
    list $status [string match "*unmet leakage: switch leaks too much*" $output] \
            [file exists $scratch/out/unmet.sizes.tcl]
} -result {1 1 1}

test recipe-cli-2 {a clean run writes sizes that load and predictions with a header} -body {
    lassign [size_run small] status output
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
    lassign [size_run garbled] status output
    set handle [open $scratch/out/garbled.sizes.tcl]
    set kept [string trim [read $handle]]
    close $handle
    list $status [string match "*error: recipe*" $output] $kept [file exists $scratch/out/garbled.predicted.tsv]
} -result {1 1 {set sizes {kept {}}} 0}

test recipe-cli-4 {a missing spec dict is one error line} -body {
    lassign [size_run nospec] status output
    list $status [llength [split [string trim $output] \n]]
} -result {1 1}

test recipe-cli-5 {an unknown option is an error} -body {
    lassign [size_run small -colour red] status output
    list $status $output
} -result {1 {lofty-pulse size: error: unknown option -colour}}

test recipe-cli-6 {the lfc recipe without tables is one error line naming the table} -body {
    set status [catch {exec tclsh bin/lofty-pulse size lfc -tables $scratch/notables -out $scratch/lfc 2>@1} output]
    list $status [regexp -line {^lofty-pulse size: error: .*table .*tt_27.tsv: not readable} $output] \
            [file exists $scratch/lfc/lfc.sizes.tcl]
} -result {1 1 0}

cleanupTests
