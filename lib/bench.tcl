# Benches
namespace eval ::gopad::bench {
    # Rails that follow each droop axis of the map: VDDIO_Q moves with VDDIO and VCCHIB with
    # VCCD, as on a ring that feeds each pair from one supply; VDDA and VSWITCH stay at nominal
    variable droop_rails {VDDIO vddio VDDIO_Q vddio VCCD vccd VCCHIB vccd}

    # PAD's window ends at the last time its charge is this share of the edge's charge away from
    # the charge at the end of the slot, and that charge must have moved by less than the same
    # share over the slot's last pad_hold_ns
    variable pad_share 0.001
    variable pad_hold_ns 1.0
    # Time left in PAD's slot after the slower of its two ramps
    variable pad_margin_ns 5.0

    # Time grid after each edge of a core pin's capacitance slot
    #   A core pin reaches 99% of its rail, dips below it when the first stage switches about
    #   60 ps later and settles a few tenths of a nanosecond after its edge began (ENABLE_VDDIO
    #   rising, the slowest, 0.525 ns at 25 C). The 100 ps step steps over the dip and ends the
    #   window early: DM[1] rising read 6.245 fF against 6.977 fF at a largest step of 5 ps. With
    #   corners every 20 ps over 0.8 ns it read 6.978 fF, and a largest step of 20 ps without
    #   corners still left INP_DIS rising 6% short. A window that ends less than the margin
    #   before the grid's end stops the run.
    variable settle_pitch_ns 0.02
    variable settle_span_ns 0.8
    variable settle_margin_ns 0.1
    # Price of one corner in ns of the deck's plain simulated time, for the pool's order: the
    # core deck at 25 C took 105 s alone and 226 s with its 1520 corners
    variable corner_price_ns 0.2

    # Largest distance in % of the driver's rail current and drop before a disable edge from
    # their values at the operating point of the same state
    variable hold_pct 1.5
}

# Fill a deck template
proc ::gopad::bench::fill {template fields} {
    set file [file join $::gopad::root decks $template]
    set f [open $file r]
    set text [read $f]
    close $f
    set map {}
    dict for {key value} $fields {
        lappend map "{$key}" $value
    }
    set text [string map $map $text]
    if {[regexp {\{[A-Z][A-Z0-9_]*\}} $text field]} {
        error "deck template $template: field $field was not filled"
    }
    return $text
}

# SPICE node of a pin or rail
proc ::gopad::bench::node {name} {
    return [string tolower [string map {[ _ ] {}} $name]]
}

# Rail sources at the corner's supplies
proc ::gopad::bench::rails {pad corner} {
    set lines {}
    dict for {rail info} [dict get $pad rails] {
        set volts [rail_voltage $pad $corner $rail]
        lappend lines "v_[node $rail] [node $rail] 0 $volts"
    }
    return [join $lines \n]
}

# A rail's voltage at a corner
proc ::gopad::bench::rail_voltage {pad corner rail} {
    set nominal [dict get $pad rails $rail voltage]
    if {$nominal == 0} {
        return 0
    }
    # Core rails follow the corner's VCCD, I/O rails its VDDIO
    if {abs($nominal - 1.8) < 1e-9} {
        return [dict get $corner vccd]
    }
    return [dict get $corner vddio]
}

# Pad instance: driven pins on their own nets, off-path pins tied, the rest open
#   extra: nodes of ports that a derived subcircuit appends, such as the held netlist's clamps
proc ::gopad::bench::dut {pad driven {extra {}} {cell {}}} {
    set nodes {}
    foreach port [dict get $pad ports] {
        if {[dict exists $pad rails $port]} {
            lappend nodes [node $port]
        } elseif {$port in $driven} {
            lappend nodes [node $port]
        } elseif {[dict exists $pad pins $port value]} {
            set pin [dict get $pad pins $port]
            set tie [expr {[dict get $pin value] ? [dict get $pin rail] : [dict get $pin ground]}]
            lappend nodes [node $tie]
        } else {
            # Ports with no logic stay unconnected (finding R1)
            lappend nodes open_[node $port]
        }
    }
    if {$cell eq ""} {
        set cell [dict get $pad cell]
    }
    return "xdut [join [concat $nodes $extra]] $cell"
}

# A time in ns as SPICE text, to 10 fs
proc ::gopad::bench::ns {t} {
    return [format %.5fn $t]
}

# PWL text from time-value pairs in ns and V
proc ::gopad::bench::pwl {pairs} {
    set out {}
    foreach {t v} $pairs {
        lappend out [ns $t] [format %.6g $v]
    }
    return [join $out]
}

# Event times of the delay bench, in ns
#   The pull of a disable edge comes on lead ns before it, so that the driver's rail current
#   has settled through a few time constants of the driver and the load by the edge. A slow
#   corner stretches the spacings: the first factor every spacing between edges, the second
#   the two spacings that end in a disable edge and the lead, so that PAD settles after the
#   edge before until its pull comes on, and again under the pull. delay_rows stops a run in
#   which PAD had not settled.
#   The gates of the driver's segments settle after an edge with a tail of tens of ns that does
#   not depend on the load, so each spacing that ends in a disable edge is at least settle_ns.
proc ::gopad::bench::delay_times {load_pf {stretch {1.0 1.0}} {settle_ns 0}} {
    if {[llength $stretch] != 2} {
        error "the delay bench's stretch is '$stretch', not two factors"
    }
    set factors [lmap factor $stretch which {first second} {
        if {[catch {::gopad::read::number $factor "the $which factor"} factor]} {
            error "the delay bench's stretch is '$stretch', not two factors of at least 1 ($factor)"
        }
        if {$factor < 1.0} {
            error "the delay bench's stretch is '$stretch', not two factors of at least 1"
        }
        set factor
    }]
    lassign $factors spread hold
    if {[catch {::gopad::read::number $settle_ns "settle_ns" -nonnegative} value]} {
        error "the delay bench's least spacing before a disable edge is '$settle_ns', not a time of 0 ns or more"
    }
    set settle_ns $value
    set half [expr {$spread * (6.0 + 0.45 * $load_pf)}]
    set held [expr {max($hold * (6.0 + 0.45 * $load_pf), $settle_ns)}]
    set lead [expr {$hold * (1.0 + 0.15 * $load_pf)}]
    set window 5.0
    set e1 1.0
    set e2 [expr {$e1 + $half}]
    set e3 [expr {$e2 + $half}]
    set e4 [expr {$e3 + $held}]
    set e5 [expr {$e4 + $window}]
    set e6 [expr {$e5 + 3.5}]
    set e7 [expr {$e6 + $held}]
    set stop [expr {$e7 + $window}]
    return [dict create e1 $e1 e2 $e2 e3 $e3 e4 $e4 e5 $e5 e6 $e6 e7 $e7 stop $stop lead $lead]
}

# Spacing factor of the delay bench at a corner
proc ::gopad::bench::stretch {corner} {
    if {![dict exists $corner stretch]} {
        error "corner [dict get $corner name] gives no stretch of the delay bench's spacing"
    }
    return [dict get $corner stretch]
}

# Least spacing before a disable edge at a corner, in ns
proc ::gopad::bench::settle_ns {corner} {
    if {![dict exists $corner settle_ns]} {
        error "corner [dict get $corner name] gives no least spacing before a disable edge (settle_ns)"
    }
    return [dict get $corner settle_ns]
}

# Event times of the delay bench at a corner and load
proc ::gopad::bench::corner_times {corner load_pf} {
    return [delay_times $load_pf [stretch $corner] [settle_ns $corner]]
}

# Pin transition, delay and PAD transition of one edge
#   An edge with no PAD edge (a disable) gets the pin transition only.
proc ::gopad::bench::edge_lines {name pin pinedge padedge start th vpin vpad} {
    set mid [expr {[dict get $th delay_pct] / 100.0}]
    set lo [expr {[dict get $th slew_lower_pct] / 100.0}]
    set hi [expr {[dict get $th slew_upper_pct] / 100.0}]
    set pm [expr {$mid * $vpin}]
    set pl [expr {$lo * $vpin}]
    set ph [expr {$hi * $vpin}]
    set qm [expr {$mid * $vpad}]
    set ql [expr {$lo * $vpad}]
    set qh [expr {$hi * $vpad}]
    set td [ns [expr {$start - 0.5}]]
    set lines {}
    if {$pinedge eq "rise"} {
        lappend lines "meas tran s_$name trig v($pin) val=$pl rise=1 td=$td targ v($pin) val=$ph rise=1 td=$td"
    } else {
        lappend lines "meas tran s_$name trig v($pin) val=$ph fall=1 td=$td targ v($pin) val=$pl fall=1 td=$td"
    }
    if {$padedge eq ""} {
        return $lines
    }
    lappend lines "meas tran d_$name trig v($pin) val=$pm $pinedge=1 td=$td targ v(pad) val=$qm $padedge=1 td=$td"
    if {$padedge eq "rise"} {
        lappend lines "meas tran t_$name trig v(pad) val=$ql rise=1 td=$td targ v(pad) val=$qh rise=1 td=$td"
    } else {
        lappend lines "meas tran t_$name trig v(pad) val=$qh fall=1 td=$td targ v(pad) val=$ql fall=1 td=$td"
    }
    return $lines
}

