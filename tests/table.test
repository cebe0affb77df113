# Index table tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gopad

proc near {a b} {
    expr {abs($a - $b) <= 1e-12 * max(abs($a), abs($b), 1.0)}
}

# Table of made-up values that no plane fits
#
#                index_2 = 1     4      10
#   index_1 = 0.1        2.0    3.5    9.0
#   index_1 = 0.5        2.6    5.0   11.0
#   index_1 = 1.5        4.0    8.5   20.0
#
# Its corners are 2.0, 9.0, 4.0 and 20.0. Within a row the slope changes from
# the first interval of index_2 to the second (row 0.1: 0.5 a unit, then 0.917),
# so a lookup in the wrong interval reads another value.
set index_1 {0.1 0.5 1.5}
set index_2 {1 4 10}
set values {{2.0 3.5 9.0} {2.6 5.0 11.0} {4.0 8.5 20.0}}
set grid [::gopad::table::make $index_1 $index_2 $values]

# A table of two index_2 points, three index_1 points
set uneven [::gopad::table::make {0 1 3} {10 20} {{1 5} {2 11} {7 4}}]

puts "table: the table under test"

test table-1.1 {the four corners all differ} -body {
    set corners [list [lindex $values 0 0] [lindex $values 0 2] [lindex $values 2 0] [lindex $values 2 2]]
    llength [lsort -unique -real $corners]
} -result 4

test table-1.2 {the table is no plane: the middle point is not the blend of the corners} -body {
    # The corners blended at index_1 0.5 (u = 0.4 / 1.4) and index_2 4 (t = 3 / 9):
    #   low side 2.0 + (1/3) * (9.0 - 2.0) = 4.3333, high side 4.0 + (1/3) * (20.0 - 4.0) = 9.3333
    #   4.3333 + (0.4 / 1.4) * 5.0 = 5.7619, while the table holds 5.0
    set u [expr {0.4 / 1.4}]
    set t [expr {3.0 / 9.0}]
    set blend [expr {(2.0 + $t * 7.0) + $u * ((4.0 + $t * 16.0) - (2.0 + $t * 7.0))}]
    list [format %.4f $blend] [::gopad::table::lookup $grid 0.5 4]
} -result {5.7619 5.0}

test table-1.3 {the first interval of index_2, carried on to index_2 10, misses the table} -body {
    # Row 0.1 from its first interval: 2.0 + (10 - 1) / 3 * (3.5 - 2.0) = 6.5, the table holds 9.0
    list [expr {2.0 + (10 - 1) / 3.0 * (3.5 - 2.0)}] [::gopad::table::lookup $grid 0.1 10]
} -result {6.5 9.0}

puts "table: 2-D lookups, each worked by hand"

test table-2.1 {off the grid in both axes, first intervals} -body {
    # index_1 0.3: u = (0.3 - 0.1) / 0.4 = 0.5; index_2 2.5: t = (2.5 - 1) / 3 = 0.5
    #   row 0.1: 2.0 + 0.5 * (3.5 - 2.0) = 2.75
    #   row 0.5: 2.6 + 0.5 * (5.0 - 2.6) = 3.8
    #   2.75 + 0.5 * (3.8 - 2.75) = 3.275
    near [::gopad::table::lookup $grid 0.3 2.5] 3.275
} -result 1

test table-2.2 {off the grid in both axes, last interval of each axis} -body {
    # index_1 1.0: u = (1.0 - 0.5) / 1.0 = 0.5; index_2 8.5: t = (8.5 - 4) / 6 = 0.75
    #   row 0.5: 5.0 + 0.75 * (11.0 - 5.0) = 9.5
    #   row 1.5: 8.5 + 0.75 * (20.0 - 8.5) = 17.125
    #   9.5 + 0.5 * (17.125 - 9.5) = 13.3125
    near [::gopad::table::lookup $grid 1.0 8.5] 13.3125
} -result 1

test table-2.3 {index_2's second interval with index_1's first} -body {
    # index_1 0.2: u = (0.2 - 0.1) / 0.4 = 0.25; index_2 7: t = (7 - 4) / 6 = 0.5
    #   row 0.1: 3.5 + 0.5 * (9.0 - 3.5) = 6.25
    #   row 0.5: 5.0 + 0.5 * (11.0 - 5.0) = 8.0
    #   6.25 + 0.25 * (8.0 - 6.25) = 6.6875
    near [::gopad::table::lookup $grid 0.2 7] 6.6875
} -result 1

test table-2.4 {index_1's last interval with index_2's first} -body {
    # index_1 0.75: u = (0.75 - 0.5) / 1.0 = 0.25; index_2 3: t = (3 - 1) / 3 = 2/3
    #   row 0.5: 2.6 + (2/3) * (5.0 - 2.6) = 4.2
    #   row 1.5: 4.0 + (2/3) * (8.5 - 4.0) = 7.0
    #   4.2 + 0.25 * (7.0 - 4.2) = 4.9
    near [::gopad::table::lookup $grid 0.75 3] 4.9
} -result 1

