# balsa-pipe

An 8-bit, 3 MS/s pipeline ADC macro on SKY130 (sky130A) for a power-pulsed calorimeter readout
chip: one converter beside each channel, one sample per bunch (330 ns apart) through a 1 ms train,
asleep through the 200 ms pause, awake again within ten clock cycles. Six identical 1.5-bit stages
with redundancy and a 2-bit flash, digital correction, full scale 1 V peak-to-peak differential,
1.62 to 1.98 V, -40 to 125 C. The requirements are in the specification, its locked limits in
`signoff/balsa_pipe.limits.toml`.

This is the first cut: every block is a transistor-level schematic and the whole converter
converts at the typical corner. No block is drawn yet; the real-number model, the logic's own
bench and flow, and the datasheet come in later issues (`signoff/pending` lists all that is open).

## Block diagram

```
 VINP/VINN -> stage1 -> stage2 -> ... -> stage6 -> flash (3 comparators)
               |2b       |2b               |2b       |3b thermometer
               +---------+--- balsa_logic (SystemVerilog) --> DOUT[7:0], DVALID, WAKE
 CLK, PD -> clkgen -> P1 P1E P2 P2E (+bars), CLKC1 (odd stages, flash), CLKC2 (even), DL1, DL2, CLKL
 PD -> bias (beta multiplier, level-sensing start-up) -> IB1..IB6, VICM, BIASOK
 VREFP/VREFN -> ladder (res_high_po, 8 segments) -> +-125 mV, +-250 mV, 0 threshold pairs
```

A stage is an OTA (folded cascode, PMOS lvt input pair, switched-capacitor CMFB with a WAKE
preset), a flip-around MDAC (Cs = Cf = 200 fF MIM, bottom-plate sampling, lvt transmission
gates), two StrongARM comparators with signal and threshold pairs, and the stage logic that
freezes the decision and holds the code until the next one (no DAC switch closes before a
decision or the deadline).

The ten-cycle wake from full power-down: a level-sensing start-up with BIASOK, the WAKE preset of
every CMFB capacitor, glitch-free gating of CLK by PD at the clock generator's first gate, and a
DVALID count taken from the cycle-by-cycle timeline (five rising edges after the PD-release
synchroniser).

## Results

Every figure is from the schematic (no block is drawn yet) and was made by the CI run of commit
ceed89f (`.ci/run` on a clean clone, 2026-12-20), unless its row says otherwise. "Worst" is the
worst of the five corners the row is judged at. The model, logic and flow rows are not built yet.

| figure | limit | tt_1v80_27 | worst corner | source | run |
|---|---|---|---|---|---|
| wake from PD to the first valid code (wake.wake_cycles) | <= 10 cycles | 7.50 cycles | 99 at ff_1v98_125: DVALID never rises there (pending); 7.75 at ss_1v62_125 | schematic | CI ceed89f |
| stage-1 residue error (residue.err_pct) | <= 0.2 % FS | 0.036 % | 0.045 % (ss_1v62_m40) | schematic | CI ceed89f |
| active power (wake.active_mw) | <= 4 mW at tt | 1.34 mW | (tt only) | schematic | CI ceed89f |
| power-down current, supplies (wake.pd_ua) | <= 10 uA at ff_1v98_125 | 0.004 uA | 0.23 uA (ff_1v98_125) | schematic | CI ceed89f |
| slow ramp, missing codes (ramp.missing_codes) | 0 | at least 1 (code 38 never read; quarter 0 also read one stray 128): not met, pending. 0 in an earlier `signoff sim` run, before the VICM revision | not run at the other four corners in CI (pending) | schematic | CI ceed89f |
| sine -1 dBFS at 1.373 MHz, 64 samples (sine.sndr_db, own row, DR-1) | >= 45 dB | 46.5 dB | (tt only) | schematic | CI ceed89f |
| OTA differential loop phase margin (loop.dm_pm_deg) | >= 60 deg | 76.1 deg | 73.9 deg (ff_1v98_m40) | schematic | CI ceed89f |
| OTA common-mode loop phase margin (loop.cm_pm_deg) | >= 45 deg | 75.1 deg | 70.5 deg (ss_1v62_m40) | schematic | CI ceed89f |
| bias start-up to 1 % (startup.settle_ns) | <= 1000 ns | 141 ns | 241 ns (ss_1v62_m40) | schematic | CI ceed89f |
| threshold taps, largest error (taps.tap_err_mv, own row, DR-3) | <= 1 mV | 0.039 mV | 0.046 mV (ff_1v98_m40) | schematic | CI ceed89f |
| ladder current (taps.ladder_ua, own row, DR-2) | <= 2 uA | 1.56 uA | 1.85 uA (ff_1v98_m40) | schematic | CI ceed89f |
| comparator decision at 95 mV (comparator.decide_ns, own row) | <= 10 ns | 0.42 ns | 0.66 ns (ss_1v62_m40) | schematic | CI ceed89f |
| stage-1 input switch Ron (switch.ron_max_ohm, own row, DR-9) | <= 1 kOhm | 893 ohm | 3347 ohm (ss_1v62_m40): not met | schematic | CI ceed89f |
| stage-1 input switch flatness (switch.ron_flat_pct, own row, DR-9) | <= 20 % | 213 % | 751 % (ss_1v62_m40): not met | schematic | CI ceed89f |
| SNDR, DNL, missing codes with mismatch (model rows) | >= 45 dB, 0.5 LSB, 0 | not built | | model | |
| model against transistors (ramp.agree_lsb) | <= 1 LSB | not built | | model | |
| logic bench, reset, slack, routing | | not built | | | |

