# Aster-pixel

Aster-pixel is a temperature-sensing channel for CMOS image sensors, a hard macro in IHP SG13G2. Copies sit in the pixel array and feed the column ADCs, so that the imager can correct dark signal and conversion gain as the die heats. After one gain trim at 27 °C the channel is specified to read within ±1.0 °C from −20 to 80 °C on a 1.08 to 1.32 V supply.

One npn13G2, collector tied to base, is biased alternately by one and by four equal unit currents. Its VBE steps by (kT/q)·ln 4, about 119 µV/K, every half clock period, and the step itself chops the signal. The single unit rotates through five sources (dynamic element matching), so unit mismatch averages out over one rotation. A capacitive-feedback amplifier with a gain of 12 amplifies the step, an rppd of about 600 kΩ on each output and the ADC load behind it limit the output noise band, an output chopper demodulates the step into the column ADC, and the mean of the ten samples of one rotation, divided by 6·(k/q)·ln 4 = 716.7 µV/K, is the temperature in kelvin. A cross resistor Rx between the sensor and a matched dump npn cancels the drift of the npn's ideality with temperature. The single-BJT, ratiometric-current technique follows *Compensation for Process and Temperature Dependency in a CMOS Image Sensor* (S. Xie and A. Theuwissen, Sensors 19(4), 2019), Section 2.3.

![aster_pixel layout](doc/aster_pixel_layout.png)

The whole macro is drawn, 432.0 × 292.0 µm (126,122 µm²), by `make layout` (pictured by `make layout-plot`, at fca8c39). amp_core takes the upper right, with its MIM array to the west and the OTA over the output cell to the east. The unit sources lie under it, and the sensor sits west of the input capacitors, level with amp_core's sensor pin, so that the shielded sensor line is short. The pins leave the south edge on Metal3, hold leaves the east edge on Metal4, and vdd and vss run as Metal4 straps along the south edge. Magic writes the LEF abstract, `build/layout/aster_pixel.lef`, beside the GDS; neither is committed.

| Block | Bounding box (µm) | Area (µm²) | Share of the macro |
|---|---|---|---|
| amp_core | 374.2 × 215.2 | 80,518 | 63.8 % |
| unit_sources | 233.6 × 65.6 | 15,324 | 12.2 % |
| sensor | 32.1 × 49.9 | 1,601 | 1.3 % |
| top-level wiring, straps and spacing | | 28,679 | 22.7 % |
| aster_pixel | 432.0 × 292.0 | 126,122 | |

```
            iref          vdd                                         vcm  trim[4:0]
             |             |                                           |      |
        +----v-------------v----+  sensor   +----------------------------------------------+
        | unit_sources           |--------->| amp_core                                      |
        | 5 cascoded PMOS units, |  dump    |  Cin --> ota --aop/aon--> chopper --> outp/outn --> ADC 1 pF/side
        | steering pairs, mirror |--+       |  Cin -->  ^  \--> trim_bank x2 (Cf) --+        |
        +---^-------------+------+  |       |           cmc <-- cmfb <-- aop/aon             |
            | steer[4:0]  | ibias   |       +-------------------------------^------^--------+
        +---+---------+   +-------------------------------------------- ibias   chop, hold
        | sequencer   |-- chop, hold --------------------------------------------+
        +---^---------+       +--------------------------+
            clk, rst_n        | sensor: npn, dump npn, Rx |
                              +--------------------------+
```

## Results

