# Device tables: loading and interpolation

namespace eval ::lofty::lookup {
    variable folder [file join [file dirname [file dirname [file normalize [info script]]]] build tables]
    variable cache {}
    variable columns {device l vds vsb vgs id_w gm_id gds_id ft vth cgg_w}
    variable quantities {vgs id_w gm_id gds_id ft vth cgg_w}
    variable kitLabel ""
}

if {[info commands ::lofty::tables::kit] eq ""} {
    source [file join [file dirname [file normalize [info script]]] tables.tcl]
}

proc ::lofty::lookup::tables {args} {
    variable folder
    variable cache
    if {[llength $args] > 1} {error "usage: tables ?DIR?"}
    if {[llength $args] == 1} {
        set folder [lindex $args 0]
        set cache {}
    }
    return $folder
}

proc ::lofty::lookup::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Corner name to process and temperature (tt_m40 is tt at -40 C)
proc ::lofty::lookup::corner_parts {corner} {
    if {![regexp {^(tt|ss|ff)_(m?)([0-9]+)$} $corner -> process minus degrees]} {
        error "unknown corner '$corner' (corners are tt, ss or ff with a temperature, such as tt_27 or ff_m40)"
    }
    set temp [expr {$minus eq "m" ? -$degrees : $degrees}]
    return [list $process $temp]
}

# Loading

# The kit in use, read once: a table built for another kit is refused
proc ::lofty::lookup::kit_label {} {
    variable kitLabel
    if {$kitLabel eq ""} {set kitLabel [dict get [::lofty::tables::kit] label]}
    return $kitLabel
}

proc ::lofty::lookup::numbers {path what text} {
    if {![llength $text]} {error "table $path: garbled header, no values for $what"}
    foreach value $text {
        if {![is_number $value]} {error "table $path: garbled header, $what value '$value' is not a number"}
    }
    return [lmap value $text {expr {double($value)}}]
}

