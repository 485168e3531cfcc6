import copy
import math
from pathlib import Path

import pytest

from aster_pixel import model, model_bench, reading, trim

TEMP_C = 80.0
TEMP_K = TEMP_C + reading.KELVIN_OFFSET
IDEAL_STEP = reading.BOLTZMANN * TEMP_K / reading.CHARGE * math.log(4)
CIN, CF = 12e-12, 1e-12


def ideal_matrix(cin=CIN, cf=CF):
    """Inputs with Cin from the sensor (p) or ground (n), Cf from the opposite output, nothing else."""
    return {"p": {"sensor": -cin, "aop": 0.0, "aon": -cf, "inp": cin + cf, "inn": 0.0},
            "n": {"sensor": 0.0, "aop": -cf, "aon": 0.0, "inp": 0.0, "inn": cin + cf}}


def ideal(**changes):
    """An ideal npn, exact 1:4 units, a gain of exactly 12 and an OTA gain of 400 dB."""
    parameters = {"temp_c": TEMP_C, "step_exact_v": IDEAL_STEP, "step_units_v": IDEAL_STEP,
                  "open_loop_gain_db": 400.0, "capacitances": {16: ideal_matrix()},
                  "rotation_code": 16, "rotation_step_v": IDEAL_STEP, "rotation_mean_v": 6 * IDEAL_STEP,
                  "offset_v": 0.0}
    parameters.update(changes)
    return parameters


def test_ideal_channel_reads_the_simulated_temperature():
    assert model.reading_k(ideal(), 16) == pytest.approx(TEMP_K, abs=1e-9)
    assert model.trimmed_error(ideal(), 16) == pytest.approx(0.0, abs=1e-9)


def test_ideal_matrix_gives_cin_over_cf_and_its_feedback_factor():
    matrix = model.matrix(ideal(), 16)
    assert model.capacitive_gain(matrix) == pytest.approx(12.0)
    assert model.feedback_factor(matrix) == pytest.approx(CF / (CIN + CF))
    assert model.feedback_capacitance(matrix) == pytest.approx(CF)


def test_twice_the_input_capacitance_reads_twice_the_temperature():
    doubled = ideal(capacitances={16: ideal_matrix(cin=2 * CIN)})
    doubled["rotation_mean_v"] = 12 * IDEAL_STEP
    assert model.reading_k(doubled, 16) == pytest.approx(2 * TEMP_K, rel=1e-9)


def test_half_the_feedback_capacitance_reads_twice_the_temperature():
    halved = ideal(capacitances={16: ideal_matrix(cf=CF / 2)}, rotation_mean_v=12 * IDEAL_STEP)
    assert model.reading_k(halved, 16) == pytest.approx(2 * TEMP_K, rel=1e-9)


def test_swapped_unit_ratio_reads_the_negative_temperature():
    # The one-unit and four-unit halves swapped give the step with its sign flipped: ln(1/4) / ln 4 = -1.
    assert model.reading_k(ideal(step_units_v=-IDEAL_STEP), 16) == pytest.approx(-TEMP_K, rel=1e-9)


def test_offset_adds_with_its_sign():
    offset = 1e-3
    up = model.reading_k(ideal(offset_v=offset, rotation_mean_v=6 * IDEAL_STEP + offset), 16)
    down = model.reading_k(ideal(offset_v=-offset, rotation_mean_v=6 * IDEAL_STEP - offset), 16)
    assert up - TEMP_K == pytest.approx(offset / reading.volts_per_kelvin(), rel=1e-9)
    assert down - TEMP_K == pytest.approx(-offset / reading.volts_per_kelvin(), rel=1e-9)


def test_ideality_and_unit_ratio_scale_the_reading():
    assert model.reading_k(ideal(step_exact_v=1.02 * IDEAL_STEP, step_units_v=1.02 * IDEAL_STEP), 16) \
        == pytest.approx(1.02 * TEMP_K, rel=1e-9)
    # r = 4.04 against 4 gives ln 4.04 / ln 4 of the reading.
    units = IDEAL_STEP * math.log(4.04) / math.log(4)
    assert model.effective_ratio(units, IDEAL_STEP) == pytest.approx(4.04)
    assert model.reading_k(ideal(step_units_v=units), 16) == pytest.approx(TEMP_K * math.log(4.04) / math.log(4))


def test_finite_loop_gain_lowers_the_reading_by_one_over_a_beta():
    gain_db = 80.0
    beta = CF / (CIN + CF)
    loop = 1e4 * beta / (1 + 1e4 * beta)
    lowered = ideal(open_loop_gain_db=gain_db, rotation_mean_v=6 * IDEAL_STEP * loop)
    assert model.reading_k(lowered, 16) == pytest.approx(TEMP_K * loop, rel=1e-12)
    assert model.terms(lowered, 16)["droop"] == pytest.approx(1.0)


def test_rotation_that_loses_part_of_its_step_is_a_droop():
    drooped = ideal(rotation_mean_v=6 * IDEAL_STEP * (1 - 1e-4))
    assert model.terms(drooped, 16)["droop"] == pytest.approx(1 - 1e-4)
    assert model.reading_k(drooped, 16) == pytest.approx(TEMP_K * (1 - 1e-4))


