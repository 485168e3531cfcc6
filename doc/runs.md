# Runs outside CI

Runs that CI does not repeat, with the command that made each one and whether its figures come from
schematics or from extractions. From commit a261fbf every bench that holds amp_core simulated its
extracted netlist (capacitance only), and from commit c495c3e every bench simulates the unit sources,
the sensor and amp_core from their extractions, with the top level from its schematic.

## One trim unit, extracted alone

Before the MIM array was built, one trim unit was drawn alone (the kit's KLayout cmim PCell at
1.15 µm with a 1.64 µm TopMetal1 strap, as `layout/amp_caps_pcells.py` writes it) and extracted with
`signoff extract` on a scratch configuration of that cell, tt, on 2026-12-20.

| Figure | Value |
|---|---|
| Plate capacitance (the model's value for 1.15 × 1.15 µm) | 2.17 fF |
| Strap to bottom plate, in parallel with the plate | 0.139 fF (+6.4 %) |
| Top plate to substrate | 0.239 fF |
| Bottom plate to substrate | 0.298 fF |

In the array each unit picked up more than that from its neighbours and its plate wiring, and the
trim step grew with it. Cf0 (and Cin with it, to keep the reading centred) was resized from each
extraction of the array. Every figure below is from `signoff sim signoff/aster_pixel.toml trim
--corner C` on the extracted core, at 27 °C and 1.2 V.

| Array | Cf0 unit (µm) | Largest step (°C) | Smallest range down (%) |
|---|---|---|---|
| schematic, 1.14 µm units (clean-clone CI at 81c5243) | 10.1 | 0.69 | 3.20 |
| first array, commit a261fbf | 10.4 | 0.813 at tt | 3.41 at tt |
| first array | 10.9 | 0.745 at tt | 3.13 at tt |
| first array, commit 4b948b6 | 11.03 | 0.749 at ff_hot | 3.018 at ss_cold |
| array with even per-unit coupling | 11.03 | 0.655 at ff_hot | 2.988 at ss_cold |
| the same, commit 9320129 | 10.75 | 0.689 at ff_hot | 3.134 at ss_cold |

In the first array the 15 to 16 code step was 16 % above the average step, because the units of
bit 4 coupled 0.34 fF each to their input against 0.31 fF for bits 2 and 3, mostly through the
row-end dummies. With the plate risers shielded and the dummies moved out, every bit couples 0.26
to 0.27 fF a unit, and the steps are even.

## The array with Cvbe

The four Cvbe units were drawn into the Cf0 row (commit c361ccd). Each figure is from `signoff sim
signoff/aster_pixel.toml trim --corner C` on the extracted core, at 27 °C and 1.2 V, on 2026-12-21;
the row before Cvbe is the layout at b68a5ad. The last rows are an array with half of each Cf0 bank in
a row over Cin (review E1, commit 9765730), reverted at 02c0f31 because the stability bench found no
operating point with it at ss_cold with hold closed (`doc/failures.md`).

| Array | Corner | Range up (%) | Range down (%) | Largest step (°C) | Gain at code 16 |
|---|---|---|---|---|---|
| before Cvbe, b68a5ad | tt | 3.6253 | 3.1758 | 0.6776 | 12.345 |
| Cvbe in the Cf0 row, c361ccd | tt | 3.6265 | 3.1768 | 0.6778 | 12.348 |
| | ss_cold | 3.5751 | 3.1348 | 0.6683 | 12.368 |
| | ff_hot | 3.6887 | 3.2276 | 0.6894 | 12.323 |
| Cf0 over and under Cin, 9765730 (reverted) | tt | 3.6232 | 3.1742 | 0.6772 | 12.341 |
| | ss_cold | 3.5722 | 3.1324 | 0.6678 | 12.362 |
| | ff_hot | 3.6850 | 3.2246 | 0.6887 | 12.316 |

From `build/extracted/amp_core.spice` (`signoff extract signoff/aster_pixel.toml amp_core`, c361ccd),
with the MIM units at the model's 1.5 fF/µm² and 40 aF/µm and every extracted coupling added, at code
16: Cf is 1094.8 fF a side, Cvbe is C(inp, vbep) − C(inn, vbep) = 354.2 − 0.5 = 353.7 fF, so
Cvbe/Cf = 0.3231 and Cin/Cvbe = 38.32. Beyond its two plates vbep carries 26.8 fF (10.2 to vss, 5.3
to fbn, 4.1 more to inp, 2.4 to sref, 1.1 to fbp, 1.0 to its switch's gates, 0.7 to the sensor, 0.5
to inn), and vben 51.1 fF (23.8 to vss, 18.6 to sref along the sref channel, 2.3 more to inn, 1.8 to
fbp, 1.2 to fbn, 0.5 to inp).

## VBE mode

The design constants of the VBE mode come from `make vbe-design` (`signoff sim sweeps/sweeps.toml
vbe_design --corner tt`) at commit d02a9a0 on 2026-12-21, every block from its extraction: the model's
V_Δ and V_B at code 16 from −20 to 80 °C in 5 °C steps, with the amplifier's terms at −20, 27 and 80 °C.
The weight is α = 0.3313, and T = A·μ + B + C·μ² leaves at most 0.018 °C of the model's reading
(row `vbe_design_fit`).

The trimmed bench runs its two frames in the VBE mode, and the channel, start-up and offset benches run
the specification's six-period frame. Two runs show that the ΔVBE reading does not move with the mode:
`signoff sim signoff/aster_pixel.toml trimmed --corner C --at temp=80 --at vdd=V --samples 0` against
the same with `trimmed_delta_frame` (the six-period frame), at d02a9a0 on 2026-12-21.

| Corner, temperature, supply | Code | ΔVBE error, vbe_mode high (°C) | ΔVBE error, vbe_mode low (°C) | Change (°C) | VBE mode's error (°C) |
|---|---|---|---|---|---|
| tt, 80 °C, 1.08 V | 16 | −0.013402 | −0.013465 | +0.00006 | +0.069 |
| ff_hot, 80 °C, 1.32 V | 12 | +0.135437 | +0.135942 | −0.0005 | −0.079 |

Both changes are under the 0.02 °C that the mode may move the ΔVBE reading. At ff_hot, −20 °C and
1.08 V, the six-period frame read +0.5147 °C and the VBE frame +0.5148 °C (25ff79b).

That point moved from +0.43 °C, where the stretch row was met, to +0.515 °C, 0.015 °C outside the
stretch row's ±0.5 °C. The 27 °C reading at ff_hot and code 16 decides between codes 12 and 13, and a
reading higher at the same code leaves more after the trim. Before Cvbe (b68a5ad) it was 297.717 K, for
code 12 and +0.43 °C. On the array with Cvbe before the antenna diodes and the lowered vbep line (bbfdb0b)
it was 297.90 K, for code 13 and +0.015 °C (`trimmed_delta_frame`, ff_hot, −20 °C, 1.08 V). On 25ff79b it
is 297.82 K, for code 12 and +0.515 °C. The last change moved the channel at tt by −0.023 % as well
(from +0.0142 % to −0.0088 %). The row that binds (±1.0 °C) is met.

## The drawn unit sources and sensor

Each block was checked alone in its own configuration before every bench took its extraction
(commit c495c3e, 2026-12-21).

`signoff sim signoff/unit_sources.toml bias_ratio --corner ss_cold`, extracted and with `--schematic`.
The schematic by then carried the finger counts of the layout and the narrower cascode bias copy; the
schematic before those two changes gave −6.39 ppm, with 182.6 mV across the source and 157.5 mV
across the cascode.

| Figure | Extracted | Schematic |
|---|---|---|
| Ratio drift against 27 °C and 1.2 V (ppm) | −5.37 | −5.56 |
| Ratio error, absolute (ppm) | −9.17 | −9.64 |
| Unit current (µA) | 0.9996 | 0.99959 |
| Voltage across the unit source (mV) | 194.4 | 194.4 |
| Voltage across the cascode (mV) | 145.6 | 145.6 |

At tt and ff_hot the extracted ratio drift was 0 and −8.7 ppm. In the extraction every unit's common
node carries 9.55 to 9.56 fF and every source drain 36.83 to 36.88 fF, so the units see one
environment.

The npn curvature after a 27 °C trim (`signoff sim signoff/aster_pixel.toml r1_ideality --corner C`,
schematic, and `signoff run signoff/sensor.toml`, extracted), at −20 °C and 80 °C in °C:

| Corner | Four Nx = 1 devices, schematic | One Nx = 4 device, schematic, before | Drawn, extracted |
|---|---|---|---|
| tt | +0.036 / +0.027 | +0.037 / +0.026 | +0.021 / +0.045 |
| ss_cold | −0.123 / +0.271 | −0.122 / +0.270 | −0.138 / +0.288 |
| ff_hot | +0.229 / −0.267 | +0.230 / −0.268 | +0.213 / −0.249 |

Four Nx = 1 devices curve like one Nx = 4 device to within 0.001 °C, so Rx kept its resistance
(606.65 kΩ, 40 stripes of 29.15 µm). The extracted cells simulate with self-heating on, which is
most of the difference to the schematic's column at that commit, whose devices had it off.

## Top-level wires

The channel configuration simulates the top level from `cells/aster_pixel.spice`, which holds no wire
capacitors, because LVS of the drawn macro refuses ideal elements. `benches/top_wires.inc` adds the
top level's wiring instead. Each figure is the net's whole capacitance in the macro's flat extraction
(`signoff run signoff/macro.toml --only lvs,pex`, tt, commit 49539a7) less what the extractions of the
three blocks give the same net (`signoff extract signoff/aster_pixel.toml CELL`).

| Net | Macro (fF) | unit_sources (fF) | sensor (fF) | amp_core (fF) | Top-level wires (fF) | Estimate before (fF) |
|---|---|---|---|---|---|---|
| sensor | 387.7 | 57.5 | 15.1 | 241.7 | 73.3 | 20 |
| dump | 99.7 | 58.4 | 15.4 | | 25.9 | 10 |
| ibias | 150.6 | 55.8 | | 76.8 | 18.0 | none |

The sensor line is the longest top-level run (the shielded path from the unit sources up the west
side to the sensor and on to the input capacitors), and its shields make up most of the 73 fF. With
the figures in place the channel at tt read −0.0373 % on the configuration and −0.0371 % on the
macro's flat extraction (reltol 1e-5, commit 49539a7).

## Resolution of one reading

`signoff sim signoff/aster_pixel.toml noise --corner tt` integrates the output noise from 100 Hz to
300 MHz (one-unit state, chopper static) and divides by √10 for the ten samples of a rotation.

| Channel | Output noise (µV rms) | One reading (mK rms) | Input density at 50 kHz (nV/√Hz) |
|---|---|---|---|
| before the output filter, commit 551dd99 with today's noise bench, schematic | 639.2 | 282.0 | 30.7 |
| with the 600 kΩ output filter, commit da5b540, schematic | 248.0 | 109.4 | 32.8 |

With the extracted core the clean-clone CI run at commit 645994d gives 112.6 mK and 33.0 nV/√Hz.
The filter resistors add about 12 nV/√Hz at the input, which the noise row still absorbs.

## Simulator tolerance

`make reltol` runs the channel at tt with the configured `reltol=1e-5` and with `reltol=1e-6`
(vntol 1e-8 in both), extracted core, at commit fcfccec on 2026-12-21:

| reltol | reading (K) | error (%) |
|---|---|---|
| 1e-5 | 300.086792 | −0.021059 |
| 1e-6 | 300.086558 | −0.021137 |

The reading moved by 0.0002 K, against the 0.02 °C line of the error budget. Two changes that made
the rotations cheaper were checked the same way on one tt run: the 50 µs transient operating point,
in place of ngspice's default sequence (Newton, gmin and source stepping, then a 10 µs transient),
moved the reading by 0.004 K, and steps of up to 1 µs between edges moved it by 0.0005 K.

With every block drawn, the channel's configuration (and the macro's) moved to `reltol=1e-4`, and
`make reltol` now compares it with `1e-5`. The comparisons, each one `signoff sim ... -j 1` with
`-D reltol=...`, 2026-12-21. The times are the spans of the run folders, with two to eight other
single-thread runs beside them on the 8 cores:

