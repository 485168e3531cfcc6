Unit source ratio between the four-unit and one-unit states

.include ../cells/sensor.spice

.param vdd=1.2

* SUPPLIES
Vdd vdd 0 {vdd}
Vddone vdd vddone 0
Vddfour vdd vddfour 0

* ONE-UNIT STATE
Irefone irefone 0 1u
Xsourcesone vddone 0 irefone ibiasone s1 s0 s0 s0 s0 sensorsourceone dumpone unit_sources
Vsensorone sensorsourceone sensorone 0
Xsensorone sensorone dumpone 0 0 sensor
Vibiasone ibiasone ibiasloadone 0
XMloadone ibiasloadone ibiasloadone 0 0 sg13_lv_nmos w=1u l=1u ; stands in for the OTA bias diode

* FOUR-UNIT STATE
Ireffour reffour 0 1u
Xsourcesfour vddfour 0 reffour ibiasfour s0 s1 s1 s1 s1 sensorsourcefour dumpfour unit_sources
Vsensorfour sensorsourcefour sensorfour 0
Xsensorfour sensorfour dumpfour 0 0 sensor
XMloadfour ibiasfour ibiasfour 0 0 sg13_lv_nmos w=1u l=1u

* STEERING LEVELS
Vhigh highsource 0 {vdd}
Rhigh highsource s1 1k
Rlow s0 0 1k

* SIMULATED TEMPERATURE
Btemp celsius 0 V=temper

.control
let result = vector(10)

* corner as given
destroy all
op
let result[0] = i(vsensorfour)/(4*i(vsensorone))
let result[1] = v(celsius)
let result[2] = v(vdd)
let result[3] = i(vsensorone)
let result[4] = i(vddone)
let result[5] = v(vdd)-v(xsourcesfour.xunit1.x)
let result[6] = v(xsourcesfour.xunit1.x)-v(xsourcesfour.xunit1.common)
let result[7] = v(sensorfour)
let result[8] = i(vibiasone)
let result[9] = v(ibiasone)

* trim conditions on the same process
* The temperature is set after reset, because reset restores the deck's own .temp.
alterparam vdd=1.2
reset
option temp=27
destroy all
op
let ratio_trim = i(vsensorfour)/(4*i(vsensorone))
let temp_trim = v(celsius)

let temp_c = result[1]
let vdd_v = result[2]
let ratio_abs_ppm = (result[0]-1)*1e6
let ratio_ppm = (result[0]-ratio_trim)*1e6
let iunit_ua = result[3]*1e6
let idd_ua = result[4]*1e6
let vds_source_mv = result[5]*1e3
let vds_cascode_mv = result[6]*1e3
let sensor_four_v = result[7]
let ibias_ua = result[8]*1e6
let ibias_v = result[9]
print temp_c vdd_v temp_trim
print ratio_ppm ratio_abs_ppm
print iunit_ua idd_ua ibias_ua ibias_v
print vds_source_mv vds_cascode_mv sensor_four_v
.endc

.end
