.subckt sequencer_cosim vdd clk rst_n vbe_mode steer0 steer1 steer2 steer3 steer4 chop hold vbe

* INPUT BRIDGES
Ain [clk rst_n vbe_mode start] [clk_d rst_n_d vbe_mode_d start_d] sequencer_in
.model sequencer_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* RESET EDGE AT START
* Icarus only acts on a reset edge, and a reset held low from time zero gives
* none, so the flops would stay unknown. The start pulse holds the model's
* rst_n high at the operating point and releases it after 1 ns.
Vstart start 0 pwl(0 {vdd} 1n {vdd} 2n 0)
Astart [rst_n_d start_d] rst_n_model sequencer_start
.model sequencer_start d_or (rise_delay=10p fall_delay=10p)

* LOGIC
* Icarus starts at the first time step, so at the operating point every output of the model is low.
* The vectors follow the adapter's port order: clk, rst_n, vbe_mode in; steer_flipped[4:0], chop,
* hold_n, vbe out.
* Hold and units 0 and 1 reset high, so they leave the adapter inverted and are inverted back in
* their bridges. The operating point then sees the reset state that a low rst_n asserts; vbe resets
* low and passes as it is.
Alogic [clk_d rst_n_model vbe_mode_d] [steer4_d steer3_d steer2_d steer1_n_d steer0_n_d chop_d hold_n_d vbe_d] sequencer_rtl
.model sequencer_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"] delay=10p)

* OUTPUT BRIDGES
* The high level is a model constant, so it is written as vdd to follow the corner supply.
Aout [steer4_d steer3_d steer2_d chop_d vbe_d] [steer4_i steer3_i steer2_i chop_i vbe_i] sequencer_out
.model sequencer_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n)
Aout_inverted [steer1_n_d steer0_n_d hold_n_d] [steer1_i steer0_i hold_i] sequencer_out_inverted
.model sequencer_out_inverted dac_bridge (out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n)

* OUTPUT IMPEDANCE
* Plain resistors stand for the output resistance of the logic cells.
Rsteer0 steer0_i steer0 1k
Rsteer1 steer1_i steer1 1k
Rsteer2 steer2_i steer2 1k
Rsteer3 steer3_i steer3 1k
Rsteer4 steer4_i steer4 1k
Rchop chop_i chop 1k
Rhold hold_i hold 1k
Rvbe vbe_i vbe 1k

.ends sequencer_cosim
