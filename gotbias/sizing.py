import math
import os
import tomllib
from dataclasses import dataclass, replace
from functools import partial
from pathlib import Path

from scipy.optimize import brentq, minimize_scalar

from gotbias import lookup, mismatch, sizes, tables

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "fbdac.limits.toml"
SIZES = ROOT / "design" / "fbdac.sizes.toml"

# the table that each device kind is looked up in
TABLE = {"nmos": "nmos", "pmos": "pmos"}

# every device is drawn in fingers of the table's own width, where the lookup holds
FINGER_W = tables.WIDTH_UM
L_MIN = 0.13
L_MAX = tables.LENGTHS_UM[-1]
L_STEP = 0.01

# currents in uA
UNIT_UA = 20.0
REFERENCE_UA = 10.0
FINGER_UA = 2.5
MIRROR_FINGERS = {"reference": 4, "master": 8, "loop": 1}
VBC_FINGERS = (3, 4)

# operating targets at tt, 27 C
MS_GM_ID = (10.0, 11.0, 12.0)
MC_GM_ID = (18.0, 19.0, 20.0)
MIRROR_GM_ID = 11.0
MIRROR_CASCODE_GM_ID = 18.0
PAIR_GM_ID = 18.0
LOAD_GM_ID = 12.0
TAIL_GM_ID = 12.0
LOOP_MIRROR_GM_ID = 15.0

VMID = 0.6
VOUT = (0.45, 0.75)
VDD = (1.08, 1.32)
VDD_NOMINAL = 1.2
MS_VDS = 0.25
SEGMENTS = (4, 6, 8, 10)
MC_LENGTHS = (0.5, 0.65, 0.8, 1.0, 1.25, 1.5, 2.0, 3.0)

# what the engine holds itself to
OWN_SIGMA_PCT = 0.35
DROP_TARGET_MV = 7.0
MARGIN_V = 0.01
ROUT_TARGET = 1.25

# limits of the specification and of the bank's own rows
ROUT_LIMIT_MOHM = 2.0
SIGMA_LIMIT_PCT = 0.5
SUPPLY_LIMIT_UA = 150.0

# after trim the unit current may move by this share over temperature, supply and output
CURRENT_SPREAD = 0.12
SCALES = (1.0, 1.0 + CURRENT_SPREAD)

# 7-bit trim over about +-23 %
TRIM_STEP_PCT = 46.0 / 127
FAULT_FLAG = 0.2


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    fingers: int = 1

    @property
    def area(self) -> float:
        return self.w * self.l


@dataclass(frozen=True)
class Op:
    """Operating point of one device; voltages and values are magnitudes."""
    id: float
    gm: float
    gds: float
    gmb: float
    vdsat: float
    vgs: float
    vds: float
    vsb: float

    @property
    def margin(self) -> float:
        return self.vds - self.vdsat

    @property
    def gm_id(self) -> float:
        return self.gm / self.id


@dataclass(frozen=True)
class Design:
    ms: Device
    segments: int
    mc: Device
    swapper: Device
    master_ms: Device
    master_mc: Device
    vbc: Device
    vbc_source: Device
    vbc_fingers: int
    mirror: Device
    mirror_cascode: Device
    mirror_bias: Device
    mirror_sink: Device
    pair: Device
    load: Device
    loop_mirror: Device
    tail: Device
    tail_diode: Device


@dataclass(frozen=True)
class Case:
    corner: str
    temp: float
    vdd: float = VDD_NOMINAL
    vout: float = VMID
    scale: float = 1.0

    def label(self) -> str:
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V vout {self.vout:g} V current x{self.scale:g}"


# device evaluation

OP_NAMES = ("id", "gm", "gds", "gmb", "vdsat")
_tables = {}


def table(kind: str, corner: str, temp: float) -> lookup.Table:
    key = (TABLE[kind], corner, float(temp))
    if key not in _tables:
        _tables[key] = lookup.table(*key, lookup.FOLDER)
    return _tables[key]


_pool = None


def preload() -> None:
    for kind in TABLE:
        for corner in tables.CORNERS:
            for temp in tables.TEMPS:
                table(kind, corner, temp)


def start(workers: int) -> None:
    """Fork a pool of workers that inherit the loaded tables."""
    import multiprocessing

    global _pool
    preload()
    if workers > 1:
        _pool = multiprocessing.get_context("fork").Pool(workers)


def each(function, items: list) -> list:
    if _pool is None:
        return [function(item) for item in items]
    return _pool.map(function, items, chunksize=1)


def op(device: Device, corner: str, temp: float, vgs: float, vds: float, vsb: float) -> Op:
    value = lookup.interpolate(table(device.kind, corner, temp), device.l, vsb, vgs, vds, OP_NAMES)
    w = device.w
    return Op(id=value["id"] * w, gm=value["gm"] * w, gds=value["gds"] * w, gmb=value["gmb"] * w,
              vdsat=value["vdsat"], vgs=vgs, vds=vds, vsb=vsb)


def current(device, corner, temp, vgs, vds, vsb) -> float:
    found = table(device.kind, corner, temp)
    return lookup.interpolate(found, device.l, vsb, vgs, vds, ("id",))["id"] * device.w


def solve(function, low: float, high: float, what: str) -> float:
    a, b = function(low), function(high)
    if a * b > 0:
        raise SizingError(f"{what}: no solution between {low:g} and {high:g}")
    return brentq(function, low, high, xtol=1e-7)


