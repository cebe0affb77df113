* Buffer whose devices are the wrappers of spice_models_lib.sp
.subckt buf A Y VCCD VSSD
X0 VSSD A mid VSSD sky130_fd_pr__nfet_01v8 w=1 l=1
X1 mid A VCCD VCCD sky130_fd_pr__pfet_01v8 w=2 l=1
X2 Y mid VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=1
X3 VCCD mid Y VCCD sky130_fd_pr__pfet_01v8 w=2 l=1
.ends buf
