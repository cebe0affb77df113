# Three-state release check
namespace eval ::gopad::check::three_state {
    # PAD must move at least this share of the way an RC of the pull and the external load would move
    variable share 0.5
}

source [file join [file dirname [info script]] common.tcl]

# Judge each disable edge: PAD moves toward the pulled rail once the driver lets go
#   rows: dicts of release.tsv; returns a list of dicts with moved, ideal, ok
proc ::gopad::check::three_state::judge {rows} {
    variable share
    set out {}
    foreach row $rows {
        foreach key {load_pf pad_before_v pad_after_v free_ns vddio_v pull_ohm} {
            if {![string is double -strict [dict get $row $key]]} {
                error "release row at line [dict get $row line]: $key '[dict get $row $key]' is not a number"
            }
        }
        if {[dict get $row load_pf] <= 0 || [dict get $row free_ns] <= 0} {
            error "release row at line [dict get $row line]: load and free time must be positive"
        }
        set vddio [dict get $row vddio_v]
        set pull_ohm [dict get $row pull_ohm]
        set level [dict get $row level]
        set before [dict get $row pad_before_v]
        set after [dict get $row pad_after_v]
        # The pull goes to the rail opposite the level the driver held
        switch -- $level {
            high { set target 0.0 }
            low { set target $vddio }
            default { error "release row with level '$level', not high or low" }
        }
        if {abs($target - $before) < 0.5 * $vddio} {
            error "release row at $level, drive [dict get $row drive], [dict get $row load_pf] pF: PAD was at $before V before the edge, not at the driven rail"
        }
        set moved [expr {($after - $before) / ($target - $before)}]
        set tau [expr {$pull_ohm * [dict get $row load_pf] * 1e-12}]
        set ideal [expr {1.0 - exp(-[dict get $row free_ns] * 1e-9 / $tau)}]
        dict set row moved $moved
        dict set row ideal $ideal
        dict set row ok [expr {$moved >= $share * $ideal}]
        lappend out $row
    }
    return $out
}

# Command line
proc ::gopad::check::three_state::main {argv} {
    variable share
    set opts [::gopad::check::options $argv {release report}]
    ::gopad::check::require $opts {release report}
    set file [dict get $opts release]
    set rows [::gopad::check::read_tsv $file {level drive load_pf pad_before_v pad_after_v free_ns vddio_v pull_ohm run}]
    if {![llength $rows]} {
        error "$file holds no disable edge"
    }
    set judged [judge $rows]
    set lines [list "# Three-state release" "" \
        "Each disable edge of $file, with PAD's move toward the pulled rail as a share of the way, against [expr {$share * 100}]% of the move that an RC of the pull (pull_ohm) and the external load alone would make in the time PAD was free (from the OE_N crossing plus the disable delay to the reading)." "" \
        "| level | drive | load (pF) | PAD before (V) | PAD after (V) | moved | RC alone | result |" \
        "|---|---|---|---|---|---|---|---|"]
    set misses 0
    foreach row $judged {
        set ok [dict get $row ok]
        if {!$ok} { incr misses }
        lappend lines [format "| %s | %s | %s | %.3f | %.3f | %.1f%% | %.1f%% | %s |" \
            [dict get $row level] [dict get $row drive] [dict get $row load_pf] \
            [dict get $row pad_before_v] [dict get $row pad_after_v] \
            [expr {100 * [dict get $row moved]}] [expr {100 * [dict get $row ideal]}] \
            [expr {$ok ? "pass" : "MISS"}]]
    }
    lappend lines "" "$misses of [llength $judged] edges miss." "" "Result: [expr {$misses ? "FAIL" : "pass"}]"
    set text "[join $lines \n]\n"
    ::gopad::check::write_file [dict get $opts report] $text
    puts -nonewline $text
    return [expr {$misses ? 1 : 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::gopad::check::command ::gopad::check::three_state::main $::argv]
}
