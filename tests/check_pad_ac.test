# Tests of PAD's small-signal check
package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] check_helper.tcl]
source [file join $::check_test::root lib check pad_ac.tcl]

set cases $::check_test::cases
set library sky130_fd_io__top_gpiov2__tt_025C_1v80_3v30

# Liberty with PAD's capacitances, in the file's unit, and the pin's other attributes as given
proc pad_lib {attributes {unit pf} {name {}}} {
    if {$name eq ""} {
        set name $::library
    }
    set lines [list "library (\"$name\") \{" "  time_unit : \"1ns\";" "  capacitive_load_unit (1, $unit);" \
        "  cell (\"sky130_fd_io__top_gpiov2\") \{" "    pin (\"PAD\") \{" "      direction : inout;"]
    foreach {key value} $attributes {
        lappend lines "      $key : $value;"
    }
    lappend lines "    \}" "  \}" "\}"
    return [::check_test::write pad.lib [join $lines \n]\n]
}

# Transient table of PAD: the gate rows of both cases and edges in pF, a swing of 3.3 V
#   Rows whose "edge case" matches a pattern in drop are left out.
proc pad_tsv {on_rise on_fall off_rise off_fall {drop {}} {swing 3.3}} {
    set lines [list [join {pin edge case method swing_v charge_pc capacitance_pf settle_ns later_pc transition_ns run} \t]]
    foreach {edge case value} [list rise buffer_on $on_rise fall buffer_on $on_fall rise buffer_off $off_rise fall buffer_off $off_fall] {
        set skip 0
        foreach pattern $drop {
            if {[string match $pattern "$edge $case"]} {
                set skip 1
            }
        }
        if {$skip} continue
        set charge [expr {[string is double -strict $value] ? $value * 3.3 : 6.6}]
        lappend lines [join [list PAD $edge $case gate $swing $charge $value 4.2 0.0066 1.8 runs/$case] \t]
    }
    return [::check_test::write capacitance.tsv [join $lines \n]\n]
}

# Small-signal table at 34 biases from 0 to 3.3 V, flat at the given pF in each case
#   Rows whose "case k" matches a pattern in drop are left out, and corner names every row.
proc ac_tsv {on off {drop {}} {corner tt_025C_1v80_3v30}} {
    set lines [list [join {corner case bias_v c_1mhz_pf c_10mhz_pf c_100mhz_pf run} \t]]
    foreach case {buffer_on buffer_off} value [list $on $off] {
        for {set k 0} {$k <= 33} {incr k} {
            set skip 0
            foreach pattern $drop {
                if {[string match $pattern "$case $k"]} {
                    set skip 1
                }
            }
            if {$skip} continue
            lappend lines [join [list $corner $case [format %.6g [expr {$k * 0.1}]] $value $value $value runs/pad_ac] \t]
        }
    }
    return [::check_test::write pad_ac.tsv [join $lines \n]\n]
}

# Run the check: {status output report}
proc run_pad {liberty capacitance ac args} {
    set report [::check_test::path pad_ac.md]
    lassign [::check_test::run pad_ac --liberty $liberty --capacitance $capacitance --ac $ac --report $report {*}$args] \
        status output
    set text [expr {[file exists $report] ? [::tcltest::viewFile $report] : ""}]
    return [list $status $output $text]
}

# Run with PAD at the given values against 2.0 pF with the buffer on and 1.98 pF with it off
proc against {on_rise on_fall {off_rise 1.98} {off_fall 1.98}} {
    run_pad [pad_lib [list rise_capacitance $on_rise fall_capacitance $on_fall]] \
        [pad_tsv $on_rise $on_fall $off_rise $off_fall] [ac_tsv 2.0 1.98]
}

puts "check_pad_ac: the committed case"

