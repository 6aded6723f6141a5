#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dubscpa import blocks, measure, model  # noqa: E402


def main():
    run = blocks.Run()
    # the I axis at Q = 0 never enables a Q cell, so only I's drivers are simulated
    pa, _ = blocks.build_model(run, axes=("I",))
    codes, amplitudes = model.axis_amplitudes(pa)
    inl = model.inl_lsb(codes, amplitudes)
    worst = int(abs(inl).argmax())
    np.savetxt(run.folder / "inl.txt", np.column_stack([codes, amplitudes, inl]),
               header="code amplitude_v inl_lsb", comments="")
    print("inl: I axis with Q at 0, against the end-point line through codes -31 and +31")
    measure.report({"inl_lsb": float(abs(inl[worst])), "inl_code": int(codes[worst])})


if __name__ == "__main__":
    sys.exit(measure.run_post(main))