def gate(device, corner, temp, amps, vds, vsb) -> float:
    return solve(lambda v: current(device, corner, temp, v, vds, vsb) - amps, 0.0, tables.VMAX - vsb,
                 f"gate of {device} for {amps * 1e6:.3g} uA at {corner} {temp} C")


def diode(device, corner, temp, amps, vsb=0.0) -> float:
    return solve(lambda v: current(device, corner, temp, v, v, vsb) - amps, 0.02, tables.VMAX - vsb,
                 f"diode {device} at {amps * 1e6:.3g} uA, {corner} {temp} C")


def drop(device, corner, temp, amps, gate_voltage, drain) -> float:
    """Drain-source voltage of a switch in triode that passes amps from drain to its source."""
    def balance(x):
        return current(device, corner, temp, gate_voltage - (drain - x), x, drain - x) - amps
    return solve(balance, 1e-6, 0.3, f"switch {device} at {corner} {temp} C")


def length_for(kind, corner, temp, gm_id, amps_per_finger, vds, vsb=0.0) -> float:
    """Length at which one finger reaches gm_id at the given current."""
    def gm_id_at(l):
        finger = Device(kind, FINGER_W, l)
        vgs = gate(finger, corner, temp, amps_per_finger, vds, vsb)
        return op(finger, corner, temp, vgs, vds, vsb).gm_id
    low, high = L_MIN, L_MAX
    if gm_id_at(low) < gm_id:
        return low
    if gm_id_at(high) > gm_id:
        raise SizingError(f"{kind} cannot reach gm/ID {gm_id} at {amps_per_finger * 1e6:.3g} uA a finger")
    return brentq(lambda l: gm_id_at(l) - gm_id, low, high, xtol=1e-4)


def grid(value: float, step: float = L_STEP, up: bool = True) -> float:
    count = math.ceil(value / step - 1e-9) if up else math.floor(value / step + 1e-9)
    return round(count * step, 6)


def stack_rout(ops: list) -> float:
    """Small-signal resistance looking into the top of a stack, bottom device first."""
    resistance = 1 / ops[0].gds
    for device in ops[1:]:
        resistance += (1 + (device.gm + device.gmb) * resistance) / device.gds
    return resistance


# corners and conditions

