* ==============================================================================
* offset.sp: comparator offset at its +125 mV threshold
* ==============================================================================
* cells: comparator; RAW nodes loaded as in the comparator bench; one run a sample
* search: bisection over 125 mV +- 64 mV, ten steps (0.125 mV), each from reset
* (CLKC low 20 ns, one 30 ns evaluation); above when RAWN < RAWP - vdd/4; undecided
* counts as not above, as the stage logic's deadline does
* end checks first (61 mV below, 189 mV above); either failing prints nothing
* prints: offset_mv = trip point - 125 mV

*-- sources: every pin through 50 ohm, 1 ns edges -----------------------------
VDDA vdda_s 0 {vdd}
RDDA vdda_s VDDA 50
VLOAD vload_s 0 {vdd}
RLOAD vload_s VLD 50
VCLK clk_s 0 PULSE(0 {vdd} 20n 1n 1n 100n 200n)
RCLK clk_s CLKC 50
* input: 0.8 V +- vd/2 (vd set by the search through the two sources' DC values)
VINP inp_s 0 0.8625
RINP inp_s INP 50
VINN inn_s 0 0.7375
RINN inn_s INN 50
VTP tp_s 0 0.8625
RTP tp_s TP125 50
VTN tn_s 0 0.7375
RTN tn_s TN125 50

*-- device under test ---------------------------------------------------------
XH VDDA 0 INP INN TP125 TN125 CLKC RAWP RAWN comparator

*-- loads: the stage logic's input inverter on each RAW node (own supply VLD) --
.subckt rawload A VLD VSS
XN y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XP y A VLD VLD sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
Cy y VSS 2f
.ends rawload
XLD1 RAWP VLD 0 rawload
XLD2 RAWN VLD 0 rawload
* estimated wire loads
CW1 RAWP 0 3f
CW2 RAWN 0 3f

* latches: gear, no bypass (the trusted setting, R-1)
.options method=gear
*-- saves: only the nodes the decision reads ------------------------------------
.save v(RAWP) v(RAWN) v(VDDA) v(CLKC)

.control
set num_threads=1
* lost-state check: each run appended to trust.dat (benches/offset_post.py)
set wr_singlescale
set wr_vecnames
set appendwrite
* search state in shell variables: they outlive each run's plot
set okv = 1
* end checks: below at +61 mV, above at +189 mV
alter VINP dc = 0.8305
alter VINN dc = 0.7695
tran 0.02n 50n
let dlo = -9
let vq = 0
let dv = v(rawp) - v(rawn)
meas tran dlo FIND dv AT=49n
meas tran vq FIND v(vdda) AT=49n
set vqv = "$&vq"
if ( dlo > vq/4 | dlo < -vq )
  set okv = 0
  echo "offset: above threshold (or no decision read) already at +61 mV"
end
wrdata trust.dat clkc rawp rawn
destroy all
alter VINP dc = 0.8945
alter VINN dc = 0.7055
tran 0.02n 50n
let dhi = -9
let dv = v(rawp) - v(rawn)
meas tran dhi FIND dv AT=49n
if ( dhi <= $vqv/4 )
  set okv = 0
  echo "offset: not above threshold at +189 mV"
end
wrdata trust.dat clkc rawp rawn
destroy all
set av = 0.061
set bv = 0.189
repeat 10
  let mm = ($av + $bv)/2
  set mv = "$&mm"
  let vpp = 0.8 + mm/2
  let vnn = 0.8 - mm/2
  alter VINP dc = $&vpp
  alter VINN dc = $&vnn
  tran 0.02n 50n
  let dd = -9
  let dv = v(rawp) - v(rawn)
  meas tran dd FIND dv AT=49n
  if ( dd < -$vqv )
    set okv = 0
  end
  if ( dd > $vqv/4 )
    set bv = "$mv"
  else
    set av = "$mv"
  end
  wrdata trust.dat clkc rawp rawn
  destroy all
end
let trip = ($av + $bv)/2
let offset_mv = (trip - 0.125)*1000
echo "offset: trip point at $&trip V differential (search ends $av, $bv)"
if ( $okv = 1 & $vqv > 1 )
  echo "offset_mv = $&offset_mv"
else
  echo "offset: a check failed: no figure printed"
end
.endc
.end
