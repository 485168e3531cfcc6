loop stability of amp_core: differential loop with the reset open and closed, common-mode loop

.include ../cells/amp_core.spice
.param vdd=1.2
.param hold=0 dm=1 cm=0

* The pseudo-resistor wells float at 1e16 Ohm in the cold, which stalls Newton at ss. A 1e14 Ohm
* shunt on every node lets the operating point converge and sits ten million times above the 10 MOhm
* bias path below.
.option itl1=500 rshunt=1e14

* On the extracted core's coupling capacitors, gmin stepping failed under Sparse 1.3 at ss and -20 C
* with hold open, and converged under KLU.
.option klu

* ONE AMPLIFIER WITH ITS LOADS AND PROBES
* Tian's probe at each break: a series voltage source and a shunt current source. The copy that
* takes the voltage injection and the copy that takes the current injection share one operating point.
.subckt loop_copy vdd level=0 vdm=0 idm=0 vcmi=0 icm=0
Ibias vdd ibias 5u
Vvcm vcm_source 0 0.5
Rvcm vcm_source vcm 10k
Vsensor sensor_source 0 0.65
Rsensor sensor_source sensor 20k ; npn at 1 uA, collector to base
Vchop chop_source 0 0
Rchop chop_source chop 1k
Vhold hold_source 0 {level*vdd}
Rhold hold_source hold 1k
Vtrim4 trim4_source 0 {vdd}
Rtrim4 trim4_source trim4 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k
Xamp vdd 0 sensor 0 vcm ibias chop hold 0 trim0 trim1 trim2 trim3 trim4 outp outn
+ aop aon fbp fbn cmo cmc amp_core
Cadcp outp 0 1p
Cadcn outn 0 1p

* With the reset open the inputs would float on picoamperes. These bench-only 10 MOhm paths put
* them where the reset leaves them. Their pole and zero (1.2 and 17 kHz) sit far under the crossover.
Rbiasp xamp.inp fbn 10meg
Rbiasn xamp.inn fbp 10meg

* The pseudo-resistor wells see only femtoamperes, and a pseudo-transient left the inputs 8 mV low
* after 400 us. Bench-only 1 GOhm ties from each well to its input let Newton converge instead.
Rwellp xamp.xota_biasp xamp.inp 1g
Rwelln xamp.xota_biasn xamp.inn 1g

Vbreakp fbp aop dc 0 ac {vdm}
Ibreakp 0 aop dc 0 ac {idm}
Vbreakn fbn aon dc 0 ac {-vdm}
Ibreakn 0 aon dc 0 ac {-idm}
Vbreakc cmc cmo dc 0 ac {vcmi}
Ibreakc 0 cmo dc 0 ac {icm}
.ends loop_copy

Vdd vdd 0 {vdd}
Xv vdd loop_copy level={hold} vdm={dm} vcmi={cm}
Xi vdd loop_copy level={hold} idm={dm} icm={cm}
.nodeset v(xv.aop)=0.5 v(xv.aon)=0.5 v(xi.aop)=0.5 v(xi.aon)=0.5
.nodeset v(xv.xamp.inp)=0.5 v(xv.xamp.inn)=0.5 v(xi.xamp.inp)=0.5 v(xi.xamp.inn)=0.5
.nodeset v(xv.xamp.xota_firstn)=0.65 v(xv.xamp.xota_firstp)=0.65 v(xi.xamp.xota_firstn)=0.65 v(xi.xamp.xota_firstp)=0.65
.nodeset v(xv.xamp.xota_tail)=0.25 v(xi.xamp.xota_tail)=0.25 v(xv.cmo)=0.27 v(xi.cmo)=0.27
.nodeset v(xv.xamp.xota_foldn)=0.9 v(xv.xamp.xota_foldp)=0.9 v(xi.xamp.xota_foldn)=0.9 v(xi.xamp.xota_foldp)=0.9

.control
* Where Newton and gmin stepping fail, a pseudo-transient finds the operating point. It runs 4 ms,
* because the inputs settle through the 10 MOhm bench paths with a 150 us time constant, and a
* 400 us run left them 11 mV off with hold closed at ss and -20 C.
optran 1 1 1 10u 4m 0

* Both inputs of every run must sit within 10 mV of vcm, where the hold leaves them in the channel.
let level = vector(2)*0
let input_level = vector(4)*0

