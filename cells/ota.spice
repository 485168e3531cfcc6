.subckt ota vdd vss ibias hold inp inn outp outn fbp fbn cmc
* The kit's MOS subcircuits compute as, ad, ps and pd from w and ng, so junction areas are in.

* HOLD DRIVER
XMholdn holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u
XMholdp holdb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* PSEUDO-RESISTORS
* Each pair shares an n-well with its gates, so one device always sits at Vgs = 0 and sets the current.
XMbiasp1 inp biasp biasp biasp sg13_lv_pmos w=0.15u l=25u ; over 100 GOhm at ff, 80 C, 0.3 V across
XMbiasp2 fbn biasp biasp biasp sg13_lv_pmos w=0.15u l=25u
XMbiasn1 inn biasn biasn biasn sg13_lv_pmos w=0.15u l=25u
XMbiasn2 fbp biasn biasn biasn sg13_lv_pmos w=0.15u l=25u

* RESET SWITCHES
* The 124 kOhm rppd in series keeps the zero of the closed reset loop (R with Cf) a decade under the
* 8 MHz crossover, which holds the margin near 87 deg, while R(Cin + Cf) stays under 4 us, so a 20 us
* hold settles the inputs to 0.4 mV at ss and -20 C. The switch is a PMOS alone: an NMOS with its gate
* at vss sits only 0.2 V under threshold at ff and 80 C and leaked 20 pA, ten times the pseudo-resistor.
XMresetn inp holdb resetn vdd sg13_lv_pmos w=12u l=0.13u ng=2 ; weak inversion at ss, -20 C, with 0.46 V on it
XRresetn resetn fbn vss rppd w=0.5u l=23u b=9 ; 124 kOhm
XMresetp inn holdb resetp vdd sg13_lv_pmos w=12u l=0.13u ng=2
XRresetp resetp fbp vss rppd w=0.5u l=23u b=9

* BIAS
XMibias ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=2 ; 2 um fingers for every NMOS mirror off ibias
XMpcasbias vbpc ibias vss vss sg13_lv_nmos w=2u l=2u
XMpcasdiode vbpc vbpc vdd vdd sg13_lv_pmos w=2.5u l=4u ; leaves 0.2 V across the fold sources
XMncasbias vbnc vbp vdd vdd sg13_lv_pmos w=2.5u l=2u
XMncasdiode vbnc vbnc vss vss sg13_lv_nmos w=1u l=6u ; leaves 0.25 V across the sinks

* INPUT COMMON-MODE REPLICA
* A tenth-size copy of the input pair and its tail sets the fold sources. The pseudo-resistors
* return the output common mode to the inputs, and the tail output conductance alone would close a
* positive common-mode loop around the amplifier. The replica raises the fold current 1.2 times as
* much as the tail moves, so that inner loop is negative and the return ratio at the cmo/cmc break
* stays positive at low frequency.
XMreptail rtail ibias vss vss sg13_lv_nmos w=4u l=2u ng=2 ; 5 uA, tenth of the tail
XMrepp vbp inp rtail vss sg13_lv_nmos w=8u l=1u
XMrepn vbp inn rtail vss sg13_lv_nmos w=8u l=1u
XMfolddiode vbp vbp vdd vdd sg13_lv_pmos w=8u l=3u

* INPUT STAGE
XMtail tail ibias vss vss sg13_lv_nmos w=40u l=2u ng=20 ; 50 uA
XMinp foldn inp tail vss sg13_lv_nmos w=80u l=1u ng=16 ; weak inversion, area against flicker noise
XMinn foldp inn tail vss sg13_lv_nmos w=80u l=1u ng=16
XMfoldn foldn vbp vdd vdd sg13_lv_pmos w=48u l=3u ng=8 ; 30 uA, long against flicker noise
XMfoldp foldp vbp vdd vdd sg13_lv_pmos w=48u l=3u ng=8
XMpcasn firstn vbpc foldn vdd sg13_lv_pmos w=10u l=0.5u ng=2
XMpcasp firstp vbpc foldp vdd sg13_lv_pmos w=10u l=0.5u ng=2
XMncasn firstn vbnc sinkn vss sg13_lv_nmos w=10u l=1u ng=2
XMncasp firstp vbnc sinkp vss sg13_lv_nmos w=10u l=1u ng=2
XMsinkn sinkn cmc vss vss sg13_lv_nmos w=5u l=4u ; 4 uA, long and in strong inversion against noise
XMsinkp sinkp cmc vss vss sg13_lv_nmos w=5u l=4u

* OUTPUT STAGE
XMdrivep outp firstn vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ; sets the first-stage level near vdd - 0.45 V
XMdriven outn firstp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMloadcasp outp vbnc loadp vss sg13_lv_nmos w=24u l=1u ng=4
XMloadcasn outn vbnc loadn vss sg13_lv_nmos w=24u l=1u ng=4
XMloadp loadp pullp vss vss sg13_lv_nmos w=16u l=2u ng=8 ; 20 uA
XMloadn loadn pulln vss vss sg13_lv_nmos w=16u l=2u ng=8

* COMPENSATION
XRzeron firstn millern vss rppd w=0.5u l=5u ; about 1/gm of the output stage
XCmillern millern outp cap_cmim w=41u l=41u ; 2.5 pF, scaled with the input pair gm to hold the crossover
XRzerop firstp millerp vss rppd w=0.5u l=5u
XCmillerp millerp outn cap_cmim w=41u l=41u

* OUTPUT BALANCE
* The chopper swaps the two 1 pF ADC loads at each edge, before the outputs move. For the first few
* ns aon sees less capacitance than aop, because its feedback bank ends on inp, which rides on the
* sensor node, so the swap kicks the common mode. A capacitor across the outputs shrinks the
* differential kick and leaves the common-mode loop alone.
XCbalance outp outn cap_cmim w=26u l=26u ; 1 pF

* CLASS-AB PULL-DOWN
* Each load gate follows its driver's gate through a cmim, so the stage sinks extra current while
* the output falls, as it sources extra current while it rises. With the fixed 20 uA load the output
* common mode jumped 12 to 21 mV at every chopper edge. The rppd holds the gate at the ibias level
* and puts the corner near 0.6 MHz, a decade under the crossover.
XCpullp firstn pullp cap_cmim w=26u l=26u ; 1 pF, three times the load gate
XCpulln firstp pulln cap_cmim w=26u l=26u
XRpullp ibias pullp vss rppd w=0.5u l=35u b=9 ; 180 kOhm
XRpulln ibias pulln vss rppd w=0.5u l=35u b=9

.ends ota
