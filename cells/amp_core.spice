.include ota.spice
.include cmfb.spice
.include trim_bank.spice
.include chopper.spice

.subckt amp_core vdd vss sensor sref vcm ibias chop hold trim0 trim1 trim2 trim3 trim4 outp outn
+ aop aon fbp fbn cmo cmc

* INPUT CAPACITORS
* Eight 1.67 pF units and one 0.74 pF unit a side give 14.1 pF, above Cin = 12 Cf(mid) by the npn's low reading and the drawn array's loads, so the
* typical channel, whose npn and Rx read 2.8% low, reads right at the mid code. The last unit sets
* Cin in small steps.
* Top plates face the amplifier inputs, so the bottom-plate parasitic loads the sensor side.
XCinp0 inp sensor cap_cmim w=33.7u l=33.7u
XCinp1 inp sensor cap_cmim w=33.7u l=33.7u
XCinp2 inp sensor cap_cmim w=33.7u l=33.7u
XCinp3 inp sensor cap_cmim w=33.7u l=33.7u
XCinp4 inp sensor cap_cmim w=33.7u l=33.7u
XCinp5 inp sensor cap_cmim w=33.7u l=33.7u
XCinp6 inp sensor cap_cmim w=33.7u l=33.7u
XCinp7 inp sensor cap_cmim w=33.7u l=33.7u
XCinp8 inp sensor cap_cmim w=20.4u l=20.4u
XCinn0 inn sref cap_cmim w=33.7u l=33.7u
XCinn1 inn sref cap_cmim w=33.7u l=33.7u
XCinn2 inn sref cap_cmim w=33.7u l=33.7u
XCinn3 inn sref cap_cmim w=33.7u l=33.7u
XCinn4 inn sref cap_cmim w=33.7u l=33.7u
XCinn5 inn sref cap_cmim w=33.7u l=33.7u
XCinn6 inn sref cap_cmim w=33.7u l=33.7u
XCinn7 inn sref cap_cmim w=33.7u l=33.7u
XCinn8 inn sref cap_cmim w=20.4u l=20.4u

* AMPLIFIER
Xota vdd vss ibias hold inp inn aop aon fbp fbn cmc ota
Xcmfb vdd vss ibias aop aon vcm cmo cmfb

* FEEDBACK BANKS
Xbankp vdd vss inn fbp vcm trim0 trim1 trim2 trim3 trim4 trim_bank
Xbankn vdd vss inp fbn vcm trim0 trim1 trim2 trim3 trim4 trim_bank

* OUTPUT FILTER
* Outside the loop, each resistor and the 1 pF ADC load behind the chopper cut the output noise
* band to about 250 kHz. The ADC side holds the demodulated level, so each clock edge leaves only
* the amplifier's short settling glitch for the RC to smooth, well inside the 9.5 us to a sample.
XRfiltp aop aopf vss rppd w=0.5u l=55u b=19 ; about 600 kOhm
XRfiltn aon aonf vss rppd w=0.5u l=55u b=19

* OUTPUT CHOPPER
Xchopper vdd vss chop aopf aonf outp outn chopper

.ends amp_core
