"""Model bench: block runs at the row's corner and temperature, the transistor channel trimmed at
27 C and 1.2 V and read at the row's temperature, and the model at the transistor trim's code.

Benches share no results, so every block is simulated here through the header and the netlist that
signoff gives, each in its own ngspice run in the run folder's blocks/ folder.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model, reading, trim, trimmed

DECKS = {
    "sensor": "benches/model_sensor.sp",
    "units": "benches/model_units.sp",
    "amp": "benches/model_amp.sp",
    "ota": "benches/model_ota.sp",
    "rotation": "benches/model_rotation.sp",
    "noise": "benches/noise.sp",
}
NOMINAL_UNIT = 1e-6
STEPS = range(5)
CELLS_INCLUDE = re.compile(r"(?im)^\.include\s+\S*\.\./cells/\S+\s*$")


class Blocks:
    """Block runs of one corner, at any temperature and supply, in one run folder."""

    def __init__(self, root, folder, header, netlist):
        self.root, self.folder, self.header, self.netlist = root, Path(folder), header, Path(netlist)

    def deck(self, name, params, temp_c):
        """A block deck behind the header and netlist, with parameters set last and the temperature first."""
        path = self.root / DECKS[name]
        title, body = path.read_text().split("\n", 1)
        body = CELLS_INCLUDE.sub("", body)
        body = re.sub(r"(?m)^\.include\s+(\S+)\s*$", lambda match: trimmed.inlined(path.parent / match[1]), body)
        body = trimmed.linked(body.replace("$ROOT", str(self.root)), self.folder)
        if ".control" not in body:
            raise SystemExit(f"{DECKS[name]} has no control section")
        settings = " ".join(f"{key}={value!r}" if isinstance(value, str) else f"{key}={value:.9g}"
                            for key, value in params.items())
        before, after = body.split(".control", 1)
        lines = [title, f'.include "{self.header}"', f'.include "{self.netlist}"',
                 *(f'.include "{self.root / parent}"' for parent in trimmed.PARENTS), before]
        if settings:
            lines.append(f".param {settings}")
        lines += [".control", f"option temp={temp_c:g}", after]
        return "\n".join(lines)

    def run(self, name, label, params, temp_c):
        (self.folder / f"{label}.sp").write_text(self.deck(name, params, temp_c))
        log = trimmed.ngspice(self.folder, label)
        temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
        if not temps or any(abs(temp - temp_c) > 0.01 for temp in temps):
            raise SystemExit(f"the {label} run was simulated at {sorted(temps)} C, not {temp_c} C")
        return log

    # SENSOR AND UNIT SOURCES

    def sensor(self, label, currents, unit_current, temp_c, vdd):
        params = {"vdd": vdd, "unit_current": unit_current}
        for (node, half, step), value in currents.items():
            params[f"{node}{half}{step}"] = value
        log = self.run("sensor", label, params, temp_c)
        levels = {(node, int(half), int(step)): float(value)
                  for node, half, step, value in re.findall(r"(?m)^v (sensor|dump) (\d) (\d) = (\S+)", log)}
        steps = [float(value) for value in re.findall(r"(?m)^step 1 \d = (\S+)", log)]
        exact = re.findall(r"(?m)^step exact 1 = (\S+)", log)
        hold = re.findall(r"(?m)^v hold = (\S+)", log)
        if len(levels) != 20 or len(steps) != 5 or len(exact) != 1 or len(hold) != 1:
            raise SystemExit(f"the {label} run printed {len(levels)} of 20 levels, {len(steps)} of 5 steps "
                             f"and {len(hold)} of 1 hold level")
        levels["hold"] = float(hold[0])
        return levels, steps, float(exact[0])

    def sensor_step(self, temp_c, vdd, tag):
        """Sensor steps fed with the currents that the unit sources give at the sensor's two voltages."""
        nominal = {}
        for step in STEPS:
            nominal[("sensor", 0, step)], nominal[("dump", 0, step)] = NOMINAL_UNIT, 4 * NOMINAL_UNIT
            nominal[("sensor", 1, step)], nominal[("dump", 1, step)] = 4 * NOMINAL_UNIT, NOMINAL_UNIT
        levels, _, _ = self.sensor(f"sensor_nominal_{tag}", nominal, NOMINAL_UNIT, temp_c, vdd)

        params = {"vdd": vdd, "sensor_one": levels[("sensor", 0, 0)], "dump_one": levels[("dump", 0, 0)],
                  "sensor_four": levels[("sensor", 1, 0)], "dump_four": levels[("dump", 1, 0)]}
        log = self.run("units", f"units_{tag}", params, temp_c)
        currents = {(node, int(half), int(step)): float(value)
                    for node, half, step, value in re.findall(r"(?m)^i (sensor|dump) (\d) (\d) = (\S+)", log)}
        if len(currents) != 20 or min(currents.values()) <= 0:
            raise SystemExit(f"the units_{tag} run printed {len(currents)} of 20 currents, or one not positive")

        unit_current = float(np.mean([currents[("sensor", 0, step)] for step in STEPS]))
        fed, steps, exact = self.sensor(f"sensor_{tag}", currents, unit_current, temp_c, vdd)
        ratio = np.mean([currents[("sensor", 1, step)] / (4 * currents[("sensor", 0, step)]) for step in STEPS])
        middle = (levels[("sensor", 0, 0)] + levels[("sensor", 1, 0)]) / 2
        return {"step_units_v": float(np.mean(steps)), "step_exact_v": exact, "unit_current_a": unit_current,
                "ratio_error_ppm": float((ratio - 1) * 1e6), "sensor_middle_v": middle,
                "vbe_hold_v": fed["hold"]}

    # AMPLIFIER

    def amplifier(self, temp_c, vdd, codes, tag):
        """Capacitance matrices of the amplifier inputs over a run of codes."""
        first, last = min(codes), max(codes)
        log = self.run("amp", f"amp_{tag}_{first}_{last}", {"vdd": vdd, "first_code": first, "last_code": last}, temp_c)
        table, plate = {}, {}
        for row, node, code, value in re.findall(r"(?m)^q ([pn]) v(\w+) (\d+) = (\S+)", log):
            table.setdefault(int(code), {}).setdefault(row, {})[node] = float(value)
        for row, code, value in re.findall(r"(?m)^qvbe ([pn]) (\d+) = (\S+)", log):
            plate.setdefault(int(code), {})[row] = float(value)
        wanted = set(range(first, last + 1))
        if set(table) != wanted or any(len(table[code][row]) != len(model.NODES) for code in table for row in table[code]):
            raise SystemExit(f"the amp_{tag} run printed an incomplete capacitance matrix for codes {first} to {last}")
        if set(plate) != wanted or any(len(plate[code]) != len(model.INPUTS) for code in plate):
            raise SystemExit(f"the amp_{tag} run printed an incomplete sensor column with vbe high for codes {first} to {last}")
        for code in table:
            for row in model.INPUTS:
                table[code][row]["sensor_vbe"] = plate[code][row]
        return table

    def open_loop_gain(self, temp_c, vdd, tag):
        log = self.run("ota", f"ota_{tag}", {"vdd": vdd}, temp_c)
        found = re.findall(r"(?m)^open_loop_gain_db\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise SystemExit(f"the ota_{tag} run printed no open-loop gain")
        return float(found[0])

    # AMPLIFIER ROTATIONS AND NOISE

    def rotation(self, temp_c, vdd, code, middle, step, tag):
        """Mean of the amplifier's own rotation with a given sensor step."""
        label = f"rotation_{tag}_{'step' if step else 'still'}"
        self.run("rotation", label, {"vdd": vdd, "trim_code": code, "sensor_mid": middle, "sensor_step": step}, temp_c)
        wave = self.folder / f"{label}.txt"
        (self.folder / "rotation.txt").replace(wave)
        samples, _ = reading.rotation_samples(reading.read_wrdata(wave), vdd)
        return float(samples.mean())

    def output_noise(self, temp_c, vdd, tag):
        log = self.run("noise", f"noise_{tag}", {"vdd": vdd}, temp_c)
        found = re.findall(r"(?m)^output_rms_uv = (\S+)", log)
        if len(found) != 1:
            raise SystemExit(f"the noise_{tag} run printed no output noise")
        return float(found[0]) * 1e-6

    def parameters(self, temp_c, vdd, code, tag):
        """Every parameter of the model at one temperature and supply, the amplifier's rotations at code."""
        found = {"temp_c": temp_c, **self.sensor_step(temp_c, vdd, tag)}
        found["capacitances"] = self.amplifier(temp_c, vdd, [code], tag)
        found["open_loop_gain_db"] = self.open_loop_gain(temp_c, vdd, tag)
        found["rotation_code"], found["rotation_step_v"] = code, found["step_units_v"]
        found["offset_v"] = self.rotation(temp_c, vdd, code, found["sensor_middle_v"], 0.0, tag)
        found["rotation_mean_v"] = self.rotation(temp_c, vdd, code, found["sensor_middle_v"], found["step_units_v"], tag)
        return found

    def add_codes(self, parameters, codes, vdd, tag):
        missing = [code for code in codes if code not in parameters["capacitances"]]
        if missing:
            parameters["capacitances"].update(self.amplifier(parameters["temp_c"], vdd, missing, tag))


def report(name, value, digits=6):
    print(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {value}")


def main():
    root = Path.cwd()
    folder = Path(trimmed.environment("SIGNOFF_DIR"))
    header, netlist = trimmed.environment("SIGNOFF_HEADER"), Path(trimmed.environment("SIGNOFF_NETLIST"))
    temp_c, vdd = float(trimmed.environment("SIGNOFF_TEMP")), float(trimmed.environment("SIGNOFF_VDD"))

    # The block runs need no result of the transistor channel until the end, so they run beside it
    # in a folder of their own, one ngspice run at a time on each side.
    (folder / "blocks").mkdir(exist_ok=True)
    blocks = Blocks(root, folder / "blocks", header, netlist)
    with ThreadPoolExecutor(max_workers=1) as channel:
        transistor_run = channel.submit(trimmed.trimmed_error, root, folder, header, netlist, temp_c, vdd)

        # MODEL AT THE TRIM CONDITIONS, FOR ITS OWN PICK
        at_trim = blocks.parameters(trimmed.TRIM_TEMP_C, trimmed.TRIM_VDD, trim.MID_CODE, "trim")
        own = model.own_code(at_trim)

        # MODEL AT THE ROW
        # The amplifier's own rotations run at the model's pick, since the transistors' is not known yet.
        same = abs(temp_c - trimmed.TRIM_TEMP_C) < 0.01 and abs(vdd - trimmed.TRIM_VDD) < 1e-6
        at_row = at_trim if same else blocks.parameters(temp_c, vdd, own, "row")
        noise = blocks.output_noise(temp_c, vdd, "row")
        transistors = transistor_run.result()

    code = transistors["trim_code"]
    blocks.add_codes(at_row, [code, own], vdd, "row")
    blocks.add_codes(at_trim, [code], trimmed.TRIM_VDD, "trim")
    error = model.trimmed_error(at_row, code)
    factors = model.terms(at_row, code)
    capacitance = model.matrix(at_row, code)

    report("temp_c", temp_c, 2)
    report("trim_code", code)
    report("transistor_reading_at_trim_k", transistors["reading_at_trim_k"])
    report("transistor_error_c", transistors["error_c"])
    report("model_reading_at_trim_k", model.reading_k(at_trim, trim.MID_CODE))
    report("model_error_c", error)
    report("model_code", own)
    report("model_own_code_error_c", model.trimmed_error(at_row, own))
    report("ideality", factors["ideality"])
    report("unit_ratio_error_ppm", at_row["ratio_error_ppm"], 2)
    report("ratio_term", factors["ratio"], 8)
    report("gain", model.capacitive_gain(capacitance))
    report("feedback_pf", model.feedback_capacitance(capacitance) * 1e12)
    report("beta", model.feedback_factor(capacitance))
    report("open_loop_gain_db", at_row["open_loop_gain_db"], 2)
    report("loop_ppm", (factors["loop"] - 1) * 1e6, 2)
    report("droop_ppm", (factors["droop"] - 1) * 1e6, 2)
    report("offset_mk", factors["offset_k"] * 1e3, 4)
    for cause, share in model.error_split(at_trim, at_row, code).items():
        report(f"split_{cause}_c", share)
    report("reading_sigma_mk", model.noise_term(noise) * 1e3, 2)
    report("delta_c", error - transistors["error_c"])

    # VBE MODE
    # The constants are imported here, so that their generator can run the blocks without them.
    from . import vbe_constants
    vbe_error = model.vbe_trimmed_error(at_trim, at_row, code, vbe_constants)
    report("vbe_gain", model.vbe_gain(at_row, code))
    report("vbe_hold_v", at_row["vbe_hold_v"])
    report("v_b_model_v", model.vbe_level_v(at_row, code))
    report("v_b_transistor_v", transistors["v_b_v"])
    report("vbe_transistor_error_c", transistors["vbe_error_c"])
    report("vbe_model_error_c", vbe_error)
    report("vbe_delta_c", vbe_error - transistors["vbe_error_c"])


if __name__ == "__main__":
    sys.exit(main())
