# Design failures

Each failure met while designing, with its cause and fix. "Own run" means a deck in a designer's
run folder, not a CI run; the figure names the corner.

## OTA input pair had no headroom at VICM 0.45 V (ota)
Seen: with pfet_01v8 input devices the tail sat at 1.57 V at tt (own run). Cause: that device's
|Vt| is about 1 V. Fix: a pfet_01v8_lvt pair, which leaves the tail Vsd >= 0.28 V at ss_1v62_m40.

## OTA gain fell to 42 dB at the edge of the swing at ss_1v62_125 (ota)
Seen: own gain sweep over outputs 0.55 to 1.05 V. Cause: single-diode cascode biases drift over
corners and push the NMOS cascode into triode at 0.55 V out. Fix: wide-swing replica cascode
biases; gain now >= 68.2 dB over the swing at every corner (own runs).

## OTA DC gain only about 58 dB at tt (ota)
Cause: L = 0.5 input devices and 15 uA output branches. Fix: L = 1 inputs, L = 2 cascodes, and the
current moved into the input pair (30 uA each, 10 uA output branches): 71.5 to 72.5 dB at tt.

## WAKE preset of the CMFB landed at 0.9 V at ss_1v62_m40 (ota)
Cause: the OTA's common-mode imbalance current flowed through minimum-size preset switches.
Fix: 2/4 um preset switches; the preset now lands within 10 mV of VCM (own runs).

## OTA asleep current 0.15 uA each at ff_1v98_125 (ota)
Cause: the WAKE inverter's pfet at L = 0.15 leaks. Fix: L = 1: 3 nA asleep (own run).

## pfet_01v8 leakage at L = 0.15 in the clock generator (clkgen)
Seen: about 0.2 uA per um of width off-current at ff, 125 C (own characterisation decks).
Fix: every clock-generator PMOS at L = 0.25; asleep current 15 nA at ff_1v98_125 (own run).

## Kit model bins abort the simulation (clkgen, bias)
Seen: pfet 0.42/20 fails the BSIM parameter check at ss (Pclm < 0); nfet 6/0.15 drawn with
nf = 2 or 3 fails at tt and ff (u0 < 0). Fix: 0.55/20 and nf = 1; every geometry of those cells
was run at nine corners before use.

## BIASOK stuck low at 1.98 V (bias)
Cause: the first BIASOK compared against a weak PMOS reference whose current goes as
(VDD - |Vtp|)^2 with |Vtp| about 1 V. Fix: a ratiometric comparator (a degenerated replica of the
core branch against a PMOS copy), ANDed with "start-up done".

## BIASOK high 13 ns after PD fell, with IB1 near zero (bias)
Cause: the start-up forces the PMOS gate node low, which fooled the comparator. Fix: BIASOK =
comparator AND NOT start-up.

## Bias start-up stalled about 100 ns at 1.4 uA (bias)
Cause: injecting from the PMOS gate node into the NMOS gate node clamped one to the other; the PD
edge also coupled through the long pull-up's gate and pulled the sense node to -0.4 V. Fix: inject
from the PMOS gate node to VSS; hold the sense node high asleep behind a series switch; give the
pull-up its own small PD switch. Wake settling went from 272 to 142 ns at tt (own run).

## Early-phase lead spread over corners (clkgen)
Seen: a rising RC node gave a lead ratio of 2.15 between ss_1v62_125 and ff_1v98_m40, which cannot
fit the 1 to 2 ns window. Fix: a falling RC node with a high-threshold receiver, and the P1E path
through the same inverters without the RC: 1.17 to 1.88 ns at those corners. Still open: 2.54 ns
at ss_1v62_m40 (own run).

