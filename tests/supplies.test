# Supply file tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gopad

set cases [file join $root tests cases supplies]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_supplies_[pid]]
set cell sky130_fd_io__top_gpiov2

# Every arc and edge of a gpiov2, as the voltage lines name them
set all_edges {
    out_pad rise out_pad fall oe_pad enable_rise oe_pad enable_fall oe_pad disable_rise oe_pad disable_fall
    pad_in rise pad_in fall pad_in_h rise pad_in_h fall
}

# Lines of a good one-instance file, each arc * and each pin edge *
proc good_lines {} {
    return [list "v U1 $::cell * * 3.1 1.7" "p U1 OUT * -" "p U1 OE_N * -" "p U1 PAD * 2.5 12"]
}

# Parse lines as a file; returns the error or "parsed"
proc parse_error {lines} {
    if {[catch {::gopad::supplies::parse "[join $lines \n]\n" test.supplies} message]} {
        return $message
    }
    return parsed
}

# Good lines with one line replaced, or added when index is end+1
proc with {index line} {
    set lines [good_lines]
    if {$index eq "end+1"} {
        lappend lines $line
    } else {
        lset lines $index $line
    }
    return [parse_error $lines]
}

puts "supplies: reading"

test supplies-1.1 {a file of * lines only gives every arc and edge its instance's voltages} -body {
    set supplies [::gopad::supplies::read [file join $cases star_only.supplies]]
    set result {}
    foreach instance {U1 U2} {
        set values [lsort -unique [lmap {arc edge} $all_edges {
            set v [::gopad::supplies::voltage $supplies $instance $arc $edge]
            list [dict get $v vddio_v] [dict get $v vccd_v] [dict get $v static]
        }]]
        lappend result $instance $values
    }
    set result
} -result {U1 {{3.15 1.74 0}} U2 {{3.05 1.71 0}}}

test supplies-1.2 {pin lines of the * file: the map's own edge kept as -, an edge line and PAD's load} -body {
    set supplies [::gopad::supplies::read [file join $cases star_only.supplies]]
    lmap {instance pin edge} {U1 OUT rise U1 OE_N fall U1 PAD fall U2 OUT rise U2 OUT fall U2 OE_N rise U2 PAD rise} {
        set p [::gopad::supplies::pin $supplies $instance $pin $edge]
        list [dict get $p transition_ns] [dict get $p load_pf]
    }
} -result {{- {}} {- {}} {2.5 12.0} {0.4 {}} {0.3 {}} {0.2 {}} {3.0 8.5}}

test supplies-1.3 {a file with every arc and edge on its own line, static lines marked} -body {
    set supplies [::gopad::supplies::read [file join $cases per_edge.supplies]]
    lmap {arc edge} {out_pad rise out_pad fall oe_pad disable_fall pad_in_h rise} {
        dict values [::gopad::supplies::voltage $supplies P1 $arc $edge]
    }
} -result {{3.101 1.701 0} {3.102 1.702 0} {3.2 1.75 1} {3.2 1.75 1}}

test supplies-1.4 {OE_N's edges are its own: an enable reads its fall, a disable its rise} -body {
    set supplies [::gopad::supplies::read [file join $cases per_edge.supplies]]
    list [::gopad::supplies::reads oe_pad enable_rise] [::gopad::supplies::reads oe_pad disable_fall] \
        [::gopad::supplies::reads out_pad fall] [::gopad::supplies::reads pad_in_h rise] \
        [dict get [::gopad::supplies::pin $supplies P1 OE_N fall] transition_ns] \
        [dict get [::gopad::supplies::pin $supplies P1 OE_N rise] transition_ns]
} -result {{OE_N fall} {OE_N rise} {OUT fall} {PAD rise} 0.22 0.21}

