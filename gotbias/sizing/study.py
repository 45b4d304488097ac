import argparse
import hashlib
import os
import sys
from functools import partial
from pathlib import Path

import numpy as np

from gotbias import kit, lookup, mismatch, reference_bench, sizes, spice, tables
from gotbias.sizing import distribution, matching, predictions, reference, resistors, sizes_file, workers
from gotbias.sizing.report import list_table
from gotbias.sizing.conditions import VDD, VDD_NOMINAL, VMID, VOUT, Case, SizingError, corners
from gotbias.sizing.devices import FINGER_UA, Design, columns, current
from gotbias.sizing.reference import CODES, REFERENCE_UA, Reference, evaluate

DOCUMENT = sizes_file.ROOT / "doc" / "reference_study.rst"
TARGET_UA = reference_bench.TARGET_UA
TRIM_TEMP = float(reference_bench.TRIM_TEMP)
TRIM_VDD = VDD_NOMINAL
SUPPLIES = (min(VDD), TRIM_VDD, max(VDD))

# the unit current at these multiples of the nominal reference current, between which it is interpolated
SCALES = (0.7, 0.85, 1.0, 1.15, 1.3, 1.45)

# start-up: the node that each start-up device pulls, the gate lines whose capacitance it moves
START_LINES = {"ptat": ("p1", "p2", "pcb", "pr"), "ctat": ("mf",)}

# sigma: threshold and current-factor shifts of one device at a time, for the sensitivities
SHIFT_V = 1e-3
SHIFT_FACTOR = 1e-2


def spread(amps):
    """Unit current against its target, in %."""
    return 100 * (np.asarray(amps) / (TARGET_UA * 1e-6) - 1)


class Study:
    """Engine figures of the reference with the distribution and one unit over the corners."""

    def __init__(self, design: Design, trimmed: Reference, code: int, names: list = None):
        self.design = design
        self.reference = trimmed
        self.code = code
        self.corners = {name: (process, res) for name, process, res in corners()}
        self.names = list(self.corners) if names is None else list(names)
        unknown = [name for name in self.names if name not in self.corners]
        if unknown:
            raise SizingError(f"no corner named {', '.join(unknown)}")

    def references(self, cases: list, codes) -> dict:
        """The reference's output, supply and pull-up current at every case, split among the workers."""
        rows = list(zip(cases, np.broadcast_to(np.asarray(codes), (len(cases),)).tolist()))
        found = np.array(workers.split(partial(_evaluate, self.reference), rows))
        return {key: found[:, index] for index, key in enumerate(("out", "supply", "pullup"))}

    # unit current from the reference current

    def unit_curve(self, points: list) -> dict:
        """For (process, temp, vdd, vout) points, the unit current at each scale of the reference current."""
        cases = [Case(process, temp, vdd, vout, scale) for process, temp, vdd, vout in points for scale in SCALES]
        chains = distribution.chains_of(self.design, cases)
        currents = np.array([chain.unit["current"] for chain in chains]).reshape(len(points), len(SCALES))
        supplies = np.array([distribution.supply_current(chain) for chain in chains]).reshape(len(points), len(SCALES))
        return {point: (currents[index], supplies[index]) for index, point in enumerate(points)}

    def unit(self, curves: dict, point: tuple, amps):
        """Unit current and distribution supply current with the reference at amps, by cubic interpolation."""
        scale = np.asarray(amps) / (REFERENCE_UA * 1e-6)
        currents, supplies = curves[point]
        unit = np.polyval(np.polyfit(SCALES, currents, 3), scale)
        supply = np.polyval(np.polyfit(SCALES, supplies, 3), scale)
        return unit, supply

    # the figures

    def untrimmed(self) -> dict:
        """Unit current at the nominal code, every corner, temperature and supply, vout 0.6 V."""
        keys = [(name, temp, vdd) for name in self.names for temp in tables.TEMPS for vdd in SUPPLIES]
        cases = [(*self.corners[name], temp, vdd) for name, temp, vdd in keys]
        found = self.references(cases, self.code)
        curves = self.unit_curve(sorted({(self.corners[name][0], temp, vdd, VMID) for name, temp, vdd in keys}))
        result = {}
        for index, (name, temp, vdd) in enumerate(keys):
            amps, _ = self.unit(curves, (self.corners[name][0], temp, vdd, VMID), found["out"][index])
            result[(name, temp, vdd)] = float(amps)
        return result

    def trim_curves(self) -> dict:
        """Reference current at every code at 27 C and 1.2 V, and the unit current it gives, each corner."""
        cases = [(*self.corners[name], TRIM_TEMP, TRIM_VDD) for name in self.names for _ in range(CODES)]
        codes = np.tile(np.arange(CODES), len(self.names))
        found = self.references(cases, codes)["out"].reshape(len(self.names), CODES)
        curves = self.unit_curve(sorted({(self.corners[name][0], TRIM_TEMP, TRIM_VDD, VMID) for name in self.names}))
        result = {}
        for index, name in enumerate(self.names):
            amps, _ = self.unit(curves, (self.corners[name][0], TRIM_TEMP, TRIM_VDD, VMID), found[index])
            result[name] = {"reference": found[index], "unit": np.asarray(amps)}
        return result

    def trimmed(self, codes: dict) -> dict:
        """Unit current with each corner's code held, at every temperature, both supplies and both outputs,
        and the supply current of reference and distribution at 1.32 V."""
        keys = [(name, temp, vdd) for name in self.names for temp in tables.TEMPS for vdd in VDD]
        cases = [(*self.corners[name], temp, vdd) for name, temp, vdd in keys]
        found = self.references(cases, [codes[name] for name, _, _ in keys])
        points = sorted({(self.corners[name][0], temp, vdd, vout) for name, temp, vdd in keys for vout in VOUT + (VMID,)})
        curves = self.unit_curve(points)
        result, supply = {}, {}
        for index, (name, temp, vdd) in enumerate(keys):
            process = self.corners[name][0]
            for vout in VOUT:
                amps, _ = self.unit(curves, (process, temp, vdd, vout), found["out"][index])
                result[(name, temp, vdd, vout)] = float(amps)
            if vdd == max(VDD):
                supply[(name, temp)] = self.supply(curves, (process, temp, vdd), found["out"][index],
                                                   found["supply"][index])
        return {"unit": result, "supply": supply}

    def supply(self, curves: dict, point: tuple, out, reference: float) -> float:
        """Current from VDD of the reference, the distribution and its vmid branch at a (process, temp, vdd)
        point, with the reference at out and drawing reference itself; curves must hold the point at VMID."""
        _, dist = self.unit(curves, (*point, VMID), out)
        return float(reference + dist + FINGER_UA * 1e-6 * out / (REFERENCE_UA * 1e-6))

    def line(self, codes: dict) -> dict:
        """Change of the unit current from 1.08 to 1.32 V at tt with its code held, in %/V, and of the
        reference current alone."""
        names = [name for name in self.names if self.corners[name] == ("tt", "typ")]
        keys = [(name, temp, vdd) for name in names for temp in tables.TEMPS for vdd in VDD]
        found = self.references([(*self.corners[name], temp, vdd) for name, temp, vdd in keys],
                                [codes[name] for name, _, _ in keys])["out"]
        points = sorted({("tt", temp, vdd, vout) for _, temp, vdd in keys for vout in VOUT})
        curves = self.unit_curve(points)
        span = max(VDD) - min(VDD)
        result = {}
        for name in names:
            for temp in tables.TEMPS:
                low = found[keys.index((name, temp, min(VDD)))]
                high = found[keys.index((name, temp, max(VDD)))]
                entry = {"reference": 100 * (high - low) / (low * span)}
                for vout in VOUT:
                    unit_low, _ = self.unit(curves, ("tt", temp, min(VDD), vout), low)
                    unit_high, _ = self.unit(curves, ("tt", temp, max(VDD), vout), high)
                    entry[vout] = float(100 * (unit_high - unit_low) / (unit_low * span))
                result[temp] = entry
        return result


