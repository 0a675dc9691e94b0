# orpringclocksynth: netlists, benches, tests and sign-off

PYTHON  := build/venv/bin/python
SIGNOFF := signoff
CONFIG  := signoff/pll.toml
CORNER  ?= tt
BENCH   ?= osc

LEAVES := bias iref pfd cp cpamp lf vforce vi ring_stage lvlbuf outbuf div23 div_extend div_retime pwd pwd_replica replica_div clkrx
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all venv netlists regs test tt sim tables model signoff wire2 crossings clean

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

# the register table's three generated views, committed with the table
regs: rtl/pll_regs_pkg.sv bringup/pll_regs.h model/regmap.py

rtl/pll_regs_pkg.sv bringup/pll_regs.h model/regmap.py &: rtl/registers.txt rtl/regs.tcl
	tclsh rtl/regs.tcl rtl/registers.txt rtl/pll_regs_pkg.sv bringup/pll_regs.h model/regmap.py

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

# The model's figures and phase noise plot at each committed block table
model: venv
	@mkdir -p build/model
	for corner in tt ss ff; do \
		$(PYTHON) -m model model/tables/$$corner.json --png build/model/noise_$$corner.png > build/model/$$corner.txt || exit 1; \
		$(PYTHON) -m model model/tables/$$corner.json --step >> build/model/$$corner.txt || exit 1; \
	done

signoff: venv netlists
	$(SIGNOFF) run $(CONFIG)

# The datasheet's register and constant tables come from the same register table
regs: doc/datasheet.md

doc/datasheet.md: rtl/registers.txt rtl/regs.tcl
	tclsh rtl/regs.tcl rtl/registers.txt rtl/pll_regs_pkg.sv bringup/pll_regs.h model/regmap.py doc/datasheet.md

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

clean:
	rm -rf build/netlist build/signoff build/model
