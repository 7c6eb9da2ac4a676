package require tcltest
namespace import ::tcltest::*

source tool/spec.tcl

set cases tests/cases/offset
set scratch build/tests/offset
file delete -force $scratch
file mkdir $scratch

# Helpers

source tests/bench_runs.tcl

# The one number that the log prints for NAME
proc printed {log name} {
    set values [lmap {line value} [regexp -all -inline -line "^$name = (\\S+)\$" $log] {set value}]
    if {[llength $values] != 1} {
        error "$name printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value]} {
        error "$name is not a number: \"$value\""
    }
    return $value
}

# Bits and offset in mV of the search bench
proc sar {name netlist args} {
    set log [bench_run $name benches/offset.sp $netlist {*}$args]
    list [expr {round([printed $log bits])}] [format %.1f [printed $log offset_mv]]
}

# Offset in mV of the ramp bench, unrounded
proc ramp {name netlist args} {
    printed [bench_run $name benches/offset_ramp.sp $netlist {*}$args] offset_mv
}

# Same offset in both phases

test offset-sar-1 {3.2 mV in both phases reads 3.0 mV} -body {
    sar sar1 phases.spice vos1=3.2m vos2=3.2m
} -result {134 3.0}

test offset-sar-2 {-2.2 mV in both phases reads -2.5 mV} -body {
    sar sar2 phases.spice vos1=-2.2m vos2=-2.2m
} -result {123 -2.5}

# Unequal phases in both orders

test offset-phase-1 {PHI1 higher: phase 1 reads PHI1, phase 2 reads PHI2, both read the greater} -body {
    lmap phase {1 2 0} {
        lindex [sar phase1_$phase phases.spice vos1=3.2m vos2=-2.2m phase=$phase] 1
    }
} -result {3.0 -2.5 3.0}

test offset-phase-2 {PHI2 higher: phase 1 reads PHI1, phase 2 reads PHI2, both read the greater} -body {
    lmap phase {1 2 0} {
        lindex [sar phase2_$phase phases.spice vos1=-2.2m vos2=3.2m phase=$phase] 1
    }
} -result {-2.5 3.0 3.0}

test offset-phase-3 {the default counts both phases} -body {
    list [lindex [sar phase3_a phases.spice vos1=3.2m vos2=-2.2m] 1] \
            [lindex [sar phase3_b phases.spice vos1=-2.2m vos2=3.2m] 1]
} -result {3.0 3.0}

test offset-phase-4 {a phase other than 0, 1 or 2 fails rather than counting both phases} -body {
    lassign [study phase4 benches/offset.sp phases.spice vos1=3.2m vos2=-2.2m phase=3] status line log
    list $status [lines_matching $log offset_mv]
} -result {1 0}

# Ends of the range

test offset-range-1 {63.7 mV, just past the top, saturates at 63.5 mV} -body {
    sar range1 phases.spice vos1=63.7m vos2=63.7m
} -result {255 63.5}

test offset-range-2 {63.2 mV, just inside the top, reads 63.0 mV} -body {
    sar range2 phases.spice vos1=63.2m vos2=63.2m
} -result {254 63.0}

test offset-range-3 {-63.2 mV, just inside the bottom, reads -63.5 mV} -body {
    sar range3 phases.spice vos1=-63.2m vos2=-63.2m
} -result {1 -63.5}

test offset-range-4 {-64.3 mV, just past the bottom, trips nowhere and reads -64 mV} -body {
    sar range4 phases.spice vos1=-64.3m vos2=-64.3m
} -result {0 -64.0}

# Ramp against search

test offset-ramp-1 {the ramp agrees with the search within 0.5 mV at +3.2 mV} -body {
    set search [lindex [sar ramp1_sar phases.spice vos1=3.2m vos2=3.2m] 1]
    set slope [ramp ramp1 phases.spice vos1=3.2m vos2=3.2m]
    list $search [expr {abs($slope - $search) <= 0.5}]
} -result {3.0 1}

test offset-ramp-2 {the ramp agrees with the search within 0.5 mV at -7.7 mV} -body {
    set search [lindex [sar ramp2_sar phases.spice vos1=-7.7m vos2=-7.7m] 1]
    set slope [ramp ramp2 phases.spice vos1=-7.7m vos2=-7.7m]
    list $search [expr {abs($slope - $search) <= 0.5}]
} -result {-8.0 1}

test offset-ramp-3 {a comparator that never trips reads 1000 on the ramp} -body {
    format %.1f [ramp ramp3 stuck_low.spice]
} -result 1000.0

# Bench parameters

test offset-param-1 {a longer gap shortens PHI2 and the offset that grows with it} -body {
    list [lindex [sar gap20 gap.spice gap=20n phase=2] 1] [lindex [sar gap40 gap.spice phase=2] 1] \
            [lindex [sar gap50 gap.spice gap=50n phase=2] 1]
} -result {23.5 22.5 22.0}

test offset-param-2 {the bias current reaches the comparator} -body {
    list [lindex [sar bias25 bias.spice ibias=2.5u] 1] [lindex [sar bias10 bias.spice] 1] \
            [lindex [sar bias05 bias.spice ibias=0.5u] 1]
} -result {10.0 4.0 2.0}

# Broken comparators

test offset-fault-1 {a comparator without its IBIAS port fails with the ngspice error and no offset} -body {
    lassign [study ports benches/offset.sp ports.spice] status line log
    list $status $line [lines_matching $log {^Too many parameters for subcircuit type "lfc_comparator"}] \
            [lines_matching $log offset_mv]
} -result [list 1 "study: ngspice failed in $scratch/ports (see run.log)" 1 0]

test offset-fault-2 {a comparator with an unknown model fails with the ngspice error and no offset} -body {
    lassign [study nomodel benches/offset.sp nomodel.spice] status line log
    list $status $line [lines_matching $log {^could not find a valid modelname}] [lines_matching $log offset_mv]
} -result [list 1 "study: ngspice failed in $scratch/nomodel (see run.log)" 1 0]

test offset-fault-3 {a missing comparator netlist fails before ngspice} -body {
    lrange [study none benches/offset.sp none.spice] 0 1
} -result [list 1 "study: no netlist $cases/none.spice"]

test offset-fault-4 {a TRIP stuck low saturates at -64 mV, outside the offset row} -body {
    set row [dict get [::lofty::spec::load spec/lfc.tcl] rows offset]
    lassign [sar stuck_low stuck_low.spice] bits value
    list $bits $value [expr {$value < [dict get $row min] || $value > [dict get $row max]}]
} -result {0 -64.0 1}

test offset-fault-5 {a TRIP stuck high saturates at 63.5 mV, outside the offset row} -body {
    set row [dict get [::lofty::spec::load spec/lfc.tcl] rows offset]
    lassign [sar stuck_high stuck_high.spice] bits value
    list $bits $value [expr {$value < [dict get $row min] || $value > [dict get $row max]}]
} -result {255 63.5 1}

cleanupTests
