# Netlist step tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gopad
set cases [file join $root tests cases netlist]
set out [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_netlist_[pid]]

# Text of a written netlist
proc slurp {file} {
    set f [open $file r]
    set text [read $f]
    close $f
    return $text
}

puts "netlist: subcircuits and their order"

test netlist-1.1 {a cell takes only the subcircuits it calls, leaves first} -body {
    set subckts [::gopad::netlist::read_subckts [file join $cases small.spice]]
    ::gopad::netlist::closure $subckts top
} -result {leaf middle top}

test netlist-1.2 {an unknown cell is an error} -body {
    set subckts [::gopad::netlist::read_subckts [file join $cases small.spice]]
    ::gopad::netlist::closure $subckts nokit_cell
} -returnCodes error -result {cell nokit_cell is not in the kit netlist}

test netlist-1.3 {a subcircuit with no .ends is an error} -body {
    ::gopad::netlist::read_subckts [file join $cases open.spice]
} -returnCodes error -match glob -result {*.subckt broken has no .ends}

test netlist-1.4 {the master of an instance line is the word before the parameters} -body {
    ::gopad::netlist::instance_master "XM1 A B A A sky130_fd_pr__nfet_01v8 m=1 w=1 l=0.15"
} -result sky130_fd_pr__nfet_01v8

puts "netlist: device replacement"

test netlist-2.1 {only the unbinned size is replaced, with a comment above it} -body {
    lassign [::gopad::netlist::write_from [file join $cases small.spice] top $out] file count
    set text [slurp $file]
    list $count \
        [regexp {\* gopad: sky130_fd_pr__esd_nfet_g5v0d10v5 W=5.4 L=0.6 replaced[^\n]*\nXM1 A B A A sky130_fd_pr__nfet_g5v0d10v5 } $text] \
        [regexp {XM2 A B A A sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=40.31} $text] \
        [regexp {unused} $text]
} -result {1 1 1 0}

test netlist-2.2 {continuation lines are joined before the size is read} -body {
    lassign [::gopad::netlist::replace_devices [::gopad::netlist::logical_lines \
        "XM1 A B A A sky130_fd_pr__esd_nfet_g5v0d10v5 m=1\n+ w=5.4 l=0.6"]] lines count
    set count
} -result 1

test netlist-2.3 {the report lists every replacement} -body {
    regexp {\| sky130_fd_pr__esd_nfet_g5v0d10v5 \| 5.4 \| 0.6 \| sky130_fd_pr__nfet_g5v0d10v5 \|} [::gopad::netlist::report]
} -result 1

file delete -force $out
cleanupTests
