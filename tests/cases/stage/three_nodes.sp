* A FET written with three nodes
.subckt cell A Y VCCD VSSD
X0 Y A VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Y A VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends cell
