# Pin capacitance report
namespace eval ::gopad {}
namespace eval ::gopad::capacitance_report {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable pad_name gpiov2
    variable cell sky130_fd_io__top_gpiov2
    variable classes {data enable mode pad}

    # Histogram bin edges in %, 0.5% apart
    variable edges {}
    for {set step -6} {$step <= 6} {incr step} {
        lappend edges [expr {$step * 0.5}]
    }
    unset step

    # The two result tables of one run are written in six significant digits,
    # so their shared values are compared to 1e-4 of the switching value.
    variable agreement 1e-4
}
if {![info exists ::gopad::root]} {
    set ::gopad::root $::gopad::capacitance_report::project
}

source [file join $::gopad::capacitance_report::project lib check capacitance.tcl]
source [file join $::gopad::capacitance_report::project lib check pad_ac.tcl]
source [file join $::gopad::capacitance_report::project pads gpiov2.tcl]
source [file join $::gopad::capacitance_report::project corners.tcl]
source [file join $::gopad::capacitance_report::project tools report_files.tcl]

# Rows of a tab-separated result table, each with its line number in `line`
proc ::gopad::capacitance_report::table {file columns args} {
    return [::gopad::check::read_tsv $file $columns {*}$args]
}

# One number of a row, by the project's strict reader
proc ::gopad::capacitance_report::number {file row column {kind any}} {
    set flags [expr {$kind eq "positive" ? "-positive" : ""}]
    return [::gopad::read::number [dict get $row $column] "$file line [dict get $row line] column $column" {*}$flags]
}

# Cases of a pin, the Liberty's first
proc ::gopad::capacitance_report::cases {pin} {
    if {$pin eq "PAD"} {
        return {buffer_on buffer_off}
    }
    return {switching held}
}

# Capacitances of capacitance.tsv
#
# Returns pin -> case -> edge -> method -> {value PF line N}. Every core pin
# needs both methods of switching and held on both edges, PAD both methods of
# buffer_on and buffer_off.
proc ::gopad::capacitance_report::read_capacitance {file core} {
    variable cell
    set values [dict create]
    foreach row [table $file {pin edge case method capacitance_pf}] {
        set line [dict get $row line]
        lassign [lmap key {pin edge case method} {dict get $row $key}] pin edge case method
        if {$pin ne "PAD" && $pin ni $core} {
            error "$file line $line: pin '$pin' is neither a core-side pin of $cell nor PAD"
        }
        if {$edge ni {rise fall}} {
            error "$file line $line: edge '$edge' is neither rise nor fall"
        }
        if {$case ni [cases $pin]} {
            error "$file line $line: case '$case' of pin $pin is not one of [join [cases $pin] {, }]"
        }
        if {$method ni {gate direct}} {
            error "$file line $line: method '$method' is neither gate nor direct"
        }
        if {[dict exists $values $pin $case $edge $method]} {
            error "$file line $line: a second $method row for $pin $edge $case\
                   (the first is line [dict get $values $pin $case $edge $method line])"
        }
        dict set values $pin $case $edge $method \
            [dict create value [number $file $row capacitance_pf positive] line $line]
    }

    # Demand every case and method
    foreach pin [concat $core PAD] {
        set liberty [lindex [cases $pin] 0]
        foreach case [cases $pin] {
            foreach edge {rise fall} {
                set present [lmap method {gate direct} {
                    if {![dict exists $values $pin $case $edge $method]} continue
                    set method
                }]
                if {[llength $present] == 2} continue
                if {[llength $present] == 1} {
                    set missing [expr {$present eq "gate" ? "direct" : "gate"}]
                    set note [expr {$case eq $liberty ? " (the Liberty's case)" : ""}]
                    error "$file: pin $pin $edge $case$note has a $present row\
                           (line [dict get $values $pin $case $edge $present line]) but no $missing row"
                }
                switch -- $case {
                    switching  { error "$file: pin $pin has no switching row (the Liberty's case) for the $edge edge" }
                    held       { error "$file: core pin $pin has no held row for the $edge edge" }
                    buffer_on  { error "$file: PAD has no buffer_on row (the Liberty's case) for the $edge edge" }
                    buffer_off { error "$file: PAD has no buffer_off row for the $edge edge" }
                }
            }
        }
    }
    return $values
}

