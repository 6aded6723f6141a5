.func wired(typical, high, low) {wiring > 0.5 ? high : (wiring < -0.5 ? low : typical)}

.subckt pa_core VDD_SW VDD_DRV VDD_DIG VSS lo0 lo90 lo180 lo270 clk rst_n i_s i_m_4 i_m_3 i_m_2 i_m_1 i_m_0 q_s q_m_4 q_m_3 q_m_2 q_m_1 q_m_0 top
.include swrow.spice
.include carray.spice
.include ../build/logic/code_logic.spice

* code logic
xlogic VDD_DIG VSS clk rst_n i_s i_m_4 i_m_3 i_m_2 i_m_1 i_m_0 q_s q_m_4 q_m_3 q_m_2 q_m_1 q_m_0
+ en_11 en_10 en_9 en_8 en_7 en_6 en_5 en_4 en_3 en_2 en_1 en_0 i_sgn q_sgn
+ code_logic

* lo distribution, estimated wire loads
xclo0 lo0 VSS cparasitic C=40f
xclo90 lo90 VSS cparasitic C=40f
xclo180 lo180 VSS cparasitic C=40f
xclo270 lo270 VSS cparasitic C=40f

* selectors and drivers: each cell's axis is fixed, so its selector sees only that axis's
* two phases (lo0 and lo180 for u0 to u2 and bi, lo270 and lo90 for u3 to u5 and bq)
* bi1 and bq1 have a second selector slice and a second driver that shares the first stage's
* output, so the mismatch of the selector and first stage is averaged over two slices. The
* second driver's own stages 2 and 3 are its load, a copy of what the real first stage drives,
* and its output dx is left open. Joining at stage 2's output instead put bi1 4 to 8 ps off
* the other cells at ss_cold, because an open copy of the last stage loads its input with more
* Miller charge than the real one, which drives the switch gate.
xsel_u0 lo0 lo180 en_0 i_sgn sel_0 VDD_DRV VSS psel S=8
xdrv_u0 sel_0 gd_0 VDD_DRV VSS da_0 drv S=8
xsel_u1 lo0 lo180 en_1 i_sgn sel_1 VDD_DRV VSS psel S=8
xdrv_u1 sel_1 gd_1 VDD_DRV VSS da_1 drv S=8
xsel_u2 lo0 lo180 en_2 i_sgn sel_2 VDD_DRV VSS psel S=8
xdrv_u2 sel_2 gd_2 VDD_DRV VSS da_2 drv S=8
xsel_u3 lo270 lo90 en_3 q_sgn sel_3 VDD_DRV VSS psel S=8
xdrv_u3 sel_3 gd_3 VDD_DRV VSS da_3 drv S=8
xsel_u4 lo270 lo90 en_4 q_sgn sel_4 VDD_DRV VSS psel S=8
xdrv_u4 sel_4 gd_4 VDD_DRV VSS da_4 drv S=8
xsel_u5 lo270 lo90 en_5 q_sgn sel_5 VDD_DRV VSS psel S=8
xdrv_u5 sel_5 gd_5 VDD_DRV VSS da_5 drv S=8
xsel_bi4 lo0 lo180 en_6 i_sgn sel_6 VDD_DRV VSS psel S=4
xdrv_bi4 sel_6 gd_6 VDD_DRV VSS da_6 drv S=4
xsel_bi2 lo0 lo180 en_7 i_sgn sel_7 VDD_DRV VSS psel S=2
xdrv_bi2 sel_7 gd_7 VDD_DRV VSS da_7 drv S=2
xsel_bi1 lo0 lo180 en_8 i_sgn sel_8 VDD_DRV VSS psel S=2
xdrv_bi1 sel_8 gd_8 VDD_DRV VSS da_8 drv S=1
xdrv_bi1_load sel_8 dx_8 VDD_DRV VSS da_8 drv S=1
xsel_bq4 lo270 lo90 en_9 q_sgn sel_9 VDD_DRV VSS psel S=4
xdrv_bq4 sel_9 gd_9 VDD_DRV VSS da_9 drv S=4
xsel_bq2 lo270 lo90 en_10 q_sgn sel_10 VDD_DRV VSS psel S=2
xdrv_bq2 sel_10 gd_10 VDD_DRV VSS da_10 drv S=2
xsel_bq1 lo270 lo90 en_11 q_sgn sel_11 VDD_DRV VSS psel S=2
xdrv_bq1 sel_11 gd_11 VDD_DRV VSS da_11 drv S=1
xdrv_bq1_load sel_11 dx_11 VDD_DRV VSS da_11 drv S=1

