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

# Result table from rows of pin edge case method pF
proc cap_table {rows} {
    set lines [list [join {pin edge case method swing_v charge_pc capacitance_pf settle_ns later_pc transition_ns run} \t]]
    foreach row $rows {
        lassign $row pin edge case method value
        set swing [expr {$pin eq "PAD" ? 3.3 : 1.8}]
        set charge [expr {[::gopad::read::is_number $value] ? $value * $swing : 0.054}]
        lappend lines [join [list $pin $edge $case $method $swing $charge $value 2.0 0 0.12 runs/${case}_$method] \t]
    }
    return [::check_test::write capacitance.tsv [join $lines \n]\n]
}

# Result table from rows of pin edge case pF
#
# A switching or buffer_on value is one direct row. A held or buffer_off value
# is a pair {gate direct} and gives both rows. Every switching pin gets a held
# pair of 4 fF at each edge it was not given, every buffer_on pin a buffer_off
# pair of 1.1 pF, and PAD gets buffer_off pairs when no row has case
# buffer_on or buffer_off. Rows whose "pin edge case method" matches a
# pattern in drop are left out.
proc cap_direct {rows {drop {}}} {
    set edges [dict create switching {} held {} buffer_on {} buffer_off {}]
    set pins [dict create switching {} held {} buffer_on {} buffer_off {}]
    foreach {pin edge case value} $rows {
        dict lappend edges $case $pin,$edge
        if {$pin ni [dict get $pins $case]} {
            dict lappend pins $case $pin
        }
    }

    # Add the held and buffer_off pairs not given
    set extra {}
    foreach {main reported pair} {switching held {0.004 0.004} buffer_on buffer_off {1.1 1.1}} {
        set owners [dict get $pins $main]
        if {$main eq "buffer_on" && ![llength $owners] && ![llength [dict get $pins $reported]]} {
            set owners PAD
        }
        foreach pin $owners {
            foreach edge {rise fall} {
                if {"$pin,$edge" in [dict get $edges $reported]} continue
                lappend extra $pin $edge $reported $pair
            }
        }
    }

    # Write every row that no pattern drops
    set table {}
    foreach {pin edge case value} [concat $rows $extra] {
        if {$case in {switching buffer_on}} {
            set written [list [list $pin $edge $case direct $value]]
        } else {
            set written [list [list $pin $edge $case gate [lindex $value 0]] \
                [list $pin $edge $case direct [lindex $value 1]]]
        }
        foreach row $written {
            set dropped 0
            foreach pattern $drop {
                if {[string match $pattern [join [lrange $row 0 3]]]} {
                    set dropped 1
                }
            }
            if {!$dropped} {
                lappend table $row
            }
        }
    }
    return [cap_table $table]
}

# Pad description of the pins that a case's Liberty and result table hold
#
# Most cases here judge a few pins, and the check takes its pin set from a pad
# description, so each run gets one of exactly those pins unless it names its
# own. A pin with Liberty values or rows of case switching or buffer_on is
# capacitive (PAD of class pad, the others of class data); a pin seen only in
# other rows, such as the PAD buffer_off pairs that cap_direct adds, is of
# class analog, which no capacitance bench measures.
proc case_pad {liberty direct} {
    set capacitive {}
    set others {}
    if {![catch {::gopad::check::read_liberty $liberty} library]} {
        dict for {pin attributes} [dict get $library pins] {
            if {[dict exists $attributes rise_capacitance] || [dict exists $attributes fall_capacitance]} {
                lappend capacitive $pin
            }
        }
    }
    if {[file exists $direct]} {
        foreach line [lrange [split [string trim [::tcltest::viewFile $direct]] \n] 1 end] {
            lassign [split $line \t] pin edge case
            if {$case in {switching buffer_on}} {
                lappend capacitive $pin
            } else {
                lappend others $pin
            }
        }
    }
    set file [::check_test::path pad.tcl]
    set name [file rootname [file tail $file]]
    set lines [list "set ::gopad::pads::$name \{" "    cell sky130_fd_io__top_gpiov2" "    pins \{"]
    foreach pin [lsort -unique [concat $capacitive $others]] {
        set class [expr {$pin ni $capacitive ? "analog" : $pin eq "PAD" ? "pad" : "data"}]
        lappend lines "        [list $pin] \{class $class\}"
    }
    lappend lines "    \}" "\}"
    set f [open $file w]
    puts $f [join $lines \n]
    close $f
    return $file
}

# Run the check: {status output report}
proc run_cap {liberty direct args} {
    if {"--pad" ni $args} {
        lappend args --pad [case_pad $liberty $direct]
    }
    set report [::check_test::path capacitance.md]
    lassign [::check_test::run capacitance --liberty $liberty --direct $direct --report $report {*}$args] \
        status output
    set text [expr {[file exists $report] ? [::tcltest::viewFile $report] : ""}]
    return [list $status $output $text]
}

