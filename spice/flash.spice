* ==============================================================================
* flash.spice: 2-bit flash on stage 6's residue
* ==============================================================================
* comparators (cells/comparator) at TH2 +250 mV, TH1 0, TH0 -250 mV, strobed by CLKC1
* latches (cells/srlatch): each decision held across the logic's capture edge (CLK rising)
* CSP/CFP, CSN/CFN: a next stage's Cs and Cf as stage 6's load, 396 fF a side; without them
* the strobes' kick pulled stage 6's common mode down 60 to 75 mV and moved the +-250 mV
* trip points to +-334 mV (docs/failures.md)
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
