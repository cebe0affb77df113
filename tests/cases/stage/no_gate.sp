* P reaches only a capacitor and the diffusions of two pass devices
.subckt cell P G Q VCCD VSSD
C0 P VSSD 3e-15
X0 P G Q VSSD sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9
X1 Q G P VSSD sky130_fd_pr__esd_nfet_g5v0d10v5 w=20 l=0.6
X2 VCCD Q q_n VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends cell
