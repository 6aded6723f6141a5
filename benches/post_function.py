#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dubscpa import measure  # noqa: E402
from dubscpa.stimulus import CODES as BENCH_CODES  # noqa: E402

CODES = BENCH_CODES["function"]

# bottom plates of the 8, 4, 2 and 1 unit I cells, all on LO0 at this code
DELAY_CODE = (+31, 0)
DELAY_COLUMNS = ["v(xdut.bp_0)", "v(xdut.bp_6)", "v(xdut.bp_7)", "v(xdut.bp_8)"]


def main():
    run = measure.code_run("function", len(CODES))
    time, vdd, starts = run.time, run.vdd, run.starts
    lo0 = measure.column(run.data, "v(lo0)")
    period = 1 / measure.LO_FREQ
    periods = measure.WINDOW_PERIODS

    measured = [measure.output_phasor(run, start) for start in starts]
    codes = [complex(i, q) for i, q in CODES]
    fit = measure.vector_error(measured, codes)

    delay_start = starts[CODES.index(DELAY_CODE)]
    lo0_edges = measure.rising_crossings(time, lo0, vdd / 2)
    lo0_edges = lo0_edges[(lo0_edges >= delay_start) & (lo0_edges < delay_start + periods * period)]
    delays = [
        measure.mean_delay(
            lo0_edges,
            measure.rising_crossings(time, measure.column(run.data, name), vdd / 2),
            limit=period / 2)
        for name in DELAY_COLUMNS
    ]

    measure.report({
        "vector_err_pct": fit.worst_pct,
        "worst_i": int(round(fit.worst_code.real)),
        "worst_q": int(round(fit.worst_code.imag)),
        "gain_mag": abs(fit.gain),
        "gain_deg": float(np.degrees(np.angle(fit.gain))),
        "delay_spread_ps": (max(delays) - min(delays)) * 1e12,
    })


if __name__ == "__main__":
    sys.exit(measure.run_post(main))
