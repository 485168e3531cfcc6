* Channel with its sequencer and the column ADC around it. The including deck sets vdd, trim_code
* and vbe_mode (1 for the seven-period frame with its VBE period).

.include channel_sources.inc
.include channel_fixture.inc

* READING MODE
Vvbe_mode vbe_mode_source 0 {vdd*vbe_mode}
Rvbe_mode vbe_mode_source vbe_mode 1k

* SEQUENCER AND CHANNEL
Xsequencer vdd clk rst_n vbe_mode steer0 steer1 steer2 steer3 steer4 chop hold vbe sequencer_cosim
Xdut vdd 0 iref vcm steer0 steer1 steer2 steer3 steer4 chop hold vbe trim0 trim1 trim2 trim3 trim4
+ outp outn aster_pixel

.include channel_op.inc
