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

source [file join [file dirname [file dirname [file normalize [info script]]]] lib read.tcl]

# One number by the strict reader, or stop
proc strict {text where args} {
    if {[catch {::gopad::read::number $text $where {*}$args} value]} {
        puts stderr "core_total: $value"
        exit 1
    }
    return $value
}

# Wall time since the start that make check wrote
if {[catch {::gopad::read::text $startfile "start file"} text]} {
    puts stderr "core_total: $text"
    exit 1
}
set start [strict [string trimright $text \n] "$startfile line 1"]
set wall [expr {[clock microseconds] / 1e6 - $start}]
if {$wall <= 0} {
    puts stderr "core_total: the start time in $startfile is not in the past"
    exit 1
}

# Core-seconds of each step, one line a step: name, core-seconds, wall seconds, exit status
if {[catch {::gopad::read::text $file "core-seconds table"} text]} {
    puts stderr "core_total: $text"
    exit 1
}
set total 0.0
set lineno 0
puts [format "%-12s %12s %10s" step core-seconds wall-s]
foreach line [split [string range $text 0 end-1] \n] {
    incr lineno
    set fields [split $line \t]
    if {[llength $fields] != 4} {
        puts stderr "core_total: $file line $lineno has [llength $fields] fields, not 4 (step, core-seconds, wall seconds, status)"
        exit 1
    }
    lassign $fields step core steps_wall status
    set core [strict $core "$file line $lineno column 2" -nonnegative]
    set steps_wall [strict $steps_wall "$file line $lineno column 3" -nonnegative]
    puts [format "%-12s %12.1f %10.1f" $step $core $steps_wall]
    set total [expr {$total + $core}]
}

if {[catch {exec nproc} cores]} {
    puts stderr "core_total: cannot count the cores ($cores)"
    exit 1
}
set cores [strict $cores "nproc" -integer -positive]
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
