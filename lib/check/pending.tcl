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

# Parts the Liberty step left out, from its listings: key -> kit median
proc ::gopad::check::pending::left_out {files} {
    set parts [dict create]
    foreach file $files {
        set f [open $file r]
        set lines [split [string trimright [read $f] \n] \n]
        close $f
        if {[lindex $lines 0] ne "cell\tcorner\tpart\tkit_median_pct\tlimit_pct"} {
            error "$file: not a listing of left-out parts (header '[lindex $lines 0]')"
        }
        foreach line [lrange $lines 1 end] {
            set fields [split $line \t]
            if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 3]]} {
                error "$file: cannot read '$line'"
            }
            lassign $fields cell corner part median limit
            dict set parts left_out:$cell/$corner/$part $median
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

# Command line: print the list, fail on a waived gate or an unlisted part left out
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
    puts "pending: no row waives an accuracy gate"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::gopad::check::pending::main $::argv} message]} {
        puts stderr "pending: $message"
        exit 1
    }
}
