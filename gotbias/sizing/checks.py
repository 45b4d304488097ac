from dataclasses import dataclass
from pathlib import Path

from gotbias import tables
from gotbias.sizing import distribution
from gotbias.sizing.conditions import LIMITS, SCALES, VDD, VOUT, Case, corners
from gotbias.sizing.devices import Design
from gotbias.sizing.unit import DROP_TARGET_MV

MARGIN_V = 0.01
ROUT_TARGET = 1.25
ROUT_LIMIT_MOHM = 2.0

SATURATION = ("master pmos", "master cascode", "vbc pmos", "vbc cascode", "tail diode pmos",
              "tail diode cascode", "tail", "pair", "output pmos", "output nmos")


@dataclass(frozen=True)
class Row:
    item: str
    case: str
    value: float
    bound: float
    sense: str

    @property
    def slack(self) -> float:
        return self.value - self.bound if self.sense == "min" else self.bound - self.value

    @property
    def ok(self) -> bool:
        return self.slack >= 0


def cases(limits: Path = LIMITS, scales=SCALES) -> list:
    """(corner name, Case) over the locked corners, temperatures, supplies, outputs and current scales."""
    return [(name, Case(process, temp, vdd, vout, scale))
            for name, process, _ in corners(limits) for temp in tables.TEMPS
            for vdd in VDD for vout in VOUT for scale in scales]


def case_rows(point: distribution.Chain, name: str) -> list:
    """The checked figures of one case, whose chain is point and whose corner is called name."""
    case = point.case
    label = f"{name} {case.temp:g} C {case.vdd:g} V vout {case.vout:g} V current x{case.scale:g}"

    def margin(item, value):
        return Row(item, label, value, MARGIN_V, "min")
    found = [
        margin("unit MS margin (V)", point.unit["ms"].margin),
        margin("unit MC margin (V)", point.unit["mc"].margin),
        margin("master MS margin (V)", point.master_ms.margin),
        margin("master MC margin (V)", point.master_mc.margin),
        Row("rout (Mohm)", label, point.unit["rout"] / 1e6, ROUT_TARGET * ROUT_LIMIT_MOHM, "min"),
    ]
    for item in SATURATION:
        source = point.pmos if item in point.pmos else point.loop
        found.append(margin(f"{item} margin (V)", source[item].margin))
    if case.vout == min(VOUT) and case.scale == 1.0:
        found.append(Row("swapper drop (mV)", label, point.unit["drop"] * 1e3, DROP_TARGET_MV, "max"))
    return found


def rows(design: Design, limits: Path = LIMITS, scales=SCALES) -> list:
    """Every checked figure at every case; the rppd corner leaves the unit and distribution alone."""
    listed = cases(limits, scales)
    distinct = list(dict.fromkeys(case for _, case in listed))
    memo = dict(zip(distinct, distribution.chains_of(design, distinct)))
    found = []
    for name, case in listed:
        found += case_rows(memo[case], name)
    return found


def worst(found: list) -> list:
    """The row of least slack for every item, in the order the items first appear."""
    picked = {}
    for row in found:
        if row.item not in picked or row.slack < picked[row.item].slack:
            picked[row.item] = row
    return list(picked.values())


def check(design: Design, limits: Path = LIMITS) -> list:
    return worst(rows(design, limits))


def failures(checked: list) -> list:
    return [row for row in checked if not row.ok]
