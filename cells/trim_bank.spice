.subckt trim_bank vdd vss vg fb vcm trim0 trim1 trim2 trim3 trim4
* The kit's MOS subcircuits compute as, ad, ps and pd from w and ng, so junction areas are in.
* Every capacitor has its top plate (plus) on vg and its bottom plate on the driven side,
* so the larger bottom-plate parasitic loads the amplifier output and the switches, never the virtual ground.

* FIXED FEEDBACK CAPACITOR
XCfixed0 vg fb cap_cmim w=10.75u l=10.75u ; six units of 175 fF give Cf0 = 1.05 pF, sized with the drawn trim units' loads for a 0.7 C step
XCfixed1 vg fb cap_cmim w=10.75u l=10.75u
XCfixed2 vg fb cap_cmim w=10.75u l=10.75u
XCfixed3 vg fb cap_cmim w=10.75u l=10.75u
XCfixed4 vg fb cap_cmim w=10.75u l=10.75u
XCfixed5 vg fb cap_cmim w=10.75u l=10.75u

* BIT 0
XCbit0u0 vg plate0 cap_cmim w=1.15u l=1.15u ; smallest square that meets MIM.f, Cu = 2.17 fF
Xswitch0 vdd vss trim0 plate0 fb vcm trim_switch

* BIT 1
XCbit1u0 vg plate1 cap_cmim w=1.15u l=1.15u
XCbit1u1 vg plate1 cap_cmim w=1.15u l=1.15u
Xswitch1 vdd vss trim1 plate1 fb vcm trim_switch

* BIT 2
XCbit2u0 vg plate2 cap_cmim w=1.15u l=1.15u
XCbit2u1 vg plate2 cap_cmim w=1.15u l=1.15u
XCbit2u2 vg plate2 cap_cmim w=1.15u l=1.15u
XCbit2u3 vg plate2 cap_cmim w=1.15u l=1.15u
Xswitch2 vdd vss trim2 plate2 fb vcm trim_switch

* BIT 3
XCbit3u0 vg plate3 cap_cmim w=1.15u l=1.15u
XCbit3u1 vg plate3 cap_cmim w=1.15u l=1.15u
XCbit3u2 vg plate3 cap_cmim w=1.15u l=1.15u
XCbit3u3 vg plate3 cap_cmim w=1.15u l=1.15u
XCbit3u4 vg plate3 cap_cmim w=1.15u l=1.15u
XCbit3u5 vg plate3 cap_cmim w=1.15u l=1.15u
XCbit3u6 vg plate3 cap_cmim w=1.15u l=1.15u
XCbit3u7 vg plate3 cap_cmim w=1.15u l=1.15u
Xswitch3 vdd vss trim3 plate3 fb vcm trim_switch

* BIT 4
XCbit4u0 vg plate4 cap_cmim w=1.15u l=1.15u
XCbit4u1 vg plate4 cap_cmim w=1.15u l=1.15u
XCbit4u2 vg plate4 cap_cmim w=1.15u l=1.15u
XCbit4u3 vg plate4 cap_cmim w=1.15u l=1.15u
XCbit4u4 vg plate4 cap_cmim w=1.15u l=1.15u
XCbit4u5 vg plate4 cap_cmim w=1.15u l=1.15u
XCbit4u6 vg plate4 cap_cmim w=1.15u l=1.15u
XCbit4u7 vg plate4 cap_cmim w=1.15u l=1.15u
XCbit4u8 vg plate4 cap_cmim w=1.15u l=1.15u
XCbit4u9 vg plate4 cap_cmim w=1.15u l=1.15u
XCbit4u10 vg plate4 cap_cmim w=1.15u l=1.15u
XCbit4u11 vg plate4 cap_cmim w=1.15u l=1.15u
XCbit4u12 vg plate4 cap_cmim w=1.15u l=1.15u
XCbit4u13 vg plate4 cap_cmim w=1.15u l=1.15u
XCbit4u14 vg plate4 cap_cmim w=1.15u l=1.15u
XCbit4u15 vg plate4 cap_cmim w=1.15u l=1.15u
Xswitch4 vdd vss trim4 plate4 fb vcm trim_switch

.ends trim_bank

.subckt trim_switch vdd vss bit plate fb vcm

* DRIVER
XMinvn1 bitb bit vss vss sg13_lv_nmos w=0.3u l=0.13u
XMinvp1 bitb bit vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMinvn2 bitbuf bitb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMinvp2 bitbuf bitb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* PLATE TO FB WHEN SET
XMfbn plate bitbuf fb vss sg13_lv_nmos w=0.5u l=0.13u ; 120 kOhm at 0.5 V, ss, -20 C, still 4 ns on 16 units
XMfbp plate bitb fb vdd sg13_lv_pmos w=1u l=0.13u

* PLATE TO VCM WHEN CLEAR
XMvcmn plate bitb vcm vss sg13_lv_nmos w=0.5u l=0.13u
XMvcmp plate bitbuf vcm vdd sg13_lv_pmos w=1u l=0.13u
.ends trim_switch
