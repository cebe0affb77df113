# Kit paths and Liberty header
namespace eval ::gopad::kit {
    namespace export path
    variable defaults {PDK_ROOT /opt/pdk PDK sky130A}
}

# Kit location of the environment, or its default as .ci/run sets it, an empty value included
proc ::gopad::kit::setting {name} {
    variable defaults
    if {![dict exists $defaults $name]} {
        error "no kit setting '$name' (settings: [join [dict keys $defaults] {, }])"
    }
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return [dict get $defaults $name]
}

# Put the kit location into the environment, so that every tool started later finds the kit
#   The kit's sky130A.magicrc looks for its technology file under $HOME/.ciel when PDK_ROOT is
#   unset, so Magic started without it stops before the extraction.
proc ::gopad::kit::environment {} {
    variable defaults
    foreach name [dict keys $defaults] {
        set ::env($name) [setting $name]
    }
}

# Kit root
proc ::gopad::kit::root {} {
    set dir [file join [setting PDK_ROOT] [setting PDK]]
    if {![file isdirectory $dir]} {
        error "kit folder $dir does not exist"
    }
    return $dir
}

# Named kit files
proc ::gopad::kit::path {what} {
    set kit [root]
    switch -- $what {
        io_spice { set p [file join $kit libs.ref sky130_fd_io spice sky130_fd_io.spice] }
        hd_spice { set p [file join $kit libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] }
        models   { set p [file join $kit libs.tech combined sky130.lib.spice] }
        io_lib   { set p [file join $kit libs.ref sky130_fd_io lib] }
        io_lef   { set p [file join $kit libs.ref sky130_fd_io lef sky130_fd_io.lef] }
        magicrc  { set p [file join $kit libs.tech magic sky130A.magicrc] }
        netgen_setup { set p [file join $kit libs.tech netgen sky130A_setup.tcl] }
        default  { error "unknown kit file '$what'" }
    }
    if {![file exists $p]} {
        error "kit file $p is missing"
    }
    return $p
}

# ------------------------------------------------------------------
# Kit Liberty reading
#
# A parsed group is a dict: type, args, line, attributes (name value line, in
# file order), complex (name args line, in file order) and groups (child groups).

namespace eval ::gopad::kit {
    variable liberty_cache [dict create]
}

# Forget every parsed file
proc ::gopad::kit::liberty_cache_clear {} {
    variable liberty_cache
    set liberty_cache [dict create]
}

# Strip comments and line continuations, keeping every newline so that line numbers hold
proc ::gopad::kit::liberty_text {file text} {
    set out {}
    set joined {}
    set start 0
    set length [string length $text]
    while {$start < $length} {
        if {![regexp -start $start -indices {/\*|"} $text match]} {
            append out [string range $text $start end]
            break
        }
        set at [lindex $match 0]
        append out [string range $text $start $at-1]
        if {[string index $text $at] eq "\""} {
            set close [string first "\"" $text $at+1]
            if {$close < 0} {
                set line [expr {[regexp -all \n [string range $text 0 $at]] + 1}]
                error "$file:$line: quoted string is never closed"
            }
            append out [string range $text $at $close]
            set start [expr {$close + 1}]
        } else {
            set close [string first "*/" $text $at+2]
            if {$close < 0} {
                set line [expr {[regexp -all \n [string range $text 0 $at]] + 1}]
                error "$file:$line: comment is never closed"
            }
            append out [string repeat \n [regexp -all \n [string range $text $at $close]]]
            set start [expr {$close + 2}]
        }
    }

    # Join continued lines, and put the newlines they held after the joined line
    set lines {}
    set held 0
    foreach line [split $out \n] {
        if {[regexp {^(.*)\\[ \t\r]*$} $line -> body]} {
            append joined $body " "
            incr held
            continue
        }
        if {$held} {
            lappend lines "$joined$line" {*}[lrepeat $held {}]
            set held 0
            set joined {}
        } else {
            lappend lines $line
        }
    }
    if {$held} {
        lappend lines $joined {*}[lrepeat $held {}]
    }
    return [join $lines \n]
}

# Parse a Liberty file into its top group
proc ::gopad::kit::read_liberty {file} {
    variable liberty_cache
    if {![file readable $file]} {
        error "Liberty file $file does not exist or cannot be read"
    }
    set key [file normalize $file]
    set stamp [list [file mtime $file] [file size $file]]
    if {[dict exists $liberty_cache $key]
            && [dict get $liberty_cache $key stamp] eq $stamp} {
        return [dict get $liberty_cache $key top]
    }
    set f [open $file r]
    set text [read $f]
    close $f
    set text [liberty_text $file $text]

    # Tokens: quoted strings, words and punctuation, each with its offset
    set spans [regexp -all -indices -inline {"[^"]*"|[^\s(){}:;,"]+|[(){}:;,]} $text]
    set tokens {}
    set offsets {}
    foreach span $spans {
        lappend tokens [string range $text {*}$span]
        lappend offsets [lindex $span 0]
    }

    # Line number of every token
    set lines {}
    set line 1
    set seen 0
    foreach offset $offsets {
        incr line [regexp -all \n [string range $text $seen $offset]]
        set seen [expr {$offset + 1}]
        lappend lines $line
    }
    set state [dict create file $file tokens $tokens lines $lines]
    set position 0
    set top [liberty_statement state position]
    if {$top eq "" || [dict get $top kind] ne "group"} {
        error "$file: the file does not start with a group"
    }
    if {$position < [llength $tokens]} {
        error "$file:[lindex $lines $position]: text after the end of the\
               [dict get $top type] group: '[lindex $tokens $position]'"
    }
    set top [dict remove $top kind]
    dict set liberty_cache $key [dict create stamp $stamp top $top]
    return $top
}