| Run | Netlists and operating point | reltol 1e-5 | reltol 1e-4 | Change | Time 1e-5 / 1e-4 (s) |
|---|---|---|---|---|---|
| channel, tt | 49539a7, 50 µs transient operating point | −0.037273 % | −0.037970 % | −0.0021 K | 70 / 38 |
| trimmed, ff_hot, −20 °C, 1.08 V | 49539a7, as above | +0.43254 °C | +0.43022 °C | −0.0023 °C | 129 / 64 |
| trimmed, ss_cold, 80 °C, 1.08 V | 49539a7, as above | +0.10932 °C | +0.11088 °C | +0.0016 °C | 134 / 69 |
| channel, tt | da80708, gmin stepping with holds | −0.037381 % | −0.037915 % | −0.0016 K | 61 / 27 |

Every change stays under the 0.005 K that the budget line allows. At commit da80708 the rotations
also found their operating point by gmin stepping, with the pseudo-resistor wells and both OTA outputs
held at vcm until the first time point, in place of the 50 µs transient operating point, which had
failed on the macro's flat extraction at ss_cold. At reltol 1e-4 that moved the tt reading by
0.00017 K (−0.037970 % to −0.037915 %), the ff_hot reading by 0.0001 K and the trimmed point at
ff_hot, −20 °C and 1.08 V by +0.0007 °C (+0.43022 to +0.43088 °C). Commit 6a7df77 holds those nodes
at the reset level, 0.9 mV above vcm, instead of at vcm (see the CI time below), which moved the tt
reading by a further 0.00025 K (−0.037998 % in the clean-clone run).

