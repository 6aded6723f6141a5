dubscpa model: switch row sweeps and drive transients of both signs on one circuit
* the sweeps and the transients share one draw of the row's mismatch. The forcing switches
* hold the row's gates and outputs for the sweeps and open before the transients, which
* leave the outputs open: the model takes each cell's open-circuit output as its source.
.include lo_sources.spice
.include drive_cells.spice

vdrv vdd_drv 0 {vdd}
vsw vdd_sw 0 {vdd}
vss vss 0 0

* every cell enabled, sign from sign_state (0 positive, 1 negative)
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
vsign sign_state 0 0
esign sgn 0 sign_state 0 {vdd}
risgn sgn i_sgn 50
rqsgn sgn q_sgn 50

* dc forcing: gates follow state (0 pulls up, 1 pulls down), outputs follow x times vdd
* KLU fails the operating point with the forcing in place and falls back on gmin and
* source stepping at every sweep point (about six minutes a run), so this deck uses Sparse
.options sparse
.model forcing sw vt=0.5 vh=0.1 ron=1m roff=1e12
vconnect connect 0 1
vstate state 0 0
egate gate 0 state 0 {vdd}
vx x 0 0
sgate_0 g_0 gate connect 0 forcing
sforce_0 bs_0 sense_0 connect 0 forcing
vsense_0 sense_0 force_0 0
eforce_0 force_0 0 x 0 {vdd}
sgate_1 g_1 gate connect 0 forcing
sforce_1 bs_1 sense_1 connect 0 forcing
vsense_1 sense_1 force_1 0
eforce_1 force_1 0 x 0 {vdd}
sgate_2 g_2 gate connect 0 forcing
sforce_2 bs_2 sense_2 connect 0 forcing
vsense_2 sense_2 force_2 0
eforce_2 force_2 0 x 0 {vdd}
sgate_3 g_3 gate connect 0 forcing
sforce_3 bs_3 sense_3 connect 0 forcing
vsense_3 sense_3 force_3 0
eforce_3 force_3 0 x 0 {vdd}
sgate_4 g_4 gate connect 0 forcing
sforce_4 bs_4 sense_4 connect 0 forcing
vsense_4 sense_4 force_4 0
eforce_4 force_4 0 x 0 {vdd}
sgate_5 g_5 gate connect 0 forcing
sforce_5 bs_5 sense_5 connect 0 forcing
vsense_5 sense_5 force_5 0
eforce_5 force_5 0 x 0 {vdd}
sgate_6 g_6 gate connect 0 forcing
sforce_6 bs_6 sense_6 connect 0 forcing
vsense_6 sense_6 force_6 0
eforce_6 force_6 0 x 0 {vdd}
sgate_7 g_7 gate connect 0 forcing
sforce_7 bs_7 sense_7 connect 0 forcing
vsense_7 sense_7 force_7 0
eforce_7 force_7 0 x 0 {vdd}
sgate_8 g_8 gate connect 0 forcing
sforce_8 bs_8 sense_8 connect 0 forcing
vsense_8 sense_8 force_8 0
eforce_8 force_8 0 x 0 {vdd}
sgate_9 g_9 gate connect 0 forcing
sforce_9 bs_9 sense_9 connect 0 forcing
vsense_9 sense_9 force_9 0
eforce_9 force_9 0 x 0 {vdd}
sgate_10 g_10 gate connect 0 forcing
sforce_10 bs_10 sense_10 connect 0 forcing
vsense_10 sense_10 force_10 0
eforce_10 force_10 0 x 0 {vdd}
sgate_11 g_11 gate connect 0 forcing
sforce_11 bs_11 sense_11 connect 0 forcing
vsense_11 sense_11 force_11 0
eforce_11 force_11 0 x 0 {vdd}

.control
set wr_singlescale
set wr_vecnames

* each switch near the rail it connects to
dc vx 0.8 1 0.02
wrdata pullup.txt i(vsense_0) i(vsense_1) i(vsense_2) i(vsense_3) i(vsense_4) i(vsense_5) i(vsense_6) i(vsense_7) i(vsense_8) i(vsense_9) i(vsense_10) i(vsense_11)
alter vstate dc = 1
dc vx 0 0.2 0.02
wrdata pulldown.txt i(vsense_0) i(vsense_1) i(vsense_2) i(vsense_3) i(vsense_4) i(vsense_5) i(vsense_6) i(vsense_7) i(vsense_8) i(vsense_9) i(vsense_10) i(vsense_11)

alter vconnect dc = 0
save v(lo0) v(bs_0) v(bs_1) v(bs_2) v(bs_3) v(bs_4) v(bs_5) v(bs_6) v(bs_7) v(bs_8) v(bs_9) v(bs_10) v(bs_11)
tran 10p 3.3n
wrdata drive_positive.txt v(lo0) v(bs_0) v(bs_1) v(bs_2) v(bs_3) v(bs_4) v(bs_5) v(bs_6) v(bs_7) v(bs_8) v(bs_9) v(bs_10) v(bs_11)
alter vsign dc = 1
tran 10p 3.3n
wrdata drive_negative.txt v(lo0) v(bs_0) v(bs_1) v(bs_2) v(bs_3) v(bs_4) v(bs_5) v(bs_6) v(bs_7) v(bs_8) v(bs_9) v(bs_10) v(bs_11)
.endc
.end
