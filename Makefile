TCLSH ?= tclsh
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PUNVAR = $(TCLSH) bin/punvar
DESIGN = design/phase_term.tcl
LIB = $(wildcard lib/punvar/*.tcl)

.PHONY: all views test clean

BUILT = build/views/xschem/phase_term.sch build/views/netlist/phase_term.spice build/lef/phase_term.lef

all: $(BUILT) build/gds/phase_term.gds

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

test: all
	$(TCLSH) tests/run.tcl

clean:
	rm -rf build
