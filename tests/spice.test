package require tcltest
namespace import ::tcltest::*
source tool/lofty.tcl

set scratch build/tests/spice
file delete -force $scratch
file mkdir $scratch

# Switch leakage deck with the node held by an ammeter source
proc leakage_deck {} {
    set lines [list "* spice.test: switch leakage at 27 C" ".lib cornerMOShv.lib mos_tt" ".temp 27" \
            "xn node rst vreset 0 sg13_hv_nmos w=2.1u l=0.45u ng=1" \
            "xp node rstb vreset vdd sg13_hv_pmos w=2.3u l=0.4u ng=1" \
            "vnode node 0 1.0" "vvreset vreset 0 2.0" "vrst rst 0 0" "vrstb rstb 0 3.3" "vvdd vdd 0 3.3"]
    lappend lines ".control" "set num_threads=1" "op" "let leakage_pa = -i(vnode) * 1e12" "print leakage_pa" \
            ".endc" ".end"
    join $lines \n
}

test spice-1 {a converged operating point returns its figure} -body {
    set figures [::lofty::spice::run $scratch good [leakage_deck] leakage_pa]
    expr {abs([dict get $figures leakage_pa]) < 1.0}
} -result 1

test spice-2 {an operating point that only the pseudo-transient found is refused} -body {
    set handle [open tests/cases/spice/floating.sp]
    set deck [read $handle]
    close $handle
    ::lofty::spice::run $scratch float $deck leakage_pa
} -returnCodes error -match glob -result {ngspice found no operating point in *}

test spice-3 {a figure that the deck does not print is an error} -body {
    ::lofty::spice::run $scratch unnamed [leakage_deck] {leakage_pa missing_pa}
} -returnCodes error -match glob -result {ngspice printed no missing_pa in *}

test spice-4 {a garbled deck is an error} -body {
    ::lofty::spice::run $scratch garbled "* spice.test: garbled\nxq a b nomodel\n.end" leakage_pa
} -returnCodes error -match glob -result {ngspice failed in *}

test spice-5 {a PDK_ROOT without the kit is an error} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $scratch/nokit
    try {
        ::lofty::spice::run $scratch nokit [leakage_deck] leakage_pa
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -result {PDK_ROOT does not name a folder with ihp-sg13g2}

cleanupTests
