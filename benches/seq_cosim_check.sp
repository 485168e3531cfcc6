Sequencer cosimulation check
.param vdd=1.2
.include sequencer_cosim.inc

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 10u 1n 1n 9.999u 20u)
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 0 5u 0 5.001u {vdd})
Rrst rst_source rst_n 1k

Xsequencer vdd clk rst_n vbe_mode steer0 steer1 steer2 steer3 steer4 chop hold vbe sequencer_cosim

* LOADS
* Gate loads of the steering and switch drivers, wire included.
Cload0 steer0 0 10f
Cload1 steer1 0 10f
Cload2 steer2 0 10f
Cload3 steer3 0 10f
Cload4 steer4 0 10f
Cload5 chop 0 20f
Cload6 hold 0 20f

.control
save vdd clk hold chop steer0 steer1 steer2 steer3 steer4
tran 20n 170u

* EXPECTED CODES
* Code = 64 hold + 32 chop + steer, sampled in the middle of every half period.
compose sample_time values 2.5u 7.5u 15u 25u 35u 45u 55u 65u 75u 85u 95u 105u 115u 125u 135u 145u 155u 165u
compose expected values 67 67 67 67 33 30 34 29 36 27 40 23 48 15 67 67 33 30

let supply = v(vdd)[0]
let half = supply/2
let code = 64*(v(hold) gt half) + 32*(v(chop) gt half) + 16*(v(steer4) gt half) + 8*(v(steer3) gt half) + 4*(v(steer2) gt half) + 2*(v(steer1) gt half) + (v(steer0) gt half)

let mismatches = 0
let index = 0
while index < length(sample_time)
  let at_time = sample_time[index]
  let got = 0
  meas tran got find code at=$&at_time
  let want = expected[index]
  if abs(got - want) gt 0.5
    let mismatches = mismatches + 1
    echo "mismatch at $&at_time s: code $&got, expected $&want"
  end
  let index = index + 1
end

* EDGES AND LEVELS
meas tran clk_rise_2 when v(clk)=$&half rise=2
meas tran hold_fall when v(hold)=$&half fall=1
meas tran hold_high find v(hold) at=20u
meas tran chop_high find v(chop) at=35u
let hold_delay_ns = (hold_fall - clk_rise_2)*1e9
let hold_fall_us = hold_fall*1e6

echo "supply_v = $&supply"
echo "samples = $&index"
echo "mismatches = $&mismatches"
echo "hold_fall_us = $&hold_fall_us"
echo "hold_delay_ns = $&hold_delay_ns"
echo "hold_high_v = $&hold_high"
echo "chop_high_v = $&chop_high"
.endc
.end
