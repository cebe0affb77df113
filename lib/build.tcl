# Build steps
namespace eval ::gopad::build {
    variable steps {netlist delay capacitance direct timestep merge capacitance_step liberty map unseen ring}
    variable core [dict create]
    # First stage and held netlist of each pad, found once a build
    variable stages [dict create]
    # Names and edges of each direct capacitance deck, kept by its maker for the collection
    variable made [dict create]
    # Largest step in ps of the capacitance decks that check the deck's own step
    variable fine_step_ps 5
}

# Build folder
proc ::gopad::build::dir {args} {
    return [file join $::gopad::root build {*}$args]
}

# Write a result table
proc ::gopad::build::write_tsv {file columns rows} {
    file mkdir [file dirname $file]
    set f [open $file.tmp w]
    puts $f [join $columns \t]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            close $f
            error "$file: row '$row' has [llength $row] fields for [llength $columns] columns"
        }
        puts $f [join $row \t]
    }
    close $f
    file rename -force $file.tmp $file
}

# Corner dict by name
proc ::gopad::build::corner {name} {
    if {![dict exists $::gopad::corners $name]} {
        error "unknown corner '$name' (known: [join [dict keys $::gopad::corners] {, }])"
    }
    set corner [dict get $::gopad::corners $name]
    dict set corner name $name
    return $corner
}

# Grid dict by name
proc ::gopad::build::grid {name} {
    if {![dict exists $::gopad::grids $name]} {
        error "unknown grid '$name' (known: [join [dict keys $::gopad::grids] {, }])"
    }
    return [dict get $::gopad::grids $name]
}

# Netlists used by every bench: the merged extracted netlist, or another form for the merge check and the costs
proc ::gopad::build::netlist_files {pad {form merged}} {
    set cell [dict get $pad cell]
    set file [dict get [dict create merged $cell.sp unmerged $cell.unmerged.sp schematic $cell.schematic.sp] $form]
    return [dict create \
        pad [dir netlist $file] \
        driver [dir netlist sky130_fd_sc_hd__buf_4.sp] \
        driver_cell sky130_fd_sc_hd__buf_4]
}

# Thresholds and pull resistance from the kit's Liberty header
proc ::gopad::build::thresholds {pad corner} {
    set kitlib [dict get [::gopad::kit::liberty_for [dict get $pad kit_prefix] [dict get $corner name]] file]
    set h [::gopad::kit::header $kitlib]
    foreach pair {{input_threshold_pct_rise output_threshold_pct_rise} {input_threshold_pct_fall output_threshold_pct_fall}} {
        foreach key $pair {
            if {[dict get $h $key] != [dict get $h input_threshold_pct_rise]} {
                error "$kitlib: delay thresholds differ by pin and edge ($key); the benches take one"
            }
        }
    }
    foreach key {slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} twin {slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise} {
        if {[dict get $h $key] != [dict get $h $twin]} {
            error "$kitlib: $key differs from $twin; the benches take one"
        }
    }
    if {[dict get $h three_state_pullup_res] != [dict get $h three_state_pulldn_res]} {
        error "$kitlib: pull-up and pull-down resistances differ; the bench takes one"
    }
    set ohm [::gopad::units::convert [dict get $h three_state_pulldn_res] [dict get $h pulling_resistance_unit] ohm]
    return [dict create delay_pct [dict get $h input_threshold_pct_rise] \
        slew_lower_pct [dict get $h slew_lower_threshold_pct_rise] \
        slew_upper_pct [dict get $h slew_upper_threshold_pct_rise] \
        pull_ohm $ohm kit_liberty $kitlib]
}

# Step: netlists
#   Each pad is extracted from the kit layout, matched against the kit schematic, cleared of
#   islands, merged and given one operating point; the plain schematic is written for the report.
#   reuse: with "extraction", take Magic's netlists and netgen's verdict already in the work folder
proc ::gopad::build::netlists {grid {reuse {}}} {
    if {$reuse ni {{} extraction}} {
        error "--reuse takes extraction, not '$reuse'"
    }
    set core 0.0
    set rows {}
    set cornername [lindex [dict get $grid corners] 0]
    foreach padname [dict get $grid pads] {
        set pad [::gopad::pads::load $padname]
        set cell [dict get $pad cell]
        lassign [::gopad::netlist::write $cell [dir netlist] $cell.schematic.sp] file count
        puts "netlist: $file, the plain schematic for the report ($count device(s) replaced)"
        set work [dir netlist extract $cell]
        if {$reuse eq "extraction"} {
            puts "netlist: taking the extraction and netgen match of $cell already in $work"
            set forms [::gopad::netlist::extracted $cell $work]
            set match [::gopad::netlist::matched $work]
        } else {
            puts "netlist: extracting $cell with Magic in $work"
            set forms [::gopad::netlist::extract $cell $work]
            set match [::gopad::netlist::match $cell [dict get $forms lvs] $work]
        }
        puts "netlist: netgen against the kit schematic: [dict get $match verdict]\
            ([dict get $match rewritten] kit line(s) rewritten by the known differences)"
        set reduced [::gopad::netlist::reduce $cell [dict get $forms c] [dir netlist]]
        set islands [dict get $reduced islands]
        puts "netlist: [dict get $reduced merged_file]: [dict get $reduced merged transistors] transistor instances\
            from [dict get $reduced unmerged transistors] fingers, [dict get $reduced merged capacitors] capacitors;\
            [dict get $islands zero_capacitor] zero capacitors dropped, [dict get $islands floating_metal] floating metal\
            and [dict get $islands tapless_well] tapless well island(s) removed into [dict get $islands mesh_capacitor] capacitors"
        set op [::gopad::netlist::operating_point $pad [corner $cornername] [dict get $reduced merged_file] \
            [dir netlist op $cell]]
        puts "netlist: operating point at $cornername with no singular node (PAD at [format %.4g [dict get $op pad]] V)"
        set core [expr {$core + [dict get $forms core] + [dict get $match core] + [dict get $op core]}]
        foreach form {raw unmerged merged} {
            set c [dict get $reduced $form]
            lappend rows [list $cell $form [dict get $c transistors] [dict get $c fingers] [dict get $c capacitors]]
        }
        foreach kind {zero_capacitor floating_metal tapless_well mesh_capacitor} {
            lappend rows [list $cell $kind {} {} [dict get $islands $kind]]
        }
    }
    foreach cell {sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__inv_1} {
        lassign [::gopad::netlist::write $cell [dir netlist]] file count
        puts "netlist: $file ($count device(s) replaced)"
    }
    write_tsv [dir results netlist.tsv] {cell what transistors fingers count} $rows
    puts [::gopad::netlist::report]
    return $core
}

# Pool job of one deck of a step, named by pad, corner and run folder
proc ::gopad::build::job {padname cornername step run d args} {
    return [dict create name $padname/$cornername/$run dir [dir runs $padname $cornername $run] \
        step $step pad $padname corner $cornername deck [dict get $d deck] cost [dict get $d cost] \
        names [dict get $d names] {*}$args]
}

# Step: delay tables, one deck a load
proc ::gopad::build::delay_jobs {padname cornername drives loads} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set nl [netlist_files $pad]
    set jobs {}
    foreach load $loads {
        set d [::gopad::bench::delay_deck $pad $corner $load $drives $th $nl]
        lappend jobs [job $padname $cornername delay delay_${load}pF $d load $load]
    }
    return $jobs
}

