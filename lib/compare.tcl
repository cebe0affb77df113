# Kit Liberty comparison
namespace eval ::gopad::compare {
    variable tables {
        cell_rise delay cell_fall delay rise_transition slew fall_transition slew
    }
    variable slew_axis input_net_transition
    variable load_axis total_output_net_capacitance

    # Relative tolerance at the ends of a kit index
    variable edge 1e-9

    # Limits key of the kit bound for each characterisation netlist
    variable limit_keys {extracted reference_extracted_pct plain reference_plain_pct}

    # Arc classes: the Liberty writer's arc of each, and the pins and timing type that name it
    variable classes {
        out_pad {arc out_pad        pin PAD related_pin OUT  timing_type combinational}
        enable  {arc oe_pad_enable  pin PAD related_pin OE_N timing_type three_state_enable}
        disable {arc oe_pad_disable pin PAD related_pin OE_N timing_type three_state_disable}
    }
}

# Format a number for a message
proc ::gopad::compare::num {value {digits 4}} {
    return [format %.${digits}g $value]
}

# Median of a list of numbers
proc ::gopad::compare::median {values} {
    set n [llength $values]
    if {$n == 0} {
        error "median of no values"
    }
    set sorted [lsort -real $values]
    set mid [expr {$n / 2}]
    if {$n % 2} {
        return [lindex $sorted $mid]
    }
    return [expr {([lindex $sorted $mid-1] + [lindex $sorted $mid]) / 2.0}]
}

# Position of the greatest value
#
# Ties keep the first, so the pick does not depend on sort stability.
proc ::gopad::compare::greatest {values} {
    if {[llength $values] == 0} {
        error "greatest of no values"
    }
    set best 0
    set i 0
    foreach value $values {
        if {$value > [lindex $values $best]} {
            set best $i
        }
        incr i
    }
    return $best
}

