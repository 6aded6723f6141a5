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

@dataclass
class Model:
    switches: Switches
    drive: Drive
    array: Array
    wiring: Wiring
    match: Match
    freq: float = LO_FREQ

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

    def output(self, i, q):
        """Load voltage phasor against LO0 for code (i, q).

        Every cell is its open-circuit source E_k behind its resistance, so the
        array is linear at the fundamental: Y V = sum_k E_k / R_k at node bp_k.
        """
        signs = cell_signs(i, q)
        undriven = (signs != 0) & ~self.drive.driven()
        if np.any(undriven):
            names = ", ".join(CELLS[k].name for k in np.flatnonzero(undriven))
            raise ModelError(f"code ({i}, {q}) enables {names}, whose drive was not simulated")
        y, branch = self.admittance(signs)
        phasor, _ = self.drive.of(signs)
        current = np.zeros(COUNT + 3, dtype=complex)
        current[:COUNT] = np.where(signs != 0, phasor, 0) * branch
        return np.linalg.solve(y, current)[-1]

    def outputs(self, codes):
        return np.array([self.output(i, q) for i, q in codes])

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


def read_sweep(pull_up_path, pull_down_path, vdd):
    """Switches from the pull-up and pull-down sweeps, one current column a cell."""
    tables = []
    for path in (pull_up_path, pull_down_path):
        names, table = read_columns(path, "v-sweep")
        wanted = [f"i(vsense_{k})" for k in range(COUNT)]
        missing = [name for name in wanted if name not in names]
        if missing:
            raise ModelError(f"{path}: missing columns {', '.join(missing)}")
        tables.append((table[:, 0] * vdd, np.array([table[:, names.index(n)] for n in wanted])))
    (up_voltage, up), (down_voltage, down) = tables

    # the sense sources report current from the switch into the forced output
    return Switches(up_voltage, up, down_voltage, -down, vdd)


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
