# Supply-to-delay map tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gopad
source [file join $root lib map.tcl]

set cases [file join $root tests cases map]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_map_[pid]]

proc near {a b} {
    expr {abs($a - $b) <= 1e-12 * max(abs($a), abs($b), 1.0)}
}

# The transition column of grid.map, multilinear so that the map gives it exactly
proc g {a b c} {
    expr {0.5 + 0.013 * $a + 0.021 * $b + 0.031 * $c + 0.0001 * $a * $b * $c}
}

# Delay and transition of grid.map at one point
proc at {a b c} {
    set values [::gopad::map::lookup $::grid $a $b $c]
    list [dict get $values out_pad_rise_delay_ns] [dict get $values out_pad_rise_transition_ns]
}

# Delay at one point, checked against a hand value, and the transition against g
proc check_at {a b c delay} {
    lassign [at $a $b $c] d t
    list [near $d $delay] [near $t [g $a $b $c]]
}

# grid.map holds 1 + (a+10)^2/100 + (b+10)^2/50 + c^2/100 + abc/1000 as its
# delay, so each axis bends and interpolation differs from the function off
# the grid. Its terms give 0, 1, 4 (VDDIO), 0, 2, 8 (VCCD) and 0.25, 1.44, 9
# (load) at the grid values, and abc/1000 is multilinear, so it is exact.
set grid [::gopad::map::read [file join $cases grid.map]]

puts "map: lookups inside the grid"

test map-1.1 {the 8 corners differ in both columns} -body {
    set corners {}
    foreach a {-10 10} {
        foreach b {-10 10} {
            foreach c {5 30} {
                lappend corners [at $a $b $c]
            }
        }
    }
    list [llength [lsort -unique -real [lmap pair $corners {lindex $pair 0}]]] \
        [llength [lsort -unique -real [lmap pair $corners {lindex $pair 1}]]]
} -result {8 8}

test map-1.2 {off the grid in VDDIO only: halfway from 0 to 1} -body {
    # 1 + 0.5 + 2 + 1.44
    check_at -5 0 12 4.94
} -result {1 1}

test map-1.3 {off the grid in VCCD only: halfway from 0 to 2} -body {
    # 1 + 1 + 1 + 1.44
    check_at 0 -5 12 4.44
} -result {1 1}

test map-1.4 {off the grid in load only: halfway from 0.25 to 1.44} -body {
    # 1 + 1 + 2 + 0.845
    check_at 0 0 8.5 4.845
} -result {1 1}

test map-1.5 {the last interval of each axis, one at a time} -body {
    # 1 + 2.5 + 2 + 1.44, then 1 + 1 + 5 + 1.44, then 1 + 1 + 2 + 5.22
    list [check_at 5 0 12 6.94] [check_at 0 5 12 8.44] [check_at 0 0 21 9.22]
} -result {{1 1} {1 1} {1 1}}

test map-1.6 {the last interval of all three axes} -body {
    # 1 + (1 + 0.5 * 3) + (2 + 0.75 * 6) + (1.44 + 2/3 * 7.56) + 5 * 7.5 * 24 / 1000
    check_at 5 7.5 24 17.38
} -result {1 1}

test map-1.7 {off the grid in all three axes, worked by hand} -body {
    # VDDIO -5 is halfway from 0 to 1, VCCD 2.5 a quarter from 2 to 8, load 21
    # halfway from 1.44 to 9: 1 + 0.5 + 3.5 + 5.22 - 0.2625. The transition is
    # 0.5 - 0.065 + 0.0525 + 0.651 - 0.02625.
    lassign [at -5 2.5 21] d t
    list [near $d 9.9575] [near $t 1.11225]
} -result {1 1}

test map-1.8 {the function itself is not what the map gives off the grid} -body {
    # The function gives 1 + 0.25 + 3.125 + 4.41 - 0.2625 at the same point
    near [lindex [at -5 2.5 21] 0] 8.5225
} -result 0

