import cmath
import math
import re
import warnings
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .measure import LO_FREQ, MeasurementError
from .stimulus import CLOCK_PERIODS

# the benches' sample clock
SAMPLE_FREQ = LO_FREQ / CLOCK_PERIODS
FULL_SCALE = 31


class ModelError(MeasurementError):
    pass


# cells in enable-bit order, as pa_core numbers them

@dataclass(frozen=True)
class Cell:
    name: str
    units: int
    axis: str


CELLS = (
    Cell("u0", 8, "I"), Cell("u1", 8, "I"), Cell("u2", 8, "I"),
    Cell("u3", 8, "Q"), Cell("u4", 8, "Q"), Cell("u5", 8, "Q"),
    Cell("bi4", 4, "I"), Cell("bi2", 2, "I"), Cell("bi1", 1, "I"),
    Cell("bq4", 4, "Q"), Cell("bq2", 2, "Q"), Cell("bq1", 1, "Q"),
)
COUNT = len(CELLS)
UNARY = {"I": (0, 1, 2), "Q": (5, 4, 3)}
BINARY = {"I": (6, 7, 8), "Q": (9, 10, 11)}


def cell_signs(i, q):
    """Sign (+1, -1) of every cell that code (i, q) enables, 0 for an idle cell.

    Each axis fills its own unary cells from the outside in (I from u0 up, Q from u5
    down) with magnitude // 8, and its binary cells of 4, 2 and 1 units with the rest.
    """
    signs = np.zeros(COUNT)
    for axis, code in (("I", i), ("Q", q)):
        if int(code) != code or abs(code) > FULL_SCALE:
            raise ModelError(f"code {code} on {axis} is outside -31..31")
        magnitude, sign = abs(int(code)), (1 if code > 0 else -1)
        for index in UNARY[axis][:magnitude >> 3]:
            signs[index] = sign
        for bit, index in zip((4, 2, 1), BINARY[axis]):
            if magnitude & bit:
                signs[index] = sign
    return signs


# block figures

@dataclass
class Switches:
    """DC sweeps of every cell switch near the rail it connects to: pull_up is the
    current that the on pull-up delivers into the forced output at up_voltage,
    pull_down the current that the on pull-down sinks from it at down_voltage (cells
    by rows)."""
    up_voltage: np.ndarray
    pull_up: np.ndarray
    down_voltage: np.ndarray
    pull_down: np.ndarray
    vdd: float

    def __post_init__(self):
        for name, voltage, table in (("pull_up", self.up_voltage, self.pull_up),
                                     ("pull_down", self.down_voltage, self.pull_down)):
            if voltage.size < 5 or np.any(np.diff(voltage) <= 0):
                raise ModelError(f"switch sweep {name} needs at least 5 rising voltage points")
            if table.shape != (COUNT, voltage.size):
                raise ModelError(f"switch sweep {name} has shape {table.shape}, "
                                 f"expected {(COUNT, voltage.size)}")
            if not np.all(np.isfinite(table)):
                raise ModelError(f"switch sweep {name} holds a non-finite current")
        if self.up_voltage[-1] < 0.95 * self.vdd or self.down_voltage[0] > 0.05 * self.vdd:
            raise ModelError("switch sweeps must reach the rail that each switch connects to")

    def on_resistance(self, swing=0.2):
        """Each cell's pull-up and pull-down resistance near its own rail.

        An on switch carries the load current with only a small drop across it,
        so its resistance is the chord over the first `swing` of vdd from the rail
        it connects to, fitted through zero current at the rail.
        """
        # a hair over the swing, so that rounding keeps the sweep's own end point
        drop = swing * self.vdd * (1 + 1e-9)
        up = self.up_voltage >= self.vdd - drop
        down = self.down_voltage <= drop
        if np.count_nonzero(up) < 3 or np.count_nonzero(down) < 3:
            raise ModelError(f"switch sweeps hold fewer than 3 points within {swing:g} vdd "
                             f"of the rail")
        r_up = _chord(self.vdd - self.up_voltage[up], self.pull_up[:, up], "pull-up")
        r_down = _chord(self.down_voltage[down], self.pull_down[:, down], "pull-down")
        return r_up, r_down


def _chord(drop, current, name):
    # least-squares slope of current against drop, held through the origin
    conductance = (current @ drop) / (drop @ drop)
    if np.any(conductance <= 0):
        index = int(np.argmin(conductance))
        raise ModelError(f"{name} of {CELLS[index].name} conducts no current")
    return 1.0 / conductance


