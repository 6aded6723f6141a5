import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dubscpa import blocks, measure, model  # noqa: E402
from dubscpa.model import CELLS, COUNT, ModelError  # noqa: E402

VDD = 1.2
FREQ = 915e6
UNIT_FARADS = 145e-15
UNITS = np.array([cell.units for cell in CELLS])


def ideal_model(unit_ohms=200.0, pull_down_ohms=None):
    # constant-resistance switches scaled with their cells, so every unit branch
    # has the same R C, and a lossless array with nothing else on its nodes
    pull_down_ohms = unit_ohms if pull_down_ohms is None else pull_down_ohms
    voltage = np.linspace(0, VDD, 61)
    up = np.outer(UNITS / unit_ohms, VDD - voltage)
    down = np.outer(UNITS / pull_down_ohms, voltage)
    switches = model.Switches(voltage, up, voltage, down, VDD)

    # Q's cells run a quarter period later, on LO270
    quarter = np.array([1 if cell.axis == "I" else 1j for cell in CELLS])
    drive = model.Drive.mirrored(0.7 * np.exp(-2j) * quarter, np.full(COUNT, 0.4))

    w = 2 * math.pi * FREQ
    admittance = np.zeros((COUNT + 1, COUNT + 1), dtype=complex)
    for k, units in enumerate(UNITS):
        y = 1j * w * units * UNIT_FARADS
        admittance[k, k] += y
        admittance[COUNT, COUNT] += y
        admittance[k, COUNT] -= y
        admittance[COUNT, k] -= y
    array = model.Array(admittance)

    wiring = model.Wiring(np.zeros(COUNT), np.zeros(COUNT), 0.0)
    match = model.Match(6.15e-9, 2.36, 8.89e-12, 50.0)
    return model.Model(switches, drive, array, wiring, match, FREQ)


# code to cells

def test_full_code_enables_every_cell():
    assert np.all(model.cell_signs(31, 31) == 1)
    assert np.all(model.cell_signs(-31, -31) == -1)


def test_each_axis_sums_to_its_magnitude():
    for i in range(-31, 32):
        for q in (-31, -9, 0, 17, 31):
            signs = model.cell_signs(i, q)
            on_i = [k for k, c in enumerate(CELLS) if c.axis == "I" and signs[k]]
            on_q = [k for k, c in enumerate(CELLS) if c.axis == "Q" and signs[k]]
            assert sum(UNITS[on_i]) == abs(i) and sum(UNITS[on_q]) == abs(q)
            assert all(signs[k] == np.sign(i) for k in on_i)
            assert all(signs[k] == np.sign(q) for k in on_q)


def test_unary_cells_fill_from_the_outside():
    names = [CELLS[k].name for k in np.flatnonzero(model.cell_signs(8, -16))]
    assert names == ["u0", "u4", "u5"]


def test_code_outside_the_range_fails():
    with pytest.raises(ModelError):
        model.cell_signs(32, 0)


# linearity

def test_ideal_switches_give_amplitude_proportional_to_code():
    codes, amplitudes = model.axis_amplitudes(ideal_model())
    assert np.allclose(amplitudes, amplitudes[-1] * codes / 31, rtol=0, atol=1e-12)
    assert np.max(np.abs(model.inl_lsb(codes, amplitudes))) < 1e-9

    pa = ideal_model()
    diagonal = np.array([pa.output(c, c) for c in (1, 5, 16, 31)])
    assert np.allclose(diagonal / np.array([1, 5, 16, 31]), diagonal[-1] / 31, atol=1e-12)
    assert np.isclose(np.angle(diagonal[-1] / pa.output(31, 0)), math.pi / 4)


def test_unequal_pull_up_and_down_bends_the_amplitude():
    codes, amplitudes = model.axis_amplitudes(ideal_model(200.0, 260.0))
    assert np.max(np.abs(model.inl_lsb(codes, amplitudes))) > 1e-3


def test_one_cell_one_percent_heavy_gives_the_hand_inl():
    # with nearly no switch resistance a cell's weight is its capacitance, so u0
    # adds 0.08 LSB to every code from 8 up. The end-point line through +-31.08
    # then gives INL 0.08 (31 - c) / 31.08 above 8 and -0.08 c / 31.08 below.
    pa = ideal_model(unit_ohms=1e-3)
    factors = np.ones(COUNT)
    factors[0] = 1.01
    heavy = model.Model(pa.switches, pa.drive, pa.array.scaled(factors), pa.wiring, pa.match)
    codes, amplitudes = model.axis_amplitudes(heavy)
    inl = model.inl_lsb(codes, amplitudes)

    magnitude = np.abs(codes)
    hand = np.where(magnitude >= 8, 0.08 * (31 - magnitude), -0.08 * magnitude) / 31.08
    hand *= np.sign(codes)
    assert np.allclose(inl, hand, atol=1e-6)
    assert math.isclose(np.max(np.abs(inl)), 0.08 * 23 / 31.08, rel_tol=1e-4)


