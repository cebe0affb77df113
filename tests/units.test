# Unit conversion tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gopad

# Numbers agree to a relative 1e-12
proc near {a b} {
    expr {abs($a - $b) <= 1e-12 * max(abs($a), abs($b), 1e-300)}
}

puts "units: conversions"

test units-1.1 {pF to fF} -body {
    ::gopad::units::convert 5 pF ff
} -result 5000.0

test units-1.2 {ns to the 1ns unit of a header} -body {
    ::gopad::units::convert 2.3 ns 1ns
} -result 2.3

test units-1.3 {ns to ps keeps 2.3 exact} -body {
    ::gopad::units::convert 2.3 ns ps
} -result 2300.0

test units-1.4 {ps to ns} -body {
    ::gopad::units::convert 2300 ps ns
} -result 2.3

test units-1.5 {unit with a multiplier} -body {
    near [::gopad::units::convert 3 10ps ns] 0.03
} -result 1

test units-1.6 {volts to millivolts} -body {
    ::gopad::units::convert 1.8 V mV
} -result 1800.0

test units-1.7 {kilohm to ohm} -body {
    ::gopad::units::convert 1 kohm ohm
} -result 1000.0

test units-1.8 {femtofarad and farad spellings} -body {
    list [near [::gopad::units::convert 1 ff F] 1e-15] [near [::gopad::units::convert 1 pf 1pF] 1.0]
} -result {1 1}

test units-1.9 {round trip through fF} -body {
    near [::gopad::units::convert [::gopad::units::convert 0.0123456 pF fF] fF pF] 0.0123456
} -result 1

puts "units: errors"

test units-2.1 {unknown unit} -body {
    ::gopad::units::convert 1 parsec ns
} -returnCodes error -result {unknown unit 'parsec'}

test units-2.2 {unknown prefix} -body {
    ::gopad::units::convert 1 ns xs
} -returnCodes error -result {unknown unit 'xs'}

test units-2.3 {quantities differ} -body {
    ::gopad::units::convert 1 ns pF
} -returnCodes error -match glob -result {cannot convert ns (time) to pF (capacitance)}

test units-2.4 {value not a number} -body {
    ::gopad::units::convert abc ns ps
} -returnCodes error -result {cannot convert from ns to ps: value: 'abc' is not a plain decimal number}

test units-2.4.1 {a value of NaN, Inf or hexadecimal, or a multiplier of Inf} -body {
    lmap {value from} {NaN ns Inf ns 0x10 ns 1 Infns 1 1e400ns} {
        catch {::gopad::units::convert $value $from ps} message
        set message
    }
} -result {{cannot convert from ns to ps: value: 'NaN' is not a plain decimal number} {cannot convert from ns to ps: value: 'Inf' is not a plain decimal number} {cannot convert from ns to ps: value: '0x10' is not a plain decimal number} {unknown unit 'Infns'} {unit '1e400ns' has a bad multiplier (unit '1e400ns': '1e400' overflows to infinity)}}

test units-2.5 {zero multiplier} -body {
    ::gopad::units::convert 1 0ns ps
} -returnCodes error -match glob -result {*bad multiplier*}

puts "units: Liberty header units"

test units-3.1 {time_unit} -body {
    ::gopad::units::from_liberty time_unit 1ns
} -result 1ns

test units-3.2 {capacitive_load_unit as the kit writes it} -body {
    ::gopad::units::from_liberty capacitive_load_unit {1.000000 pf}
} -result 1pf

test units-3.3 {capacitive_load_unit in fF} -body {
    ::gopad::units::from_liberty capacitive_load_unit {1 ff}
} -result 1ff

test units-3.4 {voltage_unit and pulling_resistance_unit} -body {
    list [::gopad::units::from_liberty voltage_unit 1V] \
        [::gopad::units::from_liberty pulling_resistance_unit 1kohm]
} -result {1V 1kohm}

test units-3.5 {time_unit given a capacitance} -body {
    ::gopad::units::from_liberty time_unit 1pf
} -returnCodes error -result {time_unit '1pf' is a capacitance unit, not a time unit}

test units-3.6 {capacitive_load_unit without its unit} -body {
    ::gopad::units::from_liberty capacitive_load_unit {1.0}
} -returnCodes error -match glob -result {capacitive_load_unit needs a number and a unit*}

test units-3.7 {capacitive_load_unit with a bad number} -body {
    ::gopad::units::from_liberty capacitive_load_unit {one pf}
} -returnCodes error -result {capacitive_load_unit has a bad number (capacitive_load_unit: 'one' is not a plain decimal number)}

test units-3.8 {unknown header attribute} -body {
    ::gopad::units::from_liberty area_unit 1um
} -returnCodes error -match glob -result {*not a Liberty unit attribute}

test units-3.9 {split a unit for capacitive_load_unit} -body {
    list [::gopad::units::split 1pf] [::gopad::units::split ff]
} -result {{1 pf} {1 ff}}

cleanupTests
