* An M line written with five nodes
.subckt cell A Y VCCD VSSD
M0 Y A VSSD VSSD VSSD nch w=1u l=0.15u
.ends cell