# Delay and release tables from the delay runs
proc ::gopad::build::delay_collect {padname cornername drives jobs} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set rows {}
    set release {}
    foreach job $jobs {
        set values [::gopad::measure::read_run [dict get $job dir] [dict get $job names]]
        lappend rows {*}[::gopad::bench::delay_rows [dict get $job dir] [dict get $job load] $drives $values \
            [dict get $corner vddio] [dict get $th pull_ohm]]
        lappend release {*}[::gopad::bench::release_rows [dict get $job dir] [dict get $job load] $drives $values \
            [::gopad::bench::corner_times $corner [dict get $job load]] \
            [dict get $corner vddio] [dict get $th pull_ohm]]
    }
    write_tsv [dir results $padname $cornername delay.tsv] \
        {arc related_pin timing_type timing_sense edge drive slew_ns load_pf delay_ns transition_ns run} $rows
    write_tsv [dir results $padname $cornername release.tsv] \
        {level drive load_pf pad_before_v pad_after_v free_ns vddio_v pull_ohm run} $release
}

# First stage of every core pin of a pad, and the held netlist with those nets as ports
#   Found once a build, from the merged netlist, for every corner.
proc ::gopad::build::first_stage {padname} {
    variable stages
    if {[dict exists $stages $padname]} {
        return [dict get $stages $padname]
    }
    set pad [::gopad::pads::load $padname]
    set cell [dict get $pad cell]
    set source [dict get [netlist_files $pad] pad]
    set parsed [::gopad::stage::read $source $cell]
    set rails [dict keys [dict get $pad rails]]
    set ports {}
    set pins [dict create]
    set rows {}
    foreach pin [::gopad::bench::capacitance_pins $pad held] {
        set found [::gopad::stage::first_stage $parsed $pin $rails]
        set nets [dict get $found nets]
        dict set pins $pin $nets
        foreach net $nets {
            if {$net ni $ports} {
                lappend ports $net
            }
        }
        lappend rows [list $pin [llength [dict get $found devices]] [llength [dict get $found diffusion]] \
            [llength $nets] [join $nets " "]]
        if {![llength $nets]} {
            puts "capacitance: $pin drives no gate, so its held case clamps nothing"
        }
    }
    set held [dir netlist $cell.held.sp]
    ::gopad::stage::held_netlist $source $cell $ports $held
    write_tsv [dir netlist $cell.first_stage.tsv] {pin devices diffusion_devices nets net_names} $rows
    puts "capacitance: $held, [llength $ports] first-stage net(s) of [dict size $pins] pin(s) as clamp ports"
    set stage [dict create ports $ports pins $pins held $held held_cell ${cell}__held]
    dict set stages $padname $stage
    return $stage
}

# Netlists of a capacitance set: the held set instantiates the held netlist
proc ::gopad::build::capacitance_netlists {padname set} {
    set nl [netlist_files [::gopad::pads::load $padname]]
    if {$set eq "held"} {
        set stage [first_stage $padname]
        dict set nl held [dict get $stage held]
        dict set nl held_cell [dict get $stage held_cell]
    }
    return $nl
}

# Drive and load of the delay tables whose PAD transitions set PAD's edges in the capacitance
# bench, the middle of each axis, and the delay job of that load
proc ::gopad::build::pad_edge_point {padname cornername drives loads} {
    set drive [expr {([llength $drives] - 1) / 2}]
    set load [lindex $loads [expr {([llength $loads] - 1) / 2}]]
    return [dict create drive $drive drive_pf [lindex $drives $drive] load $load job $padname/$cornername/delay_${load}pF]
}

# PAD's transitions from the delay table that an earlier build wrote
proc ::gopad::build::pad_slews_table {padname cornername point} {
    set file [dir results $padname $cornername delay.tsv]
    if {![file exists $file]} {
        error "$file is missing, and PAD's capacitance edges take its OUT to PAD transitions; run the delay step first"
    }
    set rows [::gopad::read::tsv $file -columns {arc edge} -numbers {drive load_pf transition_ns} -what "delay table"]
    return [::gopad::bench::pad_slews $rows [dict get $point drive] [dict get $point load] $file]
}

# PAD's transitions from the delay run of the same pool
proc ::gopad::build::pad_slews_run {padname cornername point needed} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set dir [dict get $needed [dict get $point job] dir]
    set k [dict get $point drive]
    set values [::gopad::measure::read_run $dir [::gopad::bench::delay_names $k]]
    set rows {}
    foreach row [::gopad::bench::delay_rows $dir [dict get $point load] [list [dict get $point drive_pf]] $values \
            [dict get $corner vddio] [dict get $th pull_ohm] $k] {
        lassign $row arc pin type sense edge drive slew load delay transition
        lappend rows [dict create arc $arc edge $edge drive $drive load_pf $load transition_ns $transition]
    }
    return [::gopad::bench::pad_slews $rows $k [dict get $point load] "run $dir"]
}

# Characterisation deck of a capacitance set
#   The pad sets ramp PAD with the delay tables' own PAD transitions, given as slews. A largest
#   step in ps, where given, bounds every step of the transient.
proc ::gopad::build::capacitance_gate {padname cornername set pins slews {max_step_ps {}}} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set nl [capacitance_netlists $padname $set]
    set opts [expr {$set eq "held" ? [first_stage $padname] : {}}]
    if {[llength $pins]} {
        foreach pin $pins {
            if {$pin ni [::gopad::bench::capacitance_pins $pad $set]} {
                error "--pins: $pin is not a core pin of $padname"
            }
        }
        dict set opts only $pins
    }
    if {$slews ne ""} {
        dict set opts pad_slews $slews
    }
    if {$max_step_ps ne ""} {
        dict set opts max_step_ps $max_step_ps
    }
    return [::gopad::bench::capacitance_deck $pad $corner $set gate {} $th $nl $opts]
}

# Characterisation deck of a pad set, made once the delay run of its PAD edges has ended
proc ::gopad::build::capacitance_pad_gate {padname cornername set point run max_step_ps needed} {
    variable made
    set slews [pad_slews_run $padname $cornername $point $needed]
    set d [capacitance_gate $padname $cornername $set {} $slews $max_step_ps]
    dict set made $padname/$cornername/$run [dict create names [dict get $d names] \
        edges [dict get $d edges] pins [dict get $d pins] slot [dict get $d slot] clamps [dict get $d clamps]]
    puts "capacitance: $padname $cornername $set ramps PAD in [dict get $slews rise] ns rising and\
        [dict get $slews fall] ns falling, the transitions of [dict get $point job]"
    return [dict get $d deck]
}

