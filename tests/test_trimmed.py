from pathlib import Path

import pytest

from aster_pixel import trimmed

ROOT = Path(__file__).resolve().parent.parent


def test_rotation_follows_the_channel_rotation():
    analysis = trimmed.rotation_analysis(ROOT)
    assert [line.split()[0] for line in analysis][-1] == "tran"
    assert analysis[-1].split()[2] == "131u"


@pytest.mark.parametrize("control", ["", "optran 0 0 0 100n 50u 0\n", "tran 1n 1u\noptran 0 0 0 1n 1u 0\n",
                                     "tran 1n 1u\ntran 100n 131u\n"])
def test_rotation_without_its_analysis_fails(tmp_path, control):
    (tmp_path / "benches").mkdir()
    (tmp_path / trimmed.ROTATION).write_text(f"channel\n.control\n{control}.endc\n.end\n")
    with pytest.raises(SystemExit):
        trimmed.rotation_analysis(tmp_path)


def test_rotation_keeps_its_operating_point_option(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / trimmed.ROTATION).write_text("channel\n.control\noptran 0 0 0 100n 50u 0\ntran 100n 131u\n.endc\n.end\n")
    assert trimmed.rotation_analysis(tmp_path) == ["optran 0 0 0 100n 50u 0", "tran 100n 131u"]


def fake_ngspice(outcomes):
    """Stands in for ngspice: each call writes the next log and fails where it holds an error."""
    calls = []

    def run(folder, name):
        calls.append((folder / f"{name}.sp").read_text())
        log = outcomes[len(calls) - 1]
        (folder / f"{name}.log").write_text(log)
        if "Error" in log:
            raise SystemExit(f"ngspice failed in the {name} run")
        return log
    return run, calls


GOOD_LOG = "Doing analysis at TEMP = 80.0\n@n.xdut.xm1.nsg13_lv_nmos[delvto] = 0.001\n"
ANALYSIS = ["tran 100n 151u 0 1u"]
PROBES = ["@n.xdut.xm1.nsg13_lv_nmos[delvto]"]


def test_failed_operating_point_runs_again_from_a_transient_one(tmp_path, monkeypatch):
    failed = "Error: The operating point could not be simulated successfully.\n"
    run, calls = fake_ngspice([failed, GOOD_LOG])
    monkeypatch.setattr(trimmed, "ngspice", run)
    _, temp, drawn, fallback = trimmed.simulate(tmp_path, "read", "* circuit", ".param vdd=1.08", 80.0, PROBES, ANALYSIS)
    assert (temp, drawn, fallback) == (80.0, ["0.001"], 1)
    assert trimmed.TRANSIENT_OPERATING_POINT not in calls[0]
    assert trimmed.TRANSIENT_OPERATING_POINT in calls[1] and "tran 100n 151u 0 1u" in calls[1]
    assert (tmp_path / "read_stepping.log").read_text() == failed


def test_converged_run_is_not_repeated(tmp_path, monkeypatch):
    run, calls = fake_ngspice([GOOD_LOG])
    monkeypatch.setattr(trimmed, "ngspice", run)
    assert trimmed.simulate(tmp_path, "read", "* circuit", "", 80.0, PROBES, ANALYSIS)[3] == 0
    assert len(calls) == 1


@pytest.mark.parametrize("logs", [["Error: timestep too small at 30 us\n"],
                                  ["Error: The operating point could not be simulated successfully.\n",
                                   "Error: The operating point could not be simulated successfully.\n"]])
def test_other_failures_and_a_second_failure_stop_the_bench(tmp_path, monkeypatch, logs):
    run, _ = fake_ngspice(logs)
    monkeypatch.setattr(trimmed, "ngspice", run)
    with pytest.raises(SystemExit):
        trimmed.simulate(tmp_path, "read", "* circuit", "", 80.0, PROBES, ANALYSIS)
