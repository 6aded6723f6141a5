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

Figures are from the extracted core: carray and swrow simulated from their drawn layouts
(capacitance extracted, wiring resistance computed from the drawn geometry at each corner's
interconnect corner, the bottom-plate routes drawn), with the selectors, drivers and logic as
transistor-level schematics, and the match presenting 8.5 ohm. The switch ratio is crsw's
schematic, where the specification sets that row, and the last four rows come from the model,
built at each corner from one simulation session of the extracted circuit. The run is `signoff
run signoff/dubscpa.toml` in the CI run of commit 33fba00 on 2026-12-21 (fresh clone, empty
HOME, SIGNOFF PASS for all three configurations, project items in `signoff/pending`); signoff's
report calls these rows "on the schematic" because the selectors and drivers are not drawn.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Switch conductance ratio, 10% to 90% swing (schematic) | at most 1.6 | 1.13 | 1.17 | 1.39 | 1.11 |
| Full-code output power into 50 ohm, dBm | at least 5 | 7.40 | 5.44 | 6.41 | 8.37 |
| Full-code efficiency, drivers and match included | at least 12% | 15.1% | 12.44% | 15.2% | 15.6% |
| Full-code supply power, mW | at most 40 at tt | 36.4 | 28.1 | 28.8 | 43.9 |
| AM-PM over diagonal codes 3, 8, 16, 31, degrees | at most 3 (1 at tt, stretch) | 0.72 | 1.49 | 2.36 | 0.63 |
| Worst vector error of the function codes | at most 10% | 2.50% | 4.14% | 6.13% | 2.10% |
| Bottom-plate pulse width (budget) | at least 46% at ss_hot, at most 43% at tt, 55% anywhere | 40.4% | 48.8% | 44.2% | 35.1% |
| Delay spread between cell sizes, ps (budget) | 2 | 0.28 | 0.45 | 0.35 | 0.23 |
| Model against transistors, full-code power, dB (model) | at most 0.5 | 0.033 | 0.043 | 0.015 | 0.011 |
| INL of the I axis, 10 mismatch samples, LSB (model) | at most 0.5 | 0.053 | | | |
| ACLR of a 1 Msymbol/s QPSK signal, dB (model, printed) | | 53.5 | 53.3 | 53.6 | 53.5 |
| ACLR with the transistors' AM-AM and AM-PM, dB (model, printed) | | 53.3 | 52.6 | 51.0 | 53.5 |

Every row of the specification is met at every corner, and the AM-PM stretch goal of 1 degree
at tt is met too. Efficiency at ss_hot is 12.44% at 8.5 ohm, 12.25% at 8.0 ohm and 12.01% at
7.5 ohm (the ends of "about 8 ohms", `signoff sim` on copies of the harness). Ten fixed-seed
mismatch samples with every slice drawn on its own (the runs of `make mismatch`, outside CI) give AM-PM at ss_cold from 2.47 to 2.99 degrees, efficiency at ss_hot from
12.30% to 12.52% and the model within 0.041 to 0.043 dB of the transistors on the same draw. The
margin targets still missed are listed with their best figures in `signoff/pending`: 12.5%
efficiency at 8.0 ohm, 12% at 7.5 ohm in every sample, 13% and 5.5 dBm at ss_hot. The gate
routes from the drivers are still estimates. The datasheet gives the full figures, the supply
split and the mismatch runs; the design notes give every attempt.

The code logic passes its own bench (0 failed checks, 0 unknown outputs after reset) and routes
through the kit's stock OpenROAD flow at the benches' 7.65 ns clock with 3.034 ns of setup slack
and 0.275 ns of hold slack. All four planted faults are caught: a shorted pull-down rsil (switch
ratio 2.97 to 4.14), a carray unit on its neighbour's route (carray's LVS), bi2 drawn with three
units (INL 0.84 to 0.87 LSB) and Q's unary cells allocated from u0 (280007 failed checks).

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
`make test`. Its run on commit 33fba00 (2026-12-21), which the table above quotes, took
14.5 minutes (868 s) on 8 cores in a fresh clone with an empty HOME, and 64 CPU minutes in all
(the `times` line that it prints), so a 2-core machine would need about 35 minutes of CI's 120.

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
