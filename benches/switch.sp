* switch: the stage-1 input switch (cells/bootsw: a bootstrapped NMOS pair) against the signal (R-4, DR-9)
* A transient with the switch's real clock: P1 and P1B at 3.03 MHz, 50 %, 1 ns edges, each through
* 50 ohm, the input DC through 50 ohm, swept over 0.55 to 1.05 V in 11 runs. Two copies of the cell:
*  XA  power-up and a long hold: its VDDA ramps from 0 over 1 us with P1 low (P1B follows the
*      supply), then holds 1.17 us at full supply; the clock then starts. This is an odd stage
*      asleep (the clock generator holds P1 low, and every node of the cell is driven in hold) and
*      the converter at power-up with PD low.
*  XB  an even stage asleep: its P1 (the clock generator's P2) is held high from t = 0 with every
*      node at 0 V (boost capacitor empty); the clock resumes at 2.0 us with this P1 falling first.
* Both then track at 2.166, 2.496 and 2.826 us. OUTS of each copy is held 10 mV below IN by a
* source, so Ron = (V(IN) - V(OUTS)) / I, averaged over 40 ns in the middle of the FIRST track
* phase after the long hold (XA, XB) and of the THIRD (XA, steady state). OUTF of each copy drives a 200 fF MIM
* capacitor fed from 1.6 V - VIN through 20 kohm, so each track phase starts with the far end at the
* opposite edge of the range, as the bottom plates do after the DAC phase (worst gate-drain voltage).
* The deck writes the nodes of each run to switch.dat; the post script (benches/switch_post.py)
* reads them and prints, after checking that every run and each of the 33 Ron readings is there,
* finite and positive:
*  ron_max_ohm         largest Ron over the 11 inputs and the three readings
*  ron_flat_pct        largest (max - min) / min * 100 over the inputs, of each of the three readings
*  boot_vgs_max_v      largest |VGS| or |VGD| of the four sampling devices over the whole run
*  boot_stress_max_v   largest |VGS|, |VGD| or |VDS| of any MOS of the two cells over the whole run
*  boot_settled_max_v  the same, read 2 ns before each clock edge (settled, edge kicks left out)
*-- sources: every pin through 50 ohm, 1 ns edges ------------------------------
Vdda_a vdda_a 0 pwl(0 0 1u {vdd})
Vdda_b vdda_b 0 {vdd}
Vin_a ina_s 0 0.8
Rin_a ina_s ina 50
Vin_b inb_s 0 0.8
Rin_b inb_s inb 50
* XA: P1 low (P1B at the rising supply) until 2.165 us, then the clock
Vp1_a p1a_s 0 pwl(0 0 2.165u 0 2.166u {vdd} 2.33u {vdd} 2.331u 0 2.495u 0 2.496u {vdd}
+ 2.66u {vdd} 2.661u 0 2.825u 0 2.826u {vdd} 2.99u {vdd} 2.991u 0)
Rp1_a p1a_s p1a 50
Vp1b_a p1ba_s 0 pwl(0 0 1u {vdd} 2.165u {vdd} 2.166u 0 2.33u 0 2.331u {vdd} 2.495u {vdd} 2.496u 0
+ 2.66u 0 2.661u {vdd} 2.825u {vdd} 2.826u 0 2.99u 0 2.991u {vdd})
Rp1b_a p1ba_s p1ba 50
* XB: P1 high until 2.0 us, then low for a hold phase, then the same clock as XA
Vp1_b p1b_s 0 pwl(0 {vdd} 2.0u {vdd} 2.001u 0 2.165u 0 2.166u {vdd} 2.33u {vdd} 2.331u 0 2.495u 0
+ 2.496u {vdd} 2.66u {vdd} 2.661u 0 2.825u 0 2.826u {vdd} 2.99u {vdd} 2.991u 0)
Rp1_b p1b_s p1b 50
Vp1b_b p1bb_s 0 pwl(0 0 2.0u 0 2.001u {vdd} 2.165u {vdd} 2.166u 0 2.33u 0 2.331u {vdd} 2.495u {vdd}
+ 2.496u 0 2.66u 0 2.661u {vdd} 2.825u {vdd} 2.826u 0 2.99u 0 2.991u {vdd})
Rp1b_b p1bb_s p1bb 50
* OUTS held 10 mV below IN: the current through this source is the switch's
Vos_a outsa 0 0.79
Vos_b outsb 0 0.79
* OUTF: Cf's bottom plate, restarting from the far edge of the range each hold phase
Vfar far 0 0.8
Rf_a far outfa 20k
Rf_b far outfb 20k
XCf_a outfa 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
XCf_b outfb 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
*-- device under test: two copies of the cell --------------------------------------
XA ina outsa outfa p1a p1ba vdda_a 0 bootsw
XB inb outsb outfb p1b p1bb vdda_b 0 bootsw
*-- analysis and saves: only the nodes the post script reads ---------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
let k = 0
while k < 11
  let va = 0.55 + 0.05 * k
  alter Vin_a dc = va
  alter Vin_b dc = va
  alter Vos_a dc = va - 0.01
  alter Vos_b dc = va - 0.01
  alter Vfar dc = 1.6 - va
  tran 0.2n 3u 0 0.5n uic
  wrdata switch.dat v(ina) v(outsa) v(outfa) i(Vos_a) v(vdda_a) v(p1a) v(p1ba) v(xa.gate) v(xa.top)
  + v(xa.bot) v(xa.xg) v(xa.dis) v(inb) v(outsb) v(outfb) i(Vos_b) v(vdda_b) v(p1b) v(p1bb)
  + v(xb.gate) v(xb.top) v(xb.bot) v(xb.xg) v(xb.dis)
  destroy all
  let k = k + 1
end
.endc
.end
