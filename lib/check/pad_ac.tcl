# PAD capacitance against the small-signal method
namespace eval ::gopad::check::pad_ac {
    variable cell sky130_fd_io__top_gpiov2
    variable cases {buffer_on buffer_off}

    # Columns of the AC table in MHz; the comparison reads 10 MHz, where PAD's capacitance is flat
    variable frequencies {1 10 100}
    variable used 10

    # Biases of one case lie this close to their even steps and to the transient swing, in V
    variable bias_tolerance 1e-3
}

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] capacitance.tcl]

# Corner of a Liberty, from its library name CELL__CORNER
proc ::gopad::check::pad_ac::corner_of {library} {
    variable cell
    set name [dict get $library library]
    if {![regexp "^${cell}__(\[A-Za-z0-9_]+)\$" $name -> corner]} {
        error "[dict get $library file]: library name '$name' is not ${cell}__CORNER"
    }
    return $corner
}

# PAD's rise and fall capacitance in the Liberty, in pF by the file's own capacitive_load_unit
proc ::gopad::check::pad_ac::liberty_pad {library} {
    set file [dict get $library file]
    if {![dict exists $library pins PAD]} {
        error "$file has no pin PAD"
    }
    set result [dict create]
    foreach edge {rise fall} {
        if {![dict exists $library pins PAD ${edge}_capacitance]} {
            error "$file: pin PAD has no ${edge}_capacitance"
        }
        set value [::gopad::read::number [dict get $library pins PAD ${edge}_capacitance] \
            "$file: pin PAD ${edge}_capacitance" -positive]
        dict set result $edge [expr {$value * [dict get $library cap_pf]}]
    }
    return $result
}

# PAD's transient rows of the capacitance table, gate method
#
# Returns case -> edge -> {value PF swing V later PC settle NS transition NS
# line N}. Every case and edge must be there once.
proc ::gopad::check::pad_ac::transient {file} {
    variable cases
    set rows [::gopad::check::read_tsv $file {pin edge case method} \
        -numbers {swing_v capacitance_pf settle_ns later_pc transition_ns} -key {pin edge case method}]
    set result [dict create]
    foreach row $rows {
        if {[dict get $row pin] ne "PAD" || [dict get $row method] ne "gate"} continue
        set line [dict get $row line]
        lassign [lmap key {edge case} {dict get $row $key}] edge case
        if {$case ni $cases} {
            error "$file line $line: PAD's case '$case' is not [join $cases { or }]"
        }
        if {$edge ni {rise fall}} {
            error "$file line $line: edge '$edge' is neither rise nor fall"
        }
        if {[dict exists $result $case $edge]} {
            error "$file line $line: a second gate row for PAD $edge, case $case\
                (the first is line [dict get $result $case $edge line])"
        }
        foreach column {swing_v capacitance_pf} {
            if {[dict get $row $column] <= 0} {
                error "$file line $line: $column of PAD $edge $case is [dict get $row $column], not positive"
            }
        }
        dict set result $case $edge [dict create value [dict get $row capacitance_pf] \
            swing [dict get $row swing_v] later [dict get $row later_pc] settle [dict get $row settle_ns] \
            transition [dict get $row transition_ns] line $line]
    }
    foreach case $cases {
        foreach edge {rise fall} {
            if {![dict exists $result $case $edge]} {
                error "$file has no gate row of PAD $edge, case $case"
            }
        }
    }
    return $result
}

# PAD's swing, which every transient row of PAD must share
proc ::gopad::check::pad_ac::swing {file transient} {
    variable bias_tolerance
    set swing [dict get $transient buffer_on rise swing]
    dict for {case edges} $transient {
        dict for {edge row} $edges {
            if {abs([dict get $row swing] - $swing) > $bias_tolerance} {
                error "$file line [dict get $row line]: PAD $edge $case swings [dict get $row swing] V,\
                    and PAD rise buffer_on swings $swing V"
            }
        }
    }
    return $swing
}

