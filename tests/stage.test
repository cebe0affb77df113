# First-stage finder tests
package require tcltest
namespace import ::tcltest::*
testConstraint ngspice [expr {![catch {exec sh -c "command -v ngspice"}]}]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib stage.tcl]

set cases [file join $root tests cases stage]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_stage_[pid]]
file mkdir $scratch

# Parsed case file
proc case {name {cell cell}} {
    ::gopad::stage::read [file join $::cases $name] $cell
}

# First stage of one pin of a case, as nets, devices and diffusion
proc stage {name pin {rails {VCCD VSSD}}} {
    set result [::gopad::stage::first_stage [case $name] $pin $rails]
    list [dict get $result nets] [dict get $result devices] [dict get $result diffusion]
}

# Bytes of a file
proc bytes {file} {
    set f [open $file r]
    fconfigure $f -translation binary
    set text [read $f]
    close $f
    return $text
}

# Source text with physical lines replaced, counted from 1
proc with_lines {file args} {
    set lines [split [bytes $file] \n]
    foreach {lineno text} $args {
        lset lines $lineno-1 $text
    }
    return [join $lines \n]
}

puts "stage: reading a netlist"

test stage-1.1 {the ports keep their order and every element is read} -body {
    set parsed [case inverter.sp]
    list [file tail [dict get $parsed file]] [dict get $parsed cell] [dict get $parsed ports] \
        [lmap device [dict get $parsed devices] {dict get $device kind}]
} -result {inverter.sp cell {A Y VCCD VSSD} {mos mos instance resistor capacitor capacitor}}

test stage-1.2 {the model of an X line is its last word without =} -body {
    set device [lindex [dict get [case inverter.sp] devices] 2]
    list [dict get $device name] [dict get $device nodes] [dict get $device model] [dict get $device line]
} -result {X2 {Y Z} sky130_fd_pr__res_generic_po 5}

test stage-1.3 {M lines and continuation lines, a comment between a card and its + line} -body {
    lmap device [dict get [case mline.sp] devices] {
        list [dict get $device name] [dict get $device kind] [dict get $device nodes] [dict get $device model] [dict get $device line]
    }
} -result {{M1 mos {Y A VSSD VSSD} nch 3} {M2 mos {Y A VCCD VCCD} pch 4} {X3 mos {Z A VSSD VSSD} sky130_fd_pr__nfet_01v8 6}}

test stage-1.4 {lines outside the cell are not read} -body {
    set parsed [case held.sp]
    list [dict get $parsed ports] [llength [dict get $parsed devices]] [dict get $parsed header]
} -result {{A B Y VCCD VSSD} 5 {6 7}}

puts "stage: first-stage nets"

test stage-2.1 {an inverter gives its output once, from either terminal order} -body {
    stage inverter.sp A
} -result {Y {X0 X1} {}}

test stage-2.2 {two stages give two nets in the order written} -body {
    stage two_stages.sp A {VCCD VSSD VDDIO VSSIO}
} -result {{N1 N2} {X0 X2} {}}

test stage-2.3 {the same stages written in the other order give the other order} -body {
    stage two_stages_swapped.sp A {VCCD VSSD VDDIO VSSIO}
} -result {{N2 N1} {X2 X0} {}}

test stage-2.4 {a pin on no gate gives no net and lists its pass devices} -body {
    stage no_gate.sp P
} -result {{} {} {X0 X1}}

test stage-2.5 {the lower device of a stack gives its internal node} -body {
    stage stack.sp A
} -result {{n1 Y} {X1 X2} {}}

test stage-2.6 {the upper device of a stack gives both its terminals} -body {
    stage stack.sp B
} -result {{Y n1} {X0 X3} {}}

test stage-2.7 {M lines and continued X lines are searched} -body {
    stage mline.sp A
} -result {{Y Z} {M1 M2 X3} {}}

test stage-2.8 {the pin itself and the bulk are not nets, a diode is in both lists} -body {
    stage diode.sp A
} -result {{Y Y2} {X0 X1 X2} X0}

test stage-2.9 {a net is a rail only when the rail list names it} -body {
    stage inverter.sp A VCCD
} -result {{VSSD Y} {X0 X1} {}}

test stage-2.10 {the result holds nets, devices and diffusion} -body {
    lsort [dict keys [::gopad::stage::first_stage [case inverter.sp] A {VCCD VSSD}]]
} -result {devices diffusion nets}

test stage-2.11 {a pin that is not a port is an error} -body {
    stage inverter.sp Z {VCCD VSSD}
} -returnCodes error -match glob -result {Z is not a port of cell in */inverter.sp}

test stage-2.12 {a rail that is not a port is an error} -body {
    stage inverter.sp A {VCCD VSSD VDDIO}
} -returnCodes error -match glob -result {rail VDDIO is not a port of cell in */inverter.sp}

puts "stage: netlists that cannot be read"

