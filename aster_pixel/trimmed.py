"""Trimmed-error bench: a frame at 27 C and 1.2 V at the mid code, the trim, and a frame at the
row's temperature and supply with the trimmed code, on one mismatch draw.

Both frames run in the VBE mode, so the same samples give the delta VBE reading, trimmed by its code,
and the VBE mode's ratiometric reading, trimmed by its weight and correction. Each is read once with
an exact ADC reference and once with the reference at vdd/2. `python3 -m aster_pixel.trimmed delta`
runs the specification's six-period frame and reads delta VBE alone.

Icarus cannot be restarted inside one ngspice session, so the two frames are two ngspice runs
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
PERIOD_US = 20
# A mismatch sample at ss_cold and 80 C failed every stepping method and ngspice's own transient
# fallback from where they left it, but converged through a transient operating point from the start.
TRANSIENT_OPERATING_POINT = "optran 0 0 0 100n 50u 0"
OPERATING_POINT_FAILED = re.compile(r"The operating point could not be simulated successfully")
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


def rotation_analysis(root, vbe_mode=False):
    """The channel rotation's analysis lines (a transient, after any operating-point option), so both
    benches run one rotation alike. The VBE mode's frame runs one period longer."""
    lines = re.findall(r"(?m)^(?:optran|tran)\s.*$", (root / ROTATION).read_text())
    kinds = [line.split()[0] for line in lines]
    if kinds.count("tran") != 1 or kinds[-1] != "tran":
        raise SystemExit(f"{ROTATION} holds no single tran line after its operating-point options")
    if vbe_mode:
        words = lines[-1].split()
        stop = re.fullmatch(r"(\d+(?:\.\d+)?)u", words[2]) if len(words) > 2 else None
        if not stop:
            raise SystemExit(f"the tran line of {ROTATION} gives no stop time in microseconds")
        words[2] = f"{float(stop[1]) + PERIOD_US:g}u"
        lines[-1] = " ".join(words)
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
    """One frame's run. Where its operating point fails, the run is made again with a transient operating
    point from the start, and the first log is kept as NAME_stepping.log."""
    def run(lines):
        control = [".control"]
        if temp_c is not None:
            control.append(f"option temp={temp_c}")
        control += ["save v(clk) v(hold) v(vbe) v(outp) v(outn)", *lines,
                    *(f"print {probe}" for probe in probes),
                    "set wr_singlescale", "set wr_vecnames",
                    f"wrdata {name}.txt v(clk) v(hold) v(vbe) v(outp) v(outn)", ".endc"]
        (folder / f"{name}.sp").write_text("\n".join([f"{name} rotation of the trimmed-error bench", circuit, params,
                                                       *control, ".end", ""]))
        return ngspice(folder, name)

    fallback = 0
    try:
        log = run(analysis)
    except SystemExit:
        if not OPERATING_POINT_FAILED.search((folder / f"{name}.log").read_text()):
            raise
        (folder / f"{name}.log").replace(folder / f"{name}_stepping.log")
        fallback = 1
        log = run([TRANSIENT_OPERATING_POINT, *(line for line in analysis if not line.startswith("optran"))])
    temps = re.findall(r"Doing analysis at TEMP = (\S+)", log)
    drawn = re.findall(r"(?m)^@n\.\S+ = (\S+)", log)
    if len(temps) != 1 or len(drawn) != len(probes):
        raise SystemExit(f"the {name} run printed {len(temps)} analyses and {len(drawn)} of {len(probes)} draws")
    return folder / f"{name}.txt", float(temps[0]), drawn, fallback


def channel_circuit(root, folder, header, netlist):
    """The channel's deck lines ahead of the analysis, and the MOS draws that both runs print."""
    parents = [root / name for name in PARENTS]
    probes = mos_paths([netlist.read_text(), *(path.read_text() for path in parents)])
    circuit = "\n".join([f'.include "{header}"', f'.include "{netlist}"',
                         *(f'.include "{path}"' for path in parents), fixture(root, folder)])
    return circuit, probes


