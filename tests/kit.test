# Kit root tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gopad
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_kit_[pid]]

# Keep and restore the two kit variables around each test
proc keep_env {} {
    set ::kept {}
    foreach name {PDK_ROOT PDK} {
        if {[info exists ::env($name)]} {
            lappend ::kept $name $::env($name)
        }
    }
    unset -nocomplain ::env(PDK_ROOT) ::env(PDK)
}
proc restore_env {} {
    unset -nocomplain ::env(PDK_ROOT) ::env(PDK)
    foreach {name value} $::kept {
        set ::env($name) $value
    }
}

puts "kit: root folder from PDK_ROOT and PDK"

test kit-1.1 {an unset PDK_ROOT and PDK name /opt/pdk/sky130A} -setup keep_env -cleanup restore_env -body {
    ::gopad::kit::root
} -result /opt/pdk/sky130A

test kit-1.2 {an empty PDK_ROOT and PDK are taken as unset} -setup keep_env -cleanup restore_env -body {
    set ::env(PDK_ROOT) ""
    set ::env(PDK) ""
    ::gopad::kit::root
} -result /opt/pdk/sky130A

test kit-1.3 {a kit that is not there fails naming its folder} -setup keep_env -cleanup restore_env -body {
    set ::env(PDK) nokit
    ::gopad::kit::root
} -returnCodes error -result {kit folder /opt/pdk/nokit does not exist}

test kit-1.4 {a given PDK_ROOT is used} -setup keep_env -cleanup restore_env -body {
    file mkdir [file join $scratch sky130A]
    set ::env(PDK_ROOT) $scratch
    expr {[::gopad::kit::root] eq [file join $scratch sky130A]}
} -result 1

file delete -force $scratch
cleanupTests
