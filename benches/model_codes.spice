dubscpa model: diagonal codes of the whole circuit in one stepped transient
.include harness.spice
.include model_codes_sources.spice
.options method=gear

* the code file sets tstop, the end of the last window
.control
set wr_singlescale
set wr_vecnames
save v(top_load) v(lo0) v(clk) v(rst_n)
tran 20p $&tstop
wrdata model_codes.txt v(top_load) v(lo0) v(clk) v(rst_n)
.endc
.end
