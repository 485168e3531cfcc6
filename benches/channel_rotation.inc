* ROTATION
* The trimmed-error bench takes its transient line from here.
.control
save v(clk) v(hold) v(outp) v(outn) i(vdd)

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
