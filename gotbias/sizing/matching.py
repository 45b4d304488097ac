import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from gotbias import lookup, mismatch
from gotbias.sizing.devices import MIRROR_FINGERS, TABLE, Design, Device, Op, widened

# the unit's own share of the matching budget, and the specification's limit
OWN_SIGMA_PCT = 0.35
SIGMA_LIMIT_PCT = 0.5

# 7-bit trim over about +-23 %
TRIM_STEP_PCT = 46.0 / 127

# nodes held by a supply or an ideal source, ground to small signals
FIXED = ("0", "vdd", "vmid", "vout")
OUTPUT = "unit swapper"


_coefficients = {}


def coefficients(kind: str, folder: Path = None) -> dict:
    file = Path(folder or lookup.FOLDER) / "mismatch.csv"
    if file not in _coefficients:
        _coefficients[file] = mismatch.read(file)
    return _coefficients[file][TABLE[kind]]


def deviations(device: Device) -> tuple:
    """Sigma of the threshold (V) and of the current factor (fraction) of one device.

    Both follow Pelgrom's law on the gate area. The threshold also moves with the drawn length by
    its roll-off, which near the minimum length is of the size of the area term of a 20 um wide device.
    """
    value = coefficients(device.kind)
    root = math.sqrt(device.area)
    length = mismatch.roll_off(device.kind, device.l) * value["dl_nm"]
    return math.hypot(value["avt_mv_um"] / root, length) * 1e-3, value["abeta_pct_um"] * 1e-2 / root


def sigma_parts(device: Device, gm_id: float) -> tuple:
    """Threshold and current-factor parts of sigma(I)/I in % of a saturated source alone."""
    vt, beta = deviations(device)
    return gm_id * vt * 100, beta * 100


def source_sigma(device: Device, gm_id: float) -> float:
    return math.hypot(*sigma_parts(device, gm_id))


@dataclass(frozen=True)
class Element:
    """One device in the small-signal network, with its point and its terminals."""
    name: str
    device: Device
    point: Op
    drain: str
    gate: str
    source: str
    part: str = "shared"

    @property
    def bulk(self) -> str:
        return "vdd" if self.device.kind == "pmos" else "0"

    def terms(self) -> tuple:
        # drain current = gm (vg - vs) + gds (vd - vs) + gmb (vb - vs) for either kind, on magnitudes
        gm, gds, gmb = (np.atleast_1d(np.asarray(value, dtype=float))
                        for value in (self.point.gm, self.point.gds, self.point.gmb))
        return ((self.gate, gm), (self.drain, gds), (self.bulk, gmb), (self.source, -(gm + gds + gmb)))


def share(point: Op, fraction: float) -> Op:
    """The point of one of several equal devices in parallel."""
    return replace(point, id=point.id * fraction, gm=point.gm * fraction, gds=point.gds * fraction,
                   gmb=point.gmb * fraction)


def sensitivities(elements: list, output: str = OUTPUT) -> np.ndarray:
    """Change of the output element's drain current for a unit current source across each element, at every case.

    Each element's own error is a current from drain to source beside it; the nodes that are not fixed
    move by the network's small-signal solution, solved once by its adjoint.
    """
    nodes = sorted({node for element in elements for node in (element.drain, element.gate, element.source,
                                                                element.bulk)} - set(FIXED))
    index = {node: position for position, node in enumerate(nodes)}
    names = [element.name for element in elements]
    if len(set(names)) != len(names):
        raise ValueError("two elements of the network share a name")
    count = max(len(np.atleast_1d(np.asarray(getattr(element.point, name)))) for element in elements
                for name in ("id", "gm", "gds", "gmb"))
    conductance = np.zeros((count, len(nodes), len(nodes)))
    incidence = np.zeros((len(nodes), len(elements)))
    for column, element in enumerate(elements):
        for row_node, sign in ((element.drain, 1.0), (element.source, -1.0)):
            if row_node not in index:
                continue
            incidence[index[row_node], column] += sign
            for node, value in element.terms():
                if node in index:
                    conductance[:, index[row_node], index[node]] += sign * value

    if output not in names:
        raise ValueError(f"no element named {output!r} in the network")
    probe = elements[names.index(output)]
    reading = np.zeros((count, len(nodes)))
    for node, value in probe.terms():
        if node in index:
            reading[:, index[node]] += value
    direct = np.zeros(len(elements))
    direct[names.index(output)] = 1.0

    # output = reading . v + direct . e with conductance . v + incidence . e = 0
    adjoint = np.linalg.solve(np.transpose(conductance, (0, 2, 1)), reading[..., None])[..., 0]
    return direct[None, :] - adjoint @ incidence


@dataclass(frozen=True)
class Spread:
    """Relative change of the unit current per volt of threshold and per unit of current factor of each element."""
    elements: list
    threshold: np.ndarray
    factor: np.ndarray

    def element_pct(self, at: int = None) -> np.ndarray:
        """Sigma over mean in % that each element adds, one row a case; with at, what a trim at case at leaves."""
        threshold, factor = self.threshold, self.factor
        if at is not None:
            threshold, factor = threshold - threshold[at], factor - factor[at]
        sigmas = np.array([deviations(element.device) for element in self.elements]).reshape(-1, 2)
        return 100 * np.hypot(threshold * sigmas[:, 0], factor * sigmas[:, 1])

    def sigma_pct(self, part: str, at: int = None) -> np.ndarray:
        chosen = [column for column, element in enumerate(self.elements) if element.part == part]
        return np.sqrt((self.element_pct(at)[:, chosen] ** 2).sum(axis=1))

    def trimmed_pct(self, part: str, at: int) -> np.ndarray:
        """Sigma of the part that a trim at case at leaves at every case."""
        return self.sigma_pct(part, at)


