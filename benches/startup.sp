* ==============================================================================
* startup.sp: bias cell start-up to 1 % of its current
* ==============================================================================
* cells: bias (three copies), each IB pin loaded by an OTA's pfet_01v8 4/1 diode
*   A: PD falls at 2 us from a full power-down (operating point asleep)
*   B: supply ramp 0 -> vdd in 1 us, PD low
*   C: supply ramp 0 -> vdd in 1 ms, PD low (timed from the ramp's end)
* expected current (R-8): Vgs1(I) = Vgs2(I) + I R1 solved on kit replicas of MN1, MN2
* and R1 at the corner (run 0): i_exp_ua; square law is too coarse here
* bound: final IB1 within 0.85 to 1.15 x i_exp, BIASOK > 0.9 vdd over the last 0.5 us;
* a broken start-up (zero current, or the first cut's 1.4 uA stall) lies far outside
* prints: settle_ns (longest of A, B, C; only if every case holds), biasok_ns, pd_na,
* vicm_settle10_ns, vicm_settle20_ns (VICM with the cell's own 3 pF only)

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
*-- expected current: kit replicas of MN1, MN2 and R1 (cells/bias.sch), forced to one gate ------
* replicas: Vgr sweeps the common gate; MN1 a diode, MN2's drain at vdd - 1 V like vp
Vgr rg 0 0.6
Vr1 rg rd1 0
XRN1 rd1 rg 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vrd rdd 0 {vdd-1}
Vr2 rdd rd2 0
XRN2 rd2 rg rr 0 sky130_fd_pr__nfet_01v8 L=2 W=32 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRR1 0 rr 0 sky130_fd_pr__res_high_po_0p69 L=13.2 mult=1 m=1

* BIASOK drives one logic gate input
CBA biasoka 0 5f
CBB biasokb 0 5f
CBC biasokc 0 5f

.control
set num_threads=1
option noinit
*-- run 0: expected IB1 current at this corner (replica solve) -----------------------
dc Vgr 0.3 1.3 1m
let dif = i(vr2) - i(vr1)
let i_exp = 0
meas dc i_exp find i(vr1) when dif=0 fall=1
let ilo = 0.85*abs(i_exp)
let ihi = 1.15*abs(i_exp)
let i_exp_ua = abs(i_exp)*1e6
save i(VMA) i(VMB) i(VMC) i(VIA) v(pda) v(supb) v(biasoka) v(biasokb) v(vicma)
*-- run 1: A (PD falls at 2 us) and B (1 us ramp) ---------------------------------
tran 0.5n 5u 0 1n
let vfin = vecmax(v(supb))
* every value starts at 0: a failed measure leaves it there and is caught
let ifa = 0
let ifb = 0
let tpd = 0
let tsb = 0
let ta = 0
let tb = 0
let tok = 0
let ipd = 0
let vicm_a = 0
let oka = 0
let okb = 0
let tv10 = 0
let tv20 = 0
* final currents: average of the last 0.5 us
meas tran ifa avg i(VMA) from=4.5u to=5u
meas tran ifb avg i(VMB) from=4.5u to=5u
meas tran oka min v(biasoka) from=4.5u to=5u
meas tran okb min v(biasokb) from=4.5u to=5u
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
* VICM: last time it leaves a 10 mV and a 20 mV band about its final value
let dva = abs(v(vicma) - vicm_a)
meas tran tv10 when dva=0.01 cross=last
meas tran tv20 when dva=0.02 cross=last
let ok1 = 1
if ( ifa = 0 | ifb = 0 | tpd = 0 | tsb = 0 | ta = 0 | tb = 0 | tok = 0 | ipd = 0 | tv10 = 0 | tv20 = 0 )
  let ok1 = 0
  echo "startup: a measure of run 1 failed"
end
* the bounds: final IB1 against the corner's expected current, BIASOK high at the end
if ( abs(ifa) < dc1.ilo | abs(ifa) > dc1.ihi | abs(ifb) < dc1.ilo | abs(ifb) > dc1.ihi )
  let ok1 = 0
  echo "startup: case A or B ends outside its current bound"
end
if ( oka < 0.9*vfin | okb < 0.9*vfin )
  let ok1 = 0
  echo "startup: BIASOK not high at the end of case A or B"
end
let seta = (ta - tpd)*1e9
let setb = (tb - tsb)*1e9
if ( setb < 0 )
  let setb = 0
end
let biasok_ns = (tok - tpd)*1e9
let pd_na = abs(ipd)*1e9
let ib1_ua = abs(ifa)*1e6
let ib1b_ua = abs(ifb)*1e6
let vs10 = (tv10 - tpd)*1e9
let vs20 = (tv20 - tpd)*1e9
if ( vs10 < 0 )
  let vs10 = 0
end
if ( vs20 < 0 )
  let vs20 = 0
end
*-- run 2: C (1 ms ramp), measured from the end of the ramp -----------------------
save i(VMC) v(biasokc)
tran 20n 1.004m 0 50n
let ifc = 0
let tc = 0
let okc = 0
meas tran ifc avg i(VMC) from=1.0035m to=1.004m
meas tran okc min v(biasokc) from=1.0035m to=1.004m
let ec = abs(i(VMC) - ifc)/abs(ifc)
meas tran tc when ec=0.01 cross=last
let ok = tran1.ok1
if ( ifc = 0 | tc = 0 )
  let ok = 0
  echo "startup: a measure of run 2 failed"
end
if ( abs(ifc) < dc1.ilo | abs(ifc) > dc1.ihi )
  let ok = 0
  echo "startup: case C ends outside its current bound"
end
if ( okc < 0.9*tran1.vfin )
  let ok = 0
  echo "startup: BIASOK not high at the end of case C"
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
let ib1b_ua = tran1.ib1b_ua
let vicm_a = tran1.vicm_a
let vs10 = tran1.vs10
let vs20 = tran1.vs20
let i_exp_ua = dc1.i_exp_ua
let ra = ib1_ua/i_exp_ua
let rb = ib1b_ua/i_exp_ua
let rc = ib1c_ua/i_exp_ua
let settle_ns = seta
if ( setb > settle_ns )
  let settle_ns = setb
end
if ( setc > settle_ns )
  let settle_ns = setc
end
echo "startup: expected IB1 $&i_exp_ua uA; final IB1 / expected: A $&ra, B $&rb, C $&rc (bound 0.85 to 1.15)"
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
  echo "ib1_expected_ua = $&i_exp_ua"
  echo "vicm_v = $&vicm_a"
  echo "vicm_settle10_ns = $&vs10"
  echo "vicm_settle20_ns = $&vs20"
else
  echo "startup: a case failed its bound or a measure failed: no figure printed"
end
.endc
.end
