from dataclasses import dataclass, fields, replace

import numpy as np

from gotbias import tables
from gotbias.sizing import resistors
from gotbias.sizing.conditions import Batch, Case, SizingError, corners
from gotbias.sizing.devices import FINGER_W, Device, columns, op
from gotbias.sizing.devices import current as device_current
from gotbias.sizing.resistors import Resistor

# the distribution is sized for this reference current; the trim holds the real one to it
REFERENCE_UA = 10.0

BITS = 7
CODES = 2 ** BITS
MID_CODE = 64

# beta multiplier: the wide device carries K times the fingers of the diode
K = 8

# the kit's least nmos width, to which the fault startup_min_width shrinks the start-up devices
MIN_WIDTH_UM = 0.15

# drop across the cascode bias resistors at tt and 27 C, which sets the drain of the devices below
VCN_RISE_V = 0.12
VCP_DROP_V = 0.2

# the pull-ups of the start-up nodes are 0.15 um wide and 40 um long, beyond the tables' width and length,
# so their current is scaled from a 5 um finger at 10 um
PULLUP_W_UM = 0.15
PULLUP_L_UM = 40.0
PULLUP_TABLE_L_UM = 10.0

PASSES = 5
BISECTIONS = 36
NEWTON_STEPS = 12


def current(batch: Batch) -> np.ndarray:
    """The ideal reference that the distribution is sized with, scaled by each case."""
    return REFERENCE_UA * 1e-6 * batch.scale


@dataclass(frozen=True)
class Reference:
    p1: Device
    p2: Device
    p1c: Device
    p2c: Device
    n1: Device
    n2: Device
    n1c: Device
    n2c: Device
    pcb: Device
    ncb: Device
    ncp: Device
    pcp: Device
    q: Device
    mf: Device
    nd: Device
    nmc: Device
    nm: Device
    nop: Device
    noc: Device
    ncas: Device
    nr: Device
    pr: Device
    pullup: Device
    sense: Device
    start: Device
    switch1: Device
    switch2: Device
    inverter_p: Device
    inverter_n: Device
    r1: Resistor
    r1_segments: tuple
    r2: Resistor
    r2_segments: tuple
    rcb: Resistor
    rcp: Resistor


MOS = tuple(field.name for field in fields(Reference) if field.type in (Device, "Device"))

# every device whose mismatch moves the output; the logic, the switches and the start-up are left out
MATCHED = ("p1", "p2", "p1c", "p2c", "n1", "n2", "n1c", "n2c", "pcb", "ncb", "ncp", "pcp", "q", "mf", "nd", "nmc",
           "nm", "nop", "noc", "ncas", "nr", "pr")


def finger(kind: str, fingers: int, l: float) -> Device:
    return Device(kind, FINGER_W * fingers, l, fingers)


def topology() -> dict:
    """Devices whose sizes are set by the topology rather than by a search: lengths on the table's grid,
    loop devices in weak inversion at 0.2 to 0.3 uA a finger, mirrors and cascodes at 10 um."""
    return {
        "p1": finger("pmos", 4, 10.0), "p2": finger("pmos", 4, 10.0),
        "p1c": finger("pmos", 4, 3.0), "p2c": finger("pmos", 4, 3.0),
        "n1": finger("nmos", 6, 10.0), "n2": finger("nmos", 6 * K, 10.0),
        "n1c": finger("nmos", 6, 10.0), "n2c": finger("nmos", 6 * K, 10.0),
        "pcb": finger("pmos", 4, 10.0), "ncb": finger("nmos", 1, 10.0),
        "ncp": finger("nmos", 3, 10.0), "pcp": finger("pmos", 1, 3.0),
        "q": finger("pmos", 8, 1.5), "mf": finger("pmos", 16, 1.5),
        "nd": finger("nmos", 8, 10.0), "nmc": finger("nmos", 8, 10.0), "nm": finger("nmos", 8, 10.0),
        "nop": finger("nmos", 36, 10.0), "noc": finger("nmos", 30, 10.0),
        "ncas": finger("nmos", 8, 1.5), "nr": finger("nmos", 1, 3.0), "pr": finger("pmos", 1, 10.0),
        "pullup": Device("pmos", PULLUP_W_UM, PULLUP_L_UM, 1), "sense": finger("nmos", 6, 5.5),
        "start": finger("nmos", 1, 1.5),
        "switch1": finger("nmos", 8, 0.13), "switch2": finger("pmos", 8, 0.13),
        "inverter_p": Device("pmos", 1.0, 0.13, 1), "inverter_n": Device("nmos", 0.5, 0.13, 1),
    }