def _evaluate(design: Reference, rows: list) -> list:
    """Output, supply and pull-up current of (case, code) rows."""
    found = evaluate(design, [case for case, _ in rows], [code for _, code in rows])
    return np.column_stack([found["out"], found["supply"], found["pullup"]]).tolist()


class TrimError(ValueError):
    pass


def search(unit, target: float = TARGET_UA * 1e-6) -> int:
    """The benches' trim search on the unit current at every code: from the most significant bit down, a
    bit is kept while the current with it set stays on the near side of the target; then the nearer of
    that code and the next one. The current may rise or fall with the code, but it must do so at every
    step, and the target must lie inside the trim's range."""
    unit = np.asarray(unit, dtype=float)
    if unit.shape != (CODES,) or not np.isfinite(unit).all():
        raise TrimError(f"the trim search needs {CODES} finite currents")
    rising = unit[-1] > unit[0]
    change = np.diff(unit) if rising else -np.diff(unit)
    if not (change > 0).all():
        step = int(np.argmax(change <= 0))
        raise TrimError(f"the current does not {'rise' if rising else 'fall'} from code {step} to {step + 1}")
    if not unit.min() <= target <= unit.max():
        raise TrimError(f"{target * 1e6:g} uA lies outside the trim's range of {unit.min() * 1e6:.3f} to "
                        f"{unit.max() * 1e6:.3f} uA")

    def near_side(value):
        return value < target if rising else value > target
    code = 0
    for bit in reversed(range(reference.BITS)):
        trial = code | (1 << bit)
        if near_side(unit[trial]):
            code = trial
    if code + 1 < CODES and abs(unit[code + 1] - target) < abs(unit[code] - target):
        code += 1
    return code


