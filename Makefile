# RAKTO build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/rakto_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic test sim-tdc restart crossed signoff clean

all: netlists logic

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

test:
	$(PYTHON) -m pytest -q tests

sim-tdc: all
	signoff sim signoff/rakto.toml tdc --corner tt

# ramp and EN-pulse restart at the crossed corners, recorded whether it passes or not
restart: all
	@mkdir -p runs
	for corner in ss_cold ff_cold; do \
	  signoff sim signoff/rakto.toml restart --corner $$corner --out build/restart_$$corner \
	    > build/restart_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) scripts/record_restart.py build/restart_ss_cold build/restart_ff_cold > runs/restart.txt
	cat runs/restart.txt

# block benches at the crossed corners, recorded whether they pass or not
CROSSED_CORNERS := ss_cold_1v98 ff_hot_1v62 ff_cold_rc_high ss_hot_rc_low
CROSSED_BENCHES := line bias_loop bias_startup capture refin fbbuf pfd_cp
CROSSED_RUNS := $(foreach corner,$(CROSSED_CORNERS),$(CROSSED_BENCHES:%=build/crossed/%_$(corner).status))

crossed: all
	rm -rf build/crossed
	$(MAKE) $(CROSSED_RUNS)
	@mkdir -p runs
	$(PYTHON) scripts/record_crossed.py build/crossed > runs/crossed.md
	cat runs/crossed.md

build/crossed/%.status:
	@mkdir -p build/crossed
	stem=$*; bench=$$(echo $$stem | sed -E 's/_(ss|ff)_.*//'); corner=$${stem#$${bench}_}; \
	  signoff sim signoff/crossed/crossed.toml $$bench --corner $$corner --out build/crossed/$* \
	    > build/crossed/$*.log 2>&1; echo $$? > $@

signoff: all
	signoff run signoff/rakto.toml

clean:
	rm -rf build
