# dubscpa

dubscpa is a signed 6-bit quadrature switched-capacitor power amplifier (an RF-DAC) for the
transmit path of a 915 MHz IoT radio, on IHP SG13G2. Each axis takes a sign and a magnitude from
0 to 31. Twelve cells gate one of four 25%-duty LO phases onto the bottom plates of their share of
a 62-unit MIM array, whose joined top plates drive an off-chip L-match into 50 ohm. The cell switch
is a constant-resistance inverter: an rsil drain resistor sits between each transistor and the cell
output, so the pull-up and pull-down resistances are equal and flat over the swing and the array's
source impedance does not move with code.

```
 clk rst_n i_s i_m[4:0] q_s q_m[4:0]
        |
   code_logic (14 flip-flops): en for each cell, one sign for each axis
        |
 lo0 lo90 lo180 lo270 --> psel x12 --> drv x12 --> crsw x12 (swrow) --> carray (62 units) --> top
                                                                                  |
                                   off chip: 6.063 nH (Q = 15) -- 9.267 pF to ground -- 50 ohm
```

| Cell | Units (S) | Axis | Count |
|---|---|---|---|
| u0 to u2 | 8 | I, from u0 up | 3 |
| u3 to u5 | 8 | Q, from u5 down | 3 |
| bi4, bi2, bi1 | 4, 2, 1 | I | 3 |
| bq4, bq2, bq1 | 4, 2, 1 | Q | 3 |

I+ selects LO0, I- LO180, Q+ LO270 and Q- LO90, so the output is Re{(I + jQ) exp(jwt)}. An idle
cell holds its bottom plate at ground. A magnitude needs at most three unary cells, so each unary
cell serves one axis only and its selector sees only that axis's two phases.

## Results

Figures are from the extracted core: carray and swrow simulated from their drawn layouts
(capacitance extracted, wiring resistance computed from the drawn geometry at each corner's
interconnect corner, the bottom-plate routes drawn), with the selectors, drivers and logic as
transistor-level schematics, and the match presenting 8.5 ohm. The switch ratio is crsw's
schematic, where the specification sets that row, and the last three rows come from the model,
built at each corner from simulations of the extracted blocks. The run is `signoff run
signoff/dubscpa.toml` in the CI run of this design on 2026-12-21 on commit e3021b8 (fresh clone,
SIGNOFF PASS for all three configurations, project items in `signoff/pending`); signoff's report calls these rows "on the
schematic" because the selectors and drivers are not drawn.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Switch conductance ratio, 10% to 90% swing (schematic) | at most 1.6 | 1.13 | 1.17 | 1.39 | 1.11 |
| Incremental (dI/dV) ratio of the same sweep, printed | | 1.51 | 1.69 | 3.23 | 1.38 |
| Full-code output power into 50 ohm, dBm | at least 5 | 7.45 | 5.40 | 6.38 | 8.40 |
| Full-code efficiency, drivers and match included | at least 12% | 15.0% | 12.16% | 14.9% | 15.5% |
| Full-code supply power, mW | at most 40 at tt | 37.1 | 28.5 | 29.2 | 44.7 |
| AM-PM over diagonal codes 3, 8, 16, 31, degrees | at most 3 | 1.60 | 1.53 | 2.67 | 0.90 |
| Worst vector error of the function codes | at most 10% | 2.76% | 3.91% | 6.08% | 1.81% |
| Bottom-plate pulse width (plan's budget) | 33% to 50% | 40.9% | 50.1% | 45.6% | 35.2% |
| Delay spread between cell sizes, ps (budget) | 2 | 0.24 | 0.61 | 1.42 | 0.17 |
| Pull-up against pull-down unit resistance, crsw alone (budget) | within 12% | 1.9% | 2.5% | 6.1% | 6.4% |
| Model against transistors, full-code power, dB (model) | at most 0.5 | 0.16 | 0.49 | 0.46 | 0.01 |
| INL of the I axis, 10 mismatch samples, LSB (model) | at most 0.5 | 0.078 | | | |
| ACLR of a 1 Msymbol/s QPSK signal, dB (model, printed) | | 53.6 | 53.4 | 53.6 | 53.6 |

Under the specification's conditions (match at 8.5 ohm, wiring resistance at its corner, every
route between the drawn blocks drawn) the efficiency row is met with 0.16 point to spare at ss_hot
(11.97% with the match re-centred for 8.0 ohm) and the AM-PM row with 0.33 degree at ss_cold. The
model row in the table is that of the CI run, before the model took in the switch while its gate
moves. The model now solves every switch and gate over the period and reads within 0.014 to
0.037 dB of the transistors at the four corners (``signoff sim``, design notes, Model). The margin targets set for this work are partly missed, with their
best figures: 13% efficiency and 5.5 dBm at ss_hot (12.16%, 5.40 dBm), 2.5 degrees of AM-PM at
ss_cold (2.67), and at most 3 degrees in every one of ten fixed-seed mismatch samples at ss_cold
(five of ten miss, 2.24 to 3.95 degrees, with the drivers' width and length mismatch drawn once a
cell; 1.73 to 3.50 with every slice drawn on its own). Supply power at tt is within its 38 mW
target (37.1) and the switch ratio within 1.5 at every corner (1.39). Ten mismatch samples of
fullcode at ss_hot give 11.98% to 12.43% efficiency. The model and the transistors that it is
judged against now share one draw of every device, and two samples of the model bench at ss_hot
give 0.037 dB each. Supply power at tt (36.95 to 37.26 mW) and the switch ratio at ss_cold
(at most 1.41) hold in every sample. The analysis and every attempt are in the design notes,
section Margin at the specification's conditions. The AM-PM stretch goal of 1 degree at tt is
missed (1.60). The pulse at ss_hot is 50.1% of the period, 0.1 point past the budget, where the
fundamental is at its flat maximum and the I and Q edges stay more than 80 degrees apart.

