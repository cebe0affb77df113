# Bench tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gopad
source [file join $root corners.tcl]
source [file join $root pads gpiov2.tcl]
set cases [file join $root tests cases bench]
set pad [::gopad::pads::load gpiov2]

# Measures of one delay point, in seconds and amperes, with a driver that holds PAD
proc point_values {k args} {
    set values [dict create]
    foreach name [::gopad::bench::delay_names $k] {
        dict set values $name 1e-9
    }
    dict set values i_dis_high_$k -3.2e-3
    dict set values i_dis_low_$k 3.2e-3
    foreach {name value} $args {
        dict set values ${name}_$k $value
    }
    return $values
}

puts "bench: deck text"

test bench-1.1 {a field left in a template is an error} -body {
    ::gopad::bench::fill delay.sp {CELL x}
} -returnCodes error -match glob -result {deck template delay.sp: field * was not filled}

test bench-1.2 {driven pins get their own nets, off-path pins their values, analog ports stay open} -body {
    set line [::gopad::bench::dut $pad {OUT OE_N PAD}]
    set words [lrange $line 1 end-1]
    set ports [dict get $pad ports]
    set at [lambda {port} {lindex $::words [lsearch -exact $::ports $port]}]
    list [llength $words] [llength $ports] \
        [apply $at OUT] [apply $at PAD] [apply $at {DM[2]}] [apply $at {DM[0]}] [apply $at HLD_H_N] \
        [apply $at ENABLE_VDDA_H] [apply $at PAD_A_NOESD_H] [apply $at AMUXBUS_A] [apply $at VDDIO]
} -setup {
    proc lambda {args body} { list $args $body }
} -result {39 39 out pad vccd vssd vddio vssa open_pad_a_noesd_h open_amuxbus_a vddio}

test bench-1.3 {times are SPICE text to 10 fs} -body {
    list [::gopad::bench::ns 101.0467] [::gopad::bench::ns 1234.5]
} -result {101.04670n 1234.50000n}

test bench-1.4 {events of the delay bench come in order and leave room for the load} -body {
    set a [::gopad::bench::delay_times 5]
    set b [::gopad::bench::delay_times 30]
    set order 1
    foreach t {a b} {
        set prev 0
        foreach key {e1 e2 e3 e4 e5 e6 e7 stop} {
            if {[dict get [set $t] $key] <= $prev} { set order 0 }
            set prev [dict get [set $t] $key]
        }
    }
    list $order [expr {[dict get $b e3] - [dict get $b e2] > [dict get $a e3] - [dict get $a e2]}] \
        [expr {[dict get $b lead] > [dict get $a lead]}] \
        [expr {[dict get $b e4] - [dict get $b lead] > [dict get $b e3] + 0.4 * 30}]
} -result {1 1 1 1}

puts "bench: delay rows"

test bench-2.1 {disable edges go to the table of the PAD level left behind} -body {
    set rows [::gopad::bench::delay_rows run 5 {0} [point_values 0 d_dis_high 1.3e-9 d_dis_low 1.4e-9] 3.3 1000]
    lmap row $rows {if {[lindex $row 0] ne "oe_pad_disable"} continue; list [lindex $row 4] [lindex $row 8] [lindex $row 9]}
} -result {{fall 1.3 0} {rise 1.4 0}}

test bench-2.2 {a driver that does not hold PAD high before the disable is an error} -body {
    ::gopad::bench::delay_rows run 5 {0} [point_values 0 i_dis_high -1.0e-3] 3.3 1000
} -returnCodes error -match glob -result {run run drive 0: VDDIO current before the disable edge is -1.0e-3 A*}

test bench-2.3 {a driver that does not hold PAD low before the disable is an error} -body {
    ::gopad::bench::delay_rows run 5 {0} [point_values 0 i_dis_low 1.0e-3] 3.3 1000
} -returnCodes error -match glob -result {*VSSIO current before the disable edge is 1.0e-3 A*}