## Crossings

`make crossings` runs `signoff run crossings/crossings.toml`: the channel at its mid code and the
shortest bench of each block (trim, stability, r7_ota_gain, bias_ratio, r1_ideality, seq_chopper)
at six crossings of the corners, with the same bars as the channel's configuration. The corners are
ss transistors at 1.08 V and 80 °C with wcs passives and HBT (ss_hot), ff at 1.08 V and −20 °C with
bcs (ff_cold), typical transistors at 1.2 V and 27 °C with wcs and with bcs (tt_wcs, tt_bcs), ss at
1.08 V and −20 °C with bcs (ss_bcs) and ff at 1.32 V and 80 °C with wcs (ff_wcs).

The run at commit 6a119c5 on 2026-12-21, extracted core, met every row (SIGNOFF PASS for that
configuration). The trim and stability runs are at each crossing's own temperature and supply.

| Crossing | Channel error (%) | Supply (µA) | Trim range up / down (%) | Trim step (°C) | PM diff. / CM (°) | Input level (mV) | A_OL (dB) | Unit ratio (ppm) | Chopper settling (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | +0.69 | 126.8 | 3.57 / 3.13 | 0.668 | 95.5 / 70.2 | 1.35 | 103.9 | −4.4 | 66 |
| ff_cold | −0.70 | 127.6 | 3.69 / 3.23 | 0.689 | 82.2 / 63.3 | 0.88 | 99.0 | −1.0 | 24 |
| tt_wcs | +0.62 | 127.5 | 3.57 / 3.13 | 0.668 | 90.9 / 68.5 | 0.98 | 104.3 | 0 | 21 |
| tt_bcs | −0.78 | 127.5 | 3.69 / 3.23 | 0.689 | 84.6 / 66.5 | 0.86 | 104.3 | 0 | 21 |
| ss_bcs | −0.69 | 119.0 | 3.69 / 3.23 | 0.689 | 86.7 / 67.4 | 0.57 | 104.0 | −5.7 | 225 |
| ff_wcs | +0.65 | 135.0 | 3.57 / 3.13 | 0.668 | 92.4 / 68.7 | 2.01 | 102.3 | −13.8 | 12 |

The npn curvature left after a 27 °C trim (r1_ideality, schematic) follows the passive corner alone:
+0.23 °C at −20 °C and −0.27 °C at 80 °C with bcs, −0.12 °C and +0.27 °C with wcs, inside the
±0.3 °C budget line.

With every block drawn, the same configuration took the extractions of the unit sources and the
sensor too, and its run at commit 56ce78d on 2026-12-21 (reltol 1e-4, operating points by gmin
stepping with the holds) met every row again (SIGNOFF PASS, 202 s of rows on 8 cores):

| Crossing | Channel error (%) | Supply (µA) | Trim range up / down (%) | Trim step (°C) | PM diff. / CM (°) | Input level (mV) | A_OL (dB) | Unit ratio (ppm) | Chopper settling (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | +0.68 | 126.6 | 3.57 / 3.13 | 0.668 | 95.5 / 70.2 | 1.35 | 103.9 | −3.7 | 66 |
| ff_cold | −0.72 | 127.3 | 3.69 / 3.23 | 0.689 | 82.2 / 63.3 | 0.88 | 99.0 | −0.6 | 24 |
| tt_wcs | +0.60 | 127.2 | 3.57 / 3.13 | 0.668 | 90.9 / 68.5 | 0.98 | 104.3 | 0 | 21 |
| tt_bcs | −0.80 | 127.2 | 3.69 / 3.23 | 0.689 | 84.6 / 66.5 | 0.86 | 104.3 | 0 | 21 |
| ss_bcs | −0.71 | 118.7 | 3.69 / 3.23 | 0.689 | 86.7 / 67.4 | 0.57 | 104.0 | −4.4 | 225 |
| ff_wcs | +0.64 | 134.9 | 3.57 / 3.13 | 0.668 | 92.4 / 68.7 | 2.02 | 102.3 | −7.1 | 12 |

The drawn sensor's curvature after a 27 °C trim follows the passive corner alone, as before: +0.21 °C
at −20 °C and −0.25 °C at 80 °C with bcs, −0.14 °C and +0.29 °C with wcs.

Earlier runs of the same configuration, kept for their failures:

- Commit da5b540, schematic, before the layout: the channel and the trim bench found no operating
  point at ss_bcs (the sensor npn named in the channel, gmin and source stepping failing in the trim
  bench), and the npn curvature rows were not judged, because the configuration did not yet say that
  the sensor run has no supply. Every other figure met its bar. The channel's operating point and the trim bench's solver
  were mended as described in `doc/failures.md`.
- Commit d840a2e, extracted core: the channel met at every crossing, but the trim bench still found
  no operating point at ss_bcs under Sparse 1.3, and the stability bench there fell back to a 400 µs
  pseudo-transient that left the inputs 8.3 mV off and took over 20 minutes. Both benches now solve
  with KLU, and the stability fallback runs 4 ms.

## Model against the transistors

Each line is one `signoff sim signoff/aster_pixel.toml model --corner C` run (with `--at` for the
temperature and supply), made on 2026-12-21. The bench runs the transistor channel (a rotation at
27 °C and 1.2 V, the trim, and a rotation at the row), the model's block runs at the trim conditions
and at the row, and evaluates the model at the code that the transistors picked. The amplifier is
extracted in both, and the unit sources and the sensor are schematics. In every run the model picked
the transistors' code itself.

| Corner, temperature, supply | Commit | Code | Transistors (°C) | Model (°C) | delta_c (°C) |
|---|---|---|---|---|---|
| tt, −20 °C, 1.2 V | 8e54247 | 16 | −0.0089 | −0.0095 | −0.0006 |
| tt, 27 °C, 1.2 V | 8e54247 | 16 | −0.0632 | −0.0643 | −0.0011 |
| tt, 80 °C, 1.2 V | 8e54247 | 16 | −0.0826 | −0.0795 | +0.0030 |
| ss_cold, 80 °C, 1.08 V | 2c274ee | 19 | +0.1525 | +0.1532 | +0.0006 |
| ff_hot, 80 °C, 1.32 V | 2c274ee | 12 | −0.0251 | −0.0153 | +0.0098 |
| ff_hot, −20 °C, 1.08 V | 2c274ee | 12 | +0.4871 | +0.4849 | −0.0022 |

At 8e54247 the OTA's open-loop gain came from a pseudo-transient operating point, and the blocks ran
after the channel. The tt run at 80 °C repeated with the code of 2c274ee gave the same delta_c to the
printed digit.

## Error after trim by cause

The model bench splits its trimmed error by cause, each factor's change from the trim conditions
(27 °C, 1.2 V, same process and passives) to the row, to first order. Quantization is what the trim
leaves at 27 °C, scaled to the row's temperature. Droop is what the amplifier's own rotation loses
beyond its capacitive and loop gain (pseudo-resistor droop, input leakage and settling), and offset is
the change of the reading that a rotation with no step gives (charge injection and input leakage).
Figures in °C, from the runs at 2c274ee above. The schematic's worst points were +0.60 °C (ss_cold,
80 °C) and −0.52 °C (ff_hot, 80 °C). With the extracted core the worst point is ff_hot at −20 °C and
1.08 V, added as a third column.

| Cause | ss_cold, 80 °C, 1.08 V | ff_hot, 80 °C, 1.32 V | ff_hot, −20 °C, 1.08 V |
|---|---|---|---|
| Trim quantization | −0.087 | +0.329 | +0.236 |
| Rx curvature (npn ideality with Rx) | +0.269 | −0.276 | +0.238 |
| 1:4 ratio drift of the unit sources | −0.001 | −0.003 | −0.001 |
| Capacitance drift | −0.025 | +0.000 | +0.001 |
| Loop gain | −0.014 | −0.014 | +0.001 |
| Droop, leakage and settling | +0.021 | −0.043 | +0.011 |
| Charge injection and leakage offset | −0.010 | −0.008 | −0.001 |
| Second order | −0.000 | −0.000 | +0.000 |
| Model | +0.153 | −0.015 | +0.485 |
| Transistors | +0.153 | −0.025 | +0.487 |

Two causes make the corners. The rppd corners move Rx by about ±10 %, so the curvature that Rx
leaves grows to about ±0.27 °C at the ends of the range, with opposite signs at ss_cold and ff_hot.
And at ff_hot the 27 °C reading at the picked code 12 sits 0.28 °C high, near the half step, so the
quantization adds 0.24 °C at −20 °C where the curvature adds as much again. The reference current
that tracks rppd, which the architecture keeps as an option, would cancel most of the first.

The pseudo-resistor bench reads 147 GΩ at ff_hot, but 4.5 GΩ at tt and 27 °C by the same method
(`signoff sim signoff/aster_pixel.toml r5_pseudo_resistor --corner tt` on 2026-12-21, with the bench as it has been since 690c883). Both rest on the
operating point of the floating wells, which the solver's conductances set, and the tt figure would
give a droop of 0.15 °C that neither the channel nor the amplifier's own rotation shows (the droop
term above is −20 to −210 ppm with settling included). The model therefore takes its droop from the
transient rotation, and the row stays at ff_hot, where the architecture's budget puts it.

