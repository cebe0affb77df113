# Bad-input probe of every check and reader
#
# Usage: tclsh tools/probe_inputs.tcl ?--build DIR? ?--out FILE? ?--only TARGET,...?
#
# Copies the inputs of each check from a finished build, spoils one input in
# one way at a time, runs the check, and sorts the outcome: a clear error (a
# failing exit that names the spoiled file), an unclear error (a failing exit
# that does not, or a raw Tcl message), or a silent pass (exit 0). Writes a
# table of every case and the counts. It judges nothing and gates nothing.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib read.tcl]

namespace eval ::probe {
    variable root $::root
    variable cell sky130_fd_io__top_gpiov2
    variable cold tt_025C_1v80_3v30
    variable hot tt_150C_1v80_3v30

    # Messages of Tcl itself, which name no file or line of the input
    variable raw {
        {expected floating-point number}
        {expected integer}
        {floating point value is Not a Number}
        {can't read}
        {invalid command name}
        {can't use}
        {divide by zero}
        {list element in braces}
        {unmatched open}
        {missing close-brace}
        {no such variable}
        {wrong # args}
        {bad index}
        {while executing}
    }

    # Ways to spoil each kind of file
    variable spoils {
        tsv     {nan inf big hex blank cut missing repeat empty}
        map     {nan inf big hex blank cut missing repeat empty}
        liberty {nan inf big hex cut missing repeat empty}
        json    {nan inf big hex cut missing repeat empty}
        limits  {nan inf big hex blank cut missing repeat empty}
        pending {cut missing repeat empty nul}
        measures {nan inf big hex blank cut missing repeat empty}
    }
}

# Text of a file
proc ::probe::slurp {file} {
    set f [open $file rb]
    set text [read $f]
    close $f
    return $text
}

# Write bytes to a file
proc ::probe::spit {file text} {
    file mkdir [file dirname $file]
    set f [open $file wb]
    puts -nonewline $f $text
    close $f
}

# Replace the first plain number of a range of text
proc ::probe::first_number {text from token} {
    if {![regexp -indices -start $from {[-+]?[0-9]+\.?[0-9]*([eE][-+]?[0-9]+)?} $text where]} {
        error "no number after offset $from"
    }
    lassign $where a b
    return [string replace $text $a $b $token]
}

# Spoiled text of a field; expr would read a NaN result as a number, so no ternary here
proc ::probe::token {how blank tokens} {
    if {$how eq "blank"} {
        return $blank
    }
    return [dict get $tokens $how]
}

# Spoil a tab-separated table: one field of the first row, or its rows
proc ::probe::spoil_tsv {text how} {
    set lines [split [string trimright $text \n] \n]
    set header [split [lindex $lines 0] \t]
    set rows [lrange $lines 1 end]
    # First column whose first field is a plain number
    set first [split [lindex $rows 0] \t]
    set column -1
    for {set i 0} {$i < [llength $first]} {incr i} {
        if {[::gopad::read::is_number [lindex $first $i]]} {
            set column $i
            break
        }
    }
    set value [lindex $first $column]
    switch -- $how {
        nan - inf - big - hex - blank {
            if {$column < 0} {
                error "no number in the first row"
            }
            set token [token $how " $value" {nan NaN inf Inf big 1e400 hex 0x10}]
            lset first $column $token
            lset rows 0 [join $first \t]
            return "[join [concat [list [lindex $lines 0]] $rows] \n]\n"
        }
        cut     { return [string range $text 0 end-3] }
        missing { return "[join [lrange $lines 0 end-1] \n]\n" }
        repeat  { return "[join [concat $lines [list [lindex $rows 0]]] \n]\n" }
        empty   { return "" }
    }
}

# Span of the group that starts at the first match of a pattern, braces matched
proc ::probe::group_span {text pattern} {
    if {![regexp -indices $pattern $text where]} {
        error "no group '$pattern'"
    }
    set start [lindex $where 0]
    set open [string first "\{" $text $start]
    set depth 0
    for {set i $open} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [list $start $i]
                }
            }
        }
    }
    error "group '$pattern' is not closed"
}

# Spoil a map file as the table it is
proc ::probe::spoil_map {text how} {
    return [spoil_tsv $text $how]
}

