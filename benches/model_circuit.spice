dubscpa model: the whole circuit in one session, for the model's block runs and its stepped transient
* every analysis runs on this one netlist, so that a mismatch sample draws each device once for
* the model and for the transistors that it is judged against. The control section sets the
* resistors below to 1 mohm or 1 tohm to force the switch row's gates and outputs, to take the
* plates off the array and to tie the array's pins to its ac sources
.include model_harness.spice
.include model_core.spice
.include model_codes_sources.spice
.options method=gear
* every ac analysis needs an operating point of the whole circuit, whose plain Newton iteration
* meets a singular matrix in the rsil models' inner nodes. Going straight to gmin stepping, with
* 1 tohm from every node to ground, saves about a quarter of the sweeps' and ac runs' time and
* gives the same results to the last digit.
.options rshunt=1e12 noopiter

vss vss 0 0

* forcing: gates at state times vdd, outputs at x times vdd, and the selectors' outputs high
* for the drivers' pull-down sweep. The selector outputs are inner nets of the driver row, which
* ngspice lets a top-level element reach by their flattened names (xdrvrow.sel_k). bi1's and
* bq1's two slices are alike to the extraction, which leaves their selector outputs unnamed, so
* their first stage's joined output is held low instead, which is what a high selector gives.
vselected selected 0 {vdd}
vstate state 0 0 ac 0
egate gate 0 state 0 {vdd}
vx x 0 0 ac 0
rgate_0 g_0 gsense_0 1e12
vgsense_0 gsense_0 gate 0
rsel_0 xdrvrow.sel_0 selected 1e12
rforce_0 bs_0 sense_0 1e12
vsense_0 sense_0 force_0 0
eforce_0 force_0 0 x 0 {vdd}
rgate_1 g_1 gsense_1 1e12
vgsense_1 gsense_1 gate 0
rsel_1 xdrvrow.sel_1 selected 1e12
rforce_1 bs_1 sense_1 1e12
vsense_1 sense_1 force_1 0
eforce_1 force_1 0 x 0 {vdd}
rgate_2 g_2 gsense_2 1e12
vgsense_2 gsense_2 gate 0
rsel_2 xdrvrow.sel_2 selected 1e12
rforce_2 bs_2 sense_2 1e12
vsense_2 sense_2 force_2 0
eforce_2 force_2 0 x 0 {vdd}
rgate_3 g_3 gsense_3 1e12
vgsense_3 gsense_3 gate 0
rsel_3 xdrvrow.sel_3 selected 1e12
rforce_3 bs_3 sense_3 1e12
vsense_3 sense_3 force_3 0
eforce_3 force_3 0 x 0 {vdd}
rgate_4 g_4 gsense_4 1e12
vgsense_4 gsense_4 gate 0
rsel_4 xdrvrow.sel_4 selected 1e12
rforce_4 bs_4 sense_4 1e12
vsense_4 sense_4 force_4 0
eforce_4 force_4 0 x 0 {vdd}
rgate_5 g_5 gsense_5 1e12
vgsense_5 gsense_5 gate 0
rsel_5 xdrvrow.sel_5 selected 1e12
rforce_5 bs_5 sense_5 1e12
vsense_5 sense_5 force_5 0
eforce_5 force_5 0 x 0 {vdd}
rgate_6 g_6 gsense_6 1e12
vgsense_6 gsense_6 gate 0
rsel_6 xdrvrow.sel_6 selected 1e12
rforce_6 bs_6 sense_6 1e12
vsense_6 sense_6 force_6 0
eforce_6 force_6 0 x 0 {vdd}
rgate_7 g_7 gsense_7 1e12
vgsense_7 gsense_7 gate 0
rsel_7 xdrvrow.sel_7 selected 1e12
rforce_7 bs_7 sense_7 1e12
vsense_7 sense_7 force_7 0
eforce_7 force_7 0 x 0 {vdd}
rgate_8 g_8 gsense_8 1e12
vgsense_8 gsense_8 gate 0
rsel_8 xdrvrow.a_8 0 1e12
rforce_8 bs_8 sense_8 1e12
vsense_8 sense_8 force_8 0
eforce_8 force_8 0 x 0 {vdd}
rgate_9 g_9 gsense_9 1e12
vgsense_9 gsense_9 gate 0
rsel_9 xdrvrow.sel_9 selected 1e12
rforce_9 bs_9 sense_9 1e12
vsense_9 sense_9 force_9 0
eforce_9 force_9 0 x 0 {vdd}
rgate_10 g_10 gsense_10 1e12
vgsense_10 gsense_10 gate 0
rsel_10 xdrvrow.sel_10 selected 1e12
rforce_10 bs_10 sense_10 1e12
vsense_10 sense_10 force_10 0
eforce_10 force_10 0 x 0 {vdd}
rgate_11 g_11 gsense_11 1e12
vgsense_11 gsense_11 gate 0
rsel_11 xdrvrow.a_11 0 1e12
rforce_11 bs_11 sense_11 1e12
vsense_11 sense_11 force_11 0
eforce_11 force_11 0 x 0 {vdd}

* plates to the array, and the array's pins to its ac sources
rplate_0 bp_0 pin_0 1e-3
rpin_0 pin_0 an_0 1e12
vn_0 an_0 0 dc 0 ac 0
rplate_1 bp_1 pin_1 1e-3
rpin_1 pin_1 an_1 1e12
vn_1 an_1 0 dc 0 ac 0
rplate_2 bp_2 pin_2 1e-3
rpin_2 pin_2 an_2 1e12
vn_2 an_2 0 dc 0 ac 0
rplate_3 bp_3 pin_3 1e-3
rpin_3 pin_3 an_3 1e12
vn_3 an_3 0 dc 0 ac 0
rplate_4 bp_4 pin_4 1e-3
rpin_4 pin_4 an_4 1e12
vn_4 an_4 0 dc 0 ac 0
rplate_5 bp_5 pin_5 1e-3
rpin_5 pin_5 an_5 1e12
vn_5 an_5 0 dc 0 ac 0
rplate_6 bp_6 pin_6 1e-3
rpin_6 pin_6 an_6 1e12
vn_6 an_6 0 dc 0 ac 0
rplate_7 bp_7 pin_7 1e-3
rpin_7 pin_7 an_7 1e12
vn_7 an_7 0 dc 0 ac 0
rplate_8 bp_8 pin_8 1e-3
rpin_8 pin_8 an_8 1e12
vn_8 an_8 0 dc 0 ac 0
rplate_9 bp_9 pin_9 1e-3
rpin_9 pin_9 an_9 1e12
vn_9 an_9 0 dc 0 ac 0
rplate_10 bp_10 pin_10 1e-3
rpin_10 pin_10 an_10 1e12
vn_10 an_10 0 dc 0 ac 0
rplate_11 bp_11 pin_11 1e-3
rpin_11 pin_11 an_11 1e12
vn_11 an_11 0 dc 0 ac 0
rplate_top top pin_top 1e-3
rpin_top pin_top an_top 1e12
vn_top an_top 0 dc 0 ac 0

.include model_control.spice
.end