# Disable delay of one edge: from the OE_N crossing until the driver's rail current falls to
# 10% of its value before the edge
#   level: PAD's level before the edge, high (the VDDIO current falls) or low (the VSSIO current)
proc ::gopad::bench::disable_lines {name level start th vpin} {
    set source [dict get {high v_vddio low v_vssio} $level]
    set sense [dict get {high rise low fall} $level]
    set pm [expr {[dict get $th delay_pct] / 100.0 * $vpin}]
    set td [ns [expr {$start - 0.5}]]
    set at [ns [expr {$start - 0.1}]]
    return [list "meas tran i_$name find i($source) at=$at" "let th_$name = 0.1 * i_$name" \
        "meas tran d_$name trig v(oe_n) val=$pm rise=1 td=$td targ i($source) val=\$&th_$name $sense=1 td=$td"]
}

# Control lines measuring one point of the delay bench
proc ::gopad::bench::delay_point {k times vpin vpad th} {
    dict with times {}
    set window [expr {$e5 - $e4}]
    set pm [expr {[dict get $th delay_pct] / 100.0 * $vpin}]
    set lines {}
    foreach {name pin pinedge padedge start} [list en_rise oe_n fall rise $e1 out_fall out fall fall $e2 \
            out_rise out rise rise $e3 en_fall oe_n fall fall $e6] {
        lappend lines {*}[edge_lines ${name}_$k $pin $pinedge $padedge $start $th $vpin $vpad]
    }
    # Disable: from the OE_N crossing until the driver's rail current falls to 10% of its value before the edge
    foreach {name level start} [list dis_high high $e4 dis_low low $e7] {
        lappend lines {*}[edge_lines ${name}_$k oe_n rise "" $start $th $vpin $vpad]
        lappend lines {*}[disable_lines ${name}_$k $level $start $th $vpin]
        set td [ns [expr {$start - 0.5}]]
        set at [ns [expr {$start - 0.1}]]
        # PAD before the edge and at the end of the window, to show that the pull moves it
        lappend lines "meas tran tc_${name}_$k when v(oe_n)=$pm rise=1 td=$td"
        lappend lines "meas tran vb_${name}_$k find v(pad) at=$at"
        lappend lines "meas tran ve_${name}_$k find v(pad) at=[ns [expr {$start + $window - 0.1}]]"
        lappend lines "meas tran g_${name}_$k find v(pad) at=[ns [expr {$start - 0.6}]]"
    }

    # PAD before each edge and before each pull comes on, for the check that it had settled
    foreach {name at} [list en_rise $e1 out_fall $e2 out_rise $e3 en_fall $e6 \
            pull_high [expr {$e4 - $lead}] pull_low [expr {$e7 - $lead}]] {
        lappend lines "meas tran g_${name}_$k find v(pad) at=[ns [expr {$at - 0.1}]]"
    }
    return $lines
}

# PAD's level before each guarded moment of the delay bench: low, high, or steady before a disable edge
proc ::gopad::bench::settle_levels {} {
    return {en_rise low out_fall high out_rise low en_fall high pull_high high pull_low low
        dis_high steady dis_low steady}
}

# Check that PAD had settled before each edge and each pull of one point
#   PAD must lie within 1% of VDDIO of its rail, and move less than 0.5% of VDDIO over the
#   last 0.5 ns before a disable edge, while the pull holds it against the driver.
proc ::gopad::bench::settle_check {dir k values vpad} {
    foreach {name level} [settle_levels] {
        set v [dict get $values g_${name}_$k]
        switch -- $level {
            low { set off [expr {abs($v)}]; set limit 0.01 }
            high { set off [expr {abs($vpad - $v)}]; set limit 0.01 }
            steady {
                set off [expr {abs([dict get $values vb_${name}_$k] - $v)}]
                set limit 0.005
            }
        }
        if {$off > $limit * $vpad} {
            set what [expr {$level eq "steady" ? "still moving by [format %.4g $off] V in the last 0.5 ns" :
                "at [format %.4g $v] V, not within [expr {100 * $limit}]% of its $level rail"}]
            error "run $dir point $k: PAD is $what before [string map {_ " "} $name];\
                the bench's spacing is too short for this corner (see its stretch in corners.tcl)"
        }
    }
}

# States that the disable edges start from: OUT, OE_N, the pulls and the precharge (0 or 1),
# and the rail source whose current the disable measures
proc ::gopad::bench::hold_states {} {
    return {
        dis_high {PWL_OUT 1 PWL_OE 0 PWL_DOWN 1 PWL_UP 0 PWL_PRE 0 source v_vddio}
        dis_low {PWL_OUT 0 PWL_OE 0 PWL_DOWN 0 PWL_UP 1 PWL_PRE 0 source v_vssio}
    }
}

# Control lines of one point that find the driver's rail current and PAD at the operating point
# of each state a disable edge starts from, then give the sources their waves again
#   sources: the source of each wave; high: the value of a pin source's 1
#   Each value is written while its operating point is the current plot, because a later
#   transient hides the vectors of the operating point.
proc ::gopad::bench::hold_lines {k sources waves high stop} {
    set lines {}
    dict for {name state} [hold_states] {
        dict for {field source} $sources {
            set level [dict get $state $field]
            if {$field in {PWL_OUT PWL_OE}} {
                set level [expr {$level * $high}]
            }
            lappend lines "alter @$source\[pwl\] = \[ [pwl [list 0 $level $stop $level]] \]"
        }
        lappend lines "op" "let oi_${name}_$k = i([dict get $state source])" "let ov_${name}_$k = v(pad)"
        foreach measure [list oi_${name}_$k ov_${name}_$k] {
            lappend lines "echo \"$measure = \$&$measure\" >> measures.txt"
        }
    }
    dict for {field source} $sources {
        lappend lines "alter @$source\[pwl\] = \[ [pwl [dict get $waves $field]] \]"
    }
    return $lines
}

# Measure names of the operating points of one point
proc ::gopad::bench::hold_names {k} {
    set names {}
    foreach name [dict keys [hold_states]] {
        lappend names oi_${name}_$k ov_${name}_$k
    }
    return $names
}

# Check that the driver had settled before each disable edge of one point
#   The driver's rail current and its drop (PAD's distance from its own rail) 0.1 ns before the
#   edge must lie within hold_pct of their values at the operating point of the same state. A
#   driver whose segment gates still settle holds PAD with a larger drop, and a pre-driver node
#   that still settles adds current to the rail that the disable measure reads. In the probe
#   runs that chose settle_ns, every reading within 1.5% came with disable delays within 0.54%
#   of the edge bench's, and every spacing that left them 0.58% off or more gave a drop 1.95%
#   off or more.
proc ::gopad::bench::hold_check {dir k values vpad} {
    variable hold_pct
    dict for {name state} [hold_states] {
        set rail [string toupper [string range [dict get $state source] 2 end]]
        set read {}
        foreach measure {i vb oi ov} {
            set key ${measure}_${name}_$k
            if {![dict exists $values $key]} {
                error "run $dir point $k: no measure $key for the check that the driver had settled"
            }
            dict set read $measure [::gopad::read::number [dict get $values $key] "run $dir measure $key"]
        }
        dict with read {}
        if {$name eq "dis_high"} {
            set drop [expr {$vpad - $vb}]
            set held [expr {$vpad - $ov}]
        } else {
            set drop $vb
            set held $ov
        }
        foreach {what now settled unit scale} [list "$rail current" $i $oi mA 1e3 "drop of PAD from its rail" $drop $held mV 1e3] {
            if {$settled == 0} {
                error "run $dir point $k: the $what at the operating point before [string map {_ " "} $name] is 0, so nothing can be judged against it"
            }
            set off [expr {100.0 * abs($now - $settled) / abs($settled)}]
            if {$off > $hold_pct} {
                error "run $dir point $k: the driver's $what 0.1 ns before [string map {_ " "} $name] is\
                    [format %.4g [expr {$scale * $now}]] $unit, [format %.3g $off]% off its [format %.4g [expr {$scale * $settled}]] $unit\
                    at the operating point, more than $hold_pct%; the driver had not settled (see settle_ns in corners.tcl)"
            }
        }
    }
}

# Measure names of one delay point
proc ::gopad::bench::delay_names {k} {
    set names {}
    foreach name {en_rise out_fall out_rise en_fall} {
        lappend names s_${name}_$k d_${name}_$k t_${name}_$k
    }
    foreach name {dis_high dis_low} {
        lappend names s_${name}_$k i_${name}_$k d_${name}_$k tc_${name}_$k vb_${name}_$k ve_${name}_$k
    }
    foreach {name level} [settle_levels] {
        lappend names g_${name}_$k
    }
    return $names
}