* wiring, which the capacitance-only extraction leaves out, at the interconnect corner that
* wiring selects (typical, the kit's high corner, its low corner)
* gate: swrow's gate bus, and 2/S ohm and 1 fF a slice for the driver's route to it (about
* 10 um of 0.6 um Metal2 a slice, not drawn yet)
* plate: carray's drawn route down to swrow's pins, and 10.3/S ohm at typical for the wiring
* inside swrow's slices (mean of its pull-up and pull-down sides), scaled to the other corners
* by the drawn geometry's ratios
* rails: swrow's VDD and VSS, both fed from both ends of the row, lumped for current spread
* evenly along it

xrg_u0 gd_0 g_0 Rparasitic R={wired(0.791, 1.178, 0.588)}
xcg_u0 g_0 VSS cparasitic C=8f
xrb_u0 bs_0 bp_0 Rparasitic R={wired(3.056, 4.682, 2.206)}
xrg_u1 gd_1 g_1 Rparasitic R={wired(0.791, 1.178, 0.588)}
xcg_u1 g_1 VSS cparasitic C=8f
xrb_u1 bs_1 bp_1 Rparasitic R={wired(3.062, 4.679, 2.219)}
xrg_u2 gd_2 g_2 Rparasitic R={wired(0.791, 1.178, 0.588)}
xcg_u2 g_2 VSS cparasitic C=8f
xrb_u2 bs_2 bp_2 Rparasitic R={wired(3.179, 4.894, 2.290)}
xrg_u3 gd_3 g_3 Rparasitic R={wired(0.791, 1.178, 0.588)}
xcg_u3 g_3 VSS cparasitic C=8f
xrb_u3 bs_3 bp_3 Rparasitic R={wired(3.215, 4.937, 2.320)}
xrg_u4 gd_4 g_4 Rparasitic R={wired(0.791, 1.178, 0.588)}
xcg_u4 g_4 VSS cparasitic C=8f
xrb_u4 bs_4 bp_4 Rparasitic R={wired(3.305, 5.145, 2.356)}
xrg_u5 gd_5 g_5 Rparasitic R={wired(0.791, 1.178, 0.588)}
xcg_u5 g_5 VSS cparasitic C=8f
xrb_u5 bs_5 bp_5 Rparasitic R={wired(3.303, 5.124, 2.364)}
xrg_bi4 gd_6 g_6 Rparasitic R={wired(1.468, 2.098, 1.112)}
xcg_bi4 g_6 VSS cparasitic C=4f
xrb_bi4 bs_6 bp_6 Rparasitic R={wired(5.606, 9.180, 3.803)}
xrg_bi2 gd_7 g_7 Rparasitic R={wired(2.550, 3.682, 1.919)}
xcg_bi2 g_7 VSS cparasitic C=2f
xrb_bi2 bs_7 bp_7 Rparasitic R={wired(8.338, 14.247, 5.473)}
xrg_bi1 gd_8 g_8 Rparasitic R={wired(4.710, 6.941, 3.512)}
xcg_bi1 g_8 VSS cparasitic C=1f
xrb_bi1 bs_8 bp_8 Rparasitic R={wired(20.986, 32.428, 15.088)}
xrg_bq4 gd_9 g_9 Rparasitic R={wired(1.468, 2.098, 1.112)}
xcg_bq4 g_9 VSS cparasitic C=4f
xrb_bq4 bs_9 bp_9 Rparasitic R={wired(5.763, 9.366, 3.930)}
xrg_bq2 gd_10 g_10 Rparasitic R={wired(2.550, 3.682, 1.919)}
xcg_bq2 g_10 VSS cparasitic C=2f
xrb_bq2 bs_10 bp_10 Rparasitic R={wired(8.737, 14.790, 5.780)}
xrg_bq1 gd_11 g_11 Rparasitic R={wired(4.710, 6.941, 3.512)}
xcg_bq1 g_11 VSS cparasitic C=1f
xrb_bq1 bs_11 bp_11 Rparasitic R={wired(20.986, 32.428, 15.088)}

* switch row and array
xrvdd VDD_SW vdd_row Rparasitic R={wired(0.0125, 0.0159, 0.0088)}
xrvss vss_row VSS Rparasitic R={wired(0.031, 0.041, 0.021)}
xrow g_11 g_10 g_9 g_8 g_7 g_6 g_5 g_4 g_3 g_2 g_1 g_0 bs_11 bs_10 bs_9 bs_8 bs_7 bs_6 bs_5 bs_4 bs_3 bs_2 bs_1 bs_0 vdd_row vss_row swrow
xarray bp_11 bp_10 bp_9 bp_8 bp_7 bp_6 bp_5 bp_4 bp_3 bp_2 bp_1 bp_0 top VSS carray
xctop top VSS cparasitic C=100f
.ends
