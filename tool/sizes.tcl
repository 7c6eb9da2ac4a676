# Sizes file against xschem device properties
namespace eval ::lofty::sizes {}

proc ::lofty::sizes::load {path} {
    if {![file readable $path]} {error "sizes file $path: not readable"}
    set child [interp create -safe]
    set failed [catch {
        $child invokehidden source $path
        $child eval {set sizes}
    } sizes]
    interp delete $child
    if {$failed} {error "sizes file $path: $sizes"}
    if {[catch {dict size $sizes}]} {error "sizes file $path: not a dict"}
    dict for {cell devices} $sizes {
        if {[catch {dict size $devices}]} {error "sizes file $path: cell $cell is not a dict"}
        dict for {name params} $devices {
            if {[catch {dict size $params}]} {error "sizes file $path: $cell $name is not a dict"}
            set fault [fault $params]
            if {$fault ne ""} {error "sizes file $path: $cell $name $fault"}
        }
    }
    return $sizes
}

# Why one device's entry cannot be written, empty when it can.
# Lengths are bare numbers in um. A transistor must carry ng as well,
# because a missing one would leave the schematic's old count in place.
proc ::lofty::sizes::fault {params} {
    if {![dict exists $params model]} {return "has no model"}
    set required {w l}
    if {[regexp {mos$} [dict get $params model]]} {lappend required ng}
    foreach key $required {
        if {![dict exists $params $key]} {return "has no $key"}
    }

    foreach key {w l} {
        set value [dict get $params $key]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || !($value > 0 && $value < Inf)} {
            return "$key is '$value', not a positive length in um"
        }
    }
    if {[dict exists $params ng] && ![regexp {^[1-9][0-9]*$} [dict get $params ng]]} {
        return "ng is '[dict get $params ng]', not a positive integer"
    }
    return ""
}

# Engineering value in metres, as xschem writes it (2.0u, 25.8e-6)
proc ::lofty::sizes::metres {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix] && [string is double -strict $number]} {
        return [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scale $suffix])}]
    }
    error "unreadable value '$text'"
}

proc ::lofty::sizes::instances {path} {
    if {![file readable $path]} {error "schematic $path: not readable"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^C \{([^\}]+)\} \S+ \S+ \S+ \S+ \{(.*)\}$} $line -> symbol props]} continue
        set props [string map {\" ""} $props]
        set values {}
        foreach item [regexp -all -inline {\S+=\S+} $props] {
            regexp {^([^=]+)=(.*)$} $item -> key value
            dict set values $key $value
        }
        if {[dict exists $values name] && [dict exists $values model]} {
            dict set found [dict get $values name] $values
        }
    }
    return $found
}

# Difference lines between the sizes of one cell and its schematic, empty when equal
proc ::lofty::sizes::compare {sizesfile schfile cell} {
    set sizes [load $sizesfile]
    if {![dict exists $sizes $cell]} {error "sizes file $sizesfile: no cell $cell"}
    set devices [dict get $sizes $cell]
    set drawn [instances $schfile]
    set lines {}
    foreach name [lsort [dict keys $devices]] {
        if {![dict exists $drawn $name]} {
            lappend lines "$cell $name: in the sizes file, not in the schematic"
            continue
        }
        set want [dict get $devices $name]
        set have [dict get $drawn $name]
        if {[dict get $want model] ne [dict get $have model]} {
            lappend lines "$cell $name: model [dict get $want model] in sizes, [dict get $have model] in schematic"
        }
        foreach key {w l ng} {
            if {![dict exists $want $key]} continue
            if {![dict exists $have $key]} {
                lappend lines "$cell $name: $key missing in the schematic"
                continue
            }
            set expected [dict get $want $key]
            set actual [dict get $have $key]
            if {$key ne "ng"} {
                set expected [expr {$expected * 1e-6}]
                set actual [metres $actual]
            } elseif {![string is integer -strict $actual]} {
                error "schematic $schfile: $name ng '$actual' is no integer"
            }
            if {abs($actual - $expected) > 1e-6 * abs($expected)} {
                lappend lines "$cell $name: $key [dict get $want $key] in sizes, [dict get $have $key] in schematic"
            }
        }
    }
    foreach name [lsort [dict keys $drawn]] {
        if {![dict exists $devices $name]} {
            lappend lines "$cell $name: in the schematic, not in the sizes file"
        }
    }
    return $lines
}
