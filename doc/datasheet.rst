dubscpa datasheet
=================

dubscpa is a signed 6-bit quadrature switched-capacitor power amplifier for a 915 MHz
transmitter on IHP SG13G2. A code (I, Q), each a sign and a magnitude from 0 to 31, sets the
phasor I + jQ of the output against LO0. Full code is I = Q = 31.

Every figure on this sheet is labelled by its source. *Extracted* means the whole circuit in
ngspice with carray, swrow and drvrow (the selectors and drivers) simulated from their drawn
layouts (extracted with capacitance only, their wiring resistance computed from the drawn
geometry) and the logic as transistor-level schematics of the kit's standard cells, its routes
to drvrow estimated. *Schematic* means the leaf-cell
schematics alone. *Model* means the Python model of the switched array (Model, below), built at
each corner from simulations of the extracted blocks. *Logic* figures come from the RTL, its
gate netlist or its routed layout.

Ports
-----

==========================  =========  ==============================================
Port                        Direction  Function
==========================  =========  ==============================================
VDD_SW                      supply     switch row, 1.08 to 1.32 V
VDD_DRV                     supply     selectors and drivers, same supply
VDD_DIG                     supply     code logic, same supply
VSS                         ground
lo0, lo90, lo180, lo270     input      25%-duty LO phases, lo_k centred on k degrees
clk                         input      sample clock, registers on its rising edge
rst_n                       input      asynchronous reset, active low, every cell idle
i_s, i_m[4:0]               input      I sign (1 is negative) and magnitude
q_s, q_m[4:0]               input      Q sign (1 is negative) and magnitude
top                         output     joined top plates, to the off-chip L-match
==========================  =========  ==============================================

Code interface
--------------

The sample clock runs at f_LO/7 (130.7 MHz, 7.65 ns). The codes are registered on its rising
edge and reach the cells one clock later. Each magnitude is split into unary cells of 8 units,
filled from the outside of the row inwards, and binary cells of 4, 2 and 1 units.

==========  ======================================  ===========================================
Register    Cells                                   Content after the rising edge of clk
==========  ======================================  ===========================================
en[0..2]    u0 to u2, 8 units each                  u0 to u(n-1) on, n = i_m[4:3]
en[3..5]    u3 to u5, 8 units each                  u5 down to u(6-n) on, n = q_m[4:3]
en[6..8]    bi4, bi2, bi1                           i_m[2], i_m[1], i_m[0]
en[9..11]   bq4, bq2, bq1                           q_m[2], q_m[1], q_m[0]
i_sgn       every I cell                            i_s: LO0 when 0, LO180 when 1
q_sgn       every Q cell                            q_s: LO270 when 0, LO90 when 1
==========  ======================================  ===========================================

An idle cell holds its bottom plate at ground and ignores its sign. Reset clears every register,
so every cell is idle. The codes should change on the falling clock edge, as the testbenches
do. Routed with the kit's stock OpenROAD flow and timed at the 7.65 ns clock with the codes
arriving half a period after the rising edge, the logic has 3.034 ns of setup slack (slow, 1.08 V,
125 C) and 0.275 ns of hold slack (fast, 1.32 V, -40 C), with a 5% derate on every delay
(logic, flow bench).

Operating conditions
--------------------

Supply 1.08 to 1.32 V, temperature -40 to 125 C. The match is 6.063 nH with a coil Q of 15
(2.324 ohm) in series from ``top``, then 9.267 pF to ground and the 50 ohm load, which presents
8.5 ohm to the array at 915 MHz with the tt array, centred on 1.05 times the 9 pF array.

Performance
-----------

Full code (I = Q = 31) unless stated, from ``signoff run signoff/dubscpa.toml`` in the CI run of
commit e9b4384 on 2026-12-21. Corners: tt (1.2 V, 27 C, typical interconnect), ss_hot (1.08 V,
125 C, worst-case passives, high-resistance interconnect), ss_cold (1.08 V, -40 C, worst-case
passives, high-resistance interconnect), ff_cold (1.32 V, -40 C, best-case passives,
low-resistance interconnect).

