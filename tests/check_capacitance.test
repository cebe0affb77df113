# Tests of the capacitance check
package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] check_helper.tcl]

set cases $::check_test::cases

# Liberty with pins and their rise and fall capacitances, in the file's unit
proc cap_liberty {pins {unit pf}} {
    set lines [list "library (\"cap_test\") \{" "  time_unit : \"1ns\";" \
        "  capacitive_load_unit (1, $unit);" "  cell (\"sky130_fd_io__top_gpiov2\") \{"]
    foreach {pin values} $pins {
        lappend lines "    pin (\"$pin\") \{" "      direction : input;"
        foreach {key value} $values {
            lappend lines "      $key : $value;"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}" "\}"
    return [::check_test::write cap.lib [join $lines \n]\n]
}

# Direct rows: pin edge pF ...
proc cap_direct {rows} {
    set lines [list [join {pin edge method swing_v charge_pc capacitance_pf settle_ns later_pc run} \t]]
    foreach {pin edge value} $rows {
        set charge [expr {[string is double -strict $value] ? $value * 1.8 : 0.054}]
        lappend lines [join [list $pin $edge direct 1.8 $charge $value 2.0 0 runs/$pin] \t]
    }
    return [::check_test::write capacitance.tsv [join $lines \n]\n]
}

# Run the check: {status output report}
proc run_cap {liberty direct args} {
    set report [::check_test::path capacitance.md]
    lassign [::check_test::run capacitance --liberty $liberty --direct $direct --report $report {*}$args] \
        status output
    set text [expr {[file exists $report] ? [::tcltest::viewFile $report] : ""}]
    return [list $status $output $text]
}

puts "check_capacitance: cases in pF and fF"

test check_capacitance-case-1 {the pF case passes and lists every pin and edge} -body {
    lassign [run_cap [file join $cases cap_pf.lib] [file join $cases cap_direct.tsv]] status output text
    list $status [regexp -all -line {^\| (DM\[[01]\]|OUT|PAD) \| (rise|fall) \|.*\| pass \|$} $text] \
        [regexp {Result: pass} $text]
} -result {0 8 1}

test check_capacitance-case-2 {the fF case reads the same values} -body {
    lassign [run_cap [file join $cases cap_pf.lib] [file join $cases cap_direct.tsv]] status a text_pf
    lassign [run_cap [file join $cases cap_ff.lib] [file join $cases cap_direct.tsv]] status b text_ff
    list $status [expr {[regexp -all -inline -line {^\| .* \|$} $text_pf] eq [regexp -all -inline -line {^\| .* \|$} $text_ff]}]
} -result {0 1}

test check_capacitance-case-3 {fF numbers declared as pF are 1000 times too large and fail} -body {
    set text [string map {"capacitive_load_unit (1, ff)" "capacitive_load_unit (1, pf)"} \
        [::tcltest::viewFile [file join $cases cap_ff.lib]]]
    lassign [run_cap [::check_test::write cap.lib $text] [file join $cases cap_direct.tsv]] status output report
    list $status [regexp {\| OUT \| rise \| 31000.000 \| 30.800 \|} $report] [regexp {Result: FAIL} $report]
} -result {1 1 1}

test check_capacitance-case-4 {the proc scales by capacitive_load_unit} -body {
    set values [::gopad::check::capacitance::liberty_values \
        [::gopad::check::read_liberty [file join $cases cap_ff.lib]]]
    format %.6f [dict get $values OUT rise]
} -result 0.031000

test check_capacitance-case-5 {the writer's unit conversion is not loaded} -body {
    set child [interp create]
    $child eval [list source [file join $::check_test::root lib check capacitance.tcl]]
    set found [$child eval {list [info commands ::gopad::units::*] [info commands ::gopad::liberty::*]}]
    interp delete $child
    set found
} -result {{} {}}

puts "check_capacitance: bounds"

test check_capacitance-bound-1 {just past 3% fails} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30.901 fall_capacitance 30}} ff] \
        [cap_direct {OUT rise 0.030 OUT fall 0.030}]] status output text
    list $status [regexp {\| OUT \| rise \| 30.901 \| 30.000 \| \+0.901 \| \+3.00% \| 0.900 \| MISS \|} $text]
} -result {1 1}