test bench-2.4 {a current of the wrong sign is an error} -body {
    ::gopad::bench::delay_rows run 5 {0} [point_values 0 i_dis_high 3.2e-3] 3.3 1000
} -returnCodes error -match glob -result {*VDDIO current*}

test bench-2.5 {a negative time is an error} -body {
    ::gopad::bench::delay_rows run 5 {0} [point_values 0 d_out_rise -1e-10] 3.3 1000
} -returnCodes error -match glob -result {run run: negative time *out_pad rise drive 0}

test bench-2.6 {PAD is free from the OE_N crossing plus the disable delay to the reading} -body {
    set times [::gopad::bench::delay_times 5]
    set e4 [dict get $times e4]
    set values [point_values 0 tc_dis_high [expr {($e4 + 0.3) * 1e-9}] d_dis_high 1.2e-9 \
        tc_dis_low [expr {([dict get $times e7] + 0.3) * 1e-9}] d_dis_low 1.5e-9 \
        vb_dis_high 3.2 ve_dis_high 1.7 vb_dis_low 0.05 ve_dis_low 1.5]
    lmap row [::gopad::bench::release_rows run 5 {0} $values $times 3.3 1000] {lrange $row 0 5}
} -result {{high 0 5 3.2 1.7 3.4} {low 0 5 0.05 1.5 3.1}}

test bench-2.7 {a driver that lets go after the window is an error} -body {
    set times [::gopad::bench::delay_times 5]
    set values [point_values 0 tc_dis_high [expr {([dict get $times e4] + 0.3) * 1e-9}] d_dis_high 6e-9 \
        tc_dis_low [expr {([dict get $times e7] + 0.3) * 1e-9}] d_dis_low 1.5e-9]
    ::gopad::bench::release_rows run 5 {0} $values $times 3.3 1000
} -returnCodes error -match glob -result {*lets PAD go only after the window of the high disable edge}

puts "bench: capacitance rows"

test bench-3.1 {charge over swing, in pF, with the later charge apart} -body {
    set edges [dict create out_rise {OUT rise 1.0}]
    set values [dict create vb_out_rise 0 va_out_rise 1.8 ts_out_rise 1.2e-9 q_out_rise 18e-15 \
        ql_out_rise 1e-15 s_out_rise 4e-11]
    lrange [lindex [::gopad::bench::capacitance_rows run gate $edges $values] 0] 0 8
} -result {OUT rise gate 1.8 0.018 0.01 0.2 0.001 0.04}

test bench-3.2 {a rising edge with negative charge is an error} -body {
    set edges [dict create out_rise {OUT rise 1.0}]
    set values [dict create vb_out_rise 0 va_out_rise 1.8 ts_out_rise 1.2e-9 q_out_rise -18e-15 \
        ql_out_rise 0 s_out_rise 4e-11]
    ::gopad::bench::capacitance_rows run gate $edges $values
} -returnCodes error -match glob -result {run run: pin OUT rise edge has swing 1.8 V and charge -18e-15 C*}

test bench-3.3 {a falling edge that rises is an error} -body {
    set edges [dict create out_fall {OUT fall 1.0}]
    set values [dict create vb_out_fall 0 va_out_fall 1.8 ts_out_fall 1.2e-9 q_out_fall -18e-15 \
        ql_out_fall 0 s_out_fall 4e-11]
    ::gopad::bench::capacitance_rows run gate $edges $values
} -returnCodes error -match glob -result {*pin OUT fall edge has swing 1.8 V*}

test bench-3.4 {the direct deck needs the characterisation window} -body {
    set th {delay_pct 50 slew_lower_pct 20 slew_upper_pct 80 pull_ohm 1000}
    ::gopad::bench::capacitance_deck $pad [::gopad::build::corner tt_025C_1v80_3v30] core direct {} $th \
        {pad p.sp driver d.sp driver_cell sky130_fd_sc_hd__buf_4}
} -returnCodes error -match glob -result {no characterisation window for * run the gate method first}

