# Map report
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set out [lindex $argv 0]
if {$out eq "" || [llength $argv] != 1} {
    puts stderr "usage: tclsh tools/map_report.tcl reports/map.md, after make check has left build/results, build/map and build/report"
    exit 2
}
namespace eval ::gopad {}
set ::gopad::root $root
source [file join $root lib read.tcl]
source [file join $root lib table.tcl]
source [file join $root lib map.tcl]
source [file join $root corners.tcl]

source [file join $root tools report_files.tcl]

# Lines of a check report from its first table on, without its title
proc body {file} {
    set lines [split [string trimright [slurp $file] \n] \n]
    return [lrange $lines 2 end]
}

set cell sky130_fd_io__top_gpiov2
set spec [dict get $::gopad::grids ci map]
set corner [lindex [dict get $spec corners] 0]
set results [file join build results gpiov2 $corner]
set commit [exec git rev-parse --short HEAD]
set run "make check at commit $commit on [exec nproc] cores, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
set mapfile [file join build map ${cell}__$corner.map]
set map [::gopad::map::read $mapfile]

set lines [list "# Supply-to-delay map" "" \
    "Written by tools/map_report.tcl from the run of $run. Every figure below comes from that run." "" \
    "The map holds the delay and transition of OUT to PAD and of OE_N to PAD (enable and disable, at both PAD levels) of $cell at $corner, with SLOW = 0. Each point is one transient with buf_4 driving OUT and OE_N on its own edge from the drooped VCCD node. VDDIO_Q moves with VDDIO and VCCHIB with VCCD. Droop is (nominal - V) / nominal, so a negative droop is an overvoltage." ""]

# Grid
lappend lines "## Grid" "" "| axis | values | nominal |" "|---|---|---|" \
    "| VDDIO droop (%) | [join [dict get $spec vddio_droop_pct] {, }] | 3.3 V |" \
    "| VCCD droop (%) | [join [dict get $spec vccd_droop_pct] {, }] | 1.8 V |" \
    "| PAD load (pF) | [join [dict get $spec load_pf] {, }] | external to PAD |" "" \
    "The map file `$mapfile` has [dict size [dict get $map values]] points and the columns [join [lmap c [dict get $map columns] {format `%s` $c}] {, }]." ""

# Cost
set costs [rows [file join $results map_costs.tsv] {points load_pf core_s core_s_a_point}]
set jobs [rows build/results/jobs_ci.tsv {core_s}]
lappend lines "## Cost" "" \
    "Each grid deck holds the VCCD points of one load and VDDIO droop, so its set-up is paid once for three points. The core-seconds a point below share that set-up out. Each unseen point is a deck of its own. In make check every map deck runs in the second build pool, a worker a core, beside signoff and the rest of that pool, so its time includes that load on the machine." "" \
    "| run | kind | points | load (pF) | core-s | core-s a point |" "|---|---|---|---|---|---|"
set grid_core 0.0
set grid_points 0
foreach row $costs {
    lappend lines [format "| %s | %s | %g | %g | %.1f | %.1f |" [dict get $row run] [dict get $row kind] [dict get $row points] \
        [dict get $row load_pf] [dict get $row core_s] [dict get $row core_s_a_point]]
    if {[dict get $row kind] eq "grid"} {
        set grid_core [expr {$grid_core + [dict get $row core_s]}]
        incr grid_points [expr {entier([dict get $row points])}]
    }
}
set pool 0.0
set share 0.0
foreach job $jobs {
    set pool [expr {$pool + [dict get $job core_s]}]
    if {[dict get $job step] in {map unseen}} {
        set share [expr {$share + [dict get $job core_s]}]
    }
}
lappend lines "" [format "A map point cost %.1f core-seconds on average over the %d grid points, set-up included. The map and unseen steps took %.0f of the build pools' %.0f core-seconds (%.0f%%)." \
    [expr {$grid_core / $grid_points}] $grid_points $share $pool [expr {100.0 * $share / $pool}]]
