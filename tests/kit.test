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

puts "kit: the kit location put into the environment for the tools"

test kit-2.1 {unset and empty settings get their defaults} -setup keep_env -cleanup restore_env -body {
    set ::env(PDK) ""
    ::gopad::kit::environment
    list $::env(PDK_ROOT) $::env(PDK)
} -result {/opt/pdk sky130A}

test kit-2.2 {given settings are kept} -setup keep_env -cleanup restore_env -body {
    set ::env(PDK_ROOT) $scratch
    set ::env(PDK) nokit
    ::gopad::kit::environment
    list [expr {$::env(PDK_ROOT) eq $scratch}] $::env(PDK)
} -result {1 nokit}

test kit-2.3 {a child process sees the settings} -setup keep_env -cleanup restore_env -body {
    ::gopad::kit::environment
    exec sh -c {echo "$PDK_ROOT $PDK"}
} -result {/opt/pdk sky130A}

test kit-2.4 {an unknown setting is an error} -body {
    ::gopad::kit::setting MAGTYPE
} -returnCodes error -result {no kit setting 'MAGTYPE' (settings: PDK_ROOT, PDK)}

file delete -force $scratch
cleanupTests