# Corners of the time grid after a disable edge, as time-value pairs in ns
#   Corners every 10 ps from the OE_N edge until the driver has let go: the rail current drops
#   in a few tenths of a nanosecond, faster than the 100 ps step can follow (corners from 1.1 ns
#   on left the disable delay 2% off a 10 ps step).
proc ::gopad::bench::grid_corners {start {count 290} {pitch 0.01}} {
    set corners {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend corners [expr {$start + $pitch * $i}] [expr {$i % 2 ? 1e-3 : 0}]
    }
    return $corners
}

# Sources of the delay bench: pin edges from 0 to high, pull and precharge controls, time grid
proc ::gopad::bench::delay_waves {times high} {
    dict with times {}
    set oe [list 0 $high $e1 $high [expr {$e1 + 0.01}] 0 $e4 0 [expr {$e4 + 0.01}] $high \
        $e6 $high [expr {$e6 + 0.01}] 0 $e7 0 [expr {$e7 + 0.01}] $high]
    set out [list 0 $high $e2 $high [expr {$e2 + 0.01}] 0 $e3 0 [expr {$e3 + 0.01}] $high \
        $e5 $high [expr {$e5 + 0.01}] 0]
    set down [list 0 1 [expr {$e1 - 0.5}] 1 [expr {$e1 - 0.49}] 0 [expr {$e4 - $lead}] 0 \
        [expr {$e4 - $lead + 0.01}] 1 [expr {$e5 + 0.2}] 1 [expr {$e5 + 0.21}] 0]
    set up [list 0 0 [expr {$e7 - $lead}] 0 [expr {$e7 - $lead + 0.01}] 1]
    set pre [list 0 0 [expr {$e5 + 0.5}] 0 [expr {$e5 + 0.51}] 1 [expr {$e5 + 2.5}] 1 [expr {$e5 + 2.51}] 0]
    set grid [list 0 0 {*}[grid_corners $e4] {*}[grid_corners $e7]]
    return [dict create PWL_OUT $out PWL_OE $oe PWL_DOWN $down PWL_UP $up PWL_PRE $pre PWL_GRID $grid]
}

# Price factor of a deck's time step, for the pool's order
#   A one-point deck at a 10 ps step took up to 600 core-s, against 343 core-s for a
#   three-point delay deck at the 100 ps step, about 114 a point (150 C, 12 pF, side runs at
#   051b01e). At five times the price of its simulated time it starts with the longest decks.
proc ::gopad::bench::step_weight {step_ps} {
    return [expr {$step_ps < $::gopad::step_ps ? 5.0 : 1.0}]
}

# Template fields that the delay and map decks share
proc ::gopad::bench::output_fields {pad corner load_pf th netlists waves} {
    return [dict create \
        CELL [dict get $pad cell] CORNER [dict get $corner name] LOAD_PF $load_pf \
        MODELS [::gopad::kit::path models] PROCESS [dict get $corner process] \
        PAD_NETLIST [dict get $netlists pad] DRIVER_NETLIST [dict get $netlists driver] \
        DRIVER sky130_fd_sc_hd__buf_4 TEMP [dict get $corner temp] \
        RAILS [rails $pad $corner] DUT [dut $pad {OUT OE_N PAD}] \
        {*}[dict map {name wave} $waves {pwl $wave}] \
        LOAD [format %gp $load_pf] PULL_OHM [dict get $th pull_ohm]]
}

# Delay deck for one load, looping over the drive settings
proc ::gopad::bench::delay_deck {pad corner load_pf drives th netlists {step_ps {}}} {
    if {$step_ps eq ""} {
        set step_ps $::gopad::step_ps
    }
    set times [corner_times $corner $load_pf]
    dict with times {}
    set vpin [dict get $corner vccd]
    set vpad [dict get $corner vddio]
    set waves [delay_waves $times $vpin]
    set points {}
    set names {}
    set k 0
    foreach drive $drives {
        lappend points "* drive $k: [format %g $drive] pF"
        lappend points "alter cslew_out [format %gp $drive]" "alter cslew_oe [format %gp $drive]"
        lappend points {*}[hold_lines $k {PWL_OUT vin_out PWL_OE vin_oe PWL_DOWN vctl_down PWL_UP vctl_up \
            PWL_PRE vctl_pre} $waves $vpin $stop]
        lappend names {*}[hold_names $k]
        lappend points "tran ${step_ps}p [ns $stop]"
        lappend points {*}[delay_point $k $times $vpin $vpad $th]
        # Keep the OUT edge of the middle drive for signoff's driver waveform
        if {$k == 1} {
            lappend points "wrdata edge_out.txt v(out)"
        }
        foreach name [delay_names $k] {
            lappend points "echo \"$name = \$&$name\" >> measures.txt"
            lappend names $name
        }
        incr k
    }
    set deck [fill delay.sp [dict merge [output_fields $pad $corner $load_pf $th $netlists $waves] [dict create \
        DRIVE0 [format %gp [lindex $drives 0]] VDDIO $vpad POINTS [join $points \n]]]]
    return [dict create deck $deck names $names cost [expr {$stop * [llength $drives] * [step_weight $step_ps]}]]
}

# Delay rows of one run, its points numbered from first
proc ::gopad::bench::delay_rows {dir load_pf drives values vpad pull_ohm {first 0}} {
    set rows {}
    set k $first
    foreach drive $drives {
        set v [lmap name [delay_names $k] {dict get $values $name}]
        lassign $v sr_en dr_en tr_en sf_out df_out tf_out sr_out dr_out tr_out sf_en df_en tf_en \
            s_dh i_dh d_dh tc_dh vb_dh ve_dh s_dl i_dl d_dl tc_dl vb_dl ve_dl
        settle_check $dir $k $values $vpad
        hold_check $dir $k $values $vpad
        # The driver must hold PAD against the pull before a disable edge
        set pull [expr {$vpad / $pull_ohm}]
        if {!($i_dh < -0.5 * $pull)} {
            error "run $dir drive $k: VDDIO current before the disable edge is $i_dh A, not a driver holding PAD high against [format %.3g $pull] A"
        }
        if {!($i_dl > 0.5 * $pull)} {
            error "run $dir drive $k: VSSIO current before the disable edge is $i_dl A, not a driver holding PAD low against [format %.3g $pull] A"
        }
        set ns 1e9
        lappend rows [list out_pad OUT combinational positive_unate rise $k $sr_out $load_pf $dr_out $tr_out $dir]
        lappend rows [list out_pad OUT combinational positive_unate fall $k $sf_out $load_pf $df_out $tf_out $dir]
        lappend rows [list oe_pad_enable OE_N three_state_enable negative_unate rise $k $sr_en $load_pf $dr_en $tr_en $dir]
        lappend rows [list oe_pad_enable OE_N three_state_enable negative_unate fall $k $sf_en $load_pf $df_en $tf_en $dir]
        lappend rows [list oe_pad_disable OE_N three_state_disable positive_unate [disable_edge high] $k $s_dh $load_pf $d_dh 0 $dir]
        lappend rows [list oe_pad_disable OE_N three_state_disable positive_unate [disable_edge low] $k $s_dl $load_pf $d_dl 0 $dir]
        incr k
    }
    # Seconds to ns for times
    set out {}
    foreach row $rows {
        lassign $row arc pin type sense edge drive slew load delay transition run
        foreach value [list $slew $delay $transition] {
            if {$value < 0} {
                error "run $dir: negative time $value in $arc $edge drive $drive"
            }
        }
        lappend out [list $arc $pin $type $sense $edge $drive \
            [format %.6g [expr {$slew * 1e9}]] $load [format %.6g [expr {$delay * 1e9}]] \
            [format %.6g [expr {$transition * 1e9}]] $run]
    }
    return $out
}

# Supplies of a map point in V: {vddio vccd}
proc ::gopad::bench::map_supplies {corner point} {
    set vddio [expr {[dict get $corner vddio] * (1.0 - [dict get $point vddio_droop_pct] / 100.0)}]
    set vccd [expr {[dict get $corner vccd] * (1.0 - [dict get $point vccd_droop_pct] / 100.0)}]
    return [list $vddio $vccd]
}

