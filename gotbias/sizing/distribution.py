from dataclasses import dataclass, replace
from functools import partial

import numpy as np
from scipy.optimize import minimize_scalar

from gotbias import tables
from gotbias.sizing import reference, resistors, unit
from gotbias.sizing.conditions import SCALES, VDD, VMID, VOUT, Batch, Case, SizingError, mos_corners
from gotbias.sizing.devices import (FINGER_UA, FINGER_W, L_MAX, L_MIN, MIRROR_FINGERS, Design, Device, Op, columns,
                                    current, diode, gate, grid, kept, op, settle, solve, widened)
from gotbias.sizing.workers import each

VBC_FINGERS = (3, 4)


# compensation of the drain loop, which carries no dc current: each pair device has a source resistor that
# cuts the amplifier's transconductance, and a Miller capacitor from the master drain to VBN splits the poles
# of the two. The two nodes sit only 0.13 to 0.25 V apart, too little to invert a MOS capacitor between them,
# so the Miller capacitor is two pmos capacitors in series, gates on the master drain and on VBN, channels
# and well on one node that an rppd holds at VDD. Each then sees 0.41 to 1.0 V of gate drive. The rppd is
# several times the reactance of the two capacitors at the loop's crossover, so that the common node follows
# the signal there. The source resistors drop half the tail current, so they are kept small enough for the
# tail to stay in saturation with the loop input at its lowest
DEGENERATION_OHM = 50e3
MILLER = Device("pmos", w=20.0, l=20.0, fingers=4)
MILLER_BIAS_OHM = 200e3
DEGENERATION = resistors.drawn(DEGENERATION_OHM)
MILLER_BIAS = resistors.drawn(MILLER_BIAS_OHM)

# the loop input: one mirror finger into this rppd holds VMID at typ and 27 C
VMID_RESISTOR = resistors.drawn(VMID / (FINGER_UA * 1e-6))

# the tail node is sought above this, where the tail passes enough current for the pair's gate to be found;
# a tail whose node lies lower ends here, out of saturation
TAIL_FLOOR_V = 0.02
TAIL_STEPS = 16
PAIR_FLOOR_V = 0.1

# operating targets at tt, 27 C
MIRROR_GM_ID = 11.0
MIRROR_CASCODE_GM_ID = 18.0
PAIR_GM_ID = 18.0
LOAD_GM_ID = 16.0
TAIL_GM_ID = 16.0
LOOP_MIRROR_GM_ID = 15.0


def item(value, index: int):
    if isinstance(value, Op):
        return value.item(index)
    if isinstance(value, dict):
        return {key: item(entry, index) for key, entry in value.items()}
    if isinstance(value, Mirror):
        return Mirror(vbp=float(value.vbp[index]), vbpc=float(value.vbpc[index]), sink=value.sink.item(index),
                      diode=value.diode.item(index), source=value.source.item(index),
                      cascode=value.cascode.item(index))
    return float(value[index])


@dataclass(frozen=True)
class Mirror:
    """Gate lines of the pmos mirror, and the points of the devices that set them."""
    vbp: np.ndarray
    vbpc: np.ndarray
    sink: Op
    diode: Op
    source: Op
    cascode: Op


@dataclass(frozen=True)
class Chain:
    """Every node of the distribution and one unit; a batch's Chain holds arrays, a case's holds numbers."""
    case: Case
    vbn: float
    vbc: float
    master_current: float
    vbc_current: float
    master_ms: Op
    master_mc: Op
    pmos: dict
    vbc_branch: dict
    loop: dict
    unit: dict


def pmos_branch(design: Design, batch: Batch, lines: Mirror, fingers: int, node, last: dict = None, key: str = None):
    """Current, mirror and cascode points of a pmos output of the given fingers into node.

    With last, the node between the devices starts from its value there under key, and is kept there.
    """
    source = widened(design.mirror, fingers)
    cascode = widened(design.mirror_cascode, fingers)
    vdd = batch.vdd
    floor = np.maximum(node, lines.vbpc) + 1e-3

    def balance(p):
        return (current(source, batch, vdd - lines.vbp, vdd - p, 0.0)
                - current(cascode, batch, p - lines.vbpc, p - node, vdd - p))

    def residual(p):
        upper = columns(source, batch, vdd - lines.vbp, vdd - p, 0.0, ("id", "gds"))
        lower = columns(cascode, batch, p - lines.vbpc, p - node, vdd - p, ("id", "gm", "gds", "gmb"))
        return upper["id"] - lower["id"], -upper["gds"] - lower["gm"] - lower["gds"] - lower["gmb"]

    def bracketed():
        return solve(balance, floor, vdd - 1e-4, f"pmos branch into {fingers} fingers", batch)
    p = warm(last, key, residual, floor, vdd - 1e-4, bracketed)
    upper = op(source, batch, vdd - lines.vbp, vdd - p, 0.0)
    lower = op(cascode, batch, p - lines.vbpc, p - node, vdd - p)
    return upper.id, upper, lower


