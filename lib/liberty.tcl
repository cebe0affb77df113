# Liberty writer
namespace eval ::gopad::liberty {
    # Timing arcs: name -> related pin class, timing_type, timing_sense
    variable arcs {
        out_pad        {class data   timing_type combinational       timing_sense positive_unate}
        oe_pad_enable  {class enable timing_type three_state_enable  timing_sense negative_unate}
        oe_pad_disable {class enable timing_type three_state_disable timing_sense positive_unate}
    }

    # OpenSTA liberty/LibertyBuilder.cc (makeTristateDisableArcs, makeTristateEnableArcs) takes a
    # disable arc's cell_rise as 0Z and cell_fall as 1Z, an enable arc's cell_rise as Z1, cell_fall as Z0.
    variable edge_tables {
        rise {delay cell_rise transition rise_transition}
        fall {delay cell_fall transition fall_transition}
    }

    variable delay_columns {
        arc related_pin timing_type timing_sense edge drive slew_ns load_pf delay_ns
        transition_ns run
    }
    variable delay_numbers {slew_ns load_pf delay_ns transition_ns}
    variable capacitance_columns {
        pin edge case method swing_v charge_pc capacitance_pf settle_ns later_pc run
    }
    # Case of the capacitance that a pin's Liberty value holds: PAD with the driver off and the
    # input buffer on, as a three-state pin is measured; every other pin with its stage switching
    variable liberty_cases {pad buffer_on}
    variable capacitance_numbers {swing_v charge_pc capacitance_pf settle_ns later_pc}

    # Largest spread of the slews in one row of a table, as a fraction of their mean
    variable slew_spread 0.02

}

# Read a result table through the strict reader: every column present, every number a number
proc ::gopad::liberty::read_tsv {file columns numbers} {
    return [::gopad::read::tsv $file -columns $columns -numbers $numbers]
}

# Liberty number
proc ::gopad::liberty::number {value} {
    return [format %.7g $value]
}

# 1, 2, ... n
proc ::gopad::liberty::counting {n} {
    set list {}
    for {set i 1} {$i <= $n} {incr i} {
        lappend list $i
    }
    return $list
}

# Quoted, comma-separated list of numbers
proc ::gopad::liberty::number_list {values} {
    return "\"[join [lmap v $values {number $v}] {, }]\""
}

# Area of a kit macro from the SIZE line of the kit LEF, in um^2
proc ::gopad::liberty::macro_area {cell lef} {
    if {![file readable $lef]} {
        error "LEF $lef does not exist or cannot be read"
    }
    set f [open $lef r]
    set text [read $f]
    close $f
    if {![regexp {^\w+$} $cell]} {
        error "'$cell' is not a cell name"
    }
    set start [regexp -inline -indices -line "^\\s*MACRO\\s+$cell\\s*$" $text]
    if {$start eq ""} {
        error "LEF $lef has no MACRO $cell"
    }
    set from [lindex $start 0 1]
    set end [regexp -inline -indices -line -start $from "^\\s*END\\s+$cell\\s*$" $text]
    if {$end eq ""} {
        error "LEF $lef: MACRO $cell has no END"
    }
    set body [string range $text $from [lindex $end 0 0]]
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]} {
        error "LEF $lef: MACRO $cell has no SIZE"
    }
    set width [::gopad::read::number $width "LEF $lef: MACRO $cell SIZE width" -positive]
    set height [::gopad::read::number $height "LEF $lef: MACRO $cell SIZE height" -positive]
    return [expr {$width * $height}]
}

# Corner dict with name, temp and a voltage for every rail of the pad
proc ::gopad::liberty::corner {pad corner resultsdir} {
    if {![dict exists $corner name]} {
        dict set corner name [file tail $resultsdir]
    }
    set name [dict get $corner name]
    set parts [::gopad::kit::corner_parts $name]
    foreach key {process temp vccd vddio} {
        if {![dict exists $corner $key]} {
            error "corner $name has no $key"
        }
        if {$key ne "process"} {
            ::gopad::read::number [dict get $corner $key] "corner $name: $key"
        }
    }

    # The name and the values must agree
    set checks [list temp [dict get $parts temperature] \
                    vccd [lindex [dict get $parts voltages] 0] \
                    vddio [lindex [dict get $parts voltages] 1]]
    foreach {key expected} $checks {
        if {$expected eq "" || abs([dict get $corner $key] - $expected) > 1e-9} {
            error "corner $name: $key [dict get $corner $key] does not match the name"
        }
    }
    if {[dict get $corner process] ni [dict get $parts processes]} {
        error "corner $name: process [dict get $corner process] does not match the name"
    }
    set volts [dict create]
    foreach rail [dict keys [dict get $pad rails]] {
        dict set volts $rail [::gopad::bench::rail_voltage $pad $corner $rail]
    }
    dict set corner rails $volts
    return $corner
}

