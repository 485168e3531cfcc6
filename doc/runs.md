# Runs outside CI

Runs that CI does not repeat, with the command that made each one and whether its figures come from
the schematic or from the extracted amp_core. Since commit a261fbf every bench that holds amp_core
simulates its extracted netlist (capacitance only); the unit sources and the sensor stay schematic.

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

## Resolution of one reading

`signoff sim signoff/aster_pixel.toml noise --corner tt` integrates the output noise from 100 Hz to
300 MHz (one-unit state, chopper static) and divides by √10 for the ten samples of a rotation.

| Channel | Output noise (µV rms) | One reading (mK rms) | Input density at 50 kHz (nV/√Hz) |
|---|---|---|---|
| before the output filter, commit 551dd99 with today's noise bench, schematic | 639.2 | 282.0 | 30.7 |
| with the 600 kΩ output filter, commit da5b540, schematic | 248.0 | 109.4 | 32.8 |

The extracted figure is in the results table. The resistors add about 12 nV/√Hz at the input,
which the noise row still absorbs.

## Simulator tolerance

`make reltol` runs the channel at tt with the configured `reltol=1e-5` and with `reltol=1e-6`
(vntol 1e-8 in both), extracted core, at commit d840a2e on 2026-12-20:

| reltol | reading (K) | error (%) |
|---|---|---|
| 1e-5 | 300.085613 | −0.021452 |
| 1e-6 | 300.085681 | −0.021429 |

The reading moved by 0.00007 K, against the 0.02 °C line of the error budget. The transient
operating point that both rotations now use moved the tt reading by 0.004 K against ngspice's
default sequence (Newton, gmin and source stepping, then a 10 µs transient).

## Crossings

CROSSINGS_TABLE

## Simulation time

CI_TIME
