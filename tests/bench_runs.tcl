# Runs of a testbench on stand-in cells, shared by the bench tests. The caller sets
# ::scratch (a folder for the runs) and ::cases (the folder of the stand-ins).

# Runs DECK on the stand-in NETLIST at tt, 3.3 V and 27 C in its own folder and returns
# the exit status, the last line that study.sh printed and the ngspice log.
proc study {name deck netlist args} {
    set folder $::scratch/$name
    set status 0
    if {[catch {exec sh tool/study.sh $folder $deck $::cases/$netlist tt 3.3 27 {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set log ""
    if {[file readable $folder/run.log]} {
        set handle [open $folder/run.log]
        set log [read $handle]
        close $handle
    }
    list $status [lindex [split [string trim $output] \n] end] $log
}

# The log of a run that must succeed
proc bench_run {name deck netlist args} {
    lassign [study $name $deck $netlist {*}$args] status line log
    if {$status != 0} {
        error "$name: $line"
    }
    return $log
}

proc lines_matching {log pattern} {
    llength [lsearch -all -regexp [split $log \n] $pattern]
}
