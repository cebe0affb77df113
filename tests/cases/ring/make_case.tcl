# Ring check case writer

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join $root lib check common.tcl]
source [file join $root lib supplies.tcl]

set cell sky130_fd_io__top_gpiov2
set nominal {vddio 3.3 vccd 1.8}
set liberty_file [file join $root liberty sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.lib]

# Map columns: delay base and slope, transition base and slope, buf_4's edge
#   delay = (base + slope c)(1 + 0.012a)(1 + 0.006b), transition = (base + slope c)(1 + 0.01a),
#   edge = base (1 + 0.01b), for VDDIO droop a, VCCD droop b and load c
set columns {
    out_pad_rise        {4.0  0.15   1.2  0.15 0.20}
    out_pad_fall        {4.1  0.16   1.0  0.14 0.15}
    oe_pad_enable_rise  {4.05 0.15   1.25 0.15 0.12}
    oe_pad_enable_fall  {4.3  0.17   1.05 0.14 0.12}
    oe_pad_disable_rise {3.1  -0.008 {}   {}   0.14}
    oe_pad_disable_fall {2.75 -0.007 {}   {}   0.14}
}

proc map_delay {column a b c} {
    lassign [dict get $::columns $column] base slope
    expr {($base + $slope * $c) * (1 + 0.012 * $a) * (1 + 0.006 * $b)}
}
proc map_transition {column a b c} {
    lassign [dict get $::columns $column] - - base slope
    if {$base eq ""} {
        return 0
    }
    expr {($base + $slope * $c) * (1 + 0.01 * $a)}
}
proc map_edge {column a b c} {
    expr {[lindex [dict get $::columns $column] 4] * (1 + 0.01 * $b)}
}
proc g {x} {
    format %.10g $x
}

# Map file
puts "make_case: writing gpiov2.map"
set header {vddio_droop_pct vccd_droop_pct load_pf}
dict for {column spec} $columns {
    lappend header ${column}_delay_ns
    if {[lindex $spec 2] ne ""} {
        lappend header ${column}_transition_ns
    }
    lappend header ${column}_pin_transition_ns
}
set lines [list [join $header \t]]
foreach a {-10 0 10} {
    foreach b {-10 0 10} {
        foreach c {5 12 30} {
            set fields [list $a $b $c]
            dict for {column spec} $columns {
                lappend fields [g [map_delay $column $a $b $c]]
                if {[lindex $spec 2] ne ""} {
                    lappend fields [g [map_transition $column $a $b $c]]
                }
                lappend fields [g [map_edge $column $a $b $c]]
            }
            lappend lines [join $fields \t]
        }
    }
}
set f [open [file join $here gpiov2.map] w]
puts $f [join $lines \n]
close $f

# Liberty sample: one delay table a map column, and PAD's capacitance
#   The tables are read here by a bilinear reading of this script's own, apart from the
#   check's code, so that the check's predictions must equal the rows written below.
set library [::gopad::check::read_liberty $liberty_file]
set tables [dict create]
foreach timing [::gopad::compare::arcs $library] {
    if {[dict get $timing pin] ne "PAD"} continue
    set arc [dict get {combinational out_pad three_state_enable oe_pad_enable three_state_disable oe_pad_disable} [dict get $timing timing_type]]
    foreach edge {rise fall} {
        dict set tables ${arc}_$edge [::gopad::compare::table $library [dict get $timing tables cell_$edge] cell_$edge]
    }
}
set pad_pf [dict get $library pins PAD capacitance]

# Bilinear reading of a table, inside its index only
proc table_at {table x y} {
    set xs [dict get $table index_1]
    set ys [dict get $table index_2]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end] || $y < [lindex $ys 0] || $y > [lindex $ys end]} {
        error "$x, $y is outside the table"
    }
    for {set i 0} {$i < [llength $xs] - 2 && $x > [lindex $xs $i+1]} {incr i} {}
    for {set j 0} {$j < [llength $ys] - 2 && $y > [lindex $ys $j+1]} {incr j} {}
    set u [expr {($x - [lindex $xs $i]) / ([lindex $xs $i+1] - [lindex $xs $i])}]
    set t [expr {($y - [lindex $ys $j]) / ([lindex $ys $j+1] - [lindex $ys $j])}]
    set v [dict get $table values]
    set low [expr {[lindex $v $i $j] + $t * ([lindex $v $i $j+1] - [lindex $v $i $j])}]
    set high [expr {[lindex $v $i+1 $j] + $t * ([lindex $v $i+1 $j+1] - [lindex $v $i+1 $j])}]
    expr {$low + $u * ($high - $low)}
}

