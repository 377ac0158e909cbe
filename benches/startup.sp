* startup: bias cell from its zero-current state to within 1% of its final IB1 current.
* Three copies of the bias cell, each with its own supply and its six IB pins loaded as in
* the OTA (a diode-connected pfet_01v8 4/1 from VDDA):
*   A: PD falls at 2 us after a full power-down (the operating point is taken asleep),
*   B: supply ramp 0 -> vdd in 1 us with PD low,
*   C: supply ramp 0 -> vdd in 1 ms with PD low (measured from the end of the ramp).
* settle_ns = the longest of the three times to the IB1 current staying within 1%.
* biasok_ns = PD falling to BIASOK rising (A). pd_na = bias VDDA current asleep (A, 1.5-2 us).
* The signoff tool adds models, temperature and the cells; the supply is the parameter vdd.

*-- sources: PD through 50 ohm with 1 ns edges ----------------------------------
VSA supa 0 {vdd}
VSB supb 0 pwl(0 0 1u {vdd})
VSC supc 0 pwl(0 0 1m {vdd})
VPDA pdas 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
RPDA pdas pda 50
VPDB pdbs 0 0
RPDB pdbs pdb 50
VPDC pdcs 0 0
RPDC pdcs pdc 50
* ammeters: the bias cell's own supply current, and the IB1 current
VIA supa vdda_a 0
VIB supb vdda_b 0
VIC supc vdda_c 0
VMA ib1a ib1a_l 0
VMB ib1b ib1b_l 0
VMC ib1c ib1c_l 0

*-- devices under test ------------------------------------------------------------
XBA vdda_a 0 pda ib1a ib2a ib3a ib4a ib5a ib6a vicma biasoka bias
XBB vdda_b 0 pdb ib1b ib2b ib3b ib4b ib5b ib6b vicmb biasokb bias
XBC vdda_c 0 pdc ib1c ib2c ib3c ib4c ib5c ib6c vicmc biasokc bias

*-- loads: each IB pin takes an OTA's diode-connected pfet_01v8 4/1 from VDDA ------
.subckt oload ib vdd
XL ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends oload
XLA1 ib1a_l supa oload
XLA2 ib2a supa oload
XLA3 ib3a supa oload
XLA4 ib4a supa oload
XLA5 ib5a supa oload
XLA6 ib6a supa oload
XLB1 ib1b_l supb oload
XLB2 ib2b supb oload
XLB3 ib3b supb oload
XLB4 ib4b supb oload
XLB5 ib5b supb oload
XLB6 ib6b supb oload
XLC1 ib1c_l supc oload
XLC2 ib2c supc oload
XLC3 ib3c supc oload
XLC4 ib4c supc oload
XLC5 ib5c supc oload
XLC6 ib6c supc oload
* BIASOK drives one logic gate input
CBA biasoka 0 5f
CBB biasokb 0 5f
CBC biasokc 0 5f

.control
set num_threads=1
option noinit
save i(VMA) i(VMB) i(VMC) i(VIA) v(pda) v(supb) v(biasoka) v(vicma)
*-- run 1: A (PD falls at 2 us) and B (1 us ramp) ---------------------------------
tran 0.5n 5u 0 1n
let vfin = vecmax(v(supb))
* every measured value starts at 0: a failed measure leaves it there and is caught
let ifa = 0
let ifb = 0
let tpd = 0
let tsb = 0
let ta = 0
let tb = 0
let tok = 0
let ipd = 0
let vicm_a = 0
* final currents: average of the last 0.5 us
meas tran ifa avg i(VMA) from=4.5u to=5u
meas tran ifb avg i(VMB) from=4.5u to=5u
meas tran tpd when v(pda)=$&vfin/2 fall=1
meas tran tsb when v(supb)=$&vfin*0.99 rise=1
let ea = abs(i(VMA) - ifa)/abs(ifa)
let eb = abs(i(VMB) - ifb)/abs(ifb)
* last time the IB1 error crosses 1%: from then on it stays within 1%
meas tran ta when ea=0.01 cross=last
meas tran tb when eb=0.01 cross=last
meas tran tok when v(biasoka)=$&vfin/2 rise=1
meas tran ipd avg i(VIA) from=1.5u to=2u
meas tran vicm_a avg v(vicma) from=4.5u to=5u
let ok1 = 1
if ( ifa = 0 | ifb = 0 | tpd = 0 | tsb = 0 | ta = 0 | tb = 0 | tok = 0 | ipd = 0 )
  let ok1 = 0
end
let seta = (ta - tpd)*1e9
let setb = (tb - tsb)*1e9
if ( setb < 0 )
  let setb = 0
end
let biasok_ns = (tok - tpd)*1e9
let pd_na = abs(ipd)*1e9
let ib1_ua = abs(ifa)*1e6
*-- run 2: C (1 ms ramp), measured from the end of the ramp -----------------------
tran 20n 1.004m 0 50n
let ifc = 0
let tc = 0
meas tran ifc avg i(VMC) from=1.0035m to=1.004m
let ec = abs(i(VMC) - ifc)/abs(ifc)
meas tran tc when ec=0.01 cross=last
let ok = tran1.ok1
if ( ifc = 0 | tc = 0 )
  let ok = 0
end
let setc = (tc - 1m)*1e9
if ( setc < 0 )
  let setc = 0
end
let ib1c_ua = abs(ifc)*1e6
let seta = tran1.seta
let setb = tran1.setb
let biasok_ns = tran1.biasok_ns
let pd_na = tran1.pd_na
let ib1_ua = tran1.ib1_ua
let vicm_a = tran1.vicm_a
let settle_ns = seta
if ( setb > settle_ns )
  let settle_ns = setb
end
if ( setc > settle_ns )
  let settle_ns = setc
end
echo "startup: case A (PD falls) $&seta ns, case B (1 us ramp) $&setb ns, case C (1 ms ramp) $&setc ns"
if ( ok = 1 )
  echo "settle_ns = $&settle_ns"
  echo "biasok_ns = $&biasok_ns"
  echo "pd_na = $&pd_na"
  echo "settle_pd_ns = $&seta"
  echo "settle_ramp1us_ns = $&setb"
  echo "settle_ramp1ms_ns = $&setc"
  echo "ib1_ua = $&ib1_ua"
  echo "ib1_ramp1ms_ua = $&ib1c_ua"
  echo "vicm_v = $&vicm_a"
else
  echo "startup: a measure failed"
end
.endc
.end
