package require tcltest
namespace import ::tcltest::*
source tests/runner.tcl

set cases tests/cases/runner
set scratch build/tests/runner
file delete -force $scratch
file mkdir $scratch

proc canned {name} {
    set handle [open $::cases/$name]
    set text [read $handle]
    close $handle
    return $text
}

# Reports of canned test files against a misses list: the exit code and every printed line
proc run {listed args} {
    set reports {}
    set lines {}
    foreach {file name} $args {
        set report [::runner::file_report $file [canned $name] $listed]
        lappend lines {*}[dict get $report lines]
        lappend reports $report
    }
    set summary [::runner::summary $reports $listed]
    list [dict get $summary code] [concat $lines [dict get $summary lines]]
}

proc pick {lines pattern} {
    lsearch -all -inline -glob $lines $pattern
}

# The thirteen listings of lookup_ngspice.test and tables.test that the canned outputs were made for
set listed [::runner::read_misses $cases/misses_listed]

# Misses list
test runner-1 {the listings read with their patterns, and tests/misses reads too} -body {
    list [dict size $listed] [dict get $listed lookup_ngspice-10 expected] \
        [dict get $listed lookup_ngspice-17 expected] [dict get $listed tables-6-pmos match] \
        [expr {[dict size [::runner::read_misses tests/misses]] > 0}]
} -result {13 {gm_id off by -*} {gds_id off by +*} regexp 1}

test runner-2 {a line in the old format without a pattern stops the run} -body {
    catch {::runner::read_misses $cases/misses_garbled} message
    set message
} -result "$cases/misses_garbled line 2: unreadable, want {test ?-regexp? expected reason}:\
    'lookup_ngspice-3   fT +4.6 % for the NMOS at tt_27, L 0.7 um, VDS 1.2 V, VSB 0.3 V'"

test runner-3 {unbalanced braces, a bad regular expression and a test listed twice stop the run} -body {
    catch {::runner::read_misses $cases/misses_unbalanced} unbalanced
    catch {::runner::read_misses $cases/misses_bad_regexp} regexp
    catch {::runner::read_misses $cases/misses_twice} twice
    list $unbalanced $regexp $twice
} -result [list \
    "$cases/misses_unbalanced line 1: unreadable, want {test ?-regexp? expected reason}:\
        'lookup_ngspice-3  {ft off by +*  {fT +4.6 % at tt_27}'" \
    "$cases/misses_bad_regexp line 1: unreadable, want {test ?-regexp? expected reason}:\
        'tables-6-pmos  -regexp {^(id_w}  {unbalanced parenthesis}'" \
    "$cases/misses_twice line 2: lookup_ngspice-3 is listed twice"]

test runner-4 {a misses file of comments or no file at all lists nothing} -body {
    list [::runner::read_misses $cases/misses_comments] [::runner::read_misses $cases/none]
} -result {{} {}}

# Failures against the list
test runner-5 {every listed test failing with its listed result passes the run} -body {
    lassign [run $listed lookup_ngspice.test lookup_ngspice_listed.out tables.test tables_listed.out] code lines
    list $code [llength [pick $lines "*: listed miss *"]] [pick $lines "*FAILED*"] [pick $lines "*passed: take it off*"] \
        [lrange $lines end-1 end]
} -result {0 13 {} {} {{listed misses that failed as listed: 13 (tests/misses)} {unit: 7 passed, 0 failed}}}

test runner-6 {a listed test that errors when ngspice crashes fails the run} -body {
    lassign [run $listed lookup_ngspice.test lookup_ngspice_crash.out tables.test tables_listed.out] code lines
    list $code [pick $lines "*another way*"] [lrange $lines end-2 end]
} -result [list 1 [lmap test {10 11 12} {
    string cat "lookup_ngspice.test: FAILED lookup_ngspice-$test in another way than listed: Test generated error;\
        Return code was: 1 (ngspice failed in build/tests/lookup_ngspice/ss_125_sg13_hv_pmos:\
        child killed: segmentation violation)"
}] [list "unexpected failures: lookup_ngspice-10, lookup_ngspice-11, lookup_ngspice-12" \
    "listed misses that failed as listed: 10 (tests/misses)" "unit: 7 passed, 3 failed"]]

