* OPERATING POINT
* Without a starting guess near the reset state the operating point can fail at the first time point,
* with the sensor npn named. The npn nodes are left free, since a guess that is wrong by a corner's
* VBE shift makes it fail too. The pseudo-resistor wells carry only femtoamperes, and with the outputs
* free gmin stepping runs into a state with both outputs at 0 V, so the wells and both OTA outputs
* are held while the operating point is found and released at the first time point. They are held
* at the reset level, 0.9 mV above vcm (0.7 to 1.2 mV over the corners), because a hold at vcm itself
* fights the common-mode loop's integral path and failed at tt and 80 C.
.nodeset v(xdut.xamp.inp)=0.5 v(xdut.xamp.inn)=0.5 v(outp)=0.5 v(outn)=0.5
.ic v(xdut.xamp.xota_biasp)=0.5009 v(xdut.xamp.xota_biasn)=0.5009 v(xdut.aop)=0.5009 v(xdut.aon)=0.5009
* Cvbe's plates are held at sref, where they sit until vbe rises. Without the hold one mismatch sample at
* ss_cold and 80 C found no operating point even through the trimmed bench's transient fallback.
.ic v(xdut.xamp.vbep)=0 v(xdut.xamp.vben)=0
