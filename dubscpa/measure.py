import math
import os
import sys
import warnings
from pathlib import Path
from typing import NamedTuple

import numpy as np

# testbench timing
LO_FREQ = 915e6
LOAD_OHMS = 50.0
SETTLE_PERIODS = 6
WINDOW_PERIODS = 1

MIN_POINTS_PER_PERIOD = 200


class MeasurementError(ValueError):
    pass


# reading wrdata files

def read_wrdata(path):
    path = Path(path)
    try:
        with open(path, errors="replace") as handle:
            header = handle.readline()
            try:
                with warnings.catch_warnings():
                    warnings.simplefilter("ignore")
                    table = np.loadtxt(handle, dtype=float, comments=None, ndmin=2)
            except ValueError:
                table = None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None

    names = [name.strip().lower() for name in header.split()]
    if not names or names[0] != "time":
        raise MeasurementError(f"{path}: first line must name the columns, starting with time")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column name in {names}")
    if table is None:
        raise MeasurementError(f"{path}: {_find_fault(path, len(names))}")
    if table.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    if table.shape[1] != len(names):
        raise MeasurementError(
            f"{path}: {len(names)} column names but {table.shape[1]} numbers a row")
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise MeasurementError(f"{path}: non-finite value in data row {row + 1}")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time column goes backwards")

    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _find_fault(path, width):
    with open(path, errors="replace") as handle:
        handle.readline()
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                return f"line {number}: expected {width} fields, found {len(fields)}"
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    return f"line {number}: non-numeric field {field!r}"
    return "unreadable data"


def column(data, name):
    key = name.strip().lower()
    candidates = [key]

    # ngspice writes a vector under the name it was asked for, so the same
    # signal can appear as v(top) or top, and as i(vsw) or vsw#branch
    if key.startswith("v(") and key.endswith(")"):
        candidates.append(key[2:-1].strip())
    elif key.startswith("i(") and key.endswith(")"):
        candidates.append(key[2:-1].strip() + "#branch")

    for candidate in candidates:
        if candidate in data:
            return data[candidate]
    raise MeasurementError(f"missing column {name!r} (have {', '.join(data)})")


# edges