test runner-7 {a listed test with another result and an unlisted failure fail the run} -body {
    lassign [run $listed lookup_ngspice.test lookup_ngspice_other.out tables.test tables_listed.out] code lines
    list $code [pick $lines "*FAILED*"] [lrange $lines end-2 end]
} -result [list 1 [list "lookup_ngspice.test: FAILED lookup_ngspice-1" \
    "lookup_ngspice.test: FAILED lookup_ngspice-17, listed as 'gds_id off by +*' but the result was\
        'gds_id off by -15.40 % (lookup 0.26657, ngspice 0.3151 at VGS 0.9314 V)'"] \
    [list "unexpected failures: lookup_ngspice-1, lookup_ngspice-17" \
        "listed misses that failed as listed: 12 (tests/misses)" "unit: 6 passed, 2 failed"]]

test runner-8 {a second column off in the PMOS table row does not match its regular expression} -body {
    lassign [run $listed lookup_ngspice.test lookup_ngspice_listed.out tables.test tables_other.out] code lines
    list $code [pick $lines "*FAILED*"]
} -result {1 {{tables.test: FAILED tables-6-pmos, listed as '^\{id_w: table \S+, operating point \S+\} \{gm_id: table \S+, operating point \S+\} \{gds_id: table \S+, operating point \S+\}$' but the result was '{id_w: table 4.54938e-07, operating point 4.54994e-7} {gm_id: table 9.85939, operating point 9.85817395394225} {gds_id: table 0.0143936, operating point 0.014391860112441044} {ft: table 1.9e+08, operating point 1.87e+08}'}}}

test runner-9 {without listings every failure fails the run} -body {
    lassign [run {} lookup_ngspice.test lookup_ngspice_listed.out] code lines
    list $code [llength [pick $lines "*: FAILED lookup_ngspice-*"]] [lindex $lines end]
} -result {1 12 {unit: 6 passed, 12 failed}}

test runner-10 {a listed test that passes fails the run, so that its line is taken off} -body {
    lassign [run $listed lookup_ngspice.test lookup_ngspice_fixed.out tables.test tables_listed.out] code lines
    list $code [pick $lines "listed miss *"] [lindex $lines end]
} -result {1 {{listed miss lookup_ngspice-18 passed: take it off tests/misses}} {unit: 8 passed, 1 failed}}

test runner-11 {a file without totals fails the run, and its listed tests are not called passed} -body {
    set report [::runner::file_report lookup_ngspice.test "couldn't load tables" [dict filter $listed key lookup_ngspice-3]]
    set summary [::runner::summary [list $report] [dict filter $listed key lookup_ngspice-3]]
    list [dict get $summary code] [lindex [dict get $report lines] 0] [lrange [dict get $summary lines] 0 1]
} -result {1 {lookup_ngspice.test: error: no totals (the file did not finish)} {{listed miss lookup_ngspice-3 did not fail, but a test file did not finish} {unexpected failures: lookup_ngspice.test (no totals)}}}

test runner-12 {a listed test that failed in setup fails the run} -body {
    ::runner::verdict {
        {==== Contents of test case:} {off ss_125 sg13_hv_pmos 1.2 1.2 0.3 10 ft}
        {---- Test setup failed:} {no tables}
        {---- Result was:} {ft off by +7.80 %}
        {---- Result should have been (exact matching):} {}
    } glob {ft off by +*}
} -result {other {Test setup failed:}}

# tests/all.tcl on a scratch tree whose one test file prints canned output
proc suite {name output} {
    set root $::scratch/$name
    file mkdir $root/tests/cases/runner
    foreach file {all.tcl runner.tcl} {file copy -force tests/$file $root/tests/$file}

    # Only the lookup_ngspice lines, as no other test file runs here
    set handle [open $::cases/misses_listed]
    set lines [lsearch -all -inline -regexp [split [read $handle] \n] {^(#|lookup_ngspice-)}]
    close $handle
    set handle [open $root/tests/misses w]
    puts $handle [join $lines \n]
    close $handle
    file copy -force $::cases/$output $root/tests/cases/runner/$output
    set handle [open $root/tests/lookup_ngspice.test w]
    puts $handle [list puts -nonewline [list [canned $output]]]
    close $handle
    set status [catch {exec tclsh $root/tests/all.tcl 2>@1} log options]
    if {$status} {set status [lindex [dict get $options -errorcode] 2]}
    list $status [lsearch -inline -glob [split $log \n] "unit: *"]
}

test runner-13 {tests/all.tcl exits 0 on listed misses and 1 when ngspice crashes} -body {
    list [suite listed lookup_ngspice_listed.out] [suite crash lookup_ngspice_crash.out]
} -result {{0 {unit: 6 passed, 0 failed}} {1 {unit: 6 passed, 3 failed}}}

cleanupTests
