"""Trim transfer of amp_core from trim benches: python3 doc/plot_trim.py LABEL CORNER=FOLDER [CORNER=FOLDER ...]

Each folder is a trim run folder holding trim_gain.txt. The first corner is drawn solid.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CODES = 32
MID_CODE = 16
REFERENCE_K = 300.15  # trim_step is judged at 27 C
STEP_LIMIT_C = 0.8
OUTPUT = Path(__file__).resolve().parent / "trim_transfer.png"


def read_gains(folder):
    """Gain at each code from trim_gain.txt, one row of (scale, gain) pairs."""
    path = Path(folder) / "trim_gain.txt"
    values = np.loadtxt(path, ndmin=1)
    if values.size != 2 * CODES:
        raise SystemExit(f"{path} holds {values.size} numbers, not {2 * CODES}")
    gains = values[1::2]
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise SystemExit(f"{path} has a code that was not measured")
    return gains


def main(argv):
    if len(argv) < 3 or any("=" not in entry for entry in argv[2:]):
        raise SystemExit("usage: plot_trim.py LABEL CORNER=FOLDER [CORNER=FOLDER ...]")
    label = argv[1]
    runs = [entry.split("=", 1) for entry in argv[2:]]
    codes = np.arange(CODES)

    figure, (gain_axis, step_axis) = plt.subplots(1, 2, figsize=(7, 3.2))
    for index, (corner, folder) in enumerate(runs):
        gains = read_gains(folder)
        style = {"linewidth": 1.2 if index == 0 else 0.8, "linestyle": "-" if index == 0 else "--"}
        change = 100 * (gains / gains[MID_CODE] - 1)
        steps = np.abs(gains[1:] / gains[:-1] - 1) * REFERENCE_K
        gain_axis.plot(codes, change, marker=".", markersize=3, label=corner, **style)
        step_axis.plot(codes[:-1] + 0.5, steps, marker=".", markersize=3, label=corner, **style)

    gain_axis.axhline(3, color="grey", linewidth=0.6, linestyle=":")
    gain_axis.axhline(-3, color="grey", linewidth=0.6, linestyle=":")
    gain_axis.set_xlabel("trim code", fontsize=8)
    gain_axis.set_ylabel("gain against code 16 (%)", fontsize=8)
    gain_axis.legend(fontsize=7)
    step_axis.axhline(STEP_LIMIT_C, color="grey", linewidth=0.6, linestyle=":")
    step_axis.set_ylim(0, 1.0)
    step_axis.set_xlabel("between codes", fontsize=8)
    step_axis.set_ylabel("reading step at 27 C (C)", fontsize=8)
    for axis in (gain_axis, step_axis):
        axis.grid(linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.suptitle(f"Trim transfer of the extracted amp_core, 27 C and 1.2 V with each corner's process\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=90)


if __name__ == "__main__":
    main(sys.argv)
