* Two-high nand stack: B on the upper nfet, A on the lower one
.subckt cell A B Y VCCD VSSD
X0 Y B n1 VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 n1 A VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 Y A VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 VCCD B Y VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends cell
