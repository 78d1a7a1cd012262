# Rickl build

PYTHON ?= python3
CELLS := native_diode native_diode_ring mim_array
CONFIGS := signoff/rectifier.toml signoff/detector.toml
JOBS ?= $(shell nproc)

.PHONY: all check-tools netlists cells gds characterise signoff test clean

all: check-tools netlists gds

# Tools the flow needs
check-tools:
	@for tool in xschem magic netgen ngspice klayout signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@$(PYTHON) -c "import klayout.db, rickl" || { echo "rickl or klayout not importable"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT has no sky130A"; exit 1; }
	@echo "tools found"

# Schematic netlists; cells/ keeps the committed copies that LVS reads
netlists: $(CELLS:%=build/netlist/%.spice)

cells: netlists
	cp $(CELLS:%=build/netlist/%.spice) cells/

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc scripts/netlist.sh
	bash scripts/netlist.sh $* build/netlist

build/netlist/native_diode_ring.spice: xschem/native_diode.sch xschem/native_diode.sym

# Layouts
LAYOUT_SOURCES := $(wildcard rickl/*.py rickl/layout/*.py)

gds: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(LAYOUT_SOURCES)
	$(PYTHON) -m rickl.build --out build/gds $*

# Characterisation of the extracted reference cells
characterise: netlists gds
	signoff extract signoff/rectifier.toml mim_array
	$(PYTHON) -m rickl.checks.mim_cap

# Sign-off of every configuration
signoff: netlists gds
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

test: netlists gds
	$(PYTHON) -m pytest -v tests
	$(MAKE) characterise
	$(MAKE) signoff

clean:
	rm -rf build spec