# Options of write, through the one option parser
proc ::gopad::liberty::options {arguments} {
    set given [::gopad::read::options $arguments {leave_out header lef}]
    return [dict merge {leave_out {} header {} lef {}} $given]
}

# Check the leave-out names: corner, ARC, ARC/TABLE or capacitance/PIN
proc ::gopad::liberty::leave_out_names {pad names} {
    variable arcs
    set tables {cell_rise cell_fall rise_transition fall_transition}
    foreach name $names {
        if {$name eq "corner" || [dict exists $arcs $name]} {
            continue
        }
        set parts [split $name /]
        if {[llength $parts] == 2} {
            lassign $parts head tail
            if {[dict exists $arcs $head] && $tail in $tables} {
                continue
            }
            if {$head eq "capacitance" && [dict exists $pad pins $tail]} {
                continue
            }
        }
        error "-leave_out: '$name' is not corner, an arc ([join [dict keys $arcs] {, }]),\
               ARC/TABLE ([join $tables {, }]) or capacitance/PIN"
    }
}

# Pins of a pad by class
proc ::gopad::liberty::pins_of_class {pad class} {
    set found {}
    dict for {pin info} [dict get $pad pins] {
        if {[dict get $info class] eq $class} {
            lappend found $pin
        }
    }
    return $found
}

# The one pin of a class
proc ::gopad::liberty::pin_of_class {pad class} {
    set found [pins_of_class $pad $class]
    if {[llength $found] != 1} {
        error "pad [dict get $pad cell] has [llength $found] pins of class $class, expected one"
    }
    return [lindex $found 0]
}

# Mode pins and their values, in the order of the pad description
proc ::gopad::liberty::mode_values {pad} {
    set mode [dict get $pad mode]
    if {[dict exists $mode pins]} {
        set pins [dict get $mode pins]
    } elseif {[dict exists $mode values]} {
        set pins [dict keys [dict get $mode values]]
    } else {
        error "mode of [dict get $pad cell] names no pins"
    }
    set values [dict create]
    foreach pin $pins {
        if {[dict exists $mode values $pin]} {
            set value [dict get $mode values $pin]
        } elseif {[dict exists $pad pins $pin value]} {
            set value [dict get $pad pins $pin value]
        } else {
            error "mode pin $pin of [dict get $pad cell] has no value"
        }
        if {$value ni {0 1}} {
            error "mode pin $pin has value '$value', not 0 or 1"
        }
        dict set values $pin $value
    }
    return $values
}

# when and sdf_cond of pins at given values, written as the kit writes them
proc ::gopad::liberty::conditions {values} {
    set when {}
    set sdf {}
    dict for {pin value} $values {
        lappend when [expr {$value ? $pin : "!$pin"}]
        lappend sdf "$pin==1'b$value"
    }
    return [list [join $when " & "] [join $sdf " & "]]
}