# Step: capacitance, characterisation runs then direct runs at their transitions
#   Each set's direct deck waits for that set's characterisation run and is made from it. With
#   pins given, only their switching characterisation deck runs, for a quick Liberty value. With
#   decks "liberty", only the characterisation decks whose values the Liberty holds run.
#   point: the delay point of PAD's edges (pad_edge_point); inpool, whether its delay job is in
#   the same pool, so that the pad sets wait for it, or else PAD's edges come from delay.tsv
proc ::gopad::build::capacitance_jobs {padname cornername point inpool {pins {}} {decks all}} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set jobs {}
    set sets [expr {[llength $pins] ? {core} : $decks eq "liberty" ? {core pad} : {core held pad pad_off}}]
    set slews {}
    if {!$inpool && "pad" in $sets} {
        set slews [pad_slews_table $padname $cornername $point]
    }
    foreach set $sets {
        set padset [expr {$set in {pad pad_off}}]
        set run capacitance_${set}_gate
        if {[llength $pins]} {
            append run _[join [lmap pin $pins {::gopad::bench::node $pin}] _]
        }
        if {$padset && $inpool} {
            # Price a deck that waits for its PAD edges as one of 3 ns edges, about the delay
            # tables' PAD transitions at the middle load; the price only orders the pool
            set d [capacitance_gate $padname $cornername $set {} {rise 3.0 fall 3.0}]
            set gate [dict create name $padname/$cornername/$run dir [dir runs $padname $cornername $run] \
                step capacitance pad $padname corner $cornername method gate case [dict get $d case] \
                cost [dict get $d cost] needs [list [dict get $point job]] \
                make [list ::gopad::build::capacitance_pad_gate $padname $cornername $set $point $run {}]]
        } else {
            set d [capacitance_gate $padname $cornername $set $pins [expr {$padset ? $slews : {}}]]
            set gate [job $padname $cornername capacitance $run $d method gate case [dict get $d case] \
                edges [dict get $d edges] pins [dict get $d pins] slot [dict get $d slot] clamps [dict get $d clamps]]
        }
        lappend jobs $gate
        if {[llength $pins] || $decks eq "liberty"} continue
        # Price the direct deck as its characterisation deck, which pulses the same pins in the same slots
        set run capacitance_${set}_direct
        lappend jobs [dict create name $padname/$cornername/$run dir [dir runs $padname $cornername $run] \
            step capacitance pad $padname corner $cornername method direct case [dict get $d case] \
            cost [dict get $d cost] needs [list [dict get $gate name]] \
            make [list ::gopad::build::capacitance_direct $padname $cornername $set [dict remove $gate deck make needs]]]
    }

    # Second method for PAD: its small-signal capacitance across the swing
    if {![llength $pins] && $decks ne "liberty"} {
        set d [::gopad::bench::pad_ac_deck $pad $corner [netlist_files $pad]]
        lappend jobs [job $padname $cornername capacitance pad_ac $d method ac case ac biases [dict get $d biases]]
    }
    return $jobs
}

# Direct capacitance deck of a set, from the edges of its characterisation run
proc ::gopad::build::capacitance_direct {padname cornername set gate needed} {
    variable made
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set nl [capacitance_netlists $padname $set]
    set opts [expr {$set eq "held" ? [first_stage $padname] : {}}]
    # A characterisation deck made in the pool left its edges and slot with its maker
    if {[dict exists $made [dict get $gate name]]} {
        set gate [dict merge $gate [dict get $made [dict get $gate name]]]
    }
    dict set opts slot [dict get $gate slot]
    set dir [dict get $needed [dict get $gate name] dir]
    set values [::gopad::measure::read_run $dir [dict get $gate names]]
    set slews [::gopad::bench::capacitance_shapes $dir [dict get $gate pins] [dict get $gate edges] \
        [dict get $gate slot] [expr {[dict get $th slew_lower_pct] / 100.0}] [expr {[dict get $th slew_upper_pct] / 100.0}]]
    foreach row [::gopad::bench::capacitance_rows $dir [dict get $gate case] gate [dict get $gate edges] $values] {
        dict set slews [lindex $row 0],[lindex $row 1] [lindex $row end-1]
        dict set slews [lindex $row 0],[lindex $row 1],settle [lindex $row 7]
    }
    set d [::gopad::bench::capacitance_deck $pad $corner $set direct $slews $th $nl $opts]
    dict set made $padname/$cornername/capacitance_${set}_direct \
        [dict create names [dict get $d names] edges [dict get $d edges] clamps [dict get $d clamps]]
    return [dict get $d deck]
}

# Capacitance, Miller and clamp tables from the characterisation and direct runs
#   With pins given, their new switching rows replace the old ones and every other row is kept.
proc ::gopad::build::capacitance_collect {padname cornername jobs {pins {}} {decks all}} {
    variable made
    set columns {pin edge case method swing_v charge_pc capacitance_pf settle_ns later_pc transition_ns run}
    set file [dir results $padname $cornername capacitance.tsv]
    set rows {}
    set clamps {}
    foreach method {gate direct} {
        foreach job $jobs {
            if {[dict get $job method] ne $method} continue
            if {[dict exists $made [dict get $job name]]} {
                set job [dict merge $job [dict get $made [dict get $job name]]]
            }
            set values [::gopad::measure::read_run [dict get $job dir] [dict get $job names]]
            lappend rows {*}[::gopad::bench::capacitance_rows [dict get $job dir] [dict get $job case] $method \
                [dict get $job edges] $values]
            # A clamp may meet its net within 1% of VCCD, the lowest rail
            set limit [expr {0.01 * [dict get [corner $cornername] vccd]}]
            foreach row [::gopad::bench::clamp_rows [dict get $job dir] [dict get $job clamps] $values $limit] {
                lappend clamps [linsert $row 2 $method]
            }
        }
    }
    if {[llength $pins]} {
        set kept {}
        foreach row [::gopad::liberty::read_tsv $file $columns {}] {
            set old [lmap column $columns {dict get $row $column}]
            if {[dict get $row pin] in $pins && [dict get $row case] eq "switching" && [dict get $row method] eq "gate"} continue
            lappend kept $old
        }
        puts "capacitance: new switching rows of [join $pins {, }] at $cornername; their held and direct rows\
            are those of the earlier run, and miller.tsv takes the new switching rows less those held rows"
        set rows [concat $rows $kept]
        write_tsv $file $columns $rows
        write_tsv [dir results $padname $cornername miller.tsv] \
            {pin edge method switching_pf held_pf miller_pf miller_pct} [::gopad::bench::miller_rows $rows]
        return
    }
    write_tsv $file $columns $rows
    if {$decks eq "liberty"} {
        # Remove the tables of an earlier run, which the rows just written no longer match
        file delete [dir results $padname $cornername miller.tsv] [dir results $padname $cornername clamps.tsv] \
            [dir results $padname $cornername pad_ac.tsv]
        puts "capacitance: only the decks that the Liberty reads at $cornername; the held, buffer-off and direct rows,\
            the Miller and clamp tables and PAD's small-signal table come with the whole capacitance step"
        return
    }
    set ac {}
    foreach job $jobs {
        if {[dict get $job method] ne "ac"} continue
        set values [::gopad::measure::read_run [dict get $job dir] [dict get $job names]]
        lappend ac {*}[::gopad::bench::pad_ac_rows [dict get $job dir] $cornername [dict get $job biases] $values]
    }
    write_tsv [dir results $padname $cornername pad_ac.tsv] {corner case bias_v c_1mhz_pf c_10mhz_pf c_100mhz_pf run} $ac
    write_tsv [dir results $padname $cornername miller.tsv] \
        {pin edge method switching_pf held_pf miller_pf miller_pct} [::gopad::bench::miller_rows $rows]
    write_tsv [dir results $padname $cornername clamps.tsv] {pin net method clamp_v before_v run} $clamps
}

