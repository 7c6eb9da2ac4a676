package require tcltest
namespace import ::tcltest::*
source tool/solver.tcl

# Counts its calls, so the number of halvings can be read back. Besides the
# halvings, solve evaluates both bracket ends and its answer.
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

# From [0, 1] the bracket is 2^-7 wide after seven halvings, whose middle is
# 0.30078125; an eighth halving gives 0.298828125. The residual check halves on
# but leaves the answer alone.
test solver-9 {a tolerance just above 2^-7 ends after seven halvings} -body {
    ::lofty::solve linear {apply {x {expr {$x - 0.3}}}} 0 1 -tolerance 0.0078126
} -result 0.30078125

test solver-10 {a tolerance of exactly 2^-7 needs an eighth halving} -body {
    ::lofty::solve linear {apply {x {expr {$x - 0.3}}}} 0 1 -tolerance 0.0078125
} -result 0.298828125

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
} -returnCodes error -result {equation words at 0: 'high' is not a finite number}

test solver-15 {a low end that is no number is an error} -body {
    ::lofty::solve square $square one 2
} -returnCodes error -result {equation square: bracket end 'one' is not a finite number}

test solver-16 {a high end that is no number is an error} -body {
    ::lofty::solve square $square 1 {}
} -returnCodes error -result {equation square: bracket end '' is not a finite number}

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

# Bracket ends

test solver-20 {a low end of 1e400, beyond a double, is an error} -body {
    ::lofty::solve square $square 1e400 2
} -returnCodes error -result {equation square: bracket end '1e400' is not a finite number}

test solver-21 {a high end of Inf is an error} -body {
    ::lofty::solve square $square 1 Inf
} -returnCodes error -result {equation square: bracket end 'Inf' is not a finite number}

test solver-22 {a low end of -Inf is an error} -body {
    ::lofty::solve square $square -Inf 2
} -returnCodes error -result {equation square: bracket end '-Inf' is not a finite number}

test solver-23 {a high end of NaN is an error} -body {
    ::lofty::solve square $square 1 NaN
} -returnCodes error -result {equation square: bracket end 'NaN' is not a finite number}

test solver-24 {a function that is infinite at a bracket end is an error} -body {
    ::lofty::solve inverse {apply {x {expr {1.0 / $x - 1.0}}}} 0 2
} -returnCodes error -result {equation inverse at 0: 'Inf' is not a finite number}

# Steps and poles

test solver-25 {a pole met exactly, where the function is infinite, is an error} -body {
    ::lofty::solve pole {apply {x {expr {1.0 / ($x - 1.0)}}}} 0 3
} -returnCodes error -result {equation pole at 1.0: 'Inf' is not a finite number}

test solver-26 {a pole between two doubles is refused} -body {
    ::lofty::solve pole {apply {x {expr {1.0 / ($x * $x - 2.0)}}}} 1 2
} -returnCodes error \
  -result {equation pole: no root at 1.414213562373095, the function jumps from -2251799813685248.0 at 1.414213562373095 to 2251799813685248.0 at 1.4142135623730951 (more than 1e-06, a millionth of the larger end value)}

test solver-26b {the same pole with the bracket given high end first} -body {
    ::lofty::solve pole {apply {x {expr {1.0 / ($x * $x - 2.0)}}}} 2 1
} -returnCodes error -match glob -result {equation pole: no root at 1.414213562373095, *}

test solver-26c {a pole is refused at a coarse tolerance too} -body {
    ::lofty::solve pole {apply {x {expr {1.0 / ($x - 2.4999999)}}}} 0.05 2.6 -tolerance 1e-5
} -returnCodes error -match glob -result {equation pole*}

test solver-27 {a step is refused, naming where it jumps} -body {
    ::lofty::solve step {apply {x {expr {$x < 1.3 ? -1.0 : 1.0}}}} 0 3
} -returnCodes error \
  -result {equation step: no root at 1.2999999999999998, the function jumps from -1.0 at 1.2999999999999998 to 1.0 at 1.3 (more than 1e-06, a millionth of the larger end value)}

test solver-27b {the same step with the bracket given high end first} -body {
    ::lofty::solve step {apply {x {expr {$x < 1.3 ? -1.0 : 1.0}}}} 3 0
} -returnCodes error -match glob -result {equation step: no root at 1.2999999999999998, *}

set steep {apply {x {expr {tanh(1e4 * ($x - 1.3))}}}}

test solver-28 {a steep tanh solved without tolerance is a root} -body {
    set root [::lofty::solve steep $steep 1 2]
    expr {abs($root - 1.3) < 1e-12}
} -result 1

