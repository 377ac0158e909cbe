* ==============================================================================
* loop.sp: OTA differential and common-mode loop margins
* ==============================================================================
* cells: ota (three), bias; amplify-phase network a side: Cf = Cs = 200 fF MIM,
* next stage 400 fF MIM, 60 fF comparator inputs and wiring
* bias: the bias cell, PD low (R-7); margins print only with BIASOK high and IB1 5 to 20 uA
* DC levels through 1 GH inductors: open over the sweep (> 6e12 ohm from 1 kHz)
* differential loop: double injection at the outputs, T = (Tv Ti - 1)/(Tv + Ti + 2)
* common-mode loop: cut at CMC; xb, a replica of xa, returns T_cm = -v(xb.cmc)/v(xa.cmc)
* probes xa.cmc, xb.cmc, xd.vbn: keep CMC and VBN labelled in a layout
* prints: dm_pm_deg, cm_pm_deg, ib1_ua, vicm_v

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

*-- bias: the bias cell, awake; its sinks feed the three OTAs (ammeter on IB1) -------------
Xbias vdda 0 pd ib1m ib_a ib_b ib4 ib5 ib6 vic biasok bias
Vmib ib_d ib1m 0
* IB4..IB6: each an OTA's diode-connected input mirror, as at the top level
XMl4 ib4 ib4 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl5 ib5 ib5 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl6 ib6 ib6 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* BIASOK drives one logic gate input
Cbok biasok 0 5f

*-- differential loop: device under test xd ---------------------------------------------------
* yp/yn: OTA output pins; xp/xn: the network side; v(x) - v(y) = Vx
xd vdda 0 dsp dsn yp yn vcm ib_d p1 p1b p2 p2b wake ota
Vxp xp yp DC 0 AC 0
Vxn xn yn DC 0 AC 0
Ixp 0 xp DC 0 AC 0
Ixn 0 xn DC 0 AC 0
XCfpd xp dsn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
XCfnd xn dsp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
XCspd dsn dac sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
XCsnd dsp dac sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
XClpd xp 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=2 m=2
XClnd xn 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=2 m=2
Cwpd xp 0 60f
Cwnd xn 0 60f
Lspd dsp vic 1G
Lsnd dsn vic 1G
Ldmd yp yn 1G
Bsd srvd 0 V = v(xd.vbn) + (v(yp)+v(yn))/2 - v(vcm)
Lsd xd.cmc srvd 1G

*-- common-mode loop: forward side xa ------------------------------------------------------------
xa vdda 0 asp asn ap an vcm ib_a p1 p1b p2 p2b wake ota
XCfpa ap asn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
XCfna an asp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
XCspa asn dac sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
XCsna asp dac sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
XClpa ap 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=2 m=2
XClna an 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=2 m=2
Cwpa ap 0 60f
Cwna an 0 60f
Lspa asp vic 1G
Lsna asn vic 1G
Ldma ap an 1G
Bsa srva 0 V = v(xa.vbn) + (v(ap)+v(an))/2 - v(vcm)
Lsa xa.cmc srva 1G
Vinj inj 0 DC 0 AC 0
Cinj inj xa.cmc 1

*-- common-mode loop: return side xb (replica) -------------------------------------------------
xb vdda 0 bsp bsn bp bn vcm ib_b p1 p1b p2 p2b wake ota
Ebp bp 0 ap 0 1
Ebn bn 0 an 0 1
Ebsp bsp 0 asp 0 1
Ebsn bsn 0 asn 0 1
Bsb srvb 0 V = v(xb.vbn) + (v(bp)+v(bn))/2 - v(vcm)
Lsb xb.cmc srvb 1G

*-- measures: each one checked before it is printed -------------------------------------------
.control
set num_threads=1
option klu
* operating point of the bias cell: BIASOK and IB1, checked before any margin prints
op
let bok = v(biasok)
let vsup = v(vdda)
let ib1_op = abs(i(vmib))
let bias_ok = 0
if ( bok > vsup/2 )
  if ( ib1_op > 5u )
    if ( ib1_op < 20u )
      let bias_ok = 1
    end
  end
end
let ib1_ua = ib1_op*1e6
let vicm_op = v(vic)
echo "loop: bias cell at the operating point: IB1 $&ib1_ua uA, VICM $&vicm_op V, BIASOK $&bok V"
* run 1: differential voltage injection, and the common-mode injection
alter @Vxp[acmag] = 1
alter @Vxn[acmag] = 1
alter @Vxn[acphase] = 180
alter @Vinj[acmag] = 1
ac dec 40 1k 3g
let vxd = v(xp) - v(xn)
let vyd = v(yp) - v(yn)
let tv = -vyd/vxd
let tcm = -v(xb.cmc)/v(xa.cmc)
* run 2: differential current injection (1 A AC into xp, -1 into xn)
alter @Vxp[acmag] = 0
alter @Vxn[acmag] = 0
alter @Vinj[acmag] = 0
alter @Ixp[acmag] = 1
alter @Ixn[acmag] = 1
alter @Ixn[acphase] = 180
ac dec 40 1k 3g
* differential half of the current through the break from y to x
let iyx = -(i(vxp) - i(vxn))/2
let ti = -iyx/(iyx + 1)
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let tcm_db = db(ac1.tcm)
let tcm_ph = 180/pi*cph(ac1.tcm)
meas ac fu_dm when tdm_db=0 fall=1
meas ac ph_dm find tdm_ph when tdm_db=0 fall=1
meas ac fu_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph when tcm_db=0 fall=1
let ok_dm = 0
let ok_cm = 0
if ( op1.bias_ok = 1 )
  if length(fu_dm) > 0
    if length(ph_dm) > 0
      let ok_dm = 1
    end
  end
  if length(fu_cm) > 0
    if length(ph_cm) > 0
      let ok_cm = 1
    end
  end
else
  echo "loop: the bias cell is not up at the operating point: no margin printed"
end
if ( ok_dm = 1 )
  let dm_pm = 180 + ph_dm
  echo "dm_pm_deg = $&dm_pm"
end
if ( ok_cm = 1 )
  let cm_pm = 180 + ph_cm
  echo "cm_pm_deg = $&cm_pm"
  echo "ib1_ua = $&op1.ib1_ua"
  echo "vicm_v = $&op1.vicm_op"
end
.endc
.end
