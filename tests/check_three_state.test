# Three-state release check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib check three_state.tcl]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_three_state_[pid]]
file mkdir $scratch

# A release row; the RC of 1 kohm and 5 pF moves PAD 1 - exp(-1) = 63.2% in 5 ns
proc row {level before after {load 5} {window 5} {line 2}} {
    dict create line $line level $level drive 0 load_pf $load pad_before_v $before \
        pad_after_v $after free_ns $window vddio_v 3.3 pull_ohm 1000 run r
}

# Move share of the way for a row pulled down from 3.3 V
proc from_high {share} {
    expr {3.3 * (1.0 - $share)}
}

puts "three_state: judging the move"

set ideal [expr {1.0 - exp(-1.0)}]

test three_state-1.1 {a move just past half the RC move passes, high level} -body {
    dict get [lindex [::gopad::check::three_state::judge [list [row high 3.3 [from_high [expr {0.5 * $ideal + 0.001}]]]]] 0] ok
} -result 1

test three_state-1.2 {a move just short of half the RC move fails, high level} -body {
    dict get [lindex [::gopad::check::three_state::judge [list [row high 3.3 [from_high [expr {0.5 * $ideal - 0.001}]]]]] 0] ok
} -result 0

test three_state-1.3 {a low level is pulled up, short and past the limit} -body {
    set short [expr {3.3 * (0.5 * $ideal - 0.001)}]
    set past [expr {3.3 * (0.5 * $ideal + 0.001)}]
    lmap r [::gopad::check::three_state::judge [list [row low 0 $short] [row low 0 $past]]] {dict get $r ok}
} -result {0 1}

test three_state-1.4 {a PAD that moves away from the pull fails} -body {
    dict get [lindex [::gopad::check::three_state::judge [list [row low 0.0 -0.2]]] 0] ok
} -result 0

test three_state-1.5 {a PAD not at the driven rail before the edge is an error} -body {
    ::gopad::check::three_state::judge [list [row high 1.0 0.5]]
} -returnCodes error -match glob -result {*was at 1.0 V before the edge*}

test three_state-1.6 {an unknown level is an error} -body {
    ::gopad::check::three_state::judge [list [row middle 3.3 1.0]]
} -returnCodes error -match glob -result {*level 'middle'*}

test three_state-1.7 {a value that is not a number is an error} -body {
    ::gopad::check::three_state::judge [list [row high 3.3 fast]]
} -returnCodes error -result {line 2 column pad_after_v: 'fast' is not a plain decimal number}

test three_state-1.8 {a pull of Inf, 0 or -1000 ohm is an error, not a pass} -body {
    lmap pull {Inf 0 -1000} {
        set r [row high 3.3 3.2]
        dict set r pull_ohm $pull
        catch {::gopad::check::three_state::judge [list $r]} message
        set message
    }
} -result {{line 2 column pull_ohm: 'Inf' is not a plain decimal number} {line 2 column pull_ohm: '0' must be greater than zero} {line 2 column pull_ohm: '-1000' must be greater than zero}}

test three_state-1.9 {NaN, hexadecimal, a padded number and an overflow are errors} -body {
    lmap {key value} {pad_after_v NaN load_pf 0x5 free_ns { 5} vddio_v 1e400 drive 1.5} {
        set r [row high 3.3 3.2]
        dict set r $key $value
        catch {::gopad::check::three_state::judge [list $r]} message
        set message
    }
} -result {{line 2 column pad_after_v: 'NaN' is not a plain decimal number} {line 2 column load_pf: '0x5' is not a plain decimal number} {line 2 column free_ns: ' 5' is not a plain decimal number} {line 2 column vddio_v: '1e400' overflows to infinity} {line 2 column drive: '1.5' is not a whole number}}

puts "three_state: every disable edge of the grid"

set ci [::gopad::check::grid ci]

# Rows of every disable edge of a grid, each moving share of the way, from line 2 on
proc full_rows {grid {moved 0.9}} {
    set rows {}
    set line 1
    foreach {level drive load} [::gopad::check::three_state::expected $grid] {
        set before [expr {$level eq "high" ? 3.3 : 0.0}]
        set after [expr {$level eq "high" ? 3.3 * (1.0 - $moved) : 3.3 * $moved}]
        lappend rows [dict create line [incr line] level $level drive $drive load_pf [format %g $load] \
            pad_before_v $before pad_after_v $after free_ns 5 vddio_v 3.3 pull_ohm 1000 run r$line]
    }
    return $rows
}

test three_state-3.1 {the ci grid has 24 disable edges: both levels at 3 drives and 4 loads} -body {
    set edges [::gopad::check::three_state::expected $ci]
    list [expr {[llength $edges] / 3}] [lrange $edges 0 5] [lrange $edges end-2 end]
} -result {24 {high 0 5.0 low 0 5.0} {low 2 30.0}}

test three_state-3.2 {a full table passes the completeness test} -body {
    ::gopad::check::three_state::complete [::gopad::check::three_state::judge [full_rows $ci]] $ci ci
} -result {}

