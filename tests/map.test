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

cleanupTests
