# Light-to-frequency converter recipe

set vreset 2.0
set vthresh 1.0
set swing [expr {$vreset - $vthresh}]
set c_mim 2.0e-12
set c_node_max 5.3e-12
set ci_corners {tt ss_3v0_125c ff_3v6_m40c}

# Integrating node
#
# Two equal square cap_cmim units make the 2 pF. The kit's cmim has 1.5 fF/um2
# of plate and 0.04 fF/um of edge (cornerCAP.lib and capacitors_mod.lib, typical).
proc mim_unit {side} {
    expr {1.5e-15 * $side * $side + 0.04e-15 * 4.0 * $side}
}
set half [expr {$c_mim / 2.0}]
set side [solve mim_side [list apply [list {half side} {expr {[mim_unit $side] - $half}} [namespace current]] $half] \
        2.0 60.0 -tolerance 1e-4]
set side [expr {round($side * 100.0) / 100.0}]
foreach unit {C1 C2} {
    device lfc_integrator $unit cap_cmim [list w $side l $side]
}
note [format "MIM: two units of %.2f um, %.4g pF in all" $side [expr {2 * [mim_unit $side] * 1e12}]]

# Reset switch
#
# The reset phase must bring the node from the threshold to VRESET within 0.45 us
# at the slow corner. We size for half of that, settling to 1 mV, to leave room
# for wiring and the extracted corners:
#
#   R_on <= t_settle / (2 C_node ln(swing / 1 mV))
#
# Near the end of the step the PMOS carries the current: VSG = VRESET and
# VBS = VDD - VRESET. The NMOS sees VSB = VRESET there, beyond the tables, and
# only helps, so it is left out of R_on.
set t_settle 0.45e-6
set r_max [expr {$t_settle / 2.0 / ($c_node_max * log($swing / 1e-3))}]
set l_pmos 0.4
set l_nmos 0.45
set vds_on 0.05

set r_per_um {}
foreach corner $ci_corners {
    set entry [dict get $spec corners $corner]
    set vbs [expr {[dict get $entry vdd] - $vreset}]
    if {$vbs > 1.5} {
        note [format "switch: %s skipped for R_on, its VBS of %.2f V is beyond the tables and its PMOS is the fastest" \
                $corner $vbs]
        continue
    }
    set point [by_vgs sg13_hv_pmos [table_corner $corner] $l_pmos $vds_on $vbs $vreset]
    dict set r_per_um $corner [expr {$vds_on / [dict get $point id_w]}]
}
lassign [worst $r_per_um max] slow_corner r_slow
set w_pmos [expr {ceil($r_slow / $r_max * 10.0) / 10.0}]

# Equal gate areas, so the charge that RST and RSTB couple into the node roughly cancels
set w_nmos [expr {ceil($w_pmos * $l_pmos / $l_nmos * 10.0) / 10.0}]
device lfc_integrator MN sg13_hv_nmos [list w $w_nmos l $l_nmos ng 1]
device lfc_integrator MP sg13_hv_pmos [list w $w_pmos l $l_pmos ng 1]
set r_on [expr {$r_slow / $w_pmos}]
note [format "switch: R_on %.0f ohm at %s against %.0f ohm allowed, settles in %.0f ns" \
        $r_on $slow_corner $r_max [expr {$r_on * $c_node_max * log($swing / 1e-3) * 1e9}]]

# Node leakage at 125 C
#
# With no photocurrent the node rests at VRESET behind the open switch, so the
# leakage is the drain junction and gate-induced drain leakage of both devices.
# Positive is current leaving the node, the same sense as the photocurrent.
if {$w_pmos >= 8.0} {
    unmet leakage [format "PMOS switch of %.1f um, its drain leakage at 125 C needs it under 8 um" $w_pmos]
}
set leakage_row [dict get $spec rows leakage]
foreach corner $ci_corners {
    set entry [dict get $spec corners $corner]
    set vdd [dict get $entry vdd]
    set process [dict get $entry process]
    set deck [join [list \
            "* lfc_integrator switch leakage, $corner at 125 C" \
            ".lib cornerMOShv.lib mos_$process" \
            ".temp 125" \
            "xn node rst vreset 0 sg13_hv_nmos w=${w_nmos}u l=${l_nmos}u ng=1" \
            "xp node rstb vreset vdd sg13_hv_pmos w=${w_pmos}u l=${l_pmos}u ng=1" \
            "vnode node 0 $vreset" \
            "vvreset vreset 0 $vreset" \
            "vrst rst 0 0" \
            "vrstb rstb 0 $vdd" \
            "vvdd vdd 0 $vdd" \
            ".control" \
            "set num_threads=1" \
            "op" \
            "let leakage_pa = -i(vnode) * 1e12" \
            "print leakage_pa" \
            ".endc" \
            ".end"] \n]
    set leakage [dict get [spice leakage_$corner $deck leakage_pa] leakage_pa]
    predict leakage "$corner temp=125" $leakage pA {0.75 1.45}
    if {$leakage < [dict get $leakage_row min] || $leakage > [dict get $leakage_row max]} {
        unmet leakage [format "switch alone leaks %.1f pA at %s, 125 C" $leakage $corner]
    }
}

