# Pin capacitance against direct runs
namespace eval ::gopad::check::capacitance {
    # Bound: 3% or 0.5 fF, whichever is larger
    variable bound_pct 3.0
    variable bound_pf 0.0005

    # Each case the Liberty holds, and the reported case of the same pins
    variable cases {switching held buffer_on buffer_off}
}

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] .. bench.tcl]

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
        # The Liberty reader has read each value strictly, with its file and line
        foreach edge {rise fall} {
            dict set result $pin $edge [expr {[dict get $attributes ${edge}_capacitance] * $scale}]
        }
    }
    return $result
}

# Rows of the result table in pF
#
# Returns pin -> case -> method -> edge -> {value PF run RUN line N}. Every
# row is read, gate and direct alike. An unknown edge, case or method, a value
# that is not a positive number, or a second row for one pin, edge, case and
# method is an error.
proc ::gopad::check::capacitance::table_values {file} {
    set rows [::gopad::check::read_tsv $file {pin edge case method capacitance_pf run} \
        -numbers {swing_v charge_pc settle_ns later_pc transition_ns}]
    set result [dict create]
    set direct 0
    foreach row $rows {
        set line [dict get $row line]
        set pin [dict get $row pin]
        set edge [dict get $row edge]
        set case [dict get $row case]
        set method [dict get $row method]
        set value [::gopad::read::number [dict get $row capacitance_pf] "$file line $line column capacitance_pf" -positive]
        if {$edge ni {rise fall}} {
            error "$file line $line: edge '$edge' is neither rise nor fall"
        }
        if {$case ni {switching held buffer_on buffer_off}} {
            error "$file line $line: case '$case' is not switching, held, buffer_on or buffer_off"
        }
        if {$method ni {gate direct}} {
            error "$file line $line: method '$method' is neither gate nor direct"
        }
        if {[dict exists $result $pin $case $method $edge]} {
            error "$file line $line: a second $method row for $pin $edge, case $case\
                   (the first is line [dict get $result $pin $case $method $edge line])"
        }
        dict set result $pin $case $method $edge [dict create value [expr {double($value)}] \
            run [dict get $row run] line $line]
        if {$method eq "direct"} {
            incr direct
        }
    }
    if {$direct == 0} {
        error "$file has no direct rows"
    }
    return $result
}

# Value against reference, with the bound of the reference
proc ::gopad::check::capacitance::judge {value reference} {
    variable bound_pct
    variable bound_pf
    set difference [expr {$value - $reference}]
    set bound [expr {max($bound_pct / 100.0 * $reference, $bound_pf)}]
    set ratio [expr {abs($difference) / $bound}]
    return [dict create error_pct [expr {$difference / $reference * 100.0}] \
        error_pf $difference bound_pf $bound ratio $ratio pass [expr {$ratio <= 1.0}]]
}

# Direct rows of the cases the Liberty holds: {pin -> edge -> {value run} ambiguous errors}
#
# A pin with direct rows of both cases is an error and is listed in
# ambiguous, because the Liberty holds only one of them.
proc ::gopad::check::capacitance::liberty_references {table} {
    variable cases
    set result [dict create]
    set ambiguous {}
    set errors {}
    foreach pin [lsort -dictionary [dict keys $table]] {
        set found [lmap case [dict keys $cases] {
            if {![dict exists $table $pin $case direct]} continue
            set case
        }]
        if {[llength $found] > 1} {
            lappend errors "pin $pin has direct rows of case [join $found { and of case }], and the Liberty holds only one"
            lappend ambiguous $pin
            continue
        }
        if {[llength $found] == 0} continue
        dict for {edge row} [dict get $table $pin [lindex $found 0] direct] {
            dict set result $pin $edge [dict create value [dict get $row value] run [dict get $row run]]
        }
    }
    return [list $result $ambiguous $errors]
}

# Capacitive pins of a pad description: {core {PIN ...} pad {PIN ...}}
#   The bench's own rule picks them: core pins are driven by a gate, PAD is measured alone.
proc ::gopad::check::capacitance::pad_pins {pad} {
    return [list core [::gopad::bench::capacitance_pins $pad core] pad [::gopad::bench::capacitance_pins $pad pad]]
}

# Rows that every pin of a set must have, by case: {case {method ...} ...}
proc ::gopad::check::capacitance::needed {set} {
    return [dict get {core {switching direct held {gate direct}} pad {buffer_on direct buffer_off {gate direct}}} $set]
}

