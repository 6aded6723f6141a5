import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dubscpa import measure  # noqa: E402
from dubscpa.measure import MeasurementError  # noqa: E402
from dubscpa import stimulus  # noqa: E402
from dubscpa.stimulus import CLOCK_PERIODS  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FREQ = 915e6
PERIOD = 1 / FREQ
VDD = 1.2
RAMP = 40e-12


def nonuniform_time(stop, shortest, longest, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(2 * stop / shortest) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def pulse_train(time, first_rise, period, high, ramp=RAMP, level=VDD):
    # trapezoid pulses crossing level/2 at first_rise + k period (rising)
    # and high later (falling)
    phase = np.mod(time - first_rise + ramp / 2, period) - ramp / 2
    rise = np.clip((phase + ramp / 2) / ramp, 0, 1)
    fall = np.clip((high - phase + ramp / 2) / ramp, 0, 1)
    return level * np.minimum(rise, fall)


def step(time, at, low, high, ramp=RAMP):
    return low + (high - low) * np.clip((time - at + ramp / 2) / ramp, 0, 1)


def write_wrdata(path, columns, header_names=None):
    names = header_names or list(columns)
    table = np.column_stack([columns[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in table:
            handle.write("".join(f" {value: .8e}" for value in row) + " \n")


# signal primitives

def test_phasor_amplitude_and_phase_on_nonuniform_grid():
    time = nonuniform_time(8 * PERIOD, 0.3e-12, 9e-12)
    amplitude, phase = 0.731, math.radians(37.3)
    wave = 0.2 + amplitude * np.cos(2 * np.pi * FREQ * time + phase)

    value = measure.phasor(time, wave, FREQ, 2.37 * PERIOD, 3)

    assert abs(value) == pytest.approx(amplitude, rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(37.3, abs=0.05)


def test_sign_flip_moves_phase_by_half_a_turn():
    time = nonuniform_time(6 * PERIOD, 0.5e-12, 6e-12)
    wave = 0.5 * np.cos(2 * np.pi * FREQ * time - 1.1)
    start = 1.5 * PERIOD

    plain = measure.phasor(time, wave, FREQ, start, 3)
    flipped = measure.phasor(time, -wave, FREQ, start, 3)

    assert abs(measure.relative_phase_deg(flipped, plain)) == pytest.approx(180, abs=0.05)
    assert abs(flipped) == pytest.approx(abs(plain), rel=1e-9)


@pytest.mark.parametrize("shift, expected", [(+0.25, -90.0), (-0.25, +90.0)])
def test_quarter_period_shift_against_lo0(shift, expected):
    # a waveform that lags lo0 has a negative phase
    time = nonuniform_time(6 * PERIOD, 1e-12, 5e-12)
    lo0 = pulse_train(time, 0.1 * PERIOD, PERIOD, PERIOD / 4)
    shifted = pulse_train(time, (0.1 + shift) * PERIOD, PERIOD, PERIOD / 4)
    start = 1.3 * PERIOD

    phase = measure.relative_phase_deg(
        measure.phasor(time, shifted, FREQ, start, 3),
        measure.phasor(time, lo0, FREQ, start, 3))

    assert phase == pytest.approx(expected, abs=0.05)


def test_phasor_refuses_truncated_window():
    time = nonuniform_time(5 * PERIOD, 1e-12, 5e-12)
    wave = np.cos(2 * np.pi * FREQ * time)

    with pytest.raises(MeasurementError, match="truncated"):
        measure.phasor(time, wave, FREQ, 2.5 * PERIOD, 3)
    with pytest.raises(MeasurementError):
        measure.phasor(time, wave, FREQ, -0.1 * PERIOD, 3)
    with pytest.raises(MeasurementError):
        measure.phasor(time, wave, FREQ, 0.5 * PERIOD, 2.5)


def test_rising_crossings_ignore_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 0.8])

    assert measure.rising_crossings(time, wave, 0.4) == pytest.approx([0.4, 4.5])
    assert measure.falling_crossings(time, wave, 0.4) == pytest.approx([2.6])


def test_pulse_width_of_quarter_duty_train():
    time = nonuniform_time(8 * PERIOD, 1e-12, 6e-12)
    lo0 = pulse_train(time, 0.2 * PERIOD, PERIOD, PERIOD / 4)

    assert measure.pulse_width(time, lo0, VDD / 2, FREQ, 1.9 * PERIOD, 3) == pytest.approx(0.25, abs=1e-4)
    assert measure.pulse_width(time, VDD - lo0, VDD / 2, FREQ, 1.9 * PERIOD, 3) == pytest.approx(0.75, abs=1e-4)


def test_mean_delay_pairs_nearest_edge():
    reference = np.array([1.0, 2.0, 3.0]) * 1e-9
    edges = np.concatenate([reference + 20e-12, [0.5e-9, 4.4e-9]])

    assert measure.mean_delay(reference, edges, limit=0.3e-9) == pytest.approx(20e-12)
    assert measure.mean_delay(reference, reference - 5e-12, limit=0.3e-9) == pytest.approx(-5e-12)
    with pytest.raises(MeasurementError):
        measure.mean_delay(reference, [1.5e-9], limit=0.3e-9)


def test_code_windows_start_after_reset_release():
    time = nonuniform_time(60 * PERIOD, 2e-12, 8e-12)
    clock = pulse_train(time, 2.5 * PERIOD, 10 * PERIOD, 5 * PERIOD)
    reset_n = step(time, 6 * PERIOD, 0, VDD)

    starts = measure.code_window_starts(time, clock, reset_n, VDD / 2, count=3)

    edges = np.array([12.5, 22.5, 32.5])
    assert starts / PERIOD == pytest.approx(edges + measure.SETTLE_PERIODS, abs=1e-6)
    with pytest.raises(MeasurementError, match="need 6"):
        measure.code_window_starts(time, clock, reset_n, VDD / 2, count=6)


# figures

def test_supply_power_sign_and_window():
    time = nonuniform_time(6 * PERIOD, 1e-12, 7e-12)
    ripple = 2e-3 * np.sin(2 * np.pi * FREQ * time) + 1e-3 * np.cos(4 * np.pi * FREQ * time)
    delivering = -5e-3 + ripple
    start, stop = 1.2 * PERIOD, 4.2 * PERIOD

    assert measure.supply_power(time, delivering, VDD, start, stop) == pytest.approx(6e-3, rel=1e-4)
    assert measure.supply_power(time, -delivering, VDD, start, stop) == pytest.approx(-6e-3, rel=1e-4)
    with pytest.raises(MeasurementError):
        measure.supply_power(time, delivering, VDD, start, 7 * PERIOD)


def test_dbm_of_known_amplitudes():
    assert measure.dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-9)
    assert measure.dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert measure.dbm(1.0, resistance=100) == pytest.approx(10 * math.log10(5), abs=1e-9)


def test_wrap_keeps_half_open_interval():
    assert measure.wrap_deg(180.0) == 180.0
    assert measure.wrap_deg(-180.0) == 180.0
    assert measure.wrap_deg(540.0) == 180.0
    assert measure.wrap_deg(-190.0) == pytest.approx(170.0)
    assert measure.wrap_deg(359.0) == pytest.approx(-1.0)


@pytest.mark.parametrize("reference", [179.5, -179.5])
def test_ampm_spread_across_the_wrap(reference):
    assert measure.ampm_spread([179.5, -179.5], reference) == pytest.approx(1.0)


def test_ampm_spread_of_several_codes():
    assert measure.ampm_spread([10.0, 12.5, 9.0, 11.0], 11.0) == pytest.approx(3.5)


@pytest.mark.parametrize("values, names, largest, expected", [
    ([1.0, 5.0, 2.0], "abc", True, (5.0, "b")),
    ([7.0, 5.0, 2.0], "abc", True, (7.0, "a")),
    ([2.0, 5.0, 7.0], "abc", True, (7.0, "c")),
    ([0.3, -0.2, 0.1], "abc", False, (-0.2, "b")),
    ([-0.4, -0.2, 0.1], "abc", False, (-0.4, "a")),
    ([0.1, -0.2, -0.4], "abc", False, (-0.4, "c")),
])
def test_worst_pick_in_either_order(values, names, largest, expected):
    assert measure.worst(values, list(names), largest=largest) == expected


def test_worst_refuses_mismatched_names():
    with pytest.raises(MeasurementError):
        measure.worst([1.0, 2.0], ["a"])


FUNCTION_CODES = [
    (+31, +31), (-31, +31), (-31, -31), (+31, -31), (+31, 0),
    (+1, -2), (-4, +8), (+16, -24), (-3, +3), (+3, -3), (+4, -4),
]


def test_vector_error_finds_known_gain():
    codes = np.array([complex(i, q) for i, q in FUNCTION_CODES])
    gain = 0.021 * np.exp(1j * math.radians(-40))

    fit = measure.vector_error(gain * codes, codes)

    assert fit.gain == pytest.approx(gain, rel=1e-9)
    assert fit.worst_pct < 1e-9


def test_vector_error_points_at_the_bad_code():
    codes = np.array([complex(i, q) for i, q in FUNCTION_CODES])
    measured = 0.021 * codes
    measured[6] *= 1.05

    fit = measure.vector_error(measured, codes)

    assert fit.worst_code == complex(-4, 8)
    assert 4.0 < fit.worst_pct < 5.1


@pytest.mark.parametrize("garble", [
    lambda c: c.imag + 1j * c.real,
    np.conj,
])
def test_vector_error_catches_swapped_or_conjugated_codes(garble):
    codes = np.array([complex(i, q) for i, q in FUNCTION_CODES])

    fit = measure.vector_error(0.021 * garble(codes), codes)

    assert fit.worst_pct > 100


# reading files

def test_read_ngspice_file():
    data = measure.read_wrdata(CASES / "ngspice_wrdata.txt")

    assert list(data) == ["time", "v(top)", "i(vsw)", "top"]
    assert measure.column(data, " V(TOP) ")[2] == pytest.approx(0.024)
    assert measure.column(data, "I(VSW)")[1] == pytest.approx(-2.4e-4)


def test_column_lookup_by_ngspice_alias():
    data = {"time": np.zeros(2), "top_load": np.ones(2), "vsw#branch": np.ones(2)}

    assert measure.column(data, "v(top_load)") is data["top_load"]
    assert measure.column(data, "i(vsw)") is data["vsw#branch"]
    with pytest.raises(MeasurementError, match="missing column"):
        measure.column(data, "v(lo0)")


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    (" time v(a)\n0 1\n1e-9 abc\n2e-9 1\n", "non-numeric"),
    (" time v(a)\n0 1\n1e-9\n2e-9 1\n", "expected 2 fields"),
    (" time v(a)\n0 1\n1e-9 2 3\n2e-9 1\n", "expected 2 fields"),
    (" time v(a) v(b)\n0 1\n1e-9 2\n", "3 column names"),
    (" time v(a)\n0 1\n1e-9 nan\n", "non-finite"),
    (" time v(a)\n0 1\n", "fewer than two rows"),
    ("", "name the columns"),
    (" time v(a)\n2e-9 1\n1e-9 2\n", "backwards"),
])
def test_read_garbled_file(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)

    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(path)