Other figures from the same run: residue 0.034 % (ss_1v62_125), 0.045 % (ff_1v98_125), 0.040 %
(ff_1v98_m40); VICM 0.36 to 0.85 V over the corners (startup bench); bias asleep 0.02 to 0.95 nA.

## Using it

Tools the project needs, on this machine's image: `signoff` (the project's sign-off command; its
last line is the verdict, and only **SIGNOFF PASS** is signed off), xschem, ngspice 45 (with
d_cosim and Icarus's libvvp), Yosys (with read_slang), Icarus Verilog, GNU make, and Python 3 with
numpy, scipy and pytest (`.ci/run` installs the Python packages). The kit is `$PDK_ROOT/sky130A`.

- Main job: `make typical` builds the cell netlists and the logic, then runs the whole converter
  on transistors at tt_1v80_27: the slow ramp (`ramp`) and the wake from power-down (`wake`).
- Tests: `make test` runs pytest (the measurement code against cases of known answer in
  `tests/cases/`), then `signoff run` whole on each configuration in `signoff/`.
- `make corners` runs the ramp at the four other corners (not in CI: see the CI time table).

## Tree

```
cells/       xschem leaf cells: ota, mdac, comparator, stagelogic, clkgen, bias, ladder
spice/       hand-written levels: stage.spice, balsa_pipe.spice
rtl/         balsa_logic.sv; its d_cosim wrapper; synth.tcl and cells2spice.py (kit-cell netlist)
benches/     one bench a file: ramp, wake, sine (commands), residue, loop, startup, switch, taps, comparator (decks)
balsa/       Python: waveforms to codes, missing codes, DNL, SNDR, wake cycles; deck writer
signoff/     balsa_pipe.toml, the locked limits copy, pending
tests/       pytest; cases/ (written here, with their generator), faults/ (planted faults)
docs/        review.md (design-review table), failures.md
.ci/run      CI
```

## CI time

Measured in the CI run of commit ceed89f on this machine's 8 cores (signoff runs up to eight
bench-corner runs at once, so every time below is under that load). Core-minutes are the sum of
each bench's ngspice runs; wall is from the first start to the last end of that bench at that
corner. The plan's budget (DR-13) is 200 core-minutes with no run over 20 minutes, and CI aims at
30 minutes: this first cut misses all three (signoff/pending, docs/review.md DR-13).

| bench | corners | core-minutes a corner | wall a corner | note |
|---|---|---|---|---|
| wake | all five | 35 to 48 | 35 to 48 min | four whole-converter runs one after another, kit-cell logic (about 4,300 MOS, 2 GB a run) |
| ramp | tt_1v80_27 only | about 290 (two quarters still running at 72 min) | over 72 min | four quarters side by side, 165 cycles each, 12 to 17 CPU-seconds a cycle |
| sine | tt_1v80_27 only | about 40 | about 40 min | 75 whole-converter cycles |
| residue | all five | 3.9 to 13.8 | the same | stages 1 and 2 with clocks and bias, 22 cycles |
| comparator, startup, loop, switch, taps | all five | under 1 each | under 1 | |

Whole of `.ci/run` (build, pytest, `signoff run`): over 77 minutes; the run was still going (two ramp quarters and the last wake run at ff_1v98_m40) when this was written. The ramp at the four other corners
would add about 2.5 CPU-hours each; it is `make corners`, outside CI.
