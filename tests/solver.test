package require tcltest
namespace import ::tcltest::*
source tool/solver.tcl

# Counts its calls, so the number of halvings can be read back
proc counted {script x} {
    incr ::calls
    {*}$script $x
}
set square {apply {x {expr {$x * $x - 2.0}}}}

test solver-1 {the square root of 2 within 1e-12 after 60 halvings} -body {
    set root [::lofty::solve square $square 1 2]
    expr {abs($root - sqrt(2.0)) < 1e-12}
} -result 1

test solver-2 {a falling function is solved too} -body {
    set root [::lofty::solve falling {apply {x {expr {2.0 - $x * $x}}}} 1 2]
    expr {abs($root - sqrt(2.0)) < 1e-12}
} -result 1

test solver-3 {a bracket given high end first} -body {
    set root [::lofty::solve square $square 2 1]
    expr {abs($root - sqrt(2.0)) < 1e-12}
} -result 1

test solver-4 {a root at the low end is returned as given} -body {
    set ::calls 0
    set shifted {apply {x {expr {$x * $x - 2.25}}}}
    list [::lofty::solve shifted [list counted $shifted] 1.5 3] $::calls
} -result {1.5 1}

test solver-5 {a root at the high end is returned as given} -body {
    ::lofty::solve linear {apply {x {expr {$x - 3}}}} 1 3
} -result 3

test solver-6 {a bracket with no sign change names the equation and both values} -body {
    ::lofty::solve square $square 2 3
} -returnCodes error -result {equation square has no sign change on [2, 3]: 2.0 at 2, 7.0 at 3}

test solver-7 {a tolerance of zero stops after exactly 60 halvings} -body {
    set ::calls 0
    ::lofty::solve square [list counted $square] 1 2 -tolerance 0
    expr {$::calls - 2}
} -result 60

test solver-8 {the default also stops after 60 halvings} -body {
    set ::calls 0
    ::lofty::solve square [list counted $square] 1 2
    expr {$::calls - 2}
} -result 60

# From [0, 1] the bracket is 2^-7 wide after seven halvings
test solver-9 {a tolerance just above 2^-7 ends after seven halvings} -body {
    set ::calls 0
    set root [::lofty::solve linear [list counted {apply {x {expr {$x - 0.3}}}}] 0 1 -tolerance 0.0078126]
    list [expr {$::calls - 2}] $root
} -result {7 0.30078125}

test solver-10 {a tolerance of exactly 2^-7 needs an eighth halving} -body {
    set ::calls 0
    set root [::lofty::solve linear [list counted {apply {x {expr {$x - 0.3}}}}] 0 1 -tolerance 0.0078125]
    list [expr {$::calls - 2}] $root
} -result {8 0.298828125}

test solver-11 {the answer is the middle of the last bracket} -body {
    ::lofty::solve linear {apply {x {expr {$x - 0.3}}}} 0 1 -tolerance 0.2
} -result 0.3125

test solver-12 {an exact root at a midpoint is returned at once} -body {
    set ::calls 0
    list [::lofty::solve linear [list counted {apply {x {expr {$x - 0.5}}}}] 0 1] $::calls
} -result {0.5 3}

test solver-13 {a script that fails names the equation and the point} -body {
    ::lofty::solve broken {apply {x {error "no table"}}} 0 1
} -returnCodes error -result {equation broken at 0: no table}

test solver-14 {a script that returns no number is an error} -body {
    ::lofty::solve words {apply {x {return high}}} 0 1
} -returnCodes error -result {equation words at 0: 'high' is not a number}

test solver-15 {a low end that is no number is an error} -body {
    ::lofty::solve square $square one 2
} -returnCodes error -result {equation square: bracket end 'one' is not a number}

test solver-16 {a high end that is no number is an error} -body {
    ::lofty::solve square $square 1 {}
} -returnCodes error -result {equation square: bracket end '' is not a number}

test solver-17 {a negative tolerance is an error} -body {
    ::lofty::solve square $square 1 2 -tolerance -1e-3
} -returnCodes error -result {equation square: tolerance '-1e-3' is not a number of zero or more}

test solver-18 {an unknown option is an error} -body {
    ::lofty::solve square $square 1 2 -steps 10
} -returnCodes error -result {usage: solve NAME SCRIPT LO HI ?-tolerance T?}

test solver-19 {a procedure of the calling namespace is found} -body {
    namespace eval ::recipe {
        proc gap {x} {expr {$x - 0.25}}
        ::lofty::solve gap gap 0 1
    }
} -result 0.25

cleanupTests
