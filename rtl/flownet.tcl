# ==============================================================================
# flownet.tcl: the flow's final logic netlist as Yosys JSON
# ==============================================================================
# for rtl/cells2spice.py; `make logic` runs it from the project root (yosys -c)
#   LIB      Liberty file: cell pins
#   NETLIST  the flow's 6_final.v (flow/run.sh)
yosys -import
read_liberty -lib $::env(LIB)
read_verilog $::env(NETLIST)
hierarchy -check -top balsa_logic
tee -o build/logic/stat.txt stat -liberty $::env(LIB)
write_json build/logic/balsa_logic.json
