# Run pool tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gopad
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_pool_[pid]]

# A small RC deck that writes one measure, or fails on purpose
proc rc_deck {name {bad 0}} {
    set element [expr {$bad ? "r1 a b nokit_resistor_model" : "r1 a b 1k"}]
    return "* pool test $name
v1 a 0 pwl(0 0 1n 1)
$element
c1 b 0 1p
.control
tran 10p 5n
meas tran d trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
echo \"d = \$&d\" >> measures.txt
.endc
.end
"
}

puts "pool: runs, progress and failures"

test pool-1.1 {every job runs in its own folder with one thread and prints progress} -body {
    set ::env(GOPAD_JOBS) 2
    set jobs {}
    foreach name {a b c} cost {1 3 2} {
        lappend jobs [dict create name $name dir [file join $scratch ok $name] deck [rc_deck $name] cost $cost]
    }
    set result [::gopad::pool::run "pool test" $jobs]
    set values [::gopad::measure::read_run [file join $scratch ok b] d]
    set init [open [file join $scratch ok b .spiceinit]]
    set threads [string trim [read $init]]
    close $init
    list [dict size [dict get $result runs]] [expr {[dict get $values d] > 0}] $threads \
        [expr {[dict get $result core] >= 0}]
} -result {3 1 {set num_threads=1} 1} -output {*} -match glob

test pool-1.2 {a failed run fails the step and names its folder} -body {
    set ::env(GOPAD_JOBS) 2
    set jobs [list \
        [dict create name good dir [file join $scratch bad good] deck [rc_deck good] cost 1] \
        [dict create name broken dir [file join $scratch bad broken] deck [rc_deck broken 1] cost 1]]
    ::gopad::pool::run "pool test" $jobs
} -returnCodes error -match glob -result {pool test: 1 run(s) failed:
broken in */bad/broken: *} -output {*}

test pool-1.3 {a bad worker count is an error} -body {
    set ::env(GOPAD_JOBS) none
    ::gopad::pool::workers
} -returnCodes error -result {GOPAD_JOBS must be a whole number of at least 1, not 'none'}

test pool-1.4 {the longest job starts first} -body {
    set ::env(GOPAD_JOBS) 1
    set jobs {}
    foreach name {short long} cost {1 5} {
        lappend jobs [dict create name $name dir [file join $scratch order $name] deck [rc_deck $name] cost $cost]
    }
    ::gopad::pool::run "pool order" $jobs
} -result * -output "*\\\[1/2\\\] long ok*\\\[2/2\\\] short ok*" -match glob

unset -nocomplain ::env(GOPAD_JOBS)
file delete -force $scratch
cleanupTests