def test_inl_against_the_end_points_in_both_orders():
    codes = np.arange(-31, 32)
    bent = codes + 0.3 * np.sin(np.pi * codes / 31)
    assert math.isclose(np.max(np.abs(model.inl_lsb(codes, bent))), 0.3, rel_tol=0.02)
    with pytest.raises(ModelError):
        model.inl_lsb(codes, -bent)


def test_capacitor_mismatch_draw_is_seeded_and_scaled():
    pa = ideal_model()
    first = pa.with_capacitor_mismatch(0.01, seed=3).array.coupling()
    again = pa.with_capacitor_mismatch(0.01, seed=3).array.coupling()
    other = pa.with_capacitor_mismatch(0.01, seed=4).array.coupling()
    assert np.array_equal(first, again) and not np.array_equal(first, other)
    spread = first / (UNITS * UNIT_FARADS) - 1
    assert 0 < np.max(np.abs(spread)) < 0.05


# qpsk

def test_qpsk_is_scaled_to_full_scale():
    envelope = model.qpsk_baseband(model.Qpsk(symbols=512))
    assert math.isclose(max(np.max(np.abs(envelope.real)), np.max(np.abs(envelope.imag))), 1.0)


def test_aclr_of_ideal_quantization_against_white_noise():
    # rounding to integer codes adds 1/12 LSB^2 a rail, spread evenly over the
    # sample rate, so the adjacent channel holds 2/12 B/fs of it. The rounding
    # error of a signal oversampled 91.5 times is not quite white and stands about
    # 1.5 dB higher next to the channel, hence the 2 dB tolerance.
    # the bound was measured at f_LO/10 (91.5 times the symbol rate); at the benches' f_LO/7
    # the rounding error stands about 2.7 dB above white next to the channel
    rate = model.LO_FREQ / 10
    signal = model.Qpsk()
    envelope = model.qpsk_baseband(signal, rate)
    codes_i, codes_q = model.quantize(envelope)
    quantized = codes_i + 1j * codes_q
    measured = model.aclr_db(quantized, signal, rate)

    power = np.mean(np.abs(31 * envelope) ** 2)
    noise = 2 / 12 * signal.channel / rate
    expected = 10 * math.log10(power / noise)
    assert abs(measured - expected) < 2.0
    assert model.aclr_db(31 * envelope, signal, rate) > measured + 15


def test_aclr_takes_the_worse_adjacent_channel():
    signal = model.Qpsk(symbols=1024)
    envelope = 31 * model.qpsk_baseband(signal)
    time = np.arange(envelope.size) / model.SAMPLE_FREQ
    for side in (+1, -1):
        tone = 0.05 * np.exp(2j * math.pi * side * signal.offset * time)
        leaky = model.aclr_db(envelope + tone, signal)
        assert leaky < model.aclr_db(envelope, signal) - 10


# reading the block simulations

def test_switch_that_does_not_conduct_fails():
    pa = ideal_model()
    dead = pa.switches.pull_up.copy()
    dead[4] = 0
    switches = model.Switches(pa.switches.up_voltage, dead, pa.switches.down_voltage,
                              pa.switches.pull_down, VDD)
    with pytest.raises(ModelError, match="u4"):
        switches.on_resistance()


def test_undriven_array_node_fails():
    admittance = ideal_model().array.admittance.copy()
    admittance[:, 3] = 0
    with pytest.raises(ModelError, match="no capacitance"):
        model.Array(admittance)


def test_wiring_and_match_come_from_the_netlists():
    wiring = model.read_wiring(ROOT / "spice" / "pa_core.spice", "0")
    high = model.read_wiring(ROOT / "spice" / "pa_core.spice", "1")
    # the bottom-plate routes are drawn inside carray, so pa_core adds no plate load
    assert np.all(wiring.route_ohms > 0) and np.all(wiring.plate_farads == 0)
    assert wiring.route_ohms[8] > wiring.route_ohms[6] > wiring.route_ohms[0]
    assert np.all(high.route_ohms > wiring.route_ohms)
    match = model.read_match(ROOT / "benches" / "harness.spice")
    assert match.load_ohms == 50.0 and 1e-9 < match.coil_henry < 1e-8


def test_wiring_without_a_cell_fails(tmp_path):
    text = (ROOT / "spice" / "pa_core.spice").read_text()
    broken = tmp_path / "pa_core.spice"
    broken.write_text("\n".join(line for line in text.splitlines()
                                if not line.startswith("xrb_bi2")))
    with pytest.raises(ModelError, match="missing"):
        model.read_wiring(broken, "0")


