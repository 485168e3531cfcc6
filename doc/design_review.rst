Design review
=============

The plan was reviewed twice before design work, each time from the requirements and the plan
alone. Each finding below is a failing case worked from the plan's own figures, with the fix that
the design carries and the test or run that covers it. R1 to R8 come from the first review, S1 to
S4 from the second, D1 to D6 from the review of the layout plan, E1 to E3 from the review of
the drawn core and of the plan past the specification, E4 to E6 and F1 to F3 from the review of the
drawn macro and of the VBE path, and G1 from a review of the datasheet. Severity is high where the
channel would miss a binding row, medium where it would eat a budget line, low otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The npn13G2 ideality moves with temperature (ΔVBE/((kT/q) ln 4) is 1.0159, 1.0239 and
       1.0329 at −20, 27 and 80 °C), so a 27 °C trim leaves −2.0 °C at −20 °C and +3.1 °C at
       80 °C.
     - high
     - Cross resistor Rx (rppd) between the sensor and a matched dump npn, which makes the
       current ratio (4 − i)/(1 + i) with i PTAT and cancels the T² term.
     - Bench ``r1_ideality`` (rows ``npn_curvature_cold`` and ``npn_curvature_hot``, with and
       without Rx printed), rows ``trimmed_error`` and ``model_agreement``.
   * - R2
     - With chop = 1 in the four-unit half the demodulated mean is −(D + G·ΔV) and D, so the
       channel reads about −300 K.
     - high
     - chop = 1 in the one-unit half, so outp − outn is +G·ΔV/2 in both halves.
     - ``tests/test_reading.py`` (samples taken before each edge, swapped outputs read
       negative), row ``function_typical``.
   * - R3
     - A probe in one leg of the differential loop measures (Aβ/2)/(1 + Aβ/2), which never
       crosses 0 dB cleanly.
     - high
     - Balanced probes in aop/fbp and aon/fbn with Tian's double injection, and a probe in
       cmo/cmc for the common-mode loop.
     - Bench ``stability`` (rows ``pm_differential``, ``pm_common_mode``), and
       ``tests/test_stability.py`` on a two-pole loop of known margin in ``tests/cases``.
   * - R4
     - At power-up the sensor rises to 0.63 V while sref stays at 0 V, putting about 6.8 pC on
       the input, which only the pseudo-resistors can remove (0.1 s or more).
     - high
     - Reset switches across both feedback banks, closed by hold while rst_n is low and for one
       period after it rises. The start-up row also bounds the differential output.
     - Bench ``startup`` (row ``startup``), which also prints the first rotation's reading.
   * - R5
     - The high-pass time constant is R·Cf, not R·(Cin + Cf), so at 10 GΩ the droop over a half
       period is 0.11 % (0.4 °C at 80 °C, fast corner), and the trim cannot remove it.
     - medium
     - Pseudo-resistors above 100 GΩ at ff, 80 °C and 0.3 V across, reset switch open.
     - Bench ``r5_pseudo_resistor`` (row ``pseudo_resistor``), and the droop term of the model,
       which is taken from a transient rotation of the amplifier alone, because the DC figure
       rests on the floating wells' operating point (``doc/failures.md``, Model).
   * - R6
     - Without a curvature correction the npn alone reads +3.2 % at 80 °C, outside the ±3 %
       function row, and spends 2.3 % of the trim range.
     - high
     - Rx as in R1, which moves the untrimmed reading to about −2.3 % at typical.
     - Row ``function`` at every corner, rows ``trim_range_up`` and ``trim_range_down``.
   * - R7
     - At 80 dB of open-loop gain the gain error is 0.135 %, and with a fixed bias it moves about
       2.8 dB from 27 to 80 °C, leaving 0.13 °C against a 0.10 °C line.
     - medium
     - A_OL at least 86 dB at every corner, or at least 80 dB moving at most 1.5 dB.
     - Bench ``r7_ota_gain`` at 27 and 80 °C on every corner (row ``ota_open_loop_gain``).
   * - R8
     - The smallest MIM is 2.13 fF, so with the first Cf0 the step at code 0 is 0.78 °C.
     - low
     - Cu/Cf0 = 0.0023, Cf0 about 0.93 pF, Cin about 11.5 pF.
     - Row ``trim_step``.
   * - S1
     - Zeroed only at reset, the amplifier sees the sensor's VBE fall by about 68 mV as the die
       warms 40 K in use. Times 12 that is about 0.8 V of output, which clips, because the
       pseudo-resistors are far slower than a minute when cold.
     - high
     - A frame is one hold period followed by the five-period rotation, so the amplifier is
       re-zeroed before every rotation. The hold period's samples are not read.
     - Bench ``drift``, with a 70 mV VBE step between two rotations and no reset (row
       ``vbe_step_between_rotations``).
   * - S2
     - The reset switches closed the hold loop inside the OTA, behind the stability probes, and
       with a switch of tens of kΩ that loop has 32 to 44° of margin.
     - high
     - Reset switches and pseudo-resistors join the fb nodes, so the probes break every feedback
       path. The bench runs the differential loop with hold at 0 and at 1 and reports the lower
       margin.
     - Bench ``stability`` (row ``pm_differential``), and ``tests/test_stability.py`` for the
       lower of the two.
   * - S3
     - The −2.3 % reading left by Rx uses most of the +3.7 % upward trim range, so a channel whose
       gain is 2 % low is left about −2 °C off after trim at 27 °C.
     - medium
     - Cin raised by about 2.3 % so that the typical channel reads right at code 16. The
       reading's divisor stays at the nominal gain of 12.
     - Rows ``function_typical`` and ``trimmed_error`` (the trim code is printed), rows
       ``trim_range_up`` and ``trim_range_down``.
   * - S4
     - Zeroed with four units or one at the sensor, the output alternates between 0 and a full
       step (0.42 to 0.49 V), which breaks the 0.4 V start-up bound.
     - medium
     - Two units feed the sensor while hold is asserted, so the output starts centred at
       ±G·ΔV/2.
     - Row ``startup``, and the sequencer's self-checking bench (``rtl/sequencer_tb.sv``, rows
       ``sequencer_bench`` and ``sequencer_cycles``), which checks the hold state on every edge.
   * - D1
     - Magic's cap_cmim generator raises a trim unit to 2 × 2 µm, and the kit's 1.15 µm unit needs
       a 1.64 µm TopMetal1 strap that overhangs its plate, so the drawn step grows past the
       schematic's 0.69 °C toward the 0.8 °C row.
     - high
     - Trim units from the kit's PCell at 1.15 µm with a shared strap, one unit extracted before
       the array was built, the units' coupling to their inputs made alike for every bit, and Cf0
       with Cin resized from the array's extraction (Cf0 units 10.1 to 10.75 µm). The extracted
       step is 0.67 to 0.69 °C with at least 3.13 % of range each way.
     - Row ``trim_step`` on the extracted core, and the one-unit extraction in ``doc/runs.md``.
   * - D2
     - One code step is three to four times the 0.2 °C agreement limit, so a model and transistors
       that pick their own codes can differ by a whole step.
     - high
     - The model bench evaluates the model at the code that the transistor trim picked, prints
       the model's own pick and its error apart, and feeds the sensor run with the currents that
       the unit-source run gives at the sensor's two voltages.
     - Row ``model_agreement``, and ``tests/test_model.py`` (the reading at a given code).
   * - D3
     - The AC benches held their inputs through bench-only resistors, and nothing showed where the
       inputs sat. A 400 µs pseudo-transient in fact left them 8 mV low.
     - medium
     - Each AC bench prints its input level. The trim bench's paths are 100 MΩ, and bench-only
       1 GΩ ties from the pseudo-resistor wells let Newton converge in the noise and stability
       benches.
     - Rows ``ac_input_level_trim``, ``ac_input_level_stability`` and ``ac_input_level_noise``
       (at most 10 mV), and ``ac_input_level`` on the drawn core at every corner.
   * - D4
     - CI time had no line for the layout build, extraction, DRC, LVS and the flow, and the
       channel transient had not been timed extracted.
     - medium
     - One extracted channel transient was timed before the full run (121 s on one thread). The
       transient benches use KLU, since Sparse 1.3 could not finish a rotation on the extracted
       core, and the rotations go straight to a 50 µs transient operating point and take steps of
       up to 1 µs between edges, which brought one rotation to 74 s and moved the reading by under
       0.005 K.
     - The simulation times, ``make reltol`` and the clean-clone CI time in ``doc/runs.md``.
   * - D6
     - The ADC samples the whole output band, which stayed flat to about 2 MHz, so one reading
       had about 0.28 K rms of noise although the density at 50 kHz met its row.
     - high for users
     - An rppd of about 600 kΩ between each OTA output and the chopper, with the ADC load behind
       it, cuts the output band to about 250 kHz outside the loop. The reading's σ fell from
       282 mK to 110 mK on the schematic.
     - Row ``reading_resolution`` (our own, at most 150 mK) from the noise bench's integrated
       ``.noise`` spectrum.
   * - E1
     - Cf0 and the trim units lie below the Cin array, off its centroid, and the bit-0 unit sits
       half a pitch off the trim array's centre. A linear MIM gradient then changes Cin/Cf, which
       the trim removes but which eats the downward trim range (3.13 % against 3 %).
     - low
     - Open. The array redrawn for Cvbe keeps Cf0 (now with the four Cvbe units, mirror-symmetric)
       in one row under Cin. An array with half of each Cf0 bank over Cin passed DRC, LVS and the
       trim rows, but the stability bench found no operating point on it at ss_cold with hold
       closed, so it was reverted (``doc/failures.md``). The trim units stay below Cin.
     - Rows ``trim_range_up`` and ``trim_range_down`` on the array with Cvbe; listed open in
       ``signoff/pending``.
   * - E2
     - The clean-clone CI took 34 minutes on 8 cores: the trimmed bench's 38 points held about
       two thirds of the CPU time, and the configurations ran one after another while a quarter of
       the cores idled. The drawn macro adds a configuration and three flat channel runs.
     - medium
     - Rotations at reltol 1e-4 instead of 1e-5, which halves each one and moved the tt reading by
       0.002 K and the worst trimmed points by under 0.003 °C. The drawn blocks' configurations
       run beside the channel's on two more cores.
     - The clean-clone CI time with its split by bench, and the tolerance comparison, in
       ``doc/runs.md``.
   * - E3
     - The drift bench's operating point came from ngspice's transient fallback, so a node could
       float or be unsettled under the row's figure. With the drawn blocks the fallback then failed
       at tt and ff_hot.
     - low
     - During the operating point alone the pseudo-resistor wells and both OTA outputs are held at
       vcm (``.ic``, released at the first time point), and dynamic gmin stepping converges at
       every corner. The readings moved by under 1 mK against a 50 µs transient operating point.
     - Row ``vbe_step_between_rotations``, whose runs no longer note the transient fallback.
   * - E4
     - 24 gates reached only from the macro's input pins fail the kit's antenna rule Ant.b
       (cumulative Metal3 to TopMetal2 ratios of 377 to 675 against 200): 20 in the trim switch
       row, 2 at the OTA's hold driver and 2 at the chopper driver. The LEF gave those pins gate
       area and no diffusion.
     - high
     - The kit's antenna diode at every control input (steer, chop, hold, vbe, trim) in the block
       that owns its gates, in layout and schematic, so LVS and the simulations carry it.
     - ``make antenna`` in CI (the kit's deck on every drawn cell and the macro, failing on any
       violation), the LEF's ANTENNADIFFAREA on each input pin, and the ``signoff/pending`` row
       that says why signoff does not run it.
   * - E5
     - The datasheet's accuracy curves came from model sweeps made before the unit sources and
       the sensor were drawn.
     - medium
     - The sweeps take every block from its extraction and cover both reading modes.
     - The sweep rows of the datasheet, naming their run in ``doc/runs.md``.
   * - E6
     - The macro stated no fill policy, and the kit's density deck fails on it alone on every
       layer, as expected before the chip's fill.
     - low
     - The top cell blocks metal fill (the kit's NoMetFiller) over the MIM array, the unit sources
       and the sensor, and the datasheet states where fill may go.
     - The datasheet's section on antenna and fill, with the density deck's figures.
   * - F1
     - VBE's process spread is a PTAT shift of VBE (about +7.9 mV at 27 °C at wcs), not a gain
       error of X = V_Δ/V_B, so a trim of the reading's weight alone leaves −0.79 °C at 80 °C at
       wcs and +0.62 °C at bcs.
     - high
     - The VBE-mode trim sets both constants from one 27 °C frame: the weight a from V_Δ against
       the design's V_Δ, and the correction b from V_B's departure from the design's, a PTAT
       correction of VBE.
     - Row ``vbe_trimmed_error`` at every corner, the trim's tests (a PTAT shift of VBE and a gain
       error of ΔVBE, each removed), and the model's V_B term.
   * - F2
     - The plate's upward step drives aop − aon positive, the opposite of the rotation's one-unit
       half, so with chop high in the VBE period's first half the ADC sees −V_B.
     - medium
     - chop is low in the VBE period's first half and high in its second. A negative V_B reads
       no value.
     - Tests of the VBE samples on a waveform of each sign, row ``vbe_untrimmed_typical``, and the
       planted fault ``vbe_chop_order``, which the sequencer bench catches.
   * - F3
     - Eighteen more trimmed points of seven periods as a bench of their own would add about 13
       minutes of CI on 8 cores.
     - medium
     - The trimmed bench runs both of its frames in the VBE mode and reads the ΔVBE reading, the
       VBE mode and the vdd/2 reference from the same samples.
     - The CI time by bench, and the recorded runs of the ΔVBE reading with ``vbe_mode`` high
       and low, in ``doc/runs.md``.
   * - G1
     - The datasheet bounded the trim's remainder by half a step, though ``trim_code`` assumes the
       nominal Cf0; gave ff_hot code 12, at the 12/13 rounding boundary; never forbade a clock pause.
     - low
     - Datasheet corrected.
     - No test.
