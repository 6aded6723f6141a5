Design notes
============

These notes keep the design point, every design failure met so far with its cause and fix, and
the measured power budget. Figures name the run that made them. *Scratch decks* are copies of a
testbench's own deck, made by ``signoff sim`` and changed by hand (a corner, a size, a probe) and
run in ngspice outside the project; they are not part of it. *Extracted* means the whole circuit
with carray and swrow simulated from their drawn layouts, extracted with capacitance only, as
``signoff/dubscpa.toml`` sets it; *schematic* means the leaf-cell schematics with estimated wire
loads.

Design point
------------

The array is 62 units of 145 fF (9.13 pF extracted at tt), driven through a constant-resistance
switch of about 214 ohm a unit at tt, wiring included, into an off-chip L-match of 6.15 nH
(Q = 15, 2.36 ohm) and 8.89 pF, centred on 1.05 C_tot for about 9 ohm at the array (8.5 ohm in
the first circuit, Efficiency attempts). At ss_hot the unit is about 318 ohm (5.1 ohm for the
array) and w R_u C_u is about 17 degrees. The drivers stretch each 25% LO pulse to about 40% of
the period at tt.

Every device in psel, drv and crsw is a unit device with ``m={S}``, so a cell of S units is S
parallel unit slices and its delay and RC product do not depend on S. The drawn gate buses, taps
and routes keep resistance times S close to equal in every cell (Wiring resistance, below).

Each cell's axis is fixed. A magnitude needs at most three unary cells, so u0 to u2 only ever
serve I and u3 to u5 only ever serve Q. The code logic registers the 12 enables and one sign for
each axis (14 flip-flops), and pa_core ties each selector's axq and wires its sign from its
axis's register. The selector is still the 4:1 gate of the first circuit.

Switch sizing
-------------

The switch was sized from DC sweeps at ss, 1.08 V, -40 C with worst-case rsil, as the plan's
review asked. The transistors take about a fifth (NMOS) and a third (PMOS) of the unit, so the
unit's DC conductance (current over voltage, as the specification's ratio row reads it) changes
little over the 10% to 90% swing. The transistors do not stay in triode over the whole swing at
ss_cold, which shows in the incremental ratio below. The rsil is about 20 ohm a unit shorter
than the first circuit's, because the drawn wiring adds about that much in series (Wiring
resistance), and the transistors are 5% narrower (Efficiency attempts).

=========  ========  ========  ==========  ==========  ============  ===========
Side       MOS       rsil      g ratio tt  ss_cold     ss, bcs rsil  R tt, ohm
=========  ========  ========  ==========  ==========  ============  ===========
pull-up    37.08 um  36.6 um   1.12        1.36        1.52          194
pull-down  18.54 um  42.6 um   1.08        1.31        1.52          192
=========  ========  ========  ==========  ==========  ============  ===========

Figures from a scratch DC sweep of one crsw unit (rsil 2 um wide, output 10% to 90% of VDD),
without the wiring, which is linear and lowers the ratio of the whole cell. switch_dc prints the
project's figure, the worst over all four cell sizes and both states, and the ratio of the
incremental conductance dI/dV beside it (1.45 at tt and 3.21 at ss_cold, pending item
g_ratio_incremental, review of the changed plan R4).

Supply split at tt
------------------

A scratch copy of the first circuit's fullcode deck at tt, with 0 V sources around each device of
u0's switch and each stage of its driver, gave the split below for that 8-unit cell, scaled to
the 62 units. The crowbar current is the overlap of the pull-up and pull-down currents.

=====================================================  ==============
Term                                                   mW (62 units)
=====================================================  ==============
switch drain nodes dp (junction, gate-drain overlap)   6.0
switch drain nodes dn                                  3.4
crowbar through both sides of the switch               0.04
driver last stage, with the switch gates               9.6
driver second stage                                    3.3
selectors                                              2.0
driver first stage                                     0.8
=====================================================  ==============

So about 19 mW of the 38 mW scale with the switch width, and the crowbar is negligible because
each side's rsil limits it. The rest of the switch supply is the match, the switch conduction and
the charge sharing between the I and Q halves.

Failures and fixes
------------------

