# Core time and wall time of make check
set file [lindex $argv 0]
set startfile [lindex $argv 1]
set budget 45
if {$file eq "" || $startfile eq ""} {
    puts stderr "usage: tclsh tools/core_total.tcl build/report/core_seconds.tsv build/report/check_start"
    exit 2
}
foreach name [list $file $startfile] {
    if {![file exists $name]} {
        puts stderr "core_total: $name is missing"
        exit 1
    }
}

# Wall time since the start that make check wrote
set f [open $startfile r]
set start [string trim [read $f]]
close $f
if {![string is double -strict $start]} {
    puts stderr "core_total: cannot read the start time '$start' in $startfile"
    exit 1
}
set wall [expr {[clock microseconds] / 1e6 - $start}]
if {$wall <= 0} {
    puts stderr "core_total: the start time in $startfile is not in the past"
    exit 1
}

# Core-seconds of each step
set f [open $file r]
set total 0.0
puts [format "%-12s %12s %10s" step core-seconds wall-s]
while {[gets $f line] >= 0} {
    lassign [split $line \t] step core steps_wall status
    if {![string is double -strict $core] || ![string is double -strict $steps_wall]} {
        puts stderr "core_total: cannot read '$line'"
        exit 1
    }
    puts [format "%-12s %12.1f %10.1f" $step $core $steps_wall]
    set total [expr {$total + $core}]
}
close $f

if {[catch {exec nproc} cores] || ![string is integer -strict $cores]} {
    puts stderr "core_total: cannot count the cores ($cores)"
    exit 1
}
set busy [expr {$total / $wall}]
puts [format "make check: %.1f min wall (budget %d), %.1f core-minutes, %d cores, %.1f busy cores on average" \
    [expr {$wall / 60.0}] $budget [expr {$total / 60.0}] $cores $busy]
if {$wall > 60.0 * $budget} {
    puts "make check: over its $budget minute wall budget"
}

# Keep the figures for the CI report
set out [file join [file dirname $file] check_total.tsv]
set f [open $out w]
puts $f [join {wall_s core_s cores busy_cores budget_min} \t]
puts $f [join [list [format %.1f $wall] [format %.1f $total] $cores [format %.2f $busy] $budget] \t]
close $f