# Average of values over biases by the trapezoidal rule
proc ::gopad::check::pad_ac::average {biases values} {
    set sum 0.0
    foreach a [lrange $biases 0 end-1] b [lrange $biases 1 end] \
            ca [lrange $values 0 end-1] cb [lrange $values 1 end] {
        set sum [expr {$sum + ($b - $a) * ($ca + $cb) / 2.0}]
    }
    return [expr {$sum / ([lindex $biases end] - [lindex $biases 0])}]
}

# PAD's small-signal table of one corner, averaged over the swing
#
# Returns case -> {average {MHZ PF ...} points N low PF high PF}. Every row
# must be of the corner, every case must be there, and each case's biases must
# run from 0 to the swing in even steps with none missing or repeated.
proc ::gopad::check::pad_ac::ac_table {file corner swing} {
    variable cases
    variable frequencies
    variable used
    variable bias_tolerance
    set columns [lmap f $frequencies {format c_%dmhz_pf $f}]
    set rows [::gopad::check::read_tsv $file {corner case} -numbers [concat bias_v $columns] -key {case bias_v}]
    set found [dict create]
    foreach row $rows {
        set line [dict get $row line]
        if {[dict get $row corner] ne $corner} {
            error "$file line $line is of corner '[dict get $row corner]', not $corner"
        }
        set case [dict get $row case]
        if {$case ni $cases} {
            error "$file line $line: case '$case' is not [join $cases { or }]"
        }
        foreach column $columns {
            if {[dict get $row $column] <= 0} {
                error "$file line $line: $column is [dict get $row $column], not a positive capacitance"
            }
        }
        dict lappend found $case $row
    }

    set result [dict create]
    foreach case $cases {
        if {![dict exists $found $case]} {
            error "$file has no row of case $case"
        }
        set list [lsort -real -index 1 [lmap row [dict get $found $case] {list $row [dict get $row bias_v]}]]
        set biases [lmap pair $list {lindex $pair 1}]
        if {[llength $biases] < 3} {
            error "$file holds [llength $biases] bias(es) of case $case, too few to average over the swing"
        }

        # The biases must cover the swing in even steps
        set step [expr {$swing / ([llength $biases] - 1)}]
        set i 0
        foreach bias $biases {
            if {abs($bias - $i * $step) > $bias_tolerance} {
                error "$file: case $case has [llength $biases] biases, and bias [expr {$i + 1}] is $bias V\
                    where an even swing from 0 to the transient's $swing V puts [format %.4g [expr {$i * $step}]] V"
            }
            incr i
        }
        set averages [dict create]
        foreach f $frequencies column $columns {
            dict set averages $f [average $biases [lmap pair $list {dict get [lindex $pair 0] $column}]]
        }
        set values [lmap pair $list {dict get [lindex $pair 0] c_${used}mhz_pf}]
        dict set result $case [dict create average $averages points [llength $biases] \
            low [tcl::mathfunc::min {*}$values] high [tcl::mathfunc::max {*}$values]]
    }
    return $result
}

# Compare each transient value with the small-signal average of its case
#
# Returns a list of rows (case, edge, transient, ac, later, settle and the
# capacitance check's judgement); buffer_on takes the Liberty's values.
proc ::gopad::check::pad_ac::compare {liberty transient ac} {
    variable cases
    variable used
    set rows {}
    foreach case $cases {
        set reference [dict get $ac $case average $used]
        foreach edge {rise fall} {
            set value [expr {$case eq "buffer_on" ? [dict get $liberty $edge] : [dict get $transient $case $edge value]}]
            set from [dict get $transient $case $edge]
            lappend rows [dict merge [dict create case $case edge $edge transient $value ac $reference \
                later [dict get $from later] settle [dict get $from settle]] \
                [::gopad::check::capacitance::judge $value $reference]]
        }
    }
    return $rows
}

