# Netlist step
namespace eval ::gopad::netlist {
    # Devices the continuous models cannot bin: device, widths below this bound (um), replacement, reason
    variable replacements {
        {sky130_fd_pr__esd_nfet_g5v0d10v5 17.495 sky130_fd_pr__nfet_g5v0d10v5
         "the continuous models bin this device only from W = 17.495 um"}
    }
    # Cells and the kit file that holds each
    variable sources {
        sky130_fd_io__top_gpiov2 io_spice
        sky130_fd_sc_hd__buf_4   hd_spice
        sky130_fd_sc_hd__inv_1   hd_spice
    }
    # Known differences between the kit's layout and its schematic: kind, where, pattern, reason
    #   match: applied to a copy of the kit netlist before netgen compares it
    #   zero: capacitors dropped from the extracted netlist
    #   island: nodes that reach only capacitors, removed by the star-to-mesh transform
    variable differences {
        {metal_resistor_form match {^X(R\S*\s+\S+\s+\S+\s+sky130_fd_pr__res_generic_(?:l1|m[1-5])\M)}
         "the kit netlist writes some metal resistors as subcircuit calls with pins 1 and 2, while the kit's netgen setup knows metal resistors by the pins end_a and end_b, so the copy that netgen reads writes them as resistor lines"}
        {zero_capacitor zero {}
         "Magic writes coupling capacitors of exactly 0 F; a node held only by them is as floating as an island, so they go first"}
        {floating_metal island {^(?:li|m[1-5])_n?[0-9]+_n?[0-9]+#$}
         "metal pieces with no connection to any device or port; they only divide charge between their neighbours"}
        {tapless_well island {^w_n?[0-9]+_n?[0-9]+#$}
         "an n-well with no tap; it only divides charge between its neighbours"}
    }
    # Bodies of the models that take junction areas and perimeters
    variable mosfet {^sky130_fd_pr__(?:special_|esd_)?[np]fet_}
}

# Join continuation lines
#   A continuation joins the last line that is no comment, as in ngspice, so a comment between
#   a card and its + line leaves the card whole.
proc ::gopad::netlist::logical_lines {text} {
    set out {}
    set card -1
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {$card < 0} {
                error "continuation line '$line' has no card before it"
            }
            lset out $card "[lindex $out $card] [string range $line 1 end]"
            continue
        }
        lappend out $line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] && [string index [lindex $words 0] 0] ne "*"} {
            set card [expr {[llength $out] - 1}]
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

# Replacement of a device by its master and W, or {}
proc ::gopad::netlist::replacement {master w} {
    variable replacements
    foreach rule $replacements {
        lassign $rule device below replaced reason
        if {$master eq $device && $w ne "" && $w < $below} {
            return [list $replaced "* gopad: $device W=$w replaced by $replaced, because $reason"]
        }
    }
    return {}
}

# Replace devices that have no model bin
proc ::gopad::netlist::replace_devices {lines} {
    set out {}
    set count 0
    foreach line $lines {
        set master [instance_master $line]
        set rule [replacement $master [param $line w]]
        if {[llength $rule]} {
            lassign $rule replaced comment
            lappend out $comment
            lappend out [regsub -- "\\s$master\\s" $line " $replaced "]
            incr count
        } else {
            lappend out $line
        }
    }
    return [list $out $count]
}

# Write one cell's netlist
proc ::gopad::netlist::write {cell outdir {filename {}}} {
    variable sources
    if {![dict exists $sources $cell]} {
        error "no kit source is known for cell '$cell'"
    }
    return [write_from [::gopad::kit::path [dict get $sources $cell]] $cell $outdir $filename]
}

# Write one cell's netlist from a given SPICE file
proc ::gopad::netlist::write_from {file cell outdir {filename {}}} {
    set subckts [read_subckts $file]
    set body {}
    set replaced 0
    foreach name [closure $subckts $cell] {
        lassign [replace_devices [dict get $subckts $name]] lines count
        incr replaced $count
        lappend body {*}$lines ""
    }
    file mkdir $outdir
    set out [file join $outdir [expr {$filename eq "" ? "$cell.sp" : $filename}]]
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
    set lines [list "| device | W (um) | replaced by | reason |" "|---|---|---|---|"]
    foreach rule $replacements {
        lassign $rule device below replacement reason
        lappend lines "| $device | below $below | $replacement | $reason |"
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------
# Extracted netlist

# A SPICE number with an engineering suffix
proc ::gopad::netlist::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> number suffix]} {
        error "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Whole text of a file that must exist; missing names it as what it is
proc ::gopad::netlist::slurp {file missing} {
    if {![file exists $file]} {
        error $missing
    }
    set f [open $file r]
    set text [read $f]
    close $f
    return $text
}

# Read a flat extracted netlist: ports, devices and capacitors
#   Each device is a dict: name, nodes, master, params (name value pairs in order).
#   Each capacitor is a list: name, node a, node b, farads.
proc ::gopad::netlist::read_flat {file cell} {
    set text [slurp $file "extracted netlist $file is missing"]
    set ports {}
    set devices {}
    set capacitors {}
    set inside 0
    set opened 0
    set lineno 0
    if {[catch {logical_lines $text} lines]} {
        error "$file: $lines"
    }
    foreach line $lines {
        incr lineno
        # Drop inline comments
        set line [lindex [split $line \$] 0]
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            if {[lindex $words 1] ne $cell} {
                error "$file: subcircuit [lindex $words 1] where only $cell was expected"
            }
            if {$opened} {
                error "$file: logical line $lineno opens $cell a second time"
            }
            set ports [lrange $words 2 end]
            foreach port $ports {
                if {[string first = $port] >= 0 || [string tolower $port] eq "params:"} {
                    error "$file: .subckt $cell has parameters, which the netlist step does not take"
                }
            }
            set inside 1
            set opened 1
            continue
        }
        if {$key eq ".ends"} {
            set inside 0
            continue
        }
        if {$key eq ".end"} continue
        if {!$inside} {
            error "$file: logical line $lineno lies outside the subcircuit: $line"
        }
        switch -- [string index $key 0] {
            c {
                if {[llength $words] != 4} {
                    error "$file: capacitor line cannot be read: $line"
                }
                lappend capacitors [list [lindex $words 0] [lindex $words 1] [lindex $words 2] [value [lindex $words 3]]]
            }
            x - r {
                set params {}
                set nodes {}
                set master {}
                foreach w [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $w -> name v]} {
                        if {$v eq ""} {
                            error "$file: parameter '$w' has no value: $line"
                        }
                        lappend params [string tolower $name] $v
                    } elseif {[llength $params]} {
                        error "$file: '$w' follows the parameters: $line"
                    } else {
                        if {$master ne ""} {
                            lappend nodes $master
                        }
                        set master $w
                    }
                }
                # A resistor has two nodes, an instance at least one
                set least [expr {[string index $key 0] eq "r" ? 2 : 1}]
                if {$master eq "" || [llength $nodes] < $least} {
                    error "$file: device line cannot be read: $line"
                }
                lappend devices [dict create name [lindex $words 0] nodes $nodes master $master params $params]
            }
            default {
                error "$file: element [lindex $words 0] is of no kind the netlist step knows"
            }
        }
    }
    if {![llength $ports]} {
        error "$file: no .subckt $cell line"
    }
    if {$inside} {
        error "$file: .subckt $cell has no .ends"
    }
    return [dict create ports $ports devices $devices capacitors $capacitors]
}

