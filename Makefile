# orpringclocksynth: netlists, benches, tests and sign-off

PYTHON  := build/venv/bin/python
SIGNOFF := signoff
CONFIG  := signoff/pll.toml
CORNER  ?= tt
BENCH   ?= osc

LEAVES := bias iref pfd cp cpamp lf vforce vi ring_stage lvlbuf outbuf div23 div_extend div_retime pwd pwd_replica replica_div clkrx
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all venv netlists regs bringup test tt sim tables temperature-tables model plots signoff wire2 crossings flow layout-png clean

all: venv netlists

venv: build/venv/.done

build/venv/.done: requirements.txt
	/usr/bin/python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem's exit code says nothing about the netlist, so the file itself is checked
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/devices/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	-xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/netlist -N $*.spice $< >/dev/null 2>&1
	@grep -qE '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* from $<"; rm -f $@; exit 1; }
	@if grep -n 'IS MISSING' $@; then echo "$<: missing symbol"; rm -f $@; exit 1; fi

# the register table's generated views, committed with the table
regs: rtl/pll_regs_pkg.sv bringup/pll_regs.h model/regmap.py doc/datasheet.md

rtl/pll_regs_pkg.sv bringup/pll_regs.h model/regmap.py doc/datasheet.md &: rtl/registers.txt rtl/regs.tcl
	tclsh rtl/regs.tcl rtl/registers.txt rtl/pll_regs_pkg.sv bringup/pll_regs.h model/regmap.py doc/datasheet.md

# The bring-up code as a shared library, which the register shim loads against the model.
# BRINGUP_DIR lets each bench build its own copy in its run folder.
BRINGUP_DIR ?= build/bringup
CXX := g++
BRINGUP_FLAGS := -std=c++17 -O2 -Wall -Wextra -Werror -fPIC

bringup: $(BRINGUP_DIR)/libpll_bringup.so

$(BRINGUP_DIR)/libpll_bringup.so: bringup/pll_bringup.c bringup/pll_bringup.h bringup/pll_regs.h
	@mkdir -p $(BRINGUP_DIR)
	$(CXX) $(BRINGUP_FLAGS) -shared -o $@ bringup/pll_bringup.c

test: venv netlists
	$(PYTHON) -m pytest -q tests

# The main job: the locked loop on transistors at the typical corner
tt: venv netlists
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

sim: venv netlists
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The model's block tables for the logic bench, one a corner, each from its own blocks run
tables: venv netlists
	for corner in tt ss ff; do \
		$(SIGNOFF) sim $(CONFIG) blocks --corner $$corner --out build/signoff/blocks_$$corner; \
		cp build/signoff/blocks_$$corner/spec/blocks/$$corner/$$corner.json model/tables/ || exit 1; \
	done

# Block tables at the other end of the temperature range from each corner's own, from which
# the model's temperature law for the drift after calibration is taken (RUN:CORNER:TEMP)
TEMPERATURE_RUNS := tt_cold:tt:-40 tt_hot:tt:125 ss_cold:ss:-40 ff_hot:ff:125

temperature-tables: venv netlists
	@mkdir -p model/tables/temperature
	for run in $(TEMPERATURE_RUNS); do \
		name=$${run%%:*}; rest=$${run#*:}; corner=$${rest%%:*}; temp=$${rest#*:}; \
		$(SIGNOFF) sim $(CONFIG) blocks --corner $$corner --at temp=$$temp --out build/signoff/blocks_$$name; \
		cp build/signoff/blocks_$$name/spec/blocks/$${corner}_temp_$$temp.0/$$corner.json \
			model/tables/temperature/$$name.json || exit 1; \
	done

# The model's figures and phase noise plot at each committed block table, and the bandwidth
# after a drift from each corner's table and its far one
model: venv
	@mkdir -p build/model
	for corner in tt ss ff; do \
		$(PYTHON) -m model model/tables/$$corner.json --png build/model/noise_$$corner.png > build/model/$$corner.txt || exit 1; \
		$(PYTHON) -m model model/tables/$$corner.json --step >> build/model/$$corner.txt || exit 1; \
	done
	for pair in tt:tt_hot tt:tt_cold ss:ss_cold ff:ff_hot; do \
		$(PYTHON) -m model.drift model/tables/$${pair%%:*}.json model/tables/temperature/$${pair#*:}.json \
			> build/model/drift_$${pair#*:}.txt || exit 1; \
	done

# The model's plots in doc/plots, from the committed tt and ss tables
plots: venv
	$(PYTHON) -m model.plots doc/plots

signoff: venv netlists
	$(SIGNOFF) run $(CONFIG)

# The results tables of the README and the datasheet, and the tuning plots, from a sign-off run
# (RUN: build/signoff/pll after make signoff, or signoff sim --out folders). COMMIT names the
# run's commit; without it the results take HEAD once the run's inputs match this tree.
.PHONY: results plots-tuning
RUN ?= build/signoff/pll

results: venv
	$(PYTHON) -m measure.results $(RUN) $(if $(COMMIT),--commit $(COMMIT))

plots-tuning: venv
	$(PYTHON) -m measure.tuning $(RUN) --commit $(or $(COMMIT),$(shell git rev-parse --short HEAD))

# Sweeps outside CI, each run recorded in doc/: every bench with wire loads doubled, and each
# block's shortest bench at the crossings (slow and cold, fast and hot at low supply, passives
# against transistors). JOBS sets the workers, CROSSINGS picks crossing cases by name, and
# REPORT_ONLY=1 remakes a report from the runs already made.
wire2: venv netlists
	tclsh sweeps/wire2.tcl

crossings: venv netlists
	tclsh sweeps/crossings.tcl

# The logic through the kit's stock OpenROAD flow (flow/flow.tcl), into build/flow, and the figures
# of its routed design; then a picture of the routed layout from the flow's final GDS
FLOW_REPORT := build/flow/reports/asap7/pll_ctrl/base/6_flow_checks.rpt
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

flow: venv
	tclsh flow/flow.tcl build/flow
	$(PYTHON) -m measure.flow $(FLOW_REPORT)

layout-png:
	$(KLAYOUT_PYTHON) flow/layout_png.py build/flow/results/asap7/pll_ctrl/base/6_final.gds \
		$(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp doc/plots/flow_layout.png

clean:
	rm -rf build/netlist build/signoff build/model build/bringup build/flow
