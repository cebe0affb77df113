# Arcs check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gopad
source [file join $root corners.tcl]
source [file join $root pads gpiov2.tcl]
source [file join $root lib check arcs.tcl]
set cases [file join $root tests cases arcs]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_arcs_[pid]]
file mkdir $scratch

# Liberty of the made-up results
set lib [file join $scratch sky130_fd_io__top_gpiov2__tt_025C_1v80_3v30.lib]
set corner [dict get $::gopad::corners tt_025C_1v80_3v30]
dict set corner name tt_025C_1v80_3v30
::gopad::liberty::write [::gopad::pads::load gpiov2] $corner \
    [file join $root tests cases liberty tt_025C_1v80_3v30] $lib
set library [::gopad::check::read_liberty $lib]

# A direct row of the disable arc
proc row {edge point slew load delay {line 2}} {
    dict create line $line arc oe_pad_disable related_pin OE_N timing_type three_state_disable \
        edge $edge slew_ns $slew load_pf $load delay_ns $delay transition_ns 0 point $point
}

# Values of the made-up cell_rise table: grid (0.41123 ns, 12 pF) and the middle of the last
# interval in both axes, (0.67201 ns, 21 pF), the mean of its four corners
set grid 1.38914
set between [expr {(1.38914 + 1.45617 + 1.46211 + 1.55271) / 4.0}]

puts "check_arcs: reading signoff's notes"

test check_arcs-1.1 {a note names a timing type not simulated} -body {
    ::gopad::check::arcs::noted [file join $cases report_disable.json]
} -result {arcs {} types three_state_disable pins {} more 0 judged {}}

test check_arcs-1.1b {a note names arcs by their edges} -body {
    dict get [::gopad::check::arcs::noted [file join $cases report_edges.json]] arcs
} -result {{OE_N rise PAD}}

test check_arcs-1.1c {a note names pin capacitances and hides more} -body {
    ::gopad::check::arcs::noted [file join $cases report_caps.json]
} -result {arcs {} types {} pins {ANALOG_EN {DM[2]}} more 1 judged {}}

test check_arcs-1.1d {an arcs check that ended in an error fails} -body {
    ::gopad::check::arcs::noted [file join $cases report_error.json]
} -returnCodes error -match glob -result {*did not run to its end*}

test check_arcs-1.2 {no such note names nothing} -body {
    ::gopad::check::arcs::noted [file join $cases report_none.json]
} -result {arcs {} types {} pins {} more 0 judged {}}

test check_arcs-1.3 {a note that hides arcs behind "more" fails} -body {
    ::gopad::check::arcs::noted [file join $cases report_more.json]
} -returnCodes error -match glob -result {*hides arcs behind 'more'*}

test check_arcs-1.4 {a note that cannot be read fails} -body {
    ::gopad::check::arcs::noted [file join $cases report_unread.json]
} -returnCodes error -match glob -result {*cannot read what this note names*}

test check_arcs-1.5 {a report with no arcs check fails} -body {
    ::gopad::check::arcs::noted [file join $cases report_no_arcs.json]
} -returnCodes error -match glob -result {*has no arcs check*}

test check_arcs-1.6 {a report that is not JSON fails} -body {
    ::gopad::check::arcs::noted [file join $cases report_garbled.json]
} -returnCodes error -match glob -result {*cannot be read as JSON*}

test check_arcs-1.7 {a missing report fails} -body {
    ::gopad::check::arcs::noted [file join $cases none.json]
} -returnCodes error -match glob -result {*does not exist; run signoff first}

puts "check_arcs: direct runs against the tables"

test check_arcs-2.1 {the grid point and the middle of the last interval read the table exactly} -body {
    set result [::gopad::check::arcs::compare $library \
        [list [row rise grid 0.41123 12 $grid] [row rise between 0.67201 21 $between]] {{OE_N rise PAD}}]
    list [dict get $result problems] [lmap r [dict get $result results] {
        if {[dict get $r table] ne "cell_rise"} continue
        format %.6f [expr {abs([dict get $r error])}]
    }]
} -result {{} {0.000000 0.000000}}

test check_arcs-2.2 {a direct run just past 5% from the table fails, just under passes} -body {
    set result [::gopad::check::arcs::compare $library \
        [list [row rise grid 0.41123 12 [expr {$grid / 1.0501}]] [row rise between 0.67201 21 [expr {$between / 1.0499}]]] {{OE_N rise PAD}}]
    lmap r [dict get $result results] {
        if {[dict get $r table] ne "cell_rise"} continue
        list [dict get $r point] [dict get $r ok]
    }
} -result {{grid 0} {between 1}}

test check_arcs-2.3 {a direct run below the table by just past 5% fails too} -body {
    set result [::gopad::check::arcs::compare $library \
        [list [row rise grid 0.41123 12 [expr {$grid / 0.9499}]] [row rise between 0.67201 21 [expr {$between / 0.9501}]]] {{OE_N rise PAD}}]
    lmap r [dict get $result results] {
        if {[dict get $r table] ne "cell_rise"} continue
        dict get $r ok
    }
} -result {0 1}

test check_arcs-2.4 {a zero transition is judged by the 2 ps floor} -body {
    set r [lindex [dict get [::gopad::check::arcs::compare $library \
        [list [row rise grid 0.41123 12 $grid] [row rise between 0.67201 21 $between]] {{OE_N rise PAD}}] results] 1]
    list [dict get $r table] [dict get $r bound] [dict get $r ok]
} -result {rise_transition 0.002 1}

