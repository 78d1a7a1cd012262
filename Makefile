# Rickl build

PYTHON ?= python3
MOS := mos_nfet_01v8_lvt mos_pfet_01v8_lvt mos_nfet_03v3_nvt mos_nfet_05v0_nvt mos_nfet_g5v0d10v5 mos_pfet_g5v0d10v5
CELLS := native_diode native_diode_ring mim_array rectifier poly_string pnp_array detector $(MOS)
SCHEMATICS := native_diode native_diode_ring mim_array rectifier poly_string pnp_array
GENERATED := build/xschem/rectifier.sch build/xschem/rectifier.sym
DETECTOR_VIEWS := $(foreach cell,detector detector_r2 $(MOS),build/xschem/$(cell).sch build/xschem/$(cell).sym)
CONFIGS := signoff/rectifier.toml signoff/rectifier_sizes.toml signoff/detector.toml
JOBS ?= $(shell nproc)

# Parameter files of the rectifier besides the baseline, cells/sizes/rectifier.toml
SIZES := $(basename $(notdir $(filter-out cells/sizes/rectifier.toml,$(wildcard cells/sizes/*.toml))))
SIZE ?= rectifier_s21

.PHONY: all check-tools netlists cells views gds lef sizes size size-signoff check-layout characterise schematic-rows dickson energy-balance start-table signoff test clean osdi model-table model-fit model-tracking wakeup

all: check-tools netlists gds lef sizes osdi

# Tools the flow needs
check-tools:
	@for tool in xschem magic netgen ngspice klayout signoff openvaf; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@$(PYTHON) -c "import klayout.db, rickl" || { echo "rickl or klayout not importable"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT has no sky130A"; exit 1; }
	@echo "tools found"

# Schematic netlists under build/; cells/ keeps the committed copies that LVS reads
netlists: $(SCHEMATICS:%=build/netlist/%.spice) build/netlist/detector.spice $(MOS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc scripts/netlist.sh
	bash scripts/netlist.sh $* build/netlist

build/netlist/native_diode_ring.spice: xschem/native_diode.sch xschem/native_diode.sym

# The rectifier's schematic and symbol are written from its parameter file
SCHEMATIC_SOURCES := $(wildcard rickl/schematic/*.py) rickl/sizes.py rickl/params.py
PRIMITIVES := xschem/native_diode.sch xschem/native_diode.sym xschem/mim_array.sch xschem/mim_array.sym

$(GENERATED) &: cells/sizes/rectifier.toml $(SCHEMATIC_SOURCES)
	$(PYTHON) -m rickl.schematic --size cells/sizes/rectifier.toml --out build/xschem

build/netlist/rectifier.spice: $(GENERATED) $(PRIMITIVES) xschem/xschemrc scripts/netlist.sh
	bash scripts/netlist.sh rectifier build/netlist build/xschem/rectifier.sch

# The detector's schematic and symbol, and its divider string, are written from Detector()
$(DETECTOR_VIEWS) &: $(SCHEMATIC_SOURCES)
	$(PYTHON) -m rickl.schematic --detector --out build/xschem

build/netlist/detector.spice: $(DETECTOR_VIEWS) xschem/poly_string.sch xschem/poly_string.sym xschem/pnp_array.sch xschem/pnp_array.sym xschem/xschemrc scripts/netlist.sh
	bash scripts/netlist.sh detector build/netlist build/xschem/detector.sch

$(MOS:%=build/netlist/%.spice): build/netlist/%.spice: $(DETECTOR_VIEWS) xschem/xschemrc scripts/netlist.sh
	bash scripts/netlist.sh $* build/netlist build/xschem/$*.sch

# Layouts
LAYOUT_SOURCES := $(filter-out rickl/lef.py rickl/size_signoff.py,$(wildcard rickl/*.py rickl/layout/*.py))

gds: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(LAYOUT_SOURCES)
	$(PYTHON) -m rickl.build --out build/gds $*

build/gds/rectifier.gds: cells/sizes/rectifier.toml

# The detector's layout places and wires the transistors that devices() lists
build/gds/detector.gds: rickl/schematic/detector.py

# LEF abstracts under build/; lef/ keeps the committed copies that signoff reads
lef: $(CELLS:%=build/lef/%.lef)

build/lef/%.lef: build/gds/%.gds rickl/lef.py
	$(PYTHON) -m rickl.lef $< $* $@ $(LEF_PINS)

build/lef/rectifier.lef: LEF_PINS = --pin rf=INPUT --pin out=OUTPUT:POWER
build/lef/detector.lef: LEF_PINS = --pin valid=OUTPUT
build/lef/mos_%.lef: LEF_PINS = --pin g=INPUT

# Every view of one parameter file under build/sizes/NAME: schematic, symbol, netlist, GDS and LEF
sizes: $(SIZES:%=build/sizes/%/views)

# Name a missing parameter file, which make's own message would not
size: $(if $(wildcard cells/sizes/$(SIZE).toml),build/sizes/$(SIZE)/views)
	@test -f cells/sizes/$(SIZE).toml || { echo "make size: no parameter file cells/sizes/$(SIZE).toml" >&2; exit 1; }

build/sizes/%/views: cells/sizes/%.toml $(SCHEMATIC_SOURCES) $(LAYOUT_SOURCES) $(PRIMITIVES) xschem/xschemrc scripts/netlist.sh rickl/lef.py
	@name=$$($(PYTHON) -m rickl.sizes $<) || exit 1; \
	echo "views of $< as cell $$name in build/sizes/$*"; \
	$(PYTHON) -m rickl.schematic --size $< --out build/sizes/$*/xschem && \
	bash scripts/netlist.sh $$name build/sizes/$*/netlist build/sizes/$*/xschem/$$name.sch && \
	$(PYTHON) -m rickl.build --size $< --out build/sizes/$*/gds && \
	$(PYTHON) -m rickl.lef build/sizes/$*/gds/$$name.gds $$name build/sizes/$*/lef/$$name.lef --pin rf=INPUT --pin out=OUTPUT:POWER && \
	touch $@

# Sign-off configuration of one size against the locked rows, then the start table of its steady bench
size-signoff: $(if $(wildcard cells/sizes/$(SIZE).toml),build/sizes/$(SIZE)/views signoff/size_$(SIZE).toml)
	@test -f cells/sizes/$(SIZE).toml || { echo "make size-signoff: no parameter file cells/sizes/$(SIZE).toml" >&2; exit 1; }
	$(PYTHON) -m rickl.benches.start_table -j $(JOBS) --config signoff/size_$(SIZE).toml --size cells/sizes/$(SIZE).toml

signoff/size_%.toml: cells/sizes/%.toml signoff/rectifier.toml rickl/size_signoff.py rickl/sizes.py
	$(PYTHON) -m rickl.size_signoff $< --out $@

# Copy built views into the committed folders, before a commit and in a fault's copy of the project
cells: netlists
	cp $(SCHEMATICS:%=build/netlist/%.spice) build/netlist/detector.spice $(MOS:%=build/netlist/%.spice) cells/
	cp $(GENERATED) $(DETECTOR_VIEWS) xschem/

views: cells lef
	mkdir -p lef
	cp $(CELLS:%=build/lef/%.lef) lef/

# Own layout rules: guard ring, RF spacing, MiM bottom plates off the RF net, MiM unit sizes, poly segment sizes.
# The detector has no rf net and no MiM array, so its guard ring and strings are checked, and the poly_string
# reference cell has no diffusion, so only its string is.
check-layout: build/gds/rectifier.gds build/gds/detector.gds build/gds/poly_string.gds sizes
	$(PYTHON) -m rickl.checks.layout build/gds/rectifier.gds --size cells/sizes/rectifier.toml
	$(PYTHON) -m rickl.checks.layout build/gds/detector.gds --rules 1,5 --detector
	$(PYTHON) -m rickl.checks.layout build/gds/poly_string.gds --rules 5 --reference poly_string
	@for size in $(SIZES); do \
	  name=$$($(PYTHON) -m rickl.sizes cells/sizes/$$size.toml) || exit 1; \
	  $(PYTHON) -m rickl.checks.layout build/sizes/$$size/gds/$$name.gds --size cells/sizes/$$size.toml || exit 1; \
	done

# Characterisation of the extracted reference cells
characterise: netlists gds
	signoff extract signoff/rectifier.toml mim_array
	$(PYTHON) -m rickl.checks.mim_cap
	$(MAKE) characterise-poly-string
	$(MAKE) characterise-pnp-array

# Resistance of the extracted poly string at tt over temperature
.PHONY: characterise-poly-string
characterise-poly-string: netlists gds
	signoff extract signoff/detector.toml poly_string
	$(PYTHON) -m rickl.checks.poly_string

# Binding rows on the schematics; signoff sim exits non-zero on a missed row
# The rectifier's runs start from the schematic's own settled table, so each needs one window.
# The detector's second run replaces every row's corners by tt, so its cold and hot sample rows print the
# same 40 tt samples as release_mc; signoff run judges them at tt_cold and tt_hot on the extracted netlist.
schematic-rows: netlists
	RICKL_START=schematic signoff sim signoff/rectifier.toml steady startup --schematic -j $(JOBS) \
	  --out build/signoff/rectifier.schematic
	signoff sim signoff/detector.toml release --schematic --samples 0 -j $(JOBS) --out build/signoff/detector.schematic
	signoff sim signoff/detector.toml release --schematic --corner tt -j $(JOBS) --out build/signoff/detector.schematic_mc

# Reported figures of the schematic rows against the Dickson model; misses are listed, not failed
dickson:
	$(PYTHON) -m rickl.model.reported build/signoff/rectifier.schematic/spec/values.csv build/model/reported.csv
	$(PYTHON) -m rickl.model.compare build/model/reported.csv --csv build/model/comparison.csv

# Energy balance and step check of the steady window at tt and 900 MHz; signoff sim exits 1 when the check fails
energy-balance: netlists
	RICKL_START=schematic signoff sim signoff/rectifier.toml energy --schematic --corner tt --at freq=900e6 --out build/signoff/rectifier.energy

# Settled node voltages that the steady and startup benches start from, extracted and on the schematic
start-table: netlists gds
	$(PYTHON) -m rickl.benches.start_table -j $(JOBS)
	$(PYTHON) -m rickl.benches.start_table --schematic -j $(JOBS)

# Behavioural models, compiled for ngspice's OSDI loader
osdi: build/osdi/rectifier.osdi build/osdi/detector.osdi

build/osdi/%.osdi: veriloga/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@

# Extracted tables that the models are fitted to; long runs, which make test never starts
model-table: netlists gds
	$(PYTHON) -m rickl.model.rectifier_table -j $(JOBS)
	$(PYTHON) -m rickl.model.detector_table -j $(JOBS)

# Model cards from the committed tables
model-fit: osdi
	$(PYTHON) -m rickl.model.rectifier_fit
	$(PYTHON) -m rickl.model.detector_fit

# Models against the tables at every point, and two points again at transistor level
model-tracking: osdi gds
	$(PYTHON) -m rickl.model.tracking

# The tag's wake-up with both models at every corner and the worst samples; misses must be listed
wakeup: osdi
	$(PYTHON) -m rickl.model.wakeup

# Sign-off of every configuration
signoff: netlists gds lef sizes
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

test: netlists gds lef sizes
	$(PYTHON) -m pytest -v -s tests
	$(MAKE) check-layout
	$(MAKE) characterise
	$(MAKE) schematic-rows
	$(MAKE) dickson
	$(MAKE) model-tracking
	$(MAKE) wakeup
	$(MAKE) signoff
	$(MAKE) detector-check

# The detector's vrel at tt against its hand value and its iq against an operating point; needs make signoff first
.PHONY: detector-check
detector-check:
	$(PYTHON) -m rickl.checks.detector build/signoff/detector/spec/values.csv

clean:
	rm -rf build spec

# Emitter-base voltage and delta-VBE of the PNP array on both netlists
.PHONY: characterise-pnp-array
characterise-pnp-array: netlists gds
	signoff extract signoff/detector.toml pnp_array
	$(PYTHON) -m rickl.checks.pnp_array
