# Bench gap tests
package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools bench_gap.tcl]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_gap_[pid]]
file mkdir $scratch
set drives {0 0.24 0.5}

# Made-up rows of both benches: every arc and edge, the delay bench at every drive of 12 pF, the
# edge bench at the middle drive (grid) and at a point between
proc made_rows {} {
    set delay {}
    set direct {}
    foreach arc {out_pad oe_pad_enable oe_pad_disable} {
        foreach edge {rise fall} {
            set transition [expr {$arc eq "oe_pad_disable" ? 0 : 2.0}]
            foreach drive {0 1 2} {
                lappend delay [dict create arc $arc edge $edge drive $drive slew_ns 0.5 load_pf 12 \
                    delay_ns [expr {5.0 + $drive}] transition_ns $transition run delay_12pF]
            }
            lappend direct [dict create arc $arc edge $edge drive_pf 0.24 slew_ns 0.5 load_pf 12 \
                delay_ns 6.0 transition_ns $transition point grid run direct_grid] \
                [dict create arc $arc edge $edge drive_pf 0.37 slew_ns 0.7 load_pf 25 \
                delay_ns 7.0 transition_ns $transition point between run direct_between]
        }
    }
    return [list $delay $direct]
}
lassign [made_rows] delay direct

# Rows with one value of one arc and edge replaced
proc with {rows arc edge column value {point grid}} {
    lmap row $rows {
        if {[dict get $row arc] eq $arc && [dict get $row edge] eq $edge
                && (![dict exists $row point] || [dict get $row point] eq $point)
                && (![dict exists $row drive] || [dict get $row drive] == 1)} {
            dict set row $column $value
        }
        set row
    }
}

# Write rows as a table of the given columns
proc write_table {file columns rows} {
    file mkdir [file dirname $file]
    set f [open $file w]
    puts $f [join $columns \t]
    foreach row $rows {
        puts $f [join [lmap column $columns {dict get $row $column}] \t]
    }
    close $f
    return $file
}
set delay_columns {arc related_pin edge drive slew_ns load_pf delay_ns transition_ns run}
set direct_columns {arc related_pin edge drive_pf slew_ns load_pf delay_ns transition_ns point run}
proc pins {rows} {
    lmap row $rows {dict set row related_pin [expr {[dict get $row arc] eq "out_pad" ? "OUT" : "OE_N"}]}
}

# Results folder of both CI corners
set made 0
proc results {delay25 direct25 {delay150 {}} {direct150 {}}} {
    set folder [file join $::scratch results_[incr ::made]]
    if {$delay150 eq ""} {
        set delay150 $delay25
        set direct150 $direct25
    }
    foreach corner {tt_025C_1v80_3v30 tt_150C_1v80_3v30} d [list $delay25 $delay150] e [list $direct25 $direct150] {
        write_table [file join $folder $corner delay.tsv] $::delay_columns [pins $d]
        write_table [file join $folder $corner direct.tsv] $::direct_columns [pins $e]
    }
    return $folder
}

puts "bench_gap: the delay bench against the edge bench at the grid point"

test bench_gap-1.1 {the gap is the delay bench less the edge bench, in ps and in % of the edge bench} -body {
    set rows [::gopad::bench_gap::compare tt_025C_1v80_3v30 [with $delay out_pad fall delay_ns 5.7] $direct $drives]
    list [llength $rows] [lsearch -inline -index 3 [lmap row $rows {
        expr {[lindex $row 1] eq "out_pad" && [lindex $row 2] eq "fall" ? $row : [continue]}
    }] delay]
} -result {16 {tt_025C_1v80_3v30 out_pad fall delay 0.24 12 5.7 6 -300.00 -5.00 delay_12pF direct_grid}}