# Comparator
#
# The PMOS pair in its own well (bulk on the tail) compares the node with VTHRESH
# at 1.0 V, and diode-connected NMOS loads give a modest preamplifier gain G. The
# offset budget is the pair's mismatch plus the loads' and the latch's, each
# referred to the input through G:
#
#   sigma^2 = sigma_pair^2 + (sigma_load^2 + sigma_latch^2) / G^2
#   sigma_latch^2 = sigma_input^2 + sigma_cross_p^2 + sigma_cross_n^2
#   sigma of a pair^2 = (sqrt(2) A / sqrt(W L))^2 + (sigma_beta / (gm/ID))^2
#
# with A the matching constant that lofty-pulse matching measured at each corner,
# and sigma_beta the pair's current-factor mismatch from the kit's mobility, width
# and length constants. The latch devices run at 1 to 2 V of overdrive, where the
# current-factor term is as large as the VT term, so each pair's gm/ID is taken at
# its own operating point: the cross-coupled pairs at VDD/2, the latch inputs with
# their sources at VDD. The cross-coupled pairs count fully at the latch input,
# which is pessimistic by roughly the ratio of their gm to the input pair's.
#
# IBIAS comes from lfc_bias, which may deliver anywhere from 0.5 to 2.5 uA, and the
# tail carries four times IBIAS. The high end at ss and 125 C sets the loads: their
# gate voltage must stay a margin below VTHRESH + |VTp|, or the pair leaves
# saturation and G collapses. The low end sets the recovery: the latch reset kicks
# both outputs at the start of each gap, and the outputs must settle to 5 % (three
# time constants) within the shortest gap of 20 ns. The bias and gap values are read
# from the own rows with the sizes file's parser of engineering values.
set bias_nominal 1e-6
set tail_ratio 4
set l_pair 0.6
set l_load 3.5
set w_latch 2.0
set l_latch 1.0
set w_cross 12.0
set l_cross 3.0
set three_sigma_target 14.0
set pair_share 0.55
set headroom_margin 0.15

# Wiring on each preamplifier output, for the differential mode: its capacitance to
# other nets plus twice the coupling between outp and outn in the extracted cell
set c_wire_out 13e-15

proc sigma_pair {constant w l} {
    expr {sqrt(2.0) * $constant / sqrt($w * $l)}
}

# Relative current-factor mismatch between two sides of UNITS parallel devices each
proc sigma_beta {kit w l {units 1}} {
    set side [expr {(pow([dict get $kit factuo], 2) / ($w * $l) + pow([dict get $kit dw] / $w, 2)
            + pow([dict get $kit dl] / $l, 2)) / $units}]
    expr {sqrt(2.0 * $side)}
}

# Input-referred mismatch of a pair in mV, its VT part and its current-factor part at GM_ID
proc sigma_total {constant kit w l gm_id {units 1}} {
    set vt [sigma_pair $constant [expr {$w * $units}] $l]
    set beta [expr {[sigma_beta $kit $w $l $units] / $gm_id * 1e3}]
    expr {sqrt($vt * $vt + $beta * $beta)}
}

# VGS of a device that carries CURRENT at the given bias, by bisection on the tables
proc vgs_for {device corner l vds vsb w current} {
    set equation [list apply [list {device corner l vds vsb w current vgs} {
        expr {[dict get [by_vgs $device $corner $l $vds $vsb $vgs] id_w] * $w - $current}
    } [namespace current]] $device $corner $l $vds $vsb $w $current]
    solve vgs_$device $equation 0.05 2.5 -tolerance 1e-5
}

# VGS of a diode-connected NMOS, whose VDS follows its VGS
proc diode_vgs {corner l w current} {
    set equation [list apply [list {corner l w current vgs} {
        expr {[dict get [by_vgs sg13_hv_nmos $corner $l $vgs 0 $vgs] id_w] * $w - $current}
    } [namespace current]] $corner $l $w $current]
    solve diode_vgs $equation 0.2 2.5 -tolerance 1e-5
}

# Operating point of the preamplifier with INP = INN = VTHRESH: the pair's drains sit
# at the loads' VGS, so its VSD is looked up again once that is known
proc preamp {corner l_pair w_side l_load w_load current vthresh} {
    set v_out [diode_vgs $corner $l_load $w_load $current]
    set load [by_vgs sg13_hv_nmos $corner $l_load $v_out 0 $v_out]
    set vsd 0.5
    foreach pass {1 2} {
        set vsg [vgs_for sg13_hv_pmos $corner $l_pair $vsd 0 $w_side $current]
        set vsd [expr {max(0.05, $vthresh + $vsg - $v_out)}]
    }
    set pair [by_vgs sg13_hv_pmos $corner $l_pair $vsd 0 $vsg]
    dict create v_out $v_out tail [expr {$vthresh + $vsg}] vsd $vsd vtp [dict get $pair vth] \
            gain [expr {[dict get $pair gm_id] / [dict get $load gm_id]}] \
            gm_id_pair [dict get $pair gm_id] gm_id_load [dict get $load gm_id] \
            gm_load [expr {[dict get $load gm_id] * $current}] cgg_load [expr {[dict get $load cgg_w] * $w_load}]
}

# Pair area for the pair's share of the target at the worst PMOS constant, two units a side
set constants_p {}
foreach corner $ci_corners {
    dict set constants_p $corner [matching sg13_hv_pmos [table_corner $corner]]
}
lassign [worst $constants_p max] corner_p a_pmos
set sigma_pair_max [expr {$pair_share * $three_sigma_target / 3.0}]
set w_side [expr {ceil(2.0 * pow($a_pmos / $sigma_pair_max, 2) / $l_pair)}]
set w_unit [expr {$w_side / 2.0}]
note [format "comparator: A %.2f mV um (PMOS, %s), input pair %.1f/%.2f um a side in two units" \
        $a_pmos $corner_p $w_side $l_pair]

