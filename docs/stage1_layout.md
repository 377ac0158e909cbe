# Stage 1, drawn (make core)

![stage 1 layout](stage1_layout.png)

*docs/stage1_layout.png, made by layout/plot.py (`make layout-png`) from the drawn stage. Left
to right: comparators L and H, stage logic, MDAC (the MIM row in its middle), OTA turned
sideways. Metal3 channels above and below each row; the stage's channel on top.*

`layout/stage1.tcl` draws stage 1 with Magic's sky130A device generators (`make layout`, a few
seconds). Each leaf is its own cell and matches its own schematic; the cell `stage` places the
four leaves and matches `spice/stage.spice` without its estimated wire loads (Cw_*), which the
extracted wiring replaces. `make core` then runs `signoff run signoff/stage1.toml`: DRC (the
kit's KLayout deck on one thread, and Magic's full rules), netgen LVS of each leaf and of the
stage, C-only extraction, the stage-1 residue bench on the extracted stage, and the planted
layout fault.

## How it is drawn

| block | size (um) | layout intent (the plan, Layout; R-9) |
|---|---|---|
| OTA | 382 x 98 | input pair ABBA (M1 M2 M2 M1, common centroid) at the end of the row beside its columns; NMOS sinks and CMFB devices interleaved; P-side and N-side cascodes and CMFB switches mirrored |
| MDAC | 364 x 92 | Cs and Cf as four 4.83 um MIM units each, one row A C B D D B C A C A D B B D A C (A, B: Cs, Cf of P; C, D: of N), a dummy at each end: every capacitor's centroid at the row's middle, P and N mirrored; the P switches (DAC branches, feedback switch, the bootstrapped input switch with its boost capacitor, the top-plate switch) mirrored by the N switches about the array |
| bootsw | 60 x 35 | the bootstrapped input switch alone (the MDAC draws the same devices in its row); the PMOS on the boosted node in their own wells on that node |
| comparator | 79 x 35 | signal and threshold pairs split and interleaved M1 M2 M3 M4 M4 M3 M2 M1 about the tails; latch and reset pairs at mirrored places |
| stage logic | 361 x 97 | the gates in the schematic's order |
| stage | 1278 x 145 | comparators L and H, logic, MDAC, OTA (turned); each leaf brings its ports out on the side of the leaf it meets |

Every MOS has its own guard ring (its body), its gates on a lower metal3 channel and its
sources and drains on an upper one, one track a net; metal2 joins a terminal to its track.
The summing nodes run on the top tracks of the MDAC's channel, each between VSS shields one
empty track away, and the stage's SUMP and SUMN tracks are a few um long between the MDAC and
the OTA, between shields. The Cs and Cf bottom-plate stubs of a side rise to one height over
tracks of one length, so that their parasitics to the summing node agree (docs/failures.md).

## Figures

Extracted wiring, C only (signoff's extraction of the drawn stage at commit 0d156cd; the
schematic's estimates in brackets):

| net | extracted wiring | note |
|---|---|---|
| SUMP, SUMN | 128.6, 127.4 fF (5 fF) | about half of it to the VSS shields; 15.4 and 15.5 fF of it from SUMP to the Cs and Cf bottom plates, 15.2 and 15.5 fF on the N side |
| OUTP, OUTN | 168, 173 fF (30 fF) | |
| RPH, RNH, RPL, RNL | 51, 54, 69, 67 fF | the comparators' raw nodes |
| DP, DM, DZ | 95, 95, 93 fF | DAC drives |
| boost nodes of the input switches | GATE 38 and 39 fF, TOP 25, BOT 29 fF (5 fF) | docs/failures.md |

R-9: Magic extracted no coupling at all (cthresh 0) between the two summing nodes and any of DP,
DPB, DM, DMB, DZ, DZB, the comparators' raw nodes and BH/BL: the printed differences are 0 fF
(stage1_residue bench, every run below).

Residue on the extracted stage (stage1_residue bench, locked limit 0.2 % FS):

| layout | tt_1v80_27 | ss_1v62_125 | ss_1v62_m40 | ff_1v98_125 | ff_1v98_m40 | run |
|---|---|---|---|---|---|---|
| before the merge (TG input switches, comparator with latch), commit 67496ac | 0.152 % (own ngspice run of the signoff deck) | | 0.105 % | | | signoff sim |
| merged cells, boost nodes long, commit 528cf8f | 0.155 % | 0.220 % (not met) | 70 % (dead) | 0.154 % | not run | signoff run -j 2 (stopped after four corners) |
| merged cells, boost nodes local, commit 0d156cd, the first cut's deck (20 samples) | | | 0.162 % | | | signoff sim; its post failed on main's new post script, err_pct read with the first cut's post script (own run) |
| the same layout, main's deck (13 samples, budget terms), commit 4c6c303 and after | 0.168 % (static 0.129, settling 0.001, reference 0.016, injection 0.023) | 0.155 % (static 0.139, settling 0.025, reference 0.013, injection 0.005) | | | 0.198 % (static 0.145, injection 0.034, reference 0.019) | signoff sim --out (own folder) |

The schematic gives 0.036 % at tt_1v80_27 with the four-unit capacitors (own run, signoff sim of
balsa_pipe.toml's residue bench before the merge). What the extraction adds is mainly a
Cs/Cf-like error (the residue's error goes as -delta x vin + delta x d x 0.5 V, delta 0.2 to 0.5 %):
the wiring between each summing node and the bottom plates of both sides, which no longer
cancels to better than about 0.3 fF, and the P/N parasitic sums.

Every corner run meets the 0.2 % row, but with little room (0.198 % at ff_1v98_m40). Not run on
the final layout with main's deck: ss_1v62_m40 (0.162 % with the first cut's deck) and
ff_1v98_125 (0.154 % before the boost-node fix). The main term is the static, Cs/Cf-like one
(0.13 to 0.15 %, against 0.06 % in the plan's budget); the next cut should bring the summing
nodes' cross wiring to the other side's bottom plates into balance, or shorten it.