test bench-3.5 {the charge meter reads a 5 fF capacitor as 9 fC over 1.8 V, both edges} -body {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_meter_[pid]]
    set deck [join [list "* charge meter against a hand calculation" \
        "vin drv 0 pwl(0 0 1n 0 1.05n 1.8 5n 1.8 5.05n 0)" "vs_pin drv pin 0" "cpin pin 0 5f" \
        "vqref qref 0 1e6" {*}[::gopad::bench::meter pin vs_pin] \
        ".control" "tran 100p 9n" "let qd_pin = v(q_pin) - v(qref)" \
        "meas tran a find qd_pin at=1n" "meas tran b find qd_pin at=4.9n" "meas tran c find qd_pin at=8.9n" \
        "let rise = (b - a) * 1e-12" "let fall = (c - b) * 1e-12" \
        {echo "rise = $&rise" >> measures.txt} {echo "fall = $&fall" >> measures.txt} ".endc" ".end"] \n]
    set ::env(GOPAD_JOBS) 1
    ::gopad::pool::run "meter" [list [dict create name meter dir $dir deck $deck cost 1]]
    set values [::gopad::measure::read_run $dir {rise fall}]
    file delete -force $dir
    # Hand calculation: Q = C V = 5 fF * 1.8 V = 9 fC, within 0.1%
    list [expr {abs([dict get $values rise] - 9e-15) < 9e-18}] [expr {abs([dict get $values fall] + 9e-15) < 9e-18}]
} -output * -match glob -result {1 1}

test bench-3.6 {the meter of a source on the pin reads the same 9 fC, both edges, with KLU} -body {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_meter_[pid]]
    set deck [join [list "* charge meter of a source on the pin against a hand calculation" \
        "vin_pin pin 0 pwl(0 0 1n 0 1.05n 1.8 5n 1.8 5.05n 0)" "cpin pin 0 5f" ".option klu" \
        "vqref qref 0 1e6" {*}[::gopad::bench::meter pin vin_pin -1] \
        ".control" "tran 100p 9n" "let qd_pin = v(q_pin) - v(qref)" \
        "meas tran a find qd_pin at=1n" "meas tran b find qd_pin at=4.9n" "meas tran c find qd_pin at=8.9n" \
        "let rise = (b - a) * 1e-12" "let fall = (c - b) * 1e-12" \
        {echo "rise = $&rise" >> measures.txt} {echo "fall = $&fall" >> measures.txt} ".endc" ".end"] \n]
    set ::env(GOPAD_JOBS) 1
    ::gopad::pool::run "meter" [list [dict create name meter dir $dir deck $deck cost 1]]
    set values [::gopad::measure::read_run $dir {rise fall}]
    file delete -force $dir
    # Hand calculation: Q = C V = 5 fF * 1.8 V = 9 fC, within 0.1%, charge into the pin on the rise
    list [expr {abs([dict get $values rise] - 9e-15) < 9e-18}] [expr {abs([dict get $values fall] + 9e-15) < 9e-18}]
} -output * -match glob -result {1 1}

puts "bench: driver waveform"

test bench-4.1 {a straight ramp normalises to 20-80% = 1} -body {
    set pairs [::gopad::bench::waveform [file join $cases linear_edge.txt] 0.5e-9 2.9e-9 0.2 0.8]
    set half [lindex [lsearch -inline -index 1 $pairs 0.5] 0]
    set eighty [lindex [lsearch -inline -index 1 $pairs 0.8] 0]
    set twenty [lindex [lsearch -inline -index 1 $pairs 0.2] 0]
    list [format %.3f [expr {$eighty - $twenty}]] [format %.3f $half] [lindex $pairs 0]
} -result {1.000 0.830 {0.0000 0}}

test bench-4.2 {a missing edge file is an error} -body {
    ::gopad::bench::waveform [file join $cases none.txt] 0 1 0.2 0.8
} -returnCodes error -match glob -result {waveform file * is missing*}

test bench-4.3 {an edge that does not rise is an error} -body {
    ::gopad::bench::waveform [file join $cases linear_edge.txt] 2.1e-9 2.9e-9 0.2 0.8
} -returnCodes error -match glob -result {*does not rise}