The code logic passes its own bench (0 failed checks over all 4096 codes and 4000 random periods
with resets, 0 unknown outputs after reset in the RTL and the gate netlist) and routes through
the kit's stock OpenROAD flow at the benches' 7.65 ns clock with 3.034 ns of setup slack,
0.275 ns of hold slack (slow and fast corners, 5% derate) and no violation. All four planted
faults are caught: a shorted pull-down rsil (switch ratio), a carray unit on its neighbour's
route (carray's LVS), bi2 drawn with three units (INL) and Q's unary cells allocated from u0
(logic bench).

The crossings of process, passives, supply and temperature beyond the four corners were run
outside CI and hold every row (design notes). The drawn core is in `signoff/carray.toml` and
`signoff/swrow.toml`, both SIGNOFF PASS in the same CI run. The gate routes from the drivers are
not drawn yet and stand in `signoff/pending` as estimates, with the stretch goal and the missed
margin targets.

## Set-up and use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, Yosys, Magic, netgen,
KLayout, Verilator, Icarus Verilog, OpenROAD with the kit's OpenROAD-flow-scripts platform under
`FLOW_HOME`, python3 with numpy and pytest, and `signoff`, the project's sign-off command. Only a last line of
SIGNOFF PASS from `signoff` is a sign-off; SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

```
make sim     # full-code transient at tt: output power, efficiency and phase
make test    # pytest, then signoff run on every configuration in signoff/
```

Both build what they need first: the leaf-cell netlists from xschem, the code logic through
Yosys onto the kit's standard cells (simulated at transistor level), the drawn core (carray and
swrow) from its Magic scripts, swrow's extraction with parallel devices merged, and the
testbenches' code sources. Three targets run outside CI and their results are recorded in the
design notes. `make crossings` runs switch_dc, fullcode and function at the corners beyond the
locked ones (transistors against passives, fast and hot at low supply). `make mismatch` runs the
mismatch runs of record, ten fixed seeds each of ampm at ss_cold and of fullcode and the model
at ss_hot, on the netlist that `make slices` writes into build/slices, in which every slice of
the selectors, drivers and switch row is an instance of its own. `make flow` runs the code logic
through the stock OpenROAD flow into build/flow, and `make plots` (which needs matplotlib)
redraws the datasheet figures from a sign-off run. `.ci/run` installs what CI needs and calls
`make test`. CI_TIME_SENTENCE

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells psel, drv, crsw |
| layout/ | Magic scripts of the drawn core, carray and swrow, and the floorplan that they share |
| spice/ | swrow, carray, pa_core |
| rtl/ | code_logic |
| flow/ | synthesis, netlisting, the OpenROAD flow script, the extraction merge, layout figures and the crossings configuration |
| benches/ | ngspice testbenches, their measurement scripts, the model's benches and the logic bench |
| dubscpa/ | waveform measurement, testbench code sources, the model and the slice expansion of the mismatch netlist (Python) |
| tests/ | pytest cases, planted faults |
| signoff/ | sign-off configurations (the whole circuit, carray, swrow), locked limits, open items |
| doc/ | datasheet, design review, design notes, figures |
