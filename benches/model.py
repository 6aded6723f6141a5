#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dubscpa import blocks, measure, model  # noqa: E402

# the kit's cap_cmim mismatch: 1% over the square root of the area in um^2, 9.8 um units
UNIT_SIGMA = 0.01 / 9.8
MISMATCH_SEED = 1


def main():
    run = blocks.Run()
    levels = blocks.STEP_LEVELS
    pa, simulated = blocks.build_model(run, steps=levels)
    codes = [(level, level) for level in levels]
    predicted = pa.outputs(codes)
    linear = pa.linear().outputs(codes)
    error_lsb, error_deg = model.diagonal_errors(levels, predicted, simulated)
    np.savetxt(run.folder / "diagonal.txt",
               np.column_stack([levels, np.abs(predicted), np.angle(predicted, deg=True),
                                np.abs(linear), np.angle(linear, deg=True),
                                np.abs(simulated), np.angle(simulated, deg=True)]),
               header="code model_v model_deg linear_v linear_deg transistor_v transistor_deg",
               comments="")

    # the code table of every pair comes from the linear model, with the transistors' own
    # diagonal distortion applied for aclr_ampm
    signal = model.Qpsk()
    drawn = pa.linear().with_capacitor_mismatch(UNIT_SIGMA, MISMATCH_SEED)
    table = model.code_table(drawn)
    envelope, _ = model.qpsk_output(table, signal)
    distortion = model.Distortion.measured(linear, simulated)
    bent = distortion.applied(table, table[-1, -1])
    bent_envelope, _ = model.qpsk_output(bent, signal)
    freq, spectrum = model.power_spectrum(envelope)
    np.savetxt(run.folder / "spectrum.txt", np.column_stack([freq, spectrum]),
               header="freq_hz psd_v2_per_hz", comments="")

    print(f"model against transistors on the diagonal, hold of {blocks.STEP_HOLD} LO periods; "
          f"code 31 absolute, lower codes against each side's line through 0 and 31; "
          f"linear_agree_db is the model without its switching edges")
    print(f"aclr: {signal.describe()}; unit capacitor mismatch seed {MISMATCH_SEED}; "
          f"aclr_ampm with the transistors' diagonal AM-AM and AM-PM applied")
    figures = {
        "agree_db": abs(20 * math.log10(abs(predicted[-1]) / abs(simulated[-1]))),
        "linear_agree_db": abs(20 * math.log10(abs(linear[-1]) / abs(simulated[-1]))),
        "model_pout_dbm": measure.dbm(abs(predicted[-1])),
        "transistor_pout_dbm": measure.dbm(abs(simulated[-1])),
    }
    for level, lsb, deg in zip(levels, error_lsb, error_deg):
        figures[f"error_lsb_{level}"] = lsb
        figures[f"error_deg_{level}"] = deg
    phases = np.angle(simulated, deg=True)
    figures["transistor_ampm_deg"] = measure.ampm_spread(phases, phases[-1])
    phases = np.angle(predicted, deg=True)
    figures["model_ampm_deg"] = measure.ampm_spread(phases, phases[-1])
    figures["aclr_db"] = model.aclr_db(envelope, signal)
    figures["aclr_ampm_db"] = model.aclr_db(bent_envelope, signal)
    measure.report(figures)


if __name__ == "__main__":
    sys.exit(measure.run_post(main))
