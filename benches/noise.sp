input-referred noise in the one-unit state, chopper static

.include ../cells/amp_core.spice
.param vdd=1.2

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Iref iref 0 1u
Vvcm vcm_source 0 0.5
Rvcm vcm_source vcm 10k

* STATIC CONTROLS
* Unit 0 feeds the sensor, the chopper passes straight and hold is open.
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Rsteer0 high_source steer0 1k
Rsteer1 low_source steer1 1k
Rsteer2 low_source steer2 1k
Rsteer3 low_source steer3 1k
Rsteer4 low_source steer4 1k
Rchop low_source chop 1k
Rhold low_source hold 1k
Rtrim0 low_source trim0 1k
Rtrim1 low_source trim1 1k
Rtrim2 low_source trim2 1k
Rtrim3 low_source trim3 1k
Rtrim4 high_source trim4 1k

* CHANNEL FROM ITS BLOCKS
* Vsense refers the output noise to the sensor node.
Xbias vdd 0 iref ibias steer0 steer1 steer2 steer3 steer4 sensor dump unit_sources
Xsensor sensor dump 0 0 sensor
Vsense amp_in sensor dc 0 ac 1
Xamp vdd 0 amp_in 0 vcm ibias chop hold 0 trim0 trim1 trim2 trim3 trim4 outp outn
+ aop aon aop aon cmc cmc amp_core
Cadc_p outp 0 1p
Cadc_n outn 0 1p

* DC BIAS OF THE INPUTS
* With hold open the inputs sit on picoamperes of gate leakage, and the operating point rails the
* amplifier. These bench-only 10 MOhm paths across the feedback banks hold the inputs where the reset
* leaves them. They are noiseless, and their pole and zero lie under 2 kHz.
Rbias_p xamp.inp aon 10meg noisy=0
Rbias_n xamp.inn aop 10meg noisy=0

* The pseudo-resistor wells see only femtoamperes, and a pseudo-transient left the inputs 8 mV low
* after 400 us. Bench-only 1 GOhm ties from each well to its input let Newton converge instead.
Rwell_p xamp.xota_biasp xamp.inp 1g noisy=0
Rwell_n xamp.xota_biasn xamp.inn 1g noisy=0
.nodeset v(aop)=0.5 v(aon)=0.5 v(xamp.inp)=0.5 v(xamp.inn)=0.5
.option itl1=500 rshunt=1e14

.control
optran 1 1 1 100n 400u 0
op
print v(aop) v(aon) v(xamp.inp) v(xamp.inn) v(sensor)
let level = vector(2)*0
let level[0] = abs(v(xamp.inp) - v(vcm))
let level[1] = abs(v(xamp.inn) - v(vcm))
let input_level_mv = 1e3*vecmax(level)
echo "input_level_mv = $&input_level_mv"

* DENSITY AT THE CHOPPING FREQUENCY
noise v(outp,outn) Vsense lin 1 50k 50k
setplot noise1
let input_nv = inoise_spectrum*1e9
let output_nv = onoise_spectrum*1e9
echo "output_nv = $&output_nv"
echo "input_nv = $&input_nv"

* RESOLUTION OF ONE READING
* The ADC samples the whole output band. Ten samples of one rotation lie 10 us apart, far beyond the
* output's correlation time, so they average as independent, and 716.7 uV/K turns volts into kelvin.
noise v(outp,outn) Vsense dec 20 100 300meg
let output_rms_uv = onoise_total*1e6
let reading_sigma_mk = onoise_total/sqrt(10)/716.7e-6*1e3
echo "output_rms_uv = $&output_rms_uv"
echo "reading_sigma_mk = $&reading_sigma_mk"
.endc
.end
