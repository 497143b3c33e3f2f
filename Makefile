TCLSH ?= tclsh
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PUNVAR = $(TCLSH) bin/punvar
DESIGN = design/phase_term.tcl
LIB = $(wildcard lib/punvar/*.tcl)
LIMITS = signoff/phase_term.limits.toml
FIT_NAMES = pair_n single_n pair_p single_p sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5
FITS = $(FIT_NAMES:%=build/fits/%.tcl)
CHARACTERISE = $(addprefix lib/punvar/,characterise.tcl ngspice.tcl corners.tcl geometry.tcl)

.PHONY: all views fits test restored clean

BUILT = build/views/xschem/phase_term.sch build/views/netlist/phase_term.spice build/lef/phase_term.lef

all: $(BUILT) build/gds/phase_term.gds $(FITS) build/doc/characterisation_tables.rst

# cell fits on the kit cards, with the typical acnqsmod = 1 ones in build/fits/nqs
$(FITS) &: $(CHARACTERISE) $(LIMITS)
	$(PUNVAR) characterise --limits $(LIMITS) --out build/fits --runs build/runs

build/doc/characterisation_tables.rst: $(FITS) lib/punvar/report.tcl lib/punvar/fits.tcl
	$(PUNVAR) report characterisation --fits build/fits --out $@

build/views/xschem/phase_term.sch: $(DESIGN) $(LIB)
	$(PUNVAR) schematic $(DESIGN) -o $@

build/views/netlist/phase_term.spice: build/views/xschem/phase_term.sch $(LIB)
	$(PUNVAR) netlist $< -o $@

build/gds/phase_term.gds build/lef/phase_term.lef &: layout/phase_term.tcl $(DESIGN) $(LIB)
	mkdir -p build/gds build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/phase_term.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }

# copy the built views over the committed ones after a design change
views: $(BUILT)
	cp build/views/xschem/phase_term.sch xschem/phase_term.sch
	cp build/views/netlist/phase_term.spice netlist/phase_term.spice
	cp build/lef/phase_term.lef lef/phase_term.lef

# the fits and their tables, after a change to the characterisation
fits: $(FITS) build/doc/characterisation_tables.rst
	mkdir -p data/fits
	cp $(FITS) data/fits/
	cp build/doc/characterisation_tables.rst doc/characterisation_tables.rst

test: all
	$(TCLSH) tests/run.tcl

# after signoff run: its rc netlist with the drawn junctions put back, run at
# every corner and, at three, with the acnqsmod = 1 copy of the cards
restored: build/gds/phase_term.gds
	signoff extract signoff/phase_term.toml
	$(PUNVAR) restore

clean:
	rm -rf build
