* switch: on-resistance of the stage-1 input switch against the signal (DR-9)
* The transmission gate of cells/mdac.sch's input switches (XMINSPn / XMINSPp), at its sizes:
* nfet_01v8_lvt W=4 L=0.15 and pfet_01v8_lvt W=8 L=0.35, gates at the full supply. Keep these
* sizes in step with the schematic. The signal end sweeps the input range 0.55 to 1.05 V; the
* other end sits 10 mV below it, so Ron = 10 mV / I. Prints ron_max_ohm (the largest) and
* ron_flat_pct = (largest - smallest) / smallest * 100 over the range.
*-- device under test -----------------------------------------------------------
XMn a g b 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp a gb b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
*-- sources ----------------------------------------------------------------------
Vdd vdd 0 {vdd}
Vg g 0 {vdd}
Vgb gb 0 0
Va a 0 0.8
Vb b 0 0.79
.control
set num_threads=1
let ron = vector(51)
let k = 0
while k < 51
  let va = 0.55 + 0.01 * k
  alter Va dc = va
  alter Vb dc = va - 0.01
  op
  let ron[k] = 0.01 / abs(i(Va))
  let k = k + 1
end
let rmax = vecmax(ron)
let rmin = vecmin(ron)
if rmin > 0
  let flat = (rmax - rmin) / rmin * 100
  echo "ron_max_ohm = $&rmax"
  echo "ron_flat_pct = $&flat"
end
.endc
.end
