# lfc_comparator: devices in rows, Metal3 tracks in channels, Metal4 spines, MIM columns east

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
        set name [string range [lindex $words 0] 1 end]
        if {[lindex $words 3] eq "cap_cmim"} {
            dict set nets $name [lrange $words 1 2]
        } else {
            dict set nets $name [lrange $words 1 4]
        }
    }
}
close $handle
if {[llength $pins] == 0} {
    error "no .subckt line in $netlist"
}

# rows from the bottom; the quad rows put M1A/M1B and M2A/M2B on the diagonals, dummies at the ends
set rows {
    {nmos VSS {MXA ML1 ML2 MXB}}
    {nmos VSS {MEN1 MEN2 MZS MODN MZQA MZA MZB MZQB MO1N MO2N}}
    {pmos VDD {MRT MEP2 MEP1 MODP MB MCA MRA MRB MCB MT MO1P MO2P}}
    {pmos tail {DUMMY M1A M2A DUMMY}}
    {pmos tail {DUMMY M2B M1B DUMMY}}
}

# Each half of the preamplifier and latch is the mirror image of the other about the middle of
# its group, and the devices beside a group present the same nets on either side: the output
# inverter on qb and its dummy on qa, then the bias devices, whose gates do not switch. With
# the enable gate beside qb the latch took 0.25 fF more from latchb on qb than on qa.
set mirrored {M1A M2B ML2 MXB MZB MZQB MO1N MO2N MRB MCB MT MO1P MO2P}
set placed [lsearch -all -inline -exact -not [concat {*}[lmap row $rows {lindex $row 2}]] DUMMY]
dict for {name terminals} $nets {
    if {[llength $terminals] == 4 && $name ni $placed} {error "transistor $name of the netlist has no row"}
}

# The matched nets of the preamplifier and latch run in pairs between VSS shields, on tracks and
# spines alike. Unshielded, a 100 um spine beside latchb put 9 fF on qb and the latch always fell one way.
# The preamplifier outputs also get a shield between them: side by side they shared 28 fF, which
# slowed their recovery at low bias, and each saw other neighbours.
set groups {{outp outn} {a b} {qa qb}}
set split {{outp outn}}
set grouped [concat {*}$groups]
set pitch 0.6
set gap 0.8
set quad [dict get $sizes M1A]

# track order of a channel; the pairs go on the side that other stubs never cross
proc shielded {nets groups side} {
    global split
    set block {}
    set rest $nets
    foreach group $groups {
        lassign $group first second
        if {$first in $nets && $second in $nets} {
            if {$group in $split} {
                lappend block SHIELD SPACE $first SPACE SHIELD SPACE $second SPACE
            } else {
                lappend block SHIELD $first $second
            }
            set rest [lsearch -all -inline -exact -not [lsearch -all -inline -exact -not $rest $first] $second]
        } elseif {$first in $nets || $second in $nets} {
            error "channel holds only one net of the pair $group"
        }
    }
    if {[llength $block] == 0} {
        return $nets
    }
    lappend block SHIELD
    return [expr {$side eq "bottom" ? [concat $block $rest] : [concat $rest $block]}]
}

# track heights of a channel from its lowest; the shields are kept apart for VSS
proc channel_tracks {slots base row kind} {
    global pitch shields
    set heights [dict create]
    set index 0
    foreach net $slots {
        set track [expr {$base + $index * $pitch}]
        if {$net eq "SHIELD"} {
            lappend shields [list $row $kind $track]
        } elseif {$net ne "SPACE"} {
            dict set heights $net $track
        }
        incr index
    }
    return $heights
}