def _crossings(time, values, threshold, rising):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError("time and values differ in length")
    before, after = values[:-1], values[1:]
    if rising:
        hits = np.flatnonzero((before < threshold) & (after >= threshold))
    else:
        hits = np.flatnonzero((before >= threshold) & (after < threshold))
    fraction = (threshold - values[hits]) / (values[hits + 1] - values[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def rising_crossings(time, values, threshold):
    return _crossings(time, values, threshold, rising=True)


def falling_crossings(time, values, threshold):
    return _crossings(time, values, threshold, rising=False)


def code_window_starts(time, clock, reset_n, threshold, count,
                       freq=LO_FREQ, settle=SETTLE_PERIODS):
    releases = rising_crossings(time, reset_n, threshold)
    if releases.size == 0:
        raise MeasurementError("reset is never released")
    edges = rising_crossings(time, clock, threshold)
    edges = edges[edges > releases[0]]
    if edges.size < count:
        raise MeasurementError(
            f"found {edges.size} clock edges after reset release, need {count}")
    return edges[:count] + settle / freq


def mean_delay(reference_edges, edges, limit):
    reference_edges = np.asarray(reference_edges, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference_edges.size == 0 or edges.size == 0:
        raise MeasurementError("no edges to pair")

    # pair each reference edge with the nearest edge on either side, so a
    # signal that switches slightly early still gives a small negative delay
    distance = edges[np.newaxis, :] - reference_edges[:, np.newaxis]
    delays = distance[np.arange(reference_edges.size), np.argmin(np.abs(distance), axis=1)]
    if np.any(np.abs(delays) > limit):
        worst_delay = delays[np.argmax(np.abs(delays))]
        raise MeasurementError(
            f"edge {worst_delay * 1e12:.1f} ps from its reference, limit {limit * 1e12:.1f} ps")
    return float(np.mean(delays))


# windowed integrals

def _check_window(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError("time and values differ in length")
    if time.size < 2:
        raise MeasurementError("fewer than two samples")
    if not stop > start:
        raise MeasurementError("empty window")

    # allow rounding in start + n/f to land a hair past the last sample
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns is outside the data "
            f"({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns), waveform truncated")
    return time, values


def _resample(time, values, start, stop, samples):
    time, values = _check_window(time, values, start, stop)
    grid = np.linspace(start, stop, samples + 1)
    return grid, np.interp(grid, time, values)


def _trapezoid(values, step):
    return step * (np.sum(values) - 0.5 * (values[0] + values[-1]))


def phasor(time, values, freq, start, periods, points_per_period=1000):
    if periods < 1 or int(periods) != periods:
        raise MeasurementError("phasor window must span whole periods")
    if points_per_period < MIN_POINTS_PER_PERIOD:
        raise MeasurementError(f"need at least {MIN_POINTS_PER_PERIOD} points a period")

    periods = int(periods)
    span = periods / freq
    samples = periods * points_per_period
    grid, resampled = _resample(time, values, start, start + span, samples)
    rotated = resampled * np.exp(-2j * np.pi * freq * grid)
    return complex(_trapezoid(rotated, span / samples) * 2.0 / span)


def window_mean(time, values, start, stop):
    time, values = _check_window(time, values, start, stop)

    # the exact mean of the piecewise-linear waveform, so narrow supply
    # spikes are not thinned out by a resampling grid
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(points, time, values)
    area = np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(points))
    return float(area / (stop - start))


def supply_power(time, current, voltage, start, stop):
    # ngspice reports a source's current flowing into its positive terminal,
    # which is negative while the source delivers power
    delivered = -np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
    delivered = np.broadcast_to(delivered, np.shape(time))
    return window_mean(time, delivered, start, stop)


def pulse_width(time, values, threshold, freq, start, periods):
    if periods < 1 or int(periods) != periods:
        raise MeasurementError("pulse window must span whole periods")

    stop = start + int(periods) / freq
    time, values = _check_window(time, values, start, stop)
    edges = np.concatenate([rising_crossings(time, values, threshold),
                            falling_crossings(time, values, threshold)])
    edges = np.sort(edges[(edges > start) & (edges < stop)])
    bounds = np.concatenate([[start], edges, [stop]])

    middles = 0.5 * (bounds[:-1] + bounds[1:])
    high = np.interp(middles, time, values) >= threshold
    return float(np.sum(np.diff(bounds)[high]) * freq / int(periods))


# figures

def relative_phase_deg(signal, reference):
    if signal == 0 or reference == 0:
        raise MeasurementError("phase of a zero phasor")
    return wrap_deg(math.degrees(np.angle(signal / reference)))


def dbm(amplitude, resistance=LOAD_OHMS):
    power = amplitude ** 2 / (2.0 * resistance)
    if power <= 0:
        raise MeasurementError("zero output amplitude has no dBm value")
    return 10.0 * math.log10(power / 1e-3)


def wrap_deg(angle):
    angle = np.asarray(angle, dtype=float)
    wrapped = angle - 360.0 * np.ceil((angle - 180.0) / 360.0)
    return float(wrapped) if np.ndim(wrapped) == 0 else wrapped


def ampm_spread(phases, reference):
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0:
        raise MeasurementError("no phases")
    offsets = wrap_deg(phases - reference)
    return float(np.max(offsets) - np.min(offsets))


def worst(values, names, largest=True):
    values = np.asarray(values, dtype=float)
    names = list(names)
    if values.size == 0:
        raise MeasurementError("nothing to pick from")
    if values.ndim != 1 or values.size != len(names):
        raise MeasurementError("values and names differ in length")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("non-finite value among candidates")
    index = int(np.argmax(values) if largest else np.argmin(values))
    return float(values[index]), names[index]


class VectorError(NamedTuple):
    worst_pct: float
    worst_code: complex
    gain: complex
    errors_pct: np.ndarray


def vector_error(measured, codes):
    measured = np.asarray(measured, dtype=complex)
    codes = np.asarray(codes, dtype=complex)
    if measured.shape != codes.shape or measured.ndim != 1 or measured.size == 0:
        raise MeasurementError("measured phasors and codes differ in shape")
    if np.any(codes == 0):
        raise MeasurementError("code 0 has no relative error")

    gain = np.sum(measured * np.conj(codes)) / np.sum(np.abs(codes) ** 2)
    if gain == 0:
        raise MeasurementError("fitted gain is zero")
    ideal = gain * codes
    errors = 100.0 * np.abs(measured - ideal) / np.abs(ideal)
    worst_pct, worst_code = worst(errors, codes)
    return VectorError(worst_pct, complex(worst_code), complex(gain), errors)


# post script plumbing

def signoff_settings(environ=None):
    environ = os.environ if environ is None else environ
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    try:
        vdd = float(environ.get("SIGNOFF_VDD", ""))
    except ValueError:
        raise MeasurementError("SIGNOFF_VDD must be the supply in volts") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasurementError("SIGNOFF_VDD must be a positive number of volts")
    return Path(folder), vdd


class CodeRun(NamedTuple):
    data: dict
    time: np.ndarray
    vdd: float
    starts: np.ndarray


def code_run(name, count, environ=None):
    folder, vdd = signoff_settings(environ)
    data = read_wrdata(folder / f"{name}.txt")
    time = column(data, "time")
    starts = code_window_starts(time, column(data, "v(clk)"), column(data, "v(rst_n)"),
                                vdd / 2, count=count)
    return CodeRun(data, time, vdd, starts)


def output_phasor(run, start):
    # the load voltage's phasor referred to LO0 in the same window, so its
    # angle is the output phase against LO0
    output = phasor(run.time, column(run.data, "v(top_load)"), LO_FREQ, start, WINDOW_PERIODS)
    lo0 = phasor(run.time, column(run.data, "v(lo0)"), LO_FREQ, start, WINDOW_PERIODS)
    if lo0 == 0:
        raise MeasurementError("LO0 has no fundamental in a code window")
    return output * abs(lo0) / lo0


def report(figures, stream=None):
    stream = sys.stdout if stream is None else stream
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}", file=stream)
        else:
            print(f"{name} = {value:.6g}", file=stream)


def run_post(main):
    script = Path(sys.argv[0]).name
    try:
        main()
    except MeasurementError as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        return 1
    return 0