# Test two values of one quantity for agreement
proc ::gopad::capacitance_report::agree {a b scale} {
    variable agreement
    return [expr {abs($a - $b) <= $agreement * abs($scale)}]
}

# Miller parts of miller.tsv, gate rows
#
# Returns pin -> edge -> {switching PF held PF miller PF percent P}. The
# switching and held values must be those of capacitance.tsv, and the Miller
# part and its share must follow from them.
proc ::gopad::capacitance_report::read_miller {file core caps capfile} {
    set values [dict create]
    set seen [dict create]
    foreach row [table $file {pin edge method switching_pf held_pf miller_pf miller_pct}] {
        set line [dict get $row line]
        lassign [lmap key {pin edge method} {dict get $row $key}] pin edge method
        if {$pin ni $core} {
            error "$file line $line: pin '$pin' is not a core-side pin"
        }
        if {$edge ni {rise fall}} {
            error "$file line $line: edge '$edge' is neither rise nor fall"
        }
        if {$method ni {gate direct}} {
            error "$file line $line: method '$method' is neither gate nor direct"
        }
        if {[dict exists $seen $pin $edge $method]} {
            error "$file line $line: a second $method row for $pin $edge (the first is line [dict get $seen $pin $edge $method])"
        }
        dict set seen $pin $edge $method $line
        set switching [number $file $row switching_pf positive]
        set held [number $file $row held_pf]
        set miller [number $file $row miller_pf]
        set percent [number $file $row miller_pct]

        # Tie each row to capacitance.tsv
        foreach {column value case} [list switching_pf $switching switching held_pf $held held] {
            set cap [dict get $caps $pin $case $edge $method]
            if {![agree $value [dict get $cap value] $switching]} {
                error "$file line $line: $column [dict get $row $column] of $pin $edge $method differs from\
                       capacitance_pf [dict get $cap value] of $capfile line [dict get $cap line]"
            }
        }
        if {![agree $miller [expr {$switching - $held}] $switching]} {
            error "$file line $line: miller_pf [dict get $row miller_pf] is not switching_pf less held_pf"
        }
        if {![agree $percent [expr {100.0 * $miller / $switching}] 100.0]} {
            error "$file line $line: miller_pct [dict get $row miller_pct] is not 100 x miller_pf / switching_pf"
        }
        if {$method eq "gate"} {
            dict set values $pin $edge [dict create switching $switching held $held \
                miller $miller percent $percent line $line]
        }
    }
    foreach pin $core {
        foreach edge {rise fall} {
            if {![dict exists $values $pin $edge]} {
                error "$file: core pin $pin has no gate row for the $edge edge"
            }
        }
    }
    return $values
}

# Clamped nets of clamps.tsv
#
# Returns pin -> list of {net NAME method M clamp V before V line N}, one
# entry a row. A table with a method column holds a row for each run of a
# net, and its method is kept; without one the method is empty. Pins
# without a clamped net are absent.
proc ::gopad::capacitance_report::read_clamps {file core} {
    set values [dict create]
    set seen [dict create]
    # A corner with no held run writes a header alone
    foreach row [table $file {pin net clamp_v before_v} -empty 1] {
        set line [dict get $row line]
        set pin [dict get $row pin]
        set net [dict get $row net]
        set method [expr {[dict exists $row method] ? [dict get $row method] : ""}]
        if {$pin ni $core} {
            error "$file line $line: pin '$pin' is not a core-side pin"
        }
        if {[dict exists $row method] && $method ni {gate direct}} {
            error "$file line $line: method '$method' is neither gate nor direct"
        }
        set run [expr {$method eq "" ? "" : " in the $method run"}]
        if {[dict exists $seen $pin $net $method]} {
            error "$file line $line: net $net of $pin is clamped twice$run (the first is line [dict get $seen $pin $net $method])"
        }
        dict set seen $pin $net $method $line
        dict lappend values $pin [dict create net $net method $method clamp [number $file $row clamp_v] \
            before [number $file $row before_v] line $line]
    }
    return $values
}

