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

RESULTS_TABLE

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

CI_TIME_TABLE
