* TOP-LEVEL WIRES
* Benches of the channel configuration simulate the top level from its schematic, which holds no
* wiring, because LVS of the drawn macro refuses ideal elements. Each figure is the net's capacitance
* in the macro's flat extraction less what the extractions of the three blocks give it (tt).
Cw_sensor xdut.sensor 0 73f ; shielded run from the unit sources to the sensor and the input capacitors
Cw_dump xdut.dump 0 26f
Cw_ibias xdut.ibias 0 18f