# Delay tables of every arc and edge, in ns and pF, from delay.tsv
#   arc -> edge -> dict of index_1 index_2 delay transition; arcs left out are skipped
proc ::gopad::liberty::delay_tables {pad file leave_out} {
    variable arcs
    variable delay_columns
    variable delay_numbers
    variable slew_spread
    set rows [read_tsv $file $delay_columns $delay_numbers]

    # Sort rows into arc, edge, drive and load, once each
    set points [dict create]
    foreach row $rows {
        set where "$file:[dict get $row line]"
        set arc [dict get $row arc]
        if {![dict exists $arcs $arc]} {
            error "$where: unknown arc '$arc' (expected [join [dict keys $arcs] {, }])"
        }

        # Rows of an arc left out need not form a grid
        if {$arc in $leave_out} {
            continue
        }
        set expected [dict get $arcs $arc]
        set related [pin_of_class $pad [dict get $expected class]]
        if {[dict get $row related_pin] ne $related} {
            error "$where: arc $arc has related_pin [dict get $row related_pin], expected $related"
        }
        foreach key {timing_type timing_sense} {
            if {[dict get $row $key] ne [dict get $expected $key]} {
                error "$where: arc $arc has $key [dict get $row $key],\
                       expected [dict get $expected $key]"
            }
        }
        set edge [dict get $row edge]
        if {$edge ni {rise fall}} {
            error "$where: edge is '$edge', not rise or fall"
        }
        set drive [::gopad::read::number [dict get $row drive] "$where: drive" -integer -nonnegative]
        set load [number [dict get $row load_pf]]
        if {[dict exists $points $arc $edge $drive $load]} {
            error "$where: arc $arc $edge drive $drive load $load pF is given twice\
                   (first at line [dict get $points $arc $edge $drive $load line])"
        }
        if {[dict get $row timing_type] eq "three_state_disable" && [dict get $row transition_ns] != 0} {
            error "$where: a three_state_disable transition must be 0, not [dict get $row transition_ns]"
        }
        dict set points $arc $edge $drive $load $row
    }

    # One grid a table: rows by drive, columns by load, the same for every table
    set tables [dict create]
    set shape {}
    dict for {arc edges} $points {
        dict for {edge drives} $edges {
            set loads {}
            dict for {drive byload} $drives {
                lappend loads {*}[dict keys $byload]
            }
            set loads [lsort -real -unique $loads]
            set numbers [lsort -integer [dict keys $drives]]
            if {[lindex $numbers 0] != 0 || [lindex $numbers end] != [llength $numbers] - 1} {
                error "$file: arc $arc $edge has drives [join $numbers {, }], not 0 to [lindex $numbers end]"
            }
            if {$shape eq ""} {
                set shape [list $arc $edge [llength $numbers] $loads]
            } elseif {[lrange $shape 2 3] ne [list [llength $numbers] $loads]} {
                error "$file: arc $arc $edge has [llength $numbers] drives and loads\
                       [join $loads {, }] pF, but arc [lindex $shape 0] [lindex $shape 1] has\
                       [lindex $shape 2] drives and loads [join [lindex $shape 3] {, }] pF"
            }
            set grid {}
            dict for {drive byload} $drives {
                set slews {}
                set delays {}
                set transitions {}
                foreach load $loads {
                    if {![dict exists $byload $load]} {
                        error "$file: arc $arc $edge drive $drive has no point at load $load pF"
                    }
                    set row [dict get $byload $load]
                    lappend slews [dict get $row slew_ns]
                    lappend delays [dict get $row delay_ns]
                    lappend transitions [dict get $row transition_ns]
                }
                set mean [expr {[tcl::mathop::+ {*}$slews] / double([llength $slews])}]
                set spread [expr {[tcl::mathfunc::max {*}$slews] - [tcl::mathfunc::min {*}$slews]}]
                if {$mean <= 0 || $spread > $slew_spread * $mean} {
                    error "$file: arc $arc $edge drive $drive: slews [join $slews {, }] ns spread\
                           by more than [number [expr {$slew_spread * 100}]]% of their mean [number $mean] ns"
                }
                lappend grid [list $mean $delays $transitions $drive]
            }

            # Rows in order of slew, which must strictly increase
            set grid [lsort -real -index 0 $grid]
            set index_1 [lmap r $grid {lindex $r 0}]
            if {[catch {::gopad::table::make $index_1 $loads [lmap r $grid {lindex $r 1}]} message]} {
                error "$file: arc $arc $edge: $message"
            }
            dict set tables $arc $edge [dict create index_1 $index_1 index_2 $loads \
                delay [lmap r $grid {lindex $r 1}] transition [lmap r $grid {lindex $r 2}]]
        }
    }
    return $tables
}

