* One inverter on A, its nfet written rail-first
.subckt cell A Y VCCD VSSD
X0 VSSD A Y VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
X1 Y A VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.52 as=0.52 pd=4.52 ps=4.52
X2 Y Z sky130_fd_pr__res_generic_po w=0.33 l=1.5
R0 A m1_5_5# sky130_fd_pr__res_generic_m1 w=0.26 l=10m
C0 A VSSD 1.2e-16
C1 Z VSSD 2.5e-16 $ **FLOATING
.ends cell
