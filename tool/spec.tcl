# Specification dicts and their comparison with the signoff limits files

package require Tcl 8.6
package require json

namespace eval ::lofty::spec {
    variable bridge [file join [file dirname [file normalize [info script]]] toml2json.py]

    # Key kinds
    variable cornerKeys {
        process string
        vdd number
        temp number
        res string
        cap string
        params dict
    }
    variable rowKeys {
        figure string
        cell string
        min number
        max number
        unit string
        at conditions
        corners list
        samples number
        statistic string
        stretch boolean
        reason string
        about string
    }
}

# Value checks

proc ::lofty::spec::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Duplicate keys are refused because dict would keep only the last one,
# which hides a row typed twice.
proc ::lofty::spec::is_dict {value} {
    if {![string is list $value] || [llength $value] % 2} {
        return 0
    }
    expr {[dict size $value] * 2 == [llength $value]}
}

proc ::lofty::spec::kind_error {kind value} {
    switch -- $kind {
        string {
            return ""
        }
        number {
            if {![is_number $value]} {
                return "is not a number: \"$value\""
            }
        }
        boolean {
            if {$value ni {true false}} {
                return "is not true or false: \"$value\""
            }
        }
        list {
            if {![string is list $value]} {
                return "is not a list: \"$value\""
            }
        }
        dict {
            if {![is_dict $value]} {
                return "is not a dict: \"$value\""
            }
        }
        conditions {
            if {![is_dict $value]} {
                return "is not a dict: \"$value\""
            }
            dict for {name item} $value {
                if {![string is list $item]} {
                    return "has a condition $name that is not a list: \"$item\""
                }
            }
        }
        default {
            error "unknown key kind $kind"
        }
    }
    return ""
}

proc ::lofty::spec::same_scalar {a b} {
    if {[is_number $a] && [is_number $b]} {
        return [expr {double($a) == double($b)}]
    }
    expr {$a eq $b}
}

proc ::lofty::spec::same_list {a b} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {![same_scalar $x $y]} {
            return 0
        }
    }
    return 1
}

proc ::lofty::spec::same_value {kind a b} {
    switch -- $kind {
        string {
            return [expr {$a eq $b}]
        }
        number {
            return [expr {double($a) == double($b)}]
        }
        boolean {
            return [expr {$a eq $b}]
        }
        list {
            return [same_list $a $b]
        }
        dict - conditions {
            if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} {
                return 0
            }
            dict for {name x} $a {
                set y [dict get $b $name]
                if {$kind eq "dict" ? ![same_scalar $x $y] : ![same_list $x $y]} {
                    return 0
                }
            }
            return 1
        }
    }
    error "unknown key kind $kind"
}

# Entry checks shared by both sides

proc ::lofty::spec::check_entry {where entry keys extra} {
    if {![is_dict $entry]} {
        error "$where is not a dict"
    }
    foreach key $extra {
        if {![dict exists $entry $key]} {
            error "$where has no $key"
        }
    }
    dict for {key value} $entry {
        if {$key in $extra} {
            continue
        }
        if {![dict exists $keys $key]} {
            error "$where has an unknown key $key"
        }
        set problem [kind_error [dict get $keys $key] $value]
        if {$problem ne ""} {
            error "$where: $key $problem"
        }
    }
}

# Spec file

proc ::lofty::spec::load {path} {
    variable cornerKeys
    variable rowKeys

    if {![file isfile $path] || ![file readable $path]} {
        error "spec $path: no such readable file"
    }
    set stream [open $path r]
    fconfigure $stream -encoding utf-8
    set script [read $stream]
    close $stream

    # The file runs in a safe interpreter with a command-count limit, so a stray
    # command or endless loop can neither touch files nor hang the check.
    set child [interp create -safe]
    interp limit $child command -value 100000
    try {
        $child eval $script
        if {![$child eval {info exists spec}]} {
            error "sets no variable spec"
        }
        set spec [$child eval {set spec}]
    } on error message {
        error "spec $path: [lindex [split $message \n] 0]"
    } finally {
        interp delete $child
    }

    try {
        if {![is_dict $spec]} {
            error "spec is not a dict"
        }
        foreach key {kind kit corners rows} {
            if {![dict exists $spec $key]} {
                error "spec has no $key"
            }
        }
        dict for {key value} $spec {
            if {$key ni {kind kit corners rows}} {
                error "spec has an unknown key $key"
            }
        }
        foreach {key label keys} [list corners corner $cornerKeys rows row $rowKeys] {
            set entries [dict get $spec $key]
            if {![is_dict $entries]} {
                error "$key is not a dict"
            }
            if {[dict size $entries] == 0} {
                error "$key is empty"
            }
            dict for {name entry} $entries {
                check_entry "$label $name" $entry $keys limits
            }
        }
    } on error message {
        error "spec $path: $message"
    }
    return $spec
}

# Limits files

proc ::lofty::spec::read_toml {path {what limits}} {
    variable bridge

    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path: no such readable file"
    }
    set python [auto_execok python3]
    if {$python eq ""} {
        error "$what $path: python3 is not on the path"
    }
    if {[catch {exec {*}$python $bridge $path} text]} {
        set lines [lsearch -all -inline -not [split $text \n] ""]
        set line [lindex $lines end]
        set prefix "toml2json: $path: "
        if {[string first $prefix $line] == 0} {
            set line [string range $line [string length $prefix] end]
        }
        error "$what $path: $line"
    }
    if {[catch {json::json2dict $text} data]} {
        error "$what $path: unreadable bridge output: $data"
    }
    return $data
}

