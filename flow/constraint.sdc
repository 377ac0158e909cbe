# ==============================================================================
# constraint.sdc: balsa_logic timing, clock CLKL at 330 ns
# ==============================================================================
# code inputs held a whole cycle by the stage logic (architecture, "Block diagram and timing")
#   odd stages bh/bl[0], [2], [4] and flash th  decide after CLK falling; captured on clk rising
#   even stages bh/bl[1], [3], [5]              decide after CLK rising; captured on clk falling
#
# measured, against CLK's 50 % at the clock generator's pin: flow/delays.sp, schematic, own runs
#   signoff sim build/delays.toml delays --corner ss_1v62_m40 --out build/signoff/logic.delays
#   signoff sim build/delays.toml delays --corner ff_1v98_125 --out build/signoff/logic.delays_ff
# (build/delays.toml: a scratch configuration, the locked corners, flow/delays.sp its one bench)
#                                        ff_1v98_125   ss_1v62_m40
#   CLKL rising after CLK rising           0.385         0.810 ns
#   CLKL falling after CLK falling         0.551         1.007 ns
#   code bits, first move (the clear)      2.53          5.43 ns    stage 1 and stage 2 alike
#   code bits, latest decision seen        3.72          8.41 ns
#   deadline DL1 / DL2 after its edge     15.89         29.67 ns
# input delays, referred to clk with the CLKL delay that makes each bound worse
#   max  DL1 29.67 + 5 (stage logic) = 35 ns after CLK; - 0.385 = 34.6 ns; + 5.4 margin: 40 ns
#   min  first move 2.53 - 1.007 = 1.52 ns; - 0.52 margin: 1.0 ns
# The 5 ns after the deadline is an allowance, not measured (every decision of the runs came
# before its deadline). The flash is taken as an odd stage (same comparator, strobed by CLKC1).
# The deck loads the clock generator with two stages, not six: the margins are meant to cover
# its slower phase edges in the converter (not measured).
# capture: the next clk edge of the other polarity, 165 ns after launch; held a whole cycle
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
# code bits: about 10 fF of wire (spice/stage.spice); edges 1 ns, slower than the deck's
set_input_transition 1.0 [concat $odd_bits $even_bits]

# pd, biasok: asynchronous; reset, released through the two-flop synchroniser
set_false_path -from [get_ports {pd biasok}]

# outputs: change after clk rising, read on CLK falling 165 ns later; 20 ns left to the
# reader's wiring and set-up; WAKE to the OTAs' CMFB switches, held the same way
set_output_delay -clock clkl -clock_fall -max 20.0 [all_outputs]
set_output_delay -clock clkl -clock_fall -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# 5 % derate (the specification's check)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
