# Time step and merge checks
namespace eval ::gopad::check::timestep {
    # Bound and wording of each second simulation of one point
    #   timestep: the characterisation step's share of the 5% bound, against a 10 ps step
    #   unmerged: the merged netlist against the netlist with every finger its own instance
    #   map: a map point against the same point at a 10 ps step
    # keys name the columns that identify one point of either table, names first
    variable kinds {
        timestep {bound 1.0 title "Characterisation step against a 10 ps step" label "10 ps step"
            keys {arc edge drive load_pf} table delay}
        unmerged {bound 0.5 title "Merged fingers against the unmerged netlist" label "unmerged"
            keys {arc edge drive load_pf} table delay}
        map {bound 1.0 title "Map step against a 10 ps step" label "10 ps step"
            keys {arc edge vddio_droop_pct vccd_droop_pct load_pf} table map}
    }
}

source [file join [file dirname [info script]] common.tcl]

# Read the numbers of rows: the numeric keys, the two times and any input slew
#   A delay must be positive; a transition is exactly 0 for a disable and positive otherwise.
proc ::gopad::check::timestep::numbers {rows keys} {
    return [lmap row $rows {
        set line [dict get $row line]
        foreach key [lrange $keys 2 end] {
            set flags [expr {$key eq "drive" ? {-nonnegative -integer} : {}}]
            dict set row $key [::gopad::read::number [dict get $row $key] "line $line column $key" {*}$flags]
        }
        dict set row delay_ns [::gopad::read::number [dict get $row delay_ns] "line $line column delay_ns" -positive]
        if {[dict get $row arc] eq "oe_pad_disable"} {
            set transition [::gopad::read::number [dict get $row transition_ns] "line $line column transition_ns"]
            if {$transition != 0} {
                error "line $line: the oe_pad_disable [dict get $row edge] transition is [dict get $row transition_ns], a disable has a transition of exactly 0"
            }
        } else {
            set transition [::gopad::read::number [dict get $row transition_ns] "line $line column transition_ns" -positive]
        }
        dict set row transition_ns $transition

        # Read the input slew too where the table has one, though it is not compared
        if {[dict exists $row slew_ns]} {
            dict set row slew_ns [::gopad::read::number [dict get $row slew_ns] "line $line column slew_ns" -nonnegative]
        }
        set row
    }]
}

# Compare the 10 ps rows with the characterisation rows of the same point
#   Returns a list of dicts: arc, edge, kind, coarse, fine, error_pct, ok
proc ::gopad::check::timestep::compare {coarse fine {bound_pct 1.0} {keys {arc edge drive load_pf}}} {
    set coarse [numbers $coarse $keys]
    set fine [numbers $fine $keys]
    set index [dict create]
    foreach c $coarse {
        dict lappend index [lmap key $keys {dict get $c $key}] $c
    }
    set out {}
    foreach row $fine {
        set key [lmap key $keys {dict get $row $key}]
        set match [expr {[dict exists $index $key] ? [dict get $index $key] : {}}]
        if {[llength $match] != 1} {
            set where [lmap name [lrange $keys 2 end] value [lrange $key 2 end] {
                format "%s %s" $name [::gopad::check::num $value 10]
            }]
            error "[llength $match] characterisation rows for [dict get $row arc] [dict get $row edge] [join $where {, }], not one"
        }
        set c [lindex $match 0]
        if {[dict exists $c run] && [dict exists $row run] && [dict get $c run] eq [dict get $row run]} {
            error "line [dict get $row line]: the point comes from run [dict get $row run], the characterisation row's own run, so it is no second simulation"
        }
        foreach kind {delay_ns transition_ns} {
            # A disable has no transition of its own
            if {[dict get $row $kind] == 0} continue
            set error [expr {100.0 * ([dict get $c $kind] - [dict get $row $kind]) / [dict get $row $kind]}]
            lappend out [dict create arc [dict get $row arc] edge [dict get $row edge] kind $kind \
                coarse [dict get $c $kind] fine [dict get $row $kind] error_pct $error \
                ok [expr {abs($error) <= $bound_pct}]]
        }
    }
    return $out
}