# Spoil a Liberty file: a number of the first cell_rise table, or that table itself
proc ::probe::spoil_liberty {text how} {
    switch -- $how {
        nan - inf - big - hex {
            set at [string first "values" $text [string first "cell_rise" $text]]
            return [first_number $text $at [dict get {nan NaN inf Inf big 1e400 hex 0x5} $how]]
        }
        cut     { return [string range $text 0 [expr {[string length $text] * 6 / 10}]] }
        missing {
            lassign [group_span $text {cell_rise\s*\(}] a b
            return [string replace $text $a $b ""]
        }
        repeat  {
            lassign [group_span $text {cell_rise\s*\(}] a b
            return [string replace $text $a $b "[string range $text $a $b]\n[string range $text $a $b]"]
        }
        empty   { return "" }
    }
}

# Spoil signoff's report.json: a figure of the arcs check, or one of its items
proc ::probe::spoil_json {text how} {
    switch -- $how {
        nan - inf - big - hex {
            set at [string first {"arcs"} $text]
            set at [string first {"items"} $text $at]
            # The figure after the first "Liberty" text of an arcs item, else the first number
            return [first_number $text $at [dict get {nan NaN inf Infinity big 1e400 hex 0x10} $how]]
        }
        cut     { return [string range $text 0 [expr {[string length $text] / 2}]] }
        missing {
            set at [string first {"items"} $text [string first {"arcs": } $text]]
            lassign [group_span [string range $text $at end] "\\\{"] a b
            # Drop the first item object with its comma
            set a [expr {$at + $a}]
            set b [expr {$at + $b}]
            set tail [string range $text [expr {$b + 1}] end]
            regsub {^\s*,} $tail "" tail
            return "[string range $text 0 [expr {$a - 1}]]$tail"
        }
        repeat {
            set at [string first {"items"} $text [string first {"arcs": } $text]]
            lassign [group_span [string range $text $at end] "\\\{"] a b
            set item [string range $text [expr {$at + $a}] [expr {$at + $b}]]
            return [string replace $text [expr {$at + $a}] [expr {$at + $b}] "$item, $item"]
        }
        empty { return "" }
    }
}

# Spoil a limits file: the arc_error_pct line
proc ::probe::spoil_limits {text how {key arc_error_pct}} {
    set lines [split [string trimright $text \n] \n]
    set i [lsearch -regexp $lines "^\\s*$key\\s*="]
    regexp {=\s*(\S+)} [lindex $lines $i] -> value
    switch -- $how {
        nan - inf - big - hex - blank {
            set token [token $how "\" $value\"" {nan nan inf inf big 1e400 hex 0x64}]
            lset lines $i "$key = $token"
        }
        cut     { return [string range $text 0 end-2] }
        missing { set lines [lreplace $lines $i $i] }
        repeat  { set lines [linsert $lines $i [lindex $lines $i]] }
        empty   { return "" }
    }
    return "[join $lines \n]\n"
}

# Spoil the pending list: its rows
proc ::probe::spoil_pending {text how} {
    set lines [split [string trimright $text \n] \n]
    switch -- $how {
        cut     { return [string range $text 0 [expr {[string length $text] - 20}]] }
        missing { return "[join [lreplace $lines 2 2] \n]\n" }
        repeat  { return "[join [concat $lines [list [lindex $lines 2]]] \n]\n" }
        empty   { return "" }
        nul     { return "[string range $text 0 40]\0[string range $text 41 end]" }
    }
}

# Spoil measures.txt of a run folder: its first value, or its lines
proc ::probe::spoil_measures {text how} {
    set lines [split [string trimright $text \n] \n]
    switch -- $how {
        nan - inf - big - hex - blank {
            set i [lsearch -regexp $lines {=\s*[-+0-9.]}]
            regexp {^(.*=\s*)(\S+)(.*)$} [lindex $lines $i] -> head value tail
            set token [token $how " $value" {nan nan inf inf big 1e400 hex 0x10}]
            lset lines $i "$head$token$tail"
            return "[join $lines \n]\n"
        }
        cut     { return [string range $text 0 end-3] }
        missing { return "[join [lrange $lines 1 end] \n]\n" }
        repeat  { return "[join [concat $lines [list [lindex $lines 0]]] \n]\n" }
        empty   { return "" }
    }
}

# Targets: name, the inputs it reads (key, kind, path under the scratch root),
# and its command with {KEY} fields for paths and {OUT} for a report path
proc ::probe::targets {} {
    variable cell
    variable cold
    variable hot
    set r results/gpiov2
    set lc liberty/${cell}__$cold.lib
    set lh liberty/${cell}__$hot.lib
    return [list \
        kit [list [list liberty liberty $lc] [list limits limits:reference_extracted_pct limits.toml]] \
            {lib/check/kit.tcl --liberty {liberty} --report {OUT} --netlist extracted --limits {limits}} \
        capacitance [list [list direct tsv $r/$cold/capacitance.tsv] [list liberty liberty $lc]] \
            {lib/check/capacitance.tcl --liberty {liberty} --direct {direct} --pad gpiov2 --report {OUT}} \
        capacitance_step [list [list capacitance tsv $r/$cold/capacitance.tsv] [list fine tsv $r/$cold/capacitance_step.tsv]] \
            {lib/check/capacitance_step.tcl --capacitance {capacitance} --fine {fine} --pad gpiov2 --report {OUT}} \
        pad_ac [list [list ac tsv $r/$cold/pad_ac.tsv] [list capacitance tsv $r/$cold/capacitance.tsv]] \
            {lib/check/pad_ac.tcl --liberty build/liberty/sky130_fd_io__top_gpiov2__tt_025C_1v80_3v30.lib --capacitance {capacitance} --ac {ac} --report {OUT}} \
        three_state [list [list release tsv $r/$hot/release.tsv]] \
            {lib/check/three_state.tcl --release {release} --grid ci --report {OUT}} \
        timestep [list [list delay tsv $r/$cold/delay.tsv] [list timestep tsv $r/$cold/timestep.tsv]] \
            {lib/check/timestep.tcl --delay {delay} --timestep {timestep} --grid ci --pad gpiov2 --report {OUT}} \
        merge [list [list timestep tsv $r/$cold/merge.tsv]] \
            {lib/check/timestep.tcl --against unmerged --delay build/results/gpiov2/tt_025C_1v80_3v30/delay.tsv --timestep {timestep} --grid ci --pad gpiov2 --report {OUT}} \
        sta_load [list [list delay tsv $r/$hot/delay.tsv] [list liberty liberty $lh]] \
            {lib/check/sta_load.tcl --liberty {liberty} --delay {delay} --load 12 --report {OUT}} \
        unseen [list [list map map map/${cell}__$hot.map] [list direct tsv $r/$hot/unseen.tsv] [list limits limits limits.toml]] \
            {lib/check/unseen.tcl --map {map} --direct {direct} --grid ci --report {OUT} --limits {limits}} \
        map_timestep [list [list timestep tsv $r/$hot/map_timestep.tsv] [list delay tsv $r/$hot/map.tsv]] \
            {lib/check/timestep.tcl --against map --delay {delay} --timestep {timestep} --grid ci --pad gpiov2 --report {OUT}} \
        map_bench [list [list direct tsv $r/$hot/map_delay_bench.tsv]] \
            {lib/check/unseen.tcl --against delay_bench --map build/map/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map --direct {direct} --grid ci --report {OUT}} \
        arcs [list [list report_cold json signoff/gopad-$cold/report.json] [list report_hot json signoff/gopad-$hot/report.json] \
                [list direct tsv $r/$hot/direct.tsv] [list liberty liberty $lh]] \
            {lib/check/arcs.tcl --reports {tt_025C_1v80_3v30 {report_cold} tt_150C_1v80_3v30 {report_hot}} --results build/results/gpiov2 --liberty build/liberty --out {OUT}} \
        disable [list [list direct tsv $r/$cold/direct.tsv]] \
            {lib/check/arcs.tcl --arcs {{OE_N rise PAD}} --results build/results/gpiov2 --liberty build/liberty/full --out {OUT}} \
        pending [list [list pending pending pending]] \
            {lib/check/pending.tcl {pending}} \
        map_reader [list [list map map map/${cell}__$hot.map]] \
            {-c {source lib/read.tcl; source lib/table.tcl; source lib/map.tcl; ::gopad::map::read {map}}} \
        measure_reader [list [list measures measures runs/direct_grid/measures.txt]] \
            {-c {source lib/read.tcl; source lib/measure.tcl; set f [open build/measure_names]; set names [read $f]; close $f; ::gopad::measure::read_run [file dirname {measures}] $names}} \
        liberty_step [list [list delay tsv $r/$cold/delay.tsv] [list capacitance tsv $r/$cold/capacitance.tsv]] \
            {gopad build --steps liberty --corners tt_025C_1v80_3v30}]
}

# Make a scratch copy of the small parts of a build and the project's code
proc ::probe::scratch {build dir} {
    variable root
    file delete -force $dir
    file mkdir $dir
    foreach name {lib pads decks sta synth signoff tools gopad corners.tcl Makefile} {
        file copy [file join $root $name] [file join $dir $name]
    }
    file mkdir [file join $dir build]
    foreach name {results liberty map signoff report} {
        if {[file exists [file join $build $name]]} {
            file copy [file join $build $name] [file join $dir build $name]
        }
    }
    # The netlist step's files the Liberty step reads
    file mkdir [file join $dir build netlist]
    foreach file [glob -nocomplain -directory [file join $build netlist] *.tsv] {
        file copy $file [file join $dir build netlist]
    }
    file copy [file join $root signoff gopad.limits.toml] [file join $dir build limits.toml]
    # One run folder's measures, with the names that its collector asks for
    set measures [file join $build runs gpiov2 tt_025C_1v80_3v30 direct_grid measures.txt]
    file mkdir [file join $dir build runs direct_grid]
    file copy $measures [file join $dir build runs direct_grid measures.txt]
    set names {}
    foreach line [split [slurp $measures] \n] {
        if {[regexp {^\s*(\w+)\s*=} $line -> name]} {
            lappend names $name
        }
    }
    spit [file join $dir build measure_names] $names
    file copy [file join $root signoff pending] [file join $dir build pending]
}

# Run one case in a scratch copy; returns status and output
proc ::probe::run {dir command} {
    set here [pwd]
    cd $dir
    set words [lassign $command program]
    if {$program eq "gopad"} {
        set status [catch {exec tclsh gopad {*}$words 2>@1} output options]
    } elseif {$program eq "-c"} {
        set script [file join $dir probe_script.tcl]
        spit $script "if {\[catch {[lindex $words 0]} message\]} {puts stderr \$message; exit 2}\n"
        set status [catch {exec tclsh $script 2>@1} output options]
    } else {
        set status [catch {exec tclsh $program {*}$words 2>@1} output options]
    }
    cd $here
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code 1
        }
        return [list $code $output]
    }
    return [list 0 $output]
}

