# Pending list check
namespace eval ::gopad::check::pending {
    # Accuracy gates and the file of each own check
    variable gates {
        kit         lib/check/kit.tcl
        median      lib/check/kit.tcl
        capacitance lib/check/capacitance.tcl
        arcs        lib/check/arcs.tcl
        unseen      lib/check/unseen.tcl
        ring        lib/check/ring.tcl
        paths       lib/check/paths.tcl
    }
    # signoff's own accuracy checks, which a row may never waive
    variable signoff_gates {arcs reference}

    # Parts of the design, each with the rule that tells from the project tree whether it is built
    # (a signoff configuration is read with its includes, as each of its runs reads it)
    #   pad NAME CELL     pads/NAME.tcl exists and a signoff configuration names CELL
    #   corner NAME       a signoff configuration has the corner
    #   shipped           a signoff configuration has a corner of a kit process other than tt
    #   arc FROM TO       a committed Liberty sample has a timing group of pin TO related to FROM
    #   mode PIN          a committed Liberty sample has a timing group whose when holds PIN at 1
    #   step NAME         the build has a step of that name
    #   grid NAME KEY     grid NAME of corners.tcl has the key KEY
    #   files FILE ...    every file exists
    #   fault NAME        a signoff configuration has a [[fault]] of tests/faults/NAME.patch
    #   macro PREFIX      a pad description in pads/ is of a cell whose name starts with PREFIX
    variable parts {
        plan:pad:sky130_fd_io__top_gpiov2       {pad gpiov2 sky130_fd_io__top_gpiov2}
        plan:pad:sky130_fd_io__top_gpio_ovtv2   {pad gpio_ovtv2 sky130_fd_io__top_gpio_ovtv2}
        plan:pad:sky130_fd_io__top_xres4v2      {pad xres4v2 sky130_fd_io__top_xres4v2}
        plan:corner:tt_n40C_1v80_3v30           {corner tt_n40C_1v80_3v30}
        plan:corner:tt_025C_1v80_3v30           {corner tt_025C_1v80_3v30}
        plan:corner:tt_125C_1v80_3v30           {corner tt_125C_1v80_3v30}
        plan:corner:tt_150C_1v80_3v30           {corner tt_150C_1v80_3v30}
        plan:corner:shipped                     {shipped}
        plan:arc:PAD_IN                         {arc PAD IN}
        plan:arc:PAD_IN_H                       {arc PAD IN_H}
        plan:mode:SLOW_1                        {mode SLOW}
        plan:bench:driver                       {step driver}
        plan:bench:simultaneous                 {step simultaneous}
        plan:bench:first_point_buf_8            {grid ci first_driver}
        plan:map                                {step input_map}
        plan:share:driver_shape                 {files lib/check/driver_shape.tcl}
        plan:sdf                                {files lib/sdf.tcl lib/check/sdf.tcl}
        plan:ring                               {files lib/ring.tcl decks/ring.sp lib/check/ring.tcl}
        plan:paths                              {files lib/check/paths.tcl}
        plan:fault:pf_as_ff                     {fault pf_as_ff}
        plan:fault:out_gate_length              {fault out_gate_length}
        plan:fault:droop_sign                   {fault droop_sign}
        plan:release                            {files signoff/gopad-release.toml}
        plan:ibis                               {files lib/ibis.tcl}
        plan:sram                               {macro sky130_sram}
    }
}

source [file join [file dirname [info script]] common.tcl]

# Rows of a pending file: line, key and reason
#
# The file must be text that ends in a newline; an empty, binary or cut file
# fails, and so does a row with a key and no reason or a key given twice.
proc ::gopad::check::pending::rows {file} {
    if {![file exists $file]} {
        error "pending list $file is missing"
    }
    set rows {}
    set keys [dict create]
    set n 0
    foreach line [split [string range [::gopad::read::text $file "pending list"] 0 end-1] \n] {
        incr n
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$file line $n: a row needs a key and a reason: '$line'"
        }
        if {[llength [split $key :]] < 2} {
            error "$file line $n: key '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
        }
        if {[dict exists $keys $key]} {
            error "$file line $n repeats the key $key of line [dict get $keys $key]"
        }
        dict set keys $key $n
        lappend rows [list $n $key [string trim $reason]]
    }
    if {![llength $rows]} {
        error "pending list $file holds no row"
    }
    return $rows
}

