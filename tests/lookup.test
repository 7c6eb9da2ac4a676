package require tcltest
namespace import ::tcltest::*
source tool/lookup.tcl

set small tests/cases/tables
set scratch build/tests/lookup
file mkdir $scratch
set names {vgs id_w gm_id gds_id ft vth cgg_w}
set columns {device l vds vsb vgs id_w gm_id gds_id ft vth cgg_w}

# Helpers

proc read_lines {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    split [string trimright $text \n] \n
}

proc write_lines {path lines} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
}

# Values of one stored row of the small table, found by their numbers
proc stored {corner device l vds vsb vgs} {
    foreach line [read_lines $::small/$corner.tsv] {
        set fields [split $line \t]
        if {[lindex $fields 0] ne $device} continue
        lassign $fields - fl fvds fvsb fvgs
        if {$fl == $l && $fvds == $vds && $fvsb == $vsb && abs($fvgs - $vgs) < 1e-9} {
            return [dict create {*}[concat {*}[lmap name $::columns field $fields {list $name $field}]]]
        }
    }
    error "no stored row $device $l $vds $vsb $vgs"
}

# One VGS sweep of the small table as a list of dicts
proc stored_sweep {corner device l vds vsb} {
    set rows {}
    foreach line [read_lines $::small/$corner.tsv] {
        set fields [split $line \t]
        if {[lindex $fields 0] ne $device} continue
        lassign $fields - fl fvds fvsb
        if {$fl == $l && $fvds == $vds && $fvsb == $vsb} {
            lappend rows [dict create {*}[concat {*}[lmap name $::columns field $fields {list $name $field}]]]
        }
    }
    lsort -real -command {apply {{a b} {expr {[dict get $a vgs] < [dict get $b vgs] ? -1 : 1}}}} $rows
}

# Weighted sum of stored rows: {weight row weight row ...}
proc mix {pairs} {
    set result {}
    foreach name $::names {
        set sum 0.0
        foreach {weight row} $pairs {set sum [expr {$sum + $weight * [dict get $row $name]}]}
        dict set result $name $sum
    }
    return $result
}

# Names whose values differ by more than 1e-9 relative, empty when all agree
proc differ {got want} {
    set bad {}
    foreach name $::names {
        set a [dict get $got $name]
        set b [dict get $want $name]
        if {abs($a - $b) > 1e-9 * max(abs($a), abs($b)) + 1e-30} {lappend bad "$name $a != $b"}
    }
    return $bad
}

# Small table copy with one line changed, under build/tests/lookup/NAME/tt_27.tsv
proc broken {name number replacement} {
    set lines [read_lines $::small/tt_27.tsv]
    if {$replacement eq "-"} {
        set lines [lreplace $lines $number-1 $number-1]
    } else {
        lset lines $number-1 $replacement
    }
    write_lines $::scratch/$name/tt_27.tsv $lines
    return $::scratch/$name
}

# Synthetic table: every sweep holds VGS 0 to 0.4 with the gm/ID values given, under
# the header that the builder would write for its grid
proc synthetic {name corner sweeps} {
    lassign [split $corner _] process temp
    set rows {}
    set grids {}
    foreach {key gm} $sweeps {
        lassign $key device l vds vsb
        foreach item {l vds vsb} {
            set list [expr {[dict exists $grids $device $item] ? [dict get $grids $device $item] : {}}]
            if {[set $item] ni $list} {dict set grids $device $item [lappend list [set $item]]}
        }
        foreach vgs {0 0.1 0.2 0.3 0.4} value $gm {
            lappend rows [join [list {*}$key $vgs [expr {1e-6 * ($vgs + 0.1)}] $value 0.1 1e9 0.5 \
                [expr {1e-15 * (1 + $vgs)}]] \t]
        }
    }
    set label [dict get [::lofty::tables::kit] label]
    set header [::lofty::tables::header $process [string map {m -} $temp] $label {0 0.4 0.1} $grids $rows]
    write_lines $::scratch/$name/$corner.tsv [concat $header $rows]
    return $::scratch/$name
}