# Step: the capacitance decks whose values the Liberty holds, again at a fine largest step
#   A fine step resolves each pin's settling, which ends the window, so these runs are the
#   reference of the deck's own step. point and inpool as for capacitance_jobs.
proc ::gopad::build::capacitance_step_jobs {padname cornername point inpool} {
    variable fine_step_ps
    set jobs {}
    set slews {}
    if {!$inpool} {
        set slews [pad_slews_table $padname $cornername $point]
    }
    foreach set {core pad} {
        set run capacitance_${set}_step
        if {$set eq "pad" && $inpool} {
            set d [capacitance_gate $padname $cornername $set {} {rise 3.0 fall 3.0} $fine_step_ps]
            lappend jobs [dict create name $padname/$cornername/$run dir [dir runs $padname $cornername $run] \
                step capacitance_step pad $padname corner $cornername method gate case [dict get $d case] \
                cost [expr {[dict get $d cost] * [::gopad::bench::step_weight $fine_step_ps]}] \
                needs [list [dict get $point job]] \
                make [list ::gopad::build::capacitance_pad_gate $padname $cornername $set $point $run $fine_step_ps]]
            continue
        }
        set d [capacitance_gate $padname $cornername $set {} [expr {$set eq "pad" ? $slews : {}}] $fine_step_ps]
        dict set d cost [expr {[dict get $d cost] * [::gopad::bench::step_weight $fine_step_ps]}]
        lappend jobs [job $padname $cornername capacitance_step $run $d method gate case [dict get $d case] \
            edges [dict get $d edges] pins [dict get $d pins] slot [dict get $d slot] clamps {}]
    }
    return $jobs
}

# Fine-step capacitance table, in the columns of the capacitance table
proc ::gopad::build::capacitance_step_collect {padname cornername jobs} {
    variable made
    set rows {}
    foreach job $jobs {
        if {[dict exists $made [dict get $job name]]} {
            set job [dict merge $job [dict get $made [dict get $job name]]]
        }
        set values [::gopad::measure::read_run [dict get $job dir] [dict get $job names]]
        lappend rows {*}[::gopad::bench::capacitance_rows [dict get $job dir] [dict get $job case] gate \
            [dict get $job edges] $values]
    }
    write_tsv [dir results $padname $cornername capacitance_step.tsv] \
        {pin edge case method swing_v charge_pc capacitance_pf settle_ns later_pc transition_ns run} $rows
}

# Points of the direct runs: the middle drive and load of the grid, and a point between grid
# points in the last interval of both axes
#   Returns a list of point name, drive in pF and load in pF.
proc ::gopad::build::direct_points {drives loads} {
    foreach {axis values} [list drive $drives load $loads] {
        if {[llength $values] < 3} {
            error "the direct runs need three or more $axis values on the grid, not '$values'"
        }
    }
    set between_drive [format %g [expr {([lindex $drives end-1] + [lindex $drives end]) / 2.0}]]
    set between_load [format %g [expr {([lindex $loads end-1] + [lindex $loads end]) / 2.0}]]
    return [list grid [lindex $drives 1] [lindex $loads 1] between $between_drive $between_load]
}

# Step: direct runs on the edge bench, at a grid point and a point between grid points
#   The edge bench runs each edge from its own operating point, so its grid point shares no
#   edge sequence or spacing with the delay deck of the same load and drive.
proc ::gopad::build::direct_jobs {padname cornername drives loads} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set nl [netlist_files $pad]
    set jobs {}
    foreach {point drive load} [direct_points $drives $loads] {
        set d [::gopad::bench::edge_deck $pad $corner $load $drive $th $nl]
        lappend jobs [job $padname $cornername direct direct_$point $d load $load drive $drive point $point]
    }
    return $jobs
}

# Direct delay table
proc ::gopad::build::direct_collect {padname cornername jobs} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set rows {}
    foreach job $jobs {
        set values [::gopad::measure::read_run [dict get $job dir] [dict get $job names]]
        foreach row [::gopad::bench::edge_rows [dict get $job dir] [dict get $job load] [dict get $job drive] \
                $values [dict get $corner vddio] [dict get $th pull_ohm]] {
            lappend rows [linsert $row end-1 [dict get $job point]]
        }
    }
    write_tsv [dir results $padname $cornername direct.tsv] \
        {arc related_pin timing_type timing_sense edge drive_pf slew_ns load_pf delay_ns transition_ns point run} $rows
}

# Step: one delay point again with a 10 ps step, against the characterisation step
proc ::gopad::build::timestep_jobs {padname cornername drives loads} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set nl [netlist_files $pad]
    set drive [lindex $drives 1]
    set load [lindex $loads 1]
    set d [::gopad::bench::delay_deck $pad $corner $load [list $drive] $th $nl 10]
    return [list [job $padname $cornername timestep timestep_10ps $d load $load drive $drive]]
}

# Time-step table
proc ::gopad::build::timestep_collect {padname cornername jobs} {
    point_collect $padname $cornername $jobs timestep.tsv
}

# Step: one delay point on the unmerged netlist, against the merged netlist's point
proc ::gopad::build::merge_jobs {padname cornername drives loads} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set drive [lindex $drives 1]
    set load [lindex $loads 1]
    set d [::gopad::bench::delay_deck $pad $corner $load [list $drive] $th [netlist_files $pad unmerged]]
    # Price it as the unmerged netlist runs: a one-point deck took 196 core-s against 83 merged
    dict set d cost [expr {[dict get $d cost] * 2.4}]
    return [list [job $padname $cornername merge merge_unmerged $d load $load drive $drive]]
}

# Table of a single point of the delay bench
proc ::gopad::build::point_collect {padname cornername jobs file} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set rows {}
    foreach job $jobs {
        set run [dict get $job dir]
        set load [dict get $job load]
        set values [::gopad::measure::read_run $run [dict get $job names]]
        set fine [::gopad::bench::delay_rows $run $load [list [dict get $job drive]] $values \
            [dict get $corner vddio] [dict get $th pull_ohm]]
        foreach row $fine {
            lassign $row arc pin type sense edge k slew l delay transition
            lappend rows [list $arc $edge 1 $load $delay $transition $run]
        }
    }
    write_tsv [dir results $padname $cornername $file] \
        {arc edge drive load_pf delay_ns transition_ns run} $rows
}

# Map grid of a grid, with its corners and unseen points
proc ::gopad::build::map_spec {grid} {
    if {![dict exists $grid map]} {
        error "the grid has no map"
    }
    set spec [dict get $grid map]
    foreach key {corners vddio_droop_pct vccd_droop_pct load_pf unseen} {
        if {![dict exists $spec $key]} {
            error "the map of the grid has no $key"
        }
    }
    foreach axis {vddio_droop_pct vccd_droop_pct load_pf} {
        ::gopad::table::check_axis $axis [dict get $spec $axis]
    }
    return $spec
}

# Middle value of an axis
proc ::gopad::build::middle {axis} {
    return [lindex $axis [expr {[llength $axis] / 2}]]
}

