# Aster-pixel

Aster-pixel is a temperature-sensing channel for CMOS image sensors, a hard macro in IHP SG13G2. Copies sit in the pixel array and feed the column ADCs, so that the imager can correct dark signal and conversion gain as the die heats. After one gain trim at 27 °C the channel is specified to read within ±1.0 °C from −20 to 80 °C on a 1.08 to 1.32 V supply.

One npn13G2, collector tied to base, is biased alternately by one and by four equal unit currents. Its VBE steps by (kT/q)·ln 4, about 119 µV/K, every half clock period, and the step itself chops the signal. The single unit rotates through five sources (dynamic element matching), so unit mismatch averages out over one rotation. A capacitive-feedback amplifier with a gain of 12 amplifies the step, an rppd of about 600 kΩ on each output and the ADC load behind it limit the output noise band, an output chopper demodulates the step into the column ADC, and the mean of the ten samples of one rotation, divided by 6·(k/q)·ln 4 = 716.7 µV/K, is the temperature in kelvin. A cross resistor Rx between the sensor and a matched dump npn cancels the drift of the npn's ideality with temperature. The single-BJT, ratiometric-current technique follows *Compensation for Process and Temperature Dependency in a CMOS Image Sensor* (S. Xie and A. Theuwissen, Sensors 19(4), 2019), Section 2.3.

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

The figures below come from the clean-clone run of `.ci/run` at commit be9fd91 on 2026-12-21 (22 minutes on 8 cores, verdict SIGNOFF PASS for the channel and for the drawn amp_core, with nothing on the pending list). Every bench that holds amp_core simulates its extracted netlist (capacitance only); the unit sources and the sensor are still schematics. `doc/results.md` holds the whole table with the rows of our own, made by `doc/results.py` from that run.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Untrimmed error at the mid code (%) | ±3 | −0.02 | +0.57 | −0.90 |
| Error after a 27 °C trim, at −20, 27 and 80 °C and 1.08 and 1.32 V (°C) | ±1.0 | −0.09 to −0.01 | −0.18 to +0.16 | −0.03 to +0.49 |
| Mismatch samples within ±1.5 °C after their own trim, 1.08 V, −20 and 80 °C (share) | ≥ 0.9 | | 1.0 at both | |
| Trim range up and down (%) | ≥ 3 and ≥ 3 | 3.63 and 3.18 | 3.57 and 3.13 | 3.69 and 3.23 |
| Largest trim step at 27 °C (°C) | ≤ 0.8 | 0.68 | 0.67 | 0.69 |
| Differential phase margin, the lower of hold open and closed (°) | ≥ 55 | 87.9 | 91.8 | 85.7 |
| Common-mode phase margin, the lower of hold open and closed (°) | ≥ 55 | 67.7 | 68.9 | 66.4 |
| Start-up after the supply ramp (µs) | ≤ 50 | 9.6 | 10.7 | 8.7 |
| Input-referred noise at 50 kHz, estimate from `.noise` (nV/√Hz) | ≤ 40 | 33.0 | | |
| Resolution of one reading, estimate from `.noise` over the whole output band (mK rms) | our own, ≤ 150 | 112.6 | | |
| Supply current at 1.2 V, 27 °C (µA) | ≤ 170 | 127.5 | | |
| Residual offset after a rotation, stretch (µV) | ±20 | +0.005 | +0.07 | +0.29 |
| Error after trim, stretch (°C) | ±0.5 | met | met | met, +0.49 at −20 °C and 1.08 V |
| amp_core area, bounding box (µm²) | | 80,518 (374 × 215 µm) | | |
| Sequencer bench failures and cycles | 0 and ≥ 200 | 0 and 240 | | |
| Model against transistors after trim, at −20, 27 and 80 °C (°C) | ±0.2 | −0.001 to +0.003 | | |
| Sequencer setup and hold slack at the slow and fast corners, 5 % derate (ns) | ≥ 0 | setup 5998.0 and 5998.9, hold 0.40 and 0.11 | | |
| Sequencer routing and antenna violations, gate-level bench failures | 0 and 0 | 0 and 0 | | |

