* ==============================================================================
* stage.spice: 1.5-bit pipeline stage, stage 1 and stages 2-6
* ==============================================================================
* residue: OUTP - OUTN = 2 (INP - INN) - d Vref, d = +1 (DP), 0 (DZ), -1 (DM), Vref = 0.5 V
* comparators: H at +125 mV, L at -125 mV; code d + 1 = BH + BL
* odd stages: P1 = clkgen P1, CLKC1, DL1; even stages: P1 = clkgen P2, CLKC2, DL2
*
* ports:
*   VDDA VSS            supply, ground
*   INP INN             stage input
*   OUTP OUTN           residue
*   VCM VREFP VREFN     0.80, 1.05, 0.55 V (decoupled at the top level)
*   VICM                OTA input common mode, bias cell (0.35 to 0.84 V)
*   IBIAS               10 uA sink, bias cell
*   TP125 TN125         ladder taps 0.8625, 0.7375 V
*   P1 P1B P1E P1EB     own sample phase, bar, early copy, bar
*   P2 P2B              own amplify phase, bar
*   CLKC DL             own comparator strobe, decision deadline
*   WAKE                CMFB preset
*   BH BL               code bits, held until the next decision

* ---- stage 1: bootstrapped input switches (cells/bootsw) ----
.subckt stage VDDA VSS INP INN OUTP OUTN VCM VREFP VREFN VICM IBIAS TP125 TN125
+ P1 P1B P1E P1EB P2 P2B CLKC DL WAKE BH BL

* MDAC: SUMP/SUMN = OTA inverting/non-inverting inputs
Xmdac INP INN SUMP SUMN OUTP OUTN VREFP VREFN VCM VICM P1 P1B P1E P1EB P2 P2B
+ DP DPB DM DMB DZ DZB VDDA VSS mdac

* OTA
Xota VDDA VSS SUMN SUMP OUTP OUTN VCM IBIAS P1 P1B P2 P2B WAKE ota

* sub-ADC: raw outputs to the stage logic, which holds the code (DR-1)
Xch VDDA VSS INP INN TP125 TN125 CLKC RPH RNH comparator
Xcl VDDA VSS INP INN TN125 TP125 CLKC RPL RNL comparator

* decision gating and freeze (DR-4)
Xlog VDDA VSS CLKC P2 P2B DL RPH RNH RPL RNL DP DPB DM DMB DZ DZB BH BL stagelogic

* estimated wire loads: summing nodes 5 fF (short, shielded), residue 30 fF (~150 um M2), codes 10 fF
Cw_sump SUMP VSS 5f
Cw_sumn SUMN VSS 5f
Cw_outp OUTP VSS 30f
Cw_outn OUTN VSS 30f
Cw_bh BH VSS 10f
Cw_bl BL VSS 10f
.ends stage

* ---- stages 2 to 6: lvt transmission-gate input switches (cells/mdac_tg) ----
.subckt stage_tg VDDA VSS INP INN OUTP OUTN VCM VREFP VREFN VICM IBIAS TP125 TN125
+ P1 P1B P1E P1EB P2 P2B CLKC DL WAKE BH BL

* MDAC: SUMP/SUMN = OTA inverting/non-inverting inputs
Xmdac INP INN SUMP SUMN OUTP OUTN VREFP VREFN VCM VICM P1 P1B P1E P1EB P2 P2B
+ DP DPB DM DMB DZ DZB VDDA VSS mdac_tg

* OTA
Xota VDDA VSS SUMN SUMP OUTP OUTN VCM IBIAS P1 P1B P2 P2B WAKE ota

* sub-ADC
Xch VDDA VSS INP INN TP125 TN125 CLKC RPH RNH comparator
Xcl VDDA VSS INP INN TN125 TP125 CLKC RPL RNL comparator

* decision gating and freeze (DR-4)
Xlog VDDA VSS CLKC P2 P2B DL RPH RNH RPL RNL DP DPB DM DMB DZ DZB BH BL stagelogic

* estimated wire loads, as stage
Cw_sump SUMP VSS 5f
Cw_sumn SUMN VSS 5f
Cw_outp OUTP VSS 30f
Cw_outn OUTN VSS 30f
Cw_bh BH VSS 10f
Cw_bl BL VSS 10f
.ends stage_tg