# Step: map, one deck a load and VDDIO droop holding every VCCD droop, one point again at a 10 ps
#   step, and the delay bench at that point's load and nominal supply
proc ::gopad::build::map_jobs {padname cornername spec} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set nl [netlist_files $pad]
    set jobs {}
    foreach load [dict get $spec load_pf] {
        foreach vddio [dict get $spec vddio_droop_pct] {
            set points [lmap vccd [dict get $spec vccd_droop_pct] {
                dict create vddio_droop_pct $vddio vccd_droop_pct $vccd
            }]
            set d [::gopad::bench::map_deck $pad $corner $load $points $th $nl]
            lappend jobs [job $padname $cornername map map_${load}pF_vddio$vddio $d \
                load $load points $points kind grid]
        }
    }
    set point [dict create vddio_droop_pct [middle [dict get $spec vddio_droop_pct]] \
        vccd_droop_pct [middle [dict get $spec vccd_droop_pct]]]
    set load [middle [dict get $spec load_pf]]
    set d [::gopad::bench::map_deck $pad $corner $load [list $point] $th $nl 10]
    lappend jobs [job $padname $cornername map map_timestep_10ps $d load $load points [list $point] kind timestep]

    # The same load at nominal supply on the delay bench, whose pin is driven straight by buf_4
    set d [::gopad::bench::delay_deck $pad $corner $load {0} $th $nl]
    lappend jobs [job $padname $cornername map map_delay_bench $d load $load \
        points [list [dict create vddio_droop_pct 0 vccd_droop_pct 0]] kind delay_bench]
    return $jobs
}

# Value columns of the map file: delay and transition of each output edge, a disable's delay alone,
# and buf_4's own transition at the edge's input pin, which the slew term is taken against
proc ::gopad::build::map_columns {} {
    set columns {}
    foreach {arc edge} {out_pad rise out_pad fall oe_pad_enable rise oe_pad_enable fall oe_pad_disable rise oe_pad_disable fall} {
        lappend columns ${arc}_${edge}_delay_ns
        if {$arc ne "oe_pad_disable"} {
            lappend columns ${arc}_${edge}_transition_ns
        }
        lappend columns ${arc}_${edge}_pin_transition_ns
    }
    return $columns
}

# Map rows of a list of jobs
proc ::gopad::build::map_job_rows {padname cornername jobs} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set rows {}
    foreach job $jobs {
        set values [::gopad::measure::read_run [dict get $job dir] [dict get $job names]]
        lappend rows {*}[::gopad::bench::map_rows [dict get $job dir] $corner [dict get $job load] \
            [dict get $job points] $values [dict get $th pull_ohm]]
    }
    return $rows
}

# Map rows of delay-bench runs at nominal supply, one drive each
proc ::gopad::build::bench_rows {padname cornername jobs} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set rows {}
    foreach job $jobs {
        set values [::gopad::measure::read_run [dict get $job dir] [dict get $job names]]
        foreach row [::gopad::bench::delay_rows [dict get $job dir] [dict get $job load] {0} $values \
                [dict get $corner vddio] [dict get $th pull_ohm]] {
            lassign $row arc pin type sense edge drive slew load delay transition run
            lappend rows [list 0 0 $load $arc $edge $delay $transition $slew $run]
        }
    }
    return $rows
}

# Map results, the map file, the 10 ps point and the cost of each deck
proc ::gopad::build::map_collect {padname cornername spec jobs} {
    set pad [::gopad::pads::load $padname]
    set columns {vddio_droop_pct vccd_droop_pct load_pf arc edge delay_ns transition_ns slew_ns run}
    set grid [lmap job $jobs {expr {[dict get $job kind] eq "grid" ? $job : [continue]}}]
    set fine [lmap job $jobs {expr {[dict get $job kind] eq "timestep" ? $job : [continue]}}]
    set bench [lmap job $jobs {expr {[dict get $job kind] eq "delay_bench" ? $job : [continue]}}]
    set rows [map_job_rows $padname $cornername $grid]
    write_tsv [dir results $padname $cornername map.tsv] $columns $rows
    write_tsv [dir results $padname $cornername map_timestep.tsv] $columns [map_job_rows $padname $cornername $fine]
    write_tsv [dir results $padname $cornername map_delay_bench.tsv] \
        {point vddio_droop_pct vccd_droop_pct load_pf arc edge delay_ns transition_ns run} \
        [lmap row [bench_rows $padname $cornername $bench] {
            lassign $row vddio vccd load arc edge delay transition slew run
            list delay_bench $vddio $vccd $load $arc $edge $delay $transition $run
        }]

    # One line a point, load fastest, then VCCD, then VDDIO
    set values [dict create]
    foreach row $rows {
        lassign $row vddio vccd load arc edge delay transition slew
        dict set values [list $vddio $vccd $load] ${arc}_${edge}_delay_ns $delay
        if {$arc ne "oe_pad_disable"} {
            dict set values [list $vddio $vccd $load] ${arc}_${edge}_transition_ns $transition
        }
        dict set values [list $vddio $vccd $load] ${arc}_${edge}_pin_transition_ns $slew
    }
    set lines {}
    foreach vddio [dict get $spec vddio_droop_pct] {
        foreach vccd [dict get $spec vccd_droop_pct] {
            foreach load [dict get $spec load_pf] {
                set key [list $vddio $vccd $load]
                if {![dict exists $values $key]} {
                    error "map of $padname at $cornername: no run gave the point $vddio% VDDIO, $vccd% VCCD droop, $load pF"
                }
                lappend lines [list {*}$key {*}[lmap column [map_columns] {dict get $values $key $column}]]
            }
        }
    }
    set file [dir map [dict get $pad cell]__$cornername.map]
    ::gopad::map::write $file [list {*}$::gopad::map::axes {*}[map_columns]] $lines
    puts "map: $file, [llength $lines] points"

    set costs [lmap job $jobs {
        list [file tail [dict get $job dir]] [dict get $job kind] [llength [dict get $job points]] [dict get $job load] \
            [format %.1f [dict get $job core]] [format %.1f [expr {[dict get $job core] / [llength [dict get $job points]]}]]
    }]
    write_tsv [dir results $padname $cornername map_costs.tsv] {run kind points load_pf core_s core_s_a_point} $costs
}

# Step: unseen points of the map, each its own transient
proc ::gopad::build::unseen_jobs {padname cornername spec} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set nl [netlist_files $pad]
    set jobs {}
    dict for {name point} [dict get $spec unseen] {
        set load [dict get $point load_pf]
        set points [list [dict remove $point load_pf]]
        set d [::gopad::bench::map_deck $pad $corner $load $points $th $nl]
        lappend jobs [job $padname $cornername unseen unseen_$name $d load $load points $points point $name]
    }
    return $jobs
}

# Unseen-point table
proc ::gopad::build::unseen_collect {padname cornername jobs} {
    set rows {}
    foreach job $jobs {
        foreach row [map_job_rows $padname $cornername [list $job]] {
            lassign $row vddio vccd load arc edge delay transition slew run
            lappend rows [list [dict get $job point] $vddio $vccd $load $arc $edge $delay $transition $run]
        }
    }
    write_tsv [dir results $padname $cornername unseen.tsv] \
        {point vddio_droop_pct vccd_droop_pct load_pf arc edge delay_ns transition_ns run} $rows
}

