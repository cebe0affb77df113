# Arcs that signoff does not simulate, against direct runs
namespace eval ::gopad::check::arcs {
    # Bound: 5% or 2 ps, whichever is larger
    variable bound_pct 5.0
    variable bound_ns 0.002
}

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] kit.tcl]
package require json

# Arcs that the notes of signoff's arcs check name as not simulated: list of {related edge pin}
proc ::gopad::check::arcs::noted {report_file} {
    if {![file exists $report_file]} {
        error "signoff report $report_file does not exist; run signoff first"
    }
    set f [open $report_file r]
    set text [read $f]
    close $f
    if {[catch {::json::json2dict $text} report]} {
        error "$report_file cannot be read as JSON: $report"
    }
    if {![dict exists $report checks arcs]} {
        error "$report_file has no arcs check, so nothing says which arcs signoff left out"
    }
    set check [dict get $report checks arcs]
    if {[dict get $check status] in {error}} {
        error "$report_file: signoff's arcs check did not run ([dict get $check status])"
    }
    set notes [expr {[dict exists $check notes] ? [dict get $check notes] : {}}]
    set arcs {}
    foreach note $notes {
        if {![regexp -nocase {not simulated} $note]} continue
        if {[regexp {and (\d+) more} $note -> more]} {
            error "$report_file: a note names some arcs not simulated and $more more that it does not list: $note"
        }
        set found [regexp -all -inline {([A-Za-z_][A-Za-z0-9_\[\]]*) (rise|fall) to ([A-Za-z_][A-Za-z0-9_\[\]]*) (?:rise|fall)} $note]
        if {![llength $found]} {
            error "$report_file: cannot read which arcs this note names: $note"
        }
        foreach {all related edge pin} $found {
            if {[list $related $edge $pin] ni $arcs} {
                lappend arcs [list $related $edge $pin]
            }
        }
    }
    return $arcs
}

# Edges of the related pin that start an arc
proc ::gopad::check::arcs::trigger_edges {library arc} {
    set pin [dict get $arc pin]
    set sense {}
    foreach timing [dict get $library pins $pin timing] {
        if {[dict get $timing related_pin] eq [dict get $arc related_pin]
                && [dict get $timing timing_type] eq [dict get $arc timing_type]} {
            set sense [dict get $timing timing_sense]
        }
    }
    switch -- [dict get $arc timing_type]/$sense {
        three_state_enable/negative_unate - three_state_disable/negative_unate { return fall }
        three_state_enable/positive_unate - three_state_disable/positive_unate { return rise }
        default { return {rise fall} }
    }
}

# Compare direct rows of the noted arcs with a library's tables
#   library: as ::gopad::check::read_liberty gives it; rows: dicts of direct.tsv
#   Returns a dict: results (one dict a value compared) and problems.
proc ::gopad::check::arcs::compare {library rows noted} {
    variable bound_pct
    variable bound_ns
    set results {}
    set problems {}
    set arcs [::gopad::check::kit::arcs $library]
    foreach triple $noted {
        lassign $triple related related_edge pin
        set mine [lmap arc $arcs {
            if {[dict get $arc related_pin] ne $related || [dict get $arc pin] ne $pin} continue
            if {$related_edge ni [trigger_edges $library $arc]} continue
            set arc
        }]
        if {![llength $mine]} {
            lappend problems "signoff notes $related $related_edge to $pin, which [dict get $library file] does not hold"
            continue
        }
        foreach arc $mine {
            set type [dict get $arc timing_type]
            set direct [lmap row $rows {
                if {[dict get $row related_pin] ne $related || [dict get $row timing_type] ne $type} continue
                set row
            }]
            set kinds [lsort -unique [lmap row $direct {dict get $row point}]]
            if {$kinds ne {between grid}} {
                lappend problems "$related to $pin $type: direct runs cover [expr {[llength $kinds] ? [join $kinds { and }] : "no point"}], not a grid point and a point between"
                continue
            }
            set tables [dict get $arc tables]
            foreach row $direct {
                set edge [dict get $row edge]
                foreach {table column} [list cell_$edge delay_ns ${edge}_transition transition_ns] {
                    if {![dict exists $tables $table]} {
                        lappend problems "$related to $pin $type has no $table table"
                        continue
                    }
                    set t [::gopad::check::kit::table $library [dict get $tables $table] "$related to $pin $type $table"]
                    foreach key {slew_ns load_pf} {
                        if {![string is double -strict [dict get $row $key]]} {
                            error "direct row at line [dict get $row line]: $key is not a number"
                        }
                    }
                    if {[dict exists $t scalar]} {
                        set ours [dict get $t scalar]
                    } else {
                        set ours [::gopad::table::lookup $t [dict get $row slew_ns] [dict get $row load_pf]]
                    }
                    set spice [dict get $row $column]
                    if {![string is double -strict $spice]} {
                        error "direct row at line [dict get $row line]: $column is not a number"
                    }
                    set bound [expr {max($bound_pct / 100.0 * abs($spice), $bound_ns)}]
                    set error [expr {$ours - $spice}]
                    lappend results [dict create arc "$related to $pin $type" table $table \
                        point [dict get $row point] slew [dict get $row slew_ns] load [dict get $row load_pf] \
                        liberty $ours direct $spice error $error bound $bound ok [expr {abs($error) <= $bound}]]
                }
            }
        }
    }
    return [dict create results $results problems $problems]
}

