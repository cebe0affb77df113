# Tests of the kit Liberty comparison
package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] check_helper.tcl]

puts "check_kit: when strings"

test check_kit-when-1 {whitespace, parentheses and order do not matter} -body {
    join [lsort -unique [lmap text {
        "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )"
        "DM[1]&DM[2]&!DM[0]&!SLOW&!OE_N"
        "!OE_N DM[2] DM[1] !DM[0] !SLOW"
        "(!OE_N) * (DM[2] & (DM[1])) & !DM[0] & !SLOW"
    } {::gopad::compare::normalise_when $text}]] " | "
} -result {!DM[0]&!OE_N&!SLOW&DM[1]&DM[2]}

test check_kit-when-2 {another mode stays different} -body {
    expr {[::gopad::compare::normalise_when {DM[2] & DM[1] & !DM[0] & !SLOW}]
          eq [::gopad::compare::normalise_when {!DM[2] & DM[1] & !DM[0] & !SLOW}]}
} -result 0

test check_kit-when-3 {a disjunction keeps its parentheses} -body {
    ::gopad::compare::normalise_when "C & (B | A)"
} -result {(B|A)&C}

test check_kit-when-4 {unbalanced or garbled strings are refused} -body {
    lmap text {"A & (B" "A ) B" "A && B" "A # B"} {
        catch {::gopad::compare::normalise_when $text}
    }
} -result {1 1 1 1}

puts "check_kit: medians and worst picks"

test check_kit-median-1 {median of an odd and an even count} -body {
    list [::gopad::compare::median {5 1 3}] [::gopad::compare::median {4 1 3 2}]
} -result {3 2.5}

test check_kit-median-2 {median of nothing is an error} -body {
    ::gopad::compare::median {}
} -returnCodes error -result {median of no values}

test check_kit-greatest-1 {greatest in both orders, ties keep the first} -body {
    list [::gopad::compare::greatest {1 7 3}] [::gopad::compare::greatest {7 1 3}] \
        [::gopad::compare::greatest {2 5 5}]
} -result {1 0 1}

# Two points of one class with errors a and b, in that order
proc worst_of {a b} {
    set points {}
    foreach error [list $a $b] name {first second} {
        lappend points [dict create class out_pad pin PAD error $error where $name \
            kit_load 1 ours 1 kit 1]
    }
    set summary [::gopad::compare::summarise [dict create points $points errors {} scalars {} offsets {}]]
    dict get $summary classes out_pad worst where
}

test check_kit-worst-1 {worst by magnitude, larger negative error second} -body {
    worst_of 20.0 -30.0
} -result second

test check_kit-worst-2 {worst by magnitude, larger negative error first} -body {
    worst_of -30.0 20.0
} -result first

test check_kit-worst-3 {worst by magnitude, larger positive error in either place} -body {
    list [worst_of 31.0 -30.0] [worst_of -30.0 31.0]
} -result {first second}

# Verdict of the check on points and errors, limit 25%
proc verdict_of {points {errors {}}} {
    set result [dict create points $points errors $errors scalars {} offsets {}]
    ::gopad::check::kit::verdict $result [::gopad::compare::summarise $result] 25
}

test check_kit-summary-1 {median just past the limit fails the verdict} -body {
    verdict_of [lmap e {10.0 -25.01 40.0} {dict create class enable error $e}]
} -result 0

test check_kit-summary-2 {median just under the limit passes the verdict} -body {
    verdict_of [lmap e {10.0 -24.99 40.0} {dict create class enable error $e}]
} -result 1

test check_kit-summary-3 {an error fails even with a small median} -body {
    verdict_of [lmap e {1.0 2.0 3.0} {dict create class enable error $e}] {{no kit arc}}
} -result 0

test check_kit-summary-4 {no compared point fails} -body {
    verdict_of {}
} -result 0

test check_kit-summary-5 {one class just past the limit fails although the corner median passes} -body {
    set points [concat \
        [lmap e {1.0 2.0 3.0 4.0 5.0} {dict create class out_pad error $e}] \
        [lmap e {25.01 26.0 -27.0} {dict create class disable error $e}]]
    set summary [::gopad::compare::summarise [dict create points $points errors {} scalars {} offsets {}]]
    list [dict get $summary median] [verdict_of $points]
} -result {4.5 0}