# Time unit to ns
proc ::gopad::compare::time_scale {unit} {
    set scales {s 1e9 ms 1e6 us 1e3 ns 1.0 ps 1e-3 fs 1e-6}
    set unit [string trim $unit "\" \t"]
    if {![regexp {^([0-9.eE+-]+)\s*([a-zA-Z]+)$} $unit -> number suffix]
            || ![dict exists $scales [string tolower $suffix]]
            || [catch {::gopad::read::number $number time_unit -positive} value]} {
        error "time_unit '$unit' cannot be read"
    }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# Capacitive load unit to pF
#
# Liberty writes the unit as a pair, for example (1, "pf") or (1, "ff").
proc ::gopad::compare::cap_scale {pair} {
    set scales {ff 1e-3 pf 1.0}
    if {[llength $pair] != 2} {
        error "capacitive_load_unit '$pair' is not a pair of a number and ff or pf"
    }
    lassign $pair number suffix
    set suffix [string tolower [string trim $suffix "\" \t"]]
    if {![dict exists $scales $suffix]
            || [catch {::gopad::read::number $number capacitive_load_unit -positive} value]} {
        error "capacitive_load_unit '$pair' is not a pair of a number and ff or pf"
    }
    return [expr {$value * [dict get $scales $suffix]}]
}

# Read a Liberty file for the comparison and the checks
#
# Parsing is the kit module's; units are read here from the file's own header
# and never through the writer's conversion. Returns a dict: file, cell,
# time_unit and capacitive_load_unit as written, time_ns and cap_pf (one file
# unit in ns and pF), templates (name -> variables), pads (pins marked is_pad)
# and pins as ::gopad::kit::liberty_pins gives them, values in file units.
proc ::gopad::compare::read_liberty {file} {
    if {![file exists $file]} {
        error "Liberty file $file does not exist"
    }
    set library [::gopad::kit::read_liberty $file]
    if {[dict get $library type] ne "library"} {
        error "$file: the top group is [dict get $library type], not library"
    }

    # Units of the file
    set time_unit [::gopad::kit::liberty_attribute $library time_unit {}]
    if {$time_unit eq ""} {
        error "$file has no time_unit in its library group"
    }
    set load_units [::gopad::kit::liberty_complex $library capacitive_load_unit]
    if {[llength $load_units] != 1} {
        error "$file needs one capacitive_load_unit in its library group, found [llength $load_units]"
    }
    set load_unit [lindex $load_units 0]

    # Template axes
    set templates [dict create]
    foreach template [::gopad::kit::liberty_groups $library lu_table_template] {
        set variables {}
        foreach key {variable_1 variable_2 variable_3} {
            set value [::gopad::kit::liberty_attribute $template $key {}]
            if {$value ne ""} {
                lappend variables $value
            }
        }
        dict set templates [lindex [dict get $template args] 0] $variables
    }

    # The one cell and its pad pins
    set cells [::gopad::kit::liberty_groups $library cell]
    if {[llength $cells] != 1} {
        error "$file holds [llength $cells] cells, the checks read files of exactly one"
    }
    set cell [lindex $cells 0]
    set name [lindex [dict get $cell args] 0]
    set pads {}
    set groups [::gopad::kit::liberty_groups $cell pin]
    foreach bus [::gopad::kit::liberty_groups $cell bus] {
        lappend groups {*}[::gopad::kit::liberty_groups $bus pin]
    }
    foreach group $groups {
        if {[::gopad::kit::liberty_attribute $group is_pad false] eq "true"} {
            lappend pads {*}[dict get $group args]
        }
    }

    return [dict create file $file library [lindex [dict get $library args] 0] cell $name \
        time_unit $time_unit capacitive_load_unit $load_unit \
        time_ns [time_scale $time_unit] cap_pf [cap_scale $load_unit] \
        templates $templates pads $pads \
        pins [::gopad::kit::liberty_pins $file $name]]
}

# Limits key of the kit bound for a netlist word
proc ::gopad::compare::limit_key {netlist} {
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
proc ::gopad::compare::normalise_when {text} {
    return [join [when_terms $text] &]
}

# Sorted terms of a when string's top-level conjunction
proc ::gopad::compare::when_terms {text} {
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
proc ::gopad::compare::terms {tokens text} {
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
proc ::gopad::compare::closing {tokens start text} {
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

# Class of an arc
#
# An arc that no class names keeps its pins as its class (PAD to IN is
# pad_in), so that it is still compared and reported, though the Liberty
# step cannot leave it out alone.
proc ::gopad::compare::arc_class {pin related timing_type} {
    variable classes
    dict for {class arc} $classes {
        if {[dict get $arc pin] eq $pin && [dict get $arc related_pin] eq $related
                && [dict get $arc timing_type] eq $timing_type} {
            return $class
        }
    }
    set class [string tolower ${related}_$pin]
    if {[dict exists $classes $class]} {
        error "arc $related to $pin $timing_type is of no class: its pins spell class $class, whose timing type is [dict get $classes $class timing_type]"
    }
    return $class
}

# Arc of the Liberty writer of a class
proc ::gopad::compare::class_arc {class} {
    variable classes
    if {![dict exists $classes $class]} {
        error "kit comparison class '$class' has no arc of the Liberty writer (classes: [join [dict keys $classes] {, }])"
    }
    return [dict get $classes $class arc]
}

# One table in ns and pF
#
# Takes a table as the kit reader gives it and returns {scalar NS} or
# {index_1 NS index_2 PF values NS}. The reader has checked that the indexes
# rise and that the rows fit them.
proc ::gopad::compare::table {library table where} {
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
proc ::gopad::compare::arcs {library} {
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
proc ::gopad::compare::offset {kit pin} {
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
proc ::gopad::compare::lookup {table slew load} {
    variable edge
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    foreach {axis value name unit} [list $index_1 $slew index_1 ns $index_2 $load index_2 pF] {
        set low [lindex $axis 0]
        set high [lindex $axis end]
        if {$value < $low - abs($low) * $edge} {
            return -code error "$name [num $value 6] $unit is below the kit's first point [num $low 6] $unit"
        }
        if {$value > $high + abs($high) * $edge} {
            return -code error "$name [num $value 6] $unit is above the kit's last point [num $high 6] $unit"
        }
    }
    return [::gopad::table::lookup $table $slew $load]
}

# Compare our delay and slew tables with the kit's
#
# Returns a dict: points (one dict a compared value), errors (messages),
# scalars (tables not compared) and offsets (pin -> pF).
proc ::gopad::compare::timing {ours kit} {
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
                lappend errors "$name has a $table_name table, which the kit comparison does not compare"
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
                    set where "$name $table_name at [num $slew] ns, [num $load] pF"
                    if {[catch {lookup $kit_table $slew $kit_load} reference]} {
                        lappend errors "$where (kit read at [num $kit_load 7] pF): $reference"
                        continue
                    }
                    if {$reference <= 0} {
                        lappend errors "$where: the kit's value [num $reference] ns is not positive"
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
proc ::gopad::compare::capacitance_row {ours kit pin edge} {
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
        dict set row note "the kit's $attribute of $pin is [num [expr {$reference * 1e3}]] fF, not positive"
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
proc ::gopad::compare::capacitances {ours kit} {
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
        dict set result median [median $magnitudes]
    }
    return $result
}

# Medians and worst errors, of each class and of the whole corner
proc ::gopad::compare::summarise {result} {
    set classes [dict create]
    set all {}
    foreach point [dict get $result points] {
        dict lappend classes [dict get $point class] $point
        lappend all [expr {abs([dict get $point error])}]
    }
    set summary [dict create classes {}]
    dict for {class points} $classes {
        set magnitudes [lmap point $points {expr {abs([dict get $point error])}}]
        dict set summary classes $class [dict create \
            count [llength $points] \
            median [median $magnitudes] \
            worst [lindex $points [greatest $magnitudes]]]
    }
    dict set summary count [llength $all]
    if {[llength $all]} {
        dict set summary median [median $all]
    }
    return $summary
}

# Kit Liberty of our file's cell and corner
#
# Our library is named CELL__CORNER. Only a kit file of exactly that corner
# is used; a nearest corner is refused, because the comparison is against the
# kit's own corner.
proc ::gopad::compare::kit_file {ours} {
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