# Sort an outcome
proc ::probe::sort_outcome {status output file} {
    variable raw
    if {$status == 0} {
        return silent
    }
    foreach pattern $raw {
        if {[string first $pattern $output] >= 0} {
            return unclear
        }
    }
    # A clear error names the spoiled file, or the row that is missing or repeated
    if {[string first [file tail $file] $output] < 0
            && ![regexp {missing|repeats|twice|has no |holds no |no [a-z ]*row|rows at} $output]} {
        return unclear
    }
    return clear
}

proc ::probe::main {argv} {
    variable root
    variable spoils
    set opts [::gopad::read::options $argv {build out only}]
    set build [file normalize [expr {[dict exists $opts build] ? [dict get $opts build] : [file join $root build]}]]
    set out [expr {[dict exists $opts out] ? [dict get $opts out] : [file join $root build report probe_inputs.md]}]
    set only [expr {[dict exists $opts only] ? [split [dict get $opts only] ,] : {}}]
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_probe_[pid]]
    set counts [dict create]
    set rows {}
    foreach {name inputs command} [targets] {
        if {[llength $only] && $name ni $only} continue
        # The unspoiled inputs must pass, or the probe tells nothing
        scratch $build $dir
        set base [string map [list {OUT} [file join $dir out.md]] $command]
        foreach input $inputs {
            lassign $input key kind path
            set base [string map [list "{$key}" [file join build $path]] $base]
        }
        lassign [run $dir $base] status output
        puts "probe $name: unspoiled inputs exit $status"
        lappend rows [list $name - unspoiled $status [expr {$status ? "FAILS UNSPOILED" : "pass"}] [string range [lindex [split [string trim $output] \n] end] 0 160]]
        if {$status} {
            puts $output
            continue
        }
        foreach input $inputs {
            lassign $input key kind path
            lassign [split $kind :] kind key
            foreach how [dict get $spoils $kind] {
                scratch $build $dir
                set file [file join $dir build $path]
                set extra [expr {$key eq "" ? {} : [list $key]}]
                if {[catch {spoil_$kind [slurp $file] $how {*}$extra} text]} {
                    dict incr counts "not applied"
                    lappend rows [list $name $path $how - "not applied" $text]
                    continue
                }
                spit $file $text
                lassign [run $dir $base] status output
                set outcome [sort_outcome $status $output $file]
                dict incr counts $outcome
                dict incr counts $name,$outcome
                set message [lindex [split [string trim $output] \n] end]
                if {$status} {
                    foreach line [split $output \n] {
                        if {[regexp -nocase {error|fail|not a|missing|cut|repeat|empty} $line]} {
                            set message $line
                            break
                        }
                    }
                }
                lappend rows [list $name $path $how $status $outcome [string range $message 0 200]]
                puts "probe $name [file tail $path] $how: $outcome (exit $status)"
            }
        }
    }
    file delete -force $dir

    # Report
    set lines [list "# Bad-input probe" "" \
        "Each check and reader was run on a copy of $build with one input spoiled in one way. A clear error fails and names the spoiled file with no raw Tcl message; an unclear error fails otherwise; a silent pass exits 0." "" \
        "| outcome | cases |" "|---|---|"]
    foreach outcome {clear unclear silent {not applied}} {
        lappend lines "| $outcome | [expr {[dict exists $counts $outcome] ? [dict get $counts $outcome] : 0}] |"
    }
    lappend lines "" "| target | input | spoiled by | exit | outcome | message |" "|---|---|---|---|---|---|"
    foreach row $rows {
        lappend lines "| [join [lmap field $row {string map {| /} $field}] { | }] |"
    }
    file mkdir [file dirname $out]
    spit $out "[join $lines \n]\n"
    puts "probe: [join [lmap o {clear unclear silent} {format "%s %d" $o [expr {[dict exists $counts $o] ? [dict get $counts $o] : 0}]}] {, }]; wrote $out"
}

::probe::main $argv
