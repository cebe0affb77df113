# Run pool
namespace eval ::gopad::pool {
    variable running [dict create]
    variable results [dict create]
}

# Worker count
proc ::gopad::pool::workers {} {
    if {[info exists ::env(GOPAD_JOBS)]} {
        set n $::env(GOPAD_JOBS)
        if {![string is integer -strict $n] || $n < 1} {
            error "GOPAD_JOBS must be a whole number of at least 1, not '$n'"
        }
        return $n
    }
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} {
        error "cannot count the cores (nproc failed: $n); set GOPAD_JOBS"
    }
    return $n
}

# Prepare a run folder
proc ::gopad::pool::prepare {dir deck} {
    file mkdir $dir
    foreach stale {deck.log measures.txt rc times.txt} {
        file delete -force [file join $dir $stale]
    }
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    close $f
    set f [open [file join $dir deck.sp] w]
    puts -nonewline $f $deck
    close $f
}

# Parse the children line of the shell's times
proc ::gopad::pool::core_seconds {file} {
    set f [open $file r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[llength $lines] != 2} {
        error "$file: expected two lines from the shell's times"
    }
    set total 0.0
    foreach word [lindex $lines 1] {
        if {![regexp {^(\d+)m([\d.]+)s$} $word -> minutes seconds]} {
            error "$file: cannot read '$word'"
        }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}

# Words in a log that void a run
proc ::gopad::pool::log_errors {file} {
    set f [open $file r]
    set bad {}
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        if {[regexp -nocase {^\s*error\b|simulation interrupted|timestep too small|singular matrix|could not find a valid modelname|no such vector} $line]} {
            lappend bad "$n: $line"
        }
    }
    close $f
    return $bad
}

# Start one job
proc ::gopad::pool::start {job} {
    variable running
    set dir [dict get $job dir]
    set script {ngspice -b deck.sp > deck.log 2>&1; echo $? > rc; times > times.txt}
    set pipe [open |[list sh -c "cd [list $dir] && $script" 2>@1] r]
    fconfigure $pipe -blocking 0
    dict set job started [clock milliseconds]
    dict set running $pipe $job
    fileevent $pipe readable [list ::gopad::pool::drain $pipe]
}

# Collect a finished job
proc ::gopad::pool::drain {pipe} {
    variable running
    variable results
    read $pipe
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    set job [dict get $running $pipe]
    dict unset running $pipe
    set dir [dict get $job dir]
    set wall [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
    set status ok
    set why {}
    set rcfile [file join $dir rc]
    if {![file exists $rcfile]} {
        set status failed
        set why "no exit status was written"
    } else {
        set f [open $rcfile]
        set rc [string trim [read $f]]
        close $f
        if {$rc ne "0"} {
            set status failed
            set why "ngspice exited with $rc"
        }
    }
    set core 0.0
    if {[catch {core_seconds [file join $dir times.txt]} core]} {
        set status failed
        set why "core time unreadable: $core"
        set core 0.0
    }
    if {$status eq "ok"} {
        set bad [log_errors [file join $dir deck.log]]
        if {[llength $bad]} {
            set status failed
            set why "deck.log reports [lindex $bad 0]"
        }
    }
    dict set results [dict get $job name] [dict create status $status why $why wall $wall core $core dir $dir]
    set ::gopad::pool::done [dict size $results]
}

# Run every job, longest first, and fail on any failed run
proc ::gopad::pool::run {step jobs} {
    variable running
    variable results
    set running [dict create]
    set results [dict create]
    set limit [workers]
    set queue [lsort -real -decreasing -index 1 [lmap job $jobs {list $job [dict get $job cost]}]]
    set queue [lmap pair $queue {lindex $pair 0}]
    set total [llength $queue]
    set seen 0
    set stepcore 0.0
    puts "$step: $total run(s) on $limit worker(s)"
    flush stdout
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $limit} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            prepare [dict get $job dir] [dict get $job deck]
            start $job
        }
        vwait ::gopad::pool::done
        # Print each job that ended since the last wake
        foreach name [lrange [dict keys $results] $seen end] {
            incr seen
            set r [dict get $results $name]
            set stepcore [expr {$stepcore + [dict get $r core]}]
            puts [format "%s: \[%d/%d\] %s %s %s, %.1f s, step core-seconds %.1f" \
                $step $seen $total $name [dict get $r status] [dict get $r dir] \
                [dict get $r wall] $stepcore]
            flush stdout
        }
    }
    set failed {}
    dict for {name r} $results {
        if {[dict get $r status] ne "ok"} {
            lappend failed "$name in [dict get $r dir]: [dict get $r why]"
        }
    }
    if {[llength $failed]} {
        error "$step: [llength $failed] run(s) failed:\n[join $failed \n]"
    }
    return [dict create core $stepcore runs $results]
}
