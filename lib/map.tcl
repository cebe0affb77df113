# Supply-to-delay map
namespace eval ::gopad::map {
    variable axes {vddio_droop_pct vccd_droop_pct load_pf}
    # The map's own edge at nominal supply is the edge of the tables' first index_1 point, measured
    # again in another deck: 0.118609 against 0.11861 ns for OUT rising in the CI build of
    # ec61e4b. An own edge within this share of an index end is read at that end.
    variable own_edge_share 1e-4
}

# Whether a field is a plain finite number, by the project's one reader
proc ::gopad::map::is_number {text} {
    return [::gopad::read::is_number $text]
}

# Axis values of a point, for messages
proc ::gopad::map::describe {point} {
    variable axes
    return [join [lmap name $axes x $point {format %s=%.10g $name $x}] " "]
}

# Parse the text of a map file
#
# Returns a dict: where, columns (the value columns), axis (name -> increasing
# values) and values (index list {i j k} -> values in column order).
proc ::gopad::map::parse {text where} {
    variable axes
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        error "$where line 1: the file is empty, a header is expected"
    }

    # Header
    set header [split [lindex $lines 0] \t]
    foreach name $axes position {1 2 3} {
        set found [lindex $header $position-1]
        if {$found ne $name} {
            error "$where line 1: column $position is '$found', the axes must be [join $axes {, }] in that order"
        }
    }
    set columns [lrange $header 3 end]
    if {[llength $columns] == 0} {
        error "$where line 1: no value column after the axes"
    }
    set seen {}
    foreach name $columns {
        if {![string match *_ns $name]} {
            error "$where line 1: value column '$name' does not end in _ns"
        }
        if {$name in $seen} {
            error "$where line 1: column '$name' is repeated"
        }
        lappend seen $name
    }
    if {[llength $lines] == 1} {
        error "$where line 1: a header and no points"
    }

    # Points, each field a number
    set points {}
    set at [dict create]
    set found [dict create]
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            error "$where line $lineno has [llength $fields] fields, the header has [llength $header]"
        }
        set numbers [lmap name $header field $fields {
            ::gopad::read::number $field "$where line $lineno column $name"
        }]
        set point [lrange $numbers 0 2]
        if {[dict exists $at $point]} {
            error "$where line $lineno repeats the point of line [dict get $at $point] ([describe $point])"
        }
        dict set at $point $lineno
        foreach name $axes x $point {
            dict set found $name $x 1
        }
        lappend points [list $lineno $point [lrange $numbers 3 end]]
    }

    # Axes from the values found
    set axis [dict create]
    set sizes {}
    foreach name $axes {
        dict set axis $name [lsort -real [dict keys [dict get $found $name]]]
        lappend sizes [llength [dict get $axis $name]]
    }

    # Walk the grid with load fastest, then VCCD, then VDDIO
    set values [dict create]
    set index {0 0 0}
    set previous 1
    foreach entry $points {
        lassign $entry lineno point numbers
        set expected [lmap name $axes i $index {lindex [dict get $axis $name] $i}]
        if {$point ne $expected} {
            if {![dict exists $at $expected]} {
                error "$where: point [describe $expected] is missing after line $previous, the grid is incomplete"
            }
            # The expected point comes later, so one axis goes down there
            foreach name $axes x $point y $expected {
                if {$x != $y} break
            }
            error "$where line [dict get $at $expected]: $name goes back to [format %.10g $y] after [format %.10g $x] of line $lineno, the axis does not increase (load varies fastest, then VCCD, then VDDIO)"
        }
        dict set values $index $numbers
        set previous $lineno

        # Step to the next index, load first
        for {set a 2} {$a >= 0} {incr a -1} {
            lset index $a [expr {[lindex $index $a] + 1}]
            if {[lindex $index $a] < [lindex $sizes $a]} break
            lset index $a 0
        }
    }
    if {[dict size $values] != [expr {[lindex $sizes 0] * [lindex $sizes 1] * [lindex $sizes 2]}]} {
        set expected [lmap name $axes i $index {lindex [dict get $axis $name] $i}]
        error "$where: point [describe $expected] is missing after the last line, line $previous, the grid is incomplete"
    }

    return [dict create where $where columns $columns axis $axis values $values]
}

# Read a map file
proc ::gopad::map::read {file} {
    return [parse [::gopad::read::text $file "map file"] $file]
}

