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
switch of about 210 ohm a unit at tt, wiring included, into an off-chip L-match of 6.063 nH
(Q = 15, 2.324 ohm) and 9.267 pF, which presents 8.5 ohm at the array at 915 MHz with the tt
array and is centred on 1.05 C_tot. At ss_hot the unit is about 300 ohm (4.8 ohm for the array)
and w R_u C_u is about 16 degrees. The drivers stretch each 25% LO pulse to about 41% of the
period at tt.

Every device in psel, drv and crsw is a unit device with ``m={S}``, so a cell of S units is S
parallel unit slices and its delay and RC product do not depend on S. The drawn gate buses, taps
and routes keep resistance times S close to equal in every cell (Wiring resistance, below).

Each cell's axis is fixed. A magnitude needs at most three unary cells, so u0 to u2 only ever
serve I and u3 to u5 only ever serve Q. The code logic registers the 12 enables and one sign for
each axis (14 flip-flops), and pa_core wires each selector to its own axis's two LO phases and
its sign from its axis's register (Phase selector).

Switch sizing
-------------

The switch was sized from DC sweeps at ss, 1.08 V, -40 C with worst-case rsil, as the plan's
review asked. The transistors take about a fifth (NMOS) and a third (PMOS) of the unit, so the
unit's DC conductance (current over voltage, as the specification's ratio row reads it) changes
little over the 10% to 90% swing. The transistors do not stay in triode over the whole swing at
ss_cold, which shows in the incremental ratio below. The rsil is 1 um wide, at the resistance
that a 2 um wide one had, because its body capacitance swings with the output (Margin at the
specification's conditions). It is about 20 ohm a unit shorter than the first circuit's, because
the drawn wiring adds about that much in series (Wiring resistance), and the pull-up rsil is 5%
shorter again, so that the pull-up and pull-down stay within 6.5% of each other at the four
corners.

=========  ========  ============  ==========  ==========  ============  ===========
Side       MOS       rsil          g ratio tt  ss_cold     ss, bcs rsil  R tt, ohm
=========  ========  ============  ==========  ==========  ============  ===========
pull-up    37.08 um  1 x 16.94 um  1.13        1.39        1.54          188
pull-down  18.54 um  1 x 20.86 um  1.08        1.31        1.52          192
=========  ========  ============  ==========  ==========  ============  ===========

Figures from switch_dc (``signoff sim``, crsw's schematic, output 10% to 90% of VDD, and the
crossing from ``flow/crossings.toml``), without the wiring, which is linear and lowers the ratio
of the whole cell. switch_dc prints the project's figure, the worst over all four cell sizes and
both states. The specification's row reads DC conductance, so this chord ratio is the row's
figure. The ratio of the incremental conductance dI/dV is printed beside it: 1.51 at tt, 3.23 at
ss_cold and 5.37 at the ss MOS, best-case rsil crossing, where the transistors leave triode at
the ends of the swing (review of the changed plan R4, review of the drawn core D10).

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
1  unit 174 ohm, driver 8/4 um                   3.79 (3.43      38.9 mW     ampm missed at ss_cold
                                                 in a signoff
                                                 run)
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

Wide-line space at swrow's pin stacks
   Each 8-slice cell's pin stack ended 0.21 um from the output stack of the slice outside it at
   both ends, on Metal3 to Metal5 over a 1.6 um run, where Mn.e asks 0.24 um beside a line wider
   than 0.39 um: 12 places a layer. The kit's deck, as the sign-off runs it, does not report the
   wide-line rows, so both swrow's and drvrow's configurations passed it. The stack now stops
   0.25 um short of a slice stack that it does not join (Drawn core, swrow), and
   ``tests/test_layout.py`` checks the wide-line rows on all three blocks.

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
1  switch and last two driver stages 10% narrower         12.6%       14.7%       3.30
   (35.1 and 17.55 um, rsil 41.5 and 48 um)               5.49 dBm    36.3 mW
2  1 with a 2:1 selector on each cell's LO pair (a        12.8%       15.4%       3.80
   reviewed change of architecture)                       5.48 dBm    35.8 mW
3  2 with a faster or narrower driver edge: second-stage  12.4% to    .           3.05 to 3.82
   NMOS twice as wide, first-stage pull-up 0.7 to 1.2     12.8%, or
   um, stronger selector output, last stage 1.3 times     4.8 dBm
   wider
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
lowers the array's current, and with it AM-PM. 9 ohm lies outside the 7.5 to 8.5 ohm that the
specification's "about 8 ohms" allows, so the next round took the match back to 8.5 ohm and
found the efficiency in the circuit (Margin at the specification's conditions).

Margin at the specification's conditions
----------------------------------------

The first drawn core met every row with the match presenting 9 ohm, typical wiring resistance
at every corner, a flat estimate for the routes between swrow and carray, and mismatch run at
tt only. The design is now held to the specification's own conditions:

* the match presents 8.5 ohm at 915 MHz with the tt array and a coil Q of 15 (6.063 nH with
  2.324 ohm, then 9.267 pF to ground and the 50 ohm load), inside the 7.5 to 8.5 ohm that
  "about 8 ohms" allows, and still centred on 1.05 C_tot;
* every Rparasitic in pa_core takes the interconnect corner that the corner's ``wiring``
  parameter selects: the kit's high-resistance corner at ss_hot and ss_cold, typical at tt and
  the low corner at ff_cold (Wiring resistance);
* the bottom-plate routes between swrow and carray are drawn (Drawn core), and only the gate
  routes from the drivers are still estimated, with 2/S ohm and 1 fF a slice;
* swrow's VDD and VSS are fed from both ends of the row, and their lumped resistance stands in
  pa_core;
* mismatch is run at the corners where the rows are thinnest, ampm at ss_cold and fullcode at
  ss_hot (Mismatch).

Baseline
   On the drawn routes, before any change of size (``signoff sim``, one corner a run), fullcode
   at ss_hot gave 11.65% and 5.38 dBm with the match at 8.5 ohm, and 11.47% and 5.35 dBm with
   the match re-centred for 8.0 ohm (5.968 nH with 2.287 ohm, then 9.686 pF). ampm at ss_cold
   gave 2.58 degrees. At tt the core drew 38.5 mW. So the efficiency row was missed at ss_hot by 0.35
   point, where the 9 ohm match had met it.

Supply split at ss_hot
   A scratch copy of fullcode at ss_hot (before the routes were drawn, 11.62%) with each driver
   stage and the selectors on a supply of their own gave the split below. The switch supply
   is split by hand: the power into the match (4.75 mW, of which 3.45 mW reaches the load),
   conduction in about 5.3 ohm of switch and wiring (about 3.0 mW), the charge shared between
   the I and Q halves (0.5 C_tot V^2 f, 4.9 mW), and the rest, which is the capacitance of the
   switch's drain nodes, the rsil bodies and the plates.

   =========================================  =======  ==========
   Term                                       mW       share
   =========================================  =======  ==========
   match (load 3.45, coil 1.30)               4.75     16%
   switch and wiring conduction               3.0      10%
   charge sharing between I and Q             4.9      16%
   switch drain nodes, rsil bodies, plates    5.6      19%
   driver last stage with the switch gates    6.73     23%
   driver second stage                        2.55     9%
   driver first stage                         0.61     2%
   selectors                                  1.58     5%
   logic                                      0.03     0.1%
   =========================================  =======  ==========

   About half the supply goes into capacitance that scales with the switch width: the gates, the
   drains and the rsil bodies. The charge sharing is the floor of a quadrature array whose
   halves switch 90 degrees apart, and no edge of one half meets an opposite edge of the other
   for a pulse wider than a third of the period.

AM-PM at ss_cold
   The phase of the diagonal codes rises with amplitude (119.29, 119.63, 120.38 and 121.87
   degrees for codes 3, 8, 16 and 31 on the baseline). A scratch copy with every switch
   transistor replaced by an ideal switch and its on-resistance gave 0.58 degree, so about 2
   degrees of the systematic AM-PM come from the switch transistors. The reading that fits is
   that the transistor turning on is still saturated while the top plate's current, which
   grows with code, flows through it, so its edge moves with code. A faster gate edge or a
   wider transistor shortens that time, and both cost driver power (attempts below).

   Under mismatch the phase of each cell's own output was taken from the model's driver
   transient (selectors, drivers and switch row, outputs open) over ten fixed-seed samples at
   ss_cold. The spread is 0.8 to 1.2 degrees for the unary cells, 1.0 for bi2 and 2.2 for bi1.
   The switch row adds nothing to it. In the selectors and drivers the largest terms are the
   PMOS of the driver's second stage, which sets where the pulse starts, and its last stage,
   then the selector's output PMOS and enable NAND: a 2 nm longer channel (the kit's sigma of
   dl) in one of them moves the cell's phase by 0.49, 0.35, 0.21 and 0.22 degree. Code 3 is
   made of bi2 and bi1 and bq2 and bq1 alone, so it moves the most.

