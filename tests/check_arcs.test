# Arcs check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gopad
source [file join $root corners.tcl]
source [file join $root pads gpiov2.tcl]
source [file join $root lib check arcs.tcl]
set cases [file join $root tests cases arcs]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_arcs_[pid]]
file mkdir $scratch
set limits {arc_error_pct 5 arc_error_ps 2}
set c25 tt_025C_1v80_3v30
set c150 tt_150C_1v80_3v30

# Liberty of the made-up results at a corner, in a folder of its own
#   Every file gets a new name, because the Liberty reader caches by path, size and second.
set made 0
proc made_liberty {cornername {edit {}}} {
    incr ::made
    set folder [file join $::scratch lib_$::made]
    file mkdir $folder
    set file [file join $folder sky130_fd_io__top_gpiov2__$cornername.lib]
    set corner [dict get $::gopad::corners $cornername]
    dict set corner name $cornername
    ::gopad::liberty::write [::gopad::pads::load gpiov2] $corner \
        [file join $::root tests cases liberty tt_025C_1v80_3v30] $file
    if {$edit ne ""} {
        set f [open $file r]
        set text [read $f]
        close $f
        set f [open $file w]
        puts -nonewline $f [string map $edit $text]
        close $f
    }
    return $file
}
set lib25 [made_liberty $c25]
set lib150 [made_liberty $c150]
set library [::gopad::check::read_liberty $lib25]

# Direct rows that read every table of a library exactly, as dicts in direct.tsv's columns
#   The grid point is the middle slew and load; the point between is the middle of the last
#   interval of both axes, whose value is the mean of the interval's four corners.
proc exact_rows {library} {
    set names {combinational out_pad three_state_enable oe_pad_enable three_state_disable oe_pad_disable}
    set rows {}
    foreach arc [::gopad::compare::arcs $library] {
        set tables [dict get $arc tables]
        foreach edge {rise fall} {
            set cell [dict get $tables cell_$edge]
            set slew [dict get $tables ${edge}_transition]
            set x [dict get $cell index_1]
            set y [dict get $cell index_2]
            foreach point {grid between} {
                set values {}
                foreach table [list $cell $slew] {
                    if {[dict exists $table scalar]} {
                        lappend values [dict get $table value]
                        continue
                    }
                    set v [dict get $table values]
                    if {$point eq "grid"} {
                        lappend values [lindex $v 1 1]
                    } else {
                        lappend values [expr {([lindex $v end-1 end-1] + [lindex $v end-1 end] \
                            + [lindex $v end end-1] + [lindex $v end end]) / 4.0}]
                    }
                }
                if {$point eq "grid"} {
                    set s [lindex $x 1]
                    set l [lindex $y 1]
                } else {
                    set s [expr {([lindex $x end-1] + [lindex $x end]) / 2.0}]
                    set l [expr {([lindex $y end-1] + [lindex $y end]) / 2.0}]
                }
                lappend rows [dict create arc [dict get $names [dict get $arc timing_type]] \
                    related_pin [dict get $arc related_pin] timing_type [dict get $arc timing_type] \
                    timing_sense positive_unate edge $edge drive_pf 0.24 slew_ns $s load_pf $l \
                    delay_ns [lindex $values 0] transition_ns [lindex $values 1] point $point run made_up]
            }
        }
    }
    return $rows
}

# Rows less those of one arc, edge and point ("*" for either point)
proc without {rows type edge point} {
    lmap row $rows {
        expr {[dict get $row timing_type] eq $type && [dict get $row edge] eq $edge
            && ($point eq "*" || [dict get $row point] eq $point) ? [continue] : $row}
    }
}

# Rows with one value of one arc, edge and point replaced
proc with {rows type edge point column value} {
    lmap row $rows {
        if {[dict get $row timing_type] eq $type && [dict get $row edge] eq $edge && [dict get $row point] eq $point} {
            dict set row $column $value
        }
        set row
    }
}