# Token helpers for the parser
proc ::gopad::kit::liberty_fail {stateVar position message} {
    upvar 1 $stateVar state
    set file [dict get $state file]
    set lines [dict get $state lines]
    if {$position < [llength $lines]} {
        set line [lindex $lines $position]
        set near [lindex [dict get $state tokens] $position]
        error "$file:$line: $message (near '$near')"
    }
    error "$file: $message at the end of the file"
}

proc ::gopad::kit::liberty_unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Parse one statement: a simple attribute, a complex attribute or a group
proc ::gopad::kit::liberty_statement {stateVar positionVar} {
    upvar 1 $stateVar state $positionVar position
    set tokens [dict get $state tokens]
    set count [llength $tokens]
    set start $position
    set name [lindex $tokens $position]
    if {$name in {( ) \{ \} : ; ,} || [string index $name 0] eq "\""} {
        liberty_fail state $position "expected an attribute or group name"
    }
    set line [lindex [dict get $state lines] $position]
    incr position
    set next [lindex $tokens $position]

    # Simple attribute: name : value ; where the end of the line may stand for the semicolon
    if {$next eq ":"} {
        incr position
        set value {}
        set lines [dict get $state lines]
        while {$position < $count} {
            set token [lindex $tokens $position]
            if {$token eq ";"} {
                incr position
                break
            }
            if {$token eq "\}"} {
                break
            }
            if {[llength $value] && [lindex $lines $position] > [lindex $lines $position-1]} {
                break
            }
            if {$token in {( ) \{ : ,}} {
                liberty_fail state $position "unexpected '$token' in the value of $name"
            }
            lappend value [liberty_unquote $token]
            incr position
        }
        if {[llength $value] == 0} {
            liberty_fail state $start "attribute $name has no value"
        }
        return [dict create kind simple name $name value [join $value " "] line $line]
    }
    if {$next ne "("} {
        liberty_fail state $start "expected ':' or '(' after $name"
    }

    # Arguments of a group or complex attribute
    incr position
    set arguments {}
    set expect_value 1
    while 1 {
        if {$position >= $count} {
            liberty_fail state $start "$name ( is never closed"
        }
        set token [lindex $tokens $position]
        incr position
        if {$token eq ")"} {
            break
        } elseif {$token eq ","} {
            if {$expect_value} {
                liberty_fail state [expr {$position - 1}] "empty argument in $name"
            }
            set expect_value 1
        } elseif {$token in {( \{ \} : ;}} {
            liberty_fail state [expr {$position - 1}] "unexpected '$token' in the arguments of $name"
        } else {
            if {!$expect_value} {
                # Words separated by blanks form one argument, as in "1, 2" written 1 2
                lset arguments end "[lindex $arguments end] [liberty_unquote $token]"
            } else {
                lappend arguments [liberty_unquote $token]
            }
            set expect_value 0
        }
    }

    # Group: name ( args ) { statements }
    if {[lindex $tokens $position] eq "\{"} {
        incr position
        set attributes {}
        set complex {}
        set groups {}
        while 1 {
            if {$position >= $count} {
                liberty_fail state $start "group $name ([join $arguments ,]) is never closed"
            }
            if {[lindex $tokens $position] eq "\}"} {
                incr position
                break
            }
            if {[lindex $tokens $position] eq ";"} {
                incr position
                continue
            }
            set child [liberty_statement state position]
            switch -- [dict get $child kind] {
                simple {
                    lappend attributes [dict get $child name] [dict get $child value] \
                        [dict get $child line]
                }
                complex {
                    lappend complex [dict get $child name] [dict get $child args] \
                        [dict get $child line]
                }
                group {
                    lappend groups [dict remove $child kind]
                }
            }
        }
        return [dict create kind group type $name args $arguments line $line \
                    attributes $attributes complex $complex groups $groups]
    }

    # Complex attribute: name ( args ) ;
    if {[lindex $tokens $position] eq ";"} {
        incr position
    }
    return [dict create kind complex name $name args $arguments line $line]
}

# First value of a simple attribute of a group; error if absent unless a default is given
proc ::gopad::kit::liberty_attribute {group name args} {
    foreach {key value line} [dict get $group attributes] {
        if {$key eq $name} {
            return $value
        }
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    error "[dict get $group type] ([join [dict get $group args] ,]) at line\
           [dict get $group line] has no $name"
}

# Value and line of the first simple attribute of that name, or an empty list
proc ::gopad::kit::liberty_attribute_line {group name} {
    foreach {key value line} [dict get $group attributes] {
        if {$key eq $name} {
            return [list $value $line]
        }
    }
    return {}
}

# Argument lists and lines of every complex attribute of that name: {args line ...}
proc ::gopad::kit::liberty_complex_lines {group name} {
    set found {}
    foreach {key arguments line} [dict get $group complex] {
        if {$key eq $name} {
            lappend found $arguments $line
        }
    }
    return $found
}

# Argument lists of every complex attribute of that name
proc ::gopad::kit::liberty_complex {group name} {
    set found {}
    foreach {key arguments line} [dict get $group complex] {
        if {$key eq $name} {
            lappend found $arguments
        }
    }
    return $found
}

# Child groups of a type, optionally with a given first argument
proc ::gopad::kit::liberty_groups {group type args} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] ne $type} {
            continue
        }
        if {[llength $args] && [lindex [dict get $child args] 0] ne [lindex $args 0]} {
            continue
        }
        lappend found $child
    }
    return $found
}

