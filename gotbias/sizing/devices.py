import math
from dataclasses import dataclass, fields, replace

import numpy as np
from scipy.optimize import brentq

from gotbias import lookup, tables
from gotbias.sizing.conditions import Batch, Case, SizingError

# the table that each device kind is looked up in
TABLE = {"nmos": "nmos", "pmos": "pmos"}

# every device is drawn in fingers of the table's own width, where the lookup holds
FINGER_W = tables.WIDTH_UM
L_MIN = 0.13
L_MAX = tables.LENGTHS_UM[-1]
L_STEP = 0.01

OP_NAMES = ("id", "gm", "gds", "gmb", "vdsat")

# the pmos mirror is drawn in fingers of one current; the distribution, the mismatch network and the sizes
# file all count them
FINGER_UA = 2.5
MIRROR_FINGERS = {"reference": 4, "master": 8, "loop": 1}

# roots are found to 0.1 uV, far inside the printed figures, and within a fixed count of steps
TOLERANCE = 1e-7
STEPS = 200
NEWTON_STEPS = 30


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
    """Operating point of one device, or of one device at every case of a batch; voltages and values are magnitudes."""
    id: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    gmb: np.ndarray
    vdsat: np.ndarray
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray

    @property
    def margin(self):
        return self.vds - self.vdsat

    @property
    def gm_id(self):
        return self.gm / self.id

    def item(self, index: int) -> "Op":
        return Op(**{field.name: float(getattr(self, field.name)[index]) for field in fields(self)})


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


def widened(device: Device, fingers: int) -> Device:
    """The device drawn with fingers of its own finger."""
    return replace(device, w=device.w * fingers, fingers=fingers)


# tables

_stacks = {}


def stack(kind: str) -> lookup.Stack:
    name = TABLE[kind]
    if name not in _stacks:
        members = [lookup.table(name, corner, temp, lookup.FOLDER) for corner in tables.CORNERS for temp in tables.TEMPS]
        _stacks[name] = lookup.Stack(members)
    return _stacks[name]


def preload() -> None:
    for kind in TABLE:
        found = stack(kind)
        for name in OP_NAMES:
            found.column(name)


def where(kind: str, batch: Batch) -> np.ndarray:
    name = TABLE[kind]
    if name not in batch.tables:
        found = stack(kind)
        batch.tables[name] = np.array([found.where(case.corner, case.temp) for case in batch.cases])
    return batch.tables[name]


def spread(value, batch: Batch) -> np.ndarray:
    return np.broadcast_to(np.asarray(value, dtype=float), (len(batch),))


# device evaluation

def op(device: Device, batch: Batch, vgs, vds, vsb) -> Op:
    value = lookup.values(stack(device.kind), where(device.kind, batch), device.l, vsb, vgs, vds, OP_NAMES)
    w = device.w
    return Op(id=value["id"] * w, gm=value["gm"] * w, gds=value["gds"] * w, gmb=value["gmb"] * w,
              vdsat=value["vdsat"], vgs=spread(vgs, batch), vds=spread(vds, batch), vsb=spread(vsb, batch))


def columns(device: Device, batch: Batch, vgs, vds, vsb, names: tuple) -> dict:
    """Some columns of a device at every case, currents and conductances scaled to its width."""
    found = lookup.values(stack(device.kind), where(device.kind, batch), device.l, vsb, vgs, vds, names)
    return {name: value if name in lookup.LINEAR else value * device.w for name, value in found.items()}


def current(device: Device, batch: Batch, vgs, vds, vsb) -> np.ndarray:
    found = lookup.values(stack(device.kind), where(device.kind, batch), device.l, vsb, vgs, vds, ("id",))
    return found["id"] * device.w


def solve(function, low, high, what: str, batch: Batch) -> np.ndarray:
    """Root of function in [low, high] at every case, by Chandrupatla's bracketing method.

    A case's root is latched when its own bracket closes, and a latched case is evaluated at its
    root from then on, so a case gives the same root in any batch.
    """
    count = len(batch)
    b = np.array(np.broadcast_to(np.asarray(low, dtype=float), (count,)))
    a = np.array(np.broadcast_to(np.asarray(high, dtype=float), (count,)))
    fb, fa = function(b), function(a)
    bad = ~(fa * fb <= 0)
    if bad.any():
        index = int(np.argmax(bad))
        raise SizingError(f"{what} at {batch.label(index)}: no solution between {b[index]:g} and {a[index]:g}")
    c, fc = a, fa
    t = 0.5
    done = (fa == 0) | (fb == 0)
    root = np.where(fa == 0, a, b)

    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        for _ in range(STEPS):
            if done.all():
                return root
            trial = np.where(done, root, a + t * (b - a))
            ft = function(trial)
            if np.isnan(ft).any():
                index = int(np.argmax(np.isnan(ft)))
                raise SizingError(f"{what} at {batch.label(index)}: no value at {trial[index]:g}")

            # the trial replaces the end of its own sign
            same = np.sign(ft) == np.sign(fa)
            c, fc = np.where(same, a, b), np.where(same, fa, fb)
            b, fb = np.where(same, b, a), np.where(same, fb, fa)
            a, fa = trial, ft

            closer = np.abs(fa) < np.abs(fb)
            limit = TOLERANCE / np.abs(b - c)
            finished = ~done & ((np.where(closer, fa, fb) == 0) | (limit > 0.5))
            root = np.where(finished, np.where(closer, a, b), root)
            done = done | finished

            # inverse quadratic step where the three points allow it, bisection elsewhere
            xi = (a - b) / (c - b)
            phi = (fa - fb) / (fc - fb)
            smooth = (phi * phi < xi) & ((1 - phi) * (1 - phi) < 1 - xi)
            step = fa / (fb - fa) * fc / (fb - fc) + (c - a) / (b - a) * fa / (fc - fa) * fb / (fc - fb)
            t = np.minimum(np.maximum(np.where(smooth, step, 0.5), limit), 1 - limit)
    index = int(np.argmax(~done))
    raise SizingError(f"{what} at {batch.label(index)}: no convergence in {STEPS} steps")


