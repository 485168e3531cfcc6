start-up from a supply ramp with reset low

.include ../cells/amp_core.spice
.include ../cells/aster_pixel.spice
.include channel_fixture.inc
.include top_wires.inc
.param vdd=1.2 trim_code=16

* RAMPED SUPPLY AND REFERENCES
Vdd vdd 0 pwl(0 0 10u {vdd})
Iref iref 0 pwl(0 0 10u 1u)
Vvcm vcm_source 0 pwl(0 0 10u 0.5)
Rvcm vcm_source vcm 10k

* RESET RELEASED 5 US AFTER THE RAMP
Vrst rst_source 0 pwl(0 0 15u 0 15.001u {vdd})
Rrst rst_source rst_n 1k

* SEQUENCER AND CHANNEL
* The bridges drive the final supply level during the ramp, which only the drivers' gates see.
Xsequencer vdd clk rst_n 0 steer0 steer1 steer2 steer3 steer4 chop hold vbe sequencer_cosim
Xdut vdd 0 iref vcm steer0 steer1 steer2 steer3 steer4 chop hold vbe trim0 trim1 trim2 trim3 trim4
+ outp outn aster_pixel

.control
save v(clk) v(hold) v(outp) v(outn) v(xdut.aop) v(xdut.aon) v(vcm)
tran 20n 151u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(clk) v(hold) v(outp) v(outn) v(xdut.aop) v(xdut.aon) v(vcm)
.endc
.end
