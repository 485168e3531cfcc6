OTA open-loop gain of amp_core at one temperature, for the channel model

* The model bench includes the kit header and the netlist ahead of these lines.
.include ota_open_loop.inc

* OPERATING POINT
* Bench-only 1 GOhm ties from the pseudo-resistor wells to the inputs, KLU and a guess at the reset
* level let Newton converge, as in the trim bench. Without them the pseudo-transient that took over
* failed at some corners and temperatures and not at others.
Rwell_p xamp.xota_biasp xamp.inp 1g
Rwell_n xamp.xota_biasn xamp.inn 1g
.option klu
.nodeset v(ibias)=0.34
.nodeset v(xamp.xcmfb_integ)=0.42 v(xamp.xcmfb_refn)=0.42
.nodeset v(xamp.xcmfb_ref)={vdd-0.48} v(xamp.xcmfb_sense)={vdd-0.48}
.nodeset v(xamp.xota_tail)=0.26 v(xamp.xota_rtail)=0.26 v(xamp.xota_vbnc)=0.5
.nodeset v(xamp.xota_loadn)=0.2 v(xamp.xota_loadp)=0.2 v(xamp.xota_sinkn)=0.23 v(xamp.xota_sinkp)=0.23
.nodeset v(xamp.xota_foldn)={vdd-0.22} v(xamp.xota_foldp)={vdd-0.22}
.nodeset v(xamp.xota_firstn)={vdd-0.5} v(xamp.xota_firstp)={vdd-0.5}
.nodeset v(xamp.xota_vbp)={vdd-0.55} v(xamp.xota_vbpc)={vdd-0.66}

.control
* Should Newton fail, a 20 ms pseudo-transient in 10 us steps settles the inputs' 1 ms DC loop.
optran 1 1 1 10u 20m 0
ac dec 10 1 100
let gain_db = db((v(aop)-v(aon))/(v(xamp.inp)-v(xamp.inn)))
meas ac open_loop_gain_db find gain_db at=10
.endc
.end
