# Shared check helpers
namespace eval ::gopad::check {
    variable libdir [file normalize [file join [file dirname [info script]] ..]]
    variable root [file dirname $libdir]
}

# Load the strict readers, the Liberty reader and the kit comparison, not the writer
source [file join $::gopad::check::libdir read.tcl]
source [file join $::gopad::check::libdir table.tcl]
source [file join $::gopad::check::libdir kit.tcl]
source [file join $::gopad::check::libdir compare.tcl]

# Parse command-line options, each taking one value
proc ::gopad::check::options {argv known} {
    return [::gopad::read::options $argv $known]
}

# Demand options
proc ::gopad::check::require {opts names} {
    set missing {}
    foreach name $names {
        if {![dict exists $opts $name] || [dict get $opts $name] eq ""} {
            lappend missing --$name
        }
    }
    if {[llength $missing]} {
        error "missing option(s): [join $missing {, }]"
    }
}

# Read one limit from the limits file
proc ::gopad::check::limit {file key} {
    return [::gopad::read::limit $file $key]
}

# The specification's arc bound, from --limits or the project's limits file
proc ::gopad::check::arc_limits {opts} {
    variable root
    set file [file join $root signoff gopad.limits.toml]
    if {[dict exists $opts limits]} {
        set file [dict get $opts limits]
    }
    set limits [dict create]
    foreach key {arc_error_pct arc_error_ps} {
        dict set limits $key [limit $file $key]
    }
    return $limits
}

# A variable that a project file of Tcl sets, such as the grids of corners.tcl
#
# The file is read in an interpreter of its own, so that a second file of
# grids leaves the project's own untouched.
proc ::gopad::check::file_variable {file variable what} {
    if {![file exists $file]} {
        error "$file is missing, so its $what cannot be read"
    }
    set reader [interp create]
    set status [catch {$reader eval [list namespace eval ::gopad {}] \; [list source $file] \; [list set $variable]} value]
    interp delete $reader
    if {$status} {
        error "$file cannot be read for its $what: $value"
    }
    return $value
}

# Grid by name, from corners.tcl or from another file of its form
proc ::gopad::check::grid {name {file {}}} {
    variable root
    if {$file eq ""} {
        set file [file join $root corners.tcl]
    }
    set grids [file_variable $file ::gopad::grids grids]
    if {![dict exists $grids $name]} {
        error "unknown grid '$name' ([file tail $file] has [join [dict keys $grids] {, }])"
    }
    return [dict get $grids $name]
}

# Corner by name, from corners.tcl or from another file of its form, with its name added
proc ::gopad::check::corner {name {file {}}} {
    variable root
    if {$file eq ""} {
        set file [file join $root corners.tcl]
    }
    set corners [file_variable $file ::gopad::corners corners]
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' ([file tail $file] has [join [dict keys $corners] {, }])"
    }
    return [dict merge [dict get $corners $name] [dict create name $name]]
}

# Pad description by short name (pads/NAME.tcl) or by the path of its file
proc ::gopad::check::pad {name} {
    variable root
    if {[file extension $name] eq ".tcl"} {
        set file $name
    } else {
        set file [file join $root pads $name.tcl]
    }
    set short [file rootname [file tail $file]]
    if {![file exists $file]} {
        error "no pad description '$name' ($file does not exist)"
    }
    namespace eval ::gopad::pads {}
    source $file
    if {![info exists ::gopad::pads::$short]} {
        error "pad description $file sets no ::gopad::pads::$short"
    }
    return [set ::gopad::pads::$short]
}

# Output arcs of a pad and their edges, as the delay bench measures them: {arc edge ...}
#
# A data pin gives OUT to PAD, an enable pin the enable and the disable of
# OE_N to PAD, each on both edges.
proc ::gopad::check::output_arcs {pad} {
    set classes {data {out_pad} enable {oe_pad_enable oe_pad_disable}}
    set arcs {}
    dict for {pin info} [dict get $pad pins] {
        set class [dict get $info class]
        if {![dict exists $classes $class]} continue
        foreach arc [dict get $classes $class] {
            lappend arcs $arc rise $arc fall
        }
    }
    if {![llength $arcs]} {
        error "pad [dict get $pad cell] has no data or enable pin, so no output arc"
    }
    return $arcs
}

# Key of a row in words: "arc out_pad, edge rise, load_pf 12"
proc ::gopad::check::describe {columns key} {
    return [join [lmap column $columns value $key {
        format "%s %s" $column [expr {[::gopad::read::is_number $value] ? [num $value 10] : $value}]
    }] ", "]
}

# Demand exactly one row for each wanted key, and no other row
#
# rows are dicts with their line; columns names the key columns; wanted is a
# list of keys, one value a column, each number read as the rows' numbers are
# read; what says what the wanted rows are, for the messages.
proc ::gopad::check::complete {rows columns wanted what} {
    set want [dict create]
    foreach key $wanted {
        dict set want $key 1
    }
    set seen [dict create]
    foreach row $rows {
        set key [lmap column $columns {dict get $row $column}]
        set line [dict get $row line]
        if {[dict exists $seen $key]} {
            error "line $line repeats the row of line [dict get $seen $key] ([describe $columns $key])"
        }
        if {![dict exists $want $key]} {
            error "line $line: [describe $columns $key] is no row of $what"
        }
        dict set seen $key $line
    }
    set missing [lmap key $wanted {
        if {[dict exists $seen $key]} continue
        describe $columns $key
    }]
    if {[llength $missing]} {
        set listed [lrange $missing 0 5]
        if {[llength $missing] > 6} {
            lappend listed "and [expr {[llength $missing] - 6}] more"
        }
        error "[llength $missing] of the [llength $wanted] rows of $what [expr {[llength $missing] == 1 ? "is" : "are"}] missing: [join $listed {; }]"
    }
}

# Median of a list of numbers, as the kit comparison takes it
proc ::gopad::check::median {values} {
    return [::gopad::compare::median $values]
}

# Position of the greatest value; ties keep the first
proc ::gopad::check::greatest {values} {
    return [::gopad::compare::greatest $values]
}

# Read a tab-separated result table
#
# Returns a list of dicts, one a line, each with its line number in `line`.
# Further options go to ::gopad::read::tsv (-numbers, -key).
proc ::gopad::check::read_tsv {file columns args} {
    return [::gopad::read::tsv $file -columns $columns {*}$args]
}

# Write a text file, making its folder
proc ::gopad::check::write_file {file text} {
    file mkdir [file dirname [file normalize $file]]
    set f [open $file w]
    puts -nonewline $f $text
    close $f
}

# Format a number for a report
proc ::gopad::check::num {value {digits 4}} {
    return [format %.${digits}g $value]
}

# Run a check's main proc as a command
#
# A miss returns 1 from main. An input that cannot be read raises an error,
# which is printed and turned into exit status 2.
proc ::gopad::check::command {main argv} {
    if {[catch {$main $argv} status options]} {
        puts stderr "[namespace tail [namespace qualifiers $main]] check: error: $status"
        if {[info exists ::env(GOPAD_DEBUG)]} {
            puts stderr [dict get $options -errorinfo]
        }
        return 2
    }
    return $status
}

# Read a Liberty file for the checks, as the kit comparison reads it
proc ::gopad::check::read_liberty {file} {
    return [::gopad::compare::read_liberty $file]
}