Attempts
   Every change below was run in scratch copies of the baseline's decks, fullcode at ss_hot and
   ampm at ss_cold. The chosen design was then run at every corner.

   ===  ========================================================  ========  ======  ========
   #    Change                                                    ss_hot    Pout    AM-PM
                                                                  eff, %    dBm     ss_cold
   ===  ========================================================  ========  ======  ========
   0    baseline, match at 8.5 ohm                                11.65     5.38    2.58
   0a   baseline, match at 8.0 ohm                                11.47     5.35    .
   1    last driver stage 15% narrower                            +0.15     5.37    +0.18
   2    switch MOS 10% narrower, rsil 7% shorter (same unit)      +0.32     5.38    +0.50
   3    switch MOS and last stage 10% wider, rsil 7% longer       -0.49     5.35    -0.32
   4    second driver stage 20% narrower                          -0.10     5.30    +0.44
   5    second-stage PMOS 1.5 times wider (pulse 59%)             -0.70     5.14    .
   6    last-stage NMOS 1.5 times wider                           -0.25     5.37    -0.03
   7    last-stage PMOS 1.3 times wider                           -0.27     5.35    +0.16
   8    rsil 1 um wide at the same resistance                     +0.30     5.38    +0.13
   9    rsil 0.7 um wide                                          +0.36     5.38    +0.16
   10   rsil 0.5 um wide                                          +0.43     5.39    +0.22
   11   8 with the rsil 10% shorter (unit lower)                  +0.71     5.54    .
   12   8 with the rsil 20% shorter                               +1.17     5.72    .
   ===  ========================================================  ========  ======  ========

   Attempts 1 to 4 ran before the routes were drawn, on a baseline of 11.62% and 2.55 degrees,
   and are given as differences. Every change that buys efficiency from the switch's or the
   driver's width costs AM-PM at ss_cold, at 0.6 to 1.6 degrees a point. A lower unit
   resistance (11, 12) buys the most, and draws 37.6 and 37.7 mW at tt, but the switch's
   conductance ratio at the ss MOS, best-case rsil crossing then reaches 1.61 and 1.71, past
   the specification's 1.6. The rsil 1 um wide (8) was drawn (Drawn core): its body
   capacitance falls from 18.8 to 5.8 fF a unit, and each of its heads keeps three contacts
   (Current density). Narrower ones were not taken, because a narrower head has fewer contacts
   for the same current, and a contact already carries 71% of the halved limit.

   On the drawn 1 um rsil (11.92%, 5.36 dBm and 2.72 degrees) the last steps were:

   ===  ========================================================  ========  ======  ========
   #    Change                                                    ss_hot    Pout    AM-PM
                                                                  eff, %    dBm     ss_cold
   ===  ========================================================  ========  ======  ========
   13   pull-up rsil 5% shorter                                   12.02     5.40    2.66
   14   pull-up and pull-down rsil 5% shorter                     12.14     5.45    2.80
   15   last driver stage 10% narrower                            12.03     5.36    2.90
   16   13 with the last stage 5% narrower                        12.08     5.40    2.72
   17   13 with the last-stage PMOS at 0.8 of 2:1 (chosen)        12.16     5.40    2.67
   18   13 with the last-stage PMOS at 0.7 of 2:1                 12.23     5.39    2.85
   ===  ========================================================  ========  ======  ========

   The pull-up rsil was the longer side at the cold corners (8.3% at ss_cold), so shortening it
   brings the sides closer there and costs nothing in AM-PM. A weaker last-stage PMOS turns the
   switch's NMOS on later, which lengthens the pulse (50.1% at ss_hot, 41% at tt, 35% at
   ff_cold) and cuts the driver's own power, while the PMOS turn-on keeps its speed, and AM-PM
   at ss_cold did not move (2.66 and 2.67). Attempt 17 is the design. Its figures on the extracted core at the four corners
   are in the README; at ss_hot it gives 12.16% and 5.40 dBm, at tt 37.1 mW, and at ss_cold
   2.67 degrees of AM-PM (``signoff sim``, one bench and one corner a run). With the match
   re-centred for 8.0 ohm the same design gives 11.97% and 5.37 dBm at ss_hot (scratch copy of
   fullcode), so the efficiency row holds at the 8.5 ohm end of the 7.5 to 8.5 ohm range and not
   at 8.0 ohm.

   So the efficiency row is met again at the specification's conditions, with 0.16 point to
   spare, and the targets set for this round beyond the specification are missed: 13% and
   5.5 dBm at ss_hot, and 2.5 degrees of AM-PM at ss_cold. The total supply power at tt is
   37.1 mW against the 38 mW target, and the switch ratio 1.39 at ss_cold against 1.5, so those
   two are met. The analysis above says why the rest are out of reach with this architecture:
   half the supply is capacitance that scales with the switch width, and the switch width is
   bounded from below by AM-PM at ss_cold.

Driver energy by stage
----------------------

At ss_hot the selectors and drivers drew 11.1 mW of the 28.5 mW supply, where the plan had
budgeted 1.4 C_g VDD^2 f. To find what the structure itself spends, every stage of a scratch
copy of fullcode was put on 0 V sources of its own, one for its PMOS (source and bulk) and one
for its NMOS, with a further 0 V source in series with the gates of the next stage. Over the
measured period the ledger then books each stage's supply against the charge that its load
takes from it: the next stage's input (the switch gates, their bus and route for the last
stage), the estimated wire load (C V^2 f), the crowbar (the overlap of the PMOS and NMOS
currents) and the rest, which is the stage's own drains and the Miller charge of its input. Each
stage figure is summed over the twelve cells.

Before (the design of Margin at the specification's conditions, match at 8.5 ohm, the benches'
old 20 ps step), in mW:

======================  ========  =========  ======  =======  ==========  ========
Stage                   Corner    Supply     Next    Wiring   Crowbar     Own and
                                             input                        rest
======================  ========  =========  ======  =======  ==========  ========
selectors (4:1)         ss_hot    1.570      0.241   0.033    .           1.295
driver stage 1          ss_hot    0.613      0.500   0.033    0.018       0.062
driver stage 2          ss_hot    2.240      2.012   0.033    0.031       0.164
driver stage 3          ss_hot    6.678      5.846   0.132    0.079       0.620
selectors (4:1)         tt        1.996      0.316   0.041    .           1.639
driver stage 1          tt        0.807      0.669   0.041    0.023       0.074
driver stage 2          tt        2.929      2.656   0.041    0.026       0.206
driver stage 3          tt        8.628      7.726   0.163    0.065       0.674
======================  ========  =========  ======  =======  ==========  ========

The four stages add up to 11.10 mW at ss_hot and 14.36 mW at tt, against 11.13 and 14.41 mW
that the bench reads on VDD_DRV. Three things follow. The crowbar is small everywhere (31 uW in
the second stage at ss_hot), so the slow edge that the weak first-stage pull-up makes costs
almost nothing, because the second stage's NMOS and PMOS overlap only over a narrow band of
input voltage at 1.08 V. Each driver stage spends 82% to 90% of its supply on its load, and most
of the rest on its own drains. The selector is the exception: 1.3 mW at ss_hot (1.6 mW at tt)
beyond the charge that its output load needs, because the 4:1 gate switches four inner nodes an
edge. So the structure can win about 1.3 mW in the selector and little in the driver, and the
supply that scales with the switch width is the charge of the switch gates with their bus and route (5.8 mW at ss_hot).

After (the 2:1 selector of Phase selector, bi1 and bq1 with a second slice, match at 8.5 ohm,
10 ps step), in mW:

======================  ========  =========  ======  =======  ==========  ========
Stage                   Corner    Supply     Next    Wiring   Crowbar     Own and
                                             input                        rest
======================  ========  =========  ======  =======  ==========  ========
selectors (2:1)         ss_hot    1.037      0.244   0.033    .           0.760
driver stage 1          ss_hot    0.625      0.511   0.033    0.020       0.061
driver stage 2          ss_hot    2.299      2.056   0.033    0.030       0.180
driver stage 3          ss_hot    6.698      5.837   0.132    0.075       0.654
selectors (2:1)         tt        1.352      0.332   0.041    .           0.979
driver stage 1          tt        0.819      0.683   0.041    0.021       0.074
driver stage 2          tt        2.940      2.680   0.041    0.025       0.194
driver stage 3          tt        8.732      7.736   0.163    0.078       0.755
======================  ========  =========  ======  =======  ==========  ========

The stages add up to 10.66 mW at ss_hot and 13.84 mW at tt (10.71 and 13.93 mW on VDD_DRV). The
selector saves 0.53 mW at ss_hot and 0.64 mW at tt. The driver stages include the second
drivers of bi1 and bq1 (about 0.06 mW at ss_hot), whose wire loads are booked under the rest.
What the selector still spends beyond its load is its own two switching nodes (mb and sel) and
the AOI's inner nodes.

Driver attempts
   Each lever was run on the design of Margin at the specification's conditions in scratch
   copies of the benches with the match re-centred for 8.0 ohm, at the benches' 20 ps step
   (fullcode at ss_hot and tt, ampm at ss_cold). Row 0 is that design.

   ===  ========================================================  ======  =====  ======  ======  =======  ======================
   #    Change                                                    eff at  Pout,  pdrv,   pdc at  AM-PM    pulse at tt, ss_hot,
                                                                  ss_hot  dBm    ss_hot  tt, mW  ss_cold  ss_cold, ff_cold, %
                                                                  %              mW
   ===  ========================================================  ======  =====  ======  ======  =======  ======================
   0    attempt 17 of the margin round                            11.97   5.37   11.13   37.52   2.73     40.9, 50.1, 45.5, 35.2
   1    sharp stretch: first stage (pull-up 0.5/0.9 um) into a    11.74   5.38   11.75   38.15   2.98     40.0, 52.1, 44.4, 33.7
        small inverter pair (0.5/0.3 and 1.2/0.6 um), so the
        second stage sees a sharp edge
   2    longer taper: first and second stage 1.5 times wider      11.75   5.39   11.72   38.23   2.71     40.8, 49.2, 45.4, 35.2
        (fanout 2.9 into the last stage)
   3    first-stage pull-up 0.30 um long (shorter pulse)          11.92   5.35   11.15   37.30   2.82     39.5, 47.8, 43.8, 34.3
   4    first-stage pull-up 0.36 um long (longer pulse)           11.95   5.35   11.11   37.69   2.74     42.4, 52.6, 47.2, 36.1
   ===  ========================================================  ======  =====  ======  ======  =======  ======================

   The sharp stretch costs more than it saves. The pair of inverters switches every period,
   and the crowbar that it removes was 31 uW. The longer taper buys no AM-PM (2.71 against
   2.73) for 0.6 mW more at ss_hot. A weaker or stronger stretch (attempts 3 and 4) moves the pulse
   by about 2 points at every corner and AM-PM by +0.09 and +0.01 degree, so the stretch's
   strength is not a lever either. The skew of the last stage toward one edge was recorded in the margin round
   (attempts 6, 7, 17 and 18). None of these was kept, and the drivers keep their sizes.