# Ring: pads in their order, base droops in % (VDDIO, VCCD), input transitions, board load
set pads {
    P1 {role drive base {2.0 1.5} out {- -} oe {- -} load 8}
    R1 {role receive base {3.5 2.5} net P2}
    P2 {role drive base {4.0 3.0} out {0.21 0.16} oe {- -} load 10}
    P3 {role drive base {5.5 6.0} out {0.62 0.36} oe {0.45 0.33} load 14}
    R2 {role receive base {6.5 7.0} net P4}
    P4 {role drive base {7.0 8.0} out {- -} oe {0.15 0.13} load 22}
}
set patterns {single together staggered enable}
set pattern_offset {single {0 0} together {1.2 0.9} staggered {0.6 0.4} enable {0.3 0.2}}
set arc_offset {
    out_pad {rise {0 0} fall {0.15 0.1}}
    oe_pad_enable {rise {0.05 0.05} fall {0.2 0.15}}
    oe_pad_disable {rise {-0.1 -0.05} fall {-0.05 -0.1}}
    pad_in {rise {0.1 0.05} fall {0.12 0.08}}
    pad_in_h {rise {0.11 0.06} fall {0.13 0.09}}
    board_path {rise {0.09 0.04} fall {0.1 0.07}}
}
set pad_transition {rise 2.9 fall 2.7}

# External load: the net's board load and PAD's capacitance of the other pad on it
proc external {pad} {
    set spec [dict get $::pads $pad]
    set net [expr {[dict get $spec role] eq "drive" ? $pad : [dict get $spec net]}]
    set load [dict get $::pads $net load]
    dict for {other o} $::pads {
        set other_net [expr {[dict get $o role] eq "drive" ? $other : [dict get $o net]}]
        if {$other ne $pad && $other_net eq $net} {
            set load [expr {$load + $::pad_pf}]
        }
    }
    g $load
}

# Supplies in V of a droop pair in %
proc volts {droops} {
    lassign $droops a b
    list [format %.9g [expr {3.3 * (1 - $a / 100.0)}]] [format %.9g [expr {1.8 * (1 - $b / 100.0)}]]
}
proc droops {volts} {
    lassign $volts v c
    list [expr {100.0 * (3.3 - $v) / 3.3}] [expr {100.0 * (1.8 - $c) / 1.8}]
}

# Rails of P4 in the single pattern: its static level with a dip at each edge of the pattern
#   The dip falls for 3 ns from the edge and recovers by 8 ns; P4's own rise dips 0.1 V on
#   VDDIO and 0.035 V on VCCD, its fall half that, every other pad's edge 0.01 and 0.004 V.
proc single_edge {k edge} {
    expr {20.0 + 60.0 * $k + ($edge eq "fall" ? 30.0 : 0.0)}
}
set static_p4 [volts [list [expr {7.0 - 0.8}] [expr {8.0 - 0.6}]]]
set dips {}
foreach k {0 1 2 3} {
    foreach edge {rise fall} {
        set depth [expr {$k == 3 ? ($edge eq "rise" ? {0.1 0.035} : {0.05 0.0175}) : {0.01 0.004}}]
        lappend dips [list [single_edge $k $edge] {*}$depth]
    }
}
proc rails_at {t} {
    set v [lindex $::static_p4 0]
    set c [lindex $::static_p4 1]
    foreach dip $::dips {
        lassign $dip t0 dv dc
        set x [expr {$t - $t0}]
        if {$x <= 0 || $x >= 8} continue
        set share [expr {$x <= 3 ? $x / 3.0 : (8 - $x) / 5.0}]
        set v [expr {$v - $share * $dv}]
        set c [expr {$c - $share * $dc}]
    }
    list $v $c
}
set times {}
for {set n 0} {$n <= 371} {incr n} {
    lappend times [expr {0.7 * $n}]
}
foreach dip $dips {
    set t0 [lindex $dip 0]
    lappend times $t0 [expr {$t0 + 3}] [expr {$t0 + 8}]
}
set times [lsort -real -unique $times]
set samples {}
foreach t $times {
    lassign [rails_at $t] v c
    lappend samples [list [format %.8e [expr {$t * 1e-9}]] [format %.8e $v] [format %.8e $c]]
}

