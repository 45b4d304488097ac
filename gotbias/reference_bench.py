import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from gotbias import kit, spice, tables
from gotbias.sizing import conditions, reference, resistors

NETLISTS = conditions.ROOT / "build" / "netlist"
FOLDER = conditions.ROOT / "build" / "reference_bench"
CELLS = ("fbdac_ref", "fbdac_dist", "fbdac_unit")

BITS = reference.BITS
CODES = reference.CODES
MID_CODE = reference.MID_CODE
TARGET_UA = 20.0

TEMPS = tables.TEMPS
TRIM_TEMP = 27
SUPPLIES = (1.08, conditions.VDD_NOMINAL, 1.32)
VMID = conditions.VMID
VOUT = conditions.VOUT
BIAS_SUPPLY = 1.32

# start-up ramp and the times at which it is read
RAMP_US = 1.0
READ_US = 10.0
STOP_US = 12.0
STEP_NS = 20
RISE_SHARE = 0.9
START_SUPPLY = 1.08

MIN_WIDTH_UM = reference.MIN_WIDTH_UM
START_DEVICES = ("XNST1", "XNST2")
VARIANTS = ("design", "startup_min_width")

PROCESSES = tables.CORNERS
SHEETS = tuple(resistors.SHEET_OHM)

# a deck reads its own temperature back; a reading further off than this means an option was lost
TEMP_SLACK = 0.01

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.M)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Netlists:
    ref: Path
    dist: Path
    unit: Path

    def check(self):
        for path in (self.ref, self.dist, self.unit):
            if not Path(path).is_file():
                raise BenchError(f"{path} is missing; run make netlist or name the file")

    def as_dict(self) -> dict:
        return {"ref": str(self.ref), "dist": str(self.dist), "unit": str(self.unit)}


def netlists(folder: Path = NETLISTS, ref: Path = None, dist: Path = None, unit: Path = None) -> Netlists:
    folder = Path(folder)
    chosen = [Path(path) if path else folder / f"{cell}.spice" for path, cell in zip((ref, dist, unit), CELLS)]
    return Netlists(*(path.resolve() for path in chosen))


def temp_tag(temp: float) -> str:
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def volt_tag(volts: float) -> str:
    return str(round(volts * 100))


def scaled(value: float, factor: float) -> float:
    # ngspice echoes six digits; rounding again keeps the float noise of the scaling out of the json
    return float(f"{value * factor:.6g}")


def check_code(code) -> int:
    whole = isinstance(code, (int, float)) and not isinstance(code, bool) and math.isfinite(code) and code == int(code)
    if not whole:
        raise BenchError(f"trim code {code!r} is not a whole number")
    if not 0 <= code < CODES:
        raise BenchError(f"trim code {code:g} lies outside 0 to {CODES - 1}")
    return int(code)


def check_corner(process: str, sheet: str):
    if process not in PROCESSES:
        raise BenchError(f"mos corner {process!r} is not one of {', '.join(PROCESSES)}")
    if sheet not in SHEETS:
        raise BenchError(f"rppd corner {sheet!r} is not one of {', '.join(SHEETS)}")


def models(process: str, sheet: str, mismatch: bool = False) -> list:
    """The kit's model lines of one mos and rppd corner."""
    check_corner(process, sheet)
    loaded = kit.load()
    return [f".lib {loaded.model_lib('nmos')} mos_{process}" + ("_mismatch" if mismatch else ""),
            f".lib {loaded.model_lib('rppd')} res_{sheet}"]


def header(title: str, process: str, sheet: str, files: Netlists, ref: Path = None) -> list:
    return [title, *models(process, sheet),
            f".include {Path(ref or files.ref).resolve()}",
            f".include {Path(files.dist).resolve()}",
            f".include {Path(files.unit).resolve()}"]


def bit_sources(code: int) -> list:
    """The trim bits, each VDD or zero as the code sets it, as a register's outputs would be."""
    code = check_code(code)
    return [f"et{k} t{k} 0 vdd 0 {code >> k & 1}" for k in range(BITS)]


def bench(supply: str, code: int) -> list:
    """Reference, distribution and one unit switched to OUTP, whose current is i(vunit)."""
    lines = [f"vsup vdd 0 {supply}", *bit_sources(code)]
    lines += ["btemp temp 0 v=temper",
              f"vheld held 0 {VMID}",
              "vunit held outp 0",
              "xref vdd 0 iref " + " ".join(f"t{k}" for k in range(BITS)) + " fbdac_ref",
              "xdist vdd 0 iref vbn vbc fbdac_dist",
              "xunit outp held held held vdd 0 0 0 vbn vbc 0 fbdac_unit"]
    return lines


