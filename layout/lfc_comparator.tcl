# lfc_comparator: rows mirrored about the middle, short Metal3 tracks, Metal4 columns

random seed 1
drc off
source layout/common.tcl
set sizes [sizes_of lfc_comparator]
set netlist [file normalize build/netlist/lfc_comparator.spice]
file delete -force build/layout/lfc_comparator
file mkdir build/layout/lfc_comparator build/gds
cd build/layout/lfc_comparator
load lfc_comparator -silent
snap internal

# connectivity from the schematic's netlist
set handle [open $netlist]
set pins {}
while {[gets $handle line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq ".subckt"} {
        set pins [lrange $words 2 end]
    } elseif {[string match X* [lindex $words 0]]} {
        dict set nets [string range [lindex $words 0] 1 end] [lrange $words 1 4]
    }
}
close $handle
if {[llength $pins] == 0} {
    error "no .subckt line in $netlist"
}

# Rows from the bottom, each as the devices west of the middle, the one on it and those east
# of it, both lists from the middle outwards. The bias row keeps tail below the input quad,
# and the quad puts M1A and M1B on one diagonal. Every matched pair sits at the same
# distance either side of the middle. The resets have a row of their own above the latch,
# so that latchb never shares a channel with the crossing tracks of qa and qb, where one of
# the two always lies nearer to a third track. The enable NOR sits at the east end of the
# two rows on top: with PHI1 beside the west half and PHI2 beside the east half, each phase
# had its own offset.
set rows {
    {pmos VDD {MB} {} {MT}}
    {pmos tail {M1A} {} {M2A}}
    {pmos tail {M2B} {} {M1B}}
    {nmos VSS {ML1 MXA MODN} {} {ML2 MXB MO1N}}
    {pmos VDD {MRA MCA MODP} MRT {MRB MCB MO1P}}
    {nmos VSS {MZQA MZA} {} {MZQB MZB}}
    {nmos VSS {} {} {MO2N MEN1 MEN2}}
    {pmos VDD {} {} {MO2P MEP2 MEP1}}
}
set pairs {{outp outn} {a b} {qa qb}}

# Nets whose column sits on the middle or at an edge, and pins that leave by the south
# edge. VSS goes west and VDD east, so that each half of the latch sees about as much of
# the two supplies together. With both on the west, qa had 0.5 fF more than qb.
set centred {latchb tail}
set outer {VSS -1 VDD 1 nor1 1 da -1 tb 1}
set south {INP INN IBIAS}
set pitch 0.6
set gap 0.8

set placed {}
foreach row $rows {
    lappend placed {*}[lindex $row 2] {*}[lindex $row 3] {*}[lindex $row 4]
}
dict for {name terminals} $nets {
    if {$name ni $placed} {error "transistor $name of the netlist has no row"}
}
foreach name $placed {
    if {![dict exists $nets $name]} {error "row device $name is not in the netlist"}
}

# x of every device and its terminals. Devices west of the middle have their drain on the
# west, those east of it the mirror image.
proc half_width {name} {
    global sizes
    expr {[dict get $sizes $name l] / 2.0 + 0.34}
}
set stubs {}
set row_index 0
foreach row $rows {
    lassign $row type bulk west middle east
    set devices {}
    if {$middle ne ""} {
        lappend devices [list $middle 0.0 0]
        set reach [half_width $middle]
    } else {
        set reach [expr {-$gap / 2.0}]
    }
    foreach side {-1 1} list [list $west $east] {
        set edge [expr {$reach + $gap}]
        foreach name $list {
            set half [half_width $name]
            lappend devices [list $name [expr {$side * ($edge + $half)}] [expr {$side > 0}]]
            set edge [expr {$edge + 2.0 * $half + $gap}]
        }
        dict set row_edge $row_index $side [expr {$side * ($edge - $gap)}]
    }
    dict set row_devices $row_index $devices
    foreach device $devices {
        lassign $device name ox mirrored
        set l [dict get $sizes $name l]
        lassign [dict get $nets $name] drain gate source
        if {$mirrored} {lassign [list $source $drain] drain source}
        foreach {net x} [list $drain [expr {$ox - $l / 2.0 - 0.19}] $source [expr {$ox + $l / 2.0 + 0.19}]] {
            lappend stubs [list [expr {$net eq $bulk ? "tap" : "sd"}] $row_index $net $x $name]
        }
        lappend stubs [list gate $row_index $gate $ox $name]
    }
    if {$bulk in $centred} {
        set tap_x 0.0
    } else {
        set side [dict get $outer $bulk]
        set tap_x [expr {[dict get $row_edge $row_index $side] + $side * 2.0}]
    }
    lappend stubs [list bulk $row_index $bulk $tap_x {}]
    if {$tap_x != 0.0 && [llength $west] > 0} {
        lappend stubs [list mirror $row_index $bulk [expr {-$tap_x}] {}]
    }
    incr row_index
}
set row_count $row_index