# Command line
proc ::gopad::check::arcs::main {argv} {
    set opts [::gopad::check::options $argv {report results liberty out arcs}]
    ::gopad::check::require $opts {results liberty out}
    if {[dict exists $opts report] == [dict exists $opts arcs]} {
        error "give either --report (arcs that signoff notes) or --arcs (a list of {related edge pin})"
    }
    if {[dict exists $opts report]} {
        set noted [noted [dict get $opts report]]
        set source "signoff's arcs check in [dict get $opts report]"
    } else {
        set noted [dict get $opts arcs]
        foreach triple $noted {
            if {[llength $triple] != 3 || [lindex $triple 1] ni {rise fall}} {
                error "--arcs wants {related edge pin} triples, not '$triple'"
            }
        }
        set source "the --arcs option"
    }
    set files [lsort [glob -nocomplain -directory [dict get $opts liberty] *.lib]]
    if {![llength $files]} {
        error "no Liberty in [dict get $opts liberty]"
    }
    set lines [list "# Arcs that signoff does not simulate" ""]
    if {![llength $noted]} {
        lappend lines "$source names no arc that signoff does not simulate, so no direct run is compared." ""
    } else {
        lappend lines "Arcs from $source: [join [lmap t $noted {format "%s %s to %s" {*}$t}] {, }]." "" \
            "| arc | table | point | transition (ns) | load (pF) | Liberty (ns) | direct (ns) | error (ps) | bound (ps) | result |" \
            "|---|---|---|---|---|---|---|---|---|---|"
    }
    set misses 0
    set problems {}
    foreach file $files {
        set library [::gopad::check::read_liberty $file]
        set parts [split [string map {__ \x01} [dict get $library library]] \x01]
        if {[llength $parts] < 2} {
            error "$file: library [dict get $library library] does not name its corner as CELL__CORNER"
        }
        set corner [lindex $parts end]
        if {![llength $noted]} continue
        set direct [file join [dict get $opts results] $corner direct.tsv]
        set rows [::gopad::check::read_tsv $direct {arc related_pin timing_type edge slew_ns load_pf delay_ns transition_ns point}]
        set result [compare $library $rows $noted]
        lappend problems {*}[dict get $result problems]
        foreach r [dict get $result results] {
            if {![dict get $r ok]} { incr misses }
            lappend lines [format "| %s | %s | %s | %.4g | %.4g | %.4f | %.4f | %+.1f | %.1f | %s |" \
                [dict get $r arc] [dict get $r table] [dict get $r point] [dict get $r slew] [dict get $r load] \
                [dict get $r liberty] [dict get $r direct] [expr {1000 * [dict get $r error]}] \
                [expr {1000 * [dict get $r bound]}] [expr {[dict get $r ok] ? "pass" : "MISS"}]]
        }
    }
    foreach problem $problems {
        lappend lines "" "Not covered: $problem"
    }
    set fail [expr {$misses > 0 || [llength $problems] > 0}]
    lappend lines "" "$misses value(s) miss the bound of 5% or 2 ps." "" "Result: [expr {$fail ? "FAIL" : "pass"}]"
    set text "[join $lines \n]\n"
    ::gopad::check::write_file [dict get $opts out] $text
    puts -nonewline $text
    return $fail
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::gopad::check::command ::gopad::check::arcs::main $::argv]
}
