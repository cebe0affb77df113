# Ring check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib check ring.tcl]

set cases [file join $root tests cases ring]
set clean [file join $cases clean]
set map_file [file join $cases gpiov2.map]
set liberty_file [file join $root liberty sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.lib]
set corners_file [file join $cases corners.tcl]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_ring_[pid]]
set limits {arc_error_pct 5.0 arc_error_ps 2.0}

# The clean case, read once
set ring [::gopad::check::ring::description small $corners_file]
set rows [::gopad::check::ring::rows [file join $clean ring.tsv] $ring]
set library [::gopad::check::ring::liberty $liberty_file tt_150C_1v80_3v30]
set map [::gopad::map::read $map_file]
set files [::gopad::check::ring::supply_files $clean $ring $rows [dict get $library cell]]
set tables [dict get $library tables]

# Results of the clean case, or of its rows with some ring delays changed
#
# changes maps "pattern pad arc edge" to a command prefix that is given the
# map's prediction and returns the ring's delay.
proc results {{changes {}} {map ""}} {
    if {$map eq ""} {
        set map $::map
    }
    set rows $::rows
    set predicted [dict create]
    foreach r [::gopad::check::ring::compare $::ring $rows $::files $map $::tables $::limits] {
        dict set predicted [list [dict get $r pattern] [dict get $r pad] [dict get $r arc] [dict get $r edge]] [dict get $r map_ns]
    }
    dict for {key change} $changes {
        dict set rows $key delay_ns [{*}$change [dict get $predicted $key]]
    }
    return [::gopad::check::ring::compare $::ring $rows $::files $map $::tables $::limits]
}

# Ring delay with a relative error of the map against it, in percent
proc relative {pct value} {
    expr {$value / (1.0 + $pct / 100.0)}
}

# Ring delay with an error of the map against it, in ps
proc absolute {ps value} {
    expr {$value - $ps / 1000.0}
}

# Field of the results of some keys
proc fields {results keys field} {
    lmap key $keys {
        foreach r $results {
            if {[list [dict get $r pattern] [dict get $r pad] [dict get $r arc] [dict get $r edge]] eq $key} {
                break
            }
        }
        dict get $r $field
    }
}

# The map with every delay column times factor
proc scaled_delays {map factor} {
    set columns [dict get $map columns]
    dict for {index values} [dict get $map values] {
        dict set map values $index [lmap column $columns v $values {
            expr {[string match *_delay_ns $column] ? $v * $factor : $v}
        }]
    }
    return $map
}

# Copy of the clean case in the scratch folder
proc case_copy {} {
    file delete -force $::scratch
    file mkdir $::scratch
    set copy [file join $::scratch ring]
    file copy $::clean $copy
    return $copy
}

# Replace text in a file of a case copy, demanding that the old text is there once
proc edit {file old new} {
    set f [open $file]
    set text [read $f]
    close $f
    if {[llength [regexp -all -inline -indices -- [string map {. \\. * \\* + \\+ ( \\( ) \\)} $old] $text]] != 1} {
        error "edit: '$old' is not in $file exactly once"
    }
    set f [open $file w]
    puts -nonewline $f [string map [list $old $new] $text]
    close $f
}

# Replace every occurrence of a text in a file of a case copy
proc rename {file old new} {
    set f [open $file]
    set text [read $f]
    close $f
    set f [open $file w]
    puts -nonewline $f [string map [list $old $new] $text]
    close $f
}

