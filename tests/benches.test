package require tcltest
namespace import ::tcltest::*

set cases tests/cases/benches
set scratch build/tests/benches
file delete -force $scratch
file mkdir $scratch

# Helpers

source tests/bench_runs.tcl

# Every number that the log prints for NAME, by print or by meas, in order
proc figures {log name} {
    set values [lmap {line value} [regexp -all -inline -line "^$name\\s+=\\s+(\\S+)\$" $log] {set value}]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$name is not a number: \"$value\""
        }
    }
    return $values
}

# Gaps in ns after PHI1 and after PHI2, in the order printed
proc gaps {name args} {
    set values [figures [bench_run $name benches/gap.sp phases.spice {*}$args] gap_ns]
    if {[llength $values] != 2} {
        error "gap_ns printed [llength $values] times"
    }
    lmap value $values {format %.2f $value}
}

# RST pulses and OUT toggles per conversion, and the printed figure
proc resets {name netlist args} {
    set log [bench_run $name benches/resets.sp $netlist {*}$args]
    set values {}
    foreach figure {pulses_each toggles_each per_conversion} {
        set found [figures $log $figure]
        if {[llength $found] != 1} {
            error "$figure printed [llength $found] times"
        }
        lappend values [format %.3f $found]
    }
    return $values
}

# Gap bench: known gaps

test gap-known-1 {30 ns after each phase prints 30 and 30} -body {
    gaps equal gap1=30n gap2=30n
} -result {30.00 30.00}

# In the third period PHI2 falls through VDD/2 at 2015 ns and PHI1 rises 40 ns later at 2055 ns.
# PHI1 falls at 2515 ns and PHI2 rises 25 ns later at 2540 ns.
test gap-known-2 {the four edges of the third period fall where the stand-in puts them} -body {
    set log [bench_run edges benches/gap.sp phases.spice gap1=25n gap2=40n]
    lmap name {phi2_fall phi1_rise phi1_fall phi2_rise} {
        format %.2f [expr {[figures $log $name] * 1e9}]
    }
} -result {2015.00 2055.00 2515.00 2540.00}

# Order of the two figures

test gap-order-1 {25 ns after PHI1 and 40 ns after PHI2 print in that order} -body {
    gaps order1 gap1=25n gap2=40n
} -result {25.00 40.00}

test gap-order-2 {40 ns after PHI1 and 25 ns after PHI2 print in that order} -body {
    gaps order2 gap1=40n gap2=25n
} -result {40.00 25.00}

# Just past the row's 20 to 50 ns

test gap-limit-1 {19.9 ns after PHI1 and 50.1 ns after PHI2 print as such} -body {
    gaps limit1 gap1=19.9n gap2=50.1n
} -result {19.90 50.10}

test gap-limit-2 {50.1 ns after PHI1 and 19.9 ns after PHI2 print as such} -body {
    gaps limit2 gap1=50.1n gap2=19.9n
} -result {50.10 19.90}

# Stuck phases

test gap-fault-1 {a PHI2 that never rises fails the run and prints no gap} -body {
    lassign [study phi2_stuck benches/gap.sp phi2_stuck.spice] status line log
    list $status $line [lines_matching $log {^gap_ns =}]
} -result [list 1 "study: ngspice failed in $scratch/phi2_stuck (see run.log)" 0]

test gap-fault-2 {a PHI1 that never rises fails the run and prints no gap} -body {
    lassign [study phi1_stuck benches/gap.sp phi1_stuck.spice] status line log
    list $status $line [lines_matching $log {^gap_ns =}]
} -result [list 1 "study: ngspice failed in $scratch/phi1_stuck (see run.log)" 0]

# Reset bench: counts per conversion

test resets-count-1 {one RST pulse and one OUT toggle per conversion print 1} -body {
    resets one one.spice
} -result {1.000 1.000 1.000}

# NODE ramps from 1.03 to 0.97 V over 200 ns and so passes 1.0 V half way, at 0.3 us and every
# 10 us after. RST rises at 0.58 us and every 10 us after, with NODE at 0.97 V, so the window
# runs from 0.58 to 30.58 us. TRIP crosses VDD/2 at 560 ns and RST at 580 ns.
test resets-count-2 {the window and the reset delay follow the stand-in's corner times} -body {
    set log [bench_run timing benches/resets.sp one.spice]
    list {*}[lmap name {t_cross t_first t_last} {format %.3f [expr {[figures $log $name] * 1e6}]}] \
            [format %.2f [figures $log reset_delay_ns]]
} -result {0.300 0.580 30.580 20.00}

