# Pad ring
namespace eval ::gopad::ring {
    variable patterns {single together staggered enable}
    variable roles {drive receive}
    # First edge of every pattern, after a quiet start whose rail averages are the static ones
    variable first_ns 5.0
    variable quiet {0.5 4.5}
    variable columns {pattern pad arc edge delay_ns transition_ns pin_transition_ns vddio_v vccd_v start_ns end_ns run}
    # Driving pads whose OE_N switches in one deck of the enable pattern. Each pad's edges take
    # 363.5 ns at 150 C, so the pattern is two decks of two pads each: one deck of four took
    # 2072 s of wall time in the CI run of 617e504, where every other deck had ended within 22 min.
    variable enable_pads 2
    # PAD capacitance that the decks' spacings count for each other pad on a net, above the 2.038 pF
    # of the 150 C Liberty of the CI build of ec61e4b, because the decks are made before the Liberty
    variable spacing_pad_pf 2.5
}

# Ring description of a grid, with every field checked
#   Returns the description with pads as an ordered list of {name info}, positions from 1.
proc ::gopad::ring::spec {grid} {
    variable patterns
    variable roles
    set grid [uncomment $grid]
    if {[catch {dict exists $grid ring} found] || !$found} {
        error "the grid has no ring"
    }
    set ring [keyed [dict get $grid ring] "the ring" {corner vddio vccd pads patterns stagger_ns rails_pad}]
    foreach rail {vddio vccd} {
        dict set ring $rail [keyed [dict get $ring $rail] "the ring's $rail rail" {segment_ohm sink_ma}]
        foreach key {segment_ohm sink_ma} {
            dict set ring $rail $key [::gopad::read::number [dict get $ring $rail $key] "ring $rail $key" -positive]
        }
    }
    dict set ring stagger_ns [::gopad::read::number [dict get $ring stagger_ns] "ring stagger_ns" -nonnegative]
    dict set ring patterns [uncomment [dict get $ring patterns]]
    if {![llength [dict get $ring patterns]]} {
        error "the ring has no pattern"
    }
    foreach pattern [dict get $ring patterns] {
        if {$pattern ni $patterns} {
            error "the ring's pattern '$pattern' is not one of [join $patterns {, }]"
        }
        if {[llength [lsearch -all -exact [dict get $ring patterns] $pattern]] > 1} {
            error "the ring names pattern $pattern twice"
        }
    }
    dict set ring pads [uncomment [dict get $ring pads]]
    if {[catch {dict size [dict get $ring pads]}] || [llength [dict get $ring pads]] == 0} {
        error "the ring's pads are not a list of names and descriptions"
    }

    # Pads in rail order
    set pads {}
    set names {}
    set position 0
    foreach {name info} [dict get $ring pads] {
        incr position
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $name]} {
            error "ring pad name '$name' is not a plain word"
        }
        if {[string tolower $name] in [lmap n $names {string tolower $n}]} {
            error "ring pad $name is given twice"
        }
        lappend names $name
        set info [uncomment $info]
        if {[catch {dict get $info role} role]} {
            error "ring pad $name has no role"
        }
        if {$role ni $roles} {
            error "ring pad $name has role '$role', not [join $roles { or }]"
        }
        set info [keyed $info "ring pad $name" [dict get {drive {role load_pf} receive {role net}} $role] \
            [dict get {drive {drive_pf} receive {}} $role]]
        dict set info position $position
        if {[dict get $info role] eq "drive"} {
            dict set info load_pf [::gopad::read::number [dict get $info load_pf] "ring pad $name load_pf" -positive]
            set drive 0
            if {[dict exists $info drive_pf]} {
                set drive [::gopad::read::number [dict get $info drive_pf] "ring pad $name drive_pf" -nonnegative]
            }
            dict set info drive_pf $drive
        }
        lappend pads $name $info
    }
    foreach {name info} $pads {
        if {[dict get $info role] eq "receive"} {
            set net [dict get $info net]
            if {![dict exists $pads $net] || [dict get $pads $net role] ne "drive"} {
                error "receiving ring pad $name sits on the net of $net, which is no driving pad"
            }
        }
    }
    if {![llength [drivers $pads]]} {
        error "the ring has no driving pad"
    }
    if {[dict get $ring rails_pad] ni [drivers $pads]} {
        error "the ring's rails_pad [dict get $ring rails_pad] is not a driving pad"
    }
    dict set ring pads $pads
    return $ring
}

# A description's dict, with every required key and no unknown one
proc ::gopad::ring::keyed {text what required {optional {}}} {
    set text [uncomment $text]
    if {[catch {dict size $text}]} {
        error "$what is not a list of keys and values"
    }
    foreach key $required {
        if {![dict exists $text $key]} {
            error "$what has no $key"
        }
    }
    foreach key [dict keys $text] {
        if {$key ni $required && $key ni $optional} {
            error "$what has an unknown key '$key' (keys: [join [concat $required $optional] {, }])"
        }
    }
    return $text
}