# Liberty of the ring's corner, which the ring's collection reads for PAD's capacitance and the index
proc ::gopad::build::ring_liberty {pad ring} {
    set file [dir liberty [dict get $pad cell]__[dict get $ring corner].lib]
    if {![file exists $file]} {
        error "the ring needs the Liberty of [dict get $ring corner], and $file does not exist; build the liberty step first"
    }
    set library [::gopad::compare::read_liberty $file]
    if {![dict exists $library pins PAD capacitance]} {
        error "$file gives PAD no capacitance, which the ring's loads need"
    }
    set pad_pf [expr {[::gopad::read::number [dict get $library pins PAD capacitance] "$file PAD capacitance" -positive] \
        * [dict get $library cap_pf]}]
    return [dict create file $file library $library pad_pf $pad_pf]
}

# Step: the pad ring, one deck a pattern, each started ahead of every other deck of its pool
#   The decks are made before the Liberty is written, so their spacings count each other pad on a
#   net at the ring's allowance for PAD's capacitance; the supply files take the Liberty's value.
proc ::gopad::build::ring_jobs {padname ring} {
    set pad [::gopad::pads::load $padname]
    set corner [corner [dict get $ring corner]]
    set th [thresholds $pad $corner]
    set nl [netlist_files $pad]
    set jobs {}
    foreach pattern [dict get $ring patterns] {
        set groups [::gopad::ring::deck_groups $ring $pattern]
        set part 0
        foreach group $groups {
            incr part
            set run [expr {[llength $groups] > 1 ? "ring_${pattern}_$part" : "ring_$pattern"}]
            set switching [expr {[llength $groups] > 1 ? $group : {}}]
            set d [::gopad::ring::deck $pad $ring $pattern $corner $th $nl $::gopad::ring::spacing_pad_pf $switching]
            lappend jobs [job $padname [dict get $ring corner] ring $run $d pattern $pattern \
                schedule [dict get $d schedule] loads [dict get $d loads] first 1 heavy 1]
        }
    }
    return $jobs
}

# Ring results: ring.tsv, a supply file a pattern, ring.v and the cost of each deck
proc ::gopad::build::ring_collect {padname ring jobs} {
    set pad [::gopad::pads::load $padname]
    set cell [dict get $pad cell]
    set corner [corner [dict get $ring corner]]
    set th [thresholds $pad $corner]
    set liberty [ring_liberty $pad $ring]
    set mapfile [dir map ${cell}__[dict get $ring corner].map]
    if {![file exists $mapfile]} {
        error "the ring's supply files need the map $mapfile, which does not exist; build the map step first"
    }
    set map [::gopad::map::read $mapfile]
    set pads [dict get $ring pads]

    # Rows of every pattern, in the ring's order
    set rows {}
    set statics [dict create]
    set costs {}
    foreach pattern [dict get $ring patterns] {
        set mine [lmap job $jobs {expr {[dict get $job pattern] eq $pattern ? $job : [continue]}}]
        if {![llength $mine]} {
            error "the ring has no run of pattern $pattern"
        }
        foreach job $mine {
            set values [::gopad::measure::read_run [dict get $job dir] [dict get $job names]]
            # Name the run folder from the ring folder, as the ring check reads it
            set run [file join .. {*}[lrange [file split [dict get $job dir]] [llength [file split [dir]]] end]]
            lappend rows {*}[::gopad::ring::rows $pattern $run [dict get $job schedule] $pads \
                $values [dict get $th pull_ohm]]
            # Static averages from the pattern's first deck; every deck starts from the same state
            if {![dict exists $statics $pattern]} {
                foreach {name info} $pads {
                    set id [string tolower $name]
                    dict set statics $pattern $name [list [dict get $values sv_$id] [dict get $values sc_$id]]
                }
            }
            lappend costs [list $pattern [file tail [dict get $job dir]] [format %.1f [dict get $job wall]] [format %.1f [dict get $job core]]]
        }
    }
    ::gopad::ring::index_check $rows [::gopad::ring::liberty_tables [dict get $liberty library]]

    set folder [dir ring]
    write_tsv [file join $folder ring.tsv] $::gopad::ring::columns $rows
    write_tsv [file join $folder costs.tsv] {pattern run wall_s core_s} $costs
    set loads [::gopad::ring::loads $pads [dict get $liberty pad_pf]]
    foreach pattern [dict get $ring patterns] {
        lassign [::gopad::ring::supplies $ring $pattern $rows [dict get $statics $pattern] $loads $map $corner $cell] voltages pins
        ::gopad::supplies::write [file join $folder $pattern.supplies] $voltages $pins \
            "Pad ring, pattern $pattern, [dict get $ring corner]: averages over each edge's window from [dict get $ring corner] runs of ./gopad build --steps ring; a static line did not switch"
    }
    set f [open [file join $folder ring.v] w]
    puts -nonewline $f [::gopad::ring::verilog $ring $cell]
    close $f
    puts "ring: [file join $folder ring.tsv], [llength $rows] rows, [llength [dict get $ring patterns]] supply files"
}

# Per-transient cost of each netlist form, from decks of one and two points run side by side
#   The second transient of a deck costs what the first does, so the difference of the two
#   decks is one transient and the rest is the deck's set-up.
proc ::gopad::build::costs {gridname} {
    set grid [grid $gridname]
    set padname [lindex [dict get $grid pads] 0]
    set cornername [lindex [dict get $grid corners] 0]
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set drive [lindex [dict get $grid drive_pf] 1]
    set load [lindex [dict get $grid load_pf] 1]
    set jobs {}
    foreach form {schematic unmerged merged} {
        foreach points {1 2} {
            set d [::gopad::bench::delay_deck $pad $corner $load [lrepeat $points $drive] $th [netlist_files $pad $form]]
            lappend jobs [job $padname $cornername costs costs_${form}_$points $d form $form points $points]
        }
    }
    # Run all six decks at once, whatever GOPAD_JOBS says, so that each pair shares one load
    set saved [array get ::env GOPAD_JOBS]
    set ::env(GOPAD_JOBS) [llength $jobs]
    try {
        set runs [dict get [::gopad::pool::run "costs $padname $cornername" $jobs] runs]
    } finally {
        unset -nocomplain ::env(GOPAD_JOBS)
        array set ::env $saved
    }
    set core [dict create]
    foreach job $jobs {
        dict set core [dict get $job form] [dict get $job points] [dict get $runs [dict get $job name] core]
    }
    set rows {}
    foreach form {schematic unmerged merged} {
        set one [dict get $core $form 1]
        set two [dict get $core $form 2]
        lappend rows [list $form $drive $load [format %.1f $one] [format %.1f $two] \
            [format %.1f [expr {$two - $one}]] [format %.1f [expr {2 * $one - $two}]] [dir runs $padname $cornername]]
        puts [format "costs: %-9s one point %.1f core-s, two points %.1f core-s, %.1f core-s a transient" \
            $form $one $two [expr {$two - $one}]]
    }
    write_tsv [dir results $padname $cornername costs.tsv] \
        {netlist drive_pf load_pf one_point_s two_points_s transient_s setup_s runs} $rows
}

