# Pad ring check
namespace eval ::gopad::check::ring {
    variable columns {pattern pad arc edge delay_ns transition_ns pin_transition_ns vddio_v vccd_v start_ns end_ns run}
    variable numbers {delay_ns transition_ns pin_transition_ns vddio_v vccd_v start_ns end_ns}

    # Rows of each role: the enable pattern switches OE_N, the others OUT
    variable arcs_of {
        edges  {drive {out_pad} receive {pad_in pad_in_h board_path}}
        enable {drive {oe_pad_enable oe_pad_disable} receive {}}
    }

    # Output arcs, each compared and reported as a class of its own
    variable classes {out_pad oe_pad_enable oe_pad_disable}

    # Histogram bin edges in %, 0.5% apart
    variable bins {}
    for {set step -10} {$step <= 10} {incr step} {
        lappend bins [expr {$step * 0.5}]
    }
    unset step

    # Agreement of a supply file's PAD load with the models, in pF
    variable load_tolerance 1e-6
    # Agreement of a supply file's voltage with the ring's own row, in V
    variable voltage_tolerance 1e-5
    # Agreement of the window average with the ring's row: a share of the droop, and a floor in V
    variable rails_share 0.01
    variable rails_floor 1e-5
}

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] .. map.tcl]
source [file join [file dirname [info script]] .. supplies.tcl]
source [file join [file dirname [info script]] .. ring.tcl]

# Ring description of a grid, read by the ring step's own reader
#
# Returns a dict: grid, corner (the corner's own dict), rails (vddio and vccd,
# each segment_ohm and sink_ma), pads (name -> position, role, load_pf,
# drive_pf, net), patterns and rails_pad.
proc ::gopad::check::ring::description {gridname {corners ""}} {
    set grid [::gopad::ring::uncomment [::gopad::check::grid $gridname $corners]]
    if {[catch {dict exists $grid ring} found] || !$found} {
        error "grid $gridname has no ring"
    }
    set what "the ring of grid $gridname"
    if {[catch {::gopad::ring::spec $grid} spec]} {
        error "$what: $spec"
    }
    set corner [::gopad::check::corner [dict get $spec corner] $corners]
    set rails [dict create vddio [dict get $spec vddio] vccd [dict get $spec vccd]]

    # Pads in their order along the rails, each with the net of its PAD
    set pads [dict create]
    foreach {name info} [dict get $spec pads] {
        if {[dict get $info role] eq "drive"} {
            dict set pads $name [dict create position [dict get $info position] role drive \
                load_pf [dict get $info load_pf] drive_pf [dict get $info drive_pf] net $name]
        } else {
            dict set pads $name [dict create position [dict get $info position] role receive \
                load_pf "" drive_pf "" net [dict get $info net]]
        }
    }
    if {"single" ni [dict get $spec patterns]} {
        error "$what has no single pattern, whose rails the window average is checked on"
    }
    return [dict create grid $gridname corner $corner rails $rails pads $pads patterns [dict get $spec patterns] \
        rails_pad [dict get $spec rails_pad]]
}

# Rows that the ring must hold: {pattern pad arc edge} in order
proc ::gopad::check::ring::expected {ring} {
    variable arcs_of
    set keys {}
    foreach pattern [dict get $ring patterns] {
        set kind [expr {$pattern eq "enable" ? "enable" : "edges"}]
        dict for {pad spec} [dict get $ring pads] {
            foreach arc [dict get $arcs_of $kind [dict get $spec role]] {
                foreach edge {rise fall} {
                    lappend keys [list $pattern $pad $arc $edge]
                }
            }
        }
    }
    return $keys
}

# Rows of ring.tsv, every expected row present and no other
#
# Returns a dict: {pattern pad arc edge} -> row, in the expected order.
proc ::gopad::check::ring::rows {file ring} {
    variable columns
    variable numbers
    set rows [::gopad::check::read_tsv $file $columns -numbers $numbers]
    set wanted [expected $ring]
    if {[catch {::gopad::check::complete $rows {pattern pad arc edge} $wanted "the ring's patterns and pads"} message]} {
        error "$file: $message"
    }
    set byKey [dict create]
    foreach row $rows {
        set at "$file line [dict get $row line]"
        set key [lmap column {pattern pad arc edge} {dict get $row $column}]
        foreach column {delay_ns pin_transition_ns vddio_v vccd_v} {
            if {[dict get $row $column] <= 0} {
                error "$at: $column [dict get $row $column] is not positive"
            }
        }
        if {[dict get $row arc] eq "oe_pad_disable"} {
            if {[dict get $row transition_ns] != 0} {
                error "$at: a disable has a transition of exactly 0, not [dict get $row transition_ns]"
            }
        } elseif {[dict get $row transition_ns] <= 0} {
            error "$at: transition_ns [dict get $row transition_ns] is not positive"
        }
        if {[dict get $row end_ns] <= [dict get $row start_ns]} {
            error "$at: the window ends at [dict get $row end_ns] ns, not after its start at [dict get $row start_ns] ns"
        }
        if {[dict get $row run] eq ""} {
            error "$at: the run folder is empty"
        }
        dict set byKey $key $row
    }
    set ordered [dict create]
    foreach key $wanted {
        dict set ordered $key [dict get $byKey $key]
    }
    return $ordered
}