def test_reading_at_a_given_code_follows_its_own_capacitance():
    parameters = ideal(capacitances={16: ideal_matrix(), 17: ideal_matrix(cf=1.01 * CF)})
    assert model.reading_k(parameters, 17) == pytest.approx(TEMP_K / 1.01, rel=1e-9)
    assert model.reading_k(parameters, 16) == pytest.approx(TEMP_K, rel=1e-9)


def test_own_code_is_the_trim_procedures_pick_from_the_model_reading():
    at_trim = ideal(temp_c=27.0, step_exact_v=IDEAL_STEP * 300.15 / TEMP_K * 1.02,
                    step_units_v=IDEAL_STEP * 300.15 / TEMP_K * 1.02, rotation_step_v=IDEAL_STEP)
    before = model.reading_k(at_trim, trim.MID_CODE)
    assert before == pytest.approx(300.15 * 1.02)
    assert model.own_code(at_trim) == trim.trim_code(before, 300.15) != trim.MID_CODE


@pytest.mark.parametrize("name", ["temp_c", "step_exact_v", "step_units_v", "open_loop_gain_db", "rotation_code",
                                  "rotation_step_v", "rotation_mean_v", "offset_v"])
def test_missing_parameter_fails_by_name(name):
    parameters = ideal()
    del parameters[name]
    with pytest.raises(ValueError, match=name):
        model.reading_k(parameters, 16)


@pytest.mark.parametrize("value", ["0.03", float("nan"), float("inf"), None, True])
def test_garbled_parameter_fails(value):
    with pytest.raises(ValueError, match="step_exact_v"):
        model.reading_k(ideal(step_exact_v=value), 16)


def test_missing_code_or_matrix_entry_fails():
    with pytest.raises(ValueError, match="code 15"):
        model.reading_k(ideal(), 15)
    broken = ideal()
    broken["capacitances"] = copy.deepcopy(broken["capacitances"])
    del broken["capacitances"][16]["n"]["aop"]
    with pytest.raises(ValueError, match="code 16"):
        model.reading_k(broken, 16)
    broken["capacitances"][16]["n"]["aop"] = "x"
    with pytest.raises(ValueError, match="code 16"):
        model.reading_k(broken, 16)


def test_step_that_is_not_positive_fails():
    with pytest.raises(ValueError, match="positive"):
        model.reading_k(ideal(step_exact_v=0.0), 16)
    with pytest.raises(ValueError, match="positive"):
        model.reading_k(ideal(rotation_step_v=-IDEAL_STEP), 16)


def test_noise_of_one_reading_averages_ten_samples():
    assert model.noise_term(reading.volts_per_kelvin() * math.sqrt(10)) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        model.noise_term(-1e-6)


# BLOCK DECKS

def blocks(tmp_path, deck_text):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/block.sp").write_text(deck_text)
    model_bench.DECKS["test_block"] = "benches/block.sp"
    return model_bench.Blocks(tmp_path, tmp_path, "/kit/header.spice", tmp_path / "cells.spice")


def test_block_deck_sets_parameters_last_and_temperature_first(tmp_path):
    text = blocks(tmp_path, "title line\n.include ../cells/amp_core.spice\n.param vdd=1.2\nR1 a 0 1k\n"
                            ".control\nop\n.endc\n.end\n").deck("test_block", {"vdd": 1.08, "code": 17}, -20.0)
    lines = text.split("\n")
    assert lines[0] == "title line"
    assert "../cells" not in text
    assert lines.index(".param vdd=1.08 code=17") > lines.index(".param vdd=1.2")
    assert lines[lines.index(".control") + 1] == "option temp=-20"


def test_block_deck_without_control_fails(tmp_path):
    with pytest.raises(SystemExit, match="control"):
        blocks(tmp_path, "title\nR1 a 0 1k\n.end\n").deck("test_block", {}, 27.0)


def test_every_block_deck_is_in_the_project():
    root = Path(__file__).resolve().parent.parent
    for deck in model_bench.DECKS.values():
        if deck != "benches/block.sp":
            assert (root / deck).is_file(), deck


# ERROR SPLIT

def ideal_at(temp_c):
    step = reading.BOLTZMANN * (temp_c + reading.KELVIN_OFFSET) / reading.CHARGE * math.log(4)
    return ideal(temp_c=temp_c, step_exact_v=step, step_units_v=step, rotation_step_v=step, rotation_mean_v=6 * step)


def test_ideal_channel_has_no_error_to_split():
    split = model.error_split(ideal_at(27.0), ideal_at(80.0), 16)
    assert all(share == pytest.approx(0.0, abs=1e-9) for share in split.values())


def test_curvature_and_quantization_land_in_their_own_causes():
    at_trim, at_row = ideal_at(27.0), ideal_at(80.0)
    at_trim["capacitances"] = {16: ideal_matrix(cf=CF / 1.001)}
    at_trim["rotation_mean_v"] *= 1.001
    at_row["capacitances"] = at_trim["capacitances"]
    at_row["rotation_mean_v"] *= 1.001
    at_row["step_exact_v"] *= 1.01
    at_row["step_units_v"] *= 1.01
    split = model.error_split(at_trim, at_row, 16)
    assert split["quantization"] == pytest.approx(0.001 * TEMP_K, rel=1e-6)
    assert split["curvature"] == pytest.approx(0.01 * TEMP_K, rel=1e-6)
    assert split["ratio"] == pytest.approx(0.0, abs=1e-9)
    assert sum(split.values()) == pytest.approx(model.trimmed_error(at_row, 16), abs=1e-9)
    assert abs(split["rest"]) < 0.02
