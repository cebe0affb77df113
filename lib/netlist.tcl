# Netlist step
namespace eval ::gopad::netlist {
    # Devices the continuous models cannot bin: device, W, L, replacement, reason
    variable replacements {
        {sky130_fd_pr__esd_nfet_g5v0d10v5 5.4 0.6 sky130_fd_pr__nfet_g5v0d10v5
         "the continuous models bin this device only from W = 17.495 um"}
    }
    # Cells and the kit file that holds each
    variable sources {
        sky130_fd_io__top_gpiov2 io_spice
        sky130_fd_sc_hd__buf_4   hd_spice
        sky130_fd_sc_hd__inv_1   hd_spice
    }
}

# Join continuation lines
proc ::gopad::netlist::logical_lines {text} {
    set out {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# Read every subcircuit of a SPICE file
proc ::gopad::netlist::read_subckts {file} {
    set f [open $file r]
    set text [read $f]
    close $f
    set subckts [dict create]
    set name {}
    set lineno 0
    foreach line [logical_lines $text] {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            if {$name ne ""} {
                error "$file: .subckt [lindex $words 1] opens inside $name"
            }
            set name [lindex $words 1]
            set body [list $line]
        } elseif {$key eq ".ends"} {
            if {$name eq ""} {
                error "$file: .ends with no open .subckt near logical line $lineno"
            }
            lappend body $line
            dict set subckts $name $body
            set name {}
        } elseif {$name ne ""} {
            lappend body $line
        }
    }
    if {$name ne ""} {
        error "$file: .subckt $name has no .ends"
    }
    return $subckts
}

# Subcircuits an instance line calls
proc ::gopad::netlist::instance_master {line} {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]]} {
        return {}
    }
    # The master is the last word before the first parameter
    set master {}
    foreach w [lrange $words 1 end] {
        if {[string first = $w] >= 0} break
        set master $w
    }
    return $master
}

# Subcircuits needed by a cell, leaves first
proc ::gopad::netlist::closure {subckts top} {
    if {![dict exists $subckts $top]} {
        error "cell $top is not in the kit netlist"
    }
    set order {}
    set seen [dict create]
    visit $subckts $top seen order
    return $order
}

# Depth-first walk that appends each subcircuit after those it calls
proc ::gopad::netlist::visit {subckts name seenVar orderVar} {
    upvar 1 $seenVar seen $orderVar order
    if {[dict exists $seen $name]} return
    dict set seen $name 1
    foreach line [lrange [dict get $subckts $name] 1 end-1] {
        set master [instance_master $line]
        if {$master ne "" && [dict exists $subckts $master]} {
            visit $subckts $master seen order
        }
    }
    lappend order $name
}

# Parameter value of an instance line
proc ::gopad::netlist::param {line name} {
    if {[regexp -nocase "\\s${name}=(\[^\\s\]+)" $line -> value]} {
        return $value
    }
    return {}
}

# Replace devices that have no model bin
proc ::gopad::netlist::replace_devices {lines} {
    variable replacements
    set out {}
    set count 0
    foreach line $lines {
        set master [instance_master $line]
        set done 0
        foreach rule $replacements {
            lassign $rule device w l replacement reason
            if {$master ne $device} continue
            set lw [param $line w]
            set ll [param $line l]
            if {$lw eq "" || $ll eq ""} continue
            if {abs($lw - $w) < 1e-6 && abs($ll - $l) < 1e-6} {
                lappend out "* gopad: $device W=$w L=$l replaced by $replacement, because $reason"
                lappend out [regsub -- "\\s$device\\s" $line " $replacement "]
                incr count
                set done 1
                break
            }
        }
        if {!$done} {
            lappend out $line
        }
    }
    return [list $out $count]
}

# Write one cell's netlist
proc ::gopad::netlist::write {cell outdir} {
    variable sources
    if {![dict exists $sources $cell]} {
        error "no kit source is known for cell '$cell'"
    }
    return [write_from [::gopad::kit::path [dict get $sources $cell]] $cell $outdir]
}

# Write one cell's netlist from a given SPICE file
proc ::gopad::netlist::write_from {file cell outdir} {
    set subckts [read_subckts $file]
    set body {}
    set replaced 0
    foreach name [closure $subckts $cell] {
        lassign [replace_devices [dict get $subckts $name]] lines count
        incr replaced $count
        lappend body {*}$lines ""
    }
    file mkdir $outdir
    set out [file join $outdir $cell.sp]
    set f [open $out w]
    puts $f "* $cell, written by gopad netlist from $file"
    puts $f "* $replaced device(s) replaced, listed in comment lines above each"
    puts $f [join $body \n]
    close $f
    return [list $out $replaced]
}

# Replacement table as report lines
proc ::gopad::netlist::report {} {
    variable replacements
    set lines [list "| device | W (um) | L (um) | replaced by | reason |" "|---|---|---|---|---|"]
    foreach rule $replacements {
        lassign $rule device w l replacement reason
        lappend lines "| $device | $w | $l | $replacement | $reason |"
    }
    return [join $lines \n]
}
