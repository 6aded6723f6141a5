.subckt drvrow lo0 lo90 lo180 lo270 en_11 en_10 en_9 en_8 en_7 en_6 en_5 en_4 en_3 en_2 en_1 en_0 i_sgn q_sgn out_11 out_10 out_9 out_8 out_7 out_6 out_5 out_4 out_3 out_2 out_1 out_0 VDD VSS
* each cell's axis is fixed, so its selector sees only that axis's two phases (lo0 and lo180
* for u0 to u2 and bi, lo270 and lo90 for u3 to u5 and bq)
* bi1 and bq1 have a second selector slice and a second driver that shares the first stage's
* output, so the mismatch of the selector and first stage is averaged over two slices. The
* second driver's own stages 2 and 3 are its load, a copy of what the real first stage drives,
* and its output dx is left open. Joining at stage 2's output instead put bi1 4 to 8 ps off
* the other cells at ss_cold, because an open copy of the last stage loads its input with more
* Miller charge than the real one, which drives the switch gate. The second slice is drawn under
* its cell, so its selector and first stage are instances of their own that join the first
* slice's at the first stage's output alone: joining every inner net on columns through the
* slice made bi1 and bq1 40 to 80 ps late. The column that joins them loads the first stage, so
* that stage is wider by as much: p1 0.58 um in place of 0.5, n1 1.2 um in place of 1.

* u0 to u5
xsel_u0 lo0 lo180 en_0 i_sgn sel_0 VDD VSS psel S=8
xdrv_u0 sel_0 out_0 VDD VSS a_0 drv S=8
xsel_u1 lo0 lo180 en_1 i_sgn sel_1 VDD VSS psel S=8
xdrv_u1 sel_1 out_1 VDD VSS a_1 drv S=8
xsel_u2 lo0 lo180 en_2 i_sgn sel_2 VDD VSS psel S=8
xdrv_u2 sel_2 out_2 VDD VSS a_2 drv S=8
xsel_u3 lo270 lo90 en_3 q_sgn sel_3 VDD VSS psel S=8
xdrv_u3 sel_3 out_3 VDD VSS a_3 drv S=8
xsel_u4 lo270 lo90 en_4 q_sgn sel_4 VDD VSS psel S=8
xdrv_u4 sel_4 out_4 VDD VSS a_4 drv S=8
xsel_u5 lo270 lo90 en_5 q_sgn sel_5 VDD VSS psel S=8
xdrv_u5 sel_5 out_5 VDD VSS a_5 drv S=8

* binary cells
xsel_bi4 lo0 lo180 en_6 i_sgn sel_6 VDD VSS psel S=4
xdrv_bi4 sel_6 out_6 VDD VSS a_6 drv S=4
xsel_bi2 lo0 lo180 en_7 i_sgn sel_7 VDD VSS psel S=2
xdrv_bi2 sel_7 out_7 VDD VSS a_7 drv S=2
xsel_bi1 lo0 lo180 en_8 i_sgn sel_8 VDD VSS psel S=1
xsel_bi1_load lo0 lo180 en_8 i_sgn sx_8 VDD VSS psel S=1
xdrv_bi1 sel_8 out_8 VDD VSS a_8 drv S=1 WP1=0.58u WN1=1.2u
xdrv_bi1_load sx_8 dx_8 VDD VSS a_8 drv S=1 WP1=0.58u WN1=1.2u
xsel_bq4 lo270 lo90 en_9 q_sgn sel_9 VDD VSS psel S=4
xdrv_bq4 sel_9 out_9 VDD VSS a_9 drv S=4
xsel_bq2 lo270 lo90 en_10 q_sgn sel_10 VDD VSS psel S=2
xdrv_bq2 sel_10 out_10 VDD VSS a_10 drv S=2
xsel_bq1 lo270 lo90 en_11 q_sgn sel_11 VDD VSS psel S=1
xsel_bq1_load lo270 lo90 en_11 q_sgn sx_11 VDD VSS psel S=1
xdrv_bq1 sel_11 out_11 VDD VSS a_11 drv S=1 WP1=0.58u WN1=1.2u
xdrv_bq1_load sx_11 dx_11 VDD VSS a_11 drv S=1 WP1=0.58u WN1=1.2u
.ends