test check_pad_ac-case-1 {the case passes, with every case and edge against its swing average} -body {
    lassign [run_pad [file join $cases pad_ac.lib] [file join $cases pad_ac_capacitance.tsv] \
        [file join $cases pad_ac.tsv]] status output text
    list $status \
        [regexp -line {^\| buffer_on \| 34 \| 2002\.000 \| 2000\.000 \| 1980\.000 \| 1950\.000 \| 2050\.000 \|$} $text] \
        [regexp -line {^\| buffer_on \| rise \| 2030\.000 \| 0\.0067 \| 2000\.000 \| \+30\.000 \| \+1\.50% \| 60\.000 \| pass \|$} $text] \
        [regexp -line {^\| buffer_on \| fall \| 2020\.000 \| 0\.0067 \| 2000\.000 \| \+20\.000 \| \+1\.00% \| 60\.000 \| pass \|$} $text] \
        [regexp -all -line {^\| buffer_off \| (rise|fall) \| 2000\.000 \| 0\.0066 \| 1980\.000 \|.*\| pass \|$} $text] \
        [regexp {Result: pass} $text]
} -result {0 1 1 1 2 1}

test check_pad_ac-case-2 {the swing average is the trapezoidal rule, exact on a linear capacitance} -body {
    format %.9f [::gopad::check::pad_ac::average {0 1 2 3.3} {1.9 1.94 1.98 2.032}]
} -result 1.966000000

test check_pad_ac-case-3 {a Liberty in fF reads the same values} -body {
    lassign [run_pad [pad_lib {rise_capacitance 2030 fall_capacitance 2020} ff] \
        [file join $cases pad_ac_capacitance.tsv] [file join $cases pad_ac.tsv]] status output text
    list $status [regexp -line {^\| buffer_on \| rise \| 2030\.000 \|} $text]
} -result {0 1}

puts "check_pad_ac: bounds"

test check_pad_ac-bound-1 {just past 3% fails, above on the rise and below on the fall} -body {
    lassign [against 2.0602 1.9398] status output text
    list $status \
        [regexp -line {^\| buffer_on \| rise \| 2060\.200 \| 0\.0066 \| 2000\.000 \| \+60\.200 \| \+3\.01% \| 60\.000 \| MISS \|$} $text] \
        [regexp -line {^\| buffer_on \| fall \| 1939\.800 \| 0\.0066 \| 2000\.000 \| -60\.200 \| -3\.01% \| 60\.000 \| MISS \|$} $text] \
        [regexp {2 of 4 values miss the bound.} $text] [regexp {Result: FAIL} $text]
} -result {1 1 1 1 1}

test check_pad_ac-bound-2 {just inside 3% passes, above and below} -body {
    lassign [against 2.0598 1.9402] status output text
    list $status [regexp {0 of 4 values miss the bound.} $text] [regexp {Result: pass} $text]
} -result {0 1 1}

test check_pad_ac-bound-3 {the buffer-off rows are held to the same bound, above and below} -body {
    # 3% of 1.98 pF is 59.4 fF
    lassign [against 2.0 2.0 2.0395 1.9205] miss output text
    lassign [against 2.0 2.0 2.0393 1.9207] pass
    list $miss [regexp -all -line {^\| buffer_off \| (rise|fall) \|.*\| MISS \|$} $text] $pass
} -result {1 2 0}

test check_pad_ac-bound-4 {the bound is the capacitance check's own} -body {
    list $::gopad::check::capacitance::bound_pct $::gopad::check::capacitance::bound_pf
} -result {3.0 0.0005}

puts "check_pad_ac: worst picks"

# Worst line of a run with the buffer-on values given
proc worst {rise fall} {
    lassign [against $rise $fall] status output text
    regexp -line {^The worst value is (.*):} $text -> which
    list $status $which
}

test check_pad_ac-worst-1 {unequal misses, the larger second and then first} -body {
    list [worst 2.08 2.1] [worst 2.1 2.08]
} -result {{1 {PAD fall buffer_on}} {1 {PAD rise buffer_on}}}

test check_pad_ac-worst-2 {unequal misses of opposite sign, in both orders} -body {
    list [worst 1.92 2.09] [worst 2.09 1.92]
} -result {{1 {PAD fall buffer_on}} {1 {PAD rise buffer_on}}}

test check_pad_ac-worst-3 {a buffer-off miss against a buffer-on miss, in both orders} -body {
    # buffer_on rise 2.08 misses 1.33 times its bound; buffer_off fall 2.07 misses 1.52 times, 2.05 1.18 times
    lassign [against 2.08 2.0 1.98 2.07] one a text_one
    lassign [against 2.08 2.0 1.98 2.05] two b text_two
    list [regexp -line {^The worst value is PAD fall buffer_off: 2070\.000 fF against 1980\.000 fF, 1\.52 times its bound\.$} $text_one] \
        [regexp -line {^The worst value is PAD rise buffer_on: 2080\.000 fF against 2000\.000 fF, 1\.33 times its bound\.$} $text_two]
} -result {1 1}