def test_code_on_a_cell_without_drive_fails():
    pa = ideal_model()
    phasor, duty = pa.drive.phasor.copy(), pa.drive.duty.copy()
    q_cells = [k for k, cell in enumerate(CELLS) if cell.axis == "Q"]
    phasor[:, q_cells], duty[:, q_cells] = np.nan, np.nan
    i_only = model.Model(pa.switches, model.Drive(phasor, duty), pa.array, pa.wiring, pa.match)
    assert np.isclose(i_only.output(-13, 0), pa.output(-13, 0))
    with pytest.raises(ModelError, match="enables bq1"):
        i_only.output(5, 1)


# interconnect corner

def test_wiring_follows_the_corner():
    path = ROOT / "spice" / "pa_core.spice"
    typical, high, low = (model.read_wiring(path, corner) for corner in ("0", "1", "-1"))
    assert np.all(high.route_ohms > typical.route_ohms)
    assert np.all(typical.route_ohms > low.route_ohms)
    assert typical.top_farads == high.top_farads == low.top_farads


def write_core(folder, lines):
    path = folder / "pa_core.spice"
    head = [".func wired(typical, high, low) {wiring > 0.5 ? high : (wiring < -0.5 ? low : typical)}"]
    rows = [f"xrb_{cell.name} bs_{k} bp_{k} Rparasitic R={{wired({k + 1}, {k + 2}, {k + 0.5})}}"
            for k, cell in enumerate(CELLS)]
    path.write_text("\n".join(head + rows + lines + ["xctop top VSS cparasitic C=100f"]) + "\n")
    return path


def test_wired_values_and_plain_numbers_are_read(tmp_path):
    path = write_core(tmp_path, ["xcb_u0 bp_0 VSS cparasitic C=24f",
                                 "xcg_u0 g_0 VSS cparasitic C=30f",
                                 "xrb_bi1 bs_8 bp_8 Rparasitic R=21.7"])
    wiring = model.read_wiring(path, "1")
    assert wiring.route_ohms[0] == 2 and wiring.route_ohms[5] == 7
    assert wiring.route_ohms[8] == 21.7
    assert model.read_wiring(path, "-1").route_ohms[3] == 3.5

    # bottom-plate routes drawn inside the array leave no cparasitic on the plate
    assert math.isclose(wiring.plate_farads[0], 24e-15) and np.all(wiring.plate_farads[1:] == 0)
    assert wiring.top_farads == 100e-15


@pytest.mark.parametrize("corner", [None, "", "typical", "2", "0.5"])
def test_unreadable_wiring_corner_fails(corner):
    with pytest.raises(ModelError, match="wiring corner"):
        model.read_wiring(ROOT / "spice" / "pa_core.spice", corner)


@pytest.mark.parametrize("value", ["{wired(3.6, 5.2)}", "{wired(3.6, x, 2.6)}", "{wires(1, 2, 3)}"])
def test_garbled_wired_value_fails(tmp_path, value):
    path = write_core(tmp_path, [f"xrb_bq2 bs_10 bp_10 Rparasitic R={value}"])
    with pytest.raises(ModelError):
        model.read_wiring(path, "0")


def test_wired_without_its_definition_fails(tmp_path):
    path = write_core(tmp_path, [])
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(ModelError, match="does not define"):
        model.read_wiring(path, "0")


def test_block_deck_keeps_the_definition_and_gate_loads(monkeypatch, tmp_path):
    core = tmp_path / "pa_core.spice"
    text = (ROOT / "spice" / "pa_core.spice").read_text()
    loads = "\n".join(f"xcg_{cell.name} g_{k} VSS cparasitic C=20f" for k, cell in enumerate(CELLS))
    core.write_text(text.replace("\n.ends", "\n" + loads + "\n.ends"))
    monkeypatch.setattr(blocks, "PA_CORE", core)
    lines = blocks.drive_cells(axes=("I",))
    assert lines[0].startswith(".func wired(")
    assert "xcg_u0 g_0 VSS cparasitic C=20f" in lines
    assert not any(line.startswith(("xcg_u3", "xrg_u3")) for line in lines)
    assert "ridle_u3 g_3 vdd_drv 10" in lines

    # the Q cells' selectors and drivers stay on the LO lines, their outputs on nodes of
    # their own; the I cells' outputs still reach their gate routes
    row = next(line for line in lines if line.startswith("xdrvrow")).split()
    ports = blocks.row_ports()
    assert len(row) == len(ports) + 2 and row[-1] == "drvrow"
    nets = dict(zip(ports, row[1:-1]))
    assert [nets[f"out_{k}"] for k in range(COUNT)] == \
        [f"open_{k}" if cell.axis == "Q" else f"gd_{k}" for k, cell in enumerate(CELLS)]
    assert nets["lo270"] == "row_lo270" and nets["VDD"] == "vdd_drvrow"


