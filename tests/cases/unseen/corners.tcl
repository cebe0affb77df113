# Grid of the unseen check's cases
set ::gopad::grids {
    small {
        pads {gpiov2}
        corners {tt_150C_1v80_3v30}
        drive_pf {0 0.24 0.50}
        load_pf {5 12 30}
        map {
            corners {tt_150C_1v80_3v30}
            vddio_droop_pct {-10 0 10}
            vccd_droop_pct {-10 0 10}
            load_pf {5 12 30}
            unseen {
                u1 {vddio_droop_pct -4 vccd_droop_pct 3  load_pf 8}
                u2 {vddio_droop_pct 6  vccd_droop_pct -7 load_pf 20}
            }
        }
    }
}
