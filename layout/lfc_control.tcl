# lfc_control: reset driver and divide-by-two, PMOS over NMOS between edge rails, under the
# two state MIMs, whose top plates drop to mb and s in the gap between them

random seed 1
drc off
source layout/common.tcl
set sizes [sizes_of lfc_control]
file delete -force build/layout/lfc_control
file mkdir build/layout/lfc_control build/gds
cd build/layout/lfc_control
load lfc_control -silent
snap internal

proc size_of {name key} {
    global sizes
    return [dict get $sizes $name $key]
}

# Kit transistor with its gate centred on x y, turned left or right (gate across, contact on
# that side) or kept upright with the contact down or up. An nmos's box is 0.19 um longer on
# the contact's side, so its centre sits 0.095 um off the gate; a pmos's box is its even well.
# Only gates joined on Metal2 get vias: a lone via pad is under the Metal2 minimum area.
proc device {name x y side {gate_via 100}} {
    global devices
    set model [size_of $name model]
    set up [expr {$side eq "up"}]
    box values 0 0 0 0
    magic::gencell sg13g2::$model $name w [size_of $name w] l [size_of $name l] \
            nf [size_of $name ng] guard 0 topc $up botc [expr {!$up}] \
            viasrc 0 viadrn 0 viagate $gate_via
    select cell $name
    switch $side {
        left {clockwise 90}
        right {clockwise 270}
    }
    set shift [expr {$model eq "sg13_hv_nmos" ? 0.095 : 0.0}]
    lassign [dict get {left {-1 0} right {1 0} down {0 -1} up {0 1}} $side] dx dy
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$x + $dx * $shift - ($x1 - $x0) / 2.0}]] \
            [um [expr {$y + $dy * $shift - ($y1 - $y0) / 2.0}]]
    dict set devices $name [list x $x y $y side $side]
}

# turned device geometry
proc row_y {name end} {
    global devices
    return [expr {[dict get $devices $name y] + $end * ([size_of $name l] / 2.0 + 0.19)}]
}