def frame_levels(wave, vdd, vbe_mode):
    """V_delta and V_B (None in the six-period frame) of a frame, from its samples with an exact
    reference and with the reference at vdd/2."""
    found = {}
    data = reading.read_wrdata(wave)
    if vbe_mode:
        vbe_samples, samples, _ = reading.vbe_frame_samples(data, vdd)
    else:
        samples, _ = reading.rotation_samples(data, vdd)
        vbe_samples = None
    for reference, tag in ((reading.REFERENCE_V, ""), (vdd / 2, "_vdd2")):
        delta = reading.with_reference(samples, reference)
        found[f"reading{tag}_k"] = reading.read_temperature(delta)
        found[f"v_delta{tag}"] = float(delta.mean())
        found[f"v_b{tag}"] = None if vbe_samples is None else reading.vbe_level(reading.with_reference(vbe_samples, reference))
    return found


def trimmed_error(root, folder, header, netlist, temp_c, vdd, vbe_mode=True, design=None):
    """Frame at the trim conditions, the trims, and a frame at temp_c and vdd with the trimmed code."""
    circuit, probes = channel_circuit(root, folder, header, netlist)
    analysis = rotation_analysis(root, vbe_mode)
    mode = int(vbe_mode)
    wave, trim_temp, trim_draw, trim_fallback = simulate(folder, "trim", circuit,
                                          f".param vdd={TRIM_VDD} trim_code={trim.MID_CODE} vbe_mode={mode}",
                                          TRIM_TEMP_C, probes, analysis)
    before = frame_levels(wave, TRIM_VDD, vbe_mode)
    reference_k = TRIM_TEMP_C + reading.KELVIN_OFFSET
    code = trim.trim_code(before["reading_k"], reference_k)

    wave, read_temp, read_draw, read_fallback = simulate(folder, "read", circuit, f".param vdd={vdd} trim_code={code} vbe_mode={mode}",
                                          temp_c, probes, analysis)
    if trim_draw != read_draw:
        raise SystemExit("the trim run and the reading run drew different mismatch")
    if abs(trim_temp - TRIM_TEMP_C) > 0.01 or abs(read_temp - temp_c) > 0.01:
        raise SystemExit(f"the runs were simulated at {trim_temp} C and {read_temp} C, not {TRIM_TEMP_C} C and {temp_c} C")
    after = frame_levels(wave, vdd, vbe_mode)
    true_k = temp_c + reading.KELVIN_OFFSET
    found = {"trim_temp_c": trim_temp, "read_temp_c": read_temp, "reading_at_trim_k": before["reading_k"],
             "trim_code": code, "reading_k": after["reading_k"], "error_c": after["reading_k"] - true_k,
             "error_vdd2_c": after["reading_vdd2_k"] - true_k, "transient_operating_points": trim_fallback + read_fallback}
    if vbe_mode:
        if design is None:
            # Imported here, so that the generator of these constants runs without them.
            from . import vbe_constants as design
        # The tester reads the trim frame with an exact reference, which vdd/2 equals at 1.2 V.
        weight, correction = trim.vbe_trim(before["v_delta"], before["v_b"], reference_k, design)
        untrimmed = reading.ratio_temperature(before["v_delta"], before["v_b"], design.ALPHA, design.ALPHA, design)
        found.update({"v_delta_at_trim_v": before["v_delta"], "v_b_at_trim_v": before["v_b"],
                      "vbe_untrimmed_at_trim_c": untrimmed - reference_k, "vbe_weight": weight,
                      "vbe_correction": correction, "v_delta_v": after["v_delta"], "v_b_v": after["v_b"]})
        for tag in ("", "_vdd2"):
            kelvin = reading.ratio_temperature(after[f"v_delta{tag}"], after[f"v_b{tag}"], weight, correction, design)
            found[f"vbe_error{tag}_c"] = kelvin - true_k
    return found


def main():
    modes = {"vbe": True, "delta": False}
    if len(sys.argv) > 2 or (len(sys.argv) == 2 and sys.argv[1] not in modes):
        raise SystemExit("usage: python3 -m aster_pixel.trimmed [vbe|delta]")
    vbe_mode = modes[sys.argv[1] if len(sys.argv) == 2 else "vbe"]
    temp_c, vdd = float(environment("SIGNOFF_TEMP")), float(environment("SIGNOFF_VDD"))
    found = trimmed_error(Path.cwd(), Path(environment("SIGNOFF_DIR")), environment("SIGNOFF_HEADER"),
                          Path(environment("SIGNOFF_NETLIST")), temp_c, vdd, vbe_mode)
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}" if abs(value) >= 1e-3 or value == 0
              else f"{name} = {value:.6e}")
    print(f"within_1p5c = {int(abs(found['error_c']) <= 1.5)}")


if __name__ == "__main__":
    sys.exit(main())
