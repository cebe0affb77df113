# Map check at unseen points
namespace eval ::gopad::check::unseen {
    variable columns {point vddio_droop_pct vccd_droop_pct load_pf arc edge delay_ns transition_ns run}
    variable arcs {out_pad oe_pad_enable oe_pad_disable}
    variable edges {rise fall}
    # Share of the arc bound that interpolation may take, reported only
    variable interpolation_pct 3.0
    # What the direct rows are
    #   unseen: map points that no grid holds, against the specification's arc bound
    #   delay_bench: a grid point at nominal supply run again on the delay bench, which drives
    #   the pin straight from buf_4; the same circuit on a second deck, held to 0.5%
    variable kinds {
        unseen {title "Map against direct runs at unseen points" grid refuse}
        delay_bench {title "Map against the delay bench at a grid point" grid demand bound_pct 0.5 bound_ps 0}
    }
}

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] .. map.tcl]

# Direct rows with their supplies, load and times read by the strict reader
proc ::gopad::check::unseen::numbers {rows} {
    return [lmap row $rows {
        foreach column {vddio_droop_pct vccd_droop_pct load_pf delay_ns transition_ns} {
            dict set row $column [::gopad::read::number [dict get $row $column] "line [dict get $row line] column $column"]
        }
        set row
    }]
}

# Check the direct rows and group them by point
#   Returns a dict: point -> {line, vddio_droop_pct, vccd_droop_pct, load_pf}
proc ::gopad::check::unseen::points {rows} {
    variable arcs
    variable edges
    if {[llength $rows] == 0} {
        error "the direct table holds no point"
    }
    set points [dict create]
    set seen [dict create]
    foreach row [numbers $rows] {
        set line [dict get $row line]
        set name [dict get $row point]
        if {$name eq ""} {
            error "line $line: the point has no name"
        }
        set arc [dict get $row arc]
        set edge [dict get $row edge]
        if {$arc ni $arcs} {
            error "line $line: arc '$arc' is not one of [join $arcs {, }]"
        }
        if {$edge ni $edges} {
            error "line $line: edge '$edge' is not rise or fall"
        }

        # Keep a disable's transition out, as Liberty gives it a scalar zero
        if {$arc eq "oe_pad_disable"} {
            if {[dict get $row transition_ns] != 0} {
                error "line $line: the $arc $edge transition of point $name is [dict get $row transition_ns], a disable has a transition of exactly 0"
            }
            set compared {delay_ns}
        } else {
            set compared {delay_ns transition_ns}
        }

        # Demand positive values, as the error is taken against them
        foreach column $compared {
            if {[dict get $row $column] <= 0} {
                error "line $line: $column [dict get $row $column] of point $name is not positive"
            }
        }

        # One row for each point, arc and edge
        set key [list $name $arc $edge]
        if {[dict exists $seen $key]} {
            error "line $line repeats point $name $arc $edge of line [dict get $seen $key]"
        }
        dict set seen $key $line

        # One set of supplies and load for each point
        set place [lmap column {vddio_droop_pct vccd_droop_pct load_pf} {expr {double([dict get $row $column])}}]
        if {![dict exists $points $name]} {
            dict set points $name [dict create line $line vddio_droop_pct [lindex $place 0] \
                vccd_droop_pct [lindex $place 1] load_pf [lindex $place 2]]
            continue
        }
        set first [dict get $points $name]
        foreach column {vddio_droop_pct vccd_droop_pct load_pf} x $place {
            if {$x != [dict get $first $column]} {
                error "line $line: point $name has $column [dict get $row $column], line [dict get $first line] gives it [dict get $first $column]"
            }
        }
    }

    # No two names for one point
    set names [dict keys $points]
    foreach a $names {
        foreach b [lrange $names [lsearch -exact $names $a]+1 end] {
            set same 1
            foreach column {vddio_droop_pct vccd_droop_pct load_pf} {
                if {[dict get $points $a $column] != [dict get $points $b $column]} {
                    set same 0
                }
            }
            if {$same} {
                error "line [dict get $points $b line]: point $b is the same point as $a of line [dict get $points $a line]"
            }
        }
    }

    # Every edge of every arc at each point
    foreach name $names {
        foreach arc $arcs {
            foreach edge $edges {
                if {![dict exists $seen [list $name $arc $edge]]} {
                    error "point $name (line [dict get $points $name line]) has no $arc $edge row"
                }
            }
        }
    }
    return $points
}

