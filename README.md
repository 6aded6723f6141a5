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
 lo0 lo90 lo180 lo270 --> psel x12 --> drv x12 (drvrow) --> crsw x12 (swrow) --> carray (62 units) --> top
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

Figures are from the extracted core: carray, swrow and drvrow (the selectors and drivers)
simulated from their drawn layouts (capacitance extracted, wiring resistance computed from the
drawn geometry at each corner's interconnect corner, every net from the LO pins to the top plate
drawn), with the logic as transistor-level schematics of the kit's standard cells, its routes to
drvrow estimated, and the match presenting 8.5 ohm. The switch ratio is crsw's schematic, where
the specification sets that row, and the last four rows come from the model, built at each corner
from one simulation session of the extracted circuit. The run is `signoff run
signoff/dubscpa.toml` in the CI run of commit e9b4384 on 2026-12-21 (fresh clone, empty HOME;
carray, swrow and dubscpa end SIGNOFF PASS, drvrow SIGNOFF OPEN on its own delay row, and the
project items are in `signoff/pending`); signoff's report calls the rows "on the schematic"
because the logic's standard cells have no layout here.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Switch conductance ratio, 10% to 90% swing (schematic) | at most 1.6 | 1.13 | 1.17 | 1.39 | 1.11 |
| Full-code output power into 50 ohm, dBm | at least 5 | 7.51 | 5.48 | 6.45 | 8.47 |
| Full-code efficiency, drivers and match included | at least 12% | 15.0% | 12.27% | 15.0% | 15.5% |
| Full-code supply power, mW | at most 40 at tt | 37.5 | 28.8 | 29.5 | 45.3 |
| AM-PM over diagonal codes 3, 8, 16, 31, degrees | at most 3 (1 at tt, stretch) | 0.66 | 0.95 | 2.05 | 0.72 |
| Worst vector error of the function codes | at most 10% | 2.75% | 4.27% | 6.92% | 2.16% |
| Bottom-plate pulse width (budget) | at least 46% at ss_hot, at most 43% at tt, 55% anywhere | 41.8% | 49.3% | 45.0% | 35.8% |
| Delay spread between cell sizes, ps (budget) | 2 | 1.59 | 2.15 | 2.29 | 1.38 |
| Model against transistors, full-code power, dB (model) | at most 0.5 | 0.042 | 0.058 | 0.0003 | 0.019 |
| INL of the I axis, 10 mismatch samples, LSB (model) | at most 0.5 | 0.076 | | | |
| ACLR of a 1 Msymbol/s QPSK signal, dB (model, printed) | | 53.2 | 52.9 | 53.1 | 53.2 |
| ACLR with the transistors' AM-AM and AM-PM, dB (model, printed) | | 53.2 | 52.8 | 51.3 | 53.3 |

Every row of the specification is met at every corner, and the AM-PM stretch goal of 1 degree
at tt is met too. Drawing the selectors and drivers cost 0.17 point of efficiency at ss_hot
(12.44% before, with estimated wire loads) and moved AM-PM at ss_cold from 2.36 to 2.05 degrees;
at 8.0 ohm the efficiency at ss_hot is 12.08% and at 7.5 ohm 11.85% (the ends of "about 8
ohms", `signoff sim` on copies of the harness). Ten fixed-seed mismatch samples with every
slice drawn on its own (outside CI) hold efficiency at ss_hot at 12.16% to 12.36%, and give
AM-PM at ss_cold from 1.55 to 3.39 degrees, one sample past the 3 degree margin target. The delay spread
between cells is past its 2 ps budget at ss_hot and ss_cold: bi1 and bq1, whose second slice is
stacked under the first and joins it on a column, run 2 to 6 ps off the other cells, which is
drvrow's own delay row, open in `signoff/pending`. The other open items there are the margin
targets still missed (12.5% at 8.0 ohm, 12% at 7.5 ohm in every sample, 13% and 5.5 dBm at
ss_hot, 3 degrees of AM-PM at ss_cold in every sample), the logic's routes to drvrow, which stay estimates, and a buffer for the sign lines,
which the drawn row loads with about 0.3 pF each. The datasheet gives the full figures and the
drawn core; the design notes give every attempt.

The code logic passes its own bench (0 failed checks, 0 unknown outputs after reset) and routes
through the kit's stock OpenROAD flow at the benches' 7.65 ns clock with 3.034 ns of setup slack
and 0.275 ns of hold slack. All five planted faults are caught: a shorted pull-down rsil (switch
ratio 2.97 to 4.14), a carray unit on its neighbour's route (carray's LVS), bi2 drawn with three
units (INL 0.84 to 0.89 LSB), Q's unary cells allocated from u0 (280007 failed checks) and u3
typed on the I axis in drvrow's script (drvrow's LVS). The kit's KLayout deck, as the sign-off
runs it, reports none of the wide-line space rows (M1.e, M1.f, Mn.e, Mn.f and TM2.bR):
`tests/test_layout.py` checks them on carray, swrow and drvrow, which hold all of them, and finds
the planted swrow pin stack 0.21 um from its slice stacks (12 places on each of M3.e, M4.e and
M5.e; CI run on commit b91f4b4).

## Set-up and use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, Yosys, Magic, netgen,
KLayout, Verilator, Icarus Verilog, OpenROAD with the kit's OpenROAD-flow-scripts platform under
`FLOW_HOME`, python3 with numpy, pytest and the klayout module, and `signoff`, the project's
sign-off command. Only a last line of SIGNOFF PASS from `signoff` is a sign-off; SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

```
make sim     # full-code transient at tt: output power, efficiency and phase
make test    # pytest, then signoff run on every configuration in signoff/
```

Both build what they need first: the leaf-cell netlists from xschem, the code logic through
Yosys onto the kit's standard cells (simulated at transistor level), the drawn core (carray,
swrow and drvrow) from its Magic scripts, swrow's and drvrow's extractions with parallel
devices merged, and the testbenches' code sources. Three targets run outside CI and their results are recorded in the
design notes. `make crossings` runs switch_dc, fullcode and function at the corners beyond the
locked ones (transistors against passives, fast and hot at low supply). `make mismatch` runs the
mismatch runs of record, ten fixed seeds each of ampm at ss_cold and of fullcode and the model
at ss_hot, on the netlist that `make slices` writes into build/slices, in which every slice of
the selectors, drivers and switch row is an instance of its own. `make flow` runs the code logic
through the stock OpenROAD flow into build/flow, and `make plots` (which needs matplotlib)
redraws the datasheet figures from a sign-off run. `.ci/run` installs what CI needs and calls
`make test`. Its run on commit e9b4384 (2026-12-21), which the table above quotes, took
29.9 minutes (1794 s) on 8 cores in a fresh clone with an empty HOME, and 109 CPU minutes in
all (the `times` line that it prints), above the 100 CPU minutes aimed at: the drawn driver row
adds its own configuration (its delay bench ran 230 s at each of three corners side by side, on
Magic's extraction of the row) and a larger whole-circuit netlist. The run on commit 54e1553
(2026-12-22), whose design and benches are those of e9b4384 and whose worst-corner figures are
the table's, took 38.9 minutes (2334 s) and 150 CPU minutes; the cause of the difference was
not looked into. The runs on commits b91f4b4 and 8cbbbdd (2026-12-24) gave the same
worst-corner figures in 37.9 minutes (2275 s) and 144 CPU minutes, and in 40.1 minutes (2406 s)
and 152 CPU minutes. A 2-core machine would need about 76 minutes of CI's 120 at the highest
figure.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells psel, drv, crsw |
| layout/ | Magic scripts of the drawn core, carray, swrow and drvrow, and the floorplan that they share |
| spice/ | drvrow, swrow, carray, pa_core |
| rtl/ | code_logic |
| flow/ | synthesis, netlisting, the OpenROAD flow script, the extraction merge, layout figures and the crossings configuration |
| benches/ | ngspice testbenches, their measurement scripts, the model's benches and the logic bench |
| dubscpa/ | waveform measurement, testbench code sources, the model and the slice expansion of the mismatch netlist (Python) |
| tests/ | pytest cases, planted faults |
| signoff/ | sign-off configurations (the whole circuit, carray, swrow, drvrow), locked limits, open items |
| doc/ | datasheet, design review, design notes, figures |