test check_capacitance-bound-2 {just under 3% passes} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30.899 fall_capacitance 29.101}} ff] \
        [cap_direct {OUT rise 0.030 OUT fall 0.030}]] status output text
    list $status [regexp {Result: pass} $text]
} -result {0 1}

test check_capacitance-bound-3 {a tiny pin is held to 0.5 fF, not 3%} -body {
    # 0.49 fF on 5 fF is 9.8% and passes; 0.51 fF fails
    lassign [run_cap [cap_liberty {SLOW {rise_capacitance 5.49 fall_capacitance 4.51}} ff] \
        [cap_direct {SLOW rise 0.005 SLOW fall 0.005}]] pass
    lassign [run_cap [cap_liberty {SLOW {rise_capacitance 5.51 fall_capacitance 5}} ff] \
        [cap_direct {SLOW rise 0.005 SLOW fall 0.005}]] miss output text
    list $pass $miss [regexp {\| SLOW \| rise \| 5.510 \| 5.000 \| \+0.510 \| \+10.20% \| 0.500 \| MISS \|} $text]
} -result {0 1 1}

test check_capacitance-bound-4 {a pin below the direct value fails the same way} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 29.099}} ff] \
        [cap_direct {OUT rise 0.030 OUT fall 0.030}]] status output text
    list $status [regexp {\| OUT \| fall \| 29.099 \| 30.000 \| -0.901 \| -3.00% \| 0.900 \| MISS \|} $text]
} -result {1 1}

puts "check_capacitance: worst picks"

# Worst line for two pins with the given Liberty values against 30 fF
proc worst_line {a b} {
    lassign [run_cap [cap_liberty [list A [list rise_capacitance $a fall_capacitance 30] \
        B [list rise_capacitance $b fall_capacitance 30]] ff] \
        [cap_direct {A rise 0.030 A fall 0.030 B rise 0.030 B fall 0.030}]] status output text
    regexp -line {^The worst is ([A-Z]+ [a-z]+):} $text -> worst
    list $status $worst
}

test check_capacitance-worst-1 {unequal misses, the larger second} -body {
    worst_line 31.8 32.7
} -result {1 {B rise}}

test check_capacitance-worst-2 {unequal misses, the larger first} -body {
    worst_line 32.7 31.8
} -result {1 {A rise}}

test check_capacitance-worst-3 {unequal misses of opposite sign} -body {
    list [worst_line 27.3 31.8] [worst_line 31.8 27.3]
} -result {{1 {A rise}} {1 {B rise}}}

test check_capacitance-worst-4 {the worst is judged against each pin's own bound, not by fF} -body {
    # SLOW misses by 0.9 fF, 1.8 times its 0.5 fF; OUT by 1.0 fF, 1.11 times its 0.9 fF
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 31 fall_capacitance 30}
                                   SLOW {rise_capacitance 5.9 fall_capacitance 5}} ff] \
        [cap_direct {OUT rise 0.030 OUT fall 0.030 SLOW rise 0.005 SLOW fall 0.005}]] status output text
    list $status [regexp -line {^The worst is SLOW rise: 5.900 fF against 5.000 fF, 1.80 times its bound.$} $text]
} -result {1 1}

test check_capacitance-worst-5 {the worst is judged against each pin's own bound, not by percent} -body {
    # SLOW misses by 12%, 1.2 times its 0.5 fF; OUT by 4.5%, 1.5 times its 1.8 fF
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 62.7 fall_capacitance 60}
                                   SLOW {rise_capacitance 5.6 fall_capacitance 5}} ff] \
        [cap_direct {OUT rise 0.060 OUT fall 0.060 SLOW rise 0.005 SLOW fall 0.005}]] status output text
    list $status [regexp -line {^The worst is OUT rise: 62.700 fF against 60.000 fF, 1.50 times its bound.$} $text]
} -result {1 1}

puts "check_capacitance: pins on one side only"

