# Pad ring tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gopad
source [file join $root corners.tcl]
source [file join $root pads gpiov2.tcl]

set grid [dict get $::gopad::grids ci]
set ring [::gopad::ring::spec $grid]
set pads [dict get $ring pads]
set corner [::gopad::build::corner [dict get $ring corner]]
set pad [::gopad::pads::load gpiov2]
set th {delay_pct 50 slew_lower_pct 20 slew_upper_pct 80 pull_ohm 1000}
set netlists {pad /nowhere/pad.sp driver /nowhere/buf_4.sp}
set pad_pf 2.0
set loads [::gopad::ring::loads $pads $pad_pf]

# The CI grid with its ring's comments left out, as a dict that a test can change
proc ci_grid {} {
    set grid [dict get $::gopad::grids ci]
    set ring [::gopad::ring::uncomment [dict get $grid ring]]
    dict set ring pads [::gopad::ring::uncomment [dict get $ring pads]]
    dict set grid ring $ring
    return $grid
}

# The CI ring with one field changed
proc changed {path value} {
    set grid [ci_grid]
    dict set grid ring {*}$path $value
    return $grid
}

puts "ring: the description"

test ring-1.1 {the CI ring reads, pads in rail order with positions} -body {
    list [dict keys $pads] [lmap {name info} $pads {dict get $info position}] \
        [::gopad::ring::drivers $pads] [::gopad::ring::receivers $pads] [::gopad::ring::listeners $pads P2]
} -result {{P1 R1 P2 P3 R2 P4} {1 2 3 4 5 6} {P1 P2 P3 P4} {R1 R2} R1}

