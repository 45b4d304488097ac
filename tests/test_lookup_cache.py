import itertools
import math
import os
import re
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from gotbias import lookup, tables
from gotbias.lookup import QueryError, Stack, Table
from gotbias.tables import TableError

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"


def write_small_table(folder, scale=1.0, temps=(27.0,)):
    rows = []
    for temp, length, vsb, vgs, vds in itertools.product(
            temps, (0.5, 1.0, 2.0, 4.0), (0.0, 0.2, 0.4, 0.6), (0.0, 0.4, 0.8, 1.2), (0.0, 0.3, 0.6, 0.9)):
        current = scale * 1e-6 * (vgs + 0.1) * vds / length if vds > 0 else 0.0
        rows.append(dict.fromkeys(tables.COLUMNS, 1e-15) | {
            "device": "nmos", "corner": "tt", "temp": temp, "l": length, "vsb": vsb,
            "vgs": vgs, "vds": vds, "id": current, "gm": 1e-6, "vth": 0.4, "vdsat": 0.1})
    file = tables.path(folder, "nmos", "tt")
    pd.DataFrame(rows, columns=list(tables.COLUMNS)).to_csv(file, index=False)
    return file


def read_every_column(file):
    # the value columns of a binary copy are read when first asked for
    for table in lookup.load(file, "nmos", "tt").values():
        for name in lookup.LOG + lookup.LINEAR:
            table.values[name]


def fail_on_csv(monkeypatch):
    def refuse(*args):
        raise AssertionError("the csv was read")
    monkeypatch.setattr(lookup, "read", refuse)


# binary copy

def test_binary_copy_holds_what_the_csv_holds(tmp_path, monkeypatch):
    file = write_small_table(tmp_path)
    from_csv = lookup.read(file, "nmos", "tt")
    lookup.write_binary(file, "nmos", "tt")
    fail_on_csv(monkeypatch)
    from_copy = lookup.load(file, "nmos", "tt")
    assert from_copy.keys() == from_csv.keys()
    for name in lookup.LOG + lookup.LINEAR:
        assert np.array_equal(from_copy[27.0].values[name], from_csv[27.0].values[name])
    for name in lookup.AXES:
        assert np.array_equal(from_copy[27.0].axes[name], from_csv[27.0].axes[name])


def test_binary_copy_of_a_built_table_holds_what_its_csv_holds():
    file = tables.path(TABLES, "pmos", "ss")
    from_csv = lookup.read(file, "pmos", "ss")
    from_copy = lookup.read_binary(lookup.binary_path(file), file, "pmos", "ss")
    assert from_copy is not None, "the binary copy of the built table is stale"
    for temp in from_csv:
        for name in lookup.LOG + lookup.LINEAR:
            assert np.array_equal(from_copy[temp].values[name], from_csv[temp].values[name])


def test_missing_binary_copy_reads_the_csv(tmp_path):
    file = write_small_table(tmp_path)
    assert not lookup.binary_path(file).exists()
    assert lookup.load(file, "nmos", "tt")[27.0].values["id"].max() > 0


def test_stale_binary_copy_reads_the_csv_again(tmp_path, capsys):
    file = write_small_table(tmp_path, 1.0)
    lookup.write_binary(file, "nmos", "tt")
    first = lookup.load(file, "nmos", "tt")[27.0].values["id"].max()

    # the csv is rebuilt after its copy, so the copy no longer matches its size and time
    write_small_table(tmp_path, 2.0)
    status = file.stat()
    os.utime(file, ns=(status.st_atime_ns, status.st_mtime_ns + 10 ** 9))
    second = lookup.load(file, "nmos", "tt")[27.0].values["id"].max()
    assert second == pytest.approx(2 * first)
    assert "is stale" in capsys.readouterr().err