Bench time step
   The transient benches ran ``tran 20p``, and ngspice then limits its step to the 20 ps print
   step. That is not converged for the switch's edges. On the design with the small cells' second
   slice (4:1 selector, match at 8.0 ohm), AM-PM at ss_cold read 2.77, 2.21 and 2.18 degrees at
   a 20, 10 and 5 ps step, and efficiency at ss_hot 11.90%, 11.99% and 12.03% (scratch copies of
   the benches; a 4 ps and a 2 ps step gave the same AM-PM to 0.004 degree on the 4:1 gate, in
   the selector's runs). The benches now hold the step to 10 ps, which costs 8% more CPU time
   than 20 ps, where 5 ps cost 47%. Every figure before this section was read at 20 ps, and the
   figures of this round's attempts are compared at one step.

Phase selector
--------------

Each cell's selector sees only its own axis's two LO phases, lo_p and lo_n (lo0 and lo180 on the
I cells, lo270 and lo90 on the Q cells). An AOI22 passes the phase that the sign picks,
mb = !(sb lo_p + sl lo_n), and a NOR2 with the inverted enable drives sel, so an idle cell holds
sel low (within 31 mV of ground at ss_cold while the LO runs). The sign and the enable are
buffered in the cell, so the shared sign line and each enable flip-flop drive static gates only.
The AOI switches in idle cells too, so the load on an LO line does not change with the code. Its
pull-up is drawn in both stack orders and each NMOS stack has its LO next to the output, so both
phases have the same delay: 86.3 and 86.4 ps to the rising edge of sel and 73.8 ps to its falling
edge at tt, 136.6, 136.8 and 117.6 ps at ss_cold (one selector loaded by one driver, scratch
deck). The NOR's enable PMOS never switches in an enabled cell, so it is drawn twice as wide as
the PMOS under it at no charge a period. The output stage sets sel at 23% of the period at
ss_cold, as the 4:1 gate did, which keeps the pulse inside its budget.

=======  ==========  ==========  ==========  ==========
Pin      Direction   I cells     Q cells     Function
=======  ==========  ==========  ==========  ==========
lo_p     in          lo0         lo270       phase for a positive sign
lo_n     in          lo180       lo90        phase for a negative sign
en       in          en_k        en_k        cell enabled
sgn      in          i_sgn       q_sgn       sign, high for negative
sel      out         sel_k       sel_k       to the driver
=======  ==========  ==========  ==========  ==========

Two nodes switch a period in an enabled cell (mb and sel), where the 4:1 gate switched four. With
the selectors on a supply of their own (scratch copy of fullcode at ss_hot, match at 8.0 ohm) they
draw 1.04 mW at full code, against 1.58 mW for the 4:1 gate. The load that they drive, the
driver's first stage and its 0.5 fF of wire, takes 4.2 fC a unit a period at ss_hot, or 0.26 mW
for the 62 units.

Cause of the 2:1 selector's AM-PM
   The first 2:1 selector (commit 8836055) read 3.33 degrees in ampm at ss_cold on the present
   core, against 2.67 for the 4:1 gate (scratch copies). Three runs split the difference.

   The benches step at 20 ps (``tran 20p``), and that step is not converged for AM-PM. With a
   4 ps maximum step the two selectors give 2.11 and 2.53 degrees, and 2 ps gives the same to
   0.004 degree, so the benches read the 4:1 gate 0.56 degree high and the 2:1 selector 0.80
   degree high. The error follows where a design's edges fall in time: an ideal 130 ps delay
   between a 2:1 selector and its drivers, a diagnostic only, took its 20 ps reading from 3.41
   to 2.23 degrees. At 20 ps the 4:1 gate's sel edges also move by up to 0.6 ps from code to
   code, and at 4 ps by 0.01 ps. So 0.24 degree of the difference is numerical.

   The 4:1 gate's enable NAND has a PMOS whose drain, selb, switches every period, and each
   enable flip-flop drives every cell with the same strength. The kick on en is 40 mV on u0 and
   6 mV on bi1 at ss_cold, and it delays the unary cells' rising sel by 1.65 ps against the
   binary cells'. Codes 8 to 31 use the unary cells, so their phase lags, which cancels part of
   the switch's AM-PM. With every enable buffered by an ideal source the cells match and the
   4:1 gate gives 2.31 degrees (4 ps). That is 0.20 degree of the remaining 0.42, and a selector
   whose cells match cannot keep it.

   The rest, about 0.2 degree, goes with the first 2:1 selector's weak output (a 0.6 um
   pull-down under two 2 um PMOS in series). Its sel falling edge moves by 0.63 ps between codes
   3 and 31 at 4 ps, by 0.22 ps in the selector above, which gives 2.34 degrees. The LO lines'
   loading is not a cause. Their edges moved by less than 0.2 ps between codes 3 and 31 in
   both designs, and 0-ohm LO sources moved AM-PM by +0.04 (4:1) and -0.09 degree (2:1, 20 ps).

Attempts
   Efficiency, output power, driver supply and selector supply from scratch copies of fullcode at
   ss_hot with the match at 8.0 ohm, supply power and pulse from fullcode at tt, AM-PM from
   ampm at ss_cold at the benches' 20 ps step and at 4 ps.

   =  ==========================================  ======  =====  =====  =====  ======  ========  ===========
   #  Selector                                    eff, %  Pout,  pdrv,  psel,  pdc at  pulse at  AM-PM, deg
                                                          dBm    mW     mW     tt, mW  tt, %     20 ps, 4 ps
   =  ==========================================  ======  =====  =====  =====  ======  ========  ===========
   0  4:1 gate                                    11.96   5.36   11.13  1.58   37.09   40.9      2.67, 2.11
   1  2:1 of commit 8836055                       11.97   5.28   10.61  1.09   36.63   43.0      3.33, 2.53
   2  AOI22, NOR2 with buffered sign and enable,  12.05   5.31   10.66  1.14   36.67   42.5      3.53, 2.47
      NOR PMOS 2 um on 4 um, NMOS 1 um
   3  2 with NOR PMOS 1.2 um, AOI NMOS 0.6 um     12.07   5.28   10.44  0.96   35.77   38.2      2.94, 2.40
   4  2 with NOR PMOS 1.5 um, AOI NMOS 0.8 um     12.23   5.36   10.54  1.04   36.19   40.4      3.42, 2.34
      (chosen)
   =  ==========================================  ======  =====  =====  =====  ======  ========  ===========

   Attempt 3 shortens the pulse to 44.1% at ss_hot, below its 46% budget. Attempt 4 is the
   selector. At the match's 8.5 ohm it gives 12.46% and 5.42 dBm at ss_hot
   (12.16% and 5.40 dBm with the 4:1 gate), and its pulse is 40.4%, 48.8%, 44.2% and 35.1% at
   tt, ss_hot, ss_cold and ff_cold (``signoff sim``). function at tt gives 2.80% of vector error
   and 0.28 ps of delay spread. At the 20 ps step ampm at ss_cold read 3.42 degrees, past the
   3 degree row, and at 4 ps 2.34 degrees, where the 4:1 gate reads 2.11. The benches now step
   at 10 ps (Driver energy by stage, Bench time step). There the selector with the small cells' second slice
   (Small cells) gives 2.41 degrees with the match at 8.0 ohm and 2.36 at 8.5 ohm, and 12.25%
   and 12.44% at ss_hot. The step moves fullcode less than ampm: at 4 ps the 4:1 gate gives
   12.11% and 5.42 dBm at ss_hot (match at 8.0 ohm) and this selector 12.36% and 5.42 dBm, so
   the gain in efficiency is the same at either step.

Small cells
-----------

Code 3 is made by bi2, bi1, bq2 and bq1 alone, and bi1 and bq1, one slice each, have the largest
phase spread under mismatch. Each now has a second slice of its selector and first driver stage.
Its selector is psel with S=2, and a second drv of one slice (xdrv_bi1_load, xdrv_bq1_load)
shares the first stage's output a with the real driver. The second driver's own second and last
stages are its load, a copy of what the real first stage drives, and its output is left open.
The selector's and the first stage's mismatch are then averaged over two slices, and the delay
follows the other cells' by construction, because each first-stage slice drives exactly one
second stage.

The first attempts joined the slices one stage later, at the second stage's output, which would
also have averaged the second stage's PMOS, the largest single term. They did not track. The
copy of the last stage, whose output is open, swings its output during its input's edge and
takes more Miller charge than the real last stage, whose output is held back by the switch
gate. A copy made of the last stage's transistors as gate capacitors (drains on their own rail)
takes less. Scratch copies of the benches (4:1 selector, match at 8.0 ohm, 20 ps step) gave:

===  =============================================  ======  ======  ======  =====================
#    Extra slices of bi1 and bq1                    eff at  pdrv,   pdc at  bi1 against u0,
                                                    ss_hot  ss_hot  tt, mW  ss_cold
                                                    %       mW
===  =============================================  ======  ======  ======  =====================
0    none                                           11.97   11.13   37.52   plates within 1.8 ps,
                                                                            function 1.34 ps
1    three, joined at stage 2's output, open last   11.79   11.67   38.20   function spread
     stage                                                                  8.51 ps, ampm 4.01
2    one, joined at stage 2's output, open last     11.94   11.31   37.74   function spread
     stage                                                                  5.11 ps
3    three, joined at stage 2's output, last stage  11.83   11.52   38.05   rising plate 8.5 ps
     as gate capacitors                                                     early (4.4 ps at tt)
4    three, joined at the first stage's output      11.80   11.67   38.21   plates within 1.4 ps
5    one, joined at the first stage's output        11.90   11.31   37.75   plates within 1.6 ps
     (chosen)
===  =============================================  ======  ======  ======  =====================