# Write rows as a direct table
set columns {arc related_pin timing_type timing_sense edge drive_pf slew_ns load_pf delay_ns transition_ns point run}
proc write_direct {file rows} {
    file mkdir [file dirname $file]
    set f [open $file w]
    puts $f [join $::columns \t]
    foreach row $rows {
        puts $f [join [lmap column $::columns {dict get $row $column}] \t]
    }
    close $f
    return $file
}

# Direct rows as the check reads them back from a table
proc read_back {rows} {
    incr ::made
    ::gopad::check::arcs::direct_rows [write_direct [file join $::scratch direct_$::made.tsv] $rows]
}

# Results folder with a direct table at each corner
proc results {rows25 rows150} {
    incr ::made
    set folder [file join $::scratch results_$::made]
    write_direct [file join $folder $::c25 direct.tsv] $rows25
    write_direct [file join $folder $::c150 direct.tsv] $rows150
    return $folder
}

# Liberty folder holding both corners
proc both_corners {} {
    incr ::made
    set folder [file join $::scratch both_$::made]
    file mkdir $folder
    file copy $::lib25 $::lib150 $folder
    return $folder
}

# Liberty folder holding the given files
proc made_folder {args} {
    incr ::made
    set folder [file join $::scratch folder_$::made]
    file mkdir $folder
    file copy {*}$args $folder
    return $folder
}

# Run the command line; returns the exit status and the report's last lines
proc run_main {args} {
    set out [file join $::scratch out_[incr ::made].md]
    set status [::gopad::check::command ::gopad::check::arcs::main [concat $args [list --out $out]]]
    set text {}
    if {[file exists $out]} {
        set f [open $out r]
        set text [read $f]
        close $f
    }
    return [list $status $text]
}

set exact [exact_rows $library]
set exact150 [exact_rows [::gopad::check::read_liberty $lib150]]
set disable {{OE_N PAD three_state_disable} {rise fall}}

puts "check_arcs: reading signoff's notes and items"

test check_arcs-1.1 {a note names a timing type not simulated} -body {
    ::gopad::check::arcs::noted [file join $cases report_disable.json]
} -result {arcs {} types three_state_disable pins {} more 0 judged {} failed {} elsewhere {}}

test check_arcs-1.1b {a note names arcs by their edges} -body {
    dict get [::gopad::check::arcs::noted [file join $cases report_edges.json]] arcs
} -result {{OE_N rise PAD}}

test check_arcs-1.1c {a note names pin capacitances and hides more} -body {
    ::gopad::check::arcs::noted [file join $cases report_caps.json]
} -result {arcs {} types {} pins {ANALOG_EN {DM[2]}} more 1 judged {} failed {} elsewhere {}}

test check_arcs-1.1d {an arcs check that ended in an error fails} -body {
    ::gopad::check::arcs::noted [file join $cases report_error.json]
} -returnCodes error -match glob -result {*did not run to its end*}

test check_arcs-1.2 {no such note names nothing} -body {
    ::gopad::check::arcs::noted [file join $cases report_none.json]
} -result {arcs {} types {} pins {} more 0 judged {} failed {} elsewhere {}}

test check_arcs-1.3 {a note that hides arcs behind "more" fails} -body {
    ::gopad::check::arcs::noted [file join $cases report_more.json]
} -returnCodes error -match glob -result {*hides arcs behind 'more'*}

test check_arcs-1.4 {a note that cannot be read fails} -body {
    ::gopad::check::arcs::noted [file join $cases report_unread.json]
} -returnCodes error -match glob -result {*cannot read what this note names*}

test check_arcs-1.5 {a report with no arcs check fails} -body {
    ::gopad::check::arcs::noted [file join $cases report_no_arcs.json]
} -returnCodes error -match glob -result {*has no arcs check*}

test check_arcs-1.6 {a report that is not JSON fails} -body {
    ::gopad::check::arcs::noted [file join $cases report_garbled.json]
} -returnCodes error -match glob -result {*cannot be read as JSON*}

test check_arcs-1.6b {a report that repeats an item fails} -body {
    ::gopad::check::arcs::noted [file join $cases report_repeat.json]
} -returnCodes error -match glob -result {*item 2 of the arcs check repeats item 1 (cell_a/corner_b/delay/OUT-PAD@!OE_N/fall)}