# Header lines by key; the grid of each device and of VGS as numbers
proc ::lofty::lookup::header {path lines} {
    if {![string match "# lofty-pulse table*" [lindex $lines 0]]} {
        error "table $path line 1: garbled header, expected '# lofty-pulse table'"
    }
    set header {}
    set grids {}
    set number 1
    while {[string match "#*" [lindex $lines $number]]} {
        set line [lindex $lines $number]
        incr number
        if {![regexp {^# (\w+)\t(.+)$} $line -> key value]} {
            error "table $path line $number: garbled header line '$line'"
        }
        if {$key ne "device"} {
            dict set header $key $value
            continue
        }
        if {[catch {lassign $value device; dict size [lrange $value 1 end]}]
                || [lsort [dict keys [lrange $value 1 end]]] ne {l vds vsb}} {
            error "table $path line $number: garbled device grid '$value'"
        }
        set grid {}
        foreach {name list} [lrange $value 1 end] {
            dict set grid $name [lsort -real -unique [numbers $path "$device $name" $list]]
        }
        dict set grids $device $grid
    }
    foreach key {corner temp kit builder vgs rows crc32} {
        if {![dict exists $header $key]} {error "table $path: garbled header, no $key line"}
    }
    if {![dict size $grids]} {error "table $path: garbled header, no device line"}
    lassign [numbers $path vgs [dict get $header vgs]] start end step
    if {[llength [dict get $header vgs]] != 3 || $step <= 0 || $end <= $start
            || abs(($end - $start) / $step - round(($end - $start) / $step)) > 1e-6} {
        error "table $path: garbled header, VGS grid '[dict get $header vgs]' is not a start, an end and a step"
    }
    dict set header vgs [list $start $step [expr {round(($end - $start) / $step) + 1}]]
    if {![string is integer -strict [dict get $header rows]] || [dict get $header rows] < 1} {
        error "table $path: garbled header, row count '[dict get $header rows]'"
    }
    if {![regexp {^[0-9a-f]{8}$} [dict get $header crc32]]} {
        error "table $path: garbled header, checksum '[dict get $header crc32]'"
    }
    dict set header grids $grids
    dict set header first $number
    return $header
}

proc ::lofty::lookup::load {corner} {
    variable folder
    variable cache
    variable columns
    if {[dict exists $cache $corner]} {return [dict get $cache $corner]}
    lassign [corner_parts $corner] process temp

    set path [file join $folder $corner.tsv]
    if {![file readable $path]} {
        error "table $path: not readable (lofty-pulse tables builds it)"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    if {[string index $text end] ne "\n"} {
        error "table $path: the last line has no line end, so the file is cut short"
    }
    set lines [split [string range $text 0 end-1] \n]

    # Header
    set header [header $path $lines]
    set number [dict get $header first]
    if {[dict get $header corner] ne $process} {
        error "table $path: header names corner [dict get $header corner], the file name $process"
    }
    if {![is_number [dict get $header temp]] || [dict get $header temp] != $temp} {
        error "table $path: header names temperature [dict get $header temp], the file name $temp"
    }
    if {[catch {kit_label} label]} {error "table $path: its kit cannot be checked: $label"}
    if {[dict get $header kit] ne $label} {
        error "table $path was built for [dict get $header kit], the kit in use is $label (make tables rebuilds it)"
    }
    if {[dict get $header builder] ne [::lofty::tables::builder]} {
        error "table $path was written by another builder ([dict get $header builder], now [::lofty::tables::builder]; make tables rebuilds it)"
    }
    incr number
    if {[split [lindex $lines $number-1] \t] ne $columns} {
        error "table $path line $number: garbled header, expected the columns '[join $columns { }]'"
    }

    # Rows, grouped into VGS sweeps by the text of L, VDS and VSB. A line is
    # checked field by field only when the quick test on the whole line fails.
    set first $number
    set raw {}
    foreach line [lrange $lines $number end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            error "table $path line $number: [llength $fields] columns, expected [llength $columns]"
        }
        set values [lassign $fields device]
        if {![regexp {^\w+$} $device]} {error "table $path line $number: bad device name '$device'"}
        if {[regexp {[^-+0-9.eE\t]} [string range $line [string length $device] end]]
                || [catch {tcl::mathop::+ {*}$values}]} {
            foreach name [lrange $columns 1 end] field $values {
                if {![is_number $field]} {error "table $path line $number: $name '$field' is not a number"}
            }
        }
        dict lappend raw [lrange [list $device {*}$values] 0 3] [list $number {*}[lrange $values 3 end]]
    }
    if {[dict size $raw] == 0} {error "table $path: no rows"}

    # Every sweep on the stated grid, each once, and nothing off it
    set grids [dict get $header grids]
    set sweeps {}
    dict for {key rows} $raw {
        lassign $key device l vds vsb
        set where "table $path line [lindex $rows 0 0]"
        if {![dict exists $grids $device]} {error "$where: device $device is not in the header"}
        foreach name {l vds vsb} value [list $l $vds $vsb] {
            set list [dict get $grids $device $name]
            set index [lsearch -exact -real $list [expr {double($value)}]]
            if {$index < 0} {error "$where: $device $name $value is off the grid in the header"}
            set $name [lindex $list $index]
        }
        dict lappend sweeps [list $device $l $vds $vsb] {*}$rows
    }
    lassign [dict get $header vgs] start step points
    set table [dict create path $path devices $grids]
    dict for {device grid} $grids {
        foreach l [dict get $grid l] {
            foreach vds [dict get $grid vds] {
                foreach vsb [dict get $grid vsb] {
                    set key [list $device $l $vds $vsb]
                    if {![dict exists $sweeps $key]} {
                        error "table $path: $device has no sweep at L $l, VDS $vds, VSB $vsb"
                    }
                    set sweep [sweep $path $key $temp [dict get $sweeps $key]]
                    set vgs [lmap row [dict get $sweep rows] {lindex $row 0}]
                    if {[llength $vgs] != $points} {
                        error "table $path: $device at L $l, VDS $vds, VSB $vsb has [llength $vgs] VGS points, the grid $points"
                    }
                    set index 0
                    foreach value $vgs {
                        if {abs($value - ($start + $index * $step)) > 1e-6} {
                            error "table $path: $device at L $l, VDS $vds, VSB $vsb has VGS $value off the grid"
                        }
                        incr index
                    }
                    dict set table sweeps $key $sweep
                }
            }
        }
    }

    # Count and checksum last, so that a garbled line is named above
    set rows [lrange $lines $first end]
    if {[llength $rows] != [dict get $header rows]} {
        error "table $path holds [llength $rows] rows, its header [dict get $header rows]"
    }
    set checksum [format %08x [zlib crc32 [join $rows \n]]]
    if {$checksum ne [dict get $header crc32]} {
        error "table $path: the rows give crc32 $checksum, the header [dict get $header crc32], so the file was changed after it was written"
    }

    dict set cache $corner $table
    return $table
}

# One VGS sweep, sorted, with the peak of gm/ID and the lowest gm/ID above it
proc ::lofty::lookup::sweep {path key temp rows} {
    set rows [lsort -real -index 1 $rows]
    if {[llength $rows] < 2} {error "table $path: a single VGS point at [lrange $key 1 end] of [lindex $key 0]"}
    set previous {}
    foreach row $rows {
        if {$previous ne "" && [lindex $row 1] == [lindex $previous 1]} {
            error "table $path line [lindex $row 0]: VGS [lindex $row 1] repeats line [lindex $previous 0]"
        }
        set previous $row
    }
    set rows [lmap row $rows {lrange $row 1 end}]

    # Near VGS 0 the drain current can be leakage that changes sign, which gives
    # gm/ID far above q/kT. No channel reaches q/kT, so the peak is sought only
    # above the last point that does, or whose gm/ID or current is not positive.
    set limit [expr {1.602176634e-19 / (1.380649e-23 * ($temp + 273.15))}]
    set start 0
    for {set index 0} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rows $index] vgs id_w gm_id
        if {$gm_id >= $limit || $gm_id <= 0 || $id_w <= 0} {set start [expr {$index + 1}]}
    }
    if {$start >= [llength $rows]} {
        error "table $path: no VGS point with gm/ID below q/kT at [lrange $key 1 end] of [lindex $key 0]"
    }

    # Ties go to the lowest VGS, which keeps the longest branch
    set peak $start
    for {set index $start} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index 2] > [lindex $rows $peak 2]} {set peak $index}
    }
    set lowest [lindex $rows $peak 2]
    foreach row [lrange $rows $peak end] {
        if {[lindex $row 2] < $lowest} {set lowest [lindex $row 2]}
    }
    return [dict create rows $rows peak $peak lowest $lowest]
}