# Map deck for one load, looping over supply points
#   points: list of dicts with vddio_droop_pct and vccd_droop_pct
# The driving gate has no added capacitor, so each pin sees buf_4's own edge at the drooped
# VCCD, and every threshold follows the drooped rail of its pin.
proc ::gopad::bench::map_deck {pad corner load_pf points th netlists {step_ps {}}} {
    variable droop_rails
    if {$step_ps eq ""} {
        set step_ps $::gopad::step_ps
    }
    if {![llength $points]} {
        error "map deck at $load_pf pF holds no point"
    }
    set times [corner_times $corner $load_pf]
    set waves [delay_waves $times 1]
    set lines {}
    set names {}
    set k 0
    foreach point $points {
        lassign [map_supplies $corner $point] vddio vccd
        if {$vddio <= 0 || $vccd <= 0} {
            error "map point [dict get $point vddio_droop_pct]% VDDIO, [dict get $point vccd_droop_pct]% VCCD droop leaves no supply"
        }
        lappend lines [format "* point %d: VDDIO droop %g%%, VCCD droop %g%%" $k \
            [dict get $point vddio_droop_pct] [dict get $point vccd_droop_pct]]
        foreach {rail axis} $droop_rails {
            lappend lines "alter v_[node $rail] dc = [format %.9g [set $axis]]"
        }
        lappend lines "alter vpullup dc = [format %.9g $vddio]"
        foreach source {ein_out ein_oe} {
            lappend lines "alter $source gain = [format %.9g $vccd]"
        }
        lappend lines {*}[hold_lines $k {PWL_OUT vctl_out PWL_OE vctl_oe PWL_DOWN vctl_down PWL_UP vctl_up \
            PWL_PRE vctl_pre} $waves 1 [dict get $times stop]]
        lappend names {*}[hold_names $k]
        lappend lines "tran ${step_ps}p [ns [dict get $times stop]]"
        lappend lines {*}[delay_point $k $times $vccd $vddio $th]
        foreach name [delay_names $k] {
            lappend lines "echo \"$name = \$&$name\" >> measures.txt"
            lappend names $name
        }
        incr k
    }
    set deck [fill map.sp [dict merge [output_fields $pad $corner $load_pf $th $netlists $waves] [dict create \
        VDDIO [dict get $corner vddio] VCCD [dict get $corner vccd] POINTS [join $lines \n]]]]
    return [dict create deck $deck names $names cost [expr {[dict get $times stop] * [llength $points] * [step_weight $step_ps]}]]
}

# Map rows of one run: supplies, load, arc, edge, delay and transition in ns
proc ::gopad::bench::map_rows {dir corner load_pf points values pull_ohm} {
    set rows {}
    set k 0
    foreach point $points {
        set vddio [lindex [map_supplies $corner $point] 0]
        foreach row [delay_rows $dir $load_pf {0} $values $vddio $pull_ohm $k] {
            lassign $row arc pin type sense edge drive slew load delay transition
            lappend rows [list [dict get $point vddio_droop_pct] [dict get $point vccd_droop_pct] $load_pf \
                $arc $edge $delay $transition $slew $dir]
        }
        incr k
    }
    return $rows
}

# PAD after each disable edge of one run: level, PAD before, PAD at the window's end, and how
# long PAD was free before that reading (from the OE_N crossing plus the disable delay)
proc ::gopad::bench::release_rows {dir load_pf drives values times vpad pull_ohm} {
    set rows {}
    set k 0
    foreach drive $drives {
        foreach {name level start} [list dis_high high [dict get $times e4] dis_low low [dict get $times e7]] {
            set reading [expr {($start + [dict get $times e5] - [dict get $times e4] - 0.1) * 1e-9}]
            set free [expr {($reading - [dict get $values tc_${name}_$k] - [dict get $values d_${name}_$k]) * 1e9}]
            if {$free <= 0} {
                error "run $dir drive $k: the driver lets PAD go only after the window of the $level disable edge"
            }
            lappend rows [list $level $k $load_pf [format %.6g [dict get $values vb_${name}_$k]] \
                [format %.6g [dict get $values ve_${name}_$k]] [format %.4g $free] $vpad $pull_ohm $dir]
        }
        incr k
    }
    return $rows
}

# Liberty table of a disable edge by the PAD level before it
proc ::gopad::bench::disable_edge {level} {
    # Set from OpenSTA's reading of three_state_disable tables
    return [dict get {high fall low rise} $level]
}

# Edges of the edge bench, each one transient from its own operating point
#   pin and its edge, PAD's edge (none for a disable), OUT and OE_N before and after the edge
#   (0 or 1), PAD's level before the edge, and the pull: the rail it pulls to, and whether it
#   holds through the edge (a disable) or lets go before it (an enable)
proc ::gopad::bench::edges {} {
    return {
        out_rise {pin out pinedge rise padedge rise out {0 1} oe {0 0} level low pull {}}
        out_fall {pin out pinedge fall padedge fall out {1 0} oe {0 0} level high pull {}}
        en_rise {pin oe_n pinedge fall padedge rise out {1 1} oe {1 0} level low pull {down release}}
        en_fall {pin oe_n pinedge fall padedge fall out {0 0} oe {1 0} level high pull {up release}}
        dis_high {pin oe_n pinedge rise padedge {} out {1 1} oe {0 1} level high pull {down hold}}
        dis_low {pin oe_n pinedge rise padedge {} out {0 0} oe {0 1} level low pull {up hold}}
    }
}

# Event times of the edge bench in ns: the edge, the enable pull's release, the end of each transient
#   The edge and the release sit at other times than the delay bench's first edge and its pull,
#   so that not even its first edge is repeated step for step.
proc ::gopad::bench::edge_times {load_pf} {
    set edge 2.0
    return [dict create edge $edge release [expr {$edge - 1.0}] stop [expr {$edge + 8.0 + 0.5 * $load_pf}]]
}

# Sources of one edge of the edge bench: pin edges from 0 to high, pull controls, time grid
proc ::gopad::bench::edge_waves {name times high} {
    set e [dict get [edges] $name]
    dict with times {}
    set waves [dict create]
    foreach {field pin} {PWL_OUT out PWL_OE oe} {
        lassign [dict get $e $pin] before after
        set a [expr {$before * $high}]
        set b [expr {$after * $high}]
        dict set waves $field [list 0 $a $edge $a [expr {$edge + 0.01}] $b]
    }
    lassign [dict get $e pull] rail how
    foreach {field side} {PWL_DOWN down PWL_UP up} {
        if {$side ne $rail} {
            dict set waves $field [list 0 0 $stop 0]
        } elseif {$how eq "hold"} {
            dict set waves $field [list 0 1 $stop 1]
        } else {
            dict set waves $field [list 0 1 $release 1 [expr {$release + 0.01}] 0]
        }
    }
    # The disable edges get the delay bench's corners, so that both step through them alike
    if {[dict get $e padedge] eq ""} {
        dict set waves PWL_GRID [list 0 0 {*}[grid_corners $edge] $stop 0]
    } else {
        dict set waves PWL_GRID [list 0 0 $stop 0]
    }
    return $waves
}

# Measure names of one edge of the edge bench
proc ::gopad::bench::edge_names {name} {
    if {[dict get [edges] $name padedge] eq ""} {
        set names [list s_$name i_$name d_$name]
    } else {
        set names [list s_$name d_$name t_$name]
    }
    # PAD at the operating point, 0.6 ns and 0.1 ns before the edge
    lappend names p0_$name pb_$name pe_$name
    return $names
}

# Edge deck for one load and drive, looping over the edges with alter
proc ::gopad::bench::edge_deck {pad corner load_pf drive_pf th netlists} {
    set times [edge_times $load_pf]
    set edge [dict get $times edge]
    set stop [dict get $times stop]
    set vpin [dict get $corner vccd]
    set vpad [dict get $corner vddio]
    set sources {PWL_OUT vin_out PWL_OE vin_oe PWL_DOWN vctl_down PWL_UP vctl_up PWL_GRID vgrid}
    set lines {}
    set names {}
    set first {}
    foreach name [dict keys [edges]] {
        set e [dict get [edges] $name]
        set waves [edge_waves $name $times $vpin]
        if {$first eq ""} {
            set first $waves
        }
        lappend lines "* edge $name: [dict get $e pin] [dict get $e pinedge], PAD [dict get $e level] before it"
        dict for {field source} $sources {
            lappend lines "alter @$source\[pwl\] = \[ [pwl [dict get $waves $field]] \]"
        }
        lappend lines "tran ${::gopad::step_ps}p [ns $stop]"
        lappend lines {*}[edge_lines $name [dict get $e pin] [dict get $e pinedge] [dict get $e padedge] \
            $edge $th $vpin $vpad]
        if {[dict get $e padedge] eq ""} {
            lappend lines {*}[disable_lines $name [dict get $e level] $edge $th $vpin]
        }
        lappend lines "meas tran p0_$name find v(pad) at=0" \
            "meas tran pb_$name find v(pad) at=[ns [expr {$edge - 0.6}]]" \
            "meas tran pe_$name find v(pad) at=[ns [expr {$edge - 0.1}]]"
        foreach measure [edge_names $name] {
            lappend lines "echo \"$measure = \$&$measure\" >> measures.txt"
            lappend names $measure
        }
    }
    set deck [fill edge.sp [dict merge [output_fields $pad $corner $load_pf $th $netlists $first] [dict create \
        DRIVE_PF [format %g $drive_pf] DRIVE [format %gp $drive_pf] VDDIO $vpad EDGES [join $lines \n]]]]
    set cost [expr {$stop * [dict size [edges]]}]
    return [dict create deck $deck names $names cost $cost]
}