test check_arcs-1.7 {a missing report fails} -body {
    ::gopad::check::arcs::noted [file join $cases none.json]
} -returnCodes error -match glob -result {*does not exist; run signoff first}

test check_arcs-1.8 {items are read with their corner and point} -body {
    dict get [::gopad::check::arcs::noted [file join $cases report_items.json]] judged
} -result {{corner_b delay OUT-PAD@!OE_N fall grid} {corner_b slew OUT-PAD@!OE_N fall between}}

test check_arcs-1.9 {only an item that passed judges; a failed and a skipped item are listed} -body {
    set noted [::gopad::check::arcs::noted [file join $cases report_corner.json]]
    list [lmap j [dict get $noted judged] {lreplace $j 2 2 ARC}] [lmap f [dict get $noted failed] {lindex $f 1}]
} -result {{{tt_025C_1v80_3v30 delay ARC fall grid} {tt_025C_1v80_3v30 slew ARC fall between}} {fail skipped}}

test check_arcs-1.10 {an item without a status fails} -body {
    ::gopad::check::arcs::noted [file join $cases report_no_status.json]
} -returnCodes error -match glob -result {*item 1 of the arcs check has no status}

test check_arcs-1.11 {a delay item without its edge fails} -body {
    ::gopad::check::arcs::noted [file join $cases report_no_edge.json]
} -returnCodes error -match glob -result {*cannot read the corner, arc and edge of item *}

test check_arcs-1.12 {an item whose edge is neither rise nor fall fails} -body {
    ::gopad::check::arcs::noted [file join $cases report_bad_edge.json]
} -returnCodes error -match glob -result {*names the edge 'up', not rise or fall}

test check_arcs-1.13 {with the run's corner, items of another corner judge nothing and are set aside} -body {
    set noted [::gopad::check::arcs::noted [file join $cases report_judged.json] $c25]
    list [lsort -unique [lmap j [dict get $noted judged] {lindex $j 0}]] [llength [dict get $noted judged]] \
        [lsort -unique [lmap e [dict get $noted elsewhere] {lindex $e 1}]] [llength [dict get $noted elsewhere]]
} -result {tt_025C_1v80_3v30 4 tt_150C_1v80_3v30 4}

test check_arcs-1.14 {the same report read for the other corner sets aside the first corner's items} -body {
    set noted [::gopad::check::arcs::noted [file join $cases report_judged.json] $c150]
    list [lsort -unique [lmap j [dict get $noted judged] {lindex $j 0}]] \
        [lsort -unique [lmap e [dict get $noted elsewhere] {lindex $e 1}]]
} -result {tt_150C_1v80_3v30 tt_025C_1v80_3v30}

test check_arcs-1.15 {a missing report of a corner's run names the corner} -body {
    ::gopad::check::arcs::noted [file join $cases none.json] $c150
} -returnCodes error -match glob -result {signoff report *none.json of corner tt_150C_1v80_3v30 does not exist; run signoff first}

puts "check_arcs: what signoff's items judge, corner by corner"

test check_arcs-2.1 {OUT fall with a failed and a skipped item is left to the direct runs at its own corner and at the other} -body {
    set judged [dict get [::gopad::check::arcs::noted [file join $cases report_corner.json]] judged]
    list [dict get [::gopad::check::arcs::unjudged $library $c25 $judged] {OUT PAD combinational}] \
        [dict get [::gopad::check::arcs::unjudged [::gopad::check::read_liberty $lib150] $c150 $judged] {OUT PAD combinational}]
} -result {{rise fall} {rise fall}}

test check_arcs-2.2 {four passed items judge OUT fall at their corner only} -body {
    set judged [dict get [::gopad::check::arcs::noted [file join $cases report_judged.json]] judged]
    set at25 [lmap j $judged {expr {[lindex $j 0] eq $::c25 ? $j : [continue]}}]
    list [::gopad::check::arcs::unjudged $library $c25 $at25] \
        [dict get [::gopad::check::arcs::unjudged $library $c150 $at25] {OUT PAD combinational}]
} -result {{{OUT PAD combinational} rise {OE_N PAD three_state_enable} {rise fall} {OE_N PAD three_state_disable} {rise fall}} {rise fall}}