def newton(function, start, low, high) -> tuple:
    """Newton steps from start, function giving value and slope; the roots and where they converged.

    A step that would leave [low, high] goes halfway to the edge instead. A case that meets a zero
    slope or has not converged within a fixed count of steps is marked, so that the caller can
    settle it by bracketing.
    """
    x = np.array(start, dtype=float)
    settled = np.zeros(len(x), dtype=bool)
    failed = np.zeros(len(x), dtype=bool)
    with np.errstate(divide="ignore", invalid="ignore"):
        for _ in range(NEWTON_STEPS):
            value, slope = function(x)
            step = value / slope
            failed |= ~settled & ~np.isfinite(step)
            moved = x - step
            inside = (moved >= low) & (moved <= high)
            moved = np.where(moved < low, (x + low) / 2, np.where(moved > high, (x + high) / 2, moved))
            frozen = settled | failed
            settled |= ~frozen & inside & (np.abs(step) < TOLERANCE)
            x = np.where(frozen, x, moved)
            if (settled | failed).all():
                break
    return x, settled


def settle(residual, start, low, high, bracketed) -> np.ndarray:
    """Newton steps from start, and the bracketed root wherever they do not converge or where there is no start."""
    if start is None:
        return bracketed()
    found, settled = newton(residual, start, low, high)
    if settled.all():
        return found
    return np.where(settled, found, bracketed())


def kept(last: dict, key: str):
    """The solution kept in last under key, or None for a solve that has none to start from."""
    return None if last is None else last.get(key)


def gate(device: Device, batch: Batch, amps, vds, vsb, start=None) -> np.ndarray:
    """The gate voltage that passes amps, by Newton steps from start where one is given."""
    def residual(v):
        found = columns(device, batch, v, vds, vsb, ("id", "gm"))
        return found["id"] - amps, found["gm"]

    def bracketed():
        return solve(lambda v: current(device, batch, v, vds, vsb) - amps, 0.0, tables.VMAX - np.asarray(vsb),
                     f"gate of {device}", batch)
    return settle(residual, start, 0.0, tables.VMAX - np.asarray(vsb), bracketed)


def diode(device: Device, batch: Batch, amps, vsb=0.0, start=None) -> np.ndarray:
    """The voltage of a diode that passes amps, by Newton steps from start where one is given."""
    def residual(v):
        found = columns(device, batch, v, v, vsb, ("id", "gm", "gds"))
        return found["id"] - amps, found["gm"] + found["gds"]

    def bracketed():
        return solve(lambda v: current(device, batch, v, v, vsb) - amps, 0.02, tables.VMAX - np.asarray(vsb),
                     f"diode {device}", batch)
    return settle(residual, start, 0.02, tables.VMAX - np.asarray(vsb), bracketed)


def drop(device: Device, batch: Batch, amps, gate_voltage, drain, start=None) -> np.ndarray:
    """Drain-source voltage of a switch in triode that passes amps from drain to its source."""
    def residual(x):
        found = columns(device, batch, gate_voltage - (drain - x), x, drain - x, ("id", "gm", "gds", "gmb"))
        return found["id"] - amps, found["gm"] + found["gds"] + found["gmb"]

    def bracketed():
        return solve(lambda x: current(device, batch, gate_voltage - (drain - x), x, drain - x) - amps, 1e-6, 0.3,
                     f"switch {device}", batch)
    return settle(residual, start, 1e-6, 0.3, bracketed)


def length_for(kind: str, corner: str, temp: float, gm_id: float, amps_per_finger: float, vds: float,
               vsb: float = 0.0) -> float:
    """Length at which one finger reaches gm_id at the given current."""
    batch = Batch([Case(corner, temp)])

    def gm_id_at(l):
        finger = Device(kind, FINGER_W, l)
        vgs = gate(finger, batch, amps_per_finger, vds, vsb)
        return float(op(finger, batch, vgs, vds, vsb).gm_id[0])
    low, high = L_MIN, L_MAX
    if gm_id_at(low) < gm_id:
        return low
    if gm_id_at(high) > gm_id:
        raise SizingError(f"{kind} cannot reach gm/ID {gm_id} at {amps_per_finger * 1e6:.3g} uA a finger")
    return brentq(lambda l: gm_id_at(l) - gm_id, low, high, xtol=1e-4)


def grid(value: float, step: float = L_STEP, up: bool = True) -> float:
    count = math.ceil(value / step - 1e-9) if up else math.floor(value / step + 1e-9)
    return round(count * step, 6)


def stack_rout(ops: list):
    """Small-signal resistance looking into the top of a stack, bottom device first."""
    resistance = 1 / ops[0].gds
    for device in ops[1:]:
        resistance = resistance + (1 + (device.gm + device.gmb) * resistance) / device.gds
    return resistance


def finger_length_at_tt(kind: str, gm_id: float, amps: float, vds: float, vsb: float = 0.0) -> float:
    return grid(length_for(kind, "tt", 27, gm_id, amps, vds, vsb))
