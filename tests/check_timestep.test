# Time step check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib check timestep.tcl]

# One row of either table
proc row {arc edge delay {transition 1.0} {load 12} {drive 1}} {
    dict create line 2 arc $arc edge $edge drive $drive load_pf $load delay_ns $delay transition_ns $transition
}

puts "timestep: compare"

test timestep-1.1 {an error just past 1% fails, just under passes, in both directions} -body {
    set coarse [list [row out_pad rise 1.0101] [row out_pad fall 0.9899] [row oe_pad_enable rise 1.0099] [row oe_pad_enable fall 0.9901]]
    set fine [list [row out_pad rise 1.0] [row out_pad fall 1.0] [row oe_pad_enable rise 1.0] [row oe_pad_enable fall 1.0]]
    lmap r [::gopad::check::timestep::compare $coarse $fine] {
        if {[dict get $r kind] ne "delay_ns"} continue
        dict get $r ok
    }
} -result {0 0 1 1}

test timestep-1.2 {a disable's zero transition is not compared} -body {
    llength [::gopad::check::timestep::compare [list [row oe_pad_disable rise 1.5 0]] [list [row oe_pad_disable rise 1.5 0]]]
} -result 1

test timestep-1.3 {a point the characterisation lacks is an error} -body {
    ::gopad::check::timestep::compare [list [row out_pad rise 1.0 1.0 5]] [list [row out_pad rise 1.0]]
} -returnCodes error -match glob -result {0 characterisation rows for out_pad rise drive 1 at 12 pF, not one}

test timestep-1.4 {a value that is not a number is an error} -body {
    ::gopad::check::timestep::compare [list [row out_pad rise fast]] [list [row out_pad rise 1.0]]
} -returnCodes error -match glob -result {*delay_ns 'fast' is not a number}

cleanupTests