The untrimmed reading of one rotation at tt, from the clean-clone run at 645994d, whose circuits and layout are those of be9fd91:

![Channel at tt](doc/channel_tt.png)

The amp_core layout, drawn by `make layout` and pictured by `make layout-plot`: the MIM array to the west, the OTA over the common-mode loop, output filter and chopper to the east.

![amp_core layout](doc/amp_core_layout.png)

One channel transient at tt takes 74 s of wall-clock time on one thread with the extracted core (`signoff sim signoff/aster_pixel.toml channel --corner tt -j 1` on an otherwise idle machine, 2026-12-21, extraction and post-processing included).

## Tools

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with its OSDI models and Icarus Verilog 13 with ngspice's `ivlng` cosimulation library, Magic 8.3, netgen and KLayout with a Python that has its `klayout` module (`PYTHON_EXE`), OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and a Yosys that has `read_slang` built in, xschem, GNU make, Python 3 with the packages in `requirements.txt`, and `signoff`, the machine's sign-off command. `signoff run` judges each configuration in `signoff/`, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`.

On a fresh machine with those tools, two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make channel` | builds the cosimulated sequencer and the amp_core layout, installs the Python packages, runs the whole channel at the typical corner and prints its reading (`reading_k`, `error_pct`) |
| `make test` | the same set-up, then the Python tests, `signoff run` whole on `signoff/aster_pixel.toml` and on `signoff/amp_core.toml`, and the pending list |
| `make layout` | draws amp_core with Magic into `build/layout/amp_core.gds` (never committed) |
| `make crossings`, `make reltol` | runs outside CI, recorded in `doc/runs.md` |
| `make flow` | takes the sequencer through the stock OpenROAD flow at the slow and fast corners and runs its bench on the routed netlist (the `flow` bench runs it in CI) |
| `make sweeps` | the model's sweeps against temperature, trim code and mismatch at each corner, outside CI, into `build/sweeps/` |
| `make datasheet` | runs the benches behind the datasheet's curves and redraws them, outside CI |
| `make layout-plot` | redraws `doc/amp_core_layout.png` from the built GDS; the plot generators in `doc/` also need the packages in `doc/requirements.txt` |

`bash .ci/run` installs what is missing and runs `make test`; CI calls it on every landing.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block: `unit_sources`, `sensor`, `ota`, `cmfb`, `trim_bank`, `chopper`, and the parents `amp_core` and `aster_pixel`, with the macro's xschem symbol `aster_pixel.sym` |
| `layout/` | the Magic scripts that draw amp_core (`amp_caps` for the MIM array and trim switches, `ota`, `amp_output` for the common-mode loop, output filter and chopper, and `amp_core` that joins them), with the KLayout PCell scripts they call through `pcells.tcl` |
| `crossings/` | the configuration of the runs at the corner crossings, outside CI |
| `sweeps/` | the configuration of the model's sweeps, outside CI |
| `flow/` | the sequencer's OpenROAD flow script, its settings, constraints and hooks |
| `rtl/sequencer.sv` | the sequencer, with its self-checking testbench `rtl/sequencer_tb.sv` |
| `benches/` | ngspice testbenches, one for each measurement, and the sequencer's cosimulation include and adapter |
| `aster_pixel/` | the reading, the trim procedure, the phase-margin measurement, the trimmed-error bench, the channel model with its bench and sweeps, and the reader of the flow's reports, in Python |
| `signoff/` | the two sign-off configurations (the channel, of kind models, and the drawn amp_core, of kind analog), the locked limits and the pending list |
| `tests/` | Python tests, with their own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the design failures met, the runs outside CI, the results table and the plot generators |

## Design notes