# Report text and verdict
proc ::gopad::check::pad_ac::report {rows ac corner files} {
    variable frequencies
    variable used
    set bound_pct [::gopad::check::num $::gopad::check::capacitance::bound_pct]
    set bound_ff [::gopad::check::num [expr {$::gopad::check::capacitance::bound_pf * 1e3}]]
    set lines [list "# PAD capacitance against the small-signal method at $corner" ""]
    lappend lines "The Liberty is [dict get $files liberty], the transient table [dict get $files capacitance]\
        and the small-signal table [dict get $files ac]."
    lappend lines "PAD's transient value with the input buffer on is the Liberty's, and with it off the gate row of\
        the transient table. Each is compared with the small-signal capacitance at $used MHz averaged over the swing,\
        within $bound_pct% of that average or $bound_ff fF, whichever is larger."

    # Averages
    lappend lines "" "## Small-signal averages" "" \
        "| case | biases | [join [lmap f $frequencies {format "%d MHz (fF)" $f}] { | }] | lowest at $used MHz (fF) | highest at $used MHz (fF) |" \
        "|---|---[string repeat {|---} [llength $frequencies]]|---|---|"
    dict for {case info} $ac {
        lappend lines "| $case | [dict get $info points] |\
            [join [lmap f $frequencies {format %.3f [expr {[dict get $info average $f] * 1e3}]}] { | }] |\
            [format %.3f [expr {[dict get $info low] * 1e3}]] | [format %.3f [expr {[dict get $info high] * 1e3}]] |"
    }

    # Comparison
    lappend lines "" "## Transient against small-signal" "" \
        "| case | edge | transient (fF) | later charge (pC) | small-signal (fF) | error (fF) | error | bound (fF) | result |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lappend lines "| [dict get $row case] | [dict get $row edge] |\
            [format %.3f [expr {[dict get $row transient] * 1e3}]] | [format %.4g [dict get $row later]] |\
            [format %.3f [expr {[dict get $row ac] * 1e3}]] | [::gopad::check::capacitance::cells $row]"
    }

    # Worst
    lappend lines "" "## Summary" ""
    set worst [lindex $rows [::gopad::check::greatest [lmap row $rows {dict get $row ratio}]]]
    set misses [llength [lmap row $rows {if {[dict get $row pass]} continue; set row}]]
    lappend lines "The worst value is PAD [dict get $worst edge] [dict get $worst case]:\
        [format %.3f [expr {[dict get $worst transient] * 1e3}]] fF against\
        [format %.3f [expr {[dict get $worst ac] * 1e3}]] fF, [format %.2f [dict get $worst ratio]] times its bound." \
        "$misses of [llength $rows] values miss the bound."
    set pass [expr {$misses == 0}]
    lappend lines "" "Result: [expr {$pass ? {pass} : {FAIL}}]"
    return [list $pass [join $lines \n]\n]
}

# Command
proc ::gopad::check::pad_ac::main {argv} {
    set opts [::gopad::check::options $argv {liberty capacitance ac report}]
    ::gopad::check::require $opts {liberty capacitance ac report}
    puts "pad_ac check: reading [dict get $opts liberty]"
    set library [::gopad::check::read_liberty [dict get $opts liberty]]
    set corner [corner_of $library]
    set liberty [liberty_pad $library]
    puts "pad_ac check: reading [dict get $opts capacitance]"
    set transient [transient [dict get $opts capacitance]]
    set swing [swing [dict get $opts capacitance] $transient]
    puts "pad_ac check: reading [dict get $opts ac]"
    set ac [ac_table [dict get $opts ac] $corner $swing]
    set rows [compare $liberty $transient $ac]
    lassign [report $rows $ac $corner $opts] pass text
    ::gopad::check::write_file [dict get $opts report] $text
    puts -nonewline $text
    puts "pad_ac check: wrote [dict get $opts report]"
    return [expr {$pass ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::gopad::check::command ::gopad::check::pad_ac::main $::argv]
}