def corners(limits: Path = LIMITS) -> list:
    """(name, mos corner, rppd corner) of every corner of the locked limits."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{limits}: {error}") from None
    found = []
    for entry in data.get("corner", []):
        if "process" not in entry or "name" not in entry:
            raise SizingError(f"{limits}: a corner has no name or process")
        found.append((entry["name"], entry["process"], entry.get("res", "typ")))
    if not found:
        raise SizingError(f"{limits} lists no corner")
    return found


def mos_corners(limits: Path = LIMITS) -> list:
    seen = []
    for _, process, _ in corners(limits):
        if process not in seen:
            seen.append(process)
    return seen


# bias chain

@dataclass(frozen=True)
class Mirror:
    vbp: float
    vbpc: float
    sink: Op


def pmos_branch(design: Design, case: Case, lines: Mirror, fingers: int, node: float):
    """Current, mirror and cascode points of a pmos output of the given fingers into node."""
    source = replace(design.mirror, w=design.mirror.w * fingers, fingers=fingers)
    cascode = replace(design.mirror_cascode, w=design.mirror_cascode.w * fingers, fingers=fingers)
    c, t, vdd = case.corner, case.temp, case.vdd

    def balance(p):
        return (current(source, c, t, vdd - lines.vbp, vdd - p, 0.0)
                - current(cascode, c, t, p - lines.vbpc, p - node, vdd - p))
    p = solve(balance, max(node, lines.vbpc) + 1e-3, vdd - 1e-4, f"pmos branch into {node:.3f} V at {case.label()}")
    upper = op(source, c, t, vdd - lines.vbp, vdd - p, 0.0)
    lower = op(cascode, c, t, p - lines.vbpc, p - node, vdd - p)
    return upper.id, upper, lower


def mirror_bias(design: Design, case: Case, vbn: float) -> Mirror:
    """Gate lines of the pmos mirror: vbp from the reference branch, vbpc from its diode."""
    c, t, vdd = case.corner, case.temp, case.vdd
    reference = REFERENCE_UA * 1e-6 * case.scale
    fingers = MIRROR_FINGERS["reference"]
    source = replace(design.mirror, w=design.mirror.w * fingers, fingers=fingers)
    cascode = replace(design.mirror_cascode, w=design.mirror_cascode.w * fingers, fingers=fingers)

    # the sink on vbn and the pmos diode share one node
    vbpc = vdd - diode(design.mirror_bias, c, t, current(design.mirror_sink, c, t, vbn, 0.5, 0.0))
    for _ in range(3):
        sink = op(design.mirror_sink, c, t, vbn, vbpc, 0.0)
        vbpc = vdd - diode(design.mirror_bias, c, t, sink.id)

    # the reference branch is wide-swing: vbp sits on the cascode drain
    p = vdd - 0.2
    for _ in range(6):
        vbp = vdd - gate(source, c, t, reference, vdd - p, 0.0)
        p = solve(lambda x: current(cascode, c, t, x - vbpc, x - vbp, vdd - x) - reference,
                  max(vbp, vbpc) + 1e-4, vdd, f"reference branch at {case.label()}")
    return Mirror(vbp=vbp, vbpc=vbpc, sink=sink)


@dataclass(frozen=True)
class Chain:
    case: Case
    vbn: float
    vbc: float
    master_current: float
    vbc_current: float
    master_ms: Op
    master_mc: Op
    pmos: dict
    loop: dict
    unit: dict


def vbc_line(design: Design, case: Case, amps: float) -> tuple:
    """VBC: a cascode-like diode on a source finger in triode whose gate is VBC too."""
    c, t = case.corner, case.temp

    def balance(x):
        return current(design.vbc_source, c, t, x + diode(design.vbc, c, t, amps, x), x, 0.0) - amps
    node = solve(balance, 1e-3, 0.5, f"vbc branch at {case.label()}")
    return node + diode(design.vbc, c, t, amps, node), node


def bias_lines(design: Design, case: Case, vbc_amps: float, master_amps: float) -> tuple:
    vbc, _ = vbc_line(design, case, vbc_amps)
    vbn, ms, mc = master(design, case, vbc, master_amps)
    return vbn, vbc, ms, mc


def master(design: Design, case: Case, vbc: float, amps: float) -> tuple:
    """Master source and cascode with the drain held at VMID by its loop."""
    c, t = case.corner, case.temp

    def balance(s):
        return current(design.master_mc, c, t, vbc - s, VMID - s, s) - amps
    s = solve(balance, 1e-3, min(vbc, VMID) - 1e-3, f"master source node at {case.label()}")
    vbn = gate(design.master_ms, c, t, amps, s, 0.0)
    return vbn, op(design.master_ms, c, t, vbn, s, 0.0), op(design.master_mc, c, t, vbc - s, VMID - s, s)


def unit(design: Design, case: Case, vbn: float, vbc: float) -> dict:
    c, t = case.corner, case.temp
    amps = current(design.ms, c, t, vbn, MS_VDS, 0.0)
    for _ in range(6):
        swapper_drop = drop(design.swapper, c, t, amps, case.vdd, case.vout)
        node = case.vout - swapper_drop

        def balance(s):
            return current(design.ms, c, t, vbn, s, 0.0) - current(design.mc, c, t, vbc - s, node - s, s)
        s = solve(balance, 1e-3, min(node, vbc) - 1e-3, f"unit source node at {case.label()}")
        new = current(design.ms, c, t, vbn, s, 0.0)
        if abs(new - amps) < 1e-12:
            break
        amps = new
    ms = op(design.ms, c, t, vbn, s, 0.0)
    mc = op(design.mc, c, t, vbc - s, node - s, s)
    sw = op(design.swapper, c, t, case.vdd - node, case.vout - node, node)
    return {"current": ms.id, "drop": case.vout - node, "ms": ms, "mc": mc, "swapper": sw,
            "rout": stack_rout([ms, mc, sw])}


def loop(design: Design, case: Case, vbn: float, lines: Mirror) -> dict:
    """Points of the drain-loop amplifier at balance, both inputs at VMID."""
    c, t, vdd = case.corner, case.temp, case.vdd
    vbt = 0.5
    for _ in range(3):
        diode_current, upper, lower = pmos_branch(design, case, lines, MIRROR_FINGERS["loop"], vbt)
        vbt = diode(design.tail_diode, c, t, diode_current)

    tail_node = 0.2
    for _ in range(8):
        tail = op(design.tail, c, t, vbt, tail_node, 0.0)
        half = tail.id / 2
        load_gate = vdd - diode(design.load, c, t, half)
        vgs = gate(design.pair, c, t, half, load_gate - tail_node, tail_node)
        tail_node = VMID - vgs
    tail = op(design.tail, c, t, vbt, tail_node, 0.0)
    pair = op(design.pair, c, t, VMID - tail_node, load_gate - tail_node, tail_node)
    lower_gate = diode(design.loop_mirror, c, t, half)
    return {
        "tail diode pmos": upper, "tail diode cascode": lower,
        "tail": tail, "pair": pair,
        "output pmos": op(design.load, c, t, vdd - load_gate, vdd - vbn, 0.0),
        "output nmos": op(design.loop_mirror, c, t, lower_gate, vbn, 0.0),
        "current": 2 * tail.id + diode_current,
    }


def chain(design: Design, case: Case) -> Chain:
    """Every node of the distribution and one unit at one case, with the drain loop ideal."""
    c, t = case.corner, case.temp
    finger = FINGER_UA * 1e-6 * case.scale
    vbc_amps = design.vbc_fingers * finger
    master_amps = MIRROR_FINGERS["master"] * finger
    for _ in range(4):
        vbn, vbc, ms, mc = bias_lines(design, case, vbc_amps, master_amps)
        bias = mirror_bias(design, case, vbn)
        master_amps, master_pmos, master_cascode = pmos_branch(design, case, bias, MIRROR_FINGERS["master"], VMID)
        vbc_amps, vbc_pmos, vbc_cascode = pmos_branch(design, case, bias, design.vbc_fingers, vbc)
    vbn, vbc, ms, mc = bias_lines(design, case, vbc_amps, master_amps)
    pmos = {"master pmos": master_pmos, "master cascode": master_cascode,
            "vbc pmos": vbc_pmos, "vbc cascode": vbc_cascode, "bias": bias}
    return Chain(case=case, vbn=vbn, vbc=vbc, master_current=master_amps, vbc_current=vbc_amps,
                 master_ms=ms, master_mc=mc, pmos=pmos, loop=loop(design, case, vbn, bias),
                 unit=unit(design, case, vbn, vbc))


# matching

def coefficients(kind: str, folder: Path = None) -> dict:
    found = mismatch.read(Path(folder or lookup.FOLDER) / "mismatch.csv")
    return found[TABLE[kind]]


def sigma_parts(device: Device, gm_id: float) -> tuple:
    """Threshold and current-factor parts of sigma(I)/I in %, by Pelgrom's law."""
    value = coefficients(device.kind)
    root = math.sqrt(device.area)
    return gm_id * value["avt_mv_um"] * 0.1 / root, value["abeta_pct_um"] / root


