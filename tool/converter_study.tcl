# One line per corner from the reset-count runs of make study-converter

namespace eval ::converter_study {}

proc ::converter_study::read_file {path} {
    if {![file readable $path]} {
        error "no [file tail $path]"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The one number that the log prints for NAME
proc ::converter_study::figure {log name} {
    set values [regexp -all -inline -line "^$name\\s+=\\s+(\\S+)\$" $log]
    if {[llength $values] != 2} {
        error "$name printed [expr {[llength $values] / 2}] times"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value]} {
        error "$name is not a number: \"$value\""
    }
    return $value
}

# One run: a dict of its figures and its verdict, or an error naming what is wrong
proc ::converter_study::run {folder} {
    set status [string trim [read_file $folder/status]]
    if {![string is integer -strict $status]} {
        error "status is not a number: \"$status\""
    }
    if {$status != 0} {
        error "ngspice stopped (see $folder/run.log)"
    }
    set log [read_file $folder/run.log]
    set cpu [string trim [read_file $folder/cpu.txt]]
    if {[llength $cpu] != 2 || ![string is double -strict [lindex $cpu 0]]
            || ![string is double -strict [lindex $cpu 1]]} {
        error "cpu.txt does not hold user and system seconds: \"$cpu\""
    }
    set result {}
    foreach name {start_state conversions pulses_each toggles_each clock_periods} {
        dict set result $name [figure $log $name]
    }
    if {[dict get $result clock_periods] <= 0} {
        error "clock_periods is not positive"
    }
    dict set result ms_per_period [expr {([lindex $cpu 0] + [lindex $cpu 1]) * 1000.0
            / [dict get $result clock_periods]}]
    set right [expr {[dict get $result start_state] == 1 && [dict get $result conversions] == 4
            && abs([dict get $result pulses_each] - 1) < 1e-6 && abs([dict get $result toggles_each] - 1) < 1e-6}]
    dict set result right $right
    return $result
}

proc ::converter_study::main {arguments} {
    set currents {100n 50n}
    set index [lsearch -exact $arguments -currents]
    if {$index >= 0} {
        set currents [lindex $arguments [expr {$index + 1}]]
        set arguments [lreplace $arguments $index [expr {$index + 1}]]
    }
    if {[llength $arguments] < 2 || [llength $currents] == 0} {
        puts "study-converter: usage: converter_study.tcl DIR CORNER ... \[-currents {100n 50n}\]"
        return 2
    }
    set arguments [lassign $arguments folder]
    set failed 0
    foreach corner $arguments {
        set parts {}
        foreach current $currents {
            set label "[string map {n { nA}} $current]"
            if {[catch {run $folder/${corner}_$current} result]} {
                lappend parts "$label: $result"
                set failed 1
                continue
            }
            lappend parts [format "%s: %d conversions, %.2f RST pulses and %.2f OUT toggles each, %.0f ms a period%s" \
                    $label [expr {int([dict get $result conversions])}] [dict get $result pulses_each] \
                    [dict get $result toggles_each] [dict get $result ms_per_period] \
                    [expr {[dict get $result start_state] == 1 ? "" : ", wrong start state"}]]
            if {![dict get $result right]} {
                set failed 1
            }
        }
        puts [format "%-16s %s" $corner [join $parts "; "]]
    }
    if {$failed} {
        puts "study-converter: a run stopped, could not be read, or did not count one reset and one toggle per conversion"
    }
    return $failed
}

if {[info script] eq $argv0} {
    exit [::converter_study::main $argv]
}