# Load width from the headroom at the high end of IBIAS
set bias_high [::lofty::sizes::metres [dict get $spec rows offset_bias_high at ibias]]
set hot [table_corner ss_3v0_125c]
set i_high [expr {$tail_ratio * $bias_high / 2.0}]
set vsg_hot [vgs_for sg13_hv_pmos $hot $l_pair 0.5 0 $w_side $i_high]
set vtp_hot [dict get [by_vgs sg13_hv_pmos $hot $l_pair 0.5 0 $vsg_hot] vth]
set v_load_max [expr {$vthresh + $vtp_hot - $headroom_margin}]
set id_w_max [dict get [by_vgs sg13_hv_nmos $hot $l_load $v_load_max 0 $v_load_max] id_w]
set w_load [expr {ceil($i_high / $id_w_max * 20.0) / 20.0}]
set point [preamp $hot $l_pair $w_side $l_load $w_load $i_high $vthresh]
note [format "comparator at ss_3v0_125c, IBIAS %.1f uA: loads %.2f/%.1f um at %.2f V against %.2f V (|VTp| %.2f V), pair VSD %.2f V, G %.2f" \
        [expr {$bias_high * 1e6}] $w_load $l_load [dict get $point v_out] $v_load_max $vtp_hot \
        [dict get $point vsd] [dict get $point gain]]
if {[dict get $point v_out] > $v_load_max} {
    unmet offset_bias_high [format "loads at %.2f V leave the pair %.2f V of VSD at ss_3v0_125c" \
            [dict get $point v_out] [dict get $point vsd]]
}

# Overlap capacitance per um of width and the drain junctions, from the kit's typical
# hv cards (sg13g2_moshv_parm.lib): bottom, STI-edge and gate-edge parts, each as
# zero-bias capacitance, built-in voltage and grading, on the generator's 0.34 um of
# diffusion beside the gate
set epsilon_ox [expr {3.9 * 8.854e-18}]
set kit_caps [dict create \
        sg13_hv_nmos [dict create overlap [expr {$epsilon_ox * 0.063866 / 0.0074256 + 1.2e-16}] \
                bottom {8.5856e-16 0.74373 0.27424} sti {2.4557e-17 1.597 0.16571} gate {1.3846e-17 0.6629 0.1451}] \
        sg13_hv_pmos [dict create overlap [expr {$epsilon_ox * 0.03471 / 0.006945}] \
                bottom {8.095e-16 0.72606 0.33078} sti {4.2583e-17 0.69819 0.22409} gate {3.1e-17 1.199 0.4474}]]
set diffusion 0.34

proc junction_cap {constants w diffusion reverse} {
    set total 0.0
    foreach {part size} [list bottom [expr {$w * $diffusion}] sti [expr {$w + 2.0 * $diffusion}] gate $w] {
        lassign [dict get $constants $part] c_zero v_built grading
        set total [expr {$total + $size * $c_zero / pow(1.0 + $reverse / $v_built, $grading)}]
    }
    return $total
}

# Recovery of the outputs at both ends of IBIAS, each with its row's gap, at every CI
# corner. In a gap MRT is off and s falls through the latch inputs until they cut off,
# so they load the outputs with their gate capacitance at VSG = |VTp|. The drains of
# the pair and the load add their junctions.
set recovery {}
foreach row {offset_bias_low offset_bias_high} {
    set bias [::lofty::sizes::metres [dict get $spec rows $row at ibias]]
    set gap [::lofty::sizes::metres [dict get $spec rows $row at gap]]
    foreach corner $ci_corners {
        set table [table_corner $corner]
        set point [preamp $table $l_pair $w_side $l_load $w_load [expr {$tail_ratio * $bias / 2.0}] $vthresh]
        set v_out [dict get $point v_out]
        set vtp [dict get [by_vgs sg13_hv_pmos $table $l_latch 1.0 0 1.0] vth]
        set latch_off [by_vgs sg13_hv_pmos $table $l_latch [expr {$v_out + $vtp}] 0 $vtp]
        set c_junction [expr {2.0 * [junction_cap [dict get $kit_caps sg13_hv_pmos] $w_unit $diffusion \
                [expr {[dict get $point tail] - $v_out}]] + [junction_cap [dict get $kit_caps sg13_hv_nmos] $w_load $diffusion $v_out]}]
        set c_out [expr {[dict get $point cgg_load] + [dict get $latch_off cgg_w] * $w_latch + $c_junction + $c_wire_out}]
        set tau_out [expr {$c_out / [dict get $point gm_load]}]
        dict set recovery "$corner, IBIAS [dict get $spec rows $row at ibias]" [expr {3.0 * $tau_out / $gap}]
        note [format "comparator at %s, IBIAS %.1f uA: %.0f fF on each output, gm %.2f uS, tau %.2f ns, 3 tau %.1f ns against a %.0f ns gap" \
                $corner [expr {$bias * 1e6}] [expr {$c_out * 1e15}] [expr {[dict get $point gm_load] * 1e6}] \
                [expr {$tau_out * 1e9}] [expr {3.0 * $tau_out * 1e9}] [expr {$gap * 1e9}]]
    }
}
lassign [worst $recovery max] point share
if {$share > 1.0} {
    unmet recovery [format "3 tau of the preamplifier outputs is %.2f times the gap at %s" $share $point]
}

