# Schematic writer: copies W, L and ng from a sizes file into xschem device properties
namespace eval ::lofty::schematic {}

proc ::lofty::schematic::value {key number} {
    if {$key eq "ng"} {return $number}
    return "[::lofty::size::format_number $number]u"
}

# Returns TEXT with the sizes of CELL's devices written in; every sized device
# must be in the schematic and every schematic device must be sized
proc ::lofty::schematic::rewrite {text cell devices path} {
    set seen {}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(C \{[^\}]+\} \S+ \S+ \S+ \S+ \{)(.*)(\})$} $line -> head props tail]
                && [regexp {(?:^|\s)name=(\S+)} $props -> name]
                && [regexp {(?:^|\s)model=} $props]} {
            if {![dict exists $devices $name]} {error "$path: device $name has no size in the sizes file"}
            set params [dict get $devices $name]
            set fault [::lofty::sizes::fault $params]
            if {$fault ne ""} {error "$path: $cell $name $fault"}
            regexp {(?:^|\s)model=(\S+)} $props -> model
            if {$model ne [dict get $params model]} {
                error "$path: device $name is $model in the schematic, [dict get $params model] in the sizes file"
            }
            foreach key {w l ng} {
                if {![dict exists $params $key]} {
                    if {[regexp "(^|\\s)$key=" $props]} {
                        error "$path: device $name has $key in the schematic but not in the sizes file"
                    }
                    continue
                }
                set written [value $key [dict get $params $key]]
                set count [regsub "(^|\\s)$key=\\S+" $props "\\1$key=$written" props]
                if {$count != 1} {error "$path: device $name has no single $key property"}
            }
            lappend seen $name
            set line $head$props$tail
        } elseif {[string match "C \{*" $line]
                && [regexp -all {\{} $line] != [regexp -all {\}} $line]} {
            error "$path: device property list spans lines, which the writer does not handle"
        }
        lappend lines $line
    }
    foreach name [dict keys $devices] {
        if {$name ni $seen} {error "$path: sized device $name is not in the schematic"}
    }
    return [join $lines \n]
}

proc ::lofty::schematic::main {arguments} {
    lassign [::lofty::size::options $arguments {sizes "" in xschem out xschem}] options positional
    if {[llength $positional] != 1} {error "usage: lofty-pulse schematics RECIPE ?-sizes FILE? ?-in DIR? ?-out DIR?"}
    set recipe [lindex $positional 0]
    set sizesfile [dict get $options sizes]
    if {$sizesfile eq ""} {set sizesfile design/$recipe.sizes.tcl}
    set sizes [::lofty::sizes::load $sizesfile]

    set files {}
    dict for {cell devices} $sizes {
        set path [file join [dict get $options in] $cell.sch]
        if {![file readable $path]} {error "no schematic $path for cell $cell"}
        set handle [open $path]
        set text [read $handle]
        close $handle
        dict set files [file join [dict get $options out] $cell.sch] [rewrite $text $cell $devices $path]
    }
    ::lofty::size::write_all $files
    foreach path [dict keys $files] {puts "schematics: wrote $path"}
    return 0
}