# Errors section of a report, one message a line
proc errors_of {text} {
    return [regexp -all -inline -line {^- .*$} $text]
}

puts "check_capacitance: cases in pF and fF"

test check_capacitance-case-1 {the pF case passes and lists every pin, edge and case} -body {
    lassign [run_cap [file join $cases cap_pf.lib] [file join $cases cap_direct.tsv]] status output text
    list $status [regexp -all -line {^\| (DM\[[01]\]|OUT|PAD) \| (rise|fall) \| [0-9.]+ \|.*\| pass \|$} $text] \
        [regexp -all -line {^\| (DM\[[01]\]|OUT) \| (rise|fall) \| held \|.*\| pass \|$} $text] \
        [regexp -all -line {^\| PAD \| (rise|fall) \| buffer_off \|.*\| pass \|$} $text] \
        [regexp {0 of 8 Liberty values miss the bound.} $text] \
        [regexp {0 of 8 reported values miss the bound.} $text] [regexp {Result: pass} $text]
} -result {0 8 6 2 1 1 1}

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

puts "check_capacitance: bounds of the Liberty values"

test check_capacitance-bound-1 {just past 3% fails} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30.901 fall_capacitance 30}} ff] \
        [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030}]] status output text
    list $status [regexp {\| OUT \| rise \| 30.901 \| 30.000 \| \+0.901 \| \+3.00% \| 0.900 \| MISS \|} $text] \
        [regexp {Result: FAIL} $text]
} -result {1 1 1}

test check_capacitance-bound-2 {just under 3% passes} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30.899 fall_capacitance 29.101}} ff] \
        [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030}]] status output text
    list $status [regexp {Result: pass} $text]
} -result {0 1}

test check_capacitance-bound-3 {a tiny pin is held to 0.5 fF, not 3%} -body {
    # 0.49 fF on 5 fF is 9.8% and passes; 0.51 fF fails
    lassign [run_cap [cap_liberty {SLOW {rise_capacitance 5.49 fall_capacitance 4.51}} ff] \
        [cap_direct {SLOW rise switching 0.005 SLOW fall switching 0.005}]] pass
    lassign [run_cap [cap_liberty {SLOW {rise_capacitance 5.51 fall_capacitance 5}} ff] \
        [cap_direct {SLOW rise switching 0.005 SLOW fall switching 0.005}]] miss output text
    list $pass $miss [regexp {\| SLOW \| rise \| 5.510 \| 5.000 \| \+0.510 \| \+10.20% \| 0.500 \| MISS \|} $text]
} -result {0 1 1}

test check_capacitance-bound-4 {a pin below the direct value fails the same way} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 29.099}} ff] \
        [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030}]] status output text
    list $status [regexp {\| OUT \| fall \| 29.099 \| 30.000 \| -0.901 \| -3.00% \| 0.900 \| MISS \|} $text]
} -result {1 1}

test check_capacitance-bound-5 {PAD is compared with its buffer_on rows, not its buffer_off rows} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}
                                   PAD {rise_capacitance 1200 fall_capacitance 1200}} ff] \
        [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030
                     PAD rise buffer_on 1.2 PAD fall buffer_on 1.2
                     PAD rise buffer_off {1.1 1.1} PAD fall buffer_off {1.1 1.1}}]] status output text
    list $status [regexp -all -line {^\| PAD \| (rise|fall) \| 1200.000 \| 1200.000 \| \+0.000 \|.*\| pass \|$} $text]
} -result {0 2}

puts "check_capacitance: bounds of the held and buffer_off values"

# Liberty and result table of OUT at 30 fF and PAD at 1.2 pF, with the given reported rows
proc reported_run {rows {drop {}}} {
    run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}
                          PAD {rise_capacitance 1200 fall_capacitance 1200}} ff] \
        [cap_direct [concat {OUT rise switching 0.030 OUT fall switching 0.030
                             PAD rise buffer_on 1.2 PAD fall buffer_on 1.2} $rows] $drop]
}

test check_capacitance-held-1 {a held value just past 3% fails, above and below} -body {
    lassign [reported_run {OUT rise held {0.030901 0.030} OUT fall held {0.029099 0.030}}] status output text
    list $status \
        [regexp {\| OUT \| rise \| held \| 30.901 \| 30.000 \| \+0.901 \| \+3.00% \| 0.900 \| MISS \|} $text] \
        [regexp {\| OUT \| fall \| held \| 29.099 \| 30.000 \| -0.901 \| -3.00% \| 0.900 \| MISS \|} $text] \
        [regexp {2 of 4 reported values miss the bound.} $text] [regexp {Result: FAIL} $text]
} -result {1 1 1 1 1}

