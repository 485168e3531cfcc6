.subckt unit_sources vdd vss iref ibias steer0 steer1 steer2 steer3 steer4 sensor dump
* The kit's MOS subcircuits compute as, ad, ps and pd from w and ng, so junction areas are in.

* REFERENCE
* The 32u/8u sources are drawn as two 16 um fingers and the cascodes as three, and ng says so, because
* the kit's model gives two 16 um fingers a |VGS| 39 mV below that of one 32 um finger at 1 uA.
XMrefsource refx iref vdd vdd sg13_lv_pmos w=32u l=8u ng=2 ; moderate inversion, saturated with 0.18 V across it
XMrefcascode iref vcas refx refx sg13_lv_pmos w=80u l=4u ng=3 ; own n-well at its source to drop the body effect

* CASCODE BIAS
* The diode runs at a far higher current density than the cascodes, so the unit sources keep about 0.18 V across them at ss and -20 C.
XMbiascopy biasn iref vdd vdd sg13_lv_pmos w=3u l=8u ; about 0.1 uA from the fingered reference, 0.19 V across the unit sources at ss and -20 C
XMbiasndiode biasn biasn vss vss sg13_lv_nmos w=1u l=4u
XMbiasnmirror vcas biasn vss vss sg13_lv_nmos w=1u l=4u
XMcasdiode vcas vcas vdd vdd sg13_lv_pmos w=0.4u l=10u ; sets the unit source drain voltage

* AMPLIFIER BIAS OUTPUT
XMbiassource biasx iref vdd vdd sg13_lv_pmos w=32u l=8u ng=2 m=5
XMbiascascode ibias vcas biasx biasx sg13_lv_pmos w=80u l=4u ng=3 m=5

* UNIT SOURCES
Xunit0 vdd vss iref vcas steer0 sensor dump steered_unit
Xunit1 vdd vss iref vcas steer1 sensor dump steered_unit
Xunit2 vdd vss iref vcas steer2 sensor dump steered_unit
Xunit3 vdd vss iref vcas steer3 sensor dump steered_unit
Xunit4 vdd vss iref vcas steer4 sensor dump steered_unit
.ends unit_sources

.subckt steered_unit vdd vss vbp vcas steer sensor dump

* SOURCE AND CASCODE
XMsource x vbp vdd vdd sg13_lv_pmos w=32u l=8u ng=2 ; matches the reference
XMcascode common vcas x x sg13_lv_pmos w=80u l=4u ng=3 ; weak inversion, unit output resistance 3.6 GOhm at ss, -20 C, 1.08 V, sensor at 0.70 V

* STEERING PAIR
* The pair shares an n-well tied to its common source, so the off switch's drain junction sees almost no bias and leaks little into the sensor when hot.
XMtosensor sensor steerb common common sg13_lv_pmos w=2u l=0.13u ; drops 3 to 6 mV when on
XMtodump dump steerbuf common common sg13_lv_pmos w=2u l=0.13u

* DRIVER
XMinvn1 steerb steer vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinvp1 steerb steer vdd vdd sg13_lv_pmos w=1u l=0.13u
XMinvn2 steerbuf steerb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinvp2 steerbuf steerb vdd vdd sg13_lv_pmos w=1u l=0.13u

* ANTENNA DIODE
* steer reaches only the driver's gates inside the macro, so the kit's smallest dpantenna protects them, cathode on vdd.
XDantenna steer vdd dpantenna w=0.45u l=0.45u
.ends steered_unit