# Offset at each point that signoff measures: the offset row at the nominal bias,
# and the own rows at the ends of the bias and gap ranges
# The offset bench keeps the highest point of its 0.5 mV grid that trips, so it reads
# a quarter step low on average
set search_bias -0.25
set over_target {}
set kit_p [kit_mismatch sg13_hv_pmos]
set kit_n [kit_mismatch sg13_hv_nmos]
foreach row {offset offset_bias_high offset_bias_low} {
    set entry [dict get $spec rows $row]
    set bias $bias_nominal
    set conditions ""
    if {[dict exists $entry at]} {
        set bias [::lofty::sizes::metres [dict get $entry at ibias]]
        set conditions " [join [lmap key [lsort [dict keys [dict get $entry at]]] {
            string cat $key = [dict get $entry at $key]
        }]]"
    }
    foreach corner [dict get $entry corners] {
        set table [table_corner $corner]
        set point [preamp $table $l_pair $w_side $l_load $w_load [expr {$tail_ratio * $bias / 2.0}] $vthresh]
        set gain [dict get $point gain]
        set a_p [matching sg13_hv_pmos $table]
        set a_n [matching sg13_hv_nmos $table]
        set vdd [dict get $spec corners $corner vdd]
        set v_out [dict get $point v_out]
        set cross_p [by_vgs sg13_hv_pmos $table $l_cross [expr {$vdd / 2.0}] 0 [expr {$vdd / 2.0}]]
        set cross_n [by_vgs sg13_hv_nmos $table $l_cross [expr {$vdd / 2.0}] 0 [expr {$vdd / 2.0}]]
        set input_on [by_vgs sg13_hv_pmos $table $l_latch 1.0 0 [expr {$vdd - $v_out}]]
        set latch [expr {pow([sigma_total $a_p $kit_p $w_latch $l_latch [dict get $input_on gm_id]], 2)
                + pow([sigma_total $a_p $kit_p $w_cross $l_cross [dict get $cross_p gm_id]], 2)
                + pow([sigma_total $a_n $kit_n $w_cross $l_cross [dict get $cross_n gm_id]], 2)}]
        set load [sigma_total $a_n $kit_n $w_load $l_load [dict get $point gm_id_load]]
        set sigma [expr {sqrt(pow([sigma_total $a_p $kit_p $w_unit $l_pair [dict get $point gm_id_pair] 2], 2)
                + ($load * $load + $latch) / pow($gain, 2))}]
        if {$row eq "offset"} {dict set gains $corner $gain}
        note [format "comparator at %s%s: G %.2f, tail %.2f V, outputs %.2f V, sigma %.2f mV" \
                $corner $conditions $gain [dict get $point tail] [dict get $point v_out] $sigma]
        set label "$corner$conditions, 3sigma of [dict get $entry samples] samples"
        predict $row $label [expr {$search_bias - 3.0 * $sigma}] mV {0.66 1.3}
        predict $row $label [expr {$search_bias + 3.0 * $sigma}] mV {0.66 1.3}
        if {3.0 * $sigma > [dict get $entry max]} {
            unmet $row [format "3 sigma of %.1f mV at %s%s" [expr {3.0 * $sigma}] $corner $conditions]
        }
        if {3.0 * $sigma > $three_sigma_target} {
            lappend over_target [format "%.1f mV at %s%s" [expr {3.0 * $sigma}] $corner $conditions]
        }
    }
}

if {[llength $over_target]} {
    unmet offset_target "3 sigma above the $three_sigma_target mV target: [join $over_target {, }]"
}

# Latch regeneration
#
# With INP = INN the latch settles at its metastable point, where qa = qb and each
# side is a CMOS inverter with its input tied to its output. MXA and MCA then act as
# two diodes in series, fed from VDD through MRT and MRA, which both sit in triode.
# The side current I follows from the stack
#
#   VDD = V_rt(2 I) + V_ra(I) + VSG_c(I) + VGS_x(I)
#
# It is a sixth of what the NMOS cross pair would carry at VDD/2 (20 uA against
# 120 uA at ss_3v0_125c), so the outputs sit near 1 V at every corner. Both cross
# pairs add gm, and the decision grows with
#
#   tau = C_q / (gm_n + gm_p - gds_n - gds_p)
#
# a and b are taken as AC ground. MRA degenerates MCA, but by the same factor for
# its gm and for the gate-source charge that MCB takes from the output, and the
# PMOS's own Cgs/gm is close to tau, so the net effect is a few percent. Once the
# wiring dominates C_q this no longer holds, and tau reads low by up to about 20 %
# (MRA halves gm_p at ss_3v0_125c).
#
# C_q counts on each output the gates of MXB and MCB, the drain share of the channel
# charge of MXA and MCA (2/5 of the channel's gate capacitance in saturation, which
# moves with the far gate), three more overlaps per pair for the Miller doubling of
# the qa-qb overlaps (one of the four is already in cgg_w), the drain junctions of
# MXA, MCA and MZQA, the gates of the inverter behind and the wiring. The wiring on
# each output counts, for the differential mode, its capacitance to other nets in the
# extracted cell plus its coupling to the other output once more (28.7 + 8.2 fF on qa).
set c_wire_q 37e-15
set pmos_logic {l 0.4 ng 1}
set nmos_logic {l 0.45 ng 1}
set w_tail_switch 4.0
set w_reset 0.5
set w_inverter_p 1.0
set w_inverter_n 0.5
set latch_sizes [dict create w_tail $w_tail_switch l_tail [dict get $pmos_logic l] w_input $w_latch l_input $l_latch \
        w_cross $w_cross l_cross $l_cross w_reset $w_reset w_inverter_p $w_inverter_p \
        l_inverter_p [dict get $pmos_logic l] w_inverter_n $w_inverter_n l_inverter_n [dict get $nmos_logic l] \
        diffusion $diffusion]

# VDS at which a device carries CURRENT. Below the tables' first VDS the device is
# taken as a resistor. A current it cannot carry returns VDD, which the stack reads
# as too much current.
proc vds_for {device corner l vgs vsb w current vdd} {
    set floor 0.05
    set least [expr {[dict get [by_vgs $device $corner $l $floor $vsb $vgs] id_w] * $w}]
    if {$least >= $current} {return [expr {$floor * $current / $least}]}
    if {[dict get [by_vgs $device $corner $l $vdd $vsb $vgs] id_w] * $w < $current} {return $vdd}
    set equation [list apply [list {device corner l vgs vsb w current vds} {
        expr {[dict get [by_vgs $device $corner $l $vds $vsb $vgs] id_w] * $w - $current}
    } [namespace current]] $device $corner $l $vgs $vsb $w $current]
    solve vds_$device $equation $floor $vdd -tolerance 1e-5
}