def own_sigma(device: Device, gm_id: float) -> float:
    return math.hypot(*sigma_parts(device, gm_id))


# sizing steps

def source_gm_id(device: Device, corner: str, temp: float) -> float:
    amps = UNIT_UA * 1e-6
    vgs = gate(device, corner, temp, amps, MS_VDS, 0.0)
    return op(device, corner, temp, vgs, MS_VDS, 0.0).gm_id


def size_source() -> tuple:
    """MS: area from the unit's own sigma at the coldest temperature, fingers for its gm/ID."""
    cold = min(tables.TEMPS)
    best = None
    for segments in SEGMENTS:
        width = segments * FINGER_W

        def excess(l):
            device = Device("nmos", width, l, segments)
            return own_sigma(device, source_gm_id(device, "tt", cold)) - OWN_SIGMA_PCT
        if excess(L_MAX) > 0 or excess(1.0) < 0:
            continue
        length = grid(brentq(excess, 1.0, L_MAX, xtol=1e-4), 0.05)
        device = Device("nmos", width, length, segments)
        gm_id = source_gm_id(device, "tt", 27)
        if not MS_GM_ID[0] <= gm_id <= MS_GM_ID[2]:
            continue
        if best is None or abs(gm_id - MS_GM_ID[1]) < abs(best[2] - MS_GM_ID[1]):
            best = (device, segments, gm_id)
    if best is None:
        raise SizingError(f"no source of {SEGMENTS} segments holds {OWN_SIGMA_PCT} % at {cold} C "
                          f"with gm/ID {MS_GM_ID[0]} to {MS_GM_ID[2]}")
    return best[0], best[1]


def swapper_drop_worst(device: Device, amps: float = UNIT_UA * 1e-6) -> tuple:
    worst = (0.0, None)
    for corner in mos_corners():
        for temp in tables.TEMPS:
            value = drop(device, corner, temp, amps, min(VDD), min(VOUT))
            if value > worst[0]:
                worst = (value, (corner, temp))
    return worst


def size_swapper() -> Device:
    for fingers in range(2, 17):
        device = Device("nmos", fingers * FINGER_W, L_MIN, fingers)
        if swapper_drop_worst(device)[0] * 1e3 <= DROP_TARGET_MV:
            return device
    raise SizingError(f"no swapper of up to 16 fingers drops {DROP_TARGET_MV} mV or less")


def size_cascode(length: float) -> Device:
    amps = UNIT_UA * 1e-6
    best = None
    for fingers in range(1, 41):
        device = Device("nmos", fingers * FINGER_W, length, fingers)
        vgs = gate(device, "tt", 27, amps, 0.2, MS_VDS)
        gm_id = op(device, "tt", 27, vgs, 0.2, MS_VDS).gm_id
        if best is None or abs(gm_id - MC_GM_ID[1]) < abs(best[1] - MC_GM_ID[1]):
            best = (device, gm_id)
    return best[0]


def finger_length(kind, gm_id, amps, vds, vsb=0.0) -> float:
    return grid(length_for(kind, "tt", 27, gm_id, amps, vds, vsb))


def headroom_cases(scales=SCALES) -> list:
    return [Case(corner, temp, min(VDD), min(VOUT), scale)
            for corner in mos_corners() for temp in tables.TEMPS for scale in scales]


def unit_margin(design: Design, case: Case) -> float:
    """Least saturation margin of MS and MC of the unit and of the master at one case."""
    finger = FINGER_UA * 1e-6 * case.scale
    vbn, vbc, ms, mc = bias_lines(design, case, design.vbc_fingers * finger, MIRROR_FINGERS["master"] * finger)
    point = unit(design, case, vbn, vbc)
    return min(point["ms"].margin, point["mc"].margin, ms.margin, mc.margin)


def ideal_margin(design: Design, case: Case) -> tuple:
    """Equal margin of MS and MC of the unit with VBC set ideally for it, and the VDSAT of MS there."""
    finger = FINGER_UA * 1e-6 * case.scale

    def split(vbc):
        vbn, _, _ = master(design, case, vbc, MIRROR_FINGERS["master"] * finger)
        point = unit(design, case, vbn, vbc)
        return point["ms"].margin - point["mc"].margin
    vbc = solve(split, 0.35, 0.8, f"ideal vbc at {case.label()}")
    vbn, _, _ = master(design, case, vbc, MIRROR_FINGERS["master"] * finger)
    point = unit(design, case, vbn, vbc)
    return vbc, point["ms"].margin, point["ms"].vdsat