test table-2.5 {on an index_1 line, in index_2's second interval} -body {
    # index_2 5.5: t = (5.5 - 4) / 6 = 0.25; row 0.5: 5.0 + 0.25 * (11.0 - 5.0) = 6.5
    near [::gopad::table::lookup $grid 0.5 5.5] 6.5
} -result 1

test table-2.6 {on an index_2 line, in index_1's last interval} -body {
    # index_1 1.25: u = 0.75; column 4: 5.0 + 0.75 * (8.5 - 5.0) = 7.625
    near [::gopad::table::lookup $grid 1.25 4] 7.625
} -result 1

test table-2.7 {every corner and the middle point are read exactly} -body {
    lmap point {{0.1 1} {0.1 10} {1.5 1} {1.5 10} {0.5 4}} {
        ::gopad::table::lookup $grid {*}$point
    }
} -result {2.0 9.0 4.0 20.0 5.0}

test table-2.8 {a table of another shape, worked by hand} -body {
    # index_1 2.0 is half way from 1 to 3, index_2 12.5 a quarter from 10 to 20:
    #   row 1 gives 2 + 0.25 * (11 - 2) = 4.25, row 3 gives 7 + 0.25 * (4 - 7) = 6.25, half way 5.25
    near [::gopad::table::lookup $uneven 2.0 12.5] 5.25
} -result 1

test table-2.9 {a table of another shape, the axes are not swapped} -body {
    # index_1 0.5, index_2 20: half way between row 0's 5 and row 1's 11
    near [::gopad::table::lookup $uneven 0.5 20] 8.0
} -result 1

test table-2.10 {a bound within 1e-9 is inside} -body {
    ::gopad::table::lookup $grid [expr {1.5 * (1 + 1e-12)}] 10
} -result 20.0

test table-2.11 {a droop of -10.000000000000004 is at the edge of -10 to 10} -body {
    set droop [::gopad::table::make {-10 0 10} {1 2} {{1 2} {3 4} {5 6}}]
    ::gopad::table::lookup $droop -10.000000000000004 1
} -result 1.0

test table-2.12 {a field of 010 is read as ten, in the table and in the lookup} -body {
    # index_1 {1 010} and index_2 {1 2}; at index_1 5.5 (half way) and index_2 1: (1 + 010) / 2 = 5.5
    set leading [::gopad::table::make {1 010} {1 2} {{1 2} {010 20}}]
    list [::gopad::table::lookup $leading 5.5 1] [::gopad::table::lookup $leading 010 1]
} -result {5.5 10.0}

puts "table: outside the table"

