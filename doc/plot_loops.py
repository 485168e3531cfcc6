"""Loop gain and phase of amp_core from stability benches: python3 doc/plot_loops.py LABEL CORNER=FOLDER [...]

Each folder is a stability run folder holding loop_dm_hold0.txt to loop_cm_hold1.txt. The first
corner is drawn in full, the others with hold closed only.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aster_pixel import stability  # noqa: E402

LOOPS = (("dm", "Differential loop"), ("cm", "Common-mode loop"))
HOLDS = (("hold1", "hold closed", "-"), ("hold0", "hold open", "--"))
OUTPUT = Path(__file__).resolve().parent / "loop_gain.png"


def main(argv):
    if len(argv) < 3 or any("=" not in entry for entry in argv[2:]):
        raise SystemExit("usage: plot_loops.py LABEL CORNER=FOLDER [CORNER=FOLDER ...]")
    label = argv[1]
    runs = [entry.split("=", 1) for entry in argv[2:]]

    figure, axes = plt.subplots(2, 2, figsize=(7, 4), sharex=True)
    for column, (loop, title) in enumerate(LOOPS):
        magnitude_axis, phase_axis = axes[0, column], axes[1, column]
        for index, (corner, folder) in enumerate(runs):
            color = f"C{index}"
            for hold, hold_name, style in HOLDS if index == 0 else HOLDS[:1]:
                frequency, ratio = stability.read_return_ratio(Path(folder) / f"loop_{loop}_{hold}.txt")
                margin, crossover = stability.phase_margin(frequency, ratio)
                phase = np.degrees(np.unwrap(np.angle(ratio)))
                name = f"{corner}, {hold_name}, PM {margin:.1f} deg at {crossover / 1e6:.2g} MHz"
                magnitude_axis.semilogx(frequency, 20 * np.log10(np.abs(ratio)), style, color=color, linewidth=0.8, label=name)
                phase_axis.semilogx(frequency, phase, style, color=color, linewidth=0.8)
                phase_axis.plot(crossover, margin - 180, "o", color=color, markersize=3)
        magnitude_axis.axhline(0, color="grey", linewidth=0.5)
        phase_axis.axhline(-180, color="grey", linewidth=0.5)
        magnitude_axis.set_title(title, fontsize=8)
        magnitude_axis.set_ylabel("|T| (dB)", fontsize=8)
        magnitude_axis.set_ylim(-60, 120)
        magnitude_axis.legend(fontsize=6, loc="lower left")
        phase_axis.set_ylabel("phase of T (deg)", fontsize=8)
        phase_axis.set_ylim(-270, 45)
        phase_axis.set_yticks([-270, -180, -90, 0])
        phase_axis.set_xlabel("frequency (Hz)", fontsize=8)
        for axis in (magnitude_axis, phase_axis):
            axis.grid(linewidth=0.3)
            axis.tick_params(labelsize=7)
    figure.suptitle(f"Return ratio of both loops of the extracted amp_core with the 1 pF ADC load\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=100)


if __name__ == "__main__":
    main(sys.argv)
