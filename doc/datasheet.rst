dubscpa datasheet
=================

dubscpa is a signed 6-bit quadrature switched-capacitor power amplifier for a 915 MHz
transmitter on IHP SG13G2. A code (I, Q), each a sign and a magnitude from 0 to 31, sets the
phasor I + jQ of the output against LO0. Full code is I = Q = 31.

Every figure on this sheet is labelled by its source. *Extracted core* means the whole circuit
in ngspice with carray and swrow simulated from their drawn layouts (extracted with capacitance
only, their wiring resistance computed from the drawn geometry) and the selectors, drivers and
logic as transistor-level schematics with estimated wire loads. *Schematic* means the leaf-cell
schematics alone. No figure comes from the model yet, because it does not exist.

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
rst_n                       input      asynchronous reset, every cell idle
i_s, i_m[4:0]               input      I sign and magnitude
q_s, q_m[4:0]               input      Q sign and magnitude
top                         output     joined top plates, to the off-chip L-match
==========================  =========  ==============================================

A code takes effect one clock edge after it is presented. The codes must be stable around the
rising clock edge, and the testbenches change them on the falling edge.

Operating conditions
--------------------

Supply 1.08 to 1.32 V, temperature -40 to 125 C. The match is 6.15 nH with a coil Q of 15 in
series from ``top``, then 8.89 pF to ground and the 50 ohm load, which presents about 9 ohm to
the array.

Performance
-----------

Extracted core (carray and swrow from their drawn layouts, the selectors, drivers and logic as
schematics), full code (I = Q = 31) unless stated, from ``signoff run signoff/dubscpa.toml`` in the
CI run of this design on 2026-12-21. The switch ratio is crsw's schematic. Corners: tt (1.2 V,
27 C), ss_hot (1.08 V, 125 C, worst-case passives), ss_cold (1.08 V, -40 C, worst-case passives),
ff_cold (1.32 V, -40 C, best-case passives).

==========================================  ==============  ======  ======  =======  =======
Parameter                                   Limit           tt      ss_hot  ss_cold  ff_cold
==========================================  ==============  ======  ======  =======  =======
Output power into 50 ohm, dBm               at least 5      7.30    5.55    6.40     8.18
Efficiency, drivers and match included, %   at least 12     14.1    12.1    14.5     14.2
Supply power, mW                            at most 40, tt  38.2    29.6    30.2     46.2
Switch supply (VDD_SW), mW                                  23.3    18.1    18.6     27.2
Selectors and drivers (VDD_DRV), mW                         14.9    11.5    11.6     18.9
Logic (VDD_DIG), mW                                         0.03    0.03    0.03     0.04
AM-PM, codes 3 to 31 on the diagonal, deg   at most 3       1.61    1.85    2.69     0.83
Vector error of the function codes, %       at most 10      2.76    4.11    6.17     1.71
Switch conductance ratio (schematic)        at most 1.6     1.12    1.15    1.36     1.10
Bottom-plate pulse width, % of period                       39.9    48.4    43.9     34.6
Delay spread between cell sizes, ps                         0.16    0.42    1.15     0.10
==========================================  ==============  ======  ======  =======  =======

A ten-sample fixed-seed mismatch run at tt (outside CI) gave AM-PM from 1.05 to 2.71 degrees,
1.86 on average, with the selectors', drivers' and switches' mismatch overstated (design notes,
Mismatch).

INL, the model's ACLR and the model's agreement with the transistors are not measured yet,
because the model does not exist yet.

.. figure:: fullcode_tt.png

   Full code at tt over the measured LO period and the two before it: LO0, the bottom plate of u0
   and the load voltage (extracted core).

.. figure:: ampm.png

   Output amplitude and phase of the diagonal codes at the four corners (extracted core).

Drawn core
----------

=======  ==================  ==========================================================
Block    Size                Contents
=======  ==================  ==========================================================
carray   215 um x 129.5 um   62 cap_cmim units of 9.8 um in common centroid, 38 dummies
swrow    467 um x 64 um      62 switch slices, TopMetal rails, a tap stack in each slice
=======  ==================  ==========================================================

Both pass the kit's KLayout DRC and signoff's LVS (``signoff run signoff/carray.toml`` and
``signoff run signoff/swrow.toml``). carray holds each cell's capacitance to within 0.18% of its
weight at three corners and 0.29% over ten mismatch seeds; swrow holds its pull-up and pull-down
within 12% at tt, ss_cold and ff_cold. The routes between the blocks are not drawn yet.

.. figure:: carray.png

   carray: the plates (Metal5), the Metal3 lines and TopMetal1 buses of the bottom-plate routes,
   and the TopMetal2 pins and top-plate strap.

.. figure:: swrow.png

   The west end of swrow, rails left out: u0's eight slices, each an NMOS and a PMOS below its
   two rsil.
