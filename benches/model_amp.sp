Capacitance matrix of the amplifier inputs at each trim code, for the channel model

* The model bench includes the kit header and the netlist ahead of these lines.

.param trim_code=16 first_code=0 last_code=31
.csparam first_code={first_code} last_code={last_code}
.csparam vdd_level={vdd}

* SUPPLY, BIAS AND LOGIC
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vcm vcm 0 0.5
Vhold hold_source 0 0
Rhold hold_source hold 1k
Vchop chop_source 0 0
Rchop chop_source chop 1k
Vvbe vbe_source 0 0
Rvbe vbe_source vbe 1k
.include trim_pins.inc

* FORCED NODES
* Both inputs sit where the hold leaves them, and each output is forced with its feedback end joined
* to it as in the channel. The charge that each node takes from a drive on another node gives the
* capacitance matrix of the inputs, parasitics of the drawn core included.
Vinp xamp.inp 0 dc 0.5 ac 0
Vinn xamp.inn 0 dc 0.5 ac 0
Vsensor sensor 0 dc 0.68 ac 0
Vaop aop 0 dc 0.5 ac 0
Vaon aon 0 dc 0.5 ac 0
Xamp vdd 0 sensor 0 vcm ibias chop hold vbe trim0 trim1 trim2 trim3 trim4 outp outn
+ aop aon aop aon cmc cmc amp_core
Cadc_p outp 0 1p
Cadc_n outn 0 1p

* OPERATING POINT
* As in the trim bench, Newton needs KLU and a guess at the reset level at ss transistors and -20 C.
.option klu
.nodeset v(ibias)=0.34 v(cmc)=0.34
.nodeset v(xamp.xcmfb_integ)=0.42 v(xamp.xcmfb_refn)=0.42
.nodeset v(xamp.xcmfb_ref)={vdd-0.48} v(xamp.xcmfb_sense)={vdd-0.48}
.nodeset v(xamp.xota_tail)=0.26 v(xamp.xota_rtail)=0.26 v(xamp.xota_vbnc)=0.5
.nodeset v(xamp.xota_loadn)=0.2 v(xamp.xota_loadp)=0.2 v(xamp.xota_sinkn)=0.23 v(xamp.xota_sinkp)=0.23
.nodeset v(xamp.xota_foldn)={vdd-0.22} v(xamp.xota_foldp)={vdd-0.22}
.nodeset v(xamp.xota_firstn)={vdd-0.5} v(xamp.xota_firstp)={vdd-0.5}
.nodeset v(xamp.xota_vbp)={vdd-0.55} v(xamp.xota_vbpc)={vdd-0.66}

.control
let frequency = 50e3
let omega = 2*pi*frequency
let code = first_code
while code <= last_code
  let bit0 = vdd_level*(floor(code/1) - 2*floor(code/2))
  let bit1 = vdd_level*(floor(code/2) - 2*floor(code/4))
  let bit2 = vdd_level*(floor(code/4) - 2*floor(code/8))
  let bit3 = vdd_level*(floor(code/8) - 2*floor(code/16))
  let bit4 = vdd_level*floor(code/16)
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  alter vtrim2 dc = $&bit2
  alter vtrim3 dc = $&bit3
  alter vtrim4 dc = $&bit4

  * CAPACITANCE MATRIX
  * One node is driven at a time. A current into a forced input is -j omega times its charge.
  foreach node vsensor vaop vaon vinp vinn
    alter $node acmag = 1
    ac lin 1 $&frequency $&frequency
    let charge_p = -imag(i(vinp))/omega
    let charge_n = -imag(i(vinn))/omega
    echo "q p $node $&code = $&charge_p"
    echo "q n $node $&code = $&charge_n"
    destroy
    alter $node acmag = 0
  end

  * SENSOR COLUMN WITH CVBE'S PLATE ON THE SENSOR
  alter vvbe dc = $&vdd_level
  alter vsensor acmag = 1
  ac lin 1 $&frequency $&frequency
  let charge_p = -imag(i(vinp))/omega
  let charge_n = -imag(i(vinn))/omega
  echo "qvbe p $&code = $&charge_p"
  echo "qvbe n $&code = $&charge_n"
  destroy
  alter vsensor acmag = 0
  alter vvbe dc = 0
  let code = code + 1
end

.endc
.end
