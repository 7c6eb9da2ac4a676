# Bisection solver for the recipes

namespace eval ::lofty {}

# The script runs in the frame that called solve, so a recipe's own procedures resolve
proc ::lofty::solve_value {name script x} {
    try {
        set value [uplevel 2 [list {*}$script $x]]
    } on error message {
        error "equation $name at $x: $message"
    }
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        error "equation $name at $x: '$value' is not a number"
    }
    return $value
}

proc ::lofty::solve {name script lo hi args} {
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
        if {![string is double -strict $end] || [string match -nocase *nan* $end]} {
            error "equation $name: bracket end '$end' is not a number"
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

    for {set step 0} {$step < 60 && $hi - $lo >= $tolerance} {incr step} {
        set middle [expr {($lo + $hi) / 2.0}]
        set value [solve_value $name $script $middle]
        if {$value == 0} {return $middle}
        if {($value < 0) == ($low < 0)} {
            set lo $middle
            set low $value
        } else {
            set hi $middle
        }
    }
    return [expr {($lo + $hi) / 2.0}]
}
