# Stage 1 layout

## 1 Overview

![stage 1 layout](stage1_layout.png)

*docs/stage1_layout.png (layout/plot.py, `make layout-png`). Left to right: comparators L and H,
stage logic, MDAC (MIM row in its middle), OTA turned sideways; metal3 channels above and below
each row, the stage's channel on top.*

`layout/stage1.tcl` draws stage 1 with Magic's sky130A device generators (`make layout`). Each
leaf is its own cell with its own LVS; the cell `stage` matches `spice/stage.spice`'s `stage`
without its estimated wire loads (Cw_*). `make core` runs `signoff run signoff/stage1.toml`:
KLayout and Magic DRC, netgen LVS of each leaf and of the stage, C-only extraction, the stage-1
residue bench on the extracted stage, and the planted layout fault.

## 2 Floorplan

Each block's size and layout intent (the plan's Layout section; R-9):

| block | size (um) | layout intent |
|---|---|---|
| OTA | 382 x 98 | input pair ABBA at the row's end beside its columns; sinks and CMFB devices interleaved; P and N cascodes and CMFB switches mirrored |
| MDAC | 364 x 92 | Cs, Cf: four 4.83 um MIM units each in one row A C B D D B C A C A D B B D A C (A, B: Cs, Cf of P; C, D: of N), a dummy each end; P and N switches mirrored about the array |
| bootsw | 60 x 35 | the switch alone for its LVS; PMOS on the boosted node in wells on that node |
| comparator | 79 x 35 | pairs split and interleaved M1 M2 M3 M4 M4 M3 M2 M1 about the tails; latch and reset pairs mirrored |
| stage logic | 361 x 97 | gates in the schematic's order |
| stage | 1278 x 145 | comparators, logic, MDAC, OTA (turned); each leaf's ports face the leaf they meet |

Every MOS has its own guard ring, its gates on the lower metal3 channel and its sources and
drains on the upper one, one track a net. The summing nodes run on the MDAC channel's top
tracks between VSS shields one empty track away; the stage's SUMP and SUMN tracks are a few um
long, between shields. The Cs and Cf bottom-plate stubs of a side rise over tracks of one
length, so that their parasitics to the summing node agree.

## 3 Extracted wiring

Wiring capacitance, C only, from signoff's extraction of the drawn stage at commit 0d156cd
(extracted; the schematic's estimates in brackets):

| net | extracted wiring | note |
|---|---|---|
| SUMP, SUMN | 128.6, 127.4 fF (5 fF) | about half to the VSS shields; SUMP to the Cs and Cf bottom plates 15.4 and 15.5 fF, N side 15.2 and 15.5 fF |
| OUTP, OUTN | 168, 173 fF (30 fF) | |
| RPH, RNH, RPL, RNL | 51, 54, 69, 67 fF | comparators' raw nodes |
| DP, DM, DZ | 95, 95, 93 fF | DAC drives |
| bootstrapped switch | GATE 38 and 39 fF, TOP 25, BOT 29 fF (5 fF) | |

Coupling from the summing nodes to DP, DPB, DM, DMB, DZ, DZB, the raw nodes and BH/BL: 0 fF at
Magic's cthresh 0 (stage1_residue bench, every run in section 4).

## 4 Residue on the extracted stage

Stage-1 residue error, stage1_residue bench, locked limit 0.2 % FS (extracted):

| run | tt_1v80_27 | ss_1v62_125 | ss_1v62_m40 | ff_1v98_125 | ff_1v98_m40 |
|---|---|---|---|---|---|
| CI run of commit 35838f9 (README results) | 0.1671 % | 0.144 % | | | 0.198 % |
| own `signoff sim --out`, commit 4c6c303 | 0.168 % | 0.155 % | not run | not run | 0.198 % |

Terms of the own runs (% FS): tt_1v80_27 static 0.129, settling 0.001, reference 0.016,
injection 0.023; ss_1v62_125 static 0.139, settling 0.025, reference 0.013, injection 0.005;
ff_1v98_m40 static 0.145, injection 0.034, reference 0.019.

## 5 Margin

The schematic reads 0.036 % at tt_1v80_27 (own `signoff sim` of balsa_pipe.toml's residue
bench). The extraction adds a Cs/Cf-like error (-delta x vin + delta x d x 0.5 V, delta 0.2 to
0.5 %): each summing node's wiring to the two sides' bottom plates, unbalanced by about
0.3 fF. The static term, 0.13 to 0.15 %, is over the plan's 0.06 % budget; a later design step
balances or shortens that wiring.
