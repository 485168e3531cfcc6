"""Reading of the channel from its equations, with every parameter taken from a block run.

    T_read = [G(code) / G_nom] . [A beta / (1 + A beta)] . droop . n_eff(T) . T . ln r(T) / ln 4 + T_os

In the VBE mode the rotation's mean V_delta = T_read . 716.7 uV/K and the VBE period's
V_B = [A beta / (1 + A beta)] . G_vbe(code) . VBE_2 / 2 give X = V_delta / V_B, whose trimmed
ratio mu = a X / (1 + b X) reads T = A mu + B + C mu^2.
"""

import math

import numpy as np

from . import reading, trim

NOMINAL_GAIN = reading.CLOSED_LOOP_GAIN

# Rows and columns of the capacitance matrix: the two amplifier inputs, and the nodes that drive them.
INPUTS = ("p", "n")
NODES = ("sensor", "aop", "aon", "inp", "inn")

SCALARS = {
    "temp_c": "simulated temperature of the block runs",
    "step_exact_v": "sensor step with an exact 1:4 ratio at the measured unit current, Rx in",
    "step_units_v": "sensor step with the unit-source currents, averaged over the rotation",
    "open_loop_gain_db": "OTA open-loop gain with its real load",
    "rotation_code": "trim code of the amplifier's own rotations",
    "rotation_step_v": "sensor step of the amplifier's own rotation",
    "rotation_mean_v": "mean of the amplifier's own rotation with that step",
    "offset_v": "mean of the amplifier's own rotation with no step",
    "vbe_hold_v": "sensor level with two units on it, the hold state that the VBE period samples",
}


# PARAMETERS

def number(parameters, name):
    if name not in parameters:
        raise ValueError(f"the model has no parameter {name} ({SCALARS.get(name, 'capacitance matrix')})")
    value = parameters[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"the parameter {name} is not a finite number: {value!r}")
    return float(value)


def matrix(parameters, code):
    """The 2 x 5 capacitance matrix of the inputs at a trim code, in farads."""
    table = parameters.get("capacitances")
    if not isinstance(table, dict) or code not in table:
        raise ValueError(f"the model has no capacitance matrix at code {code}")
    rows = table[code]
    try:
        values = np.array([[rows[row][node] for node in NODES] for row in INPUTS], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"the capacitance matrix at code {code} lacks an entry or holds one that is not a number") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"the capacitance matrix at code {code} holds a value that is not finite")
    return values


# SENSOR

def thermal_voltage(temp_k):
    return reading.BOLTZMANN * temp_k / reading.CHARGE


def npn_ideality(step_exact_v, temp_k):
    """n_eff: the sensor step with an exact 1:4 ratio against (kT/q) ln 4, Rx and all."""
    if step_exact_v <= 0:
        raise ValueError(f"the sensor step must be positive, not {step_exact_v}")
    return step_exact_v / (thermal_voltage(temp_k) * math.log(reading.RATIO))


def ratio_term(step_units_v, step_exact_v):
    """ln r / ln 4: what the unit sources' residual ratio error at their two drain voltages leaves."""
    return step_units_v / step_exact_v


def effective_ratio(step_units_v, step_exact_v):
    return reading.RATIO ** ratio_term(step_units_v, step_exact_v)


# AMPLIFIER

def capacitive_gain(capacitance, drive=None):
    """Differential gain (aop - aon) / sensor with an ideal OTA and a held output common mode.

    The inputs are at one level v and the outputs at +d/2 and -d/2, so no charge may move on either
    input: C_in,in . v + C_in,sensor . s + (C_in,aop - C_in,aon) . d/2 = 0 for both inputs. drive
    replaces the sensor column by another node's coupling to the inputs.
    """
    sensor, aop, aon, inp, inn = (capacitance[:, NODES.index(node)] for node in NODES)
    system = np.column_stack([inp + inn, (aop - aon) / 2])
    level, gain = np.linalg.solve(system, -(sensor if drive is None else drive))
    return float(gain)