test check_capacitance-held-2 {a held value just inside 3% passes, above and below} -body {
    lassign [reported_run {OUT rise held {0.030899 0.030} OUT fall held {0.029101 0.030}}] status output text
    list $status [regexp -all -line {^\| OUT \| (rise|fall) \| held \|.*\| pass \|$} $text] [regexp {Result: pass} $text]
} -result {0 2 1}

test check_capacitance-held-3 {a tiny held value is held to 0.5 fF, not 3%} -body {
    # 0.49 fF on 5 fF is 9.8% and passes; 0.51 fF fails
    lassign [reported_run {OUT rise held {0.00549 0.005} OUT fall held {0.00451 0.005}}] pass
    lassign [reported_run {OUT rise held {0.005 0.005} OUT fall held {0.00449 0.005}}] miss output text
    list $pass $miss [regexp {\| OUT \| fall \| held \| 4.490 \| 5.000 \| -0.510 \| -10.20% \| 0.500 \| MISS \|} $text]
} -result {0 1 1}

test check_capacitance-buffer-off-1 {a buffer_off value just past 3% fails, above and below} -body {
    # The bound of 1.1 pF is 33 fF
    lassign [reported_run {PAD rise buffer_off {1.1331 1.1} PAD fall buffer_off {1.0669 1.1}}] status output text
    list $status \
        [regexp {\| PAD \| rise \| buffer_off \| 1133.100 \| 1100.000 \| \+33.100 \| \+3.01% \| 33.000 \| MISS \|} $text] \
        [regexp {\| PAD \| fall \| buffer_off \| 1066.900 \| 1100.000 \| -33.100 \| -3.01% \| 33.000 \| MISS \|} $text] \
        [regexp {Result: FAIL} $text]
} -result {1 1 1 1}

test check_capacitance-buffer-off-2 {a buffer_off value just inside 3% passes} -body {
    lassign [reported_run {PAD rise buffer_off {1.1329 1.1} PAD fall buffer_off {1.0671 1.1}}] status output text
    list $status [regexp {Result: pass} $text]
} -result {0 1}

puts "check_capacitance: worst picks"

# Worst line for two pins with the given Liberty values against 30 fF
proc worst_line {a b} {
    lassign [run_cap [cap_liberty [list A [list rise_capacitance $a fall_capacitance 30] \
        B [list rise_capacitance $b fall_capacitance 30]] ff] \
        [cap_direct {A rise switching 0.030 A fall switching 0.030 B rise switching 0.030 B fall switching 0.030}]] \
        status output text
    regexp -line {^The worst Liberty value is ([A-Z]+ [a-z]+):} $text -> worst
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
        [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030
                     SLOW rise switching 0.005 SLOW fall switching 0.005}]] status output text
    list $status [regexp -line {^The worst Liberty value is SLOW rise: 5.900 fF against 5.000 fF, 1.80 times its bound.$} $text]
} -result {1 1}

test check_capacitance-worst-5 {the worst is judged against each pin's own bound, not by percent} -body {
    # SLOW misses by 12%, 1.2 times its 0.5 fF; OUT by 4.5%, 1.5 times its 1.8 fF
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 62.7 fall_capacitance 60}
                                   SLOW {rise_capacitance 5.6 fall_capacitance 5}} ff] \
        [cap_direct {OUT rise switching 0.060 OUT fall switching 0.060
                     SLOW rise switching 0.005 SLOW fall switching 0.005}]] status output text
    list $status [regexp -line {^The worst Liberty value is OUT rise: 62.700 fF against 60.000 fF, 1.50 times its bound.$} $text]
} -result {1 1}

# Worst reported line for held values of A and B against 30 fF, and PAD buffer_off against 1.1 pF
proc reported_worst {a b {pad 1.1}} {
    lassign [run_cap [cap_liberty {A {rise_capacitance 30 fall_capacitance 30}
                                   B {rise_capacitance 30 fall_capacitance 30}} ff] \
        [cap_direct [list A rise switching 0.030 A fall switching 0.030 \
            B rise switching 0.030 B fall switching 0.030 \
            A rise held [list $a 0.030] B rise held [list $b 0.030] \
            PAD rise buffer_off [list $pad 1.1]]]] status output text
    regexp -line {^The worst reported value is ([A-Z]+ [a-z]+ [a-z_]+):} $text -> worst
    list $status $worst
}

test check_capacitance-worst-6 {unequal held misses, in both orders} -body {
    list [reported_worst 0.0318 0.0327] [reported_worst 0.0327 0.0318]
} -result {{1 {B rise held}} {1 {A rise held}}}

