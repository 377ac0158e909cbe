* ==============================================================================
* balsa_pipe.spice: the whole converter, top level
* ==============================================================================
* balsa_logic: the bench's subcircuit (kit-cell netlist or d_cosim wrapper)
* odd stages sample on P1 (CLK high), even stages on P2; flash strobed by CLKC1
.subckt balsa_pipe VINP VINN VCM VREFP VREFN CLK PD
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DVALID VDDA VDDD VSS

Xbias VDDA VSS PD IB1 IB2 IB3 IB4 IB5 IB6 VICM BIASOK bias
Xclk VDDD VSS CLK PD P1 P1B P1E P1EB P2 P2B P2E P2EB CLKC1 CLKC2 DL1 DL2 CLKL clkgen
Xlad VREFP VREFN VSS TP250 TP125 TMID TN125 TN250 ladder

* reference decoupling (DR-2): 6 x 30 x 30 um MIM = 11 pF a pin, kick well under 0.02 % FS
XCrp VREFP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6
XCrn VREFN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6
XCcm VCM VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6

* stages:  VDDA VSS INP INN OUTP OUTN VCM VREFP VREFN VICM IBIAS TP125 TN125
*          P1 P1B P1E P1EB P2 P2B CLKC DL WAKE BH BL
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

* flash (spice/flash.spice): +250 mV, 0, -250 mV on stage 6's residue
Xflash VDDA VSS R6P R6N TP250 TMID TN250 CLKC1 TH2 TH1 TH0 flash

* Logic: bh/bl bit k-1 is stage k; th = {+250 mV, 0, -250 mV} as bits 2, 1, 0.
Xlogic VDDD VSS CLKL PD BIASOK B1H B2H B3H B4H B5H B6H B1L B2L B3L B4L B5L B6L TH0 TH1 TH2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DVALID WAKE balsa_logic

* Estimated wire loads on the long global lines (first cut): each phase line spans six stages.
Cw_p1 P1 VSS 100f
Cw_p2 P2 VSS 100f
Cw_wake WAKE VSS 50f
.ends balsa_pipe