The figures below come from the clean-clone run of `.ci/run` at commit afeca4d on 2026-12-24 (9 minutes 45 s on 8 cores with an empty HOME, verdict SIGNOFF PASS for all five configurations). The pending list holds two rows: the kit's antenna deck, which signoff does not run on an analog block and `make antenna` runs instead (clean on every drawn cell and the macro), and design review E1, which is open. Every bench simulates the unit sources, the sensor and amp_core from their layout extractions (capacitance only), and the top level from its schematic with wire estimates taken from the drawn macro's extraction. The macro's own configuration runs the channel on its flat extraction. `doc/results.md` holds the whole table with the rows of our own, made by `doc/results.py` from that run. At ff_hot the trim reading lies at the rounding boundary between codes 12 and 13, so a die there can take either code, and the figures after trim there are for code 12.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Untrimmed error at the mid code (%) | ±3 | −0.008 | +0.58 | −0.85 |
| Untrimmed error at the mid code, whole macro extracted flat (%) | ±3 | −0.008 | +0.58 | −0.85 |
| Error after a 27 °C trim, at −20, 27 and 80 °C and 1.08 and 1.32 V (°C) | ±1.0 | −0.03 to +0.005 | −0.18 to +0.21 | +0.14 to +0.51 at code 12 |
| Mismatch samples within ±1.5 °C after their own trim, 1.08 V, −20 and 80 °C (share) | ≥ 0.9 | | 1.0 at both | |
| Trim range up and down (%) | ≥ 3 and ≥ 3 | 3.63 and 3.18 | 3.58 and 3.13 | 3.69 and 3.23 |
| Largest trim step at 27 °C (°C) | ≤ 0.8 | 0.68 | 0.67 | 0.69 |
| Differential phase margin, the lower of hold open and closed (°) | ≥ 55 | 86.4 | 91.1 | 83.5 |
| Common-mode phase margin, the lower of hold open and closed (°) | ≥ 55 | 67.7 | 68.8 | 66.4 |
| Start-up after the supply ramp (µs) | ≤ 50 | 9.3 | 11.0 | 8.3 |
| Input-referred noise at 50 kHz, estimate from `.noise` (nV/√Hz) | ≤ 40 | 33.3 | | |
| Resolution of one reading, estimate from `.noise` over the whole output band (mK rms) | our own, ≤ 150 | 111.6 | | |
| Supply current at 1.2 V, 27 °C (µA) | ≤ 170 | 127.2 | | |
| Residual offset after a rotation, stretch (µV) | ±20 | −0.12 | −0.19 | −0.22 |
| Error after trim, stretch (°C) | ±0.5 | met | met | missed at code 12, +0.514 and +0.506 at −20 °C |
| VBE mode, error after its trim with the ADC reference at vdd/2, the points of the row above (°C) | our own, ±1.0 | −0.003 to +0.046 | −0.11 to +0.18 | −0.09 to +0.14 |
| VBE mode, the same, stretch (°C) | our own, ±0.5 | met | met | met |
| ΔVBE reading with the ADC reference at vdd/2, the same points and frames (°C) | printed | −32.1 to +39.2 | −31.9 to +39.5 | −32.0 to +39.4 |
| VBE mode before its trim, 27 °C and 1.2 V (°C) | our own, ±2 | −0.005 | | |
| Resolution of one VBE-mode frame, and with V_B averaged over eight frames, estimate from `.noise` (mK rms) | printed | 311 and 126 | | |
| npn curvature after a 27 °C trim at −20 and 80 °C, drawn sensor (°C) | our own, ±0.3 | +0.02 and +0.04 | −0.14 and +0.29 | +0.21 and −0.25 |
| Unit ratio drift against 27 °C and 1.2 V, drawn unit sources (ppm) | our own, ±300 | 0 | −5.8 | −8.6 |
| Sensor settling after a steering edge, to 1 µV (µs) | our own, ≤ 4 | 2.86 | 2.66 | 3.12 |
| Macro area, bounding box (µm²) | | 126,122 (432.0 × 292.0 µm) | | |
| Sequencer bench failures and cycles | 0 and ≥ 200 | 0 and 1082 | | |
| Model against transistors after trim, at −20, 27 and 80 °C (°C) | ±0.2 | −0.016 to −0.005 | | |
| VBE-mode model against transistors after trim, at −20, 27 and 80 °C (°C) | our own, ±0.2 | −0.027 to 0 | | |
| Sequencer setup and hold slack at the slow and fast corners, 5 % derate (ns) | ≥ 0 | setup 5997.4 and 5998.6, hold 0.39 and 0.10 | | |
| Sequencer routing and antenna violations, gate-level bench failures | 0 and 0 | 0 and 0 | | |
| Antenna deck violations on unit_sources, sensor, amp_core and the macro (`make antenna`) | 0 | 0, 0, 0 and 0 | | |