# Trapezoid average of the written samples from t0 to t1 in ns
proc average {t0 t1} {
    set sum {0.0 0.0}
    set t0 [expr {$t0 * 1e-9}]
    set t1 [expr {$t1 * 1e-9}]
    set previous ""
    foreach sample $::samples {
        if {$previous ne ""} {
            set ta [lindex $previous 0]
            set tb [lindex $sample 0]
            set low [expr {max($ta, $t0)}]
            set high [expr {min($tb, $t1)}]
            if {$high > $low} {
                foreach k {1 2} {
                    set va [lindex $previous $k]
                    set vb [lindex $sample $k]
                    set at_low [expr {$va + ($vb - $va) * ($low - $ta) / ($tb - $ta)}]
                    set at_high [expr {$va + ($vb - $va) * ($high - $ta) / ($tb - $ta)}]
                    lset sum $k-1 [expr {[lindex $sum $k-1] + ($at_low + $at_high) / 2 * ($high - $low)}]
                }
            }
        }
        set previous $sample
    }
    lmap s $sum {format %.9g [expr {$s / ($t1 - $t0)}]}
}

# Output row of a driving pad: delay, transition, pin transition at its supplies
proc output_row {pad arc edge volts} {
    set spec [dict get $::pads $pad]
    set column ${arc}_$edge
    lassign [droops $volts] a b
    set load [external $pad]
    switch -- $arc {
        out_pad { set transition [lindex [dict get $spec out] [expr {$edge eq "rise" ? 0 : 1}]] }
        oe_pad_enable { set transition [lindex [dict get $spec oe] 1] }
        oe_pad_disable { set transition [lindex [dict get $spec oe] 0] }
    }
    set own [map_edge $column $a $b $load]
    set term 0.0
    if {$transition ne "-"} {
        set table [dict get $::tables $column]
        set term [expr {[table_at $table $transition $load] - [table_at $table $own $load]}]
    } else {
        set transition [g $own]
    }
    list [g [expr {[map_delay $column $a $b $load] + $term}]] [g [map_transition $column $a $b $load]] $transition
}