def size_vbc(design: Design) -> Design:
    """VBC branch: current and diode length that give the largest least margin over the cases."""
    cases = headroom_cases()
    best = None
    for fingers in VBC_FINGERS:
        def worst(l):
            trial = replace(design, vbc=Device("nmos", FINGER_W, l, 1), vbc_fingers=fingers)
            try:
                return -min(each(partial(unit_margin, trial), cases))
            except SizingError:
                return 1.0
        found = minimize_scalar(worst, bounds=(L_MIN, 3.0), method="bounded", options={"xatol": 0.01})
        trial = replace(design, vbc=Device("nmos", FINGER_W, grid(found.x), 1), vbc_fingers=fingers)
        score = worst(trial.vbc.l)
        if best is None or score < best[0]:
            best = (score, trial)
    return best[1]


def pmos_margin(design: Design, case: Case) -> float:
    finger = FINGER_UA * 1e-6 * case.scale
    vbn, vbc, _, _ = bias_lines(design, case, design.vbc_fingers * finger, MIRROR_FINGERS["master"] * finger)
    bias = mirror_bias(design, case, vbn)
    margins = []
    for fingers, node in ((MIRROR_FINGERS["master"], VMID), (design.vbc_fingers, vbc)):
        _, upper, lower = pmos_branch(design, case, bias, fingers, node)
        margins += [upper.margin, lower.margin]
    return min(margins)


def size_mirror_bias(design: Design) -> Device:
    cases = headroom_cases()

    def worst(l):
        trial = replace(design, mirror_bias=Device("pmos", FINGER_W, l, 1))
        try:
            return -min(each(partial(pmos_margin, trial), cases))
        except SizingError:
            return 1.0
    found = minimize_scalar(worst, bounds=(0.2, L_MAX), method="bounded", options={"xatol": 0.01})
    return Device("pmos", FINGER_W, grid(found.x), 1)


def size() -> Design:
    ms, segments = size_source()
    swapper = size_swapper()
    finger = FINGER_UA * 1e-6
    half = finger / 2
    mirror = Device("pmos", FINGER_W, finger_length("pmos", MIRROR_GM_ID, finger, 0.2))
    pmos_cascode = Device("pmos", FINGER_W, finger_length("pmos", MIRROR_CASCODE_GM_ID, finger, 0.2, 0.2))
    tail = Device("nmos", FINGER_W, finger_length("nmos", TAIL_GM_ID, finger, 0.15))
    loop_devices = {
        "pair": Device("nmos", FINGER_W, finger_length("nmos", PAIR_GM_ID, half, 0.3, 0.2)),
        "load": Device("pmos", FINGER_W, finger_length("pmos", LOAD_GM_ID, half, 0.4)),
        "loop_mirror": Device("nmos", FINGER_W, finger_length("nmos", LOOP_MIRROR_GM_ID, half, 0.3)),
        "tail": tail,
        "tail_diode": tail,
    }
    sink = Device("nmos", FINGER_W, ms.l, 1)
    vbc_source = Device("nmos", FINGER_W, ms.l, 1)
    for length in MC_LENGTHS:
        mc = size_cascode(length)
        design = Design(ms=ms, segments=segments, mc=mc, swapper=swapper, master_ms=ms, master_mc=mc,
                        vbc=Device("nmos", FINGER_W, 1.0, 1), vbc_source=vbc_source, vbc_fingers=VBC_FINGERS[0],
                        mirror=mirror, mirror_cascode=pmos_cascode,
                        mirror_bias=Device("pmos", FINGER_W, 1.0, 1), mirror_sink=sink, **loop_devices)
        design = size_vbc(design)
        design = replace(design, mirror_bias=size_mirror_bias(design))
        if not failures(check(design)):
            return design
    raise SizingError(f"no cascode length of {MC_LENGTHS} um meets every check")


# checks over every corner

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


SATURATION = ("master pmos", "master cascode", "vbc pmos", "vbc cascode", "tail diode pmos",
              "tail diode cascode", "tail", "pair", "output pmos", "output nmos")


def cases(limits: Path = LIMITS, scales=SCALES) -> list:
    """(corner name, Case) over the locked corners, temperatures, supplies, outputs and current scales."""
    return [(name, Case(process, temp, vdd, vout, scale))
            for name, process, _ in corners(limits) for temp in tables.TEMPS
            for vdd in VDD for vout in VOUT for scale in scales]


def case_rows(point: Chain, name: str) -> list:
    """The checked figures of one case, whose chain is point and whose corner is called name."""
    case = point.case
    label = f"{name} {case.temp:g} C {case.vdd:g} V vout {case.vout:g} V current x{case.scale:g}"
    margin = lambda item, value: Row(item, label, value, MARGIN_V, "min")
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
    memo = dict(zip(distinct, each(partial(chain, design), distinct)))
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


# predictions

def supply_current(point: Chain) -> float:
    """Current from VDD of the reference branch, the mirror outputs, the cascode bias and the loop."""
    reference = REFERENCE_UA * 1e-6 * point.case.scale
    return (reference + point.master_current + point.vbc_current + point.pmos["bias"].sink.id
            + point.loop["current"])


def predict(design: Design, corner: str, temp: float, vout: float, vdd: float = VDD_NOMINAL) -> dict:
    """Unit current (uA), rout (Mohm), the unit's own sigma over mean (%), VBC (V) and the
    distribution's supply current (uA) at one point."""
    point = chain(design, Case(corner, temp, vdd, vout))
    return {
        "current_ua": point.unit["current"] * 1e6,
        "rout_mohm": point.unit["rout"] / 1e6,
        "sigma_pct": own_sigma(design.ms, point.unit["ms"].gm_id),
        "vbc_v": point.vbc,
        "supply_ua": supply_current(point) * 1e6,
    }


