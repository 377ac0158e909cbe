* stage: one 1.5-bit pipeline stage of balsa-pipe (hand-written level above the leaf cells); `stage`
* is stage 1, whose MDAC samples the converter's input through bootstrapped switches (cells/bootsw),
* and `stage_tg`, at the end of this file, is stages 2 to 6
*
* OTA + MDAC + two comparators + stage logic. P1 is this stage's own sample phase and P2 its
* amplify phase: the top level wires odd stages to the clock generator's P1/P2/CLKC1/DL1 and
* even stages to P2/P1/CLKC2/DL2 (architecture, "Block diagram and timing").
*
* Residue: OUTP - OUTN = 2 (INP - INN) - d Vref, d = +1 (DP), 0 (DZ), -1 (DM), Vref = 0.5 V.
* Comparator H decides (INP-INN) against +125 mV (THP = TP125, THN = TN125), L against -125 mV
* (THP = TN125, THN = TP125); the stage code to the logic is d + 1 = BH + BL.
*
* Ports:
*   VDDA VSS            supply and the one ground
*   INP INN             stage input (previous stage's output, or the converter's input)
*   OUTP OUTN           residue to the next stage
*   VCM VREFP VREFN     0.80, 1.05, 0.55 V references (decoupled at the top level)
*   VICM                OTA input common mode from the bias cell (0.35 to 0.84 V over the corners)
*   IBIAS               10 uA sunk by the bias cell
*   TP125 TN125         ladder taps 0.8625 and 0.7375 V
*   P1 P1B P1E P1EB     own sample phase, its bar, its early copy and bar
*   P2 P2B              own amplify phase and bar
*   CLKC DL             own comparator strobe and decision deadline
*   WAKE                CMFB preset from the logic
*   BH BL               stage code bits, held until the next decision
.subckt stage VDDA VSS INP INN OUTP OUTN VCM VREFP VREFN VICM IBIAS TP125 TN125
+ P1 P1B P1E P1EB P2 P2B CLKC DL WAKE BH BL

* MDAC: the summing nodes SUMP/SUMN are the OTA's inverting/non-inverting inputs, so the
* flip-around capacitor from OUTP closes negative feedback on SUMP.
Xmdac INP INN SUMP SUMN OUTP OUTN VREFP VREFN VCM VICM P1 P1B P1E P1EB P2 P2B
+ DP DPB DM DMB DZ DZB VDDA VSS mdac

* OTA: OUTP - OUTN = A (INP_ota - INN_ota); SUMN drives its non-inverting input.
Xota VDDA VSS SUMN SUMP OUTP OUTN VCM IBIAS P1 P1B P2 P2B WAKE ota

* Sub-ADC: two comparators on the stage input, strobed after the sample is frozen (DR-1). Their raw
* outputs go to the stage logic alone, which holds the code (no latch in the comparator).
Xch VDDA VSS INP INN TP125 TN125 CLKC RPH RNH comparator
Xcl VDDA VSS INP INN TN125 TP125 CLKC RPL RNL comparator

* Decision gating and freeze (DR-4): no DAC switch closes before a decision or the deadline.
Xlog VDDA VSS CLKC P2 P2B DL RPH RNH RPL RNL DP DPB DM DMB DZ DZB BH BL stagelogic

* Estimated wire loads (first cut, no layout yet): summing nodes 5 fF each (short, shielded),
* residue lines 30 fF each (about 150 um of metal 2 to the next stage), code bits 10 fF.
Cw_sump SUMP VSS 5f
Cw_sumn SUMN VSS 5f
Cw_outp OUTP VSS 30f
Cw_outn OUTN VSS 30f
Cw_bh BH VSS 10f
Cw_bl BL VSS 10f
.ends stage

* stage_tg: stages 2 to 6. The same stage with the MDAC whose input switches are lvt transmission
* gates (cells/mdac_tg.sch): the bootstrapped switch's turn-off, at the instant this stage's
* comparators decide, disturbed the previous stage's output (docs/failures.md); these stages
* sample a held residue, where the TG's Ron does not matter (DR-9 asks the bootstrap of stage 1).
.subckt stage_tg VDDA VSS INP INN OUTP OUTN VCM VREFP VREFN VICM IBIAS TP125 TN125
+ P1 P1B P1E P1EB P2 P2B CLKC DL WAKE BH BL

* MDAC: the summing nodes SUMP/SUMN are the OTA's inverting/non-inverting inputs, so the
* flip-around capacitor from OUTP closes negative feedback on SUMP.
Xmdac INP INN SUMP SUMN OUTP OUTN VREFP VREFN VCM VICM P1 P1B P1E P1EB P2 P2B
+ DP DPB DM DMB DZ DZB VDDA VSS mdac_tg

* OTA: OUTP - OUTN = A (INP_ota - INN_ota); SUMN drives its non-inverting input.
Xota VDDA VSS SUMN SUMP OUTP OUTN VCM IBIAS P1 P1B P2 P2B WAKE ota

* Sub-ADC: two comparators on the stage input, strobed after the sample is frozen (DR-1). Their raw
* outputs go to the stage logic alone, which holds the code (no latch in the comparator).
Xch VDDA VSS INP INN TP125 TN125 CLKC RPH RNH comparator
Xcl VDDA VSS INP INN TN125 TP125 CLKC RPL RNL comparator

* Decision gating and freeze (DR-4): no DAC switch closes before a decision or the deadline.
Xlog VDDA VSS CLKC P2 P2B DL RPH RNH RPL RNL DP DPB DM DMB DZ DZB BH BL stagelogic

* Estimated wire loads (first cut, no layout yet): summing nodes 5 fF each (short, shielded),
* residue lines 30 fF each (about 150 um of metal 2 to the next stage), code bits 10 fF.
Cw_sump SUMP VSS 5f
Cw_sumn SUMN VSS 5f
Cw_outp OUTP VSS 30f
Cw_outn OUTN VSS 30f
Cw_bh BH VSS 10f
Cw_bl BL VSS 10f
.ends stage_tg
