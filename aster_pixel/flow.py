import re
import sys
from pathlib import Path

WORK_HOME = Path("build/flow")
DESIGN = Path("ihp-sg13g2/sequencer/base")
CORNERS = ("slow", "fast")

PATH_TYPE = re.compile(r"^\s*Path Type: (max|min)\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ANTENNA_VIOLATIONS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.?\s*$")


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text, path, kind=float):
    try:
        return kind(text)
    except ValueError:
        raise ReportError(f"{path}: cannot read {text!r} as a number") from None


def worst_slacks(path):
    """Worst setup and hold slack of an OpenSTA report_checks report, in ns."""
    found = {"max": [], "min": []}
    side = None
    for line in read_text(path).splitlines():
        match = PATH_TYPE.match(line)
        if match:
            side = match.group(1)
            continue
        match = SLACK.match(line)
        if match:
            if side is None:
                raise ReportError(f"{path}: a slack comes before any path type")
            found[side].append(number(match.group(1), path))
    for side, slacks in found.items():
        if not slacks:
            raise ReportError(f"{path} holds no {side} path")
    return min(found["max"]), min(found["min"])


def violations(path):
    """Routing DRC after the last detailed route plus the antenna nets of the check that follows it."""
    route = antenna = None
    for line in read_text(path).splitlines():
        match = ROUTE_VIOLATIONS.search(line)
        if match:
            route, antenna = number(match.group(1), path, int), None
            continue
        match = ANTENNA_VIOLATIONS.search(line)
        if match and route is not None:
            antenna = number(match.group(1), path, int)
    if route is None:
        raise ReportError(f"{path} holds no count of routing violations")
    if antenna is None:
        raise ReportError(f"{path} holds no antenna check after the last detailed route")
    return route + antenna


def printed(path, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", read_text(path), re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"{path} holds {len(values)} lines '{name} = ...', not one")
    return number(values[0], path, int)


def figures(work_home=WORK_HOME):
    work_home = Path(work_home)
    reports = work_home / "reports" / DESIGN
    found = {}
    for corner in CORNERS:
        setup, hold = worst_slacks(reports / f"timing_{corner}.rpt")
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
    found["violations"] = violations(work_home / "logs" / DESIGN / "5_2_route.log")
    gate_log = work_home / "gate_level.log"
    if printed(gate_log, "cycles") <= 0:
        raise ReportError(f"{gate_log}: the gate-level bench checked no cycle")
    found["gate_failures"] = printed(gate_log, "failures")
    return found


def main(argv):
    try:
        found = figures(*argv[1:2])
    except ReportError as error:
        raise SystemExit(f"flow: {error}") from None
    for name in ("setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns"):
        print(f"{name} = {found[name]:.4f}")
    print(f"violations = {found['violations']}")
    print(f"gate_failures = {found['gate_failures']}")


if __name__ == "__main__":
    main(sys.argv)
