channel at the mid trim code, one rotation after reset

.include ../cells/amp_core.spice
.include ../cells/aster_pixel.spice
.include channel_top.inc
.param vdd=1.2 trim_code=16

* At ss transistors with bcs passives and -20 C the operating point failed at the sensor npn. A guess
* between its cold and hot VBE converged at every corner and crossing tried. The trimmed-error bench
* leaves the npn free, because this guess stalled its 80 C reading run.
.nodeset v(xdut.sensor)=0.67 v(xdut.dump)=0.65

.control
save v(clk) v(hold) v(outp) v(outn) i(vdd)
tran 100n 131u
meas tran idd avg i(vdd) from=30u to=130u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(clk) v(hold) v(outp) v(outn)
.endc
.end
