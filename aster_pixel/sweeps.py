"""Sweeps of the model, too long for CI, from the block runs of one corner and supply.

    python3 -m aster_pixel.sweeps temperature   error after trim from -20 to 80 C in 1 C steps in both reading
                                                modes, and against code
    python3 -m aster_pixel.sweeps mismatch      error after trim of one mismatch sample at the row's temperature

The npn and the unit sources are simulated at every degree. The amplifier's terms (capacitive gain,
loop gain, droop and offset) are simulated at -20, 27 and 80 C and taken between them from the
parabola through those three points, because a block run of the amplifier takes about a minute.
"""

import csv
import sys
from pathlib import Path

import numpy as np

from . import model, reading, trim, trimmed
from .model_bench import Blocks

TEMPERATURES = range(-20, 81)
AMPLIFIER_TEMPERATURES = (-20.0, 27.0, 80.0)
OUTPUT = Path("build/sweeps")


def amplifier_factor(parameters, code):
    """G(code) / G_nom . A beta / (1 + A beta) . droop, the amplifier's share of the reading."""
    factor = model.terms(parameters, code)
    return factor["gain"] * factor["loop"] * factor["droop"], factor["offset_k"]


def sensor_kelvin(sensor):
    """n_eff . T . ln r / ln 4: the sensor step in kelvin at the nominal channel gain."""
    return sensor["step_units_v"] / reading.volts_per_kelvin(gain=1)


def amplifier_fits(blocks, vdd, code):
    """Parabolas through the amplifier's shares of the reading (gain and offset) and of V_B, at code."""
    amplifier, plate = [], []
    for temp_c in AMPLIFIER_TEMPERATURES:
        parameters = blocks.parameters(temp_c, vdd, code, f"amplifier_{temp_c:g}")
        amplifier.append(amplifier_factor(parameters, code))
        plate.append(model.plate_factor(parameters, code))
    return (np.polyfit(AMPLIFIER_TEMPERATURES, [gain for gain, _ in amplifier], 2),
            np.polyfit(AMPLIFIER_TEMPERATURES, [offset for _, offset in amplifier], 2),
            np.polyfit(AMPLIFIER_TEMPERATURES, plate, 2))


def model_levels(fits, sensor, temp_c):
    """The model's reading in kelvin and its V_B at one temperature, from the amplifier's parabolas and a
    sensor run there."""
    gain_fit, offset_fit, plate_fit = fits
    kelvin = np.polyval(gain_fit, temp_c) * sensor_kelvin(sensor) + np.polyval(offset_fit, temp_c)
    return kelvin, np.polyval(plate_fit, temp_c) * sensor["vbe_hold_v"] / 2


def blocks_from_environment():
    return Blocks(Path.cwd(), Path(trimmed.environment("SIGNOFF_DIR")), trimmed.environment("SIGNOFF_HEADER"),
                  Path(trimmed.environment("SIGNOFF_NETLIST")))


def trim_at_corner(blocks):
    """The model's reading at every code at 27 C and 1.2 V, and the code that the trim procedure picks."""
    at_trim = blocks.parameters(trimmed.TRIM_TEMP_C, trimmed.TRIM_VDD, trim.MID_CODE, "trim")
    blocks.add_codes(at_trim, range(trim.CODES), trimmed.TRIM_VDD, "trim")
    return at_trim, model.own_code(at_trim)


def temperature():
    from . import vbe_constants as design

    corner, vdd = trimmed.environment("SIGNOFF_CORNER"), float(trimmed.environment("SIGNOFF_VDD"))
    blocks = blocks_from_environment()
    at_trim, code = trim_at_corner(blocks)
    reference = trimmed.TRIM_TEMP_C + reading.KELVIN_OFFSET
    codes = [(each, model.reading_k(at_trim, each) - reference) for each in range(trim.CODES)]
    weight, correction = trim.vbe_trim(model.delta_level_v(at_trim, trim.MID_CODE),
                                       model.vbe_level_v(at_trim, trim.MID_CODE), reference, design)

    fits = amplifier_fits(blocks, vdd, code)
    errors = []
    for temp_c in TEMPERATURES:
        sensor = blocks.sensor_step(float(temp_c), vdd, f"sweep_{temp_c}")
        reading_k, v_b = model_levels(fits, sensor, temp_c)
        vbe_k = reading.ratio_temperature(reading_k * reading.volts_per_kelvin(), v_b, weight, correction, design)
        true_k = temp_c + reading.KELVIN_OFFSET
        errors.append((temp_c, reading_k - true_k, vbe_k - true_k))

    OUTPUT.mkdir(parents=True, exist_ok=True)
    with open(OUTPUT / f"temperature_{corner}_{vdd:g}.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["temp_c", "error_c", "vbe_error_c"])
        writer.writerows((temp_c, f"{error:.6f}", f"{vbe_error:.6f}") for temp_c, error, vbe_error in errors)
    if abs(vdd - trimmed.TRIM_VDD) < 1e-6:
        with open(OUTPUT / f"codes_{corner}.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["code", "error_at_27_c"])
            writer.writerows((each, f"{error:.6f}") for each, error in codes)

    worst = max(errors, key=lambda entry: abs(entry[1]))
    worst_vbe = max(errors, key=lambda entry: abs(entry[2]))
    print(f"trim_code = {code}")
    print(f"worst_error_c = {worst[1]:.6f}")
    print(f"worst_temp_c = {worst[0]}")
    print(f"vbe_weight = {weight:.6f}")
    print(f"vbe_correction = {correction:.6f}")
    print(f"worst_vbe_error_c = {worst_vbe[2]:.6f}")
    print(f"worst_vbe_temp_c = {worst_vbe[0]}")


def mismatch():
    """One sample: the trim at 27 C and 1.2 V, and the reading at the row's temperature and supply."""
    temp_c, vdd = float(trimmed.environment("SIGNOFF_TEMP")), float(trimmed.environment("SIGNOFF_VDD"))
    blocks = blocks_from_environment()
    at_trim = blocks.parameters(trimmed.TRIM_TEMP_C, trimmed.TRIM_VDD, trim.MID_CODE, "trim")
    code = model.own_code(at_trim)
    at_row = blocks.parameters(temp_c, vdd, code, "row")
    print(f"trim_code = {code}")
    print(f"error_c = {model.trimmed_error(at_row, code):.6f}")


SWEEPS = {"temperature": temperature, "mismatch": mismatch}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in SWEEPS:
        raise SystemExit(f"usage: python3 -m aster_pixel.sweeps {{{','.join(SWEEPS)}}}")
    SWEEPS[sys.argv[1]]()
