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

# Build folder in a scratch place, so that no test writes into the project's build
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_build_[pid]]
proc ::gopad::build::dir {args} {
    return [file join $::scratch build {*}$args]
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
        dict set runs [dict get $job name] [dict create status ok core 1.5 wall 2.0 dir [dict get $job dir]]
    }
    return [dict create core [expr {1.5 * [llength $given]}] runs $runs]
}
foreach step {delay direct timestep} {
    stand_in ::gopad::build::${step}_collect args [format {
        lappend ::calls [list %s [lmap job [lindex $args end] {dict get $job name}]]
    } $step]
}
stand_in ::gopad::build::point_collect {padname cornername jobs file} {
    lappend ::calls [list point $file [lmap job $jobs {dict get $job name}]]
}
stand_in ::gopad::build::capacitance_collect {padname cornername jobs {pins {}} {decks all}} {
    lappend ::calls [list capacitance [lmap job $jobs {dict get $job name}]]
}
stand_in ::gopad::build::capacitance_step_collect {padname cornername jobs} {
    lappend ::calls [list capacitance_step [lmap job $jobs {dict get $job name}]]
}

# A merged netlist with the pad's ports, in which OUT drives one inverter and no other pin drives a gate
proc fake_netlist {} {
    set pad [::gopad::pads::load gpiov2]
    set cell [dict get $pad cell]
    set file [::gopad::build::dir netlist $cell.sp]
    file mkdir [file dirname $file]
    set f [open $file w]
    puts $f "* made-up netlist of the build tests"
    puts $f ".subckt $cell [join [dict get $pad ports]]"
    puts $f "X1 VSSD OUT out_b VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    puts $f "X2 out_b OUT VCCHIB VCCHIB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15"
    puts $f "C1 OE_N VSSD 1f"
    puts $f ".ends"
    close $f
    dict set ::gopad::build::stages gpiov2 {}
    set ::gopad::build::stages [dict create]
}
fake_netlist

# Delay tables of both corners from an earlier build: OUT to PAD at the middle drive and 12 pF
# rises in 1.8 ns and falls in 2.4 ns, every other point in 1 ns
proc fake_delay {} {
    foreach cornername [dict get $::gopad::grids two corners] {
        set rows {}
        foreach drive {0 1 2} {
            foreach load {5 12 20 30} {
                foreach edge {rise fall} {
                    set transition [expr {$drive == 1 && $load == 12 ? ($edge eq "rise" ? 1.8 : 2.4) : 1.0}]
                    lappend rows [list out_pad OUT combinational positive_unate $edge $drive 0.2 $load 5.0 $transition runs/delay_${load}pF]
                }
            }
        }
        ::gopad::build::write_tsv [::gopad::build::dir results gpiov2 $cornername delay.tsv] \
            {arc related_pin timing_type timing_sense edge drive slew_ns load_pf delay_ns transition_ns run} $rows
    }
}
fake_delay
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
} -result {{pool {build two} 31} 31 {delay capacitance direct timestep liberty delay capacitance direct liberty}} \
    -match glob \
    -output "*step delay gpiov2 tt_025C_1v80_3v30: 6.0 core-seconds in 4 run(s)*step timestep gpiov2 tt_025C_1v80_3v30: 1.5 core-seconds in 1 run(s)*step capacitance gpiov2 tt_150C_1v80_3v30: 13.5 core-seconds in 9 run(s)*build two: 46.5 core-seconds in all*"

test build-1.3 {a subset of steps puts only those steps' decks into the pool} -body {
    build direct
    list [lsort [lmap job $::jobs {dict get $job name}]] [lsort -unique [lmap job $::jobs {dict get $job step}]]
} -result {{gpiov2/tt_025C_1v80_3v30/direct_between gpiov2/tt_025C_1v80_3v30/direct_grid gpiov2/tt_150C_1v80_3v30/direct_between gpiov2/tt_150C_1v80_3v30/direct_grid} direct} \
    -match glob -output *

