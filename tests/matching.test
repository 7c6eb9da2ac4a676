package require tcltest
namespace import ::tcltest::*
source tool/lofty.tcl

set scratch build/tests/matching
file delete -force $scratch
file mkdir $scratch

proc run {args} {
    set status [catch {exec tclsh bin/lofty-pulse matching {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status $output
}

test matching-1 {a deck holds the pairs of both devices with the fixed seed} -body {
    set deck [::lofty::matching::deck ss_125 20 5]
    list [regexp -all -line {^x\S+ .* sg13_hv_pmos w=4u l=1u} $deck] \
            [regexp -all -line {^x\S+ .* sg13_hv_nmos w=4u l=1u} $deck] \
            [regexp -line {^\.options seed=5$} $deck] [regexp -line {^\.lib cornerMOShv.lib mos_ss_mismatch$} $deck] \
            [regexp -line {^\.temp 125$} $deck]
} -result {40 40 1 1 1}

test matching-2 {a cold corner sets -40 C} -body {
    regexp -line {^\.temp -40$} [::lofty::matching::deck ff_m40 20 5]
} -result 1

test matching-3 {fewer than 20 pairs is refused} -body {
    run -pairs 19 -out $scratch
} -result {1 {lofty-pulse matching: error: -pairs must be a whole number of at least 20}}

test matching-4 {a seed that is no whole number is refused} -body {
    run -seed x -out $scratch
} -result {1 {lofty-pulse matching: error: -seed must be a positive whole number}}

test matching-5 {an unknown option is refused} -body {
    run -corner tt_27
} -result {1 {lofty-pulse matching: error: unknown option -corner}}

test matching-6 {a missing kit is one error line and writes no table} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $scratch/nokit
    set result [run -out $scratch]
    set ::env(PDK_ROOT) $saved
    list $result [file exists $scratch/matching.tsv]
} -result {{1 {lofty-pulse matching: error: PDK_ROOT does not name a folder with ihp-sg13g2}} 0}

test matching-8 {no decks is refused} -body {
    run -decks 0 -out $scratch
} -result {1 {lofty-pulse matching: error: -decks must be a positive whole number}}

test matching-9 {decks that are no whole number are refused} -body {
    run -decks 2.5 -out $scratch
} -result {1 {lofty-pulse matching: error: -decks must be a positive whole number}}

test matching-10 {decks pool by their variances, in either order} -body {
    list [format %.6f [::lofty::matching::pool {3.0 4.0}]] [format %.6f [::lofty::matching::pool {4.0 3.0}]] \
            [::lofty::matching::pool {2.0}]
} -result {3.535534 3.535534 2.0}

test matching-11 {an empty or garbled deck figure is refused} -body {
    list [catch {::lofty::matching::pool {}} one] $one [catch {::lofty::matching::pool {3.0 abc}} two] $two \
            [catch {::lofty::matching::pool {3.0 0}} three] $three
} -result {1 {matching: no deck to pool} 1 {matching: 'abc' is no standard deviation} 1 {matching: '0' is no standard deviation}}

# The constant against a hand calculation from the pair figures it printed
test matching-7 {the built table gives the PMOS constant as sigma / sqrt 2 x sqrt(W L)} -body {
    if {![file exists build/tables/matching.tsv]} {error "build/tables/matching.tsv is missing: run lofty-pulse matching"}
    set handle [open build/tables/matching.tsv]
    set rows [lrange [split [string trim [read $handle]] \n] 2 end]
    close $handle
    set checked 0
    foreach row $rows {
        lassign [split $row \t] corner device w l pairs seed sigma constant
        set hand [expr {$sigma / sqrt(2.0) * sqrt($w * $l)}]
        if {abs($hand / $constant - 1) > 1e-4} {error "$corner $device: $constant against $hand"}
        if {$device eq "sg13_hv_pmos" && ($constant < 3.0 || $constant > 7.0)} {
            error "$corner PMOS constant $constant mV um is far from the 4.5 mV um of the plan's review"
        }
        incr checked
    }
    set checked
} -result 18

cleanupTests