def test_copy_of_a_touched_csv_is_stale(tmp_path):
    file = write_small_table(tmp_path)
    copy = lookup.write_binary(file, "nmos", "tt")
    status = file.stat()
    os.utime(file, ns=(status.st_atime_ns, status.st_mtime_ns + 1))
    assert lookup.read_binary(copy, file, "nmos", "tt") is None


@pytest.mark.parametrize("damage", ["truncated", "overwritten", "empty"])
def test_garbled_binary_copy_fails(tmp_path, damage):
    file = write_small_table(tmp_path)
    copy = lookup.write_binary(file, "nmos", "tt")
    data = bytearray(copy.read_bytes())
    if damage == "truncated":
        data = data[:len(data) // 2]
    elif damage == "overwritten":
        middle = len(data) // 2
        data[middle:middle + 64] = b"\xff" * 64
    else:
        data = bytearray()
    copy.write_bytes(bytes(data))
    with pytest.raises(TableError, match="cannot be read"):
        read_every_column(file)


def rewrite(copy, **changes):
    with np.load(copy) as data:
        arrays = {name: data[name] for name in data.files}
    arrays.update(changes)
    partial = copy.with_name("changed.npz")
    np.savez(partial, **arrays)
    partial.replace(copy)


def test_binary_copy_of_another_format_fails(tmp_path):
    file = write_small_table(tmp_path)
    copy = lookup.write_binary(file, "nmos", "tt")
    rewrite(copy, format=np.array(lookup.BINARY_FORMAT + 1))
    with pytest.raises(TableError, match="binary format"):
        lookup.load(file, "nmos", "tt")


def test_binary_copy_of_another_device_fails(tmp_path):
    file = write_small_table(tmp_path)
    copy = lookup.write_binary(file, "nmos", "tt")
    rewrite(copy, device=np.array("pmos"))
    with pytest.raises(TableError, match="holds pmos at tt, not nmos"):
        lookup.load(file, "nmos", "tt")


def test_binary_copy_with_a_value_that_is_not_finite_fails(tmp_path):
    file = write_small_table(tmp_path)
    copy = lookup.write_binary(file, "nmos", "tt")
    with np.load(copy) as data:
        current = data["0.id"].copy()
    current[1, 1, 1, 1] = np.nan
    rewrite(copy, **{"0.id": current})
    with pytest.raises(TableError, match="not a finite"):
        read_every_column(file)


def test_binary_copy_short_of_a_column_fails(tmp_path):
    file = write_small_table(tmp_path)
    copy = lookup.write_binary(file, "nmos", "tt")
    with np.load(copy) as data:
        arrays = {name: data[name] for name in data.files if name != "0.gm"}
    np.savez(copy, **arrays)
    with pytest.raises(TableError, match="has no 0.gm"):
        lookup.load(file, "nmos", "tt")


def test_binary_copy_replaced_while_in_use_fails(tmp_path):
    file = write_small_table(tmp_path)
    copy = lookup.write_binary(file, "nmos", "tt")
    found = lookup.load(file, "nmos", "tt")
    status = copy.stat()
    os.utime(copy, ns=(status.st_atime_ns, status.st_mtime_ns + 10 ** 9))
    with pytest.raises(TableError, match="changed while it was in use"):
        found[27.0].values["gm"]


def test_binary_copy_of_a_missing_csv_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        lookup.write_binary(tmp_path / "nmos_tt.csv", "nmos", "tt")


# damaged csv

def spoil(file, damage):
    # 64 rows a length and 256 a temperature
    lines = file.read_text().splitlines(keepends=True)
    if damage == "garbled":
        lines[4] = lines[4].replace("1e-06", "1x-06", 1)
    elif damage == "cut inside a row":
        lines = lines[:100] + [lines[100][:30]]
    elif damage == "cut inside the last value":
        lines[-1] = lines[-1].rstrip("\n")[:-1]
    elif damage == "cut between rows":
        lines = lines[:-10]
    elif damage == "cut between lengths":
        lines = lines[:-64]
    else:
        lines = lines[:-256]
    file.write_text("".join(lines))


@pytest.mark.parametrize("damage, message", [
    ("garbled", r"line 5: gm is '1x-06'"),
    ("cut inside a row", r"line 101 has \d+ fields, not 20"),
    ("cut inside the last value", r"ends inside a line, so it was cut short"),
    ("cut between rows", r"the grid at 85\.0 C is not complete"),
    ("cut between lengths", r"the grid at 85\.0 C is not the grid at 27 C"),
])
def test_damaged_csv_gets_no_binary_copy(tmp_path, capsys, damage, message):
    file = write_small_table(tmp_path, temps=(27.0, 85.0))
    spoil(file, damage)
    with pytest.raises(TableError, match=message):
        lookup.write_binary(file, "nmos", "tt")
    assert lookup.main(["nmos_tt", str(file)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not lookup.binary_path(file).exists()


@pytest.mark.xfail(strict=True, reason="gotbias:miss:table_cut_between_temperatures")
def test_csv_cut_between_temperatures_fails(tmp_path):
    # what is left is a sound table of fewer temperatures, and a query of the lost one fails only when it is made
    file = write_small_table(tmp_path, temps=(27.0, 85.0))
    spoil(file, "cut between temperatures")
    with pytest.raises(TableError):
        lookup.write_binary(file, "nmos", "tt")


# interpolation on arrays

NODES = {"l": np.array([0.13, 0.2, 0.35, 0.5, 0.8, 1.5, 3.0]), "vsb": np.linspace(0, 0.8, 5),
         "vgs": np.linspace(0, 1.2, 11), "vds": np.linspace(0, 1.2, 11)}


def cubic(l, vsb, vgs, vds):
    # a sum of cubics in log L and in each voltage, which cubic interpolation gives back exactly
    x = np.log(l)
    return (-13.0 + 0.4 * x - 0.2 * x ** 2 + 0.05 * x ** 3 - 0.3 * vsb + 0.1 * vsb ** 3
            + 2.0 * vgs - 0.5 * vgs ** 2 + 0.1 * vgs ** 3 + 0.3 * vds - 0.2 * vds ** 2)


def current(l, vsb, vgs, vds):
    # logs interpolated along L, VSB and VGS and values along VDS give back a cubic in log L, VSB
    # and VGS times a cubic in VDS
    return np.exp(cubic(l, vsb, vgs, 0.0)) * (1 + 2 * vds - 0.5 * vds ** 2 + 0.1 * vds ** 3)


def synthetic(corner="tt", temp=27.0, shift=0.0):
    grid = np.meshgrid(*(NODES[name] for name in lookup.AXES), indexing="ij")
    values = {name: current(*grid) * math.exp(shift) for name in lookup.LOG}
    values |= {"vth": cubic(*grid) + shift, "vdsat": 0.1 + 0 * grid[0]}
    return Table("nmos", corner, temp, dict(NODES), values, Path("synthetic"))


def test_interpolation_gives_back_a_cubic_by_hand():
    stack = Stack([synthetic()])
    chosen = np.random.default_rng(3)
    at = [chosen.uniform(0.13, 3.0, 50), chosen.uniform(0, 0.8, 50), chosen.uniform(0, 1.2, 50),
          chosen.uniform(0.05, 1.2, 50)]
    found = lookup.values(stack, 0, *at, names=("id", "vth"))
    assert np.allclose(found["id"], current(*at), rtol=1e-10, atol=0)
    assert np.allclose(found["vth"], cubic(*at), rtol=0, atol=1e-10)

    # one hand point: L = 1 um, 0.3 V, 0.7 V, 0.45 V
    hand = -13.0 - 0.3 * 0.3 + 0.1 * 0.027 + 2.0 * 0.7 - 0.5 * 0.49 + 0.1 * 0.343 + 0.3 * 0.45 - 0.2 * 0.2025
    assert lookup.values(stack, 0, 1.0, 0.3, 0.7, 0.45, ("vth",))["vth"][0] == pytest.approx(hand, abs=1e-10)


def test_each_query_reads_its_own_table():
    stack = Stack([synthetic("tt", 27.0, 0.0), synthetic("ss", 27.0, 1.0)])
    found = lookup.values(stack, np.array([1, 0]), 1.0, 0.3, np.array([0.7, 0.7]), 0.45, ("vth",))["vth"]
    assert found[0] - found[1] == pytest.approx(1.0, abs=1e-10)
    assert stack.where("ss", 27) == 1
    with pytest.raises(QueryError, match="not loaded"):
        stack.where("ff", 27)


def test_point_gives_the_same_value_alone_and_in_a_batch():
    stack = Stack([synthetic()])
    chosen = np.random.default_rng(4)
    vgs, vds = chosen.uniform(0, 1.2, 40), chosen.uniform(0.05, 1.2, 40)
    vsb = chosen.uniform(0, 0.8, 40)
    together = lookup.values(stack, 0, 0.6, vsb, vgs, vds, ("id", "vth"))
    for first, count in ((0, 1), (17, 1), (39, 1), (3, 2), (10, 7)):
        part = slice(first, first + count)
        alone = lookup.values(stack, 0, 0.6, vsb[part], vgs[part], vds[part], ("id", "vth"))
        assert np.array_equal(alone["id"], together["id"][part])
        assert np.array_equal(alone["vth"], together["vth"][part])


def test_evenly_spaced_stencils_match_the_general_ones():
    stack = Stack([synthetic()])
    chosen = np.random.default_rng(6)
    for name, high in (("vsb", 0.8), ("vgs", 1.2), ("vds", 1.2)):
        x = np.concatenate([chosen.uniform(0, high, 30), stack.axes[name]])
        offset, weights = lookup.even_stencil(stack, name, x)
        start, general = lookup.stencils(stack, name, x)
        assert np.allclose(weights, general, rtol=0, atol=1e-12)

        # on a node either neighbouring stencil holds it, with a weight of one there
        between = ~np.isin(x, stack.axes[name])
        assert np.array_equal(offset[between], start[between] * stack.strides[name])


@pytest.mark.parametrize("axis, value", [("vgs", 1.2001), ("vds", -0.001), ("vsb", 0.81), ("l", 0.12)])
def test_query_outside_the_grid_fails_on_arrays(axis, value):
    stack = Stack([synthetic()])
    given = {"l": 1.0, "vsb": np.array([0.1, 0.2]), "vgs": np.array([0.5, 0.6]), "vds": np.array([0.5, 0.6])}
    given[axis] = np.array([0.5 if axis != "l" else 1.0, value])
    with pytest.raises(QueryError, match="outside the table"):
        lookup.values(stack, 0, given["l"], given["vsb"], given["vgs"], given["vds"], ("id",))


def test_query_of_a_table_outside_the_stack_fails():
    with pytest.raises(QueryError, match="outside the 1 of the stack"):
        lookup.values(Stack([synthetic()]), 1, 1.0, 0.1, 0.5, 0.5, ("id",))


def test_stack_of_tables_on_two_grids_fails():
    other = synthetic()
    other.axes = dict(other.axes) | {"vgs": other.axes["vgs"] * 1.01}
    with pytest.raises(TableError, match="another vgs grid"):
        Stack([synthetic(), other])


def test_scalar_lookup_matches_the_array_lookup():
    table = synthetic()
    chosen = np.random.default_rng(8)
    for _ in range(5):
        at = (chosen.uniform(0.13, 3.0), chosen.uniform(0, 0.8), chosen.uniform(0, 1.2), chosen.uniform(0.05, 1.2))
        one = lookup.interpolate(table, *at, names=("id",))["id"]
        many = lookup.values(table.stack(), 0, *(np.array([value]) for value in at), names=("id",))["id"][0]
        assert one == pytest.approx(many, rel=1e-12)
        assert one == pytest.approx(current(*at), rel=1e-10)
