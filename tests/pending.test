# Pending-list check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib check pending.tcl]
set cases [file join $root tests cases pending]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gopad_pending_[pid]]
file mkdir $scratch
set rules [::gopad::check::pending::make_rules [::gopad::read::text [file join $cases Makefile.case]]]

# Problems of one case file under the case Makefile
proc problems_of {name} {
    ::gopad::check::pending::problems [::gopad::check::pending::rows [file join $::cases $name]] $::root $::rules
}

# Write text to a scratch file, bytes as given
proc write {name text} {
    set file [file join $::scratch $name]
    file mkdir [file dirname $file]
    set f [open $file wb]
    puts -nonewline $f $text
    close $f
    return $file
}

# Copy of the parts of the project tree that the part rules read, with its own pending list
proc tree {name} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    foreach part {Makefile signoff pads liberty lib/build.tcl corners.tcl lib/ring.tcl decks/ring.sp lib/check/ring.tcl} {
        file mkdir [file dirname [file join $dir $part]]
        file copy [file join $::root $part] [file join $dir $part]
    }
    return $dir
}

# Rows of the project's own pending list
set own [::gopad::check::pending::rows [file join $root signoff pending]]

puts "pending: rows that may and may not stand"

test pending-1.1 {plan rows, a tool row with a stand-in and a left-out row pass} -body {
    problems_of good
} -result {}

test pending-1.2 {a row that waives an own accuracy gate that exists fails} -body {
    problems_of waiver
} -result {{line 1: plan:capacitance:OUT waives the accuracy gate capacitance (lib/check/capacitance.tcl exists)}}

