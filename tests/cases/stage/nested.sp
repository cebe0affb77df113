* A subcircuit opened inside the cell
.subckt cell A Y VCCD VSSD
X0 Y A VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
.subckt inner A Y
.ends inner
.ends cell
