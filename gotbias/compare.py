import argparse
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gotbias import kit, lookup, reference_bench, schematic, sizes, spice, tables
from gotbias.sizing import conditions, distribution, predictions, sizes_file, study, workers
from gotbias.sizing.conditions import VDD, VDD_NOMINAL, VMID, VOUT, Case
from gotbias.sizing.devices import Design
from gotbias.sizing.reference import BITS, CODES, REFERENCE_UA, evaluate
from gotbias.sizes import SizesError

TEMPS = tables.TEMPS
TRIM_TEMP = reference_bench.TRIM_TEMP
TARGET_UA = reference_bench.TARGET_UA
SUPPLIES = (min(VDD), VDD_NOMINAL, max(VDD))

# the bias lines, the output resistance and the line figure are compared at the high end of the supply, where
# the trimmed deck already has an operating point
BIAS_VDD = max(VDD)
SEED = 41

# the start-up nodes sit near ground once the loops run
START_NODE_V = 0.01

# the engine's trim search first reads the current at every this many codes
SEARCH_STRIDE = 16

# the corners whose copies with mismatch are run, at 27 C and 1.2 V
COPY_CORNERS = ("tt", "ss", "ff")

RAW = "currents.raw"

# copies of the distribution a mismatch deck, decks a corner, and units of each design a copy
COPIES = 25
DECKS = 4
UNITS = 4

# the design as sized, and the same with every unit cascode at the minimum length
DESIGNS = ("nominal", "cascode_l_min")

# share of the ngspice figure within which the engine's must lie
TOLERANCE = {"untrimmed_ua": 0.10, "current_ua": 0.10, "vmid_v": 0.05, "supply_ua": 0.10, "line_pct_v": 0.25,
             "rout_mohm": 0.25, "own_sigma_pct": 0.25, "shared_sigma_pct": 0.25, "vbc_v": 0.05, "vbp_v": 0.05,
             "vbpc_v": 0.05, "master_vsd_v": 0.05, "vbc_vsd_v": 0.05, "tail_vsd_v": 0.05}

# unit currents are also held within this many percentage points of the 20 uA target, and the trim code
# within this many steps
SPREAD_PP = 2.0
SPREAD = ("untrimmed_ua", "current_ua")
CODE_STEPS = 1
FIGURES = tuple(TOLERANCE) + ("code",)

# figures of the reference and the distribution, the same for both designs, so compared once. The
# source-drain voltage of each pmos output under its cascode is set by the cascode's body effect, which no
# other figure shows
BIAS = ("vbc_v", "vbp_v", "vbpc_v", "master_vsd_v", "vbc_vsd_v", "tail_vsd_v")
FAILED = "engine and ngspice disagree"

# the units of each deck: the search unit at 0.6 V, then one unit of each design at each vout
SEARCH_SUBCKT = "fbdac_unit"
SUBCKT = {"nominal": "fbdac_unit", "cascode_l_min": "fbdac_unit_cascode_l_min"}


class CompareError(RuntimeError):
    pass


def designs(design: Design) -> dict:
    return {"nominal": design, "cascode_l_min": predictions.cascode_at_minimum(design)}


def tag(volts: float) -> str:
    return reference_bench.volt_tag(volts)


def temp_tag(temp: float) -> str:
    return reference_bench.temp_tag(temp)


# netlists

@dataclass(frozen=True)
class Netlists:
    ref: Path
    dist: Path
    units: dict


def build_netlists(sizes_path: Path, folder: Path) -> Netlists:
    """The reference, the distribution and the unit of each design, netlisted by xschem from copies of the
    library annotated with the sizes file; the variant's unit carries the engine's cascode length."""
    sizes_path = Path(sizes_path).resolve()
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    library = folder / "library"
    shutil.copytree(schematic.LIBRARY, library)
    schematic.annotate_library(sizes_path, library)
    out = folder / "netlist"
    files = {cell: schematic.netlist(cell, out / f"{cell}.spice", library)
             for cell in ("fbdac_ref", "fbdac_dist", "fbdac_unit")}

    variant = designs(sizes_file.read(sizes_path))["cascode_l_min"]
    table = sizes.load(sizes_path)
    sizes.section(table, sizes_path, "unit.mc")["l"] = variant.mc.l
    drawn = schematic.CELLS["fbdac_unit"](table, sizes_path)
    shifted = folder / "library_cascode_l_min"
    shutil.copytree(library, shifted)
    unit = shifted / "fbdac_unit.sch"
    unit.write_text(schematic.annotated_text(unit.read_text(), drawn, unit))
    built = schematic.netlist("fbdac_unit", out / "fbdac_unit_cascode_l_min.raw.spice", shifted)

    # two subcircuits of one name cannot share a deck, so the variant's is renamed
    text, count = re.subn(r"^\.subckt fbdac_unit(?=\s)", f".subckt {SUBCKT['cascode_l_min']}", built.read_text(),
                          flags=re.M)
    if count != 1:
        raise CompareError(f"{built}: {count} '.subckt fbdac_unit' lines, expected one")
    renamed = out / f"{SUBCKT['cascode_l_min']}.spice"
    renamed.write_text(text)
    built.unlink()
    return Netlists(files["fbdac_ref"], files["fbdac_dist"],
                    {"nominal": files["fbdac_unit"], "cascode_l_min": renamed})