test pending-1.3 {a row that waives signoff's arcs check fails} -body {
    problems_of signoff_arcs
} -result {{line 1: gopad:arcs:cell_a/corner_b waives signoff's arcs check} {line 1: gopad:arcs:cell_a/corner_b waives the accuracy gate arcs (lib/check/arcs.tcl exists)}}

test pending-1.4 {a tool row must name its stand-in, as a make target} -body {
    list [problems_of tool_no_standin] [problems_of tool_file_standin]
} -result {{{line 1: plan:reference is a tool: row that names no stand-in (make TARGET stands in)}} {{line 1: plan:reference is a tool: row that names no stand-in (make TARGET stands in)}}}

test pending-1.5 {a tool row waives no gate: the median row fails with tool: as it does without} -body {
    list [problems_of median_tool] [problems_of median]
} -result {{{line 1: gopad:median:sky130_fd_io__top_gpiov2/tt_025C_1v80_3v30 waives the accuracy gate median (lib/check/kit.tcl exists)}} {{line 1: gopad:median:sky130_fd_io__top_gpiov2/tt_025C_1v80_3v30 waives the accuracy gate median (lib/check/kit.tcl exists)}}}

test pending-1.6 {the gate is read from the check field, so a word in the item waives nothing} -body {
    set file [write items "plan:sta:pad_own_capacitance   tool: OpenSTA and signoff differ, so make check-kit stands in\nplan:corner:kit_median   not built yet\n"]
    ::gopad::check::pending::problems [::gopad::check::pending::rows $file] $root $rules
} -result {}

puts "pending: stand-ins that make check runs"

# Problems of one tool row naming a stand-in target
proc standin {target} {
    set file [write standin "plan:reference   tool: signoff finds no kit tables, so make $target stands in\n"]
    ::gopad::check::pending::problems [::gopad::check::pending::rows $file] $::root $::rules
}

test pending-2.1 {make check reaches targets through $(MAKE) calls and prerequisites, recursively} -body {
    lsort [::gopad::check::pending::make_reach $rules check]
} -result {accuracy check-kit check-late check-three-state check-three-state-inputs test}

test pending-2.2 {a stand-in reached through a prerequisite of a called target, or a call with -C, passes} -body {
    list [standin check-kit] [standin check-three-state] [standin check-late]
} -result {{} {} {}}

test pending-2.3 {a stand-in that only comments of the Makefile name fails} -body {
    standin check-orphan
} -result {{line 1: plan:reference names stand-in make check-orphan, which make check does not run}}

test pending-2.4 {a stand-in with no rule fails} -body {
    standin check-nokit
} -result {{line 1: plan:reference names stand-in make check-nokit, which the Makefile has no rule for}}

test pending-2.5 {recipe words after $(MAKE): options, settings and shell operators are passed over} -body {
    list [::gopad::check::pending::make_calls {	$(TIMED) x $(MAKE) --no-print-directory -C sub A=1 one two> log}] \
        [::gopad::check::pending::make_calls {	@( $(MAKE) three; $(MAKE) four ) & wait}] \
        [::gopad::check::pending::make_calls {	echo make five # $(MAKE) six}]
} -result {{one two} {three four} {}}

test pending-2.6 {the project's own Makefile runs every stand-in of the project's own list} -body {
    set own_rules [::gopad::check::pending::make_rules [::gopad::read::text [file join $root Makefile]]]
    list [::gopad::check::pending::problems $own $root $own_rules] \
        [lmap row $own {
            lassign $row n key reason
            if {![regexp {make (\S+) stands in} $reason -> target]} continue
            set target
        }]
} -result {{} {check-kit check-three-state check-sta-load}}

puts "pending: an empty, cut or binary list"

test pending-3.1 {a row with no reason is an error} -body {
    ::gopad::check::pending::rows [file join $cases no_reason]
} -returnCodes error -match glob -result {*line 1: a row needs a key and a reason: 'plan:ring'}

test pending-3.2 {a missing list is an error} -body {
    ::gopad::check::pending::rows [file join $cases none]
} -returnCodes error -match glob -result {pending list * is missing}

test pending-3.3 {an empty list, a list of comments only, a list cut short and a list with a NUL byte fail} -body {
    lmap {name text} [list empty "" comments "# nothing\n" cut "plan:ring   not built yet\nplan:sdf   not bu" \
            nul "plan:ring   not built yet\nplan:sdf \0  not built yet\n"] {
        catch {::gopad::check::pending::rows [write $name $text]} message
        string map [list "$scratch/" ""] $message
    }
} -result {{pending list empty is empty} {pending list comments holds no row} {cut line 2: the last line has no newline, the pending list was cut short} {nul line 2 holds a NUL byte, the pending list is not text}}

test pending-3.4 {a key given twice fails and names both lines} -body {
    ::gopad::check::pending::rows [write twice "plan:ring   not built yet\nplan:sdf   not built yet\nplan:ring   again\n"]
} -returnCodes error -match glob -result {*twice line 3 repeats the key plan:ring of line 1}

puts "pending: parts left out of the Liberty"

test pending-4.1 {each part left out has its row, and each row its part} -body {
    set parts [::gopad::check::pending::left_out [list [file join $cases left_out.tsv]]]
    ::gopad::check::pending::left_out_problems [::gopad::check::pending::rows [file join $cases good]] $parts
} -result {}

test pending-4.2 {a part left out with no row fails} -body {
    set parts [::gopad::check::pending::left_out [list [file join $cases left_out.tsv]]]
    ::gopad::check::pending::left_out_problems [::gopad::check::pending::rows [file join $cases waiver]] $parts
} -result {{the build left out left_out:cell_a/corner_b/oe_pad_disable (kit median 30.00%) and no row lists it}}

test pending-4.3 {a left-out row with nothing left out fails} -body {
    ::gopad::check::pending::left_out_problems [::gopad::check::pending::rows [file join $cases good]] {}
} -result {{line 3: left_out:cell_a/corner_b/oe_pad_disable is listed but the build left nothing of that name out}}

test pending-4.4 {a garbled listing is an error} -body {
    ::gopad::check::pending::left_out [list [file join $cases left_out_garbled.tsv]]
} -returnCodes error -match glob -result {*left_out_garbled.tsv line 2 column kit_median_pct: 'many' is not a plain decimal number}

test pending-4.5 {a listing of another form is an error} -body {
    ::gopad::check::pending::left_out [list [file join $cases good]]
} -returnCodes error -match glob -result {*good has no column 'cell'*}

test pending-4.6 {a median of NaN or Inf, a cut listing and a repeated part fail; a header alone is no part} -body {
    set header "cell\tcorner\tpart\tkit_median_pct\tlimit_pct\n"
    set result [lmap {name text} [list nan.tsv "${header}a\tb\tc\tNaN\t25\n" inf.tsv "${header}a\tb\tc\t30\tInf\n" \
            cut.tsv "${header}a\tb\tc\t30\t2" twice.tsv "${header}a\tb\tc\t30\t25\na\tb\tc\t31\t25\n"] {
        catch {::gopad::check::pending::left_out [list [write $name $text]]} message
        string map [list "$scratch/" ""] $message
    }]
    lappend result [::gopad::check::pending::left_out [list [write header.tsv $header]]]
} -result {{nan.tsv line 2 column kit_median_pct: 'NaN' is not a plain decimal number} {inf.tsv line 2 column limit_pct: 'Inf' is not a plain decimal number} {cut.tsv line 2: the last line has no newline, the listing of left-out parts was cut short} {twice.tsv line 3 repeats the row of line 2 (cell=a, corner=b, part=c)} {}}

puts "pending: every part of the design that is not built has its row"

test pending-5.1 {the project's own list holds a row for every part not built, and none for a built one} -body {
    ::gopad::check::pending::part_problems $own $root
} -result {}

test pending-5.2 {the built parts of the project as it stands} -body {
    lmap {key rule} $::gopad::check::pending::parts {
        if {![::gopad::check::pending::built $root $rule]} continue
        set key
    }
} -result {plan:pad:sky130_fd_io__top_gpiov2 plan:corner:tt_025C_1v80_3v30 plan:corner:tt_150C_1v80_3v30 plan:ring plan:fault:pf_as_ff plan:fault:out_gate_length plan:fault:droop_sign}

test pending-5.3 {a list of 5 of its 21 rows fails on every part left without one} -body {
    set problems [::gopad::check::pending::part_problems [lrange $own 0 4] $root]
    list [llength $problems] [lindex $problems 0] [lindex $problems end]
} -result {14 {part plan:pad:sky130_fd_io__top_xres4v2 is not built (pad xres4v2 sky130_fd_io__top_xres4v2) and no row lists it} {part plan:sram is not built (macro sky130_sram) and no row lists it}}

test pending-5.4 {a plan row for a part that is built fails} -body {
    set rows [linsert $own end [list 23 plan:corner:tt_025C_1v80_3v30 "not built yet: kit corner"]]
    ::gopad::check::pending::part_problems $rows $root
} -result {{line 23: plan:corner:tt_025C_1v80_3v30 names a part that is built (corner tt_025C_1v80_3v30)}}

test pending-5.5 {a plan row that names no part of the table fails, unless it is a tool row} -body {
    set rows [linsert $own end [list 23 plan:nokit "not built yet: nothing"] [list 24 plan:tool:nokit "tool: make check-kit stands in"]]
    ::gopad::check::pending::part_problems $rows $root
} -result {{line 23: plan:nokit names no part of the design's table}}

test pending-5.6 {once the SDF and its check exist, the plan:sdf row fails} -body {
    set dir [tree sdf]
    write sdf/lib/sdf.tcl "# SDF writer\n"
    write sdf/lib/check/sdf.tcl "# SDF check\n"
    ::gopad::check::pending::part_problems $own $dir
} -result {{line 15: plan:sdf names a part that is built (files lib/sdf.tcl lib/check/sdf.tcl)}}

test pending-5.7 {a pad is built when its description exists and a configuration names its cell} -body {
    set dir [tree pad]
    write pad/pads/xres4v2.tcl "set ::gopad::pads::xres4v2 {cell sky130_fd_io__top_xres4v2 pins {}}\n"
    set before [::gopad::check::pending::built $dir {pad xres4v2 sky130_fd_io__top_xres4v2}]
    set f [open [file join $dir signoff gopad.toml] r]
    set text [read $f]
    close $f
    write pad/signoff/gopad.toml [string map {{cells = ["sky130_fd_io__top_gpiov2"]} {cells = ["sky130_fd_io__top_gpiov2", "sky130_fd_io__top_xres4v2"]}} $text]
    list $before [::gopad::check::pending::built $dir {pad xres4v2 sky130_fd_io__top_xres4v2}]
} -result {0 1}

test pending-5.8 {a corner, a shipped corner and a fault are built by the release configuration or the CI one} -body {
    set dir [tree release]
    set rules {{corner tt_125C_1v80_3v30} {shipped} {fault lost_edge}}
    set before [lmap rule $rules {::gopad::check::pending::built $dir $rule}]
    write release/signoff/gopad-release.toml "\[\[corner\]\]\nname = \"tt_125C_1v80_3v30\"\n\n\[\[corner\]\]\nname = \"ss_100C_1v60_3v00\"\n\n\[\[fault\]\]\npatch = \"tests/faults/lost_edge.patch\"\n"
    list $before [lmap rule $rules {::gopad::check::pending::built $dir $rule}] \
        [::gopad::check::pending::built $dir {files signoff/gopad-release.toml}]
} -result {{0 0 0} {1 1 1} 1}

test pending-5.9 {a step of the build, an arc and a mode of a committed Liberty sample} -body {
    set dir [tree samples]
    set rules {{step driver} {arc PAD IN} {mode SLOW}}
    set before [lmap rule $rules {::gopad::check::pending::built $dir $rule}]
    write samples/lib/build.tcl "namespace eval ::gopad::build {\n    variable steps {netlist delay driver}\n}\n"
    set text "library (\"extra\") <\n  time_unit : \"1ns\";\n  capacitive_load_unit (1, pf);\n  cell (\"extra\") <\n    pin (\"IN\") <\n      direction : output;\n      timing () <\n        related_pin : \"PAD\";\n        when : \"!INP_DIS & SLOW\";\n      >\n    >\n  >\n>\n"
    write samples/liberty/extra.lib [string map {< \{ > \}} $text]
    list $before [lmap rule $rules {::gopad::check::pending::built $dir $rule}]
} -result {{0 0 0} {1 1 1}}

test pending-5.9b {a grid key of corners.tcl; a grid that corners.tcl lacks, or a file that cannot be read or is missing, fails} -body {
    set dir [tree grid]
    set rule {grid ci first_driver}
    set before [::gopad::check::pending::built $dir $rule]
    set f [open [file join $dir corners.tcl]]
    set text [read $f]
    close $f
    write grid/corners.tcl [string map {"    ci \{\n" "    ci \{\n        first_driver sky130_fd_sc_hd__buf_8\n"} $text]
    set after [::gopad::check::pending::built $dir $rule]
    set missing [catch {::gopad::check::pending::built $dir {grid nokit first_driver}} message]
    write grid/corners.tcl "set ::gopad::grids \{\n"
    set garbled [catch {::gopad::check::pending::built $dir $rule} garbled_message]
    file delete [file join $dir corners.tcl] [file join $dir lib build.tcl]
    set gone [catch {::gopad::check::pending::built $dir $rule} gone_message]
    set steps [catch {::gopad::check::pending::built $dir {step driver}} steps_message]
    list $before $after $missing [string match {*has no grid nokit} $message] $garbled \
        [string match {*cannot be read for its grids*} $garbled_message] $gone \
        [string match {*corners.tcl is missing, so its grids cannot be read} $gone_message] $steps \
        [string match {*build.tcl is missing, so its steps cannot be read} $steps_message]
} -result {0 1 1 1 1 1 1 1 1 1}

test pending-5.10 {a macro is built when a pad description is of its cell} -body {
    set dir [tree macro]
    set before [::gopad::check::pending::built $dir {macro sky130_sram}]
    write macro/pads/sram.tcl "set ::gopad::pads::sram {cell sky130_sram_1kbyte_1rw1r_32x256_8 pins {}}\n"
    list $before [::gopad::check::pending::built $dir {macro sky130_sram}]
} -result {0 1}

puts "pending: the configuration split a corner a run"

# Text of a file of a tree
proc slurp {file} {
    set f [open $file r]
    set text [read $f]
    close $f
    return $text
}

test pending-7.1 {each CI corner's run reads gopad.toml, the locked limits and its own corner's part} -body {
    lmap run [::gopad::check::pending::runs $root] {
        lassign $run configuration vars files
        list $configuration [dict get $vars corner] $files
    }
} -result {{signoff/gopad.toml tt_025C_1v80_3v30 {signoff/gopad.toml signoff/gopad.limits.toml signoff/gopad-tt_025C_1v80_3v30.toml}} {signoff/gopad.toml tt_150C_1v80_3v30 {signoff/gopad.toml signoff/gopad.limits.toml signoff/gopad-tt_150C_1v80_3v30.toml}}}

test pending-7.2 {corners, cells and faults are read from the included parts} -body {
    list [::gopad::check::pending::configured $root corner name] [::gopad::check::pending::configured $root library cells] \
        [lsort [::gopad::check::pending::configured $root fault patch]]
} -result {{tt_025C_1v80_3v30 tt_150C_1v80_3v30} sky130_fd_io__top_gpiov2 {tests/faults/droop_sign.patch tests/faults/index_2_first_interval.patch tests/faults/out_gate_length.patch tests/faults/pf_as_ff.patch}}

test pending-7.3 {a corner whose part exists but that SIGNOFF_CORNERS leaves out is not built} -body {
    set dir [tree narrow]
    set text [slurp [file join $dir Makefile]]
    write narrow/Makefile [regsub -line {^SIGNOFF_CORNERS := .*$} $text {SIGNOFF_CORNERS := tt_150C_1v80_3v30}]
    list [::gopad::check::pending::built $dir {corner tt_025C_1v80_3v30}] [::gopad::check::pending::built $dir {corner tt_150C_1v80_3v30}] \
        [::gopad::check::pending::built $dir {fault pf_as_ff}] [::gopad::check::pending::part_problems $own $dir]
} -result {0 1 0 {{part plan:corner:tt_025C_1v80_3v30 is not built (corner tt_025C_1v80_3v30) and no row lists it} {part plan:fault:pf_as_ff is not built (fault pf_as_ff) and no row lists it} {part plan:fault:out_gate_length is not built (fault out_gate_length) and no row lists it} {part plan:fault:droop_sign is not built (fault droop_sign) and no row lists it}}}

test pending-7.4 {a fault in a corner's part is built, whichever part holds it} -body {
    set dir [tree moved]
    set before [::gopad::check::pending::built $dir {fault lost_edge}]
    set part [file join $dir signoff gopad-tt_150C_1v80_3v30.toml]
    write moved/signoff/gopad-tt_150C_1v80_3v30.toml "[slurp $part]\n\[\[fault\]\]\npatch = \"tests/faults/lost_edge.patch\"\n"
    list $before [::gopad::check::pending::built $dir {fault lost_edge}]
} -result {0 1}

test pending-7.5 {an include is followed in turn, and a file that includes itself fails} -body {
    set dir [tree nested]
    set part [file join $dir signoff gopad-tt_150C_1v80_3v30.toml]
    write nested/signoff/gopad-tt_150C_1v80_3v30.toml "include = \"signoff/hot.toml\"\n[slurp $part]"
    write nested/signoff/hot.toml "\[\[corner\]\]\nname = \"tt_125C_1v80_3v30\"\n"
    set before [::gopad::check::pending::built $dir {corner tt_125C_1v80_3v30}]
    write nested/signoff/hot.toml "include = \"signoff/gopad-\$corner.toml\"\n"
    set loop [catch {::gopad::check::pending::built $dir {corner tt_125C_1v80_3v30}} message]
    list $before $loop [string match {*hot.toml includes signoff/gopad-tt_150C_1v80_3v30.toml, which includes it again} $message]
} -result {1 1 1}

test pending-7.6 {an include of a missing part, or of a variable with no value, fails} -body {
    set dir [tree broken]
    file delete [file join $dir signoff gopad-tt_150C_1v80_3v30.toml]
    set missing [catch {::gopad::check::pending::built $dir {corner tt_150C_1v80_3v30}} missing_message]
    set dir [tree unset]
    set text [slurp [file join $dir signoff gopad.toml]]
    write unset/signoff/gopad.toml [string map {{gopad-$corner.toml} {gopad-$temperature.toml}} $text]
    set unset [catch {::gopad::check::pending::built $dir {corner tt_150C_1v80_3v30}} unset_message]
    list $missing [string match {*gopad.toml includes signoff/gopad-tt_150C_1v80_3v30.toml, which does not exist} $missing_message] \
        $unset [string match {*gopad.toml includes signoff/gopad-$temperature.toml, and no value of temperature is given} $unset_message]
} -result {1 1 1 1}

test pending-7.7 {SIGNOFF_CORNERS missing, set twice, empty or from another variable fails} -body {
    set dir [tree corners]
    set text [slurp [file join $dir Makefile]]
    lmap value [list "" "SIGNOFF_CORNERS := a\nSIGNOFF_CORNERS := b" "SIGNOFF_CORNERS :=" {SIGNOFF_CORNERS := $(CORNERS)}] {
        write corners/Makefile [regsub -line {^SIGNOFF_CORNERS := .*$} $text $value]
        catch {::gopad::check::pending::built $dir {corner tt_150C_1v80_3v30}} message
        regsub {^.*/Makefile } $message ""
    }
} -result {{sets SIGNOFF_CORNERS 0 times, not once} {sets SIGNOFF_CORNERS 2 times, not once} {sets SIGNOFF_CORNERS to nothing} {sets SIGNOFF_CORNERS from another variable ($(CORNERS)), which is not read here}}

test pending-7.8 {the [vars] value stands where a run does not set the variable} -body {
    set dir [tree vars]
    set text [slurp [file join $dir signoff gopad.toml]]
    write vars/signoff/gopad.toml [string map {{"signoff/gopad-$corner.toml"]} {"signoff/gopad-$corner.toml", "signoff/$extra.toml"]} {corner = "tt_025C_1v80_3v30"} "corner = \"tt_025C_1v80_3v30\"\nextra = \"cold\""} $text]
    write vars/signoff/cold.toml "\[\[corner\]\]\nname = \"tt_n40C_1v80_3v30\"\n"
    ::gopad::check::pending::built $dir {corner tt_n40C_1v80_3v30}
} -result 1

puts "pending: the command"

# Run the check as a command on a pending list: {status last-line}
proc command {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root lib check pending.tcl] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status [lindex [split [string trim $output] \n] end]]
}

test pending-6.1 {the project's own list passes} -body {
    command [file join $root signoff pending]
} -result {0 {pending: no row waives an accuracy gate, every part not built has its row and every stand-in runs in make check}}

test pending-6.2 {a tree whose list lost a row fails} -body {
    set dir [tree lost]
    set f [open [file join $dir signoff pending] r]
    set lines [split [read $f] \n]
    close $f
    write lost/signoff/pending "[join [lsearch -all -inline -not $lines plan:ibis*] \n]"
    command [file join $dir signoff pending]
} -result {1 {pending: 1 problem(s) with the pending list}}

file delete -force $scratch
cleanupTests
