import shutil
from pathlib import Path

import pytest

from aster_pixel import flow

CASES = Path(__file__).parent / "cases" / "flow"


def work_home(folder, slow="timing_worst_first.rpt", fast="timing_worst_last.rpt", route="route.log",
              gate_level="gate_level.log"):
    """A flow folder laid out as ORFS and flow/run.sh leave it, filled with the typed excerpts."""
    reports = folder / "reports" / flow.DESIGN
    logs = folder / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, target in ((slow, reports / "timing_slow.rpt"), (fast, reports / "timing_fast.rpt"),
                         (route, logs / "5_2_route.log"), (gate_level, folder / "gate_level.log")):
        if name is not None:
            shutil.copy(CASES / name, target)
    return folder


def test_known_answer(tmp_path, capsys):
    flow.main(["flow", str(work_home(tmp_path))])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {
        "setup_slack_slow_ns": "5997.9517",
        "setup_slack_fast_ns": "5997.9517",
        "hold_slack_slow_ns": "0.4015",
        "hold_slack_fast_ns": "-0.0546",
        "violations": "2",
        "gate_failures": "2",
    }


@pytest.mark.parametrize("name", ["timing_worst_first.rpt", "timing_worst_last.rpt"])
def test_worst_slack_in_either_order(name):
    setup, _ = flow.worst_slacks(CASES / name)
    assert setup == pytest.approx(5997.9517)


def test_worst_hold_slack_is_the_violated_one():
    assert flow.worst_slacks(CASES / "timing_worst_first.rpt")[1] == pytest.approx(0.4015)
    assert flow.worst_slacks(CASES / "timing_worst_last.rpt")[1] == pytest.approx(-0.0546)


def test_violations_count_after_the_last_route():
    assert flow.violations(CASES / "route.log") == 2


@pytest.mark.parametrize("layout, message", [
    ({"slow": None}, "timing_slow.rpt is missing"),
    ({"route": None}, "5_2_route.log is missing"),
    ({"gate_level": None}, "gate_level.log is missing"),
    ({"fast": "timing_garbled.rpt"}, "cannot read '5997.95#17'"),
    ({"slow": "timing_no_hold.rpt"}, "holds no min path"),
    ({"route": "route_no_antenna.log"}, "no antenna check after the last detailed route"),
    ({"gate_level": "gate_level_cut.log"}, "0 lines 'cycles = ...'"),
])
def test_missing_or_garbled_report_fails(tmp_path, capsys, layout, message):
    with pytest.raises(SystemExit, match=message):
        flow.main(["flow", str(work_home(tmp_path, **layout))])
    assert capsys.readouterr().out == ""
