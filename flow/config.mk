# config.mk: balsa_logic through the kit's stock OpenROAD flow (OpenROAD-flow-scripts at
# $FLOW_HOME) on sky130hd. Run by flow/run.sh, which sets BALSA_ROOT and WORK_HOME.
export DESIGN_NAME     = balsa_logic
export DESIGN_NICKNAME = balsa_logic
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(BALSA_ROOT)/rtl/balsa_logic.sv
export SDC_FILE        = $(BALSA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast Liberty, each repaired and timed with the SDC's 5 % derate: the kit's ss at
# 1.60 V, -40 C and its ff at 1.95 V, -40 C. At 1.60 V the cold ss is the slower here: OpenSTA of
# one routed run (flow/run.sh, slow corner then ss 100 C) gave a setup slack of 115.79 ns with
# ss_n40C_1v60 against 116.94 ns with ss_100C_1v60; the cold ff is the faster: hold slack 0.19 ns
# against 0.21 ns with ff_100C_1v95.
LIBDIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
# Hold repair without the three delay cells whose pfet_01v8_hvt devices are W=0.42 L=0.5: in the
# kit's combined continuous models (the signoff tool's) that device leaks 0.66 uA off at ss, 125 C
# (0.14 uA at ss, 27 C; pA at tt and ff and in libs.tech/ngspice's ss), so 29 dlygate4sd3_1 hold
# cells drew 18.6 uA asleep at ss_1v62_125 (wake bench, run C; docs/failures.md).
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1 sky130_fd_sc_hd__clkdlybuf4s50_1 \
    sky130_fd_sc_hd__clkdlybuf4s50_2
export SETUP_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
export NUM_CORES        = 2