puts "check_pad_ac: missing and garbled inputs"

test check_pad_ac-input-1 {a missing small-signal table fails} -body {
    lassign [run_pad [file join $cases pad_ac.lib] [file join $cases pad_ac_capacitance.tsv] \
        [::check_test::path none.tsv]] status output
    list $status [regexp {none.tsv does not exist} $output] [regexp {Result:} $output]
} -result {2 1 0}

test check_pad_ac-input-2 {a small-signal value that is not a number fails naming the line} -body {
    set text [string map {"\t0.5\t1.98\t1.98\t1.98\t" "\t0.5\t1.98\t1.9B\t1.98\t"} [::tcltest::viewFile [ac_tsv 2.0 1.98]]]
    lassign [run_pad [file join $cases pad_ac.lib] [file join $cases pad_ac_capacitance.tsv] \
        [::check_test::write pad_ac.tsv $text\n]] status output
    list $status [regexp {pad_ac.tsv line 41 column c_10mhz_pf: '1.9B' is not a plain decimal number} $output]
} -result {2 1}

test check_pad_ac-input-3 {a row cut short fails} -body {
    set text [::tcltest::viewFile [ac_tsv 2.0 1.98]]
    append text "\ntt_025C_1v80_3v30\tbuffer_on\t3.4\n"
    lassign [run_pad [file join $cases pad_ac.lib] [file join $cases pad_ac_capacitance.tsv] \
        [::check_test::write pad_ac.tsv $text]] status output
    list $status [regexp {line 70 has 3 fields, the header has 7} $output]
} -result {2 1}

