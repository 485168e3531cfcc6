One rotation of amp_core alone with a stepped sensor, for the channel model

* The model bench includes the kit header and the netlist ahead of these lines, and sets the sensor's
* mid level and step from the sensor run. A run with no step gives the offset that charge injection
* and input leakage leave in a reading, and a run with the step gives the droop within each half.
.param trim_code=16 sensor_mid=0.68 sensor_step=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vvcm vcm_source 0 0.5
Rvcm vcm_source vcm 10k
.include trim_pins.inc

* CLOCK, HOLD AND CHOPPER
* The sequencer's frame: hold for the period from 10 to 30 us, then the rotation with chop high in the
* one-unit half, which starts at each rising clock edge.
Vclk clk_source 0 pulse(0 {vdd} 10u 1n 1n 9.999u 20u)
Rclk clk_source clk 1k
Vhold hold_source 0 pwl(0 {vdd} 30u {vdd} 30.001u 0)
Rhold hold_source hold 1k
Vchop chop_source 0 pulse(0 {vdd} 30u 1n 1n 9.999u 20u)
Rchop chop_source chop 1k

* SENSOR
* Two units feed the sensor during the hold, so it sits midway. In the rotation it steps half the
* step down in the one-unit half and half the step up in the four-unit half.
Vmid sensor_mid 0 {sensor_mid}
Vdown sensor_down sensor_mid pulse(0 {-sensor_step/2} 30u 1n 1n 9.999u 20u)
Vup sensor_up sensor_down pulse(0 {sensor_step/2} 40u 1n 1n 9.999u 20u)
Rsensor sensor_up sensor 13k ; the npn's small-signal resistance between its two states

* AMPLIFIER AND ADC LOAD
Xamp vdd 0 sensor 0 vcm ibias chop hold 0 trim0 trim1 trim2 trim3 trim4 outp outn
+ aop aon aop aon cmc cmc amp_core
Cadc_p outp 0 1p
Cadc_n outn 0 1p

* SOLVER
.option klu
.nodeset v(xamp.inp)=0.5 v(xamp.inn)=0.5 v(aop)=0.5 v(aon)=0.5 v(outp)=0.5 v(outn)=0.5

.control
save v(clk) v(hold) v(outp) v(outn)
optran 0 0 0 100n 50u 0
tran 100n 131u 0 1u
set wr_singlescale
set wr_vecnames
wrdata rotation.txt v(clk) v(hold) v(outp) v(outn)
.endc
.end
