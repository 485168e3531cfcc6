"""Gain trim from one reading at 27 C against a reference temperature."""

import math

import numpy as np

MID_CODE = 16
CODES = 32
BASE_UNITS = 1 / 0.0023  # Cf0 in units of the smallest MIM, Cu


def feedback_units(code):
    return BASE_UNITS + code


def trim_code(reading_k, reference_k, code=MID_CODE):
    """The 5-bit code that scales the gain by reference/reading.

    The gain is Cin/Cf and Cf = Cf0 + code * Cu, so the code that reads right has
    Cf(new) = Cf(code) * reading / reference. The reading's own divisor stays at the nominal gain.
    """
    for name, value in (("reading", reading_k), ("reference", reference_k)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"the {name} must be a positive temperature in kelvin, not {value!r}")
    if not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"the code of the reading must be 0 to {CODES - 1}, not {code!r}")
    wanted = feedback_units(code) * reading_k / reference_k - BASE_UNITS
    return min(CODES - 1, max(0, round(wanted)))


def vbe_trim(v_delta, v_b, reference_k, design):
    """Weight a and correction b of the VBE mode from one frame at the mid code against a reference.

    The frame's V_delta against the design's at the reference temperature scales a, which removes the
    gain error of delta VBE. V_B's departure from the design's is VBE's process shift, which is PTAT,
    so b subtracts it in proportion to V_delta. The frame must be read with an exact ADC reference.
    """
    for name, value in (("V_delta", v_delta), ("V_B", v_b), ("reference", reference_k)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"the {name} must be a positive number, not {value!r}")
    gain = np.polyval(design.DELTA_FIT, reference_k) / v_delta
    shift = (v_b - np.polyval(design.VBE_FIT, reference_k)) / v_delta
    weight = design.ALPHA * gain
    return float(weight), float(weight - shift)