test check_arcs-2.3 {an edge needs its delay and slew passed at the grid point and between; a disable is never judged} -body {
    set arc {OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS}
    set enable {OE_N-PAD@DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS}
    set judged {}
    foreach kind {delay slew} {
        foreach point {grid between} {
            lappend judged [list $c25 $kind $arc fall $point] [list $c25 $kind $enable rise $point]
        }
    }
    # OUT rise has its delay at both points and its slew at the grid point only
    lappend judged [list $c25 delay $arc rise grid] [list $c25 delay $arc rise between] [list $c25 slew $arc rise grid]
    ::gopad::check::arcs::unjudged $library $c25 $judged
} -result {{OUT PAD combinational} rise {OE_N PAD three_state_enable} fall {OE_N PAD three_state_disable} {rise fall}}

puts "check_arcs: the arcs and edges that the notes name"

test check_arcs-3.1 {a noted arc that the Liberty does not hold is a problem} -body {
    dict get [::gopad::check::arcs::targets $library {{SLOW rise PAD}}] problems
} -match glob -result {{signoff notes SLOW rise to PAD, which * does not hold}}

test check_arcs-3.2 {OE_N falling names the enable arc, OE_N rising the disable arc} -body {
    list [dict get [::gopad::check::arcs::targets $library {{OE_N fall PAD}}] targets] \
        [dict get [::gopad::check::arcs::targets $library {{OE_N rise PAD}}] targets]
} -result {{{OE_N PAD three_state_enable} {rise fall}} {{OE_N PAD three_state_disable} {rise fall}}}

test check_arcs-3.3 {a noted timing type names every arc of that type} -body {
    dict get [::gopad::check::arcs::targets $library {{* * three_state_disable} {* * combinational}}] targets
} -result {{OE_N PAD three_state_disable} {rise fall} {OUT PAD combinational} {rise fall}}

test check_arcs-3.4 {targets join edge by edge} -body {
    ::gopad::check::arcs::join_targets {{OUT PAD combinational} fall} {{OUT PAD combinational} rise {OE_N PAD three_state_disable} fall}
} -result {{OUT PAD combinational} {fall rise} {OE_N PAD three_state_disable} fall}

puts "check_arcs: direct runs against the tables"

test check_arcs-4.1 {exact direct rows of every arc and edge, grid and between, read the tables exactly} -body {
    set all {{OUT PAD combinational} {rise fall} {OE_N PAD three_state_enable} {rise fall} {OE_N PAD three_state_disable} {rise fall}}
    set result [::gopad::check::arcs::compare $library [read_back $exact] $all $limits]
    list [dict get $result problems] [llength [dict get $result results]] \
        [lsort -unique [lmap r [dict get $result results] {format %.9f [expr {abs([dict get $r error])}]}]]
} -result {{} 24 0.000000000}

test check_arcs-4.2 {a disable table without its fall between row fails, though the rise has both} -body {
    set result [::gopad::check::arcs::compare $library [read_back [without $exact three_state_disable fall between]] $disable $limits]
    dict get $result problems
} -result {{OE_N to PAD three_state_disable fall: no direct row at the between point}}

test check_arcs-4.3 {a missing grid row of one edge fails the same way} -body {
    set result [::gopad::check::arcs::compare $library [read_back [without $exact three_state_disable rise grid]] $disable $limits]
    dict get $result problems
} -result {{OE_N to PAD three_state_disable rise: no direct row at the grid point}}

test check_arcs-4.4 {an edge with no row at all fails at both points} -body {
    set result [::gopad::check::arcs::compare $library [read_back [without $exact combinational fall *]] \
        {{OUT PAD combinational} {rise fall}} $limits]
    dict get $result problems
} -result {{OUT to PAD combinational fall: no direct row at the grid point} {OUT to PAD combinational fall: no direct row at the between point}}

