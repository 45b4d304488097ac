import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gotbias import kit, lookup, spice
from gotbias.sizing import conditions, distribution, predictions, reference, sizes_file
from gotbias.sizing.devices import FINGER_W, MIRROR_FINGERS, Design, Device
from gotbias.sizes import SizesError

CORNERS = ("tt", "ss", "ff")
TEMP = 27
TEMPS = (-40, 27, 85)
VDD = conditions.VDD_NOMINAL
SEED = 41

# copies of the distribution a mismatch deck, decks a corner, and units of each design a copy
COPIES = 25
DECKS = 4
UNITS = 4

# the design as sized, and the same with every unit cascode at the minimum length
DESIGNS = ("nominal", "cascode_l_min")

TOLERANCE = {"current_ua": 0.10, "rout_mohm": 0.25, "own_sigma_pct": 0.25, "shared_sigma_pct": 0.25,
             "vbc_v": 0.05, "vbp_v": 0.05, "vbpc_v": 0.05, "master_vsd_v": 0.05, "vbc_vsd_v": 0.05,
             "tail_vsd_v": 0.05, "supply_ua": 0.10, "line_pct_v": 0.25}

# figures of the distribution alone, the same for both designs, so compared once. The source-drain voltage
# of each pmos output under its cascode is set by the cascode's body effect, which no other figure shows
DISTRIBUTION = ("vbc_v", "vbp_v", "vbpc_v", "master_vsd_v", "vbc_vsd_v", "tail_vsd_v", "supply_ua")
# printed in volts and amperes
SCALE = {"supply_ua": 1e6}
FAILED = "engine and ngspice disagree"


class CompareError(RuntimeError):
    pass


def designs(design: Design) -> dict:
    return {"nominal": design, "cascode_l_min": predictions.cascode_at_minimum(design)}


def mos(name, drain, gate, source, device: Device, fingers: int = None) -> str:
    fingers = device.fingers if fingers is None else fingers
    width = device.w / device.fingers * fingers
    model = kit.DEVICES[device.kind]
    bulk = "vdd" if device.kind == "pmos" else "0"
    return f"x{name} {drain} {gate} {source} {bulk} {model} w={width:.4f}u l={device.l:.4f}u ng={fingers} m=1"


def pmos_output(name, node, design: Design, fingers: int) -> list:
    return [mos(f"p{name}", f"p{name}", "vbp", "vdd", design.mirror, fingers),
            mos(f"pc{name}", node, "vbpc", f"p{name}", design.mirror_cascode, fingers)]


