# Runs every tests/*.test in its own tclsh and prints the totals
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
file mkdir build/tests

# Tests that fail and stay in, each with its reason (tests/misses)
set listed {}
if {[file exists tests/misses]} {
    set handle [open tests/misses]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            puts "tests/misses: unreadable line '$line'"
            exit 1
        }
        dict set listed $name $reason
    }
    close $handle
}

set passed 0
set failed 0
set missed 0
set unexpected {}
set failing {}
foreach file [lsort [glob -directory tests *.test]] {
    set name [file tail $file]
    catch {exec tclsh $file 2>@1} output
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> total p s f]} {
        puts "$name: error: no totals (the file did not finish)"
        puts [join [lrange [split $output \n] end-10 end] \n]
        incr failed
        lappend unexpected "$name (no totals)"
        continue
    }
    if {$s > 0} {
        puts "$name: $s skipped, which counts as failed"
        incr failed $s
        lappend unexpected "$name (skipped)"
    }
    incr passed $p
    set names [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    set names [lsort -unique [lmap {all test} $names {set test}]]
    if {[llength $names] != $f} {
        puts "$name: $f failed but [llength $names] failure names found"
        incr failed
        lappend unexpected "$name (unmatched failures)"
    }
    foreach test $names {
        lappend failing $test
        if {[dict exists $listed $test]} {
            incr missed
            puts "$name: listed miss $test ([dict get $listed $test])"
        } else {
            incr failed
            lappend unexpected $test
            puts "$name: FAILED $test"
        }
    }
    puts "$name  passed $p  failed [llength $names]"
}

dict for {test reason} $listed {
    if {$test ni $failing} {puts "listed miss $test passed: take it off tests/misses"}
}
if {[llength $unexpected]} {puts "unexpected failures: [join $unexpected {, }]"}
puts "listed misses that failed as listed: $missed (tests/misses)"
puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
