# Netlist step cases

Each file was written for the netlist step tests. None is taken from the kit.

| file | what it holds |
|---|---|
| small.spice, open.spice | hierarchical kit-style netlists for the subcircuit walk and the device replacement |
| extracted.spice | a flat netlist in the form Magic's ext2spice writes: fingers to merge, ESD devices on both sides of the first bin, a 0 F capacitor, one metal island and one tapless well |
| unknown_island.spice | a diffusion node that reaches only capacitors, which the step must refuse |
| islands.spice | one metal island and one tapless well around a resistor divider, for the operating point |
| kit_metal.spice | metal resistors in the kit's two forms, for the copy that netgen reads |
| netgen_*.out | netgen's closing lines for a unique match, a mismatch and a match with property errors |
| singular_*.txt | ngspice logs with a singular matrix at one node, at two nodes, and at none named |