# VSG of a diode-connected PMOS whose source sits VSB below its well, or VDD if it
# cannot carry CURRENT
proc diode_vsg {corner l vsb w current vdd} {
    if {[dict get [by_vgs sg13_hv_pmos $corner $l $vdd $vsb $vdd] id_w] * $w < $current} {return $vdd}
    set equation [list apply [list {corner l vsb w current vsg} {
        expr {[dict get [by_vgs sg13_hv_pmos $corner $l $vsg $vsb $vsg] id_w] * $w - $current}
    } [namespace current]] $corner $l $vsb $w $current]
    solve diode_vsg $equation 0.2 $vdd -tolerance 1e-5
}

proc latch_stack {sizes corner vdd v_out current} {
    dict with sizes {}
    set v_rt [vds_for sg13_hv_pmos $corner $l_tail $vdd 0 $w_tail [expr {2.0 * $current}] $vdd]
    set v_ra [vds_for sg13_hv_pmos $corner $l_input [expr {$vdd - $v_rt - $v_out}] $v_rt $w_input $current $vdd]
    set vsb [expr {min(1.5, $v_rt + $v_ra)}]
    set v_sg [diode_vsg $corner $l_cross $vsb $w_cross $current $vdd]
    set v_q [diode_vgs $corner $l_cross $w_cross $current]
    dict create v_a [expr {$vdd - $v_rt - $v_ra}] vsb $vsb v_sg $v_sg v_q $v_q \
            excess [expr {$v_rt + $v_ra + $v_sg + $v_q - $vdd}]
}

proc latch_tau {sizes kit_caps corner vdd v_out c_wire} {
    dict with sizes {}

    # One of the two diodes sits below VDD/2, so the side current stays below the
    # larger of their currents there
    set half [expr {$vdd / 2.0}]
    set most [expr {max([dict get [by_vgs sg13_hv_nmos $corner $l_cross $half 0 $half] id_w],
            [dict get [by_vgs sg13_hv_pmos $corner $l_cross $half 0 $half] id_w]) * $w_cross}]
    set equation [list apply [list {sizes corner vdd v_out current} {
        dict get [latch_stack $sizes $corner $vdd $v_out $current] excess
    } [namespace current]] $sizes $corner $vdd $v_out]
    set current [solve latch_current $equation 0.01e-6 $most -tolerance 1e-10]
    set stack [latch_stack $sizes $corner $vdd $v_out $current]
    set v_q [dict get $stack v_q]
    set v_sg [dict get $stack v_sg]

    set n [by_vgs sg13_hv_nmos $corner $l_cross $v_q 0 $v_q]
    set p [by_vgs sg13_hv_pmos $corner $l_cross $v_sg [dict get $stack vsb] $v_sg]
    set gm_n [expr {[dict get $n gm_id] * $current}]
    set gm_p [expr {[dict get $p gm_id] * $current}]
    set gm [expr {$gm_n + $gm_p - ([dict get $n gds_id] + [dict get $p gds_id]) * $current}]

    set overlap_n [expr {[dict get $kit_caps sg13_hv_nmos overlap] * $w_cross}]
    set overlap_p [expr {[dict get $kit_caps sg13_hv_pmos overlap] * $w_cross}]
    set gate_n [expr {[dict get $n cgg_w] * $w_cross}]
    set gate_p [expr {[dict get $p cgg_w] * $w_cross}]
    set c_gates [expr {$gate_n + $gate_p}]
    set c_drains [expr {0.4 * ($gate_n - 2.0 * $overlap_n + $gate_p - 2.0 * $overlap_p)}]
    set c_miller [expr {3.0 * ($overlap_n + $overlap_p)}]
    set c_junctions [expr {[junction_cap [dict get $kit_caps sg13_hv_nmos] $w_cross $diffusion $v_q]
            + [junction_cap [dict get $kit_caps sg13_hv_pmos] $w_cross $diffusion [expr {$vdd - $v_q}]]
            + [junction_cap [dict get $kit_caps sg13_hv_nmos] $w_reset $diffusion $v_q]}]

    # The inverter's output sits near VDD, so its PMOS is in triode
    set c_inverter [expr {[dict get [by_vgs sg13_hv_nmos $corner $l_inverter_n $vdd 0 $v_q] cgg_w] * $w_inverter_n
            + [dict get [by_vgs sg13_hv_pmos $corner $l_inverter_p 0.1 0 [expr {$vdd - $v_q}]] cgg_w] * $w_inverter_p}]

    set c_q [expr {$c_gates + $c_drains + $c_miller + $c_junctions + $c_inverter + $c_wire}]
    dict create current $current v_q $v_q v_a [dict get $stack v_a] gm_n $gm_n gm_p $gm_p gm $gm \
            c_gates $c_gates c_drains $c_drains c_miller $c_miller c_junctions $c_junctions \
            c_inverter $c_inverter c_q $c_q tau [expr {$c_q / $gm}]
}

foreach corner $ci_corners {
    set table [table_corner $corner]
    set vdd [dict get $spec corners $corner vdd]
    set v_out [diode_vgs $table $l_load $w_load [expr {$tail_ratio * $bias_nominal / 2.0}]]
    set latch [latch_tau $latch_sizes $kit_caps $table $vdd $v_out $c_wire_q]
    dict set latches $corner $latch
    note [format "latch at %s: %.1f uA a side, q %.2f V, a %.2f V, gm %.0f + %.0f uS, C %.0f fF\
            (gates %.0f, drains %.0f, Miller %.0f, junctions %.1f, inverter %.1f), tau %.2f ns" \
            $corner [expr {[dict get $latch current] * 1e6}] [dict get $latch v_q] [dict get $latch v_a] \
            [expr {[dict get $latch gm_n] * 1e6}] [expr {[dict get $latch gm_p] * 1e6}] \
            [expr {[dict get $latch c_q] * 1e15}] [expr {[dict get $latch c_gates] * 1e15}] \
            [expr {[dict get $latch c_drains] * 1e15}] [expr {[dict get $latch c_miller] * 1e15}] \
            [expr {[dict get $latch c_junctions] * 1e15}] [expr {[dict get $latch c_inverter] * 1e15}] \
            [expr {[dict get $latch tau] * 1e9}]]
}

