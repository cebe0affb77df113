# Pin capacitance against direct runs
namespace eval ::gopad::check::capacitance {
    # Bound: 3% or 0.5 fF, whichever is larger
    variable bound_pct 3.0
    variable bound_pf 0.0005
}

source [file join [file dirname [info script]] common.tcl]

# Liberty pin capacitances in pF
#
# The values are scaled by the file's own capacitive_load_unit, read here, so
# that a unit slip in the writer shows up instead of cancelling out. Returns
# pin -> {rise PF fall PF}. Pins without capacitance attributes are left out;
# a pin with only one edge, or with capacitance alone, is an error.
proc ::gopad::check::capacitance::liberty_values {library} {
    set file [dict get $library file]
    set scale [dict get $library cap_pf]
    set result [dict create]
    dict for {pin attributes} [dict get $library pins] {
        set present [lmap key {rise_capacitance fall_capacitance} {
            if {![dict exists $attributes $key]} continue
            set key
        }]
        if {[llength $present] == 0} {
            if {[dict exists $attributes capacitance]} {
                error "$file: pin $pin has capacitance but neither rise_capacitance nor fall_capacitance"
            }
            continue
        }
        if {[llength $present] == 1} {
            error "$file: pin $pin has $present but not the other edge"
        }
        foreach edge {rise fall} {
            set value [dict get $attributes ${edge}_capacitance]
            if {![string is double -strict $value] || $value < 0} {
                error "$file: pin $pin ${edge}_capacitance '$value' is not a number of at least 0"
            }
            dict set result $pin $edge [expr {$value * $scale}]
        }
    }
    return $result
}

# Direct-run capacitances in pF
#
# Returns pin -> edge -> {value PF run RUN line N}. Gate rows are skipped. A
# row of another method, or a second direct row for one pin and edge, is an
# error.
proc ::gopad::check::capacitance::direct_values {file} {
    set rows [::gopad::check::read_tsv $file {pin edge method capacitance_pf run}]
    set result [dict create]
    foreach row $rows {
        set line [dict get $row line]
        if {[dict get $row method] eq "direct"} {
            set pin [dict get $row pin]
            set edge [dict get $row edge]
            set value [dict get $row capacitance_pf]
            if {$edge ni {rise fall}} {
                error "$file line $line: edge '$edge' is neither rise nor fall"
            }
            if {![string is double -strict $value] || $value <= 0} {
                error "$file line $line: capacitance_pf '$value' is not a positive number"
            }
            if {[dict exists $result $pin $edge]} {
                error "$file line $line: a second direct row for $pin $edge\
                       (the first is line [dict get $result $pin $edge line])"
            }
            dict set result $pin $edge [dict create value [expr {double($value)}] \
                run [dict get $row run] line $line]
        } elseif {[dict get $row method] ne "gate"} {
            error "$file line $line: method '[dict get $row method]' is neither gate nor direct"
        }
    }
    if {[dict size $result] == 0} {
        error "$file has no direct rows"
    }
    return $result
}

# Compare the Liberty with the direct runs
#
# Returns a dict: rows (pin, edge, liberty, direct, error_pct, error_ff,
# bound_ff, ratio, pass), errors (messages) and left_out (pins).
proc ::gopad::check::capacitance::compare {liberty direct left_out} {
    variable bound_pct
    variable bound_pf
    set rows {}
    set errors {}
    foreach pin $left_out {
        if {[dict exists $liberty $pin]} {
            lappend errors "pin $pin is listed as left out but the Liberty holds its capacitance"
        }
    }
    foreach pin [lsort -dictionary [dict keys $liberty]] {
        foreach edge {rise fall} {
            set ours [dict get $liberty $pin $edge]
            if {![dict exists $direct $pin $edge]} {
                lappend errors "pin $pin $edge: the Liberty has [::gopad::check::num [expr {$ours * 1e3}]] fF and no direct run has a row"
                continue
            }
            set reference [dict get $direct $pin $edge value]
            set difference [expr {$ours - $reference}]
            set bound [expr {max($bound_pct / 100.0 * $reference, $bound_pf)}]
            set ratio [expr {abs($difference) / $bound}]
            lappend rows [dict create pin $pin edge $edge liberty $ours direct $reference \
                run [dict get $direct $pin $edge run] \
                error_pct [expr {$difference / $reference * 100.0}] \
                error_pf $difference bound_pf $bound ratio $ratio pass [expr {$ratio <= 1.0}]]
        }
    }
    foreach pin [lsort -dictionary [dict keys $direct]] {
        if {[dict exists $liberty $pin] || $pin in $left_out} continue
        lappend errors "pin $pin has direct rows but no rise_capacitance and fall_capacitance in the Liberty, and it is not listed as left out"
    }
    return [dict create rows $rows errors $errors left_out $left_out]
}