The plate delays come from fullcode's bottom plates (u0, bi4, bi2 and bi1
against LO0, rising and falling, the Q cells likewise) at ss_cold, ss_hot, tt and ff_cold. Each
extra slice costs about 0.09 mW at ss_hot, so three a cell, which would halve the threshold
terms of the selector and first stage, cost 0.54 mW, about what the selector's redesign won,
and one a cell was kept. With the 2:1 selector, every cell's plate lies within 0.8 ps of u0's
(u3's for Q) on both edges at the four corners, and function gives a delay spread of 0.35 ps at
ss_cold and 0.28 ps at tt (``signoff sim``, match at 8.0 ohm in a scratch copy). The 4:1
selector's spread at ss_cold (1.34 ps) came from its enable kick, which delayed the unary cells
(Phase selector).

Match
-----

The specification's "about 8 ohms" is taken as 7.5 to 8.5 ohm at the array (real part at
915 MHz with the tt array, coil Q of 15). The design of this round gave, at both ends and the
middle of that range (``signoff sim`` on scratch copies with the harness's match re-centred):

=======  ==============================  =========  ========  =========  ============
Match    Coil, resistance, shunt         Eff. at    Pout at   Supply at  AM-PM at
                                         ss_hot     ss_hot,   tt, mW     ss_cold, deg
                                                    dBm
=======  ==============================  =========  ========  =========  ============
7.5 ohm  5.868 nH, 2.249 ohm, 10.155 pF  12.01%     5.36      37.34      .
8.0 ohm  5.968 nH, 2.287 ohm, 9.686 pF   12.25%     5.41      36.86      2.41
8.5 ohm  6.063 nH, 2.324 ohm, 9.267 pF   12.44%     5.44      36.42      2.36
=======  ==============================  =========  ========  =========  ============

The efficiency row holds over the whole range at ss_hot, with 0.01 point to spare at 7.5 ohm.
The target of 12.5% at 8.0 ohm is missed by 0.25 point, so the harness stays at 8.5 ohm, where
the CI figures are taken. What the supply still spends is the load's own charge in every driver
stage (Driver energy by stage), and the switch width that sets the gates' charge is bound by
AM-PM at ss_cold under mismatch, whose worst sample of ten, drawn slice by slice, is 2.99
degrees against 3 (Mismatch runs of record). The attempts that traded the switch's or the last
stage's width for efficiency (attempts 1 to 7 and 15 to 18 of the margin round) each cost 0.6 to
1.6 degrees a point, so that route is closed too.

Failures in the margin round
----------------------------

Model benches without the wiring corner
   Once pa_core wrote its resistances as ``wired(typical, high, low)``, the model's driver deck,
   which copies pa_core's gate routes, failed at every corner, because it did not define the
   function. The model now reads the corner from the run (SIGNOFF_WIRING), keeps the function
   line with the lines it copies, and fails on a corner or value it cannot read.

Switch row without its supply in the model
   When swrow's rails got their own resistance in pa_core (vdd_row and vss_row), the model's
   block deck copied the switch row but not the rails, and its sweep found no pull-up current
   at ss_cold. The deck now copies the rail resistors too.

Stale layout after a script error
   Magic exits 0 when its script stops on an error, so a failed row-height check left the
   previous GDS in place and the build went on with it. The Makefile now removes the old GDS
   before the script runs.

Layouts not rebuilt after a floorplan change
   Once both layout scripts read layout/floorplan.tcl, the Makefile still rebuilt a GDS only
   when its own script changed, so a change of cell order or row height left both blocks stale.
   Both GDS rules now depend on the floorplan too.

DRC at carray's short bus stacks
   The first drawing of the routes down to swrow failed the kit's DRC on M4.c1, M5.c1, V3.c1 and
   V4.c1 where u4's bus is short and its via stack was cut down to the bus height. The stacks now
   keep a least height of 2 um.

Pulse stretched to 59%
   A second-stage PMOS 1.5 times wider (attempt 5) loaded the stretch stage's slow node, and the
   pulse at ss_hot grew from 48% to 59%, which cost 0.24 dB and 0.7 point of efficiency. The
   stretch follows every load on that node, so the driver's second stage was left as it was.

Failures in the structure round
-------------------------------

Small cells' extra slices off in delay
   The second and further slices of bi1 and bq1, first joined at the second stage's output,
   put bi1 4 to 8.5 ps off u0 at ss_cold and its AM-PM at 4.0 degrees, because an open copy of
   the last stage takes a different Miller charge from the real one. They are joined at the
   first stage's output now (Small cells).

AM-PM read high at the benches' step
   ngspice held its step to the 20 ps print step, which does not resolve the switch's edges,
   and AM-PM at ss_cold read 0.6 degree high. The benches hold 10 ps now (Driver energy by
   stage, Bench time step).

Ledger deck's operating point at tt
   The scratch copy of fullcode with every stage on 0 V sources of its own failed its operating
   point at tt with KLU (timestep too small), where the same deck at ss_hot ran. It ran with
   ngspice's Sparse solver, which the ledger at both corners then used.

Failures of the driver row
--------------------------

Selector slice as a grid
   The first selector slice ran eight full-height Metal2 gate lines through seven device rows
   under fourteen Metal3 straps, some 0.21 um apart, with its output stage at the south edge.
   Its switching nets carried 53 fF of wiring a slice (sel 11.9, mb 10.3 fF). At ss_hot mb fell
   0.8 V in 250 ps and sel reached 0.47 V, so no switch toggled (full-code output -107 dBm). The
   slice was redrawn in rows, with the output stage at the north edge next to the driver and
   the straps of switching nets 0.9 um apart: sel 2.5 fF and mb 6.1 fF in a row of three
   slices.

Ties that wrote nBuLay
   Magic's ntap and ptap types wrote nBuLay over the whole n-well in the GDS, and the deck then
   asked 1 um from every NMOS to the well (NBL.e). The ties are plain nsd and psd implants now.
   swrow still uses ntap and ptap, which its layout tolerates.

VSS stack on the selector's straps
   The first row put a VSS stack on the selector's south rail, whose Metal3 straps (sel, enb)
   run over it. The rail now reaches into band L for its stack and climbs on Metal4 to the
   driver's VSS stack.

Unequal LO lines
   With the four LO lines side by side and the sign lines next to lo180 and lo90, those two
   carried 500 fF against 370 fF for lo0 and lo270, which moved the I and Q cells' delays by
   about 5 ps at tt and 11 ps at ss_cold, and the sign column beside the lo_n tap loaded lo_n
   by 4.8 fF a slice more. VSS lines outside each quiet pair, the sign lines under the middle
   of the pairs and the LO taps side by side clear of other columns made the lines equal
   within 6%.

bi1 and bq1 late
   Their stacked slices joined at every inner net made them 40 to 80 ps late (Driver row).

Slow sign lines
   Each drawn sign line carries about 0.3 pF (its Metal5 line, 32 taps and the selectors' sign
   inputs), against about 50 fF of gate in the schematic row, and the logic's flip-flop drives
   it directly: at ss_hot i_sgn takes about 3 ns to rise after the clock edge. The model's
   drive transient, which measured the fifth LO period, then saw the negative cells stop
   between phases (model at ss_hot: a cell's output does not switch; model_inl at tt: 1.66 LSB
   in sample 5). The drive is measured in the seventh period now. In use, a change of sign puts
   a cell on the old phase for up to three periods after the clock edge, so the lines need a
   buffer, which is listed in signoff/pending (sign_drive).

Failures in the model round
---------------------------

Negative drive in the wrong window
   The first session with the enables from the code logic measured the open-circuit drive in
   the fourth period. The clock edge at 2 periods enables the cells, and at ss_cold the negative
   I cells' first whole pulse ends in the fifth, so their E_k read 0.33 V with a duty of 16% and
   the linear model's ACLR fell to 32 dB. The drive runs 5.1 periods and is measured in the fifth.

Forcing switches in the AC runs
   ngspice's voltage-controlled switch conducts as its off resistance in an AC analysis,
   whatever its control, so the first AC runs of the switch row measured 1 pA. The session forces
   its nodes through resistors that the control section sets to 1 mohm or 1 tohm.

Table ends held under Newton
   The settled model first held the switch and driver tables at their grid's ends but gave
   Newton the end interval's slope. A gate pushed past VDD by its output's charge then met a
   wrong Jacobian, and with a stiff driver a time step did not converge. The current tables now
   extrapolate their end intervals, and only the capacitances are held.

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

Floorplan
   carray sits directly north of swrow, and each of carray's bp_k pins lies on swrow's bp_k pin
   (same x, Metal3, on the shared edge). ``layout/floorplan.tcl`` holds what both scripts share:
   the row's cell order, the slice pitch, the row height that places carray, the sheet and via
   resistance of the three interconnect corners, and the Elmore sum used for every route. The
   binary cells sit in the middle of the row under carray's binary columns, and the unary cells
   whose two columns lie farthest apart sit at the ends, which keeps the worst route's R times S
   lowest. West to east the row is u0, u2, u4, bi4, bi2, bi1, bq1, bq2, bq4, u5, u3 and u1.

carray
   ``layout/carray.tcl`` draws 62 units of the kit's 9.8 um cap_cmim on a 12 um pitch, a core of
   16 columns by 4 rows inside a ring of 44 dummies, with 2 more dummies in the core. Each unary
   cell fills one column and its mirror, with its plates joined on Metal5, so that none of its
   routes passes under another cell's plate. A Metal3 line leaves each column's southmost plate
   for a TopMetal1 bus under the ring, the binary buses north of the unary ones. Each bus runs to
   its pin over swrow: the unary drops on TopMetal1, 8 um wide, and the binary drops on
   TopMetal2, across the unary buses, with TopVia2 at both ends. bi1's and bq1's lines run
   straight down on Metal3. The block is 415 um by 130 um, centred over the row. Every cell's
   centroid is at the centre of the core except bi1's and bq1's. Those two units sit side by
   side in the south row, mirrored about the centre line, each 19.0 um from the centre (6 um to
   the side and 18 um south). The dummies have both plates on VSS and LVS drops them.

   Each route is sized so that load a unit times 220 ohm plus R times S times 160 fF (R_u and
   C_u at ss_hot) is the same in every cell, at the mean of the typical and the high-resistance
   corner. The cells then agree within 0.30 ps at typical, 0.23 ps at the high corner and 0.56 ps
   at the low one. The routes load the unary units with 7.7 to 9.9 fF and the binary ones with
   10.4 to 16.0 fF (``signoff sim signoff/carray.toml weights``), 0.60 pF in all, where the
   first drawing had 1.64 pF and the previous one 0.59 pF inside carray with an estimated
   0.19 pF between the blocks. Each cell's capacitance to top is within 0.20% of S/62 of the total
   at tt, ss_hot and ff_cold, and within 0.37% over ten mismatch seeds (``signoff run
   signoff/carray.toml``).

swrow
   ``layout/swrow.tcl`` draws 62 identical unit slices in one row at a 7.54 um pitch, each cell's
   pins at its centre (in_k south, bp_k north), 467 um by 42.4 um. The drain bars join the slices
   of a cell, as ``m=S`` does in crsw, so LVS compares the row with crsw itself. VDD is a
   TopMetal1 strip over the PMOS and a TopMetal2 strip above it (15.6 to 34.0 um), joined by
   TopVia2 in every slice. VSS is a TopMetal1 band over the NMOS and a TopMetal2 strip of
   10.6 um. Both rails have pins at both ends of the row, so the farthest slice is half the row
   from a feed: 0.150 ohm end to end on VDD and 0.373 ohm on VSS at typical, which pa_core
   carries as 0.0125 and 0.031 ohm lumped (a twelfth, for current spread evenly along a row fed
   from both ends). The single VDD strip of the previous drawing was 0.38 ohm end to end, fed
   from one end. Every slice has its own tap stacks, so the tap resistance is exactly
   proportional to 1/S. Each slice takes its output up to the output bus on a 3 um stack, and
   each cell's pin stack down from the bus to its bp_k pin on Metal3 is 2.4 um wide a slice. In
   the 8-slice cells the pin stack stops 0.25 um short of the two slice stacks that it does not
   join, since both are wide lines on Metal3 to Metal5 (Mn.e: 0.24 um beside a line wider than
   0.39 um over a run of more than 1 um); this takes 0.04 um off each end and no cut. The kit's
   deck, as the sign-off runs it, reports no wide-line row, so ``tests/test_layout.py`` checks
   them on all three blocks. The supply bars and tap stacks sit beside the drain bars, not over
   them, and the sources take Metal2 only over the top of each finger (the generator's ``viadrn 0``),
   because Metal2 along a finger couples each source stripe to both of its drain neighbours.

   The switching nets carry 1.66 pF of wiring (dp 0.56, dn 0.45, gates 0.46, outputs 0.19 pF),
   against 2.27 pF in the first drawing. Most of what is left is inside the device generators:
   their 0.26 um Metal1 stripes at 0.25 um spacing give 0.435 fF a source-drain gap, 5.2 fF a
   unit on dp and 2.6 fF on dn. The first drawing also painted two rail strips over the
   resistors that no tap reached: they floated, coupled to every plate below them and slowed the
   transient, and are no longer drawn.

drvrow
   ``layout/drvrow.tcl`` draws the twelve selectors and drivers as one row under swrow, on the
   same 7.54 um slice pitch and in the same cell order, 467.5 um by 50.2 um. Each slice is a
   selector slice (13.06 um) under a driver slice (9.65 um), and each driver slice's last stage
   leaves its north edge on a Metal2 stub at 5.6 um into the slice, which swrow takes on a stub
   of its own down to its gate bus, so no gate route is left between the blocks. The slices of
   a cell share every inner node on full-width Metal3 straps that stop at the cell's edges, so
   the row is the ``m={S}`` netlist of spice/drvrow.spice that LVS compares.

   The row has two bands. Band M, at the north edge, holds every cell's slices. Band L, south of
   it, carries the lines: VSS, lo0, lo180, VSS, lo90, lo270 and VSS on TopMetal2, 2 um wide with
   2 um gaps, and i_sgn and q_sgn on Metal5 under the middle of the gap of each LO pair. lo0 and
   lo180 never switch together, nor lo90 and lo270, so each LO line has one quiet LO neighbour
   and one VSS neighbour, and the four lines carry alike (389, 411, 414 and 390 fF extracted,
   lo0, lo180, lo90 and lo270). The pins of the LO lines sit in the middle of the row: the
   drawn geometry gives an Elmore spread between the nearest and farthest tap of 0.009 ps a fF
   of tap load fed there, against 0.041 ps fed at one end. Each slice takes lo_p and lo_n on
   two Metal4 columns side by side that reach down to the lowest LO line, so that every tap of
   every line is alike, and its sign on a column of its own; en comes up one column a cell from
   a Metal4 pin on the south edge, which faces the logic.

   bi1 and bq1 each have their second slice stacked under their own slice, at the north edge of
   band L, and the two slices join at the first stage's output on one Metal4 column (below).
   VDD reaches every slice from a TopMetal1 strip under a TopMetal2 strip over the selector's
   top rail; VSS from a TopMetal1 strip and TopMetal2 strip at the north edge, over the driver's
   VSS rail, and the selector's south rail, which its straps cover on Metal3, climbs to that
   stack on a Metal4 column of its own. Both supplies have pins at both ends of the row. The
   well and substrate ties are plain nsd and psd implants: Magic's ntap and ptap write nBuLay
   over the whole well in the GDS, which then asks 1 um from every NMOS.

   The selector slice has its output stage at the north edge, next to the driver, and its
   AOI22 in rows facing each other across mb. Its switching nets carry, per slice of u0 in the
   row's extraction: sel 4.6 fF (the driver's input route included), mb 6.2, pa 3.4, pb 3.6,
   na 2.4, nb 2.2. The driver's carry a 3.3, b 3.7 and its output 4.9 fF (Failures of the
   driver row).

   ``make build/extracted/drvrow_merged.spice`` extracts the row (3712 devices) and merges its
   parallel fingers and slices into 344 devices. Parallel fingers whose drain and source
   areas differ now merge with the sums of their junction areas and perimeters, which enter
   the model linearly, so swrow's merged netlist has 48 devices in place of 96 too.

