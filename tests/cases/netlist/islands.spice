* One metal island and one tapless well around a resistor divider, for the operating point test
.subckt cell IN OUT GND
R1 IN OUT 1k
R2 OUT GND 1k
C1 m2_40_80# OUT 2f
C2 m2_40_80# w_n815_25161# 1f
C3 w_n815_25161# IN 4f
C4 OUT GND 0
.ends cell
