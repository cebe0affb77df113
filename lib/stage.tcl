# First-stage finder and held netlist
namespace eval ::gopad::stage {}

# Whole text of a netlist, bytes as they are
proc ::gopad::stage::slurp {file} {
    if {![file exists $file]} {
        error "netlist $file is missing"
    }
    set f [open $file r]
    fconfigure $f -translation binary
    set text [::read $f]
    close $f
    return $text
}

# Cards of a netlist text: first and last physical line, words
#   Comment and blank lines are dropped before continuation lines are joined,
#   as ngspice does, so a comment between a card and its + line does not break it.
proc ::gopad::stage::cards {text file} {
    set cards {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        if {[string index [lindex $words 0] 0] eq "+"} {
            if {![llength $cards]} {
                error "$file:$lineno: continuation line with no card before it"
            }
            set rest [regexp -all -inline {\S+} [string range [string trimleft $line] 1 end]]
            lassign [lindex $cards end] first last previous
            lset cards end [list $first $lineno [concat $previous $rest]]
            continue
        }
        lappend cards [list $lineno $lineno $words]
    }
    return $cards
}

# One element of the subcircuit body as a dict: name, kind, nodes, model, line
proc ::gopad::stage::element {words file lineno} {
    set name [lindex $words 0]
    set where "$file:$lineno"
    # Drop an inline comment
    set end [lsearch -exact $words \$]
    if {$end >= 0} {
        set words [lrange $words 0 $end-1]
    }
    switch -- [string tolower [string index $name 0]] {
        r - c {
            if {[llength $words] < 4 || [string first = [lindex $words 1]] >= 0 || [string first = [lindex $words 2]] >= 0} {
                error "$where: element line cannot be read: [join $words]"
            }
            set kind [expr {[string match -nocase r* $name] ? "resistor" : "capacitor"}]
            return [dict create name $name kind $kind nodes [lrange $words 1 2] model {} line $lineno]
        }
        x - m {
            # Nodes and model come before the first parameter
            set positional {}
            set parameters 0
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    if {![regexp {^[^=]+=[^=]+$} $word]} {
                        error "$where: parameter '$word' cannot be read in $name"
                    }
                    set parameters 1
                } elseif {$parameters} {
                    error "$where: word '$word' follows the parameters of $name"
                } else {
                    lappend positional $word
                }
            }
            if {[llength $positional] < 2} {
                error "$where: device line $name has no nodes and model"
            }
            set model [lindex $positional end]
            set nodes [lrange $positional 0 end-1]
            set mos [expr {[string match -nocase m* $name] || [string match -nocase *fet* $model]}]
            if {$mos && [llength $nodes] != 4} {
                error "$where: MOS device $name ($model) has [llength $nodes] nodes, not four"
            }
            set kind [expr {$mos ? "mos" : "instance"}]
            return [dict create name $name kind $kind nodes $nodes model $model line $lineno]
        }
        default {
            error "$where: element $name is of no kind the stage reader knows"
        }
    }
}

# Parse the text of a netlist for one subcircuit
proc ::gopad::stage::parse {text file cell} {
    set header {}
    set ports {}
    set devices {}
    set inside 0
    foreach card [cards $text $file] {
        lassign $card first last words
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            if {$inside} {
                error "$file:$first: .subckt [lindex $words 1] opens inside $cell"
            }
            if {[lindex $words 1] ne $cell} continue
            if {[llength $header]} {
                error "$file:$first: a second .subckt $cell"
            }
            set header [list $first $last]
            set inside 1
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                    error "$file:$first: .subckt $cell has parameters, which the stage reader does not take"
                }
                lappend ports $word
            }
            continue
        }
        if {!$inside} continue
        if {$key eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $key 0] eq "."} {
            error "$file:$first: card [lindex $words 0] inside $cell is not read by the stage reader"
        }
        if {[llength $words] < 2} {
            error "$file:$first: empty element line [lindex $words 0]"
        }
        lappend devices [element $words $file $first]
    }
    if {![llength $header]} {
        error "$file: no .subckt $cell"
    }
    if {$inside} {
        error "$file:[lindex $header 0]: .subckt $cell has no .ends"
    }
    return [dict create file $file cell $cell ports $ports header $header devices $devices]
}

# Read one subcircuit of a netlist file
proc ::gopad::stage::read {file cell} {
    return [parse [slurp $file] $file $cell]
}

# First-stage nets, gate devices and diffusion devices of one pin
proc ::gopad::stage::first_stage {parsed pin rails} {
    set cell [dict get $parsed cell]
    set ports [dict get $parsed ports]
    if {$pin ni $ports} {
        error "$pin is not a port of $cell in [dict get $parsed file]"
    }
    foreach rail $rails {
        if {$rail ni $ports} {
            error "rail $rail is not a port of $cell in [dict get $parsed file]"
        }
    }
    set skip [dict create $pin 1]
    foreach rail $rails {
        dict set skip $rail 1
    }
    set nets {}
    set seen [dict create]
    set gated {}
    set diffusion {}
    foreach device [dict get $parsed devices] {
        if {[dict get $device kind] ne "mos"} continue
        lassign [dict get $device nodes] drain gate source
        set name [dict get $device name]
        if {$gate eq $pin} {
            lappend gated $name
            # Magic writes drain and source in either order, so take both
            foreach net [list $drain $source] {
                if {[dict exists $skip $net] || [dict exists $seen $net]} continue
                dict set seen $net 1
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
    set text [slurp $source]
    set parsed [parse $text $source $cell]
    set ports [dict get $parsed ports]

    # Check the nets
    set used [dict create]
    foreach device [dict get $parsed devices] {
        foreach node [dict get $device nodes] {
            dict set used $node 1
        }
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

    # Rename the cell on its first line and append the nets to its last
    lassign [dict get $parsed header] first last
    set lines [split $text \n]
    set line [lindex $lines $first-1]
    if {![regexp -nocase -indices {^\s*\.subckt\s+(\S+)} $line -> name]} {
        error "$source:$first: .subckt line of $cell cannot be read"
    }
    lassign $name from to
    lset lines $first-1 [string replace $line $from $to ${cell}__held]
    if {[llength $nets]} {
        set line [lindex $lines $last-1]
        set end [expr {[string index $line end] eq "\r" ? "\r" : ""}]
        if {$end ne ""} {
            set line [string range $line 0 end-1]
        }
        lset lines $last-1 "$line [join $nets]$end"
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
