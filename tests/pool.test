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

foreach {id value message} {
    1.3   none   {GOPAD_JOBS: 'none' is not a plain decimal number}
    1.3.1 0      {GOPAD_JOBS: '0' must be greater than zero}
    1.3.2 -2     {GOPAD_JOBS: '-2' must be greater than zero}
    1.3.3 2.5    {GOPAD_JOBS: '2.5' is not a whole number}
    1.3.4 0x3    {GOPAD_JOBS: '0x3' is not a plain decimal number}
    1.3.5 { 3}   {GOPAD_JOBS: ' 3' is not a plain decimal number}
    1.3.6 {}     {GOPAD_JOBS: a number is expected, the field is empty}
    1.3.7 1e400  {GOPAD_JOBS: '1e400' overflows to infinity}
} {
    test pool-$id "a worker count of [list $value] is an error" -body {
        set ::env(GOPAD_JOBS) $value
        ::gopad::pool::workers
    } -returnCodes error -result $message
}

test pool-1.3.8 {a worker count is read as decimal, so 010 is ten and 3.0 is three} -body {
    lmap value {010 3.0 3} {
        set ::env(GOPAD_JOBS) $value
        ::gopad::pool::workers
    }
} -result {10 3 3}

test pool-1.4 {the longest job starts first} -body {
    set ::env(GOPAD_JOBS) 1
    set jobs {}
    foreach name {short long} cost {1 5} {
        lappend jobs [dict create name $name dir [file join $scratch order $name] deck [rc_deck $name] cost $cost]
    }
    ::gopad::pool::run "pool order" $jobs
} -result * -output "*\\\[1/2\\\] long ok*\\\[2/2\\\] short ok*" -match glob

test pool-1.5 {an error line of ngspice voids a run, at any case and indent; a word that holds error does not} -body {
    file mkdir $scratch
    set log [file join $scratch errors.log]
    set f [open $log w]
    puts $f "Note: no compatibility mode selected"
    puts $f "Error: RHS \"v(pad)\" invalid"
    puts $f "  ERROR: measure d failed"
    puts $f "errors_total = 0"
    puts $f "Warning: singular matrix:  check node f"
    close $f
    ::gopad::pool::log_errors $log
} -result {{2: Error: RHS "v(pad)" invalid} {3:   ERROR: measure d failed} {5: Warning: singular matrix:  check node f}}

puts "pool: needs, deck makers and order, with a shell stand-in for ngspice"

# A shell deck that logs its start and end to a shared file
proc fake_deck {name log {code 0} {body {}}} {
    return "echo start $name >> '$log'\n$body\nsleep 0.1\necho end $name >> '$log'\nexit $code\n"
}

# Lines of a file
proc lines {file} {
    set f [open $file r]
    set text [string trim [read $f]]
    close $f
    return [split $text \n]
}

# Jobs from {name cost needs ?code? ?body?} rows, all logging to one file
proc fake_jobs {folder rows} {
    set log [file join $folder events]
    file mkdir $folder
    set jobs {}
    foreach row $rows {
        lassign $row name cost needs code body
        if {$code eq ""} {
            set code 0
        }
        lappend jobs [dict create name $name dir [file join $folder $name] cost $cost needs $needs \
            deck [fake_deck $name $log $code $body]]
    }
    return $jobs
}

# Names in the order they started
proc started {folder} {
    set names {}
    foreach line [lines [file join $folder events]] {
        if {[lindex $line 0] eq "start"} {
            lappend names [lindex $line 1]
        }
    }
    return $names
}

set ::gopad::pool::command {sh deck.sp}

test pool-2.1 {a job with a need starts only after its need ended, though it costs most} -body {
    set ::env(GOPAD_JOBS) 2
    set folder [file join $scratch need]
    set jobs [fake_jobs $folder {{a 1 {}} {b 5 a} {c 3 {}}}]
    set result [::gopad::pool::run "pool test" $jobs]
    set events [lines [file join $folder events]]
    list [expr {[lsearch $events "start b"] > [lsearch $events "end a"]}] \
        [lsort [lrange [started $folder] 0 1]] [dict get $result runs b status]
} -result {1 {a c} ok} -match glob \
    -output "pool test: 3 run(s) on 2 worker(s)\n*\\\[1/3\\\] * ok *core-seconds so far*\\\[3/3\\\] b ok *"