def test_session_deck_holds_the_whole_core_with_the_plates_apart():
    lines = blocks.drive_cells()
    # the code logic drives the enables, and its continuation lines stay with it
    logic = next(line for line in lines if line.startswith("xlogic"))
    assert logic.endswith("code_logic") and "\n+ " in logic
    array = next(line for line in lines if line.startswith("xarray"))
    assert array.split()[1:14] == [f"pin_{k}" for k in range(11, -1, -1)] + ["pin_top"]
    assert any(line.startswith("xrb_u0 bs_0 bp_0 ") for line in lines)
    assert not any(".include" in line and ("swrow" in line or "drvrow" in line)
                   for line in lines)
    row = next(line for line in lines if line.startswith("xdrvrow")).split()
    assert [word for word in row if word.startswith(("gd_", "open_"))] == \
        [f"gd_{k}" for k in range(11, -1, -1)]
    harness = blocks.harness_lines()
    assert not any(line.startswith("xdut") or "pa_core" in line for line in harness)
    assert any(line.startswith("lmatch top coil") for line in harness)


def test_session_deck_without_an_array_fails(monkeypatch, tmp_path):
    core = tmp_path / "pa_core.spice"
    text = (ROOT / "spice" / "pa_core.spice").read_text()
    core.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xarray")))
    monkeypatch.setattr(blocks, "PA_CORE", core)
    with pytest.raises(ModelError, match="no array"):
        blocks.drive_cells()


@pytest.mark.parametrize("old, new, message", [
    ("\nxdrvrow ", "\n* xdrvrow ", "one driver row instance, found 0"),
    ("gd_0 vdd_drvrow", "vdd_drvrow", "does not connect drvrow's 32 ports"),
])
def test_session_deck_needs_the_whole_driver_row(monkeypatch, tmp_path, old, new, message):
    core = tmp_path / "pa_core.spice"
    text = (ROOT / "spice" / "pa_core.spice").read_text()
    assert old in text
    core.write_text(text.replace(old, new))
    monkeypatch.setattr(blocks, "PA_CORE", core)
    with pytest.raises(ModelError, match=message):
        blocks.drive_cells()


# both signs

def test_mirrored_drive_gives_an_odd_axis():
    codes, amplitudes = model.axis_amplitudes(ideal_model(200.0, 260.0))
    assert np.allclose(amplitudes, -amplitudes[::-1], atol=1e-12)


def test_weaker_negative_sign_bends_the_axis():
    # every cell's negative output 1% short of its positive one: with ideal switches
    # the negative half of the axis is 1% low, so the end-point line through -0.99*31
    # and +31 passes 0.155 units above code 0, and its LSB is 0.995 units
    pa = ideal_model()
    phasor, duty = pa.drive.phasor.copy(), pa.drive.duty
    phasor[1] *= 0.99
    weak = model.Model(pa.switches, model.Drive(phasor, duty), pa.array, pa.wiring, pa.match)
    codes, amplitudes = model.axis_amplitudes(weak)
    inl = model.inl_lsb(codes, amplitudes)
    assert math.isclose(inl[31], -0.155 / 0.995, rel_tol=1e-9)


def test_drive_of_one_sign_only_fails():
    pa = ideal_model()
    phasor, duty = pa.drive.phasor.copy(), pa.drive.duty.copy()
    phasor[1, 4], duty[1, 4] = np.nan, np.nan
    with pytest.raises(ModelError, match="one sign"):
        model.Drive(phasor, duty)
    with pytest.raises(ModelError, match="every cell and sign"):
        model.Drive(phasor[0], duty[0])


# model against transistors on the diagonal

LEVELS = np.array([3, 8, 16, 31])


def test_diagonal_errors_against_a_bowed_transistor():
    predicted = 0.02 * LEVELS * np.exp(-2.8j)
    bow = np.array([0.04, 0.09, 0.13, 0.0])
    turn = np.radians([-1.5, -0.8, -0.3, 0.0])
    simulated = 1.01 * 0.02 * (LEVELS + bow) * np.exp(-2.8j + 0.1j + 1j * turn)
    lsb, degrees = model.diagonal_errors(LEVELS, predicted, simulated)
    assert np.allclose(lsb[:3], -bow[:3], atol=1e-12)
    assert np.allclose(degrees[:3], [1.5, 0.8, 0.3], atol=1e-12)
    assert math.isclose(lsb[3], 31 * (1 / 1.01 - 1), rel_tol=1e-12)
    assert math.isclose(degrees[3], -math.degrees(0.1), rel_tol=1e-12)


def test_diagonal_errors_need_full_scale_last():
    outputs = 0.02 * LEVELS + 0j
    with pytest.raises(ModelError, match="full scale"):
        model.diagonal_errors(LEVELS[::-1], outputs, outputs)
    with pytest.raises(ModelError, match="zero"):
        model.diagonal_errors(LEVELS, outputs, np.where(LEVELS == 8, 0, outputs))