# Kind of a known difference whose pattern a name matches, or {}
proc ::gopad::netlist::difference {where name} {
    variable differences
    foreach row $differences {
        lassign $row kind place pattern reason
        if {$place eq $where && [regexp -- $pattern $name]} {
            return $kind
        }
    }
    return {}
}

# Remove capacitors of 0 F and the nodes that reach only capacitors
#   Each island is removed by the star-to-mesh transform: a capacitor of Ci Cj / sum C
#   between each pair of its neighbours, which keeps every charge the island shares.
#   Returns the netlist and a dict of counts by kind.
proc ::gopad::netlist::remove_islands {netlist} {
    set counts [dict create zero_capacitor 0 floating_metal 0 tapless_well 0 mesh_capacitor 0]
    set held [dict create]
    foreach port [dict get $netlist ports] {
        dict set held $port 1
    }
    foreach device [dict get $netlist devices] {
        foreach node [dict get $device nodes] {
            dict set held $node 1
        }
    }
    # Drop zero capacitors, and sort the rest into kept ones and island neighbourhoods
    set kept {}
    set around [dict create]
    foreach cap [dict get $netlist capacitors] {
        lassign $cap name a b farads
        if {$farads == 0} {
            dict incr counts zero_capacitor
            continue
        }
        if {$a eq $b} continue
        if {[dict exists $held $a] && [dict exists $held $b]} {
            lappend kept $cap
            continue
        }
        foreach {x y} [list $a $b $b $a] {
            if {![dict exists $held $x]} {
                dict set around $x $y [expr {[dict exists $around $x $y] ? [dict get $around $x $y] + $farads : $farads}]
            }
        }
    }
    # Name each island's kind; an island of no known kind stops the step
    foreach node [lsort [dict keys $around]] {
        set kind [difference island [lindex [split $node /] end]]
        if {$kind eq ""} {
            error "node $node reaches only capacitors and is of no known kind (floating metal or a tapless well)"
        }
        dict incr counts $kind
    }
    # Eliminate islands one by one, in name order so that the result does not depend on reading order
    set mesh [dict create]
    foreach node [lsort [dict keys $around]] {
        set neighbours [dict get $around $node]
        dict unset around $node
        set total 0.0
        dict for {n c} $neighbours {
            set total [expr {$total + $c}]
        }
        set names [lsort [dict keys $neighbours]]
        foreach n $names {
            if {[dict exists $around $n]} {
                dict unset around $n $node
            }
        }
        for {set i 0} {$i < [llength $names]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $names]} {incr j} {
                set a [lindex $names $i]
                set b [lindex $names $j]
                set c [expr {[dict get $neighbours $a] * [dict get $neighbours $b] / $total}]
                if {[dict exists $around $a] || [dict exists $around $b]} {
                    foreach {x y} [list $a $b $b $a] {
                        if {[dict exists $around $x]} {
                            dict set around $x $y [expr {[dict exists $around $x $y] ? [dict get $around $x $y] + $c : $c}]
                        }
                    }
                } else {
                    set pair [list $a $b]
                    dict set mesh $pair [expr {[dict exists $mesh $pair] ? [dict get $mesh $pair] + $c : $c}]
                }
            }
        }
    }
    set k 0
    dict for {pair c} $mesh {
        lappend kept [list Cmesh[incr k] {*}$pair $c]
    }
    dict set counts mesh_capacitor $k
    dict set netlist capacitors $kept
    return [list $netlist $counts]
}

