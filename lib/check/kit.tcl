# Kit Liberty check
namespace eval ::gopad::check::kit {}

source [file join [file dirname [info script]] common.tcl]

# Verdict: every arc class meets the bound on its own, as well as the whole corner
#
# A comparison that found no point or met an error fails.
proc ::gopad::check::kit::verdict {result summary limit} {
    if {[dict get $summary count] == 0 || [llength [dict get $result errors]]} {
        return 0
    }
    if {[dict get $summary median] > $limit} {
        return 0
    }
    dict for {class info} [dict get $summary classes] {
        if {[dict get $info median] > $limit} {
            return 0
        }
    }
    return 1
}

# Report text
proc ::gopad::check::kit::report {result summary limit pass ours_file kit_file netlist capacitance} {
    set key [::gopad::compare::limit_key $netlist]
    set lines {}
    lappend lines "# Kit Liberty comparison" ""
    lappend lines "Our Liberty is $ours_file and the kit's is $kit_file."
    lappend lines "The bound is the specification's $key of [::gopad::check::num $limit]% (--netlist $netlist), for every arc class and for the whole corner."
    lappend lines "Errors are (ours - kit) / kit, with the kit's table interpolated at our index points."
    dict for {pin offset} [dict get $result offsets] {
        if {$offset > 0} {
            lappend lines "The kit's load index of $pin includes the pin's own capacitance and ours is the external load, so each kit table of $pin is read at our load plus [::gopad::check::num $offset 7] pF (the kit's $pin capacitance)."
        } else {
            lappend lines "The kit's tables of $pin are read at our load without an offset, because $pin is not the kit's pad pin."
        }
    }
    set scalars [dict get $result scalars]
    if {[llength $scalars]} {
        lappend lines "" "Scalar tables are not compared: [join $scalars {; }]."
    }
    lappend lines "" "| class | points | median abs error | worst error | worst at | ours | kit |" \
        "|---|---|---|---|---|---|---|"
    dict for {class data} [dict get $summary classes] {
        set worst [dict get $data worst]
        lappend lines "| $class | [dict get $data count] | [format %.2f [dict get $data median]]% |\
            [format %+.2f [dict get $worst error]]% | [dict get $worst where]\
            (kit read at [::gopad::check::num [dict get $worst kit_load] 7] pF) |\
            [::gopad::check::num [dict get $worst ours]] ns | [::gopad::check::num [dict get $worst kit]] ns |"
    }
    lappend lines ""
    if {[dict get $summary count]} {
        lappend lines "The median abs error of all [dict get $summary count] delays and slews is\
            [format %.2f [dict get $summary median]]%, against the specification's $key of [::gopad::check::num $limit]%."
    } else {
        lappend lines "No value was compared."
    }

    # Pin capacitances, reported without a bound
    lappend lines "" "## Pin capacitance" ""
    lappend lines "Each pin of ours with rise_capacitance or fall_capacitance is set against the kit's pin of the same name.\
        These figures have no bound and never change the result."
    set rows [dict get $capacitance rows]
    if {[llength $rows]} {
        lappend lines "" "| pin | edge | ours (fF) | kit (fF) | kit attribute | error |" \
            "|---|---|---|---|---|---|"
        foreach row $rows {
            set ours ""
            if {[dict get $row ours] ne ""} {
                set ours [format %.3f [expr {[dict get $row ours] * 1e3}]]
            }
            if {[dict get $row note] ne ""} {
                lappend lines "| [dict get $row pin] | [dict get $row edge] | $ours | | | not compared: [dict get $row note] |"
                continue
            }
            set attribute [dict get $row attribute]
            if {$attribute eq "capacitance"} {
                set attribute "capacitance (the kit's one value for both edges)"
            }
            lappend lines "| [dict get $row pin] | [dict get $row edge] | $ours |\
                [format %.3f [expr {[dict get $row kit] * 1e3}]] | $attribute |\
                [format %+.2f [dict get $row error]]% |"
        }
        lappend lines ""
        if {[dict get $capacitance count]} {
            lappend lines "The median abs error of all [dict get $capacitance count] compared pin capacitances is\
                [format %.2f [dict get $capacitance median]]%."
        } else {
            lappend lines "No pin capacitance was compared."
        }
    } else {
        lappend lines "" "No pin of ours has rise_capacitance or fall_capacitance."
    }
    set errors [dict get $result errors]
    if {[llength $errors]} {
        lappend lines "" "## Errors" ""
        foreach message $errors {
            lappend lines "- $message"
        }
    }
    lappend lines "" "Result: [expr {$pass ? {pass} : {FAIL}}]"
    return [join $lines \n]\n
}