# Pin capacitances in pF from capacitance.tsv, method gate, each pin's Liberty case: pin -> rise, fall
proc ::gopad::liberty::pin_capacitances {pad file} {
    variable capacitance_columns
    variable liberty_cases
    variable capacitance_numbers
    set rows [read_tsv $file $capacitance_columns $capacitance_numbers]
    set found [dict create]
    foreach row $rows {
        set where "$file:[dict get $row line]"
        set pin [dict get $row pin]
        if {![dict exists $pad pins $pin]} {
            error "$where: pin '$pin' is not a pin of [dict get $pad cell]"
        }
        set edge [dict get $row edge]
        if {$edge ni {rise fall}} {
            error "$where: edge is '$edge', not rise or fall"
        }
        set method [dict get $row method]
        if {$method ni {gate direct}} {
            error "$where: method is '$method', not gate or direct"
        }
        set case [dict get $row case]
        if {$case ni {switching held buffer_on buffer_off}} {
            error "$where: case is '$case', not switching, held, buffer_on or buffer_off"
        }
        set class [dict get $pad pins $pin class]
        set wanted [expr {[dict exists $liberty_cases $class] ? [dict get $liberty_cases $class] : "switching"}]
        if {$method ne "gate" || $case ne $wanted} {
            continue
        }
        if {[dict exists $found $pin $edge]} {
            error "$where: pin $pin $edge (method gate, case $case) is given twice"
        }
        dict set found $pin $edge [dict get $row capacitance_pf]
    }
    return $found
}

# Liberty text writer: one line at the current depth
proc ::gopad::liberty::emit {textVar depth line} {
    upvar 1 $textVar text
    append text [string repeat "  " $depth] $line \n
}

# A 2-D table group
proc ::gopad::liberty::emit_table {textVar depth type template index_1 index_2 values} {
    upvar 1 $textVar text
    emit text $depth "$type ($template) \{"
    emit text [expr {$depth + 1}] "index_1 ([number_list $index_1]);"
    emit text [expr {$depth + 1}] "index_2 ([number_list $index_2]);"
    set rows [lmap row $values {number_list $row}]
    emit text [expr {$depth + 1}] "values ([join $rows ", \\\n[string repeat "  " [expr {$depth + 2}]]"]);"
    emit text $depth "\}"
}

# Timing groups of the output pin, tables converted into the header's units
#   each a list: related pin, timing_type, timing_sense, when, sdf_cond, tables
#   The load index is the external load that the bench placed on the pad pin, which is what
#   signoff places when it simulates the table again; the pin's own capacitance is not in it.
proc ::gopad::liberty::timing_groups {pad tables leave_out time load where} {
    variable arcs
    variable edge_tables
    set enablepin [pin_of_class $pad enable]
    set modes [mode_values $pad]
    set enables [dict create $enablepin [dict get $pad pins $enablepin value]]
    set conditions [dict create \
        data [conditions [dict merge $enables $modes]] enable [conditions $modes]]
    set timing {}
    dict for {arc spec} $arcs {
        if {$arc in $leave_out} {
            continue
        }
        set disable [expr {[dict get $spec timing_type] eq "three_state_disable"}]
        set groups {}
        foreach edge {rise fall} {
            if {![dict exists $tables $arc $edge]} {
                error "$where: arc $arc has no $edge rows"
            }
            set t [dict get $tables $arc $edge]
            set index_1 [lmap v [dict get $t index_1] {::gopad::units::convert $v ns $time}]
            set index_2 [lmap v [dict get $t index_2] {::gopad::units::convert $v pF $load}]
            foreach kind {delay transition} {
                set type [dict get $edge_tables $edge $kind]
                if {"$arc/$type" in $leave_out} {
                    continue
                }

                # A disable has no transition of its own
                if {$kind eq "transition" && $disable} {
                    lappend groups [list $type scalar]
                    continue
                }
                set values [lmap row [dict get $t $kind] {
                    lmap v $row {::gopad::units::convert $v ns $time}
                }]
                lappend groups [list $type table $index_1 $index_2 $values]
            }
        }
        if {[llength $groups] == 0} {
            continue
        }
        set class [dict get $spec class]
        lassign [dict get $conditions $class] when sdf
        lappend timing [list [pin_of_class $pad $class] [dict get $spec timing_type] \
                            [dict get $spec timing_sense] $when $sdf $groups]
    }
    return $timing
}

# Pins whose capacitance goes in the file: every input pin and the pad pin
proc ::gopad::liberty::capacitive_pins {pad capacitances leave_out where} {
    variable liberty_cases
    set padpin [pin_of_class $pad pad]
    set capacitive {}
    dict for {pin info} [dict get $pad pins] {
        if {[dict get $info class] eq "analog"} {
            continue
        }
        if {[dict get $info direction] ne "input" && $pin ne $padpin} {
            continue
        }
        if {"capacitance/$pin" in $leave_out} {
            continue
        }
        foreach edge {rise fall} {
            if {![dict exists $capacitances $pin $edge]} {
                set class [dict get $info class]
                set case [expr {[dict exists $liberty_cases $class] ? [dict get $liberty_cases $class] : "switching"}]
                error "$where: pin $pin has no $edge capacitance of method gate, case $case"
            }
        }
        lappend capacitive $pin
    }
    return $capacitive
}

