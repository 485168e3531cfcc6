# Aster-pixel datasheet

Aster-pixel is a temperature-sensing channel for CMOS image sensors, a hard macro in IHP SG13G2. Copies are placed in the pixel array and feed the column ADCs, and each copy gives the imager a die temperature for its dark-signal and conversion-gain corrections. After one gain trim at 27 °C the channel reads within ±1.0 °C from −20 to 80 °C on a 1.08 to 1.32 V supply.

One npn13G2, collector tied to base, is fed alternately by one and by four unit currents of 1 µA. Its VBE steps by (kT/q)·ln 4 every half clock period, and the single unit rotates through five sources, so unit mismatch averages out over one rotation. A capacitive-feedback amplifier with a gain of 12 amplifies the step, an output chopper demodulates it, and the column ADC takes ten samples of outp − outn per rotation. The mean of those ten samples divided by 716.7 µV/K is the temperature in kelvin.

The macro is used as follows:

- The imager supplies vdd, a temperature-independent 1 µA reference current at iref, vcm at 0.5 V from the column ADC and a 50 kHz clock to the sequencer.
- The sequencer (`rtl/sequencer.sv`) drives steer0 to steer4, chop, hold and vbe. It is a separate logic block and is not part of `.subckt aster_pixel`.
- The reading mode is set on the sequencer's vbe_mode input: low for the ΔVBE reading of the specification, high for the [VBE mode](#vbe-mode), whose reading does not depend on the column ADC's reference.
- The column ADC samples outp − outn 0.5 µs before every clock edge, and the imager averages the ten samples of each rotation.
- A trim code is found once per die at 27 °C (see [Trim procedure](#trim-procedure)) and held static on trim0 to trim4.

## Block diagram

```
                 vdd   iref                                 vcm   trim0..4
                  |     |                                    |       |
 steer0..4 --> +--v-----v--------+   sensor    +-------------v-------v----------------+
               | unit_sources    |------+----->| amp_core (drawn)                     |
               | five 1 uA units |      |      | Cin -> ota -> filter -> chopper -----|--> outp, outn
               | and their       |--+   |      | Cf trim banks, cmfb, reset switches  |    to the column ADC
               | steering pairs  |  |   |      +--------^------------------^----------+
               +-------+---------+  |   |               |                  |
                       | ibias      |   |               |              hold, chop
                       +------------|---|---------------+
                               dump |   |
                          +---------v---v--------+
                          | sensor: npn at       |
                          | sensor, dump npn, Rx |
                          +----------------------+

 sequencer (RTL, outside the subcircuit): clk, rst_n, vbe_mode --> steer0..4, chop, hold, vbe
```

The cross resistor Rx between the sensor and the dump npn cancels the drift of the npn's ideality with temperature. The filter is an rppd of about 600 kΩ on each amplifier output, which with the ADC load limits the output noise band.

## Pins

The table lists the ports of `.subckt aster_pixel` in `cells/aster_pixel.spice` in netlist order. The xschem symbol `cells/aster_pixel.sym` has the same pins in the same order. Positions are measured from the macro's lower-left corner along the edge named, as `make layout` draws them at d02a9a0 and the LEF abstract `build/layout/aster_pixel.lef` gives them. Every signal pin reaches the edge, and the south pins run up to their block on the same metal.

| Pin | Direction | Value | Layer | Edge | Position (µm) |
|---|---|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V, analog blocks and switch drivers | Metal4 | south, strap across the whole width | y 5.0 to 7.0 |
| vss | supply | 0 V. The sensor's Kelvin return (sref) joins vss at the sensor. | Metal4 | south, strap across the whole width | y 2.0 to 4.0 |
| iref | in | 1 µA drawn from the pin by an external sink, temperature-independent | Metal3 | south | x 320.3 to 320.9 |
| vcm | in | 0.5 V from the column ADC (10 kΩ source in the testbenches) | Metal3 | south | x 58.5 to 59.5 |
| steer0 to steer4 | in | from the sequencer, CMOS levels. A high bit steers its unit to the sensor. | Metal3 | south | x 102.63 + 35 k to 103.23 + 35 k for steer k |
| chop | in | from the sequencer. High crosses the output pair. | Metal3 | south | x 335.84 to 336.64 |
| hold | in | from the sequencer. High closes the reset switches across both feedback banks. | Metal4 | east | y 174.9 to 175.5 |
| vbe | in | from the sequencer. High moves the plate of Cvbe on inp from sref to the sensor (VBE mode only, low otherwise). | Metal3 | south | x 82.5 to 83.5 |
| trim0 to trim4 | in | static trim code, trim4 is the MSB, 16 is the mid code. A high bit adds its unit to Cf and lowers the gain. | Metal3 | south | x 62.5 + 4 k to 63.5 + 4 k for trim k |
| outp, outn | out | to the column ADC, 1 pF to vss on each side. The mean of the demodulated difference is 716.7 µV/K (215 mV at 27 °C). | Metal3 | south | outp x 351.84 to 352.64, outn x 353.04 to 353.84 |

The sequencer's own ports are clk (in, 50 kHz), rst_n (in, asynchronous, low active), vbe_mode (in, the reading mode, sampled at the start of each frame) and the outputs steer[4:0], chop, hold and vbe that drive the pins above.

## Layout

The macro is 432.0 × 292.0 µm (126,122 µm²), drawn by `make layout` at 6a7df77, with its LEF abstract beside the GDS in `build/layout/`. amp_core takes the upper right, the unit sources lie under it, and the sensor sits west of amp_core's input capacitors, level with its sensor pin. The sensor net runs on Metal4 between vss shields under a Metal5 vss cover, and no clock or steering line comes near it. Routing over the macro must keep off Metal5 and TopMetal1, which the MIM array and the covers use, and the LEF blocks every layer the macro draws.

| Block | Bounding box (µm) | Area (µm²) | Share |
|---|---|---|---|
| amp_core | 374.2 × 215.2 | 80,518 | 63.8 % |
| unit_sources | 233.6 × 65.6 | 15,324 | 12.2 % |
| sensor | 32.1 × 49.9 | 1,601 | 1.3 % |
| top-level wiring, straps and spacing | | 28,679 | 22.7 % |

![aster_pixel layout](aster_pixel_layout.png)

### Antenna and fill

Every control input reaches only gates inside the macro, so each one carries the kit's antenna diode (dpantenna, 0.45 × 0.45 µm, 0.2025 µm² of p+ diffusion in an n-well ring tied to vdd) in the block that owns its gates. The n+ dantenna to the substrate is not used, because its ngspice model stalls the transient whenever its net dips slightly under vss. The LEF abstract gives each input pin its gate and diffusion area.

| Pins | Diode | ANTENNAGATEAREA (µm²) | ANTENNADIFFAREA (µm²) |
|---|---|---|---|
| steer0 to steer4 | in unit_sources, west of each unit's driver | 0.195 | 0.2025 |
| chop | in amp_core, under the pin's stub | 0.195 | 0.2025 |
| hold | in amp_core, under its track at the east edge | 0.117 | 0.2025 |
| trim0 to trim4, vbe | in amp_core, under each pin's stub south of the MIM array | 0.234 | 0.2025 |
| iref, vcm | none, both reach diffusion in the macro | 2840 and 8.0 | 19.2 and 5.1 |

`make antenna` runs the kit's antenna deck (`run_drc.py --antenna_only`, one thread) on unit_sources, sensor, amp_core and the macro, each on its own, and fails on any violation or on a missing report. `make test` runs it, because signoff runs no antenna rules on an analog block. Without the diodes the deck finds 24 gates over Ant.b on the macro (cumulative ratios of 377 to 675 against 200, Metal3 to TopMetal2), 22 of them already in amp_core alone. With them every cell and the macro are clean.

The macro is drawn without fill, and the chip's fill must bring every layer to the kit's density. Metal fill is blocked by the kit's NoMetFiller layer (160/0), which the top cell carries over the bounding boxes of the three blocks below, 58,504 µm² or 46 % of the macro. Fill there would couple unevenly into Cin and Cf and break the matched surroundings of the unit sources and the npns. Metal fill may enter everywhere else, over the OTA, the output cell and the top-level wiring, and it must make up for the blocked area in every density window that holds the macro.

| Metal fill blocked over | x (µm) | y (µm) |
|---|---|---|
| the MIM array with its trim switch row (amp_caps) | 50.00 to 288.64 | 84.00 to 258.24 |
| unit_sources | 90.00 to 323.60 | 9.20 to 74.80 |
| sensor | 5.91 to 38.00 | 241.26 to 291.08 |

Positions are measured from the macro's lower-left corner, as in the pin table. Activ and GatPoly fill may enter the whole macro, and the kit's fillers keep it from the devices by their own spacing rules (AFil.c to AFil.e, GFil.d and GFil.e). The kit's Activ.nofill and GatPoly.nofill layers are not drawn, because Magic reads them onto its active and poly planes, and the macro's extraction then loses the devices under them.

The kit's density deck on the macro alone (`run_drc.py --path=build/layout/aster_pixel.gds --topcell=aster_pixel --density_only --density_thr=1 --mp=1`, at cbb4d31) gives the figures below. They are the same with and without NoMetFiller, which the deck does not count. Every layer is under its minimum, as expected before the chip's fill.

| Layer | Activ | GatPoly | Metal1 to Metal4 | Metal5 | TopMetal1 | TopMetal2 |
|---|---|---|---|---|---|---|
| Density on the macro (%) | 8.36 | 7.20 | 1.89, 1.58, 3.20 and 4.10 | 28.08 | 23.62 | 0.00 |
| Kit's range (%) | 35 to 55 | at least 15 | 35 to 60 | 35 to 60 | 25 to 70 | 25 to 70 |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | −20 | 27 | 80 | °C |
| Reference current at iref | | 1 | | µA |
| vcm | | 0.5 | | V |
| Clock frequency (50 % duty) | | 50 | | kHz |
| ADC sampling capacitance per side | | 1 | | pF |
| ADC sampling instant before each clock edge | | 0.5 | | µs |

The channel has been simulated only at 50 kHz, with 1 ns clock edges through 1 kΩ.

## Electrical characteristics

Typ is the tt corner. Min and max are the extremes over the three corners below, with the corner that sets each of them in parentheses. Figures from the model say so in the netlist column.

| Corner | Transistors | Supply (V) | Temperature (°C) | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss_cold | ss | 1.08 | −20 | wcs |
| ff_hot | ff | 1.32 | 80 | bcs |

The run column names where each figure was made:

- CI is the clean-clone run of `.ci/run` at commit afeca4d on 2026-12-24, whose whole table is in `doc/results.md`.
- Sweeps is `make sweeps` at fca8c39 on 2026-12-21, every block from its extraction, in both reading modes.
- DS is a `signoff sim` run made for this datasheet at commit fca8c39 (one bench, one corner, `-j 1`): the noise bench at ss_cold and ff_hot and the trim bench's smallest step, on the same netlists as CI then.

The layout at fca8c39 differs from afeca4d's only in the trim array's Metal5 vss strips, which stood 0.21 µm from the unit plates there and stand 0.24 µm from them now. Between CI at the two commits the errors after trim at each point moved by at most 0.003 °C in the ΔVBE reading and 0.009 °C in the VBE mode. Sweeps and DS were not run again at afeca4d.

The netlist column says what was simulated. Extracted means every block that the bench holds is simulated from its layout extraction (capacitance only), with the top level from its schematic and the top-level wire estimates. Flat means the whole macro extracted from its layout.

| Parameter | Conditions | Min | Typ | Max | Unit | Run | Netlist |
|---|---|---|---|---|---|---|---|
| Error after trim | trim at 27 °C and 1.2 V, read at −20, 27 and 80 °C and at 1.08 and 1.32 V | −0.18 (ss_cold) | −0.03 to +0.005 | +0.51 (ff_hot, code 12, see notes) | °C | CI | extracted |
| Error after trim, every degree | the model's own trim at 27 °C and 1.2 V, read from −20 to 80 °C in 1 °C steps at 1.08, 1.2 and 1.32 V | −0.18 (ss_cold) | −0.04 to +0.01 | +0.51 (ff_hot, code 12, see notes) | °C | Sweeps | model |
| VBE mode's error after its trim, every degree | as above, the model's own VBE-mode trim | −0.11 (ff_hot) | −0.02 to +0.02 | +0.17 (ff_hot) | °C | Sweeps | model |
| Model against transistors after trim | tt, −20, 27 and 80 °C, model taken at the transistors' code | −0.016 | | −0.005 | °C | CI | model and extracted |
| Error after trim over mismatch | ss_cold, 1.08 V, −20 and 80 °C, 10 samples, each with its own trim | −0.30 (−20 °C) | | +0.73 (80 °C) | °C | Sweeps | model |
| Mismatch samples within ±1.5 °C after their own trim | ss_cold, 1.08 V, −20 and 80 °C, 10 fixed seeds | 1.0 (ss_cold) | | | share | CI | extracted |
| Error before trim | code 16, each corner at its own supply and temperature | −0.85 (ff_hot) | −0.008 | +0.58 (ss_cold) | % | CI | extracted |
| Error before trim, whole macro | as above, on the macro's flat extraction | −0.85 (ff_hot) | −0.008 | +0.58 (ss_cold) | % | CI | flat |
| Error before trim, in kelvin | as above, reading minus temperature | −3.01 (ff_hot) | −0.02 | +1.46 (ss_cold) | K | CI | extracted |
| Resolution of one reading, 1σ | ten samples averaged, `.noise` estimate over 100 Hz to 300 MHz | 96.2 (ss_cold) | 111.6 | 129.5 (ff_hot) | mK rms | CI at tt, DS at the others | extracted |
| Input-referred noise density | 50 kHz, one-unit state, chopper static, `.noise` estimate | 28.8 (ss_cold) | 33.3 | 38.8 (ff_hot) | nV/√Hz | CI at tt, DS at the others | extracted |
| Conversion time | one frame of six clock periods at 50 kHz (seven in the VBE mode) | | 120 (140) | | µs | `rtl/sequencer.sv`, checked by the sequencer bench in CI | RTL |
| Supply current | i(vdd) averaged from 30 to 130 µs of a frame | 118.7 (ss_cold) | 127.2 | 134.9 (ff_hot) | µA | CI | extracted |
| Energy per reading E | supply current × vdd × 120 µs (140 µs in the VBE mode) | 15.4 (ss_cold) | 18.3 (21.4) | 21.4 (ff_hot) | nJ | computed from the rows above | extracted |
| Resolution figure of merit | E × σ², both at the same corner, ΔVBE reading | 142 (ss_cold) | 228 | 358 (ff_hot) | pJ·K² | computed from the rows above | extracted |
| Differential phase margin | lower of hold open and closed, 1 pF ADC load | 83.5 (ff_hot) | 86.4 | 91.1 (ss_cold) | ° | CI | extracted |
| Common-mode phase margin | as above | 66.4 (ff_hot) | 67.7 | 68.8 (ss_cold) | ° | CI | extracted |
| Trim range up | code 0 against code 16, 27 °C and 1.2 V | 3.58 (ss_cold) | 3.63 | 3.69 (ff_hot) | % of gain | CI | extracted |
| Trim range down | code 16 against code 31, 27 °C and 1.2 V | 3.13 (ss_cold) | 3.18 | 3.23 (ff_hot) | % of gain | CI | extracted |
| Largest trim step | between adjacent codes, as a reading change at 27 °C | 0.668 (ss_cold) | 0.678 | 0.689 (ff_hot) | °C | CI | extracted |
| Smallest trim step | as above | 0.627 (ss_cold) | 0.635 | 0.645 (ff_hot) | °C | DS | extracted |
| Start-up | from the end of a 10 µs supply ramp, reset released, clock running | 8.3 (ff_hot) | 9.3 | 11.0 (ss_cold) | µs | CI | extracted |
| Sensor settling | to 1 µV after each steering edge, Cin to a virtual ground | 2.66 (ss_cold) | 2.86 | 3.12 (ff_hot) | µs | CI | extracted |
| Residual offset after one rotation | steering held, chopper clocked, referred to the sensor | −0.22 (ff_hot) | −0.12 | −0.19 (ss_cold) | µV | CI | extracted |
| Macro area | bounding box, 432.0 × 292.0 µm | | 126,122 | | µm² | CI, and `make layout` at fca8c39 | layout |
| amp_core area | bounding box, 374.2 × 215.2 µm | | 80,518 | | µm² | CI | layout |
| unit_sources area | bounding box, 233.6 × 65.6 µm | | 15,324 | | µm² | CI | layout |
| sensor area | bounding box, 32.1 × 49.9 µm | | 1,601 | | µm² | CI | layout |
| Sequencer setup slack | 50 kHz clock, 5 % derate, slow and fast cell corners | 5997.35 (slow) | | 5998.61 (fast) | ns | CI | routed |
| Sequencer hold slack | as above | 0.102 (fast) | | 0.389 (slow) | ns | CI | routed |
| Sequencer routing and antenna violations | after detailed routing | | 0 | | count | CI | routed |
| Sequencer cell area | 75 cells with 20 flip-flops after synthesis, without fill | | 1,686 | | µm² | the flow in CI at fca8c39 | synthesised |

Notes on the table:

- The noise and resolution figures are estimates from `.noise` in the one-unit state with the chopper static, because ngspice has no periodic noise analysis and its devices are silent in transient. The resolution integrates the whole output band and divides by √10 for the ten samples of a reading.
- The noise bench left the amplifier inputs 0.65 mV from vcm at ss_cold and 1.85 mV at ff_hot, inside the 10 mV that the bench is held to at tt.
- The supply current is that of the transistor blocks. The sequencer is cosimulated RTL, so its cells are not in the figure.
- What the trim leaves is a gain error, so it grows in proportion to absolute temperature. The nearest code leaves at most half of the largest step at 27 °C (0.34 °C at ff_hot), which becomes about 0.41 °C at 80 °C. The trim procedure can pick the code next to the nearest one and leave more (see [Trim procedure](#trim-procedure)).
- At ff_hot the trim reading lies at the rounding boundary between codes 12 and 13, so a die there can take either code. The ff_hot figures of both error-after-trim rows are for code 12.
- The VBE mode's figures are in [its section](#vbe-mode).
- The mismatch row has one figure only, because the specification runs mismatch at ss_cold alone.


## Timing

The sequencer registers its outputs on both clock edges. Each rising edge starts a one-unit half with chop high, and each falling edge starts a four-unit half with chop low, so outp − outn is +G·ΔV/2 in both halves. A frame is six clock periods (120 µs): one hold period, then the five-period rotation. The VBE mode adds one period (see [VBE mode](#vbe-mode)).

| Frame period | Clock half | steer4..steer0 | chop | hold | ADC sample read |
|---|---|---|---|---|---|
| reset (rst_n low) | either | 00011 | 0 | 1 | no |
| 0 (hold) | high | 00011 | 0 | 1 | no |
| 0 (hold) | low | 00011 | 0 | 1 | no |
| 1 | high | 00001 | 1 | 0 | yes |
| 1 | low | 11110 | 0 | 0 | yes |
| 2 | high | 00010 | 1 | 0 | yes |
| 2 | low | 11101 | 0 | 0 | yes |
| 3 | high | 00100 | 1 | 0 | yes |
| 3 | low | 11011 | 0 | 0 | yes |
| 4 | high | 01000 | 1 | 0 | yes |
| 4 | low | 10111 | 0 | 0 | yes |
| 5 | high | 10000 | 1 | 0 | yes |
| 5 | low | 01111 | 0 | 0 | yes |

After period 5 the next rising edge starts period 0 again. While hold is high, two units feed the sensor and the reset switches close, so the amplifier is zeroed at the centre of its swing before every rotation. The samples of the hold period must be discarded.

- rst_n is asynchronous and low active. It sets the reset state above at once.
- The first rising edge after rst_n rises starts a hold period, and hold falls at the second rising edge. The first reading is complete 120 µs after the first rising edge.
- Each sample is taken 0.5 µs before the clock edge that ends its half period.
- Apart from reset, hold changes at rising clock edges only.
- The clock must run without a pause from a frame's hold period to the end of its rotation, and a frame in which the clock stopped must be discarded. While hold is low the amplifier's inputs float and drift on gate leakage, and the sequencer keeps its last outputs while the clock stands, so a pause spoils the frame's later samples. The next hold period resets the amplifier.

The table follows `rtl/sequencer.sv`, and the sequencer's self-checking bench checks every output on every edge. The waveform of one frame at tt is among the curves below.

## Trim procedure

The gain trim needs one reading at a known temperature near 27 °C:

1. Hold the die at the reference temperature with vdd at 1.2 V and the code at 16.
2. Take one reading, the mean of the ten samples of a rotation divided by 716.7 µV/K.
3. Pass the reading and the reference temperature to `aster_pixel.trim.trim_code`, and hold the code it returns on trim0 to trim4.

The procedure picks the code whose feedback capacitance scales the gain by reference/reading. The reading's divisor stays at the nominal gain for every code. A reading that is high needs a larger Cf, so the code rises. The procedure assumes the nominal ratio of Cf0 to the trim unit, 434.8 units (1/0.0023), which the drawn array does not match: the trim ranges in CI put Cf0 (16/range up, or 15/range down − 31, in trim units) near 441.2 units at tt, 447.5 at ss_cold and 433.7 at ff_hot. The computed code then departs from the exact one by about (Cf0 − 434.8)·(reading/reference − 1) codes, about 13·(reading/reference − 1) at ss_cold. For a reading far from the reference it can pick the code next to the nearest one, and then more than half a step is left at the trim temperature. The nearest code would leave at most half of the largest step, 0.34 °C.

The readings below are those of the trimmed-error bench's trim rotation at code 16, 27 °C and 1.2 V, with the process and passives of each corner (CI runs, extracted). Run from the project root:

```python
from aster_pixel import trim

readings = {"tt": 300.125292, "ss_cold": 302.044370, "ff_hot": 297.819538}
for corner, reading_k in readings.items():
    code = trim.trim_code(reading_k, reference_k=300.15)
    print(f"{corner:8s} {reading_k:.3f} K  ->  trim code {code}")
```

```
tt       300.125 K  ->  trim code 16
ss_cold  302.044 K  ->  trim code 19
ff_hot   297.820 K  ->  trim code 12
```

At ff_hot the trim reading lies at the rounding boundary between codes 12 and 13. `trim_code` maps it to 12.49998 before rounding, 0.00002 of a code or 0.015 mK of reading below the boundary at 297.81955 K, far less than one reading's noise (129.5 mK rms at ff_hot). A die at ff_hot can therefore take either code, depending on the reference's error and on noise. A die at code 13 reads lower by one trim step, which scales with absolute temperature. The ff_hot figures in this datasheet are for code 12, and none was taken at code 13.

## VBE mode

In the VBE mode the reading is a ratio of two samples of one ADC, so it does not depend on the column ADC's reference. The ΔVBE reading divides a sample by 716.7 µV/K, and 1 % of reference error is 3 K there. The mode converts VBE through a capacitor Cvbe (two Cf0 units, 0.354 pF, 0.323 of Cf at the mid code in the extraction) whose plate moves from sref to the sensor, and the amplifier, the chopper and the ADC then take the step as they take the rotation's.

The mode is selected by the sequencer's input vbe_mode, which is sampled at the rising edge that starts each frame. With vbe_mode low every output and every figure is that of the six-period frame above, and Cvbe's plate stays at sref.

### Frame

A frame is seven clock periods (140 µs): the hold period, one VBE period, then the five-period rotation of the table above. Through the VBE period the steering keeps its two-unit hold state, so Cin sees no step, and hold is low.

| Frame period | Clock half | steer4..steer0 | chop | hold | vbe | ADC sample read |
|---|---|---|---|---|---|---|
| 0 (hold) | high and low | 00011 | 0 | 1 | 0 | no |
| VBE | high | 00011 | 0 | 0 | 1 | yes, s1 |
| VBE | low | 00011 | 1 | 0 | 0 | yes, s2 |
| 1 to 5 | as in the six-period frame | | | | 0 | yes, ten samples |

The plate's upward step drives aop − aon positive, the opposite of the rotation's one-unit half, so chop is low in the VBE period's first half and high in its second. chop then changes only at the VBE period's falling edge and stays high into the rotation's first half. A change of vbe_mode in mid-frame acts at the next frame.

### Reading

With V_Δ the mean of the rotation's ten samples and V_B = (s1 + s2)/2, in which the reset level and the amplifier's offset cancel,

    X = V_Δ / V_B,   μ = a·X / (1 + b·X),   T [K] = A·μ + B + C·μ²

Cf and the ADC's reference cancel in X = (Cin/Cvbe)·ΔVBE/VBE. The trim sets a and b (below). A, B and C are design constants, together with the design's weight α and its V_Δ and V_B at the mid code, generated from the model at tt by `make vbe-design` into `aster_pixel/vbe_constants.py`:

| Constant | Value | Meaning |
|---|---|---|
| α | 0.3313 | weight of V_Δ against V_B that makes V_B + α·V_Δ flat from −20 to 80 °C |
| A | 810.24 K | slope of T on μ |
| B | −14.48 K | offset of T on μ |
| C | −87.14 K | the fixed second-order term, the curvature of VBE + α·V_Δ |
| V_Δ, V_B at 27 °C | 0.21512 V, 0.10425 V | the design channel at tt and code 16 |

The quadratic leaves at most 0.018 °C of the model's reading at tt from −20 to 80 °C.

### Trim

The VBE mode is trimmed from the same frame at 27 °C and 1.2 V as the code, read with an exact ADC reference (vdd/2 equals the nominal 0.6 V there), against the tester's reference temperature T₀:

    a = α · V_Δ,design(T₀) / V_Δ,   b = a − (V_B − V_B,design(T₀)) / V_Δ

a removes the gain error of ΔVBE (Rx's corners, Cin/Cvbe). V_B's departure from the design's is VBE's process shift, which is PTAT, so b subtracts it from VBE in proportion to V_Δ. Both are held by the imager with the die's code. `aster_pixel.trim.vbe_trim` computes them, and `aster_pixel.reading.ratio_temperature` reads a frame with them.

The frames below are the trimmed bench's trim frames at code 16, 27 °C and 1.2 V, with the process and passives of each corner (CI, extracted). Run from the project root:

```python
from aster_pixel import reading, trim, vbe_constants

frames = {"tt": (0.215121, 0.104258), "ss_cold": (0.216496, 0.105579), "ff_hot": (0.213468, 0.103225)}
for corner, (v_delta, v_b) in frames.items():
    a, b = trim.vbe_trim(v_delta, v_b, 300.15, vbe_constants)
    kelvin = reading.ratio_temperature(v_delta, v_b, a, b, vbe_constants)
    print(f"{corner:8s} a = {a:.6f}  b = {b:.6f}  reads {kelvin - 273.15:.3f} C")
```

```
tt       a = 0.331320  b = 0.331298  reads 27.002 C
ss_cold  a = 0.329216  b = 0.323092  reads 27.002 C
ff_hot   a = 0.333885  b = 0.338702  reads 27.002 C
```

At ss_cold VBE is high (V_B 1.3 % above the design's), so b is below a and the mode reads −1.11 °C before its trim. At ff_hot VBE is low and the mode reads +0.40 °C before it. The 0.002 °C left at 27 °C is the quadratic's residual there.

### Accuracy

The trimmed bench reads both modes from the same two frames (CI, extracted). The VBE mode's figures are the same with the ADC's reference exact and at vdd/2, because the reference cancels in X. The ΔVBE reading with the reference at vdd/2 follows the supply, about 11 % high at 1.08 V and 9 % low at 1.32 V.

| Error after trim, −20, 27 and 80 °C at 1.08 and 1.32 V (°C) | tt | ss_cold | ff_hot |
|---|---|---|---|
| VBE mode, ADC reference at vdd/2 (our own row, ±1.0) | −0.003 to +0.046 | −0.11 to +0.18 | −0.09 to +0.14 |
| ΔVBE reading, exact reference (the specification's row) | −0.03 to +0.005 | −0.18 to +0.21 | +0.14 to +0.51 at code 12 |
| ΔVBE reading, ADC reference at vdd/2 | −32.1 to +39.2 | −31.9 to +39.5 | −32.0 to +39.4 |

The VBE mode also meets its stretch row (±0.5 °C) at every corner. Its trim removes the gain error of ΔVBE that the code trim removes in steps, without the code's quantization, which is why it reads closer at ff_hot than the ΔVBE reading. The model's VBE mode agrees with the transistors within 0.027 °C at tt, −20, 27 and 80 °C (row `vbe_model_agreement`).

### Resolution

From the noise bench's integrated output noise (a `.noise` estimate, as for the ΔVBE reading), with V_Δ the mean of ten samples and V_B of two:

| Reading | ss_cold | tt | ff_hot | Unit |
|---|---|---|---|---|
| One VBE-mode frame | 268 | 311 | 361 | mK rms |
| V_B averaged over eight frames, V_Δ from one | 109 | 126 | 147 | mK rms |
| ΔVBE reading of one frame, for comparison | 96.2 | 111.6 | 129.5 | mK rms |

V_B's two samples weigh in the reading about as much as V_Δ's ten, so one frame is about 2.8 times noisier than the ΔVBE reading. The die's temperature moves slowly, so an imager may average V_B over several frames. The tt figures are CI's and the others DS.

## Curves

Every curve is made by a script in `doc/` and names in the figure the run that made it, with its commit. `make datasheet` builds the cosimulated sequencer and the layout, runs the trim and stability benches at the three corners and the channel at tt (`signoff sim` into `build/datasheet/`), and redraws the pictures. It takes about nine minutes on two cores and is not part of CI. Seven of them go to the stability bench at ss_cold and ff_hot, where every operating point falls back to the bench's 4 ms pseudo-transient, and `make datasheet DATASHEET_CORNERS=tt` draws tt alone in about two minutes. The generators need the packages in `doc/requirements.txt`, and `doc/plot_layout.py` runs with the Python that has the klayout module (`PYTHON_EXE`).

The trim transfer of the extracted amp_core at 27 °C and 1.2 V, from the trim bench (`doc/plot_trim.py`). The gain falls by about 0.22 % for each code, and the reading step stays under the 0.8 °C limit at every code.

![Trim transfer](trim_transfer.png)

The return ratio of the differential and common-mode loops with the 1 pF ADC load, from the stability bench (`doc/plot_loops.py`). At tt both hold states are drawn, and at the other corners the one with hold closed, which has the lower margin there.

![Loop gain and phase](loop_gain.png)

The first frame after reset of the channel at tt and code 16, untrimmed, from the channel bench with the extracted core (`doc/plot_channel.py`). The dots are the ten ADC samples of the rotation.

![Channel at tt](channel_tt.png)

The amp_core layout (`doc/plot_layout.py`). The MIM array for Cin and both feedback banks is to the west, the OTA over the common-mode loop, output filter and chopper to the east.

![amp_core layout](amp_core_layout.png)

## Accuracy against temperature

The lines are the model after its own trim at 27 °C and 1.2 V, at every degree from −20 to 80 °C, and
the points are the transistor channel after its trim, read at −20, 27 and 80 °C (`doc/plot_accuracy.py`).
The upper row is the specification's ΔVBE reading with an exact ADC reference, the lower row the VBE mode
with the reference at vdd/2. In every sweep and every transistor run the model and the transistors picked
the same code, 16 at tt, 19 at ss_cold and 12 at ff_hot. At ff_hot the trim reading lies at the rounding
boundary between codes 12 and 13, so a die there can take either code, and the ff_hot figures are for
code 12. At the three temperatures of the specification
the model bench puts the model within 0.017 °C of the transistors at tt in the ΔVBE reading and within
0.033 °C in the VBE mode.

![Error after trim](accuracy.png)

The ΔVBE reading's error after trim is set by two causes. The curvature that Rx leaves follows the rppd
corner, so it reaches about +0.29 °C at 80 °C with wcs passives and −0.25 °C with bcs passives. And the
code leaves a step's remainder at 27 °C, which scales with absolute temperature. At ff_hot code 12
leaves +0.34 °C at 27 °C, so the two add to +0.51 °C at −20 °C. The VBE mode's trim is continuous,
so it leaves nothing at 27 °C, and its worst point is +0.17 °C at ff_hot and −20 °C. The supply moves
either reading by up to about 0.02 °C between 1.08 and 1.32 V, with an exact reference.

The model's sweeps outside CI also give the error at 27 °C at every code, 0.61 to 0.71 °C a step, and
the error after trim of mismatch samples at ss_cold and 1.08 V, −0.30 to +0.11 °C at −20 °C and −0.04
to +0.73 °C at 80 °C (ten samples each, see `doc/runs.md`). Each of the model's block runs draws its own
mismatch, so those samples are not the ones that the transistor channel draws.
