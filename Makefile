# balsa-pipe: 8-bit 3 MS/s pipeline ADC macro on SKY130.
#   make netlists   leaf cells from xschem (cells/*.sch -> build/cells/*.spice)
#   make logic      balsa_logic: kit-cell SPICE netlist (the stock OpenROAD flow's, flow/run.sh)
#                   and the d_cosim image (Icarus)
#   make build      netlists, logic and the drawn stage 1 (layout)
#   make typical    ramp and wake at tt_1v80_27 on transistors, side by side (signoff sim)
#   make test       pytest, then `signoff run` whole on each configuration in signoff/
#   make corners    the ramp at the four other corners and stage 1's residue with mismatch (not in CI)
#   make crossed    each block's shortest bench at the crossed corners (corners/crossed.toml)
#   make capture    the flow's kit-cell logic capturing changing codes, one whole-converter run (not in CI)
#   make layout     stage 1 drawn by layout/stage1.tcl (Magic) into build/layout/
#   make core       layout, then `signoff run signoff/stage1.toml`: DRC (KLayout and Magic),
#                   netgen LVS of each leaf and of the stage, C-only extraction, and the
#                   stage-1 residue bench on the extracted stage
#   make layout-png docs/stage1_layout.png and stage1_mdac.png from the drawn stage (layout/plot.py)
#   make model CORNER=ss_1v62_125
#                   the model bench (fit, then the real-number model's SNDR, DNL and missing codes)
#                   and the whole-converter ramp with the model's agreement at one corner; prints
#                   their figures and rows
#   make datasheet  docs/datasheet.md and docs/plots/*.png from the figures of a named run:
#                   make datasheet RUN=build/signoff RUN_NAME="CI run of commit abc1234"

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LIB_TT   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SC   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELLS    := ota mdac mdac_tg bootsw comparator srlatch stagelogic clkgen bias ladder
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build netlists logic typical corners crossed test clean layout core layout-png model datasheet capture
all: build
build: netlists logic layout

netlists: $(CELLS:%=build/cells/%.spice)

# xschem needs ~/.xschem (an empty HOME has none); 'set undo_type memory' keeps parallel runs whole;
# cells/ is on the symbol path for the cells' own symbols (bootsw.sym, used by the mdac).
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/cells \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

build/cells/mdac.spice: cells/bootsw.sym

logic: build/logic/balsa_logic_cells.spice build/logic/balsa_logic_cosim.vvp

# The kit-cell netlist is the stock OpenROAD flow's final one (flow/run.sh, about 2 minutes on two
# cores; it writes 6_final.def beside 6_final.v), with its clock tree, port buffers and hold cells.
FLOW_OUT := build/flow/results/sky130hd/balsa_logic/base
$(FLOW_OUT)/6_final.v: rtl/balsa_logic.sv flow/config.mk flow/constraint.sdc flow/run.sh
	@mkdir -p build
	flow/run.sh build/flow > build/flow.log 2>&1 || { tail -30 build/flow.log; exit 1; }
	@test -s $(FLOW_OUT)/6_final.def || { echo "flow: no 6_final.def"; exit 1; }

build/logic/balsa_logic.json: $(FLOW_OUT)/6_final.v rtl/flownet.tcl
	@mkdir -p build/logic
	LIB=$(LIB_TT) NETLIST=$< TMPDIR=/tmp yosys -q -c rtl/flownet.tcl

build/logic/balsa_logic_cells.spice: build/logic/balsa_logic.json rtl/cells2spice.py
	$(PYTHON) rtl/cells2spice.py $< $(FLOW_OUT)/6_final.def $(KIT_SC) $@ build/logic/kitcells.spice

build/logic/balsa_logic_cosim.vvp: rtl/balsa_logic.sv rtl/balsa_logic_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -s balsa_logic_cosim -o $@ rtl/balsa_logic_cosim.sv rtl/balsa_logic.sv

# The main job: ramp and wake at tt_1v80_27 side by side (four whole-converter runs each). The ramp
# runs only here and in `make corners`, not in CI (benches/ramp.py; README, CI time table).
typical: build
	BALSA_RAMP=run signoff sim signoff/balsa_pipe.toml ramp wake --corner tt_1v80_27 -j 2

OTHER_CORNERS := ss_1v62_125 ss_1v62_m40 ff_1v98_125 ff_1v98_m40
comma := ,
space := $(subst ,, )
# The four ramps start together; their sixteen segments share the machine-wide slots (balsa/deck.py).
corners: build
	BALSA_RAMP=run signoff sim signoff/balsa_pipe.toml ramp --corner $(subst $(space),$(comma),$(OTHER_CORNERS)) \
	  -j 4 --out build/signoff/corners.ramp
	signoff sim corners/corners.toml residue --corner tt_1v80_27,ss_1v62_m40 --samples 8

# The flow's kit-cell logic capturing changing codes in one whole-converter run (benches/capture.py).
capture: build
	signoff sim corners/corners.toml capture --corner tt_1v80_27 --out build/signoff/capture

