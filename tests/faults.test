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
} -result {{tt_025C_1v80_3v30 tt_150C_1v80_3v30} {tests/faults/droop_sign.patch tests/faults/index_2_first_interval.patch tests/faults/out_gate_length.patch tests/faults/pf_as_ff.patch} {}}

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

puts "faults: with droop_sign.patch, the unseen check and the ring check fail on a delay value"

# Copy of lib, pads and corners.tcl with a patch applied, for running a check
proc check_copy {patch} {
    set copy [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_faults_check_[pid]]
    file delete -force $copy
    file mkdir $copy
    foreach item {lib pads corners.tcl} {
        file copy [file join $::root $item] [file join $copy $item]
    }
    if {$patch ne ""} {
        exec patch -p1 -d $copy -i [file join $::root $patch] 2>@1
    }
    return $copy
}

# Run a check of a copy: {exit-status output}
proc run_check {copy check args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $copy lib check $check.tcl] {*}$args \
            --limits [file join $::root signoff gopad.limits.toml] --report [file join $copy report.md] 2>@1} output details]} {
        set status [lindex [dict get $details -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

# The unseen check on the committed map sample and its unseen rows
proc unseen_sample {patch} {
    set copy [check_copy $patch]
    set result [run_check $copy unseen --map [file join $::root map sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map] \
        --direct [file join $::root map sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.unseen.tsv] --grid ci]
    file delete -force $copy
    return $result
}

test faults-5.1 {the unseen check passes on the map sample as the sources stand} -body {
    lassign [unseen_sample ""] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {Result: pass}}

test faults-5.2 {with droop_sign.patch the unseen check fails at u1 on a delay error near -7%, and no lookup leaves the grid} -body {
    lassign [unseen_sample tests/faults/droop_sign.patch] status output
    list $status [regexp -inline -line {^\| u1 \| 6.5 \| 4 \| 15 \| out_pad \| rise \| delay_ns \| .*$} $output] \
        [regexp -nocase {outside|error:} $output] [lindex [split [string trim $output] \n] end]
} -result {1 {{| u1 | 6.5 | 4 | 15 | out_pad | rise | delay_ns | 6.74518 | 7.25029 | -505.11 | -6.97% | MISS |}} 0 {Result: FAIL}}

# The ring check on the committed ring case
proc ring_case {patch} {
    set copy [check_copy $patch]
    set cases [file join $::root tests cases ring]
    set result [run_check $copy ring --ring [file join $cases clean] --map [file join $cases gpiov2.map] \
        --liberty [file join $::root liberty sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.lib] \
        --grid small --corners [file join $cases corners.tcl]]
    file delete -force $copy
    return $result
}

test faults-5.3 {the ring check passes on its committed case as the sources stand} -body {
    lassign [ring_case ""] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {Result: pass}}

test faults-5.4 {with droop_sign.patch the ring check fails on delay values, and no lookup leaves the grid} -body {
    lassign [ring_case tests/faults/droop_sign.patch] status output
    list $status [regexp -inline -line {^\d+ of \d+ delays miss\.$} $output] \
        [regexp -inline -line {^- MISS: P4, pattern single, out_pad rise: .*$} $output] \
        [regexp -nocase {outside|error:} $output] [lindex [split [string trim $output] \n] end]
} -result {1 {{40 of 40 delays miss.}} {{- MISS: P4, pattern single, out_pad rise: map 6.56893 ns, ring 8.71152 ns, error -2142.60 ps (-24.59%), 4.92 of the allowed 435.58 ps.}} 0 {Result: FAIL}}

# The make target's tool on the committed ring case: {exit-status last-line}
proc ring_fault {patch {ring {}}} {
    set cases [file join $::root tests cases ring]
    if {$ring eq ""} {
        set ring [file join $cases clean]
    }
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root tools ring_fault.tcl] --patch $patch \
            --ring $ring --map [file join $cases gpiov2.map] \
            --liberty [file join $::root liberty sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.lib] \
            --grid small --corners [file join $cases corners.tcl] 2>@1} output details]} {
        set status [lindex [dict get $details -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set lines [split [string trim $output] \n]
    return [list $status [lindex $lines end-1] [lindex $lines end]]
}

test faults-5.5 {make check-ring-fault's tool passes when the patched check fails on delay values} -body {
    ring_fault [file join $root tests faults droop_sign.patch]
} -result {0 {ring fault: caught, 40 of 40 delays miss.} {Result: pass}}

test faults-5.6 {the tool fails when the patch leaves the check passing, and when the ring folder is missing} -body {
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_ring_fault_test_[pid]]
    file mkdir $scratch
    # A patch that changes a comment only
    set f [open [file join $scratch comment.patch] w]
    puts $f "--- a/lib/map.tcl\n+++ b/lib/map.tcl\n@@ -1,2 +1,2 @@\n-# Supply-to-delay map\n+# Supply-to-delay map, copy\n namespace eval ::gopad::map \{"
    close $f
    set a [ring_fault [file join $scratch comment.patch]]
    set b [ring_fault [file join $root tests faults droop_sign.patch] [file join $scratch nokit]]
    file delete -force $scratch
    list $a [lindex $b 0] [lindex $b end-1]
} -match glob -result {{1 {ring fault: error: the ring check passed with the patch applied, so the fault was not caught} {Result: FAIL}} 1 {ring fault: error: --ring */nokit is no folder; build the ring step first}}

cleanupTests
