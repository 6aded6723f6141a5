import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import measure, model, slices, stimulus
from .model import (CELLS, COUNT, Drive, Model, ModelError, read_array, read_columns,
                    read_match, read_wiring)

FULL = model.FULL_SCALE

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
PA_CORE = ROOT / "spice" / "pa_core.spice"
DRVROW = ROOT / "spice" / "drvrow.spice"
HARNESS = BENCHES / "harness.spice"

# diagonal codes of the stepped transient and the LO periods each is held. Six periods
# in place of the transistor benches' seven moved the diagonal by at most 0.033 dB and
# 0.05 degree at tt, and its bow by at most 0.007 LSB.
STEP_LEVELS = (3, 8, 16, 31)
STEP_HOLD = 6


class Run:
    """One corner or sample as signoff hands it to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.vdd = float(environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise ModelError(f"{error.args[0]} is not set: run under signoff") from None
        except ValueError:
            raise ModelError("SIGNOFF_VDD must be the supply in volts") from None
        self.wiring = environ.get("SIGNOFF_WIRING")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path} does not exist")
        self.cells = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(),
                                    re.IGNORECASE | re.MULTILINE))
        # the netlist of record under mismatch supplies each sliced cell as one variant a
        # slice count (psel_s8), and pa_core's instances are pointed at them
        self.sliced = {match.group(1): 1 for match in
                       (re.match(rf"^(\w+)_s\d+$", cell) for cell in self.cells) if match}

    def deck(self, source, name):
        """The bench deck with the corner's header and cells after its title line,
        its includes inlined, and the leaf cells' own copies left to the netlist."""
        try:
            lines = slices.inline(source, self.cells, fallback=self.folder)
        except slices.SliceError as error:
            raise ModelError(str(error)) from None
        body = [lines[0], f".include {self.header}", f".include {self.netlist}", *lines[1:]]
        path = self.folder / name
        path.write_text("\n".join(body) + "\n")
        return path

    def simulate(self, deck):
        log = deck.with_suffix(".log")
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=output, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
            raise ModelError(f"ngspice failed on {deck.name} (see {log})")
        return text


# one session of the whole circuit

# the switch table's sweeps in fractions of vdd: outputs past both rails, where a plate
# kicked by the top plate goes, and the capacitances on a coarser grid
SWEEP_OUTPUT = (-0.25, 1.25, 0.05)
SWEEP_GATE = (0.0, 1.0, 0.05)
CAP_GATE = (0.0, 0.5, 1.0)
CAP_OUTPUT = (0.0, 0.5, 1.0)

# the drive transient's clock edge registers full code at 2 LO periods. The logic's sign output
# charges the drawn row's sign line (about 0.3 pF) in about 3 ns at ss_hot, so the drive is
# measured in the seventh period, where every cell runs on its new phase
DRIVE_WINDOW = (6, 7)
DRIVE_STOP = 7.1

# the transients' largest step, the transistor benches' own. Against 5 ps a full-code run at
# ss_cold read 0.072 dB low and 1.4 to 1.9 degrees early at 20 ps and 0.008 dB low and 0.4
# degree early at 10 ps; 5 ps came within 0.003 dB and 0.16 degree of 2 ps.
TRAN_STEP = "10p"
GATE_SAMPLES = 1024

OPEN, SHORT = "1e12", "1e-3"


def _logical(lines):
    # netlist lines with their continuations joined
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += "\n" + line
        else:
            joined.append(line)
    return joined


def row_ports(path=None):
    """drvrow's ports in order, from its .subckt line."""
    path = DRVROW if path is None else path
    for line in _logical(Path(path).read_text().splitlines()):
        words = [word for word in line.split() if word != "+"]
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "drvrow":
            return [word for word in words[2:] if "=" not in word]
    raise ModelError(f"{path}: no .subckt drvrow")