# Settings of a build, each checked against what exists before anything starts
#   options: corners (some of the grid's Liberty corners), pins (capacitance of these core pins
#   only), decks (liberty: only the capacitance decks whose values the Liberty holds) and reuse
#   (extraction: no new Magic run). An option of a step that the build leaves out is refused,
#   because it would be ignored. Returns a dict: grid (with the corners given), want (the
#   steps), pins, decks and reuse.
proc ::gopad::build::plan {gridname only {options {}}} {
    variable steps
    set grid [grid $gridname]
    foreach key [dict keys $options] {
        if {$key ni {corners pins reuse decks}} {
            error "unknown build option '$key'"
        }
    }

    # Steps
    foreach step $only {
        if {$step ni $steps} {
            error "unknown step '$step' (steps: [join $steps {, }])"
        }
    }
    repeated steps $only
    set want [expr {[llength $only] ? $only : $steps}]

    # A grid without a ring builds none unless the ring step is named, which then fails
    if {![llength $only] && ![dict exists $grid ring]} {
        set want [lmap step $want {expr {$step eq "ring" ? [continue] : $step}}]
        puts "build $gridname: the grid has no pad ring, so the ring step is left out"
    } elseif {"ring" in $want && ![dict exists $grid ring]} {
        error "grid $gridname has no pad ring, so the ring step cannot run"
    }
    # One ring folder holds the ring of one pad
    if {"ring" in $want && [llength [dict get $grid pads]] != 1} {
        error "grid $gridname has the pads [join [dict get $grid pads] {, }], and the ring is built of one"
    }

    # Values of each option
    set pins [expr {[dict exists $options pins] ? [dict get $options pins] : {}}]
    set decks [expr {[dict exists $options decks] ? [dict get $options decks] : "all"}]
    set reuse [expr {[dict exists $options reuse] ? [dict get $options reuse] : {}}]
    if {$decks ni {all liberty}} {
        error "--decks takes all or liberty, not '$decks'"
    }
    if {$reuse ni {{} extraction}} {
        error "--reuse takes extraction, not '$reuse'"
    }
    if {[dict exists $options pins] && [dict exists $options decks]} {
        error "--pins runs the switching deck of its pins alone, so it takes no --decks"
    }
    if {[dict exists $options corners]} {
        foreach name [dict get $options corners] {
            if {$name ni [dict get $grid corners]} {
                error "corner $name is not a Liberty corner of grid $gridname ([join [dict get $grid corners] {, }])"
            }
        }
        repeated corners [dict get $options corners]
        set liberty_steps {delay capacitance direct timestep merge capacitance_step liberty}
        if {![llength [lmap step $want {expr {$step in $liberty_steps ? $step : [continue]}}]]} {
            error "--corners picks the Liberty corners, at which none of the steps [join $want {, }] is built"
        }
        dict set grid corners [dict get $options corners]
    }
    foreach padname [dict get $grid pads] {
        set core [::gopad::bench::capacitance_pins [::gopad::pads::load $padname] core]
        foreach pin $pins {
            if {$pin ni $core} {
                error "--pins: $pin is not a core pin of $padname (core pins: [join $core {, }])"
            }
        }
    }
    repeated pins $pins

    # Options of the steps given
    foreach {key step} {pins capacitance decks capacitance reuse netlist} {
        if {[dict exists $options $key] && $step ni $want} {
            error "--$key applies to the $step step, which this build leaves out (steps: [join $want {, }])"
        }
    }
    return [dict create grid $grid want $want pins $pins decks $decks reuse $reuse]
}

# Refuse a value given twice in a list option
proc ::gopad::build::repeated {name values} {
    set seen {}
    foreach value $values {
        if {$value in $seen} {
            error "--$name names $value twice"
        }
        lappend seen $value
    }
}

# Every step of a grid, with the decks of every pad, corner and step in one pool
#   options: as for plan
proc ::gopad::build::all {gridname only {options {}}} {
    set plan [plan $gridname $only $options]
    foreach key {grid want pins decks reuse} {
        set $key [dict get $plan $key]
    }
    set drives [dict get $grid drive_pf]
    set loads [dict get $grid load_pf]
    set t0 [clock milliseconds]
    set total 0.0
    if {"netlist" in $want} {
        set core [netlists $grid $reuse]
        set total $core
        puts [format "step netlist: %.1f core-seconds, %.1f s wall" $core [expr {([clock milliseconds] - $t0) / 1000.0}]]
    }

    # Decks of the wanted steps
    set jobs {}
    foreach padname [dict get $grid pads] {
        foreach cornername [dict get $grid corners] {
            foreach step {delay capacitance direct timestep merge capacitance_step} {
                if {$step ni $want} continue
                # The time step and the merge are checked at one point, at the first corner
                if {$step in {timestep merge} && $cornername ne [lindex [dict get $grid corners] 0]} continue
                switch -- $step {
                    delay { lappend jobs {*}[delay_jobs $padname $cornername $drives $loads] }
                    capacitance {
                        set point [pad_edge_point $padname $cornername $drives $loads]
                        lappend jobs {*}[capacitance_jobs $padname $cornername $point [expr {"delay" in $want}] $pins $decks]
                    }
                    direct { lappend jobs {*}[direct_jobs $padname $cornername $drives $loads] }
                    timestep { lappend jobs {*}[timestep_jobs $padname $cornername $drives $loads] }
                    merge { lappend jobs {*}[merge_jobs $padname $cornername $drives $loads] }
                    capacitance_step {
                        set point [pad_edge_point $padname $cornername $drives $loads]
                        lappend jobs {*}[capacitance_step_jobs $padname $cornername $point [expr {"delay" in $want}]]
                    }
                }
            }
        }
    }
    set mapspec {}
    if {"map" in $want || "unseen" in $want} {
        set mapspec [map_spec $grid]
        foreach padname [dict get $grid pads] {
            foreach cornername [dict get $mapspec corners] {
                if {"map" in $want} {
                    lappend jobs {*}[map_jobs $padname $cornername $mapspec]
                }
                if {"unseen" in $want} {
                    lappend jobs {*}[unseen_jobs $padname $cornername $mapspec]
                }
            }
        }
    }
    set ringspec {}
    if {"ring" in $want} {
        set ringspec [::gopad::ring::spec $grid]
        foreach padname [dict get $grid pads] {
            lappend jobs {*}[ring_jobs $padname $ringspec]
        }
    }
    set runs [dict create]
    if {[llength $jobs]} {
        set runs [dict get [::gopad::pool::run "build $gridname" $jobs] runs]
        set listed [lmap job $jobs {
            set r [dict get $runs [dict get $job name]]
            list [dict get $job name] [dict get $job step] [dict get $job pad] [dict get $job corner] \
                [format %.1f [dict get $r wall]] [format %.1f [dict get $r core]]
        }]
        # Keep the jobs of an earlier build of other steps, such as make check's Liberty part
        set file [dir results jobs_$gridname.tsv]
        if {[file exists $file]} {
            set names [lmap job $jobs {dict get $job name}]
            foreach row [::gopad::liberty::read_tsv $file {job step pad corner wall_s core_s} {wall_s core_s}] {
                if {[dict get $row job] in $names} continue
                lappend listed [lmap column {job step pad corner wall_s core_s} {dict get $row $column}]
            }
        }
        write_tsv $file {job step pad corner wall_s core_s} $listed
    }

    # Tables of each step, then the Liberty
    foreach padname [dict get $grid pads] {
        foreach cornername [dict get $grid corners] {
            foreach step {delay capacitance direct timestep merge capacitance_step liberty} {
                if {$step ni $want} continue
                if {$step in {timestep merge} && $cornername ne [lindex [dict get $grid corners] 0]} continue
                set mine [lmap job $jobs {
                    expr {[dict get $job step] eq $step && [dict get $job pad] eq $padname
                        && [dict get $job corner] eq $cornername ? $job : [continue]}
                }]
                set core 0.0
                foreach job $mine {
                    set core [expr {$core + [dict get $runs [dict get $job name] core]}]
                }
                switch -- $step {
                    delay { delay_collect $padname $cornername $drives $mine }
                    capacitance { capacitance_collect $padname $cornername $mine $pins $decks }
                    direct { direct_collect $padname $cornername $mine }
                    timestep { timestep_collect $padname $cornername $mine }
                    merge { point_collect $padname $cornername $mine merge.tsv }
                    capacitance_step { capacitance_step_collect $padname $cornername $mine }
                    liberty { liberty $padname $cornername }
                }
                set total [expr {$total + $core}]
                puts [format "step %s %s %s: %.1f core-seconds in %d run(s)" $step $padname $cornername \
                    $core [llength $mine]]
            }
        }
    }

    # Map and unseen points of each map corner
    if {$mapspec ne ""} {
        foreach padname [dict get $grid pads] {
            foreach cornername [dict get $mapspec corners] {
                foreach step {map unseen} {
                    if {$step ni $want} continue
                    set mine [lmap job $jobs {
                        expr {[dict get $job step] eq $step && [dict get $job pad] eq $padname
                            && [dict get $job corner] eq $cornername
                            ? [dict merge $job [dict create core [dict get $runs [dict get $job name] core]]] : [continue]}
                    }]
                    set core 0.0
                    foreach job $mine {
                        set core [expr {$core + [dict get $job core]}]
                    }
                    switch -- $step {
                        map { map_collect $padname $cornername $mapspec $mine }
                        unseen { unseen_collect $padname $cornername $mine }
                    }
                    set total [expr {$total + $core}]
                    puts [format "step %s %s %s: %.1f core-seconds in %d run(s)" $step $padname $cornername \
                        $core [llength $mine]]
                }
            }
        }
    }
    # Ring of each pad, after the map that its supply files read
    if {$ringspec ne ""} {
        foreach padname [dict get $grid pads] {
            set mine [lmap job $jobs {
                expr {[dict get $job step] eq "ring" && [dict get $job pad] eq $padname
                    ? [dict merge $job [dict get $runs [dict get $job name]]] : [continue]}
            }]
            set core 0.0
            foreach job $mine {
                set core [expr {$core + [dict get $job core]}]
            }
            ring_collect $padname $ringspec $mine
            set total [expr {$total + $core}]
            puts [format "step ring %s %s: %.1f core-seconds in %d run(s)" $padname [dict get $ringspec corner] \
                $core [llength $mine]]
        }
    }
    set wall [expr {max(([clock milliseconds] - $t0) / 1000.0, 0.001)}]
    puts [format "build %s: %.1f core-seconds in all, %.1f s wall, %.1f busy cores on average" \
        $gridname $total $wall [expr {$total / $wall}]]
}

