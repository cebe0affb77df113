# Corners and grids
namespace eval ::gopad {}

# Corner: process, temperature, core and I/O supply, kit corner of the same process, and the
# stretch of the delay bench's spacings (every spacing between edges, and the spacings before
# its disable edges with the lead of their pulls)
#   PAD settles more slowly when hot. At 150 C the unstretched spacings left PAD up to 7.9% of
#   VDDIO off its rail before the OUT edges, and a stretch of 1.5 before the disable edges left
#   it 1.38% off when a pull came on (5 pF). At 25 C only the spacings before the disable edges
#   needed stretching. Each pair is the least tried at 5 and 30 pF with which PAD settled
#   before every edge and pull.
set ::gopad::corners {
    tt_n40C_1v80_3v30 {process tt temp -40 vccd 1.8 vddio 3.3 kit {} stretch {1.0 1.3}}
    tt_025C_1v80_3v30 {process tt temp 25  vccd 1.8 vddio 3.3 kit tt_tt_025C_1v80_3v30 stretch {1.0 1.3}}
    tt_125C_1v80_3v30 {process tt temp 125 vccd 1.8 vddio 3.3 kit {} stretch {1.5 2.0}}
    tt_150C_1v80_3v30 {process tt temp 150 vccd 1.8 vddio 3.3 kit {} stretch {1.5 2.0}}
}

# Grids: capacitor between the driving gate and the pin, external PAD load, and the map
#   The map's axes are VDDIO droop, VCCD droop (both in % of nominal, negative for an
#   overvoltage) and external PAD load. Its unseen points lie on no grid value of any axis.
set ::gopad::grids {
    ci {
        pads {gpiov2}
        corners {tt_025C_1v80_3v30 tt_150C_1v80_3v30}
        drive_pf {0 0.24 0.50}
        load_pf {5 12 20 30}
        map {
            corners {tt_150C_1v80_3v30}
            vddio_droop_pct {-10 0 10}
            vccd_droop_pct {-10 0 10}
            # 9 and 20 pF join the plan's 5, 12 and 30 pF: without them the unseen points found
            # the PAD transitions up to 4.84% off the straight line between loads, above the 3%
            # share of the bound that interpolation may take, and with them at most 2.52%
            load_pf {5 9 12 20 30}
            unseen {
                u1 {vddio_droop_pct 6.5  vccd_droop_pct 4    load_pf 15}
                u2 {vddio_droop_pct -6   vccd_droop_pct 7.5  load_pf 8}
                u3 {vddio_droop_pct 3    vccd_droop_pct -7   load_pf 22}
                u4 {vddio_droop_pct -3.5 vccd_droop_pct -2.5 load_pf 9.5}
            }
        }
    }
    full {
        pads {gpiov2}
        corners {tt_n40C_1v80_3v30 tt_025C_1v80_3v30 tt_125C_1v80_3v30 tt_150C_1v80_3v30}
        drive_pf {0 0.24 0.50}
        load_pf {5 12 20 30}
        map {
            corners {tt_n40C_1v80_3v30 tt_025C_1v80_3v30 tt_125C_1v80_3v30 tt_150C_1v80_3v30}
            vddio_droop_pct {-10 -5 0 5 10 15 20}
            vccd_droop_pct {-10 -5 0 5 10}
            load_pf {1 3 6 12 25 50 100}
            unseen {
                u1 {vddio_droop_pct 17.5 vccd_droop_pct 6.5  load_pf 15}
                u2 {vddio_droop_pct -6   vccd_droop_pct 7.5  load_pf 8}
                u3 {vddio_droop_pct 3    vccd_droop_pct -7   load_pf 70}
                u4 {vddio_droop_pct -3.5 vccd_droop_pct -2.5 load_pf 4.5}
            }
        }
    }
}

# Time step of every characterisation and check transient
set ::gopad::step_ps 100
