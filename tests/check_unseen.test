# Unseen point check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib check unseen.tcl]

set cases [file join $root tests cases unseen]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_unseen_[pid]]
set map [::gopad::map::read [file join $cases gpiov2.map]]
set limits {arc_error_pct 5.0 arc_error_ps 2.0}
set grid_options [list --grid small --corners [file join $cases corners.tcl]]

# The map with every value times factor
proc scaled {map factor} {
    dict for {index values} [dict get $map values] {
        dict set map values $index [lmap v $values {expr {$v * $factor}}]
    }
    return $map
}

# Direct rows of one point, each value the map's own
#
# changes maps "arc edge kind" to a command prefix that is given the map's
# value and returns the direct one.
proc rows_at {map name place {changes {}}} {
    set values [::gopad::map::lookup $map {*}$place]
    set rows {}
    foreach arc {out_pad oe_pad_enable oe_pad_disable} {
        foreach edge {rise fall} {
            set row [dict create line [expr {[llength $rows] + 2}] point $name \
                vddio_droop_pct [lindex $place 0] vccd_droop_pct [lindex $place 1] load_pf [lindex $place 2] \
                arc $arc edge $edge transition_ns 0 run unseen_$name]
            foreach kind {delay_ns transition_ns} {
                if {$arc eq "oe_pad_disable" && $kind eq "transition_ns"} continue
                set value [dict get $values ${arc}_${edge}_$kind]
                if {[dict exists $changes "$arc $edge $kind"]} {
                    set value [{*}[dict get $changes "$arc $edge $kind"] $value]
                }
                dict set row $kind $value
            }
            lappend rows $row
        }
    }
    return $rows
}

# Direct value with a relative error of the map against it, in percent
proc relative {pct value} {
    expr {$value / (1.0 + $pct / 100.0)}
}

# Direct value with an error of the map against it, in ps
proc absolute {ps value} {
    expr {$value - $ps / 1000.0}
}

# ok of each result of one kind
proc oks {results kind} {
    lmap r $results {
        if {[dict get $r kind] ne $kind} continue
        dict get $r ok
    }
}

# Write rows as a direct table in the scratch folder
proc write_rows {name rows} {
    file mkdir $::scratch
    set file [file join $::scratch $name]
    set f [open $file w]
    puts $f [join $::gopad::check::unseen::columns \t]
    foreach row $rows {
        puts $f [join [lmap column $::gopad::check::unseen::columns {dict get $row $column}] \t]
    }
    close $f
    return $file
}

# Run main in this interpreter: {status last-line}
proc run_main {args} {
    set report [file join $::scratch report.md]
    set status [::gopad::check::unseen::main [list {*}$args {*}$::grid_options --report $report]]
    set f [open $report r]
    set text [read $f]
    close $f
    return [list $status [lindex [split [string trim $text] \n] end]]
}

set u1 {-4 3 8}

puts "unseen: bounds"

test unseen-1.1 {delays: 5.01% fails and 4.99% passes, in both signs} -body {
    set rows [rows_at $map u1 $u1 {
        {out_pad rise delay_ns} {relative 5.01}
        {out_pad fall delay_ns} {relative -5.01}
        {oe_pad_enable rise delay_ns} {relative 4.99}
        {oe_pad_enable fall delay_ns} {relative -4.99}
    }]
    oks [::gopad::check::unseen::compare $map $rows $limits] delay_ns
} -result {0 0 1 1 1 1}

test unseen-1.2 {transitions: 5.01% fails and 4.99% passes, in both signs} -body {
    set rows [rows_at $map u1 $u1 {
        {out_pad rise transition_ns} {relative 4.99}
        {out_pad fall transition_ns} {relative -5.01}
        {oe_pad_enable rise transition_ns} {relative -4.99}
        {oe_pad_enable fall transition_ns} {relative 5.01}
    }]
    oks [::gopad::check::unseen::compare $map $rows $limits] transition_ns
} -result {1 0 1 0}

