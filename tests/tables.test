# Table builder: committed small tables, hand checks and builder runs
package require tcltest
namespace import ::tcltest::*
source tool/tables.tcl

namespace eval ::tables_test {
    variable cases tests/cases/tables
    variable scratch build/tests/tables
    variable tclsh [info nameofexecutable]
    variable columns {device l vds vsb vgs id_w gm_id gds_id ft vth cgg_w}
    variable pi [expr {acos(-1)}]
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable epsilon0 8.8541878128e-12

    # Oxide thickness from sg13g2_moshv_parm.lib (toxo), for the gate capacitance check
    variable tox {sg13_hv_nmos 7.4256e-9 sg13_hv_pmos 6.945e-9}

    # Grid of the committed tables, as in generate.sh
    variable grid {
        sg13_hv_nmos {1 2}
        sg13_hv_pmos {1 2}
    }
    variable smallOptions {-nmos-lengths 1,2 -pmos-lengths 1,2 -vds 0.05,1.65,3.0 -vsb 0,1.0 -vgs-step 0.05}

    file delete -force $scratch
    file mkdir $scratch

    proc read_text {path} {
        set stream [open $path]
        set text [read $stream]
        close $stream
        return $text
    }

    proc write_text {path text} {
        file mkdir [file dirname $path]
        set stream [open $path w]
        puts -nonewline $stream $text
        close $stream
        return $path
    }