set phase 450e-9
set v_step 0.5e-3
set slow [dict get $latches ss_3v0_125c]
set start [expr {[dict get $gains ss_3v0_125c] * $v_step}]
set t_regen [regeneration [dict get $slow c_q] [dict get $slow gm] $start \
        [expr {[dict get $spec corners ss_3v0_125c vdd] / 2.0}]]
note [format "latch at ss_3v0_125c: %.1f ns from %.2f mV against %.0f ns" \
        [expr {$t_regen * 1e9}] [expr {$start * 1e3}] [expr {0.1 * $phase * 1e9}]]
if {$t_regen > 0.1 * $phase} {
    unmet gain [format "latch regeneration %.1f ns at ss_3v0_125c exceeds a tenth of the phase" [expr {$t_regen * 1e9}]]
}

device lfc_comparator MB sg13_hv_pmos {w 2 l 2 ng 1}
device lfc_comparator MT sg13_hv_pmos [list w [expr {2 * $tail_ratio}] l 2 ng 1]
foreach unit {M1A M1B M2A M2B} {
    device lfc_comparator $unit sg13_hv_pmos [list w $w_unit l $l_pair ng 1]
}
foreach load {ML1 ML2} {
    device lfc_comparator $load sg13_hv_nmos [list w $w_load l $l_load ng 1]
}
foreach {name model w} [list MEP1 pmos 2 MEP2 pmos 2 MEN1 nmos 1 MEN2 nmos 1 MRT pmos $w_tail_switch \
        MZA nmos $w_reset MZB nmos $w_reset MZQA nmos $w_reset MZQB nmos $w_reset \
        MO1P pmos $w_inverter_p MO1N nmos $w_inverter_n MO2P pmos 2 MO2N nmos 1 \
        MODP pmos $w_inverter_p MODN nmos $w_inverter_n] {
    device lfc_comparator $name sg13_hv_$model [dict merge [set ${model}_logic] [list w $w]]
}
foreach input {MRA MRB} {
    device lfc_comparator $input sg13_hv_pmos [list w $w_latch l $l_latch ng 1]
}
foreach {name model} {MCA pmos MCB pmos MXA nmos MXB nmos} {
    device lfc_comparator $name sg13_hv_$model [list w $w_cross l $l_cross ng 1]
}

# Clock generator
#
# Two NOR gates make PHI1 = NOR(clkb, d2) and PHI2 = NOR(CLK, d1), where d1 and d2 are
# the phases delayed through an rppd and a MIM. A phase falls at once with its clock
# input, and the other phase rises only when the delayed copy has decayed to the NOR's
# switching threshold, so both gaps are the same sequence in mirrored gates:
#
#   gap = (R + R_on) C_d ln(VDD / V_sw) + t_rise
#
# R_on is the NOR's NMOS that pulls the falling phase low, C_d the MIM plus the gates of
# the other NOR, V_sw the threshold of the delayed input with the clock input low, and
# t_rise the time for the gate to lift the phase's load to VDD/2 once the threshold is
# passed. rppd varies by 10 % and the MIM by 10 % over the passives' corners, against a
# factor of two or more for a gate delay, so the RC part carries the gap. The resistor
# is drawn at its least width.
set gap_min 20e-9
set gap_max 50e-9
# The aim at tt sits below the range's geometric centre (31.6 ns), because the estimate
# runs several percent short at the slow corner, where the gap is longest
set gap_aim 30e-9
set w_res 0.5
set side_delay 26.0
set nor_p {w 2 l 0.4 ng 1}
set nor_n {w 0.5 l 0.45 ng 1}
set rsh {typ 260.0 bcs 234.0 wcs 286.0}
set cap_scale {typ 1.0 bcs 0.9 wcs 1.1}

# Wiring on one phase
set c_phase_wire 20e-15

proc corner_passives {spec corner} {
    set entry [dict get $spec corners $corner]
    list [expr {[dict exists $entry res] ? [dict get $entry res] : "typ"}] \
            [expr {[dict exists $entry cap] ? [dict get $entry cap] : "typ"}]
}

# Switching threshold of a NOR input with the other input low: the NMOS against the two
# PMOS in series, the lower one with its source at x and its bulk at VDD
proc stack_current {table vdd nor_p v} {
    set l [dict get $nor_p l]
    set w [dict get $nor_p w]
    set out [expr {$vdd / 2.0}]
    set equation [list apply [list {table vdd l out v x} {
        set upper [by_vgs sg13_hv_pmos $table $l [expr {max($vdd - $x, 0.05)}] 0 $vdd]
        set lower [by_vgs sg13_hv_pmos $table $l [expr {max($x - $out, 0.05)}] [expr {$vdd - $x}] [expr {$x - $v}]]
        expr {[dict get $upper id_w] - [dict get $lower id_w]}
    } [namespace current]] $table $vdd $l $out $v]
    set x [solve stack_node $equation [expr {max($out + 0.05, $vdd - 1.5)}] [expr {$vdd - 0.05}] -tolerance 1e-5]
    set lower [by_vgs sg13_hv_pmos $table $l [expr {$x - $out}] [expr {$vdd - $x}] [expr {$x - $v}]]
    expr {[dict get $lower id_w] * $w}
}

