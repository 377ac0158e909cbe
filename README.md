# balsa-pipe

An 8-bit, 3 MS/s pipeline ADC macro on SKY130 (sky130A) for a power-pulsed calorimeter readout
chip: one converter beside each channel, one sample per bunch (330 ns apart) through a 1 ms train,
asleep through the 200 ms pause, awake again within ten clock cycles. Six 1.5-bit stages with
redundancy and a 2-bit flash, digital correction, full scale 1 V peak-to-peak differential,
1.62 to 1.98 V, -40 to 125 C. The requirements are in the specification, its locked limits in
`signoff/balsa_pipe.limits.toml`.

State: every block is a transistor-level schematic; stage 1 is also drawn in Magic and extracted
(`make core`, docs/stage1_layout.md). Every whole-converter deck integrates with ngspice's gear
method, the setting shown to keep the latches' states (docs/review.md, R-1). The real-number
model, the logic's own bench and flow, and the datasheet come in a later issue; `signoff/pending`
lists all that is open, among it the whole-converter ramp, which costs more than CI's budget. Its
own run at tt_1v80_27 reads every code but one since the flash got its load (spice/flash.spice,
docs/failures.md): the coarse ramp read 255 of the 256 codes, and two samples at code 151's place
read 160 and 127, a fault not traced yet.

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

Figures from the schematic unless the row says extracted (stage 1 drawn). "CI" is the CI run named
in the CI time table below; "own" names an own `signoff sim` run outside CI at the corner given.
"Worst" is the worst of the five locked corners. The model, logic and flow rows are not built yet.

| figure | limit | tt_1v80_27 | worst corner | source | run |
|---|---|---|---|---|---|
| wake from PD to the first valid code (wake.wake_cycles) | <= 10 cycles | 7.502 cycles | 7.752 cycles (ss_1v62_125); every DVALID code the ideal one | schematic | CI |
| active power (wake.active_mw) | <= 4 mW at tt | 1.335 mW | (tt only) | schematic | CI |
| power-down current (wake.pd_ua) | <= 10 uA at ff_1v98_125 | 0.0077 uA | 0.2711 uA (ff_1v98_125); 0.0061 to 0.0388 uA at the three other corners, so the stretch row (<= 2 uA at every corner) is met too | schematic | CI |
| stage-1 residue error (residue.err_pct) | <= 0.2 % FS | 0.0314 % | 0.0391 % (ff_1v98_125) | schematic | CI |
| stage-1 residue error, drawn stage (stage1_residue.err_pct) | <= 0.2 % FS | 0.1675 % | 0.1985 % (ff_1v98_m40); 0.144 % at ss_1v62_125; stage 2, the load, is stage_tg as in the converter | extracted | CI (signoff/stage1.toml: SIGNOFF PASS) |
| flash trip points on stage 6's residue (flash.flash_err_mv, own row) | <= 30 mV | 19.2 mV | 25.5 mV (ff_1v98_m40), 17.8 mV (ss_1v62_m40); 5.1 to 23.6 mV at the eight crossed corners | schematic | own `signoff sim` (CI figures below when run) |
| sine -1 dBFS at 1.373 MHz, 64 samples (sine.sndr_db, own row, DR-1) | >= 45 dB | 47.34 dB | (tt only) | schematic | CI |
| slow ramp, missing codes (ramp.missing_codes, function rows) | 0 | 1: the coarse ramp (0.8 LSB a sample) read 255 codes; at code 151's place two samples read 160 and 127, from a code latch of stage 2 flipped in one time step (a simulation fault, docs/failures.md), and the second look did not run (bench mended since). Not met, pending | 0 at ss_1v62_m40 and at ff_1v98_125: every code read by the coarse ramp, no stray sample; not run at ss_1v62_125 and ff_1v98_m40 | schematic | own `signoff sim` of the ramp (BALSA_RAMP=run, gear), this commit's cells: 44 minutes of wall time at tt (28.5 CPU-s a cycle), about 60 at the two others side by side (32 and 36 CPU-s a cycle) |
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
| SNDR, DNL, missing codes with mismatch (model rows) | >= 45 dB, 0.5 LSB, 0 | not built | | model | |
| model against transistors (ramp.agree_lsb) | <= 1 LSB | not built | | model | |
| logic bench, reset, slack, routing | | not built | | | |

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
`signoff sim --corner` of each, schematic, this commit's cells). What failed at the crossed
corners: that residue case only, and it was the bench's.

## Using it

Tools the project needs, on this machine's image: `signoff` (the project's sign-off command; its
last line is the verdict, and only **SIGNOFF PASS** is signed off), xschem, ngspice 45 (with
d_cosim and Icarus's libvvp), Magic, netgen and KLayout (stage 1's layout), Yosys (with
read_slang), Icarus Verilog, GNU make, and Python 3 with numpy, scipy and pytest (`.ci/run`
installs the Python packages). The kit is `$PDK_ROOT/sky130A`.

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
- `make core` draws stage 1 and runs `signoff run signoff/stage1.toml` (DRC, LVS, extraction,
  extracted residue, the layout fault).
- `make corners` runs the ramp at the four other corners and stage 1's residue with mismatch
  (corners/corners.toml); `make crossed` runs each block's shortest bench at the crossed corners.
  Neither is in CI.

## Tree

```
cells/       xschem leaf cells: ota, mdac (stage 1), mdac_tg (stages 2-6), bootsw, comparator,
             srlatch, stagelogic, clkgen, bias, ladder
spice/       hand-written levels: stage.spice (stage, stage_tg), flash.spice, balsa_pipe.spice
layout/      stage1.tcl (Magic: stage 1 and its leaves), plot.py (the layout PNG)
rtl/         balsa_logic.sv; its d_cosim wrapper; synth.tcl and cells2spice.py (kit-cell netlist)
benches/     one bench a file: ramp, wake, sine (commands); residue, stage1_residue, flash, loop,
             startup, headroom, switch, taps, comparator, offset (decks)
balsa/       Python: waveforms to codes, missing codes, DNL, SNDR, wake cycles and code check,
             trip points and stray ramp samples;
             the deck writer with the trusted setting and the run slots
signoff/     balsa_pipe.toml, stage1.toml, the locked limits copy, pending
corners/     corners.toml (mismatch run), crossed.toml (crossed corners): `make corners`, `make crossed`
tests/       pytest; cases/ (written here, with their generator), faults/ (planted faults and the
             benches' failing cases)
docs/        review.md (design-review table), failures.md, stage1_layout.md and its PNGs
.ci/run      CI
```

## CI time

