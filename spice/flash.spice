* flash: the 2-bit flash on stage 6's residue (hand-written)
*
* Three comparators (cells/comparator, the one comparator design of every sub-ADC) at +250 mV,
* 0 and -250 mV, strobed by CLKC1 at the end of stage 6's amplify phase, each with a latch
* (cells/srlatch) that holds its decision across the logic's capture edge (CLK rising).
* TH2 = +250 mV, TH1 = 0, TH0 = -250 mV.
*
* CSP/CFP, CSN/CFN: stage 6's load as stages 1 to 5 have theirs, the sampling capacitors Cs and Cf
* of a next stage (198 fF each, cap_mim_m3_1 9.8 x 9.8 um, as in cells/mdac_tg), 396 fF a side.
* Without them stage 6's output carried only the three comparators' gates, and their strobes
* (tails falling, coupled through the input devices) pulled its common mode down by 60 to 75 mV
* just as they decide. A StrongARM with a signal pair and a threshold pair trips where the two
* pairs' currents balance, which at 250 mV from balance moves about 2 mV a mV of common-mode
* difference between the pairs (own probes at tt_1v80_27): the first cut's flash read +250 mV
* as above +334 mV and -250 mV as below -334 mV, and codes 4k + 2 came out narrow or missing
* (docs/failures.md). With 396 fF a side the kick is under 10 mV, and the trip points lie within
* 21 mV of +-250 mV at the five corners and sf/fs_1v62_m40 (own probes); the flash bench bounds
* them at its 5 mV step: 11.1 to 25.5 mV over the five corners (CI run of commit af030d7).
* Stage 6's residue needs only a fraction of the flash's 250 mV step, so the heavier load costs
* no accuracy.
.subckt flash VDDA VSS INP INN TP250 TMID TN250 CLKC TH2 TH1 TH0
Xfp VDDA VSS INP INN TP250 TN250 CLKC RF2P RF2N comparator
Xfz VDDA VSS INP INN TMID TMID CLKC RF1P RF1N comparator
Xfm VDDA VSS INP INN TN250 TP250 CLKC RF0P RF0N comparator
Xlp VDDA VSS RF2P RF2N TH2 TH2B srlatch
Xlz VDDA VSS RF1P RF1N TH1 TH1B srlatch
Xlm VDDA VSS RF0P RF0N TH0 TH0B srlatch
XCSP INP VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 m=1
XCFP INP VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 m=1
XCSN INN VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 m=1
XCFN INN VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 m=1
* estimated wire loads: each raw node to its latch
Cw_rf2p RF2P VSS 3f
Cw_rf2n RF2N VSS 3f
Cw_rf1p RF1P VSS 3f
Cw_rf1n RF1N VSS 3f
Cw_rf0p RF0P VSS 3f
Cw_rf0n RF0N VSS 3f
.ends flash