## Model sweeps

`make sweeps` runs `signoff run sweeps/sweeps.toml`: at each corner the model is trimmed by its own
pick at 27 °C and 1.2 V and read from −20 to 80 °C in 1 °C steps at 1.08, 1.2 and 1.32 V, with the
sensor and unit sources simulated at every degree and the amplifier's terms at −20, 27 and 80 °C
(a parabola between). It also reads the model at every code at 27 °C, and ten mismatch samples at
ss_cold and 1.08 V, each trimmed on its own. The curves go to build/sweeps/ and feed
`doc/accuracy.png`. tt and ff_hot come from `make sweeps SWEEP_CORES=7` at 2c274ee, and ss_cold from
`signoff sim sweeps/sweeps.toml sweep --corner ss_cold` and `... spread --corner ss_cold` at 328909a,
all on 2026-12-21. At 2c274ee the amplifier block found no operating point at ss_cold and −20 °C in
one mismatch sample, which 328909a mends with KLU and nodesets. Figures in °C, from the model:

| Corner | Code | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|---|
| tt | 16 | −0.088 to −0.013 | −0.083 to −0.010 | −0.083 to −0.009 |
| ss_cold | 19 | −0.186 to +0.153 | −0.180 to +0.162 | −0.181 to +0.166 |
| ff_hot | 12 | +0.002 to +0.485 | +0.002 to +0.486 | −0.015 to +0.480 |