# Supply-file arc and edge of a ring arc and edge; empty for the board path
proc ::gopad::check::ring::supply_arc {arc edge} {
    if {$arc eq "board_path"} {
        return {}
    }
    return [::gopad::supplies::arc_of $arc $edge]
}

# Liberty tables of the map's arcs and PAD's capacitance
#
# Returns a dict: cell, tables ({arc edge} -> table in ns and pF) and pad_pf.
# The library must be the cell at the ring's corner.
proc ::gopad::check::ring::liberty {file corner} {
    set library [::gopad::check::read_liberty $file]
    set cell [dict get $library cell]
    if {[dict get $library library] ne "${cell}__$corner"} {
        error "$file is library [dict get $library library], the ring needs ${cell}__$corner"
    }
    set arcs [::gopad::compare::arcs $library]
    set tables [dict create]
    foreach arc {out_pad oe_pad_enable oe_pad_disable} {
        foreach edge {rise fall} {
            set spec [::gopad::map::liberty_table $arc $edge]
            set found [lmap timing $arcs {
                if {[dict get $timing pin] ne "PAD" || [dict get $timing related_pin] ne [dict get $spec related_pin]
                        || [dict get $timing timing_type] ne [dict get $spec timing_type]} continue
                set timing
            }]
            set name "[dict get $spec related_pin] to PAD [dict get $spec timing_type]"
            if {[llength $found] != 1} {
                error "$file has [llength $found] $name arcs, the ring check reads exactly one"
            }
            set timing [lindex $found 0]
            if {![dict exists $timing tables [dict get $spec table]]} {
                error "$file: $name has no [dict get $spec table] table"
            }
            set table [::gopad::compare::table $library [dict get $timing tables [dict get $spec table]] \
                "[dict get $timing where] [dict get $spec table]"]
            if {[dict exists $table scalar]} {
                error "$file: $name [dict get $spec table] is a scalar, a delay table is needed"
            }
            dict set tables [list $arc $edge] $table
        }
    }
    if {![dict exists $library pins PAD capacitance]} {
        error "$file: pin PAD has no capacitance"
    }
    set pad [::gopad::read::number [dict get $library pins PAD capacitance] "$file: PAD capacitance" -positive]
    return [dict create cell $cell tables $tables pad_pf [expr {$pad * [dict get $library cap_pf]}]]
}

# Supply files of every pattern, each checked against the ring's rows
#
# Every pad is an instance of the cell; an arc and edge that switches in the
# pattern (it has a row) carries that row's averages and no static mark, and
# every other one is marked static and carries the pad's one set of static
# averages. Returns pattern -> dict: file, supplies, static (pad ->
# vddio_v, vccd_v, line) and not_compared (the count of static arcs and edges).
proc ::gopad::check::ring::supply_files {folder ring rows cell} {
    variable voltage_tolerance
    set files [dict create]
    set arcs [dict get [::gopad::supplies::cells] $cell]
    foreach pattern [dict get $ring patterns] {
        set file [file join $folder $pattern.supplies]
        set supplies [::gopad::supplies::read $file]

        # The ring's pads and no other instance
        dict for {pad spec} [dict get $ring pads] {
            if {![dict exists $supplies instances $pad]} {
                error "$file has no instance $pad"
            }
            set found [dict get $supplies instances $pad cell]
            if {$found ne $cell} {
                error "$file line [dict get $supplies instances $pad line]: $pad is cell $found, the Liberty's cell is $cell"
            }
        }
        foreach instance [dict keys [dict get $supplies instances]] {
            if {![dict exists $ring pads $instance]} {
                error "$file line [dict get $supplies instances $instance line]: instance $instance is no pad of the ring"
            }
        }

        # Arcs that switch in this pattern
        set switching [dict create]
        dict for {key row} $rows {
            lassign $key p pad arc edge
            if {$p ne $pattern} continue
            set place [supply_arc $arc $edge]
            if {[llength $place]} {
                dict set switching [list $pad {*}$place] $row
            }
        }

        # Each arc and edge of each pad
        set static [dict create]
        set count 0
        dict for {pad spec} [dict get $ring pads] {
            foreach arc $arcs {
                foreach edge [::gopad::supplies::edges $arc] {
                    set v [::gopad::supplies::voltage $supplies $pad $arc $edge]
                    set line [dict get [::gopad::supplies::find_voltage $supplies $pad $arc $edge] line]
                    set at "$file line $line: $pad $arc $edge"
                    if {[dict exists $switching [list $pad $arc $edge]]} {
                        set row [dict get $switching [list $pad $arc $edge]]
                        if {[dict get $v static]} {
                            error "$at is marked static, but it switches in pattern $pattern (ring.tsv line [dict get $row line])"
                        }
                        foreach rail {vddio_v vccd_v} {
                            if {abs([dict get $v $rail] - [dict get $row $rail]) > $voltage_tolerance} {
                                error "$at has $rail [dict get $v $rail], ring.tsv line [dict get $row line] has [dict get $row $rail]"
                            }
                        }
                        continue
                    }
                    if {![dict get $v static]} {
                        error "$at does not switch in pattern $pattern, so it must be marked static"
                    }
                    incr count
                    if {![dict exists $static $pad]} {
                        dict set static $pad [dict create vddio_v [dict get $v vddio_v] vccd_v [dict get $v vccd_v] line $line]
                        continue
                    }
                    set first [dict get $static $pad]
                    foreach rail {vddio_v vccd_v} {
                        if {[dict get $v $rail] != [dict get $first $rail]} {
                            error "$at: static $rail [dict get $v $rail] differs from [dict get $first $rail] of line [dict get $first line], a pad has one set of static averages"
                        }
                    }
                }
            }
        }
        dict set files $pattern [dict create file $file supplies $supplies static $static not_compared $count]
    }
    return $files
}

