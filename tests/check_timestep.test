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
} -returnCodes error -match glob -result {0 characterisation rows for out_pad rise drive 1, load_pf 12, not one}

test timestep-1.4 {a value that is not a number is an error} -body {
    ::gopad::check::timestep::compare [list [row out_pad rise fast]] [list [row out_pad rise 1.0]]
} -returnCodes error -match glob -result {*delay_ns 'fast' is not a number}

puts "timestep: merged against unmerged"

test timestep-2.1 {the merge bound: just past 0.5% fails and just under passes, in both directions} -body {
    set merged [list [row out_pad rise 1.00501] [row out_pad fall 0.99499] [row oe_pad_enable rise 1.00499] [row oe_pad_enable fall 0.99501]]
    set unmerged [list [row out_pad rise 1.0] [row out_pad fall 1.0] [row oe_pad_enable rise 1.0] [row oe_pad_enable fall 1.0]]
    lmap r [::gopad::check::timestep::compare $merged $unmerged 0.5] {
        if {[dict get $r kind] ne "delay_ns"} continue
        dict get $r ok
    }
} -result {0 0 1 1}

# Run the command on two small tables; returns its exit code and result line
proc run_main {against merged unmerged} {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_timestep_[pid]]
    file mkdir $dir
    foreach {name rows} [list delay.tsv $merged point.tsv $unmerged] {
        set f [open [file join $dir $name] w]
        puts $f "arc\tedge\tdrive\tload_pf\tdelay_ns\ttransition_ns\trun"
        foreach r $rows {
            puts $f [join [list [dict get $r arc] [dict get $r edge] [dict get $r drive] [dict get $r load_pf] \
                [dict get $r delay_ns] [dict get $r transition_ns] run] \t]
        }
        close $f
    }
    set options [list --delay [file join $dir delay.tsv] --timestep [file join $dir point.tsv] --report [file join $dir report.md]]
    if {$against ne ""} {
        lappend options --against $against
    }
    set status [catch {::gopad::check::command ::gopad::check::timestep::main $options} code]
    set f [open [file join $dir report.md] r]
    set text [read $f]
    close $f
    file delete -force $dir
    return [list $code [regexp -inline -line {^Result: .*$} $text] [regexp -inline {the bound is [0-9.]+%} $text]]
}

test timestep-2.2 {0.7% passes the time step check and fails the merge check} -body {
    list [run_main timestep [list [row out_pad rise 1.007]] [list [row out_pad rise 1.0]]] \
        [run_main unmerged [list [row out_pad rise 1.007]] [list [row out_pad rise 1.0]]]
} -result {{0 {{Result: pass}} {{the bound is 1.0%}}} {1 {{Result: FAIL}} {{the bound is 0.5%}}}}

test timestep-2.3 {an unknown comparison is an error} -body {
    ::gopad::check::timestep::main [list --delay a --timestep b --report c --against nokit]
} -returnCodes error -result {--against must be timestep or unmerged or map, not 'nokit'}

puts "timestep: a map point against a 10 ps step"

# One row of a map table
proc maprow {arc edge delay vddio vccd {load 12} {transition 1.0}} {
    dict create line 2 arc $arc edge $edge vddio_droop_pct $vddio vccd_droop_pct $vccd load_pf $load \
        delay_ns $delay transition_ns $transition
}

test timestep-3.1 {a map point matches by both droops and the load; just past 1% fails in both directions} -body {
    set keys [dict get $::gopad::check::timestep::kinds map keys]
    set coarse [list [maprow out_pad rise 1.0101 0 0] [maprow out_pad rise 5.0 0 10] [maprow out_pad fall 0.9899 0 0] \
        [maprow out_pad fall 5.0 -10 0] [maprow oe_pad_enable rise 1.0099 0 0] [maprow oe_pad_enable fall 0.9901 0 0]]
    set fine [list [maprow out_pad rise 1.0 0 0] [maprow out_pad fall 1.0 0.0 0] [maprow oe_pad_enable rise 1.0 0 0] \
        [maprow oe_pad_enable fall 1.0 0 0]]
    lmap r [::gopad::check::timestep::compare $coarse $fine 1.0 $keys] {
        if {[dict get $r kind] ne "delay_ns"} continue
        list [dict get $r coarse] [dict get $r ok]
    }
} -result {{1.0101 0} {0.9899 0} {1.0099 1} {0.9901 1}}

test timestep-3.2 {a map point the map lacks is an error that names its droops} -body {
    ::gopad::check::timestep::compare [list [maprow out_pad rise 1.0 0 10]] [list [maprow out_pad rise 1.0 0 0]] 1.0 \
        [dict get $::gopad::check::timestep::kinds map keys]
} -returnCodes error -result {0 characterisation rows for out_pad rise vddio_droop_pct 0, vccd_droop_pct 0, load_pf 12, not one}

cleanupTests
