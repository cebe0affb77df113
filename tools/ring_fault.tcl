#!/usr/bin/env tclsh
# Ring check with a deliberate test bug
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib read.tcl]

# Copy lib, pads and corners.tcl, apply the patch, and run the copy's ring check on the given results
#   Passes when the patched check fails on delay values with no lookup leaving the grid; fails when
#   it passes, stops on an error, or cannot run.
proc main {argv} {
    global root
    set opts [::gopad::read::options $argv {patch ring map liberty grid corners}]
    foreach name {patch ring map liberty grid} {
        if {![dict exists $opts $name]} {
            error "missing option --$name"
        }
    }
    foreach name {patch map liberty} {
        if {![file exists [dict get $opts $name]]} {
            error "--$name [dict get $opts $name] does not exist"
        }
    }
    if {![file isdirectory [dict get $opts ring]]} {
        error "--ring [dict get $opts ring] is no folder; build the ring step first"
    }

    set copy [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_ring_fault_[pid]]
    file delete -force $copy
    file mkdir $copy
    foreach item {lib pads corners.tcl} {
        file copy [file join $root $item] [file join $copy $item]
    }
    puts "ring fault: applying [dict get $opts patch] to a copy in $copy"
    exec patch -p1 -d $copy -i [file normalize [dict get $opts patch]] 2>@1

    set extra {}
    if {[dict exists $opts corners]} {
        lappend extra --corners [file normalize [dict get $opts corners]]
    }
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $copy lib check ring.tcl] --ring [dict get $opts ring] \
            --map [dict get $opts map] --liberty [dict get $opts liberty] --grid [dict get $opts grid] {*}$extra \
            --limits [file join $root signoff gopad.limits.toml] --report [file join $copy ring.md] 2>@1} output details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            file delete -force $copy
            error "the patched ring check did not run: $output"
        }
        set status [lindex $code 2]
    }
    file delete -force $copy

    # Caught only on values: exit 1, at least one delay that misses, and no error, so no map lookup
    # left the grid
    if {$status == 0} {
        error "the ring check passed with the patch applied, so the fault was not caught"
    }
    set misses [regexp -inline -line {^(\d+) of \d+ delays miss\.$} $output]
    if {$status != 1 || ![llength $misses] || [lindex $misses 1] == 0 || [regexp -nocase -line {^.*error:.*$} $output]} {
        error "the patched ring check failed, but not on delay values (exit $status): [string trim [lindex [split [string trim $output] \n] end]]"
    }
    foreach line [lrange [regexp -all -inline -line {^- MISS: .*$} $output] 0 2] {
        puts "ring fault: $line"
    }

    # A slew term at the reversed droop's VCCD overvoltage leaves the Liberty's index: a listed miss
    set unpredicted [regexp -all -inline -line {^- NOT PREDICTED: .*$} $output]
    if {[llength $unpredicted]} {
        puts "ring fault: listed miss: [llength $unpredicted] delays were not predicted, because the map's own edge at the\
            reversed VCCD droop lies below the Liberty's first index_1 point, which buf_8 will drive\
            (plan:bench:first_point_buf_8); the first: [string range [lindex $unpredicted 0] 2 end]"
    }
    puts "ring fault: caught, [lindex $misses 0]"
}

if {[catch {main $argv} message]} {
    puts "ring fault: error: $message"
    puts "Result: FAIL"
    exit 1
}
puts "Result: pass"