def netlist(design: Design, units: list) -> list:
    """The sized distribution fed by an ideal reference current, and one unit of each design in units."""
    finger = Device("nmos", FINGER_W, design.ms.l, 1)
    lines = ["* pmos mirror: reference branch, cascode bias, outputs to the master, vbc and the loop tail"]
    lines += [mos("pref", "pref", "vbp", "vdd", design.mirror, MIRROR_FINGERS["reference"]),
              mos("pcref", "vbp", "vbpc", "pref", design.mirror_cascode, MIRROR_FINGERS["reference"]),
              f"iref vbp 0 dc {reference.REFERENCE_UA}u",
              mos("pbias", "vbpc", "vbpc", "vdd", design.mirror_bias),
              mos("sink", "vbpc", "vbn", "0", design.mirror_sink)]
    lines += pmos_output("master", "dm", design, MIRROR_FINGERS["master"])
    lines += pmos_output("vbc", "vbc", design, design.vbc_fingers)
    lines += pmos_output("tail", "vbt", design, MIRROR_FINGERS["loop"])

    lines += ["* master with its drain held at vmid by the loop"]
    lines += [mos(f"msm{j}", "sm", "vbn", "0", finger) for j in range(design.segments)]
    lines += [mos("mcm", "dm", "vbc", "sm", design.master_mc)]
    lines += ["* vbc branch",
              mos("vbcd", "vbc", "vbc", "xv", design.vbc),
              mos("vbcs", "xv", "vbc", "0", design.vbc_source)]
    lines += ["* drain loop", f"vmid vmid 0 {conditions.VMID}",
              mos("td", "vbt", "vbt", "0", design.tail_diode),
              mos("tail", "tail", "vbt", "0", design.tail),
              mos("a1", "a1", "dm", "tail", design.pair),
              mos("a2", "a2", "vmid", "tail", design.pair),
              mos("l1", "a1", "a1", "vdd", design.load),
              mos("l2", "a2", "a2", "vdd", design.load),
              mos("o1", "vbn", "a1", "vdd", design.load),
              mos("o2", "n1", "a2", "vdd", design.load),
              mos("n1", "n1", "n1", "0", design.loop_mirror),
              mos("n2", "vbn", "n1", "0", design.loop_mirror)]

    lines += ["* units, each on its own ammeter; the off swappers go to a line held at the same voltage"]
    for k, unit in enumerate(units):
        unit_finger = Device("nmos", FINGER_W, unit.ms.l, 1)
        lines += [mos(f"ms{k}_{j}", f"s{k}", "vbn", "0", unit_finger) for j in range(unit.segments)]
        lines += [mos(f"mc{k}", f"c{k}", "vbc", f"s{k}", unit.mc),
                  mos(f"on{k}", f"o{k}", "vdd", f"c{k}", unit.swapper)]
        lines += [mos(f"off{k}_{j}", "other", "0", f"c{k}", unit.swapper) for j in range(3)]
        lines += [f"vo{k} o{k} held 0"]
    return lines


def nodes(design: Design, units: list, case: conditions.Case) -> dict:
    """Node voltages of the netlist as the engine solves them, to start ngspice near its solution."""
    point = distribution.chain_at(design, case)
    bias, pmos, loop = point.pmos["bias"], point.pmos, point.loop
    vdd = case.vdd
    found = {"vbn": point.vbn, "vbc": point.vbc, "vbp": bias.vbp, "vbpc": bias.vbpc, "dm": conditions.VMID,
             "sm": point.master_ms.vds, "pref": vdd - bias.source.vds, "pmaster": vdd - pmos["master pmos"].vds,
             "pvbc": vdd - pmos["vbc pmos"].vds, "ptail": vdd - loop["tail diode pmos"].vds,
             "vbt": loop["tail diode"].vgs, "tail": loop["tail"].vds, "a1": vdd - loop["load"].vgs,
             "a2": vdd - loop["load"].vgs, "n1": loop["mirror diode"].vgs, "xv": point.vbc_branch["source"].vds}
    for k, unit in enumerate(units):
        own = distribution.chain_at(unit, case).unit
        found |= {f"s{k}": own["ms"].vds, f"c{k}": case.vout - own["drop"]}
    return found


def models(corner: str, seed: int = None) -> list:
    loaded = kit.load()
    lines = [f".lib {loaded.model_lib('nmos')} mos_{corner}" + ("_mismatch" if seed is not None else "")]
    return lines + ([f".option seed={seed}"] if seed is not None else [])