test check_capacitance-worst-7 {a held miss against a buffer_off miss, in both orders} -body {
    # A misses 1.33 times its bound; PAD 1.1451 pF misses 1.37 times, 1.1429 pF 1.30 times
    list [reported_worst 0.0312 0.030 1.1451] [reported_worst 0.0312 0.030 1.1429]
} -result {{1 {PAD rise buffer_off}} {1 {A rise held}}}

# Worst and miss lines of both tables: Liberty values and held values of A and B against 30 fF
proc table_worst {liberty held} {
    lassign $liberty la lb
    lassign $held ha hb
    lassign [run_cap [cap_liberty [list A [list rise_capacitance $la fall_capacitance 30] \
                                       B [list rise_capacitance $lb fall_capacitance 30]] ff] \
        [cap_direct [list A rise switching 0.030 A fall switching 0.030 \
            B rise switching 0.030 B fall switching 0.030 \
            A rise held [list $ha 0.030] B rise held [list $hb 0.030]]]] status output text
    list $status [regexp -all -inline -line {^(?:The worst .*|.* miss the bound.)$} $text]
}

test check_capacitance-worst-8 {each table has its own worst and misses, the Liberty's miss the larger} -body {
    # Liberty: A 3.00 times its bound; held: A 1.33 and B 1.67 times
    table_worst {32.7 30} {0.0312 0.0315}
} -result {1 {{The worst Liberty value is A rise: 32.700 fF against 30.000 fF, 3.00 times its bound.} {1 of 4 Liberty values miss the bound.} {The worst reported value is B rise held: gate 31.500 fF against direct 30.000 fF, 1.67 times its bound.} {2 of 6 reported values miss the bound.}}}

test check_capacitance-worst-9 {each table has its own worst and misses, the held miss the larger} -body {
    # Liberty: A 1.33 and B 1.67 times its bound; held: A 3.00 times
    table_worst {31.2 31.5} {0.0327 0.030}
} -result {1 {{The worst Liberty value is B rise: 31.500 fF against 30.000 fF, 1.67 times its bound.} {2 of 4 Liberty values miss the bound.} {The worst reported value is A rise held: gate 32.700 fF against direct 30.000 fF, 3.00 times its bound.} {1 of 6 reported values miss the bound.}}}

puts "check_capacitance: pins on one side only"

test check_capacitance-pins-1 {a Liberty pin with no direct row fails} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}
                                   SLOW {rise_capacitance 5 fall_capacitance 5}} ff] \
        [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030}]] status output text
    list $status [regexp {pin SLOW rise: the Liberty has 5 fF and there is no direct row of case switching or buffer_on} $text]
} -result {1 1}

test check_capacitance-pins-2 {a direct row whose pin the Liberty lacks fails} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}} ff] \
        [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030
                     SLOW rise switching 0.005 SLOW fall switching 0.005}]] status output text
    list $status [regexp {pin SLOW has direct rows but no rise_capacitance and fall_capacitance in the Liberty} $text]
} -result {1 1}

test check_capacitance-pins-3 {the same passes when the pin is listed as left out} -body {
    set liberty [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}} ff]
    set direct [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030
                            SLOW rise switching 0.005 SLOW fall switching 0.005}]
    lassign [run_cap $liberty $direct -left_out SLOW] one output text
    lassign [run_cap $liberty $direct --left_out "SLOW, VTRIP_SEL"] two
    lassign [run_cap $liberty $direct -left_out capacitance/SLOW] three
    lassign [run_cap $liberty $direct -left_out out_pad/cell_rise] four output_four
    list $one $two $three $four [regexp {Pins left out of the Liberty: SLOW.} $text] \
        [regexp {left-out name 'out_pad/cell_rise' is not a pin or capacitance/PIN} $output_four]
} -result {0 0 0 2 1 1}

test check_capacitance-pins-4 {a pin listed as left out but present fails} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}} ff] \
        [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030}] -left_out OUT] status output text
    list $status [regexp {pin OUT is listed as left out but the Liberty holds its capacitance} $text]
} -result {1 1}

test check_capacitance-pins-5 {a missing edge of a direct pin fails} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}} ff] \
        [cap_direct {OUT rise switching 0.030}]] status output text
    list $status [errors_of $text]
} -result {1 {{- pin OUT fall: the Liberty has 30 fF and there is no direct row of case switching or buffer_on}}}