test check_arcs-4.5 {a point given twice fails when the direct table is read} -body {
    set rows [concat $exact [lrange [lmap row $exact {
        expr {[dict get $row timing_type] eq "three_state_disable" && [dict get $row edge] eq "rise" ? $row : [continue]}
    }] 0 0]]
    dict get [::gopad::check::arcs::compare $library [read_back $rows] $disable $limits] problems
} -returnCodes error -match glob -result {*direct_*.tsv line * repeats the row of line * (arc=oe_pad_disable, related_pin=OE_N, timing_type=three_state_disable, edge=rise, point=grid)}

# The disable's cell_rise at the grid point is 1.38914 ns, so the bound there is 5%
set grid 1.38914
proc cell_rise_ok {rows} {
    set result [::gopad::check::arcs::compare $::library [read_back $rows] {{OE_N PAD three_state_disable} rise} $::limits]
    lmap r [dict get $result results] {
        if {[dict get $r table] ne "cell_rise" || [dict get $r point] ne "grid"} continue
        dict get $r ok
    }
}

test check_arcs-4.6 {a direct run just past 5% below the table fails, just inside passes} -body {
    list [cell_rise_ok [with $exact three_state_disable rise grid delay_ns [expr {$grid / 1.0501}]]] \
        [cell_rise_ok [with $exact three_state_disable rise grid delay_ns [expr {$grid / 1.0499}]]]
} -result {0 1}

test check_arcs-4.7 {a direct run just past 5% above the table fails, just inside passes} -body {
    list [cell_rise_ok [with $exact three_state_disable rise grid delay_ns [expr {$grid / 0.9499}]]] \
        [cell_rise_ok [with $exact three_state_disable rise grid delay_ns [expr {$grid / 0.9501}]]]
} -result {0 1}

# The disable's transition is a scalar zero, so only the 2 ps floor bounds it
proc transition_ok {value} {
    set result [::gopad::check::arcs::compare $::library \
        [read_back [with $::exact three_state_disable fall grid transition_ns $value]] {{OE_N PAD three_state_disable} fall} $::limits]
    lmap r [dict get $result results] {
        if {[dict get $r table] ne "fall_transition" || [dict get $r point] ne "grid"} continue
        list [dict get $r ok] [dict get $r bound]
    }
}

test check_arcs-4.8 {a zero transition just past 2 ps either side fails, just inside passes} -body {
    list [transition_ok 0.00201] [transition_ok 0.00199] [transition_ok -0.00201] [transition_ok -0.00199]
} -result {{{0 0.002}} {{1 0.002}} {{0 0.002}} {{1 0.002}}}

test check_arcs-4.9 {the worst pick takes the largest error against its bound, in either order} -body {
    set a [dict create error 0.010 bound 0.050]
    set b [dict create error -0.003 bound 0.002]
    list [::gopad::check::arcs::worst [list $a $b]] [::gopad::check::arcs::worst [list $b $a]]
} -result {1 0}

test check_arcs-4.10 {a number in a Liberty table that is not finite fails, naming the table} -body {
    set bad [::gopad::check::read_liberty [made_liberty $c25 {1.38914 Inf}]]
    ::gopad::check::arcs::compare $bad [read_back $exact] $disable $limits
} -returnCodes error -match glob -result {*cell_rise values row 2 number 2: 'Inf' is not a plain decimal number}

test check_arcs-4.11 {a library with two arcs of the same pins and type is a problem} -body {
    set twice [dict create file made_up.lib pins {}]
    dict set twice pins PAD timing [list \
        [dict create related_pin OE_N timing_type three_state_disable timing_sense positive_unate when A line 1 tables {}] \
        [dict create related_pin OE_N timing_type three_state_disable timing_sense positive_unate when !A line 2 tables {}]]
    dict get [::gopad::check::arcs::compare $twice {} $disable $limits] problems
} -result {{OE_N to PAD three_state_disable: made_up.lib holds 2 such arcs, the direct rows name one}}

puts "check_arcs: reading the direct table"

test check_arcs-5.1 {a grid delay of Inf fails with its file, line and column} -body {
    read_back [with $exact three_state_disable rise grid delay_ns Inf]
} -returnCodes error -match glob -result {*direct_*.tsv line * column delay_ns*}

