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
} -returnCodes error -result {ng must be a positive integer, not 1.5}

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

cleanupTests
