# Time step check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib check timestep.tcl]

# One row of either table
proc row {arc edge delay {transition 1.0} {load 12} {drive 1}} {
    dict create line 2 arc $arc edge $edge drive $drive load_pf $load delay_ns $delay transition_ns $transition
}

puts "timestep: compare"

test timestep-1.1 {an error just past 1% fails, just under passes, in both directions} -body {
    set coarse [list [row out_pad rise 1.0101] [row out_pad fall 0.9899] [row oe_pad_enable rise 1.0099] [row oe_pad_enable fall 0.9901]]
    set fine [list [row out_pad rise 1.0] [row out_pad fall 1.0] [row oe_pad_enable rise 1.0] [row oe_pad_enable fall 1.0]]
    lmap r [::gopad::check::timestep::compare $coarse $fine] {
        if {[dict get $r kind] ne "delay_ns"} continue
        dict get $r ok
    }
} -result {0 0 1 1}

test timestep-1.2 {a disable's zero transition is not compared} -body {
    llength [::gopad::check::timestep::compare [list [row oe_pad_disable rise 1.5 0]] [list [row oe_pad_disable rise 1.5 0]]]
} -result 1

test timestep-1.3 {a point the characterisation lacks is an error} -body {
    ::gopad::check::timestep::compare [list [row out_pad rise 1.0 1.0 5]] [list [row out_pad rise 1.0]]
} -returnCodes error -match glob -result {0 characterisation rows for out_pad rise drive 1, load_pf 12, not one}

test timestep-1.4 {a value that is not a number is an error} -body {
    ::gopad::check::timestep::compare [list [row out_pad rise fast]] [list [row out_pad rise 1.0]]
} -returnCodes error -result {line 2 column delay_ns: 'fast' is not a plain decimal number}

test timestep-1.5 {NaN, Inf, hexadecimal, a padded number, a zero delay and a disable transition fail} -body {
    lmap coarse [list [row out_pad rise NaN] [row out_pad rise 1.0 Inf] [row out_pad rise 1.0 1.0 0x10] \
            [row out_pad rise " 1.0"] [row out_pad rise 0] [row oe_pad_disable rise 1.0 0.1]] {
        catch {::gopad::check::timestep::compare [list $coarse] [list [row [dict get $coarse arc] rise 1.0]]} message
        set message
    }
} -result {{line 2 column delay_ns: 'NaN' is not a plain decimal number} {line 2 column transition_ns: 'Inf' is not a plain decimal number} {line 2 column load_pf: '0x10' is not a plain decimal number} {line 2 column delay_ns: ' 1.0' is not a plain decimal number} {line 2 column delay_ns: '0' must be greater than zero} {line 2: the oe_pad_disable rise transition is 0.1, a disable has a transition of exactly 0}}

test timestep-1.5.1 {an input slew that is no number fails, though it is not compared} -body {
    ::gopad::check::timestep::compare [list [dict replace [row out_pad rise 1.0] slew_ns NaN]] [list [row out_pad rise 1.0]]
} -returnCodes error -result {line 2 column slew_ns: 'NaN' is not a plain decimal number}

test timestep-1.6 {a point from the characterisation run itself is no second simulation} -body {
    set a [dict replace [row out_pad rise 1.0] run runs/delay_12pF]
    ::gopad::check::timestep::compare [list $a] [list $a]
} -returnCodes error -result {line 2: the point comes from run runs/delay_12pF, the characterisation row's own run, so it is no second simulation}

puts "timestep: merged against unmerged"

test timestep-2.1 {the merge bound: just past 0.5% fails and just under passes, in both directions} -body {
    set merged [list [row out_pad rise 1.00501] [row out_pad fall 0.99499] [row oe_pad_enable rise 1.00499] [row oe_pad_enable fall 0.99501]]
    set unmerged [list [row out_pad rise 1.0] [row out_pad fall 1.0] [row oe_pad_enable rise 1.0] [row oe_pad_enable fall 1.0]]
    lmap r [::gopad::check::timestep::compare $merged $unmerged 0.5] {
        if {[dict get $r kind] ne "delay_ns"} continue
        dict get $r ok
    }
} -result {0 0 1 1}

set ci [::gopad::check::grid ci]
set gpiov2 [::gopad::check::pad gpiov2]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_timestep_[pid]]
file mkdir $scratch