# PAD load of each pad in each supply file against the board and the Liberty
#
# A pad's external load is its net's board load plus PAD's capacitance of
# every other pad on the net. Returns a list of dicts: pattern, pad, file,
# expected, found, ok.
proc ::gopad::check::ring::loads {ring files pad_pf} {
    variable load_tolerance
    set results {}
    set pads [dict get $ring pads]
    dict for {pattern info} $files {
        dict for {pad spec} $pads {
            set net [dict get $spec net]
            set expected [dict get $pads $net load_pf]
            dict for {other other_spec} $pads {
                if {$other ne $pad && [dict get $other_spec net] eq $net} {
                    set expected [expr {$expected + $pad_pf}]
                }
            }
            set found [dict get [::gopad::supplies::pin [dict get $info supplies] $pad PAD rise] load_pf]
            lappend results [dict create pattern $pattern pad $pad file [dict get $info file] \
                expected $expected found $found ok [expr {abs($found - $expected) <= $load_tolerance}]]
        }
    }
    return $results
}

# Map delay of one output row at the pad's own supplies, load and input transition
#
#   nominal: 0 for the pad's droops, 1 for zero droop on both rails (the static corner)
proc ::gopad::check::ring::predict {ring supplies map tables pad arc edge nominal} {
    lassign [supply_arc $arc $edge] sarc sedge
    lassign [::gopad::map::input_edge $arc $edge] pin pinedge
    set transition [dict get [::gopad::supplies::pin $supplies $pad $pin $pinedge] transition_ns]
    set load [dict get [::gopad::supplies::pin $supplies $pad PAD rise] load_pf]
    if {$nominal} {
        set vddio 0.0
        set vccd 0.0
    } else {
        set v [::gopad::supplies::voltage $supplies $pad $sarc $sedge]
        set vddio [::gopad::map::droop [dict get $ring corner vddio] [dict get $v vddio_v]]
        set vccd [::gopad::map::droop [dict get $ring corner vccd] [dict get $v vccd_v]]
    }
    set values [::gopad::map::lookup $map $vddio $vccd $load]
    set term [::gopad::map::slew_term $values [dict get $tables [list $arc $edge]] $arc $edge $transition $load]
    return [dict create vddio_droop_pct $vddio vccd_droop_pct $vccd load_pf $load transition $transition \
        term_ns $term map_ns [expr {[dict get $values ${arc}_${edge}_delay_ns] + $term}]]
}

