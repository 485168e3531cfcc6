# Design failures

Each failure met while building the channel, with its cause and its fix.

## Unit sources

- **Unit output resistance only 55 to 70 MΩ at ss_cold.** The first unit was a self-cascode with one shared gate, and its source device fell into triode at 0.11 V. We gave the cascode its own bias from a PMOS diode at high current density, and made the cascode long, in weak inversion, with its n-well at its source. The unit now reaches 2.4 GΩ at ss_cold (DC sweep of one unit).
- **Cascode bias copy at twice its current.** The 8u/8u copy carried 0.5 µA instead of 0.25 µA, which left 0.35 V across the unit sources. The copy is now 4u/8u.
- **Off-switch leakage at ff_hot.** With the steering wells on vdd, the off switch's drain junction leaked into the sensor and moved the 1:4 ratio by −50 ppm. Each steering pair's n-well is now tied to the pair's common node, which leaves −29 ppm.

## Sensor

- **Self-heating lost in the extraction.** The extracted npn13G2 instances carry Nx alone, so the drawn sensor simulates with the kit's default self-heating, while the schematic had it off. The drawn cells ran at every corner, and the curvature moved by under 0.02 °C, so the schematic now keeps the default too and both agree.
- **Curvature over-corrected at the planned Rx.** About 680 kΩ gave −0.2 °C at −20 °C and +0.38 °C at 80 °C after a 27 °C trim, because rppd's own +170 ppm/K adds to the correction. A sweep of its length put Rx at 606 kΩ (Rx·Iu = 0.61 V).

## Channel

- **Untrimmed reading 0.8 % low at tt after the first Cin.** The npn with Rx reads 2.8 % low, not the 2.3 % that the first Cin was sized for. The last Cin unit grew from 25 to 26.2 µm, which took the tt reading to −0.03 %.
- **No operating point at ss, −20 °C, 1.08 V.** The reading rotation of the trimmed-error bench stopped at its first time point with the sensor npn in trouble, while the same circuit at 27 °C converged. Nodesets near the reset state (sensor 0.7 V, amplifier nodes 0.5 V) made it converge, but then the 80 °C runs failed the same way, because 0.7 V is far from the sensor's VBE there. The amplifier's inputs and outputs now get nodesets at 0.5 V and the npn nodes are left free, which converged at both temperatures on every corner tried.

## Benches

- **Trim-condition run at the corner's temperature.** `reset` restores the deck's own `.temp`, so a run meant for 27 °C ran at the corner temperature. `option temp` is now set after `reset`.

## Amplifier

- **Power-up latch with both outputs at 0 V.** cmo followed the sense side of the cmfb, so the common-mode loop could rest with everything off. cmo now follows the vcm side, and the fold sources are set by an input replica.
- **Return ratio negative at low frequency at the cmo/cmc break.** The tail's output conductance, with the input common mode following the output, made an inner positive common-mode loop of gain about 270. A tenth-size replica of the input pair and tail now sets the fold sources with 1.6 times overcompensation, so that inner loop is negative.
- **Common-mode phase margin only 42°.** Slow poles in the cmfb mirror and at the output nodes caused it. The sense pairs are now narrow and long and the mirrors have L = 1 µm.
- **Stuck state with the outputs high.** Fixed fold sinks held the first-stage nodes low. The sinks are now wholly set by cmc.
- **Output common mode at 0.61 V.** The mirror fingers had different widths. Every mirror now uses one finger width.
- **NMOS reset switch leaked 20 pA at ff and 80 °C.** The reset switch is now a PMOS alone, in series with a 124 kΩ rppd.
- **Reset too slow at ss.** With a 4 µm switch the inputs were still 7.6 mV off after the 20 µs hold. The switch is now 12 µm.
- **Input gate leakage above the pseudo-resistor current.** With no voltage across the pseudo-resistors, about 1.8 pA flows into each input at tt and 75 pA at ff_hot through the gates of the input pair and the reset switch, while a pseudo-resistor carries about 2 pA at 0.3 V at ff_hot. With hold open the inputs therefore drift to where leakage puts them, and a run with hold never asserted ends at a rail. The hold period before every rotation re-zeroes the amplifier every 120 µs, which bounds the drift, and the AC and noise benches hold the inputs with bench-only DC paths.

