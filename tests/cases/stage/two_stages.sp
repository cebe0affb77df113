* A drives one device of the VCCD stage to N1, then one of the VDDIO stage to N2
.subckt cell A B N1 N2 VCCD VSSD VDDIO VSSIO
X0 N1 A VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 VCCD B N1 VCCD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X2 VDDIO A N2 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X3 N2 B VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends cell