    # Header lines and rows, each row a dict by column name
    proc load {path} {
        variable columns
        set lines [split [string trimright [read_text $path] \n] \n]
        set rows {}
        set first [expr {[lsearch -not -glob $lines #*] + 1}]
        foreach line [lrange $lines $first end] {
            set fields [split $line \t]
            if {[llength $fields] != [llength $columns]} {error "$path: short row '$line'"}
            set row {}
            foreach name $columns value $fields {
                if {$name ne "device" && ![string is double -strict $value]} {
                    error "$path: '$value' in column $name is not a number"
                }
                dict set row $name $value
            }
            lappend rows $row
        }
        return [list [lrange $lines 0 $first-1] $rows]
    }

    # Rows of one curve, by device, length, VDS and VSB, in VGS order
    proc curves {rows} {
        set result {}
        foreach row $rows {
            dict lappend result [list [dict get $row device] [dict get $row l] \
                [dict get $row vds] [dict get $row vsb]] $row
        }
        return $result
    }

    # Exit status and output of one builder run with a changed environment
    proc builder {environment args} {
        variable tclsh
        set saved {}
        foreach {name value} $environment {
            if {[info exists ::env($name)]} {dict set saved $name $::env($name)}
        }
        try {
            foreach {name value} $environment {
                if {$value eq "-"} {unset -nocomplain ::env($name)} else {set ::env($name) $value}
            }
            set failed [catch {exec $tclsh bin/lofty-pulse tables {*}$args 2>@1} output details]
        } finally {
            foreach {name value} $environment {
                if {[dict exists $saved $name]} {
                    set ::env($name) [dict get $saved $name]
                } else {
                    unset -nocomplain ::env($name)
                }
            }
        }
        if {!$failed} {return [list 0 $output]}
        set code [dict get $details -errorcode]
        regsub {\n?child process exited abnormally$} $output {} output
        if {[lindex $code 0] eq "CHILDSTATUS"} {return [list [lindex $code 2] $output]}
        return [list -1 $output]
    }

    # An existing table that a failing run must leave alone
    proc sentinel {folder} {
        write_text [file join $folder tt_27.tsv] "sentinel table\n"
    }

    proc untouched {folder} {
        expr {[read_text [file join $folder tt_27.tsv]] eq "sentinel table\n"}
    }

    # Sweep file as ngspice wrdata writes it, for one NMOS and three points
    proc sweep_file {folder rows} {
        set header [list v-sweep]
        foreach param {ids gm gds vth cgg cgsol cgdol} {
            lappend header [::lofty::tables::vector nmos 1 $param]
        }
        set lines [list " [join $header {  }]"]
        foreach row $rows {lappend lines " [join $row {  }]"}
        write_text [file join $folder sweep1.txt] "[join $lines \n]\n"
    }

    variable threePoints {
        {0.0e+00 1.0e-13 2.6e-12 1.0e-13 6.0e-01 1.2e-14 3.9e-15 3.8e-15}
        {1.8e+00 4.0e-04 8.0e-04 2.0e-05 6.1e-01 3.0e-14 4.0e-15 4.0e-15}
        {3.6e+00 9.0e-04 7.0e-04 4.0e-05 6.2e-01 3.1e-14 4.1e-15 4.0e-15}
    }
}

# Committed tables

foreach corner {tt_27 ss_125} process {tt ss} temp {27 125} {
    test tables-1.1-$corner "$corner: header lines" -body {
        lassign [::tables_test::load $::tables_test::cases/$corner.tsv] header rows
        list [lrange $header 0 2] \
            [regexp {^# kit\tihp-sg13g2 \(CHANGELOG .+, models crc32 [0-9a-f]{8}\)$} [lindex $header 3]] \
            [regexp {^# builder\tcrc32 [0-9a-f]{8}$} [lindex $header 4]] [lrange $header 5 8] \
            [expr {[lindex $header 9] eq [format "# crc32\t%08x" [zlib crc32 [join [lrange \
                [split [string trimright [::tables_test::read_text $::tables_test::cases/$corner.tsv] \n] \n] \
                [llength $header] end] \n]]]}] \
            [lindex $header end]
    } -result [list \
        [list "# lofty-pulse table, generated by lofty-pulse tables from ngspice DC sweeps" \
            "# corner\t$process" "# temp\t$temp"] 1 1 \
        [list "# vgs\t0 3.6 0.05" \
            "# device\tsg13_hv_nmos l {1 2} vds {0.05 1.65 3} vsb {0 1}" \
            "# device\tsg13_hv_pmos l {1 2} vds {0.05 1.65 3} vsb {0 1}" "# rows\t1752"] 1 \
        [join $::tables_test::columns \t]]

    test tables-1.2-$corner "$corner: grid of devices, lengths, VDS, VSB and VGS in sorted order" -body {
        lassign [::tables_test::load $::tables_test::cases/$corner.tsv] header rows
        set keys {}
        foreach row $rows {
            lappend keys [list [dict get $row device] [dict get $row l] [dict get $row vds] \
                [dict get $row vsb] [dict get $row vgs]]
        }
        set expected {}
        foreach device {sg13_hv_nmos sg13_hv_pmos} {
            foreach l [dict get $::tables_test::grid $device] {
                foreach vds {0.05 1.65 3} {
                    foreach vsb {0 1} {
                        for {set step 0} {$step <= 72} {incr step} {
                            lappend expected [list $device $l $vds $vsb [format %.6g [expr {$step * 0.05}]]]
                        }
                    }
                }
            }
        }
        list [llength $rows] [expr {$keys eq $expected}]
    } -result {1752 1}

    test tables-1.3-$corner "$corner: ft equals gm/(2 pi Cgg) from the other columns" -body {
        lassign [::tables_test::load $::tables_test::cases/$corner.tsv] header rows
        set checked 0
        set wrong {}
        foreach row $rows {
            dict with row {}
            if {$gm_id == 0} continue
            set expected [expr {$gm_id * $id_w / (2 * $::tables_test::pi * $cgg_w)}]
            if {abs($ft - $expected) > 5e-5 * abs($expected)} {
                lappend wrong "$device $l $vds $vsb $vgs: $ft against $expected"
            }
            incr checked
        }
        list [expr {$checked > 1700}] [lrange $wrong 0 4]
    } -result {1 {}}

    test tables-1.4-$corner "$corner: gm/ID in weak inversion against 1/(n UT) from the slope over a decade" -body {
        lassign [::tables_test::load $::tables_test::cases/$corner.tsv] header rows
        set thermal [expr {$::tables_test::boltzmann * ($temp + 273.15) / $::tables_test::charge}]
        set wrong {}
        set checked 0
        dict for {curve points} [::tables_test::curves $rows] {
            # First row above 1 pA/um, clear of the drain leakage, and the first row a decade up
            set currents [lmap row $points {dict get $row id_w}]
            set first -1
            set last -1
            for {set index 0} {$index < [llength $currents]} {incr index} {
                set current [lindex $currents $index]
                if {$first < 0 && $current >= 1e-12} {set first $index}
                if {$first >= 0 && $current >= 10 * [lindex $currents $first]} {set last $index; break}
            }
            if {$last < 0} {lappend wrong "$curve: no decade of current above 1 pA/um"; continue}
            set low [lindex $points $first]
            set high [lindex $points $last]

            set slope [expr {([dict get $high vgs] - [dict get $low vgs]) / log10([dict get $high id_w] / [dict get $low id_w])}]
            set n [expr {$slope / ($thermal * log(10))}]
            set expected [expr {1 / ($n * $thermal)}]
            set sum 0.0
            foreach row [lrange $points $first $last] {set sum [expr {$sum + [dict get $row gm_id]}]}
            set mean [expr {$sum / ($last - $first + 1)}]
            if {$n < 1 || $n > 2.5 || abs($mean / $expected - 1) > 0.1} {
                lappend wrong [format "%s: n %.3f, gm/ID %.2f against 1/(n UT) %.2f" $curve $n $mean $expected]
            }
            incr checked
        }
        list $checked $wrong
    } -result {24 {}}

    test tables-1.5-$corner "$corner: gate capacitance in strong inversion against Cox L" -body {
        lassign [::tables_test::load $::tables_test::cases/$corner.tsv] header rows
        set found {}
        foreach row $rows {
            dict with row {}
            if {$vds != 0.05 || $vsb != 0 || $vgs != 3.6} continue
            set oxide [expr {3.9 * $::tables_test::epsilon0 / [dict get $::tables_test::tox $device] * 1e-12}]
            set ratio [expr {$cgg_w / ($oxide * $l)}]
            lappend found [list $device $l [expr {$ratio > 0.8 && $ratio < 1.2}]]
        }
        set found
    } -result {{sg13_hv_nmos 1 1} {sg13_hv_nmos 2 1} {sg13_hv_pmos 1 1} {sg13_hv_pmos 2 1}}
}

# Options

test tables-2.1 {default grid and the nine corners} -body {
    set options [::lofty::tables::options {-jobs 2}]
    list [dict get $options corners] [dict get $options lengths] [dict get $options vds] \
        [dict get $options vsb] [dict get $options points] [dict get $options perLength]
} -result {{tt_m40 tt_27 tt_125 ss_m40 ss_27 ss_125 ff_m40 ff_27 ff_125} {nmos {0.45 0.6 0.8 1.0 1.5 2.0 3.0 5.0 10.0} pmos {0.4 0.6 0.8 1.0 1.5 2.0 3.0 5.0 10.0}} {0.05 0.1 0.2 0.5 1.0 1.65 2.5 3.0 3.6} {0.0 0.5 1.0 1.5} 145 0}

test tables-2.2 {lists with commas or spaces, sorted, each value once} -body {
    set options [::lofty::tables::options {-vds {3.0,0.05 1.65 0.05} -corners ss_125,tt_27,ss_125 -per-length -jobs 1}]
    list [dict get $options vds] [dict get $options corners] [dict get $options perLength]
} -result {{0.05 1.65 3.0} {ss_125 tt_27} 1}

test tables-2.3 {shortest lengths of the model range are accepted} -body {
    dict get [::lofty::tables::options {-nmos-lengths 0.45 -pmos-lengths 0.4 -jobs 1}] lengths
} -result {nmos 0.45 pmos 0.4}

foreach {name arguments message} {
    nmos-short   {-nmos-lengths 0.44}  {option -nmos-lengths: 0.44 is outside 0.45 to 10}
    pmos-short   {-pmos-lengths 0.39}  {option -pmos-lengths: 0.39 is outside 0.4 to 10}
    nmos-long    {-nmos-lengths 10.01} {option -nmos-lengths: 10.01 is outside 0.45 to 10}
    vds-high     {-vds 3.61}           {option -vds: 3.61 is outside 0 to 3.6}
    vsb-negative {-vsb -0.1}           {option -vsb: -0.1 is outside 0 to 3.6}
    vds-word     {-vds 0.05,abc}       {option -vds: 'abc' is not a number}
    vds-empty    {-vds ,}              {option -vds: no values given}
    step-uneven  {-vgs-step 0.07}      {option -vgs-step: 0.07 V does not divide 3.6 V into whole steps}
    step-zero    {-vgs-step 0}         {option -vgs-step: '0' is not a step between 0 and 3.6 V}
    jobs-zero    {-jobs 0}             {option -jobs: '0' is not a whole number of at least 1}
    jobs-part    {-jobs 1.5}           {option -jobs: '1.5' is not a whole number of at least 1}
    no-value     {-vds}                {option -vds needs a value}
    corner-nokit {-corners nokit_27}   {unknown corner 'nokit_27' *}
    corner-xx    {-corners tt_27,xx_27} {unknown corner 'xx_27' *}
    option       {-colour red}         {unknown option '-colour' *}
} {
    test tables-2.4-$name "refused: $arguments" -body {
        ::lofty::tables::options $arguments
    } -returnCodes error -match glob -result $message
}

# Kit files

test tables-3.1 {kit label names the changelog version and the model digest} -body {
    dict get [::lofty::tables::kit] label
} -match regexp -result {^ihp-sg13g2 \(CHANGELOG [^,]+, models crc32 [0-9a-f]{8}\)$}

test tables-3.2 {an empty PDK_ROOT folder is refused} -setup {
    set saved $::env(PDK_ROOT)
    file mkdir $::tables_test::scratch/empty
    set ::env(PDK_ROOT) $::tables_test::scratch/empty
} -body {
    ::lofty::tables::kit
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {kit file */empty/ihp-sg13g2/libs.tech/ngspice/.spiceinit is missing}

test tables-3.3 {a changelog without a version heading is refused} -setup {
    set saved $::env(PDK_ROOT)
    set fake $::tables_test::scratch/noversion
    set kit $fake/ihp-sg13g2
    foreach path {libs.tech/ngspice/.spiceinit libs.tech/ngspice/models/cornerMOShv.lib
                  libs.tech/ngspice/models/sg13g2_moshv_mod.lib libs.tech/ngspice/models/sg13g2_moshv_parm.lib
                  libs.tech/ngspice/osdi/psp103.osdi} {
        ::tables_test::write_text $kit/$path "* placeholder\n"
    }
    ::tables_test::write_text $kit/CHANGELOG.md "# Changelog\n\nNo versions.\n"
    set ::env(PDK_ROOT) $fake
} -body {
    ::lofty::tables::kit
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {kit file */CHANGELOG.md has no version heading}

# Sweep files and table rows

namespace eval ::tables_test {
    variable tiny [::lofty::tables::options {-nmos-lengths 1 -pmos-lengths 1 -vds 0.05 -vsb 0 -vgs-step 1.8 -jobs 1}]
}

test tables-4.1 {a sweep file is read by device and parameter} -body {
    set folder $::tables_test::scratch/sweep-good
    ::tables_test::sweep_file $folder $::tables_test::threePoints
    set results [::lofty::tables::read_run $folder {{nmos 1.0}} $::tables_test::tiny]
    list [dict get $results {nmos 1.0 ids}] [dict get $results {nmos 1.0 cgdol}]
} -result {{1.0e-13 4.0e-04 9.0e-04} {3.8e-15 4.0e-15 4.0e-15}}

test tables-4.2 {a short sweep file is an error} -body {
    set folder $::tables_test::scratch/sweep-short
    ::tables_test::sweep_file $folder [lrange $::tables_test::threePoints 0 1]
    ::lofty::tables::read_run $folder {{nmos 1.0}} $::tables_test::tiny
} -returnCodes error -match glob -result {*sweep1.txt holds 2 points, expected 3 (see *ngspice.log)}

test tables-4.3 {a missing sweep file is an error} -body {
    set folder $::tables_test::scratch/sweep-missing
    file mkdir $folder
    ::lofty::tables::read_run $folder {{nmos 1.0}} $::tables_test::tiny
} -returnCodes error -match glob -result {ngspice wrote no *sweep1.txt (see *)}

test tables-4.4 {a garbled value is an error} -body {
    set folder $::tables_test::scratch/sweep-garbled
    set points $::tables_test::threePoints
    lset points 1 3 nan
    ::tables_test::sweep_file $folder $points
    ::lofty::tables::read_run $folder {{nmos 1.0}} $::tables_test::tiny
} -returnCodes error -match glob -result {*sweep1.txt line 3: 'nan' is not a number}

test tables-4.5 {a vector missing from the sweep file is an error} -body {
    set folder $::tables_test::scratch/sweep-other
    ::tables_test::sweep_file $folder $::tables_test::threePoints
    ::lofty::tables::read_run $folder {{pmos 1.0}} $::tables_test::tiny
} -returnCodes error -match glob -result {*sweep1.txt has no @n.xp1.nsg13_hv_pmos\[ids\] *}

test tables-4.6 {a sweep off the VGS grid is an error} -body {
    set folder $::tables_test::scratch/sweep-offgrid
    set points $::tables_test::threePoints
    lset points 1 0 1.9
    ::tables_test::sweep_file $folder $points
    ::lofty::tables::read_run $folder {{nmos 1.0}} $::tables_test::tiny
} -returnCodes error -match glob -result {*sweep1.txt line 3: sweep at 1.9 V, expected 1.8 V}

# Rows from known values: zero and negative current, and the overlap capacitances in fT
test tables-4.7 {rows keep gm/ID and gds/ID at zero without current, and fT uses cgg + cgsol + cgdol} -body {
    set results {}
    foreach entry {{nmos 1.0} {pmos 1.0}} {
        foreach param {ids gm gds vth cgg cgsol cgdol} values {
            {0 -1e-12 1e-5} {1e-12 1e-12 1e-4} {1e-12 1e-12 1e-6} {0.6 0.6 0.6}
            {3e-14 3e-14 3e-14} {4e-15 4e-15 4e-15} {4e-15 4e-15 4e-15}
        } {
            dict set results "$entry $param" $values
        }
    }
    set path $::tables_test::scratch/known.tsv
    set rows [::lofty::tables::write_table $path tt_27 label {{nmos 1.0} {pmos 1.0}} $results $::tables_test::tiny]
    list $rows [lrange [split [string trimright [::tables_test::read_text $path] \n] \n] 11 13]
} -result [list 6 [list \
    "sg13_hv_nmos\t1\t0.05\t0\t0\t0\t0\t0\t4.18829\t0.6\t3.8e-15" \
    "sg13_hv_nmos\t1\t0.05\t0\t1.8\t-1e-13\t0\t0\t4.18829\t0.6\t3.8e-15" \
    "sg13_hv_nmos\t1\t0.05\t0\t3.6\t1e-06\t10\t0.1\t4.18829e+08\t0.6\t3.8e-15"]]

test tables-4.8 {a device without current anywhere is an error and leaves no table} -body {
    set results {}
    foreach entry {{nmos 1.0} {pmos 1.0}} {
        foreach param {ids gm gds vth cgg cgsol cgdol} {dict set results "$entry $param" {0 0 0}}
        dict set results "$entry cgg" {3e-14 3e-14 3e-14}
    }
    set path $::tables_test::scratch/dead.tsv
    list [catch {::lofty::tables::write_table $path tt_27 label {{nmos 1.0} {pmos 1.0}} $results $::tables_test::tiny} message] \
        $message [file exists $path] [file exists $path.partial]
} -result {1 {sg13_hv_nmos l=1.0: no drain current at any point} 0 0}

# Builder runs with ngspice

test tables-5.1 {builder writes a table with the expected row count} -body {
    set out $::tables_test::scratch/run
    lassign [::tables_test::builder {} -out $out -corners tt_27 -nmos-lengths 1 -pmos-lengths 1 \
        -vds 0.05,1.65 -vsb 0 -vgs-step 0.1 -jobs 1] status output
    lassign [::tables_test::load $out/tt_27.tsv] header rows
    list $status [regexp {tables: tt_27 done, 148 rows, [0-9.]+ s} $output] [llength $rows] \
        [file exists $out/run/tt_27/.spiceinit] [glob -nocomplain -tails -directory $out *.partial]
} -result {0 1 148 1 {}}

test tables-5.2 {a fresh build equals the committed small tables} -body {
    set out $::tables_test::scratch/fresh
    lassign [::tables_test::builder {} -out $out -corners tt_27,ss_125 {*}$::tables_test::smallOptions -jobs 2] status output
    list $status \
        [expr {[::tables_test::read_text $out/tt_27.tsv] eq [::tables_test::read_text $::tables_test::cases/tt_27.tsv]}] \
        [expr {[::tables_test::read_text $out/ss_125.tsv] eq [::tables_test::read_text $::tables_test::cases/ss_125.tsv]}]
} -result {0 1 1}

test tables-5.3 {one run per length gives the same rows as one run per corner} -body {
    set out $::tables_test::scratch/per-length
    lassign [::tables_test::builder {} -out $out -corners tt_27 {*}$::tables_test::smallOptions -per-length -jobs 2] status output
    lassign [::tables_test::load $out/tt_27.tsv] header rows
    lassign [::tables_test::load $::tables_test::cases/tt_27.tsv] reference expected
    set worst 0.0
    set keys 1
    foreach row $rows other $expected {
        foreach column {device l vds vsb vgs} {
            if {[dict get $row $column] ne [dict get $other $column]} {set keys 0}
        }
        set current [dict get $other id_w]
        if {$current > 1e-15} {
            set worst [expr {max($worst, abs([dict get $row id_w] / $current - 1))}]
        }
    }
    list $status [llength [glob -directory $out/run/tt_27 -type d *]] $keys [expr {$worst < 1e-3}]
} -result {0 4 1 1}

foreach {name arguments message} {
    corner-nokit {-corners nokit_27}       {unknown corner 'nokit_27' *}
    corner-xx    {-corners xx_27}          {unknown corner 'xx_27' *}
    option       {-colour red}             {unknown option '-colour' *}
    number       {-vds 0.05,1.6x}          {option -vds: '1.6x' is not a number}
} {
    test tables-5.4-$name "builder refuses $arguments and keeps the old table" -body {
        set out $::tables_test::scratch/refused-$name
        ::tables_test::sentinel $out
        lassign [::tables_test::builder {} -out $out -corners tt_27 {*}$arguments -jobs 1] status output
        list $status $output [::tables_test::untouched $out]
    } -match glob -result [list 1 "lofty-pulse tables: error: $message" 1]
}

test tables-5.5 {an empty PDK_ROOT folder fails the build and keeps the old table} -body {
    set out $::tables_test::scratch/nokit
    set empty $::tables_test::scratch/empty-kit
    file mkdir $empty
    ::tables_test::sentinel $out
    lassign [::tables_test::builder [list PDK_ROOT $empty] -out $out -corners tt_27 {*}$::tables_test::smallOptions -jobs 1] status output
    list $status $output [::tables_test::untouched $out]
} -match glob -result {1 {lofty-pulse tables: error: kit file *empty-kit/ihp-sg13g2/libs.tech/ngspice/.spiceinit is missing} 1}

test tables-5.6 {an unset PDK_ROOT fails the build} -body {
    ::tables_test::builder {PDK_ROOT -} -out $::tables_test::scratch/unset -corners tt_27 -jobs 1
} -result {1 {lofty-pulse tables: error: PDK_ROOT is not set}}

test tables-5.7 {models that ngspice cannot load fail the build and keep the old table} -body {
    set out $::tables_test::scratch/broken
    set kit $::tables_test::scratch/broken-kit/ihp-sg13g2
    file mkdir $kit/libs.tech/ngspice
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $kit/libs.tech/ngspice/.spiceinit
    foreach path {libs.tech/ngspice/models/cornerMOShv.lib libs.tech/ngspice/models/sg13g2_moshv_mod.lib
                  libs.tech/ngspice/models/sg13g2_moshv_parm.lib libs.tech/ngspice/osdi/psp103.osdi} {
        ::tables_test::write_text $kit/$path "* placeholder\n"
    }
    ::tables_test::write_text $kit/CHANGELOG.md "# Changelog\n\n## \[0.0\] - placeholder\n"
    ::tables_test::sentinel $out
    lassign [::tables_test::builder [list PDK_ROOT [file normalize $::tables_test::scratch/broken-kit]] \
        -out $out -corners tt_27 {*}$::tables_test::smallOptions -jobs 1] status output
    list $status $output [::tables_test::untouched $out]
} -match glob -result {1 {lofty-pulse tables: error: ngspice failed for tt_27 (exit *, see */run/tt_27/ngspice.log)} 1}

test tables-5.8 {ngspice that writes a short sweep fails the build and keeps the old table} -body {
    set out $::tables_test::scratch/short
    set bin [file normalize $::tables_test::scratch/short-bin]
    set copy [file normalize $::tables_test::scratch/sweep-good/sweep1.txt]
    ::tables_test::write_text $bin/ngspice "#!/bin/sh\nhead -n 3 $copy > sweep1.txt\n"
    file attributes $bin/ngspice -permissions 0755
    ::tables_test::sentinel $out
    lassign [::tables_test::builder [list PATH $bin:$::env(PATH)] -out $out -corners tt_27 \
        -nmos-lengths 1 -pmos-lengths 1 -vds 0.05 -vsb 0 -vgs-step 1.8 -jobs 1] status output
    list $status $output [::tables_test::untouched $out]
} -match glob -result {1 {lofty-pulse tables: error: *sweep1.txt holds 2 points, expected 3 (see *ngspice.log)} 1}

test tables-5.9 {ngspice that writes nothing fails the build and keeps the old table} -body {
    set out $::tables_test::scratch/silent
    set bin [file normalize $::tables_test::scratch/silent-bin]
    ::tables_test::write_text $bin/ngspice "#!/bin/sh\nexit 0\n"
    file attributes $bin/ngspice -permissions 0755
    ::tables_test::sentinel $out
    lassign [::tables_test::builder [list PATH $bin:$::env(PATH)] -out $out -corners tt_27 \
        {*}$::tables_test::smallOptions -jobs 1] status output
    list $status $output [::tables_test::untouched $out]
} -match glob -result {1 {lofty-pulse tables: error: ngspice wrote no *run/tt_27/sweep1.txt (see *)} 1}

test tables-5.10 {no ngspice on the PATH fails the build} -body {
    set bin [file normalize $::tables_test::scratch/no-ngspice]
    file mkdir $bin
    ::tables_test::builder [list PATH $bin] -out $::tables_test::scratch/no-ngspice-out -corners tt_27 -jobs 1
} -result {1 {lofty-pulse tables: error: ngspice is not on the PATH}}

# A second simulation: one operating point per device against the committed table

namespace eval ::tables_test {
    # Operating point of one device at a grid point, magnitudes as in the table
    proc operating_point {name device l vds vsb vgs} {
        variable scratch
        set folder [file normalize $scratch/op-$name]
        file mkdir $folder
        file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/.spiceinit
        set sign [expr {$device eq "sg13_hv_nmos" ? 1 : -1}]
        set psp n$device
        write_text $folder/op.sp [join [list \
            "* operating point for tests/tables.test" \
            ".lib cornerMOShv.lib mos_tt" \
            ".temp 27" \
            "vg g 0 [expr {$sign * $vgs}]" \
            "vd d 0 [expr {$sign * $vds}]" \
            "vb b 0 [expr {-$sign * $vsb}]" \
            "x1 d g 0 b $device w=10u l=${l}u" \
            ".control" \
            "op" \
            "let id = abs(i(vd))" \
            "let c = @n.x1.$psp\[cgg\] + @n.x1.$psp\[cgsol\] + @n.x1.$psp\[cgdol\]" \
            "echo result [expr {"\$&id"}] [expr {"\$&@n.x1.$psp\[gm\]"}] [expr {"\$&@n.x1.$psp\[gds\]"}] [expr {"\$&c"}]" \
            ".endc" ".end"] \n]\n
        set saved [pwd]
        cd $folder
        try {
            set ::env(PDK) ihp-sg13g2
            set output [exec ngspice -b op.sp 2>@1]
        } finally {
            cd $saved
        }
        if {![regexp -line {^result (\S+) (\S+) (\S+) (\S+)$} $output -> id gm gds gate]} {
            error "no result line from ngspice in $folder"
        }
        return [list id_w [expr {$id / 10}] gm_id [expr {$gm / $id}] gds_id [expr {$gds / $id}] \
            ft [expr {$gm / (2 * $::tables_test::pi * $gate)}] cgg_w [expr {$gate / 10}]]
    }
}

foreach {name device l vds vsb vgs} {
    nmos sg13_hv_nmos 2 1.65 1 0.9
    pmos sg13_hv_pmos 1 3 1 1.2
} {
    test tables-6-$name "$device $l um at VDS $vds V, VSB $vsb V, VGS $vgs V equals a direct operating point" -body {
        lassign [::tables_test::load $::tables_test::cases/tt_27.tsv] header rows
        set row [lsearch -inline -regexp [lmap row $rows {join [dict values $row] " "}] "^$device $l $vds $vsb $vgs "]
        if {$row eq ""} {error "no table row"}
        set table [dict create {*}[join [lmap column $::tables_test::columns value $row {list $column $value}]]]
        set direct [::tables_test::operating_point $name $device $l $vds $vsb $vgs]
        set wrong {}
        dict for {column value} $direct {
            if {abs([dict get $table $column] / $value - 1) > 1e-4} {
                lappend wrong "$column: table [dict get $table $column], operating point $value"
            }
        }
        set wrong
    } -result {}
}

# Tables in use: damaged, foreign and stale tables stop the sizer, and the build rule
# follows the builder, its deck and the kit's content

namespace eval ::tables_test {
    # Copy of the kit's files that the label reads, keeping their times
    proc kit_copy {name} {
        variable scratch
        set source [file join $::env(PDK_ROOT) ihp-sg13g2]
        set target [file normalize [file join $scratch $name]]
        file delete -force $target
        foreach path [list {*}[::lofty::tables::model_files $source] [file join $source CHANGELOG.md] \
                [file join $source libs.tech ngspice models sg13g2_moshv_parm.lib]] {
            set relative [string range $path [string length $source] end]
            set copy $target/ihp-sg13g2$relative
            file mkdir [file dirname $copy]
            file copy -force $path $copy
            file mtime $copy [file mtime $path]
        }
        return $target
    }

    # One byte of the parameter library changed, with its old time kept
    proc kit_changed {name} {
        set kit [kit_copy $name]
        set path $kit/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib
        set time [file mtime $path]
        set text [read_text $path]
        write_text $path "$text*\n"
        file mtime $path $time
        return $kit
    }

    # The built tables, linked, with one table replaced by TEXT
    proc tables_copy {name corner text} {
        variable scratch
        set folder [file normalize [file join $scratch $name]]
        file delete -force $folder
        file mkdir $folder
        foreach path [glob -directory build/tables *.tsv] {
            file link -symbolic $folder/[file tail $path] [file normalize $path]
        }
        file delete $folder/$corner.tsv
        write_text $folder/$corner.tsv $text
        return $folder
    }

    proc size_with {folder} {
        variable tclsh
        variable scratch
        set failed [catch {exec $tclsh bin/lofty-pulse size lfc -tables $folder -out $scratch/size-out \
            -work $scratch/size-work 2>@1} output]
        regsub {\n?child process exited abnormally$} $output {} output
        return [list $failed [lindex [split [string trim $output] \n] end]]
    }

    # make -n of one table with the given kit and stamp, the builder's own files held old
    proc make_dry {kit stamp args} {
        set names {PDK_ROOT MAKEFLAGS MAKELEVEL MFLAGS}
        set saved {}
        foreach name $names {
            if {[info exists ::env($name)]} {dict set saved $name $::env($name)}
        }
        try {
            set ::env(PDK_ROOT) $kit
            unset -nocomplain ::env(MAKEFLAGS) ::env(MAKELEVEL) ::env(MFLAGS)
            catch {exec make -n {*}$args KIT_STAMP=$stamp build/tables/tt_27.tsv 2>@1} output
        } finally {
            foreach name $names {
                if {[dict exists $saved $name]} {
                    set ::env($name) [dict get $saved $name]
                } else {
                    unset -nocomplain ::env($name)
                }
            }
        }
        return [regexp {lofty-pulse tables} $output]
    }

    proc need_built {} {
        if {![file readable build/tables/tt_27.tsv]} {error "build/tables/tt_27.tsv is missing: run make tables first"}
    }
}

test tables-3.4 {a kit copy keeps the label, one changed byte in an included parameter file changes it} -body {
    set label [dict get [::lofty::tables::kit] label]
    set saved $::env(PDK_ROOT)
    try {
        set ::env(PDK_ROOT) [::tables_test::kit_copy kit-same]
        set same [dict get [::lofty::tables::kit] label]
        set ::env(PDK_ROOT) [::tables_test::kit_changed kit-changed]
        set changed [dict get [::lofty::tables::kit] label]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    list [expr {$same eq $label}] [expr {$changed eq $label}]
} -result {1 0}

test tables-7.1 {the sizer stops on a table with its last two bytes cut} -setup {
    ::tables_test::need_built
    set text [::tables_test::read_text build/tables/tt_27.tsv]
    set folder [::tables_test::tables_copy cut tt_27 [string range $text 0 end-2]]
} -body {
    ::tables_test::size_with $folder
} -match glob -result {1 {lofty-pulse size: error: recipe recipes/lfc.tcl: table */cut/tt_27.tsv: the last line has no line end, so the file is cut short}}

test tables-7.2 {the sizer stops on a table with one row deleted} -setup {
    ::tables_test::need_built
    set lines [split [::tables_test::read_text build/tables/tt_27.tsv] \n]
    set folder [::tables_test::tables_copy deleted tt_27 [join [lreplace $lines 15697 15697] \n]]
} -body {
    ::tables_test::size_with $folder
} -match glob -result {1 {* has 144 VGS points, the grid 145}}

test tables-7.3 {the sizer stops on a table of another kit} -setup {
    ::tables_test::need_built
    set text [::tables_test::read_text build/tables/tt_27.tsv]
    regsub -line {^# kit\t.*$} $text "# kit\tnokit" text
    set folder [::tables_test::tables_copy foreign tt_27 $text]
} -body {
    ::tables_test::size_with $folder
} -match glob -result {1 {*/foreign/tt_27.tsv was built for nokit, the kit in use is ihp-sg13g2 *}}

test tables-7.4 {a newer deck template or builder remakes the tables} -setup {
    ::tables_test::need_built
    set stamp [file normalize $::tables_test::scratch/stamp-deck/kit.label]
    ::tables_test::write_text $stamp "[dict get [::lofty::tables::kit] label]\n"
    file mtime $stamp 946684800
} -body {
    list [::tables_test::make_dry $::env(PDK_ROOT) $stamp -o tool/tables.tcl -o tool/templates/tables.sp] \
        [::tables_test::make_dry $::env(PDK_ROOT) $stamp -o tool/tables.tcl -W tool/templates/tables.sp] \
        [::tables_test::make_dry $::env(PDK_ROOT) $stamp -W tool/tables.tcl -o tool/templates/tables.sp]
} -result {0 1 1}

test tables-7.5 {a kit with a changed parameter file and its old file times remakes the tables} -setup {
    ::tables_test::need_built
    set label [dict get [::lofty::tables::kit] label]
    set same [::tables_test::kit_copy make-same]
    set changed [::tables_test::kit_changed make-changed]
} -body {
    set results {}
    foreach kit [list $same $changed] name {same changed} {
        set stamp [file normalize $::tables_test::scratch/stamp-$name/kit.label]
        ::tables_test::write_text $stamp "$label\n"
        file mtime $stamp 946684800
        lappend results [::tables_test::make_dry $kit $stamp -o tool/tables.tcl -o tool/templates/tables.sp]
    }
    set results
} -result {0 1}

cleanupTests
