PYTHON ?= python3
XSCHEM ?= xschem
NGSPICE ?= ngspice
export PDK = ihp-sg13g2

CELLS_SCH = fbdac_unit fbdac_bank
CELLS_GDS = fbdac_bank

NETLISTS = $(CELLS_SCH:%=build/netlist/%.spice)
LAYOUTS = $(CELLS_GDS:%=build/gds/%.gds)

.PHONY: all netlist gds signoff handsize symmetry test clean

all: signoff

netlist: $(NETLISTS)

gds: $(LAYOUTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc design/fbdac.sizes.toml
	@mkdir -p build/netlist
	$(PYTHON) -m gotbias.schematic netlist $* $@

build/gds/fbdac_bank.gds: design/fbdac.sizes.toml $(wildcard gotbias/layout/*.py)
	@mkdir -p build/gds
	$(PYTHON) -m gotbias.layout.bank design/fbdac.sizes.toml $@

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
test: netlist gds handsize symmetry
	@start=$$(date +%s); $(PYTHON) -m pytest -q; status=$$?; \
	echo "=== pytest took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); signoff run signoff/fbdac.toml; status=$$?; \
	echo "=== signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