foreach {n value} {2 NaN 3 1e400 4 0x1p1 5 { 1.2} 6 {1.2 } 7 {} 8 -inf} {
    test check_arcs-5.$n "a direct value '$value' fails with its file, line and column" -body {
        read_back [with $exact combinational fall between transition_ns $value]
    } -returnCodes error -match glob -result {*direct_*.tsv line * column transition_ns*}
}

test check_arcs-5.9 {the line named is the row's own line} -body {
    # The OUT fall grid row is the third row, on line 4 after the header
    read_back [with $exact combinational fall grid slew_ns 0x10]
} -returnCodes error -match glob -result {*direct_*.tsv line 4 column slew_ns*}

test check_arcs-5.10 {a point that is neither grid nor between fails} -body {
    read_back [with $exact combinational fall grid point middle]
} -returnCodes error -match glob -result {*line 4 column point: 'middle' is not grid or between}

test check_arcs-5.11 {a missing direct table fails} -body {
    ::gopad::check::arcs::direct_rows [file join $scratch none.tsv]
} -returnCodes error -match glob -result {direct table * does not exist}

test check_arcs-5.12 {a row cut short fails} -body {
    set file [write_direct [file join $scratch short.tsv] $exact]
    set f [open $file a]
    puts $f "out_pad\tOUT\tcombinational"
    close $f
    ::gopad::check::arcs::direct_rows $file
} -returnCodes error -match glob -result {*short.tsv line 14 has 3 fields, the header has 12}

test check_arcs-5.13 {a table of a header only fails} -body {
    ::gopad::check::arcs::direct_rows [write_direct [file join $scratch header.tsv] {}]
} -returnCodes error -match glob -result {*header.tsv holds a header and no rows}

test check_arcs-5.14 {a table whose last line was cut short fails} -body {
    set file [write_direct [file join $scratch cut.tsv] $exact]
    set f [open $file r]
    set text [read $f]
    close $f
    set f [open $file w]
    puts -nonewline $f [string range $text 0 end-3]
    close $f
    ::gopad::check::arcs::direct_rows $file
} -returnCodes error -match glob -result {*cut.tsv line 13: the last line has no newline*}

puts "check_arcs: command line"

# Reports of both corners' runs as --reports gives them
proc reports {report25 report150} {
    list --reports [list $::c25 [file join $::cases $report25] $::c150 [file join $::cases $report150]]
}

test check_arcs-6.1 {both --reports and --arcs is an error} -body {
    ::gopad::check::command ::gopad::check::arcs::main [list {*}[reports report_none.json report_none.json] \
        --arcs {{OE_N rise PAD}} --results $scratch --liberty $scratch --out [file join $scratch o.md]]
} -result 2 -errorOutput {*give either --reports*} -match glob

test check_arcs-6.1b {--reports with an odd count, a corner given twice or an unbalanced list is an error} -body {
    lmap value [list "$c25" "$c25 a.json $c25 b.json" "$c25 \"a.json"] {
        catch {::gopad::check::arcs::report_files $value} message
        set message
    }
} -result {{--reports wants CORNER REPORT pairs, not 'tt_025C_1v80_3v30'} {--reports gives corner tt_025C_1v80_3v30 twice} {--reports wants CORNER REPORT pairs, not 'tt_025C_1v80_3v30 "a.json'}}

test check_arcs-6.1c {--report, the option of one report, is refused} -body {
    run_main --report [file join $cases report_none.json] --results $scratch --liberty [both_corners]
} -result {2 {}} -errorOutput {*unknown option '--report'*} -match glob

test check_arcs-6.2 {an --arcs entry that is not a triple is an error} -body {
    ::gopad::check::command ::gopad::check::arcs::main [list --arcs {{OE_N PAD}} \
        --results $scratch --liberty $scratch --out [file join $scratch o.md]]
} -result 2 -errorOutput {*wants {related edge pin} triples*} -match glob

test check_arcs-6.3 {reports whose items judge nothing need a direct table} -body {
    run_main {*}[reports report_none.json report_none.json] --results [file join $scratch nothing] --liberty [both_corners]
} -result {2 {}} -errorOutput {*direct.tsv does not exist*} -match glob