test ring-1.2 {a ring without a sink fails} -body {
    set grid [ci_grid]
    dict unset grid ring vddio sink_ma
    ::gopad::ring::spec $grid
} -returnCodes error -result {the ring's vddio rail has no sink_ma}

test ring-1.3 {a receiving pad on a receiving pad's net fails} -body {
    ::gopad::ring::spec [changed {pads R2 net} R1]
} -returnCodes error -result {receiving ring pad R2 sits on the net of R1, which is no driving pad}

test ring-1.4 {an unknown pattern fails} -body {
    ::gopad::ring::spec [changed patterns {single nokit}]
} -returnCodes error -result {the ring's pattern 'nokit' is not one of single, together, staggered, enable}

test ring-1.5 {a load that is no plain number fails through the strict reader} -body {
    ::gopad::ring::spec [changed {pads P1 load_pf} 0x10]
} -returnCodes error -match glob -result {ring pad P1 load_pf*}

test ring-1.6 {the pad whose rails are kept must drive} -body {
    ::gopad::ring::spec [changed rails_pad R1]
} -returnCodes error -result {the ring's rails_pad R1 is not a driving pad}

test ring-1.8 {an unknown key, a pattern named twice and a receiving pad with a load fail} -body {
    set a [catch {::gopad::ring::spec [changed pull_ohm 1000]} m1]
    set b [catch {::gopad::ring::spec [changed patterns {single single}]} m2]
    set c [catch {::gopad::ring::spec [changed {pads R1} {role receive net P2 load_pf 3}]} m3]
    list $a $m1 $b $m2 $c $m3
} -result {1 {the ring has an unknown key 'pull_ohm' (keys: corner, vddio, vccd, pads, patterns, stagger_ns, rails_pad)} 1 {the ring names pattern single twice} 1 {ring pad R1 has an unknown key 'load_pf' (keys: role, net)}}

test ring-1.7 {a driving pad with no load fails} -body {
    set grid [ci_grid]
    dict unset grid ring pads P3 load_pf
    ::gopad::ring::spec $grid
} -returnCodes error -result {ring pad P3 has no load_pf}

puts "ring: loads and nodes"

test ring-2.1 {each PAD's load is its net's board load and every other pad's PAD on it} -body {
    lmap name {P1 R1 P2 P3 R2 P4} {dict get $loads $name}
} -result {7.0 10.0 10.0 16.0 24.0 24.0}

test ring-2.2 {a receiving pad sits on its driving pad's net and its own rail nodes} -body {
    set n [::gopad::ring::nodes $pads R2]
    lmap key {pad vddio rail_io vccd in in_h} {dict get $n $key}
} -result {pad_p4 vddio_r2 io_5 cd_5 in_r2 inh_r2}

puts "ring: the patterns' edges"

# Edges of a pattern as id and time
proc timing {pattern} {
    set schedule [::gopad::ring::schedule $::ring $pattern $::corner $::loads]
    return [lmap edge [dict get $schedule edges] {list [dict get $edge id] [format %.2f [dict get $edge at]]}]
}

test ring-3.1 {single: one pad at a time, each edge after the last pad's PAD has settled} -body {
    timing single
} -result {{p1_out_rise 5.00} {p1_out_fall 18.73} {p2_out_rise 32.45} {p2_out_fall 48.20} {p3_out_rise 63.95} {p3_out_fall 83.75} {p4_out_rise 103.55} {p4_out_fall 128.75}}

test ring-3.2 {together: every pad at once} -body {
    lsort -unique [lmap edge [timing together] {lindex $edge 1}]
} -result {30.20 5.00}

test ring-3.3 {staggered: each pad stagger_ns after the one before} -body {
    lmap edge [timing staggered] {lindex $edge 1}
} -result {5.00 30.20 6.50 31.70 8.00 33.20 9.50 34.70}

test ring-3.4 {enable: edges of two pads lie the longer of their spacings apart, a pad's disable settle_ns or more after its enable} -body {
    set schedule [::gopad::ring::schedule $ring enable $corner $loads]
    set edges [dict get $schedule edges]
    set bad {}
    foreach a $edges {
        foreach b $edges {
            set pa [dict get $a pad]
            set pb [dict get $b pad]
            if {$pa eq $pb} continue
            set need [expr {1.5 * (6.0 + 0.45 * max([dict get $loads $pa], [dict get $loads $pb]))}]
            if {abs([dict get $a at] - [dict get $b at]) < $need - 1e-9} {
                lappend bad [list [dict get $a id] [dict get $b id]]
            }
        }
    }
    set gaps {}
    foreach name [::gopad::ring::drivers $pads] {
        set times [dict get $schedule times $name]
        lappend gaps [expr {[dict get $times e4] - [dict get $times e1] >= [dict get $corner settle_ns]}] \
            [expr {[dict get $times e7] - [dict get $times e6] >= [dict get $corner settle_ns]}]
    }
    list $bad [lsort -unique $gaps] [llength $edges] [lmap edge [lrange $edges 0 3] {list [dict get $edge arc] [dict get $edge edge]}]
} -result {{} 1 16 {{oe_pad_enable rise} {oe_pad_disable fall} {oe_pad_enable fall} {oe_pad_disable rise}}}

test ring-3.5 {enable: the pulls and precharge keep the delay bench's order around each edge} -body {
    set times [::gopad::ring::enable_times $corner 10 5.0]
    set waves [::gopad::ring::enable_waves $times]
    dict with times {}
    list [format %.2f $e1] [format %.2f [expr {$e4 - $e1}]] [format %.2f [expr {$e6 - $e4}]] \
        [format %.2f $lead] [lrange [dict get $waves PWL_DOWN] 2 5]
} -result {5.00 175.00 8.50 5.00 {4.5 1 4.51 0}}

test ring-3.6 {the enable pattern is two decks of two pads; a deck of P3 and P4 holds their edges only, and P1 stays disabled} -body {
    set schedule [::gopad::ring::schedule $ring enable $corner $loads {P3 P4}]
    list [::gopad::ring::deck_groups $ring enable] [::gopad::ring::deck_groups $ring single] \
        [lsort -unique [lmap edge [dict get $schedule edges] {dict get $edge pad}]] [format %.2f [dict get $schedule stop]] \
        [::gopad::ring::waves $schedule P1 enable] [catch {::gopad::ring::schedule $ring enable $corner $loads {R1}} message] $message
} -result {{{P1 P2} {P3 P4}} {{P1 P2 P3 P4}} {P3 P4} 402.50 {PWL_OUT {0 1} PWL_OE {0 1} PWL_DOWN {0 1} PWL_UP {0 0} PWL_PRE {0 0}} 1 {ring pad R1 is not a driving pad, so it has no edges to switch}}

puts "ring: the decks"

test ring-4.1 {each deck holds six pads, a current source for every VDDIO and VSSIO pin, and P3's capacitors only} -body {
    set result {}
    foreach pattern {single enable} {
        set text [dict get [::gopad::ring::deck $pad $ring $pattern $corner $th $netlists $pad_pf] deck]
        lappend result [regexp -all -line {^x(p|r)[0-9] } $text] [regexp -all -line {^v_vddio_[pr][0-9] } $text] \
            [regexp -all -line {^v_vssio_[pr][0-9] } $text] [regexp -all -line {^cslew_[a-z]+_p3 .* 0.3p$} $text] \
            [regexp -all -line {^cslew_} $text] [regexp -all -line {^spull_} $text] [regexp -all -line {^wrdata rails.txt v\(vddio_p4\) v\(cd_6\)$} $text]
    }
    set result
} -result {6 6 6 2 2 0 1 6 6 6 2 2 8 0}

test ring-4.2 {a deck saves only the nodes that its measures read} -body {
    set text [dict get [::gopad::ring::deck $pad $ring together $corner $th $netlists $pad_pf] deck]
    regexp -line {^save (.*)$} $text -> saved
    list [llength $saved] [lsearch -inline -all $saved *p4*]
} -result {36 {v(pad_p4) v(vddio_p4) v(out_p4) v(oen_p4) v_vddio_p4#branch v_vssio_p4#branch}}

test ring-4.3 {every measure that the rows read is echoed} -body {
    set d [::gopad::ring::deck $pad $ring single $corner $th $netlists $pad_pf]
    set missing {}
    foreach name [dict get $d names] {
        if {![string match "*echo \"$name = \$&$name\" >> measures.txt*" [dict get $d deck]]} {
            lappend missing $name
        }
    }
    list [llength [dict get $d names]] $missing
} -result {144 {}}

puts "ring: rows and their checks"

# Measures of one pattern with every PAD settled and each time taken from its edge
proc values_for {pattern {changes {}}} {
    set schedule [::gopad::ring::schedule $::ring $pattern $::corner $::loads]
    set values [dict create]
    foreach {name info} $::pads {
        set id [string tolower $name]
        dict set values sv_$id 3.2
        dict set values sc_$id 1.75
    }
    foreach edge [dict get $schedule edges] {
        set x [dict get $edge id]
        set at [expr {[dict get $edge at] * 1e-9}]
        dict set values a_$x [expr {$at + 0.05e-9}]
        dict set values b_$x [expr {$at + 6e-9}]
        dict set values s_$x 0.12e-9
        dict set values v_$x 3.15
        dict set values c_$x 1.74
        dict set values r_$x 3.2
        if {[dict get $edge kind] eq "disable"} {
            set high [expr {[dict get $edge level] eq "high"}]
            dict set values g_$x [expr {$high ? 3.1 : 0.1}]
            dict set values u_$x [expr {$high ? 3.1 : 0.1}]
            dict set values i_$x [expr {$high ? -3e-3 : 3e-3}]
        } else {
            dict set values g_$x [expr {[dict get $edge padedge] eq "rise" ? 0.001 : 3.199}]
            dict set values t_$x 2.5e-9
        }
    }
    foreach listen [::gopad::ring::listens $::pads $schedule $pattern] {
        set x [dict get $listen id]
        set at [expr {[dict get $listen at] * 1e-9}]
        foreach {kind value} [list a [expr {$at + 6e-9}] b [expr {$at + 7e-9}] bh [expr {$at + 6.5e-9}] \
                o [expr {$at + 0.05e-9}] s 2.5e-9 t 0.1e-9 th 0.8e-9 v 3.18 c 1.76 vh 3.17 ch 1.76 vp 3.16 cp 1.75 sp 0.12e-9] {
            dict set values ${kind}_$x $value
        }
    }
    return [dict merge $values $changes]
}

test ring-5.1 {rows of every pad, arc and edge of a pattern, delays from the input crossing to the output crossing} -body {
    set schedule [::gopad::ring::schedule $ring single $corner $loads]
    set rows [::gopad::ring::rows single run1 $schedule $pads [values_for single] 1000]
    list [llength $rows] [lindex $rows 0] [lmap row $rows {lrange $row 1 3}]
} -result {20 {single P1 out_pad rise 5.95 2.5 0.12 3.15 1.74 5.05 11 run1} {{P1 out_pad rise} {P1 out_pad fall} {P2 out_pad rise} {P2 out_pad fall} {P3 out_pad rise} {P3 out_pad fall} {P4 out_pad rise} {P4 out_pad fall} {R1 pad_in rise} {R1 pad_in_h rise} {R1 board_path rise} {R1 pad_in fall} {R1 pad_in_h fall} {R1 board_path fall} {R2 pad_in rise} {R2 pad_in_h rise} {R2 board_path rise} {R2 pad_in fall} {R2 pad_in_h fall} {R2 board_path fall}}}

test ring-5.2 {a receiving pad's board path runs from the driving pad's OUT crossing to its own IN crossing} -body {
    set schedule [::gopad::ring::schedule $ring together $corner $loads]
    set rows [::gopad::ring::rows together run1 $schedule $pads [values_for together] 1000]
    lmap row $rows {expr {[lindex $row 1] eq "R1" ? [lrange $row 2 8] : [continue]}}
} -result {{pad_in rise 1 0.1 2.5 3.18 1.76} {pad_in_h rise 0.5 0.8 2.5 3.17 1.76} {board_path rise 6.95 0.1 0.12 3.16 1.75} {pad_in fall 1 0.1 2.5 3.18 1.76} {pad_in_h fall 0.5 0.8 2.5 3.17 1.76} {board_path fall 6.95 0.1 0.12 3.16 1.75}}

test ring-5.3 {enable rows: a disable has no transition} -body {
    set schedule [::gopad::ring::schedule $ring enable $corner $loads]
    set rows [::gopad::ring::rows enable run1 $schedule $pads [values_for enable] 1000]
    list [llength $rows] [lmap row [lrange $rows 0 3] {lrange $row 2 5}]
} -result {16 {{oe_pad_enable rise 5.95 2.5} {oe_pad_disable fall 5.95 0} {oe_pad_enable fall 5.95 2.5} {oe_pad_disable rise 5.95 0}}}

test ring-5.4 {PAD just over 1% off its low rail before an edge stops the run, naming pad and edge} -body {
    set schedule [::gopad::ring::schedule $ring single $corner $loads]
    ::gopad::ring::rows single run1 $schedule $pads [values_for single {g_p3_out_rise 0.03201}] 1000
} -returnCodes error -match glob -result {run run1: pattern single, P3 out_pad rise at 63.95 ns: PAD is at 0.03201 V, not within 1% of its low rail before the edge}

test ring-5.5 {PAD just within 1% of its high rail passes} -body {
    set schedule [::gopad::ring::schedule $ring single $corner $loads]
    llength [::gopad::ring::rows single run1 $schedule $pads [values_for single {g_p3_out_fall 3.1681}] 1000]
} -result 20

test ring-5.7 {a driver that does not hold PAD against its pull before a disable stops the run} -body {
    set schedule [::gopad::ring::schedule $ring enable $corner $loads]
    ::gopad::ring::rows enable run1 $schedule $pads [values_for enable {i_p4_dis_low 1.5e-3}] 1000
} -returnCodes error -match glob -result {*P4 oe_pad_disable rise*not a driver holding PAD low against 0.0032 A}

test ring-5.8 {a negative delay stops the run} -body {
    set schedule [::gopad::ring::schedule $ring single $corner $loads]
    set values [values_for single]
    dict set values b_p1_out_rise [expr {[dict get $values a_p1_out_rise] - 1e-12}]
    ::gopad::ring::rows single run1 $schedule $pads $values 1000
} -returnCodes error -match glob -result {run run1: pattern single, P1 out_pad rise has a delay of -1e-12 s}

puts "ring: the Liberty's index"

set tables [dict create]
foreach {related type} {OUT combinational OE_N three_state_enable OE_N three_state_disable} {
    foreach table {cell_rise cell_fall} {
        dict set tables [list $related $type $table] [dict create index_1 {0.1 0.5 1.2} index_2 {5 30} values {{1 2} {3 4} {5 6}}]
    }
}

test ring-6.1 {a transition past the last index_1 point stops the step, naming pad and pin} -body {
    ::gopad::ring::index_check {{single P3 out_pad rise 6 2.5 1.21 3.1 1.7 1 7 run1}} $tables
} -returnCodes error -result {ring pad P3, pin OUT: the single pattern's out_pad rise edge has a transition of 1.21 ns, outside the Liberty's index_1 from 0.1 to 1.2 ns}

test ring-6.2 {a transition below the first point stops the step; one inside, and a receiving pad's rows, pass} -body {
    list [catch {::gopad::ring::index_check {{enable P1 oe_pad_disable fall 3 0 0.099 3.1 1.7 1 4 run1}} $tables} message] $message \
        [::gopad::ring::index_check {{enable P1 oe_pad_disable fall 3 0 0.1 3.1 1.7 1 4 run1} {single R1 pad_in rise 1 0.1 9 3.1 1.7 1 2 run1}} $tables]
} -result {1 {ring pad P1, pin OE_N: the enable pattern's oe_pad_disable fall edge has a transition of 0.099 ns, outside the Liberty's index_1 from 0.1 to 1.2 ns} {}}

puts "ring: supply files and the netlist"

test ring-7.1 {each arc and edge of a supply file maps back from the ring's arcs, and reads its pin's own edge} -body {
    set names [lmap {arc edge} {oe_pad_disable fall oe_pad_enable rise out_pad rise pad_in fall} {::gopad::supplies::arc_of $arc $edge}]
    list $names [lmap name $names {::gopad::supplies::reads {*}$name}] [catch {::gopad::supplies::arc_of board_path rise}]
} -result {{{oe_pad disable_fall} {oe_pad enable_rise} {out_pad rise} {pad_in fall}} {{OE_N rise} {OE_N fall} {OUT rise} {PAD fall}} 1}

test ring-7.2 {a slowed pin takes the mean of its edges in the pattern, or the first pattern where it switches} -body {
    set rows {
        {single P3 out_pad rise 6 2.5 0.80 3.1 1.7 1 7 run1}
        {enable P3 oe_pad_enable rise 6 2.5 0.40 3.1 1.7 1 7 run2}
        {enable P3 oe_pad_enable fall 6 2.5 0.44 3.1 1.7 1 7 run2}
        {enable P3 oe_pad_disable rise 3 0 0.70 3.1 1.7 1 4 run2}
    }
    list [::gopad::ring::pin_transition $ring $rows enable P3 OE_N fall] [::gopad::ring::pin_transition $ring $rows enable P3 OUT rise] \
        [::gopad::ring::pin_transition $ring $rows single P3 OE_N rise] \
        [catch {::gopad::ring::pin_transition $ring $rows single P3 OUT fall} message] $message
} -result {0.42 0.8 0.7 1 {ring pad P3: no pattern switches OUT fall, so its transition is not known}}

test ring-7.2b {a supply file: every arc and edge of every pad, static where it does not switch, PAD's load and transition from the models} -body {
    set map [::gopad::map::read [file join $root map sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map]]
    set rows {
        {single P2 out_pad rise 6 2.5 0.12 3.10 1.70 1 7 run1}
        {single P3 out_pad rise 6 2.5 0.80 3.12 1.72 1 7 run1}
        {single P3 out_pad fall 6 2.5 0.45 3.13 1.73 8 14 run1}
        {enable P3 oe_pad_enable rise 6 2.5 0.40 3.1 1.7 1 7 run2}
        {enable P3 oe_pad_disable rise 3 0 0.70 3.1 1.7 1 4 run2}
    }
    set static [dict create]
    foreach {name info} $pads {
        dict set static $name {3.2 1.75}
    }
    lassign [::gopad::ring::supplies $ring single $rows $static $loads $map $corner sky130_fd_io__top_gpiov2] voltages pins
    set switching [lmap v $voltages {expr {[dict get $v static] ? [continue] : [lmap key {instance arc edge vddio_v vccd_v} {dict get $v $key}]}}]
    set p3 [lmap p $pins {expr {[dict get $p instance] eq "P3" && [dict get $p pin] ne "PAD" ? [dict get $p transition_ns] : [continue]}}]
    set r1 [lmap p $pins {expr {[dict get $p instance] eq "R1" && [dict get $p pin] eq "PAD" ? [list [dict get $p edge] [dict get $p load_pf]] : [continue]}}]
    # R1's PAD rise: the map's P2 out_pad rise transition at P2's own averages and the net's load
    set expected [dict get [::gopad::map::lookup_supply $map 3.3 1.8 3.10 1.70 10.0] out_pad_rise_transition_ns]
    set r1rise [lindex [lmap p $pins {expr {[dict get $p instance] eq "R1" && [dict get $p pin] eq "PAD" && [dict get $p edge] eq "rise" ? [dict get $p transition_ns] : [continue]}}] 0]
    list [llength $voltages] $switching $p3 $r1 [expr {abs($r1rise - $expected) < 1e-5}] \
        [lsort -unique [lmap p $pins {expr {[dict get $p instance] eq "P1" && [dict get $p pin] ne "PAD" ? [dict get $p transition_ns] : [continue]}}]]
} -result {60 {{P2 out_pad rise 3.10 1.70} {P3 out_pad rise 3.12 1.72} {P3 out_pad fall 3.13 1.73}} {0.8 0.45 0.7 0.4} {{rise 10} {fall 10}} 1 -}

test ring-7.3 {the netlist holds every pad on its board net} -body {
    set text [::gopad::ring::verilog $ring sky130_fd_io__top_gpiov2]
    list [regexp -all -line {^  sky130_fd_io__top_gpiov2 } $text] [regexp -line {^  sky130_fd_io__top_gpiov2 R1 .*\.PAD\(pad_p2\)} $text] \
        [regexp -all -line {^  inout pad_p[0-9];$} $text]
} -result {6 1 4}

cleanupTests
