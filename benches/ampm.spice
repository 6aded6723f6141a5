dubscpa ampm: diagonal codes 3, 8, 16 and 31 in one stepped transient
.include harness.spice
.include ../build/benches/ampm_codes.spice
.options method=gear

* the code file sets tstop, the end of the last window
* the step is held to 10 ps. Left at the 20 ps print step, am-pm at ss_cold read 0.6 degree
* high and efficiency at ss_hot 0.14 point low; 10 ps is within 0.03 degree and 0.04 point of 5 ps
.control
set wr_singlescale
set wr_vecnames
save v(top_load) v(lo0) v(clk) v(rst_n) i(vsw) i(vdrv) i(vdig) 
tran 20p $&tstop 0 10p
wrdata ampm.txt v(top_load) v(lo0) v(clk) v(rst_n) i(vsw) i(vdrv) i(vdig) 
.endc
.end
