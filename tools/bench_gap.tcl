# Gap between the delay bench and the edge bench
namespace eval ::gopad {}
namespace eval ::gopad::bench_gap {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable arcs {out_pad oe_pad_enable oe_pad_disable}
    variable delay_columns {arc edge drive slew_ns load_pf delay_ns transition_ns run}
    variable direct_columns {arc edge drive_pf slew_ns load_pf delay_ns transition_ns point run}
    variable columns {corner arc edge quantity drive_pf load_pf delay_bench_ns edge_bench_ns gap_ps gap_pct delay_run edge_run}
}
if {![info exists ::gopad::root]} {
    set ::gopad::root $::gopad::bench_gap::project
}

source [file join $::gopad::bench_gap::project lib check common.tcl]
source [file join $::gopad::bench_gap::project corners.tcl]

# Gap of every arc, edge and quantity of one corner: the delay bench less the edge bench at the
# edge bench's grid point, in ps and in % of the edge bench
#   drives: the grid's drive capacitors, whose position is the delay table's drive index
proc ::gopad::bench_gap::compare {corner delay direct drives} {
    variable arcs
    set out {}
    set grid [lmap row $direct {expr {[dict get $row point] eq "grid" ? $row : [continue]}}]
    foreach arc $arcs {
        foreach edge {rise fall} {
            set ours [lmap row $grid {expr {[dict get $row arc] eq $arc && [dict get $row edge] eq $edge ? $row : [continue]}}]
            if {[llength $ours] != 1} {
                error "$corner: the edge bench gives [llength $ours] grid row(s) of $arc $edge, not one"
            }
            set ours [lindex $ours 0]
            set index -1
            set i 0
            foreach drive $drives {
                if {$drive == [dict get $ours drive_pf]} {
                    set index $i
                }
                incr i
            }
            if {$index < 0} {
                error "$corner: the edge bench's drive of [dict get $ours drive_pf] pF is none of the grid's ([join $drives {, }])"
            }
            set theirs [lmap row $delay {
                expr {[dict get $row arc] eq $arc && [dict get $row edge] eq $edge && [dict get $row drive] == $index
                    && [dict get $row load_pf] == [dict get $ours load_pf] ? $row : [continue]}
            }]
            if {[llength $theirs] != 1} {
                error "$corner: the delay bench gives [llength $theirs] row(s) of $arc $edge at drive $index and\
                    [dict get $ours load_pf] pF, not one"
            }
            set theirs [lindex $theirs 0]
            set quantities {slew_ns delay_ns transition_ns}
            if {$arc eq "oe_pad_disable"} {
                set quantities {slew_ns delay_ns}
            }
            foreach quantity $quantities {
                set reference [dict get $ours $quantity]
                set gap [expr {[dict get $theirs $quantity] - $reference}]
                if {$reference <= 0} {
                    error "$corner: the edge bench's $arc $edge $quantity is $reference, not a positive time"
                }
                lappend out [list $corner $arc $edge [string map {_ns ""} $quantity] [format %g [dict get $ours drive_pf]] \
                    [format %g [dict get $ours load_pf]] [format %g [dict get $theirs $quantity]] [format %g $reference] \
                    [hundredths [expr {1000.0 * $gap}]] [hundredths [expr {100.0 * $gap / $reference}]] \
                    [dict get $theirs run] [dict get $ours run]]
            }
        }
    }
    return $out
}

# A value to two decimals, with no negative zero
proc ::gopad::bench_gap::hundredths {value} {
    return [format %.2f [expr {round(100.0 * $value) / 100.0}]]
}

# Position of the gap largest in size
proc ::gopad::bench_gap::largest {rows} {
    return [::gopad::check::greatest [lmap row $rows {expr {abs([lindex $row 9])}}]]
}

# Command line
proc ::gopad::bench_gap::main {argv} {
    variable delay_columns
    variable direct_columns
    variable columns
    set opts [::gopad::check::options $argv {grid results out}]
    ::gopad::check::require $opts {grid results out}
    set name [dict get $opts grid]
    if {![dict exists $::gopad::grids $name]} {
        error "unknown grid '$name'"
    }
    set grid [dict get $::gopad::grids $name]
    set rows {}
    foreach corner [dict get $grid corners] {
        set folder [file join [dict get $opts results] $corner]
        set delay [::gopad::check::read_tsv [file join $folder delay.tsv] $delay_columns \
            -numbers {drive slew_ns load_pf delay_ns transition_ns}]
        set direct [::gopad::check::read_tsv [file join $folder direct.tsv] $direct_columns \
            -numbers {drive_pf slew_ns load_pf delay_ns transition_ns}]
        lappend rows {*}[compare $corner $delay $direct [dict get $grid drive_pf]]
    }
    set text [join $columns \t]\n
    foreach row $rows {
        append text [join $row \t]\n
        puts [format "bench gap: %s %s %s %s: delay bench %s ns, edge bench %s ns, %+.2f ps (%+.2f%%)" \
            {*}[lrange $row 0 3] {*}[lrange $row 6 9]]
    }
    set row [lindex $rows [largest $rows]]
    puts [format "bench gap: largest at %s %s %s %s, %+.2f%%" {*}[lrange $row 0 3] [lindex $row 9]]
    ::gopad::check::write_file [dict get $opts out] $text
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::gopad::check::command ::gopad::bench_gap::main $::argv]
}