# Check that PAD lay at its rail before each edge of the edge bench
#   Every transient starts from its own operating point, so PAD settles by construction; this
#   catches an operating point that went astray. PAD must lie within 1% of VDDIO of its rail
#   from the operating point to 0.1 ns before the edge. Before a disable the driver holds PAD
#   against the pull, a few percent off its rail, so there PAD must instead stay within 0.5% of
#   VDDIO of its level at the operating point.
proc ::gopad::bench::edge_settle_check {dir values vpad} {
    foreach name [dict keys [edges]] {
        set e [dict get [edges] $name]
        set level [dict get $e level]
        set p0 [dict get $values p0_$name]
        foreach reading {p0 pb pe} {
            set v [dict get $values ${reading}_$name]
            set at [dict get {p0 "at the operating point" pb "0.6 ns before the edge" pe "0.1 ns before the edge"} $reading]
            if {[dict get $e padedge] eq ""} {
                set off [expr {abs($v - $p0)}]
                if {$off > 0.005 * $vpad} {
                    error "run $dir: PAD is at [format %.4g $v] V $at of $name, [format %.4g $off] V from its\
                        operating point of [format %.4g $p0] V, more than 0.5% of VDDIO"
                }
                continue
            }
            set off [expr {$level eq "low" ? abs($v) : abs($vpad - $v)}]
            if {$off > 0.01 * $vpad} {
                error "run $dir: PAD is at [format %.4g $v] V $at of $name, not within 1.0% of its $level rail"
            }
        }
    }
}

# Delay rows of one edge run, in the delay bench's columns with times in ns
proc ::gopad::bench::edge_rows {dir load_pf drive values vpad pull_ohm} {
    foreach name [dict keys [edges]] {
        foreach measure [edge_names $name] {
            dict set values $measure [::gopad::read::number [dict get $values $measure] "run $dir measure $measure"]
        }
    }
    edge_settle_check $dir $values $vpad
    # The driver must hold PAD against the pull before a disable edge
    set pull [expr {$vpad / $pull_ohm}]
    set i_high [dict get $values i_dis_high]
    set i_low [dict get $values i_dis_low]
    if {!($i_high < -0.5 * $pull)} {
        error "run $dir: VDDIO current before the disable edge is $i_high A, not a driver holding PAD high against [format %.3g $pull] A"
    }
    if {!($i_low > 0.5 * $pull)} {
        error "run $dir: VSSIO current before the disable edge is $i_low A, not a driver holding PAD low against [format %.3g $pull] A"
    }
    set arcs {
        out_rise {out_pad OUT combinational positive_unate rise}
        out_fall {out_pad OUT combinational positive_unate fall}
        en_rise {oe_pad_enable OE_N three_state_enable negative_unate rise}
        en_fall {oe_pad_enable OE_N three_state_enable negative_unate fall}
        dis_high {oe_pad_disable OE_N three_state_disable positive_unate high}
        dis_low {oe_pad_disable OE_N three_state_disable positive_unate low}
    }
    set rows {}
    dict for {name arc} $arcs {
        lassign $arc arcname pin type sense edge
        set transition 0
        if {[string match dis_* $name]} {
            set edge [disable_edge $edge]
        } else {
            set transition [dict get $values t_$name]
        }
        set slew [dict get $values s_$name]
        set delay [dict get $values d_$name]
        foreach value [list $slew $delay $transition] {
            if {$value < 0} {
                error "run $dir: negative time $value in $arcname $edge"
            }
        }
        lappend rows [list $arcname $pin $type $sense $edge $drive [format %.6g [expr {$slew * 1e9}]] $load_pf \
            [format %.6g [expr {$delay * 1e9}]] [format %.6g [expr {$transition * 1e9}]] $dir]
    }
    return $rows
}

# Charge meter of a net: the current of its sense source into a 1 pF capacitor
#
# The simulator integrates the current itself, so the charge is exact at every step. The meter
# sits 1 MV above ground (node qref holds that level), so its own charge is too large to
# shorten the time step; read it as v(q_NET) - v(qref), in units of 1 pC.
#   gain is 1 for a sense source in series with the pin, and -1 for a source from the pin to ground
proc ::gopad::bench::meter {net sense {gain 1}} {
    return [list "fq_$net 0 q_$net $sense $gain" "cq_$net q_$net 0 1p" "rq_$net q_$net 0 1e9" \
        "iq_$net 0 q_$net 1m"]
}

# Case of each capacitance set: the Liberty keeps switching for core pins and buffer_on for PAD
proc ::gopad::bench::capacitance_case {set} {
    set cases {core switching held held pad buffer_on pad_off buffer_off}
    if {![dict exists $cases $set]} {
        error "capacitance set '$set' is none of [join [dict keys $cases] {, }]"
    }
    return [dict get $cases $set]
}

# Pins whose capacitance is measured, with the level each is held at
proc ::gopad::bench::capacitance_pins {pad set} {
    set pins {}
    set padset [expr {[capacitance_case $set] in {buffer_on buffer_off}}]
    dict for {pin info} [dict get $pad pins] {
        set class [dict get $info class]
        if {$padset} {
            if {$class eq "pad"} {
                lappend pins $pin
            }
        } elseif {$class in {data enable mode mode_h}} {
            lappend pins $pin
        }
    }
    return $pins
}

# Clamp lines of one pin's first stage: each net through a switch that closes only over the pin's slot
#   The switch closes before the first edge and opens after the second has settled, both while
#   no pin moves. Each source takes its net's operating-point value, set by alter before the
#   transient, so that closing the switch moves no charge.
proc ::gopad::bench::clamp_lines {pin nets ports t1 t3} {
    set net [node $pin]
    set lines [list "vctl_$net ctl_$net 0 pwl([pwl [list 0 0 [expr {$t1 - 0.4}] 0 [expr {$t1 - 0.38}] 1 \
        [expr {$t3 - 0.06}] 1 [expr {$t3 - 0.04}] 0]])"]
    set setup {}
    set measures {}
    set names {}
    set held {}
    set i 0
    foreach first $nets {
        set port fs_[lsearch -exact $ports $first]
        set name ${net}_$i
        lappend lines "scl_$name $port cl_$name ctl_$net 0 swclamp" "vcl_$name cl_$name 0 0"
        # Write the clamp value while the operating point is the current plot
        lappend setup "let cv_$name = v($port)" "alter vcl_$name dc = \$&cv_$name" \
            "echo \"cv_$name = \$&cv_$name\" >> measures.txt"
        lappend measures "meas tran fb_$name find v($port) at=[ns [expr {$t1 - 0.45}]]" \
            "echo \"fb_$name = \$&fb_$name\" >> measures.txt"
        lappend names cv_$name fb_$name
        lappend held [list $pin $first $name]
        incr i
    }
    return [dict create lines $lines setup $setup measures $measures names $names held $held]
}

