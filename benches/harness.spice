.include ../spice/pa_core.spice
.include lo_sources.spice

* supplies at the core pins
vsw vdd_sw 0 {vdd}
vdrv vdd_drv 0 {vdd}
vdig vdd_dig 0 {vdd}

* sample clock f_lo/clock_periods (set by the code file), first rising edge at 2 periods;
* reset released one period earlier
vclk clk_source 0 pulse(0 {vdd} {2*period-edge/2} {edge} {edge} {clock_periods*period/2-edge} {clock_periods*period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {period-edge/2} 0 {period+edge/2} {vdd})
rrst rst_source rst_n 50

xdut vdd_sw vdd_drv vdd_dig 0 lo0 lo90 lo180 lo270 clk rst_n i_s i_m_4 i_m_3 i_m_2 i_m_1 i_m_0
+ q_s q_m_4 q_m_3 q_m_2 q_m_1 q_m_0 top pa_core

* off-chip l-match for 8.5 ohm at the array (real part at 915 MHz), centred on 1.05 times
* the 9 pF array; the coil's series resistance sets its q of 15
lmatch top coil 6.063n
rcoil coil top_load 2.324
cmatch top_load 0 9.267p
rload top_load 0 50
