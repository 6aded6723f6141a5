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
cell serves one axis only and its selector's axis input is tied.

## Results

Figures are from the extracted core: carray and swrow simulated from their drawn layouts
(capacitance extracted, wiring resistance computed from the drawn geometry), with the selectors,
drivers and logic as transistor-level schematics. The switch ratio is crsw's schematic, where the
specification sets that row, and the last three rows come from the model, built at each corner
from simulations of the extracted blocks. The run is `signoff run signoff/dubscpa.toml` in the CI
run of this design on 2026-12-21 on commit 5cc9a14 (fresh clone, SIGNOFF PASS, project items in `signoff/pending`);
signoff's report calls these rows "on the schematic" because the selectors and drivers are not
drawn.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Switch conductance ratio, 10% to 90% swing (schematic) | at most 1.6 | 1.12 | 1.15 | 1.36 | 1.10 |
| Full-code output power into 50 ohm, dBm | at least 5 | 7.30 | 5.55 | 6.40 | 8.17 |
| Full-code efficiency, drivers and match included | at least 12% | 14.0% | 12.1% | 14.4% | 14.2% |
| Full-code supply power, mW | at most 40 at tt | 38.2 | 29.6 | 30.2 | 46.2 |
| AM-PM over diagonal codes 3, 8, 16, 31, degrees | at most 3 | 1.65 | 1.84 | 2.71 | 0.92 |
| Worst vector error of the function codes | at most 10% | 2.64% | 3.88% | 5.76% | 1.82% |
| Bottom-plate pulse width (plan's budget) | 33% to 50% | 39.9% | 48.4% | 43.9% | 34.6% |
| Delay spread between cell sizes, ps (budget) | 2 | 0.16 | 0.42 | 1.15 | 0.12 |
| Pull-up against pull-down unit resistance, crsw alone (budget) | within 12% | 1.1% | 0.4% | 8.2% | 3.4% |
| Model against transistors, full-code power, dB (model) | at most 0.5 | 0.15 | 0.39 | 0.43 | 0.05 |
| INL of the I axis, 10 mismatch samples, LSB (model) | at most 0.5 | 0.066 | | | |
| ACLR of a 1 Msymbol/s QPSK signal, dB (model, printed) | | 53.4 | 53.3 | 53.4 | 53.3 |

The code logic passes its own bench (0 failed checks over all 4096 codes and 4000 random periods
with resets, 0 unknown outputs after reset in the RTL and the gate netlist) and routes through
the kit's stock OpenROAD flow with 3.209 ns of setup slack, 0.275 ns of hold slack (slow and fast
corners, 5% derate) and no violation. All four planted faults are caught: a shorted pull-down
rsil (switch ratio), a carray unit on its neighbour's route (carray's LVS), bi2 drawn with three
units (INL) and Q's unary cells allocated from u0 (logic bench).

Efficiency at ss_hot is met with 0.11 point to spare, and the model's agreement at ss_cold with
0.07 dB. The AM-PM stretch goal of 1 degree at tt is missed (1.65). The crossings of process,
passives, supply and temperature beyond the four corners, and a ten-sample mismatch run at tt,
were run outside CI and are in the design notes. The drawn core is in `signoff/carray.toml` and
`signoff/swrow.toml`, both SIGNOFF PASS in the same CI run. The routes between the drawn blocks
are not drawn yet, and stand in `signoff/pending` with the incremental reading of the switch ratio
and the AM-PM stretch goal.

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
testbenches' code sources. `make crossings` runs switch_dc and fullcode at the corners beyond the locked ones
(transistors against passives, fast and hot at low supply), outside CI, `make flow` runs the code
logic through the stock OpenROAD flow into build/flow, and `make plots` (which needs matplotlib)
redraws the datasheet figures from the last sign-off run. `.ci/run` installs
what CI needs and calls `make test`. Its last run, on commit 5cc9a14 (2026-12-21), took 20
minutes (1203 s) on 8 cores in a fresh clone with an empty HOME, and 82 CPU minutes in all (the
`times` line that it prints), so a 2-core machine would need about 45 minutes of CI's 120. All
three configurations ended SIGNOFF PASS, and the table above is that run's. Every figure was the
same as in the run on commit 8851df4, which the datasheet and design notes name.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells psel, drv, crsw |
| layout/ | Magic scripts of the drawn core, carray and swrow |
| spice/ | swrow, carray, pa_core |
| rtl/ | code_logic |
| flow/ | synthesis, netlisting, the OpenROAD flow script, the extraction merge, layout figures and the crossings configuration |
| benches/ | ngspice testbenches, their measurement scripts, the model's benches and the logic bench |
| dubscpa/ | waveform measurement, testbench code sources and the model (Python) |
| tests/ | pytest cases, planted faults |
| signoff/ | sign-off configurations (the whole circuit, carray, swrow), locked limits, open items |
| doc/ | datasheet, design review, design notes, figures |
