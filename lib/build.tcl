# Build steps
namespace eval ::gopad::build {
    variable steps {netlist delay capacitance direct timestep liberty}
    variable core [dict create]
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

# Netlists used by every bench
proc ::gopad::build::netlist_files {pad} {
    set cell [dict get $pad cell]
    return [dict create \
        pad [dir netlist $cell.sp] \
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
proc ::gopad::build::netlists {} {
    foreach cell {sky130_fd_io__top_gpiov2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__inv_1} {
        lassign [::gopad::netlist::write $cell [dir netlist]] file count
        puts "netlist: $file ($count device definition(s) replaced)"
    }
    puts [::gopad::netlist::report]
}

# Step: delay tables
proc ::gopad::build::delay {padname cornername drives loads} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set nl [netlist_files $pad]
    set jobs {}
    foreach load $loads {
        set d [::gopad::bench::delay_deck $pad $corner $load $drives $th $nl]
        set run [dir runs $padname $cornername delay_${load}pF]
        lappend jobs [dict create name delay_${load}pF dir $run deck [dict get $d deck] cost [dict get $d cost] \
            names [dict get $d names] load $load]
    }
    set result [::gopad::pool::run "delay $padname $cornername" $jobs]
    set rows {}
    set release {}
    foreach job $jobs {
        set values [::gopad::measure::read_run [dict get $job dir] [dict get $job names]]
        lappend rows {*}[::gopad::bench::delay_rows [dict get $job dir] [dict get $job load] $drives $values \
            [dict get $corner vddio] [dict get $th pull_ohm]]
        lappend release {*}[::gopad::bench::release_rows [dict get $job dir] [dict get $job load] $drives $values \
            [::gopad::bench::delay_times [dict get $job load]] [dict get $corner vddio] [dict get $th pull_ohm]]
    }
    write_tsv [dir results $padname $cornername delay.tsv] \
        {arc related_pin timing_type timing_sense edge drive slew_ns load_pf delay_ns transition_ns run} $rows
    write_tsv [dir results $padname $cornername release.tsv] \
        {level drive load_pf pad_before_v pad_after_v free_ns vddio_v pull_ohm run} $release
    return [dict get $result core]
}

# Step: capacitance, characterisation runs then direct runs at their transitions
proc ::gopad::build::capacitance {padname cornername} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set nl [netlist_files $pad]
    set core 0.0
    set rows {}
    set slews [dict create]
    foreach method {gate direct} {
        set jobs {}
        foreach set {core pad} {
            set d [::gopad::bench::capacitance_deck $pad $corner $set $method $slews $th $nl]
            set run [dir runs $padname $cornername capacitance_${set}_$method]
            lappend jobs [dict create name capacitance_${set}_$method dir $run deck [dict get $d deck] \
                cost [dict get $d cost] names [dict get $d names] edges [dict get $d edges] \
                pins [dict get $d pins] slot [dict get $d slot]]
        }
        set result [::gopad::pool::run "capacitance $method $padname $cornername" $jobs]
        set core [expr {$core + [dict get $result core]}]
        foreach job $jobs {
            set values [::gopad::measure::read_run [dict get $job dir] [dict get $job names]]
            if {$method eq "gate"} {
                set slews [dict merge $slews [::gopad::bench::capacitance_shapes [dict get $job dir] \
                    [dict get $job pins] [dict get $job edges] [dict get $job slot] \
                    [expr {[dict get $th slew_lower_pct] / 100.0}] [expr {[dict get $th slew_upper_pct] / 100.0}]]]
            }
            foreach row [::gopad::bench::capacitance_rows [dict get $job dir] $method [dict get $job edges] $values] {
                lappend rows $row
                if {$method eq "gate"} {
                    dict set slews [lindex $row 0],[lindex $row 1] [lindex $row end-1]
                    dict set slews [lindex $row 0],[lindex $row 1],settle [lindex $row 6]
                }
            }
        }
    }
    write_tsv [dir results $padname $cornername capacitance.tsv] \
        {pin edge method swing_v charge_pc capacitance_pf settle_ns later_pc transition_ns run} $rows
    return $core
}

# Step: direct runs of the delay bench at a grid point and a point between grid points
proc ::gopad::build::direct {padname cornername drives loads} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set nl [netlist_files $pad]
    # Grid point: middle drive and load; between: halfway in both axes
    set gd [lindex $drives 1]
    set gl [lindex $loads 1]
    set bd [expr {([lindex $drives 1] + [lindex $drives 2]) / 2.0}]
    set bl [expr {([lindex $loads 1] + [lindex $loads 2]) / 2.0}]
    set jobs {}
    foreach {point drive load} [list grid $gd $gl between $bd $bl] {
        set d [::gopad::bench::delay_deck $pad $corner $load [list $drive] $th $nl]
        set run [dir runs $padname $cornername direct_$point]
        lappend jobs [dict create name direct_$point dir $run deck [dict get $d deck] cost [dict get $d cost] \
            names [dict get $d names] load $load drive $drive point $point]
    }
    set result [::gopad::pool::run "direct $padname $cornername" $jobs]
    set rows {}
    foreach job $jobs {
        set values [::gopad::measure::read_run [dict get $job dir] [dict get $job names]]
        foreach row [::gopad::bench::delay_rows [dict get $job dir] [dict get $job load] [list [dict get $job drive]] \
                $values [dict get $corner vddio] [dict get $th pull_ohm]] {
            lappend rows [linsert $row end-1 [dict get $job point]]
        }
    }
    write_tsv [dir results $padname $cornername direct.tsv] \
        {arc related_pin timing_type timing_sense edge drive slew_ns load_pf delay_ns transition_ns point run} $rows
    return [dict get $result core]
}

