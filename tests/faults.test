# Fault patch tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root lib check pending.tcl]

# Patches of the [[fault]] entries that each CI run of signoff/gopad.toml reads: corner -> patches
proc fault_runs {} {
    set runs [dict create]
    foreach run [::gopad::check::pending::runs $::root] {
        lassign $run configuration vars files
        if {$configuration ne "signoff/gopad.toml"} continue
        set patches {}
        foreach file $files {
            set f [open [file join $::root $file]]
            set text [read $f]
            close $f
            lappend patches {*}[lmap {all name} [regexp -all -inline -line {^patch = "([^"]+)"} $text] {set name}]
        }
        dict set runs [dict get $vars corner] $patches
    }
    return $runs
}

puts "faults: each listed patch says what it is and applies to the sources as they stand"

test faults-1.1 {the configuration lists every fault patch, all in the 25 C run and none in the 150 C run} -body {
    set runs [fault_runs]
    list [dict keys $runs] [lsort [dict get $runs tt_025C_1v80_3v30]] [dict get $runs tt_150C_1v80_3v30]
} -result {{tt_025C_1v80_3v30 tt_150C_1v80_3v30} {tests/faults/index_2_first_interval.patch tests/faults/out_gate_length.patch tests/faults/pf_as_ff.patch} {}}

# Every patch in tests/faults, listed or not
proc all_patches {} {
    lmap file [lsort [glob -directory [file join $::root tests faults] *.patch]] {
        string range $file [string length $::root]+1 end
    }
}

foreach patch [all_patches] {
    test faults-2.[file rootname [file tail $patch]] "$patch begins by calling itself a deliberate test bug" -body {
        set f [open [file join $root $patch]]
        set first [gets $f]
        close $f
        string match -nocase "Deliberate test bug*" $first
    } -result 1
}

foreach patch [all_patches] {
    test faults-3.[file rootname [file tail $patch]] "$patch applies to a copy of the sources" -body {
        set copy [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_faults_[pid]]
        file delete -force $copy
        file mkdir $copy
        file copy [file join $root lib] [file join $copy lib]
        set status [catch {exec patch -p1 -d $copy -i [file join $root $patch] 2>@1} output]
        file delete -force $copy
        list $status [regexp -nocase {fail|reject|fuzz|offset} $output]
    } -result {0 0}
}

puts "faults: the lookup that always takes index_2's first interval fails tests/table.test"

# Copy of lib and one test file with a patch applied
proc patched_copy {patch test} {
    set copy [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_faults_[pid]]
    file delete -force $copy
    file mkdir [file join $copy tests]
    file copy [file join $::root lib] [file join $copy lib]
    file copy [file join $::root tests $test] [file join $copy tests $test]
    exec patch -p1 -d $copy -i [file join $::root $patch] 2>@1
    return $copy
}

test faults-4.1 {tests/table.test passes on the sources as they stand} -body {
    set output [exec [info nameofexecutable] [file join $root tests table.test] 2>@1]
    regexp -inline {Failed\s+\d+$} [string map {\t " "} $output]
} -result {{Failed 0}}

test faults-4.2 {with index_2_first_interval.patch, every case past index_2's first interval fails} -body {
    set copy [patched_copy tests/faults/index_2_first_interval.patch table.test]
    catch {exec [info nameofexecutable] [file join $copy tests table.test] 2>@1} output
    file delete -force $copy
    list [lsort -dictionary [lmap {all name} [regexp -all -inline -line {^==== (table-\S+) FAILED$} $output] {set name}]] \
        [regexp -inline {Failed\s+\d+$} [string map {\t " "} $output]]
} -result {{table-1.3 table-2.2 table-2.3 table-2.5 table-2.7 table-2.10 table-3.5 table-3.6} {{Failed 8}}}

cleanupTests