def warm(last: dict, key: str, residual, low, high, bracketed):
    """A root by Newton steps from its value in last under key, or by bracketing where last has none; kept in last."""
    found = settle(residual, kept(last, key), low, high, bracketed)
    if last is not None:
        last[key] = found
    return found


def mirror_bias(design: Design, batch: Batch, vbn, last: dict = None) -> Mirror:
    """Gate lines of the pmos mirror: vbp from the reference branch, vbpc from its diode."""
    vdd = batch.vdd
    amps = reference.current(batch)
    source = widened(design.mirror, MIRROR_FINGERS["reference"])
    cascode = widened(design.mirror_cascode, MIRROR_FINGERS["reference"])

    # the sink on vbn and the pmos diode share one node; each pass starts from the last
    drop = diode(design.mirror_bias, batch, current(design.mirror_sink, batch, vbn, 0.5, 0.0),
                 start=kept(last, "bias diode"))
    for _ in range(3):
        sink = op(design.mirror_sink, batch, vbn, vdd - drop, 0.0)
        drop = diode(design.mirror_bias, batch, sink.id, start=drop)
    vbpc = vdd - drop

    # the reference branch is wide-swing: vbp sits on the cascode drain
    p = vdd - 0.2
    gate_drop, start = kept(last, "reference gate"), kept(last, "reference node")
    for _ in range(6):
        gate_drop = gate(source, batch, amps, vdd - p, 0.0, start=gate_drop)
        vbp = vdd - gate_drop
        floor = np.maximum(vbp, vbpc) + 1e-4

        def balance(x):
            return current(cascode, batch, x - vbpc, x - vbp, vdd - x) - amps

        def residual(x):
            found = columns(cascode, batch, x - vbpc, x - vbp, vdd - x, ("id", "gm", "gds", "gmb"))
            return found["id"] - amps, found["gm"] + found["gds"] + found["gmb"]

        def bracketed():
            return solve(balance, floor, vdd, "reference branch", batch)
        p = start = settle(residual, start, floor, vdd, bracketed)
    if last is not None:
        last.update({"bias diode": drop, "reference gate": gate_drop, "reference node": p})
    return Mirror(vbp=vbp, vbpc=vbpc, sink=sink, diode=op(design.mirror_bias, batch, drop, drop, 0.0),
                  source=op(source, batch, gate_drop, vdd - p, 0.0),
                  cascode=op(cascode, batch, p - vbpc, p - vbp, vdd - p))


def vbc_line(design: Design, batch: Batch, amps, last: dict = None) -> tuple:
    """VBC: a cascode-like diode on a source finger in triode whose gate is VBC too."""
    # the diode's voltage at each trial node starts from its voltage at the case's last trial
    held = np.array(last["vbc diode"]) if last is not None and "vbc diode" in last else np.full(len(batch), 0.5)

    def balance(x):
        held[:] = diode(design.vbc, batch, amps, x, start=held)
        return current(design.vbc_source, batch, x + held, x, 0.0) - amps

    # the diode's voltage rises with the node by its body effect, gmb / (gm + gds)
    def residual(x):
        held[:] = diode(design.vbc, batch, amps, x, start=held)
        diode_point = columns(design.vbc, batch, held, held, x, ("gm", "gds", "gmb"))
        finger = columns(design.vbc_source, batch, x + held, x, 0.0, ("id", "gm", "gds"))
        rise = diode_point["gmb"] / (diode_point["gm"] + diode_point["gds"])
        return finger["id"] - amps, finger["gm"] * (1 + rise) + finger["gds"]

    def bracketed():
        return solve(balance, 1e-3, 0.5, "vbc branch", batch)
    node = warm(last, "vbc node", residual, 1e-3, 0.5, bracketed)

    # a case whose root is found early goes on being evaluated while others search, so the warm start
    # of the trials has moved; the diode at the root starts from the last call's diode or is bracketed
    voltage = diode(design.vbc, batch, amps, node, start=kept(last, "vbc diode"))
    if last is not None:
        last["vbc diode"] = voltage
    return node + voltage, node


