# Arcs that signoff does not simulate, against direct runs
namespace eval ::gopad::check::arcs {
    # Bound: 5% or 2 ps, whichever is larger
    variable bound_pct 5.0
    variable bound_ns 0.002
}

source [file join [file dirname [info script]] common.tcl]
package require json

# What the notes of signoff's arcs check name as not simulated
#   Returns a dict: arcs (list of {related edge pin}), types (timing types), pins (capacitance
#   pins named), more (1 when a note hides some names behind "and N more").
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
    if {[dict get $check status] eq "error"} {
        error "$report_file: signoff's arcs check did not run to its end (status error)"
    }
    set notes [expr {[dict exists $check notes] ? [dict get $check notes] : {}}]
    set result [dict create arcs {} types {} pins {} more 0 judged {}]
    # Tables that signoff's items judge: RELATED-PIN@WHEN/edge, for delay or slew
    foreach item [expr {[dict exists $check items] ? [dict get $check items] : {}}] {
        set parts [split [dict get $item name] /]
        set at [lsearch -regexp $parts {^(delay|slew)$}]
        if {$at < 0 || [llength $parts] < $at + 3} continue
        set kind [lindex $parts $at]
        set arc [lindex $parts $at+1]
        set edge [lindex $parts $at+2]
        if {$edge ni {rise fall}} continue
        set key "$kind $arc $edge"
        if {$key ni [dict get $result judged]} {
            dict lappend result judged $key
        }
    }
    foreach note $notes {
        if {![regexp -nocase {not simulated} $note]} continue
        set more [regexp {and (\d+) more} $note]
        # Timing types that signoff never simulates
        if {[regexp {^entry types that are not simulated: (.+)$} $note -> list]} {
            if {$more} {
                error "$report_file: a note hides timing types behind 'more': $note"
            }
            foreach type [split $list ,] {
                dict lappend result types [string trim $type]
            }
            continue
        }
        # Capacitances of pins that no allowed sequence moves
        if {[regexp {capacitance/} $note]} {
            foreach {all pin} [regexp -all -inline {capacitance/([A-Za-z_][A-Za-z0-9_\[\]]*)} $note] {
                dict lappend result pins $pin
            }
            if {$more} {
                dict set result more 1
            }
            continue
        }
        # Arcs named by their edges
        set found [regexp -all -inline {([A-Za-z_][A-Za-z0-9_\[\]]*) (rise|fall) to ([A-Za-z_][A-Za-z0-9_\[\]]*) (?:rise|fall)} $note]
        if {![llength $found]} {
            error "$report_file: cannot read what this note names: $note"
        }
        if {$more} {
            error "$report_file: a note hides arcs behind 'more': $note"
        }
        foreach {all related edge pin} $found {
            if {[list $related $edge $pin] ni [dict get $result arcs]} {
                dict lappend result arcs [list $related $edge $pin]
            }
        }
    }
    return $result
}

