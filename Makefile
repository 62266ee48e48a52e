# RAKTO build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/rakto_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic test sim-tdc restart signoff clean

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

signoff: all
	signoff run signoff/rakto.toml

clean:
	rm -rf build
