* ==============================================================================
* stage1_residue.sp: residue bench on the drawn stage 1, extracted
* ==============================================================================
* the deck of residue.sp: sources, inputs, timing, integration and post measurement
* inputs: residue.sp's 13, then +0.10 V (d = +1 near the upper threshold) after +0.49 V, with
* -0.49 V coming in while it amplifies: 14 samples
* stage 1: extracted layout, C only, every wire of the stage (signoff/stage1.toml's cell)
* stage 2: stage_tg (build/layout/stage_tg.spice, `make layout`): mdac_tg schematic; OTA,
* comparators and stage logic the drawn leaves
* bias, clkgen, ladder: schematic
* post: benches/stage1_residue_post.py
* prints: err_pct and its terms as residue.sp; coupling_diff_ff, the largest P-to-N
* difference of a switching net's or an input's coupling to the summing nodes (R-9)
*-- include ------------------------------------------------------------------
.include $ROOT/build/cells/bias.spice
.include $ROOT/build/cells/clkgen.spice
.include $ROOT/build/cells/ladder.spice
.include $ROOT/build/cells/mdac_tg.spice
.include $ROOT/build/layout/stage_tg.spice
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
Vinp vinp_s 0 pwl(0 0.8000
+ 846.0n 0.8000 847.0n 0.8000
+ 1176.0n 0.8000 1177.0n 1.0000
+ 1506.0n 1.0000 1507.0n 0.6000
+ 1836.0n 0.6000 1837.0n 0.8000
+ 2166.0n 0.8000 2167.0n 0.9500
+ 2496.0n 0.9500 2497.0n 0.6500
+ 2826.0n 0.6500 2827.0n 0.8620
+ 3156.0n 0.8620 3157.0n 0.8630
+ 3486.0n 0.8630 3487.0n 0.7380
+ 3816.0n 0.7380 3817.0n 0.7370
+ 4146.0n 0.7370 4147.0n 1.0450
+ 4476.0n 1.0450 4477.0n 0.5550
+ 4806.0n 0.5550 4807.0n 1.0450
+ 5136.0n 1.0450 5137.0n 0.8500
+ 5466.0n 0.8500 5467.0n 0.5550)
Rinp vinp_s vinp 50
Vinn vinn_s 0 pwl(0 0.8000
+ 846.0n 0.8000 847.0n 0.8000
+ 1176.0n 0.8000 1177.0n 0.6000
+ 1506.0n 0.6000 1507.0n 1.0000
+ 1836.0n 1.0000 1837.0n 0.8000
+ 2166.0n 0.8000 2167.0n 0.6500
+ 2496.0n 0.6500 2497.0n 0.9500
+ 2826.0n 0.9500 2827.0n 0.7380
+ 3156.0n 0.7380 3157.0n 0.7370
+ 3486.0n 0.7370 3487.0n 0.8620
+ 3816.0n 0.8620 3817.0n 0.8630
+ 4146.0n 0.8630 4147.0n 0.5550
+ 4476.0n 0.5550 4477.0n 1.0450
+ 4806.0n 1.0450 4807.0n 0.5550
+ 5136.0n 0.5550 5137.0n 0.7500
+ 5466.0n 0.7500 5467.0n 1.0450)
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
* stage 3's sampling capacitors and comparators on stage 2's output (estimate)
C3p r2p 0 420f
C3n r2n 0 420f
* IB3..IB6 load: each an OTA's diode-connected input mirror, as at the top level
XMl3 ib3 ib3 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl4 ib4 ib4 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl5 ib5 ib5 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl6 ib6 ib6 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* integration: gear, no bypass (R-1)
.option method=gear
*-- analysis and saves: only the nodes the post script reads -----------------
.control
set num_threads=1
save clk p1e vinp vinn r1p r1n b1h b1l vrefp vrefn
save b2h b2l clkc1 clkc2 xclk.q xs1.rnh xs1.rnl xs1.rph xs1.rpl xs1.xlog.ah xs1.xlog.al xs1.xlog.en xs2.rnh xs2.rnl xs2.rph xs2.rpl xs2.xlog.ah xs2.xlog.al xs2.xlog.en
tran 0.5n 5.620u 0 2n
rusage all
set wr_singlescale
set wr_vecnames
wrdata residue.dat clk p1e vinp vinn r1p r1n b1h b1l vrefp vrefn
wrdata trust.dat b1h b1l b2h b2l clk clkc1 clkc2 xclk.q xs1.rnh xs1.rnl xs1.rph xs1.rpl xs1.xlog.ah xs1.xlog.al xs1.xlog.en xs2.rnh xs2.rnl xs2.rph xs2.rpl xs2.xlog.ah xs2.xlog.al xs2.xlog.en
.endc
.end
