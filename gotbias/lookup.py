import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.optimize import brentq

from gotbias import tables
from gotbias.tables import TableError

FOLDER = Path("build/tables")

AXES = ("l", "vsb", "vgs", "vds")

# interpolated in log, because they change by decades or in proportion to L across the grid
LOG = ("id", "gm", "gds", "gmb", "sid", "sfl", "cgg", "cgs", "cgd", "cgb")
LINEAR = ("vth", "vdsat")


class QueryError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    device: str
    corner: str
    temp: float
    l: float
    vsb: float
    vgs: float
    vds: float
    id_w: float
    gm_id: float
    gds_id: float
    gmb_id: float
    vth: float
    vdsat: float
    cgg_w: float
    cgs_w: float
    cgd_w: float
    cgb_w: float
    ft: float
    sid_w: float
    sfl_w: float


@dataclass
class Table:
    """One device, corner and temperature, with every signed column as a magnitude."""
    device: str
    corner: str
    temp: float
    axes: dict
    values: dict
    source: Path


def bad_line(file: Path) -> str:
    with open(file) as handle:
        header = handle.readline().rstrip("\n").split(",")
        for number, line in enumerate(handle, start=2):
            fields = line.rstrip("\n").split(",")
            if len(fields) != len(header):
                return f"line {number} has {len(fields)} fields, not {len(header)}"
            for name, field in zip(header, fields):
                if name in ("device", "corner"):
                    continue
                try:
                    float(field)
                except ValueError:
                    return f"line {number}: {name} is {field!r}"
    return "no line could be singled out"


def read(file: Path, device: str, corner: str) -> dict:
    """Every temperature of one table file as a Table, checked against its device."""
    tables.check_case(device, corner)
    file = Path(file)
    if not file.is_file():
        raise TableError(f"{file} is missing; run make tables")

    numeric = [name for name in tables.COLUMNS if name not in ("device", "corner")]
    try:
        frame = pd.read_csv(file, dtype={name: "float64" for name in numeric} | {"device": str, "corner": str})
    except (ValueError, pd.errors.ParserError):
        raise TableError(f"{file}: {bad_line(file)}") from None
    if list(frame.columns) != list(tables.COLUMNS):
        raise TableError(f"{file}: columns are {list(frame.columns)}")
    if frame.isna().any().any():
        raise TableError(f"{file}: {bad_line(file)}")
    if not np.all(np.isfinite(frame[numeric].to_numpy())):
        raise TableError(f"{file}: a value is not finite")
    if set(frame["device"]) != {device} or set(frame["corner"]) != {corner}:
        raise TableError(f"{file} holds {sorted(set(frame['device']))} at {sorted(set(frame['corner']))}, "
                         f"not {device} at {corner}")

    # the sign of the drain current tells the device, so a table under the wrong name fails here
    sign = 1 if device == "nmos" else -1
    conducting = frame[frame["vds"] != 0]
    if len(conducting) == 0 or np.any(np.sign(conducting["id"]) != sign):
        other = "a pmos" if device == "nmos" else "an nmos"
        raise TableError(f"{file}: drain currents have the sign of {other} table")
    for name in tables.SIGNED:
        frame[name] = sign * frame[name]
    for name in ("vsb", "vgs", "vds", "vdsat"):
        if np.any(frame[name] < 0):
            raise TableError(f"{file}: {name} has the wrong sign for {device}")

    found = {}
    for temp, part in frame.groupby("temp"):
        axes = {name: np.unique(part[name].to_numpy()) for name in AXES}
        shape = tuple(len(axes[name]) for name in AXES)
        if len(part) != math.prod(shape) or part.duplicated(list(AXES)).any():
            raise TableError(f"{file}: the grid at {temp} C is not complete")
        part = part.sort_values(list(AXES))
        values = {name: part[name].to_numpy().reshape(shape) for name in LOG + LINEAR}
        found[float(temp)] = Table(device, corner, float(temp), axes, values, file)
    return found


# the file's time and size are part of the key, so a table rebuilt under a running process is read again
@lru_cache(maxsize=None)
def cached(file: Path, stamp: tuple, device: str, corner: str) -> dict:
    return read(file, device, corner)


def table(device: str, corner: str, temp: float, folder: Path = FOLDER) -> Table:
    file = tables.path(folder, device, corner).resolve()
    if not file.is_file():
        raise TableError(f"{file} is missing; run make tables")
    status = file.stat()
    found = cached(file, (status.st_mtime_ns, status.st_size), device, corner)
    if float(temp) not in found:
        held = ", ".join(f"{value:g}" for value in sorted(found))
        raise QueryError(f"temperature {temp} C is not in the {device} {corner} table ({held} C)")
    return found[float(temp)]


