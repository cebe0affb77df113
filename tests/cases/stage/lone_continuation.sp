* A continuation line with no card before it
+ w=1 l=0.15
.subckt cell A Y VCCD VSSD
X0 Y A VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell
