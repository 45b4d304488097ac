PYTHON ?= python3
XSCHEM ?= xschem
NGSPICE ?= ngspice
CORES ?= $(shell nproc)
export PDK = ihp-sg13g2

CELLS_SCH = fbdac_unit fbdac_bank
CELLS_GDS = fbdac_bank

NETLISTS = $(CELLS_SCH:%=build/netlist/%.spice)
LAYOUTS = $(CELLS_GDS:%=build/gds/%.gds)

TABLE_CASES = $(foreach device,nmos pmos,$(foreach corner,tt ss ff sf fs,$(device)_$(corner)))
TABLES = $(TABLE_CASES:%=build/tables/%.csv)

.PHONY: all netlist gds tables mismatch signoff handsize symmetry test clean

all: signoff

netlist: $(NETLISTS)

gds: $(LAYOUTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc design/fbdac.sizes.toml
	@mkdir -p build/netlist
	$(PYTHON) -m gotbias.schematic netlist $* $@

build/gds/fbdac_bank.gds: design/fbdac.sizes.toml $(wildcard gotbias/layout/*.py)
	@mkdir -p build/gds
	$(PYTHON) -m gotbias.layout.bank design/fbdac.sizes.toml $@

# one ngspice process a device and corner, one process a core
tables:
	@start=$$(date +%s); $(MAKE) --no-print-directory -j$(CORES) $(TABLES) && \
	$(MAKE) --no-print-directory doc/gmid.png; status=$$?; \
	echo "=== tables took $$(( $$(date +%s) - start )) s"; exit $$status

build/tables/%.csv: gotbias/tables.py gotbias/spice.py gotbias/kit.py
	@mkdir -p build/tables
	$(PYTHON) -m gotbias.tables $* $@

doc/gmid.png: build/tables/nmos_tt.csv build/tables/pmos_tt.csv gotbias/plots.py gotbias/lookup.py
	$(PYTHON) -m gotbias.plots $@

mismatch: build/tables/mismatch.csv

build/tables/mismatch.csv: gotbias/mismatch.py gotbias/spice.py gotbias/kit.py
	@mkdir -p build/tables
	@start=$$(date +%s); $(PYTHON) -m gotbias.mismatch --workers $(CORES) $@; status=$$?; \
	echo "=== mismatch took $$(( $$(date +%s) - start )) s"; exit $$status

handsize: build/handsize/done

build/handsize/done: $(wildcard sizing/*)
	@rm -rf build/handsize && mkdir -p build/handsize
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit sizing/*.sp sizing/*.cir build/handsize/
	@for path in sizing/*.sp; do \
	  deck=$$(basename $$path .sp); \
	  echo "$(NGSPICE) -b $$deck.sp > build/handsize/$$deck.out"; \
	  (cd build/handsize && $(NGSPICE) -b $$deck.sp > $$deck.out 2>&1) || { echo "handsize: $$deck: ngspice exited with an error"; exit 1; }; \
	  $(PYTHON) sizing/check_figures.py build/handsize/$$deck.sp build/handsize/$$deck.out || exit 1; \
	done
	@touch $@

symmetry: build/gds/fbdac_bank.gds
	$(PYTHON) -m gotbias.layout.symmetry $<

signoff: netlist gds
	signoff run signoff/fbdac.toml

# each stage prints its wall time, because ci reads them off the log
test: netlist gds handsize symmetry tables mismatch
	@start=$$(date +%s); $(PYTHON) -m pytest -q; status=$$?; \
	echo "=== pytest took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); signoff run signoff/fbdac.toml; status=$$?; \
	echo "=== signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
