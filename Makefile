# Plavix build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
FLOW_HOME ?= /opt/orfs/flow
# Magic's and xschem's kit files and the flow script read these from the environment
export PDK_ROOT PDK FLOW_HOME
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory'

comma := ,

CELLS := active_inductor cross_pair varactor reference band_dac bias_filter buffer divider
NETLISTS := $(CELLS:%=build/xschem/%.spice)

CONFIG := signoff/plavix.toml
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: all setup netlists logic test unit signoff typical plan figures divider-sweep inductor em-currents clean \
	datasheet-runs datasheet-plots datasheet-tables tone-check

all: netlists layout core-netlist logic

netlists: $(NETLISTS)

# Netlist each leaf as a subcircuit
# xschem writes the top-level .subckt and .ends commented out, so they are restored here.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	$(XSCHEM) -o build/xschem/raw $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/raw/$*.spice > $@

# Search logic and the real-number model, compiled in Icarus
LOGIC_SOURCES := model/plavix_vco_model.sv rtl/plavix_search.sv

logic: build/logic/search_sweep.vvp

build/logic/search_sweep.vvp: $(LOGIC_SOURCES) tb/search_sweep.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# Drawn core: Magic script into build/layout, and the netlist that LVS compares it with
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_DIR := build/layout
CORE_LEAVES := active_inductor cross_pair varactor

.PHONY: layout core-netlist layout-plot

layout: $(LAYOUT_DIR)/core.gds

# Magic keeps running after a script error, so the GDS is removed first and checked after.
$(LAYOUT_DIR)/core.gds: layout/core.tcl
	@rm -f $@
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	@test -f $@

core-netlist: build/core/core.spice

build/core/core.spice: $(CORE_LEAVES:%=build/xschem/%.spice) spice/core.spice
	@mkdir -p build/core
	cat $^ > $@

# Tap contact check on the drawn core, then on a copy with one bare tap that it must find
.PHONY: tap-check

tap-check: $(LAYOUT_DIR)/core.gds
	klayout -b -r layout/tap_licon.drc -rd gds=$(LAYOUT_DIR)/core.gds
	@mkdir -p build/tap_cases
	klayout -b -r tests/cases/tap_cases.rb -rd out=build/tap_cases -rd base=$(LAYOUT_DIR)/core.gds
	@if klayout -b -r layout/tap_licon.drc -rd gds=build/tap_cases/planted.gds; then \
	  echo "make: the bare tap planted in the core was not found"; exit 1; \
	else \
	  echo "make: the bare tap planted in the core was found"; \
	fi

# Picture of the drawn core for the documents
layout-plot: $(LAYOUT_DIR)/core.gds
	klayout -zz -r doc/plot_layout.py -rd gds=$(LAYOUT_DIR)/core.gds -rd png=doc/core_layout.png

# Python packages that the measures and their tests import
# A fresh Debian python3 refuses a plain pip install, so they go into a venv under build/.
VENV := build/venv
PYTHON := $(VENV)/bin/python

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

setup: $(PYTHON)
	@mkdir -p $(HOME)/.xschem

# Measure tests, the tap contact check, then the whole sign-off
test: setup unit tap-check signoff

unit: setup
	$(PYTHON) -m pytest -q tests

# Only SIGNOFF PASS is signed off; OPEN passes here while every failure is in signoff/pending
CONFIGS := signoff/plavix.toml signoff/core.toml

signoff: setup netlists layout core-netlist
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "make: signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/signoff_$$name.log; \
	  tail -n 1 build/signoff_$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "make: $$config did not end in PASS or OPEN"; status=1; }; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# Whole circuit at the typical corner: frequency, divide ratio and power
typical: setup netlists layout core-netlist
	signoff sim $(CONFIG) whole --corner tt --samples 0 -j 4 --out build/typical

# First-cut frequency plan: codes 0, 1, 7, 14 and 15 at three vctrl points and every corner
# signoff sim exits non-zero here because the sweep takes f_top and f_bottom at every vctrl;
# figures then fails on any point that is missing from values.csv.
plan: setup netlists layout core-netlist
	-signoff sim $(CONFIG) band --corner $(subst $(eval) ,$(comma),$(CORNERS)) --samples 0 -j 6 \
	  --at code=0,1,7,14,15 --at vctrl_frac=0,0.5,1 --out build/plan