# post scripts on synthetic runs

LO_FIRST = 0.3 * PERIOD
LO_CENTRE = LO_FIRST + PERIOD / 8
CLOCK_FIRST = 2.5 * PERIOD
RESET_RELEASE = 6.0 * PERIOD
REGISTER_DELAY = 0.3e-9


def code_edges(count):
    return CLOCK_FIRST + CLOCK_PERIODS * PERIOD * (1 + np.arange(count))


def synthetic_run(codes):
    # each code is an output sinusoid (amplitude, phase against lo0 in degrees)
    # that takes over a register delay after its clock edge, as in the circuit,
    # and holds until the next code does
    edges = code_edges(len(codes))
    time = nonuniform_time(edges[-1] + (CLOCK_PERIODS + 1.5) * PERIOD, 2e-12, 6e-12, seed=7)

    output = 0.05 * np.cos(2 * np.pi * FREQ * time + 1.0)
    for edge, (amplitude, phase) in zip(edges, codes):
        wave = amplitude * np.cos(2 * np.pi * FREQ * (time - LO_CENTRE) + math.radians(phase))
        output = np.where(time >= edge + REGISTER_DELAY, wave, output)

    return time, {
        "time": time,
        "v(top_load)": output,
        "v(lo0)": pulse_train(time, LO_FIRST, PERIOD, PERIOD / 4),
        "v(clk)": pulse_train(time, CLOCK_FIRST, CLOCK_PERIODS * PERIOD, CLOCK_PERIODS * PERIOD / 2),
        "v(rst_n)": step(time, RESET_RELEASE, 0, VDD),
    }


