import math
from types import SimpleNamespace

import numpy as np
import pytest

from aster_pixel import model, posts, reading, trim, trimmed, vbe_design

VDD = 1.2
PERIOD = 20e-6
TRIM_K = 300.15
PLATE_GAIN = 0.32  # Cvbe / Cf
GAP_V = 1.17  # VBE extrapolated to 0 K
VBE_SLOPE = 1.8e-3  # V/K


def ideal_levels(temp_k, shift=0.0):
    """V_delta and V_B of an ideal channel, with VBE moved by a PTAT shift that is `shift` at 300.15 K."""
    delta = 6 * reading.BOLTZMANN * temp_k / reading.CHARGE * math.log(4)
    vbe = GAP_V - VBE_SLOPE * temp_k + shift * temp_k / TRIM_K
    return delta, PLATE_GAIN * vbe / 2


@pytest.fixture(scope="module")
def design():
    table = np.array([(temp_k, *ideal_levels(temp_k)) for temp_k in np.arange(253.15, 354.0, 5.0)])
    found, residual = vbe_design.constants(table)
    assert np.max(np.abs(residual)) < 1e-6
    return SimpleNamespace(**found)


def vbe_wave(levels, first_half, second_half, release=30e-6, stop=151e-6, step=50e-9, vbe_high=True):
    """clk, hold, vbe and the differential output of the seven-period frame, each half settled."""
    time = np.arange(0, stop, step)
    clk = np.where(((time - 10e-6) % PERIOD < PERIOD / 2) & (time >= 10e-6), VDD, 0.0)
    hold = np.where(time < release + 50e-9, VDD, 0.0)
    vbe = np.where((time >= release) & (time < release + PERIOD / 2) & vbe_high, VDD, 0.0)
    half = np.floor((time - release) / (PERIOD / 2)).astype(int)
    halves = [first_half, second_half] + [levels[index % 2] for index in range(10)]
    difference = np.array([halves[index] if 0 <= index < len(halves) else 0.0 for index in half])
    return {"time": time, "clk": clk, "hold": hold, "vbe": vbe, "outp": 0.5 + difference / 2,
            "outn": 0.5 - difference / 2}


# SAMPLES OF THE SEVEN-PERIOD FRAME

def test_vbe_period_and_rotation_samples():
    residue, level = 0.004, 0.105
    # chop 0 in the first half gives residue + step, chop 1 in the second gives -residue
    vbe_samples, samples, at = reading.vbe_frame_samples(vbe_wave([0.21, 0.22], residue + 2 * level, -residue), VDD)
    assert reading.vbe_level(vbe_samples) == pytest.approx(level, abs=1e-9)
    assert samples == pytest.approx([0.21, 0.22] * 5, abs=1e-9)
    assert at[0] == pytest.approx(40e-6 - 0.5e-6, abs=60e-9)
    assert at[2] == pytest.approx(60e-6 - 0.5e-6, abs=60e-9)


def test_swapped_chop_order_gives_a_negative_level_that_fails(design):
    residue, level = 0.004, 0.105
    vbe_samples, samples, _ = reading.vbe_frame_samples(vbe_wave([0.21, 0.22], -residue - 2 * level, residue), VDD)
    assert reading.vbe_level(vbe_samples) == pytest.approx(-level, abs=1e-9)
    with pytest.raises(ValueError, match="V_B"):
        reading.ratio_temperature(float(np.mean(samples)), reading.vbe_level(vbe_samples), 1.0, 1.0, design)


def test_frame_without_its_vbe_period_fails():
    with pytest.raises(ValueError, match="vbe"):
        reading.vbe_frame_samples(vbe_wave([0.2, 0.2], 0.1, 0.0, vbe_high=False), VDD)
    wave = vbe_wave([0.2, 0.2], 0.1, 0.0)
    del wave["vbe"]
    with pytest.raises(ValueError, match="vbe"):
        reading.vbe_frame_samples(wave, VDD)
    with pytest.raises(ValueError, match="ends"):
        reading.vbe_frame_samples(vbe_wave([0.2, 0.2], 0.1, 0.0, stop=131e-6), VDD)