test bench_gap-1.2 {the edge bench below the delay bench gives a positive gap; a disable has no transition} -body {
    set rows [::gopad::bench_gap::compare tt_025C_1v80_3v30 $delay [with $direct oe_pad_disable rise delay_ns 5.5] $drives]
    list [lmap row $rows {expr {[lindex $row 1] eq "oe_pad_disable" && [lindex $row 2] eq "rise" ? [lrange $row 3 3] : [continue]}}] \
        [lindex [lsearch -inline -index 3 [lmap row $rows {
            expr {[lindex $row 1] eq "oe_pad_disable" && [lindex $row 2] eq "rise" ? $row : [continue]}
        }] delay] 9]
} -result {{slew delay} 9.09}

test bench_gap-1.3 {the largest gap is picked by size, in either order} -body {
    set a [list c out_pad rise delay 0.24 12 1 1 0 -3.00]
    set b [list c out_pad fall delay 0.24 12 1 1 0 2.00]
    list [::gopad::bench_gap::largest [list $a $b]] [::gopad::bench_gap::largest [list $b $a]]
} -result {0 1}

test bench_gap-1.4 {an arc and edge missing from the edge bench's grid rows fails} -body {
    ::gopad::bench_gap::compare tt_025C_1v80_3v30 $delay [lmap row $direct {
        expr {[dict get $row arc] eq "oe_pad_enable" && [dict get $row edge] eq "fall" && [dict get $row point] eq "grid" ? [continue] : $row}
    }] $drives
} -returnCodes error -result {tt_025C_1v80_3v30: the edge bench gives 0 grid row(s) of oe_pad_enable fall, not one}

test bench_gap-1.5 {a delay bench without the same drive and load fails} -body {
    ::gopad::bench_gap::compare tt_025C_1v80_3v30 [with $delay out_pad rise load_pf 30] $direct $drives
} -returnCodes error -result {tt_025C_1v80_3v30: the delay bench gives 0 row(s) of out_pad rise at drive 1 and 12 pF, not one}

test bench_gap-1.6 {an edge bench drive that is not on the grid fails} -body {
    ::gopad::bench_gap::compare tt_025C_1v80_3v30 $delay [with $direct out_pad rise drive_pf 0.3] $drives
} -returnCodes error -result {tt_025C_1v80_3v30: the edge bench's drive of 0.3 pF is none of the grid's (0, 0.24, 0.5)}

puts "bench_gap: command line"

test bench_gap-2.1 {both corners are compared and written} -body {
    set out [file join $scratch gap.tsv]
    set status [::gopad::check::command ::gopad::bench_gap::main [list --grid ci --results [results $delay $direct] --out $out]]
    set f [open $out r]
    set lines [split [string trim [read $f]] \n]
    close $f
    list $status [llength $lines] [lindex $lines 0]
} -result {0 33 {corner	arc	edge	quantity	drive_pf	load_pf	delay_bench_ns	edge_bench_ns	gap_ps	gap_pct	delay_run	edge_run}} \
    -output {*bench gap: largest at *} -match glob

test bench_gap-2.2 {a corner without its edge bench table fails} -body {
    set folder [results $delay $direct]
    file delete [file join $folder tt_150C_1v80_3v30 direct.tsv]
    ::gopad::check::command ::gopad::bench_gap::main [list --grid ci --results $folder --out [file join $scratch x.tsv]]
} -result 2 -errorOutput {*tt_150C_1v80_3v30/direct.tsv does not exist*} -match glob

test bench_gap-2.3 {a value that is not a finite decimal fails with its file, line and column} -body {
    ::gopad::check::command ::gopad::bench_gap::main [list --grid ci \
        --results [results $delay $direct $delay [with $direct oe_pad_disable fall delay_ns Inf]] --out [file join $scratch x.tsv]]
} -result 2 -errorOutput {*tt_150C_1v80_3v30/direct.tsv line 12 column delay_ns*} -match glob

test bench_gap-2.4 {an edge bench time of zero fails} -body {
    ::gopad::check::command ::gopad::bench_gap::main [list --grid ci \
        --results [results [with $delay out_pad rise transition_ns 0] [with $direct out_pad rise transition_ns 0]] --out [file join $scratch x.tsv]]
} -result 2 -errorOutput {*the edge bench's out_pad rise transition_ns is 0.0, not a positive time*} -match glob

file delete -force $scratch
cleanupTests
