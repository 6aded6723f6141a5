Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below is a failing case worked by hand through the
plan, its severity, what was changed, and the testbench or run that now covers it. A second
review of the plan added findings 12 to 14, which were also worked by hand and not simulated
by the reviewers. Where a finding is not covered yet, the table says so, and the open item
stands in ``signoff/pending``. Five later reviews follow the first table: one of the first whole
circuit, one of the changes that it led to, one of the drawn core, one of the margin round and
one of the plan change that followed it. A check of the drawn core's layout rules beyond the
sign-off's DRC comes last.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Switches sized from typical saturation current. At ss, 1.08 V and -40 C the rsil falls
       to 0.90 of typical while the saturation current falls to about 0.6, so at 90% swing both
       transistors saturate and the conductance ratio passes 1.6. The ss MOS with best-case
       rsil crossing is worse.
     - high
     - The switch is sized from DC sweeps at ss_cold with worst-case rsil. The transistor takes
       a fifth (NMOS, 18.54 um) and a third (PMOS, 37.08 um) of a 214 ohm unit, wiring included,
       so the ratio stays under 1.6 at ss_cold (1.36 in the CI run of 2026-12-21) and at the
       crossing (1.52, run outside CI).
     - switch_g_ratio row at every corner (switch_dc). The crossings are run outside CI and
       recorded in the design notes.
   * - 2
     - With 25% bottom-plate pulses no choice of R_sw, C_tot or R_opt that keeps 5 dBm at
       ss_hot reaches 12% efficiency there.
     - high
     - The driver stretches each pulse with a weak, long pull-up in its first stage, so the
       bottom plate is high for about 40% of the period at tt (see finding 13).
     - efficiency, pout and pdc rows (fullcode), which also prints the supply split and the
       pulse width.
   * - 3
     - Charge-sharing loss budgeted at 0.5 C V^2 f for a Q edge that leads by a few ps. With
       tau = R_sw C_tot near 20 ps a 3 ps lead costs 0.69 C V^2 f.
     - medium
     - Budgeted from C V^2 f (0.5 + 0.25 exp(-d / tau)), with d set by the stretched pulse.
     - fullcode prints the switch supply, which holds the sharing loss; the split is compared
       with the plan in the design notes.
   * - 4
     - AM-PM sensitivity taken at tt. At ss_hot w R_u C_u is about 11 degrees, so a 25%
       difference between active and idle unit resistance costs about 3 degrees.
     - high
     - Pull-up and pull-down unit resistance kept within 12% at every corner, and the
       LO-to-bottom-plate delay of every cell size kept equal by scaling every device with S.
     - ampm row at every corner; switch_dc prints r_up, r_down and their difference; function
       prints the delay spread between cell sizes.
   * - 5
     - Capacitance-only extraction hides wiring resistance. A thin gate strap on an S = 8 switch
       adds several ps against under 0.2 ps for S = 1, and a long rail adds 0.3 ohm at 125 C.
     - high
     - carray and swrow are drawn and extracted with capacitance only. The resistance of their
       routes, gate buses, taps and slice wiring is computed from the drawn geometry with the
       kit's typical sheet and via resistance, and stands in pa_core as the kit's Rparasitic.
     - ampm and pout rows on the extracted core at every corner. The routes between swrow,
       carray and the drivers are not drawn yet and stay estimates (pending item top_route).
   * - 6
     - No transistor bench sees cell weights. With bi1's controls wired to the 4-unit cell,
       code (+1, 0) gives 4 units and every row still passes.
     - high
     - function adds (+1, -2), (-4, +8) and (+16, -24) and takes the vector error against
       each code's own magnitude after one fitted gain.
     - function_tt and function rows. A copy with bi1's and bi4's enables swapped gave 134% at
       (+1, -2) at tt on the present code set (run once outside CI). A cell with a wrong weight
       in the array is caught by the model's INL row (planted fault bi2_three_units), and a
       wrong allocation in the logic by the logic bench (planted fault q_unary_from_u0).
   * - 7
     - Q+ on LO90 gives Re{(I - jQ) exp(jwt)}, the conjugate constellation, and no row would
       notice.
     - high
     - Q+ selects LO270 and Q- LO90, and the ideal phasor is I + jQ against LO0.
     - function rows; the measurement's tests of phase sign and of a conjugated code. A copy with
       LO90 and LO270 exchanged at every selector gave 917% at (-31, -31) at tt (run once
       outside CI).
   * - 8
     - Register latency ignored, so each window measures ring-up or the previous code.
     - high
     - Codes change on the falling clock edge, the first code is presented during reset, and
       each code's window is counted from its register edge. The plan held each code 10 LO
       periods and measured the last 3; the benches now hold 7 and measure the last one
       (design notes, Bench timing).
     - the measurement's window tests, including a truncated waveform, and every transient
       testbench.
   * - 9
     - ampm_deg near the +-180 degree cut reads a 1 degree spread as 358 degrees.
     - medium
     - The code-31 phase is subtracted, each difference wrapped into (-180, 180], and the spread
       taken after.
     - the measurement test with +179.5 and -179.5 degrees that expects 1.0.
   * - 10
     - A fixed off-chip match detunes against worst-case MIM at ss_hot.
     - medium
     - The match is centred on 1.05 C_tot.
     - pout and efficiency rows at ss_hot.
   * - 11
     - CPU time: a whole-circuit run costs several seconds for each LO period, past the
       30-minute aim.
     - high
     - The first circuit had 30 output flip-flops and held codes 10 periods, and the whole
       sign-off needed about 170 CPU minutes. It now has 14 flip-flops, holds each code 7
       periods and measures one, simulates the switch row's extraction with its parallel
       fingers merged (review of the first circuit, C3), and solves with KLU. The circuit
       faults are aimed at switch_dc and model_inl.
     - CI wall time and CPU time recorded in the README.
   * - 12
     - A binary cell with its sign taken from the other axis passes every function code,
       because its error stays under 10% at magnitude 31. bq1 on the I sign sends (-1, +1)
       as (-1, -1).
     - high
     - function added (-3, +3), (+3, -3) and (+4, -4). They are now replaced by (-7, +3) and
       (+7, -5), where a binary cell with the other axis's sign is also well above 10%
       (review of the changed plan, R1 and R2).
     - function rows. A copy with bq1's sign taken from the I axis gave 22.4% at (-7, +3) at tt on the
       present code set (``signoff sim`` run, then the same deck patched, run once outside CI).
   * - 13
     - A third-period pulse keeps efficiency near 11% at ss_hot for any R_sw, C_tot or R_opt.
       A wider pulse adds no gate or sharing power.
     - high
     - The pulse is set to about 40% at tt and allowed 33% to 50% over corners. R_sw was first
       set near 2.8 ohm (174 ohm a unit) as suggested, and later raised to 3.4 ohm (210 ohm a
       unit) so that faster drivers fit within the 40 mW row (design notes, AM-PM attempts).
       With the drawn wiring the unit is now about 214 ohm.
     - fullcode prints pulse_pct at every corner (39.9% at tt, 34.6% to 48.4% over corners in
       the CI run of 2026-12-21).
   * - 14
     - Strap and route resistance held independent of S gives large cells more delay, because
       the capacitance they drive grows with S (5.8 ps of spread against a 2 ps budget).
     - high
     - Each cell's gate strap, bottom-plate route and supply tap has a resistance inversely
       proportional to S, so resistance times capacitance is the same in every cell. The
       schematic estimates follow this rule, and the drawn core must keep it.
     - function prints the delay spread on the extracted core (at most 1.15 ps, at ss_cold, in
       the CI run). The drawn R times S is
       listed for every cell in the design notes. The gate buses and taps keep it within 11%;
       carray sets each route's R times S from its load so that the route's delay matches.