# Datasheet plot from the plan run; doc/band_edges.png is written by doc/plot_plan.py
figures: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plan_table.py build/plan/spec/values.csv
	$(PYTHON) doc/plot_plan.py build/plan/spec/values.csv doc/band_edges.png

# Datasheet runs outside CI: tuning curves, start-up, phase noise by code, power and power-down
# signoff sim exits non-zero where a sweep takes f_top and f_bottom at every point; the plot
# scripts then stop on any point that is missing.
datasheet-runs: setup netlists layout core-netlist
	-signoff sim $(CONFIG) band --corner tt --samples 0 -j 4 --at code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 \
	  --at vctrl_frac=0,0.25,0.5,0.75,1 --out build/bands/tt
	-signoff sim $(CONFIG) band --corner ss_cold,ff_cold --samples 0 -j 2 --at code=0 --at vctrl_frac=0 --out build/bands/low
	-signoff sim $(CONFIG) band --corner ss_cold,ff_cold --samples 0 -j 2 --at code=15 --at vctrl_frac=1 --out build/bands/high
	-signoff sim $(CONFIG) startup --corner ss_cold --samples 0 -j 1 --at code=0 --at vctrl_frac=0 --out build/startup_code0
	-for code in 0 7 15; do signoff sim benches/datasheet.toml noise --corner tt --samples 0 -j 1 --at code=$$code --out build/noise/code_$$code; done
	signoff sim $(CONFIG) whole --corner tt --samples 0 -j 3 --at code=0,7,15 --at vctrl_frac=0.5 --out build/whole_tt
	signoff sim benches/datasheet.toml powerdown --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 4 --out build/powerdown

datasheet-plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plot_bands.py build/bands/tt build/bands/low build/bands/high
	$(PYTHON) doc/plot_startup.py build/startup_code0
	$(PYTHON) doc/plot_noise.py build/noise/code_0 build/noise/code_7 build/noise/code_15

# Datasheet tables from the last sign-off run of make test
datasheet-tables: setup
	$(PYTHON) doc/spec_table.py "the sign-off run of make test" doc/spec_figures.rst \
	  build/signoff/plavix/spec/values.csv signoff/plavix.toml build/signoff/core/spec/values.csv signoff/core.toml
	$(PYTHON) doc/model_table.py "the sign-off run of make test" build/signoff/plavix/spec/model doc/model_parameters.rst

# Currents of the core's DC paths at the electromigration corner, code 15
em-currents: setup netlists layout core-netlist
	signoff sim benches/datasheet.toml bias --corner ff_hot --samples 0 -j 1 --at code=15 --out build/em/bias
	signoff sim benches/datasheet.toml whole --corner ff_hot --samples 0 -j 1 --at code=15 --at vctrl_frac=1 --out build/em/whole

# FM sidebands of a tone on vq against the noise bench's slope, outside CI
tone-check: setup netlists layout core-netlist
	signoff sim benches/datasheet.toml noise --corner tt --samples 0 -j 1 --out build/tone/noise
	signoff sim benches/datasheet.toml tone --corner tt --samples 0 -j 1 --out build/tone/tone
	$(PYTHON) benches/tone.py build/tone/noise/spec/noise/tt/post.log df_dvq_mhz_per_v build/tone/tone/spec/tone/tt \
	  | tee build/tone/result.txt

# Divider over frequency at ss_cold
divider-sweep: setup netlists
	signoff sim $(CONFIG) divider --corner ss_cold -j 4 --at fin=0.4e9,1.8e9,2.2e9,2.6e9 --out build/divider

# Impedance of one active inductor at codes 0 and 15, outside CI
# The bench holds one leaf of the drawn core, so its configuration lists the leaves.
inductor: setup netlists
	signoff sim benches/leaves.toml inductor --corner tt,ss_cold,ff_cold --samples 0 -j 3 --at code=0,15 --out build/inductor

# Crossing corners that the sign-off corners leave out, run outside CI
.PHONY: crossings

crossings: setup netlists layout core-netlist
	@mkdir -p build/crossings
	signoff run crossings/crossings.toml -j 2 --out build/crossings/signoff 2>&1 | tee build/crossings/signoff.log
	@tail -n 1 build/crossings/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "make: a crossing case missed or did not run"; exit 1; }

clean:
	rm -rf build
