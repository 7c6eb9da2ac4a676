package require tcltest
namespace import ::tcltest::*
source tool/lookup.tcl

set tables build/tables
set scratch build/tests/lookup_ngspice
file mkdir $scratch
::lofty::lookup::tables $tables

# Bias points: corner, device, L (um), VDS and VSB (magnitudes, V), gm/ID (/V)
set points {
    tt_27  sg13_hv_nmos 0.7 1.2 0.3 10
    tt_27  sg13_hv_pmos 0.7 2.9 1.0 10
    ss_125 sg13_hv_nmos 1.2 0.8 0.7 10
    ss_125 sg13_hv_pmos 1.2 1.2 0.3 10
    ff_m40 sg13_hv_nmos 2.5 2.0 1.2 10
    ff_m40 sg13_hv_pmos 4   0.8 0.7 10
}

proc need_tables {corner} {
    set path $::tables/$corner.tsv
    if {![file readable $path]} {
        error "$path is missing: build the tables with 'bin/lofty-pulse tables' first"
    }
}

# Operating point of one device at VGS, straight from ngspice
proc direct {corner device l vds vsb vgs} {
    if {[auto_execok ngspice] eq ""} {error "ngspice is not on the PATH"}
    if {![info exists ::env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    regexp {^(tt|ss|ff)_(m?)([0-9]+)$} $corner -> process minus degrees
    set temp [expr {$minus eq "m" ? -$degrees : $degrees}]

    # The PMOS is biased with every voltage mirrored
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    set inner n.x1.n$device
    set folder [file normalize $::scratch/${corner}_$device]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder/.spiceinit
    set vectors {}
    foreach param {ids gm gds cgg cgsol cgdol} {lappend vectors "@$inner\[$param\]"}
    set deck [join [list \
        "* lookup_ngspice.test: $device at $corner" \
        ".lib cornerMOShv.lib mos_$process" \
        ".temp $temp" \
        "x1 drain gate 0 bulk $device w=10u l=${l}u ng=1" \
        "vdrain drain 0 [format %.9g [expr {$sign * $vds}]]" \
        "vgate gate 0 [format %.9g [expr {$sign * $vgs}]]" \
        "vbulk bulk 0 [format %.9g [expr {-$sign * $vsb}]]" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "print [join $vectors]" \
        ".endc" \
        ".end"] \n]
    set stream [open $folder/deck.sp w]
    puts $stream $deck
    close $stream

    set saved [pwd]
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) ihp-sg13g2
    cd $folder
    try {
        set failed [catch {exec ngspice -b deck.sp 2>@1} output]
    } finally {
        cd $saved
        if {$pdk eq ""} {unset ::env(PDK)} else {set ::env(PDK) $pdk}
    }
    set stream [open $folder/run.log w]
    puts $stream $output
    close $stream
    if {$failed} {error "ngspice failed in $folder: [lindex [split $output \n] end]"}

    set values {}
    foreach param {ids gm gds cgg cgsol cgdol} {
        set pattern "@[string map {. \\.} $inner]\\\[$param\\\] = (\\S+)"
        if {![regexp -line $pattern $output -> value] || ![string is double -strict $value]} {
            error "no $param in $folder/run.log"
        }
        dict set values $param $value
    }
    dict with values {
        set gate [expr {$cgg + $cgsol + $cgdol}]
        return [dict create id_w [expr {$ids / 10.0}] gm_id [expr {$gm / $ids}] gds_id [expr {$gds / $ids}] \
            ft [expr {$gm / (2 * acos(-1) * $gate)}]]
    }
}

# Lookup and simulation of one point, run once for its three tests
proc compared {corner device l vds vsb gm_id} {
    set key [list $corner $device]
    if {![info exists ::compared($key)]} {
        need_tables $corner
        set found [::lofty::lookup::at $device $corner $l $vds $vsb $gm_id]
        set ::compared($key) [list $found [direct $corner $device $l $vds $vsb [dict get $found vgs]]]
    }
    return $::compared($key)
}

# Error of the lookup against ngspice in percent, empty when within 2 %
proc off {corner device l vds vsb gm_id quantity} {
    lassign [compared $corner $device $l $vds $vsb $gm_id] found simulated
    set want [dict get $simulated $quantity]
    set got [dict get $found $quantity]
    set error [expr {100.0 * ($got / $want - 1)}]
    if {abs($error) <= 2.0} {return ""}
    format "%s off by %+.2f %% (lookup %.5g, ngspice %.5g at VGS %.4f V)" \
        $quantity $error $got $want [dict get $found vgs]
}

set number 0
foreach {corner device l vds vsb gm_id} $points {
    foreach quantity {gm_id gds_id ft} {
        test lookup_ngspice-[incr number] \
            "$device at $corner, L $l um, VDS $vds V, VSB $vsb V, gm/ID $gm_id: $quantity within 2 %" \
            -body [list off $corner $device $l $vds $vsb $gm_id $quantity] -result {}
    }
}

# Triode current between the VDS points 0.05, 0.1 and 0.2 V, where the reset switch sits
proc triode_off {l vds vgs} {
    need_tables tt_27
    set got [dict get [::lofty::lookup::by_vgs sg13_hv_nmos tt_27 $l $vds 0 $vgs] id_w]
    set want [dict get [direct tt_27 sg13_hv_nmos $l $vds 0 $vgs] id_w]
    set error [expr {100.0 * ($got / $want - 1)}]
    if {abs($error) <= 2.0} {return ""}
    format "id_w off by %+.2f %% (lookup %.5g, ngspice %.5g A/um)" $error $got $want
}

foreach {l vds vgs} {
    1    0.1   0.8
    1    0.075 0.8
    1    0.15  0.8
    1    0.15  0.9
    0.45 0.075 1.0
    0.45 0.15  0.6
} {
    test lookup_ngspice-[incr number] \
        "sg13_hv_nmos at tt_27, L $l um, VDS $vds V, VSB 0 V, VGS $vgs V: id_w within 2 %" \
        -body [list triode_off $l $vds $vgs] -result {}
}

# The vth column against a hand reading of the same sweep by the maximum-gm method:
# the tangent at the largest gm meets zero current at VGS - ID/gm, less VDS/2
proc extrapolated {corner device l} {
    need_tables $corner
    set table [::lofty::lookup::load $corner]
    set rows [dict get $table sweeps [list $device [expr {double($l)}] 0.05 0.0] rows]
    set best 0.0
    foreach row $rows {
        lassign $row vgs id_w gm_id
        set gm [expr {$gm_id * $id_w}]
        if {$gm > $best} {
            set best $gm
            set peak $row
        }
    }
    lassign $peak vgs id_w gm_id gds_id ft vth
    list [expr {$vgs - $id_w / $best - 0.025}] $vth
}

foreach {device l hand below} {
    sg13_hv_nmos 0.45 0.690 0.053
    sg13_hv_nmos 10   0.683 0.120
} {
    test lookup_ngspice-[incr number] \
        "$device $l um at tt_27, VDS 0.05 V: maximum-gm threshold $hand V, vth $below V below it" -body {
        lassign [extrapolated tt_27 $device $l] threshold vth
        list [expr {abs($threshold - $hand) < 0.003}] [expr {abs($threshold - $vth - $below) < 0.003}]
    } -result {1 1}
}

cleanupTests