Pins of drvrow
   ============  =========  ============================================================
   Pin           Layer      Place
   ============  =========  ============================================================
   lo0 to lo270  TopMetal2  middle of the row (x 233.74 um), on each LO line
   en_k          Metal4     south edge, at each cell's middle slice
   i_sgn, q_sgn  Metal4     south edge, x 216.2 and 253.9 um
   out_k         Metal2     north edge, each slice at 5.6 um into it (swrow's stubs)
   VDD, VSS      TopMetal2  both ends of the row
   ============  =========  ============================================================

Current density
   At the ff_cold full-code current (19.7 mA average, 150 mA peak for the row) against the
   SG13G2 Process Specification's limits, section Maximum Current Densities, halved for 125 C,
   every bar, rail and via of swrow stays within the limit on the average current, the worst
   being the NMOS source Metal1 stripe of the generator (70%) and the dn bar (90%). The rails
   stay within it at the peak too, with each end feeding half the row (TopMetal1 1.34 and
   TopMetal2 2.18 of 7.5 and 8.0 mA/um); some Metal1 and Via1 parts inside the slice exceed the
   halved limit only at the peak of each edge. Each 1 um rsil head has three contacts. A unit
   carries 0.32 mA on average and 2.4 mA at the peak, so a contact carries 0.106 mA on average,
   71% of the halved limit, and 0.81 mA at the peak of an edge.

   The selectors and drivers draw 13.3 mA on average and 65.4 mA at the peak from VDD_DRV at
   ff_cold full code (fullcode at ff_cold, i(vdrv)). With each end of drvrow feeding half of
   it, TopMetal1 carries 0.32 and TopMetal2 0.52 mA/um on average (1.55 and 2.54 at the peak)
   against the halved 7.5 and 8.0 mA/um, and a slice's Via1 to Via4 cuts 0.027 mA each on
   average (0.132 at the peak) against the halved 0.2 mA (``layout/drvrow.tcl`` prints these).

Wiring resistance
-----------------

The extraction keeps only capacitance, so pa_core carries the wiring resistance as the kit's
Rparasitic, computed from the drawn geometry. The kit's Rparasitic has no process corner, so
each value is written three times, ``R={wired(typical, high, low)}``, and the corner's
``wiring`` parameter picks one: the kit's high-resistance interconnect at ss_hot and ss_cold,
typical at tt and the low one at ff_cold. Typical sheet and via resistance come from the kit's
interconnect technology file (Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018, TopMetal2
0.011 ohm/sq; Via1 to Via4 9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm a cut), the high and low
ones from the corners of the kit's Magic extraction rules (Via1 to Via4 20 and 5 ohm, for
example). Each layout script prints its own figures.

======  ===================  ================  ============================================
Cell    carray route R, ohm  swrow gate R*S,   pa_core plate R, ohm
        typical, high, low   typical, high     typical, high, low
======  ===================  ================  ============================================
u0      1.76, 2.34, 1.38     3.30, 5.40        3.06, 4.68, 2.21
u5      2.01, 2.78, 1.54     3.30, 5.40        3.30, 5.12, 2.36
bi4     3.02, 4.50, 2.15     3.90, 6.10        5.61, 9.18, 3.80
bi2     3.17, 4.88, 2.16     3.40, 5.51        8.34, 14.25, 5.47
bi1     10.65, 13.69, 8.47   2.91, 4.94        20.99, 32.43, 15.09
bq4     3.18, 4.68, 2.27     3.90, 6.10        5.76, 9.37, 3.93
bq2     3.57, 5.42, 2.47     3.40, 5.51        8.74, 14.79, 5.78
bq1     10.65, 13.69, 8.47   2.91, 4.94        20.99, 32.43, 15.09
======  ===================  ================  ============================================

The plate resistance in pa_core is carray's route down to swrow's pin and 10.3/S ohm for the
wiring inside swrow's slices at typical, scaled to the high and low corners by the drawn
geometry's own ratios (1.80 and 0.64). That 10.3/S comes from a resistance extraction of swrow's
first drawing at tt (4.0 to 5.6 ohm a unit on the pull-up side, 6.4 to 8.0 ohm on the
pull-down side), with the later redraws' changes added from the drawn geometry: the pull-up and
pull-down sides are about 8.0 and 12.9 ohm, and pa_core carries their mean. swrow's own print
from the drawn geometry, which leaves out the diffusion contacts, reads lower (R times S 4.2 up
and 7.7 down at typical). A resistance extraction of the present row with Magic's extresist at
the three corners, run once outside CI, gave 14.5 and 18.1 ohm times S for S = 8 at typical,
but it counts every contact array as one cut and the rsil's own head contacts, which the rsil
model already carries, so it is an upper bound and was not used. The gate resistance is
swrow's gate bus (4.33, 3.87, 3.10 and 2.71 ohm times S at typical for S = 8, 4, 2, 1, from the
first drawing's extraction, above the drawn figures in the table) and 2/S ohm for the route
from the driver, which was not drawn then and also carried an estimated 1 fF a slice. carray
sets each route's R times S from its load (Drawn core).