# Direct capacitance rows missing for the capacitive pins of a library
#   Every capacitive pin is covered, so a note that names only some of them is covered too.
proc ::gopad::check::arcs::capacitance_gaps {library rows named} {
    set pins {}
    dict for {pin data} [dict get $library pins] {
        if {[dict exists $data rise_capacitance] || [dict exists $data capacitance]} {
            lappend pins $pin
        }
    }
    set problems {}
    foreach pin $named {
        if {$pin ni $pins} {
            lappend problems "signoff notes the capacitance of $pin, which [dict get $library file] does not give"
        }
    }
    foreach pin $pins {
        foreach edge {rise fall} {
            set found 0
            foreach row $rows {
                if {[dict get $row pin] eq $pin && [dict get $row edge] eq $edge && [dict get $row method] eq "direct"
                        && [dict get $row case] in {switching buffer_on}} {
                    set found 1
                }
            }
            if {!$found} {
                lappend problems "no direct run of the $edge capacitance of $pin"
            }
        }
    }
    return $problems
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

# Edges of a library's arcs that signoff's items do not judge: "RELATED PIN TYPE" -> edges
#   judged: "delay|slew RELATED-PIN@WHEN edge" keys from the report. A disable is never judged.
proc ::gopad::check::arcs::unjudged {library judged} {
    set out [dict create]
    foreach arc [::gopad::compare::arcs $library] {
        set type [dict get $arc timing_type]
        set name "[dict get $arc related_pin]-[dict get $arc pin]@[string map {" " "" ( "" ) ""} [dict get $arc when]]"
        foreach edge {rise fall} {
            set seen [expr {"delay $name $edge" in $judged && "slew $name $edge" in $judged}]
            if {$type eq "three_state_disable" || !$seen} {
                dict lappend out "[dict get $arc related_pin] [dict get $arc pin] $type" $edge
            }
        }
    }
    return $out
}

# Compare direct rows of the noted arcs with a library's tables
#   library: as ::gopad::check::read_liberty gives it; rows: dicts of direct.tsv
#   Returns a dict: results (one dict a value compared) and problems.
#   only: when not empty, a dict "RELATED PIN TYPE" -> edges that limits the arcs and edges compared
proc ::gopad::check::arcs::compare {library rows noted {only {}}} {
    variable bound_pct
    variable bound_ns
    set results {}
    set problems {}
    set arcs [::gopad::compare::arcs $library]
    foreach triple $noted {
        lassign $triple related related_edge pin
        if {$related_edge eq "*"} {
            # Every arc of a timing type: the type stands where the edge stood
            set mine [lmap arc $arcs {
                if {[dict get $arc timing_type] ne $pin} continue
                set arc
            }]
        } else {
        set mine [lmap arc $arcs {
            if {[dict get $arc related_pin] ne $related || [dict get $arc pin] ne $pin} continue
            if {$related_edge ni [trigger_edges $library $arc]} continue
            set arc
        }]
        }
        if {$related_edge eq "*"} {
            if {![llength $mine]} continue
        } elseif {![llength $mine]} {
            lappend problems "signoff notes $related $related_edge to $pin, which [dict get $library file] does not hold"
            continue
        }
        foreach arc $mine {
            set type [dict get $arc timing_type]
            set related [dict get $arc related_pin]
            set pin [dict get $arc pin]
            set key "$related $pin $type"
            if {[dict size $only] && ![dict exists $only $key]} continue
            set direct [lmap row $rows {
                if {[dict get $row related_pin] ne $related || [dict get $row timing_type] ne $type} continue
                if {[dict size $only] && [dict get $row edge] ni [dict get $only $key]} continue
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
                    set t [::gopad::compare::table $library [dict get $tables $table] "$related to $pin $type $table"]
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
        error "give either --report (what signoff notes) or --arcs (a list of {related edge pin})"
    }
    if {[dict exists $opts report]} {
        set noted [noted [dict get $opts report]]
        set source "signoff's arcs check in [dict get $opts report]"
    } else {
        set noted [dict create arcs [dict get $opts arcs] types {} pins {} more 0]
        foreach triple [dict get $noted arcs] {
            if {[llength $triple] != 3 || [lindex $triple 1] ni {rise fall}} {
                error "--arcs wants {related edge pin} triples, not '$triple'"
            }
        }
        set source "the --arcs option"
    }
    # Timing types stand as triples with the edge "*"
    set triples [dict get $noted arcs]
    foreach type [dict get $noted types] {
        lappend triples [list * * $type]
    }
    set pins [dict get $noted pins]
    set files [lsort [glob -nocomplain -directory [dict get $opts liberty] *.lib]]
    if {![llength $files]} {
        error "no Liberty in [dict get $opts liberty]"
    }
    set lines [list "# What signoff does not simulate" ""]
    if {![llength $triples] && ![llength $pins]} {
        lappend lines "$source names nothing that signoff does not simulate, so no direct run is compared." ""
    }
    if {[llength $pins]} {
        lappend lines "$source names the capacitance of [join $pins {, }][expr {[dict get $noted more] ? " and more" : ""}] as not simulated. Every capacitive pin of the Liberty must have direct runs, which the capacitance check (make check-capacitance) judges." ""
    }
    if {[llength $triples]} {
        lappend lines "Arcs and timing types from $source: [join [lmap t $triples {expr {[lindex $t 1] eq "*" ? "every [lindex $t 2] arc" : [format "%s %s to %s" {*}$t]}}] {, }]." "" \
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
        if {[llength $pins]} {
            set crows [::gopad::check::read_tsv [file join [dict get $opts results] $corner capacitance.tsv] {pin edge case method}]
            lappend problems {*}[capacitance_gaps $library $crows $pins]
        }
        set direct [file join [dict get $opts results] $corner direct.tsv]
        set rows [::gopad::check::read_tsv $direct {arc related_pin timing_type edge slew_ns load_pf delay_ns transition_ns point}]
        set result [compare $library $rows $triples]
        # Arcs and edges that no item of signoff's judges, whether or not a note names them
        if {[dict exists $opts report]} {
            set rest [unjudged $library [dict get $noted judged]]
            if {[dict size $rest]} {
                set more [compare $library $rows {{* * combinational} {* * three_state_enable} {* * three_state_disable}} $rest]
                dict lappend result results {*}[dict get $more results]
                dict lappend result problems {*}[dict get $more problems]
                lappend lines "" "signoff's items do not judge: [join [lmap {k e} $rest {format "%s (%s)" $k [join $e { and }]}] {, }]; direct runs stand in." ""
                if {![llength $triples]} {
                    lappend lines "| arc | table | point | transition (ns) | load (pF) | Liberty (ns) | direct (ns) | error (ps) | bound (ps) | result |" \
                        "|---|---|---|---|---|---|---|---|---|---|"
                }
            }
        }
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