# Interpolation weights

# Indices and weights of the grid points around value, linear in the value
# or in its inverse. A value within rounding of a grid point takes that point alone.
proc ::lofty::lookup::span {grid value quantity unit inverse where} {
    if {![is_number $value]} {error "$quantity '$value' is not a number"}
    set low [lindex $grid 0]
    set high [lindex $grid end]
    set slack [expr {1e-9 * max(abs($low), abs($high), 1.0)}]
    if {$value < $low - $slack || $value > $high + $slack} {
        error "$quantity $value $unit is outside the swept range [format %g $low] to [format %g $high] $unit ($where)"
    }
    set index 0
    foreach point $grid {
        if {abs($value - $point) <= $slack} {return [list $index 1.0]}
        incr index
    }
    set upper 0
    while {[lindex $grid $upper] < $value} {incr upper}
    set lower [expr {$upper - 1}]
    set a [lindex $grid $lower]
    set b [lindex $grid $upper]
    if {$inverse} {
        set fraction [expr {(1.0 / $value - 1.0 / $a) / (1.0 / $b - 1.0 / $a)}]
    } else {
        set fraction [expr {(double($value) - $a) / (double($b) - $a)}]
    }
    return [list $lower [expr {1.0 - $fraction}] $upper $fraction]
}

# Sweeps around (L, VDS, VSB) and their weights
proc ::lofty::lookup::neighbours {device corner l vds vsb} {
    set table [load $corner]
    if {![dict exists $table devices $device]} {
        error "unknown device '$device' in table $corner (it holds [join [dict keys [dict get $table devices]] {, }])"
    }
    set grid [dict get $table devices $device]
    set where "$device, $corner"
    set lengths [span [dict get $grid l] $l L um 1 $where]
    set drains [span [dict get $grid vds] $vds VDS V 0 $where]
    set bulks [span [dict get $grid vsb] $vsb VSB V 0 $where]

    set found {}
    foreach {li lw} $lengths {
        foreach {vi vw} $drains {
            foreach {si sw} $bulks {
                set key [list $device [lindex [dict get $grid l] $li] \
                    [lindex [dict get $grid vds] $vi] [lindex [dict get $grid vsb] $si]]
                lappend found [dict get $table sweeps $key] [expr {$lw * $vw * $sw}]
            }
        }
    }
    return $found
}

