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
                                     off chip: 6.15 nH (Q = 15) -- 8.89 pF to ground -- 50 ohm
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

«RESULTS»

## Set-up and use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, Yosys, Magic, netgen,
KLayout, python3 with numpy and pytest, and `signoff`, the project's sign-off command. Only a last line of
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
(transistors against passives, fast and hot at low supply), outside CI, and `make plots` (which
needs matplotlib) redraws the datasheet figures from the last sign-off run. `.ci/run` installs
what CI needs and calls `make test`. «CITIME»

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells psel, drv, crsw |
| layout/ | Magic scripts of the drawn core, carray and swrow |
| spice/ | swrow, carray, pa_core |
| rtl/ | code_logic |
| flow/ | synthesis, netlisting, the extraction merge, layout figures and the crossings configuration |
| benches/ | ngspice testbenches and their measurement scripts |
| dubscpa/ | waveform measurement and testbench code sources (Python) |
| tests/ | pytest cases, planted faults |
| signoff/ | sign-off configurations (the whole circuit, carray, swrow), locked limits, open items |
| doc/ | datasheet, design review, design notes, figures |
