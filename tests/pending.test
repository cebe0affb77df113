# Pending-list check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib check pending.tcl]
set cases [file join $root tests cases pending]
set recipe "tclsh lib/check/kit.tcl --liberty x"

# Problems of one case file
proc problems_of {name {recipe_text ""}} {
    global cases root recipe
    if {$recipe_text eq ""} {
        set recipe_text $recipe
    }
    ::gopad::check::pending::problems [::gopad::check::pending::rows [file join $cases $name]] $root $recipe_text
}

puts "pending: rows that may and may not stand"

test pending-1.1 {plan rows, a tool row with a stand-in and a left-out row pass} -body {
    problems_of good
} -result {}

test pending-1.2 {a row that waives an own accuracy gate that exists fails} -body {
    problems_of waiver
} -match glob -result {{line 1: plan:capacitance:OUT waives the accuracy gate capacitance (lib/check/capacitance.tcl exists)}}

test pending-1.3 {a row that waives signoff's arcs check fails} -body {
    problems_of signoff_arcs
} -result {{line 1: gopad:arcs:cell_a/corner_b waives signoff's arcs check}}

test pending-1.4 {a tool row must name its stand-in} -body {
    problems_of tool_no_standin
} -match glob -result {*names no stand-in*}

test pending-1.5 {a tool row whose stand-in make check does not run fails} -body {
    problems_of good "make test only"
} -match glob -result {*which make check does not run*}

test pending-1.6 {a row with no reason is an error} -body {
    ::gopad::check::pending::rows [file join $cases no_reason]
} -returnCodes error -match glob -result {*line 1: a row needs a key and a reason*}

test pending-1.7 {a missing list is an error} -body {
    ::gopad::check::pending::rows [file join $cases none]
} -returnCodes error -match glob -result {pending list * is missing}

puts "pending: parts left out of the Liberty"

test pending-2.1 {each part left out has its row, and each row its part} -body {
    set parts [::gopad::check::pending::left_out [list [file join $cases left_out.tsv]]]
    ::gopad::check::pending::left_out_problems [::gopad::check::pending::rows [file join $cases good]] $parts
} -result {}

test pending-2.2 {a part left out with no row fails} -body {
    set parts [::gopad::check::pending::left_out [list [file join $cases left_out.tsv]]]
    ::gopad::check::pending::left_out_problems [::gopad::check::pending::rows [file join $cases waiver]] $parts
} -match glob -result {{the build left out left_out:cell_a/corner_b/oe_pad_disable (kit median 30.00%) and no row lists it}}

test pending-2.3 {a left-out row with nothing left out fails} -body {
    ::gopad::check::pending::left_out_problems [::gopad::check::pending::rows [file join $cases good]] {}
} -match glob -result {{line 3: left_out:cell_a/corner_b/oe_pad_disable is listed but the build left nothing of that name out}}

test pending-2.4 {a garbled listing is an error} -body {
    ::gopad::check::pending::left_out [list [file join $cases left_out_garbled.tsv]]
} -returnCodes error -match glob -result {*cannot read*}

test pending-2.5 {a listing of another form is an error} -body {
    ::gopad::check::pending::left_out [list [file join $cases good]]
} -returnCodes error -match glob -result {*not a listing of left-out parts*}

cleanupTests
