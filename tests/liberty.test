# Liberty reader and writer tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gopad
source [file join $root pads gpiov2.tcl]
source [file join $root corners.tcl]

set pad [::gopad::pads::load gpiov2]
set cell [dict get $pad cell]
set cases [file join $root tests cases liberty]
set fixture [file join $root tests fixtures liberty gpiov2_tt_025C_pad_cut.lib]
set kitlib [file join [::gopad::kit::path io_lib] sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib]
set work [file join $root build tests liberty]
file delete -force $work
file mkdir $work

# Corners as corners.tcl gives them
proc corner {name} {
    set corner [dict get $::gopad::corners $name]
    dict set corner name $name
    return $corner
}
set c25 [corner tt_025C_1v80_3v30]
set c150 [corner tt_150C_1v80_3v30]

proc near {a b {relative 1e-6}} {
    expr {abs($a - $b) <= $relative * max(abs($a), abs($b), 1e-12)}
}

proc all_near {as bs {relative 1e-6}} {
    if {[llength $as] != [llength $bs]} {
        return 0
    }
    foreach a [concat {*}$as] b [concat {*}$bs] {
        if {![near $a $b $relative]} {
            return 0
        }
    }
    return 1
}

# A fresh copy of the result tables
proc results {name} {
    set dir [file join $::work $name tt_025C_1v80_3v30]
    file delete -force [file dirname $dir]
    file mkdir [file dirname $dir]
    file copy [file join $::cases tt_025C_1v80_3v30] $dir
    return $dir
}

# Rewrite the lines of a result table through a command prefix
proc edit {file command} {
    set f [open $file r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set out {}
    set n 0
    foreach line $lines {
        set new [{*}$command $n $line]
        if {$new ne "-"} {
            lappend out {*}$new
        }
        incr n
    }
    set f [open $file w]
    puts $f [join $out \n]
    close $f
}

# Rows of the test's own delay table: arc edge -> drive -> list of {slew load delay transition}
proc expected {arc edge} {
    set f [open [file join $::cases tt_025C_1v80_3v30 delay.tsv] r]
    gets $f
    set rows [dict create]
    while {[gets $f line] >= 0} {
        lassign [split $line \t] a pin type sense e drive slew load delay transition
        if {$a eq $arc && $e eq $edge} {
            dict lappend rows $drive [list $slew $load $delay $transition]
        }
    }
    close $f
    set index_1 {}
    set index_2 {}
    set delays {}
    set transitions {}
    foreach drive [lsort -integer [dict keys $rows]] {
        set points [lsort -real -index 1 [dict get $rows $drive]]
        set slews [lmap p $points {lindex $p 0}]
        lappend index_1 [expr {[tcl::mathop::+ {*}$slews] / double([llength $slews])}]
        set index_2 [lmap p $points {lindex $p 1}]
        lappend delays [lmap p $points {lindex $p 2}]
        lappend transitions [lmap p $points {lindex $p 3}]
    }
    return [dict create index_1 $index_1 index_2 $index_2 delay $delays transition $transitions]
}

# Timing group of a pin by related pin and type
proc timing_of {pins pin related type} {
    foreach timing [dict get $pins $pin timing] {
        if {[dict get $timing related_pin] eq $related && [dict get $timing timing_type] eq $type} {
            return $timing
        }
    }
    return {}
}

puts "liberty: kit Liberty reading"

test liberty-1.1 {header of the kit cut} -body {
    ::gopad::kit::header $fixture
} -result {time_unit 1ns voltage_unit 1V pulling_resistance_unit 1kohm capacitive_load_unit 1pf input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50 output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1 three_state_pullup_res 1 three_state_pulldn_res 1}

test liberty-1.2 {header with an item missing} -body {
    ::gopad::kit::header [file join $cases header_missing.lib]
} -returnCodes error -match glob -result {*header_missing.lib: the library header has no slew_derate_from_library}

test liberty-1.2.1 {a header threshold or pull of NaN, Inf or hexadecimal names its file and line} -body {
    set text [::tcltest::viewFile $fixture]
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_header_[pid]]
    file mkdir $dir
    set i 0
    set result [lmap {from to} {
        {input_threshold_pct_rise : 50.000000;} {input_threshold_pct_rise : NaN;}
        {three_state_pullup_res : "1";} {three_state_pullup_res : "Inf";}
        {slew_derate_from_library : 1.000000;} {slew_derate_from_library : 0x1;}
    } {
        set file [file join $dir header[incr i].lib]
        set f [open $file w]
        puts -nonewline $f [string map [list $from $to] $text]
        close $f
        catch {::gopad::kit::header $file} message
        file tail $message
    }]
    file delete -force $dir
    set result
} -result {{header1.lib line 49: input_threshold_pct_rise: 'NaN' is not a plain decimal number} {header2.lib line 58: three_state_pullup_res: 'Inf' is not a plain decimal number} {header3.lib line 57: slew_derate_from_library: '0x1' is not a plain decimal number}}

test liberty-1.3 {PAD of the kit cut} -body {
    set pins [::gopad::kit::liberty_pins $fixture $cell]
    set entry [dict get $pins PAD]
    list [dict get $entry direction] [dict get $entry capacitance] [dict get $entry three_state] \
        [dict get $entry function] [llength [dict get $entry timing]]
} -result {inout 1.117215 OE_N (OUT) 3}

