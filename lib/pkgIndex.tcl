package ifneeded gopad 0.1 [list source [file join $dir gopad.tcl]]
