# Ring report
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set out [lindex $argv 0]
if {$out eq "" || [llength $argv] != 1} {
    puts stderr "usage: tclsh tools/ring_report.tcl reports/ring.md, after make check has left build/report/ring.md and its plot"
    exit 2
}
source [file join $root lib read.tcl]
source [file join $root tools report_files.tcl]

# The ring check's own report, with the run named under its title
set text [slurp build/report/ring.md]
set lines [split [string trimright $text \n] \n]
if {[lindex $lines 0] ne "# Pad ring against the map"} {
    report_fail "build/report/ring.md does not begin with the ring check's title"
}
set png build/report/ring_errors.png
if {![file exists $png]} {
    report_fail "$png is missing; run make check first"
}
set commit [exec git rev-parse --short HEAD]
set run "make check at commit $commit on [exec nproc] cores, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
set lines [linsert $lines 1 "" "Written by tools/ring_report.tcl from the run of $run, as \`make check-ring\` wrote it in build/report/ring.md. Every figure below comes from that run."]

file mkdir [file dirname $out]
set f [open $out w]
puts $f [join $lines \n]
close $f
file copy -force $png [file join [file dirname $out] ring_errors.png]
puts "ring report: $out and [file join [file dirname $out] ring_errors.png]"