test check_kit-summary-6 {every class just under the limit passes} -body {
    verdict_of [concat \
        [lmap e {1.0 2.0 3.0} {dict create class out_pad error $e}] \
        [lmap e {24.99 -24.0 30.0} {dict create class disable error $e}]]
} -result 1

test check_kit-summary-7 {classes in the other order: the class just past the limit first} -body {
    verdict_of [concat \
        [lmap e {25.01 26.0 -27.0} {dict create class disable error $e}] \
        [lmap e {1.0 2.0 3.0 4.0 5.0} {dict create class out_pad error $e}]]
} -result 0

puts "check_kit: classes, offsets and lookups"

test check_kit-class-1 {arc classes} -body {
    list [::gopad::compare::arc_class PAD OUT combinational] \
        [::gopad::compare::arc_class PAD OE_N three_state_enable] \
        [::gopad::compare::arc_class PAD OE_N three_state_disable] \
        [::gopad::compare::arc_class IN PAD combinational]
} -result {out_pad enable disable pad_in}

test check_kit-class-2 {each class names one arc of the Liberty writer, and an arc no class names has none} -body {
    list [lmap class {out_pad enable disable} {::gopad::compare::class_arc $class}] \
        [catch {::gopad::compare::class_arc pad_in} message] $message
} -result {{out_pad oe_pad_enable oe_pad_disable} 1 {kit comparison class 'pad_in' has no arc of the Liberty writer (classes: out_pad, enable, disable)}}

test check_kit-class-3 {the pins must match as well as the timing type} -body {
    list [catch {::gopad::compare::arc_class PAD OUT three_state_enable} message] $message \
        [::gopad::compare::arc_class IN OE_N combinational]
} -result {1 {arc OUT to PAD three_state_enable is of no class: its pins spell class out_pad, whose timing type is combinational} oe_n_in}

test check_kit-offset-1 {the offset is the kit fixture's PAD capacitance} -body {
    ::gopad::compare::offset [::gopad::check::read_liberty $::check_test::kit] PAD
} -result 1.117215

test check_kit-offset-2 {the offset follows the kit's capacitive_load_unit} -body {
    format %.6f [::gopad::compare::offset [::check_test::library {} 1117.215 1.0 0.001] PAD]
} -result 1.117215

test check_kit-offset-3 {a pad pin without capacitance is an error} -body {
    set kit [::check_test::library {}]
    dict set kit pads PAD
    ::gopad::compare::offset $kit PAD
} -returnCodes error -match glob -result {*pad pin PAD has no capacitance*}

# Kit with a 2 by 2 table whose corners all differ, PAD capacitance 1 pF
set kit_arc [::check_test::arc {0.01 1.01} {2.0 12.0} {{1.0 3.0} {2.0 7.0}}]
set kit_small [::check_test::library [list $kit_arc] 1.0]

test check_kit-compare-1 {our point is read at load plus offset, off the grid in both axes} -body {
    # At 0.51 ns and 5 + 1 pF the kit reads 0.5 * (1.0 + 0.4 * 2.0) + 0.5 * (2.0 + 0.4 * 5.0) = 2.9
    set ours [::check_test::library [list [::check_test::arc {0.51} {5.0} {{2.9}}]]]
    set result [::gopad::compare::timing $ours $kit_small]
    list [dict get $result errors] [format %.6f [dict get [lindex [dict get $result points] 0] kit]] \
        [format %.6f [expr {abs([dict get [lindex [dict get $result points] 0] error])}]]
} -result {{} 2.900000 0.000000}

test check_kit-compare-2 {without the offset the same point would read another value} -body {
    set ours [::check_test::library [list [::check_test::arc {0.51} {5.0} {{2.9}}]]]
    set kit $kit_small
    dict set kit pins PAD capacitance 1e-12
    set result [::gopad::compare::timing $ours $kit]
    expr {abs([dict get [lindex [dict get $result points] 0] error]) > 1.0}
} -result 1

