* A drives a diode-connected nfet and two pfets, one with its bulk on a well net
.subckt cell A Y Y2 VCCD VSSD
X0 A A VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 VCCD A Y VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 Y2 A VSSD well sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ bulk on a well
.ends cell
