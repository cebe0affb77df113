* Cell with a two-line port list, for the held netlist
.subckt cell A B
+ Y VCCD VSSD
* n1 is the stack node, only_named is named in this comment alone
X0 Y B n1 VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 n1 A VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 Y A VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 VCCD B Y VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15
C0 m1_3_4# VSSD 1e-16
   
.ends cell
