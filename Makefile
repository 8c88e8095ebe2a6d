# Mixer IP: netlists, benches and tests

CELLS := gm_stage injection quad bias trim_dac ac_coupling
CONFIG := signoff/mixer.toml
BENCH ?= conversion
CORNER ?= tt
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem wants a writable ~/.xschem; keep it inside the build so an empty HOME works
XSCHEM_HOME := $(CURDIR)/build/home

.PHONY: all netlists deps test sim typical clean

all: typical

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	  -o $(CURDIR)/build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	grep -q '^\*\*\.subckt $* ' $@

# the whole mixer at typical: gain, power and carrier at the middle code, then the IF match
typical: deps netlists
	signoff sim $(CONFIG) conversion --corner tt
	signoff sim $(CONFIG) s11 --corner tt

sim: deps netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: deps netlists
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