def plate_column(parameters, code):
    """Cvbe's coupling to both inputs: the sensor column with the plate on the sensor, less without."""
    table = parameters.get("capacitances")
    try:
        with_plate = np.array([float(table[code][row]["sensor_vbe"]) for row in INPUTS])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"the model has no sensor column with vbe high at code {code}") from None
    if not np.all(np.isfinite(with_plate)):
        raise ValueError(f"the sensor column with vbe high at code {code} holds a value that is not finite")
    return with_plate - matrix(parameters, code)[:, NODES.index("sensor")]


def vbe_gain(parameters, code):
    """G_vbe: (aop - aon) per volt on Cvbe's plate, Cvbe / Cf with the parasitics of the drawn core."""
    return capacitive_gain(matrix(parameters, code), plate_column(parameters, code))


def feedback_factor(capacitance):
    """beta: the differential input that a differential output step brings back, inputs floating."""
    aop, aon = capacitance[:, NODES.index("aop")], capacitance[:, NODES.index("aon")]
    inputs = capacitance[:, [NODES.index("inp"), NODES.index("inn")]]
    levels = np.linalg.solve(inputs, -(aop - aon) / 2)
    return float(abs(levels[0] - levels[1]))


def feedback_capacitance(capacitance):
    """Cf: each input's capacitance to the opposite output, the mean of both sides."""
    return float(-(capacitance[0, NODES.index("aon")] + capacitance[1, NODES.index("aop")]) / 2)


def gain_term(capacitance):
    """G(code) / G_nom, the trim's share of the reading."""
    return capacitive_gain(capacitance) / NOMINAL_GAIN


def loop_term(open_loop_gain_db, beta):
    """A beta / (1 + A beta): what a finite OTA gain leaves of the closed-loop gain."""
    loop_gain = 10 ** (open_loop_gain_db / 20) * beta
    if loop_gain <= 0:
        raise ValueError("the loop gain must be positive")
    return loop_gain / (1 + loop_gain)


def droop_term(rotation_mean_v, offset_v, rotation_step_v, gain, loop):
    """Share of the step that the amplifier's own rotation keeps beyond its capacitive and loop gain.

    The pseudo-resistors discharge each half's level, input leakage moves it, and settling leaves a
    tail at each sample. Their sum is what the rotation's mean lacks against G / 2 . A beta / (1 + A beta).
    """
    if rotation_step_v <= 0:
        raise ValueError(f"the amplifier's rotation step must be positive, not {rotation_step_v}")
    return (rotation_mean_v - offset_v) / (gain / 2 * loop * rotation_step_v)


# OFFSET AND NOISE

def offset_term(offset_v):
    """T_os: charge injection and input leakage, as a rotation with no step reads them."""
    return offset_v / reading.volts_per_kelvin()


def noise_term(output_rms_v):
    """Resolution of one reading: ten independent samples of the integrated output noise."""
    if output_rms_v < 0:
        raise ValueError("the output noise must not be negative")
    return output_rms_v / math.sqrt(reading.SAMPLES_PER_ROTATION) / reading.volts_per_kelvin()


# READING

def terms(parameters, code):
    """Every factor of the reading at a trim code, by name."""
    temp_k = number(parameters, "temp_c") + reading.KELVIN_OFFSET
    step_exact = number(parameters, "step_exact_v")
    step_units = number(parameters, "step_units_v")
    open_loop_gain_db = number(parameters, "open_loop_gain_db")
    capacitance = matrix(parameters, code)
    rotation_code = int(number(parameters, "rotation_code"))
    at_rotation = matrix(parameters, rotation_code)
    offset_v = number(parameters, "offset_v")
    droop = droop_term(number(parameters, "rotation_mean_v"), offset_v, number(parameters, "rotation_step_v"),
                       capacitive_gain(at_rotation), loop_term(open_loop_gain_db, feedback_factor(at_rotation)))
    return {
        "temp_k": temp_k,
        "ideality": npn_ideality(step_exact, temp_k),
        "ratio": ratio_term(step_units, step_exact),
        "gain": gain_term(capacitance),
        "loop": loop_term(open_loop_gain_db, feedback_factor(capacitance)),
        "droop": droop,
        "offset_k": offset_term(offset_v),
    }


