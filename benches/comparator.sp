* ==============================================================================
* comparator.sp: StrongARM decision time and sign, H and L
* ==============================================================================
* cells: comparator (XH at +125 mV, XL at -125 mV), srlatch on each raw pair
* loads: each RAW node the stage logic's detector inverter (n 0.84/0.15, p 0.42/1.0, as in
* cells/stagelogic.sch) and 3 fF; OUTP/OUTN 5 fF (wire estimates)
* strobe: 100 ns, 50 ns reset, 49 ns evaluate; cycle k evaluates from k*100+50 ns, its
* inputs set at (k-1)*100+110 ns, 10 ns into the reset before it
* Cycle:           0       1       2       3       4       5       6
* INP-INN (V):  +0.220  +0.030  -0.030  -0.220  +0.400  -0.400   0.000
* H (+125 mV):     1       0       0       0       1       0       0     (+95 / -95 mV overdrive in 0, 1)
* L (-125 mV):     1       1       1       0       1       0       1     (+95 / -95 mV overdrive in 2, 3)
* post: benches/comparator_post.py reads trust.dat (lost-state check)
* prints: decide_ns, worst of cycles 0 to 3 (999 when a measure fails); wrong, decisions
* of the wrong sign (99 when a cycle is not read); energy per decision

*-- sources: every pin through 50 ohm, 1 ns edges -----------------------------
VDDA vdda_s 0 {vdd}
RDDA vdda_s VDDA 50
VLOAD vload_s 0 {vdd}
RLOAD vload_s VLD 50
VCLK clk_s 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
RCLK clk_s CLKC 50
VINP inp_s 0 PWL(0 0.91 110n 0.91 111n 0.815 210n 0.815 211n 0.785 310n 0.785 311n 0.69
+ 410n 0.69 411n 1.0 510n 1.0 511n 0.6 610n 0.6 611n 0.8)
RINP inp_s INP 50
VINN inn_s 0 PWL(0 0.69 110n 0.69 111n 0.785 210n 0.785 211n 0.815 310n 0.815 311n 0.91
+ 410n 0.91 411n 0.6 510n 0.6 511n 1.0 610n 1.0 611n 0.8)
RINN inn_s INN 50
VTP tp_s 0 0.8625
RTP tp_s TP125 50
VTN tn_s 0 0.7375
RTN tn_s TN125 50

*-- devices under test --------------------------------------------------------
XH VDDA 0 INP INN TP125 TN125 CLKC RAWPH RAWNH comparator
XL VDDA 0 INP INN TN125 TP125 CLKC RAWPL RAWNL comparator
* the flash's SR latch on each raw pair: with the detector inverters, the heavier raw load
XHL VDDA 0 RAWPH RAWNH OUTPH OUTNH srlatch
XLL VDDA 0 RAWPL RAWNL OUTPL OUTNL srlatch

*-- loads: the stage logic's input inverter on each RAW node (own supply VLD) --
.subckt rawload A VLD VSS
XN y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XP y A VLD VLD sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
Cy y VSS 2f
.ends rawload
XLD1 RAWPH VLD 0 rawload
XLD2 RAWNH VLD 0 rawload
XLD3 RAWPL VLD 0 rawload
XLD4 RAWNL VLD 0 rawload
* estimated wire loads
CW1 RAWPH 0 3f
CW2 RAWNH 0 3f
CW3 RAWPL 0 3f
CW4 RAWNL 0 3f
CW5 OUTPH 0 5f
CW6 OUTNH 0 5f
CW7 OUTPL 0 5f
CW8 OUTNL 0 5f

.options method=gear
*-- saves: only the nodes the measures read -----------------------------------
.save v(CLKC) v(VDDA) v(RAWPH) v(RAWNH) v(RAWPL) v(RAWNL) v(OUTPH) v(OUTPL) i(VDDA)
.save v(xhl.an) v(xhl.ap) v(xll.an) v(xll.ap)

