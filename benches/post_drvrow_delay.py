#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dubscpa import measure  # noqa: E402
from dubscpa.model import CELLS  # noqa: E402

# each axis's phase with its sign low and high, and the LO periods timed in each state
PHASES = {"I": ("lo0", "lo180"), "Q": ("lo270", "lo90")}
WINDOWS = ((2.0, 4.0), (7.0, 9.5))
EDGES = ("rise", "fall")


def following(references, edges, period):
    """Mean time from each reference edge to the first edge after it. At ss_cold the LO's
    falling edge reaches the output more than half a period later, so nearest edges would
    pair with the previous pulse."""
    at = np.searchsorted(edges, references, side="right")
    if np.any(at >= edges.size):
        raise measure.MeasurementError("an LO edge has no output edge after it")
    found = edges[at] - references
    if np.any(found > period):
        raise measure.MeasurementError(f"output edge {1e12 * found.max():.1f} ps after its "
                                       f"LO edge, more than a period")
    return float(found.mean())


def delays(time, data, vdd, phase, output, window):
    """Mean delay from the LO pin's rising and falling 50% crossings in the window to the
    driver output's crossings the other way (the driver inverts)."""
    period = 1 / measure.LO_FREQ
    start, stop = (edge * period for edge in window)
    lo = measure.column(data, f"v({phase})")
    out = measure.column(data, f"v({output})")
    found = []
    for reference, answer in ((measure.rising_crossings, measure.falling_crossings),
                              (measure.falling_crossings, measure.rising_crossings)):
        edges = reference(time, lo, vdd / 2)
        edges = edges[(edges >= start) & (edges < stop)]
        if edges.size < 2:
            raise measure.MeasurementError(f"{phase}: fewer than two edges in {window} periods")
        found.append(following(edges, answer(time, out, vdd / 2), period))
    return found


def main():
    folder, vdd = measure.signoff_settings()
    data = measure.read_wrdata(folder / "drvrow_delay.txt")
    time = measure.column(data, "time")

    # delay[state, edge, cell], state 0 with the signs low and 1 with them high
    delay = np.zeros((2, 2, len(CELLS)))
    for state, window in enumerate(WINDOWS):
        for k, cell in enumerate(CELLS):
            phase = PHASES[cell.axis][state]
            delay[state, :, k] = delays(time, data, vdd, phase, f"out_{k}", window)

    # the spread is taken between the cells that one LO line drives together. The I and Q
    # cells differ by more at full code, because the top plate's swing couples back into
    # their gates through the switches at different points of its cycle (none with the top
    # plate grounded), so that offset is printed apart, over every pairing of the two signs
    axis = np.array([cell.axis for cell in CELLS])
    spreads = np.array([np.ptp(delay[..., axis == name], axis=-1) for name in PHASES])
    offsets = np.abs(delay[..., axis == "I"].mean(axis=-1)[:, np.newaxis] -
                     delay[..., axis == "Q"].mean(axis=-1)[np.newaxis, :])

    for state, signs in enumerate(("signs low", "signs high")):
        for edge, name in enumerate(EDGES):
            listed = ", ".join(f"{cell.name} {1e12 * value:.2f}"
                               for cell, value in zip(CELLS, delay[state, edge]))
            print(f"{signs}, LO {name} to output, ps: {listed}")

    figures = {"delay_spread_ps": 1e12 * spreads.max()}
    for edge, name in enumerate(EDGES):
        figures[f"spread_{name}_ps"] = 1e12 * spreads[..., edge].max()
    figures["axis_offset_ps"] = 1e12 * offsets.max()
    for edge, name in enumerate(EDGES):
        figures[f"delay_{name}_ps"] = 1e12 * delay[:, edge].mean()
    measure.report(figures)


if __name__ == "__main__":
    sys.exit(measure.run_post(main))
