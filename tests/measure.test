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
    list [expr {[dict get $values d_out_rise_0] == 2.85e-9}] [expr {[dict get $values s_out_rise_0] == 4.05e-11}]
} -result {1 1}

test measure-1.2 {a failed measure names the run folder} -body {
    ::gopad::measure::read_run [run_with failed.txt] {d_out_rise_0}
} -returnCodes error -match glob -result {run */failed.txt: measure d_out_rise_0 failed: measures.txt line 1 column value: a number is expected, the field is empty}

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
} -returnCodes error -match glob -result {*measure d_out_rise_0 failed: measures.txt line 1 column value: 'fast' is not a plain decimal number}

test measure-1.7 {a run with no measures.txt is an error} -body {
    file mkdir [file join $scratch empty]
    ::gopad::measure::read_run [file join $scratch empty] {d_out_rise_0}
} -returnCodes error -match glob -result {run */empty wrote no measures.txt*}

test measure-1.8 {NaN, Inf, hexadecimal and an overflow are errors} -body {
    set i 0
    lmap value {nan inf 0x1p-30 1e400} {
        set dir [file join $scratch odd[incr i]]
        file mkdir $dir
        set f [open [file join $dir measures.txt] w]
        puts $f "d_out_rise_0 = $value"
        close $f
        catch {::gopad::measure::read_run $dir {d_out_rise_0}} message
        regsub {^run \S+: } $message {}
    }
} -result {{measure d_out_rise_0 failed: measures.txt line 1 column value: 'nan' is not a plain decimal number} {measure d_out_rise_0 failed: measures.txt line 1 column value: 'inf' is not a plain decimal number} {measure d_out_rise_0 failed: measures.txt line 1 column value: '0x1p-30' is not a plain decimal number} {measure d_out_rise_0 failed: measures.txt line 1 column value: '1e400' overflows to infinity}}

test measure-1.9 {a measures.txt cut inside its last line is an error} -body {
    set dir [file join $scratch cut]
    file mkdir $dir
    set f [open [file join $dir measures.txt] w]
    puts -nonewline $f "d_out_rise_0 = 2.85E-09\ns_out_rise_0 = 4.0"
    close $f
    ::gopad::measure::read_run $dir {d_out_rise_0 s_out_rise_0}
} -returnCodes error -match glob -result {*measures.txt line 2: the last line has no newline, the measures file was cut short}

file delete -force $scratch
cleanupTests