# Parts of a full Liberty whose kit median misses the specification's bound
#   Returns a list of {part median_pct} with part an arc name or "corner".
proc ::gopad::build::kit_misses {file} {
    set limit [::gopad::read::limit [file join $::gopad::root signoff gopad.limits.toml] \
        [::gopad::compare::limit_key extracted]]
    set ours [::gopad::compare::read_liberty $file]
    set kit [::gopad::compare::read_liberty [::gopad::compare::kit_file $ours]]
    set result [::gopad::compare::timing $ours $kit]
    if {[llength [dict get $result errors]]} {
        error "kit comparison of $file: [join [dict get $result errors] {; }]"
    }
    set summary [::gopad::compare::summarise $result]
    set misses {}
    set kept {}
    dict for {class info} [dict get $summary classes] {
        if {[dict get $info median] > $limit} {
            lappend misses [list [::gopad::compare::class_arc $class] [format %.2f [dict get $info median]]]
        } else {
            foreach point [dict get $result points] {
                if {[dict get $point class] eq $class} {
                    lappend kept [expr {abs([dict get $point error])}]
                }
            }
        }
    }
    # The corner goes too when what is left still misses
    if {![llength $kept]} {
        lappend misses [list corner [format %.2f [dict get $summary median]]]
    } elseif {[::gopad::compare::median $kept] > $limit} {
        lappend misses [list corner [format %.2f [::gopad::compare::median $kept]]]
    }
    return [list $misses $limit]
}

# Step: Liberty, with every part whose model misses left out and listed
proc ::gopad::build::liberty {padname cornername} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set cell [dict get $pad cell]
    set name ${cell}__$cornername
    set full [dir liberty full $name.lib]
    set out [dir liberty $name.lib]
    set listing [dir report left_out_$name.tsv]
    file mkdir [file dirname $full] [file dirname $listing]
    ::gopad::liberty::write $pad $corner [dir results $padname $cornername] $full
    set misses {}
    set limit {}
    if {[dict get $corner kit] ne ""} {
        lassign [kit_misses $full] misses limit
    }
    set parts [lmap miss $misses {lindex $miss 0}]
    set rows [lmap miss $misses {list $cell $cornername {*}$miss $limit}]
    write_tsv $listing {cell corner part kit_median_pct limit_pct} $rows
    foreach miss $misses {
        puts "liberty: $name [lindex $miss 0] left out, kit median [lindex $miss 1]% against $limit%"
    }
    if {"corner" in $parts} {
        file delete -force $out
        puts "liberty: $name not written"
    } else {
        set leave [expr {[llength $parts] ? [list -leave_out $parts] : {}}]
        ::gopad::liberty::write $pad $corner [dir results $padname $cornername] $out {*}$leave
        puts "liberty: $out"
    }
    return 0.0
}

# signoff's driver waveform from the OUT rising edge of the middle drive at the lightest CI load
proc ::gopad::build::waveform {} {
    set grid [grid ci]
    set padname [lindex [dict get $grid pads] 0]
    set cornername [lindex [dict get $grid corners] 0]
    set load [lindex [dict get $grid load_pf] 0]
    set pad [::gopad::pads::load $padname]
    set th [thresholds $pad [corner $cornername]]
    set run [dir runs $padname $cornername delay_${load}pF]
    set times [::gopad::bench::corner_times [corner $cornername] $load]
    set from [expr {([dict get $times e3] - 0.5) * 1e-9}]
    set to [expr {([dict get $times e4] - 1.5) * 1e-9}]
    set pairs [::gopad::bench::waveform [file join $run edge_out.txt] $from $to \
        [expr {[dict get $th slew_lower_pct] / 100.0}] [expr {[dict get $th slew_upper_pct] / 100.0}]]
    set text [join [lmap p $pairs {format {[%s, %s]} {*}$p}] {, }]
    set shown [file join build runs $padname $cornername delay_${load}pF]
    return "# Written by ./gopad waveform from $shown (buf_4, drive 1, OUT rising), time in 20-80% transitions\nwaveform = \[$text\]"
}