@dataclass
class Drive:
    """Each cell's open-circuit output for either sign (rows: positive, negative): the
    fundamental phasor against LO0 and the fraction of the period it spends high
    (duty). A cell whose drive was not simulated holds nan and can only stay idle."""
    phasor: np.ndarray
    duty: np.ndarray

    def __post_init__(self):
        if self.phasor.shape != (2, COUNT) or self.duty.shape != (2, COUNT):
            raise ModelError("drive needs a phasor and a duty for every cell and sign")
        driven = np.isfinite(self.phasor)
        if np.any(np.isnan(self.duty) != ~driven):
            raise ModelError("a cell has a phasor without a duty, or the other way round")
        if np.any(driven[0] != driven[1]):
            raise ModelError("a cell was driven with one sign only")
        if not np.any(driven):
            raise ModelError("no cell was driven")
        if (np.any(np.abs(self.phasor[driven]) == 0)
                or np.any((self.duty[driven] <= 0) | (self.duty[driven] >= 1))):
            raise ModelError("a cell's output does not switch")

    @classmethod
    def mirrored(cls, phasor, duty):
        """A drive whose negative sign is the positive one turned by half a period."""
        return cls(np.array([phasor, -phasor]), np.array([duty, duty]))

    def driven(self):
        return np.isfinite(self.phasor[0])

    def of(self, signs):
        """Phasor and duty of each cell at its sign, the positive one for an idle cell."""
        row = (np.asarray(signs) < 0).astype(int)
        return self.phasor[row, range(COUNT)], self.duty[row, range(COUNT)]


@dataclass
class Array:
    """Short-circuit admittance of the capacitor array at the LO frequency, nodes
    bp_0 to bp_11 then top, all against VSS."""
    admittance: np.ndarray

    def __post_init__(self):
        if self.admittance.shape != (COUNT + 1, COUNT + 1):
            raise ModelError(f"array admittance has shape {self.admittance.shape}")
        if not np.all(np.isfinite(self.admittance)):
            raise ModelError("array admittance holds a non-finite value")
        if np.any(np.diag(self.admittance).imag <= 0):
            raise ModelError("a node of the array shows no capacitance: was it driven?")

    def coupling(self):
        # capacitance from each bottom plate to top
        return -self.admittance[:COUNT, COUNT].imag / (2 * math.pi * LO_FREQ)

    def scaled(self, factors):
        """The array with each cell's plate-to-top coupling scaled by its factor."""
        admittance = self.admittance.copy()
        for k, factor in enumerate(factors):
            _stamp(admittance, k, COUNT, (factor - 1) * -self.admittance[k, COUNT])
        return Array(admittance)


@dataclass
class Driver:
    """What loads and drives each switch gate: the DC current that the driver's last
    stage pushes into the gate over gate voltage with its output high (pull_up) and low
    (pull_down), the gate node's capacitance (driver, route and switch) and the
    output-to-gate capacitance, the last two on the switch table's capacitance grid."""
    voltage: np.ndarray
    pull_up: np.ndarray
    pull_down: np.ndarray
    node_farads: np.ndarray
    miller_farads: np.ndarray

    def __post_init__(self):
        if self.voltage.ndim != 1 or self.voltage.size < 3 or np.any(np.diff(self.voltage) <= 0):
            raise ModelError("driver sweeps need at least 3 rising gate voltages")
        for table in (self.pull_up, self.pull_down):
            if table.shape != (COUNT, self.voltage.size) or not np.all(np.isfinite(table)):
                raise ModelError(f"driver sweeps need {self.voltage.size} finite currents a cell")
        if self.miller_farads.shape != self.node_farads.shape or \
                not np.all(np.isfinite(self.node_farads)) or \
                not np.all(np.isfinite(self.miller_farads)):
            raise ModelError("gate capacitances hold a non-finite value or differ in shape")
        # an idle cell's gate resistor pulls up in both sweeps, so only a pull the wrong
        # way fails
        if np.any(self.pull_up[:, 0] < -1e-6) or np.any(self.pull_down[:, -1] > 1e-6):
            raise ModelError("a driver pulls its gate away from its own rail")

    def current(self, up, gate):
        """Current into each gate (shape (..., COUNT)) from the side of the driver that
        is on, and its slope over gate voltage, extrapolated beyond the sweep."""
        lower, upper, fraction = _cell(self.voltage, gate)
        cells = np.arange(COUNT)
        values = []
        for table in (self.pull_up, self.pull_down):
            low, high = table[cells, lower], table[cells, upper]
            values.append((low + fraction * (high - low),
                           (high - low) / (self.voltage[upper] - self.voltage[lower])))
        (up_value, up_slope), (down_value, down_slope) = values
        return np.where(up, up_value, down_value), np.where(up, up_slope, down_slope)