proc nor_threshold {table vdd nor_p nor_n} {
    set equation [list apply [list {table vdd nor_p nor_n v} {
        set n [by_vgs sg13_hv_nmos $table [dict get $nor_n l] [expr {$vdd / 2.0}] 0 $v]
        expr {[dict get $n id_w] * [dict get $nor_n w] - [stack_current $table $vdd $nor_p $v]}
    } [namespace current]] $table $vdd $nor_p $nor_n]
    solve nor_threshold $equation 0.8 [expr {$vdd / 2.0}] -tolerance 1e-5
}

proc gap_estimate {spec corner l_res side nor_p nor_n c_phase_wire rsh cap_scale w_res} {
    set table [table_corner $corner]
    set vdd [dict get $spec corners $corner vdd]
    lassign [corner_passives $spec $corner] res cap
    set r [expr {[dict get $rsh $res] * $l_res / ($w_res + 0.006) + 70.0 / $w_res}]
    set nmos_on [by_vgs sg13_hv_nmos $table [dict get $nor_n l] 0.05 0 $vdd]
    set r_on [expr {0.05 / ([dict get $nmos_on id_w] * [dict get $nor_n w])}]
    set v_sw [nor_threshold $table $vdd $nor_p $nor_n]
    set gate_p [by_vgs sg13_hv_pmos $table [dict get $nor_p l] [expr {$vdd / 2.0}] 0 [expr {$vdd - $v_sw}]]
    set gate_n [by_vgs sg13_hv_nmos $table [dict get $nor_n l] [expr {$vdd / 2.0}] 0 $v_sw]
    set c_gates [expr {[dict get $gate_p cgg_w] * [dict get $nor_p w] + [dict get $gate_n cgg_w] * [dict get $nor_n w]}]
    set c_d [expr {[dict get $cap_scale $cap] * [mim_unit $side] + $c_gates}]
    set rc_part [expr {($r + $r_on) * $c_d * log($vdd / $v_sw)}]

    # Load of the phase: the comparator's MEP (2/0.4) and MEN (1/0.45), wiring, and the
    # gates of one NOR input, which the phase does not drive. The delay resistor's own
    # capacitance, of the same order, is left out.
    set enable_p [by_vgs sg13_hv_pmos $table 0.4 [expr {$vdd / 2.0}] 0 [expr {$vdd / 2.0}]]
    set enable_n [by_vgs sg13_hv_nmos $table 0.45 [expr {$vdd / 2.0}] 0 [expr {$vdd / 2.0}]]
    set c_phase [expr {[dict get $enable_p cgg_w] * (2.0 + [dict get $nor_p w])
            + [dict get $enable_n cgg_w] * (1.0 + [dict get $nor_n w]) + $c_phase_wire}]

    # Past the threshold the net current into the phase grows as G S t, with G the summed
    # transconductance of the NMOS and the stack and S the slope of the delayed input.
    # The phase also feeds its own delay resistor, about VDD/4 over R on the way to VDD/2,
    # so it reaches VDD/2 when G S t^2 / 2 - I_R t = C VDD/2
    set n_sw [by_vgs sg13_hv_nmos $table [dict get $nor_n l] [expr {$vdd / 2.0}] 0 $v_sw]
    set step 0.01
    set g_stack [expr {([stack_current $table $vdd $nor_p [expr {$v_sw - $step}]]
            - [stack_current $table $vdd $nor_p [expr {$v_sw + $step}]]) / (2.0 * $step)}]
    set g_sum [expr {[dict get $n_sw gm_id] * [dict get $n_sw id_w] * [dict get $nor_n w] + $g_stack}]
    set slope [expr {$v_sw / (($r + $r_on) * $c_d)}]
    set i_res [expr {$vdd / 4.0 / $r}]
    set rate [expr {$g_sum * $slope}]
    set t_rise [expr {($i_res + sqrt($i_res * $i_res + 2.0 * $rate * $c_phase * $vdd / 2.0)) / $rate}]
    dict create gap [expr {$rc_part + $t_rise}] r $r r_on $r_on c_d $c_d v_sw $v_sw t_rise $t_rise
}

# Resistor length for the aimed gap at tt, by bisection on the estimate
set gap_equation [list apply [list {spec nor_p nor_n c_phase_wire rsh cap_scale w_res side aim l_res} {
    expr {[dict get [gap_estimate $spec tt $l_res $side $nor_p $nor_n $c_phase_wire $rsh $cap_scale $w_res] gap] - $aim}
} [namespace current]] $spec $nor_p $nor_n $c_phase_wire $rsh $cap_scale $w_res $side_delay $gap_aim]
set l_res [solve gap_length $gap_equation 5.0 200.0 -tolerance 1e-3]
set l_res [expr {round($l_res * 2.0) / 2.0}]

foreach corner $ci_corners {
    set estimate [gap_estimate $spec $corner $l_res $side_delay $nor_p $nor_n $c_phase_wire $rsh $cap_scale $w_res]
    set gap [dict get $estimate gap]
    note [format "clock generator at %s: R %.1f kohm + %.1f kohm, C %.0f fF, threshold %.2f V, rise %.1f ns, gap %.1f ns" \
            $corner [expr {[dict get $estimate r] / 1e3}] [expr {[dict get $estimate r_on] / 1e3}] \
            [expr {[dict get $estimate c_d] * 1e15}] [dict get $estimate v_sw] [expr {[dict get $estimate t_rise] * 1e9}] \
            [expr {$gap * 1e9}]]

    # both gaps, after PHI1 and after PHI2, in the order that the bench prints them
    foreach edge {1 2} {
        predict gap $corner [expr {$gap * 1e9}] ns {0.8 1.25}
    }
    if {$gap < $gap_min || $gap > $gap_max} {
        unmet gap [format "gap %.1f ns at %s" [expr {$gap * 1e9}] $corner]
    }
}

