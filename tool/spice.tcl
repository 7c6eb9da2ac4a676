# Small ngspice runs for the recipes: one deck, one folder, one thread
namespace eval ::lofty::spice {
    variable count 0
}

# Runs DECK (text) in a fresh folder under BASE and returns the printed
# "name = value" figures as a dict. NAMES lists the figures that must appear.
proc ::lofty::spice::run {base tag deck names} {
    variable count
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
        error "PDK_ROOT does not name a folder with ihp-sg13g2"
    }
    if {[auto_execok ngspice] eq ""} {error "ngspice is not on the path"}
    incr count
    set dir [file join $base [format %03d_%s $count $tag]]
    file delete -force $dir
    file mkdir $dir
    file copy $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $dir
    set handle [open [file join $dir deck.sp] w]
    puts $handle $deck
    close $handle

    set here [pwd]
    cd $dir
    set ::env(PDK) ihp-sg13g2
    set failed [catch {exec ngspice -b deck.sp > run.log 2>@1} message]
    cd $here
    set handle [open [file join $dir run.log]]
    set log [read $handle]
    close $handle
    if {$failed} {error "ngspice failed in $dir: [lindex [split $message \n] 0]"}
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {error "ngspice reported '$line' in $dir"}

    # After gmin and source stepping fail, ngspice takes the end of a pseudo-transient as the
    # operating point. For a leakage of a few pA that state was off by orders of magnitude.
    if {[string match "*source stepping failed*" $log]} {
        error "ngspice found no operating point in $dir (gmin and source stepping failed)"
    }

    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {error "ngspice printed no $name in $dir"}
    }
    return $figures
}