# Peaks rise with VDS and fall with VSB, the lowest values rise with L and fall with VDS
set grid {}
foreach l {1 2} {
    foreach vds {0.5 1.5} {
        foreach vsb {0 1} {
            set peak [expr {20 + ($vds > 1 ? 4 : 0) - ($vsb > 0 ? 2 : 0)}]
            set lowest [expr {4 + ($l > 1 ? 1 : 0) - ($vds > 1 ? 0.5 : 0)}]
            lappend grid [list sg13_hv_nmos $l $vds $vsb] [list 10 $peak 16 8 $lowest]
        }
    }
}
lappend grid {later_peak 1 0.5 0} {10 20 16 22 4} {earlier_peak 1 0.5 0} {10 22 16 20 4} \
    {equal_peaks 1 0.5 0} {10 20 16 20 4} {below_limit 1 0.5 0} {38.6 20 16 8 4} \
    {above_limit 1 0.5 0} {38.7 20 16 8 4} {sign_change 1 0.5 0} {30 -3 20 16 8}
set synthetic [synthetic synthetic tt_27 $grid]

proc at {args} {::lofty::lookup::at {*}$args}
proc vgs_at {args} {format %.6f [dict get [::lofty::lookup::at {*}$args] vgs]}

# Inversion along one sweep (synthetic table)

test lookup-1 {gm/ID between two stored points, nearer the upper VGS} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    vgs_at sg13_hv_nmos tt_27 1 0.5 0 10
} -result 0.275000

test lookup-2 {gm/ID between two stored points, nearer the lower VGS} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    vgs_at sg13_hv_nmos tt_27 1 0.5 0 14
} -result 0.225000

test lookup-3 {the other columns follow the same fraction} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    set found [at sg13_hv_nmos tt_27 1 0.5 0 10]
    list [format %.4e [dict get $found id_w]] [format %.4e [dict get $found cgg_w]] [dict get $found gm_id]
} -result {3.7500e-07 1.2750e-15 10.0}

test lookup-4 {the rising side below the peak is never used} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    vgs_at sg13_hv_nmos tt_27 1 0.5 0 15
} -result 0.212500

test lookup-5 {gm/ID at the peak returns the peak} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    vgs_at sg13_hv_nmos tt_27 1 0.5 0 20
} -result 0.100000

test lookup-6 {gm/ID just above the peak fails with the range} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    at sg13_hv_nmos tt_27 1 0.5 0 20.001
} -returnCodes error -result {gm/ID 20.001 /V is outside the range 4 to 20 /V above the peak (sg13_hv_nmos, tt_27, L 1 um, VDS 0.5 V, VSB 0 V)}

test lookup-7 {gm/ID at the lowest point of the branch returns it} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    vgs_at sg13_hv_nmos tt_27 1 0.5 0 4
} -result 0.400000

test lookup-8 {gm/ID just below the lowest point fails} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    at sg13_hv_nmos tt_27 1 0.5 0 3.999
} -returnCodes error -match glob -result {gm/ID 3.999 /V is outside the range 4 to 20 /V*}

test lookup-9 {a higher second maximum is the peak} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    vgs_at later_peak tt_27 1 0.5 0 18
} -result 0.322222

test lookup-10 {a higher first maximum is the peak and its first crossing is taken} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    vgs_at earlier_peak tt_27 1 0.5 0 18
} -result 0.166667

test lookup-11 {equal maxima take the lower VGS} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    vgs_at equal_peaks tt_27 1 0.5 0 18
} -result 0.150000

# q/kT at 27 C is 38.66 /V
test lookup-12 {a gm/ID just below q/kT can be the peak} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    vgs_at below_limit tt_27 1 0.5 0 30
} -result 0.046237

test lookup-13 {a gm/ID just above q/kT is leakage and never the peak} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    at above_limit tt_27 1 0.5 0 30
} -returnCodes error -match glob -result {gm/ID 30 /V is outside the range 4 to 20 /V above the peak*}

test lookup-14 {the peak is sought above a gm/ID that is not positive} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    list [vgs_at sign_change tt_27 1 0.5 0 18] [catch {at sign_change tt_27 1 0.5 0 25}]
} -result {0.250000 1}

test lookup-15 {a sweep that is leakage throughout fails} -setup {
    ::lofty::lookup::tables [synthetic leakage tt_27 {{sg13_hv_nmos 1 0.5 0} {60 50 45 41 39}}]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/leakage/tt_27.tsv: no VGS point with gm/ID below q/kT at 1.0 0.5 0.0 of sg13_hv_nmos}

# Range over neighbouring sweeps (synthetic table)