# Crossed corners (the issue "Crossed corners"): each block's shortest bench, outside CI.
CROSSED         := ss_1v98_m40 ff_1v62_125 sf_1v62_m40 fs_1v62_m40 sf_1v62_125 fs_1v62_125 \
                   ss_1v62_m40_rclow ff_1v98_125_rchigh
CROSSED_BENCHES := comparator loop headroom startup taps switch residue flash
crossed: build
	@for b in $(CROSSED_BENCHES); do for c in $(CROSSED); do \
	  signoff sim corners/crossed.toml $$b --corner $$c || exit 1; done; done

# The configurations run side by side (the whole-converter runs of balsa_pipe.toml wait for the
# machine-wide slots of balsa/deck.py, stage1.toml's short runs fill the cores between them); each
# one's output is printed whole when both have ended, and any verdict with a non-zero exit fails.
test: build
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/signoff
	@for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( signoff run $$c > build/signoff/$$n.out 2>&1; echo $$? > build/signoff/$$n.rc ) & done; wait; \
	rc=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/signoff/$$n.out; r=$$(cat build/signoff/$$n.rc 2>/dev/null || echo 1); \
	  echo "== exit $$r"; [ "$$r" = 0 ] || rc=1; done; exit $$rc

# The model at one corner: the model bench and the ramp (BALSA_RAMP=run: its whole-converter runs
# take the machine-wide slots of balsa/deck.py, about 200 core-minutes a corner) side by side; the
# full output stays in build/signoff/model.$(CORNER).out, the runs' logs in build/signoff/model.$(CORNER)/.
CORNER ?= tt_1v80_27
model: build
	@mkdir -p build/signoff
	@BALSA_RAMP=run signoff sim signoff/balsa_pipe.toml model ramp --corner $(CORNER) -j 2 \
	  --out build/signoff/model.$(CORNER) > build/signoff/model.$(CORNER).out 2>&1; rc=$$?; \
	echo "== make model CORNER=$(CORNER): SNDR, DNL, missing codes (model) and agreement (ramp)"; \
	grep -E '^(model|ramp) |^row (sndr|sndr_stretch|dnl|missing_codes|agreement|function|function_typical)[ ,]' \
	  build/signoff/model.$(CORNER).out || { echo "no figures: see build/signoff/model.$(CORNER).out"; rc=1; }; \
	echo "== signoff sim exit $$rc"; exit $$rc

# ---- stage 1 drawn (make core) ----
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES   := ota mdac bootsw comparator stagelogic
PYTHON_EXE ?= python3

layout: build/layout/stage.mag build/layout/stage_lvs.spice $(LEAVES:%=build/layout/%_lvs.spice) \
        build/layout/stage_tg.spice

# Magic writes every cell of the script into build/layout (emptied first: the script is the source).
build/layout/stage.mag: layout/stage1.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/stage1.tcl \
	  </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@for c in $(LEAVES) stage; do test -s build/layout/$$c.mag || { echo "layout: $$c.mag missing"; exit 1; }; done

# LVS schematics: each netlist without its estimated wire loads (capacitors named Cw*: the
# bootstrapped switch's and spice/stage.spice's), which the drawn cell replaces by its
# extracted wiring; the stage's is the leaves' and spice/stage.spice's.
build/layout/%_lvs.spice: build/cells/%.spice build/layout/stage.mag
	sed '/^Cw/d' $< > $@

# (stage 1 only: spice/stage.spice's `stage`, not `stage_tg`, the undrawn stages 2 to 6)
build/layout/stage_lvs.spice: spice/stage.spice $(LEAVES:%=build/layout/%_lvs.spice)
	{ cat $(LEAVES:%=build/layout/%_lvs.spice); \
	  sed -n '/^\.subckt stage /,/^\.ends stage$$/p' spice/stage.spice | sed '/^Cw/d'; } > $@

# stage_tg (stages 2 to 6, not drawn) alone, for the drawn stage 1's residue bench, where stage 2
# is the load (benches/stage1_residue.sp).
build/layout/stage_tg.spice: spice/stage.spice build/layout/stage.mag
	sed -n '/^\.subckt stage_tg /,/^\.ends stage_tg$$/p' $< > $@
	@grep -q '^\.ends stage_tg' $@ || { echo "no stage_tg in $<"; rm -f $@; exit 1; }

core: netlists layout
	signoff run signoff/stage1.toml

layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/stage.gds docs/stage1_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/stage.gds docs/stage1_mdac.png 720 -78 960 4

# The datasheet from one run's figures (`signoff run` of each configuration, e.g. CI's build/signoff);
# RUN_NAME names that run in the datasheet, and must be given.
RUN ?= build/signoff
datasheet:
	@test -n "$(RUN_NAME)" || { echo 'make datasheet: name the run, RUN_NAME="CI run of commit ..."'; exit 1; }
	$(PYTHON) docs/datasheet.py --run $(RUN) --name "$(RUN_NAME)"

clean:
	rm -rf build
