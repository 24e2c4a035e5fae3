MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := wmf_core wmf_trim wmf_sink wmf_ref
SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)

.PHONY: all size schematic rebuilt layout lef fits test test-solver clean

all: size schematic layout

# Sizes wmf_ref from its spec, writes cells/wmf_ref/design.tcl and prints the report
size:
	bin/furrow size cells/wmf_ref/spec.tcl

schematic: $(SCHEMATICS)

$(SCHEMATICS) &: cells/wmf_ref/design.tcl lib/furrow/netlist.tcl
	bin/furrow netlist cells/wmf_ref/design.tcl

# Rebuilt copies that signoff holds the committed netlists to
rebuilt:
	bin/furrow netlist cells/wmf_ref/design.tcl --out build/schematic

layout: build/wmf_ref/wmf_ref.gds

build/wmf_core/wmf_core.gds: cells/wmf_core/layout.tcl cells/lib/layout.tcl cells/wmf_ref/design.tcl
	mkdir -p build/wmf_core
	$(MAGIC) cells/wmf_core/layout.tcl > build/wmf_core/magic.log 2>&1 || { tail -20 build/wmf_core/magic.log; exit 1; }
	test -s $@

build/wmf_trim/wmf_trim.gds: cells/wmf_trim/layout.tcl cells/lib/layout.tcl cells/wmf_ref/design.tcl
	mkdir -p build/wmf_trim
	$(MAGIC) cells/wmf_trim/layout.tcl > build/wmf_trim/magic.log 2>&1 || { tail -20 build/wmf_trim/magic.log; exit 1; }
	test -s $@

build/wmf_sink/wmf_sink.gds: cells/wmf_sink/layout.tcl cells/lib/layout.tcl cells/wmf_ref/design.tcl
	mkdir -p build/wmf_sink
	$(MAGIC) cells/wmf_sink/layout.tcl > build/wmf_sink/magic.log 2>&1 || { tail -20 build/wmf_sink/magic.log; exit 1; }
	test -s $@

CELL_GDS = build/wmf_core/wmf_core.gds build/wmf_trim/wmf_trim.gds build/wmf_sink/wmf_sink.gds

build/wmf_ref/wmf_ref.gds: $(CELL_GDS) cells/wmf_ref/layout.tcl cells/lib/layout.tcl cells/wmf_ref/design.tcl
	mkdir -p build/wmf_ref
	$(MAGIC) cells/wmf_ref/layout.tcl > build/wmf_ref/magic.log 2>&1 || { tail -20 build/wmf_ref/magic.log; exit 1; }
	test -s $@
	test -s build/wmf_ref/wmf_ref.lef

# The committed LEF, renewed from the one that the top layout writes
lef: build/wmf_ref/wmf_ref.gds
	mkdir -p lef
	cp build/wmf_ref/wmf_ref.lef lef/wmf_ref.lef

# Device fits from the kit, one ngspice run per corner
fits:
	bin/furrow fit

# The solver's own tests, also the command of the fault solver_zero_root
test-solver:
	tclsh tests/solve.test

test: schematic rebuilt layout
	bash tests/stages.sh

clean:
	rm -rf build
