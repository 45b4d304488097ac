import math
import re
from pathlib import Path

import numpy as np
import pytest

from gotbias import compare, spice
from gotbias.sizing import conditions, devices, distribution, predictions, reference, sizes_file
from gotbias.compare import Row
from raw_files import join_raw

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "fbdac.sizes.toml"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def design():
    return sizes_file.read(SIZES)


def copy_currents_case():
    return np.loadtxt(CASES / "compare_copy_currents.csv", delimiter=",", skiprows=1)


# tolerance and report

@pytest.mark.parametrize("figure", sorted(compare.TOLERANCE))
def test_ratio_just_past_its_tolerance_fails_on_both_sides(figure):
    tolerance = compare.TOLERANCE[figure]
    for ratio, ok in ((1 + tolerance - 1e-3, True), (1 + tolerance + 1e-3, False),
                      (1 - tolerance + 1e-3, True), (1 - tolerance - 1e-3, False)):
        assert Row("nominal", "tt", 27, 0.45, figure, ratio * 3.0, 3.0).ok is ok, ratio


@pytest.mark.parametrize("engine, ngspice", [(0.0, 3.0), (3.0, 0.0), (0.0, 0.0)])
def test_a_zero_figure_is_out_of_tolerance(engine, ngspice):
    row = Row("cascode_l_min", "tt", 27, 0.45, "line_pct_v", engine, ngspice)
    assert not row.ok
    assert "out of tolerance" in compare.report([row], [])


def test_report_says_it_failed_only_when_a_figure_is_out():
    good = [Row("nominal", "tt", 27, 0.45, "current_ua", 20.0, 20.1),
            Row("cascode_l_min", "tt", -40, 0.45, "rout_mohm", 3.0, 3.2)]
    text = compare.report(good, [])
    assert compare.FAILED not in text
    assert "all 2 figures within tolerance" in text

    out = Row("cascode_l_min", "ss", 27, 0.75, "shared_sigma_pct", 0.40, 0.30)
    for table in (good + [out], [out] + good):
        text = compare.report(table, [])
        assert f"{compare.FAILED} on 1 of 3 figures" in text
        assert text.count("out of tolerance") == 1
        assert "| cascode_l_min | ss | 27 | 0.75 | shared_sigma_pct |" in text


def test_a_point_without_prediction_is_a_failure():
    table = [Row("nominal", "tt", 27, 0.45, "current_ua", 20.0, 20.0)]
    text = compare.report(table, ["cascode_l_min ff 27 C vout 0.45 V: no solution"])
    assert f"{compare.FAILED} on 1 of 2 figures" in text
    assert "engine gives no figure at cascode_l_min ff 27 C vout 0.45 V: no solution" in text


# own and shared spread of the copies

def test_split_by_hand():
    own, shared = compare.split(copy_currents_case())

    # copy means 20.0, 20.3, 19.6 and 20.2 uA, each unit's distance from its copy's mean written out
    within = ((0.2**2 + 0.0 + 0.2**2) + (0.0 + 0.2**2 + 0.2**2) + (0.1**2 + 0.1**2 + 0.0)
              + (0.2**2 + 0.2**2 + 0.0)) / (4 * (3 - 1))
    grand = (20.0 + 20.3 + 19.6 + 20.2) / 4
    means = ((20.0 - grand)**2 + (20.3 - grand)**2 + (19.6 - grand)**2 + (20.2 - grand)**2) / (4 - 1)
    across = means - within / 3

    assert within == pytest.approx(0.0325)
    assert across == pytest.approx(0.085)
    assert own == pytest.approx(100 * math.sqrt(within) / grand, rel=1e-12)
    assert shared == pytest.approx(100 * math.sqrt(across) / grand, rel=1e-12)


def test_split_does_not_depend_on_the_order_of_copies_or_units():
    currents = copy_currents_case()
    found = compare.split(currents)
    assert compare.split(currents[::-1]) == pytest.approx(found, rel=1e-12)
    assert compare.split(currents[:, ::-1]) == pytest.approx(found, rel=1e-12)