# Rows, supply files and the single pattern's rails
puts "make_case: writing clean/"
set out [file join $here clean]
file mkdir [file join $out runs single]
set rows {}
set windows [dict create]
foreach pattern $patterns {
    set voltages {}
    set pins {}
    set k -1
    # Driving pads first, whose rows start the receiving pads' edges
    foreach {pad spec} [concat [dict filter $pads script {name spec} {expr {[dict get $spec role] eq "drive"}}] \
            [dict filter $pads script {name spec} {expr {[dict get $spec role] eq "receive"}}]] {
        set role [dict get $spec role]
        lassign [dict get $spec base] base_v base_c
        lassign [dict get $pattern_offset $pattern] pv pc
        if {$role eq "drive"} {
            incr k
        }

        # Rows of this pad in this pattern
        set switching {}
        if {$role eq "drive"} {
            set arcs [expr {$pattern eq "enable" ? {oe_pad_enable oe_pad_disable} : {out_pad}}]
        } else {
            set arcs [expr {$pattern eq "enable" ? {} : {pad_in pad_in_h board_path}}]
        }
        foreach arc $arcs {
            foreach edge {rise fall} {
                lassign [dict get $arc_offset $arc $edge] av ac
                set volts [volts [list [expr {$base_v + $pv + $av}] [expr {$base_c + $pc + $ac}]]]
                set run runs/$pattern
                switch -- $pattern {
                    single { set start [single_edge $k $edge] }
                    together { set start [expr {$edge eq "rise" ? 20.0 : 60.0}] }
                    staggered { set start [expr {($edge eq "rise" ? 20.0 : 60.0) + 0.6 * $k}] }
                    enable {
                        set start [expr {30.0 + 200.0 * $k + [dict get {out_pad 0 oe_pad_enable 80 oe_pad_disable 160} $arc] + ($edge eq "fall" ? 40.0 : 0.0)}]
                        set run runs/enable_[expr {$k < 2 ? 1 : 2}]
                    }
                }
                if {$role eq "drive"} {
                    if {$pattern eq "single" && $pad eq "P4" && $arc eq "out_pad" && $edge eq "rise"} {
                        # The window's own averages, so that rails.txt agrees with the row; the
                        # window's end moves with the delay, so repeat until both settle
                        for {set n 0} {$n < 20} {incr n} {
                            lassign [output_row $pad $arc $edge $volts] delay
                            set volts [average $start [expr {$start + $delay}]]
                        }
                    }
                    lassign [output_row $pad $arc $edge $volts] delay transition pin
                    dict set windows [list $pattern $pad $edge] [list $start $delay $pin]
                } else {
                    # The driving pad's output row of the same edge starts the receiving pad's edges
                    lassign [dict get $windows [list $pattern [dict get $spec net] $edge]] drive_start drive_delay drive_pin
                    set in_delay [dict get {rise 0.62 fall 0.58} $edge]
                    switch -- $arc {
                        pad_in { set delay $in_delay; set transition 0.08; set pin [dict get $pad_transition $edge]; set start [expr {$drive_start + $drive_delay}] }
                        pad_in_h { set delay [dict get {rise 0.71 fall 0.66} $edge]; set transition 0.3; set pin [dict get $pad_transition $edge]; set start [expr {$drive_start + $drive_delay}] }
                        board_path { set delay [g [expr {$drive_delay + $in_delay + 0.05}]]; set transition 0.08; set pin $drive_pin; set start $drive_start }
                    }
                }
                lappend rows [list $pattern $pad $arc $edge $delay $transition $pin {*}$volts [g $start] [g [expr {$start + $delay}]] $run]
                set place [dict get {out_pad {out_pad} oe_pad_enable {oe_pad enable} oe_pad_disable {oe_pad disable} pad_in {pad_in} pad_in_h {pad_in_h} board_path {}} $arc]
                if {[llength $place] == 1} {
                    dict set switching [list $place $edge] $volts
                } elseif {[llength $place] == 2} {
                    dict set switching [list oe_pad [lindex $place 1]_$edge] $volts
                }
            }
        }

        # Voltage lines: the switching arcs' own averages, every other arc the pad's static ones
        set static [volts [list [expr {$base_v - 0.8}] [expr {$base_c - 0.6}]]]
        foreach {arc edges} {out_pad {rise fall} oe_pad {enable_rise enable_fall disable_rise disable_fall} pad_in {rise fall} pad_in_h {rise fall}} {
            foreach edge $edges {
                if {[dict exists $switching [list $arc $edge]]} {
                    lassign [dict get $switching [list $arc $edge]] v c
                    set is_static 0
                } else {
                    lassign $static v c
                    set is_static 1
                }
                lappend voltages [dict create instance $pad cell $cell arc $arc edge $edge vddio_v $v vccd_v $c static $is_static]
            }
        }

        # Pin lines
        if {$role eq "drive"} {
            lassign [dict get $spec out] out_rise out_fall
            lassign [dict get $spec oe] oe_rise oe_fall
        } else {
            lassign {- - - -} out_rise out_fall oe_rise oe_fall
        }
        foreach {pin edge transition} [list OUT rise $out_rise OUT fall $out_fall OE_N rise $oe_rise OE_N fall $oe_fall] {
            lappend pins [dict create instance $pad pin $pin edge $edge transition_ns $transition load_pf ""]
        }
        foreach edge {rise fall} {
            lappend pins [dict create instance $pad pin PAD edge $edge transition_ns [dict get $pad_transition $edge] load_pf [external $pad]]
        }
    }
    ::gopad::supplies::write [file join $out $pattern.supplies] $voltages $pins \
        "Ring check case, pattern $pattern: made-up averages, written by make_case.tcl"
}

set f [open [file join $out ring.tsv] w]
puts $f [join {pattern pad arc edge delay_ns transition_ns pin_transition_ns vddio_v vccd_v start_ns end_ns run} \t]
foreach row $rows {
    puts $f [join $row \t]
}
close $f

set f [open [file join $out runs single rails.txt] w]
foreach sample $samples {
    puts $f " [join $sample {  }]"
}
close $f

set f [open [file join $out costs.tsv] w]
puts $f [join {pattern run wall_s core_s} \t]
foreach line {
    {single runs/single 251.3 246.9}
    {together runs/together 248.8 244.0}
    {staggered runs/staggered 250.1 245.2}
    {enable runs/enable_1 302.4 297.7}
    {enable runs/enable_2 301.9 296.5}
} {
    puts $f [join $line \t]
}
close $f
puts "make_case: [llength $rows] rows, [llength $samples] rail samples"
