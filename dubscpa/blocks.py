import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import measure, stimulus
from .model import (CELLS, COUNT, Drive, Model, ModelError, read_array, read_match, read_sweep,
                    read_wiring)

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
PA_CORE = ROOT / "spice" / "pa_core.spice"
HARNESS = BENCHES / "harness.spice"

# the third period, the first one that follows a whole pulse of every phase
DRIVE_WINDOW = (2, 3)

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

    def deck(self, source, name):
        """The bench deck with the corner's header and cells after its title line,
        its includes inlined, and the leaf cells' own copies left to the netlist."""
        lines = Path(source).read_text().splitlines()
        body = [lines[0], f".include {self.header}", f".include {self.netlist}"]
        body += self._inline(lines[1:], Path(source).parent)
        path = self.folder / name
        path.write_text("\n".join(body) + "\n")
        return path

    def _inline(self, lines, folder):
        out = []
        for line in lines:
            match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
            if not match:
                out.append(line)
                continue
            target = (folder / match.group(1).strip("'\"")).resolve()
            if not target.is_file():
                # written into the run folder by the bench itself
                target = self.folder / match.group(1)
            if not target.is_file():
                raise ModelError(f"{line.strip()}: no such file")
            text = target.read_text().splitlines()
            defined = set(re.findall(r"^\.subckt\s+(\S+)", "\n".join(text),
                                     re.IGNORECASE | re.MULTILINE))
            if defined and defined <= self.cells:
                continue
            out += self._inline(text, target.parent)
        return out

    def simulate(self, deck):
        log = deck.with_suffix(".log")
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=output, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
            raise ModelError(f"ngspice failed on {deck.name} (see {log})")
        return text


# block simulations

def drive_cells(axes=("I", "Q")):
    """pa_core's selectors, drivers, gate routes and loads, rails and switch row for the
    block deck. Cells of other axes are left out, with their switch gates held high
    (idle) through a resistor that the dc forcing can still pull low."""
    keep = re.compile(r"^(\.func|xclo|xsel_|xdrv_|xrg_|xcg_|xrv|xrow)", re.IGNORECASE)
    lines = [line for line in PA_CORE.read_text().splitlines() if keep.match(line)]
    if not any(line.startswith("xrow") for line in lines):
        raise ModelError(f"{PA_CORE}: no switch row instance")
    for index, cell in enumerate(CELLS):
        if cell.axis in axes:
            continue
        lines = [line for line in lines
                 if not re.match(rf"^x(sel|drv|rg|cg)_{cell.name}(_load)?\s", line)]
        lines.append(f"ridle_{cell.name} g_{index} vdd_drv 10")
    return lines


def drive_waveforms(run, name, axes):
    data = measure.read_wrdata(run.folder / name)
    time = measure.column(data, "time")
    start, stop = (edge / measure.LO_FREQ for edge in DRIVE_WINDOW)
    lo0 = measure.phasor(time, measure.column(data, "v(lo0)"), measure.LO_FREQ, start, 1)
    phasors = np.full(COUNT, np.nan, dtype=complex)
    duties = np.full(COUNT, np.nan)
    for k, cell in enumerate(CELLS):
        if cell.axis not in axes:
            continue
        output = measure.column(data, f"v(bs_{k})")
        phasor = measure.phasor(time, output, measure.LO_FREQ, start, 1)
        phasors[k] = phasor * abs(lo0) / lo0
        duties[k] = measure.window_mean(time, output, start, stop) / run.vdd
    return phasors, duties


def array_admittance(run):
    run.simulate(run.deck(BENCHES / "model_array.spice", "model_array.sp"))
    nodes = [str(k) for k in range(COUNT)] + ["top"]
    return read_array([run.folder / f"array_{node}.txt" for node in nodes])


def build_model(run, axes=("I", "Q")):
    """The model from the array's AC run and one session of the row deck: the
    row's sweeps and the drive of both signs on one draw of its mismatch."""
    (run.folder / "drive_cells.spice").write_text("\n".join(drive_cells(axes)) + "\n")
    run.simulate(run.deck(BENCHES / "model_blocks.spice", "model_blocks.sp"))
    switches = read_sweep(run.folder / "pullup.txt", run.folder / "pulldown.txt", run.vdd)
    array = array_admittance(run)
    signs = [drive_waveforms(run, f"drive_{sign}.txt", axes) for sign in ("positive", "negative")]
    drive = Drive(np.array([phasor for phasor, _ in signs]), np.array([duty for _, duty in signs]))
    return Model(switches, drive, array, read_wiring(PA_CORE, run.wiring), read_match(HARNESS))


# stepped transient of the whole circuit

def code_sources(levels, hold):
    """Code file for diagonal codes (I = Q = level) held `hold` LO periods each, with
    the harness's clock at f_LO / hold."""
    codes = [(level, level) for level in levels]
    stop = stimulus.clock_edge(len(codes), hold) + 0.1 * stimulus.PERIOD
    return [f".csparam tstop={stop:.6g}", f".param clock_periods={hold}",
            *stimulus.sources(codes, hold, stop)]


def stepped_outputs(run, levels=STEP_LEVELS, hold=STEP_HOLD):
    """Load phasor of the whole extracted circuit at each diagonal code, measured over
    the last period of its hold."""
    (run.folder / "model_codes_sources.spice").write_text(
        "\n".join(code_sources(levels, hold)) + "\n")
    run.simulate(run.deck(BENCHES / "model_codes.spice", "model_codes.sp"))
    return read_stepped(run.folder / "model_codes.txt", run.vdd, len(levels), hold)


def read_stepped(path, vdd, count, hold):
    data = measure.read_wrdata(path)
    time = measure.column(data, "time")
    starts = measure.code_window_starts(time, measure.column(data, "v(clk)"),
                                        measure.column(data, "v(rst_n)"), vdd / 2,
                                        count=count, settle=hold - 1)
    code_run = measure.CodeRun(data, time, vdd, starts)
    return np.array([measure.output_phasor(code_run, start) for start in starts])
