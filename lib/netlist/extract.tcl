# Magic extraction of one pad
#
# Run as: magic -dnull -noconsole -rcfile KIT_MAGICRC extract.tcl
# with GOPAD_CELL naming the cell and GOPAD_WORK the folder for the .ext files
# and the two netlists that are written from them.

proc gopad_extract {cell work} {
    cd $work
    load $cell -dereference
    select top cell

    # Write the .ext files here; without a path Magic writes them beside the kit's .mag files
    extract path $work

    # Capacitance to substrate and between nets; no resistance (extresist crashes on PAD's metal-4 resistor)
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    # Netlist for the match: devices only
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o [file join $work $cell.lvs.spice]

    # Netlist for simulation: every capacitor, however small
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice format ngspice
    ext2spice -o [file join $work $cell.c.spice]
}

if {[catch {gopad_extract $env(GOPAD_CELL) $env(GOPAD_WORK)} message]} {
    puts "gopad extract: ERROR: $message"
    quit -noprompt
}
puts "gopad extract: done"
quit -noprompt
