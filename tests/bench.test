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
#   PAD has settled before every edge: at 3.3 V where it should be high, and steady before each
#   disable edge, unless the arguments say otherwise
proc point_values {k args} {
    set values [dict create]
    foreach name [::gopad::bench::delay_names $k] {
        dict set values $name 1e-9
    }
    dict set values i_dis_high_$k -3.2e-3
    dict set values i_dis_low_$k 3.2e-3
    foreach name {out_fall en_fall pull_high} {
        dict set values g_${name}_$k 3.3
    }
    foreach {name value} $args {
        dict set values ${name}_$k $value
    }
    foreach name {dis_high dis_low} {
        if {![dict exists $args g_$name]} {
            dict set values g_${name}_$k [dict get $values vb_${name}_$k]
        }
        # The operating point of the state before the edge, as the driver holds it
        foreach {op now} {oi i ov vb} {
            if {![dict exists $args ${op}_$name]} {
                dict set values ${op}_${name}_$k [dict get $values ${now}_${name}_$k]
            }
        }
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

test bench-2.5.1 {PAD just inside 1% of its rail before every edge and pull passes} -body {
    llength [::gopad::bench::delay_rows run 5 {0} [point_values 0 g_en_rise 0.0329 g_out_fall 3.2671 \
        g_out_rise 0.0329 g_en_fall 3.2671 g_pull_high 3.2671 g_pull_low 0.0329] 3.3 1000]
} -result 6

test bench-2.5.2 {PAD just past 1% of its high rail before the pull comes on is an error} -body {
    ::gopad::bench::delay_rows run 5 {0} [point_values 0 g_pull_high 3.2669] 3.3 1000
} -returnCodes error -result {run run point 0: PAD is at 3.267 V, not within 1.0% of its high rail before pull high; the bench's spacing is too short for this corner (see its stretch in corners.tcl)}

test bench-2.5.3 {PAD just past 1% of its low rail before an edge is an error} -body {
    ::gopad::bench::delay_rows run 5 {0} [point_values 0 g_out_rise 0.0331] 3.3 1000
} -returnCodes error -match glob -result {run run point 0: PAD is at 0.0331 V, not within 1.0% of its low rail before out rise;*}

test bench-2.5.4 {PAD below its rail by more than 1%, the other sense, is an error too} -body {
    ::gopad::bench::delay_rows run 5 {0} [point_values 0 g_en_fall 3.2669] 3.3 1000
} -returnCodes error -match glob -result {*PAD is at 3.267 V, not within 1.0% of its high rail before en fall;*}

test bench-2.5.5 {PAD still moving before a disable edge, just past 0.5% and just inside, in both senses} -body {
    list [catch {::gopad::bench::delay_rows run 5 {0} [point_values 0 vb_dis_high 3.0 g_dis_high 3.0166] 3.3 1000} m] $m \
        [catch {::gopad::bench::delay_rows run 5 {0} [point_values 0 vb_dis_low 0.3 g_dis_low 0.2834] 3.3 1000} m] \
        [llength [::gopad::bench::delay_rows run 5 {0} [point_values 0 vb_dis_high 3.0 g_dis_high 3.0164 \
            vb_dis_low 0.3 g_dis_low 0.2836] 3.3 1000]]
} -result {1 {run run point 0: PAD is still moving by 0.0166 V in the last 0.5 ns before dis high; the bench's spacing is too short for this corner (see its stretch in corners.tcl)} 1 6}

test bench-2.5.6 {a map point judges PAD against its drooped VDDIO} -body {
    list [llength [::gopad::bench::delay_rows run 5 {0} [point_values 0 g_out_fall 2.97 g_en_fall 2.97 \
        g_pull_high 2.97] 2.97 1000]] \
        [catch {::gopad::bench::delay_rows run 5 {0} [point_values 0 g_out_fall 2.97 g_en_fall 2.97 \
        g_pull_high 2.97] 3.3 1000}]
} -result {6 1}

test bench-2.5.7 {a stretch spreads every spacing by its first factor, and the disable spacings and lead by its second} -body {
    set a [::gopad::bench::delay_times 10]
    set b [::gopad::bench::delay_times 10 {1.2 1.5}]
    lmap t [list $a $b] {
        lmap v [list [expr {[dict get $t e2] - [dict get $t e1]}] [expr {[dict get $t e3] - [dict get $t e2]}] \
            [expr {[dict get $t e4] - [dict get $t e3]}] [expr {[dict get $t e7] - [dict get $t e6]}] \
            [dict get $t lead] [expr {[dict get $t e5] - [dict get $t e4]}]] {format %.4g $v}
    }
} -result {{10.5 10.5 10.5 10.5 2.5 5} {12.6 12.6 15.75 15.75 3.75 5}}

test bench-2.5.8 {a stretch factor below 1, or other than two factors, is an error} -body {
    list [catch {::gopad::bench::delay_times 10 {0.9 1.3}} m] $m [catch {::gopad::bench::delay_times 10 1.3} m] $m \
        [catch {::gopad::bench::delay_times 10 {1.0 x}} m] $m
} -result {1 {the delay bench's stretch is '0.9 1.3', not two factors of at least 1} 1 {the delay bench's stretch is '1.3', not two factors} 1 {the delay bench's stretch is '1.0 x', not two factors of at least 1}}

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

puts "bench: driver settled before each disable edge"

# Values of one point whose driver holds PAD at 3.15 V high and 0.05 V low against the pull, with
#   the same at the operating points, changed by the arguments
proc held_values {args} {
    return [point_values 0 i_dis_high -3.15e-3 oi_dis_high -3.15e-3 vb_dis_high 3.15 ov_dis_high 3.15 \
        i_dis_low 3.25e-3 oi_dis_low 3.25e-3 vb_dis_low 0.05 ov_dis_low 0.05 {*}$args]
}

# Whether delay_rows passes the values, else its message
proc held_verdict {values {vpad 3.3}} {
    if {[catch {::gopad::bench::delay_rows run 12 {0} $values $vpad 1000} message]} {
        return $message
    }
    return pass
}

test bench-2.8.1 {a drop of PAD from its high rail just inside 1.5% of the operating point's passes, larger or smaller} -body {
    # The operating point's drop is 150 mV, so 1.5% is 2.25 mV
    list [held_verdict [held_values vb_dis_high 3.14776 g_dis_high 3.14776]] \
        [held_verdict [held_values vb_dis_high 3.15224 g_dis_high 3.15224]]
} -result {pass pass}

test bench-2.8.2 {a drop of PAD from its high rail just past 1.5% of the operating point's fails, larger or smaller} -body {
    list [held_verdict [held_values vb_dis_high 3.14774 g_dis_high 3.14774]] \
        [held_verdict [held_values vb_dis_high 3.15226 g_dis_high 3.15226]]
} -result {{run run point 0: the driver's drop of PAD from its rail 0.1 ns before dis high is 152.3 mV, 1.51% off its 150 mV at the operating point, more than 1.5%; the driver had not settled (see settle_ns in corners.tcl)} {run run point 0: the driver's drop of PAD from its rail 0.1 ns before dis high is 147.7 mV, 1.51% off its 150 mV at the operating point, more than 1.5%; the driver had not settled (see settle_ns in corners.tcl)}}

test bench-2.8.3 {a drop of PAD from its low rail just past 1.5% fails in both senses, and just inside passes} -body {
    list [held_verdict [held_values vb_dis_low 0.050755 g_dis_low 0.050755]] \
        [held_verdict [held_values vb_dis_low 0.049245 g_dis_low 0.049245]] \
        [held_verdict [held_values vb_dis_low 0.050745 g_dis_low 0.050745]] \
        [held_verdict [held_values vb_dis_low 0.049255 g_dis_low 0.049255]]
} -match glob -result {{run run point 0: the driver's drop of PAD from its rail 0.1 ns before dis low is 50.76 mV, 1.51% off its 50 mV *} {run run point 0: the driver's drop of PAD from its rail 0.1 ns before dis low is 49.2? mV, 1.51% off *} pass pass}

test bench-2.8.4 {a rail current just past 1.5% of the operating point's fails, larger or smaller, each rail; just inside passes} -body {
    list [held_verdict [held_values i_dis_high -3.197565e-3]] [held_verdict [held_values i_dis_high -3.102435e-3]] \
        [held_verdict [held_values i_dis_low 3.299075e-3]] [held_verdict [held_values i_dis_low 3.200925e-3]] \
        [held_verdict [held_values i_dis_high -3.196935e-3 i_dis_low 3.201575e-3]] \
        [held_verdict [held_values i_dis_high -3.103065e-3 i_dis_low 3.298425e-3]]
} -result {{run run point 0: the driver's VDDIO current 0.1 ns before dis high is -3.198 mA, 1.51% off its -3.15 mA at the operating point, more than 1.5%; the driver had not settled (see settle_ns in corners.tcl)} {run run point 0: the driver's VDDIO current 0.1 ns before dis high is -3.102 mA, 1.51% off its -3.15 mA at the operating point, more than 1.5%; the driver had not settled (see settle_ns in corners.tcl)} {run run point 0: the driver's VSSIO current 0.1 ns before dis low is 3.299 mA, 1.51% off its 3.25 mA at the operating point, more than 1.5%; the driver had not settled (see settle_ns in corners.tcl)} {run run point 0: the driver's VSSIO current 0.1 ns before dis low is 3.201 mA, 1.51% off its 3.25 mA at the operating point, more than 1.5%; the driver had not settled (see settle_ns in corners.tcl)} pass pass}

test bench-2.8.5 {the old spacing's readings at 150 C and 12 pF fail before the high disable edge, on the current and on the drop} -body {
    # PAD and the VDDIO current 0.1 ns before the edge, and the operating point, of the 12 pF probe run with the old spacing
    list [held_verdict [held_values vb_dis_high 3.07152 g_dis_high 3.07152 ov_dis_high 3.1517 i_dis_high -3.09449e-3 \
        oi_dis_high -3.15196e-3]] \
        [held_verdict [held_values vb_dis_high 3.07152 g_dis_high 3.07152 ov_dis_high 3.1517]]
} -match glob -result {{run run point 0: the driver's VDDIO current 0.1 ns before dis high is -3.094 mA, 1.82% off its -3.152 mA*} {run run point 0: the driver's drop of PAD from its rail 0.1 ns before dis high is 228.5 mV, 54.1% off its 148.3 mV*}}

test bench-2.8.6 {a map point judges the high drop against its own drooped VDDIO} -body {
    # 2.97 V less 2.82 V is the operating point's 150 mV; against 3.3 V the drop would be 480 mV
    set values [held_values vb_dis_high 2.82 g_dis_high 2.82 ov_dis_high 2.82 g_out_fall 2.97 g_en_fall 2.97 g_pull_high 2.97]
    list [held_verdict $values 2.97] [string match {*drop of PAD*} [held_verdict [held_values vb_dis_high 2.82 g_dis_high 2.82 \
        ov_dis_high 2.80 g_out_fall 2.97 g_en_fall 2.97 g_pull_high 2.97] 2.97]]
} -result {pass 1}

test bench-2.8.7 {a missing, garbled or zero operating-point reading fails, naming the run and the measure} -body {
    set values [held_values]
    set missing [dict remove $values ov_dis_low_0]
    list [held_verdict $missing] [held_verdict [dict replace $values oi_dis_high_0 NaN]] \
        [held_verdict [dict replace $values i_dis_low_0 0x1]] [held_verdict [dict replace $values oi_dis_low_0 0]]
} -result {{run run point 0: no measure ov_dis_low_0 for the check that the driver had settled} {run run measure oi_dis_high_0: 'NaN' is not a plain decimal number} {run run measure i_dis_low_0: '0x1' is not a plain decimal number} {run run point 0: the VSSIO current at the operating point before dis low is 0, so nothing can be judged against it}}

test bench-2.9.1 {each spacing that ends in a disable edge is the load-scaled spacing or the least spacing, whichever is longer} -body {
    set short [::gopad::bench::delay_times 12 {1.5 2.0} 10]
    set long [::gopad::bench::delay_times 12 {1.5 2.0} 175]
    lmap t [list $short $long] {
        lmap v [list [expr {[dict get $t e3] - [dict get $t e2]}] [expr {[dict get $t e4] - [dict get $t e3]}] \
            [expr {[dict get $t e7] - [dict get $t e6]}] [dict get $t lead] [expr {[dict get $t e5] - [dict get $t e4]}] \
            [expr {[dict get $t stop] - [dict get $t e7]}]] {format %.4g $v}
    }
} -result {{17.1 22.8 22.8 5.6 5 5} {17.1 175 175 5.6 5 5}}

test bench-2.9.2 {a least spacing that is negative or not a number is an error} -body {
    list [catch {::gopad::bench::delay_times 12 {1.0 1.0} -1} m] $m [catch {::gopad::bench::delay_times 12 {1.0 1.0} x} m] $m
} -result {1 {the delay bench's least spacing before a disable edge is '-1', not a time of 0 ns or more} 1 {the delay bench's least spacing before a disable edge is 'x', not a time of 0 ns or more}}

test bench-2.9.3 {every corner gives a least spacing before a disable edge, and a corner without one is an error} -body {
    set given [lmap name [dict keys $::gopad::corners] {
        ::gopad::bench::settle_ns [::gopad::build::corner $name]
    }]
    set bare [dict remove [::gopad::build::corner tt_150C_1v80_3v30] settle_ns]
    list [llength $given] [catch {::gopad::bench::corner_times $bare 12} m] $m
} -result {4 1 {corner tt_150C_1v80_3v30 gives no least spacing before a disable edge (settle_ns)}}

puts "bench: capacitance rows"

test bench-3.1 {charge over swing, in pF, with the later charge apart} -body {
    set edges [dict create out_rise {OUT rise 1.0}]
    set values [dict create vb_out_rise 0 va_out_rise 1.8 ts_out_rise 1.2e-9 q_out_rise 18e-15 \
        ql_out_rise 1e-15 s_out_rise 4e-11]
    lrange [lindex [::gopad::bench::capacitance_rows run switching gate $edges $values] 0] 0 9
} -result {OUT rise switching gate 1.8 0.018 0.01 0.2 0.001 0.04}

test bench-3.2 {a rising edge with negative charge is an error} -body {
    set edges [dict create out_rise {OUT rise 1.0}]
    set values [dict create vb_out_rise 0 va_out_rise 1.8 ts_out_rise 1.2e-9 q_out_rise -18e-15 \
        ql_out_rise 0 s_out_rise 4e-11]
    ::gopad::bench::capacitance_rows run switching gate $edges $values
} -returnCodes error -match glob -result {run run: pin OUT rise edge has swing 1.8 V and charge -18e-15 C*}

test bench-3.3 {a falling edge that rises is an error} -body {
    set edges [dict create out_fall {OUT fall 1.0}]
    set values [dict create vb_out_fall 0 va_out_fall 1.8 ts_out_fall 1.2e-9 q_out_fall -18e-15 \
        ql_out_fall 0 s_out_fall 4e-11]
    ::gopad::bench::capacitance_rows run switching gate $edges $values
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

puts "bench: Miller split and held decks"

# Capacitance rows of made-up values: pin edge case method swing charge capacitance
proc cap_row {pin edge case method cap} {
    list $pin $edge $case $method 1.8 [expr {$cap * 1.8}] $cap 0.3 0 0.1 run
}

test bench-3.7 {the Miller part is switching less held, per pin, edge and method} -body {
    set rows [list [cap_row OUT rise switching gate 0.0437] [cap_row OUT rise held gate 0.0312] \
        [cap_row OUT fall held gate 0.0301] [cap_row OUT fall switching gate 0.0412] \
        [cap_row OUT rise switching direct 0.0440] [cap_row OUT rise held direct 0.0310] \
        [cap_row PAD rise buffer_on gate 1.65] [cap_row PAD rise buffer_off gate 1.2]]
    lsort -index 0 [lmap row [::gopad::bench::miller_rows $rows] {lrange $row 1 end}]
} -result {{fall gate 0.0412 0.0301 0.0111 26.94} {rise gate 0.0437 0.0312 0.0125 28.6} {rise direct 0.0440 0.0310 0.013 29.55}}

test bench-3.8 {a held value above the switching one gives a negative Miller part, not an error} -body {
    lrange [lindex [::gopad::bench::miller_rows [list [cap_row SLOW rise switching gate 0.010] \
        [cap_row SLOW rise held gate 0.011]]] 0] 5 6
} -result {-0.001 -10}

test bench-3.9 {a switching row without its held row is an error} -body {
    ::gopad::bench::miller_rows [list [cap_row OUT rise switching gate 0.0437] [cap_row OE_N rise held gate 0.02] \
        [cap_row OE_N rise switching gate 0.03]]
} -returnCodes error -result {OUT rise (gate) has a switching row and no held row, so it has no Miller part}

test bench-3.10 {a held row without its switching row is an error} -body {
    ::gopad::bench::miller_rows [list [cap_row OUT rise held direct 0.0437]]
} -returnCodes error -result {OUT rise (direct) has a held row and no switching row, so it has no Miller part}

test bench-3.11 {a row given twice is an error} -body {
    ::gopad::bench::miller_rows [list [cap_row OUT rise held gate 0.03] [cap_row OUT rise held gate 0.03]]
} -returnCodes error -result {capacitance rows give OUT rise held (gate) twice}

set th {delay_pct 50 slew_lower_pct 20 slew_upper_pct 80 pull_ohm 1000}
set nl {pad p.sp driver d.sp driver_cell sky130_fd_sc_hd__buf_4 held h.sp held_cell sky130_fd_io__top_gpiov2__held}
set c25 [::gopad::build::corner tt_025C_1v80_3v30]

test bench-3.12 {the held set needs each pin's first stage} -body {
    ::gopad::bench::capacitance_deck $pad $c25 held gate {} $th $nl
} -returnCodes error -result {the held set needs the first stage of each pin (ports)}

test bench-3.13 {an unknown set is an error} -body {
    ::gopad::bench::capacitance_deck $pad $c25 clamped gate {} $th $nl
} -returnCodes error -result {capacitance set 'clamped' is none of core, held, pad, pad_off}

test bench-3.14 {the held deck clamps each pin's nets over its own slot through the held netlist's ports} -body {
    set stage {ports {n1 n2 n3} pins {OUT {n1 n2} OE_N {n2 n3} SLOW {}}}
    set d [::gopad::bench::capacitance_deck $pad $c25 held gate {} $th $nl $stage]
    set deck [dict get $d deck]
    set dut [lsearch -inline [split $deck \n] {xdut *}]
    set switches [lmap line [split $deck \n] {expr {[string match {scl_*} $line] ? $line : [continue]}}]
    list [lrange $dut end-3 end] $switches [regexp -line {^\.include h\.sp$} $deck] \
        [regexp -line {^op$} $deck] [regexp -line {^alter vcl_out_1 dc = \$&cv_out_1$} $deck] \
        [lsearch -all -inline -index 0 [dict get $d clamps] SLOW] [dict get $d case] \
        [lindex [regexp -inline -line {^vctl_out .*$} $deck] 0]
} -result {{fs_0 fs_1 fs_2 sky130_fd_io__top_gpiov2__held} {{scl_out_0 fs_0 cl_out_0 ctl_out 0 swclamp} {scl_out_1 fs_1 cl_out_1 ctl_out 0 swclamp} {scl_oe_n_0 fs_1 cl_oe_n_0 ctl_oe_n 0 swclamp} {scl_oe_n_1 fs_2 cl_oe_n_1 ctl_oe_n 0 swclamp}} 1 1 1 {} held {vctl_out ctl_out 0 pwl(0.00000n 0 0.60000n 0 0.62000n 1 8.94000n 1 8.96000n 0)}}

test bench-3.15 {the switching deck has no clamp, no operating point and the plain netlist} -body {
    set deck [dict get [::gopad::bench::capacitance_deck $pad $c25 core gate {} $th $nl] deck]
    list [regexp {scl_|swclamp|__held} $deck] [regexp -line {^op$} $deck] [regexp -line {^\.include p\.sp$} $deck]
} -result {0 0 1}

test bench-3.16 {the buffer-off deck holds OE_N and INP_DIS high and pulses PAD alone} -body {
    set d [::gopad::bench::capacitance_deck $pad $c25 pad_off gate {} $th $nl]
    set words [lrange [lsearch -inline [split [dict get $d deck] \n] {xdut *}] 1 end-1]
    set ports [dict get $pad ports]
    list [dict get $d pins] [dict get $d case] [lindex $words [lsearch -exact $ports OE_N]] \
        [lindex $words [lsearch -exact $ports INP_DIS]] \
        [lindex [lsearch -inline [split [dict get [::gopad::bench::capacitance_deck $pad $c25 pad gate {} $th $nl] deck] \n] {xdut *}] [expr {1 + [lsearch -exact $ports INP_DIS]}]]
} -result {PAD buffer_off vcchib vccd vssd}

test bench-3.17 {only the named pins are pulsed} -body {
    dict get [::gopad::bench::capacitance_deck $pad $c25 core gate {} $th $nl {only OUT}] pins
} -result OUT

test bench-3.18 {clamp rows give each net's clamp value and its voltage before the clamp closes} -body {
    ::gopad::bench::clamp_rows run {{OUT n1 out_0} {OUT n2 out_1}} {cv_out_0 1.8 fb_out_0 1.79999 cv_out_1 0 fb_out_1 2e-6} 0.018
} -result {{OUT n1 1.8 1.79999 run} {OUT n2 0 2e-06 run}}

test bench-3.19 {a clamp that meets its net just past the limit stops the run, above or below; just inside passes} -body {
    set clamps {{OUT n1 out_0}}
    list [catch {::gopad::bench::clamp_rows run $clamps {cv_out_0 1.8 fb_out_0 1.7819} 0.018} m] $m \
        [catch {::gopad::bench::clamp_rows run $clamps {cv_out_0 0 fb_out_0 0.0181} 0.018}] \
        [llength [::gopad::bench::clamp_rows run $clamps {cv_out_0 1.8 fb_out_0 1.7821} 0.018]] \
        [llength [::gopad::bench::clamp_rows run $clamps {cv_out_0 0 fb_out_0 -0.0179} 0.018]]
} -result {1 {run run: the clamp of OUT's net n1 holds 1.8 V, but the net stood at 1.782 V before it closed, more than 0.018 V away} 1 1 1}

test bench-3.20 {a clamp row without its measures is an error} -body {
    ::gopad::bench::clamp_rows run {{OUT n1 out_0}} {cv_out_0 1.8} 0.018
} -returnCodes error -result {run run: no measure fb_out_0 for the clamp of OUT's net n1}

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
    lines_of [dict get $d deck] "alter v"
} -result {{alter v_vddio dc = 2.97} {alter v_vddio_q dc = 2.97} {alter v_vccd dc = 1.98} {alter v_vcchib dc = 1.98} {alter vpullup dc = 2.97}}

test bench-5.2 {thresholds follow the drooped rail of each pin: PAD at half of 2.97 V, OUT at half of 1.98 V} -body {
    set d [::gopad::bench::map_deck $pad $corner150 12 [list {vddio_droop_pct 10 vccd_droop_pct -10}] $th $netlists]
    set line [lindex [lines_of [dict get $d deck] "meas tran d_out_fall_0"] 0]
    regexp {v\(out\) val=([0-9.]+) .* v\(pad\) val=([0-9.]+)} $line -> pin padlevel
    list [format %.9g $pin] [format %.9g $padlevel]
} -result {0.99 1.485}

test bench-5.3 {the map's pins are driven by buf_4 alone from the VCCD node, with no slew capacitor, its input following each point's VCCD} -body {
    set d [::gopad::bench::map_deck $pad $corner150 5 [list {vddio_droop_pct 0 vccd_droop_pct 0} {vddio_droop_pct 0 vccd_droop_pct 10}] $th $netlists]
    set deck [dict get $d deck]
    list [llength [lines_of $deck cslew]] [lines_of $deck ein_out] [lines_of $deck "alter ein"] [llength [lines_of $deck tran]] \
        [llength [dict get $d names]] [lindex [dict get $d names] end]
} -result {0 {{ein_out in_out 0 ctl_out 0 1.8}} {{alter ein_out gain = 1.8} {alter ein_oe gain = 1.8} {alter ein_out gain = 1.62} {alter ein_oe gain = 1.62}} 2 72 g_dis_low_1}

test bench-5.4 {a map deck with no point, or a droop that leaves no supply, is an error} -body {
    list [catch {::gopad::bench::map_deck $pad $corner150 5 {} $th $netlists} a] $a \
        [catch {::gopad::bench::map_deck $pad $corner150 5 [list {vddio_droop_pct 100 vccd_droop_pct 0}] $th $netlists} b] $b
} -result {1 {map deck at 5 pF holds no point} 1 {map point 100% VDDIO, 0% VCCD droop leaves no supply}}

test bench-5.5 {the driver's hold against the pull is judged at the point's own drooped VDDIO} -body {
    # 1.6 mA is under half of 3.3 V / 1 kohm but over half of 2.97 V / 1 kohm
    set values [dict merge [point_values 0 i_dis_high -1.6e-3 g_out_fall 2.97 g_en_fall 2.97 g_pull_high 2.97] \
        [point_values 1 i_dis_high -1.6e-3]]
    set points [list {vddio_droop_pct 10 vccd_droop_pct 0} {vddio_droop_pct 0 vccd_droop_pct 0}]
    list [catch {::gopad::bench::map_rows run $corner150 12 [lrange $points 0 0] $values 1000.0} rows] [llength $rows] \
        [lrange [lindex $rows 0] 0 4] \
        [catch {::gopad::bench::map_rows run $corner150 12 $points $values 1000.0} message] $message
} -result {0 6 {10 0 12 out_pad rise} 1 {run run drive 1: VDDIO current before the disable edge is -1.6e-3 A, not a driver holding PAD high against 0.0033 A}}

test bench-5.6 {before each transient the map deck finds the rail current and PAD at the operating point of each disable's state, after the droop, then restores every wave} -body {
    set d [::gopad::bench::map_deck $pad $corner150 12 [list {vddio_droop_pct 10 vccd_droop_pct -10}] $th $netlists]
    set lines [split [dict get $d deck] \n]
    set op [lsearch -all -exact $lines op]
    set tran [lsearch -glob $lines tran*]
    set droop [lsearch -exact $lines {alter vpullup dc = 2.97}]
    # Each source's last alter before the transient must give it the wave of its instance line
    set restored 1
    foreach {source field} {vctl_out ctl_out vctl_oe ctl_oe vctl_down ctl_down vctl_up ctl_up vctl_pre ctl_pre} {
        set wave [lindex [regexp -inline "^$source $field 0 pwl\\((.*)\\)\$" [lsearch -inline -glob $lines "$source *"]] 1]
        set last [lindex [lsearch -all -inline -glob [lrange $lines 0 $tran] "alter @$source\\\[pwl\\\]*"] end]
        if {$last ne "alter @$source\[pwl\] = \[ $wave \]"} { set restored 0 }
    }
    list [llength $op] [expr {$droop < [lindex $op 0] && [lindex $op end] < $tran}] \
        [lrange $lines [expr {[lindex $op 0] - 5}] [expr {[lindex $op 0] + 2}]] \
        [lindex $lines [expr {[lindex $op 1] + 1}]] $restored [lrange [dict get $d names] 0 3]
} -result {2 1 {{alter @vctl_out[pwl] = [ 0.00000n 1 398.70000n 1 ]} {alter @vctl_oe[pwl] = [ 0.00000n 0 398.70000n 0 ]} {alter @vctl_down[pwl] = [ 0.00000n 1 398.70000n 1 ]} {alter @vctl_up[pwl] = [ 0.00000n 0 398.70000n 0 ]} {alter @vctl_pre[pwl] = [ 0.00000n 0 398.70000n 0 ]} op {let oi_dis_high_0 = i(v_vddio)} {let ov_dis_high_0 = v(pad)}} {let oi_dis_low_0 = i(v_vssio)} 1 {oi_dis_high_0 ov_dis_high_0 oi_dis_low_0 ov_dis_low_0}}

test bench-5.7 {the delay deck holds OUT at VCCD in the high state's operating point, once a drive} -body {
    set d [::gopad::bench::delay_deck $pad $corner150 12 {0 0.24} $th $netlists]
    set text [dict get $d deck]
    list [llength [lines_of $text op]] [lindex [lines_of $text "alter @vin_out"] 0] [lindex [lines_of $text "alter @vin_oe"] 0]
} -result {4 {alter @vin_out[pwl] = [ 0.00000n 1.8 398.70000n 1.8 ]} {alter @vin_oe[pwl] = [ 0.00000n 0 398.70000n 0 ]}}

puts "bench: edge deck"

# Measures of one edge run, in seconds, amperes and volts, with PAD at its rail before every edge
#   and a driver that holds PAD against the pull before each disable, unless the arguments say otherwise
proc edge_values {args} {
    set values [dict create]
    dict for {name e} [::gopad::bench::edges] {
        foreach measure [::gopad::bench::edge_names $name] {
            dict set values $measure 1e-9
        }
        set level [dict get {out_rise 0 out_fall 3.3 en_rise 0 en_fall 3.3 dis_high 3.15 dis_low 0.05} $name]
        foreach reading {p0 pb pe} {
            dict set values ${reading}_$name $level
        }
    }
    dict set values i_dis_high -3.15e-3
    dict set values i_dis_low 3.25e-3
    return [dict merge $values $args]
}

set c25 [::gopad::build::corner tt_025C_1v80_3v30]
set edgedeck [::gopad::bench::edge_deck $pad $c25 25 0.37 $th $netlists]
set edgetext [dict get $edgedeck deck]

test bench-6.1 {the edge deck: a title line, the models, then one transient an edge, none with uic} -body {
    set lines [split $edgetext \n]
    list [string match {\* gopad edge bench sky130_fd_io__top_gpiov2 tt_025C_1v80_3v30 load 25 pF drive 0.37 pF} [lindex $lines 0]] \
        [string match {.lib * tt} [lindex $lines 1]] [llength [lines_of $edgetext tran]] [regexp -nocase {uic} $edgetext] \
        [llength [lines_of $edgetext "alter @"]] [lsort -unique [lmap line [lines_of $edgetext tran] {lindex $line 1}]]
} -result {1 1 6 0 30 100p}

test bench-6.2 {each transient sets all five sources with alter before it runs} -body {
    set found {}
    set sources {}
    foreach line [split $edgetext \n] {
        if {[regexp {^alter @(\w+)\[pwl\]} $line -> source]} {
            lappend sources $source
        } elseif {[string match tran* $line]} {
            lappend found [lsort $sources]
            set sources {}
        }
    }
    lsort -unique $found
} -result {{vctl_down vctl_up vgrid vin_oe vin_out}}

test bench-6.3 {the edge deck drives OUT and OE_N with buf_4 and the drive capacitor, into the load and the kit's pull} -body {
    list [lines_of $edgetext cslew] [lines_of $edgetext cload] [lines_of $edgetext xdrv_out] \
        [regexp {ron=1000.0 } $edgetext] [llength [lines_of $edgetext spre]]
} -result {{{cslew_out out 0 0.37p} {cslew_oe oe_n 0 0.37p}} {{cload pad 0 25p}} {{xdrv_out in_out vssd vssd vccd vccd out sky130_fd_sc_hd__buf_4}} 1 0}

test bench-6.4 {an enable starts from the pull to the opposite rail, which lets go 1 ns before the edge} -body {
    set times [::gopad::bench::edge_times 25]
    set rise [::gopad::bench::edge_waves en_rise $times 1.8]
    set fall [::gopad::bench::edge_waves en_fall $times 1.8]
    list [dict get $rise PWL_OUT] [dict get $rise PWL_OE] [dict get $rise PWL_DOWN] [dict get $rise PWL_UP] \
        [dict get $fall PWL_OUT] [dict get $fall PWL_DOWN] [dict get $fall PWL_UP]
} -result {{0 1.8 2.0 1.8 2.01 1.8} {0 1.8 2.0 1.8 2.01 0.0} {0 1 1.0 1 1.01 0} {0 0 22.5 0} {0 0.0 2.0 0.0 2.01 0.0} {0 0 22.5 0} {0 1 1.0 1 1.01 0}}

test bench-6.5 {a disable holds the pull to the opposite rail through the edge, and only a disable gets the time grid} -body {
    set times [::gopad::bench::edge_times 25]
    set high [::gopad::bench::edge_waves dis_high $times 1.8]
    set low [::gopad::bench::edge_waves dis_low $times 1.8]
    set corners [lmap name [dict keys [::gopad::bench::edges]] {
        expr {[llength [dict get [::gopad::bench::edge_waves $name $times 1.8] PWL_GRID]] / 2}
    }]
    list [dict get $high PWL_OE] [dict get $high PWL_DOWN] [dict get $high PWL_UP] [dict get $low PWL_UP] $corners \
        [lrange [dict get $high PWL_GRID] 2 5]
} -result {{0 0.0 2.0 0.0 2.01 1.8} {0 1 22.5 1} {0 0 22.5 0} {0 1 22.5 1} {2 2 2 2 292 292} {2.01 0.001 2.02 0}}

test bench-6.6 {the edge deck measures each edge with the delay bench's own lines and thresholds} -body {
    set delay [dict get [::gopad::bench::delay_deck $pad $c25 25 {0.37} $th $netlists] deck]
    set ours [lindex [lines_of $edgetext "meas tran d_out_fall "] 0]
    set theirs [lindex [lines_of $delay "meas tran d_out_fall_0 "] 0]
    set strip {line {regsub -all {td=[0-9.]+n} [regsub {_0 } $line { }] td}}
    list [expr {[apply $strip $ours] eq [apply $strip $theirs]}] \
        [lines_of $edgetext "meas tran d_dis_low "] [llength [dict get $edgedeck names]]
} -result {1 {{meas tran d_dis_low trig v(oe_n) val=0.9 rise=1 td=1.50000n targ i(v_vssio) val=$&th_dis_low fall=1 td=1.50000n}} 36}

test bench-6.7 {edge rows: every arc and edge in ns, the disables in the table of the PAD level left behind} -body {
    set values [edge_values d_dis_high 2.7e-9 d_dis_low 3.0e-9 t_out_rise 2.9e-9]
    lmap row [::gopad::bench::edge_rows run 25 0.37 $values 3.3 1000] {lrange $row 0 9}
} -result {{out_pad OUT combinational positive_unate rise 0.37 1 25 1 2.9} {out_pad OUT combinational positive_unate fall 0.37 1 25 1 1} {oe_pad_enable OE_N three_state_enable negative_unate rise 0.37 1 25 1 1} {oe_pad_enable OE_N three_state_enable negative_unate fall 0.37 1 25 1 1} {oe_pad_disable OE_N three_state_disable positive_unate fall 0.37 1 25 2.7 0} {oe_pad_disable OE_N three_state_disable positive_unate rise 0.37 1 25 3 0}}

test bench-6.8 {PAD just inside 1% of its rail from the operating point to the edge passes} -body {
    llength [::gopad::bench::edge_rows run 25 0.37 [edge_values p0_out_rise 0.0329 pe_en_rise 0.0329 \
        pb_out_fall 3.2671 p0_en_fall 3.2671] 3.3 1000]
} -result 6

test bench-6.9 {PAD just past 1% of its low rail at the operating point fails, naming the run} -body {
    ::gopad::bench::edge_rows build/runs/x 25 0.37 [edge_values p0_out_rise 0.0331] 3.3 1000
} -returnCodes error -result {run build/runs/x: PAD is at 0.0331 V at the operating point of out_rise, not within 1.0% of its low rail}

test bench-6.10 {PAD just past 1% of its high rail before the edge fails, and the other sense too} -body {
    list [catch {::gopad::bench::edge_rows run 25 0.37 [edge_values pe_en_fall 3.2669] 3.3 1000} a] $a \
        [catch {::gopad::bench::edge_rows run 25 0.37 [edge_values pb_out_rise -0.0331] 3.3 1000} b] $b
} -result {1 {run run: PAD is at 3.267 V 0.1 ns before the edge of en_fall, not within 1.0% of its high rail} 1 {run run: PAD is at -0.0331 V 0.6 ns before the edge of out_rise, not within 1.0% of its low rail}}

test bench-6.11 {PAD moving off its operating point before a disable just past 0.5% of VDDIO fails, either way; just inside passes} -body {
    list [catch {::gopad::bench::edge_rows run 25 0.37 [edge_values pe_dis_high 3.1334] 3.3 1000} a] $a \
        [catch {::gopad::bench::edge_rows run 25 0.37 [edge_values pb_dis_low 0.0667] 3.3 1000}] \
        [llength [::gopad::bench::edge_rows run 25 0.37 [edge_values pe_dis_high 3.1336 pb_dis_low 0.0664] 3.3 1000]]
} -result {1 {run run: PAD is at 3.133 V 0.1 ns before the edge of dis_high, 0.0166 V from its operating point of 3.15 V, more than 0.5% of VDDIO} 1 6}

test bench-6.12 {a driver that does not hold PAD against the pull before a disable fails} -body {
    list [catch {::gopad::bench::edge_rows run 25 0.37 [edge_values i_dis_high -1.6e-3] 3.3 1000} a] $a \
        [catch {::gopad::bench::edge_rows run 25 0.37 [edge_values i_dis_low -3.2e-3] 3.3 1000} b] $b
} -result {1 {run run: VDDIO current before the disable edge is -0.0016 A, not a driver holding PAD high against 0.0033 A} 1 {run run: VSSIO current before the disable edge is -0.0032 A, not a driver holding PAD low against 0.0033 A}}

test bench-6.13 {a negative time in an edge run fails} -body {
    ::gopad::bench::edge_rows run 25 0.37 [edge_values d_en_fall -1e-10] 3.3 1000
} -returnCodes error -result {run run: negative time -1e-10 in oe_pad_enable fall}

test bench-6.14 {a measure missing from an edge run fails} -body {
    ::gopad::bench::edge_rows run 25 0.37 [dict remove [edge_values] t_out_fall] 3.3 1000
} -returnCodes error -match glob -result {*t_out_fall*}

test bench-6.15 {a measure that is not a finite number fails, naming the run and the measure} -body {
    list [catch {::gopad::bench::edge_rows build/runs/x 25 0.37 [edge_values pe_dis_low NaN] 3.3 1000} a] $a \
        [catch {::gopad::bench::edge_rows build/runs/x 25 0.37 [edge_values d_out_rise Inf] 3.3 1000} b] $b
} -match glob -result {1 {run build/runs/x measure pe_dis_low: *} 1 {run build/runs/x measure d_out_rise: *}}

cleanupTests