def test_copies_closer_than_the_own_part_allows_share_nothing():
    # means 20.0 and 20.01 uA spread by 0.005 uA each way, where the own part alone gives sqrt(0.08 / 2)
    own, shared = compare.split([[19.8, 20.2], [20.21, 19.81]])
    assert shared == 0.0
    assert own == pytest.approx(100 * math.sqrt(0.08) / 20.005, rel=1e-12)


@pytest.mark.parametrize("currents", [[[20.0, 20.1, 19.9]], [[20.0], [20.1], [19.9]], [20.0, 20.1, 19.9],
                                      np.empty((0, 3))])
def test_split_needs_two_copies_of_two_units(currents):
    with pytest.raises(compare.CompareError, match="two copies of two units"):
        compare.split(currents)


@pytest.mark.parametrize("bad", [0.0, -20.0, float("nan"), float("inf")])
def test_split_of_a_unit_without_current_fails(bad):
    currents = copy_currents_case()
    currents[2, 1] = bad
    with pytest.raises(compare.CompareError, match="no current"):
        compare.split(currents)


# currents file of a copies run

def raw_header(copies, vectors):
    names = [f"i(v.x{copy}.vo{k})" for copy in range(copies) for k in range(vectors)]
    lines = ["Title: engine comparison copies", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tcurrent" for index, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode()


def test_copy_currents_reads_each_design_by_copy_and_unit(tmp_path):
    # ngspice writes a branch current into the unit's ammeter, so out of the unit it is negative
    amps = np.array([[[20.1e-6, 19.9e-6], [18.2e-6, 18.0e-6]],
                     [[20.3e-6, 20.0e-6], [18.4e-6, 17.9e-6]]])
    join_raw(tmp_path / compare.raw_name(45), raw_header(2, 4), -amps.reshape(1, -1))

    found = compare.copy_currents(tmp_path, 45, copies=2, units=2)
    assert set(found) == set(compare.DESIGNS)
    assert np.array_equal(found["nominal"], [[20.1e-6, 19.9e-6], [20.3e-6, 20.0e-6]])
    assert np.array_equal(found["cascode_l_min"], [[18.2e-6, 18.0e-6], [18.4e-6, 17.9e-6]])

    with pytest.raises(compare.CompareError, match=re.escape("vector v.x2.vo0 is missing")):
        compare.copy_currents(tmp_path, 45, copies=3, units=2)
    with pytest.raises(compare.CompareError, match="was not written"):
        compare.copy_currents(tmp_path, 75, copies=2, units=2)


def test_copies_deck_saves_what_copy_currents_reads(design):
    text = compare.copies_deck(design, "tt", compare.SEED, copies=2, units=2)
    saved = [line.split()[1:] for line in text.splitlines() if line.startswith("save ")]
    assert saved == [[f"v.x{copy}.vo{k}#branch" for copy in range(2) for k in range(4)]]
    assert [line for line in text.splitlines() if line.startswith("write ")] == \
        [f"write {compare.raw_name(tag)}" for tag in (45, 75)]
    assert f".option seed={compare.SEED}" in text


# figures measured from the logs and the copies

def nominal_lines(conductance=(3e-7, 5e-7), current=(2.0e-05, 1.8e-05)):
    lines = []
    for tag in (45, 75):
        lines += [f"supply_{tag} = 5.1e-05", f"vbc_{tag} = 0.55", f"vbp_{tag} = 0.62", f"vbpc_{tag} = 0.41",
                  f"master_vsd_{tag} = 0.21", f"vbc_vsd_{tag} = 0.23", f"tail_vsd_{tag} = 0.19"]
        for k, (low, high) in enumerate(((1.99e-05, 2.01e-05), (1.78e-05, 1.83e-05))):
            lines += [f"current_{k}_{tag} = {current[k]}", f"conductance_{k}_{tag} = {conductance[k]}",
                      f"current_low_{k}_{tag} = {low}", f"current_high_{k}_{tag} = {high}"]
    return lines


def log(lines, hot=None):
    text = "\n".join(lines) + "\n"
    logs = {(corner, temp): text for corner in compare.CORNERS for temp in compare.TEMPS}
    if hot is not None:
        logs[("ss", 85)] = "\n".join(hot) + "\n"
    return logs


FOLDERS = {corner: [Path(f"{corner}_copies_{index}") for index in range(2)] for corner in compare.CORNERS}
LEVEL = np.array([[19.8, 20.2], [20.21, 19.81]])


@pytest.fixture
def copies(monkeypatch):
    """Copies runs split over two folders a corner. At 0.45 V the nominal units hold the case file and the
    cascode_l_min units share nothing, at 0.75 V the other way round."""
    calls = []

    def fake(folder, tag):
        calls.append((folder, tag))
        half = FOLDERS[folder.name.split("_")[0]].index(folder)
        case, level = np.vsplit(copy_currents_case(), 2)[half], np.vsplit(LEVEL, 2)[half]
        first, second = (case, level) if tag == 45 else (level, case)
        return {"nominal": first, "cascode_l_min": second}
    monkeypatch.setattr(compare, "copy_currents", fake)
    return calls


def test_measured_figures_by_hand(copies):
    hot = nominal_lines(current=(2.2e-05, 1.8e-05))
    found = compare.measured(log(nominal_lines(), hot), FOLDERS)
    assert set(found) == {(name, corner, temp, vout) for name in compare.DESIGNS for corner in compare.CORNERS
                          for temp in compare.TEMPS for vout in conditions.VOUT}
    assert sorted(copies) == sorted((folder, tag) for corner in compare.CORNERS for folder in FOLDERS[corner]
                                    for tag in (45, 75))

    point = found[("nominal", "tt", 27, 0.45)]
    assert point["current_ua"] == pytest.approx(20.0)
    assert point["rout_mohm"] == pytest.approx(1 / 3e-7 / 1e6)
    assert point["vbc_v"] == pytest.approx(0.55)
    assert point["vbp_v"] == pytest.approx(0.62)
    assert point["vbpc_v"] == pytest.approx(0.41)
    assert (point["master_vsd_v"], point["vbc_vsd_v"], point["tail_vsd_v"]) == pytest.approx((0.21, 0.23, 0.19))
    assert point["supply_ua"] == pytest.approx(51.0)

    # 0.2 uA over 20 uA and 0.24 V
    assert point["line_pct_v"] == pytest.approx(100 * 0.2 / (20.0 * 0.24))
    assert point["own_sigma_pct"] == pytest.approx(100 * math.sqrt(0.0325) / 20.025, rel=1e-12)
    assert point["shared_sigma_pct"] == pytest.approx(100 * math.sqrt(0.085) / 20.025, rel=1e-12)

    other = found[("cascode_l_min", "tt", 27, 0.45)]
    assert other["current_ua"] == pytest.approx(18.0)
    assert other["rout_mohm"] == pytest.approx(1 / 5e-7 / 1e6)
    assert other["line_pct_v"] == pytest.approx(100 * 0.5 / (18.0 * 0.24))
    assert other["shared_sigma_pct"] == 0.0
    assert found[("cascode_l_min", "ff", 27, 0.75)]["shared_sigma_pct"] == pytest.approx(point["shared_sigma_pct"])
    assert found[("nominal", "ff", 27, 0.75)]["shared_sigma_pct"] == 0.0

    assert found[("nominal", "ss", 85, 0.45)]["current_ua"] == pytest.approx(22.0)
    assert found[("cascode_l_min", "ss", 85, 0.45)]["current_ua"] == pytest.approx(18.0)


def test_distribution_and_spread_figures_are_measured_once(copies):
    found = compare.measured(log(nominal_lines()), FOLDERS)
    spread = {"own_sigma_pct", "shared_sigma_pct"}
    assert set(found[("nominal", "ff", 27, 0.75)]) == set(compare.TOLERANCE)
    assert set(found[("cascode_l_min", "ff", 27, 0.75)]) == set(compare.TOLERANCE) - set(compare.DISTRIBUTION)
    assert set(found[("nominal", "ss", -40, 0.45)]) == set(compare.TOLERANCE) - spread
    assert set(found[("cascode_l_min", "ss", 85, 0.45)]) == set(compare.TOLERANCE) - set(compare.DISTRIBUTION) - spread


def test_deck_echoes_every_figure_that_measured_reads(design):
    text = compare.deck(design, "tt", 27)
    echoed = re.findall(r"^echo (\w+) = ", text, re.M)
    assert len(echoed) == len(set(echoed))
    assert set(echoed) == {line.split(" = ")[0] for line in nominal_lines()}


@pytest.mark.parametrize("name", ["current_high_1_75", "vbpc_45", "conductance_0_75", "tail_vsd_75"])
def test_missing_figure_fails(copies, name):
    lines = [line for line in nominal_lines() if not line.startswith(f"{name} = ")]
    with pytest.raises(spice.SpiceError, match=f"{name} was not printed"):
        compare.measured(log(lines), FOLDERS)


def test_garbled_figure_fails(copies):
    with pytest.raises(spice.SpiceError, match="has no number"):
        compare.measured(log(nominal_lines() + ["current_9_45 = x"]), FOLDERS)


@pytest.mark.parametrize("conductance", [(-3e-7, 5e-7), (0.0, 5e-7), (3e-7, -5e-7), (3e-7, 0.0)])
def test_conductance_that_is_not_positive_fails(copies, conductance):
    name = compare.DESIGNS[0 if conductance[0] <= 0 else 1]
    with pytest.raises(compare.CompareError, match=f"{name} .*not positive"):
        compare.measured(log(nominal_lines(conductance)), FOLDERS)


@pytest.mark.parametrize("current", [(0.0, 1.8e-05), (2.0e-05, 0.0), (2.0e-05, -1.8e-05)])
def test_unit_without_current_fails(copies, current):
    name = compare.DESIGNS[0 if current[0] <= 0 else 1]
    with pytest.raises(compare.CompareError, match=f"{name} .*no current"):
        compare.measured(log(nominal_lines(current=current)), FOLDERS)


@pytest.mark.parametrize("end", ["low", "high"])
def test_unit_without_current_at_a_supply_end_fails(copies, end):
    lines = [re.sub(r"= .*", "= 0", line) if line.startswith(f"current_{end}_1_75 ") else line
             for line in nominal_lines()]
    with pytest.raises(compare.CompareError, match="cascode_l_min .*no current at 0.75 V"):
        compare.measured(log(lines), FOLDERS)


def test_copy_without_current_fails(monkeypatch):
    def fake(folder, tag):
        currents = copy_currents_case()
        currents[0, 0] = 0.0
        return {"nominal": currents, "cascode_l_min": currents}
    monkeypatch.setattr(compare, "copy_currents", fake)
    with pytest.raises(compare.CompareError, match="no current"):
        compare.measured(log(nominal_lines()), FOLDERS)


# engine side

def test_engine_that_cannot_predict_is_listed(monkeypatch, design):
    def refuse(*args, **kwargs):
        raise conditions.SizingError("no solution")
    monkeypatch.setattr(predictions, "predict", refuse)
    table, missing = compare.rows(design, {("cascode_l_min", "tt", 85, 0.45): {}})
    assert table == [] and missing == ["cascode_l_min tt 85 C vout 0.45 V: no solution"]


# stages of a run and the stop at the first failure

@pytest.fixture
def staged(monkeypatch, design):
    """compare.run with ngspice, the decks and the engine replaced. Every nominal deck prints nominal_lines() and
    every copies run reads the case file. The engine gives the same figures, times the factor in off at a point
    and figure, and no solution at the points in refused. The state lists the folders of each batch and every
    point that the engine was asked about."""
    folders = {corner: [Path(f"{corner}_copies_{index}") for index in range(compare.DECKS)]
               for corner in compare.CORNERS}
    monkeypatch.setattr(compare, "copy_currents", lambda folder, tag: {name: copy_currents_case()
                                                                         for name in compare.DESIGNS})
    text = "\n".join(nominal_lines()) + "\n"
    truth = compare.measured({(corner, temp): text for corner in compare.CORNERS for temp in compare.TEMPS}, folders)
    short = predictions.cascode_at_minimum(design).mc.l
    state = {"off": {}, "refused": set(), "batches": [], "asked": []}

    def predict(unit, corner, temp, vout, vdd):
        point = ("cascode_l_min" if unit.mc.l == short else "nominal", corner, temp, vout)
        state["asked"].append(point)
        if point in state["refused"]:
            raise conditions.SizingError("no solution")
        return {figure: value * state["off"].get((*point, figure), 1.0) for figure, value in truth[point].items()}

    def batch(jobs, workers):
        state["batches"].append([folder.name for _, folder, _ in jobs])
        return [text if name == "compare" else "" for _, _, name in jobs]
    monkeypatch.setattr(predictions, "predict", predict)
    monkeypatch.setattr(spice, "batch", batch)
    monkeypatch.setattr(compare, "deck", lambda design, corner, temp: "")
    monkeypatch.setattr(compare, "copies_deck", lambda design, corner, seed: "")
    return state


def batches(count):
    """Folder names of the first count batches of a whole run."""
    nominal = [f"{corner}_{temp}_nominal" for corner in compare.CORNERS for temp in compare.TEMPS]
    first = "tt_27_nominal"
    whole = [[first], [name for name in nominal if name != first]]
    whole += [[f"{corner}_copies_{index}" for index in range(compare.DECKS)] for corner in compare.CORNERS]
    return whole[:count]


def test_comparison_that_agrees_runs_every_stage(staged, tmp_path):
    table, missing, left = compare.run(SIZES, tmp_path, 2)
    assert staged["batches"] == batches(5)
    assert missing == [] and left == []
    assert len(table) == 258 and all(row.ok for row in table)
    assert "all 258 figures within tolerance" in compare.report(table, missing, left)


def test_disagreement_at_the_first_point_stops_the_comparison(staged, tmp_path):
    staged["off"][("nominal", "tt", 27, 0.45, "rout_mohm")] = 1.5
    table, missing, left = compare.run(SIZES, tmp_path, 2)
    assert staged["batches"] == batches(1)
    assert {point[1:3] for point in staged["asked"]} == {("tt", 27)}
    assert left == compare.stages()[1:]
    assert [row.figure for row in table if not row.ok] == ["rout_mohm"]

    text = compare.report(table, missing, left)
    assert f"{compare.FAILED} on 1 of {len(table)} figures" in text
    assert "not run after the first failure: the other corners and temperatures, copies at tt" in text


@pytest.mark.parametrize("point, count", [(("nominal", "ff", 85, 0.75, "line_pct_v"), 2),
                                          (("cascode_l_min", "tt", 27, 0.45, "shared_sigma_pct"), 3),
                                          (("cascode_l_min", "ss", 27, 0.75, "own_sigma_pct"), 4),
                                          (("nominal", "ff", 27, 0.45, "shared_sigma_pct"), 5)])
def test_disagreement_after_the_first_point_is_caught_where_it_is(staged, tmp_path, point, count):
    staged["off"][point] = 0.7
    table, missing, left = compare.run(SIZES, tmp_path, 2)
    assert staged["batches"] == batches(count)
    assert left == compare.stages()[count:]
    assert [(row.design, row.corner, row.temp, row.vout, row.figure) for row in table if not row.ok] == [point]
    assert compare.FAILED in compare.report(table, missing, left)


def test_design_the_engine_cannot_solve_at_the_first_point_fails_without_ngspice(staged, tmp_path):
    staged["refused"].add(("nominal", "tt", 27, 0.75))
    table, missing, left = compare.run(SIZES, tmp_path, 2)
    assert staged["batches"] == []
    assert table == [] and missing == ["nominal tt 27 C vout 0.75 V: no solution"]
    assert left == compare.stages()

    text = compare.report(table, missing, left)
    assert compare.FAILED in text and "ngspice was not run" in text


def test_engine_is_asked_everywhere_before_ngspice_leaves_the_first_point(staged, tmp_path):
    staged["refused"].add(("cascode_l_min", "ff", 85, 0.75))
    table, missing, left = compare.run(SIZES, tmp_path, 2)
    assert staged["batches"] == batches(1)
    assert missing == ["cascode_l_min ff 85 C vout 0.75 V: no solution"]
    assert left == compare.stages()[1:]
    assert len(set(staged["asked"])) == len(compare.DESIGNS) * len(compare.CORNERS) * len(compare.TEMPS) * 2

    text = compare.report(table, missing, left)
    assert f"{compare.FAILED} on 1 of {len(table) + 1} figures" in text


def test_rows_ask_the_engine_about_their_own_design(monkeypatch, design):
    asked = []

    def predict(unit, corner, temp, vout, vdd):
        asked.append(unit.mc.l)
        return {"current_ua": 20.0 if unit is design else 18.0}
    monkeypatch.setattr(predictions, "predict", predict)
    found = {("nominal", "tt", 27, 0.45): {"current_ua": 20.0}, ("cascode_l_min", "tt", 27, 0.45): {"current_ua": 18.0}}
    table, missing = compare.rows(design, found)

    assert missing == []
    assert asked == [design.mc.l, predictions.cascode_at_minimum(design).mc.l]
    assert asked[0] != asked[1]
    assert [(row.design, row.engine, row.ngspice) for row in table] == [("nominal", 20.0, 20.0),
                                                                       ("cascode_l_min", 18.0, 18.0)]


@pytest.mark.parametrize("output", ["master", "vbc", "tail"])
def test_source_drain_voltage_is_read_across_the_mirror_device_under_its_cascode(design, output):
    lines = compare.netlist(design, [design])
    mirror = next(line.split() for line in lines if line.startswith(f"xp{output} "))
    cascode = next(line.split() for line in lines if line.startswith(f"xpc{output} "))

    # drain, gate, source: the mirror device from vdd on vbp, the cascode on vbpc with its source there
    assert mirror[1:4] == [f"p{output}", "vbp", "vdd"]
    assert cascode[2:4] == ["vbpc", f"p{output}"]
    text = compare.deck(design, "tt", 27)
    assert f"let line = v(vdd) - v(p{output})\necho {output}_vsd_45 = $&line" in text


def test_netlist_holds_the_sized_devices(design):
    short = predictions.cascode_at_minimum(design)
    lines = compare.netlist(design, [design, short, design])
    sources = [line for line in lines if line.startswith("xms1_")]
    assert len(sources) == design.segments
    assert all(f"l={design.ms.l:.4f}u" in line and "w=5.0000u" in line for line in sources)
    assert sum(line.startswith("vo") for line in lines) == 3
    cascodes = {line.split()[0]: line for line in lines if re.match(r"xmc\d ", line)}
    assert f"l={design.mc.l:.4f}u" in cascodes["xmc0"] and f"l={design.mc.l:.4f}u" in cascodes["xmc2"]
    assert f"l={short.mc.l:.4f}u" in cascodes["xmc1"]
    assert f"iref vbp 0 dc {reference.REFERENCE_UA}u" in lines
    master = [line for line in lines if line.startswith("xpmaster ")]
    assert f"ng={devices.MIRROR_FINGERS['master']}" in master[0]