- **Output common mode 14 to 39 mV off vcm.** The fold and sink currents never balance exactly, and the proportional cmfb had too little gain to absorb the difference. At ss_cold the input common-mode loop outweighed it at low frequency, so the common-mode return ratio was −2.8 dB at 1 Hz. The cmfb now has an integral path (small copies of both sides meet on a node with 0.7 pF, and an injector trims the cmo current).
- **Integral path 10 mV off.** The copy mirrors sat at different drain voltages and carried 10 % different currents. The reference diode now runs at the injector's current density.
- **Output common mode 8 to 9 mV low during rotation.** At 0.5 V the sense pairs sat in weak inversion, and the 0.2 V differential output switched them fully. Each sense pair is now degenerated by an 80 kΩ rppd.
- **Settling past 6 µs.** With a 2 pF integral capacitor each sensor step left a 2 µs common-mode tail that leaked into the differential output. The capacitor is now 0.7 pF, which gives 10 ppm in 4.0 µs at tt.
- **Noise 44.8 nV/√Hz at tt.** The OTA's input pair, fold sources and sinks made over half of the noise power. The input pair is now 80u/1u in weak inversion at a 50 µA tail, the fold sources 48u/3u and the sinks 5u/4u in strong inversion, which gives 30.6 nV/√Hz.
- **Common-mode spikes at every clock edge broke the start-up row.** When the chopper swapped the two 1 pF ADC capacitors, the PMOS second stage pulled up hard but pulled down with only its fixed 20 µA load, and the output common mode jumped by 12 to 21 mV for about 20 ns, so the start-up figure was 130 µs at every corner. The load gates are now coupled to the first stage through 1 pF with a 180 kΩ rppd to the bias (class AB). That left a faster 7 to 10 mV kick, from charge sharing while aop and aon were loaded unevenly, so a 1 pF MIM now sits across the outputs. The start-up figure is 8 to 11 µs.
- **Operating point at ss_cold sensitive to the netlist.** With the class-AB devices in, the channel and drift benches at ss_cold failed with 'timestep too small' at the first time point, the sensor npn named as the trouble, and the outcome changed with the order of devices in the file. The channel, offset and drift benches now give nodesets near the reset state.
- **Open-loop gain bench at a false operating point.** A 1 F coupling capacitor kept the inputs at 0 V during the operating-point search, so the first figures were not valid. The bench now closes its DC loop through 100 MΩ with 10 pF and searches for 10 ms.
- **AC benches 8 mV off their operating point.** The noise and stability benches found their operating point by a 400 µs pseudo-transient, and the inputs, charging through the 10 MΩ bench paths, were still 8 mV low when it ended. Bench-only 1 GΩ ties from the pseudo-resistor wells to the inputs now let Newton converge, and each AC bench prints its input level, which a row holds within 10 mV of vcm.
- **One reading 0.28 K rms.** The output noise stayed flat to about 2 MHz and the ADC samples all of it. An rppd of about 600 kΩ between each OTA output and the chopper, with the ADC load, now cuts the band outside the loop, which gives 0.11 K rms.

## Layout

