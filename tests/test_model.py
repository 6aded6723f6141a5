import math
import sys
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
    core.write_text((ROOT / "spice" / "pa_core.spice").read_text()
                    + "\n".join(f"xcg_{cell.name} g_{k} VSS cparasitic C=20f"
                                for k, cell in enumerate(CELLS)) + "\n")
    monkeypatch.setattr(blocks, "PA_CORE", core)
    lines = blocks.drive_cells(axes=("I",))
    assert lines[0].startswith(".func wired(")
    assert "xcg_u0 g_0 VSS cparasitic C=20f" in lines
    assert not any(line.startswith(("xcg_u3", "xrg_u3", "xsel_u3")) for line in lines)
    assert "ridle_u3 g_3 vdd_drv 10" in lines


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
