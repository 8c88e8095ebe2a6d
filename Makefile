# Mixer IP: netlists, benches and tests

CELLS := gm_stage injection quad bias trim_dac ac_coupling
CONFIG := signoff/mixer.toml
BENCH ?= conversion
CORNER ?= tt
# The project's Python packages go in a virtual environment under build/, since a distribution's own
# python3 refuses pip outside one. PYTHON_EXE stays the kit's Python with the klayout module.
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python

NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem wants a writable ~/.xschem; keep it inside the build so an empty HOME works
XSCHEM_HOME := $(CURDIR)/build/home

.PHONY: all netlists deps model test sim typical crossings carrier-crossings core-rc carrier-study wire-loads clean

all: typical

deps: $(VENV)/deps.stamp

# Debian ships the venv module's pip apart, as python3-venv
$(VENV)/deps.stamp: requirements.txt
	mkdir -p build
	$(SYSTEM_PYTHON) -m venv --clear $(VENV) || { apt-get update -qq && apt-get install -y -qq python3-venv && \
	  $(SYSTEM_PYTHON) -m venv --clear $(VENV); }
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	  -o $(CURDIR)/build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	grep -q '^\*\*\.subckt $* ' $@

# the Verilog-A model, compiled for ngspice's OSDI interface
MODEL := build/model/mixer.osdi
model: $(MODEL)

$(MODEL): model/mixer.va
	mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# core layout, and the core netlist with its three leaves for LVS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout plots gain-sweep
layout: build/layout/core.gds build/netlist/core.spice

build/layout/core.gds: layout/core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1
	test -s $@

# xschem comments out the .subckt lines of a top cell; restore them and drop each leaf's .end
build/netlist/core.spice: spice/core.spice build/netlist/gm_stage.spice build/netlist/injection.spice build/netlist/quad.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@

# The drawn core's wiring capacitance per net, for the benches that run its schematic leaves. Run it
# again whenever the core is redrawn: the output is committed, and a test compares it with a fresh one.
WIRE_LOADS := spice/wire_loads.spice
wire-loads: deps netlists layout
	signoff extract signoff/core.toml core
	$(PYTHON) -m meas.wire_loads build/extracted/core.spice build/netlist/core.spice $(WIRE_LOADS)

# the committed plots, the layout picture and the results tables of README.md and doc/datasheet.md,
# from the last whole run and doc/gain_sweep.txt
plots: deps layout
	$(PYTHON) doc/plots.py

# the whole mixer at typical: gain, power and carrier at the middle code, then the IF match
typical: deps netlists layout model
	signoff sim $(CONFIG) conversion --corner tt
	signoff sim $(CONFIG) s11 --corner tt

sim: deps netlists layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: deps netlists layout model
	$(PYTHON) -m pytest -q

# once-off runs outside CI, recorded in doc/design-notes.md
CROSSINGS := ff_hot_low,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := s11 gm_flat loop cm_loop return_loop dac_range dac_d1 startup noise quad_current conversion p1db

crossings: deps netlists layout model
	signoff sim studies/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 5 --out build/crossings

# the carrier with its 10 samples on the schematic leaves at the three corners and, by the corners
# of carrier_readings_crossings, at every crossing of supply and temperature (about 130 CPU-minutes)
carrier-crossings: deps netlists
	signoff sim studies/crossings.toml carrier --out build/carrier-crossings

# the drawn core extracted with its wire resistance too, at typical; the capacitance-only figures
# are those of the same benches on signoff/mixer.toml
core-rc: deps netlists layout model
	signoff sim studies/core_rc.toml s11 conversion --corner tt -j 2 --out build/core-rc

# mismatch groups switched off one at a time on the samples named in CARRIER_STUDY_SEEDS
CARRIER_STUDY_SEEDS ?= 9
carrier-study: deps netlists
	CARRIER_STUDY_SEEDS=$(CARRIER_STUDY_SEEDS) signoff sim studies/carrier.toml carrier_study \
	  --corner tt,ss_cold,ff_hot --out build/carrier-study

# runs on the model fitted at tt, written to doc/two-tone.txt, doc/multitone.txt and doc/compression.txt.
# Every one fits the model afresh, so that its figures follow the model as it stands.
.PHONY: model-fit two-tone multitone compression
model-fit: deps netlists layout model
	signoff sim $(CONFIG) model --corner tt --out build/model-runs/fit

two-tone: model-fit
	$(PYTHON) -m meas.model_runs two-tone

multitone: model-fit
	$(PYTHON) -m meas.model_runs multitone

# and the compression sweep carried past 1 dB, once on the transistors with the extracted core
FULL_LEVELS := -30 -16 -12 -10 -8 -6 -5 -4 -3 -2

# the p1db deck with its levels carried on; every level takes both settling steps, since they are
# far apart and go past the 1 dB point
build/study/p1db_full.sp: benches/p1db.sp Makefile
	mkdir -p build/study
	sed -e '1s/.*/* p1db_full: input compression at 7 GHz output, carried past the 1 dB point/' \
	  -e 's#^\.include \.\./#.include ../../#' -e 's#^\.include ports\.inc#.include ../../benches/ports.inc#' \
	  -e 's/^foreach level .*/foreach level $(FULL_LEVELS)/' -e '/^  set trials = 1$$/d' \
	  -e "s/^  \* starts from the last one's setting and slope, and one step is enough there$$/  * starts from the last one's setting and slope, and takes both steps/" $< > $@
	grep -q '^foreach level $(FULL_LEVELS)$$' $@
	! grep -q 'set trials = 1' $@

compression: model-fit build/study/p1db_full.sp
	signoff sim studies/compression.toml p1db_full --corner tt --out build/compression
	$(PYTHON) -m meas.model_runs compression

# USB gain over the output band, extracted core, written to doc/gain_sweep.txt
SWEEP_LO := 5.5g 5.75g 6g 6.25g 6.5g 6.75g 7g 7.25g 7.5g 7.75g 8g

# the conversion deck with the sweep's LO list; it moves two levels down, so its includes do too
build/study/gain_sweep.sp: benches/conversion.sp Makefile
	mkdir -p build/study
	sed -e '1s/.*/* gain_sweep: USB gain from 6.0 to 8.5 GHz output, IF 500 MHz at -20 dBm, LO 500 MHz below/' \
	  -e 's#^\.include \.\./#.include ../../#' -e 's#^\.include ports\.inc#.include ../../benches/ports.inc#' \
	  -e 's/^foreach flo .*/foreach flo $(SWEEP_LO)/' $< > $@
	grep -q '^foreach flo $(SWEEP_LO)$$' $@

gain-sweep: deps netlists layout model build/study/gain_sweep.sp
	signoff sim studies/gain_sweep.toml gain_sweep --corner tt,ss_cold,ff_hot --out build/gain-sweep -j 2
	$(PYTHON) doc/plots.py gain-sweep

clean:
	rm -rf build