test check_capacitance-pins-1 {a Liberty pin with no direct row fails} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}
                                   SLOW {rise_capacitance 5 fall_capacitance 5}} ff] \
        [cap_direct {OUT rise 0.030 OUT fall 0.030}]] status output text
    list $status [regexp {pin SLOW rise: the Liberty has 5 fF and no direct run has a row} $text]
} -result {1 1}

test check_capacitance-pins-2 {a direct row whose pin the Liberty lacks fails} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}} ff] \
        [cap_direct {OUT rise 0.030 OUT fall 0.030 SLOW rise 0.005 SLOW fall 0.005}]] status output text
    list $status [regexp {pin SLOW has direct rows but no rise_capacitance and fall_capacitance in the Liberty} $text]
} -result {1 1}

test check_capacitance-pins-3 {the same passes when the pin is listed as left out} -body {
    set liberty [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}} ff]
    set direct [cap_direct {OUT rise 0.030 OUT fall 0.030 SLOW rise 0.005 SLOW fall 0.005}]
    lassign [run_cap $liberty $direct -left_out SLOW] one output text
    lassign [run_cap $liberty $direct --left_out "SLOW, VTRIP_SEL"] two
    lassign [run_cap $liberty $direct -left_out capacitance/SLOW] three
    lassign [run_cap $liberty $direct -left_out out_pad/cell_rise] four
    list $one $two $three $four [regexp {Pins left out of the Liberty: SLOW.} $text]
} -result {0 0 0 2 1}

test check_capacitance-pins-4 {a pin listed as left out but present fails} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}} ff] \
        [cap_direct {OUT rise 0.030 OUT fall 0.030}] -left_out OUT] status output text
    list $status [regexp {pin OUT is listed as left out but the Liberty holds its capacitance} $text]
} -result {1 1}

test check_capacitance-pins-5 {a missing edge of a direct pin fails} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}} ff] \
        [cap_direct {OUT rise 0.030}]] status output text
    list $status [regexp {pin OUT fall: the Liberty has 30 fF and no direct run has a row} $text]
} -result {1 1}

test check_capacitance-pins-6 {gate rows are not compared} -body {
    set direct [::check_test::write capacitance.tsv [join [list \
        [join {pin edge method swing_v charge_pc capacitance_pf settle_ns later_pc run} \t] \
        [join {OUT rise gate 1.8 0.09 0.050 2 0 runs/a} \t] \
        [join {OUT fall gate 1.8 0.09 0.050 2 0 runs/a} \t] \
        [join {OUT rise direct 1.8 0.054 0.030 2 0 runs/b} \t] \
        [join {OUT fall direct 1.8 0.054 0.030 2 0 runs/b} \t]] \n]\n]
    lindex [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}} ff] $direct] 0
} -result 0

puts "check_capacitance: missing and garbled inputs"

test check_capacitance-input-1 {a missing Liberty fails} -body {
    lassign [run_cap [::check_test::path none.lib] [file join $cases cap_direct.tsv]] status output
    list $status [regexp {none.lib does not exist} $output]
} -result {2 1}

test check_capacitance-input-2 {a missing result table fails} -body {
    lassign [run_cap [file join $cases cap_pf.lib] [::check_test::path none.tsv]] status output
    list $status [regexp {none.tsv does not exist} $output]
} -result {2 1}

test check_capacitance-input-3 {a short line in the result table fails} -body {
    set text [::tcltest::viewFile [file join $cases cap_direct.tsv]]
    append text "\nOUT\trise\tdirect\t1.8\n"
    lassign [run_cap [file join $cases cap_pf.lib] [::check_test::write capacitance.tsv $text]] status output
    list $status [regexp {line 18 has 4 fields, the header has 9} $output]
} -result {2 1}

test check_capacitance-input-4 {a direct value that is not a number fails} -body {
    lassign [run_cap [file join $cases cap_pf.lib] [cap_direct {OUT rise 0.03x}]] status output
    list $status [regexp {capacitance_pf '0.03x' is not a positive number} $output]
} -result {2 1}