def min_width_start(reference: Reference) -> Reference:
    return replace(reference, start=Device("nmos", MIN_WIDTH_UM, reference.start.l, 1))


def bits(codes) -> np.ndarray:
    """Bit k of every code, one row a bit."""
    codes = np.asarray(codes, dtype=int)
    if ((codes < 0) | (codes >= CODES)).any():
        raise SizingError(f"a trim code lies outside 0 to {CODES - 1}")
    return np.array([(codes >> k) & 1 for k in range(BITS)], dtype=bool)


def bisect(function, low, high, steps: int = BISECTIONS) -> np.ndarray:
    """Root of function between low and high at every case, by halving; a case without a change of
    sign ends at the end whose sign it keeps."""
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float) * np.ones_like(low)
    low = low * np.ones_like(high)
    at_low = np.sign(function(low))
    for _ in range(steps):
        middle = (low + high) / 2
        same = np.sign(function(middle)) == at_low
        low = np.where(same, middle, low)
        high = np.where(same, high, middle)
    return (low + high) / 2


def inside(vgs, vds, vsb) -> tuple:
    """Terminal voltages clipped to the tables; a node that a search drives past them gives the end value."""
    return (np.clip(vgs, 0.0, tables.VMAX), np.clip(vds, 1e-4, tables.VMAX),
            np.clip(vsb, 0.0, tables.VSB[-1]))


