# Kit Liberty comparison
namespace eval ::gopad::check::kit {
    variable tables {
        cell_rise delay cell_fall delay rise_transition slew fall_transition slew
    }
    variable slew_axis input_net_transition
    variable load_axis total_output_net_capacitance

    # Relative tolerance at the ends of a kit index
    variable edge 1e-9

    # Limits key of the kit bound for each characterisation netlist
    variable limit_keys {extracted reference_extracted_pct plain reference_plain_pct}
}

source [file join [file dirname [info script]] common.tcl]

# Limits key of the kit bound for a netlist word
proc ::gopad::check::kit::limit_key {netlist} {
    variable limit_keys
    if {![dict exists $limit_keys $netlist]} {
        error "netlist '$netlist' is neither extracted nor plain"
    }
    return [dict get $limit_keys $netlist]
}

# Normalise a when string
#
# Whitespace is dropped, `*` and `+` become `&` and `|`, implicit AND between
# adjacent terms is written out, and a conjunction, nested or not, becomes its
# terms sorted, each without enclosing parentheses. Logically equal strings of
# other shapes may still differ.
proc ::gopad::check::kit::normalise_when {text} {
    return [join [when_terms $text] &]
}

# Sorted terms of a when string's top-level conjunction
proc ::gopad::check::kit::when_terms {text} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?|\S} $text]
    set out {}
    set previous ""
    foreach token $tokens {
        switch -- $token {
            * { set token & }
            + { set token | }
        }
        if {![regexp {^(?:[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?|[01]|[!&|^()'])$} $token]} {
            error "when string '$text' cannot be read at '$token'"
        }
        set opens [expr {$token eq "(" || $token eq "!" || [regexp {^[A-Za-z_01]} $token]}]
        set closes [expr {$previous eq ")" || $previous eq "'" || [regexp {^[A-Za-z_01]} $previous]}]
        if {$opens && $closes} {
            lappend out &
        }
        lappend out $token
        set previous $token
    }
    set depth 0
    foreach token $out {
        switch -- $token {
            ( { incr depth }
            ) { incr depth -1 }
        }
        if {$depth < 0} {
            error "when string '$text' closes a parenthesis it never opened"
        }
    }
    if {$depth != 0} {
        error "when string '$text' has an unclosed parenthesis"
    }
    if {[llength $out] == 0} {
        return {}
    }
    return [lsort -unique [terms $out $text]]
}

# Terms of a conjunction
proc ::gopad::check::kit::terms {tokens text} {
    while {[lindex $tokens 0] eq "(" && [closing $tokens 0 $text] == [llength $tokens] - 1} {
        set tokens [lrange $tokens 1 end-1]
    }
    set parts {}
    set part {}
    set depth 0
    foreach token $tokens {
        switch -- $token {
            ( { incr depth }
            ) { incr depth -1 }
        }
        if {$depth == 0 && $token in {| ^}} {
            return [list "([join $tokens ""])"]
        }
        if {$depth == 0 && $token eq "&"} {
            lappend parts $part
            set part {}
        } else {
            lappend part $token
        }
    }
    lappend parts $part
    if {[llength $parts] == 1} {
        return [list [join $part ""]]
    }
    set result {}
    foreach part $parts {
        if {[llength $part] == 0} {
            error "when string '$text' has an empty term"
        }
        lappend result {*}[terms $part $text]
    }
    return $result
}

# Position of the parenthesis that closes the one at start
proc ::gopad::check::kit::closing {tokens start text} {
    set depth 0
    for {set i $start} {$i < [llength $tokens]} {incr i} {
        switch -- [lindex $tokens $i] {
            ( { incr depth }
            ) {
                incr depth -1
                if {$depth == 0} {
                    return $i
                }
            }
        }
    }
    error "when string '$text' has an unclosed parenthesis"
}

# Class of an arc for the report
proc ::gopad::check::kit::arc_class {pin related timing_type} {
    switch -glob -- $timing_type {
        three_state_enable* { return enable }
        three_state_disable* { return disable }
    }
    if {$timing_type eq "combinational" && $related eq "OUT" && $pin eq "PAD"} {
        return out_pad
    }
    return [string tolower ${related}_$pin]
}

# One table in ns and pF
#
# Takes a table as the kit reader gives it and returns {scalar NS} or
# {index_1 NS index_2 PF values NS}. The reader has checked that the indexes
# rise and that the rows fit them.
proc ::gopad::check::kit::table {library table where} {
    variable slew_axis
    variable load_axis
    set time_ns [dict get $library time_ns]
    set cap_pf [dict get $library cap_pf]
    if {[dict exists $table scalar]} {
        return [dict create scalar [expr {[dict get $table value] * $time_ns}]]
    }
    if {![dict exists $table index_2]} {
        error "$where has one index only, so it is neither a scalar nor a delay table"
    }
    set template [dict get $table template]
    set templates [dict get $library templates]
    if {![dict exists $templates $template]} {
        error "$where uses template '$template', which the file does not define"
    }
    set variables [dict get $templates $template]
    if {$variables ne [list $slew_axis $load_axis]} {
        error "$where has axes '[join $variables {, }]', expected $slew_axis then $load_axis"
    }
    return [dict create \
        index_1 [lmap x [dict get $table index_1] {expr {$x * $time_ns}}] \
        index_2 [lmap x [dict get $table index_2] {expr {$x * $cap_pf}}] \
        values [lmap row [dict get $table values] {lmap x $row {expr {$x * $time_ns}}}]]
}

# Timing arcs of a library
#
# Each arc is a dict: pin, related_pin, timing_type, when (as written), name,
# where, key (pin, related pin, timing type and normalised when) and tables
# as the reader gives them.
proc ::gopad::check::kit::arcs {library} {
    set file [dict get $library file]
    set result {}
    dict for {pin data} [dict get $library pins] {
        foreach timing [dict get $data timing] {
            set related [dict get $timing related_pin]
            set timing_type [dict get $timing timing_type]
            set where "$file: pin $pin timing at line [dict get $timing line]"
            if {$related eq "" || $timing_type eq ""} {
                error "$where has no related_pin or no timing_type"
            }
            set when [dict get $timing when]
            set name "$related to $pin $timing_type"
            if {[catch {when_terms $when} terms]} {
                error "$where: $terms"
            }
            lappend result [dict create pin $pin related_pin $related timing_type $timing_type \
                when $when name $name where $where tables [dict get $timing tables] \
                key [list $pin $related $timing_type] terms $terms]
        }
    }
    return $result
}

# Load offset of a kit pin
#
# The kit's load index of a pad pin includes the pin's own capacitance. Other
# pins get no offset.
proc ::gopad::check::kit::offset {kit pin} {
    set file [dict get $kit file]
    if {$pin ni [dict get $kit pads]} {
        return 0.0
    }
    if {![dict exists $kit pins $pin capacitance]} {
        error "$file: pad pin $pin has no capacitance, so the load offset is unknown"
    }
    set value [dict get $kit pins $pin capacitance]
    if {$value <= 0} {
        error "$file: pad pin $pin has capacitance $value, not a positive number"
    }
    return [expr {$value * [dict get $kit cap_pf]}]
}

# Kit value at one point
#
# A point outside the kit's index is an error, never a clamp. A point within a
# relative 1e-9 of an end counts as on it, so rounding in the offset sum does
# not refuse the kit's own first point.
proc ::gopad::check::kit::lookup {table slew load} {
    variable edge
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    foreach {axis value name unit} [list $index_1 $slew index_1 ns $index_2 $load index_2 pF] {
        set low [lindex $axis 0]
        set high [lindex $axis end]
        if {$value < $low - abs($low) * $edge} {
            return -code error "$name [::gopad::check::num $value 6] $unit is below the kit's first point [::gopad::check::num $low 6] $unit"
        }
        if {$value > $high + abs($high) * $edge} {
            return -code error "$name [::gopad::check::num $value 6] $unit is above the kit's last point [::gopad::check::num $high 6] $unit"
        }
    }
    return [::gopad::table::lookup $table $slew $load]
}

# Compare our arcs with the kit's
#
# Returns a dict: points (one dict a compared value), errors (messages),
# scalars (tables not compared) and offsets (pin -> pF).
proc ::gopad::check::kit::compare {ours kit} {
    variable tables
    set points {}
    set errors {}
    set scalars {}
    set offsets [dict create]
    set kit_arcs [arcs $kit]
    set our_arcs [arcs $ours]
    if {[llength $our_arcs] == 0} {
        lappend errors "[dict get $ours file] holds no timing arcs"
    }
    foreach arc $our_arcs {
        set name [dict get $arc name]
        set pin [dict get $arc pin]
        set class [arc_class $pin [dict get $arc related_pin] [dict get $arc timing_type]]

        # Find the kit's arc: same pins and type, and a when that our mode refines
        set matches [lmap candidate $kit_arcs {
            if {[dict get $candidate key] ne [dict get $arc key]} continue
            set covered 1
            foreach term [dict get $candidate terms] {
                if {$term ni [dict get $arc terms]} {
                    set covered 0
                    break
                }
            }
            if {!$covered} continue
            set candidate
        }]
        if {[llength $matches] != 1} {
            set count [expr {[llength $matches] ? "[llength $matches] arcs" : "no arc"}]
            lappend errors "$name when \"[dict get $arc when]\": the kit has $count with this related_pin and timing_type whose when our when refines"
            continue
        }
        set match [lindex $matches 0]
        if {![dict exists $offsets $pin]} {
            if {[catch {offset $kit $pin} value]} {
                lappend errors $value
                continue
            }
            dict set offsets $pin $value
        }
        set offset [dict get $offsets $pin]

        dict for {table_name raw} [dict get $arc tables] {
            if {![dict exists $tables $table_name]} {
                lappend errors "$name has a $table_name table, which this check does not compare"
                continue
            }
            set kind [dict get $tables $table_name]
            set table [table $ours $raw "[dict get $arc where] $table_name"]
            if {[dict exists $table scalar]} {
                lappend scalars "$name $table_name"
                continue
            }
            if {![dict exists $match tables $table_name]} {
                lappend errors "$name $table_name: the kit's arc has no such table"
                continue
            }
            set kit_table [table $kit [dict get $match tables $table_name] \
                "[dict get $match where] $table_name"]
            if {[dict exists $kit_table scalar]} {
                lappend errors "$name $table_name: the kit's table is a scalar"
                continue
            }

            # Read the kit at each of our points: our external load plus the kit's pin capacitance
            foreach slew [dict get $table index_1] row [dict get $table values] {
                foreach load [dict get $table index_2] value $row {
                    set kit_load [expr {$load + $offset}]
                    set where "$name $table_name at [::gopad::check::num $slew] ns, [::gopad::check::num $load] pF"
                    if {[catch {lookup $kit_table $slew $kit_load} reference]} {
                        lappend errors "$where (kit read at [::gopad::check::num $kit_load 7] pF): $reference"
                        continue
                    }
                    if {$reference <= 0} {
                        lappend errors "$where: the kit's value [::gopad::check::num $reference] ns is not positive"
                        continue
                    }
                    lappend points [dict create class $class pin $pin \
                        related_pin [dict get $arc related_pin] \
                        timing_type [dict get $arc timing_type] when [dict get $arc when] \
                        table $table_name kind $kind slew $slew load $load kit_load $kit_load \
                        ours $value kit $reference \
                        error [expr {($value - $reference) / $reference * 100.0}] \
                        where $where]
                }
            }
        }
    }
    return [dict create points $points errors $errors scalars $scalars offsets $offsets]
}

# One edge of a pin's capacitance against the kit's
#
# Returns a dict: pin, edge, ours and kit in pF, attribute (the kit's), error
# in percent, and note, which holds the reason when the value is not compared.
proc ::gopad::check::kit::capacitance_row {ours kit pin edge} {
    set row [dict create pin $pin edge $edge ours "" kit "" attribute "" error "" note ""]
    set attributes [dict get $ours pins $pin]
    if {![dict exists $attributes ${edge}_capacitance]} {
        dict set row note "ours has no ${edge}_capacitance"
        return $row
    }
    set value [expr {[dict get $attributes ${edge}_capacitance] * [dict get $ours cap_pf]}]
    dict set row ours $value
    if {![dict exists $kit pins $pin]} {
        dict set row note "the kit has no pin $pin"
        return $row
    }

    # Take the kit's edge value, or its single capacitance for both edges
    set kit_attributes [dict get $kit pins $pin]
    if {[dict exists $kit_attributes ${edge}_capacitance]} {
        set attribute ${edge}_capacitance
    } elseif {[dict exists $kit_attributes capacitance]} {
        set attribute capacitance
    } else {
        dict set row note "the kit's pin $pin has neither ${edge}_capacitance nor capacitance"
        return $row
    }
    set reference [expr {[dict get $kit_attributes $attribute] * [dict get $kit cap_pf]}]
    if {$reference <= 0} {
        dict set row note "the kit's $attribute of $pin is [::gopad::check::num [expr {$reference * 1e3}]] fF, not positive"
        return $row
    }
    dict set row kit $reference
    dict set row attribute $attribute
    dict set row error [expr {($value - $reference) / $reference * 100.0}]
    return $row
}

# Pin capacitances of ours against the kit's
#
# Every pin of ours with rise_capacitance or fall_capacitance gives a row for
# each edge. The result is a figure without a bound. Returns a dict: rows and,
# when a value was compared, median (of the absolute errors in percent).
proc ::gopad::check::kit::capacitances {ours kit} {
    set rows {}
    set magnitudes {}
    foreach pin [lsort -dictionary [dict keys [dict get $ours pins]]] {
        if {![dict exists $ours pins $pin rise_capacitance]
                && ![dict exists $ours pins $pin fall_capacitance]} {
            continue
        }
        foreach edge {rise fall} {
            set row [capacitance_row $ours $kit $pin $edge]
            if {[dict get $row error] ne ""} {
                lappend magnitudes [expr {abs([dict get $row error])}]
            }
            lappend rows $row
        }
    }
    set result [dict create rows $rows count [llength $magnitudes]]
    if {[llength $magnitudes]} {
        dict set result median [::gopad::check::median $magnitudes]
    }
    return $result
}

# Medians and worst errors
proc ::gopad::check::kit::summarise {result limit} {
    set classes [dict create]
    set all {}
    foreach point [dict get $result points] {
        dict lappend classes [dict get $point class] $point
        lappend all [expr {abs([dict get $point error])}]
    }
    set summary [dict create classes {} limit $limit]
    dict for {class points} $classes {
        set magnitudes [lmap point $points {expr {abs([dict get $point error])}}]
        dict set summary classes $class [dict create \
            count [llength $points] \
            median [::gopad::check::median $magnitudes] \
            worst [lindex $points [::gopad::check::greatest $magnitudes]]]
    }
    dict set summary count [llength $all]
    if {[llength $all]} {
        dict set summary median [::gopad::check::median $all]
    }
    # Every arc class meets the bound on its own, as well as the whole corner
    set pass [expr {[llength $all] > 0 && [llength [dict get $result errors]] == 0
                    && [dict get $summary median] <= $limit}]
    dict for {class info} [dict get $summary classes] {
        if {[dict get $info median] > $limit} {
            set pass 0
        }
    }
    dict set summary pass $pass
    return $summary
}

# Report text
proc ::gopad::check::kit::report {result summary ours_file kit_file netlist capacitance} {
    set key [limit_key $netlist]
    set limit [dict get $summary limit]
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
    lappend lines "" "Result: [expr {[dict get $summary pass] ? {pass} : {FAIL}}]"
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

# Kit Liberty of our file's cell and corner
#
# Our library is named CELL__CORNER. Only a kit file of exactly that corner
# is used; a nearest corner is refused, because the comparison is against the
# kit's own corner.
proc ::gopad::check::kit::kit_file {ours} {
    set library [dict get $ours library]
    set cell [dict get $ours cell]
    if {![string match "${cell}__?*" $library]} {
        error "[dict get $ours file]: library name '$library' is not ${cell}__CORNER, so give --kit"
    }
    set corner [string range $library [string length "${cell}__"] end]
    set found [::gopad::kit::liberty_for $cell $corner]
    if {![dict get $found exact]} {
        error "the kit ships no Liberty of $cell at $corner ([dict get $found note]); give --kit to compare with another file"
    }
    return [dict get $found file]
}

# Command
proc ::gopad::check::kit::main {argv} {
    set opts [::gopad::check::options $argv {liberty kit report points limits netlist}]
    ::gopad::check::require $opts {liberty report}
    if {![dict exists $opts netlist]} {
        error "missing option --netlist, which must be extracted or plain"
    }
    set netlist [dict get $opts netlist]
    set key [limit_key $netlist]
    set report_file [dict get $opts report]
    set points_file [expr {[dict exists $opts points] ? [dict get $opts points]
                          : "[file rootname $report_file]_points.csv"}]
    set capacitance_file "[file rootname $report_file]_capacitance.csv"
    set limits_file [expr {[dict exists $opts limits] ? [dict get $opts limits]
                          : [file join $::gopad::check::root signoff gopad.limits.toml]}]

    set limit [::gopad::check::limit $limits_file $key]
    puts "kit check: bound $key = [::gopad::check::num $limit]% for the $netlist netlist"
    puts "kit check: reading [dict get $opts liberty]"
    set ours [::gopad::check::read_liberty [dict get $opts liberty]]
    if {[dict exists $opts kit]} {
        set kit_file [dict get $opts kit]
    } else {
        set kit_file [kit_file $ours]
    }
    puts "kit check: reading $kit_file"
    set kit [::gopad::check::read_liberty $kit_file]
    set result [compare $ours $kit]
    set summary [summarise $result $limit]
    set capacitance [capacitances $ours $kit]
    set text [report $result $summary [dict get $opts liberty] $kit_file $netlist $capacitance]
    ::gopad::check::write_file $report_file $text
    ::gopad::check::write_file $points_file [csv $result]
    ::gopad::check::write_file $capacitance_file [capacitance_csv $capacitance]
    puts -nonewline $text
    puts "kit check: wrote $report_file, $points_file and $capacitance_file"
    return [expr {[dict get $summary pass] ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::gopad::check::command ::gopad::check::kit::main $::argv]
}