def master(design: Design, batch: Batch, vbc, amps, last: dict = None) -> tuple:
    """Master source and cascode with the drain held at VMID by its loop."""
    def balance(s):
        return current(design.master_mc, batch, vbc - s, VMID - s, s) - amps

    def residual(s):
        found = columns(design.master_mc, batch, vbc - s, VMID - s, s, ("id", "gm", "gds", "gmb"))
        return found["id"] - amps, -found["gm"] - found["gds"] - found["gmb"]

    def bracketed():
        return solve(balance, 1e-3, np.minimum(vbc, VMID) - 1e-3, "master source node", batch)
    s = warm(last, "master node", residual, 1e-3, np.minimum(vbc, VMID) - 1e-3, bracketed)
    vbn = gate(design.master_ms, batch, amps, s, 0.0, start=kept(last, "vbn"))
    if last is not None:
        last["vbn"] = vbn
    return vbn, op(design.master_ms, batch, vbn, s, 0.0), op(design.master_mc, batch, vbc - s, VMID - s, s)


def bias_lines(design: Design, batch: Batch, vbc_amps, master_amps, last: dict = None) -> tuple:
    vbc, _ = vbc_line(design, batch, vbc_amps, last)
    vbn, ms, mc = master(design, batch, vbc, master_amps, last)
    return vbn, vbc, ms, mc


# the parts of a design that set VBN and VBC
LINE_PARTS = ("vbc", "vbc_source", "vbc_fingers", "master_ms", "master_mc")
_lines = {}


def nominal_lines(design: Design, batch: Batch) -> tuple:
    """Bias lines at the nominal mirror currents. They are kept, because the search of the
    cascode bias diode asks for the same lines at every step."""
    key = (tuple(getattr(design, name) for name in LINE_PARTS), batch.cases)
    if key not in _lines:
        if len(_lines) >= 16:
            _lines.clear()
        finger = FINGER_UA * 1e-6 * batch.scale
        _lines[key] = bias_lines(design, batch, design.vbc_fingers * finger, MIRROR_FINGERS["master"] * finger)
    return _lines[key]


def vmid_volts(scale, res: str, temp, resistor=VMID_RESISTOR):
    """The drain loop's input: one mirror finger at the reference current's scale into the vmid rppd, at an
    rppd corner and temperature."""
    return FINGER_UA * 1e-6 * np.asarray(scale) * resistors.resistance(resistor, resistors.sheet(res), temp)


def loop(design: Design, batch: Batch, vbn, lines: Mirror) -> dict:
    """Points of the drain-loop amplifier at balance, both inputs at VMID."""
    vdd = batch.vdd
    # from the second pass on, each solve starts from the last
    vbt = 0.5
    passes = {}
    start = None
    for _ in range(3):
        diode_current, upper, lower = pmos_branch(design, batch, lines, MIRROR_FINGERS["loop"], vbt, passes, "tail")
        vbt = start = diode(design.tail_diode, batch, diode_current, start=start)

    temp = np.array([case.temp for case in batch.cases], dtype=float)

    def balance(res):
        # the loop input and each pair device's source resistor are rppds, so both move with the sheet
        vmid = vmid_volts(batch.scale, res, temp)
        ohms = resistors.resistance(DEGENERATION, resistors.sheet(res), temp)

        # the load's drop enters only the pair's drain-source voltage, on which its gate voltage hardly depends,
        # so it is taken once at the tail's current with its drain at half the input
        load_drop = diode(design.load, batch, op(design.tail, batch, vbt, vmid / 2, 0.0).id / 2)
        last = {}

        def excess(tail_node):
            # away from the root the pair's drain and source may leave the tables, so they are held inside
            half = op(design.tail, batch, vbt, tail_node, 0.0).id / 2
            source = tail_node + half * ohms
            vds = np.maximum(vdd - load_drop - source, PAIR_FLOOR_V)
            last["vgs"] = gate(design.pair, batch, half, vds, np.minimum(source, max(tables.VSB)), start=last.get("vgs"))
            return vmid - last["vgs"] - source

        tail_node = reference.bisect(excess, np.full(len(batch), TAIL_FLOOR_V), vmid, TAIL_STEPS)
        load_drop = diode(design.load, batch, op(design.tail, batch, vbt, tail_node, 0.0).id / 2, start=load_drop)
        tail = op(design.tail, batch, vbt, tail_node, 0.0)
        source = np.minimum(tail_node + tail.id / 2 * ohms, max(tables.VSB))

        # a pair squeezed out of the tables is read at their edge, where its margin shows negative
        pair = op(design.pair, batch, np.maximum(vmid - source, 0.0), np.maximum(vdd - load_drop - source, 0.0),
                  source)
        return tail, pair, load_drop

    # the tail's drain is lowest at the low sheet, and the pair's drain-source voltage least at the high one
    tail, _, load_drop = balance("bcs")
    _, pair, _ = balance("wcs")
    half = tail.id / 2
    load_gate = vdd - load_drop
    lower_gate = diode(design.loop_mirror, batch, half)
    return {
        "tail diode pmos": upper, "tail diode cascode": lower,
        "tail": tail, "pair": pair,
        "output pmos": op(design.load, batch, vdd - load_gate, vdd - vbn, 0.0),
        "output nmos": op(design.loop_mirror, batch, lower_gate, vbn, 0.0),
        "current": 2 * tail.id + diode_current,
        "tail diode": op(design.tail_diode, batch, vbt, vbt, 0.0),
        "load": op(design.load, batch, load_drop, load_drop, 0.0),
        "mirror pmos": op(design.load, batch, load_drop, vdd - lower_gate, 0.0),
        "mirror diode": op(design.loop_mirror, batch, lower_gate, lower_gate, 0.0),
    }


def chain(design: Design, batch: Batch) -> Chain:
    """Every node of the distribution and one unit at every case, with the drain loop ideal."""
    finger = FINGER_UA * 1e-6 * batch.scale
    vbc_amps = design.vbc_fingers * finger
    master_amps = MIRROR_FINGERS["master"] * finger

    # each pass starts its solves from the last pass, which moved every node by a little
    passes = {}
    for _ in range(4):
        vbn, vbc, ms, mc = bias_lines(design, batch, vbc_amps, master_amps, passes)
        bias = mirror_bias(design, batch, vbn, passes)
        master_amps, master_pmos, master_cascode = pmos_branch(design, batch, bias, MIRROR_FINGERS["master"], VMID,
                                                               passes, "master")
        vbc_amps, vbc_pmos, vbc_cascode = pmos_branch(design, batch, bias, design.vbc_fingers, vbc, passes, "vbc")
    vbn, vbc, ms, mc = bias_lines(design, batch, vbc_amps, master_amps, passes)
    node, held = passes["vbc node"], passes["vbc diode"]
    pmos = {"master pmos": master_pmos, "master cascode": master_cascode,
            "vbc pmos": vbc_pmos, "vbc cascode": vbc_cascode, "bias": bias}
    branch = {"diode": op(design.vbc, batch, held, held, node), "source": op(design.vbc_source, batch, vbc, node, 0.0)}
    return Chain(case=None, vbn=vbn, vbc=vbc, master_current=master_amps, vbc_current=vbc_amps,
                 master_ms=ms, master_mc=mc, pmos=pmos, vbc_branch=branch, loop=loop(design, batch, vbn, bias),
                 unit=unit.operate(design, batch, vbn, vbc))


def chains(design: Design, batch: Batch) -> list:
    """The chain of every case of a batch, one Chain of numbers a case."""
    found = chain(design, batch)
    return [Chain(case=case, vbn=item(found.vbn, index), vbc=item(found.vbc, index),
                  master_current=item(found.master_current, index), vbc_current=item(found.vbc_current, index),
                  master_ms=item(found.master_ms, index), master_mc=item(found.master_mc, index),
                  pmos=item(found.pmos, index), vbc_branch=item(found.vbc_branch, index), loop=item(found.loop, index),
                  unit=item(found.unit, index))
            for index, case in enumerate(batch.cases)]


_chains = {}


def chains_of(design: Design, cases: list) -> list:
    """The chain of each case, found once for a design and kept, because the checks, the fault
    predictions and the report ask for many of the same cases."""
    missing = [case for case in dict.fromkeys(cases) if (design, case) not in _chains]
    if missing:
        if len(_chains) > 4000:
            _chains.clear()
        _chains.update(((design, case), point) for case, point in zip(missing, each(partial(chains, design), missing)))
    return [_chains[(design, case)] for case in cases]