# placement and terminal positions
set shields {}
set stubs {}
set dummy 0
set y 0.0
set rows_east 0.0
set row_index 0
foreach row $rows {
    lassign $row type bulk names
    set parts {}
    foreach name $names {
        if {$name eq "DUMMY"} {
            set name D[incr dummy]
            set size $quad
            dict set nets $name [list $bulk $bulk $bulk $bulk]
        } else {
            set size [dict get $sizes $name]
        }
        lappend parts $name $size
    }
    set wmax 0.0
    set gate_nets {}
    set channel_nets [list $bulk]
    dict for {name size} $parts {
        set wmax [expr {max($wmax, [dict get $size w])}]
        lassign [dict get $nets $name] drain gate source
        if {$gate ni $gate_nets} {lappend gate_nets $gate}
        foreach net [list $drain $source] {
            if {$net ni $channel_nets} {lappend channel_nets $net}
        }
    }
    set gate_slots [shielded $gate_nets $groups bottom]
    set oy [expr {$y + [llength $gate_slots] * $pitch + 0.6 + $wmax / 2.0 + 0.27}]
    set gate_track_y [channel_tracks $gate_slots [expr {$y + 0.3}] $row_index gate]

    set x 0.0
    set active_bottom 1e9
    foreach {name size} $parts {
        set w [dict get $size w]
        set l [dict get $size l]
        set half [expr {$l / 2.0 + 0.34}]
        set ox [expr {$x + $half}]
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf 1 guard 0 topc 0
        select cell $name
        lassign [box values] x0 y0 x1 y1
        set shift [expr {$type eq "pmos" ? 0.095 : 0.0}]
        move to [um [expr {$ox - ($x1 - $x0) / 2.0}]] [um [expr {$oy + $shift - ($y1 - $y0) / 2.0}]]
        lassign [dict get $nets $name] drain gate source
        if {$name in $mirrored} {
            lassign [list $source $drain] drain source
        }
        set sd_middle [expr {$oy + 0.095}]
        lappend stubs [list sd $row_index $drain [expr {$ox - $l / 2.0 - 0.19}] $sd_middle 0.2]
        lappend stubs [list sd $row_index $source [expr {$ox + $l / 2.0 + 0.19}] $sd_middle 0.2]
        lappend stubs [list gate $row_index $gate $ox [expr {$oy - $w / 2.0 - 0.27}] 0.2]
        set active_bottom [expr {min($active_bottom, $oy + 0.095 - $w / 2.0)}]
        set x [expr {$ox + $half + $gap}]
    }
    set row_end [expr {$x - $gap}]

    # bulk tap along the row, north of the devices
    set active_top [expr {$oy + 0.095 + $wmax / 2.0}]
    set tap0 [expr {$active_top + 1.0}]
    set tap1 [expr {$tap0 + 0.6}]
    set diffusion [expr {$type eq "pmos" ? "hvnsd" : "hvpsd"}]
    set contact [expr {$type eq "pmos" ? "hvnsc" : "hvpsc"}]
    rect $diffusion -1.0 $tap0 [expr {$row_end + 0.2}] $tap1
    rect metal1 -1.0 $tap0 [expr {$row_end + 0.2}] $tap1
    rect $contact -0.85 [expr {$tap0 + 0.15}] [expr {$row_end + 0.05}] [expr {$tap1 - 0.15}]
    rect via1 -0.63 [expr {$tap0 + 0.17}] -0.37 [expr {$tap1 - 0.17}]
    lappend stubs [list sd $row_index $bulk -0.5 [expr {$tap0 + 0.2}] 0.3]
    if {$type eq "pmos"} {
        rect nwell -2.0 [expr {$active_bottom - 0.62}] [expr {$row_end + 0.82}] [expr {$tap1 + 0.62}]
    }

    set sd_slots [shielded $channel_nets $groups top]
    set sd_track_y [channel_tracks $sd_slots [expr {$tap1 + 1.2}] $row_index sd]
    dict set tracks $row_index gate $gate_track_y
    dict set tracks $row_index sd $sd_track_y
    set rows_east [expr {max($rows_east, $row_end)}]
    set y [expr {$tap1 + 1.2 + [llength $sd_slots] * $pitch + 0.9}]
    incr row_index
}
set block_top $y

