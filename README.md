# gotbias

gotbias is a Python tool that sizes current references and bias distribution from gm/ID tables. It is proved on fbdac, the eight-cell feedback DAC bank of a continuous-time quadrature delta-sigma modulator, together with its own beta-multiplier reference and cascoded distribution. fbdac is built on IHP SG13G2 at 1.2 V from sg13_lv_nmos, sg13_lv_pmos and rppd only.

## Cells

| cell | contents | views |
|---|---|---|
| fbdac_unit | source (MS), cascode (MC) and two swapper pairs (MP, MN to OUTP, OUTN and MQP, MQN to OUTQP, OUTQN) of one unit | schematic |
| fbdac_bank | eight units, the sources in a common-centroid array with a ring of dummies, cascodes and swappers in a row beside it (doc/fbdac_bank.rst) | schematic and layout |
| fbdac_ref | beta-multiplier and CTAT reference with trim and start-up, sized by the engine and studied over the corners (doc/reference_study.rst) | schematic |
| fbdac_dist | cascoded mirrors with their start-up, master with its drain loop, VBC branch | schematic, sized by the engine (doc/sizing.rst) |
| fbdac | top cell with bank, distribution and reference | not built yet |

## Tools

| tool | used for |
|---|---|
| ngspice 45 | benches, gm/ID tables, mismatch fit and the engine comparison |
| xschem | schematics, symbols and netlists |
| KLayout and its Python module | layout scripts (klayout.db) and the kit's DRC deck |
| Magic and Netgen | LVS and extraction, run by `signoff` |
| IHP SG13G2 PDK under `$PDK_ROOT` | models, layers and rule decks |
| Python 3.11 with numpy, scipy, pandas, matplotlib, pytest, klayout and spicelib | the gotbias package, its plots and its tests |
| `signoff` | sign-off command installed on the machine (`signoff help`) |

Every package named by the specification is served on PyPI, so no stand-in is used.

A design is signed off only when the last line of `signoff run` is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed stands on the open-item list signoff/pending, so the design is not signed off.

## Building

A fresh machine needs the tools of the Tools table on PATH, with Python 3.11 as `python3`, PDK_ROOT set to the folder that holds ihp-sg13g2, and PyPI within reach for the Python packages. Two commands then do everything else:

    make        # tables, netlists, layout, symmetry check, engine check and comparison, and the whole signoff run
    make test   # the same with pytest before the signoff run

Both first make build/venv, a virtual environment with the project and the Python packages of pyproject.toml, when it is missing or older than pyproject.toml, and run every Python step with its interpreter. `make PYTHON=...` uses the given interpreter instead and makes no environment. Both build everything that `signoff run` reads, so they end with the same verdict. CI calls `bash .ci/run`, which installs make from Debian's packages, checks that the tools are on PATH and then runs `make test`.

Each stage of CI and of these targets prints its wall time, its core-seconds (user and system time of the stage and of its children) and a projection for two cores. The projection is the greater of the wall time and half the core-seconds. It holds for a stage that ran on two cores or more and keeps two of them busy. At the end .ci/run prints the sum of the core-seconds and of the projections.

| target | result |
|---|---|
| setup | build/venv with the project and its Python packages, made from `python3` (or PYTHON_EXE where it is set) and remade when pyproject.toml is newer; every target that runs Python needs it |
| tables | gm/ID tables build/tables/{nmos,pmos}_{tt,ss,ff,sf,fs}.csv, one ngspice process a file and a core, a binary copy of each (.npz) that the lookup reads, then doc/gmid.png (doc/tables.rst) |
| mismatch | Avt, Abeta and the sigma of drawn length fitted from the kit's Monte Carlo, build/tables/mismatch.csv with its geometries beside it |
| netlist | build/netlist/*.spice from the xschem schematics |
| gds | build/gds/*.gds from the layout scripts |
| size | `python -m gotbias size`: the sizing engine writes design/fbdac.sizes.toml and doc/engine_report.rst (doc/sizing.rst) |
| check-size | the same run into build/size, which signoff compares with the committed files |
| compare | `python -m gotbias compare`: engine against ngspice on the netlists that xschem builds from the schematics with the sizes compared, the reference in every deck: untrimmed and trimmed unit current, trim code, vmid, current from VDD, output resistance, own and shared sigma, the bias lines and the line figure at 15 corners, for the design and for it with the cascode at minimum length, cheapest stage first and stopping at the first that fails, report in build/compare/report.md and, when it passes, the stamp build/compare/passed, which is remade only when an input changes (doc/sizing.rst) |
| compare-mutations | the comparison on patched copies of the tree, one for each deliberate test bug in tests/cases/compare_*.patch, summary in build/mutations/summary.md (not part of test) |
| bench-size | times the table load, the interpolation and a whole sizing run against the engine of d710a54, which it takes from git (not part of test, because the old engine alone runs for minutes) |
| symmetry | the common-centroid check of the bank layout (gotbias.layout.symmetry) |
| signoff | `signoff run -j N signoff/fbdac.toml` after every target that test runs except pytest (the default target); N is the cores times the number of faults, because signoff gives each fault an equal share of N and a fault keeps its share when the others end |
| test | setup, tables, mismatch, netlist, gds, symmetry, check-size, compare, pytest and the whole signoff run |
| clean | removes build/ |

GDS, netlists, tables and every other generated file go to build/ and are never committed. The exceptions are doc/gmid.png, which `make tables` draws from the tables with gotbias.plots, and design/fbdac.sizes.toml with doc/engine_report.rst, which `make size` writes. They are committed so that they can be read without a build, and each says that it is generated. The schematics xschem/fbdac_ref.sch and xschem/fbdac_dist.sch are generated as well. Their placement is written by xschem/draw.py and their sizes by `python -m gotbias.schematic annotate`, which `make size` runs after the engine, and each carries a note that says so.

## Repository

| path | contents |
|---|---|
| xschem/ | schematics and symbols, and draw.py, which places the devices of fbdac_ref.sch and fbdac_dist.sch |
| gotbias/ | Python package: kit data, batch ngspice runs, gm/ID tables and their lookup, mismatch fit, the sizing engine (gotbias/sizing/, a module for each block) and its comparison with ngspice, layout primitives and cells, schematic netlisting |
| design/fbdac.sizes.toml | device sizes of the unit cell and the distribution, written by the sizing engine |
| benches/ | ngspice testbenches that signoff runs |
| signoff/ | sign-off configuration, the locked limits copied from the shared lock, the open-item list |
| doc/ | design notes and the design review |
| tests/ | pytest, with inputs the project writes in tests/cases and files taken from elsewhere in tests/fixtures |
