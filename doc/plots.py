"""Draws the plots in doc/ from bench run folders: python3 doc/plots.py DCO_RUN LOOP_RUN [RUN_NAME],
or python3 doc/plots.py noise NOISE_RUN [RUN_NAME] for the phase noise by source."""
import csv
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from funsync.dco_post import BANDS, FINE_TOP, read_sweep

HERE = pathlib.Path(__file__).resolve().parent


def finish(figure, axes, x_label, y_label, title, name, outside=False):
    axes.set_xlabel(x_label)
    axes.set_ylabel(y_label)
    axes.set_title(title, fontsize=9)
    if outside:
        axes.legend(loc="center left", bbox_to_anchor=(1.02, 0.5), fontsize=8)
    else:
        axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / name)


def tuning(dco_run, label):
    freqs, _ = read_sweep(pathlib.Path(dco_run) / "dco_sweep.txt")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for band in range(BANDS):
        axes.plot([0, FINE_TOP], [freqs[(band, 0)] / 1e6, freqs[(band, FINE_TOP)] / 1e6], color="tab:blue", lw=1)
    axes.axhspan(600, 800, color="tab:green", alpha=0.12, label="600 to 800 MHz")
    finish(figure, axes, "FINE code", "frequency (MHz)", f"DCO bands at fine codes 0 and 255\n{label}", "dco_tuning.png")


def lock(loop_run, label):
    with open(pathlib.Path(loop_run) / "phase.csv") as handle:
        rows = list(csv.DictReader(handle))
    cycles = [int(row["cycle"]) for row in rows]
    errors = [float(row["error"]) for row in rows]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(cycles, errors, marker=".", lw=1)
    axes.axhspan(-0.05, 0.05, color="tab:green", alpha=0.15, label="5% of a DCO period")
    finish(figure, axes, "reference cycle", "phase error (DCO cycles)", f"Whole loop on transistors, FCW 15.7\n{label}",
           "lock_transient.png")


NOISE_LABELS = {
    "dco": "DCO",
    "fine": "FINE sigma-delta",
    "tdc": "TDC quantisation",
    "dtc": "DTC thermal",
    "reference_buffer": "reference buffer",
    "reference_input": "reference input",
}


def phase_noise(noise_run, label):
    with open(pathlib.Path(noise_run) / "phase_noise.csv") as handle:
        rows = list(csv.DictReader(handle))
    frequency = [float(row["frequency"]) for row in rows]
    figure, axes = plt.subplots(figsize=(6.8, 3.4), dpi=100)
    total = [0.0] * len(rows)
    for name, text in NOISE_LABELS.items():
        values = [float(row[name]) for row in rows]
        total = [a + b for a, b in zip(total, values)]
        axes.semilogx(frequency, [10 * math.log10(max(value, 1e-30)) for value in values], lw=1, label=text)
    free = [10 * math.log10(float(row["dco_free"])) for row in rows]
    axes.semilogx(frequency, free, color="gray", ls=":", lw=1, label="DCO free-running")
    axes.semilogx(frequency, [10 * math.log10(value) for value in total], color="black", lw=1.5, label="total")
    axes.set_ylim(-160, -60)
    axes.grid(True, which="both", lw=0.3, alpha=0.5)
    finish(figure, axes, "offset (Hz)", "L(f) (dBc/Hz)",
           f"Phase noise by source at 796.5 MHz, 1 MHz gear, an estimate\n{label}", "phase_noise.png", outside=True)


if __name__ == "__main__":
    if len(sys.argv) >= 3 and sys.argv[1] == "noise":
        phase_noise(sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "schematic, tt")
        sys.exit(0)
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    name = sys.argv[3] if len(sys.argv) > 3 else "schematic, tt"
    tuning(sys.argv[1], name)
    lock(sys.argv[2], name)
