* gopad small-signal PAD capacitance {CELL} {CORNER}
.lib {MODELS} {PROCESS}
.include {PAD_NETLIST}
.option klu seed=1
.temp {TEMP}

* rails
{RAILS}

* PAD on a DC bias with a unit AC source, INP_DIS on its own source
{SOURCES}

* pad under test, driver off
{DUT}

.control
{POINTS}
.endc
.end