def steps(curve: np.ndarray) -> np.ndarray:
    """Relative change of the current from each code to the next, in %."""
    curve = np.asarray(curve, dtype=float)
    return 100 * (curve[1:] / curve[:-1] - 1)


# matching after trim

def sigma_after_trim(trimmed: Reference, code: int, vdd: float = min(VDD)) -> dict:
    """Sigma over mean of the reference current at tt, in %, untrimmed and after the trim at 27 C, at each
    temperature, from the sensitivity to the threshold and current factor of every matched device."""
    temps = list(tables.TEMPS)
    variants = [(None, 0.0, 0.0)] + [(name, SHIFT_V, 0.0) for name in reference.MATCHED] \
        + [(name, 0.0, SHIFT_FACTOR) for name in reference.MATCHED]
    cases = []
    rows = []
    for name, dvth, dbeta in variants:
        for temp in temps:
            cases.append(("tt", "typ", temp, vdd))
            rows.append((name, dvth, dbeta))
    shifts = {name: (np.array([dvth if row == name else 0.0 for row, dvth, _ in rows]),
                     np.array([dbeta if row == name else 0.0 for row, _, dbeta in rows]))
              for name in reference.MATCHED}
    out = evaluate(trimmed, cases, code, shifts=shifts)["out"].reshape(len(variants), len(temps))
    base = out[0]
    parts_untrimmed = np.zeros(len(temps))
    parts_trimmed = np.zeros(len(temps))
    room = temps.index(TRIM_TEMP)
    contributions = {}
    for index, (name, dvth, dbeta) in enumerate(variants[1:], start=1):
        device = getattr(trimmed, name)
        sigma_vt, sigma_beta = matching.deviations(device)
        sensitivity = (out[index] / base - 1) / (dvth if dvth else dbeta)
        sigma = sigma_vt if dvth else sigma_beta
        untrimmed = (sensitivity * sigma) ** 2
        after = ((sensitivity - sensitivity[room]) * sigma) ** 2
        parts_untrimmed += untrimmed
        parts_trimmed += after
        contributions[name] = contributions.get(name, 0.0) + float(untrimmed[room])
    return {"temps": temps, "untrimmed": 100 * np.sqrt(parts_untrimmed), "trimmed": 100 * np.sqrt(parts_trimmed),
            "devices": {name: 100 * np.sqrt(value) for name, value in contributions.items()}}


# start-up

