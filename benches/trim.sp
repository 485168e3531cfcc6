Gain trim of amp_core over all 32 codes
.include ../cells/amp_core.spice
.param vdd=1.2 trim_code=16
.csparam supply_level={vdd}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vcm vcm_source 0 0.5
Rcm vcm_source vcm 10k

* SENSOR
* 13 kOhm is the npn's small-signal resistance between the one-unit and four-unit states.
Vsensor sensor_source 0 dc 0.68 ac 1
Rsensor sensor_source sensor 13k

* CONTROL PINS
Vhold hold_source 0 0
Rhold hold_source hold 1k
Vchop chop_source 0 0
Rchop chop_source chop 1k
.include trim_pins.inc

* AMPLIFIER
* Loop-break pairs are tied as in aster_pixel, and sref joins vss.
Xamp vdd 0 sensor 0 vcm ibias chop hold 0 trim0 trim1 trim2 trim3 trim4 outp outn
+ aop aon aop aon cmc cmc amp_core

* COLUMN ADC SAMPLING CAPACITORS
Cadc_p outp 0 1p
Cadc_n outn 0 1p

* DC BIAS OF THE INPUTS
* With hold open the inputs sit on picoamperes of gate leakage that the pseudo-resistors cannot
* carry, so there is no operating point. These bench-only 100 MOhm paths across the feedback banks
* hold the inputs within a few mV of the outputs even at ff and 80 C. Against the 3.2 MOhm of Cf at
* 50 kHz they lower the gain by 5e-4, alike at every code to 3e-5.
Rbias_p xamp.inp aon 100meg
Rbias_n xamp.inn aop 100meg

* The pseudo-resistor wells see only femtoamperes, and neither Newton nor gmin stepping settles
* them. Tie each well to its input through 1 GOhm, bench-only, which moves the gain by under 1e-4.
Rwell_p xamp.xota_biasp xamp.inp 1g
Rwell_n xamp.xota_biasn xamp.inn 1g

* SOLVER
* On the extracted core's coupling capacitors Newton failed under Sparse 1.3 at ss transistors, bcs
* passives and -20 C, and converged under KLU.
.option klu

* OPERATING POINT GUESS
* Every code needs its own operating point. From these levels, midway between the corners, Newton
* converges in a few iterations. If they go stale after a change to the cells, gmin stepping takes
* over at about a second a code.
.nodeset v(aop)=0.5 v(aon)=0.5 v(xamp.inp)=0.5 v(xamp.inn)=0.5
.nodeset v(ibias)=0.34 v(cmc)=0.34
.nodeset v(xamp.xcmfb_integ)=0.42 v(xamp.xcmfb_refn)=0.42
.nodeset v(xamp.xcmfb_ref)={vdd-0.48} v(xamp.xcmfb_sense)={vdd-0.48}
.nodeset v(xamp.xota_tail)=0.26 v(xamp.xota_rtail)=0.26 v(xamp.xota_vbnc)=0.5
.nodeset v(xamp.xota_loadn)=0.2 v(xamp.xota_loadp)=0.2 v(xamp.xota_sinkn)=0.23 v(xamp.xota_sinkp)=0.23
.nodeset v(xamp.xota_foldn)={vdd-0.22} v(xamp.xota_foldp)={vdd-0.22}
.nodeset v(xamp.xota_firstn)={vdd-0.5} v(xamp.xota_firstp)={vdd-0.5}
.nodeset v(xamp.xota_vbp)={vdd-0.55} v(xamp.xota_vbpc)={vdd-0.66}

.control
* A transient operating point would not settle the 13 ms input time constant, so it is switched
* off and a failed operating point drops its code from codes_measured.
optran 1 1 1 0 1m 0
save sensor aop aon vdd vcm xamp.inp xamp.inn

* GAIN AT EVERY CODE
* Results are made before the first analysis, so they outlive the plots destroyed below.
* The trim pins are altered in place, so the deck is parsed once.
let gain = vector(32)*0
let supply = vector(1)*0
let output_cm = vector(1)*0
let input_cm = vector(1)*0
let level = vector(2)*0
let input_level_mv = vector(1)*0
op
let supply[0] = v(vdd)
let output_cm[0] = 0.5*(v(aop) + v(aon))
let input_cm[0] = 0.5*(v(xamp.inp) + v(xamp.inn))
let level[0] = abs(v(xamp.inp) - v(vcm))
let level[1] = abs(v(xamp.inn) - v(vcm))
let input_level_mv[0] = 1e3*vecmax(level)
destroy
let code = 0
while code < 32
  let bit0 = supply_level*(floor(code/1) - 2*floor(code/2))
  let bit1 = supply_level*(floor(code/2) - 2*floor(code/4))
  let bit2 = supply_level*(floor(code/4) - 2*floor(code/8))
  let bit3 = supply_level*(floor(code/8) - 2*floor(code/16))
  let bit4 = supply_level*floor(code/16)
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  alter vtrim2 dc = $&bit2
  alter vtrim3 dc = $&bit3
  alter vtrim4 dc = $&bit4
  ac lin 1 50k 50k
  let gain[code] = mag(v(aop) - v(aon))/mag(v(sensor))
  destroy
  let code = code + 1
end

* GAIN BY CODE FOR THE DATASHEET
* Each value is written beside the constant plot's one-point scale, so the file is one row of pairs.
wrdata trim_gain.txt gain[0] gain[1] gain[2] gain[3] gain[4] gain[5] gain[6] gain[7]
+ gain[8] gain[9] gain[10] gain[11] gain[12] gain[13] gain[14] gain[15]
+ gain[16] gain[17] gain[18] gain[19] gain[20] gain[21] gain[22] gain[23]
+ gain[24] gain[25] gain[26] gain[27] gain[28] gain[29] gain[30] gain[31]

* TRIM FIGURES
let gain_mid = gain[16]
let range_up_pct = 100*(gain[0]/gain[16] - 1)
let range_down_pct = 100*(1 - gain[31]/gain[16])
let ratio = vector(31)
let codes_measured = gain[31] gt 0
let index = 0
while index < 31
  let ratio[index] = abs(gain[index+1]/gain[index] - 1)
  let codes_measured = codes_measured + (gain[index] gt 0)
  let index = index + 1
end
let step_max_c = vecmax(ratio)*300.15
let gain_min = vecmin(gain)
let gain_code0 = gain[0]
let gain_code31 = gain[31]

echo "supply_v = $&supply"
echo "output_cm_v = $&output_cm"
echo "input_cm_v = $&input_cm"
echo "input_level_mv = $&input_level_mv"
echo "codes_measured = $&codes_measured"
echo "gain_code0 = $&gain_code0"
echo "gain_mid = $&gain_mid"
echo "gain_code31 = $&gain_code31"
echo "gain_min = $&gain_min"
echo "range_up_pct = $&range_up_pct"
echo "range_down_pct = $&range_down_pct"
echo "step_max_c = $&step_max_c"
.endc
.end
