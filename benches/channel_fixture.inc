* SOLVER
* The extracted amplifier brings about 1,800 coupling capacitors. Sparse 1.3 took 0.2 s a time point
* on them and stopped at the first edge with a time step too small, while KLU runs a rotation in
* about 75 s. Only transient benches include this file, since KLU breaks .noise.
.option klu

* CLOCK
Vclk clk_source 0 pulse(0 {vdd} 10u 1n 1n 9.999u 20u)
Rclk clk_source clk 1k

.include trim_pins.inc

* COLUMN ADC SAMPLING CAPACITORS
Cadc_p outp 0 1p
Cadc_n outn 0 1p

.include sequencer_cosim.inc