test map-1.9 {exactly on both edges of each axis} -body {
    # 1 + 0 + 2 + 1.44, 1 + 4 + 2 + 1.44, 1 + 1 + 0 + 1.44, 1 + 1 + 8 + 1.44,
    # 1 + 1 + 2 + 0.25 and 1 + 1 + 2 + 9
    list [check_at -10 0 12 4.44] [check_at 10 0 12 8.44] [check_at 0 -10 12 3.44] \
        [check_at 0 10 12 11.44] [check_at 0 0 5 4.25] [check_at 0 0 30 13]
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test map-1.10 {3.63 V on a 3.3 V VDDIO is the -10% edge} -body {
    set values [::gopad::map::lookup_supply $grid 3.3 1.8 3.63 1.8 12]
    list [::gopad::map::droop 3.3 3.63] [near [dict get $values out_pad_rise_delay_ns] 4.44]
} -result {-10.000000000000004 1}

test map-1.11 {2.97 V on a 3.3 V VDDIO and 1.98 V on a 1.8 V VCCD are the other corner} -body {
    # 1 + 4 + 0 + 9 - 3
    set values [::gopad::map::lookup_supply $grid 3.3 1.8 2.97 1.98 30]
    near [dict get $values out_pad_rise_delay_ns] 11.0
} -result 1

test map-1.12 {an axis of one point is read at exactly that point} -body {
    set single [::gopad::map::read [file join $cases single_load.map]]
    dict get [::gopad::map::lookup $single -10 10 12] out_pad_fall_delay_ns
} -result 1.2

test map-1.13 {an axis of one point fails anywhere else} -body {
    set single [::gopad::map::read [file join $cases single_load.map]]
    ::gopad::map::lookup $single -10 10 12.5
} -returnCodes error -match glob -result {load_pf value 12.5 is outside the table's single point 12.0 (*}

puts "map: just outside the grid"

# Each edge moved 1e-6 of its value outward
set n 0
foreach {a b c axis value} {
    -10.00001 0 12 vddio_droop_pct -10.00001
    10.00001 0 12 vddio_droop_pct 10.00001
    0 -10.00001 12 vccd_droop_pct -10.00001
    0 10.00001 12 vccd_droop_pct 10.00001
    0 0 4.999995 load_pf 4.999995
    0 0 30.00003 load_pf 30.00003
} {
    test map-2.[incr n] "$axis $value is outside" -body {
        ::gopad::map::lookup $grid $a $b $c
    } -returnCodes error -match glob -result "$axis value $value is outside the table's range * (asked for vddio_droop_pct=$a vccd_droop_pct=$b load_pf=$c in [file join $cases grid.map])"
}

test map-2.7 {a lookup value that is not a number fails} -body {
    ::gopad::map::lookup $grid 0 nokit 12
} -returnCodes error -match glob -result {map lookup in *: vccd_droop_pct: 'nokit' is not a plain decimal number}

puts "map: writing"

test map-3.1 {a written map reads back with the same values} -body {
    set rows {}
    dict for {index values} [dict get $grid values] {
        lappend rows [concat [lmap name $::gopad::map::axes i $index {lindex [dict get $grid axis $name] $i}] $values]
    }
    set file [file join $scratch deeper grid.map]
    ::gopad::map::write $file [concat $::gopad::map::axes [dict get $grid columns]] $rows
    set back [::gopad::map::read $file]
    set same 1
    dict for {index values} [dict get $grid values] {
        foreach x $values y [dict get $back values $index] {
            if {$x != $y} {
                set same 0
            }
        }
    }
    list $same [dict get $back columns] [dict get $back axis] [dict size [dict get $back values]] \
        [file exists $file.tmp]
} -cleanup {
    file delete -force $scratch
} -result {1 {out_pad_rise_delay_ns out_pad_rise_transition_ns} {vddio_droop_pct {-10.0 0.0 10.0} vccd_droop_pct {-10.0 0.0 10.0} load_pf {5.0 12.0 30.0}} 27 0}

test map-3.2 {a bad set of rows fails and writes nothing} -body {
    set file [file join $scratch bad.map]
    set code [catch {::gopad::map::write $file {vddio_droop_pct vccd_droop_pct load_pf out_pad_fall_delay_ns} \
        {{-10 0 5 1.0} {-10 0 30 1.1} {10 0 5 1.2}}} message]
    list $code $message [file exists $file] [file exists $file.tmp]
} -cleanup {
    file delete -force $scratch
} -result [list 1 "[file join $scratch bad.map]: point vddio_droop_pct=10 vccd_droop_pct=0 load_pf=30 is missing after the last line, line 4, the grid is incomplete" 0 0]

puts "map: garbled files"

# Read a case file; returns the error with the folder removed
proc garbled {name} {
    if {![catch {::gopad::map::read [file join $::cases $name]} message]} {
        return "read without error"
    }
    return [string map [list "$::cases/" ""] $message]
}

test map-4.1 {a missing point} -body {
    garbled missing_point.map
} -result {missing_point.map: point vddio_droop_pct=-10 vccd_droop_pct=10 load_pf=30 is missing after line 4, the grid is incomplete}

test map-4.2 {a missing last point} -body {
    garbled missing_last.map
} -result {missing_last.map: point vddio_droop_pct=10 vccd_droop_pct=10 load_pf=30 is missing after the last line, line 8, the grid is incomplete}

test map-4.3 {a repeated point} -body {
    garbled repeated_point.map
} -result {repeated_point.map line 5 repeats the point of line 4 (vddio_droop_pct=-10 vccd_droop_pct=10 load_pf=5)}

test map-4.4 {a missing axis column} -body {
    garbled missing_column.map
} -result {missing_column.map line 1: column 2 is 'load_pf', the axes must be vddio_droop_pct, vccd_droop_pct, load_pf in that order}

test map-4.5 {axes out of order} -body {
    garbled axis_order.map
} -result {axis_order.map line 1: column 1 is 'vccd_droop_pct', the axes must be vddio_droop_pct, vccd_droop_pct, load_pf in that order}

test map-4.6 {a value column not in ns} -body {
    garbled bad_column.map
} -result {bad_column.map line 1: value column 'out_pad_fall_delay' does not end in _ns}

test map-4.7 {a repeated column} -body {
    garbled repeated_column.map
} -result {repeated_column.map line 1: column 'out_pad_fall_delay_ns' is repeated}

test map-4.8 {a value that is not a number} -body {
    garbled non_number.map
} -result {non_number.map line 4 column out_pad_fall_delay_ns: 'fast' is not a plain decimal number}

test map-4.9 {a load axis that goes down} -body {
    garbled not_increasing.map
} -result {not_increasing.map line 3: load_pf goes back to 5 after 30 of line 2, the axis does not increase (load varies fastest, then VCCD, then VDDIO)}

test map-4.10 {VCCD blocks out of order} -body {
    garbled vccd_order.map
} -result {vccd_order.map line 4: vccd_droop_pct goes back to -10 after 10 of line 2, the axis does not increase (load varies fastest, then VCCD, then VDDIO)}

test map-4.11 {a line with a field too few} -body {
    garbled field_count.map
} -result {field_count.map line 6 has 3 fields, the header has 4}

test map-4.12 {an empty file} -body {
    garbled empty.map
} -result {map file empty.map is empty}

test map-4.13 {a header and no points} -body {
    garbled header_only.map
} -result {header_only.map line 1: a header and no points}

test map-4.14 {a missing file} -body {
    garbled nokit.map
} -result {map file nokit.map does not exist}

test map-4.15 {NaN and Inf are not numbers} -body {
    set text "vddio_droop_pct\tvccd_droop_pct\tload_pf\tout_pad_rise_delay_ns\n0\t0\t12\tNaN\n"
    list [catch {::gopad::map::parse $text nan.map} message] $message \
        [catch {::gopad::map::parse [string map {NaN Inf} $text] inf.map} message] $message
} -result {1 {nan.map line 2 column out_pad_rise_delay_ns: 'NaN' is not a plain decimal number} 1 {inf.map line 2 column out_pad_rise_delay_ns: 'Inf' is not a plain decimal number}}

puts "map: droop"

test map-5.1 {2.97 V on 3.3 V is 10% and 3.63 V is -10%} -body {
    list [near [::gopad::map::droop 3.3 2.97] 10.0] [near [::gopad::map::droop 3.3 3.63] -10.0]
} -result {1 1}

test map-5.2 {a nominal of zero fails} -body {
    ::gopad::map::droop 0 1.8
} -returnCodes error -result {nominal supply: '0' must be greater than zero}

test map-5.3 {a nominal that is not a number fails} -body {
    ::gopad::map::droop nokit 1.8
} -returnCodes error -result {nominal supply: 'nokit' is not a plain decimal number}

test map-5.4 {a supply that is not a number fails} -body {
    ::gopad::map::droop 1.8 low
} -returnCodes error -result {supply: 'low' is not a plain decimal number}

puts "map: strict numbers"

# Map text of grid.map with one field of its first point replaced
proc grid_with {column text} {
    set lines [split [::tcltest::viewFile [file join $::cases grid.map]] \n]
    set fields [split [lindex $lines 1] \t]
    lset fields $column $text
    lset lines 1 [join $fields \t]
    return "[join $lines \n]\n"
}

foreach {id text message} {
    6.1 0xc  {'0xc' is not a plain decimal number}
    6.2 { 12} {' 12' is not a plain decimal number}
    6.3 {12 } {'12 ' is not a plain decimal number}
    6.4 Inf  {'Inf' is not a plain decimal number}
} {
    test map-$id "a lookup of [list $text] fails" -body {
        ::gopad::map::lookup $grid 0 0 $text
    } -returnCodes error -match glob -result "map lookup in *: load_pf: $message"
}

test map-6.5 {a lookup of 010 reads ten, not octal eight} -body {
    expr {[::gopad::map::lookup $grid 0 0 010] eq [::gopad::map::lookup $grid 0 0 10]
          && [::gopad::map::lookup $grid 0 0 010] ne [::gopad::map::lookup $grid 0 0 8]}
} -result 1

test map-6.6 {a value of 1e400 in a map fails} -body {
    ::gopad::map::parse [grid_with 3 1e400] big.map
} -returnCodes error -result {big.map line 2 column out_pad_rise_delay_ns: '1e400' overflows to infinity}

test map-6.7 {a value of 1e-400 in a map fails} -body {
    ::gopad::map::parse [grid_with 3 1e-400] tiny.map
} -returnCodes error -result {tiny.map line 2 column out_pad_rise_delay_ns: '1e-400' underflows to zero}

test map-6.8 {a hexadecimal axis value in a map fails} -body {
    ::gopad::map::parse [grid_with 2 0x5] hex.map
} -returnCodes error -result {hex.map line 2 column load_pf: '0x5' is not a plain decimal number}

test map-6.9 {a map cut inside its last line fails} -body {
    set text [::tcltest::viewFile [file join $cases grid.map]]
    set file [file join [temporaryDirectory] cut_[pid].map]
    set f [open $file w]
    puts -nonewline $f [string range $text 0 end-2]
    close $f
    set result [catch {::gopad::map::read $file} message]
    file delete $file
    list $result [string match "*line 28: the last line has no newline, the map file was cut short" $message]
} -result {1 1}

puts "map: the slew term"

# Delay table whose corners all differ, and whose rows do not scale with the load
set slew_table {
    index_1 {0.1 0.3 0.7}
    index_2 {5 12 30}
    values {{5.0 6.0 8.5} {5.2 6.3 8.6} {5.9 6.6 9.4}}
}

# pin_transition.map gives buf_4's edge as 0.30 + 0.01b ns at VCCD droop b
set edges [::gopad::map::read [file join $cases pin_transition.map]]

test map-7.1 {at -10% VCCD droop the term is taken against the map's own edge there, 0.2 ns, not the nominal 0.3 ns} -body {
    set values [::gopad::map::lookup $edges 0 -10 12]
    # Table at 0.5 ns is halfway from 6.3 to 6.6, at 0.2 ns halfway from 6.0 to 6.3
    set term [::gopad::map::slew_term $values $slew_table out_pad rise 0.5 12]
    list [dict get $values out_pad_rise_pin_transition_ns] [near $term [expr {6.45 - 6.15}]] [near $term [expr {6.45 - 6.3}]]
} -result {0.2 1 0}

test map-7.2 {the map's own edge at -10% VCCD droop below the table's first point fails, naming it} -body {
    set values [::gopad::map::lookup $edges 0 -10 12]
    ::gopad::map::slew_term $values [dict replace $slew_table index_1 {0.25 0.3 0.7}] out_pad rise 0.5 12
} -returnCodes error -result {slew term of pin OUT, arc out_pad, edge rise: the map's own edge 0.2 ns is outside the Liberty table's index_1 (0.25 to 0.7 ns)}

test map-7.2b {the map's own edge within 1e-4 of the first index point reads that point; 2e-4 below it fails} -body {
    set values [::gopad::map::lookup $edges 0 -10 12]
    set inside [dict replace $slew_table index_1 [list [expr {0.2 * (1 + 0.9e-4)}] 0.3 0.7]]
    set outside [dict replace $slew_table index_1 [list [expr {0.2 * (1 + 2e-4)}] 0.3 0.7]]
    # At the first point the table reads 6.0 at 12 pF, and halfway from 6.3 to 6.6 at 0.5 ns
    list [near [::gopad::map::slew_term $values $inside out_pad rise 0.5 12] [expr {6.45 - 6.0}]] \
        [catch {::gopad::map::slew_term $values $outside out_pad rise 0.5 12} message] [string match "*the map's own edge 0.2 ns is outside*" $message]
} -result {1 1 1}

test map-7.3 {a transition of - gives exactly zero and looks nothing up} -body {
    # Neither the map's values nor the table are there to be read
    set term [::gopad::map::slew_term {} {} oe_pad_disable fall - 12]
    list $term [expr {$term == 0.0}] [string is double -strict $term]
} -result {0.0 1 1}

test map-7.4 {a transition past the last index point fails with the pin, arc, edge and value} -body {
    ::gopad::map::slew_term [::gopad::map::lookup $edges 0 0 12] $slew_table out_pad rise 0.71 12
} -returnCodes error -result {slew term of pin OUT, arc out_pad, edge rise: transition 0.71 ns is outside the Liberty table's index_1 (0.1 to 0.7 ns)}

test map-7.5 {a load past the last index point fails; the table is not extrapolated} -body {
    ::gopad::map::slew_term [::gopad::map::lookup $edges 0 0 30] $slew_table out_pad rise 0.5 30.5
} -returnCodes error -result {slew term of pin OUT, arc out_pad, edge rise: PAD load 30.5 pF is outside the Liberty table's index_2 (5 to 30 pF)}

test map-7.6 {off the grid in both axes, in the last interval of each, worked by hand} -body {
    # At 20 pF, 4/9 of the way from 12 to 30: 65.9/9 ns at 0.3 ns and 70.6/9 ns at 0.7 ns.
    # At 0.4 ns a quarter of the way between them, 67.075/9 ns; at the map's own
    # edge, 0.35 ns at 5% VCCD droop, an eighth, 66.4875/9 ns.
    set values [::gopad::map::lookup $edges 0 5 20]
    set term [::gopad::map::slew_term $values $slew_table out_pad rise 0.4 20]
    list [near [dict get $values out_pad_rise_pin_transition_ns] 0.35] [near $term [expr {0.5875 / 9}]]
} -result {1 1}

test map-7.7 {off the grid in the transition alone and in the load alone, in the first intervals} -body {
    # At 12 pF: 0.2 ns is halfway from 6.0 to 6.3, against 6.3 at the own 0.3 ns.
    # At 8.5 pF, halfway from 5 to 12: 0.7 ns gives 6.25, the own 0.3 ns 5.75.
    list [near [::gopad::map::slew_term [::gopad::map::lookup $edges 0 0 12] $slew_table out_pad rise 0.2 12] -0.15] \
        [near [::gopad::map::slew_term [::gopad::map::lookup $edges 0 0 8.5] $slew_table out_pad rise 0.7 8.5] 0.5]
} -result {1 1}

test map-7.8 {a map without the pin transition column of the edge fails} -body {
    ::gopad::map::slew_term [::gopad::map::lookup $grid 0 0 12] $slew_table out_pad rise 0.4 12
} -returnCodes error -result {slew term of pin OUT, arc out_pad, edge rise: the map has no column out_pad_rise_pin_transition_ns, the edge that the term is taken against}

test map-7.9 {input pins and edges: OUT for data, OE_N falling for an enable and rising for a disable} -body {
    lmap {arc edge} {out_pad rise out_pad fall oe_pad_enable rise oe_pad_enable fall oe_pad_disable rise oe_pad_disable fall} {
        ::gopad::map::input_edge $arc $edge
    }
} -result {{OUT rise} {OUT fall} {OE_N fall} {OE_N fall} {OE_N rise} {OE_N rise}}

test map-7.10 {an unknown arc or edge fails, even with a transition of -} -body {
    list [catch {::gopad::map::slew_term {} {} oe_pad rise - 12} m1] $m1 \
        [catch {::gopad::map::slew_term {} {} out_pad enable_rise - 12} m2] $m2
} -result {1 {map arc 'oe_pad' is not one of out_pad, oe_pad_enable, oe_pad_disable} 1 {map edge 'enable_rise' of out_pad is neither rise nor fall}}

puts "map: the Liberty table of each map arc and edge"

# The map sample and the Liberty sample of the same corner share their nominal point: the
# Liberty's first index_1 point is buf_4's own edge, and the map's point at zero droop is the
# same deck. So each map edge must equal its own table there and not the other edge's.
set sample_map [::gopad::map::read [file join $root map sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map]]
set sample_lib [::gopad::compare::read_liberty [file join $root liberty sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.lib]]

# Delay table of the Liberty sample by related pin, timing type and table name, in ns and pF
proc sample_table {related timing_type name} {
    set found {}
    foreach arc [::gopad::compare::arcs $::sample_lib] {
        if {[dict get $arc pin] eq "PAD" && [dict get $arc related_pin] eq $related && [dict get $arc timing_type] eq $timing_type} {
            lappend found [::gopad::compare::table $::sample_lib [dict get $arc tables $name] $name]
        }
    }
    if {[llength $found] != 1} {
        error "the Liberty sample has [llength $found] $related $timing_type arcs"
    }
    return [lindex $found 0]
}

# Largest relative difference of a map edge from a table's first row, over the table's loads
proc sample_gap {arc edge table} {
    set gap 0.0
    foreach load [dict get $table index_2] value [lindex [dict get $table values] 0] {
        set map [dict get [::gopad::map::lookup $::sample_map 0 0 $load] ${arc}_${edge}_delay_ns]
        set gap [expr {max($gap, abs($value - $map) / $map)}]
    }
    return $gap
}

test map-8.1 {each map arc and edge equals its own Liberty table at nominal supply, and the other edge's table misses by over 1%} -body {
    lmap {arc edge} {out_pad rise out_pad fall oe_pad_enable rise oe_pad_enable fall oe_pad_disable rise oe_pad_disable fall} {
        set spec [::gopad::map::liberty_table $arc $edge]
        set other [expr {$edge eq "rise" ? "fall" : "rise"}]
        set own [sample_table [dict get $spec related_pin] [dict get $spec timing_type] [dict get $spec table]]
        set swapped [sample_table [dict get $spec related_pin] [dict get $spec timing_type] cell_$other]
        list $arc $edge [dict get $spec table] [expr {[sample_gap $arc $edge $own] <= 1e-6}] [expr {[sample_gap $arc $edge $swapped] > 0.01}]
    }
} -result {{out_pad rise cell_rise 1 1} {out_pad fall cell_fall 1 1} {oe_pad_enable rise cell_rise 1 1} {oe_pad_enable fall cell_fall 1 1} {oe_pad_disable rise cell_rise 1 1} {oe_pad_disable fall cell_fall 1 1}}

test map-8.2 {a disable from PAD high is the map's fall edge, as the benches name it} -body {
    list [::gopad::bench::disable_edge high] [dict get [::gopad::map::liberty_table oe_pad_disable [::gopad::bench::disable_edge high]] table]
} -result {fall cell_fall}

cleanupTests