Every sweep met its row (±1 °C), and every mismatch sample that finished met its own (±1.5 °C). A code step at 27 °C is 0.61 to 0.71 °C in the model at every
corner. The mismatch samples read −0.34 to +0.19 °C at −20 °C and −0.02 to +0.66 °C at 80 °C, with
codes 18 to 21. One sample at −20 °C is missing: its open-loop gain run fell back from Newton to the
20 ms pseudo-transient and had not finished after 9 minutes, when the run was stopped. Each block run
of the model draws its own mismatch, so these samples are the model's alone and not the transistor
channel's.

The sweeps were run again at fca8c39 on 2026-12-21 (`make sweeps SWEEP_CORES=8`, SIGNOFF PASS on every
row of `sweeps/sweeps.toml`), with every block from its extraction and both reading modes. The model
picked the transistors' code at every corner (16, 19 and 12). Figures in °C, from the model, ΔVBE reading
and then the VBE mode with its own trim:

| Corner | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|
| tt, ΔVBE | −0.037 to +0.002 | −0.030 to +0.006 | −0.031 to +0.006 |
| tt, VBE mode | −0.019 to +0.018 | −0.018 to +0.017 | −0.020 to +0.014 |
| ss_cold, ΔVBE | −0.180 to +0.202 | −0.176 to +0.211 | −0.175 to +0.213 |
| ss_cold, VBE mode | −0.096 to +0.158 | −0.093 to +0.159 | −0.093 to +0.157 |
| ff_hot, ΔVBE | +0.092 to +0.513 | +0.093 to +0.513 | +0.076 to +0.508 |
| ff_hot, VBE mode | −0.087 to +0.172 | −0.092 to +0.168 | −0.105 to +0.164 |

A code step at 27 °C is 0.61 to 0.71 °C at every corner. All ten mismatch samples finished at both
temperatures this time: −0.30 to +0.11 °C at −20 °C and −0.04 to +0.73 °C at 80 °C, with codes 18 to 20.
The same run regenerated the VBE mode's design constants at tt, equal to the committed ones to every
digit.

## Simulation time

One channel transient at tt on one thread, `signoff sim signoff/aster_pixel.toml channel --corner tt
-j 1` on an otherwise idle 8-core machine, wall-clock time with extraction and post-processing:

| Netlist | Commit | Time (s) |
|---|---|---|
| schematic | 81c5243 | 55.5 |
| extracted, Sparse 1.3 | a261fbf | stopped at the first edge after hold, 3 minutes in |
| extracted, KLU, ngspice's default operating-point sequence | 9320129 | 121.2 |
| extracted, KLU, 50 µs transient operating point, steps of up to 1 µs | fcfccec | 74.0 |

The operating point had cost about 50 s of each extracted rotation: the log shows it solved twice,
and each time Newton, gmin stepping and source stepping ran to failure before the transient.

The whole `.ci/run` in a clean clone with an empty HOME, at commit 645994d on 2026-12-21, took
25 minutes 19 s on 8 cores: 20 minutes for the channel's rows, 65 s for its planted fault, and
about 4 minutes for the drawn core's DRC, LVS, extraction, loop margins and layout fault.

At commit be9fd91, with the model bench, the sequencer's flow and two more planted faults, the same
run took 22 minutes 21 s: 17 minutes 45 s for the channel's rows, 67 s for its three planted faults,
and about 3.5 minutes for the drawn core. Each of the model bench's three points took 155 to 172 s,
with its block runs beside the transistor channel, and the flow took 83 s. The open-loop gain bench at
tt took 272 s this time against 346 s before.

### The whole macro drawn

The split below compares the two configurations of commit ad61a91 (`signoff run` on each, one after
another, `-j 8`, with other work on some of the cores, 2026-12-21) with the clean-clone `.ci/run` at
commit 6a7df77 (empty HOME, 8 cores, nothing else running, 2026-12-21). Each side is the output of
`python3 doc/run_times.py` on that run's folders under `build/signoff/`, put side by side. The time of
a run is the span of its folder, which for a single-thread ngspice run is about its CPU time; DRC, LVS
and extraction are the checks' own seconds. Rows without a figure before are benches or
configurations that did not run then. The three block benches `bias_step`, `seq_chopper` and
`seq_cosim_check` were in the channel's configuration before, but no row used them, so signoff did not
run them.