## Stage-1 input switch not flat (mdac, DR-9)
Seen: benches/switch.sp, own runs: on-resistance 893 ohm largest and 213 % spread at tt, 3.35 kOhm
and 751 % at ss_1v62_m40 (the plan's bound: 1 kOhm, 20 %). Cause: an lvt transmission gate at
1.62 V, -40 C has |Vtp| + Vtn close to the supply; mid-rail both devices are weak. Fix planned in
the plan itself (DR-9): bootstrap the NMOS gate of the input switch. Not done in this first cut;
the rows stand in signoff/pending.

## ngspice cut its time-step tolerance for the d_cosim logic (ramp bench)
Seen: the whole converter took 33 s a clock cycle at tt; 830 time points a cycle. Cause: with
XSPICE parts present ngspice lowers trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A'
devices"). Fix: `.option xtrtol=7` in the ramp decks keeps the analog default: 2763 instead of 7529
time points for the same 3 us, 110 instead of 303 s of analysis (own runs at tt).

## Comparator offset 10.5 mV with one shared tail (comparator)
Seen: 28 mismatch samples at tt (own run). Cause: at +-125 mV from balance the 0.7375 V input
device has a third of the 0.8625 V device's gm, so its Vt error reaches the input x1.5. Fix: a tail
for each input pair: sigma 9.1 mV at tt, 9.6 mV at ss 1.62 V -40 C (30 samples each, own runs).

## The losing raw node dips to 0.72 to 0.9 V near threshold (comparator, stage logic)
Cause: a VDD/2 reading counted the dip as a decision, and inverters switching at 0.69 to 0.81 V
could misread it. Fix: low-threshold inverters on the raw nodes (n 0.84/0.15, p 0.42/1.0,
switching at 0.61 to 0.70 V) in both cells.

## More than 1 mV of history-dependent threshold (comparator)
Seen: at -126 mV comparator L read "above" after an "above". Cause: the SR latch loaded the raw
nodes according to its state, and the code latch's stored charge kicked RAWN through its inverter
at CLKC rise. Fix: inverters in front of the SR latch, and a buffer inverter in front of the
code-latch switch; rising and falling ramps now agree within 1 mV in 60 mismatch samples.

## Comparator leaked 0.3 to 0.7 uA at ff 125 C (comparator)
Cause: a regular pfet at L = 0.15 leaks 0.22 uA/um there. Fix: hvt pfets in the core and regular
pfets with L >= 0.35 elsewhere: about 2 nA a cell.

## Stage logic closed DP and DM together for BH = 1, BL = 0 (stagelogic)
Seen: the stage-logic check with comparator L held undecided. Cause: the decode as first written
(DP = BH, DM = !BL) has both true there. Fix: DP = BH and BL, DM = !BH and !BL, DZ = BH xor BL,
all gated by P2 and the freeze: the DAC level always equals d = BH + BL - 1.

## VICM did not track the OTA's input device (bias)
Cause: the VICM replica was a pfet_01v8 with its bulk on its source, the OTA's pair pfet_01v8_lvt
with its bulk on VDDA: VICM spanned 0.20 to 0.56 V and at tt the tail had 0.64 V of Vsd against a
designed 0.33 V. Fix: the replica is now the lvt device at the OTA's current density and
source-to-bulk voltage: the tail's Vsd equals the replica's drop within 11 mV at all five corners
(own runs); VICM now 0.37 to 0.85 V.

## The synthesised logic had one reset gate a flip-flop (logic netlist)
Seen: 41 identical nor2b cells in the kit-cell netlist, 134 cells in all. Cause: abc gave each
flip-flop its own copy of PD or not BIASOK, and opt_merge did not merge cells it did not know.
Fix: read the Liberty file before synthesis and `opt_merge -share_all` after abc: 95 cells, one
reset gate.

## DVALID never rises at ff_1v98_125 (logic netlist in the wake bench) - open
Seen: wake bench runs A, B and C at ff_1v98_125 (schematic, kit-cell logic): DOUT settles to the
right code (243 for +0.9 FS) and WAKE falls at the third rising edge, but DVALID stays low, so
wake_cycles reads 99. Probing the count register (own rerun of run A): count[0] rises at the
fourth rising edge and then neither it nor count[1] moves again, although their D inputs ask for
2; the DOUT registers on the same clock advance. The same netlist counts correctly at the four
other corners and alone at ff, 1.98 V, 125 C with ideal inputs (own run). Cause not found yet;
the row stands in signoff/pending.

## Shield tracks of the drawn stage left floating (stage 1 layout)
Seen: the first extraction of the drawn stage had three nets named after their place
(net_1292_78_1_015_m2 and two more); LVS still matched, since they carried only parasitic
capacitance. Cause: in layout/stage1.tcl a port's metal2 column started at the port's own
track, and the stage's three grounded shield tracks lay below the VSS track, so their vias
hung on pieces of metal2 that reached nothing. Fix: a port's column starts at the lowest of
its tracks, shields included; no shield track floats now.

## A DAC drive's column beside a summing node's (stage 1 layout, R-9)
Seen: first extraction of the drawn stage: DZB coupled 1.01 fF to SUMN and 0.12 fF to SUMP, a
P-to-N difference of 0.90 fF, more than five times the 0.17 fF that moves the residue from
0.045 % to the 0.2 % limit (R-9). Cause: the MDAC's metal2 port columns stood in port order,
and DZB's column ran beside SUMN's for the whole height of the channel. Fix: the references and
VSS stand between the DAC drives' columns and the summing nodes' (MDAC), and VSS between the
clocks' and the inputs' (OTA): the largest P-to-N difference of any switching net is now
0.0001 fF (extracted, printed by the stage1_residue bench).

## A clock track beside the OTA's input (stage 1 layout)
Seen: first extraction of the drawn stage: SUMP coupled 17.7 fF to P2B, SUMN 22.4 fF to WAKE,
and both about 20 fF to the bias node VBN. P2B falling at the start of amplify would leave about
32 fC on SUMP alone, 0.16 V at the output (hand arithmetic). Cause: the OTA's gate tracks took
Tcl's array order, so INP and INN sat beside whatever came, and they ran about 120 um from the
input pair in the middle of the row to the columns at its end. Fix: the tail and the input pair
moved to the end of the OTA's row beside its columns, and INP and INN are the first gate
tracks, each between VSS shields: SUMP to P2B is now under 0.01 fF, to VBN 3.0 fF (extracted).

## A via2 the size of a comparator (stage 1 layout)
Seen: 1,152 Magic DRC errors over the low comparator, KLayout via2 errors there, and the stage's
ports shorted to VDDA. Cause: a shield track of the stage found no VSS stub on one side of the
nets it shielded (the span took every net after the first shield, not only those between
shields), so its box was 1e9 um wide; Magic refused that box, kept the last one (the
comparator's outline, left by selecting it) and painted the via2 there. Fix: the span takes
only the nets between the first and the last shield, and the script stops with an error when a
shield has no VSS stub on a side.

## Cs/Cf off by 0.34 % in the drawn MDAC (stage 1 layout)
Seen: extracted residue at tt_1v80_27 (own run, stage1_residue bench) 0.16 % of full scale
against 0.036 % on the schematic, a static error of 0.004 x (0.5 V - vin) for d = +1 and
-0.004 x (vin + 0.5 V) for d = -1: the signature of Cs/Cf = 1 - 0.004. The extracted stage
had 12.08 fF from SUMP to Cf's bottom plate and 11.40 fF to Cs's, beside the 198 fF units.
Cause: each bottom-plate stub ran beside its unit's top-plate stub up to its own track, and
the Cf tracks lay four tracks above the Cs tracks; each unit also brought its top plate out at
its left end and its bottom plate at its right, beside the next unit's top plate. Fix: both
plates come out at the unit's left end, and the Cs and Cf stubs of a side rise to the same
height over tracks of the same length: 13.27 against 13.50 fF now (0.12 %), on both sides.

## Stage-1 input switch not flat: the fix (mdac, bootsw, R-4)
Seen: the entry "Stage-1 input switch not flat" above. Fix: the input transmission gates of every
stage replaced by cells/bootsw, a constant-VGS bootstrapped NMOS pair with one booster a side; the
PMOS half dropped. Switch bench (schematic, own `signoff sim` runs): largest Ron 260 ohm and spread
6.3 % at ss_1v62_m40, 419 ohm and 7.2 % at ss_1v62_125, 184 to 278 ohm and 2.6 to 4.6 % at the
three other corners.

## Boosted gate drooped within a track phase at ff_1v98_125 (bootsw)
Seen: Ron spread 25 % over 0.55 to 1.05 V at ff_1v98_125 (own exploration deck, schematic): the
switch's VGS fell from 1.65 to 1.28 V within 80 ns of track at 1.05 V input. Cause: the precharge
PMOS, then a pfet_01v8_lvt 1/0.35 with VSG = 0 in track, leaked 0.35 uA from the boosted node back
to VDDA. Fix: pfet_01v8_hvt 1/0.35: spread 4.1 % there (switch bench).

## Booster drew 1.5 uA from VDDA in hold at ff_1v98_125 (bootsw)
Seen: own leakage deck, one booster with P1 held low. Cause: M3 as a pfet_01v8_lvt 2/0.35, off
with VSD = VDDA: that device leaks about 1 uA/um there (pfet_01v8 at L = 0.35: 16 pA/um; own
off-current deck). The twelve boosters of the odd stages sit in hold asleep: about 18 uA against
the 10 uA PD row. Fix: M3 a pfet_01v8 2/0.35, MX an lvt at L = 0.5: 0.13 nA a booster in hold,
under 0.5 nA in track (own runs, ff_1v98_125).

## xschem did not find bootsw.sym when netlisting the mdac (Makefile)
Seen: "XBP - bootsw IS MISSING" in build/cells/mdac.spice. Cause: xschem looks for symbols on its
library path and in the working directory, not beside the schematic. Fix: the Makefile appends
cells/ to XSCHEM_LIBRARY_PATH; the symbol has spice_primitive set, so the mdac's netlist calls
bootsw and the leaf netlist build/cells/bootsw.spice defines it once.

## Booster device voltages above the supply at clock edges (bootsw) - open
Seen: schematic switch bench, largest |VGS|, |VGD| or |VDS| of any booster MOS over the whole run
(boot_stress_max_v): 1.92 V at ss_1v62_m40 (MX, 0.3 V over that corner's 1.62 V), 1.92 V at tt,
2.07 to 2.08 V at the two ff corners (MPRE). Read 2 ns before each clock edge none exceeds the
supply (boot_settled_max_v equals the corner's vdd), and the boosted sampling devices stay at 1.45
to 1.71 V (row switch_boot_vgs). Cause: at the start of track BOT floats between MBOT turning off
and MIN turning on while GATE takes its charge from CB, so BOT dips to -0.3 V for about 0.3 ns at
ss_1v62_m40 (M3's gate capacitance couples XG's fall into TOP, and BOT follows TOP); at the start
of hold GATE is kicked 0.1 V below VSS at ff. Tried (own runs, schematic, ff_1v98_m40 /
ss_1v62_m40): MPRE 3/0.35: 2.06 / 1.90 V; MPRE a regular pfet 2/0.35: 2.07 / 1.89 V; MBOT 0.5/0.5:
2.07 / 1.92 V; MDIS 0.5/0.3: 2.05 V at ff_1v98_m40; M3 1/0.35: 2.04 / 1.88 V. Not fixed: each
excursion lasts under 0.5 ns in that bench; the drawn stage in the converter sees more at the
fast corners.

## Switch bench: Ron read at one time point was noisy (switch bench)
Seen: Ron against the input was not monotonic at ss_1v62_m40 (253.9 ohm at 0.90 V, 246.1 at 1.00 V,
253.2 at 1.05 V), which put about 3 % of noise into the spread. Cause: the source current read at
one time point carries the integration's step-to-step ringing, about 1 uA of the 40 uA. Fix: mean
VDS over mean current in a 40 ns window about mid-track: 244.5 to 260.1 ohm, monotonic, at
ss_1v62_m40.

## Drawn stage 1 dead at ss_1v62_m40 after the bootstrapped switch came in (stage 1 layout)
Seen: signoff run of signoff/stage1.toml on the merged cells: residue 70 % of full scale at
ss_1v62_m40 (residues of -0.6 V for +0.1 V), 0.22 % at ss_1v62_125, 0.155 % at tt_1v80_27 and
0.154 % at ff_1v98_125 (extracted). Cause: the boost nodes of the bootstrapped switches carried
62 to 112 fF of wiring against a 198 fF boost capacitor (the schematic estimates 5 fF each):
their tracks were put in span-equal groups, which stretched each P net's track to its N twin
at the far end of the MDAC, and GATE and XG, on both channels, joined at columns at the row's
right end. The boosted gate then rose too little to close the input switch at the slow, cold
corner. Fix: the switch's inner nets left out of the groups, and GATE and XG joined beside
their devices: 25 to 39 fF now (extracted).

## Bench repairs R-5 to R-8: what failed while building the benches

### A quarter of the bias current did not move the loop's phase margins (loop bench)
Seen: with the bias cell's six output sinks drawn at a quarter width (own run on a patched copy,
loop bench biased from the bias cell): dm margin 74 deg, cm 72 deg at tt_1v80_27, as before.
Cause: in the load-compensated folded cascode the loop's unity gain (input pair gm) and the
folding-node pole (cascode gm) move together with the current. Fix: the loop bench checks its own
operating point (BIASOK high, IB1 within 0.5x..2x of 10 uA) before it prints a margin, so a bias
fault fails it; its planted failing case is a fault that moves the margin itself (the OTA's
cascodes at L = 20: 20 deg at tt, -3 deg at ss_1v62_m40). The start-up bench bounds the current.

### The offset search never ended (offset bench)
Seen: the first offset deck ran for over 10 minutes. Cause: `destroy all` after each trial run
also deleted the loop counter, a vector of that run's plot. Fix: a `repeat` loop, with the search
state in shell variables (`set`), which outlive each run's plot.

### A measure on an expression found nothing (offset bench)
Seen: "no such vector as v(rawp)-v(rawn)". Cause: `meas ... FIND` takes a vector, not an
expression. Fix: `let dv = v(rawp) - v(rawn)` first, then measure dv.

## The bootstrapped switch in stages 2 to 6 turned their decisions wrong (whole converter)
Seen: the wake bench at tt_1v80_27 (signoff sim, schematic, gear) read 223 for +0.9 FS (ideal 243),
32 for -0.9 FS (ideal 12), 176 and 79 for the +-125 mV runs (ideal 160, 96): all four runs 99. An
own run with the stage residues saved (held +0.45 V, tt): stage 1 right (+0.400 V), stage 2
+0.799 V where +0.300 V is right: its comparators had read d = 0 for a 0.40 V input; with the first
cut's MDAC in every stage the same run reads 243 and every residue right. Cause: a stage's
comparators decide as its input switch turns off (CLKC rises as the sampling phase falls, after the
early phase), and that input is the previous stage's output, no longer held by its feedback
capacitor. The booster's turn-off pulls that node: its bottom-plate device MBOT turns on while the
input device MIN still conducts, and the boosted gate's fall couples into it. A weaker MBOT (0.42/1)
mended stage 2 but not stage 3 (own run: stage 3 read d = 0 for 0.30 V). Fix for now: stage 1 alone
samples through the bootstrapped switch (its input is the converter's pin, through 50 ohm, where the
kick dies at once); stages 2 to 6 keep the first cut's lvt transmission gates (cells/mdac_tg.sch),
which is what DR-9 asks (the stage-1 input switch), and a held residue does not care for the TG's
signal-dependent Ron. Open: the stages are no longer identical (signoff/pending); a booster that
enters hold after its comparators decide (its own delayed phase) would allow one MDAC again.

## 26.7 uA asleep at tt, 35 uA at ss_1v62_125: comparators held conducting by the operating point (wake bench)
Seen: wake bench at tt_1v80_27 (signoff sim, schematic): pd_ua 26.7 uA (23.4 on VDDA, 3.3 on
VDDD) in run C, which starts from the operating point asleep; the run before it, with other
cells, read 0.003 uA. Cause: asleep the clock generator holds CLKC1 high, so stage 1's, 3's, 5's
and the flash's comparators sit in evaluation, and the operating point found stage 1's comparator
H and the flash's top comparator at the StrongARM's balanced point, about 4 uA through each
(`show` of the operating point, own run); a transient of a noiseless, symmetric circuit never
leaves it. A real comparator decides within a nanosecond. Fix: a nodeset on each comparator's raw
nodes mended tt (0.003 uA) but not ss_1v62_125, where the CI run read 35.4 uA; run C's deck now
holds the raw nodes by .ic through the operating point and releases them at the start of the
transient, so the latches start decided: 35 nA on VDDA asleep at ss_1v62_125 (own run, 1.5 cycles
asleep from that operating point); the whole wake bench there then read pd_ua 0.039 uA (own
`signoff sim` on a clean clone of commit 36ea186). Open: holding the strobes low asleep (the comparators in reset) would make the asleep
state one that needs no decision.

## The offset bench still called the comparator with its former eleven ports (offset bench)
Seen: the CI run of commit 6e99809: all 76 offset runs stopped at "Too many parameters for
subcircuit type comparator". Cause: the bench was written on a branch before the comparator lost
its latch outputs, and the merge did not touch its deck. Fix: the bench instantiates the
comparator with its raw outputs only (commit fe7eeee); own `signoff sim --samples 8` at tt_1v80_27
and ss_1v62_m40 then met its row. No whole CI run was made after the fix.

## Looser tolerances lost the count flip-flop's state again (whole-converter cost, R-1)
Seen: own runs of the wake run A deck at ff_1v98_125 (schematic, kit-cell logic, 11 cycles after
PD falls): gear at reltol 2e-3 and gear at trtol 14 each read no DVALID code, as the default
trapezoidal rule did (R-3); gear at the default tolerances counts, DVALID at 7.5 cycles with 243.
Gear at reltol 2e-3 also read one code of a transition one LSB apart from gear on a mid-scale ramp
window at tt_1v80_27 (codes 120 to 135, 20 cycles at 0.77 LSB: the 14th sample 125 for 124),
while it read the same codes as gear on the window over codes 27 to 48 (30 cycles); gear at
vntol 1e-5 read a gross error (31 where gear read 35) on an 8-cycle window. Cause: the time-step
control's tolerances set how finely a latch's fast internal transition is integrated; the kit's
flip-flop and the stage code latches have nodes of a few fF (R-1). Fix: none taken; every
whole-converter deck stays on gear at the default tolerances, at about 1.4 times the cost of
reltol 2e-3 (30 % fewer CPU-s a cycle on those windows).

## Every fourth code narrow: the flash's +-250 mV comparators tripped beyond +-334 mV (whole converter)
Seen: the ramp at tt_1v80_27 (own `signoff sim`, gear, schematic, the cells of commit 645f3bf):
the coarse pass at 0.8 LSB left 44 codes unread, 42 of them codes 4k + 2; the second looks found
codes 2, 6, 10 and 14 present, 0.6 to 0.7 LSB wide, and the codes 4k and 4k + 3 average about
1.4 LSB. Probe (own runs, two 25-cycle windows at 0.2 LSB a cycle, stage 6's residue and the
flash's latched decisions saved): the flash's 0 mV comparator switched between residues of -6.6
and +6.6 mV, but its +250 mV comparator never set, up to +333 mV, and its -250 mV comparator
never cleared, down to -377 mV.
First guess, wrong: the StrongARM's input pairs fully steered before 250 mV. The comparator alone
(own probe at tt, inputs at a 0.79 V common mode through 50 ohm, thresholds 0.925/0.675 V) trips
between 250 and 270 mV.
Cause: the strobe's kickback on stage 6's output. Stage 6's output carried only the three flash
comparators' gates; when CLKC1 rises, their tails fall and pull the gates down, and stage 6's
output common mode drops by 60 to 75 mV within 0.2 ns and stays there while the comparators
decide (its CMFB is switched-capacitor, slow to that). The threshold pair sits on decoupled taps at
0.8 V and does not move. At 250 mV from balance the trip point is where the two pairs' currents
balance, and it moves about 2 mV a mV of common-mode difference between the pairs (own probes:
the comparator alone at a 0.73 V input common mode trips at 390 mV). Own probe of stage 6 driving
the flash (bias, clock generator, ladder, stage_tg, the flash) reproduced the converter's reading.
Fix: stage 6 loaded as stages 1 to 5 are, by a next stage's sampling capacitors Cs and Cf (two
198 fF cap_mim_m3_1 a side, in spice/flash.spice): the kick falls under 10 mV and the trip points
lie within 21 mV of +-250 mV at the five corners and sf/fs_1v62_m40 (own probes). Half of that
(one capacitor a side) left 25 to 45 mV. Also tried: lvt input devices of a third the area, which
kick less and move about 1 mV a mV (trip points within 14 mV), but their offset sigma over 30 samples
at tt was 18.6 mV (W/L 1.0/0.5), 15.4 (1.5/0.5) and 13.5 (2.0/0.5) against 11.0 mV now, and the
specification asks for one comparator design in every sub-ADC and the flash: not taken. A bench
of its own now holds it (the flash bench, row flash_threshold); its failing case is the first
cut's flash without the load (tests/faults/flash_no_load.patch: 999, no trip within 60 mV of
+-250 mV, own run at tt).

## Residue 0.4 % at the first judged sample at ff_1v62_125 and fs_1v62_125 (crossed corners)
Seen: the residue bench at the eight crossed corners (own `signoff sim`, schematic, the cells of
commit 645f3bf): met at six, 0.029 to 0.037 %; 0.406 % at ff_1v62_125 and 0.392 % at fs_1v62_125,
both from sample 3 alone (the third cycle after start-up, +0.4 V in, residue 3.9 to 4.1 mV low);
every later sample under 0.05 %. Probe (own reruns of the ff_1v62_125 deck): with +0.4 V moved to
the sixth sample, that sample read 0.010 %; the boosted switch's VGS stays 1.34 to 1.37 V and the
bottom plate tracks the input to 0.1 mV at every sample, so not the switch; VICM moves by 20 mV
over the first samples.
Cause: the bench, not the stage. It held WAKE low from power-up, as if the logic were converting,
so the OTAs' CMFB started from no preset, and their output common mode took about five cycles to
settle (own probe of stage 6 at tt: 0.42 V at the first sample, 0.79 V after five). In the
converter the logic holds WAKE high in reset and one running cycle more (rtl/balsa_logic.sv),
presetting the outputs to VCM and the CMFB's control plates, and no sample is taken before.
Fix: the residue bench (and the drawn stage's, and the flash bench) drive WAKE as the logic does,
high until the third CLK rising, with one start-up cycle more before the first judged sample.
Own `signoff sim` of the residue bench at all eight crossings afterwards: 0.031 to 0.041 %, the
worst at ff_1v62_125; at tt_1v80_27 0.0313 % (0.0314 % before).

## Two stray codes at code 151 in the ramp at tt: a code latch lost its state in one time step (whole converter)
Seen: the ramp at tt_1v80_27 after the flash's fix (own `signoff sim`, gear, schematic): 255
codes read, and at code 151's place two samples read 160 and 127 (inputs 92.0 and 95.1 mV, among
150 and 152), so 151 went unread. Probe: segment 2's own deck rerun to just past those samples
with stage 2's and stage 3's internal nodes saved (own runs with a .spiceinit like signoff's; without it
the same deck read no stray code) reproduced the codes sample for sample. At the CLKC2 edge of
10.894 us, stage 2's comparators both decided "above" on a +190 mV residue within 0.8 ns, the
stage froze at 2 ns with BH = BL = 1 and closed DP, and then, 15 ns after the edge, in one time
step of 0.96 ns that followed two of 2.3 ns, with EN low and nothing driving them, both code
latches (XH, XL) went from 0 to 1.3 V: BH = BL = 0, DM closed in place of DP, and stage 2 amplified
with the wrong reference. At the same edge stage 4 read d = +1 on a -264 mV residue (its
internal nodes were not saved). Cause: the simulation, as the review of the first cut (R-1) suspected: a latch
node of a few fF swings a few fC, under ngspice's default charge tolerance (chgtol, 10 fC) in the
truncation-error test, so a step that flips it is accepted; gear at the default tolerances is not
enough for these latches over long quiet steps. The same deck at gear with chgtol = 1e-15 (own
run) read 150 151 152 153 there, no stray code, at 1.76 times the time points (38,336 against
21,789). Fix: not yet; the setting is not changed (commit af030d7 and after), since its cost would have to be
carried by every whole-converter bench. Next: the latches' nodes and keepers sized so that no
step can flip them unseen (pending `latch-keepers`), or that setting shown and paid for (on the
first cut's cells chgtol = 1e-15 itself read a stray 128 on another window, R-1, so it is not yet
shown either).
Since: the ramp bench runs its decks at the reference setting, gear with chgtol = 1e-16
(balsa/deck.py, REFERENCE). Own signoff sim of the ramp at tt_1v80_27 (the cells of commit
e5688f4, which are those of ac72b24): the same 332 input samples as the run at the default, every
code read by the coarse ramp, no stray sample; five samples read differently from that run, all
now on the ramp (160 and 127 at code 151's place read 151 and 152; 23 and 103 read 25 and 105; 152
read 153), the other 327 identical. Cost: 61 to 63 CPU-s a cycle with eight runs on the machine.
The wake bench and the other whole-converter decks keep gear's default until a later design step on the clock
generator (R-14) pays for the setting (`latch-keepers` stays pending for them).

## The ramp's second look ran with a reversed window (ramp bench)
Seen: in the same ramp, the second look for code 151 simulated 1 ns and read nothing, and the
bench counted 151 missing. Cause: the window ran from the highest input of any sample below the
code to the lowest of any sample above it; the stray 127 (above the code's place) and 160 (below
it) made that window negative, and the check caught only a window too wide. Fix: the window runs
from the last sample of the nearest lower code read to the first of the nearest higher one, up
to four coarse steps wide, and anything else stops the bench with the reason (benches/ramp.py);
the bench also prints the samples more than 2 LSB off the ramp around them
(balsa.measure.sparkles, with a test case of known answer).

## 9.3 uA asleep at tt in CI: the wake bench's initial conditions missed the flash (wake bench)
Seen: the CI run of commit af030d7: pd_ua 9.29 uA at tt_1v80_27 (0.0077 uA in the run before), the
stretch row missed; 0.27 uA at ff_1v98_125, the locked row, met. Cause: the bench, after this
commit moved the flash into its own block (spice/flash.spice): run C starts from the operating
point asleep, with an .ic on each comparator's raw nodes so that the operating point does not
leave a StrongARM balanced and conducting (see "26.7 uA asleep" above); the flash's raw nodes
were now xdut.xflash.rf*, the .ic still named xdut.rf*, and ngspice only warned ("IC on
non-existent node ... ignored") and ran on. Fix: the .ic names the flash's nodes inside its block
(benches/wake.py), and balsa/deck.py now fails a run whose log has such a warning, as it fails an
error. Own `signoff sim` of the mended wake bench at tt_1v80_27 (after that CI run, not a whole CI):
pd_ua 0.0077 uA again, wake 7.502 cycles, active 1.3348 mW; at ff_1v98_125 (the locked row's
corner) 0.2711 uA, wake 7.502 cycles.

## Bench and fault files while building (flash bench, planted faults)
- The flash bench's post script first counted 27 CLKC1 edges where it expected 26: the input of
  cycle k is judged at the CLKC1 of cycle k + 1, and it counted from cycle k. Fixed before the
  bench was run for a figure (own run at tt).
- Two planted-fault patches no longer applied to the cells: comparator_input_length (a comment
  line beside M1 had changed) and mdac_feedback_cap (the MDAC's capacitors are now four unit
  capacitors each). Rewritten onto the present cells and each run once on a patched copy (own
  runs at tt_1v80_27): the offset row fails (four samples -48 to -62 mV, four with no figure);
  residue 0.959 %.

## The model's first fit cost eleven times its aim (model fit)
Seen: the first model/fit.py took 560 to 720 CPU-s a corner (own runs at tt_1v80_27, ss_1v62_125
and ff_1v98_m40, six to eight simulations on the machine), against about 60; the model bench runs
45 times in CI (five corners nominal, eight mismatch samples at each), about 7 to 9 core-hours.
Cause: every search step of the comparators' trip points was a transient of the whole six-stage
deck at chgtol = 1e-16 (about 32 CPU-s a step, nine steps, and the flash's nine more on stage 6),
and the residue steps took nine cycles with ten load comparators and the flash strobed in each.
Fix: the trips from a deck of the comparators alone (fit_cmp.sp: fifteen comparators, each its own
instance and input, raw nodes loaded as in the stage; 11 to 14 CPU-s for seven steps), the residue
steps in six cycles with the next stage's comparators as their gate capacitance (they strobe after
the read instant), and the stage-1 sine deck not run under mismatch (the switch's distortion is
not what mismatch moves). Own runs: 190 to 230 CPU-s a run with four to nine runs on the machine,
then about 150 with one warm cycle and the lighter comparator load (README, CI time table for
CI's figures). Still over the aim: pending ci-budget.

## The fit's bounds stopped the model's planted fault before the model judged it (model fit)
Seen: one unit of stage 1's feedback capacitor drawn 1 um short (tests/faults/mdac_feedback_cap)
made the fit raise, "stage 1 r = 0.5126 outside its plausible range [0.49, 0.51]", so the bench
crashed instead of printing an SNDR under 45 dB (own run of the model bench at tt_1v80_27); a
crash is no catch. Cause: g and r were bounded within 2 %, about what the design allows, which
made the fit judge the circuit. Fix: bounds of 10 %, which still catch a fit gone wrong (a lost
capacitor gives g = 1 or 3); the model now prints 43.96 dB for that slip (own run, patched copy).

## Stage 1's sampling noise read 14 uV at ss_1v62_m40 (model fit)
Seen: the fit raised at ss_1v62_m40, nominal and both mismatch samples run: stage 1's .noise of
the sample phase gave 14 uV rms, under its 30 uV bound (kT/C of 400 fF is about 90 uV a side at
-40 C). Cause: in a DC operating point the bootstrapped switch is only as on as its boost
capacitor's charge there, which a transient sets; at that corner it was off, and the noise of an
open switch falls below the integration's 1 kHz start. Fix: stage 1's sampling noise is taken as
stage_tg's (the same 198 fF Cs and Cf a side, TGs that are on at DC; kT/C does not depend on the
switch's resistance); stage 1's own figure is kept in the fit's record.

## A code latch kept the undecided state with 20 fF more on its outputs (stage logic)
Seen: while the fit's stage deck was built, 20 fF more on BH and BL (beyond the stage's own 10 fF
estimate) left both low for +0.49 V in, and the DAC took d = -1 (own run of the fit's stage deck at
tt_1v80_27). Cause: the code latch's hold loop in cells/stagelogic runs through the BH/BL output
inverters, which had not followed when EN closed the loop. Not fixed: the deck keeps the stage's
own 10 fF; the latch's margin against the logic's real input load and wiring is untested (pending
latch-keepers).

## PD cleared DOUT asynchronously, off the CLK-rising contract (balsa_logic)
Seen by reading rtl/balsa_logic.sv: PD or !BIASOK
cleared DOUT and DVALID at once, so a reader sampling on CLK falling could take DVALID high with a
half-cleared DOUT. Fix: DVALID falls at once with PD or !BIASOK; DOUT loads only codes that leave
with DVALID high and holds its last code asleep; it is cleared only while PD and BIASOK are both
low (power-up, DR-6). The logic bench checks the contract through PD pulses: the former RTL gave
207 failures and 4 unknowns under the new benches (own run of the logic bench).

## 25 uA asleep at ss_1v62_125 with the flow's logic netlist (wake bench, run C)
Seen: the CI run of commit ac72b24 (README) read pd_ua = 25.27 uA at ss_1v62_125, all of it on
VDDD (on VDDA 0.03 uA), against 0.039 uA in the CI run of commit af030d7; 0.0087 to 0.53 uA at the
four other corners, and 0.4175 uA at ff_1v98_125, where the binding row (<= 10 uA) holds; the
stretch row (<= 2 uA at every corner) gates nothing and missed there. Run C starts from the
operating point asleep. Two things had changed under it at once: the kit-cell logic became the
stock flow's final netlist (clock tree, port buffers, hold cells), and the logic's new output
contract no longer clears DOUT asleep. Two causes, each shown by an own probe of run C's deck at
ss_1v62_125:
1. DOUT[6]'s flip-flop (X62, a dfrtp_1 whose reset is held off asleep) sat with its storage nodes
   at 0.66 to 1.02 V, the balanced point that the operating point found and that a real latch
   leaves within nanoseconds. Fix: run C holds every dfrtp_1's slave latch at Q = 0 by an .ic
   through the operating point (benches/wake.py, flop_ics), as the comparators' raw nodes already
   were: DOUT holds code 0, as after power-up. (Those initial conditions went once the logic's
   reset cleared DOUT asleep: "DOUT unknown after a power-up with PD high" below.) The bench's run C then read 18.63 uA, still all on
   VDDD (own signoff sim of the wake at ss_1v62_125).
2. The rest: 0.641 uA in each of the flow's 29 hold cells (dlygate4sd3_1), 18.59 uA in all (the
   operating point's drain currents, `show m : id`). Their pfet_01v8_hvt W=0.42 L=0.5 devices
   leak when off in the kit's combined continuous models at ss, which the signoff tool's header
   loads: 0.66 uA at 125 C, 0.14 uA at 27 C, 18 nA at -40 C, one device alone at 1.62 V; the same
   device reads 2 pA at tt and ff in those models and in libs.tech/ngspice's ss model (own
   operating points). Only three cells of sky130_fd_sc_hd have that device: dlygate4sd3_1,
   clkdlybuf4s50_1 and clkdlybuf4s50_2. Fix: the flow does not use them (flow/config.mk,
   DONT_USE_CELLS); its hold repair took 65 clkdlybuf4s25 cells instead, setup slack 116.2 ns,
   hold slack 0.196 ns, 0 route violations (`make logic`, own run).
With both: run C at ss_1v62_125 read 0.041 uA asleep (0.032 uA on VDDA, 0.009 uA on VDDD), and its
codes 160 from the first DVALID code, 7.0 cycles after PD fell (own run of the wake bench's run C
deck, the flow's new netlist, schematic).

## The model and the transistors differ by 25 LSB on the ramp at tt (agreement)
Seen: own signoff sim of the ramp at tt_1v80_27 (cells of commit ac72b24, the model fitted in the
same run): agree_lsb = 25. 328 of the 332 samples lie within 1 LSB of the model. The 25 comes from
the two stray samples at code 151's place (160 and 127 against the model's 151 and 152), which the
second look reproduced at the same inputs: the code latch of stage 2 that flips in one time step
at gear's default chgtol (the failure "Two stray codes at code 151" above, R-12), a fault of the
transistors' simulation, not an effect the model leaves out. Two more single samples read 2 LSB
below a monotonic run (23 24 23 25 and 103 104 103 105, each 0.15 LSB above a transition, the
model 25 and 105); likely the same fault in a later stage, not shown then.
Attempt 2: the ramp's decks at gear with chgtol = 1e-16 (balsa/deck.py, REFERENCE; R-12), nothing
else changed. Own signoff sim of the ramp at tt_1v80_27 (the cells of commit e5688f4, the same as
ac72b24; the model fitted in the same run): agree_lsb = 1, met. The four samples above and one
more now read the ramp's codes (25, 105, 151, 152, 153); the other 327 samples read as before. So
the 2 LSB samples were the same integration fault: the model was missing no effect there.

## Comparator offset sigma 11.0 mV at tt and 11.8 mV at ss_1v62_m40 against 10 mV (comparator) - open
Seen: the offset bench over 30 samples (CI run of commit 645f3bf and every CI run since,
schematic): 11.0 mV at tt_1v80_27 and 11.8 mV at ss_1v62_m40, against the plan's 10 mV. The
cell's note counted 2 x 4.0 mV for the two input pairs by hand. Cause, from 5 mV gate shifts on one
device at a time (own runs, tt, no mismatch): at the +-125 mV thresholds each pair is partly
steered, so the input device at the higher gate moves the trip point 1.36 times its shift and the
one at the lower gate 0.64 times: 2.13 x 4.0 = 8.5 mV from the four input devices alone; each tail
(W=2.0 L=0.15, the smallest area in the cell) 0.24 times, each latch nmos 0.19 times.
Attempts (own runs of the offset deck over the same 30 seeds, with the signoff tool's .spiceinit;
without it the same seeds read 9.1 and 9.5 mV, the figures of the first cut's note), sigma at
tt_1v80_27 / ss_1v62_m40:
1. tails W=4.0 L=0.3 (four times the area, the same W/L): 10.56 / 11.62 mV;
2. latch devices W=3.0 L=0.45: 10.96 / 11.83 mV;
3. input devices W=2.2 L=0.525 (the same area, less steering): 10.37 / 11.34 mV;
4. input devices W=3.3 L=0.55 (1.6 times the area) with the tails of 1: 7.67 / 8.46 mV, and the
   signoff tool's offset bench read the same (signoff sim --samples 30, schematic); W=2.6 L=0.55:
   8.88 / 9.77 mV; W=2.8 L=0.65: 7.55 / 8.27 mV. With 4 in the cell and in the drawn stage
   (layout/stage1.tcl), the drawn stage passed DRC, LVS and its extracted residue (worst 0.1974 %,
   signoff run of signoff/stage1.toml), and the comparator and residue rows held at the five
   corners, but the flash's trip points on stage 6's residue moved by about 10 mV at every corner:
   flash_err_mv 29.5 (tt_1v80_27), 21.3 (ss_1v62_125), 28.0 (ss_1v62_m40), 27.8 (ff_1v98_125) and
   41.4 mV (ff_1v98_m40, over the 30 mV limit) against 19.2, 17.8, 11.1, 17.4 and 25.5 in the CI
   run of commit ac72b24 (own signoff sim of the comparator, flash and residue benches). Likely
   path, not shown: the flash decides after stage 6 has left closed-loop feedback (the late
   strobe of the review of the drawn stage, R-14), so the larger input devices' charge at the
   decision lands on an output that nothing holds. Not taken: the cell keeps W=3.3 L=0.35.
Next: the larger input pair (4) once the strobes decide while the stage that feeds them holds its
output (a later design step on the clock generator, R-14), with the flash bench run again at the five corners.

## A stray second code in the wake's run C at tt with the flow's new hold cells (wake bench)
Seen: the CI run of commit 2373c22 (stopped when this was seen): run C at tt_1v80_27 read
160 127 160 160 160 160 160 160 for a held +127 mV (ideal 160), so wake_cycles = 99, at gear's
default chgtol; its other runs and run C at ss_1v62_125 (pd_ua 0.0411 uA, 7.752 cycles) were right.
The CI run of commit ac72b24 had read eight 160s there with the former netlist (its hold cells
dlygate4sd3_1) and without the held flip-flops' initial conditions. 160 and 127 are the values
that the ramp's two stray samples read at code 151's place at gear's default (above, R-12).
Cause: the simulation. The same deck (own run, the CI's run C deck at tt_1v80_27) at gear with
chgtol = 1e-15 read eight 160s, at 1.9 times the accepted time points (682 against 352 a cycle).
Fix: run C, whose transistors decide the wake's figures, integrates at the reference setting,
gear with chgtol = 1e-16 (benches/wake.py); runs A, B and D keep gear's default until a later design
step on the clock generator (R-14) pays for the setting in every deck with latches (pending `latch-keepers`).

## Wake run C at ff_1v98_125 at chgtol = 1e-16: DVALID 9.5 cycles after PD (wake bench)
Seen: the CI run of commit ea4f5ab (README): wake_cycles = 99 at ff_1v98_125. Run C (the flow's
kit-cell logic, now at gear with chgtol = 1e-16) read five DVALID codes, all 160, the ideal code;
DVALID rose 9.5 cycles after PD fell, so the bench's 15 cycles held fewer than the six codes after
the first that its code check needs (R-6), and it printed 99. Runs A, B and D there, and run C at
the four other corners (7.0 cycles, eight codes), were right. The same deck at gear's default
chgtol, rerun to 10.5 cycles after PD with BIASOK, WAKE and the logic's clock saved (own run):
BIASOK high 0.14 cycles after PD fell, WAKE low at 2.5, DVALID high at 6.5 cycles, as designed.
The same deck at the reference setting with those nodes saved (own run): BIASOK high at 0.14
cycles, WAKE low at 2.5 and the logic's clock CLKL edge for edge as at the default, but DVALID
high at 9.5 cycles. Every node saved in both runs to 7 cycles after PD (own runs): the first net of the logic that
differs is its input bl_1, stage 2's BL code bit, 2.75 cycles after PD (high at the default, low
at the reference setting), then the nets behind it; so the two settings part at stage 2's code
bit in the first conversions after the wake. That difference is a comparator's decision near its
threshold, legitimate in both runs (the code latches' enables were high); it does not reach DVALID.
Cause: the simulation, not the logic. The DVALID count's flip-flops, compared edge by edge in
the same two runs (own runs, every node saved): at the reference setting five flip-flops of the
kit-cell logic (X52, X53, X149, X153, X155) changed together 5.499 cycles after PD, in one 153 ps
step from the CLK source's breakpoint, 0.66 ns before their clock's edge, with their clock low and
their reset off: the slave latch of X53 went from 1.98 to 0.17 V in that one step. They took the
values that the coming edge would give them, so the combinational logic behind them (the count's
next state) changed before the edge, and at the edge X54 took that next state instead of its own:
the count lost a step, and DVALID rose three cycles late. At gear's default, the same deck: no
flip-flop changed without its edge, and DVALID rose at 6.5 cycles; its eight codes, to 15 cycles
after PD, all 160 (own run, the CI deck at the default with the latches saved).
Neither setting is free of this. The same check on other runs (own runs, the CI's decks with the
latches and flip-flops saved): at gear's default, run A at tt_1v80_27 flipped the code latches of
stages 1, 3 and 5 together 1.555 cycles after PD with their enables low (its codes still right,
the latches rewritten at the next decision), and run C at tt_1v80_27 flipped those of stages 1 and
3 at 4.056 cycles and read 160 127 160 160 160 160 160 160: the stray second code of the CI run of
commit 2373c22 (above), reproduced, and its cause shown. Both flips at gear's default came 17 to
18 ns after CLK fell, in one step of about 1 ns after quiet steps of 2.6 to 2.7 ns, about where the
odd stages' deadline DL1 rises from its RC (16 ns after CLK falls in the ff_1v98_125 runs with
every node saved; DL1 was not saved at tt). Runs B and D at tt_1v80_27 and run C at
ff_1v98_125 at the default: none.
Fix: every whole-converter run is checked for such changes (balsa/trust.py: each flip-flop of the
kit-cell logic must change within 3 ns after its clock's active edge or while its reset or set is
asserted; each code latch of the stages, the flash's latches and the clock generator's PD gate only
while enabled), and a run with one is run again at the next setting, gear's default first, then
chgtol = 1e-16 (balsa/deck.py, SETTINGS and simulate_trusted); a run with one at both fails its
bench. The wake, sine, ramp and capture benches use it; the wake and sine print the settings tried.

## CI over the plan's time budget (CI time) - open
Seen: the CI run of commit ac72b24 took 4,728 s and 559 core-minutes; the CI run of commit
ea4f5ab (wake run C at chgtol = 1e-16) 109 minutes, red on the wake row; the CI run of commit
c5bd22f 6,063 s and 701 core-minutes, over the plan's 90 minutes of wall. In c5bd22f the sine,
one 75-cycle run started when the model's 45 runs were under way, was CI's last bench, alone
for its last 25 minutes. Wake run C (the flow's kit-cell logic) costs 64 to 97 CPU-s a cycle
against 26 to 47 for runs A, B and D (CI run of commit ac72b24, command.log of each run).
Cause: whole-converter cycles at two to seven times the plan's 14 CPU-s, and one long run at the
end of the schedule. Fix so far: the sine's record in four 27-cycle runs side by side (7.4
minutes of wall), wake run C takes its slot first: the CI run of commit 35838f9 took 3,887 s,
within the 90 minutes, but 646 core-minutes against 240 (pending `ci-budget`).

## make typical lost the ramp on a fresh machine: no scipy (Makefile, ramp bench)
Seen: on a fresh machine after `make build`, `make typical` ran the wake and the ramp's four
segments for 25 minutes, then the model's fit beside the segments stopped on
`ModuleNotFoundError: No module named 'scipy'`; function_typical, function and agreement read
"not measured". Cause: only .ci/run installed the Python packages (and listed them itself), and
the ramp bench printed no figure once the fit failed. Fix: requirements.txt lists the
packages; `make pydeps` checks them for the Makefile's and the benches' Python, installs a
missing one and stops naming it when it cannot be had, before any other step of typical, test,
model, corners, crossed, capture, core, datasheet and build; .ci/run installs from the same
list. The ramp prints missing_codes and the stray samples whatever the fit does, and a failed
fit leaves agree_lsb unprinted with its error. Failing case: `make typical` with
PYTHON=/tmp/novenv/bin/python3, a virtual environment without pip or scipy, stopped before any
build step, printing "make: missing Python package(s) for /tmp/novenv/bin/python3: scipy
(requirements.txt; ...)".

## The residue bench's first 20 samples repeated inputs (residue bench)
Seen: the first cut's residue deck (commit 7c33985) took 20 samples in 22 cycles, 7.27 us of
transient: the zero input and the full-scale steps twice, and +-0.45 and +0.2 V besides. Cause:
more inputs than the bench's coverage asks. Fix: 13 samples, every DAC level, both edges of both
thresholds and both full-scale steps, in 15 cycles, 4.96 us (commit ec2ea8c); with the start-up
cycle for WAKE ("Residue 0.4 % at the first judged sample" above), 16 cycles, 5.29 us.

## The fit's residue steps in fewer cycles (model fit)
Seen: the first fit's residue deck stepped +-0.2 V as well and warmed up for two cycles: nine
cycles of the six stages, 210 to 274 CPU-s a corner (own runs of the first fit). Cause: inputs and
warm-up beyond what g, r and vos need. Fix: one warm cycle and four inputs (+-0.49, +-0.06 V);
one warm cycle against two gave the same g and r to 1e-5, vos within 3 uV and tau within 1.3 %
(own runs at tt_1v80_27, schematic; commit ac72b24).

## The sine's one 75-cycle run ended CI alone (sine bench)
Seen: the CI run of commit c5bd22f: the sine, one 75-cycle whole-converter run, was CI's last
bench, alone on the machine for its last 25 minutes ("CI over the plan's time budget" above).
Cause: one long run at the end of the schedule. Fix: the record in four 27-cycle runs side by
side, part k with the sine advanced by 16 k samples (commit 35838f9). Split in two halves and in
the four parts, the record read the one run's 64 codes sample for sample, 48.80 dB each (own
signoff sim runs at tt_1v80_27, schematic; gear, largest step 2 ns for the parts, 10 ns for the
one run); four runs of 27 cycles cost 44 % more CPU than one of 75 and end in 36 % of its wall
time (the same own runs).

## The lost-state check passed a lost flash decision and a late code-latch flip (trust check, R-15)
Seen: design review R-15, synthetic waveforms through the check of commit e14caf0: the flash's
latches were judged against CLKC1's level, high about 163 ns of each cycle, so TH0 decided 3 ns
after its strobe and lost 14 ns later passed; a code bit lost 2.5 ns after EN fell passed (a 3 ns
window); the stage-level decks (the fit, residue, stage1_residue, flash, comparator) had no check.
Cause: the check judged when a latch changed, not what it held, with a window wider than any
output delay. Fix: balsa/trust.py judges what each element holds: a comparator's raw pair decided
once a strobe, never changing sides while the strobe stays high; a flash latch by its set (AN)
and reset (AP); a code latch against AH or AL as EN falls; a kit flip-flop against D at its edge.
Windows from the delays measured at ss_1v62_m40, the slow corner: kit flip-flop CLK to Q 0.55 ns
into 15 fF (own deck of dfrtp_1 and dfstp_1), code latch AH or EN to BH 1.06 ns (own signoff sim
of the residue and flash benches), flash latch AN to OUTP 1.22 ns (own signoff sim of the
comparator bench, OUTP rising through its two series PMOS): windows 1.0, 1.5 and 1.5 ns. Each
element is judged from its first clocked write on (a latch settling from the operating point is
its start). tests/test_trust.py holds the review's three cases, each flagged, and clean runs that
are not. Every deck with latches carries the check: the fit's stage, comparator and sine decks,
residue, stage1_residue (signoff names the extracted stage's logic nets xs1.xlog_NET), flash,
comparator, offset (each of its twelve runs) and every whole-converter run.

## A flash comparator balanced for 42 ns, its latch moving before its reset crossed mid-rail (flash bench, trust check)
Seen: the flash bench at ss_1v62_m40 with the new check (own signoff sim): the 0 mV comparator,
its input at its trip point, held both raw nodes near 0.6 V for 42 ns after its strobe, then
decided; TH1 fell 20 ps before AP crossed half the supply, and the check named it a change with
its reset off. Cause: a real, slow decision, and the latch's NOR gate switching below half the
supply. Fix: a cause may cross up to 0.1 ns after its effect (balsa/trust.py, RACE); the late
decision itself is the comparator's, read by the flash bench 8 ns after the strobe as before.

## DOUT unknown after a power-up with PD high (balsa_logic, R-16)
Seen: design review R-16: DOUT was cleared only while BIASOK was low with PD low, so after a
power-up with PD high it stayed unknown until PD fell; judged from 3 ns, the reset test printed
`DOUT xxxxxxxx at 3.000 ns`, unknowns = 1 (the test judged DOUT only from 1 ns after PD fell).
Cause: the hold-through-PD contract ("PD must not clear DOUT") left nothing to define DOUT at a
power-up asleep. Fix: the logic's reset (PD or !BIASOK) clears DOUT with the rest of the logic, so
DOUT is 0 while DVALID is low; the reset test judges every output from 1 ns after each case's
reset. Own signoff sim of the logic bench on the new RTL: failures = 0 (45,129 checks), unknowns =
0; the planted fault logic_dout_hold (the former clear) reads unknowns = 1 and failures = 241 on a
patched copy. A reset that starts at the reader's CLK falling may give one mixed word, as with any
asynchronous clear (the logic's port table: change PD away from CLK falling). The wake bench's
initial conditions on DOUT's flip-flops went: own signoff sim of the wake at ss_1v62_125
(schematic, the flow's netlist of the new RTL): pd_ua = 0.0416 uA (0.0408 with them),
wake_cycles = 7.752, every run trusted at the first setting.

## The model's DNL was mostly the histogram's noise (model bench, R-17)
Seen: design review R-17: an ideal converter with 0.22 mV of noise a stage read 0.127 to 0.158 LSB
of DNL on the bench's ramp of 32 hits a code (three seeds; 0.029 without noise), against 0.128 to
0.253 LSB signed off with mismatch (CI run of commit 35838f9). Cause: the ramp took the stages'
noise draws, which moved each code's hits at its transitions, and the mismatch the row judges lay
below that floor. Fix: DNL and missing codes from the same ramp without noise draws, the noise kept
in the sine's SNDR; the bench prints dnl_floor_lsb, the ideal converter through the same ramp,
0.029 LSB. At tt_1v80_27 with mismatch: 0.096 to 0.159 LSB over 8 samples, 0.0655 nominal (own
`signoff sim` of the model bench, model fitted from the schematic). A ramp with 256 hits a code and
the noise on cost 8 times the ramp's Icarus time and read 0.070 to 0.101 LSB over three seeds on
the nominal parameters, against 0.043 without noise. A transfer with one code 0.3 LSB wide reads
-0.6865 at code 160 at noise seeds 0, 1, 2 and 5 (tests/test_model.py); with the noise draws back
on the ramp, all four seeds failed that case (own run on a patched copy of the bench).

## Two runs C lost a state at the first setting under the new check (wake bench, CI)
Seen: the CI run of commit e8136da, wake bench, run C (the kit-cell logic) at gear with a 2 ns
largest step: at ff_1v98_125 flip-flops X141 and X52 of the flow's netlist took their coming
values 0.5 ns before their clock pins rose, in steps of 0.02 to 0.2 ns after the CLK source's
corner at 2641.0 ns, their resets off (X52 then took D at the edge as well); at ss_1v62_m40 the
flash's 0 mV comparator, its input at its trip point, sat balanced for 20 ns and then, in one 1 ns
step, ended on the other side from the one its raw pair was heading to (0.16 V apart), and TH1 was
reset. Cause: ngspice ending a step on the wrong one of two solutions, as in R-12; the check of
commit e14caf0 would have passed the second (TH1 moved while CLKC1 was high). Fix: none needed in
the circuit: both runs ran again at chgtol = 1e-16 and were trusted (wake_cycles 7.502 and 7.502,
every code its ideal code). Cost: 36.7 and 47.2 core-minutes more in that CI run.

## The model's fit at chgtol = 1e-16 cost twice the project's first setting (model fit)
Seen: the fit's latch decks ran only at gear with chgtol = 1e-16: 153 to 245 CPU-s for the six
stages' residue steps a run in the CI run of commit e8136da, 45 runs. Cause: the reference setting
where the project's settings with the lost-state check would do. Fix: the fit's stage, comparator
and sine decks take balsa/deck.py's settings in turn (model/fit.py, SETTINGS, run_checked). Shown
by own signoff sim runs at tt_1v80_27 and ss_1v62_m40, nominal and two samples each, against the
same runs of that CI at the reference setting: every deck trusted at the first setting; sndr_db
equal or 0.01 to 0.02 dB apart; dnl_lsb equal in five runs, one hit of 32 apart in one (0.1276
against 0.1586 LSB, tt_1v80_27 sample 1, at the method's resolution); missing codes 0 in all; the
six stages' fitted g within 1.2e-4, r within 5e-5, vos within 11 uV and tau within 3.5 %; the
residue steps' CPU 88 to 104 s against 153 to 245 (beside CI's load).

## A code latch of stage 5 held the wrong value for 4 ns after EN fell (model fit, ss_1v62_m40) - open
Seen: the CI run of commit 9a07f21, the model's fit at ss_1v62_m40 mismatch sample 7, fit_stages at
the first setting: stage 5's upper code latch held 0 as EN fell while AH was 1 (505.55 ns), then
moved to 1 with EN low 4 ns later; the deck ran again at chgtol = 1e-16 and was trusted. Cause not
shown: the first setting's waveforms were overwritten by the second run. Either ngspice ending a
step on the wrong solution (R-12), or a real race in cells/stagelogic between the freeze (EN falls
a few gates after both comparators decide) and the latch's write through its hold loop, slow at
the cold slow corner with mismatch. The stage logic's redesign (R-14, R-19) is to settle it.

## Drawn stage 1 over the residue limit when the input moved while it amplified (stage 1 layout)
Seen: stage1_residue with a +0.10 V sample (d = +1, just above the upper threshold) after +0.49 V
and with -0.49 V coming in during its amplify phase read 0.2378 % of full scale at ff_1v98_m40
(own `signoff sim`, extracted), 2.38 mV high on that sample; the former 13-sample sequence read
0.198 %. Cause, two terms of the drawn MDAC's wiring: (1) the N half was the P device list
reversed with the same column order, so N_MTOPPn's SUMN column faced N_MSS's INN column while the
P twins faced VICM: INN coupled 0.97 fF to SUMN and 0.66 fF to SUMP, 0.315 fF of differential
feedthrough from an input that moves while the stage amplifies (coupling_diff_ff left the inputs
out); (2) each unit's top plate faced its left neighbour's bottom-plate metal4 strap, and the
array's order made those neighbours differ between Cs and Cf: net of the other half, Cf's plates
reached their summing node through 0.34 (P) and 0.50 fF (N) more wiring than Cs's, a Cs/Cf of
about 1 - 0.002. Fix (layout/stage1.tcl): the N half's devices in mirror (columns and body tap
from the right), and a VSS metal4 fence in each gap of the MIM array: INN 0.6556 / 0.6557 fF to
SUMP / SUMN, INP 0.7198 / 0.7199 fF, Cs and Cf wiring 0.014 fF apart on average; residue 0.072 to
0.102 % over the five corners (own `signoff sim` and the CI run of commit 96fe5c1, extracted), DRC
clean, LVS matched. The fences alone left the average 0.11 fF apart.

## Floating metal2 columns in the drawn OTA and comparators (stage 1 layout) - open
Seen: the extracted stage has three nets named by their place (net_900_13_n83_825_m2 in the
OTA, net_78_735_n33_425_m2 and net_161_21_n33_425_m2 in the comparators), each with a 1e15 ohm
tie from the extraction. Cause: in layout/stage1.tcl's `channels`, an empty track ("-") that
stands in both channels gets a joining column like a net, and a short track at each end. The
OTA's couples 3.19 fF to SUMP (the OTA's INN column) and 3.30 fF to VBN; each comparator's
1.48 fF to its RAWN alone. Dropping the column (tried on a copy) coupled VBN's column to SUMP's
directly, 3.85 fF against 0.08 fF to SUMN: the fix needs a shield or a gap between those
columns as well. Not fixed yet.