@dataclass
class SwitchTable:
    """Each cell's switch as the block simulations give it: the DC current that it drives
    out of its output (cells by rows) over a grid of gate and output voltage, and its
    output capacitance and gate-to-output capacitance over a coarser grid of the same."""
    gate: np.ndarray
    output: np.ndarray
    current: np.ndarray
    cap_gate: np.ndarray
    cap_output: np.ndarray
    output_farads: np.ndarray
    gate_farads: np.ndarray
    vdd: float
    driver: "Driver | None" = None

    def __post_init__(self):
        for name, grid in (("gate", self.gate), ("output", self.output),
                           ("capacitance gate", self.cap_gate),
                           ("capacitance output", self.cap_output)):
            if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0):
                raise ModelError(f"switch table's {name} voltages must rise, at least 2 of them")
        if self.current.shape != (COUNT, self.gate.size, self.output.size):
            raise ModelError(f"switch table has shape {self.current.shape}, expected "
                             f"{(COUNT, self.gate.size, self.output.size)}")
        shape = (COUNT, self.cap_gate.size, self.cap_output.size)
        if self.output_farads.shape != shape or self.gate_farads.shape != shape:
            raise ModelError(f"switch capacitances need shape {shape}")
        for table in (self.current, self.output_farads, self.gate_farads):
            if not np.all(np.isfinite(table)):
                raise ModelError("switch table holds a non-finite value")
        if self.gate[0] > 0.05 * self.vdd or self.gate[-1] < 0.95 * self.vdd:
            raise ModelError("switch table's gate voltages must span both rails")
        if self.output[0] > 0.05 * self.vdd or self.output[-1] < 0.95 * self.vdd:
            raise ModelError("switch table's output voltages must span both rails")
        if self.driver is not None and self.driver.node_farads.shape != shape:
            raise ModelError(f"gate capacitances need shape {shape}")

    def switches(self, swing=0.2):
        """The DC sweeps near each rail that the present model's resistances come from."""
        up = self.output >= (1 - swing) * self.vdd * (1 - 1e-9)
        down = self.output <= swing * self.vdd * (1 + 1e-9)
        up_voltage = self.output[up]
        down_voltage = self.output[down]
        if up_voltage[-1] < self.vdd * (1 - 1e-9):
            up_voltage = np.append(up_voltage, self.vdd)
        pull_up = np.array([np.interp(up_voltage, self.output, row) for row in self.current[:, 0]])
        pull_down = -self.current[:, -1][:, down]
        return Switches(up_voltage, pull_up, down_voltage, pull_down, self.vdd)

    def evaluate(self, gate, output):
        """Current, its slopes over output and gate voltage, output capacitance and
        gate-to-output capacitance of every cell, for voltages of shape (..., COUNT)."""
        current, slope, gate_slope = _bilinear(self.current, self.gate, self.output, gate, output)
        c_out, _, _ = _bilinear(self.output_farads, self.cap_gate, self.cap_output, gate, output,
                                hold=True)
        c_gate, _, _ = _bilinear(self.gate_farads, self.cap_gate, self.cap_output, gate, output,
                                 hold=True)
        return current, slope, gate_slope, c_out, c_gate

    def gate_node(self, gate, output):
        """The gate's own capacitance and the output-to-gate capacitance."""
        node, _, _ = _bilinear(self.driver.node_farads, self.cap_gate, self.cap_output,
                               gate, output, hold=True)
        miller, _, _ = _bilinear(self.driver.miller_farads, self.cap_gate, self.cap_output,
                                 gate, output, hold=True)
        return node, miller


def _bilinear(table, rows, columns, row_values, column_values, hold=False):
    # value and slopes of each cell's table
    cells = np.arange(COUNT)
    (r0, r1, fr), (c0, c1, fc) = (_cell(rows, row_values, hold),
                                  _cell(columns, column_values, hold))
    a, b = table[cells, r0, c0], table[cells, r0, c1]
    c, d = table[cells, r1, c0], table[cells, r1, c1]
    low = a + fc * (b - a)
    high = c + fc * (d - c)
    value = low + fr * (high - low)
    column_slope = ((b - a) * (1 - fr) + (d - c) * fr) / (columns[c1] - columns[c0])
    row_slope = (high - low) / (rows[r1] - rows[r0])
    return value, column_slope, row_slope


def _cell(grid, values, hold=False):
    # grid interval and fraction of each value; beyond the grid the end intervals
    # extrapolate, so that a value and its slope agree, or with hold the ends are held
    if hold:
        values = np.clip(values, grid[0], grid[-1])
    upper = np.clip(np.searchsorted(grid, values, side="right"), 1, grid.size - 1)
    lower = upper - 1
    return lower, upper, (values - grid[lower]) / (grid[upper] - grid[lower])


@dataclass
class Gates:
    """Each cell's gate voltage over one LO period for either sign (positive, negative),
    sampled from LO phase 0, from the same driver transient as Drive, with the switch
    output of that transient (open). reference turns a phasor taken on these samples into
    one against LO0's fundamental."""
    waveform: np.ndarray
    reference: complex
    output: np.ndarray | None = None

    def __post_init__(self):
        if self.waveform.ndim != 3 or self.waveform.shape[:2] != (2, COUNT) \
                or self.waveform.shape[2] < 64:
            raise ModelError("gates need at least 64 samples a period of every cell and sign")
        driven = np.all(np.isfinite(self.waveform), axis=2)
        if np.any(driven[0] != driven[1]) or not np.any(driven):
            raise ModelError("a cell's gate was sampled with one sign only, or none at all")
        if self.output is not None and (self.output.shape != self.waveform.shape or np.any(
                np.all(np.isfinite(self.output), axis=2) != driven)):
            raise ModelError("the open outputs need the gates' own samples")
        if abs(abs(self.reference) - 1) > 1e-9:
            raise ModelError("the phase reference must have unit magnitude")

    def of(self, signs, vdd):
        """Gate and open output samples of each cell at its sign; an idle cell's gate
        stays at vdd, which holds its plate on the pull-down at 0 V."""
        signs = np.asarray(signs)
        row = (signs < 0).astype(int)
        active = (signs != 0)[:, None]
        gate = np.where(active, self.waveform[row, range(COUNT)], vdd)
        if self.output is None:
            return gate, None
        return gate, np.where(active, self.output[row, range(COUNT)], 0.0)


