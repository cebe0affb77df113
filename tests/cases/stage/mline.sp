* An M line, which no netlist of the project holds
.subckt cell A Y VCCD VSSD
M1 Y A VSSD VSSD nch w=1u l=0.15u
.ends cell
