* Cell with CRLF line ends
.subckt cell A Y VCCD VSSD
X0 Y A mid VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 mid A VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 VCCD A Y VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends cell
