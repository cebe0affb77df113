# Run pool
namespace eval ::gopad::pool {
    variable running [dict create]
    variable results [dict create]
    # Command that runs a folder's deck.sp; the pool tests put a shell stand-in here
    variable command {ngspice -b deck.sp}
    # Most jobs marked heavy that run at once: a six-pad ring deck holds about 3.7 GB, and four
    # of them beside a full second build left about 1 GB of 23 GB free in the CI run of 617e504
    variable heavy_limit 4
}

# Worker count
proc ::gopad::pool::workers {} {
    if {[info exists ::env(GOPAD_JOBS)]} {
        return [::gopad::read::number $::env(GOPAD_JOBS) GOPAD_JOBS -integer -positive]
    }
    if {[catch {exec nproc} n]} {
        error "cannot count the cores (nproc failed: $n); set GOPAD_JOBS"
    }
    return [::gopad::read::number $n "the core count that nproc printed" -integer -positive]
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
        if {[regexp -nocase {^\s*error\y|simulation interrupted|timestep too small|singular matrix|could not find a valid modelname|no such vector} $line]} {
            lappend bad "$n: $line"
        }
    }
    close $f
    return $bad
}

# Jobs a job needs
proc ::gopad::pool::needs {job} {
    return [expr {[dict exists $job needs] ? [dict get $job needs] : {}}]
}

# Check names, needs and decks before anything starts
proc ::gopad::pool::check {jobs} {
    set known [dict create]
    foreach job $jobs {
        if {![dict exists $job name]} {
            error "a job has no name"
        }
        set name [dict get $job name]
        if {[dict exists $known $name]} {
            error "job $name is given twice"
        }
        foreach key {dir cost} {
            if {![dict exists $job $key]} {
                error "job $name has no $key"
            }
        }
        if {![string is double -strict [dict get $job cost]]} {
            error "job $name has a cost of '[dict get $job cost]', not a number"
        }
        if {[dict exists $job deck] == [dict exists $job make]} {
            error "job $name must have exactly one of deck and make"
        }
        dict set known $name [needs $job]
    }
    dict for {name wanted} $known {
        foreach need $wanted {
            if {![dict exists $known $need]} {
                error "job $name needs $need, which is no job of this pool"
            }
        }
    }

    # Peel off jobs whose needs are all peeled; what is left holds a cycle
    set left $known
    while {[dict size $left]} {
        set free {}
        dict for {name wanted} $left {
            set open 0
            foreach need $wanted {
                if {[dict exists $left $need]} {
                    set open 1
                    break
                }
            }
            if {!$open} {
                lappend free $name
            }
        }
        if {![llength $free]} break
        foreach name $free {
            dict unset left $name
        }
    }
    if {[dict size $left]} {
        # Walk needs that are left until a job comes round again
        set name [lindex [dict keys $left] 0]
        set path {}
        while {$name ni $path} {
            lappend path $name
            foreach need [dict get $left $name] {
                if {[dict exists $left $need]} break
            }
            set name $need
        }
        set cycle [lrange $path [lsearch -exact $path $name] end]
        error "jobs need each other in a cycle: [join [concat $cycle [list $name]] { -> }]"
    }
}

# Start one job
proc ::gopad::pool::start {job} {
    variable running
    variable command
    set dir [dict get $job dir]
    set script "$command > deck.log 2>&1; echo \$? > rc; times > times.txt"
    set pipe [open |[list sh -c "cd [list $dir] && $script" 2>@1] r]
    fconfigure $pipe -blocking 0
    dict set job started [clock milliseconds]
    dict set running $pipe $job
    fileevent $pipe readable [list ::gopad::pool::drain $pipe]
}

# Make a job's deck if it has a maker, then start it
proc ::gopad::pool::launch {job} {
    variable results
    set name [dict get $job name]
    if {[dict exists $job make]} {
        set needed [dict create]
        foreach need [needs $job] {
            dict set needed $need [dict get $results $need]
        }
        if {[catch {{*}[dict get $job make] $needed} deck]} {
            dict set results $name [dict create status failed why "its deck could not be made: $deck" \
                wall 0.0 core 0.0 dir [dict get $job dir]]
            return
        }
        dict set job deck $deck
    }
    prepare [dict get $job dir] [dict get $job deck]
    start $job
}