test build-1.3b {the direct runs sit at the middle grid point and in the last interval of drive and load, on the edge bench} -body {
    set found {}
    foreach job [::gopad::build::direct_jobs gpiov2 tt_150C_1v80_3v30 {0 0.24 0.53} {5 12 20 30}] {
        lappend found [file tail [dict get $job name]] [dict get $job point] [dict get $job drive] [dict get $job load] \
            [lindex [split [dict get $job deck] \n] 0]
    }
    list [::gopad::build::direct_points {0 0.24 0.50} {5 12 20 30}] $found
} -result {{grid 0.24 12 between 0.37 25} {direct_grid grid 0.24 12 {* gopad edge bench sky130_fd_io__top_gpiov2 tt_150C_1v80_3v30 load 12 pF drive 0.24 pF} direct_between between 0.385 25 {* gopad edge bench sky130_fd_io__top_gpiov2 tt_150C_1v80_3v30 load 25 pF drive 0.385 pF}}}

test build-1.3c {a grid axis of fewer than three values has no direct points} -body {
    ::gopad::build::direct_points {0 0.24} {5 12 30}
} -returnCodes error -result {the direct runs need three or more drive values on the grid, not '0 0.24'}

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
} -result {capacitance_core_gate {} 0 build/runs/gpiov2/tt_025C_1v80_3v30/capacitance_core_gate capacitance_core_direct capacitance_core_gate 1 build/runs/gpiov2/tt_025C_1v80_3v30/capacitance_core_direct capacitance_held_gate {} 0 build/runs/gpiov2/tt_025C_1v80_3v30/capacitance_held_gate capacitance_held_direct capacitance_held_gate 1 build/runs/gpiov2/tt_025C_1v80_3v30/capacitance_held_direct capacitance_pad_gate {} 0 build/runs/gpiov2/tt_025C_1v80_3v30/capacitance_pad_gate capacitance_pad_direct capacitance_pad_gate 1 build/runs/gpiov2/tt_025C_1v80_3v30/capacitance_pad_direct capacitance_pad_off_gate {} 0 build/runs/gpiov2/tt_025C_1v80_3v30/capacitance_pad_off_gate capacitance_pad_off_direct capacitance_pad_off_gate 1 build/runs/gpiov2/tt_025C_1v80_3v30/capacitance_pad_off_direct pad_ac {} 0 build/runs/gpiov2/tt_025C_1v80_3v30/pad_ac} \
    -match glob -output *

test build-1.4.1 {with the delay step in the pool, each pad set's characterisation deck waits for the delay deck of the middle load} -body {
    build {delay capacitance}
    set found {}
    foreach job $::jobs {
        if {![string match gpiov2/tt_150C_1v80_3v30/*pad* [dict get $job name]]} continue
        set needs [expr {[dict exists $job needs] ? [dict get $job needs] : {}}]
        lappend found [list [file tail [dict get $job name]] [lmap need $needs {file tail $need}] [dict exists $job make]]
    }
    set found
} -result {{capacitance_pad_gate delay_12pF 1} {capacitance_pad_direct capacitance_pad_gate 1} {capacitance_pad_off_gate delay_12pF 1} {capacitance_pad_off_direct capacitance_pad_off_gate 1} {pad_ac {} 0}} \
    -match glob -output *

test build-1.4.1a {the fine-step capacitance decks are the Liberty's sets at a largest step of 5 ps, the pad set waiting for the delay deck in its pool} -body {
    set calls [build {delay capacitance_step}]
    set found {}
    foreach job $::jobs {
        if {[dict get $job step] ne "capacitance_step" || ![string match gpiov2/tt_150C_1v80_3v30/* [dict get $job name]]} continue
        set needs [expr {[dict exists $job needs] ? [dict get $job needs] : {}}]
        set tran [expr {[dict exists $job deck] ? [lindex [regexp -inline -line {^tran .*$} [dict get $job deck]] 0] : "made later"}]
        lappend found [list [file tail [dict get $job name]] [dict get $job case] [lmap need $needs {file tail $need}] $tran]
    }
    list $found [lsearch -all -inline -index 0 $calls capacitance_step]
} -result {{{capacitance_core_step switching {} {tran 100p 154.00000n 0 5p}} {capacitance_pad_step buffer_on delay_12pF {made later}}} {{capacitance_step {gpiov2/tt_025C_1v80_3v30/capacitance_core_step gpiov2/tt_025C_1v80_3v30/capacitance_pad_step}} {capacitance_step {gpiov2/tt_150C_1v80_3v30/capacitance_core_step gpiov2/tt_150C_1v80_3v30/capacitance_pad_step}}}} \
    -match glob -output *

test build-1.4.1b {without the delay step, the fine-step pad deck ramps PAD with the transitions of delay.tsv} -body {
    build capacitance_step
    set job [lindex [lmap job $::jobs {expr {[string match */tt_025C_1v80_3v30/capacitance_pad_step [dict get $job name]] ? $job : [continue]}}] 0]
    list [lindex [regexp -inline -line {^vin_pad .*$} [dict get $job deck]] 0] [lindex [regexp -inline -line {^tran .*$} [dict get $job deck]] 0]
} -result {{vin_pad pad 0 pwl(0.00000n 0 1.00000n 0 4.00000n 3.3 10.00000n 3.3 14.00000n 0)} {tran 100p 20.00000n 0 5p}} -match glob -output *

