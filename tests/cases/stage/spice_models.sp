* Buffer on plain level-1 models, for ngspice to run its held copy
.model nch nmos level=1 vto=0.5 kp=100u
.model pch pmos level=1 vto=-0.5 kp=50u
.subckt buf A Y VCCD VSSD
M0 VSSD A mid VSSD nch w=1u l=1u
M1 mid A VCCD VCCD pch w=2u l=1u
M2 Y mid VSSD VSSD nch w=1u l=1u
M3 VCCD mid Y VCCD pch w=2u l=1u
.ends buf
