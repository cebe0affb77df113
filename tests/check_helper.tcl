# Helpers for the check tests
package require tcltest 2.5

namespace eval ::check_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases check]
    variable fixtures [file join $root tests fixtures check]
    variable kit [file join $fixtures gpiov2_tt_pad_cut.lib]
    variable count 0
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        gopad_check_[pid]_[clock milliseconds]]
}

source [file join $::check_test::root lib check kit.tcl]
source [file join $::check_test::root lib check capacitance.tcl]

# Fresh file name in the scratch folder
#
# Every file gets a new name because the Liberty reader caches by path, size
# and modification second.
proc ::check_test::path {name} {
    variable scratch
    variable count
    incr count
    file mkdir $scratch
    return [file join $scratch [format %03d $count]_$name]
}

# Write text to a fresh file
proc ::check_test::write {name text} {
    set file [path $name]
    set f [open $file w]
    puts -nonewline $f $text
    close $f
    return $file
}

# Remove the scratch folder
proc ::check_test::cleanup {} {
    variable scratch
    file delete -force $scratch
}

# Run a check as a command: {exit-status output}
proc ::check_test::run {check args} {
    variable root
    set script [file join $root lib check $check.tcl]
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "running $script failed: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

# Limits file with reference_plain_pct and, unless empty, reference_extracted_pct
proc ::check_test::limits {plain {extracted ""}} {
    set text "kind = \"models\"\n\n\[limits\]\narc_error_pct = 5\nreference_plain_pct = $plain\n"
    if {$extracted ne ""} {
        append text "reference_extracted_pct = $extracted\n"
    }
    return [write gopad.limits.toml $text]
}

# Liberty list text
proc ::check_test::numbers {values} {
    return "\"[join $values {, }]\""
}

# Write a Liberty in the layout of GOPAD's own files
#
# arcs is a list of dicts: related_pin, timing_type, when and tables (name ->
# {index_1 index_2 values} or {scalar VALUE}). Values are written as given, in
# the units named by time_unit and cap_unit. pins gives each extra pin's
# attributes; those given for PAD go into PAD's own group.
proc ::check_test::liberty {name arcs {time_unit 1ns} {cap_unit {1 pf}} {pins {}} {library gopad_test}} {
    set lines {}
    lappend lines "library (\"$library\") \{"
    lappend lines "  delay_model : \"table_lookup\";"
    lappend lines "  time_unit : \"$time_unit\";"
    lappend lines "  capacitive_load_unit ([lindex $cap_unit 0], \"[lindex $cap_unit 1]\");"
    lappend lines "  lu_table_template (\"delay_template\") \{"
    lappend lines "    variable_1 : \"input_net_transition\";"
    lappend lines "    variable_2 : \"total_output_net_capacitance\";"
    lappend lines "    index_1 (\"1, 2, 3\");"
    lappend lines "    index_2 (\"1, 2, 3\");"
    lappend lines "  \}"
    lappend lines "  cell (\"sky130_fd_io__top_gpiov2\") \{"
    lappend lines "    pad_cell : true;"
    foreach {pin attributes} $pins {
        if {$pin eq "PAD"} continue
        lappend lines "    pin (\"$pin\") \{"
        foreach {key value} $attributes {
            lappend lines "      $key : $value;"
        }
        lappend lines "    \}"
    }
    lappend lines "    pin (\"PAD\") \{"
    lappend lines "      direction : \"inout\";"
    lappend lines "      three_state : \"OE_N\";"
    if {[dict exists $pins PAD]} {
        foreach {key value} [dict get $pins PAD] {
            lappend lines "      $key : $value;"
        }
    }
    foreach arc $arcs {
        lappend lines "      timing () \{"
        foreach key {related_pin timing_type when} {
            if {[dict exists $arc $key]} {
                lappend lines "        $key : \"[dict get $arc $key]\";"
            }
        }
        dict for {table_name table} [dict get $arc tables] {
            if {[dict exists $table scalar]} {
                lappend lines "        $table_name (scalar) \{"
                lappend lines "          values (\"[dict get $table scalar]\");"
            } else {
                lappend lines "        $table_name (\"delay_template\") \{"
                lappend lines "          index_1 ([numbers [dict get $table index_1]]);"
                lappend lines "          index_2 ([numbers [dict get $table index_2]]);"
                set rows [lmap row [dict get $table values] {numbers $row}]
                lappend lines "          values ([join $rows ", \\\n            "]);"
            }
            lappend lines "        \}"
        }
        lappend lines "      \}"
    }
    lappend lines "    \}"
    lappend lines "  \}"
    lappend lines "\}"
    return [write $name [join $lines \n]\n]
}

# Kit fixture arcs of the characterised mode, keyed by timing_type
proc ::check_test::kit_arcs {} {
    variable kit
    set library [::gopad::check::read_liberty $kit]
    set result [dict create]
    foreach timing [dict get $library pins PAD timing] {
        if {![string match {*  DM\[2\] & DM\[1\] & !DM\[0\] & !SLOW )} [dict get $timing when]]
                && ![string match {*!OE_N & DM\[2\] & DM\[1\] & !DM\[0\] & !SLOW )} [dict get $timing when]]} {
            continue
        }
        dict set result [dict get $timing timing_type] $timing
    }
    return $result
}