test check_kit-compare-2b {our index is the external load: our pad pin's own capacitance does not move the kit's reading} -body {
    # Our index 5 pF is the load outside PAD, so the kit reads at 5 pF plus its own 1 pF
    set ours [::check_test::library [list [::check_test::arc {0.51} {5.0} {{2.9}}]] 0.5]
    dict set ours pins PAD rise_capacitance 0.4
    dict set ours pins PAD fall_capacitance 0.6
    set result [::gopad::compare::timing $ours $kit_small]
    list [dict get $result errors] [format %.6f [dict get [lindex [dict get $result points] 0] kit_load]] \
        [format %.6f [expr {abs([dict get [lindex [dict get $result points] 0] error])}]]
} -result {{} 6.000000 0.000000}

test check_kit-compare-3 {index_1 below the kit's first point is an error, not a clamp} -body {
    set ours [::check_test::library [list [::check_test::arc {0.005} {5.0} {{2.9}}]]]
    set result [::gopad::compare::timing $ours $kit_small]
    list [llength [dict get $result points]] [dict get $result errors]
} -match glob -result {0 {*index_1 0.005 ns is below the kit's first point 0.01 ns*}}

test check_kit-compare-4 {a load past the kit's last point is an error} -body {
    set ours [::check_test::library [list [::check_test::arc {0.51} {11.5} {{2.9}}]]]
    dict get [::gopad::compare::timing $ours $kit_small] errors
} -match glob -result {*index_2 12.5 pF is above the kit's last point 12 pF*}

test check_kit-compare-5 {the last interval in both axes} -body {
    set kit_arc3 [::check_test::arc {0.01 0.51 1.01} {2.0 6.0 12.0} {{1.0 2.0 3.0} {1.5 4.0 5.0} {2.0 5.0 9.0}}]
    set kit3 [::check_test::library [list $kit_arc3] 1.0]
    # At 0.76 ns and 8 + 1 pF: rows 4.0 + 0.5 * 1.0 = 4.5 and 5.0 + 0.5 * 4.0 = 7.0, then 5.75
    set ours [::check_test::library [list [::check_test::arc {0.76} {8.0} {{5.75}}]]]
    set result [::gopad::compare::timing $ours $kit3]
    list [dict get $result errors] [format %.6f [dict get [lindex [dict get $result points] 0] kit]]
} -result {{} 5.750000}

test check_kit-compare-6 {an arc with no kit match fails} -body {
    set ours [::check_test::library [list [::check_test::arc {0.51} {5.0} {{2.9}} combinational \
        {!OE_N & DM[2] & !DM[1] & !DM[0] & !SLOW}]]]
    dict get [::gopad::compare::timing $ours $kit_small] errors
} -match glob -result {*the kit has no arc with this related_pin and timing_type whose when our when refines*}

test check_kit-compare-6b {a when that adds a term to the kit's own matches the kit's arc} -body {
    set ours [::check_test::library [list [::check_test::arc {0.51} {5.0} {{2.9}} combinational \
        {!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW & !INP_DIS}]]]
    dict get [::gopad::compare::timing $ours $kit_small] errors
} -result {}

test check_kit-compare-7 {a table with its axes swapped is refused} -body {
    set ours [::check_test::library [list [::check_test::arc {0.51} {5.0} {{2.9}}]]]
    dict set ours templates delay_template {total_output_net_capacitance input_net_transition}
    ::gopad::compare::timing $ours $kit_small
} -returnCodes error -match glob -result {*has axes*expected input_net_transition then total_output_net_capacitance*}

test check_kit-compare-8 {units are taken from each file} -body {
    # Ours in ps and fF: 510 ps, 5000 fF, 2900 ps
    set ours [::check_test::library [list [::check_test::arc {510} {5000} {{2900}}]] "" 0.001 0.001]
    set result [::gopad::compare::timing $ours $kit_small]
    list [dict get $result errors] [format %.6f [expr {abs([dict get [lindex [dict get $result points] 0] error])}]]
} -result {{} 0.000000}

puts "check_kit: command runs on the kit fixture"

# Lines of a CSV, none if it was not written
proc csv_lines {file} {
    expr {[file exists $file] ? [split [string trim [::tcltest::viewFile $file]] \n] : {}}
}

# Run the check on ours against the fixture: {status output report csv capacitance-csv}
#
# The limits file holds reference_plain_pct = limit and reference_extracted_pct = 10.
proc run_kit {ours {limit 25} {netlist plain}} {
    set report [::check_test::path kit.md]
    set csv [::check_test::path kit_points.csv]
    lassign [::check_test::run kit --liberty $ours --kit $::check_test::kit --report $report \
        --points $csv --limits [::check_test::limits $limit 10] --netlist $netlist] status output
    set text [expr {[file exists $report] ? [::tcltest::viewFile $report] : ""}]
    return [list $status $output $text [csv_lines $csv] [csv_lines "[file rootname $report]_capacitance.csv"]]
}

test check_kit-limits-1 {a reference_extracted_pct of Inf or 0x64 fails, never a bound of inf% or 100%} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}]]
    lmap value {Inf 0x64} {
        set report [::check_test::path kit.md]
        lassign [::check_test::run kit --liberty $ours --kit $::check_test::kit --report $report \
            --limits [::check_test::limits 25 $value] --netlist extracted] status output
        list $status [regexp "reference_extracted_pct: '$value' is not a plain decimal number" $output] [file exists $report]
    }
} -result {{2 1 0} {2 1 0}}