class Circuit:
    """The reference at every case of a batch: sheet resistance, trim code and, for the mismatch
    sensitivities, a threshold and current-factor shift of each device at each case."""

    def __init__(self, reference: Reference, batch: Batch, sheet, codes, shifts: dict = None, scales=(1.0, 1.0)):
        self.reference = reference
        self.scales = [np.broadcast_to(np.asarray(scale, dtype=float), (len(batch),)) for scale in scales]
        self.batch = batch
        count = len(batch)
        self.sheet = np.broadcast_to(np.asarray(sheet, dtype=float), (count,))
        self.temp = np.array([case.temp for case in batch.cases], dtype=float)
        self.bits = bits(np.broadcast_to(np.asarray(codes), (count,)))
        self.shifts = shifts or {}

    def device(self, name: str) -> Device:
        return getattr(self.reference, name)

    def shift(self, name: str) -> tuple:
        return self.shifts.get(name, (0.0, 0.0))

    def amps(self, name, vgs, vds, vsb=0.0):
        threshold, factor = self.shift(name)
        vgs, vds, vsb = inside(vgs - threshold, vds, vsb)
        return device_current(self.device(name), self.batch, vgs, vds, vsb) * (1 + factor)

    def vgs(self, name, amps, vds, vsb=0.0):
        """Gate voltage that passes amps, by Newton steps on the log of the current; a case that has
        not settled after them is bisected, and a current beyond the table's range gives its end."""
        threshold, factor = self.shift(name)
        _, vds, vsb = inside(0.0, vds, vsb)
        device = self.device(name)
        target = np.log(np.maximum(amps, 1e-15) / (1 + factor))
        high = tables.VMAX - vsb
        vgs = np.full(len(self.batch), 0.35)
        settled = np.zeros(len(self.batch), dtype=bool)
        with np.errstate(divide="ignore", invalid="ignore"):
            for _ in range(NEWTON_STEPS):
                found = columns(device, self.batch, vgs, vds, vsb, ("id", "gm"))
                step = (np.log(found["id"]) - target) * found["id"] / found["gm"]
                step = np.where(np.isfinite(step), np.clip(step, -0.1, 0.1), 0.0)
                settled = np.abs(step) < 1e-7
                vgs = np.clip(vgs - step, 0.0, high)
                if settled.all():
                    return vgs + threshold
        if not settled.all():
            def excess(value):
                return np.log(np.maximum(device_current(device, self.batch, value, vds, vsb), 1e-30)) - target
            vgs = np.where(settled, vgs, bisect(excess, np.zeros(len(self.batch)), high))
        return vgs + threshold

    def point(self, name, vgs, vds, vsb=0.0):
        return op(self.device(name), self.batch, *inside(vgs, vds, vsb))

    def ohms(self, resistor: Resistor) -> np.ndarray:
        return resistors.resistance(resistor, self.sheet, self.temp)

    def on_resistance(self, name, vgs, vsb):
        found = columns(self.device(name), self.batch, vgs, 0.0, vsb, ("gds",))
        return 1 / found["gds"]

    # trim chains

    def chain1(self, amps) -> np.ndarray:
        """R1 with its segments; the nmos switches sit at the VSS end, bit 0 lowest."""
        vdd = self.batch.vdd
        node = np.zeros(len(self.batch))
        total = np.zeros(len(self.batch))
        for k in range(BITS):
            segment = self.ohms(self.reference.r1_segments[k])
            switch = self.on_resistance("switch1", vdd - node, node)
            part = np.where(self.bits[k], segment * switch / (segment + switch), segment)
            total = total + part
            node = node + amps * part
        return (total + self.ohms(self.reference.r1)) * self.scales[0]

    def chain2(self, amps) -> np.ndarray:
        """R2 with its segments; the pmos switches sit at the VDD end, bit 6 highest."""
        vdd = self.batch.vdd
        node = np.array(vdd, dtype=float)
        total = np.zeros(len(self.batch))
        for k in reversed(range(BITS)):
            segment = self.ohms(self.reference.r2_segments[k])
            switch = self.on_resistance("switch2", node, vdd - node)
            part = np.where(self.bits[k], segment * switch / (segment + switch), segment)
            total = total + part
            node = node - amps * part
        return (total + self.ohms(self.reference.r2)) * self.scales[1]

    # loops

    def solve(self, vbp=None) -> dict:
        vdd = self.batch.vdd
        count = len(self.batch)
        vbp = vdd - 0.5 if vbp is None else np.broadcast_to(np.asarray(vbp, dtype=float), (count,))
        ones = np.ones(count)
        a1, a2 = 0.08 * ones, 0.15 * ones
        p1d = p2d = vdd - 0.2
        vcn, vcp = 0.35 * ones, vdd - 0.6
        i2 = 1e-6 * ones
        d, dm, e, ic = vdd - 0.6, 0.1 * ones, 0.2 * ones, 1e-6 * ones
        for _ in range(PASSES):
            # ptat: the gate line a, found from the balance of N2 against the mirror of N1
            r1 = self.chain1(i2)

            def balance(a):
                i1 = self.amps("n1", a, a1)
                vsg = self.vgs("p1", i1, vdd - p1d)
                branch = self.amps("p2", vsg, vdd - p2d)
                top = branch * r1
                return self.amps("n2", a - top, a2 - top, top) - branch
            a = bisect(balance, 0.02, 0.7)
            i1 = self.amps("n1", a, a1)
            vsg = self.vgs("p1", i1, vdd - p1d)
            i2 = self.amps("p2", vsg, vdd - p2d)
            b = vdd - vsg
            r1t = i2 * r1

            a1 = bisect(lambda s: self.amps("n1c", vcn - s, a - s, s) - i1, 1e-3, np.minimum(vcn, a) - 1e-3)
            a2 = bisect(lambda s: self.amps("n2c", vcn - s, b - s, s) - i2, r1t + 1e-3, np.minimum(vcn, b) - 1e-3)
            p1d = bisect(lambda x: self.amps("p1c", x - vcp, x - a, vdd - x) - i1, np.maximum(vcp, a) + 1e-3, vdd)
            p2d = bisect(lambda x: self.amps("p2c", x - vcp, x - b, vdd - x) - i2, np.maximum(vcp, b) + 1e-3, vdd)

            # cascode bias lines: a diode over a resistor each
            icb = self.amps("pcb", vdd - b, vdd - vcn)
            rise = icb * self.ohms(self.reference.rcb)
            vcn = rise + self.vgs("ncb", icb, vcn - rise, rise)
            icp = self.amps("ncp", a, vcp)
            fall = icp * self.ohms(self.reference.rcp)
            vcp = vdd - fall - self.vgs("pcp", icp, vdd - fall - vcp, fall)

            # ctat: the current of R2 whose drop equals the source-gate voltage of Q at the mirrored current
            r2 = self.chain2(ic)

            def drop(amps):
                line = self.vgs("nd", amps, e)
                return amps * r2 - self.vgs("q", self.amps("nm", line, dm), vdd - d)
            ic = np.exp(bisect(lambda x: drop(np.exp(x)), np.log(1e-9), np.log(30e-6)))
            for _ in range(2):
                e = self.vgs("nd", ic, e)
            iq = self.amps("nm", e, dm)
            c = vdd - ic * r2
            d = c - self.vgs("mf", ic, c - e)
            dm = bisect(lambda s: self.amps("nmc", vcn - s, d - s, s) - iq, 1e-3, np.minimum(vcn, d) - 1e-3)

        # output: both copies into one node, held by a regulated cascode
        om, rg = 0.15 * ones, 0.45 * ones
        for _ in range(4):
            ipr = self.amps("pr", vdd - b, vdd - rg)
            om = self.vgs("nr", ipr, rg)
            ptat = self.amps("nop", a, om)
            ctat = self.amps("noc", e, om)
            out = ptat + ctat
            rg = om + self.vgs("ncas", out, vbp - om, om)

        pullup = self.pullup()
        return {
            "out": out, "ptat": ptat, "ctat": ctat, "i1": i1, "i2": i2, "ic": ic, "iq": iq, "icb": icb, "icp": icp,
            "ipr": ipr, "pullup": pullup,
            "supply": i1 + i2 + icb + icp + ic + iq + ipr + 2 * pullup,
            "nodes": {"a": a, "a1": a1, "a2": a2, "b": b, "r1t": r1t, "p1d": p1d, "p2d": p2d, "vcn": vcn, "vcp": vcp,
                      "c": c, "d": d, "dm": dm, "e": e, "om": om, "rg": rg, "vbp": vbp},
            "r1": r1, "r2": r2,
        }

    def pullup(self) -> np.ndarray:
        """Current of one start-up pull-up with the start-up node low."""
        table = Device("pmos", FINGER_W, PULLUP_TABLE_L_UM, 1)
        scale = (PULLUP_W_UM / FINGER_W) * (PULLUP_TABLE_L_UM / PULLUP_L_UM)
        vdd = self.batch.vdd
        return device_current(table, self.batch, vdd, vdd, 0.0) * scale

    def margins(self, found: dict) -> dict:
        """Drain-source voltage over its saturation voltage, less one, of every device in a current path."""
        vdd = self.batch.vdd
        node = found["nodes"]
        a, a1, a2, b, r1t = node["a"], node["a1"], node["a2"], node["b"], node["r1t"]
        p1d, p2d, vcn, vcp, c, d, dm, e, om, rg, vbp = (node[key] for key in
                                                         ("p1d", "p2d", "vcn", "vcp", "c", "d", "dm", "e", "om",
                                                          "rg", "vbp"))
        points = {
            "p1": self.point("p1", vdd - b, vdd - p1d), "p2": self.point("p2", vdd - b, vdd - p2d),
            "p1c": self.point("p1c", p1d - vcp, p1d - a, vdd - p1d),
            "p2c": self.point("p2c", p2d - vcp, p2d - b, vdd - p2d),
            "n1": self.point("n1", a, a1), "n2": self.point("n2", a - r1t, a2 - r1t, r1t),
            "n1c": self.point("n1c", vcn - a1, a - a1, a1), "n2c": self.point("n2c", vcn - a2, b - a2, a2),
            "q": self.point("q", vdd - c, vdd - d), "mf": self.point("mf", c - d, c - e),
            "nm": self.point("nm", e, dm), "nmc": self.point("nmc", vcn - dm, d - dm, dm),
            "nop": self.point("nop", a, om), "noc": self.point("noc", e, om),
            "ncas": self.point("ncas", rg - om, vbp - om, om), "pr": self.point("pr", vdd - b, vdd - rg),
        }
        return {name: point.vds - point.vdsat for name, point in points.items()}


