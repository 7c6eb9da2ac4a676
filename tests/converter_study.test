package require tcltest
namespace import ::tcltest::*

set cases tests/cases/converter_study

# Exit status and printed lines of the report over CORNERS at the given currents
proc report {currents args} {
    set status 0
    if {[catch {exec tclsh tool/converter_study.tcl $::cases {*}$args -currents $currents 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status {*}[split $output \n]
}

# 150 s user and 3 s system over 255 periods, and 300.6 s over 501 periods, are both 600 ms
test converter-study-1 {four conversions with one pulse and one toggle each pass, with the CPU per period} -body {
    report {100n 50n} good
} -result {0 {good             100 nA: 4 conversions, 1.00 RST pulses and 1.00 OUT toggles each, 600 ms a period; 50 nA: 4 conversions, 1.00 RST pulses and 1.00 OUT toggles each, 600 ms a period}}

test converter-study-2 {a run that stopped fails} -body {
    lrange [report 100n good stopped] 0 2
} -result [list 1 {good             100 nA: 4 conversions, 1.00 RST pulses and 1.00 OUT toggles each, 600 ms a period} \
        "stopped          100 nA: ngspice stopped (see $cases/stopped_100n/run.log)"]

test converter-study-3 {two pulses and two toggles per conversion fail} -body {
    lindex [report 100n double] 0
} -result 1

test converter-study-4 {toggles of 4/3 with pulses of 1 fail} -body {
    lindex [report 100n toggles] 0
} -result 1

test converter-study-5 {pulses of 4/3 with toggles of 1 fail} -body {
    lindex [report 100n pulses] 0
} -result 1

test converter-study-6 {toggles of 2/3, just under one, fail} -body {
    lindex [report 100n fewer] 0
} -result 1

test converter-study-7 {three conversions fail} -body {
    lrange [report 100n three] 0 1
} -result {1 {three            100 nA: 3 conversions, 0.00 RST pulses and 0.00 OUT toggles each, 600 ms a period}}

test converter-study-8 {a wrong start state fails and is named} -body {
    lrange [report 100n start] 0 1
} -result {1 {start            100 nA: 4 conversions, 0.00 RST pulses and 0.00 OUT toggles each, 600 ms a period, wrong start state}}

test converter-study-9 {a figure that is no number fails} -body {
    lrange [report 100n garbled] 0 1
} -result {1 {garbled          100 nA: conversions is not a number: "four"}}

test converter-study-10 {a missing figure fails} -body {
    lrange [report 100n missing] 0 1
} -result {1 {missing          100 nA: toggles_each printed 0 times}}

test converter-study-11 {a figure printed twice fails} -body {
    lrange [report 100n twice] 0 1
} -result {1 {twice            100 nA: toggles_each printed 2 times}}

test converter-study-12 {a missing cpu.txt fails} -body {
    lrange [report 100n nocpu] 0 1
} -result {1 {nocpu            100 nA: no cpu.txt}}

test converter-study-13 {a cpu.txt with one number fails} -body {
    lrange [report 100n cpu] 0 1
} -result {1 {cpu              100 nA: cpu.txt does not hold user and system seconds: "150.0"}}

test converter-study-14 {a run with no status fails} -body {
    lrange [report 100n nostatus] 0 1
} -result {1 {nostatus         100 nA: no status}}

test converter-study-15 {a corner with no run folder fails} -body {
    lrange [report 100n absent] 0 1
} -result {1 {absent           100 nA: no status}}

test converter-study-16 {no corner is a usage error} -body {
    report 100n
} -result {2 {study-converter: usage: converter_study.tcl DIR CORNER ... [-currents {100n 50n}]}}

cleanupTests
