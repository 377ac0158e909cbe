# ==============================================================================
# Makefile: balsa-pipe builds, benches and sign-off
# ==============================================================================
#   make typical    ramp and wake at tt_1v80_27 on transistors (signoff sim)
#   make test       pytest, then `signoff run` on each configuration in signoff/
#   make build      netlists, logic and stage 1's layout
#   make netlists   cells/*.sch -> build/cells/*.spice (xschem)
#   make logic      kit-cell netlist (flow/run.sh) and d_cosim image (Icarus)
#   make layout     stage 1 drawn into build/layout/ (layout/stage1.tcl)
#   make core       layout, then `signoff run signoff/stage1.toml`
#   make layout-png docs/stage1_layout.png and docs/stage1_mdac.png
#   make model CORNER=ss_1v62_125   model bench and ramp at one corner
#   make corners    ramp at the four other corners, stage 1 with mismatch
#   make crossed    each block's shortest bench at the crossed corners
#   make capture    flow's kit-cell logic on changing codes
#   make datasheet RUN=build/signoff RUN_NAME="CI run of commit abc1234"
#   make pydeps     Python packages of requirements.txt, checked

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LIB_TT   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SC   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELLS    := ota mdac mdac_tg bootsw comparator srlatch stagelogic clkgen bias ladder
PYTHON   ?= python3
PYTHON_EXE ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build netlists logic typical corners crossed test clean layout core layout-png model \
        datasheet capture pydeps
all: build
build: pydeps netlists logic layout

# ---- Python packages ----
# The benches run `python3` from PATH, the Makefile $(PYTHON): both are checked, each package
# imported in a fresh interpreter. A missing one is installed from requirements.txt; one that
# cannot be had stops make here.
PYPKGS    := $(shell sed -e 's/\#.*//' -e 's/[<>=!~;[ ].*//' requirements.txt)
PYMISSING := -c 'import subprocess, sys; sys.version_info >= (3, 11) or sys.exit("Python 3.11 or later"); \
  print(" ".join(p for p in sys.argv[1:] if subprocess.run([sys.executable, "-c", "import " + p], \
  capture_output=True).returncode))'
define pycheck
	@for py in $(1); do \
	  miss=$$($$py $(PYMISSING) $(PYPKGS)) || { echo "make: no usable Python at $$py"; exit 1; }; \
	  [ -z "$$miss" ] && continue; \
	  echo "make: $$py lacks $$miss; installing requirements.txt"; \
	  $$py -m pip install --quiet --disable-pip-version-check -r requirements.txt; \
	  miss=$$($$py $(PYMISSING) $(PYPKGS)) || exit 1; \
	  [ -z "$$miss" ] || { echo "make: missing Python package(s) for $$py: $$miss" \
	    "(requirements.txt; pip install -r requirements.txt could not install them)"; exit 1; }; \
	done
endef

pydeps:
	$(call pycheck,$(sort $(PYTHON) python3))

# ---- cell netlists ----
netlists: $(CELLS:%=build/cells/%.spice)

# ~/.xschem must exist (empty HOME); undo_type memory keeps parallel runs whole
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/cells \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

build/cells/mdac.spice: cells/bootsw.sym

# ---- logic ----
logic: build/logic/balsa_logic_cells.spice build/logic/balsa_logic_cosim.vvp

# stock OpenROAD flow, final netlist with 6_final.def
FLOW_OUT := build/flow/results/sky130hd/balsa_logic/base
$(FLOW_OUT)/6_final.v: rtl/balsa_logic.sv flow/config.mk flow/constraint.sdc flow/run.sh
	@mkdir -p build
	flow/run.sh build/flow > build/flow.log 2>&1 || { tail -30 build/flow.log; exit 1; }
	@test -s $(FLOW_OUT)/6_final.def || { echo "flow: no 6_final.def"; exit 1; }

build/logic/balsa_logic.json: $(FLOW_OUT)/6_final.v rtl/flownet.tcl
	@mkdir -p build/logic
	LIB=$(LIB_TT) NETLIST=$< TMPDIR=/tmp yosys -q -c rtl/flownet.tcl

build/logic/balsa_logic_cells.spice: build/logic/balsa_logic.json rtl/cells2spice.py | pydeps
	$(PYTHON) rtl/cells2spice.py $< $(FLOW_OUT)/6_final.def $(KIT_SC) $@ build/logic/kitcells.spice

build/logic/balsa_logic_cosim.vvp: rtl/balsa_logic.sv rtl/balsa_logic_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -s balsa_logic_cosim -o $@ rtl/balsa_logic_cosim.sv rtl/balsa_logic.sv

# ---- main job ----
typical: pydeps build
	BALSA_RAMP=run signoff sim signoff/balsa_pipe.toml ramp wake --corner tt_1v80_27 -j 2

