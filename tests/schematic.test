package require tcltest
namespace import ::tcltest::*
source tool/lofty.tcl

set cases tests/cases
set scratch build/tests/schematic
file delete -force $scratch
file mkdir $scratch

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
set committed [read_file xschem/lfc_integrator.sch]
set sizes [::lofty::sizes::load design/lfc.sizes.tcl]
set devices [dict get $sizes lfc_integrator]

test schematic-1 {the committed sizes leave the committed schematic as it is} -body {
    expr {[::lofty::schematic::rewrite $committed lfc_integrator $devices x.sch] eq $committed}
} -result 1

test schematic-2 {a new width, length and finger count are written} -body {
    dict set devices MP w 3.7
    dict set devices MP l 0.5
    dict set devices MP ng 2
    set text [::lofty::schematic::rewrite $committed lfc_integrator $devices x.sch]
    regexp -line {^C \{sg13g2_pr/sg13_hv_pmos.sym\}.*$} $text line
    list [regexp { w=3.7u } $line] [regexp { l=0.5u } $line] [regexp { ng=2 } $line] [regexp { m=1 } $line]
} -result {1 1 1 1}

test schematic-3 {a sized device that the schematic lacks is an error} -body {
    set extra [dict set devices C3 {model cap_cmim w 25 l 25}]
    ::lofty::schematic::rewrite $committed lfc_integrator $extra x.sch
} -returnCodes error -result {x.sch: sized device C3 is not in the schematic}

test schematic-4 {a schematic device without a size is an error} -body {
    ::lofty::schematic::rewrite $committed lfc_integrator [dict remove $devices C2] x.sch
} -returnCodes error -result {x.sch: device C2 has no size in the sizes file}

test schematic-5 {a model that differs is an error} -body {
    dict set devices MN model sg13_lv_nmos
    ::lofty::schematic::rewrite $committed lfc_integrator $devices x.sch
} -returnCodes error -result {x.sch: device MN is sg13_hv_nmos in the schematic, sg13_lv_nmos in the sizes file}

test schematic-6 {a finger count that is no integer is an error} -body {
    set devices [dict get $sizes lfc_integrator]
    dict set devices MN ng 1.5
    ::lofty::schematic::rewrite $committed lfc_integrator $devices x.sch
} -returnCodes error -result {x.sch: lfc_integrator MN ng is '1.5', not a positive integer}

test schematic-6b {a negative width handed straight to the writer is an error} -body {
    set devices [dict get $sizes lfc_integrator]
    dict set devices MN w -2.1
    ::lofty::schematic::rewrite $committed lfc_integrator $devices x.sch
} -returnCodes error -result {x.sch: lfc_integrator MN w is '-2.1', not a positive length in um}

test schematic-6c {a width past the range of a double is an error} -body {
    set devices [dict get $sizes lfc_integrator]
    dict set devices MN w 1e400
    ::lofty::schematic::rewrite $committed lfc_integrator $devices x.sch
} -returnCodes error -result {x.sch: lfc_integrator MN w is '1e400', not a positive length in um}

test schematic-6d {a width dropped before the writer does not keep the old one} -body {
    set devices [dict get $sizes lfc_integrator]
    dict unset devices C2 w
    ::lofty::schematic::rewrite $committed lfc_integrator $devices x.sch
} -returnCodes error -result {x.sch: lfc_integrator C2 has no w}

test schematic-6e {a finger count in the schematic but not in the sizes is an error} -body {
    set devices [dict get $sizes lfc_integrator]
    set text [string map {{model=cap_cmim w=25.77u} {model=cap_cmim ng=1 w=25.77u}} $committed]
    ::lofty::schematic::rewrite $text lfc_integrator $devices x.sch
} -returnCodes error -result {x.sch: device C1 has ng in the schematic but not in the sizes file}

test schematic-7 {a property list over two lines is refused} -body {
    set devices [dict get $sizes lfc_integrator]
    ::lofty::schematic::rewrite [read_file $cases/schematic/split.sch] lfc_integrator $devices split.sch
} -returnCodes error -match glob -result {split.sch: device property list spans lines*}

test schematic-cli-1 {the command writes into another folder and leaves the source} -body {
    set status [catch {exec tclsh bin/lofty-pulse schematics lfc -sizes $cases/sizes/wide.sizes.tcl \
            -out $scratch 2>@1} output]
    list $status [regexp { w=2.00001u } [read_file $scratch/lfc_integrator.sch]] \
            [expr {[read_file xschem/lfc_integrator.sch] eq $committed}]
} -result {0 1 1}

test schematic-cli-2 {a garbled sizes file is one error line and writes nothing} -body {
    file delete -force $scratch/lfc_integrator.sch
    set status [catch {exec tclsh bin/lofty-pulse schematics lfc -sizes $cases/sizes/garbled.sizes.tcl \
            -out $scratch 2>@1} output]
    list $status [string match "lofty-pulse schematics: error: sizes file*" $output] \
            [file exists $scratch/lfc_integrator.sch]
} -result {1 1 0}

test schematic-cli-3 {a cell without a schematic is an error} -body {
    set path $scratch/other.sizes.tcl
    set handle [open $path w]
    puts $handle {set sizes {lfc_nothing {M1 {model sg13_hv_nmos w 1 l 0.45 ng 1}}}}
    close $handle
    set status [catch {exec tclsh bin/lofty-pulse schematics lfc -sizes $path -out $scratch 2>@1} output]
    list $status [string match "*no schematic xschem/lfc_nothing.sch for cell lfc_nothing*" $output]
} -result {1 1}

# Entries the writer must refuse, each with one line naming file, cell and device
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
    test schematic-cli-refuse-$case "$case.sizes.tcl ends the command with one line and writes nothing" -body {
        file delete -force $scratch/lfc_integrator.sch
        set path $cases/sizes/$case.sizes.tcl
        set status [catch {exec tclsh bin/lofty-pulse schematics lfc -sizes $path -out $scratch 2>@1} output]
        regsub {\nchild process exited abnormally$} $output "" output
        list $status $output [file exists $scratch/lfc_integrator.sch]
    } -result [list 1 "lofty-pulse schematics: error: sizes file $cases/sizes/$case.sizes.tcl:\
            lfc_integrator $device $problem" 0]
}

test schematic-cli-tiny-width {a 1 nm width is positive and is written} -body {
    set status [catch {exec tclsh bin/lofty-pulse schematics lfc -sizes $cases/sizes/tiny_width.sizes.tcl \
            -out $scratch 2>@1} output]
    list $status [regexp { w=0.001u } [read_file $scratch/lfc_integrator.sch]]
} -result {0 1}

test schematic-cli-clean {the clean sizes are written in full} -body {
    set status [catch {exec tclsh bin/lofty-pulse schematics lfc -sizes $cases/sizes/clean.sizes.tcl \
            -out $scratch 2>@1} output]
    list $status $output [::lofty::sizes::compare $cases/sizes/clean.sizes.tcl $scratch/lfc_integrator.sch \
            lfc_integrator]
} -result [list 0 "schematics: wrote $scratch/lfc_integrator.sch" {}]

cleanupTests