- **Trim step 0.81 °C after extraction.** In the array each 1.15 µm trim unit picks up 0.31 to 0.36 fF of strap and riser coupling to its input (about 15 %, against 0.14 fF for the unit alone), and bit 4's units a little more than the rest, so the 15 to 16 transition was the largest step. Cf0 units went from 10.4 to 10.9 µm and Cin with them, which gives 0.745 °C at tt with 3.1 % of range left downward.
- **Magic's generators at these sizes.** Its cap_cmim stops at 30 µm unless `wmax` and `lmax` are raised, and it cannot draw the 1.15 µm trim unit. Its rppd has no bends, and its bent form extracted with both ends on one net. The trim units and every rppd come from the kit's KLayout PCells, read in after `gds readonly true`.
- **Generator placement.** `getcell` puts a cell's bounding box, not its origin, at the cursor, which left the first trim straps 0.6 µm off their units. The unit is now placed at its origin less its Metal5 margin.
- **Minimum-area and notch errors on small devices.** The MOS generator's default source, drain and gate vias left Metal1 and Metal2 pads under M1.d and M2.d and vias too close (V1.b, M2.b). Vias are placed by hand outside the devices, pads widened to the area rule, and short Metal4 risers stretched to 0.8 µm.
- **Well spacing.** Separate n-wells on different nets (the pseudo-resistor wells, neighbouring PMOS wells) need 3.2 µm of p-well between them in the kit's deck (NW.b1), and were drawn closer.
- **Bottom rails of the core.** The first rails stopped at the stub centres and left 0.1 µm Metal4 notches against the via pads (M4.b). The rails now run over the full stub widths.
- **Unit sources extracted with less headroom than the schematic.** The 32/8 µm sources are drawn as two 16 µm fingers and the cascodes as three, and the kit's model gives two fingers a |VGS| 39 mV lower than one 32 µm finger at 1 µA. The extraction left 117 mV across the cascode at ss_cold and the unit output resistance fell to 0.44 GΩ at 0.75 V on the sensor. The schematic now carries the finger counts (`ng`), and the cascode bias copy went from 4 to 3 µm, which gives 3.6 GΩ at 0.70 V and 1.26 GΩ at 0.75 V.
- **Metal5 strips 0.21 µm from the trim units.** The vss strips between the trim rows stood 0.21 µm from the 2.35 µm Metal5 plates of the trim units along their whole sides, 128 places in amp_core and so in the macro, where Mn.e asks 0.24 µm beside a line wider than 0.39 µm over a run of more than 1 µm. Neither signoff's DRC nor the kit's deck run alone (`run_drc.py`, default tables) reported them. The strips now stand 0.24 µm from the plates.
- **Spacing at the unit drivers.** On 0.5 µm strips the drain via of the driver NMOS sat 0.17 µm from the lower gate via (M2.b). The driver drain vias moved 0.07 µm up. The same shift on every short strip then put the cascode diode's pad 0.16 µm from its upper gate bar (M1.b), so it applies to the driver NMOS alone.
- **Bias-output sources apart in LVS.** Each of the five drawn bias-output sources fed only its own cascode, while the schematic's m=5 pair shares one drain. A line between the rows now joins the five drains.
- **Unit 0 shorted to vdd.** A floating-point comparison of a terminal's x with its column centre drew unit 0's drain strip as a vdd strip. Strips are now picked by their index.
- **npn ring contacts.** Magic's psc painted 0.5 µm wide put contacts too near the ring edges (Cnt.c, Cnt.g2, npnG2.e). The sensor's rings are psd with a 0.16 µm psc strip down the centre.
- **Rx dummies under Rx's SalBlock.** At 0.18 µm from Rx the dummy strips' contact heads sat under its SalBlock (Sal.e, Rppd.a, Rppd.c, Rppd.e), and at 0.34 and 0.4 µm the implant edges and EXTBlock gaps broke Sal.d and EXTB.b. The dummies sit 0.72 µm from Rx.
- **Duplicate pin names in the macro.** The sensor cell labels its sensor net on the east and on the south edge, and the top cell's pin lookup returned the south label for the east run, which left a Metal3 notch (M3.b). The sensor cell now keeps both pin rectangles for the top cell.
- **sref and the input shields floating in the macro.** The Kelvin stub joined sref to the shields of the run to the input capacitors, but those shields reached no other vss, so LVS found sref apart from vss. A Metal5 strap now joins them to the cover of the run from the unit sources.
- **Top-level wire estimates in the drawn macro's schematic.** LVS of the macro refuses the ideal capacitors that stood for the top-level wires in `cells/aster_pixel.spice`. The estimates moved to the benches that simulate the top level from its schematic (`benches/top_wires.inc`), with figures from the macro's extraction.
- **Sub-cell scripts quitting Magic.** A sub-cell script that tested its own file name to decide on a standalone build also matched when amp_core sourced it. Each now builds alone only when the script that Magic runs named it as the top cell.
- **vbep coupled 17 fF to fbn.** The first Metal4 line joining the two vbep plates ran 0.32 µm beside the fbn line under the Cf0 row for 100 µm. It now runs 0.9 µm lower, under the inp line, which leaves 5.3 fF, with vbep to inn at 0.5 fF.
- **Upper Cf0 row (review E1) reverted.** Half of each Cf0 bank went to a row over Cin, the lower row turned about Cin's centroid. Its inn line first ran bare over the substrate and 1.8 µm from the vss ring, so inn carried 47 fF more than inp and gain_mid at tt rose from 12.348 to 12.375: the trim bench drives the sensor side alone, and with the input common mode free the gain is about (Cin/Cf)·2/(1 + Ct,p/Ct,n). An inp line between that inn line and the ring brought inn to within 1.6 fF of inp and gain_mid to 12.341 (12.345 before Cvbe), and DRC, LVS, the layout fault and the trim rows passed (9765730). But on that netlist the stability bench found no operating point at ss_cold with hold closed: Newton, gmin and source stepping and its 4 ms pseudo-transient all failed, the last on a singular matrix at the output filter rppd's internal node, every time; the array with Cvbe in the Cf0 row converges there through the pseudo-transient. The fix belongs in the bench's operating point, so the array went back to one Cf0 row under Cin (02c0f31).