# ---- other corners (ramp segments share the slots of balsa/deck.py) ----
OTHER_CORNERS := ss_1v62_125 ss_1v62_m40 ff_1v98_125 ff_1v98_m40
comma := ,
space := $(subst ,, )
corners: pydeps build
	BALSA_RAMP=run signoff sim signoff/balsa_pipe.toml ramp --corner $(subst $(space),$(comma),$(OTHER_CORNERS)) \
	  -j 4 --out build/signoff/corners.ramp
	signoff sim corners/corners.toml residue --corner tt_1v80_27,ss_1v62_m40 --samples 8

capture: pydeps build
	signoff sim corners/corners.toml capture --corner tt_1v80_27 --out build/signoff/capture

# ---- crossed corners ----
CROSSED         := ss_1v98_m40 ff_1v62_125 sf_1v62_m40 fs_1v62_m40 sf_1v62_125 fs_1v62_125 \
                   ss_1v62_m40_rclow ff_1v98_125_rchigh
CROSSED_BENCHES := comparator loop headroom startup taps switch residue flash
crossed: pydeps build
	@for b in $(CROSSED_BENCHES); do for c in $(CROSSED); do \
	  signoff sim corners/crossed.toml $$b --corner $$c || exit 1; done; done

# ---- tests: pytest, then each configuration side by side ----
# Outputs printed whole when both have ended; any non-zero exit fails.
test: pydeps build
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/signoff
	@for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( signoff run $$c > build/signoff/$$n.out 2>&1; echo $$? > build/signoff/$$n.rc ) & done; wait; \
	rc=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/signoff/$$n.out; r=$$(cat build/signoff/$$n.rc 2>/dev/null || echo 1); \
	  echo "== exit $$r"; [ "$$r" = 0 ] || rc=1; done; exit $$rc

# ---- model at one corner: model bench and ramp side by side ----
# Full output: build/signoff/model.$(CORNER).out; run logs: build/signoff/model.$(CORNER)/.
CORNER ?= tt_1v80_27
model: pydeps build
	@mkdir -p build/signoff
	@BALSA_RAMP=run signoff sim signoff/balsa_pipe.toml model ramp --corner $(CORNER) -j 2 \
	  --out build/signoff/model.$(CORNER) > build/signoff/model.$(CORNER).out 2>&1; rc=$$?; \
	echo "== make model CORNER=$(CORNER): SNDR, DNL, missing codes (model) and agreement (ramp)"; \
	grep -E '^(model|ramp) |^row (sndr|sndr_stretch|dnl|missing_codes|agreement|function|function_typical)[ ,]' \
	  build/signoff/model.$(CORNER).out || { echo "no figures: see build/signoff/model.$(CORNER).out"; rc=1; }; \
	echo "== signoff sim exit $$rc"; exit $$rc

# ---- stage 1 drawn ----
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES   := ota mdac bootsw comparator stagelogic

layout: build/layout/stage.mag build/layout/stage_lvs.spice $(LEAVES:%=build/layout/%_lvs.spice) \
        build/layout/stage_tg.spice

# build/layout emptied first: the script is the source
build/layout/stage.mag: layout/stage1.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/stage1.tcl \
	  </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@for c in $(LEAVES) stage; do test -s build/layout/$$c.mag || { echo "layout: $$c.mag missing"; exit 1; }; done

# LVS schematics: estimated wire loads (Cw*) removed, the drawn wiring replaces them
build/layout/%_lvs.spice: build/cells/%.spice build/layout/stage.mag
	sed '/^Cw/d' $< > $@

# stage 1 only: `stage`, not `stage_tg`
build/layout/stage_lvs.spice: spice/stage.spice $(LEAVES:%=build/layout/%_lvs.spice)
	{ cat $(LEAVES:%=build/layout/%_lvs.spice); \
	  sed -n '/^\.subckt stage /,/^\.ends stage$$/p' spice/stage.spice | sed '/^Cw/d'; } > $@

# stage_tg alone: stage 2, the drawn stage's load (benches/stage1_residue.sp)
build/layout/stage_tg.spice: spice/stage.spice build/layout/stage.mag
	sed -n '/^\.subckt stage_tg /,/^\.ends stage_tg$$/p' $< > $@
	@grep -q '^\.ends stage_tg' $@ || { echo "no stage_tg in $<"; rm -f $@; exit 1; }

core: pydeps netlists layout
	signoff run signoff/stage1.toml

layout-png: layout
	$(call pycheck,$(PYTHON_EXE))
	$(PYTHON_EXE) layout/plot.py build/layout/stage.gds docs/stage1_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/stage.gds docs/stage1_mdac.png 720 -78 960 4

# ---- datasheet from one named run ----
RUN ?= build/signoff
datasheet: pydeps
	@test -n "$(RUN_NAME)" || { echo 'make datasheet: name the run, RUN_NAME="CI run of commit ..."'; exit 1; }
	$(PYTHON) docs/datasheet.py --run $(RUN) --name "$(RUN_NAME)"

clean:
	rm -rf build