test lookup-16 {between two VDS the lower of the peaks bounds gm/ID} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    list [vgs_at sg13_hv_nmos tt_27 1 1.0 0 20] \
        [catch {at sg13_hv_nmos tt_27 1 1.0 0 20.01} message] $message
} -result {0.125000 1 {gm/ID 20.01 /V is outside the range 4 to 20 /V above the peak (sg13_hv_nmos, tt_27, L 1 um, VDS 1.0 V, VSB 0 V)}}

test lookup-17 {between two VSB the lower of the peaks bounds gm/ID} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    catch {at sg13_hv_nmos tt_27 1 0.5 0.5 18.01} message
    list [vgs_at sg13_hv_nmos tt_27 1 0.5 0.5 18] $message
} -result {0.125000 {gm/ID 18.01 /V is outside the range 4 to 18 /V above the peak (sg13_hv_nmos, tt_27, L 1 um, VDS 0.5 V, VSB 0.5 V)}}

test lookup-18 {between two lengths the higher of the lowest values bounds gm/ID} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    catch {at sg13_hv_nmos tt_27 1.5 0.5 0 4.99} message
    list [vgs_at sg13_hv_nmos tt_27 1.5 0.5 0 5] $message
} -result {0.391667 {gm/ID 4.99 /V is outside the range 5 to 20 /V above the peak (sg13_hv_nmos, tt_27, L 1.5 um, VDS 0.5 V, VSB 0 V)}}

test lookup-19 {between two VDS the higher of the lowest values bounds gm/ID} -setup {
    ::lofty::lookup::tables $synthetic
} -body {
    list [vgs_at sg13_hv_nmos tt_27 1 1.5 0 3.5] [catch {at sg13_hv_nmos tt_27 1 1.0 0 3.9}]
} -result {0.400000 1}

# Stored points and interpolation (small table)

test lookup-20 {a stored VGS point returns the stored row} -setup {
    ::lofty::lookup::tables $small
} -body {
    differ [::lofty::lookup::by_vgs sg13_hv_nmos tt_27 1 1.65 0 1.2] [stored tt_27 sg13_hv_nmos 1 1.65 0 1.2]
} -result {}

test lookup-21 {a stored gm/ID on the branch returns the stored row} -setup {
    ::lofty::lookup::tables $small
} -body {
    set want [stored ss_125 sg13_hv_pmos 2 3.0 1.0 1.5]
    differ [at sg13_hv_pmos ss_125 2 3.0 1.0 [dict get $want gm_id]] $want
} -result {}

test lookup-22 {halfway between two VDS is the mean} -setup {
    ::lofty::lookup::tables $small
} -body {
    set want [mix [list 0.5 [stored tt_27 sg13_hv_nmos 1 0.05 0 1.0] 0.5 [stored tt_27 sg13_hv_nmos 1 1.65 0 1.0]]]
    differ [::lofty::lookup::by_vgs sg13_hv_nmos tt_27 1 0.85 0 1.0] $want
} -result {}

test lookup-23 {halfway between two VSB is the mean} -setup {
    ::lofty::lookup::tables $small
} -body {
    set want [mix [list 0.5 [stored tt_27 sg13_hv_pmos 2 1.65 0 1.2] 0.5 [stored tt_27 sg13_hv_pmos 2 1.65 1.0 1.2]]]
    differ [::lofty::lookup::by_vgs sg13_hv_pmos tt_27 2 1.65 0.5 1.2] $want
} -result {}

# 1/L halfway between 1 and 2 um is 0.75 /um, at L = 4/3 um
test lookup-24 {halfway in 1/L between two lengths is the mean} -setup {
    ::lofty::lookup::tables $small
} -body {
    set want [mix [list 0.5 [stored ss_125 sg13_hv_nmos 1 3.0 1.0 1.5] 0.5 [stored ss_125 sg13_hv_nmos 2 3.0 1.0 1.5]]]
    differ [::lofty::lookup::by_vgs sg13_hv_nmos ss_125 [expr {4.0 / 3}] 3.0 1.0 1.5] $want
} -result {}

test lookup-25 {halfway in L, VDS and VSB at once is the mean of eight rows} -setup {
    ::lofty::lookup::tables $small
} -body {
    set pairs {}
    foreach l {1 2} {
        foreach vds {1.65 3.0} {
            foreach vsb {0 1.0} {
                lappend pairs 0.125 [stored tt_27 sg13_hv_nmos $l $vds $vsb 0.8]
            }
        }
    }
    differ [::lofty::lookup::by_vgs sg13_hv_nmos tt_27 [expr {4.0 / 3}] 2.325 0.5 0.8] [mix $pairs]
} -result {}

