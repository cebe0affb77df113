# Time step and merge checks
namespace eval ::gopad::check::timestep {
    # Bound and wording of each second simulation of one point
    #   timestep: the characterisation step's share of the 5% bound, against a 10 ps step
    #   unmerged: the merged netlist against the netlist with every finger its own instance
    #   map: a map point against the same point at a 10 ps step
    # keys name the columns that identify one point of either table
    variable kinds {
        timestep {bound 1.0 title "Characterisation step against a 10 ps step" label "10 ps step"
            keys {arc edge drive load_pf}}
        unmerged {bound 0.5 title "Merged fingers against the unmerged netlist" label "unmerged"
            keys {arc edge drive load_pf}}
        map {bound 1.0 title "Map step against a 10 ps step" label "10 ps step"
            keys {arc edge vddio_droop_pct vccd_droop_pct load_pf}}
    }
}

source [file join [file dirname [info script]] common.tcl]

# Compare the 10 ps rows with the characterisation rows of the same point
#   Returns a list of dicts: arc, edge, kind, coarse, fine, error_pct, ok
proc ::gopad::check::timestep::compare {coarse fine {bound_pct 1.0} {keys {arc edge drive load_pf}}} {
    set out {}
    foreach row $fine {
        set match {}
        foreach c $coarse {
            set same 1
            foreach key $keys {
                set a [dict get $c $key]
                set b [dict get $row $key]
                # Numbers match by value, names by text
                if {[string is double -strict $a] && [string is double -strict $b] ? $a != $b : $a ne $b} {
                    set same 0
                    break
                }
            }
            if {$same} {
                lappend match $c
            }
        }
        if {[llength $match] != 1} {
            set where [lmap key [lrange $keys 2 end] {format "%s %s" $key [dict get $row $key]}]
            error "[llength $match] characterisation rows for [dict get $row arc] [dict get $row edge] [join $where {, }], not one"
        }
        set c [lindex $match 0]
        foreach kind {delay_ns transition_ns} {
            foreach value [list [dict get $c $kind] [dict get $row $kind]] {
                if {![string is double -strict $value]} {
                    error "[dict get $row arc] [dict get $row edge]: $kind '$value' is not a number"
                }
            }
            # A disable has no transition of its own
            if {[dict get $row $kind] == 0 && [dict get $c $kind] == 0} continue
            set error [expr {100.0 * ([dict get $c $kind] - [dict get $row $kind]) / [dict get $row $kind]}]
            lappend out [dict create arc [dict get $row arc] edge [dict get $row edge] kind $kind \
                coarse [dict get $c $kind] fine [dict get $row $kind] error_pct $error \
                ok [expr {abs($error) <= $bound_pct}]]
        }
    }
    return $out
}

# Command line
proc ::gopad::check::timestep::main {argv} {
    variable kinds
    set opts [::gopad::check::options $argv {delay timestep report against}]
    ::gopad::check::require $opts {delay timestep report}
    set against [expr {[dict exists $opts against] ? [dict get $opts against] : "timestep"}]
    if {![dict exists $kinds $against]} {
        error "--against must be [join [dict keys $kinds] { or }], not '$against'"
    }
    dict with kinds $against {}
    set coarse [::gopad::check::read_tsv [dict get $opts delay] [list {*}$keys delay_ns transition_ns]]
    set fine [::gopad::check::read_tsv [dict get $opts timestep] [list {*}$keys delay_ns transition_ns]]
    if {![llength $fine]} {
        error "[dict get $opts timestep] holds no point"
    }
    set results [compare $coarse $fine $bound $keys]
    set lines [list "# $title" "" \
        "Each delay and transition of [dict get $opts timestep] against the same point of [dict get $opts delay]; the bound is $bound%." "" \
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
