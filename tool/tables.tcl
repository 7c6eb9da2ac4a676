# gm/ID, gds/ID and fT tables from ngspice DC sweeps

package require Tcl 8.6

namespace eval ::lofty::tables {
    variable here [file dirname [file normalize [info script]]]
    variable template [file join $here templates tables.sp]

    variable processes {tt ss ff}
    variable temperatures {m40 -40 27 27 125 125}
    variable defaults {
        -out build/tables
        -corners {}
        -jobs {}
        -nmos-lengths {0.45 0.6 0.8 1 1.5 2 3 5 10}
        -pmos-lengths {0.4 0.6 0.8 1 1.5 2 3 5 10}
        -vds {0.05 0.1 0.2 0.5 1.0 1.65 2.5 3.0 3.6}
        -vsb {0 0.5 1.0 1.5}
        -vgs-step 0.025
        -per-length 0
    }

    # Lengths outside the model's fitted range are refused
    variable devices {
        nmos {model sg13_hv_nmos psp nsg13_hv_nmos prefix xn lmin 0.45 lmax 10}
        pmos {model sg13_hv_pmos psp nsg13_hv_pmos prefix xp lmin 0.4 lmax 10}
    }
    variable width 10
    variable vgsMax 3.6
    variable biasMax 3.6
    variable params {ids gm gds vth cgg cgsol cgdol}
    variable columns {device l vds vsb vgs id_w gm_id gds_id ft vth cgg_w}
    variable pi [expr {acos(-1)}]

    variable state
}

proc ::lofty::tables::corner_names {} {
    variable processes
    variable temperatures
    set names {}
    foreach process $processes {
        foreach {suffix temp} $temperatures {lappend names ${process}_$suffix}
    }
    return $names
}

proc ::lofty::tables::corner_parts {corner} {
    variable temperatures
    regexp {^([a-z]+)_([a-z0-9]+)$} $corner -> process suffix
    return [list $process [dict get $temperatures $suffix]]
}

# Options

proc ::lofty::tables::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc ::lofty::tables::numbers {option text low high} {
    set values {}
    foreach item [regexp -all -inline {[^\s,]+} $text] {
        if {![is_number $item]} {error "option $option: '$item' is not a number"}
        if {$item < $low || $item > $high} {
            error "option $option: $item is outside $low to $high"
        }
        lappend values [expr {double($item)}]
    }
    if {![llength $values]} {error "option $option: no values given"}
    return [lsort -real -unique $values]
}

proc ::lofty::tables::options {arguments} {
    variable defaults
    variable devices
    variable vgsMax
    variable biasMax

    set given $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {$name eq "-per-length"} {
            dict set given -per-length 1
            continue
        }
        if {![dict exists $defaults $name]} {
            error "unknown option '$name' (options: [join [dict keys $defaults] {, }])"
        }
        if {![llength $arguments]} {error "option $name needs a value"}
        set arguments [lassign $arguments value]
        dict set given $name $value
    }

    set options [dict create out [file normalize [dict get $given -out]]]
    dict set options perLength [dict get $given -per-length]

    # Corners in the order given, each once
    set known [corner_names]
    set corners {}
    foreach corner [regexp -all -inline {[^\s,]+} [dict get $given -corners]] {
        if {$corner ni $known} {
            error "unknown corner '$corner' (corners: [join $known {, }])"
        }
        if {$corner ni $corners} {lappend corners $corner}
    }
    if {![llength $corners]} {set corners $known}
    dict set options corners $corners

    set jobs [dict get $given -jobs]
    if {$jobs eq ""} {
        if {[catch {exec nproc} jobs] || ![string is integer -strict $jobs]} {
            error "cannot count the cores with nproc, give -jobs"
        }
        set jobs [expr {min($jobs, 9)}]
    } elseif {![string is integer -strict $jobs] || $jobs < 1} {
        error "option -jobs: '$jobs' is not a whole number of at least 1"
    }
    dict set options jobs $jobs

    dict for {kind device} $devices {
        dict set options lengths $kind [numbers -$kind-lengths \
            [dict get $given -$kind-lengths] [dict get $device lmin] [dict get $device lmax]]
    }
    dict set options vds [numbers -vds [dict get $given -vds] 0 $biasMax]
    dict set options vsb [numbers -vsb [dict get $given -vsb] 0 $biasMax]

    # The sweep must land exactly on its end point
    set step [dict get $given -vgs-step]
    if {![is_number $step] || $step <= 0 || $step > $vgsMax} {
        error "option -vgs-step: '$step' is not a step between 0 and $vgsMax V"
    }
    set count [expr {$vgsMax / $step}]
    if {abs($count - round($count)) > 1e-6} {
        error "option -vgs-step: $step V does not divide $vgsMax V into whole steps"
    }
    dict set options step [expr {double($step)}]
    dict set options points [expr {round($count) + 1}]
    return $options
}