@pytest.mark.parametrize("samples", [[0.1], [0.1, 0.1, 0.1], [0.1, math.nan], []])
def test_wrong_vbe_samples_fail(samples):
    with pytest.raises(ValueError):
        reading.vbe_level(samples)


def test_reference_scales_both_levels():
    assert reading.with_reference([0.3, 0.6], 0.54) == pytest.approx([0.3 / 0.9, 0.6 / 0.9])
    for bad in (0.0, -0.6, math.nan):
        with pytest.raises(ValueError):
            reading.with_reference([0.3], bad)


# RATIOMETRIC READING AND ITS TRIM

@pytest.mark.parametrize("temp_k", [253.15, 300.15, 353.15])
def test_ideal_channel_reads_exactly(design, temp_k):
    weight, correction = trim.vbe_trim(*ideal_levels(TRIM_K), TRIM_K, design)
    assert weight == pytest.approx(design.ALPHA, rel=1e-9)
    assert correction == pytest.approx(design.ALPHA, rel=1e-9)
    assert reading.ratio_temperature(*ideal_levels(temp_k), weight, correction, design) == pytest.approx(temp_k, abs=1e-4)


def test_reference_error_cancels(design):
    weight, correction = trim.vbe_trim(*ideal_levels(TRIM_K), TRIM_K, design)
    delta, plate = ideal_levels(353.15)
    low = reading.with_reference([delta, plate], 0.54)
    assert reading.ratio_temperature(*low, weight, correction, design) == pytest.approx(353.15, abs=1e-4)


@pytest.mark.parametrize("which", [0, 1])
def test_factor_of_two_in_either_level_is_seen(design, which):
    weight, correction = trim.vbe_trim(*ideal_levels(TRIM_K), TRIM_K, design)
    levels = list(ideal_levels(TRIM_K))
    levels[which] *= 2
    assert abs(reading.ratio_temperature(*levels, weight, correction, design) - TRIM_K) > 50


@pytest.mark.parametrize("shift", [-8e-3, 8e-3])
def test_trim_removes_a_ptat_shift_of_vbe(design, shift):
    untrimmed = reading.ratio_temperature(*ideal_levels(353.15, shift), design.ALPHA, design.ALPHA, design)
    assert abs(untrimmed - 353.15) > 1.0
    weight, correction = trim.vbe_trim(*ideal_levels(TRIM_K, shift), TRIM_K, design)
    assert correction != pytest.approx(weight)
    for temp_k in (253.15, 353.15):
        assert reading.ratio_temperature(*ideal_levels(temp_k, shift), weight, correction, design) == pytest.approx(
            temp_k, abs=1e-4)


def test_trim_removes_a_gain_error_of_delta_vbe(design):
    def levels(temp_k):
        delta, plate = ideal_levels(temp_k)
        return delta * 1.01, plate
    weight, correction = trim.vbe_trim(*levels(TRIM_K), TRIM_K, design)
    assert weight == pytest.approx(design.ALPHA / 1.01, rel=1e-9)
    assert reading.ratio_temperature(*levels(253.15), weight, correction, design) == pytest.approx(253.15, abs=1e-4)


def test_trim_follows_the_reference_temperature(design):
    weight, correction = trim.vbe_trim(*ideal_levels(301.15), 301.15, design)
    assert reading.ratio_temperature(*ideal_levels(301.15), weight, correction, design) == pytest.approx(301.15, abs=1e-4)


@pytest.mark.parametrize("args", [(None, 0.1, TRIM_K), (0.2, -0.1, TRIM_K), (0.2, 0.1, math.nan), ("0.2", 0.1, TRIM_K),
                                  (0.2, 0.1, 0.0), (True, 0.1, TRIM_K)])