test liberty-1.4 {OUT to PAD table of the kit cut} -body {
    set pins [::gopad::kit::liberty_pins $fixture $cell]
    set timing [timing_of $pins PAD OUT combinational]
    set table [dict get $timing tables cell_rise]
    list [dict get $timing when] [dict get $timing sdf_cond] \
        [lindex [dict get $table index_1] end] [lindex [dict get $table index_2] 0] \
        [lindex [dict get $table values] 0 0] [lindex [dict get $table values] end end]
} -result {{(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )} {OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0} 1.5 1.12721 3.0909335 40.583807}

test liberty-1.5 {disable of the kit cut has scalar transitions} -body {
    set pins [::gopad::kit::liberty_pins $fixture $cell]
    set timing [timing_of $pins PAD OE_N three_state_disable]
    list [dict get $timing timing_sense] [dict get $timing tables rise_transition] \
        [lindex [dict get $timing tables cell_fall values] 0 0]
} -result {positive_unate {scalar 1 value 0.0 template scalar} 2.2784232}

test liberty-1.6 {a kit table read at a point} -body {
    set pins [::gopad::kit::liberty_pins $fixture $cell]
    set table [dict get [timing_of $pins PAD OE_N three_state_enable] tables cell_rise]
    near [::gopad::table::lookup $table 0.26 1.17888] 3.3169618
} -result 1

test liberty-1.7 {the whole kit file parses in well under 2 s} -body {
    ::gopad::kit::liberty_cache_clear
    set start [clock milliseconds]
    set pins [::gopad::kit::liberty_pins $kitlib $cell]
    set took [expr {[clock milliseconds] - $start}]
    list [expr {$took < 1500}] [llength [dict keys $pins]] \
        [llength [dict get $pins PAD timing]] [dict get $pins {DM[1]} bus] \
        [dict get $pins {DM[1]} related_power_pin]
} -result {1 29 40 DM VCCD}

test liberty-1.8 {kit Liberty at its own corner} -body {
    set kit [::gopad::kit::liberty_for $pad tt_025C_1v80_3v30]
    list [file tail [dict get $kit file]] [dict get $kit exact]
} -result {sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib 1}

test liberty-1.9 {nearest kit corner to 150 C} -body {
    set kit [::gopad::kit::liberty_for $pad $c150]
    list [file tail [dict get $kit file]] [dict get $kit kit_corner] [dict get $kit exact] \
        [dict get $kit note]
} -result {sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib tt_tt_025C_1v80_3v30 0 {kit Liberty sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib is the nearest tt corner to tt_150C_1v80_3v30 (125 C apart)}}

test liberty-1.10 {nearest kit corner prefers the nearer temperature} -body {
    dict get [::gopad::kit::liberty_for $cell ss_090C_1v60_3v00] kit_corner
} -result ss_ss_100C_1v60_3v00

test liberty-1.11 {no kit Liberty for an unknown cell} -body {
    ::gopad::kit::liberty_for nokit tt_025C_1v80_3v30
} -returnCodes error -match glob -result {the kit ships no Liberty for nokit in *}

test liberty-1.12 {a corner name that cannot be read} -body {
    ::gopad::kit::liberty_for $cell tt_hot
} -returnCodes error -result {'tt_hot' is not a corner name such as tt_025C_1v80_3v30}

puts "liberty: garbled Liberty"

test liberty-2.1 {group never closed} -body {
    ::gopad::kit::read_liberty [file join $cases garbled_unclosed.lib]
} -returnCodes error -match glob -result {*garbled_unclosed.lib:2: group library (gopad_test_unclosed) is never closed*}

test liberty-2.2 {attribute without a colon} -body {
    ::gopad::kit::read_liberty [file join $cases garbled_colon.lib]
} -returnCodes error -match glob -result {*garbled_colon.lib:4: expected ':' or '(' after voltage_unit*}

test liberty-2.3 {comment never closed} -body {
    ::gopad::kit::read_liberty [file join $cases garbled_comment.lib]
} -returnCodes error -match glob -result {*garbled_comment.lib:3: comment is never closed}

test liberty-2.4 {table row short of a value} -body {
    ::gopad::kit::liberty_pins [file join $cases garbled_table.lib] c
} -returnCodes error -match glob -result {*cell_rise at line 8: table row 1 has 1 values for 2 index_2 points}

test liberty-2.7 {line numbers hold across continued lines} -body {
    ::gopad::kit::read_liberty [file join $cases continued.lib]
} -returnCodes error -match glob -result {*continued.lib:13: expected ':' or '(' after stray*}

test liberty-2.8 {an attribute may end at its line} -body {
    set file [file join $work continued.lib]
    set f [open [file join $cases continued.lib] r]
    set text [read $f]
    close $f
    set f [open $file w]
    puts -nonewline $f [string map {"\tstray\n" ""} $text]
    close $f
    set library [::gopad::kit::read_liberty $file]
    set cellgroup [lindex [::gopad::kit::liberty_groups $library cell] 0]
    list [::gopad::kit::liberty_attribute $library time_unit] \
        [::gopad::kit::liberty_complex $library capacitive_load_unit] \
        [::gopad::kit::liberty_complex $cellgroup values] [dict get $cellgroup line]
} -result {1ns {{1 pf}} {{{1, 2} {3, 4} {5, 6}}} 7}