test check_kit-run-1 {our grid equal to the kit's passes with no error, offset stated} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}]]
    lassign [run_kit $ours] status output text rows
    list $status [regexp {median abs error of all 150 delays and slews is 0.00%} $text] \
        [regexp {plus 1.117215 pF \(the kit.s PAD capacitance\)} $text] [llength $rows]
} -result {0 1 1 151}

test check_kit-run-2 {the kit's values written at the kit's total load no longer match} -body {
    # Naming the kit's own index as our external load counts the pad capacitance twice
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0} {0 2 6} {0 1 3 4} 0.0]]
    lassign [run_kit $ours] status output text rows
    regexp {all 120 delays and slews is ([0-9.]+)%} $text -> median
    expr {$median > 1.0}
} -result 1

test check_kit-run-3 {median just past 25% fails} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::spread 150 25.01}]]
    lassign [run_kit $ours] status output text rows
    list $status [regexp {all 150 delays and slews is 25.01%} $text] [regexp {Result: FAIL} $text]
} -result {1 1 1}

test check_kit-run-4 {median just under 25% in the corner and in every class passes} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 24.99}]]
    lassign [run_kit $ours] status output text rows
    list $status [regexp {all 150 delays and slews is 24.99%} $text] [regexp {Result: pass} $text]
} -result {0 1 1}

test check_kit-run-5 {the limit is read from the limits file} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::spread 150 24.99}]]
    lassign [run_kit $ours 20] status output text rows
    list $status [regexp {reference_plain_pct of 20%} $text]
} -result {1 1}

test check_kit-run-6 {per-class medians and the worst point with its place} -body {
    # Point 70 is the enable class's cell_rise at 1.5 ns and the lightest load
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {apply {n {
        expr {$n == 70 ? -60.0 : ($n < 60 ? 5.0 : 2.0)}
    }}}]]
    lassign [run_kit $ours] status output text rows
    list $status [regexp {\| out_pad \| 60 \| 5.00% \|} $text] \
        [regexp {\| enable \| 60 \| 2.00% \| -60.00% \| OE_N to PAD three_state_enable cell_rise at 1.5 ns, 0.009995 pF} $text]
} -result {0 1 1}

test check_kit-run-7 {scalar disable transitions are named as not compared} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}]]
    lassign [run_kit $ours] status output text rows
    regexp {Scalar tables are not compared: OE_N to PAD three_state_disable rise_transition; OE_N to PAD three_state_disable fall_transition.} $text
} -result 1

test check_kit-run-8 {an extra arc with no kit match fails} -body {
    set arcs [::check_test::grid_arcs {::check_test::constant 0.0}]
    set extra [lindex $arcs 0]
    dict set extra when {!OE_N & DM[2] & !DM[1] & !DM[0] & !SLOW}
    set ours [::check_test::liberty ours.lib [linsert $arcs end $extra]]
    lassign [run_kit $ours] status output text rows
    list $status [regexp {the kit has no arc with this related_pin and timing_type whose when our when refines} $text]
} -result {1 1}

test check_kit-run-9 {when written in another order still matches} -body {
    set arcs [lmap arc [::check_test::grid_arcs {::check_test::constant 0.0}] {
        dict set arc when [join [lreverse [split [string trim [dict get $arc when] "( )"] &]] &]
    }]
    lassign [run_kit [::check_test::liberty ours.lib $arcs]] status output text rows
    set status
} -result 0