proc pad_x {name layer} {
    global devices
    lassign [dict get {metal1 {0.115 0.325} metal2 {0.075 0.365}} $layer] near far
    set x [dict get $devices $name x]
    set edge [expr {[size_of $name w] / 2.0}]
    set sign [expr {[dict get $devices $name side] eq "left" ? -1 : 1}]
    set a [expr {$x + $sign * ($edge + $near)}]
    set b [expr {$x + $sign * ($edge + $far)}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

proc row_x {name} {
    global devices
    set x [dict get $devices $name x]
    set half [expr {[size_of $name w] / 2.0 - 0.07}]
    return [list [expr {$x - $half}] [expr {$x + $half}]]
}

proc wire {layer x0 y0 x1 y1} {
    rect $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# An inverter's output: drains joined on Metal1 over the last REACH um of the NMOS's
# drain, up to its Metal3 track, which runs to the east edge
proc driver_output {nmos pmos reach track} {
    lassign [row_x $nmos] x0 x1
    set x0 [expr {$x1 - $reach}]
    wire metal1 $x0 [expr {[row_y $nmos 1] - 0.15}] $x1 [expr {[row_y $pmos -1] + 0.13}]
    set xv [expr {($x0 + $x1) / 2.0}]
    cut via1 $xv $track
    wire metal2 [expr {$xv - 0.25}] [expr {$track - 0.15}] [expr {$xv + 0.25}] [expr {$track + 0.15}]
    cut via2 $xv $track
    wire metal3 [expr {$xv - 0.15}] [expr {$track - 0.15}] $::width [expr {$track + 0.15}]
}

# gate stub to a Metal3 track
proc stub {name track} {
    global devices
    lassign [pad_x $name metal2] x0 x1
    set y [dict get $devices $name y]
    set end [expr {$track + ($track > $y ? 0.145 : -0.145)}]
    wire metal2 $x0 $y $x1 $end
    cut via2 [expr {($x0 + $x1) / 2.0}] $track
}

# size checks
set mos [dict keys [dict filter $sizes script {name params} {string match *mos [dict get $params model]}]]
if {[llength $mos] != 16} {error "lfc_control has [llength $mos] transistors in the sizes, not 16"}
foreach group {{MM1 MM2 MS1 MS2 MD1P MD2P MOP} {MM3 MM4 MS3 MS4 MD1N MD2N MON}} {
    set lengths [lsort -unique [lmap name $group {size_of $name l}]]
    if {[llength $lengths] != 1} {error "the turned devices $group differ in length: $lengths"}
}
foreach pair {{MM1 MM2} {MS1 MS2} {MM3 MM4} {MS3 MS4} {MKP MKN}} {
    lassign $pair a b
    if {[size_of $a w] != [size_of $b w] || [size_of $a l] != [size_of $b l]} {
        error "$a and $b share a diffusion and must have the same size"
    }
}
set mims [dict keys [dict filter $sizes script {name params} {expr {[dict get $params model] eq "cap_cmim"}}]]
if {[lsort $mims] ne {CM CS}} {error "lfc_control has the MIMs $mims in the sizes, not CM and CS"}
foreach name $mims {
    foreach key {w l} {
        if {[size_of $name $key] != [size_of CM w]} {error "MIM $name is not square like CM"}
    }
}

# row heights
# The two devices of a stack overlap on their shared middle contact, two contact offsets apart.
set lp [size_of MM1 l]
set ln [size_of MM4 l]
set p_reach [expr {$lp / 2.0 + 0.34}]
set n_reach [expr {$ln / 2.0 + 0.34}]
set p_pitch [expr {$lp + 0.38}]
set n_pitch [expr {$ln + 0.38}]
set well 0.62
# The thick-oxide marker reaches 0.27 um past hv diffusion, so the substrate tie sits that far
# inside and the cell's box stays the rails' box
set vss_tap {0.27 0.77}
set vss_rail [expr {[lindex $vss_tap 1] + 0.1}]
set yn1 [expr {[lindex $vss_tap 1] + 0.45 + $n_reach}]
set yn2 [expr {$yn1 + $n_pitch}]
set n_top [expr {$yn2 + $n_reach}]
set p_bottom [expr {$n_top + 1.4}]
set yp1 [expr {$p_bottom + $p_reach}]
set yp2 [expr {$yp1 + $p_pitch}]
set p_top [expr {$yp2 + $p_reach}]
set vdd_tap [list [expr {$p_top + 0.5}] [expr {$p_top + 1.1}]]
set height [expr {[lindex $vdd_tap 1] + $well}]

# MIM geometry: Metal5 plate 0.6 um outside the MIM, TopMetal1 plate 0.2 um inside. The
# MIMs stand 4 um apart, as in the clock generator, so that each top plate's pad in the gap
# keeps 1.64 um from the other top plate and its Metal5 island 0.6 um from both bottom plates.
set side [size_of CM w]
set plate [expr {$side / 2.0 + 0.6}]
set top_plate [expr {$side / 2.0 - 0.2}]
set mim_gap 4.0
# island centre from the MIM's edge: 0.6 um plate, 0.6 um space, half the 0.62 um TopVia1
set island_offset 1.51

# The bottom plates set the height; the VDD tap and rail stay on the north edge
if {2.0 * $plate > $height} {
    set vdd_tap [list [expr {2.0 * $plate - $well - 0.6}] [expr {2.0 * $plate - $well}]]
    set height [expr {2.0 * $plate}]
}
set vdd_rail [expr {[lindex $vdd_tap 0] - 0.1}]

# tracks
set y_rstb [expr {$n_top + 0.35}]
set y_rst [expr {$p_bottom - 0.35}]
set y_mid [expr {($n_top + $p_bottom) / 2.0}]
set y_out [expr {$yp2 + $lp / 2.0 + 0.19}]

# columns
set space 0.3
set head 0.37
set cap 0.18
set x_d1p [expr {$well + [size_of MD1P w] / 2.0}]
set x_d1n [expr {$x_d1p - ([size_of MD1P w] - [size_of MD1N w]) / 2.0}]
set east [expr {max($x_d1p + [size_of MD1P w] / 2.0, $x_d1n + [size_of MD1N w] / 2.0) + $cap}]
set x_d2p [expr {$east + $space + $head + [size_of MD2P w] / 2.0}]
set x_d2n [expr {$x_d2p - ([size_of MD2P w] - [size_of MD2N w]) / 2.0}]
set east [expr {max($x_d2p + [size_of MD2P w] / 2.0, $x_d2n + [size_of MD2N w] / 2.0) + $cap}]
set x_mp [expr {$east + $space + $head + [size_of MM1 w] / 2.0}]
set x_mn [expr {$x_mp + ([size_of MM2 w] - [size_of MM3 w]) / 2.0}]
set east [expr {$x_mp + [size_of MM2 w] / 2.0 + $head}]
set x_sp [expr {$east + $space + $head + [size_of MS1 w] / 2.0}]
set x_sn [expr {$x_sp + ([size_of MS2 w] - [size_of MS3 w]) / 2.0}]

# MS2's and MS3's gate contacts sit one above the other, so MS3's stub steps east past MS2's.
# s crosses the step on Metal1 and climbs to Metal2 on the output inverter's gate wire, which
# therefore keeps a Metal2 space east of the step. The keeper's drain jog, 0.36 um west of
# its diffusion, keeps 0.22 um from MOP's contacts.
set step_x0 [expr {$x_sp + [size_of MS2 w] / 2.0 + 0.365 + 0.235}]
set step_x1 [expr {$step_x0 + 0.29}]
set x_op [expr {max($x_sp + [size_of MS2 w] / 2.0 + $head + $space + $head + [size_of MOP w] / 2.0,
        $step_x1 + 0.21 + 0.15 + 0.22 + [size_of MOP w] / 2.0)}]
set x_on [expr {$x_op - ([size_of MOP w] - [size_of MON w]) / 2.0}]
set lk [size_of MKP l]
set k_reach [expr {$lk / 2.0 + 0.34}]
set x_k [expr {$x_op + [size_of MOP w] / 2.0 + max($cap + $space, 0.36 + 0.22 - 0.07) + $k_reach}]
set width [expr {$x_k + $k_reach + $well}]

# mb drops from CM's island straight onto the slave's gate wire, so the MIMs are placed from
# that wire, and the logic moves east until CM's bottom plate clears the west edge
set x_mb [expr {$x_sp - [size_of MS1 w] / 2.0 - 0.22}]
set shift [expr {max(0.0, $plate + $side / 2.0 + $island_offset - $x_mb)}]
foreach name {x_d1p x_d1n x_d2p x_d2n x_mp x_mn x_sp x_sn step_x0 step_x1 x_op x_on x_k x_mb width} {
    set $name [expr {[set $name] + $shift}]
}
set x_cm [expr {$x_mb - $island_offset - $side / 2.0}]
set x_cs [expr {$x_cm + $side + $mim_gap}]
set width [expr {max($width, $x_cs + $plate)}]

set ykp [expr {$p_bottom + [size_of MKP w] / 2.0}]
set ykn [expr {$n_top - [size_of MKN w] / 2.0}]

# devices
device MD1P $x_d1p $yp1 left
device MD1N $x_d1n $yn2 left
device MD2P $x_d2p $yp1 left
device MD2N $x_d2n $yn2 left
device MM1 $x_mp $yp2 left
device MM2 $x_mp $yp1 right
device MM3 $x_mn $yn2 right
device MM4 $x_mn $yn1 left
device MS1 $x_sp $yp2 left 0
device MS2 $x_sp $yp1 right
device MS3 $x_sn $yn2 right
device MS4 $x_sn $yn1 left 0
device MKP $x_k $ykp down
device MKN $x_k $ykn up
device MOP $x_op $yp1 left 0
device MON $x_on $yn2 left 0

# well, ties and rails
rect nwell 0 [expr {$p_bottom - $well}] $width $height
lassign $vdd_tap t0 t1
rect hvnsd $well $t0 [expr {$width - $well}] $t1
rect hvnsc [expr {$well + 0.15}] [expr {$t0 + 0.15}] [expr {$width - $well - 0.15}] [expr {$t1 - 0.15}]
lassign $vss_tap t0 t1
rect hvpsd $t0 $t0 [expr {$width - $t0}] $t1
rect hvpsc [expr {$t0 + 0.15}] [expr {$t0 + 0.15}] [expr {$width - $t0 - 0.15}] [expr {$t1 - 0.15}]
foreach {y0 y1} [list 0 $vss_rail $vdd_rail $height] {
    foreach layer {metal1 metal2 metal3} {
        rect $layer 0 $y0 $width $y1
    }
    set y [expr {($y0 + $y1) / 2.0}]
    for {set x 0.5} {$x < $width - 0.4} {set x [expr {$x + 1.0}]} {
        cut via1 $x $y
        cut via2 $x $y
    }
}

# sources to the rails
foreach name {MD1P MD2P MOP MM1 MS1} {
    lassign [row_x $name] x0 x1
    wire metal1 $x0 [expr {[row_y $name 1] - 0.13}] $x1 $vdd_rail
}
foreach name {MD1N MD2N MON MM4 MS4} {
    lassign [row_x $name] x0 x1
    wire metal1 $x0 $vss_rail $x1 [expr {[row_y $name -1] + 0.15}]
}
set k_row [expr {$lk / 2.0 + 0.19}]
wire metal1 [expr {$x_k + $k_row - 0.15}] [expr {$ykp - 0.18}] [expr {$x_k + $k_row + 0.15}] $vdd_rail
wire metal1 [expr {$x_k + $k_row - 0.15}] $vss_rail [expr {$x_k + $k_row + 0.15}] [expr {$ykn + 0.18}]

# TRIP
lassign [pad_x MD1P metal2] x0 x1
wire metal2 $x0 [expr {$yn2 - 0.115}] $x1 [expr {$yp1 + 0.115}]
wire metal2 0 [expr {$y_mid - 0.15}] $x1 [expr {$y_mid + 0.15}]

# RSTB
driver_output MD1N MD1P 0.7 $y_rstb
lassign [pad_x MD2P metal2] x0 x1
wire metal2 $x0 [expr {$yn2 - 0.115}] $x1 [expr {$yp1 + 0.115}]
cut via2 [expr {($x0 + $x1) / 2.0}] $y_rstb
stub MM3 $y_rstb
stub MS2 $y_rstb

# RST
driver_output MD2N MD2P 0.6 $y_rst
stub MM2 $y_rst
lassign [pad_x MS3 metal2] x0 x1
wire metal2 $x0 [expr {$yn2 - 0.115}] $step_x1 [expr {$yn2 + 0.115}]
wire metal2 $step_x0 [expr {$yn2 - 0.115}] $step_x1 [expr {$y_rst + 0.145}]
cut via2 [expr {($step_x0 + $step_x1) / 2.0}] $y_rst

# mb
# mb floats while TRIP is high, just when s and OUT switch. It stays on Metal1 within the
# master and slave, crosses the RST and RSTB tracks once each, and ends below the OUT track.
lassign [row_x MM3] x0 x1
wire metal1 $x0 [expr {[row_y MM3 1] - 0.15}] $x1 [expr {[row_y MM2 -1] + 0.13}]
lassign [pad_x MS1 metal1] m0 m1
wire metal1 $x0 [expr {$y_mid - 0.1}] $m1 [expr {$y_mid + 0.1}]
wire metal1 $m0 [expr {$yn1 - 0.105}] $m1 [expr {$yp2 + 0.215}]
lassign [pad_x MS4 metal1] n0 n1
wire metal1 $m0 [expr {$yn1 - 0.105}] $n1 [expr {$yn1 + 0.105}]

# s
lassign [row_x MS3] x0 x1
wire metal1 $x0 [expr {[row_y MS3 1] - 0.15}] $x1 [expr {[row_y MS2 -1] + 0.13}]
lassign [pad_x MOP metal1] o0 o1
wire metal1 $x0 [expr {$y_mid - 0.1}] $o1 [expr {$y_mid + 0.1}]
wire metal1 $o0 [expr {$yn2 - 0.215}] $o1 [expr {$yp1 + 0.215}]
set xs [expr {($o0 + $o1) / 2.0}]
wire metal1 [expr {$xs - 0.15}] [expr {$y_mid - 0.15}] [expr {$xs + 0.15}] [expr {$y_mid + 0.15}]
cut via1 $xs $y_mid
set drain [expr {$x_k - $k_row}]
set jog0 [expr {$x_k - $k_reach - 0.36}]
set jog1 [expr {$jog0 + 0.3}]
wire metal1 $jog0 [expr {$ykn - 0.18}] $jog1 [expr {$ykp + 0.18}]
foreach yk [list $ykn $ykp] {
    wire metal1 $jog0 [expr {$yk - 0.18}] [expr {$drain + 0.15}] [expr {$yk + 0.18}]
}
set xj [expr {($jog0 + $jog1) / 2.0}]
wire metal2 [expr {$xs - 0.15}] [expr {$y_mid - 0.15}] [expr {$xj + 0.15}] [expr {$y_mid + 0.15}]
cut via1 $xj $y_mid

# OUT
lassign [row_x MON] x0 x1
set x0 [expr {$x1 - 0.23}]
set y_drain [row_y MOP -1]
wire metal1 $x0 [expr {[row_y MON 1] - 0.15}] $x1 [expr {$y_drain + 0.13}]
set xv [expr {($x0 + $x1) / 2.0}]
cut via1 $xv $y_drain
wire metal2 [expr {$xv - 0.15}] [expr {$y_drain - 0.15}] [expr {$xv + 0.15}] [expr {$y_out + 0.15}]
cut via2 $xv $y_out
wire metal2 [expr {$x_k - 0.15}] [expr {$ykn + 0.325}] [expr {$x_k + 0.15}] [expr {$y_out + 0.15}]
cut via2 $x_k $y_out
lassign [pad_x MM1 metal2] x0 x1
wire metal2 $x0 [expr {$yn1 - 0.115}] $x1 [expr {$y_out + 0.15}]
lassign [pad_x MM4 metal2] a0 a1
wire metal2 $x0 [expr {$yn1 - 0.115}] $a1 [expr {$yn1 + 0.115}]
set xv [expr {($x0 + $x1) / 2.0}]
cut via2 $xv $y_out
wire metal3 [expr {$xv - 0.15}] [expr {$y_out - 0.15}] $width [expr {$y_out + 0.15}]

# MIMs
# CS goes first: the generator puts each new cell at the origin, where CM ends up, and Magic
# refuses to place a cell exactly on a copy of itself
place sg13g2::cap_cmim CS $x_cs $plate [list w $side l $side]
place sg13g2::cap_cmim CM $x_cm $plate [list w $side l $side]

# bottom plates to the VSS rail
set gap_west [expr {$x_cm + $plate}]
set gap_east [expr {$x_cs - $plate}]
for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
    if {$x > $gap_west - 0.5 && $x < $gap_east + 0.5} continue
    via_stack [expr {$x - 0.2}] [expr {$vss_rail / 2.0 - 0.2}] [expr {$x + 0.2}] [expr {$vss_rail / 2.0 + 0.2}] 3 5
}

# top plates
# mb climbs from the slave's gate wire straight into CM's island; the climb's pad sits flush
# with the bottom of MS4's gate jog, since a little higher it leaves a Metal1 notch.
# CS's island is 0.98 um east of CM's and 3.4 um higher, so the two TopMetal1 pads keep their
# space. s reaches it on Metal4 from a Metal2 riser at the keeper's jog, between the RST and
# OUT tracks. That Metal4 runs under CS's bottom plate, so it takes no via4 on the way.
set y_mb [expr {$yn1 - 0.105 + 0.2}]
set y_s [expr {$y_mb + 3.4}]
if {$y_s - 0.2 < $y_rst + 0.36 || $y_s + 0.2 > $y_out - 0.36} {
    error "s's climb at $y_s um does not fit between the RST and OUT tracks"
}
set x_s [expr {$x_cs - $side / 2.0 - $island_offset}]
via_stack [expr {$x_mb - 0.2}] [expr {$y_mb - 0.2}] [expr {$x_mb + 0.2}] [expr {$y_mb + 0.2}] 1 4
wire metal2 [expr {$xj - 0.15}] [expr {$y_mid - 0.15}] [expr {$xj + 0.15}] $y_s
via_stack [expr {$xj - 0.2}] [expr {$y_s - 0.2}] [expr {$xj + 0.2}] [expr {$y_s + 0.2}] 2 4
wire metal4 [expr {$x_s - 0.2}] [expr {$y_s - 0.2}] [expr {$xj + 0.2}] [expr {$y_s + 0.2}]
wire metal6 [expr {$x_cm + $top_plate}] [expr {$y_mb - 0.82}] [expr {$x_mb + 0.82}] [expr {$y_mb + 0.82}]
wire metal6 [expr {$x_s - 0.82}] [expr {$y_s - 0.82}] [expr {$x_cs - $top_plate}] [expr {$y_s + 0.82}]
foreach {x y} [list $x_mb $y_mb $x_s $y_s] {
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ports
set edge [expr {$width - 0.4}]
port_label TRIP metal2 0 [expr {$y_mid - 0.15}] 0.3 [expr {$y_mid + 0.15}] input
port_label RST metal3 $edge [expr {$y_rst - 0.15}] $width [expr {$y_rst + 0.15}] output
port_label RSTB metal3 $edge [expr {$y_rstb - 0.15}] $width [expr {$y_rstb + 0.15}] output
port_label OUT metal3 $edge [expr {$y_out - 0.15}] $width [expr {$y_out + 0.15}] output
port_label VDD metal3 0 $vdd_rail $width $height
port_label VSS metal3 0 0 $width $vss_rail

select top cell
writeall force
cd ../../..
gds write build/gds/lfc_control.gds
quit -noprompt