def reading_k(parameters, code):
    factor = terms(parameters, code)
    return (factor["gain"] * factor["loop"] * factor["droop"] * factor["ideality"] * factor["temp_k"] * factor["ratio"]
            + factor["offset_k"])


def trimmed_error(parameters, code):
    return reading_k(parameters, code) - (number(parameters, "temp_c") + reading.KELVIN_OFFSET)


def own_code(parameters_at_trim):
    """The code that the trim procedure picks from the model's reading at the mid code."""
    before = reading_k(parameters_at_trim, trim.MID_CODE)
    return trim.trim_code(before, number(parameters_at_trim, "temp_c") + reading.KELVIN_OFFSET)


# VBE MODE

def delta_level_v(parameters, code):
    """V_delta: the rotation's mean sample, as the ADC reads it with an exact reference."""
    return reading_k(parameters, code) * reading.volts_per_kelvin()


def plate_factor(parameters, code):
    """A beta / (1 + A beta) . G_vbe, the amplifier's share of V_B."""
    loop = loop_term(number(parameters, "open_loop_gain_db"), feedback_factor(matrix(parameters, code)))
    return loop * vbe_gain(parameters, code)


def vbe_level_v(parameters, code):
    """V_B: the mean of the VBE period's two demodulated samples."""
    return plate_factor(parameters, code) * number(parameters, "vbe_hold_v") / 2


def vbe_reading_k(parameters_at_trim, parameters, code, design):
    """The VBE mode's reading at a code, trimmed from the model's own frame at 27 C and the mid code."""
    reference_k = number(parameters_at_trim, "temp_c") + reading.KELVIN_OFFSET
    weight, correction = trim.vbe_trim(delta_level_v(parameters_at_trim, trim.MID_CODE),
                                       vbe_level_v(parameters_at_trim, trim.MID_CODE), reference_k, design)
    return reading.ratio_temperature(delta_level_v(parameters, code), vbe_level_v(parameters, code), weight,
                                     correction, design)


def vbe_trimmed_error(parameters_at_trim, parameters, code, design):
    return vbe_reading_k(parameters_at_trim, parameters, code, design) - (number(parameters, "temp_c")
                                                                          + reading.KELVIN_OFFSET)


# ERROR SPLIT

def error_split(at_trim, at_row, code):
    """The trimmed error in kelvin by cause, to first order in each factor's change from the trim.

    The trim leaves the product of the factors near one at 27 C, and its remainder is the
    quantization. Each factor's relative change from the trim conditions to the row then adds its
    share of the reading, and the offset adds its own change. What the first order misses is 'rest'.
    """
    trim_k = number(at_trim, "temp_c") + reading.KELVIN_OFFSET
    temp_k = number(at_row, "temp_c") + reading.KELVIN_OFFSET
    before, after = terms(at_trim, code), terms(at_row, code)
    product = before["gain"] * before["loop"] * before["droop"] * before["ideality"] * before["ratio"]
    split = {"quantization": temp_k * (product + before["offset_k"] / trim_k - 1)}
    for cause, factor in (("curvature", "ideality"), ("ratio", "ratio"), ("gain", "gain"), ("loop", "loop"),
                          ("droop", "droop")):
        split[cause] = temp_k * (after[factor] / before[factor] - 1)
    split["offset"] = after["offset_k"] - before["offset_k"] * temp_k / trim_k
    split["rest"] = trimmed_error(at_row, code) - sum(split.values())
    return split
