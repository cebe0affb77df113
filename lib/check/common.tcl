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