def spread(elements: list, output: str = OUTPUT) -> Spread:
    found = sensitivities(elements, output)
    probe = next(element for element in elements if element.name == output)
    amps = np.atleast_1d(np.asarray(probe.point.id))
    gm = np.stack([np.broadcast_to(np.atleast_1d(np.asarray(element.point.gm)), (len(found),))
                   for element in elements], axis=1)
    currents = np.stack([np.broadcast_to(np.atleast_1d(np.asarray(element.point.id)), (len(found),))
                         for element in elements], axis=1)
    return Spread(elements, found * gm / amps[:, None], found * currents / amps[:, None])


def segments(name: str, device: Device, count: int, point: Op, drain: str, gate: str, part: str) -> list:
    finger = Device(device.kind, device.w / count, device.l, 1)
    return [Element(f"{name} segment {index}", finger, share(point, 1 / count), drain, gate, "0", part)
            for index in range(count)]


def unit_elements(design: Design, unit: dict) -> list:
    """The unit: every source segment, the cascode and the swapper that is on."""
    return segments("unit source", design.ms, design.segments, unit["ms"], "s", "vbn", "own") + [
        Element("unit cascode", design.mc, unit["mc"], "c", "vbc", "s", "own"),
        Element(OUTPUT, design.swapper, unit["swapper"], "vout", "vdd", "c", "own")]


def elements(design: Design, point) -> list:
    """The distribution fed by an ideal reference current, its drain loop and one unit, as a chain gives them."""
    bias, pmos, loop = point.pmos["bias"], point.pmos, point.loop
    mirror, cascode = design.mirror, design.mirror_cascode
    found = [
        Element("reference pmos", widened(mirror, MIRROR_FINGERS["reference"]), bias.source, "pref", "vbp", "vdd"),
        Element("reference cascode", widened(cascode, MIRROR_FINGERS["reference"]), bias.cascode, "vbp", "vbpc",
                "pref"),
        Element("bias diode", design.mirror_bias, bias.diode, "vbpc", "vbpc", "vdd"),
        Element("bias sink", design.mirror_sink, bias.sink, "vbpc", "vbn", "0"),
        Element("master pmos", widened(mirror, MIRROR_FINGERS["master"]), pmos["master pmos"], "pm", "vbp", "vdd"),
        Element("master pmos cascode", widened(cascode, MIRROR_FINGERS["master"]), pmos["master cascode"], "dm",
                "vbpc", "pm"),
        Element("vbc pmos", widened(mirror, design.vbc_fingers), pmos["vbc pmos"], "pv", "vbp", "vdd"),
        Element("vbc pmos cascode", widened(cascode, design.vbc_fingers), pmos["vbc cascode"], "vbc", "vbpc", "pv"),
        Element("tail pmos", widened(mirror, MIRROR_FINGERS["loop"]), loop["tail diode pmos"], "pt", "vbp", "vdd"),
        Element("tail pmos cascode", widened(cascode, MIRROR_FINGERS["loop"]), loop["tail diode cascode"], "vbt",
                "vbpc", "pt"),
    ]
    found += segments("master source", design.master_ms, design.segments, point.master_ms, "sm", "vbn", "shared")
    found += [
        Element("master cascode", design.master_mc, point.master_mc, "dm", "vbc", "sm"),
        Element("vbc diode", design.vbc, point.vbc_branch["diode"], "vbc", "vbc", "xv"),
        Element("vbc source", design.vbc_source, point.vbc_branch["source"], "xv", "vbc", "0"),
        Element("tail diode", design.tail_diode, loop["tail diode"], "vbt", "vbt", "0"),
        Element("tail", design.tail, loop["tail"], "tail", "vbt", "0"),
        Element("pair 1", design.pair, loop["pair"], "a1", "dm", "tail"),
        Element("pair 2", design.pair, loop["pair"], "a2", "vmid", "tail"),
        Element("load 1", design.load, loop["load"], "a1", "a1", "vdd"),
        Element("load 2", design.load, loop["load"], "a2", "a2", "vdd"),
        Element("output pmos", design.load, loop["output pmos"], "vbn", "a1", "vdd"),
        Element("mirror pmos", design.load, loop["mirror pmos"], "n1", "a2", "vdd"),
        Element("mirror diode", design.loop_mirror, loop["mirror diode"], "n1", "n1", "0"),
        Element("output nmos", design.loop_mirror, loop["output nmos"], "vbn", "n1", "0"),
    ]
    return found + unit_elements(design, point.unit)


def chain_spread(design: Design, points: list) -> Spread:
    """Spread of the unit current over the chains of several cases, one row a case."""
    listed = [elements(design, point) for point in points]
    merged = []
    for column, first in enumerate(listed[0]):
        values = {name: np.array([getattr(found[column].point, name) for found in listed], dtype=float)
                  for name in ("id", "gm", "gds", "gmb", "vdsat", "vgs", "vds", "vsb")}
        merged.append(replace(first, point=Op(**values)))
    return spread(merged)
