* A subcircuit with parameters on its .subckt line
.subckt cell A Y VCCD VSSD params: wn=1
X0 Y A VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell
