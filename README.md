# balsa-pipe

8-bit, 3 MS/s pipeline ADC macro on SKY130 (sky130A).

## 1 The IP

balsa-pipe is an ADC macro for a power-pulsed calorimeter readout chip: one converter beside
each channel, one sample per bunch (330 ns apart) through a 1 ms train, asleep through the
200 ms pause, awake again within ten clock cycles. Six 1.5-bit stages with redundancy, a 2-bit
flash and digital correction; full scale 1 V peak-to-peak differential; 1.62 to 1.98 V, -40 to
125 C. The requirements are in the specification, its locked limits in
`signoff/balsa_pipe.limits.toml`; what is not met yet stands in `signoff/pending`.

Every block is a transistor-level schematic; stage 1 is also drawn in Magic and extracted
(docs/stage1_layout.md). The real-number model (model/) is fitted at each corner and mismatch
sample from short stage benches and judges the specification's SNDR, DNL and missing-code rows.
The logic (rtl/balsa_logic.sv) has its self-checking bench, its reset test and the kit's stock
OpenROAD flow, whose final netlist is the kit-cell logic of the wake bench; DOUT is 0 while
DVALID is low and the valid code while it is high. Every deck with latches runs a lost-state
check (balsa/trust.py): each comparator decides once a strobe, each latch holds what its input
gave it as its enable fell, each flip-flop takes D at its edge, and nothing changes unclocked. A
whole-converter run with such a change runs again at the next integration setting
(balsa/deck.py); a stage deck with one fails its bench.

## 2 Block diagram

The converter's blocks and signals:

```
 VINP/VINN -> stage1 -> stage2 -> ... -> stage6 -> flash (3 comparators + latches)
               |2b       |2b               |2b       |3b thermometer
               +---------+--- balsa_logic (SystemVerilog) --> DOUT[7:0], DVALID, WAKE
 CLK, PD -> clkgen -> P1 P1E P2 P2E (+bars), CLKC1 (odd stages, flash), CLKC2 (even), DL1, DL2, CLKL
 PD -> bias (beta multiplier, level-sensing start-up) -> IB1..IB6, VICM, BIASOK
 VREFP/VREFN -> ladder (res_high_po, 8 segments) -> +-125 mV, +-250 mV, 0 threshold pairs
```

- stage: folded-cascode OTA (PMOS lvt input pair, switched-capacitor CMFB with a WAKE preset),
  flip-around MDAC (Cs = Cf = 200 fF MIM, bottom-plate sampling), two StrongARM comparators
  with signal and threshold pairs, stage logic that freezes the decision and holds the code
- stage 1 input switch: bootstrapped (cells/bootsw.sch, DR-9); stages 2 to 6: lvt
  transmission gates (cells/mdac_tg.sch)
- flash: three of the same comparators, each with a latch (cells/srlatch.sch); stage 6 loaded
  by a next stage's sampling capacitors
- wake: level-sensing start-up with BIASOK, WAKE preset of every CMFB capacitor, glitch-free
  CLK gating by PD, DVALID after five rising edges from the PD-release synchroniser

## 3 Results

Each row gives the typical and the worst of the five locked corners, with its source
(schematic, extracted, model or logic) and its run. "CI" is the CI run of commit 96fe5c1
(section 7); "own" is an own `signoff sim` outside CI at the corner given.

