# Test runner
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts "no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}
set passed 0
set failed 0
set skipped 0
foreach file $files {
    puts "== [file tail $file]"
    flush stdout
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    # Each file ends with tcltest's own total line
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p s f]} {
        puts "[file tail $file]: no tcltest total line, counted as one failure"
        incr failed
        continue
    }
    incr passed $p
    incr skipped $s
    incr failed $f
    if {$status && $f == 0} {
        puts "[file tail $file]: exited with an error, counted as one failure"
        incr failed
    }
}
# A skipped test is a check that did not run
if {$skipped} {
    puts "$skipped skipped, counted as failures"
    incr failed $skipped
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
