* Small netlist for the netlist step tests, written for them
.SUBCKT leaf A B
XM1 A B A A sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1
+ sa=0.0 sb=0.0
XM2 A B A A sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=40.31 l=0.55
.ENDS leaf

.SUBCKT middle X Y
Xa X Y leaf
Xb Y X leaf
.ENDS middle

.SUBCKT top P Q
Xm P Q middle
Xl P Q leaf
R1 P Q sky130_fd_pr__res_generic_m1 W=1 L=1
.ENDS top

.SUBCKT unused P
Xl P P leaf
.ENDS unused
