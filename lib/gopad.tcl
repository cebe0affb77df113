# GOPAD package
package require Tcl 8.6
package provide gopad 0.1

namespace eval ::gopad {
    variable libdir [file normalize [file dirname [info script]]]
    variable root [file dirname $libdir]
}

foreach module {read units table kit compare measure netlist stage pool bench liberty map supplies ring build} {
    source [file join $::gopad::libdir $module.tcl]
}