# Channels in order from the bottom: the gate channel under each row, then its drain channel
proc channel_of {row kind} {
    expr {2 * $row + ($kind eq "sd")}
}
set top_channel [expr {2 * $row_count}]
foreach stub $stubs {
    lassign $stub kind row net x
    if {$kind in {tap mirror}} continue
    if {$kind eq "bulk"} {set kind sd}
    set channel [channel_of $row $kind]
    dict lappend net_xs $net $x
    dict lappend net_channels $net $channel
    dict lappend channel_xs $channel $net $x
}
foreach net [dict keys $net_xs] {
    set channels [dict get $net_channels $net]
    set low [tcl::mathfunc::min {*}$channels]
    set high [tcl::mathfunc::max {*}$channels]
    if {$net in $pins} {
        if {$net in $south} {set low -1} else {set high $top_channel}
    }
    dict set span $net [list $low $high]
}
foreach pin $pins {
    if {![dict exists $span $pin]} {error "pin $pin reaches no device"}
}

# Metal4 columns on a grid symmetric about the middle, the nearest free one to the mean of
# each net's terminals. The east net of a pair takes the mirror of the west one.
# Columns of nets that share a channel stay two grid steps apart, which roughly halves
# their coupling against neighbours at the minimum pitch
set taken {}
set clearance 1.1
proc column_free {x low high} {
    global taken clearance
    foreach entry $taken {
        lassign $entry other other_low other_high
        if {abs($other - $x) < $clearance && $low <= $other_high && $high >= $other_low} {return 0}
    }
    return 1
}
proc nearest_column {want low high} {
    global pitch
    set start [expr {round($want / $pitch)}]
    for {set step 0} {$step < 400} {incr step} {
        foreach index [list [expr {$start + $step}] [expr {$start - $step}]] {
            set x [expr {$index * $pitch}]
            if {[column_free $x $low $high]} {return $x}
        }
    }
    error "no free column near $want"
}
proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}
set edges [dict create -1 [expr {[tcl::mathfunc::min {*}[lmap {key sides} $row_edge {dict get $sides -1}]] - 2.0}] \
        1 [expr {[tcl::mathfunc::max {*}[lmap {key sides} $row_edge {dict get $sides 1}]] + 2.0}]]
set order {}
foreach pair $pairs {
    lassign $pair first second
    if {![dict exists $span $first] || ![dict exists $span $second]} {error "pair $pair is not in the netlist"}
    lappend order $pair
}
foreach net [concat $centred [dict keys $outer]] {
    lappend order [list $net]
}
foreach net [lsort [dict keys $span]] {
    if {[lsearch -exact [concat {*}$pairs $centred [dict keys $outer]] $net] < 0} {lappend order [list $net]}
}
foreach group $order {
    if {[llength $group] == 2} {
        lassign $group first second
        lassign [dict get $span $first] low high
        lassign [dict get $span $second] low2 high2
        set low [expr {min($low, $low2)}]
        set high [expr {max($high, $high2)}]
        set want [expr {([mean [dict get $net_xs $first]] - [mean [dict get $net_xs $second]]) / 2.0}]
        set want [expr {min($want, -$pitch)}]
        while 1 {
            set x [nearest_column $want $low $high]
            if {$x < 0 && [column_free [expr {-$x}] $low $high]} break
            set want [expr {$x - $pitch}]
        }
        dict set column $first $x
        dict set column $second [expr {-$x}]
        lappend taken [list $x $low $high] [list [expr {-$x}] $low $high]
    } else {
        set net [lindex $group 0]
        lassign [dict get $span $net] low high
        set want [mean [dict get $net_xs $net]]
        if {$net in $centred} {set want 0.0}
        if {[dict exists $outer $net]} {set want [dict get $edges [dict get $outer $net]]}
        set x [nearest_column $want $low $high]
        dict set column $net $x
        lappend taken [list $x $low $high]
    }
}