# Merge parallel fingers: same model, W and L between the same nodes
#   The merged instance takes m, with junction areas and perimeters averaged so that
#   the totals stay. Drain and source may be swapped between fingers.
proc ::gopad::netlist::merge_fingers {netlist} {
    variable mosfet
    set groups [dict create]
    set order {}
    set others {}
    foreach device [dict get $netlist devices] {
        set master [dict get $device master]
        set params [dict get $device params]
        if {![regexp $mosfet $master] || [llength [dict get $device nodes]] != 4} {
            lappend others $device
            continue
        }
        foreach name {w l ad as pd ps} {
            if {![dict exists $params $name]} {
                error "device [dict get $device name] ($master) has no $name"
            }
        }
        if {[dict exists $params m] || [dict exists $params mult] || [dict exists $params nf]} {
            error "device [dict get $device name] ($master) already has a multiplier or finger count"
        }
        lassign [dict get $device nodes] d g s b
        set ends [lsort [list $d $s]]
        set key [list $master {*}$ends $g $b [dict get $params w] [dict get $params l]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name [dict get $device name] count 0 \
                area [dict create [lindex $ends 0] 0.0 [lindex $ends 1] 0.0] \
                perimeter [dict create [lindex $ends 0] 0.0 [lindex $ends 1] 0.0]]
        }
        set group [dict get $groups $key]
        dict incr group count
        foreach {node a p} [list $d ad pd $s as ps] {
            dict set group area $node [expr {[dict get $group area $node] + [value [dict get $params $a]]}]
            dict set group perimeter $node [expr {[dict get $group perimeter $node] + [value [dict get $params $p]]}]
        }
        dict set groups $key $group
    }
    set devices $others
    foreach key $order {
        lassign $key master d s g b w l
        set group [dict get $groups $key]
        set n [dict get $group count]
        # A finger whose drain and source are one node holds its area twice at that node
        set share [expr {$d eq $s ? 2.0 * $n : double($n)}]
        set params [list w $w l $l \
            ad [format %.6g [expr {[dict get $group area $d] / $share}]] \
            as [format %.6g [expr {[dict get $group area $s] / $share}]] \
            pd [format %.6g [expr {[dict get $group perimeter $d] / $share}]] \
            ps [format %.6g [expr {[dict get $group perimeter $s] / $share}]]]
        if {$n > 1} {
            lappend params m $n
        }
        lappend devices [dict create name [dict get $group name] nodes [list $d $g $s $b] master $master params $params]
    }
    dict set netlist devices $devices
    return $netlist
}