## Extracted simulation

- **Channel transient stalled on the extracted core.** With about 1,800 coupling capacitors, Sparse 1.3 took 0.2 s a time point and stopped at the first clock edge after hold with a time step too small. The transient benches now use KLU. The noise bench keeps Sparse, because KLU breaks `.noise`.
- **Schematic amp_core inside an extracted run.** The trimmed-error bench included cells/amp_core.spice beside the netlist that signoff supplies, so a second amp_core definition could stand in for the extracted one. It now includes only the aster_pixel parent.
- **Operating points on the extracted core.** Newton, gmin stepping and source stepping failed on every channel rotation and cost 30 s each before ngspice's 10 µs transient operating point, which then failed at ss transistors, bcs passives and −20 °C. The channel and trimmed-error rotations now run a 50 µs transient operating point at once. In the stability bench, gmin stepping failed under Sparse 1.3 at ss and −20 °C and converged under KLU, and with hold closed its 400 µs fallback left the inputs 11 mV off, since they settle through the 10 MΩ bench paths in about 150 µs. The fallback now runs 4 ms. The trim bench found no operating point at ss transistors, bcs passives and −20 °C under Sparse and finds it under KLU.
- **Start-up row missed at 140 µs.** Inside the OTA the hold and holdb lines ran beside inn (13.9 fF) and the fold bias vbp (11.9 fF), so every hold edge kicked the output common mode by 9 to 10.5 mV against 3.5 mV on the schematic, past the 10 mV bound. The reset switches and the hold inverter moved next to the hold pin, the input pair's tracks run between vss shields, and in the channel below the OTA vdd now separates hold from cmc. Every coupling of hold and holdb to a sensitive node is now under 0.4 fF, and the start-up figure is 9.6 µs at tt.
- **Trim range down 2.99 % after the coupling fix.** Evening out the trim units' coupling also lowered it by 0.06 fF a unit, so the range fell under 3 % at ss_cold while the step fell to 0.66 °C. Cf0 and Cin were made 5 % smaller, which gives 3.13 % and 0.69 °C at the worst corners.