def echo(name: str, expression: str) -> list:
    return [f"let reading = {expression}", f"echo {name} = $&reading"]


def set_code(code: int) -> list:
    code = check_code(code)
    return [f"alter et{k} gain = {code >> k & 1}" for k in range(BITS)]


def apply_code(vector: str) -> list:
    """Bits of a code that only ngspice knows, highest first."""
    lines = [f"let rest = {vector}"]
    for k in reversed(range(BITS)):
        lines += [f"if rest >= {2 ** k}", f"alter et{k} gain = 1", f"let rest = rest - {2 ** k}",
                  "else", f"alter et{k} gain = 0", "end"]
    return lines


def search() -> list:
    """Binary search at 27 C, 1.2 V and vout 0.6 V, then the nearer of the code found and the next one up.

    A bit is kept while the unit current with it set stays under the target, so the search ends on the
    highest code below the target when the current rises with the code.
    """
    lines = [f"option temp={TRIM_TEMP}", f"alter vsup dc = {conditions.VDD_NOMINAL}", f"alter vheld dc = {VMID}",
             *set_code(0),
             "let code = 0", f"let weight = {CODES // 2}", f"let bit = {BITS - 1}",

             # a vector first made after an op belongs to that op's plot and is lost with destroy all, so every
             # vector that outlives a step is made here
             "let below = 0", "let above = 0", "let low = 0", "let high = 0",
             "while bit >= 0",
             "alter et$&bit gain = 1",
             "op",
             "let unit = i(vunit)",
             "echo search_$&bit = $&unit",
             f"if unit < {TARGET_UA}e-6",
             "let code = code + weight",
             "else",
             "alter et$&bit gain = 0",
             "end",
             "destroy all",
             "let bit = bit - 1",
             "let weight = weight / 2",
             "end"]

    lines += ["let below = code", "let above = code + 1", f"if above > {CODES - 1}", f"let above = {CODES - 1}", "end"]
    for side, vector in (("high", "above"), ("low", "below")):
        lines += [*apply_code(vector), "op", f"let {side} = i(vunit)", "destroy all"]
    lines += [f"if abs(high - {TARGET_UA}e-6) < abs(low - {TARGET_UA}e-6)", "let code = above", "end",
              "echo search_below = $&low", "echo search_above = $&high", "echo code = $&code"]
    return lines


def point(name: str, bias: bool = False) -> list:
    lines = ["op", *echo(name, "i(vunit)"), *echo(f"{name}_temp", "v(temp)")]
    if bias:
        suffix = name.split("_", 1)[1]
        lines += echo(f"supply_{suffix}", "-i(vsup)")
        lines += echo(f"vmid_{suffix}", "v(xdist.vmid)")
        lines += echo(f"vbn_{suffix}", "v(vbn)")
        lines += echo(f"vbc_{suffix}", "v(vbc)")
        for k in (1, 2):
            lines += echo(f"w{k}_{suffix}", f"v(xref.w{k})")
            lines += echo(f"pullup{k}_{suffix}", f"@n.xref.xpw{k}.nsg13_lv_pmos[ids]")
    return lines + ["destroy all"]


def dc_names(temps=TEMPS) -> dict:
    """Every figure of the dc deck by group, in the order printed."""
    names = {"untrimmed": [], "trimmed": [], "bias": []}
    for temp in temps:
        for supply in SUPPLIES:
            names["untrimmed"].append((f"untrimmed_{temp_tag(temp)}_{volt_tag(supply)}", temp, supply, VMID))
    for temp in temps:
        for supply, vout in trimmed_points():
            name = f"trimmed_{temp_tag(temp)}_{volt_tag(supply)}_{volt_tag(vout)}"
            names["trimmed"].append((name, temp, supply, vout))
            if supply == BIAS_SUPPLY:
                names["bias"].append((name.split("_", 1)[1], temp, supply, vout))
    return names


def trimmed_points() -> list:
    return [(conditions.VDD_NOMINAL, VMID)] + [(supply, vout) for supply in conditions.VDD for vout in VOUT]


