# First-stage finder cases

Each file was written for the first-stage finder tests, which read them with the netlist step's own reader. None is taken from the kit. Every subcircuit is named `cell`, except `buf` in spice_models.sp and the two device stand-ins of spice_models_lib.sp.

| file | what it holds |
|---|---|
| inverter.sp | one inverter on A with its nfet written rail-first, a polysilicon resistor written as an X line, a metal resistor and two capacitors |
| two_stages.sp, two_stages_swapped.sp | A on one device of a VCCD stage and one of a VDDIO stage, written in both orders |
| no_gate.sp | P on a capacitor and on the diffusion of two pass devices, once as drain and once as source |
| stack.sp | a two-high nand stack with A on the lower nfet and B on the upper one |
| diode.sp | a diode-connected nfet on A and a pfet whose bulk is a well net, with an inline comment |
| continued.sp | continuation lines, with a comment inside one card |
| mline.sp | an M line, which the reader refuses |
| held.sp | a cell whose port list takes two lines, with a blank line of spaces in its body |
| crlf.sp | a cell with CRLF line ends |
| spice_models.sp, spice_models_lib.sp | a buffer of X lines, and level-1 stand-ins under the kit's device names, that ngspice runs without the PDK |
| three_nodes.sp | a FET with three nodes |
| open.sp, twice.sp, nested.sp | a cell with no .ends, a cell defined twice, a subcircuit opened inside the cell |
| empty_line.sp, no_model.sp, after_parameters.sp, bad_parameter.sp | X lines with only a name, with no nodes, with a node after the parameters, with a parameter that has no value |
| short_capacitor.sp, no_value.sp | a capacitor with one node and a resistor with no value |
| unknown_kind.sp, dot_card.sp, lone_continuation.sp, parameters.sp | a voltage source and an .include inside the cell, a continuation line before any card, parameters on the .subckt line |
