OTA open-loop gain of amp_core at one temperature, for the channel model

* The model bench includes the kit header and the netlist ahead of these lines.
.include ota_open_loop.inc

.control
* Newton, gmin stepping and source stepping fail on this fixture, so the transient operating point
* runs at once. Steps of 20 us over 20 ms settle the inputs' 1 ms DC loop to within 0.1 dB at 10 Hz.
optran 0 0 0 20u 20m 0
ac dec 10 1 100
let gain_db = db((v(aop)-v(aon))/(v(xamp.inp)-v(xamp.inn)))
meas ac open_loop_gain_db find gain_db at=10
.endc
.end
