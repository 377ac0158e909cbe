# Review table

Each finding of the design review of the plan ("Design review of the balsa-pipe plan": one round
on the plan, before any circuit existed), each case of its second review ("Cases from a second
review of the plan"), and each finding of the review of the first cut (the same document,
"Review of the first cut"), with the run or test that shows its fix and the result now.
"CI" is the `signoff run` of the CI run named in the README's results table (`.ci/run` on a clean
clone). "Own run" is a deck or `signoff sim` run outside CI, named with its corner, whose result is
quoted and not rerun by CI. Every figure is from the schematic unless it says "extracted" (stage 1
drawn, `make core`). Since the review of the first cut every whole-converter deck integrates with
`method=gear` (R-1): figures of the first cut taken with ngspice's defaults are marked so.

## 1 First review

| id | finding, in short | fix in the design | shown by | result now |
|---|---|---|---|---|
| DR-1 | one comparator strobe for stages deciding on opposite edges | CLKC1 (odd stages, flash) after P1E falls, CLKC2 (even) after P2E falls; odd codes captured on CLK rising, even on falling (rtl/balsa_logic.sv) | `sine`, -1 dBFS at 29/64 fs, 64 samples, tt (CI); `ramp` at tt (`make typical`, not CI: R-1) | sine 47.3 dB at tt (CI run of commit 6e99809); the ramp at tt (own run): missing_codes 40, every fourth code 0.6 to 0.7 LSB wide, pending (R-2) |
| DR-2 | residue budget had no share for reference, injection, extraction; a 25 uA ladder moved the references | ladder 321 kOhm (1.56 uA at tt); 11 pF MIM on each reference pin at the top level | `residue`, its terms printed beside err_pct (static, settling, reference, injection, reserve; CI, every corner); `taps` (ladder_ua, CI) | own runs (schematic, gear): static 0.020 to 0.035 %, settling <= 0.0003 %, reference 0.013 to 0.019 %, injection <= 0.0001 %, reserve >= 0.153 % of FS, every term within its budget; CI run of commit 6e99809: err_pct 0.030 to 0.039 % |
| DR-3 | thresholds written as taps gave +-250 mV and +-0.5 V | thresholds as differential tap pairs from an eight-segment string (cells/ladder.sch) | `taps` (tap_err_mv <= 1 mV, every corner, CI); planted fault `ladder_segment_length` | results table; the fault's catch is CI's faults check |
| DR-4 | the SR latch hid "not yet decided"; the DAC used the last sample's level | stage logic: DAC switches close only when both comparators decided or at the deadline DL, an undecided comparator reads "not past"; the frozen code drives both the DAC and the logic | `residue` at ss_1v62_m40 with +-0.40 V and +-1 mV about +-125 mV (CI); stage-logic check with a comparator held undecided (own run of the first cut, all five corners) | residue in the results table; own run: DP/DM/DZ never before the later decision, deadline freezes with the undecided comparator read as 0 |
| DR-5 | the wake budget did not close | bias settles in parallel (<= 400 ns), WAKE from the logic one cycle after reset ends, ladder always on, DVALID after five rising edges | `wake`, PD at four clock phases, every corner (CI); `startup` (CI) | results table |
| DR-6 | start-up only on a PD edge; power-up with PD low left the bias dead | level-sensing start-up; BIASOK holds the logic in reset and WAKE high | `startup`: supply ramps of 1 us and 1 ms with PD low, each case's final current bounded and BIASOK high at its end (R-8, CI); `wake` run D powers up from zero with PD low (CI) | settle_ns in the results table; the logic's reset test (`logic`, unknowns) powers the RTL up from X with PD low, clock running and stopped, after PD and with PD high: 0 unknown outputs (CI run named in the README) |
| DR-7 | settling budgeted at typical | OTA loop unity gain 22 to 32 MHz, gain >= 68 dB over the swing | `residue` and `loop` (biased from the bias cell, R-7) at both ss corners (CI) | results table |
| DR-8 | the ramp compared the transistors with a model fitted elsewhere | the ramp bench fits the model itself at its corner and sample through the model bench's fit (model/fit.py) and runs it without noise on the ramp's own samples, codes aligned by latency (model/run.py) | `ramp` (agree_lsb) | built; own runs of the ramp at gear with chgtol = 1e-16 (cells of commit e5688f4, as ac72b24): agree_lsb = 1 at tt_1v80_27 and at ss_1v62_125 (`make model`), met; at gear's default chgtol it read 25 at tt (five samples a code latch's one-step flip made wrong, R-12). Not in CI (cost of the ramp; pending `agreement`) |
| DR-9 | mid-rail transmission gates nearly off at ss, 1.62 V, -40 C | the stage-1 input switch bootstrapped (cells/bootsw.sch, R-4); the other switches lvt transmission gates | `switch` (every corner, CI): Ron of the bootstrapped switch over 0.55 to 1.05 V, first track after a long hold and in steady state | met in the CI run of commit 6e99809 (schematic): 184 to 419 ohm, spread 2.6 to 7.2 % over the five corners. The other transmission gates have no Ron bench yet |
| DR-10 | VICM had no source; tail headroom at the corners | VICM from a replica of the OTA's lvt input device at its current density (cells/bias.sch) | `headroom` (R-5): the OTA in its amplify-phase network biased from the bias cell, tail and input-pair Vsd over Vdsat from kit replicas (CI, every corner) | CI run of commit 6e99809: tail margin 239 (ss_1v62_m40) to 473 mV, input pair >= 540 mV, against 50 mV |
| DR-11 | the wake bench could pass falsely | four runs from VSS, VDDA, a PD-high operating point and after a full-scale input; inputs +-0.9 FS and about +-125 mV; 99 if any DVALID code is off by more than 1 LSB of the settled code, or (R-6) by more than the static error from its input's ideal code | `wake` (CI) | results table |
| DR-12 | PD current counted as leakage only | PD gates CLK at the clock generator's first gate; the wake bench's run C runs the logic as kit-cell transistors, now the stock flow's final netlist with its clock tree, port buffers and hold cells | `wake` at ff_1v98_125, pd_ua (CI) | CI run of commit 35838f9: 0.4596 uA at ff_1v98_125, and the stretch row met at every corner (0.0073 to 0.0411 uA at the four others; run C trusted, balsa/trust.py); the 25.27 uA at ss_1v62_125 of commit ac72b24 came from DOUT's held flip-flops left balanced by the operating point and from the flow's dlygate4sd3_1 hold cells, whose hvt pfet leaks in the kit's ss models (both fixed, docs/failures.md). The PD-switched header is not needed: 0.23 uA at ff_1v98_125 in the first cut's CI, within the 2 uA stretch (R-5) |
| DR-13 | CI time | measured and kept in the README; the model bench fits only from short stage decks, its mismatch samples without the sine deck; one model deck of six stages | README, CI time table | not met: CI of commit 35838f9 took 3,887 s (within the plan's 90 minutes of CI wall) and 646 core-minutes without the whole-converter ramp (aim 240), the wake 344 and the model bench 153 of them (45 runs); before it, CI of commit ac72b24 took 4,728 s and 559 core-minutes, the model bench 157 over 45 runs (147 to 219 CPU-s a run); the ramp costs about 170 to 215 core-minutes a corner (own runs), so CI does not run it (pending `ci-budget`) |

## 2 Second review

| case | finding, in short | what was done | shown by | result now |
|---|---|---|---|---|
| 1 | stage codes cleared by the same CLK edge that captures them | each stage's code latches hold BH/BL from the freeze until the next CLKC rise, half a cycle after the capture edge; the flash's latches (cells/srlatch.sch) hold each decision until the next one | `wake` (CI) and `sine` (CI), which read the held codes through the logic; stage-logic check (own run of the first cut) | fixed in the circuit; the flow's SDC constrains each code input to the delays measured after its strobing edge (flow/delays.sp at ss_1v62_m40 and ff_1v98_125, own runs), and the logic bench drives the codes at those delays at both capture edges (`logic`, CI) |
| 2 | a power-down header would leave WAKE and DVALID undriven asleep | no header (not needed, R-5): the logic stays on VDDD, so WAKE stays driven high and DVALID low asleep | `wake` run C asleep (CI) | no header, so nothing to clamp |

## 3 Review of the first cut

| id | finding, in short | fix | shown by | result now |
|---|---|---|---|---|
| R-1 | ngspice's defaults lose latch states; bypass changes results; a trusted cycle cost 25 to 30 CPU-s, CI 5,414 s with the ramp at one corner | every deck with latches integrates with `method=gear`, never with bypass (balsa/deck.py `TRUSTED` for the whole-converter benches; residue and comparator decks). Cost: the stage comparators' latches, which drove nothing, removed (144 devices; the flash's latch is cells/srlatch.sch); wake runs side by side, d_cosim in runs A, B and D, the kit-cell logic in run C; machine-wide slots for whole-converter runs (balsa/deck.py); the ramp in four segments with a 0.8 LSB step and a second look at any code the coarse pass misses | own runs at tt_1v80_27 on a 45-cycle ramp window over codes 27 to 48 (first cut's cells; a code a cycle, 0.7 LSB steps): the trapezoidal rule with defaults, gear, and the trapezoidal rule at chgtol=1e-16 read the same 38 codes sample for sample; on the same window with the comparator change, chgtol=1e-15 read a stray 128 and a backward step (46, 45), the R-2 signature. Own runs of the wake run A deck at ff_1v98_125 (R-3): defaults and xmu=0.4 lose the flip-flop state (DVALID never, or three cycles late); gear and chgtol=1e-15 count, DVALID at 7.5 cycles with 243. The comparator bench, now with the flash's latch on the raw nodes, still fails a broken comparator: a patched copy with the threshold pair crossed (tests/faults/comparator_threshold_swap.patch, own run at tt) read 18 wrong decisions | trusted: gear. Cost on that window: gear 397 accepted and 172 rejected time points a cycle against 222 and 81 for the defaults (about 1.9 times); CPU-s a cycle in the README's CI time table. Not met: the plan's 14 CPU-s a trusted cycle (CI run of commit 6e99809, under load: 28 to 48 with d_cosim, 56 to 91 with the kit-cell logic; 23 alone, own run; pending `ci-budget`); latches not resized (pending `latch-keepers`). Attempts at the cost since (own runs, tt_1v80_27, d_cosim, six runs at once, an 8-cycle window after 10 cycles of wake, CPU-s a cycle and time points a cycle with the rejected ones): gear 31.6 and 562; gear at itl4=30 the same to the iteration (so no time point is rejected for want of Newton iterations); ngspice's own sparse solver in place of KLU 1.9 times the CPU-s (trapezoidal rule, same codes); gear at reltol 2e-3 22.1 and 368, the same codes there and on the window over codes 27 to 48, but one code of a transition apart on a mid-scale window (codes 120 to 135) and no DVALID with the kit-cell logic at ff_1v98_125; trtol 14 the same loss at ff_1v98_125; vntol 1e-5 a gross error (docs/failures.md): none taken. A profile of the accepted time points of two awake cycles (own run, gear, every node saved) names the clock generator's nodes as the fastest moving at 47 % of them and its phase lines at 14 %, the stage logic at 17 %: about 45 transitions in sequence after each CLK edge (non-overlap, early-phase RC, line-driver chains of four inversions, six inversions to each CLKC), the next lever. The ramp stays outside CI: at tt_1v80_27 it cost 31.2 CPU-s and 397 + 172 time points a cycle with eight runs on the machine (own run, R-2). Not trusted everywhere after all: in the ramp at tt_1v80_27 on the cells of commit af030d7 (own run) stage 2's two code latches, held with EN low, flipped together in one 0.96 ns gear step after two of 2.3 ns, nothing driving them, and two samples read 160 and 127 at code 151's place (own rerun of that segment with the internal nodes saved, reproduced sample for sample; docs/failures.md): the likely reason given above (latch nodes swinging a few fC, under the default chgtol) now shown on gear too: the same deck at chgtol = 1e-15 read no stray code, at 1.76 times the time points (own run). Since: the reference setting, chgtol = 1e-16, is not free of it either (run C of the wake at ff_1v98_125: five flip-flops of the kit-cell logic took their coming edge's values 0.66 ns early, the DVALID count a step short; CI run of commit ea4f5ab, own reruns with every node saved), so trust is now checked in every whole-converter run: balsa/trust.py lists each change of a latch or flip-flop that nothing drove (tests/test_trust.py, known-answer cases), and balsa/deck.py runs a deck again at the next setting when one is found (gear with a largest step of 2 ns, then chgtol = 1e-16), a deck with one at both failing its bench. On the CI's wake decks (own runs): gear's default flipped latches in 2 of 9 runs, the 2 ns step in none of 8, including those two; the stray 127 of the CI run of commit 2373c22 was one of them, reproduced. Stage-level decks not checked yet; pending `latch-keepers` |
| R-2 | the typical ramp missed code 38 and read two gross errors | rerun under gear; the cause of what remains from the stage codes | own run (gear, first cut's cells) over codes 27 to 48, where the first cut's quarter 0 read `37 64 39 ... 40 128 41 40`: no gross error, monotonic; codes 33 and 46 read by no sample at 0.7 LSB steps: each under 0.7 LSB wide (from the sampled inputs: 33 between 33.39 and 34.09 LSB) | the gross errors were the integration's (the same window under chgtol=1e-15 read 128). The full ramp under gear on the cells of commit 645f3bf (own `signoff sim` at tt_1v80_27): missing_codes = 40, the codes 4k + 2 narrow (0.6 to 0.7 LSB). Traced since to the flash: the strobes of its three comparators pulled stage 6's output common mode down by 60 to 75 mV, and its +-250 mV comparators tripped beyond +-334 mV (own probes; docs/failures.md). Fixed by stage 6's load (a next stage's Cs and Cf, spice/flash.spice), held by the flash bench's row (19.2 mV at tt, 25.5 mV at ff_1v98_m40, own runs; its failing case, the flash without the load, 999). The ramp on the cells of commit af030d7 (own `signoff sim`, gear, schematic): missing_codes = 0 at ss_1v62_m40 and at ff_1v98_125 (every code read by the coarse ramp, no stray sample); 1 at tt_1v80_27, code 151 unread where a code latch lost its state in one time step (R-1; its second look did not run, bench mended); not run at ss_1v62_125 and ff_1v98_m40; not met, pending. The ramp bench's failing case (tests/faults/ramp_flash_threshold_swap.patch, the +250 mV comparator on the -250 mV pair) was run once, on the first cut's flash (41 against the product's 40 then); not rerun on the fixed flash, where the product reads 0 to 1; the flash bench catches the same slip (own run at tt: 999). The DVALID count against the latency at every PD phase and BIASOK timing comes with the logic bench (pending) |
| R-3 | DVALID never rose at ff_1v98_125 with the kit-cell logic; 40 flip-flops on one clock and one reset gate | gear (R-1); buffer trees of at most ten loads on the clock and the reset until the flow's netlist replaced them: the wake bench's kit-cell logic is now the stock flow's final netlist with its clock tree, port buffers and hold cells (rtl/cells2spice.py, 151 cells, 2,422 MOS) | own runs of the wake run A deck at ff_1v98_125: first cut's netlist and the buffered one under defaults: DVALID never rises; first cut's netlist under gear: DVALID at 7.5 cycles, 243 | the flow's netlist captures changing codes in a whole-converter run: `make capture` at tt_1v80_27 (own run, commit 4c92998), capture_errors 0 over a 16-sample staircase of 14 LSB a cycle, 9 with the logic fault planted (patched copy). Earlier: confirmed a simulation artefact; the first cut's wake 99 at ff_1v98_125 and its ramp's stray codes (R-2) change. CI run of commit 6e99809: run C (kit-cell logic) counts at every corner, DVALID 7.0 cycles after PD with the ideal code 160; wake_cycles 7.50 to 7.75 over the corners |
| R-4 | the stage-1 input switch missed DR-9 | bootstrapped switch, cells/bootsw.sch: one booster a side, constant VGS, within the supply settled; charged on the first track after sleep and at power-up. Stage 1 only: in stages 2 to 6 its turn-off disturbed the previous stage's output as their comparators decided (docs/failures.md), so they keep transmission gates (cells/mdac_tg.sch) | `switch` (every corner, CI): Ron, spread, boot_vgs_max_v (row switch_boot_vgs <= 1.98 V); planted fault `switch_no_boost` (CI); wake and sine (CI) for the whole converter | own runs: 184 to 419 ohm, 2.6 to 7.2 %, boosted devices at 1.45 to 1.71 V; the fault read 3.94 MOhm at ss_1v62_m40. Residue with the switch (own runs): 0.030 to 0.036 %, injection cancels between the sides (0.0000 % at zero input); kT/C is unchanged (Cs + Cf unchanged) and does not show in a noiseless transient. Open: other booster devices see up to 2.08 V for under 0.5 ns at clock edges in the schematic switch bench; the drawn stage in the converter sees more at the fast corners (pending `bootsw-edges`); stages not identical (pending `identical-stages`) |
| R-5 | DR-10 and DR-2 shown by own runs only; PD header not needed | `headroom` bench; the residue's terms printed; pd-header dropped from the pending list (0.23 uA at ff_1v98_125 in the first cut's CI, within the 2 uA stretch) | `headroom`, `residue` (CI, every corner); failing cases on patched copies (own runs): `vicm_replica_resistor` tail margin -14 mV at tt, `mdac_feedback_cap` err_pct 0.396 % at tt | DR-2, DR-10 rows above |
| R-6 | wake: codes held only against their own median, four codes after the first; WAKE stuck high would pass at 7.5 cycles | every DVALID code held against the ideal code of its held input within 2 LSB (1 LSB for the quantiser edge plus 1 LSB of the untrimmed converter's static error, derived in balsa/measure.py), the settled code taken from the sixth code after the first on (wake runs 15 cycles after PD) | pytest known-answer cases incl. WAKE stuck high reading 191/192 against 243 (tests/cases); the patched copy `tests/faults/wake_stuck_high.patch`, run A at tt (own run, README); and the bench itself caught a real fault: with the bootstrapped switch in every stage it printed 99 at tt (codes 223 against 243, 176 against 160), where the first cut's check would have passed runs C and D | the failing case rerun on the trusted bench (own signoff sim at tt_1v80_27 on a patched copy of commit 6ec4bfc, every run trusted at the first setting): wake_cycles = 99, all four runs off their ideal codes (192 against 243, 63 against 12, 191 against 160, 64 against 96). CI run of commit 6e99809: every DVALID code of the four runs at all five corners equals its input's ideal code (243, 12, 160, 96); wake_cycles 7.50 to 7.75 |
| R-7 | loop bench biased from ideal sources | the OTAs biased from the bias cell (IB, VICM, PD low), its operating point checked (BIASOK high, IB1 5 to 20 uA) before any margin prints | `loop` (CI, every corner); failing case `ota_cascode_length` (own run: dm margin 20.2 deg at tt, -3.5 deg at ss_1v62_m40); `bias_sinks_quarter` fails the operating-point check | CI run of commit 6e99809: dm 75.1 to 77.8 deg, cm 70.0 to 77.2 deg over the corners |
| R-8 | start-up judged against its own final current; BIASOK in one case only | each case's final IB1 within 0.85 to 1.15 of the corner's current solved from kit replicas of the core; BIASOK > 0.9 vdd at the end of every case; VICM settling printed (vicm_settle10_ns, vicm_settle20_ns) | `startup` (CI, every corner); failing case `bias_startup_dead` (own run: IB1 0.8 pA, BIASOK low: no settle_ns) | CI run of commit 6e99809: settle_ns 117 to 241 ns; own runs: VICM within 10 mV 232 to 532 ns after PD falls with the cell's own 3 pF on it (the wake timeline's 3.5 cycles hold it) |
| R-9 | layout: switching nets' coupling to the summing nodes | stage 1 drawn with P and N mirrored down to the DAC branches and the summing nodes between VSS shields (layout/stage1.tcl, docs/stage1_layout.md) | `stage1_residue` on the extracted stage, with each switching net's extracted coupling to SUMP and SUMN and their difference printed (signoff/stage1.toml, CI) | CI run of commit 645f3bf, `signoff run signoff/stage1.toml` (extracted, stage 2 now loading it as stage_tg): SIGNOFF PASS, DRC and LVS clean, the layout fault caught, err_pct 0.144 (ss_1v62_125) to 0.1985 % (ff_1v98_m40); before, with a second drawn stage 1 as the load, 0.155 to 0.198 % (own run, commit fe7eeee), coupling differences 0 fF (Magic extracts none at threshold 0). Since, the row below. The models configuration still simulates the schematic stage (pending `core-models`) |
| R-9, inputs | INN and neighbouring plates reached the summing nodes unequally: 0.2378 % at ff_1v98_m40 (own) | N devices mirrored; VSS fences between MIM units | `stage1_residue`: +0.10 V after +0.49 V; INP, INN judged | 0.0721 to 0.1022 %, 0.0002 fF (CI) |

