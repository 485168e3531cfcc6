.subckt aster_pixel vdd vss iref vcm steer0 steer1 steer2 steer3 steer4 chop hold vbe trim0 trim1 trim2 trim3 trim4
+ outp outn

* BIAS AND SENSOR
Xbias vdd vss iref ibias steer0 steer1 steer2 steer3 steer4 sensor dump unit_sources
Xsensor sensor dump vss vss sensor    ; sref joins vss at the sensor, Kelvin return for Cin

* AMPLIFIER
* The loop-break pairs are joined here by wires, so the stability bench can open them on amp_core.
Xamp vdd vss sensor vss vcm ibias chop hold vbe trim0 trim1 trim2 trim3 trim4 outp outn
+ aop aon aop aon cmc cmc amp_core
.ends