# Deck maker of pool-2.2: reads the value its need left in its folder
proc make_from {needed} {
    set f [open [file join [dict get $needed a dir] value]]
    set value [string trim [read $f]]
    close $f
    return "echo got $value [dict get $needed a status] > got\n"
}

test pool-2.2 {a deck maker sees the folder of the job it needs} -body {
    set ::env(GOPAD_JOBS) 2
    set folder [file join $scratch maker]
    set jobs [fake_jobs $folder {{a 1 {} 0 {echo 42 > value}}}]
    lappend jobs [dict create name b dir [file join $folder b] cost 9 needs a make make_from]
    ::gopad::pool::run "pool test" $jobs
    lines [file join $folder b got]
} -result {{got 42 ok}} -match glob -output *

test pool-2.3 {a failed need fails the pool and none of its dependants start} -body {
    set ::env(GOPAD_JOBS) 2
    set folder [file join $scratch failed]
    set jobs [fake_jobs $folder {{a 1 {} 3} {b 2 a} {c 4 b} {d 1 {}}}]
    catch {::gopad::pool::run "pool test" $jobs} message
    list $message [file exists [file join $folder b]] [file exists [file join $folder c]] \
        [file exists [file join $folder d rc]]
} -match glob -result {{pool test: 1 run(s) failed:
a in */failed/a: sh exited with 3
2 run(s) not started, as a run they need failed: b, c} 0 0 1} \
    -output "*\\\[*/4\\\] b not started (it needs a, *)*\\\[*/4\\\] c not started (it needs b, *)*"

