.include ota.spice
.include cmfb.spice
.include trim_bank.spice
.include chopper.spice

.subckt amp_core vdd vss sensor sref vcm ibias chop hold vbe trim0 trim1 trim2 trim3 trim4
+ outp outn aop aon fbp fbn cmo cmc

* INPUT CAPACITORS
* Eight 1.64 pF units and one 0.40 pF unit a side give 13.5 pF. That is 12 Cf(mid) plus the 2.8%
* by which the npn with Rx reads low, plus what the drawn array adds to Cf, so the typical channel
* reads right at the mid code. The last unit sets Cin in small steps.
* Top plates face the amplifier inputs, so the bottom-plate parasitic loads the sensor side.
XCinp0 inp sensor cap_cmim w=33u l=33u
XCinp1 inp sensor cap_cmim w=33u l=33u
XCinp2 inp sensor cap_cmim w=33u l=33u
XCinp3 inp sensor cap_cmim w=33u l=33u
XCinp4 inp sensor cap_cmim w=33u l=33u
XCinp5 inp sensor cap_cmim w=33u l=33u
XCinp6 inp sensor cap_cmim w=33u l=33u
XCinp7 inp sensor cap_cmim w=33u l=33u
XCinp8 inp sensor cap_cmim w=16.3u l=16.3u
XCinn0 inn sref cap_cmim w=33u l=33u
XCinn1 inn sref cap_cmim w=33u l=33u
XCinn2 inn sref cap_cmim w=33u l=33u
XCinn3 inn sref cap_cmim w=33u l=33u
XCinn4 inn sref cap_cmim w=33u l=33u
XCinn5 inn sref cap_cmim w=33u l=33u
XCinn6 inn sref cap_cmim w=33u l=33u
XCinn7 inn sref cap_cmim w=33u l=33u
XCinn8 inn sref cap_cmim w=16.3u l=16.3u

* VBE PATH
* Two Cf0 units a side give Cvbe = 0.35 pF, about Cf/3, so VBE at two units swings the output
* no further than the rotation does at 80 C. The plate on inp moves from sref to the sensor while
* vbe is high. The plate on inn sees sref through an identical pair in both states, so both inputs
* carry the same capacitance and the same switch charge.
XCvbep0 inp vbep cap_cmim w=10.75u l=10.75u
XCvbep1 inp vbep cap_cmim w=10.75u l=10.75u
XCvben0 inn vben cap_cmim w=10.75u l=10.75u
XCvben1 inn vben cap_cmim w=10.75u l=10.75u
Xvbe_switchp vdd vss vbe vbep sensor sref trim_switch
Xvbe_switchn vdd vss vbe vben sref sref trim_switch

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

* ANTENNA DIODES
* The control inputs reach only gates inside the macro, so each has the kit's smallest dpantenna at its pin,
* cathode on vdd. The n+ dantenna is not used because its model stalls a transient when its net dips under vss.
XDtrim0 trim0 vdd dpantenna w=0.45u l=0.45u
XDtrim1 trim1 vdd dpantenna w=0.45u l=0.45u
XDtrim2 trim2 vdd dpantenna w=0.45u l=0.45u
XDtrim3 trim3 vdd dpantenna w=0.45u l=0.45u
XDtrim4 trim4 vdd dpantenna w=0.45u l=0.45u
XDvbe vbe vdd dpantenna w=0.45u l=0.45u
XDchop chop vdd dpantenna w=0.45u l=0.45u
XDhold hold vdd dpantenna w=0.45u l=0.45u

.ends amp_core