# Compare each driving pad's output delays with the ring's
#
# files as supply_files returns them, tables as liberty returns them, limits a
# dict of arc_error_pct and arc_error_ps. Returns a list of dicts: pattern,
# pad, arc, edge, line, vddio_droop_pct, vccd_droop_pct, load_pf, transition,
# term_ns, map_ns, static_ns, ring_ns, error_ps, error_pct, allowed_ps, ratio,
# ok. A row whose slew term leaves the Liberty's index holds pattern, pad, arc,
# edge, line, ok 0 and unpredicted, the reason.
proc ::gopad::check::ring::compare {ring rows files map tables limits} {
    variable classes
    set pct [dict get $limits arc_error_pct]
    set ps [dict get $limits arc_error_ps]
    set results {}
    dict for {key row} $rows {
        lassign $key pattern pad arc edge
        if {$arc ni $classes} continue
        set supplies [dict get $files $pattern supplies]
        set at "$pad $arc $edge in pattern $pattern (ring.tsv line [dict get $row line])"
        # Keep a row whose map edge leaves the Liberty's index as one that could not be predicted, so
        # that every other row is still judged; any other failure stops the check
        if {[catch {
            set here [predict $ring $supplies $map $tables $pad $arc $edge 0]
            set static [predict $ring $supplies $map $tables $pad $arc $edge 1]
        } message]} {
            if {![string match "slew term of pin *: the map's own edge * is outside the Liberty table's index_1 *" $message]} {
                error "$at: $message"
            }
            lappend results [dict create pattern $pattern pad $pad arc $arc edge $edge line [dict get $row line] \
                ok 0 unpredicted $message]
            continue
        }
        set ring_ns [dict get $row delay_ns]
        set error [expr {[dict get $here map_ns] - $ring_ns}]
        set allowed [expr {max($pct / 100.0 * abs($ring_ns), $ps / 1000.0)}]
        lappend results [dict merge $here [dict create pattern $pattern pad $pad arc $arc edge $edge \
            line [dict get $row line] static_ns [dict get $static map_ns] ring_ns $ring_ns \
            error_ps [expr {1000.0 * $error}] error_pct [expr {100.0 * $error / $ring_ns}] \
            allowed_ps [expr {1000.0 * $allowed}] ratio [expr {abs($error) / $allowed}] \
            ok [expr {abs($error) <= $allowed}]]]
    }
    return $results
}

# Result with the greatest share of its bound
proc ::gopad::check::ring::worst {results} {
    return [lindex $results [::gopad::check::greatest [lmap r $results {dict get $r ratio}]]]
}

# One sentence on a result
proc ::gopad::check::ring::sentence {r} {
    return [format "%s, pattern %s, %s %s: map %.5f ns, ring %.5f ns, error %+.2f ps (%+.2f%%), %.2f of the allowed %.2f ps" \
        [dict get $r pad] [dict get $r pattern] [dict get $r arc] [dict get $r edge] [dict get $r map_ns] \
        [dict get $r ring_ns] [dict get $r error_ps] [dict get $r error_pct] [dict get $r ratio] [dict get $r allowed_ps]]
}

# Pearson's coefficient of two sets
#
# A set whose values are all equal has no coefficient; names says what each
# set is, for the message.
proc ::gopad::check::ring::pearson {xs ys names} {
    if {[llength $xs] != [llength $ys]} {
        error "the sets hold [llength $xs] and [llength $ys] values"
    }
    foreach set [list $xs $ys] name $names {
        if {[llength [lsort -unique -real $set]] < 2} {
            error "the $name do not vary ([llength $set] values, all [expr {[llength $set] ? [lindex $set 0] : "absent"}]), so they have no coefficient"
        }
    }
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxy 0.0
    set sxx 0.0
    set syy 0.0
    foreach x $xs y $ys {
        set dx [expr {$x - $mx}]
        set dy [expr {$y - $my}]
        set sxy [expr {$sxy + $dx * $dy}]
        set sxx [expr {$sxx + $dx * $dx}]
        set syy [expr {$syy + $dy * $dy}]
    }
    return [expr {$sxy / sqrt($sxx * $syy)}]
}

# Equation 1 of the map's and of the static predictions against the ring
#
# Returns a dict: map and static, each ok with value, or not ok with the reason in text.
proc ::gopad::check::ring::coefficients {results} {
    set coefficients [dict create]
    set ring [lmap r $results {dict get $r ring_ns}]
    foreach kind {map static} label {"map's predictions" "static predictions"} {
        if {[catch {pearson [lmap r $results {dict get $r ${kind}_ns}] $ring [list $label "ring's delays"]} value]} {
            dict set coefficients $kind [dict create ok 0 text $value]
        } else {
            dict set coefficients $kind [dict create ok 1 value $value]
        }
    }
    return $coefficients
}

# Samples of rails.txt: a list of {time_s vddio_v vccd_v}
proc ::gopad::check::ring::rails_file {file} {
    set samples {}
    set lineno 0
    set previous ""
    foreach line [split [string range [::gopad::read::text $file "rails file"] 0 end-1] \n] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$file line $lineno has [llength $fields] columns, 3 are expected (time in s, VDDIO and VCCD in V)"
        }
        set sample [lmap field $fields name {time VDDIO VCCD} {
            ::gopad::read::number $field "$file line $lineno $name"
        }]
        if {$previous ne "" && [lindex $sample 0] < $previous} {
            error "$file line $lineno: time [lindex $sample 0] s goes back from $previous s"
        }
        set previous [lindex $sample 0]
        lappend samples $sample
    }
    if {[llength $samples] < 2} {
        error "$file holds [llength $samples] sample, a window needs at least two"
    }
    return $samples
}

