"""Time of every bench and check of signoff runs, from their run folders: python3 doc/run_times.py FOLDER...

Each FOLDER is a signoff output folder (build/signoff/NAME). A run is a folder that holds a
*.log.cmd file, and its time is the span from its first written file to its last, which for a
single-thread ngspice run on a core of its own is its CPU time. Runs under faults/NAME count for
the fault. The checks' own seconds come from report.json, where checks that took no time are left
out; a folder without one fails.
"""

import json
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    stamps = [entry.lstat().st_mtime for entry in folder.iterdir() if entry.is_file() or entry.is_symlink()]
    return max(stamps) - min(stamps)


def owner(run, top):
    """Bench or fault that a run folder belongs to."""
    parts = run.relative_to(top).parts
    if parts[0] == "faults":
        return f"fault {parts[1]}"
    if parts[0] == "spec" and len(parts) > 2:
        return parts[1]
    return parts[0]


def config_times(top):
    report = top / "report.json"
    if not report.is_file():
        raise SystemExit(f"{report} is missing: the run did not finish")
    checks = {name: check["seconds"] for name, check in json.loads(report.read_text())["checks"].items()
              if check.get("seconds")}
    times = defaultdict(list)
    for run in sorted({command.parent for command in top.rglob("*.log.cmd")}):
        times[owner(run, top)].append(run_seconds(run))
    return checks, dict(times)


def table(folders):
    lines = ["| Configuration | Bench or fault | Runs | Run time (s) | Longest run (s) |", "|---|---|---|---|---|"]
    checks_lines = ["| Configuration | Check | Wall-clock time (s) |", "|---|---|---|"]
    total = 0.0
    for top in folders:
        checks, times = config_times(top)
        for name, spans in sorted(times.items(), key=lambda item: -sum(item[1])):
            lines.append(f"| {top.name} | {name} | {len(spans)} | {sum(spans):.0f} | {max(spans):.0f} |")
            total += sum(spans)
        for name, seconds in checks.items():
            checks_lines.append(f"| {top.name} | {name} | {seconds:.0f} |")
    lines.append(f"| all | | | {total:.0f} | |")
    return lines + [""] + checks_lines


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 doc/run_times.py build/signoff/NAME ...")
    folders = [Path(name) for name in argv[1:]]
    for folder in folders:
        if not folder.is_dir():
            raise SystemExit(f"{folder} is no signoff output folder")
    print("\n".join(table(folders)))


if __name__ == "__main__":
    main(sys.argv)