# Write rows of the delay form as a table; cut leaves the last newline off
proc write_delay {name rows {cut 0}} {
    set lines [list "arc\tedge\tdrive\tload_pf\tdelay_ns\ttransition_ns\trun"]
    foreach r $rows {
        lappend lines [join [list [dict get $r arc] [dict get $r edge] [dict get $r drive] [dict get $r load_pf] \
            [dict get $r delay_ns] [dict get $r transition_ns] [dict get $r run]] \t]
    }
    set f [open [file join $::scratch $name] w]
    puts -nonewline $f "[join $lines \n][expr {$cut ? "" : "\n"}]"
    close $f
    return [file join $::scratch $name]
}

# Rows of every wanted key of one table: delay 1 ns (times factor at the one point), transition 1 ns
proc table_rows {part run {factor 1.0}} {
    set want [::gopad::check::timestep::wanted delay $::ci $::gpiov2]
    set rows {}
    foreach key [dict get $want $part] {
        lassign $key arc edge drive load
        set delay [expr {$drive == 1 && $load == 12 ? $factor : 1.0}]
        lappend rows [dict create arc $arc edge $edge drive $drive load_pf [format %g $load] \
            delay_ns $delay transition_ns [expr {$arc eq "oe_pad_disable" ? 0 : 1.0}] run $run]
    }
    return $rows
}

# Run the command on two tables: {exit-code result-line-or-message bound}
proc run_main {against delay point args} {
    set options [list --delay $delay --timestep $point --report [file join $::scratch report.md] {*}$args]
    if {$against ne ""} {
        lappend options --against $against
    }
    file delete [file join $::scratch report.md]
    if {[catch {::gopad::check::timestep::main $options} code]} {
        return [list error [string map [list "$::scratch/" ""] $code]]
    }
    set f [open [file join $::scratch report.md] r]
    set text [read $f]
    close $f
    return [list $code [regexp -inline -line {^Result: .*$} $text] [regexp -inline {the bound is [0-9.]+%} $text]]
}

test timestep-2.2 {0.7% passes the time step check and fails the merge check} -body {
    set delay [write_delay delay.tsv [table_rows coarse runs/delay_12pF 1.007]]
    set point [write_delay point.tsv [table_rows fine runs/timestep_10ps]]
    list [run_main timestep $delay $point --grid ci --pad gpiov2] [run_main unmerged $delay $point --grid ci --pad gpiov2]
} -result {{0 {{Result: pass}} {{the bound is 1.0%}}} {1 {{Result: FAIL}} {{the bound is 0.5%}}}}

puts "timestep: every row of the grid and of the one point"

test timestep-4.1 {the one point holds the six output edges of gpiov2 at the second drive and load} -body {
    dict get [::gopad::check::timestep::wanted delay $ci $gpiov2] fine
} -result {{out_pad rise 1 12.0} {out_pad fall 1 12.0} {oe_pad_enable rise 1 12.0} {oe_pad_enable fall 1 12.0} {oe_pad_disable rise 1 12.0} {oe_pad_disable fall 1 12.0}}

test timestep-4.2 {the arcs and edges are those that the delay bench writes} -body {
    namespace eval ::gopad {}
    source [file join $root lib bench.tcl]
    set values [dict create]
    foreach name [::gopad::bench::delay_names 0] {
        dict set values $name 1e-9
    }
    dict set values i_dis_high_0 -3.2e-3
    dict set values i_dis_low_0 3.2e-3
    foreach {name level} [::gopad::bench::settle_levels] {
        dict set values g_${name}_0 [dict get {low 0.0 high 3.3 steady 1e-9} $level]
    }
    # The driver holds each disable's state as at its operating point
    foreach name {dis_high dis_low} {
        dict set values oi_${name}_0 [dict get $values i_${name}_0]
        dict set values ov_${name}_0 [dict get $values vb_${name}_0]
    }
    set written [lmap row [::gopad::bench::delay_rows run 12 {0} $values 3.3 1000] {lrange $row 0 4}]
    list [lsort [lmap r $written {list [lindex $r 0] [lindex $r 4]}]] \
        [lsort [lmap {arc edge} [::gopad::check::output_arcs $gpiov2] {list $arc $edge}]]
} -result {{{oe_pad_disable fall} {oe_pad_disable rise} {oe_pad_enable fall} {oe_pad_enable rise} {out_pad fall} {out_pad rise}} {{oe_pad_disable fall} {oe_pad_disable rise} {oe_pad_enable fall} {oe_pad_enable rise} {out_pad fall} {out_pad rise}}}

