* Small flat netlist in the form Magic's ext2spice writes, for the netlist step tests
.subckt cell B A VDDIO VSSD
X0 A G n1 VSSD sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=1.2 as=0.4 ps=2.4 w=1 l=0.5
X1 n1 G A VSSD sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=3.6 as=0.8 ps=4.8 w=1 l=0.5
X2 A G n1 VSSD sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=1.2 as=0.4 ps=2.4 w=2 l=0.5
X3 A G n1 VSSD sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.2 as=0.4 ps=2.4 w=1 l=0.5
X4 B VSSD VSSD VSSD sky130_fd_pr__esd_nfet_g5v0d10v5 ad=3.767 pd=11.97 as=3.767 ps=11.97 w=5.57 l=0.6
X5 B VSSD VSSD VSSD sky130_fd_pr__esd_nfet_g5v0d10v5 ad=3.767 pd=11.97 as=3.767 ps=11.97 w=17.495 l=0.6
R0 B G sky130_fd_pr__res_generic_m1 w=0.26 l=10m
C0 A B 0
C1 m1_10_20# A 1f
C2 m1_10_20# B 3f
C3 m1_10_20# w_n5_7# 2f
C4 w_n5_7# VDDIO 2f $ **FLOATING
C5 A VSSD 1.5f
C6 G n1 0.25f
.ends cell