puts "bench: map deck"

# Lines of a deck that start with a prefix
proc lines_of {deck prefix} {
    lmap line [split $deck \n] {expr {[string match $prefix* $line] ? $line : [continue]}}
}

set corner150 [::gopad::build::corner tt_150C_1v80_3v30]
set th [dict create delay_pct 50 slew_lower_pct 20 slew_upper_pct 80 pull_ohm 1000.0]
set netlists [dict create pad pad.sp driver buf_4.sp driver_cell sky130_fd_sc_hd__buf_4]

test bench-5.1 {a map point droops VDDIO with VDDIO_Q and VCCD with VCCHIB, and leaves VDDA and VSWITCH} -body {
    set d [::gopad::bench::map_deck $pad $corner150 12 [list {vddio_droop_pct 10 vccd_droop_pct -10}] $th $netlists]
    lines_of [dict get $d deck] alter
} -result {{alter v_vddio dc = 2.97} {alter v_vddio_q dc = 2.97} {alter v_vccd dc = 1.98} {alter v_vcchib dc = 1.98} {alter vpullup dc = 2.97}}

test bench-5.2 {thresholds follow the drooped rail of each pin: PAD at half of 2.97 V, OUT at half of 1.98 V} -body {
    set d [::gopad::bench::map_deck $pad $corner150 12 [list {vddio_droop_pct 10 vccd_droop_pct -10}] $th $netlists]
    set line [lindex [lines_of [dict get $d deck] "meas tran d_out_fall_0"] 0]
    regexp {v\(out\) val=([0-9.]+) .* v\(pad\) val=([0-9.]+)} $line -> pin padlevel
    list [format %.9g $pin] [format %.9g $padlevel]
} -result {0.99 1.485}

test bench-5.3 {the map's pins are driven by buf_4 alone from the VCCD node, with no slew capacitor} -body {
    set d [::gopad::bench::map_deck $pad $corner150 5 [list {vddio_droop_pct 0 vccd_droop_pct 0} {vddio_droop_pct 0 vccd_droop_pct 10}] $th $netlists]
    set deck [dict get $d deck]
    list [llength [lines_of $deck cslew]] [lines_of $deck bin_out] [llength [lines_of $deck tran]] \
        [llength [dict get $d names]] [lindex [dict get $d names] end]
} -result {0 {{bin_out in_out 0 v = v(ctl_out) * v(vccd)}} 2 48 ve_dis_low_1}

test bench-5.4 {a map deck with no point, or a droop that leaves no supply, is an error} -body {
    list [catch {::gopad::bench::map_deck $pad $corner150 5 {} $th $netlists} a] $a \
        [catch {::gopad::bench::map_deck $pad $corner150 5 [list {vddio_droop_pct 100 vccd_droop_pct 0}] $th $netlists} b] $b
} -result {1 {map deck at 5 pF holds no point} 1 {map point 100% VDDIO, 0% VCCD droop leaves no supply}}

test bench-5.5 {the driver's hold against the pull is judged at the point's own drooped VDDIO} -body {
    # 1.6 mA is under half of 3.3 V / 1 kohm but over half of 2.97 V / 1 kohm
    set values [dict merge [point_values 0 i_dis_high -1.6e-3] [point_values 1 i_dis_high -1.6e-3]]
    set points [list {vddio_droop_pct 10 vccd_droop_pct 0} {vddio_droop_pct 0 vccd_droop_pct 0}]
    list [catch {::gopad::bench::map_rows run $corner150 12 [lrange $points 0 0] $values 1000.0} rows] [llength $rows] \
        [lrange [lindex $rows 0] 0 4] \
        [catch {::gopad::bench::map_rows run $corner150 12 $points $values 1000.0} message] $message
} -result {0 6 {10 0 12 out_pad rise} 1 {run run drive 1: VDDIO current before the disable edge is -1.6e-3 A, not a driver holding PAD high against 0.0033 A}}

cleanupTests
