# Unit conversion
namespace eval ::gopad::units {
    variable prefixes {f -15 p -12 n -9 u -6 m -3 {} 0 k 3 M 6 G 9}

    # Base unit spellings and the quantity each measures
    variable bases {
        s time
        F capacitance f capacitance
        V voltage v voltage
        A current
        W power
        ohm resistance Ohm resistance
    }
}

# Split a unit such as 1ns, 10ps, pF or 1kohm into quantity, multiplier and exponent
proc ::gopad::units::parse {unit} {
    variable prefixes
    variable bases
    set text [string trim $unit]
    if {![regexp {^([0-9]*\.?[0-9]*(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)$} $text -> number name]} {
        error "unknown unit '$unit'"
    }
    if {$number eq ""} {
        set number 1
    }
    if {[catch {::gopad::read::number $number "unit '$unit'" -positive} number]} {
        error "unit '$unit' has a bad multiplier ($number)"
    }
    foreach {prefix exponent} $prefixes {
        set base [string range $name [string length $prefix] end]
        if {[string range $name 0 [string length $prefix]-1] eq $prefix
                && [dict exists $bases $base]} {
            return [dict create quantity [dict get $bases $base] \
                        multiplier $number exponent $exponent]
        }
    }
    error "unknown unit '$unit'"
}

# Convert a value between two units of one quantity
proc ::gopad::units::convert {value from to} {
    if {[catch {::gopad::read::number $value "value"} value]} {
        error "cannot convert from $from to $to: $value"
    }
    set source [parse $from]
    set target [parse $to]
    if {[dict get $source quantity] ne [dict get $target quantity]} {
        error "cannot convert $from ([dict get $source quantity]) to $to\
               ([dict get $target quantity])"
    }

    # Scale by a whole power of ten, multiplying or dividing, so that 2.3 ns stays 2300 ps
    set shift [expr {[dict get $source exponent] - [dict get $target exponent]}]
    set result [expr {double($value) * [dict get $source multiplier]
                      / [dict get $target multiplier]}]
    if {$shift >= 0} {
        return [expr {$result * 10.0 ** $shift}]
    }
    return [expr {$result / 10.0 ** (-$shift)}]
}

# Unit string of a Liberty header attribute
#   time_unit "1ns" -> 1ns, capacitive_load_unit(1.000000,"pf") -> 1pf
proc ::gopad::units::from_liberty {attribute value} {
    switch -- $attribute {
        capacitive_load_unit {
            if {[llength $value] != 2} {
                error "capacitive_load_unit needs a number and a unit, got '$value'"
            }
            lassign $value number name
            if {[catch {::gopad::read::number $number "capacitive_load_unit" -positive} number]} {
                error "capacitive_load_unit has a bad number ($number)"
            }
            set unit "[format %g $number]$name"
            set expected capacitance
        }
        time_unit                { set unit $value; set expected time }
        voltage_unit             { set unit $value; set expected voltage }
        current_unit             { set unit $value; set expected current }
        pulling_resistance_unit  -
        resistance_unit          { set unit $value; set expected resistance }
        leakage_power_unit       { set unit $value; set expected power }
        default {
            error "'$attribute' is not a Liberty unit attribute"
        }
    }
    set quantity [dict get [parse $unit] quantity]
    if {$quantity ne $expected} {
        error "$attribute '$value' is a $quantity unit, not a $expected unit"
    }
    return $unit
}

# Multiplier and name of a unit, as capacitive_load_unit writes them: 1pf -> {1 pf}
proc ::gopad::units::split {unit} {
    if {![regexp {^\s*([0-9.eE+-]*)\s*([A-Za-z]+)\s*$} $unit -> number name]} {
        error "unknown unit '$unit'"
    }
    parse $unit
    if {$number eq ""} {
        set number 1
    }
    return [list $number $name]
}
