dubscpa fullcode: full code (I = Q = +31) into 50 ohm after one register latency
.include harness.spice
.include ../build/benches/fullcode_codes.spice
.options method=gear

* the code file sets tstop, the end of the last window
* the step is held to 10 ps. Left at the 20 ps print step, am-pm at ss_cold read 0.6 degree
* high and efficiency at ss_hot 0.14 point low; 10 ps is within 0.03 degree and 0.04 point of 5 ps
.control
set wr_singlescale
set wr_vecnames
save v(top_load) v(lo0) v(clk) v(rst_n) i(vsw) i(vdrv) i(vdig) v(xdut.bp_0)
tran 20p $&tstop 0 10p
wrdata fullcode.txt v(top_load) v(lo0) v(clk) v(rst_n) i(vsw) i(vdrv) i(vdig) v(xdut.bp_0)
.endc
.end
