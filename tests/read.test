# Strict reader tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib read.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_read_[pid]]
file mkdir $scratch

# Write bytes to a fresh file of the scratch folder
proc bytes {name data} {
    set file [file join $::scratch $name]
    set f [open $file wb]
    puts -nonewline $f $data
    close $f
    return $file
}

puts "read: numbers"

test read-1.1 {plain decimal} -body {
    ::gopad::read::number 6.37 here
} -result 6.37

test read-1.2 {010 is ten, not octal eight} -body {
    ::gopad::read::number 010 here
} -result 10.0

test read-1.3 {08 is eight, not a Tcl error} -body {
    ::gopad::read::number 08 here
} -result 8.0

test read-1.4 {exponent, sign and a bare point} -body {
    list [::gopad::read::number -1.5e-3 here] [::gopad::read::number +.5 here] [::gopad::read::number 5. here]
} -result {-0.0015 0.5 5.0}

test read-1.5 {minus zero is zero} -body {
    ::gopad::read::number -0 here
} -result 0.0

foreach {id text message} {
    2.1  NaN     {here: 'NaN' is not a plain decimal number}
    2.2  nan     {here: 'nan' is not a plain decimal number}
    2.3  Inf     {here: 'Inf' is not a plain decimal number}
    2.4  -Inf    {here: '-Inf' is not a plain decimal number}
    2.5  0x64    {here: '0x64' is not a plain decimal number}
    2.6  0b101   {here: '0b101' is not a plain decimal number}
    2.7  0o17    {here: '0o17' is not a plain decimal number}
    2.8  { 12}   {here: ' 12' is not a plain decimal number}
    2.9  {12 }   {here: '12 ' is not a plain decimal number}
    2.10 {0.00518 } {here: '0.00518 ' is not a plain decimal number}
    2.11 1e400   {here: '1e400' overflows to infinity}
    2.12 -1e400  {here: '-1e400' overflows to infinity}
    2.13 1e-400  {here: '1e-400' underflows to zero}
    2.14 {}      {here: a number is expected, the field is empty}
    2.15 1,5     {here: '1,5' is not a plain decimal number}
    2.16 12pF    {here: '12pF' is not a plain decimal number}
    2.17 .       {here: '.' is not a plain decimal number}
    2.18 1e      {here: '1e' is not a plain decimal number}
    2.19 "12\n"  "here: '12\n' is not a plain decimal number"
} {
    test read-$id "refuse [list $text]" -body {
        ::gopad::read::number $text here
    } -returnCodes error -result $message
}

test read-2.20 {zero with an exponent that would underflow is still zero} -body {
    ::gopad::read::number 0e-400 here
} -result 0.0

test read-2.21 {the largest double is read} -body {
    ::gopad::read::number 1.7976931348623157e308 here
} -result 1.7976931348623157e+308

puts "read: ranges"

test read-3.1 {positive refuses zero} -body {
    ::gopad::read::number 0 here -positive
} -returnCodes error -result {here: '0' must be greater than zero}

test read-3.2 {positive refuses a negative value} -body {
    ::gopad::read::number -1000 here -positive
} -returnCodes error -result {here: '-1000' must be greater than zero}

test read-3.3 {nonnegative takes zero and refuses below} -body {
    list [::gopad::read::number 0 here -nonnegative] [catch {::gopad::read::number -1e-9 here -nonnegative}]
} -result {0.0 1}

test read-3.4 {integer returns a whole number} -body {
    ::gopad::read::number 08 here -integer -positive
} -result 8

test read-3.5 {integer refuses a fraction} -body {
    ::gopad::read::number 2.5 here -integer
} -returnCodes error -result {here: '2.5' is not a whole number}

test read-3.6 {unknown flag} -body {
    ::gopad::read::number 1 here -huge
} -returnCodes error -result {::gopad::read::number: unknown flag '-huge'}

test read-3.7 {is_number follows the same rules} -body {
    lmap t {1 010 Inf 0x5 { 1} 1e400 1e-400} {::gopad::read::is_number $t}
} -result {1 1 0 0 0 0 0}

puts "read: tables"

test read-4.1 {a table reads with numbers converted and line numbers} -body {
    set file [bytes t1.tsv "arc\tedge\tdelay_ns\nout_pad\trise\t010\nout_pad\tfall\t6.1\n"]
    ::gopad::read::tsv $file -numbers delay_ns -key {arc edge}
} -result {{line 2 arc out_pad edge rise delay_ns 10.0} {line 3 arc out_pad edge fall delay_ns 6.1}}

test read-4.2 {missing file} -body {
    ::gopad::read::tsv [file join $scratch none.tsv]
} -returnCodes error -match glob -result {result table */none.tsv does not exist}

test read-4.3 {empty file} -body {
    ::gopad::read::tsv [bytes empty.tsv ""]
} -returnCodes error -match glob -result {result table */empty.tsv is empty}

test read-4.4 {a header and no rows} -body {
    ::gopad::read::tsv [bytes header.tsv "arc\tedge\n"]
} -returnCodes error -match glob -result {*/header.tsv holds a header and no rows}

test read-4.5 {cut inside the last field: no newline at the end} -body {
    ::gopad::read::tsv [bytes cut.tsv "arc\tdelay_ns\nout_pad\t6.3"] -numbers delay_ns
} -returnCodes error -match glob -result {*/cut.tsv line 2: the last line has no newline, the result table was cut short}

