* An include inside the subcircuit
.subckt cell A Y VCCD VSSD
.include other.sp
X0 Y A VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell
