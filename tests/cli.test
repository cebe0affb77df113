# Command-line tests
package require tcltest 2.5
namespace import -force ::tcltest::*

set project [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_cli_[pid]]
file delete -force $scratch
file mkdir $scratch

# A copy of the program, so that a bad case that slips through writes no build of the project
set copy [file join $scratch copy]
file mkdir $copy
foreach name {gopad lib pads decks corners.tcl signoff} {
    file copy [file join $project $name] [file join $copy $name]
}

# Stand-ins for every tool the program starts: each leaves a mark and fails
set bin [file join $scratch bin]
set marks [file join $scratch marks]
file mkdir $bin
foreach tool {magic netgen ngspice sta yosys} {
    set f [open [file join $bin $tool] w]
    puts $f "#!/bin/sh\necho $tool >> '$marks'\nexit 1"
    close $f
    file attributes [file join $bin $tool] -permissions 0755
}

# Run the copy as a command with the stand-ins first on the PATH: {status first-error-line marks build}
proc gopad {args} {
    file delete -force $::marks [file join $::copy build]
    set command [list env PATH=$::bin:$::env(PATH)]
    while {[regexp {^[A-Z_]+=} [lindex $args 0]]} {
        lappend command [lindex $args 0]
        set args [lrange $args 1 end]
    }
    set status 0
    if {[catch {exec {*}$command [info nameofexecutable] [file join $::copy gopad] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "running gopad failed: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status [lindex [split $output \n] 0] [file exists $::marks] [file exists [file join $::copy build]]]
}

puts "cli: every bad command line fails before any tool starts"

# The first five are the cases the issue found
foreach {id arguments message} {
    1.1  {costs --grid full}                     {unknown option '--grid' (options: none)}
    1.2  {netlist extra}                         {unexpected argument 'extra' (options: none)}
    1.3  {report-netlist extra words}            {unexpected argument 'extra' (options: none)}
    1.4  {build --steps liberty --steps delay}   {option '--steps' is given twice}
    1.5  {build --steps liberty --pins NOPE}     {--pins: NOPE is not a core pin of gpiov2 (core pins: OUT, OE_N, *)}
    1.6  {build --steps liberty --pins OUT}      {--pins applies to the capacitance step, which this build leaves out (steps: liberty)}
    1.7  {build --grid nokit}                    {unknown grid 'nokit' (known: ci, full)}
    1.8  {build --steps liberty,nonsense}        {unknown step 'nonsense' (steps: netlist, delay, capacitance, direct, timestep, merge, capacitance_step, liberty, map, unseen, ring)}
    1.9  {build --corners tt_125C_1v80_3v30}     {corner tt_125C_1v80_3v30 is not a Liberty corner of grid ci (tt_025C_1v80_3v30, tt_150C_1v80_3v30)}
    1.10 {build --decks some}                    {--decks takes all or liberty, not 'some'}
    1.11 {build --reuse magic}                   {--reuse takes extraction, not 'magic'}
    1.12 {build --steps liberty,}                {--steps holds an empty item in 'liberty,'}
    1.13 {build --steps {}}                      {option '--steps' needs a value, it was given an empty one}
    1.14 {build --grid}                          {option '--grid' needs a value}
    1.15 {build ci}                              {unexpected argument 'ci' (options: --corners, --decks, --grid, --pins, --reuse, --steps)}
    1.16 {build --grids ci}                      {unknown option '--grids' (options: --corners, --decks, --grid, --pins, --reuse, --steps)}
    1.17 {build --pins OUT,OUT}                  {--pins names OUT twice}
    1.18 {build --steps map --corners tt_150C_1v80_3v30} {--corners picks the Liberty corners, at which none of the steps map is built}
    1.19 {run --grid ci}                         {unknown option '--grid' (options: none)}
    1.20 {waveform now}                          {unexpected argument 'now' (options: none)}
    1.21 {nokit}                                 {unknown command 'nokit' (commands: run, build, netlist, costs, report-netlist, waveform)}
    1.22 {}                                      {no command given}
    1.23 {GOPAD_JOBS=0 netlist}                  {GOPAD_JOBS: '0' must be greater than zero}
    1.24 {GOPAD_JOBS=two run}                    {GOPAD_JOBS: 'two' is not a plain decimal number}
    1.25 {GOPAD_JOBS=0x3 build --steps delay}    {GOPAD_JOBS: '0x3' is not a plain decimal number}
    1.26 {GOPAD_JOBS=1.5 costs}                  {GOPAD_JOBS: '1.5' is not a whole number}
} {
    test cli-$id "gopad [list $arguments] fails with status 2 and starts nothing" -body {
        gopad {*}$arguments
    } -match glob -result [list 2 "gopad: $message" 0 0]
}

test cli-1.27 {the stand-ins leave their mark when a tool is started, so the cases above would see one} -body {
    exec env PATH=$bin:$::env(PATH) sh -c {magic -dnull; ngspice -b deck.sp; true}
    file exists $marks
} -result 1

puts "cli: command lines that hold"

# The copy's command-line procs, without running it (the program sets root to the copy)
source [file join $copy gopad]

foreach {id arguments command} {
    2.1 {run}                          {::gopad::build::all ci {}}
    2.2 {build}                        {::gopad::build::all ci {} {}}
    2.3 {build --grid full --steps map,unseen} {::gopad::build::all full {map unseen} {}}
    2.4 {build --grid ci --steps netlist,delay,capacitance,liberty --decks liberty}
        {::gopad::build::all ci {netlist delay capacitance liberty} {decks liberty}}
    2.5 {build --steps capacitance,liberty --pins OUT,OE_N --corners tt_150C_1v80_3v30}
        {::gopad::build::all ci {capacitance liberty} {pins {OUT OE_N} corners tt_150C_1v80_3v30}}
    2.6 {build -steps netlist -reuse extraction}  {::gopad::build::all ci netlist {reuse extraction}}
    2.7 {costs}                        {::gopad::build::costs ci}
    2.8 {report-netlist}               {puts [::gopad::netlist::report]}
    2.9 {waveform}                     {puts [::gopad::build::waveform]}
} {
    test cli-$id "gopad [list $arguments] parses" -body {
        ::gopad::cli::parse $arguments
    } -result $command
}

# The command lines that the Makefile and the fault builds of signoff/gopad-tt_025C_1v80_3v30.toml give
foreach {id arguments command} {
    2.11 {build --grid ci --steps capacitance,direct,timestep,merge,map,unseen}
         {::gopad::build::all ci {capacitance direct timestep merge map unseen} {}}
    2.12 {build --steps liberty}
         {::gopad::build::all ci liberty {}}
    2.13 {build --grid ci --steps netlist,capacitance,liberty --reuse extraction --corners tt_025C_1v80_3v30 --pins OUT}
         {::gopad::build::all ci {netlist capacitance liberty} {reuse extraction corners tt_025C_1v80_3v30 pins OUT}}
} {
    test cli-$id "gopad [list $arguments] parses" -body {
        ::gopad::cli::parse $arguments
    } -result $command
}

test cli-2.10 {netlist builds the ci grid's netlists} -body {
    lassign [::gopad::cli::parse netlist] command grid
    list $command [dict get $grid pads]
} -result {::gopad::build::netlists gpiov2}

puts "cli: Magic of the netlist step finds the kit with PDK_ROOT and PDK unset"

# Extract the kit's sky130_fd_sc_hd__inv_1 with the netlist step's own proc in a child with
# PDK_ROOT and PDK unset and a fresh HOME; the child loads the program, or only the package
proc extract_child {name load} {
    set work [file join $::scratch $name]
    file mkdir [file join $work home]
    set script [file join $work child.tcl]
    set f [open $script w]
    if {$load eq "gopad"} {
        puts $f [list source [file join $::project gopad]]
    } else {
        puts $f [list lappend auto_path [file join $::project lib]]
        puts $f "package require gopad"
    }
    puts $f {puts "PDK_ROOT=[expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : {unset}}]"}
    puts $f "puts \[[list ::gopad::netlist::extract sky130_fd_sc_hd__inv_1 [file join $work extract]]\]"
    close $f
    set status [catch {exec env -u PDK_ROOT -u PDK HOME=[file join $work home] [info nameofexecutable] $script 2>@1} output]
    return [list $status $output [file join $work extract]]
}

test cli-3.1 {started from the program, Magic loads sky130A and extracts the cell} -body {
    lassign [extract_child program gopad] status output work
    set f [open [file join $work sky130_fd_sc_hd__inv_1.c.spice]]
    set text [read $f]
    close $f
    list $status [lindex [split $output \n] 0] [regexp -line {^\* NGSPICE file created from sky130_fd_sc_hd__inv_1\.ext - technology: sky130A$} $text] \
        [regexp -line {^X\d+ Y A VGND VNB sky130_fd_pr__nfet_01v8 } $text] [regexp -line {^C\d+ } $text]
} -result {0 PDK_ROOT=/opt/pdk 1 1 1}

test cli-3.2 {without the program's start-up the same proc fails, because the kit's magicrc looks under HOME} -body {
    lassign [extract_child package package] status output work
    set f [open [file join $work magic.log]]
    set log [read $f]
    close $f
    list $status [string match "*Magic extraction of sky130_fd_sc_hd__inv_1 failed in *: no end line in magic.log*" $output] \
        [regexp {Could not find file '[^']*/home/\.ciel/[^']*/sky130A\.tech'} $log]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