test check_capacitance-pins-6 {gate rows of the Liberty's cases are not compared} -body {
    set direct [cap_table {
        {OUT rise switching gate 0.050} {OUT fall switching gate 0.050}
        {OUT rise switching direct 0.030} {OUT fall switching direct 0.030}
        {OUT rise held gate 0.020} {OUT fall held gate 0.020}
        {OUT rise held direct 0.020} {OUT fall held direct 0.020}
        {PAD rise buffer_off gate 1.1} {PAD fall buffer_off gate 1.1}
        {PAD rise buffer_off direct 1.1} {PAD fall buffer_off direct 1.1}}]
    lindex [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}} ff] $direct] 0
} -result 0

test check_capacitance-pins-7 {a check with no Liberty value to compare fails} -body {
    lassign [run_cap [cap_liberty {IN {}} ff] \
        [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030}] -left_out OUT] status output text
    list $status [errors_of $text] [regexp {No Liberty value was compared.} $text] [regexp {Result: FAIL} $text]
} -result {1 {} 1 1}

puts "check_capacitance: cases of the result table"

test check_capacitance-cases-1 {an unknown case fails and names the file and line} -body {
    set direct [cap_table {{OUT rise switching direct 0.030} {OUT rise hold direct 0.030}}]
    lassign [run_cap [file join $cases cap_pf.lib] $direct] status output
    list $status [regexp {capacitance.tsv line 3: case 'hold' is not switching, held, buffer_on or buffer_off} $output]
} -result {2 1}

test check_capacitance-cases-2 {a pin with direct rows of both switching and buffer_on fails} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}
                                   PAD {rise_capacitance 1200 fall_capacitance 1200}} ff] \
        [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030
                     PAD rise buffer_on 1.2 PAD fall buffer_on 1.2 PAD rise switching 1.2 PAD fall switching 1.2}]] \
        status output text
    list $status [regexp {pin PAD has direct rows of case switching and of case buffer_on, and the Liberty holds only one} $text] \
        [regexp {\| PAD \| rise \| 1200} $text] [regexp {Result: FAIL} $text]
} -result {1 1 0 1}

test check_capacitance-cases-3 {a gate row without its direct row fails, held and buffer_off} -body {
    lassign [reported_run {} {{OUT rise held direct} {PAD fall buffer_off direct}}] status output text
    list $status [errors_of $text]
} -result {1 {{- pin OUT rise, case held: the gate row (line 6) has no direct row} {- pin PAD fall, case buffer_off: the gate row (line 11) has no direct row}}}

test check_capacitance-cases-4 {a direct row without its gate row fails, held and buffer_off} -body {
    lassign [reported_run {} {{OUT fall held gate} {PAD rise buffer_off gate}}] status output text
    list $status [errors_of $text]
} -result {1 {{- pin OUT fall, case held: the direct row (line 8) has no gate row} {- pin PAD rise, case buffer_off: the direct row (line 9) has no gate row}}}

test check_capacitance-cases-5 {a repeated row fails and names both lines} -body {
    lassign [run_cap [file join $cases cap_pf.lib] \
        [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030 OUT rise held {0.020 0.020} OUT rise held {0.021 0.021}}]] \
        status output
    list $status [regexp {capacitance.tsv line 6: a second gate row for OUT rise, case held \(the first is line 4\)} $output]
} -result {2 1}

test check_capacitance-cases-6 {a core pin without held rows fails} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}
                                   SLOW {rise_capacitance 5 fall_capacitance 5}} ff] \
        [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030
                     SLOW rise switching 0.005 SLOW fall switching 0.005} {{SLOW * held *}}]] status output text
    list $status [errors_of $text] [regexp {Result: FAIL} $text]
} -result {1 {{- pin SLOW rise, case held: no rows in the result table} {- pin SLOW fall, case held: no rows in the result table}} 1}

test check_capacitance-cases-7 {PAD without buffer_off rows fails} -body {
    lassign [reported_run {} {{PAD * buffer_off *}}] status output text
    list $status [errors_of $text]
} -result {1 {{- pin PAD rise, case buffer_off: no rows in the result table} {- pin PAD fall, case buffer_off: no rows in the result table} {- the result table holds no buffer_off pair of gate and direct rows}}}

test check_capacitance-cases-8 {a result table without any held rows fails} -body {
    # PAD alone, so that no core pin asks for held rows and the file's own count is the only error
    lassign [run_cap [cap_liberty {PAD {rise_capacitance 1200 fall_capacitance 1200}} ff] \
        [cap_direct {PAD rise buffer_on 1.2 PAD fall buffer_on 1.2}]] status output text
    list $status [errors_of $text] [regexp {Result: FAIL} $text]
} -result {1 {{- the result table holds no held pair of gate and direct rows}} 1}