===============================================  =========  ==============  ======  ======  =======  =======
Parameter                                        Source     Limit           tt      ss_hot  ss_cold  ff_cold
===============================================  =========  ==============  ======  ======  =======  =======
Output power into 50 ohm, dBm                    extracted  at least 5      7.51    5.48    6.45     8.47
Efficiency, drivers and match included, %        extracted  at least 12     15.0    12.27   15.0     15.5
Supply power, mW                                 extracted  at most 40, tt  37.5    28.8    29.5     45.3
Switch supply (VDD_SW), mW                       extracted                  22.7    17.4    18.0     26.6
Selectors and drivers (VDD_DRV), mW              extracted                  14.8    11.3    11.4     18.7
Logic (VDD_DIG), mW                              extracted                  0.07    0.10    0.10     0.05
AM-PM, codes 3 to 31 on the diagonal, deg        extracted  at most 3       0.66    0.95    2.05     0.72
Vector error of the function codes, %            extracted  at most 10      2.75    4.27    6.92     2.16
Switch conductance ratio, DC (I/V)               schematic  at most 1.6     1.13    1.17    1.39     1.11
Switch conductance ratio, incremental (dI/dV)    schematic                  1.51    1.69    3.23     1.38
Bottom-plate pulse width, % of period            extracted                  41.8    49.3    45.0     35.8
Delay spread between cell sizes, ps              extracted                  1.59    2.15    2.29     1.38
Model against transistors, full-code power, dB   model      at most 0.5     0.042   0.058   0.0003   0.019
INL of the I axis, 10 mismatch samples, LSB      model      at most 0.5     0.076
ACLR, 1 Msymbol/s QPSK, dB                       model                      53.2    52.9    53.1     53.2
ACLR with the measured AM-AM and AM-PM, dB       model                      53.2    52.8    51.3     53.3
===============================================  =========  ==============  ======  ======  =======  =======

With the match at 8.0 ohm (5.968 nH, 2.287 ohm, 9.686 pF) the efficiency at ss_hot is 12.08%
and at 7.5 ohm (5.868 nH, 2.249 ohm, 10.155 pF) 11.85% (extracted, ``signoff sim`` on a copy of
the harness, design notes, Driver row). The delay spread between cells is set by bi1 and bq1,
whose stacked second slice joins the first on a column (design notes, Driver row).

The switch ratio row reads DC conductance, current over voltage, as the specification's model
sentence does; the incremental ratio is given beside it, and shows the transistors leaving
triode at ss_cold at the ends of the swing.

The logic bench reports no failed check over all 4096 codes and 4000 random periods with resets,
and no unknown output after reset in the RTL or the gate netlist. The routed logic has no DRC or
antenna violation.

.. figure:: fullcode_tt.png

   Full code at tt over the measured LO period and the two before it: LO0, the bottom plate of u0
   and the load voltage (extracted).

.. figure:: ampm.png

   AM-AM and AM-PM: output amplitude and phase of the diagonal codes at the four corners
   (extracted).

.. figure:: inl.png

   INL of the 63 codes of the I axis at Q = 0 against the end-point line, ten mismatch samples
   at tt (model).

.. figure:: qpsk_spectrum.png

   Output spectrum of the QPSK signal at tt, with the main and adjacent channels (model).

Supply split
------------

Each stage of the selectors and drivers on a supply of its own (scratch copy of fullcode, match
at 8.5 ohm), summed over the twelve cells, against the charge that its load takes from it. The
next input of the last stage is the switch gates with their bus and route. The rest is the
stage's own drains and the Miller charge of its input.

=================  ======  ========  ===========  ========  ========  ========
Stage              Corner  Supply,   Next input,  Wiring,   Crowbar,  Rest,
                           mW        mW           mW        mW        mW
