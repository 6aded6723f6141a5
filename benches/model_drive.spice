dubscpa model: selectors, drivers and switch row with every cell enabled, outputs open
* the model takes each cell's open-circuit output as its source waveform, so the switch
* outputs carry nothing but their own extracted capacitance
.include lo_sources.spice
.include drive_cells.spice

vdrv vdd_drv 0 {vdd}
vsw vdd_sw 0 {vdd}
vss vss 0 0

* every cell enabled with positive sign
ven en 0 {vdd}
ren_0 en en_0 50
ren_1 en en_1 50
ren_2 en en_2 50
ren_3 en en_3 50
ren_4 en en_4 50
ren_5 en en_5 50
ren_6 en en_6 50
ren_7 en en_7 50
ren_8 en en_8 50
ren_9 en en_9 50
ren_10 en en_10 50
ren_11 en en_11 50
vsgn sgn 0 0
risgn sgn i_sgn 50
rqsgn sgn q_sgn 50

.control
set wr_singlescale
set wr_vecnames
save v(lo0) v(bs_0) v(bs_1) v(bs_2) v(bs_3) v(bs_4) v(bs_5) v(bs_6) v(bs_7) v(bs_8) v(bs_9) v(bs_10) v(bs_11)
tran 10p 3.3n
wrdata drive.txt v(lo0) v(bs_0) v(bs_1) v(bs_2) v(bs_3) v(bs_4) v(bs_5) v(bs_6) v(bs_7) v(bs_8) v(bs_9) v(bs_10) v(bs_11)
.endc
.end
