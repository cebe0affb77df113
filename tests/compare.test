# Kit comparison and the Liberty step's kit gate
package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gopad
source [file join $root pads gpiov2.tcl]
source [file join $root tests check_helper.tcl]

# Lines of product code that load a check or call into one
proc check_uses {text} {
    set found {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        if {[regexp {^\s*#} $line]} continue
        if {[regexp {\msource\M.*\mcheck\M} $line] || [regexp {::gopad::check::} $line]} {
            lappend found "$lineno: [string trim $line]"
        }
    }
    return $found
}

puts "compare: product code loads no check"

test compare-1.1 {no file of lib/ sources a file of lib/check/ or calls a check proc} -body {
    set files [concat [glob -directory [file join $root lib] *.tcl] [glob -directory [file join $root lib netlist] *.tcl]]
    set found {}
    foreach file [lsort $files] {
        set f [open $file]
        set text [read $f]
        close $f
        foreach hit [check_uses $text] {
            lappend found "[file tail $file] $hit"
        }
    }
    list [expr {[llength $files] > 10}] $found
} -result {1 {}}

test compare-1.2 {the search finds the lines with which the Liberty step loaded the kit check} -body {
    set found [check_uses [::tcltest::viewFile [file join $root tests cases compare old_kit_gate.txt]]]
    list [llength $found] [lindex $found 1]
} -result {6 {3: source [file join $::gopad::libdir check kit.tcl]}}

puts "compare: one mapping from classes to the Liberty writer's arcs"

test compare-2.1 {every arc of the Liberty writer has the class that maps back to it} -body {
    set pad [::gopad::pads::load gpiov2]
    set found {}
    dict for {arc info} $::gopad::liberty::arcs {
        set related [::gopad::liberty::pin_of_class $pad [dict get $info class]]
        set class [::gopad::compare::arc_class PAD $related [dict get $info timing_type]]
        lappend found $arc $class [::gopad::compare::class_arc $class]
    }
    set found
} -result {out_pad out_pad out_pad oe_pad_enable enable oe_pad_enable oe_pad_disable disable oe_pad_disable}

puts "compare: the Liberty step's kit gate at the locked bound"

# Our Liberty of the tt corner, from the kit fixture's grid with an error a class
#   Points 0 to 59 are out_pad, 60 to 119 enable and 120 to 149 disable.
proc ours {out_pad enable disable} {
    set command [list apply {{out_pad enable disable n} {
        expr {$n < 60 ? $out_pad : $n < 120 ? $enable : $disable}
    }} $out_pad $enable $disable]
    ::check_test::liberty ours.lib [::check_test::grid_arcs $command] 1ns {1 pf} {} \
        sky130_fd_io__top_gpiov2__tt_025C_1v80_3v30
}

test compare-3.1 {the kit's own values leave nothing out} -body {
    ::gopad::build::kit_misses [ours 0.0 0.0 0.0]
} -result {{} 10.0}

test compare-3.2 {one class just past the bound is left out alone} -body {
    list [lindex [::gopad::build::kit_misses [ours 0.0 0.0 10.01]] 0] \
        [lindex [::gopad::build::kit_misses [ours 10.01 0.0 0.0]] 0]
} -result {{{oe_pad_disable 10.01}} {{out_pad 10.01}}}

test compare-3.3 {one class just under the bound stays} -body {
    lindex [::gopad::build::kit_misses [ours 0.0 -9.99 0.0]] 0
} -result {}

test compare-3.4 {two classes past the bound in either order, the third kept} -body {
    list [lindex [::gopad::build::kit_misses [ours 12.0 -10.5 1.0]] 0] \
        [lindex [::gopad::build::kit_misses [ours 1.0 -10.5 12.0]] 0]
} -result {{{out_pad 12.00} {oe_pad_enable 10.50}} {{oe_pad_enable 10.50} {oe_pad_disable 12.00}}}

test compare-3.5 {every class past the bound takes the corner too} -body {
    lindex [::gopad::build::kit_misses [ours 10.01 10.02 -10.03]] 0
} -result {{out_pad 10.01} {oe_pad_enable 10.02} {oe_pad_disable 10.03} {corner 10.02}}

test compare-3.6 {a Liberty of a corner that the kit does not ship fails} -body {
    set file [::check_test::liberty ours.lib [::check_test::grid_arcs {::check_test::constant 0.0}] 1ns {1 pf} {} \
        sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30]
    ::gopad::build::kit_misses $file
} -returnCodes error -match glob -result {the kit ships no Liberty of sky130_fd_io__top_gpiov2 at tt_150C_1v80_3v30*}

test compare-3.7 {an arc with no kit match fails the gate rather than leaving it out} -body {
    set arcs [::check_test::grid_arcs {::check_test::constant 0.0}]
    set extra [lindex $arcs 0]
    dict set extra when {!OE_N & DM[2] & !DM[1] & !DM[0] & !SLOW}
    set file [::check_test::liberty ours.lib [linsert $arcs end $extra] 1ns {1 pf} {} \
        sky130_fd_io__top_gpiov2__tt_025C_1v80_3v30]
    ::gopad::build::kit_misses $file
} -returnCodes error -match glob -result {kit comparison of *ours.lib: *the kit has no arc with this related_pin and timing_type whose when our when refines*}

test compare-3.8 {a missing or garbled Liberty fails} -body {
    set text [::tcltest::viewFile [ours 0.0 0.0 0.0]]
    regsub {values \("[^,]*, } $text {values ("1.2.3, } text
    list [catch {::gopad::build::kit_misses [::check_test::path none.lib]} one] $one \
        [catch {::gopad::build::kit_misses [::check_test::write garbled.lib $text]} two] [regexp {'1.2.3' is not a plain decimal number} $two]
} -match glob -result {1 {Liberty file *none.lib does not exist} 1 1}

::check_test::cleanup
cleanupTests