test supplies-1.5 {a line of an arc and edge overrides the arc's * line, which overrides the instance's} -body {
    set supplies [::gopad::supplies::parse [join [list {*}[good_lines] \
        "v U1 $cell oe_pad * 3.2 1.75 # static" "v U1 $cell oe_pad disable_rise 3.0 1.6" \
        "p U1 OE_N rise 0.3"] \n] test]
    list [dict values [::gopad::supplies::voltage $supplies U1 out_pad rise]] \
        [dict values [::gopad::supplies::voltage $supplies U1 oe_pad enable_fall]] \
        [dict values [::gopad::supplies::voltage $supplies U1 oe_pad disable_rise]] \
        [dict get [::gopad::supplies::pin $supplies U1 OE_N rise] transition_ns] \
        [dict get [::gopad::supplies::pin $supplies U1 OE_N fall] transition_ns]
} -result {{3.1 1.7 0} {3.2 1.75 1} {3.0 1.6 0} 0.3 -}

test supplies-1.6 {comments, blank lines and any spacing are allowed, and 010 reads as ten} -body {
    set supplies [::gopad::supplies::parse "# header\n\n  v\tU1  $cell * *   3.1 1.7   # a comment\np U1 OUT * -\np U1 OE_N * -\np U1 PAD * 2.5 010\n\n" test]
    list [dict values [::gopad::supplies::voltage $supplies U1 pad_in fall]] [dict get [::gopad::supplies::pin $supplies U1 PAD rise] load_pf]
} -result {{3.1 1.7 0} 10.0}

puts "supplies: a file that must fail"

test supplies-2.1 {one arc's edge that no line covers} -body {
    catch {::gopad::supplies::read [file join $cases missing_arc.supplies]} message
    string map [list "$cases/" ""] $message
} -result {missing_arc.supplies: no voltage line covers P1 (sky130_fd_io__top_gpiov2 of line 2) arc oe_pad edge disable_fall}

test supplies-2.2 {a voltage line a column short, and one a column long} -body {
    list [with 0 "v U1 $cell * * 3.1"] [with 0 "v U1 $cell * * 3.1 1.7 1.6"]
} -result {{test.supplies line 1: a voltage line has 6 columns, 7 are expected (v INSTANCE CELL ARC EDGE VDDIO_V VCCD_V)} {test.supplies line 1: a voltage line has 8 columns, 7 are expected (v INSTANCE CELL ARC EDGE VDDIO_V VCCD_V)}}

test supplies-2.3 {a pin line a column short} -body {
    with 1 "p U1 OUT *"
} -result {test.supplies line 2: a pin line has 4 columns, 5 are expected, 6 on PAD (p INSTANCE PIN EDGE TRANSITION_NS ?LOAD_PF?)}

test supplies-2.4 {values that are not plain numbers, through the strict reader} -body {
    list [with 0 "v U1 $cell * * 3.1 0x1"] [with 3 "p U1 PAD * 2.5 twelve"] [with 3 "p U1 PAD * NaN 12"] \
        [with 2 "p U1 OE_N * 1e-400"] [with 0 "v U1 $cell * * -3.1 1.7"]
} -result {{test.supplies line 1: VCCD_V: '0x1' is not a plain decimal number} {test.supplies line 4: LOAD_PF: 'twelve' is not a plain decimal number} {test.supplies line 4: TRANSITION_NS: 'NaN' is not a plain decimal number} {test.supplies line 3: TRANSITION_NS: '1e-400' underflows to zero} {test.supplies line 1: VDDIO_V: '-3.1' must be greater than zero}}

test supplies-2.5 {an unknown cell, pin, arc, edge or kind of line} -body {
    list [with 0 "v U1 nokit * * 3.1 1.7"] [with 1 "p U1 IN * -"] [with end+1 "v U1 $cell oe_n * 3.1 1.7"] \
        [with end+1 "v U1 $cell oe_pad rise 3.1 1.7"] [with end+1 "v U1 $cell * rise 3.1 1.7"] \
        [with 1 "p U1 OUT enable_rise -"] [with end+1 "x U1 OUT * -"]
} -result {{test.supplies line 1: unknown cell 'nokit' (the pad descriptions name sky130_fd_io__top_gpiov2)} {test.supplies line 2: unknown pin 'IN' (pins: OUT, OE_N, PAD)} {test.supplies line 5: unknown arc 'oe_n' (arcs: out_pad, oe_pad, pad_in, pad_in_h or *)} {test.supplies line 5: unknown edge 'rise' of arc oe_pad (edges: enable_rise, enable_fall, disable_rise, disable_fall or *)} {test.supplies line 5: arc * takes edge *, not 'rise'} {test.supplies line 2: unknown edge 'enable_rise' of pin OUT (edges: rise, fall or *)} {test.supplies line 5: unknown line kind 'x', a line starts with v (voltage) or p (pin)}}

