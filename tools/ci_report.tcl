# CI report
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set out [lindex $argv 0]
if {$out eq ""} {
    puts stderr "usage: tclsh tools/ci_report.tcl reports/ci.md, after make check has left build/report and build/signoff/gopad-CORNER"
    exit 2
}

source [file join $root tools report_files.tcl]
source [file join $root lib check pending.tcl]

set commit [exec git rev-parse --short HEAD]
set run "make check at commit $commit on [exec nproc] cores, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
set lines [list "# CI report" "" \
    "Written by tools/ci_report.tcl from the run of $run. Every figure below comes from that run." ""]

# One signoff run a corner of the Makefile's SIGNOFF_CORNERS, each with its report and log
if {[catch {::gopad::check::pending::make_variable $root SIGNOFF_CORNERS} corners]} {
    report_fail $corners
}
set reports [dict create]
foreach corner $corners {
    dict set reports $corner [json::json2dict [slurp build/signoff/gopad-$corner/report.json]]
}

# Verdicts
lappend lines "## Sign-off" "" "signoff runs once a corner, side by side. The last line of each run:" ""
foreach corner $corners {
    set log [split [string trimright [slurp build/report/signoff_$corner.log] \n] \n]
    lappend lines "    [lindex $log end]"
}
lappend lines "" "| corner | check | status | seconds |" "|---|---|---|---|"
dict for {corner report} $reports {
    dict for {name check} [dict get $report checks] {
        set seconds [expr {[dict exists $check seconds] ? [dict get $check seconds] : ""}]
        lappend lines "| $corner | $name | [dict get $check status] | $seconds |"
    }
}
lappend lines ""

