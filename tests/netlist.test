# Netlist step tests
package require tcltest
namespace import ::tcltest::*
testConstraint ngspice [expr {![catch {exec sh -c "command -v ngspice"}]}]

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
        [regexp {\* gopad: sky130_fd_pr__esd_nfet_g5v0d10v5 W=5.4 replaced[^\n]*\nXM1 A B A A sky130_fd_pr__nfet_g5v0d10v5 } $text] \
        [regexp {XM2 A B A A sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=40.31} $text] \
        [regexp {unused} $text]
} -result {1 1 1 0}

test netlist-2.2 {continuation lines are joined before the size is read} -body {
    lassign [::gopad::netlist::replace_devices [::gopad::netlist::logical_lines \
        "XM1 A B A A sky130_fd_pr__esd_nfet_g5v0d10v5 m=1\n+ w=5.4 l=0.6"]] lines count
    set count
} -result 1

test netlist-2.3 {the report lists every replacement} -body {
    regexp {\| sky130_fd_pr__esd_nfet_g5v0d10v5 \| below 17.495 \| sky130_fd_pr__nfet_g5v0d10v5 \|} [::gopad::netlist::report]
} -result 1

test netlist-2.6 {the plain schematic can be written under its own name} -body {
    lassign [::gopad::netlist::write_from [file join $cases small.spice] top $out top.schematic.sp] file count
    list [file tail $file] $count
} -result {top.schematic.sp 1}

test netlist-2.4 {the width range ends below the first bin and covers the extracted clamps} -body {
    lmap w {5.4 5.57 17.494 17.495 40.39} {
        llength [::gopad::netlist::replacement sky130_fd_pr__esd_nfet_g5v0d10v5 $w]
    }
} -result {2 2 2 0 0}

test netlist-2.5 {another model of the same width is left alone} -body {
    ::gopad::netlist::replacement sky130_fd_pr__esd_pfet_g5v0d10v5 5.57
} -result {}

puts "netlist: reading an extracted netlist"

set flat [::gopad::netlist::read_flat [file join $cases extracted.spice] cell]

