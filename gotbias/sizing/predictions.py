import math
from dataclasses import replace
from functools import partial
from pathlib import Path

from gotbias import tables
from gotbias.sizing import distribution, matching
from gotbias.sizing.checks import ROUT_LIMIT_MOHM, Row, rows, worst
from gotbias.sizing.conditions import CURRENT_SPREAD, LIMITS, VDD, VDD_NOMINAL, VMID, VOUT, Case, mos_corners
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
    points = dict(zip(tables.TEMPS, distribution.chains_of(design, listed)))
    reference = points[27]
    fingers = distribution.MIRROR_FINGERS
    found = []
    for temp, point in points.items():
        own = matching.own_sigma(design.ms, point.unit["ms"].gm_id)

        # untrimmed shared parts: master source, and the ratio of the pmos master and reference outputs
        master_vt, master_beta = matching.sigma_parts(design.master_ms, point.master_ms.gm_id)
        pmos_gm_id = point.pmos["master pmos"].gm_id
        spread = math.sqrt(1 / fingers["master"] + 1 / fingers["reference"])
        pmos_vt, pmos_beta = (part * spread for part in matching.sigma_parts(design.mirror, pmos_gm_id))
        shared = math.sqrt(master_vt ** 2 + master_beta ** 2 + pmos_vt ** 2 + pmos_beta ** 2)

        # the trim at 27 C cancels the shared error; the threshold part returns as gm/ID moves
        master_back = master_vt * abs(1 - reference.master_ms.gm_id / point.master_ms.gm_id)
        pmos_back = pmos_vt * abs(1 - reference.pmos["master pmos"].gm_id / pmos_gm_id)
        residual = math.hypot(master_back, pmos_back)
        quantisation = matching.TRIM_STEP_PCT / math.sqrt(12)
        total = math.sqrt(own ** 2 * 7 / 8 + residual ** 2 + quantisation ** 2)
        found.append({"temp": temp, "own": own, "shared": shared, "residual": residual,
                      "quantisation": quantisation, "total": total})
    return found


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


def predict(design: Design, corner: str, temp: float, vout: float, vdd: float = VDD_NOMINAL) -> dict:
    """Unit current (uA), rout (Mohm), the unit's own sigma over mean (%), VBC (V) and the
    distribution's supply current (uA) at one point."""
    point = distribution.chain_at(design, Case(corner, temp, vdd, vout))
    return {
        "current_ua": point.unit["current"] * 1e6,
        "rout_mohm": point.unit["rout"] / 1e6,
        "sigma_pct": matching.own_sigma(design.ms, point.unit["ms"].gm_id),
        "vbc_v": point.vbc,
        "supply_ua": distribution.supply_current(point) * 1e6,
    }