def budget(design: Design, vout: float = VMID, vdd: float = min(VDD)) -> list:
    """Sigma over mean of a unit after trim, by part, at each temperature of the sigma rows (typical)."""
    points = dict(zip(tables.TEMPS, each(partial(chain, design), [Case("tt", temp, vdd, vout) for temp in tables.TEMPS])))
    reference = points[27]
    fingers = MIRROR_FINGERS
    found = []
    for temp, point in points.items():
        own = own_sigma(design.ms, point.unit["ms"].gm_id)

        # untrimmed shared parts: master source, and the ratio of the pmos master and reference outputs
        master_vt, master_beta = sigma_parts(design.master_ms, point.master_ms.gm_id)
        pmos_gm_id = point.pmos["master pmos"].gm_id
        spread = math.sqrt(1 / fingers["master"] + 1 / fingers["reference"])
        pmos_vt, pmos_beta = (part * spread for part in sigma_parts(design.mirror, pmos_gm_id))
        shared = math.sqrt(master_vt ** 2 + master_beta ** 2 + pmos_vt ** 2 + pmos_beta ** 2)

        # the trim at 27 C cancels the shared error; the threshold part returns as gm/ID moves
        master_back = master_vt * abs(1 - reference.master_ms.gm_id / point.master_ms.gm_id)
        pmos_back = pmos_vt * abs(1 - reference.pmos["master pmos"].gm_id / pmos_gm_id)
        residual = math.hypot(master_back, pmos_back)
        quantisation = TRIM_STEP_PCT / math.sqrt(12)
        total = math.sqrt(own ** 2 * 7 / 8 + residual ** 2 + quantisation ** 2)
        found.append({"temp": temp, "own": own, "shared": shared, "residual": residual,
                      "quantisation": quantisation, "total": total})
    return found


def quartered(design: Design) -> Design:
    ms = replace(design.ms, w=design.ms.w / 2, l=design.ms.l / 2)
    return replace(design, ms=ms)


def cascode_at_minimum(design: Design) -> Design:
    return replace(design, mc=replace(design.mc, l=L_MIN))


def flagged(value: float, limit: float) -> bool:
    return abs(value - limit) < FAULT_FLAG * limit


def faults(design: Design, limits: Path = LIMITS) -> list:
    """Predicted figure of each simulated fault of the sizes file, beside its nominal one."""
    def least_rout(trial):
        found = [row for row in rows(trial, limits, scales=(1.0,)) if row.item == "rout (Mohm)"]
        return min(found, key=lambda row: row.value)
    nominal_rout = least_rout(design)
    fault_rout = least_rout(cascode_at_minimum(design))
    nominal_sigma = max(row["total"] for row in budget(design))
    fault_sigma = max(row["total"] for row in budget(quartered(design)))
    return [
        {"fault": "cascode_l_min", "figure": "least rout (Mohm)", "nominal": nominal_rout.value,
         "faulty": fault_rout.value, "limit": ROUT_LIMIT_MOHM, "sense": "min", "case": fault_rout.case},
        {"fault": "unit_area_quarter", "figure": "greatest unit sigma over mean after trim (%)",
         "nominal": nominal_sigma, "faulty": fault_sigma, "limit": SIGMA_LIMIT_PCT, "sense": "max",
         "case": "tt, -40 to 85 C"},
    ]


def supply(design: Design) -> Row:
    """Current of the distribution from VDD at 1.32 V, the reference branch included, at the worst case."""
    listed = [Case(corner, temp, max(VDD), VMID, 1.0 + CURRENT_SPREAD)
              for corner in mos_corners() for temp in tables.TEMPS]
    worst_row = None
    for case, point in zip(listed, each(partial(chain, design), listed)):
        row = Row("distribution supply current (uA)", case.label(), supply_current(point) * 1e6,
                  SUPPLY_LIMIT_UA, "max")
        if worst_row is None or row.slack < worst_row.slack:
            worst_row = row
    return worst_row


# sizes file

# section of the sizes file, field of the design and device kind of every part beyond the unit
SECTIONS = (
    ("master.ms", "master_ms", "nmos"), ("master.mc", "master_mc", "nmos"), ("vbc.diode", "vbc", "nmos"),
    ("vbc.source", "vbc_source", "nmos"), ("mirror.source", "mirror", "pmos"),
    ("mirror.cascode", "mirror_cascode", "pmos"), ("mirror.bias", "mirror_bias", "pmos"),
    ("mirror.sink", "mirror_sink", "nmos"), ("loop.pair", "pair", "nmos"), ("loop.load", "load", "pmos"),
    ("loop.mirror", "loop_mirror", "nmos"), ("loop.tail", "tail", "nmos"), ("loop.tail_diode", "tail_diode", "nmos"),
)
HEADER = ("# generated by `gotbias size` (gotbias/sizing.py) from the gm/ID tables and the mismatch fit;\n"
          "# change the engine and run make size rather than edit this file\n"
          "# widths are totals and lengths per device, in um; every finger is 5 um wide\n")


def number(value: float) -> str:
    return repr(float(round(value, 6)))