Measured in the CI run of commit 645f3bf (`.ci/run` on a clean clone with an empty HOME, this
machine's 8 cores, 2026-12-20, no other work on the machine): `.ci/run` took 3,865 s (64 minutes)
and ended green: `signoff run signoff/balsa_pipe.toml` SIGNOFF OPEN (everything that failed is in
signoff/pending), `signoff run signoff/stage1.toml` SIGNOFF PASS, the two side by side
(`make test`). Core-minutes are the sum of each bench's ngspice analysis times, about 570 in all;
wall is from its first deck written to its last file written at that corner (the whole-converter
runs may wait for a slot). All under CI's load: eight runs at once cost about twice what one run
alone costs (own runs: 23 CPU-s a cycle alone), and with stage1.toml's runs beside them up to
four times (the wake's cosim runs 27 to 86 CPU-s a cycle in this run, 28 to 48 in the CI run of
commit 6e99809, where the configurations ran one after the other). The plan's budget (DR-13, R-1): a trusted cycle
<= 14 CPU-s, <= 360 ramp cycles a corner, CI <= 90 minutes with every row; missed (pending
`ci-budget`): the ramp is not in CI.

| bench | corner | CPU-s a cycle | time points a cycle (accepted + rejected) |
|---|---|---|---|
| wake A (cosim logic) | ff_1v98_125 | 27.9 | 328 + 131 |
| wake B (cosim logic) | ff_1v98_125 | 28.4 | 338 + 133 |
| wake C (cells logic) | ff_1v98_125 | 51.2 | 329 + 139 |
| wake D (cosim logic) | ff_1v98_125 | 26.8 | 364 + 151 |
| wake A (cosim logic) | ff_1v98_m40 | 85.9 | 393 + 167 |
| wake B (cosim logic) | ff_1v98_m40 | 47.0 | 403 + 173 |
| wake C (cells logic) | ff_1v98_m40 | 94.0 | 392 + 167 |
| wake D (cosim logic) | ff_1v98_m40 | 57.8 | 434 + 189 |
| wake A (cosim logic) | ss_1v62_125 | 54.0 | 332 + 135 |
| wake B (cosim logic) | ss_1v62_125 | 54.2 | 338 + 137 |
| wake C (cells logic) | ss_1v62_125 | 91.9 | 324 + 131 |
| wake D (cosim logic) | ss_1v62_125 | 41.4 | 363 + 148 |
| wake A (cosim logic) | ss_1v62_m40 | 66.5 | 395 + 167 |
| wake B (cosim logic) | ss_1v62_m40 | 66.3 | 398 + 167 |
| wake C (cells logic) | ss_1v62_m40 | 104.1 | 364 + 151 |
| wake D (cosim logic) | ss_1v62_m40 | 63.3 | 414 + 175 |
| wake A (cosim logic) | tt_1v80_27 | 30.7 | 350 + 148 |
| wake B (cosim logic) | tt_1v80_27 | 45.1 | 356 + 148 |
| wake C (cells logic) | tt_1v80_27 | 62.7 | 343 + 149 |
| wake D (cosim logic) | tt_1v80_27 | 35.6 | 386 + 164 |
| sine (cosim logic) | tt_1v80_27 | 32.6 | 404 + 176 |

| configuration | bench | corners (runs) | core-minutes a corner | wall a corner |
|---|---|---|---|---|
| balsa_pipe | wake | 5 (4 runs each) | 42 to 95 | 31 to 55 min (ff_1v98_125 and ff_1v98_m40 the longest) |
| balsa_pipe | sine | tt only (1) | 41 | 41 min |
| balsa_pipe | residue | 5 (1 each) | 10.6 to 15.3 | 11 to 15 min |
| balsa_pipe | comparator, loop, startup, switch, taps, headroom | 5 each | under 0.1 | under 2.5 min |
| balsa_pipe | offset | tt and ss_1v62_m40, 30 samples each | under 0.1 a sample | 2.3 and 3.0 min |
| balsa_pipe | ramp | refused in CI (not run); own run at tt_1v80_27: 360 cycles in four segments at 31.2 CPU-s a cycle (397 + 172 time points), four second looks of 16 to 17 cycles | about 220 (own run) | 56 min (own run, eight whole-converter runs on the machine) |
| stage1 | DRC, LVS, extraction, extracted residue at 5 corners, layout fault | 5 | 19 to 25 a corner (residue) | 28 min in all, beside balsa_pipe |

The whole-converter runs take machine-wide slots (balsa/deck.py), so the wake's twenty runs never
oversubscribe the cores; the sine, CI's longest single run, is first in the configuration and
may take one slot more, but in the run named signoff started it 23 minutes in, and it was the last
run to end (19:13 to 19:54): splitting it into two runs side by side would shorten CI by about 20
minutes. A ramp at one corner on the trusted setting adds about 220 core-minutes and 56 minutes of wall
time (own run at tt_1v80_27); with the rest of CI, about 570 core-minutes in the run named above,
that would bring CI to about 90 minutes at one corner and near its 120-minute limit at two, so the
ramp runs in `make typical` and `make corners`, not in CI.