Stretch stage stuck high
   The first driver had a 1 um long, 0.3 um wide pull-up in its first stage. It could not
   recharge its node within a period, and the bottom plate stayed high all period (a scratch
   deck of the whole array without logic, tt). The pull-up was cut to 0.33 um long (0.5 um wide
   in the final design), which stretches the pulse to 40% at tt and 48% at ss_hot
   (``signoff run``).

Pull-up rsil on the wrong body
   The first crsw schematic tied the pull-up rsil's third terminal to VDD. The rsil lies on
   field oxide over the p-substrate, so that terminal is VSS for both resistors, and the
   schematic was changed before any whole-circuit run.

Large cells faster than small ones
   With every device scaled by its finger count (ng = n S), the S = 8 cell was 25 ps ahead of
   the S = 1 cell, 14 ps in psel and 10 ps in drv (cell bench, tt). The source and drain edge
   geometry of a multi-finger device does not scale with the finger count. Every device is now
   a unit device with ``m={S}``. The two cells then match within 0.3 ps, and function prints a
   delay spread of 0.49 ps at tt and at most 1.86 ps, at ss_cold, against a 2 ps budget
   (``signoff run``).

Decode gates doubled the run time
   The first selector decoded with 3-input AND gates (60 transistors a cell). Those gates alone
   took half the CPU time of a whole-circuit period. The selector was rewritten with complex
   gates, and the decode kept to what the symmetry below needs.

Supply power over 40 mW
   The first whole circuit (pull-up 60 um, last driver stage 10/5 um) drew 41.2 mW at tt,
   where the specification allows 40 mW. The pull-up was cut to 50 um and the last driver stage
   to 8/4 um, which gave 38.9 mW in the first whole-circuit run (``signoff run``, tt).

Logic power read negative
   Averaged over the 3-period window, the logic supply read -0.011 mW, because the window
   takes part of one clock edge's charge and none of another's. The logic is now averaged over
   one whole clock period that starts half an LO period after its register edge.

Phase paths of the selector differed by 33 ps
   The first whole-circuit function run missed its 10% limit at tt (10.5% at (-31, -31)). The
   selector of 34 transistors had a different delay for each LO phase: 153, 140, 160 and
   173 ps from lo0, lo180, lo270 and lo90 to sel (cell bench, tt). Three causes were found.
   In the pull-up stack of each AOI22 the two LO inputs sit at different positions, so for one
   sign the stack's middle node hangs on the output. The pull-down stack of the axis OAI22 has
   the same fault between the axes. The AOI of the unselected axis still follows its LO, and
   for one axis that LO switches at the same instant as the selected one. The selector now
   decodes the four phases one-hot (NOR2), so only the chosen LO can move an AOI output. Every series
   stack whose inputs must match is drawn twice in parallel, once in each order. The four paths
   then match within 0.2 ps, and function gives 3.7% at tt (2.85% in the final design).

AM-PM at ss_cold
   With the symmetric selector, ampm gave 2.56, 2.61, 3.43 and 1.15 degrees at tt, ss_hot,
   ss_cold and ff_cold (``signoff run``, attempt 1 below). The phase of the large codes leads,
   and grows with the output amplitude. The quick AM-PM bench at ss_cold separated the causes.
   With ideal switches and linear resistors in place of crsw it gave 0.26 degree. With
   linear resistors in place of rsil but the real transistors it gave 3.89 degrees, the same as
   the real switch (3.79). A last driver stage 1.6 times wider gave 3.28, and last two stages 4
   times wider gave 2.24. These runs point to the switch transistors while their gates move.
   The reading that fits them is that during the edge the turning-on transistor is in
   saturation and acts as a current source, so the top plate's displacement current, which
   grows with the output amplitude, shifts the bottom plate's edge. A faster gate edge shortens
   that time, at the cost of driver power, which the 40 mW row at tt bounds. The attempts are
   recorded below.

Array admittance read as zero
   The model's AC deck first set each source with ``alter @vn_$node[acmag]``. ngspice did not
   expand the variable inside the device reference and changed nothing, without an error, so
   every current was zero and the INL came out as nan. The reference is now written
   ``@vn_{$node}[acmag]``, and the model rejects an array node that shows no capacitance.