def forget() -> None:
    _lines.clear()
    _chains.clear()


def chain_at(design: Design, case: Case) -> Chain:
    return chains_of(design, [case])[0]


def supply_current(point: Chain):
    """Current from VDD of the reference branch, the mirror outputs, the cascode bias and the loop."""
    amps = reference.REFERENCE_UA * 1e-6 * point.case.scale
    return (amps + point.master_current + point.vbc_current + point.pmos["bias"].sink.id
            + point.loop["current"])


# sizing steps

def headroom_cases(scales=SCALES) -> list:
    return [Case(corner, temp, min(VDD), min(VOUT), scale)
            for corner in mos_corners() for temp in tables.TEMPS for scale in scales]


def unit_margins(design: Design, batch: Batch, last: dict) -> list:
    """Least saturation margin of MS and MC of the unit and of the master at every case.

    Every solve starts from the solution kept in last, as a search does from its step before.
    """
    finger = FINGER_UA * 1e-6 * batch.scale
    vbn, vbc, ms, mc = bias_lines(design, batch, design.vbc_fingers * finger, MIRROR_FINGERS["master"] * finger, last)
    point = unit.operate(design, batch, vbn, vbc, last)
    least = np.minimum(np.minimum(point["ms"].margin, point["mc"].margin), np.minimum(ms.margin, mc.margin))
    return [float(value) for value in least]


def ideal_margins(design: Design, batch: Batch) -> list:
    """Equal margin of MS and MC of the unit with VBC set ideally for it, and the VDSAT of MS there, at every case."""
    amps = MIRROR_FINGERS["master"] * FINGER_UA * 1e-6 * batch.scale

    def split(vbc):
        vbn, _, _ = master(design, batch, vbc, amps)
        point = unit.operate(design, batch, vbn, vbc)
        return point["ms"].margin - point["mc"].margin
    vbc = solve(split, 0.35, 0.8, "ideal vbc", batch)
    vbn, _, _ = master(design, batch, vbc, amps)
    point = unit.operate(design, batch, vbn, vbc)
    return [(float(vbc[index]), float(point["ms"].margin[index]), float(point["ms"].vdsat[index]))
            for index in range(len(batch))]


def size_vbc(design: Design) -> Design:
    """VBC branch: current and diode length that give the largest least margin over the cases."""
    batch = Batch(headroom_cases())
    best = None
    for fingers in VBC_FINGERS:
        # each step of the search starts its solves from the step before, so the search runs in one process
        last = {}

        def worst(l):
            trial = replace(design, vbc=Device("nmos", FINGER_W, l, 1), vbc_fingers=fingers)
            try:
                return -min(unit_margins(trial, batch, last))
            except SizingError:
                return 1.0
        found = minimize_scalar(worst, bounds=(L_MIN, 3.0), method="bounded", options={"xatol": 0.01})
        trial = replace(design, vbc=Device("nmos", FINGER_W, grid(found.x), 1), vbc_fingers=fingers)
        score = worst(trial.vbc.l)
        if best is None or score < best[0]:
            best = (score, trial)
    return best[1]


def pmos_margins(design: Design, batch: Batch, last: dict = None) -> list:
    """Least saturation margin of the pmos outputs to the master and the VBC branch at every case."""
    vbn, vbc, _, _ = nominal_lines(design, batch)
    bias = mirror_bias(design, batch, vbn, last)
    least = None
    for fingers, node in ((MIRROR_FINGERS["master"], VMID), (design.vbc_fingers, vbc)):
        _, upper, lower = pmos_branch(design, batch, bias, fingers, node, last, f"output of {fingers}")
        for margin in (upper.margin, lower.margin):
            least = margin if least is None else np.minimum(least, margin)
    return [float(value) for value in least]


def size_mirror_bias(design: Design) -> Device:
    batch = Batch(headroom_cases())
    last = {}

    def worst(l):
        trial = replace(design, mirror_bias=Device("pmos", FINGER_W, l, 1))
        try:
            return -min(pmos_margins(trial, batch, last))
        except SizingError:
            return 1.0
    found = minimize_scalar(worst, bounds=(0.2, L_MAX), method="bounded", options={"xatol": 0.01})
    return Device("pmos", FINGER_W, grid(found.x), 1)
