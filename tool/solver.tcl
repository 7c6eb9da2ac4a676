# Bisection solver for the recipes

namespace eval ::lofty {
    variable residual_limit 1e-6
}

# Tcl takes Inf, NaN and an overflow such as 1e400 for doubles
proc ::lofty::is_finite {value} {
    if {![string is double -strict $value]} {return 0}
    if {[catch {expr {abs(double($value)) <= 1.7976931348623157e308}} finite]} {return 0}
    return $finite
}

# The script runs in the frame that called solve, so a recipe's own procedures resolve
proc ::lofty::solve_value {name script x} {
    try {
        set value [uplevel 2 [list {*}$script $x]]
    } on error message {
        error "equation $name at $x: $message"
    }
    if {![is_finite $value]} {
        error "equation $name at $x: '$value' is not a finite number"
    }
    return $value
}

proc ::lofty::solve {name script lo hi args} {
    variable residual_limit
    set tolerance 0.0
    foreach {option value} $args {
        if {$option ne "-tolerance" || [llength $args] % 2} {
            error "usage: solve NAME SCRIPT LO HI ?-tolerance T?"
        }
        if {![string is double -strict $value] || $value < 0} {
            error "equation $name: tolerance '$value' is not a number of zero or more"
        }
        set tolerance $value
    }
    foreach end [list $lo $hi] {
        if {![is_finite $end]} {
            error "equation $name: bracket end '$end' is not a finite number"
        }
    }
    if {$lo > $hi} {lassign [list $hi $lo] lo hi}

    set low [solve_value $name $script $lo]
    if {$low == 0} {return $lo}
    set high [solve_value $name $script $hi]
    if {$high == 0} {return $hi}
    if {($low < 0) == ($high < 0)} {
        error "equation $name has no sign change on \[$lo, $hi\]: $low at $lo, $high at $hi"
    }
    set ends [list $low $high]

    # Bisection closes in on a step or a pole as readily as on a root. To tell them
    # apart, the bracket is halved on past the answer until its ends are neighbouring
    # doubles, where a continuous function is within rounding of zero while a step
    # keeps its jump and a pole grows. The answer stays the one of the tolerance.
    set root ""
    for {set step 0} 1 {incr step} {
        if {$root eq "" && ($step >= 60 || $hi - $lo < $tolerance)} {
            set root [expr {($lo + $hi) / 2.0}]
        }
        set middle [expr {($lo + $hi) / 2.0}]
        if {$root ne "" && ($middle <= $lo || $middle >= $hi)} break
        set value [solve_value $name $script $middle]
        if {$value == 0} {return [expr {$root eq "" ? $middle : $root}]}
        if {($value < 0) == ($low < 0)} {
            set lo $middle
            set low $value
        } else {
            set hi $middle
            set high $value
        }
    }
    lassign $ends first last
    set allowed [expr {$residual_limit * max(abs($first), abs($last))}]
    if {min(abs($low), abs($high)) > $allowed} {
        error "equation $name: no root at $root, the function jumps from $low at $lo to $high at $hi\
                (more than [format %.3g $allowed], a millionth of the larger end value)"
    }
    return $root
}