def add_supplies(time, columns, switch, driver, logic, settle_factor=1.0):
    # currents as ngspice reports them for delivering sources, with ripple
    # that averages out over whole periods and a settling value before the
    # measurement window
    first_window = code_edges(1)[0] + measure.SETTLE_PERIODS * PERIOD
    ripple = 1 + 0.4 * np.sin(2 * np.pi * FREQ * time) + 0.2 * np.cos(4 * np.pi * FREQ * time)
    for name, current in [("i(vsw)", switch), ("i(vdrv)", driver), ("i(vdig)", logic)]:
        level = step(time, first_window - PERIOD / 2, settle_factor * current, current)
        columns[name] = -level * ripple


def truncate(columns, count):
    # end half a period before the last code window does
    window_end = code_edges(count)[-1] + (measure.SETTLE_PERIODS + measure.WINDOW_PERIODS) * PERIOD
    keep = columns["time"] <= window_end - 0.5 * PERIOD
    return {name: values[keep] for name, values in columns.items()}


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / script)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
    return result, figures


def test_post_fullcode(tmp_path):
    time, columns = synthetic_run([(0.9, -35.0)])
    columns["v(xdut.bp_0)"] = pulse_train(time, LO_FIRST + 30e-12, PERIOD, 0.3 * PERIOD)
    add_supplies(time, columns, 8e-3, 3e-3, 1e-3, settle_factor=2.0)
    header = [" TIME ", "V(Top_Load)", "v(lo0)", "v(clk)", "v(rst_n)", "v(xdut.bp_0)",
              "I(VSW)", "i(vdrv)", "i(vdig)"]
    write_wrdata(tmp_path / "fullcode.txt", columns, header)

    result, figures = run_post("post_fullcode.py", tmp_path)

    assert result.returncode == 0, result.stderr
    pout = 0.9 ** 2 / 100
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(pout / 1e-3), abs=0.01)
    assert figures["psw_mw"] == pytest.approx(9.6, rel=1e-3)
    assert figures["pdrv_mw"] == pytest.approx(3.6, rel=1e-3)
    # the logic is averaged over a clock period from half an LO period after its
    # clock edge: all but the last two LO periods at the settling level of twice
    # its current, the last two at it
    settling = measure.SETTLE_PERIODS - 1
    pdig = 1.2 * (2 * settling + (CLOCK_PERIODS - settling)) / CLOCK_PERIODS
    assert figures["pdig_mw"] == pytest.approx(pdig, rel=1e-3)
    assert figures["pdc_mw"] == pytest.approx(13.2 + pdig, rel=1e-3)
    assert figures["eff_pct"] == pytest.approx(100 * pout / (13.2 + pdig) / 1e-3, rel=3e-3)
    assert figures["phase_deg"] == pytest.approx(-35.0, abs=0.05)
    assert figures["pulse_pct"] == pytest.approx(30.0, abs=0.05)

    write_wrdata(tmp_path / "fullcode.txt", truncate(columns, 1))
    result, _ = run_post("post_fullcode.py", tmp_path)
    assert result.returncode != 0
    assert "truncated" in result.stderr


