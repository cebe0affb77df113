# Supply files
namespace eval ::gopad::supplies {
    variable libdir [file normalize [file dirname [info script]]]

    # Edges of each arc of a voltage line, and the pin edge that each reads
    variable arcs {
        out_pad  {class data   pin OUT  edges {rise rise fall fall}}
        oe_pad   {class enable pin OE_N edges {enable_rise fall enable_fall fall disable_rise rise disable_fall rise}}
        pad_in   {class output port IN   pin PAD edges {rise rise fall fall}}
        pad_in_h {class output port IN_H pin PAD edges {rise rise fall fall}}
    }
    variable pins {OUT OE_N PAD}
    variable pin_edges {rise fall *}

    # Cells of the pad descriptions: cell -> its arcs, filled on first use
    variable cells {}
}

# Arcs of every cell that a pad description names
#
# Each description is read in an interpreter of its own, so that reading
# one leaves the caller's namespaces as they were.
proc ::gopad::supplies::cells {} {
    variable cells
    variable libdir
    variable arcs
    if {[dict size $cells]} {
        return $cells
    }
    set files [lsort [glob -nocomplain -directory [file join [file dirname $libdir] pads] *.tcl]]
    if {![llength $files]} {
        error "no pad description in [file join [file dirname $libdir] pads]"
    }
    foreach file $files {
        set short [file rootname [file tail $file]]
        set reader [interp create]
        set status [catch {
            $reader eval [list namespace eval ::gopad::pads {}] \; [list source $file] \; [list set ::gopad::pads::$short]
        } pad]
        interp delete $reader
        if {$status} {
            error "pad description $file cannot be read: $pad"
        }

        # An arc belongs to a cell when the cell has its pin
        set found {}
        dict for {arc spec} $arcs {
            dict for {pin info} [dict get $pad pins] {
                if {[dict get $info class] ne [dict get $spec class]} continue
                if {[dict exists $spec port] && $pin ne [dict get $spec port]} continue
                lappend found $arc
                break
            }
        }
        dict set cells [dict get $pad cell] $found
    }
    return $cells
}

# Edges of an arc, as a voltage line names them
proc ::gopad::supplies::edges {arc} {
    variable arcs
    return [dict keys [dict get $arcs $arc edges]]
}

# Voltage-line arc and edge of a map arc and edge
#   A map names an OE_N arc by its kind and PAD's edge, a supply file by oe_pad and a kind's edge.
proc ::gopad::supplies::arc_of {arc edge} {
    if {$edge ni {rise fall}} {
        error "edge '$edge' of $arc is neither rise nor fall"
    }
    switch -- $arc {
        out_pad - pad_in - pad_in_h { return [list $arc $edge] }
        oe_pad_enable { return [list oe_pad enable_$edge] }
        oe_pad_disable { return [list oe_pad disable_$edge] }
    }
    error "arc '$arc' is none of out_pad, oe_pad_enable, oe_pad_disable, pad_in, pad_in_h"
}

# Pin and pin edge that an arc's edge reads
proc ::gopad::supplies::reads {arc edge} {
    variable arcs
    return [list [dict get $arcs $arc pin] [dict get $arcs $arc edges $edge]]
}

