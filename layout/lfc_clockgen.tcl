# lfc_clockgen: NOR pair between the two MIMs, the two delay resistors across the cell below it

random seed 1
drc off
source layout/common.tcl
set sizes [sizes_of lfc_clockgen]
file delete -force build/layout/lfc_clockgen
file mkdir build/layout/lfc_clockgen build/gds
cd build/layout/lfc_clockgen
load lfc_clockgen -silent
snap internal

# Kit MOS centred on its channel at x y. place centres the bounding box: the pmos well is even
# about the channel, but an nmos with its gate contact on top reaches 0.19 um further above it.
proc mos {type name x y size extra} {
    set shift [expr {$type eq "nmos" ? 0.095 : 0.0}]
    place sg13g2::sg13_hv_$type $name $x [expr {$y + $shift}] [list w [dict get $size w] \
            l [dict get $size l] nf [dict get $size ng] guard 0 {*}$extra]
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# MIM geometry: Metal5 plate 0.6 um outside the MIM, TopMetal1 plate 0.2 um inside
foreach name {C1 C2} {
    foreach key {w l} {
        if {[dict get $sizes $name $key] != [dict get $sizes C1 w]} {error "MIM $name is not square like C1"}
    }
}
set side [dict get $sizes C1 w]
set plate [expr {$side / 2.0 + 0.6}]
set top_plate [expr {$side / 2.0 - 0.2}]

# The MIMs stand 4 um apart so that each top plate's TopMetal1 pad, between them, keeps
# 1.64 um from the other top plate while its Metal5 island keeps 0.6 um from both bottom plates
# (wide-metal space).
set mim_gap 4.0
set cx1 $plate
set cx2 [expr {$cx1 + $side + $mim_gap}]
set width [expr {$cx2 + $plate}]
set height [expr {2.0 * $plate}]
set east1 [expr {$cx1 + $side / 2.0}]
set west2 [expr {$cx2 - $side / 2.0}]
set mid [expr {($east1 + $west2) / 2.0}]
set island1 [expr {$east1 + 1.51}]
set island2 [expr {$west2 - 1.51}]

# logic columns at a 2 um pitch, gaps between them for the drain lines
set pitch 2.0
set x0 [expr {$mid - 4.0}]
proc col {index} {
    global x0 pitch
    return [expr {$x0 + $index * $pitch}]
}

# rows from the top: VDD rail, n-tap, pmos, gate channel of six Metal3 tracks, nmos, p-tap
set ntap1 [expr {$height - 0.7}]
set ntap0 [expr {$ntap1 - 0.6}]
set pdiff_top [expr {$ntap0 - 1.0}]
set pwidth 0.0
foreach name {MIP MA1 MA2 MB1 MB2} {
    set pwidth [expr {max($pwidth, [dict get $sizes $name w])}]
}
set pdiff_bottom [expr {$pdiff_top - $pwidth}]
# gate pads 0.22 um beyond the diffusion
set pgate [expr {$pdiff_bottom - 0.22}]
set track_nets {d1 CLK clkb d2 PHI1 PHI2}
set index 0
foreach net $track_nets {
    dict set track $net [expr {$pgate - 0.45 - 0.6 * $index}]
    incr index
}
set ngate [expr {[dict get $track PHI2] - 0.45}]
set ndiff_top [expr {$ngate - 0.22}]
set nwidth [dict get $sizes MIN w]
set ndiff_bottom [expr {$ndiff_top - $nwidth}]
set ptap1 [expr {$ndiff_bottom - 1.0}]
set ptap0 [expr {$ptap1 - 0.6}]

# devices: name, column, net of the west and east terminals, gate net. Series pmos pairs
# share a gap, and the drains of each output meet one gap from the pmos row to the nmos row.
set pmos_row {
    {MIP 0 clkb VDD CLK}
    {MA1 1 VDD a1 clkb}
    {MA2 2 a1 PHI1 d2}
    {MB1 3 VDD b1 CLK}
    {MB2 4 b1 PHI2 d1}
}
set nmos_row {
    {MIN 0 clkb VSS CLK}
    {MA4 2 VSS PHI1 d2}
    {MA3 3 PHI1 VSS clkb}
    {MB3 4 VSS PHI2 CLK}
    {MB4 5 PHI2 VSS d1}
}
set drain_lines {clkb -1 PHI1 2 PHI2 4}

# C2 goes first: the generator puts each new cell at the origin, where C1 ends up, and Magic
# refuses to place a cell exactly on a copy of itself
place sg13g2::cap_cmim C2 $cx2 $plate [list w $side l $side]
place sg13g2::cap_cmim C1 $cx1 $plate [list w $side l $side]

# pmos row, diffusions bottom-aligned so that the gate pads line up
set terminals {}
foreach device $pmos_row {
    lassign $device name column west east gate
    set size [dict get $sizes $name]
    set w [dict get $size w]
    set x [col $column]
    mos pmos $name $x [expr {$pdiff_bottom + $w / 2.0}] $size {topc 0 botc 1 viasrc 0 viadrn 0}
    set sd [expr {[dict get $size l] / 2.0 + 0.19}]
    lappend terminals [list p $west [expr {$x - $sd}] $w] [list p $east [expr {$x + $sd}] $w]
    lappend gates [list p $gate $x]
}

# nmos row with the gate contacts on top, facing the channel
foreach device $nmos_row {
    lassign $device name column west east gate
    set size [dict get $sizes $name]
    set w [dict get $size w]
    set x [col $column]
    mos nmos $name $x [expr {$ndiff_top - $w / 2.0}] $size {topc 1 botc 0 viasrc 0 viadrn 0}
    set sd [expr {[dict get $size l] / 2.0 + 0.19}]
    lappend terminals [list n $west [expr {$x - $sd}] $w] [list n $east [expr {$x + $sd}] $w]
    lappend gates [list n $gate $x]
}

# n-tap and well over the pmos row, p-tap under the nmos row
set tap_west [expr {[col 0] - 1.0}]
set ntap_east [expr {[col 4] + 1.0}]
rect hvnsd $tap_west $ntap0 $ntap_east $ntap1
rect metal1 $tap_west $ntap0 $ntap_east $ntap1
rect hvnsc [expr {$tap_west + 0.15}] [expr {$ntap0 + 0.15}] [expr {$ntap_east - 0.15}] [expr {$ntap1 - 0.15}]
rect nwell [expr {$tap_west - 0.62}] [expr {$pdiff_bottom - 0.62}] [expr {$ntap_east + 0.62}] [expr {$height - 0.05}]
set ptap_west [expr {[col 0] - 0.8}]
set ptap_east [expr {[col 5] + 0.8}]
rect hvpsd $ptap_west $ptap0 $ptap_east $ptap1
rect metal1 $ptap_west $ptap0 $ptap_east $ptap1
rect hvpsc [expr {$ptap_west + 0.15}] [expr {$ptap0 + 0.15}] [expr {$ptap_east - 0.15}] [expr {$ptap1 - 0.15}]

# supply terminals on Metal1 to the taps; series pmos and shared nmos terminals joined across their gap
foreach terminal $terminals {
    lassign $terminal row net x w
    if {$row eq "p" && $net eq "VDD"} {
        rect metal1 [expr {$x - 0.13}] [expr {$pdiff_bottom + $w - 0.2}] [expr {$x + 0.13}] $ntap0
    } elseif {$row eq "n" && $net eq "VSS"} {
        rect metal1 [expr {$x - 0.15}] $ptap1 [expr {$x + 0.15}] [expr {$ndiff_bottom + 0.2}]
    }
    dict lappend reach $row,$net $x
}
foreach net {a1 b1} {
    lassign [lsort -real [dict get $reach p,$net]] west east
    rect metal1 [expr {$west - 0.13}] [expr {$pdiff_top - 0.4}] [expr {$east + 0.13}] [expr {$pdiff_top - 0.1}]
}

# drain lines on Metal1 down the gaps, each with a jog to its terminals at both rows
dict for {net gap} $drain_lines {
    set x [expr {[col $gap] + $pitch / 2.0}]
    foreach row {p n} {
        set xs [concat $x [dict get $reach $row,$net]]
        if {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] > $pitch} {
            error "the $row terminals of $net are not beside the gap at $x"
        }
        set west [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set east [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {$row eq "p"} {
            rect metal1 $west [expr {$pdiff_bottom + 0.07}] $east [expr {$pdiff_bottom + 0.37}]
        } else {
            rect metal1 $west [expr {$ndiff_bottom + 0.07}] $east [expr {$ndiff_top - 0.07}]
        }
    }
    rect metal1 [expr {$x - 0.15}] [expr {$ndiff_bottom + 0.07}] [expr {$x + 0.15}] [expr {$pdiff_bottom + 0.37}]
    set y [dict get $track $net]
    via1_at $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via2_at $x $y
    dict lappend ends $net $x
}

# gate pads to their tracks on Metal2; a column whose two gates share a net gets one stub
foreach gate $gates {
    lassign $gate row net x
    dict lappend gate_rows $x,$net $row
}
dict for {key rows} $gate_rows {
    lassign [split $key ,] x net
    set y [dict get $track $net]
    set top [expr {"p" in $rows ? $pgate : $y + 0.15}]
    set bottom [expr {"n" in $rows ? $ngate : $y - 0.15}]
    rect metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top
    via2_at $x $y
    dict lappend ends $net $x
}

# Each resistor is one straight rppd body along x, R1 above R2. We never split one into
# pieces joined in metal, because ngspice stopped with a time step too small at such a joint
# at the fast cold corners. R2's risers step inward to pass R1's heads.
set resistor_y [expr {$ptap0 - 1.5}]
set riser_step 0.7
foreach {name west_net east_net y step} [list \
        R1 d1 PHI1 $resistor_y 0 \
        R2 d2 PHI2 [expr {$resistor_y - 1.5}] $riser_step] {
    set size [dict get $sizes $name]
    set length [dict get $size l]
    if {$length / 2.0 + 0.61 > $width / 2.0 - 0.31} {error "$name of $length um does not fit across the cell"}
    place sg13g2::rppd $name [expr {$width / 2.0}] $y [list w [dict get $size w] l $length bar 0 guard 0 vias 0] 90
    set head [expr {$length / 2.0 + 0.24}]
    foreach net [list $west_net $east_net] x [list [expr {$width / 2.0 - $head}] [expr {$width / 2.0 + $head}]] side {1 -1} {
        set riser [expr {$x + $side * $step}]
        rect via1 [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] [expr {$y + 0.18}]
        rect metal2 [expr {min($x, $riser) - 0.185}] [expr {$y - 0.18}] [expr {max($x, $riser) + 0.185}] [expr {$y + 0.18}]
        set track_y [dict get $track $net]
        rect metal2 [expr {$riser - 0.1}] $y [expr {$riser + 0.1}] [expr {$track_y + 0.15}]
        via2_at $riser $track_y
        dict lappend ends $net $riser
    }
}

# top plates: TopMetal1 pad between the MIMs, TopVia1 to a Metal5 island, down to its track.
# The pads overlap in x, so they sit 3.4 um apart in y.
set island_y [dict create d2 [dict get $track d2] d1 [expr {[dict get $track d2] + 3.4}]]
set plate_holes {}
foreach net {d1 d2} x [list $island1 $island2] edge [list [expr {$cx1 + $top_plate}] [expr {$cx2 - $top_plate}]] {
    set y [dict get $island_y $net]
    set pad_edge [expr {$edge < $x ? $x + 0.82 : $x - 0.82}]
    rect metal6 [expr {min($edge, $pad_edge)}] [expr {$y - 0.82}] [expr {max($edge, $pad_edge)}] [expr {$y + 0.82}]
    lappend plate_holes [list $x $y]
    set ty [dict get $track $net]
    rect metal4 [expr {$x - 0.2}] [expr {min($y, $ty) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $ty) + 0.2}]
    rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    dict lappend ends $net $x
}

# VSS on Metal5 between the bottom plates, cleared 0.6 um round each island (wide-metal space)
rect metal5 [expr {$east1 + 0.4}] 0 [expr {$west2 - 0.4}] $height
foreach hole $plate_holes {
    lassign $hole x y
    box values [um [expr {max($x - 0.91, $east1 + 0.6)}]] [um [expr {$y - 0.91}]] \
            [um [expr {min($x + 0.91, $west2 - 0.6)}]] [um [expr {$y + 0.91}]]
    erase metal5
}
foreach hole $plate_holes {
    lassign $hole x y
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# p-tap down to the VSS rail on a Metal2 sheet under the nmos row, across both resistors
rect metal2 $ptap_west 0 $ptap_east $ptap1
rect via1 [expr {$ptap_west + 0.2}] [expr {$ptap0 + 0.1}] [expr {$ptap_east - 0.2}] [expr {$ptap1 - 0.1}]

# Metal3 tracks from the westmost to the eastmost end; the ports run out to the edges
dict lappend ends CLK 0.15
dict lappend ends PHI1 [expr {$width - 0.15}]
dict lappend ends PHI2 [expr {$width - 0.15}]
foreach net $track_nets {
    set y [dict get $track $net]
    set xs [dict get $ends $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}

# rails on Metal1 and Metal2, the VSS rail also tapping the substrate
foreach {y0 y1} [list 0 0.8 [expr {$height - 0.8}] $height] {
    rect metal1 0 $y0 $width $y1
    rect metal2 0 $y0 $width $y1
    rect via1 0.3 [expr {$y0 + 0.3}] [expr {$width - 0.3}] [expr {$y1 - 0.3}]
}
rect psd 0.3 0.1 [expr {$width - 0.3}] 0.7
rect psc 0.45 0.25 [expr {$width - 0.45}] 0.55

# The Metal5 plane is tied to the rail by this one stack only. More ties would put the plane
# in parallel with the rail and let supply current flow under the MIMs.
via_stack [expr {$mid - 1.0}] 0.1 [expr {$mid + 1.0}] 0.5 2 5

# ports on the edges
set clk [dict get $track CLK]
port_label CLK metal3 0 [expr {$clk - 0.15}] 0.5 [expr {$clk + 0.15}] input
foreach net {PHI1 PHI2} {
    set y [dict get $track $net]
    port_label $net metal3 [expr {$width - 0.5}] [expr {$y - 0.15}] $width [expr {$y + 0.15}] output
}
port_label VDD metal2 0 [expr {$height - 0.8}] 1.0 $height
port_label VSS metal2 0 0 1.0 0.8

select top cell
writeall force
cd ../../..
gds write build/gds/lfc_clockgen.gds
quit -noprompt