def header(title: str, files: Netlists, process: str, res: str, seed: int = None) -> list:
    lines = [title, *reference_bench.models(process, res, mismatch=seed is not None)]
    lines += [f".include {Path(path).resolve()}" for path in (files.ref, files.dist, *files.units.values())]
    return lines + ([f".option seed={seed}"] if seed is not None else [])


def unit_line(name: str, output: str, held: str, subckt: str) -> str:
    """A unit switched to output, with its other three outputs on the held line."""
    return f"{name} {output} {held} {held} {held} vdd 0 0 0 vbn vbc 0 {subckt}"


def nodeset(values: dict, prefix: str = "") -> str:
    return ".nodeset " + " ".join(f"v({prefix}{node})={value:.4f}" for node, value in values.items())


# the corner deck

def corner_deck(files: Netlists, corner: tuple, code: int, start: dict) -> str:
    """Reference, distribution, the search unit and a unit of each design at each vout at one corner: the
    nominal code over temperature and supply, the benches' trim search, then the code found over
    temperature and supply, with the bias lines and rout at 1.32 V."""
    name, process, res = corner
    lines = header(f"engine comparison at {name}: reference, distribution and a unit of each design at each vout",
                   files, process, res)
    lines += [f"vsup vdd 0 {VDD_NOMINAL}", *reference_bench.bit_sources(code), "btemp temp 0 v=temper",
              f"vheld held 0 {VMID}", "vunit held outp 0", unit_line("xunit", "outp", "held", SEARCH_SUBCKT)]
    for vout in VOUT:
        lines.append(f"vheld{tag(vout)} h{tag(vout)} 0 {vout} ac 0")
        for design in DESIGNS:
            point = f"{design}_{tag(vout)}"
            lines += [f"vo_{point} o_{point} h{tag(vout)} 0",
                      unit_line(f"xu_{point}", f"o_{point}", f"h{tag(vout)}", SUBCKT[design])]
    lines += ["xref vdd 0 iref " + " ".join(f"t{k}" for k in range(BITS)) + " fbdac_ref",
              "xdist vdd 0 iref vbn vbc fbdac_dist", nodeset(start)]
    lines += [*spice.CONTROL[:2], "option klu"]

    def currents(kind, temp, vdd):
        found = []
        for vout in VOUT:
            for design in DESIGNS:
                point = f"{design}_{tag(vout)}"
                found += echo(f"{kind}_{point}_{temp_tag(temp)}_{tag(vdd)}", f"-i(vo_{point})")
        return found + echo(f"{kind}_{temp_tag(temp)}_{tag(vdd)}_temp", "v(temp)")

    for temp in TEMPS:
        lines.append(f"option temp={temp}")
        for vdd in VDD:
            lines += [f"alter vsup dc = {vdd}", "op",
                      *currents("untrimmed", temp, vdd), "destroy all"]

    lines += [*reference_bench.search(), *reference_bench.apply_code("code")]
    for temp in TEMPS:
        lines.append(f"option temp={temp}")
        for vdd in VDD:
            suffix = f"{temp_tag(temp)}_{tag(vdd)}"
            lines += [f"alter vsup dc = {vdd}", "op",
                      *currents("current", temp, vdd), *echo(f"vmid_{suffix}", "v(xdist.vmid)"),
                      *echo(f"supply_{suffix}", "-i(vsup)")]
            if vdd == BIAS_VDD:
                lines += [*echo(f"vbc_{suffix}", "v(vbc)"), *echo(f"vbp_{suffix}", "v(iref)"),
                          *echo(f"vbpc_{suffix}", "v(xdist.vbpc)")]
                for output in ("master", "vbc", "tail"):
                    lines += echo(f"{output}_vsd_{suffix}", f"v(vdd) - v(xdist.p{output})")
                lines += [f"alter @vheld{tag(vout)}[acmag] = 1" for vout in VOUT]
                lines += ["ac lin 1 1 1"]
                for vout in VOUT:
                    for design in DESIGNS:
                        point = f"{design}_{tag(vout)}"
                        lines += echo(f"conductance_{point}_{suffix}", f"-real(i(vo_{point}))")
                lines += [f"alter @vheld{tag(vout)}[acmag] = 0" for vout in VOUT]
            lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def echo(name: str, expression: str) -> list:
    return reference_bench.echo(name, expression)