def drive_cells(axes=("I", "Q")):
    """pa_core's body at the top level of the model's deck: code logic, selector and
    driver row, routes, rails, switch row and array, whose pins are renamed pin_k and
    pin_top so that the deck can take the plates off the array. Cells of other axes keep
    their selectors and drivers, so the LO lines see their whole load, but each such
    driver's output goes to a node of its own (open_k) in place of its gate route, and
    its switch gate is held high (idle) through a resistor that the forcing can still
    pull low."""
    lines = _logical(PA_CORE.read_text().splitlines())
    heads = [index for index, line in enumerate(lines)
             if re.match(r"^\.subckt\s+pa_core\s", line, re.IGNORECASE)]
    ends = [index for index, line in enumerate(lines) if re.match(r"^\.ends", line, re.IGNORECASE)]
    if len(heads) != 1 or not ends or ends[-1] < heads[0]:
        raise ModelError(f"{PA_CORE}: no .subckt pa_core ... .ends")
    out = [line for line in lines[:heads[0]] if re.match(r"^\.func", line, re.IGNORECASE)]
    body = lines[heads[0] + 1:ends[-1]]
    for line in body:
        include = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            target = (PA_CORE.parent / include.group(1).strip("'\"")).resolve()
            # the drawn and listed blocks come from signoff's netlist
            if target.name not in ("drvrow.spice", "swrow.spice", "carray.spice"):
                out.append(f".include {target}")
            continue
        if re.match(r"^xarray\s", line, re.IGNORECASE):
            fields = line.split()
            pins = [re.sub(r"^(bp_\d+|top)$", lambda m: "pin_" + m.group(1).replace("bp_", ""),
                           field) for field in fields[1:14]]
            line = " ".join([fields[0], *pins, *fields[14:]])
        if line.strip() and not line.startswith("*"):
            out.append(line)
    if not any(line.startswith("xrow") for line in out):
        raise ModelError(f"{PA_CORE}: no switch row instance")
    if not any(line.startswith("xarray") and "pin_top" in line for line in out):
        raise ModelError(f"{PA_CORE}: no array instance on the plates")
    rows = [index for index, line in enumerate(out)
            if re.match(r"^xdrvrow\s", line, re.IGNORECASE)]
    if len(rows) != 1:
        raise ModelError(f"{PA_CORE}: expected one driver row instance, found {len(rows)}")
    ports = row_ports()
    words = [word for word in out[rows[0]].split() if word != "+"]
    if len(words) != len(ports) + 2 or words[-1] != "drvrow":
        raise ModelError(f"{PA_CORE}: xdrvrow does not connect drvrow's {len(ports)} ports")

    idle, routes = [], set()
    for index, cell in enumerate(CELLS):
        if cell.axis in axes:
            continue
        if f"out_{index}" not in ports:
            raise ModelError(f"{DRVROW}: drvrow has no port out_{index}")
        words[1 + ports.index(f"out_{index}")] = f"open_{index}"
        routes |= {f"xrg_{cell.name}", f"xcg_{cell.name}"}
        idle.append(f"ridle_{cell.name} g_{index} vdd_drv 10")
    out[rows[0]] = " ".join(words)
    return [line for line in out if line.split()[0] not in routes] + idle


def harness_lines():
    """The benches' harness without pa_core: supplies, LO, clock, reset and the match."""
    out = []
    for line in _logical(HARNESS.read_text().splitlines()):
        include = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            target = (HARNESS.parent / include.group(1).strip("'\"")).resolve()
            if target.name != "pa_core.spice":
                out.append(f".include {target}")
            continue
        if re.match(r"^xdut\s", line, re.IGNORECASE):
            continue
        out.append(line)
    return out


def _series(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 6)