test solver-28b {the steep tanh solved to 1e-5 is a root within the tolerance} -body {
    set root [::lofty::solve steep $steep 1 2 -tolerance 1e-5]
    expr {abs($root - 1.3) < 1e-5}
} -result 1

# A small step on a slope against a continuous bend of the same size, at the
# recipe's VGS bracket and tolerance
test solver-28c {a continuous bend of 2 mV within 0.1 um of the root is a root} -body {
    set root [::lofty::solve bend {apply {x {expr {$x - 1.0 + 0.002 * tanh(($x - 1.0) / 1e-7)}}}} \
        0.05 2.5 -tolerance 1e-5]
    expr {abs($root - 1.0) < 1e-5}
} -result 1

test solver-28d {a step of 2 mV at the root is refused} -body {
    ::lofty::solve notch {apply {x {expr {$x - 1.0 + ($x < 1.0 ? -0.002 : 0.002)}}}} 0.05 2.5 -tolerance 1e-5
} -returnCodes error -match glob -result {equation notch: no root at 0.99999*, the function jumps from -0.002* at * to 0.002* at 1.0 (more than 1.5e-06, *)}

# Residual limit
#
# jump rises with slope 1 through CENTRE and jumps there by twice GAP. Over 0 to 1
# the larger end value is 0.7 plus GAP, at the high end for centre 0.3 and at the
# low end for centre 0.7, and a millionth of it is about 7e-7.
proc jump {centre gap x} {
    expr {$x - $centre + ($x < $centre ? -$gap : $gap)}
}

test solver-29 {a jump just under a millionth of the larger end, at the high end, passes as a root} -body {
    set root [::lofty::solve jump {jump 0.3 6.9e-7} 0 1]
    expr {abs($root - 0.3) < 1e-12}
} -result 1

test solver-29b {a jump just over a millionth of the larger end, at the high end, is refused} -body {
    ::lofty::solve jump {jump 0.3 7.1e-7} 0 1
} -returnCodes error -match glob -result {equation jump: no root at 0.2999*, * (more than 7e-07, *)}

test solver-29c {the same with the bracket given high end first} -body {
    ::lofty::solve jump {jump 0.3 7.1e-7} 1 0
} -returnCodes error -match glob -result {equation jump: no root at 0.2999*}

test solver-30 {a jump just under a millionth of the larger end, at the low end, passes as a root} -body {
    set root [::lofty::solve jump {jump 0.7 6.9e-7} 0 1]
    expr {abs($root - 0.7) < 1e-12}
} -result 1

test solver-30b {a jump just over a millionth of the larger end, at the low end, is refused} -body {
    ::lofty::solve jump {jump 0.7 7.1e-7} 0 1
} -returnCodes error -match glob -result {equation jump: no root at 0.*, * (more than 7e-07, *)}

test solver-30c {the same with the bracket given high end first} -body {
    ::lofty::solve jump {jump 0.7 7.1e-7} 1 0
} -returnCodes error -match glob -result {equation jump: no root at 0.*}

# bent runs straight from -1 at 0 to CORNER at 0.3125 and on to 1 at 1, a kink that
# a coarse tolerance does not resolve but that has a root
proc bent {corner x} {
    if {$x < 0.3125} {return [expr {-1.0 + ($corner + 1.0) * $x / 0.3125}]}
    expr {$corner + (1.0 - $corner) * ($x - 0.3125) / 0.6875}
}

test solver-31 {with a coarse tolerance a continuous kink keeps the tolerance's answer} -body {
    ::lofty::solve bent {bent 0.1259} 0 1 -tolerance 0.2
} -result 0.3125

# The answer itself
#
# From [1, 2] at a tolerance of 1e-3, after the two ends and ten halvings, call 13
# is the answer's, the first point of the residual check
proc spoiled {outcome x} {
    incr ::calls
    if {$::calls == 13} {return {*}$outcome}
    expr {$x * $x - 2.0}
}

test solver-32 {a script that fails at the answer names the equation and the point} -body {
    set ::calls 0
    ::lofty::solve square {spoiled {-code error {no table}}} 1 2 -tolerance 1e-3
} -returnCodes error -result {equation square at 1.41455078125: no table}

test solver-32b {a script that returns Inf at the answer is an error} -body {
    set ::calls 0
    ::lofty::solve square {spoiled Inf} 1 2 -tolerance 1e-3
} -returnCodes error -result {equation square at 1.41455078125: 'Inf' is not a finite number}

test solver-32c {a script that returns NaN at the answer is an error} -body {
    set ::calls 0
    ::lofty::solve square {spoiled NaN} 1 2 -tolerance 1e-3
} -returnCodes error -result {equation square at 1.41455078125: 'NaN' is not a finite number}

cleanupTests