def corner_figures(text: str, name: str) -> dict:
    """ngspice figures of one corner deck by point (design, corner, temperature, supply, vout); vout is None
    for the figures of the reference and the distribution, and the code sits at 27 C, 1.2 V and 0.6 V."""
    try:
        printed = spice.figures(text)
        found = {}

        def add(design, temp, vdd, vout, figure, value):
            found.setdefault((design, name, temp, vdd, vout), {})[figure] = value

        for temp in TEMPS:
            for kind in ("untrimmed", "current"):
                for vdd in VDD:
                    reference_bench.read_temp(printed, f"{kind}_{temp_tag(temp)}_{tag(vdd)}", temp)
                    for vout in VOUT:
                        for design in DESIGNS:
                            amps = spice.figure(printed, f"{kind}_{design}_{tag(vout)}_{temp_tag(temp)}_{tag(vdd)}")
                            if not amps > 0:
                                raise CompareError(f"{design} {name} {temp} C {vdd:g} V: the unit carries no "
                                                   f"current at {vout} V")
                            add(design, temp, vdd, vout, f"{kind}_ua", amps * 1e6)
            for vdd in VDD:
                add(DESIGNS[0], temp, vdd, None, "vmid_v", spice.figure(printed, f"vmid_{temp_tag(temp)}_{tag(vdd)}"))
            add(DESIGNS[0], temp, max(VDD), None, "supply_ua",
                spice.figure(printed, f"supply_{temp_tag(temp)}_{tag(max(VDD))}") * 1e6)
            suffix = f"{temp_tag(temp)}_{tag(BIAS_VDD)}"
            for figure in BIAS:
                add(DESIGNS[0], temp, BIAS_VDD, None, figure, spice.figure(printed, f"{figure[:-2]}_{suffix}"))
            for vout in VOUT:
                for design in DESIGNS:
                    conductance = spice.figure(printed, f"conductance_{design}_{tag(vout)}_{suffix}")
                    if not conductance > 0:
                        raise CompareError(f"{design} {name} {temp} C: output conductance {conductance} at {vout} V "
                                           "is not positive")
                    add(design, temp, BIAS_VDD, vout, "rout_mohm", 1 / conductance / 1e6)
        add(DESIGNS[0], TRIM_TEMP, VDD_NOMINAL, VMID, "code", float(reference_bench.check_code(
            spice.figure(printed, "code"))))
    except (spice.SpiceError, reference_bench.BenchError) as error:
        raise CompareError(f"{name}: {error}") from None
    return found


def line_figures(found: dict, name: str) -> dict:
    """The change of each unit current from 1.08 to 1.32 V with the code held, in %/V of its value at 1.08 V,
    by point at 1.2 V."""
    lines = {}
    for design in DESIGNS:
        for temp in TEMPS:
            for vout in VOUT:
                low = found[(design, name, temp, min(VDD), vout)]["current_ua"]
                high = found[(design, name, temp, max(VDD), vout)]["current_ua"]
                lines[(design, name, temp, VDD_NOMINAL, vout)] = {
                    "line_pct_v": 100 * (high - low) / (low * (max(VDD) - min(VDD)))}
    return lines


# the copies deck