=================  ======  ========  ===========  ========  ========  ========
selectors          ss_hot  1.037     0.244        0.033     .         0.760
driver stage 1     ss_hot  0.625     0.511        0.033     0.020     0.061
driver stage 2     ss_hot  2.299     2.056        0.033     0.030     0.180
driver stage 3     ss_hot  6.698     5.837        0.132     0.075     0.654
selectors          tt      1.352     0.332        0.041     .         0.979
driver stage 1     tt      0.819     0.683        0.041     0.021     0.074
driver stage 2     tt      2.940     2.680        0.041     0.025     0.194
driver stage 3     tt      8.732     7.736        0.163     0.078     0.755
=================  ======  ========  ===========  ========  ========  ========

The switch supply (VDD_SW) carries the power into the match, the switch and wiring conduction,
the charge shared between the I and Q halves (C_tot VDD^2 f / 2, at its floor for pulses wider
than a third of the period) and the charge of the switch drains, rsil bodies and plates.

Mismatch
--------

Ten fixed seeds (1 to 10) at the corner that bounds each row, outside CI, on the drawn driver
row (commit 68c14f7; the commits after it change only the model's code, the pending list and the
documents) and on the netlist in which every slice of the selectors, drivers and switch row is an
instance of its own, as silicon draws it (``make mismatch``; design notes, Mismatch runs of
record). The match presents 8.5 ohm. The nominal phase of code 3 was not recorded on this run.

==============================================  =========  ================  ========
Figure                                          Nominal    Range             Sigma
==============================================  =========  ================  ========
AM-PM at ss_cold, codes 3 to 31, degrees        2.04       1.55 to 3.39      0.53
phase of code 3 at ss_cold, degrees             .          122.9 to 125.2    0.71
efficiency at ss_hot, %                         12.27      12.16 to 12.36    0.064
output power at ss_hot, dBm                     5.48       5.43 to 5.52      0.029
pulse width at ss_hot, %                        49.3       48.5 to 50.6      0.67
selector and driver supply at ss_hot, mW        11.30      11.29 to 11.32    0.007
==============================================  =========  ================  ========

Efficiency at ss_hot holds 12% in every sample. AM-PM at ss_cold fails 3 degrees in one sample of
ten (3.39 degrees, seed 7). The AM-PM row is set at the corners, not under mismatch, so no row of
the specification is missed, but the design's own margin target of 3 degrees in every sample is
missed (``signoff/pending``). bi1 and bq1, which make code 3 with bi2 and bq2, set the spread
(design notes, Mismatch runs of record and Driver row).

The model's agreement, efficiency with the match at 7.5 ohm, supply power at tt and the switch
ratio were not run under mismatch on the drawn driver row. On the design before it was drawn,
on the same kind of netlist and seeds, they gave:

==============================================  =========  ================  ========
Figure, design before the driver row was drawn  Nominal    Range             Sigma
==============================================  =========  ================  ========
efficiency at ss_hot, match at 7.5 ohm, %       12.01      11.87 to 12.09    0.064
model against transistors at ss_hot, dB         0.043      0.041 to 0.043    0.0006
supply power at tt, mW                          36.42      36.36 to 36.45    0.031
switch conductance ratio at ss_cold             1.387      1.388 to 1.395    0.0023
==============================================  =========  ================  ========

On the drawn driver row the nominal efficiency at 7.5 ohm is already 11.85% (Performance). On
the design before the driver row was drawn, the m={S} netlist (the benches' nominal netlist,
which draws the width and length terms of a whole cell once) gave AM-PM from 1.87 to 4.68
degrees and efficiency from 12.21% to 12.76% on the same seeds.

Model
-----

The model solves the switched array into the L-match over the LO period for each code. Every
switch is its DC current over gate and output voltage with its capacitances, every gate follows
its own driver, and the array, routes and match are linear. At each corner it is built from one
ngspice session of the whole circuit, which sweeps the extracted switch row and the drivers,
measures the capacitances, the plate routes and the extracted array by AC runs, and runs the
selectors, drivers and switch row at full code of either sign with the plates off the array. The
same session runs the stepped transient of the diagonal codes that the model is judged against,
so a mismatch sample draws every device once for both. The model has no trim and no fitted term.
Its earlier form, each cell an open-circuit source behind its switch resistance, is kept as the
limit of an instantaneous gate edge. It left out the switch while its gate moves and read up to
0.49 dB high at the slow corners (design notes, Model).

