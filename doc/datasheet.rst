dubscpa datasheet
=================

dubscpa is a signed 6-bit quadrature switched-capacitor power amplifier for a 915 MHz
transmitter on IHP SG13G2. A code (I, Q), each a sign and a magnitude from 0 to 31, sets the
phasor I + jQ of the output against LO0. Full code is I = Q = 31.

Every figure on this sheet is labelled by its source. *Schematic* means the transistor-level
schematic with estimated wire loads, simulated in ngspice by the project's testbenches; no figure
is from an extracted layout or from the model yet, because neither exists.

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

Schematic, full code (I = Q = 31) unless stated, from ``signoff run signoff/dubscpa.toml``
in the CI run of this design on 2026-12-20. Corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C,
worst-case passives), ss_cold (1.08 V, -40 C, worst-case passives), ff_cold (1.32 V, -40 C,
best-case passives).

==========================================  ==============  ======  ======  =======  =======
Parameter                                   Limit           tt      ss_hot  ss_cold  ff_cold
==========================================  ==============  ======  ======  =======  =======
Output power into 50 ohm, dBm               at least 5      7.37    5.56    6.45     8.24
Efficiency, drivers and match included, %   at least 12     14.3    12.2    14.7     14.4
Supply power, mW                            at most 40, tt  38.2    29.4    30.0     46.3
Switch supply (VDD_SW), mW                                  22.5    17.5    18.0     26.1
Selectors and drivers (VDD_DRV), mW                         15.6    11.9    12.0     20.1
Logic (VDD_DIG), mW                                         0.05    0.05    0.05     0.07
AM-PM, codes 3 to 31 on the diagonal, deg   at most 3       1.70    1.75    2.55     0.76
Vector error of the function codes, %       at most 10      2.85    3.93    6.46     1.16
Switch conductance ratio                    at most 1.6     1.08    1.10    1.25     1.06
Bottom-plate pulse width, % of period                       40.0    48.4    43.9     34.7
==========================================  ==============  ======  ======  =======  =======

INL, the model's ACLR and the model's agreement with the transistors are not yet measured,
because the model does not exist yet.

.. figure:: fullcode_tt.png

   Full code at tt over the three measured LO periods: LO0, the bottom plate of u0 and the load
   voltage (schematic).

.. figure:: ampm.png

   Output amplitude and phase of the diagonal codes at the four corners (schematic).
