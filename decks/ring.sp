* gopad pad ring {CELL} {CORNER} pattern {PATTERN}
.lib {MODELS} {PROCESS}
.include {PAD_NETLIST}
.include {DRIVER_NETLIST}
* Gear integration: the dense corners around the disable edges stall the trapezoidal step
.option klu seed=1 method=gear
.temp {TEMP}

* rails: resistor chains from the supply end, a DC sink at the far end; VDDA and VSWITCH ideal
{RAILS}

* pads, each VDDIO and VSSIO pin through a zero-volt source that reads its own current
{PADS}

* drivers: buf_4 from the local VCCD node, each input its control wave times VCCD
{DRIVERS}

* board: loads, the receiving pads' input stages, pulls and precharge of the driving pads
{BOARD}
.model sw_pull sw vt=0.5 vh=0.1 ron={PULL_OHM} roff=1e12
.model sw_pre sw vt=0.5 vh=0.1 ron=10 roff=1e12

* time grid: a source whose corners set the step around the disable edges
vgrid grid 0 pwl({PWL_GRID})
rgrid grid 0 1meg

.control
{CONTROL}
.endc
.end
