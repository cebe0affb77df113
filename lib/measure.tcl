# Measure reader
namespace eval ::gopad::measure {}

# Read measures.txt strictly: every name once, every value a number
proc ::gopad::measure::read_run {dir names} {
    set file [file join $dir measures.txt]
    if {![file exists $file]} {
        error "run $dir wrote no measures.txt (see [file join $dir deck.log])"
    }
    set values [dict create]
    set lineno 0
    foreach line [split [string range [::gopad::read::text $file "measures file"] 0 end-1] \n] {
        incr lineno
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            error "run $dir: measures.txt line $lineno cannot be read: '$line'"
        }
        if {[catch {::gopad::read::number $value "measures.txt line $lineno column value"} number]} {
            error "run $dir: measure $name failed: $number"
        }
        if {[dict exists $values $name]} {
            error "run $dir: measure $name is written twice"
        }
        dict set values $name $number
    }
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