# Collect a finished job
proc ::gopad::pool::drain {pipe} {
    variable running
    variable results
    variable command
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
            set why "[lindex $command 0] exited with $rc"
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

# Print every job that ended since the last call; returns the new count and core-seconds
proc ::gopad::pool::progress {label seen total core} {
    variable results
    foreach name [lrange [dict keys $results] $seen end] {
        incr seen
        set r [dict get $results $name]
        set core [expr {$core + [dict get $r core]}]
        set why [expr {[dict get $r status] eq "ok" ? "" : " ([dict get $r why])"}]
        puts [format "%s: \[%d/%d\] %s %s%s %s, %.1f s, core-seconds so far %.1f" \
            $label $seen $total $name [dict get $r status] $why [dict get $r dir] [dict get $r wall] $core]
    }
    flush stdout
    return [list $seen $core]
}

# Whether a job is marked heavy
proc ::gopad::pool::heavy {job} {
    return [expr {[dict exists $job heavy] && [dict get $job heavy]}]
}

# Heavy jobs running now
proc ::gopad::pool::running_heavy {} {
    variable running
    set count 0
    dict for {pipe job} $running {
        incr count [heavy $job]
    }
    return $count
}

# Rank of each job: its cost and the costs of the longest chain of jobs that wait for it
#   Returns a dict of job name to rank. The needs hold no cycle, which check has shown.
proc ::gopad::pool::ranks {jobs} {
    set cost [dict create]
    set waiting [dict create]
    foreach job $jobs {
        set name [dict get $job name]
        dict set cost $name [dict get $job cost]
        dict set waiting $name {}
    }
    foreach job $jobs {
        foreach need [needs $job] {
            dict lappend waiting $need [dict get $job name]
        }
    }
    set rank [dict create]
    foreach name [dict keys $cost] {
        rank_of $name $cost $waiting rank
    }
    return $rank
}

# Rank of one job, kept in the caller's dict of ranks
proc ::gopad::pool::rank_of {name cost waiting rankvar} {
    upvar 1 $rankvar rank
    if {[dict exists $rank $name]} {
        return [dict get $rank $name]
    }
    set longest 0.0
    foreach next [dict get $waiting $name] {
        set longest [expr {max($longest, [rank_of $next $cost $waiting rank])}]
    }
    dict set rank $name [expr {[dict get $cost $name] + $longest}]
    return [dict get $rank $name]
}

# Run every job, longest chain first among those whose needs have ended well, and fail on any failed run
#   A job holds name, dir, cost and either deck (its text) or make (a command prefix called with a
#   dict of each needed job's result, which returns the text); needs lists the jobs it waits for,
#   first, when true, starts it ahead of every job without it, and heavy, when true, counts it
#   against heavy_limit.
proc ::gopad::pool::run {label jobs} {
    variable running
    variable results
    variable heavy_limit
    check $jobs
    set running [dict create]
    set results [dict create]
    set limit [workers]
    # Sort once by rank, jobs marked first ahead of the rest; lsort keeps the given order among equals
    set rank [ranks $jobs]
    set pending [lsort -real -decreasing -index 1 [lmap job $jobs {list $job [dict get $rank [dict get $job name]]}]]
    set pending [lsort -integer -decreasing -index 2 [lmap pair $pending {
        lappend pair [expr {[dict exists [lindex $pair 0] first] && [dict get [lindex $pair 0] first] ? 1 : 0}]
    }]]
    set pending [lmap pair $pending {lindex $pair 0}]
    set total [llength $pending]
    set seen 0
    set core 0.0
    puts "$label: $total run(s) on $limit worker(s)"
    flush stdout
    while {[llength $pending] || [dict size $running]} {
        set before [dict size $results]
        set waiting {}
        foreach job $pending {
            set ready 1
            set broken {}
            foreach need [needs $job] {
                if {![dict exists $results $need]} {
                    set ready 0
                } elseif {[dict get $results $need status] ne "ok"} {
                    lappend broken $need
                }
            }
            if {[llength $broken]} {
                # Never start a job behind a failed one
                dict set results [dict get $job name] [dict create status "not started" \
                    why "it needs [join $broken {, }], which did not end well" wall 0.0 core 0.0 dir [dict get $job dir]]
            } elseif {$ready && [dict size $running] < $limit && !([heavy $job] && [running_heavy] >= $heavy_limit)} {
                launch $job
            } else {
                lappend waiting $job
            }
        }
        set pending $waiting
        lassign [progress $label $seen $total $core] seen core
        if {[dict size $running]} {
            vwait ::gopad::pool::done
            lassign [progress $label $seen $total $core] seen core
        } elseif {[dict size $results] == $before} {
            error "$label: [llength $pending] job(s) can never start"
        }
    }
    set failed {}
    set skipped {}
    dict for {name r} $results {
        switch -- [dict get $r status] {
            ok {}
            failed { lappend failed "$name in [dict get $r dir]: [dict get $r why]" }
            default { lappend skipped $name }
        }
    }
    if {[llength $failed]} {
        set message "$label: [llength $failed] run(s) failed:\n[join $failed \n]"
        if {[llength $skipped]} {
            append message "\n[llength $skipped] run(s) not started, as a run they need failed: [join $skipped {, }]"
        }
        error $message
    }
    return [dict create core $core runs $results]
}
