dubscpa model: every switch of the row held on, output forced from 0 to vdd
* the gates follow state (0 pulls up, 1 pulls down); each output follows x times vdd
* through a vcvs, and a 0 V source senses its current
vsupply vdd_sw 0 {vdd}
vstate state 0 0
egate gate 0 state 0 {vdd}
vx x 0 0

xrow gate gate gate gate gate gate gate gate gate gate gate gate out_11 out_10 out_9 out_8 out_7 out_6 out_5 out_4 out_3 out_2 out_1 out_0 vdd_sw 0 swrow

vsense_0 out_0 force_0 0
eforce_0 force_0 0 x 0 {vdd}
vsense_1 out_1 force_1 0
eforce_1 force_1 0 x 0 {vdd}
vsense_2 out_2 force_2 0
eforce_2 force_2 0 x 0 {vdd}
vsense_3 out_3 force_3 0
eforce_3 force_3 0 x 0 {vdd}
vsense_4 out_4 force_4 0
eforce_4 force_4 0 x 0 {vdd}
vsense_5 out_5 force_5 0
eforce_5 force_5 0 x 0 {vdd}
vsense_6 out_6 force_6 0
eforce_6 force_6 0 x 0 {vdd}
vsense_7 out_7 force_7 0
eforce_7 force_7 0 x 0 {vdd}
vsense_8 out_8 force_8 0
eforce_8 force_8 0 x 0 {vdd}
vsense_9 out_9 force_9 0
eforce_9 force_9 0 x 0 {vdd}
vsense_10 out_10 force_10 0
eforce_10 force_10 0 x 0 {vdd}
vsense_11 out_11 force_11 0
eforce_11 force_11 0 x 0 {vdd}

.control
set wr_singlescale
set wr_vecnames

* pull-up
dc vx 0 1 0.02
wrdata pullup.txt i(vsense_0) i(vsense_1) i(vsense_2) i(vsense_3) i(vsense_4) i(vsense_5) i(vsense_6) i(vsense_7) i(vsense_8) i(vsense_9) i(vsense_10) i(vsense_11)

* pull-down
alter vstate dc = 1
dc vx 0 1 0.02
wrdata pulldown.txt i(vsense_0) i(vsense_1) i(vsense_2) i(vsense_3) i(vsense_4) i(vsense_5) i(vsense_6) i(vsense_7) i(vsense_8) i(vsense_9) i(vsense_10) i(vsense_11)
.endc
.end
