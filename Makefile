# flashlock build

CELLS := pfd cp lpf dac ring div2 divm bias buf
BUILD := build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV := $(BUILD)/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
RTL := $(sort $(wildcard rtl/*.sv) rtl/pump_scale_table.sv)

.PHONY: all venv netlists layout layout-png rtl flow test signoff loop loop-whole vco noise crossings crossings-doc model ring-tables clean

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, and exits non-zero on an unconnected pin
$(BUILD)/xschem/%.spice: design/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(BUILD)/xschem) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# LAYOUT
# Magic exits 0 after a script error, so the script writes under a temporary
# name and only a written file is kept.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SCRIPTS := $(sort $(wildcard layout/*.tcl))

layout: $(BUILD)/layout/ring.gds

$(BUILD)/layout/ring.gds: $(LAYOUT_SCRIPTS)
	@mkdir -p $(@D)
	rm -f $@ $(@D)/ring.part.gds $(@D)/ring.paths.csv $(@D)/ring.paths.part.csv
	cd $(@D) && RING_GDS=$(abspath $(@D))/ring.part.gds RING_PATHS=$(abspath $(@D))/ring.paths.part.csv \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/ring.tcl) < /dev/null > ring.log 2>&1
	@test -s $(@D)/ring.part.gds || { tail -20 $(@D)/ring.log; echo "magic wrote no layout for ring"; exit 1; }
	@test -s $(@D)/ring.paths.part.csv || { tail -20 $(@D)/ring.log; echo "magic wrote no path table for ring"; exit 1; }
	mv $(@D)/ring.paths.part.csv $(@D)/ring.paths.csv
	mv $(@D)/ring.part.gds $@

# layout view for the docs, through the klayout module of the kit's Python
layout-png: $(BUILD)/layout/ring.gds
	$(PYTHON_EXE) bench/plot_layout.py $< ring doc/layout.png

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

# controller through the stock OpenROAD flow, with the flow bench's figures
flow: $(RTL)
	SIGNOFF_DIR=$(abspath $(BUILD))/flow python3 bench/flow.py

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

# noise budget at the nominal loop from a vco run at the worst corner, with the phase-noise plot
# The vco run exits non-zero while its own span rows are missed, so its verdict is not used here.
NOISE_CORNER := ss_hot
NOISE_VCO := $(BUILD)/signoff/flashlock.sim.vco/spec/vco/$(NOISE_CORNER)
NOISE_RUN := $(BUILD)/noise/$(NOISE_CORNER)
noise: venv all
	-signoff sim signoff/flashlock.toml vco --corner $(NOISE_CORNER)
	@mkdir -p $(NOISE_RUN)
	SIGNOFF_HEADER=$(abspath $(NOISE_VCO))/header.spice SIGNOFF_NETLIST=$(abspath $(NOISE_VCO))/cells.spice \
	  SIGNOFF_DIR=$(abspath $(NOISE_RUN)) python3 bench/noise.py > $(NOISE_RUN).txt
	cat $(NOISE_RUN).txt
	python3 bench/plot_noise.py $(NOISE_RUN) doc/phase_noise.png --corner $(NOISE_CORNER) \
	  --jitter $$(sed -n 's/^jitter_ps = //p' $(NOISE_RUN).txt) \
	  --run "make noise: vco bench, then bench/noise.py at R = 12.96 kOhm, C2 = 1.51 pF, Icp = 26.25 uA (extracted ring)"

# shortest bench of each block at the crossings, one run folder each, not run in CI
# A missed row makes signoff sim exit non-zero; the run is kept and its exit status recorded.
# The pump bench runs two mismatch samples, the least that signoff sim takes; the others none.
# Each record starts with the commit and the state of the work tree, which the record's tables need.
# signoff sim prints no more than 30 figures of a run, so every run folder's figures are appended.
CROSSINGS := ss_cold ff_hot_low ff_hot_high ss_passive_low ff_passive_high
CROSSING_BENCHES := vco buf divider pump pump_step dac model
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(BUILD)/crossings/$(corner)/$(bench).txt))
crossings: $(CROSSING_RUNS)
	@grep -H '^exit' $^

$(BUILD)/crossings/%.txt: | venv all
	@mkdir -p $(@D)
	corner=$(word 1,$(subst /, ,$*)); bench=$(word 2,$(subst /, ,$*)); out=$(BUILD)/crossings/$$corner/$$bench; \
	  samples=$$(if [ $$bench = pump ]; then echo 2; else echo 0; fi); \
	  { echo "commit $$(git rev-parse HEAD)"; \
	    if [ -z "$$(git status --porcelain)" ]; then echo "tree clean"; else echo "tree dirty"; fi; \
	    /usr/bin/time -f 'cpu_s %U' signoff sim crossings/flashlock.toml $$bench --corner $$corner --samples $$samples -j 1 \
	    --out $$out; echo "exit $$?"; \
	    for log in $$out/spec/$$bench/*/command.log; do \
	      if [ -f $$log ]; then echo "run $$(basename $$(dirname $$log))"; grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' $$log; fi; \
	    done; } > $@.part 2>&1; mv $@.part $@

# tables of the crossings record from one commit's runs on a clean tree
# It reads the runs that are there and never starts one; CROSSINGS and CROSSING_BENCHES name those it needs.
crossings-doc:
	python3 -m flashlock.crossings --config crossings/flashlock.toml --runs $(BUILD)/crossings \
	  --crossings "$(CROSSINGS)" --benches "$(CROSSING_BENCHES)" doc/crossings.rst

# model bench at the corner where the noise budget is worst, with the phase-noise plot
# The bench exits non-zero while its jitter row is missed, so its verdict is not used here.
MODEL_CORNER := ff_cold
MODEL_RUN := $(BUILD)/signoff/flashlock.sim.model/spec/model/$(MODEL_CORNER)
model: venv all
	-signoff sim signoff/flashlock.toml model --corner $(MODEL_CORNER)
	python3 bench/plot_noise.py $(MODEL_RUN)/noise doc/phase_noise.png --corner $(MODEL_CORNER) \
	  --jitter $$(sed -n 's/^jitter_ps = //p' $(MODEL_RUN)/command.log) \
	  --run "make model: model bench, noise budget at the fitted M = 10 lock point (extracted ring)"

# ring tables of the logic bench from vco runs at its three corners, with the sources they depend on
# The vco run exits non-zero while its own span rows are missed, so its verdict is not used here.
RING_TABLE_RUNS := $(BUILD)/signoff/flashlock.sim.vco/spec/vco
ring-tables: venv all
	-signoff sim signoff/flashlock.toml vco --corner tt,ss_hot,ff_cold -j 3
	python3 -m flashlock.ring_tables tests/cases $(RING_TABLE_RUNS)/tt $(RING_TABLE_RUNS)/ss_hot $(RING_TABLE_RUNS)/ff_cold

clean:
	rm -rf $(BUILD)