# Step: one delay point again with a 10 ps step, against the characterisation step
proc ::gopad::build::timestep {padname cornername drives loads} {
    set pad [::gopad::pads::load $padname]
    set corner [corner $cornername]
    set th [thresholds $pad $corner]
    set nl [netlist_files $pad]
    set drive [lindex $drives 1]
    set load [lindex $loads 1]
    set d [::gopad::bench::delay_deck $pad $corner $load [list $drive] $th $nl 10]
    set run [dir runs $padname $cornername timestep_10ps]
    set job [dict create name timestep_10ps dir $run deck [dict get $d deck] cost [dict get $d cost]]
    set result [::gopad::pool::run "timestep $padname $cornername" [list $job]]
    set values [::gopad::measure::read_run $run [dict get $d names]]
    set fine [::gopad::bench::delay_rows $run $load [list $drive] $values [dict get $corner vddio] [dict get $th pull_ohm]]
    # The characterisation rows of the same drive and load
    set rows {}
    foreach row $fine {
        lassign $row arc pin type sense edge k slew l delay transition
        lappend rows [list $arc $edge 1 $load $delay $transition $run]
    }
    write_tsv [dir results $padname $cornername timestep.tsv] \
        {arc edge drive load_pf delay_ns transition_ns run} $rows
    return [dict get $result core]
}

# Every step of a grid
proc ::gopad::build::all {gridname only} {
    variable steps
    set grid [grid $gridname]
    foreach step $only {
        if {$step ni $steps} {
            error "unknown step '$step' (steps: [join $steps {, }])"
        }
    }
    set want [expr {[llength $only] ? $only : $steps}]
    set total 0.0
    set t0 [clock milliseconds]
    if {"netlist" in $want} {
        netlists
    }
    foreach padname [dict get $grid pads] {
        foreach cornername [dict get $grid corners] {
            foreach step {delay capacitance direct timestep liberty} {
                if {$step ni $want} continue
                set start [clock milliseconds]
                switch -- $step {
                    delay { set core [delay $padname $cornername [dict get $grid drive_pf] [dict get $grid load_pf]] }
                    capacitance { set core [capacitance $padname $cornername] }
                    direct { set core [direct $padname $cornername [dict get $grid drive_pf] [dict get $grid load_pf]] }
                    timestep { set core [timestep $padname $cornername [dict get $grid drive_pf] [dict get $grid load_pf]] }
                    liberty { set core [liberty $padname $cornername] }
                }
                set total [expr {$total + $core}]
                puts [format "step %s %s %s: %.1f core-seconds, %.1f s wall" $step $padname $cornername \
                    $core [expr {([clock milliseconds] - $start) / 1000.0}]]
            }
        }
    }
    puts [format "build %s: %.1f core-seconds in all, %.1f s wall" $gridname $total \
        [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# Arc of the Liberty writer for each class of the kit check
proc ::gopad::build::class_arc {class} {
    set arcs {out_pad out_pad enable oe_pad_enable disable oe_pad_disable}
    if {![dict exists $arcs $class]} {
        error "kit check class '$class' has no arc of the Liberty writer"
    }
    return [dict get $arcs $class]
}

# Parts of a full Liberty whose kit median misses the specification's bound
#   Returns a list of {part median_pct} with part an arc name or "corner".
#   The load index of the pad pin holds its characterised capacitance, which is taken from the
#   results here, so that a slip in the written capacitances is left to the capacitance check.
proc ::gopad::build::kit_misses {file pad resultsdir} {
    if {![namespace exists ::gopad::check::kit]} {
        source [file join $::gopad::libdir check kit.tcl]
    }
    set limit [::gopad::check::limit [file join $::gopad::root signoff gopad.limits.toml] reference_plain_pct]
    set ours [::gopad::check::read_liberty $file]
    set padpin [::gopad::liberty::pin_of_class $pad pad]
    set caps [::gopad::liberty::pin_capacitances $pad [file join $resultsdir capacitance.tsv]]
    foreach edge {rise fall} {
        dict set ours pins $padpin ${edge}_capacitance [expr {[dict get $caps $padpin $edge] / [dict get $ours cap_pf]}]
    }
    set kit [::gopad::check::read_liberty [::gopad::check::kit::kit_file $ours]]
    set result [::gopad::check::kit::compare $ours $kit]
    if {[llength [dict get $result errors]]} {
        error "kit comparison of $file: [join [dict get $result errors] {; }]"
    }
    set summary [::gopad::check::kit::summarise $result $limit]
    set misses {}
    set kept {}
    dict for {class info} [dict get $summary classes] {
        if {[dict get $info median] > $limit} {
            lappend misses [list [class_arc $class] [format %.2f [dict get $info median]]]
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
    } elseif {[::gopad::check::median $kept] > $limit} {
        lappend misses [list corner [format %.2f [::gopad::check::median $kept]]]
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
        lassign [kit_misses $full $pad [dir results $padname $cornername]] misses limit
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
        ::gopad::liberty::write $pad $corner [dir results $padname $cornername] $out -leave_out $parts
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
    set times [::gopad::bench::delay_times $load]
    set from [expr {([dict get $times e3] - 0.5) * 1e-9}]
    set to [expr {([dict get $times e4] - 1.5) * 1e-9}]
    set pairs [::gopad::bench::waveform [file join $run edge_out.txt] $from $to \
        [expr {[dict get $th slew_lower_pct] / 100.0}] [expr {[dict get $th slew_upper_pct] / 100.0}]]
    set text [join [lmap p $pairs {format {[%s, %s]} {*}$p}] {, }]
    set shown [file join build runs $padname $cornername delay_${load}pF]
    return "# Written by ./gopad waveform from $shown (buf_4, drive 1, OUT rising), time in 20-80% transitions\nwaveform = \[$text\]"
}