# Units and thresholds of a Liberty header
proc ::gopad::kit::header {file} {
    set library [read_liberty $file]
    if {[dict get $library type] ne "library"} {
        error "$file: top group is [dict get $library type], not library"
    }
    set header [dict create]

    # Units, each checked as a unit of its quantity
    foreach name {time_unit voltage_unit pulling_resistance_unit} {
        set value [liberty_attribute $library $name {}]
        if {$value eq ""} {
            error "$file: the library header has no $name"
        }
        dict set header $name [::gopad::units::from_liberty $name $value]
    }
    set load [liberty_complex $library capacitive_load_unit]
    if {[llength $load] != 1} {
        error "$file: the library header needs one capacitive_load_unit, found [llength $load]"
    }
    dict set header capacitive_load_unit \
        [::gopad::units::from_liberty capacitive_load_unit [lindex $load 0]]

    # Thresholds in percent, and the pull resistors of a three-state disable in pulling_resistance_unit
    foreach name {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library three_state_pullup_res three_state_pulldn_res
    } {
        set found [liberty_attribute_line $library $name]
        if {![llength $found]} {
            error "$file: the library header has no $name"
        }
        lassign $found value line
        set value [::gopad::read::number $value "$file line $line: $name"]
        # Keep a whole number whole, because the writer copies the pull resistors as the kit writes them
        if {$value == floor($value) && abs($value) < 1e15} {
            set value [expr {entier($value)}]
        }
        dict set header $name $value
    }
    return $header
}

# Process, temperature and voltages of a corner name
#   tt_025C_1v80_3v30 -> processes {tt} temperature 25 voltages {1.8 3.3} suffix {}
proc ::gopad::kit::corner_parts {corner} {
    set pattern {^((?:[a-z]{2}_)*?)(n?)([0-9]+)C((?:_[0-9]+v[0-9]+)+)(_[A-Za-z0-9_]+)?$}
    if {![regexp $pattern $corner -> processes minus degrees voltages suffix]} {
        error "'$corner' is not a corner name such as tt_025C_1v80_3v30"
    }
    set processes [lsearch -all -inline -not [split $processes _] {}]
    if {[llength $processes] == 0} {
        error "corner '$corner' names no process"
    }
    scan $degrees %d temperature
    if {$minus eq "n"} {
        set temperature [expr {-$temperature}]
    }
    set volts {}
    foreach part [lsearch -all -inline -not [split $voltages _] {}] {
        lappend volts [expr {double([string map {v .} $part])}]
    }
    return [dict create processes $processes temperature $temperature \
                voltages $volts suffix [string trimleft $suffix _]]
}