test unseen-1.3 {values of a few tens of ps: 2.01 ps fails and 1.99 ps passes, in both signs} -body {
    # The map at a hundredth of its size gives 13 to 30 ps, where 5% is below 2 ps
    set small [scaled $map 0.01]
    set rows [rows_at $small u1 $u1 {
        {out_pad rise delay_ns} {absolute 2.01}
        {out_pad fall delay_ns} {absolute -2.01}
        {oe_pad_enable rise delay_ns} {absolute 1.99}
        {oe_pad_enable fall delay_ns} {absolute -1.99}
        {out_pad rise transition_ns} {absolute -1.99}
        {out_pad fall transition_ns} {absolute 2.01}
    }]
    set results [::gopad::check::unseen::compare $small $rows $limits]
    list [oks $results delay_ns] [oks $results transition_ns] \
        [lsort -unique [lmap r $results {dict get $r allowed_ps}]]
} -result {{0 0 1 1 1 1} {1 0 1 1} 2.0}

test unseen-1.4 {a result carries its point, error and share of the bound} -body {
    set rows [rows_at $map u1 $u1 {{out_pad rise delay_ns} {relative 2.5}}]
    set r [lindex [::gopad::check::unseen::compare $map $rows $limits] 0]
    list [dict get $r point] [dict get $r vddio_droop_pct] [dict get $r vccd_droop_pct] [dict get $r load_pf] \
        [dict get $r arc] [dict get $r edge] [dict get $r kind] [format %.6f [dict get $r error_pct]] \
        [format %.6f [dict get $r ratio]] \
        [format %.6f [expr {[dict get $r error_ps] - 1000.0 * ([dict get $r map] - [dict get $r direct])}]]
} -result {u1 -4.0 3.0 8.0 out_pad rise delay_ns 2.500000 0.500000 0.000000}

puts "unseen: worst"

test unseen-2.1 {the larger error is the worst in either order of the rows} -body {
    set rows [rows_at $map u1 $u1 {
        {out_pad rise delay_ns} {relative 3.0}
        {out_pad fall delay_ns} {relative -4.0}
    }]
    set first [::gopad::check::unseen::worst [::gopad::check::unseen::compare $map $rows $limits]]
    set swapped [list [lindex $rows 1] [lindex $rows 0] {*}[lrange $rows 2 end]]
    set second [::gopad::check::unseen::worst [::gopad::check::unseen::compare $map $swapped $limits]]
    list [dict get $first edge] [dict get $second edge]
} -result {fall fall}

test unseen-2.2 {worst picks the greatest ratio in both orders and keeps the first of a tie} -body {
    set a [dict create point a ratio 0.2]
    set b [dict create point b ratio 0.7]
    set c [dict create point c ratio 0.7]
    list [dict get [::gopad::check::unseen::worst [list $a $b]] point] \
        [dict get [::gopad::check::unseen::worst [list $b $a]] point] \
        [dict get [::gopad::check::unseen::worst [list $a $b $c]] point] \
        [dict get [::gopad::check::unseen::worst [list $a $c $b]] point]
} -result {b b b c}

test unseen-2.3 {worst of no results fails} -body {
    ::gopad::check::unseen::worst {}
} -returnCodes error -result {greatest of no values}

puts "unseen: garbled input"

# Run main on a case file of the direct table, expecting an error
proc garbled {name} {
    set code [catch {run_main --map [file join $::cases gpiov2.map] --direct [file join $::cases $name]} message]
    return [list $code [string map [list "$::cases/" ""] $message]]
}

test unseen-3.1 {a missing map file} -body {
    set code [catch {run_main --map [file join $cases nokit.map] --direct [file join $cases direct_pass.tsv]} message]
    list $code [string map [list "$cases/" ""] $message]
} -result {1 {map file nokit.map does not exist}}

test unseen-3.2 {a missing direct file} -body {
    garbled nokit.tsv
} -result {1 {result table nokit.tsv does not exist}}

