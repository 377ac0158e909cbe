# Review table

Each finding of the design review of the plan ("Design review of the balsa-pipe plan": one round
on the plan, before any circuit existed), and each case of its second review (the issue "Cases
from a second review of the plan"), with the run or test that shows its fix and the result now.
Every figure here is from the schematic: no block is drawn yet. "CI" is the `signoff run` in the CI run
of commit ceed89f (`.ci/run` on a clean clone, 2026-12-20), the run of the README's results table;
"own run" is a designer's deck outside the repository, named with its corner, whose result is
quoted and not rerun by CI.

## First review

| id | finding, in short | fix in the design | shown by | result now |
|---|---|---|---|---|
| DR-1 | one comparator strobe for stages deciding on opposite edges | CLKC1 (odd stages, flash) after P1E falls, CLKC2 (even) after P2E falls; odd codes captured on CLK rising, even on falling (rtl/balsa_logic.sv) | `ramp` at tt (CI); `sine` bench, -1 dBFS at 29/64 fs, 64 samples, tt (CI) | ramp: at least 1 missing code at tt in CI (code 38; 0 in an earlier run before the VICM revision), pending; sine 46.5 dB at tt |
| DR-2 | residue budget had no share for reference, injection, extraction; a 25 uA ladder moved the references | ladder 321 kOhm (1.56 uA at tt); 11 pF MIM on each reference pin at the top level | `residue` (err_pct, every corner, CI); `taps` (ladder_ua, every corner, CI) | err_pct 0.034 to 0.045 % FS over the five corners against 0.2 %; ladder current in the results table. The residue bench prints the total only, not each term of the budget: the split is not shown yet |
| DR-3 | thresholds written as taps gave +-250 mV and +-0.5 V | thresholds as differential tap pairs from an eight-segment string (cells/ladder.sch) | `taps` (tap_err_mv <= 1 mV, every corner, CI); planted fault `ladder_segment_length` | results table; the fault is caught when CI's faults check passes |
| DR-4 | the SR latch hid "not yet decided"; the DAC used the last sample's level | stage logic: DAC switches close only when both comparators decided or at the deadline DL, an undecided comparator reads "not past"; the frozen code drives both the DAC and the logic | `residue` at ss_1v62_m40 with +-0.40 V and +-1 mV about +-125 mV (CI); stage-logic check with a comparator held undecided (own run, all five corners) | residue 0.045 % at ss_1v62_m40; own run: DP/DM/DZ never before the later decision, deadline freezes with the undecided comparator read as 0 (1.8 ns after DL at tt) |
| DR-5 | the wake budget did not close | bias settles in parallel (<= 400 ns), WAKE from the logic one cycle after reset ends, ladder always on, DVALID after five rising edges | `wake`, PD at four clock phases, every corner (CI); `startup` (CI) | wake cycles and settle_ns in the results table |
| DR-6 | start-up only on a PD edge; power-up with PD low left the bias dead | level-sensing start-up; BIASOK holds the logic in reset and WAKE high | `startup`: supply ramps of 1 us and 1 ms with PD low (CI); `wake` run D powers up from zero with PD low | settle_ns 117 to 241 ns over the corners (CI); the logic bench's power-up from X is not built yet (pending) |
| DR-7 | settling budgeted at typical | OTA loop unity gain 22 to 32 MHz (GBW about 58 MHz at ss_1v62_125), gain >= 68 dB over the swing | `residue` and `loop` at both ss corners (CI) | residue 0.034 % (ss_1v62_125), 0.045 % (ss_1v62_m40); phase margins in the results table |
| DR-8 | the ramp compared the transistors with a model fitted elsewhere | the ramp bench is to fit the model itself at its corner | `ramp` (agree_lsb) | not built yet: the model comes in a later issue (pending) |
| DR-9 | mid-rail transmission gates nearly off at ss, 1.62 V, -40 C | lvt transmission gates; bootstrap the stage-1 input switch if it misses 1 kOhm and 20 % | `switch` (every corner, CI) | not met: 3.35 kOhm and 751 % at ss_1v62_m40, 893 ohm and 213 % at tt; the bootstrap is not built yet (pending, failures.md) |
| DR-10 | VICM had no source; tail headroom at the corners | VICM from a replica of the OTA's lvt input device at its current density (cells/bias.sch) | own run: the OTA cell biased from the bias cell, each device's vds and vdsat, five corners | tail margin over Vdsat 235 mV (ss_1v62_m40) to 471 mV (ff_1v98_125); input pair >= 551 mV. No committed bench shows it yet (pending) |
| DR-11 | the wake bench could pass falsely | four runs from VSS, VDDA, a PD-high operating point and after a full-scale input; inputs +-0.9 FS and about +-125 mV; 99 if any DVALID code is off by more than 1 LSB | `wake` (CI) | results table |
| DR-12 | PD current counted as leakage only | PD gates CLK at the clock generator's first gate; the wake bench runs the logic's synthesised kit-cell netlist | `wake` at ff_1v98_125, pd_ua (CI) | results table; the PD-switched header for the 2 uA stretch is not built (pending) |
| DR-13 | CI time | measured and kept in the README | README, CI time table | not met: the whole-converter ramp alone is 2 to 3 CPU-hours a corner, so CI runs it at tt only (pending) |

## Second review

| case | finding, in short | what was done | shown by | result now |
|---|---|---|---|---|
| 1 | stage codes cleared by the same CLK edge that captures them | each stage's code latches hold BH/BL from the freeze until the next CLKC rise, half a cycle after the capture edge; the flash comparators' SR latches hold each decision until the next one (cells/stagelogic.sch, cells/comparator.sch) | `ramp` at tt (CI), which reads the held codes through d_cosim; stage-logic check (own run) | fixed in the circuit; the flow's input constraints come with the flow (pending) |
| 2 | a power-down header would leave WAKE and DVALID undriven asleep | no header in this cut: the logic stays on VDDD, so WAKE stays driven high and DVALID low asleep; when the header comes for the 2 uA stretch, clamps on unswitched VDDD (WAKE high, DVALID and DOUT low) come with it | `wake` run C asleep (CI) | not built yet: the header and its clamps are pending |
