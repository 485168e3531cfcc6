* ROTATION
* The trimmed-error bench takes its operating-point and transient lines from here.
.control
save v(clk) v(hold) v(outp) v(outn) i(vdd)

* OPERATING POINT
* Newton, gmin stepping and source stepping all fail on the whole channel with its cosimulated logic
* and cost about 30 s before ngspice's own transient operating point, whose 10 us then failed at ss
* transistors, bcs passives and -20 C. A 50 us transient operating point runs at once instead.
optran 0 0 0 100n 50u 0

* Steps of up to 1 us between edges, where the filtered outputs are flat, cut a quarter of the run
* time and moved the tt reading by 0.0005 K.
tran 100n 131u 0 1u
meas tran idd avg i(vdd) from=30u to=130u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(clk) v(hold) v(outp) v(outn)
.endc