test unseen-3.3 {a missing column} -body {
    garbled no_column.tsv
} -result {1 {no_column.tsv has no column 'transition_ns' (header: point vddio_droop_pct vccd_droop_pct load_pf arc edge delay_ns run)}}

test unseen-3.4 {a value that is not a number} -body {
    garbled non_number.tsv
} -result {1 {non_number.tsv: line 4 column delay_ns: 'fast' is not a plain decimal number}}

test unseen-3.5 {a repeated point, arc and edge} -body {
    garbled repeated.tsv
} -result {1 {repeated.tsv: line 9 repeats point u2 out_pad rise of line 8}}

test unseen-3.6 {a point outside the map} -body {
    garbled outside.tsv
} -result {1 {outside.tsv: point u2 (line 8): load_pf value 31.0 is outside the table's range 5.0 to 30.0 (asked for vddio_droop_pct=6.0 vccd_droop_pct=-7.0 load_pf=31.0 in gpiov2.map)}}

test unseen-3.7 {a point on a grid value} -body {
    garbled on_grid.tsv
} -result {1 {on_grid.tsv: point u2 (line 8) sits on the map's vccd_droop_pct value 0.0, so it is not unseen}}

test unseen-3.8 {rows left out at every point, which would leave two map columns unchecked} -body {
    garbled unchecked.tsv
} -result {1 {unchecked.tsv: point u1 (line 2) has no oe_pad_enable fall row}}

test unseen-3.9 {a disable row with a transition} -body {
    garbled disable_transition.tsv
} -result {1 {disable_transition.tsv: line 6: the oe_pad_disable rise transition of point u1 is 0.05, a disable has a transition of exactly 0}}

test unseen-3.10 {one point with two sets of supplies} -body {
    garbled mixed_supplies.tsv
} -result {1 {mixed_supplies.tsv: line 3: point u1 has vccd_droop_pct 3.5, line 2 gives it 3.0}}

test unseen-3.11 {two names for one point} -body {
    garbled same_point.tsv
} -result {1 {same_point.tsv: line 8: point u2 is the same point as u1 of line 2}}

test unseen-3.12 {an unknown arc} -body {
    garbled bad_arc.tsv
} -result {1 {bad_arc.tsv: line 5: arc 'oe_pad' is not one of out_pad, oe_pad_enable, oe_pad_disable}}

test unseen-3.13 {a header and no points} -body {
    garbled header_only.tsv
} -result {1 {header_only.tsv holds a header and no rows}}

test unseen-3.14 {a map without a column that a row needs} -body {
    set short $map
    set k [lsearch -exact [dict get $map columns] out_pad_fall_transition_ns]
    dict set short columns [lreplace [dict get $map columns] $k $k]
    dict for {index values} [dict get $map values] {
        dict set short values $index [lreplace $values $k $k]
    }
    ::gopad::check::unseen::compare $short [rows_at $map u1 $u1] $limits
} -returnCodes error -match glob -result {line 3: the map */gpiov2.map has no column out_pad_fall_transition_ns}

test unseen-3.15 {a map with a disable transition, which no row checks} -body {
    set wide $map
    dict lappend wide columns oe_pad_disable_rise_transition_ns
    dict for {index values} [dict get $map values] {
        dict set wide values $index [linsert $values end 0.0]
    }
    ::gopad::check::unseen::compare $wide [rows_at $map u1 $u1] $limits
} -returnCodes error -match glob -result {no direct row checks the map's column(s) oe_pad_disable_rise_transition_ns of *}

test unseen-3.16 {a direct delay that is not positive} -body {
    ::gopad::check::unseen::compare $map [rows_at $map u1 $u1 {{out_pad rise delay_ns} {absolute 1e9}}] $limits
} -returnCodes error -match glob -result {line 2: delay_ns -* of point u1 is not positive}

test unseen-3.17 {a missing limits file} -body {
    set code [catch {run_main --map [file join $cases gpiov2.map] --direct [file join $cases direct_pass.tsv] \
        --limits [file join $cases nokit.toml]} message]
    list $code [string map [list "$cases/" ""] $message]
} -result {1 {limits file nokit.toml does not exist}}

puts "unseen: report"

test unseen-4.1 {a table that passes, with a 4% value above the interpolation share} -body {
    set report [file join $scratch report.md]
    set code [::gopad::check::unseen::main [list --map [file join $cases gpiov2.map] \
        --direct [file join $cases direct_pass.tsv] --report $report {*}$grid_options]]
    set f [open $report r]
    set text [read $f]
    close $f
    list $code [regexp -inline -line {^The largest error is .*$} $text] [regexp -inline -line {^Worst .*$} $text] \
        [regexp -inline -line {^\d+ of \d+ values miss\.$} $text] [lindex [split [string trim $text] \n] end]
} -cleanup {
    file delete -force $scratch
} -result {0 {{The largest error is 4.00%, above the 3% share of the bound that interpolation may take. This share is reported only and does not change the result.}} {{Worst value: point u2, out_pad rise delay_ns, error +144.39 ps (+4.00%), 0.80 of the allowed 180.49 ps.}} {{0 of 20 values miss.}} {Result: pass}}

test unseen-4.2 {worst delay and worst transition, each with its point, and a share within 3%} -body {
    set file [write_rows within.tsv [concat [rows_at $map u1 $u1 {{oe_pad_enable fall transition_ns} {relative -2.9}}] \
        [rows_at $map u2 {6 -7 20} {{oe_pad_disable rise delay_ns} {relative 1.5}}]]]
    set report [file join $scratch report.md]
    set code [::gopad::check::unseen::main [list --map [file join $cases gpiov2.map] --direct $file --report $report {*}$grid_options]]
    set f [open $report r]
    set text [read $f]
    close $f
    list $code [regexp -all -inline -line {^Worst \w+: point \w+, \w+ \w+ \w+} $text] \
        [regexp -inline -line {^The largest error is [0-9.]+%, \w+} $text]
} -cleanup {
    file delete -force $scratch
} -result {0 {{Worst value: point u1, oe_pad_enable fall transition_ns} {Worst delay: point u2, oe_pad_disable rise delay_ns} {Worst transition: point u1, oe_pad_enable fall transition_ns}} {{The largest error is 2.90%, within}}}

puts "unseen: command line"

# Run the check as a command: {exit-status last-line-of-report}
proc command {direct args} {
    set report [file join $::scratch unseen_tt.md]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root lib check unseen.tcl] \
            --map [file join $::cases gpiov2.map] --direct [file join $::cases $direct] --report $report \
            {*}$::grid_options {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set last ""
    if {[file exists $report]} {
        set f [open $report r]
        set last [lindex [split [string trim [read $f]] \n] end]
        close $f
    }
    file delete -force $::scratch
    return [list $status $last]
}

test unseen-5.1 {the case table passes under the specification's limits} -body {
    command direct_pass.tsv
} -result {0 {Result: pass}}

test unseen-5.2 {a 6% value misses} -body {
    command direct_miss.tsv
} -result {1 {Result: FAIL}}

test unseen-5.3 {a tighter limits file turns the 4% value into a miss} -body {
    file mkdir $scratch
    set f [open [file join $scratch tight.toml] w]
    puts $f "\[limits\]\narc_error_pct = 3.9\narc_error_ps = 2"
    close $f
    command direct_pass.tsv --limits [file join $scratch tight.toml]
} -result {1 {Result: FAIL}}

test unseen-5.4 {a garbled table exits 2 and writes no report} -body {
    command repeated.tsv
} -result {2 {}}

test unseen-3.18 {a point without one of its rows, while another point has it} -body {
    set rows [concat [rows_at $map u1 $u1] [lrange [rows_at $map u2 {6 -7 20}] 0 end-1]]
    set n 2
    set rows [lmap row $rows {dict set row line [incr n]}]
    ::gopad::check::unseen::compare $map $rows $limits
} -returnCodes error -result {point u2 (line 9) has no oe_pad_disable fall row}

puts "unseen: the limits, read strictly"

test unseen-7.1 {a limit of Inf, 0x64, 0 or a padded number fails, never a bound of inf% or 100%} -body {
    file mkdir $scratch
    set i 0
    set result [lmap {key value} {arc_error_pct Inf arc_error_pct 0x64 arc_error_ps 0 arc_error_pct {" 5"}} {
        set file [file join $scratch limits[incr i].toml]
        set f [open $file w]
        puts $f "\[limits\]"
        foreach {k v} {arc_error_pct 5 arc_error_ps 2} {
            if {$k eq $key} {
                set v $value
            }
            puts $f "$k = $v"
        }
        close $f
        set code [catch {run_main --map [file join $cases gpiov2.map] --direct [file join $cases direct_pass.tsv] \
            --limits $file} message]
        list $code [string map [list "$scratch/" ""] $message]
    }]
    file delete -force $scratch
    set result
} -result {{1 {limits file limits1.toml line 2: arc_error_pct: 'Inf' is not a plain decimal number}} {1 {limits file limits2.toml line 2: arc_error_pct: '0x64' is not a plain decimal number}} {1 {limits file limits3.toml line 3: arc_error_ps: '0' must be greater than zero}} {1 {limits file limits4.toml line 2: arc_error_pct: '" 5"' is not a plain decimal number}}}

puts "unseen: the map and the points of the grid"

test unseen-8.1 {the grid's points: its unseen points, or the middle load at nominal supply} -body {
    set ci [::gopad::check::grid ci]
    list [::gopad::check::unseen::grid_points $ci unseen] [::gopad::check::unseen::grid_points $ci delay_bench]
} -result {{u1 {6.5 4.0 15.0} u2 {-6.0 7.5 8.0} u3 {3.0 -7.0 22.0} u4 {-3.5 -2.5 9.5}} {delay_bench {0.0 0.0 12.0}}}

test unseen-8.2 {a map cut after 18 points, at the boundary of a VDDIO plane, fails on its axes} -body {
    file mkdir $scratch
    set lines [split [::tcltest::viewFile [file join $cases gpiov2.map]] \n]
    set f [open [file join $scratch cut.map] w]
    puts $f [join [lrange $lines 0 18] \n]
    close $f
    set code [catch {run_main --map [file join $scratch cut.map] --direct [file join $cases direct_pass.tsv]} message]
    file delete -force $scratch
    list $code [string map [list "$scratch/" ""] $message]
} -result {1 {the map cut.map has vddio_droop_pct -10, 0, and grid small's map has -10, 0, 10}}

test unseen-8.3 {the same cut map read alone is a valid smaller grid, which is why the check needs the grid} -body {
    set lines [split [::tcltest::viewFile [file join $cases gpiov2.map]] \n]
    set cut [::gopad::map::parse "[join [lrange $lines 0 18] \n]\n" cut.map]
    lmap axis $::gopad::map::axes {llength [dict get $cut axis $axis]}
} -result {2 3 3}

test unseen-8.4 {a grid point without its rows fails} -body {
    set file [write_rows u1.tsv [rows_at $map u1 $u1]]
    set code [catch {run_main --map [file join $cases gpiov2.map] --direct $file} message]
    file delete -force $scratch
    list $code [string map [list "$scratch/" ""] $message]
} -result {1 {u1.tsv: grid small's point u2 (vddio_droop_pct 6, vccd_droop_pct -7, load_pf 20) has no row}}

test unseen-8.5 {a point that the grid does not hold, or holds elsewhere, fails} -body {
    set extra [write_rows extra.tsv [concat [rows_at $map u1 $u1] [rows_at $map u2 {6 -7 20}] [rows_at $map u3 {3 4 25}]]]
    set moved [write_rows moved.tsv [concat [rows_at $map u1 {-4 3 8.5}] [rows_at $map u2 {6 -7 20}]]]
    set result [lmap file [list $extra $moved] {
        catch {run_main --map [file join $cases gpiov2.map] --direct $file} message
        string map [list "$scratch/" ""] $message
    }]
    file delete -force $scratch
    set result
} -result {{extra.tsv: line 14: point u3 is no point of grid small (its points: u1, u2)} {moved.tsv: line 2: point u1 has load_pf 8.5, grid small places it at 8}}

test unseen-8.6 {the delay bench's point must be the grid's middle load at nominal supply} -body {
    set file [write_rows bench.tsv [rows_at $map delay_bench {0 0 5}]]
    set code [catch {run_main --map [file join $cases gpiov2.map] --direct $file --against delay_bench} message]
    file delete -force $scratch
    list $code [string map [list "$scratch/" ""] $message]
} -result {1 {bench.tsv: line 2: point delay_bench has load_pf 5, grid small places it at 12}}

test unseen-8.7 {no grid or an unknown grid fails} -body {
    set a [catch {::gopad::check::unseen::main [list --map [file join $cases gpiov2.map] --direct [file join $cases direct_pass.tsv] \
        --report [file join $scratch r.md]]} m1]
    set b [catch {::gopad::check::unseen::main [list --map [file join $cases gpiov2.map] --direct [file join $cases direct_pass.tsv] \
        --report [file join $scratch r.md] --grid nokit]} m2]
    list $a $m1 $b $m2
} -result {1 {missing option(s): --grid} 1 {unknown grid 'nokit' (corners.tcl has ci, full)}}

puts "unseen: the delay bench at a grid point"

set grid_point {0 0 12}
set bench_limits {arc_error_pct 0.5 arc_error_ps 0}

test unseen-6.1 {on the grid: 0.51% fails and 0.49% passes, in both signs} -body {
    set rows [rows_at $map delay_bench $grid_point {
        {out_pad rise delay_ns} {relative 0.51}
        {out_pad fall delay_ns} {relative -0.51}
        {oe_pad_enable rise delay_ns} {relative 0.49}
        {oe_pad_enable fall delay_ns} {relative -0.49}
    }]
    oks [::gopad::check::unseen::compare $map $rows $bench_limits demand] delay_ns
} -result {0 0 1 1 1 1}

test unseen-6.2 {a delay-bench point off the grid is an error} -body {
    ::gopad::check::unseen::compare $map [rows_at $map delay_bench {0 0 13}] $bench_limits demand
} -returnCodes error -result {point delay_bench (line 2) has load_pf 13, which is no value of the map's grid}

test unseen-6.3 {the command takes the delay bench's own bound and refuses an unknown comparison} -body {
    set file [write_rows bench.tsv [rows_at $map delay_bench $grid_point {{out_pad rise delay_ns} {relative 0.6}}]]
    set a [run_main --map [file join $cases gpiov2.map] --direct $file --against delay_bench]
    set b [list [catch {run_main --map [file join $cases gpiov2.map] --direct $file --against nokit} message] $message]
    file delete -force $scratch
    list $a $b
} -result {{1 {Result: FAIL}} {1 {--against must be unseen or delay_bench, not 'nokit'}}} -match glob -output *

puts "unseen: the committed map sample"

test unseen-9.1 {the map sample and its unseen rows pass on grid ci, the pin-transition columns named as not compared} -body {
    set report [file join $scratch sample.md]
    set status [::gopad::check::unseen::main [list --map [file join $root map sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map] \
        --direct [file join $root map sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.unseen.tsv] --grid ci --report $report]]
    set f [open $report]
    set text [read $f]
    close $f
    list $status [regexp -inline -line {^The map's 6 columns of buf_4's own edge at the input pin .* are not compared.*$} $text] \
        [lindex [split [string trim $text] \n] end]
} -cleanup {
    file delete -force $scratch
} -match glob -result {0 {{The map's 6 columns of buf_4's own edge at the input pin (out_pad_rise_pin_transition_ns, * are not compared, because the direct rows carry no pin transition.}} {Result: pass}} -output *

cleanupTests