proc ::lofty::spec::tag {path} {
    if {![regexp {^(.+)\.limits\.toml$} [file tail $path] -> name]} {
        error "limits $path: name does not end in .limits.toml"
    }
    return $name
}

# Returns a dict of tag, kind and kit (when given), corners and rows,
# with corners and rows keyed by name.
proc ::lofty::spec::load_limits {path} {
    variable cornerKeys
    variable rowKeys

    set tag [tag $path]
    set data [read_toml $path]
    set result [dict create tag $tag corners {} rows {}]
    try {
        dict for {key value} $data {
            switch -- $key {
                kind - kit {
                    dict set result $key $value
                }
                corner - spec {
                }
                default {
                    error "unknown top-level key $key"
                }
            }
        }
        foreach {key label keys group} [list corner corner $cornerKeys corners spec row $rowKeys rows] {
            if {![dict exists $data $key]} {
                continue
            }
            dict set result $group [named_entries $label [dict get $data $key] $keys]
        }
        if {[dict size [dict get $result corners]] + [dict size [dict get $result rows]] == 0} {
            error "holds no corner and no spec row"
        }
    } on error message {
        error "limits $path: $message"
    }
    return $result
}

# Checked entries of a TOML array of tables by their names, each name once
proc ::lofty::spec::named_entries {label entries keys} {
    set result [dict create]
    set index 0
    foreach entry $entries {
        incr index
        set where "$label $index"
        if {[is_dict $entry] && [dict exists $entry name]} {
            set where "$label [dict get $entry name]"
        }
        check_entry $where $entry $keys name
        set name [dict get $entry name]
        if {[dict exists $result $name]} {
            error "$label $name appears twice"
        }
        dict set result $name [dict remove $entry name]
    }
    return $result
}

# The project's own rows: [[spec]] entries of a signoff configuration that the spec dict lacks
proc ::lofty::spec::own_rows {path spec} {
    variable rowKeys

    set data [read_toml $path configuration]
    set rows [dict create]
    if {![dict exists $data spec]} {
        return $rows
    }
    try {
        set rows [named_entries row [dict get $data spec] $rowKeys]
        foreach name [dict keys $rows] {
            if {[dict exists $spec rows $name]} {
                error "row $name is also a row of the specification"
            }
        }
    } on error message {
        error "configuration $path: $message"
    }
    return $rows
}

# Comparison

proc ::lofty::spec::compare_entry {label name keys specPath entry limitsPath tag other} {
    set lines {}
    set prefix "$label $name"

    set specTag [dict get $entry limits]
    if {$specTag ne $tag} {
        lappend lines "$prefix: limits is \"$specTag\" in $specPath, but the $label is in $limitsPath ($tag)"
    }

    set entry [dict remove $entry limits]
    foreach key [lsort -unique [concat [dict keys $entry] [dict keys $other]]] {
        set inSpec [dict exists $entry $key]
        set inLimits [dict exists $other $key]
        if {$inSpec && !$inLimits} {
            lappend lines "$prefix: $key is in $specPath but not in $limitsPath"
        } elseif {$inLimits && !$inSpec} {
            lappend lines "$prefix: $key is in $limitsPath but not in $specPath"
        } else {
            set a [dict get $entry $key]
            set b [dict get $other $key]
            if {![same_value [dict get $keys $key] $a $b]} {
                lappend lines "$prefix: $key is \"$a\" in $specPath, \"$b\" in $limitsPath"
            }
        }
    }
    return $lines
}

proc ::lofty::spec::compare {specPath args} {
    variable cornerKeys
    variable rowKeys

    if {[llength $args] == 0} {
        error "no limits file given"
    }
    set spec [load $specPath]

    # Limits files, each corner and row in exactly one
    set owner [dict create corners {} rows {}]
    set files {}
    foreach path $args {
        set limits [load_limits $path]
        dict set files $path $limits
        foreach group {corners rows} {
            foreach name [dict keys [dict get $limits $group]] {
                if {[dict exists $owner $group $name]} {
                    error "limits $path: [string trimright $group s] $name is also in [dict get $owner $group $name]"
                }
                dict set owner $group $name $path
            }
        }
    }

    set lines {}

    # Kind and kit
    foreach key {kind kit} {
        set seen 0
        dict for {path limits} $files {
            if {![dict exists $limits $key]} {
                continue
            }
            set seen 1
            set a [dict get $spec $key]
            set b [dict get $limits $key]
            if {$a ne $b} {
                lappend lines "$key is \"$a\" in $specPath, \"$b\" in $path"
            }
        }
        if {!$seen} {
            lappend lines "$key is in $specPath but in no limits file"
        }
    }

    # Corners and rows
    foreach {group label keys} [list corners corner $cornerKeys rows row $rowKeys] {
        set entries [dict get $spec $group]
        set names [lsort -unique [concat [dict keys $entries] [dict keys [dict get $owner $group]]]]
        foreach name $names {
            set inSpec [dict exists $entries $name]
            set inLimits [dict exists $owner $group $name]
            if {$inSpec && !$inLimits} {
                lappend lines "$label $name: in $specPath but in no limits file"
            } elseif {$inLimits && !$inSpec} {
                lappend lines "$label $name: in [dict get $owner $group $name] but not in $specPath"
            } else {
                set path [dict get $owner $group $name]
                set limits [dict get $files $path]
                lappend lines {*}[compare_entry $label $name $keys $specPath \
                    [dict get $entries $name] $path [dict get $limits tag] \
                    [dict get $limits $group $name]]
            }
        }
    }
    return $lines
}
