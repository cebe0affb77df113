# Report inputs

# Whole text of a file, which must exist
proc slurp {file} {
    if {![file exists $file]} {
        puts stderr "[file rootname [file tail $::argv0]]: $file is missing; run make check first"
        exit 1
    }
    set f [open $file r]
    set text [read $f]
    close $f
    return $text
}

# Rows of a tab-separated file with a header, each a dict
proc rows {file} {
    set lines [split [string trimright [slurp $file] \n] \n]
    set header [split [lindex $lines 0] \t]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            puts stderr "[file rootname [file tail $::argv0]]: $file: '$line' does not match its header"
            exit 1
        }
        set row [dict create]
        foreach name $header value $fields {
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}