Description line read as a figure
   model_inl first printed "I axis at Q = 0" on its description line, and signoff took the text
   before the equals sign as a figure with no value. Description lines now carry no equals sign.

Model drive window
   The model's driver transient was first cut to 2.8 ns with its window from 1.5 periods, which
   matched the third period at tt. At ss_cold the Q cells' first pulse, on LO270 at 1.6 periods,
   ends after 2.5 periods, so the window lost the tail that a steady period wraps round, and
   the model's full-code output fell 0.88 dB (agree_db 0.46 in place of 0.42). The window is
   back at the third period, which a 5.5 ns scratch run at ss_cold matched to 0.01% in
   amplitude and 0.01 degree in phase for every later period.

AM-PM attempts
--------------

All three use the symmetric selector. Quick AM-PM bench figures are at ss_cold, power at tt.

=  ============================================  ==============  ==========  ======================
#  Change                                        AM-PM ss_cold   Power tt    Outcome
=  ============================================  ==============  ==========  ======================
1  unit 174 ohm, driver 8/4 um                   3.79 (3.43 in   38.9 mW     ampm missed at ss_cold
                                                 ``signoff run``)
2  driver and selector output stage twice as     2.73            43.0 mW     pdc missed at tt
   wide
3  unit 210 ohm (pull-up 39 um, pull-down        2.63            38.2 mW     chosen
   19.5 um), driver 1.7 times as wide
=  ============================================  ==============  ==========  ======================

Attempt 3 trades 0.6 dB of output power at ss_hot for driver strength that fits within the
power row. In ``signoff run`` it gives 1.70, 1.75, 2.55 and 0.76 degrees at tt, ss_hot,
ss_cold and ff_cold, 38.2 mW at tt, and 12.2% efficiency at ss_hot, where the margin is now
thinnest. The rest of its figures are in the README.

Failures in the drawn core's round
----------------------------------

Clock still at f_LO/10
   The first ampm run with 8-period holds stopped before its last window: the code file moved
   the codes every 8 periods while the harness's clock still ticked every 10. The harness now
   takes the clock period from a parameter that the code file writes.

crsw's wire loads refused by LVS
   swrow's LVS could not compare the drawn row with crsw, whose estimated wire loads are ideal
   capacitors, so the first drawing carried a copy of crsw without them. The row is drawn now,
   so crsw has lost its estimated wire loads and the row is compared with crsw itself.

Weaker edge for the pulse start
   To save driver power on the edge that AM-PM hardly sees, the second stage's PMOS and the last
   stage's NMOS were made a third narrower (scratch deck, extracted core). The pulse fell to 32% at
   tt and 35% at ss_hot and the output power by 0.9 dB, because that edge also sets where the
   stretched pulse starts. It was not kept.

Efficiency attempts
-------------------

The first circuit met 12.2% at ss_hot on the schematic, with 3 fF of route a unit. Three
attempts on the schematic traded the switch and its drive for efficiency. AM-PM at ss_cold bounds
all of them. Efficiency and power are from fullcode, AM-PM from ampm, in scratch decks at the
corner named, with carray's first estimate.

=  =====================================================  ==========  ==========  ==============
#  Change (schematic)                                     ss_hot      tt          AM-PM ss_cold
=  =====================================================  ==========  ==========  ==============
0  first circuit; with 14 flip-flops and 8-period holds   12.2%       14.3%       2.55; 2.78
1  switch and last two driver stages 10% narrower          12.6%       14.7%       3.30
   (35.1 and 17.55 um, rsil 41.5 and 48 um)               5.49 dBm    36.3 mW
2  1 with a 2:1 selector on each cell's LO pair (a         12.8%       15.4%       3.80
   reviewed change of architecture)                       5.48 dBm    35.8 mW
3  2 with a faster or narrower driver edge: second-stage  12.4% to    .           3.05 to 3.82
   NMOS twice as wide, first-stage pull-up 0.7 to 1.2 um, 12.8%, or
   stronger selector output, last stage 1.3 times wider   4.8 dBm
=  =====================================================  ==========  ==========  ==============