# L 1.2 um: 1/L is a third of the way from 1 to 0.5 /um; L 1.8 um: eight ninths
test lookup-26 {a length nearer the shorter one weighs it more} -setup {
    ::lofty::lookup::tables $small
} -body {
    set want [mix [list [expr {2.0 / 3}] [stored tt_27 sg13_hv_nmos 1 1.65 0 1.0] \
        [expr {1.0 / 3}] [stored tt_27 sg13_hv_nmos 2 1.65 0 1.0]]]
    differ [::lofty::lookup::by_vgs sg13_hv_nmos tt_27 1.2 1.65 0 1.0] $want
} -result {}

test lookup-27 {a length nearer the longer one weighs it more} -setup {
    ::lofty::lookup::tables $small
} -body {
    set want [mix [list [expr {1.0 / 9}] [stored tt_27 sg13_hv_nmos 1 1.65 0 1.0] \
        [expr {8.0 / 9}] [stored tt_27 sg13_hv_nmos 2 1.65 0 1.0]]]
    differ [::lofty::lookup::by_vgs sg13_hv_nmos tt_27 1.8 1.65 0 1.0] $want
} -result {}

test lookup-28 {a VDS nearer the lower one weighs it more} -setup {
    ::lofty::lookup::tables $small
} -body {
    set want [mix [list 0.75 [stored tt_27 sg13_hv_pmos 1 0.05 0 1.0] 0.25 [stored tt_27 sg13_hv_pmos 1 1.65 0 1.0]]]
    differ [::lofty::lookup::by_vgs sg13_hv_pmos tt_27 1 0.45 0 1.0] $want
} -result {}

test lookup-29 {a VDS nearer the upper one weighs it more} -setup {
    ::lofty::lookup::tables $small
} -body {
    set want [mix [list 0.25 [stored tt_27 sg13_hv_pmos 1 0.05 0 1.0] 0.75 [stored tt_27 sg13_hv_pmos 1 1.65 0 1.0]]]
    differ [::lofty::lookup::by_vgs sg13_hv_pmos tt_27 1 1.25 0 1.0] $want
} -result {}

test lookup-30 {a VSB nearer the lower one weighs it more} -setup {
    ::lofty::lookup::tables $small
} -body {
    set want [mix [list 0.75 [stored tt_27 sg13_hv_nmos 2 3.0 0 1.0] 0.25 [stored tt_27 sg13_hv_nmos 2 3.0 1.0 1.0]]]
    differ [::lofty::lookup::by_vgs sg13_hv_nmos tt_27 2 3.0 0.25 1.0] $want
} -result {}

test lookup-31 {a VSB nearer the upper one weighs it more} -setup {
    ::lofty::lookup::tables $small
} -body {
    set want [mix [list 0.25 [stored tt_27 sg13_hv_nmos 2 3.0 0 1.0] 0.75 [stored tt_27 sg13_hv_nmos 2 3.0 1.0 1.0]]]
    differ [::lofty::lookup::by_vgs sg13_hv_nmos tt_27 2 3.0 0.75 1.0] $want
} -result {}

test lookup-32 {a VGS nearer the lower stored one weighs it more} -setup {
    ::lofty::lookup::tables $small
} -body {
    set want [mix [list 0.8 [stored tt_27 sg13_hv_nmos 1 1.65 0 1.0] 0.2 [stored tt_27 sg13_hv_nmos 1 1.65 0 1.05]]]
    differ [::lofty::lookup::by_vgs sg13_hv_nmos tt_27 1 1.65 0 1.01] $want
} -result {}

test lookup-33 {a VGS nearer the upper stored one weighs it more} -setup {
    ::lofty::lookup::tables $small
} -body {
    set want [mix [list 0.2 [stored tt_27 sg13_hv_nmos 1 1.65 0 1.0] 0.8 [stored tt_27 sg13_hv_nmos 1 1.65 0 1.05]]]
    differ [::lofty::lookup::by_vgs sg13_hv_nmos tt_27 1 1.65 0 1.04] $want
} -result {}

