# lofty-pulse compare RECIPE: holds signoff's measured values against the recipe's predictions
package require csv
namespace eval ::lofty::compare {}

proc ::lofty::compare::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Lines of a file with their numbers, blank lines left out
proc ::lofty::compare::lines {path what} {
    if {![file isfile $path] || ![file readable $path]} {error "$what $path is not readable"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set numbered {}
    set number 0
    foreach line [split [string map [list \r\n \n] $text] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        lappend numbered $number $line
    }
    if {![llength $numbered]} {error "$what $path is empty"}
    return $numbered
}

# One CSV line as written by Python's csv module, read with tcllib's csv. Its split
# takes a stray quote without complaint, so the line's form is checked first. The
# alternate mode is used because the default one reads a quoted empty field as a quote.
proc ::lofty::compare::csv_fields {line} {
    if {![csv::iscomplete $line]} {error "a quote is not closed"}

    set field {(?:[^",]*|"(?:[^"]|"")*")}
    if {![regexp "^${field}(?:,${field})*\$" $line]} {
        regexp -indices "^(?:${field},)*" $line good
        if {[string index $line [lindex $good 1]+1] eq "\""} {
            error "text follows a closing quote"
        }
        error "a quote inside an unquoted field"
    }
    return [csv::split -alternate $line]
}

# Positions of the named columns in a header
proc ::lofty::compare::columns {header names path} {
    set found {}
    foreach name $names {
        set position [lsearch -exact $header $name]
        if {$position < 0} {
            if {![llength [lmap word $names {if {$word ni $header} continue; set word}]]} {
                error "$path has no header line ([join $names {, }])"
            }
            error "$path has no column $name"
        }
        dict set found $name $position
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        error "$path names a column twice in its header"
    }
    return $found
}

proc ::lofty::compare::field {fields columns name} {
    lindex $fields [dict get $columns $name]
}

# Predictions

proc ::lofty::compare::read_predictions {path} {
    set names {row point predicted unit band_low band_high}
    set header {}
    set predictions {}
    foreach {number line} [lines $path predictions] {
        if {[string match #* $line]} continue
        set fields [split $line \t]
        if {![llength $header]} {
            set header $fields
            set columns [columns $header $names $path]
            continue
        }
        set where "$path line $number"
        if {[llength $fields] != [llength $header]} {
            error "$where has [llength $fields] fields, the header has [llength $header]"
        }
        foreach name $names {set $name [field $fields $columns $name]}
        if {$row eq ""} {error "$where has no row name"}
        if {![is_number $predicted]} {error "$where: predicted value '$predicted' is not a number"}

        if {$band_low eq "-" && $band_high eq "bound"} {
            set kind bound
        } else {
            set kind ratio
            if {![is_number $band_low] || ![is_number $band_high]} {
                error "$where: band '$band_low' to '$band_high' is neither two numbers nor '-' and 'bound'"
            }
            if {!($band_low > 0.5 && $band_low <= 1.0 && $band_high >= 1.0 && $band_high < 2.0
                    && $band_high < 2.0 * $band_low && $band_high > $band_low)} {
                error "$where: band $band_low to $band_high of row $row must hold 1, lie strictly between 0.5 and 2 and be narrower than a factor of two"
            }
            if {$predicted == 0} {error "$where: a predicted value of zero gives no ratio"}
        }
        lappend predictions [dict create row $row point $point predicted $predicted unit $unit \
                kind $kind low $band_low high $band_high]
    }
    if {![llength $header]} {error "$path has no header line ([join $names {, }])"}
    if {![llength $predictions]} {error "$path holds no predictions"}
    return $predictions
}

# Measurements

proc ::lofty::compare::read_values {path} {
    set names {row where value unit netlist}
    set header {}
    set values {}
    foreach {number line} [lines $path values] {
        set place "$path line $number"
        if {[catch {csv_fields $line} fields]} {error "$place: $fields"}
        if {![llength $header]} {
            set header $fields
            set columns [columns $header $names $path]
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$place has [llength $fields] fields, the header has [llength $header]"
        }
        foreach name $names {set $name [field $fields $columns $name]}
        if {$row eq ""} {error "$place has no row name"}
        if {$netlist eq ""} {error "$place names no netlist"}
        if {![is_number $value]} {error "$place: value '$value' is not a number"}
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $values
}

# Measurements by row and point. Where the extracted netlist and the
# schematic both gave figures, the schematic ones are set aside.
proc ::lofty::compare::group_values {values} {
    set groups {}
    foreach value $values {
        dict lappend groups [list [dict get $value row] [dict get $value where]] $value
    }
    set chosen {}
    set aside 0
    dict for {key group} $groups {
        set extracted [lsort -unique [lmap value $group {
            if {[dict get $value netlist] eq "schematic"} continue
            dict get $value netlist
        }]]
        if {[llength $extracted] > 1} {
            error "row [lindex $key 0] at '[lindex $key 1]' has values from netlists [join $extracted { and }]"
        }
        if {[llength $extracted]} {
            set kept [lmap value $group {
                if {[dict get $value netlist] eq "schematic"} continue
                set value
            }]
            if {[llength $kept] < [llength $group]} {incr aside}
            set group $kept
        }
        dict set chosen $key $group
    }
    return [list $chosen $aside]
}

# Verdicts

proc ::lofty::compare::judge {prediction measurement} {
    set predicted [dict get $prediction predicted]
    set measured [dict get $measurement value]
    set ratio [expr {$predicted == 0 ? "" : double($measured) / $predicted}]
    if {[dict get $measurement unit] ne [dict get $prediction unit]} {
        return [list "" "fail (unit [dict get $measurement unit], predicted [dict get $prediction unit])"]
    }
    if {[dict get $prediction kind] eq "bound"} {
        if {$measured > $predicted} {return [list $ratio "fail (above bound)"]}
        return [list $ratio pass]
    }
    if {$ratio < 0} {return [list $ratio "fail (sign swapped)"]}
    if {$ratio < [dict get $prediction low]} {return [list $ratio "fail (below band)"]}
    if {$ratio > [dict get $prediction high]} {return [list $ratio "fail (above band)"]}
    return [list $ratio pass]
}

proc ::lofty::compare::match {predictions chosen} {
    set used {}
    set lines {}
    foreach prediction $predictions {
        set key [list [dict get $prediction row] [dict get $prediction point]]
        set index [expr {[dict exists $used $key] ? [dict get $used $key] : 0}]
        dict set used $key [expr {$index + 1}]
        set line [dict create row [dict get $prediction row] point [dict get $prediction point] \
                predicted "[dict get $prediction predicted] [dict get $prediction unit]" \
                measured - ratio - netlist -]
        if {[dict get $prediction kind] eq "bound"} {
            dict set line band "at most predicted"
        } else {
            dict set line band "[dict get $prediction low] to [dict get $prediction high]"
        }
        if {![dict exists $chosen $key] || $index >= [llength [dict get $chosen $key]]} {
            dict set line verdict "fail (missing)"
            lappend lines $line
            continue
        }
        set measurement [lindex [dict get $chosen $key] $index]
        lassign [judge $prediction $measurement] ratio verdict
        dict set line measured "[format %.5g [dict get $measurement value]] [dict get $measurement unit]"
        if {$ratio ne ""} {dict set line ratio [format %.5g $ratio]}
        dict set line netlist [dict get $measurement netlist]
        dict set line verdict $verdict
        lappend lines $line
    }

    dict for {key group} $chosen {
        set index [expr {[dict exists $used $key] ? [dict get $used $key] : 0}]
        foreach measurement [lrange $group $index end] {
            lappend lines [dict create row [lindex $key 0] point [lindex $key 1] predicted - \
                    measured "[format %.5g [dict get $measurement value]] [dict get $measurement unit]" \
                    ratio - band - netlist [dict get $measurement netlist] verdict "not predicted"]
        }
    }
    return $lines
}

# Report

proc ::lofty::compare::cell {text} {
    string map [list | \\|] [string trim $text]
}

proc ::lofty::compare::report_text {recipe predicted values lines counts aside} {
    set keys {row point predicted measured ratio band netlist verdict}
    set text [list "# $recipe predictions against signoff (generated by lofty-pulse compare)" "" \
            "Predictions are read from `$predicted` and measurements from `$values`." \
            "The ratio is measured over predicted." "" \
            "| Row | Point | Predicted | Measured | Ratio | Band | Netlist | Verdict |" \
            "|---|---|---|---|---|---|---|---|"]
    foreach line $lines {
        lappend text "| [join [lmap key $keys {cell [dict get $line $key]}] { | }] |"
    }
    lappend text "" [summary $counts]
    if {$aside} {
        lappend text "" "At $aside points the schematic values were set aside for those of the extracted netlist."
    }
    return [join $text \n]\n
}

proc ::lofty::compare::count {number word} {
    if {$number == 1} {return "$number $word"}
    return "$number ${word}s"
}

proc ::lofty::compare::summary {counts} {
    dict with counts {
        set text "[count $predictions prediction]: $pass pass, $fail fail"
        if {$missing} {append text " ($missing missing)"}
        append text ". [count $unpredicted measurement] not predicted."
    }
    return $text
}

proc ::lofty::compare::write_report {path text} {
    file mkdir [file dirname $path]
    set partial $path.partial
    try {
        set handle [open $partial w]
        puts -nonewline $handle $text
        close $handle
    } on error message {
        catch {close $handle}
        file delete -force $partial
        error "cannot write $path ($message)"
    }
    file rename -force $partial $path
}

proc ::lofty::compare::main {arguments} {
    lassign [::lofty::size::options $arguments {predicted "" values "" report "" rows ""}] options positional
    if {[llength $positional] != 1} {
        error "usage: lofty-pulse compare RECIPE ?-predicted FILE? ?-values FILE? ?-report FILE? ?-rows ROW,...?"
    }
    set recipe [lindex $positional 0]
    if {![regexp {^[a-z][a-z0-9_]*$} $recipe]} {error "bad recipe name '$recipe'"}
    set defaults [dict create predicted design/$recipe.predicted.tsv \
            values build/signoff/$recipe/spec/values.csv report doc/reports/$recipe-compare.md rows ""]
    dict for {key value} $options {
        if {$value eq ""} {dict set options $key [dict get $defaults $key]}
    }
    set predicted [dict get $options predicted]
    set values [dict get $options values]
    set report [dict get $options report]
    set rows [split [dict get $options rows] ,]
    dict unset options rows

    # Rows left out by -rows are named in the report and the summary, never dropped silently
    set predictions [read_predictions $predicted]
    set left {}
    if {[llength $rows]} {
        set known [lsort -unique [lmap entry $predictions {dict get $entry row}]]
        foreach row $rows {
            if {$row ni $known} {error "-rows names $row, which has no prediction in $predicted"}
        }
        set left [lsort -unique [lmap entry $predictions {
            if {[dict get $entry row] in $rows} continue
            dict get $entry row
        }]]
        set predictions [lmap entry $predictions {
            if {[dict get $entry row] ni $rows} continue
            set entry
        }]
    }
    lassign [group_values [read_values $values]] chosen aside
    set lines [match $predictions $chosen]

    set counts [dict create predictions [llength $predictions] pass 0 fail 0 missing 0 unpredicted 0]
    foreach line $lines {
        switch -glob -- [dict get $line verdict] {
            pass            {dict incr counts pass}
            "fail (missing)" {dict incr counts fail; dict incr counts missing}
            fail*           {dict incr counts fail}
            default         {dict incr counts unpredicted}
        }
    }
    set text [report_text $recipe $predicted $values $lines $counts $aside]
    if {[llength $left]} {append text "\nNot compared, left out by -rows: [join $left {, }].\n"}
    write_report $report $text

    puts "compare $recipe:"
    foreach line $lines {
        if {![string match fail* [dict get $line verdict]]} continue
        set cells [lmap key {row point predicted measured ratio band netlist verdict} {dict get $line $key}]
        puts [format "  %s at %s: predicted %s, measured %s, ratio %s, band %s, netlist %s, %s" {*}$cells]
    }
    if {[llength $left]} {puts "  not compared, left out by -rows: [join $left {, }]"}
    puts "  [summary $counts] Report in $report."
    return [expr {[dict get $counts fail] > 0}]
}
