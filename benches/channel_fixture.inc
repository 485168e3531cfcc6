* SOLVER
* The extracted amplifier brings about 1,800 coupling capacitors. Sparse 1.3 took 0.2 s a time point
* on them and stopped at the first edge with a time step too small, while KLU runs a rotation in
* about 75 s. Only transient benches include this file, since KLU breaks .noise.
.option klu

* CLOCK
Vclk clk_source 0 pulse(0 {vdd} 10u 1n 1n 9.999u 20u)
Rclk clk_source clk 1k

* TRIM PINS
Vtrim0 trim0_source 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
Rtrim0 trim0_source trim0 1k
Vtrim1 trim1_source 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Rtrim1 trim1_source trim1 1k
Vtrim2 trim2_source 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Rtrim2 trim2_source trim2 1k
Vtrim3 trim3_source 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
Rtrim3 trim3_source trim3 1k
Vtrim4 trim4_source 0 {vdd*(floor(trim_code/16))}
Rtrim4 trim4_source trim4 1k

* COLUMN ADC SAMPLING CAPACITORS
Cadc_p outp 0 1p
Cadc_n outn 0 1p

.include sequencer_cosim.inc