# Rows that each table must hold: {coarse {KEY ...} fine {KEY ...}}, numbers read as the rows' are
#   The delay table holds every drive of the grid at every load, and the build runs the one
#   point again at the second drive and the second load. The map table holds every point of the
#   grid's map, and the build runs its middle point again. Each point carries every output arc
#   and edge of the pad.
proc ::gopad::check::timestep::wanted {table grid pad} {
    set arcs [::gopad::check::output_arcs $pad]
    set coarse {}
    set fine {}
    if {$table eq "delay"} {
        set loads [lmap load [dict get $grid load_pf] {::gopad::read::number $load "grid load_pf"}]
        set drives [llength [dict get $grid drive_pf]]
        if {$drives < 2 || [llength $loads] < 2} {
            error "the grid has [llength $loads] loads and $drives drives, the one-point checks need two of each"
        }
        foreach load $loads {
            for {set drive 0} {$drive < $drives} {incr drive} {
                foreach {arc edge} $arcs {
                    lappend coarse [list $arc $edge $drive $load]
                }
            }
        }
        foreach {arc edge} $arcs {
            lappend fine [list $arc $edge 1 [lindex $loads 1]]
        }
        return [list coarse $coarse fine $fine]
    }
    if {![dict exists $grid map]} {
        error "the grid has no map"
    }
    set axes {}
    foreach axis {vddio_droop_pct vccd_droop_pct load_pf} {
        dict set axes $axis [lmap value [dict get $grid map $axis] {::gopad::read::number $value "grid map $axis"}]
    }
    foreach vddio [dict get $axes vddio_droop_pct] {
        foreach vccd [dict get $axes vccd_droop_pct] {
            foreach load [dict get $axes load_pf] {
                foreach {arc edge} $arcs {
                    lappend coarse [list $arc $edge $vddio $vccd $load]
                }
            }
        }
    }
    set middle [lmap axis [dict values $axes] {lindex $axis [expr {[llength $axis] / 2}]}]
    foreach {arc edge} $arcs {
        lappend fine [list $arc $edge {*}$middle]
    }
    return [list coarse $coarse fine $fine]
}

# Command line
proc ::gopad::check::timestep::main {argv} {
    variable kinds
    set opts [::gopad::check::options $argv {delay timestep report against grid pad}]
    ::gopad::check::require $opts {delay timestep report grid pad}
    set against [expr {[dict exists $opts against] ? [dict get $opts against] : "timestep"}]
    if {![dict exists $kinds $against]} {
        error "--against must be [join [dict keys $kinds] { or }], not '$against'"
    }
    dict with kinds $against {}
    set delay [dict get $opts delay]
    set point [dict get $opts timestep]
    if {[file normalize $delay] eq [file normalize $point]} {
        error "--delay and --timestep both name $delay, so no second simulation is compared"
    }
    set gridname [dict get $opts grid]
    set grid [::gopad::check::grid $gridname]
    set pad [::gopad::check::pad [dict get $opts pad]]
    set want [wanted $table $grid $pad]

    # Both tables, each complete
    set tables {}
    foreach file [list $delay $point] part {coarse fine} what [list "grid $gridname's $table table" "the one point of grid $gridname"] {
        set rows [::gopad::check::read_tsv $file [list {*}$keys delay_ns transition_ns run]]
        if {[catch {
            set rows [numbers $rows $keys]
            ::gopad::check::complete $rows $keys [dict get $want $part] "$what ([dict get $pad cell])"
        } message]} {
            error "$file: $message"
        }
        lappend tables $rows
    }
    lassign $tables coarse fine
    if {[catch {compare $coarse $fine $bound $keys} results]} {
        error "$point: $results"
    }

    set lines [list "# $title" "" \
        "Each delay and transition of $point against the same point of $delay; the bound is $bound%. Both tables hold every row of grid $gridname, every output arc and edge of [dict get $pad cell]." "" \
        "| arc | edge | quantity | characterisation (ns) | $label (ns) | error | result |" "|---|---|---|---|---|---|---|"]
    set misses 0
    foreach r $results {
        if {![dict get $r ok]} { incr misses }
        lappend lines [format "| %s | %s | %s | %.5f | %.5f | %+.3f%% | %s |" [dict get $r arc] [dict get $r edge] \
            [dict get $r kind] [dict get $r coarse] [dict get $r fine] [dict get $r error_pct] \
            [expr {[dict get $r ok] ? "pass" : "MISS"}]]
    }
    lappend lines "" "$misses of [llength $results] values miss." "" "Result: [expr {$misses ? "FAIL" : "pass"}]"
    set text "[join $lines \n]\n"
    ::gopad::check::write_file [dict get $opts report] $text
    puts -nonewline $text
    return [expr {$misses ? 1 : 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::gopad::check::command ::gopad::check::timestep::main $::argv]
}
