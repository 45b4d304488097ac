import math
import re
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from spicelib import RawRead

from gotbias import kit, lookup, spice, tables
from gotbias.lookup import QueryError
from gotbias.tables import TableError
from raw_files import join_raw, split_raw

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
CASES = ROOT / "tests" / "cases"

TEMP = 27
AC_HZ = 1e6

# thermal noise is read at 10 MHz, where flicker adds under 1 %; above about 50 MHz the
# drain noise of this device rises again
THERMAL_HZ = 10e6
FLICKER_HZ = 1

# bias between grid nodes on every axis: l, |vsb|, |vgs|, |vds|
BIAS = {
    "nmos": (5.75, 0.1, 0.51, 0.31),
    "pmos": (2.2, 0.13, 0.63, 0.45),
}


def sign(device):
    return 1 if device == "nmos" else -1


def bias_deck(device, control):
    l, vsb, vgs, vds = BIAS[device]
    name = kit.DEVICES[device]
    s = sign(device)
    return "\n".join([
        f"{name} at l={l}u",
        f".lib {kit.load().model_lib(device)} mos_tt",
        f".temp {TEMP}",
        f"xm1 d g 0 b {name} w={tables.WIDTH_UM}u l={l}u ng=1",
        f"vg g 0 dc {s * vgs} ac 1",
        f"vd d 0 dc {s * vds}",
        f"vb b 0 dc {-s * vsb}",
        "hsense sense 0 vd 1",
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


def probe(device, output):
    return f"@n.xm1.n{kit.DEVICES[device]}[{output}]"


def operating_point(device, folder):
    outputs = ("ids", "gm", "gds", "vth")
    control = "op\n" + "\n".join(f"echo {output} = $&{probe(device, output)}" for output in outputs)
    found = spice.figures(spice.run(bias_deck(device, control), folder, "op"))
    return {output: spice.figure(found, output) for output in outputs}


def small_signal(folder):
    # a vector made by let lives in the plot of its analysis, so each is printed before the next run.
    # onoise_spectrum prints in V/sqrt(Hz) (1.06e-12 for a sid of 1.1e-24 A^2/Hz through 1 ohm),
    # so each spectrum is squared
    sweep = f"ac lin 1 {AC_HZ} {AC_HZ}"
    control = "\n".join([
        sweep,
        f"let cgg_ac = -imag(i(vg)) / (2 * pi * {AC_HZ})",
        "let gm_ac = -real(i(vd))",
        "print cgg_ac gm_ac",
        f"noise v(sense) vg lin 1 {THERMAL_HZ} {THERMAL_HZ}",
        "let thermal = onoise_spectrum^2",
        "print thermal",
        f"noise v(sense) vg lin 1 {FLICKER_HZ} {FLICKER_HZ}",
        "let total = onoise_spectrum^2",
        "print total",
        "alter vg ac = 0",
        "alter vd ac = 1",
        sweep,
        f"let cgd_ac = imag(i(vg)) / (2 * pi * {AC_HZ})",
        "print cgd_ac",
        "alter vd ac = 0",
        "alter vb ac = 1",
        sweep,
        f"let cgb_ac = imag(i(vg)) / (2 * pi * {AC_HZ})",
        "print cgb_ac",
    ])
    found = spice.figures(spice.run(bias_deck("nmos", control), folder, "small_signal"))
    names = ("cgg_ac", "gm_ac", "thermal", "total", "cgd_ac", "cgb_ac")
    return {name: spice.figure(found, name) for name in names}


def looked_up(device):
    l, vsb, vgs, vds = BIAS[device]
    return lookup.point(device, "tt", TEMP, l, vsb, vds, vgs=vgs, folder=TABLES)


def compare(label, table, simulated, tolerance):
    ratio = table / simulated
    print(f"{label}: table {table:.5g}, simulated {simulated:.5g}, ratio {ratio:.4f}")
    assert abs(ratio - 1) < tolerance, f"{label} off by {100 * (ratio - 1):.2f} %"


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    return {device: operating_point(device, tmp_path_factory.mktemp(f"op_{device}")) for device in BIAS}


@pytest.fixture(scope="module")
def analyses(tmp_path_factory):
    return small_signal(tmp_path_factory.mktemp("small_signal"))


# lookup against ngspice

@pytest.mark.parametrize("device", BIAS)
def test_bias_falls_between_grid_nodes(device):
    found = lookup.table(device, "tt", TEMP, TABLES)
    for axis, value in zip(lookup.AXES, BIAS[device]):
        nodes = found.axes[axis]
        assert nodes[0] < value < nodes[-1]
        assert np.min(np.abs(nodes - value)) > 1e-3, f"{axis} = {value} sits on a node"


@pytest.mark.parametrize("device", BIAS)
def test_drain_current_and_gm_id_match_an_operating_point(device, direct):
    point = looked_up(device)
    op = direct[device]

    compare(f"{device} id/W", point.id_w, op["ids"] / tables.WIDTH_UM, 0.02)
    compare(f"{device} gm/ID", point.gm_id, op["gm"] / op["ids"], 0.03)


def test_gds_and_threshold_match_an_operating_point(direct):
    point = looked_up("nmos")
    op = direct["nmos"]

    compare("nmos gds/ID", point.gds_id, op["gds"] / op["ids"], 0.05)
    compare("nmos vth", point.vth, op["vth"], 0.05)


def test_gate_capacitance_and_ft_match_an_ac_analysis(analyses):
    point = looked_up("nmos")
    cgg = analyses["cgg_ac"]
    assert cgg > 0 and analyses["gm_ac"] > 0

    compare("nmos cgg/W", point.cgg_w, cgg / tables.WIDTH_UM, 0.03)
    compare("nmos ft", point.ft, analyses["gm_ac"] / (2 * math.pi * cgg), 0.03)


def test_capacitance_split_matches_drain_and_bulk_drives(analyses):
    point = looked_up("nmos")
    cgd, cgb = analyses["cgd_ac"], analyses["cgb_ac"]
    assert cgd > 0 and cgb > 0

    compare("nmos cgd/W", point.cgd_w, cgd / tables.WIDTH_UM, 0.05)
    compare("nmos cgb/W", point.cgb_w, cgb / tables.WIDTH_UM, 0.05)
    compare("nmos cgs/W", point.cgs_w, (analyses["cgg_ac"] - cgd - cgb) / tables.WIDTH_UM, 0.03)


def test_noise_densities_match_a_noise_analysis(analyses):
    point = looked_up("nmos")
    thermal = analyses["thermal"]
    flicker = (analyses["total"] - thermal) * FLICKER_HZ

    compare("nmos sid/W", point.sid_w, thermal / tables.WIDTH_UM, 0.10)
    compare("nmos sfl/W", point.sfl_w, flicker / tables.WIDTH_UM, 0.10)


# device told by the sign of its current

def test_tables_differ_in_the_sign_of_their_current():
    for device in ("nmos", "pmos"):
        frame = pd.read_csv(tables.path(TABLES, device, "tt"), usecols=["device", "vds", "id"])
        assert set(frame["device"]) == {device}
        conducting = frame[frame["vds"] != 0]
        assert len(conducting) > 0
        assert np.all(np.sign(conducting["id"]) == sign(device)), f"{device} currents have a stray sign"
        assert np.all(np.sign(conducting["vds"]) == sign(device))


def test_pmos_table_under_the_nmos_name_fails(tmp_path):
    with pytest.raises(TableError, match="not nmos"):
        lookup.read(tables.path(TABLES, "pmos", "tt"), "nmos", "tt")

    # relabelled rows reach the sign check itself
    with open(tables.path(TABLES, "pmos", "tt")) as handle:
        lines = [next(handle) for _ in range(40)]
    relabelled = tmp_path / "nmos_tt.csv"
    relabelled.write_text("".join(lines).replace("\npmos,", "\nnmos,"))
    with pytest.raises(TableError, match="sign of a pmos table"):
        lookup.read(relabelled, "nmos", "tt")


# clear errors

@pytest.mark.parametrize("case, message", [
    ("table_garbled_value.csv", r"line 4: gm is '5\.x00986e-12'"),
    ("table_short_row.csv", "line 5 has 19 fields, not 20"),
])
def test_garbled_table_names_the_line(case, message):
    with pytest.raises(TableError, match=message):
        lookup.read(CASES / case, "nmos", "tt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        lookup.read(tmp_path / "nmos_tt.csv", "nmos", "tt")
    with pytest.raises(TableError, match="missing"):
        lookup.table("nmos", "tt", TEMP, tmp_path)


def test_unknown_corner_or_device_fails(tmp_path):
    with pytest.raises(TableError, match="unknown corner 'typ'"):
        lookup.table("nmos", "typ", TEMP, TABLES)
    with pytest.raises(TableError, match="unknown corner 'typ'"):
        tables.path(TABLES, "nmos", "typ")
    with pytest.raises(TableError, match="unknown device 'npn'"):
        tables.path(TABLES, "npn", "tt")


def test_unknown_kit_fails(tmp_path, capsys):
    with pytest.raises(kit.KitError, match="nokit"):
        tables.deck("nmos", "tt", kit_name="nokit")

    target = tmp_path / "x.csv"
    assert tables.main(["nmos_tt", str(target), "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not target.exists()


# grid edges

CENTRE = {"l": 1.0, "vsb": 0.1, "vgs": 0.6, "vds": 0.6}
EDGES = {
    "l": (tables.LENGTHS_UM[0], tables.LENGTHS_UM[-1]),
    "vsb": (tables.VSB[0], tables.VSB[-1]),
    "vgs": (0.0, tables.VMAX),
    "vds": (0.0, tables.VMAX),
}
PAST = 1e-3


def query(device, **change):
    bias = CENTRE | change
    return lookup.point(device, "tt", TEMP, bias["l"], bias["vsb"], bias["vds"], vgs=bias["vgs"],
                        folder=TABLES)


@pytest.mark.parametrize("device", ("nmos", "pmos"))
@pytest.mark.parametrize("axis", EDGES)
def test_query_past_an_edge_fails(device, axis):
    low, high = EDGES[axis]
    with pytest.raises(QueryError, match="outside the table"):
        query(device, **{axis: low - PAST})
    with pytest.raises(QueryError, match="outside the table"):
        query(device, **{axis: high + PAST})


@pytest.mark.parametrize("device", ("nmos", "pmos"))
@pytest.mark.parametrize("axis", EDGES)
def test_query_on_an_edge_holds(device, axis):
    for edge in EDGES[axis]:
        if axis == "vds" and edge == 0:
            # no current flows at vds 0, so gm/ID has no value there
            with pytest.raises(QueryError, match="no drain current"):
                query(device, vds=edge)
            continue
        point = query(device, **{axis: edge})
        assert point.id_w > 0 and point.gm_id > 0


@pytest.mark.parametrize("device", ("nmos", "pmos"))
def test_temperature_not_in_the_table_fails(device):
    with pytest.raises(QueryError, match="temperature 28 C"):
        lookup.point(device, "tt", 28, 1.0, 0.1, 0.6, vgs=0.6, folder=TABLES)
    for temp in tables.TEMPS:
        assert lookup.point(device, "tt", temp, 1.0, 0.1, 0.6, vgs=0.6, folder=TABLES).temp == temp


def gm_id_curve(device, l, vsb, vds):
    nodes = lookup.table(device, "tt", TEMP, TABLES).axes["vgs"]
    return np.array([lookup.point(device, "tt", TEMP, l, vsb, vds, vgs=v, folder=TABLES).gm_id
                     for v in nodes])


@pytest.mark.parametrize("device", ("nmos", "pmos"))
def test_gm_id_outside_the_curve_fails(device):
    l, vsb, _, vds = BIAS[device]
    curve = gm_id_curve(device, l, vsb, vds)
    peak, last = curve.max(), curve[-1]

    def solve(target):
        return lookup.point(device, "tt", TEMP, l, vsb, vds, gm_id=target, folder=TABLES)

    with pytest.raises(QueryError, match="above the table's peak"):
        solve(peak * 1.01)
    with pytest.raises(QueryError, match="below the table's"):
        solve(last * 0.99)
    assert solve(peak).gm_id == pytest.approx(peak, rel=1e-4)
    assert solve(last).vgs == pytest.approx(tables.VMAX, abs=1e-3)


# gm/ID lookup

@pytest.mark.parametrize("device", ("nmos", "pmos"))
@pytest.mark.parametrize("target", (6.0, 10.0, 15.0))
def test_gm_id_query_lands_on_its_target(device, target):
    l, vsb, _, vds = BIAS[device]
    point = lookup.point(device, "tt", TEMP, l, vsb, vds, gm_id=target, folder=TABLES)

    assert point.gm_id == pytest.approx(target, rel=1e-4)
    again = lookup.point(device, "tt", TEMP, l, vsb, vds, vgs=point.vgs, folder=TABLES)
    assert again.gm_id == pytest.approx(target, rel=1e-4)


@pytest.mark.parametrize("device", ("nmos", "pmos"))
def test_gm_id_query_gives_back_its_vgs(device):
    l, vsb, vgs, vds = BIAS[device]
    forward = lookup.point(device, "tt", TEMP, l, vsb, vds, vgs=vgs, folder=TABLES)
    back = lookup.point(device, "tt", TEMP, l, vsb, vds, gm_id=forward.gm_id, folder=TABLES)

    print(f"{device}: vgs {vgs} V, gm/ID {forward.gm_id:.4f} /V, back at {back.vgs:.6f} V")
    assert back.vgs == pytest.approx(vgs, abs=1e-3)


# raw sweeps

SWEEP_LENGTHS = (1.0, 5.5)
SWEEP_VMAX = 2 * tables.STEP
SWEEP_VSB = 0.2
SWEEP_POINTS = 9


@pytest.fixture
def small_grid(monkeypatch):
    # two lengths, one temperature and one vsb over three voltages keep a sweep to nine points
    monkeypatch.setattr(tables, "LENGTHS_UM", SWEEP_LENGTHS)
    monkeypatch.setattr(tables, "VMAX", SWEEP_VMAX)
    monkeypatch.setattr(tables, "TEMPS", (TEMP,))
    monkeypatch.setattr(tables, "VSB", (SWEEP_VSB,))


def run_sweep(folder, device, deck=None):
    spice.run(deck or tables.deck(device, "tt"), folder, "table")
    return folder / tables.sweep_name(TEMP, SWEEP_VSB)


def sweep_vectors(device):
    probes = [tables.probe(device, index, output)
              for index in range(len(tables.LENGTHS_UM)) for output in tables.OUTPUTS]
    return ["v(g)", "v(d)", "v(b)", *probes]


@pytest.mark.parametrize("device", ("nmos", "pmos"))
def test_sweep_file_reads(tmp_path, small_grid, device):
    file = run_sweep(tmp_path, device)
    frame = tables.read_sweep(file, device, "tt", TEMP, SWEEP_VSB)

    # vds is the inner sweep, so it steps fastest
    grid = sign(device) * tables.voltages()
    assert len(frame) == len(SWEEP_LENGTHS) * SWEEP_POINTS
    assert list(frame["vgs"][:SWEEP_POINTS]) == list(np.repeat(grid, len(grid)))
    assert list(frame["vds"][:SWEEP_POINTS]) == list(np.tile(grid, len(grid)))
    assert set(frame["vsb"]) == {sign(device) * SWEEP_VSB}
    assert np.all(np.sign(frame.loc[frame["vds"] != 0, "id"]) == sign(device))
    assert np.all(frame.loc[frame["vgs"] != 0, "cgg"] > 0)


def test_small_table_builds(tmp_path, small_grid):
    target = tmp_path / "nmos_tt.csv"
    assert tables.build("nmos", "tt", target, tmp_path / "work") == len(SWEEP_LENGTHS) * SWEEP_POINTS

    frame = pd.read_csv(target)
    assert list(frame.columns) == list(tables.COLUMNS)
    assert sorted(set(frame["l"])) == list(SWEEP_LENGTHS)
    assert not list((tmp_path / "work").glob("sweep_*"))


# table text

def test_writer_gives_the_text_of_pandas(tmp_path, monkeypatch):
    # blocks of seven rows leave a short block at the end
    monkeypatch.setattr(tables, "BLOCK_ROWS", 7)
    count = 40
    chosen = np.random.default_rng(5)
    tiny = chosen.standard_normal(count) * 10.0 ** chosen.uniform(-35, -10, count)
    tiny[3] = np.nan
    edges = [5e-324, -1e-300, np.inf, -np.inf, 1e16, 999999.5, 999999.4, 1e-4, 9.999995e-5, 123456.0, -0.5, 0.0]
    frame = pd.DataFrame({
        "device": ["nmos", "pmos"] * (count // 2),
        "corner": ["tt"] * (count - 1) + [None],
        "temp": np.repeat([-40, 27, 85, 125], count // 4),
        "vsb": np.tile([0.0, -0.0, -0.2, 0.4], count // 4),
        "whole": np.arange(count) * 1e5 - 3e5,
        "spread": chosen.standard_normal(count) * 10.0 ** chosen.uniform(-35, 35, count),
        "tiny": tiny,
        "edges": edges + list(chosen.uniform(-2, 2, count - len(edges))),
    })
    assert tables.column_text(frame["vsb"])[0] == "%s"
    assert tables.column_text(frame["spread"])[0] == tables.FLOAT_FORMAT

    ours, theirs = tmp_path / "ours.csv", tmp_path / "theirs.csv"
    tables.write_csv(frame, ours)
    frame.to_csv(theirs, index=False, float_format="%.6g")
    assert ours.read_bytes() == theirs.read_bytes()

    # a negative zero, a missing value and a missing name reach the text
    lines = ours.read_text().splitlines()
    assert lines[2].split(",")[3] == "-0"
    assert lines[4].split(",")[6] == ""
    assert lines[-1].startswith("pmos,,125,")


@pytest.mark.parametrize("frame", [
    pd.DataFrame({"device": ["nmos", "a,b"], "l": [1.0, 2.0]}),
    pd.DataFrame({"device": ["nmos", 'say "b"'], "l": [1.0, 2.0]}),
    pd.DataFrame({"l": [1.0, np.nan]}),
    pd.DataFrame({"device": ["nmos", "pmos"], "on": [True, False]}),
])
def test_writer_refuses_a_frame_it_does_not_take(tmp_path, frame):
    with pytest.raises(TableError, match="table writer"):
        tables.write_csv(frame, tmp_path / "table.csv")


def test_raw_sweep_matches_wrdata_text(tmp_path, small_grid):
    # the table deck with a wrdata beside each write, as the tables were read before
    deck = tables.deck("nmos", "tt").replace(
        ".control\n", ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n")
    deck = re.sub(r"^write \S+ (.*)$", r"\g<0>\nwrdata sweep.txt \1", deck, flags=re.M)
    file = run_sweep(tmp_path, "nmos", deck)

    names = sweep_vectors("nmos")
    text = tmp_path / "sweep.txt"
    assert text.read_text().split()[1:len(names) + 1] == names
    printed = np.loadtxt(text, skiprows=1)[:, 1:]
    read = spice.raw(file, names, SWEEP_POINTS, TableError)
    assert np.array_equal(read, printed)

    # full doubles differ from the eight printed digits, so the rounding is what matches
    found = RawRead(file, "*", dialect="ngspice", verbose=False)
    full = np.column_stack([found.get_wave(name) for name in found.get_trace_names()[1:]])
    assert not np.array_equal(full, printed)


def test_eight_digits_match_their_text():
    chosen = np.random.default_rng(3)
    spread = chosen.standard_normal(100_000) * 10.0 ** chosen.uniform(-35, 35, 100_000)
    ties = np.array([float(f"{mantissa}5e{exponent}") for mantissa, exponent in
                     zip(chosen.integers(10**7, 10**8, 2000).tolist(), chosen.integers(-35, 35, 2000).tolist())])
    carries = np.array([float(f"9.99999995e{exponent}") for exponent in range(-35, 35)])
    values = np.concatenate([spread, ties, np.nextafter(ties, 0), np.nextafter(ties, np.inf), -ties,
                             carries, np.nextafter(carries, 0), [0.0, -0.0, 1.0, 0.024, 5e-324]])

    printed = np.array([float(f"{value:.7e}") for value in values])
    rounded = spice.eight_digits(values)
    assert np.array_equal(rounded.view(np.int64), printed.view(np.int64))


def test_vector_names_match_in_any_case(tmp_path, small_grid):
    file = run_sweep(tmp_path, "pmos")
    names = sweep_vectors("pmos")

    lower = spice.raw(file, names, SWEEP_POINTS, TableError)
    upper = spice.raw(file, [name.upper() for name in names], SWEEP_POINTS, TableError)
    assert np.array_equal(lower, upper)


@pytest.mark.parametrize("damage", ("cut data", "cut header", "points garbled"))
def test_damaged_sweep_fails(tmp_path, small_grid, damage):
    file = run_sweep(tmp_path, "nmos")
    content = file.read_bytes()
    if damage == "cut data":
        file.write_bytes(content[:-100])
    elif damage == "cut header":
        file.write_bytes(content[:content.index(b"Variables:")])
    else:
        file.write_bytes(re.sub(rb"No. Points: *\d+", b"No. Points: 9x", content))

    with pytest.raises(TableError, match=f"{re.escape(str(file))}: (not a readable raw file|0 plots)"):
        tables.read_sweep(file, "nmos", "tt", TEMP, SWEEP_VSB)


def test_sweep_short_by_a_point_fails(tmp_path, small_grid):
    file = run_sweep(tmp_path, "nmos")
    header, values = split_raw(file)
    join_raw(file, header, values[:-1])

    with pytest.raises(TableError, match="has 8 points, expected 9"):
        tables.read_sweep(file, "nmos", "tt", TEMP, SWEEP_VSB)


def test_sweep_without_a_length_fails(tmp_path, small_grid, monkeypatch):
    file = run_sweep(tmp_path, "nmos")
    monkeypatch.setattr(tables, "LENGTHS_UM", (*SWEEP_LENGTHS, 10.0))

    with pytest.raises(TableError, match=re.escape("vector @n.xm2.nsg13_lv_nmos[ids] is missing")):
        tables.read_sweep(file, "nmos", "tt", TEMP, SWEEP_VSB)


@pytest.mark.parametrize("value", (np.nan, np.inf))
def test_sweep_value_that_is_not_finite_fails(tmp_path, small_grid, value):
    file = run_sweep(tmp_path, "nmos")
    header, values = split_raw(file)
    values[4, 7] = value
    join_raw(file, header, values)

    with pytest.raises(TableError, match="not finite"):
        tables.read_sweep(file, "nmos", "tt", TEMP, SWEEP_VSB)


def test_missing_sweep_fails(tmp_path, small_grid):
    with pytest.raises(TableError, match="was not written"):
        tables.read_sweep(tmp_path / tables.sweep_name(TEMP, SWEEP_VSB), "nmos", "tt", TEMP, SWEEP_VSB)


# a table rebuilt under a running process

def write_small_table(folder, scale):
    # four nodes on every axis, the fewest that the cubic lookup takes
    rows = []
    for length in (0.25, 0.5, 1.0, 2.0):
        for vsb in (0.0, 0.2, 0.4, 0.6):
            for vgs in (0.0, 0.4, 0.8, 1.2):
                for vds in (0.0, 0.3, 0.6, 0.9):
                    current = scale * 1e-6 * vgs * vds / length
                    rows.append(dict.fromkeys(tables.COLUMNS, 0.0) | {
                        "device": "nmos", "corner": "tt", "temp": 27.0, "l": length, "vsb": vsb,
                        "vgs": vgs, "vds": vds, "id": current if vds > 0 else 0.0, "gm": 1e-6, "cgg": 1e-15})
    # the zero-current corner at vgs = 0 would fail the sign check, so it carries a trickle
    for row in rows:
        if row["vds"] > 0 and row["id"] == 0:
            row["id"] = 1e-15
    pd.DataFrame(rows, columns=list(tables.COLUMNS)).to_csv(tables.path(folder, "nmos", "tt"), index=False)


def test_rebuilt_table_is_read_again(tmp_path):
    # the point sits on a node, where the lookup gives the node's own value
    write_small_table(tmp_path, 1.0)
    first = lookup.point("nmos", "tt", 27, 0.5, 0.0, 0.6, vgs=0.8, folder=tmp_path).id_w

    write_small_table(tmp_path, 2.0)
    second = lookup.point("nmos", "tt", 27, 0.5, 0.0, 0.6, vgs=0.8, folder=tmp_path).id_w
    assert second == pytest.approx(2 * first, rel=1e-6)


def test_table_without_gate_capacitance_fails(tmp_path):
    write_small_table(tmp_path, 1.0)
    frame = pd.read_csv(tables.path(tmp_path, "nmos", "tt"))
    frame["cgg"] = 0.0
    frame.to_csv(tables.path(tmp_path, "nmos", "tt"), index=False)
    with pytest.raises(QueryError, match="gate capacitance"):
        lookup.point("nmos", "tt", 27, 0.5, 0.0, 0.6, vgs=0.6, folder=tmp_path)


def test_table_of_fewer_than_four_nodes_on_an_axis_fails(tmp_path):
    write_small_table(tmp_path, 1.0)
    frame = pd.read_csv(tables.path(tmp_path, "nmos", "tt"))
    frame[frame["l"] <= 0.5].to_csv(tables.path(tmp_path, "nmos", "tt"), index=False)
    with pytest.raises(TableError, match="axis l has fewer than four nodes"):
        lookup.point("nmos", "tt", 27, 0.4, 0.0, 0.6, vgs=0.6, folder=tmp_path)