# Report text and verdict
proc ::gopad::check::capacitance::report {result liberty_file direct_file} {
    variable bound_pct
    variable bound_pf
    set lines {}
    lappend lines "# Pin capacitance against direct runs" ""
    lappend lines "The Liberty is $liberty_file and the direct runs are the rows of method direct in $direct_file."
    lappend lines "The bound is [::gopad::check::num $bound_pct]% of the direct value or [::gopad::check::num [expr {$bound_pf * 1e3}]] fF, whichever is larger."
    if {[llength [dict get $result left_out]]} {
        lappend lines "Pins left out of the Liberty: [join [dict get $result left_out] {, }]."
    }
    lappend lines "" "| pin | edge | Liberty (fF) | direct (fF) | error (fF) | error | bound (fF) | result |" \
        "|---|---|---|---|---|---|---|---|"
    set rows [dict get $result rows]
    foreach row $rows {
        set percent [format %+.2f [dict get $row error_pct]]%
        lappend lines "| [dict get $row pin] | [dict get $row edge] |\
            [format %.3f [expr {[dict get $row liberty] * 1e3}]] |\
            [format %.3f [expr {[dict get $row direct] * 1e3}]] |\
            [format %+.3f [expr {[dict get $row error_pf] * 1e3}]] | $percent |\
            [format %.3f [expr {[dict get $row bound_pf] * 1e3}]] |\
            [expr {[dict get $row pass] ? {pass} : {MISS}}] |"
    }
    lappend lines ""
    set misses 0
    if {[llength $rows]} {
        set worst [lindex $rows [::gopad::check::greatest [lmap row $rows {dict get $row ratio}]]]
        set misses [llength [lmap row $rows {if {[dict get $row pass]} continue; set row}]]
        lappend lines "The worst is [dict get $worst pin] [dict get $worst edge]:\
            [format %.3f [expr {[dict get $worst liberty] * 1e3}]] fF against\
            [format %.3f [expr {[dict get $worst direct] * 1e3}]] fF, [format %.2f [dict get $worst ratio]] times its bound."
        lappend lines "$misses of [llength $rows] values miss the bound."
    } else {
        lappend lines "No value was compared."
    }
    set errors [dict get $result errors]
    if {[llength $errors]} {
        lappend lines "" "## Errors" ""
        foreach message $errors {
            lappend lines "- $message"
        }
    }
    set pass [expr {[llength $rows] > 0 && $misses == 0 && [llength $errors] == 0}]
    lappend lines "" "Result: [expr {$pass ? {pass} : {FAIL}}]"
    return [list $pass [join $lines \n]\n]
}

# Command
proc ::gopad::check::capacitance::main {argv} {
    set opts [::gopad::check::options $argv {liberty direct report left_out}]
    ::gopad::check::require $opts {liberty direct report}
    set left_out {}
    if {[dict exists $opts left_out]} {
        foreach name [split [dict get $opts left_out] ", "] {
            if {$name eq ""} continue
            # Accept the writer's leave-out form capacitance/PIN as well as PIN
            regexp {^capacitance/(.+)$} $name -> name
            if {[string first / $name] >= 0} {
                error "left-out name '$name' is not a pin or capacitance/PIN"
            }
            lappend left_out $name
        }
    }

    puts "capacitance check: reading [dict get $opts liberty]"
    set library [::gopad::check::read_liberty [dict get $opts liberty]]
    set liberty [liberty_values $library]
    puts "capacitance check: reading [dict get $opts direct]"
    set direct [direct_values [dict get $opts direct]]
    set result [compare $liberty $direct $left_out]
    lassign [report $result [dict get $opts liberty] [dict get $opts direct]] pass text
    ::gopad::check::write_file [dict get $opts report] $text
    puts -nonewline $text
    puts "capacitance check: wrote [dict get $opts report]"
    return [expr {$pass ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::gopad::check::command ::gopad::check::capacitance::main $::argv]
}