def test_post_ampm(tmp_path):
    levels = [3, 8, 16, 31]
    phases = [178.0, -179.0, 179.5, -178.5]
    codes = [(0.9 * level / 31, phase) for level, phase in zip(levels, phases)]
    _, columns = synthetic_run(codes)
    write_wrdata(tmp_path / "ampm.txt", columns)

    result, figures = run_post("post_ampm.py", tmp_path)

    assert result.returncode == 0, result.stderr
    for level, phase in zip(levels, phases):
        assert figures[f"amp_{level}"] == pytest.approx(0.9 * level / 31, rel=1e-3)
        assert measure.wrap_deg(figures[f"phase_{level}"] - phase) == pytest.approx(0, abs=0.05)
    assert figures["ampm_deg"] == pytest.approx(3.5, abs=0.05)

    write_wrdata(tmp_path / "ampm.txt", truncate(columns, len(levels)))
    result, _ = run_post("post_ampm.py", tmp_path)
    assert result.returncode != 0
    assert "truncated" in result.stderr


def test_post_function(tmp_path):
    bench_codes = stimulus.CODES["function"]
    codes = np.array([complex(i, q) for i, q in bench_codes])
    distortion = np.ones(len(codes), dtype=complex)
    distortion[bench_codes.index((+1, -2))] = 1.06 * np.exp(0.02j)
    distortion[bench_codes.index((+7, -5))] = 0.98
    measured = 0.021 * np.exp(1j * math.radians(-40)) * codes * distortion
    outputs = [(abs(value), math.degrees(np.angle(value))) for value in measured]
    time, columns = synthetic_run(outputs)

    # the plate delays hold in the (+31, 0) code only, other codes add 60 ps
    slot = code_edges(len(codes))[bench_codes.index((+31, 0))]
    inside = (time >= slot) & (time < slot + CLOCK_PERIODS * PERIOD)
    delays = {"v(xdut.bp_0)": 18e-12, "v(xdut.bp_6)": 25e-12, "v(xdut.bp_7)": 31e-12, "v(xdut.bp_8)": 12e-12}
    for name, delay in delays.items():
        held = pulse_train(time, LO_FIRST + delay, PERIOD, PERIOD / 4)
        moved = pulse_train(time, LO_FIRST + delay + 60e-12, PERIOD, PERIOD / 4)
        columns[name] = np.where(inside, held, moved)
    write_wrdata(tmp_path / "function.txt", columns)

    result, figures = run_post("post_function.py", tmp_path)

    assert result.returncode == 0, result.stderr
    gain = np.sum(measured * np.conj(codes)) / np.sum(np.abs(codes) ** 2)
    errors = 100 * np.abs(measured - gain * codes) / np.abs(gain * codes)
    assert figures["vector_err_pct"] == pytest.approx(errors.max(), abs=0.05)
    assert (figures["worst_i"], figures["worst_q"]) == (1, -2)
    assert figures["gain_mag"] == pytest.approx(abs(gain), rel=1e-3)
    assert figures["gain_deg"] == pytest.approx(math.degrees(np.angle(gain)), abs=0.05)
    assert figures["delay_spread_ps"] == pytest.approx(19.0, abs=0.1)

    write_wrdata(tmp_path / "function.txt", truncate(columns, len(codes)))
    result, _ = run_post("post_function.py", tmp_path)
    assert result.returncode != 0
    assert "truncated" in result.stderr


@pytest.mark.parametrize("script", ["post_fullcode.py", "post_ampm.py", "post_function.py"])
def test_post_scripts_report_missing_file(tmp_path, script):
    result, figures = run_post(script, tmp_path)

    assert result.returncode != 0
    assert figures == {}
    assert "cannot read" in result.stderr


def test_post_script_reports_missing_column(tmp_path):
    time, columns = synthetic_run([(0.9, 0.0)])
    columns["v(xdut.bp_0)"] = columns["v(lo0)"]
    add_supplies(time, columns, 8e-3, 3e-3, 1e-3)
    del columns["i(vdig)"]
    write_wrdata(tmp_path / "fullcode.txt", columns)

    result, _ = run_post("post_fullcode.py", tmp_path)

    assert result.returncode != 0
    assert "missing column 'i(vdig)'" in result.stderr


def test_post_script_reports_too_few_codes(tmp_path):
    _, columns = synthetic_run([(0.9, 0.0), (0.5, 0.0)])
    write_wrdata(tmp_path / "ampm.txt", columns)

    result, _ = run_post("post_ampm.py", tmp_path)

    assert result.returncode != 0
    assert "need 4" in result.stderr
