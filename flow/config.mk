# ==============================================================================
# config.mk: balsa_logic in the stock OpenROAD flow, sky130hd
# ==============================================================================
# OpenROAD-flow-scripts at $FLOW_HOME; flow/run.sh sets BALSA_ROOT and WORK_HOME
export DESIGN_NAME     = balsa_logic
export DESIGN_NICKNAME = balsa_logic
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(BALSA_ROOT)/rtl/balsa_logic.sv
export SDC_FILE        = $(BALSA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow: ss_n40C_1v60, slower here than ss_100C_1v60 (setup slack 115.79 against 116.94 ns);
# fast: ff_n40C_1v95, faster than ff_100C_1v95 (hold slack 0.19 against 0.21 ns);
# OpenSTA of one routed run of flow/run.sh at each; the SDC's 5 % derate on both
LIBDIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
# Hold repair without the three cells with pfet_01v8_hvt W=0.42 L=0.5: in the kit's combined
# continuous models that device leaks 0.66 uA off at ss, 125 C; 29 dlygate4sd3_1 hold cells drew
# 18.6 uA asleep at ss_1v62_125 (wake bench, run C, own run; docs/failures.md).
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1 sky130_fd_sc_hd__clkdlybuf4s50_1 \
    sky130_fd_sc_hd__clkdlybuf4s50_2
export SETUP_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
export NUM_CORES        = 2
