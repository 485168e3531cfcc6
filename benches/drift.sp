two rotations with the sensor's VBE falling by 70 mV between them, no reset

.include ../cells/amp_core.spice
.include channel_sources.inc
.include channel_fixture.inc
.param vdd=1.2 trim_code=16

* CHANNEL FROM ITS BLOCKS
* The step stands for 40 K of die heating. It lands in the hold period between the rotations.
Xbias vdd 0 iref ibias steer0 steer1 steer2 steer3 steer4 sensor dump unit_sources
Xsensor sensor dump 0 0 sensor
Vstep amp_in sensor pwl(0 0 135u 0 140u -70m)
Xamp vdd 0 amp_in 0 vcm ibias chop hold 0 trim0 trim1 trim2 trim3 trim4 outp outn
+ aop aon aop aon cmc cmc amp_core
Xsequencer vdd clk rst_n 0 steer0 steer1 steer2 steer3 steer4 chop hold vbe sequencer_cosim

* OPERATING POINT
* This bench runs at each corner's own temperature only, where a 0.7 V guess on the npn nodes helps
* the operating point at ss_cold.
.nodeset v(sensor)=0.70 v(dump)=0.68 v(xamp.inp)=0.5 v(xamp.inn)=0.5 v(outp)=0.5 v(outn)=0.5

* As in the channel, the pseudo-resistor wells and both OTA outputs are held at the reset level while
* the operating point is found, and released at the first time point.
.ic v(xamp.xota_biasp)=0.5009 v(xamp.xota_biasn)=0.5009 v(aop)=0.5009 v(aon)=0.5009

.control
save v(clk) v(hold) v(outp) v(outn) v(aop) v(aon)
tran 100n 251u 0 1u
let swing = v(aop)-v(aon)
meas tran swing_max max swing from=30u to=251u
meas tran swing_min min swing from=30u to=251u
set wr_singlescale
set wr_vecnames
wrdata drift.txt v(clk) v(hold) v(outp) v(outn)
.endc
.end