# Each sweep is inverted first, then the sweeps are mixed with the grid weights
test lookup-34 {a gm/ID lookup halfway in L, VDS and VSB is the mean of the eight sweeps} -setup {
    ::lofty::lookup::tables $small
} -body {
    set pairs {}
    foreach l {1 2} {
        foreach vds {1.65 3.0} {
            foreach vsb {0 1.0} {
                lappend pairs 0.125 [at sg13_hv_pmos tt_27 $l $vds $vsb 10]
            }
        }
    }
    differ [at sg13_hv_pmos tt_27 [expr {4.0 / 3}] 2.325 0.5 10] [mix $pairs]
} -result {}

test lookup-35 {a gm/ID lookup on one sweep is linear between the stored points around it} -setup {
    ::lofty::lookup::tables $small
} -body {
    set sweep [stored_sweep tt_27 sg13_hv_nmos 2 1.65 1.0]
    set peak 0
    foreach row $sweep {
        if {[dict get $row gm_id] > [dict get [lindex $sweep $peak] gm_id]} {set peak [lsearch -exact $sweep $row]}
    }
    # The stored points around 10 /V above the peak, and the fraction between them
    for {set index $peak} {[dict get [lindex $sweep $index+1] gm_id] > 10} {incr index} {}
    set a [lindex $sweep $index]
    set b [lindex $sweep $index+1]
    set fraction [expr {([dict get $a gm_id] - 10) / ([dict get $a gm_id] - [dict get $b gm_id])}]
    differ [at sg13_hv_nmos tt_27 2 1.65 1.0 10] [mix [list [expr {1 - $fraction}] $a $fraction $b]]
} -result {}

# Limits (small table)

test lookup-36 {L just below the shortest swept length fails} -setup {
    ::lofty::lookup::tables $small
} -body {
    at sg13_hv_nmos tt_27 0.99 1.65 0 10
} -returnCodes error -result {L 0.99 um is outside the swept range 1 to 2 um (sg13_hv_nmos, tt_27)}

test lookup-37 {L just above the longest swept length fails} -setup {
    ::lofty::lookup::tables $small
} -body {
    at sg13_hv_pmos tt_27 2.01 1.65 0 10
} -returnCodes error -result {L 2.01 um is outside the swept range 1 to 2 um (sg13_hv_pmos, tt_27)}

test lookup-38 {VDS just below the swept range fails} -setup {
    ::lofty::lookup::tables $small
} -body {
    at sg13_hv_nmos tt_27 1 0.049 0 10
} -returnCodes error -result {VDS 0.049 V is outside the swept range 0.05 to 3 V (sg13_hv_nmos, tt_27)}

test lookup-39 {VDS just above the swept range fails} -setup {
    ::lofty::lookup::tables $small
} -body {
    ::lofty::lookup::by_vgs sg13_hv_nmos tt_27 1 3.01 0 1.0
} -returnCodes error -result {VDS 3.01 V is outside the swept range 0.05 to 3 V (sg13_hv_nmos, tt_27)}

test lookup-40 {a negative VSB fails} -setup {
    ::lofty::lookup::tables $small
} -body {
    at sg13_hv_pmos ss_125 1 1.65 -0.01 10
} -returnCodes error -result {VSB -0.01 V is outside the swept range 0 to 1 V (sg13_hv_pmos, ss_125)}

test lookup-41 {VSB just above the swept range fails} -setup {
    ::lofty::lookup::tables $small
} -body {
    at sg13_hv_pmos ss_125 1 1.65 1.01 10
} -returnCodes error -result {VSB 1.01 V is outside the swept range 0 to 1 V (sg13_hv_pmos, ss_125)}

test lookup-42 {gm/ID just above the stored peak fails, the peak itself does not} -setup {
    ::lofty::lookup::tables $small
} -body {
    set peak [tcl::mathfunc::max {*}[lmap row [stored_sweep tt_27 sg13_hv_nmos 1 1.65 0] {dict get $row gm_id}]]
    set found [at sg13_hv_nmos tt_27 1 1.65 0 $peak]
    list [expr {[dict get $found gm_id] == $peak}] \
        [catch {at sg13_hv_nmos tt_27 1 1.65 0 [expr {$peak * 1.0001}]} message] \
        [string match {gm/ID * /V is outside the range * above the peak (sg13_hv_nmos, tt_27, *)} $message]
} -result {1 1 1}