def batch_of(cases: list) -> Batch:
    """The batch of (corner, res, temp, vdd) cases, for the devices' tables."""
    return Batch([Case(corner, temp, vdd) for corner, _, temp, vdd in cases])


def evaluate(reference: Reference, cases: list, codes, vbp=None, shifts: dict = None, scales=(1.0, 1.0)) -> dict:
    """The reference at (corner, res, temp, vdd) cases, one code each or one for all; scales multiply
    R1 and R2 at each case."""
    sheet = [resistors.sheet(res) for _, res, _, _ in cases]
    circuit = Circuit(reference, batch_of(cases), sheet, codes, shifts, scales)
    found = circuit.solve(vbp)
    found["margins"] = circuit.margins(found)
    return found


# sizes file

def placeholder() -> Reference:
    """A reference of the topology's devices and unit resistors, whose sections name every item."""
    unit = Resistor(resistors.WIDTH_UM, 1.0)
    return Reference(**topology(), r1=unit, r1_segments=(unit,) * BITS, r2=unit, r2_segments=(unit,) * BITS,
                     rcb=unit, rcp=unit)


def sections(reference: Reference) -> list:
    """(section, kind, item) of every device and resistor, in the order of the sizes file."""
    found = [(name, "mos", getattr(reference, name)) for name in MOS]
    found += [("r1", "rppd", reference.r1), ("r2", "rppd", reference.r2)]
    found += [(f"r1_{k}", "rppd", segment) for k, segment in enumerate(reference.r1_segments)]
    found += [(f"r2_{k}", "rppd", segment) for k, segment in enumerate(reference.r2_segments)]
    return found + [("rcb", "rppd", reference.rcb), ("rcp", "rppd", reference.rcp)]


