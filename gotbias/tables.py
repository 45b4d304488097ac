import argparse
import math
import sys
import time
from itertools import chain
from pathlib import Path

import numpy as np
import pandas as pd

from gotbias import kit, spice

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 85)
LENGTHS_UM = (0.13, 0.15, 0.17, 0.2, 0.25, 0.35, 0.5, 0.8, 1.5, 3.0, 5.5, 10.0)
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)
STEP = 0.024
VMAX = 1.32
WIDTH_UM = 5.0

# pmos rows keep the spice signs of these columns, so they read negative
SIGNED = ("vsb", "vgs", "vds", "id", "vth", "vdsat")

COLUMNS = ("device", "corner", "temp", "l", "vsb", "vgs", "vds",
           "id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cgb", "ft", "sid", "sfl")

# operating-point outputs of psp103 read for every device
OUTPUTS = ("ids", "gm", "gds", "gmb", "vth", "vdss", "cgg", "cgs", "cgd", "cgb", "cgsol", "cgdol", "sid", "sfl")

# table text
FLOAT_FORMAT = "%.6g"
BLOCK_ROWS = 10_000
SAMPLE_ROWS = 1000


class TableError(RuntimeError):
    pass


def voltages() -> np.ndarray:
    return np.round(np.arange(round(VMAX / STEP) + 1) * STEP, 6)


def check_case(device: str, corner: str) -> None:
    if device not in ("nmos", "pmos"):
        raise TableError(f"unknown device {device!r}; the tables hold nmos and pmos")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}; the tables hold {', '.join(CORNERS)}")


def path(folder: Path, device: str, corner: str) -> Path:
    check_case(device, corner)
    return Path(folder) / f"{device}_{corner}.csv"


def probe(device: str, index: int, output: str) -> str:
    return f"@n.xm{index}.n{kit.DEVICES[device]}[{output}]"


def sweep_name(temp: float, vsb: float) -> str:
    return f"sweep_{temp}_{vsb}.raw"


