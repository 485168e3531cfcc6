* Channel with its sequencer and the column ADC around it. The including deck sets vdd and trim_code.

.include channel_sources.inc
.include channel_fixture.inc

* SEQUENCER AND CHANNEL
Xsequencer vdd clk rst_n steer0 steer1 steer2 steer3 steer4 chop hold sequencer_cosim
Xdut vdd 0 iref vcm steer0 steer1 steer2 steer3 steer4 chop hold trim0 trim1 trim2 trim3 trim4
+ outp outn aster_pixel

.include channel_op.inc
