# Three-state release check
namespace eval ::gopad::check::three_state {
    # PAD must move at least this share of the way an RC of the pull and the external load would move
    variable share 0.5
    variable columns {level drive load_pf pad_before_v pad_after_v free_ns vddio_v pull_ohm run}
    # Range of each number of a row
    variable numbers {
        drive {-nonnegative -integer} load_pf -positive pad_before_v {} pad_after_v {} free_ns -positive
        vddio_v -positive pull_ohm -positive
    }
}

source [file join [file dirname [info script]] common.tcl]

# Read the numbers of one row, each by the strict reader with its range
#   Returns the row with its numbers read; an error names the line and column.
proc ::gopad::check::three_state::numbers {row} {
    variable numbers
    dict for {key flags} $numbers {
        dict set row $key [::gopad::read::number [dict get $row $key] \
            "line [dict get $row line] column $key" {*}$flags]
    }
    return $row
}

# Disable edges that a grid's delay bench makes: {level drive load ...}
#   Each delay deck holds every drive of the grid at one load, and each drive point has a
#   disable edge from either level; drive is the index of the point in the grid's drive_pf.
proc ::gopad::check::three_state::expected {grid} {
    set edges {}
    foreach load [dict get $grid load_pf] {
        for {set drive 0} {$drive < [llength [dict get $grid drive_pf]]} {incr drive} {
            foreach level {high low} {
                lappend edges $level $drive [::gopad::read::number $load "grid load_pf"]
            }
        }
    }
    return $edges
}

# Demand exactly one row for each disable edge of the grid
#   rows: rows with their numbers read; gridname names the grid in messages
proc ::gopad::check::three_state::complete {rows grid gridname} {
    set wanted [lmap {level drive load} [expected $grid] {list $level $drive $load}]
    ::gopad::check::complete $rows {level drive load_pf} $wanted "grid $gridname's disable edges\
        (levels high and low, drives 0 to [expr {[llength [dict get $grid drive_pf]] - 1}], loads [join [dict get $grid load_pf] {, }] pF)"
}

# Judge each disable edge: PAD moves toward the pulled rail once the driver lets go
#   rows: dicts of release.tsv; returns a list of dicts with moved, ideal, ok
proc ::gopad::check::three_state::judge {rows} {
    variable share
    set out {}
    foreach row $rows {
        set row [numbers $row]
        set vddio [dict get $row vddio_v]
        set pull_ohm [dict get $row pull_ohm]
        set level [dict get $row level]
        set before [dict get $row pad_before_v]
        set after [dict get $row pad_after_v]
        # The pull goes to the rail opposite the level the driver held
        switch -- $level {
            high { set target 0.0 }
            low { set target $vddio }
            default { error "line [dict get $row line]: release row with level '$level', not high or low" }
        }
        if {abs($target - $before) < 0.5 * $vddio} {
            error "line [dict get $row line]: release row at $level, drive [dict get $row drive], [dict get $row load_pf] pF: PAD was at $before V before the edge, not at the driven rail"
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
    variable columns
    set opts [::gopad::check::options $argv {release report grid}]
    ::gopad::check::require $opts {release report grid}
    set file [dict get $opts release]
    set gridname [dict get $opts grid]
    set grid [::gopad::check::grid $gridname]
    set rows [::gopad::check::read_tsv $file $columns]
    if {[catch {
        set judged [judge $rows]
        complete $judged $grid $gridname
    } message]} {
        error "$file: $message"
    }
    set lines [list "# Three-state release" "" \
        "Each disable edge of $file, with PAD's move toward the pulled rail as a share of the way, against [expr {$share * 100}]% of the move that an RC of the pull (pull_ohm) and the external load alone would make in the time PAD was free (from the OE_N crossing plus the disable delay to the reading). The table holds every disable edge of grid $gridname, from both levels at each drive and load." "" \
        "| level | drive | load (pF) | PAD before (V) | PAD after (V) | moved | RC alone | result |" \
        "|---|---|---|---|---|---|---|---|"]
    set misses 0
    foreach row $judged {
        set ok [dict get $row ok]
        if {!$ok} { incr misses }
        lappend lines [format "| %s | %s | %s | %.3f | %.3f | %.1f%% | %.1f%% | %s |" \
            [dict get $row level] [dict get $row drive] [::gopad::check::num [dict get $row load_pf]] \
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