# Weighted sum of rows {vgs id_w gm_id gds_id ft vth cgg_w}
proc ::lofty::lookup::blend {rows weights} {
    variable quantities
    set result {}
    foreach name $quantities {dict set result $name 0.0}
    foreach row $rows weight $weights {
        foreach name $quantities value $row {
            dict set result $name [expr {[dict get $result $name] + $weight * $value}]
        }
    }
    return $result
}

proc ::lofty::lookup::between {a b fraction} {
    lmap x $a y $b {expr {$x + $fraction * ($y - $x)}}
}

# Lookups

# The sweep is inverted on its branch from the gm/ID peak upward in VGS, at the
# first crossing of gm_id, so a small bump in strong inversion cannot pick a
# second VGS further up.
proc ::lofty::lookup::at {device corner l vds vsb gm_id} {
    set found [neighbours $device $corner $l $vds $vsb]
    if {![is_number $gm_id]} {error "gm/ID '$gm_id' is not a number"}

    set ceiling Inf
    set floor -Inf
    foreach {sweep weight} $found {
        set peak [lindex [dict get $sweep rows] [dict get $sweep peak] 2]
        set ceiling [expr {min($ceiling, $peak)}]
        set floor [expr {max($floor, [dict get $sweep lowest])}]
    }
    if {$gm_id > $ceiling || $gm_id < $floor} {
        error "gm/ID $gm_id /V is outside the range [format %.4g $floor] to [format %.4g $ceiling] /V\
            above the peak ($device, $corner, L $l um, VDS $vds V, VSB $vsb V)"
    }

    set rows {}
    set weights {}
    foreach {sweep weight} $found {
        set branch [lrange [dict get $sweep rows] [dict get $sweep peak] end]
        set row [lindex $branch 0]
        foreach next [lrange $branch 1 end] {
            if {[lindex $next 2] <= $gm_id} {
                set step [expr {double([lindex $row 2]) - [lindex $next 2]}]
                set fraction [expr {$step > 0 ? ([lindex $row 2] - $gm_id) / $step : 0.0}]
                set row [between $row $next $fraction]
                break
            }
            set row $next
        }
        lappend rows $row
        lappend weights $weight
    }
    return [blend $rows $weights]
}

proc ::lofty::lookup::by_vgs {device corner l vds vsb vgs} {
    set found [neighbours $device $corner $l $vds $vsb]
    if {![is_number $vgs]} {error "VGS '$vgs' is not a number"}

    set rows {}
    set weights {}
    foreach {sweep weight} $found {
        set sweep [dict get $sweep rows]
        set grid [lmap row $sweep {lindex $row 0}]
        set pick [span $grid $vgs VGS V 0 "$device, $corner"]
        lassign $pick index part
        set row [lmap x [lindex $sweep $index] {expr {$part * $x}}]
        foreach {index part} [lrange $pick 2 end] {
            set row [lmap x $row y [lindex $sweep $index] {expr {$x + $part * $y}}]
        }
        lappend rows $row
        lappend weights $weight
    }
    return [blend $rows $weights]
}