test check_capacitance-cases-9 {a result table without any buffer_off rows fails} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}} ff] \
        [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030} {{* * buffer_off *}}]] status output text
    list $status [errors_of $text] [regexp {0 of 2 reported values miss the bound.} $text] [regexp {Result: FAIL} $text]
} -result {1 {{- the result table holds no buffer_off pair of gate and direct rows}} 1 1}

test check_capacitance-cases-10 {a result table without the case column fails} -body {
    set direct [::check_test::write capacitance.tsv [join [list \
        [join {pin edge method swing_v charge_pc capacitance_pf settle_ns later_pc run} \t] \
        [join {OUT rise direct 1.8 0.054 0.030 2 0 runs/a} \t]] \n]\n]
    lassign [run_cap [file join $cases cap_pf.lib] $direct] status output
    list $status [regexp {has no column 'case'} $output]
} -result {2 1}

test check_capacitance-cases-11 {a report with no reported value fails even without an error} -body {
    # The command always adds an error here, so the report proc is called alone
    set row [dict merge {pin OUT edge rise liberty 0.030 direct 0.030 run runs/a} \
        [::gopad::check::capacitance::judge 0.030 0.030]]
    lassign [::gopad::check::capacitance::report [dict create rows [list $row] reported {} errors {} left_out {}] \
        cap.lib capacitance.tsv] pass text
    list $pass [regexp {No reported value was compared.} $text] [regexp {Result: FAIL} $text]
} -result {0 1 1}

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
    append text "\nOUT\trise\tswitching\tdirect\t1.8\n"
    lassign [run_cap [file join $cases cap_pf.lib] [::check_test::write capacitance.tsv $text]] status output
    list $status [regexp {line 34 has 5 fields, the header has 11} $output]
} -result {2 1}

test check_capacitance-input-4 {a direct or gate value that is not a number fails} -body {
    lassign [run_cap [file join $cases cap_pf.lib] [cap_direct {OUT rise switching 0.03x}]] one first
    lassign [run_cap [file join $cases cap_pf.lib] [cap_direct {OUT rise switching 0.030 OUT rise held {0.02O 0.020}}]] \
        two second
    list $one [regexp {line 2 column capacitance_pf: '0.03x' is not a plain decimal number} $first] \
        $two [regexp {line 3 column capacitance_pf: '0.02O' is not a plain decimal number} $second]
} -result {2 1 2 1}

test check_capacitance-input-5 {a result table without the capacitance column fails} -body {
    set direct [::check_test::write capacitance.tsv "pin\tedge\tcase\tmethod\trun\nOUT\trise\tswitching\tdirect\truns/a\n"]
    lassign [run_cap [file join $cases cap_pf.lib] $direct] status output
    list $status [regexp {has no column 'capacitance_pf'} $output]
} -result {2 1}

test check_capacitance-input-6 {a result table with no direct rows fails} -body {
    set text [::tcltest::viewFile [file join $cases cap_direct.tsv]]
    set text "[join [lsearch -all -inline -not [split $text \n] "*\tdirect\t*"] \n]\n"
    lassign [run_cap [file join $cases cap_pf.lib] [::check_test::write capacitance.tsv $text]] status output
    list $status [regexp {has no direct rows} $output]
} -result {2 1}

test check_capacitance-input-7 {two direct rows for one pin, edge and case fail} -body {
    lassign [run_cap [file join $cases cap_pf.lib] [cap_direct {OUT rise switching 0.030 OUT rise switching 0.031}]] status output
    list $status [regexp {a second direct row for OUT rise, case switching \(the first is line 2\)} $output]
} -result {2 1}

test check_capacitance-input-8 {an unknown method or edge fails and names the line} -body {
    lassign [run_cap [file join $cases cap_pf.lib] [cap_table {{OUT rise switching ideal 0.030}}]] one first
    lassign [run_cap [file join $cases cap_pf.lib] [cap_table {{OUT up switching direct 0.030}}]] two second
    list $one [regexp {line 2: method 'ideal' is neither gate nor direct} $first] \
        $two [regexp {line 2: edge 'up' is neither rise nor fall} $second]
} -result {2 1 2 1}

test check_capacitance-input-9 {a garbled Liberty fails} -body {
    set text [string map {"rise_capacitance : 0.031;" "rise_capacitance : 0.031"} \
        [::tcltest::viewFile [file join $cases cap_pf.lib]]]
    set text [string range [string trimright $text] 0 end-1]
    lassign [run_cap [::check_test::write cap.lib $text] [file join $cases cap_direct.tsv]] status output
    list $status [regexp {capacitance check: error: .*cap.lib:1: group library \(gopad_capacitance_case_pf\) is never closed} $output] \
        [regexp {Result:} $output]
} -result {2 1 0}