test netlist-3.1 {ports, devices and capacitors, with inline comments dropped} -body {
    list [dict get $flat ports] [llength [dict get $flat devices]] [llength [dict get $flat capacitors]] \
        [lindex [dict get $flat capacitors] 4]
} -result {{B A VDDIO VSSD} 7 7 {C4 w_n5_7# VDDIO 2e-15}}

test netlist-3.2 {SPICE numbers with suffixes, and a garbled one} -body {
    list [::gopad::netlist::value 0.25f] [::gopad::netlist::value 10m] [::gopad::netlist::value 1.5meg] \
        [::gopad::netlist::value 0] [catch {::gopad::netlist::value 1.2.3f}]
} -result {2.5e-16 0.01 1500000.0 0.0 1}

test netlist-3.3 {another subcircuit, or a missing file, is an error} -body {
    list [catch {::gopad::netlist::read_flat [file join $cases extracted.spice] nokit_cell} m1] $m1 \
        [catch {::gopad::netlist::read_flat [file join $cases nokit.spice] cell} m2] $m2
} -match glob -result {1 {*subcircuit cell where only nokit_cell was expected} 1 {extracted netlist * is missing}}

puts "netlist: islands"

# Capacitance between two nodes, summed over every capacitor that joins them
proc between {netlist a b} {
    set total 0.0
    foreach cap [dict get $netlist capacitors] {
        lassign $cap name x y farads
        if {($x eq $a && $y eq $b) || ($x eq $b && $y eq $a)} {
            set total [expr {$total + $farads}]
        }
    }
    return [format %.4g [expr {$total * 1e15}]]
}

test netlist-4.1 {zero capacitors go, the island and the well are counted by kind} -body {
    lassign [::gopad::netlist::remove_islands $flat] reduced counts
    dict remove $counts mesh_capacitor
} -result {zero_capacitor 1 floating_metal 1 tapless_well 1}

test netlist-4.2 {star-to-mesh keeps the charge each island shares} -body {
    lassign [::gopad::netlist::remove_islands $flat] reduced counts
    # m1 first: A-B 0.5, A-w 1/3, B-w 1; then w with VDDIO 2, A 1/3, B 1: VDDIO-A 0.2, VDDIO-B 0.6, A-B 0.1
    list [between $reduced A B] [between $reduced A VDDIO] [between $reduced B VDDIO] \
        [between $reduced A VSSD] [between $reduced G n1]
} -result {0.6 0.2 0.6 1.5 0.25}

test netlist-4.3 {no capacitor touches a removed node} -body {
    lassign [::gopad::netlist::remove_islands $flat] reduced counts
    lmap cap [dict get $reduced capacitors] {
        if {![string match *#* [lindex $cap 1]] && ![string match *#* [lindex $cap 2]]} continue
        set cap
    }
} -result {}

test netlist-4.4 {a node of no known kind that reaches only capacitors stops the step} -body {
    ::gopad::netlist::remove_islands [::gopad::netlist::read_flat [file join $cases unknown_island.spice] cell]
} -returnCodes error -result {node a_100_200# reaches only capacitors and is of no known kind (floating metal or a tapless well)}

puts "netlist: fingers and replacements"

# Devices of a netlist by name
proc devices {netlist} {
    set out [dict create]
    foreach device [dict get $netlist devices] {
        dict set out [dict get $device name] $device
    }
    return $out
}

test netlist-5.1 {parallel fingers become one instance with m, drain and source swapped or not} -body {
    set merged [devices [::gopad::netlist::merge_fingers $flat]]
    list [lsort [dict keys $merged]] [dict get $merged X0 nodes] [dict get $merged X0 params]
} -result {{R0 X0 X2 X3 X4 X5} {A G n1 VSSD} {w 1 l 0.5 ad 0.5 as 0.5 pd 3 ps 3 m 2}}

test netlist-5.2 {junction totals stay: m times the average is the sum at each node} -body {
    set x0 [dict get [devices [::gopad::netlist::merge_fingers $flat]] X0 params]
    # A: 0.2 + 0.8 = 1.0 um2; n1: 0.4 + 0.6 = 1.0 um2
    list [expr {[dict get $x0 m] * [dict get $x0 ad]}] [expr {[dict get $x0 m] * [dict get $x0 as]}]
} -result {1.0 1.0}

test netlist-5.3 {another width or model stays its own instance, with no m} -body {
    set merged [devices [::gopad::netlist::merge_fingers $flat]]
    list [dict exists $merged X2 params m] [dict exists $merged X3 params m] [dict get $merged X3 master]
} -result {0 0 sky130_fd_pr__nfet_01v8}

test netlist-5.4 {the transistor count falls, the finger count stays} -body {
    list [::gopad::netlist::counts $flat] [::gopad::netlist::counts [::gopad::netlist::merge_fingers $flat]]
} -result {{transistors 6 fingers 6 devices 7 capacitors 7} {transistors 5 fingers 6 devices 6 capacitors 7}}

test netlist-5.5 {the extracted clamp is replaced with a comment, the binned one is not} -body {
    set replaced [::gopad::netlist::replace_flat $flat]
    set byname [devices $replaced]
    list [dict get $byname X4 master] [dict get $byname X5 master] [dict keys [dict get $replaced comments]]
} -result {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__esd_nfet_g5v0d10v5 X4}

test netlist-5.6 {ports take the kit's order; a port the kit lacks is an error} -body {
    list [dict get [::gopad::netlist::kit_port_order $flat {A B VSSD VDDIO}] ports] \
        [catch {::gopad::netlist::kit_port_order $flat {A B VSSD VCCD}} message] $message
} -result {{A B VSSD VDDIO} 1 {the extracted ports differ from the kit's: missing {VCCD}, extra {VDDIO}}}

puts "netlist: the match"

test netlist-6.1 {the copy for netgen writes subcircuit metal resistors as resistor lines, and nothing else} -body {
    file mkdir $out
    set count [::gopad::netlist::match_copy [file join $cases kit_metal.spice] [file join $out kit.spice]]
    set text [slurp [file join $out kit.spice]]
    list $count [regexp -line {^RI26 P N sky130_fd_pr__res_generic_m1 W=0.4 L=0.01$} $text] \
        [regexp -line {^R2 N Q sky130_fd_pr__res_generic_m4 } $text] \
        [regexp -line {^RI186 Q P } $text] [regexp -line {^XR5 P Q sky130_fd_pr__res_generic_po } $text] \
        [regexp -line {^XM1 } $text]
} -result {2 1 1 1 1 1}

test netlist-6.2 {a unique match passes} -body {
    set file [file join $cases netgen_match.out]
    ::gopad::netlist::match_verdict $file $file
} -result {Circuits match uniquely.}

test netlist-6.3 {a mismatch, property errors or a missing report fail} -body {
    lmap name {netgen_mismatch.out netgen_property.out nokit.out} {
        set file [file join $cases $name]
        list [catch {::gopad::netlist::match_verdict $file $file} message] [lindex [split $message :] 0]
    }
} -match glob -result {{1 {netgen found differences that no known difference explains (see *}} {1 {netgen found property errors that no known difference explains (see *}} {1 {netgen wrote no *}}}

puts "netlist: singular nodes"

test netlist-7.1 {nodes named by singular-matrix warnings, once each} -body {
    list [::gopad::netlist::singular_nodes [file join $cases singular_one.txt]] \
        [::gopad::netlist::singular_nodes [file join $cases singular_two.txt]] \
        [::gopad::netlist::singular_nodes [file join $cases netgen_match.out]]
} -result {f {xdut.m1_1_2# xdut.w_3_4#} {}}

test netlist-7.2 {a singular matrix with no node, or a missing log, is an error} -body {
    list [catch {::gopad::netlist::singular_nodes [file join $cases singular_bare.txt]}] \
        [catch {::gopad::netlist::singular_nodes [file join $cases nokit.txt]}]
} -result {1 1}

test netlist-7.3 {ngspice finds an island singular until the islands are removed} -constraints ngspice -body {
    set results {}
    foreach reduce {0 1} {
        set work [file join $out op$reduce]
        file mkdir $work
        set netlist [::gopad::netlist::read_flat [file join $cases islands.spice] cell]
        if {$reduce} {
            set netlist [lindex [::gopad::netlist::remove_islands $netlist] 0]
        }
        ::gopad::netlist::write_flat $netlist cell [file join $work cell.sp] {{islands case}}
        set f [open [file join $work op.sp] w]
        puts $f "* islands\n.include cell.sp\nxdut in out 0 cell\nvin in 0 1\n.op\n.end"
        close $f
        ::gopad::netlist::run_tool $work op.log ngspice -b op.sp
        lappend results [::gopad::netlist::singular_nodes [file join $work op.log]]
    }
    set results
} -result {xdut.m2_40_80# {}}

file delete -force $out
cleanupTests