# Library comment of a Liberty
proc ::gopad::capacitance_report::liberty_comment {file} {
    if {![file exists $file]} {
        error "Liberty $file is missing"
    }
    set lineno 0
    foreach line [split [slurp $file] \n] {
        incr lineno
        if {[regexp {^\s*comment\s*:\s*"(.*)"\s*;\s*$} $line -> text]} {
            return $text
        }
        if {[regexp {^\s*comment\s*:} $line]} {
            error "$file line $lineno: the library comment cannot be read"
        }
        # Stop at the first cell, so that a cell's comment is never taken
        if {[regexp {^\s*cell\s*\(} $line]} break
    }
    error "$file has no library comment"
}

# Sentence of a comment that flags model extrapolation, or nothing
proc ::gopad::capacitance_report::extrapolation {comment} {
    set at [string first "Model extrapolation" $comment]
    if {$at < 0} {
        return ""
    }
    set start 0
    foreach match [regexp -all -indices -inline {\.\s+} [string range $comment 0 $at-1]] {
        set start [expr {[lindex $match 1] + 1}]
    }
    set end [string length $comment]
    if {[regexp -indices -start $at {\.(\s|$)} $comment match]} {
        set end [expr {[lindex $match 0] + 1}]
    }
    return [string range $comment $start $end-1]
}

# Everything one corner of a build left
proc ::gopad::capacitance_report::load_corner {root corner core} {
    variable pad_name
    variable cell
    set results [file join $root build results $pad_name $corner]
    set capfile [file join $results capacitance.tsv]
    set caps [read_capacitance $capfile $core]
    set miller [read_miller [file join $results miller.tsv] $core $caps $capfile]
    set clamps [read_clamps [file join $results clamps.tsv] $core]

    # PAD's transient rows and its small-signal averages, read as the PAD check reads them
    set pad [::gopad::check::pad_ac::transient $capfile]
    set swing [::gopad::check::pad_ac::swing $capfile $pad]
    set ac [::gopad::check::pad_ac::ac_table [file join $results pad_ac.tsv] $corner $swing]

    set liberty [file join $root build liberty ${cell}__$corner.lib]
    set comment [liberty_comment $liberty]
    return [dict create name $corner results $results liberty $liberty caps $caps \
        miller $miller clamps $clamps pad $pad ac $ac comment $comment extrapolation [extrapolation $comment]]
}

# Direct-run error in %: positive when the gate run is above the direct run
proc ::gopad::capacitance_report::error_pct {gate direct} {
    return [expr {($gate - $direct) / $direct * 100.0}]
}

# Test a gate value against the capacitance check's bound
proc ::gopad::capacitance_report::over_bound {gate direct} {
    set bound [expr {max($::gopad::check::capacitance::bound_pct / 100.0 * $direct,
                         $::gopad::check::capacitance::bound_pf)}]
    return [expr {abs($gate - $direct) > $bound}]
}

# Gate and direct values of one case, one row a pin and edge
proc ::gopad::capacitance_report::case_rows {corner case pins} {
    set result {}
    foreach pin $pins {
        foreach edge {rise fall} {
            set gate [dict get $corner caps $pin $case $edge gate value]
            set direct [dict get $corner caps $pin $case $edge direct value]
            lappend result [dict create pin $pin edge $edge gate $gate direct $direct \
                error [error_pct $gate $direct] over [over_bound $gate $direct]]
        }
    }
    return $result
}

# Row of the largest error magnitude; ties keep the first
proc ::gopad::capacitance_report::largest {rows} {
    set magnitudes [lmap row $rows {expr {abs([dict get $row error])}}]
    return [lindex $rows [::gopad::check::greatest $magnitudes]]
}

# Histogram bin of an error in %
#
# Bin 0 is open below the first edge and the last bin open above the last
# edge. A value on an edge falls in the bin above it.
proc ::gopad::capacitance_report::bin {value} {
    variable edges
    set index 0
    foreach edge $edges {
        if {$value >= $edge} {
            incr index
        }
    }
    return $index
}

# Bin labels in %
proc ::gopad::capacitance_report::bin_labels {} {
    variable edges
    set labels [list [format "below %.1f" [lindex $edges 0]]]
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        lappend labels [format "%.1f to %.1f" $low $high]
    }
    lappend labels [format "%.1f and above" [lindex $edges end]]
    return $labels
}

