# Report tool tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_report_tools_[pid]]
file mkdir $scratch

# Write text to a file in the scratch folder
proc write {name text} {
    set file [file join $::scratch $name]
    set f [open $file w]
    puts -nonewline $f $text
    close $f
    return $file
}

# Run core_total.tcl on a core-seconds table and a start file: {status output}
proc core_total {table start} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root tools core_total.tcl] \
            [write core_seconds.tsv $table] [write check_start $start] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status [string map [list "$::scratch/" ""] [lindex [split $output \n] end]]]
}

# Run a snippet that sources report_files.tcl: {status output}
proc with_report_files {script} {
    set file [write snippet.tcl "source [list [file join $::root tools report_files.tcl]]\ncd [list $::scratch]\n$script\n"]
    set status 0
    if {[catch {exec [info nameofexecutable] $file 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status [string map [list "$::scratch/" ""] $output]]
}

set start "[expr {[clock seconds] - 600}].5\n"

puts "report_tools: core_total"

test report_tools-1.1 {core_total sums the steps and writes its totals} -body {
    lassign [core_total "test\t9.0\t10.4\t0\nliberty\t2192.9\t449.8\t0\n" $start] status output
    set f [open [file join $scratch check_total.tsv]]
    set totals [split [string trim [read $f]] \n]
    close $f
    list $status [regexp {^make check: 10\.\d min wall \(budget 45\), 36\.7 core-minutes} $output] \
        [lindex $totals 0] [lindex [split [lindex $totals 1] \t] 1]
} -result [list 0 1 "wall_s\tcore_s\tcores\tbusy_cores\tbudget_min" 2201.9]

test report_tools-1.2 {a core-seconds field of NaN, Inf or hexadecimal names its line and column} -body {
    lmap field {NaN Inf 0x10} {
        core_total "test\t9.0\t10.4\t0\nliberty\t$field\t449.8\t0\n" $start
    }
} -result {{1 {core_total: core_seconds.tsv line 2 column 2: 'NaN' is not a plain decimal number}} {1 {core_total: core_seconds.tsv line 2 column 2: 'Inf' is not a plain decimal number}} {1 {core_total: core_seconds.tsv line 2 column 2: '0x10' is not a plain decimal number}}}

test report_tools-1.3 {a cut table, a short line and a garbled start time fail} -body {
    list [core_total "test\t9.0\t10.4\t0\nliberty\t2192.9" $start] \
        [core_total "test\t9.0\t10.4\n" $start] \
        [core_total "test\t9.0\t10.4\t0\n" "1.7e9 \n"]
} -result {{1 {core_total: core_seconds.tsv line 2: the last line has no newline, the core-seconds table was cut short}} {1 {core_total: core_seconds.tsv line 1 has 3 fields, not 4 (step, core-seconds, wall seconds, status)}} {1 {core_total: check_start line 1: '1.7e9 ' is not a plain decimal number}}}

puts "report_tools: report_files"

test report_tools-2.1 {rows reads its number columns by the strict reader} -body {
    write costs.tsv "run\tpoints\tcore_s\nmap_5pF\t3\t250.6\n"
    with_report_files {puts [lmap row [rows costs.tsv {points core_s}] {list [dict get $row points] [dict get $row core_s]}]}
} -result {0 {{3.0 250.6}}}

test report_tools-2.2 {a number column that holds NaN, a padded number or 1e400 stops the report} -body {
    lmap field {NaN { 3} 1e400} {
        write costs.tsv "run\tpoints\tcore_s\nmap_5pF\t3\t$field\n"
        with_report_files {rows costs.tsv {points core_s}}
    }
} -result {{1 {snippet: costs.tsv line 2 column core_s: 'NaN' is not a plain decimal number}} {1 {snippet: costs.tsv line 2 column core_s: ' 3' is not a plain decimal number}} {1 {snippet: costs.tsv line 2 column core_s: '1e400' overflows to infinity}}}

test report_tools-2.3 {a missing table and a row cut short stop the report} -body {
    write short.tsv "run\tpoints\tcore_s\nmap_5pF\t3\n"
    list [with_report_files {rows nokit.tsv}] [with_report_files {rows short.tsv {core_s}}]
} -result {{1 {snippet: nokit.tsv is missing; run make check first}} {1 {snippet: short.tsv line 2 has 2 fields, the header has 3}}}

puts "report_tools: ring_report"

# Run ring_report.tcl in a copy of the tools under the scratch folder: {status last-line}
proc ring_report {} {
    set copy [file join $::scratch ring_root]
    foreach part {tools/ring_report.tcl tools/report_files.tcl lib/read.tcl} {
        file mkdir [file dirname [file join $copy $part]]
        file copy -force [file join $::root $part] [file join $copy $part]
    }
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $copy tools ring_report.tcl] reports/ring.md 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status [lindex [split $output \n] end]]
}

test report_tools-3.1 {the ring report stops without the check's report, and on a report of another title} -body {
    set a [ring_report]
    file mkdir [file join $scratch ring_root build report]
    write ring_root/build/report/ring.md "# Pin capacitance\n\ntext\n"
    list $a [ring_report]
} -result {{1 {ring_report: build/report/ring.md is missing; run make check first}} {1 {ring_report: build/report/ring.md does not begin with the ring check's title}}}

file delete -force $scratch
cleanupTests