# spines, one a net, each pair between shields, VSS farthest east next to the MIM plane
set spine_nets {INP IBIAS tail VDD SHIELD SPACE outp SPACE SHIELD SPACE outn SPACE SHIELD a b SHIELD qa qb SHIELD}
foreach stub $stubs {
    set net [lindex $stub 2]
    if {$net ni $spine_nets && $net ne "VSS"} {lappend spine_nets $net}
}
foreach pin $pins {
    if {$pin ni $spine_nets && $pin ne "VSS"} {lappend spine_nets $pin}
}
set spine_x0 [expr {$rows_east + 2.5}]
set shield_spines {}
set index 0
foreach net $spine_nets {
    set x [expr {$spine_x0 + $index}]
    if {$net eq "SHIELD"} {
        lappend shield_spines $x
    } elseif {$net ne "SPACE"} {
        dict set spine_x $net $x
    }
    incr index
}
dict set spine_x VSS [expr {$spine_x0 + $index + 1.0}]

# stubs on Metal2 to their tracks, tracks on Metal3 east to the spines
foreach stub $stubs {
    lassign $stub kind row net x y0 width
    set track [dict get $tracks $row $kind $net]
    set half [expr {$width / 2.0}]
    if {$kind eq "gate"} {
        rect metal2 [expr {$x - $half}] [expr {$track - 0.15}] [expr {$x + $half}] [expr {$y0 + 0.1}]
    } else {
        rect metal2 [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {$track + 0.15}]
    }
    rect via2 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
    dict lappend reach $row,$kind,$net $x
}
set spine_low [dict create]
set spine_high [dict create]
proc spine_reach {net y} {
    global spine_low spine_high
    if {![dict exists $spine_low $net] || $y < [dict get $spine_low $net]} {dict set spine_low $net $y}
    if {![dict exists $spine_high $net] || $y > [dict get $spine_high $net]} {dict set spine_high $net $y}
}
# the two tracks of a pair start together and end together at the farther spine, and the
# shields start at the first of all pairs
dict for {key xs} $reach {
    lassign [split $key ,] row kind net
    foreach group $groups {
        if {$net in $group} {
            dict lappend group_west $row,$kind,$group {*}$xs
            dict lappend channel_west $row,$kind {*}$xs
            dict set group_of $net $group
        }
    }
}
dict for {key xs} $reach {
    lassign [split $key ,] row kind net
    set track [dict get $tracks $row $kind $net]
    if {[dict exists $group_of $net]} {
        set xs [dict get $group_west $row,$kind,[dict get $group_of $net]]
    }
    set west [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set east [dict get $spine_x $net]
    set end $east
    if {[dict exists $group_of $net]} {
        set end [tcl::mathfunc::max {*}[lmap member [dict get $group_of $net] {dict get $spine_x $member}]]
    }
    rect metal3 $west [expr {$track - 0.15}] [expr {$end + 0.15}] [expr {$track + 0.15}]
    rect via3 [expr {$east - 0.1}] [expr {$track - 0.1}] [expr {$east + 0.1}] [expr {$track + 0.1}]
    spine_reach $net $track
}

# shield tracks run to the VSS spine and tie the shield spines that they cross
set vss [dict get $spine_x VSS]
set vss_tracks {}
foreach shield $shields {
    lassign $shield row kind track
    set west [expr {[tcl::mathfunc::min {*}[dict get $channel_west $row,$kind]] - 0.15}]
    rect metal3 $west [expr {$track - 0.15}] [expr {$vss + 0.15}] [expr {$track + 0.15}]
    rect via3 [expr {$vss - 0.1}] [expr {$track - 0.1}] [expr {$vss + 0.1}] [expr {$track + 0.1}]
    spine_reach VSS $track
    lappend vss_tracks $track
}
dict for {key xs} $reach {
    lassign [split $key ,] row kind net
    if {$net eq "VSS"} {lappend vss_tracks [dict get $tracks $row $kind $net]}
}

# MIM columns on a half-pitch grid of slots, column A on even slots and column B on odd ones.
# Column B's straps pass between column A's units. The matched units sit in column B as
# qa a b qb with the mirrored pair da, tb and the common latchb between their straps, and the
# slots beside that group stay empty, so a and b (and qa and qb) see the same neighbours.
# An unbalanced arrangement put 1 fF more of s and nor1 on a than on b and shifted the
# extracted offset by up to 6.5 mV. The floating units sit on top, clear of every strap.
set slots {
    CQA {b 1}  CA {b 3}  CB {b 5}  CQB {b 7}  CS {b 11}
    CDA {a 2}  CLB {a 4}  CTB {a 6}  CNOR {a 10}  CTR {a 12}  CAB {a 14}  CQQ {a 18}
}
if {[lsort [dict keys $slots]] ne [lsort [lsearch -all -inline -glob [dict keys $nets] C*]]} {
    error "the MIM slots do not hold exactly the MIMs of the netlist"
}
set side [dict get $sizes CNOR w]
dict for {name slot} $slots {
    if {[dict get $sizes $name w] != $side || [dict get $sizes $name l] != $side} {
        error "MIM $name is not a $side um square like the others"
    }
}

# generator geometry: Metal5 plate 0.6 um outside the MIM, TopMetal1 plate 0.2 um inside
set plate [expr {$side / 2.0 + 0.6}]
set top_plate [expr {$side / 2.0 - 0.2}]
set tm1 1.64

# column B's straps pass between column A's units, one TopMetal1 space clear of both, and
# the tabs of the floating units stay 3 um east of the VSS spine
set cap_pitch [expr {ceil(20.0 * ($top_plate + 1.5 * $tm1)) / 10.0}]
set col_a [expr {[dict get $spine_x VSS] + $plate + 5.9}]
set col_b [expr {$col_a + 2.0 * $plate + 1.0}]
set straps {}
set col_b_top 0.0
foreach name [lsort -command {apply {{x y} {
    upvar 1 slots slots
    expr {[lindex [dict get $slots $x] 1] - [lindex [dict get $slots $y] 1]}
}}} [dict keys $slots]] {
    lassign [dict get $slots $name] column slot
    set cy [expr {$plate + ($slot - 1) * $cap_pitch / 2.0}]
    lassign [dict get $nets $name] top bottom
    if {$column eq "b"} {
        place sg13g2::cap_cmim $name $col_b $cy [list w $side l $side]
        lappend straps [list $top [expr {$col_b - $top_plate}] $cy]
        set col_b_top [expr {max($col_b_top, $cy + $plate)}]
        continue
    }
    place sg13g2::cap_cmim $name $col_a $cy [list w $side l $side]
    if {$bottom eq "VSS"} {
        lappend straps [list $top [expr {$col_a - $top_plate}] $cy]
    } else {
        # top strap high on the plate; the bottom plate reaches TopMetal1 on a tab west of the unit
        set bottom_y [expr {$cy - 2.48}]
        set landing [expr {$col_a - $top_plate - $tm1}]
        set via [expr {$landing - $tm1 / 2.0}]
        lappend straps [list $top [expr {$col_a - $top_plate}] [expr {$cy + 2.02}]]
        rect metal5 [expr {$via - 1.04}] [expr {$bottom_y - 0.82}] [expr {$col_a - $side / 2.0}] [expr {$bottom_y + 1.02}]
        rect via5 [expr {$via - 0.31}] [expr {$bottom_y - 0.31}] [expr {$via + 0.31}] [expr {$bottom_y + 0.31}]
        lappend straps [list $bottom $landing $bottom_y]
        if {![info exists float_bottom]} {set float_bottom [expr {$cy - $plate}]}
    }
}
set col_a_top [expr {$plate + ([tcl::mathfunc::max {*}[lmap {name slot} $slots {lindex $slot 1}]] - 1) * $cap_pitch / 2.0 + $plate}]

# TopMetal1 straps west to the spines, down through Metal5 to Metal4
foreach strap $straps {
    lassign $strap net east cy
    set x [dict get $spine_x $net]
    rect metal6 [expr {$x - 0.82}] [expr {$cy - 0.82}] $east [expr {$cy + 0.82}]
    rect metal5 [expr {$x - 0.31}] [expr {$cy - 0.31}] [expr {$x + 0.31}] [expr {$cy + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$cy - 0.31}] [expr {$x + 0.31}] [expr {$cy + 0.31}]
    rect via4 [expr {$x - 0.1}] [expr {$cy - 0.1}] [expr {$x + 0.1}] [expr {$cy + 0.1}]
    spine_reach $net $cy
}

# VSS plane on Metal5 under the VSS units, kept clear of the floating units
set plane_top [expr {$float_bottom - 3.0}]
rect metal5 [expr {$vss - 0.4}] 0 [expr {$col_b + $plate}] $plane_top
rect metal5 [expr {$col_b - $plate}] 0 [expr {$col_b + $plate}] $col_b_top
for {set yv 1.0} {$yv < $plane_top - 0.5} {set yv [expr {$yv + 2.0}]} {
    rect via4 [expr {$vss - 0.1}] [expr {$yv - 0.1}] [expr {$vss + 0.1}] [expr {$yv + 0.1}]
    spine_reach VSS $yv
}

# Metal4 spines and the ports at their north ends; the spines of a pair run the same length
set top [expr {max($block_top, $col_a_top) + 1.0}]
set group_spines [lmap net $grouped {dict get $spine_x $net}]
set strap_low [tcl::mathfunc::min {*}[lmap strap $straps {if {[lindex $strap 0] in $grouped} {lindex $strap 2} else continue}]]
set strap_high [tcl::mathfunc::max {*}[lmap strap $straps {if {[lindex $strap 0] in $grouped} {lindex $strap 2} else continue}]]
# The straps of the pairs cross every spine east of them. Those spines reach over all
# such straps, so that both nets of a pair cross the same ones.
dict for {net x} $spine_x {
    if {$net ni $grouped && $x > [tcl::mathfunc::max {*}$group_spines]} {
        spine_reach $net $strap_low
        spine_reach $net $strap_high
    }
}
foreach group $groups {
    set low [tcl::mathfunc::min {*}[lmap net $group {dict get $spine_low $net}]]
    set high [tcl::mathfunc::max {*}[lmap net $group {dict get $spine_high $net}]]
    foreach net $group {
        dict set spine_low $net $low
        dict set spine_high $net $high
    }
}

# The bottom plate of a floating MIM has more capacitance to VSS than its top plate: in the
# extracted cell b had 0.56 fF more than a, and qb 0.32 fF more than qa, which moved the
# offset by -1.5 mV. The spines of the top plates run on by the length that evens this out
# in the extracted cell, at about 0.12 fF per um beside their shields.
dict for {net length} {a 4.6 qa 2.3} {
    dict set spine_high $net [expr {[dict get $spine_high $net] + $length}]
}
dict for {net x} $spine_x {
    set low [dict get $spine_low $net]
    set high [dict get $spine_high $net]
    if {$net in $pins} {set high $top}
    rect metal4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {max($high, $low + 0.5) + 0.15}]
}
set shield_low [tcl::mathfunc::min {*}[lmap net $grouped {dict get $spine_low $net}]]
set shield_high [tcl::mathfunc::max {*}[lmap net $grouped {dict get $spine_high $net}]]
foreach x $shield_spines {
    rect metal4 [expr {$x - 0.15}] [expr {$shield_low - 0.15}] [expr {$x + 0.15}] [expr {$shield_high + 0.15}]
    foreach track $vss_tracks {
        if {$track >= $shield_low - 0.15 && $track <= $shield_high + 0.15} {
            rect via3 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
        }
    }
}
foreach pin $pins {
    set x [dict get $spine_x $pin]
    set class [expr {$pin in {INP INN PHI1 PHI2} ? "input" : $pin eq "TRIP" ? "output" : "inout"}]
    port_label $pin metal4 [expr {$x - 0.15}] [expr {$top - 0.35}] [expr {$x + 0.15}] [expr {$top + 0.15}] $class
}

select top cell
writeall force
cd ../../..
gds write build/gds/lfc_comparator.gds
quit -noprompt
