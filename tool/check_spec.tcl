# Compare a specification dict with its signoff limits files

source [file join [file dirname [info script]] spec.tcl]

if {[llength $argv] < 2} {
    puts "error: usage: tclsh tool/check_spec.tcl SPECFILE TOMLFILE..."
    exit 2
}
set specPath [lindex $argv 0]

try {
    set lines [::lofty::spec::compare $specPath {*}[lrange $argv 1 end]]
    set spec [::lofty::spec::load $specPath]
} on error message {
    puts "error: [string map {\n " "} $message]"
    exit 2
}

if {[llength $lines] > 0} {
    foreach line $lines {
        puts $line
    }
    puts "spec $specPath: [llength $lines] differences"
    exit 1
}
set rows [dict size [dict get $spec rows]]
set corners [dict size [dict get $spec corners]]
puts "spec $specPath: matches $rows rows and $corners corners"
exit 0