Review of the first whole circuit
---------------------------------

The first whole circuit was reviewed by running its CI in a fresh clone and reading its
netlists and full-code waveforms. Its findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Efficiency at ss_hot is 12.2% on the schematic, before drawn wiring adds any load. About
       6 mW of the switch supply is not accounted for.
     - high
     - The switch supply was split by simulation: the switch transistors' drain nodes (junction
       and gate-drain overlap) take about 9 mW at tt and the crowbar current under 0.05 mW. Three
       attempts traded switch width, driver and selector for efficiency, and each raised AM-PM at
       ss_cold past the 3 degree row or past the pulse that ss_hot needs (design notes). The drawn
       core adds about 2 mW. Efficiency at ss_hot on the extracted core is 12.1% against 12%, after a 5% narrower
       switch and a match at 9 ohm.
     - efficiency and pdc rows (fullcode); the attempts in the design notes; pending items for
       the rows still missed.
   * - C2
     - The switch's linearity headroom is not spent: the conductance ratio is 1.25 at ss_cold and
       1.39 at the worst crossing, and the switch gates cost about 40% of the supply power.
     - medium
     - A switch 10% narrower (ratio 1.48 at the crossing) raised AM-PM at ss_cold by about
       0.3 degree, so the width was kept. The rsil is 20 ohm a unit shorter to leave room for the
       drawn wiring, which puts the ratio of the switch alone at 1.32 at ss_cold and 1.47 at the
       crossing.
     - switch_g_ratio row; ``make crossings``.
   * - C3
     - CI took 48 to 55 minutes and about 170 CPU minutes. function at ss_cold alone took 45
       minutes, and the extracted core, the model and the flow are still to come.
     - high
     - 14 flip-flops in place of 30 (a period costs 37% less), codes held 8 periods with one
       measured, 10 function codes, and the switch row simulated from its extraction with parallel
       fingers merged (1240 devices would make each period 6.7 times slower).
     - README, CI wall and CPU time.
   * - C4
     - The synthesised logic is netlisted by a hand-written Verilog parser, a quarter of the
       project's code.
     - low
     - flow/json_to_spice.py maps Yosys's JSON netlist onto the kit's subcircuit pin order. On the
       30 flip-flop logic it gave the same connections as the parser.
     - every whole-circuit testbench.
   * - C5
     - No transistor-level mismatch run, and the m={S} devices share one draw a cell.
     - medium
     - A fixed-seed run of 10 samples of switch_dc and ampm at tt, recorded in the design notes.
       The merged switch row and the m={S} selectors and drivers still share one draw a cell, so
       the run overstates their mismatch. carray's units are drawn one by one.
     - design notes, Mismatch; carray's own mismatch row (signoff/carray.toml).