| Configuration | Bench or fault | Runs before | Time before (s) | Runs after | Time after (s) | Longest run after (s) |
|---|---|---|---|---|---|---|
| aster_pixel | trimmed | 38 | 4750 | 38 | 2395 | 83 |
| aster_pixel | stability | 3 | 495 | 3 | 316 | 173 |
| aster_pixel | bias_step |  |  | 3 | 316 | 120 |
| aster_pixel | startup | 3 | 376 | 3 | 224 | 76 |
| aster_pixel | model | 3 | 534 | 3 | 190 | 73 |
| aster_pixel | drift | 3 | 287 | 3 | 161 | 56 |
| aster_pixel | offset | 3 | 266 | 3 | 157 | 53 |
| aster_pixel | channel | 3 | 166 | 3 | 101 | 36 |
| aster_pixel | flow | 1 | 118 | 1 | 68 | 68 |
| aster_pixel | fault steering_polarity | 3 | 132 | 5 | 63 | 33 |
| aster_pixel | r7_ota_gain | 3 | 317 | 3 | 45 | 17 |
| aster_pixel | noise | 1 | 19 | 1 | 14 | 14 |
| aster_pixel | trim | 3 | 11 | 3 | 12 | 4 |
| aster_pixel | seq_chopper |  |  | 3 | 10 | 4 |
| aster_pixel | r5_pseudo_resistor | 1 | 20 | 1 | 9 | 9 |
| aster_pixel | bias_ratio | 3 | 7 | 3 | 5 | 2 |
| aster_pixel | fault rx_length | 4 | 2 | 5 | 4 | 3 |
| aster_pixel | cells | 1 | 2 | 3 | 3 | 2 |
| aster_pixel | seq_cosim_check |  |  | 3 | 2 | 1 |
| aster_pixel | fault hold_early | 2 | 1 | 2 | 1 | 1 |
| aster_pixel | r1_ideality | 3 | 2 | 3 | 1 | 0 |
| aster_pixel | sequencer | 1 | 0 | 1 | 0 | 0 |
| amp_core | stability | 3 | 350 | 3 | 420 | 199 |
| amp_core | fault cin_top_plate | 2 | 9 | 2 | 19 | 18 |
| amp_core | drc | 1 | 10 | 1 | 18 | 18 |
| amp_core | cells | 1 | 2 | 1 | 2 | 2 |
| unit_sources | bias_ratio |  |  | 3 | 18 | 8 |
| unit_sources | drc |  |  | 1 | 18 | 18 |
| unit_sources | cells |  |  | 1 | 2 | 2 |
| sensor | drc |  |  | 1 | 14 | 14 |
| sensor | r1_ideality |  |  | 3 | 11 | 5 |
| sensor | fault rx_length |  |  | 5 | 5 | 4 |
| sensor | cells |  |  | 1 | 1 | 1 |
| macro | channel |  |  | 3 | 100 | 38 |
| macro | drc |  |  | 1 | 40 | 40 |
| macro | cells |  |  | 1 | 4 | 4 |
| all | | | 7876 | | 4769 | |

| Configuration | Check | Before (s) | After (s) |
|---|---|---|---|
| aster_pixel | faults | 67 | 33 |
| aster_pixel | spec | 1060 | 550 |
| amp_core | drc | 11 | 19 |
| amp_core | faults | 8 | 18 |
| amp_core | lock | 0 | 0 |
| amp_core | lvs | 2 | 2 |
| amp_core | pex | 2 | 2 |
| amp_core | spec | 181 | 223 |
| unit_sources | drc |  | 19 |
| unit_sources | lvs |  | 2 |
| unit_sources | pex |  | 2 |
| unit_sources | spec |  | 12 |
| sensor | drc |  | 14 |
| sensor | faults |  | 4 |
| sensor | lvs |  | 1 |
| sensor | pex |  | 1 |
| sensor | spec |  | 7 |
| macro | drc |  | 41 |
| macro | lef |  | 1 |
| macro | lvs |  | 4 |
| macro | pex |  | 4 |
| macro | spec |  | 66 |

The two configurations of ad61a91 took 1317 s one after another. The clean-clone `.ci/run` at
6a7df77 took 600 s (10 minutes 0 s) in all, with the channel's configuration on eight cores (550 s of
rows, 33 s of planted faults) and the four drawn blocks' configurations one after another on two more
cores beside it. Its 4,769 core-seconds of runs are 61 % of the 7,876 before, although the macro's
flat channel runs, its DRC and LVS, the block configurations and the sensor-settling bench are new.
Three quarters of the saving is the trimmed bench, whose 38 points went from 125 to 63 s each: reltol 1e-4 halved
every rotation, and gmin stepping with the operating-point holds replaced the 50 µs transient operating
point. No row, corner, point or mismatch sample was dropped.

An earlier clean-clone run, at commit da80708, took 604 s and failed: the model bench at tt and 80 °C
gave no value, because the operating point of its transistor reading run (tt, 80 °C, 1.2 V) failed
with the holds at vcm itself. Held at the reset level, 0.9 mV above vcm, the same run converged by gmin
stepping, and commit 6a7df77 holds the channel, offset and drift benches there.