.control
set num_threads=1
tran 0.02n 700n
set wr_singlescale
set wr_vecnames
wrdata trust.dat clkc rawph rawnh rawpl rawnl outph outpl xhl.an xhl.ap xll.an xll.ap
*-- measures: each one checked before it is printed -------------------------
let vh = 0
meas tran vsup FIND v(vdda) AT=45n
let vh = vsup/2
* decision: CLKC rising through VDDA/2 to the falling raw output through VDDA/2
let tc1 = -1
let tc2 = -1
let tc3 = -1
let tc4 = -1
let tf1 = -1
let tf2 = -1
let tf3 = -1
let tf4 = -1
meas tran tc1 WHEN v(clkc)=$&vh RISE=1 TD=40n
meas tran tc2 WHEN v(clkc)=$&vh RISE=1 TD=140n
meas tran tc3 WHEN v(clkc)=$&vh RISE=1 TD=240n
meas tran tc4 WHEN v(clkc)=$&vh RISE=1 TD=340n
meas tran tf1 WHEN v(rawnh)=$&vh FALL=1 TD=40n
meas tran tf2 WHEN v(rawph)=$&vh FALL=1 TD=140n
meas tran tf3 WHEN v(rawnl)=$&vh FALL=1 TD=240n
meas tran tf4 WHEN v(rawpl)=$&vh FALL=1 TD=340n
let td1 = tf1 - tc1
let td2 = tf2 - tc2
let td3 = tf3 - tc3
let td4 = tf4 - tc4
* the falls counted above must belong to their own cycle (between 50 and 100 ns of it)
let ok = (vh gt 0.7) & (tc1 gt 0) & (tc2 gt 0) & (tc3 gt 0) & (tc4 gt 0) & (td1 gt 0) & (td1 lt 49e-9) & (td2 gt 0) & (td2 lt 49e-9) & (td3 gt 0) & (td3 lt 49e-9) & (td4 gt 0) & (td4 lt 49e-9)
let tdmax = td1
if td2 gt tdmax
  let tdmax = td2
end
if td3 gt tdmax
  let tdmax = td3
end
if td4 gt tdmax
  let tdmax = td4
end
let tdns = tdmax*1e9
* function: at 98 ns of each cycle, OUTP and the raw pair must show the expected sign
compose eh values 1 0 0 0 1 0 0
compose el values 1 1 1 0 1 0 1
let wrong = 0
let nmeas = 0
foreach k 0 1 2 3 4 5 6
  let tsam = $k*100e-9 + 98e-9
  let oph = -1
  let opl = -1
  let rnh = -1
  let rph = -1
  let rnl = -1
  let rpl = -1
  meas tran oph FIND v(outph) AT=$&tsam
  meas tran opl FIND v(outpl) AT=$&tsam
  meas tran rnh FIND v(rawnh) AT=$&tsam
  meas tran rph FIND v(rawph) AT=$&tsam
  meas tran rnl FIND v(rawnl) AT=$&tsam
  meas tran rpl FIND v(rawpl) AT=$&tsam
  if (oph ge 0) & (opl ge 0) & (rnh ge 0) & (rph ge 0) & (rnl ge 0) & (rpl ge 0)
    let nmeas = nmeas + 1
  end
  let e = eh[$k]
  let wrong = wrong + ((oph gt vh) ne e) + ((rnh lt vh) ne e) + ((rph lt vh) ne (1 - e))
  let e = el[$k]
  let wrong = wrong + ((opl gt vh) ne e) + ((rnl lt vh) ne e) + ((rpl lt vh) ne (1 - e))
end
* energy of one decision and its reset: the two comparators' supply from 100 to 200 ns (cycle 1), halved
let qd = -1
meas tran qd INTEG i(vdda) FROM=100n TO=200n
let efj = -qd*vsup*1e15/2
if ok
  echo "decide_ns = $&tdns"
else
  echo "decision measure failed: td1..td4 = $&td1 $&td2 $&td3 $&td4"
  echo "decide_ns = 999"
end
if nmeas = 7
  echo "wrong = $&wrong"
else
  echo "function measure failed ($&nmeas of 7 cycles read)"
  echo "wrong = 99"
end
if qd lt 0
  echo "energy per decision of one comparator, fJ: $&efj"
end
.endc
.end