test check_kit-run-10 {our index_1 below 0.01 ns is reported as an error} -body {
    set arcs [::check_test::grid_arcs {::check_test::constant 0.0}]
    set first [lindex $arcs 0]
    dict set first tables cell_rise index_1 {0.005 0.51 1.5}
    lset arcs 0 $first
    lassign [run_kit [::check_test::liberty ours.lib $arcs]] status output text rows
    list $status [regexp {index_1 0.005 ns is below the kit's first point 0.01 ns} $text]
} -result {1 1}

test check_kit-run-11 {ours written in ps and fF reads the same} -body {
    set arcs [lmap arc [::check_test::grid_arcs {::check_test::constant 0.0}] {
        dict for {name table} [dict get $arc tables] {
            if {[dict exists $table scalar]} continue
            dict set arc tables $name index_1 [lmap x [dict get $table index_1] {expr {$x * 1000}}]
            dict set arc tables $name index_2 [lmap x [dict get $table index_2] {expr {$x * 1000}}]
            dict set arc tables $name values [lmap row [dict get $table values] {lmap x $row {expr {$x * 1000}}}]
        }
        set arc
    }]
    lassign [run_kit [::check_test::liberty ours.lib $arcs 1ps {1 ff}]] status output text rows
    list $status [regexp {is 0.00%} $text]
} -result {0 1}

puts "check_kit: netlist and bound"

test check_kit-netlist-1 {each netlist word names its limits key} -body {
    list [::gopad::compare::limit_key extracted] [::gopad::compare::limit_key plain]
} -result {reference_extracted_pct reference_plain_pct}

test check_kit-netlist-2 {another word or none is refused, naming the allowed words} -body {
    lmap word {nokit {} Extracted} {
        catch {::gopad::compare::limit_key $word} message
        set message
    }
} -result {{netlist 'nokit' is neither extracted nor plain} {netlist '' is neither extracted nor plain} {netlist 'Extracted' is neither extracted nor plain}}

test check_kit-netlist-3 {a run without --netlist fails} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}]]
    set report [::check_test::path kit.md]
    lassign [::check_test::run kit --liberty $ours --kit $::check_test::kit \
        --report $report --limits [::check_test::limits 25 10]] status output
    list $status $output [file exists $report]
} -result {2 {kit check: error: missing option --netlist, which must be extracted or plain} 0}

test check_kit-netlist-4 {a garbled --netlist fails} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}]]
    set report [::check_test::path kit.md]
    lassign [::check_test::run kit --liberty $ours --kit $::check_test::kit \
        --report $report --limits [::check_test::limits 25 10] --netlist nokit] status output
    list $status $output [file exists $report]
} -result {2 {kit check: error: netlist 'nokit' is neither extracted nor plain} 0}

test check_kit-netlist-5 {extracted reads reference_extracted_pct from a file holding both keys} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}]]
    lassign [run_kit $ours 25 extracted] status output text
    list $status [regexp {kit check: bound reference_extracted_pct = 10% for the extracted netlist} $output] \
        [regexp {The bound is the specification's reference_extracted_pct of 10% \(--netlist extracted\)} $text] \
        [regexp {against the specification's reference_extracted_pct of 10%\.} $text] \
        [regexp {reference_plain_pct} $text]
} -result {0 1 1 1 0}

test check_kit-netlist-6 {plain reads reference_plain_pct from a file holding both keys} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}]]
    lassign [run_kit $ours 25 plain] status output text
    list $status [regexp {kit check: bound reference_plain_pct = 25% for the plain netlist} $output] \
        [regexp {against the specification's reference_plain_pct of 25%\.} $text] \
        [regexp {reference_extracted_pct} $text]
} -result {0 1 1 0}

test check_kit-netlist-7 {median just past 10% fails under extracted} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 10.01}]]
    lassign [run_kit $ours 25 extracted] status output text
    list $status [regexp {all 150 delays and slews is 10.01%, against the specification's reference_extracted_pct of 10%} $text] \
        [regexp {Result: FAIL} $text]
} -result {1 1 1}

test check_kit-netlist-8 {the same median passes under plain} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 10.01}]]
    lassign [run_kit $ours 25 plain] status output text
    list $status [regexp {all 150 delays and slews is 10.01%, against the specification's reference_plain_pct of 25%} $text] \
        [regexp {Result: pass} $text]
} -result {0 1 1}

test check_kit-netlist-9 {median just under 10% passes under extracted} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 9.99}]]
    lassign [run_kit $ours 25 extracted] status output text
    list $status [regexp {all 150 delays and slews is 9.99%} $text] [regexp {Result: pass} $text]
} -result {0 1 1}

