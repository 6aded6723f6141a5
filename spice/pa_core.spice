.func wired(typical, high, low) {wiring > 0.5 ? high : (wiring < -0.5 ? low : typical)}

.subckt pa_core VDD_SW VDD_DRV VDD_DIG VSS lo0 lo90 lo180 lo270 clk rst_n i_s i_m_4 i_m_3 i_m_2 i_m_1 i_m_0 q_s q_m_4 q_m_3 q_m_2 q_m_1 q_m_0 top
.include drvrow.spice
.include swrow.spice
.include carray.spice
.include ../build/logic/code_logic.spice

* code logic
xlogic VDD_DIG VSS clk rst_n i_s i_m_4 i_m_3 i_m_2 i_m_1 i_m_0 q_s q_m_4 q_m_3 q_m_2 q_m_1 q_m_0
+ en_11 en_10 en_9 en_8 en_7 en_6 en_5 en_4 en_3 en_2 en_1 en_0 i_sgn q_sgn
+ code_logic

* the logic's routes to drvrow's south edge, estimated: the flow places the logic on its own,
* so an enable runs about 120 um of Metal2 to its cell and a sign about 40 um to the middle
xcen_0 en_0 VSS cparasitic C=20f
xcen_1 en_1 VSS cparasitic C=20f
xcen_2 en_2 VSS cparasitic C=20f
xcen_3 en_3 VSS cparasitic C=20f
xcen_4 en_4 VSS cparasitic C=20f
xcen_5 en_5 VSS cparasitic C=20f
xcen_6 en_6 VSS cparasitic C=20f
xcen_7 en_7 VSS cparasitic C=20f
xcen_8 en_8 VSS cparasitic C=20f
xcen_9 en_9 VSS cparasitic C=20f
xcen_10 en_10 VSS cparasitic C=20f
xcen_11 en_11 VSS cparasitic C=20f
xci_sgn i_sgn VSS cparasitic C=8f
xcq_sgn q_sgn VSS cparasitic C=8f

* selectors and drivers
xdrvrow row_lo0 row_lo90 row_lo180 row_lo270
+ en_11 en_10 en_9 en_8 en_7 en_6 en_5 en_4 en_3 en_2 en_1 en_0 i_sgn q_sgn
+ gd_11 gd_10 gd_9 gd_8 gd_7 gd_6 gd_5 gd_4 gd_3 gd_2 gd_1 gd_0 vdd_drvrow vss_drvrow
+ drvrow

* wiring, which the capacitance-only extraction leaves out, at the interconnect corner that
* wiring selects (typical, the kit's high corner, its low corner)
* gate: each driver slice abuts its switch slice, so a slice's gate is fed through the driver's
* output column, swrow's stub and gate bus and the switch's own gate feeds (3.5 ohm times S for
* the unary cells and 3.8 to 3.9 for the binary ones at typical)
* plate: carray's drawn route down to swrow's pins, and 10.3/S ohm at typical for the wiring
* inside swrow's slices (mean of its pull-up and pull-down sides), scaled to the other corners
* by the drawn geometry's ratios
* rails: swrow's and drvrow's VDD and VSS, each fed from both ends of its row, lumped for
* current spread evenly along it
* lo: each LO pin's TopMetal2 line, fed in the middle of drvrow, and a tap down to each slice,
* lumped so that the mean tap's delay is that of the line (the taps' spread is under 0.1 ps)

xrlo0 lo0 row_lo0 Rparasitic R={wired(1.57, 2.60, 0.99)}
xrlo90 lo90 row_lo90 Rparasitic R={wired(1.57, 2.60, 0.99)}
xrlo180 lo180 row_lo180 Rparasitic R={wired(1.57, 2.60, 0.99)}
xrlo270 lo270 row_lo270 Rparasitic R={wired(1.57, 2.60, 0.99)}

xrg_u0 gd_0 g_0 Rparasitic R={wired(0.433, 0.696, 0.306)}
xrb_u0 bs_0 bp_0 Rparasitic R={wired(3.056, 4.682, 2.206)}
xrg_u1 gd_1 g_1 Rparasitic R={wired(0.433, 0.696, 0.306)}
xrb_u1 bs_1 bp_1 Rparasitic R={wired(3.062, 4.679, 2.219)}
xrg_u2 gd_2 g_2 Rparasitic R={wired(0.433, 0.696, 0.306)}
xrb_u2 bs_2 bp_2 Rparasitic R={wired(3.179, 4.894, 2.290)}
xrg_u3 gd_3 g_3 Rparasitic R={wired(0.433, 0.696, 0.306)}
xrb_u3 bs_3 bp_3 Rparasitic R={wired(3.215, 4.937, 2.320)}
xrg_u4 gd_4 g_4 Rparasitic R={wired(0.433, 0.696, 0.306)}
xrb_u4 bs_4 bp_4 Rparasitic R={wired(3.305, 5.145, 2.356)}
xrg_u5 gd_5 g_5 Rparasitic R={wired(0.433, 0.696, 0.306)}
xrb_u5 bs_5 bp_5 Rparasitic R={wired(3.303, 5.124, 2.364)}
xrg_bi4 gd_6 g_6 Rparasitic R={wired(0.953, 1.498, 0.685)}
xrb_bi4 bs_6 bp_6 Rparasitic R={wired(5.606, 9.180, 3.803)}
xrg_bi2 gd_7 g_7 Rparasitic R={wired(1.965, 3.065, 1.420)}
xrb_bi2 bs_7 bp_7 Rparasitic R={wired(8.338, 14.247, 5.473)}
xrg_bi1 gd_8 g_8 Rparasitic R={wired(3.930, 6.130, 2.840)}
xrb_bi1 bs_8 bp_8 Rparasitic R={wired(20.986, 32.428, 15.088)}
xrg_bq4 gd_9 g_9 Rparasitic R={wired(0.953, 1.498, 0.685)}
xrb_bq4 bs_9 bp_9 Rparasitic R={wired(5.763, 9.366, 3.930)}
xrg_bq2 gd_10 g_10 Rparasitic R={wired(1.965, 3.065, 1.420)}
xrb_bq2 bs_10 bp_10 Rparasitic R={wired(8.737, 14.790, 5.780)}
xrg_bq1 gd_11 g_11 Rparasitic R={wired(3.930, 6.130, 2.840)}
xrb_bq1 bs_11 bp_11 Rparasitic R={wired(20.986, 32.428, 15.088)}

* switch row and array
xrvdd VDD_SW vdd_row Rparasitic R={wired(0.0125, 0.0159, 0.0088)}
xrvss vss_row VSS Rparasitic R={wired(0.031, 0.041, 0.021)}
xrvdrv VDD_DRV vdd_drvrow Rparasitic R={wired(0.0332, 0.0446, 0.0217)}
xrvsd vss_drvrow VSS Rparasitic R={wired(0.127, 0.162, 0.089)}
xrow g_11 g_10 g_9 g_8 g_7 g_6 g_5 g_4 g_3 g_2 g_1 g_0 bs_11 bs_10 bs_9 bs_8 bs_7 bs_6 bs_5 bs_4 bs_3 bs_2 bs_1 bs_0 vdd_row vss_row swrow
xarray bp_11 bp_10 bp_9 bp_8 bp_7 bp_6 bp_5 bp_4 bp_3 bp_2 bp_1 bp_0 top VSS carray
xctop top VSS cparasitic C=100f
.ends
