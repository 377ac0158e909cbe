* ==============================================================================
* headroom.sp: OTA tail and input-pair headroom over Vdsat
* ==============================================================================
* cells: ota, bias; bias cell PD low, IBIAS = IB1, summing nodes at VICM (DR-10, R-5)
* amplify-phase network as in loop.sp; DC levels through 1 GH inductors
* margin = Vsd - |Vdsat|: Vsd from nodes VDDA, TAIL, FN (keep them labelled in a layout),
* Vdsat from kit replicas driven to the cell device's terminal voltages; the cell's own
* devices are renumbered in an extracted netlist
* checks: pair current / tail current 0.45 to 0.55, BIASOK high, IB1 5 to 20 uA
* prints: tail_margin_mv, pair_margin_mv, tail_vsd_mv, tail_vdsat_mv, pair_vsd_mv,
* pair_vdsat_mv, vicm_v, ib1_ua

*-- sources: every pin through 50 ohm ------------------------------------------------------
Vdd  vdda_s 0 {vdd}
Rdd  vdda_s vdda 50
Vcm  vcm_s 0 0.8
Rcm  vcm_s vcm 50
Vdac dac_s 0 0.8
Rdac dac_s dac 50
Vp1  p1_s 0 0
Rp1  p1_s p1 50
Vp1b p1b_s 0 {vdd}
Rp1b p1b_s p1b 50
Vp2  p2_s 0 {vdd}
Rp2  p2_s p2 50
Vp2b p2b_s 0 0
Rp2b p2b_s p2b 50
Vwk  wk_s 0 0
Rwk  wk_s wake 50
Vpd  pd_s 0 0
Rpd  pd_s pd 50

*-- bias: the bias cell, awake; IB1 feeds the OTA (ammeter), IB2..IB6 an OTA's input diode each --
Xbias vdda 0 pd ib1m ib2 ib3 ib4 ib5 ib6 vicm biasok bias
Vmib ib ib1m 0
XMl2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl3 ib3 ib3 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl4 ib4 ib4 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl5 ib5 ib5 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl6 ib6 ib6 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cbok biasok 0 5f

*-- device under test: the OTA in its amplify-phase network ---------------------------------
xd vdda 0 sp sn yp yn vcm ib p1 p1b p2 p2b wake ota
XCfp yp sn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
XCfn yn sp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
XCsp sn dac sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
XCsn sp dac sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
XClp yp 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=2 m=2
XCln yn 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=2 m=2
Cwp yp 0 60f
Cwn yn 0 60f
* charge-set levels (shorts at DC)
Lsp sp vicm 1G
Lsn sn vicm 1G
Ldm yp yn 1G
Bcm cmset 0 V = v(xd.vbn) + (v(yp)+v(yn))/2 - v(vcm)
Lcm xd.cmc cmset 1G

*-- replicas for Vdsat: driven to the cell devices' terminal voltages -------------------------
* tail MPT (pfet_01v8 W=16 L=2, 12 units): source VDDA, gate IBIAS, drain TAIL, bulk VDDA
Ets rts 0 vdda 0 1
Etg rtg 0 ib 0 1
Etd rtd_s 0 xd.tail 0 1
Vrt rtd_s rtd 0
XRT rtd rtg rts rts sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=12 m=12
* input M1 (pfet_01v8_lvt W=32 L=1 nf=4): source TAIL, gate INP (sp), drain FN, bulk VDDA
Eps rps 0 xd.tail 0 1
Epg rpg 0 sp 0 1
Epd rpd_s 0 xd.fn 0 1
Epb rpb 0 vdda 0 1
Vrp rpd_s rpd 0
XRP rpd rpg rps rpb sky130_fd_pr__pfet_01v8_lvt L=1.0 W=32 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

*-- measures: each one checked before it is printed -------------------------------------------
.control
set num_threads=1
save all @m.xrt.msky130_fd_pr__pfet_01v8[vdsat] @m.xrp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
op
let vsup = v(vdda)
let bok = v(biasok)
let ib1 = abs(i(vmib))
let it = abs(i(vrt))
let ip = abs(i(vrp))
let vsd_t = v(vdda) - v(xd.tail)
let vsd_p = v(xd.tail) - v(xd.fn)
let vdsat_t = abs(@m.xrt.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_p = abs(@m.xrp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ok = 1
if ( bok < vsup/2 )
  let ok = 0
  echo "headroom: BIASOK low at the operating point"
end
if ( ib1 < 5u | ib1 > 20u )
  let ok = 0
  echo "headroom: IB1 outside 5 to 20 uA: the bias cell is not at its operating point"
end
if ( it < 1u )
  let ok = 0
  echo "headroom: the tail replica carries no current"
end
let ratio = ip/(it + 1e-15)
if ( ratio < 0.45 | ratio > 0.55 )
  let ok = 0
  echo "headroom: the pair replica does not carry half the tail replica's current"
end
if ( vdsat_t <= 0 | vdsat_p <= 0 )
  let ok = 0
  echo "headroom: no Vdsat read from a replica"
end
let tail_margin_mv = (vsd_t - vdsat_t)*1000
let pair_margin_mv = (vsd_p - vdsat_p)*1000
let tail_vsd_mv = vsd_t*1000
let tail_vdsat_mv = vdsat_t*1000
let pair_vsd_mv = vsd_p*1000
let pair_vdsat_mv = vdsat_p*1000
let ib1_ua = ib1*1e6
let it_ua = it*1e6
let vicm_v = v(vicm)
echo "headroom: tail Vsd $&tail_vsd_mv mV, Vdsat $&tail_vdsat_mv mV, $&it_ua uA; pair Vsd $&pair_vsd_mv mV, Vdsat $&pair_vdsat_mv mV, current ratio $&ratio"
if ( ok = 1 )
  echo "tail_margin_mv = $&tail_margin_mv"
  echo "pair_margin_mv = $&pair_margin_mv"
  echo "tail_vsd_mv = $&tail_vsd_mv"
  echo "tail_vdsat_mv = $&tail_vdsat_mv"
  echo "pair_vsd_mv = $&pair_vsd_mv"
  echo "pair_vdsat_mv = $&pair_vdsat_mv"
  echo "vicm_v = $&vicm_v"
  echo "ib1_ua = $&ib1_ua"
else
  echo "headroom: a check failed: no margin printed"
end
.endc
.end
