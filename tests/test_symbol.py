import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "aster_pixel_symbol.sch"
SYMBOL = ROOT / "cells" / "aster_pixel.sym"
RCFILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
OUTPUTS = {"outp", "outn"}
SUPPLIES = {"vdd", "vss"}


def subckt_ports():
    text = (ROOT / "cells" / "aster_pixel.spice").read_text()
    match = re.search(r"^\.subckt\s+aster_pixel\s+(.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL)
    assert match, "cells/aster_pixel.spice has no .subckt aster_pixel line"
    return match.group(1).replace("\n+", " ").split()


def netlist(folder):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on the PATH, so the symbol cannot be checked"
    assert RCFILE.is_file(), f"{RCFILE} does not exist"

    # The kit's xschemrc sources files under $PDK_ROOT/$PDK, so PDK must name this kit
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", XSCHEM_USER_LIBRARY_PATH=str(ROOT / "cells"))
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE), "-o", str(folder), "-N", "symbol.spice", str(CASE)]
    subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True, check=True)
    return (folder / "symbol.spice").read_text()


def test_instance_ports_follow_subckt(tmp_path):
    text = netlist(tmp_path)
    instances = [line.split() for line in text.splitlines() if line.lower().startswith("x")]
    assert len(instances) == 1, f"expected one instance, found {len(instances)}"
    assert instances[0][-1] == "aster_pixel"
    assert instances[0][1:-1] == subckt_ports()

    # The macro is defined by its SPICE file, never by an empty subcircuit from xschem
    assert not [line for line in text.lower().splitlines() if line.split()[:2] == [".subckt", "aster_pixel"]]
    assert f".include {ROOT / 'cells' / 'aster_pixel.spice'}" in text


def test_pin_directions():
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}", SYMBOL.read_text(), re.MULTILINE)
    assert [name for name, _ in pins] == subckt_ports()
    for name, direction in pins:
        expected = "out" if name in OUTPUTS else "inout" if name in SUPPLIES else "in"
        assert direction == expected, f"pin {name} is {direction}, not {expected}"
