# Corners and grids
namespace eval ::gopad {}

# Corner: process, temperature, core and I/O supply, kit corner of the same process
set ::gopad::corners {
    tt_n40C_1v80_3v30 {process tt temp -40 vccd 1.8 vddio 3.3 kit {}}
    tt_025C_1v80_3v30 {process tt temp 25  vccd 1.8 vddio 3.3 kit tt_tt_025C_1v80_3v30}
    tt_125C_1v80_3v30 {process tt temp 125 vccd 1.8 vddio 3.3 kit {}}
    tt_150C_1v80_3v30 {process tt temp 150 vccd 1.8 vddio 3.3 kit {}}
}

# Grids: capacitor between the driving gate and the pin, external PAD load
set ::gopad::grids {
    ci {
        pads {gpiov2}
        corners {tt_025C_1v80_3v30}
        drive_pf {0 0.24 0.50}
        load_pf {5 12 20 30}
    }
}

# Time step of every characterisation and check transient
set ::gopad::step_ps 100