test check_pad_ac-input-4 {a missing bias fails, inside the swing or at its end} -body {
    lassign [run_pad [file join $cases pad_ac.lib] [file join $cases pad_ac_capacitance.tsv] \
        [ac_tsv 2.0 1.98 {{buffer_on 17}}]] one first
    lassign [run_pad [file join $cases pad_ac.lib] [file join $cases pad_ac_capacitance.tsv] \
        [ac_tsv 2.0 1.98 {{buffer_off 33}}]] two second
    list $one [regexp {case buffer_on has 33 biases, and bias 2 is 0.1 V where an even swing from 0 to the transient's 3.3 V puts 0.1031 V} $first] \
        $two [regexp {case buffer_off has 33 biases, and bias 2 is 0.1 V where} $second]
} -result {2 1 2 1}

test check_pad_ac-input-5 {a repeated bias fails naming both lines} -body {
    set text [::tcltest::viewFile [ac_tsv 2.0 1.98]]
    append text "\ntt_025C_1v80_3v30\tbuffer_on\t0.10\t2\t2\t2\truns/pad_ac\n"
    lassign [run_pad [file join $cases pad_ac.lib] [file join $cases pad_ac_capacitance.tsv] \
        [::check_test::write pad_ac.tsv $text]] status output
    list $status [regexp {line 70 repeats the row of line 3} $output]
} -result {2 1}

test check_pad_ac-input-6 {a case without rows fails} -body {
    lassign [run_pad [file join $cases pad_ac.lib] [file join $cases pad_ac_capacitance.tsv] \
        [ac_tsv 2.0 1.98 {{buffer_off *}}]] status output
    list $status [regexp {pad_ac.tsv has no row of case buffer_off} $output]
} -result {2 1}

test check_pad_ac-input-7 {a table of another corner fails, and so does a Liberty whose name holds no corner} -body {
    lassign [run_pad [file join $cases pad_ac.lib] [file join $cases pad_ac_capacitance.tsv] \
        [ac_tsv 2.0 1.98 {} tt_150C_1v80_3v30]] one first
    lassign [run_pad [pad_lib {rise_capacitance 2.03 fall_capacitance 2.02} pf gopad_pad] \
        [file join $cases pad_ac_capacitance.tsv] [file join $cases pad_ac.tsv]] two second
    list $one [regexp {line 2 is of corner 'tt_150C_1v80_3v30', not tt_025C_1v80_3v30} $first] \
        $two [regexp {library name 'gopad_pad' is not sky130_fd_io__top_gpiov2__CORNER} $second]
} -result {2 1 2 1}

test check_pad_ac-input-8 {biases that stop short of the transient swing fail} -body {
    lassign [run_pad [file join $cases pad_ac.lib] [pad_tsv 2.03 2.02 2.0 2.0 {} 3.6] \
        [file join $cases pad_ac.tsv]] status output
    list $status [regexp {bias 2 is 0.1 V where an even swing from 0 to the transient's 3.6 V puts 0.1091 V} $output]
} -result {2 1}

test check_pad_ac-input-9 {a capacitance of zero in the table fails} -body {
    lassign [run_pad [file join $cases pad_ac.lib] [file join $cases pad_ac_capacitance.tsv] [ac_tsv 0 1.98]] status output
    list $status [regexp {line 2: c_1mhz_pf is 0.0, not a positive capacitance} $output]
} -result {2 1}

test check_pad_ac-input-10 {a Liberty PAD with one edge, or without PAD, fails} -body {
    lassign [run_pad [pad_lib {rise_capacitance 2.03}] [file join $cases pad_ac_capacitance.tsv] \
        [file join $cases pad_ac.tsv]] one first
    set text [string map {{pin ("PAD")} {pin ("PAD_X")}} [::tcltest::viewFile [file join $cases pad_ac.lib]]]
    lassign [run_pad [::check_test::write pad.lib $text] [file join $cases pad_ac_capacitance.tsv] \
        [file join $cases pad_ac.tsv]] two second
    list $one [regexp {pin PAD has no fall_capacitance} $first] $two [regexp {has no pin PAD} $second]
} -result {2 1 2 1}

test check_pad_ac-input-11 {a garbled Liberty value fails} -body {
    lassign [run_pad [pad_lib {rise_capacitance 2.O3 fall_capacitance 2.02}] [file join $cases pad_ac_capacitance.tsv] \
        [file join $cases pad_ac.tsv]] status output
    list $status [regexp {line 7: pin PAD rise_capacitance: '2.O3' is not a plain decimal number} $output]
} -result {2 1}

test check_pad_ac-input-12 {a transient table without a PAD edge of either case fails} -body {
    lassign [run_pad [file join $cases pad_ac.lib] [pad_tsv 2.03 2.02 2.0 2.0 {{fall buffer_off}}] \
        [file join $cases pad_ac.tsv]] one first
    lassign [run_pad [file join $cases pad_ac.lib] [pad_tsv 2.03 2.02 2.0 2.0 {{rise buffer_on}}] \
        [file join $cases pad_ac.tsv]] two second
    list $one [regexp {has no gate row of PAD fall, case buffer_off} $first] \
        $two [regexp {has no gate row of PAD rise, case buffer_on} $second]
} -result {2 1 2 1}

test check_pad_ac-input-12b {a repeated row of the transient table fails, even of another pin} -body {
    set text [::tcltest::viewFile [pad_tsv 2.03 2.02 2.0 2.0]]
    set rows [split [string trimright $text \n] \n]
    set repeated [::check_test::write capacitance.tsv "[join [concat $rows [list [lindex $rows 1]]] \n]\n"]
    lassign [run_pad [file join $cases pad_ac.lib] $repeated [file join $cases pad_ac.tsv]] status output
    list $status [regexp {line 6 repeats the row of line 2 \(pin=PAD, edge=rise, case=buffer_on, method=gate\)} $output]
} -result {2 1}

test check_pad_ac-input-13 {a PAD row whose swing differs from the others fails} -body {
    set text [string map {"PAD\tfall\tbuffer_off\tgate\t3.3\t" "PAD\tfall\tbuffer_off\tgate\t3.2\t"} \
        [::tcltest::viewFile [file join $cases pad_ac_capacitance.tsv]]]
    lassign [run_pad [file join $cases pad_ac.lib] [::check_test::write capacitance.tsv $text\n] \
        [file join $cases pad_ac.tsv]] status output
    list $status [regexp {line 7: PAD fall buffer_off swings 3.2 V, and PAD rise buffer_on swings 3.3 V} $output]
} -result {2 1}

test check_pad_ac-input-14 {a missing option fails} -body {
    ::check_test::run pad_ac --liberty x.lib --capacitance y.tsv --report r.md
} -result {2 {pad_ac check: error: missing option(s): --ac}}

::check_test::cleanup
cleanupTests
