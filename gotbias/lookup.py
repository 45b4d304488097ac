import math
import sys
from collections.abc import Mapping
from dataclasses import dataclass, field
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
LABELS = {"l": "L", "vsb": "VSB", "vgs": "VGS", "vds": "VDS"}

# layout of the binary copy; a copy of another layout is refused
BINARY_FORMAT = 1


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
    stacked: "Stack" = field(default=None, init=False, repr=False, compare=False)

    def stack(self) -> "Stack":
        if self.stacked is None:
            self.stacked = Stack([self])
        return self.stacked


def bad_line(file: Path) -> str:
    with open(file) as handle:
        header = handle.readline().rstrip("\n").split(",")
        for number, line in enumerate(handle, start=2):
            fields = line.rstrip("\n").split(",")
            if len(fields) != len(header):
                return f"line {number} has {len(fields)} fields, not {len(header)}"
            for name, field_text in zip(header, fields):
                if name in ("device", "corner"):
                    continue
                try:
                    float(field_text)
                except ValueError:
                    return f"line {number}: {name} is {field_text!r}"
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

    # a file cut inside its last value still parses, so its end is checked as well
    with open(file, "rb") as handle:
        handle.seek(-1, 2)
        if handle.read(1) != b"\n":
            raise TableError(f"{file} ends inside a line, so it was cut short")

    if not np.all(np.isfinite(frame[numeric].to_numpy())):
        raise TableError(f"{file}: a value is not finite")
    held = {name: set(frame[name].unique().tolist()) for name in ("device", "corner")}
    if held["device"] != {device} or held["corner"] != {corner}:
        raise TableError(f"{file} holds {sorted(held['device'])} at {sorted(held['corner'])}, "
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

        # a file cut between two blocks of rows leaves a smaller grid that is complete in itself
        first = next(iter(found.values()), None)
        if first is not None and not all(np.array_equal(axes[name], first.axes[name]) for name in AXES):
            raise TableError(f"{file}: the grid at {temp} C is not the grid at {first.temp:g} C")

        part = part.sort_values(list(AXES))
        values = {name: part[name].to_numpy().reshape(shape) for name in LOG + LINEAR}
        found[float(temp)] = Table(device, corner, float(temp), axes, values, file)
    return found


# binary copy

def binary_path(file: Path) -> Path:
    return Path(file).with_suffix(".npz")


def stamp(file: Path) -> tuple:
    status = Path(file).stat()
    return status.st_size, status.st_mtime_ns


def write_binary(file: Path, device: str, corner: str) -> Path:
    """Read a table file as the lookup does and keep the result beside it, stamped with the file's size and time."""
    file = Path(file)
    if not file.is_file():
        raise TableError(f"{file} is missing; run make tables")
    before = stamp(file)
    found = read(file, device, corner)
    if stamp(file) != before:
        raise TableError(f"{file} changed while it was read")

    arrays = {"format": np.array(BINARY_FORMAT), "device": np.array(device), "corner": np.array(corner),
              "csv_size": np.array(before[0]), "csv_mtime_ns": np.array(before[1]),
              "temps": np.array(sorted(found), dtype=float)}
    for index, temp in enumerate(sorted(found)):
        arrays |= {f"{index}.{name}": found[temp].axes[name] for name in AXES}
        arrays |= {f"{index}.{name}": found[temp].values[name] for name in LOG + LINEAR}
    target = binary_path(file)
    partial = target.with_name(target.stem + ".part.npz")
    np.savez(partial, **arrays)
    partial.replace(target)
    return target


class Columns(Mapping):
    """The value columns of one temperature of a binary copy, each read and checked when first asked for.

    The copy is opened again for every column, so that forked workers never share a file handle.
    """

    def __init__(self, copy: Path, index: int, temp: float, shape: tuple, stamped: tuple):
        self.copy, self.index, self.temp, self.shape, self.stamped = copy, index, temp, shape, stamped
        self.held = {}

    def __getitem__(self, name: str) -> np.ndarray:
        if name not in self.held:
            if name not in LOG + LINEAR:
                raise KeyError(name)
            if stamp(self.copy) != self.stamped:
                raise TableError(f"{self.copy} changed while it was in use; run make tables")
            try:
                with np.load(self.copy, allow_pickle=False) as data:
                    value = data[f"{self.index}.{name}"]
            except Exception as error:
                raise TableError(f"{self.copy} cannot be read ({type(error).__name__}: {error}); "
                                 "run make tables") from None
            if value.dtype != np.float64 or not np.all(np.isfinite(value)):
                raise TableError(f"{self.copy}: {name} at {self.temp:g} C is not a finite float array; "
                                 "run make tables")
            if value.shape != self.shape:
                raise TableError(f"{self.copy}: {name} at {self.temp:g} C has shape {value.shape}, "
                                 f"not {self.shape}; run make tables")
            self.held[name] = value
        return self.held[name]

    def __iter__(self):
        return iter(LOG + LINEAR)

    def __len__(self) -> int:
        return len(LOG + LINEAR)


def read_binary(copy: Path, file: Path, device: str, corner: str) -> dict:
    """Tables from the binary copy of file, or None when the copy does not match the file's size and time.

    The axes and the layout are checked here, and each value column when it is first read.
    """
    stamped = stamp(copy)
    small = ("format", "device", "corner", "csv_size", "csv_mtime_ns", "temps")
    try:
        with np.load(copy, allow_pickle=False) as data:
            names = set(data.files)
            held = {name: data[name] for name in names if name in small or name.split(".")[-1] in AXES}
    except Exception as error:
        raise TableError(f"{copy} cannot be read ({type(error).__name__}: {error}); run make tables") from None

    def entry(name):
        if name not in names:
            raise TableError(f"{copy} has no {name}; run make tables")
        return held[name]

    if entry("format").shape != () or int(entry("format")) != BINARY_FORMAT:
        raise TableError(f"{copy} is not of binary format {BINARY_FORMAT}; run make tables")
    if (int(entry("csv_size")), int(entry("csv_mtime_ns"))) != stamp(file):
        return None
    if str(entry("device")) != device or str(entry("corner")) != corner:
        raise TableError(f"{copy} holds {entry('device')} at {entry('corner')}, not {device} at {corner}")

    found = {}
    temps = entry("temps")
    if temps.ndim != 1 or len(temps) == 0:
        raise TableError(f"{copy} holds no temperature; run make tables")
    for index, temp in enumerate(temps):
        axes = {name: entry(f"{index}.{name}") for name in AXES}
        for name, value in axes.items():
            if value.dtype != np.float64 or value.ndim != 1 or not np.all(np.isfinite(value)) \
                    or np.any(np.diff(value) <= 0):
                raise TableError(f"{copy}: axis {name} at {temp:g} C does not rise; run make tables")
        missing = [name for name in LOG + LINEAR if f"{index}.{name}" not in names]
        if missing:
            raise TableError(f"{copy} has no {index}.{missing[0]}; run make tables")
        shape = tuple(len(axes[name]) for name in AXES)
        values = Columns(copy, index, float(temp), shape, stamped)
        found[float(temp)] = Table(device, corner, float(temp), axes, values, file)
    return found


def load(file: Path, device: str, corner: str) -> dict:
    """Every temperature of a table file, from its binary copy where that matches the file."""
    tables.check_case(device, corner)
    file = Path(file)
    if not file.is_file():
        raise TableError(f"{file} is missing; run make tables")
    copy = binary_path(file)
    if copy.is_file():
        found = read_binary(copy, file, device, corner)
        if found is not None:
            return found
        print(f"lookup: {copy} is stale, so {file} is read", file=sys.stderr)
    return read(file, device, corner)


# the file's time and size are part of the key, so a table rebuilt under a running process is read again
@lru_cache(maxsize=None)
def cached(file: Path, stamped: tuple, device: str, corner: str) -> dict:
    return load(file, device, corner)


def temperatures(device: str, corner: str, folder: Path = FOLDER) -> dict:
    file = tables.path(folder, device, corner).resolve()
    if not file.is_file():
        raise TableError(f"{file} is missing; run make tables")
    return cached(file, stamp(file), device, corner)


def table(device: str, corner: str, temp: float, folder: Path = FOLDER) -> Table:
    found = temperatures(device, corner, folder)
    if float(temp) not in found:
        held = ", ".join(f"{value:g}" for value in sorted(found))
        raise QueryError(f"temperature {temp} C is not in the {device} {corner} table ({held} C)")
    return found[float(temp)]


# interpolation on arrays

FOUR = np.arange(4)
OTHERS = np.array([[1, 0, 0, 0], [2, 2, 1, 1], [3, 3, 3, 2]])

# denominators of the Lagrange weights on four evenly spaced nodes, in steps
EVEN_SPANS = np.array([-1 / 6, 1 / 2, -1 / 2, 1 / 6])


class Stack:
    """Tables of one device on one grid, taken together so that each query may pick its own table."""

    def __init__(self, members: list):
        if not members:
            raise TableError("a stack needs one table or more")
        first = members[0]
        for member in members[1:]:
            if member.device != first.device:
                raise TableError(f"{member.source} holds {member.device}, not {first.device}")
            for name in AXES:
                if not np.array_equal(member.axes[name], first.axes[name]):
                    raise TableError(f"{member.source} at {member.temp:g} C has another {name} grid "
                                     f"than {first.source} at {first.temp:g} C")
        for name in AXES:
            if len(first.axes[name]) < 4:
                raise TableError(f"{first.source}: axis {name} has fewer than four nodes")
        self.members = list(members)
        self.device = first.device
        self.axes = first.axes
        self.index = {(member.corner, member.temp): number for number, member in enumerate(members)}
        self.shape = (len(members),) + tuple(len(first.axes[name]) for name in AXES)
        self.nodes = {name: np.log(self.axes[name]) if name == "l" else self.axes[name] for name in AXES}
        self.columns = {}
        self.known = {}

        # a query a hair past an edge is taken as on it
        self.bounds = {}
        self.spans = {}
        for name in AXES:
            axis = self.axes[name]
            slack = 1e-9 * max(1.0, abs(axis[-1]))
            self.bounds[name] = (axis[0] - slack, axis[-1] + slack)

            # denominators of the Lagrange weights for every start of four nodes, taken once
            chosen = self.nodes[name][np.arange(len(axis) - 3)[:, None] + FOUR]
            product = np.ones_like(chosen)
            for i in range(4):
                for j in range(4):
                    if i != j:
                        product[:, i] *= chosen[:, i] - chosen[:, j]
            self.spans[name] = 1 / product

        # flat offsets of the 4 x 4 x 4 x 4 nodes around a point, vds first, then l, vsb and vgs
        strides = np.cumprod((1,) + self.shape[:0:-1])[::-1]
        self.strides = dict(zip(("table",) + AXES, strides))

        grids = np.meshgrid(*(np.arange(4) * self.strides[name] for name in ("vds", "l", "vsb", "vgs")),
                            indexing="ij")
        self.offsets = sum(grids).reshape(4, 64)

        # evenly spaced voltage axes are located by arithmetic: origin, step, last start, edge slack in steps, stride
        self.evenly = {}
        for name in AXES[1:]:
            axis = self.axes[name]
            step = (axis[-1] - axis[0]) / (len(axis) - 1)
            if np.allclose(np.diff(axis), step, rtol=0, atol=1e-9):
                slack = axis[0] - self.bounds[name][0]
                self.evenly[name] = (axis[0], step, float(len(axis) - 4), slack / step, self.strides[name])

    def where(self, corner: str, temp: float) -> int:
        key = (corner, float(temp))
        if key not in self.index:
            raise QueryError(f"{self.device} at {corner}, {temp} C is not loaded")
        return self.index[key]

    def column(self, name: str) -> tuple:
        """Flat values, and for a log column their logs and whether the block of 4 x 4 x 4 nodes
        in l, vsb and vgs that starts at each node is positive throughout."""
        if name not in self.columns:
            if name not in LOG + LINEAR:
                raise QueryError(f"the table has no column {name!r}")
            grid = np.stack([member.values[name] for member in self.members])
            if name in LINEAR:
                self.columns[name] = (grid.ravel(), None, None)
            else:
                positive = grid > 0
                logs = np.log(np.where(positive, grid, 1.0))

                # a block may start only where four nodes follow on each of l, vsb and vgs
                window = positive
                for axis in (1, 2, 3):
                    length = window.shape[axis] - 3
                    window = (window.take(range(0, length), axis) & window.take(range(1, length + 1), axis)
                              & window.take(range(2, length + 2), axis) & window.take(range(3, length + 3), axis))
                block = np.zeros_like(positive)
                block[:, :window.shape[1], :window.shape[2], :window.shape[3]] = window
                self.columns[name] = (grid.ravel(), logs.ravel(), block.ravel())
        return self.columns[name]


def stencils(stack: Stack, name: str, x: np.ndarray) -> tuple:
    """Start index and cubic Lagrange weights of the four nodes around each x on one axis."""
    low, high = stack.bounds[name]
    if x.min() < low or x.max() > high:
        bad = x[(x < low) | (x > high)][0]
        axis = stack.axes[name]
        raise QueryError(f"{LABELS[name]} = {bad:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")
    nodes = stack.nodes[name]
    at = np.log(x) if name == "l" else x
    start = np.minimum(np.maximum(np.searchsorted(nodes, at) - 2, 0), len(nodes) - 4)
    away = at[:, None] - nodes[start[:, None] + FOUR]

    # each weight multiplies the distances to the other three nodes
    numerator = away[:, OTHERS[0]] * away[:, OTHERS[1]] * away[:, OTHERS[2]]
    return start, numerator * stack.spans[name][start]


def even_stencil(stack: Stack, name: str, x: np.ndarray) -> tuple:
    """Flat offset and cubic Lagrange weights of the four nodes around each x on one evenly spaced axis."""
    origin, step, last, slack, stride = stack.evenly[name]
    position = (x - origin) / step
    if position.min() < -slack or position.max() > last + 3 + slack:
        bad = x[(position < -slack) | (position > last + 3 + slack)][0]
        axis = stack.axes[name]
        raise QueryError(f"{LABELS[name]} = {bad:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")
    start = np.minimum(np.maximum(np.ceil(position) - 2, 0), last)
    away = (position - start)[:, None] - FOUR
    weights = away[:, OTHERS[0]] * away[:, OTHERS[1]] * away[:, OTHERS[2]] * EVEN_SPANS
    return start.astype(np.intp) * stride, weights


def single(stack: Stack, name: str, value: float) -> tuple:
    """Start and weights of one value on one axis, kept, because lengths and bulk voltages repeat."""
    key = (name, value)
    if key not in stack.known:
        stack.known[key] = stencils(stack, name, np.array([value]))
    return stack.known[key]


def values(stack: Stack, where, l, vsb, vgs, vds, names: tuple = LOG + LINEAR) -> dict:
    """Interpolated columns at many points, each in the table of the stack that where picks.

    Every argument is a number or an array of one length; each point is summed in a fixed order,
    so a point gives the same value in any batch.
    """
    where = np.asarray(where, dtype=np.intp).reshape(-1)
    if where.min() < 0 or where.max() >= stack.shape[0]:
        raise QueryError(f"a query picks a table outside the {stack.shape[0]} of the stack")
    given = (l, vsb, vgs, vds)
    weights = [None] * 4
    corner = where * stack.strides["table"]
    spread = []
    for axis, value in enumerate(given):
        if isinstance(value, (float, int)) or np.ndim(value) == 0:
            start, weights[axis] = single(stack, AXES[axis], float(value))
            corner = corner + int(start[0]) * stack.strides[AXES[axis]]
        elif axis and AXES[axis] in stack.evenly:
            spread.append(axis)
        else:
            start, weights[axis] = stencils(stack, AXES[axis], np.asarray(value, dtype=float).reshape(-1))
            corner = corner + start * stack.strides[AXES[axis]]
    for axis in spread:
        offset, weights[axis] = even_stencil(stack, AXES[axis], np.asarray(given[axis], dtype=float).reshape(-1))
        corner = corner + offset
    wl, wb, wg, wd = weights
    index = corner[:, None, None] + stack.offsets
    inner = ((wl[:, :, None] * wb[:, None, :]).reshape(-1, 16, 1) * wg[:, None, :]).reshape(-1, 1, 64)

    result = {}
    for name in names:
        flat, logs, usable = stack.column(name)
        if logs is None:
            along = (flat[index] * inner).sum(axis=2)
        else:
            # the vds = 0 column carries no current, so a block with a value at or below zero is taken in linear units
            usable = usable[index[:, :, 0]]
            along = np.exp((logs[index] * inner).sum(axis=2))
            if not usable.all():
                rows = ~usable.all(axis=1)
                linear = (flat[index[rows]] * np.broadcast_to(inner, (len(index), 1, 64))[rows]).sum(axis=2)
                along[rows] = np.where(usable[rows], along[rows], linear)
        result[name] = (along * wd).sum(axis=1)
    return result


def interpolate(found: Table, l: float, vsb: float, vgs: float, vds: float, names: tuple = LOG + LINEAR) -> dict:
    value = values(found.stack(), 0, l, vsb, vgs, vds, names)
    return {name: float(column[0]) for name, column in value.items()}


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
        value = interpolate(found, l, vsb, vgs, vds, ("id", "gm"))
        if not value["id"] > 0:
            return float("nan")
        return value["gm"] / value["id"]

    nodes = found.axes["vgs"]
    value = values(found.stack(), 0, l, vsb, nodes, vds, ("id", "gm"))
    with np.errstate(divide="ignore", invalid="ignore"):
        curve = np.where(value["id"] > 0, value["gm"] / value["id"], np.nan)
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


def main(argv=None) -> int:
    import argparse

    parser = argparse.ArgumentParser(prog="gotbias.lookup", description="write the binary copy of a table file")
    parser.add_argument("case", help="device and corner, for example nmos_tt")
    parser.add_argument("table", type=Path)
    args = parser.parse_args(argv)
    device, _, corner = args.case.partition("_")
    try:
        copy = write_binary(args.table, device, corner)
    except TableError as failure:
        print(f"lookup: {args.case}: {failure}", file=sys.stderr)
        return 1
    print(f"lookup: {copy}: {copy.stat().st_size / 1e6:.1f} MB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
