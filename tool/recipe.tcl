# Recipe context: what a recipe may call while it sizes a block
namespace eval ::lofty::recipe {
    variable state {}
}

proc ::lofty::recipe::reset {name spec workdir} {
    variable state
    set state [dict create name $name spec $spec workdir $workdir \
            sizes {} predictions {} unmet {} notes {}]
}

proc ::lofty::recipe::get {key} {
    variable state
    return [dict get $state $key]
}

# Table corner of a locked corner, optionally at another temperature
proc ::lofty::recipe::table_corner {corner {temp ""}} {
    set corners [dict get [get spec] corners]
    if {![dict exists $corners $corner]} {error "unknown corner $corner"}
    set entry [dict get $corners $corner]
    if {$temp eq ""} {set temp [dict get $entry temp]}
    set process [dict get $entry process]
    switch -- $temp {
        -40 {set suffix m40}
        27 {set suffix 27}
        125 {set suffix 125}
        default {error "no table at $temp C for corner $corner"}
    }
    return ${process}_$suffix
}

# The entry of VALUES (name value ...) that is worst in DIRECTION (max or min)
proc ::lofty::recipe::worst {values direction} {
    if {[llength $values] == 0 || [llength $values] % 2} {error "worst: needs name value pairs"}
    if {$direction ni {max min}} {error "worst: direction must be max or min, not $direction"}
    set best ""
    foreach {name value} $values {
        if {![string is double -strict $value]} {error "worst: $name has no number ($value)"}
        if {$best eq "" || ($direction eq "max" && $value > $bestValue)
                || ($direction eq "min" && $value < $bestValue)} {
            set best $name
            set bestValue $value
        }
    }
    return [list $best $bestValue]
}

# Matching constant A (mV um) of DEVICE at a table corner, from lofty-pulse matching
proc ::lofty::recipe::matching {device corner} {
    set path [file join $::lofty::lookup::folder matching.tsv]
    if {![file readable $path]} {error "matching table $path: not readable (lofty-pulse matching builds it)"}
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 1] ne [join {corner device w l pairs seed sigma_pair_mv avt_mv_um} \t]} {
        error "matching table $path: unexpected header"
    }
    foreach line [lrange $lines 2 end] {
        set fields [split $line \t]
        if {[llength $fields] != 8} {error "matching table $path: bad line '$line'"}
        if {[lindex $fields 0] eq $corner && [lindex $fields 1] eq $device} {
            set value [lindex $fields 7]
            if {![string is double -strict $value] || $value <= 0} {error "matching table $path: bad constant '$value'"}
            return $value
        }
    }
    error "matching table $path: no $device at $corner"
}

# Mismatch constants of an hv DEVICE in the kit's ngspice models: the VT constant
# (V um), the mobility factor's (fraction um), and the absolute width and length
# deviations (um), each one sigma for one device
proc ::lofty::recipe::kit_mismatch {device {path ""}} {
    if {![regexp {^sg13_hv_(nmos|pmos)$} $device -> kind]} {error "kit mismatch: no constants for '$device'"}
    if {$path eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {error "kit mismatch: PDK_ROOT is not set"}
        set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_mismatch.lib]
    }
    if {![file isfile $path] || ![file readable $path]} {error "kit mismatch $path: not readable"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set constants {}
    foreach {key scale} {delvto 1 factuo 1 dw 1e6 dl 1e6} {
        set name sg13g2_hv_${kind}_${key}_mm
        set found [regexp -all -inline -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {error "kit mismatch $path: $name is not given exactly once"}
        set value [lindex $found 1]
        if {![string is double -strict $value] || $value <= 0} {error "kit mismatch $path: $name is '$value'"}
        dict set constants $key [expr {$value * $scale}]
    }
    return $constants
}

# The sizes file's own rule, so that the sizer never writes a file that its readers refuse
proc ::lofty::recipe::device {cell name model params} {
    variable state
    set params [dict merge [dict create model $model] $params]
    set fault [::lofty::sizes::fault $params]
    if {$fault ne ""} {error "device $cell $name $fault"}
    dict set state sizes $cell $name $params
}

# A prediction at one of signoff's points, with the band that measured/predicted must lie in
proc ::lofty::recipe::predict {row point value unit band} {
    variable state
    set rows [dict get $state spec rows]
    if {![dict exists $rows $row]} {error "predict: no row $row in the specification"}
    if {![string is double -strict $value]} {error "predict: $row at $point has no number ($value)"}
    lassign $band low high
    if {[llength $band] != 2 || ![string is double -strict $low] || ![string is double -strict $high]} {
        error "predict: $row band must be two numbers"
    }

    # Written as the legal case, so that NaN, which compares false, is refused
    if {!($low > 0.5 && $low <= 1.0 && $high >= 1.0 && $high < 2.0 && $high < 2.0 * $low && $high > $low)} {
        error "predict: $row band {$band} must hold 1, lie strictly between 0.5 and 2 and be narrower than a factor of two"
    }
    dict lappend state predictions [list $row $point $value $unit $low $high]
}

proc ::lofty::recipe::unmet {row reason} {
    variable state
    dict lappend state unmet [list $row $reason]
}

proc ::lofty::recipe::note {text} {
    variable state
    dict lappend state notes $text
    puts "  $text"
}

# Time for a latch to grow an imbalance from START to FINAL volts, tau = C / gm
proc ::lofty::recipe::regeneration {capacitance gm start final} {
    foreach {name value} [list capacitance $capacitance gm $gm start $start final $final] {
        if {![string is double -strict $value] || $value <= 0} {
            error "regeneration: $name must be a positive number ($value)"
        }
    }
    if {$start >= $final} {
        error "regeneration: start $start V must lie below final $final V"
    }
    expr {$capacitance / $gm * log($final / $start)}
}

proc ::lofty::recipe::spice {tag deck names} {
    return [::lofty::spice::run [get workdir] $tag $deck $names]
}

# Evaluates the recipe file in a namespace that sees the procedures above
proc ::lofty::recipe::evaluate {path} {
    if {![file readable $path]} {error "recipe $path: not readable"}
    namespace eval ::lofty::recipe::run {}
    foreach command {table_corner worst matching kit_mismatch device predict unmet note spice get regeneration} {
        interp alias {} ::lofty::recipe::run::$command {} ::lofty::recipe::$command
    }
    interp alias {} ::lofty::recipe::run::lookup {} ::lofty::lookup::at
    interp alias {} ::lofty::recipe::run::by_vgs {} ::lofty::lookup::by_vgs
    interp alias {} ::lofty::recipe::run::solve {} ::lofty::solve
    set ::lofty::recipe::run::spec [get spec]
    try {
        namespace eval ::lofty::recipe::run [list source $path]
    } on error {message options} {
        error "recipe $path: [lindex [split $message \n] 0]"
    } finally {
        namespace delete ::lofty::recipe::run
    }
}
