import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dubscpa import model  # noqa: E402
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
    switches = model.Switches(voltage, up, down, VDD)

    # Q's cells run a quarter period later, on LO270
    quarter = np.array([1 if cell.axis == "I" else 1j for cell in CELLS])
    drive = model.Drive(0.7 * np.exp(-2j) * quarter, np.full(COUNT, 0.4))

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
    signal = model.Qpsk()
    envelope = model.qpsk_baseband(signal)
    codes_i, codes_q = model.quantize(envelope)
    quantized = codes_i + 1j * codes_q
    measured = model.aclr_db(quantized, signal)

    power = np.mean(np.abs(31 * envelope) ** 2)
    noise = 2 / 12 * signal.channel / model.SAMPLE_FREQ
    expected = 10 * math.log10(power / noise)
    assert abs(measured - expected) < 2.0
    assert model.aclr_db(31 * envelope, signal) > measured + 15


def test_aclr_takes_the_worse_adjacent_channel():
    signal = model.Qpsk(symbols=1024)
    envelope = 31 * model.qpsk_baseband(signal)
    time = np.arange(envelope.size) / model.SAMPLE_FREQ
    for side in (+1, -1):
        tone = 0.05 * np.exp(2j * math.pi * side * signal.offset * time)
        leaky = model.aclr_db(envelope + tone, signal)
        assert leaky < model.aclr_db(envelope, signal) - 10


# reading the block simulations

def write_sweep(folder, name, rows=51, columns=COUNT, garble=None):
    path = folder / name
    names = ["v-sweep"] + [f"i(vsense_{k})" for k in range(columns)]
    lines = ["  ".join(names)]
    for x in np.linspace(0, 1, rows):
        lines.append("  ".join(f"{value:.6e}" for value in [x] + [1e-3 * (k + 1) for k in range(columns)]))
    if garble:
        lines[rows // 2] = lines[rows // 2].replace(lines[rows // 2].split()[3], garble)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sweep_reads_both_states(tmp_path):
    up = write_sweep(tmp_path, "pullup.txt")
    down = write_sweep(tmp_path, "pulldown.txt")
    switches = model.read_sweep(up, down, VDD)
    assert switches.pull_up.shape == (COUNT, 51)
    assert np.all(switches.pull_down < 0)


def test_missing_sweep_fails(tmp_path):
    up = write_sweep(tmp_path, "pullup.txt")
    with pytest.raises(ModelError, match="pulldown.txt: cannot read"):
        model.read_sweep(up, tmp_path / "pulldown.txt", VDD)


def test_garbled_sweep_fails(tmp_path):
    up = write_sweep(tmp_path, "pullup.txt")
    down = write_sweep(tmp_path, "pulldown.txt", garble="1.2e-3x")
    with pytest.raises(ModelError, match="garbled"):
        model.read_sweep(up, down, VDD)


def test_sweep_missing_a_cell_fails(tmp_path):
    up = write_sweep(tmp_path, "pullup.txt", columns=COUNT - 1)
    down = write_sweep(tmp_path, "pulldown.txt")
    with pytest.raises(ModelError, match="missing columns i\\(vsense_11\\)"):
        model.read_sweep(up, down, VDD)


def test_short_sweep_fails(tmp_path):
    up = write_sweep(tmp_path, "pullup.txt", rows=3)
    down = write_sweep(tmp_path, "pulldown.txt", rows=3)
    with pytest.raises(ModelError, match="at least 5"):
        model.read_sweep(up, down, VDD)


def test_switch_that_does_not_conduct_fails():
    pa = ideal_model()
    dead = pa.switches.pull_up.copy()
    dead[4] = 0
    switches = model.Switches(pa.switches.voltage, dead, pa.switches.pull_down, VDD)
    with pytest.raises(ModelError, match="u4"):
        switches.on_resistance()


def test_undriven_array_node_fails():
    admittance = ideal_model().array.admittance.copy()
    admittance[:, 3] = 0
    with pytest.raises(ModelError, match="no capacitance"):
        model.Array(admittance)


def test_wiring_and_match_come_from_the_netlists():
    wiring = model.read_wiring(ROOT / "spice" / "pa_core.spice")
    assert np.all(wiring.route_ohms > 0) and np.all(wiring.plate_farads > 0)
    assert wiring.route_ohms[8] > wiring.route_ohms[6] > wiring.route_ohms[0]
    match = model.read_match(ROOT / "benches" / "harness.spice")
    assert match.load_ohms == 50.0 and 1e-9 < match.coil_henry < 1e-8


def test_wiring_without_a_cell_fails(tmp_path):
    text = (ROOT / "spice" / "pa_core.spice").read_text()
    broken = tmp_path / "pa_core.spice"
    broken.write_text("\n".join(line for line in text.splitlines()
                                if not line.startswith("xrb_bi2")))
    with pytest.raises(ModelError, match="missing"):
        model.read_wiring(broken)


def test_code_on_a_cell_without_drive_fails():
    pa = ideal_model()
    phasor, duty = pa.drive.phasor.copy(), pa.drive.duty.copy()
    q_cells = [k for k, cell in enumerate(CELLS) if cell.axis == "Q"]
    phasor[q_cells], duty[q_cells] = np.nan, np.nan
    i_only = model.Model(pa.switches, model.Drive(phasor, duty), pa.array, pa.wiring, pa.match)
    assert np.isclose(i_only.output(-13, 0), pa.output(-13, 0))
    with pytest.raises(ModelError, match="enables bq1"):
        i_only.output(5, 1)