# Replace unbinned devices of a flat netlist; returns the netlist, the count and comment lines by device name
proc ::gopad::netlist::replace_flat {netlist} {
    set devices {}
    set comments [dict create]
    foreach device [dict get $netlist devices] {
        set w [expr {[dict exists $device params w] ? [dict get $device params w] : ""}]
        set rule [replacement [dict get $device master] $w]
        if {[llength $rule]} {
            lassign $rule replaced comment
            dict set device master $replaced
            dict set comments [dict get $device name] $comment
        }
        lappend devices $device
    }
    dict set netlist devices $devices
    dict set netlist comments $comments
    return $netlist
}

# Put the ports in the kit's order; the two lists must hold the same names
proc ::gopad::netlist::kit_port_order {netlist kit_ports} {
    set ours [lsort [dict get $netlist ports]]
    if {$ours ne [lsort $kit_ports]} {
        set missing [lmap p $kit_ports {if {$p in $ours} continue; set p}]
        set extra [lmap p $ours {if {$p in $kit_ports} continue; set p}]
        error "the extracted ports differ from the kit's: missing {$missing}, extra {$extra}"
    }
    dict set netlist ports $kit_ports
    return $netlist
}

# Write a flat netlist
proc ::gopad::netlist::write_flat {netlist cell file header} {
    set f [open $file.tmp w]
    foreach line $header {
        puts $f "* $line"
    }
    set ports [dict get $netlist ports]
    puts $f ".subckt $cell [join $ports]"
    set comments [expr {[dict exists $netlist comments] ? [dict get $netlist comments] : {}}]
    foreach device [dict get $netlist devices] {
        set name [dict get $device name]
        if {[dict exists $comments $name]} {
            puts $f [dict get $comments $name]
        }
        set words [list $name {*}[dict get $device nodes] [dict get $device master]]
        foreach {key v} [dict get $device params] {
            lappend words $key=$v
        }
        puts $f [join $words]
    }
    foreach cap [dict get $netlist capacitors] {
        lassign $cap name a b farads
        puts $f "$name $a $b [format %.6g $farads]"
    }
    puts $f ".ends $cell"
    close $f
    file rename -force $file.tmp $file
}

# Count of transistor instances, and of fingers counted one by one
proc ::gopad::netlist::counts {netlist} {
    variable mosfet
    set instances 0
    set fingers 0
    foreach device [dict get $netlist devices] {
        if {[regexp $mosfet [dict get $device master]]} {
            incr instances
            incr fingers [expr {[dict exists $device params m] ? [dict get $device params m] : 1}]
        }
    }
    return [dict create transistors $instances fingers $fingers \
        devices [llength [dict get $netlist devices]] capacitors [llength [dict get $netlist capacitors]]]
}

# A word quoted for sh
proc ::gopad::netlist::shell_word {word} {
    return '[string map [list ' {'\''}] $word]'
}

