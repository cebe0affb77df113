# Strict readers of numbers, tables and options
namespace eval ::gopad::read {
    # Plain decimal text: an optional sign, digits with an optional point, an optional exponent
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Read one number
#
# Refuses NaN, infinities, hexadecimal, binary and octal spellings, surrounding
# blanks, values that overflow to infinity and non-zero values that underflow to
# zero. Decimal text is read as decimal, so 010 is 10. WHERE names the file,
# line and column, or the option, for the message. Flags: -positive,
# -nonnegative, -integer.
proc ::gopad::read::number {text where args} {
    variable decimal
    foreach flag $args {
        if {$flag ni {-positive -nonnegative -integer}} {
            error "::gopad::read::number: unknown flag '$flag'"
        }
    }
    if {![regexp $decimal $text -> mantissa]} {
        if {$text eq ""} {
            error "$where: a number is expected, the field is empty"
        }
        error "$where: '$text' is not a plain decimal number"
    }

    # scan reads the digits as decimal, where expr would read a leading 0 as octal
    scan $text %g value
    if {abs($value) > 1.7976931348623157e308} {
        error "$where: '$text' overflows to infinity"
    }
    if {$value == 0.0 && [regexp {[1-9]} $mantissa]} {
        error "$where: '$text' underflows to zero"
    }
    set value [expr {$value + 0.0}]

    # Ranges that the caller asks for
    if {"-integer" in $args && $value != floor($value)} {
        error "$where: '$text' is not a whole number"
    }
    if {"-positive" in $args && $value <= 0} {
        error "$where: '$text' must be greater than zero"
    }
    if {"-nonnegative" in $args && $value < 0} {
        error "$where: '$text' must not be negative"
    }
    if {"-integer" in $args} {
        return [expr {entier($value)}]
    }
    return $value
}

# Whether a field reads as a number under the same rules
proc ::gopad::read::is_number {text} {
    return [expr {![catch {number $text {}}]}]
}

# Text of a file, refusing a missing, empty or binary file and a last line cut short
#
# Every table the project writes ends in a newline, so a file whose last line
# has none was cut off, possibly inside its last field.
proc ::gopad::read::text {file {what file}} {
    if {![file exists $file]} {
        error "$what $file does not exist"
    }
    if {![file isfile $file]} {
        error "$what $file is not a file"
    }
    set f [open $file rb]
    set data [read $f]
    close $f
    if {$data eq ""} {
        error "$what $file is empty"
    }
    if {[string first \0 $data] >= 0} {
        set line [expr {[regexp -all \n [string range $data 0 [string first \0 $data]]] + 1}]
        error "$file line $line holds a NUL byte, the $what is not text"
    }
    if {[string index $data end] ne "\n"} {
        set line [regexp -all \n $data]
        error "$file line [incr line]: the last line has no newline, the $what was cut short"
    }
    return [encoding convertfrom utf-8 $data]
}

# Read a tab-separated table with a header line
#
# Returns a list of dicts, one a row, each with its line number in `line`.
# Options:
#   -columns LIST   columns the header must hold
#   -numbers LIST   columns whose every field is read as a number
#   -key LIST       columns whose values together may appear once only
#   -what TEXT      what the file is, for messages (default "result table")
#   -empty 1        a header with no rows is read as no rows rather than refused
# A missing or repeated column, a row cut short or too long, a blank line and a
# repeated key fail and name the file and line.
proc ::gopad::read::tsv {file args} {
    set opts [dict create -columns {} -numbers {} -key {} -what "result table" -empty 0]
    foreach {name value} $args {
        if {![dict exists $opts $name]} {
            error "::gopad::read::tsv: unknown option '$name'"
        }
        dict set opts $name $value
    }
    set lines [split [string range [text $file [dict get $opts -what]] 0 end-1] \n]

    # Header
    set header [split [lindex $lines 0] \t]
    set seen {}
    foreach column $header {
        if {$column eq ""} {
            error "$file line 1: an empty column name"
        }
        if {$column in $seen} {
            error "$file line 1: column '$column' is repeated"
        }
        lappend seen $column
    }
    foreach column [concat [dict get $opts -columns] [dict get $opts -numbers] [dict get $opts -key]] {
        if {$column ni $header} {
            error "$file has no column '$column' (header: [join $header { }])"
        }
    }

    # Rows
    set rows {}
    set keys [dict create]
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        if {[string trim $line] eq ""} {
            error "$file line $lineno is blank"
        }
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            error "$file line $lineno has [llength $fields] fields, the header has [llength $header]"
        }
        set row [dict create line $lineno]
        foreach name $header value $fields {
            dict set row $name $value
        }
        foreach name [dict get $opts -numbers] {
            dict set row $name [number [dict get $row $name] "$file line $lineno column $name"]
        }
        if {[llength [dict get $opts -key]]} {
            set key [lmap name [dict get $opts -key] {dict get $row $name}]
            if {[dict exists $keys $key]} {
                error "$file line $lineno repeats the row of line [dict get $keys $key] ([join [lmap name [dict get $opts -key] value $key {string cat $name=$value}] {, }])"
            }
            dict set keys $key $lineno
        }
        lappend rows $row
    }
    if {[llength $rows] == 0 && ![dict get $opts -empty]} {
        error "$file holds a header and no rows"
    }
    return $rows
}

# Parse command-line options
#
# KNOWN lists the options that take a value, FLAGS those that take none. Each
# is written --name (one dash is taken too). An unknown option, a word that is
# no option, a missing value, an empty value and a repeated option fail. A
# name with dashes is returned with underscores (--left-out -> left_out).
proc ::gopad::read::options {argv known {flags {}}} {
    set names [lsort [concat $known $flags]]
    set allowed [expr {[llength $names] ? [join [lmap k $names {string cat "--" [string map {_ -} $k]}] {, }] : "none"}]
    set result [dict create]
    set i 0
    while {$i < [llength $argv]} {
        set word [lindex $argv $i]
        if {![regexp {^--?([A-Za-z][A-Za-z0-9_-]*)$} $word -> name]} {
            error "unexpected argument '$word' (options: $allowed)"
        }
        set name [string map {- _} $name]
        if {$name ni $names} {
            error "unknown option '$word' (options: $allowed)"
        }
        if {[dict exists $result $name]} {
            error "option '$word' is given twice"
        }
        if {$name in $flags} {
            dict set result $name 1
            incr i
            continue
        }
        if {$i + 1 >= [llength $argv]} {
            error "option '$word' needs a value"
        }
        set value [lindex $argv $i+1]
        if {$value eq ""} {
            error "option '$word' needs a value, it was given an empty one"
        }
        dict set result $name $value
        incr i 2
    }
    return $result
}

# Read one `key = number` of a TOML limits file
#
# Only bare keys are read, in any table, and a key written twice is refused
# rather than guessed.
proc ::gopad::read::limit {file key} {
    set lineno 0
    set found {}
    foreach line [split [text $file "limits file"] \n] {
        incr lineno
        if {[regexp "^\\s*$key\\s*=\\s*(\[^#\]*?)\\s*(#.*)?\$" $line -> value]} {
            lappend found $lineno $value
        }
    }
    if {[llength $found] == 0} {
        error "limits file $file has no key $key"
    }
    if {[llength $found] > 2} {
        error "limits file $file sets $key more than once (lines [join [dict keys $found] {, }])"
    }
    lassign $found lineno value
    return [number $value "limits file $file line $lineno: $key" -positive]
}