test table-3.1 {just past the top of index_1} -body {
    ::gopad::table::lookup $grid 1.5000015 5
} -returnCodes error -result {index_1 value 1.5000015 is outside the table's range 0.1 to 1.5 (asked for index_1=1.5000015 index_2=5)}

test table-3.2 {just below the bottom of index_2} -body {
    ::gopad::table::lookup $grid 0.5 0.999
} -returnCodes error -result {index_2 value 0.999 is outside the table's range 1.0 to 10.0 (asked for index_1=0.5 index_2=0.999)}

test table-3.3 {just below the bottom of index_1} -body {
    ::gopad::table::lookup $grid 0.0999 5
} -returnCodes error -match glob -result {index_1 value 0.0999 is outside*}

test table-3.4 {just past the 1e-9 tolerance} -body {
    ::gopad::table::lookup $grid [expr {1.5 + 3e-9}] 5
} -returnCodes error -match glob -result {index_1 value 1.500000003 is outside*}

test table-3.5 {just within the 1e-9 tolerance} -body {
    # On the top row, index_2 5 is a sixth of the way from 4 to 10: 8.5 + (1/6) * 11.5 = 10.41667
    near [::gopad::table::lookup $grid [expr {1.5 + 1.4e-9}] 5] [expr {8.5 + 11.5 / 6.0}]
} -result 1

test table-3.6 {extrapolation past both axes, only when asked} -body {
    # index_1 2.0: u = (2.0 - 0.5) / 1.0 = 1.5; index_2 12: t = (12 - 4) / 6 = 4/3
    #   row 0.5: 5.0 + (4/3) * 6.0 = 13.0
    #   row 1.5: 8.5 + (4/3) * 11.5 = 23.8333
    #   13.0 + 1.5 * (23.8333 - 13.0) = 29.25
    near [::gopad::table::lookup $grid 2.0 12 -extrapolate] 29.25
} -result 1

test table-3.7 {extrapolation below both axes} -body {
    # index_1 0: u = (0 - 0.1) / 0.4 = -0.25; index_2 0: t = (0 - 1) / 3 = -1/3
    #   row 0.1: 2.0 - (1/3) * 1.5 = 1.5
    #   row 0.5: 2.6 - (1/3) * 2.4 = 1.8
    #   1.5 - 0.25 * (1.8 - 1.5) = 1.425
    near [::gopad::table::lookup $grid 0.0 0.0 -extrapolate] 1.425
} -result 1

test table-3.8 {a point that is not a number} -body {
    ::gopad::table::lookup $grid abc 5
} -returnCodes error -result {index_1 value (asked for index_1=abc index_2=5): 'abc' is not a plain decimal number}

test table-3.9 {a point of NaN, Inf or hexadecimal} -body {
    lmap x {NaN Inf 0x1} {
        catch {::gopad::table::lookup $grid 0.5 $x} message
        set message
    }
} -result {{index_2 value (asked for index_1=0.5 index_2=NaN): 'NaN' is not a plain decimal number} {index_2 value (asked for index_1=0.5 index_2=Inf): 'Inf' is not a plain decimal number} {index_2 value (asked for index_1=0.5 index_2=0x1): '0x1' is not a plain decimal number}}

test table-3.10 {wrong number of coordinates} -body {
    ::gopad::table::lookup $grid 0.5
} -returnCodes error -match glob -result {a 2-D table needs 2 values*}

puts "table: 1-D lookups"

# 10 at 1, 30 at 2, 20 at 4: the slope turns from +20 to -5 a unit
set line [::gopad::table::make {1 2 4} {10 30 20}]

test table-4.1 {1-D off the grid in the first and the last interval} -body {
    # 1.5: 10 + 0.5 * (30 - 10) = 20; 3.0: 30 + 0.5 * (20 - 30) = 25
    list [near [::gopad::table::lookup $line 1.5] 20.0] [near [::gopad::table::lookup $line 3.0] 25.0]
} -result {1 1}

test table-4.2 {1-D at both edges} -body {
    list [::gopad::table::lookup $line 1] [::gopad::table::lookup $line 4]
} -result {10.0 20.0}

test table-4.3 {1-D just outside} -body {
    ::gopad::table::lookup $line 4.0001
} -returnCodes error -result {index_1 value 4.0001 is outside the table's range 1.0 to 4.0 (asked for index_1=4.0001)}

puts "table: garbled tables"

test table-5.1 {index that does not increase} -body {
    ::gopad::table::make {0.1 0.5 0.4} {1 4 10} $values
} -returnCodes error -match glob -result {index_1 does not increase: 0.5 is followed by 0.4*}

test table-5.2 {repeated index_2 point} -body {
    ::gopad::table::make $index_1 {1 4 4} $values
} -returnCodes error -match glob -result {index_2 does not increase: 4 is followed by 4*}

test table-5.3 {a row with a value missing} -body {
    ::gopad::table::make $index_1 $index_2 [lreplace $values 1 1 [lrange [lindex $values 1] 0 1]]
} -returnCodes error -result {table row 1 has 2 values for 3 index_2 points}

test table-5.4 {a row missing} -body {
    ::gopad::table::make $index_1 $index_2 [lrange $values 0 1]
} -returnCodes error -result {table has 2 rows of values for 3 index_1 points}

test table-5.5 {a value that is not a number} -body {
    ::gopad::table::make $index_1 $index_2 [lreplace $values 2 2 {1 x 3}]
} -returnCodes error -result {table row 2 column 1: 'x' is not a plain decimal number}

test table-5.6 {1-D with too many values} -body {
    ::gopad::table::make {1 2} {1 2 3}
} -returnCodes error -result {table has 3 values for 2 index_1 points}

test table-5.7 {garbled table refused at lookup} -body {
    ::gopad::table::lookup {index_1 {1 0} values {1 2}} 0.5
} -returnCodes error -match glob -result {index_1 does not increase*}

test table-5.8 {empty index} -body {
    ::gopad::table::make {} {}
} -returnCodes error -result {index_1 is empty}

test table-5.9 {NaN, Inf, an overflow and hexadecimal in an index or a value} -body {
    list [catch {::gopad::table::make {0.1 NaN 1.5} $index_2 $values} a] $a \
        [catch {::gopad::table::make $index_1 {1 4 Inf} $values} b] $b \
        [catch {::gopad::table::make $index_1 $index_2 [lreplace $values 0 0 {2.0 1e400 9.0}]} c] $c \
        [catch {::gopad::table::make {1 2} {0x10 3}} d] $d
} -result {1 {index_1 point 1: 'NaN' is not a plain decimal number} 1 {index_2 point 2: 'Inf' is not a plain decimal number} 1 {table row 0 column 1: '1e400' overflows to infinity} 1 {table value 0: '0x10' is not a plain decimal number}}

test table-5.10 {a blank around an index point} -body {
    ::gopad::table::make [list 0.1 " 0.5" 1.5] $index_2 $values
} -returnCodes error -result {index_1 point 1: ' 0.5' is not a plain decimal number}

cleanupTests