def test_bad_trim_input_fails(design, args):
    with pytest.raises(ValueError):
        trim.vbe_trim(*args, design)


@pytest.mark.parametrize("levels", [(0.0, 0.1), (0.2, 0.0), (math.nan, 0.1), (0.2, -0.1)])
def test_bad_levels_fail(design, levels):
    with pytest.raises(ValueError):
        reading.ratio_temperature(*levels, 1.0, 1.0, design)


# MODEL

def plate_parameters(plate=PLATE_GAIN * 1e-12, vbe_hold=0.65):
    cin, cf = 12e-12, 1e-12
    capacitances = {16: {"p": {"sensor": -cin, "aop": 0.0, "aon": -cf, "inp": cin + cf + plate, "inn": 0.0,
                               "sensor_vbe": -cin - plate},
                         "n": {"sensor": 0.0, "aop": -cf, "aon": 0.0, "inp": 0.0, "inn": cin + cf + plate,
                               "sensor_vbe": 0.0}}}
    return {"temp_c": 27.0, "open_loop_gain_db": 400.0, "capacitances": capacitances, "vbe_hold_v": vbe_hold}


def test_model_plate_gain_and_level():
    parameters = plate_parameters()
    assert model.vbe_gain(parameters, 16) == pytest.approx(PLATE_GAIN)
    assert model.vbe_level_v(parameters, 16) == pytest.approx(PLATE_GAIN * 0.65 / 2)
    assert model.vbe_level_v(plate_parameters(vbe_hold=1.3), 16) == pytest.approx(PLATE_GAIN * 1.3 / 2)


def test_model_without_its_plate_column_fails():
    parameters = plate_parameters()
    del parameters["capacitances"][16]["n"]["sensor_vbe"]
    with pytest.raises(ValueError, match="vbe high"):
        model.vbe_gain(parameters, 16)
    parameters = plate_parameters()
    parameters["capacitances"][16]["p"]["sensor_vbe"] = "x"
    with pytest.raises(ValueError):
        model.vbe_gain(parameters, 16)
    parameters = plate_parameters()
    del parameters["vbe_hold_v"]
    with pytest.raises(ValueError, match="vbe_hold_v"):
        model.vbe_level_v(parameters, 16)


# BENCH

def test_vbe_frame_runs_one_period_longer():
    assert trimmed.rotation_analysis(trimmed.Path(__file__).resolve().parent.parent, vbe_mode=True)[-1].split()[2] == "151u"


def test_vbe_frame_without_a_stop_in_microseconds_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / trimmed.ROTATION).write_text("channel\n.control\ntran 100n 0.131m\n.endc\n.end\n")
    with pytest.raises(SystemExit):
        trimmed.rotation_analysis(tmp_path, vbe_mode=True)


# RESOLUTION

def test_resolution_follows_the_reading_slope(design):
    design.DESIGN_POINTS = [(temp_k, *ideal_levels(temp_k), 0.0) for temp_k in (253.15, 300.15, 353.15)]
    delta, plate = ideal_levels(300.15)
    sample = 100e-6
    step = 1e-7
    slope = (reading.ratio_temperature(delta + step, plate, design.ALPHA, design.ALPHA, design)
             - reading.ratio_temperature(delta - step, plate, design.ALPHA, design.ALPHA, design)) / (2 * step)
    # with V_B averaged over very many frames only V_delta's noise is left
    assert posts.vbe_sigma(sample, 10 ** 9, design) == pytest.approx(abs(slope) * sample / math.sqrt(10), rel=1e-4)
    assert posts.vbe_sigma(2 * sample, 1, design) == pytest.approx(2 * posts.vbe_sigma(sample, 1, design), rel=1e-9)
    assert posts.vbe_sigma(sample, 8, design) < posts.vbe_sigma(sample, 1, design)


def test_resolution_without_the_noise_figure_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("input_nv = 33.1\n")
    with pytest.raises(SystemExit):
        posts.noise(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        posts.noise(tmp_path)