# Write a map file
#
# columns is the whole header, axes first, and each row holds the axis values
# then the values. The text is parsed before it is written, so a bad set of
# rows leaves no file behind.
proc ::gopad::map::write {file columns rows} {
    set lines [list [join $columns \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    set text "[join $lines \n]\n"
    parse $text $file

    file mkdir [file dirname [file normalize $file]]
    set f [open $file.tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $file.tmp $file
    return $file
}

# Values at one point, multilinear over the axes
#
# Returns a dict: value column -> value. A point outside the grid fails.
proc ::gopad::map::lookup {map vddio_droop_pct vccd_droop_pct load_pf} {
    variable axes
    set raw [list $vddio_droop_pct $vccd_droop_pct $load_pf]
    set asked "asked for [join [lmap name $axes x $raw {set x $name=$x}] { }] in [dict get $map where]"
    set point [lmap name $axes x $raw {
        ::gopad::read::number $x "map lookup in [dict get $map where]: $name"
    }]

    # Corners of the cell and their weights
    set corners [list [list {} 1.0]]
    foreach name $axes x $point {
        set grid [dict get $map axis $name]
        lassign [::gopad::table::locate $name $grid $x 0 $asked] i fraction
        if {[llength $grid] == 1} {
            set steps [list [list 0 1.0]]
        } else {
            set steps [list [list $i [expr {1.0 - $fraction}]] [list [expr {$i + 1}] $fraction]]
        }
        set next {}
        foreach corner $corners {
            lassign $corner index weight
            foreach step $steps {
                lassign $step j share
                lappend next [list [concat $index $j] [expr {$weight * $share}]]
            }
        }
        set corners $next
    }

    # Weighted sum of each column
    set sums [lrepeat [llength [dict get $map columns]] 0.0]
    foreach corner $corners {
        lassign $corner index weight
        set k 0
        foreach value [dict get $map values $index] {
            lset sums $k [expr {[lindex $sums $k] + $weight * $value}]
            incr k
        }
    }
    set result [dict create]
    foreach name [dict get $map columns] sum $sums {
        dict set result $name $sum
    }
    return $result
}

# Droop of a supply in percent of its nominal
proc ::gopad::map::droop {nominal volts} {
    set nominal [::gopad::read::number $nominal "nominal supply" -positive]
    set volts [::gopad::read::number $volts "supply"]
    return [expr {100.0 * ($nominal - $volts) / $nominal}]
}

# Values at supplies in volts and a load in pF
proc ::gopad::map::lookup_supply {map nominal_vddio nominal_vccd vddio_v vccd_v load_pf} {
    return [lookup $map [droop $nominal_vddio $vddio_v] [droop $nominal_vccd $vccd_v] $load_pf]
}

# Liberty table of a map arc and edge: related_pin, timing_type and table
#
# The map names a disable by PAD's edge away from the level it leaves, as
# ::gopad::bench::disable_edge does (fall from PAD high), and the Liberty
# writer puts each edge in the cell_ table of its name, which OpenSTA reads
# as 1Z for a disable's cell_fall and 0Z for its cell_rise.
proc ::gopad::map::liberty_table {arc edge} {
    set arcs {
        out_pad        {related_pin OUT  timing_type combinational}
        oe_pad_enable  {related_pin OE_N timing_type three_state_enable}
        oe_pad_disable {related_pin OE_N timing_type three_state_disable}
    }
    if {![dict exists $arcs $arc]} {
        error "map arc '$arc' is not one of [join [dict keys $arcs] {, }]"
    }
    if {$edge ni {rise fall}} {
        error "map edge '$edge' of $arc is neither rise nor fall"
    }
    return [dict merge [dict get $arcs $arc] [dict create table cell_$edge]]
}

# Input pin and its own edge that a map arc and edge is driven from
#   An enable is OE_N falling, a disable OE_N rising.
proc ::gopad::map::input_edge {arc edge} {
    switch -- $arc {
        out_pad { return [list OUT $edge] }
        oe_pad_enable { return {OE_N fall} }
        oe_pad_disable { return {OE_N rise} }
    }
    error "map arc '$arc' is not one of out_pad, oe_pad_enable, oe_pad_disable"
}

# Slew term of an output arc: the Liberty delay at a pin transition less the
# delay at the map's own edge, both at the same load
#
# values are what lookup gives at the edge's droops and load, table the arc
# and edge's Liberty delay table of the same corner at nominal supply, in ns
# and pF. A transition of - is the map's own edge, so the term is exactly
# zero and nothing is looked up. A transition or load outside the table's
# index fails; the table is never extrapolated.
proc ::gopad::map::slew_term {values table arc edge transition_ns load_pf} {
    liberty_table $arc $edge
    if {$transition_ns eq "-"} {
        return 0.0
    }
    set pin [lindex [input_edge $arc $edge] 0]
    set where "slew term of pin $pin, arc $arc, edge $edge"
    set transition [::gopad::read::number $transition_ns "$where: transition" -positive]
    set load [::gopad::read::number $load_pf "$where: PAD load" -nonnegative]
    set column ${arc}_${edge}_pin_transition_ns
    if {![dict exists $values $column]} {
        error "$where: the map has no column $column, the edge that the term is taken against"
    }
    set own [dict get $values $column]

    # Each value inside the table's own index
    set table [::gopad::table::check $table]
    variable own_edge_share
    foreach end [list [lindex [dict get $table index_1] 0] [lindex [dict get $table index_1] end]] {
        if {abs($own - $end) <= $own_edge_share * abs($end)} {
            set own $end
        }
    }
    foreach {axis value what unit} [list index_1 $transition transition ns index_1 $own "the map's own edge" ns \
            index_2 $load "PAD load" pF] {
        set points [dict get $table $axis]
        set low [lindex $points 0]
        set high [lindex $points end]
        set slack [expr {$::gopad::table::tolerance * max(abs($low), abs($high))}]
        if {$value < $low - $slack || $value > $high + $slack} {
            error "$where: $what [format %.10g $value] $unit is outside the Liberty table's $axis\
                ([format %.10g $low] to [format %.10g $high] $unit)"
        }
    }
    return [expr {[::gopad::table::lookup $table $transition $load] - [::gopad::table::lookup $table $own $load]}]
}
