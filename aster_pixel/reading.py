"""Temperature reading of one DEM rotation, as the column ADC takes it."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN_OFFSET = 273.15

CLOSED_LOOP_GAIN = 12.0  # Cin/Cf at the mid trim code
CHANNEL_GAIN = CLOSED_LOOP_GAIN / 2  # the ADC sees half the peak-to-peak step after demodulation
RATIO = 4.0  # four units against one
SAMPLES_PER_ROTATION = 10
SAMPLE_LEAD = 0.5e-6  # the ADC samples this long before every clock edge
VBE_SAMPLES = 2  # one in each half of the VBE period
REFERENCE_V = 0.6  # the ADC's nominal reference, half the nominal supply


def volts_per_kelvin(gain=CHANNEL_GAIN):
    return gain * BOLTZMANN / CHARGE * math.log(RATIO)


def read_temperature(samples, gain=CHANNEL_GAIN):
    """Kelvin from the ten differential samples (outp - outn) of one rotation."""
    values = np.asarray(samples, dtype=float)
    if values.shape != (SAMPLES_PER_ROTATION,):
        raise ValueError(f"a rotation gives {SAMPLES_PER_ROTATION} samples, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a sample is not a finite number")
    return float(values.mean()) / volts_per_kelvin(gain)


def vbe_level(samples):
    """V_B: the mean of the VBE period's two demodulated samples, (Cvbe/Cf) VBE / 2."""
    values = np.asarray(samples, dtype=float)
    if values.shape != (VBE_SAMPLES,):
        raise ValueError(f"a VBE period gives {VBE_SAMPLES} samples, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a sample is not a finite number")
    return float(values.mean())


def with_reference(samples, reference_v):
    """Samples as an ADC with the given reference reads them, in volts of the nominal reference."""
    if not math.isfinite(reference_v) or reference_v <= 0:
        raise ValueError(f"the ADC reference must be a positive voltage, not {reference_v!r}")
    return np.asarray(samples, dtype=float) * REFERENCE_V / reference_v


def ratio_temperature(v_delta, v_b, weight, correction, design):
    """Kelvin from the VBE mode's two levels: X = V_delta / V_B, mu = a X / (1 + b X), T = A mu + B + C mu^2.

    weight and correction are the trimmed a and b. The ADC's reference and Cf cancel in X.
    """
    for name, value in (("V_delta", v_delta), ("V_B", v_b)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive level, not {value!r}")
    ratio = v_delta / v_b
    mu = weight * ratio / (1 + correction * ratio)
    return design.SLOPE_K * mu + design.OFFSET_K + design.CURVATURE_K * mu ** 2


def error_percent(reading_k, temp_c):
    true_k = temp_c + KELVIN_OFFSET
    return 100.0 * (reading_k - true_k) / true_k


def edges(time, level, threshold):
    """Times at which a waveform crosses the threshold, with +1 for rising and -1 for falling."""
    above = level > threshold
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1, v0, v1 = time[index], time[index + 1], level[index], level[index + 1]
        found.append((t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def frame_edges(wave, vdd, edges_needed, rotation=0):
    """Sample times of the first edges_needed half periods after the release of hold, counted from reset.

    The frame's read part starts at the rising clock edge that releases hold. Each half period ends at
    the next clock edge, and the ADC samples outp - outn SAMPLE_LEAD before it.
    """
    for name in ("time", "clk", "hold", "outp", "outn"):
        if name not in wave:
            raise ValueError(f"the waveform has no column {name}")
    time = np.asarray(wave["time"], dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("the waveform's time is empty or not in order")
    threshold = vdd / 2
    clock = edges(time, np.asarray(wave["clk"], dtype=float), threshold)
    releases = [when for when, sense in edges(time, np.asarray(wave["hold"], dtype=float), threshold) if sense < 0]
    if len(releases) <= rotation:
        raise ValueError(f"hold falls {len(releases)} times, so rotation {rotation} never starts")
    starts = [index for index, (when, sense) in enumerate(clock) if sense > 0 and when <= releases[rotation]]
    if not starts:
        raise ValueError("hold falls before any rising clock edge")
    ends = [when for when, _ in clock[starts[-1] + 1:starts[-1] + 1 + edges_needed]]
    if len(ends) < edges_needed:
        raise ValueError(f"the run ends {edges_needed - len(ends)} clock edges before the frame does")
    return np.array(ends) - SAMPLE_LEAD


def sampled(wave, at):
    difference = np.asarray(wave["outp"], dtype=float) - np.asarray(wave["outn"], dtype=float)
    return np.interp(at, np.asarray(wave["time"], dtype=float), difference)


def rotation_samples(wave, vdd, rotation=0):
    """The ten samples of the rotation that starts where hold falls, in the frame without a VBE period."""
    at = frame_edges(wave, vdd, SAMPLES_PER_ROTATION, rotation)
    return sampled(wave, at), at


def vbe_frame_samples(wave, vdd, rotation=0):
    """The VBE period's two samples and the rotation's ten, in the seven-period frame.

    The VBE period starts where hold falls. vbe must be high at its first sample and low at its
    second, or the waveform is not of that frame.
    """
    if "vbe" not in wave:
        raise ValueError("the waveform has no column vbe")
    at = frame_edges(wave, vdd, VBE_SAMPLES + SAMPLES_PER_ROTATION, rotation)
    control = np.interp(at[:VBE_SAMPLES], np.asarray(wave["time"], dtype=float), np.asarray(wave["vbe"], dtype=float))
    if not (control[0] > vdd / 2 > control[1]):
        raise ValueError("vbe is not high in the first half of the period after hold and low in its second")
    values = sampled(wave, at)
    return values[:VBE_SAMPLES], values[VBE_SAMPLES:], at


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    with open(path) as stream:
        names = stream.readline().split()
        rows = [line.split() for line in stream if line.strip()]
    if not names or not rows:
        raise ValueError(f"{path} holds no data")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path} has a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError(f"{path} has {len(names)} names and rows of another width")
    return {name.lower().replace("v(", "").rstrip(")"): table[:, column] for column, name in enumerate(names)}
