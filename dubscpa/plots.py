import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import numpy as np  # noqa: E402

from . import measure  # noqa: E402
from .model import Qpsk, spectrum_aclr_db  # noqa: E402
from .stimulus import CODES  # noqa: E402

CORNERS = {"tt": 1.2, "ss_hot": 1.08, "ss_cold": 1.08, "ff_cold": 1.32}


def code_run(folder, bench, corner):
    environ = {"SIGNOFF_DIR": str(folder / bench / corner), "SIGNOFF_VDD": str(CORNERS[corner])}
    return measure.code_run(bench, len(CODES[bench]), environ)


def fullcode(folder, label, output):
    run = code_run(folder, "fullcode", "tt")
    data, time, start = run.data, run.time, run.starts[0]
    # the measured period and the two before it
    keep = (time >= start - 2 / measure.LO_FREQ) & (time <= start + 1 / measure.LO_FREQ)
    shown = (time[keep] - start) * 1e9

    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    axes[0].plot(shown, measure.column(data, "v(lo0)")[keep], label="lo0")
    axes[0].plot(shown, measure.column(data, "v(xdut.bp_0)")[keep], label="bottom plate u0")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=7)
    axes[1].plot(shown, measure.column(data, "v(top_load)")[keep])
    axes[1].set_ylabel("load V")
    axes[1].set_xlabel("ns from the start of the measured period")
    figure.suptitle(f"full code at tt ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def ampm(folder, label, output):
    levels = [i for i, _ in CODES["ampm"]]
    figure, axes = plt.subplots(1, 2, figsize=(7, 3))
    for corner in CORNERS:
        run = code_run(folder, "ampm", corner)
        phasors = [measure.output_phasor(run, start) for start in run.starts]
        phases = [measure.relative_phase_deg(p, phasors[-1]) for p in phasors]
        axes[0].plot(levels, [abs(p) for p in phasors], "o-", label=corner)
        axes[1].plot(levels, phases, "o-", label=corner)
    axes[0].set_xlabel("diagonal code")
    axes[0].set_ylabel("output amplitude, V")
    axes[1].set_xlabel("diagonal code")
    axes[1].set_ylabel("phase against code 31, deg")
    axes[1].legend(fontsize=7)
    figure.suptitle(f"AM-AM and AM-PM ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def inl(folder, label, output):
    runs = sorted((folder / "model_inl").glob("tt_sample_*/inl.txt"))
    if not runs:
        raise measure.MeasurementError(f"no INL runs under {folder / 'model_inl'}")
    figure, axis = plt.subplots(figsize=(6, 3))
    for path in runs:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
        axis.plot(table[:, 0], table[:, 2], lw=0.8)
    axis.set_xlabel("I code (Q = 0)")
    axis.set_ylabel("INL, LSB")
    axis.set_title(f"INL against the end-point line, {len(runs)} mismatch samples at tt\n"
                   f"(model, {label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def spectrum(folder, label, output):
    path = folder / "model" / "tt" / "spectrum.txt"
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    signal = Qpsk()
    freq, psd = table[:, 0], table[:, 1]
    keep = np.abs(freq) <= 4 * signal.offset
    level = 10 * np.log10(psd[keep] / np.max(psd))
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(freq[keep] / 1e6, level, lw=0.8)
    for centre in (-signal.offset, 0, signal.offset):
        for edge in (-1, 1):
            axis.axvline((centre + edge * signal.channel / 2) / 1e6, color="grey", lw=0.5, ls=":")
    axis.set_xlabel("offset from the carrier, MHz")
    axis.set_ylabel("dB against the peak")
    axis.set_title(f"QPSK {signal.symbol_rate / 1e6:g} Msymbol/s, ACLR "
                   f"{spectrum_aclr_db(freq, psd, signal):.1f} dB at tt\n(model, {label})",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet figures")
    parser.add_argument("folder", type=Path, help="spec folder of a sign-off run")
    parser.add_argument("label", help="the run that made the data, printed on each figure")
    options = parser.parse_args(argv)
    fullcode(options.folder, options.label, Path("doc/fullcode_tt.png"))
    ampm(options.folder, options.label, Path("doc/ampm.png"))
    inl(options.folder, options.label, Path("doc/inl.png"))
    spectrum(options.folder, options.label, Path("doc/qpsk_spectrum.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
