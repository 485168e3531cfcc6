* Open-loop fixture of amp_core. The including deck sets vdd.

* A 1e14 Ohm shunt on every node lets the cold operating point converge past the floating wells.
.option itl1=500 rshunt=1e14

* SUPPLY, BIAS AND LOGIC
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vvcm vcm_source 0 0.5
Rvcm vcm_source vcm 10k
Vhold hold_source 0 0
Rhold hold_source hold 1k
Vchop chop_source 0 0
Rchop chop_source chop 1k
Vtrim4 trim4_source 0 {vdd}
Rtrim4 trim4_source trim4 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* AMPLIFIER WITH ITS LOADS
* The feedback banks at the mid code, the output filter, the chopper and the ADC load are all inside
* amp_core. The loop-break pairs are tied and the sensor side of Cin is held at its level.
Vsensor sensor_source 0 0.65
Rsensor sensor_source sensor 20k
Xamp vdd 0 sensor 0 vcm ibias chop hold 0 trim0 trim1 trim2 trim3 trim4 outp outn
+ aop aon aop aon cmo cmo amp_core
Cadcp outp 0 1p
Cadcn outn 0 1p

* DC LOOP, OPEN AT AC
* 100 MOhm and 10 pF hold the inputs at the crossed outputs at DC and pass the signal above 160 Hz.
* The figure is the ratio of output to input, so the loop that still acts at 10 Hz leaves it alone.
* A 1 F coupling capacitor held the inputs at 0 V through the pseudo-transient operating point and
* railed the amplifier without any sign in the gain figure, so keep this one small.
Rdcp aon xamp.inp 100meg
Rdcn aop xamp.inn 100meg
Csigp signal_p xamp.inp 10p
Csign signal_n xamp.inn 10p
Vsignal signal_p 0 dc 0 ac 0.5
Esignal signal_n 0 signal_p 0 -1

* TEMPERATURE WITNESS
* A bench resistor with tc1 = 1e-3/K reads back the temperature each run was done at.
Vwitness witness 0 1
Rwitness witness 0 1k tc1=1e-3

.nodeset v(aop)=0.5 v(aon)=0.5 v(xamp.inp)=0.5 v(xamp.inn)=0.5 v(cmo)=0.34
