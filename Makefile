XSCHEM ?= xschem
CORES ?= $(shell nproc)
export PDK = ihp-sg13g2

# the project's packages go into build/venv, made from the machine's python when it is missing or older than
# pyproject.toml. PYTHON given on the command line or in the environment is used as it is. PYTHON is exported
# and the venv's bin goes first on PATH, so that the makes that signoff runs in its copies of the tree and
# the post scripts of its benches (python3) use the same interpreter
VENV = build/venv
VENV_BASE ?= $(or $(PYTHON_EXE),python3)
ifeq ($(origin PYTHON),undefined)
PYTHON = $(CURDIR)/$(VENV)/bin/python
SETUP = $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
endif
export PYTHON

CELLS_SCH = fbdac_unit fbdac_bank fbdac_ref fbdac_dist
CELLS_GDS = fbdac_bank

NETLISTS = $(CELLS_SCH:%=build/netlist/%.spice)
LAYOUTS = $(CELLS_GDS:%=build/gds/%.gds)

TABLE_CASES = $(foreach device,nmos pmos,$(foreach corner,tt ss ff sf fs,$(device)_$(corner)))
TABLES = $(TABLE_CASES:%=build/tables/%.csv)
BINARIES = $(TABLE_CASES:%=build/tables/%.npz)

# the engine as it stood before the binary tables and the array evaluation, which bench-size times
BENCH_BEFORE = d710a54