# Corners flagged as model extrapolation by their Liberty's comment
foreach file [lsort [glob -nocomplain build/liberty/*.lib]] {
    if {[regexp {comment : "[^"]*(Model extrapolation: [^"]*)";} [slurp $file] -> flag]} {
        lappend lines "[file rootname [file tail $file]] is flagged in its Liberty: $flag" ""
    }
}

# Every point that signoff's arcs check judged, each from its own corner's run
lappend lines "## signoff's arcs check, every judged point" "" \
    "| item | Liberty (ps) | ngspice (ps) | error |" "|---|---|---|---|"
dict for {corner report} $reports {
    if {![dict exists $report checks arcs items]} continue
    foreach item [dict get $report checks arcs items] {
        if {![dict exists $item table_ps] || ![dict exists $item ngspice_ps]} continue
        set where "build/signoff/gopad-$corner/report.json, arcs item [dict get $item name]"
        set table [report_number [dict get $item table_ps] "$where, table_ps"]
        set name [join [lrange [split [dict get $item name] /] 1 end] /]
        # signoff gives one ngspice value for each side state it ran, 0 where it measured none; take the farthest
        set spice {}
        set k 0
        foreach value [dict get $item ngspice_ps] {
            set value [report_number $value "$where, ngspice_ps value [incr k]"]
            if {$value == 0} continue
            if {$spice eq "" || abs($table - $value) > abs($table - $spice)} {
                set spice $value
            }
        }
        if {$spice eq ""} {
            lappend lines [format "| %s | %.1f | none of %d is above 0 | |" $name $table $k]
            continue
        }
        lappend lines [format "| %s | %.1f | %.1f | %+.2f%% |" $name $table $spice [expr {100.0 * ($table - $spice) / $spice}]]
    }
}
lappend lines ""

# Extracted netlist and the devices replaced in it
lappend lines "## Netlist" "" "The extracted netlist of each pad as the netlist step wrote it (transistor instances, fingers and capacitors by form; counts of what it removed):" "" \
    "| cell | what | transistors | fingers | count |" "|---|---|---|---|---|"
foreach row [rows build/results/netlist.tsv] {
    lappend lines "| [dict get $row cell] | [dict get $row what] | [dict get $row transistors] | [dict get $row fingers] | [dict get $row count] |"
}
lappend lines "" "Devices that the netlist step replaced, as \`./gopad report-netlist\` prints them:" "" \
    {*}[split [exec tclsh gopad report-netlist] \n] ""

# Kit median, per class
foreach file [lsort [glob -nocomplain build/report/kit_*.md]] {
    lappend lines "## Kit median ([file rootname [file tail $file]])" ""
    foreach line [split [slurp $file] \n] {
        if {[string match "|*" $line] || [string match "The median*" $line] || [string match "Result*" $line]} {
            lappend lines $line
        }
    }
    lappend lines ""
}

# Parts left out
lappend lines "## Left out of the Liberty" "" "| cell | corner | part | kit median | limit |" "|---|---|---|---|---|"
foreach file [lsort [glob -nocomplain build/report/left_out_*.tsv]] {
    foreach row [rows $file] {
        lappend lines "| [dict get $row cell] | [dict get $row corner] | [dict get $row part] | [dict get $row kit_median_pct]% | [dict get $row limit_pct]% |"
    }
}
lappend lines ""

# Capacitance and three-state checks: their summary lines
foreach pattern {capacitance_*.md pad_ac_*.md three_state_*.md disable.md timestep_*.md merge_*.md sta_load_*.md
        unseen_*.md map_timestep_*.md map_bench_*.md arcs.md} {
    foreach file [lsort [glob -nocomplain build/report/$pattern]] {
        lappend lines "## [file rootname [file tail $file]]" ""
        foreach line [split [slurp $file] \n] {
            if {[string match "The worst*" $line] || [string match "Worst*" $line] || [string match "The largest*" $line]
                    || [string match "*miss*" $line] || [string match "Result*" $line]} {
                lappend lines $line
            }
        }
        lappend lines ""
    }
}

# The delay bench against the edge bench at the edge bench's grid point
if {[file exists build/report/bench_gap.tsv]} {
    lappend lines "## Delay bench against the edge bench" "" \
        "The characterisation deck's value less the edge bench's at the edge bench's grid point (drive 0.24 pF, 12 pF), in ps and in % of the edge bench, as \`make bench-gap\` writes it. The edge bench runs one edge a transient from its own operating point." "" \
        "| corner | arc | edge | quantity | delay bench (ns) | edge bench (ns) | gap (ps) | gap (%) |" "|---|---|---|---|---|---|---|---|"
    foreach row [rows build/report/bench_gap.tsv {delay_bench_ns edge_bench_ns gap_ps gap_pct}] {
        lappend lines "| [dict get $row corner] | [dict get $row arc] | [dict get $row edge] | [dict get $row quantity] | [format %.5f [dict get $row delay_bench_ns]] | [format %.5f [dict get $row edge_bench_ns]] | [format %+.2f [dict get $row gap_ps]] | [format %+.2f%% [dict get $row gap_pct]] |"
    }
    lappend lines ""
}

# Core-seconds of the build's steps, from its pool
set steps [dict create]
foreach job [rows build/results/jobs_ci.tsv {core_s}] {
    set key [list [dict get $job step] [dict get $job corner]]
    set before [expr {[dict exists $steps $key] ? [dict get $steps $key] : 0.0}]
    dict set steps $key [expr {$before + [dict get $job core_s]}]
}
lappend lines "## Build steps" "" "The ngspice decks of make check's two build pools, by step and corner. The first pool runs the delay decks and every capacitance deck, and the second, beside signoff, the rest of the build. The netlist step runs before the first pool." "" \
    "| step | corner | core-seconds | core-minutes |" "|---|---|---|---|"
dict for {key core} $steps {
    lappend lines [format "| %s | %s | %.1f | %.1f |" {*}$key $core [expr {$core / 60.0}]]
}
lappend lines ""

# Core-seconds
lappend lines "## Core time" "" "| step | core-seconds | wall seconds |" "|---|---|---|"
set lineno 0
foreach line [split [string trimright [slurp build/report/core_seconds.tsv] \n] \n] {
    incr lineno
    lassign [split $line \t] step core seconds status
    foreach value [list $core $seconds] column {2 3} {
        report_number $value "build/report/core_seconds.tsv line $lineno column $column" -nonnegative
    }
    lappend lines "| $step | $core | $seconds |"
}

# Wall time, core time and busy cores of the whole make check
set totals [rows build/report/check_total.tsv {wall_s core_s cores busy_cores budget_min}]
if {[llength $totals] != 1} {
    report_fail "build/report/check_total.tsv holds [llength $totals] rows, not one"
}
set totals [lindex $totals 0]
set wall [dict get $totals wall_s]
set budget [dict get $totals budget_min]
lappend lines "" [format "make check took %.1f minutes of wall time against a budget of %g, and used %.1f core-minutes on %g cores, %.1f busy cores on average." \
    [expr {$wall / 60.0}] $budget [expr {[dict get $totals core_s] / 60.0}] [dict get $totals cores] \
    [dict get $totals busy_cores]]
if {$wall > 60.0 * $budget} {
    lappend lines "" [format "make check was over its %g minute wall budget." $budget]
}
lappend lines ""

set f [open $out w]
puts -nonewline $f [join $lines \n]
close $f
puts "ci_report: wrote $out"
