pseudo-resistor of amp_core with its reset switch open, 0.3 V across, both polarities
.include ../cells/amp_core.spice

.param vdd=1.2

* A 1e14 Ohm shunt on every node lets the cold operating point converge. Through the floating wells it
* caps the figure near 1e5 GOhm, far above the bar.
.option rshunt=1e14

* BIAS AND LOGIC
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vhold hold_source 0 0
Rhold hold_source hold 1k
Vcmc cmc 0 0.3
Vcm vcm 0 0.5
Vsensor sensor 0 0.65
Rtrim4 trim4 0 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k
Rchop chop 0 1k

* TERMINALS
* inp stays at 0.5 V and fbn moves. The current into inp with no voltage across is subtracted, so
* the gate current of the input pair and the switch, which fbn does not move, stays out of the figure.
* The loop-break pairs are left open, so fbn and fbp are driven apart from the amplifier outputs.
Vinp xamp.inp 0 0.5
Vinn xamp.inn 0 0.5
Vfbn fbn 0 0.5
Vfbp fbp 0 0.5
Xamp vdd 0 sensor 0 vcm ibias chop hold 0 trim0 trim1 trim2 trim3 trim4 outp outn
+ aop aon fbp fbn cmo cmc amp_core
Cadcp outp 0 1p
Cadcn outn 0 1p

.control
op
let zero_current = i(vinp)
set offset = "$&zero_current"
alter vfbn dc=0.2
op
let r_low_gohm = 0.3/abs(i(vinp)-$offset)/1e9
set r_low = "$&r_low_gohm"
alter vfbn dc=0.8
op
let r_high_gohm = 0.3/abs(i(vinp)-$offset)/1e9
let r_low_gohm = $r_low
let offset_pa = $offset*1e12
print offset_pa
let r_gohm = (r_low_gohm+r_high_gohm-abs(r_low_gohm-r_high_gohm))/2
print r_low_gohm r_high_gohm r_gohm
.endc
.end
