* Level-1 stand-ins under the kit's device names, for ngspice to run the held buffer without the PDK
.model nch nmos level=1 vto=0.5 kp=100u
.model pch pmos level=1 vto=-0.5 kp=50u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
M0 d g s b nch w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
M0 d g s b pch w={w*1u} l={l*1u}
.ends
