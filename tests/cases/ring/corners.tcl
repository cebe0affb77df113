# Corners and grids of the ring check's cases
namespace eval ::gopad {}

set ::gopad::corners {
    tt_025C_1v80_3v30 {process tt temp 25  vccd 1.8 vddio 3.3 kit tt_tt_025C_1v80_3v30 stretch {1.0 1.3} settle_ns 100}
    tt_150C_1v80_3v30 {process tt temp 150 vccd 1.8 vddio 3.3 kit {} stretch {1.5 2.0} settle_ns 175}
}

set ::gopad::grids {
    small {
        pads {gpiov2}
        corners {tt_150C_1v80_3v30}
        map {
            corners {tt_150C_1v80_3v30}
            vddio_droop_pct {-10 0 10}
            vccd_droop_pct {-10 0 10}
            load_pf {5 12 30}
            unseen {}
        }
        ring {
            corner tt_150C_1v80_3v30
            vddio {segment_ohm 0.4 sink_ma 120}
            vccd {segment_ohm 0.6 sink_ma 60}
            # Position along both rails from the supply end; a receiving pad sits on a driving pad's board net
            pads {
                P1 {role drive load_pf 8}
                R1 {role receive net P2}
                P2 {role drive load_pf 10}
                P3 {role drive load_pf 14 drive_pf 0.3}
                R2 {role receive net P4}
                P4 {role drive load_pf 22}
            }
            patterns {single together staggered enable}
            stagger_ns 1.5
            rails_pad P4
        }
    }
    cold {
        pads {gpiov2}
        corners {tt_025C_1v80_3v30}
        ring {
            corner tt_025C_1v80_3v30
            vddio {segment_ohm 0.4 sink_ma 120}
            vccd {segment_ohm 0.6 sink_ma 60}
            pads {
                P1 {role drive load_pf 8}
                R1 {role receive net P2}
                P2 {role drive load_pf 10}
                P3 {role drive load_pf 14 drive_pf 0.3}
                R2 {role receive net P4}
                P4 {role drive load_pf 22}
            }
            patterns {single together staggered enable}
            stagger_ns 1.5
            rails_pad P4
        }
    }
}
