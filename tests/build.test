# Build step tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gopad
source [file join $root corners.tcl]
source [file join $root pads gpiov2.tcl]
dict set ::gopad::grids two {
    pads {gpiov2}
    corners {tt_025C_1v80_3v30 tt_150C_1v80_3v30}
    drive_pf {0 0.24 0.53}
    load_pf {5 12 20 30}
}

# Stand-ins for the pool, the collections and the Liberty step, which log their calls
set calls {}
set jobs {}
proc stand_in {name arguments body} {
    rename $name ${name}_kept
    proc $name $arguments $body
}
stand_in ::gopad::pool::run {label given} {
    set ::jobs $given
    lappend ::calls [list pool $label [llength $given]]
    set runs [dict create]
    foreach job $given {
        dict set runs [dict get $job name] [dict create status ok core 1.5 dir [dict get $job dir]]
    }
    return [dict create core [expr {1.5 * [llength $given]}] runs $runs]
}
foreach step {delay capacitance direct timestep} {
    stand_in ::gopad::build::${step}_collect args [format {
        lappend ::calls [list %s [lmap job [lindex $args end] {dict get $job name}]]
    } $step]
}
stand_in ::gopad::build::liberty {padname cornername} {
    lappend ::calls [list liberty $padname $cornername]
}

# Build with the stand-ins; returns the logged calls
proc build {steps} {
    set ::calls {}
    set ::jobs {}
    ::gopad::build::all two $steps
    return $::calls
}

puts "build: one pool for every step, pad and corner"

test build-1.1 {the Liberty step alone starts no pool} -body {
    build liberty
} -result {{liberty gpiov2 tt_025C_1v80_3v30} {liberty gpiov2 tt_150C_1v80_3v30}} -match glob -output *

test build-1.2 {every deck of every step and corner goes into one pool, the collections after it} -body {
    set calls [build {delay capacitance direct timestep liberty}]
    set names [lmap job $::jobs {dict get $job name}]
    list [lindex $calls 0] [llength [lsort -unique $names]] [lmap call [lrange $calls 1 end] {lindex $call 0}]
} -result {{pool {build two} 22} 22 {delay capacitance direct timestep liberty delay capacitance direct timestep liberty}} \
    -match glob \
    -output "*step delay gpiov2 tt_025C_1v80_3v30: 6.0 core-seconds in 4 run(s)*step timestep gpiov2 tt_150C_1v80_3v30: 1.5 core-seconds in 1 run(s)*build two: 33.0 core-seconds in all*"

test build-1.3 {a subset of steps puts only those steps' decks into the pool} -body {
    build direct
    list [lsort [lmap job $::jobs {dict get $job name}]] [lsort -unique [lmap job $::jobs {dict get $job step}]]
} -result {{gpiov2/tt_025C_1v80_3v30/direct_between gpiov2/tt_025C_1v80_3v30/direct_grid gpiov2/tt_150C_1v80_3v30/direct_between gpiov2/tt_150C_1v80_3v30/direct_grid} direct} \
    -match glob -output *

test build-1.4 {each direct capacitance deck waits for its own set's characterisation run} -body {
    build capacitance
    set found {}
    foreach job $::jobs {
        if {![string match gpiov2/tt_025C_1v80_3v30/* [dict get $job name]]} continue
        set needs [expr {[dict exists $job needs] ? [dict get $job needs] : {}}]
        lappend found [file tail [dict get $job name]] [lmap need $needs {file tail $need}] \
            [dict exists $job make] [file join {*}[lrange [file split [dict get $job dir]] end-4 end]]
    }
    set found
} -result {capacitance_core_gate {} 0 build/runs/gpiov2/tt_025C_1v80_3v30/capacitance_core_gate capacitance_core_direct capacitance_core_gate 1 build/runs/gpiov2/tt_025C_1v80_3v30/capacitance_core_direct capacitance_pad_gate {} 0 build/runs/gpiov2/tt_025C_1v80_3v30/capacitance_pad_gate capacitance_pad_direct capacitance_pad_gate 1 build/runs/gpiov2/tt_025C_1v80_3v30/capacitance_pad_direct} \
    -match glob -output *

test build-1.5 {a direct capacitance deck costs as much as its characterisation deck} -body {
    build capacitance
    set costs [dict create]
    foreach job $::jobs {
        dict set costs [file tail [dict get $job name]] [dict get $job cost]
    }
    list [expr {[dict get $costs capacitance_core_direct] == [dict get $costs capacitance_core_gate]}] \
        [expr {[dict get $costs capacitance_pad_direct] == [dict get $costs capacitance_pad_gate]}]
} -result {1 1} -match glob -output *

test build-1.6 {an unknown step is an error before anything runs} -body {
    list [catch {build {delay nonsense}} message] $message $::calls
} -result {1 {unknown step 'nonsense' (steps: netlist, delay, capacitance, direct, timestep, merge, liberty)} {}}

puts "build: direct capacitance deck made from its characterisation run"

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_build_[pid]]

# A made-up PAD characterisation run: 0.2 ns ramps of 3.3 V at 1 ns and 5 ns, sampled every 10 ps
proc pad_gate_run {dir} {
    file mkdir $dir
    set f [open [file join $dir pins.txt] w]
    for {set k 0} {$k <= 900} {incr k} {
        set t [expr {$k * 0.01}]
        set v [expr {$t < 1.0 ? 0 : $t < 1.2 ? 16.5 * ($t - 1.0) : $t < 5.0 ? 3.3 : $t < 5.2 ? 3.3 - 16.5 * ($t - 5.0) : 0}]
        puts $f [format "%.6e %.6e" [expr {$t * 1e-9}] $v]
    }
    close $f
    set f [open [file join $dir measures.txt] w]
    foreach {edge before after charge settle} {rise 0 3.3 1e-11 1.5e-9 fall 3.3 0 -1e-11 5.5e-9} {
        foreach {name value} [list vb $before va $after ts $settle q $charge ql 0 s 1.2e-10] {
            puts $f "${name}_pad_$edge = $value"
        }
    }
    close $f
}

# The PAD direct job of the tt corner
proc pad_direct_job {} {
    foreach job [::gopad::build::capacitance_jobs gpiov2 tt_025C_1v80_3v30] {
        if {[string match */capacitance_pad_direct [dict get $job name]]} {
            return $job
        }
    }
}

test build-2.1 {the direct deck replays the edges of the run it needs, from that run's folder} -body {
    set job [pad_direct_job]
    set gate [lindex [dict get $job needs] 0]
    pad_gate_run [file join $scratch gate]
    set deck [{*}[dict get $job make] [dict create $gate [dict create status ok dir [file join $scratch gate]]]]
    set made [dict get $::gopad::build::made [dict get $job name]]
    # The ramp starts at 0.2% of its swing and passes half way at 1.1 ns
    list [regexp {\nvin_pad pad 0 pwl\(0\.00000n 0 1\.00040n 0 [^)]* 1\.10000n 1\.65 } $deck] \
        [regexp {\nlet ts_pad_rise = 1\.50*[0-9]?e-9\n} $deck] \
        [llength [dict get $made names]] [dict keys [dict get $made edges]]
} -result {1 1 12 {pad_rise pad_fall}}

test build-2.2 {a needed run without measures fails the deck maker naming its folder} -body {
    set job [pad_direct_job]
    set gate [lindex [dict get $job needs] 0]
    file mkdir [file join $scratch empty]
    {*}[dict get $job make] [dict create $gate [dict create status ok dir [file join $scratch empty]]]
} -returnCodes error -match glob -result {run */empty wrote no measures.txt*}

file delete -force $scratch
cleanupTests
