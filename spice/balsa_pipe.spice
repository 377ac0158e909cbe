* balsa_pipe: the whole converter (hand-written top level)
*
* bias -> IB1..IB6, VICM, BIASOK; clkgen -> phases, strobes, deadlines, gated logic clock;
* ladder -> threshold taps; six identical stages; a 2-bit flash of three comparators on stage 6
* (spice/flash.spice);
* balsa_logic -> DOUT[7:0], DVALID, WAKE. The logic is a subcircuit named balsa_logic that the
* bench supplies: the synthesised kit-cell netlist (wake bench) or the d_cosim wrapper (ramp).
*
* Odd stages sample on P1 (CLK high) and amplify on P2; even stages the opposite. The flash is
* strobed by CLKC1, at the end of stage 6's amplify phase (P1).
.subckt balsa_pipe VINP VINN VCM VREFP VREFN CLK PD
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DVALID VDDA VDDD VSS

Xbias VDDA VSS PD IB1 IB2 IB3 IB4 IB5 IB6 VICM BIASOK bias
Xclk VDDD VSS CLK PD P1 P1B P1E P1EB P2 P2B P2E P2EB CLKC1 CLKC2 DL1 DL2 CLKL clkgen
Xlad VREFP VREFN VSS TP250 TP125 TMID TN125 TN250 ladder

* On-chip reference decoupling (DR-2): >= 10 pF a pin, so that each stage's reference charge
* kick, a few pC/s, moves the pin by well under 0.02% FS; 6 x 30 x 30 um MIM = 11 pF.
XCrp VREFP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6
XCrn VREFN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6
XCcm VCM VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6

*      VDDA VSS INP  INN  OUTP OUTN VCM VREFP VREFN VICM IBIAS TP125 TN125
*      P1 P1B P1E P1EB P2 P2B CLKC DL WAKE BH BL
Xs1 VDDA VSS VINP VINN R1P R1N VCM VREFP VREFN VICM IB1 TP125 TN125
+ P1 P1B P1E P1EB P2 P2B CLKC1 DL1 WAKE B1H B1L stage
Xs2 VDDA VSS R1P R1N R2P R2N VCM VREFP VREFN VICM IB2 TP125 TN125
+ P2 P2B P2E P2EB P1 P1B CLKC2 DL2 WAKE B2H B2L stage_tg
Xs3 VDDA VSS R2P R2N R3P R3N VCM VREFP VREFN VICM IB3 TP125 TN125
+ P1 P1B P1E P1EB P2 P2B CLKC1 DL1 WAKE B3H B3L stage_tg
Xs4 VDDA VSS R3P R3N R4P R4N VCM VREFP VREFN VICM IB4 TP125 TN125
+ P2 P2B P2E P2EB P1 P1B CLKC2 DL2 WAKE B4H B4L stage_tg
Xs5 VDDA VSS R4P R4N R5P R5N VCM VREFP VREFN VICM IB5 TP125 TN125
+ P1 P1B P1E P1EB P2 P2B CLKC1 DL1 WAKE B5H B5L stage_tg
Xs6 VDDA VSS R5P R5N R6P R6N VCM VREFP VREFN VICM IB6 TP125 TN125
+ P2 P2B P2E P2EB P1 P1B CLKC2 DL2 WAKE B6H B6L stage_tg

* Flash (spice/flash.spice): thresholds +250 mV, 0, -250 mV on stage 6's residue, strobed by CLKC1;
* its latches hold the decisions across the logic's capture edge (CLK rising).
Xflash VDDA VSS R6P R6N TP250 TMID TN250 CLKC1 TH2 TH1 TH0 flash

* Logic: bh/bl bit k-1 is stage k; th = {+250 mV, 0, -250 mV} as bits 2, 1, 0.
Xlogic VDDD VSS CLKL PD BIASOK B1H B2H B3H B4H B5H B6H B1L B2L B3L B4L B5L B6L TH0 TH1 TH2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DVALID WAKE balsa_logic

* Estimated wire loads on the long global lines (first cut): each phase line spans six stages.
Cw_p1 P1 VSS 100f
Cw_p2 P2 VSS 100f
Cw_wake WAKE VSS 50f
.ends balsa_pipe