puts "check_kit: pin capacitance table"

# Rows of the case pair: ours in pF, the other side in fF
proc case_capacitances {} {
    ::gopad::compare::capacitances \
        [::gopad::check::read_liberty [file join $::check_test::cases kit_cap_ours_pf.lib]] \
        [::gopad::check::read_liberty [file join $::check_test::cases kit_cap_kit_ff.lib]]
}

test check_kit-cap-1 {errors in fF of each file's unit, ours above and below the kit} -body {
    set result [case_capacitances]
    lmap row [dict get $result rows] {
        if {[dict get $row error] eq ""} continue
        format "%s %s %.3f %.3f %+.2f" [dict get $row pin] [dict get $row edge] \
            [expr {[dict get $row ours] * 1e3}] [expr {[dict get $row kit] * 1e3}] [dict get $row error]
    }
} -result {{DM[0] rise 6.300 6.000 +5.00} {DM[0] fall 5.700 6.000 -5.00} {DM[1] rise 5.500 5.000 +10.00} {DM[1] fall 4.500 5.000 -10.00} {INP_DIS rise 7.200 6.000 +20.00} {OUT rise 30.000 40.000 -25.00} {OUT fall 30.000 24.000 +25.00} {PAD rise 1300.000 1000.000 +30.00} {PAD fall 1200.000 1000.000 +20.00}}

test check_kit-cap-2 {median of the absolute errors of every compared value} -body {
    # Magnitudes 5 5 10 10 20 20 25 25 30
    set result [case_capacitances]
    list [dict get $result count] [format %.2f [dict get $result median]]
} -result {9 20.00}

test check_kit-cap-3 {the kit's edge values are used, its single capacitance only where it has nothing else} -body {
    lmap row [dict get [case_capacitances] rows] {
        if {[dict get $row pin] ni {OUT PAD}} continue
        list [dict get $row pin] [dict get $row edge] [dict get $row attribute]
    }
} -result {{OUT rise rise_capacitance} {OUT fall fall_capacitance} {PAD rise capacitance} {PAD fall capacitance}}

test check_kit-cap-4 {values that cannot be compared are listed with the reason} -body {
    lmap row [dict get [case_capacitances] rows] {
        if {[dict get $row note] eq ""} continue
        list [dict get $row pin] [dict get $row edge] [dict get $row note]
    }
} -result {{INP_DIS fall {ours has no fall_capacitance}} {OE_N rise {the kit's pin OE_N has neither rise_capacitance nor capacitance}} {OE_N fall {the kit's pin OE_N has neither fall_capacitance nor capacitance}} {SLOW rise {the kit has no pin SLOW}} {SLOW fall {the kit has no pin SLOW}}}

test check_kit-cap-5 {a pin of ours without capacitance is not listed} -body {
    lsearch -exact [lmap row [dict get [case_capacitances] rows] {dict get $row pin}] IN
} -result -1

test check_kit-cap-6 {ours in fF against a kit in pF} -body {
    set result [::gopad::compare::capacitances \
        [::gopad::check::read_liberty [file join $::check_test::cases cap_ff.lib]] \
        [::gopad::check::read_liberty [file join $::check_test::cases cap_pf.lib]]]
    list [dict get $result count] [format %.6f [dict get $result median]] \
        [lmap row [dict get $result rows] {format %.3f [expr {[dict get $row ours] * 1e3}]}]
} -result {8 0.000000 {6.300 6.000 5.200 5.000 31.000 30.000 1300.000 1200.000}}