test read-4.6 {row cut short} -body {
    ::gopad::read::tsv [bytes short.tsv "arc\tedge\tdelay_ns\nout_pad\trise\n"]
} -returnCodes error -match glob -result {*/short.tsv line 2 has 2 fields, the header has 3}

test read-4.7 {row too long} -body {
    ::gopad::read::tsv [bytes long.tsv "arc\tedge\nout_pad\trise\t1\n"]
} -returnCodes error -match glob -result {*/long.tsv line 2 has 3 fields, the header has 2}

test read-4.8 {repeated key} -body {
    ::gopad::read::tsv [bytes repeat.tsv "arc\tedge\tdelay_ns\nout_pad\trise\t1\nout_pad\tfall\t2\nout_pad\trise\t1\n"] -key {arc edge}
} -returnCodes error -match glob -result {*/repeat.tsv line 4 repeats the row of line 2 (arc=out_pad, edge=rise)}

test read-4.9 {missing column} -body {
    ::gopad::read::tsv [bytes nocol.tsv "arc\tedge\nout_pad\trise\n"] -numbers delay_ns
} -returnCodes error -match glob -result {*/nocol.tsv has no column 'delay_ns' (header: arc edge)}

test read-4.10 {repeated column} -body {
    ::gopad::read::tsv [bytes twocol.tsv "arc\tarc\nout_pad\trise\n"]
} -returnCodes error -match glob -result {*/twocol.tsv line 1: column 'arc' is repeated}

test read-4.11 {NUL bytes} -body {
    ::gopad::read::tsv [bytes nul.tsv "arc\tedge\nout_pad\tri\0se\n"]
} -returnCodes error -match glob -result {*/nul.tsv line 2 holds a NUL byte, the result table is not text}

test read-4.12 {blank line inside} -body {
    ::gopad::read::tsv [bytes blank.tsv "arc\tedge\nout_pad\trise\n\nout_pad\tfall\n"]
} -returnCodes error -match glob -result {*/blank.tsv line 3 is blank}

test read-4.13 {a number field names file, line and column} -body {
    ::gopad::read::tsv [bytes inf.tsv "arc\tdelay_ns\nout_pad\tInf\n"] -numbers delay_ns
} -returnCodes error -match glob -result {*/inf.tsv line 2 column delay_ns: 'Inf' is not a plain decimal number}

test read-4.14 {unknown option} -body {
    ::gopad::read::tsv [bytes ok.tsv "a\n1\n"] -sorted 1
} -returnCodes error -result {::gopad::read::tsv: unknown option '-sorted'}

puts "read: options"

test read-5.1 {values and flags} -body {
    ::gopad::read::options {--liberty a.lib --static --left-out x} {liberty left_out} {static}
} -result {liberty a.lib static 1 left_out x}

test read-5.2 {unknown option} -body {
    ::gopad::read::options {--nope 1} {liberty}
} -returnCodes error -result {unknown option '--nope' (options: --liberty)}

test read-5.3 {extra word} -body {
    ::gopad::read::options {--liberty a.lib extra} {liberty}
} -returnCodes error -result {unexpected argument 'extra' (options: --liberty)}

test read-5.4 {repeated option} -body {
    ::gopad::read::options {--liberty a.lib --liberty b.lib} {liberty}
} -returnCodes error -result {option '--liberty' is given twice}

test read-5.5 {missing value} -body {
    ::gopad::read::options {--liberty} {liberty}
} -returnCodes error -result {option '--liberty' needs a value}

test read-5.6 {empty value} -body {
    ::gopad::read::options {--liberty {}} {liberty}
} -returnCodes error -result {option '--liberty' needs a value, it was given an empty one}

test read-5.7 {a command that takes no option} -body {
    ::gopad::read::options {extra} {}
} -returnCodes error -result {unexpected argument 'extra' (options: none)}

test read-5.8 {a repeated flag} -body {
    ::gopad::read::options {--static --static} {} {static}
} -returnCodes error -result {option '--static' is given twice}

puts "read: limits"

test read-6.1 {a limit reads} -body {
    ::gopad::read::limit [bytes lim1.toml "kind = \"models\"\n\[limits\]\narc_error_pct = 5\n"] arc_error_pct
} -result 5.0

foreach {id value message} {
    6.2 Inf   {'Inf' is not a plain decimal number}
    6.3 0x64  {'0x64' is not a plain decimal number}
    6.4 0     {'0' must be greater than zero}
    6.5 1e400 {'1e400' overflows to infinity}
} {
    test read-$id "limit [list $value] fails" -body {
        ::gopad::read::limit [bytes lim$id.toml "\[limits\]\nreference_extracted_pct = $value\n"] reference_extracted_pct
    } -returnCodes error -match glob -result "limits file */lim$id.toml line 2: reference_extracted_pct: $message"
}

test read-6.6 {010 is ten in a limits file} -body {
    ::gopad::read::limit [bytes lim6.toml "\[limits\]\nreference_extracted_pct = 010\n"] reference_extracted_pct
} -result 10.0

test read-6.7 {a key set twice} -body {
    ::gopad::read::limit [bytes lim7.toml "a = 1\n\[limits\]\na = 2\n"] a
} -returnCodes error -match glob -result {limits file */lim7.toml sets a more than once (lines 1, 3)}

test read-6.8 {a key that is missing} -body {
    ::gopad::read::limit [bytes lim8.toml "b = 1\n"] a
} -returnCodes error -match glob -result {limits file */lim8.toml has no key a}

file delete -force $scratch
cleanupTests