# Tracks: each net's terminals and column in a channel. The nets of a pair take lanes of
# their own with an empty lane on either side, so that both see the same neighbours, and
# the other nets are packed into further lanes by the left edge.
set crossed {}
foreach channel [lsort -integer [dict keys $channel_xs]] {
    set list [dict get $channel_xs $channel]
    set extents {}
    foreach {net x} $list {
        if {[dict exists $extents $net]} {
            lassign [dict get $extents $net] x0 x1
            dict set extents $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            set cx [dict get $column $net]
            dict set extents $net [list [expr {min($cx, $x)}] [expr {max($cx, $x)}]]
        }
    }
    set lanes {}
    set paired {}
    foreach pair $pairs {
        lassign $pair first second
        if {![dict exists $extents $first] || ![dict exists $extents $second]} continue
        if {[llength $lanes] == 0} {lappend lanes 1e9}
        lassign [dict get $extents $first] x0 x1
        lassign [dict get $extents $second] y0 y1
        set lane [llength $lanes]
        if {$x1 + 0.8 > $y0 && $y1 + 0.8 > $x0} {
            # crossing tracks take turns on the lower lane from one channel to the next
            if {[dict exists $crossed $pair]} {
                dict unset crossed $pair
                lassign [list $second $first $y0 $y1 $x0 $x1] first second x0 x1 y0 y1
            } else {
                dict set crossed $pair 1
            }
            dict set channel_tracks $channel $first [list $lane $x0 $x1]
            incr lane
        } else {
            dict set channel_tracks $channel $first [list $lane $x0 $x1]
        }
        dict set channel_tracks $channel $second [list $lane $y0 $y1]
        while {[llength $lanes] <= $lane + 1} {lappend lanes 1e9}
        lappend paired $first $second
    }
    set intervals [lsort -real -index 1 [lmap {net extent} $extents {
        if {$net in $paired} continue
        list $net {*}$extent
    }]]
    foreach interval $intervals {
        lassign $interval net x0 x1
        set lane 0
        while {$lane < [llength $lanes] && [lindex $lanes $lane] > $x0 - 0.8} {incr lane}
        if {$lane == [llength $lanes]} {lappend lanes $x1} else {lset lanes $lane $x1}
        dict set channel_tracks $channel $net [list $lane $x0 $x1]
    }
    dict set channel_lanes $channel [llength $lanes]
}
proc lanes {channel} {
    global channel_lanes
    expr {[dict exists $channel_lanes $channel] ? [dict get $channel_lanes $channel] : 0}
}

# Rows in y, devices, stubs and taps
set y 0.0
for {set row 0} {$row < $row_count} {incr row} {
    lassign [lindex $rows $row] type bulk
    set devices [dict get $row_devices $row]
    set wmax 0.0
    foreach device $devices {
        set wmax [expr {max($wmax, [dict get $sizes [lindex $device 0] w])}]
    }
    dict set channel_base [channel_of $row gate] [expr {$y + 0.3}]
    set oy [expr {$y + [lanes [channel_of $row gate]] * $pitch + 0.6 + $wmax / 2.0 + 0.27}]
    set active_bottom 1e9
    foreach device $devices {
        lassign $device name ox mirrored
        set w [dict get $sizes $name w]
        set l [dict get $sizes $name l]
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf 1 guard 0 topc 0
        select cell $name
        if {$mirrored} {sideways}
        lassign [box values] x0 y0 x1 y1
        set shift [expr {$type eq "pmos" ? 0.095 : 0.0}]
        move to [um [expr {$ox - ($x1 - $x0) / 2.0}]] [um [expr {$oy + $shift - ($y1 - $y0) / 2.0}]]
        set active_bottom [expr {min($active_bottom, $oy + 0.095 - $w / 2.0)}]
    }
    # the tap runs on beyond the row on its supply's side, and in a mirrored row on both,
    # where its stubs keep 2 um from the last device
    set bulk_side [expr {[dict exists $outer $bulk] ? [dict get $outer $bulk] : 0}]
    set both [expr {$bulk_side != 0 && [llength [lindex $rows $row 2]] > 0}]
    set west [expr {[dict get $row_edge $row -1] - ($bulk_side < 0 || $both ? 2.5 : 1.0)}]
    set east [expr {[dict get $row_edge $row 1] + ($bulk_side > 0 || $both ? 2.5 : 1.0)}]

    # bulk tap along the row, north of the devices
    set tap0 [expr {$oy + 0.095 + $wmax / 2.0 + 1.0}]
    set tap1 [expr {$tap0 + 0.6}]
    set diffusion [expr {$type eq "pmos" ? "hvnsd" : "hvpsd"}]
    set contact [expr {$type eq "pmos" ? "hvnsc" : "hvpsc"}]
    rect $diffusion $west $tap0 $east $tap1
    rect metal1 $west $tap0 $east $tap1
    rect $contact [expr {$west + 0.15}] [expr {$tap0 + 0.15}] [expr {$east - 0.15}] [expr {$tap1 - 0.15}]
    if {$type eq "pmos"} {
        rect nwell [expr {$west - 1.0}] [expr {$active_bottom - 0.62}] [expr {$east + 0.62}] [expr {$tap1 + 0.62}]
    }
    dict set row_geometry $row [list $oy $tap0 $tap1]
    dict set channel_base [channel_of $row sd] [expr {$tap1 + 1.2}]
    set y [expr {$tap1 + 1.2 + [lanes [channel_of $row sd]] * $pitch + 0.9}]
}
set block_top $y