Separate runs split the AM-PM cost. At the first sizes the 2:1 selector gave 3.23 degrees
against 2.78 for the 4:1 one, the narrower switch cost about 0.3 degree and the narrower driver
about 0.3. The cause of the selector's share was not found: neither a stronger output stage, a
buffer after it, nor ideal sign inputs brought it back. Attempt 3's narrower first-stage pull-up
lowered AM-PM but shortened the ss_hot pulse from 51% to 34% and cost 0.7 dB there (4.76 dBm).
The 4:1 selector and the first sizes were kept.

On the extracted core (``signoff sim``, carray and swrow as drawn) the first sizes with the rsil
shortened for the wiring gave 11.7% at ss_hot and 40.2 mW at tt, and 11.8% and 39.2 mW after
swrow's wiring was cut (Drawn core). The last steps were taken there:

=  =====================================================  ==========  ==========  ==============
#  Change (extracted core)                                ss_hot      tt, mW      AM-PM ss_cold
=  =====================================================  ==========  ==========  ==============
4  first sizes, rsil shortened                            11.83%      39.2        2.61
5  4 with the switch 5% narrower                          12.00%      .           2.77
6  4 with the switch 10% narrower                         12.08%      38.0        2.98
7  4 with the switch and the driver 5% narrower           12.03%      38.3        2.91
8  4 with the match at 9 ohm                              11.96%      .           .
9  5 with the match at 9 ohm (chosen)                     12.13%      38.2        2.69
=  =====================================================  ==========  ==========  ==============

A match that presents more resistance raises the output network's efficiency R_t / (R_opt +
R_sw) and, at ss_hot, where R_sw is about 5 ohm, moves the output power toward its maximum
(R_opt = 2 R_L + R_sw, about 9.8 ohm), so it costs nothing there and 0.07 dB at tt. It also
lowers the array's current, and with it AM-PM. 9 ohm stays close to the specification's "about
8 ohms". The targets that this work set itself beyond the specification (13% at ss_hot, 38 mW at
tt, 2.5 degrees of AM-PM, a switch ratio within 1.5 at every crossing) are not all met; the
figures of the chosen design are in the README.

Bench timing
------------

