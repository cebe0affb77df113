* A subcircuit with no .ends, written for the netlist step tests
.SUBCKT broken A
R1 A 0 1k