# Our arcs read from the kit fixture's grid
#
# Slews are the kit's index_1 points at positions slews, loads the kit's
# index_2 points at positions loads less the kit's PAD capacitance, so every
# compared point falls on the kit's grid. Each value is the kit's value times
# (1 + error / 100), where error is the result of calling errorcmd with the
# running point number. Disable transitions stay scalar zero.
proc ::check_test::grid_arcs {errorcmd {slews {0 2 6}} {loads {0 1 3 4 5}} {pad 1.117215}} {
    set arcs {}
    set n 0
    dict for {timing_type kit} [kit_arcs] {
        set tables [dict create]
        dict for {table_name table} [dict get $kit tables] {
            if {[dict exists $table scalar]} {
                dict set tables $table_name [dict create scalar 0]
                continue
            }
            set index_1 [lmap i $slews {lindex [dict get $table index_1] $i}]
            set index_2 [lmap j $loads {
                format %.10g [expr {[lindex [dict get $table index_2] $j] - $pad}]
            }]
            set values {}
            foreach i $slews {
                set row {}
                foreach j $loads {
                    set error [{*}$errorcmd $n]
                    incr n
                    lappend row [format %.10g [expr {[lindex [dict get $table values] $i $j] * (1.0 + $error / 100.0)}]]
                }
                lappend values $row
            }
            dict set tables $table_name [dict create index_1 $index_1 index_2 $index_2 values $values]
        }
        lappend arcs [dict create related_pin [dict get $kit related_pin] \
            timing_type $timing_type when [dict get $kit when] tables $tables]
    }
    return $arcs
}

# Constant error for grid_arcs
proc ::check_test::constant {value n} {
    return $value
}

# Error pattern whose median magnitude is exactly middle
#
# Of count points, the lower half less one get 10%, the upper half less one
# 40%, and the two middle points middle; signs alternate.
proc ::check_test::spread {count middle n} {
    set sign [expr {$n % 2 ? -1 : 1}]
    set half [expr {$count / 2}]
    if {$n < $half - 1} {
        return [expr {$sign * 10.0}]
    }
    if {$n > $half} {
        return [expr {$sign * 40.0}]
    }
    return [expr {$sign * $middle}]
}

# Library dict in the form ::gopad::check::read_liberty returns
#
# arcs as for liberty; pad_cap "" leaves PAD unmarked as a pad pin.
proc ::check_test::library {arcs {pad_cap ""} {time_ns 1.0} {cap_pf 1.0}} {
    set timing {}
    set line 0
    foreach arc $arcs {
        set tables [dict create]
        dict for {table_name table} [dict get $arc tables] {
            if {[dict exists $table scalar]} {
                dict set tables $table_name [dict create scalar 1 value [dict get $table scalar] template scalar]
            } else {
                dict set tables $table_name [dict merge {template delay_template} $table]
            }
        }
        lappend timing [dict create related_pin [dict get $arc related_pin] \
            timing_type [dict get $arc timing_type] timing_sense "" \
            when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}] sdf_cond "" \
            tables $tables line [incr line]]
    }
    set pad [dict create direction inout timing $timing]
    set pads {}
    if {$pad_cap ne ""} {
        dict set pad capacitance $pad_cap
        set pads PAD
    }
    return [dict create file test.lib cell test time_unit 1ns capacitive_load_unit {1 pf} \
        time_ns $time_ns cap_pf $cap_pf \
        templates {delay_template {input_net_transition total_output_net_capacitance}} \
        pads $pads pins [dict create PAD $pad]]
}

# One OUT to PAD arc with a single 2 by 2 cell_rise table
proc ::check_test::arc {index_1 index_2 values {timing_type combinational} {when {!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW}}} {
    set related [expr {$timing_type eq "combinational" ? "OUT" : "OE_N"}]
    return [dict create related_pin $related timing_type $timing_type when $when \
        tables [dict create cell_rise [dict create index_1 $index_1 index_2 $index_2 values $values]]]
}
