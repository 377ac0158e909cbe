* ==============================================================================
* delays: stage code bits and logic clock after CLK, for the SDC
* ==============================================================================
* clock generator, bias, ladder; stage 1 (stage) and stage 2 (stage_tg) loaded as in
* benches/residue.sp; post script flow/delays_post.py (50 % crossings against CLK at its pin)
* samples: each stage's bits move at every decision, both ways, large and small overdrive
*   F1  166 ns  -0.300 V    d1 = 0 (00); residue -0.100 V: d2 = 1 (01)
*   F2  496 ns  +0.126 V    d1 = 2 (11), BL early, BH late (1 mV over +125 mV);
*                           residue -0.248 V: d2 = 0 (00)
*   F3  826 ns  -0.126 V    d1 = 0 (00), BH early, BL late; residue +0.248 V: d2 = 2 (11)
*   F4 1156 ns  +0.0625 V   d1 = 1 (01); residue +0.125 V: stage 2's upper comparator at threshold
* stage 1 (odd) decides after CLK falling, stage 2 (even) after CLK rising
* WAKE falls at the second CLK rising (331 ns), after the bias start-up
* stage logic latches: gear at chgtol = 1e-16 (R-1, R-12)
*-- include ------------------------------------------------------------------
.include $ROOT/spice/stage.spice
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
Vwake wake_s 0 pwl(0 {vdd} 331n {vdd} 332n 0)
Rwake wake_s wake 50
Vinp vinp_s 0 pwl(0 0.6500
+ 330n 0.6500 331n 0.8630
+ 660n 0.8630 661n 0.7370
+ 990n 0.7370 991n 0.83125)
Rinp vinp_s vinp 50
Vinn vinn_s 0 pwl(0 0.9500
+ 330n 0.9500 331n 0.7370
+ 660n 0.7370 661n 0.8630
+ 990n 0.8630 991n 0.76875)
Rinn vinn_s vinn 50
*-- device under test: bias, clocks, ladder, stage 1, stage 2 as its load ------
Xbias vdda 0 pd ib1 ib2 ib3 ib4 ib5 ib6 vicm biasok bias
Xclk vddd 0 clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb clkc1 clkc2 dl1 dl2 clkl clkgen
Xlad vrefp vrefn 0 tp250 tp125 tmid tn125 tn250 ladder
XCrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6
XCrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6
XCcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6
Xs1 vdda 0 vinp vinn r1p r1n vcm vrefp vrefn vicm ib1 tp125 tn125
+ p1 p1b p1e p1eb p2 p2b clkc1 dl1 wake b1h b1l stage
Xs2 vdda 0 r1p r1n r2p r2n vcm vrefp vrefn vicm ib2 tp125 tn125
+ p2 p2b p2e p2eb p1 p1b clkc2 dl2 wake b2h b2l stage_tg
* stage 3's sampling capacitors and comparators on stage 2's output (estimate, as benches/residue.sp)
C3p r2p 0 420f
C3n r2n 0 420f
* the logic's clock input: about 25 flip-flop clock pins behind the flow's clock tree (estimate)
Cclkl clkl 0 50f
* IB3..IB6 load: each an OTA's diode-connected input mirror, as at the top level
XMl3 ib3 ib3 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl4 ib4 ib4 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl5 ib5 ib5 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl6 ib6 ib6 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.option method=gear chgtol=1e-16
*-- analysis and saves: only the nodes the post script reads -----------------
.control
set num_threads=1
save clk clkl dl1 dl2 b1h b1l b2h b2l
save clkc1 clkc2 xclk.q xs1.rnh xs1.rnl xs1.rph xs1.rpl xs1.xlog.ah xs1.xlog.al xs1.xlog.en xs2.rnh xs2.rnl xs2.rph xs2.rpl xs2.xlog.ah xs2.xlog.al xs2.xlog.en
tran 0.1n 1.400u 0 1n
rusage all
set wr_singlescale
set wr_vecnames
wrdata delays.dat clk clkl dl1 dl2 b1h b1l b2h b2l
wrdata trust.dat b1h b1l b2h b2l clk clkc1 clkc2 xclk.q xs1.rnh xs1.rnl xs1.rph xs1.rpl xs1.xlog.ah xs1.xlog.al xs1.xlog.en xs2.rnh xs2.rnl xs2.rph xs2.rpl xs2.xlog.ah xs2.xlog.al xs2.xlog.en
.endc
.end
