MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := wmf_core wmf_trim wmf_sink wmf_ref
SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)

.PHONY: all size schematic rebuilt layout lef fits model characterise test test-solver budget crossings startup-code31 datasheet clean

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

# Magic exits 0 after an error in a script, so each rule deletes its GDS first and test -s then fails on a
# script that stopped before writing it.

build/wmf_core/wmf_core.gds: cells/wmf_core/layout.tcl cells/lib/layout.tcl cells/wmf_ref/design.tcl
	mkdir -p build/wmf_core
	rm -f $@
	$(MAGIC) cells/wmf_core/layout.tcl > build/wmf_core/magic.log 2>&1 || { tail -20 build/wmf_core/magic.log; exit 1; }
	test -s $@

build/wmf_trim/wmf_trim.gds: cells/wmf_trim/layout.tcl cells/lib/layout.tcl cells/wmf_ref/design.tcl
	mkdir -p build/wmf_trim
	rm -f $@
	$(MAGIC) cells/wmf_trim/layout.tcl > build/wmf_trim/magic.log 2>&1 || { tail -20 build/wmf_trim/magic.log; exit 1; }
	test -s $@

build/wmf_sink/wmf_sink.gds: cells/wmf_sink/layout.tcl cells/lib/layout.tcl cells/wmf_ref/design.tcl
	mkdir -p build/wmf_sink
	rm -f $@
	$(MAGIC) cells/wmf_sink/layout.tcl > build/wmf_sink/magic.log 2>&1 || { tail -20 build/wmf_sink/magic.log; exit 1; }
	test -s $@

CELL_GDS = build/wmf_core/wmf_core.gds build/wmf_trim/wmf_trim.gds build/wmf_sink/wmf_sink.gds

build/wmf_ref/wmf_ref.gds: $(CELL_GDS) cells/wmf_ref/layout.tcl cells/lib/layout.tcl cells/wmf_ref/design.tcl
	mkdir -p build/wmf_ref
	rm -f $@ build/wmf_ref/wmf_ref.lef
	$(MAGIC) cells/wmf_ref/layout.tcl > build/wmf_ref/magic.log 2>&1 || { tail -20 build/wmf_ref/magic.log; exit 1; }
	test -s $@
	test -s build/wmf_ref/wmf_ref.lef

# The committed LEF, renewed from the one that the top layout writes
lef: build/wmf_ref/wmf_ref.gds
	mkdir -p lef
	cp build/wmf_ref/wmf_ref.lef lef/wmf_ref.lef

# The Verilog-A model of wmf_ref, compiled for ngspice; the model bench loads it
model: build/models/wmf_ref.osdi

build/models/wmf_ref.osdi: models/wmf_ref.va
	mkdir -p build/models
	openvaf models/wmf_ref.va -o $@

# The model's parameters from the extracted block (signoff extract, one ngspice launch per corner)
characterise:
	tclsh tools/characterise.tcl

# Device fits from the kit, one ngspice run per corner
fits:
	bin/furrow fit

# The solver's own tests, also the command of the fault solver_zero_root
test-solver:
	tclsh tests/solve.test

test:
	bash tests/stages.sh

# Each stage of the last make test against the CI budget on two cores
budget:
	tclsh tools/ci_budget.tcl

# The datasheet of wmf_ref and its plots, from a sign-off run (RUN=its folder, CONFIG=the configuration it used)
datasheet:
	$(PYTHON_EXE) tools/datasheet.py --run $(or $(RUN),build/signoff/wmf_ref) --config $(or $(CONFIG),signoff/wmf_ref.toml) --jobs $(or $(JOBS),1)

# CROSSINGS
# The dc, startup and startup_long benches on the extracted block at the crossings of signoff/crossings.toml,
# and the tempco bench at the binding corners for the drift of the trimmed current, one run folder each,
# outside CI. The table goes to build/crossings/table.rst.
CROSSINGS := ss_cold sf_cold ff_hot fs_hot ss_cold_res_high ff_hot_res_low ss_res_high ff_res_low tt_hot_res_low ss_hot

crossings: layout
	rm -rf build/crossings
	mkdir -p build/crossings
	$(MAKE) -k -j $$(nproc) $(foreach run,$(CROSSINGS) drift,build/crossings/$(run).done)
	tclsh tools/crossings.tcl build/crossings $(CROSSINGS) > build/crossings/table.rst
	cat build/crossings/table.rst

build/crossings/drift.done:
	signoff sim signoff/wmf_ref.toml tempco --out build/crossings/drift -j 1 > build/crossings/drift.log 2>&1
	touch $@

# A crossing that misses a row still goes into the table, which lists its missed rows; one whose run left no
# table fails there.
build/crossings/%.done:
	signoff sim signoff/crossings.toml dc startup startup_long --corner $* --out build/crossings/$* -j 1 \
		> build/crossings/$*.log 2>&1 || echo "signoff sim exited with $$? at $*" >> build/crossings/$*.log
	touch $@

# CODE 31
# The startup_long bench once at code 31, the fastest start, on the extracted block at every corner of
# signoff/wmf_ref.toml, outside CI: a copy of the deck with the trim pins at vdd and a copy of the
# configuration that names it, both under build/code31.
startup-code31: layout
	rm -rf build/code31
	mkdir -p build/code31
	sed -e '1s/at code 0$$/at code 31 (a copy by make startup-code31)/' \
		-e 's/^Xdut vdd vss vss vss vss vss vss /Xdut vdd vss vdd vdd vdd vdd vdd /' \
		benches/wmf_ref/startup_long.sp > build/code31/startup_long.sp
	grep -q '^Xdut vdd vss vdd vdd vdd vdd vdd ' build/code31/startup_long.sp
	sed 's#benches/wmf_ref/startup_long.sp#build/code31/startup_long.sp#' signoff/wmf_ref.toml > build/code31/wmf_ref.toml
	grep -q 'build/code31/startup_long.sp' build/code31/wmf_ref.toml
	signoff sim build/code31/wmf_ref.toml startup_long --out build/code31/run -j $$(nproc) > build/code31/run.log 2>&1 \
		|| echo "signoff sim exited with $$?" >> build/code31/run.log
	tail -40 build/code31/run.log

clean:
	rm -rf build
