Output chopper settling into the column ADC load
.include ../cells/chopper.spice
.param vdd=1.2 half_swing=0.02

* SUPPLY
Vdd vdd 0 {vdd}

* OTA OUTPUTS
* A small swing about 0.5 V settles slowest, because both switches are near threshold there.
* 200 Ohm stands for the closed-loop output resistance of the OTA.
Vinp inp_source 0 {0.5+half_swing}
Rinp inp_source inp 200
Vinn inn_source 0 {0.5-half_swing}
Rinn inn_source inn 200

* CHOP
Vchop chop_source 0 pulse(0 {vdd} 10u 1n 1n 9.999u 20u)
Rchop chop_source chop 1k

Xchopper vdd 0 chop inp inn outp outn chopper

* WIRE ESTIMATES
* The drawn chopper lives inside amp_core, so its schematic carries no wire loads. This block run
* adds the estimates that the schematic used to hold.
Cwire_inp inp 0 5f
Cwire_inn inn 0 5f
Cwire_outp outp 0 5f
Cwire_outn outn 0 5f

* COLUMN ADC SAMPLING CAPACITORS
Cadc_p outp 0 1p
Cadc_n outn 0 1p

.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14
.control
save outp outn inp inn chop
tran 1n 30u 0 2n

* SETTLING AFTER EACH EDGE
let straight = 0
let swapped = 0
meas tran straight find v(outp) at=9.5u
meas tran swapped find v(outp) at=19.5u
let error_rise = abs(v(outp) - swapped)
let error_fall = abs(v(outp) - v(inp))
meas tran settle_rise when error_rise=5u fall=last from=10u to=19.5u
meas tran settle_fall when error_fall=5u fall=last from=20u to=29.5u
let settle_rise_ns = (settle_rise - 10u)*1e9
let settle_fall_ns = (settle_fall - 20u)*1e9

compose settle_both values $&settle_rise_ns $&settle_fall_ns
let settle_ns = vecmax(settle_both)

echo "outp_straight_v = $&straight"
echo "outp_swapped_v = $&swapped"
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
