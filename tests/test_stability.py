import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aster_pixel import posts, stability

CASES = Path(__file__).parent / "cases"


def two_pole(gain, first_hz, second_hz, frequency):
    return gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))


def known_margin(gain, first_hz, second_hz):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(gain, first_hz, second_hz, middle)) > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first_hz) + math.atan(low / second_hz)), low


FREQUENCY = np.logspace(0, 9, 361)


def test_analytic_two_pole():
    margin, crossover = stability.phase_margin(FREQUENCY, two_pole(1000, 1e3, 2e6, FREQUENCY))
    assert (margin, crossover) == pytest.approx(known_margin(1000, 1e3, 2e6), rel=2e-3)


def test_low_loop_gain_at_dc():
    # |T| is 0.5 at DC, rises through 1 near 173 Hz with 239 degrees of margin, and falls through
    # it near 50 MHz with 180 + atan(5e5) - atan(5e3) - atan(50) = 91.16 degrees.
    frequency = np.logspace(0, 9, 721)
    ratio = 0.5 * (1 + 1j * frequency / 100) / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e6))
    margin, crossover = stability.phase_margin(frequency, ratio)
    assert margin == pytest.approx(91.16, abs=0.1)
    assert crossover == pytest.approx(5.0e7, rel=0.01)


def test_no_crossing_fails():
    with pytest.raises(ValueError, match="never"):
        stability.phase_margin(FREQUENCY, np.full(FREQUENCY.size, 0.5 + 0j))


def test_positive_feedback_fails():
    with pytest.raises(ValueError, match="negative feedback"):
        stability.phase_margin(FREQUENCY, -two_pole(1000, 1e3, 2e6, FREQUENCY))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_tian_probe_on_two_pole_loop(tmp_path):
    subprocess.run(["ngspice", "-b", str(CASES / "two_pole_loop.sp")], cwd=tmp_path, check=True, capture_output=True)
    margin, _ = stability.phase_margin(*stability.read_return_ratio(tmp_path / "loop_two_pole.txt"))
    # gm1 r1 gm2 (r2 || rl) = 1000, poles at 1 kHz and 2 MHz, as the case's parameters give
    assert margin == pytest.approx(known_margin(1000, 1e3, 2e6)[0], abs=0.3)


def write_loop(path, gain, first_hz, second_hz):
    ratio = two_pole(gain, first_hz, second_hz, FREQUENCY)
    np.savetxt(path, np.column_stack([FREQUENCY, ratio.real, ratio.imag]))


@pytest.mark.parametrize("lower", ["loop_dm_hold0.txt", "loop_dm_hold1.txt", "loop_cm_hold0.txt", "loop_cm_hold1.txt"])
def test_lower_margin_of_each_loop_is_reported(tmp_path, capsys, lower):
    for name in ("loop_dm_hold0.txt", "loop_dm_hold1.txt", "loop_cm_hold0.txt", "loop_cm_hold1.txt"):
        write_loop(tmp_path / name, 1000, 1e3, 0.5e6 if name == lower else 5e6)
    posts.margins(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    low, high = known_margin(1000, 1e3, 0.5e6)[0], known_margin(1000, 1e3, 5e6)[0]
    assert float(printed["pm_dm_deg"]) == pytest.approx(low if "dm" in lower else high, abs=0.1)
    assert float(printed["pm_cm_deg"]) == pytest.approx(low if "cm" in lower else high, abs=0.1)


def test_garbled_loop_file_fails(tmp_path):
    (tmp_path / "loop.txt").write_text("1 2\n3 4\n")
    with pytest.raises(ValueError):
        stability.read_return_ratio(tmp_path / "loop.txt")