# Run the check as a command on a ring folder: {exit-status output report-last-line}
proc command {folder args} {
    set report [file join $::scratch report ring.md]
    file delete -force [file dirname $report]
    set options [dict create --ring $folder --map $::map_file --liberty $::liberty_file --grid small \
        --corners $::corners_file --limits [file join $::root signoff gopad.limits.toml] --report $report]
    foreach {key value} $args {
        dict set options $key $value
    }
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root lib check ring.tcl] {*}$options 2>@1} output details]} {
        set status [lindex [dict get $details -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set last ""
    if {[file exists $report]} {
        set f [open $report]
        set last [lindex [split [string trim [read $f]] \n] end]
        close $f
    }
    return [list $status [string map [list "$::scratch/" "" "$::cases/" ""] $output] $last]
}

puts "ring: the clean case"

test ring-1.1 {the clean case passes, every prediction equal to the ring's delay} -body {
    set results [results]
    list [llength $results] [lsort -unique [lmap r $results {dict get $r ok}]] \
        [expr {[tcl::mathfunc::max {*}[lmap r $results {expr {abs([dict get $r error_ps])}}]] < 1e-6}]
} -result {40 1 1}

test ring-1.2 {the slew term: exactly 0 where the supply file gives -, the Liberty's difference where it gives P3's edge} -body {
    set results [results]
    set keys {{single P1 out_pad rise} {single P4 out_pad fall} {single P3 out_pad rise} {enable P3 oe_pad_disable fall}}
    list [fields $results $keys transition] [lmap term [fields $results $keys term_ns] {expr {$term == 0.0 ? "zero" : ($term > 0.05 ? "over 50 ps" : $term)}}]
} -result {{- - 0.62 0.45} {zero zero {over 50 ps} {over 50 ps}}}

test ring-1.3 {the command passes on the clean case and reports every section} -body {
    file mkdir $scratch
    lassign [command $clean] status output last
    list $status $last [regexp -all -line {^## (Pads|Delays|Worst delay of each arc class|Correlation|Error histogram|Not compared|Window average|Cost of the ring)$} $output] \
        [regexp -inline -line {^\| map at each pad's averages against the ring \| .*$} $output] \
        [file exists [file join $scratch report ring_errors.png]]
} -cleanup {
    file delete -force $scratch
} -result {0 {Result: pass} 8 {{| map at each pad's averages against the ring | 1.0000 |}} 1}

test ring-1.4 {the report counts the static lines of each pattern and the receiving pads' rows that it does not compare} -body {
    file mkdir $scratch
    lassign [command $clean] status output last
    list [regexp -all -inline -line {^\| (single|together|staggered|enable) \| \d+ \|$} $output] \
        [regexp -inline -line {^The receiving pads' \d+ rows .*$} $output]
} -cleanup {
    file delete -force $scratch
} -result {{{| single | 44 |} single {| together | 44 |} together {| staggered | 44 |} staggered {| enable | 44 |} enable} {{The receiving pads' 36 rows of pad_in, pad_in_h and board_path are read and checked for order and sign, and not compared: this check reads no input map.}}}

puts "ring: bounds"

test ring-2.1 {5.01% fails and 4.99% passes, in both signs} -body {
    set keys {{single P1 out_pad rise} {single P2 out_pad fall} {enable P3 oe_pad_enable rise} {enable P4 oe_pad_disable fall}}
    set results [results [dict create {*}[concat {*}[lmap key $keys pct {5.01 -5.01 4.99 -4.99} {list $key [list relative $pct]}]]]]
    list [fields $results $keys ok] [lmap e [fields $results $keys error_pct] {format %.2f $e}]
} -result {{0 0 1 1} {5.01 -5.01 4.99 -4.99}}

test ring-2.2 {delays of a few ps: 2.01 ps fails and 1.99 ps passes, in both signs} -body {
    # The map's delays at a thousandth of their size give 3 to 10 ps, where 5% is below 2 ps;
    # P1's input transitions are the map's own, so no slew term adds to them
    set small [scaled_delays $map 0.001]
    set keys {{single P1 out_pad rise} {single P1 out_pad fall} {enable P1 oe_pad_enable rise} {enable P1 oe_pad_disable fall}}
    set results [results [dict create {*}[concat {*}[lmap key $keys ps {2.01 -2.01 1.99 -1.99} {list $key [list absolute $ps]}]]] $small]
    list [fields $results $keys ok] [lsort -unique [fields $results $keys allowed_ps]] \
        [lmap e [fields $results $keys error_ps] {format %.2f $e}]
} -result {{0 0 1 1} 2.0 {2.01 -2.01 1.99 -1.99}}

test ring-2.3 {a tighter limits file turns a 4% error into a miss} -body {
    set copy [case_copy]
    set results [results]
    set r [lindex $results 0]
    set line [dict get $r line]
    set f [open [file join $copy ring.tsv]]
    set lines [split [read $f] \n]
    close $f
    set fields [split [lindex $lines $line-1] \t]
    lset fields 4 [format %.10g [relative 4.0 [dict get $r map_ns]]]
    lset lines $line-1 [join $fields \t]
    set f [open [file join $copy ring.tsv] w]
    puts -nonewline $f [join $lines \n]
    close $f
    set f [open [file join $scratch tight.toml] w]
    puts $f "\[limits\]\narc_error_pct = 3.9\narc_error_ps = 2"
    close $f
    list [lindex [command $copy] 0] [lindex [command $copy --limits [file join $scratch tight.toml]] 0] \
        [regexp -inline -line {^- MISS: .*$} [lindex [command $copy --limits [file join $scratch tight.toml]] 1]]
} -cleanup {
    file delete -force $scratch
} -result {0 1 {{- MISS: P1, pattern single, out_pad rise: map 5.37272 ns, ring 5.16608 ns, error +206.64 ps (+4.00%), 1.03 of the allowed 201.48 ps.}}}

puts "ring: worst of each arc class"

test ring-3.1 {the larger error is the worst of its class, whichever pad carries it} -body {
    set a [results {{single P1 out_pad rise} {relative 3.0} {single P2 out_pad rise} {relative -4.0}}]
    set b [results {{single P1 out_pad rise} {relative -4.0} {single P2 out_pad rise} {relative 3.0}}]
    lmap results [list $a $b] {
        set members [lmap r $results {expr {[dict get $r arc] eq "out_pad" ? $r : [continue]}}]
        set w [::gopad::check::ring::worst $members]
        list [dict get $w pad] [format %.2f [dict get $w error_pct]]
    }
} -result {{P2 -4.00} {P1 -4.00}}

test ring-3.2 {worst picks the greatest share of the bound in both orders and keeps the first of a tie} -body {
    set a [dict create pad a ratio 0.2]
    set b [dict create pad b ratio 0.7]
    set c [dict create pad c ratio 0.7]
    list [dict get [::gopad::check::ring::worst [list $a $b]] pad] [dict get [::gopad::check::ring::worst [list $b $a]] pad] \
        [dict get [::gopad::check::ring::worst [list $a $b $c]] pad] [dict get [::gopad::check::ring::worst [list $a $c $b]] pad]
} -result {b b b c}

test ring-3.3 {the report gives the worst of each class, each class its own} -body {
    set copy [case_copy]
    set f [open [file join $copy ring.tsv]]
    set lines [split [read $f] \n]
    close $f
    foreach r [results] {
        set key [list [dict get $r pattern] [dict get $r pad] [dict get $r arc] [dict get $r edge]]
        set errors {{enable P2 oe_pad_enable fall} 2.0 {enable P3 oe_pad_enable rise} -2.5 {enable P1 oe_pad_disable rise} 1.0 {single P4 out_pad fall} -3.0}
        if {![dict exists $errors $key]} continue
        set pct [dict get $errors $key]
        set fields [split [lindex $lines [dict get $r line]-1] \t]
        lset fields 4 [format %.10g [relative $pct [dict get $r map_ns]]]
        lset lines [dict get $r line]-1 [join $fields \t]
    }
    set f [open [file join $copy ring.tsv] w]
    puts -nonewline $f [join $lines \n]
    close $f
    lassign [command $copy] status output
    list $status [regexp -all -inline -line {^- \w+: \w+, pattern \w+, \w+ \w+} $output]
} -cleanup {
    file delete -force $scratch
} -result {0 {{- out_pad: P4, pattern single, out_pad fall} {- oe_pad_enable: P3, pattern enable, oe_pad_enable rise} {- oe_pad_disable: P1, pattern enable, oe_pad_disable rise}}}

puts "ring: missing and garbled inputs"

# Run the command on a copy with one file replaced, removed or edited: {status output}
proc garbled {script} {
    global cases clean
    set copy [case_copy]
    eval $script
    lassign [command $copy] status output
    file delete -force $::scratch
    # Keep the error line alone
    list $status [lindex [split [string trim $output] \n] end]
}

test ring-4.1 {a missing ring.tsv} -body {
    garbled {file delete [file join $copy ring.tsv]}
} -result {2 {ring check: error: result table ring/ring.tsv does not exist}}

test ring-4.2 {a garbled ring.tsv} -body {
    garbled {file copy -force [file join $cases garbled ring.tsv] [file join $copy ring.tsv]}
} -result {2 {ring check: error: ring/ring.tsv line 6 column delay_ns: 'fast' is not a plain decimal number}}

test ring-4.3 {a missing row} -body {
    garbled {edit [file join $copy ring.tsv] "[lindex [split [viewFile [file join $clean ring.tsv]] \n] 76]\n" ""}
} -match glob -result {2 {ring check: error: ring/ring.tsv: 1 of the 76 rows of the ring's patterns and pads is missing: pattern enable, pad P4, arc oe_pad_disable, edge fall}}

test ring-4.4 {a repeated row and a row of an arc that the pad does not have} -body {
    set line [lindex [split [viewFile [file join $clean ring.tsv]] \n] 1]
    list [garbled [list edit [file join $copy ring.tsv] $line "$line\n$line"]] \
        [garbled [list edit [file join $copy ring.tsv] $line [string map {out_pad pad_in} $line]]]
} -result {{2 {ring check: error: ring/ring.tsv: line 3 repeats the row of line 2 (pattern single, pad P1, arc out_pad, edge rise)}} {2 {ring check: error: ring/ring.tsv: line 2: pattern single, pad P1, arc pad_in, edge rise is no row of the ring's patterns and pads}}}

test ring-4.5 {a delay that is not positive, and a disable with a transition} -body {
    set lines [split [viewFile [file join $clean ring.tsv]] \n]
    set out [lindex $lines 1]
    set disable [lindex $lines 75]
    list [garbled [list edit [file join $copy ring.tsv] $out [join [lreplace [split $out \t] 4 4 0] \t]]] \
        [garbled [list edit [file join $copy ring.tsv] $disable [join [lreplace [split $disable \t] 5 5 0.1] \t]]]
} -result {{2 {ring check: error: ring/ring.tsv line 2: delay_ns 0.0 is not positive}} {2 {ring check: error: ring/ring.tsv line 76: a disable has a transition of exactly 0, not 0.1}}}

test ring-4.6 {a missing supply file and a garbled one} -body {
    list [garbled {file delete [file join $copy together.supplies]}] \
        [garbled {file copy -force [file join $cases garbled single.supplies] [file join $copy single.supplies]}]
} -result {{2 {ring check: error: supply file ring/together.supplies does not exist}} {2 {ring check: error: ring/single.supplies line 3: a voltage line has 6 columns, 7 are expected (v INSTANCE CELL ARC EDGE VDDIO_V VCCD_V)}}}

test ring-4.7 {a missing map and a garbled one} -body {
    file mkdir $scratch
    set a [command $clean --map [file join $cases nokit.map]]
    set b [command $clean --map [file join $cases garbled gpiov2.map]]
    file delete -force $scratch
    lmap r [list $a $b] {list [lindex $r 0] [lindex [split [string trim [lindex $r 1]] \n] end]}
} -result {{2 {ring check: error: map file nokit.map does not exist}} {2 {ring check: error: garbled/gpiov2.map line 9 column out_pad_rise_delay_ns: '0x5' is not a plain decimal number}}}

test ring-4.8 {an arc that switches marked static, and one that does not switch without the mark} -body {
    list [garbled {edit [file join $copy single.supplies] "out_pad rise 3.234 1.773" "out_pad rise 3.234 1.773 # static"}] \
        [garbled {edit [file join $copy enable.supplies] "v P1 sky130_fd_io__top_gpiov2 pad_in rise 3.2604 1.7838 # static" "v P1 sky130_fd_io__top_gpiov2 pad_in rise 3.2604 1.7838"}]
} -result {{2 {ring check: error: ring/single.supplies line 2: P1 out_pad rise is marked static, but it switches in pattern single (ring.tsv line 2)}} {2 {ring check: error: ring/enable.supplies line 8: P1 pad_in rise does not switch in pattern enable, so it must be marked static}}}

test ring-4.9 {a supply file whose averages are not the ring's own row, and static averages that differ} -body {
    list [garbled {edit [file join $copy single.supplies] "out_pad rise 3.234 1.773" "out_pad rise 3.234 1.7731"}] \
        [garbled {edit [file join $copy single.supplies] "v P1 sky130_fd_io__top_gpiov2 pad_in rise 3.2604 1.7838" "v P1 sky130_fd_io__top_gpiov2 pad_in rise 3.2604 1.7837"}]
} -result {{2 {ring check: error: ring/single.supplies line 2: P1 out_pad rise has vccd_v 1.7731, ring.tsv line 2 has 1.773}} {2 {ring check: error: ring/single.supplies line 8: P1 pad_in rise: static vccd_v 1.7837 differs from 1.7838 of line 4, a pad has one set of static averages}}}

test ring-4.10 {a supply file without a pad of the ring, or with another instance} -body {
    list [garbled {rename [file join $copy staggered.supplies] " R2 " " R9 "}] \
        [garbled {
            set f [open [file join $copy single.supplies] a]
            puts $f "v X1 sky130_fd_io__top_gpiov2 * * 3.1 1.7\np X1 OUT * -\np X1 OE_N * -\np X1 PAD * 2.5 12"
            close $f
        }]
} -result {{2 {ring check: error: ring/staggered.supplies has no instance R2}} {2 {ring check: error: ring/single.supplies line 98: instance X1 is no pad of the ring}}}

test ring-4.11 {a missing costs.tsv and one without the enable decks} -body {
    list [garbled {file delete [file join $copy costs.tsv]}] \
        [garbled {
            edit [file join $copy costs.tsv] "enable\truns/enable_1\t302.4\t297.7\n" ""
            edit [file join $copy costs.tsv] "enable\truns/enable_2\t301.9\t296.5\n" ""
        }]
} -result {{2 {ring check: error: result table ring/costs.tsv does not exist}} {2 {ring check: error: ring/costs.tsv has no deck of pattern enable}}}

test ring-4.12 {a Liberty of another corner than the ring's} -body {
    file mkdir $scratch
    set r [command $clean --grid cold]
    file delete -force $scratch
    list [lindex $r 0] [lindex [split [string trim [lindex $r 1]] \n] end]
} -match glob -result {2 {ring check: error: */sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.lib is library sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30, the ring needs sky130_fd_io__top_gpiov2__tt_025C_1v80_3v30}}

test ring-4.13 {a transition outside the Liberty's index fails, naming the pad, pin and value} -body {
    garbled {edit [file join $copy single.supplies] "p P3 OUT rise 0.62" "p P3 OUT rise 1.4"}
} -result {2 {ring check: error: P3 out_pad rise in pattern single (ring.tsv line 6): slew term of pin OUT, arc out_pad, edge rise: transition 1.4 ns is outside the Liberty table's index_1 (0.11861 to 1.29553 ns)}}

test ring-4.13b {a map edge below the Liberty's first index point leaves the row not predicted, and every other row judged} -body {
    # Move index_1 of the out_pad rise table just above the map's own edge at zero droop, which the
    # static prediction of every pad given a transition reads
    set key {out_pad rise}
    set table [dict get $tables $key]
    set own [dict get [::gopad::map::lookup $map 0 0 12] out_pad_rise_pin_transition_ns]
    dict set table index_1 [lreplace [dict get $table index_1] 0 0 [expr {$own * 1.001}]]
    set out [::gopad::check::ring::compare $ring $rows $files $map [dict replace $tables $key $table] $limits]
    set not [lmap r $out {expr {[dict exists $r unpredicted] ? [list [dict get $r pattern] [dict get $r pad] [dict get $r arc] [dict get $r edge]] : [continue]}}]
    set first [lindex [lmap r $out {expr {[dict exists $r unpredicted] ? [dict get $r unpredicted] : [continue]}}] 0]
    list [llength $out] $not [string match "slew term of pin OUT, arc out_pad, edge rise: the map's own edge * ns is outside the Liberty table's index_1 *" $first]
} -result {40 {{single P2 out_pad rise} {single P3 out_pad rise} {together P2 out_pad rise} {together P3 out_pad rise} {staggered P2 out_pad rise} {staggered P3 out_pad rise}} 1}

test ring-4.14 {missing options, and a limits file without a key} -body {
    file mkdir $scratch
    set f [open [file join $scratch partial.toml] w]
    puts $f "\[limits\]\narc_error_pct = 5"
    close $f
    set a [catch {::gopad::check::ring::main [list --ring $clean --grid small]} m1]
    set b [command $clean --limits [file join $scratch partial.toml]]
    file delete -force $scratch
    list $a $m1 [lindex $b 0] [lindex [split [string trim [lindex $b 1]] \n] end]
} -result {1 {missing option(s): --map, --liberty, --report} 2 {ring check: error: limits file partial.toml has no key arc_error_ps}}

puts "ring: the ring description"

# Description of a ring block in a grid file of its own
proc described {block} {
    file mkdir $::scratch
    set file [file join $::scratch corners.tcl]
    set f [open $file w]
    puts $f "set ::gopad::corners {tt_150C_1v80_3v30 {vccd 1.8 vddio 3.3}}"
    puts $f "set ::gopad::grids {g {ring {$block}}}"
    close $f
    set code [catch {::gopad::check::ring::description g $file} result]
    file delete -force $::scratch
    if {$code} {
        return $result
    }
    return [dict keys [dict get $result pads]]
}

set good {
    corner tt_150C_1v80_3v30
    vddio {segment_ohm 0.4 sink_ma 120}
    vccd {segment_ohm 0.6 sink_ma 60}
    # A comment of an odd number of words
    pads {
        P1 {role drive load_pf 8}
        R1 {role receive net P1}
    }
    patterns {single enable}
    stagger_ns 1.5
    rails_pad P1
}

test ring-5.1 {a description with a comment line reads, the pads in their order} -body {
    list [described $good] [dict get $ring pads P3] [dict get $ring pads R1 position] [dict get $ring patterns]
} -result {{P1 R1} {position 4 role drive load_pf 14.0 drive_pf 0.3 net P3} 2 {single together staggered enable}}

test ring-5.2 {a receiving pad on no driving pad's net, an unknown role, pattern or key, a receiving rails_pad} -body {
    list [described [string map {{net P1} {net P9}} $good]] [described [string map {{role receive} {role sink}} $good]] \
        [described [string map {{single enable} {single ramp}} $good]] [described [string map {{load_pf 8} {load_pf 8 pull_ohm 1000}} $good]] \
        [described [string map {{rails_pad P1} {rails_pad R1}} $good]] [described [string map {{single enable} enable} $good]]
} -result {{the ring of grid g: receiving ring pad R1 sits on the net of P9, which is no driving pad} {the ring of grid g: ring pad R1 has role 'sink', not drive or receive} {the ring of grid g: the ring's pattern 'ramp' is not one of single, together, staggered, enable} {the ring of grid g: ring pad P1 has an unknown key 'pull_ohm' (keys: role, load_pf, drive_pf)} {the ring of grid g: the ring's rails_pad R1 is not a driving pad} {the ring of grid g has no single pattern, whose rails the window average is checked on}}

test ring-5.3 {a pad named twice} -body {
    described [string map {{R1 {role receive net P1}} {R1 {role receive net P1}
        R1 {role receive net P1}}} $good]
} -result {the ring of grid g: ring pad R1 is given twice}

test ring-5.4 {a grid without a ring, and a ring at an unknown corner} -body {
    list [catch {::gopad::check::ring::description small [file join $root tests cases unseen corners.tcl]} m] $m \
        [described [string map {tt_150C_1v80_3v30 nokit} $good]]
} -result {1 {grid small has no ring} {unknown corner 'nokit' (corners.tcl has tt_150C_1v80_3v30)}}

puts "ring: PAD loads from the board and the Liberty"

test ring-6.1 {a driving pad's load without its receiving pad's capacitance, and a receiving pad's without the driving pad's} -body {
    set copy [case_copy]
    edit [file join $copy single.supplies] "p P2 PAD rise 2.9 12.038335" "p P2 PAD rise 2.9 10"
    edit [file join $copy single.supplies] "p P2 PAD fall 2.7 12.038335" "p P2 PAD fall 2.7 10"
    edit [file join $copy enable.supplies] "p R2 PAD rise 2.9 24.038335" "p R2 PAD rise 2.9 24.038337"
    edit [file join $copy enable.supplies] "p R2 PAD fall 2.7 24.038335" "p R2 PAD fall 2.7 24.038337"
    lassign [command $copy] status output last
    list $status $last [regexp -all -inline -line {^PAD load MISS: .*$} $output] [regexp -inline -line {^FAIL: .*$} $output]
} -cleanup {
    file delete -force $scratch
} -match glob -result {1 {Result: FAIL} {{PAD load MISS: P2 in ring/single.supplies is 10 pF, the board and the Liberty give 12.038335 pF.} {PAD load MISS: R2 in ring/enable.supplies is 24.038337 pF, the board and the Liberty give 24.038335 pF.}} {{FAIL: 2 PAD loads do not come from the board and the Liberty.}}}

test ring-6.2 {loads within 1e-6 pF pass, and every pad of every pattern is checked} -body {
    set loads [::gopad::check::ring::loads $ring $files [dict get $library pad_pf]]
    list [llength $loads] [lsort -unique [lmap r $loads {dict get $r ok}]] \
        [lmap r [lrange $loads 0 5] {list [dict get $r pad] [format %.6f [dict get $r expected]]}]
} -result {24 1 {{P1 8.000000} {R1 12.038335} {P2 12.038335} {P3 14.000000} {R2 24.038335} {P4 24.038335}}}

puts "ring: Equation 1"

proc near {a b} {
    expr {abs($a - $b) <= 1e-12 * max(abs($a), abs($b), 1.0)}
}

test ring-7.1 {Pearson's coefficient worked by hand, and of a reversed set} -body {
    # Deviations -1, 0, 1 and -7/3, -1/3, 8/3: 5 over the root of 2 times 38/3
    list [near [::gopad::check::ring::pearson {1 2 3} {2 4 7} {x y}] [expr {5.0 / sqrt(2 * 38 / 3.0)}]] \
        [near [::gopad::check::ring::pearson {1 2 3} {3 2 1} {x y}] -1.0]
} -result {1 1}

test ring-7.2 {a set that does not vary has no coefficient, on either side} -body {
    list [catch {::gopad::check::ring::pearson {2 2 2} {1 2 3} {"map's predictions" "ring's delays"}} m1] $m1 \
        [catch {::gopad::check::ring::pearson {1 2 3} {4 4 4} {"map's predictions" "ring's delays"}} m2] $m2
} -result {1 {the map's predictions do not vary (3 values, all 2), so they have no coefficient} 1 {the ring's delays do not vary (3 values, all 4), so they have no coefficient}}

test ring-7.3 {the check's coefficients fail with the reason when the ring's delays do not vary} -body {
    set results [lmap r [results] {dict set r ring_ns 5.0}]
    set c [::gopad::check::ring::coefficients $results]
    list [dict get $c map] [dict get $c static]
} -result {{ok 0 text {the ring's delays do not vary (40 values, all 5.0), so they have no coefficient}} {ok 0 text {the ring's delays do not vary (40 values, all 5.0), so they have no coefficient}}}

test ring-7.4 {the static predictions correlate less than the map's on the clean case} -body {
    set c [::gopad::check::ring::coefficients [results]]
    list [format %.4f [dict get $c map value]] [expr {[dict get $c static value] < [dict get $c map value]}]
} -result {1.0000 1}

puts "ring: the window average against rails.txt"

# The rows of the clean case with P4's single out_pad rise row changed
proc rails_with {changes} {
    set rows $::rows
    set key {single P4 out_pad rise}
    foreach {column value} $changes {
        dict set rows $key $column $value
    }
    ::gopad::check::ring::rails $::clean $::ring $rows
}

test ring-8.1 {the clean row agrees with rails.txt on both rails} -body {
    set w [rails_with {}]
    list [dict get $w ok] [dict get $w vddio ok] [dict get $w vccd ok] \
        [expr {abs([dict get $w vddio row_droop_mv] - [dict get $w vddio file_droop_mv]) < 1e-3}]
} -result {1 1 1 1}

test ring-8.2 {a window moved to P4's fall edge fails on both rails} -body {
    set fall [dict get $rows {single P4 out_pad fall}]
    set w [rails_with [list start_ns [dict get $fall start_ns] end_ns [dict get $fall end_ns]]]
    list [dict get $w ok] [dict get $w vddio ok] [dict get $w vccd ok]
} -result {0 0 0}

test ring-8.3 {a droop of twice or half the window's fails} -body {
    set row [dict get $rows {single P4 out_pad rise}]
    lmap factor {2.0 0.5} {
        set w [rails_with [list vddio_v [expr {3.3 - $factor * (3.3 - [dict get $row vddio_v])}] \
            vccd_v [expr {1.8 - $factor * (1.8 - [dict get $row vccd_v])}]]]
        list [dict get $w vddio ok] [dict get $w vccd ok]
    }
} -result {{0 0} {0 0}}

test ring-8.4 {a droop 0.99% off passes and 1.01% off fails} -body {
    set row [dict get $rows {single P4 out_pad rise}]
    lmap share {0.0099 -0.0101} {
        set w [rails_with [list vddio_v [expr {3.3 - (1 + $share) * (3.3 - [dict get $row vddio_v])}]]]
        dict get $w vddio ok
    }
} -result {1 0}

test ring-8.5 {the command fails on a window moved to another edge, naming the rail and both droops} -body {
    set copy [case_copy]
    set rise [dict get $rows {single P4 out_pad rise}]
    set fall [dict get $rows {single P4 out_pad fall}]
    set line [lindex [split [viewFile [file join $clean ring.tsv]] \n] [dict get $rise line]-1]
    set fields [split $line \t]
    lset fields 9 [dict get $fall start_ns]
    lset fields 10 [dict get $fall end_ns]
    edit [file join $copy ring.tsv] $line [join $fields \t]
    lassign [command $copy] status output last
    list $status $last [regexp -all -inline -line {^FAIL: .*$} $output]
} -cleanup {
    file delete -force $scratch
} -match glob -result {1 {Result: FAIL} {{FAIL: the VDDIO droop of P4's window is 250.516 mV in ring.tsv and *.* mV in rails.txt.} {FAIL: the VCCD droop of P4's window is 149.271 mV in ring.tsv and *.* mV in rails.txt.}}}

test ring-8.6 {a missing rails.txt, a garbled one, one whose time goes back, and a window outside it} -body {
    list [garbled {file delete [file join $copy runs single rails.txt]}] \
        [garbled {file copy -force [file join $cases garbled rails.txt] [file join $copy runs single rails.txt]}] \
        [garbled {edit [file join $copy runs single rails.txt] " 7.00000000e-10 " " 7.00000000e-08 "}] \
        [garbled {
            set f [open [file join $copy runs single rails.txt]]
            set lines [lrange [split [string trim [read $f]] \n] 0 290]
            close $f
            set f [open [file join $copy runs single rails.txt] w]
            puts $f [join $lines \n]
            close $f
        }]
} -result {{2 {ring check: error: rails file ring/runs/single/rails.txt does not exist}} {2 {ring check: error: ring/runs/single/rails.txt line 100 has 2 columns, 3 are expected (time in s, VDDIO and VCCD in V)}} {2 {ring check: error: ring/runs/single/rails.txt line 3: time 1.4e-9 s goes back from 7e-8 s}} {2 {ring check: error: ring/runs/single/rails.txt: the window 2e-07 to 2.08712e-07 s is not inside the samples, 0 to 1.918e-07 s}}}

test ring-8.7 {the single pattern's rows in two run folders} -body {
    garbled {edit [file join $copy ring.tsv] "146.8068026\truns/single" "146.8068026\truns/single_2"}
} -result {2 {ring check: error: the single pattern's rows name 2 run folders (runs/single, runs/single_2), its rails need one}}

test ring-8.8 {the trapezoid average with both ends inside a sample interval, worked by hand} -body {
    # VDDIO rises 3.0 to 3.2 V from 0 to 10 ns and stays; from 5 to 15 ns it averages 3.15 V over
    # the first half and 3.2 V over the second. VCCD is 1.8 V throughout.
    set samples {{0 3.0 1.8} {10e-9 3.2 1.8} {20e-9 3.2 1.8}}
    set averages [::gopad::check::ring::window_average $samples 5e-9 15e-9 test]
    list [near [lindex $averages 0] 3.175] [near [lindex $averages 1] 1.8]
} -result {1 1}

puts "ring: the histogram and gnuplot"

test ring-9.1 {bins of 0.5%, a value on an edge counted above it, open bins at both ends} -body {
    list [::gopad::check::ring::bin -5.01] [::gopad::check::ring::bin -5.0] [::gopad::check::ring::bin -0.01] \
        [::gopad::check::ring::bin 0.0] [::gopad::check::ring::bin 4.99] [::gopad::check::ring::bin 5.0] \
        [llength [::gopad::check::ring::bin_labels]]
} -result {0 1 10 11 20 21 22}

test ring-9.2 {counts per class} -body {
    set results [list [dict create arc out_pad error_pct 1.2] [dict create arc out_pad error_pct -0.3] \
        [dict create arc oe_pad_disable error_pct 1.4]]
    set counts [::gopad::check::ring::histogram $results]
    list [lindex [dict get $counts out_pad] 13] [lindex [dict get $counts out_pad] 10] [lindex [dict get $counts oe_pad_disable] 13] \
        [tcl::mathop::+ {*}[dict get $counts oe_pad_enable]]
} -result {1 1 1 0}

test ring-9.3 {a missing gnuplot fails and writes no report} -body {
    file mkdir $scratch
    set path $::env(PATH)
    set ::env(PATH) [file join $scratch nowhere]
    set r [command $clean]
    set ::env(PATH) $path
    set report [file exists [file join $scratch report ring.md]]
    file delete -force $scratch
    list [lindex $r 0] [string match "*ring check: error: gnuplot failed: *" [lindex $r 1]] $report
} -result {2 1 0}

cleanupTests
