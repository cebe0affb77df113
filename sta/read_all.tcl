# Read every written Liberty

# Files named in GOPAD_LIBERTY, else every file in build/liberty
if {[info exists ::env(GOPAD_LIBERTY)]} {
    set files [regexp -all -inline {\S+} $::env(GOPAD_LIBERTY)]
    set source "GOPAD_LIBERTY"
} else {
    set files [lsort [glob -nocomplain build/liberty/*.lib]]
    set source "build/liberty/*.lib"
}
if {[llength $files] == 0} {
    puts "read_all: no Liberty found in $source"
    exit 1
}

set failed 0
foreach file $files {
    puts "read_all: reading $file"

    # Capture OpenSTA's messages, so that a warning fails the step
    sta::redirect_string_begin
    set code [catch {read_liberty $file} message]
    set messages [sta::redirect_string_end]
    if {$messages ne ""} {
        puts -nonewline $messages
    }
    if {$code} {
        puts "read_all: $file: $message"
        incr failed
        continue
    }
    if {[regexp -line {^(Warning|Error)} $messages]} {
        puts "read_all: $file: OpenSTA reported the messages above"
        incr failed
        continue
    }

    # A written library is named after its file and holds at least one cell
    set library [file rootname [file tail $file]]
    set cells [get_lib_cells -quiet "$library/*"]
    if {[llength $cells] == 0} {
        puts "read_all: $file: no library $library with a cell was read"
        incr failed
        continue
    }
    puts "read_all: $file: [llength $cells] cell(s), no warning"
}

if {$failed} {
    puts "read_all: $failed of [llength $files] Liberty file(s) failed"
    exit 1
}
puts "read_all: [llength $files] Liberty file(s) read with no warning"
exit 0