# Averages of both rails over a window, trapezoid, the ends interpolated: {vddio_v vccd_v}
proc ::gopad::check::ring::window_average {samples start end where} {
    set first [lindex $samples 0 0]
    set last [lindex $samples end 0]
    if {$start < $first || $end > $last} {
        error "$where: the window [format %.6g $start] to [format %.6g $end] s is not inside the samples, [format %.6g $first] to [format %.6g $last] s"
    }
    set sums {0.0 0.0}
    foreach a [lrange $samples 0 end-1] b [lrange $samples 1 end] {
        set ta [lindex $a 0]
        set tb [lindex $b 0]
        set low [expr {max($ta, $start)}]
        set high [expr {min($tb, $end)}]
        if {$high <= $low} continue
        foreach k {1 2} {
            set va [lindex $a $k]
            set vb [lindex $b $k]
            set slope [expr {($vb - $va) / ($tb - $ta)}]
            set v0 [expr {$va + $slope * ($low - $ta)}]
            set v1 [expr {$va + $slope * ($high - $ta)}]
            lset sums $k-1 [expr {[lindex $sums $k-1] + 0.5 * ($v0 + $v1) * ($high - $low)}]
        }
    }
    return [lmap sum $sums {expr {$sum / ($end - $start)}}]
}

# The window average of one row, from the single pattern's rails.txt, against the row's own
#
# Returns a dict: pad, file, line, start_ns, end_ns, and for each rail
# (vddio, vccd) the row's and the file's average, both droops and ok.
proc ::gopad::check::ring::rails {folder ring rows} {
    variable rails_share
    variable rails_floor
    set pad [dict get $ring rails_pad]
    set runs [lsort -unique [lmap {key row} $rows {
        if {[lindex $key 0] ne "single"} continue
        dict get $row run
    }]]
    if {[llength $runs] != 1} {
        error "the single pattern's rows name [llength $runs] run folders ([join $runs {, }]), its rails need one"
    }
    set run [lindex $runs 0]
    set file [file join $folder $run rails.txt]
    set row [dict get $rows [list single $pad out_pad rise]]
    set start [dict get $row start_ns]
    set end [dict get $row end_ns]
    set averages [window_average [rails_file $file] [expr {$start * 1e-9}] [expr {$end * 1e-9}] $file]
    set result [dict create pad $pad file $file line [dict get $row line] start_ns $start end_ns $end ok 1]
    foreach rail {vddio vccd} average $averages {
        set nominal [dict get $ring corner $rail]
        set stated [dict get $row ${rail}_v]
        set droop [expr {$nominal - $stated}]
        set found [expr {$nominal - $average}]
        set allowed [expr {max($rails_share * abs($droop), $rails_floor)}]
        set ok [expr {abs($found - $droop) <= $allowed}]
        dict set result $rail [dict create row_v $stated file_v $average row_droop_mv [expr {1000.0 * $droop}] \
            file_droop_mv [expr {1000.0 * $found}] allowed_mv [expr {1000.0 * $allowed}] ok $ok]
        if {!$ok} {
            dict set result ok 0
        }
    }
    return $result
}

# Deck costs of costs.tsv, every pattern present: a list of dicts pattern, run, wall_s, core_s
proc ::gopad::check::ring::costs {file ring} {
    set rows [::gopad::check::read_tsv $file {pattern run wall_s core_s} -numbers {wall_s core_s} -key {pattern run}]
    foreach row $rows {
        if {[dict get $row pattern] ni [dict get $ring patterns]} {
            error "$file line [dict get $row line]: pattern '[dict get $row pattern]' is no pattern of the ring"
        }
        foreach column {wall_s core_s} {
            if {[dict get $row $column] <= 0} {
                error "$file line [dict get $row line]: $column [dict get $row $column] is not positive"
            }
        }
    }
    foreach pattern [dict get $ring patterns] {
        if {![llength [lsearch -all -exact [lmap row $rows {dict get $row pattern}] $pattern]]} {
            error "$file has no deck of pattern $pattern"
        }
    }
    return $rows
}

# Bin of an error in %: bin 0 is open below the first edge, the last open above
# the last edge, and a value on an edge falls in the bin above it
proc ::gopad::check::ring::bin {value} {
    variable bins
    set index 0
    foreach edge $bins {
        if {$value >= $edge} {
            incr index
        }
    }
    return $index
}

# Bin labels in %
proc ::gopad::check::ring::bin_labels {} {
    variable bins
    set labels [list [format "below %.1f" [lindex $bins 0]]]
    foreach low [lrange $bins 0 end-1] high [lrange $bins 1 end] {
        lappend labels [format "%.1f to %.1f" $low $high]
    }
    lappend labels [format "%.1f and above" [lindex $bins end]]
    return $labels
}

# Counts of the errors in each bin: class -> list of counts
proc ::gopad::check::ring::histogram {results} {
    variable classes
    variable bins
    set counts [dict create]
    foreach class $classes {
        dict set counts $class [lrepeat [expr {[llength $bins] + 1}] 0]
    }
    foreach r $results {
        set class [dict get $r arc]
        set k [bin [dict get $r error_pct]]
        set list [dict get $counts $class]
        lset list $k [expr {[lindex $list $k] + 1}]
        dict set counts $class $list
    }
    return $counts
}

