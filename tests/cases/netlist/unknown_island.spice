* A node that reaches only capacitors and is neither metal nor a well, for the netlist step tests
.subckt cell A VSSD
X0 A A VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=1.2 as=0.4 ps=2.4 w=1 l=0.5
C0 a_100_200# A 1f
C1 a_100_200# VSSD 1f
.ends cell