# Histogram class of a pin
proc ::gopad::capacitance_report::histogram_class {class} {
    return [expr {$class eq "mode_h" ? "mode" : $class}]
}

# Counts per bin of errors given as class and value pairs
#
# Returns class -> list of counts, one a bin, for every class of the report,
# a class without values included.
proc ::gopad::capacitance_report::histogram {pairs} {
    variable classes
    variable edges
    set empty [lrepeat [expr {[llength $edges] + 1}] 0]
    set counts [dict create]
    foreach class $classes {
        dict set counts $class $empty
    }
    foreach {class value} $pairs {
        if {$class ni $classes} {
            error "error of unknown class '$class'"
        }
        set list [dict get $counts $class]
        lset list [bin $value] [expr {[lindex $list [bin $value]] + 1}]
        dict set counts $class $list
    }
    return $counts
}

# Errors of the Liberty's values as class and value pairs, corners and edges pooled
proc ::gopad::capacitance_report::liberty_errors {corners pins} {
    set pairs {}
    foreach corner $corners {
        dict for {pin class} $pins {
            foreach row [case_rows $corner [lindex [cases $pin] 0] [list $pin]] {
                lappend pairs [histogram_class $class] [dict get $row error]
            }
        }
    }
    return $pairs
}

# Values in fF and %
proc ::gopad::capacitance_report::ff {pf} {
    return [format %.3f [expr {$pf * 1e3}]]
}

proc ::gopad::capacitance_report::pct {value} {
    return [format %+.2f $value]
}

# Report text
#
# corners is a list of load_corner dicts and pins maps each core-side pin and
# PAD to its class.
proc ::gopad::capacitance_report::report {corners pins run png} {
    variable cell
    variable classes
    set core [dict keys [dict remove $pins PAD]]
    set names [lmap corner $corners {dict get $corner name}]
    set bound_pct [::gopad::check::num $::gopad::check::capacitance::bound_pct]
    set bound_ff [::gopad::check::num [expr {$::gopad::check::capacitance::bound_pf * 1e3}]]
    set corner_list [expr {[llength $names] > 1
        ? "[join [lrange $names 0 end-1] {, }] and [lindex $names end]" : [lindex $names 0]}]

    set lines [list "# Pin capacitance" "" \
        "Written by tools/capacitance_report.tcl from the run of $run. Every table and the figure below come from that run." "" \
        "Every core-side pin of $cell (classes data, enable, mode and mode_h) is measured at $corner_list. A pin's capacitance is the charge it takes over a rising or a falling edge, divided by the swing. Each pin is measured in two cases. In the switching case the stages after the pin are free to switch, and this is the value that the Liberty holds as rise_capacitance and fall_capacitance. In the held case the output nets of the first stage that the pin drives are clamped at the voltage they had before the edge. The Miller part is the switching value less the held value." "" \
        "PAD is measured with its driver disabled (OE_N = 1), with the input buffer on (INP_DIS = 0, the value that the Liberty holds) and with it off (INP_DIS = 1)." "" \
        "Every case is run twice. The gate run is the characterisation run, in which a real gate drives the pin. The direct run replays the same edge from an ideal PWL source in a deck of its own, and it is the reference. The direct-run error is (gate - direct) / direct, so a positive error means that the gate run reads more than the direct run. The specification's bound is $bound_pct% of the direct value or $bound_ff fF, whichever is larger." ""]

    # Corners
    lappend lines "## Corners" "" "| corner | Liberty |" "|---|---|"
    foreach corner $corners {
        lappend lines "| [dict get $corner name] | `[dict get $corner liberty]` |"
    }
    lappend lines ""
    foreach corner $corners {
        if {[dict get $corner extrapolation] ne ""} {
            lappend lines "The values at [dict get $corner name] are a model extrapolation, as the comment of its Liberty says: \"[dict get $corner extrapolation]\"" ""
        }
    }

    # Core-side pins
    lappend lines "## Core-side pins" "" \
        "Rise and fall are the gate runs of the switching case, as the Liberty holds them, and held rise and fall the gate runs of the held case. The Miller part is given in fF and in % of the switching value. The errors are the direct-run errors of the switching values." ""
    foreach corner $corners {
        lappend lines "### [dict get $corner name]" "" \
            "| pin | class | rise (fF) | fall (fF) | held rise (fF) | held fall (fF) | Miller rise (fF) | Miller rise (%) | Miller fall (fF) | Miller fall (%) | error rise (%) | error fall (%) |" \
            "|---|---|---|---|---|---|---|---|---|---|---|---|"
        foreach pin $core {
            set cells [list $pin [dict get $pins $pin]]
            foreach case {switching held} {
                foreach edge {rise fall} {
                    lappend cells [ff [dict get $corner caps $pin $case $edge gate value]]
                }
            }
            foreach edge {rise fall} {
                lappend cells [ff [dict get $corner miller $pin $edge miller]] \
                    [format %.2f [dict get $corner miller $pin $edge percent]]
            }
            foreach row [case_rows $corner switching [list $pin]] {
                lappend cells [pct [dict get $row error]]
            }
            lappend lines "| [join $cells { | }] |"
        }
        lappend lines ""
    }

    # PAD
    lappend lines "## PAD" "" \
        "PAD with its driver disabled, from the gate runs with the input buffer on and off. Each value has its direct-run error beside it, and the last column is the value with the buffer off less the value with it on." "" \
        "| corner | edge | buffer on (fF) | error (%) | buffer off (fF) | error (%) | off less on (fF) |" \
        "|---|---|---|---|---|---|---|"
    foreach corner $corners {
        foreach edge {rise fall} {
            set cells [list [dict get $corner name] $edge]
            foreach case {buffer_on buffer_off} {
                set row [lindex [case_rows $corner $case PAD] [expr {$edge eq "rise" ? 0 : 1}]]
                lappend cells [ff [dict get $row gate]] [pct [dict get $row error]]
            }
            set difference [expr {[dict get $corner caps PAD buffer_off $edge gate value]
                                  - [dict get $corner caps PAD buffer_on $edge gate value]}]
            lappend cells [format %+.3f [expr {$difference * 1e3}]]
            lappend lines "| [join $cells { | }] |"
        }
    }
    lappend lines ""

    # PAD against the small-signal method
    set used $::gopad::check::pad_ac::used
    set frequencies $::gopad::check::pad_ac::frequencies
    lappend lines "### PAD against the small-signal method" "" \
        "PAD's edge in the transient runs is a ramp as slow as the delay tables' own PAD transition at the middle drive and load (OUT to PAD rise_transition for the rising edge, fall_transition for the falling edge), and its window ends when PAD's charge has settled: the last time the charge lay 0.1% of the edge's charge short of its value at the end of the edge's slot. The later charge is what still arrives after the window, until the end of the slot. The second method is the small-signal capacitance of the same netlist, from an AC analysis at each of [dict get [lindex $corners 0] ac buffer_on points] DC biases from 0 V to VDDIO with the driver off, averaged over the swing. It is taken at $used MHz, where the capacitance is flat, and its averages at [join [lmap f $frequencies {expr {$f == $used ? [continue] : "$f MHz"}}] { and }] are given to show that. The difference is (transient - small-signal) / small-signal, and `lib/check/pad_ac.tcl` holds it to the capacitance bound." "" \
        "| corner | case | edge | edge transition (ns) | transient (fF) | window (ns) | later charge (fC) | small-signal at $used MHz (fF) | difference (%) |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        foreach case {buffer_on buffer_off} {
            set reference [dict get $corner ac $case average $used]
            foreach edge {rise fall} {
                set row [dict get $corner pad $case $edge]
                lappend lines "| [dict get $corner name] | $case | $edge | [format %.4g [dict get $row transition]] |\
                    [ff [dict get $row value]] | [format %.4g [dict get $row settle]] |\
                    [format %.2f [expr {[dict get $row later] * 1e3}]] | [ff $reference] |\
                    [pct [error_pct [dict get $row value] $reference]] |"
            }
        }
    }
    lappend lines "" "| corner | case | biases | [join [lmap f $frequencies {format "%d MHz (fF)" $f}] { | }] | lowest at $used MHz (fF) | highest at $used MHz (fF) |" \
        "|---|---|---[string repeat {|---} [llength $frequencies]]|---|---|"
    foreach corner $corners {
        dict for {case info} [dict get $corner ac] {
            lappend lines "| [dict get $corner name] | $case | [dict get $info points] |\
                [join [lmap f $frequencies {ff [dict get $info average $f]}] { | }] |\
                [ff [dict get $info low]] | [ff [dict get $info high]] |"
        }
    }
    lappend lines ""

    # Largest errors
    lappend lines "## Direct-run errors" "" \
        "The largest direct-run error of each corner and case, by magnitude, and the number of values over the specification's bound. The check of the Liberty's values against the direct runs is `lib/check/capacitance.tcl`, and this table only states the counts." "" \
        "| corner | case | values | largest error (%) | pin | edge | over the bound |" \
        "|---|---|---|---|---|---|---|"
    foreach corner $corners {
        foreach case {switching held buffer_on buffer_off} {
            set rows [case_rows $corner $case [expr {$case in {switching held} ? $core : "PAD"}]]
            set worst [largest $rows]
            set over [llength [lmap row $rows {if {![dict get $row over]} continue; set row}]]
            lappend lines "| [dict get $corner name] | $case | [llength $rows] | [pct [dict get $worst error]] |\
                [dict get $worst pin] | [dict get $worst edge] | $over |"
        }
    }
    lappend lines ""

    # Clamps
    lappend lines "## Clamps" "" \
        "In the held case each output net of the first stage that a pin drives is clamped at its voltage before the edge. The table gives the number of clamped nets of each pin and the largest difference between a net's voltage just before its clamp closes and the clamp's voltage, over every run that the clamp table holds." ""
    foreach corner $corners {
        lappend lines "### [dict get $corner name]" ""
        set clamps [dict get $corner clamps]
        set bare [lmap pin $core {if {[dict exists $clamps $pin]} continue; set pin}]
        if {[dict size $clamps] == 0} {
            lappend lines "No net is clamped at this corner." ""
            continue
        }
        lappend lines "| pin | clamped nets | largest difference (mV) | net |" "|---|---|---|---|"
        set worst ""
        foreach pin $core {
            if {![dict exists $clamps $pin]} continue
            set nets [dict get $clamps $pin]
            set steps [lmap net $nets {expr {abs([dict get $net before] - [dict get $net clamp]) * 1e3}}]
            set index [::gopad::check::greatest $steps]
            set step [lindex $steps $index]
            set net [dict get [lindex $nets $index] net]
            if {[dict get [lindex $nets $index] method] ne ""} {
                append net " ([dict get [lindex $nets $index] method] run)"
            }
            set count [llength [lsort -unique [lmap entry $nets {dict get $entry net}]]]
            lappend lines "| $pin | $count | [format %.2f $step] | $net |"
            if {$worst eq "" || $step > [lindex $worst 0]} {
                set worst [list $step $pin $net]
            }
        }
        lassign $worst step pin net
        lappend lines "" "The largest difference at [dict get $corner name] is [format %.2f $step] mV, on net $net of $pin."
        if {[llength $bare]} {
            if {[llength $bare] > 1} {
                lappend lines "Pins [join [lrange $bare 0 end-1] {, }] and [lindex $bare end] have no clamped net."
            } else {
                lappend lines "Pin [lindex $bare 0] has no clamped net."
            }
        }
        lappend lines ""
    }

    # Histograms
    set counts [histogram [liberty_errors $corners $pins]]
    lappend lines "## Error histograms" "" \
        "Direct-run errors of the Liberty's values (the switching case of the core-side pins and buffer on for PAD) per pin class, with both corners and both edges pooled. Class mode_h is counted as mode. Each bin is 0.5% wide, and a value exactly on a bin edge is counted in the bin above it." "" \
        "| error (%) | [join $classes { | }] |" "|---[string repeat {|---} [llength $classes]]|"
    foreach label [bin_labels] index [lsearch -all [bin_labels] *] {
        lappend lines "| $label | [join [lmap class $classes {lindex [dict get $counts $class] $index}] { | }] |"
    }
    lappend lines "| all | [join [lmap class $classes {tcl::mathop::+ {*}[dict get $counts $class]}] { | }] |" "" \
        "!\[Direct-run error histograms per pin class\]([file tail $png])" ""
    return [list [join $lines \n] $counts]
}

