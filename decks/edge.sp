* gopad edge bench {CELL} {CORNER} load {LOAD_PF} pF drive {DRIVE_PF} pF
.lib {MODELS} {PROCESS}
.include {PAD_NETLIST}
.include {DRIVER_NETLIST}
* Gear integration: the dense corners around the disable edges stall the trapezoidal step
.option klu seed=1 method=gear
.temp {TEMP}

* rails
{RAILS}

* OUT and OE_N driven by buf_4 from the pad's own VCCD node, with a capacitor for the pin transition
vin_out in_out 0 pwl({PWL_OUT})
vin_oe in_oe 0 pwl({PWL_OE})
xdrv_out in_out vssd vssd vccd vccd out {DRIVER}
xdrv_oe in_oe vssd vssd vccd vccd oe_n {DRIVER}
cslew_out out 0 {DRIVE}
cslew_oe oe_n 0 {DRIVE}

* pad under test
{DUT}

* board: load and the pulls to either rail for the three-state edges
cload pad 0 {LOAD}
vpullup pullup 0 {VDDIO}
vctl_down ctl_down 0 pwl({PWL_DOWN})
vctl_up ctl_up 0 pwl({PWL_UP})
spull_down pad 0 ctl_down 0 sw_pull
spull_up pad pullup ctl_up 0 sw_pull
.model sw_pull sw vt=0.5 vh=0.1 ron={PULL_OHM} roff=1e12

* time grid: a source whose corners set the step around a disable edge
vgrid grid 0 pwl({PWL_GRID})
rgrid grid 0 1meg

.control
{EDGES}
.endc
.end