test check_capacitance-input-10 {a Liberty capacitance that is not a number fails} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 3O fall_capacitance 30}} ff] \
        [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030}]] status output
    list $status [regexp {line \d+: pin OUT rise_capacitance: '3O' is not a plain decimal number} $output]
} -result {2 1}

test check_capacitance-input-11 {a Liberty without capacitive_load_unit fails} -body {
    set text [string map {"capacitive_load_unit (1, pf);" ""} [::tcltest::viewFile [file join $cases cap_pf.lib]]]
    lassign [run_cap [::check_test::write cap.lib $text] [file join $cases cap_direct.tsv]] status output
    list $status [regexp {needs one capacitive_load_unit} $output]
} -result {2 1}

test check_capacitance-input-12 {a capacitive_load_unit other than ff or pf fails} -body {
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30 fall_capacitance 30}} nf] \
        [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030}]] status output
    list $status [regexp {capacitive_load_unit '1 nf' is not a pair of a number and ff or pf} $output]
} -result {2 1}

test check_capacitance-input-13 {a pin with one edge, or with capacitance alone, fails} -body {
    set direct [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030}]
    lassign [run_cap [cap_liberty {OUT {rise_capacitance 30}} ff] $direct] one first
    lassign [run_cap [cap_liberty {OUT {capacitance 30}} ff] $direct] two second
    list $one [regexp {pin OUT has rise_capacitance but not the other edge} $first] \
        $two [regexp {pin OUT has capacitance but neither rise_capacitance nor fall_capacitance} $second]
} -result {2 1 2 1}

test check_capacitance-input-14 {a missing option fails} -body {
    ::check_test::run capacitance --liberty x.lib --report r.md --pad gpiov2
} -result {2 {capacitance check: error: missing option(s): --direct}}

test check_capacitance-input-15 {an unknown option fails} -body {
    lassign [::check_test::run capacitance --liberty x.lib --direct y.tsv --report r.md --bound 5] status output
    list $status [regexp {unknown option '--bound'} $output]
} -result {2 1}

test check_capacitance-input-16 {a capacitance of Inf, 1e400, a padded number, 0 or -0.005 fails with its line} -body {
    lmap value {Inf 1e400 {0.00518 } 0 -0.005} {
        lassign [run_cap [file join $cases cap_pf.lib] [cap_direct [list OUT rise switching $value]]] status output
        list $status [regsub {error: \S+/[0-9]+_} [lindex [split [string trim $output] \n] end] {error: 000_}]
    }
} -result {{2 {capacitance check: error: 000_capacitance.tsv line 2 column capacitance_pf: 'Inf' is not a plain decimal number}} {2 {capacitance check: error: 000_capacitance.tsv line 2 column capacitance_pf: '1e400' overflows to infinity}} {2 {capacitance check: error: 000_capacitance.tsv line 2 column capacitance_pf: '0.00518 ' is not a plain decimal number}} {2 {capacitance check: error: 000_capacitance.tsv line 2 column capacitance_pf: '0' must be greater than zero}} {2 {capacitance check: error: 000_capacitance.tsv line 2 column capacitance_pf: '-0.005' must be greater than zero}}}

test check_capacitance-input-17 {a Liberty capacitance of Inf or 0x5 fails with its file and line} -body {
    lmap value {Inf 0x5} {
        lassign [run_cap [cap_liberty [list OUT [list rise_capacitance $value fall_capacitance 30]] ff] \
            [cap_direct {OUT rise switching 0.030 OUT fall switching 0.030}]] status output
        list $status [regsub {error: \S+/[0-9]+_} [lindex [split [string trim $output] \n] end] {error: 000_}]
    }
} -result {{2 {capacitance check: error: 000_cap.lib line 7: pin OUT rise_capacitance: 'Inf' is not a plain decimal number}} {2 {capacitance check: error: 000_cap.lib line 7: pin OUT rise_capacitance: '0x5' is not a plain decimal number}}}

puts "check_capacitance: every capacitive pin of the pad description"

set gpiov2 [::gopad::check::pad gpiov2]

# Liberty and result table of every capacitive pin of gpiov2 but those in leave, each passing
proc whole_pad {leave} {
    set pins [::gopad::check::capacitance::pad_pins $::gpiov2]
    set liberty {}
    set rows {}
    foreach pin [dict get $pins core] {
        if {$pin in $leave} continue
        lappend liberty $pin {rise_capacitance 30 fall_capacitance 30}
        lappend rows $pin rise switching 0.030 $pin fall switching 0.030
    }
    foreach pin [dict get $pins pad] {
        if {$pin in $leave} continue
        lappend liberty $pin {rise_capacitance 1100 fall_capacitance 1100}
        lappend rows $pin rise buffer_on 1.1 $pin fall buffer_on 1.1
    }
    return [list [cap_liberty $liberty ff] [cap_direct $rows]]
}