# Quote a string for gnuplot's double quotes
proc ::gopad::check::ring::quote {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\""
}

# Draw the histograms with gnuplot; a missing gnuplot or a missing picture fails
proc ::gopad::check::ring::draw {counts png title} {
    variable classes
    set tallest [tcl::mathfunc::max 1 {*}[concat {*}[dict values $counts]]]
    set top [expr {int(ceil($tallest * 1.25)) + 1}]
    set step [expr {max(1, int(ceil($top / 10.0)))}]
    set lines [list "set terminal png size 1000,600 noenhanced" "set output [quote $png]" \
        "set title [quote $title]" \
        "set style data histograms" "set style histogram clustered gap 1" \
        "set style fill solid 0.8 border -1" "set boxwidth 0.9" \
        "set xtics rotate by 45 right scale 0" "set xlabel 'error, (map - ring) / ring (%)'" \
        "set ylabel 'delays'" "set yrange \[0:$top\]" "set ytics $step" "set grid ytics" \
        "set key top right horizontal" "\$counts << EOD"]
    foreach label [bin_labels] index [lsearch -all [bin_labels] *] {
        lappend lines "[quote $label] [join [lmap class $classes {lindex [dict get $counts $class] $index}] { }]"
    }
    lappend lines "EOD"
    set plots {}
    set column 2
    foreach class $classes {
        lappend plots "\$counts using $column[expr {$column == 2 ? {:xtic(1)} : {}}] title '$class'"
        incr column
    }
    lappend lines "plot [join $plots {, }]"
    file mkdir [file dirname [file normalize $png]]
    file delete $png
    if {[catch {exec gnuplot << "[join $lines \n]\n"} message]} {
        error "gnuplot failed: $message"
    }
    if {![file exists $png]} {
        error "gnuplot wrote no $png"
    }
}

# Percent of nominal
proc ::gopad::check::ring::droop_pct {nominal volts} {
    return [::gopad::check::num [::gopad::map::droop $nominal $volts] 4]
}

