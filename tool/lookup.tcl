# Device tables: loading and interpolation

namespace eval ::lofty::lookup {
    variable folder [file join [file dirname [file dirname [file normalize [info script]]]] build tables]
    variable cache {}
    variable columns {device l vds vsb vgs id_w gm_id gds_id ft vth cgg_w}
    variable quantities {vgs id_w gm_id gds_id ft vth cgg_w}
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
    set lines [split [string trimright $text \n] \n]

    # Header
    if {![string match "# lofty-pulse table*" [lindex $lines 0]]} {
        error "table $path line 1: garbled header, expected '# lofty-pulse table'"
    }
    set header {}
    set number 1
    while {[string match "#*" [lindex $lines $number]]} {
        set line [lindex $lines $number]
        incr number
        if {![regexp {^# (\w+)\t(.+)$} $line -> key value]} {
            error "table $path line $number: garbled header line '$line'"
        }
        dict set header $key $value
    }
    foreach key {corner temp kit} {
        if {![dict exists $header $key]} {error "table $path: garbled header, no $key line"}
    }
    if {[dict get $header corner] ne $process} {
        error "table $path: header names corner [dict get $header corner], the file name $process"
    }
    if {![is_number [dict get $header temp]] || [dict get $header temp] != $temp} {
        error "table $path: header names temperature [dict get $header temp], the file name $temp"
    }
    incr number
    if {[split [lindex $lines $number-1] \t] ne $columns} {
        error "table $path line $number: garbled header, expected the columns '[join $columns { }]'"
    }

    # Rows, grouped into VGS sweeps by the text of L, VDS and VSB. A line is
    # checked field by field only when the quick test on the whole line fails.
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

    # Keys as numbers, so that 1 and 1.0 name one sweep
    set sweeps {}
    set grids {}
    dict for {key rows} $raw {
        lassign $key device l vds vsb
        set key [list $device [expr {double($l)}] [expr {double($vds)}] [expr {double($vsb)}]]
        dict lappend sweeps $key {*}$rows
        lassign $key device l vds vsb
        dict lappend grids $device,l $l
        dict lappend grids $device,vds $vds
        dict lappend grids $device,vsb $vsb
    }
    set table [dict create path $path devices {}]
    foreach device [lsort -unique [lmap key [dict keys $sweeps] {lindex $key 0}]] {
        set lengths [lsort -real -unique [dict get $grids $device,l]]
        set drains [lsort -real -unique [dict get $grids $device,vds]]
        set bulks [lsort -real -unique [dict get $grids $device,vsb]]
        dict set table devices $device [dict create l $lengths vds $drains vsb $bulks]
        foreach l $lengths {
            foreach vds $drains {
                foreach vsb $bulks {
                    set key [list $device $l $vds $vsb]
                    if {![dict exists $sweeps $key]} {
                        error "table $path: $device has no sweep at L $l, VDS $vds, VSB $vsb"
                    }
                    dict set table sweeps $key [sweep $path $key $temp [dict get $sweeps $key]]
                }
            }
        }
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
