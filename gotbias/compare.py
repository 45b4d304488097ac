import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gotbias import kit, lookup, spice
from gotbias.sizing import conditions, distribution, predictions, reference, sizes_file
from gotbias.sizing.devices import FINGER_W, Design, Device
from gotbias.sizes import SizesError

CORNERS = ("tt", "ss", "ff")
TEMP = 27
TEMPS = (-40, 27, 85)
VDD = conditions.VDD_NOMINAL
SAMPLES = 200
SEED = 41
TOLERANCE = {"current_ua": 0.10, "rout_mohm": 0.25, "sigma_pct": 0.25, "vbc_v": 0.05, "supply_ua": 0.10}
FAILED = "engine and ngspice disagree"


class CompareError(RuntimeError):
    pass


def mos(name, drain, gate, source, device: Device, fingers: int = None) -> str:
    fingers = device.fingers if fingers is None else fingers
    width = device.w / device.fingers * fingers
    model = kit.DEVICES[device.kind]
    bulk = "vdd" if device.kind == "pmos" else "0"
    return f"x{name} {drain} {gate} {source} {bulk} {model} w={width:.4f}u l={device.l:.4f}u ng={fingers} m=1"


def pmos_output(name, node, design: Design, fingers: int) -> list:
    return [mos(f"p{name}", f"p{name}", "vbp", "vdd", design.mirror, fingers),
            mos(f"pc{name}", node, "vbpc", f"p{name}", design.mirror_cascode, fingers)]


def netlist(design: Design, units: int) -> list:
    """The sized distribution fed by an ideal reference current, and units copies of the unit."""
    finger = Device("nmos", FINGER_W, design.ms.l, 1)
    lines = ["* pmos mirror: reference branch, cascode bias, outputs to the master, vbc and the loop tail"]
    lines += [mos("pref", "pref", "vbp", "vdd", design.mirror, distribution.MIRROR_FINGERS["reference"]),
              mos("pcref", "vbp", "vbpc", "pref", design.mirror_cascode, distribution.MIRROR_FINGERS["reference"]),
              f"iref vbp 0 dc {reference.REFERENCE_UA}u",
              mos("pbias", "vbpc", "vbpc", "vdd", design.mirror_bias),
              mos("sink", "vbpc", "vbn", "0", design.mirror_sink)]
    lines += pmos_output("master", "dm", design, distribution.MIRROR_FINGERS["master"])
    lines += pmos_output("vbc", "vbc", design, design.vbc_fingers)
    lines += pmos_output("tail", "vbt", design, distribution.MIRROR_FINGERS["loop"])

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
    for k in range(units):
        lines += [mos(f"ms{k}_{j}", f"s{k}", "vbn", "0", finger) for j in range(design.segments)]
        lines += [mos(f"mc{k}", f"c{k}", "vbc", f"s{k}", design.mc),
                  mos(f"on{k}", f"o{k}", "vdd", f"c{k}", design.swapper)]
        lines += [mos(f"off{k}_{j}", "other", "0", f"c{k}", design.swapper) for j in range(3)]
        lines += [f"vo{k} o{k} held 0"]
    return lines


