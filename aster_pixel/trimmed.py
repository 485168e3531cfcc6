"""Trimmed-error bench: a rotation at 27 C and 1.2 V at the mid code, the trim, and a rotation
at the row's temperature and supply with the trimmed code, on one mismatch draw.

Icarus cannot be restarted inside one ngspice session, so the two rotations are two ngspice runs
of the same netlist and seed. Both print every MOS instance's drawn threshold shift, and the
bench fails unless the two draws are identical.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import reading, trim

TRIM_TEMP_C = 27.0
TRIM_VDD = 1.2
PARENTS = ("cells/aster_pixel.spice",)
FIXTURES = ("benches/channel_top.inc", "benches/top_wires.inc")
ROTATION = "benches/channel_rotation.inc"
TOP = ("xdut", "aster_pixel")
MOS = re.compile(r"sg13_lv_[np]mos")
ERRORS = re.compile(r"(?im)^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted|.*interrupted due to error)")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set; this bench runs under signoff")
    return value


def subcircuits(texts):
    """{name: [instance lines]} of every .subckt, with continuation lines joined."""
    found, current = {}, None
    for text in texts:
        for line in re.sub(r"\n\+", " ", text).split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = found.setdefault(words[1].lower(), [])
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                current.append([word.lower() for word in words if "=" not in word])
    return found


def mos_paths(texts):
    """Hierarchical names of every MOS instance under the channel, with their kit device."""
    cells = subcircuits(texts)
    paths, todo = [], [TOP]
    while todo:
        path, cell = todo.pop()
        if cell not in cells:
            raise SystemExit(f"the subcircuit {cell} is not in the netlist")
        for words in cells[cell]:
            child = f"{path}.{words[0]}"
            if MOS.fullmatch(words[-1]):
                paths.append(f"@n.{child}.n{words[-1]}[delvto]")
            elif words[-1] in cells:
                todo.append((child, words[-1]))
    if not paths:
        raise SystemExit("no MOS device was found under the channel")
    return sorted(paths)


def inlined(path):
    return re.sub(r"(?m)^\.include\s+(\S+)\s*$", lambda match: inlined(path.parent / match[1]), path.read_text())


def linked(text, folder):
    """Deck text with the cosimulated logic linked into the run folder."""
    for index, target in enumerate(re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', text)):
        # ngspice lowers the case of this path, so the file is linked under a plain name.
        link = folder / f"cosim{index}.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(Path(target).resolve())
        text = text.replace(f'"{target}"', f'"./{link.name}"')
    return text


def fixture(root, folder):
    """The channel's fixture and top-level wires with their includes inlined, and the cosimulated logic
    linked into the run folder."""
    text = "\n".join(inlined(root / name) for name in FIXTURES)
    return linked(text.replace("$ROOT", str(root)), folder)


def rotation_analysis(root):
    """The channel rotation's analysis lines (a transient, after any operating-point option), so both
    benches run one rotation alike."""
    lines = re.findall(r"(?m)^(?:optran|tran)\s.*$", (root / ROTATION).read_text())
    kinds = [line.split()[0] for line in lines]
    if kinds.count("tran") != 1 or kinds[-1] != "tran":
        raise SystemExit(f"{ROTATION} holds no single tran line after its operating-point options")
    return lines


def ngspice(folder, name):
    """Runs NAME.sp in batch in the folder, keeps its log as NAME.log, and fails on any error."""
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or ERRORS.search(log):
        raise SystemExit(f"ngspice failed in the {name} run; see {folder / name}.log")
    return log


def simulate(folder, name, circuit, params, temp_c, probes, analysis):
    deck = folder / f"{name}.sp"
    control = [".control"]
    if temp_c is not None:
        control.append(f"option temp={temp_c}")
    control += ["save v(clk) v(hold) v(outp) v(outn)", *analysis,
                *(f"print {probe}" for probe in probes),
                "set wr_singlescale", "set wr_vecnames",
                f"wrdata {name}.txt v(clk) v(hold) v(outp) v(outn)", ".endc"]
    deck.write_text("\n".join([f"{name} rotation of the trimmed-error bench", circuit, params, *control, ".end", ""]))
    log = ngspice(folder, name)
    temps = re.findall(r"Doing analysis at TEMP = (\S+)", log)
    drawn = re.findall(r"(?m)^@n\.\S+ = (\S+)", log)
    if len(temps) != 1 or len(drawn) != len(probes):
        raise SystemExit(f"the {name} run printed {len(temps)} analyses and {len(drawn)} of {len(probes)} draws")
    return folder / f"{name}.txt", float(temps[0]), drawn


def channel_circuit(root, folder, header, netlist):
    """The channel's deck lines ahead of the analysis, and the MOS draws that both runs print."""
    parents = [root / name for name in PARENTS]
    probes = mos_paths([netlist.read_text(), *(path.read_text() for path in parents)])
    circuit = "\n".join([f'.include "{header}"', f'.include "{netlist}"',
                         *(f'.include "{path}"' for path in parents), fixture(root, folder)])
    return circuit, probes


def trimmed_error(root, folder, header, netlist, temp_c, vdd):
    """Rotation at the trim conditions, the trim, and a rotation at temp_c and vdd with that code."""
    circuit, probes = channel_circuit(root, folder, header, netlist)
    analysis = rotation_analysis(root)
    wave, trim_temp, trim_draw = simulate(folder, "trim", circuit, f".param vdd={TRIM_VDD} trim_code={trim.MID_CODE}",
                                          TRIM_TEMP_C, probes, analysis)
    before = reading.read_temperature(reading.rotation_samples(reading.read_wrdata(wave), TRIM_VDD)[0])
    code = trim.trim_code(before, TRIM_TEMP_C + reading.KELVIN_OFFSET)

    wave, read_temp, read_draw = simulate(folder, "read", circuit, f".param vdd={vdd} trim_code={code}", temp_c,
                                          probes, analysis)
    if trim_draw != read_draw:
        raise SystemExit("the trim run and the reading run drew different mismatch")
    if abs(trim_temp - TRIM_TEMP_C) > 0.01 or abs(read_temp - temp_c) > 0.01:
        raise SystemExit(f"the runs were simulated at {trim_temp} C and {read_temp} C, not {TRIM_TEMP_C} C and {temp_c} C")
    after = reading.read_temperature(reading.rotation_samples(reading.read_wrdata(wave), vdd)[0])
    return {"trim_temp_c": trim_temp, "read_temp_c": read_temp, "reading_at_trim_k": before, "trim_code": code,
            "reading_k": after, "error_c": after - (temp_c + reading.KELVIN_OFFSET)}


def main():
    temp_c, vdd = float(environment("SIGNOFF_TEMP")), float(environment("SIGNOFF_VDD"))
    found = trimmed_error(Path.cwd(), Path(environment("SIGNOFF_DIR")), environment("SIGNOFF_HEADER"),
                          Path(environment("SIGNOFF_NETLIST")), temp_c, vdd)
    print(f"trim_temp_c = {found['trim_temp_c']:g}")
    print(f"read_temp_c = {found['read_temp_c']:g}")
    print(f"reading_at_trim_k = {found['reading_at_trim_k']:.6f}")
    print(f"trim_code = {found['trim_code']}")
    print(f"reading_k = {found['reading_k']:.6f}")
    print(f"error_c = {found['error_c']:.6f}")
    print(f"within_1p5c = {int(abs(found['error_c']) <= 1.5)}")


if __name__ == "__main__":
    sys.exit(main())
