import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("run_times", ROOT / "doc" / "run_times.py")
run_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_times)


def make_run(folder, start, seconds):
    folder.mkdir(parents=True)
    for name, stamp in (("run.log.cmd", start), ("run.sp", start), ("run.log", start + seconds)):
        path = folder / name
        path.write_text(name)
        os.utime(path, (stamp, stamp))


def make_config(top, runs, checks=None):
    top.mkdir(parents=True, exist_ok=True)
    (top / "report.json").write_text(json.dumps({"checks": checks or {"spec": {"seconds": 12.5}}}))
    for relative, seconds in runs:
        make_run(top / relative, 1_000_000.0, seconds)


@pytest.mark.parametrize("order", [(30, 120), (120, 30)])
def test_runs_add_up_by_bench_and_the_longest_is_kept(tmp_path, order):
    top = tmp_path / "channel"
    make_config(top, [("spec/trimmed/tt_a", order[0]), ("spec/trimmed/tt_b", order[1]), ("spec/noise/tt", 7)])
    checks, times = run_times.config_times(top)
    assert checks == {"spec": 12.5}
    assert sorted(times["trimmed"]) == [30, 120]
    assert times["noise"] == [7]
    line = next(line for line in run_times.table([top]) if "| trimmed |" in line)
    assert "| 2 | 150 | 120 |" in line


def test_fault_runs_count_for_their_fault(tmp_path):
    top = tmp_path / "channel"
    make_config(top, [("faults/rx_length/run/spec/r1_ideality/tt", 4), ("spec/r1_ideality/tt", 2)])
    _, times = run_times.config_times(top)
    assert times == {"fault rx_length": [4], "r1_ideality": [2]}


def test_a_run_without_its_report_fails(tmp_path):
    top = tmp_path / "channel"
    make_run(top / "spec/noise/tt", 1_000_000.0, 5)
    with pytest.raises(SystemExit):
        run_times.config_times(top)


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        run_times.main(["run_times.py", str(tmp_path / "nothing")])