def control_lines(vdd, axes, steps, stop):
    """The session's analyses: switch sweeps and capacitances, route resistances, array
    admittance, the stepped transient (if steps) and the open-circuit drive of both signs."""
    cells = range(COUNT)
    pins = [str(k) for k in cells] + ["top"]
    sense = " ".join(f"i(vsense_{k})" for k in cells)
    gate_sense = " ".join(f"i(vgsense_{k})" for k in cells)
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]

    def resistors(names, value):
        return [f"alter {name} r = {value}" for name in names]

    forcing = [f"rgate_{k}" for k in cells] + [f"rforce_{k}" for k in cells]
    plates = [f"rplate_{pin}" for pin in pins]
    attach = [f"rpin_{pin}" for pin in pins]

    lines += ["* switches against forced gates and outputs, plates on the array's ac sources"]
    lines += resistors(forcing, SHORT) + resistors(attach, SHORT)
    # every plate at 1 V ac, so that only the routes carry current into the forced outputs
    lines += [f"alter @vn_{pin}[acmag] = 1" for pin in pins]
    lines += ["ac lin 1 915meg 915meg", f"wrdata route.txt {sense}"]
    lines += [f"alter @vn_{pin}[acmag] = 0" for pin in pins]
    lines += resistors(plates, OPEN)
    out, gate = SWEEP_OUTPUT, SWEEP_GATE
    lines += [f"dc vx {out[0]} {out[1]} {out[2]} vstate {gate[0]} {gate[1]} {gate[2]}",
              f"wrdata switch.txt {sense}"]
    # the drivers against forced gates, output high (selectors idle) and low
    lines += ["alter vx dc = 0.5", f"dc vstate {gate[0]} {gate[1]} {gate[2]}",
              f"wrdata driver_up.txt {gate_sense}"]
    lines += resistors([f"rsel_{k}" for k in cells], SHORT)
    lines += [f"dc vstate {gate[0]} {gate[1]} {gate[2]}", f"wrdata driver_down.txt {gate_sense}"]
    lines += resistors([f"rsel_{k}" for k in cells], OPEN)
    for i, state in enumerate(CAP_GATE):
        for j, level in enumerate(CAP_OUTPUT):
            lines += [f"alter vstate dc = {state}", f"alter vx dc = {level}",
                      "alter vx ac = 1", "ac lin 1 915meg 915meg",
                      f"wrdata cap_output_{i}_{j}.txt {sense} {gate_sense}", "alter vx ac = 0",
                      "alter vstate ac = 1", "ac lin 1 915meg 915meg",
                      f"wrdata cap_gate_{i}_{j}.txt {sense} {gate_sense}", "alter vstate ac = 0"]
    lines += ["alter vstate dc = 0", "alter vx dc = 0"]
    currents = " ".join(f"i(vn_{pin})" for pin in pins)
    for pin in pins:
        lines += [f"alter @vn_{pin}[acmag] = 1", "ac lin 1 915meg 915meg",
                  f"wrdata array_{pin}.txt {currents}", f"alter @vn_{pin}[acmag] = 0"]
    lines += resistors(forcing, OPEN) + resistors(attach, OPEN)

    if steps:
        lines += ["* the whole circuit", *resistors(plates, SHORT),
                  "save v(top_load) v(lo0) v(clk) v(rst_n)", f"tran {TRAN_STEP} $&tstop",
                  "wrdata model_codes.txt v(top_load) v(lo0) v(clk) v(rst_n)",
                  *resistors(plates, OPEN)]

    lines += ["* open-circuit drive at full code of either sign"]
    magnitudes = [f"v{axis}_m_{bit}" for axis in "iq" for bit in range(5)]
    level = f"{vdd:.6g}"
    hold = f"{stop:.6g}"
    lines += [f"alter @{name}[pwl] = [ 0 {level} {hold} {level} ]" for name in magnitudes]
    waves = "v(lo0) " + " ".join(f"v(bs_{k})" for k in cells) + " " + \
        " ".join(f"v(g_{k})" for k in cells if CELLS[k].axis in axes)
    for sign, value in (("positive", "0"), ("negative", level)):
        lines += [f"alter @v{axis}_s[pwl] = [ 0 {value} {hold} {value} ]" for axis in "iq"]
        lines += [f"save {waves}", f"tran {TRAN_STEP} {stop:.6g}", f"wrdata drive_{sign}.txt {waves}"]
    lines += [".endc"]
    return lines


def drive_waveforms(run, name, axes):
    data = measure.read_wrdata(run.folder / name)
    time = measure.column(data, "time")
    start, stop = (edge / measure.LO_FREQ for edge in DRIVE_WINDOW)
    lo0 = measure.phasor(time, measure.column(data, "v(lo0)"), measure.LO_FREQ, start, 1)
    reference = abs(lo0) / lo0
    phasors = np.full(COUNT, np.nan, dtype=complex)
    duties = np.full(COUNT, np.nan)
    gates = np.full((2, COUNT, GATE_SAMPLES), np.nan)
    grid = start + np.arange(GATE_SAMPLES) / (GATE_SAMPLES * measure.LO_FREQ)
    for k, cell in enumerate(CELLS):
        if cell.axis not in axes:
            continue
        output = measure.column(data, f"v(bs_{k})")
        phasors[k] = measure.phasor(time, output, measure.LO_FREQ, start, 1) * reference
        duties[k] = measure.window_mean(time, output, start, stop) / run.vdd
        gates[0, k] = np.interp(grid, time, measure.column(data, f"v(g_{k})"))
        gates[1, k] = np.interp(grid, time, output)
    return phasors, duties, gates, reference