def test_measured_distortion_reproduces_the_transistors():
    predicted = 0.02 * LEVELS * np.exp(-2.8j)
    gain = np.array([1.004, 1.011, 1.009, 1.0]) * np.exp(1j * np.radians([-1.6, -0.7, -0.4, 0]))
    simulated = 1.03 * predicted * gain
    distortion = model.Distortion.measured(predicted, simulated)
    assert np.allclose(distortion.applied(predicted, predicted[-1]), predicted * gain, atol=1e-15)

    # halfway in amplitude between codes 16 and 31, halfway in gain magnitude and phase
    middle = distortion.applied(np.array([0.02 * 23.5]), predicted[-1])[0]
    assert math.isclose(abs(middle), 0.02 * 23.5 * 1.0045, rel_tol=1e-12)
    assert math.isclose(np.angle(middle, deg=True), -0.2, abs_tol=1e-9)

    # below code 3 the gain of code 3 is held
    small = distortion.applied(np.array([0.02]), predicted[-1])[0]
    assert np.isclose(small, 0.02 * gain[0])


def test_distortion_from_a_dead_output_fails():
    predicted = 0.02 * LEVELS + 0j
    with pytest.raises(ModelError):
        model.Distortion.measured(predicted, np.where(LEVELS == 16, 0, predicted))
    with pytest.raises(ModelError, match="rising"):
        model.Distortion(np.array([0.1, 0.5, 0.4, 1.0]), np.ones(4, dtype=complex))


# stepped transient

PERIOD = 1 / FREQ


def test_code_file_holds_each_code():
    lines = blocks.code_sources(LEVELS, hold=6)
    assert lines[1] == ".param clock_periods=6"
    stop = float(lines[0].split("=")[1])
    assert math.isclose(stop, 2 * PERIOD + 24.1 * PERIOD, rel_tol=1e-5)

    # bit 0 of 3, 8, 16, 31: falls before the second code and rises before the fourth
    source = next(line for line in lines if line.startswith("vi_m_0 "))
    times = [float(word) for word in source[source.index("(") + 1:-1].split()[::2]]
    changes = [2 * PERIOD + index * 6 * PERIOD - 3 * PERIOD for index in (1, 3)]
    assert np.allclose(times[1:5], [changes[0] - 15e-12, changes[0] + 15e-12,
                                     changes[1] - 15e-12, changes[1] + 15e-12], rtol=1e-5)