# Compare the Liberty and the reported cases with the direct runs
#
# pad is the pad description, whose capacitive pins must each be in the
# Liberty and have every row that the check reads. Returns a dict: rows (pin,
# edge, liberty, direct, run, error_pct, error_pf, bound_pf, ratio, pass),
# reported (pin, edge, case, gate, direct and the same judgement), errors
# (messages) and left_out (pins).
proc ::gopad::check::capacitance::compare {liberty table left_out pad} {
    variable cases
    lassign [liberty_references $table] direct ambiguous errors
    set rows {}
    set reported {}

    # Every capacitive pin of the pad, in the Liberty and with every row the check reads
    #   A lone gate or direct row, and a Liberty value without its direct row, are named below
    set known [dict keys [dict get $pad pins]]
    dict for {set pins} [pad_pins $pad] {
        foreach pin $pins {
            foreach {case methods} [needed $set] {
                foreach edge {rise fall} {
                    set have [lmap method $methods {dict exists $table $pin $case $method $edge}]
                    if {1 in $have} continue
                    if {$case in {switching buffer_on} && [dict exists $liberty $pin]} continue
                    lappend errors "pin $pin $edge, case $case: no rows in the result table"
                }
            }
            if {![dict exists $liberty $pin] && $pin ni $left_out} {
                lappend errors "pin $pin of the pad has no rise_capacitance and fall_capacitance in the Liberty, and it is not listed as left out"
            }
        }
    }
    foreach pin [lsort -unique [concat [dict keys $liberty] [dict keys $table]]] {
        if {$pin ni $known} {
            lappend errors "pin $pin is no pin of the pad description of [dict get $pad cell]"
        }
    }

    # Liberty against the direct runs
    foreach pin $left_out {
        if {[dict exists $liberty $pin]} {
            lappend errors "pin $pin is listed as left out but the Liberty holds its capacitance"
        }
    }
    foreach pin [lsort -dictionary [dict keys $liberty]] {
        if {$pin in $ambiguous} continue
        foreach edge {rise fall} {
            set ours [dict get $liberty $pin $edge]
            if {![dict exists $direct $pin $edge]} {
                lappend errors "pin $pin $edge: the Liberty has [::gopad::check::num [expr {$ours * 1e3}]] fF\
                    and there is no direct row of case switching or buffer_on"
                continue
            }
            set reference [dict get $direct $pin $edge]
            lappend rows [dict merge [dict create pin $pin edge $edge \
                liberty $ours direct [dict get $reference value] run [dict get $reference run]] \
                [judge $ours [dict get $reference value]]]
        }
    }
    foreach pin [lsort -dictionary [dict keys $direct]] {
        if {[dict exists $liberty $pin] || $pin in $left_out} continue
        lappend errors "pin $pin has direct rows but no rise_capacitance and fall_capacitance in the Liberty, and it is not listed as left out"
    }

    # Reported cases, gate against direct
    foreach {primary case} $cases {
        set pairs 0
        foreach pin [lsort -dictionary [dict keys $table]] {
            foreach edge {rise fall} {
                set gate [dict exists $table $pin $case gate $edge]
                set reference [dict exists $table $pin $case direct $edge]
                if {$gate && $reference} {
                    set value [dict get $table $pin $case gate $edge value]
                    set against [dict get $table $pin $case direct $edge value]
                    lappend reported [dict merge [dict create pin $pin edge $edge case $case \
                        gate $value direct $against] [judge $value $against]]
                    incr pairs
                } elseif {$gate} {
                    lappend errors "pin $pin $edge, case $case: the gate row (line\
                        [dict get $table $pin $case gate $edge line]) has no direct row"
                } elseif {$reference} {
                    lappend errors "pin $pin $edge, case $case: the direct row (line\
                        [dict get $table $pin $case direct $edge line]) has no gate row"
                }
            }
        }
        if {$pairs == 0} {
            lappend errors "the result table holds no $case pair of gate and direct rows"
        }
    }
    return [dict create rows $rows reported $reported errors $errors left_out $left_out]
}

# Worst row and misses of one table: report lines
proc ::gopad::check::capacitance::summary {rows name describe} {
    if {![llength $rows]} {
        return [list "No $name value was compared."]
    }
    set worst [lindex $rows [::gopad::check::greatest [lmap row $rows {dict get $row ratio}]]]
    set misses [llength [lmap row $rows {if {[dict get $row pass]} continue; set row}]]
    return [list "The worst $name value is [{*}$describe $worst], [format %.2f [dict get $worst ratio]] times its bound." \
        "$misses of [llength $rows] $name values miss the bound."]
}

# Worst Liberty row in words
proc ::gopad::check::capacitance::liberty_words {row} {
    return "[dict get $row pin] [dict get $row edge]:\
        [format %.3f [expr {[dict get $row liberty] * 1e3}]] fF against\
        [format %.3f [expr {[dict get $row direct] * 1e3}]] fF"
}