# Kit files and the version line

# Every file that an hv MOS deck reads, through the corner library and .spiceinit
proc ::lofty::tables::model_files {kit} {
    set ngspice [file join $kit libs.tech ngspice]
    set files [list [file join $ngspice .spiceinit] [file join $ngspice osdi psp103.osdi] \
        [file join $ngspice models cornerMOShv.lib]]
    foreach pattern {sg13g2_moshv_*.lib sg13g2_svaricaphv_*.lib} {
        lappend files {*}[lsort [glob -nocomplain -directory [file join $ngspice models] $pattern]]
    }
    return $files
}

proc ::lofty::tables::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set files [dict create \
        spiceinit [file join $kit libs.tech ngspice .spiceinit] \
        corners [file join $kit libs.tech ngspice models cornerMOShv.lib] \
        models [file join $kit libs.tech ngspice models sg13g2_moshv_mod.lib] \
        parameters [file join $kit libs.tech ngspice models sg13g2_moshv_parm.lib] \
        osdi [file join $kit libs.tech ngspice osdi psp103.osdi] \
        changelog [file join $kit CHANGELOG.md]]
    dict for {key path} $files {
        if {![file isfile $path] || ![file readable $path]} {error "kit file $path is missing"}
    }

    set stream [open [dict get $files changelog]]
    set heading ""
    while {[gets $stream line] >= 0} {
        if {[regexp {^##\s+(\S.*?)\s*$} $line -> heading]} break
    }
    close $stream
    if {$heading eq ""} {error "kit file [dict get $files changelog] has no version heading"}

    # CRC-32 names the model set; it is for a changed kit, not a hostile one
    set checksum 0
    foreach path [model_files $kit] {
        set stream [open $path rb]
        set checksum [zlib crc32 [read $stream] $checksum]
        close $stream
    }
    dict set files label [format "ihp-sg13g2 (CHANGELOG %s, models crc32 %08x)" $heading $checksum]
    return $files
}

# Decks

proc ::lofty::tables::instance {kind index} {
    variable devices
    return [dict get $devices $kind prefix]$index
}

proc ::lofty::tables::vector {kind index param} {
    variable devices
    return "@n.[instance $kind $index].[dict get $devices $kind psp]\[$param\]"
}

# Instances are counted within each device kind (xn1, xn2, xp1)
proc ::lofty::tables::numbered {entries} {
    set counts {nmos 0 pmos 0}
    set result {}
    foreach entry $entries {
        lassign $entry kind length
        dict incr counts $kind
        lappend result $kind $length [dict get $counts $kind]
    }
    return $result
}

proc ::lofty::tables::spice_number {value} {
    return [format %.10g $value]
}

# One deck sweeps every entry {kind length} at every VDS and VSB
proc ::lofty::tables::write_deck {folder corner entries options} {
    variable template
    variable devices
    variable width
    variable vgsMax
    variable params

    lassign [corner_parts $corner] process temp
    set lines {}
    set saves {}
    set vectors {}
    foreach {kind length index} [numbered $entries] {
        lappend lines [format "%s drain_%s gate_%s 0 bulk_%s %s w=%gu l=%gu" \
            [instance $kind $index] $kind $kind $kind [dict get $devices $kind model] $width $length]
        set own {}
        foreach param $params {lappend own [vector $kind $index $param]}
        lappend saves "save [join $own]"
        lappend vectors {*}$own
    }

    set sweeps {}
    set sweep 0
    foreach vds [dict get $options vds] {
        foreach vsb [dict get $options vsb] {
            incr sweep
            lappend sweeps \
                "alter vdrain_nmos dc=[spice_number $vds]" \
                "alter vdrain_pmos dc=[spice_number [expr {-$vds}]]" \
                "alter vbulk_nmos dc=[spice_number [expr {-$vsb}]]" \
                "alter vbulk_pmos dc=[spice_number $vsb]" \
                "dc vgate 0 [spice_number $vgsMax] [spice_number [dict get $options step]]" \
                "wrdata sweep$sweep.txt [join $vectors]" \
                ""
        }
    }

    set stream [open $template]
    set text [read $stream]
    close $stream
    set text [string map [list \
        @CORNER@ $corner @PROCESS@ $process @TEMP@ $temp \
        @DEVICES@ [join $lines \n] @SAVES@ [join $saves \n] @SWEEPS@ [join $sweeps \n]] $text]
    set stream [open [file join $folder deck.sp] w]
    puts -nonewline $stream $text
    close $stream
}

# Results of one run as {kind length} -> param -> values, in VDS, VSB, VGS order
proc ::lofty::tables::read_run {folder entries options} {
    variable params
    set log [file join $folder ngspice.log]
    set points [dict get $options points]
    set step [dict get $options step]
    set sweeps [expr {[llength [dict get $options vds]] * [llength [dict get $options vsb]]}]

    set results {}
    for {set sweep 1} {$sweep <= $sweeps} {incr sweep} {
        set path [file join $folder sweep$sweep.txt]
        if {![file isfile $path]} {error "ngspice wrote no $path (see $log)"}
        set stream [open $path]
        set lines [split [string trimright [read $stream] \n] \n]
        close $stream

        set header [lindex $lines 0]
        set rows [lrange $lines 1 end]
        if {[llength $rows] != $points} {
            error "$path holds [llength $rows] points, expected $points (see $log)"
        }
        set where {}
        foreach {kind length index} [numbered $entries] {
            foreach param $params {
                set column [lsearch -exact $header [vector $kind $index $param]]
                if {$column < 0} {error "$path has no [vector $kind $index $param] (see $log)"}
                dict set where "$kind $length $param" $column
            }
        }

        # One pass over the text refuses nan and inf, which pass string is double
        if {![regexp {^[-+0-9.eE \n]*$} [join $rows \n]]} {
            set line [lsearch -regexp $rows {[^-+0-9.eE ]}]
            set value [lsearch -inline -regexp [lindex $rows $line] {[^-+0-9.eE]}]
            error "$path line [expr {$line + 2}]: '$value' is not a number"
        }
        set number 0
        foreach row $rows {
            if {[llength $row] != [llength $header]} {
                error "$path line [expr {$number + 2}] is short (see $log)"
            }
            foreach value $row {
                if {![string is double -strict $value]} {
                    error "$path line [expr {$number + 2}]: '$value' is not a number"
                }
            }
            if {abs([lindex $row 0] - $number * $step) > 1e-6} {
                error "$path line [expr {$number + 2}]: sweep at [lindex $row 0] V, expected [expr {$number * $step}] V"
            }
            incr number
        }
        dict for {key column} $where {
            dict lappend results $key {*}[lmap row $rows {lindex $row $column}]
        }
    }
    return $results
}

# Table

# Checksum of the builder and its deck template, which a table must match when it is loaded
proc ::lofty::tables::builder {} {
    variable here
    variable template
    set checksum 0
    foreach path [list [file join $here tables.tcl] $template] {
        set stream [open $path rb]
        set checksum [zlib crc32 [read $stream] $checksum]
        close $stream
    }
    return [format "crc32 %08x" $checksum]
}

# Header of a table: the grid it must hold, its row count and a checksum of the rows,
# so that a damaged or foreign table is refused when it is loaded
proc ::lofty::tables::header {process temp label vgs grids rows} {
    variable columns
    set lines [list "# lofty-pulse table, generated by lofty-pulse tables from ngspice DC sweeps" \
        "# corner\t$process" "# temp\t$temp" "# kit\t$label" "# builder\t[builder]" "# vgs\t[join $vgs]"]
    dict for {device grid} $grids {
        lappend lines "# device\t[list $device {*}$grid]"
    }
    lappend lines "# rows\t[llength $rows]" \
        [format "# crc32\t%08x" [zlib crc32 [join $rows \n]]] [join $columns \t]
    return $lines
}

proc ::lofty::tables::write_table {path corner label entries results options} {
    variable devices
    variable width
    variable params
    variable pi
    variable vgsMax

    lassign [corner_parts $corner] process temp
    set points [dict get $options points]
    set step [dict get $options step]
    set drains [lmap value [dict get $options vds] {format %.6g $value}]
    set bulks [lmap value [dict get $options vsb] {format %.6g $value}]
    set rows {}
    set lengths {}
    foreach entry $entries {
        lassign $entry kind length
        set device [dict get $devices $kind model]
        dict lappend lengths $device [format %.6g $length]
        foreach param $params {
            set $param [dict get $results "$entry $param"]
        }
        set index 0
        set most [tcl::mathfunc::max {*}$ids]
        if {$most <= 0} {error "$device l=$length: no drain current at any point"}
        foreach vds [dict get $options vds] {
            foreach vsb [dict get $options vsb] {
                for {set point 0} {$point < $points} {incr point} {
                    set id [lindex $ids $index]
                    set gmValue [lindex $gm $index]
                    set gdsValue [lindex $gds $index]
                    set gate [expr {[lindex $cgg $index] + [lindex $cgsol $index] + [lindex $cgdol $index]}]
                    if {$gate <= 0} {
                        error "$device l=$length vds=$vds vsb=$vsb: gate capacitance $gate F is not positive"
                    }
                    if {$id > 0} {
                        set gmId [expr {$gmValue / $id}]
                        set gdsId [expr {$gdsValue / $id}]
                    } else {
                        set gmId 0
                        set gdsId 0
                    }
                    lappend rows [format "%s\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g" \
                        $device $length $vds $vsb [expr {$point * $step}] [expr {$id / $width}] \
                        $gmId $gdsId [expr {$gmValue / (2 * $pi * $gate)}] [lindex $vth $index] \
                        [expr {$gate / $width}]]
                    incr index
                }
            }
        }
    }

    set grids [dict map {device list} $lengths {dict create l $list vds $drains vsb $bulks}]
    set vgs [list 0 [format %.6g $vgsMax] [format %.6g $step]]
    set temporary $path.partial
    set stream [open $temporary w]
    try {
        puts $stream [join [header $process $temp $label $vgs $grids $rows] \n]
        puts $stream [join $rows \n]
        close $stream
    } on error {message details} {
        catch {close $stream}
        file delete $temporary
        return -options $details $message
    }
    file rename -force $temporary $path
    return [llength $rows]
}

# Runs

proc ::lofty::tables::entries {options} {
    set entries {}
    foreach kind {nmos pmos} {
        foreach length [dict get $options lengths $kind] {lappend entries [list $kind $length]}
    }
    return $entries
}

# Every corner's run folder is made afresh so that no old sweep file is read
proc ::lofty::tables::prepare {options files} {
    set runs {}
    foreach corner [dict get $options corners] {
        set folder [file join [dict get $options out] run $corner]
        file delete -force $folder
        if {[dict get $options perLength]} {
            foreach entry [entries $options] {
                dict lappend runs $corner [file join $folder [format %s_%g {*}$entry]] [list $entry]
            }
        } else {
            dict lappend runs $corner $folder [entries $options]
        }
    }
    dict for {corner list} $runs {
        foreach {folder entries} $list {
            file mkdir $folder
            file copy [dict get $files spiceinit] [file join $folder .spiceinit]
            write_deck $folder $corner $entries $options
        }
    }
    return $runs
}

# Tables are parsed and written by a child tclsh, so that they are made in parallel too
proc ::lofty::tables::convert {request} {
    set options [dict get $request options]
    set results {}
    foreach {folder entries} [dict get $request runs] {
        set results [dict merge $results [read_run $folder $entries $options]]
    }
    write_table [dict get $request path] [dict get $request corner] [dict get $request label] \
        [entries $options] $results $options
}

proc ::lofty::tables::start {job} {
    variable state
    set saved [pwd]
    set hadPdk [info exists ::env(PDK)]
    if {$hadPdk} {set oldPdk $::env(PDK)}
    set ::env(PDK) ihp-sg13g2
    cd [dict get $job folder]
    try {
        set channel [open |[concat [dict get $job command] [list 2>@1]] r]
    } finally {
        cd $saved
        if {$hadPdk} {set ::env(PDK) $oldPdk} else {unset ::env(PDK)}
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::lofty::tables::finished $channel]
    dict set job start [clock milliseconds]
    dict set job output ""
    dict set state(running) $channel $job
}

proc ::lofty::tables::fill {} {
    variable state
    while {!$state(stopped) && [llength $state(queue)] && [dict size $state(running)] < $state(limit)} {
        set state(queue) [lassign $state(queue) job]
        if {[catch {start $job} message]} {
            set state(stopped) 1
            lappend state(done) [dict merge $job [list status 1 output $message start 0 end 0]]
        }
    }
}

# An error inside the handler would otherwise go unseen and leave the builder waiting
proc ::lofty::tables::finished {channel} {
    variable state
    if {[catch {collect $channel} message]} {
        set state(stopped) 1
        lappend state(done) [dict create kind failure corner "" folder "" status 1 output $message]
        set state(event) 1
    }
}

proc ::lofty::tables::collect {channel} {
    variable state
    set job [dict get $state(running) $channel]
    dict append job output [read $channel]
    dict set state(running) $channel $job
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message details]} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
        if {[lindex $code 0] ne "CHILDSTATUS"} {dict append job output $message}
    }
    dict unset state(running) $channel
    lappend state(done) [dict merge $job [list status $status end [clock milliseconds]]]
    if {$status != 0} {set state(stopped) 1}
    fill
    set state(event) 1
}