def copies_deck(files: Netlists, corner: tuple, code: int, seed: int, start: dict, copies: int = COPIES,
                units: int = UNITS) -> str:
    """Copies of the distribution with mismatch, each driving units of each design, all fed by one reference
    whose current a controlled source copies into each, so that its own mismatch is shared within the deck;
    one raw file a vout."""
    name, process, res = corner
    lines = header(f"engine comparison at {name}, {TRIM_TEMP} C, {copies} copies of the distribution, seed {seed}",
                   files, process, res, seed)
    lines += [f".temp {TRIM_TEMP}", f"vsup vdd 0 {VDD_NOMINAL}", *reference_bench.bit_sources(code),
              f"vheld held 0 {VOUT[0]}",
              ".subckt copy vdd iref held", "xdist vdd 0 iref vbn vbc fbdac_dist"]
    listed = [design for design in DESIGNS for _ in range(units)]
    for k, design in enumerate(listed):
        lines += [unit_line(f"xu{k}", f"o{k}", "held", SUBCKT[design]), f"vo{k} o{k} held 0"]
    lines += [".ends", "xref vdd 0 feed " + " ".join(f"t{k}" for k in range(BITS)) + " fbdac_ref",
              "vfeed i0 feed 0", "x0 vdd i0 held copy"]
    for copy in range(1, copies):
        lines += [f"f{copy} i{copy} 0 vfeed 1", f"x{copy} vdd i{copy} held copy"]
    feeds = {f"i{copy}": start["iref"] for copy in range(copies)}
    lines.append(nodeset({node: value for node, value in start.items() if node.startswith("xref.")} | feeds))
    lines += [nodeset(copy_nodes(start, units), f"x{copy}.") for copy in range(copies)]

    # echo of each of many currents costs more than the operating point, so they go to raw files
    probes = " ".join(f"v.x{copy}.vo{k}#branch" for copy in range(copies) for k in range(len(listed)))
    lines += [*spice.CONTROL, "option klu", f"save {probes}"]
    # a sweep of the held line starts its second point from its first, which costs a fifth of an operating point
    lines += [f"dc vheld {VOUT[0]} {VOUT[1]} {VOUT[1] - VOUT[0]:.4g}", f"write {RAW}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def copy_nodes(start: dict, units: int) -> dict:
    """The start values of one copy's nodes, from those of the corner deck."""
    found = {node: value for node, value in start.items() if node.startswith("xdist.")}
    found |= {"vbn": start["vbn"], "vbc": start["vbc"]}
    unit = {key.split(".", 1)[1]: value for key, value in start.items() if key.startswith("xu_nominal_45.")}
    for k in range(units * len(DESIGNS)):
        found |= {f"xu{k}.{node}": value for node, value in unit.items()}
    return found


def copy_currents(folder: Path, copies: int = COPIES, units: int = UNITS) -> dict:
    """Unit currents of a copies run by vout, an array of copies by units for each design."""
    names = [f"v.x{copy}.vo{k}" for copy in range(copies) for k in range(units * len(DESIGNS))]
    values = spice.raw(Path(folder) / RAW, ["v-sweep", *names], len(VOUT), CompareError)
    swept = values[:, 0]
    if not np.allclose(swept, VOUT, rtol=0, atol=1e-6):
        raise CompareError(f"{Path(folder) / RAW}: the held line was swept over {swept.tolist()} V, not {list(VOUT)} V")
    found = {}
    for index, vout in enumerate(VOUT):
        table = -values[index, 1:].reshape(copies, len(DESIGNS), units)
        found[vout] = {name: table[:, place, :] for place, name in enumerate(DESIGNS)}
    return found


def split(decks: list) -> tuple:
    """Own and shared sigma over mean in % from unit currents, one array a deck with one row a copy.

    The own part is the pooled spread within the copies. The spread of the copies' means about the mean of
    their deck holds the shared part and the own part over the count of units, which is taken out. The copies
    of a deck share one reference, so its mismatch moves a deck's mean and is left out.
    """
    parts = [np.asarray(deck, dtype=float) for deck in decks]
    if not parts or any(part.ndim != 2 or part.shape[0] < 2 or part.shape[1] < 2 for part in parts):
        raise CompareError("own and shared sigma need decks of two copies of two units or more, not "
                           f"{[part.shape for part in parts]}")
    if len({part.shape[1] for part in parts}) != 1:
        raise CompareError("the decks hold copies of different unit counts")
    whole = np.vstack(parts)
    if not np.all(np.isfinite(whole)) or np.any(whole <= 0):
        raise CompareError("a unit carries no current")
    copies, units = whole.shape
    within = sum(((part - part.mean(axis=1, keepdims=True)) ** 2).sum() for part in parts) / (copies * (units - 1))
    means = [part.mean(axis=1) for part in parts]
    across = sum(((mean - mean.mean()) ** 2).sum() for mean in means) / (copies - len(parts)) - within / units
    return 100 * math.sqrt(within) / whole.mean(), 100 * math.sqrt(max(across, 0.0)) / whole.mean()


def copies_figures(folders: list, name: str) -> dict:
    found = {}
    runs = [copy_currents(folder) for folder in folders]
    for vout in VOUT:
        parts = [run[vout] for run in runs]
        for design in DESIGNS:
            own, shared = split([part[design] for part in parts])
            found[(design, name, TRIM_TEMP, VDD_NOMINAL, vout)] = {"own_sigma_pct": own, "shared_sigma_pct": shared}
    return found


# the engine

class Engine:
    """The engine's figures at the points of the corner decks and the copies, with the reference in place."""

    def __init__(self, design: Design, trimmed, code: int, vmid):
        self.variants = designs(design)
        self.reference = trimmed
        self.nominal_code = code
        self.vmid = vmid
        self.corners = {name: (name, process, res) for name, process, res in conditions.corners()}
        self.codes = {}

    def study(self, design: str, names: list) -> study.Study:
        return study.Study(self.variants[design], self.reference, self.nominal_code, names)

    def outputs(self, names: list, codes: dict) -> dict:
        """Reference output and supply current by (corner, temperature, supply) for each set of codes by
        corner, all in one call of the reference."""
        keys = [(name, temp, vdd) for name in names for temp in TEMPS for vdd in SUPPLIES]
        cases = [(*self.corners[name][1:], temp, vdd) for name, temp, vdd in keys] * len(codes)
        listed = [chosen[name] for chosen in codes.values() for name, _, _ in keys]
        found = self.study(DESIGNS[0], names).references(cases, listed)
        values = iter(zip(found["out"].tolist(), found["supply"].tolist()))
        return {label: {key: next(values) for key in keys} for label in codes}

    def corner_figures(self, names: list) -> dict:
        """Figures by point of the corner decks of names."""
        self.codes |= self.search(names)
        found = self.outputs(names, {"untrimmed": {name: self.nominal_code for name in names}, "trimmed": self.codes})
        untrimmed, trimmed = found["untrimmed"], found["trimmed"]
        found = {}

        def add(design, name, temp, vdd, vout, figures):
            found.setdefault((design, name, temp, vdd, vout), {}).update(figures)

        for design in DESIGNS:
            engine = self.study(design, names)
            points = sorted({(self.corners[name][1], temp, vdd, vout) for name in names for temp in TEMPS
                             for vdd in VDD for vout in VOUT + (VMID,)})
            curves = engine.unit_curve(points)
            for name in names:
                process = self.corners[name][1]
                for temp in TEMPS:
                    for vdd in VDD:
                        for vout in VOUT:
                            point = (process, temp, vdd, vout)
                            before, _ = engine.unit(curves, point, untrimmed[(name, temp, vdd)][0])
                            after, _ = engine.unit(curves, point, trimmed[(name, temp, vdd)][0])
                            add(design, name, temp, vdd, vout, {"untrimmed_ua": float(before) * 1e6,
                                                                "current_ua": float(after) * 1e6})
                    if design == DESIGNS[0]:
                        for vdd in VDD:
                            out, supply = trimmed[(name, temp, vdd)]
                            add(design, name, temp, vdd, None, {"vmid_v": self.vmid_volts(name, temp, out)})
                            if vdd == max(VDD):
                                add(design, name, temp, vdd, None,
                                    {"supply_ua": engine.supply(curves, (process, temp, vdd), out, supply) * 1e6})

            cases = [Case(self.corners[name][1], temp, BIAS_VDD, vout, self.scale(trimmed, name, temp, BIAS_VDD))
                     for name in names for temp in TEMPS for vout in VOUT]
            figures = iter(predictions.predict(self.variants[design], cases))
            for name in names:
                for temp in TEMPS:
                    for vout in VOUT:
                        values = next(figures)
                        add(design, name, temp, BIAS_VDD, vout, {"rout_mohm": values["rout_mohm"]})
                        if design == DESIGNS[0] and vout == VOUT[0]:
                            add(design, name, temp, BIAS_VDD, None, {key: values[key] for key in BIAS})
            for name in names:
                add(DESIGNS[0], name, TRIM_TEMP, VDD_NOMINAL, VMID, {"code": float(self.codes[name])})
        return found

    def vmid_volts(self, name: str, temp: float, out: float) -> float:
        """The vmid rppd of the sizes file carries one mirror finger's current."""
        return float(distribution.vmid_volts(out / (REFERENCE_UA * 1e-6), self.corners[name][2], temp, self.vmid))

    @staticmethod
    def scale(outputs: dict, name: str, temp: float, vdd: float = VDD_NOMINAL) -> float:
        return outputs[(name, temp, vdd)][0] / (REFERENCE_UA * 1e-6)

    def copies_figures(self, names: list) -> dict:
        """Own and shared sigma at 27 C and 1.2 V with the code of the engine's search, by point."""
        trimmed = self.outputs(names, {"trimmed": self.codes})["trimmed"]
        found = {}
        for design in DESIGNS:
            cases = [Case(self.corners[name][1], TRIM_TEMP, VDD_NOMINAL, vout, self.scale(trimmed, name, TRIM_TEMP))
                     for name in names for vout in VOUT]
            values = predictions.predict(self.variants[design], cases, sigma=True)
            for index, (name, vout) in enumerate((name, vout) for name in names for vout in VOUT):
                found[(design, name, TRIM_TEMP, VDD_NOMINAL, vout)] = {
                    key: values[index][key] for key in ("own_sigma_pct", "shared_sigma_pct")}
        return found

    def starts(self, names: list) -> dict:
        """Node voltages of the corner decks of names as the engine solves them at 27 C and 1.2 V with the
        nominal code, by corner, to start ngspice near its solution."""
        corners = [self.corners[name] for name in names]
        found = evaluate(self.reference, [(process, res, TRIM_TEMP, VDD_NOMINAL) for _, process, res in corners],
                         self.nominal_code)
        scales = found["out"] / (REFERENCE_UA * 1e-6)
        listed = [(design, vout) for design in DESIGNS for vout in VOUT] + [(DESIGNS[0], VMID)]
        chains = {(design, vout): distribution.chains_of(self.variants[design], [
            Case(process, TRIM_TEMP, VDD_NOMINAL, vout, float(scale)) for (_, process, _), scale in zip(corners, scales)])
            for design, vout in listed}
        vdd = VDD_NOMINAL
        result = {}
        for index, name in enumerate(names):
            values = {f"xref.{node}": float(found["nodes"][node][index]) for node in
                      ("a", "a1", "a2", "b", "r1t", "p1d", "p2d", "vcn", "vcp", "c", "d", "dm", "e", "om", "rg")}
            point = chains[(DESIGNS[0], VMID)][index]
            bias, pmos, loop = point.pmos["bias"], point.pmos, point.loop
            values |= {"vbn": point.vbn, "vbc": point.vbc, "iref": bias.vbp, "xdist.vbpc": bias.vbpc,
                       "xdist.dm": VMID, "xdist.vmid": VMID, "xdist.sm": point.master_ms.vds,
                       "xdist.pref": vdd - bias.source.vds, "xdist.pmaster": vdd - pmos["master pmos"].vds,
                       "xdist.pvbc": vdd - pmos["vbc pmos"].vds, "xdist.ptail": vdd - loop["tail diode pmos"].vds,
                       "xdist.vbt": loop["tail diode"].vgs, "xdist.a1": vdd - loop["load"].vgs,
                       "xdist.a2": vdd - loop["load"].vgs, "xdist.n1": loop["mirror diode"].vgs,
                       "xdist.xv": point.vbc_branch["source"].vds, "xdist.tail": loop["tail"].vds,
                       "xdist.pvmid": vdd - pmos["master pmos"].vds, "xdist.w3": START_NODE_V,
                       "xref.w1": START_NODE_V, "xref.w2": START_NODE_V,
                       "xunit.s": point.unit["ms"].vds, "xunit.c": VMID - point.unit["drop"]}
            for design, vout in listed[:-1]:
                own = chains[(design, vout)][index].unit
                values |= {f"xu_{design}_{tag(vout)}.s": own["ms"].vds,
                           f"xu_{design}_{tag(vout)}.c": vout - own["drop"]}
            result[name] = values
        return result

    def search(self, names: list) -> dict:
        """The code that the benches' trim search finds on the engine's unit current at 27 C, 1.2 V and vout
        0.6 V, by corner: the highest code whose current lies under the target, or the next one up where that
        lies nearer. That is where the search ends when the current rises with the code, as the search
        assumes. The engine reads the current at every sixteenth code and then at every code of the
        interval where it crosses the target, and a curve that does not rise wherever it was read gives no
        code."""
        engine = self.study(DESIGNS[0], names)
        points = {name: (self.corners[name][1], TRIM_TEMP, VDD_NOMINAL, VMID) for name in names}
        curves = engine.unit_curve(sorted(set(points.values())))
        target = TARGET_UA * 1e-6

        def units(pairs):
            cases = [(*self.corners[name][1:], TRIM_TEMP, VDD_NOMINAL) for name, _ in pairs]
            out = engine.references(cases, [code for _, code in pairs])["out"]
            found = {}
            for (name, code), amps in zip(pairs, out):
                found.setdefault(name, {})[code] = float(engine.unit(curves, points[name], amps)[0])
            return found

        def rising(name, read):
            codes = sorted(read)
            falls = [code for code, after in zip(codes, codes[1:]) if not read[after] > read[code]]
            if falls:
                raise conditions.SizingError(f"{name}: the engine's unit current does not rise from code {falls[0]} "
                                             "to the next code read")

        coarse = sorted(set(range(0, CODES, SEARCH_STRIDE)) | {CODES - 1})
        first = units([(name, code) for name in names for code in coarse])
        windows = {}
        for name in names:
            rising(name, first[name])
            crossed = [code for code in coarse if first[name][code] >= target]
            if not crossed or crossed[0] == 0:
                windows[name] = [0, 1] if crossed else [CODES - 1]
            else:
                end = crossed[0]
                windows[name] = list(range(coarse[coarse.index(end) - 1], end + 1))
        close = units([(name, code) for name in names for code in windows[name]])

        found = {}
        for name in names:
            read = close[name]
            rising(name, read)
            below = [code for code in read if read[code] < target]
            code = max(below) if below else 0
            above = min(code + 1, CODES - 1)
            if above in read and abs(read[above] - target) < abs(read[code] - target):
                code = above
            found[name] = code
        return found


# rows and the report

@dataclass(frozen=True)
class Row:
    design: str
    corner: str
    temp: float
    vdd: float
    vout: float
    figure: str
    engine: float
    ngspice: float

    @property
    def ratio(self) -> float:
        return self.engine / self.ngspice if self.ngspice else math.inf

    @property
    def ok(self) -> bool:
        if self.figure == "code":
            return abs(self.engine - self.ngspice) <= CODE_STEPS
        if not (math.isfinite(self.ratio) and abs(self.ratio - 1) <= TOLERANCE[self.figure]):
            return False
        return self.figure not in SPREAD or abs(self.engine - self.ngspice) / TARGET_UA * 100 <= SPREAD_PP

    @property
    def gap(self) -> float:
        """How far the figure is from its limit, as a share of it."""
        if self.figure == "code":
            return abs(self.engine - self.ngspice) / CODE_STEPS
        share = abs(self.ratio - 1) / TOLERANCE[self.figure] if math.isfinite(self.ratio) else math.inf
        if self.figure in SPREAD:
            share = max(share, abs(self.engine - self.ngspice) / TARGET_UA * 100 / SPREAD_PP)
        return share


def rows(found: dict, predicted: dict) -> tuple:
    """Comparison rows, and the points that ngspice measured where the engine gives no figure."""
    table, missing = [], []
    for point, figures in found.items():
        for figure, value in figures.items():
            if figure not in predicted.get(point, {}):
                missing.append(f"{describe(point)} {figure}")
                continue
            table.append(Row(*point, figure, predicted[point][figure], value))
    return table, missing


def describe(point: tuple) -> str:
    design, corner, temp, vdd, vout = point
    return f"{design} {corner} {temp:g} C {vdd:g} V" + ("" if vout is None else f" vout {vout:g} V")


def limit(figure: str) -> str:
    if figure == "code":
        return f"±{CODE_STEPS} step"
    text = f"±{TOLERANCE[figure] * 100:g} %"
    return text + (f" and ±{SPREAD_PP:g} pp" if figure in SPREAD else "")


def cells(row: Row) -> str:
    vout = "-" if row.vout is None else f"{row.vout:g}"
    return (f"| {row.design} | {row.corner} | {row.temp:g} | {row.vdd:g} | {vout} | {row.figure} | {row.engine:.4g} "
            f"| {row.ngspice:.4g} | {row.ratio:.3f} | {limit(row.figure)} | {'ok' if row.ok else 'out of tolerance'} |")


HEAD = ("| design | corner | temperature (C) | vdd (V) | vout (V) | figure | engine | ngspice | engine/ngspice "
        "| tolerance | result |", "|---|---|---|---|---|---|---|---|---|---|---|")


def worst(table: list) -> list:
    """The row of each figure that lies nearest its limit or furthest past it; the first of equals is taken."""
    found = {}
    for row in table:
        if row.figure not in found or row.gap > found[row.figure].gap:
            found[row.figure] = row
    return [found[figure] for figure in FIGURES if figure in found]


def report(table: list, missing: list, left: list = ()) -> str:
    lines = ["Worst point of each figure", "", *HEAD, *(cells(row) for row in worst(table)), "", "Every point", "",
             *HEAD, *(cells(row) for row in table)]
    lines += [f"engine gives no figure at {text}" for text in missing]
    if left:
        lines.append(f"not run after the first failure: {', '.join(stage.name for stage in left)}")
    bad = sum(not row.ok for row in table) + len(missing)
    if missing and not table:
        lines.append(f"compare: {FAILED}, because the engine gives no figure at {len(missing)} "
                     + ("point" if len(missing) == 1 else "points"))
    elif bad:
        lines.append(f"compare: {FAILED} on {bad} of {len(table) + len(missing)} figures")
    else:
        lines.append(f"compare: all {len(table)} figures within tolerance")
    return "\n".join(lines) + "\n"


# stages

@dataclass(frozen=True)
class Stage:
    name: str
    corners: tuple = ()
    copies: tuple = ()


def stages() -> list:
    """The comparison's stages in the order they run: the tt corner alone, the other corners, then the
    copies of one corner at a time."""
    names = [name for name, _, _ in conditions.corners()]
    first = names[0]
    return [Stage(first, (first,)), Stage("the other corners", tuple(names[1:])),
            *(Stage(f"copies at {name}", (), (name,)) for name in COPY_CORNERS)]


def run(sizes_path: Path, folder: Path, count: int) -> tuple:
    """Rows, the points where the engine gives no figure, and the stages left out after the first that failed.

    The stages run cheapest first and the comparison stops after the first that fails, so a broken engine
    costs seconds. The decks start from the engine's solution at 27 C, so a design that the engine cannot
    solve there fails without ngspice. The engine works out the rest of a stage's figures while its decks
    run.
    """
    folder = Path(folder)
    design = sizes_file.read(sizes_path)
    trimmed, code = sizes_file.read_reference(sizes_path)
    engine = Engine(design, trimmed, code, sizes_file.read_vmid(sizes_path))
    files = build_netlists(sizes_path, folder / "netlists")
    every = engine.corners
    table, codes = [], {}
    order = stages()
    with ThreadPoolExecutor(max_workers=1) as runner:
        for step, stage in enumerate(order):
            begun = time.monotonic()
            try:
                starts = engine.starts(list(stage.corners + stage.copies))
            except (conditions.SizingError, lookup.QueryError) as error:
                return table, [f"{stage.name}: {error}"], order[step:]

            jobs = [(corner_deck(files, every[name], code, starts[name]), folder / name, "corner")
                    for name in stage.corners]
            places = {name: [folder / f"{name}_copies_{index}" for index in range(DECKS)] for name in stage.copies}
            jobs += [(copies_deck(files, every[name], int(codes[name]), SEED + index, starts[name]), place, "copies")
                     for name in stage.copies for index, place in enumerate(places[name])]
            running = runner.submit(spice.batch, jobs, count)
            try:
                predicted = engine.corner_figures(list(stage.corners)) if stage.corners else {}
                predicted |= engine.copies_figures(list(stage.copies)) if stage.copies else {}
            except (conditions.SizingError, lookup.QueryError) as error:
                running.exception()
                return table, [f"{stage.name}: {error}"], order[step:]
            logs = running.result()

            found = {}
            for name, text in zip(stage.corners, logs):
                measured = corner_figures(text, name)
                codes[name] = measured[(DESIGNS[0], name, TRIM_TEMP, VDD_NOMINAL, VMID)]["code"]
                merge(found, measured)
                if every[name][1] == "tt":
                    merge(found, line_figures(measured, name))
                    merge(predicted, line_figures(predicted, name))
            for name in stage.copies:
                merge(found, copies_figures(places[name], name))
            rows_found, missing = rows(found, predicted)
            table += rows_found
            print(f"compare: {stage.name}, {len(jobs)} ngspice runs, {len(rows_found)} figures, "
                  f"{time.monotonic() - begun:.0f} s", flush=True)
            if missing or not all(row.ok for row in rows_found):
                return table, missing, order[step + 1:]
    return table, [], []


def merge(found: dict, more: dict) -> None:
    for point, figures in more.items():
        found.setdefault(point, {}).update(figures)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="gotbias compare", description="engine against ngspice")
    parser.add_argument("--sizes", type=Path, default=sizes_file.SIZES)
    parser.add_argument("--folder", type=Path, default=Path("build/compare"))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        workers.start(args.workers)
        try:
            table, missing, left = run(args.sizes, args.folder, args.workers)
        finally:
            workers.stop()
    except (CompareError, SizesError, spice.SpiceError, kit.KitError, lookup.TableError, schematic.SchematicError,
            conditions.SizingError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    text = report(table, missing, left)
    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / "report.md").write_text(text)
    print("\n".join(text.split("\n\nEvery point")[0].splitlines() + text.splitlines()[-1:]))
    return 0 if all(row.ok for row in table) and not missing and not left else 1


if __name__ == "__main__":
    sys.exit(main())
