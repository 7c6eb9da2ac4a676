package require tcltest
namespace import ::tcltest::*
source tool/sizes.tcl

set cases tests/cases/sizes
set schematic $cases/integrator.sch

test sizes-1 {committed sizes equal the integrator schematic} -body {
    ::lofty::sizes::compare design/lfc.sizes.tcl xschem/lfc_integrator.sch lfc_integrator
} -result {}

test sizes-1b {the clean case equals its schematic} -body {
    ::lofty::sizes::compare $cases/clean.sizes.tcl $schematic lfc_integrator
} -result {}

test sizes-2 {a width 5 ppm off is reported} -body {
    ::lofty::sizes::compare $cases/wide.sizes.tcl $schematic lfc_integrator
} -result {{lfc_integrator MN: w 2.00001 in sizes, 2.0u in schematic}}

test sizes-3 {a device missing from the sizes file is reported} -body {
    ::lofty::sizes::compare $cases/missing.sizes.tcl $schematic lfc_integrator
} -result {{lfc_integrator C2: in the schematic, not in the sizes file}}

test sizes-4 {a device missing from the schematic is reported} -body {
    ::lofty::sizes::compare $cases/extra.sizes.tcl $schematic lfc_integrator
} -result {{lfc_integrator C3: in the sizes file, not in the schematic}}

test sizes-5 {a garbled sizes file is an error} -body {
    ::lofty::sizes::compare $cases/garbled.sizes.tcl $schematic lfc_integrator
} -returnCodes error -match glob -result {sizes file *}

test sizes-6 {a missing sizes file is an error} -body {
    ::lofty::sizes::compare $cases/none.sizes.tcl $schematic lfc_integrator
} -returnCodes error -match glob -result {*not readable}

test sizes-7 {a missing schematic is an error} -body {
    ::lofty::sizes::compare $cases/clean.sizes.tcl $cases/none.sch lfc_integrator
} -returnCodes error -match glob -result {*not readable}

test sizes-8 {an unknown cell is an error} -body {
    ::lofty::sizes::compare $cases/clean.sizes.tcl $schematic lfc_nothing
} -returnCodes error -match glob -result {*no cell lfc_nothing}

test sizes-9 {a finger count that is no integer is an error} -body {
    ::lofty::sizes::compare $cases/clean.sizes.tcl $cases/bad_ng.sch lfc_integrator
} -returnCodes error -match glob -result {*ng 'x' is no integer}

test sizes-10 {a width with an unknown unit is an error} -body {
    ::lofty::sizes::compare $cases/clean.sizes.tcl $cases/bad_unit.sch lfc_integrator
} -returnCodes error -match glob -result {unreadable value '4.0q'}

test sizes-11 {the hand-set PMOS switch stays under 8 um} -body {
    set sizes [::lofty::sizes::load design/lfc.sizes.tcl]
    expr {[dict get $sizes lfc_integrator MP w] < 8.0}
} -result 1

# Entries the writer must refuse
set refused {
    negative_width  MN {w is '-2.1', not a positive length in um}
    zero_width      MN {w is '0', not a positive length in um}
    no_width        MN {has no w}
    no_length       MP {has no l}
    unit_length     MN {l is '0.45u', not a positive length in um}
    text_width      MN {w is 'abc', not a positive length in um}
    zero_fingers    MN {ng is '0', not a positive integer}
    half_finger     MP {ng is '2.5', not a positive integer}
    no_fingers      MP {has no ng}
}
foreach {case device problem} $refused {
    test sizes-refuse-$case "$case.sizes.tcl is refused, naming the cell and the device" -body {
        ::lofty::sizes::load $cases/$case.sizes.tcl
    } -returnCodes error -result "sizes file $cases/$case.sizes.tcl: lfc_integrator $device $problem"
}

test sizes-refuse-compare {the comparison refuses a bad sizes file too} -body {
    ::lofty::sizes::compare $cases/negative_width.sizes.tcl $schematic lfc_integrator
} -returnCodes error -result "sizes file $cases/negative_width.sizes.tcl: lfc_integrator MN w is '-2.1', not a positive length in um"

test sizes-tiny-width {a 1 nm width is still positive and loads} -body {
    dict get [::lofty::sizes::load $cases/tiny_width.sizes.tcl] lfc_integrator MN w
} -result 0.001

test sizes-capacitor-fingers {a capacitor needs no finger count} -body {
    dict get [::lofty::sizes::load $cases/clean.sizes.tcl] lfc_integrator C1
} -result {model cap_cmim w 25.8 l 25.8}

cleanupTests
