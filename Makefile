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

.PHONY: all netlists deps test sim typical crossings carrier-study clean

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

# core layout, its picture, and the core netlist with its three leaves for LVS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYER_PROPS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-plot
layout: build/layout/core.gds build/netlist/core.spice

# the committed plot of the drawn core, remade by hand after a layout change
layout-plot: doc/core_layout.png

build/layout/core.gds: layout/core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1
	test -s $@

# xschem comments out the .subckt lines of a top cell; restore them and drop each leaf's .end
build/netlist/core.spice: spice/core.spice build/netlist/gm_stage.spice build/netlist/injection.spice build/netlist/quad.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@

doc/core_layout.png: build/layout/core.gds
	$(KLAYOUT_PYTHON) -c 'import sys, klayout.lay as lay; view = lay.LayoutView(); view.load_layout(sys.argv[1], 0); \
	  view.load_layer_props(sys.argv[3]); view.set_config("text-visible", "false"); view.max_hier(); view.zoom_fit(); \
	  view.save_image(sys.argv[2], 900, 900)' $< $@ $(LAYER_PROPS)

# the whole mixer at typical: gain, power and carrier at the middle code, then the IF match
typical: deps netlists layout
	signoff sim $(CONFIG) conversion --corner tt
	signoff sim $(CONFIG) s11 --corner tt

sim: deps netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: deps netlists layout
	$(PYTHON) -m pytest -q

# once-off runs outside CI, recorded in doc/design-notes.md
CROSSINGS := ff_hot_low,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := s11 gm_flat loop cm_loop dac_range startup noise quad_current conversion p1db

crossings: deps netlists layout
	signoff sim studies/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 5 --out build/crossings

# mismatch groups switched off one at a time on the samples named in CARRIER_STUDY_SEEDS
CARRIER_STUDY_SEEDS ?= 9
carrier-study: deps netlists
	CARRIER_STUDY_SEEDS=$(CARRIER_STUDY_SEEDS) signoff sim studies/carrier.toml carrier_study \
	  --corner tt,ss_cold,ff_hot --out build/carrier-study

clean:
	rm -rf build