# Run a tool in a folder, its output into a log; returns its core-seconds
#   A failed exit is an error naming the log.
proc ::gopad::netlist::run_tool {dir log args} {
    set command [join [lmap word $args {shell_word $word}]]
    foreach stale {rc times.txt} {
        file delete -force [file join $dir $stale]
    }
    exec sh -c "cd [shell_word $dir] && $command > [shell_word $log] 2>&1; echo \$? > rc; times > times.txt"
    set rc [string trim [slurp [file join $dir rc] "[lindex $args 0] wrote no exit status in $dir"]]
    if {$rc ne "0"} {
        error "[lindex $args 0] exited with $rc in $dir (see [file join $dir $log])"
    }
    return [::gopad::pool::core_seconds [file join $dir times.txt]]
}

# Run a Magic script in a folder with the kit's sky130A.magicrc, its output into a log
#   Returns Magic's core-seconds.
proc ::gopad::netlist::magic {dir log script} {
    return [run_tool $dir $log magic -dnull -noconsole -rcfile [::gopad::kit::path magicrc] $script]
}

# Step 1: Magic extracts the layout with capacitance
proc ::gopad::netlist::extract {cell work} {
    file delete -force $work
    file mkdir $work
    set ::env(GOPAD_CELL) $cell
    set ::env(GOPAD_WORK) $work
    try {
        set core [magic $work magic.log [file join $::gopad::libdir netlist extract.tcl]]
    } finally {
        unset ::env(GOPAD_CELL) ::env(GOPAD_WORK)
    }
    set log [slurp [file join $work magic.log] "Magic wrote no magic.log in $work"]
    if {[regexp -line {^gopad extract: ERROR: .*$} $log message] || ![regexp -line {^gopad extract: done$} $log]} {
        error "Magic extraction of $cell failed in $work: [expr {[info exists message] ? $message : {no end line in magic.log}}]"
    }
    if {![file exists [file join $work $cell.ext]]} {
        error "Magic wrote no $cell.ext in $work"
    }
    foreach form {lvs c} {
        if {![file exists [file join $work $cell.$form.spice]]} {
            error "Magic wrote no $cell.$form.spice in $work"
        }
    }
    return [dict create lvs [file join $work $cell.lvs.spice] c [file join $work $cell.c.spice] core $core]
}

# Magic's netlists of an earlier extraction in the work folder, for a netlist step that reruns no Magic
proc ::gopad::netlist::extracted {cell work} {
    set forms [dict create core 0.0]
    foreach form {lvs c} {
        set file [file join $work $cell.$form.spice]
        if {![file exists $file]} {
            error "no earlier extraction to take: $file is missing"
        }
        dict set forms $form $file
    }
    return $forms
}

# netgen's verdict of an earlier match in the work folder
proc ::gopad::netlist::matched {work} {
    set verdict [match_verdict [file join $work netgen.log] [file join $work netgen.out]]
    set rewritten [match_copy [::gopad::kit::path io_spice] [file join $work kit_for_match.spice]]
    return [dict create rewritten $rewritten verdict $verdict report [file join $work netgen.out] core 0.0]
}

# Copy of the kit netlist with the match's known differences applied; returns the copy and the count
proc ::gopad::netlist::match_copy {kit out} {
    variable differences
    set lines [split [slurp $kit "kit netlist $kit is missing"] \n]
    set count 0
    foreach row $differences {
        lassign $row kind place pattern reason
        if {$place ne "match"} continue
        set lines [lmap line $lines {
            if {[regsub -- $pattern $line {\1} line]} {
                incr count
            }
            set line
        }]
    }
    set f [open $out w]
    puts -nonewline $f [join $lines \n]
    close $f
    return $count
}

# Step 2: netgen compares the extracted devices with the kit's schematic
proc ::gopad::netlist::match {cell lvs work} {
    set copy [file join $work kit_for_match.spice]
    set rewritten [match_copy [::gopad::kit::path io_spice] $copy]
    set report [file join $work netgen.out]
    set core [run_tool $work netgen.log netgen -batch lvs "$lvs $cell" "$copy $cell" \
        [::gopad::kit::path netgen_setup] $report]
    set verdict [match_verdict [file join $work netgen.log] $report]
    return [dict create rewritten $rewritten verdict $verdict report $report core $core]
}

