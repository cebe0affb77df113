# Index tables and their interpolation
namespace eval ::gopad::table {
    # Relative tolerance on axis bounds, as a fraction of the axis magnitude
    variable tolerance 1e-9
    # Tables already checked, by their text: the checked table
    variable checked [dict create]
}

# Build and check a table
#   make INDEX_1 VALUES            1-D, VALUES a flat list
#   make INDEX_1 INDEX_2 VALUES    2-D, VALUES a list of rows, one per index_1 point
proc ::gopad::table::make {args} {
    switch -- [llength $args] {
        2 {
            lassign $args index_1 values
            set table [dict create index_1 $index_1 values $values]
        }
        3 {
            lassign $args index_1 index_2 values
            set table [dict create index_1 $index_1 index_2 $index_2 values $values]
        }
        default {
            error "wrong # args: should be \"make index_1 ?index_2? values\""
        }
    }
    check $table
    return $table
}

# Check that an axis is made of numbers that strictly increase; returns them read
proc ::gopad::table::check_axis {name axis} {
    if {[llength $axis] == 0} {
        error "$name is empty"
    }
    set read {}
    set k -1
    foreach x $axis {
        set x [::gopad::read::number $x "$name point [incr k]"]
        if {[llength $read] && $x <= [lindex $read end]} {
            error "$name does not increase: [lindex $axis $k-1] is followed by [lindex $axis $k] (index $axis)"
        }
        lappend read $x
    }
    return $read
}

# Check a table: axes increasing, one number a point
#
# Returns the table with every number read by the strict reader, so that a
# lookup never reads a field such as 010 the way expr would.
proc ::gopad::table::check {table} {
    foreach key {index_1 values} {
        if {![dict exists $table $key]} {
            error "table has no $key"
        }
    }
    set values [dict get $table values]
    set index_1 [check_axis index_1 [dict get $table index_1]]
    set rows [llength $index_1]
    if {![dict exists $table index_2]} {
        if {[llength $values] != $rows} {
            error "table has [llength $values] values for $rows index_1 points"
        }
        set k -1
        set read [lmap v $values {::gopad::read::number $v "table value [incr k]"}]
        return [dict replace $table index_1 $index_1 values $read]
    }
    set index_2 [check_axis index_2 [dict get $table index_2]]
    set columns [llength $index_2]
    if {[llength $values] != $rows} {
        error "table has [llength $values] rows of values for $rows index_1 points"
    }
    set read {}
    set r 0
    foreach row $values {
        if {[llength $row] != $columns} {
            error "table row $r has [llength $row] values for $columns index_2 points"
        }
        set c -1
        lappend read [lmap v $row {
            ::gopad::read::number $v "table row $r column [incr c]"
        }]
        incr r
    }
    return [dict replace $table index_1 $index_1 index_2 $index_2 values $read]
}

# Interval of an axis that holds x: {i fraction}, fraction 0 at axis(i), 1 at axis(i+1)
proc ::gopad::table::locate {name axis x extrapolate asked} {
    variable tolerance
    set x [::gopad::read::number $x "$name value ($asked)"]
    set n [llength $axis]
    set low [lindex $axis 0]
    set high [lindex $axis end]
    set slack [expr {$tolerance * max(abs($low), abs($high))}]

    # Snap a value within the tolerance onto the bound
    if {abs($x - $low) <= $slack} {
        set x $low
    } elseif {abs($x - $high) <= $slack} {
        set x $high
    }
    if {$n == 1} {
        if {$x != $low && !$extrapolate} {
            error "$name value $x is outside the table's single point $low ($asked)"
        }
        return [list 0 0.0]
    }
    if {($x < $low || $x > $high) && !$extrapolate} {
        error "$name value $x is outside the table's range $low to $high ($asked)"
    }

    # Find the interval; values past either end use the end interval
    set i 0
    while {$i < $n - 2 && $x > [lindex $axis $i+1]} {
        incr i
    }
    set x0 [lindex $axis $i]
    set x1 [lindex $axis $i+1]
    return [list $i [expr {($x - $x0) / double($x1 - $x0)}]]
}

# Look a table up at one point
#   lookup TABLE X ?Y? ?-extrapolate?
# A point outside the table is an error unless -extrapolate is given.
proc ::gopad::table::lookup {table args} {
    set extrapolate 0
    set point {}
    foreach arg $args {
        if {$arg eq "-extrapolate"} {
            set extrapolate 1
        } else {
            lappend point $arg
        }
    }
    # Check each table once, as the checks look one table up many times
    variable checked
    if {![dict exists $checked $table]} {
        if {[dict size $checked] >= 1000} {
            set checked [dict create]
        }
        dict set checked $table [check $table]
    }
    set table [dict get $checked $table]
    set two [dict exists $table index_2]
    if {[llength $point] != ($two ? 2 : 1)} {
        error "a [expr {$two ? 2 : 1}]-D table needs [expr {$two ? 2 : 1}] values to look up, got '$point'"
    }
    set asked "asked for index_1=[lindex $point 0]"
    if {$two} {
        append asked " index_2=[lindex $point 1]"
    }
    set values [dict get $table values]
    lassign [locate index_1 [dict get $table index_1] [lindex $point 0] $extrapolate $asked] i u

    # 1-D table
    if {!$two} {
        if {[llength $values] == 1} {
            return [expr {double([lindex $values 0])}]
        }
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        return [expr {$v0 + $u * ($v1 - $v0)}]
    }
    lassign [locate index_2 [dict get $table index_2] [lindex $point 1] $extrapolate $asked] j t
    set rows [expr {[llength $values] == 1 ? [list $i] : [list $i [expr {$i + 1}]]}]
    set columns [expr {[llength [lindex $values 0]] == 1 ? [list $j] : [list $j [expr {$j + 1}]]}]

    # Bilinear between the four corners of the cell
    set v00 [lindex $values [lindex $rows 0] [lindex $columns 0]]
    set v01 [lindex $values [lindex $rows 0] [lindex $columns end]]
    set v10 [lindex $values [lindex $rows end] [lindex $columns 0]]
    set v11 [lindex $values [lindex $rows end] [lindex $columns end]]
    set low [expr {$v00 + $t * ($v01 - $v00)}]
    set high [expr {$v10 + $t * ($v11 - $v10)}]
    return [expr {$low + $u * ($high - $low)}]
}