test check_arcs-2.5 {a noted arc with no point between grid points is not covered} -body {
    dict get [::gopad::check::arcs::compare $library [list [row rise grid 0.41123 12 $grid]] {{OE_N rise PAD}}] problems
} -match glob -result {*direct runs cover grid, not a grid point and a point between*}

test check_arcs-2.6 {a noted arc that the Liberty does not hold is a problem} -body {
    dict get [::gopad::check::arcs::compare $library {} {{SLOW rise PAD}}] problems
} -match glob -result {*signoff notes SLOW rise to PAD, which * does not hold*}

test check_arcs-2.7 {a direct value that is not a number is an error} -body {
    ::gopad::check::arcs::compare $library \
        [list [row rise grid 0.41123 12 fast] [row rise between 0.67201 21 $between]] {{OE_N rise PAD}}
} -returnCodes error -match glob -result {*delay_ns is not a number}

test check_arcs-2.8 {OE_N falling names the enable arc, which the disable rows do not cover} -body {
    dict get [::gopad::check::arcs::compare $library \
        [list [row rise grid 0.41123 12 $grid] [row rise between 0.67201 21 $between]] {{OE_N fall PAD}}] problems
} -result {{OE_N to PAD three_state_enable: direct runs cover no point, not a grid point and a point between}}

test check_arcs-2.9 {every arc of a noted timing type is compared} -body {
    set result [::gopad::check::arcs::compare $library \
        [list [row rise grid 0.41123 12 $grid] [row rise between 0.67201 21 $between]] {{* * three_state_disable}}]
    list [dict get $result problems] [llength [dict get $result results]]
} -result {{} 4}

test check_arcs-2.10 {every capacitive pin needs direct rows of both edges, of the case that the Liberty holds} -body {
    set rows [list [dict create pin OUT edge rise case switching method direct] \
        [dict create pin OUT edge fall case switching method gate] [dict create pin OUT edge fall case held method direct]]
    set gaps [::gopad::check::arcs::capacitance_gaps $library $rows {ANALOG_EN}]
    list [lsearch -inline $gaps {*fall capacitance of OUT}] [lsearch -inline $gaps {*rise capacitance of OUT}]
} -result {{no direct run of the fall capacitance of OUT} {}}

test check_arcs-2.11 {a noted capacitance of a pin the Liberty does not give is a problem} -body {
    lsearch -inline [::gopad::check::arcs::capacitance_gaps $library {} {NOKIT_PIN}] {signoff notes*}
} -match glob -result {signoff notes the capacitance of NOKIT_PIN, which * does not give}

test check_arcs-2.12 {edges that signoff's items do not judge, a disable never judged} -body {
    set when {DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS}
    set judged [list "delay OUT-PAD@!OE_N&$when fall" "slew OUT-PAD@!OE_N&$when fall" \
        "delay OUT-PAD@!OE_N&$when rise" "delay OE_N-PAD@$when rise" "slew OE_N-PAD@$when rise"]
    ::gopad::check::arcs::unjudged $library $judged
} -result {{OUT PAD combinational} rise {OE_N PAD three_state_enable} fall {OE_N PAD three_state_disable} {rise fall}}

test check_arcs-2.13 {only the unjudged edges are compared} -body {
    set result [::gopad::check::arcs::compare $library \
        [list [row rise grid 0.41123 12 $grid] [row rise between 0.67201 21 $between] [row fall grid 0.41533 12 9.9]] \
        {{* * three_state_disable}} {{OE_N PAD three_state_disable} rise}]
    lsort -unique [lmap r [dict get $result results] {dict get $r table}]
} -result {cell_rise rise_transition}

test check_arcs-2.14 {items are read from the report} -body {
    dict get [::gopad::check::arcs::noted [file join $cases report_items.json]] judged
} -result {{delay OUT-PAD@!OE_N fall} {slew OUT-PAD@!OE_N fall}}

puts "check_arcs: command line"

test check_arcs-3.1 {both --report and --arcs is an error} -body {
    ::gopad::check::command ::gopad::check::arcs::main [list --report [file join $cases report_none.json] \
        --arcs {{OE_N rise PAD}} --results $scratch --liberty $scratch --out [file join $scratch o.md]]
} -result 2 -errorOutput {*give either --report*} -match glob

test check_arcs-3.2 {an --arcs entry that is not a triple is an error} -body {
    ::gopad::check::command ::gopad::check::arcs::main [list --arcs {{OE_N PAD}} \
        --results $scratch --liberty $scratch --out [file join $scratch o.md]]
} -result 2 -errorOutput {*wants {related edge pin} triples*} -match glob

test check_arcs-3.3 {a report whose items judge nothing needs direct runs of every arc} -body {
    ::gopad::check::command ::gopad::check::arcs::main [list --report [file join $cases report_none.json] \
        --results $scratch --liberty $scratch --out [file join $scratch o.md]]
} -result 2 -errorOutput {*direct.tsv does not exist*} -match glob

test check_arcs-3.4 {a folder with no Liberty fails} -body {
    file mkdir [file join $scratch empty]
    ::gopad::check::command ::gopad::check::arcs::main [list --report [file join $cases report_none.json] \
        --results $scratch --liberty [file join $scratch empty] --out [file join $scratch o.md]]
} -result 2 -errorOutput {*no Liberty in*} -match glob

file delete -force $scratch
cleanupTests
