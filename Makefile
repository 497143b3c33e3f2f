TCLSH ?= tclsh
MAGIC ?= magic
OPENVAF ?= openvaf
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PUNVAR = $(TCLSH) bin/punvar
DESIGN = design/phase_term.tcl
LIB = $(wildcard lib/punvar/*.tcl)
LIMITS = signoff/phase_term.limits.toml
FIT_NAMES = pair_n single_n pair_p single_p sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5 sky130_fd_pr__res_high_po sky130_fd_pr__cap_mim_m3_2
FITS = $(FIT_NAMES:%=build/fits/%.tcl)
CHARACTERISE = $(addprefix lib/punvar/,characterise.tcl ngspice.tcl corners.tcl geometry.tcl)
SIZING = $(addprefix lib/punvar/,size.tcl forms.tcl predict.tcl capacitance.tcl floorplan.tcl fits.tcl characterise.tcl design.tcl geometry.tcl figures.tcl corners.tcl rtps.tcl complex.tcl) design/margins.tcl
RUNS = $(addprefix lib/punvar/,compare.tcl restore.tcl schematic.tcl junctions.tcl ngspice.tcl) benches/phase_term_rf.sp
SIZE = build/size/phase_term.tcl build/size/sizing_tables.rst build/size/results.tcl
FORMS = build/forms/forms_tables.rst build/forms/forms_check.tcl

.PHONY: all views datasheet datasheet-runs datasheet-check fits size test restored model model-check cace crossings compare benchmark study largesignal largesignal-all largesignal-forms clean \
	detector detector-runs detector-views

XSCHEM_VIEWS = build/views/xschem/phase_term.sch build/views/xschem/phase_term.sym build/views/xschem/phase_term_tb.sch
CACE_VIEWS = build/views/cace/phase_term.yaml build/views/cace/templates/phase_term_rf.sch \
	build/views/cace/templates/phase_term_leak.sch
DETECTOR_VIEWS = build/views/design/detector.tcl build/views/xschem/detector.sch build/views/doc/detector_sizing.rst
DETECTOR_BENCHES = benches/detector_input.sp benches/detector_output.sp
BUILT = $(XSCHEM_VIEWS) build/views/netlist/phase_term.spice build/lef/phase_term.lef $(CACE_VIEWS)
DETECTOR_BUILT = $(DETECTOR_VIEWS) build/views/netlist/detector.spice
CACE_VENV = build/cace/venv

all: $(BUILT) $(DETECTOR_BUILT) build/gds/phase_term.gds $(FITS) build/doc/characterisation_tables.rst $(SIZE) $(FORMS) \
	build/model/phase_term.osdi build/views/doc/phase_term_design.rst

# cell fits on the kit cards, with the typical acnqsmod = 1 ones in build/fits/nqs
$(FITS) &: $(CHARACTERISE) $(LIMITS)
	$(PUNVAR) characterise --limits $(LIMITS) --out build/fits --runs build/runs

# the least block of the four forms over the corners, on the fits with the
# floorplan model
$(SIZE) &: $(FITS) $(SIZING) $(LIMITS)
	$(PUNVAR) size --fits build/fits --design build/size/phase_term.tcl --table build/size/sizing_tables.rst \
		--results build/size/results.tcl

# each form's candidate of the search as a lumped schematic, run at every
# corner beside its prediction
$(FORMS) &: build/size/results.tcl $(FITS) $(SIZING) $(RUNS) $(LIMITS)
	$(PUNVAR) forms --results build/size/results.tcl --fits build/fits --table build/forms/forms_tables.rst \
		--out build/forms

build/doc/characterisation_tables.rst: $(FITS) lib/punvar/report.tcl lib/punvar/fits.tcl
	$(PUNVAR) report characterisation --fits build/fits --out $@

# the schematic, its symbol and the testbench with the rf deck's control
# section
$(XSCHEM_VIEWS) &: $(DESIGN) $(LIB) benches/phase_term_rf.sp
	$(PUNVAR) schematic $(DESIGN) -o build/views/xschem/phase_term.sch

# the symbol sets the pin order of the .subckt line
build/views/netlist/phase_term.spice: build/views/xschem/phase_term.sch build/views/xschem/phase_term.sym $(LIB)
	$(PUNVAR) netlist $< -o $@

# the detector sized at every corner with the block's schematic netlist at
# rf, its design file, schematic and the search's tables
$(DETECTOR_VIEWS) &: netlist/phase_term.spice $(DETECTOR_BENCHES) $(LIMITS) $(LIB)
	$(PUNVAR) detector --block netlist/phase_term.spice --design build/views/design/detector.tcl \
		--schematic build/views/xschem/detector.sch --table build/views/doc/detector_sizing.rst

# the pin instances' order sets the detector's .subckt line
build/views/netlist/detector.spice: build/views/xschem/detector.sch $(LIB)
	$(PUNVAR) netlist $< -o $@

build/gds/phase_term.gds build/lef/phase_term.lef &: layout/phase_term.tcl $(DESIGN) $(LIB)
	mkdir -p build/gds build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/phase_term.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }

# copy the built views over the committed ones after a design change
views: $(BUILT)
	cp build/views/xschem/phase_term.sch xschem/phase_term.sch
	cp build/views/xschem/phase_term.sym xschem/phase_term.sym
	cp build/views/xschem/phase_term_tb.sch xschem/phase_term_tb.sch
	cp build/views/netlist/phase_term.spice netlist/phase_term.spice
	cp build/lef/phase_term.lef lef/phase_term.lef
	mkdir -p cace/templates
	cp build/views/cace/phase_term.yaml cace/phase_term.yaml
	cp build/views/cace/templates/phase_term_rf.sch build/views/cace/templates/phase_term_leak.sch cace/templates/

# the fits and their tables, after a change to the characterisation
fits: $(FITS) build/doc/characterisation_tables.rst
	mkdir -p data/fits
	cp $(FITS) data/fits/
	cp build/doc/characterisation_tables.rst doc/characterisation_tables.rst

# copy the sized design and its tables over the committed ones
size: $(SIZE) $(FORMS)
	cp build/size/phase_term.tcl design/phase_term.tcl
	cp build/size/sizing_tables.rst doc/sizing_tables.rst
	cp build/forms/forms_tables.rst doc/forms_tables.rst

test: all
	$(TCLSH) tests/run.tcl

# after signoff run: its rc netlist with the drawn junctions put back, run at
# every corner and, at three, with the acnqsmod = 1 copy of the cards
restored: build/gds/phase_term.gds
	signoff extract signoff/phase_term.toml
	$(PUNVAR) restore

# the CACE datasheet and its templates, from the limits and the decks
$(CACE_VIEWS) &: $(LIMITS) benches/phase_term_rf.sp benches/phase_term_leak.sp $(LIB)
	$(PUNVAR) datasheet --out build/views/cace

# CACE in a virtual environment of its own, without a cache under HOME
$(CACE_VENV)/bin/cace:
	python3 -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/pip install --quiet --no-cache-dir cace==2.13.0

# CACE on the schematic netlist at every locked corner
CACE_RUN = build/cace/figures.tcl
$(CACE_RUN): $(CACE_VENV)/bin/cace cace/phase_term.yaml cace/templates/phase_term_rf.sch \
		cace/templates/phase_term_leak.sch cace/scripts/rf_figures.py xschem/phase_term.sch xschem/phase_term.sym \
		$(LIMITS) $(LIB)
	$(PUNVAR) cace-run

# the datasheet's part from committed inputs: pins, design, predictions and
# CACE's figures
build/views/doc/phase_term_design.rst: $(DESIGN) $(FITS) $(CACE_RUN) $(LIMITS) $(LIB)
	$(PUNVAR) datasheet-design --out $@

# copy the datasheet's part from committed inputs over the committed one
datasheet: build/views/doc/phase_term_design.rst
	cp build/views/doc/phase_term_design.rst doc/phase_term_design.rst

# after restored and signoff run: the datasheet's part from the runs over
# the committed one
datasheet-runs:
	$(PUNVAR) datasheet-runs --out doc/phase_term_runs.rst --plots doc/plots

# after restored and signoff run: the committed part from the runs against
# the fresh runs, and its extra capacitance at rf through the rf deck
datasheet-check:
	$(PUNVAR) datasheet-check

# after restored: CACE's figures against the rf and leak decks on the same
# netlist
cace: $(CACE_RUN)
	$(PUNVAR) cace

# the committed Verilog-A model, compiled for ngspice's OSDI
build/model/phase_term.osdi: models/phase_term.va
	mkdir -p build/model
	$(OPENVAF) models/phase_term.va -o $@

# after restored: the committed model compiled and run at every corner
# against the restored runs, and its own terms through Eq. (4) and (5)
model-check:
	$(PUNVAR) model-check

# after restored, outside CI: the model written from the restored runs
# over the committed one
model:
	$(PUNVAR) model

# outside CI: the restored netlist at every crossing of the five sections
# with typical, high and low passives at -40 and 125 C, and the control
# cut to 3.0 V at the worst of each rf row; its tables go to doc/
crossings: build/gds/phase_term.gds
	signoff extract signoff/phase_term.toml
	$(PUNVAR) crossings
	cp build/crossings/crossings_tables.rst doc/crossings_tables.rst

# after restored: predictions against the restored netlist and signoff's
# figures, and the floorplan model against two extracted floorplans
compare: build/gds/phase_term.gds
	$(PUNVAR) compare

# the NQS study: each attempt of design/nqs_attempts.tcl predicted, run as a
# lumped schematic on the kit cards, with acnqsmod = 1 and cut into
# sections, and the best attempt drawn and restored
STUDY = build/study/nqs_study_tables.rst
$(STUDY): $(FITS) $(SIZING) $(RUNS) lib/punvar/study.tcl design/nqs_attempts.tcl layout/phase_term.tcl
	$(PUNVAR) study --fits build/fits --out build/study --table $@

# copy the study's tables over the committed ones
study: $(STUDY)
	cp $(STUDY) doc/nqs_study_tables.rst

# table bisection against the same bisection in ngspice, on one geometry
benchmark: $(FITS)
	$(PUNVAR) benchmark

# after restored: the large-signal study's calibration, its comparison
# with the rf deck at tt and the largest available power at tt, sf_hot and
# the worst crossing, held against the committed study
RESTORED ?= build/restored/phase_term.spice
largesignal:
	$(PUNVAR) largesignal --restored $(RESTORED) --committed data/largesignal.tcl

# after restored, outside CI: the same at every locked corner and every
# crossing of the crossing grid, its figures over the committed study
largesignal-all:
	$(PUNVAR) largesignal --restored $(RESTORED) --corners locked,grid --check locked --out build/largesignal-all
	cp build/largesignal-all/largest.tcl data/largesignal.tcl

# outside CI: the large-signal column of the form comparison, the study at
# every locked corner on each form's lumped schematic from punvar forms
largesignal-forms: $(FORMS)
	$(PUNVAR) largesignal-forms
	cp build/largesignal-forms/forms_large_tables.rst doc/forms_large_tables.rst

clean:
	rm -rf build

# after restored: the detector's benches at every corner with the restored
# block at rf, held against its targets, its hand calculation and the
# committed doc/detector_tables.rst
detector:
	$(PUNVAR) detector-check --restored $(RESTORED)

# after restored, outside CI: the detector's tables from the benches over
# the committed ones
detector-runs:
	$(PUNVAR) detector-runs --restored $(RESTORED) --out doc/detector_tables.rst

# copy the detector's built views over the committed ones after a change
detector-views: $(DETECTOR_BUILT)
	cp build/views/design/detector.tcl design/detector.tcl
	cp build/views/xschem/detector.sch xschem/detector.sch
	cp build/views/netlist/detector.spice netlist/detector.spice
	cp build/views/doc/detector_sizing.rst doc/detector_sizing.rst
