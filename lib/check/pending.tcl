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
}

# Rows of a pending file: key and reason
proc ::gopad::check::pending::rows {file} {
    if {![file exists $file]} {
        error "pending list $file is missing"
    }
    set f [open $file r]
    set rows {}
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            close $f
            error "$file line $n: a row needs a key and a reason: '$line'"
        }
        if {[llength [split $key :]] < 2} {
            close $f
            error "$file line $n: key '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
        }
        lappend rows [list $n $key [string trim $reason]]
    }
    close $f
    return $rows
}

# Problems with the rows, given the project's root and make's recipe text
proc ::gopad::check::pending::problems {rows root recipe} {
    variable gates
    variable signoff_gates
    set problems {}
    foreach row $rows {
        lassign $row n key reason
        set parts [split $key :]
        set name [lindex $parts 0]
        set check [lindex $parts 1]
        set words [split [string tolower [join [lrange $parts 1 end] :]] {:/_.}]
        # signoff's accuracy checks on our own configuration
        if {$name ne "plan" && $check in $signoff_gates} {
            lappend problems "line $n: $key waives signoff's $check check"
            continue
        }
        if {[string match tool:* $reason]} {
            # A tool row names the own check that stands in, and make check runs it
            if {![regexp {(lib/check/[a-z_]+\.tcl) stands in} $reason -> standin]} {
                lappend problems "line $n: $key is a tool: row that names no stand-in (lib/check/NAME.tcl stands in)"
            } elseif {![file exists [file join $root $standin]]} {
                lappend problems "line $n: $key names stand-in $standin, which does not exist"
            } elseif {[string first $standin $recipe] < 0} {
                lappend problems "line $n: $key names stand-in $standin, which make check does not run"
            }
            continue
        }
        # An own accuracy gate that exists may not stand on the list
        foreach word $words {
            if {[dict exists $gates $word] && [file exists [file join $root [dict get $gates $word]]]} {
                lappend problems "line $n: $key waives the accuracy gate $word ([dict get $gates $word] exists)"
            }
        }
    }
    return $problems
}

# Command line: print the list, fail on a waived gate
proc ::gopad::check::pending::main {argv} {
    set file [lindex $argv 0]
    if {$file eq ""} {
        error "usage: pending.tcl signoff/pending"
    }
    set root [file dirname [file dirname [file normalize $file]]]
    set makefile [file join $root Makefile]
    if {![file exists $makefile]} {
        error "no Makefile beside $file, so the stand-ins cannot be found"
    }
    set f [open $makefile r]
    set recipe [read $f]
    close $f
    set rows [rows $file]
    puts "signoff/pending: [llength $rows] open row(s)"
    foreach row $rows {
        lassign $row n key reason
        puts [format "  %-44s %s" $key $reason]
    }
    set problems [problems $rows $root $recipe]
    foreach problem $problems {
        puts "pending: $problem"
    }
    if {[llength $problems]} {
        error "[llength $problems] row(s) waive an accuracy gate or lack a stand-in"
    }
    puts "pending: no row waives an accuracy gate"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::gopad::check::pending::main $::argv} message]} {
        puts stderr "pending: $message"
        exit 1
    }
}