* DIFFERENTIAL LOOP, RESET OPEN
alterparam hold=0
alterparam dm=1
alterparam cm=0
reset
op
print v(xv.aop) v(xv.aon) v(xv.cmo) v(xv.xamp.inp) v(xv.xamp.inn)
let level[0] = abs(v(xv.xamp.inp) - v(xv.vcm))
let level[1] = abs(v(xv.xamp.inn) - v(xv.vcm))
let input_level[0] = vecmax(level)
ac dec 40 1 1g
let tv = -(v(xv.aop)-v(xv.aon))/(v(xv.fbp)-v(xv.fbn))
let ix = (i(v.xi.vbreakp)-i(v.xi.vbreakn))/2
let ti = -(ix+1)/ix
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tphase = 180/pi*cph(t)
meas ac fc_dm_hold0 when tdb=0 fall=1
meas ac phase_dm_hold0 find tphase at=fc_dm_hold0
let check_pm_dm_hold0 = 180+phase_dm_hold0
print check_pm_dm_hold0
wrdata loop_dm_hold0.txt t

* DIFFERENTIAL LOOP, RESET CLOSED
alterparam hold=1
alterparam dm=1
alterparam cm=0
reset
op
print v(xv.aop) v(xv.aon) v(xv.cmo) v(xv.xamp.inp) v(xv.xamp.inn)
let level[0] = abs(v(xv.xamp.inp) - v(xv.vcm))
let level[1] = abs(v(xv.xamp.inn) - v(xv.vcm))
let input_level[1] = vecmax(level)
ac dec 40 1 1g
let tv = -(v(xv.aop)-v(xv.aon))/(v(xv.fbp)-v(xv.fbn))
let ix = (i(v.xi.vbreakp)-i(v.xi.vbreakn))/2
let ti = -(ix+1)/ix
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tphase = 180/pi*cph(t)
meas ac fc_dm_hold1 when tdb=0 fall=1
meas ac phase_dm_hold1 find tphase at=fc_dm_hold1
let check_pm_dm_hold1 = 180+phase_dm_hold1
print check_pm_dm_hold1
wrdata loop_dm_hold1.txt t

* COMMON-MODE LOOP, RESET OPEN
alterparam hold=0
alterparam dm=0
alterparam cm=1
reset
op
print v(xv.aop) v(xv.aon) v(xv.cmo) v(xv.xamp.inp) v(xv.xamp.inn)
let level[0] = abs(v(xv.xamp.inp) - v(xv.vcm))
let level[1] = abs(v(xv.xamp.inn) - v(xv.vcm))
let input_level[2] = vecmax(level)
ac dec 40 1 1g
let tv = -v(xv.cmo)/v(xv.cmc)
let ix = i(v.xi.vbreakc)
let ti = -(ix+1)/ix
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tphase = 180/pi*cph(t)
meas ac fc_cm_hold0 when tdb=0 fall=1
meas ac phase_cm_hold0 find tphase at=fc_cm_hold0
let check_pm_cm_hold0 = 180+phase_cm_hold0
print check_pm_cm_hold0
wrdata loop_cm_hold0.txt t

* COMMON-MODE LOOP, RESET CLOSED
alterparam hold=1
alterparam dm=0
alterparam cm=1
reset
op
print v(xv.aop) v(xv.aon) v(xv.cmo) v(xv.xamp.inp) v(xv.xamp.inn)
let level[0] = abs(v(xv.xamp.inp) - v(xv.vcm))
let level[1] = abs(v(xv.xamp.inn) - v(xv.vcm))
let input_level[3] = vecmax(level)
ac dec 40 1 1g
let tv = -v(xv.cmo)/v(xv.cmc)
let ix = i(v.xi.vbreakc)
let ti = -(ix+1)/ix
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tphase = 180/pi*cph(t)
meas ac fc_cm_hold1 when tdb=0 fall=1
meas ac phase_cm_hold1 find tphase at=fc_cm_hold1
let check_pm_cm_hold1 = 180+phase_cm_hold1
print check_pm_cm_hold1
wrdata loop_cm_hold1.txt t

let input_level_mv = 1e3*vecmax(input_level)
echo "input_level_mv = $&input_level_mv"
.endc
.end