def read_table(run, axes=("I", "Q")):
    """The switch table from the session's sweep and capacitance runs."""
    names, table = read_columns(run.folder / "switch.txt", "v-sweep")
    wanted = [f"i(vsense_{k})" for k in range(COUNT)]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise ModelError(f"switch.txt: missing columns {', '.join(missing)}")
    output = _series(*SWEEP_OUTPUT)
    gate = _series(*SWEEP_GATE)
    if table.shape[0] != output.size * gate.size or \
            not np.allclose(table[:output.size, 0], output, atol=1e-9):
        raise ModelError(f"switch.txt: expected {gate.size} sweeps of {output.size} outputs "
                         f"from {output[0]}, found {table.shape[0]} rows")
    current = np.array([table[:, names.index(name)].reshape(gate.size, output.size)
                        for name in wanted])
    # the sense sources carry current out of the switch output and out of the gate node
    # into the forcing, so an excited node sees its own current with the opposite sign
    w = 2 * np.pi * measure.LO_FREQ
    shape = (COUNT, len(CAP_GATE), len(CAP_OUTPUT))
    output_farads, gate_farads, node_farads, miller_farads = (np.zeros(shape) for _ in range(4))
    for i in range(len(CAP_GATE)):
        for j in range(len(CAP_OUTPUT)):
            out_row = _susceptances(run.folder / f"cap_output_{i}_{j}.txt") / run.vdd / w
            gate_row = _susceptances(run.folder / f"cap_gate_{i}_{j}.txt") / run.vdd / w
            output_farads[:, i, j] = -out_row[0]
            miller_farads[:, i, j] = out_row[1]
            gate_farads[:, i, j] = gate_row[0]
            node_farads[:, i, j] = -gate_row[1]
    up = _sweep(run.folder / "driver_up.txt", gate)
    down = _sweep(run.folder / "driver_down.txt", gate)
    # the pull-down sweep reaches the selector outputs inside the driver row by name, and a
    # name that misses makes a new node, so a driven gate at ground that still draws its
    # pull-up current means the selectors were never forced
    driven = [k for k, cell in enumerate(CELLS) if cell.axis in axes]
    unforced = [CELLS[k].name for k in driven if not down[k, 0] < 0.5 * up[k, 0]]
    if unforced:
        raise ModelError(f"driver_down.txt: the drivers of {', '.join(unforced)} still pull up "
                         f"with their selectors forced high")
    driver = model.Driver(gate * run.vdd, up, down, node_farads, miller_farads)
    return model.SwitchTable(gate * run.vdd, output * run.vdd, current,
                             np.array(CAP_GATE) * run.vdd, np.array(CAP_OUTPUT) * run.vdd,
                             output_farads, gate_farads, run.vdd, driver)


def _susceptances(path):
    # imaginary parts of the output and gate sense currents of every cell
    names, rows = read_columns(path, "frequency")
    values = np.zeros((2, COUNT))
    for row, kind in enumerate(("vsense", "vgsense")):
        for k in range(COUNT):
            at = [index for index, column in enumerate(names) if column == f"i({kind}_{k})"]
            if len(at) != 2:
                raise ModelError(f"{path}: i({kind}_{k}) needs a real and an imaginary column")
            values[row, k] = rows[0, at[1]]
    return values


def _sweep(path, gate):
    names, rows = read_columns(path, "v-sweep")
    if rows.shape[0] != gate.size or not np.allclose(rows[:, 0], gate, atol=1e-9):
        raise ModelError(f"{path}: expected a sweep over {gate.size} gate voltages")
    wanted = [f"i(vgsense_{k})" for k in range(COUNT)]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise ModelError(f"{path}: missing columns {', '.join(missing)}")
    return np.array([rows[:, names.index(name)] for name in wanted])