# Worst reported row in words
proc ::gopad::check::capacitance::reported_words {row} {
    return "[dict get $row pin] [dict get $row edge] [dict get $row case]:\
        gate [format %.3f [expr {[dict get $row gate] * 1e3}]] fF against\
        direct [format %.3f [expr {[dict get $row direct] * 1e3}]] fF"
}

# Table cells of a judgement: error (fF), error (%), bound (fF), result
proc ::gopad::check::capacitance::cells {row} {
    return "[format %+.3f [expr {[dict get $row error_pf] * 1e3}]] |\
        [format %+.2f [dict get $row error_pct]]% |\
        [format %.3f [expr {[dict get $row bound_pf] * 1e3}]] |\
        [expr {[dict get $row pass] ? {pass} : {MISS}}] |"
}

# Report text and verdict
proc ::gopad::check::capacitance::report {result liberty_file direct_file} {
    variable bound_pct
    variable bound_pf
    set lines {}
    lappend lines "# Pin capacitance against direct runs" ""
    lappend lines "The Liberty is $liberty_file and the result table is $direct_file."
    lappend lines "The Liberty is compared with the direct rows of cases switching and buffer_on,\
        and the gate rows of cases held and buffer_off with their direct rows."
    lappend lines "The bound is [::gopad::check::num $bound_pct]% of the direct value or [::gopad::check::num [expr {$bound_pf * 1e3}]] fF, whichever is larger."
    if {[llength [dict get $result left_out]]} {
        lappend lines "Pins left out of the Liberty: [join [dict get $result left_out] {, }]."
    }

    # Liberty table
    lappend lines "" "## Liberty against the direct runs" "" \
        "| pin | edge | Liberty (fF) | direct (fF) | error (fF) | error | bound (fF) | result |" \
        "|---|---|---|---|---|---|---|---|"
    set rows [dict get $result rows]
    foreach row $rows {
        lappend lines "| [dict get $row pin] | [dict get $row edge] |\
            [format %.3f [expr {[dict get $row liberty] * 1e3}]] |\
            [format %.3f [expr {[dict get $row direct] * 1e3}]] | [cells $row]"
    }

    # Reported table
    lappend lines "" "## Reported cases that the Liberty does not hold" "" \
        "| pin | edge | case | gate (fF) | direct (fF) | error (fF) | error (%) | bound (fF) | result |" \
        "|---|---|---|---|---|---|---|---|---|"
    set reported [dict get $result reported]
    foreach row $reported {
        lappend lines "| [dict get $row pin] | [dict get $row edge] | [dict get $row case] |\
            [format %.3f [expr {[dict get $row gate] * 1e3}]] |\
            [format %.3f [expr {[dict get $row direct] * 1e3}]] | [cells $row]"
    }

    set errors [dict get $result errors]
    if {[llength $errors]} {
        lappend lines "" "## Errors" ""
        foreach message $errors {
            lappend lines "- $message"
        }
    }

    # Worst and misses of each table
    lappend lines "" "## Summary" ""
    lappend lines {*}[summary $rows Liberty ::gopad::check::capacitance::liberty_words]
    lappend lines {*}[summary $reported reported ::gopad::check::capacitance::reported_words]
    set misses [llength [lmap row [concat $rows $reported] {if {[dict get $row pass]} continue; set row}]]
    set pass [expr {[llength $rows] > 0 && [llength $reported] > 0 && $misses == 0 && [llength $errors] == 0}]
    lappend lines "" "Result: [expr {$pass ? {pass} : {FAIL}}]"
    return [list $pass [join $lines \n]\n]
}

# Command
proc ::gopad::check::capacitance::main {argv} {
    set opts [::gopad::check::options $argv {liberty direct report left_out pad}]
    ::gopad::check::require $opts {liberty direct report pad}
    set pad [::gopad::check::pad [dict get $opts pad]]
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
    if {[dict get $library cell] ne [dict get $pad cell]} {
        error "[dict get $opts liberty] holds cell [dict get $library cell], the pad description [dict get $opts pad] is of [dict get $pad cell]"
    }
    set liberty [liberty_values $library]
    puts "capacitance check: reading [dict get $opts direct]"
    set table [table_values [dict get $opts direct]]
    set result [compare $liberty $table $left_out $pad]
    lassign [report $result [dict get $opts liberty] [dict get $opts direct]] pass text
    ::gopad::check::write_file [dict get $opts report] $text
    puts -nonewline $text
    puts "capacitance check: wrote [dict get $opts report]"
    return [expr {$pass ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::gopad::check::command ::gopad::check::capacitance::main $::argv]
}
