"""Figures that the benches print after ngspice has run: python3 -m aster_pixel.posts BENCH."""

import math
import os
import re
import sys
from pathlib import Path

from . import reading, stability

RAMP_END = 10e-6
TRIM_K = 300.15
AVERAGED_FRAMES = 8
STARTUP_COMMON_MODE = 10e-3
STARTUP_DIFFERENTIAL = 0.4
LOOPS = {"pm_dm_deg": ("loop_dm_hold0.txt", "loop_dm_hold1.txt"), "pm_cm_deg": ("loop_cm_hold0.txt", "loop_cm_hold1.txt")}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise SystemExit("SIGNOFF_DIR names no run folder")
    return Path(folder)


def corner_value(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise SystemExit(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def channel(folder):
    """Untrimmed reading of the first rotation after reset."""
    wave = reading.read_wrdata(folder / "channel.txt")
    samples, _ = reading.rotation_samples(wave, corner_value("vdd"))
    kelvin = reading.read_temperature(samples)
    temp = corner_value("temp")
    print(f"reading_k = {kelvin:.6f}")
    print(f"error_pct = {reading.error_percent(kelvin, temp):.6f}")


def margins(folder):
    """The lowest margin of each loop over its runs with hold open and closed."""
    for figure, files in LOOPS.items():
        found = []
        for name in files:
            margin, crossover = stability.phase_margin(*stability.read_return_ratio(folder / name))
            print(f"{Path(name).stem}_deg = {margin:.4f}")
            print(f"{Path(name).stem}_crossover_hz = {crossover:.6g}")
            found.append(margin)
        print(f"{figure} = {min(found):.4f}")


def startup(folder):
    """Time from the end of the supply ramp until the amplifier stays in range, and the first reading."""
    wave = reading.read_wrdata(folder / "startup.txt")
    time = wave["time"]
    common = (wave["xdut.aop"] + wave["xdut.aon"]) / 2 - wave["vcm"]
    differential = wave["xdut.aop"] - wave["xdut.aon"]
    outside = (abs(common) > STARTUP_COMMON_MODE) | (abs(differential) > STARTUP_DIFFERENTIAL)
    late = outside & (time >= RAMP_END)
    settled = time[late][-1] if late.any() else RAMP_END
    if settled >= time[-1]:
        raise SystemExit(f"the amplifier was still out of range when the run ended: common mode "
                         f"{common[-1] * 1e3:+.1f} mV from vcm, differential {differential[-1]:+.3f} V")
    kelvin = reading.read_temperature(reading.rotation_samples(wave, corner_value("vdd"))[0])
    print(f"settle_us = {(settled - RAMP_END) * 1e6:.4f}")
    print(f"first_reading_k = {kelvin:.6f}")
    print(f"first_error_pct = {reading.error_percent(kelvin, corner_value('temp')):.6f}")


def offset(folder):
    """Mean of a rotation with no step at the sensor, referred to the sensor's step."""
    samples, _ = reading.rotation_samples(reading.read_wrdata(folder / "offset.txt"), corner_value("vdd"))
    print(f"residual_uv = {samples.mean() / reading.CHANNEL_GAIN * 1e6:.4f}")


def drift(folder):
    """Change of reading from the rotation before the VBE step to the one after it."""
    wave = reading.read_wrdata(folder / "drift.txt")
    vdd = corner_value("vdd")
    first, second = (reading.read_temperature(reading.rotation_samples(wave, vdd, rotation)[0]) for rotation in (0, 1))
    print(f"first_k = {first:.6f}")
    print(f"second_k = {second:.6f}")
    print(f"delta_c = {second - first:.6f}")


def noise(folder):
    """Resolution of the VBE mode's reading from the deck's integrated output noise at tt.

    V_delta averages the rotation's ten samples and V_B the VBE period's two, each sample carrying the
    whole output noise, and X = V_delta / V_B carries both. The levels and the weight are the design's
    at 27 C. A reading may also average V_B over several frames, since the die heats slowly.
    """
    found = re.findall(r"(?m)^output_rms_uv = (\S+)", (folder / "run.log").read_text())
    if len(found) != 1:
        raise SystemExit(f"the noise run printed {len(found)} integrated output noises, not one")
    from . import vbe_constants as design

    sample = float(found[0]) * 1e-6
    print(f"vbe_frame_sigma_mk = {vbe_sigma(sample, 1, design) * 1e3:.4f}")
    print(f"vbe_averaged_sigma_mk = {vbe_sigma(sample, AVERAGED_FRAMES, design) * 1e3:.4f}")


def vbe_sigma(sample_rms_v, frames, design):
    """kelvin rms of one VBE-mode reading whose V_B is the mean of this many frames."""
    temp_k, delta, plate = min(design.DESIGN_POINTS, key=lambda point: abs(point[0] - TRIM_K))[:3]
    ratio = delta / plate
    mu = design.ALPHA * ratio / (1 + design.ALPHA * ratio)
    slope = (design.SLOPE_K + 2 * design.CURVATURE_K * mu) * design.ALPHA / (1 + design.ALPHA * ratio) ** 2
    relative = math.hypot(sample_rms_v / math.sqrt(reading.SAMPLES_PER_ROTATION) / delta,
                          sample_rms_v / math.sqrt(reading.VBE_SAMPLES * frames) / plate)
    return slope * ratio * relative


POSTS = {"channel": channel, "noise": noise, "stability": margins, "startup": startup, "offset": offset, "drift": drift}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        raise SystemExit(f"usage: python3 -m aster_pixel.posts {{{','.join(POSTS)}}}")
    POSTS[argv[1]](run_folder())


if __name__ == "__main__":
    main(sys.argv)
