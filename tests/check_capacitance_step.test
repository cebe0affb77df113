# Capacitance time step check tests
package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] check_helper.tcl]
source [file join $::check_test::root lib check capacitance_step.tcl]

# Result table from rows of pin edge case pF, each a gate row of the given run folder
#   A row of six fields gives its own settle time and run.
proc step_table {rows {run runs/deck}} {
    set lines [list [join {pin edge case method swing_v charge_pc capacitance_pf settle_ns later_pc transition_ns run} \t]]
    foreach row $rows {
        lassign $row pin edge case value settle folder
        if {$settle eq ""} { set settle 0.2 }
        if {$folder eq ""} { set folder $run }
        set swing [expr {$pin eq "PAD" ? 3.3 : 1.8}]
        set charge [expr {[::gopad::read::is_number $value] ? $value * $swing : 0.01}]
        lappend lines [join [list $pin $edge $case gate $swing $charge $value $settle 0 0.12 $folder] \t]
    }
    return [::check_test::write capacitance.tsv [join $lines \n]\n]
}

# Every row that the check wants for gpiov2, each at one value
proc full_rows {value {change {}}} {
    set pad [::gopad::check::pad gpiov2]
    set rows {}
    foreach key [::gopad::check::capacitance_step::wanted $pad] {
        lassign $key pin edge case
        set v [expr {[dict exists $change $pin,$edge] ? [dict get $change $pin,$edge] : ($pin eq "PAD" ? 2.0 : $value)}]
        lappend rows [list $pin $edge $case $v]
    }
    return $rows
}

# Judgements of a comparison of single rows, coarse against fine: the pass flags
proc judged {pairs} {
    set coarse {}
    set fine {}
    set keys {}
    foreach {pin edge coarse_pf fine_pf} $pairs {
        lappend coarse [list $pin $edge switching $coarse_pf]
        lappend fine [list $pin $edge switching $fine_pf]
        lappend keys [list $pin $edge switching]
    }
    set a [::gopad::check::capacitance_step::gate_rows [step_table $coarse runs/deck]]
    set b [::gopad::check::capacitance_step::gate_rows [step_table $fine runs/fine]]
    return [lmap row [::gopad::check::capacitance_step::compare $a $b $keys] {dict get $row pass}]
}

puts "capacitance step: compare"

test capstep-1.1 {just past 3% of a large value fails and just under passes, in both directions} -body {
    judged {OUT rise 0.04121 0.04 OUT fall 0.03879 0.04 OE_N rise 0.04119 0.04 OE_N fall 0.03881 0.04}
} -result {0 0 1 1}

test capstep-1.2 {just past 0.5 fF on a small value fails and just under passes, in both directions} -body {
    judged {DM[1] rise 0.00651 0.006 DM[1] fall 0.00549 0.006 DM[2] rise 0.00649 0.006 DM[2] fall 0.00551 0.006}
} -result {0 0 1 1}

test capstep-1.3 {the figure of the failing case: DM[1] rising 6.245 fF against 6.977 fF misses} -body {
    judged {DM[1] rise 0.006245 0.006977}
} -result 0

test capstep-1.4 {a row missing from the fine table is named} -body {
    set a [::gopad::check::capacitance_step::gate_rows [step_table {{OUT rise switching 0.04} {OUT fall switching 0.04}}]]
    set b [::gopad::check::capacitance_step::gate_rows [step_table {{OUT rise switching 0.04}} runs/fine]]
    ::gopad::check::capacitance_step::compare $a $b {{OUT rise switching} {OUT fall switching}}
} -returnCodes error -result {OUT fall switching: no gate row in the fine-step table}

test capstep-1.5 {a row missing from the deck's table is named} -body {
    set a [::gopad::check::capacitance_step::gate_rows [step_table {{OUT rise switching 0.04}}]]
    set b [::gopad::check::capacitance_step::gate_rows [step_table {{OUT rise switching 0.04} {OUT fall switching 0.04}} runs/fine]]
    ::gopad::check::capacitance_step::compare $a $b {{OUT rise switching} {OUT fall switching}}
} -returnCodes error -result {OUT fall switching: no gate row in the deck-step table}

test capstep-1.6 {a fine row from the deck's own run is no second simulation} -body {
    set a [::gopad::check::capacitance_step::gate_rows [step_table {{OUT rise switching 0.04}}]]
    ::gopad::check::capacitance_step::compare $a $a {{OUT rise switching}}
} -returnCodes error -result {OUT rise switching: both rows come from run runs/deck, so no second simulation is compared}

test capstep-1.7 {a fine row that the check does not compare is an error} -body {
    set a [::gopad::check::capacitance_step::gate_rows [step_table {{OUT rise switching 0.04}}]]
    set b [::gopad::check::capacitance_step::gate_rows [step_table {{OUT rise switching 0.04} {OUT rise held 0.039}} runs/fine]]
    ::gopad::check::capacitance_step::compare $a $b {{OUT rise switching}}
} -returnCodes error -result {the fine-step table has a row for OUT rise held, which is no pin, edge and case that the check compares}

