* Continuation lines, with a comment inside one card
.subckt cell A Y Z VCCD VSSD
X1 Y A VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 Y A VCCD
+ VCCD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X3 Z
* a comment between a card and its continuation
+ A VSSD VSSD sky130_fd_pr__nfet_01v8
+ w=1 l=0.15
.ends cell
