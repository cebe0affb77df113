# First-stage finder and held netlist
namespace eval ::gopad::stage {}

# One cell of a flat netlist, read as the netlist step reads it, with its file and cell
proc ::gopad::stage::read {file cell} {
    set parsed [::gopad::netlist::read_flat $file $cell]
    dict set parsed file $file
    dict set parsed cell $cell
    return $parsed
}

# First-stage nets, gate devices and diffusion devices of one pin
proc ::gopad::stage::first_stage {parsed pin rails} {
    set cell [dict get $parsed cell]
    set file [dict get $parsed file]
    set ports [dict get $parsed ports]
    if {$pin ni $ports} {
        error "$pin is not a port of $cell in $file"
    }
    foreach rail $rails {
        if {$rail ni $ports} {
            error "rail $rail is not a port of $cell in $file"
        }
    }
    set skip [dict create $pin 1]
    foreach rail $rails {
        dict set skip $rail 1
    }
    set nets {}
    set gated {}
    set diffusion {}
    foreach device [dict get $parsed devices] {
        set name [dict get $device name]
        set master [dict get $device master]
        if {![regexp $::gopad::netlist::mosfet $master]} continue
        if {[llength [dict get $device nodes]] != 4} {
            error "$file: MOS device $name ($master) has [llength [dict get $device nodes]] nodes, not four"
        }
        lassign [dict get $device nodes] drain gate source
        if {$gate eq $pin} {
            lappend gated $name
            # Magic writes drain and source in either order, so take both
            foreach net [list $drain $source] {
                if {[dict exists $skip $net] || $net in $nets} continue
                lappend nets $net
            }
        }
        if {$drain eq $pin || $source eq $pin} {
            lappend diffusion $name
        }
    }
    return [dict create nets $nets devices $gated diffusion $diffusion]
}

# Copy of a netlist whose subcircuit takes NETS as extra ports, under the name CELL__held
proc ::gopad::stage::held_netlist {source cell nets target} {
    set parsed [read $source $cell]
    set ports [dict get $parsed ports]

    # Check the nets
    set used [dict create]
    foreach device [dict get $parsed devices] {
        foreach node [dict get $device nodes] {
            dict set used $node 1
        }
    }
    foreach capacitor [dict get $parsed capacitors] {
        dict set used [lindex $capacitor 1] 1
        dict set used [lindex $capacitor 2] 1
    }
    set added [dict create]
    foreach net $nets {
        if {[dict exists $added $net]} {
            error "net $net is given twice"
        }
        if {$net in $ports} {
            error "net $net is already a port of $cell"
        }
        if {![dict exists $used $net]} {
            error "net $net is on no element line of $cell in $source"
        }
        dict set added $net 1
    }

    # Rename the cell on its .subckt line and append the nets to that card's last line
    set f [open $source r]
    fconfigure $f -translation binary
    set lines [split [::read $f] \n]
    close $f
    set first 0
    foreach line $lines {
        lassign [regexp -all -inline {\S+} $line] key name
        if {[string tolower $key] eq ".subckt" && $name eq $cell} break
        incr first
    }
    set last $first
    while {[string index [lindex $lines $last+1] 0] eq "+"} {
        incr last
    }
    set line [lindex $lines $first]
    regexp -nocase -indices {^\s*\.subckt\s+(\S+)} $line -> name
    lset lines $first [string replace $line {*}$name ${cell}__held]
    if {[llength $nets]} {
        set line [lindex $lines $last]
        set end [expr {[string index $line end] eq "\r" ? "\r" : ""}]
        if {$end ne ""} {
            set line [string range $line 0 end-1]
        }
        lset lines $last "$line [join $nets]$end"
    }

    # Write through a temporary file
    file mkdir [file dirname $target]
    set f [open $target.tmp w]
    fconfigure $f -translation binary
    puts -nonewline $f [join $lines \n]
    close $f
    file rename -force $target.tmp $target
    return $target
}