# Parse the text of a supply file
#
# Returns a dict: where, instances (name -> cell and line), voltages
# ({instance arc edge} -> vddio_v, vccd_v, static and line, arc and edge
# possibly *) and pins ({instance pin edge} -> transition_ns, load_pf and
# line, edge possibly *).
proc ::gopad::supplies::parse {text where} {
    variable arcs
    variable pins
    variable pin_edges
    set cells [cells]
    set instances [dict create]
    set voltages [dict create]
    set pinlines [dict create]
    set loads [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set at "$where line $lineno"

        # Fields and the comment
        set comment ""
        set hash [string first # $line]
        if {$hash >= 0} {
            set comment [string trim [string range $line $hash+1 end]]
            set line [string range $line 0 $hash-1]
        }
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        set kind [lindex $fields 0]

        switch -- $kind {
            v {
                if {[llength $fields] != 7} {
                    error "$at: a voltage line has [llength $fields] columns, 7 are expected (v INSTANCE CELL ARC EDGE VDDIO_V VCCD_V)"
                }
                lassign $fields - instance cell arc edge vddio vccd
                if {![dict exists $cells $cell]} {
                    error "$at: unknown cell '$cell' (the pad descriptions name [join [dict keys $cells] {, }])"
                }
                if {[dict exists $instances $instance] && [dict get $instances $instance cell] ne $cell} {
                    error "$at: instance $instance is cell $cell here and [dict get $instances $instance cell] on line [dict get $instances $instance line]"
                }
                if {$arc ne "*" && ![dict exists $arcs $arc]} {
                    error "$at: unknown arc '$arc' (arcs: [join [dict keys $arcs] {, }] or *)"
                }
                if {$arc ne "*" && $arc ni [dict get $cells $cell]} {
                    error "$at: cell $cell has no arc $arc"
                }
                if {$arc eq "*" && $edge ne "*"} {
                    error "$at: arc * takes edge *, not '$edge'"
                }
                if {$arc ne "*" && $edge ne "*" && $edge ni [edges $arc]} {
                    error "$at: unknown edge '$edge' of arc $arc (edges: [join [edges $arc] {, }] or *)"
                }
                set key [list $instance $arc $edge]
                if {[dict exists $voltages $key]} {
                    error "$at repeats the voltage line of line [dict get $voltages $key line] ($instance $arc $edge)"
                }
                set vddio [::gopad::read::number $vddio "$at: VDDIO_V" -positive]
                set vccd [::gopad::read::number $vccd "$at: VCCD_V" -positive]
                if {![dict exists $instances $instance]} {
                    dict set instances $instance [dict create cell $cell line $lineno]
                }
                dict set voltages $key [dict create vddio_v $vddio vccd_v $vccd \
                    static [expr {$comment eq "static"}] line $lineno]
            }
            p {
                if {[llength $fields] < 5 || [llength $fields] > 6} {
                    error "$at: a pin line has [llength $fields] columns, 5 are expected, 6 on PAD (p INSTANCE PIN EDGE TRANSITION_NS ?LOAD_PF?)"
                }
                lassign $fields - instance pin edge transition load
                if {$pin ni $pins} {
                    error "$at: unknown pin '$pin' (pins: [join $pins {, }])"
                }
                if {$edge ni $pin_edges} {
                    error "$at: unknown edge '$edge' of pin $pin (edges: rise, fall or *)"
                }
                if {$pin eq "PAD" && [llength $fields] != 6} {
                    error "$at: a PAD line needs its load in pF after the transition"
                }
                if {$pin ne "PAD" && [llength $fields] != 5} {
                    error "$at: $pin takes no load, only a PAD line has one"
                }
                set key [list $instance $pin $edge]
                if {[dict exists $pinlines $key]} {
                    error "$at repeats the pin line of line [dict get $pinlines $key line] ($instance $pin $edge)"
                }

                # The map's own edge stands for a driven input pin only
                if {$transition eq "-"} {
                    if {$pin eq "PAD"} {
                        error "$at: PAD needs a transition in ns, '-' stands only for the map's own edge on OUT and OE_N"
                    }
                } else {
                    set transition [::gopad::read::number $transition "$at: TRANSITION_NS" -positive]
                }
                if {$pin eq "PAD"} {
                    set load [::gopad::read::number $load "$at: LOAD_PF" -nonnegative]
                    if {[dict exists $loads $instance]} {
                        lassign [dict get $loads $instance] first firstline
                        if {$load != $first} {
                            error "$at: PAD load $load pF of $instance differs from $first pF on line $firstline"
                        }
                    } else {
                        dict set loads $instance [list $load $lineno]
                    }
                }
                dict set pinlines $key [dict create transition_ns $transition load_pf $load line $lineno]
            }
            default {
                error "$at: unknown line kind '$kind', a line starts with v (voltage) or p (pin)"
            }
        }
    }

    # Every instance needs a cell, a voltage for each arc and edge, and the pin edges they read
    foreach key [dict keys $pinlines] {
        set instance [lindex $key 0]
        if {![dict exists $instances $instance]} {
            error "$where line [dict get $pinlines $key line]: instance $instance has no voltage line, so neither its cell nor any of its arcs"
        }
    }
    if {![dict size $instances]} {
        error "$where holds no instance"
    }
    set supplies [dict create where $where instances $instances voltages $voltages pins $pinlines]
    dict for {instance info} $instances {
        set cell [dict get $info cell]
        foreach arc [dict get $cells $cell] {
            foreach edge [edges $arc] {
                if {[find_voltage $supplies $instance $arc $edge] eq ""} {
                    error "$where: no voltage line covers $instance ($cell of line [dict get $info line]) arc $arc edge $edge"
                }
                lassign [reads $arc $edge] pin pinedge
                if {[find_pin $supplies $instance $pin $pinedge] eq ""} {
                    error "$where: $instance has no $pin line for edge $pinedge, which its $arc $edge reads"
                }
            }
        }
    }
    return $supplies
}

# Read a supply file
proc ::gopad::supplies::read {file} {
    return [parse [::gopad::read::text $file "supply file"] $file]
}

# Voltage line of an arc and edge, the most specific first; empty when none covers it
proc ::gopad::supplies::find_voltage {supplies instance arc edge} {
    foreach key [list [list $instance $arc $edge] [list $instance $arc *] [list $instance * *]] {
        if {[dict exists $supplies voltages $key]} {
            return [dict get $supplies voltages $key]
        }
    }
    return ""
}

# Pin line of a pin edge, the named edge ahead of *; empty when none covers it
proc ::gopad::supplies::find_pin {supplies instance pin edge} {
    foreach key [list [list $instance $pin $edge] [list $instance $pin *]] {
        if {[dict exists $supplies pins $key]} {
            return [dict get $supplies pins $key]
        }
    }
    return ""
}

# Demand an instance of the file and an arc and edge of its cell
proc ::gopad::supplies::instance_cell {supplies instance} {
    if {![dict exists $supplies instances $instance]} {
        error "[dict get $supplies where] has no instance $instance"
    }
    return [dict get $supplies instances $instance cell]
}

# Rails of one arc and edge: vddio_v, vccd_v and static
proc ::gopad::supplies::voltage {supplies instance arc edge} {
    variable arcs
    set cell [instance_cell $supplies $instance]
    if {![dict exists $arcs $arc] || $arc ni [dict get [cells] $cell]} {
        error "cell $cell of $instance has no arc '$arc'"
    }
    if {$edge ni [edges $arc]} {
        error "arc $arc has no edge '$edge' (edges: [join [edges $arc] {, }])"
    }
    set line [find_voltage $supplies $instance $arc $edge]
    return [dict create vddio_v [dict get $line vddio_v] vccd_v [dict get $line vccd_v] static [dict get $line static]]
}

# Transition and load of one pin edge: transition_ns (a number or -) and load_pf (empty off PAD)
proc ::gopad::supplies::pin {supplies instance pin edge} {
    variable pins
    instance_cell $supplies $instance
    if {$pin ni $pins} {
        error "unknown pin '$pin' (pins: [join $pins {, }])"
    }
    if {$edge ni {rise fall}} {
        error "a pin edge is rise or fall, not '$edge'"
    }
    set line [find_pin $supplies $instance $pin $edge]
    if {$line eq ""} {
        error "[dict get $supplies where] has no $pin line of $instance for edge $edge"
    }
    return [dict create transition_ns [dict get $line transition_ns] load_pf [dict get $line load_pf]]
}

# Write a supply file
#
# voltages is a list of dicts (instance cell arc edge vddio_v vccd_v static),
# pins a list of dicts (instance pin edge transition_ns load_pf, load_pf
# empty off PAD), header a text whose lines become comments. The text is
# parsed before it is written, so a bad set leaves no file behind.
proc ::gopad::supplies::write {file voltages pins {header ""}} {
    set lines {}
    if {$header ne ""} {
        foreach line [split [string trimright $header \n] \n] {
            lappend lines [string trimright "# $line"]
        }
    }
    foreach v $voltages {
        set line [join [list v {*}[lmap key {instance cell arc edge vddio_v vccd_v} {dict get $v $key}]] " "]
        if {[dict get $v static]} {
            append line " # static"
        }
        lappend lines $line
    }
    foreach p $pins {
        set fields [list p {*}[lmap key {instance pin edge transition_ns} {dict get $p $key}]]
        if {[dict get $p load_pf] ne ""} {
            lappend fields [dict get $p load_pf]
        }
        lappend lines [join $fields " "]
    }
    set text "[join $lines \n]\n"
    parse $text $file

    file mkdir [file dirname [file normalize $file]]
    set f [open $file.tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $file.tmp $file
    return $file
}
