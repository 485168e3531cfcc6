residual offset over one rotation with the steering held

.include ../cells/amp_core.spice
.include ../cells/aster_pixel.spice
.include channel_sources.inc
.include channel_fixture.inc
.include top_wires.inc
.param vdd=1.2 trim_code=16

* STEERING HELD AT TWO UNITS
* The sequencer still clocks the chopper and the hold; its steering outputs are left unloaded.
Vsteer_on steer_on_source 0 {vdd}
Rsteer0 steer_on_source steer0 1k
Rsteer1 steer_on_source steer1 1k
Vsteer_off steer_off_source 0 0
Rsteer2 steer_off_source steer2 1k
Rsteer3 steer_off_source steer3 1k
Rsteer4 steer_off_source steer4 1k

* SEQUENCER AND CHANNEL
Xsequencer vdd clk rst_n 0 free0 free1 free2 free3 free4 chop hold vbe sequencer_cosim
Xdut vdd 0 iref vcm steer0 steer1 steer2 steer3 steer4 chop hold vbe trim0 trim1 trim2 trim3 trim4
+ outp outn aster_pixel

.include channel_op.inc

.control
save v(clk) v(hold) v(outp) v(outn)
tran 20n 131u
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(clk) v(hold) v(outp) v(outn)
.endc
.end
