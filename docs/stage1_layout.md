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
| MDAC | 364 x 92 | Cs, Cf: four 4.83 um MIM units each in one row A C B D D B C A C A D B B D A C (A, B: Cs, Cf of P; C, D: of N), a dummy each end, a grounded metal4 fence in each gap; P and N switches mirrored about the array, down to each device's source and drain columns |
| bootsw | 60 x 35 | the switch alone for its LVS; PMOS on the boosted node in wells on that node |
| comparator | 79 x 35 | pairs split and interleaved M1 M2 M3 M4 M4 M3 M2 M1 about the tails; latch and reset pairs mirrored |
| stage logic | 361 x 97 | gates in the schematic's order |
| stage | 1278 x 145 | comparators, logic, MDAC, OTA (turned); each leaf's ports face the leaf they meet |

Every MOS has its own guard ring, its gates on the lower metal3 channel and its sources and
drains on the upper one, one track a net. The summing nodes run on the MDAC channel's top
tracks between VSS shields one empty track away; the stage's SUMP and SUMN tracks are a few um
long, between shields. The Cs and Cf bottom-plate stubs of a side rise over tracks of one
length, so that their parasitics to the summing node agree; the fences keep each top plate
from its neighbours' bottom plates, and the mirrored N half puts VICM, not INN, beside
SUMN's switch column, as on the P side.

## 3 Extracted wiring

Wiring capacitance, C only, of the stage extracted in the CI run of commit 96fe5c1 (its
stage1_residue netlist; the schematic's estimates in brackets):

| net | extracted wiring | note |
|---|---|---|
| SUMP, SUMN | 128.9, 127.9 fF (5 fF) | about half to the VSS shields and fences; SUMP to the Cs and Cf bottom plates 15.39 and 15.30 fF, SUMN 15.39 and 15.34 fF |
| OUTP, OUTN | 168, 173 fF (30 fF) | |
| RPH, RNH, RPL, RNL | 51, 54, 69, 67 fF | comparators' raw nodes |
| DP, DM, DZ | 95, 95, 93 fF | DAC drives |
| bootstrapped switch | GATE 39 and 38 fF, TOP 25 and 27 fF, BOT 30 fF (5 fF) | P and N booster |

Coupling from the summing nodes to DP, DPB, DM, DMB, DZ, DZB, the raw nodes and BH/BL: 0 fF at
Magic's cthresh 0; INP 0.7198 fF to SUMP and 0.7199 fF to SUMN, INN 0.6556 and 0.6557 fF
(coupling_diff_ff 0.0002 fF, stage1_residue bench). Each side's Cs and Cf plates, net of the
other half's, reach their summing node through 13.91 and 13.99 fF of wiring (P) and 14.13 and
14.08 fF (N): 0.014 fF apart on average, about 0.007 % of Cs.

## 4 Residue on the extracted stage

Stage-1 residue error, stage1_residue bench (14 samples; the last, +0.10 V at d = +1 after
+0.49 V, sees -0.49 V come in while it amplifies), locked limit 0.2 % FS (extracted):

| run | tt_1v80_27 | ss_1v62_125 | ss_1v62_m40 | ff_1v98_125 | ff_1v98_m40 |
|---|---|---|---|---|---|
| CI run of commit 96fe5c1 (README results) | 0.0839 % | 0.0721 % | 0.086 % | 0.0896 % | 0.1022 % |

Terms (% FS, the same run, each corner in the table's order): static 0.037, 0.040, 0.033, 0.054, 0.042; settling 0.0006,
0.0011, 0.008, 0.0005, 0.0004; reference 0.016, 0.013, 0.014, 0.017, 0.019; injection (an
offset common to all samples) 0.039, 0.028, 0.046, 0.034, 0.050.

## 5 Margin

The schematic reads 0.031 to 0.039 % (residue bench, README results). The extraction adds a
static term of 0.033 to 0.054 %, within the plan's 0.06 %, and an offset common to every
sample of 0.28 to 0.50 mV at the residue (injection term 0.028 to 0.050 %, over the plan's
0.03 % at four corners; its source not traced). The worst sample, +0.10 V at ff_1v98_m40,
reads 0.1022 %, 0.098 % inside the limit.