# Shipped Liberty files of a pad: flat list of file name, kit corner and its parts
#   Names whose corner cannot be read are passed over.
proc ::gopad::kit::liberty_files {prefix} {
    set folder [path io_lib]
    set files [lsort [glob -nocomplain -directory $folder -tails "${prefix}_*.lib"]]
    if {[llength $files] == 0} {
        error "the kit ships no Liberty for $prefix in $folder"
    }
    set result {}
    foreach name $files {
        set kit_corner [string range [file rootname $name] [string length $prefix]+1 end]
        if {[catch {corner_parts $kit_corner} parts]} continue
        lappend result $name $kit_corner $parts
    }
    return $result
}

# Temperature span of the kit's shipped Liberty files of a pad: {coldest hottest} in C
proc ::gopad::kit::liberty_span {prefix} {
    set temperatures [lsort -real [lmap {name kit_corner parts} [liberty_files $prefix] {dict get $parts temperature}]]
    if {![llength $temperatures]} {
        error "the kit ships no Liberty of $prefix whose corner can be read"
    }
    return [list [lindex $temperatures 0] [lindex $temperatures end]]
}

# Kit Liberty of a pad at the nearest shipped corner
#   PAD: a pad dict (its kit_prefix is used) or a cell name; CORNER: a name or a dict with name
# Returns a dict with file, kit_corner, exact and note.
proc ::gopad::kit::liberty_for {pad corner} {
    if {[llength $pad] > 1 && [dict exists $pad kit_prefix]} {
        set prefix [dict get $pad kit_prefix]
    } else {
        set prefix $pad
    }
    if {[llength $corner] > 1 && [dict exists $corner name]} {
        set corner [dict get $corner name]
    }
    set wanted [corner_parts $corner]
    set process [lindex [dict get $wanted processes] 0]
    if {[llength [lsort -unique [dict get $wanted processes]]] != 1} {
        error "corner $corner names more than one process; give a single-process corner"
    }
    set folder [path io_lib]

    # Rank the shipped corners of the same process: voltages first, then temperature
    set best {}
    set shipped {}
    foreach {name kit_corner parts} [liberty_files $prefix] {
        lappend shipped $kit_corner
        if {[dict get $parts suffix] ne ""} {
            continue
        }
        if {[lsort -unique [dict get $parts processes]] ne [list $process]} {
            continue
        }
        set ours [dict get $wanted voltages]
        set theirs [dict get $parts voltages]
        if {[llength $ours] != [llength $theirs]} {
            continue
        }
        set volts 0.0
        foreach a $ours b $theirs {
            set volts [expr {$volts + abs($a - $b) / max(abs($a), 1e-12)}]
        }
        set degrees [expr {abs([dict get $wanted temperature] - [dict get $parts temperature])}]
        set rank [list $volts $degrees]
        if {$best eq "" || [lindex $rank 0] < [lindex $best 0 0]
                || ([lindex $rank 0] == [lindex $best 0 0] && [lindex $rank 1] < [lindex $best 0 1])} {
            set best [list $rank $kit_corner $name]
        }
    }
    if {$best eq ""} {
        error "the kit ships no $process Liberty of $prefix with the voltages of $corner\
               (shipped: [join $shipped {, }])"
    }
    lassign $best rank kit_corner name
    set exact [expr {[lindex $rank 0] == 0 && [lindex $rank 1] == 0}]
    if {$exact} {
        set note "kit Liberty $name is at corner $corner"
    } else {
        set note "kit Liberty $name is the nearest $process corner to $corner\
                  ([format %g [lindex $rank 1]] C apart)"
        if {[lindex $rank 0] != 0} {
            append note ", with other voltages"
        }
    }
    return [dict create file [file join $folder $name] kit_corner $kit_corner \
                exact $exact note $note]
}

# Numbers of a Liberty table argument list such as {"1, 2, 3" "4, 5, 6"}
#   where names the file, line and attribute; each number is counted from 1 in the message
proc ::gopad::kit::liberty_numbers {text where} {
    set k 0
    return [lmap item [regexp -all -inline {[^\s,]+} $text] {
        ::gopad::read::number $item "$where number [incr k]"
    }]
}

# Templates of a library: name -> dict of index_1, index_2 as declared, each read as numbers
proc ::gopad::kit::liberty_templates {library file} {
    set templates [dict create]
    foreach child [dict get $library groups] {
        if {[dict get $child type] ni {lu_table_template power_lut_template}} {
            continue
        }
        set entry [dict create]
        foreach key {index_1 index_2} {
            set found [liberty_complex_lines $child $key]
            if {[llength $found]} {
                set line [lindex $found 1]
                dict set entry $key [liberty_numbers [lindex $found 0 0] \
                    "$file line $line: $key of template [lindex [dict get $child args] 0]"]
            }
        }
        dict set templates [lindex [dict get $child args] 0] $entry
    }
    return $templates
}