| figure | limit | tt_1v80_27 | worst corner | source | run |
|---|---|---|---|---|---|
| wake from PD to the first valid code (wake.wake_cycles) | <= 10 cycles | 7.502 cycles | 7.752 (ss_1v62_125) [a] | schematic | CI |
| active power (wake.active_mw) | <= 4 mW at tt | 1.3396 mW | tt only | schematic | CI |
| power-down current (wake.pd_ua) | <= 10 uA at ff_1v98_125 | 0.0096 uA | 0.4672 uA (ff_1v98_125) | schematic, wake run C | CI |
| power-down current, stretch | <= 2 uA every corner | 0.0096 uA | 0.4672 uA (ff_1v98_125) [m] | schematic, wake run C | CI |
| stage-1 residue error (residue.err_pct) | <= 0.2 % FS | 0.0313 % | 0.039 % (ff_1v98_125) | schematic | CI |
| stage-1 residue error, drawn stage (stage1_residue.err_pct) | <= 0.2 % FS | 0.0839 % | 0.1022 % (ff_1v98_m40) [b] | extracted | CI |
| flash trip points on stage 6's residue (flash.flash_err_mv, own row) | <= 30 mV | 19.2 mV | 25.5 mV (ff_1v98_m40) | schematic | CI |
| sine -1 dBFS at 1.373 MHz, 64 samples (sine.sndr_db, own row, DR-1) | >= 45 dB | 48.8 dB | tt only [c] | schematic | CI |
| slow ramp, missing codes (ramp.missing_codes) | 0 | 0 | 0 (ss_1v62_125, ss_1v62_m40) [d] | schematic | own [e] |
| OTA differential loop phase margin (loop.dm_pm_deg) | >= 60 deg | 76.46 deg | 75.06 deg (ff_1v98_m40) | schematic | CI |
| OTA common-mode loop phase margin (loop.cm_pm_deg) | >= 45 deg | 75.38 deg | 70 deg (ss_1v62_m40) | schematic | CI |
| bias start-up to 1 % (startup.settle_ns) | <= 1000 ns | 140.7 ns | 240.5 ns (ss_1v62_m40) | schematic | CI |
| OTA tail headroom over Vdsat (headroom.tail_margin_mv, own row, DR-10) | >= 50 mV | 324.3 mV | 238.7 mV (ss_1v62_m40) | schematic | CI |
| threshold taps, largest error (taps.tap_err_mv, own row, DR-3) | <= 1 mV | 0.03896 mV | 0.04628 mV (ff_1v98_m40) | schematic | CI |
| ladder current (taps.ladder_ua, own row, DR-2) | <= 2 uA | 1.559 uA | 1.851 uA (ff_1v98_m40) | schematic | CI |
| comparator decision at 95 mV (comparator.decide_ns, own row) | <= 10 ns | 0.4169 ns | 0.6614 ns (ss_1v62_m40) | schematic | CI |
| comparator offset, each of 8 samples (offset.offset_mv, own row) | within +-30 mV | -17.6 to 11.2 mV | -21.1 to 13.1 mV (ss_1v62_m40) | schematic | CI |
| comparator offset sigma, 30 samples (own row, the plan's budget) | <= 10 mV | 11.0 mV | 11.8 mV (ss_1v62_m40) [f] | schematic | CI |
| stage-1 input switch Ron (switch.ron_max_ohm, own row, DR-9) | <= 1 kOhm | 259.4 ohm | 419 ohm (ss_1v62_125) | schematic | CI |
| stage-1 input switch flatness (switch.ron_flat_pct, own row, DR-9) | <= 20 % | 4.641 % | 7.207 % (ss_1v62_125) | schematic | CI |
| boosted switch's largest VGS, VGD (switch.boot_vgs_max_v, own row, R-4) | <= 1.98 V | 1.58 V | 1.707 V (ff_1v98_m40) | schematic | CI |
| stage-1 residue with mismatch, 8 samples (own row, `make corners`) | <= 0.2 % FS | 0.07 to 1.21 % | 0.09 to 1.16 % (ss_1v62_m40) [g] | schematic | own, --samples 8 |
| SNDR, -1 dBFS at 1.5085 MHz, 4096 samples (model.sndr_db) | >= 45 dB (stretch 47) | 48.42 dB | 48.28 dB (ff_1v98_125) [h] | model | CI |
| DNL with mismatch, slow ramp without noise draws, 32 hits a code (model.dnl_lsb) | <= 0.5 LSB, 8 samples a corner | 0.0963 to 0.1591 LSB (nominal 0.0655) | 0.1592 LSB (ss_1v62_m40 sample 6) [n] | model with mismatch | CI |
| missing codes with mismatch (model.missing_codes) | 0, 8 samples a corner | 0 | 0 (all 40 samples) | model with mismatch | CI |
| model against transistors (ramp.agree_lsb) | <= 1 LSB | 1 | 1 (ss_1v62_125, ss_1v62_m40) [i] | model against schematic | own [e] |
| logic bench, failed checks (logic.failures) | 0 | 0 [j] | runs once | logic (Icarus) | CI |
| logic outputs unknown after reset (logic.unknowns) | 0 | 0 | runs once | logic (Icarus) | CI |
| logic setup slack, slow and fast Liberty, 5 % derate (flow.setup_slack_ns) | >= 0 ns | 116.2 ns | [k] | logic (OpenROAD flow, routed) | CI |
| logic hold slack (flow.hold_slack_ns) | >= 0 ns | 0.1916 ns | [k] | logic (OpenROAD flow, routed) | CI |
| logic routing violations (flow.route_violations) | 0 | 0 | | logic (OpenROAD flow) | CI |
| kit-cell logic capturing changing codes (capture.capture_errors, own row) | 0 | 0 [l] | tt only | schematic, the flow's final netlist | own, `make capture` |

- [a] 7.502 at the four others; every DVALID code of the 20 runs its input's ideal code or
  1 LSB from it; 18 runs trusted at the first setting (gear, largest step 2 ns), runs C at
  ff_1v98_125 and ss_1v62_m40 at the second (chgtol = 1e-16) after the lost-state check found
  a state lost at the first (docs/failures.md).
- [b] 0.0721 to 0.0896 % at the three others; 14 samples, the last +0.10 V (d = +1) after
  +0.49 V with -0.49 V coming in while it amplifies; stage 2, the load, is stage_tg as in the
  converter; signoff/stage1.toml read SIGNOFF PASS.
- [c] four 27-cycle runs side by side (the one 75-cycle run's 64 codes sample for sample, own
  runs at tt_1v80_27).
- [d] every code read by the coarse ramp (0.8 LSB a sample), no stray sample: gear at
  chgtol = 1e-16 at tt_1v80_27 and ss_1v62_125; the project's settings with the lost-state
  check at ss_1v62_m40 (own run, commit 9a07f21: every segment trusted at the first setting,
  17.5 to 19.6 CPU-s a cycle, 113 core-minutes); 0 at ff_1v98_125 (own run at gear's default,
  cells of commit af030d7); not run at ff_1v98_m40. Not in CI (cost; pending).
- [e] own `signoff sim` of the ramp at tt_1v80_27 (BALSA_RAMP=run) and
  `make model CORNER=ss_1v62_125`, cells of commit e5688f4 (as ac72b24), 2026-12-21: 56 to 63
  CPU-s a cycle with eight runs on the machine, about 95 minutes a segment.
- [f] not met; pending, four attempts in docs/failures.md.
- [g] not met: the stage's common offset; 0.065 % without it (pending).
- [h] 48.28 to 48.54 dB over the five corners, nominal, fitted at each corner from the
  schematic; under mismatch the fit leaves out the input switch's distortion, so those samples
  read 0.1 to 0.3 dB above the nominal run's, which the row judges.
- [i] not run at ff_1v98_125 and ff_1v98_m40; at ss_1v62_m40 the model fitted in the same run
  (own run, commit 9a07f21).
- [j] 45,129 checks (own run): every stage combination at its latency, both capture edges,
  DVALID at every PD phase, PD pulses (DR-6), DOUT 0 while DVALID is low (R-16); the reset
  test judges every output from 1 ns after each case's reset, and the planted fault
  logic_dout_hold (DOUT held through PD) reads unknowns = 1 (CI, faults).
- [k] the flow times ss_n40C_1v60 and ff_n40C_1v95.
- [l] a 16-sample staircase of 14 LSB a cycle, every DVALID code its input's ideal code, on the
  flow's netlist of commit 2373c22; its failing case (the logic fault logic_stage3_align on a
  patched copy, the flow rerun) read 9, on the former netlist.