foreach {id file cell message} {
    3.1  three_nodes.sp        cell   {*/three_nodes.sp:4: MOS device X1 (sky130_fd_pr__pfet_01v8) has 3 nodes, not four}
    3.2  mline_five.sp         cell   {*/mline_five.sp:3: MOS device M0 (nch) has 5 nodes, not four}
    3.3  missing.sp            cell   {netlist */missing.sp is missing}
    3.4  inverter.sp           absent {*/inverter.sp: no .subckt absent}
    3.5  open.sp               cell   {*/open.sp:2: .subckt cell has no .ends}
    3.6  empty_line.sp         cell   {*/empty_line.sp:4: empty element line X1}
    3.7  no_model.sp           cell   {*/no_model.sp:3: device line X0 has no nodes and model}
    3.8  after_parameters.sp   cell   {*/after_parameters.sp:3: word 'VSSD' follows the parameters of X0}
    3.9  bad_parameter.sp      cell   {*/bad_parameter.sp:3: parameter 'w=' cannot be read in X0}
    3.10 short_capacitor.sp    cell   {*/short_capacitor.sp:4: element line cannot be read: C0 Y}
    3.11 no_value.sp           cell   {*/no_value.sp:3: element line cannot be read: R0 A Y}
    3.12 unknown_kind.sp       cell   {*/unknown_kind.sp:4: element V0 is of no kind the stage reader knows}
    3.13 dot_card.sp           cell   {*/dot_card.sp:3: card .include inside cell is not read by the stage reader}
    3.14 nested.sp             cell   {*/nested.sp:4: .subckt inner opens inside cell}
    3.15 twice.sp              cell   {*/twice.sp:5: a second .subckt cell}
    3.16 lone_continuation.sp  cell   {*/lone_continuation.sp:2: continuation line with no card before it}
    3.17 parameters.sp         cell   {*/parameters.sp:2: .subckt cell has parameters, which the stage reader does not take}
} {
    test stage-$id "[file rootname $file] is refused" -body {
        case $file $cell
    } -returnCodes error -match glob -result $message
}

puts "stage: held netlist"

set held [file join $scratch held.sp]

test stage-4.1 {the port list grows in order on the card's last line, the rest is byte for byte} -body {
    set written [::gopad::stage::held_netlist [file join $cases held.sp] cell {n1 m1_3_4#} $held]
    list [expr {$written eq $held}] [file exists $held.tmp] \
        [expr {[bytes $held] eq [with_lines [file join $cases held.sp] 6 {.subckt cell__held A B} 7 {+ Y VCCD VSSD n1 m1_3_4#}]}]
} -result {1 0 1}

test stage-4.2 {the held copy reads back with the extended ports} -body {
    dict get [::gopad::stage::read $held cell__held] ports
} -result {A B Y VCCD VSSD n1 m1_3_4#}

test stage-4.3 {no nets only renames the cell} -body {
    ::gopad::stage::held_netlist [file join $cases stack.sp] cell {} $held
    expr {[bytes $held] eq [with_lines [file join $cases stack.sp] 2 {.subckt cell__held A B Y VCCD VSSD}]}
} -result 1

test stage-4.4 {the nets go before the carriage return of a CRLF line} -body {
    ::gopad::stage::held_netlist [file join $cases crlf.sp] cell {mid} $held
    expr {[bytes $held] eq [with_lines [file join $cases crlf.sp] 2 ".subckt cell__held A Y VCCD VSSD mid\r"]}
} -result 1

test stage-4.5 {a CRLF file with no nets is copied byte for byte apart from the name} -body {
    ::gopad::stage::held_netlist [file join $cases crlf.sp] cell {} $held
    expr {[bytes $held] eq [with_lines [file join $cases crlf.sp] 2 ".subckt cell__held A Y VCCD VSSD\r"]}
} -result 1

foreach {id nets message} {
    4.7  {nowhere}    {net nowhere is on no element line of cell in *held.sp}
    4.8  {only_named} {net only_named is on no element line of cell in *held.sp}
    4.9  {elsewhere}  {net elsewhere is on no element line of cell in *held.sp}
    4.10 {n1 n1}      {net n1 is given twice}
    4.11 {n1 Y}       {net Y is already a port of cell}
} {
    test stage-$id "held netlist refuses {$nets} and writes nothing" -body {
        file delete -force $held
        set status [catch {::gopad::stage::held_netlist [file join $cases held.sp] cell $nets $held} text]
        list $status [file exists $held] [file exists $held.tmp] $text
    } -match glob -result [list 1 0 0 $message]
}

test stage-4.12 {a missing cell is an error} -body {
    ::gopad::stage::held_netlist [file join $cases held.sp] absent {n1} $held
} -returnCodes error -match glob -result {*/held.sp: no .subckt absent}

test stage-4.13 {a missing source is an error} -body {
    ::gopad::stage::held_netlist [file join $cases missing.sp] cell {n1} $held
} -returnCodes error -match glob -result {netlist */missing.sp is missing}

puts "stage: ngspice runs the held copy"

test stage-5.1 {a clamped first-stage net turns the buffer's output over} -constraints ngspice -body {
    set copy [file join $scratch buf_held.sp]
    set nets [dict get [::gopad::stage::first_stage [case spice_models.sp buf] A {VCCD VSSD}] nets]
    ::gopad::stage::held_netlist [file join $cases spice_models.sp] buf $nets $copy
    set deck [file join $scratch held_deck.sp]
    set f [open $deck w]
    puts $f [join [list "* held buffer" ".include $copy" \
        "vcc vcc 0 1.8" "vin in 0 0" "vhold hold 0 0" "rfree free 0 1e12" \
        "xheld in out_held vcc 0 hold buf__held" "xfree in out_free vcc 0 free buf__held" \
        ".control" "op" "print v(out_held) v(out_free)" ".endc" ".end"] \n]
    close $f
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp {v\(out_held\) = (\S+)} $log -> held_volts] || ![regexp {v\(out_free\) = (\S+)} $log -> free_volts]} {
        error "ngspice printed no output voltages:\n$log"
    }
    list $nets [expr {$held_volts > 1.7}] [expr {$free_volts < 0.1}]
} -result {mid 1 1}

file delete -force $scratch
cleanupTests