proc ::lofty::tables::stop_all {} {
    variable state
    set state(stopped) 1
    dict for {channel job} $state(running) {
        foreach process [pid $channel] {catch {exec kill $process}}
        catch {close $channel}
        if {[dict get $job kind] eq "table"} {
            file delete [file join [dict get $job folder] [dict get $job corner].tsv.partial]
        }
    }
    set state(running) {}
}

proc ::lofty::tables::run_all {runs options files} {
    variable state
    variable here

    set queue {}
    dict for {corner list} $runs {
        foreach {folder entries} $list {
            lappend queue [dict create kind ngspice corner $corner folder $folder \
                command [list ngspice -b deck.sp]]
        }
    }
    array set state [list running {} done {} queue $queue limit [dict get $options jobs] stopped 0 event 0]
    set began [clock milliseconds]
    set left [dict map {corner list} $runs {expr {[llength $list] / 2}}]
    set first {}
    set written 0

    try {
        fill
        while {[dict size $state(running)] || [llength $state(done)]} {
            if {![llength $state(done)]} {vwait ::lofty::tables::state(event)}
            set done $state(done)
            set state(done) {}
            foreach job $done {
                set corner [dict get $job corner]
                set folder [dict get $job folder]
                if {[dict get $job kind] eq "ngspice"} {
                    set log [file join $folder ngspice.log]
                    set stream [open $log w]
                    puts -nonewline $stream [dict get $job output]
                    close $stream
                    if {[dict get $job status] != 0} {
                        error "ngspice failed for $corner (exit [dict get $job status], see $log)"
                    }
                    if {![dict exists $first $corner] || [dict get $job start] < [dict get $first $corner]} {
                        dict set first $corner [dict get $job start]
                    }
                    dict incr left $corner -1
                    if {[dict get $left $corner] == 0} {
                        # The table goes ahead of the remaining simulations
                        set request [dict create corner $corner runs [dict get $runs $corner] options $options \
                            path [file join [dict get $options out] $corner.tsv] label [dict get $files label]]
                        set state(queue) [linsert $state(queue) 0 [dict create kind table corner $corner \
                            folder [dict get $options out] \
                            command [list [info nameofexecutable] [file join $here tables.tcl] convert $request]]]
                        fill
                    }
                } else {
                    set output [string trim [dict get $job output]]
                    if {[dict get $job status] != 0 || ![string is integer -strict $output]} {
                        if {$output eq ""} {set output "table for $corner failed (exit [dict get $job status])"}
                        error [lindex [split $output \n] 0]
                    }
                    set seconds [expr {([dict get $job end] - [dict get $first $corner]) / 1000.0}]
                    puts [format "tables: %s done, %d rows, %.1f s" $corner $output $seconds]
                    flush stdout
                    incr written
                }
            }
        }
    } on error {message details} {
        stop_all
        return -options $details $message
    }
    return [list $written [expr {([clock milliseconds] - $began) / 1000.0}]]
}

proc ::lofty::tables::main {arguments} {
    set options [options $arguments]
    set files [kit]
    if {[auto_execok ngspice] eq ""} {error "ngspice is not on the PATH"}

    file mkdir [dict get $options out]
    set runs [prepare $options $files]
    lassign [run_all $runs $options $files] count seconds
    puts [format "tables: %d tables in %s, %.1f s" $count [dict get $options out] $seconds]
    return 0
}

# Child process that writes one table
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]
        && [lindex $::argv 0] eq "convert"} {
    if {[catch {puts [::lofty::tables::convert [lindex $::argv 1]]} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