test timestep-4.3 {a point table of 1 of its 6 rows fails} -body {
    set delay [write_delay delay.tsv [table_rows coarse runs/delay_12pF]]
    set point [write_delay point.tsv [lrange [table_rows fine runs/timestep_10ps] 0 0]]
    run_main timestep $delay $point --grid ci --pad gpiov2
} -result {error {point.tsv: 5 of the 6 rows of the one point of grid ci (sky130_fd_io__top_gpiov2) are missing: arc out_pad, edge fall, drive 1, load_pf 12; arc oe_pad_enable, edge rise, drive 1, load_pf 12; arc oe_pad_enable, edge fall, drive 1, load_pf 12; arc oe_pad_disable, edge rise, drive 1, load_pf 12; arc oe_pad_disable, edge fall, drive 1, load_pf 12}}

test timestep-4.4 {a point table cut inside its last field fails} -body {
    set delay [write_delay delay.tsv [table_rows coarse runs/delay_12pF]]
    set point [write_delay point.tsv [table_rows fine runs/timestep_10ps] 1]
    run_main timestep $delay $point --grid ci --pad gpiov2
} -result {error {point.tsv line 7: the last line has no newline, the result table was cut short}}

test timestep-4.5 {a repeated row fails, 12 and 12.0 pF alike} -body {
    set rows [table_rows fine runs/timestep_10ps]
    set delay [write_delay delay.tsv [table_rows coarse runs/delay_12pF]]
    set point [write_delay point.tsv [linsert $rows 2 [dict replace [lindex $rows 0] load_pf 12.0]]]
    run_main timestep $delay $point --grid ci --pad gpiov2
} -result {error {point.tsv: line 4 repeats the row of line 2 (arc out_pad, edge rise, drive 1, load_pf 12)}}

test timestep-4.6 {the same file as both inputs fails, and so does a copy of it} -body {
    set delay [write_delay delay.tsv [table_rows coarse runs/delay_12pF]]
    file copy -force $delay [file join $scratch copy.tsv]
    list [run_main unmerged $delay $delay --grid ci --pad gpiov2] \
        [run_main unmerged $delay [file join $scratch copy.tsv] --grid ci --pad gpiov2]
} -result {{error {--delay and --timestep both name delay.tsv, so no second simulation is compared}} {error {copy.tsv: line 2: arc out_pad, edge rise, drive 0, load_pf 5 is no row of the one point of grid ci (sky130_fd_io__top_gpiov2)}}}