# Library attributes up to the templates
proc ::gopad::liberty::emit_library {textVar libname comment header corner shapes} {
    upvar 1 $textVar text
    set volt [dict get $header voltage_unit]
    emit text 0 "library (\"$libname\") \{"
    emit text 1 "comment : \"$comment\";"
    emit text 1 "define (three_state_pullup_res, library, string);"
    emit text 1 "define (three_state_pulldn_res, library, string);"
    emit text 1 "technology (cmos);"
    emit text 1 "delay_model : table_lookup;"
    emit text 1 "bus_naming_style : \"%s\[%d\]\";"

    # Units and thresholds of the kit header
    emit text 1 "time_unit : \"[dict get $header time_unit]\";"
    emit text 1 "voltage_unit : \"$volt\";"
    emit text 1 "pulling_resistance_unit : \"[dict get $header pulling_resistance_unit]\";"
    lassign [::gopad::units::split [dict get $header capacitive_load_unit]] multiplier unitname
    emit text 1 "capacitive_load_unit ([number $multiplier], $unitname);"
    foreach name {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    } {
        emit text 1 "$name : [number [dict get $header $name]];"
    }
    emit text 1 "three_state_pullup_res : \"[dict get $header three_state_pullup_res]\";"
    emit text 1 "three_state_pulldn_res : \"[dict get $header three_state_pulldn_res]\";"

    # Operating point
    set temp [number [dict get $corner temp]]
    set vccd [number [::gopad::units::convert [dict get $corner vccd] V $volt]]
    emit text 1 "nom_process : 1;"
    emit text 1 "nom_temperature : $temp;"
    emit text 1 "nom_voltage : $vccd;"
    dict for {rail volts} [dict get $corner rails] {
        emit text 1 "voltage_map ($rail, [number [::gopad::units::convert $volts V $volt]]);"
    }

    # Process is written as 1, as the kit writes it for every process; the name carries it
    set name [dict get $corner name]
    emit text 1 "operating_conditions (\"$name\") \{"
    emit text 2 "process : 1;"
    emit text 2 "temperature : $temp;"
    emit text 2 "voltage : $vccd;"
    emit text 1 "\}"
    emit text 1 "default_operating_conditions : \"$name\";"

    # Templates
    foreach shape $shapes {
        lassign [split $shape x] rows columns
        emit text 1 "lu_table_template (gopad_delay_$shape) \{"
        emit text 2 "variable_1 : input_net_transition;"
        emit text 2 "variable_2 : total_output_net_capacitance;"
        emit text 2 "index_1 (\"[join [counting $rows] {, }]\");"
        emit text 2 "index_2 (\"[join [counting $columns] {, }]\");"
        emit text 1 "\}"
    }
}

# Buses of a pad from its ports named NAME[i]: bus -> bits
proc ::gopad::liberty::buses {pad} {
    set buses [dict create]
    foreach port [dict get $pad ports] {
        if {[regexp {^(.+)\[([0-9]+)\]$} $port -> bus bit]} {
            dict lappend buses $bus $bit
        }
    }
    dict for {bus bits} $buses {
        set sorted [lsort -integer -decreasing $bits]
        if {[llength [lsort -unique $bits]] != [lindex $sorted 0] - [lindex $sorted end] + 1} {
            error "bus $bus of [dict get $pad cell] has bits [join $bits {, }], not a contiguous range"
        }
        dict set buses $bus $sorted
    }
    return $buses
}

# Bus types
proc ::gopad::liberty::emit_types {textVar pad} {
    upvar 1 $textVar text
    set cell [dict get $pad cell]
    dict for {bus bits} [buses $pad] {
        emit text 1 "type (${cell}_[string tolower $bus]_bus) \{"
        emit text 2 "base_type : array;"
        emit text 2 "data_type : bit;"
        emit text 2 "bit_width : [llength $bits];"
        emit text 2 "bit_from : [lindex $bits 0];"
        emit text 2 "bit_to : [lindex $bits end];"
        emit text 2 "downto : true;"
        emit text 1 "\}"
    }
}