test capstep-1.8 {the wanted rows are every core pin switching and PAD with its buffer on, at both edges} -body {
    set keys [::gopad::check::capacitance_step::wanted [::gopad::check::pad gpiov2]]
    list [llength $keys] [lindex $keys 0] [lindex $keys end] [lsort -unique [lmap key $keys {lindex $key 2}]]
} -result {40 {OUT rise switching} {PAD fall buffer_on} {buffer_on switching}}

puts "capacitance step: reading"

test capstep-2.1 {a garbled value, a row cut short, a repeated row and a bad edge fail} -body {
    set header [join {pin edge case method swing_v charge_pc capacitance_pf settle_ns later_pc transition_ns run} \t]
    set out {}
    foreach body [list \
            [join {OUT rise switching gate 1.8 0.07 NaN 0.2 0 0.12 r} \t] \
            [join {OUT rise switching gate 1.8 0.07 0.04 0.2 0 0.12} \t] \
            [join {OUT rise switching gate 1.8 0.07 0.04 0.2 0 0.12 r} \t]\n[join {OUT rise switching gate 1.8 0.07 0.04 0.2 0 0.12 r} \t] \
            [join {OUT up switching gate 1.8 0.07 0.04 0.2 0 0.12 r} \t]] {
        set file [::check_test::write capacitance.tsv $header\n$body\n]
        lappend out [expr {[catch {::gopad::check::capacitance_step::gate_rows $file} message] ? [string range $message [string length $file] end] : "read"}]
    }
    set out
} -match glob -result {{* column capacitance_pf: 'NaN' is not a plain decimal number} {* line 2 has 10 fields, the header has 11} {*second gate row for OUT rise switching*} {* line 2: edge 'up' is neither rise nor fall}}

test capstep-2.2 {a table cut inside its last line fails} -body {
    set file [step_table {{OUT rise switching 0.04}}]
    set f [open $file r]; set text [read $f]; close $f
    set f [open $file w]; puts -nonewline $f [string range $text 0 end-3]; close $f
    ::gopad::check::capacitance_step::gate_rows $file
} -returnCodes error -match glob -result *

puts "capacitance step: command"

test capstep-3.1 {every row within its bound passes with exit 0} -body {
    set coarse [step_table [full_rows 0.006]]
    set fine [step_table [full_rows 0.006] runs/fine]
    set report [::check_test::path step.md]
    lassign [::check_test::run capacitance_step --capacitance $coarse --fine $fine --pad gpiov2 --report $report] status output
    list $status [regexp {0 of 40 values miss the bound\.\n\nResult: pass} $output]
} -result {0 1}

test capstep-3.2 {the worst of two misses is named in either order, and the check exits 1} -body {
    set out {}
    foreach change [list {DM[1],rise 0.007 DM[2],rise 0.0068} {DM[1],rise 0.0068 DM[2],rise 0.007}] {
        set coarse [step_table [full_rows 0.006 $change]]
        set fine [step_table [full_rows 0.006] runs/fine]
        lassign [::check_test::run capacitance_step --capacitance $coarse --fine $fine --pad gpiov2 \
            --report [::check_test::path step.md]] status output
        regexp {The worst value is (\S+ \S+)} $output -> worst
        lappend out $status $worst [regexp {2 of 40 values miss the bound} $output]
    }
    set out
} -result {1 {DM[1] rise} 1 1 {DM[2] rise} 1}

test capstep-3.3 {a missing fine table, and one table named twice, fail with exit 2} -body {
    set coarse [step_table [full_rows 0.006]]
    set a [::check_test::run capacitance_step --capacitance $coarse --fine [::check_test::path none.tsv] --pad gpiov2 --report [::check_test::path step.md]]
    set b [::check_test::run capacitance_step --capacitance $coarse --fine $coarse --pad gpiov2 --report [::check_test::path step.md]]
    list [lindex $a 0] [lindex $b 0] [string match "*so no second simulation is compared*" [lindex $b 1]]
} -result {2 2 1}

test capstep-3.4 {a pin of the pad missing from both tables fails with exit 2 and is named} -body {
    set rows [lmap row [full_rows 0.006] {expr {[lindex $row 0] eq "SLOW" ? [continue] : $row}}]
    lassign [::check_test::run capacitance_step --capacitance [step_table $rows] --fine [step_table $rows runs/fine] \
        --pad gpiov2 --report [::check_test::path step.md]] status output
    list $status [string match "*SLOW rise switching: no gate row in the deck-step and fine-step table*" $output]
} -result {2 1}

::check_test::cleanup
cleanupTests