# Points that the grid holds for a comparison: name -> {vddio_droop_pct vccd_droop_pct load_pf}
#   unseen: the grid's unseen points; delay_bench: the middle load at nominal supply, as the
#   build runs the delay bench beside the map
proc ::gopad::check::unseen::grid_points {grid against} {
    if {![dict exists $grid map]} {
        error "the grid has no map"
    }
    set map [dict get $grid map]
    if {$against eq "delay_bench"} {
        set loads [dict get $map load_pf]
        set load [lindex $loads [expr {[llength $loads] / 2}]]
        return [dict create delay_bench [list 0.0 0.0 [::gopad::read::number $load "grid load_pf"]]]
    }
    set points [dict create]
    dict for {name point} [dict get $map unseen] {
        dict set points $name [lmap axis $::gopad::map::axes {
            ::gopad::read::number [dict get $point $axis] "grid unseen point $name $axis"
        }]
    }
    return $points
}

# Demand that the map's axes are exactly the grid's
proc ::gopad::check::unseen::grid_axes {map grid gridname} {
    foreach axis $::gopad::map::axes {
        set want [lmap value [dict get $grid map $axis] {::gopad::read::number $value "grid $gridname $axis"}]
        set have [dict get $map axis $axis]
        set same [expr {[llength $want] == [llength $have]}]
        foreach a $want b $have {
            if {$same && abs($a - $b) > $::gopad::table::tolerance * max(abs($a), abs($b))} {
                set same 0
            }
        }
        if {!$same} {
            error "the map [dict get $map where] has $axis [join [lmap x $have {::gopad::check::num $x 10}] {, }],\
                and grid $gridname's map has [join [lmap x $want {::gopad::check::num $x 10}] {, }]"
        }
    }
}

# Demand that the direct rows hold exactly the grid's points, each where the grid places it
proc ::gopad::check::unseen::grid_rows {points wanted gridname} {
    dict for {name place} $wanted {
        if {![dict exists $points $name]} {
            error "grid $gridname's point $name ([join [lmap axis $::gopad::map::axes x $place {format "%s %s" $axis [::gopad::check::num $x 10]}] {, }]) has no row"
        }
        set point [dict get $points $name]
        foreach axis $::gopad::map::axes x $place {
            set y [dict get $point $axis]
            if {abs($x - $y) > $::gopad::table::tolerance * max(abs($x), abs($y))} {
                error "line [dict get $point line]: point $name has $axis [::gopad::check::num $y 10], grid $gridname places it at [::gopad::check::num $x 10]"
            }
        }
    }
    dict for {name point} $points {
        if {![dict exists $wanted $name]} {
            error "line [dict get $point line]: point $name is no point of grid $gridname (its points: [join [dict keys $wanted] {, }])"
        }
    }
}