In the CI run that the table quotes the full-code output is within 0.011 to 0.043 dB of the
transistors at the four corners (the earlier form reads 0.07 to 0.52 dB off), and the diagonal
codes 3, 8 and 16 within 0.052 LSB and 0.63 degree. INL comes from it, with the bow of the
transistors that it now carries. The plain ACLR comes from the earlier form, so it covers
quantization and mismatch only; the bench prints a second ACLR with the transistors' measured
AM-AM and AM-PM applied.

The ACLR is that of 4096 QPSK symbols (seed 1) at 1 Msymbol/s with a root-raised-cosine pulse of
roll-off 0.35, sampled at the benches' f_LO/7 and quantized to the 6-bit codes, with a seeded
draw (seed 1) of the capacitor units' mismatch at the kit's sigma. The channels are 1.35 MHz wide
and the adjacent ones sit at +-2 MHz. Quantization noise sets the plain figure.

Drawn core
----------

=======  ==================  ==========================================================
Block    Size                Contents
=======  ==================  ==========================================================
carray   415 um x 130 um     62 cap_cmim units of 9.8 um in common centroid, 46 dummies,
                             and every bottom-plate route down to swrow's pins
swrow    467 um x 42.4 um    62 switch slices, TopMetal rails fed from both ends, a tap
                             stack in each slice
drvrow   467 um x 50.2 um    62 selector and driver slices under swrow's, and one more
                             under each of bi1 and bq1, the LO lines and the sign lines
core     467 um x 222 um     the three blocks stacked, 0.104 mm2
=======  ==================  ==========================================================

From south to north the core is drvrow, swrow and carray. Each driver slice's output meets its
switch slice's gate bus on a stub at the shared edge, and each bp_k pin of swrow lies on
carray's (same x, Metal3), so every net from the four LO pins to the top plate is drawn. The
rows run west to east u0, u2, u4, bi4, bi2, bi1, bq1, bq2, bq4, u5, u3 and u1, with the binary
cells under carray's middle columns. The logic is placed and routed by the flow on its own,
south of drvrow, and its routes to drvrow's en and sign pins are estimated (20 fF an enable,
8 fF a sign).

================  =========  ======================================================
drvrow pin        Layer      Place
================  =========  ======================================================
lo0 to lo270      TopMetal2  middle of the row, on each LO line
en_0 to en_11     Metal4     south edge, at the middle slice of each cell
i_sgn, q_sgn      Metal4     south edge, 216.2 and 253.9 um from the west end
out_0 to out_11   Metal2     north edge, on swrow's gate stubs
VDD, VSS          TopMetal2  both ends of the row (VDD is VDD_DRV)
================  =========  ======================================================

All three pass the kit's KLayout DRC and signoff's LVS (``signoff run`` on signoff/carray.toml,
swrow.toml and drvrow.toml). That deck reports none of the wide-line space rows (M1.e, M1.f,
Mn.e, Mn.f and TM2.bR); all three hold them in ``tests/test_layout.py``, which checks them
from the kit's own rule values. carray holds each cell's capacitance to within 0.20% of its weight
at three corners and 0.37% over ten mismatch seeds; swrow holds its pull-up and pull-down
within 12% at tt, ss_cold and ff_cold. In drvrow the ten cells other than bi1 and bq1 agree in
their delay from the LO pin to the driver output within 0.9 ps on each LO line; bi1 and bq1,
whose stacked second slice joins on a column, are 2 to 6 ps off (design notes, Driver row).

.. figure:: carray.png

   carray: the plates (Metal5), the Metal3 lines, the TopMetal1 buses and drops of the
   bottom-plate routes down to swrow's pins, the TopMetal2 drops of the binary cells and the
   top-plate strap.

.. figure:: swrow.png

   The west end of swrow, rails left out: u0's eight slices, each an NMOS and a PMOS below its
   two 1 um rsil.

.. figure:: drvrow.png

   drvrow from bi2 to bq2, TopMetal left out: the slices of band M under swrow's edge (north),
   the second slices of bi1 and bq1 stacked under their own, and the Metal4 columns down to the
   LO and sign lines of band L.
