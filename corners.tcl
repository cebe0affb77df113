# Corners and grids
namespace eval ::gopad {}

# Corner: process, temperature, core and I/O supply, kit corner of the same process, the
# stretch of the delay bench's spacings (every spacing between edges, and the spacings before
# its disable edges with the lead of their pulls), and the least spacing before a disable edge
#   PAD settles more slowly when hot. At 150 C the unstretched spacings left PAD up to 7.9% of
#   VDDIO off its rail before the OUT edges, and a stretch of 1.5 before the disable edges left
#   it 1.38% off when a pull came on (5 pF). At 25 C only the spacings before the disable edges
#   needed stretching. Each pair is the least tried at 5 and 30 pF with which PAD settled
#   before every edge and pull.
#   The gates of the driver's segments settle for far longer than PAD does: at 150 C the
#   stretched spacing of 22.8 ns (12 pF) left the driver's drop under the pull 54% above its
#   operating point's and the disable delays 3% to 7% short of the edge bench's. settle_ns
#   does not scale with the load, because the tail does not. Delay decks of one drive
#   (0.24 pF) at 5, 12 and 30 pF, each against an edge deck of the same drive and load, tried
#   30, 50, 75, 100 and 150 ns at 25 C and 125, 150, 175, 200 and 250 ns at 150 C (probe runs
#   of the settle branch). The least with which both disable delays agreed within 0.5% at every
#   load were 100 ns at 25 C (worst -0.33%, 75 ns gave -0.83%) and 175 ns at 150 C (worst
#   -0.43%, 150 ns gave -0.72%). No run was made at -40 C or 125 C, which take the value of the
#   CI corner nearest them, and the delay bench stops a run whose driver had not settled.
set ::gopad::corners {
    tt_n40C_1v80_3v30 {process tt temp -40 vccd 1.8 vddio 3.3 kit {} stretch {1.0 1.3} settle_ns 100}
    tt_025C_1v80_3v30 {process tt temp 25  vccd 1.8 vddio 3.3 kit tt_tt_025C_1v80_3v30 stretch {1.0 1.3} settle_ns 100}
    tt_125C_1v80_3v30 {process tt temp 125 vccd 1.8 vddio 3.3 kit {} stretch {1.5 2.0} settle_ns 175}
    tt_150C_1v80_3v30 {process tt temp 150 vccd 1.8 vddio 3.3 kit {} stretch {1.5 2.0} settle_ns 175}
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
        ring {
            corner tt_150C_1v80_3v30
            # Rail chains: each segment's resistance from the supply end, and the DC sink at the far
            # end. The sinks set the static droops, about 1.2% a position on VDDIO and 1% on VCCD;
            # small segments keep the droop of four pads switching together near 1%.
            vddio {segment_ohm 0.1 sink_ma 385}
            vccd {segment_ohm 0.1 sink_ma 180}
            # Position along both rails from the supply end; a receiving pad sits on a driving pad's
            # board net, and P3's pins are slowed by a capacitor to ground
            pads {
                P1 {role drive load_pf 7}
                R1 {role receive net P2}
                P2 {role drive load_pf 8}
                P3 {role drive load_pf 16 drive_pf 0.3}
                R2 {role receive net P4}
                P4 {role drive load_pf 22}
            }
            patterns {single together staggered enable}
            # About half of PAD's 20-80% transition near 12 pF in the map at nominal supply
            stagger_ns 1.5
            # Pad whose rail waveforms the single pattern keeps, for the check of the window average
            rails_pad P4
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