def write_stepped(path, hold, amplitudes, phases, periods=None):
    count = len(amplitudes)
    periods = 2 + hold * count + 0.1 if periods is None else periods
    time = np.arange(int(periods * 400) + 1) * PERIOD / 400
    clock = np.where(((time - 2 * PERIOD) % (hold * PERIOD) < hold * PERIOD / 2)
                     & (time >= 2 * PERIOD), VDD, 0.0)
    reset = np.where(time >= PERIOD, VDD, 0.0)
    index = np.clip(((time - 2 * PERIOD) // (hold * PERIOD)).astype(int), 0, count - 1)
    w = 2 * math.pi * FREQ
    load = np.array(amplitudes)[index] * np.cos(w * time + np.radians(phases)[index])
    lo = np.cos(w * time - 0.3)
    table = np.column_stack([time, load, lo, clock, reset])
    np.savetxt(path, table, header="time v(top_load) v(lo0) v(clk) v(rst_n)", comments="")
    return path


def test_stepped_run_gives_each_window(tmp_path):
    path = write_stepped(tmp_path / "model_codes.txt", 3, [0.07, 0.19, 0.38, 0.74],
                         [-160.8, -159.9, -159.6, -159.1])
    outputs = blocks.read_stepped(path, VDD, 4, 3)
    # the clock jumps between samples, so a window edge carries half a sample of its neighbour
    assert np.allclose(np.abs(outputs), [0.07, 0.19, 0.38, 0.74], rtol=2e-3)
    assert np.allclose(np.angle(outputs, deg=True), np.array([-160.8, -159.9, -159.6, -159.1])
                       + math.degrees(0.3), atol=0.1)


def test_stepped_run_cut_short_fails(tmp_path):
    path = write_stepped(tmp_path / "model_codes.txt", 3, [0.07, 0.19, 0.38, 0.74],
                         [0, 0, 0, 0], periods=13.5)
    with pytest.raises(measure.MeasurementError, match="outside the data"):
        blocks.read_stepped(path, VDD, 4, 3)


# the switching edges

def linear_table(unit_ohms, vdd=VDD, output=None):
    # each switch a resistor to vdd with its gate low and to ground with its gate high
    output = np.linspace(-vdd, 2 * vdd, 151) if output is None else output
    gate = np.array([0.0, vdd])
    current = np.zeros((COUNT, 2, output.size))
    current[:, 0] = np.outer(UNITS / unit_ohms, vdd - output)
    current[:, 1] = np.outer(UNITS / unit_ohms, -output)
    zero = np.zeros((COUNT, 2, 2))
    return model.SwitchTable(gate, output, current, gate, np.array([0.0, vdd]), zero, zero, vdd)


def stepped_gates(steps=model.SETTLE_STEPS, duty=0.4):
    # gate low (pull-up on) for duty of the period, I centred on LO phase 0, Q a quarter later
    t = np.arange(steps) / steps
    waves = np.zeros((2, COUNT, steps))
    for k, cell in enumerate(CELLS):
        centre = 0.0 if cell.axis == "I" else 0.75
        for row, shift in ((0, 0.0), (1, 0.5)):
            phase = np.mod(t - centre - shift + 0.5, 1) - 0.5
            waves[row, k] = np.where(np.abs(phase) < duty / 2, 0.0, VDD)
    return waves


def edge_model(unit_ohms=200.0, route=1.0):
    waves = stepped_gates()
    high = VDD - waves
    steps = waves.shape[2]
    phasor = 2 * high @ np.exp(-2j * np.pi * np.arange(steps) / steps) / steps
    drive = model.Drive(phasor, np.mean(high, axis=2) / VDD)
    pa = ideal_model(unit_ohms)
    return model.Model(pa.switches, drive, pa.array,
                       model.Wiring(np.full(COUNT, route), np.zeros(COUNT), 0.0), pa.match,
                       FREQ, linear_table(unit_ohms), model.Gates(waves, 1.0 + 0j))


def test_instantaneous_edges_give_the_linear_model():
    # a gate that steps between the rails makes each switch a resistor to one rail or
    # the other, so with equal pull-up and pull-down the settled model is the linear one,
    # to within the integration's own lag of about 0.07 degree at 256 steps a period
    pa = edge_model()
    codes = [(31, 31), (3, 3), (-17, 5), (31, 0)]
    settled = pa.settled_outputs(codes)
    linear = np.array([pa.linear_output(i, q) for i, q in codes])
    assert np.allclose(np.abs(settled / linear), 1, rtol=0, atol=1e-4)
    assert np.allclose(np.degrees(np.angle(settled / linear)), 0, atol=0.1)
    assert np.allclose(pa.outputs(codes), settled) and \
        np.allclose(pa.linear().outputs(codes), linear)


def test_slow_gate_edges_delay_and_weaken_the_output():
    # a gate that ramps over a tenth of the period through a switch that conducts in
    # proportion to its gate drive: the output turns later and drops
    pa = edge_model()
    waves = pa.gates.waveform.copy()
    kernel = np.ones(51) / 51
    smooth = np.array([[np.convolve(np.tile(wave, 3), kernel, "same")[wave.size:2 * wave.size]
                        for wave in row] for row in waves])
    slow = replace(pa, gates=model.Gates(smooth, 1.0 + 0j))
    sharp, late = pa.settled_outputs([(31, 31)])[0], slow.settled_outputs([(31, 31)])[0]
    assert abs(late) < abs(sharp)
    assert math.isclose(np.degrees(np.angle(late / sharp)), 0, abs_tol=1.0)


def test_table_interpolates_between_its_points():
    vdd = VDD
    gate = np.linspace(0, vdd, 5)
    output = np.linspace(-0.3, 1.5, 10)
    current = np.array([[[0.01 * (k + 1) * (vdd - o) - 0.02 * g for o in output] for g in gate]
                        for k in range(COUNT)])
    caps = np.array([[[1e-15 * (k + 1) + 2e-15 * g + 3e-15 * o for o in (0.0, vdd)] for g in (0.0, vdd)]
                     for k in range(COUNT)])
    table = model.SwitchTable(gate, output, current, np.array([0.0, vdd]), np.array([0.0, vdd]),
                              caps, 2 * caps, vdd)
    g = np.full((3, COUNT), 0.37)
    v = np.full((3, COUNT), 0.81)
    i, slope, gate_slope, c_out, c_gate = table.evaluate(g, v)
    k = np.arange(COUNT)
    assert np.allclose(i, 0.01 * (k + 1) * (vdd - 0.81) - 0.02 * 0.37, atol=1e-15)
    assert np.allclose(slope, -0.01 * (k + 1)) and np.allclose(gate_slope, -0.02)
    assert np.allclose(c_out, 1e-15 * (k + 1) + 2e-15 * 0.37 + 3e-15 * 0.81, rtol=1e-12)
    assert np.allclose(c_gate, 2 * c_out)
    # extrapolated beyond the grid, where the capacitances are held
    far = table.evaluate(g, np.full((3, COUNT), 9.0))
    assert np.allclose(far[0], 0.01 * (k + 1) * (vdd - 9.0) - 0.02 * 0.37, atol=1e-15)
    assert np.allclose(far[3], 1e-15 * (k + 1) + 2e-15 * 0.37 + 3e-15 * vdd, rtol=1e-12)


def test_table_gives_the_linear_models_resistances():
    table = linear_table(200.0)
    r_up, r_down = table.switches().on_resistance()
    assert np.allclose(r_up, 200.0 / UNITS) and np.allclose(r_down, 200.0 / UNITS)


def test_table_that_misses_a_rail_fails():
    with pytest.raises(ModelError, match="span both rails"):
        linear_table(200.0, output=np.linspace(0.1, VDD, 5))


def test_idle_gate_holds_its_plate_down():
    gates = model.Gates(stepped_gates(), 1.0 + 0j)
    samples, _ = gates.of(model.cell_signs(8, 0), VDD)
    assert np.all(samples[1:] == VDD)
    assert np.any(samples[0] == 0)


def test_gates_of_one_sign_fail():
    waves = stepped_gates()
    waves[1, 3] = np.nan
    with pytest.raises(ModelError, match="one sign"):
        model.Gates(waves, 1.0 + 0j)


# reading the session

def write_session(folder, routes):
    vdd = VDD
    names = "frequency " + " ".join(f"i(vsense_{k}) i(vsense_{k})" for k in range(COUNT))
    row = " ".join(f"{1 / r:.9e} 0" for r in routes)
    (folder / "route.txt").write_text(f"{names}\n9.15e8 {row}\n")
    output = blocks._series(*blocks.SWEEP_OUTPUT) * vdd
    gate = blocks._series(*blocks.SWEEP_GATE) * vdd
    lines = ["v-sweep " + " ".join(f"i(vsense_{k})" for k in range(COUNT))]
    for g in gate:
        for o in output:
            lines.append(f"{o / vdd:.6e} " + " ".join(
                f"{(k + 1) * 1e-3 * ((vdd - o) * (1 - g / vdd) - o * g / vdd):.9e}"
                for k in range(COUNT)))
    (folder / "switch.txt").write_text("\n".join(lines) + "\n")
    # drivers of 100 ohm to their own rail
    for name, rail in (("driver_up", vdd), ("driver_down", 0.0)):
        lines = ["v-sweep " + " ".join(f"i(vgsense_{k})" for k in range(COUNT))]
        lines += [f"{g / vdd:.6e} " + " ".join(f"{(rail - g) / 100:.9e}" for _ in range(COUNT))
                  for g in gate]
        (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
    names = "frequency " + " ".join(f"i(vsense_{k}) i(vsense_{k}) i(vgsense_{k}) i(vgsense_{k})"
                                    for k in range(COUNT))
    w = 2 * math.pi * 915e6
    for i in range(len(blocks.CAP_GATE)):
        for j in range(len(blocks.CAP_OUTPUT)):
            # 300 fF at every output and 100 fF from it to the gate, 800 fF at every gate
            # and 200 fF from it to the output
            out = " ".join(f"0 {-300e-15 * w * vdd:.9e} 0 {100e-15 * w * vdd:.9e}"
                           for _ in range(COUNT))
            gate_row = " ".join(f"0 {200e-15 * w * vdd:.9e} 0 {-800e-15 * w * vdd:.9e}"
                                for _ in range(COUNT))
            (folder / f"cap_output_{i}_{j}.txt").write_text(f"{names}\n9.15e8 {out}\n")
            (folder / f"cap_gate_{i}_{j}.txt").write_text(f"{names}\n9.15e8 {gate_row}\n")


class FakeRun:
    def __init__(self, folder):
        self.folder = folder
        self.vdd = VDD


def test_session_table_and_routes_are_read(tmp_path):
    wiring = model.read_wiring(ROOT / "spice" / "pa_core.spice", "0")
    hot = wiring.route_ohms * 1.346
    write_session(tmp_path, hot + 2e-3)
    table = blocks.read_table(FakeRun(tmp_path))
    r_up, r_down = table.switches().on_resistance()
    assert np.allclose(r_up, 1 / ((np.arange(COUNT) + 1) * 1e-3), rtol=1e-6)
    *_, c_out, c_gate = table.evaluate(np.full(COUNT, 0.3), np.full(COUNT, 0.4))
    assert np.allclose(c_out, 300e-15) and np.allclose(c_gate, 200e-15)
    node, miller = table.gate_node(np.full(COUNT, 0.3), np.full(COUNT, 0.4))
    assert np.allclose(node, 800e-15) and np.allclose(miller, 100e-15)
    up = np.array([[True] * COUNT, [False] * COUNT])
    current, slope = table.driver.current(up, np.full((2, COUNT), 0.3))
    assert np.allclose(current, [[0.009], [-0.003]]) and np.allclose(slope, -0.01)
    assert np.allclose(blocks.read_routes(FakeRun(tmp_path), wiring).route_ohms, hot)


def test_session_with_unforced_selectors_fails(tmp_path):
    # a pull-down sweep that reads as the pull-up one: the selectors were never reached
    write_session(tmp_path, np.ones(COUNT))
    (tmp_path / "driver_down.txt").write_text((tmp_path / "driver_up.txt").read_text())
    with pytest.raises(ModelError, match="u0, u1, u2, u3"):
        blocks.read_table(FakeRun(tmp_path))
    with pytest.raises(ModelError, match="still pull up") as error:
        blocks.read_table(FakeRun(tmp_path), axes=("I",))
    assert "u3" not in str(error.value)


def test_session_route_far_from_pa_core_fails(tmp_path):
    wiring = model.read_wiring(ROOT / "spice" / "pa_core.spice", "0")
    write_session(tmp_path, wiring.route_ohms * 4)
    with pytest.raises(ModelError, match="stray"):
        blocks.read_routes(FakeRun(tmp_path), wiring)


def test_session_missing_a_capacitance_fails(tmp_path):
    write_session(tmp_path, np.ones(COUNT))
    (tmp_path / "cap_gate_1_2.txt").unlink()
    with pytest.raises(ModelError, match="cap_gate_1_2.txt: cannot read"):
        blocks.read_table(FakeRun(tmp_path))


def test_session_garbled_sweep_fails(tmp_path):
    write_session(tmp_path, np.ones(COUNT))
    path = tmp_path / "switch.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="switch.txt: garbled"):
        blocks.read_table(FakeRun(tmp_path))


def test_session_sweep_cut_short_fails(tmp_path):
    write_session(tmp_path, np.ones(COUNT))
    path = tmp_path / "switch.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-5]) + "\n")
    with pytest.raises(ModelError, match="sweeps of"):
        blocks.read_table(FakeRun(tmp_path))


def driven_model(driver_ohms, miller):
    # the edge model with each gate on a driver of driver_ohms to its rail, a gate node of
    # 500 fF and miller farads from the output, and the outputs of a loaded switch as
    # the open-circuit outputs
    pa = edge_model()
    table = pa.table
    grid = np.linspace(0, VDD, 13)
    up = np.tile((VDD - grid) / driver_ohms, (COUNT, 1))
    down = np.tile(-grid / driver_ohms, (COUNT, 1))
    shape = table.output_farads.shape
    driver = model.Driver(grid, up, down, np.full(shape, 500e-15), np.full(shape, miller))
    gates = model.Gates(pa.gates.waveform, 1.0 + 0j, VDD - pa.gates.waveform)
    return replace(pa, table=replace(table, driver=driver), gates=gates)


def test_gate_without_miller_follows_its_open_waveform():
    codes = [(31, 31), (-9, 20)]
    forced = edge_model().settled_outputs(codes)
    assert np.allclose(driven_model(100.0, 0.0).settled_outputs(codes), forced, rtol=1e-9)


def test_stiff_driver_holds_its_gate_against_the_miller_current():
    forced = edge_model().settled_outputs([(31, 31)])[0]
    weak = driven_model(100.0, 200e-15).settled_outputs([(31, 31)])[0]
    stiff = driven_model(0.01, 200e-15).settled_outputs([(31, 31)])[0]
    assert abs(stiff / forced - 1) < 1e-4
    assert abs(weak / forced - 1) > 10 * abs(stiff / forced - 1)


def test_driver_that_pulls_the_wrong_way_fails():
    grid = np.linspace(0, VDD, 5)
    up = np.tile(-(grid + 0.1) / 100, (COUNT, 1))
    shape = (COUNT, 2, 2)
    with pytest.raises(ModelError, match="own rail"):
        model.Driver(grid, up, up, np.zeros(shape), np.zeros(shape))


# failures of the session

def fake_run(tmp_path, monkeypatch, script):
    tools = tmp_path / "bin"
    tools.mkdir()
    ngspice = tools / "ngspice"
    ngspice.write_text("#!/bin/sh\n" + script + "\n")
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    run = blocks.Run({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                      "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.2"})
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    return run, deck


@pytest.mark.parametrize("script", ["exit 1", "echo 'Error: no such vector i(vsense_0)'"])
def test_failed_simulation_fails(tmp_path, monkeypatch, script):
    run, deck = fake_run(tmp_path, monkeypatch, script)
    with pytest.raises(ModelError, match="ngspice failed on deck.sp"):
        run.simulate(deck)


def test_model_bench_outside_signoff_exits_non_zero():
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], env=environ,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "run under signoff" in result.stderr