def deck(device: str, corner: str, kit_name: str = kit.DEFAULT_KIT) -> str:
    check_case(device, corner)
    loaded = kit.load(kit_name)
    sign = 1 if device == "nmos" else -1
    lines = [
        f"gm/ID table of {kit.DEVICES[device]} at {corner}",
        f".lib {loaded.model_lib(device)} mos_{corner}",
    ]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xm{index} d g 0 b {kit.DEVICES[device]} w={WIDTH_UM}u l={length}u ng=1")
    lines += ["vg g 0 0", "vd d 0 0", "vb b 0 0"]

    probes = [probe(device, index, output) for index in range(len(LENGTHS_UM)) for output in OUTPUTS]
    last = sign * VMAX
    step = sign * STEP
    vectors = " ".join(["v(g)", "v(d)", "v(b)", *probes])
    lines += [*spice.CONTROL, f"save {vectors}"]
    for temp in TEMPS:
        lines.append(f"option temp={temp}")
        for vsb in VSB:
            lines += [
                f"alter vb dc={-sign * vsb}",
                f"dc vd 0 {last} {step} vg 0 {last} {step}",
                f"write {sweep_name(temp, vsb)} {vectors}",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def on_grid(values: np.ndarray, name: str) -> np.ndarray:
    steps = np.round(values / STEP)
    if np.max(np.abs(values - steps * STEP)) > 1e-6:
        raise TableError(f"{name} left the {STEP} V grid")
    return np.round(steps * STEP, 6)


def read_sweep(file: Path, device: str, corner: str, temp: float, vsb: float) -> pd.DataFrame:
    probes = [probe(device, index, output) for index in range(len(LENGTHS_UM)) for output in OUTPUTS]
    data = spice.raw(file, ["v(g)", "v(d)", "v(b)", *probes], len(voltages()) ** 2, TableError)

    sign = 1 if device == "nmos" else -1
    vgs = on_grid(sign * data[:, 0], "vgs")
    vds = on_grid(sign * data[:, 1], "vds")
    if np.max(np.abs(-sign * data[:, 2] - vsb)) > 1e-9:
        raise TableError(f"{file}: bulk is not at vsb {vsb}")

    frames = []
    width = WIDTH_UM
    for index, length in enumerate(LENGTHS_UM):
        base = 3 + index * len(OUTPUTS)
        value = {output: data[:, base + k] for k, output in enumerate(OUTPUTS)}
        cgg = value["cgg"] + value["cgsol"] + value["cgdol"]
        frames.append(pd.DataFrame({
            "device": device,
            "corner": corner,
            "temp": temp,
            "l": length,
            "vsb": sign * vsb,
            "vgs": sign * vgs,
            "vds": sign * vds,
            "id": sign * value["ids"] / width,
            "gm": value["gm"] / width,
            "gds": value["gds"] / width,
            "gmb": value["gmb"] / width,
            "vth": sign * value["vth"],
            "vdsat": sign * value["vdss"],
            "cgg": cgg / width,
            "cgs": (value["cgs"] + value["cgsol"]) / width,
            "cgd": (value["cgd"] + value["cgdol"]) / width,
            "cgb": value["cgb"] / width,
            "ft": value["gm"] / (2 * math.pi * cgg),
            "sid": value["sid"] / width,
            "sfl": value["sfl"] / width,
        }))
    return pd.concat(frames, ignore_index=True)


def column_text(column: pd.Series) -> tuple:
    """The % conversion of one column and the values it takes, so that a row reads as pandas to_csv writes it."""
    dtype = column.dtype
    if isinstance(dtype, np.dtype) and dtype.kind in "iu":
        return "%d", column.to_numpy().tolist()

    if dtype == np.float64:
        values = column.to_numpy()
        sample = values[:SAMPLE_ROWS]
        if not np.isnan(values).any() and len(np.unique(sample)) * 10 > len(sample):
            return FLOAT_FORMAT, values.tolist()

        # an axis holds few values, so each is formatted once. The bits keep -0 apart from 0, because
        # pandas writes it as -0, and every nan becomes the empty field of a missing value.
        codes, distinct = pd.factorize(values.view(np.int64))
        text = np.array(["" if value != value else FLOAT_FORMAT % value
                         for value in distinct.view(np.float64).tolist()], dtype=object)
        return "%s", text[codes].tolist()

    if dtype == object or isinstance(dtype, pd.StringDtype):
        values = column.to_numpy(dtype=object)
        values[pd.isna(values)] = ""
        for value in set(values.tolist()):
            if not isinstance(value, str) or quoted(value):
                raise TableError(f"column {column.name} holds {value!r}, which the table writer does not take")
        return "%s", values.tolist()

    raise TableError(f"column {column.name} is of type {dtype}, which the table writer does not take")


def quoted(text: str) -> bool:
    return any(mark in text for mark in ',"\r\n')


def write_csv(frame: pd.DataFrame, target: Path) -> None:
    """frame in exactly the text of pandas to_csv(index=False, float_format=FLOAT_FORMAT).

    Each block of rows is formatted by one % operation on a format string made for the
    columns, which takes about a quarter of the time of the formatter of pandas.
    """
    # pandas quotes a name or text with a comma, quote or line break, and the empty field of a
    # row of one column, so those frames are refused rather than written in another form
    names = list(frame.columns)
    if len(names) < 2 or not all(isinstance(name, str) and not quoted(name) for name in names):
        raise TableError(f"the table writer takes two or more plain column names, not {names}")
    formats, columns = zip(*(column_text(frame.iloc[:, index]) for index in range(len(names))))
    row = ",".join(formats) + "\n"

    with open(target, "w", encoding="utf-8", newline="") as handle:
        handle.write(",".join(names) + "\n")
        for first in range(0, len(frame), BLOCK_ROWS):
            block = [column[first:first + BLOCK_ROWS] for column in columns]
            handle.write(row * len(block[0]) % tuple(chain.from_iterable(zip(*block))))


def build(device: str, corner: str, target: Path, work: Path, kit_name: str = kit.DEFAULT_KIT) -> int:
    """Sweep one device at one corner in one ngspice process and write its csv."""
    text = deck(device, corner, kit_name)
    work = Path(work)

    # sweeps left by an earlier run must never stand in for this one
    for old in work.glob("sweep_*"):
        old.unlink()
    spice.run(text, work, "table")

    frames = []
    for temp in TEMPS:
        for vsb in VSB:
            frames.append(read_sweep(work / sweep_name(temp, vsb), device, corner, temp, vsb))
    table = pd.concat(frames, ignore_index=True)

    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_suffix(".part")
    write_csv(table[list(COLUMNS)], partial)
    partial.replace(target)
    for done in work.glob("sweep_*"):
        done.unlink()
    return len(table)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="gotbias.tables", description="build one gm/ID table")
    parser.add_argument("case", help="device and corner, for example nmos_tt")
    parser.add_argument("target", type=Path)
    parser.add_argument("--kit", default=kit.DEFAULT_KIT)
    args = parser.parse_args(argv)

    device, _, corner = args.case.partition("_")
    start = time.monotonic()
    try:
        rows = build(device, corner, args.target, args.target.parent / "work" / args.case, args.kit)
    except (TableError, spice.SpiceError, kit.KitError) as failure:
        print(f"tables: {args.case}: {failure}", file=sys.stderr)
        return 1
    print(f"tables: {args.target}: {rows} rows, {args.target.stat().st_size / 1e6:.1f} MB, "
          f"{time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