# Capacitance deck: every pin of a set pulsed in turn
#   set: core (OE_N = 0), held (core with each pin's first stage clamped over its slot),
#   pad (OE_N = 1, input buffer on) or pad_off (OE_N = 1, INP_DIS = 1)
#   method: gate (core pins by buf_4, others by PWL) or direct (ideal PWL of the given 20-80% transitions)
#   opts: ports and pins, the clamp ports of the held netlist in order and each pin's nets (held
#   set only); only, the pins to pulse (default: every pin of the set); pad_slews, the 20-80%
#   transitions in ns of PAD's rising and falling ramps (pad sets, gate method); slot, the slot
#   of each edge in ns (the direct run takes its characterisation run's); max_step_ps, a largest
#   step of the transient
proc ::gopad::bench::capacitance_deck {pad corner set method slews th netlists {opts {}}} {
    variable pad_share
    variable pad_hold_ns
    variable settle_pitch_ns
    variable settle_span_ns
    variable corner_price_ns
    set start 1.0
    set case [capacitance_case $set]
    set padset [expr {$case in {buffer_on buffer_off}}]
    set lo [expr {[dict get $th slew_lower_pct] / 100.0}]
    set hi [expr {[dict get $th slew_upper_pct] / 100.0}]
    if {$padset && $method eq "gate"} {
        if {![dict exists $opts pad_slews]} {
            error "capacitance set $set needs the PAD transitions of the delay tables (pad_slews)"
        }
        set padslews [dict get $opts pad_slews]
    }
    if {[dict exists $opts slot]} {
        set slot [dict get $opts slot]
    } elseif {$padset && $method eq "gate"} {
        set slot [pad_slot $padslews $lo $hi]
    } else {
        set slot 4.0
    }
    set pins [capacitance_pins $pad $set]
    if {[dict exists $opts only]} {
        set pins [lmap pin $pins {expr {$pin in [dict get $opts only] ? $pin : [continue]}}]
    }
    set sources [list "vqref qref 0 1e6"]
    set grid {0 0}
    set setup {}
    set meters {}
    set measures {}
    set names {}
    set driven {}
    set clamps {}
    set extra {}
    set cell {}
    if {$case eq "held"} {
        foreach key {ports pins} {
            if {![dict exists $opts $key]} {
                error "the held set needs the first stage of each pin ($key)"
            }
        }
        set ports [dict get $opts ports]
        set extra [lmap first $ports {format fs_%d [lsearch -exact $ports $first]}]
        set cell [dict get $netlists held_cell]
        lappend sources ".model swclamp sw vt=0.5 vh=0.1 ron=1 roff=1e12"
    }
    set k 0
    foreach pin $pins {
        set info [dict get $pad pins $pin]
        set net [node $pin]
        lappend driven $pin
        set rail [expr {$pin eq "PAD" ? "VDDIO" : [dict get $info rail]}]
        set volts [rail_voltage $pad $corner $rail]
        set held [expr {$pin eq "PAD" ? 0 : [dict get $info value]}]
        set t1 [expr {$start + 2 * $k * $slot}]
        set t2 [expr {$t1 + $slot}]
        set t3 [expr {$t2 + $slot}]
        set v0 [expr {$held * $volts}]
        set v1 [expr {(1 - $held) * $volts}]
        if {$case eq "held" && [dict exists $opts pins $pin] && [llength [dict get $opts pins $pin]]} {
            set c [clamp_lines $pin [dict get $opts pins $pin] $ports $t1 $t3]
            lappend sources {*}[dict get $c lines]
            lappend setup {*}[dict get $c setup]
            lappend measures {*}[dict get $c measures]
            lappend names {*}[dict get $c names]
            lappend clamps {*}[dict get $c held]
        }
        # First edge leaves the held level, second returns to it
        set first [expr {$held ? "fall" : "rise"}]
        set second [expr {$held ? "rise" : "fall"}]
        set ideal {}
        set replayed {}
        if {$method eq "gate" && [dict get $info class] in {data enable mode}} {
            lappend sources "vin_$net in_$net 0 pwl([pwl [list 0 $v0 $t1 $v0 [expr {$t1 + 0.01}] $v1 $t2 $v1 [expr {$t2 + 0.01}] $v0]])"
            lappend sources "xdrv_$net in_$net vssd vssd vccd vccd drv_$net [dict get $netlists driver_cell]"
        } elseif {$method eq "direct" && [dict exists $slews $pin,$first,shape]} {
            # Ideal source replaying the shape of the characterisation run's edges at their transitions
            set points [list 0 $v0]
            foreach edge [list $first $second] t [list $t1 $t2] a [list $v0 $v1] b [list $v1 $v0] {
                set slew [dict get $slews $pin,$edge]
                set offset [dict get $slews $pin,$edge,offset]
                foreach pair [dict get $slews $pin,$edge,shape] {
                    lassign $pair x share
                    set time [expr {$t + $offset + $x * $slew}]
                    # Keep corners at least 2 ps apart; closer ones stall the time step
                    if {$time - [lindex $points end-1] < 0.002} {
                        if {$share < 1} continue
                        set points [lrange $points 0 end-2]
                    }
                    lappend points $time [expr {$a + $share * ($b - $a)}]
                }
            }
            set ideal "vin_$net $net 0 pwl([pwl $points])"
            set replayed [lmap {time value} $points {set time}]
        } elseif {$padset && $pin eq "PAD"} {
            # Ramps as slow as the delay tables' own PAD edges, so that the charge behind
            # resistance arrives within the window as it does on a board
            set up [expr {[dict get $padslews $first] / ($hi - $lo)}]
            set down [expr {[dict get $padslews $second] / ($hi - $lo)}]
            set ideal "vin_$net $net 0 pwl([pwl [list 0 $v0 $t1 $v0 [expr {$t1 + $up}] $v1 $t2 $v1 [expr {$t2 + $down}] $v0]])"
        } else {
            # Straight ramps of 0.1 ns for pins that no kit gate drives
            set full [expr {0.1 / ($hi - $lo)}]
            set ideal "vin_$net $net 0 pwl([pwl [list 0 $v0 $t1 $v0 [expr {$t1 + $full}] $v1 $t2 $v1 [expr {$t2 + $full}] $v0]])"
        }
        # An ideal source sits on the pin and is metered itself: KLU stops at the first time
        # point when every pin hangs from a source through a zero-volt sense source
        if {$ideal ne ""} {
            lappend sources $ideal {*}[meter $net vin_$net -1]
        } else {
            lappend sources "vs_$net drv_$net $net 0" {*}[meter $net vs_$net]
        }
        # Step finely over each edge until the pin has settled, with no corner within 2 ps of a
        # corner of a replayed edge, which would stall the time step
        if {!$padset} {
            set count [expr {int(round($settle_span_ns / $settle_pitch_ns))}]
            foreach {time value} [concat [grid_corners $t1 $count $settle_pitch_ns] [grid_corners $t2 $count $settle_pitch_ns]] {
                if {[llength [lmap other $replayed {expr {abs($other - $time) < 0.002 ? 1 : [continue]}}]]} continue
                lappend grid $time $value
            }
        }
        lappend meters "let qd_$net = v(q_$net) - v(qref)"
        foreach {edge from to target} [list $first $t1 $t2 $v1 $second $t2 $t3 $v0] {
            set name ${net}_$edge
            set level [expr {$target > 0 ? 0.99 * $volts : 0.01 * $volts}]
            set a [ns $from]
            set b [ns [expr {$to - 0.05}]]
            lappend measures "meas tran vb_$name find v($net) at=$a"
            lappend measures "meas tran va_$name find v($net) at=$b"
            lappend measures "meas tran qa_$name find qd_$net at=$a"
            lappend measures "meas tran qb_$name find qd_$net at=$b"
            # The direct run integrates over the window of the characterisation run
            if {$method eq "direct"} {
                if {![dict exists $slews $pin,$edge,settle]} {
                    error "no characterisation window for $pin $edge; run the gate method first"
                }
                lappend measures "let ts_$name = [expr {($from + [dict get $slews $pin,$edge,settle]) * 1e-9}]"
            } elseif {$padset} {
                # End PAD's window where its charge last lay a share of the edge's charge short of the slot's end
                lappend measures "let qt_$name = qb_$name - $pad_share * (qb_$name - qa_$name)"
                lappend measures "meas tran ts_$name when qd_$net=\$&qt_$name cross=last from=$a to=$b"
            } else {
                lappend measures "meas tran ts_$name when v($net)=$level $edge=last from=$a to=$b"
            }
            lappend measures "meas tran qs_$name find qd_$net at=\$&ts_$name"
            lappend measures "let q_$name = (qs_$name - qa_$name) * 1e-12"
            lappend measures "let ql_$name = (qb_$name - qs_$name) * 1e-12"
            set kept {vb va ts q ql s}
            if {$padset} {
                # Charge over the slot's last part, which shows whether PAD had settled
                lappend measures "meas tran qh_$name find qd_$net at=[ns [expr {$to - 0.05 - $pad_hold_ns}]]"
                lappend measures "let qe_$name = (qb_$name - qh_$name) * 1e-12"
                lappend kept qe
            }
            if {$edge eq "rise"} {
                lappend measures "meas tran s_$name trig v($net) val=[expr {$lo * $volts}] rise=1 td=$a targ v($net) val=[expr {$hi * $volts}] rise=1 td=$a"
            } else {
                lappend measures "meas tran s_$name trig v($net) val=[expr {$hi * $volts}] fall=1 td=$a targ v($net) val=[expr {$lo * $volts}] fall=1 td=$a"
            }
            foreach m $kept {
                lappend measures "echo \"${m}_$name = \$&${m}_$name\" >> measures.txt"
                lappend names ${m}_$name
            }
            dict set edges $name [list $pin $edge $from]
        }
        incr k
    }
    if {$k == 0} {
        error "capacitance set $set holds no pin to measure"
    }
    if {[llength $grid] > 2} {
        lappend sources "vgrid grid 0 pwl([pwl $grid])" "rgrid grid 0 1meg"
    }
    set stop [expr {$start + 2 * $k * $slot + 1}]
    # Keep every pin's waveform for the direct run's sources
    set columns [lmap pin $driven {node $pin}]
    lappend measures "set wr_singlescale" "wrdata pins.txt [join [lmap net $columns {format v(%s) $net}]]"
    # Off-path pins keep their values; PAD holds the driver off for the pad sets
    set dutpad $pad
    if {$case in {buffer_on buffer_off}} {
        dict set dutpad pins OE_N value 1
    }
    if {$case eq "buffer_off"} {
        dict set dutpad pins INP_DIS value 1
    }
    # Keep only the vectors that the measures and the waveform file read: a core deck at a
    # largest step of 5 ps grew past 3 GB with every node kept
    set kept [concat qref [lmap net $columns {list $net q_$net}] $extra]
    set padnetlist [dict get $netlists [expr {$case eq "held" ? "held" : "pad"}]]
    set deck [fill capacitance.sp [dict create \
        CELL [dict get $pad cell] CORNER [dict get $corner name] METHOD "$set $method" \
        MODELS [::gopad::kit::path models] PROCESS [dict get $corner process] \
        PAD_NETLIST $padnetlist DRIVER_NETLIST [dict get $netlists driver] \
        TEMP [dict get $corner temp] RAILS [rails $pad $corner] \
        SOURCES [join $sources \n] DUT [dut $dutpad [lsort -unique [concat $driven PAD]] $extra $cell] \
        LOAD_LINE [expr {$case in {buffer_on buffer_off} ? "* PAD is driven by its own source" : "cload pad 0 5p"}] \
        SAVE "save [join [lmap node [concat {*}$kept] {format v(%s) $node}]]" \
        SETUP [expr {[llength $setup] ? [join [concat op $setup] \n] : "* no clamps to set"}] \
        STEP [set ::gopad::step_ps]p STOP [ns $stop] \
        LIMIT [expr {[dict exists $opts max_step_ps] ? " 0 [dict get $opts max_step_ps]p" : ""}] \
        MEASURES [join [concat $meters $measures] \n]]]
    set cost [expr {$stop + $corner_price_ns * ([llength $grid] / 2 - 1)}]
    return [dict create deck $deck names $names edges $edges cost $cost pins $driven slot $slot \
        case $case clamps $clamps]
}

