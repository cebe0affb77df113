* M lines and continuation lines, with a comment inside one card
.subckt cell A Y Z VCCD VSSD
M1 Y A VSSD VSSD nch w=1u l=0.15u
M2 Y A VCCD
+ VCCD pch w=2u l=0.15u
X3 Z
* a comment between a card and its continuation
+ A VSSD VSSD sky130_fd_pr__nfet_01v8
+ w=1 l=0.15
.ends cell