def text(design: Design) -> str:
    def device(section, item, extra=()):
        lines = [f"[{section}]", f"w = {number(item.w)}", f"l = {number(item.l)}", *extra,
                 f"fingers = {item.fingers}", ""]
        return lines

    lines = [HEADER]
    lines += device("unit.ms", replace(design.ms, fingers=design.ms.fingers // design.segments),
                    [f"segments = {design.segments}"])
    lines += device("unit.mc", design.mc)
    lines += device("unit.swapper", design.swapper)
    lines += ["[mirror]", f"reference_ua = {number(REFERENCE_UA)}", f"finger_ua = {number(FINGER_UA)}"]
    lines += [f"{name}_fingers = {count}" for name, count in MIRROR_FINGERS.items()]
    lines += [f"vbc_fingers = {design.vbc_fingers}", ""]
    for section, name, _ in SECTIONS:
        lines += device(section, getattr(design, name))
    return "\n".join(lines)


def read(path: Path = SIZES) -> Design:
    """The whole design of a sizes file; the unit part is read as the schematic reads it."""
    path = Path(path)
    table = sizes.load(path)
    unit = sizes.unit(table, path)

    mirror = sizes.section(table, path, "mirror")
    for key, value in (("reference_ua", REFERENCE_UA), ("finger_ua", FINGER_UA)):
        if sizes.number(mirror, path, "mirror", key) != value:
            raise sizes.SizesError(f"{path}: [mirror] {key} is not the engine's {value}")
    for name, count in MIRROR_FINGERS.items():
        if sizes.whole(mirror, path, "mirror", f"{name}_fingers") != count:
            raise sizes.SizesError(f"{path}: [mirror] {name}_fingers is not the engine's {count}")

    found = {"ms": Device("nmos", unit.ms_w, unit.ms_l, unit.segments * unit.ms_fingers),
             "mc": Device("nmos", unit.mc_w, unit.mc_l, unit.mc_fingers),
             "swapper": Device("nmos", unit.sw_w, unit.sw_l, unit.sw_fingers)}
    named = {"ms": "unit.ms", "mc": "unit.mc", "swapper": "unit.swapper"}
    for section, name, kind in SECTIONS:
        entry = sizes.section(table, path, section)
        fingers = sizes.whole(entry, path, section, "fingers")
        found[name] = Device(kind, *sizes.device(entry, path, section, fingers), fingers)
        named[name] = section
    for name, item in found.items():
        if abs(item.w / item.fingers - FINGER_W) > 1e-9:
            raise sizes.SizesError(f"{path}: [{named[name]}] has fingers of {item.w / item.fingers:g} um; "
                                   f"the tables hold {FINGER_W:g} um")
    return Design(segments=unit.segments, vbc_fingers=sizes.whole(mirror, path, "mirror", "vbc_fingers"),
                  **found)


# report

def list_table(header: list, body: list) -> list:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def devices(design: Design) -> list:
    named = [("MS (each unit, and the master)", design.ms), ("MC (each unit, and the master)", design.mc),
             ("swapper MP, MN, MQP, MQN (each)", design.swapper), ("VBC diode", design.vbc),
             ("VBC source finger", design.vbc_source), ("pmos mirror finger", design.mirror),
             ("pmos cascode finger", design.mirror_cascode), ("pmos cascode bias diode", design.mirror_bias),
             ("cascode bias sink", design.mirror_sink), ("loop input pair (each)", design.pair),
             ("loop pmos load and output (each)", design.load), ("loop nmos mirror (each)", design.loop_mirror),
             ("loop tail and its diode (each)", design.tail)]
    return [[name, item.kind, f"{item.w:g}", f"{item.l:g}", str(item.fingers), f"{item.area:.1f}"]
            for name, item in named]


def hot_headroom(design: Design) -> list:
    found = []
    for corner in mos_corners():
        case = Case(corner, max(tables.TEMPS), min(VDD), min(VOUT), 1.0 + CURRENT_SPREAD)
        ideal, equal, vdsat = ideal_margin(design, case)
        point = chain(design, case)
        found.append({"corner": corner, "ideal": ideal, "equal": equal, "vdsat": vdsat, "vbc": point.vbc,
                      "ms": point.unit["ms"].margin, "mc": point.unit["mc"].margin})
    return found


def report(design: Design, checked: list, sigma: list, predicted: list, current: Row, nominal: Chain,
           headroom: list) -> str:
    lines = ["Engine report", "=============", "",
             "This file is generated by ``gotbias size`` (gotbias/sizing.py) together with design/fbdac.sizes.toml, "
             "from the gm/ID tables and the mismatch fit. It is rewritten by ``make size`` and is not edited by hand.", ""]

    lines += ["Sizes", "-----", ""]
    lines += list_table(["device", "kind", "W (um)", "L (um)", "fingers", "gate area (um2)"], devices(design))
    lines += [f"The source of each unit is drawn in {design.segments} segments. The pmos mirror has "
              f"{MIRROR_FINGERS['reference']} fingers on the {REFERENCE_UA:g} uA reference branch, "
              f"{MIRROR_FINGERS['master']} to the master, {design.vbc_fingers} to the VBC branch and "
              f"{MIRROR_FINGERS['loop']} to the loop tail, at {FINGER_UA:g} uA a finger.", ""]

    unit_point = nominal.unit
    lines += ["Operating point", "---------------", ""]
    lines += [f"At {nominal.case.label()} with the ideal {REFERENCE_UA:g} uA reference:", ""]
    lines += list_table(["figure", "value"], [
        ["VBN (V)", f"{nominal.vbn:.4f}"], ["VBC (V)", f"{nominal.vbc:.4f}"],
        ["master current (uA)", f"{nominal.master_current * 1e6:.3f}"],
        ["unit current (uA)", f"{unit_point['current'] * 1e6:.3f}"],
        ["MS gm/ID (1/V)", f"{unit_point['ms'].gm_id:.2f}"], ["MC gm/ID (1/V)", f"{unit_point['mc'].gm_id:.2f}"],
        ["MS VDS, VDSAT (V)", f"{unit_point['ms'].vds:.3f}, {unit_point['ms'].vdsat:.3f}"],
        ["MC VDS, VDSAT (V)", f"{unit_point['mc'].vds:.3f}, {unit_point['mc'].vdsat:.3f}"],
        ["swapper drop (mV)", f"{unit_point['drop'] * 1e3:.2f}"],
        ["rout (Mohm)", f"{unit_point['rout'] / 1e6:.2f}"]])

    lines += ["Checks", "------", "",
              f"Each check is taken at every corner of signoff/fbdac.limits.toml, at {', '.join(f'{t:g}' for t in tables.TEMPS)} C, "
              f"VDD {' and '.join(f'{v:g}' for v in VDD)} V, vout {' and '.join(f'{v:g}' for v in VOUT)} V, and with the "
              f"reference at its nominal current and {CURRENT_SPREAD * 100:g} % above it. The rppd corner moves no device "
              "of the unit or the distribution, so it leaves these figures alone. The table gives the worst case of each.", ""]
    lines += list_table(["check", "worst case", "value", "bound", "result"],
                        [[row.item, row.case, f"{row.value:.4g}", f"{'at least' if row.sense == 'min' else 'at most'} {row.bound:g}",
                          "met" if row.ok else "not met"] for row in checked])

    lines += ["The margins are small because MS and MC share little headroom at 85 C. The table sets the VBC branch "
              "beside an ideal VBC, chosen at each case for equal margins of MS and MC, at 85 C, VDD 1.08 V, "
              f"vout 0.45 V and the current {CURRENT_SPREAD * 100:g} % high.", ""]
    lines += list_table(["corner", "ideal VBC (V)", "equal margin (V)", "MS VDSAT (V)", "VBC of the branch (V)",
                         "MS margin (V)", "MC margin (V)"],
                        [[row["corner"], f"{row['ideal']:.4f}", f"{row['equal']:.4f}", f"{row['vdsat']:.4f}",
                          f"{row['vbc']:.4f}", f"{row['ms']:.4f}", f"{row['mc']:.4f}"] for row in headroom])

    lines += ["Matching budget", "---------------", "",
              "Sigma over mean of one unit current at tt, VDD 1.08 V and vout 0.6 V, in %. The shared part is the "
              "master source and the pmos ratio of the master and reference branches before trim; after the trim at "
              "27 C only its threshold part returns, in proportion to the change of gm/ID. The reference's own "
              "mismatch is not in these figures. The trim step is "
              f"{TRIM_STEP_PCT:.3f} %, and its quantisation is the step over sqrt(12).", ""]
    lines += list_table(["temperature (C)", "unit's own", "shared, untrimmed", "shared, after trim", "trim quantisation",
                         "total after trim", "limit"],
                        [[f"{row['temp']:g}", f"{row['own']:.3f}", f"{row['shared']:.3f}", f"{row['residual']:.3f}",
                          f"{row['quantisation']:.3f}", f"{row['total']:.3f}", f"{SIGMA_LIMIT_PCT:g}"] for row in sigma])

    lines += ["Faults", "------", "",
              f"A fault whose predicted figure lies within {FAULT_FLAG * 100:g} % of its limit is flagged, because "
              "signoff may or may not catch it.", ""]
    body = []
    for row in predicted:
        caught = row["faulty"] < row["limit"] if row["sense"] == "min" else row["faulty"] > row["limit"]
        verdict = "flagged" if flagged(row["faulty"], row["limit"]) else ("caught" if caught else "not caught")
        body.append([row["fault"], row["figure"], f"{row['nominal']:.3f}", f"{row['faulty']:.3f}",
                     f"{row['limit']:g}", row["case"], verdict])
    lines += list_table(["fault", "figure", "nominal", "with the fault", "limit", "worst case", "prediction"], body)

    lines += ["Supply", "------", "",
              f"The distribution with its reference branch draws {current.value:.1f} uA at worst ({current.case}), "
              f"against {SUPPLY_LIMIT_UA:g} uA for the whole block. The reference itself is not in this figure.", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="gotbias size", description="size the unit cell and the distribution")
    parser.add_argument("--out", type=Path, default=SIZES)
    parser.add_argument("--report", type=Path, default=ROOT / "doc" / "engine_report.rst")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        start(args.workers)
        design = size()
        checked = check(design)
        sigma = budget(design)
        predicted = faults(design)
        current = supply(design)
        nominal = chain(design, Case("tt", 27, VDD_NOMINAL, VMID))
        headroom = hot_headroom(design)
    except (SizingError, lookup.QueryError, lookup.TableError, mismatch.MismatchError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    finally:
        if _pool is not None:
            _pool.terminate()
    bad = failures(checked) + ([current] if not current.ok else [])
    for row in bad:
        print(f"size: {row.item} is {row.value:.4g} at {row.case}, bound {row.bound:g}", file=sys.stderr)
    if bad:
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text(design))
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(design, checked, sigma, predicted, current, nominal, headroom))
    print(f"size: wrote {args.out} and {args.report}")
    return 0
