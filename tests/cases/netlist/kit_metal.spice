* Kit netlist lines in both forms of metal resistor, for the netlist step tests
.SUBCKT top P Q N
XRI26 P N sky130_fd_pr__res_generic_m1 W=0.4 L=0.01
XR2 N Q sky130_fd_pr__res_generic_m4 W=1 L=1
RI186 Q P sky130_fd_pr__res_generic_m1 L=0.035 W=1
XR5 P Q sky130_fd_pr__res_generic_po W=0.33 L=4
XM1 P N Q Q sky130_fd_pr__nfet_01v8 m=1 w=1 l=0.15
.ENDS top
