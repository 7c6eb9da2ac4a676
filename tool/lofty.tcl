# lofty-pulse package: loads every part of the tool
namespace eval ::lofty {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

foreach part {spec sizes tables lookup solver spice recipe size schematic matching compare} {
    source [file join $::lofty::root tool $part.tcl]
}