# Cell group with its power pins, pins and buses
proc ::gopad::liberty::emit_cell {textVar pad area capacitances capacitive load timing} {
    upvar 1 $textVar text
    set cell [dict get $pad cell]
    set padpin [pin_of_class $pad pad]
    set buses [buses $pad]
    emit text 1 "cell (\"$cell\") \{"
    emit text 2 "pad_cell : true;"
    emit text 2 "area : [number $area];"
    emit text 2 "dont_touch : true;"
    emit text 2 "dont_use : true;"
    foreach port [dict get $pad ports] {
        if {[dict exists $pad rails $port]} {
            emit text 2 "pg_pin ($port) \{"
            emit text 3 "voltage_name : $port;"
            emit text 3 "pg_type : [dict get $pad rails $port pg_type];"
            emit text 2 "\}"
        }
    }

    # Pins in port order, each bus at its first bit
    set written {}
    foreach port [dict get $pad ports] {
        if {[dict exists $pad rails $port]} {
            continue
        }
        if {![dict exists $pad pins $port]} {
            error "port $port of $cell is neither a pin nor a rail of the pad description"
        }
        set info [dict get $pad pins $port]
        if {[regexp {^(.+)\[[0-9]+\]$} $port -> bus]} {
            if {$bus in $written} {
                continue
            }
            lappend written $bus
            emit text 2 "bus ($bus) \{"
            emit text 3 "bus_type : ${cell}_[string tolower $bus]_bus;"
            emit text 3 "direction : [dict get $info direction];"
            emit text 3 "related_power_pin : [dict get $info rail];"
            emit text 3 "related_ground_pin : [dict get $info ground];"
            foreach bit [dict get $buses $bus] {
                set member "$bus\[$bit\]"
                emit_pin text 3 $member [dict get $pad pins $member] $capacitances $capacitive \
                    $load {} {} {}
            }
            emit text 2 "\}"
        } elseif {$port eq $padpin} {
            emit_pin text 2 $port $info $capacitances $capacitive $load \
                [pin_of_class $pad data] [pin_of_class $pad enable] $timing
        } else {
            set function [expr {[dict exists $info function] ? [dict get $info function] : ""}]
            emit_pin text 2 $port $info $capacitances $capacitive $load $function {} {}
        }
    }
    emit text 1 "\}"
}

