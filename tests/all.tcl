# Runs every tests/*.test in one interpreter and prints the totals
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
configure -testdir [file join $root tests] -tmpdir [file join $root build tests] -singleproc 1
file mkdir [file join $root build tests]

# Count results ourselves because runAllTests only reports them per file
set passed 0
set failed 0
set failures {}
foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    set child [interp create]
    $child eval [list cd $root]
    $child eval {
        package require tcltest
        namespace import ::tcltest::*
        proc ::tcltest::cleanupTestsHook {} {
            set ::totals [list $::tcltest::numTests(Passed) $::tcltest::numTests(Failed)]
        }
    }
    if {[catch {$child eval [list source $file]} message]} {
        puts "[file tail $file]: error: $message"
        incr failed
        lappend failures "[file tail $file] (error)"
    } elseif {[catch {$child eval {set ::totals}} totals]} {
        puts "[file tail $file]: error: no totals (cleanupTests not reached)"
        incr failed
        lappend failures "[file tail $file] (no totals)"
    } else {
        lassign $totals p f
        incr passed $p
        incr failed $f
        if {$f > 0} {lappend failures "[file tail $file] ($f)"}
    }
    interp delete $child
}

if {[llength $failures]} {puts "failing files: [join $failures {, }]"}
puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
