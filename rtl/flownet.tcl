# The stock flow's final netlist of balsa_logic (flow/run.sh: 6_final.v, sky130_fd_sc_hd cells) as
# Yosys JSON, for rtl/cells2spice.py. Run from the project root by `make logic`
# (yosys -c rtl/flownet.tcl); LIB names the Liberty file (cell pins), NETLIST the flow's 6_final.v.
yosys -import
read_liberty -lib $::env(LIB)
read_verilog $::env(NETLIST)
hierarchy -check -top balsa_logic
tee -o build/logic/stat.txt stat -liberty $::env(LIB)
write_json build/logic/balsa_logic.json
