# OpenSTA load check
namespace eval ::gopad::check::sta_load {
    # OpenSTA must read a grid point back within this share
    variable bound_pct 0.5
}

source [file join [file dirname [info script]] common.tcl]

# Delays and slews that OpenSTA computes for OUT to PAD with a load on PAD
#   Returns a dict: rise|fall -> {delay ns slew ns}
proc ::gopad::check::sta_load::sta_arcs {liberty cell load_pf slew_rise slew_fall work} {
    file mkdir $work
    set verilog [file join $work top.v]
    set f [open $verilog w]
    puts $f "module top (out, oe_n, pad);\n  input out;\n  input oe_n;\n  inout pad;\n  $cell u_pad (.OUT(out), .OE_N(oe_n), .PAD(pad));\nendmodule"
    close $f
    set script [file join $work probe.tcl]
    set f [open $script w]
    puts $f [list read_liberty $liberty]
    puts $f [list read_verilog $verilog]
    puts $f "link_design top"
    puts $f "set_load $load_pf \[get_ports pad\]"
    puts $f "set_input_transition -rise $slew_rise \[get_ports out\]"
    puts $f "set_input_transition -fall $slew_fall \[get_ports out\]"
    puts $f "report_dcalc -from \[get_pins u_pad/OUT\] -to \[get_pins u_pad/PAD\] -digits 6"
    close $f
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} out]} {
        error "OpenSTA failed on $liberty: $out"
    }
    set result [dict create]
    foreach {edge mark} {rise ^ fall v} {
        set pattern "OUT \\$mark -> PAD \\$mark"
        set at [string first "OUT $mark -> PAD $mark" $out]
        if {$at < 0} {
            error "OpenSTA printed no OUT $mark -> PAD $mark arc:\n$out"
        }
        set block [string range $out $at end]
        if {![regexp {Delay = ([0-9.eE+-]+)} $block -> delay] || ![regexp {Slew = ([0-9.eE+-]+)} $block -> slew]} {
            error "OpenSTA's report of OUT $mark -> PAD $mark has no delay or slew"
        }
        dict set result $edge [dict create delay $delay slew $slew]
    }
    return $result
}

# Judge OpenSTA's answer against the characterised point
proc ::gopad::check::sta_load::judge {sta rows load_pf time_ns} {
    variable bound_pct
    set out {}
    foreach edge {rise fall} {
        set match [lmap row $rows {
            if {[dict get $row arc] ne "out_pad" || [dict get $row edge] ne $edge
                || [dict get $row drive] ne "0" || [dict get $row load_pf] != $load_pf} continue
            set row
        }]
        if {[llength $match] != 1} {
            error "[llength $match] out_pad $edge rows of drive 0 at $load_pf pF, not one"
        }
        set row [lindex $match 0]
        foreach {kind column} {delay delay_ns slew transition_ns} {
            set spice [dict get $row $column]
            set value [expr {[dict get $sta $edge $kind] * $time_ns}]
            set error [expr {100.0 * ($value - $spice) / $spice}]
            lappend out [dict create edge $edge kind $kind sta $value spice $spice error_pct $error \
                ok [expr {abs($error) <= $bound_pct}]]
        }
    }
    return $out
}