## 4 Review of the model, the logic and the trust check

The findings of "Review of the model, the logic and the trust check" (design review), with the
test or run that shows each fix and its failing case.

| id | finding, in short | fix | shown by | result now |
|---|---|---|---|---|
| R-15 | the lost-state check judged when a latch changed, not what it held: a flash decision lost 17 ns after its strobe and a code bit lost 2.5 ns after EN fell passed; the stage-level decks had no check | balsa/trust.py: each comparator's raw pair decided once a strobe, the flash's latches by set (AN) and reset (AP), code latches against AH and AL as EN falls, kit flip-flops against D at their edge; windows 1.0, 1.5, 1.5 ns from the delays at ss_1v62_m40 (0.55, 1.06, 1.22 ns); each element judged from its first clocked write; the check in every deck with latches: the fit's stage, comparator and sine decks, residue, stage1_residue, flash, comparator, offset and every whole-converter run | tests/test_trust.py (27 cases): the review's lost flash decision, the code bit lost 2.5 ns after EN fell, a flip-flop that took (and one that kept) the wrong value at its edge, a pair changing sides under its strobe, each flagged; clean writes and settling from the operating point not flagged; tests/faults/trust_latch_inputs_swapped.patch (the comparator bench's latch with set and reset swapped in the check) fails that bench | pytest 27 passed; own `signoff sim` runs, schematic: residue, flash, comparator and offset at ss_1v62_m40, the model's fit at ss_1v62_m40 (nine checked runs), stage1_residue at tt_1v80_27 (extracted), the wake's four runs at tt_1v80_27 (run C with 40 kit flip-flops): no unclocked change, every run trusted at the first setting; the ramp at ss_1v62_m40 (own `signoff sim`, commit 9a07f21): all four segments trusted at the first setting, where the former check rejected segments 2 and 3 at both settings (the flash's latches leaving a balanced operating point before their first write), missing_codes 0, no stray sample, agree_lsb 1. CI run of commit e8136da: the stage decks, the fit's decks and the sine trusted at every corner; runs C at ff_1v98_125 and ss_1v62_m40 rejected at the first setting for two lost states (docs/failures.md) and trusted at chgtol = 1e-16 |
| R-16 | DOUT unknown after a power-up with PD high; the reset test judged DOUT only from 1 ns after PD fell | the logic's reset (PD or !BIASOK) clears DOUT with DVALID: DOUT is 0 while DVALID is low, the valid code while it is high (port table in rtl/balsa_logic.sv); the reset test judges every output from 1 ns after each case's reset; the wake's initial conditions on DOUT's flip-flops went | `logic` (logic_bench, logic_reset); planted fault logic_dout_hold (the former clear) must fail logic_reset | own `signoff sim` of the logic: failures 0 (45,129 checks), unknowns 0; logic_dout_hold on a patched copy: unknowns 1 (`case 3: DOUT xxxxxxxx at 3.000 ns`), failures 241; flow on the new RTL: setup 116.2 ns, hold 0.19164 ns, 0 route violations; wake at ss_1v62_125 without flop_ics: pd_ua 0.0416 uA, wake_cycles 7.752, every run trusted. CI run of commit 9a07f21: failures 0, unknowns 0, the fault logic_dout_hold caught; setup 116.2 ns, hold 0.1916 ns, 0 route violations; pd_ua 0.0096 to 0.4672 uA at the five corners without flop_ics; the wake's failing case wake_stuck_high on a patched copy of commit 6535cdb (own run at tt_1v80_27): wake_cycles 99, all four runs 31 to 51 LSB off their ideal codes, every run trusted |
| R-17 | the model's DNL mostly the histogram's noise: 32 hits a code with the noise draws on (floor 0.127 to 0.158 LSB) | DNL and missing codes from the ramp without noise draws; the ideal converter through the same ramp printed as model.dnl_floor_lsb; the noise stays in the sine | `model` (8 samples a corner); tests/test_model.py: a transfer with one code 0.3 LSB wide reads -0.6865 at code 160 at noise seeds 0, 1, 2, 5 (within 0.0316 LSB of -0.698); with the ramp's noise draws back on, all four seeds fail it (own run on a patched copy) | own `signoff sim` of the model bench at tt_1v80_27 (model fitted from the schematic): dnl_lsb 0.0655 nominal, 0.0963 to 0.1591 over 8 samples, floor 0.029 LSB, missing_codes 0, sndr_db 48.42. CI run of commit 9a07f21: dnl_lsb 0.0649 to 0.1592 over the 40 samples (0.128 to 0.253 with the noise draws, CI run of commit 35838f9), floor 0.029, missing codes 0 in all 45 runs |
| R-18 | project files named issues, a lead and a brief, and opened with paragraphs of history | the project's own terms; each source file opens with its ruled banner (name and under ten words); comments as labels; history in docs/failures.md; README as a datasheet's front page; the Python packages in requirements.txt, checked before any simulation (`make pydeps`) | a search of the tracked files for issue, lead and brief, and of each source file's first lines for its rule (the locked limits copies aside); `make typical` with a Python without scipy | no such name left; every source file but the two locked copies carries its banner; `make typical` stopped before its first simulation: "make: missing Python package(s) ... scipy" |