Each code is held 7 LO periods and the last one is measured (the benches' clock is f_LO/7).
The hold was 8 periods until the model and the logic's flow joined CI and took it past 100 CPU
minutes (CPU time, below). Measured one period earlier on the waveforms of that CI run, with the
later codes' timing otherwise unchanged, the figures moved by at most:

=========  =============  ================  ===============
Corner     AM-PM, deg     Vector error, pt  Full code, dB
=========  =============  ================  ===============
tt         -0.009         -0.06             -0.008
ss_hot     -0.016         -0.27             -0.008
ss_cold    -0.029         -0.33             -0.013
ff_cold    +0.065         +0.10             -0.002
=========  =============  ================  ===============

Before that, one more settling period, from 7 to 8, moved the figures by at most the amounts
below. The first two come
from fullcode's ring-up from zero to full code, the worst step, in scratch copies with a
10-period clock; the function codes run small first, so no step is larger than 1.9 times the code
that it lands on.

=========================  ==========  ===========  ===============
Corner, design              Pout, dB   Phase, deg   Efficiency, pt
=========================  ==========  ===========  ===============
tt, first circuit           0.003      0.003        0.008
ss_cold, first circuit      0.005      0.019        0.017
ss_cold, attempt 2          0.008      0.026        0.013
ff_cold, attempt 2          0.001      0.040        0.001
=========================  ==========  ===========  ===============

All are inside 0.02 dB, 0.05 degree and 0.05 point. The first circuit's design measured under
both timings (ampm at ss_cold, ``signoff sim`` in a copy of that commit) gave 2.55 and 2.53
degrees, so the shorter hold does not move AM-PM.

With a one-period window the phasor's last samples lie against the next clock edge. The test of
the function post script had every code take over exactly at its clock edge, which leaked 0.2%
of the next code into the window. The circuit takes over a register delay later, and the test's
waveform now does the same (0.3 ns).

Logic and netlisting
--------------------

code_logic has 14 flip-flops (12 enables, one sign for each axis) in place of 30. At tt a
whole-circuit period cost 8.7 CPU seconds in place of 13.7 (fullcode, ``signoff sim``), with
every figure the same to the last printed digit. The synthesised logic is netlisted from Yosys's
JSON netlist (flow/json_to_spice.py). On the 30 flip-flop logic it gave the same connections as
the previous Verilog parser.

Drawn core
----------

carray
   ``layout/carray.tcl`` draws 62 units of the kit's 9.8 um cap_cmim on a 12 um pitch, a core of
   16 columns by 4 rows inside a ring of 44 dummies, with 2 more dummies in the core, 215 um by
   129.5 um. Each unary cell fills one column and its mirror, with its plates joined on Metal5,
   so that none of its routes passes under another cell's plate. A Metal3 line leaves each
   column's southmost plate for a TopMetal1 bus under the ring, and a TopMetal2 stub joins each
   bus to its pin on the south edge. Every cell's centroid is at the centre of the core except
   bi1's and bq1's. Those two units sit side by side in the south row, mirrored about the centre
   line, each 19.0 um from the centre (6 um to the side and 18 um south). The dummies have both
   plates on VSS and LVS drops them. The first drawing ran one Metal4 line a unit under the
   other cells' plates and loaded each unit with 27 fF, which cost about 1 mW and 0.12 dB at tt.
   The present one loads the unary units with 7.7 to 8.9 fF and the binary ones with 11.3 to
   17.0 fF (``signoff sim signoff/carray.toml weights``), 0.59 pF in all against 1.64 pF. Each
   cell's capacitance to top is within 0.18% of S/62 of the total at tt, ss_hot and ff_cold, and
   within 0.29% over ten mismatch seeds (``signoff run signoff/carray.toml``).

swrow
   ``layout/swrow.tcl`` draws 62 identical unit slices in one row at a 7.54 um pitch, the cells
   west to east as u0 to u5, bi4, bi2, bi1, bq4, bq2 and bq1, each cell's pins at its centre
   (in_k south, bp_k north), 467 um by 64 um. The drain bars join the slices of a cell, as
   ``m=S`` does in crsw, so LVS compares the row with crsw itself. VDD is a TopMetal1 strip of
   22.4 um over the PMOS. VSS is a TopMetal1 band over the NMOS, joined in every slice to a
   TopMetal2 strip of 27 um. Every slice has its own tap stacks, so the tap resistance is
   exactly proportional to 1/S. The supply bars and tap stacks sit beside the drain bars, not
   over them, and the sources take Metal2 only over the top of each finger (the generator's
   ``viadrn 0``), because Metal2 along a finger couples each source stripe to both of its drain
   neighbours. The switching nets carry 1.60 pF of wiring (dp 0.61, dn 0.46, gates 0.46,
   outputs 0.17 pF), against 2.27 pF in the first drawing, and about 0.75 pF of it is inside the
   device generators' own Metal1 stripes and gates. The first drawing also painted two rail
   strips over the resistors that no tap reached: they floated, coupled to every plate below
   them and slowed the transient, and are no longer drawn.

Current density
   At the ff_cold full-code current (19.7 mA average, 150 mA peak for the row) against the
   SG13G2 Process Specification's limits, section Maximum Current Densities, halved for 125 C,
   every bar, rail and via of swrow stays within the limit on the average current, the worst
   being the NMOS source Metal1 stripe of the generator (70%) and the dn bar (90%). The rails
   and the output bus also stay within it at the peak (TopMetal1 at 6.7 of 7.5 mA/um); some
   Metal1 and Via1 parts inside the slice exceed the halved limit only at the peak of each edge.

Wiring resistance
-----------------

The extraction keeps only capacitance, so pa_core carries the wiring resistance as the kit's
Rparasitic, computed from the drawn geometry with the kit's typical sheet and via resistance
(Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018, TopMetal2 0.011 ohm/sq; Via1 to Via4
9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm a cut; from the kit's interconnect technology file and
Magic extraction rules). Each layout script prints its own figures.

======  =============  ===========  ===========  =====================
Cell    carray route   swrow gate   swrow taps   total in pa_core
        R times S      R times S    up, down     plate, gate (ohm)
======  =============  ===========  ===========  =====================
u0..u5  14.2 to 15.9   4.33         1.76, 2.98   3.58 to 3.80, 0.79
bi4     10.5           3.87         1.76, 2.98   6.27, 1.47
bi2     8.3            3.10         1.76, 2.98   11.39, 2.55
bi1     7.2            2.71         1.76, 2.98   21.69, 4.71
bq4     11.3           3.87         1.76, 2.98   6.45, 1.47
bq2     8.4            3.10         1.76, 2.98   11.47, 2.55
bq1     8.5            2.71         1.76, 2.98   22.99, 4.71
======  =============  ===========  ===========  =====================

The plate resistance in pa_core is carray's route, 4/S ohm for the route from swrow to carray
(not drawn; TopMetal1 sized for equal R times S, with 3 fF a unit) and 10.5/S ohm for the wiring
inside swrow's slices. A resistance extraction of swrow's first drawing at tt, run once outside
CI, put that wiring at 4.0 to 5.6 ohm a unit on the pull-up side and 6.4 to 8.0 ohm on the
pull-down side; the redraw added about 1.0 and 3.3 ohm and 2.4 ohm to both, from the drawn
geometry, so the sides are about 8.2 and 12.9 ohm. pa_core carries their mean, so the whole
circuit does not see the 4.7 ohm between the sides, about 2% of the unit. The gate resistance is
swrow's gate bus and 2/S ohm for the route from the driver (not drawn). carray sets each route's
R times S from its load, so that load times 220 ohm plus R times S times 160 fF agrees within
0.12 ps in every cell but bi2 and bq2 (0.7 to 0.9 ps more).

Extraction in the whole circuit
-------------------------------

Magic extracts swrow finger by finger: 1116 transistors and 124 rsil. Simulated as they are, a
fullcode run at tt took 452 s against 67 s for the schematic. flow/merge_parallel.py merges the
devices that share all their nodes and parameters into one with ``m`` (96 devices), and drops
the floating nets that Magic reports on the rsil bodies, whose substrate capacitance the kit's
rsil model already carries (39% of the extracted capacitance, so the netlist keeps more than half
of it, as signoff asks). Those floating nets alone halved the transient's speed. The merged
netlist is swrow's ``extracted`` netlist in signoff/dubscpa.toml, and signoff checks it against
the schematic.

The drawn core costs efficiency. At tt, fullcode gave 15.4% on the schematic of attempt 2,
14.6% with carray's first drawing extracted and 13.9% with swrow's first drawing too
(``signoff sim``). That swrow added 2.3 pF of wiring on the switching nets (0.73 pF on dp,
mostly to VDD between the generator's source and drain stripes, 0.76 pF on dn, 0.65 pF on the
gates, 0.31 pF on the outputs), where the schematic had estimated 0.25 pF for all of them. The
redrawn carray and swrow bring the extracted core back by about 1.5 mW at tt.

Mismatch
--------

``signoff sim signoff/dubscpa.toml switch_dc ampm --corner tt --samples 10`` ran ten
fixed-seed mismatch samples of the extracted core at tt, outside CI, before swrow's last redraw
(which changed only its wiring).

====================================  =========  ======  =======  ==========
Figure                                Nominal    Mean    Worst    Sigma
====================================  =========  ======  =======  ==========
AM-PM, codes 3 to 31, degrees         1.81       1.86    2.71     0.58
phase of code 31, degrees             -160.24    -160.2  -159.8   0.35
amplitude of code 31, V               0.739      0.740   0.735    0.0035
switch conductance ratio (switch_dc)  1.105      1.112   1.116    0.0034
pull-up against pull-down, %          0.04       0.72    1.33     0.35
====================================  =========  ======  =======  ==========

Every sample holds the 3 degree row at tt. The draw overstates the mismatch of the switches,
drivers and selectors: each cell of psel and drv is S copies made with ``m={S}``, and the merged
swrow extraction is one device a cell's side, so each cell gets one draw where the silicon has
S times 12 or 6 independent fingers (about a factor sqrt(S ng), 3 to 14). carray's units are
drawn one by one, so its draw is the kit's own (``signoff run signoff/carray.toml`` holds each
cell's weight within 0.29% over ten seeds).

Crossings
---------

``make crossings`` runs switch_dc and fullcode at the crossings that the specification's ranges
allow beyond the four locked corners. It was run once on the final design with the extracted
core, outside CI (``signoff sim flow/crossings.toml``). Every figure holds its row; the switch's
ratio at the ss MOS, best-case rsil crossing is 1.52 for crsw alone, within the 1.6 row but past
the 1.5 that this work aimed at.

==============================  ========  =========  =========  ==========  =========
Corner                          g ratio   r diff, %  Pout, dBm  Efficiency  Pulse, %
==============================  ========  =========  =========  ==========  =========
ss MOS, bcs passives, 1.08 V,   1.52      11.9       6.54       14.9%       43.9
-40 C
ff MOS, wcs passives, 1.32 V,   1.06      5.8        7.99       13.3%       34.5
-40 C
ff MOS, bcs passives, 1.08 V,   1.08      8.0        5.99       12.6%       41.6
125 C
==============================  ========  =========  =========  ==========  =========

The ss MOS with best-case rsil crossing is still the worst for the switch, with the pull-up and
pull-down unit resistances 11.9% apart for crsw alone against the plan's 12% budget; the drawn
wiring adds about 4.7 ohm to the pull-down side, which brings the whole cell to about 9%.

Model
-----

The model (dubscpa/model.py) treats every cell as its own open-circuit output E_k behind a
resistance R_k, so the array is linear at the fundamental and each code's load phasor is one
nodal solve, Y V = sum_k E_k / (R_k + R_route,k) at bp_k. Its inputs come from three short
simulations at the corner, run by the bench itself: DC sweeps of the extracted switch row in
both states (R_k is the chord over the first 20% of the swing from the cell's own rail, where an
on switch works), an AC run of the extracted carray that gives its 13-node admittance at 915 MHz,
and one 3.3 ns transient of the selectors, drivers and switch row with every cell enabled and
the outputs open, whose third period gives each cell's E_k and duty D_k. An active cell's R_k is
D_k R_up + (1 - D_k) R_down. pa_core's route resistances and plate capacitances and the
harness's match are read from their netlists. Nothing is trimmed.

Against the full-code transient that the same bench runs on the extracted core (the model
bench in the CI run of 2026-12-21 on commit 8851df4):

=========  ===================  ========================  ==========
Corner     Model Pout, dBm      Transistors Pout, dBm     agree_db
=========  ===================  ========================  ==========
tt         7.45                 7.30                      0.15
ss_hot     5.94                 5.55                      0.39
ss_cold    6.82                 6.40                      0.43
ff_cold    8.12                 8.17                      0.05
=========  ===================  ========================  ==========

The model reads high where the switch is slowest. A scratch copy of the bench's full-code deck
at ss_cold (8-period hold), saving more nodes, put the bottom plates of u0, u3, bi4 and bi1
within 1% of the model's amplitudes, but u0's phase 3.2 degrees earlier in the model than in the
transistors, against 0.6 degree for u3, and the top plate 4.3% high. A scratch version of the
model that solves 15 harmonics and iterates each switch to the resistance that dissipates the
same power over its drop waveform, from DC sweeps widened to -30% and 130% of VDD, moved the
four figures by at most 0.02 dB. The conductance's dependence on voltage is therefore not the
cause. The likely cause, not tested by a run of its own, is what the model leaves out: the
switch while its gate moves, when the turning-on transistor is still in saturation, the same
mechanism that sets the AM-PM (Failures and fixes, AM-PM at ss_cold). Its edges are slowest at
the slow corners. The row is met with 0.07 dB to spare at ss_cold.

INL runs the same model over the 63 codes of I at Q = 0, against the end-point line through -31
and +31. Nominal at tt it is 0.011 LSB; over the row's 10 fixed-seed samples at tt it is 0.021
to 0.066 LSB (``signoff sim signoff/dubscpa.toml model_inl``, and the same in the CI run). The
samples take the kit's mismatch in the carray units, one by one, and in the merged switch row
and the m={S} selectors and drivers, one draw a cell, which overstates theirs. model_inl
simulates only the I cells' selectors and drivers, which brings a sample from about 20 to 13 CPU
seconds. Leaving the Q devices out of the netlist changes which random numbers each device
draws, so the same seeds gave 0.014 to 0.051 LSB with every cell simulated.

ACLR is that of a 1 Msymbol/s QPSK signal with a root-raised-cosine pulse (roll-off 0.35, 32
symbols long, 4096 symbols of seed 1) sampled at f_LO/10, quantized to the 6-bit codes and sent
through the model with a seeded draw of the units' capacitance (sigma 1% over the square root of
the area in um^2, the kit's cap_cmim mismatch, seed 1), in 1.35 MHz channels at +-2 MHz. It is
53.4 dB at every corner, the same as ideal quantization alone (53.4 dB in the pytest case), so
quantization noise sets it. White quantization noise would give 54.9 dB. The rounding error of a
signal oversampled 91 times is not white and stands about 1.5 dB higher next to the channel.

Logic bench and flow
--------------------

The logic bench (benches/logic/) compares code_logic with a table-driven model of the mapping in
Verilator, every half nanosecond over all 4096 codes and 4000 seeded random periods with 152
asynchronous resets, and checks that the units on I's cells add up to i_m and those on Q's to
q_m. An Icarus test starts the RTL and the synthesised gate netlist from unknown state and fails
on any unknown output after reset. Both report 0 (``signoff sim signoff/dubscpa.toml logic``).
One run takes about 25 CPU seconds, most of it compiling the Verilator model.

The kit's stock OpenROAD flow places and routes code_logic on a 95 um square die with a 60 um
core, the least that the stock power grid's TopMetal1 straps accept (PDN-0185 below it): 49
standard cells, 14 of them flip-flops, and 678 fillers. The clock is constrained at 8 ns against
the 10.93 ns sample period, the codes arrive half a period after the rising edge, the outputs
have half a period, and every delay carries a 5% derate. On the routed layout with the flow's
extracted parasitics the worst setup slack is 3.209 ns (slow, 1.08 V, 125 C) and the worst hold
slack 0.275 ns (fast, 1.32 V, -40 C), with no detailed-route DRC or antenna violation
(``make flow``, and the flow bench under ``signoff sim``). The flow and the final timing read
the kit's Liberty, which is newer than the platform's copy, and the tracks follow the tech LEF's
pitches. One run takes about 1.5 CPU minutes.

Planted faults
--------------

====================================  ======================  ===================================
Fault (tests/faults/)                 Row aimed at            Seen when planted (CI run)
====================================  ======================  ===================================
crsw_shorted_pulldown_resistor        switch_g_ratio          2.97 to 4.14 over the four corners
carray_unit_on_neighbour_route        carray's LVS            netlists do not match
carray_bi2_three_units                inl                     0.83 to 0.86 LSB over the 10 samples
code_logic_q_unary_from_u0            logic_bench             280007 failed checks
====================================  ======================  ===================================

bi2 with three units is drawn in both the placement table and the schematic, so carray's LVS
stays clean and only the weights show it. The logic fault's build makes only the gate netlist,
because on that RTL u3 to u5 are constants that share one tie cell, which the SPICE netlister
cannot express as separate ports.

CPU time
--------

A whole-circuit period cost 13.7 CPU seconds at tt in the first circuit and 8.7 with 14
flip-flops (schematic). With carray and swrow extracted and swrow merged it costs about 7.5 to
12.5 s, least at ss_hot and most at ff_cold. About a third of the transistors are the logic's
flip-flops and half are the selectors.

The CI runs of 2026-12-21 before the model took 1162 s and 1131 s on 8 cores and 88 and 84 CPU
minutes. With the model, the logic bench, the flow and two more faults the run on commit 10d85b1
took 1514 s and 110 CPU minutes, every check passing. Two changes brought it back: each code is
held 7 periods in place of 8 (Bench timing), and ngspice solves with KLU, which gave a tt
full-code run identical to 1e-10 in 6.5% less time. The benches are now 9.6 periods (fullcode),
30.6 (ampm) and 72.6 (function) long, and the run on commit 8851df4 took 1212 s and 85 CPU
minutes. Its longest single run was function at ff_cold (13 minutes). In that run the model
bench took 1.7 to 2.5 minutes a corner, most of it the full-code transient, model_inl about 13 s
a sample, the flow about 2 minutes and the logic bench under half a minute. The run on commit
5cc9a14, after the model benches were tidied, gave the same figures in 1203 s and 82 CPU
minutes. A 2-core machine would need about 45 minutes.
