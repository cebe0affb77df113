# Arcs that signoff does not simulate, against direct runs
namespace eval ::gopad::check::arcs {
    variable columns {arc related_pin timing_type edge drive_pf slew_ns load_pf delay_ns transition_ns point}
    variable numbers {drive_pf slew_ns load_pf delay_ns transition_ns}
    variable points {grid between}
    variable kinds {delay slew}
}

source [file join [file dirname [info script]] common.tcl]
package require json

# What signoff's arcs check judged and what its notes name as not simulated
#   Returns a dict: arcs (list of {related edge pin}), types (timing types), pins (capacitance
#   pins named), more (1 when a note hides some names behind "and N more"), judged (items that
#   passed, as {corner kind arc edge point}), failed (items that did not pass, as {name status})
#   and elsewhere (items of another corner than the run's own, as {name corner}). With no corner
#   every item counts; with one, an item of another corner is put in elsewhere and judges nothing.
proc ::gopad::check::arcs::noted {report_file {run_corner {}}} {
    variable kinds
    if {![file exists $report_file]} {
        if {$run_corner ne ""} {
            error "signoff report $report_file of corner $run_corner does not exist; run signoff first"
        }
        error "signoff report $report_file does not exist; run signoff first"
    }
    set f [open $report_file r]
    set text [read $f]
    close $f
    if {[catch {::json::json2dict $text} report]} {
        error "$report_file cannot be read as JSON: $report"
    }
    if {[catch {dict exists $report checks arcs} found] || !$found} {
        error "$report_file has no arcs check, so nothing says which arcs signoff left out"
    }
    set check [dict get $report checks arcs]
    if {[catch {dict get $check status} status]} {
        error "$report_file: signoff's arcs check has no status"
    }
    if {$status eq "error"} {
        error "$report_file: signoff's arcs check did not run to its end (status error)"
    }
    set notes [expr {[dict exists $check notes] ? [dict get $check notes] : {}}]
    set result [dict create arcs {} types {} pins {} more 0 judged {} failed {} elsewhere {}]

    # Tables that signoff's items judge: CELL/CORNER/KIND/RELATED-PIN@WHEN/EDGE, then /between
    set n 0
    set names [dict create]
    foreach item [expr {[dict exists $check items] ? [dict get $check items] : {}}] {
        incr n
        foreach key {name status} {
            if {[catch {dict exists $item $key} found] || !$found} {
                error "$report_file: item $n of the arcs check has no $key"
            }
        }
        set name [dict get $item name]
        if {[dict exists $names $name]} {
            error "$report_file: item $n of the arcs check repeats item [dict get $names $name] ($name)"
        }
        dict set names $name $n
        set parts [split $name /]
        set at [lsearch -regexp $parts "^([join $kinds |])\$"]
        if {$at < 0} continue
        if {$at < 1 || [llength $parts] < $at + 3 || [llength $parts] > $at + 4} {
            error "$report_file: cannot read the corner, arc and edge of item '$name'"
        }
        lassign [lrange $parts $at-1 end] corner kind arc edge point
        if {$edge ni {rise fall}} {
            error "$report_file: item '$name' names the edge '$edge', not rise or fall"
        }
        if {$point eq ""} {
            set point grid
        }
        if {$run_corner ne "" && $corner ne $run_corner} {
            dict lappend result elsewhere [list $name $corner]
            continue
        }
        # Only an item that passed judges its table, and only at its own corner
        if {[dict get $item status] eq "pass"} {
            dict lappend result judged [list $corner $kind $arc $edge $point]
        } else {
            dict lappend result failed [list $name [dict get $item status]]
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

# Name of an arc in signoff's items: RELATED-PIN@WHEN, the condition without blanks or parentheses
proc ::gopad::check::arcs::item_arc {arc} {
    return "[dict get $arc related_pin]-[dict get $arc pin]@[string map {" " "" ( "" ) ""} [dict get $arc when]]"
}

# Edges of a library's arcs that signoff's items do not judge at a corner: "RELATED PIN TYPE" -> edges
#   judged: {corner kind arc edge point} of the items that passed. An edge counts as judged only
#   when its delay and its slew passed at the grid point and at the point between. A disable is
#   never judged.
proc ::gopad::check::arcs::unjudged {library corner judged} {
    variable kinds
    variable points
    set out [dict create]
    foreach arc [::gopad::compare::arcs $library] {
        set type [dict get $arc timing_type]
        set name [item_arc $arc]
        foreach edge {rise fall} {
            set seen 1
            foreach kind $kinds {
                foreach point $points {
                    if {[list $corner $kind $name $edge $point] ni $judged} {
                        set seen 0
                    }
                }
            }
            if {$type eq "three_state_disable" || !$seen} {
                dict lappend out "[dict get $arc related_pin] [dict get $arc pin] $type" $edge
            }
        }
    }
    return $out
}

# Arcs and edges of a library that noted triples name: "RELATED PIN TYPE" -> edges
#   noted: {related edge pin} triples, or {* * TYPE} for every arc of a timing type.
#   Returns a dict: targets and problems.
proc ::gopad::check::arcs::targets {library noted} {
    set targets [dict create]
    set problems {}
    set arcs [::gopad::compare::arcs $library]
    foreach triple $noted {
        lassign $triple related related_edge pin
        set mine {}
        foreach arc $arcs {
            if {$related_edge eq "*"} {
                if {[dict get $arc timing_type] ne $pin} continue
            } else {
                if {[dict get $arc related_pin] ne $related || [dict get $arc pin] ne $pin} continue
                if {$related_edge ni [trigger_edges $library $arc]} continue
            }
            lappend mine $arc
        }
        if {![llength $mine] && $related_edge ne "*"} {
            lappend problems "signoff notes $related $related_edge to $pin, which [dict get $library file] does not hold"
        }
        foreach arc $mine {
            dict set targets "[dict get $arc related_pin] [dict get $arc pin] [dict get $arc timing_type]" {rise fall}
        }
    }
    return [dict create targets $targets problems $problems]
}

# Join two target dicts, edge by edge
proc ::gopad::check::arcs::join_targets {a b} {
    dict for {key edges} $b {
        set have [expr {[dict exists $a $key] ? [dict get $a $key] : {}}]
        dict set a $key [lsort -unique [concat $have $edges]]
    }
    return $a
}

# Direct rows of one corner, every number through the strict reader
#   Returns a list of dicts as ::gopad::check::read_tsv gives them, numbers converted.
proc ::gopad::check::arcs::direct_rows {file} {
    variable columns
    variable numbers
    variable points
    set rows [::gopad::check::read_tsv $file $columns -numbers $numbers -key {arc related_pin timing_type edge point} -what "direct table"]
    foreach row $rows {
        set where "$file line [dict get $row line]"
        if {[dict get $row edge] ni {rise fall}} {
            error "$where column edge: '[dict get $row edge]' is not rise or fall"
        }
        if {[dict get $row point] ni $points} {
            error "$where column point: '[dict get $row point]' is not [join $points { or }]"
        }
    }
    return $rows
}

# Every number of a Liberty table through the strict reader, as the kit reader gave its text
proc ::gopad::check::arcs::strict_table {table where} {
    if {[dict exists $table scalar]} {
        dict set table value [::gopad::read::number [dict get $table value] "$where value"]
        return $table
    }
    foreach key {index_1 index_2} {
        set i 0
        dict set table $key [lmap x [dict get $table $key] {
            incr i
            ::gopad::read::number $x "$where $key entry $i"
        }]
    }
    set r 0
    dict set table values [lmap row [dict get $table values] {
        incr r
        set c 0
        lmap x $row {
            incr c
            ::gopad::read::number $x "$where values row $r entry $c"
        }
    }]
    return $table
}

# Compare direct rows with a library's tables
#   library: as ::gopad::check::read_liberty gives it; rows: as direct_rows gives them;
#   targets: "RELATED PIN TYPE" -> edges; limits: arc_error_pct and arc_error_ps.
#   Every edge of a target needs one grid row and one row between grid points.
#   Returns a dict: results (one dict a value compared) and problems.
proc ::gopad::check::arcs::compare {library rows targets limits} {
    variable points
    set pct [dict get $limits arc_error_pct]
    set floor_ns [expr {[dict get $limits arc_error_ps] / 1000.0}]
    set results {}
    set problems {}
    set arcs [::gopad::compare::arcs $library]
    dict for {key edges} $targets {
        lassign $key related pin type
        set mine [lmap arc $arcs {
            expr {[dict get $arc related_pin] eq $related && [dict get $arc pin] eq $pin
                && [dict get $arc timing_type] eq $type ? $arc : [continue]}
        }]
        if {[llength $mine] != 1} {
            lappend problems "$related to $pin $type: [dict get $library file] holds [llength $mine] such arcs, the direct rows name one"
            continue
        }
        set arc [lindex $mine 0]
        set tables [dict get $arc tables]
        foreach edge $edges {
            set name "$related to $pin $type $edge"
            foreach point $points {
                set found [lmap row $rows {
                    expr {[dict get $row related_pin] eq $related && [dict get $row timing_type] eq $type
                        && [dict get $row edge] eq $edge && [dict get $row point] eq $point ? $row : [continue]}
                }]
                if {[llength $found] == 0} {
                    lappend problems "$name: no direct row at the $point point"
                    continue
                }
                if {[llength $found] > 1} {
                    lappend problems "$name: [llength $found] direct rows at the $point point (lines [join [lmap row $found {dict get $row line}] {, }])"
                    continue
                }
                set row [lindex $found 0]
                foreach {table column} [list cell_$edge delay_ns ${edge}_transition transition_ns] {
                    if {![dict exists $tables $table]} {
                        lappend problems "$related to $pin $type has no $table table"
                        continue
                    }
                    set where "[dict get $arc where] $table"
                    set t [::gopad::compare::table $library [strict_table [dict get $tables $table] $where] $where]
                    if {[dict exists $t scalar]} {
                        set ours [dict get $t scalar]
                    } else {
                        set ours [::gopad::table::lookup $t [dict get $row slew_ns] [dict get $row load_pf]]
                    }
                    set spice [dict get $row $column]
                    set bound [expr {max($pct / 100.0 * abs($spice), $floor_ns)}]
                    set error [expr {$ours - $spice}]
                    lappend results [dict create arc "$related to $pin $type" table $table edge $edge \
                        point $point slew [dict get $row slew_ns] load [dict get $row load_pf] \
                        liberty $ours direct $spice error $error bound $bound ok [expr {abs($error) <= $bound}]]
                }
            }
        }
    }
    return [dict create results $results problems $problems]
}

# A time in ns as ps to a tenth, with no negative zero
proc ::gopad::check::arcs::ps {ns} {
    return [expr {round(10000.0 * $ns) / 10.0}]
}

# Position of the result with the largest error against its bound
proc ::gopad::check::arcs::worst {results} {
    return [::gopad::check::greatest [lmap r $results {expr {abs([dict get $r error]) / [dict get $r bound]}}]]
}

# Reports of --reports: corner -> report, from CORNER REPORT pairs
proc ::gopad::check::arcs::report_files {value} {
    if {[catch {llength $value} n] || $n == 0 || $n % 2} {
        error "--reports wants CORNER REPORT pairs, not '$value'"
    }
    set reports [dict create]
    foreach {corner file} $value {
        if {[dict exists $reports $corner]} {
            error "--reports gives corner $corner twice"
        }
        dict set reports $corner $file
    }
    return $reports
}

# Command line
proc ::gopad::check::arcs::main {argv} {
    set opts [::gopad::read::options $argv {reports results liberty out arcs limits}]
    ::gopad::check::require $opts {results liberty out}
    if {[dict exists $opts reports] == [dict exists $opts arcs]} {
        error "give either --reports (CORNER REPORT pairs, the report of signoff's run of each corner) or --arcs (a list of {related edge pin})"
    }
    set limits [::gopad::check::arc_limits $opts]
    set bound "[::gopad::check::num [dict get $limits arc_error_pct]]% or [::gopad::check::num [dict get $limits arc_error_ps]] ps"
    if {[dict exists $opts arcs]} {
        foreach triple [dict get $opts arcs] {
            if {[llength $triple] != 3 || [lindex $triple 1] ni {rise fall}} {
                error "--arcs wants {related edge pin} triples, not '$triple'"
            }
        }
    } else {
        set reports [report_files [dict get $opts reports]]
    }

    # Libraries by corner
    set files [lsort [glob -nocomplain -directory [dict get $opts liberty] *.lib]]
    if {![llength $files]} {
        error "no Liberty in [dict get $opts liberty]"
    }
    set libraries [dict create]
    foreach file $files {
        set library [::gopad::check::read_liberty $file]
        set parts [split [string map {__ \x01} [dict get $library library]] \x01]
        if {[llength $parts] < 2} {
            error "$file: library [dict get $library library] does not name its corner as CELL__CORNER"
        }
        set corner [lindex $parts end]
        if {[dict exists $libraries $corner]} {
            error "$file and [dict get $libraries $corner file] are both of corner $corner"
        }
        dict set libraries $corner $library
    }

    # What signoff's run of each corner notes, or the --arcs list at every corner
    set noted [dict create]
    set sources [dict create]
    if {[dict exists $opts reports]} {
        dict for {corner file} $reports {
            if {![dict exists $libraries $corner]} {
                error "--reports gives a report of corner $corner, and no Liberty in [dict get $opts liberty] is of that corner"
            }
        }
        dict for {corner library} $libraries {
            if {![dict exists $reports $corner]} {
                error "no signoff report is given for corner $corner of [dict get $library file] (--reports gives [join [dict keys $reports] {, }])"
            }
            dict set noted $corner [noted [dict get $reports $corner] $corner]
            dict set sources $corner "signoff's arcs check in [dict get $reports $corner]"
        }
    } else {
        dict for {corner library} $libraries {
            dict set noted $corner [dict create arcs [dict get $opts arcs] types {} pins {} more 0 judged {} failed {} elsewhere {}]
            dict set sources $corner "the --arcs option"
        }
    }

    set lines [list "# What signoff does not simulate" ""]
    set misses 0
    set problems {}
    set results {}
    dict for {corner library} $libraries {
        set note [dict get $noted $corner]
        set source [dict get $sources $corner]

        # Timing types stand as triples with the edge "*"
        set triples [dict get $note arcs]
        foreach type [dict get $note types] {
            lappend triples [list * * $type]
        }
        set pins [dict get $note pins]
        if {![llength $triples] && ![llength $pins]} {
            lappend lines "At $corner, $source names nothing that signoff does not simulate." ""
        }
        if {[llength $pins]} {
            lappend lines "At $corner, $source names the capacitance of [join $pins {, }][expr {[dict get $note more] ? " and more" : ""}] as not simulated. Every capacitive pin of the Liberty must have direct runs, which the capacitance check (make check-capacitance) judges." ""
        }
        if {[llength $triples]} {
            lappend lines "At $corner, arcs and timing types from $source: [join [lmap t $triples {expr {[lindex $t 1] eq "*" ? "every [lindex $t 2] arc" : [format "%s %s to %s" {*}$t]}}] {, }]." ""
        }
        foreach item [dict get $note failed] {
            lappend lines "signoff's item [lindex $item 0] has status [lindex $item 1], so it judges nothing and direct runs stand in." ""
        }
        set others [lsort -unique [lmap item [dict get $note elsewhere] {lindex $item 1}]]
        if {[llength $others]} {
            lappend lines "At $corner, $source holds [llength [dict get $note elsewhere]] item(s) of [join $others { and }], which judge nothing: an item counts only in the report of its own corner's run." ""
        }

        if {[llength $pins]} {
            set crows [::gopad::check::read_tsv [file join [dict get $opts results] $corner capacitance.tsv] {pin edge case method}]
            lappend problems {*}[capacitance_gaps $library $crows $pins]
        }
        set rows [direct_rows [file join [dict get $opts results] $corner direct.tsv]]
        set found [targets $library $triples]
        lappend problems {*}[dict get $found problems]
        set wanted [dict get $found targets]
        # Arcs and edges that no passed item of this corner's run judges, whether or not a note names them
        if {[dict exists $opts reports]} {
            set rest [unjudged $library $corner [dict get $note judged]]
            if {[dict size $rest]} {
                lappend lines "At $corner signoff's items do not judge: [join [lmap {k e} $rest {format "%s (%s)" $k [join $e { and }]}] {, }]; direct runs stand in." ""
            }
            set wanted [join_targets $wanted $rest]
        }
        set result [compare $library $rows $wanted $limits]
        lappend problems {*}[lmap p [dict get $result problems] {format "%s: %s" $corner $p}]
        foreach r [dict get $result results] {
            lappend results [dict set r corner $corner]
        }
    }
    if {[llength $results]} {
        lappend lines "| corner | arc | table | point | transition (ns) | load (pF) | Liberty (ns) | direct (ns) | error (ps) | bound (ps) | result |" \
            "|---|---|---|---|---|---|---|---|---|---|---|"
    }
    foreach r $results {
        if {![dict get $r ok]} {
            incr misses
        }
        lappend lines [format "| %s | %s | %s | %s | %.4g | %.4g | %.4f | %.4f | %+.1f | %.1f | %s |" \
            [dict get $r corner] [dict get $r arc] [dict get $r table] [dict get $r point] [dict get $r slew] \
            [dict get $r load] [dict get $r liberty] [dict get $r direct] [ps [dict get $r error]] \
            [ps [dict get $r bound]] [expr {[dict get $r ok] ? "pass" : "MISS"}]]
    }
    if {[llength $results]} {
        set r [lindex $results [worst $results]]
        set share [expr {[dict get $r direct] == 0 ? "" :
            [format " (%+.2f%%)" [expr {round(10000.0 * [dict get $r error] / [dict get $r direct]) / 100.0}]]}]
        lappend lines "" [format "Worst value: %s, %s %s at the %s point, error %+.1f ps%s, %.2f of its bound." \
            [dict get $r corner] [dict get $r arc] [dict get $r table] [dict get $r point] \
            [ps [dict get $r error]] $share [expr {abs([dict get $r error]) / [dict get $r bound]}]]
    }
    foreach problem $problems {
        lappend lines "" "Not covered: $problem"
    }
    set fail [expr {$misses > 0 || [llength $problems] > 0}]
    lappend lines "" "$misses of [llength $results] value(s) miss the bound of $bound." "" "Result: [expr {$fail ? "FAIL" : "pass"}]"
    set text "[join $lines \n]\n"
    ::gopad::check::write_file [dict get $opts out] $text
    puts -nonewline $text
    return $fail
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::gopad::check::command ::gopad::check::arcs::main $::argv]
}
