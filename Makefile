PYTHON ?= python3
XSCHEM ?= xschem
CORES ?= $(shell nproc)
export PDK = ihp-sg13g2

CELLS_SCH = fbdac_unit fbdac_bank
CELLS_GDS = fbdac_bank

NETLISTS = $(CELLS_SCH:%=build/netlist/%.spice)
LAYOUTS = $(CELLS_GDS:%=build/gds/%.gds)

TABLE_CASES = $(foreach device,nmos pmos,$(foreach corner,tt ss ff sf fs,$(device)_$(corner)))
TABLES = $(TABLE_CASES:%=build/tables/%.csv)
BINARIES = $(TABLE_CASES:%=build/tables/%.npz)

# the engine as it stood before the binary tables and the array evaluation, which bench-size times
BENCH_BEFORE = d710a54

.PHONY: all netlist gds tables mismatch size check-size compare compare-mutations bench-size signoff symmetry \
  test clean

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
	@start=$$(date +%s); $(MAKE) --no-print-directory -j$(CORES) $(TABLES) $(BINARIES) && \
	$(MAKE) --no-print-directory doc/gmid.png; status=$$?; \
	echo "=== tables took $$(( $$(date +%s) - start )) s"; exit $$status

build/tables/%.csv: gotbias/tables.py gotbias/spice.py gotbias/kit.py
	@mkdir -p build/tables
	$(PYTHON) -m gotbias.tables $* $@

# the binary copy that the lookup reads, stamped with the size and time of its csv
build/tables/%.npz: build/tables/%.csv gotbias/lookup.py
	$(PYTHON) -m gotbias.lookup $* $<

doc/gmid.png: build/tables/nmos_tt.csv build/tables/pmos_tt.csv gotbias/plots.py gotbias/lookup.py
	$(PYTHON) -m gotbias.plots $@

mismatch: build/tables/mismatch.csv

build/tables/mismatch.csv: gotbias/mismatch.py gotbias/tables.py gotbias/spice.py gotbias/kit.py gotbias/lookup.py \
  build/tables/nmos_tt.npz build/tables/pmos_tt.npz
	@mkdir -p build/tables
	@start=$$(date +%s); $(PYTHON) -m gotbias.mismatch --workers $(CORES) $@; status=$$?; \
	echo "=== mismatch took $$(( $$(date +%s) - start )) s"; exit $$status

# the engine rewrites the committed sizes file and its report; check-size writes a copy to build/
# that signoff compares with the committed one
size: tables mismatch
	@start=$$(date +%s); $(PYTHON) -m gotbias size --workers $(CORES); status=$$?; \
	echo "=== size took $$(( $$(date +%s) - start )) s"; exit $$status

check-size: tables mismatch
	@mkdir -p build/size
	@start=$$(date +%s); $(PYTHON) -m gotbias size --workers $(CORES) \
	  --out build/size/fbdac.sizes.toml --report build/size/engine_report.rst; \
	status=$$?; echo "=== size check took $$(( $$(date +%s) - start )) s"; exit $$status

compare: tables mismatch
	@start=$$(date +%s); $(PYTHON) -m gotbias compare --workers $(CORES); status=$$?; \
	echo "=== compare took $$(( $$(date +%s) - start )) s"; exit $$status

# not part of test: the comparison on a patched copy of the working files for each deliberate test bug;
# a mutation that passes is reported, a patch that does not apply or a crashed run fails the target
MUTATIONS = $(sort $(wildcard tests/cases/compare_*.patch))

compare-mutations: tables mismatch
	@start=$$(date +%s); rm -rf build/mutations; mkdir -p build/mutations/tree; status=0; \
	python="$(if $(findstring /,$(PYTHON)),$(abspath $(PYTHON)),$(PYTHON))"; \
	git ls-files -z --cached --others --exclude-standard | \
	  rsync -a --from0 --files-from=- --ignore-missing-args . build/mutations/tree/ || exit 1; \
	for patch in $(MUTATIONS); do \
	  name=$$(basename $$patch .patch); copy=build/mutations/$$name; log=build/mutations/$$name.log; \
	  if ! { cp -a build/mutations/tree $$copy && mkdir -p $$copy/build && \
	         ln -s $(CURDIR)/build/tables $$copy/build/tables; } > $$log 2>&1; then \
	    result="run failed, no copy of the tree, see $$log"; \
	  elif ! patch -d $$copy -p1 --batch --no-backup-if-mismatch < $$patch >> $$log 2>&1; then \
	    result="run failed, the patch does not apply, see $$log"; \
	  elif (cd $$copy && $$python -m gotbias compare --workers $(CORES) --folder compare) >> $$log 2>&1; then \
	    result="not caught, compare passed"; \
	  elif grep -q "engine and ngspice disagree" $$copy/compare/report.md 2>/dev/null; then \
	    result="caught, compare failed"; \
	  else \
	    result="run failed, see $$log"; \
	  fi; \
	  case "$$result" in "run failed"*) status=1;; esac; \
	  echo "- $$name: $$result" | tee -a build/mutations/summary.md; \
	done; \
	echo "=== compare mutations took $$(( $$(date +%s) - start )) s"; exit $$status

# not part of test: the old engine alone takes several minutes
bench-size: tables mismatch
	@rm -rf build/bench/before && mkdir -p build/bench/before
	git archive $(BENCH_BEFORE) gotbias | tar -x -C build/bench/before
	git archive $(BENCH_BEFORE) signoff/fbdac.limits.toml | tar -x -C build/bench/before
	$(PYTHON) -m gotbias.benchmark build/bench/before

symmetry: build/gds/fbdac_bank.gds
	$(PYTHON) -m gotbias.layout.symmetry $<

signoff: netlist gds
	signoff run signoff/fbdac.toml

# each stage prints its wall time, because ci reads them off the log
test: netlist gds symmetry tables mismatch check-size compare
	@start=$$(date +%s); $(PYTHON) -m pytest -q; status=$$?; \
	echo "=== pytest took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); signoff run signoff/fbdac.toml; status=$$?; \
	echo "=== signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