The untrimmed reading of one rotation at tt, from the clean-clone run at 6a7df77 (the specification's frame, before Cvbe and the antenna diodes):

![Channel at tt](doc/channel_tt.png)

The amp_core layout alone: the MIM array to the west, the OTA over the common-mode loop, output filter and chopper to the east.

![amp_core layout](doc/amp_core_layout.png)

One channel transient at tt took 69 s of wall-clock time on one thread in the clean-clone run at fca8c39, with every core busy, and 49 to 59 s in a `signoff sim signoff/aster_pixel.toml channel --corner tt -j 1` run on this machine with other runs beside it (extraction and post-processing included). The same run at da80708, before Cvbe and the antenna diodes, took 27 s. The flow and the AC benches, which neither change touches much, slowed by as much between the clean-clone runs at 6a7df77 and fca8c39 (`doc/runs.md`).

## Tools

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with its OSDI models and Icarus Verilog 13 with ngspice's `ivlng` cosimulation library, Magic 8.3, netgen and KLayout with a Python that has its `klayout` module (`PYTHON_EXE`), OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and a Yosys that has `read_slang` built in, xschem, GNU make, Python 3 with the packages in `requirements.txt`, and `signoff`, the machine's sign-off command. `signoff run` judges each configuration in `signoff/`, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`.

On a fresh machine with those tools, two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make channel` | builds the cosimulated sequencer and the layouts, installs the Python packages, runs the whole channel at the typical corner and prints its reading (`reading_k`, `error_pct`) |
| `make test` | the same set-up, then the Python tests, `make antenna`, `signoff run` whole on every configuration in `signoff/` (the channel's on eight cores, the four drawn blocks' beside it on two more, one after another), their logs in order, and the pending list |
| `make layout` | draws the unit sources, the sensor, amp_core and the whole macro with Magic into `build/layout/` (GDS, and the macro's LEF, never committed) |
| `make antenna` | runs the kit's antenna deck on one thread on each drawn cell alone and on the macro, each into its own folder under `build/antenna/`, and fails on any violation or on a missing or unreadable report (`make test` runs it) |
| `make crossings`, `make reltol` | runs outside CI, recorded in `doc/runs.md` |
| `make flow` | takes the sequencer through the stock OpenROAD flow at the slow and fast corners and runs its bench on the routed netlist (the `flow` bench runs it in CI) |
| `make sweeps` | the model's sweeps against temperature (both reading modes), trim code and mismatch at each corner, outside CI, into `build/sweeps/` |
| `make vbe-design` | the VBE mode's design constants from the model at tt, outside CI, written to `aster_pixel/vbe_constants.py` (generated, committed) |
| `make datasheet` | runs the benches behind the datasheet's curves and redraws them, outside CI |
| `make layout-plot` | redraws `doc/aster_pixel_layout.png` and `doc/amp_core_layout.png` from the built GDS; the plot generators in `doc/` also need the packages in `doc/requirements.txt` |

`bash .ci/run` installs what is missing and runs `make test`; CI calls it on every landing.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block: `unit_sources`, `sensor`, `ota`, `cmfb`, `trim_bank`, `chopper`, and the parents `amp_core` and `aster_pixel`, with the macro's xschem symbol `aster_pixel.sym` |
| `layout/` | one Magic script for each drawn cell: `unit_sources`, `sensor`, amp_core's sub-cells (`amp_caps` for the MIM array and trim switches, `ota`, `amp_output` for the common-mode loop, output filter and chopper), `amp_core` that joins them, and `aster_pixel`, the whole macro with its LEF; the helpers they share in `draw.tcl`, and the KLayout PCell scripts they call through `pcells.tcl` |
| `crossings/` | the configuration of the runs at the corner crossings, outside CI |
| `sweeps/` | the configuration of the model's sweeps, outside CI |
| `flow/` | the sequencer's OpenROAD flow script, its settings, constraints and hooks |
| `rtl/sequencer.sv` | the sequencer, with its self-checking testbench `rtl/sequencer_tb.sv` |
| `benches/` | ngspice testbenches, one for each measurement, and the sequencer's cosimulation include and adapter |
| `aster_pixel/` | the reading, the trim procedure, the phase-margin measurement, the trimmed-error bench, the channel model with its bench and sweeps, and the reader of the flow's reports, in Python |
| `signoff/` | the five sign-off configurations (the channel, of kind models, and the drawn amp_core, unit sources, sensor and whole macro, of kind analog), the locked limits and the pending list |
| `tests/` | Python tests, with their own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the design failures met, the runs outside CI and the CI time by bench, the results table, and the generators of the plots, the results table and the time table |

## Design notes

- The sequencer runs a frame of six clock periods: one hold period, then the five-period rotation. Hold closes the reset switches across both feedback banks and steers two units to the sensor, so the amplifier is zeroed at the centre of its swing before every rotation. The samples of the hold period are not read.
- Each rising clock edge starts the one-unit half with chop = 1, each falling edge the four-unit half with chop = 0, so outp − outn is +G·ΔV/2 in both halves.
- A second reading mode, the VBE mode, makes the reading independent of the column ADC's reference. With the sequencer's input vbe_mode high at the start of a frame, the frame is seven periods: hold, one VBE period, then the rotation. Through the VBE period the steering keeps its two-unit hold state, and the plate of Cvbe (two Cf0 units on inp, 0.354 pF, 0.323 of Cf at the mid code in the extraction) moves from sref to the sensor in the first half and back in the second. A matched Cvbe on inn sees sref through an identical switch pair in both states. chop is low in the first half and high in the second, so both demodulated samples carry +V_B and their mean V_B = (Cvbe/Cf)·VBE/2 loses the reset level and the offset.
- In the VBE mode the reading is X = V_Δ/V_B, μ = a·X/(1 + b·X) and T = A·μ + B + C·μ², in which the ADC's reference and Cf cancel. A, B, C and the design's weight come from the model at tt (`make vbe-design`, generated into `aster_pixel/vbe_constants.py`). The mode's trim takes the same 27 °C frame as the code trim: V_Δ against the design's sets a, and V_B's departure from the design's, which is VBE's process shift and PTAT, sets b (`aster_pixel/trim.py`). The trimmed-error bench runs both of its frames in the VBE mode and reads the ΔVBE reading, trimmed by its code, and the VBE mode from the same samples, each with an exact ADC reference and with the reference at vdd/2.
- Cin is 13.5 pF per side (eight 33 µm units and one 16.3 µm unit), above 12 times the mid-code feedback capacitance by the 2.8 % that the npn with Rx reads low in this kit and by what the drawn array adds to Cf. The typical channel then reads near zero error at the mid trim code (16) with the extracted core, and the trim range is left for real gain errors. The reading's divisor stays at the nominal gain.
- The trim procedure takes one reading at 27 °C and 1.2 V at code 16 and the reference temperature, and picks the code whose feedback capacitance scales the gain by reference/reading (`aster_pixel/trim.py`).
- The trimmed-error bench runs the trim rotation and the reading rotation as two ngspice runs of one netlist and seed, because the cosimulated sequencer cannot be restarted within one ngspice session. It fails unless both runs print the same drawn threshold shift for every MOS device.
- The noise figure is an estimate from `.noise` in the one-unit state with the chopper static, because ngspice has no periodic noise analysis and its devices are silent in transient. The same bench integrates the output spectrum from 100 Hz to 300 MHz for the resolution of one reading (ten samples averaged).
- The model (`aster_pixel/model.py`) computes the reading from the channel's equations, with every parameter from a block run at the corner and temperature in question: the sensor step with Rx and with the currents that the unit sources give at the sensor's two voltages, the capacitance matrix of the amplifier inputs at each code, the OTA's open-loop gain, and a rotation of the amplifier alone with and without a sensor step for its droop and offset. The model bench runs those blocks and the transistor channel itself, evaluates the model at the code that the transistor trim picked, and prints the model's own pick apart, because one code step is three to four times the 0.2 °C agreement limit.
- Every block is drawn, and every bench simulates the blocks it holds from their extraction, capacitance only. The channel's configuration simulates the top level from its schematic, with the top-level wires (73 fF on the sensor line, 26 fF on dump, 18 fF on ibias) added by `benches/top_wires.inc` from the macro's extraction, because LVS of the drawn macro refuses ideal capacitors in its schematic. The macro's own configuration runs the channel on the flat extraction of the whole layout.
- The MIM array of amp_core holds Cin, both Cf0 banks and the trim units in one common-centroid array with a dummy ring. In the array each trim unit couples about 12 % more to its input than the schematic's unit, alike for every bit, so Cf0 and Cin were sized from the extraction.
- The unit sources stand in one interdigitated row (a dummy, the five units alternating with the five bias-output sources, the reference, a dummy), every source the same two-finger device in the same orientation, with the cascodes in a second row, each in its own well, and each unit's steering pair and driver under its cascode. Every unit reaches the sensor and dump buses through the same Metal2 stub, and the buses run between vss shields. The schematic carries the finger counts of the layout, because two 16 µm fingers sit 39 mV lower in |VGS| than one 32 µm finger.
- The sensor is eight of the kit's npn13G2 cells (Nx = 1), four in parallel for the sensor and four for the dump npn in common centroid, and Rx is the kit's rppd PCell folded into 40 stripes with a dummy strip on each side. sref leaves the sensor npns' emitters as its own wire and joins vss at the sensor. The extracted npns carry Nx alone, so they simulate with the kit's default self-heating, and the schematic keeps that default too.
- In the macro the sensor net runs on Metal4 between Metal4 vss shields under a Metal5 vss cover, from the unit sources up the west side to the sensor and on to the input capacitors. Only static lines (trim, vcm) and the dump line cross under it, and no clock or steering line comes near it.
- The trimmed bench runs a frame again from a 50 µs transient operating point where Newton, gmin and source stepping all fail, as they did in one mismatch sample at ss_cold and 80 °C, and prints how many of its two runs needed it (`transient_operating_points`).
- Every control input (steer0 to steer4, chop, hold, vbe, trim0 to trim4) reaches only gates inside the macro, so each carries the kit's p+/n-well antenna diode (dpantenna, 0.45 × 0.45 µm) in the block that owns its gates, in layout and schematic alike. The kit's n+ dantenna passes the deck as well, but its model stalls ngspice at the first logic edge that dips below vss (`doc/failures.md`). signoff runs no antenna rules on an analog block, so `make antenna` runs the kit's deck in CI, and `signoff/pending` says so.
- The transient benches solve with KLU, because the extracted core's coupling capacitors stalled Sparse 1.3. The noise bench keeps Sparse, since KLU breaks `.noise`.
- With hold open, the gate leakage of the amplifier's inputs exceeds what the pseudo-resistors carry, so the amplifier's DC level is set by the hold period before every rotation. The AC and noise benches therefore hold the inputs at the reset level through bench-only DC paths (noiseless 10 MΩ in the noise bench, 100 MΩ in the trim bench, 10 MΩ in the stability bench), whose poles and zeros lie far below the frequencies measured. Each prints its input level, and a row holds it within 10 mV of vcm.
- Operating points: on the whole channel with its cosimulated logic, Newton fails on the pseudo-resistor wells, which carry only femtoamperes, and gmin stepping with the outputs free runs into a state with both outputs at 0 V. The channel, trimmed-error, offset and drift benches therefore hold the wells and both OTA outputs at the reset level (0.9 mV above vcm) while the operating point is found, with `.ic`, which ngspice releases at the first time point, and dynamic gmin stepping then converges at every corner. The cosimulation adapter (`benches/sequencer_cosim.sv`) drives the sequencer's reset levels at the operating point, because Icarus starts only at the first time step. The stability, trim and noise benches converge by Newton, helped by bench-only 1 GΩ ties from the pseudo-resistor wells to the inputs and by nodesets at the reset level, and the first two solve with KLU. Where Newton fails, as it does in all four loop runs at ss_cold and ff_hot and in none at tt, the stability bench falls back to a 4 ms pseudo-transient, long enough for its 10 MΩ input paths to settle. The trim bench switches that fallback off, so that a failed point shows as a code not measured.

The datasheet, with the pins, timing, characteristics over the corners and the main curves, is [`doc/datasheet.md`](doc/datasheet.md). The model's error after trim from −20 to 80 °C against the transistor channel's, from `make sweeps` and CI:

![Error after trim](doc/accuracy.png)

The design review and its coverage are in `doc/design_review.rst`, the design failures met in `doc/failures.md`.
