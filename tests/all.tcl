# Runs every tests/*.test in its own tclsh and prints the totals
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
file mkdir build/tests
source tests/runner.tcl

# Tests that fail and stay in, each with its expected result and reason
if {[catch {::runner::read_misses tests/misses} listed]} {
    puts $listed
    exit 1
}

set reports {}
foreach file [lsort [glob -directory tests *.test]] {
    catch {exec tclsh $file 2>@1} output
    set report [::runner::file_report [file tail $file] $output $listed]
    puts [join [dict get $report lines] \n]
    lappend reports $report
}

set summary [::runner::summary $reports $listed]
puts [join [dict get $summary lines] \n]
exit [dict get $summary code]
