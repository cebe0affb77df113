# Three-state release check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib check three_state.tcl]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_three_state_[pid]]
file mkdir $scratch

# A release row; the RC of 1 kohm and 5 pF moves PAD 1 - exp(-1) = 63.2% in 5 ns
proc row {level before after {load 5} {window 5} {line 2}} {
    dict create line $line level $level drive 0 load_pf $load pad_before_v $before \
        pad_after_v $after free_ns $window vddio_v 3.3 pull_ohm 1000 run r
}

# Move share of the way for a row pulled down from 3.3 V
proc from_high {share} {
    expr {3.3 * (1.0 - $share)}
}

puts "three_state: judging the move"

set ideal [expr {1.0 - exp(-1.0)}]

test three_state-1.1 {a move just past half the RC move passes, high level} -body {
    dict get [lindex [::gopad::check::three_state::judge [list [row high 3.3 [from_high [expr {0.5 * $ideal + 0.001}]]]]] 0] ok
} -result 1

test three_state-1.2 {a move just short of half the RC move fails, high level} -body {
    dict get [lindex [::gopad::check::three_state::judge [list [row high 3.3 [from_high [expr {0.5 * $ideal - 0.001}]]]]] 0] ok
} -result 0

test three_state-1.3 {a low level is pulled up, short and past the limit} -body {
    set short [expr {3.3 * (0.5 * $ideal - 0.001)}]
    set past [expr {3.3 * (0.5 * $ideal + 0.001)}]
    lmap r [::gopad::check::three_state::judge [list [row low 0 $short] [row low 0 $past]]] {dict get $r ok}
} -result {0 1}

test three_state-1.4 {a PAD that moves away from the pull fails} -body {
    dict get [lindex [::gopad::check::three_state::judge [list [row low 0.0 -0.2]]] 0] ok
} -result 0

test three_state-1.5 {a PAD not at the driven rail before the edge is an error} -body {
    ::gopad::check::three_state::judge [list [row high 1.0 0.5]]
} -returnCodes error -match glob -result {*was at 1.0 V before the edge*}

test three_state-1.6 {an unknown level is an error} -body {
    ::gopad::check::three_state::judge [list [row middle 3.3 1.0]]
} -returnCodes error -match glob -result {*level 'middle'*}

test three_state-1.7 {a value that is not a number is an error} -body {
    ::gopad::check::three_state::judge [list [row high 3.3 fast]]
} -returnCodes error -match glob -result {*pad_after_v 'fast' is not a number}

puts "three_state: command line"

test three_state-2.1 {a missing release table fails with status 2} -body {
    ::gopad::check::command ::gopad::check::three_state::main \
        [list --release [file join $scratch none.tsv] --report [file join $scratch r.md]]
} -result 2 -errorOutput {*does not exist*} -match glob

test three_state-2.2 {a table with no edge fails} -body {
    set f [open [file join $scratch empty.tsv] w]
    puts $f "level\tdrive\tload_pf\tpad_before_v\tpad_after_v\tfree_ns\tvddio_v\tpull_ohm\trun"
    close $f
    ::gopad::check::command ::gopad::check::three_state::main \
        [list --release [file join $scratch empty.tsv] --report [file join $scratch r.md]]
} -result 2 -errorOutput {*holds a header and no rows*} -match glob

test three_state-2.3 {a miss gives status 1 and a report} -body {
    set f [open [file join $scratch one.tsv] w]
    puts $f "level\tdrive\tload_pf\tpad_before_v\tpad_after_v\tfree_ns\tvddio_v\tpull_ohm\trun"
    puts $f "high\t0\t5\t3.3\t3.2\t5\t3.3\t1000\tr"
    close $f
    ::gopad::check::command ::gopad::check::three_state::main \
        [list --release [file join $scratch one.tsv] --report [file join $scratch r.md]]
} -result 1 -output {*1 of 1 edges miss*} -match glob

file delete -force $scratch
cleanupTests
