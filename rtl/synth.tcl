# Synthesis of balsa_logic to sky130_fd_sc_hd cells, for the transistor-level wake bench (DR-12).
# Run from the project root by `make logic` (yosys -c rtl/synth.tcl); LIB names the Liberty file.
yosys -import
set lib $::env(LIB)
read_liberty -lib $lib
read_slang rtl/balsa_logic.sv
hierarchy -check -top balsa_logic
synth -top balsa_logic -flatten
dfflibmap -liberty $lib
abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
# abc gives each flip-flop its own copy of the reset gate: merge the identical cells.
opt_merge -share_all
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge
tee -o build/logic/stat.txt stat -liberty $lib
write_json build/logic/balsa_logic.json
write_verilog -noattr build/logic/balsa_logic_syn.v