def dc_deck(files: Netlists, process: str, sheet: str, temps=TEMPS, code: int = MID_CODE) -> str:
    """One corner: the untrimmed code over temperature and supply, the trim search, then the code it
    found over temperature, supply and vout."""
    files.check()
    code = check_code(code)
    lines = header(f"reference bench, dc, mos {process}, rppd {sheet}, untrimmed code {code}", process, sheet, files)
    lines += bench(conditions.VDD_NOMINAL, code)
    lines += list(spice.CONTROL[:2])
    names = dc_names(temps)

    lines += [f"alter vheld dc = {VMID}"]
    for name, temp, supply, _ in names["untrimmed"]:
        lines += [f"option temp={temp}", f"alter vsup dc = {supply}", *point(name)]

    lines += search()

    lines += apply_code("code")
    for name, temp, supply, vout in names["trimmed"]:
        lines += [f"option temp={temp}", f"alter vsup dc = {supply}", f"alter vheld dc = {vout}"]
        lines += point(name, bias=supply == BIAS_SUPPLY)
    lines += ["rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def elapsed(log: str) -> float:
    found = ELAPSED.findall(log)
    if len(found) != 1:
        raise BenchError("ngspice printed no elapsed time" if not found else "ngspice printed two elapsed times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"elapsed time {found[0]!r} is not a number") from None


def read_temp(found: dict, name: str, temp: float) -> float:
    reading = spice.figure(found, f"{name}_temp")
    if abs(reading - temp) > TEMP_SLACK:
        raise BenchError(f"{name} was run at {reading:g} C, not {temp:g} C")
    return reading


def dc_result(log: str, temps=TEMPS) -> dict:
    """Figures of a dc run in uA, nA and V; a missing or garbled figure, a wrong temperature or a code
    outside 0 to 127 raises."""
    try:
        found = spice.figures(log)

        def micro(name):
            return scaled(spice.figure(found, name), 1e6)

        names = dc_names(temps)
        result = {"code": check_code(spice.figure(found, "code")), "seconds": elapsed(log),
                  "search_ua": {"below": micro("search_below"), "above": micro("search_above")}}
        result["search_ua"] |= {f"bit{k}": micro(f"search_{k}") for k in range(BITS)}
        for group in ("untrimmed", "trimmed"):
            result[group] = []
            for name, temp, supply, vout in names[group]:
                read_temp(found, name, temp)
                result[group].append({"temp": temp, "vdd": supply, "vout": vout, "current_ua": micro(name)})

        result["bias"] = []
        for suffix, temp, supply, vout in names["bias"]:
            row = {"temp": temp, "vdd": supply, "vout": vout, "supply_ua": micro(f"supply_{suffix}")}
            for figure in ("vmid", "vbn", "vbc", "w1", "w2"):
                row[f"{figure}_v"] = spice.figure(found, f"{figure}_{suffix}")
            for k in (1, 2):
                row[f"pullup{k}_na"] = scaled(spice.figure(found, f"pullup{k}_{suffix}"), 1e9)
            result["bias"].append(row)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return result


def min_width(source: Path, target: Path) -> Path:
    """A copy of the ref netlist with XNST1 and XNST2 at the kit's least nmos width and one finger."""
    lines = Path(source).read_text().splitlines()
    for device in START_DEVICES:
        starts = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].upper() == device]
        if len(starts) != 1:
            raise BenchError(f"{source}: {len(starts)} instance lines of {device}, expected one")
        end = starts[0] + 1
        while end < len(lines) and lines[end].lstrip().startswith("+"):
            end += 1
        text = "\n".join(lines[starts[0]:end])
        for field, value in (("w", f"{MIN_WIDTH_UM}u"), ("ng", "1")):
            text, count = re.subn(rf"(?<!\S)({field}\s*=\s*)\S+", rf"\g<1>{value}", text, flags=re.I)
            if count != 1:
                raise BenchError(f"{source}: {device} has {count} {field}= fields, expected one")
        lines[starts[0]:end] = text.split("\n")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target


