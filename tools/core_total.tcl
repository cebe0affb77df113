# Core-seconds of make check
set file [lindex $argv 0]
if {![file exists $file]} {
    puts stderr "core_total: $file is missing"
    exit 1
}
set f [open $file r]
set total 0.0
set budget [expr {100 * 60.0}]
puts [format "%-12s %12s %10s" step core-seconds wall-s]
while {[gets $f line] >= 0} {
    lassign [split $line \t] step core wall status
    if {![string is double -strict $core] || ![string is double -strict $wall]} {
        puts stderr "core_total: cannot read '$line'"
        exit 1
    }
    puts [format "%-12s %12.1f %10.1f" $step $core $wall]
    set total [expr {$total + $core}]
}
close $f
puts [format "make check: %.1f core-minutes of a budget of %.0f on %s core(s)" \
    [expr {$total / 60.0}] [expr {$budget / 60.0}] [exec nproc]]
if {$total > $budget} {
    puts "make check: over its core-minute budget"
}
