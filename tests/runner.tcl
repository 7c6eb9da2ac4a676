namespace eval ::runner {}

# Listed misses
proc ::runner::parse_misses {text {path tests/misses}} {
    set listed {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        set match glob
        set words {}
        if {[string is list $line]} {
            set words $line
            if {[lindex $words 1] eq "-regexp"} {
                set match regexp
                set words [lreplace $words 1 1]
            }
        }
        lassign $words test expected reason
        if {[llength $words] != 3 || ![regexp {^\S+$} $test] || [string trim $expected] eq ""
                || [string trim $reason] eq "" || ($match eq "regexp" && [catch {regexp -- $expected ""}])} {
            error "$path line $number: unreadable, want {test ?-regexp? expected reason}: '$line'"
        }
        if {[dict exists $listed $test]} {
            error "$path line $number: $test is listed twice"
        }
        dict set listed $test [dict create match $match expected $expected reason $reason]
    }
    return $listed
}

proc ::runner::read_misses {path} {
    if {![file exists $path]} {return {}}
    set handle [open $path]
    set text [read $handle]
    close $handle
    parse_misses $text $path
}

# Failure blocks of one tcltest run, by test name
proc ::runner::blocks {output} {
    set blocks {}
    set name ""
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED$} $line -> closing]} {
            if {$closing eq $name} {dict set blocks $name $block}
            set name ""
        } elseif {$name eq "" && [regexp {^==== (\S+) .*FAILED$} $line -> opening]} {
            set name $opening
            set block {}
        } elseif {$name ne ""} {
            lappend block $line
        }
    }
    return $blocks
}

# How a failure block compares with its listing: listed, different or other, and the detail to print
proc ::runner::verdict {block match expected} {
    set sections {}
    set header ""
    foreach line $block {
        if {[string match "---- *" $line]} {
            set header [string range $line 5 end]
            lappend sections $header {}
        } elseif {$header ne ""} {
            dict lappend sections $header $line
        }
    }

    set others [lsearch -all -inline -not -regexp [dict keys $sections] {^Result (was:|should have been)}]
    if {[llength $others]} {
        set detail [lindex $others 0]
        set message [lsearch -inline -glob $others {errorInfo: *}]
        if {$message ne ""} {append detail " ([string range $message 11 end])"}
        return [list other $detail]
    }
    if {![dict exists $sections "Result was:"]} {
        return [list other "no result in its failure block"]
    }
    set result [join [dict get $sections "Result was:"] \n]
    if {$match eq "glob" ? [string match $expected $result] : [regexp -- $expected $result]} {
        return [list listed $result]
    }
    return [list different $result]
}

# Counts and printed lines for one test file
proc ::runner::file_report {name output listed} {
    set report [dict create finished 1 passed 0 failed 0 missed 0 unexpected {} failing {} lines {}]
    if {![regexp -line "^[string map {. \\.} $name]:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> total passed skipped failed]} {
        dict lappend report lines "$name: error: no totals (the file did not finish)" \
            {*}[lrange [split $output \n] end-10 end]
        dict set report finished 0
        dict set report failed 1
        dict lappend report unexpected "$name (no totals)"
        return $report
    }
    dict set report passed $passed
    if {$skipped > 0} {
        dict lappend report lines "$name: $skipped skipped, which counts as failed"
        dict incr report failed $skipped
        dict lappend report unexpected "$name (skipped)"
    }

    set names [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    set names [lsort -unique [lmap {all test} $names {set test}]]
    if {[llength $names] != $failed} {
        dict lappend report lines "$name: $failed failed but [llength $names] failure names found"
        dict incr report failed
        dict lappend report unexpected "$name (unmatched failures)"
    }

    set blocks [blocks $output]
    foreach test $names {
        dict lappend report failing $test
        if {![dict exists $listed $test]} {
            dict incr report failed
            dict lappend report unexpected $test
            dict lappend report lines "$name: FAILED $test"
            continue
        }
        set match [dict get $listed $test match]
        set expected [dict get $listed $test expected]
        set block [expr {[dict exists $blocks $test] ? [dict get $blocks $test] : {}}]
        lassign [verdict $block $match $expected] kind detail
        switch $kind {
            listed {
                dict incr report missed
                dict lappend report lines "$name: listed miss $test ([dict get $listed $test reason])"
            }
            different {
                dict incr report failed
                dict lappend report unexpected $test
                set first [lindex [split $detail \n] 0]
                dict lappend report lines "$name: FAILED $test, listed as '$expected' but the result was '$first'"
            }
            other {
                dict incr report failed
                dict lappend report unexpected $test
                dict lappend report lines "$name: FAILED $test in another way than listed: $detail"
            }
        }
    }
    dict lappend report lines "$name  passed $passed  failed [llength $names]"
    return $report
}

# Totals over all files and the exit code
proc ::runner::summary {reports listed} {
    set passed 0
    set failed 0
    set missed 0
    set unexpected {}
    set failing {}
    set finished 1
    foreach report $reports {
        set finished [expr {$finished && [dict get $report finished]}]
        incr passed [dict get $report passed]
        incr failed [dict get $report failed]
        incr missed [dict get $report missed]
        lappend unexpected {*}[dict get $report unexpected]
        lappend failing {*}[dict get $report failing]
    }

    # A listed test that passes fails the run, so the list cannot go stale. It may not have run at all
    # when a file stopped early, so it is then not called passed.
    set lines {}
    foreach test [dict keys $listed] {
        if {$test in $failing} continue
        if {$finished} {
            lappend lines "listed miss $test passed: take it off tests/misses"
            lappend unexpected "$test (listed, passed)"
            incr failed
        } else {
            lappend lines "listed miss $test did not fail, but a test file did not finish"
        }
    }
    if {[llength $unexpected]} {lappend lines "unexpected failures: [join $unexpected {, }]"}
    lappend lines "listed misses that failed as listed: $missed (tests/misses)"
    lappend lines "unit: $passed passed, $failed failed"
    dict create lines $lines code [expr {$failed > 0}]
}