test pool-2.4 {a deck maker that fails fails the pool naming its job} -body {
    set ::env(GOPAD_JOBS) 1
    set folder [file join $scratch badmaker]
    set jobs [fake_jobs $folder {{a 1 {}}}]
    lappend jobs [dict create name b dir [file join $folder b] cost 1 needs a make make_from]
    ::gopad::pool::run "pool test" $jobs
} -returnCodes error -match glob -result {pool test: 1 run(s) failed:
b in */badmaker/b: its deck could not be made: couldn't open "*/badmaker/a/value": no such file or directory} \
    -output *

test pool-2.5 {a need naming no job is an error before anything starts} -body {
    set folder [file join $scratch unknown]
    set jobs [fake_jobs $folder {{a 1 {}} {b 1 nothing}}]
    list [catch {::gopad::pool::run "pool test" $jobs} message] $message [file exists [file join $folder a]]
} -result {1 {job b needs nothing, which is no job of this pool} 0}

test pool-2.6 {a cycle of needs is an error before anything starts} -body {
    set folder [file join $scratch cycle]
    set jobs [fake_jobs $folder {{e 1 {}} {a 1 b} {b 1 c} {c 1 a} {d 1 a}}]
    list [catch {::gopad::pool::run "pool test" $jobs} message] $message [file exists [file join $folder e]]
} -result {1 {jobs need each other in a cycle: a -> b -> c -> a} 0}

test pool-2.7 {a job that needs itself is a cycle} -body {
    ::gopad::pool::run "pool test" [fake_jobs [file join $scratch self] {{a 1 a}}]
} -returnCodes error -result {jobs need each other in a cycle: a -> a}

test pool-2.8 {the longest ready job starts first, the greater cost given first} -body {
    set ::env(GOPAD_JOBS) 1
    set folder [file join $scratch first]
    ::gopad::pool::run "pool test" [fake_jobs $folder {{r 10 {}} {s 1 {}} {p 5 r} {q 2 r}}]
    started $folder
} -result {r p q s} -match glob -output *

test pool-2.9 {the longest ready job starts first, the greater cost given second} -body {
    set ::env(GOPAD_JOBS) 1
    set folder [file join $scratch second]
    ::gopad::pool::run "pool test" [fake_jobs $folder {{s 1 {}} {r 10 {}} {p 2 r} {q 5 r}}]
    started $folder
} -result {r q p s} -match glob -output *

test pool-2.9a {a job that another waits for starts ahead of a longer one that ends its chain, given first or second} -body {
    set ::env(GOPAD_JOBS) 1
    set result {}
    foreach {label rows} {ahead {{a 6 {}} {b 4 {}} {c 4 b}} behind {{c 4 b} {b 4 {}} {a 6 {}}}} {
        set folder [file join $scratch chain_$label]
        ::gopad::pool::run "pool test" [fake_jobs $folder $rows]
        lappend result [started $folder]
    }
    # b waits for the longer of its two chains, c alone (4) or d, e and f (4.5)
    lappend result [lsort -stride 2 [::gopad::pool::ranks [fake_jobs [file join $scratch ranks] {{a 6 {}} {b 4 {}} {c 4 b} {d 1 b} {e 3 d} {f 0.5 e}}]]]
} -result {{b a c} {b a c} {a 6.0 b 8.5 c 4.0 d 4.5 e 3.5 f 0.5}} -match glob -output *

test pool-2.9b {a job marked first starts ahead of a longer one, given first or second} -body {
    set ::env(GOPAD_JOBS) 1
    set result {}
    foreach order {{r s} {s r}} {
        set folder [file join $scratch marked_[join $order _]]
        set jobs {}
        foreach job [fake_jobs $folder {{r 10 {}} {s 1 {}}}] {
            if {[dict get $job name] eq "s"} {
                dict set job first 1
            }
            lappend jobs $job
        }
        if {$order eq {s r}} {
            set jobs [lreverse $jobs]
        }
        ::gopad::pool::run "pool test" $jobs
        lappend result [started $folder]
    }
    set result
} -result {{s r} {s r}} -match glob -output *

test pool-2.9c {no more heavy jobs run at once than the limit, while light jobs fill the other workers} -body {
    set ::env(GOPAD_JOBS) 3
    set saved $::gopad::pool::heavy_limit
    set ::gopad::pool::heavy_limit 1
    set folder [file join $scratch heavy]
    set jobs {}
    foreach job [fake_jobs $folder {{h1 10 {}} {h2 9 {}} {l1 1 {}} {l2 1 {}}}] {
        if {[string match h* [dict get $job name]]} {
            dict set job heavy 1
        }
        lappend jobs $job
    }
    ::gopad::pool::run "pool test" $jobs
    set ::gopad::pool::heavy_limit $saved
    # h2 starts only once h1 has ended, and the light jobs start beside h1
    set events [lines [file join $folder events]]
    list [expr {[lsearch $events "start h2"] > [lsearch $events "end h1"]}] \
        [expr {[lsearch $events "start l1"] < [lsearch $events "end h1"]}] [llength $events]
} -result {1 1 8} -match glob -output *

test pool-2.10 {a job with neither deck nor maker is an error} -body {
    ::gopad::pool::run "pool test" [list [dict create name a dir [file join $scratch none a] cost 1]]
} -returnCodes error -result {job a must have exactly one of deck and make}

test pool-2.11 {a name given twice is an error} -body {
    ::gopad::pool::run "pool test" [fake_jobs [file join $scratch twice] {{a 1 {}} {a 2 {}}}]
} -returnCodes error -result {job a is given twice}

test pool-2.12 {a cost that is not a number is an error} -body {
    ::gopad::pool::run "pool test" [fake_jobs [file join $scratch cost] {{a long {}}}]
} -returnCodes error -result {job a has a cost of 'long', not a number}

set ::gopad::pool::command {ngspice -b deck.sp}
unset -nocomplain ::env(GOPAD_JOBS)
file delete -force $scratch
cleanupTests