# Command line
proc ::gopad::check::sta_load::main {argv} {
    variable bound_pct
    set opts [::gopad::check::options $argv {liberty delay load report}]
    ::gopad::check::require $opts {liberty delay load report}
    set load [::gopad::read::number [dict get $opts load] "option --load" -positive]
    set library [::gopad::check::read_liberty [dict get $opts liberty]]
    set rows [::gopad::check::read_tsv [dict get $opts delay] {arc edge drive slew_ns load_pf delay_ns transition_ns} \
        -numbers {slew_ns load_pf delay_ns transition_ns}]
    # Input transitions of the first drive, in the Liberty's time unit
    set slews [dict create]
    foreach row $rows {
        if {[dict get $row arc] eq "out_pad" && [dict get $row drive] eq "0" && [dict get $row load_pf] == $load} {
            dict set slews [dict get $row edge] [expr {[dict get $row slew_ns] / [dict get $library time_ns]}]
        }
    }
    foreach edge {rise fall} {
        if {![dict exists $slews $edge]} {
            error "[dict get $opts delay] has no out_pad $edge row of drive 0 at [::gopad::check::num $load] pF"
        }
    }
    # OpenSTA adds PAD's own capacitance of the edge to the port's load, while the tables
    # index the external load, so each edge is read with the port load less that capacitance
    set pin PAD
    set sta [dict create]
    set board [dict create]
    foreach edge {rise fall} {
        if {![dict exists $library pins $pin ${edge}_capacitance]} {
            error "[dict get $opts liberty]: $pin has no ${edge}_capacitance"
        }
        set own [expr {[dict get $library pins $pin ${edge}_capacitance] * [dict get $library cap_pf]}]
        dict set owns $edge $own
        set work [file join [file dirname [dict get $opts report]] sta_load_$edge]
        set port [expr {($load - $own) / [dict get $library cap_pf]}]
        dict set sta $edge [dict get [sta_arcs [dict get $opts liberty] [dict get $library cell] $port \
            [dict get $slews rise] [dict get $slews fall] $work] $edge]
    }
    set results [judge $sta $rows $load [dict get $library time_ns]]

    # What OpenSTA gives with the whole external load on the port, reported and not judged
    set whole [sta_arcs [dict get $opts liberty] [dict get $library cell] [expr {$load / [dict get $library cap_pf]}] \
        [dict get $slews rise] [dict get $slews fall] [file join [file dirname [dict get $opts report]] sta_load_whole]]
    set plain [judge $whole $rows $load [dict get $library time_ns]]
    set lines [list "# OpenSTA at a characterised point" "" \
        "OpenSTA reads [dict get $opts liberty] with the first drive's transitions on OUT. It adds PAD's own capacitance to the load of the PAD port, as it does for every pin on a net, while the tables index the external load. So each edge is read with [::gopad::check::num $load] pF less PAD's capacitance of the edge ([format %.4g [dict get $owns rise]] pF rising, [format %.4g [dict get $owns fall]] pF falling) on the port. Its OUT to PAD delay and transition must match the ngspice point of [dict get $opts delay] within $bound_pct%." "" \
        "| edge | quantity | OpenSTA (ns) | ngspice (ns) | error | result |" "|---|---|---|---|---|---|"]
    set misses 0
    foreach r $results {
        if {![dict get $r ok]} { incr misses }
        lappend lines [format "| %s | %s | %.5f | %.5f | %+.3f%% | %s |" [dict get $r edge] [dict get $r kind] \
            [dict get $r sta] [dict get $r spice] [dict get $r error_pct] [expr {[dict get $r ok] ? "pass" : "MISS"}]]
    }
    lappend lines "" "With the whole [::gopad::check::num $load] pF on the PAD port, OpenSTA reads the tables PAD's capacitance heavy. These figures are reported, not judged:" "" \
        "| edge | quantity | OpenSTA (ns) | ngspice (ns) | error |" "|---|---|---|---|---|"
    foreach r $plain {
        lappend lines [format "| %s | %s | %.5f | %.5f | %+.3f%% |" [dict get $r edge] [dict get $r kind] \
            [dict get $r sta] [dict get $r spice] [dict get $r error_pct]]
    }
    lappend lines "" "$misses of [llength $results] values miss." "" "Result: [expr {$misses ? "FAIL" : "pass"}]"
    set text "[join $lines \n]\n"
    ::gopad::check::write_file [dict get $opts report] $text
    puts -nonewline $text
    return [expr {$misses ? 1 : 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::gopad::check::command ::gopad::check::sta_load::main $::argv]
}