def stencil(axis: np.ndarray, x: float, name: str, log: bool = False):
    """Start index and cubic Lagrange weights of the four nodes around x."""
    low, high = axis[0], axis[-1]
    slack = 1e-9 * max(1.0, abs(high))
    if not low - slack <= x <= high + slack:
        raise QueryError(f"{name} = {x:g} is outside the table ({low:g} to {high:g})")
    nodes = np.log(axis) if log else axis
    at = math.log(x) if log else x
    count = min(4, len(nodes))
    start = int(np.searchsorted(nodes, at)) - 2
    start = max(0, min(start, len(nodes) - count))
    chosen = nodes[start:start + count]
    weights = np.ones(count)
    for i in range(count):
        for j in range(count):
            if i != j:
                weights[i] *= (at - chosen[j]) / (chosen[i] - chosen[j])
    return start, weights


def interpolate(found: Table, l: float, vsb: float, vgs: float, vds: float, names: tuple = LOG + LINEAR) -> dict:
    picks = [
        stencil(found.axes["l"], l, "L", log=True),
        stencil(found.axes["vsb"], vsb, "VSB"),
        stencil(found.axes["vgs"], vgs, "VGS"),
        stencil(found.axes["vds"], vds, "VDS"),
    ]
    window = tuple(slice(start, start + len(weights)) for start, weights in picks)
    wl, wb, wg, wd = (weights for _, weights in picks)

    result = {}
    for name in names:
        block = found.values[name][window]
        if name in LINEAR:
            result[name] = float(np.einsum("abcd,a,b,c,d->", block, wl, wb, wg, wd))
            continue
        if name not in LOG:
            raise QueryError(f"the table has no column {name!r}")

        # the vds = 0 column carries no current, so it is taken in linear units
        positive = np.all(block > 0, axis=(0, 1, 2))
        along = np.einsum("abcd,a,b,c->d", block, wl, wb, wg)
        if positive.any():
            along[positive] = np.exp(np.einsum("abcd,a,b,c->d", np.log(block[..., positive]), wl, wb, wg))
        result[name] = float(along @ wd)
    return result


def point(device: str, corner: str, temp: float, l: float, vsb: float, vds: float,
          vgs: float = None, gm_id: float = None, folder: Path = FOLDER) -> Point:
    """The device at one bias, per um of width, with voltages as magnitudes.

    Either vgs or gm_id is given.  For pmos every voltage is source-referred
    (vsg, vsd, vbs) and every value is a magnitude.
    """
    if (vgs is None) == (gm_id is None):
        raise QueryError("give exactly one of vgs and gm_id")
    found = table(device, corner, temp, folder)
    if gm_id is not None:
        vgs = solve_vgs(found, l, vsb, vds, gm_id)

    value = interpolate(found, l, vsb, vgs, vds)
    current = value["id"]
    if not current > 0:
        raise QueryError(f"no drain current at VGS {vgs:g} V, VDS {vds:g} V, so gm/ID is undefined")
    if not value["cgg"] > 0:
        raise QueryError(f"gate capacitance is not positive at VGS {vgs:g} V, VDS {vds:g} V")
    return Point(
        device=device, corner=corner, temp=found.temp, l=l, vsb=vsb, vgs=vgs, vds=vds,
        id_w=current,
        gm_id=value["gm"] / current,
        gds_id=value["gds"] / current,
        gmb_id=value["gmb"] / current,
        vth=value["vth"],
        vdsat=value["vdsat"],
        cgg_w=value["cgg"],
        cgs_w=value["cgs"],
        cgd_w=value["cgd"],
        cgb_w=value["cgb"],
        ft=value["gm"] / (2 * math.pi * value["cgg"]),
        sid_w=value["sid"],
        sfl_w=value["sfl"],
    )


def solve_vgs(found: Table, l: float, vsb: float, vds: float, target: float) -> float:
    """VGS on the strong-inversion side of the gm/ID peak where gm/ID equals target."""
    def ratio(vgs):
        value = interpolate(found, l, vsb, vgs, vds)
        if not value["id"] > 0:
            return float("nan")
        return value["gm"] / value["id"]

    nodes = found.axes["vgs"]
    curve = np.array([ratio(vgs) for vgs in nodes])
    if not np.any(np.isfinite(curve)):
        raise QueryError(f"no drain current at VDS {vds:g} V")
    peak = int(np.nanargmax(curve))
    if target > curve[peak]:
        raise QueryError(f"gm/ID = {target:g} /V is above the table's peak of {curve[peak]:.4g} /V")
    if target < curve[-1]:
        raise QueryError(f"gm/ID = {target:g} /V is below the table's {curve[-1]:.4g} /V at VGS {nodes[-1]:g} V")
    for k in range(peak, len(nodes) - 1):
        if curve[k] >= target >= curve[k + 1]:
            if curve[k] == target:
                return float(nodes[k])
            return float(brentq(lambda vgs: ratio(vgs) - target, nodes[k], nodes[k + 1], xtol=1e-7))
    raise QueryError(f"gm/ID = {target:g} /V is not reached monotonically above the peak")
