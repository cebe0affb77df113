# Fault patch tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Patches that signoff/gopad.toml lists in its [[fault]] entries
proc fault_patches {} {
    set f [open [file join $::root signoff gopad.toml]]
    set text [read $f]
    close $f
    return [lmap {all name} [regexp -all -inline -line {^patch = "([^"]+)"} $text] {set name}]
}

puts "faults: each listed patch says what it is and applies to the sources as they stand"

test faults-1.1 {the configuration lists both fault patches} -body {
    lsort [fault_patches]
} -result {tests/faults/out_gate_length.patch tests/faults/pf_as_ff.patch}

foreach patch [fault_patches] {
    test faults-2.[file rootname [file tail $patch]] "$patch begins by calling itself a deliberate test bug" -body {
        set f [open [file join $root $patch]]
        set first [gets $f]
        close $f
        string match -nocase "Deliberate test bug*" $first
    } -result 1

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

cleanupTests