test resets-count-3 {a TRIP held across the gap gives two RST pulses and two OUT toggles per conversion} -body {
    resets double double.spice
} -result {2.000 2.000 2.000}

test resets-count-4 {one extra OUT toggle, with the right RST count, prints the toggles' 4/3} -body {
    resets glitch glitch.spice
} -result {1.000 1.333 1.333}

test resets-count-5 {a runt pulse on OUT counts as two edges and prints 1 and 5/3} -body {
    resets runt runt.spice
} -result {1.000 1.667 1.667}

# Counting window. A pulse that finds NODE below 1.5 V ends a conversion, and one that finds
# it above is a second pulse of the same conversion. The stand-in's NODE ramps from 2.0 V at
# 0.65 us to 1.03 V at 10.2 us and so passes 1.5 V at 5.57 us, and every 10 us after.

test resets-window-1 {a spare RST pulse with NODE still low opens the window, and OUT's 2/3 is printed} -body {
    resets early window.spice extra=0.28u
} -result {1.000 0.667 0.667}

test resets-window-2 {a spare RST pulse with NODE back near VRESET counts as a pulse, and the pulses' 4/3 is printed} -body {
    resets first window.spice extra=2u
} -result {1.333 1.000 1.333}

test resets-window-3 {a spare RST pulse 0.6 us before the fourth conversion's pulse, with NODE above 1.5 V, is counted} -body {
    resets last window.spice extra=25u
} -result {1.333 1.000 1.333}

test resets-window-4 {a spare RST pulse 20 ns after the fourth conversion's pulse is not counted} -body {
    resets late window.spice extra=30.60u
} -result {1.000 1.000 1.000}

# Start state

test resets-start-1 {the start state reaches TRIP, RST, OUT, qb and s, which the stand-in pulls the wrong way} -body {
    set log [bench_run pulled benches/resets.sp pulled.spice]
    lmap name {start_state per_conversion} {format %.1f [figures $log $name]}
} -result {1.0 0.0}

# With 5.3 pF on NODE the bench's start puts the first crossing 1.29 us into the run at any
# photocurrent, half way between the decisions near 1.04 and 1.54 us
test resets-start-2 {NODE, started by the bench, crosses 1.0 V at 1.29 us at 100 nA} -body {
    format %.3f [expr {[figures [bench_run start100 benches/resets.sp pulled.spice] t_cross] * 1e6}]
} -result {1.290}

test resets-start-3 {NODE, started by the bench, crosses 1.0 V at 1.29 us at 50 nA} -body {
    format %.3f [expr {[figures [bench_run start50 benches/resets.sp pulled.spice iph=50n] t_cross] * 1e6}]
} -result {1.290}

test resets-start-4 {a TRIP that starts high prints zero, whatever the conversions count} -body {
    set log [bench_run trip_high benches/resets.sp trip_high.spice]
    lmap name {start_state conversions per_conversion} {format %.1f [figures $log $name]}
} -result {0.0 4.0 0.0}

# Stopped converter

test resets-fault-1 {a NODE that is reset only three times prints zero} -body {
    set log [bench_run stops benches/resets.sp stops.spice]
    lmap name {conversions per_conversion} {format %.1f [figures $log $name]}
} -result {3.0 0.0}

# Comparator supply bench

test supply-1 {10 uA of load and the 1 uA that IBIAS sinks read 11 uA, the first period left out} -body {
    set log [bench_run supply_load benches/comparator_supply.sp supply_load.spice]
    list [format %.2f [figures $log idd_ua]] [format %.2f [figures $log trip_max]]
} -result {11.00 0.00}

test supply-2 {a TRIP that rises in a counted period shows in trip_max} -body {
    set log [bench_run supply_trip benches/comparator_supply.sp supply_trip.spice]
    format %.2f [figures $log trip_max]
} -result {3.30}

test supply-3 {a comparator without its IBIAS port fails with the ngspice error and no current} -body {
    lassign [study supply_ports benches/comparator_supply.sp ../offset/ports.spice] status line log
    list $status [llength [figures $log idd_ua]]
} -result {1 0}

cleanupTests
