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
    pa = blocks.build_model(run)

    predicted = abs(pa.output(31, 31))
    simulated = blocks.fullcode_amplitude(run)

    signal = model.Qpsk()
    drawn = pa.with_capacitor_mismatch(UNIT_SIGMA, MISMATCH_SEED)
    envelope, _ = model.qpsk_output(drawn, signal)
    print(f"aclr: {signal.describe()}; unit capacitor mismatch seed {MISMATCH_SEED}")
    freq, spectrum = model.power_spectrum(envelope)
    np.savetxt(run.folder / "spectrum.txt", np.column_stack([freq, spectrum]),
               header="freq_hz psd_v2_per_hz", comments="")

    measure.report({
        "agree_db": abs(20 * math.log10(predicted / simulated)),
        "model_pout_dbm": measure.dbm(predicted),
        "transistor_pout_dbm": measure.dbm(simulated),
        "aclr_db": model.aclr_db(envelope, signal),
    })


if __name__ == "__main__":
    sys.exit(measure.run_post(main))