- The sequencer runs a frame of six clock periods: one hold period, then the five-period rotation. Hold closes the reset switches across both feedback banks and steers two units to the sensor, so the amplifier is zeroed at the centre of its swing before every rotation. The samples of the hold period are not read.
- Each rising clock edge starts the one-unit half with chop = 1, each falling edge the four-unit half with chop = 0, so outp − outn is +G·ΔV/2 in both halves.
- Cin is 13.5 pF per side (eight 33 µm units and one 16.3 µm unit), above 12 times the mid-code feedback capacitance by the 2.8 % that the npn with Rx reads low in this kit and by what the drawn array adds to Cf. The typical channel then reads near zero error at the mid trim code (16) with the extracted core, and the trim range is left for real gain errors. The reading's divisor stays at the nominal gain.
- The trim procedure takes one reading at 27 °C and 1.2 V at code 16 and the reference temperature, and picks the code whose feedback capacitance scales the gain by reference/reading (`aster_pixel/trim.py`).
- The trimmed-error bench runs the trim rotation and the reading rotation as two ngspice runs of one netlist and seed, because the cosimulated sequencer cannot be restarted within one ngspice session. It fails unless both runs print the same drawn threshold shift for every MOS device.
- The noise figure is an estimate from `.noise` in the one-unit state with the chopper static, because ngspice has no periodic noise analysis and its devices are silent in transient. The same bench integrates the output spectrum from 100 Hz to 300 MHz for the resolution of one reading (ten samples averaged).
- The model (`aster_pixel/model.py`) computes the reading from the channel's equations, with every parameter from a block run at the corner and temperature in question: the sensor step with Rx and with the currents that the unit sources give at the sensor's two voltages, the capacitance matrix of the amplifier inputs at each code, the OTA's open-loop gain, and a rotation of the amplifier alone with and without a sensor step for its droop and offset. The model bench runs those blocks and the transistor channel itself, evaluates the model at the code that the transistor trim picked, and prints the model's own pick apart, because one code step is three to four times the 0.2 °C agreement limit.
- amp_core is drawn and simulated extracted, capacitance only, in every bench that holds it. The MIM array holds Cin, both Cf0 banks and the trim units in one common-centroid array with a dummy ring. In the array each trim unit couples about 12 % more to its input than the schematic's unit, alike for every bit, so Cf0 and Cin were sized from the extraction.
- The transient benches solve with KLU, because the extracted core's coupling capacitors stalled Sparse 1.3. The noise bench keeps Sparse, since KLU breaks `.noise`.
- With hold open, the gate leakage of the amplifier's inputs exceeds what the pseudo-resistors carry, so the amplifier's DC level is set by the hold period before every rotation. The AC and noise benches therefore hold the inputs at the reset level through bench-only DC paths (noiseless 10 MΩ in the noise bench, 100 MΩ in the trim bench, 10 MΩ in the stability bench), whose poles and zeros lie far below the frequencies measured. Each prints its input level, and a row holds it within 10 mV of vcm.
- Operating points: Newton, gmin stepping and source stepping all fail on the whole channel with its cosimulated logic, so the channel and trimmed-error rotations go straight to a 50 µs transient operating point, which settles to the reset state that a low rst_n asserts. The cosimulation adapter (`benches/sequencer_cosim.sv`) drives the sequencer's reset levels at the operating point, because Icarus starts only at the first time step. The stability, trim and noise benches converge by Newton, helped by bench-only 1 GΩ ties from the pseudo-resistor wells to the inputs and by nodesets at the reset level, and the first two solve with KLU. Where Newton fails, as it does in all four loop runs at ss_cold and ff_hot and in none at tt, the stability bench falls back to a 4 ms pseudo-transient, long enough for its 10 MΩ input paths to settle. The trim bench switches that fallback off, so that a failed point shows as a code not measured.

The datasheet, with the pins, timing, characteristics over the corners and the main curves, is [`doc/datasheet.md`](doc/datasheet.md). The model's error after trim from −20 to 80 °C against the transistor channel's, from `make sweeps` and CI:

![Error after trim](doc/accuracy.png)

The design review and its coverage are in `doc/design_review.rst`, the design failures met in `doc/failures.md`.