# One table group as a table dict (see table.tcl), or {scalar 1 value V}
#   file names the Liberty for the messages of its numbers, where the pin and timing group
proc ::gopad::kit::liberty_table {group templates file where} {
    set template [lindex [dict get $group args] 0]
    set type [dict get $group type]
    set where "$where [dict get $group type] at line [dict get $group line]"
    set values [liberty_complex_lines $group values]
    if {[llength $values] != 2} {
        error "$where: needs one values attribute, found [expr {[llength $values] / 2}]"
    }
    lassign $values rows line
    set at "$file line $line: $type values"
    set index [dict create]
    foreach key {index_1 index_2} {
        set found [liberty_complex_lines $group $key]
        if {[llength $found]} {
            dict set index $key [liberty_numbers [lindex $found 0 0] "$file line [lindex $found 1]: $type $key"]
        } elseif {[dict exists $templates $template $key]} {
            dict set index $key [dict get $templates $template $key]
        }
    }
    if {![dict exists $index index_1]} {
        set numbers [liberty_numbers [join $rows ,] $at]
        if {$template ne "scalar" || [llength $numbers] != 1} {
            error "$where: a table without index_1 must be a scalar of one value"
        }
        return [dict create scalar 1 value [lindex $numbers 0] template $template]
    }
    if {![dict exists $index index_2]} {
        set numbers [liberty_numbers [join $rows ,] $at]
        set table [dict create index_1 [dict get $index index_1] values $numbers]
    } else {
        set matrix {}
        set r 0
        foreach row $rows {
            lappend matrix [liberty_numbers $row "$at row [incr r]"]
        }
        set table [dict create index_1 [dict get $index index_1] \
                       index_2 [dict get $index index_2] values $matrix]
    }
    if {[catch {::gopad::table::check $table} message]} {
        error "$where: $message"
    }
    dict set table template $template
    return $table
}

# Pins of a cell: name -> dict with direction, related pins, capacitances, function,
# three_state, bus (for bus members) and timing (a list of timing dicts)
proc ::gopad::kit::liberty_pins {file cellname} {
    set library [read_liberty $file]
    set cells [liberty_groups $library cell $cellname]
    if {[llength $cells] != 1} {
        error "$file: cell $cellname is defined [llength $cells] times, expected once"
    }
    set cell [lindex $cells 0]
    set templates [liberty_templates $library $file]
    set pins [dict create]

    # Pins at cell level and inside buses, bus attributes passed down
    set members {}
    foreach child [dict get $cell groups] {
        switch -- [dict get $child type] {
            pin {
                lappend members $child {}
            }
            bus {
                set bus [lindex [dict get $child args] 0]
                set inherited [dict create bus $bus]
                foreach key {direction related_power_pin related_ground_pin} {
                    set value [liberty_attribute $child $key {}]
                    if {$value ne ""} {
                        dict set inherited $key $value
                    }
                }
                foreach pin [liberty_groups $child pin] {
                    lappend members $pin $inherited
                }
            }
        }
    }
    foreach {group inherited} $members {
        set entry $inherited
        foreach key {
            direction related_power_pin related_ground_pin capacitance
            rise_capacitance fall_capacitance function three_state
        } {
            set value [liberty_attribute $group $key {}]
            if {$value ne ""} {
                dict set entry $key $value
            }
        }
        foreach key {capacitance rise_capacitance fall_capacitance} {
            set found [liberty_attribute_line $group $key]
            if {[llength $found]} {
                lassign $found value line
                dict set entry $key [::gopad::read::number $value \
                    "$file line $line: pin [dict get $group args] $key" -nonnegative]
            }
        }
        set timings {}
        foreach timing [liberty_groups $group timing] {
            set arc [dict create]
            foreach key {related_pin timing_type timing_sense when sdf_cond} {
                dict set arc $key [string trim [liberty_attribute $timing $key {}]]
            }
            set tables [dict create]
            foreach table [dict get $timing groups] {
                set type [dict get $table type]
                set where "$file: pin [dict get $group args] timing at line [dict get $timing line]"
                dict set tables $type [liberty_table $table $templates $file $where]
            }
            dict set arc tables $tables
            dict set arc line [dict get $timing line]
            lappend timings $arc
        }
        dict set entry timing $timings
        foreach name [dict get $group args] {
            dict set pins $name $entry
        }
    }
    return $pins
}