test lookup-43 {gm/ID just below the lowest stored value fails} -setup {
    ::lofty::lookup::tables $small
} -body {
    set lowest [dict get [lindex [stored_sweep tt_27 sg13_hv_pmos 2 3.0 0] end] gm_id]
    set found [at sg13_hv_pmos tt_27 2 3.0 0 $lowest]
    list [format %.6f [dict get $found vgs]] [catch {at sg13_hv_pmos tt_27 2 3.0 0 [expr {$lowest * 0.9999}]} message] \
        [string match {gm/ID * /V is outside the range*} $message]
} -result {3.600000 1 1}

test lookup-44 {VGS above the sweep fails} -setup {
    ::lofty::lookup::tables $small
} -body {
    ::lofty::lookup::by_vgs sg13_hv_nmos tt_27 1 1.65 0 3.61
} -returnCodes error -result {VGS 3.61 V is outside the swept range 0 to 3.6 V (sg13_hv_nmos, tt_27)}

test lookup-45 {a negative VGS fails} -setup {
    ::lofty::lookup::tables $small
} -body {
    ::lofty::lookup::by_vgs sg13_hv_nmos tt_27 1 1.65 0 -0.01
} -returnCodes error -result {VGS -0.01 V is outside the swept range 0 to 3.6 V (sg13_hv_nmos, tt_27)}

test lookup-46 {a gm/ID that is no number fails} -setup {
    ::lofty::lookup::tables $small
} -body {
    at sg13_hv_nmos tt_27 1 1.65 0 ten
} -returnCodes error -result {gm/ID 'ten' is not a number}

test lookup-47 {an L that is no number fails} -setup {
    ::lofty::lookup::tables $small
} -body {
    ::lofty::lookup::by_vgs sg13_hv_nmos tt_27 1u 1.65 0 1.0
} -returnCodes error -result {L '1u' is not a number}

test lookup-48 {an unknown device fails with its name} -setup {
    ::lofty::lookup::tables $small
} -body {
    at sg13_lv_nmos tt_27 1 1.65 0 10
} -returnCodes error -result {unknown device 'sg13_lv_nmos' in table tt_27 (it holds sg13_hv_nmos, sg13_hv_pmos)}

test lookup-49 {an unknown corner fails with its name} -setup {
    ::lofty::lookup::tables $small
} -body {
    at sg13_hv_nmos nokit_27 1 1.65 0 10
} -returnCodes error -match glob -result {unknown corner 'nokit_27'*}

# Table files

test lookup-50 {a corner without a table file fails with the path} -setup {
    ::lofty::lookup::tables $small
} -body {
    ::lofty::lookup::load ff_27
} -returnCodes error -result {table tests/cases/tables/ff_27.tsv: not readable (lofty-pulse tables builds it)}

test lookup-51 {a garbled first line fails} -setup {
    ::lofty::lookup::tables [broken title 1 "# some other table"]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/title/tt_27.tsv line 1: garbled header, expected '# lofty-pulse table'}