def startup(trimmed: Reference, code: int) -> list:
    """For every corner and temperature at 1.08 V: the current each start-up device injects with its loop at
    zero, the time it takes to move the gate line of its loop to its running voltage, and, with the loop
    running, the current of each pull-up against what its sense device takes at 50 mV."""
    names = [name for name, _, _ in corners()]
    cases = [(process, res, temp, min(VDD)) for _, process, res in corners() for temp in tables.TEMPS]
    found = evaluate(trimmed, cases, code)
    circuit = reference.Circuit(trimmed, reference.batch_of(cases), 260.0, code)
    batch, vdd, nodes = circuit.batch, circuit.batch.vdd, found["nodes"]
    lines = {"ptat": (nodes["b"], {name: vdd - nodes["b"] for name in START_LINES["ptat"]}),
             "ctat": (nodes["d"], {"mf": nodes["c"] - nodes["d"]})}
    result = []
    for loop, (line, gates) in lines.items():
        capacitance = sum(columns(getattr(trimmed, name), batch, vgs, 0.3, 0.0, ("cgg",))["cgg"]
                          for name, vgs in gates.items())
        for variant, design in (("design", trimmed), ("startup_min_width", reference.min_width_start(trimmed))):
            # at zero the start-up node and the gate line sit at VDD and the loop's nmos line at ground
            inject = current(design.start, batch, vdd, vdd, 0.0)
            time_us = 1e6 * capacitance * (vdd - line) / np.maximum(inject, 1e-15)
            for index, case in enumerate(cases):
                result.append({"loop": loop, "variant": variant, "corner": names[index // len(tables.TEMPS)],
                               "temp": case[2], "inject_ua": float(inject[index] * 1e6),
                               "time_us": float(time_us[index])})
    for loop, node in (("ptat", "a"), ("ctat", "e")):
        taken = circuit.amps("sense", nodes[node], 0.05)
        for index, case in enumerate(cases):
            result.append({"loop": loop, "variant": "running", "corner": names[index // len(tables.TEMPS)],
                           "temp": case[2], "pullup_ua": float(found["pullup"][index] * 1e6),
                           "sense_ua": float(taken[index] * 1e6)})
    return result


def headroom(trimmed: Reference, code: int) -> dict:
    """Least saturation margin of every device in a current path at ss, -40 C and 1.08 V over the rppd
    corners, and at ff, 85 C and 1.32 V."""
    result = {}
    for label, (process, temp, vdd) in {"ss -40 C 1.08 V": ("ss", -40.0, min(VDD)),
                                        "ff 85 C 1.32 V": ("ff", 85.0, max(VDD))}.items():
        cases = [(process, res, temp, vdd) for res in ("typ", "bcs", "wcs")]
        found = evaluate(trimmed, cases, code)
        result[label] = {name: float(np.min(margin)) for name, margin in found["margins"].items()}
    return result



# figures of both tools, point by point

AGREEMENT_PP = 2.0

# a unit current that moves by more than this share of its forced-on value from 10 to 12 us has not settled
SWING_PCT = 0.5


def engine_figures(design: Design, trimmed: Reference, code: int) -> dict:
    study = Study(design, trimmed, code)
    curves = study.trim_curves()
    codes = {name: search(curve["unit"]) for name, curve in curves.items()}
    figures = study.trimmed(codes)
    return {"untrimmed": study.untrimmed(), "curves": curves, "codes": codes, "trimmed": figures["unit"],
            "supply": figures["supply"], "line": study.line(codes), "sigma": sigma_after_trim(trimmed, code),
            "startup": startup(trimmed, code), "headroom": headroom(trimmed, code),
            "budget": predictions.budget(design)}


def bench_figures(result: dict) -> dict:
    """The bench's result keyed as the engine's figures; a corner or point that is missing raises."""
    found = {"untrimmed": {}, "trimmed": {}, "codes": {}, "supply": {}, "startup": {}, "bias": {}}
    for entry in result["dc"]:
        name = entry["corner"]
        found["codes"][name] = entry["code"]
        for row in entry["untrimmed"]:
            found["untrimmed"][(name, row["temp"], row["vdd"])] = row["current_ua"] * 1e-6
        for row in entry["trimmed"]:
            found["trimmed"][(name, row["temp"], row["vdd"], row["vout"])] = row["current_ua"] * 1e-6
        for row in entry["bias"]:
            found["supply"].setdefault((name, row["temp"]), []).append(row["supply_ua"] * 1e-6)
            found["bias"][(name, row["temp"], row["vout"])] = row
    found["supply"] = {key: max(values) for key, values in found["supply"].items()}
    for entry in result["startup"]:
        found["startup"][(entry["variant"], entry["corner"], entry["temp"])] = entry
    return found


def pairs(engine: dict, bench: dict, group: str) -> list:
    """(key, engine spread, ngspice spread, difference) in % and pp at every point of the engine's group."""
    rows = []
    for key, amps in engine[group].items():
        if key not in bench[group]:
            raise ValueError(f"ngspice has no {group} figure at {key}")
        ours, theirs = float(spread(amps)), float(spread(bench[group][key]))
        rows.append((key, ours, theirs, ours - theirs))
    return rows


# the document

def pct(value: float) -> str:
    return f"{value:+.2f}"


def both(ours: float, theirs: float) -> str:
    return f"{pct(ours)} / {pct(theirs)}"


def document(engine: dict, bench: dict, plan: dict, run: str) -> tuple:
    """The text of doc/reference_study.rst and the list of failed agreements."""
    names = [name for name, _, _ in corners()]
    untrimmed = pairs(engine, bench, "untrimmed")
    trimmed = pairs(engine, bench, "trimmed")
    failures = [f"untrimmed {key}: engine {ours:+.2f} %, ngspice {theirs:+.2f} %"
                for key, ours, theirs, gap in untrimmed if abs(gap) > AGREEMENT_PP]
    failures += [f"trimmed {key}: engine {ours:+.2f} %, ngspice {theirs:+.2f} %"
                 for key, ours, theirs, gap in trimmed if abs(gap) > AGREEMENT_PP]

    lines = ["Reference corner study", "======================", "",
             "This file is generated by ``make study`` (gotbias/sizing/study.py) from the engine and from ngspice "
             "runs of the netlists that ``make netlist`` builds from xschem/fbdac_ref.sch, xschem/fbdac_dist.sch and "
             "xschem/fbdac_unit.sch. Change the design or the engine and run it again rather than edit this file.", "",
             f"Every table below was made by one run: {run}", "",
             "Design", "------", "",
             "The reference sums two currents into one output that sinks from the reference branch of the "
             "distribution (pin IREF). A beta multiplier of nmos devices in weak inversion (N1 and N2, eight times "
             "the fingers) puts its gate-source voltage difference across R1, which gives a PTAT current. Its pmos "
             "mirror and its nmos pair are cascoded, with the cascode lines vcp and vcn from a diode over a "
             "resistor each. A CTAT branch holds the source-gate voltage of a pmos in weak inversion (Q) across "
             "R2, with a pmos follower (MF) and an nmos mirror (ND, NM) closing its loop. Copies of both loop "
             "currents (NOP, NOC) meet in one node whose voltage a regulated cascode (NR, PR, NCAS) holds, so the "
             "output current does not follow the supply. R1 and R2 share the 7-bit trim: each has seven "
             "binary segments, shorted by nmos (R1) or pmos (R2) switches, so one code scales both currents and the "
             "cancellation of their temperature slopes holds at every code. Each loop has its own start-up: a "
             "narrow pmos pulls a start-up node high while a copy of the loop current is absent, and that node "
             "turns on a device that pulls the pmos gate line of the loop down.", "",
             *list_table(["figure", "value"], [[key, value] for key, value in plan.items()])]

    # untrimmed
    columns = [(temp, vdd) for temp in tables.TEMPS for vdd in SUPPLIES]
    lines += ["Untrimmed spread", "----------------", "",
              f"Unit current at the nominal code against {TARGET_UA:g} uA, in %, engine / ngspice, vout 0.6 V.", ""]
    rows = []
    found = {key: (ours, theirs) for key, ours, theirs, _ in untrimmed}
    for name in names:
        rows.append([name] + [both(*found[(name, temp, vdd)]) for temp, vdd in columns])
    lines += list_table(["corner"] + [f"{temp} C, {vdd:g} V" for temp, vdd in columns], rows)
    ours = [value for _, value, _, _ in untrimmed]
    theirs = [value for _, _, value, _ in untrimmed]
    lines += [f"The engine spans {min(ours):+.2f} to {max(ours):+.2f} %, ngspice {min(theirs):+.2f} to "
              f"{max(theirs):+.2f} %. The largest difference is "
              f"{max(abs(gap) for *_, gap in untrimmed):.2f} percentage points.", ""]

    # trim
    lines += ["Trim", "----", "",
              f"The code that the benches' search finds at {TRIM_TEMP:g} C, {TRIM_VDD:g} V and vout 0.6 V, and the "
              "reference current over the codes at that point from the engine: its range against the nominal "
              "code, and the least and largest step from one code to the next. Every step is positive, so "
              "the trim is monotonic, where the last column says so.", ""]
    rows = []
    nominal = plan_code(plan)
    for name in names:
        curve = engine["curves"][name]["reference"]
        step = steps(curve)
        rows.append([name, engine["codes"][name], bench["codes"][name], pct(100 * (curve[0] / curve[nominal] - 1)),
                     pct(100 * (curve[-1] / curve[nominal] - 1)), f"{step.min():.3f}", f"{step.max():.3f}",
                     "yes" if (step > 0).all() else "no"])
    lines += list_table(["corner", "code, engine", "code, ngspice", "code 0 (%)", "code 127 (%)", "least step (%)",
                    "largest step (%)", "monotonic"], rows)

    # trimmed
    lines += ["Trimmed spread", "--------------", "",
              "Unit current with each corner's code held, over -40, 27 and 85 C, 1.08 and 1.32 V and vout 0.45 "
              "and 0.75 V, against 20 uA, in %, engine / ngspice. The limit after trim is +-12 %.", ""]
    rows = []
    for name in names:
        own = [(key, ours, theirs, gap) for key, ours, theirs, gap in trimmed if key[0] == name]
        low = min(own, key=lambda row: row[1])
        high = max(own, key=lambda row: row[1])
        rows.append([name, both(low[1], low[2]), both(high[1], high[2]),
                     f"{max(abs(row[3]) for row in own):.2f}"])
    lines += list_table(["corner", "least", "greatest", "largest difference (pp)"], rows)
    ours = [value for _, value, _, _ in trimmed]
    theirs = [value for _, _, value, _ in trimmed]
    lines += [f"After trim the engine spans {min(ours):+.2f} to {max(ours):+.2f} % and ngspice {min(theirs):+.2f} "
              f"to {max(theirs):+.2f} %.", ""]

    # agreement
    lines += ["Agreement", "---------", "",
              f"The engine and ngspice must agree within {AGREEMENT_PP:g} percentage points at each of the "
              f"{len(untrimmed)} untrimmed and {len(trimmed)} trimmed points.", ""]
    lines += (["Every point agrees.", ""] if not failures else
              ["These points disagree:", ""] + [f"- {failure}" for failure in failures] + [""])

    # supply
    lines += ["Supply current", "--------------", "",
              "Current from VDD at 1.32 V of the reference, the distribution and its vmid branch, the units' own "
              "current excluded, in uA, the greatest over temperature, engine / ngspice. The limit is 150 uA.", ""]
    rows = []
    for name in names:
        ours = max(value for key, value in engine["supply"].items() if key[0] == name) * 1e6
        theirs = max(value for key, value in bench["supply"].items() if key[0] == name) * 1e6
        rows.append([name, f"{ours:.1f} / {theirs:.1f}"])
    lines += list_table(["corner", "supply current (uA)"], rows)
    vmid = [row["vmid_v"] for row in bench["bias"].values()]
    lines += [f"The vmid branch, one mirror finger into an rppd, holds the drain loop's input at {min(vmid):.3f} to "
              f"{max(vmid):.3f} V at 1.32 V over the corners and temperatures in ngspice, where the engine takes "
              "0.6 V.", ""]

    # line
    lines += ["Line sensitivity", "----------------", "",
              "Change of the current from 1.08 to 1.32 V at tt with the code held, in %/V: the reference's own "
              "output from the engine, and the unit current at each vout, engine / ngspice. The reference is "
              "allowed 1.5 %/V of the unit's 3 %/V.", ""]
    rows = []
    for temp in tables.TEMPS:
        entry = engine["line"][temp]
        cells = [f"{entry['reference']:.2f}"]
        for vout in VOUT:
            low = bench["trimmed"][("tt", temp, min(VDD), vout)]
            high = bench["trimmed"][("tt", temp, max(VDD), vout)]
            cells.append(f"{entry[vout]:.2f} / {100 * (high - low) / (low * (max(VDD) - min(VDD))):.2f}")
        rows.append([f"{temp}"] + cells)
    lines += list_table(["temperature (C)", "reference (%/V)"] + [f"unit, vout {vout:g} V (%/V)" for vout in VOUT], rows)

    # sigma
    sigma = engine["sigma"]
    quantisation = plan_step(engine) / np.sqrt(12)
    lines += ["Sigma after trim", "----------------", "",
              "Sigma over mean of a unit current at tt and 1.08 V, in %, from the engine's sensitivities. The "
              "unit's own part, less the bank mean that the trim removes, and the distribution's shared part are those of "
              "doc/engine_report.rst. The "
              "reference's part is the spread of its output from the threshold and current-factor mismatch of "
              "every device in its current paths; the trim at 27 C removes it there and leaves at the other "
              "temperatures the change of each sensitivity from 27 C. The quantisation is the step at the nominal "
              "code over sqrt(12). The rppd mismatch is not in these figures.", ""]
    rows = []
    for index, temp in enumerate(sigma["temps"]):
        budget = next(row for row in engine["budget"] if row["temp"] == temp)
        own = budget["own"] * np.sqrt(7 / 8)
        total = np.sqrt(own ** 2 + budget["residual"] ** 2 + sigma["trimmed"][index] ** 2 + quantisation ** 2)
        rows.append([f"{temp}", f"{own:.3f}", f"{budget['residual']:.3f}",
                     f"{sigma['untrimmed'][index]:.3f}", f"{sigma['trimmed'][index]:.3f}", f"{quantisation:.3f}",
                     f"{total:.3f}"])
    lines += list_table(["temperature (C)", "unit's own", "distribution, after trim", "reference, untrimmed",
                    "reference, after trim", "quantisation", "total after trim"], rows)
    largest = sorted(sigma["devices"].items(), key=lambda item: -item[1])[:5]
    lines += ["The reference devices that add most before trim at 27 C: "
              + ", ".join(f"{name.upper()} {value:.3f} %" for name, value in largest) + ".", ""]

    # start-up
    lines += startup_section(engine, bench)

    # open points
    lines += open_points(engine, bench, rows_total=rows)

    # headroom
    lines += ["Headroom", "--------", "",
              "Drain-source voltage less the saturation voltage of the table, in V, the least over the rppd "
              "corners, from the engine. A negative figure is a device out of saturation.", ""]
    devices = list(next(iter(engine["headroom"].values())))
    lines += list_table(["device"] + list(engine["headroom"]),
                   [[name.upper()] + [f"{engine['headroom'][label][name]:+.3f}" for label in engine["headroom"]]
                    for name in devices])
    return "\n".join(lines), failures


def open_points(engine: dict, bench: dict, rows_total: list) -> list:
    """What the study leaves open, each with its figure."""
    lines = ["Open points", "-----------", ""]
    worst = max(rows_total, key=lambda row: float(row[-1]))
    without = float(np.sqrt(sum(float(worst[index]) ** 2 for index in (1, 2, 5))))
    lines += [f"- The total sigma after trim reaches {worst[-1]} % at {worst[0]} C. At tt it is under the 0.5 % of the "
              "sigma rows, but above the 0.34 % that the plan sets for them. At ff and -40 C a 40-run Monte Carlo "
              "of the schematics has failed the sigma rows. Without the reference the unit's own part, the "
              f"distribution and the quantisation come to {without:.3f} % there."]
    hot = engine["headroom"]["ff 85 C 1.32 V"]
    short = sorted(name.upper() for name, margin in hot.items() if margin < 0)
    if short:
        lines += [f"- At ff, 85 C and 1.32 V {', '.join(short)} are out of saturation by the tables' saturation "
                  "voltage. The cascode lines vcn and vcp come from diodes over resistors, which do not follow the "
                  "weak-inversion loop devices down as far as their gate voltages fall there."]
    starts = [row for key, row in bench["startup"].items() if key[0] == "startup_min_width"]
    if all(row["reached_pct"] >= 90 for row in starts):
        slow = max(starts, key=lambda row: row["rise_90_us"])
        lines += [f"- The start-up devices at the least width still start the reference at every corner and "
                  f"temperature, at the latest in {slow['rise_90_us']:.2f} us ({slow['corner']}, {slow['temp']} C), "
                  "so the start-up row cannot catch the fault startup_min_width. The engine predicts it, since a "
                  "0.15 um device still injects microamperes."]
    settled = [row for key, row in bench["startup"].items() if key[0] == "design"]
    ringing = sorted((row for row in settled if swing_pct(row) > SWING_PCT), key=lambda row: -swing_pct(row))
    if ringing:
        lines += [f"- The unit current still swings by more than {SWING_PCT:g} % of its forced-on value from 10 to "
                  "12 us at " + ", ".join(f"{row['corner']}, {row['temp']} C ({swing_pct(row):.2f} %)"
                                          for row in ringing) + ". The runs end at 12 us, so they do not tell a "
                  "slow settling from a ringing drain loop."]
    off = max(settled, key=lambda row: abs(row["current_10us_ua"] / row["forced_ua"] - 1))
    lines += [f"- At 10 us the unit current is still "
              f"{100 * abs(off['current_10us_ua'] / off['forced_ua'] - 1):.2f} % from its forced-on value at "
              f"{off['corner']}, {off['temp']} C. The settling after the 90 % point was not traced further."]
    return lines + [""]


def plan_code(plan: dict) -> int:
    return int(plan["nominal trim code"])


def plan_step(engine: dict) -> float:
    curve = engine["curves"]["tt"]["reference"]
    code = search(engine["curves"]["tt"]["unit"])
    return 100 * (curve[min(code + 1, CODES - 1)] / curve[code] - 1)


def swing_pct(row: dict) -> float:
    """Greatest less least unit current from 10 to 12 us, in % of the forced-on value."""
    return 100 * (row["greatest_10_12us_ua"] - row["least_10_12us_ua"]) / row["forced_ua"]


def startup_section(engine: dict, bench: dict) -> list:
    names = [name for name, _, _ in corners()]
    lines = ["Start-up", "--------", "",
             "VDD rises from 0 to 1.08 V in 1 us with every node at zero, with the code that the corner's search "
             "found held. ngspice reads the unit current at 10 us "
             "against its value from an operating point at 1.08 V, the time at which it first reaches 90 % "
             "of that value, and its least and greatest value from 10 to 12 us, whose difference shows a current "
             "that has not settled. The engine gives the current that each start-up device injects with its loop at zero "
             "and the time it takes to move the gate line of its loop to its running voltage, and, with the "
             "loops running, the pull-up current against what the sense device takes. The fault "
             "startup_min_width shrinks both start-up devices to 0.15 um and one finger.", ""]
    rows = []
    for variant in ("design", "startup_min_width"):
        predicted = [row for row in engine["startup"] if row["variant"] == variant]
        slowest = max(predicted, key=lambda row: row["time_us"])
        weakest = min(predicted, key=lambda row: row["inject_ua"])
        simulated = [bench["startup"][(variant, name, temp)] for name in names for temp in tables.TEMPS]
        least = min(simulated, key=lambda row: row["reached_pct"])
        rises = [row for row in simulated if row["rise_90_us"] is not None]
        slow = max(rises, key=lambda row: row["rise_90_us"]) if rises else None
        swing = max(simulated, key=lambda row: row["greatest_10_12us_ua"] - row["least_10_12us_ua"])
        rows.append([variant, f"{weakest['inject_ua']:.2f} ({weakest['loop']}, {weakest['corner']}, {weakest['temp']} C)",
                     f"{slowest['time_us']:.3f} ({slowest['loop']}, {slowest['corner']}, {slowest['temp']} C)",
                     f"{least['reached_pct']:.1f} ({least['corner']}, {least['temp']} C)",
                     "never" if slow is None else f"{slow['rise_90_us']:.2f} ({slow['corner']}, {slow['temp']} C)",
                     f"{sum(row['reached_pct'] >= 90 for row in simulated)} of {len(simulated)}",
                     f"{swing_pct(swing):.2f} ({swing['corner']}, {swing['temp']} C)"])
    lines += list_table(["variant", "least injection (uA)", "slowest line (us)", "least share at 10 us (%)",
                    "slowest 90 % (us)", "points at 90 % by 10 us", "greatest swing from 10 to 12 us (%)"], rows)
    loops = []
    for loop in ("ptat", "ctat"):
        own = [row for row in engine["startup"] if row["loop"] == loop]
        design = [row for row in own if row["variant"] == "design"]
        shrunk = [row for row in own if row["variant"] == "startup_min_width"]
        held = [row for row in own if row["variant"] == "running"]
        loops.append([loop, f"{min(row['inject_ua'] for row in design):.2f}",
                      f"{max(row['time_us'] for row in design):.3f}",
                      f"{min(row['inject_ua'] for row in shrunk):.2f}", f"{max(row['time_us'] for row in shrunk):.3f}",
                      f"{min(row['sense_ua'] / row['pullup_ua'] for row in held):.1f}"])
    lines += ["The engine's figures of each loop over every corner and temperature at 1.08 V:", ""]
    lines += list_table(["loop", "least injection (uA)", "slowest line (us)", "least injection at 0.15 um (uA)",
                    "slowest line at 0.15 um (us)", "least sense over pull-up"], loops)
    running = [row for row in engine["startup"] if row["variant"] == "running"]
    worst = max(running, key=lambda row: row["pullup_ua"] / row["sense_ua"])
    measured = max(((key, row[f"pullup{k}_na"]) for key, row in bench["bias"].items() for k in (1, 2)),
                   key=lambda item: item[1])
    estimate = max(row["pullup_ua"] for row in running)
    lines += [f"With the loops running at 1.08 V, the engine puts a pull-up at up to {estimate:.3f} uA and its "
              f"sense device at no less than {worst['sense_ua'] / worst['pullup_ua']:.1f} times that "
              f"({worst['loop']}, {worst['corner']}, {worst['temp']} C). The engine's pull-up is a 5 um finger of "
              f"10 um from the tables scaled to 0.15 by 40 um, and it runs low: ngspice measures up to "
              f"{measured[1] / 1e3:.3f} uA at 1.32 V ({measured[0][0]}, {measured[0][1]} C), "
              f"{measured[1] / 1e3 / estimate:.1f} times the engine's largest figure. The start-up nodes "
              "sit at "
              f"{1e3 * max(max(row['w1_v'], row['w2_v']) for row in bench['bias'].values()):.1f} mV at most in "
              "ngspice, so the start-up devices are off.", ""]
    settled = [row for key, row in bench["startup"].items() if key[0] == "design"]
    off = max(settled, key=lambda row: abs(row["current_10us_ua"] / row["forced_ua"] - 1))
    lines += [f"The design's unit current at 10 us differs from its forced-on value by at most "
              f"{100 * abs(off['current_10us_ua'] / off['forced_ua'] - 1):.2f} % ({off['corner']}, {off['temp']} C).",
              ""]
    return lines


def digest(path: Path, comments: bool = True) -> str:
    """Leading digits of the SHA-256 of a file; without comments, its lines that start with '*' are left
    out, because xschem writes the schematic's absolute path into one."""
    text = Path(path).read_text()
    if not comments:
        text = "\n".join(line for line in text.splitlines() if not line.startswith("*"))
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="gotbias study", description="corner study of the trimmed reference")
    parser.add_argument("--sizes", type=Path, default=sizes_file.SIZES)
    parser.add_argument("--netlists", type=Path, default=reference_bench.NETLISTS)
    parser.add_argument("--folder", type=Path, default=reference_bench.FOLDER)
    parser.add_argument("--out", type=Path, default=DOCUMENT)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        design = sizes_file.read(args.sizes)
        trimmed, code = sizes_file.read_reference(args.sizes)
        files = reference_bench.netlists(args.netlists)
        files.check()
        workers.start(args.workers)
        try:
            engine = engine_figures(design, trimmed, code)
        finally:
            workers.stop()
        result = reference_bench.run(files, args.folder, args.workers, code)
        bench = bench_figures(result)
        r1 = resistors.resistance(trimmed.r1, resistors.SHEET_OHM["typ"], 27.0)
        plan = {"nominal trim code": code,
                "R1 at the nominal code, typ, 27 C (kohm)": f"{chain_ohms(trimmed, code)[0] / 1e3:.2f}",
                "R2 at the nominal code, typ, 27 C (kohm)": f"{chain_ohms(trimmed, code)[1] / 1e3:.2f}",
                "fixed part of R1 (kohm)": f"{float(r1) / 1e3:.2f}",
                "least segment of R1 and R2 (ohm)": f"{float(resistors.resistance(trimmed.r1_segments[0], 260.0, 27.0)):.0f}"
                                                    f" and {float(resistors.resistance(trimmed.r2_segments[0], 260.0, 27.0)):.0f}"}
        run = (f"``make study`` on design/fbdac.sizes.toml (SHA-256 {digest(args.sizes)}), the engine's figures "
               f"from gotbias/sizing, and {len(result['dc'])} dc and {len(result['startup'])} start-up runs of "
               f"gotbias/reference_bench.py in ngspice on the netlists fbdac_ref, fbdac_dist and fbdac_unit (SHA-256 "
               f"without comment lines {digest(files.ref, False)}, {digest(files.dist, False)} and "
               f"{digest(files.unit, False)}).")
        text, failures = document(engine, bench, plan, run)
    except (SizingError, lookup.QueryError, lookup.TableError, mismatch.MismatchError, sizes.SizesError,
            reference_bench.BenchError, spice.SpiceError, kit.KitError, ValueError, KeyError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"study: wrote {args.out}")
    for failure in failures:
        print(f"study: engine and ngspice disagree, {failure}", file=sys.stderr)
    return 1 if failures else 0


def chain_ohms(trimmed: Reference, code: int) -> tuple:
    found = evaluate(trimmed, [reference.NOMINAL], code)
    return float(found["r1"][0]), float(found["r2"][0])