@dataclass
class Wiring:
    """Wiring that pa_core adds between switch and plate: each cell's route
    resistance and plate capacitance, and the top plate's capacitance."""
    route_ohms: np.ndarray
    plate_farads: np.ndarray
    top_farads: float


@dataclass
class Match:
    coil_henry: float
    coil_ohms: float
    shunt_farads: float
    load_ohms: float


# the model

# steps a period and the least and most periods of the settled solve
SETTLE_STEPS = 256
SETTLE_PERIODS = (4, 40)
SETTLE_TOLERANCE = 1e-5


@dataclass
class Model:
    switches: Switches
    drive: Drive
    array: Array
    wiring: Wiring
    match: Match
    freq: float = LO_FREQ
    table: SwitchTable | None = None
    gates: Gates | None = None

    def source_resistance(self, signs):
        """Thevenin resistance of each cell: an active cell spends its duty on the
        pull-up and the rest on the pull-down, an idle cell stays on the pull-down."""
        r_up, r_down = self.switches.on_resistance()
        _, duty = self.drive.of(signs)
        return np.where(signs != 0, duty * r_up + (1 - duty) * r_down, r_down)

    def admittance(self, signs):
        """Nodal admittance of bp_0..bp_11, top, the coil's inner node and the load."""
        w = 2 * math.pi * self.freq
        size = COUNT + 3
        top, inner, load = COUNT, COUNT + 1, COUNT + 2
        y = np.zeros((size, size), dtype=complex)
        y[:COUNT + 1, :COUNT + 1] += self.array.admittance
        branch = 1.0 / (self.source_resistance(signs) + self.wiring.route_ohms)
        y[range(COUNT), range(COUNT)] += branch + 1j * w * self.wiring.plate_farads
        y[top, top] += 1j * w * self.wiring.top_farads
        _stamp(y, top, inner, 1.0 / (1j * w * self.match.coil_henry))
        _stamp(y, inner, load, 1.0 / self.match.coil_ohms)
        y[load, load] += 1j * w * self.match.shunt_farads + 1.0 / self.match.load_ohms
        return y, branch

    def linear_output(self, i, q):
        """Load voltage phasor against LO0 for code (i, q) with every cell its
        open-circuit source E_k behind its resistance, so the array is linear at the
        fundamental: Y V = sum_k E_k / R_k at node bp_k."""
        signs = self._signs(i, q)
        y, branch = self.admittance(signs)
        phasor, _ = self.drive.of(signs)
        current = np.zeros(COUNT + 3, dtype=complex)
        current[:COUNT] = np.where(signs != 0, phasor, 0) * branch
        return np.linalg.solve(y, current)[-1]

    def _signs(self, i, q):
        signs = cell_signs(i, q)
        undriven = (signs != 0) & ~self.drive.driven()
        if np.any(undriven):
            names = ", ".join(CELLS[k].name for k in np.flatnonzero(undriven))
            raise ModelError(f"code ({i}, {q}) enables {names}, whose drive was not simulated")
        return signs

    def settles(self):
        return self.table is not None and self.gates is not None

    def linear(self):
        """The present model alone: sources behind resistances, no switching edges."""
        return replace(self, table=None, gates=None)

    def output(self, i, q):
        return self.outputs([(i, q)])[0]

    def outputs(self, codes):
        """Load phasors of the codes, settled over the period where the switch table and
        gates are known and from the linear model otherwise."""
        if not self.settles():
            return np.array([self.linear_output(i, q) for i, q in codes])
        return self.settled_outputs(codes)

    def settled_outputs(self, codes, steps=SETTLE_STEPS):
        """Load phasors of the codes, every switch taken from its table and driven by its
        own gate, integrated over whole periods until the load's fundamental settles.
        Where the table carries its driver, each gate follows its driver's open-circuit
        drive plus the charge that the loaded output pulls through the switch's
        gate-drain capacitance; otherwise the gate follows its open-circuit waveform."""
        if not self.settles():
            raise ModelError("the settled model needs the switch table and the gates")
        gates, outputs = zip(*(self._gate_samples(i, q, steps) for i, q in codes))
        gates = np.array(gates)
        outputs = None if outputs[0] is None else np.array(outputs)
        load, _ = self._settle(gates, outputs, steps)
        return load * self.gates.reference

    def _gate_samples(self, i, q, steps):
        gate, output = self.gates.of(self._signs(i, q), self.table.vdd)
        if not np.all(np.isfinite(gate)):
            raise ModelError(f"code ({i}, {q}) enables a cell whose gate was not sampled")
        grid = np.arange(steps) / steps
        sampled = np.linspace(0, 1, gate.shape[1], endpoint=False)

        def resample(waves):
            return np.array([np.interp(grid, sampled, wave, period=1) for wave in waves])

        return resample(gate), (None if output is None else resample(output))

    def network(self):
        """Capacitance and conductance matrices (C dx/dt + G x = injected current) of the
        switch outputs bs_0..bs_11, the plates bp_0..bp_11, top, the coil's inner node,
        the load and the coil's current."""
        size = 2 * COUNT + 4
        switch, plate = np.arange(COUNT), np.arange(COUNT, 2 * COUNT)
        top, inner, load, coil = 2 * COUNT, 2 * COUNT + 1, 2 * COUNT + 2, 2 * COUNT + 3
        w = 2 * math.pi * self.freq
        c = np.zeros((size, size))
        g = np.zeros((size, size))
        nodes = np.append(plate, top)
        c[np.ix_(nodes, nodes)] += self.array.admittance.imag / w
        g[np.ix_(nodes, nodes)] += self.array.admittance.real
        c[plate, plate] += self.wiring.plate_farads
        c[top, top] += self.wiring.top_farads
        for k in range(COUNT):
            _stamp(g, switch[k], plate[k], 1.0 / self.wiring.route_ohms[k])
        _stamp(g, inner, load, 1.0 / self.match.coil_ohms)
        c[load, load] += self.match.shunt_farads
        g[load, load] += 1.0 / self.match.load_ohms
        # the coil's current leaves top and enters the inner node
        g[top, coil] += 1
        g[inner, coil] -= 1
        c[coil, coil] = self.match.coil_henry
        g[coil, top] -= 1
        g[coil, inner] += 1
        return c, g

    def _settle(self, gates, outputs, steps):
        """Second-order backward differences over whole periods, with the linear nodes
        folded into the switch outputs (Schur complement) and Newton on the switch
        outputs and, where the driver is known, the gates."""
        c, g = self.network()
        dt = 1.0 / (self.freq * steps)
        a = 1.5 * c / dt + g
        out, rest = slice(0, COUNT), slice(COUNT, None)
        inverse = np.linalg.inv(a[rest, rest])
        fold = a[out, rest] @ inverse
        reduced = a[out, out] - fold @ a[rest, out]
        c_rest = c[rest, :]
        load = 2 * COUNT + 2
        driver = self.table.driver if outputs is not None else None

        def slope(waves, m):
            return (1.5 * waves[:, :, m] - 2 * waves[:, :, m - 1] + 0.5 * waves[:, :, m - 2]) / dt

        if driver is not None:
            # the driver's open-circuit current into each gate, and which side of it is on
            gate_slope = np.stack([slope(gates, m) for m in range(steps)], axis=2)
            output_slope = np.stack([slope(outputs, m) for m in range(steps)], axis=2)
            rising = gate_slope > 0
            moving = np.abs(gate_slope) * (steps * dt) > 0.05 * self.table.vdd
            pull_up = np.where(moving, rising, gates > self.table.vdd / 2)
            open_current = np.empty_like(gates)
            for m in range(steps):
                node, miller = self.table.gate_node(gates[:, :, m], outputs[:, :, m])
                open_current[:, :, m] = node * gate_slope[:, :, m] - miller * output_slope[:, :, m]

        count = gates.shape[0]
        x = np.zeros((count, c.shape[0]))
        previous = x.copy()
        gate_now = gates[:, :, -1].copy()
        gate_before = gates[:, :, -2].copy()
        turn = np.exp(-2j * math.pi * np.arange(steps) / steps)
        load_wave = np.zeros((count, steps))
        last = None
        low, high = SETTLE_PERIODS
        identity = np.eye(COUNT)
        for period in range(high):
            for m in range(steps):
                history = 2 * x - 0.5 * previous
                gate_history = 2 * gate_now - 0.5 * gate_before
                rhs = history @ c_rest.T / dt
                drive = rhs @ fold.T
                v = x[:, out].copy()
                vg = gates[:, :, m].copy() if driver is None else gate_now.copy()
                if driver is not None:
                    up = pull_up[:, :, m]
                    held, _ = driver.current(up, gates[:, :, m])
                for _ in range(30):
                    current, di, di_gate, c_out, c_gate = self.table.evaluate(vg, v)
                    gate_rate = (1.5 * vg - gate_history) / dt
                    injected = current + c_gate * gate_rate \
                        - c_out * (1.5 * v - history[:, out]) / dt
                    residual = v @ reduced.T + drive - injected
                    jacobian = reduced - (di - 1.5 * c_out / dt)[:, :, None] * identity
                    if driver is not None:
                        node, miller = self.table.gate_node(vg, v)
                        pushed, pushed_slope = driver.current(up, vg)
                        gate_residual = node * gate_rate - miller * (1.5 * v - history[:, out]) / dt \
                            - open_current[:, :, m] - (pushed - held)
                        gate_by_gate = 1.5 * node / dt - pushed_slope
                        gate_by_output = -1.5 * miller / dt
                        output_by_gate = -(di_gate + 1.5 * c_gate / dt)
                        # fold each gate's own row into its output's
                        ratio = output_by_gate / gate_by_gate
                        residual = residual - ratio * gate_residual
                        jacobian = jacobian - (ratio * gate_by_output)[:, :, None] * identity
                    delta = np.linalg.solve(jacobian, residual[:, :, None])[:, :, 0]
                    v -= delta
                    step = np.max(np.abs(delta))
                    if driver is not None:
                        gate_delta = (gate_residual - gate_by_output * delta) / gate_by_gate
                        vg -= gate_delta
                        step = max(step, np.max(np.abs(gate_delta)))
                    if step < 1e-9:
                        break
                else:
                    raise ModelError("the switch outputs did not converge in a time step")
                previous = x
                x = np.empty_like(previous)
                x[:, out] = v
                x[:, rest] = (rhs - v @ a[rest, out].T) @ inverse.T
                gate_before, gate_now = gate_now, vg
                load_wave[:, m] = x[:, load]
            fundamental = 2 * load_wave @ turn / steps
            if last is not None and period + 1 >= low and np.max(np.abs(fundamental - last)) \
                    <= SETTLE_TOLERANCE * np.max(np.abs(fundamental)):
                return fundamental, x
            last = fundamental
        raise ModelError(f"the load did not settle within {high} periods")

    def with_capacitor_mismatch(self, sigma_unit, seed):
        """A copy whose cells carry a normal draw of independent unit errors:
        a cell of S units has relative sigma sigma_unit / sqrt(S)."""
        rng = np.random.default_rng(seed)
        units = np.array([cell.units for cell in CELLS])
        factors = 1 + sigma_unit * rng.standard_normal(COUNT) / np.sqrt(units)
        return replace(self, array=self.array.scaled(factors))


