* gopad capacitance bench {CELL} {CORNER} {METHOD}
.lib {MODELS} {PROCESS}
.include {PAD_NETLIST}
.include {DRIVER_NETLIST}
* Gear integration: the replayed edges of the direct run stall the trapezoidal step
.option klu seed=1 method=gear
.temp {TEMP}

* rails
{RAILS}

* each pin through its own zero-volt sense source, pulsed in its own slot
{SOURCES}

* pad under test
{DUT}
{LOAD_LINE}

.control
{SAVE}
{SETUP}
tran {STEP} {STOP}{LIMIT}
{MEASURES}
.endc
.end