# ------------------------------------------------------------------
# Targets that make check runs

# Recipe words after each $(MAKE): the targets it names
#   Options, variable settings and anything after a shell operator or comment are passed over.
proc ::gopad::check::pending::make_calls {line} {
    set targets {}
    regsub {(^|\s)#.*$} $line "" line
    set words [regexp -all -inline {\S+} $line]
    set at [lsearch -all -regexp $words {^(\$\(MAKE\)|\$\{MAKE\})$}]
    foreach start $at {
        set skip 0
        foreach word [lrange $words $start+1 end] {
            if {$skip} {
                set skip 0
                continue
            }
            if {$word in {-C -f -I -o -W --directory --file --makefile}} {
                set skip 1
                continue
            }
            if {[string index $word 0] eq "-" || [string first = $word] >= 0} continue
            set stop [regexp {^([^;&|<>()#]*)[;&|<>()#]} $word -> head]
            if {$stop} {
                if {$head ne ""} {
                    lappend targets $head
                }
                break
            }
            lappend targets $word
        }
    }
    return $targets
}

# Rules of a Makefile: target -> {prerequisites LIST calls LIST}
#
# Continued lines are joined first, as make joins them. A recipe line (one that
# starts with a tab) adds the targets of its $(MAKE) calls to the rule above
# it. Comments, variable settings and special targets such as .PHONY are
# passed over.
proc ::gopad::check::pending::make_rules {text} {
    regsub -all {\\\n} $text " " text
    set rules [dict create]
    set current {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "\t"} {
            foreach target $current {
                dict set rules $target calls [concat [dict get $rules $target calls] [make_calls $line]]
            }
            continue
        }
        regsub {#.*$} $line "" line
        if {[string trim $line] eq ""} continue
        set current {}
        if {[regexp {^\s*[^:#=\s]+\s*(::=|:=|\?=|\+=|!=|=)} $line]} continue
        if {![regexp {^([^:]+):([^=].*)?$} $line -> targets rest]} continue
        set recipe ""
        regexp {^([^;]*);(.*)$} $rest -> rest recipe
        foreach target [regexp -all -inline {\S+} $targets] {
            if {[string index $target 0] eq "." || [string match {*$*} $target]} continue
            if {![dict exists $rules $target]} {
                dict set rules $target [dict create prerequisites {} calls {}]
            }
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[string match {*$*} $word] || $word eq "|"} continue
                dict set rules $target prerequisites [concat [dict get $rules $target prerequisites] [list $word]]
            }
            dict set rules $target calls [concat [dict get $rules $target calls] [make_calls $recipe]]
            lappend current $target
        }
    }
    return $rules
}

# Every target that a target runs: its prerequisites and the $(MAKE) calls of its recipe, recursively
proc ::gopad::check::pending::make_reach {rules target} {
    set seen [list $target]
    set queue [list $target]
    while {[llength $queue]} {
        set queue [lassign $queue name]
        if {![dict exists $rules $name]} continue
        foreach next [concat [dict get $rules $name prerequisites] [dict get $rules $name calls]] {
            if {$next ni $seen} {
                lappend seen $next
                lappend queue $next
            }
        }
    }
    return [lrange $seen 1 end]
}

# ------------------------------------------------------------------
# Parts of the design and whether each is built

# Tables of a small TOML file: a list of {NAME {KEY VALUE ...}}, one an array item
#   String values lose their quotes, arrays of strings become lists; nothing else is needed here.
proc ::gopad::check::pending::toml {file} {
    set tables [list [list {} {}]]
    foreach line [split [::gopad::read::text $file "signoff configuration"] \n] {
        if {[regexp {^\s*\[\[?\s*([A-Za-z0-9_.-]+)\s*\]\]?\s*(#.*)?$} $line -> name]} {
            lappend tables [list $name {}]
            continue
        }
        if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=\s*(.*?)\s*$} $line -> key value]} continue
        if {[string index $value 0] eq "\["} {
            set value [lmap {- item} [regexp -all -inline {"([^"]*)"} $value] {set item}]
        } elseif {[regexp {^"([^"]*)"} $value -> text]} {
            set value $text
        }
        lset tables end 1 [dict replace [lindex $tables end 1] $key $value]
    }
    return $tables
}

# Words of a plain variable that the Makefile sets
#   Only a literal value is read: a value that names another variable fails rather than be guessed.
proc ::gopad::check::pending::make_variable {root name} {
    set file [file join $root Makefile]
    if {![file exists $file]} {
        error "$file is missing, so its $name cannot be read"
    }
    regsub -all {\\\n} [::gopad::read::text $file Makefile] " " text
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^$name\\s*(?::=|::=|=)\\s*(\[^#\]*?)\\s*(#.*)?\$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$file sets $name [llength $found] times, not once"
    }
    set value [lindex $found 0]
    if {[string first \$ $value] >= 0} {
        error "$file sets $name from another variable ($value), which is not read here"
    }
    set words [regexp -all -inline {\S+} $value]
    if {![llength $words]} {
        error "$file sets $name to nothing"
    }
    return $words
}

# Files that one run of a signoff configuration reads: the file and its includes, recursively
#   vars: the values of the run's variables. An include that names a variable that vars does not
#   set, or a file that does not exist, fails, because its parts would then seem not built.
proc ::gopad::check::pending::config_files {root path vars {seen {}}} {
    set file [file join $root $path]
    if {![file exists $file]} {
        error "signoff configuration $file does not exist"
    }
    lappend seen $path
    set files [list $path]
    foreach entry [toml $file] {
        lassign $entry table keys
        if {$table ne "" || ![dict exists $keys include]} continue
        foreach pattern [dict get $keys include] {
            set name $pattern
            foreach {all variable} [regexp -all -inline {\$([A-Za-z_][A-Za-z0-9_]*)} $pattern] {
                if {![dict exists $vars $variable]} {
                    error "$file includes $pattern, and no value of $variable is given"
                }
                set name [string map [list $all [dict get $vars $variable]] $name]
            }
            set found [lsort [glob -nocomplain -directory $root $name]]
            if {![llength $found]} {
                error "$file includes $name, which does not exist"
            }
            foreach include $found {
                set include [string range $include [string length $root]+1 end]
                if {$include in $seen} {
                    error "$file includes $include, which includes it again"
                }
                foreach next [config_files $root $include $vars $seen] {
                    if {$next ni $files} {
                        lappend files $next
                    }
                }
            }
        }
    }
    return $files
}

# Runs of the signoff configurations that exist: a list of {CONFIGURATION VARS FILES}
#   gopad.toml runs once for each corner of the Makefile's SIGNOFF_CORNERS, with corner set to
#   it (make signoff gives -D corner=CORNER), so its includes are expanded for every CI corner;
#   gopad-release.toml runs once. Variables that a run does not set take their [vars] value.
proc ::gopad::check::pending::runs {root} {
    set runs {}
    foreach {name settings} {gopad.toml {corner SIGNOFF_CORNERS} gopad-release.toml {}} {
        set path [file join signoff $name]
        if {![file exists [file join $root $path]]} continue
        set defaults [dict create]
        foreach entry [toml [file join $root $path]] {
            lassign $entry table keys
            if {$table eq "vars"} {
                set defaults [dict merge $defaults $keys]
            }
        }
        set bindings [list {}]
        dict for {variable list} $settings {
            set bindings [lmap value [make_variable $root $list] {dict create $variable $value}]
        }
        foreach binding $bindings {
            set vars [dict merge $defaults $binding]
            lappend runs [list $path $vars [config_files $root $path $vars]]
        }
    }
    return $runs
}

# Values of one key in every table of a name, over the files that the runs of the configurations read
proc ::gopad::check::pending::configured {root table key} {
    set files {}
    foreach run [runs $root] {
        foreach file [lindex $run 2] {
            if {$file ni $files} {
                lappend files $file
            }
        }
    }
    set values {}
    foreach file $files {
        foreach entry [toml [file join $root $file]] {
            lassign $entry found keys
            if {$found eq $table && [dict exists $keys $key]} {
                lappend values {*}[dict get $keys $key]
            }
        }
    }
    return $values
}

# Timing groups of the committed Liberty samples: a list of {pin related_pin when}
proc ::gopad::check::pending::sample_arcs {root} {
    set arcs {}
    foreach file [lsort [glob -nocomplain -directory [file join $root liberty] *.lib]] {
        set library [::gopad::check::read_liberty $file]
        dict for {pin attributes} [dict get $library pins] {
            foreach timing [dict get $attributes timing] {
                lappend arcs [list $pin [dict get $timing related_pin] [dict get $timing when]]
            }
        }
    }
    return $arcs
}

# Value of a variable that a project file sets, read in an interpreter of its own
#   A missing file or one that does not source fails, because a part would then seem not built.
proc ::gopad::check::pending::file_variable {root path variable what} {
    return [::gopad::check::file_variable [file join $root $path] $variable $what]
}

# Steps of the build
proc ::gopad::check::pending::build_steps {root} {
    return [file_variable $root lib/build.tcl ::gopad::build::steps steps]
}

# Keys of a grid of corners.tcl
proc ::gopad::check::pending::grid_keys {root name} {
    set grids [file_variable $root corners.tcl ::gopad::grids grids]
    if {![dict exists $grids $name]} {
        error "[file join $root corners.tcl] has no grid $name"
    }
    return [dict keys [dict get $grids $name]]
}

# Whether a part is built, by its rule
proc ::gopad::check::pending::built {root rule} {
    set args [lassign $rule kind]
    switch -- $kind {
        pad {
            lassign $args name cell
            return [expr {[file exists [file join $root pads $name.tcl]] && $cell in [configured $root library cells]}]
        }
        corner {
            return [expr {[lindex $args 0] in [configured $root corner name]}]
        }
        shipped {
            foreach corner [configured $root corner name] {
                if {![catch {::gopad::kit::corner_parts $corner} parts] && [dict get $parts processes] ne "tt"} {
                    return 1
                }
            }
            return 0
        }
        arc {
            lassign $args from to
            foreach arc [sample_arcs $root] {
                if {[lindex $arc 0] eq $to && [lindex $arc 1] eq $from} {
                    return 1
                }
            }
            return 0
        }
        mode {
            # The pin at 1: a term of the when expression that names it without a negation
            foreach arc [sample_arcs $root] {
                set when [regsub -all {\s} [lindex $arc 2] ""]
                set terms [regexp -all -inline {!?[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?} $when]
                if {[lindex $args 0] in $terms} {
                    return 1
                }
            }
            return 0
        }
        step {
            return [expr {[lindex $args 0] in [build_steps $root]}]
        }
        grid {
            lassign $args name key
            return [expr {$key in [grid_keys $root $name]}]
        }
        files {
            foreach file $args {
                if {![file exists [file join $root $file]]} {
                    return 0
                }
            }
            return 1
        }
        fault {
            return [expr {"tests/faults/[lindex $args 0].patch" in [configured $root fault patch]}]
        }
        macro {
            foreach file [glob -nocomplain -directory [file join $root pads] *.tcl] {
                set pad [::gopad::check::pad $file]
                if {[dict exists $pad cell] && [string match [lindex $args 0]* [dict get $pad cell]]} {
                    return 1
                }
            }
            return 0
        }
        default {
            error "part rule '$rule' is of no known kind"
        }
    }
}

# Problems between the parts of the design and the plan rows
#   Every part not built needs a row of its key, and a plan row may name no part that is built
#   and no key outside the table, unless it is a tool row.
proc ::gopad::check::pending::part_problems {rows root} {
    variable parts
    set problems {}
    set listed [dict create]
    foreach row $rows {
        lassign $row n key reason
        dict set listed $key $n
    }
    dict for {key rule} $parts {
        set done [built $root $rule]
        if {!$done && ![dict exists $listed $key]} {
            lappend problems "part $key is not built ($rule) and no row lists it"
        }
        if {$done && [dict exists $listed $key]} {
            lappend problems "line [dict get $listed $key]: $key names a part that is built ($rule)"
        }
    }
    foreach row $rows {
        lassign $row n key reason
        if {[string match plan:* $key] && ![string match tool:* $reason] && ![dict exists $parts $key]} {
            lappend problems "line $n: $key names no part of the design's table"
        }
    }
    return $problems
}

# ------------------------------------------------------------------
# Waived gates and stand-ins

# Problems with the rows, given the project's root, and the Makefile's rules
#
# The check a key waives is its second field (NAME:CHECK:ITEM), read as words
# between underscores, so that plan:sta:pad_own_capacitance waives no gate.
proc ::gopad::check::pending::problems {rows root rules} {
    variable gates
    variable signoff_gates
    set problems {}
    set reached [make_reach $rules check]
    foreach row $rows {
        lassign $row n key reason
        set parts [split $key :]
        set name [lindex $parts 0]
        set check [lindex $parts 1]

        # signoff's accuracy checks on our own configuration
        if {$name ne "plan" && $check in $signoff_gates} {
            lappend problems "line $n: $key waives signoff's $check check"
        }

        # An own accuracy gate that exists may not stand on the list, tool row or not
        foreach word [split [string tolower $check] _] {
            if {[dict exists $gates $word] && [file exists [file join $root [dict get $gates $word]]]} {
                lappend problems "line $n: $key waives the accuracy gate $word ([dict get $gates $word] exists)"
            }
        }

        # A tool row names the make target that stands in, and make check runs it
        if {[string match tool:* $reason]} {
            if {![regexp {\mmake ([A-Za-z0-9_.-]+) stands in\M} $reason -> target]} {
                lappend problems "line $n: $key is a tool: row that names no stand-in (make TARGET stands in)"
            } elseif {![dict exists $rules $target]} {
                lappend problems "line $n: $key names stand-in make $target, which the Makefile has no rule for"
            } elseif {$target ni $reached} {
                lappend problems "line $n: $key names stand-in make $target, which make check does not run"
            }
        }
    }
    return $problems
}

# Parts the Liberty step left out, from its listings: key -> kit median
proc ::gopad::check::pending::left_out {files} {
    set parts [dict create]
    foreach file $files {
        set rows [::gopad::read::tsv $file -columns {cell corner part kit_median_pct limit_pct} \
            -numbers {kit_median_pct limit_pct} -key {cell corner part} -what "listing of left-out parts" -empty 1]
        foreach row $rows {
            dict set parts left_out:[dict get $row cell]/[dict get $row corner]/[dict get $row part] \
                [format %.2f [dict get $row kit_median_pct]]
        }
    }
    return $parts
}

# Problems between the left-out parts and the rows that list them
proc ::gopad::check::pending::left_out_problems {rows parts} {
    set problems {}
    set listed {}
    foreach row $rows {
        lassign $row n key reason
        if {![string match left_out:* $key]} continue
        lappend listed $key
        if {![dict exists $parts $key]} {
            lappend problems "line $n: $key is listed but the build left nothing of that name out"
        }
    }
    dict for {key median} $parts {
        if {$key ni $listed} {
            lappend problems "the build left out $key (kit median $median%) and no row lists it"
        }
    }
    return $problems
}

# Command line: print the list, fail on a waived gate, a missing part or an unlisted part left out
proc ::gopad::check::pending::main {argv} {
    set file [lindex $argv 0]
    if {$file eq "" || [llength $argv] ni {1 3} || ([llength $argv] == 3 && [lindex $argv 1] ne "--left-out")} {
        error "usage: pending.tcl signoff/pending ?--left-out 'LISTING ...'?"
    }
    set root [file dirname [file dirname [file normalize $file]]]
    set makefile [file join $root Makefile]
    if {![file exists $makefile]} {
        error "no Makefile beside $file, so the stand-ins cannot be found"
    }
    set rules [make_rules [::gopad::read::text $makefile Makefile]]
    if {![dict exists $rules check]} {
        error "$makefile has no rule for check"
    }
    set rows [rows $file]
    puts "signoff/pending: [llength $rows] open row(s)"
    foreach row $rows {
        lassign $row n key reason
        puts [format "  %-44s %s" $key $reason]
    }
    set problems [concat [problems $rows $root $rules] [part_problems $rows $root]]
    if {[llength $argv] == 3} {
        set listings [lindex $argv 2]
        if {![llength $listings]} {
            error "--left-out names no listing; run the Liberty step first"
        }
        foreach listing $listings {
            if {![file exists $listing]} {
                error "listing $listing is missing; run the Liberty step first"
            }
        }
        lappend problems {*}[left_out_problems $rows [left_out $listings]]
    }
    foreach problem $problems {
        puts "pending: $problem"
    }
    if {[llength $problems]} {
        error "[llength $problems] problem(s) with the pending list"
    }
    puts "pending: no row waives an accuracy gate, every part not built has its row and every stand-in runs in make check"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::gopad::check::pending::main $::argv} message]} {
        puts stderr "pending: $message"
        exit 1
    }
}
