# Capacitance report tests
package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools capacitance_report.tcl]
source $tool

set cases [file join $root tests cases capacitance_report]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_capreport_[pid]]
set cold tt_025C_1v80_3v30
set hot tt_150C_1v80_3v30

# Core-side pins and PAD with their classes
set pins [dict create]
dict for {pin info} [dict get [::gopad::pads::load gpiov2] pins] {
    if {[dict get $info class] in {data enable mode mode_h pad}} {
        dict set pins $pin [dict get $info class]
    }
}
set core [dict keys [dict remove $pins PAD]]

# Fresh copy of the cases as the build folder of a tree
set trees 0
proc tree {} {
    set dir [file join $::scratch tree[incr ::trees]]
    file mkdir $dir
    file copy [file join $::cases] [file join $dir build]
    file delete [file join $dir build README.md]
    return $dir
}

# Result table of a tree
proc results {dir corner name} {
    return [file join $dir build results gpiov2 $corner $name]
}

# Rewrite the lines of a file: command gets the line number and the line, and returns the new lines
proc edit {file command} {
    set f [open $file r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set out {}
    set n 0
    foreach line $lines {
        lappend out {*}[{*}$command [incr n] $line]
    }
    set f [open $file w]
    puts $f [join $out \n]
    close $f
}

# Lines of a pin, edge and case dropped
proc drop {pattern n line} {
    if {[string match $pattern $line]} {
        return {}
    }
    return [list $line]
}

# Text replaced in one line
proc replace {at from to n line} {
    if {$n == $at} {
        set line [string map [list $from $to] $line]
    }
    return [list $line]
}

# One corner of a tree, or the error it raises
proc load {dir corner} {
    if {[catch {::gopad::capacitance_report::load_corner $dir $corner $::core} result]} {
        return "error: $result"
    }
    return $result
}

# Report text of a tree at both corners
proc report_text {dir} {
    set corners [lmap corner [list $::cold $::hot] {::gopad::capacitance_report::load_corner $dir $corner $::core}]
    return [lindex [::gopad::capacitance_report::report $corners $::pins "the test tree" [file join $dir capacitance_errors.png]] 0]
}

# Run the tool as a command: {exit-status output}
proc run_tool {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::tool {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "running $::tool failed: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

proc near {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1.0)}
}

file delete -force $scratch
file mkdir $scratch

puts "capacitance_report: histogram bins"

test capacitance_report-bin-1 {a value just below a positive edge and one on it} -body {
    list [::gopad::capacitance_report::bin 0.4999999] [::gopad::capacitance_report::bin 0.5] [::gopad::capacitance_report::bin 2.4999999] [::gopad::capacitance_report::bin 2.5]
} -result {7 8 11 12}

test capacitance_report-bin-2 {a value just below a negative edge and one on it} -body {
    list [::gopad::capacitance_report::bin -0.5000001] [::gopad::capacitance_report::bin -0.5] [::gopad::capacitance_report::bin -2.0000001] [::gopad::capacitance_report::bin -2.0]
} -result {5 6 2 3}

test capacitance_report-bin-3 {zero lies in the bin above it} -body {
    list [::gopad::capacitance_report::bin -0.0000001] [::gopad::capacitance_report::bin 0.0]
} -result {6 7}

test capacitance_report-bin-4 {the two open bins, with their edges in the bins above} -body {
    list [::gopad::capacitance_report::bin -3.0000001] [::gopad::capacitance_report::bin -3.0] [::gopad::capacitance_report::bin -40] \
        [::gopad::capacitance_report::bin 2.9999999] [::gopad::capacitance_report::bin 3.0] [::gopad::capacitance_report::bin 40]
} -result {0 1 0 12 13 13}

test capacitance_report-bin-5 {fourteen bin labels, the open ones first and last} -body {
    set labels [::gopad::capacitance_report::bin_labels]
    list [llength $labels] [lindex $labels 0] [lindex $labels 1] [lindex $labels 7] [lindex $labels end]
} -result {14 {below -3.0} {-3.0 to -2.5} {0.0 to 0.5} {3.0 and above}}

test capacitance_report-bin-6 {an empty class keeps a row of zeros} -body {
    set counts [::gopad::capacitance_report::histogram {data 0.5 data 0.4999 mode -3.5 mode 3.0 pad -0.5}]
    list [dict keys $counts] [dict get $counts enable] [dict get $counts data] \
        [dict get $counts mode] [dict get $counts pad]
} -result {{data enable mode pad} {0 0 0 0 0 0 0 0 0 0 0 0 0 0} {0 0 0 0 0 0 0 1 1 0 0 0 0 0} {1 0 0 0 0 0 0 0 0 0 0 0 0 1} {0 0 0 0 0 0 1 0 0 0 0 0 0 0}}

test capacitance_report-bin-7 {an error of an unknown class fails} -body {
    ::gopad::capacitance_report::histogram {mode_h 0.1}
} -returnCodes error -result {error of unknown class 'mode_h'}

test capacitance_report-bin-8 {mode_h is counted as mode, both corners and edges pooled} -body {
    set dir [tree]
    set corners [lmap corner [list $cold $hot] {load $dir $corner}]
    set counts [::gopad::capacitance_report::histogram [::gopad::capacitance_report::liberty_errors $corners $pins]]
    lmap class {data enable mode pad} {tcl::mathop::+ {*}[dict get $counts $class]}
} -result {4 4 68 4}

test capacitance_report-bin-9 {the report's histogram table has every bin and a total} -body {
    set text [report_text [tree]]
    list [regexp -all -line {^\| (below|-?[0-9.]+ to|3.0 and above).* \|$} $text] \
        [regexp -line {^\| all \| 4 \| 4 \| 68 \| 4 \|$} $text] \
        [regexp -line {^\| 3.0 and above \| 0 \| 0 \| 6 \| 0 \|$} $text]
} -result {14 1 1}

puts "capacitance_report: direct-run error and bound"

test capacitance_report-error-1 {a gate value above the direct value is a positive error} -body {
    list [format %.4f [::gopad::capacitance_report::error_pct 0.0103 0.0100]] [format %.4f [::gopad::capacitance_report::error_pct 0.0097 0.0100]]
} -result {3.0000 -3.0000}

test capacitance_report-error-2 {the report prints the sign of the error} -body {
    # OUT rises 3.4% below its direct value at 25 C; raise the gate value 4% above it
    set dir [tree]
    set text [report_text $dir]
    set before [regexp -line {^\| OUT \| data \|.* \| -3.40 \| -2.30 \|$} $text]
    edit [results $dir $cold capacitance.tsv] {apply {{n line} {
        if {[string match "OUT\trise\tswitching\tgate\t*" $line]} {
            set line [string map {0.00483 0.0052} $line]
        }
        return [list $line]
    }}}
    edit [results $dir $cold miller.tsv] {apply {{n line} {
        if {[string match "OUT\trise\tgate\t*" $line]} {
            set line [join {OUT rise gate 0.0052 0.004731 0.000469 9.01923} \t]
        }
        return [list $line]
    }}}
    set text [report_text $dir]
    list $before [regexp -line {^\| OUT \| data \| 5.200 \|.* \| \+4.00 \| -2.30 \|$} $text]
} -result {1 1}

test capacitance_report-error-3 {just past 3% is over the bound, just inside it is not} -body {
    list [::gopad::capacitance_report::over_bound 0.04119 0.04] [::gopad::capacitance_report::over_bound 0.04121 0.04] \
        [::gopad::capacitance_report::over_bound 0.03881 0.04] [::gopad::capacitance_report::over_bound 0.03879 0.04]
} -result {0 1 0 1}

test capacitance_report-error-4 {below 16.7 fF the 0.5 fF floor of the bound holds} -body {
    list [::gopad::capacitance_report::over_bound 0.00549 0.005] [::gopad::capacitance_report::over_bound 0.00551 0.005] \
        [::gopad::capacitance_report::over_bound 0.00451 0.005] [::gopad::capacitance_report::over_bound 0.00449 0.005]
} -result {0 1 0 1}

test capacitance_report-error-5 {the bound is the capacitance check's own} -body {
    list $::gopad::check::capacitance::bound_pct $::gopad::check::capacitance::bound_pf
} -result {3.0 0.0005}

puts "capacitance_report: largest error"

test capacitance_report-largest-1 {the larger magnitude wins in either order} -body {
    set a [dict create pin OUT edge rise error 1.2]
    set b [dict create pin OE_N edge fall error -2.0]
    list [dict get [::gopad::capacitance_report::largest [list $a $b]] pin] [dict get [::gopad::capacitance_report::largest [list $b $a]] pin]
} -result {OE_N OE_N}

test capacitance_report-largest-2 {a positive error larger than a negative one wins in either order} -body {
    set a [dict create pin SLOW edge rise error -0.8]
    set b [dict create pin DM\[1\] edge fall error 0.9]
    list [dict get [::gopad::capacitance_report::largest [list $a $b]] pin] [dict get [::gopad::capacitance_report::largest [list $b $a]] pin]
} -result {{DM[1]} {DM[1]}}

test capacitance_report-largest-3 {the report names the largest error of each corner and case} -body {
    set text [report_text [tree]]
    list [regexp -line {^\| tt_025C_1v80_3v30 \| switching \| 38 \| \+3.50 \| ENABLE_VDDA_H \| rise \| 5 \|$} $text] \
        [regexp -line {^\| tt_025C_1v80_3v30 \| held \| 38 \| -2.60 \| DM\[0\] \| rise \| 0 \|$} $text] \
        [regexp -line {^\| tt_150C_1v80_3v30 \| buffer_off \| 2 \| \+0.41 \| PAD \| rise \| 0 \|$} $text]
} -result {1 1 1}

test capacitance_report-largest-4 {moving the largest error to another pin moves the pick} -body {
    # DM[0] held rise is -2.60% at 25 C; make SLOW held fall +2.90%, from 0.00864 pF direct
    set dir [tree]
    set file [results $dir $cold capacitance.tsv]
    set line [lsearch [split [::tcltest::viewFile $file] \n] "SLOW\tfall\theld\tdirect\t*"]
    set direct [lindex [split [lindex [split [::tcltest::viewFile $file] \n] $line] \t] 6]
    set gate [format %.6g [expr {$direct * 1.029}]]
    edit $file [list apply {{gate n line} {
        if {[string match "SLOW\tfall\theld\tgate\t*" $line]} {
            set fields [split $line \t]
            lset fields 6 $gate
            set line [join $fields \t]
        }
        return [list $line]
    }} $gate]
    edit [results $dir $cold miller.tsv] [list apply {{gate n line} {
        if {[string match "SLOW\tfall\tgate\t*" $line]} {
            set fields [split $line \t]
            set miller [expr {[lindex $fields 3] - $gate}]
            set line [join [list SLOW fall gate [lindex $fields 3] $gate $miller [expr {100.0 * $miller / [lindex $fields 3]}]] \t]
        }
        return [list $line]
    }} $gate]
    regexp -inline -line {^\| tt_025C_1v80_3v30 \| held \|.*$} [report_text $dir]
} -result {{| tt_025C_1v80_3v30 | held | 38 | +2.90 | SLOW | fall | 0 |}}

puts "capacitance_report: tables"

test capacitance_report-table-1 {the Miller table of a pin} -body {
    set text [report_text [tree]]
    regexp -inline -line {^\| OE_N \|.*$} $text
} -result {{| OE_N | enable | 18.054 | 17.522 | 15.824 | 15.206 | 2.230 | 12.35 | 2.315 | 13.21 | +0.30 | +1.40 |}}

test capacitance_report-table-2 {a pin without a Miller part} -body {
    set text [report_text [tree]]
    regexp -inline -line {^\| DM\[0\] \|.*$} $text
} -result {{| DM[0] | mode | 55.518 | 53.899 | 55.518 | 53.899 | 0.000 | 0.00 | 0.000 | 0.00 | -2.60 | -1.50 |}}

test capacitance_report-table-3 {every core-side pin at both corners, in the pad's order} -body {
    set text [report_text [tree]]
    set rows [regexp -all -inline -line {^\| [A-Z_]+(?:\[[0-9]\])? \| (?:data|enable|mode|mode_h) \|} $text]
    list [llength $rows] [lindex $rows 0] [lindex $rows 18]
} -result {38 {| OUT | data |} {| ENABLE_VSWITCH_H | mode_h |}}

test capacitance_report-table-4 {PAD with the buffer on and off and the difference} -body {
    set text [report_text [tree]]
    regexp -inline -line {^\| tt_025C_1v80_3v30 \| rise \|.*$} $text
} -result {{| tt_025C_1v80_3v30 | rise | 1641.970 | +0.12 | 1630.040 | +0.31 | -11.930 |}}

test capacitance_report-table-4.1 {PAD's transient values against the small-signal average of each corner and case} -body {
    set text [report_text [tree]]
    list [regexp -inline -line {^\| tt_025C_1v80_3v30 \| buffer_on \| fall \|.*$} $text] \
        [regexp -inline -line {^\| tt_150C_1v80_3v30 \| buffer_off \| rise \|.*$} $text] \
        [regexp -inline -line {^\| tt_025C_1v80_3v30 \| buffer_on \| 34 \|.*$} $text]
} -result {{{| tt_025C_1v80_3v30 | buffer_on | fall | 0.5 | 1656.510 | 1.2 | 10.00 | 1650.000 | +0.39 |}} {{| tt_150C_1v80_3v30 | buffer_off | rise | 0.5 | 1680.610 | 1.2 | 10.00 | 1685.000 | -0.26 |}} {{| tt_025C_1v80_3v30 | buffer_on | 34 | 1651.650 | 1650.000 | 1633.500 | 1600.000 | 1700.000 |}}}

test capacitance_report-table-4.2 {PAD's transient value and its window follow the transient table} -body {
    set dir [tree]
    edit [results $dir $hot capacitance.tsv] {apply {{n line} {
        if {[string match "PAD\trise\tbuffer_on\tgate\t*" $line]} {
            set line [string map {"\t1.69292\t1.2\t0.01\t0.5\t" "\t1.7\t4.25\t0.0071\t2.93\t"} $line]
        }
        list $line
    }}}
    regexp -inline -line {^\| tt_150C_1v80_3v30 \| buffer_on \| rise \|.*$} [report_text $dir]
} -result {{| tt_150C_1v80_3v30 | buffer_on | rise | 2.93 | 1700.000 | 4.25 | 7.10 | 1700.000 | +0.00 |}}

test capacitance_report-table-5 {clamped nets per pin and the largest difference} -body {
    set text [report_text [tree]]
    list [regexp -inline -line {^\| DM\[2\] \| 3 \|.*$} $text] \
        [regexp -inline -line {^The largest difference at tt_025C_1v80_3v30 .*$} $text] \
        [regexp -all -line {^Pins DM\[0\] and HLD_H_N have no clamped net\.$} $text]
} -result {{{| DM[2] | 3 | 3.90 | s1_dm2_1 |}} {{The largest difference at tt_025C_1v80_3v30 is 3.90 mV, on net s1_dm2_1 of DM[2].}} 2}

test capacitance_report-table-6 {the largest clamp difference in either order} -body {
    # DM[2]'s s1_dm2_1 is the largest at 3.90 mV; add a net 3.95 mV off to a pin before DM[2],
    # to one after it, and to DM[2] after that net
    set picks {}
    foreach pin {OE_N HLD_OVR DM[2]} {
        set dir [tree]
        set ::added 0
        edit [results $dir $cold clamps.tsv] [list apply {{pin n line} {
            if {[string first "$pin\t" $line] == 0 && !$::added} {
                set ::added 1
                return [list $line [join [list $pin s1_extra 1.8 1.79605 runs/x] \t]]
            }
            return [list $line]
        }} $pin]
        set text [report_text $dir]
        lappend picks [lindex [regexp -inline -line {^The largest difference at tt_025C_1v80_3v30 .*$} $text] 0]
    }
    lappend picks [lindex [regexp -inline -line {^\| DM\[2\] \| [0-9]+ \| [0-9.]+ \|.*$} $text] 0]
    join $picks \n
} -result {The largest difference at tt_025C_1v80_3v30 is 3.95 mV, on net s1_extra of OE_N.
The largest difference at tt_025C_1v80_3v30 is 3.95 mV, on net s1_extra of HLD_OVR.
The largest difference at tt_025C_1v80_3v30 is 3.95 mV, on net s1_extra of DM[2].
| DM[2] | 4 | 3.95 | s1_extra |}

test capacitance_report-table-8 {a clamp table with a method column counts each net once and names the run} -body {
    # At 150 C every net has a gate and a direct row; s1_analog_sel_1 is 3.50 mV off in the gate run
    set text [report_text [tree]]
    set section [string range $text [string first "### tt_150C_1v80_3v30\n\n| pin | clamped" $text] end]
    list [lindex [regexp -inline -line {^\| ANALOG_SEL \|.*$} $section] 0] \
        [lindex [regexp -inline -line {^The largest difference at tt_150C_1v80_3v30 .*$} $section] 0]
} -result {{| ANALOG_SEL | 3 | 3.50 | s1_analog_sel_1 (gate run) |} {The largest difference at tt_150C_1v80_3v30 is 3.50 mV, on net s1_analog_sel_1 (gate run) of ANALOG_SEL.}}

test capacitance_report-table-9 {the larger difference of a net's two runs wins in either order} -body {
    # Move OUT's direct row 5 mV off, once after its gate row and once before it
    set picks {}
    foreach order {after before} {
        set dir [tree]
        edit [results $dir $hot clamps.tsv] [list apply {{order n line} {
            if {[string first "OUT\ts1_out_1\tdirect\t" $line] == 0} {
                return {}
            }
            set moved [join {OUT s1_out_1 direct 1.8 1.795 runs/x} \t]
            if {$order eq "before" && $n == 2} {
                return [list $moved $line]
            }
            if {$order eq "after" && [string first "OUT\ts1_out_1\tgate\t" $line] == 0} {
                return [list $line $moved]
            }
            return [list $line]
        }} $order]
        set text [report_text $dir]
        set section [string range $text [string first "### tt_150C_1v80_3v30\n\n| pin | clamped" $text] end]
        lappend picks [lindex [regexp -inline -line {^\| OUT \|.*$} $section] 0]
    }
    set picks
} -result {{| OUT | 1 | 5.00 | s1_out_1 (direct run) |} {| OUT | 1 | 5.00 | s1_out_1 (direct run) |}}

test capacitance_report-table-7 {the report names its run and links the figure} -body {
    set text [report_text [tree]]
    list [regexp {^# Pin capacitance\n\nWritten by tools/capacitance_report.tcl from the run of the test tree\. } $text] \
        [regexp -line {^!\[Direct-run error histograms per pin class\]\(capacitance_errors\.png\)$} $text]
} -result {1 1}

puts "capacitance_report: model extrapolation"

test capacitance_report-extrapolation-1 {the flagged corner has its line, the other none} -body {
    set text [report_text [tree]]
    list [regexp -all -line {^The values at tt_150C_1v80_3v30 are a model extrapolation, as the comment of its Liberty says: "Model extrapolation: 150 C lies outside -40 to 100 C, the temperatures of the kit's Liberty files of sky130_fd_io__top_gpiov2\."$} $text] \
        [regexp {tt_025C_1v80_3v30 are a model extrapolation} $text] [regexp -all {model extrapolation} $text]
} -result {1 0 1}

test capacitance_report-extrapolation-2 {the sentence is quoted alone from the middle of a comment} -body {
    list [::gopad::capacitance_report::extrapolation "Written from build/results. Model extrapolation: temperature 150.5 C. Units from the kit."] \
        [::gopad::capacitance_report::extrapolation "Model extrapolation: temperature 150 C"] \
        [::gopad::capacitance_report::extrapolation "Written from build/results. Units from the kit."]
} -result {{Model extrapolation: temperature 150.5 C.} {Model extrapolation: temperature 150 C} {}}

test capacitance_report-extrapolation-3 {a flag moved to the other corner moves the line} -body {
    set dir [tree]
    set cold_lib [file join $dir build liberty sky130_fd_io__top_gpiov2__$cold.lib]
    set hot_lib [file join $dir build liberty sky130_fd_io__top_gpiov2__$hot.lib]
    edit $cold_lib {replace 2 {";} { Model extrapolation: temperature 25 C.";}}
    edit $hot_lib {replace 2 { Model extrapolation: 150 C lies outside -40 to 100 C, the temperatures of the kit's Liberty files of sky130_fd_io__top_gpiov2.} {}}
    set text [report_text $dir]
    list [regexp -all -line {^The values at tt_025C_1v80_3v30 are a model extrapolation, .*"Model extrapolation: temperature 25 C\."$} $text] \
        [regexp {tt_150C_1v80_3v30 are a model extrapolation} $text]
} -result {1 0}

puts "capacitance_report: inputs that must fail"

test capacitance_report-input-1 {a missing capacitance.tsv fails} -body {
    set dir [tree]
    file delete [results $dir $cold capacitance.tsv]
    load $dir $cold
} -match glob -result "error: result table */build/results/gpiov2/tt_025C_1v80_3v30/capacitance.tsv does not exist"

test capacitance_report-input-2 {a missing miller.tsv or clamps.tsv fails} -body {
    set dir [tree]
    file delete [results $dir $cold miller.tsv]
    file delete [results $dir $hot clamps.tsv]
    list [load $dir $cold] [load $dir $hot]
} -match glob -result "{error: result table */tt_025C_1v80_3v30/miller.tsv does not exist} {error: result table */tt_150C_1v80_3v30/clamps.tsv does not exist}"

test capacitance_report-input-3 {a missing Liberty fails} -body {
    set dir [tree]
    file delete [file join $dir build liberty sky130_fd_io__top_gpiov2__$hot.lib]
    load $dir $hot
} -match glob -result "error: Liberty */build/liberty/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.lib is missing"

test capacitance_report-input-4 {a Liberty without its library comment fails} -body {
    set dir [tree]
    edit [file join $dir build liberty sky130_fd_io__top_gpiov2__$cold.lib] {drop "  comment :*"}
    load $dir $cold
} -match glob -result "error: */sky130_fd_io__top_gpiov2__tt_025C_1v80_3v30.lib has no library comment"

test capacitance_report-input-5 {a Liberty comment that cannot be read fails} -body {
    set dir [tree]
    edit [file join $dir build liberty sky130_fd_io__top_gpiov2__$cold.lib] {replace 2 {";} {"}}
    load $dir $cold
} -match glob -result "error: */sky130_fd_io__top_gpiov2__tt_025C_1v80_3v30.lib line 2: the library comment cannot be read"

test capacitance_report-input-6 {a missing column fails in each table} -body {
    set results {}
    foreach {name column} {capacitance.tsv case miller.tsv miller_pct clamps.tsv before_v} {
        set dir [tree]
        edit [results $dir $cold $name] [list replace 1 $column other]
        lappend results [regexp "$name has no column '$column'" [load $dir $cold]]
    }
    set results
} -result {1 1 1}

test capacitance_report-input-7 {a capacitance that is not a number fails with its line} -body {
    set dir [tree]
    edit [results $dir $cold capacitance.tsv] {replace 3 0.004731 0.0047x1}
    load $dir $cold
} -match glob -result "error: */capacitance.tsv line 3 column capacitance_pf: '0.0047x1' is not a plain decimal number"

test capacitance_report-input-8 {NaN, hexadecimal, a padded number and an overflow fail} -body {
    set results {}
    foreach {name at from to} {clamps.tsv 2 1.7995 NaN miller.tsv 2 2.04969 0x10 capacitance.tsv 2 0.00483 { 0.00483}
            capacitance.tsv 2 0.00483 1e400} {
        set dir [tree]
        edit [results $dir $cold $name] [list replace $at $from $to]
        lappend results [regexp "$name line $at column \\w+: '$to' (is not a plain decimal number|overflows to infinity)" [load $dir $cold]]
    }
    set results
} -result {1 1 1 1}

test capacitance_report-input-9 {a capacitance of zero fails} -body {
    set dir [tree]
    edit [results $dir $cold capacitance.tsv] {replace 4 0.005 0}
    load $dir $cold
} -match glob -result "error: */capacitance.tsv line 4 column capacitance_pf: '0' must be greater than zero"

test capacitance_report-input-10 {a row with a field too few fails with its line} -body {
    set dir [tree]
    edit [results $dir $cold clamps.tsv] {replace 3 "\t0.0022" ""}
    load $dir $cold
} -match glob -result "error: */clamps.tsv line 3 has 4 fields, the header has 5"

test capacitance_report-input-11 {a pin without the direct row of its Liberty case fails} -body {
    set dir [tree]
    edit [results $dir $cold capacitance.tsv] {drop "OE_N\tfall\tswitching\tdirect\t*"}
    load $dir $cold
} -match glob -result "error: */capacitance.tsv: pin OE_N fall switching (the Liberty's case) has a gate row (line 14) but no direct row"

test capacitance_report-input-12.1 {a missing small-signal table of PAD fails} -body {
    set dir [tree]
    file delete [results $dir $hot pad_ac.tsv]
    load $dir $hot
} -match glob -result "error: result table */build/results/gpiov2/tt_150C_1v80_3v30/pad_ac.tsv does not exist"

test capacitance_report-input-12.2 {a small-signal table of the other corner, or with a bias missing, fails} -body {
    set dir [tree]
    file copy -force [results $dir $cold pad_ac.tsv] [results $dir $hot pad_ac.tsv]
    set other [load $dir $hot]
    set dir [tree]
    edit [results $dir $cold pad_ac.tsv] {drop "*\tbuffer_off\t1.2\t*"}
    list $other [load $dir $cold]
} -match glob -result "{error: */pad_ac.tsv line 2 is of corner 'tt_025C_1v80_3v30', not tt_150C_1v80_3v30} {error: */pad_ac.tsv: case buffer_off has 33 biases, and bias 2 is 0.1 V where*}"

test capacitance_report-input-12 {PAD without the gate row of buffer_on fails} -body {
    set dir [tree]
    edit [results $dir $hot capacitance.tsv] {drop "PAD\trise\tbuffer_on\tgate\t*"}
    load $dir $hot
} -match glob -result "error: */capacitance.tsv: pin PAD rise buffer_on (the Liberty's case) has a direct row (line *) but no gate row"

test capacitance_report-input-13 {a core pin without held rows fails} -body {
    set dir [tree]
    edit [results $dir $cold capacitance.tsv] {drop "ENABLE_H\trise\theld\t*"}
    load $dir $cold
} -match glob -result "error: */capacitance.tsv: core pin ENABLE_H has no held row for the rise edge"

test capacitance_report-input-14 {PAD without buffer_off fails} -body {
    set dir [tree]
    edit [results $dir $cold capacitance.tsv] {drop "PAD\t*\tbuffer_off\t*"}
    load $dir $cold
} -match glob -result "error: */capacitance.tsv: PAD has no buffer_off row for the rise edge"

test capacitance_report-input-15 {a core pin without switching rows fails} -body {
    set dir [tree]
    edit [results $dir $cold capacitance.tsv] {drop "SLOW\tfall\tswitching\t*"}
    load $dir $cold
} -match glob -result "error: */capacitance.tsv: pin SLOW has no switching row (the Liberty's case) for the fall edge"

test capacitance_report-input-16 {a second row for one pin, edge, case and method fails} -body {
    set dir [tree]
    edit [results $dir $cold capacitance.tsv] {apply {{n line} {
        if {$n == 2} { return [list $line $line] }
        return [list $line]
    }}}
    load $dir $cold
} -match glob -result "error: */capacitance.tsv line 3: a second gate row for OUT rise switching (the first is line 2)"

test capacitance_report-input-17 {an unknown pin, edge, case or method fails} -body {
    set results {}
    foreach {from to} {OUT\t XPIN\t rise\t up\t switching\t buffer_on\t gate\t ideal\t} {
        set dir [tree]
        edit [results $dir $cold capacitance.tsv] [list replace 2 $from $to]
        lappend results [regexp {capacitance.tsv line 2: (pin|edge|case|method) '[A-Za-z_]+' } [load $dir $cold]]
    }
    set results
} -result {1 1 1 1}

test capacitance_report-input-18 {a core pin without its gate Miller row fails} -body {
    set dir [tree]
    edit [results $dir $cold miller.tsv] {drop "VTRIP_SEL\tfall\tgate\t*"}
    load $dir $cold
} -match glob -result "error: */miller.tsv: core pin VTRIP_SEL has no gate row for the fall edge"

test capacitance_report-input-19 {a Miller row that disagrees with capacitance.tsv fails} -body {
    set results {}
    foreach {from to what} {0.00500065 0.0050065 switching_pf 0.00012772 0.0001377 miller_pf 2.55407 2.6 miller_pct} {
        set dir [tree]
        edit [results $dir $hot miller.tsv] [list replace 2 $from $to]
        lappend results [regexp "miller.tsv line 2: $what" [load $dir $hot]]
    }
    set results
} -result {1 1 1}

test capacitance_report-input-20 {a clamp of PAD or a net clamped twice fails} -body {
    set dir [tree]
    edit [results $dir $cold clamps.tsv] {apply {{n line} {
        if {$n == 2} { return [list $line [join {PAD s1_pad 0 0.001 runs/x} \t]] }
        return [list $line]
    }}}
    set one [load $dir $cold]
    set dir [tree]
    edit [results $dir $cold clamps.tsv] {apply {{n line} {
        if {$n == 2} { return [list $line $line] }
        return [list $line]
    }}}
    list $one [load $dir $cold]
} -match glob -result "{error: */clamps.tsv line 3: pin 'PAD' is not a core-side pin} {error: */clamps.tsv line 3: net s1_out_1 of OUT is clamped twice (the first is line 2)}"

test capacitance_report-input-22 {a clamp of an unknown method, or a net twice in one run, fails} -body {
    set dir [tree]
    edit [results $dir $hot clamps.tsv] {replace 2 gate ideal}
    set one [load $dir $hot]
    set dir [tree]
    edit [results $dir $hot clamps.tsv] {apply {{n line} {
        if {$n == 2} { return [list $line $line] }
        return [list $line]
    }}}
    list $one [load $dir $hot]
} -match glob -result "{error: */clamps.tsv line 2: method 'ideal' is neither gate nor direct} {error: */clamps.tsv line 3: net s1_out_1 of OUT is clamped twice in the gate run (the first is line 2)}"

test capacitance_report-input-21 {an empty clamps.tsv is read as no clamped net} -body {
    set dir [tree]
    edit [results $dir $cold clamps.tsv] {apply {{n line} { expr {$n == 1 ? [list $line] : {}} }}}
    set text [report_text $dir]
    regexp -inline -line {^### tt_025C_1v80_3v30\n\nNo net is clamped at this corner\.$} \
        [string range $text [string first "## Clamps" $text] end]
} -result {{### tt_025C_1v80_3v30

No net is clamped at this corner.}}

puts "capacitance_report: figure"

test capacitance_report-figure-1 {the gnuplot script draws one bar series a class, titled with the run} -body {
    set counts [::gopad::capacitance_report::histogram {data 0.1 enable -0.1 mode 3.1 pad 0.2}]
    set script [::gopad::capacitance_report::gnuplot_script $counts /tmp/x.png {make check at commit abc1234 on 8 cores}]
    list [regexp -line {^set terminal png } $script] [regexp -line {^set output "/tmp/x.png"$} $script] \
        [regexp -line {^set title ".*\\nmake check at commit abc1234 on 8 cores"$} $script] \
        [regexp -all -line {^"[^"]+"( [0-9]+){4}$} $script] \
        [regexp -line {^"3.0 and above" 0 0 1 0$} $script] \
        [regexp -all {\$counts using [2-5]} $script] [regexp -all {title '(data|enable|mode|pad)'} $script]
} -result {1 1 1 14 1 4 4}

test capacitance_report-figure-2 {quotes and backslashes of the run are escaped} -body {
    ::gopad::capacitance_report::quote {run "a" \ b}
} -result {"run \"a\" \\ b"}

puts "capacitance_report: the command"

test capacitance_report-command-1 {the command writes the report and the PNG} -body {
    set dir [tree]
    set out [file join $dir reports capacitance.md]
    lassign [run_tool --root $dir --corners $cold,$hot --run "the test tree" $out] status output
    set png [file join $dir reports capacitance_errors.png]
    set f [open $png rb]
    set magic [read $f 8]
    close $f
    list $status [file exists $out] [expr {$magic eq "\x89PNG\r\n\x1a\n"}] \
        [regexp {capacitance_report: reading tt_150C_1v80_3v30} $output]
} -result {0 1 1 1}

test capacitance_report-command-2 {an error stops the command and names the file} -body {
    set dir [tree]
    file delete [file join $dir build liberty sky130_fd_io__top_gpiov2__$hot.lib]
    set out [file join $dir reports capacitance.md]
    lassign [run_tool --root $dir --corners $cold,$hot --run "the test tree" $out] status output
    list $status [regexp {capacitance_report: Liberty build/liberty/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.lib is missing} $output] \
        [file exists $out]
} -result {1 1 0}

test capacitance_report-command-3 {no report name is a usage error} -body {
    lindex [run_tool --root $scratch] 0
} -result 2

test capacitance_report-command-4 {an unknown option fails} -body {
    lassign [run_tool --bound 5 [file join $scratch x.md]] status output
    list $status [regexp {unknown option '--bound'} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