# Compare the map with the direct runs
#   limits is a dict of arc_error_pct and arc_error_ps. Returns a list of
#   dicts: point, vddio_droop_pct, vccd_droop_pct, load_pf, arc, edge, kind,
#   map, direct, error_ps, error_pct, allowed_ps, ratio, ok.
proc ::gopad::check::unseen::compare {map rows limits {grid refuse}} {
    set rows [numbers $rows]
    set points [points $rows]
    set where [dict get $map where]
    set pct [dict get $limits arc_error_pct]
    set ps [dict get $limits arc_error_ps]

    # Map columns that the rows need, and those that no row checks
    #   buf_4's own edge at the input pin is what the slew term is taken against, not a value of
    #   the pad, and the direct rows carry none, so those columns are left out here
    set unchecked [lsearch -all -inline -not -glob [dict get $map columns] *_pin_transition_ns]
    foreach row $rows {
        foreach kind [expr {[dict get $row arc] eq "oe_pad_disable" ? {delay_ns} : {delay_ns transition_ns}}] {
            set column "[dict get $row arc]_[dict get $row edge]_$kind"
            if {$column ni [dict get $map columns]} {
                error "line [dict get $row line]: the map $where has no column $column"
            }
            set unchecked [lsearch -all -inline -not -exact $unchecked $column]
        }
    }
    if {[llength $unchecked]} {
        error "no direct row checks the map's column(s) [join $unchecked {, }] of $where"
    }

    # Map values at each point, which must lie between grid values
    set looked [dict create]
    dict for {name point} $points {
        set place [lmap axis $::gopad::map::axes {dict get $point $axis}]
        if {[catch {::gopad::map::lookup $map {*}$place} values]} {
            error "point $name (line [dict get $point line]): $values"
        }
        foreach axis $::gopad::map::axes x $place {
            set ticks [dict get $map axis $axis]
            set slack [expr {$::gopad::table::tolerance * max(abs([lindex $ticks 0]), abs([lindex $ticks end]))}]
            set on {}
            foreach value $ticks {
                if {abs($x - $value) <= $slack} {
                    set on $value
                }
            }
            if {$grid eq "refuse" && $on ne ""} {
                error "point $name (line [dict get $point line]) sits on the map's $axis value $on, so it is not unseen"
            }
            if {$grid eq "demand" && $on eq ""} {
                error "point $name (line [dict get $point line]) has $axis [::gopad::check::num $x 10], which is no value of the map's grid"
            }
        }
        dict set looked $name $values
    }

    # Each delay and transition against its bound
    set results {}
    foreach row $rows {
        set name [dict get $row point]
        set arc [dict get $row arc]
        set edge [dict get $row edge]
        foreach kind [expr {$arc eq "oe_pad_disable" ? {delay_ns} : {delay_ns transition_ns}}] {
            set direct [expr {double([dict get $row $kind])}]
            set value [dict get $looked $name ${arc}_${edge}_$kind]
            set error [expr {$value - $direct}]
            set allowed [expr {max($pct / 100.0 * abs($direct), $ps / 1000.0)}]
            lappend results [dict create point $name \
                vddio_droop_pct [dict get $points $name vddio_droop_pct] \
                vccd_droop_pct [dict get $points $name vccd_droop_pct] \
                load_pf [dict get $points $name load_pf] \
                arc $arc edge $edge kind $kind map $value direct $direct \
                error_ps [expr {1000.0 * $error}] error_pct [expr {100.0 * $error / $direct}] \
                allowed_ps [expr {1000.0 * $allowed}] ratio [expr {abs($error) / $allowed}] \
                ok [expr {abs($error) <= $allowed}]]
        }
    }
    return $results
}

# Result with the greatest share of its bound
proc ::gopad::check::unseen::worst {results} {
    return [lindex $results [::gopad::check::greatest [lmap r $results {dict get $r ratio}]]]
}

# One report line for a worst result
proc ::gopad::check::unseen::describe {label results} {
    if {![llength $results]} {
        return "$label: none compared."
    }
    set r [worst $results]
    return [format "%s: point %s, %s %s %s, error %+.2f ps (%+.2f%%), %.2f of the allowed %.2f ps." \
        $label [dict get $r point] [dict get $r arc] [dict get $r edge] [dict get $r kind] \
        [dict get $r error_ps] [dict get $r error_pct] [dict get $r ratio] [dict get $r allowed_ps]]
}

