# Report inputs
if {[info commands ::gopad::read::number] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib read.tcl]
}

# Stop the report with a message
proc report_fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# Whole text of a file, which must exist
proc slurp {file} {
    if {![file exists $file]} {
        report_fail "$file is missing; run make check first"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    return $text
}

# Rows of a tab-separated file with a header, each a dict
#
# Every column named in numbers is read by the strict reader, so that a field
# that is no number stops the report with its file, line and column.
proc rows {file {numbers {}}} {
    if {![file exists $file]} {
        report_fail "$file is missing; run make check first"
    }
    if {[catch {::gopad::read::tsv $file -what table -numbers $numbers -empty 1} rows]} {
        report_fail $rows
    }
    return $rows
}

# One number read by the strict reader, or the report stops
proc report_number {text where args} {
    if {[catch {::gopad::read::number $text $where {*}$args} value]} {
        report_fail $value
    }
    return $value
}
