Sensor pair in each half of each rotation step, for the channel model

* The model bench includes the kit header and the netlist ahead of these lines, and sets the current
* into the sensor and the dump in half h (0 one-unit, 1 four-unit) of step k from the unit-source run.
.param sensor00=1u sensor01=1u sensor02=1u sensor03=1u sensor04=1u sensor10=1u sensor11=1u sensor12=1u sensor13=1u sensor14=1u dump00=1u dump01=1u dump02=1u dump03=1u dump04=1u dump10=1u dump11=1u dump12=1u dump13=1u dump14=1u
.param unit_current=1u
.csparam sensor00={sensor00} sensor01={sensor01} sensor02={sensor02} sensor03={sensor03} sensor04={sensor04} sensor10={sensor10} sensor11={sensor11} sensor12={sensor12} sensor13={sensor13} sensor14={sensor14} dump00={dump00} dump01={dump01} dump02={dump02} dump03={dump03} dump04={dump04} dump10={dump10} dump11={dump11} dump12={dump12} dump13={dump13} dump14={dump14}
.csparam unit_current={unit_current}

* SENSOR PAIR
Isensor 0 sensor 1u
Idump 0 dump 4u
Xsensor sensor dump 0 0 sensor

* SIMULATED TEMPERATURE
Btemp celsius 0 V=temper

.control
* Levels are echoed against the one-unit half, since echo keeps six digits.
* keep holds the last level and the simulated temperature across the destroyed plots.
let keep = vector(2)
foreach k 0 1 2 3 4
  foreach half 0 1
    let sensor_current = sensor$half$k
    let dump_current = dump$half$k
    alter isensor dc = $&sensor_current
    alter idump dc = $&dump_current
    op
    let level = v(sensor)
    let dump_level = v(dump)
    echo "v sensor $half $k = $&level"
    echo "v dump $half $k = $&dump_level"
    let step = level - keep[0]
    let keep[0] = level
    echo "step $half $k = $&step"
    let keep[1] = v(celsius)
    destroy
  end
end

* EXACT 1:4 RATIO AT THE MEASURED UNIT CURRENT
foreach half 0 1
  let sensor_current = unit_current*(1 + 3*$half)
  let dump_current = unit_current*(4 - 3*$half)
  alter isensor dc = $&sensor_current
  alter idump dc = $&dump_current
  op
  let level = v(sensor)
  let step = level - keep[0]
  let keep[0] = level
  echo "step exact $half = $&step"
  destroy
end
* HOLD STATE, TWO UNITS ON THE SENSOR
* The VBE period samples the sensor here, since the steering keeps its hold state.
let sensor_current = unit_current*2
let dump_current = unit_current*3
alter isensor dc = $&sensor_current
alter idump dc = $&dump_current
op
let level = v(sensor)
echo "v hold = $&level"
destroy

let temp_c = keep[1]
echo "temp_c = $&temp_c"
.endc
.end
