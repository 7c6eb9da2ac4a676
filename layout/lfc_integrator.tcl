# lfc_integrator: 2 pF MIM on NODE, complementary reset switch, p+ guard ring

random seed 1
drc off
source layout/common.tcl
set devices [sizes_of lfc_integrator]
file delete -force build/layout/lfc_integrator
file mkdir build/layout/lfc_integrator build/gds
cd build/layout/lfc_integrator
load lfc_integrator -silent
snap internal

# MIM units stacked in one column, top plates strapped on TopMetal1
set units [lsort [dict keys [dict filter $devices script {name params} {
    expr {[dict get $params model] eq "cap_cmim"}
}]]]
set unit [dict get $devices [lindex $units 0]]
set mim [place sg13g2::cap_cmim mim 0 0 [list w [dict get $unit w] l [dict get $unit l] \
        nx 1 ny [llength $units]]]
lassign $mim mx0 my0 mx1 my1
set yc [expr {($my0 + $my1) / 2.0}]

# reset switch above the MIM's east corner, NMOS below PMOS, drains west
set nmos [dict get $devices MN]
set pmos [dict get $devices MP]
set mcx [expr {($mx0 + $mx1) / 2.0}]
set xs [expr {$mx1 + 6.0}]
set ynode [expr {$my1 + 2.1}]
lassign [place sg13g2::sg13_hv_nmos mn $xs [expr {$ynode - 2.2}] [list w [dict get $nmos w] \
        l [dict get $nmos l] nf [dict get $nmos ng] guard 0]] nx0 ny0 nx1 ny1
lassign [place sg13g2::sg13_hv_pmos mp $xs [expr {$ynode + 4.2}] [list w [dict get $pmos w] \
        l [dict get $pmos l] nf [dict get $pmos ng] guard 1]] px0 py0 px1 py1
set ncx [expr {($nx0 + $nx1) / 2.0}]
set ncy [expr {($ny0 + $ny1) / 2.0}]
set pcx [expr {($px0 + $px1) / 2.0}]
set pcy [expr {($py0 + $py1) / 2.0}]
set ndrain [expr {$ncx - [dict get $nmos l] / 2.0 - 0.19}]
set nsource [expr {$ncx + [dict get $nmos l] / 2.0 + 0.19}]
set pdrain [expr {$pcx - [dict get $pmos l] / 2.0 - 0.19}]
set psource [expr {$pcx + [dict get $pmos l] / 2.0 + 0.19}]
set ngate [expr {$ncy - [dict get $nmos w] / 2.0 - 0.22}]
set pgate [expr {$pcy + [dict get $pmos w] / 2.0 + 0.22}]

# spare gate pads grown to the Metal2 minimum area
set nspare [expr {$ncy + [dict get $nmos w] / 2.0 + 0.075}]
set pspare [expr {$pcy - [dict get $pmos w] / 2.0 - 0.075}]
rect metal2 [expr {$ncx - 0.13}] $nspare [expr {$ncx + 0.13}] [expr {$nspare + 0.6}]
rect metal2 [expr {$pcx - 0.13}] [expr {$pspare - 0.6}] [expr {$pcx + 0.13}] $pspare

# guard ring
set rx0 [expr {$mx0 - 4.0}]
set ry0 [expr {$my0 - 2.0}]
set rx1 [expr {$px1 + 3.0}]
set ry1 [expr {$py1 + 2.0}]
tap_ring $rx0 $ry0 $rx1 $ry1

# NODE: TopMetal1 off the top strap, stack down to Metal2
rect metal6 [expr {$mcx - 0.82}] [expr {$my1 - 0.5}] [expr {$mcx + 0.82}] [expr {$my1 + 3.5}]
rect metal5 [expr {$mcx - 1.2}] [expr {$my1 + 1.0}] [expr {$mcx + 1.2}] [expr {$my1 + 3.4}]
via_stack [expr {$mcx - 0.5}] [expr {$ynode - 0.5}] [expr {$mcx + 0.5}] [expr {$ynode + 0.5}] 2 6