test check_kit-cap-7 {the report and the CSV hold the table} -body {
    set report [::check_test::path kit.md]
    lassign [::check_test::run kit --liberty [file join $::check_test::cases kit_cap_ours_pf.lib] \
        --kit [file join $::check_test::cases kit_cap_kit_ff.lib] --report $report \
        --limits [::check_test::limits 25 10] --netlist extracted] status output
    set text [::tcltest::viewFile $report]
    set rows [csv_lines "[file rootname $report]_capacitance.csv"]
    list [regexp {\| PAD \| rise \| 1300.000 \| 1000.000 \| capacitance \(the kit's one value for both edges\) \| \+30.00% \|} $text] \
        [regexp {\| OUT \| rise \| 30.000 \| 40.000 \| rise_capacitance \| -25.00% \|} $text] \
        [regexp {\| SLOW \| rise \| 14.000 \| \| \| not compared: the kit has no pin SLOW \|} $text] \
        [regexp {all 9 compared pin capacitances is 20.00%} $text] \
        [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {1 1 1 1 15 pin,edge,ours_ff,kit_ff,kit_attribute,error_pct,note {SLOW,fall,14,,,,the kit has no pin SLOW}}

test check_kit-cap-8 {a pin the kit lacks is listed as not compared in a run} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}] 1ns {1 pf} \
        {OUT {direction input rise_capacitance 0.031 fall_capacitance 0.03}}]
    lassign [run_kit $ours] status output text rows capacitance
    list $status [regexp {\| OUT \| fall \| 30.000 \| \| \| not compared: the kit has no pin OUT \|} $text] \
        [regexp {No pin capacitance was compared.} $text] $capacitance
} -result {0 1 1 {pin,edge,ours_ff,kit_ff,kit_attribute,error_pct,note {OUT,rise,31,,,,the kit has no pin OUT} {OUT,fall,30,,,,the kit has no pin OUT}}}

# PAD is not marked is_pad in these files, so its capacitance does not move the kit's load index

test check_kit-cap-9 {a large capacitance error leaves a passing result passing} -body {
    set arcs [::check_test::grid_arcs {::check_test::constant 0.0}]
    set ours [::check_test::liberty ours.lib $arcs 1ns {1 pf} {PAD {rise_capacitance 5.0 fall_capacitance 0.2}}]
    lassign [run_kit $ours 25 extracted] status output text
    lassign [run_kit [::check_test::liberty ours.lib $arcs] 25 extracted] plain_status
    list $status $plain_status [regexp {\| PAD \| rise \| 5000.000 \| 1117.215 \| capacitance[^|]*\| \+347.54% \|} $text] \
        [regexp {\| PAD \| fall \| 200.000 \| 1117.215 \| capacitance[^|]*\| -82.10% \|} $text] \
        [regexp {all 2 compared pin capacitances is 214.82%} $text] [regexp {Result: pass} $text]
} -result {0 0 1 1 1 1}

test check_kit-cap-10 {capacitances equal to the kit's leave a failing result failing} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 10.01}] 1ns {1 pf} \
        {PAD {rise_capacitance 1.117215 fall_capacitance 1.117215}}]
    lassign [run_kit $ours 25 extracted] status output text
    list $status [regexp {all 2 compared pin capacitances is 0.00%} $text] [regexp {Result: FAIL} $text]
} -result {1 1 1}

puts "check_kit: finding the kit's Liberty"

# Our grid equal to the kit's, in a library of the given name
proc named_ours {library} {
    ::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}] 1ns {1 pf} {} $library
}

test check_kit-find-1 {without --kit the kit's file of our cell and corner is read} -body {
    set report [::check_test::path kit.md]
    lassign [::check_test::run kit --liberty [named_ours sky130_fd_io__top_gpiov2__tt_025C_1v80_3v30] \
        --report $report --limits [::check_test::limits 25] --netlist plain] status output
    list $status [regexp {the kit's is \S+/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib\.} $output] \
        [file exists "[file rootname $report]_points.csv"] [file exists "[file rootname $report]_capacitance.csv"]
} -result {0 1 1 1}

test check_kit-find-2 {a corner the kit does not ship fails} -body {
    lassign [::check_test::run kit --liberty [named_ours sky130_fd_io__top_gpiov2__tt_100C_1v80_3v30] \
        --report [::check_test::path kit.md] --limits [::check_test::limits 25] --netlist plain] status output
    list $status [regexp {the kit ships no Liberty of sky130_fd_io__top_gpiov2 at tt_100C_1v80_3v30} $output]
} -result {2 1}

test check_kit-find-3 {a library name without cell and corner fails} -body {
    lassign [::check_test::run kit --liberty [named_ours gopad_test] \
        --report [::check_test::path kit.md] --limits [::check_test::limits 25] --netlist plain] status output
    list $status [regexp {library name 'gopad_test' is not sky130_fd_io__top_gpiov2__CORNER, so give --kit} $output]
} -result {2 1}

puts "check_kit: missing and garbled inputs"

test check_kit-input-1 {a missing kit file fails} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}]]
    lassign [::check_test::run kit --liberty $ours --kit [::check_test::path nokit.lib] \
        --report [::check_test::path kit.md] --limits [::check_test::limits 25] --netlist plain] status output
    list $status [regexp {nokit.lib does not exist} $output]
} -result {2 1}

