* ==============================================================================
* switch.sp: stage-1 bootstrapped input switch, Ron and device stress
* ==============================================================================
* cells: bootsw (two copies); P1, P1B 3.03 MHz, 1 ns edges, input 0.55 to 1.05 V in 11 runs
*  XA: VDDA ramp 0 -> vdd in 1 us, P1 low, 1.17 us hold, then the clock
*  XB: P1 high from t = 0, every node at 0 V; the clock resumes at 2.0 us
* tracks at 2.166, 2.496, 2.826 us; Ron over 40 ns mid-track, first track (XA, XB), third (XA)
* OUTS held 10 mV below IN; OUTF a 200 fF MIM fed from 1.6 V - VIN, far edge each hold
* post: benches/switch_post.py reads switch.dat; prints ron_max_ohm, ron_flat_pct,
* boot_vgs_max_v, boot_stress_max_v, boot_settled_max_v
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