test lookup-52 {a garbled column line fails} -setup {
    ::lofty::lookup::tables [broken columns 11 [join [lreplace $columns 6 7 gds_id gm_id] \t]]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -match glob -result {table build/tests/lookup/columns/tt_27.tsv line 11: garbled header, expected the columns *}

test lookup-53 {a header of another corner fails} -setup {
    ::lofty::lookup::tables [broken corner 2 "# corner\tss"]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/corner/tt_27.tsv: header names corner ss, the file name tt}

test lookup-54 {a header of another temperature fails} -setup {
    ::lofty::lookup::tables [broken temp 3 "# temp\t125"]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/temp/tt_27.tsv: header names temperature 125, the file name 27}

test lookup-55 {a header without the kit line fails} -setup {
    ::lofty::lookup::tables [broken nokit 4 -]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/nokit/tt_27.tsv: garbled header, no kit line}

test lookup-56 {a short line fails with its number} -setup {
    set line [lindex [read_lines $small/tt_27.tsv] 15]
    ::lofty::lookup::tables [broken short 16 [join [lrange [split $line \t] 0 end-1] \t]]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/short/tt_27.tsv line 16: 10 columns, expected 11}

test lookup-57 {a long line fails with its number} -setup {
    set line [lindex [read_lines $small/tt_27.tsv] 17]
    ::lofty::lookup::tables [broken long 18 "$line\t0"]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/long/tt_27.tsv line 18: 12 columns, expected 11}

test lookup-58 {a value that is no number fails with its line and column} -setup {
    set fields [split [lindex [read_lines $small/tt_27.tsv] 25] \t]
    ::lofty::lookup::tables [broken word 26 [join [lreplace $fields 8 8 nan] \t]]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/word/tt_27.tsv line 26: ft 'nan' is not a number}

test lookup-59 {an empty line inside the rows fails} -setup {
    ::lofty::lookup::tables [broken empty 36 ""]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/empty/tt_27.tsv line 36: 0 columns, expected 11}

test lookup-60 {a missing sweep fails} -setup {
    set lines [lsearch -all -inline -not -regexp [read_lines $small/tt_27.tsv] "^sg13_hv_pmos\t2(\\.0)?\t1.65\t1(\\.0)?\t"]
    write_lines $scratch/sweep/tt_27.tsv $lines
    ::lofty::lookup::tables $scratch/sweep
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/sweep/tt_27.tsv: sg13_hv_pmos has no sweep at L 2.0, VDS 1.65, VSB 1.0}

test lookup-61 {a repeated VGS fails with both lines} -setup {
    ::lofty::lookup::tables [broken repeat 13 [lindex [read_lines $small/tt_27.tsv] 11]]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/repeat/tt_27.tsv line 13: VGS 0 repeats line 12}

test lookup-62 {a new folder drops the tables loaded before} -body {
    ::lofty::lookup::tables $synthetic
    ::lofty::lookup::load tt_27
    ::lofty::lookup::tables $small
    dict get [::lofty::lookup::load tt_27] path
} -result {tests/cases/tables/tt_27.tsv}

# Damaged, foreign and stale tables

proc small_text {} {
    set stream [open $::small/tt_27.tsv]
    set text [read $stream]
    close $stream
    return $text
}

proc written {name text} {
    file mkdir $::scratch/$name
    set stream [open $::scratch/$name/tt_27.tsv w]
    puts -nonewline $stream $text
    close $stream
    return $::scratch/$name
}

# Header line by key and its line number
proc header_line {key} {
    set number [lsearch -glob [read_lines $::small/tt_27.tsv] "# $key\t*"]
    return [expr {$number + 1}]
}

test lookup-63 {a table with its last two bytes cut fails} -setup {
    ::lofty::lookup::tables [written cut [string range [small_text] 0 end-2]]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/cut/tt_27.tsv: the last line has no line end, so the file is cut short}

test lookup-64 {a value changed into another number fails on the checksum} -setup {
    set lines [read_lines $small/tt_27.tsv]
    set fields [split [lindex $lines 99] \t]
    lset fields end [string map {e-15 e-1} [lindex $fields end]]
    ::lofty::lookup::tables [broken changed 100 [join $fields \t]]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -match glob -result {table build/tests/lookup/changed/tt_27.tsv: the rows give crc32 *, the header *, so the file was changed after it was written}

test lookup-65 {a deleted row fails with its sweep} -setup {
    ::lofty::lookup::tables [broken deleted 40 -]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/deleted/tt_27.tsv: sg13_hv_nmos at L 1.0, VDS 0.05, VSB 0.0 has 72 VGS points, the grid 73}

test lookup-66 {a repeated row fails with both lines} -setup {
    set lines [read_lines $small/tt_27.tsv]
    write_lines $scratch/twice/tt_27.tsv [linsert $lines 40 [lindex $lines 39]]
    ::lofty::lookup::tables $scratch/twice
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/twice/tt_27.tsv line 41: VGS 1.4 repeats line 40}

test lookup-67 {a table of another kit fails with both labels} -setup {
    ::lofty::lookup::tables [broken nokit_label [header_line kit] "# kit\tnokit"]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -match glob -result {table build/tests/lookup/nokit_label/tt_27.tsv was built for nokit, the kit in use is ihp-sg13g2 (CHANGELOG *, models crc32 *) (make tables rebuilds it)}

test lookup-68 {a table of another builder fails} -setup {
    ::lofty::lookup::tables [broken builder [header_line builder] "# builder\tcrc32 00000000"]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -match glob -result {table build/tests/lookup/builder/tt_27.tsv was written by another builder (crc32 00000000, now crc32 *; make tables rebuilds it)}

test lookup-69 {a row count one above the rows fails} -setup {
    ::lofty::lookup::tables [broken count [header_line rows] "# rows\t1753"]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/count/tt_27.tsv holds 1752 rows, its header 1753}

test lookup-70 {a row count one below the rows fails} -setup {
    ::lofty::lookup::tables [broken fewer [header_line rows] "# rows\t1751"]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/fewer/tt_27.tsv holds 1752 rows, its header 1751}

test lookup-71 {a sweep off the stated VDS grid fails} -setup {
    set lines [lmap line [read_lines $small/tt_27.tsv] {
        regsub "^(sg13_hv_pmos\t2\t)1.65(\t1\t)" $line {\11.6\2}
    }]
    write_lines $scratch/offgrid/tt_27.tsv $lines
    ::lofty::lookup::tables $scratch/offgrid
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -match glob -result {table build/tests/lookup/offgrid/tt_27.tsv line *: sg13_hv_pmos vds 1.6 is off the grid in the header}

test lookup-72 {a header grid with a VDS that no sweep holds fails} -setup {
    set line [lindex [read_lines $small/tt_27.tsv] [header_line device]-1]
    ::lofty::lookup::tables [broken widened [header_line device] [string map {{1.65 3} {1.65 2 3}} $line]]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/widened/tt_27.tsv: sg13_hv_nmos has no sweep at L 1.0, VDS 2.0, VSB 0.0}

test lookup-73 {a device that the header does not name fails} -setup {
    set lines [lmap line [read_lines $small/tt_27.tsv] {regsub "^sg13_hv_pmos\t" $line "sg13_hv_other\t"}]
    write_lines $scratch/other/tt_27.tsv $lines
    ::lofty::lookup::tables $scratch/other
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -match glob -result {table build/tests/lookup/other/tt_27.tsv line *: device sg13_hv_other is not in the header}

test lookup-74 {a VGS point moved off the grid fails} -setup {
    set fields [split [lindex [read_lines $small/tt_27.tsv] 12] \t]
    ::lofty::lookup::tables [broken vgs 13 [join [lreplace $fields 4 4 0.051] \t]]
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/vgs/tt_27.tsv: sg13_hv_nmos at L 1.0, VDS 0.05, VSB 0.0 has VGS 0.051 off the grid}

foreach {name key replacement message} {
    device_grid device "# device\tsg13_hv_nmos l {1 2} vds"     { line 7: garbled device grid 'sg13_hv_nmos l {1 2} vds'}
    device_word device "# device\tsg13_hv_nmos l {1 x} vds {0.05} vsb {0}" {: garbled header, sg13_hv_nmos l value 'x' is not a number}
    vgs_step    vgs    "# vgs\t0 3.6 0.07"                   {: garbled header, VGS grid '0 3.6 0.07' is not a start, an end and a step}
    vgs_short   vgs    "# vgs\t0 3.6"                        {: garbled header, VGS grid '0 3.6' is not a start, an end and a step}
    crc_word    crc32  "# crc32\tnone"                       {: garbled header, checksum 'none'}
    rows_word   rows   "# rows\tmany"                        {: garbled header, row count 'many'}
    no_rows     rows   -                                     {: garbled header, no rows line}
    no_builder  builder -                                    {: garbled header, no builder line}
} {
    test lookup-75-$name "a header with [string map {_ { }} $name] fails" -setup {
        ::lofty::lookup::tables [broken $name [header_line $key] $replacement]
    } -body {
        ::lofty::lookup::load tt_27
    } -returnCodes error -result "table build/tests/lookup/$name/tt_27.tsv$message"
}

test lookup-76 {without PDK_ROOT the kit cannot be checked, which fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set ::lofty::lookup::kitLabel ""
    ::lofty::lookup::tables $small
} -body {
    ::lofty::lookup::load tt_27
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {table tests/cases/tables/tt_27.tsv: its kit cannot be checked: PDK_ROOT is not set}

test lookup-77 {the ss_125 table under the name tt_27 fails} -setup {
    file mkdir $scratch/swapped
    file copy -force $small/ss_125.tsv $scratch/swapped/tt_27.tsv
    ::lofty::lookup::tables $scratch/swapped
} -body {
    ::lofty::lookup::load tt_27
} -returnCodes error -result {table build/tests/lookup/swapped/tt_27.tsv: header names corner ss, the file name tt}

cleanupTests