# drain and source trunks clear the gate pads between the devices
set trunk1 [expr {max($ndrain, $pdrain) - 0.06}]
set trunk0 [expr {$trunk1 - 0.4}]
rect metal2 $trunk0 $ncy $trunk1 $pcy
rect metal2 [expr {$mcx - 0.5}] [expr {$ynode - 0.3}] $trunk1 [expr {$ynode + 0.3}]
set vr0 [expr {min($nsource, $psource) + 0.06}]
set vr1 [expr {$vr0 + 0.4}]
rect metal2 $vr0 $ncy $vr1 $pcy
rect metal2 $vr0 [expr {$ynode - 0.3}] [expr {$rx1 + 1.5}] [expr {$ynode + 0.3}]
port_label VRESET metal2 [expr {$rx1 + 1.0}] [expr {$ynode - 0.3}] [expr {$rx1 + 1.5}] [expr {$ynode + 0.3}]
port_label NODE metal2 [expr {$mcx + 1.5}] [expr {$ynode - 0.3}] [expr {$mcx + 2.0}] [expr {$ynode + 0.3}]

# RST from the NMOS bottom gate pad, south and out past the ring
set rst_y [expr {$ry0 - 1.5}]
rect metal2 [expr {$ncx - 0.13}] [expr {$ngate}] [expr {$ncx + 0.13}] [expr {$ngate - 1.0}]
rect metal2 [expr {$ncx - 0.13}] [expr {$ngate - 1.0}] [expr {$rx1 + 1.5}] [expr {$ngate - 1.4}]
port_label RST metal2 [expr {$rx1 + 1.0}] [expr {$ngate - 1.4}] [expr {$rx1 + 1.5}] [expr {$ngate - 1.0}] input

# RSTB from the PMOS top gate pad, north through the ring
rect metal2 [expr {$pcx - 0.13}] [expr {$pgate}] [expr {$pcx + 0.13}] [expr {$ry1 + 1.5}]
port_label RSTB metal2 [expr {$pcx - 0.13}] [expr {$ry1 + 1.0}] [expr {$pcx + 0.13}] [expr {$ry1 + 1.5}] input

# VDD from the PMOS n-well ring, east through the guard ring
set wx [expr {$px1 - 0.69}]
rect metal1 [expr {$wx - 0.2}] [expr {$pcy - 0.5}] [expr {$wx + 1.2}] [expr {$pcy + 0.5}]
via_stack [expr {$wx + 0.4}] [expr {$pcy - 0.3}] [expr {$wx + 1.0}] [expr {$pcy + 0.3}] 1 2
rect metal2 [expr {$wx + 0.4}] [expr {$pcy - 0.3}] [expr {$rx1 + 1.5}] [expr {$pcy + 0.3}]
port_label VDD metal2 [expr {$rx1 + 1.0}] [expr {$pcy - 0.3}] [expr {$rx1 + 1.5}] [expr {$pcy + 0.3}]

# VSS: MIM bottom plate down to the west side of the ring
set bx0 [expr {$rx0 - 0.2}]
set bx1 [expr {$mx0 + 0.5}]
rect metal5 $bx0 [expr {$yc - 2.0}] $bx1 [expr {$yc + 2.0}]
rect metal1 $bx0 [expr {$yc - 2.0}] [expr {$rx0 + 1.4}] [expr {$yc + 2.0}]
via_stack [expr {$bx0 + 0.3}] [expr {$yc - 1.6}] [expr {$rx0 + 1.1}] [expr {$yc + 1.6}] 1 5
port_label VSS metal1 $rx0 $ry0 [expr {$rx0 + 0.6}] [expr {$ry0 + 0.6}]

select top cell
writeall force
cd ../../..
gds write build/gds/lfc_integrator.gds
quit -noprompt