# Write the Liberty of one pad and corner
#   write PAD CORNER RESULTSDIR OUTFILE ?-leave_out NAMES? ?-header KITLIB? ?-lef LEF?
# PAD is a pad dict, CORNER a corner dict (name, process, temp, vccd, vddio); RESULTSDIR holds
# delay.tsv and capacitance.tsv. Returns the file written, or "" when the corner is left out.
proc ::gopad::liberty::write {pad corner resultsdir outfile args} {
    set options [options $args]
    set leave_out [dict get $options leave_out]
    leave_out_names $pad $leave_out
    set cell [dict get $pad cell]
    set corner [corner $pad $corner $resultsdir]
    set cornername [dict get $corner name]

    # Leave out the whole corner
    if {"corner" in $leave_out} {
        if {[file exists $outfile]} {
            file delete $outfile
            puts "liberty: left out corner $cornername of $cell (removed the old $outfile)"
        } else {
            puts "liberty: left out corner $cornername of $cell (no file written)"
        }
        return ""
    }

    # Header of the kit Liberty at the nearest corner
    if {[dict get $options header] ne ""} {
        set kitfile [dict get $options header]
        set kitnote "given with -header"
    } else {
        set kit [::gopad::kit::liberty_for $pad $corner]
        set kitfile [dict get $kit file]
        set kitnote "kit corner [dict get $kit kit_corner]"
        if {![dict get $kit exact]} {
            append kitnote ", the nearest shipped one"
        }
    }
    set header [::gopad::kit::header $kitfile]
    set time [dict get $header time_unit]
    set load [dict get $header capacitive_load_unit]
    set lef [dict get $options lef]
    if {$lef eq ""} {
        set lef [::gopad::kit::path io_lef]
    }
    set area [macro_area $cell $lef]

    # Results
    set delayfile [file join $resultsdir delay.tsv]
    set capacitancefile [file join $resultsdir capacitance.tsv]
    set tables [delay_tables $pad $delayfile $leave_out]
    set capacitances [pin_capacitances $pad $capacitancefile]
    set capacitive [capacitive_pins $pad $capacitances $leave_out $capacitancefile]
    set timing [timing_groups $pad $tables $leave_out $time $load $delayfile]
    if {[llength $timing] == 0} {
        puts "liberty: note: every arc of $cell at $cornername is left out"
    }

    # Template shapes
    set shapes {}
    foreach arc $timing {
        foreach group [lindex $arc 5] {
            if {[lindex $group 1] eq "table"} {
                lappend shapes "[llength [lindex $group 2]]x[llength [lindex $group 3]]"
            }
        }
    }
    set shapes [lsort -unique $shapes]

    # Name the results folder from the repository root when it lies inside it
    set results $resultsdir
    set root [file normalize $::gopad::root]
    set full [file normalize $resultsdir]
    if {[string first $root/ $full] == 0} {
        set results [string range $full [string length $root/] end]
    }
    set comment "Written by gopad liberty from the results in $results.\
                 Units and thresholds from the header of [file tail $kitfile] ($kitnote)."
    # Flag a corner outside the temperatures that the kit characterised this pad at
    lassign [::gopad::kit::liberty_span [dict get $pad kit_prefix]] coldest hottest
    set temp [dict get $corner temp]
    if {$temp > $hottest || $temp < $coldest} {
        append comment " Model extrapolation: [number $temp] C lies outside [number $coldest] to [number $hottest] C,\
            the temperatures of the kit's Liberty files of [dict get $pad kit_prefix]."
    }

    set text {}
    emit_library text "${cell}__$cornername" $comment $header $corner $shapes
    emit_types text $pad
    emit_cell text $pad $area $capacitances $capacitive $load $timing
    emit text 0 "\}"

    # Write through a temporary file, so that a failed step leaves no half file
    file mkdir [file dirname $outfile]
    set f [open $outfile.tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $outfile.tmp $outfile
    foreach name $leave_out {
        puts "liberty: left out $name of $cell at $cornername"
    }
    puts "liberty: wrote $outfile"
    return $outfile
}

# One pin group
proc ::gopad::liberty::emit_pin {textVar depth pin info capacitances capacitive load function three_state timing} {
    upvar 1 $textVar text
    set inner [expr {$depth + 1}]
    emit text $depth "pin (\"$pin\") \{"
    emit text $inner "direction : [dict get $info direction];"

    # Analog ports carry no logic and get a direction only
    if {[dict get $info class] eq "analog"} {
        emit text $depth "\}"
        return
    }
    emit text $inner "related_power_pin : [dict get $info rail];"
    emit text $inner "related_ground_pin : [dict get $info ground];"
    if {$pin in $capacitive} {
        set rise [::gopad::units::convert [dict get $capacitances $pin rise] pF $load]
        set fall [::gopad::units::convert [dict get $capacitances $pin fall] pF $load]
        emit text $inner "capacitance : [number [expr {($rise + $fall) / 2.0}]];"
        emit text $inner "rise_capacitance : [number $rise];"
        emit text $inner "fall_capacitance : [number $fall];"
    }
    if {[dict get $info class] eq "pad"} {
        emit text $inner "is_pad : true;"
    }
    if {$function ne ""} {
        emit text $inner "function : \"$function\";"
    }
    if {$three_state ne ""} {
        emit text $inner "three_state : \"$three_state\";"
    }
    foreach arc $timing {
        lassign $arc related type sense when sdf groups
        set body [expr {$inner + 1}]
        emit text $inner "timing () \{"
        emit text $body "related_pin : \"$related\";"
        emit text $body "timing_type : $type;"
        emit text $body "timing_sense : $sense;"
        emit text $body "when : \"$when\";"
        emit text $body "sdf_cond : \"$sdf\";"
        foreach group $groups {
            if {[lindex $group 1] eq "scalar"} {
                emit text $body "[lindex $group 0] (scalar) \{"
                emit text [expr {$body + 1}] "values (\"0\");"
                emit text $body "\}"
                continue
            }
            lassign $group type kind index_1 index_2 values
            emit_table text $body $type gopad_delay_[llength $index_1]x[llength $index_2] \
                $index_1 $index_2 $values
        }
        emit text $inner "\}"
    }
    emit text $depth "\}"
}
