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
#   sigma of a pair = sqrt(2) A / sqrt(W L)
#
# The cross-coupled pairs count fully at the latch input, which is pessimistic
# by roughly the ratio of their gm to the input pair's.
#
# with A the matching constant that lofty-pulse matching measured at each corner.
set i_bias 1e-6
set i_side 1e-6
set l_pair 1.25
set w_load 0.5
set l_load 10.0
set w_latch 4.0
set l_latch 1.0
set w_cross 2.0
set l_cross 1.0
set three_sigma_target 12.0

proc sigma_pair {constant w l} {
    expr {sqrt(2.0) * $constant / sqrt($w * $l)}
}

# Pair area for the target with the worst PMOS constant and G of about 2.5
set constants_p {}
foreach corner $ci_corners {
    dict set constants_p $corner [matching sg13_hv_pmos [table_corner $corner]]
}
lassign [worst $constants_p max] corner_p a_pmos
set sigma_allowed [expr {$three_sigma_target / 3.0}]
set w_side [expr {ceil(2.0 * pow($a_pmos / ($sigma_allowed * 0.9), 2) / $l_pair * 2.0) / 2.0}]
set w_unit [expr {$w_side / 2.0}]
note [format "comparator: A %.2f mV um (PMOS, %s), input pair %.1f/%.2f um a side in two units" \
        $a_pmos $corner_p $w_side $l_pair]

# VGS of a device that carries CURRENT at the given bias, by bisection on the tables
proc vgs_for {device corner l vds vsb w current} {
    set equation [list apply [list {device corner l vds vsb w current vgs} {
        expr {[dict get [by_vgs $device $corner $l $vds $vsb $vgs] id_w] * $w - $current}
    } [namespace current]] $device $corner $l $vds $vsb $w $current]
    solve vgs_$device $equation 0.05 2.5 -tolerance 1e-5
}

foreach corner $ci_corners {
    set table [table_corner $corner]
    set vgs_n [vgs_for sg13_hv_nmos $table $l_load 1.0 0 $w_load $i_side]
    set load [by_vgs sg13_hv_nmos $table $l_load 1.0 0 $vgs_n]
    set vgs_p [vgs_for sg13_hv_pmos $table $l_pair 1.0 0 $w_side $i_side]
    set pair [by_vgs sg13_hv_pmos $table $l_pair 1.0 0 $vgs_p]
    set gain [expr {[dict get $pair gm_id] / [dict get $load gm_id]}]
    set a_p [matching sg13_hv_pmos $table]
    set a_n [matching sg13_hv_nmos $table]
    set latch [expr {pow([sigma_pair $a_p $w_latch $l_latch], 2) + pow([sigma_pair $a_p $w_cross $l_cross], 2)
            + pow([sigma_pair $a_n $w_cross $l_cross], 2)}]
    set sigma [expr {sqrt(pow([sigma_pair $a_p $w_side $l_pair], 2)
            + (pow([sigma_pair $a_n $w_load $l_load], 2) + $latch) / pow($gain, 2))}]
    dict set gains $corner $gain
    set tail [expr {$vthresh + $vgs_p}]
    note [format "comparator at %s: G %.2f, tail %.2f V, outputs %.2f V, sigma %.2f mV" \
            $corner $gain $tail $vgs_n $sigma]
    set point "$corner, 3sigma of [dict get $spec rows offset samples] samples"
    predict offset $point [expr {-3.0 * $sigma}] mV {0.66 1.3}
    predict offset $point [expr {3.0 * $sigma}] mV {0.66 1.3}
    if {3.0 * $sigma > [dict get $spec rows offset max]} {
        unmet offset [format "3 sigma of %.1f mV at %s" [expr {3.0 * $sigma}] $corner]
    }
}

# Latch regeneration at the slow corner
#
# At the metastable point both latch outputs sit at VDD/2, and the NMOS cross pair
# alone is counted. The capacitance to resolve is one output's MIM, twice the MIM
# across the outputs, and the wiring (the extracted cell has about 48 fF to other
# nets and 27 fF between qa and qb on each output). The latch starts from the
# preamplifier's output for a 0.5 mV input, one step of the offset ramp, and must
# reach VDD/2 within a tenth of the 450 ns phase, so that RST keeps most of its phase:
#
#   t = (C_q + 2 C_qq + C_wire + 2 C_cross) / gm_x * ln((VDD / 2) / (G v_in))
set phase 450e-9
set v_step 0.5e-3
set c_unit [expr {1.5e-15 * 64.0 + 0.04e-15 * 32.0}]
set c_latch [expr {3.0 * $c_unit + 48e-15 + 2.0 * 27e-15}]
set vdd_slow 3.0
set cross [by_vgs sg13_hv_nmos [table_corner ss_3v0_125c] $l_cross [expr {$vdd_slow / 2.0}] 0 [expr {$vdd_slow / 2.0}]]
set gm_cross [expr {[dict get $cross gm_id] * [dict get $cross id_w] * $w_cross}]
set start [expr {[dict get $gains ss_3v0_125c] * $v_step}]
set t_regen [regeneration $c_latch $gm_cross $start [expr {$vdd_slow / 2.0}]]
note [format "latch at ss_3v0_125c: %.0f fF, gm %.0f uS, tau %.2f ns, %.1f ns from %.2f mV against %.0f ns" \
        [expr {$c_latch * 1e15}] [expr {$gm_cross * 1e6}] [expr {$c_latch / $gm_cross * 1e9}] [expr {$t_regen * 1e9}] \
        [expr {$start * 1e3}] [expr {0.1 * $phase * 1e9}]]
if {$t_regen > 0.1 * $phase} {
    unmet gain [format "latch regeneration %.1f ns at ss_3v0_125c exceeds a tenth of the phase" [expr {$t_regen * 1e9}]]
}

set pmos_logic {l 0.4 ng 1}
set nmos_logic {l 0.45 ng 1}
device lfc_comparator MB sg13_hv_pmos {w 2 l 2 ng 1}
device lfc_comparator MT sg13_hv_pmos {w 4 l 2 ng 1}
foreach unit {M1A M1B M2A M2B} {
    device lfc_comparator $unit sg13_hv_pmos [list w $w_unit l $l_pair ng 1]
}
foreach load {ML1 ML2} {
    device lfc_comparator $load sg13_hv_nmos [list w $w_load l $l_load ng 1]
}
foreach {name model w} {MEP1 pmos 2 MEP2 pmos 2 MEN1 nmos 1 MEN2 nmos 1 MRT pmos 4
        MZA nmos 0.5 MZB nmos 0.5 MZQA nmos 0.5 MZQB nmos 0.5 MZS nmos 0.5
        MO1P pmos 1 MO1N nmos 0.5 MO2P pmos 2 MO2N nmos 1 MODP pmos 1 MODN nmos 0.5} {
    device lfc_comparator $name sg13_hv_$model [dict merge [set ${model}_logic] [list w $w]]
}
foreach input {MRA MRB} {
    device lfc_comparator $input sg13_hv_pmos [list w $w_latch l $l_latch ng 1]
}
foreach {name model} {MCA pmos MCB pmos MXA nmos MXB nmos} {
    device lfc_comparator $name sg13_hv_$model [list w $w_cross l $l_cross ng 1]
}

# About 97 fF of MIM on every switching net slows the latch to a few ns. The kit's
# PSP model has no voltage limiting, and without them Newton diverges on the enable
# edges and large time steps hold the latch metastable.
foreach cap {CNOR CLB CS CA CB CQA CQB CTB CDA CTR CAB CQQ} {
    device lfc_comparator $cap cap_cmim {w 8 l 8}
}