def startup_deck(files: Netlists, process: str, sheet: str, temp: float, code: int = MID_CODE,
                 ref: Path = None) -> str:
    """A 1 us ramp of VDD from 0 to 1.08 V with every node at zero, then the operating point at 1.08 V.

    ref replaces the reference netlist of files, for the min-width copy.
    """
    files.check()
    code = check_code(code)
    # the op after the ramp takes the dc value, the transient the pwl
    ramp = f"dc {START_SUPPLY} pwl(0 0 {RAMP_US:g}u {START_SUPPLY})"
    lines = header(f"reference bench, start-up, mos {process}, rppd {sheet}, {temp} C, code {code}",
                   process, sheet, files, ref)
    lines += [f".temp {temp}"]
    lines += bench(ramp, code)
    lines += list(spice.CONTROL[:2])
    # the trapezoidal rule stopped at 1.1 us with a time step of 2.5e-20 s on the node below N1 at ff_rwcs,
    # -40 C, where the start-up device drives the loop hardest; gear integration passes it at the same step
    lines += ["option method=gear", f"tran {STEP_NS}n {STOP_US:g}u 0 {STEP_NS}n uic",
              f"meas tran at_read find i(vunit) at={READ_US:g}u",
              f"meas tran at_stop find i(vunit) at={STOP_US:g}u",
              f"meas tran late_low min i(vunit) from={READ_US:g}u to={STOP_US:g}u",
              f"meas tran late_high max i(vunit) from={READ_US:g}u to={STOP_US:g}u",
              f"meas tran peak max i(vunit) from={RAMP_US:g}u to={STOP_US:g}u",
              f"meas tran w1_read find v(xref.w1) at={READ_US:g}u",
              f"meas tran w2_read find v(xref.w2) at={READ_US:g}u",
              "set peak = $&peak",
              "echo current_10us = $&at_read", "echo current_12us = $&at_stop",
              "echo least_10_12us = $&late_low", "echo greatest_10_12us = $&late_high",
              "echo w1_10us = $&w1_read", "echo w2_10us = $&w2_read",

              # the rise is timed against the forced-on current, which only the op after the ramp gives
              "op", *echo("forced", "i(vunit)"), *echo("forced_temp", "v(temp)"),
              f"let level = {RISE_SHARE} * i(vunit)", "set level = $&level",
              "setplot tran1",

              # the first step charges OUTP from zero within a nanosecond, so the peak is taken after the ramp.
              # meas fails the run when the level is never crossed, so it is asked only when the peak shows it was
              "if $peak >= $level",
              "meas tran rise_time when i(vunit)=$level rise=1",
              "echo reached_90 = 1",
              "echo rise_90 = $&rise_time",
              "else",
              "echo reached_90 = 0",
              "end",
              "rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def startup_result(log: str, temp: float) -> dict:
    try:
        found = spice.figures(log)

        def micro(name):
            return scaled(spice.figure(found, name), 1e6)

        read_temp(found, "forced", temp)
        forced = spice.figure(found, "forced")
        if not forced > 0:
            raise BenchError(f"the operating point at {START_SUPPLY} V carries {forced:g} A into OUTP")
        reached = spice.figure(found, "reached_90")
        if reached not in (0.0, 1.0):
            raise BenchError(f"reached_90 is {reached:g}, not 0 or 1")
        if not reached and "rise_90" in found:
            raise BenchError("rise_90 printed for a current that never reached 90 %")

        result = {name + "_ua": micro(name) for name in ("current_10us", "current_12us", "least_10_12us",
                                                         "greatest_10_12us", "forced")}
        result |= {"reached_pct": scaled(spice.figure(found, "current_10us") / forced, 100),
                   "rise_90_us": micro("rise_90") if reached else None,
                   "w1_10us_v": spice.figure(found, "w1_10us"), "w2_10us_v": spice.figure(found, "w2_10us"),
                   "seconds": elapsed(log)}
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return result


@dataclass(frozen=True)
class Run:
    kind: str
    corner: tuple
    variant: str
    temp: float
    deck: str
    folder: Path


def dc_runs(files: Netlists, folder: Path, code: int = MID_CODE, corners: list = None) -> list:
    """The dc run of every corner, from the untrimmed code."""
    files.check()
    corners = conditions.corners() if corners is None else corners
    return [Run("dc", corner, None, None, dc_deck(files, *corner[1:], code=code), Path(folder) / f"dc_{corner[0]}")
            for corner in corners]


def startup_runs(files: Netlists, folder: Path, codes: dict, corners: list = None) -> list:
    """The start-up runs of every corner and temperature with the corner's code, design first."""
    files.check()
    corners = conditions.corners() if corners is None else corners
    listed = []
    for variant in VARIANTS:
        for corner in corners:
            for temp in TEMPS:
                place = Path(folder) / f"{variant}_{corner[0]}_{temp_tag(temp)}"
                ref = min_width(files.ref, place / "fbdac_ref.spice") if variant != "design" else None
                listed.append(Run("startup", corner, variant, temp,
                                  startup_deck(files, *corner[1:], temp, codes[corner[0]], ref), place))
    return listed


def run(files: Netlists, folder: Path = FOLDER, workers: int = None, code: int = MID_CODE,
        corners: list = None) -> dict:
    """Every corner of the dc deck from the untrimmed code, then every corner and temperature of the
    start-up deck for the design and the min-width start-up with the code that the corner's search found,
    as plain data."""
    workers = (os.cpu_count() or 1) if workers is None else workers
    code = check_code(code)
    result = {"netlists": files.as_dict(), "code": code, "dc": [], "startup": []}

    def read(listed, reader):
        logs = spice.batch([(one.deck, one.folder, one.kind) for one in listed], workers)
        for one, log in zip(listed, logs):
            try:
                reader(one, dict(zip(("corner", "process", "res"), one.corner)), log)
            except BenchError as error:
                raise BenchError(f"{one.folder}: {error}") from None

    def dc(one, corner, log):
        result["dc"].append(corner | dc_result(log))

    def startup(one, corner, log):
        result["startup"].append({"variant": one.variant, **corner, "temp": one.temp, "vdd": START_SUPPLY,
                                  "code": codes[one.corner[0]], **startup_result(log, one.temp)})

    read(dc_runs(files, folder, code, corners), dc)
    codes = {entry["corner"]: entry["code"] for entry in result["dc"]}
    read(startup_runs(files, folder, codes, corners), startup)
    return result


def extremes(rows: list, figure: str) -> tuple:
    """Row of the least and of the greatest value of figure; the first of equal values is taken."""
    if not rows:
        raise BenchError(f"no rows to take the extremes of {figure} from")
    least = min(rows, key=lambda row: row[figure])
    greatest = max(rows, key=lambda row: row[figure])
    return least, greatest


def describe(row: dict) -> str:
    return f"{row['temp']} C, {row['vdd']:g} V, vout {row['vout']:g} V"


def summary(result: dict) -> list:
    """One line a run."""
    found = []
    for entry in result["dc"]:
        low, high = extremes(entry["trimmed"], "current_ua")
        cold, hot = extremes(entry["untrimmed"], "current_ua")
        found.append(f"dc {entry['corner']}: code {entry['code']}, untrimmed {cold['current_ua']:.3f} to "
                     f"{hot['current_ua']:.3f} uA, trimmed {low['current_ua']:.3f} uA ({describe(low)}) to "
                     f"{high['current_ua']:.3f} uA ({describe(high)}), {entry['seconds']:.1f} s")
    for entry in result["startup"]:
        rise = "never" if entry["rise_90_us"] is None else f"{entry['rise_90_us']:.2f} us"
        found.append(f"start-up {entry['variant']} {entry['corner']} {entry['temp']} C: "
                     f"{entry['current_10us_ua']:.3f} of {entry['forced_ua']:.3f} uA at 10 us "
                     f"({entry['reached_pct']:.1f} %), {entry['least_10_12us_ua']:.3f} to "
                     f"{entry['greatest_10_12us_ua']:.3f} uA from 10 to 12 us, 90 % at {rise}, "
                     f"{entry['seconds']:.1f} s")
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gotbias.reference_bench",
                                     description="reference, distribution and one unit in ngspice at every corner")
    parser.add_argument("--netlists", type=Path, default=NETLISTS, help="folder of the three netlists")
    parser.add_argument("--ref", type=Path, help="fbdac_ref netlist, when not in --netlists")
    parser.add_argument("--dist", type=Path, help="fbdac_dist netlist, when not in --netlists")
    parser.add_argument("--unit", type=Path, help="fbdac_unit netlist, when not in --netlists")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--code", type=int, default=MID_CODE, help="untrimmed code of the dc runs")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="run folders")
    parser.add_argument("--out", type=Path, default=FOLDER / "reference_bench.json")
    args = parser.parse_args(argv)
    try:
        result = run(netlists(args.netlists, args.ref, args.dist, args.unit), args.folder, args.workers, args.code)
    except (BenchError, spice.SpiceError, kit.KitError, conditions.SizingError) as error:
        print(f"reference bench: {error}", file=sys.stderr)
        return 1
    for line in summary(result):
        print(line)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