# sizing

NOMINAL = ("tt", "typ", 27.0, 1.2)

# the trim must reach this far beyond the untrimmed spread at 27 C, and no step may exceed the largest
TRIM_MARGIN = 0.03
STEP_LIMIT = 0.005
FIRST_STEP = 0.0037
SIZING_STEPS = 12


def switch_resistance(device: Device) -> float:
    """On-resistance of a trim switch with its gate at 1.2 V and its source at a rail, at tt and 27 C."""
    batch = Batch([Case("tt", 27.0)])
    found = columns(device, batch, 1.2, 0.0, 0.0, ("gds",))
    return float(1 / found["gds"][0])


def chain(nominal: float, step: float, code: int, switch: float) -> tuple:
    """Fixed part and segments of a trim chain whose resistance is nominal at the given code. Each
    segment carries the on-resistance of its switch, which the switch leaves in place when it shorts
    it, so that every code step is one least step."""
    least = step * nominal
    fixed = nominal - (CODES - 1 - code) * least - BITS * switch
    if fixed <= 0:
        raise SizingError(f"a trim step of {100 * step:.3g} % leaves no fixed part in {nominal:.0f} ohm")
    return resistors.drawn(fixed), tuple(resistors.drawn(least * 2 ** k + switch) for k in range(BITS))


@dataclass(frozen=True)
class Plan:
    """The free choices of the reference: R1 and R2 at the nominal code, the least trim step as a
    share of them, the nominal code and the two cascode bias resistors, in ohm."""
    r1: float
    r2: float
    step: float = FIRST_STEP
    code: int = MID_CODE
    rcb: float = 200e3
    rcp: float = 400e3


def build(plan: Plan) -> Reference:
    parts = topology()
    fixed1, segments1 = chain(plan.r1, plan.step, plan.code, switch_resistance(parts["switch1"]))
    fixed2, segments2 = chain(plan.r2, plan.step, plan.code, switch_resistance(parts["switch2"]))
    return Reference(**parts, r1=fixed1, r1_segments=segments1, r2=fixed2, r2_segments=segments2,
                     rcb=resistors.drawn(plan.rcb), rcp=resistors.drawn(plan.rcp))


def outputs(reference: Reference, cases: list, code=MID_CODE) -> np.ndarray:
    return evaluate(reference, cases, code)["out"]


def size_resistors(plan: Plan) -> Plan:
    """R1 and R2 at the nominal code: 10 uA at tt and 27 C, and the same current at -40 and at 85 C.

    Newton steps in the logs of the two resistances, with slopes from differences of 0.2 %, far
    larger than the drawing grid's steps of the resistor lengths.
    """
    temps = (-40.0, 27.0, 85.0)
    cases = [("tt", "typ", temp, 1.2) for temp in temps] * 3
    delta = 2e-3
    scales = (np.repeat([1.0, np.exp(delta), 1.0], 3), np.repeat([1.0, 1.0, np.exp(delta)], 3))
    target = REFERENCE_UA * 1e-6

    def errors(logs):
        trial = build(replace(plan, r1=float(np.exp(logs[0])), r2=float(np.exp(logs[1]))))
        found = evaluate(trial, cases, plan.code, scales=scales)["out"].reshape(3, 3)
        return np.column_stack([np.log(found[:, 1] / target), (found[:, 2] - found[:, 0]) / found[:, 1]])
    logs = np.log([plan.r1, plan.r2])
    for _ in range(SIZING_STEPS):
        found = errors(logs)
        now = found[0]
        if np.abs(now).max() < 2e-4:
            return replace(plan, r1=float(np.exp(logs[0])), r2=float(np.exp(logs[1])))
        slopes = (found[1:] - now).T / delta
        logs = logs + np.clip(np.linalg.solve(slopes, -now), -0.5, 0.5)
    raise SizingError(f"no R1 and R2 give {REFERENCE_UA} uA with the temperature slope cancelled "
                      f"in {SIZING_STEPS} steps")