# One CSV line
proc ::gopad::check::kit::csv_line {values} {
    set fields {}
    foreach value $values {
        if {[string first , $value] >= 0 || [string first \" $value] >= 0} {
            set value "\"[string map {\" \"\"} $value]\""
        }
        lappend fields $value
    }
    return [join $fields ,]
}

# Points as CSV
proc ::gopad::check::kit::csv {result} {
    set columns {class pin related_pin timing_type when table kind index_1_ns load_pf kit_load_pf ours_ns kit_ns error_pct}
    set lines [list [join $columns ,]]
    foreach point [dict get $result points] {
        lappend lines [csv_line [lmap key {class pin related_pin timing_type when table kind slew load kit_load ours kit error} {
            dict get $point $key
        }]]
    }
    return [join $lines \n]\n
}

# Pin capacitances as CSV, in fF
proc ::gopad::check::kit::capacitance_csv {capacitance} {
    set lines [list [join {pin edge ours_ff kit_ff kit_attribute error_pct note} ,]]
    foreach row [dict get $capacitance rows] {
        set values [list [dict get $row pin] [dict get $row edge]]
        foreach key {ours kit} {
            set value [dict get $row $key]
            if {$value ne ""} {
                set value [format %.10g [expr {$value * 1e3}]]
            }
            lappend values $value
        }
        lappend values [dict get $row attribute] [dict get $row error] [dict get $row note]
        lappend lines [csv_line $values]
    }
    return [join $lines \n]\n
}

# Command
proc ::gopad::check::kit::main {argv} {
    set opts [::gopad::check::options $argv {liberty kit report points limits netlist}]
    ::gopad::check::require $opts {liberty report}
    if {![dict exists $opts netlist]} {
        error "missing option --netlist, which must be extracted or plain"
    }
    set netlist [dict get $opts netlist]
    set key [::gopad::compare::limit_key $netlist]
    set report_file [dict get $opts report]
    set points_file [expr {[dict exists $opts points] ? [dict get $opts points]
                          : "[file rootname $report_file]_points.csv"}]
    set capacitance_file "[file rootname $report_file]_capacitance.csv"
    set limits_file [expr {[dict exists $opts limits] ? [dict get $opts limits]
                          : [file join $::gopad::check::root signoff gopad.limits.toml]}]

    set limit [::gopad::check::limit $limits_file $key]
    puts "kit check: bound $key = [::gopad::check::num $limit]% for the $netlist netlist"
    puts "kit check: reading [dict get $opts liberty]"
    set ours [::gopad::compare::read_liberty [dict get $opts liberty]]
    if {[dict exists $opts kit]} {
        set kit_file [dict get $opts kit]
    } else {
        set kit_file [::gopad::compare::kit_file $ours]
    }
    puts "kit check: reading $kit_file"
    set kit [::gopad::compare::read_liberty $kit_file]
    set result [::gopad::compare::timing $ours $kit]
    set summary [::gopad::compare::summarise $result]
    set pass [verdict $result $summary $limit]
    set capacitance [::gopad::compare::capacitances $ours $kit]
    set text [report $result $summary $limit $pass [dict get $opts liberty] $kit_file $netlist $capacitance]
    ::gopad::check::write_file $report_file $text
    ::gopad::check::write_file $points_file [csv $result]
    ::gopad::check::write_file $capacitance_file [capacitance_csv $capacitance]
    puts -nonewline $text
    puts "kit check: wrote $report_file, $points_file and $capacitance_file"
    return [expr {$pass ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::gopad::check::command ::gopad::check::kit::main $::argv]
}
