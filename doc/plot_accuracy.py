"""Error after trim against temperature in both reading modes: python3 doc/plot_accuracy.py LABEL SWEEPS VALUES

Model lines come from the sweeps' temperature_CORNER_VDD.csv files in the folder SWEEPS, transistor
points from the trimmed_error and vbe_trimmed_error rows of a signoff run's spec/values.csv (VALUES).
Writes doc/accuracy.png.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")
SUPPLIES = (1.08, 1.2, 1.32)
MODES = (("error_c", "trimmed_error", "ΔVBE reading"), ("vbe_error_c", "vbe_trimmed_error", "VBE mode, vdd/2 reference"))
LIMIT_C = 1.0
OUTPUT = Path(__file__).resolve().parent / "accuracy.png"


def model_line(folder, corner, vdd, column):
    path = Path(folder) / f"temperature_{corner}_{vdd:g}.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run make sweeps first")
    with open(path) as stream:
        try:
            rows = [(float(row["temp_c"]), float(row[column])) for row in csv.DictReader(stream)]
        except (KeyError, TypeError, ValueError):
            raise SystemExit(f"{path} has no numbers under {column}") from None
    if len(rows) < 2:
        raise SystemExit(f"{path} holds no sweep")
    return zip(*rows)


def transistor_points(values, name):
    """{(corner, vdd): [(temp, error)]} of a trimmed-error row."""
    path = Path(values)
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run signoff first")
    points = {}
    with open(path) as stream:
        for row in csv.DictReader(stream):
            if row["row"] != name:
                continue
            corner, *settings = row["where"].split()
            found = dict(setting.split("=", 1) for setting in settings)
            key = (corner, float(found["vdd"]))
            points.setdefault(key, []).append((float(found["temp"]), float(row["value"])))
    if not points:
        raise SystemExit(f"{path} has no {name} row")
    return points


def main(label, sweeps, values):
    figure, grid = plt.subplots(len(MODES), len(CORNERS), figsize=(7, 5.4), sharey=True, sharex=True)
    colours = dict(zip(SUPPLIES, ("tab:blue", "tab:green", "tab:red")))
    markers = dict(zip(SUPPLIES, ("o", "^", "s")))
    for axes, (column, row, title) in zip(grid, MODES):
        points = transistor_points(values, row)
        for axis, corner in zip(axes, CORNERS):
            for vdd in SUPPLIES:
                temps, errors = model_line(sweeps, corner, vdd, column)
                axis.plot(temps, errors, color=colours[vdd], linewidth=1, label=f"model {vdd:g} V")
                if (corner, vdd) in points:
                    temps, errors = zip(*sorted(points[(corner, vdd)]))
                    axis.plot(temps, errors, markers[vdd], color=colours[vdd], markerfacecolor="none", markersize=5,
                              label=f"transistors {vdd:g} V")
            for limit in (-LIMIT_C, LIMIT_C):
                axis.axhline(limit, color="grey", linewidth=0.6, linestyle=":")
            axis.set_title(f"{title}, {corner}", fontsize=7)
            axis.tick_params(labelsize=7)
        axes[0].set_ylabel("error after trim (°C)", fontsize=8)
    for axis in grid[-1]:
        axis.set_xlabel("temperature (°C)", fontsize=8)
    grid[0][0].set_ylim(-1.2, 1.2)
    handles, names = grid[0][1].get_legend_handles_labels()
    figure.legend(handles, names, loc="lower center", ncol=3, fontsize=6, frameon=False)
    figure.suptitle(f"Error after a trim at 27 °C and 1.2 V\n{label}", fontsize=7)
    figure.tight_layout(rect=(0, 0.08, 1, 0.94))
    figure.savefig(OUTPUT, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 doc/plot_accuracy.py LABEL SWEEPS VALUES")
    main(*sys.argv[1:])