- **Drift bench without a value once the blocks were drawn.** With the extracted sensor (self-heating on) and the rotations at reltol 1e-4, Newton and gmin stepping failed, and the 10 µs transient fallback stopped with a time step too small at tt and ff_hot. The pseudo-resistor wells carry only femtoamperes, and with the outputs free gmin stepping ran into a state with both outputs at 0 V. The wells and both OTA outputs are now held at vcm while the operating point is found (`.ic`), which dynamic gmin stepping solves at every corner.
- **Channel transient stalled at the first edge after hold.** The antenna diodes on the control inputs were the kit's n+ dantenna to vss. Its model (darea) has a 0.7 µs transit time behind about 1 MΩ of series resistance, and a control net that undershoots vss slightly at a logic edge forward-biases it, after which ngspice either stops with a time step too small at the diode's internal node or crawls. On the layout at 706af4f the extracted channel at tt (`signoff sim ... channel --corner tt -j 1`) gave no reading within 7 minutes and was stopped. The same deck run to 31 µs took about 20 s with every diode line of the extraction commented out and did not finish in 5 minutes with them in, in either reading mode, and it ran at full speed with the diodes turned into dpantenna. A deck of one dantenna fed through 1 kΩ from a source that dips to −0.2 V for 10 ns (gear, reltol 1e-4, vntol 1e-8, KLU) stopped with a time step too small at its internal node, although other variants of that deck ran clean. Every antenna diode is now the kit's dpantenna, with its anode on the control net and its cathode on an n-well ring tied to vdd, so an undershoot reverse-biases it, and its model has a 1 ps transit time. The antenna deck counts it like the n+ diode. The same run now takes 49 s and reads −0.009 %.
- **A mismatch sample found no operating point with Cvbe in the array.** In the clean-clone run at c2bfb95, sample 4 of the trimmed bench at ss_cold, 80 °C and 1.08 V failed in its reading run: dynamic and true gmin stepping, source stepping (singular at Cvbe's plates vbep and vben) and ngspice's own transient fallback all failed, the last at the sensor npn. A transient operating point from the start (`optran 0 0 0 100n 50u 0`) still failed with the plates free, and converged with them held at sref by `.ic` until the first time point, where they sit in every frame until vbe rises. The channel's operating-point include now holds them, and the trimmed bench runs a frame again from a transient operating point where the stepping methods fail, keeping the first log and printing how many of its two runs needed it (`transient_operating_points`). The sample then read +0.087 °C, and the channel at tt moved by 0.00006 % with the hold.
- **Trimmed stretch row missed at ff_hot, −20 °C and 1.08 V (not mended).** The 27 °C reading at ff_hot and code 16 went from 297.717 K before Cvbe to 297.82 K with Cvbe, the antenna diodes and the lowered vbep line, still code 12 but with a larger remainder, so the error at −20 °C grew from +0.43 °C to +0.515 °C, 0.015 °C outside the stretch row's ±0.5 °C. The binding row holds. The nearest code leaves up to half a step wherever the 27 °C reading falls, and we left the design as it is (`doc/runs.md`, section on the VBE mode).

## Sequencer cosimulation

- **The cosimulated sequencer never left its unknown state.** Icarus acts on a reset edge, and an rst_n held low from time zero gives none, so every flop stayed unknown. The cosimulation include ORs rst_n with a 1 ns start pulse, so the model sees rst_n high at the operating point and then a falling edge. The RTL is unchanged.
- **Only one transient per ngspice session.** A second `tran` after the cosimulated sequencer has run, with or without `reset`, leaves the logic dead, because Icarus cannot be restarted inside one session. The trimmed-error bench therefore runs its trim rotation and its reading rotation as two ngspice runs of one netlist and seed, and fails unless both print the same drawn threshold shift for every MOS device.

## Benches

- **Trim bench operating point would not converge, even from the exact solution.** The pseudo-resistor wells carry only femtoamperes, so Newton, gmin and source stepping all failed with hold open. The trim bench ties each well to its input through a bench-only 1 GΩ resistor and holds each input at the reset level through another, now 100 MΩ (5e-4 of gain at 50 kHz, alike at every code), with nodesets midway between the corners.
- **A transient fallback passed silently.** The 400 µs transient operating point railed the outputs and gave a gain of 0.0014, because the input time constant is 13 ms. The trim bench switches that fallback off, so a failed operating point shows as fewer than 32 codes measured.
- **A failed first operating point was masked.** Trim levels taken from the measured supply became 0, so every code ran as code 0 while 32 codes were counted. The levels now come from the vdd parameter.
- **Control-language functions.** `max()` and `sum()` fail in ngspice control blocks. The trim bench uses `vecmax`, `vecmin` and loops.
- **Results lost with destroyed plots.** Vectors made inside a loop of analyses vanished with their plots. The trim bench creates its result vectors before the first analysis and assigns them by index.

## Model

- **Droop 0.15 °C too large from a DC pseudo-resistor.** The model first took R from operating points with the inputs forced, as the pseudo-resistor bench does, and read 8 GΩ at tt and 27 °C, so R·Cf gave a droop of 5e-4 and the model read 0.14 °C below the transistors. The pseudo-resistor wells float, and their operating point is set by the solver's conductances rather than by leakage (the pseudo-resistor bench reads 4.5 GΩ at tt by the same method, against 147 GΩ at ff_hot). The droop now comes from a transient rotation of the amplifier alone, which the channel's own rotation matches to 0.001 °C at tt.
- **Open-loop gain of 48 dB with forced outputs.** With both inputs and both outputs forced, the first stage's high-impedance output rails, and the ratio of output currents gave a gain with the wrong sign and 60 dB too low. The model uses the open-loop fixture of the OTA gain bench, with its 100 MΩ DC loop, instead.
- **206 s for one open-loop gain.** The fixture's 10 ms pseudo-transient in 1 µs steps ran after Newton, gmin and source stepping had failed, twice, since both `op` and `ac` searched for the operating point. The model's run goes straight to a pseudo-transient of 20 ms in 20 µs steps and runs one `ac`. It takes 13.5 s and reads within 0.1 dB of the bench.
- **The channel's offset bench took 129 s.** The model's charge-injection term now comes from the amplifier's own rotation with no sensor step, about 20 s, with bench sources for clock, hold and chop in the sequencer's frame.
- **Indexing a one-element vector.** `vector(1)` is a scalar in the control language and cannot be indexed, and vectors made after an analysis vanish with its plot. The block decks keep their results in two-element vectors made before the first analysis.

## Logic flow

- **Worst slack printed as 0.0000.** `sta::worst_slack_cmd` returns seconds. The slacks are read from the `report_checks -digits 4` paths instead.
- **269 glitch failures on the routed netlist.** The netlist updates each steer bit in its own delta cycle, so a counter on the whole vector fired several times in one time step. The sequencer bench now counts events for each bit.
- **Array initialiser rejected.** Icarus does not take `'{default: 0}`, so the counts are cleared with `foreach`.
- **The routed netlist never entered VBE mode (1437 failures).** The bench set vbe_mode in the same time step as the rising edge that samples it, an ordering race that the RTL won and the netlist, with its input buffer, lost. The bench now moves vbe_mode inside a half period only, never at an edge.
- **A reset in a falling half counted three events on a steer bit in the netlist.** An asynchronous reset moves an output's rising and falling parts at once, so the XOR may glitch at the assertion; no reset of two flops can avoid it. The bench no longer counts the assertion's events: it checks the half's events before the reset and allows none after it.
- **Zero violations could not be told from a missing report.** A clean flow leaves empty DRC and antenna reports. The violations are read from the route log's `DRT-0199` and `ANT-0002` counts, and a missing count fails.

## Datasheet

- **The channel plot stopped for want of the cosimulated sequencer.** `signoff sim` of the channel needs `build/rtl/sequencer_cosim.vvp`, which only `make all` builds, so `make datasheet` depends on `all`.
- **`wrdata` of a result vector wrote one row.** Vectors made by `let` before any analysis live in the constant plot, whose scale is one point long. The trim bench writes every gain element on one `wrdata` line.
- **xschem loaded another kit.** The environment's PDK named another kit, and the kit's xschemrc sources files under `$PDK_ROOT/$PDK`, so the symbol test runs xschem with PDK set to ihp-sg13g2.
- **xschem wrote an empty subcircuit for the symbol.** A symbol of type subcircuit with no schematic netlists as an empty `.subckt` that would shadow the macro. The symbol's `spice_sym_def` includes `cells/aster_pixel.spice`, whose port order xschem then follows.