test check_kit-input-2 {a missing Liberty of ours fails} -body {
    lassign [run_kit [::check_test::path ours.lib]] status output
    list $status [regexp {ours.lib does not exist} $output]
} -result {2 1}

test check_kit-input-3 {a table row one value short fails} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}]]
    set text [::tcltest::viewFile $ours]
    regsub {values \("([^,]*), } $text {values ("} text
    lassign [run_kit [::check_test::write garbled.lib $text]] status output
    list $status [regexp {row 0 has 4 values for 5 index_2 points} $output]
} -result {2 1}

test check_kit-input-4.1 {a cell_rise value of Inf, 0x5, NaN or 1e400 fails and names the file and line} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}]]
    set text [::tcltest::viewFile $ours]
    set at [string first "cell_rise (" $text]
    set at [string first "values (\"" $text $at]
    set line [expr {[regexp -all \n [string range $text 0 $at]] + 1}]
    lmap value {Inf 0x5 NaN 1e400} {
        set garbled [string replace $text $at [expr {[string first , $text $at] - 1}] "values (\"$value"]
        set file [::check_test::write garbled.lib $garbled]
        lassign [run_kit $file] status output
        list $status [string match "*$file line $line: cell_rise values row 1 number 1: '$value' *" $output]
    }
} -result {{2 1} {2 1} {2 1} {2 1}}

test check_kit-input-4 {a value that is not a number fails} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}]]
    set text [::tcltest::viewFile $ours]
    regsub {values \("[^,]*, } $text {values ("1.2.3, } text
    lassign [run_kit [::check_test::write garbled.lib $text]] status output
    list $status [regexp {line \d+: cell_rise values row 1 number 1: '1.2.3' is not a plain decimal number} $output]
} -result {2 1}

test check_kit-input-5 {an unclosed group fails} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}]]
    set text [string range [string trimright [::tcltest::viewFile $ours]] 0 end-1]
    lassign [run_kit [::check_test::write garbled.lib $text]] status output
    list $status [regexp {never closed} $output]
} -result {2 1}

test check_kit-input-6 {a limits file without the key fails} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}]]
    lassign [::check_test::run kit --liberty $ours --kit $::check_test::kit \
        --report [::check_test::path kit.md] --netlist plain \
        --limits [::check_test::write gopad.limits.toml "\[limits\]\narc_error_pct = 5\n"]] status output
    list $status [regexp {has no key reference_plain_pct} $output]
} -result {2 1}

test check_kit-input-6b {a limits file with the plain key only fails for the extracted netlist} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}]]
    lassign [::check_test::run kit --liberty $ours --kit $::check_test::kit \
        --report [::check_test::path kit.md] --netlist extracted \
        --limits [::check_test::limits 25]] status output
    list $status [regexp {has no key reference_extracted_pct} $output]
} -result {2 1}

test check_kit-input-7 {a missing limits file fails} -body {
    set ours [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}]]
    lassign [::check_test::run kit --liberty $ours --kit $::check_test::kit \
        --report [::check_test::path kit.md] --limits [::check_test::path none.toml] --netlist plain] status output
    list $status [regexp {none.toml does not exist} $output]
} -result {2 1}

test check_kit-input-8 {a Liberty with no timing arcs fails} -body {
    lassign [run_kit [::check_test::liberty ours.lib {}]] status output text
    list $status [regexp {holds no timing arcs} $text]
} -result {1 1}

test check_kit-input-9 {a missing option fails} -body {
    ::check_test::run kit --kit $::check_test::kit --netlist plain
} -result {2 {kit check: error: missing option(s): --liberty, --report}}

test check_kit-input-10 {an unknown option fails} -body {
    lindex [::check_test::run kit --liberty x.lib --report r.md --netlist plain --limit 30] 0
} -result 2

::check_test::cleanup
cleanupTests