# Command line
proc ::gopad::check::unseen::main {argv} {
    variable columns
    variable interpolation_pct
    variable kinds
    set opts [::gopad::check::options $argv {map direct report limits against grid corners}]
    ::gopad::check::require $opts {map direct report grid}
    set against [expr {[dict exists $opts against] ? [dict get $opts against] : "unseen"}]
    if {![dict exists $kinds $against]} {
        error "--against must be [join [dict keys $kinds] { or }], not '$against'"
    }
    set kind [dict get $kinds $against]
    if {[dict exists $kind bound_pct]} {
        set limits [dict create arc_error_pct [dict get $kind bound_pct] arc_error_ps [dict get $kind bound_ps]]
    } else {
        set limits [::gopad::check::arc_limits $opts]
    }
    set gridname [dict get $opts grid]
    set grid [::gopad::check::grid $gridname [expr {[dict exists $opts corners] ? [dict get $opts corners] : ""}]]
    set wanted [grid_points $grid $against]
    set map [::gopad::map::read [dict get $opts map]]
    grid_axes $map $grid $gridname
    set direct [dict get $opts direct]
    set rows [::gopad::check::read_tsv $direct $columns]
    if {[catch {
        set results [compare $map $rows $limits [dict get $kind grid]]
        grid_rows [points $rows] $wanted $gridname
    } message]} {
        error "$direct: $message"
    }

    # Table of every value
    set pct [dict get $limits arc_error_pct]
    set ps [dict get $limits arc_error_ps]
    set lines [list "# [dict get $kind title]" "" \
        "Each delay and transition of [dict get $opts map], looked up at the points of $direct, against the run of the same point. The map's axes are grid $gridname's, and the points are [join [dict keys $wanted] {, }], each with every edge of every arc. A value passes within [::gopad::check::num $pct]% of the run's value or [::gopad::check::num $ps] ps, whichever is larger." "" \
        "| point | VDDIO droop (%) | VCCD droop (%) | load (pF) | arc | edge | quantity | map (ns) | direct (ns) | error (ps) | error (%) | result |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    set misses 0
    foreach r $results {
        if {![dict get $r ok]} {
            incr misses
        }
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %.5f | %.5f | %+.2f | %+.2f%% | %s |" \
            [dict get $r point] [::gopad::check::num [dict get $r vddio_droop_pct] 6] \
            [::gopad::check::num [dict get $r vccd_droop_pct] 6] [::gopad::check::num [dict get $r load_pf] 6] \
            [dict get $r arc] [dict get $r edge] [dict get $r kind] [dict get $r map] [dict get $r direct] \
            [dict get $r error_ps] [dict get $r error_pct] [expr {[dict get $r ok] ? "pass" : "MISS"}]]
    }

    # Worst values and the interpolation share
    lappend lines "" [describe "Worst value" $results]
    foreach kind {delay_ns transition_ns} label {"Worst delay" "Worst transition"} {
        lappend lines [describe $label [lmap r $results {
            if {[dict get $r kind] ne $kind} continue
            set r
        }]]
    }
    if {$against eq "unseen"} {
        set largest [tcl::mathfunc::max {*}[lmap r $results {expr {abs([dict get $r error_pct])}}]]
        set share [expr {$largest <= $interpolation_pct ? "within" : "above"}]
        lappend lines "" [format "The largest error is %.2f%%, %s the %s%% share of the bound that interpolation may take. This share is reported only and does not change the result." \
            $largest $share [::gopad::check::num $interpolation_pct]]
    }

    set edges [lsearch -all -inline -glob [dict get $map columns] *_pin_transition_ns]
    if {[llength $edges]} {
        lappend lines "" "The map's [llength $edges] columns of buf_4's own edge at the input pin ([join $edges {, }]) are not compared, because the direct rows carry no pin transition."
    }

    lappend lines "" "$misses of [llength $results] values miss." "" "Result: [expr {$misses ? "FAIL" : "pass"}]"
    set text "[join $lines \n]\n"
    ::gopad::check::write_file [dict get $opts report] $text
    puts -nonewline $text
    return [expr {$misses ? 1 : 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::gopad::check::command ::gopad::check::unseen::main $::argv]
}