proc track_y {channel net} {
    global channel_base channel_tracks pitch
    expr {[dict get $channel_base $channel] + [lindex [dict get $channel_tracks $channel $net] 0] * $pitch}
}

# Metal2 stubs: drains and sources up to their track or onto the tap, gates down
foreach stub $stubs {
    lassign $stub kind row net x name
    lassign [dict get $row_geometry $row] oy tap0 tap1
    set sd_middle [expr {$oy + 0.095}]
    switch $kind {
        tap {
            set middle [expr {($tap0 + $tap1) / 2.0}]
            rect metal2 [expr {$x - 0.13}] $sd_middle [expr {$x + 0.13}] [expr {$middle + 0.2}]
            rect via1 [expr {$x - 0.13}] [expr {$middle - 0.13}] [expr {$x + 0.13}] [expr {$middle + 0.13}]
            continue
        }
        bulk - mirror {
            set track [track_y [channel_of $row sd] $net]
            rect metal2 [expr {$x - 0.15}] [expr {$tap0 + 0.05}] [expr {$x + 0.15}] [expr {$track + 0.15}]
            rect via1 [expr {$x - 0.13}] [expr {$tap0 + 0.17}] [expr {$x + 0.13}] [expr {$tap1 - 0.17}]
            # the mirror is the same stub ending open, so that both halves of the row see it
            if {$kind eq "mirror"} continue
        }
        sd {
            set track [track_y [channel_of $row sd] $net]
            rect metal2 [expr {$x - 0.1}] $sd_middle [expr {$x + 0.1}] [expr {$track + 0.15}]
        }
        gate {
            set track [track_y [channel_of $row gate] $net]
            set contact [expr {$oy - [dict get $sizes $name w] / 2.0 - 0.27}]
            rect metal2 [expr {$x - 0.1}] [expr {$track - 0.15}] [expr {$x + 0.1}] [expr {$contact + 0.1}]
        }
    }
    rect via2 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
}

# Metal3 tracks and their vias to the columns
dict for {channel entries} $channel_tracks {
    dict for {net entry} $entries {
        lassign $entry lane x0 x1
        set track [track_y $channel $net]
        if {$x1 - $x0 < 0.2} {
            set x0 [expr {$x0 - 0.1}]
            set x1 [expr {$x1 + 0.1}]
        }
        rect metal3 [expr {$x0 - 0.15}] [expr {$track - 0.15}] [expr {$x1 + 0.15}] [expr {$track + 0.15}]
        set x [dict get $column $net]
        rect via3 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
        dict lappend column_ys $net $track
    }
}

# Metal4 columns, pins out to the north or south edge with their ports
set top [expr {$block_top + 1.0}]
set bottom -1.0
dict for {net x} $column {
    set ys [dict get $column_ys $net]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$net in $pins} {
        if {$net in $south} {set low $bottom} else {set high $top}
    }
    rect metal4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {max($high, $low + 0.5) + 0.15}]
}
foreach pin $pins {
    set x [dict get $column $pin]
    set class [expr {$pin in {INP INN PHI1 PHI2} ? "input" : $pin eq "TRIP" ? "output" : "inout"}]
    set edge [expr {$pin in $south ? $bottom + 0.2 : $top - 0.1}]
    port_label $pin metal4 [expr {$x - 0.15}] [expr {$edge - 0.25}] [expr {$x + 0.15}] [expr {$edge + 0.25}] $class
}

select top cell
writeall force
cd ../../..
gds write build/gds/lfc_comparator.gds
quit -noprompt
