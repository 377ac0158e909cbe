# constraint.sdc: balsa_logic in the kit's stock OpenROAD flow (flow/config.mk, flow/run.sh).
#
# The clock is the logic's clk port, the clock generator's gated CLKL: 330 ns, 50 %.
# The code inputs are held by the stage logic from one decision to the next, a whole cycle:
# odd stages (bh[0], bl[0], bh[2], bl[2], bh[4], bl[4]) and the flash (th) decide after CLK falling
# and are captured on clk rising; even stages (bh[1], bl[1], bh[3], bl[3], bh[5], bl[5]) decide
# after CLK rising and are captured on clk falling (architecture, "Block diagram and timing").
#
# Measured delays, flow/delays.sp (clkgen, bias, ladder, stage 1 and stage 2 loaded as in
# benches/residue.sp, gear at chgtol = 1e-16), own runs, schematic:
#   signoff sim build/delays.toml delays --corner ss_1v62_m40 --out build/signoff/logic.delays
#   signoff sim build/delays.toml delays --corner ff_1v98_125 --out build/signoff/logic.delays_ff
# (build/delays.toml: a scratch configuration with the locked corners and flow/delays.sp as its
# one bench), each against CLK's 50 % crossing at the clock generator's pin:
#                                        ff_1v98_125   ss_1v62_m40
#   CLKL rising after CLK rising           0.385         0.810 ns
#   CLKL falling after CLK falling         0.551         1.007 ns
#   code bits, first move (the clear)      2.53          5.43 ns    stage 1 and stage 2 alike
#   code bits, latest decision seen        3.72          8.41 ns
#   deadline DL1 / DL2 after its edge     15.89         29.67 ns
# The latest a code bit can move is an undecided comparator's, at the deadline: 29.67 ns, plus an
# allowance of 5 ns for the stage logic after the deadline (not measured: every decision of the
# runs came before its deadline), 35 ns. The flash's bits are taken as an odd stage's (the same
# comparator, strobed by CLKC1; its latch cell is not in the deck). The deck loads the clock
# generator with two stages, not six: its phase lines' edges in the converter are slower than
# here, which the margins below are meant to cover (not measured).
# Referred to the logic's own clock (CLKL), taking the CLKL delay that makes each bound worse:
#   latest move   35 - 0.385 = 34.6 ns after the clk edge of the strobing polarity; with 5.4 ns
#                 margin: input delay max 40 ns
#   earliest move 2.53 - 1.007 = 1.52 ns after it; with 0.52 ns margin: input delay min 1.0 ns
# A bit so launched is captured at the next clk edge of the other polarity, 165 ns after its
# launching edge, and holds until the next move a whole cycle after the launch.
# 5 % derate on every delay (the specification's check).

current_design balsa_logic

set clk_period 330.0
create_clock -name clkl -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clkl]
set_clock_transition 0.5 [get_clocks clkl]

set odd_bits  [get_ports {bh[0] bl[0] bh[2] bl[2] bh[4] bl[4] th[0] th[1] th[2]}]
set even_bits [get_ports {bh[1] bl[1] bh[3] bl[3] bh[5] bl[5]}]
set_input_delay -clock clkl -clock_fall -max 40.0 $odd_bits
set_input_delay -clock clkl -clock_fall -min 1.0  $odd_bits
set_input_delay -clock clkl -max 40.0 $even_bits
set_input_delay -clock clkl -min 1.0  $even_bits
# the stage logic drives its code bits into about 10 fF of wire (spice/stage.spice); edges
# taken as 1 ns, slower than the deck's
set_input_transition 1.0 [concat $odd_bits $even_bits]

# PD and BIASOK are asynchronous (reset assert, and release through the two-flop synchroniser);
# their pins are not timed against clkl.
set_false_path -from [get_ports {pd biasok}]

# DOUT and DVALID change after clk rising and are read on CLK falling, 165 ns later, off the
# macro: 20 ns of that is left to the reader's wiring and set-up; WAKE goes to the OTAs' CMFB
# switches and is held the same way.
set_output_delay -clock clkl -clock_fall -max 20.0 [all_outputs]
set_output_delay -clock clkl -clock_fall -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
