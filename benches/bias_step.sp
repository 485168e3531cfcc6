Sensor settling after each steering edge

.param vdd=1.2
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

* BLOCKS
Vdd vdd 0 {vdd}
Iref iref 0 1u
Xsources vdd 0 iref ibias steer0 steer1 steer1 steer1 steer1 sensor dump unit_sources
Xsensor sensor dump 0 0 sensor
XMload ibias ibias 0 0 sg13_lv_nmos w=1u l=1u ; stands in for the OTA bias diode

* AMPLIFIER INPUT
* The input capacitor returns to the virtual ground, which is modelled as vcm behind 1 kOhm.
XCin sensor inp cap_cmim w=87.6u l=87.6u ; 11.5 pF
Rinp inp vcm 1k
Vcm vcm 0 0.5

* STEERING
* Unit 0 feeds the sensor in the one-unit half and units 1 to 4 in the four-unit half.
Vsteer0 steer0source 0 pulse({vdd} 0 10u 1n 1n 10u 20u)
Rsteer0 steer0source steer0 1k
Vsteer1 steer1source 0 pulse(0 {vdd} 10u 1n 1n 10u 20u)
Rsteer1 steer1source steer1 1k

* SIMULATED TEMPERATURE
Btemp celsius 0 V=temper

.control
tran 2n 30u 0 5n
meas tran temp_c find v(celsius) at=1u
meas tran vfour find v(sensor) at=19.9u
meas tran vone find v(sensor) at=29.9u

* settling to 1 uV, about 30 ppm of the step
let errorfour = abs(v(sensor)-vfour)
let errorone = abs(v(sensor)-vone)
meas tran tfour when errorfour=1e-6 fall=last from=10u to=19.9u
meas tran tone when errorone=1e-6 fall=last from=20u to=29.9u
let settle_four_us = (tfour-10u)*1e6
let settle_one_us = (tone-20u)*1e6
let step_mv = (vfour-vone)*1e3
compose settle_both values $&settle_four_us $&settle_one_us
let settle_us = vecmax(settle_both)
print settle_four_us settle_one_us settle_us step_mv
.endc

.end
