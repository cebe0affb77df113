# Measure reader tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gopad
set cases [file join $root tests cases measure]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_measure_[pid]]

# A run folder holding one case as its measures.txt
proc run_with {case} {
    global cases scratch
    set dir [file join $scratch $case]
    file mkdir $dir
    file copy -force [file join $cases $case] [file join $dir measures.txt]
    return $dir
}

puts "measure: strict reading"

test measure-1.1 {every named measure is read as a number} -body {
    set values [::gopad::measure::read_run [run_with good.txt] {d_out_rise_0 s_out_rise_0}]
    list [dict get $values d_out_rise_0] [dict get $values s_out_rise_0]
} -result {2.85E-09 4.05E-11}

test measure-1.2 {a failed measure names the run folder} -body {
    ::gopad::measure::read_run [run_with failed.txt] {d_out_rise_0}
} -returnCodes error -match glob -result {run */failed.txt: measure d_out_rise_0 is not a number (''), so it failed}

test measure-1.3 {an unread line is an error} -body {
    ::gopad::measure::read_run [run_with garbled.txt] {d_out_rise_0}
} -returnCodes error -match glob -result {*line 2 cannot be read*}

test measure-1.4 {a measure written twice is an error} -body {
    ::gopad::measure::read_run [run_with twice.txt] {d_out_rise_0}
} -returnCodes error -match glob -result {*written twice}

test measure-1.5 {a missing measure is an error, never a default} -body {
    ::gopad::measure::read_run [run_with good.txt] {d_out_rise_0 d_out_fall_0}
} -returnCodes error -match glob -result {*missing or failed: d_out_fall_0}

test measure-1.6 {text in place of a number is an error} -body {
    ::gopad::measure::read_run [run_with text.txt] {d_out_rise_0}
} -returnCodes error -match glob -result {*is not a number ('fast')*}

test measure-1.7 {a run with no measures.txt is an error} -body {
    file mkdir [file join $scratch empty]
    ::gopad::measure::read_run [file join $scratch empty] {d_out_rise_0}
} -returnCodes error -match glob -result {run */empty wrote no measures.txt*}

file delete -force $scratch
cleanupTests