test liberty-2.5 {missing Liberty file} -body {
    ::gopad::kit::read_liberty [file join $work none.lib]
} -returnCodes error -match glob -result {Liberty file * does not exist or cannot be read}

test liberty-2.6 {cell not in the file} -body {
    ::gopad::kit::liberty_pins $fixture nokit_cell
} -returnCodes error -match glob -result {*cell nokit_cell is defined 0 times, expected once}

puts "liberty: writing"

set good [results good]
set written [file join $work good $cell.lib]

test liberty-3.1 {write the test results} -body {
    ::gopad::liberty::write $pad $c25 $good $written
} -match glob -output "liberty: wrote *$cell.lib\n" -result *$cell.lib

test liberty-3.2 {header and names of the written file} -body {
    set library [::gopad::kit::read_liberty $written]
    set comment [::gopad::kit::liberty_attribute $library comment]
    list [dict get $library args] \
        [string match "Written by gopad liberty from the results in build/tests/liberty/good/tt_025C_1v80_3v30.*" $comment] \
        [string match "*header of sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib (kit corner tt_tt_025C_1v80_3v30)*" $comment] \
        [string match *extrapolation* $comment] \
        [dict get [::gopad::kit::header $written] capacitive_load_unit]
} -result {sky130_fd_io__top_gpiov2__tt_025C_1v80_3v30 1 1 0 1pf}

test liberty-3.3 {rails, operating conditions and area} -body {
    set library [::gopad::kit::read_liberty $written]
    set conditions [lindex [::gopad::kit::liberty_groups $library operating_conditions] 0]
    set libcell [lindex [::gopad::kit::liberty_groups $library cell] 0]
    list [llength [::gopad::kit::liberty_complex $library voltage_map]] \
        [lsearch -inline [::gopad::kit::liberty_complex $library voltage_map] {VDDIO_Q *}] \
        [dict get $conditions args] [::gopad::kit::liberty_attribute $conditions temperature] \
        [::gopad::kit::liberty_attribute $conditions voltage] \
        [::gopad::kit::liberty_attribute $libcell area] \
        [::gopad::kit::liberty_attribute $libcell dont_use] \
        [llength [::gopad::kit::liberty_groups $libcell pg_pin]]
} -result {10 {VDDIO_Q 3.3} tt_025C_1v80_3v30 25 1.8 16000 true 10}

test liberty-3.4 {pin capacitances from method gate, switching and PAD's buffer_on, never held or buffer_off} -body {
    set pins [::gopad::kit::liberty_pins $written $cell]
    list [dict get $pins PAD rise_capacitance] [dict get $pins PAD fall_capacitance] \
        [near [dict get $pins PAD capacitance] [expr {(1.2345 + 1.2556) / 2}]] \
        [dict get $pins OUT rise_capacitance] [dict get $pins OUT fall_capacitance]
} -result {1.2345 1.2556 1 0.0041 0.00447}

test liberty-3.5 {pins, bus and analog ports} -body {
    set pins [::gopad::kit::liberty_pins $written $cell]
    list [llength [dict keys $pins]] [dict get $pins {DM[0]} bus] [dict get $pins {DM[0]} direction] \
        [dict remove [dict get $pins PAD_A_NOESD_H] timing] \
        [dict remove [dict get $pins IN] timing] [dict get $pins PAD function] \
        [dict get $pins PAD three_state]
} -result {29 DM input {direction inout} {direction output related_power_pin VCCHIB related_ground_pin VSSD function PAD&!INP_DIS} OUT OE_N}