- [m] 0.0096 to 0.0416 uA at the four others; no initial condition on the logic's flip-flops
  (R-16: its reset holds them asleep).
- [n] 0.0649 to 0.1592 LSB over the 40 samples; the method's floor, the ideal converter
  through the same ramp, is model.dnl_floor_lsb = 0.029 LSB, and its resolution one hit of 32
  (0.031 LSB). With the former ramp's noise draws the same row read 0.128 to 0.253 LSB (CI run
  of commit 35838f9), mostly the histogram's noise (R-17).

### 3.1 Crossed corners

`make crossed` (corners/crossed.toml) runs each block's shortest bench at eight crossings
outside the locked corners: ss_1v98_m40, ff_1v62_125, sf and fs at 1.62 V and both
temperature ends, ss_1v62_m40 with low resistors and capacitors, ff_1v98_125 with high ones.
Every row met at all eight; the worst of each (own `signoff sim --corner` runs, schematic):

| figure | worst | corner |
|---|---|---|
| comparator decision | 0.75 ns | fs_1v62_m40 |
| switch Ron | 406 ohm | fs_1v62_125 |
| switch flatness | 8.0 % | ss_1v62_m40, low passives |
| boosted VGS | 1.77 V | ss_1v98_m40 |
| start-up | 215 ns | sf_1v62_m40 |
| dm phase margin | 74.8 deg | sf_1v62_m40 |
| tail headroom | 242 mV | sf_1v62_m40 |
| cm phase margin | 71.1 deg | ss_1v62_m40, low passives |
| input-pair headroom | 392 mV | ff_1v62_125 |
| tap error | 0.048 mV | ss_1v62_m40, low passives |
| ladder current | 1.91 uA | ss_1v62_m40, low passives |
| flash trip points | 5.1 to 23.6 mV | the eight |
| stage-1 residue [m] | 0.041 % | ff_1v62_125 |

