# flashlock build

CELLS := pfd cp lpf dac ring div2 divm bias buf
BUILD := build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV := $(BUILD)/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
RTL := $(sort $(wildcard rtl/*.sv) rtl/pump_scale_table.sv)

.PHONY: all venv netlists rtl test signoff loop loop-whole vco clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, and exits non-zero on an unconnected pin
$(BUILD)/xschem/%.spice: design/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(BUILD)/xschem) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy matplotlib pytest
	touch $@

rtl: $(BUILD)/rtl/compiled

# pump scale constants from the tap fractions and the nominal gain
rtl/pump_scale_table.sv: flashlock/scale.py flashlock/taps.py
	python3 -m flashlock.scale $@

$(BUILD)/rtl/compiled: $(RTL)
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $(BUILD)/rtl/rtl.vvp $(RTL)
	touch $@

test: venv all
	python3 -m pytest -q tests

signoff: venv all
	signoff run signoff/flashlock.toml

# transistor loop at tt, with the lock-transient plot
loop: venv all
	signoff sim signoff/flashlock.toml loop --corner tt
	python3 bench/plot_lock.py build/signoff/flashlock.sim.loop/spec/loop/tt doc/lock_transient.png

# the whole loop on transistors from the preset, about an hour of CPU, not run in CI
LOOP_RUN := build/signoff/flashlock.sim.loop/spec/loop/tt
loop-whole: loop
	SIGNOFF_HEADER=$(abspath $(LOOP_RUN))/header.spice SIGNOFF_NETLIST=$(abspath $(LOOP_RUN))/cells.spice \
	  SIGNOFF_DIR=$(abspath $(BUILD))/whole python3 bench/loop.py --whole

vco: venv all
	signoff sim signoff/flashlock.toml vco --corner tt
	python3 bench/plot_tuning.py build/signoff/flashlock.sim.vco/spec/vco/tt doc/tuning.png

clean:
	rm -rf $(BUILD)
