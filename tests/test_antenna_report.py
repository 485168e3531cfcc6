import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "antenna"


def report(*paths):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "antenna_report.py"), *map(str, paths)],
                          capture_output=True, text=True)
    return done.returncode, done.stdout


def test_clean_report_passes():
    status, text = report(CASES / "clean.lyrdb")
    assert status == 0
    assert "clean" in text


def test_violations_fail_with_each_gate_and_its_worst_ratio():
    status, text = report(CASES / "two_gates.lyrdb")
    assert status == 1
    assert "3 violations" in text
    assert "Ant.b_Metal3: 2" in text and "Ant.b_Metal4: 1" in text
    # the gate with two violations is listed once, at its higher ratio, and ahead of the other
    lines = [line for line in text.splitlines() if "gate at" in line]
    assert len(lines) == 2
    assert lines[0].endswith("ratio 377") and lines[1].endswith("ratio 292")


def test_one_bad_report_among_clean_ones_fails():
    status, _ = report(CASES / "clean.lyrdb", CASES / "two_gates.lyrdb", CASES / "clean.lyrdb")
    assert status == 1


@pytest.mark.parametrize("name", ["garbled.lyrdb", "missing.lyrdb"])
def test_unreadable_report_fails(name):
    status, text = report(CASES / name)
    assert status == 1
    assert "unreadable" in text


def test_no_report_named_fails():
    status, _ = report()
    assert status != 0