- [m] 0.031 to 0.041 % over the eight, cells of commit af030d7.

## 4 Commands

The two main commands:

- `make typical`: builds the cell netlists, the logic and stage 1's layout, then runs the
  whole converter on transistors at tt_1v80_27: the slow ramp (`ramp`, four segments of 90
  cycles) and the wake from power-down (`wake`, four runs), side by side on 8 cores. About an
  hour: the ramp alone took 44 minutes of wall (own run, 28.5 CPU-s a cycle); not timed whole.
- `make test`: pytest (the measurement code against cases of known answer in `tests/cases/`),
  then `signoff run` whole on each configuration in `signoff/` (`balsa_pipe.toml`, kind
  models; `stage1.toml`, kind analog), the two side by side.

Every target that runs Python first checks the packages of requirements.txt (`make pydeps`),
installs a missing one, and stops naming it when it cannot be had. The others:

- `make model CORNER=ss_1v62_125`: the model bench and the ramp with `agree_lsb` at one corner
  (about 200 core-minutes, own runs)
- `make corners`: the ramp at the four other corners, stage 1's residue with mismatch
- `make crossed`: each block's shortest bench at the crossed corners
- `make capture`: one whole-converter run with the flow's kit-cell logic on changing codes
  (about 20 minutes)
- `make core`: stage 1 drawn, then `signoff run signoff/stage1.toml`
- `make datasheet RUN=build/signoff RUN_NAME="CI run of commit ..."`: docs/datasheet.md and
  docs/plots/*.png from that run
- `make layout-png`: docs/stage1_layout.png and docs/stage1_mdac.png

## 5 Tools

The tools the project needs, on this machine's image:

| tool | use |
|---|---|
| `signoff` | sign-off command; its last line is the verdict, and only **SIGNOFF PASS** is signed off |
| xschem | leaf-cell netlists |
| ngspice 45 | every bench, with d_cosim and Icarus's libvvp |
| Magic, netgen, KLayout | stage 1's layout, DRC, LVS, extraction |
| Yosys (read_slang), Icarus Verilog | the logic, its benches, the model |
| OpenROAD-flow-scripts (`$FLOW_HOME`) | the logic's flow |
| GNU make | the targets of section 4 |
| Python 3.11 | numpy, scipy, pytest, matplotlib, klayout (requirements.txt) |

The kit is `$PDK_ROOT/sky130A`.

## 6 Tree

The sources, one block a file:

```
cells/       xschem leaf cells: ota, mdac (stage 1), mdac_tg (stages 2-6), bootsw, comparator,
             srlatch, stagelogic, clkgen, bias, ladder
spice/       hand-written levels: stage.spice (stage, stage_tg), flash.spice, balsa_pipe.spice
layout/      stage1.tcl (Magic: stage 1 and its leaves), plot.py (the layout PNG)
rtl/         balsa_logic.sv; its d_cosim wrapper; flownet.tcl and cells2spice.py (the kit-cell
             netlist from the flow's final netlist)
model/       real-number model: balsa_stage.sv, balsa_flash.sv, balsa_model.sv, its test top;
             run.py (runs it); fit.py (its fit from stage decks)
flow/        the logic's stock OpenROAD flow: config.mk, constraint.sdc, run.sh; delays.sp
benches/     one bench a file: ramp, wake, sine, model, logic, flow, capture (commands); residue,
             stage1_residue, flash, loop, startup, headroom, switch, taps, comparator, offset
             (decks); logic_tb.sv, logic_drive.sv, logic_model_tb.sv, logic_reset_tb.sv
balsa/       Python: codes, missing codes, DNL, INL, SNDR, wake cycles, trip points, stray
             samples; flow reports (flowrep.py); deck writer and run slots (deck.py); trust
             check (trust.py)
signoff/     balsa_pipe.toml, stage1.toml, the locked limits copies, pending
corners/     corners.toml (mismatch, capture), crossed.toml (crossed corners)
tests/       pytest; cases/ (written here, with their generators), faults/ (planted faults)
docs/        datasheet.md and plots/ (generated by datasheet.py), review.md, failures.md,
             stage1_layout.md and its PNGs
requirements.txt  the Python packages
.ci/run      CI
```

## 7 CI time

The CI run of commit 96fe5c1 (`.ci/run` on a clean clone with an empty HOME, 8 cores,
2026-12-22) took 3,880 s (65 minutes) and 520 core-minutes, against the plan's aim of 240
(pending `ci-budget`): build about 2 minutes; `signoff run signoff/balsa_pipe.toml` SIGNOFF OPEN
(spec check 3,524 s, five planted faults 258 s); `signoff run signoff/stage1.toml` SIGNOFF PASS.
Core-minutes are the sum of each run's ngspice analysis time (the last "Total analysis time" of
each ngspice log), bench by bench:

| configuration | bench | corners (runs) | core-minutes | a corner |
|---|---|---|---|---|
| balsa_pipe | wake | 5 (four ngspice runs each) | 305.3 [t] | 37.3 to 89.9 |
| balsa_pipe | model (fit and model) | 5 (45: nominal and 8 mismatch samples) | 77.8 | 12.3 to 18.6 |
| stage1 | stage1_residue (extracted, 14 samples) | 5 | 50.2 | 9.3 to 12.0 |
| balsa_pipe | sine | 1 (four runs of 27 cycles) | 37.8 | 37.8 |
| balsa_pipe | residue | 5 | 28.4 | 4.9 to 7.5 |
| balsa_pipe | flash | 5 | 20.6 | 3.5 to 4.5 |
| balsa_pipe | flow, logic, comparator, headroom, loop, offset, startup, switch, taps | once or 5 | not counted [u] | |
| stage1 | DRC, LVS, extraction, layout fault | once | | |

- [t] runs C at ff_1v98_125 and ss_1v62_m40 ran again at chgtol = 1e-16 (59 core-minutes):
  the lost-state check found a state lost at the first setting (docs/failures.md).
- [u] their decks print no analysis time; the flow's tools (OpenROAD, two cores) are not
  ngspice.
- The CI run of commit 9a07f21 took 4,740 s and 572 core-minutes (wake 346, model 87), with the
  same schematic cells and decks, stage 1's earlier layout and 13-sample bench; the CI run of
  commit 35838f9 took 3,887 s and 646 core-minutes (wake 344, model 153), before the model's fit
  took the project's settings (docs/failures.md).
- The ramp is not in CI: 113 core-minutes and about 30 minutes of wall at ss_1v62_m40 at the
  project's settings (own run, commit 9a07f21, beside a CI run); 340 to 380 core-minutes at
  chgtol = 1e-16 (own runs, tt_1v80_27 and ss_1v62_125, cells of commit e5688f4).