test check_arcs-6.4 {a folder with no Liberty fails} -body {
    file mkdir [file join $scratch empty]
    run_main {*}[reports report_none.json report_none.json] --results $scratch --liberty [file join $scratch empty]
} -result {2 {}} -errorOutput {*no Liberty in*} -match glob

test check_arcs-6.5 {failed and skipped items leave OUT fall to the direct runs at both corners, which pass} -body {
    lassign [run_main {*}[reports report_corner.json report_disable.json] --results [results $exact $exact150] \
        --liberty [both_corners]] status text
    list $status [regexp -all -line {^\| tt_\d+C_1v80_3v30 \| OUT to PAD combinational \| cell_fall \|} $text] \
        [regexp {has status skipped} $text] [regexp {\n0 of 48 value\(s\) miss the bound of 5% or 2 ps\.\n\nResult: pass\n$} $text]
} -result {0 4 1 1} -output * -match glob

test check_arcs-6.6 {150 C items in the 25 C run's report judge nothing: a 150 C table without OUT fall fails} -body {
    lassign [run_main {*}[reports report_judged.json report_disable.json] \
        --results [results $exact [without $exact150 combinational fall *]] --liberty [both_corners]] status text
    list $status [regexp {At tt_025C_1v80_3v30, signoff's arcs check in \S+ holds 4 item\(s\) of tt_150C_1v80_3v30, which judge nothing} $text] \
        [regexp {Not covered: tt_150C_1v80_3v30: OUT to PAD combinational fall: no direct row at the grid point} $text] \
        [regexp {Not covered: tt_025C_1v80_3v30} $text] [regexp {Result: FAIL\n$} $text]
} -result {1 1 1 0 1} -output * -match glob

test check_arcs-6.6b {25 C items in the 150 C run's report judge nothing: a 25 C table without OUT fall fails} -body {
    lassign [run_main {*}[reports report_disable.json report_judged.json] \
        --results [results [without $exact combinational fall *] $exact150] --liberty [both_corners]] status text
    list $status [regexp {At tt_150C_1v80_3v30, signoff's arcs check in \S+ holds 4 item\(s\) of tt_025C_1v80_3v30, which judge nothing} $text] \
        [regexp {Not covered: tt_025C_1v80_3v30: OUT to PAD combinational fall: no direct row at the grid point} $text] \
        [regexp {Not covered: tt_150C_1v80_3v30} $text] [regexp {Result: FAIL\n$} $text]
} -result {1 1 1 0 1} -output * -match glob

test check_arcs-6.7 {passed items in each corner's own report judge OUT fall, so the direct runs need not cover it} -body {
    lassign [run_main {*}[reports report_judged_025C.json report_judged_150C.json] \
        --results [results [without $exact combinational fall *] [without $exact150 combinational fall *]] \
        --liberty [both_corners]] status text
    list $status [regexp {OUT to PAD combinational \| cell_fall} $text] [regexp {which judge nothing} $text] [regexp {Result: pass\n$} $text]
} -result {0 0 0 1} -output * -match glob

test check_arcs-6.7b {the same reports given to the wrong corners judge nothing, so OUT fall fails at both} -body {
    lassign [run_main {*}[reports report_judged_150C.json report_judged_025C.json] \
        --results [results [without $exact combinational fall *] [without $exact150 combinational fall *]] \
        --liberty [both_corners]] status text
    list $status [regexp -all {Not covered: tt_\d+C_1v80_3v30: OUT to PAD combinational fall: no direct row at the grid point} $text] \
        [regexp -all {which judge nothing} $text]
} -result {1 2 2} -output * -match glob

test check_arcs-6.8 {a direct value past the bound at one corner fails the check and is the worst value} -body {
    set rows [with $exact150 combinational rise between delay_ns 4.0]
    lassign [run_main {*}[reports report_judged_025C.json report_judged_150C.json] --results [results $exact $rows] \
        --liberty [both_corners]] status text
    list $status [regexp {\| MISS \|} $text] [regexp {Worst value: tt_150C_1v80_3v30, OUT to PAD combinational cell_rise at the between point} $text] \
        [regexp {1 of 40 value\(s\) miss} $text]
} -result {1 1 1 1} -output * -match glob

test check_arcs-6.9 {a missing report of one corner fails, naming the corner, whichever corner it is} -body {
    set out {}
    foreach pair [list [list none.json report_judged_150C.json] [list report_judged_025C.json none.json]] {
        lappend out [run_main {*}[reports {*}$pair] --results [results $exact $exact150] --liberty [both_corners]]
    }
    set out
} -result {{2 {}} {2 {}}} -errorOutput {*none.json of corner tt_025C_1v80_3v30 does not exist; run signoff first*none.json of corner tt_150C_1v80_3v30 does not exist; run signoff first*} -match glob

test check_arcs-6.9b {a corner of the Liberty that --reports does not give fails, naming it} -body {
    run_main --reports [list $c25 [file join $cases report_judged_025C.json]] --results [results $exact $exact150] --liberty [both_corners]
} -result {2 {}} -errorOutput {*no signoff report is given for corner tt_150C_1v80_3v30 of *} -match glob

test check_arcs-6.9c {a report of a corner that no Liberty is of fails} -body {
    run_main {*}[reports report_judged_025C.json report_judged_150C.json] --results [results $exact $exact150] --liberty [made_folder $lib25]
} -result {2 {}} -errorOutput {*--reports gives a report of corner tt_150C_1v80_3v30, and no Liberty in * is of that corner*} -match glob

test check_arcs-6.9d {two Liberty files of one corner fail} -body {
    set folder [made_folder $lib25]
    file copy $lib25 [file join $folder copy.lib]
    run_main {*}[reports report_judged_025C.json report_judged_150C.json] --results [results $exact $exact150] --liberty $folder
} -result {2 {}} -errorOutput {*are both of corner tt_025C_1v80_3v30*} -match glob

test check_arcs-6.10 {a garbled report of one corner fails} -body {
    run_main {*}[reports report_judged_025C.json report_garbled.json] --results [results $exact $exact150] --liberty [both_corners]
} -result {2 {}} -errorOutput {*report_garbled.json cannot be read as JSON*} -match glob

test check_arcs-6.11 {a grid delay of Inf in one corner's table fails the command} -body {
    run_main {*}[reports report_judged_025C.json report_judged_150C.json] \
        --results [results $exact [with $exact150 three_state_disable fall grid delay_ns Inf]] --liberty [both_corners]
} -result {2 {}} -errorOutput {*tt_150C_1v80_3v30/direct.tsv line * column delay_ns*} -match glob

test check_arcs-6.12 {the disable check wants both edges at both points of every corner} -body {
    lassign [run_main --arcs {{OE_N rise PAD}} --results [results $exact [without $exact150 three_state_disable fall between]] \
        --liberty [both_corners]] status text
    list $status [regexp {Not covered: tt_150C_1v80_3v30: OE_N to PAD three_state_disable fall: no direct row at the between point} $text] \
        [regexp -all -line {^\| tt_025C_1v80_3v30 \| OE_N to PAD three_state_disable \|} $text]
} -result {1 1 8} -output * -match glob

test check_arcs-6.13 {a limits file without the arc bounds fails} -body {
    set file [file join $scratch limits.toml]
    set f [open $file w]
    puts $f "\[limits\]\narc_error_pct = 5"
    close $f
    run_main --arcs {{OE_N rise PAD}} --results [results $exact $exact150] --liberty [both_corners] --limits $file
} -result {2 {}} -errorOutput {*has no key arc_error_ps*} -match glob

test check_arcs-6.14 {tighter limits are taken from the limits file} -body {
    set file [file join $scratch tight.toml]
    set f [open $file w]
    puts $f "\[limits\]\narc_error_pct = 1\narc_error_ps = 1"
    close $f
    set rows [with $exact three_state_disable rise grid delay_ns [expr {$grid / 1.02}]]
    lassign [run_main --arcs {{OE_N rise PAD}} --results [results $rows $exact150] --liberty [both_corners] --limits $file] status text
    list $status [regexp {miss the bound of 1% or 1 ps} $text]
} -result {1 1} -output * -match glob

file delete -force $scratch
cleanupTests