def read_routes(run, wiring):
    """Each cell's plate route at the run's temperature (pa_core's values are those at
    27 C): the ac current from the plates, all at 1 V, into the forced switch outputs."""
    names, rows = read_columns(run.folder / "route.txt", "frequency")
    ohms = np.zeros(COUNT)
    for k in range(COUNT):
        at = [index for index, column in enumerate(names) if column == f"i(vsense_{k})"]
        if len(at) != 2:
            raise ModelError(f"route.txt: i(vsense_{k}) needs a real and an imaginary column")
        current = complex(rows[0, at[0]], rows[0, at[1]])
        if abs(current) == 0:
            raise ModelError(f"route.txt: no current through {CELLS[k].name}'s route")
        # the forcing and plate resistors add 2 mohm
        ohms[k] = (1 / current).real - 2 * float(SHORT)
    if np.any(ohms <= 0) or np.any(ohms > 3 * wiring.route_ohms) or \
            np.any(ohms < wiring.route_ohms / 3):
        raise ModelError(f"route.txt: route resistances {np.round(ohms, 3)} stray from pa_core's")
    return replace(wiring, route_ohms=ohms)


def build_model(run, axes=("I", "Q"), steps=None, hold=STEP_HOLD):
    """The model from one session of the whole circuit: the switch row's sweeps and
    capacitances, the routes and the array, and the drive of both signs; with steps, the
    same session runs the stepped transient of those diagonal codes, on the same draw of
    every device. Returns the model and the transient's load phasors (or None)."""
    drive_stop = DRIVE_STOP / measure.LO_FREQ
    (run.folder / "model_codes_sources.spice").write_text(
        "\n".join(code_sources(steps or (FULL,), hold)) + "\n")
    core = drive_cells(axes)
    if run.sliced:
        try:
            core, _ = slices.rename_instances(core, run.sliced)
        except slices.SliceError as error:
            raise ModelError(f"pa_core on the sliced netlist: {error}") from None
    (run.folder / "model_core.spice").write_text("\n".join(core) + "\n")
    (run.folder / "model_harness.spice").write_text("\n".join(harness_lines()) + "\n")
    (run.folder / "model_control.spice").write_text(
        "\n".join(control_lines(run.vdd, axes, bool(steps), drive_stop)) + "\n")
    run.simulate(run.deck(BENCHES / "model_circuit.spice", "model_circuit.sp"))
    return read_session(run, axes, steps, hold)


def read_session(run, axes=("I", "Q"), steps=None, hold=STEP_HOLD):
    """The model, and the stepped transient's load phasors if steps, from a session's
    files."""
    table = read_table(run, axes)
    nodes = [str(k) for k in range(COUNT)] + ["top"]
    array = read_array([run.folder / f"array_{node}.txt" for node in nodes])
    wiring = read_routes(run, read_wiring(PA_CORE, run.wiring))
    signs = [drive_waveforms(run, f"drive_{sign}.txt", axes) for sign in ("positive", "negative")]
    drive = Drive(np.array([phasor for phasor, *_ in signs]),
                  np.array([duty for _, duty, *_ in signs]))
    waves = np.array([wave for *_, wave, _ in signs])
    gates = model.Gates(waves[:, 0], signs[0][3], waves[:, 1])
    pa = Model(table.switches(), drive, array, wiring, read_match(HARNESS), table=table,
               gates=gates)
    simulated = None
    if steps:
        simulated = read_stepped(run.folder / "model_codes.txt", run.vdd, len(steps), hold)
    return pa, simulated


def code_sources(levels, hold):
    """Code file for diagonal codes (I = Q = level) held `hold` LO periods each, with
    the harness's clock at f_LO / hold."""
    codes = [(level, level) for level in levels]
    stop = stimulus.clock_edge(len(codes), hold) + 0.1 * stimulus.PERIOD
    return [f".csparam tstop={stop:.6g}", f".param clock_periods={hold}",
            *stimulus.sources(codes, hold, stop)]


def read_stepped(path, vdd, count, hold):
    data = measure.read_wrdata(path)
    time = measure.column(data, "time")
    starts = measure.code_window_starts(time, measure.column(data, "v(clk)"),
                                        measure.column(data, "v(rst_n)"), vdd / 2,
                                        count=count, settle=hold - 1)
    code_run = measure.CodeRun(data, time, vdd, starts)
    return np.array([measure.output_phasor(code_run, start) for start in starts])