def deck(design: Design, corner: str, units: int, seed: int = None, temp: float = TEMP) -> str:
    loaded = kit.load()
    models = f"mos_{corner}" + ("_mismatch" if seed is not None else "")
    lines = [f"engine comparison at {corner}, {temp} C, {units} units" + (f", seed {seed}" if seed else ""),
             f".lib {loaded.model_lib('nmos')} {models}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", f"vsup vdd 0 {VDD}", "vheld held 0 0.6 ac 0", "vother other 0 0.6"]
    lines += netlist(design, units)
    lines += [".nodeset v(vbn)=0.35 v(vbc)=0.55 v(dm)=0.6 v(vbp)=0.6 v(vbpc)=0.5",
              ".control", "set num_threads=1", "option klu"]
    for vout in conditions.VOUT:
        lines += [f"alter vheld dc = {vout}", f"alter vother dc = {vout}", "op"]
        for k in range(units):
            lines += [f"let unit = -i(vo{k})", f"echo current_{k}_{int(vout * 100)} = $&unit"]
        if seed is None:
            lines += ["let supply = -i(vsup)", f"echo supply_{int(vout * 100)} = $&supply",
                      "let line = v(vbc)", f"echo vbc_{int(vout * 100)} = $&line",
                      "alter @vheld[acmag] = 1", "ac lin 1 1 1",
                      "let conductance = -real(i(vo0))",
                      f"echo conductance_{int(vout * 100)} = $&conductance",
                      "alter @vheld[acmag] = 0"]
        lines += ["destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Row:
    corner: str
    temp: float
    vout: float
    figure: str
    engine: float
    ngspice: float

    @property
    def ratio(self) -> float:
        return self.engine / self.ngspice

    @property
    def ok(self) -> bool:
        return math.isfinite(self.ratio) and abs(self.ratio - 1) <= TOLERANCE[self.figure]


def measured(logs: dict, units: int) -> dict:
    """ngspice figures by (corner, temperature, vout); sigma over mean at 27 C only."""
    found = {}
    for corner in CORNERS:
        for temp in TEMPS:
            nominal = spice.figures(logs[(corner, temp, "nominal")])
            spread = spice.figures(logs[(corner, temp, "mismatch")]) if temp == TEMP else None
            for vout in conditions.VOUT:
                tag = int(vout * 100)
                conductance = spice.figure(nominal, f"conductance_{tag}")
                if not conductance > 0:
                    raise CompareError(f"{corner} {temp} C: output conductance {conductance} at {vout} V "
                                       "is not positive")
                point = {
                    "current_ua": spice.figure(nominal, f"current_0_{tag}") * 1e6,
                    "rout_mohm": 1 / conductance / 1e6,
                    "vbc_v": spice.figure(nominal, f"vbc_{tag}"),
                    "supply_ua": spice.figure(nominal, f"supply_{tag}") * 1e6,
                }
                if spread is not None:
                    currents = np.array([spice.figure(spread, f"current_{k}_{tag}") for k in range(units)])
                    if np.any(currents <= 0):
                        raise CompareError(f"{corner}: a unit carries no current at {vout} V")
                    point["sigma_pct"] = 100 * currents.std(ddof=1) / currents.mean()
                found[(corner, temp, vout)] = point
    return found


def rows(design: Design, found: dict) -> tuple:
    """Comparison rows, and the points where the engine gave no figure."""
    table, missing = [], []
    for (corner, temp, vout), figures in found.items():
        try:
            predicted = predictions.predict(design, corner, temp, vout, VDD)
        except (conditions.SizingError, lookup.QueryError) as error:
            missing.append(f"{corner} {temp} C vout {vout} V: {error}")
            continue
        table += [Row(corner, temp, vout, name, predicted[name], value) for name, value in figures.items()]
    return table, missing


def report(table: list, missing: list) -> str:
    lines = ["| corner | temperature (C) | vout (V) | figure | engine | ngspice | engine/ngspice | tolerance | result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in table:
        lines.append(f"| {row.corner} | {row.temp:g} | {row.vout:g} | {row.figure} | {row.engine:.4g} | {row.ngspice:.4g} "
                     f"| {row.ratio:.3f} | ±{TOLERANCE[row.figure] * 100:g} % | {'ok' if row.ok else 'out of tolerance'} |")
    lines += [f"engine gives no figure at {text}" for text in missing]
    bad = sum(not row.ok for row in table) + len(missing)
    if bad:
        lines.append(f"compare: {FAILED} on {bad} of {len(table) + len(missing)} figures")
    else:
        lines.append(f"compare: all {len(table)} figures within tolerance")
    return "\n".join(lines) + "\n"


def run(sizes: Path, folder: Path, workers: int, samples: int = SAMPLES) -> tuple:
    design = sizes_file.read(sizes)
    jobs, keys = [], []
    for corner in CORNERS:
        for temp in TEMPS:
            jobs.append((deck(design, corner, 1, temp=temp), folder / f"{corner}_{temp}_nominal", "compare"))
            keys.append((corner, temp, "nominal"))
        jobs.append((deck(design, corner, samples, SEED), folder / f"{corner}_mismatch", "compare"))
        keys.append((corner, TEMP, "mismatch"))
    logs = dict(zip(keys, spice.batch(jobs, workers)))
    return rows(design, measured(logs, samples))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="gotbias compare", description="engine against ngspice")
    parser.add_argument("--sizes", type=Path, default=sizes_file.SIZES)
    parser.add_argument("--folder", type=Path, default=Path("build/compare"))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        table, missing = run(args.sizes, args.folder, args.workers)
    except (CompareError, SizesError, spice.SpiceError, kit.KitError, lookup.TableError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    text = report(table, missing)
    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / "report.md").write_text(text)
    print(text, end="")
    return 0 if all(row.ok for row in table) and not missing else 1


if __name__ == "__main__":
    sys.exit(main())