# Result table of every capacitive pin of gpiov2 but the rows of one pin
proc whole_pad_without_rows {pin} {
    lassign [whole_pad {}] - direct
    set lines [split [string trim [::tcltest::viewFile $direct]] \n]
    set kept [lsearch -all -inline -not -glob $lines "$pin\t*"]
    return [::check_test::write capacitance.tsv "[join $kept \n]\n"]
}

test check_capacitance-pad-1 {gpiov2 has 19 core pins and PAD} -body {
    set pins [::gopad::check::capacitance::pad_pins $gpiov2]
    list [llength [dict get $pins core]] [dict get $pins pad] [join [lrange [dict get $pins core] 0 2]]
} -result {19 PAD {OUT OE_N DM[2]}}

test check_capacitance-pad-2 {every pin of gpiov2 in the Liberty and the table passes} -body {
    lassign [run_cap {*}[whole_pad {}] --pad gpiov2] status output text
    list $status [regexp {0 of 40 Liberty values miss the bound.} $text] [regexp {0 of 40 reported values miss the bound.} $text]
} -result {0 1 1}

test check_capacitance-pad-3 {a core pin missing from both the Liberty and the table fails} -body {
    lassign [run_cap {*}[whole_pad {VTRIP_SEL}] --pad gpiov2] status output text
    list $status [errors_of $text] [regexp {Result: FAIL} $text]
} -result {1 {{- pin VTRIP_SEL rise, case switching: no rows in the result table} {- pin VTRIP_SEL fall, case switching: no rows in the result table} {- pin VTRIP_SEL rise, case held: no rows in the result table} {- pin VTRIP_SEL fall, case held: no rows in the result table} {- pin VTRIP_SEL of the pad has no rise_capacitance and fall_capacitance in the Liberty, and it is not listed as left out}} 1}

test check_capacitance-pad-4 {PAD missing from both fails, and a left-out pin still needs its rows} -body {
    lassign [run_cap {*}[whole_pad {PAD}] --pad gpiov2] status output text
    lassign [whole_pad {SLOW}] liberty
    lassign [whole_pad {}] - direct
    lassign [run_cap $liberty $direct --pad gpiov2 --left_out SLOW] left
    lassign [run_cap $liberty [whole_pad_without_rows SLOW] --pad gpiov2 --left_out SLOW] gone - gone_text
    list $status [lrange [errors_of $text] 0 1] $left $gone [llength [errors_of $gone_text]]
} -result {1 {{- pin PAD rise, case buffer_on: no rows in the result table} {- pin PAD fall, case buffer_on: no rows in the result table}} 0 1 4}

test check_capacitance-pad-5 {a pin that the pad description does not hold fails} -body {
    lassign [whole_pad {}] liberty
    set rows {}
    foreach pin [dict get [::gopad::check::capacitance::pad_pins $gpiov2] core] {
        lappend rows $pin rise switching 0.030 $pin fall switching 0.030
    }
    lappend rows PAD rise buffer_on 1.1 PAD fall buffer_on 1.1 NOKIT rise switching 0.030 NOKIT fall switching 0.030
    lassign [run_cap $liberty [cap_direct $rows] --pad gpiov2] status output text
    list $status [lsearch -all -inline [errors_of $text] {*NOKIT is no pin*}]
} -result {1 {{- pin NOKIT is no pin of the pad description of sky130_fd_io__top_gpiov2}}}

test check_capacitance-pad-6 {a Liberty of another cell than the pad description's fails} -body {
    lassign [whole_pad {}] liberty direct
    set other [::check_test::write other.lib [string map {sky130_fd_io__top_gpiov2 sky130_fd_io__top_nokit} [::tcltest::viewFile $liberty]]]
    lassign [run_cap $other $direct --pad gpiov2] status output
    list $status [regexp {holds cell sky130_fd_io__top_nokit, the pad description gpiov2 is of sky130_fd_io__top_gpiov2} $output]
} -result {2 1}

test check_capacitance-pad-7 {no pad description or an unknown one fails} -body {
    lassign [whole_pad {}] liberty direct
    list [lindex [::check_test::run capacitance --liberty $liberty --direct $direct --report [::check_test::path r.md]] 1] \
        [lindex [::check_test::run capacitance --liberty $liberty --direct $direct --report [::check_test::path r.md] --pad nokit] 1]
} -match glob -result {{capacitance check: error: missing option(s): --pad} {capacitance check: error: no pad description 'nokit' (*/pads/nokit.tcl does not exist)}}

::check_test::cleanup
cleanupTests