test liberty-3.6 {when and sdf_cond of the three arcs} -body {
    set pins [::gopad::kit::liberty_pins $written $cell]
    lmap timing [dict get $pins PAD timing] {
        list [dict get $timing related_pin] [dict get $timing timing_type] \
            [dict get $timing timing_sense] [dict get $timing when] [dict get $timing sdf_cond]
    }
} -result {{OUT combinational positive_unate {!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW & !INP_DIS} {OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 & INP_DIS==1'b0}} {OE_N three_state_enable negative_unate {DM[2] & DM[1] & !DM[0] & !SLOW & !INP_DIS} {DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 & INP_DIS==1'b0}} {OE_N three_state_disable positive_unate {DM[2] & DM[1] & !DM[0] & !SLOW & !INP_DIS} {DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 & INP_DIS==1'b0}}}

test liberty-3.7 {every table re-read as the results give it} -body {
    set pins [::gopad::kit::liberty_pins $written $cell]
    set bad {}
    foreach {arc related type} {out_pad OUT combinational oe_pad_enable OE_N three_state_enable} {
        set timing [timing_of $pins PAD $related $type]
        foreach edge {rise fall} {
            set want [expected $arc $edge]
            # The load index is the external load that the bench placed on PAD
            foreach {kind name} [list delay cell_$edge transition ${edge}_transition] {
                set table [dict get $timing tables $name]
                if {![all_near [dict get $table index_1] [dict get $want index_1]]
                    || ![all_near [dict get $table index_2] [dict get $want index_2]]
                    || ![all_near [dict get $table values] [dict get $want $kind]]} {
                    lappend bad $arc/$name
                }
            }
        }
    }
    set bad
} -result {}

test liberty-3.8 {disable tables: delays by edge, scalar zero transitions} -body {
    set pins [::gopad::kit::liberty_pins $written $cell]
    set timing [timing_of $pins PAD OE_N three_state_disable]
    set rise [expected oe_pad_disable rise]
    set fall [expected oe_pad_disable fall]
    list [all_near [dict get $timing tables cell_rise values] [dict get $rise delay]] \
        [all_near [dict get $timing tables cell_fall values] [dict get $fall delay]] \
        [all_near [dict get $timing tables cell_rise index_1] [dict get $rise index_1]] \
        [dict get $timing tables rise_transition value] [dict get $timing tables fall_transition value]
} -result {1 1 1 0.0 0.0}

test liberty-3.9 {corner values of a written table all differ} -body {
    set pins [::gopad::kit::liberty_pins $written $cell]
    set values [dict get [timing_of $pins PAD OUT combinational] tables cell_fall values]
    set corners [list [lindex $values 0 0] [lindex $values 0 end] [lindex $values end 0] [lindex $values end end]]
    llength [lsort -unique -real $corners]
} -result 4

test liberty-3.10 {a header in ps, fF and mV converts every value} -body {
    set file [file join $work good ps_ff.lib]
    ::gopad::liberty::write $pad $c25 $good $file -header [file join $cases header_ps_ff.lib]
    set pins [::gopad::kit::liberty_pins $file $cell]
    set header [::gopad::kit::header $file]
    set library [::gopad::kit::read_liberty $file]
    set table [dict get [timing_of $pins PAD OUT combinational] tables cell_rise]
    set want [expected out_pad rise]
    list [dict get $header time_unit] [dict get $header capacitive_load_unit] \
        [dict get $pins PAD rise_capacitance] [lmap v [dict get $table index_2] {format %g $v}] \
        [all_near [dict get $table index_1] [lmap v [dict get $want index_1] {expr {$v * 1000}}]] \
        [all_near [dict get $table values] [lmap row [dict get $want delay] {lmap v $row {expr {$v * 1000}}}]] \
        [lsearch -inline [::gopad::kit::liberty_complex $library voltage_map] {VDDIO *}] \
        [::gopad::kit::liberty_attribute [lindex [::gopad::kit::liberty_groups $library operating_conditions] 0] voltage]
} -output "liberty: wrote *\n" -match glob -result {1ps 1ff 1234.5 {5000 12000 30000} 1 1 {VDDIO 3300} 1800}

test liberty-3.11 {150 C, above the kit's hottest pad Liberty, is flagged as model extrapolation} -body {
    set file [file join $work good hot.lib]
    ::gopad::liberty::write $pad $c150 $good $file
    set library [::gopad::kit::read_liberty $file]
    set comment [::gopad::kit::liberty_attribute $library comment]
    list [string match "*Model extrapolation: 150 C lies outside -40 to 100 C, the temperatures of the kit's Liberty files of sky130_fd_io__top_gpiov2." $comment] \
        [string match "*(kit corner tt_tt_025C_1v80_3v30, the nearest shipped one)*" $comment] \
        [dict get $library args]
} -output "liberty: wrote *\n" -match glob -result {1 1 sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30}

test liberty-3.11.1 {25 C and 125 C: one inside the kit's temperatures, one just past them} -body {
    set cool [file join $work good cool.lib]
    set warm [file join $work good warm.lib]
    ::gopad::liberty::write $pad $c25 $good $cool
    ::gopad::liberty::write $pad [corner tt_125C_1v80_3v30] $good $warm
    lmap file [list $cool $warm] {
        string match "*Model extrapolation*" [::gopad::kit::liberty_attribute [::gopad::kit::read_liberty $file] comment]
    }
} -output "liberty: wrote *\nliberty: wrote *\n" -match glob -result {0 1}

test liberty-3.11.2 {the kit's temperature span of the pad, and of a pad it lacks} -body {
    list [::gopad::kit::liberty_span sky130_fd_io__top_gpiov2] \
        [catch {::gopad::kit::liberty_span nokit_pad} message] [string match "the kit ships no Liberty for nokit_pad in *" $message]
} -result {{-40 100} 1 1}

test liberty-3.12 {area from another LEF} -body {
    set file [file join $work good small_lef.lib]
    ::gopad::liberty::write $pad $c25 $good $file -lef [file join $cases small.lef]
    set libcell [lindex [::gopad::kit::liberty_groups [::gopad::kit::read_liberty $file] cell] 0]
    ::gopad::kit::liberty_attribute $libcell area
} -output "liberty: wrote *\n" -match glob -result 500

test liberty-3.13 {a LEF macro without SIZE} -body {
    ::gopad::liberty::write $pad $c25 $good [file join $work good x.lib] -lef [file join $cases nosize.lef]
} -returnCodes error -match glob -result {LEF *nosize.lef: MACRO sky130_fd_io__top_gpiov2 has no SIZE}

puts "liberty: leaving out"

test liberty-4.1 {leave out an arc} -body {
    set file [file join $work good leave_arc.lib]
    ::gopad::liberty::write $pad $c25 $good $file -leave_out oe_pad_disable
    set pins [::gopad::kit::liberty_pins $file $cell]
    lmap timing [dict get $pins PAD timing] {dict get $timing timing_type}
} -output "liberty: left out oe_pad_disable of $cell at tt_025C_1v80_3v30\nliberty: wrote *\n" \
  -match glob -result {combinational three_state_enable}

test liberty-4.2 {leave out one table} -body {
    set file [file join $work good leave_table.lib]
    ::gopad::liberty::write $pad $c25 $good $file -leave_out out_pad/cell_rise
    set pins [::gopad::kit::liberty_pins $file $cell]
    lsort [dict keys [dict get [timing_of $pins PAD OUT combinational] tables]]
} -output "liberty: left out out_pad/cell_rise of *\nliberty: wrote *\n" -match glob \
  -result {cell_fall fall_transition rise_transition}

test liberty-4.3 {leave out a pin capacitance} -body {
    set file [file join $work good leave_cap.lib]
    ::gopad::liberty::write $pad $c25 $good $file -leave_out capacitance/HLD_H_N
    set pins [::gopad::kit::liberty_pins $file $cell]
    list [dict exists $pins HLD_H_N capacitance] [dict exists $pins ENABLE_H capacitance]
} -output "liberty: left out capacitance/HLD_H_N of *\nliberty: wrote *\n" -match glob -result {0 1}

test liberty-4.4 {leave out the corner removes the old file} -body {
    set file [file join $work good leave_corner.lib]
    ::gopad::liberty::write $pad $c25 $good $file
    set result [::gopad::liberty::write $pad $c25 $good $file -leave_out corner]
    list $result [file exists $file]
} -output "liberty: wrote *\nliberty: left out corner tt_025C_1v80_3v30 of $cell (removed the old *)\n" \
  -match glob -result {{} 0}

test liberty-4.5 {an unknown leave-out name} -body {
    ::gopad::liberty::write $pad $c25 $good [file join $work good x.lib] -leave_out out_pad/cell_up
} -returnCodes error -match glob -result {-leave_out: 'out_pad/cell_up' is not corner, an arc*}

test liberty-4.6 {an arc left out may have no rows} -body {
    set dir [results no_disable]
    edit [file join $dir delay.tsv] {apply {{n line} {
        expr {[string match oe_pad_disable* $line] ? "-" : [list $line]}
    }}}
    ::gopad::liberty::write $pad $c25 $dir [file join $work no_disable x.lib] -leave_out oe_pad_disable
} -output "liberty: left out oe_pad_disable *\nliberty: wrote *\n" -match glob -result *x.lib

test liberty-4.7 {an arc left out may miss a point} -body {
    set dir [results hole_disable]
    edit [file join $dir delay.tsv] {apply {{n line} {
        expr {[string match "oe_pad_disable\t*\trise\t1\t*" $line] ? "-" : [list $line]}
    }}}
    ::gopad::liberty::write $pad $c25 $dir [file join $work hole_disable x.lib] -leave_out oe_pad_disable
} -output "liberty: left out oe_pad_disable *\nliberty: wrote *\n" -match glob -result *x.lib

test liberty-4.8 {the same hole fails when the arc is kept} -body {
    ::gopad::liberty::write $pad $c25 [file join $work hole_disable tt_025C_1v80_3v30] [file join $work hole_disable y.lib]
} -returnCodes error -match glob -result {*delay.tsv: arc oe_pad_disable rise has drives 0, 2, not 0 to 2}

test liberty-4.9 {a table on other loads than the rest} -body {
    set dir [results other_loads]
    edit [file join $dir delay.tsv] {apply {{n line} {
        expr {[string match "oe_pad_enable\t*\tfall\t*\t30\t*" $line] ? "-" : [list $line]}
    }}}
    ::gopad::liberty::write $pad $c25 $dir [file join $work other_loads x.lib]
} -returnCodes error -match glob -result {*delay.tsv: arc oe_pad_enable fall has 3 drives and loads 5, 12 pF, but arc out_pad rise has 3 drives and loads 5, 12, 30 pF}

puts "liberty: missing and garbled results"

test liberty-5.1 {missing delay.tsv} -body {
    set dir [results no_delay]
    file delete [file join $dir delay.tsv]
    ::gopad::liberty::write $pad $c25 $dir [file join $work no_delay x.lib]
} -returnCodes error -match glob -result {result table *no_delay/tt_025C_1v80_3v30/delay.tsv does not exist}

test liberty-5.2 {missing capacitance.tsv} -body {
    set dir [results no_capacitance]
    file delete [file join $dir capacitance.tsv]
    ::gopad::liberty::write $pad $c25 $dir [file join $work no_capacitance x.lib]
} -returnCodes error -match glob -result {result table *capacitance.tsv does not exist}

test liberty-5.3 {missing column} -body {
    set dir [results no_column]
    edit [file join $dir delay.tsv] {apply {{n line} {
        list [join [lreplace [split $line \t] 7 7] \t]
    }}}
    ::gopad::liberty::write $pad $c25 $dir [file join $work no_column x.lib]
} -returnCodes error -match glob -result {*delay.tsv has no column 'load_pf' (header: *)}

test liberty-5.4 {a delay that is not a number} -body {
    set dir [results not_number]
    edit [file join $dir delay.tsv] {apply {{n line} {
        expr {$n == 5 ? [list [join [lreplace [split $line \t] 8 8 failed] \t]] : [list $line]}
    }}}
    ::gopad::liberty::write $pad $c25 $dir [file join $work not_number x.lib]
} -returnCodes error -match glob -result {*delay.tsv line 6 column delay_ns: 'failed' is not a plain decimal number}

test liberty-5.5 {a point of the grid missing} -body {
    set dir [results missing_point]
    edit [file join $dir delay.tsv] {apply {{n line} {
        expr {$n == 5 ? "-" : [list $line]}
    }}}
    ::gopad::liberty::write $pad $c25 $dir [file join $work missing_point x.lib]
} -returnCodes error -match glob -result {*delay.tsv: arc out_pad rise drive 1 has no point at load 12 pF}

test liberty-5.6 {a point given twice} -body {
    set dir [results duplicate_point]
    edit [file join $dir delay.tsv] {apply {{n line} {
        expr {$n == 5 ? [list $line $line] : [list $line]}
    }}}
    ::gopad::liberty::write $pad $c25 $dir [file join $work duplicate_point x.lib]
} -returnCodes error -match glob -result {*delay.tsv:7: arc out_pad rise drive 1 load 12 pF is given twice (first at line 6)}

# Set the slew of one row's first load so that the row spreads by a given fraction
proc spread_row {dir fraction} {
    edit [file join $dir delay.tsv] [list apply {{fraction n line} {
        set fields [split $line \t]
        if {$n == 4} {
            # Drive 1 of out_pad rise: slews 0.41, 0.41123, 0.41246 ns
            lset fields 6 [expr {0.41246 - $fraction * 0.41123}]
        }
        list [join $fields \t]
    }} $fraction]
}

test liberty-5.7 {slews of a row spread just over 2%} -body {
    set dir [results spread_over]
    spread_row $dir 0.0205
    ::gopad::liberty::write $pad $c25 $dir [file join $work spread_over x.lib]
} -returnCodes error -match glob -result {*arc out_pad rise drive 1: slews * ns spread by more than 2% of their mean*}

test liberty-5.8 {slews of a row spread just under 2%} -body {
    set dir [results spread_under]
    spread_row $dir 0.0195
    ::gopad::liberty::write $pad $c25 $dir [file join $work spread_under x.lib]
} -output "liberty: wrote *\n" -match glob -result *x.lib

test liberty-5.9 {a disable transition that is not zero} -body {
    set dir [results disable_transition]
    edit [file join $dir delay.tsv] {apply {{n line} {
        set fields [split $line \t]
        if {[lindex $fields 0] eq "oe_pad_disable" && [lindex $fields 5] == 2} {
            lset fields 9 0.01
        }
        list [join $fields \t]
    }}}
    ::gopad::liberty::write $pad $c25 $dir [file join $work disable_transition x.lib]
} -returnCodes error -match glob -result {*a three_state_disable transition must be 0, not 0.01}

test liberty-5.10 {a row of the wrong related pin} -body {
    set dir [results related]
    edit [file join $dir delay.tsv] {apply {{n line} {
        expr {$n == 3 ? [list [string map {OUT OE_N} $line]] : [list $line]}
    }}}
    ::gopad::liberty::write $pad $c25 $dir [file join $work related x.lib]
} -returnCodes error -match glob -result {*delay.tsv:4: arc out_pad has related_pin OE_N, expected OUT}

test liberty-5.11 {an unknown arc} -body {
    set dir [results unknown_arc]
    edit [file join $dir delay.tsv] {apply {{n line} {
        expr {$n == 3 ? [list [string map {out_pad out_in} $line]] : [list $line]}
    }}}
    ::gopad::liberty::write $pad $c25 $dir [file join $work unknown_arc x.lib]
} -returnCodes error -match glob -result {*delay.tsv:4: unknown arc 'out_in'*}

test liberty-5.12 {an arc with no rows at all} -body {
    set dir [results no_enable]
    edit [file join $dir delay.tsv] {apply {{n line} {
        expr {[string match oe_pad_enable* $line] ? "-" : [list $line]}
    }}}
    ::gopad::liberty::write $pad $c25 $dir [file join $work no_enable x.lib]
} -returnCodes error -match glob -result {*delay.tsv: arc oe_pad_enable has no rise rows}

test liberty-5.13 {a pin capacitance missing} -body {
    set dir [results no_pin]
    edit [file join $dir capacitance.tsv] {apply {{n line} {
        expr {[string match "SLOW\tfall\tswitching\tgate*" $line] ? "-" : [list $line]}
    }}}
    ::gopad::liberty::write $pad $c25 $dir [file join $work no_pin x.lib]
} -returnCodes error -match glob -result {*capacitance.tsv: pin SLOW has no fall capacitance of method gate, case switching}

test liberty-5.14 {a pin capacitance given twice} -body {
    set dir [results twice_pin]
    edit [file join $dir capacitance.tsv] {apply {{n line} {
        expr {[string match "SLOW\tfall\tswitching\tgate*" $line] ? [list $line $line] : [list $line]}
    }}}
    ::gopad::liberty::write $pad $c25 $dir [file join $work twice_pin x.lib]
} -returnCodes error -match glob -result {*capacitance.tsv:*: pin SLOW fall (method gate, case switching) is given twice}

test liberty-5.14.1 {a capacitance row of an unknown case} -body {
    set dir [results unknown_case]
    edit [file join $dir capacitance.tsv] {apply {{n line} {
        expr {[string match "SLOW\tfall\tswitching\tgate*" $line] ? [list [string map {switching clamped} $line]] : [list $line]}
    }}}
    ::gopad::liberty::write $pad $c25 $dir [file join $work unknown_case x.lib]
} -returnCodes error -match glob -result {*capacitance.tsv:*: case is 'clamped', not switching, held, buffer_on or buffer_off}

test liberty-5.14.2 {PAD without its buffer_on rows has no Liberty value, though buffer_off rows exist} -body {
    set dir [results no_buffer_on]
    edit [file join $dir capacitance.tsv] {apply {{n line} {
        expr {[string match "PAD\trise\tbuffer_on\tgate*" $line] ? "-" : [list $line]}
    }}}
    ::gopad::liberty::write $pad $c25 $dir [file join $work no_buffer_on x.lib]
} -returnCodes error -match glob -result {*capacitance.tsv: pin PAD has no rise capacitance of method gate, case buffer_on}

test liberty-5.15 {a capacitance row of an unknown pin} -body {
    set dir [results unknown_pin]
    edit [file join $dir capacitance.tsv] {apply {{n line} {
        expr {$n == 1 ? [list [string map {OUT OUTX} $line]] : [list $line]}
    }}}
    ::gopad::liberty::write $pad $c25 $dir [file join $work unknown_pin x.lib]
} -returnCodes error -match glob -result {*capacitance.tsv:2: pin 'OUTX' is not a pin of sky130_fd_io__top_gpiov2}

test liberty-5.16 {a corner whose values do not match its name} -body {
    ::gopad::liberty::write $pad [dict replace $c150 temp 25] $good [file join $work good x.lib]
} -returnCodes error -result {corner tt_150C_1v80_3v30: temp 25 does not match the name}

test liberty-5.17 {a row with a field missing} -body {
    set dir [results short_row]
    edit [file join $dir delay.tsv] {apply {{n line} {
        expr {$n == 2 ? [list [join [lrange [split $line \t] 0 end-1] \t]] : [list $line]}
    }}}
    ::gopad::liberty::write $pad $c25 $dir [file join $work short_row x.lib]
} -returnCodes error -match glob -result {*delay.tsv line 3 has 10 fields, the header has 11}

# Replace one field of a line of delay.tsv
proc set_field {dir line column value} {
    edit [file join $dir delay.tsv] [list apply {{line column value n text} {
        expr {$n == $line ? [list [join [lreplace [split $text \t] $column $column $value] \t]] : [list $text]}
    }} $line $column $value]
}

foreach {id column value message} {
    5.18 8 NaN       {*delay.tsv line 6 column delay_ns: 'NaN' is not a plain decimal number}
    5.19 8 0x1       {*delay.tsv line 6 column delay_ns: '0x1' is not a plain decimal number}
    5.20 8 { 1.25}   {*delay.tsv line 6 column delay_ns: ' 1.25' is not a plain decimal number}
    5.21 7 1e999     {*delay.tsv line 6 column load_pf: '1e999' overflows to infinity}
    5.22 5 1.5       {*delay.tsv:6: drive: '1.5' is not a whole number}
    5.23 5 -1        {*delay.tsv:6: drive: '-1' must not be negative}
} {
    test liberty-$id "a field of [list $value] fails" -body {
        set dir [results field_[string map {. _} $id]]
        set_field $dir 5 $column $value
        ::gopad::liberty::write $pad $c25 $dir [file join $work field x.lib]
    } -returnCodes error -match glob -result $message
}

test liberty-5.24 {a drive of 01 reads as drive 1} -body {
    set dir [results drive_01]
    set_field $dir 5 5 01
    ::gopad::liberty::write $pad $c25 $dir [file join $work drive_01 x.lib]
    # The comment names the results folder, which differs
    set texts [lmap file [list [file join $work drive_01 x.lib] $written] {
        regsub -line {^\s*comment : .*$} [::tcltest::viewFile $file] {}
    }]
    expr {[lindex $texts 0] eq [lindex $texts 1]}
} -output "liberty: wrote *\n" -match glob -result 1

test liberty-5.25 {a delay table whose last line was cut short fails} -body {
    set dir [results cut]
    set f [open [file join $dir delay.tsv] r]
    set text [read $f]
    close $f
    set f [open [file join $dir delay.tsv] w]
    puts -nonewline $f [string range $text 0 end-3]
    close $f
    ::gopad::liberty::write $pad $c25 $dir [file join $work cut x.lib]
} -returnCodes error -match glob -result {*delay.tsv line *: the last line has no newline, the result table was cut short}

puts "liberty: options of the writer"

foreach {id arguments message} {
    7.1 {-leave_out}                        {option '-leave_out' needs a value}
    7.2 {-leave_out {}}                     {option '-leave_out' needs a value, it was given an empty one}
    7.3 {-leave_out out_pad -leave_out oe_pad_enable} {option '-leave_out' is given twice}
    7.4 {-leaveout out_pad}                 {unknown option '-leaveout' (options: --header, --leave-out, --lef)}
    7.5 {out_pad}                           {unexpected argument 'out_pad' (options: --header, --leave-out, --lef)}
} {
    test liberty-$id "write refuses [list $arguments]" -body {
        ::gopad::liberty::write $pad $c25 $good [file join $work options x.lib] {*}$arguments
    } -returnCodes error -result $message
}

test liberty-7.6 {a LEF SIZE that is not a plain number fails} -body {
    set lef [file join $work options hex.lef]
    file mkdir [file dirname $lef]
    set f [open $lef w]
    puts $f [string map {12.500 0x0C} [::tcltest::viewFile [file join $cases small.lef]]]
    close $f
    ::gopad::liberty::write $pad $c25 $good [file join $work options x.lib] -lef $lef
} -returnCodes error -match glob -result {LEF *hex.lef: MACRO sky130_fd_io__top_gpiov2 SIZE width: '0x0C' is not a plain decimal number}

puts "liberty: OpenSTA and Yosys on a written file"

# OpenSTA and Yosys must be on the PATH; a missing tool fails these tests
set stafile [file join $work tools sky130_fd_io__top_gpiov2__tt_025C_1v80_3v30.lib]
file mkdir [file dirname $stafile]
::gopad::liberty::write $pad $c25 $good $stafile

test liberty-6.1 {OpenSTA reads the written file with no warning} -body {
    set env(GOPAD_LIBERTY) $stafile
    set code [catch {exec sta -no_init -no_splash -exit [file join $root sta read_all.tcl] 2>@1} out]
    unset env(GOPAD_LIBERTY)
    list $code [regexp -line {^(Warning|Error)} $out] [string match "*1 Liberty file(s) read with no warning*" $out]
} -result {0 0 1}

test liberty-6.2 {read_all fails on an OpenSTA warning} -body {
    set warn [file join $work tools warn sky130_fd_io__top_gpiov2__tt_025C_1v80_3v30.lib]
    file mkdir [file dirname $warn]
    set f [open $stafile r]
    set text [read $f]
    close $f
    set f [open $warn w]
    puts -nonewline $f [string map {"delay_model : table_lookup;" "delay_model : table_lookup;\n  default_fanout_load : 0.0;"} $text]
    close $f
    set env(GOPAD_LIBERTY) $warn
    set code [catch {exec sta -no_init -no_splash -exit [file join $root sta read_all.tcl] 2>@1} out]
    unset env(GOPAD_LIBERTY)
    list $code [string match "*Warning*default_fanout_load*1 of 1 Liberty file(s) failed*" $out]
} -result {1 1}

test liberty-6.3 {read_all fails with no Liberty at all} -body {
    set env(GOPAD_LIBERTY) ""
    set code [catch {exec sta -no_init -no_splash -exit [file join $root sta read_all.tcl] 2>@1} out]
    unset env(GOPAD_LIBERTY)
    list $code [string match "read_all: no Liberty found in GOPAD_LIBERTY*" $out]
} -result {1 1}

test liberty-6.4 {OpenSTA reads disable cell_rise as 0Z and enable cell_rise as Z1} -body {
    set script [file join $work tools edges.tcl]
    set f [open $script w]
    puts $f [list read_liberty $stafile]
    puts $f [list read_verilog [file join $root synth pad_top.v]]
    puts $f "link_design pad_top"
    puts $f "report_edges -from \[get_pins u_pad/OE_N\] -to \[get_pins u_pad/PAD\]"
    close $f
    set out [exec sta -no_init -no_splash -exit $script 2>@1]

    # With no slew the test tables give disable rise 1.30 and fall 1.47, and enable rise
    # 2.47 and fall 2.65, read below their first point at PAD's own capacitance, which OpenSTA
    # adds to the net: 2.7235 - 3.7655 pF x 0.0611 ns/pF at drive 0 is 2.493 ns, and the
    # slew axis takes it to 2.47 ns at no slew
    list [regexp {\^ -> 0Z 1\.30} $out] [regexp {\^ -> 1Z 1\.47} $out] \
        [regexp {v -> Z1 2\.47} $out] [regexp {v -> Z0 2\.65} $out]
} -result {1 1 1 1}

test liberty-6.5 {Yosys maps the pad against the written file} -body {
    set here [pwd]
    cd $root
    set code [catch {exec yosys -q -p "read_liberty -lib $stafile; script synth/map.ys" 2>@1} out]
    cd $here
    list $code $out
} -result {0 {}}

test liberty-6.6 {Yosys fails when the cell is missing} -body {
    set other [file join $work tools other.lib]
    set f [open $stafile r]
    set text [read $f]
    close $f
    set f [open $other w]
    puts -nonewline $f [string map [list "cell (\"$cell\")" "cell (\"nokit_cell\")"] $text]
    close $f
    set here [pwd]
    cd $root
    set code [catch {exec yosys -q -p "read_liberty -lib $other; script synth/map.ys" 2>@1} out]
    cd $here
    list $code [string match "*sky130_fd_io__top_gpiov2*is not part of the design*" $out]
} -result {1 1}

file delete -force $work
cleanupTests
