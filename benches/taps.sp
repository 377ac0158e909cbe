* ==============================================================================
* taps.sp: reference ladder tap errors and current
* ==============================================================================
* cells: ladder; VREFP 1.05 V, VREFN 0.55 V; taps unloaded (comparator gates)
* ideal taps: TP250 0.925, TP125 0.8625, TMID 0.800, TN125 0.7375, TN250 0.675 V
* prints: tap_err_mv, ladder_ua (999 when the operating point fails its check)

*-- sources: every pin through 50 ohm ----------------------------------------
VREFP vrp_s 0 1.05
RREFP vrp_s VREFP 50
VREFN vrn_s 0 0.55
RREFN vrn_s VREFN 50

*-- device under test --------------------------------------------------------
XLAD VREFP VREFN 0 TP250 TP125 TMID TN125 TN250 ladder

*-- measures: each one checked before it is printed -------------------------
.control
set num_threads=1
* operating point, then a 5 us transient: the taps must stay there
op
let e1 = (v(TP250) - 0.925)*1000
let e2 = (v(TP125) - 0.8625)*1000
let e3 = (v(TMID) - 0.800)*1000
let e4 = (v(TN125) - 0.7375)*1000
let e5 = (v(TN250) - 0.675)*1000
let iua = -i(VREFP)*1e6
let emax = abs(e1)
if abs(e2) gt emax
  let emax = abs(e2)
end
if abs(e3) gt emax
  let emax = abs(e3)
end
if abs(e4) gt emax
  let emax = abs(e4)
end
if abs(e5) gt emax
  let emax = abs(e5)
end
echo "tap errors in mV (TP250 TP125 TMID TN125 TN250): $&e1 $&e2 $&e3 $&e4 $&e5"
let iout = i(VREFN)*1e6
* operating point check: current in = current out, 0.1 to 10 uA
let okop = (abs(iua - iout) lt 0.01) & (iua gt 0.1) & (iua lt 10)
let vmid = v(TMID)
set s_emax = "$&emax"
set s_iua = "$&iua"
set s_okop = "$&okop"
set s_vmid = "$&vmid"
tran 10n 5u
let d3 = -1
meas tran d3 FIND v(TMID) AT=5u
let okt = (abs(d3 - $s_vmid) lt 1e-4) & ($s_okop gt 0)
if okt
  echo "tap_err_mv = $s_emax"
  echo "ladder_ua = $s_iua"
else
  echo "taps measure failed: op check $s_okop, current $s_iua uA, TMID $s_vmid V at op and $&d3 V after 5 us"
  echo "tap_err_mv = 999"
  echo "ladder_ua = 999"
end
.endc
.end