# Slot of PAD's edges in ns: the slower ramp and a margin for the charge to settle, in whole ns
proc ::gopad::bench::pad_slot {slews lo hi} {
    variable pad_margin_ns
    foreach edge {rise fall} {
        if {![dict exists $slews $edge] || !([dict get $slews $edge] > 0)} {
            error "PAD's $edge transition is not given as a positive time ('$slews')"
        }
    }
    set ramp [expr {max([dict get $slews rise], [dict get $slews fall]) / ($hi - $lo)}]
    return [expr {ceil($ramp + $pad_margin_ns)}]
}

# PAD's rising and falling transitions in ns from delay rows, at one drive and load of OUT to PAD
#   rows: dicts with arc, edge, drive, load_pf and transition_ns, each a number where it should be
proc ::gopad::bench::pad_slews {rows drive load where} {
    set found [dict create]
    foreach row $rows {
        if {[dict get $row arc] ne "out_pad" || [dict get $row drive] != $drive
                || abs([dict get $row load_pf] - $load) > 1e-9 * $load} continue
        set edge [dict get $row edge]
        if {$edge ni {rise fall}} {
            error "$where: OUT to PAD has an edge '$edge', not rise or fall"
        }
        if {[dict exists $found $edge]} {
            error "$where: OUT to PAD $edge at drive $drive and [format %g $load] pF is given twice"
        }
        set value [dict get $row transition_ns]
        if {!($value > 0)} {
            error "$where: OUT to PAD $edge transition at drive $drive and [format %g $load] pF is $value ns, not a positive time"
        }
        dict set found $edge $value
    }
    foreach edge {rise fall} {
        if {![dict exists $found $edge]} {
            error "$where holds no OUT to PAD $edge transition at drive $drive and [format %g $load] pF"
        }
    }
    return [dict create rise [dict get $found rise] fall [dict get $found fall]]
}

# DC biases of the small-signal PAD deck: the swing from 0 to VDDIO in equal steps
#   A step of 0.1 V at 3.3 V gave an average within 0.1% of a 0.01 V step over 0 to 2.7 V,
#   the input threshold's narrow peak at 1.28 V included.
proc ::gopad::bench::pad_ac_biases {vddio {steps 33}} {
    set biases {}
    for {set k 0} {$k <= $steps} {incr k} {
        lappend biases [format %.6g [expr {$k * $vddio / $steps}]]
    }
    return $biases
}

# Frequencies of each AC point: the lowest two lie where PAD's capacitance is flat, the third shows its fall
proc ::gopad::bench::pad_ac_frequencies {} {
    return {1e6 1e7 1e8}
}

# Small-signal PAD deck: the capacitance at DC biases across the swing, driver off, buffer on then off
#   The capacitance is the imaginary part of the source current over 2 pi f, one AC sweep a bias.
proc ::gopad::bench::pad_ac_deck {pad corner netlists} {
    set vddio [rail_voltage $pad $corner VDDIO]
    set biases [pad_ac_biases $vddio]
    set inp [dict get $pad pins INP_DIS]
    set off [rail_voltage $pad $corner [dict get $inp rail]]
    set dutpad $pad
    dict set dutpad pins OE_N value 1
    set lines {}
    set names {}
    foreach {case level} [list buffer_on 0 buffer_off $off] {
        lappend lines "* $case: INP_DIS at $level V" "alter v_inp_dis dc = $level"
        set k 0
        foreach bias $biases {
            set point [pad_ac_point ${case}_$k $bias [expr {$case eq "buffer_on" && $k == 0}]]
            lappend lines {*}[dict get $point lines]
            lappend names {*}[dict get $point names]
            incr k
        }
    }
    set deck [fill pad_ac.sp [dict create \
        CELL [dict get $pad cell] CORNER [dict get $corner name] \
        MODELS [::gopad::kit::path models] PROCESS [dict get $corner process] \
        PAD_NETLIST [dict get $netlists pad] TEMP [dict get $corner temp] RAILS [rails $pad $corner] \
        SOURCES [join [list "v_pad pad 0 dc 0 ac 1" "v_inp_dis inp_dis 0 0"] \n] \
        DUT [dut $dutpad {PAD INP_DIS}] POINTS [join $lines \n]]]
    # Priced by its measured cost: 82 core-s for 68 points, each an operating point and an AC sweep
    return [dict create deck $deck names $names biases $biases cost [expr {1.2 * 2 * [llength $biases]}]]
}

# Control lines of one small-signal point: PAD at a bias, one AC sweep, the capacitance at each frequency
#   frequencies: also write the frequencies of the sweep, to show which the columns hold
proc ::gopad::bench::pad_ac_point {name bias {frequencies 0}} {
    set lines [list "alter v_pad dc = $bias" "ac dec 1 [lindex [pad_ac_frequencies] 0] [lindex [pad_ac_frequencies] end]"]
    set names {}
    lappend lines "let c_$name = -imag(i(v_pad)) / (2 * pi * real(frequency))"
    foreach f {1 10 100} i {0 1 2} {
        lappend lines "let c${f}_$name = c_$name\[$i\]" "echo \"c${f}_$name = \$&c${f}_$name\" >> measures.txt"
        lappend names c${f}_$name
        if {$frequencies} {
            lappend lines "let f$f = real(frequency\[$i\])" "echo \"f$f = \$&f$f\" >> measures.txt"
            lappend names f$f
        }
    }
    # Free the sweep's plot, since a deck holds dozens of them
    lappend lines "destroy all"
    return [dict create lines $lines names $names]
}

# Rows of the small-signal PAD run: corner, case, bias and the capacitance in pF at each frequency
#   The swing average at 10 MHz must lie within flat_pct of the one at 1 MHz, or the frequency
#   is not low enough for the capacitance to be flat, and the run stops.
proc ::gopad::bench::pad_ac_rows {dir cornername biases values {flat_pct 0.5}} {
    foreach f {1 10 100} expected [pad_ac_frequencies] {
        if {abs([dict get $values f$f] - $expected) > 1e-6 * $expected} {
            error "run $dir: the AC column of $f MHz was run at [dict get $values f$f] Hz"
        }
    }
    set rows {}
    foreach case {buffer_on buffer_off} {
        set k 0
        set columns {1 {} 10 {} 100 {}}
        foreach bias $biases {
            set row [list $cornername $case $bias]
            foreach f {1 10 100} {
                set c [dict get $values c${f}_${case}_$k]
                if {!($c > 0)} {
                    error "run $dir: PAD's small-signal capacitance at $bias V and $f MHz, $case, is $c F, not positive"
                }
                lappend row [format %.6g [expr {$c * 1e12}]]
                dict lappend columns $f $c
            }
            lappend rows [lappend row $dir]
            incr k
        }
        set low [swing_average $biases [dict get $columns 1]]
        set used [swing_average $biases [dict get $columns 10]]
        if {abs($used - $low) > $flat_pct / 100.0 * $low} {
            error "run $dir: PAD's $case capacitance averages [format %.5g [expr {$used * 1e12}]] pF at 10 MHz and\
                [format %.5g [expr {$low * 1e12}]] pF at 1 MHz, more than $flat_pct% apart, so 10 MHz is not in its flat region"
        }
    }
    return $rows
}

# Average of a capacitance over a swing, by the trapezoidal rule over its biases
proc ::gopad::bench::swing_average {biases values} {
    set sum 0.0
    foreach a [lrange $biases 0 end-1] b [lrange $biases 1 end] ca [lrange $values 0 end-1] cb [lrange $values 1 end] {
        set sum [expr {$sum + ($b - $a) * ($ca + $cb) / 2.0}]
    }
    return [expr {$sum / ([lindex $biases end] - [lindex $biases 0])}]
}