test check_capacitance-input-5 {a result table without the capacitance column fails} -body {
    set direct [::check_test::write capacitance.tsv "pin\tedge\tmethod\trun\nOUT\trise\tdirect\truns/a\n"]
    lassign [run_cap [file join $cases cap_pf.lib] $direct] status output
    list $status [regexp {has no column 'capacitance_pf'} $output]
} -result {2 1}

test check_capacitance-input-6 {a result table with no direct rows fails} -body {
    set text [::tcltest::viewFile [file join $cases cap_direct.tsv]]
    set text [join [lsearch -all -inline -not [split $text \n] "*\tdirect\t*"] \n]
    lassign [run_cap [file join $cases cap_pf.lib] [::check_test::write capacitance.tsv $text]] status output
    list $status [regexp {has no direct rows} $output]
} -result {2 1}

test check_capacitance-input-7 {two direct rows for one pin and edge fail} -body {
    lassign [run_cap [file join $cases cap_pf.lib] [cap_direct {OUT rise 0.030 OUT rise 0.031}]] status output
    list $status [regexp {a second direct row for OUT rise \(the first is line 2\)} $output]
} -result {2 1}

test check_capacitance-input-8 {an unknown method or edge fails} -body {
    set header [join {pin edge method swing_v charge_pc capacitance_pf settle_ns later_pc run} \t]
    set one [::check_test::write capacitance.tsv "$header\n[join {OUT rise ideal 1.8 0.054 0.030 2 0 r} \t]\n"]
    set two [::check_test::write capacitance.tsv "$header\n[join {OUT up direct 1.8 0.054 0.030 2 0 r} \t]\n"]
    list [lindex [run_cap [file join $cases cap_pf.lib] $one] 0] [lindex [run_cap [file join $cases cap_pf.lib] $two] 0]
} -result {2 2}

test check_capacitance-input-9 {a garbled Liberty fails} -body {
    set text [string map {"rise_capacitance : 0.031;" "rise_capacitance : 0.031"} \
        [::tcltest::viewFile [file join $cases cap_pf.lib]]]
    set text [string range [string trimright $text] 0 end-1]
    lassign [run_cap [::check_test::write cap.lib $text] [file join $cases cap_direct.tsv]] status output
    set status
} -result 2

test check_capacitance-input-10 {a Liberty capacitance that is not a number fails} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 3O fall_capacitance 30}} ff] \
        [cap_direct {OUT rise 0.030 OUT fall 0.030}]] status output
    list $status [regexp {rise_capacitance is '3O', not a number} $output]
} -result {2 1}

test check_capacitance-input-11 {a Liberty without capacitive_load_unit fails} -body {
    set text [string map {"capacitive_load_unit (1, pf);" ""} [::tcltest::viewFile [file join $cases cap_pf.lib]]]
    lassign [run_cap [::check_test::write cap.lib $text] [file join $cases cap_direct.tsv]] status output
    list $status [regexp {needs one capacitive_load_unit} $output]
} -result {2 1}

test check_capacitance-input-12 {a capacitive_load_unit other than ff or pf fails} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}} nf] \
        [cap_direct {OUT rise 0.030 OUT fall 0.030}]] status output
    list $status [regexp {capacitive_load_unit '1 nf' is not a pair of a number and ff or pf} $output]
} -result {2 1}

test check_capacitance-input-13 {a pin with one edge, or with capacitance alone, fails} -body {
    set direct [cap_direct {OUT rise 0.030 OUT fall 0.030}]
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30}} ff] $direct] one first
    lassign [run_cap [cap_liberty {OUT {capacitance 30}} ff] $direct] two second
    list $one [regexp {pin OUT has rise_capacitance but not the other edge} $first] \
        $two [regexp {pin OUT has capacitance but neither rise_capacitance nor fall_capacitance} $second]
} -result {2 1 2 1}

test check_capacitance-input-14 {a missing option fails} -body {
    ::check_test::run capacitance --liberty x.lib --report r.md
} -result {2 {capacitance check: error: missing option(s): --direct}}

test check_capacitance-input-15 {an unknown option fails} -body {
    lindex [::check_test::run capacitance --liberty x.lib --direct y.tsv --report r.md --bound 5] 0
} -result 2

::check_test::cleanup
cleanupTests