if {[file exists build/report/check_total.tsv]} {
    set total [lindex [rows build/report/check_total.tsv {wall_s core_s cores}] 0]
    lappend lines [format "The whole of make check took %.1f minutes of wall time and %.1f core-minutes on %g cores, so the map and unseen steps were %.0f%% of its core-minutes." \
        [expr {[dict get $total wall_s] / 60.0}] [expr {[dict get $total core_s] / 60.0}] [dict get $total cores] \
        [expr {100.0 * $share / [dict get $total core_s]}]]
}
lappend lines ""

# Delay against VDDIO droop at nominal VCCD, one line a load
set data [file join [file dirname $out] map_delay.dat]
set png [file join [file dirname $out] map_delay.png]
set f [open $data w]
puts $f "# Written by tools/map_report.tcl from $mapfile ($run)"
puts $f "# vddio_droop_pct out_pad_rise_delay_ns out_pad_fall_delay_ns, one block a load"
lappend lines "## Delay against VDDIO droop" "" \
    "OUT to PAD delay at nominal VCCD, from the map file. The figure `map_delay.png` is drawn by gnuplot from the same values." "" \
    "| load (pF) | VDDIO droop (%) | rise delay (ns) | fall delay (ns) | enable rise (ns) | enable fall (ns) |" "|---|---|---|---|---|---|"
foreach load [dict get $spec load_pf] {
    puts $f "# $load pF"
    foreach droop [dict get $spec vddio_droop_pct] {
        set v [::gopad::map::lookup $map $droop 0 $load]
        puts $f [format "%g %.5f %.5f" $droop [dict get $v out_pad_rise_delay_ns] [dict get $v out_pad_fall_delay_ns]]
        lappend lines [format "| %g | %g | %.4f | %.4f | %.4f | %.4f |" $load $droop [dict get $v out_pad_rise_delay_ns] \
            [dict get $v out_pad_fall_delay_ns] [dict get $v oe_pad_enable_rise_delay_ns] [dict get $v oe_pad_enable_fall_delay_ns]]
    }
    puts $f "\n"
}
close $f
set plots {}
set index 0
foreach load [dict get $spec load_pf] {
    set color "linecolor [expr {$index + 1}]"
    lappend plots "'$data' index $index using 1:2 with linespoints $color pointtype 7 title '$load pF rise'" \
        "'$data' index $index using 1:3 with linespoints $color pointtype 5 dashtype 2 title '$load pF fall'"
    incr index
}
set script [join [list \
    "set terminal png size 800,500 noenhanced" "set output '$png'" \
    "set title 'OUT to PAD delay of $cell at $corner, nominal VCCD'" \
    "set xlabel 'VDDIO droop (%)'" "set ylabel 'delay (ns)'" "set key outside right" "set grid" \
    "plot [join $plots {, }]"] \n]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "map_report: gnuplot failed: $message"
    exit 1
}
file delete $data
lappend lines "" {![OUT to PAD delay against VDDIO droop](map_delay.png)} ""

# Checks of the same run
lappend lines "## Unseen points" "" \
    "Each unseen point is its own transient at supplies and a load that no grid value holds, and `lib/check/unseen.tcl` compares every delay and transition of the map with it." "" \
    {*}[body build/report/unseen_$corner.md] "" \
    "## Time step" "" "One map point again with a 10 ps step, by `lib/check/timestep.tcl --against map`." "" \
    {*}[body build/report/map_timestep_$corner.md] "" \
    "## Second bench" "" "The map file at its nominal point against the delay bench at the same load, whose pins buf_4 drives straight from a PWL source, by `lib/check/unseen.tcl --against delay_bench`." "" \
    {*}[body build/report/map_bench_$corner.md] ""

set f [open $out w]
puts -nonewline $f [join $lines \n]
close $f
puts "map_report: $out and $png"
