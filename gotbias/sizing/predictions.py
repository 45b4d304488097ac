import math
from dataclasses import replace
from functools import partial
from pathlib import Path

from gotbias import tables
from gotbias.sizing import distribution, matching
from gotbias.sizing.checks import ROUT_LIMIT_MOHM, Row, rows, worst
from gotbias.sizing.conditions import CURRENT_SPREAD, LIMITS, VDD, VMID, VOUT, Case, mos_corners
from gotbias.sizing.devices import L_MIN, Design
from gotbias.sizing.workers import each

# a predicted fault figure this close to its limit is flagged
FAULT_FLAG = 0.2
SUPPLY_LIMIT_UA = 150.0


def flagged(value: float, limit: float) -> bool:
    return abs(value - limit) < FAULT_FLAG * limit


def budget(design: Design, vout: float = VMID, vdd: float = min(VDD)) -> list:
    """Sigma over mean of a unit after trim, by part, at each temperature of the sigma rows (typical)."""
    listed = [Case("tt", temp, vdd, vout) for temp in tables.TEMPS]
    found = matching.chain_spread(design, distribution.chains_of(design, listed))
    own, shared = found.sigma_pct("own"), found.sigma_pct("shared")

    # the trim at 27 C cancels the shared error there; what it leaves elsewhere is the change of each sensitivity
    residual = found.trimmed_pct("shared", tables.TEMPS.index(27))
    quantisation = matching.TRIM_STEP_PCT / math.sqrt(12)
    table = []
    for index, temp in enumerate(tables.TEMPS):
        total = math.sqrt(own[index] ** 2 * 7 / 8 + residual[index] ** 2 + quantisation ** 2)
        table.append({"temp": temp, "own": float(own[index]), "shared": float(shared[index]),
                     "residual": float(residual[index]), "quantisation": quantisation, "total": total})
    return table


def shares(design: Design, vout: float = VMID, vdd: float = min(VDD), temp: float = 27) -> list:
    """(device, part, sigma over mean in %) of every device at tt, largest first, the segments of a source together."""
    found = matching.chain_spread(design, distribution.chains_of(design, [Case("tt", temp, vdd, vout)]))
    variance, parts, counts = {}, {}, {}
    for element, value in zip(found.elements, found.element_pct()[0]):
        name = element.name.split(" segment ")[0]
        variance[name] = variance.get(name, 0.0) + float(value) ** 2
        parts[name] = element.part
        counts[name] = counts.get(name, 0) + 1
    listed = [(name if counts[name] == 1 else f"{name} ({counts[name]} segments)", parts[name], math.sqrt(value))
              for name, value in variance.items()]
    return sorted(listed, key=lambda entry: -entry[2])


def quartered(design: Design) -> Design:
    ms = replace(design.ms, w=design.ms.w / 2, l=design.ms.l / 2)
    return replace(design, ms=ms)


def cascode_at_minimum(design: Design) -> Design:
    return replace(design, mc=replace(design.mc, l=L_MIN))


def faults(design: Design, limits: Path = LIMITS) -> list:
    """Predicted figure of each simulated fault of the sizes file, beside its nominal one."""
    def least_rout(trial):
        return worst([row for row in rows(trial, limits, scales=(1.0,)) if row.item == "rout (Mohm)"])[0]
    nominal_rout = least_rout(design)
    fault_rout = least_rout(cascode_at_minimum(design))
    nominal_sigma = max(row["total"] for row in budget(design))
    fault_sigma = max(row["total"] for row in budget(quartered(design)))
    return [
        {"fault": "cascode_l_min", "figure": "least rout (Mohm)", "nominal": nominal_rout.value,
         "faulty": fault_rout.value, "limit": ROUT_LIMIT_MOHM, "sense": "min", "case": fault_rout.case},
        {"fault": "unit_area_quarter", "figure": "greatest unit sigma over mean after trim (%)",
         "nominal": nominal_sigma, "faulty": fault_sigma, "limit": matching.SIGMA_LIMIT_PCT, "sense": "max",
         "case": "tt, -40 to 85 C"},
    ]


def supply(design: Design) -> Row:
    """Current of the distribution from VDD at 1.32 V, the reference branch included, at the worst case."""
    listed = [Case(corner, temp, max(VDD), VMID, 1.0 + CURRENT_SPREAD)
              for corner in mos_corners() for temp in tables.TEMPS]
    found = [Row("distribution supply current (uA)", case.label(), distribution.supply_current(point) * 1e6,
                 SUPPLY_LIMIT_UA, "max")
             for case, point in zip(listed, distribution.chains_of(design, listed))]
    return worst(found)[0]


def hot_headroom(design: Design) -> list:
    """MS and MC margins beside an ideal VBC at 85 C, VDD 1.08 V, vout 0.45 V and the current high, at each corner."""
    listed = [Case(corner, max(tables.TEMPS), min(VDD), min(VOUT), 1.0 + CURRENT_SPREAD) for corner in mos_corners()]
    ideal = each(partial(distribution.ideal_margins, design), listed)
    points = distribution.chains_of(design, listed)
    return [{"corner": case.corner, "ideal": vbc, "equal": equal, "vdsat": vdsat, "vbc": point.vbc,
             "ms": point.unit["ms"].margin, "mc": point.unit["mc"].margin}
            for case, (vbc, equal, vdsat), point in zip(listed, ideal, points)]


def predict(design: Design, cases: list, sigma: bool = False) -> list:
    """At each case, whose scale carries the reference current: the unit's rout (Mohm), VBC, VBP and VBPC (V),
    and the source-drain voltage of the pmos outputs to the master, the VBC branch and the loop tail (V);
    with sigma, the unit's own and shared sigma over mean (%) as well."""
    found = []
    for point in distribution.chains_of(design, list(cases)):
        figures = {
            "rout_mohm": point.unit["rout"] / 1e6,
            "vbc_v": point.vbc,
            "vbp_v": point.pmos["bias"].vbp,
            "vbpc_v": point.pmos["bias"].vbpc,
            "master_vsd_v": point.pmos["master pmos"].vds,
            "vbc_vsd_v": point.pmos["vbc pmos"].vds,
            "tail_vsd_v": point.loop["tail diode pmos"].vds,
        }
        if sigma:
            spread = matching.chain_spread(design, [point])
            figures |= {"own_sigma_pct": float(spread.sigma_pct("own")[0]),
                        "shared_sigma_pct": float(spread.sigma_pct("shared")[0])}
        found.append(figures)
    return found
