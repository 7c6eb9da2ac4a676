package require tcltest
namespace import ::tcltest::*

set scratch build/tests/study
file delete -force $scratch
file mkdir $scratch

proc study {args} {
    set log $::scratch/study.out
    set code [catch {exec sh tool/study.sh {*}$args >& $log} message options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set handle [open $log]
    set output [string trim [read $handle]]
    close $handle
    list $status [lindex [split $output \n] end]
}

test study-1 {too few arguments is a usage error} -body {
    study $scratch/one
} -result {2 {study: usage: study.sh [-o OPTIONS] DIR DECK NETLIST PROCESS VDD TEMP [PARAM=VALUE ...]}}

test study-2 {a missing deck fails} -body {
    study $scratch/two tests/cases/study/none.sp tests/cases/study/cells.spice tt 3.3 27
} -result {1 {study: no deck tests/cases/study/none.sp}}

test study-3 {a missing netlist fails} -body {
    study $scratch/three tests/cases/study/garbled.sp tests/cases/study/none.spice tt 3.3 27
} -result {1 {study: no netlist tests/cases/study/none.spice}}

test study-4 {a deck that ngspice cannot run fails} -body {
    study $scratch/four tests/cases/study/garbled.sp tests/cases/study/cells.spice tt 3.3 27
} -result "1 {study: ngspice failed in $scratch/four (see run.log)}"

test study-5 {an unset PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        study $scratch/five benches/offset.sp tests/cases/study/cells.spice tt 3.3 27
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -result {1 {study: PDK_ROOT is not set}}

test study-1b {-o without its value is a usage error} -body {
    study -o
} -result {2 {study: usage: study.sh [-o OPTIONS] DIR DECK NETLIST PROCESS VDD TEMP [PARAM=VALUE ...]}}

test study-6 {the folder gets the corner, the deck without its includes, and the parameters just before .end} -body {
    study $scratch/six benches/latch_delay.sp tests/cases/study/cells.spice ss 3.0 125 step=0.002
    set handle [open $scratch/six/corner.inc]
    set corner [read $handle]
    close $handle
    set handle [open $scratch/six/run.sp]
    set deck [split [string trim [read $handle]] \n]
    close $handle
    list [regexp {mos_ss\n} $corner] [regexp {\.temp 125\n} $corner] [lrange $deck end-1 end] \
        [llength [lsearch -all -exact $deck .end]] \
        [regexp {\.option} $corner] [llength [lsearch -all -regexp $deck {^\.include}]] [lindex $deck 0]
} -result {1 1 {{.param step=0.002} .end} 1 0 2 {* study: benches/latch_delay.sp}}

test study-7 {-o puts its options into the corner} -body {
    study -o reltol=1e-4 $scratch/seven benches/latch_delay.sp tests/cases/study/cells.spice tt 3.3 27
    set handle [open $scratch/seven/corner.inc]
    set corner [read $handle]
    close $handle
    regexp {\.option reltol=1e-4\n} $corner
} -result 1

test study-8 {the passives default to typ, and RES and CAP pick their corners} -body {
    study $scratch/eight benches/latch_delay.sp tests/cases/study/cells.spice tt 3.3 27
    set handle [open $scratch/eight/corner.inc]
    set default [read $handle]
    close $handle
    set ::env(RES) wcs
    set ::env(CAP) bcs
    try {
        study $scratch/eight_b benches/latch_delay.sp tests/cases/study/cells.spice tt 3.3 27
    } finally {
        unset ::env(RES) ::env(CAP)
    }
    set handle [open $scratch/eight_b/corner.inc]
    set chosen [read $handle]
    close $handle
    list [regexp {cornerRES.lib res_typ\n} $default] [regexp {cornerCAP.lib cap_typ\n} $default] \
        [regexp {cornerRES.lib res_wcs\n} $chosen] [regexp {cornerCAP.lib cap_bcs\n} $chosen]
} -result {1 1 1 1}

test study-9 {a passives corner that is not typ, bcs or wcs fails} -body {
    set ::env(RES) nokit
    try {
        study $scratch/nine benches/latch_delay.sp tests/cases/study/cells.spice tt 3.3 27
    } finally {
        unset ::env(RES)
    }
} -result {2 {study: RES and CAP must each be typ, bcs or wcs}}

test study-9b {a garbled MIM corner fails as well} -body {
    set ::env(CAP) wcs2
    try {
        study $scratch/nine_b benches/latch_delay.sp tests/cases/study/cells.spice tt 3.3 27
    } finally {
        unset ::env(CAP)
    }
} -result {2 {study: RES and CAP must each be typ, bcs or wcs}}

cleanupTests
