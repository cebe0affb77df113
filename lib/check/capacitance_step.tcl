# Capacitance time step check
namespace eval ::gopad::check::capacitance_step {
    # Case of each set of pins whose value the Liberty holds
    variable cases {core switching pad buffer_on}
}

source [file join [file dirname [info script]] capacitance.tcl]

# Gate rows of a result table that the check reads: {pin edge case} -> {value settle run line}
#   Every row of the table is read strictly, the direct and other cases too.
proc ::gopad::check::capacitance_step::gate_rows {file} {
    set rows [::gopad::check::read_tsv $file {pin edge case method capacitance_pf settle_ns run} \
        -numbers {swing_v charge_pc later_pc transition_ns}]
    set result [dict create]
    foreach row $rows {
        set line [dict get $row line]
        set value [::gopad::read::number [dict get $row capacitance_pf] "$file line $line column capacitance_pf" -positive]
        set settle [::gopad::read::number [dict get $row settle_ns] "$file line $line column settle_ns" -positive]
        if {[dict get $row edge] ni {rise fall}} {
            error "$file line $line: edge '[dict get $row edge]' is neither rise nor fall"
        }
        if {[dict get $row method] ne "gate"} continue
        set key [list [dict get $row pin] [dict get $row edge] [dict get $row case]]
        if {[dict exists $result $key]} {
            error "$file line $line: a second gate row for [join $key { }] (the first is line [dict get $result $key line])"
        }
        dict set result $key [dict create value [expr {double($value)}] settle [expr {double($settle)}] \
            run [dict get $row run] line $line]
    }
    return $result
}

# Rows that both tables must hold: {pin edge case ...} from the pad description
proc ::gopad::check::capacitance_step::wanted {pad} {
    variable cases
    set keys {}
    dict for {set case} $cases {
        foreach pin [::gopad::bench::capacitance_pins $pad $set] {
            foreach edge {rise fall} {
                lappend keys [list $pin $edge $case]
            }
        }
    }
    return $keys
}

# Compare each wanted row of the deck's step with the fine step
#   coarse, fine: gate rows as gate_rows gives them. A wanted row missing from either table, a
#   fine row that no pin of the pad wants, and a fine row from the deck's own run are errors.
#   Returns a list of dicts: pin, edge, case, coarse, fine, coarse_settle, fine_settle and the
#   judgement of the capacitance check (error_pct, error_pf, bound_pf, ratio, pass).
proc ::gopad::check::capacitance_step::compare {coarse fine keys} {
    set errors {}
    foreach key [dict keys $fine] {
        if {$key ni $keys} {
            lappend errors "the fine-step table has a row for [join $key { }], which is no pin, edge and case that the check compares"
        }
    }
    set out {}
    foreach key $keys {
        set missing [lmap {table name} [list $coarse "deck-step" $fine "fine-step"] {
            if {[dict exists $table $key]} continue
            set name
        }]
        if {[llength $missing]} {
            lappend errors "[join $key { }]: no gate row in the [join $missing { and }] table"
            continue
        }
        set c [dict get $coarse $key]
        set f [dict get $fine $key]
        if {[dict get $c run] eq [dict get $f run]} {
            lappend errors "[join $key { }]: both rows come from run [dict get $c run], so no second simulation is compared"
            continue
        }
        lassign $key pin edge case
        lappend out [dict merge [dict create pin $pin edge $edge case $case \
            coarse [dict get $c value] fine [dict get $f value] \
            coarse_settle [dict get $c settle] fine_settle [dict get $f settle]] \
            [::gopad::check::capacitance::judge [dict get $c value] [dict get $f value]]]
    }
    if {[llength $errors]} {
        error [join $errors "; "]
    }
    return $out
}

# Report text and verdict
proc ::gopad::check::capacitance_step::report {rows coarse_file fine_file} {
    variable ::gopad::check::capacitance::bound_pct
    variable ::gopad::check::capacitance::bound_pf
    set lines [list "# Pin capacitance at the deck's step against a fine step" "" \
        "Each Liberty capacitance of $coarse_file against the same deck at a largest step fine enough to resolve the pin's settling, in $fine_file.\
        The window of each runs from the start of the edge to the pin's own settling, so a step that misses the settling ends it early.\
        The bound is [::gopad::check::num $bound_pct]% of the fine-step value or [::gopad::check::num [expr {$bound_pf * 1e3}]] fF, whichever is larger." "" \
        "| pin | edge | case | deck step (fF) | fine step (fF) | window end, deck (ns) | window end, fine (ns) | error (fF) | error | bound (fF) | result |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines "| [dict get $row pin] | [dict get $row edge] | [dict get $row case] |\
            [format %.3f [expr {[dict get $row coarse] * 1e3}]] | [format %.3f [expr {[dict get $row fine] * 1e3}]] |\
            [format %.4g [dict get $row coarse_settle]] | [format %.4g [dict get $row fine_settle]] |\
            [::gopad::check::capacitance::cells $row]"
    }
    set misses [llength [lmap row $rows {if {[dict get $row pass]} continue; set row}]]
    lappend lines ""
    if {[llength $rows]} {
        set worst [lindex $rows [::gopad::check::greatest [lmap row $rows {dict get $row ratio}]]]
        lappend lines "The worst value is [dict get $worst pin] [dict get $worst edge] [dict get $worst case]:\
            [format %.3f [expr {[dict get $worst coarse] * 1e3}]] fF at the deck's step against\
            [format %.3f [expr {[dict get $worst fine] * 1e3}]] fF at the fine step, [format %.2f [dict get $worst ratio]] times its bound."
    }
    lappend lines "$misses of [llength $rows] values miss the bound."
    set pass [expr {[llength $rows] > 0 && $misses == 0}]
    lappend lines "" "Result: [expr {$pass ? {pass} : {FAIL}}]"
    return [list $pass [join $lines \n]\n]
}

# Command
proc ::gopad::check::capacitance_step::main {argv} {
    set opts [::gopad::check::options $argv {capacitance fine pad report}]
    ::gopad::check::require $opts {capacitance fine pad report}
    set coarse_file [dict get $opts capacitance]
    set fine_file [dict get $opts fine]
    if {[file normalize $coarse_file] eq [file normalize $fine_file]} {
        error "--capacitance and --fine both name $coarse_file, so no second simulation is compared"
    }
    set pad [::gopad::check::pad [dict get $opts pad]]
    set tables {}
    foreach file [list $coarse_file $fine_file] {
        puts "capacitance step check: reading $file"
        lappend tables [gate_rows $file]
    }
    lassign $tables coarse fine
    if {[catch {compare $coarse $fine [wanted $pad]} rows]} {
        error "$fine_file against $coarse_file: $rows"
    }
    lassign [report $rows $coarse_file $fine_file] pass text
    ::gopad::check::write_file [dict get $opts report] $text
    puts -nonewline $text
    puts "capacitance step check: wrote [dict get $opts report]"
    return [expr {$pass ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::gopad::check::command ::gopad::check::capacitance_step::main $::argv]
}
