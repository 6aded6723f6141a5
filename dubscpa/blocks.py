import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import measure
from .model import (CELLS, COUNT, Drive, Model, ModelError, read_array, read_match, read_sweep,
                    read_wiring)

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
PA_CORE = ROOT / "spice" / "pa_core.spice"
HARNESS = BENCHES / "harness.spice"

# the third period, the first one that follows a whole pulse of every phase
DRIVE_WINDOW = (2, 3)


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


# the three block simulations

def switch_sweep(run):
    run.simulate(run.deck(BENCHES / "model_sweep.spice", "model_sweep.sp"))
    return read_sweep(run.folder / "pullup.txt", run.folder / "pulldown.txt", run.vdd)


def array_admittance(run):
    run.simulate(run.deck(BENCHES / "model_array.spice", "model_array.sp"))
    nodes = [str(k) for k in range(COUNT)] + ["top"]
    return read_array([run.folder / f"array_{node}.txt" for node in nodes])


def drive_cells(axes=("I", "Q")):
    """pa_core's selectors, drivers, gate routes and switch row for the drive deck.
    Cells of other axes are left out, with their switch gates held high (idle)."""
    keep = re.compile(r"^(xclo|xsel_|xdrv_|xrg_|xrow)", re.IGNORECASE)
    lines = [line for line in PA_CORE.read_text().splitlines() if keep.match(line)]
    if not any(line.startswith("xrow") for line in lines):
        raise ModelError(f"{PA_CORE}: no switch row instance")
    for index, cell in enumerate(CELLS):
        if cell.axis in axes:
            continue
        lines = [line for line in lines
                 if not re.match(rf"^x(sel|drv|rg)_{cell.name}\s", line)]
        lines.append(f"vidle_{cell.name} g_{index} 0 {{vdd}}")
    return lines


def drive(run, axes=("I", "Q")):
    (run.folder / "drive_cells.spice").write_text("\n".join(drive_cells(axes)) + "\n")
    run.simulate(run.deck(BENCHES / "model_drive.spice", "model_drive.sp"))
    data = measure.read_wrdata(run.folder / "drive.txt")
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
    return Drive(phasors, duties)


def build_model(run, axes=("I", "Q")):
    return Model(switch_sweep(run), drive(run, axes), array_admittance(run),
                 read_wiring(PA_CORE), read_match(HARNESS))


def fullcode_amplitude(run):
    """Load amplitude of the whole extracted circuit at full code, its own run."""
    run.simulate(run.deck(BENCHES / "fullcode.spice", "model_fullcode.sp"))
    code_run = measure.code_run("fullcode", 1, {"SIGNOFF_DIR": str(run.folder),
                                                "SIGNOFF_VDD": str(run.vdd)})
    return abs(measure.output_phasor(code_run, code_run.starts[0]))