test build-1.4.2 {without the delay step, the pad sets ramp PAD with the transitions of delay.tsv at the middle drive and load} -body {
    build capacitance
    set found {}
    foreach job $::jobs {
        if {![string match gpiov2/tt_025C_1v80_3v30/capacitance_pad*_gate [dict get $job name]]} continue
        lappend found [lsearch -inline [split [dict get $job deck] \n] {vin_pad *}] [dict get $job slot]
    }
    set found
} -result {{vin_pad pad 0 pwl(0.00000n 0 1.00000n 0 4.00000n 3.3 10.00000n 3.3 14.00000n 0)} 9.0 {vin_pad pad 0 pwl(0.00000n 0 1.00000n 0 4.00000n 3.3 10.00000n 3.3 14.00000n 0)} 9.0} \
    -match glob -output *

test build-1.4.3 {without the delay step or its table, the capacitance step stops naming the table} -body {
    file delete [::gopad::build::dir results gpiov2 tt_150C_1v80_3v30 delay.tsv]
    try {
        build capacitance
    } finally {
        fake_delay
    }
} -returnCodes error -match glob -result {*/results/gpiov2/tt_150C_1v80_3v30/delay.tsv is missing, and PAD's capacitance edges take its OUT to PAD transitions; run the delay step first} \
    -output *

test build-1.4.4 {a garbled transition in delay.tsv stops the step naming the line} -body {
    set file [::gopad::build::dir results gpiov2 tt_025C_1v80_3v30 delay.tsv]
    set f [open $file]
    set text [read $f]
    close $f
    set f [open $file w]
    puts -nonewline $f [string map {"\t1.8\truns" "\t1.8x\truns"} $text]
    close $f
    try {
        build capacitance
    } finally {
        fake_delay
    }
} -returnCodes error -match glob -result {*delay.tsv line 12 column transition_ns: '1.8x' is not a plain decimal number} -output *

test build-1.5 {a direct capacitance deck costs as much as its characterisation deck} -body {
    build capacitance
    set costs [dict create]
    foreach job $::jobs {
        dict set costs [file tail [dict get $job name]] [dict get $job cost]
    }
    list [expr {[dict get $costs capacitance_core_direct] == [dict get $costs capacitance_core_gate]}] \
        [expr {[dict get $costs capacitance_pad_direct] == [dict get $costs capacitance_pad_gate]}]
} -result {1 1} -match glob -output *

test build-1.5.1 {the held decks use the held netlist, whose ports the first stage of each pin extends} -body {
    build capacitance
    set held [lsearch -inline -index 1 [lmap job $::jobs {list $job [file tail [dict get $job name]]}] capacitance_held_gate]
    set deck [dict get [lindex $held 0] deck]
    set netlist [::gopad::build::dir netlist sky130_fd_io__top_gpiov2.held.sp]
    set f [open $netlist]
    set text [read $f]
    close $f
    set f [open [::gopad::build::dir netlist sky130_fd_io__top_gpiov2.first_stage.tsv]]
    set table [split [string trim [read $f]] \n]
    close $f
    list [regexp -line "^\\.include [string map {. \\.} $netlist]\$" $deck] \
        [regexp -line {^\.subckt sky130_fd_io__top_gpiov2__held .* VTRIP_SEL out_b$} $text] \
        [regexp -line {^xdut .* fs_0 sky130_fd_io__top_gpiov2__held$} $deck] \
        [lindex $table 0] [lsearch -inline $table "OUT\t*"] [lsearch -inline $table "OE_N\t*"]
} -result [list 1 1 1 "pin\tdevices\tdiffusion_devices\tnets\tnet_names" "OUT\t2\t0\t1\tout_b" "OE_N\t0\t0\t0\t"] \
    -match glob -output *

test build-1.5.2 {the time step and the merge run at the first corner only} -body {
    build {timestep merge}
    lsort [lmap job $::jobs {dict get $job name}]
} -result {gpiov2/tt_025C_1v80_3v30/merge_unmerged gpiov2/tt_025C_1v80_3v30/timestep_10ps} -match glob -output *

test build-1.5.3 {pins given: their switching characterisation deck alone, at the corners given} -body {
    set ::calls {}
    ::gopad::build::all two capacitance {pins {OUT} corners tt_150C_1v80_3v30}
    list [lmap job $::jobs {dict get $job name}] [dict get [lindex $::jobs 0] pins]
} -result {gpiov2/tt_150C_1v80_3v30/capacitance_core_gate_out OUT} -match glob -output *

test build-1.5.3.1 {decks liberty: the characterisation decks of the switching and buffer-on cases alone} -body {
    ::gopad::build::all two capacitance {decks liberty corners tt_025C_1v80_3v30}
    lmap job $::jobs {list [file tail [dict get $job name]] [dict get $job case] [dict exists $job needs]}
} -result {{capacitance_core_gate switching 0} {capacitance_pad_gate buffer_on 0}} -match glob -output *

test build-1.5.3.2 {decks takes all or liberty} -body {
    ::gopad::build::all two capacitance {decks some}
} -returnCodes error -result {--decks takes all or liberty, not 'some'}

test build-1.5.4 {a pin that no core set holds is an error naming the core pins} -body {
    ::gopad::build::all two capacitance {pins {PAD}}
} -returnCodes error -result {--pins: PAD is not a core pin of gpiov2 (core pins: OUT, OE_N, DM[2], DM[1], DM[0], SLOW, INP_DIS, IB_MODE_SEL, VTRIP_SEL, HLD_OVR, ANALOG_EN, ANALOG_SEL, ANALOG_POL, ENABLE_VDDIO, HLD_H_N, ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VSWITCH_H)}

test build-1.5.5 {a corner that the grid does not build is an error} -body {
    ::gopad::build::all two capacitance {corners tt_125C_1v80_3v30}
} -returnCodes error -result {corner tt_125C_1v80_3v30 is not a Liberty corner of grid two (tt_025C_1v80_3v30, tt_150C_1v80_3v30)}

test build-1.5.6 {an unknown build option is an error} -body {
    ::gopad::build::all two capacitance {pin OUT}
} -returnCodes error -result {unknown build option 'pin'}

test build-1.6 {an unknown step is an error before anything runs} -body {
    list [catch {build {delay nonsense}} message] $message $::calls
} -result {1 {unknown step 'nonsense' (steps: netlist, delay, capacitance, direct, timestep, merge, capacitance_step, liberty, map, unseen, ring)} {}}

puts "build: settings refused before anything starts"

foreach {id steps options message} {
    7.1 liberty {pins OUT}
        {--pins applies to the capacitance step, which this build leaves out (steps: liberty)}
    7.2 liberty {pins NOPE}
        {--pins: NOPE is not a core pin of gpiov2 (core pins: OUT, OE_N, *)}
    7.3 {delay liberty} {decks liberty}
        {--decks applies to the capacitance step, which this build leaves out (steps: delay, liberty)}
    7.4 delay {reuse extraction}
        {--reuse applies to the netlist step, which this build leaves out (steps: delay)}
    7.5 netlist {reuse magic}
        {--reuse takes extraction, not 'magic'}
    7.6 capacitance {pins OUT decks liberty}
        {--pins runs the switching deck of its pins alone, so it takes no --decks}
    7.7 {map unseen} {corners tt_150C_1v80_3v30}
        {--corners picks the Liberty corners, at which none of the steps map, unseen is built}
    7.8 {delay delay} {}
        {--steps names delay twice}
    7.9 capacitance {pins {OUT OE_N OUT}}
        {--pins names OUT twice}
    7.10 delay {corners {tt_150C_1v80_3v30 tt_150C_1v80_3v30}}
        {--corners names tt_150C_1v80_3v30 twice}
    7.11 delay {corners tt_n40C_1v80_3v30}
        {corner tt_n40C_1v80_3v30 is not a Liberty corner of grid two (tt_025C_1v80_3v30, tt_150C_1v80_3v30)}
} {
    test build-$id "refused: steps [list $steps] options [list $options]" -body {
        set ::calls {}
        list [catch {::gopad::build::all two $steps $options} message] $message $::calls
    } -match glob -result [list 1 $message {}]
}

test build-7.12 {settings that hold: the plan of a build} -body {
    set plan [::gopad::build::plan two {netlist capacitance liberty} {pins {OE_N OUT} corners tt_150C_1v80_3v30 reuse extraction}]
    list [dict get $plan want] [dict get $plan pins] [dict get $plan decks] [dict get $plan reuse] [dict get $plan grid corners]
} -result {{netlist capacitance liberty} {OE_N OUT} all extraction tt_150C_1v80_3v30}

test build-7.13 {every step when none is named, so every option has its step, and no ring on a grid without one} -body {
    dict get [::gopad::build::plan two {} {pins OUT reuse extraction corners tt_025C_1v80_3v30}] want
} -result {netlist delay capacitance direct timestep merge capacitance_step liberty map unseen} -output "build two: the grid has no pad ring, so the ring step is left out\n"

test build-7.13b {the ring step named on a grid without a ring fails; the CI grid keeps it} -body {
    list [catch {::gopad::build::plan two {ring} {}} message] $message [lindex [dict get [::gopad::build::plan ci {} {}] want] end]
} -result {1 {grid two has no pad ring, so the ring step cannot run} ring}

test build-7.13d {the ring step fails before anything starts on a grid of two pads} -body {
    set saved $::gopad::grids
    dict set ::gopad::grids ci pads {gpiov2 gpiov2b}
    set code [catch {::gopad::build::plan ci {ring} {}} message]
    set ::gopad::grids $saved
    list $code $message
} -result {1 {grid ci has the pads gpiov2, gpiov2b, and the ring is built of one}}

test build-7.13c {the ring's decks are made before any Liberty exists, the enable pattern over two, each marked first and heavy} -body {
    set ring [::gopad::ring::spec [dict get $::gopad::grids ci]]
    set jobs [::gopad::build::ring_jobs gpiov2 $ring]
    list [file exists [::gopad::build::dir liberty]] [lmap job $jobs {file tail [dict get $job dir]}] [lsort -unique [lmap job $jobs {dict get $job first}]] \
        [lsort -unique [lmap job $jobs {dict get $job heavy}]] [dict get [lindex $jobs 0] loads P2]
} -result {0 {ring_single ring_together ring_staggered ring_enable_1 ring_enable_2} 1 1 10.5}

test build-7.14 {an unknown grid names the grids} -body {
    ::gopad::build::plan nokit {}
} -returnCodes error -result {unknown grid 'nokit' (known: ci, full, two)}

puts "build: direct capacitance deck made from its characterisation run"

# A made-up PAD characterisation run in 9 ns slots: 0.2 ns ramps of 3.3 V at 1 ns and 10 ns, sampled every 10 ps
proc pad_gate_run {dir} {
    file mkdir $dir
    set f [open [file join $dir pins.txt] w]
    for {set k 0} {$k <= 1900} {incr k} {
        set t [expr {$k * 0.01}]
        set v [expr {$t < 1.0 ? 0 : $t < 1.2 ? 16.5 * ($t - 1.0) : $t < 10.0 ? 3.3 : $t < 10.2 ? 3.3 - 16.5 * ($t - 10.0) : 0}]
        puts $f [format "%.6e %.6e" [expr {$t * 1e-9}] $v]
    }
    close $f
    set f [open [file join $dir measures.txt] w]
    foreach {edge before after charge settle} {rise 0 3.3 1e-11 1.5e-9 fall 3.3 0 -1e-11 10.5e-9} {
        foreach {name value} [list vb $before va $after ts $settle q $charge ql 0 s 1.2e-10 qe 0] {
            puts $f "${name}_pad_$edge = $value"
        }
    }
    close $f
}

# The PAD direct job of the tt corner, its PAD edges from delay.tsv
proc pad_direct_job {} {
    set point [::gopad::build::pad_edge_point gpiov2 tt_025C_1v80_3v30 {0 0.24 0.53} {5 12 20 30}]
    foreach job [::gopad::build::capacitance_jobs gpiov2 tt_025C_1v80_3v30 $point 0] {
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
        [regexp {\nlet ts_pad_rise = 1\.50*[0-9]?e-9\n} $deck] [regexp {\nlet ts_pad_fall = 1\.050*[0-9]?e-8\n} $deck] \
        [llength [dict get $made names]] [dict keys [dict get $made edges]]
} -result {1 1 1 14 {pad_rise pad_fall}}

# A made-up delay run at the middle drive: OUT to PAD rises in 1.8 ns and falls in 2.4 ns, PAD
# settled before every edge and held by the driver before each disable edge
proc delay_run {dir k} {
    file mkdir $dir
    set f [open [file join $dir measures.txt] w]
    foreach name [::gopad::bench::delay_names $k] {
        set value 1e-9
        switch -glob -- $name {
            t_out_rise_* { set value 1.8e-9 }
            t_out_fall_* { set value 2.4e-9 }
            i_dis_high_* { set value -3.2e-3 }
            i_dis_low_* { set value 3.2e-3 }
            g_out_fall_* - g_en_fall_* - g_pull_high_* { set value 3.3 }
        }
        puts $f "$name = $value"
    }
    # The operating point of each disable's state, as the driver holds it before the edge
    puts $f "oi_dis_high_$k = -3.2e-3\nov_dis_high_$k = 1e-9\noi_dis_low_$k = 3.2e-3\nov_dis_low_$k = 1e-9"
    close $f
}

test build-2.3 {a pad set made in the pool ramps PAD with the transitions of the delay run it waits for} -body {
    set point [::gopad::build::pad_edge_point gpiov2 tt_150C_1v80_3v30 {0 0.24 0.53} {5 12 20 30}]
    set job [lsearch -inline -index 1 [lmap job [::gopad::build::capacitance_jobs gpiov2 tt_150C_1v80_3v30 $point 1] {
        list $job [file tail [dict get $job name]]}] capacitance_pad_off_gate]
    set job [lindex $job 0]
    delay_run [file join $scratch delay] 1
    set deck [{*}[dict get $job make] [dict create [dict get $point job] [dict create status ok dir [file join $scratch delay]]]]
    set made [dict get $::gopad::build::made [dict get $job name]]
    list $point [lsearch -inline [split $deck \n] {vin_pad *}] [dict get $made slot] [dict keys [dict get $made edges]]
} -result {{drive 1 drive_pf 0.24 load 12 job gpiov2/tt_150C_1v80_3v30/delay_12pF} {vin_pad pad 0 pwl(0.00000n 0 1.00000n 0 4.00000n 3.3 10.00000n 3.3 14.00000n 0)} 9.0 {pad_rise pad_fall}} \
    -match glob -output {*ramps PAD in 1.8 ns rising and 2.4 ns falling*}

test build-2.4 {a delay run without the middle drive's measures fails the pad set's deck maker naming its folder} -body {
    set point [::gopad::build::pad_edge_point gpiov2 tt_150C_1v80_3v30 {0 0.24 0.53} {5 12 20 30}]
    set job [lindex [lsearch -inline -index 1 [lmap job [::gopad::build::capacitance_jobs gpiov2 tt_150C_1v80_3v30 $point 1] {
        list $job [file tail [dict get $job name]]}] capacitance_pad_gate] 0]
    delay_run [file join $scratch delay0] 0
    {*}[dict get $job make] [dict create [dict get $point job] [dict create status ok dir [file join $scratch delay0]]]
} -returnCodes error -match glob -result {run */delay0: measure(s) missing or failed: s_en_rise_1*}

test build-2.2 {a needed run without measures fails the deck maker naming its folder} -body {
    set job [pad_direct_job]
    set gate [lindex [dict get $job needs] 0]
    file mkdir [file join $scratch empty]
    {*}[dict get $job make] [dict create $gate [dict create status ok dir [file join $scratch empty]]]
} -returnCodes error -match glob -result {run */empty wrote no measures.txt*}

puts "build: map and unseen points"

# Short names of jobs: run folder, points and load
proc job_summary {jobs} {
    lmap job $jobs {
        list [file tail [dict get $job name]] [llength [dict get $job points]] [dict get $job load]
    }
}

test build-3.1 {the ci map: a deck a load and VDDIO droop with every VCCD droop, a 10 ps point, a delay-bench point, four unseen points} -body {
    set spec [::gopad::build::map_spec [::gopad::build::grid ci]]
    list [dict get $spec corners] [job_summary [::gopad::build::map_jobs gpiov2 tt_150C_1v80_3v30 $spec]] \
        [job_summary [::gopad::build::unseen_jobs gpiov2 tt_150C_1v80_3v30 $spec]]
} -result {tt_150C_1v80_3v30 {{map_5pF_vddio-10 3 5} {map_5pF_vddio0 3 5} {map_5pF_vddio10 3 5} {map_9pF_vddio-10 3 9} {map_9pF_vddio0 3 9} {map_9pF_vddio10 3 9} {map_12pF_vddio-10 3 12} {map_12pF_vddio0 3 12} {map_12pF_vddio10 3 12} {map_20pF_vddio-10 3 20} {map_20pF_vddio0 3 20} {map_20pF_vddio10 3 20} {map_30pF_vddio-10 3 30} {map_30pF_vddio0 3 30} {map_30pF_vddio10 3 30} {map_timestep_10ps 1 12} {map_delay_bench 1 12}} {{unseen_u1 1 15} {unseen_u2 1 8} {unseen_u3 1 22} {unseen_u4 1 9.5}}}

test build-3.2 {the full map holds every point of its axes once at each of the four corners} -body {
    set spec [::gopad::build::map_spec [::gopad::build::grid full]]
    set found {}
    foreach cornername [dict get $spec corners] {
        set points {}
        foreach job [::gopad::build::map_jobs gpiov2 $cornername $spec] {
            if {[dict get $job kind] ne "grid"} continue
            foreach point [dict get $job points] {
                lappend points [list [dict get $point vddio_droop_pct] [dict get $point vccd_droop_pct] [dict get $job load]]
            }
        }
        lappend found $cornername [llength $points] [llength [lsort -unique $points]]
    }
    set found
} -result {tt_n40C_1v80_3v30 245 245 tt_025C_1v80_3v30 245 245 tt_125C_1v80_3v30 245 245 tt_150C_1v80_3v30 245 245}

test build-3.3 {a grid without a map, or a map axis that does not increase, is an error} -body {
    set bad [dict get $::gopad::grids ci map]
    dict set bad load_pf {5 30 12}
    list [catch {::gopad::build::map_spec [::gopad::build::grid two]} a] $a \
        [catch {::gopad::build::map_spec [dict create map $bad]} b] $b
} -result {1 {the grid has no map} 1 {load_pf does not increase: 30 is followed by 12 (index 5 30 12)}}

# Measures of every point of a map job, each delay and transition from the point's own supplies
proc map_run {job} {
    file mkdir [dict get $job dir]
    set f [open [file join [dict get $job dir] measures.txt] w]
    set k 0
    foreach point [dict get $job points] {
        set base [expr {1e-9 * (1 + [dict get $point vddio_droop_pct] / 100.0 + [dict get $point vccd_droop_pct] / 1000.0 + [dict get $job load] / 10.0)}]
        foreach name [::gopad::bench::delay_names $k] {
            set value $base
            if {[string match i_dis_high_* $name]} {
                set value -3e-3
            } elseif {[string match i_dis_low_* $name]} {
                set value 3e-3
            } elseif {[string match s_* $name]} {
                # buf_4's own edge at the pin, apart from every delay
                set value [expr {$base / 4.0}]
            } elseif {[regexp {^g_(out_fall|en_fall|pull_high)_} $name]} {
                # PAD settled at the point's own VDDIO before these
                set value [expr {3.3 * (1 - [dict get $point vddio_droop_pct] / 100.0)}]
            }
            puts $f "$name = $value"
        }
        # The driver settled: its operating point holds what the transient held before each disable
        puts $f "oi_dis_high_$k = -3e-3\noi_dis_low_$k = 3e-3\nov_dis_high_$k = $base\nov_dis_low_$k = $base"
        incr k
    }
    close $f
}

test build-3.4 {map_collect writes the map with every point, load fastest, read back by the map reader} -body {
    set spec [dict create corners {tt_150C_1v80_3v30} vddio_droop_pct {0 10} vccd_droop_pct {0 10} load_pf {5 12} unseen {}]
    set jobs [::gopad::build::map_jobs gpiov2 tt_150C_1v80_3v30 $spec]
    foreach job $jobs {
        map_run $job
    }
    set jobs [lmap job $jobs {dict set job core 10.0}]
    ::gopad::build::map_collect gpiov2 tt_150C_1v80_3v30 $spec $jobs
    set map [::gopad::map::read [::gopad::build::dir map sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map]]
    set f [open [::gopad::build::dir map sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map] r]
    set lines [split [string trim [read $f]] \n]
    close $f
    list [llength $lines] [lrange [split [lindex $lines 1] \t] 0 3] [lrange [split [lindex $lines 2] \t] 0 2] \
        [llength [dict get $map columns]] [format %.4f [dict get [::gopad::map::lookup $map 10 0 12] out_pad_fall_delay_ns]] \
        [format %.4f [dict get [::gopad::map::lookup $map 10 0 12] out_pad_rise_pin_transition_ns]] \
        [format %.4f [dict get [::gopad::map::lookup $map 10 0 12] oe_pad_disable_fall_pin_transition_ns]]
} -result {9 {0 0 5 1.5} {0 0 12} 16 2.3000 0.5750 0.5750} -output {*map: * 8 points*} -match glob

test build-3.5 {a map point that no run gave is an error naming it} -body {
    set spec [dict create corners {tt_150C_1v80_3v30} vddio_droop_pct {0 10} vccd_droop_pct {0 10} load_pf {5 12} unseen {}]
    set jobs [::gopad::build::map_jobs gpiov2 tt_150C_1v80_3v30 $spec]
    foreach job $jobs {
        map_run $job
    }
    set jobs [lmap job $jobs {dict set job core 10.0}]
    dict set spec load_pf {5 12 30}
    ::gopad::build::map_collect gpiov2 tt_150C_1v80_3v30 $spec $jobs
} -returnCodes error -result {map of gpiov2 at tt_150C_1v80_3v30: no run gave the point 0% VDDIO, 0% VCCD droop, 30 pF}

file delete -force $scratch
cleanupTests
