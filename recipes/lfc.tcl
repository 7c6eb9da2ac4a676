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