test supplies-2.6 {a repeated voltage line and a repeated pin line} -body {
    list [with end+1 "v U1 $cell * * 3.2 1.8"] [with end+1 "p U1 OE_N * 0.2"]
} -result {{test.supplies line 5 repeats the voltage line of line 1 (U1 * *)} {test.supplies line 5 repeats the pin line of line 3 (U1 OE_N *)}}

test supplies-2.7 {a PAD line without a load, an OUT line with one, and - on PAD} -body {
    list [with 3 "p U1 PAD * 2.5"] [with 1 "p U1 OUT * - 12"] [with 3 "p U1 PAD * - 12"]
} -result {{test.supplies line 4: a PAD line needs its load in pF after the transition} {test.supplies line 2: OUT takes no load, only a PAD line has one} {test.supplies line 4: PAD needs a transition in ns, '-' stands only for the map's own edge on OUT and OE_N}}

test supplies-2.8 {PAD lines of one instance with different loads} -body {
    parse_error [list "v U1 $cell * * 3.1 1.7" "p U1 OUT * -" "p U1 OE_N * -" "p U1 PAD rise 2.5 12" "p U1 PAD fall 2.5 12.5"]
} -result {test.supplies line 5: PAD load 12.5 pF of U1 differs from 12.0 pF on line 4}

test supplies-2.10 {one instance named as two cells, both known} -body {
    # A second pad description that the reader is given for this test alone
    set cells $::gopad::supplies::cells
    set ::gopad::supplies::cells [dict create $cell {out_pad oe_pad pad_in pad_in_h} other_cell {out_pad oe_pad pad_in pad_in_h}]
    set result [with end+1 "v U1 other_cell out_pad rise 3.1 1.7"]
    set ::gopad::supplies::cells $cells
    set result
} -result {test.supplies line 5: instance U1 is cell other_cell here and sky130_fd_io__top_gpiov2 on line 1}

test supplies-2.11 {no PAD line, and no OUT line for the fall edge that out_pad fall reads} -body {
    list [parse_error [lrange [good_lines] 0 2]] \
        [parse_error [list "v U1 $cell * * 3.1 1.7" "p U1 OUT rise -" "p U1 OE_N * -" "p U1 PAD * 2.5 12"]]
} -result {{test.supplies: U1 has no PAD line for edge rise, which its pad_in rise reads} {test.supplies: U1 has no OUT line for edge fall, which its out_pad fall reads}}

test supplies-2.12 {an instance with pin lines alone, and a file with no instance} -body {
    list [with end+1 "p U2 PAD * 2.5 12"] [parse_error {{# nothing}}]
} -result {{test.supplies line 5: instance U2 has no voltage line, so neither its cell nor any of its arcs} {test.supplies holds no instance}}

test supplies-2.13 {a missing file and an empty file} -body {
    file mkdir $scratch
    close [open [file join $scratch empty.supplies] w]
    list [catch {::gopad::supplies::read [file join $scratch nokit.supplies]} m1] [string map [list $scratch/ ""] $m1] \
        [catch {::gopad::supplies::read [file join $scratch empty.supplies]} m2] [string map [list $scratch/ ""] $m2]
} -cleanup {
    file delete -force $scratch
} -result {1 {supply file nokit.supplies does not exist} 1 {supply file empty.supplies is empty}}

test supplies-2.14 {asking for an instance, arc, edge or pin that the file does not hold} -body {
    set supplies [::gopad::supplies::parse [join [good_lines] \n] test.supplies]
    lmap call {
        {voltage U2 out_pad rise} {voltage U1 oe_pad_enable rise} {voltage U1 oe_pad rise} {pin U1 IN rise} {pin U1 PAD *}
    } {
        catch {::gopad::supplies::[lindex $call 0] $supplies {*}[lrange $call 1 end]} message
        set message
    }
} -result {{test.supplies has no instance U2} {cell sky130_fd_io__top_gpiov2 of U1 has no arc 'oe_pad_enable'} {arc oe_pad has no edge 'rise' (edges: enable_rise, enable_fall, disable_rise, disable_fall)} {unknown pin 'IN' (pins: OUT, OE_N, PAD)} {a pin edge is rise or fall, not '*'}}

puts "supplies: writing"

# Voltage and pin dicts of one instance, every arc and edge on its own line
proc write_sets {{static_arcs {oe_pad pad_in pad_in_h}}} {
    set voltages {}
    foreach {arc edge} $::all_edges {
        set static [expr {$arc in $static_arcs}]
        lappend voltages [dict create instance P1 cell $::cell arc $arc edge $edge \
            vddio_v [expr {$static ? 3.2 : 3.101}] vccd_v [expr {$static ? 1.75 : 1.701}] static $static]
    }
    set pins {}
    foreach {pin edge transition load} {OUT rise 0.41 {} OUT fall - {} OE_N rise 0.21 {} OE_N fall 0.22 {} PAD rise 2.6 12.038335 PAD fall 2.4 12.038335} {
        lappend pins [dict create instance P1 pin $pin edge $edge transition_ns $transition load_pf $load]
    }
    return [list $voltages $pins]
}

test supplies-3.1 {a written file reads back with its voltages, static marks, pins and header} -body {
    lassign [write_sets] voltages pins
    set file [file join $scratch deeper single.supplies]
    ::gopad::supplies::write $file $voltages $pins "Pattern single\nfrom the ring"
    set back [::gopad::supplies::read $file]
    set f [open $file]
    set lines [split [read $f] \n]
    close $f
    list [lrange $lines 0 1] [lindex $lines 5] \
        [dict values [::gopad::supplies::voltage $back P1 out_pad fall]] \
        [dict values [::gopad::supplies::voltage $back P1 pad_in_h rise]] \
        [dict values [::gopad::supplies::pin $back P1 OUT fall]] [dict values [::gopad::supplies::pin $back P1 PAD fall]] \
        [file exists $file.tmp]
} -cleanup {
    file delete -force $scratch
} -result {{{# Pattern single} {# from the ring}} {v P1 sky130_fd_io__top_gpiov2 oe_pad enable_fall 3.2 1.75 # static} {3.101 1.701 0} {3.2 1.75 1} {- {}} {2.4 12.038335} 0}

test supplies-3.2 {a set without one arc's edge writes nothing} -body {
    lassign [write_sets] voltages pins
    set file [file join $scratch single.supplies]
    set code [catch {::gopad::supplies::write $file [lrange $voltages 0 end-1] $pins} message]
    list $code [string map [list $scratch/ ""] $message] [file exists $file] [file exists $file.tmp]
} -cleanup {
    file delete -force $scratch
} -result {1 {single.supplies: no voltage line covers P1 (sky130_fd_io__top_gpiov2 of line 1) arc pad_in_h edge fall} 0 0}

test supplies-3.3 {a load on an OUT line and a voltage that is not a number write nothing} -body {
    lassign [write_sets] voltages pins
    set file [file join $scratch single.supplies]
    set a [catch {::gopad::supplies::write $file $voltages [lreplace $pins 0 0 [dict replace [lindex $pins 0] load_pf 12]]} m1]
    set b [catch {::gopad::supplies::write $file [lreplace $voltages 0 0 [dict replace [lindex $voltages 0] vddio_v low]] $pins} m2]
    list $a [string map [list $scratch/ ""] $m1] $b [string map [list $scratch/ ""] $m2] [file exists $file]
} -cleanup {
    file delete -force $scratch
} -result {1 {single.supplies line 11: OUT takes no load, only a PAD line has one} 1 {single.supplies line 1: VDDIO_V: 'low' is not a plain decimal number} 0}

cleanupTests
