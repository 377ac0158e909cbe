# balsa-pipe

An 8-bit, 3 MS/s pipeline ADC macro on SKY130 (sky130A) for a power-pulsed calorimeter readout
chip: one converter beside each channel, one sample per bunch (330 ns apart) through a 1 ms train,
asleep through the 200 ms pause, awake again within ten clock cycles. Six 1.5-bit stages with
redundancy and a 2-bit flash, digital correction, full scale 1 V peak-to-peak differential,
1.62 to 1.98 V, -40 to 125 C. The requirements are in the specification, its locked limits in
`signoff/balsa_pipe.limits.toml`.

State: every block is a transistor-level schematic; stage 1 is also drawn in Magic and extracted
(`make core`, docs/stage1_layout.md). The real-number model (model/: six stage instances and the
flash in SystemVerilog, run in Icarus with rtl/balsa_logic.sv itself) is fitted at each corner and
mismatch sample from short stage benches (model/fit.py) and judges the specification's SNDR, DNL
and missing-code rows; the logic has its self-checking bench, its reset test and the kit's stock
OpenROAD flow (flow/), whose final netlist is the kit-cell logic of the wake bench; `make
datasheet` writes docs/datasheet.md from a named run. Every whole-converter run is checked for
trust: ngspice can end a time step with a latch or flip-flop in its other state and nothing
driving it, at gear's default and at chgtol = 1e-16 alike (docs/failures.md, R-12), so each run
lists every such change (balsa/trust.py) and is run again at the next setting when it finds one:
gear with a largest time step of 2 ns first (no such change in eight own runs of the wake's decks),
then gear at chgtol = 1e-16 (balsa/deck.py, SETTINGS); a run with one at both fails its bench. The
wake and sine print the settings tried. The model's fit runs its stage decks at gear with
chgtol = 1e-16, without that check yet (pending `latch-keepers`).
`signoff/pending` lists all that is open, among it the whole-converter ramp (and with it the
model's agreement with the transistors), which costs more than CI's budget. Its own runs at
chgtol = 1e-16 on the cells of commit e5688f4 read every code with no stray sample, and the model
fitted in the same run agrees with every sample within 1 LSB, at tt_1v80_27 and at ss_1v62_125
(`make model CORNER=ss_1v62_125`). At ss_1v62_m40 and ff_1v98_125 the ramp read every code at
gear's default (own runs, cells of commit af030d7).

## Block diagram

```
 VINP/VINN -> stage1 -> stage2 -> ... -> stage6 -> flash (3 comparators + latches)
               |2b       |2b               |2b       |3b thermometer
               +---------+--- balsa_logic (SystemVerilog) --> DOUT[7:0], DVALID, WAKE
 CLK, PD -> clkgen -> P1 P1E P2 P2E (+bars), CLKC1 (odd stages, flash), CLKC2 (even), DL1, DL2, CLKL
 PD -> bias (beta multiplier, level-sensing start-up) -> IB1..IB6, VICM, BIASOK
 VREFP/VREFN -> ladder (res_high_po, 8 segments) -> +-125 mV, +-250 mV, 0 threshold pairs
```

A stage is an OTA (folded cascode, PMOS lvt input pair, switched-capacitor CMFB with a WAKE
preset), a flip-around MDAC (Cs = Cf = 200 fF MIM, bottom-plate sampling), two StrongARM
comparators with signal and threshold pairs and raw outputs, and the stage logic that freezes the
decision and holds the code until the next one (no DAC switch closes before a decision or the
deadline). Stage 1 samples the input through a bootstrapped switch (cells/bootsw.sch, DR-9);
stages 2 to 6 sample the held residue through lvt transmission gates (cells/mdac_tg.sch: the
bootstrapped switch disturbed their comparators' decision there, docs/failures.md). The flash
(spice/flash.spice) is three of the same comparators, each with a latch cell (cells/srlatch.sch)
that holds its decision, and stage 6 carries a next stage's sampling capacitors as its load, like
stages 1 to 5, so that the comparators' strobes do not pull its output's common mode away from the
thresholds'.

The ten-cycle wake from full power-down: a level-sensing start-up with BIASOK, the WAKE preset of
every CMFB capacitor, glitch-free gating of CLK by PD at the clock generator's first gate, and a
DVALID count taken from the cycle-by-cycle timeline (five rising edges after the PD-release
synchroniser).

## Results

Figures from the schematic unless the row says extracted (stage 1 drawn), model or logic. "CI" is
the CI run named in the CI time table below; "own" names an own `signoff sim` run outside CI at
the corner given. "Worst" is the worst of the five locked corners. The model's figures come from
its fit at the same corner and sample in the same run; under mismatch the fit leaves out the
input switch's distortion (not what mismatch moves), so those samples' SNDR reads 0.1 to 0.3 dB
above the nominal run's, which the sndr row judges.

| figure | limit | tt_1v80_27 | worst corner | source | run |
|---|---|---|---|---|---|
| wake from PD to the first valid code (wake.wake_cycles) | <= 10 cycles | 7.502 cycles | 7.752 (ss_1v62_125); 7.502 at the four others, every DVALID code of the 20 runs its input's ideal code or 1 LSB from it, every run trusted at the first setting (gear, largest step 2 ns; balsa/trust.py). The 99 of the CI run of commit ea4f5ab at ff_1v98_125 was a simulation error at chgtol = 1e-16: five flip-flops of the logic flipped 0.66 ns before their clock edge (docs/failures.md) | schematic | CI run of commit 35838f9 |
| active power (wake.active_mw) | <= 4 mW at tt | 1.338 mW | (tt only) | schematic | CI run of commit 35838f9 |
| power-down current (wake.pd_ua) | <= 10 uA at ff_1v98_125 | 0.0095 uA | 0.4596 uA at ff_1v98_125, the binding row; the stretch row (<= 2 uA at every corner) met: 0.0073 to 0.0411 uA at the three others (25.27 uA at ss_1v62_125 before the held flip-flops' initial conditions and the flow's hold cells without the three delay cells that leak in the kit's ss models, docs/failures.md) | schematic, wake run C | CI run of commit 35838f9 |
| stage-1 residue error (residue.err_pct) | <= 0.2 % FS | 0.0313 % | 0.039 % (ff_1v98_125); WAKE now driven as the logic drives it | schematic | CI |
| stage-1 residue error, drawn stage (stage1_residue.err_pct) | <= 0.2 % FS | 0.1671 % | 0.198 % (ff_1v98_m40); 0.144 % at ss_1v62_125; stage 2, the load, is stage_tg as in the converter | extracted | CI (signoff/stage1.toml: SIGNOFF PASS) |
| flash trip points on stage 6's residue (flash.flash_err_mv, own row) | <= 30 mV | 19.2 mV | 25.5 mV (ff_1v98_m40); 11.1 to 17.8 mV at the three others; 5.1 to 23.6 mV at the eight crossed corners (own) | schematic | CI; crossed corners own `signoff sim` |
| sine -1 dBFS at 1.373 MHz, 64 samples (sine.sndr_db, own row, DR-1) | >= 45 dB | 48.8 dB (47.34 with the first cut's flash) | (tt only) | schematic, four 27-cycle runs side by side (the one 75-cycle run's codes sample for sample, own runs) | CI run of commit 35838f9 |
| slow ramp, missing codes (ramp.missing_codes, function rows) | 0 | 0: every code read by the coarse ramp (0.8 LSB a sample), no stray sample, at gear with chgtol = 1e-16 (R-12; at gear's default the same ramp had two stray samples at code 151's place and two 2 LSB low, docs/failures.md) | 0 at ss_1v62_125 (`make model`, chgtol = 1e-16); 0 at ss_1v62_m40 and ff_1v98_125 (own runs at gear's default, cells of commit af030d7); not run at ff_1v98_m40 | schematic | own `signoff sim` of the ramp at tt_1v80_27 (BALSA_RAMP=run) and `make model CORNER=ss_1v62_125`, the cells of commit e5688f4 (as ac72b24), 2026-12-21: 56 to 63 CPU-s a cycle with eight runs on the machine, about 95 minutes a segment; not in CI (pending) |
| OTA differential loop phase margin (loop.dm_pm_deg, biased from the bias cell) | >= 60 deg | 76.46 deg | 75.06 deg (ff_1v98_m40) | schematic | CI |
| OTA common-mode loop phase margin (loop.cm_pm_deg) | >= 45 deg | 75.38 deg | 70 deg (ss_1v62_m40) | schematic | CI |
| bias start-up to 1 % (startup.settle_ns) | <= 1000 ns | 140.7 ns | 240.5 ns (ss_1v62_m40) | schematic | CI |
| OTA tail headroom over Vdsat (headroom.tail_margin_mv, own row, DR-10) | >= 50 mV | 324.3 mV | 238.7 mV (ss_1v62_m40) | schematic | CI |
| threshold taps, largest error (taps.tap_err_mv, own row, DR-3) | <= 1 mV | 0.03896 mV | 0.04628 mV (ff_1v98_m40) | schematic | CI |
| ladder current (taps.ladder_ua, own row, DR-2) | <= 2 uA | 1.559 uA | 1.851 uA (ff_1v98_m40) | schematic | CI |
| comparator decision at 95 mV (comparator.decide_ns, own row) | <= 10 ns | 0.4169 ns | 0.6614 ns (ss_1v62_m40) | schematic | CI |
| comparator offset, each of 8 samples (offset.offset_mv, own row) | within +-30 mV | -17.6 to 11.2 mV | -21.1 to 13.1 mV (ss_1v62_m40) | schematic | CI |
| comparator offset sigma, 30 samples (own row, the plan's budget) | <= 10 mV | 11.0 mV | 11.8 mV (ss_1v62_m40): not met, pending | schematic | CI |
| stage-1 input switch Ron (switch.ron_max_ohm, own row, DR-9) | <= 1 kOhm | 259.4 ohm | 419 ohm (ss_1v62_125) | schematic | CI |
| stage-1 input switch flatness (switch.ron_flat_pct, own row, DR-9) | <= 20 % | 4.641 % | 7.207 % (ss_1v62_125) | schematic | CI |
| boosted switch's largest VGS, VGD (switch.boot_vgs_max_v, own row, R-4) | <= 1.98 V | 1.58 V | 1.707 V (ff_1v98_m40) | schematic | CI |
| stage-1 residue with mismatch, 8 samples (own row, `make corners`) | <= 0.2 % FS | 0.07 to 1.21 % | 0.09 to 1.16 % (ss_1v62_m40): not met, the stage's common offset; 0.065 % without it | schematic | own, --samples 8 |
| SNDR, -1 dBFS at 1.5085 MHz, 4096 samples (model.sndr_db) | >= 45 dB (stretch 47) | 48.42 dB | 48.28 dB (ff_1v98_125); 48.28 to 48.53 dB over the five corners, nominal | model, fitted at each corner from the schematic | CI |
| DNL with mismatch, slow ramp of 32 hits a code (model.dnl_lsb) | <= 0.5 LSB, 8 samples a corner | 0.128 to 0.253 LSB | 0.2528 LSB (tt_1v80_27 sample 6); 0.1275 to 0.2528 over the 40 samples | model with mismatch, each stage and the flash its own draw | CI |
| missing codes with mismatch (model.missing_codes) | 0, 8 samples a corner | 0 | 0 in all 40 samples | model with mismatch | CI |
| model against transistors (ramp.agree_lsb) | <= 1 LSB | 1 (attempt 2, chgtol = 1e-16; attempt 1 at gear's default read 25, from five samples a code latch's one-step flip made wrong, R-12) | 1 at ss_1v62_125 (`make model`); not run at the three others | model fitted in the same run, against the schematic | own `signoff sim` of the ramp, as above |
| logic bench, failed checks (logic.failures) | 0 | 0 (45,121 checks, own run; every stage combination at its latency, both capture edges, DVALID at every PD phase, PD pulses, DR-6) | (runs once) | logic (Icarus) | CI |
| logic outputs unknown after reset (logic.unknowns) | 0 | 0 | (runs once) | logic (Icarus) | CI |
| logic setup slack, slow and fast Liberty with 5 % derate (flow.setup_slack_ns) | >= 0 ns | 115.749 ns | (the flow times ss_n40C_1v60 and ff_n40C_1v95) | logic (OpenROAD flow, routed) | CI |
| logic hold slack (flow.hold_slack_ns) | >= 0 ns | 0.1906 ns | | logic (OpenROAD flow, routed) | CI |
| logic routing violations (flow.route_violations) | 0 | 0 | | logic (OpenROAD flow) | CI |
| the flow's kit-cell logic capturing changing codes (capture.capture_errors, own row, `make capture`) | 0 | 0: a 16-sample staircase of 14 LSB a cycle, every DVALID code its input's ideal code, on the flow's netlist of commit 2373c22 (hold cells clkdlybuf4s25; 90 CPU-s a cycle beside a CI run, 23 cycles); 0 also on the former netlist (commit 4c92998, 54 CPU-s a cycle) | (tt only) | schematic, the logic as the flow's final netlist | own `signoff sim` of corners/corners.toml; its failing case (the logic fault logic_stage3_align on a patched copy, the flow rerun) read 9, on the former netlist |

Crossed corners (the issue "Crossed corners"; `make crossed`, corners/crossed.toml, own
`signoff sim` runs outside CI, schematic, at ss_1v98_m40, ff_1v62_125, sf and fs at 1.62 V and
both temperature ends, ss_1v62_m40 with low resistors and capacitors and ff_1v98_125 with high
ones): every row of the comparator, taps, switch, startup, loop and headroom benches met at all
eight. Worst of each: comparator decision 0.75 ns (fs_1v62_m40), switch Ron 406 ohm
(fs_1v62_125) and spread 8.0 % (ss_1v62_m40 with low passives), boosted VGS 1.77 V (ss_1v98_m40),
start-up 215 ns, dm margin 74.8 deg and tail headroom 242 mV (sf_1v62_m40), cm margin 71.1 deg
(ss_1v62_m40 with low passives), input-pair headroom 392 mV (ff_1v62_125), tap error 0.048 mV and
ladder current 1.91 uA (ss_1v62_m40 with low passives). The residue bench (stage 1 with the
clock generator, its stage logic and stage 2 as its load) first met its 0.2 % at six of them and
missed it at ff_1v62_125 (0.406 %) and fs_1v62_125 (0.392 %), from its first judged sample alone
(own runs, cells of commit 645f3bf): the bench held WAKE low from power-up, so the OTAs' CMFB
started without the preset the logic gives it (docs/failures.md). With WAKE driven as the logic
drives it, the bench met the row at all eight crossings: 0.031 to 0.041 % (worst ff_1v62_125; own
`signoff sim --corner` of each, schematic, the cells of commit af030d7). What failed at the crossed
corners: that residue case only, and it was the bench's.

## Using it

Tools the project needs, on this machine's image: `signoff` (the project's sign-off command; its
last line is the verdict, and only **SIGNOFF PASS** is signed off), xschem, ngspice 45 (with
d_cosim and Icarus's libvvp), Magic, netgen and KLayout (stage 1's layout), Yosys (with
read_slang), Icarus Verilog, OpenROAD-flow-scripts (`$FLOW_HOME`, the logic's flow), GNU make, and
Python 3 with numpy, scipy, pytest and matplotlib (`.ci/run` installs the Python packages). The kit
is `$PDK_ROOT/sky130A`.

- Main job: `make typical` builds the cell netlists, the logic and stage 1's layout, then runs the
  whole converter on transistors at tt_1v80_27: the slow ramp (`ramp`, four segments of 90
  cycles) and the wake from power-down (`wake`, four runs), side by side on 8 cores. The ramp
  alone took 44 minutes of wall time at tt_1v80_27 (own run, 28.5 CPU-s a cycle, its four
  segments side by side), so `make typical` should take about an hour, not the plan's 15
  minutes; it was not timed whole (this form, ramp and wake in one `signoff sim`, has not been
  run), nor has `make corners` (the ramps at ss_1v62_m40 and ff_1v98_125 ran as one own
  `signoff sim` of the same form, about an hour for the two).
- Tests: `make test` runs pytest (the measurement code against cases of known answer in
  `tests/cases/`), then `signoff run` whole on each configuration in `signoff/`
  (`balsa_pipe.toml`, kind models; `stage1.toml`, kind analog, the drawn stage), the two side by
  side, each one's output printed when both have ended.
- `make model CORNER=ss_1v62_125` runs the model bench (the fit from the stage cells at that
  corner, then the model's SNDR, DNL and missing codes) and the whole-converter ramp with the
  model's agreement (`agree_lsb`) at that corner, and prints their figures; the ramp costs about
  200 core-minutes (own runs), so it is not in CI.
- `make datasheet RUN=build/signoff RUN_NAME="CI run of commit ..."` writes docs/datasheet.md and
  docs/plots/*.png from the figures and run folders of that run (docs/datasheet.py).
- `make core` draws stage 1 and runs `signoff run signoff/stage1.toml` (DRC, LVS, extraction,
  extracted residue, the layout fault).
- `make capture` runs the whole converter once with the flow's kit-cell logic on a staircase of
  changing codes (benches/capture.py, about 20 minutes); not in CI.
- `make corners` runs the ramp at the four other corners and stage 1's residue with mismatch
  (corners/corners.toml); `make crossed` runs each block's shortest bench at the crossed corners.
  Neither is in CI.

## Tree

```
cells/       xschem leaf cells: ota, mdac (stage 1), mdac_tg (stages 2-6), bootsw, comparator,
             srlatch, stagelogic, clkgen, bias, ladder
spice/       hand-written levels: stage.spice (stage, stage_tg), flash.spice, balsa_pipe.spice
layout/      stage1.tcl (Magic: stage 1 and its leaves), plot.py (the layout PNG)
rtl/         balsa_logic.sv; its d_cosim wrapper; flownet.tcl and cells2spice.py (the kit-cell
             netlist from the flow's final netlist)
model/       the real-number model: balsa_stage.sv, balsa_flash.sv, balsa_model.sv (with
             rtl/balsa_logic.sv), its test top; run.py (runs it); fit.py (its fit from stage decks)
flow/        the logic's stock OpenROAD flow: config.mk, constraint.sdc, run.sh; delays.sp (the
             code bits' measured delays that the SDC's input constraints come from)
benches/     one bench a file: ramp, wake, sine, model, logic, flow (commands); residue,
             stage1_residue, flash, loop, startup, headroom, switch, taps, comparator, offset
             (decks); logic_tb.sv, logic_drive.sv, logic_model_tb.sv, logic_reset_tb.sv
balsa/       Python: waveforms to codes, missing codes, DNL, INL, SNDR, wake cycles and code check,
             trip points and stray ramp samples; the flow's reports (flowrep.py); the deck
             writer with its settings and the run slots (deck.py); the trust check (trust.py)
signoff/     balsa_pipe.toml, stage1.toml, the locked limits copy, pending
corners/     corners.toml (mismatch run), crossed.toml (crossed corners): `make corners`, `make crossed`
tests/       pytest; cases/ (written here, with their generator), faults/ (planted faults and the
             benches' failing cases)
docs/        datasheet.md with plots/ (generated by datasheet.py), review.md (design-review table),
             failures.md, stage1_layout.md and its PNGs
.ci/run      CI
```

## CI time

The CI run of commit 35838f9 (`.ci/run` on a clean clone with an empty HOME, this machine's 8
cores, 2026-12-21) took 3,887 s (65 minutes) and ended green: `signoff run signoff/balsa_pipe.toml`
SIGNOFF OPEN (everything that failed is in signoff/pending: the ramp rows, not run for cost, and
the comparator's offset sigma; its spec check 3,441 s, its four planted faults caught in 305 s),
`signoff run signoff/stage1.toml` SIGNOFF PASS, the two side by side, after a build of about 3
minutes. Every whole-converter run was trusted at the first setting (gear, largest step 2 ns; no
latch or flip-flop changed with nothing driving it). Core-minutes (the sum of each run's ngspice
analysis times; for the model bench its fit's simulations): 646 in all, against the plan's aim
of 240 (pending `ci-budget`). Before it, the CI run of commit c5bd22f (the trust check, the sine
as one 75-cycle run) took 6,063 s and 701 core-minutes: the sine, started when the model's 45
runs were under way, was CI's last bench, alone for its last 25 minutes; split in four runs it
took 7.4 minutes of wall. The CI run of commit ea4f5ab (run C at chgtol = 1e-16) took 109
minutes and ended red on the wake row.

| configuration | bench | corners (runs) | core-minutes a corner | wall a corner (min) |
|---|---|---|---|---|
| balsa_pipe | wake | 5 (5, four ngspice runs each) | 51.7 to 83.3 | 30.7 to 55.9 |
| balsa_pipe | model (fit and model) | 5 (45: nominal and 8 mismatch samples) | 20.1 to 41.9 | 4.7 to 6.6 a run |
| balsa_pipe | residue | 5 (5) | 6.9 to 9.2 | 6.9 to 9.3 |
| balsa_pipe | sine | 1 (four runs of 27 cycles) | 29.0 | 7.4 |
| balsa_pipe | flash | 5 (5) | 2.7 to 4.1 | 2.7 to 4.1 |
| balsa_pipe | flow (OpenROAD, two cores), logic (Icarus), comparator, headroom, loop, offset (60 runs), startup, switch, taps | once or 5 | under 0.1 each (the flow's tools not counted) | 0.0 to 2.1 |
| stage1 | stage1_residue (extracted) | 5 (5) | 11.7 to 15.9 | 11.8 to 16.1 |
| stage1 | DRC, LVS, extraction, layout fault | once | | about 1.5 |
| balsa_pipe | ramp | not run in CI (cost): own runs, 360 cycles in four segments at gear with chgtol = 1e-16, 56 to 63 CPU-s a cycle with eight runs on the machine (tt_1v80_27 and ss_1v62_125, cells of commit e5688f4; 28 to 36 at gear's default, cells of commit af030d7) | about 340 to 380 (own runs) | 92 to 95 |

Wake run C (the kit-cell logic) in that run: 76 to 105 CPU-s a cycle under CI's load, against 49
to 65 for the same decks with three to eight runs on the machine (own runs); runs A, B and D 31
to 43. The earlier per-run table below is from the CI run of commit ac72b24 (gear at its default
step, before the trust check).

| bench | corner | CPU-s a cycle | time points a cycle (accepted + rejected) |
|---|---|---|---|
| wake A (cosim logic) | tt_1v80_27 | 27.3 | 348 + 149 |
| wake B (cosim logic) | tt_1v80_27 | 29.6 | 352 + 148 |
| wake C (cells logic, the flow's netlist) | tt_1v80_27 | 64.8 | 347 + 146 |
| wake D (cosim logic) | tt_1v80_27 | 26.4 | 379 + 162 |
| wake A (cosim logic) | ss_1v62_125 | 32.8 | 328 + 135 |
| wake C (cells logic) | ss_1v62_125 | 64.0 | 330 + 133 |
| wake A (cosim logic) | ss_1v62_m40 | 39.2 | 393 + 167 |
| wake C (cells logic) | ss_1v62_m40 | 83.6 | 368 + 150 |
| wake A (cosim logic) | ff_1v98_125 | 32.8 | 327 + 131 |
| wake C (cells logic) | ff_1v98_125 | 67.3 | 334 + 139 |
| wake A (cosim logic) | ff_1v98_m40 | 40.4 | 390 + 166 |
| wake C (cells logic) | ff_1v98_m40 | 97.4 | 396 + 163 |

(Runs B and D at the four other corners: 26 to 47 CPU-s a cycle; command.log of each wake run.)
The same run, bench by bench:

| configuration | bench | corners (runs) | core-minutes a corner | wall a corner (min) |
|---|---|---|---|---|
| balsa_pipe | wake | 5 (5, four ngspice runs each) | 45.8 to 76.0 | 25.4 to 46.5 |
| balsa_pipe | model (fit and model) | 5 (45: nominal and 8 mismatch samples) | 25.9 to 38.3 (2.5 to 3.6 a run) | 4.4 to 5.6 a run |
| balsa_pipe | residue | 5 (5) | 5.3 to 7.4 | 5.3 to 7.4 |
| balsa_pipe | sine | 1 (1) | 21.4 | 21.5 |
| balsa_pipe | flash | 5 (5) | 2.9 to 4.5 | 2.9 to 4.5 |
| balsa_pipe | flow (OpenROAD, two cores) | once | 148 CPU-s of the flow's tools | 1.8 |
| balsa_pipe | logic (Icarus) | once | about 4 CPU-s | 0.1 |
| balsa_pipe | comparator, headroom, loop, offset (60 runs), startup, switch, taps | 5 (or 2) | under 0.1 each | 0.0 to 0.6 |
| stage1 | stage1_residue (extracted) | 5 (5) | 9.7 to 12.0 | 9.8 to 12.1 |
| stage1 | DRC, LVS, extraction, layout fault | once | | about 1 |
| balsa_pipe | ramp | refused in CI (not run); own runs: 360 cycles in four segments at gear with chgtol = 1e-16, 56 to 63 CPU-s a cycle with eight runs on the machine (tt_1v80_27 and ss_1v62_125, cells of commit e5688f4; 28 to 36 at gear's default, cells of commit af030d7) | about 340 to 380 (own runs) | 92 to 95 |

The scheduler of `signoff run` takes the benches in the order of the rows, the locked file's
first. In that run the wake and the residue started at once, the model's 45 runs from 6 minutes in, and the
sine, the first row of the project's own, only 47 minutes in, and was the last to end (21.5
minutes, beside the short benches that started with it and, from 10 minutes in, an own ramp). The model's fit simulates only its short stage decks: 147 to 219
CPU-s a run (the six stages' residue steps 100 to 135, the comparators' search 11 to 16, the stage-1
sine 19 to 24 at the nominal runs only, the clock generator and .noise the rest).