# Quote a string for gnuplot's double quotes
proc ::gopad::capacitance_report::quote {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\""
}

# Gnuplot script of the histograms
proc ::gopad::capacitance_report::gnuplot_script {counts png run} {
    variable classes

    # Leave head room above the tallest bar for the key, in whole counts
    set tallest [tcl::mathfunc::max 1 {*}[concat {*}[dict values $counts]]]
    set top [expr {int(ceil($tallest * 1.25)) + 1}]
    set step [expr {max(1, int(ceil($top / 10.0)))}]

    set lines [list "set terminal png size 1000,600 noenhanced" "set output [quote $png]" \
        "set title [quote "Direct-run error of the Liberty's pin capacitances, both corners and edges pooled\n$run"]" \
        "set style data histograms" "set style histogram clustered gap 1" \
        "set style fill solid 0.8 border -1" "set boxwidth 0.9" \
        "set xtics rotate by 45 right scale 0" "set xlabel 'error, (gate - direct) / direct (%)'" \
        "set ylabel 'values'" "set yrange \[0:$top\]" "set ytics $step" "set grid ytics" \
        "set key top right horizontal" \
        "\$counts << EOD"]
    foreach label [bin_labels] index [lsearch -all [bin_labels] *] {
        lappend lines "[quote $label] [join [lmap class $classes {lindex [dict get $counts $class] $index}] { }]"
    }
    lappend lines "EOD"
    set plots {}
    set column 2
    foreach class $classes {
        lappend plots "\$counts using $column[expr {$column == 2 ? {:xtic(1)} : {}}] title '$class'"
        incr column
    }
    lappend lines "plot [join $plots {, }]"
    return [join $lines \n]\n
}

# Run description: commit, cores and date, as the other reports give it
proc ::gopad::capacitance_report::run_name {} {
    variable project
    set commit [exec git -C $project rev-parse --short HEAD]
    return "make check at commit $commit on [exec nproc] cores, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
}

# Command
proc ::gopad::capacitance_report::main {argv} {
    variable project
    variable pad_name
    if {[llength $argv] % 2 != 1} {
        puts stderr "usage: tclsh tools/capacitance_report.tcl ?--root DIR? ?--corners A,B? ?--run TEXT? reports/capacitance.md"
        puts stderr "  after make check has left build/results and build/liberty in DIR (the repository by default)"
        return 2
    }
    set out [file normalize [lindex $argv end]]
    set opts [::gopad::check::options [lrange $argv 0 end-1] {root corners run}]
    set root [file normalize [expr {[dict exists $opts root] ? [dict get $opts root] : $project}]]
    if {[dict exists $opts corners]} {
        set names [lsearch -all -inline -not [split [dict get $opts corners] ", "] ""]
    } else {
        set names [dict get $::gopad::grids ci corners]
    }
    if {[llength $names] == 0} {
        error "no corner to report"
    }
    set run [expr {[dict exists $opts run] ? [dict get $opts run] : [run_name]}]

    # Core-side pins and PAD, in the order of the pad description
    set pins [dict create]
    dict for {pin info} [dict get [::gopad::pads::load $pad_name] pins] {
        if {[dict get $info class] in {data enable mode mode_h pad}} {
            dict set pins $pin [dict get $info class]
        }
    }
    set core [dict keys [dict remove $pins PAD]]

    # Read each corner
    cd $root
    set corners {}
    foreach name $names {
        puts "capacitance_report: reading $name"
        lappend corners [load_corner {} $name $core]
    }

    # Write the report and draw the histograms
    set png [file join [file dirname $out] capacitance_errors.png]
    lassign [report $corners $pins $run $png] text counts
    file mkdir [file dirname $out]
    puts "capacitance_report: drawing $png"
    file delete $png
    if {[catch {exec gnuplot << [gnuplot_script $counts $png $run]} message]} {
        error "gnuplot failed: $message"
    }
    if {![file exists $png]} {
        error "gnuplot wrote no $png"
    }
    set f [open $out w]
    puts $f $text
    close $f
    puts "capacitance_report: $out and $png"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::gopad::capacitance_report::main $::argv} status]} {
        puts stderr "capacitance_report: $status"
        exit 1
    }
    exit $status
}