test three_state-3.3 {one edge of two at a point left out fails and names it} -body {
    set rows [::gopad::check::three_state::judge [lreplace [full_rows $ci] 3 3]]
    ::gopad::check::three_state::complete $rows $ci ci
} -returnCodes error -result {1 of the 24 rows of grid ci's disable edges (levels high and low, drives 0 to 2, loads 5, 12, 20, 30 pF) is missing: level low, drive 1, load_pf 5}

test three_state-3.4 {a release table of one row fails} -body {
    ::gopad::check::three_state::complete [::gopad::check::three_state::judge [lrange [full_rows $ci] 0 0]] $ci ci
} -returnCodes error -match glob -result {23 of the 24 rows of grid ci's disable edges * are missing: level low, drive 0, load_pf 5; level high, drive 1, load_pf 5; *}

test three_state-3.5 {a repeated edge fails and names both lines, 12 and 12.0 pF alike} -body {
    set rows [full_rows $ci]
    set copy [lindex $rows 6]
    dict set copy line 26
    dict set copy load_pf 12.0
    ::gopad::check::three_state::complete [::gopad::check::three_state::judge [linsert $rows end $copy]] $ci ci
} -returnCodes error -result {line 26 repeats the row of line 8 (level high, drive 0, load_pf 12)}

test three_state-3.6 {an edge at a load or drive the grid does not hold fails} -body {
    set a [full_rows $ci]
    lset a 0 [dict replace [lindex $a 0] load_pf 13]
    set b [full_rows $ci]
    lset b 0 [dict replace [lindex $b 0] drive 3]
    lmap rows [list $a $b] {
        catch {::gopad::check::three_state::complete [::gopad::check::three_state::judge $rows] $ci ci} message
        set message
    }
} -result {{line 2: level high, drive 0, load_pf 13 is no row of grid ci's disable edges (levels high and low, drives 0 to 2, loads 5, 12, 20, 30 pF)} {line 2: level high, drive 3, load_pf 5 is no row of grid ci's disable edges (levels high and low, drives 0 to 2, loads 5, 12, 20, 30 pF)}}

puts "three_state: command line"

# Write rows as a release table; cut leaves the last newline off
proc write_release {name rows {cut 0}} {
    set lines [list [join $::gopad::check::three_state::columns \t]]
    foreach r $rows {
        lappend lines [join [lmap c $::gopad::check::three_state::columns {dict get $r $c}] \t]
    }
    set f [open [file join $::scratch $name] w]
    puts -nonewline $f "[join $lines \n][expr {$cut ? "" : "\n"}]"
    close $f
    return [file join $::scratch $name]
}

# Run the command: {status stderr-or-report-result}
proc run_release {file args} {
    set status [catch {exec [info nameofexecutable] [file join $::root lib check three_state.tcl] \
        --release $file --report [file join $::scratch r.md] {*}$args} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status [lindex [split [string map [list "$::scratch/" ""] $output] \n] end]]
}

test three_state-2.4 {the full table of the ci grid passes as a command} -body {
    run_release [write_release full.tsv [full_rows $ci]] --grid ci
} -result {0 {Result: pass}}

test three_state-2.5 {a table cut inside its last field, a repeated row and a missing row fail as a command} -body {
    set rows [full_rows $ci]
    list [run_release [write_release cut.tsv $rows 1] --grid ci] \
        [run_release [write_release twice.tsv [linsert $rows 1 [dict replace [lindex $rows 0] line 3]]] --grid ci] \
        [run_release [write_release short.tsv [lrange $rows 0 end-1]] --grid ci]
} -result {{2 {three_state check: error: cut.tsv line 25: the last line has no newline, the result table was cut short}} {2 {three_state check: error: twice.tsv: line 3 repeats the row of line 2 (level high, drive 0, load_pf 5)}} {2 {three_state check: error: short.tsv: 1 of the 24 rows of grid ci's disable edges (levels high and low, drives 0 to 2, loads 5, 12, 20, 30 pF) is missing: level low, drive 2, load_pf 30}}}

test three_state-2.6 {a pull of Inf in the file fails with its file, line and column} -body {
    set rows [full_rows $ci]
    lset rows 4 [dict replace [lindex $rows 4] pull_ohm Inf]
    run_release [write_release inf.tsv $rows] --grid ci
} -result {2 {three_state check: error: inf.tsv: line 6 column pull_ohm: 'Inf' is not a plain decimal number}}

test three_state-2.7 {no grid or an unknown grid fails} -body {
    set file [write_release full.tsv [full_rows $ci]]
    list [run_release $file] [run_release $file --grid nokit]
} -result {{2 {three_state check: error: missing option(s): --grid}} {2 {three_state check: error: unknown grid 'nokit' (corners.tcl has ci, full)}}}


test three_state-2.1 {a missing release table fails with status 2} -body {
    ::gopad::check::command ::gopad::check::three_state::main \
        [list --release [file join $scratch none.tsv] --report [file join $scratch r.md] --grid ci]
} -result 2 -errorOutput {*does not exist*} -match glob

test three_state-2.2 {a table with no edge fails} -body {
    set f [open [file join $scratch empty.tsv] w]
    puts $f "level\tdrive\tload_pf\tpad_before_v\tpad_after_v\tfree_ns\tvddio_v\tpull_ohm\trun"
    close $f
    ::gopad::check::command ::gopad::check::three_state::main \
        [list --release [file join $scratch empty.tsv] --report [file join $scratch r.md] --grid ci]
} -result 2 -errorOutput {*holds a header and no rows*} -match glob

test three_state-2.3 {a miss gives status 1 and a report} -body {
    set rows [full_rows $ci]
    lset rows 0 [dict replace [lindex $rows 0] pad_after_v 3.2]
    ::gopad::check::command ::gopad::check::three_state::main \
        [list --release [write_release one.tsv $rows] --report [file join $scratch r.md] --grid ci]
} -result 1 -output {*1 of 24 edges miss*} -match glob

file delete -force $scratch
cleanupTests