The last clean-clone `.ci/run`, at commit cb0a623 (the channel's operating-point lines moved into one
include, and documents), gave every figure of 6a7df77 to the printed digit in `doc/results.md`, with
SIGNOFF PASS for all five configurations, in 741 s (12 minutes 21 s). The same runs took about a
quarter longer than at 6a7df77 (3,024 against 2,395 s for the trimmed bench's 38 points), with nothing
else running on the machine, so the time of one clean-clone run on this machine varies by that much.
A further clean-clone run at commit 4f4ca2c, after the layout scripts shared their via stacks and
deferred cuts through `layout/draw.tcl` (every GDS and the LEF unchanged), gave the same figures with
SIGNOFF PASS for all five configurations in 726 s (12 minutes 6 s).

### The VBE mode and the antenna diodes

The clean-clone `.ci/run` at commit fca8c39 (empty HOME, 8 cores, nothing else running, 2026-12-21) took
1467 s (24 minutes 27 s) and gave SIGNOFF PASS for all five configurations. The split below is
`python3 doc/run_times.py` on that run's folders, beside the run at 6a7df77 from the table above. No row,
corner, point or mismatch sample was dropped, and the trimmed bench's 38 points now run seven-period
frames.

| Configuration | Bench or fault | Runs at 6a7df77 | Time at 6a7df77 (s) | Runs at fca8c39 | Time at fca8c39 (s) | Longest run at fca8c39 (s) |
|---|---|---|---|---|---|---|
| aster_pixel | trimmed | 38 | 2395 | 38 | 5565 | 181 |
| aster_pixel | stability | 3 | 316 | 3 | 747 | 393 |
| aster_pixel | model | 3 | 190 | 3 | 634 | 242 |
| aster_pixel | bias_step | 3 | 316 | 3 | 633 | 260 |
| aster_pixel | startup | 3 | 224 | 3 | 621 | 220 |
| aster_pixel | offset | 3 | 157 | 3 | 382 | 138 |
| aster_pixel | drift | 3 | 161 | 3 | 329 | 116 |
| aster_pixel | channel | 3 | 101 | 3 | 181 | 69 |
| aster_pixel | flow | 1 | 68 | 1 | 156 | 156 |
| aster_pixel | fault steering_polarity | 5 | 63 | 5 | 145 | 75 |
| aster_pixel | r7_ota_gain | 3 | 45 | 3 | 121 | 42 |
| aster_pixel | noise | 1 | 14 | 1 | 38 | 38 |
| aster_pixel | r5_pseudo_resistor | 1 | 9 | 1 | 32 | 32 |
| aster_pixel | trim | 3 | 12 | 3 | 23 | 8 |
| aster_pixel | seq_chopper | 3 | 10 | 3 | 14 | 5 |
| aster_pixel | bias_ratio | 3 | 5 | 3 | 13 | 5 |
| aster_pixel | fault rx_length | 5 | 4 | 5 | 8 | 6 |
| aster_pixel | cells | 3 | 3 | 3 | 6 | 3 |
| aster_pixel | seq_cosim_check | 3 | 2 | 3 | 4 | 1 |
| aster_pixel | fault vbe_chop_order |  |  | 2 | 2 | 2 |
| aster_pixel | fault hold_early | 2 | 1 | 2 | 2 | 2 |
| aster_pixel | r1_ideality | 3 | 1 | 3 | 2 | 1 |
| aster_pixel | sequencer | 1 | 0 | 1 | 0 | 0 |
| amp_core | stability | 3 | 420 | 3 | 821 | 430 |
| amp_core | fault cin_top_plate | 2 | 19 | 2 | 35 | 32 |
| amp_core | drc | 1 | 18 | 1 | 25 | 25 |
| amp_core | cells | 1 | 2 | 1 | 12 | 12 |
| unit_sources | drc | 1 | 18 | 1 | 36 | 36 |
| unit_sources | bias_ratio | 3 | 18 | 3 | 35 | 16 |
| unit_sources | cells | 1 | 2 | 1 | 2 | 2 |
| sensor | drc | 1 | 14 | 1 | 28 | 28 |
| sensor | r1_ideality | 3 | 11 | 3 | 22 | 9 |
| sensor | fault rx_length | 5 | 5 | 5 | 10 | 6 |
| sensor | cells | 1 | 1 | 1 | 1 | 1 |
| macro | channel | 3 | 100 | 3 | 251 | 103 |
| macro | drc | 1 | 40 | 1 | 45 | 45 |
| macro | cells | 1 | 4 | 1 | 6 | 6 |
| all |  |  | 4769 |  | 10987 |  |

Every run takes about twice as long as at 6a7df77, the sequencer's OpenROAD flow (68 to 156 s) and the
AC benches (open-loop gain 45 to 121 s, noise 14 to 38 s) as much as the transients, although the flow
holds no analog block and the AC benches gained only Cvbe's four capacitors and switches. So most of the
growth is this machine's, not the design's, and the seventh period of each frame adds a sixth to the
trimmed bench. On this machine
the channel at tt on one thread (`signoff sim signoff/aster_pixel.toml channel --corner tt -j 1`, with
other work beside it) took 43 s with Cvbe drawn and no antenna diodes (bbfdb0b) and 49 to 59 s with the
dpantenna diodes (e416e8f and b54f370). The CI time stays under 30 minutes with 5.5 minutes to spare.

A further clean-clone `.ci/run` at commit 6a5bcbb, after the model's share of V_B, the design levels and
the antenna diode's via stack were each put in one place (every GDS unchanged), took 1437 s (23 minutes
57 s) with SIGNOFF PASS for all five configurations, and gave all 149 figures of the channel's
configuration in `spec/values.csv` equal to those of fca8c39.

### The datasheet's trim and timing statements

The clean-clone `.ci/run` at commit f9f8df7, which changed documents alone (empty HOME, 8 cores,
nothing else running, 2026-12-21), took 567 s (9 minutes 27 s) with SIGNOFF PASS for all five
configurations, the channel's spec check 517 s of it. `python3 doc/results.py` on that run gave every
figure of `doc/results.md` equal to fca8c39's. No row, corner, point or sample was dropped; the runs
were as many as at fca8c39 in every bench, and together they took 0.41 of their time there (the
simulations 0.3 to 0.5 each), so the difference is this machine's. The split by bench, from
`python3 doc/run_times.py` on the run's folders:

| Configuration | Bench or fault | Runs | Run time (s) | Longest run (s) |
|---|---|---|---|---|
| aster_pixel | trimmed | 38 | 2324 | 76 |
| aster_pixel | stability | 3 | 294 | 157 |
| aster_pixel | startup | 3 | 230 | 79 |
| aster_pixel | model | 3 | 229 | 87 |
| aster_pixel | bias_step | 3 | 228 | 89 |
| aster_pixel | offset | 3 | 138 | 46 |
| aster_pixel | drift | 3 | 134 | 49 |
| aster_pixel | channel | 3 | 93 | 32 |
| aster_pixel | flow | 1 | 64 | 64 |
| aster_pixel | r7_ota_gain | 3 | 45 | 16 |
| aster_pixel | fault steering_polarity | 5 | 42 | 21 |
| aster_pixel | noise | 1 | 12 | 12 |
| aster_pixel | r5_pseudo_resistor | 1 | 10 | 10 |
| aster_pixel | trim | 3 | 10 | 3 |
| aster_pixel | seq_chopper | 3 | 7 | 3 |
| aster_pixel | bias_ratio | 3 | 4 | 2 |
| aster_pixel | fault rx_length | 5 | 3 | 2 |
| aster_pixel | cells | 3 | 3 | 1 |
| aster_pixel | seq_cosim_check | 3 | 2 | 1 |
| aster_pixel | r1_ideality | 3 | 1 | 0 |
| aster_pixel | fault hold_early | 2 | 1 | 1 |
| aster_pixel | fault vbe_chop_order | 2 | 1 | 1 |
| aster_pixel | sequencer | 1 | 0 | 0 |
| amp_core | stability | 3 | 383 | 185 |
| amp_core | drc | 1 | 23 | 23 |
| amp_core | fault cin_top_plate | 2 | 18 | 17 |
| amp_core | cells | 1 | 2 | 2 |
| unit_sources | bias_ratio | 3 | 17 | 8 |
| unit_sources | drc | 1 | 15 | 15 |
| unit_sources | cells | 1 | 1 | 1 |
| sensor | drc | 1 | 12 | 12 |
| sensor | r1_ideality | 3 | 10 | 5 |
| sensor | fault rx_length | 5 | 5 | 3 |
| sensor | cells | 1 | 1 | 1 |
| macro | channel | 3 | 91 | 33 |
| macro | drc | 1 | 40 | 40 |
| macro | cells | 1 | 4 | 4 |
| all | | | 4497 | |


