# First-stage finder tests
package require tcltest
namespace import ::tcltest::*
testConstraint ngspice [expr {![catch {exec sh -c "command -v ngspice"}]}]

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gopad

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

test stage-1.1 {the netlist step's reader gives the ports in order and every element, with the file and cell} -body {
    set parsed [case inverter.sp]
    list [file tail [dict get $parsed file]] [dict get $parsed cell] [dict get $parsed ports] \
        [lmap device [dict get $parsed devices] {dict get $device master}] [llength [dict get $parsed capacitors]]
} -result {inverter.sp cell {A Y VCCD VSSD} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__res_generic_po sky130_fd_pr__res_generic_m1} 2}

test stage-1.2 {continuation lines join their card across a comment} -body {
    lmap device [dict get [case continued.sp] devices] {list [dict get $device name] [dict get $device nodes]}
} -result {{X1 {Y A VSSD VSSD}} {X2 {Y A VCCD VCCD}} {X3 {Z A VSSD VSSD}}}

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

test stage-2.7 {continued X lines are searched} -body {
    stage continued.sp A
} -result {{Y Z} {X1 X2 X3} {}}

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
    3.2  mline.sp              cell   {*/mline.sp: element M1 is of no kind the netlist step knows}
    3.3  missing.sp            cell   {extracted netlist */missing.sp is missing}
    3.4  inverter.sp           absent {*/inverter.sp: subcircuit cell where only absent was expected}
    3.5  open.sp               cell   {*/open.sp: .subckt cell has no .ends}
    3.6  empty_line.sp         cell   {*/empty_line.sp: device line cannot be read: X1}
    3.7  no_model.sp           cell   {*/no_model.sp: device line cannot be read: X0 sky130_fd_pr__nfet_01v8 w=1 l=0.15}
    3.8  after_parameters.sp   cell   {*/after_parameters.sp: 'VSSD' follows the parameters: X0 *}
    3.9  bad_parameter.sp      cell   {*/bad_parameter.sp: parameter 'w=' has no value: X0 *}
    3.10 short_capacitor.sp    cell   {*/short_capacitor.sp: capacitor line cannot be read: C0 Y}
    3.11 no_value.sp           cell   {*/no_value.sp: device line cannot be read: R0 A Y}
    3.12 unknown_kind.sp       cell   {*/unknown_kind.sp: element V0 is of no kind the netlist step knows}
    3.13 dot_card.sp           cell   {*/dot_card.sp: element .include is of no kind the netlist step knows}
    3.14 nested.sp             cell   {*/nested.sp: subcircuit inner where only cell was expected}
    3.15 twice.sp              cell   {*/twice.sp: logical line 5 opens cell a second time}
    3.16 lone_continuation.sp  cell   {*/lone_continuation.sp: continuation line '+ w=1 l=0.15' has no card before it}
    3.17 parameters.sp         cell   {*/parameters.sp: .subckt cell has parameters, which the netlist step does not take}
} {
    test stage-$id "[file rootname $file] is refused" -body {
        case $file $cell
    } -returnCodes error -match glob -result $message
}

test stage-3.1 {a FET written with three nodes is refused when its stage is sought} -body {
    stage three_nodes.sp A
} -returnCodes error -match glob -result {*/three_nodes.sp: MOS device X1 (sky130_fd_pr__pfet_01v8) has 3 nodes, not four}

puts "stage: held netlist"

set held [file join $scratch held.sp]

test stage-4.1 {the port list grows in order on the card's last line, the rest is byte for byte} -body {
    set written [::gopad::stage::held_netlist [file join $cases held.sp] cell {n1 m1_3_4#} $held]
    list [expr {$written eq $held}] [file exists $held.tmp] \
        [expr {[bytes $held] eq [with_lines [file join $cases held.sp] 2 {.subckt cell__held A B} 3 {+ Y VCCD VSSD n1 m1_3_4#}]}]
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
} -returnCodes error -match glob -result {*/held.sp: subcircuit cell where only absent was expected}

test stage-4.13 {a missing source is an error} -body {
    ::gopad::stage::held_netlist [file join $cases missing.sp] cell {n1} $held
} -returnCodes error -match glob -result {extracted netlist */missing.sp is missing}

puts "stage: ngspice runs the held copy"

test stage-5.1 {a clamped first-stage net turns the buffer's output over} -constraints ngspice -body {
    set copy [file join $scratch buf_held.sp]
    set nets [dict get [::gopad::stage::first_stage [case spice_models.sp buf] A {VCCD VSSD}] nets]
    ::gopad::stage::held_netlist [file join $cases spice_models.sp] buf $nets $copy
    set deck [file join $scratch held_deck.sp]
    set f [open $deck w]
    puts $f [join [list "* held buffer" ".include [file join $cases spice_models_lib.sp]" ".include $copy" \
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
