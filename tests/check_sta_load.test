# OpenSTA load check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib check sta_load.tcl]

# Characterised rows of drive 0 at 12 pF
set rows [list \
    [dict create arc out_pad edge rise drive 0 load_pf 12 delay_ns 3.0 transition_ns 1.5] \
    [dict create arc out_pad edge fall drive 0 load_pf 12 delay_ns 4.0 transition_ns 2.0]]

# OpenSTA's answer as shares of the characterised values
proc sta {rise_delay rise_slew fall_delay fall_slew} {
    dict create rise [dict create delay [expr {3.0 * $rise_delay}] slew [expr {1.5 * $rise_slew}]] \
        fall [dict create delay [expr {4.0 * $fall_delay}] slew [expr {2.0 * $fall_slew}]]
}

puts "sta_load: judging"

test sta_load-1.1 {just past 0.5% fails and just under passes, above and below} -body {
    lmap r [::gopad::check::sta_load::judge [sta 1.0051 1.0049 0.9949 0.9951] $rows 12 1.0] {dict get $r ok}
} -result {0 1 0 1}

test sta_load-1.2 {a missing characterised point is an error} -body {
    ::gopad::check::sta_load::judge [sta 1 1 1 1] $rows 5 1.0
} -returnCodes error -result {0 out_pad rise rows of drive 0 at 5 pF, not one}

test sta_load-1.3 {OpenSTA's time unit is applied} -body {
    set r [lindex [::gopad::check::sta_load::judge [sta 1000 1000 1000 1000] $rows 12 0.001] 0]
    list [dict get $r sta] [dict get $r ok]
} -result {3.0 1}

puts "sta_load: OpenSTA"

test sta_load-2.1 {a Liberty OpenSTA cannot read fails} -body {
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_sta_load_[pid]]
    file mkdir $work
    set lib [file join $work broken.lib]
    set f [open $lib w]
    puts $f "library (broken) \{ cell (nokit_cell) \{"
    close $f
    set code [catch {::gopad::check::sta_load::sta_arcs $lib nokit_cell 12 0.1 0.1 $work} message]
    file delete -force $work
    list $code [string match "OpenSTA*" $message]
} -result {1 1}

test sta_load-2.2 {each edge is read at the port load less PAD's own capacitance: at 12 pF the table gives 3.7 and 4.7 ns} -body {
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_sta_load_[pid]]
    file mkdir $work
    set delay [file join $work delay.tsv]
    set f [open $delay w]
    puts $f "arc\tedge\tdrive\tslew_ns\tload_pf\tdelay_ns\ttransition_ns"
    puts $f "out_pad\trise\t0\t0.5\t12\t3.7\t1.7"
    puts $f "out_pad\tfall\t0\t0.5\t12\t4.7\t2.7"
    close $f
    set lib [file join $root tests cases check sta_pad_linear.lib]
    set code [::gopad::check::sta_load::main [list --liberty $lib --delay $delay --load 12 --report [file join $work report.md]]]
    set f [open [file join $work report.md] r]
    set text [read $f]
    close $f
    file delete -force $work
    # With the whole 12 pF on the port, OpenSTA reads 13 pF: 0.1 ns more on each figure
    list $code [regexp {\| rise \| delay \| 3\.80000 \| 3\.70000 \| \+2\.703% \|} $text]
} -output * -match glob -result {0 1}

foreach {id value message} {
    3.1 0x0C  {option --load: '0x0C' is not a plain decimal number}
    3.2 12pF  {option --load: '12pF' is not a plain decimal number}
    3.3 0     {option --load: '0' must be greater than zero}
    3.4 NaN   {option --load: 'NaN' is not a plain decimal number}
} {
    test sta_load-$id "a load of [list $value] fails before any file is read" -body {
        ::gopad::check::sta_load::main [list --liberty nokit.lib --delay nokit.tsv --load $value --report nokit.md]
    } -returnCodes error -result $message
}

test sta_load-3.5 {a delay table whose load is not a plain number fails} -body {
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_sta_load_[pid]]
    file mkdir $work
    set delay [file join $work delay.tsv]
    set f [open $delay w]
    puts $f "arc\tedge\tdrive\tslew_ns\tload_pf\tdelay_ns\ttransition_ns"
    puts $f "out_pad\trise\t0\t0.5\t0x0C\t3.7\t1.7"
    close $f
    set lib [file join $root tests cases check sta_pad_linear.lib]
    set code [catch {::gopad::check::sta_load::main [list --liberty $lib --delay $delay --load 12 --report [file join $work report.md]]} message]
    file delete -force $work
    list $code $message
} -match glob -result {1 {*delay.tsv line 2 column load_pf: '0x0C' is not a plain decimal number}}

cleanupTests
