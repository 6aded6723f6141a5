dubscpa drvrow_delay: LO pin to driver output of every cell, both edges, both phases of each selector
.include lo_sources.spice
.options method=gear
.csparam tstop={10.2*period}

* every cell enabled; both signs low (lo0 for I, lo270 for Q) up to 4.6 periods, then high
* (lo180 and lo90), switched where no period is measured
vdrv vdd_drv 0 {vdd}
vsw vdd_sw 0 {vdd}
ven en 0 {vdd}
vsign sign 0 pwl(0 0 {4.6*period} 0 {4.6*period+edge} {vdd})

xdut lo0 lo90 lo180 lo270 en en en en en en en en en en en en sign sign
+ out_11 out_10 out_9 out_8 out_7 out_6 out_5 out_4 out_3 out_2 out_1 out_0 vdd_drv 0 drvrow

* next stage: the switch row, the array, and the harness's off-chip match into 50 ohm
xrow out_11 out_10 out_9 out_8 out_7 out_6 out_5 out_4 out_3 out_2 out_1 out_0
+ bp_11 bp_10 bp_9 bp_8 bp_7 bp_6 bp_5 bp_4 bp_3 bp_2 bp_1 bp_0 vdd_sw 0 swrow
xarray bp_11 bp_10 bp_9 bp_8 bp_7 bp_6 bp_5 bp_4 bp_3 bp_2 bp_1 bp_0 top 0 carray
lmatch top coil 6.063n
rcoil coil top_load 2.324
cmatch top_load 0 9.267p
rload top_load 0 50

* the step is held to 10 ps, as in the whole-circuit benches; at 2 ps the spread between cells
* at tt moved by 0.03 ps
.control
set wr_singlescale
set wr_vecnames
save v(lo0) v(lo90) v(lo180) v(lo270) v(sign) v(out_0) v(out_1) v(out_2) v(out_3) v(out_4) v(out_5) v(out_6) v(out_7) v(out_8) v(out_9) v(out_10) v(out_11)
tran 20p $&tstop 0 10p
wrdata drvrow_delay.txt v(lo0) v(lo90) v(lo180) v(lo270) v(sign) v(out_0) v(out_1) v(out_2) v(out_3) v(out_4) v(out_5) v(out_6) v(out_7) v(out_8) v(out_9) v(out_10) v(out_11)
.endc
.end
