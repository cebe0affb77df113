# Measure reader
namespace eval ::gopad::measure {}

# Read measures.txt strictly: every name once, every value a number
proc ::gopad::measure::read_run {dir names} {
    set file [file join $dir measures.txt]
    if {![file exists $file]} {
        error "run $dir wrote no measures.txt (see [file join $dir deck.log])"
    }
    set f [open $file r]
    set values [dict create]
    set lineno 0
    while {[gets $f line] >= 0} {
        incr lineno
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            close $f
            error "run $dir: measures.txt line $lineno cannot be read: '$line'"
        }
        if {![string is double -strict $value]} {
            close $f
            error "run $dir: measure $name is not a number ('$value'), so it failed"
        }
        if {[dict exists $values $name]} {
            close $f
            error "run $dir: measure $name is written twice"
        }
        dict set values $name $value
    }
    close $f
    set missing {}
    foreach name $names {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "run $dir: measure(s) missing or failed: [join $missing {, }]"
    }
    return $values
}