# Command line
proc ::gopad::check::ring::main {argv} {
    variable classes
    variable load_tolerance
    variable rails_share
    variable rails_floor
    set opts [::gopad::check::options $argv {ring map liberty grid limits report corners}]
    ::gopad::check::require $opts {ring map liberty grid report}
    set limits [::gopad::check::arc_limits $opts]
    set gridname [dict get $opts grid]
    set ring [description $gridname [expr {[dict exists $opts corners] ? [dict get $opts corners] : ""}]]
    set corner [dict get $ring corner name]

    # Inputs
    set folder [dict get $opts ring]
    puts "ring check: reading $folder for grid $gridname at $corner"
    set rows [rows [file join $folder ring.tsv] $ring]
    set map [::gopad::map::read [dict get $opts map]]
    set library [liberty [dict get $opts liberty] $corner]
    set files [supply_files $folder $ring $rows [dict get $library cell]]
    set costs [costs [file join $folder costs.tsv] $ring]

    # Checks
    set results [compare $ring $rows $files $map [dict get $library tables] $limits]
    set unpredicted [lmap r $results {expr {[dict exists $r unpredicted] ? $r : [continue]}}]
    set results [lmap r $results {expr {[dict exists $r unpredicted] ? [continue] : $r}}]
    set loads [loads $ring $files [dict get $library pad_pf]]
    set window [rails $folder $ring $rows]
    set coefficients [coefficients $results]

    # Report
    set failures {}
    set pct [dict get $limits arc_error_pct]
    set ps [dict get $limits arc_error_ps]
    set pads [dict get $ring pads]
    set lines [list "# Pad ring against the map" "" \
        "The ring of grid $gridname places [dict size $pads] instances of [dict get $library cell] along the VDDIO and VCCD rails at $corner. Each driving pad's output delays in [file join $folder ring.tsv] are predicted from the map [dict get $opts map] at the pad's own averages, PAD load and input transition in the pattern's supply file, with the slew term from [dict get $opts liberty]. A delay passes within [::gopad::check::num $pct]% of the ring's value or [::gopad::check::num $ps] ps, whichever is larger." ""]

    # Pads
    lappend lines "## Pads" "" \
        "The VDDIO rail has [::gopad::check::num [dict get $ring rails vddio segment_ohm]] ohm a segment and a sink of [::gopad::check::num [dict get $ring rails vddio sink_ma]] mA, the VCCD rail [::gopad::check::num [dict get $ring rails vccd segment_ohm]] ohm a segment and a sink of [::gopad::check::num [dict get $ring rails vccd sink_ma]] mA. Position 1 is nearest the supply end. The static droops are the averages of the lines marked static in the supply file of the pattern named, and the external load is the PAD load of the supply files." "" \
        "| pad | position | role | board net | board load (pF) | drive capacitor (pF) | external load (pF) | VDDIO static droop (%) | VCCD static droop (%) | static lines of |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    dict for {pad spec} $pads {
        set load [dict get [::gopad::supplies::pin [dict get $files [lindex [dict get $ring patterns] 0] supplies] $pad PAD rise] load_pf]
        set static {- - -}
        foreach pattern [dict get $ring patterns] {
            if {[dict exists $files $pattern static $pad]} {
                set s [dict get $files $pattern static $pad]
                set static [list [droop_pct [dict get $ring corner vddio] [dict get $s vddio_v]] \
                    [droop_pct [dict get $ring corner vccd] [dict get $s vccd_v]] $pattern]
                break
            }
        }
        set net [dict get $spec net]
        lappend lines [format "| %s | %d | %s | %s | %s | %s | %s | %s | %s | %s |" $pad [dict get $spec position] \
            [dict get $spec role] $net [::gopad::check::num [dict get $pads $net load_pf] 6] \
            [expr {[dict get $spec role] eq "drive" ? [::gopad::check::num [dict get $spec drive_pf] 6] : "-"}] \
            [::gopad::check::num $load 8] {*}$static]
    }
    set load_misses [lmap r $loads {expr {[dict get $r ok] ? [continue] : $r}}]
    lappend lines "" "Every external load must be the board load of the pad's net plus the Liberty's PAD capacitance ([::gopad::check::num [dict get $library pad_pf] 7] pF) of every other pad on that net, within [::gopad::check::num $load_tolerance] pF, in every supply file. [llength $load_misses] of [llength $loads] loads miss."
    foreach r $load_misses {
        lappend lines "" [format "PAD load MISS: %s in %s is %s pF, the board and the Liberty give %s pF." \
            [dict get $r pad] [dict get $r file] [::gopad::check::num [dict get $r found] 10] [::gopad::check::num [dict get $r expected] 10]]
    }

    # Delays
    lappend lines "" "## Delays" "" \
        "The input transition is the supply file's, at OUT for out_pad, OE_N falling for an enable and OE_N rising for a disable; `-` is the map's own edge, for which the slew term is exactly zero. The static value is the map at zero droop on both rails with the same load and the slew term taken there." "" \
        "| pad | pattern | arc | edge | VDDIO droop (%) | VCCD droop (%) | load (pF) | input transition (ns) | slew term (ps) | map (ns) | static (ns) | ring (ns) | error (ps) | error (%) | result |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set misses {}
    foreach r $results {
        if {![dict get $r ok]} {
            lappend misses $r
        }
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %+.2f | %.5f | %.5f | %.5f | %+.2f | %+.2f%% | %s |" \
            [dict get $r pad] [dict get $r pattern] [dict get $r arc] [dict get $r edge] \
            [::gopad::check::num [dict get $r vddio_droop_pct] 4] [::gopad::check::num [dict get $r vccd_droop_pct] 4] \
            [::gopad::check::num [dict get $r load_pf] 8] [dict get $r transition] [expr {1000.0 * [dict get $r term_ns]}] \
            [dict get $r map_ns] [dict get $r static_ns] [dict get $r ring_ns] [dict get $r error_ps] [dict get $r error_pct] \
            [expr {[dict get $r ok] ? "pass" : "MISS"}]]
    }

    # Rows whose slew term left the Liberty's index
    if {[llength $unpredicted]} {
        lappend lines "" "## Not predicted" "" \
            "The slew term of these delays needs the Liberty's table at the map's own input edge at the pad's droop, and that edge lies outside the table's index_1, so the map gives them no value. Each fails the check." ""
        foreach r $unpredicted {
            lappend lines "- NOT PREDICTED: [dict get $r pad], pattern [dict get $r pattern], [dict get $r arc] [dict get $r edge] (ring.tsv line [dict get $r line]): [dict get $r unpredicted]."
        }
        lappend failures "[llength $unpredicted] delays could not be predicted, because their slew term left the Liberty's index"
    }

    # Worst of each class, and every miss
    lappend lines "" "## Worst delay of each arc class" ""
    foreach class $classes {
        set members [lmap r $results {expr {[dict get $r arc] eq $class ? $r : [continue]}}]
        if {![llength $members]} {
            lappend lines "- $class: none compared."
            continue
        }
        lappend lines "- $class: [sentence [worst $members]]."
    }
    if {[llength $misses]} {
        lappend lines "" "## Misses" ""
        foreach r $misses {
            lappend lines "- MISS: [sentence $r]."
        }
    }

    # Correlation
    lappend lines "" "## Correlation" "" \
        "Pearson's coefficient, Equation 1 of Full-Circuit SPICE Simulation Based Validation of Dynamic Delay Estimation (Section IV), over the [llength $results] compared delays, each prediction against the ring's delay. It is reported and has no bound." "" \
        "| pair | coefficient |" "|---|---|"
    foreach kind {map static} label {"map at each pad's averages against the ring" "map at zero droop (static) against the ring"} {
        set c [dict get $coefficients $kind]
        if {[dict get $c ok]} {
            lappend lines [format "| %s | %.4f |" $label [dict get $c value]]
        } else {
            lappend lines "| $label | none: [dict get $c text] |"
            lappend failures "the coefficient of the $label has no value: [dict get $c text]"
        }
    }

    # Histogram
    set png "[file rootname [dict get $opts report]]_errors.png"
    set counts [histogram $results]
    lappend lines "" "## Error histogram" "" \
        "The error of each compared delay, (map - ring) / ring, per arc class. Each bin is 0.5% wide, and a value exactly on a bin edge is counted in the bin above it." "" \
        "| error (%) | [join $classes { | }] |" "|---[string repeat {|---} [llength $classes]]|"
    foreach label [bin_labels] index [lsearch -all [bin_labels] *] {
        lappend lines "| $label | [join [lmap class $classes {lindex [dict get $counts $class] $index}] { | }] |"
    }
    lappend lines "| all | [join [lmap class $classes {tcl::mathop::+ {*}[dict get $counts $class]}] { | }] |" "" \
        "!\[Ring delay error per arc class\]([file tail $png])"

    # Not compared
    set inputs [lmap {key row} $rows {expr {[lindex $key 2] in $classes ? [continue] : $key}}]
    lappend lines "" "## Not compared" "" \
        "An arc that does not switch in a pattern carries the pad's static averages in that pattern's supply file, marked static, and is not compared." "" \
        "| pattern | static voltage lines |" "|---|---|"
    dict for {pattern info} $files {
        lappend lines "| $pattern | [dict get $info not_compared] |"
    }
    lappend lines "" "The receiving pads' [llength $inputs] rows of pad_in, pad_in_h and board_path are read and checked for order and sign, and not compared: this check reads no input map."

    # Window average
    set w $window
    lappend lines "" "## Window average" "" \
        [format "The rails of %s in %s, integrated by the trapezoid rule over the window of its out_pad rise row of the single pattern (ring.tsv line %d, %.6g to %.6g ns), against that row's averages. The droops must agree within %s%% of the row's droop or %s mV, whichever is larger." \
            [dict get $w pad] [dict get $w file] [dict get $w line] [dict get $w start_ns] [dict get $w end_ns] \
            [::gopad::check::num [expr {100 * $rails_share}]] [::gopad::check::num [expr {1000 * $rails_floor}]]] "" \
        "| rail | row (V) | rails.txt (V) | row droop (mV) | rails.txt droop (mV) | allowed (mV) | result |" "|---|---|---|---|---|---|---|"
    foreach rail {vddio vccd} {
        set r [dict get $w $rail]
        lappend lines [format "| %s | %.6f | %.6f | %.3f | %.3f | %.3f | %s |" [string toupper $rail] [dict get $r row_v] [dict get $r file_v] \
            [dict get $r row_droop_mv] [dict get $r file_droop_mv] [dict get $r allowed_mv] [expr {[dict get $r ok] ? "pass" : "MISS"}]]
        if {![dict get $r ok]} {
            lappend failures [format "the %s droop of %s's window is %.3f mV in ring.tsv and %.3f mV in rails.txt" \
                [string toupper $rail] [dict get $w pad] [dict get $r row_droop_mv] [dict get $r file_droop_mv]]
        }
    }

    # Cost
    lappend lines "" "## Cost of the ring" "" "| pattern | run | wall (s) | core (s) |" "|---|---|---|---|"
    foreach row $costs {
        lappend lines [format "| %s | %s | %.1f | %.1f |" [dict get $row pattern] [dict get $row run] [dict get $row wall_s] [dict get $row core_s]]
    }
    lappend lines [format "| all | | %.1f | %.1f |" [tcl::mathop::+ {*}[lmap row $costs {dict get $row wall_s}]] \
        [tcl::mathop::+ {*}[lmap row $costs {dict get $row core_s}]]]

    # Result
    if {[llength $load_misses]} {
        lappend failures "[llength $load_misses] PAD loads do not come from the board and the Liberty"
    }
    lappend lines "" "[llength $misses] of [llength $results] delays miss."
    foreach failure $failures {
        lappend lines "" "FAIL: $failure."
    }
    set failed [expr {[llength $misses] || [llength $failures]}]
    lappend lines "" "Result: [expr {$failed ? "FAIL" : "pass"}]"

    # Draw first, so that a missing gnuplot leaves no report
    draw $counts $png "Ring delay error of the map per arc class, grid $gridname, $corner"
    set text "[join $lines \n]\n"
    ::gopad::check::write_file [dict get $opts report] $text
    puts -nonewline $text
    return [expr {$failed ? 1 : 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::gopad::check::command ::gopad::check::ring::main $::argv]
}
