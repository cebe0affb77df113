* A resistor with two nodes and no value
.subckt cell A Y VCCD VSSD
R0 A Y
.ends cell
