.subckt chopper vdd vss chop inp inn outp outn
* The kit's MOS subcircuits compute as, ad, ps and pd from w and ng, so junction areas are in.

* DRIVER
XMinvn1 chopb chop vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinvp1 chopb chop vdd vdd sg13_lv_pmos w=1u l=0.13u
XMinvn2 chopbuf chopb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinvp2 chopbuf chopb vdd vdd sg13_lv_pmos w=1u l=0.13u

* STRAIGHT PATH, CHOP LOW
XMpassn_p outp chopb inp vss sg13_lv_nmos w=2u l=0.13u ; 17 kOhm with its pmos at 0.5 V, ss, -20 C, 1.08 V, settles 1 pF to 5 uV in 0.23 us
XMpassp_p outp chopbuf inp vdd sg13_lv_pmos w=4u l=0.13u
XMpassn_n outn chopb inn vss sg13_lv_nmos w=2u l=0.13u
XMpassp_n outn chopbuf inn vdd sg13_lv_pmos w=4u l=0.13u

* CROSSED PATH, CHOP HIGH
XMswapn_p outn chopbuf inp vss sg13_lv_nmos w=2u l=0.13u
XMswapp_p outn chopb inp vdd sg13_lv_pmos w=4u l=0.13u
XMswapn_n outp chopbuf inn vss sg13_lv_nmos w=2u l=0.13u
XMswapp_n outp chopb inn vdd sg13_lv_pmos w=4u l=0.13u

.ends chopper