# A braced value without its comment lines, which would otherwise become words of the dict
proc ::gopad::ring::uncomment {text} {
    return [join [lmap line [split $text \n] {expr {[string match #* [string trim $line]] ? [continue] : $line}}] \n]
}

# Pads of a role, in rail order
proc ::gopad::ring::drivers {pads} {
    return [lmap {name info} $pads {expr {[dict get $info role] eq "drive" ? $name : [continue]}}]
}
proc ::gopad::ring::receivers {pads} {
    return [lmap {name info} $pads {expr {[dict get $info role] eq "receive" ? $name : [continue]}}]
}

# Receiving pads on a driving pad's net
proc ::gopad::ring::listeners {pads driver} {
    return [lmap {name info} $pads {
        expr {[dict get $info role] eq "receive" && [dict get $info net] eq $driver ? $name : [continue]}
    }]
}

# Net of a pad's PAD: its own for a driving pad, the driving pad's for a receiving one
proc ::gopad::ring::net {pads name} {
    set info [dict get $pads $name]
    set owner [expr {[dict get $info role] eq "drive" ? $name : [dict get $info net]}]
    return pad_[string tolower $owner]
}

# External load on each pad's PAD in pF: the net's board load and every other pad's PAD on it
proc ::gopad::ring::loads {pads pad_pf} {
    set result [dict create]
    foreach {name info} $pads {
        set owner [expr {[dict get $info role] eq "drive" ? $name : [dict get $info net]}]
        set load [dict get $pads $owner load_pf]
        foreach other [list $owner {*}[listeners $pads $owner]] {
            if {$other ne $name} {
                set load [expr {$load + $pad_pf}]
            }
        }
        dict set result $name $load
    }
    return $result
}

# Nodes of a pad
proc ::gopad::ring::nodes {pads name} {
    set id [string tolower $name]
    set position [dict get $pads $name position]
    return [dict create vddio vddio_$id vssio vssio_$id rail_io io_$position vccd cd_$position \
        out out_$id oe oen_$id pad [net $pads $name] in in_$id in_h inh_$id]
}

# Edge times of each pattern
#   Returns a dict: stop, edges (a list of edge dicts) and, for the enable pattern, each
#   driving pad's delay-bench times (times) shifted by its offset.
#   Each edge: id, pad, arc, edge, pin (out or oe), pinedge, padedge, at (ns), level (disables).
#   switching: the driving pads whose edges the deck holds, all of them when empty
proc ::gopad::ring::schedule {ring pattern corner loads {switching {}}} {
    variable first_ns
    set pads [dict get $ring pads]
    set drivers [drivers $pads]
    if {[llength $switching]} {
        foreach name $switching {
            if {$name ni $drivers} {
                error "ring pad $name is not a driving pad, so it has no edges to switch"
            }
        }
        set drivers [lmap name $drivers {expr {$name in $switching ? $name : [continue]}}]
    }
    lassign [::gopad::bench::stretch $corner] spread
    set half [dict create]
    foreach name $drivers {
        dict set half $name [expr {$spread * (6.0 + 0.45 * [dict get $loads $name])}]
    }
    set longest [tcl::mathfunc::max {*}[dict values $half]]
    set edges {}
    set times [dict create]
    switch -- $pattern {
        single {
            set t $first_ns
            foreach name $drivers {
                lappend edges [out_edge $name rise $t] [out_edge $name fall [expr {$t + [dict get $half $name]}]]
                set t [expr {$t + 2.0 * [dict get $half $name]}]
            }
            set stop $t
        }
        together - staggered {
            set step [expr {$pattern eq "staggered" ? [dict get $ring stagger_ns] : 0.0}]
            set k 0
            foreach name $drivers {
                set t [expr {$first_ns + $k * $step}]
                lappend edges [out_edge $name rise $t] [out_edge $name fall [expr {$t + $longest}]]
                incr k
            }
            set stop [expr {$first_ns + 2.0 * $longest + ($k - 1) * $step}]
        }
        enable {
            # Each pad runs the delay bench's OE_N edges with its spacings and pulls; later pads start
            # at the first offset whose edges all lie clear of every earlier pad's by the longer of
            # the two pads' spacings
            set placed {}
            set stop 0.0
            foreach name $drivers {
                set own [enable_times $corner [dict get $loads $name] 0.0]
                set marks [lmap key {e1 e4 e5 e6 e7} {dict get $own $key}]
                set offset $first_ns
                while 1 {
                    set clear 1
                    foreach {at gap} $placed {
                        set need [expr {max($gap, [dict get $half $name])}]
                        foreach mark $marks {
                            if {abs($mark + $offset - $at) < $need} {
                                set clear 0
                                break
                            }
                        }
                        if {!$clear} break
                    }
                    if {$clear} break
                    set offset [expr {$offset + 0.5}]
                }
                set shifted [enable_times $corner [dict get $loads $name] $offset]
                dict set times $name $shifted
                foreach mark $marks {
                    lappend placed [expr {$mark + $offset}] [dict get $half $name]
                }
                dict with shifted {
                    lappend edges [oe_edge $name enable rise $e1 $lead] [oe_edge $name disable high $e4 $lead] \
                        [oe_edge $name enable fall $e6 $lead] [oe_edge $name disable low $e7 $lead]
                }
                set stop [expr {max($stop, [dict get $shifted stop])}]
            }
        }
        default {
            error "no pattern '$pattern'"
        }
    }
    return [dict create stop $stop edges $edges times $times]
}

# OE_N edges of one driving pad in the enable pattern, from its first edge at start
#   The delay bench's sequence without its OUT edges before the high disable: an enable to high,
#   the disable from high after the bench's spacing, OUT low while disabled, the precharge, the
#   enable to low, and the disable from low. The spacings, the pulls' lead and the gap from the
#   high disable to the low enable are the bench's own at the pad's load.
proc ::gopad::ring::enable_times {corner load_pf start} {
    set bench [::gopad::bench::corner_times $corner $load_pf]
    dict with bench {}
    set held [expr {$e4 - $e3}]
    set t1 $start
    set t4 [expr {$t1 + $held}]
    set t5 [expr {$t4 + ($e5 - $e4)}]
    set t6 [expr {$t5 + ($e6 - $e5)}]
    set t7 [expr {$t6 + $held}]
    return [dict create e1 $t1 e4 $t4 e5 $t5 e6 $t6 e7 $t7 stop [expr {$t7 + ($e5 - $e4)}] lead $lead]
}

# Control waves of the enable pattern: OE_N, OUT, the pulls and the precharge, from 0 to 1
proc ::gopad::ring::enable_waves {times} {
    dict with times {}
    set oe [list 0 1 $e1 1 [expr {$e1 + 0.01}] 0 $e4 0 [expr {$e4 + 0.01}] 1 \
        $e6 1 [expr {$e6 + 0.01}] 0 $e7 0 [expr {$e7 + 0.01}] 1]
    set out [list 0 1 $e5 1 [expr {$e5 + 0.01}] 0]
    set down [list 0 1 [expr {$e1 - 0.5}] 1 [expr {$e1 - 0.49}] 0 [expr {$e4 - $lead}] 0 \
        [expr {$e4 - $lead + 0.01}] 1 [expr {$e5 + 0.2}] 1 [expr {$e5 + 0.21}] 0]
    set up [list 0 0 [expr {$e7 - $lead}] 0 [expr {$e7 - $lead + 0.01}] 1]
    set pre [list 0 0 [expr {$e5 + 0.5}] 0 [expr {$e5 + 0.51}] 1 [expr {$e5 + 2.5}] 1 [expr {$e5 + 2.51}] 0]
    return [dict create PWL_OUT $out PWL_OE $oe PWL_DOWN $down PWL_UP $up PWL_PRE $pre]
}

# One OUT edge of a driving pad
proc ::gopad::ring::out_edge {name edge at} {
    return [dict create id [string tolower $name]_out_$edge pad $name arc out_pad edge $edge \
        pin out pinedge $edge padedge $edge at $at kind edge]
}

# One OE_N edge: an enable to PAD's new level, or a disable from PAD's level
#   lead: how long before a disable edge its pull comes on
proc ::gopad::ring::oe_edge {name kind which at lead} {
    set id [string tolower $name]
    if {$kind eq "enable"} {
        return [dict create id ${id}_en_$which pad $name arc oe_pad_enable edge $which \
            pin oe pinedge fall padedge $which at $at kind edge]
    }
    return [dict create id ${id}_dis_$which pad $name arc oe_pad_disable edge [::gopad::bench::disable_edge $which] \
        pin oe pinedge rise padedge {} at $at kind disable level $which lead $lead]
}

# Control waves of a driving pad in a pattern, as time-value pairs in ns
proc ::gopad::ring::waves {schedule name pattern} {
    if {$pattern eq "enable"} {
        # A pad that does not switch in this deck stays disabled with OUT high and PAD pulled low
        if {![dict exists $schedule times $name]} {
            return [dict create PWL_OUT {0 1} PWL_OE {0 1} PWL_DOWN {0 1} PWL_UP {0 0} PWL_PRE {0 0}]
        }
        return [enable_waves [dict get $schedule times $name]]
    }
    # OUT from low, enabled, pulls off
    set out {0 0}
    foreach edge [dict get $schedule edges] {
        if {[dict get $edge pad] ne $name} continue
        set at [dict get $edge at]
        set from [expr {[dict get $edge edge] eq "rise" ? 0 : 1}]
        lappend out $at $from [expr {$at + 0.01}] [expr {1 - $from}]
    }
    return [dict create PWL_OUT $out PWL_OE {0 0} PWL_DOWN {0 0} PWL_UP {0 0} PWL_PRE {0 0}]
}

# Time grid: dense corners after every disable edge
proc ::gopad::ring::grid_wave {schedule} {
    set starts [lsort -real [lmap edge [dict get $schedule edges] {
        expr {[dict get $edge kind] eq "disable" ? [dict get $edge at] : [continue]}
    }]]
    set pairs {0 0}
    foreach start $starts {
        lappend pairs {*}[::gopad::bench::grid_corners $start]
    }
    return $pairs
}

# Pad instance with the ring's nodes
proc ::gopad::ring::instance {pad pads name} {
    set info [dict get $pads $name]
    set n [nodes $pads $name]
    set id [string tolower $name]
    set drive [expr {[dict get $info role] eq "drive"}]
    set rail_nodes [dict create VDDIO [dict get $n vddio] VDDIO_Q [dict get $n rail_io] \
        VCCD [dict get $n vccd] VCCHIB [dict get $n vccd] VDDA vdda VSWITCH vswitch \
        VSSIO [dict get $n vssio] VSSD 0 VSSIO_Q 0 VSSA 0]
    set ports {}
    foreach port [dict get $pad ports] {
        if {[dict exists $rail_nodes $port]} {
            lappend ports [dict get $rail_nodes $port]
            continue
        }
        switch -- $port {
            PAD { lappend ports [dict get $n pad]; continue }
            OUT { if {$drive} { lappend ports [dict get $n out]; continue } }
            OE_N {
                if {$drive} { lappend ports [dict get $n oe]; continue }
                # A receiving pad's driver is off
                lappend ports [dict get $n vccd]
                continue
            }
            IN { if {!$drive} { lappend ports [dict get $n in]; continue } }
            IN_H { if {!$drive} { lappend ports [dict get $n in_h]; continue } }
        }
        if {[dict exists $pad pins $port value]} {
            set pin [dict get $pad pins $port]
            set tie [expr {[dict get $pin value] ? [dict get $pin rail] : [dict get $pin ground]}]
            lappend ports [dict get $rail_nodes $tie]
        } else {
            lappend ports open_[::gopad::bench::node $port]_$id
        }
    }
    return "x$id [join $ports] [dict get $pad cell]"
}

# Rails: the two chains, their sinks and the ideal rails
proc ::gopad::ring::rails {ring corner} {
    set count [llength [dict keys [dict get $ring pads]]]
    set lines {}
    foreach {rail prefix volts} [list vddio io [dict get $corner vddio] vccd cd [dict get $corner vccd]] {
        lappend lines "v_${rail}_supply ${prefix}_0 0 [format %.9g $volts]"
        for {set k 1} {$k <= $count} {incr k} {
            lappend lines "r_${rail}_$k ${prefix}_[expr {$k - 1}] ${prefix}_$k [format %g [dict get $ring $rail segment_ohm]]"
        }
        lappend lines "i_${rail}_sink ${prefix}_$count 0 [format %gm [dict get $ring $rail sink_ma]]"
    }
    lappend lines "v_vdda vdda 0 [format %.9g [dict get $corner vddio]]" "v_vswitch vswitch 0 [format %.9g [dict get $corner vddio]]"
    return [join $lines \n]
}

# A pad's static VCCD from the chain and its sink, for the swing of its drivers' inputs
#   An operating point of the six pads costs about five minutes of one core, so the swing is
#   worked out here rather than read from an op before the transient. The pads' own VCCD current
#   is left out; it moves the node by well under a millivolt.
proc ::gopad::ring::static_vccd {ring corner name} {
    set position [dict get $ring pads $name position]
    return [expr {[dict get $corner vccd] - $position * [dict get $ring vccd segment_ohm] * [dict get $ring vccd sink_ma] / 1000.0}]
}

# Thresholds of a pad as control-language variables, from the operating point at the start of the
# transient
proc ::gopad::ring::threshold_lines {pads th} {
    set lines {}
    foreach {name info} $pads {
        set id [string tolower $name]
        set n [nodes $pads $name]
        lappend lines "let vio_$id = v([dict get $n vddio])\[0\]" "let vcd_$id = v([dict get $n vccd])\[0\]"
        foreach {rail short} {vcd p vio q} {
            foreach {key pct} [list m [dict get $th delay_pct] l [dict get $th slew_lower_pct] h [dict get $th slew_upper_pct]] {
                lappend lines "let k${short}${key}_$id = [expr {$pct / 100.0}] * ${rail}_$id" "set ${short}${key}_$id = \"\$&k${short}${key}_$id\""
            }
        }
        foreach value [list vio_$id vcd_$id] {
            lappend lines "echo \"$value = \$&$value\" >> measures.txt"
        }
    }
    return $lines
}

# Measures of one edge of a driving pad
proc ::gopad::ring::edge_lines {pads edge} {
    set name [dict get $edge pad]
    set id [string tolower $name]
    set n [nodes $pads $name]
    set x [dict get $edge id]
    set pin [dict get $n [dict get $edge pin]]
    set pe [dict get $edge pinedge]
    set at [dict get $edge at]
    set td [::gopad::bench::ns [expr {$at - 0.5}]]
    set before [::gopad::bench::ns [expr {$at - 0.1}]]
    set lines {}
    lappend lines "meas tran a_$x when v($pin)=\$pm_$id $pe=1 td=$td"
    if {$pe eq "rise"} {
        lappend lines "meas tran s_$x trig v($pin) val=\$pl_$id rise=1 td=$td targ v($pin) val=\$ph_$id rise=1 td=$td"
    } else {
        lappend lines "meas tran s_$x trig v($pin) val=\$ph_$id fall=1 td=$td targ v($pin) val=\$pl_$id fall=1 td=$td"
    }
    set pad [dict get $n pad]
    if {[dict get $edge kind] eq "disable"} {
        set source [dict get {high v_vddio low v_vssio} [dict get $edge level]]_$id
        set sense [dict get {high rise low fall} [dict get $edge level]]
        lappend lines "meas tran i_$x find i($source) at=$before" \
            "let h_$x = 0.1 * i_$x" \
            "meas tran b_$x when i($source)=\$&h_$x $sense=1 td=$td" \
            "meas tran u_$x find v($pad) at=[::gopad::bench::ns [expr {$at - 0.6}]]"
    } else {
        set qe [dict get $edge padedge]
        lappend lines "meas tran b_$x when v($pad)=\$qm_$id $qe=1 td=$td"
        if {$qe eq "rise"} {
            lappend lines "meas tran t_$x trig v($pad) val=\$ql_$id rise=1 td=$td targ v($pad) val=\$qh_$id rise=1 td=$td"
        } else {
            lappend lines "meas tran t_$x trig v($pad) val=\$qh_$id fall=1 td=$td targ v($pad) val=\$ql_$id fall=1 td=$td"
        }
    }
    lappend lines "meas tran g_$x find v($pad) at=$before" "meas tran r_$x find v([dict get $n vddio]) at=$before"
    lappend lines {*}[average_lines $n $x a_$x b_$x]
    return $lines
}

# Window averages of a pad's VDDIO and VCCD
proc ::gopad::ring::average_lines {n x from to} {
    return [list "meas tran v_$x avg v([dict get $n vddio]) from=\$&$from to=\$&$to" \
        "meas tran c_$x avg v([dict get $n vccd]) from=\$&$from to=\$&$to"]
}

# Names that edge_lines measures
proc ::gopad::ring::edge_names {edge} {
    set x [dict get $edge id]
    set names [list a_$x s_$x b_$x g_$x r_$x v_$x c_$x]
    if {[dict get $edge kind] eq "disable"} {
        lappend names i_$x u_$x
    } else {
        lappend names t_$x
    }
    return $names
}

# Receiving pad's edges for one edge of the driving pad on its net
proc ::gopad::ring::listen_edge {edge receiver} {
    set x [string tolower $receiver]_[dict get $edge id]
    return [dict create id $x pad $receiver from [dict get $edge pad] edge [dict get $edge edge] at [dict get $edge at]]
}

# Measures of a receiving pad at one edge of its net: PAD to IN, PAD to IN_H and the board path
proc ::gopad::ring::listen_lines {pads listen} {
    set name [dict get $listen pad]
    set id [string tolower $name]
    set n [nodes $pads $name]
    set driver [dict get $listen from]
    set dn [nodes $pads $driver]
    set did [string tolower $driver]
    set x [dict get $listen id]
    set e [dict get $listen edge]
    set td [::gopad::bench::ns [expr {[dict get $listen at] - 0.5}]]
    set pad [dict get $n pad]
    set lines {}
    lappend lines "meas tran a_$x when v($pad)=\$qm_$id $e=1 td=$td" \
        "meas tran b_$x when v([dict get $n in])=\$pm_$id $e=1 td=$td" \
        "meas tran bh_$x when v([dict get $n in_h])=\$qm_$id $e=1 td=$td" \
        "meas tran o_$x when v([dict get $dn out])=\$pm_$did $e=1 td=$td"
    foreach {kind node short} [list s $pad q t [dict get $n in] p th [dict get $n in_h] q] {
        if {$e eq "rise"} {
            lappend lines "meas tran ${kind}_$x trig v($node) val=\$${short}l_$id rise=1 td=$td targ v($node) val=\$${short}h_$id rise=1 td=$td"
        } else {
            lappend lines "meas tran ${kind}_$x trig v($node) val=\$${short}h_$id fall=1 td=$td targ v($node) val=\$${short}l_$id fall=1 td=$td"
        }
    }
    lappend lines {*}[average_lines $n $x a_$x b_$x]
    lappend lines "meas tran vh_$x avg v([dict get $n vddio]) from=\$&a_$x to=\$&bh_$x" \
        "meas tran ch_$x avg v([dict get $n vccd]) from=\$&a_$x to=\$&bh_$x" \
        "meas tran vp_$x avg v([dict get $n vddio]) from=\$&o_$x to=\$&b_$x" \
        "meas tran cp_$x avg v([dict get $n vccd]) from=\$&o_$x to=\$&b_$x" \
        "meas tran sp_$x trig v([dict get $dn out]) val=\$pl_$did $e=1 td=$td targ v([dict get $dn out]) val=\$ph_$did $e=1 td=$td"
    if {$e eq "fall"} {
        set lines [lreplace $lines end end "meas tran sp_$x trig v([dict get $dn out]) val=\$ph_$did fall=1 td=$td targ v([dict get $dn out]) val=\$pl_$did fall=1 td=$td"]
    }
    return $lines
}

# Names that listen_lines measures
proc ::gopad::ring::listen_names {listen} {
    set x [dict get $listen id]
    return [lmap kind {a b bh o s t th v c vh ch vp cp sp} {set _ ${kind}_$x}]
}

# Receiving pads' edges of a pattern: every OUT edge of a driving pad with a pad on its net
proc ::gopad::ring::listens {pads schedule pattern} {
    if {$pattern eq "enable"} {
        return {}
    }
    set result {}
    foreach edge [dict get $schedule edges] {
        foreach receiver [listeners $pads [dict get $edge pad]] {
            lappend result [listen_edge $edge $receiver]
        }
    }
    return $result
}

# Driving pads of each deck of a pattern: the enable pattern in groups of enable_pads, every
# other pattern in one deck
proc ::gopad::ring::deck_groups {ring pattern} {
    variable enable_pads
    set drivers [drivers [dict get $ring pads]]
    if {$pattern ne "enable"} {
        return [list $drivers]
    }
    set groups {}
    for {set i 0} {$i < [llength $drivers]} {incr i $enable_pads} {
        lappend groups [lrange $drivers $i [expr {$i + $enable_pads - 1}]]
    }
    return $groups
}

# Deck of one pattern
proc ::gopad::ring::deck {pad ring pattern corner th netlists pad_pf {switching {}}} {
    variable quiet
    set pads [dict get $ring pads]
    set loads [loads $pads $pad_pf]
    set schedule [schedule $ring $pattern $corner $loads $switching]
    set stop [dict get $schedule stop]

    # Pads, drivers and board
    set instances [lmap {name info} $pads {instance $pad $pads $name}]
    foreach {name info} $pads {
        set id [string tolower $name]
        set n [nodes $pads $name]
        lappend instances "v_vddio_$id [dict get $n vddio] [dict get $n rail_io] 0" "v_vssio_$id [dict get $n vssio] 0 0"
    }
    set drivers {}
    set board {}
    set save {}
    foreach {name info} $pads {
        set id [string tolower $name]
        set n [nodes $pads $name]
        lappend save [dict get $n vddio] [dict get $n vccd] [dict get $n pad]
        if {[dict get $info role] eq "receive"} {
            lappend board "xin_$id [dict get $n in] 0 0 [dict get $n vccd] [dict get $n vccd] inb_$id sky130_fd_sc_hd__buf_4" \
                "cinh_$id [dict get $n in_h] 0 5f"
            lappend save [dict get $n in] [dict get $n in_h]
            continue
        }
        lappend save [dict get $n out] [dict get $n oe] v_vddio_$id#branch v_vssio_$id#branch
        set waves [waves $schedule $name $pattern]
        foreach {pin wave field} {out out PWL_OUT oe oe PWL_OE} {
            lappend drivers "vctl_${pin}_$id ctl_${pin}_$id 0 pwl([::gopad::bench::pwl [dict get $waves $field]])" \
                "ein_${pin}_$id in_${pin}_$id 0 ctl_${pin}_$id 0 [format %.6g [static_vccd $ring $corner $name]]" \
                "xdrv_${pin}_$id in_${pin}_$id 0 0 [dict get $n vccd] [dict get $n vccd] [dict get $n $pin] sky130_fd_sc_hd__buf_4"
            if {[dict get $info drive_pf] > 0} {
                lappend drivers "cslew_${pin}_$id [dict get $n $pin] 0 [format %gp [dict get $info drive_pf]]"
            }
        }
        lappend board "cload_$id [dict get $n pad] 0 [format %gp [dict get $info load_pf]]"
        if {$pattern eq "enable"} {
            foreach {what field} {down PWL_DOWN up PWL_UP pre PWL_PRE} {
                lappend board "vctl_${what}_$id ctl_${what}_$id 0 pwl([::gopad::bench::pwl [dict get $waves $field]])"
            }
            lappend board "spull_down_$id [dict get $n pad] 0 ctl_down_$id 0 sw_pull" \
                "spull_up_$id [dict get $n pad] [dict get $n rail_io] ctl_up_$id 0 sw_pull" \
                "spre_$id [dict get $n pad] [dict get $n rail_io] ctl_pre_$id 0 sw_pre"
        }
    }

    # Transient, then thresholds from each pad's own rails at its operating point
    set saved {}
    foreach node $save {
        if {$node ni $saved} {
            lappend saved $node
        }
    }
    set control [list "save [join [lmap node $saved {expr {[string match *#branch $node] ? $node : "v($node)"}}]]"]
    lappend control "tran [::gopad::bench::ns [expr {$::gopad::step_ps / 1000.0}]] [::gopad::bench::ns $stop]"
    lappend control {*}[threshold_lines $pads $th]
    set names {}
    foreach {name info} $pads {
        lappend names vio_[string tolower $name] vcd_[string tolower $name]
    }

    # Static averages over the quiet start, then every edge
    lassign $quiet q0 q1
    set measures {}
    foreach {name info} $pads {
        set id [string tolower $name]
        set n [nodes $pads $name]
        lappend measures "meas tran sv_$id avg v([dict get $n vddio]) from=[::gopad::bench::ns $q0] to=[::gopad::bench::ns $q1]" \
            "meas tran sc_$id avg v([dict get $n vccd]) from=[::gopad::bench::ns $q0] to=[::gopad::bench::ns $q1]"
        lappend names sv_$id sc_$id
    }
    foreach edge [dict get $schedule edges] {
        lappend measures {*}[edge_lines $pads $edge]
        lappend names {*}[edge_names $edge]
    }
    foreach listen [listens $pads $schedule $pattern] {
        lappend measures {*}[listen_lines $pads $listen]
        lappend names {*}[listen_names $listen]
    }
    lappend control {*}$measures
    foreach name [lrange $names [expr {2 * [llength [dict keys $pads]]}] end] {
        lappend control "echo \"$name = \$&$name\" >> measures.txt"
    }
    if {$pattern eq "single"} {
        set n [nodes $pads [dict get $ring rails_pad]]
        lappend control "set wr_singlescale" "wrdata rails.txt v([dict get $n vddio]) v([dict get $n vccd])"
    }

    set deck [::gopad::bench::fill ring.sp [dict create CELL [dict get $pad cell] CORNER [dict get $corner name] \
        PATTERN [expr {[llength $switching] ? "$pattern, pads [join $switching {, }]" : $pattern}] MODELS [::gopad::kit::path models] PROCESS [dict get $corner process] \
        PAD_NETLIST [dict get $netlists pad] DRIVER_NETLIST [dict get $netlists driver] TEMP [dict get $corner temp] \
        RAILS [rails $ring $corner] PADS [join $instances \n] DRIVERS [join $drivers \n] BOARD [join $board \n] \
        PULL_OHM [dict get $th pull_ohm] PWL_GRID [::gopad::bench::pwl [grid_wave $schedule]] \
        CONTROL [join $control \n]]]
    # Six pads cost about what six map points do
    set cost [expr {$stop * [llength [dict keys $pads]] * ($pattern eq "enable" ? 1.2 : 1.0)}]
    return [dict create deck $deck names $names cost $cost schedule $schedule loads $loads]
}

# Seconds to ns
proc ::gopad::ring::ns {seconds} {
    return [format %.6g [expr {$seconds * 1e9}]]
}

# Check that PAD had settled before an edge, and that a driver held it before a disable
#   PAD must lie within 1% of its pad's VDDIO of its rail before an edge, move less than 0.5% of
#   it over the last 0.5 ns before a disable, and the driver's rail current must carry at least
#   half the pull's. Whether the driver had settled is left to the bench's own spacings, which
#   every pad keeps, and to the ring check, where an unsettled driver shows as a short disable.
proc ::gopad::ring::settle_check {dir pattern edge values pull_ohm} {
    set x [dict get $edge id]
    set v [dict get $values g_$x]
    set rail [dict get $values r_$x]
    set what "run $dir: pattern $pattern, [dict get $edge pad] [dict get $edge arc] [dict get $edge edge] at [format %.2f [dict get $edge at]] ns"
    if {[dict get $edge kind] eq "disable"} {
        set moved [expr {abs($v - [dict get $values u_$x])}]
        if {$moved > 0.005 * $rail} {
            error "$what: PAD still moves by [format %.4g $moved] V in the last 0.5 ns before the edge"
        }
        set i [dict get $values i_$x]
        set pull [expr {$rail / $pull_ohm}]
        set level [dict get $edge level]
        if {($level eq "high" && !($i < -0.5 * $pull)) || ($level eq "low" && !($i > 0.5 * $pull))} {
            error "$what: the driver's rail current before the edge is $i A, not a driver holding PAD $level against [format %.3g $pull] A"
        }
        return
    }
    set low [expr {[dict get $edge padedge] eq "rise"}]
    set off [expr {$low ? abs($v) : abs($rail - $v)}]
    if {$off > 0.01 * $rail} {
        error "$what: PAD is at [format %.4g $v] V, not within 1% of its [expr {$low ? "low" : "high"}] rail before the edge"
    }
}

# Rows of one pattern's run: one a pad, arc and edge, times in ns
proc ::gopad::ring::rows {pattern dir schedule pads values pull_ohm} {
    set rows {}
    foreach edge [dict get $schedule edges] {
        settle_check $dir $pattern $edge $values $pull_ohm
        set x [dict get $edge id]
        set transition [expr {[dict get $edge kind] eq "disable" ? 0 : [dict get $values t_$x]}]
        set start [dict get $values a_$x]
        set end [dict get $values b_$x]
        lappend rows [row $dir $pattern [dict get $edge pad] [dict get $edge arc] [dict get $edge edge] \
            $start $end $transition [dict get $values s_$x] [dict get $values v_$x] [dict get $values c_$x]]
    }
    foreach listen [listens $pads $schedule $pattern] {
        set x [dict get $listen id]
        set name [dict get $listen pad]
        set e [dict get $listen edge]
        lappend rows [row $dir $pattern $name pad_in $e [dict get $values a_$x] [dict get $values b_$x] \
                [dict get $values t_$x] [dict get $values s_$x] [dict get $values v_$x] [dict get $values c_$x]] \
            [row $dir $pattern $name pad_in_h $e [dict get $values a_$x] [dict get $values bh_$x] \
                [dict get $values th_$x] [dict get $values s_$x] [dict get $values vh_$x] [dict get $values ch_$x]] \
            [row $dir $pattern $name board_path $e [dict get $values o_$x] [dict get $values b_$x] \
                [dict get $values t_$x] [dict get $values sp_$x] [dict get $values vp_$x] [dict get $values cp_$x]]
    }
    return $rows
}

# One row of ring.tsv from times in s and voltages in V
proc ::gopad::ring::row {dir pattern pad arc edge start end transition pin vddio vccd} {
    set delay [expr {$end - $start}]
    foreach {what value} [list delay $delay transition $transition "input pin transition" $pin] {
        if {$value < 0 || ($value == 0 && !($what eq "transition" && $arc eq "oe_pad_disable"))} {
            error "run $dir: pattern $pattern, $pad $arc $edge has a $what of [format %.4g $value] s"
        }
    }
    return [list $pattern $pad $arc $edge [ns $delay] [ns $transition] [ns $pin] \
        [format %.6g $vddio] [format %.6g $vccd] [ns $start] [ns $end] $dir]
}

# Delay tables of the Liberty by related pin, timing type and table, in ns and pF
proc ::gopad::ring::liberty_tables {library} {
    set tables [dict create]
    foreach arc [::gopad::compare::arcs $library] {
        if {[dict get $arc pin] ne "PAD"} continue
        dict for {name table} [dict get $arc tables] {
            if {![string match cell_* $name]} continue
            set key [list [dict get $arc related_pin] [dict get $arc timing_type] $name]
            dict set tables $key [::gopad::compare::table $library $table "[dict get $arc where] $name"]
        }
    }
    return $tables
}

# Stop on a driving pad's input-pin transition outside the Liberty's index_1
proc ::gopad::ring::index_check {rows tables} {
    foreach row $rows {
        lassign $row pattern pad arc edge delay transition pin
        if {$arc ni {out_pad oe_pad_enable oe_pad_disable}} continue
        set key [dict values [::gopad::map::liberty_table $arc $edge]]
        if {![dict exists $tables $key]} {
            error "the Liberty has no [lindex $key 2] table of [lindex $key 0] to PAD [lindex $key 1], which $pad's $arc $edge needs"
        }
        set index [dict get $tables $key index_1]
        set lo [lindex $index 0]
        set hi [lindex $index end]
        if {$pin < $lo * (1 - 1e-9) || $pin > $hi * (1 + 1e-9)} {
            error "ring pad $pad, pin [lindex $key 0]: the $pattern pattern's $arc $edge edge has a transition of $pin ns,\
                outside the Liberty's index_1 from $lo to $hi ns"
        }
    }
}

# Supply file lines of one pattern
#   rows: every ring row of every pattern; static: pad -> {vddio vccd} of this pattern's quiet start
proc ::gopad::ring::supplies {ring pattern rows static loads map corner cell} {
    set pads [dict get $ring pads]
    set mine [lmap row $rows {expr {[lindex $row 0] eq $pattern ? $row : [continue]}}]
    if {![dict exists [::gopad::supplies::cells] $cell]} {
        error "no pad description names the ring's cell $cell"
    }
    set voltages {}
    set averages [dict create]
    foreach {name info} $pads {
        foreach arc [dict get [::gopad::supplies::cells] $cell] {
            foreach edge [::gopad::supplies::edges $arc] {
                set hit {}
                foreach row [lsearch -all -inline -index 1 $mine $name] {
                    if {[lindex $row 2] ne "board_path" && [::gopad::supplies::arc_of {*}[lrange $row 2 3]] eq [list $arc $edge]} {
                        set hit $row
                    }
                }
                if {$hit ne ""} {
                    lassign [lrange $hit 7 8] vddio vccd
                    set is_static 0
                } else {
                    lassign [dict get $static $name] vddio vccd
                    set is_static 1
                }
                dict set averages $name $arc $edge [list $vddio $vccd]
                lappend voltages [dict create instance $name cell $cell arc $arc edge $edge \
                    vddio_v $vddio vccd_v $vccd static $is_static]
            }
        }
    }

    # Input pins: the map's own edge, or a slowed pin's transition from the pattern where it switches
    set pins {}
    foreach {name info} $pads {
        # A receiving pad's OUT and OE_N do not switch; its driver's arcs take the map's own edge
        foreach pin {OUT OE_N} {
            foreach edge {rise fall} {
                set transition -
                if {[dict get $info role] eq "drive" && [dict get $info drive_pf] > 0} {
                    set transition [pin_transition $ring $rows $pattern $name $pin $edge]
                }
                lappend pins [dict create instance $name pin $pin edge $edge transition_ns $transition load_pf {}]
            }
        }
        # PAD: the driving pad's transition from the map at its own averages and the net's load
        set owner [expr {[dict get $info role] eq "drive" ? $name : [dict get $info net]}]
        foreach edge {rise fall} {
            lassign [dict get $averages $owner out_pad $edge] vddio vccd
            set values [::gopad::map::lookup_supply $map [dict get $corner vddio] [dict get $corner vccd] \
                $vddio $vccd [dict get $loads $owner]]
            lappend pins [dict create instance $name pin PAD edge $edge \
                transition_ns [format %.6g [dict get $values out_pad_${edge}_transition_ns]] \
                load_pf [format %.10g [dict get $loads $name]]]
        }
    }
    return [list $voltages $pins]
}

# Transition of a slowed input pin: the mean over its edges in the pattern, or in the first
# pattern of the ring where it switches
proc ::gopad::ring::pin_transition {ring rows pattern name pin edge} {
    foreach candidate [list $pattern {*}[dict get $ring patterns]] {
        set values {}
        foreach row $rows {
            lassign $row p pad arc e delay transition value
            if {$p ne $candidate || $pad ne $name || $arc ni {out_pad oe_pad_enable oe_pad_disable}} continue
            if {[::gopad::supplies::reads {*}[::gopad::supplies::arc_of $arc $e]] eq [list $pin $edge]} {
                lappend values $value
            }
        }
        if {[llength $values]} {
            return [format %.6g [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]]
        }
    }
    error "ring pad $name: no pattern switches $pin $edge, so its transition is not known"
}

# Verilog netlist of the ring
proc ::gopad::ring::verilog {ring cell} {
    set pads [dict get $ring pads]
    set ports {}
    set declarations {}
    set nets {}
    foreach {name info} $pads {
        set id [string tolower $name]
        lappend ports ${id}_out ${id}_oe_n ${id}_in ${id}_in_h
        lappend declarations "  input ${id}_out, ${id}_oe_n;" "  output ${id}_in, ${id}_in_h;"
        set net [net $pads $name]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set lines [list "// Pad ring of the ring step: six pads on their board nets, written by ./gopad build --steps ring" \
        "module gopad_ring ([join [concat $ports $nets] {, }]);" {*}$declarations]
    foreach net $nets {
        lappend lines "  inout $net;"
    }
    foreach {name info} $pads {
        set id [string tolower $name]
        lappend lines "  $cell $name (.OUT(${id}_out), .OE_N(${id}_oe_n), .PAD([net $pads $name]), .IN(${id}_in), .IN_H(${id}_in_h));"
    }
    lappend lines endmodule
    return "[join $lines \n]\n"
}