def trim_plan(plan: Plan, room: np.ndarray, exponent: float) -> Plan:
    """Least step and nominal code from the untrimmed currents at 27 C over the corners, as shares of
    the nominal current. Code 0 must pull the highest down and code 127 the lowest up, each with
    TRIM_MARGIN to spare. The current goes as the resistance to the power -exponent, so the chains
    span less than the currents do; the step is the least that does both, and the codes are split
    between them."""
    down = (max(room.max(), 1.0) / (1 - TRIM_MARGIN)) ** (1 / exponent) - 1
    up = 1 - (min(room.min(), 1.0) / (1 + TRIM_MARGIN)) ** (1 / exponent)
    step = (down + up) / (CODES - 1)
    code = int(np.ceil(down / step))
    largest = exponent * step / (1 - (CODES - 1 - code) * step)
    if largest > STEP_LIMIT:
        raise SizingError(f"a trim of the resistors over {-100 * up:.1f} to +{100 * down:.1f} % needs current "
                          f"steps of up to {100 * largest:.3f} %, more than {100 * STEP_LIMIT:g} %")
    return replace(plan, step=step, code=code)


START = Plan(r1=88.317e3, r2=217.403e3, step=0.0033037, code=70, rcb=162.13e3, rcp=450.95e3)


def corner_cases(temp: float = 27.0, vdd: float = 1.2) -> list:
    return [(process, res, temp, vdd) for _, process, res in corners()]


def size() -> tuple:
    """The reference and its plan: resistors for 10 uA with the slope cancelled, trim from the spread
    that they leave and from how the current follows the resistors over the codes, cascode bias
    resistors from the currents of their diodes. The search starts from the plan that it found last,
    and stops once a pass changes no figure of the plan by 0.2 %."""
    plan = START
    for _ in range(SIZING_STEPS):
        cases = [NOMINAL] * 3 + corner_cases()
        found = evaluate(build(plan), cases, [plan.code, 0, CODES - 1] + [plan.code] * (len(cases) - 3))
        room = found["out"][3:] / (REFERENCE_UA * 1e-6)
        exponent = float(np.log(found["out"][2] / found["out"][1]) / np.log(found["r1"][1] / found["r1"][2]))
        bias = replace(plan, rcb=VCN_RISE_V / float(found["icb"][0]), rcp=VCP_DROP_V / float(found["icp"][0]))
        new = size_resistors(trim_plan(bias, room, exponent))
        moved = [abs(getattr(new, name) / getattr(plan, name) - 1) for name in ("r1", "r2", "step", "rcb", "rcp")]
        settled = max(moved) < 2e-3 and new.code == plan.code
        plan = new
        if settled:
            found = build(plan)
            check_headroom(found, plan.code)
            return found, plan
    raise SizingError(f"the reference's plan did not settle in {SIZING_STEPS} passes")


def check_headroom(reference: Reference, code: int) -> None:
    """Every device in a current path saturated at ss, -40 C and 1.08 V, at each rppd corner."""
    cases = [("ss", res, -40.0, 1.08) for res in resistors.SHEET_OHM]
    margins = evaluate(reference, cases, code)["margins"]
    for name, margin in margins.items():
        index = int(np.argmin(margin))
        if margin[index] < 0:
            res = cases[index][1]
            corner = "ss" if res == "typ" else f"ss_r{res}"
            raise SizingError(f"{name.upper()} of the reference is {-1e3 * margin[index]:.1f} mV out of saturation "
                              f"at {corner}, -40 C and 1.08 V")