device lfc_clockgen MIP sg13_hv_pmos {w 1 l 0.4 ng 1}
device lfc_clockgen MIN sg13_hv_nmos {w 0.5 l 0.45 ng 1}
foreach name {MA1 MA2 MB1 MB2} {
    device lfc_clockgen $name sg13_hv_pmos $nor_p
}
foreach name {MA3 MA4 MB3 MB4} {
    device lfc_clockgen $name sg13_hv_nmos $nor_n
}
foreach name {R1 R2} {
    device lfc_clockgen $name rppd [list w $w_res l $l_res]
}
foreach name {C1 C2} {
    device lfc_clockgen $name cap_cmim [list w $side_delay l $side_delay]
}

# Control: reset driver and divider
#
# TRIP drives RSTB through one inverter and RST through two. They close the switch and
# clock the divider, whose master and slave are clocked inverters. The master holds
# only while TRIP is high, one phase at most, so it needs no keeper. The slave holds
# for a whole conversion, up to 1 ms at 5 nA, and has a weak keeper. Driving the
# clocked devices from the two inverters, not from TRIP itself, keeps the overlap of
# master and slave to one inverter delay when TRIP has a slow edge.
#
# Each inverter's delay to VDD/2 is its load times VDD/2 over the saturation current
# of the device that pulls. The switch is closed once RST has risen, two delays after
# TRIP, which must stay within 20 ns at the slow corner.
set reset_limit 20e-9
set driver_p {w 2 l 0.4 ng 1}
set driver_n {w 1 l 0.45 ng 1}
set logic_p {w 1 l 0.4 ng 1}
set logic_n {w 0.5 l 0.45 ng 1}
set keeper_p {w 0.5 l 3 ng 1}
set keeper_n {w 0.5 l 3 ng 1}
set c_control_wire 10e-15

proc gate_cap {table vdd model params} {
    expr {[dict get [by_vgs $model $table [dict get $params l] [expr {$vdd / 2.0}] 0 [expr {$vdd / 2.0}]] cgg_w]
            * [dict get $params w]}
}

proc pull_current {table vdd model params} {
    expr {[dict get [by_vgs $model $table [dict get $params l] [expr {$vdd / 2.0}] 0 $vdd] id_w] * [dict get $params w]}
}

set switch_n [dict get [get sizes] lfc_integrator MN]
set switch_p [dict get [get sizes] lfc_integrator MP]
set reset_delays {}
foreach corner $ci_corners {
    set table [table_corner $corner]
    set vdd [dict get $spec corners $corner vdd]

    # RSTB drives the switch's PMOS, the RST inverter and one clocked device of each latch
    set c_rstb [expr {[gate_cap $table $vdd sg13_hv_pmos $switch_p] + [gate_cap $table $vdd sg13_hv_pmos $driver_p]
            + [gate_cap $table $vdd sg13_hv_nmos $driver_n] + [gate_cap $table $vdd sg13_hv_nmos $logic_n]
            + [gate_cap $table $vdd sg13_hv_pmos $logic_p] + $c_control_wire}]
    set c_rst [expr {[gate_cap $table $vdd sg13_hv_nmos $switch_n] + [gate_cap $table $vdd sg13_hv_pmos $logic_p]
            + [gate_cap $table $vdd sg13_hv_nmos $logic_n] + $c_control_wire}]
    set t_rstb [expr {$c_rstb * $vdd / 2.0 / [pull_current $table $vdd sg13_hv_nmos $driver_n]}]
    set t_rst [expr {$c_rst * $vdd / 2.0 / [pull_current $table $vdd sg13_hv_pmos $driver_p]}]
    set delay [expr {$t_rstb + $t_rst}]
    dict set reset_delays $corner $delay
    note [format "reset driver at %s: RSTB %.2f ns (%.0f fF), RST %.2f ns (%.0f fF), switch closed %.2f ns after TRIP" \
            $corner [expr {$t_rstb * 1e9}] [expr {$c_rstb * 1e15}] [expr {$t_rst * 1e9}] [expr {$c_rst * 1e15}] \
            [expr {$delay * 1e9}]]
}
lassign [worst $reset_delays max] corner delay
if {$delay > $reset_limit} {
    unmet resets [format "the switch closes %.1f ns after TRIP at %s, against 20 ns" [expr {$delay * 1e9}] $corner]
}

# One RST pulse and one toggle of OUT per conversion, at each current and corner of the
# row, as long as TRIP returns to zero in every gap and the divider does not race. The
# bench prints whichever count lies farther from one.
set resets_row [dict get $spec rows resets]
foreach corner $ci_corners {
    foreach current [dict get $resets_row at iph] {
        predict resets "$corner iph=$current" 1.0 {per conversion} {0.9 1.1}
    }
}

foreach {name params} [list MD1P $driver_p MD1N $driver_n MD2P $driver_p MD2N $driver_n] {
    device lfc_control $name sg13_hv_[expr {[string index $name end] eq "P" ? "pmos" : "nmos"}] $params
}
foreach name {MM1 MM2 MS1 MS2 MOP} {
    device lfc_control $name sg13_hv_pmos $logic_p
}
foreach name {MM3 MM4 MS3 MS4 MON} {
    device lfc_control $name sg13_hv_nmos $logic_n
}
device lfc_control MKP sg13_hv_pmos $keeper_p
device lfc_control MKN sg13_hv_nmos $keeper_n

# About 97 fF of MIM on the master's and slave's nodes. With only their few fF, the
# converter's transient accepted steps in which the divider's loop jumped to its other
# state as TRIP rose, and OUT toggled twice in some conversions.
foreach cap {CM CS} {
    device lfc_control $cap cap_cmim {w 8 l 8}
}
