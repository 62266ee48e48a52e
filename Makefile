# RAKTO build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/rakto_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic layout layout-plot test sim-tdc crossed fast-hot convergence signoff clean

all: netlists logic layout

netlists: $(NETLISTS)

# netlist one leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# synthesise the loop control to kit cells
logic: build/logic/rakto_ctrl.spice

build/logic/rakto_ctrl.spice: rtl/rakto_ctrl.sv scripts/synth_ctrl.tcl scripts/netlist_to_spice.py
	@mkdir -p build/logic
	yosys -q -c scripts/synth_ctrl.tcl
	$(PYTHON) scripts/netlist_to_spice.py build/logic/rakto_ctrl.json rakto_ctrl $@

# draw the delay line core, and its LVS netlist from the schematic levels
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
layout: build/layout/rakto_core.gds build/layout/rakto_core_lvs.spice

build/layout/rakto_core.gds: layout/rakto_core.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/*.mag
	LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/rakto_core.tcl \
	  < /dev/null > build/layout/magic.log 2>&1
	@grep "core size" build/layout/magic.log
	@test -s $@ || { grep -i "error" build/layout/magic.log; echo "magic wrote no layout"; exit 1; }

build/layout/rakto_core_lvs.spice: build/xschem/rakto_dcell.spice build/xschem/rakto_interp.spice \
		spice/rakto_slice.spice spice/rakto_core.spice
	@mkdir -p build/layout
	cat $^ > $@

layout-plot: build/layout/rakto_core.gds
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/rakto_core.gds doc/core_layout.png

test:
	$(PYTHON) -m pytest -q tests

sim-tdc: all
	signoff sim signoff/rakto.toml tdc --corner tt

# block benches at the crossed corners, recorded whether they pass or not; each run takes one
# core, so make -j8 crossed runs eight at a time
CROSSED_CORNERS := ss_cold_1v98 ff_hot_1v62 ff_hot_1v98 ff_cold_rc_high ss_hot_rc_low
CROSSED_BENCHES := line bias_loop bias_startup bias_trip bias_ready capture refin fbbuf pfd_cp
CROSSED_RUNS := $(foreach corner,$(CROSSED_CORNERS),$(CROSSED_BENCHES:%=build/crossed/%_$(corner).status))

# commit of a recorded run; changes to documents, records and the pending list do not count
RUN_COMMIT = git rev-parse --short HEAD | tr -d '\n'; \
	git status --porcelain --untracked-files=no -- . ':!doc' ':!runs' ':!README.md' ':!signoff/pending' \
	  | grep -q . && echo " with uncommitted changes" || echo

crossed: all
	rm -rf build/crossed
	@mkdir -p build/crossed
	$(RUN_COMMIT) > build/crossed/commit.txt
	$(MAKE) $(CROSSED_RUNS)
	@mkdir -p runs
	$(PYTHON) scripts/record_crossed.py build/crossed crossed > runs/crossed.md
	cat runs/crossed.md

build/crossed/%.status:
	@mkdir -p build/crossed
	stem=$*; bench=$$(echo $$stem | sed -E 's/_(ss|ff)_.*//'); corner=$${stem#$${bench}_}; \
	  signoff sim signoff/crossed/crossed.toml $$bench --corner $$corner -j 1 --out build/crossed/$* \
	    > build/crossed/$*.log 2>&1; echo $$? > $@

# whole circuit at fast transistors and 105 C at both ends of the supply, recorded whether it
# passes or not; the model rows of these corners run in CI (signoff/rakto_fast_hot.toml)
FAST_HOT_CORNERS := ff_hot_1v98 ff_hot_1v62

fast-hot: all
	rm -rf build/fast_hot
	@mkdir -p build/fast_hot
	$(RUN_COMMIT) > build/fast_hot/commit.txt
	$(MAKE) $(FAST_HOT_CORNERS:%=build/fast_hot/tdc_%.status)
	@mkdir -p runs
	$(PYTHON) scripts/record_crossed.py build/fast_hot fast-hot > runs/fast_hot.md
	cat runs/fast_hot.md

build/fast_hot/tdc_%.status:
	@mkdir -p build/fast_hot
	signoff sim signoff/crossed/crossed.toml tdc --corner $* -j 1 --out build/fast_hot/tdc_$* \
	  > build/fast_hot/tdc_$*.log 2>&1; echo $$? > $@

# charge-balance decks rerun at half their step and with the other method, recorded whether
# they hold or not; make -j2 convergence runs two at a time
CONVERGENCE_CORNER ?= ss_cold
MODEL_STEP_PS = $(shell $(PYTHON) -c "from rakto import blocks; print(blocks.CHARGE_MAX_STEP_PS)")
MODEL_GEAR = $(shell $(PYTHON) -c "from rakto import blocks; print(int(blocks.CHARGE_METHOD == 'gear'))")
PFD_STEP_PS = $(shell sed -n 's/^\.param max_step_ps = \([0-9.]*\) gear = \([01]\)$$/\1/p' benches/pfd_cp.sp)
PFD_GEAR = $(shell sed -n 's/^\.param max_step_ps = \([0-9.]*\) gear = \([01]\)$$/\2/p' benches/pfd_cp.sp)
HALF = $(shell $(PYTHON) -c "print($(1) / 2)")
model_chosen_AT = --at loop_check=1
model_half_AT = --at loop_check=1 --at max_step_ps=$(call HALF,$(MODEL_STEP_PS))
model_other_AT = --at loop_check=1 --at gear=$(shell echo $$((1 - $(MODEL_GEAR))))
pfd_cp_chosen_AT =
pfd_cp_half_AT = --at max_step_ps=$(call HALF,$(PFD_STEP_PS))
pfd_cp_other_AT = --at gear=$(shell echo $$((1 - $(PFD_GEAR))))
CONVERGENCE_RUNS := model_chosen model_half model_other pfd_cp_chosen pfd_cp_half pfd_cp_other

convergence: all
	rm -rf build/convergence
	@test -n "$(PFD_STEP_PS)" || { echo "benches/pfd_cp.sp states no max_step_ps and gear"; exit 1; }
	@mkdir -p build/convergence
	git rev-parse --short HEAD > build/convergence/commit.txt
	$(MAKE) $(CONVERGENCE_RUNS:%=build/convergence/%.status)
	@mkdir -p runs
	$(PYTHON) -m rakto.convergence build/convergence $(CONVERGENCE_CORNER) \
	  > runs/convergence_$(CONVERGENCE_CORNER).md
	cat runs/convergence_$(CONVERGENCE_CORNER).md

build/convergence/%.status:
	@mkdir -p build/convergence
	stem=$*; bench=$${stem%_*}; samples=$$([ $$bench = model ] && echo "--samples 0"); \
	  RAKTO_PARALLEL_RUNS=1 signoff sim signoff/rakto.toml $$bench --corner $(CONVERGENCE_CORNER) \
	    $$samples $($*_AT) --out build/convergence/$* > build/convergence/$*.log 2>&1; \
	  echo $$? > $@

signoff: all
	signoff run signoff/rakto.toml

clean:
	rm -rf build
