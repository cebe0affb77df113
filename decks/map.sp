* gopad map bench {CELL} {CORNER} load {LOAD_PF} pF
.lib {MODELS} {PROCESS}
.include {PAD_NETLIST}
.include {DRIVER_NETLIST}
* Gear integration: the dense corners around the disable edges stall the trapezoidal step
.option klu seed=1 method=gear
.temp {TEMP}

* rails at nominal; each point sets its drooped values with alter
{RAILS}

* OUT and OE_N driven by buf_4 with its own edge, input and supply from the pad's VCCD node
* Each input is its control wave times VCCD, a gain that each point sets with alter; a behavioural
* source reading v(vccd) made the operating point of an enabled driver fail gmin stepping.
vctl_out ctl_out 0 pwl({PWL_OUT})
vctl_oe ctl_oe 0 pwl({PWL_OE})
ein_out in_out 0 ctl_out 0 {VCCD}
ein_oe in_oe 0 ctl_oe 0 {VCCD}
xdrv_out in_out vssd vssd vccd vccd out {DRIVER}
xdrv_oe in_oe vssd vssd vccd vccd oe_n {DRIVER}

* pad under test
{DUT}

* board: load, pulls to the opposite rail for the three-state edges, precharge before the low enable
cload pad 0 {LOAD}
vpullup pullup 0 {VDDIO}
vctl_down ctl_down 0 pwl({PWL_DOWN})
vctl_up ctl_up 0 pwl({PWL_UP})
vctl_pre ctl_pre 0 pwl({PWL_PRE})
spull_down pad 0 ctl_down 0 sw_pull
spull_up pad pullup ctl_up 0 sw_pull
spre pad pullup ctl_pre 0 sw_pre
.model sw_pull sw vt=0.5 vh=0.1 ron={PULL_OHM} roff=1e12
.model sw_pre sw vt=0.5 vh=0.1 ron=10 roff=1e12

* time grid: a source whose corners set the step around the disable edges
vgrid grid 0 pwl({PWL_GRID})
rgrid grid 0 1meg

.control
{POINTS}
.endc
.end
