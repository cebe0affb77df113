# Index table tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gopad

proc near {a b} {
    expr {abs($a - $b) <= 1e-12 * max(abs($a), abs($b), 1.0)}
}

# A bilinear function, so that interpolation between grid points is exact
proc f {x y} {
    expr {1.0 + 2.0 * $x + 3.0 * $y + 0.7 * $x * $y}
}

# Table of f; its four corners are 1.6, 4.77, 7.43 and 43.5, all different
set index_1 {0.1 0.5 1.5}
set index_2 {1 4 10}
set values [lmap x $index_1 {lmap y $index_2 {f $x $y}}]
set grid [::gopad::table::make $index_1 $index_2 $values]

# Table of made-up values that no plane fits
set uneven [::gopad::table::make {0 1 3} {10 20} {{1 5} {2 11} {7 4}}]

puts "table: 2-D lookups"

test table-1.1 {corners all differ} -body {
    lsort -unique -real [list [f 0.1 1] [f 0.1 10] [f 1.5 1] [f 1.5 10]]
} -result [lsort -real [list [f 0.1 1] [f 0.1 10] [f 1.5 1] [f 1.5 10]]]

test table-1.2 {off the grid in both axes} -body {
    near [::gopad::table::lookup $grid 0.3 2.5] [f 0.3 2.5]
} -result 1

test table-1.3 {last interval of both axes} -body {
    near [::gopad::table::lookup $grid 1.2 7.0] [f 1.2 7.0]
} -result 1

test table-1.4 {exact edges are inside} -body {
    list [near [::gopad::table::lookup $grid 0.1 1] [f 0.1 1]] \
        [near [::gopad::table::lookup $grid 1.5 10] [f 1.5 10]]
} -result {1 1}

test table-1.5 {on a grid line of one axis only} -body {
    near [::gopad::table::lookup $grid 0.5 6.0] [f 0.5 6.0]
} -result 1

test table-1.6 {uneven table, worked by hand} -body {
    # index_1 2.0 is half way from 1 to 3, index_2 12.5 a quarter from 10 to 20:
    # row 1 gives 2 + 0.25 * 9 = 4.25, row 3 gives 7 - 0.25 * 3 = 6.25, halfway 5.25
    near [::gopad::table::lookup $uneven 2.0 12.5] 5.25
} -result 1

test table-1.7 {uneven table, the axes are not swapped} -body {
    # index_1 0.5, index_2 20: halfway between 5 and 11
    near [::gopad::table::lookup $uneven 0.5 20] 8.0
} -result 1

test table-1.8 {a bound within 1e-9 is inside} -body {
    near [::gopad::table::lookup $grid [expr {1.5 * (1 + 1e-12)}] 10] [f 1.5 10]
} -result 1

test table-1.9 {a droop of -10.000000000000004 is at the edge of -10 to 10} -body {
    set droop [::gopad::table::make {-10 0 10} {1 2} {{1 2} {3 4} {5 6}}]
    ::gopad::table::lookup $droop -10.000000000000004 1
} -result 1.0

puts "table: outside the table"

test table-2.1 {just past the top of index_1} -body {
    ::gopad::table::lookup $grid 1.5000015 5
} -returnCodes error -result {index_1 value 1.5000015 is outside the table's range 0.1 to 1.5 (asked for index_1=1.5000015 index_2=5)}

test table-2.2 {just below the bottom of index_2} -body {
    ::gopad::table::lookup $grid 0.5 0.999
} -returnCodes error -result {index_2 value 0.999 is outside the table's range 1 to 10 (asked for index_1=0.5 index_2=0.999)}

test table-2.3 {just below the bottom of index_1} -body {
    ::gopad::table::lookup $grid 0.0999 5
} -returnCodes error -match glob -result {index_1 value 0.0999 is outside*}

test table-2.8 {just past the 1e-9 tolerance} -body {
    ::gopad::table::lookup $grid [expr {1.5 + 3e-9}] 5
} -returnCodes error -match glob -result {index_1 value 1.500000003 is outside*}

test table-2.9 {just within the 1e-9 tolerance} -body {
    near [::gopad::table::lookup $grid [expr {1.5 + 1.4e-9}] 5] [f 1.5 5]
} -result 1

test table-2.4 {extrapolation only when asked} -body {
    near [::gopad::table::lookup $grid 2.0 12 -extrapolate] [f 2.0 12]
} -result 1

test table-2.5 {extrapolation below both axes} -body {
    near [::gopad::table::lookup $grid 0.0 0.0 -extrapolate] [f 0.0 0.0]
} -result 1

test table-2.6 {a non-number point} -body {
    ::gopad::table::lookup $grid abc 5
} -returnCodes error -match glob -result {index_1 value 'abc' is not a number*}

test table-2.7 {wrong number of coordinates} -body {
    ::gopad::table::lookup $grid 0.5
} -returnCodes error -match glob -result {a 2-D table needs 2 values*}

puts "table: 1-D lookups"

set line [::gopad::table::make {1 2 4} {10 30 20}]

test table-3.1 {1-D off the grid and in the last interval} -body {
    list [near [::gopad::table::lookup $line 1.5] 20.0] [near [::gopad::table::lookup $line 3.0] 25.0]
} -result {1 1}

test table-3.2 {1-D at both edges} -body {
    list [::gopad::table::lookup $line 1] [::gopad::table::lookup $line 4]
} -result {10.0 20.0}

test table-3.3 {1-D just outside} -body {
    ::gopad::table::lookup $line 4.0001
} -returnCodes error -result {index_1 value 4.0001 is outside the table's range 1 to 4 (asked for index_1=4.0001)}

puts "table: garbled tables"

test table-4.1 {index that does not increase} -body {
    ::gopad::table::make {0.1 0.5 0.4} {1 4 10} $values
} -returnCodes error -match glob -result {index_1 does not increase: 0.5 is followed by 0.4*}

test table-4.2 {repeated index_2 point} -body {
    ::gopad::table::make $index_1 {1 4 4} $values
} -returnCodes error -match glob -result {index_2 does not increase: 4 is followed by 4*}

test table-4.3 {a row with a value missing} -body {
    ::gopad::table::make $index_1 $index_2 [lreplace $values 1 1 [lrange [lindex $values 1] 0 1]]
} -returnCodes error -result {table row 1 has 2 values for 3 index_2 points}

test table-4.4 {a row missing} -body {
    ::gopad::table::make $index_1 $index_2 [lrange $values 0 1]
} -returnCodes error -result {table has 2 rows of values for 3 index_1 points}

test table-4.5 {a value that is not a number} -body {
    ::gopad::table::make $index_1 $index_2 [lreplace $values 2 2 {1 x 3}]
} -returnCodes error -result {table value 'x' in row 2 is not a number}

test table-4.6 {1-D with too many values} -body {
    ::gopad::table::make {1 2} {1 2 3}
} -returnCodes error -result {table has 3 values for 2 index_1 points}

test table-4.7 {garbled table refused at lookup} -body {
    ::gopad::table::lookup {index_1 {1 0} values {1 2}} 0.5
} -returnCodes error -match glob -result {index_1 does not increase*}

test table-4.8 {empty index} -body {
    ::gopad::table::make {} {}
} -returnCodes error -result {index_1 is empty}

cleanupTests
