* ==============================================================================
* flash.sp: 2-bit flash trip points on stage 6's residue
* ==============================================================================
* cells: bias, clkgen (CLK through 50 ohm), ladder, stage_tg as stage 6 (samples on P2),
* flash (spice/flash.spice: three comparators, latches, stage 6's load), strobed by CLKC1
* references through 50 ohm, 11 pF decoupling as at the top level
* start-up: four cycles at 0, WAKE high through the first three (CMFB preset)
* input: one a cycle, 21 ns after CLK rising; its residue judged at the next CLKC1 rising
* residue r = 2 vin - d 0.5 V, 5 mV steps across each threshold: 215, 230, 240, 245, ...,
* 280, 290, 305 mV (d = +1, vin = (r + 0.5) / 2), the same negative (d = -1), then +5, -5,
* +10, -10 mV (d = 0, vin = r / 2): 30 samples, 35 cycles
* post: benches/flash_post.py reads flash.dat (residue 0.3 ns before CLKC1 rising, decisions
* 8 ns after) and trust.dat (lost-state check)
* prints: flash_err_mv, largest trip-point error from +250, 0, -250 mV, to within the step;
* 999 for decisions out of order or a trip outside the steps
* failing case: tests/faults/flash_no_load.patch (stage 6 unloaded)
*-- include ------------------------------------------------------------------
.include $ROOT/spice/stage.spice
.include $ROOT/spice/flash.spice
*-- sources: every pin through 50 ohm, 1 ns edges -----------------------------
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vcm vcm_s 0 0.8
Rcm vcm_s vcm 50
Vrp vrefp_s 0 1.05
Rrp vrefp_s vrefp 50
Vrn vrefn_s 0 0.55
Rrn vrefn_s vrefn 50
Vclk clk_s 0 pulse(0 {vdd} 1n 1n 1n 164n 330n)
Rclk clk_s clk 50
Vpd pd_s 0 0
Rpd pd_s pd 50
* WAKE: high until the third CLK rising (991 ns), as rtl/balsa_logic.sv holds it
Vwake wake_s 0 pwl(0 {vdd} 992n {vdd} 993n 0)
Rwake wake_s wake 50
Vinp vinp_s 0 pwl(0 0.80000
+ 1341.0n 0.80000 1342.0n 0.97875
+ 1671.0n 0.97875 1672.0n 0.98250
+ 2001.0n 0.98250 2002.0n 0.98500
+ 2331.0n 0.98500 2332.0n 0.98625
+ 2661.0n 0.98625 2662.0n 0.98750
+ 2991.0n 0.98750 2992.0n 0.98875
+ 3321.0n 0.98875 3322.0n 0.99000
+ 3651.0n 0.99000 3652.0n 0.99125
+ 3981.0n 0.99125 3982.0n 0.99250
+ 4311.0n 0.99250 4312.0n 0.99375
+ 4641.0n 0.99375 4642.0n 0.99500
+ 4971.0n 0.99500 4972.0n 0.99750
+ 5301.0n 0.99750 5302.0n 1.00125
+ 5631.0n 1.00125 5632.0n 0.62125
+ 5961.0n 0.62125 5962.0n 0.61750
+ 6291.0n 0.61750 6292.0n 0.61500
+ 6621.0n 0.61500 6622.0n 0.61375
+ 6951.0n 0.61375 6952.0n 0.61250
+ 7281.0n 0.61250 7282.0n 0.61125
+ 7611.0n 0.61125 7612.0n 0.61000
+ 7941.0n 0.61000 7942.0n 0.60875
+ 8271.0n 0.60875 8272.0n 0.60750
+ 8601.0n 0.60750 8602.0n 0.60625
+ 8931.0n 0.60625 8932.0n 0.60500
+ 9261.0n 0.60500 9262.0n 0.60250
+ 9591.0n 0.60250 9592.0n 0.59875
+ 9921.0n 0.59875 9922.0n 0.80125
+ 10251.0n 0.80125 10252.0n 0.79875
+ 10581.0n 0.79875 10582.0n 0.80250
+ 10911.0n 0.80250 10912.0n 0.79750)
Rinp vinp_s vinp 50
Vinn vinn_s 0 pwl(0 0.80000
+ 1341.0n 0.80000 1342.0n 0.62125
+ 1671.0n 0.62125 1672.0n 0.61750
+ 2001.0n 0.61750 2002.0n 0.61500
+ 2331.0n 0.61500 2332.0n 0.61375
+ 2661.0n 0.61375 2662.0n 0.61250
+ 2991.0n 0.61250 2992.0n 0.61125
+ 3321.0n 0.61125 3322.0n 0.61000
+ 3651.0n 0.61000 3652.0n 0.60875
+ 3981.0n 0.60875 3982.0n 0.60750
+ 4311.0n 0.60750 4312.0n 0.60625
+ 4641.0n 0.60625 4642.0n 0.60500
+ 4971.0n 0.60500 4972.0n 0.60250
+ 5301.0n 0.60250 5302.0n 0.59875
+ 5631.0n 0.59875 5632.0n 0.97875
+ 5961.0n 0.97875 5962.0n 0.98250
+ 6291.0n 0.98250 6292.0n 0.98500
+ 6621.0n 0.98500 6622.0n 0.98625
+ 6951.0n 0.98625 6952.0n 0.98750
+ 7281.0n 0.98750 7282.0n 0.98875
+ 7611.0n 0.98875 7612.0n 0.99000
+ 7941.0n 0.99000 7942.0n 0.99125
+ 8271.0n 0.99125 8272.0n 0.99250
+ 8601.0n 0.99250 8602.0n 0.99375
+ 8931.0n 0.99375 8932.0n 0.99500
+ 9261.0n 0.99500 9262.0n 0.99750
+ 9591.0n 0.99750 9592.0n 1.00125
+ 9921.0n 1.00125 9922.0n 0.79875
+ 10251.0n 0.79875 10252.0n 0.80125
+ 10581.0n 0.80125 10582.0n 0.79750
+ 10911.0n 0.79750 10912.0n 0.80250)
Rinn vinn_s vinn 50
*-- device under test: bias, clocks, ladder, stage 6 and the flash -----------
Xbias vdda 0 pd ib1 ib2 ib3 ib4 ib5 ib6 vicm biasok bias
Xclk vddd 0 clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb clkc1 clkc2 dl1 dl2 clkl clkgen
Xlad vrefp vrefn 0 tp250 tp125 tmid tn125 tn250 ladder
XCrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6
XCrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6
XCcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6
Xs6 vdda 0 vinp vinn r6p r6n vcm vrefp vrefn vicm ib6 tp125 tn125
+ p2 p2b p2e p2eb p1 p1b clkc2 dl2 wake b6h b6l stage_tg
Xflash vdda 0 r6p r6n tp250 tmid tn250 clkc1 th2 th1 th0 flash
* IB1..IB5 loads: an OTA's diode-connected input mirror each, as at the top level
XMl1 ib1 ib1 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl3 ib3 ib3 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl4 ib4 ib4 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl5 ib5 ib5 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* integration: gear, no bypass (R-1)
.option method=gear
*-- analysis and saves: only the nodes the post script reads -----------------
.control
set num_threads=1
save clkc1 r6p r6n th0 th1 th2
save b6h b6l clk clkc2 xclk.q xflash.rf0n xflash.rf0p xflash.rf1n xflash.rf1p xflash.rf2n xflash.rf2p xflash.xlm.an xflash.xlm.ap xflash.xlp.an xflash.xlp.ap xflash.xlz.an xflash.xlz.ap xs6.rnh xs6.rnl xs6.rph xs6.rpl xs6.xlog.ah xs6.xlog.al xs6.xlog.en
tran 0.5n 11.55u 0 2n
rusage all
set wr_singlescale
set wr_vecnames
wrdata flash.dat clkc1 r6p r6n th0 th1 th2
wrdata trust.dat b6h b6l clk clkc1 clkc2 th0 th1 th2 xclk.q xflash.rf0n xflash.rf0p xflash.rf1n xflash.rf1p xflash.rf2n xflash.rf2p xflash.xlm.an xflash.xlm.ap xflash.xlp.an xflash.xlp.ap xflash.xlz.an xflash.xlz.ap xs6.rnh xs6.rnl xs6.rph xs6.rpl xs6.xlog.ah xs6.xlog.al xs6.xlog.en
.endc
.end
