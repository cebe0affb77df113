* A device line with parameters but no nodes
.subckt cell A Y VCCD VSSD
X0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell
