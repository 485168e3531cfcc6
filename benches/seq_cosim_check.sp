Sequencer cosimulation check
.param vdd=1.2
.include sequencer_cosim.inc

* SUPPLY AND INPUTS
* Rising clock edges at 10 us + 20 us n. A ΔVBE frame from the first reset (10 to 130 us), vbe_mode
* raised in its rotation (65 us) so that the next frame (130 to 270 us) is a VBE frame, lowered in
* that frame's VBE period (157 us) so that the frame after (from 270 us) is a ΔVBE frame again. Then
* vbe_mode rises (300 us) and a second reset (312 to 326 us) gives a reset frame in VBE mode (330 us).
Vdd vdd 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 10u 1n 1n 9.999u 20u)
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 0 5u 0 5.001u {vdd} 312u {vdd} 312.001u 0 326u 0 326.001u {vdd})
Rrst rst_source rst_n 1k
Vvbe_mode vbe_mode_source 0 pwl(0 0 65u 0 65.001u {vdd} 157u {vdd} 157.001u 0 300u 0 300.001u {vdd})
Rvbe_mode vbe_mode_source vbe_mode 1k

Xsequencer vdd clk rst_n vbe_mode steer0 steer1 steer2 steer3 steer4 chop hold vbe sequencer_cosim

* LOADS
* Gate loads of the steering and switch drivers, wire included; vbe drives two plate-switch drivers.
Cload0 steer0 0 10f
Cload1 steer1 0 10f
Cload2 steer2 0 10f
Cload3 steer3 0 10f
Cload4 steer4 0 10f
Cload5 chop 0 20f
Cload6 hold 0 20f
Cload7 vbe 0 20f

.control
save vdd clk rst_n vbe_mode hold chop vbe steer0 steer1 steer2 steer3 steer4
tran 20n 390u

* EXPECTED CODES
* Code = 128 vbe + 64 hold + 32 chop + steer, sampled in the middle of every half period: reset,
* ΔVBE frame, VBE frame, hold and first rotation period of a ΔVBE frame, the second reset, and the
* hold, VBE and first rotation periods of the VBE reset frame.
compose sample_time values 2.5u 7.5u 15u 25u 35u 45u 55u 65u 75u 85u 95u 105u 115u 125u 135u 145u 155u 165u 175u 185u 195u 205u 215u 225u 235u 245u 255u 265u 275u 285u 295u 305u 316u 323u 328u 335u 345u 355u 365u 375u 385u
compose expected values 67 67 67 67 33 30 34 29 36 27 40 23 48 15 67 67 131 35 33 30 34 29 36 27 40 23 48 15 67 67 33 30 67 67 67 67 67 131 35 33 30

let supply = v(vdd)[0]
let half = supply/2
let code = 128*(v(vbe) gt half) + 64*(v(hold) gt half) + 32*(v(chop) gt half) + 16*(v(steer4) gt half) + 8*(v(steer3) gt half) + 4*(v(steer2) gt half) + 2*(v(steer1) gt half) + (v(steer0) gt half)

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
meas tran clk_rise_8 when v(clk)=$&half rise=8
meas tran vbe_rise when v(vbe)=$&half rise=1
meas tran vbe_high find v(vbe) at=155u
let hold_delay_ns = (hold_fall - clk_rise_2)*1e9
let hold_fall_us = hold_fall*1e6
let vbe_delay_ns = (vbe_rise - clk_rise_8)*1e9
let vbe_rise_us = vbe_rise*1e6

echo "supply_v = $&supply"
echo "samples = $&index"
echo "mismatches = $&mismatches"
echo "hold_fall_us = $&hold_fall_us"
echo "hold_delay_ns = $&hold_delay_ns"
echo "hold_high_v = $&hold_high"
echo "chop_high_v = $&chop_high"
echo "vbe_rise_us = $&vbe_rise_us"
echo "vbe_delay_ns = $&vbe_delay_ns"
echo "vbe_high_v = $&vbe_high"
.endc
.end