test timestep-4.7 {a copy of the characterisation rows as the point fails on its run} -body {
    set delay [write_delay delay.tsv [table_rows coarse runs/delay_12pF]]
    set point [write_delay point.tsv [table_rows fine runs/delay_12pF]]
    run_main unmerged $delay $point --grid ci --pad gpiov2
} -result {error {point.tsv: line 2: the point comes from run runs/delay_12pF, the characterisation row's own run, so it is no second simulation}}

test timestep-4.8 {a delay table without a load of the grid fails} -body {
    set rows [lmap r [table_rows coarse runs/delay_12pF] {expr {[dict get $r load_pf] == 30 ? [continue] : $r}}]
    set delay [write_delay delay.tsv $rows]
    set point [write_delay point.tsv [table_rows fine runs/timestep_10ps]]
    run_main timestep $delay $point --grid ci --pad gpiov2
} -result {error {delay.tsv: 18 of the 72 rows of grid ci's delay table (sky130_fd_io__top_gpiov2) are missing: arc out_pad, edge rise, drive 0, load_pf 30; *; and 12 more}} -match glob

test timestep-4.9 {no grid, no pad or an unknown one fails} -body {
    set delay [write_delay delay.tsv [table_rows coarse runs/delay_12pF]]
    set point [write_delay point.tsv [table_rows fine runs/timestep_10ps]]
    list [run_main timestep $delay $point --pad gpiov2] [run_main timestep $delay $point --grid nokit --pad gpiov2] \
        [run_main timestep $delay $point --grid ci --pad nokit]
} -result {{error {missing option(s): --grid}} {error {unknown grid 'nokit' (corners.tcl has ci, full)}} {error {no pad description 'nokit' (*/pads/nokit.tcl does not exist)}}} -match glob

test timestep-2.3 {an unknown comparison is an error} -body {
    ::gopad::check::timestep::main [list --delay a --timestep b --report c --against nokit --grid ci --pad gpiov2]
} -returnCodes error -result {--against must be timestep or unmerged or map, not 'nokit'}

puts "timestep: a map point against a 10 ps step"

# One row of a map table
proc maprow {arc edge delay vddio vccd {load 12} {transition 1.0}} {
    dict create line 2 arc $arc edge $edge vddio_droop_pct $vddio vccd_droop_pct $vccd load_pf $load \
        delay_ns $delay transition_ns $transition
}

test timestep-3.1 {a map point matches by both droops and the load; just past 1% fails in both directions} -body {
    set keys [dict get $::gopad::check::timestep::kinds map keys]
    set coarse [list [maprow out_pad rise 1.0101 0 0] [maprow out_pad rise 5.0 0 10] [maprow out_pad fall 0.9899 0 0] \
        [maprow out_pad fall 5.0 -10 0] [maprow oe_pad_enable rise 1.0099 0 0] [maprow oe_pad_enable fall 0.9901 0 0]]
    set fine [list [maprow out_pad rise 1.0 0 0] [maprow out_pad fall 1.0 0.0 0] [maprow oe_pad_enable rise 1.0 0 0] \
        [maprow oe_pad_enable fall 1.0 0 0]]
    lmap r [::gopad::check::timestep::compare $coarse $fine 1.0 $keys] {
        if {[dict get $r kind] ne "delay_ns"} continue
        list [dict get $r coarse] [dict get $r ok]
    }
} -result {{1.0101 0} {0.9899 0} {1.0099 1} {0.9901 1}}

test timestep-3.2 {a map point the map lacks is an error that names its droops} -body {
    ::gopad::check::timestep::compare [list [maprow out_pad rise 1.0 0 10]] [list [maprow out_pad rise 1.0 0 0]] 1.0 \
        [dict get $::gopad::check::timestep::kinds map keys]
} -returnCodes error -result {0 characterisation rows for out_pad rise vddio_droop_pct 0, vccd_droop_pct 0, load_pf 12, not one}

# Write map rows of every point of the ci grid, or the first count points, and its 10 ps point
proc write_map {name part {count 0} {run runs/map}} {
    set want [dict get [::gopad::check::timestep::wanted map $::ci $::gpiov2] $part]
    if {$count} {
        set want [lrange $want 0 [expr {6 * $count - 1}]]
    }
    set lines [list "vddio_droop_pct\tvccd_droop_pct\tload_pf\tarc\tedge\tdelay_ns\ttransition_ns\tslew_ns\trun"]
    foreach key $want {
        lassign $key arc edge vddio vccd load
        lappend lines [join [list [format %g $vddio] [format %g $vccd] [format %g $load] $arc $edge 1.0 \
            [expr {$arc eq "oe_pad_disable" ? 0 : 1.0}] 0.1 $run] \t]
    }
    set f [open [file join $::scratch $name] w]
    puts $f [join $lines \n]
    close $f
    return [file join $::scratch $name]
}

test timestep-3.3 {the map table and its point pass when both are whole} -body {
    lrange [run_main map [write_map map.tsv coarse] [write_map point.tsv fine 0 runs/map_10ps] --grid ci --pad gpiov2] 0 1
} -result {0 {{Result: pass}}}

test timestep-3.4 {a map table cut after 30 points, at the boundary of a VDDIO plane, fails} -body {
    run_main map [write_map map.tsv coarse 30] [write_map point.tsv fine 0 runs/map_10ps] --grid ci --pad gpiov2
} -result {error {map.tsv: 90 of the 270 rows of grid ci's map table (sky130_fd_io__top_gpiov2) are missing: arc out_pad, edge rise, vddio_droop_pct 10, vccd_droop_pct -10, load_pf 5; arc out_pad, edge fall, vddio_droop_pct 10, vccd_droop_pct -10, load_pf 5; arc oe_pad_enable, edge rise, vddio_droop_pct 10, vccd_droop_pct -10, load_pf 5; arc oe_pad_enable, edge fall, vddio_droop_pct 10, vccd_droop_pct -10, load_pf 5; arc oe_pad_disable, edge rise, vddio_droop_pct 10, vccd_droop_pct -10, load_pf 5; arc oe_pad_disable, edge fall, vddio_droop_pct 10, vccd_droop_pct -10, load_pf 5; and 84 more}}

test timestep-3.5 {the map's 10 ps point is its middle point} -body {
    dict get [::gopad::check::timestep::wanted map $ci $gpiov2] fine
} -result {{out_pad rise 0.0 0.0 12.0} {out_pad fall 0.0 0.0 12.0} {oe_pad_enable rise 0.0 0.0 12.0} {oe_pad_enable fall 0.0 0.0 12.0} {oe_pad_disable rise 0.0 0.0 12.0} {oe_pad_disable fall 0.0 0.0 12.0}}

file delete -force $scratch

cleanupTests