def deck(design: Design, corner: str, temp: float = TEMP) -> str:
    """One unit of each design at every vout: current, output conductance, the bias lines, the supply
    current, and the unit currents at both ends of the supply range."""
    units = list(designs(design).values())
    start = nodes(design, units, conditions.Case(corner, temp, VDD, conditions.VOUT[0]))
    lines = [f"engine comparison at {corner}, {temp} C, one unit of each design", *models(corner),
             f".temp {temp}", f"vsup vdd 0 {VDD}", f"vheld held 0 {conditions.VOUT[0]} ac 0",
             f"vother other 0 {conditions.VOUT[0]}"]
    lines += netlist(design, units)
    lines += [".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in start.items()),
              ".control", "set num_threads=1", "option klu"]
    for vout in conditions.VOUT:
        tag = round(vout * 100)
        lines += [f"alter vheld dc = {vout}", f"alter vother dc = {vout}", f"alter vsup dc = {VDD}", "op",
                  "let supply = -i(vsup)", f"echo supply_{tag} = $&supply",
                  "let line = v(vbc)", f"echo vbc_{tag} = $&line",
                  "let line = v(vbp)", f"echo vbp_{tag} = $&line",
                  "let line = v(vbpc)", f"echo vbpc_{tag} = $&line"]
        for output in ("master", "vbc", "tail"):
            lines += [f"let line = v(vdd) - v(p{output})", f"echo {output}_vsd_{tag} = $&line"]
        for k in range(len(units)):
            lines += [f"let unit = -i(vo{k})", f"echo current_{k}_{tag} = $&unit"]
        lines += ["alter @vheld[acmag] = 1", "ac lin 1 1 1"]
        for k in range(len(units)):
            lines += [f"let conductance = -real(i(vo{k}))", f"echo conductance_{k}_{tag} = $&conductance"]
        lines += ["alter @vheld[acmag] = 0", "destroy all"]
        for end, vdd in (("low", min(conditions.VDD)), ("high", max(conditions.VDD))):
            lines += [f"alter vsup dc = {vdd}", "op"]
            for k in range(len(units)):
                lines += [f"let unit = -i(vo{k})", f"echo current_{end}_{k}_{tag} = $&unit"]
            lines += ["destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def raw_name(tag: int) -> str:
    return f"currents_{tag}.raw"


def copies_deck(design: Design, corner: str, seed: int, copies: int = COPIES, units: int = UNITS) -> str:
    """Copies of the distribution with mismatch, each driving units of each design, one raw file a vout."""
    listed = [unit for unit in designs(design).values() for _ in range(units)]
    start = nodes(design, listed, conditions.Case(corner, TEMP, VDD, conditions.VOUT[0]))
    lines = [f"engine comparison at {corner}, {TEMP} C, {copies} copies of the distribution, seed {seed}",
             *models(corner, seed), f".temp {TEMP}", f"vsup vdd 0 {VDD}", f"vheld held 0 {conditions.VOUT[0]}",
             f"vother other 0 {conditions.VOUT[0]}", ".subckt copy vdd held other"]
    lines += netlist(design, listed)
    lines += [".ends"]
    lines += [f"x{copy} vdd held other copy" for copy in range(copies)]
    lines += [".nodeset " + " ".join(f"v(x{copy}.{node})={value:.4f}" for node, value in start.items())
              for copy in range(copies)]

    # echo of each of many currents costs more than the operating point, so they go to raw files
    probes = " ".join(f"v.x{copy}.vo{k}#branch" for copy in range(copies) for k in range(len(listed)))
    lines += [*spice.CONTROL, "option klu", f"save {probes}"]
    for vout in conditions.VOUT:
        lines += [f"alter vheld dc = {vout}", f"alter vother dc = {vout}", "op", f"write {raw_name(round(vout * 100))}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def copy_currents(folder: Path, tag: int, copies: int = COPIES, units: int = UNITS) -> dict:
    """Unit currents of a copies run at one vout, an array of copies by units for each design."""
    names = [f"v.x{copy}.vo{k}" for copy in range(copies) for k in range(units * len(DESIGNS))]
    values = -spice.raw(Path(folder) / raw_name(tag), names, 1, CompareError)[0]
    table = values.reshape(copies, len(DESIGNS), units)
    return {name: table[:, index, :] for index, name in enumerate(DESIGNS)}


def split(currents: np.ndarray) -> tuple:
    """Own and shared sigma over mean in % from unit currents, one row a copy of the distribution.

    The own part is the pooled spread within the copies. The spread of the copies' means holds the
    shared part and the own part over the count of units, which is taken out.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[0] < 2 or currents.shape[1] < 2:
        raise CompareError(f"own and shared sigma need two copies of two units or more, not {currents.shape}")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise CompareError("a unit carries no current")
    copies, units = currents.shape
    mean = currents.mean()
    within = ((currents - currents.mean(axis=1, keepdims=True)) ** 2).sum() / (copies * (units - 1))
    across = currents.mean(axis=1).var(ddof=1) - within / units
    return 100 * math.sqrt(within) / mean, 100 * math.sqrt(max(across, 0.0)) / mean


@dataclass(frozen=True)
class Row:
    design: str
    corner: str
    temp: float
    vout: float
    figure: str
    engine: float
    ngspice: float

    @property
    def ratio(self) -> float:
        return self.engine / self.ngspice if self.ngspice else math.inf

    @property
    def ok(self) -> bool:
        return math.isfinite(self.ratio) and abs(self.ratio - 1) <= TOLERANCE[self.figure]


def measured(logs: dict, folders: dict) -> dict:
    """ngspice figures by (design, corner, temperature, vout) from the nominal logs by (corner, temperature)
    and the copies' folders by corner, either of which may hold only some corners; sigma at 27 C only."""
    found = {}
    for corner, places in folders.items():
        for vout in conditions.VOUT:
            tag = round(vout * 100)
            parts = [copy_currents(folder, tag) for folder in places]
            for name in DESIGNS:
                own, shared = split(np.vstack([part[name] for part in parts]))
                found[(name, corner, TEMP, vout)] = {"own_sigma_pct": own, "shared_sigma_pct": shared}
    for (corner, temp), text in logs.items():
        nominal = spice.figures(text)
        for vout in conditions.VOUT:
            tag = round(vout * 100)
            for k, name in enumerate(DESIGNS):
                conductance = spice.figure(nominal, f"conductance_{k}_{tag}")
                if not conductance > 0:
                    raise CompareError(f"{name} {corner} {temp} C: output conductance {conductance} at {vout} V "
                                       "is not positive")
                amps = spice.figure(nominal, f"current_{k}_{tag}")
                low, high = (spice.figure(nominal, f"current_{end}_{k}_{tag}") for end in ("low", "high"))
                if not min(amps, low, high) > 0:
                    raise CompareError(f"{name} {corner} {temp} C: a unit carries no current at {vout} V")
                point = {"current_ua": amps * 1e6, "rout_mohm": 1 / conductance / 1e6,
                         "line_pct_v": 100 * (high - low) / (amps * (max(conditions.VDD) - min(conditions.VDD)))}
                if name == DESIGNS[0]:
                    point |= {figure: spice.figure(nominal, f"{figure.rsplit('_', 1)[0]}_{tag}") * SCALE.get(figure, 1.0)
                              for figure in DISTRIBUTION}
                found.setdefault((name, corner, temp, vout), {}).update(point)
    return found


def ask(design: Design, points: list, predicted: dict) -> list:
    """The engine's figures at each point (design, corner, temperature, vout) that predicted lacks, added to it,
    and the points where the engine gives no figure."""
    missing = []
    listed = designs(design)
    for point in points:
        if point in predicted:
            continue
        name, corner, temp, vout = point
        try:
            predicted[point] = predictions.predict(listed[name], corner, temp, vout, VDD)
        except (conditions.SizingError, lookup.QueryError) as error:
            missing.append(f"{name} {corner} {temp} C vout {vout} V: {error}")
    return missing


def rows(design: Design, found: dict, predicted: dict = None) -> tuple:
    """Comparison rows, and the points where the engine gave no figure."""
    predicted = {} if predicted is None else predicted
    missing = ask(design, list(found), predicted)
    table = [Row(*point, figure, predicted[point][figure], value)
             for point, figures in found.items() if point in predicted for figure, value in figures.items()]
    return table, missing


@dataclass(frozen=True)
class Stage:
    name: str
    decks: tuple
    copies: tuple = ()

    @property
    def points(self) -> list:
        return [(name, corner, temp, vout) for corner, temp in self.decks for name in DESIGNS
                for vout in conditions.VOUT]


def stages() -> list:
    """The comparison's stages in the order they run: the nominal deck at tt and 27 C alone, the other nominal
    decks, then the copies of one corner at a time."""
    first = (CORNERS[0], TEMP)
    rest = tuple((corner, temp) for corner in CORNERS for temp in TEMPS if (corner, temp) != first)
    return [Stage(f"{first[0]} {first[1]} C", (first,)), Stage("the other corners and temperatures", rest),
            *(Stage(f"copies at {corner}", (), (corner,)) for corner in CORNERS)]


def report(table: list, missing: list, left: list = ()) -> str:
    lines = ["| design | corner | temperature (C) | vout (V) | figure | engine | ngspice | engine/ngspice | tolerance "
             "| result |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in table:
        lines.append(f"| {row.design} | {row.corner} | {row.temp:g} | {row.vout:g} | {row.figure} | {row.engine:.4g} "
                     f"| {row.ngspice:.4g} | {row.ratio:.3f} | ±{TOLERANCE[row.figure] * 100:g} % "
                     f"| {'ok' if row.ok else 'out of tolerance'} |")
    lines += [f"engine gives no figure at {text}" for text in missing]
    if left:
        lines.append(f"not run after the first failure: {', '.join(stage.name for stage in left)}")
    bad = sum(not row.ok for row in table) + len(missing)
    if missing and not table:
        lines.append(f"compare: {FAILED}, because the engine gives no figure at {len(missing)} points, "
                     "so ngspice was not run")
    elif bad:
        lines.append(f"compare: {FAILED} on {bad} of {len(table) + len(missing)} figures")
    else:
        lines.append(f"compare: all {len(table)} figures within tolerance")
    return "\n".join(lines) + "\n"


def run(sizes: Path, folder: Path, workers: int) -> tuple:
    """Rows, the points where the engine gives no figure, and the stages left out after the first that failed.

    The stages run cheapest first and the comparison stops after the first that fails, so a broken engine
    costs seconds. The decks start from the engine's solution, so the engine is asked at a stage's points
    before its decks run, and a design that the engine cannot solve fails there without more ngspice runs.
    """
    design = sizes_file.read(sizes)
    table, predicted = [], {}
    order = stages()
    for step, stage in enumerate(order):
        missing = ask(design, stage.points, predicted)
        if missing:
            return table, missing, order[step:]

        jobs = [(deck(design, corner, temp), folder / f"{corner}_{temp}_nominal", "compare")
                for corner, temp in stage.decks]
        folders = {corner: [folder / f"{corner}_copies_{index}" for index in range(DECKS)] for corner in stage.copies}
        jobs += [(copies_deck(design, corner, SEED + index), place, "copies")
                 for corner in stage.copies for index, place in enumerate(folders[corner])]
        logs = spice.batch(jobs, workers)[:len(stage.decks)]
        found, missing = rows(design, measured(dict(zip(stage.decks, logs)), folders), predicted)
        table += found
        if missing or not all(row.ok for row in found):
            return table, missing, order[step + 1:]
    return table, [], []


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="gotbias compare", description="engine against ngspice")
    parser.add_argument("--sizes", type=Path, default=sizes_file.SIZES)
    parser.add_argument("--folder", type=Path, default=Path("build/compare"))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        table, missing, left = run(args.sizes, args.folder, args.workers)
    except (CompareError, SizesError, spice.SpiceError, kit.KitError, lookup.TableError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    text = report(table, missing, left)
    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / "report.md").write_text(text)
    print(text, end="")
    return 0 if all(row.ok for row in table) and not missing and not left else 1


if __name__ == "__main__":
    sys.exit(main())