### The trim array's Metal5 strips

At afeca4d the vss strips of Metal5 between the trim rows stand 0.24 µm from the 2.35 µm unit
plates, the space that Mn.e asks beside a line wider than 0.39 µm over a run of more than 1 µm; at
9c23c55 they stood 0.21 µm from them. A space check of the rule's text in KLayout's Python
(`Region.space_check` at 0.24 µm with a projection over 1 µm, kept where one side is the edge of a
part wider than 0.39 µm along more than 1 µm, and 0.22 µm beside 0.3 µm on Metal1), run by hand and
not part of CI, found 128 such spaces on Metal5 in amp_core at 9c23c55 and none on Metal1 to Metal5
in unit_sources, sensor, amp_core or the macro in the clean clone's GDS at afeca4d. The macro was
not read at 9c23c55.
An XOR in KLayout of the macro's GDS built at fca8c39 and at afeca4d differs on Metal5 alone, in
8 pieces of 17.8 µm² in all, inside the trim array.

The clean-clone `.ci/run` at afeca4d (empty HOME, 8 cores, nothing else running, 2026-12-24) took
585 s (9 minutes 45 s) with SIGNOFF PASS for all five configurations, the channel's spec check 523 s
of it, and `make antenna` clean on all four cells. `python3 doc/results.py` on that run wrote
`doc/results.md`. Against fca8c39's figures the errors after trim at each point moved by at most
0.003 °C in the ΔVBE reading and 0.009 °C in the VBE mode, the ff_hot trim reading went from
297.818045 K to 297.819538 K, still code 12 and now 0.015 mK under the 12/13 boundary, and the
residual offset after a rotation went from +0.38, −0.25 and −0.29 µV to −0.12, −0.19 and −0.22 µV
(tt, ss_cold, ff_hot). No row, corner, point or sample was dropped. The split by bench and by check,
from `python3 doc/run_times.py` on the run's folders:

| Configuration | Bench or fault | Runs | Run time (s) | Longest run (s) |
|---|---|---|---|---|
| aster_pixel | trimmed | 38 | 2188 | 71 |
| aster_pixel | stability | 3 | 322 | 178 |
| aster_pixel | bias_step | 3 | 249 | 95 |
| aster_pixel | startup | 3 | 247 | 89 |
| aster_pixel | model | 3 | 244 | 94 |
| aster_pixel | offset | 3 | 157 | 55 |
| aster_pixel | drift | 3 | 132 | 47 |
| aster_pixel | channel | 3 | 96 | 34 |
| aster_pixel | flow | 1 | 77 | 77 |
| aster_pixel | r7_ota_gain | 3 | 58 | 21 |
| aster_pixel | fault steering_polarity | 5 | 58 | 30 |
| aster_pixel | noise | 1 | 13 | 13 |
| aster_pixel | trim | 3 | 12 | 4 |
| aster_pixel | r5_pseudo_resistor | 1 | 10 | 10 |
| aster_pixel | seq_chopper | 3 | 8 | 3 |
| aster_pixel | bias_ratio | 3 | 7 | 3 |
| aster_pixel | fault rx_length | 5 | 4 | 3 |
| aster_pixel | cells | 3 | 3 | 2 |
| aster_pixel | seq_cosim_check | 3 | 2 | 1 |
| aster_pixel | fault vbe_chop_order | 2 | 1 | 1 |
| aster_pixel | fault hold_early | 2 | 1 | 1 |
| aster_pixel | r1_ideality | 3 | 1 | 0 |
| aster_pixel | sequencer | 1 | 0 | 0 |
| amp_core | stability | 3 | 375 | 197 |
| amp_core | drc | 1 | 28 | 28 |
| amp_core | fault cin_top_plate | 2 | 14 | 13 |
| amp_core | cells | 1 | 1 | 1 |
| unit_sources | bias_ratio | 3 | 18 | 10 |
| unit_sources | drc | 1 | 14 | 14 |
| unit_sources | cells | 1 | 1 | 1 |
| sensor | drc | 1 | 11 | 11 |
| sensor | r1_ideality | 3 | 9 | 4 |
| sensor | fault rx_length | 5 | 5 | 3 |
| sensor | cells | 1 | 1 | 1 |
| macro | channel | 3 | 98 | 37 |
| macro | drc | 1 | 46 | 46 |
| macro | cells | 1 | 4 | 4 |
| all | | | 4515 | |

| Configuration | Check | Wall-clock time (s) |
|---|---|---|
| aster_pixel | spec | 523 |
| aster_pixel | faults | 30 |
| amp_core | drc | 28 |
| amp_core | lvs | 2 |
| amp_core | pex | 2 |
| amp_core | spec | 198 |
| amp_core | faults | 13 |
| unit_sources | drc | 14 |
| unit_sources | lvs | 2 |
| unit_sources | pex | 2 |
| unit_sources | spec | 12 |
| sensor | drc | 12 |
| sensor | lvs | 1 |
| sensor | pex | 1 |
| sensor | spec | 5 |
| sensor | faults | 3 |
| macro | drc | 47 |
| macro | lvs | 5 |
| macro | pex | 4 |
| macro | lef | 1 |
| macro | spec | 66 |