# Edge shapes of a characterisation run, for the direct run's sources
proc ::gopad::bench::capacitance_shapes {dir pins edges slot lo hi} {
    set rows [read_wrdata [file join $dir pins.txt]]
    set shapes [dict create]
    dict for {name info} $edges {
        lassign $info pin edge from
        set column [expr {[lsearch -exact $pins $pin] + 1}]
        if {$column < 1} {
            error "run $dir: pin $pin has no column in pins.txt"
        }
        # Start the window before the slot, so that its first sample holds the level before the edge
        set samples [window $rows $column [expr {($from - 0.05) * 1e-9}] [expr {($from + $slot - 0.05) * 1e-9}]]
        set where "run $dir pin $pin $edge"
        dict set shapes $pin,$edge,shape [edge_shape $samples $lo $hi $where]
        # Start of the edge after its slot begins, so that the replay keeps the window
        set v0 [lindex $samples 1]
        set v1 [lindex $samples end]
        dict set shapes $pin,$edge,offset [expr {[crossing $samples $v0 $v1 0.002 $where] * 1e9 - $from}]
    }
    return $shapes
}

# Capacitance rows of one run
proc ::gopad::bench::capacitance_rows {dir case method edges values} {
    variable pad_share
    variable pad_hold_ns
    variable settle_span_ns
    variable settle_margin_ns
    set rows {}
    dict for {name info} $edges {
        lassign $info pin edge from
        set swing [expr {[dict get $values va_$name] - [dict get $values vb_$name]}]
        set q [dict get $values q_$name]
        set sign [expr {$edge eq "rise" ? 1 : -1}]
        if {$sign * $swing <= 0 || $sign * $q <= 0} {
            error "run $dir: pin $pin $edge edge has swing $swing V and charge $q C, not of the edge's sense"
        }
        if {$case in {buffer_on buffer_off}} {
            set tail [dict get $values qe_$name]
            if {abs($tail) > $pad_share * abs($q)} {
                error "run $dir: PAD's charge moved by [format %.4g [expr {abs($tail) * 1e12}]] pC over the last\
                    [format %g $pad_hold_ns] ns of its $edge slot, more than [format %g [expr {100 * $pad_share}]]%\
                    of the edge's [format %.4g [expr {abs($q) * 1e12}]] pC, so it had not settled by the end of the transient"
            }
        }
        set cap [expr {$q / $swing}]
        set settle [expr {[dict get $values ts_$name] * 1e9 - $from}]
        if {$case ni {buffer_on buffer_off} && $settle > $settle_span_ns - $settle_margin_ns} {
            error "run $dir: pin $pin $edge edge settled [format %.4g $settle] ns after its slot began, less than\
                [format %g $settle_margin_ns] ns before the end of the [format %g $settle_span_ns] ns time grid that resolves its settling"
        }
        lappend rows [list $pin $edge $case $method [format %.6g [expr {abs($swing)}]] \
            [format %.6g [expr {abs($q) * 1e12}]] [format %.6g [expr {$cap * 1e12}]] \
            [format %.4g $settle] [format %.4g [expr {$sign * [dict get $values ql_$name] * 1e12}]] \
            [format %.6g [expr {[dict get $values s_$name] * 1e9}]] $dir]
    }
    return $rows
}

# Clamp rows of a held run: the value each clamp holds, and its net just before the clamp closes
#   A clamp that meets its net more than limit_v away would move charge as it closes, so the
#   run stops.
proc ::gopad::bench::clamp_rows {dir clamps values limit_v} {
    set rows {}
    foreach clamp $clamps {
        lassign $clamp pin net name
        foreach measure [list cv_$name fb_$name] {
            if {![dict exists $values $measure]} {
                error "run $dir: no measure $measure for the clamp of $pin's net $net"
            }
        }
        set held [dict get $values cv_$name]
        set before [dict get $values fb_$name]
        if {abs($before - $held) > $limit_v} {
            error "run $dir: the clamp of $pin's net $net holds [format %.4g $held] V, but the net stood at\
                [format %.4g $before] V before it closed, more than [format %.4g $limit_v] V away"
        }
        lappend rows [list $pin $net [format %.6g $held] [format %.6g $before] $dir]
    }
    return $rows
}

# Miller split: the switching capacitance less the held one, per pin, edge and method
#   rows: capacitance rows (pin edge case method swing charge capacitance ...); other cases are passed over
proc ::gopad::bench::miller_rows {rows} {
    set found [dict create]
    foreach row $rows {
        lassign $row pin edge case method swing charge cap
        if {$case ni {switching held}} continue
        if {[dict exists $found [list $pin $edge $method] $case]} {
            error "capacitance rows give $pin $edge $case ($method) twice"
        }
        dict set found [list $pin $edge $method] $case $cap
    }
    set result {}
    dict for {key cases} $found {
        lassign $key pin edge method
        foreach {need other} {held switching switching held} {
            if {![dict exists $cases $need]} {
                error "$pin $edge ($method) has a $other row and no $need row, so it has no Miller part"
            }
        }
        set switching [dict get $cases switching]
        set held [dict get $cases held]
        set miller [expr {$switching - $held}]
        lappend result [list $pin $edge $method $switching $held [format %.6g $miller] \
            [format %.4g [expr {100.0 * $miller / $switching}]]]
    }
    return $result
}

# Columns of an ngspice wrdata file written with wr_singlescale: time, then one column a vector
proc ::gopad::bench::read_wrdata {file} {
    if {![file exists $file]} {
        error "waveform file $file is missing; run the step that writes it"
    }
    set rows {}
    set lineno 0
    set width 0
    foreach line [split [string range [::gopad::read::text $file "waveform file"] 0 end-1] \n] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {$width == 0} {
            set width [llength $fields]
            if {$width < 2} {
                error "$file line $lineno has [llength $fields] field(s), a waveform needs time and a vector"
            }
        }
        if {[llength $fields] != $width} {
            error "$file line $lineno has [llength $fields] fields, line 1 has $width"
        }
        set column 0
        lappend rows [lmap field $fields {
            ::gopad::read::number $field "$file line $lineno column [incr column]"
        }]
    }
    return $rows
}

# Shape of one edge: pairs of time in 20-80% transitions from the start of the edge, and share of swing
#   samples: flat list of time (s) and voltage inside the window of the edge
proc ::gopad::bench::edge_shape {samples lo hi where} {
    if {[llength $samples] < 20} {
        error "$where holds too few samples for an edge"
    }
    set v0 [lindex $samples 1]
    set v1 [lindex $samples end]
    if {abs($v1 - $v0) < 1e-3} {
        error "$where: the edge does not move"
    }
    set t20 [crossing $samples $v0 $v1 $lo $where]
    set t80 [crossing $samples $v0 $v1 $hi $where]
    set start [crossing $samples $v0 $v1 0.002 $where]
    set pairs {}
    foreach share {0 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98 0.995} {
        set t [expr {$share == 0 ? $start : [crossing $samples $v0 $v1 $share $where]}]
        lappend pairs [list [format %.4f [expr {($t - $start) / ($t80 - $t20)}]] $share]
    }
    # The edge ends where it first comes within 0.1% of its final value
    if {[catch {crossing $samples $v0 $v1 0.999 $where} t]} {
        set end [expr {[lindex $pairs end 0] + 1.0}]
    } else {
        set end [expr {max(($t - $start) / ($t80 - $t20), [lindex $pairs end 0] + 0.0001)}]
    }
    lappend pairs [list [format %.4f $end] 1]
    return $pairs
}

# First time an edge crosses a share of its swing, interpolated between samples
proc ::gopad::bench::crossing {samples v0 v1 share where} {
    foreach {ta va} [lrange $samples 0 end-2] {tb vb} [lrange $samples 2 end] {
        set sa [expr {($va - $v0) / ($v1 - $v0)}]
        set sb [expr {($vb - $v0) / ($v1 - $v0)}]
        if {$sa < $share && $sb >= $share} {
            return [expr {$ta + ($share - $sa) / ($sb - $sa) * ($tb - $ta)}]
        }
    }
    error "$where: the edge never crosses [expr {100 * $share}]% of its swing"
}

# Samples of one column between two times
proc ::gopad::bench::window {rows column from to} {
    set samples {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $from && $t <= $to} {
            lappend samples $t [lindex $row $column]
        }
    }
    return $samples
}

# Driver waveform of a rising pin edge, for signoff
proc ::gopad::bench::waveform {file from to lo hi} {
    set rows [read_wrdata $file]
    set samples [window $rows 1 $from $to]
    if {[llength $samples] >= 4 && [lindex $samples end] <= [lindex $samples 1]} {
        error "$file: the edge between $from and $to s does not rise"
    }
    return [edge_shape $samples $lo $hi $file]
}