# what the comparison reads besides the tables and the sizes: the package, the schematics that it netlists
# with xschem, ngspice and the kit's models
GOTBIAS = $(wildcard gotbias/*.py gotbias/sizing/*.py)
NGSPICE = $(or $(shell command -v ngspice),ngspice)
XSCHEM_PROGRAM = $(or $(shell command -v $(XSCHEM)),$(XSCHEM))
KIT_SPICE = $(PDK_ROOT)/$(PDK)/libs.tech/ngspice
COMPARED = $(GOTBIAS) design/fbdac.sizes.toml signoff/fbdac.limits.toml $(BINARIES) build/tables/mismatch.csv \
  $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc $(XSCHEM_PROGRAM) \
  $(NGSPICE) $(KIT_SPICE)/.spiceinit $(KIT_SPICE)/models/cornerMOSlv.lib $(KIT_SPICE)/models/cornerRES.lib \
  $(wildcard $(KIT_SPICE)/models/sg13g2_moslv_*.lib $(KIT_SPICE)/models/resistors_*.lib $(KIT_SPICE)/osdi/*.osdi)

# signoff gives each of its faults an equal share of the cores it is given, and keeps it when the others are
# done. On two cores unit_area_quarter_bank then ran its 123 samples one at a time, with the other core idle
# for nine minutes, so signoff is given the cores times the number of faults, and the fault can take all
FAULTS = $(shell grep -c '^\[\[fault\]\]' signoff/fbdac.toml)
SIGNOFF_CORES = $(shell echo $$(( $(CORES) * ($(FAULTS) > 1 ? $(FAULTS) : 1) )))

# everything that signoff run reads, and the two checks that its faults run again on copies of the tree and
# its build
SIGNED = netlist gds symmetry tables mismatch check-size compare check-study

# every stage prints its wall time, its core-seconds (user and system time of the recipe's shell and of each
# child it waited for, from /proc) and a projection for two cores, max(wall, core-seconds / 2). The projection
# holds for a stage that ran here on two cores or more and would keep both busy. A recipe sets start before
# its command and status after it.
START = start=$$(date +%s%N)
define took
read -r stat < /proc/$$$$/stat; set -- $${stat##*) }; \
wall=$$(( ($$(date +%s%N) - start) / 1000000 )); \
core=$$(( ($${12} + $${13} + $${14} + $${15}) * 1000 / $$(getconf CLK_TCK) )); \
two=$$(( wall > core / 2 ? wall : core / 2 )); \
echo "=== $(1) took $$(( (wall + 500) / 1000 )) s, $$(( (core + 500) / 1000 )) core-seconds," \
  "$$(( (two + 500) / 1000 )) s on two cores"; exit $$status
endef

.PHONY: all setup netlist gds tables mismatch size check-size study check-study compare compare-mutations bench-size \
  signoff \
  symmetry test clean

all: signoff

setup: $(SETUP)

$(VENV)/installed: pyproject.toml
	@$(START); $(VENV_BASE) -m venv $(VENV) && $(VENV)/bin/python -m pip install -q --upgrade pip && \
	$(VENV)/bin/python -m pip install -q -e '.[test]' && touch $@; status=$$?; $(call took,python packages)

netlist: $(NETLISTS)

gds: $(LAYOUTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc design/fbdac.sizes.toml \
  | $(SETUP)
	@mkdir -p build/netlist
	$(PYTHON) -m gotbias.schematic netlist $* $@

build/gds/fbdac_bank.gds: design/fbdac.sizes.toml $(wildcard gotbias/layout/*.py) | $(SETUP)
	@mkdir -p build/gds
	$(PYTHON) -m gotbias.layout.bank design/fbdac.sizes.toml $@

# one ngspice process a device and corner, one process a core; the venv is made before, so that its
# time is not counted as the tables'
tables: | $(SETUP)
	@$(START); $(MAKE) --no-print-directory -j$(CORES) $(TABLES) $(BINARIES) && \
	$(MAKE) --no-print-directory doc/gmid.png; status=$$?; $(call took,tables)

build/tables/%.csv: gotbias/tables.py gotbias/spice.py gotbias/kit.py | $(SETUP)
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
	@$(START); $(PYTHON) -m gotbias.mismatch --workers $(CORES) $@; status=$$?; $(call took,mismatch)

# the engine rewrites the committed sizes file and its report, and annotate writes the new sizes into the
# schematics. check-size writes a copy to build/ that signoff compares with the committed one
size: tables mismatch
	@$(START); $(PYTHON) -m gotbias size --workers $(CORES) && $(PYTHON) -m gotbias.schematic annotate; \
	status=$$?; $(call took,size)

check-size: tables mismatch
	@mkdir -p build/size
	@$(START); $(PYTHON) -m gotbias size --workers $(CORES) \
	  --out build/size/fbdac.sizes.toml --report build/size/engine_report.rst; \
	status=$$?; $(call took,size check)

# the corner study of the reference: the engine's figures beside ngspice runs of the drawn netlists. study
# rewrites the committed document; check-study writes a copy to build/ that signoff compares with it. Both
# fail when the engine and ngspice disagree by more than 2 percentage points at any point
study: tables mismatch netlist
	@$(START); $(PYTHON) -m gotbias study --workers $(CORES); status=$$?; $(call took,study)

check-study: tables mismatch netlist
	@mkdir -p build/study
	@$(START); $(PYTHON) -m gotbias study --workers $(CORES) --folder build/study/runs \
	  --out build/study/reference_study.rst; status=$$?; $(call took,study check)

compare: tables mismatch build/compare/passed
	@tail -n 1 build/compare/report.md

# written only when the comparison passes, so that a copy of the tree with its build finds it up to date
# and a copy with a patched input compares again
build/compare/passed: $(COMPARED) $(SETUP)
	@rm -f $@
	@$(START); $(PYTHON) -m gotbias compare --workers $(CORES) && touch $@; status=$$?; $(call took,compare)

# not part of test: the comparison on a patched copy of the working files for each deliberate test bug;
# a mutation that passes is reported, a patch that does not apply or a crashed run fails the target
MUTATIONS = $(sort $(wildcard tests/cases/compare_*.patch))

compare-mutations: tables mismatch
	@$(START); rm -rf build/mutations; mkdir -p build/mutations/tree; status=0; \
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
	$(call took,compare mutations)

# not part of test: the old engine alone takes several minutes
bench-size: tables mismatch
	@rm -rf build/bench/before && mkdir -p build/bench/before
	git archive $(BENCH_BEFORE) gotbias | tar -x -C build/bench/before
	git archive $(BENCH_BEFORE) signoff/fbdac.limits.toml | tar -x -C build/bench/before
	$(PYTHON) -m gotbias.benchmark build/bench/before

symmetry: build/gds/fbdac_bank.gds
	$(PYTHON) -m gotbias.layout.symmetry $<

signoff: $(SIGNED)
	@$(START); signoff run -j $(SIGNOFF_CORES) signoff/fbdac.toml; status=$$?; $(call took,signoff run)

test: $(SIGNED)
	@$(START); $(PYTHON) -m pytest -q; status=$$?; $(call took,pytest)
	@$(START); signoff run -j $(SIGNOFF_CORES) signoff/fbdac.toml; status=$$?; $(call took,signoff run)

clean:
	rm -rf build