# netgen's verdict: the circuits match uniquely and no property differs, or an error
proc ::gopad::netlist::match_verdict {log report} {
    set text [slurp $log "netgen wrote no $log"]
    append text \n [slurp $report "netgen wrote no $report"]
    if {[regexp -line {^.*Property errors were found.*$} $text line]} {
        error "netgen found property errors that no known difference explains (see $report): $line"
    }
    if {![regexp -line {^Final result: Circuits match uniquely\.$} $text]} {
        set summary {}
        regexp -line {^Final result:.*$} $text summary
        error "netgen found differences that no known difference explains (see $report): [expr {$summary eq {} ? {no final result} : $summary}]"
    }
    return "Circuits match uniquely."
}

# Step 3 and 4 on the extracted netlist: ties, islands, replacements, port order, merge
proc ::gopad::netlist::reduce {cell cfile outdir} {
    set flat [read_flat $cfile $cell]
    set raw [counts $flat]
    lassign [remove_islands $flat] flat islands
    set kit [dict get [read_subckts [::gopad::kit::path io_spice]] $cell]
    set kit_ports [lrange [regexp -all -inline {\S+} [lindex $kit 0]] 2 end]
    set flat [kit_port_order $flat $kit_ports]
    set flat [replace_flat $flat]
    set replaced [dict size [dict get $flat comments]]
    set header [list "$cell, extracted by Magic from the kit layout and written by gopad netlist" \
        "$replaced device(s) replaced, listed in comment lines above each" \
        "islands removed: [dict get $islands floating_metal] floating metal, [dict get $islands tapless_well] tapless well;\
         [dict get $islands zero_capacitor] zero capacitors dropped"]
    set unmerged_file [file join $outdir $cell.unmerged.sp]
    write_flat $flat $cell $unmerged_file [linsert $header 1 "fingers not merged"]
    set unmerged [counts $flat]
    set merged_netlist [merge_fingers $flat]
    set merged [counts $merged_netlist]
    set merged_file [file join $outdir $cell.sp]
    write_flat $merged_netlist $cell $merged_file [linsert $header 1 "parallel fingers merged with m"]
    return [dict create raw $raw unmerged $unmerged merged $merged islands $islands replaced $replaced \
        unmerged_file $unmerged_file merged_file $merged_file]
}

# Nodes that an ngspice log names in a singular-matrix warning
proc ::gopad::netlist::singular_nodes {log} {
    set text [slurp $log "ngspice log $log is missing"]
    set nodes {}
    foreach {all first second} [regexp -all -inline -line {singular matrix:\s+check nodes?\s+(\S+)(?:\s+and\s+(\S+))?} $text] {
        foreach node [list $first $second] {
            if {$node ne "" && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    if {![llength $nodes] && [regexp -nocase {singular matrix} $text]} {
        error "$log reports a singular matrix without naming a node"
    }
    return $nodes
}

# Step 3, last part: one operating point of the pad, at the corner's rails with every
# driven pin low; a singular matrix on any node stops the step with the node's name
proc ::gopad::netlist::operating_point {pad corner netlist work} {
    file mkdir $work
    set deck [list "* gopad operating point [dict get $pad cell] [dict get $corner name]" \
        ".lib [::gopad::kit::path models] [dict get $corner process]" \
        ".include $netlist" \
        ".option seed=1 klu" \
        ".temp [dict get $corner temp]" \
        [::gopad::bench::rails $pad $corner] \
        "vout out 0 0" "voe oe_n 0 0" \
        [::gopad::bench::dut $pad {OUT OE_N PAD}] \
        ".control" "op" "let pad_v = v(pad)" "echo \"pad = \$&pad_v\" > measures.txt" ".endc" ".end"]
    ::gopad::pool::prepare $work [join $deck \n]\n
    set status [catch {run_tool $work deck.log ngspice -b deck.sp} core]
    set log [file join $work deck.log]
    set nodes [singular_nodes $log]
    if {[llength $nodes]} {
        error "operating point of $netlist: singular matrix at node(s) [join $nodes {, }] (see $log)"
    }
    if {$status} {
        error "operating point of $netlist failed: $core"
    }
    set bad [::gopad::pool::log_errors $log]
    if {[llength $bad]} {
        error "operating point of $netlist: $log reports [lindex $bad 0]"
    }
    return [dict create pad [dict get [::gopad::measure::read_run $work {pad}] pad] core $core]
}