def _stamp(y, a, b, admittance):
    y[a, a] += admittance
    y[b, b] += admittance
    y[a, b] -= admittance
    y[b, a] -= admittance


# integral nonlinearity

def axis_amplitudes(model):
    """Signed amplitude of the 63 codes of the I axis at Q = 0: each output's
    projection on the direction of code +31."""
    codes = np.arange(-FULL_SCALE, FULL_SCALE + 1)
    outputs = model.outputs([(int(c), 0) for c in codes])
    direction = outputs[-1] / abs(outputs[-1])
    return codes, (outputs * np.conj(direction)).real


def inl_lsb(codes, amplitudes):
    """INL in LSB against the end-point line through codes -31 and +31."""
    codes = np.asarray(codes, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if codes.shape != amplitudes.shape or codes.size < 3:
        raise ModelError("INL needs an amplitude for every code")
    lsb = (amplitudes[-1] - amplitudes[0]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise ModelError("amplitude does not rise with code")
    line = amplitudes[0] + (codes - codes[0]) * lsb
    return (amplitudes - line) / lsb


# QPSK through the model

@dataclass(frozen=True)
class Qpsk:
    symbol_rate: float = 1e6
    rolloff: float = 0.35
    span: int = 32
    symbols: int = 4096
    seed: int = 1
    channel: float = 1.35e6
    offset: float = 2e6

    def describe(self):
        return (f"QPSK at {self.symbol_rate / 1e6:g} Msymbol/s, root-raised-cosine pulse "
                f"roll-off {self.rolloff:g} over {self.span} symbols, {self.symbols} symbols "
                f"of seed {self.seed}, sampled at f_LO/10; ACLR in {self.channel / 1e6:g} MHz "
                f"channels at +-{self.offset / 1e6:g} MHz")


def root_raised_cosine(t, rolloff):
    """Unit-energy root-raised-cosine pulse, t in symbol periods."""
    t = np.asarray(t, dtype=float)
    b = rolloff
    pulse = np.empty_like(t)
    centre = np.isclose(t, 0.0)
    edge = np.isclose(np.abs(t), 1 / (4 * b))
    other = ~(centre | edge)
    x = t[other]
    pulse[other] = ((np.sin(math.pi * x * (1 - b)) + 4 * b * x * np.cos(math.pi * x * (1 + b)))
                    / (math.pi * x * (1 - (4 * b * x) ** 2)))
    pulse[centre] = 1 - b + 4 * b / math.pi
    pulse[edge] = (b / math.sqrt(2)) * ((1 + 2 / math.pi) * math.sin(math.pi / (4 * b))
                                        + (1 - 2 / math.pi) * math.cos(math.pi / (4 * b)))
    return pulse


def qpsk_baseband(signal, sample_freq=SAMPLE_FREQ):
    """The shaped QPSK envelope on the sample clock's grid, peak |I| or |Q| of 1."""
    rng = np.random.default_rng(signal.seed)
    bits = rng.integers(0, 2, size=(signal.symbols, 2))
    symbols = (1 - 2 * bits[:, 0]) + 1j * (1 - 2 * bits[:, 1])

    samples_per_symbol = sample_freq / signal.symbol_rate
    count = int(signal.symbols * samples_per_symbol)
    time = np.arange(count) / samples_per_symbol
    envelope = np.zeros(count, dtype=complex)
    half = signal.span // 2
    for index, symbol in enumerate(symbols):
        first = max(0, int(math.ceil((index - half) * samples_per_symbol)))
        last = min(count, int((index + half) * samples_per_symbol) + 1)
        envelope[first:last] += symbol * root_raised_cosine(time[first:last] - index,
                                                            signal.rolloff)

    # drop the ramps at both ends, where the filter has not filled
    trim = int(signal.span * samples_per_symbol)
    envelope = envelope[trim:-trim]
    return envelope / max(np.max(np.abs(envelope.real)), np.max(np.abs(envelope.imag)))


def quantize(envelope, full_scale=FULL_SCALE):
    """6-bit sign-magnitude codes of each sample, rounded to the nearest level."""
    codes_i = np.clip(np.rint(envelope.real * full_scale), -full_scale, full_scale)
    codes_q = np.clip(np.rint(envelope.imag * full_scale), -full_scale, full_scale)
    return codes_i.astype(int), codes_q.astype(int)


def code_table(model):
    """Output phasor of every code pair, indexed [i + 31, q + 31]."""
    levels = range(-FULL_SCALE, FULL_SCALE + 1)
    return np.array([[model.output(i, q) for q in levels] for i in levels])


def power_spectrum(envelope, sample_freq=SAMPLE_FREQ, segment=8192):
    """Welch power spectrum (Hann window, half overlap), frequencies centred on 0."""
    envelope = np.asarray(envelope, dtype=complex)
    if envelope.size < 2 * segment:
        raise ModelError(f"{envelope.size} samples is too short for {segment}-point segments")
    window = np.hanning(segment)
    step = segment // 2
    starts = range(0, envelope.size - segment + 1, step)
    spectrum = np.zeros(segment)
    for start in starts:
        chunk = envelope[start:start + segment]
        spectrum += np.abs(np.fft.fft(chunk * window)) ** 2
    spectrum /= len(starts) * sample_freq * np.sum(window ** 2)
    freq = np.fft.fftfreq(segment, 1 / sample_freq)
    order = np.argsort(freq)
    return freq[order], spectrum[order]


def aclr_db(envelope, signal, sample_freq=SAMPLE_FREQ):
    """Channel power over the worse adjacent channel's, in dB."""
    return spectrum_aclr_db(*power_spectrum(envelope, sample_freq), signal)


def spectrum_aclr_db(freq, spectrum, signal):
    def band(centre):
        return np.sum(spectrum[np.abs(freq - centre) <= signal.channel / 2])

    main = band(0.0)
    adjacent = max(band(-signal.offset), band(signal.offset))
    if adjacent <= 0 or main <= 0:
        raise ModelError("a channel holds no power")
    return 10 * math.log10(main / adjacent)


def qpsk_output(table, signal):
    """The envelope that a code table gives for the quantized QPSK signal, and its codes."""
    codes_i, codes_q = quantize(qpsk_baseband(signal))
    return table[codes_i + FULL_SCALE, codes_q + FULL_SCALE], (codes_i, codes_q)


# model against transistors on the diagonal

def diagonal_errors(levels, predicted, simulated):
    """Model minus transistors at diagonal codes (I = Q = level), the last at full scale,
    in LSB and degrees. Full scale's error is absolute, in the transistors' LSB; every
    other code is taken against each side's own line through 0 and full scale, and its
    phase against each side's own phase at full scale."""
    levels = np.asarray(levels, dtype=float)
    predicted = np.asarray(predicted, dtype=complex)
    simulated = np.asarray(simulated, dtype=complex)
    if levels.size < 2 or levels[-1] != FULL_SCALE or predicted.shape != levels.shape \
            or simulated.shape != levels.shape:
        raise ModelError("diagonal errors need both outputs at every level, full scale last")
    if np.any(predicted == 0) or np.any(simulated == 0) or not np.all(np.isfinite(simulated)):
        raise ModelError("a diagonal output is zero or non-finite")

    def bow(outputs):
        return FULL_SCALE * np.abs(outputs) / abs(outputs[-1]) - levels

    def turn(outputs):
        return np.degrees(np.angle(outputs / outputs[-1]))

    lsb = bow(predicted) - bow(simulated)
    degrees = turn(predicted) - turn(simulated)
    lsb[-1] = FULL_SCALE * (abs(predicted[-1]) / abs(simulated[-1]) - 1)
    degrees[-1] = math.degrees(cmath.phase(predicted[-1] / simulated[-1]))
    return lsb, degrees


@dataclass
class Distortion:
    """AM-AM and AM-PM of the transistors that the model leaves out: their gain over the
    model's at diagonal codes, both taken relative to full code, against the model's
    amplitude relative to full code."""
    amplitude: np.ndarray
    gain: np.ndarray

    def __post_init__(self):
        if (self.amplitude.shape != self.gain.shape or self.amplitude.size < 2
                or np.any(np.diff(self.amplitude) <= 0) or not np.all(np.isfinite(self.gain))):
            raise ModelError("distortion needs a finite gain at rising amplitudes")

    @classmethod
    def measured(cls, predicted, simulated):
        predicted = np.asarray(predicted, dtype=complex)
        simulated = np.asarray(simulated, dtype=complex)
        if predicted.shape != simulated.shape or np.any(predicted == 0) or np.any(simulated == 0):
            raise ModelError("distortion needs a non-zero output of both at every code")
        return cls(np.abs(predicted) / abs(predicted[-1]),
                   (simulated / simulated[-1]) / (predicted / predicted[-1]))

    def applied(self, outputs, full):
        """Outputs with the gain interpolated at their amplitude relative to `full`,
        linearly in magnitude and phase, and held beyond the measured codes."""
        amplitude = np.abs(outputs) / abs(full)
        magnitude = np.interp(amplitude, self.amplitude, np.abs(self.gain))
        phase = np.interp(amplitude, self.amplitude, np.unwrap(np.angle(self.gain)))
        return outputs * magnitude * np.exp(1j * phase)


# reading the block simulations

def read_columns(path, scale):
    """A wrdata table (one header line, then numbers) as a dict of columns."""
    path = Path(path)
    try:
        with open(path, errors="replace") as handle:
            header = handle.readline().split()
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                table = np.loadtxt(handle, dtype=float, ndmin=2)
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    except ValueError as error:
        raise ModelError(f"{path}: garbled data ({error})") from None
    names = [name.lower() for name in header]
    if not names or names[0] != scale:
        raise ModelError(f"{path}: first column must be {scale!r}, found {names[:1]}")
    if table.shape[0] < 1 or table.shape[1] != len(names):
        raise ModelError(f"{path}: {len(names)} names over {table.shape[1]} columns "
                         f"and {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: non-finite value")
    return names, table


def read_array(paths):
    """Array admittance from one AC run for each driven node (bp_0..bp_11, top):
    column j is minus the source currents with node j at 1 V."""
    if len(paths) != COUNT + 1:
        raise ModelError(f"array needs {COUNT + 1} AC runs, got {len(paths)}")
    admittance = np.zeros((COUNT + 1, COUNT + 1), dtype=complex)
    nodes = [f"i(vn_{k})" for k in range(COUNT)] + ["i(vn_top)"]
    for column, path in enumerate(paths):
        names, table = read_columns(path, "frequency")
        for row, node in enumerate(nodes):
            at = [index for index, name in enumerate(names) if name == node]
            if len(at) != 2:
                raise ModelError(f"{path}: {node} needs a real and an imaginary column")
            admittance[row, column] = -(table[0, at[0]] + 1j * table[0, at[1]])
    return Array(admittance)


_VALUE = re.compile(r"^([-+0-9.eE]+)(meg|[fpnumk]?)$", re.IGNORECASE)
_SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6}


def spice_value(text):
    match = _VALUE.match(text.strip())
    if not match:
        raise ModelError(f"cannot read the value {text!r}")
    return float(match.group(1)) * _SCALE[match.group(2).lower()]


# pa_core writes each wiring value as wired(typical, high, low), and signoff's wiring
# parameter picks one: 0 typical, 1 the kit's high-resistance corner, -1 its low one
WIRING_CORNERS = {0: 0, 1: 1, -1: 2}
_WIRED_CALL = re.compile(r"^\{\s*wired\s*\(([^()]*)\)\s*\}$", re.IGNORECASE)
_WIRED_FUNC = re.compile(r"^\.func\s+wired\s*\(\s*typical\s*,\s*high\s*,\s*low\s*\)",
                         re.IGNORECASE)


def wiring_corner(text):
    """Position in wired(typical, high, low) of the interconnect corner that signoff sets."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ModelError(f"wiring corner {text!r} is not a number: run under signoff") from None
    if value not in WIRING_CORNERS:
        raise ModelError(f"wiring corner {text!r} is none of 0, 1 and -1")
    return WIRING_CORNERS[int(value)]


def wired_value(text, corner):
    """A value written as a plain number or as {wired(typical, high, low)}."""
    text = text.strip()
    call = _WIRED_CALL.match(text)
    if not call:
        return spice_value(text)
    values = [spice_value(value) for value in call.group(1).split(",")]
    if len(values) != len(WIRING_CORNERS):
        raise ModelError(f"{text}: wired takes a typical, a high and a low value")
    return values[corner]


def read_wiring(path, wiring):
    """pa_core's route resistance and plate capacitance of every cell at the run's
    interconnect corner, from its Rparasitic and cparasitic instances on the bs_k,
    bp_k and top nets. A plate without a cparasitic has its route drawn inside the
    array, whose extraction carries it, so it counts as zero."""
    corner = wiring_corner(wiring)
    lines = Path(path).read_text().splitlines()
    if any("wired(" in line for line in lines) and not any(map(_WIRED_FUNC.match, lines)):
        raise ModelError(f"{path}: uses wired but does not define wired(typical, high, low)")

    route = np.full(COUNT, np.nan)
    plate = np.zeros(COUNT)
    top = None
    for line in lines:
        fields = line.split(None, 4)
        if len(fields) < 5 or not fields[0].lower().startswith("x"):
            continue
        model, value = fields[3], fields[4].split("=", 1)[-1]
        match = re.match(r"bs_(\d+)$", fields[1])
        if model == "Rparasitic" and match and fields[2] == f"bp_{match.group(1)}":
            route[int(match.group(1))] = wired_value(value, corner)
        match = re.match(r"bp_(\d+)$", fields[1])
        if model == "cparasitic" and match and fields[2] == "VSS":
            plate[int(match.group(1))] = wired_value(value, corner)
        if model == "cparasitic" and fields[1] == "top" and fields[2] == "VSS":
            top = wired_value(value, corner)
    if np.any(np.isnan(route)) or top is None:
        raise ModelError(f"{path}: a cell's route or the top plate's wiring is missing")
    return Wiring(route, plate, top)


def read_match(path):
    """The off-chip L-match from the harness: lmatch, rcoil, cmatch and rload."""
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].lower() in ("lmatch", "rcoil", "cmatch", "rload"):
            values[fields[0].lower()] = spice_value(fields[3])
    missing = {"lmatch", "rcoil", "cmatch", "rload"} - set(values)
    if missing:
        raise ModelError(f"{path}: no {', '.join(sorted(missing))}")
    return Match(values["lmatch"], values["rcoil"], values["cmatch"], values["rload"])