Review of the changed plan
--------------------------

The changes that followed (fixed axis a cell with 14 flip-flops, a 2:1 selector on its axis's
LO pair, a switch 10% narrower, 8-period holds and a new function code set) were reviewed by one
reviewer who had only the specification and the changed plan. The reviewer ran DC sweeps of one
unit, a script over about 170 wiring slips and a hand calculation of the match's ring-down.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With (-7, +7) in place of (-3, +3), (+3, -3) and (+4, -4), Q's binary field is only ever
       111, 000 or 010, so bq1 and bq4 with their enables swapped give 0.0% error.
     - high
     - (-7, +3) and (+7, -5) replace (-7, +7), giving 10 codes.
     - function rows. A copy with bq1's and bq4's enables swapped gave 41.8% at (-7, +3) at
       tt (run once outside CI).
   * - R2
     - In the reduced set, one LO pin of a binary cell on the wrong phase gives only 2.7% to 12.8%,
       and bq1 on the I sign 18.2%.
     - medium
     - The same two codes (16% to 89% for those slips, in the reviewer's script).
     - function rows; the run of finding 12.
   * - R3
     - The plan's budget still uses R_sw of 2.2 ohm at tt, 3.5 ohm at ss_hot and 6.6 mm of
       switch. The unit is 213 ohm at tt (3.44 ohm for the array) and 318 ohm at ss_hot, so
       w R_u C_u is about 17 degrees there and an active-to-idle difference should stay within 8%.
     - medium
     - The design notes state the design point from the measured unit. At ss_hot the pull-up and
       pull-down differ by 0.6%.
     - switch_dc (r_diff_pct); swrow's own row.
   * - R4
     - The ratio row can be read as incremental conductance (dI/dV), as the reference paper's
       model defines output conductance. Read so, the switch gives 2.55 to 2.85 at ss_cold, and
       even one twice as wide stays above 2.
     - medium
     - switch_dc judges the chord conductance, current over the voltage across the unit, which
       sets the source's amplitude at each point of the swing. It prints the incremental ratio
       beside it. The review of the drawn core (D10) settled the reading: the specification's
       model sentence reads DC conductance, so the chord ratio is the row's figure.
     - switch_dc (g_inc_ratio).
   * - R5
     - The hold was set on the step from zero to full code only, and not at ff_cold. After
       (+31, 0) the step to (+1, -2) leaves 13 times that residue.
     - low
     - The function codes run small first, so no step is more than 1.9 times the code it lands
       on. At ff_cold one more settling period moves the phase by 0.040 degree.
     - design notes, Bench timing.
   * - R6
     - Supply power averaged over one LO period misses the flip-flops' clock energy.
     - low
     - None needed: the logic's supply is averaged over a whole clock period from half an LO
       period after its register edge, and the selectors and drivers do not see the clock.
     - the post script's test with a settling logic current.
   * - R7
     - The specification describes a selector that gates one of four phases by axis, enable and
       sign, and unary cells shared between the axes. The 2:1 selector has no axis input.
     - low
     - The 4:1 selector is kept, with each cell's axq tied, because the 2:1 selector cost about
       0.45 degree of AM-PM at ss_cold (design notes, Efficiency attempts).
     - function rows.


Review of the drawn core
------------------------

The first drawn core (carray and swrow extracted, every row signed off) was reviewed by running
its CI in a fresh clone, fullcode at ss_hot with the match moved, ampm at ss_cold with ten
fixed-seed mismatch samples and switch_dc at four corners, and by reading the layout scripts,
the extraction merge, pa_core, the model and its benches, the logic bench and the flow. Every
fix below was then run as the last column says; the figures are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The harness presented 9.0 ohm to the array, outside the 7.5 to 8.5 ohm of the
       specification's "about 8 ohms". The same circuit gave 12.13% at ss_hot at 9.0 ohm,
       12.01% at 8.5 and 11.83% at 8.0, so the efficiency row was met only outside the
       specification's match.
     - high
     - The match presents 8.5 ohm (6.063 nH, 2.324 ohm, 9.267 pF). The efficiency was found in
       the circuit: the rsil 1 um wide at the same resistance, the pull-up rsil 5% shorter and
       the driver's last PMOS weaker, 12.16% at ss_hot. At 8.0 ohm the same design gives
       11.97%, so the row holds at the 8.5 ohm end of the range only. The 13% target is
       missed.
     - efficiency, pout and pdc rows at every corner; the attempts in the design notes, Margin
       at the specification's conditions.
   * - D2
     - pa_core carried a flat 3 fF a unit for the swrow-to-carray routes, which run up to
       180 um, and a route's fringe capacitance does not shrink with S: 14 to 17 fF a unit for
       bi1 and bq1. The gate routes carried no capacitance.
     - high
     - The row is reordered with the binary cells in the middle, carray is centred over it and
       draws every route down to swrow's pins, which it abuts. Each route's R times S and load
       are set for equal delay at the typical and high interconnect corners (within 0.30 and
       0.23 ps). The drivers are drawn now as drvrow: each driver slice meets its switch slice's
       gate bus on a stub at the shared edge, so the gate routes are drawn and extracted, their
       resistance from the drawn geometry (3.5 ohm times S for a unary cell).
     - ampm at every corner on the drawn routes; carray's weight rows; drvrow's LVS.
   * - D3
     - Every Rparasitic was typical at every corner, while the kit's high-resistance
       interconnect gives about 1.6 times the route resistance.
     - medium
     - The lock's corners carry ``wiring``, and every Rparasitic in pa_core is written for the
       typical, high and low corner and picks one from it.
     - pout, efficiency and ampm at ss_hot and ss_cold; the model reads the same values.
   * - D4
     - swrow's VDD was one TopMetal1 strip fed from one end: 0.38 ohm end to end and up to
       28 mV of code-dependent droop at the far end.
     - medium
     - A TopMetal2 VDD strip joins the TopMetal1 one through TopVia2 in every slice, and VDD
       and VSS have pins at both ends: 0.150 ohm end to end, 0.0125 ohm lumped in pa_core.
     - fullcode and ampm on the drawn core.
   * - D5
     - flow/merge_parallel.py dropped every floating net, so an untapped strap would vanish
       before every whole-circuit run, and LVS does not flag floating metal.
     - medium
     - The merge fails unless every dropped net is an rsil body, matched to the rsil whose ends
       it couples to most, with at least 80% of its capacitance on that rsil and one body for
       each device.
     - pytest cases with a floating strap and a misplaced body (both fail) and a clean row.
   * - D6
     - ampm at ss_cold with ten fixed-seed samples missed 3 degrees in six of ten. The notes
       said m={S} overstates the drivers' and selectors' mismatch by sqrt(S ng), but the kit
       divides threshold and mobility mismatch by sqrt(m w l).
     - high
     - Not fixed. On the final design five of ten samples miss 3 degrees (2.24 to 3.95, nominal
       2.67). The notes now say that m={S} overstates only the absolute width and length terms,
       which doubles the unary cells' phase spread, while the 1-unit cells, which set the
       spread, are drawn exactly. More area in the small cells' drivers would cost about 1 mW.
     - ampm at ss_cold and fullcode at ss_hot with ten samples, outside CI (design notes,
       Mismatch); pending item margin_ampm_mismatch.
   * - D7
     - The model was compared with the transistors at full code only, while the transistors'
       amplitude bows and their phase spreads 1.65 degrees over the diagonal codes.
     - medium
     - The model bench runs a stepped transient of the diagonal codes at its own corner and
       prints the model's error at codes 3, 8, 16 and 31 in LSB and degrees, and a second ACLR
       with the transistors' measured AM-AM and AM-PM applied. The cause of the bow is not
       modelled, and the datasheet says what INL and ACLR cover.
     - model bench at every corner (error_lsb, error_deg, aclr_ampm_db).
   * - D8
     - The model's negative codes mirrored the positive ones, and one mismatch sample drew the
       switch row anew in each of its decks.
     - medium
     - The drive transient runs both signs, and the row's sweeps and transients run in one
       deck, so a sample draws the row once.
     - model_inl with ten samples.
   * - D9
     - The flow was constrained at 8 ns while every bench clocks the logic at f_LO/7
       (7.65 ns).
     - low
     - The flow is constrained at 7.650 ns, and its script refuses a period that differs from
       the benches' by 1 ps or more.
     - flow bench (setup and hold slack rows).
   * - D10
     - crsw's comment said the transistors stay in triode at 90% swing at ss_cold, where the
       incremental conductance ratio is 3.21.
     - low
     - The comment and the design notes now say that the chord ratio (current over voltage)
       is the row's figure, as the specification's model sentence reads it, and that the
       transistors leave triode. switch_dc prints the incremental ratio beside it, and the
       datasheet gives both.
     - switch_dc (g_ratio, g_inc_ratio).

Review of the margin round
--------------------------

The design of the margin round (the match at 8.5 ohm, the wiring at its corner, the routes
drawn) was reviewed by running its CI in a fresh clone, fullcode at ss_hot and ampm at ss_cold on
ten fixed seeds that the project had not run, fullcode at ss_hot and tt with the match re-centred
for 7.5 ohm, and by reading the full-code waveforms at the four corners, pa_core, the driver, the
model's agreement figure and the supply split. What was done is in the design notes, sections
Driver energy by stage, Phase selector, Small cells, Model and Mismatch.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - The model's agreement at ss_hot was 0.493 dB against the 0.5 dB row. The model left
       out the switch while its gate moves, and under mismatch its decks and the stepped
       transient drew different devices, so four samples of ten passed 0.5 dB.
     - high
     - A forced-plate block run found the cause (the switch while its gate moves, which pushes
       the I and Q halves apart, and the routes' temperature coefficient). The model now solves
       the array over the period with each switch from its DC table over gate and output
       voltage and its capacitances, each gate driven by its own driver, and every analysis of
       a corner or sample runs in one ngspice session, so the model and the transistors share
       one draw.
     - model row at every corner; model at ss_hot with ten samples on the netlist of record,
       outside CI.
   * - M2
     - The efficiency row held only at the 8.5 ohm end of "about 8 ohms": 12.16% at 8.5,
       11.97% at 8.0 and 11.74% at 7.5 ohm. The selectors and drivers burnt about
       2.0 C_g VDD^2 f at ss_hot.
     - high
     - A ledger of each stage's supply against its load put the structure's overhead in the
       4:1 selector (1.3 mW at ss_hot) and little in the drivers. The 2:1 selector saves
       0.53 mW. At ss_hot the design gives 12.01%, 12.25% and 12.44% at 7.5, 8.0 and 8.5 ohm.
       The 12.5% target at 8.0 ohm is missed, and the harness stays at 8.5 ohm.
     - fullcode at ss_hot with the match at 7.5, 8.0 and 8.5 ohm (design notes); pending item
       margin_efficiency.
   * - M3
     - AM-PM at ss_cold under mismatch as the benches drew it (m={S}) passed 3 degrees in five
       samples of ten, and eight of ten on a second set of seeds.
     - high
     - The mismatch of record is drawn slice by slice (``make mismatch``). The benches' 20 ps
       step read AM-PM 0.6 degree high and now holds 10 ps. bi1 and bq1 have a second slice of
       their selector and first driver stage.
     - ampm at ss_cold, ten samples on the netlist of record, outside CI.
   * - M4
     - Efficiency at ss_hot under mismatch: one sample of ten below 12%.
     - medium
     - As M2.
     - fullcode at ss_hot, ten samples on the netlist of record, outside CI.
   * - M5
     - Read, no fault: the plates sit 0.3 to 0.4 V off the rail under load at the slow
       corners, and dip when the other half falls.
     - none
     - None needed. Both are conduction and I/Q charge sharing, which the supply split carries.
     - fullcode waveforms.

Review of the plan change after the margin round
------------------------------------------------

The change (stage ledger, driver and selector structure, small cells, mismatch drawn slice by
slice, the model's switch edges) was reviewed by one reviewer who read the specification, the
plan, the design notes, pa_core and the leaf schematics; nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - A sharp-edged stretch sized to a 30% to 36% pulse loses 0.7 to 0.9 dB at ss_hot, where
       the output power rests on the 50% pulse.
     - high
     - Pulse window: at least 46% at ss_hot, at most 43% at tt, at most 55% at every corner and
       crossing. The sharp stretch was tried and not kept (it cost power). The 2:1 selector
       keeps the window: 48.8% at ss_hot, 40.4% at tt, 44.2% at ss_cold and 35.1% at ff_cold.
     - fullcode's pulse_pct at the four corners and at the crossings.
   * - S2
     - Structure wins about 1.1 mW at ss_hot where 12.5% at 8.0 ohm needs 1.22 mW, and the small
       cells and a delay line cost some of it back.
     - high
     - The ledger came first and booked every lever. It showed 0.53 mW won in the selector and
       the small cells costing 0.18 mW, and the harness stays at 8.5 ohm.
     - design notes, Driver energy by stage; fullcode at ss_hot at three matches.
   * - S3
     - Small cells rebuilt at the same delay with longer channels or a dummy load matched at one
       corner drift by 2 to 4 ps a percent.
     - high
     - The extra slices are identical unit slices. Joined at the second stage's output they did
       not track (4 to 8.5 ps at ss_cold, from the Miller charge of an open copy of the last
       stage), so they are joined at the first stage's output, which tracks.
     - function's delay spread at the four corners in CI and at the crossings.
   * - S4
     - A quasi-static term from DC sweeps and one open-output gate waveform carries neither
       charge effects nor code dependence, and cannot tell u0 from u3.
     - medium
     - The forced-plate block run reproduced the transistors' plates within 0.003 dB and 0.06
       degree and found the cause first. The model's term is driven by every cell's own gate
       and solved with the array over the period, so it sees the code.
     - model row at every corner, with the diagonal errors printed.
   * - S5
     - A netlist of separate slices is not the layout: swrow's drain bars join a cell's slices.
     - medium
     - Every m={S} and merged device is expanded into S instances on the same nodes, so a
       cell's inner nodes stay joined. signoff's LVS of the split row against swrow's schematic
       matches, and the nominal figures of the two netlists agree to within the solver's
       tolerance. drvrow joins every inner node of a cell's slices on straps. bi1's and bq1's
       extra slices are stacked under their own cell, with selectors of their own, and join it
       at the first stage's output: joined at every inner net through the stack they ran 40 to
       80 ps late, and as drawn they are still 2 to 6 ps off (drvrow's delay row, pending).
     - tests/test_slices.py; the nominal comparison in the design notes; drvrow's LVS and its
       delay row.

Layout rules beyond the sign-off's DRC
--------------------------------------

The drawn core of commit f1b70c7 was checked from a clean checkout against the kit's layout
rules, outside the sign-off, whose KLayout deck does not report the wide-line space rows.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - swrow's pin stack of each 8-slice cell ends 0.21 um from a slice's output stack at both
       ends, on Metal3 to Metal5 over a 1.6 um run: 12 places a layer on M3.e, M4.e and M5.e
       (0.24 um beside a line wider than 0.39 um), seen in both swrow's and drvrow's
       configurations.
     - high
     - The pin stack stops 0.25 um short of a slice stack that it does not join, 0.04 um off each
       end with the same number of cuts (design notes, Drawn core, swrow).
     - tests/test_layout.py: M1.e, M1.f, Mn.e, Mn.f and TM2.bR on carray, swrow and drvrow, and
       the planted swrow_pin_stack_beside_slice_stack found at the 12 places a layer.
