Unit-source currents at the sensor's voltages, for the channel model

* The model bench includes the kit header and the netlist ahead of these lines, and sets the sensor
* and dump levels of the two halves from a sensor run at the nominal currents.
.param sensor_one=0.66 dump_one=0.7 sensor_four=0.7 dump_four=0.66
.csparam sensor_0={sensor_one} dump_0={dump_one} sensor_1={sensor_four} dump_1={dump_four}
.csparam vdd_level={vdd}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref iref 0 1u

* UNIT SOURCES
* One copy of the cell serves every half, so a mismatch draw stays with its unit through the rotation.
Xsources vdd 0 iref ibias steer0 steer1 steer2 steer3 steer4 sensor dump unit_sources
XMload ibias ibias 0 0 sg13_lv_nmos w=4u l=2u ng=2 ; the OTA's bias diode
Vsteer0 steer0 0 0
Vsteer1 steer1 0 0
Vsteer2 steer2 0 0
Vsteer3 steer3 0 0
Vsteer4 steer4 0 0
Vsensor sensor 0 0.7
Vdump dump 0 0.7

* SIMULATED TEMPERATURE
Btemp celsius 0 V=temper

.control
* Unit k feeds the sensor alone in the one-unit half of step k and the dump alone in its four-unit
* half. A forced node's source carries the current that the units deliver into it. Half 0 is the
* one-unit half and half 1 the four-unit half.
let keep = vector(2)
foreach k 0 1 2 3 4
  foreach half 0 1
    foreach unit 0 1 2 3 4
      let on = vdd_level*abs(($unit eq $k) - $half)
      alter vsteer$unit dc = $&on
    end
    let sensor_level = sensor_$half
    let dump_level = dump_$half
    alter vsensor dc = $&sensor_level
    alter vdump dc = $&dump_level
    op
    let into_sensor = i(vsensor)
    let into_dump = i(vdump)
    echo "i sensor $half $k = $&into_sensor"
    echo "i dump $half $k = $&into_dump"
    let keep[1] = v(celsius)
    destroy
  end
end
let temp_c = keep[1]
echo "temp_c = $&temp_c"
.endc
.end