With drvrow drawn, a slice's gate is fed from its own driver slice, so the gate resistance in
pa_core is swrow's stub, gate bus and feeds from each slice's stub (2.73, 3.08 and 3.20 ohm
times S for S = 8, 4 and 2 or 1 at typical, from swrow's drawn geometry) plus the driver's
output route up to the shared edge (0.73 ohm a slice, the mean of its pull-up and pull-down
paths). Each LO line is lumped in pa_core as one resistance, half the line from its pin to the
far end plus a tap over the line's 32 taps, so that the mean tap sees the line's delay: 1.57,
2.60 and 0.99 ohm at the typical, high and low corners. drvrow's rails are lumped the same way
as swrow's: VDD 0.0332 and VSS 0.127 ohm at typical.

Extraction in the whole circuit
-------------------------------

Magic extracts swrow finger by finger: 1116 transistors and 124 rsil. Simulated as they are, a
fullcode run at tt took 452 s against 67 s for the schematic. flow/merge_parallel.py merges the
devices that share all their nodes and parameters into one with ``m`` (96 devices), and drops
the floating nets that Magic reports on the rsil bodies, whose substrate capacitance the kit's
rsil model already carries (21% of the extracted capacitance with the 1 um rsil, so the netlist
keeps more than half of it, as signoff asks). The merge fails unless every net that it drops is
an rsil body: each floating net is matched to the rsil whose ends it couples to most, at least
80% of its capacitance must go to that rsil's nodes, and every rsil must get exactly one body
for each of its devices. On the present row the bodies put 91.4% to 94.2% of their capacitance
on their own rsil. Those floating nets alone halved the transient's speed. The merged
netlist is swrow's ``extracted`` netlist in signoff/dubscpa.toml, and signoff checks it against
the schematic.

The drawn core costs efficiency. At tt, fullcode gave 15.4% on the schematic of attempt 2,
14.6% with carray's first drawing extracted and 13.9% with swrow's first drawing too
(``signoff sim``). That swrow added 2.3 pF of wiring on the switching nets (0.73 pF on dp,
mostly to VDD between the generator's source and drain stripes, 0.76 pF on dn, 0.65 pF on the
gates, 0.31 pF on the outputs), where the schematic had estimated 0.25 pF for all of them. The
redrawn carray and swrow bring the extracted core back by about 1.5 mW at tt.

Driver row
----------

The drawn driver row replaced the selectors' and drivers' schematics and their estimated wire
loads (0.5 fF a slice on sel, a and b, 2 fF on the output, 1 fF and 2/S ohm for the gate route,
40 fF on each LO line). Full code on the drawn row at the four corners (``signoff sim
signoff/dubscpa.toml fullcode``, commit ac00aa6) against the CI run of commit 33fba00 with
those estimates:

==========  ================  ================  ================  ================
Corner      Pout, dBm         Efficiency, %     Supply, mW        Pulse, %
            (before, drawn)   (before, drawn)   (before, drawn)   (before, drawn)
==========  ================  ================  ================  ================
tt          7.40, 7.51        15.1, 15.03       36.4, 37.5        40.4, 41.8
ss_hot      5.44, 5.49        12.44, 12.30      28.1, 28.8        48.8, 49.3
ss_cold     6.41, 6.47        15.2, 15.06       28.8, 29.5        44.2, 45.1
ff_cold     8.37, 8.48        15.6, 15.54       43.9, 45.3        35.1, 35.8
==========  ================  ================  ================  ================

The row's wiring costs 0.6 mW of driver supply at ss_hot (11.30 against 10.7 mW) and 0.14
point of efficiency there; output power rises a little, because the gate routes, now drawn,
are lower than their estimate (3.5 ohm times S for a unary cell against 6.3). With the match
at 8.0 ohm the efficiency at ss_hot is 12.08% (12.25% before) and at 7.5 ohm 11.85% (12.01%),
from scratch copies of the harness. AM-PM is 0.68 degree at tt and 2.10 at ss_cold (0.72 and
2.36 before), and the worst vector error of the function codes 2.71% at tt and 7.00% at
ss_cold (2.50% and 6.13%), the last on commit a22f845, whose selectors and drivers are those
of the row now.

bi1 and bq1
   Their second slice lies under the first, so any join between the two runs 22.7 um, the
   slice's height, and every join loads its node with its column. The driver's first-stage
   output is the most sensitive node of the row: the stretch charges it through the weak
   0.5/0.33 um PMOS, and its delay moves about 10 ps a fF. The attempts, by the delay from
   the LO pin to the driver output at tt (drvrow_delay, bi1 and bq1 against the ten other cells,
   which agree within 0.9 ps):

   ==  ================================================================  ===================
   #   Join                                                              bi1, bq1 late, ps
   ==  ================================================================  ===================
   1   every inner net of the selector, sel and a (the netlist of        40 to 80
       the previous round)
   2   sel and a, on columns side by side                                17 rise, 35 fall
   3   a alone                                                           5 rise, 24 to 28 fall
   4   a alone, first stage wider by the column's load: p1 0.58 um,      2 to 3 rise,
       n1 1.2 um (0.56 and 1.16 left the fall 5 to 9 ps late, 0.6 and     -3 to +6 fall
       1.2 put it 3 to 9 ps early)
   5   as 4, with a VDD column of its own for the stacked slice and      30 fall
       the VSS column through the island (reverted: it sits beside a)
   6   sel alone, first stages apart                                     11 rise, 4 to 8 fall
   ==  ================================================================  ===================

   The row keeps attempt 4. Its delay row (at most 1 ps between the cells of one LO line, both
   edges and both signs) reads 6.2 ps at tt, 4.8 at ss_cold and 3.9 at ff_cold (``signoff run
   signoff/drvrow.toml``, with the drawn swrow and carray as its load), and stays in
   signoff/pending: the residue changes sign with the selector's path and the edge, so no
   single width removes it, and a fF of the column moves it 10 ps.

Mismatch
--------

The kit's MOS mismatch library divides the threshold and mobility terms (delvto, factuo) by
sqrt(m w l), so a device made with ``m={S}`` draws those terms correctly for its whole area.
Only dw and dl, absolute (4 nm and 2 nm), are drawn once for all m copies, where the silicon
has S slices with a draw each. So the m={S} selectors and drivers and the merged switch row
overstate only the width and length terms, and only for cells of more than one unit. Those terms
are what the unary cells' spread is made of: in the model's driver transient at ss_cold, ten
fixed-seed samples spread each cell's own phase by 1.18, 0.97 and 0.78 degrees (u0 to u2) with
m={S}, and by 0.52, 0.46 and 0.57 degrees with every slice its own instance, while bi1, a single
unit, spread 2.24 and 2.38 degrees. The switch row's own mismatch moves no cell's phase
measurably. The 1- and 2-unit cells, which code 3 uses alone, have the least device area and
set the spread of AM-PM.

The runs below are ``signoff sim signoff/dubscpa.toml BENCH --corner CORNER --samples 10`` at
the corner that bounds each row, on the design of Margin at the specification's conditions
(attempt 17, 4:1 selector, 20 ps step), outside CI. They are kept as the record of that design;
the runs of record of the present design are in Mismatch runs of record, below.

==============================================  =========  ======  ==============  ========
Figure                                          Nominal    Mean    Range           Sigma
==============================================  =========  ======  ==============  ========
AM-PM at ss_cold, codes 3 to 31, degrees        2.67       3.15    2.24 to 3.95    0.64
phase of code 3 at ss_cold, degrees             122.12     122.1   120.8 to 123.8  1.00
phase of code 31 at ss_cold, degrees            124.80     124.9   124.3 to 125.6  0.40
efficiency at ss_hot, %                         12.16      12.15   11.98 to 12.43  0.13
output power at ss_hot, dBm                     5.40       5.40    5.32 to 5.52    0.057
supply power at ss_hot, mW                      28.52      28.52   28.42 to 28.65  0.066
pulse width at ss_hot, %                        50.1       50.2    49.5 to 50.8    0.41
supply power at tt, mW                          37.09      37.10   36.95 to 37.26  0.090
switch conductance ratio at ss_cold             1.387      .       1.385 to 1.411  0.0074
model against transistors at ss_hot, dB         0.49       0.49    0.41 to 0.68    0.080
==============================================  =========  ======  ==============  ========

Five of the ten samples miss 3 degrees of AM-PM at ss_cold (3.54, 3.60, 3.92, 3.95 and 3.58),
as six of ten did on the previous design, and one misses 12% efficiency at ss_hot (11.98%).
Supply power at tt and the switch ratio at ss_cold hold in every sample. The model's agreement
at ss_hot missed 0.5 dB in four samples of ten (0.51 to 0.68) while the model's decks and the
bench's stepped transient were different circuits, which drew their mismatch each in their own
order, so that a sample compared the model with another draw of the transistors (the
transistors' output power alone spreads by 0.058 dB, sigma). The model bench now runs one
session a sample (Model). ``signoff sim signoff/dubscpa.toml model --corner ss_hot --samples 2``
gave 0.0365 and 0.0372 dB, with the transistors at 5.359 and 5.425 dBm. A scratch copy of each
sample's session repeated the route AC run and the switch sweep with the gates low after the
stepped transient and both open-circuit transients, and matched the first to the last digit,
while the two samples' pull-up currents at 0.8 VDD differ by 0.7% for u0 and 1.0% for bi1. The
session therefore keeps one draw through all its analyses, and the stepped transient is one of
them.
The specification's rows hold at the nominal corners, and neither row is set on mismatch.

The same ten seeds were run once more in scratch copies of the ampm decks with every cell's
selector and driver split into S instances of one slice each, so that each slice draws its own
width and length terms, as separate slices in silicon do. The seeds then give other draws. AM-PM at ss_cold then spreads from 1.73 to 3.50
degrees (mean 2.52, sigma 0.48), and one sample of ten misses 3 degrees. Those runs take about
three times the CPU time of the m={S} netlist (11 minutes a sample), so the benches of
signoff/dubscpa.toml keep m={S}, which is pessimistic for the unary cells, and the runs of record
under mismatch are made on the netlist of the next section.

The small cells' spread is what the second slice of bi1's and bq1's selector and first stage
reduces (Small cells).

carray's units are drawn one by one, so its draw is the kit's own (``signoff run
signoff/carray.toml`` holds each cell's weight within 0.37% over ten seeds).

Mismatch netlist of record
--------------------------

Mismatch runs of record are made on a netlist in which every slice is an instance of its own,
so that each slice draws its own width and length terms as it does in silicon. ``make slices``
writes it into build/slices with dubscpa/slices.py, from signoff/dubscpa.toml and the netlists
that it names, as a configuration of its own (build/slices/dubscpa.toml, named dubscpa-slices)
that differs from signoff/dubscpa.toml only in its netlists. ``make mismatch`` runs the three
runs of record on ten fixed seeds each, outside CI, all on the netlist of record: ampm at
ss_cold, fullcode at ss_hot and the model bench at ss_hot. The model bench builds its session
from pa_core itself. On the netlist of record signoff hands it the sliced cells' variants, and it
points pa_core's instances at them with ``rename_instances`` of dubscpa/slices.py, so the model
and the stepped transient that it is judged against draw every slice on its own too. Nominal
runs and CI stay on signoff/dubscpa.toml.

The expansion reads every cell, size and count from the netlists, in three steps:

- Every library cell with devices whose m scales with S (psel, drv and crsw) gets a variant for
  each S that the benches instantiate (psel_s8, drv_s2 and so on). Each such device becomes S
  instances on the same nodes with one slice's m each, so the cell's inner nodes stay joined as
  the layout joins them. Lines whose m does not scale with S, such as the wire loads, stay as
  they are.
- Every bench deck is flattened with its includes (harness, pa_core, code file), and every
  instance of such a cell points at the variant of its own S.
- swrow's and drvrow's merged extractions have each merged device split into one instance for
  every slice of its cell, with m divided by S. The cell comes from the device's nets, either an
  inner net that Magic names after the instance (xsw_u1_dp) or a pin that only one cell of the
  row's schematic uses (in_1, bp_1), and S from that instance. A device on shared nets alone,
  such as bi1's first stage that its two drivers share, is split over every instance that holds
  all of its nets. bi1's and bq1's two selectors are alike to the extraction, which leaves their
  nets with Magic's own names; their devices stay whole, which is right only because each of
  those selectors has one slice, and the expansion fails otherwise.

The merge of swrow's extraction joins a cell's fingers and slices alike, so the split assumes
that a cell's slices are drawn the same and fails unless every merged device's m divides by its
cell's S. On the present rows every one does. The merge now joins fingers whose junction areas
differ too, with those areas summed, so a slice's transistor is one instance in the split
netlist, whose m counts its fingers. The expansion also fails on a net that belongs to no cell of the row's schematic, a
device between two cells, an m that is no whole multiple of S, an instance whose S is not a
number and any line that it cannot read (tests/test_slices.py). The split row is swrow's
extracted netlist in the netlist of record, and signoff's comparison of it with spice/swrow.spice
matches uniquely, as the merged one does.

Nominal figures of the two netlists, from ``signoff sim`` on each configuration and from scratch
copies of the same decks with a tighter reltol on the deck's .options line, agree to within the
change that the solver's tolerance makes on either netlist:

==============================  ==================  ==================  ==================
Figure                          default tolerance   reltol 1e-4         reltol 1e-5
                                (m={S}, slices)     (m={S}, slices)     (m={S}, slices)
==============================  ==================  ==================  ==================
fullcode at tt, Pout, dBm       7.4549, 7.4591      7.4485, 7.4584      7.4493, 7.4520
supply power, mW                37.089, 37.057      37.002, 37.018      37.004, 37.008
efficiency, %                   15.005, 15.033      15.019, 15.046      15.020, 15.028
phase, degrees                  -156.94, -157.97    -155.54, -155.99    -155.29, -155.38
pulse width, %                  40.92, 40.65        40.90, 40.86        40.88, 40.88
CPU time, s                     48, 123             71, 230             122, 583
ampm at ss_cold, degrees        2.669, 2.390        2.362, 2.445        2.185, 2.177
phase of code 3, degrees        122.12, 122.06      123.72, 123.44      124.16, 124.11
phase of code 31, degrees       124.80, 124.45      126.08, 125.89      126.34, 126.29
CPU time, s                     198, 360            224, 833            486, 1857
==============================  ==================  ==================  ==================

The difference between the netlists falls as reltol tightens, from 1.03 to 0.45 and 0.09 degree
in fullcode's phase and from 0.28 to 0.08 and 0.008 degree in AM-PM, while either netlist's own
figures move by more than that (fullcode's phase by 1.7 and 2.6 degrees). These comparisons were
made on the design of the margin round at the benches' former 20 ps step. A tighter tolerance
shortens ngspice's step as the 10 ps bound now does, which is why AM-PM at ss_cold fell from
2.67 to 2.19 degrees on the m={S} netlist (Driver energy by stage, Bench time step).

The netlist of record costs two to five times the CPU time of the m={S} one (the table above,
and the runs below), measured on a machine shared with other work. Two fixed-seed samples
of ampm at ss_cold on that design (``signoff sim -j 1 CONFIG ampm --corner ss_cold --samples
2``) draw other devices on the two netlists, since the same seed meets the devices in another
order:

=======================================  ===========  ===========
Figure                                   m={S}        slices
=======================================  ===========  ===========
AM-PM, seed 1, degrees                   3.540        2.695
AM-PM, seed 2, degrees                   2.340        2.777
phase of code 3, seed 1, degrees         120.80       121.56
phase of code 3, seed 2, degrees         123.83       121.51
nominal and both seeds, CPU minutes      6.0          24.1
=======================================  ===========  ===========

Mismatch runs of record
-----------------------

The design of this round (2:1 selector, second slice in bi1 and bq1, 10 ps step, match at
8.5 ohm) was run on the netlist of record with ten fixed seeds (1 to 10), outside CI. The
commands, each with its wall and CPU time from ``/usr/bin/time`` (the nominal run and the ten
samples, several side by side):

- ``signoff sim -j 4 build/slices/dubscpa.toml ampm --corner ss_cold --samples 10``: 15.6 min,
  56.6 CPU min.
- ``signoff sim -j 3 build/slices/dubscpa.toml fullcode --corner ss_hot --samples 10``: 5.6 min,
  15.2 CPU min; the same on a copy whose harness presents 7.5 ohm: 9.5 min, 17.4 CPU min.
- ``signoff sim -j 4 build/slices/dubscpa.toml model --corner ss_hot --samples 10``: 23.2 min,
  83.5 CPU min.
- ``signoff sim -j 4 build/slices/dubscpa.toml fullcode --corner tt --samples 10``: 5.3 min,
  19.2 CPU min, for the supply power at tt, and switch_dc at ss_cold on the same netlist, for the
  switch ratio (seconds).
- For comparison, on the m={S} netlist: ``signoff sim -j 3 signoff/dubscpa.toml ampm --corner
  ss_cold --samples 10`` (6.7 min, 18.1 CPU min) and the same with fullcode at ss_hot and ``-j 2``
  (3.9 min, 7.1 CPU min).

===============================================  =======  ======  ==============  =======  ==============
Figure                                           Nominal  Mean    Range           Sigma    m={S}, range
===============================================  =======  ======  ==============  =======  ==============
AM-PM at ss_cold, codes 3 to 31, degrees         2.36     2.65    2.47 to 2.99    0.16     1.87 to 4.68
phase of code 3 at ss_cold, degrees              163.93   163.8   163.4 to 164.5  0.41     161.6 to 165.0
phase of code 31 at ss_cold, degrees             166.29   166.3   165.9 to 166.6  0.21     165.9 to 166.7
efficiency at ss_hot, %                          12.44    12.42   12.30 to 12.52  0.067    12.21 to 12.76
output power at ss_hot, dBm                      5.44     5.44    5.38 to 5.48    0.029    5.35 to 5.58
pulse width at ss_hot, %                         48.8     49.0    48.6 to 49.5    0.30     48.0 to 49.1
efficiency at ss_hot, match at 7.5 ohm, %        12.01    11.99   11.87 to 12.09  0.064    .
model against transistors at ss_hot, dB          0.043    0.042   0.041 to 0.043  0.0006   .
transistors' output power in the model, dBm      5.44     5.43    5.38 to 5.47    0.029    .
supply power at tt, mW                           36.42    36.41   36.36 to 36.45  0.031    .
switch conductance ratio at ss_cold              1.387    1.391   1.388 to 1.395  0.0023   .
===============================================  =======  ======  ==============  =======  ==============

AM-PM at ss_cold holds 3 degrees in every sample, with 0.013 degree to spare in the worst
(seed 1), so the margin target under mismatch is met with nothing to trade. Efficiency at ss_hot
holds 12% in every sample at 8.5 ohm. With the match at 7.5 ohm six samples of ten fall below
12% (11.87% to 11.99%), which misses that margin target. The model's agreement stays at 0.041 to
0.043 dB in every sample, where it read 0.41 to 0.68 dB when the model and the transistors drew
their devices separately. The m={S} netlist draws each cell's width and length terms once, so
its AM-PM spreads four times as wide and two samples pass 3 degrees; its spread is that of the
bench, not of the silicon, and it is kept only for nominal runs.

On the drawn driver row (commit 68c14f7), ``make slices`` writes the same netlist with drvrow's
merged extraction split slice by slice, and ``signoff sim -j 2 build/slices/dubscpa.toml
fullcode --corner ss_hot --samples 10`` (11.8 min of wall time on two cores, sharing the
machine with a CI run) gives:

===============================================  =======  ==============  =======
Figure                                           Nominal  Range           Sigma
===============================================  =======  ==============  =======
efficiency at ss_hot, %                          12.27    12.16 to 12.36  0.064
output power at ss_hot, dBm                      5.48     5.43 to 5.52    0.029
pulse width at ss_hot, %                         49.3     48.5 to 50.6    0.67
supply of the selectors and drivers, mW          11.30    11.29 to 11.32  0.007
===============================================  =======  ==============  =======

Efficiency at ss_hot holds 12% in every sample at 8.5 ohm. ``signoff sim -j 8
build/slices/dubscpa.toml ampm --corner ss_cold --samples 10`` on the same netlist (10.9 min of
wall time) gives AM-PM at ss_cold of 2.04 degrees nominal and 1.55 to 3.39 over the ten seeds
(sigma 0.53), where the row before the driver row was drawn gave 2.47 to 2.99: seed 7 passes
3 degrees, so the margin target of 3 degrees in every sample is missed on the drawn row. The
phase of code 3, which bi1 and bq1 make with bi2 and bq2, spreads 122.9 to 125.2 degrees
(sigma 0.71, against 0.41 before). The model's run of record at ss_hot was stopped when its
drive transient was found to measure the negative cells before the drawn sign lines settle
(Failures of the driver row), and was not run again in this round.

Crossings
---------

``make crossings`` runs switch_dc, fullcode and function at the crossings that the
specification's ranges allow beyond the four locked corners, with the interconnect corner that
follows the passives, outside CI. It was run on the drawn driver row (commit ac00aa6) with
``signoff sim -j 3 flow/crossings.toml switch_dc fullcode function --corner
ss_bcs_cold,ff_wcs_cold,ff_low_hot`` (11.2 minutes on three cores). Every figure holds its row
and the pulse stays inside its 55% bound. The delay spread between cells, 2.37 ps at the ss MOS,
best-case rsil crossing, is past its 2 ps budget, as it is at ss_cold (2.30 ps), where the row
before the driver row was drawn had 0.49 and 0.35 ps: bi1 and bq1 set it (Driver row). The
switch's ratio at that crossing is 1.54 for crsw alone, within the 1.6 row; the unit resistance
that a shorter rsil would buy (attempts 11 and 12 of the margin round) would take it past 1.6.

==============================  ======  =======  =====  ==========  ======  =======  =========
Corner                          g       r diff,  Pout,  Efficiency  Pulse,  Delay    Vector
                                ratio   %        dBm                %       spread,  error, %
                                                                            ps
==============================  ======  =======  =====  ==========  ======  =======  =========
ss MOS, bcs passives, 1.08 V,   1.54    10.3     6.77   16.0%       45.4    2.37     6.95
-40 C
ff MOS, wcs passives, 1.32 V,   1.06    9.2      8.09   14.0%       35.5    1.16     1.99
-40 C
ff MOS, bcs passives, 1.08 V,   1.09    11.2     6.26   13.7%       43.4    1.76     2.19
125 C
==============================  ======  =======  =====  ==========  ======  =======  =========

The fast MOS at low supply and 125 C with best-case rsil is the worst for the pull-up against
the pull-down (11.2% for crsw alone, against the plan's 12% budget), because the pull-up rsil is
5% shorter than a match at tt would need.

Model
-----

The model (dubscpa/model.py) solves the switched array over the LO period. Every cell is its
switch, taken from DC sweeps over gate and output voltage and from its capacitances, with its
gate on its own driver. The switch outputs, the plate routes, the extracted array, the plate and
top-plate wiring and the off-chip match form one linear network, which is integrated with
second-order backward differences at 256 steps a period, with Newton on the switch outputs and
gates at each step, until the load's fundamental changes by less than 1e-5 from one period to
the next. That fundamental, against LO0, is the code's output. Nothing is trimmed or fitted.

Its inputs come from one ngspice session at the corner, run by the bench itself:

==========================  ==============================================  ==========================
Input                       Analysis                                        Used as
==========================  ==============================================  ==========================
Switch current              DC, gates from 0 to VDD and outputs from -0.25  current of each switch
                            to 1.25 VDD, both in steps of 0.05 VDD
Switch capacitances         AC at 915 MHz, gate and output at 0, 0.5 and 1  output capacitance and
                            VDD, output and then gate excited, current at   gate-to-output
                            the output                                      capacitance
Gate capacitances           the same AC runs, current at the gate           gate node and
                                                                            output-to-gate capacitance
Driver current              DC, gates swept with the drivers' outputs high  each driver's pull-up and
                            (selectors idle) and low (selectors' outputs    pull-down
                            forced high)
Plate routes                AC, every plate at 1 V into the forced outputs  route resistance
Array                       AC, one pin at a time                           13-node admittance
Gate and open output        transient, full code of either sign, plates     gate drive, and E_k and
                            off the array, 5.1 periods, the fifth measured  D_k of the linear model
==========================  ==============================================  ==========================

Each driver is taken as the current that it pushed into its gate in the open-circuit transient,
found from the gate and output waveforms and the gate's capacitances, changed by its DC current's
dependence on the gate voltage on the side that is on (the side towards which the open gate
moves, or at whose rail it rests). Under load the output moves later than with the outputs open,
and the charge that it pulls through the switch's gate-drain capacitance moves the gate. An idle
cell's gate stays at VDD. The match and the plate and top-plate capacitances are read from the
harness and pa_core. The route resistances are simulated, because pa_core gives them at 27 C and
the kit's Rparasitic has a temperature coefficient of 3.53e-3/K (0.76 times at -40 C, 1.35 times
at 125 C).

The linear model stays as the settled model's limit: every cell its open-circuit output E_k
behind R_k = D_k R_up + (1 - D_k) R_down, with R_up and R_down the chord over the first 20% of
the swing from each rail, so that the array is linear at the fundamental. A gate that steps
between the rails, with equal pull-up and pull-down, gives the linear model's output, which a
pytest case holds to 1e-4 and 0.1 degree (the integration's own lag is 0.07 degree at 256 steps).
The bench prints its agreement as linear_agree_db, and the ACLR's table of all 3969 code pairs
comes from it.

The session runs on one netlist (benches/model_circuit.spice): the harness and pa_core's body at
the top level, which blocks.harness_lines and blocks.drive_cells take from their files, and
resistors that the control section sets to 1 mohm or 1 tohm to force the switch row's gates and
outputs, to force the selectors' outputs high, to take the plates off the array and to tie the
array's pins to its AC sources. It runs the sweeps and AC analyses first, then the stepped
transient of the diagonal codes 3, 8, 16 and 31 on the whole circuit with the plates on the
array (each code held 6 LO periods and the last one measured), then the open-circuit
transients. ngspice draws each device's mismatch once, as it expands the netlist, so in a
mismatch sample the model and the transistors that it is judged against share one draw. The
enables and signs come from the code logic, as in the transistor benches, because its flip-flops'
outputs bounce by 40 mV as the selectors switch, which delays one edge of the selectors' outputs
by about 2 ps at ss_cold. The transients integrate with gear at a step of at most 5 ps. At 20 ps, the step of the
other transistor benches, the stepped transient at ss_cold read 0.072 dB low and 1.4 to 1.9
degrees early, differently at each code:

==================  ========================  ==================================
Step                Code 31 against 5 ps, dB  Codes 3, 8, 16, 31 against 5 ps, deg
==================  ========================  ==================================
20 ps               -0.072                    -1.94, -1.56, -1.60, -1.42
10 ps               -0.008                    -0.40, -0.39, -0.39, -0.38
2 ps                +0.002                    +0.16, +0.16, +0.16, +0.16
==================  ========================  ==================================

The transistors' spread of phase over the diagonal in the bench's own stepped transient falls
from 1.59 to 0.63 degree at tt, from 2.57 to 2.06 at ss_cold, from 1.55 to 1.45 at ss_hot and
from 1.13 to 0.49 at ff_cold with the 5 ps step. That spread is not the ampm row's figure (a
7-period hold in its own bench), but that bench integrates at 20 ps.

Cause of the earlier error
~~~~~~~~~~~~~~~~~~~~~~~~~~

The linear model read 0.49 dB high at ss_hot and 0.46 dB at ss_cold, with u0's plate 3.4
degrees early at ss_cold against 0.9 degree late for u3. A block run found the cause: the
selectors, drivers, switch row, routes and array, both halves driven at full code, with the top
plate forced by 80 series sine sources that repeat the transistors' own top plate over the last
period at code 31 of the stepped transient (scratch decks, not in the project). Each cell then
carries the current that it carries in the whole circuit. The plates against the transistors at
ss_cold, in dB and degrees:

=========================================================  ==============  ==============  ==============
Block run                                                  u0              u3              bi1
=========================================================  ==============  ==============  ==============
enables from ideal sources, trapezoidal at 10 ps           -0.019, +1.93   +0.056, +0.95   -0.025, +1.58
enables from the code logic                                -0.028, +1.55   +0.037, +0.67   -0.027, +1.50
and gear at 20 ps, as the stepped transient                -0.002, +0.05   -0.001, +0.03   -0.002, +0.05
and ideal rails                                            +0.009, +0.16   +0.007, -0.01   +0.009, +0.16
and the gates replaying the open-output run                +0.033, -2.48   +0.010, +0.28   +0.033, -2.60
the linear model, routes at the corner's temperature       -0.081, +4.01   -0.013, -0.81   -0.080, +3.74
=========================================================  ==============  ==============  ==============

The third row reproduces the transistors at every plate, and did so at ss_hot too (within 0.003
dB and 0.02 degree). Each cell's output and current under load there give an effective source
behind its R_k, and with those sources in place of E_k the linear model's full-code output
against the transistors' moves as follows (load, dB and degrees):

==========================================================  ==============  ==============
Linear model                                                ss_hot          ss_cold
==========================================================  ==============  ==============
as it was, routes at 27 C                                   +0.493, +0.92   +0.458, +1.79
routes at the corner's temperature                          +0.364, +0.99   +0.558, +1.73
E_k from an open-circuit run with the code logic, gear      +0.348, +0.04   +0.537, +0.48
E_k from the loaded block run                               +0.042, +0.44   +0.073, +0.55
==========================================================  ==============  ==============

The switch while its gate moves is worth 0.31 dB at ss_hot and 0.46 dB at ss_cold. It does not
shrink each cell's own source much (0.07 to 0.12 dB), but it turns the halves apart. At ss_cold
the I cells' effective sources lag E_k by 3.5 to 3.7 degrees and the Q cells' lead by 1.4, so
the diagonal, the sum of the two halves at 90 degrees, loses 0.4 dB. Where a cell sits on the
LO lines and rails does not set the split: u0 and u1, at the two ends of the row, agree within
0.01 degree, and ideal rails move the plates by at most 0.16 degree and 0.01 dB (the supply's IR
drop). The route resistance's temperature coefficient is worth 0.13 dB at ss_hot and -0.10 dB at
ss_cold, the enables and the drive deck's integration about 0.02 dB, and the remaining 0.04 and
0.07 dB are the stepped transient's own error at its 20 ps step. The replayed gates show that
the gate also answers its load, through the switch's gate-drain capacitance, by 2.5 degrees on
the I cells at ss_cold.

A per-cell version of the settled model, against the same forced top plate, put u0's loaded plate
2.6 degrees late with the gate from the open-output run and within 0.1 degree (0.012 dB) with
the driver and gate node described above. With the DC table and the output capacitance alone,
its open-circuit output was 5.6 degrees early; the gate-to-output capacitance brought it within
0.7 degree.

Figures
~~~~~~~

``signoff sim signoff/dubscpa.toml model --corner CORNER`` on commit b3b2ce5 (outside CI), against
the CI run of 2026-12-21 on commit e3021b8 (before):

=======  =============  ========  ============  ======================  ==========================
Corner   agree_db       linear    Transistors,  error at 3, 8, 16, LSB  error at 3, 8, 16, degrees
         before, after  agree_db  dBm, before,  before; after           before; after
                                  after
=======  =============  ========  ============  ======================  ==========================
tt       0.16, 0.029    0.188     7.45, 7.44    -0.04, -0.10, -0.14;    1.93, 0.79, 0.52;
                                                +0.007, +0.002, -0.007  +0.09, +0.06, +0.06
ss_hot   0.49, 0.037    0.348     5.39, 5.44    -0.11, -0.23, -0.31;    2.14, 1.80, 1.21;
                                                +0.007, -0.001, -0.011  -0.10, -0.02, +0.02
ss_cold  0.46, 0.025    0.528     6.37, 6.44    -0.15, -0.35, -0.47;    2.86, 2.08, 1.45;
                                                +0.035, +0.055, +0.060  -0.34, -0.22, -0.10
ff_cold  0.01, 0.014    0.072     8.40, 8.37    -0.03, -0.04, -0.05;    1.36, 0.43, 0.21;
                                                -0.004, +0.006, +0.001  +0.33, +0.11, +0.05
=======  =============  ========  ============  ======================  ==========================

The model reads 0.014 to 0.037 dB from the transistors at full code, high at every corner but
ss_cold, and within 0.06 LSB and 0.34 degree at the lower codes. On this round's design (2:1
selector, 10 ps step) the CI run of commit 33fba00 gave 0.033, 0.043, 0.015 and 0.011 dB at tt,
ss_hot, ss_cold and ff_cold, with the lower codes within 0.052 LSB and 0.63 degree. On the drawn
driver row the CI run of commit e9b4384 gave 0.042, 0.058, 0.0003 and 0.019 dB, and INL 0.039 to
0.076 LSB over the ten samples. The bench costs 5.1 to 5.6 CPU
minutes a corner on a shared machine. At tt the stepped transient takes 3.0 of them, the sweeps
and AC runs 1.1, the two open-circuit transients 1.25 and the settled solve 6 s.

INL runs the settled model over the 63 codes of I at Q = 0, against the end-point line through
-31 and +31, with the row's 10 fixed-seed samples at tt. The samples take the kit's mismatch in
the carray units, one by one, and in the merged switch row, the m={S} selectors and drivers,
whose width and length terms are drawn once a cell (Mismatch), and the code logic. model_inl
simulates only the I cells' selectors and drivers, which never see a Q code, and leaves out the
stepped transient. ``signoff sim signoff/dubscpa.toml model_inl --corner tt --samples 2`` gave
0.043 and 0.061 LSB, which now carry the bow of the switches as well as mismatch and
quantization.

ACLR is that of a 1 Msymbol/s QPSK signal with a root-raised-cosine pulse (roll-off 0.35, 32
symbols long, 4096 symbols of seed 1) sampled at the benches' f_LO/7, quantized to the 6-bit codes
and sent through the linear model with a seeded draw of the units' capacitance (sigma 1% over the
square root of the area in um^2, the kit's cap_cmim mismatch, seed 1), in 1.35 MHz channels at
+-2 MHz. Quantization noise sets it. The rounding error of a signal oversampled this much is not
white and stands about 2.7 dB above white noise next to the channel (1.5 dB at f_LO/10, where the
pytest case holds it). The bench prints a second figure, aclr_ampm_db, with the transistors'
gain over the linear model's at the diagonal codes (amplitude and phase, interpolated linearly in
magnitude and held below code 3) applied to every sample.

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
standard cells, 14 of them flip-flops, and 678 fillers. The clock is constrained at the
benches' sample period, f_LO/7 (7.650 ns), and the flow script refuses a constraint that differs
from the period that dubscpa/stimulus.py gives the benches by 1 ps or more. The codes arrive
half a period after the rising edge, the outputs have half a period, and every delay carries a
5% derate. On the routed layout with the flow's extracted parasitics the worst setup slack is
3.034 ns (slow, 1.08 V, 125 C) and the worst hold slack 0.275 ns (fast, 1.32 V, -40 C), with no
detailed-route DRC or antenna violation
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
carray_bi2_three_units                inl                     0.84 to 0.87 LSB over the 10 samples
code_logic_q_unary_from_u0            logic_bench             280007 failed checks
swrow_pin_stack_beside_slice_stack    swrow's Mn.e (pytest)   12 each on M3.e, M4.e and M5.e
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
minutes. The run on commit e3021b8, with the model's stepped transient (about 95 s more a
corner) and the drawn routes and 1 um rsil, took 1028 s and 73 CPU minutes. Why it took less
than the run before was not measured bench by bench. A 2-core machine would need about 40
minutes.

The model bench that solves every switch over the period cost 5.1 to 5.6 CPU minutes a corner at
its first 5 ps step, against about 3.3 before, and model_inl, which runs the same session
without the stepped transient, about 2 CPU minutes a sample against 13 s. At the benches' 10 ps
step the model bench takes about 3 CPU minutes a corner (184 s at ss_hot, ``signoff sim``) and
model_inl about 50 s a sample. The CI run on commit 33fba00, with the 2:1 selector, the 10 ps
step and that model, took 868 s on 8 cores and 64 CPU minutes, every check passing. The 2:1
selector has 22 devices a slice where the 4:1 gate had 56, which shortens every whole-circuit
run; how much of the saving comes from it was not measured bench by bench. A 2-core machine
would need about 35 minutes.

The CI run on commit e9b4384, with the drawn driver row, took 1794 s on 8 cores and 109 CPU
minutes, every configuration ending SIGNOFF PASS but drvrow's, which is OPEN on its delay row.
drvrow's configuration adds DRC, LVS and extraction of three blocks and its delay bench (230 s
at each of three corners side by side, on Magic's flat extraction of the row, 3712 devices).
The whole-circuit benches simulate drvrow's merged extraction (344 devices, against 22 and 6
unit devices with m for each of the 26 instances of the schematic); how much of the rise from
64 CPU minutes comes from each was not measured bench by bench. It is above the 100 CPU minutes
aimed at, and a 2-core machine would need about an hour. The CI run on commit 54e1553, whose
design and benches are those of e9b4384 (it changed the datasheet alone), took 2334 s on 8 cores
and 150 CPU minutes, with the same worst-corner figures and the same signoff results; why it
took 41 CPU minutes more was not looked into. The CI runs on commits b91f4b4 and 8cbbbdd took 2275 s and 144 CPU minutes, and
2406 s and 152 CPU minutes, with the same worst-corner figures and signoff results. At 152 CPU
minutes a 2-core machine would need about 76 minutes.
