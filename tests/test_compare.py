import ast
import math
import re
from pathlib import Path

import numpy as np
import pytest

from gotbias import compare, kit, spice
from gotbias.compare import Netlists, Row, Stage
from gotbias.sizing import conditions, devices, resistors, sizes_file
from gotbias.sizing.conditions import VDD, VDD_NOMINAL, VMID, VOUT
from raw_files import join_raw

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "fbdac.sizes.toml"
CASES = ROOT / "tests" / "cases"
DESIGNS = compare.DESIGNS
TEMPS = compare.TEMPS

STANDIN = Netlists(CASES / "reference_bench_behaviour_ref.spice", CASES / "compare_standin_dist.spice",
                   {"nominal": CASES / "compare_standin_unit.spice",
                    "cascode_l_min": CASES / "compare_standin_unit_cascode_l_min.spice"})
START = {"vbn": 1.0, "vbc": 0.5, "iref": 1.2}


def copy_currents_case():
    return np.loadtxt(CASES / "compare_copy_currents.csv", delimiter=",", skiprows=1)


def row(figure, engine, ngspice, temp=27):
    return Row("nominal", "tt", temp, VDD_NOMINAL, 0.45, figure, engine, ngspice)


@pytest.fixture(scope="module")
def engine():
    return compare.Engine(sizes_file.read(SIZES), *sizes_file.read_reference(SIZES), sizes_file.read_vmid(SIZES))


# tolerance

# at 3 the spread figures stay inside their percentage points at either end of the ratio
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("figure", sorted(compare.TOLERANCE))
def test_ratio_just_past_its_tolerance_fails(figure, side):
    tolerance = compare.TOLERANCE[figure]
    assert row(figure, 3.0 * (1 + side * (tolerance - 1e-3)), 3.0).ok
    assert not row(figure, 3.0 * (1 + side * (tolerance + 1e-3)), 3.0).ok


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("figure", compare.SPREAD)
def test_unit_current_just_past_its_percentage_points_fails(figure, side):
    step = compare.SPREAD_PP / 100 * compare.TARGET_UA
    inside = row(figure, 20.0 + side * (step - 1e-3), 20.0)
    past = row(figure, 20.0 + side * (step + 1e-3), 20.0)
    assert abs(past.ratio - 1) < compare.TOLERANCE[figure]
    assert inside.ok and not past.ok


@pytest.mark.parametrize("engine_code, ngspice_code, ok", [(65, 64, True), (63, 64, True), (64, 65, True),
                                                           (65.5, 64, False), (62.5, 64, False),
                                                           (66, 64, False), (62, 64, False)])
def test_code_more_than_one_step_off_fails(engine_code, ngspice_code, ok):
    assert row("code", float(engine_code), float(ngspice_code)).ok is ok


@pytest.mark.parametrize("engine_value, ngspice_value", [(0.0, 3.0), (3.0, 0.0), (0.0, 0.0)])
@pytest.mark.parametrize("figure", sorted(compare.TOLERANCE))
def test_zero_figure_is_out_of_tolerance(figure, engine_value, ngspice_value):
    assert not row(figure, engine_value, ngspice_value).ok
    assert "out of tolerance" in compare.report([row(figure, engine_value, ngspice_value)], [])


# worst row of each figure

def test_worst_takes_the_greater_gap_in_either_order():
    near, far = row("rout_mohm", 3.3, 3.0), row("rout_mohm", 2.4, 3.0, temp=85)
    for table in ([near, far], [far, near]):
        assert compare.worst(table) == [far]


def test_worst_weighs_percentage_points_against_the_ratio():
    # 0.38 uA off at 20 uA uses 95 % of the 2 pp, more than 0.24 uA off at 3 uA uses of the 10 %
    wide, narrow = row("current_ua", 20.38, 20.0), row("current_ua", 3.24, 3.0, temp=85)
    assert wide.gap == pytest.approx(0.95) and narrow.gap == pytest.approx(0.8)
    for table in ([wide, narrow], [narrow, wide]):
        assert compare.worst(table) == [wide]


def test_worst_takes_a_zero_figure_in_either_order():
    zero, off = row("vmid_v", 0.6, 0.0), row("vmid_v", 0.62, 0.6, temp=85)
    for table in ([zero, off], [off, zero]):
        assert compare.worst(table) == [zero]


def test_worst_of_equal_gaps_is_the_first():
    above, below = row("code", 65.0, 64.0), row("code", 63.0, 64.0, temp=85)
    assert above.gap == below.gap == 1.0
    assert compare.worst([above, below]) == [above]
    assert compare.worst([below, above]) == [below]


def test_worst_lists_one_row_a_figure_in_figure_order():
    code, current = row("code", 64.0, 64.0), row("current_ua", 20.0, 20.0)
    assert compare.worst([code, current]) == [current, code]


# report

def test_report_says_failed_only_when_a_row_is_out():
    good = [row("current_ua", 20.1, 20.0), Row("cascode_l_min", "tt", -40, VDD_NOMINAL, 0.45, "rout_mohm", 3.1, 3.0)]
    text = compare.report(good, [])
    assert compare.FAILED not in text
    assert "all 2 figures within tolerance" in text

    out = Row("cascode_l_min", "ss", 27, VDD_NOMINAL, 0.75, "shared_sigma_pct", 0.40, 0.30)
    for table in (good + [out], [out] + good):
        text = compare.report(table, [])
        assert f"{compare.FAILED} on 1 of 3 figures" in text
        assert text.count("| cascode_l_min | ss | 27 | 1.2 | 0.75 | shared_sigma_pct |") == 2
        assert text.count("out of tolerance") == 2


def test_report_lists_points_without_an_engine_figure():
    point = "cascode_l_min ff 27 C 1.2 V vout 0.45 V rout_mohm"
    text = compare.report([row("current_ua", 20.0, 20.0)], [point])
    assert f"{compare.FAILED} on 1 of 2 figures" in text
    assert f"engine gives no figure at {point}" in text

    text = compare.report([], [point])
    assert f"{compare.FAILED}, because the engine gives no figure at 1 point" in text


def test_report_lists_the_stages_left():
    out = row("current_ua", 23.0, 20.0)
    text = compare.report([out], [], compare.stages()[1:])
    assert "not run after the first failure: the other corners, copies at tt, copies at ss, copies at ff" in text
    assert "not run" not in compare.report([out], [])


# own and shared spread of the copies

def test_case_file_holds_four_copies_of_three_units():
    currents = copy_currents_case()
    assert currents.shape == (4, 3)
    assert currents.mean(axis=1) == pytest.approx([20.0, 20.3, 19.6, 20.2])


def test_split_of_two_decks_by_hand():
    currents = copy_currents_case()
    own, shared = compare.split([currents[:2], currents[2:]])

    # each unit's distance from its copy's mean, then the copy means 20.0 and 20.3 about 20.15, 19.6 and 20.2
    # about 19.9, over four copies less two decks
    within = ((0.2**2 + 0.0 + 0.2**2) + (0.0 + 0.2**2 + 0.2**2) + (0.1**2 + 0.1**2 + 0.0)
              + (0.2**2 + 0.2**2 + 0.0)) / (4 * (3 - 1))
    means = (0.15**2 + 0.15**2 + 0.3**2 + 0.3**2) / (4 - 2)
    across = means - within / 3
    grand = 80.1 / 4

    assert within == pytest.approx(0.0325)
    assert across == pytest.approx(0.1125 - 0.0325 / 3)
    assert own == pytest.approx(100 * math.sqrt(within) / grand, rel=1e-12)
    assert shared == pytest.approx(100 * math.sqrt(across) / grand, rel=1e-12)


def test_split_of_one_deck_is_the_spread_about_the_grand_mean():
    own, shared = compare.split([copy_currents_case()])
    grand = 80.1 / 4
    means = ((20.0 - grand)**2 + (20.3 - grand)**2 + (19.6 - grand)**2 + (20.2 - grand)**2) / (4 - 1)
    assert means - 0.0325 / 3 == pytest.approx(0.085)
    assert own == pytest.approx(100 * math.sqrt(0.0325) / grand, rel=1e-12)
    assert shared == pytest.approx(100 * math.sqrt(0.085) / grand, rel=1e-12)


def test_split_does_not_depend_on_the_order_of_copies_units_or_decks():
    currents = copy_currents_case()
    first, second = currents[:2], currents[2:]
    found = compare.split([first, second])
    assert compare.split([second, first]) == pytest.approx(found, rel=1e-12)
    assert compare.split([first[::-1], second]) == pytest.approx(found, rel=1e-12)
    assert compare.split([first[:, ::-1], second[:, ::-1]]) == pytest.approx(found, rel=1e-12)


def test_copies_closer_than_the_own_part_allows_share_nothing():
    # means 20.0 and 20.01 uA, where the own part alone gives a spread of sqrt(0.08 / 2) among them
    own, shared = compare.split([[[19.8, 20.2], [20.21, 19.81]]])
    assert shared == 0.0
    assert own == pytest.approx(100 * math.sqrt(0.08) / 20.005, rel=1e-12)


@pytest.mark.parametrize("decks", [
    [copy_currents_case()[:2], copy_currents_case()[2:3]],
    [copy_currents_case()[:, :1]],
    [np.array([20.0, 20.1, 19.9])],
    np.array([20.0, 20.1, 19.9]),
    [],
])
def test_split_needs_decks_of_two_copies_of_two_units(decks):
    with pytest.raises(compare.CompareError, match="two copies of two units"):
        compare.split(decks)


def test_split_of_decks_of_different_unit_counts_fails():
    currents = copy_currents_case()
    with pytest.raises(compare.CompareError, match="different unit counts"):
        compare.split([currents[:2], currents[2:, :2]])


@pytest.mark.parametrize("bad", [0.0, -20.0, float("nan"), float("inf")])
def test_split_of_a_unit_without_current_fails(bad):
    currents = copy_currents_case()
    currents[2, 1] = bad
    with pytest.raises(compare.CompareError, match="no current"):
        compare.split([currents[:2], currents[2:]])


# currents file of a copies run

def write_raw(file, names, sweep, currents):
    """A binary raw file of a dc sweep of the held line, with one column a vector after the sweep."""
    lines = ["Title: engine comparison copies", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names) + 1}", "No. Points: 0", "Variables:", "\t0\tv(v-sweep)\tvoltage"]
    lines += [f"\t{index}\t{name}\tcurrent" for index, name in enumerate(names, 1)]
    header = ("\n".join(lines) + "\nBinary:\n").encode()
    join_raw(file, header, np.column_stack([sweep, currents]))


def probes(copies, units):
    return [f"i(v.x{copy}.vo{k})" for copy in range(copies) for k in range(2 * units)]


# out of the unit, into the ammeter's negative node, so ngspice writes these negative
AMPS = np.array([[[[20.1e-6, 19.9e-6], [18.2e-6, 18.0e-6]], [[20.3e-6, 20.0e-6], [18.4e-6, 17.9e-6]]],
                 [[[20.4e-6, 20.2e-6], [19.1e-6, 19.0e-6]], [[20.6e-6, 20.3e-6], [19.3e-6, 18.8e-6]]]])


def test_copy_currents_reads_each_design_by_vout_copy_and_unit(tmp_path):
    write_raw(tmp_path / compare.RAW, probes(2, 2), VOUT, -AMPS.reshape(2, -1))
    found = compare.copy_currents(tmp_path, copies=2, units=2)
    assert set(found) == set(VOUT)
    for index, vout in enumerate(VOUT):
        assert set(found[vout]) == set(DESIGNS)
        assert np.array_equal(found[vout]["nominal"], AMPS[index, :, 0, :])
        assert np.array_equal(found[vout]["cascode_l_min"], AMPS[index, :, 1, :])


def test_copy_currents_without_a_vector_fails(tmp_path):
    write_raw(tmp_path / compare.RAW, probes(2, 2), VOUT, -AMPS.reshape(2, -1))
    with pytest.raises(compare.CompareError, match=re.escape("vector v.x2.vo0 is missing")):
        compare.copy_currents(tmp_path, copies=3, units=2)


def test_copy_currents_of_one_point_fails(tmp_path):
    write_raw(tmp_path / compare.RAW, probes(2, 2), VOUT[:1], -AMPS[:1].reshape(1, -1))
    with pytest.raises(compare.CompareError, match="1 points, expected 2"):
        compare.copy_currents(tmp_path, copies=2, units=2)


def test_copy_currents_without_a_file_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="was not written"):
        compare.copy_currents(tmp_path, copies=2, units=2)


def test_copy_currents_of_a_sweep_in_the_other_order_fails(tmp_path):
    write_raw(tmp_path / compare.RAW, probes(2, 2), VOUT[::-1], -AMPS.reshape(2, -1))
    with pytest.raises(compare.CompareError, match="swept over"):
        compare.copy_currents(tmp_path, copies=2, units=2)


# the copies deck

START_COPIES = START | {"xref.a": 0.31, "xdist.vbpc": 0.62, "xu_nominal_45.s": 0.21, "xu_nominal_45.c": 0.33,
                        "xunit.s": 0.2, "xu_cascode_l_min_75.s": 0.25}


def copies_text(copies=3, units=2):
    return compare.copies_deck(STANDIN, ("ss_rwcs", "ss", "wcs"), 20, compare.SEED + 2, START_COPIES,
                               copies=copies, units=units)


def test_copies_deck_saves_every_vector_that_copy_currents_reads(tmp_path):
    saved = [line.split()[1:] for line in copies_text().splitlines() if line.startswith("save ")]
    assert len(saved) == 1 and all(name.endswith("#branch") for name in saved[0])
    names = [f"i({name.removesuffix('#branch')})" for name in saved[0]]
    write_raw(tmp_path / compare.RAW, names, VOUT, np.full((2, len(names)), -20e-6))
    found = compare.copy_currents(tmp_path, copies=3, units=2)
    assert found[VOUT[1]]["cascode_l_min"].shape == (3, 2)


def test_copies_deck_sweeps_the_held_line_over_both_vouts_into_one_file():
    lines = copies_text().splitlines()
    sweeps = [line.split() for line in lines if line.startswith("dc ")]
    assert len(sweeps) == 1 and sweeps[0][1] == "vheld"
    start, stop, step = (float(value) for value in sweeps[0][2:])
    assert (start, stop) == VOUT and start + step == pytest.approx(stop, abs=1e-12)
    assert [line for line in lines if line.startswith("write ")] == [f"write {compare.RAW}"]
    assert "set filetype=binary" in lines


def test_copies_deck_loads_the_mismatch_models_with_its_seed():
    lines = copies_text().splitlines()
    assert sum(line.startswith(".lib ") for line in lines) == 2
    assert any(re.fullmatch(r"\.lib \S+/cornerMOSlv\.lib mos_ss_mismatch", line) for line in lines)
    assert any(re.fullmatch(r"\.lib \S+/cornerRES\.lib res_wcs", line) for line in lines)
    assert [line for line in lines if line.startswith(".option seed")] == [f".option seed={compare.SEED + 2}"]
    assert ".temp 27" in lines


def test_copies_deck_feeds_every_copy_from_one_reference():
    lines = copies_text(copies=4).splitlines()
    assert sum(line.split()[-1] == "fbdac_ref" for line in lines if line.strip()) == 1
    assert "xref vdd 0 feed t0 t1 t2 t3 t4 t5 t6 fbdac_ref" in lines
    assert "vfeed i0 feed 0" in lines
    assert [line for line in lines if line.startswith("f")] == [f"f{copy} i{copy} 0 vfeed 1" for copy in range(1, 4)]
    assert [line for line in lines if re.match(r"x\d+ ", line)] == [f"x{copy} vdd i{copy} held copy"
                                                                  for copy in range(4)]
    assert [line for line in lines if line.startswith("et")] == [f"et{k} t{k} 0 vdd 0 {20 >> k & 1}" for k in range(7)]


def test_copies_deck_holds_units_of_each_design_in_every_copy():
    lines = copies_text().splitlines()
    body = lines[lines.index(".subckt copy vdd iref held") + 1:lines.index(".ends")]
    units = [line.split()[-1] for line in body if line.startswith("xu")]
    assert units == ["fbdac_unit"] * 2 + ["fbdac_unit_cascode_l_min"] * 2


def test_copies_deck_starts_each_copy_from_the_corner_deck():
    sets = [line for line in copies_text().splitlines() if line.startswith(".nodeset")]
    assert sets[0] == ".nodeset v(xref.a)=0.3100 v(i0)=1.2000 v(i1)=1.2000 v(i2)=1.2000"
    for copy in range(3):
        values = dict(re.findall(r"v\((\S+)\)=(\S+)", sets[copy + 1]))
        assert values[f"x{copy}.xdist.vbpc"] == "0.6200" and values[f"x{copy}.vbn"] == "1.0000"
        assert {node for node in values if ".xu" in node} == {f"x{copy}.xu{k}.{node}" for k in range(4)
                                                             for node in ("s", "c")}


# the corner deck

CORNER = ("tt_rwcs", "tt", "wcs")


@pytest.fixture(scope="module")
def corner_text():
    return compare.corner_deck(STANDIN, CORNER, 70, START)


def temp_of(tag):
    return -float(tag[1:]) if tag.startswith("m") else float(tag)


def corner_log(deck, **changes):
    """A log with a value for every figure that the deck echoes; a change of None leaves the figure out."""
    figures = {}
    for name in re.findall(r"^echo (\w+) = ", deck, re.M):
        kind = name.split("_")[0]
        if name == "code":
            figures[name] = "23"
        elif name.endswith("_temp"):
            figures[name] = f"{temp_of(name.split('_')[1]):g}"
        elif kind == "conductance":
            figures[name] = "2e-06"
        elif kind in ("untrimmed", "current", "supply", "search"):
            figures[name] = "2.01e-05"
        else:
            figures[name] = "0.55"
    figures |= changes
    return "\n".join(f"{name} = {value}" for name, value in figures.items() if value is not None) + "\n"


def corner_points(name):
    found = {}
    for design in DESIGNS:
        for temp in TEMPS:
            for vout in VOUT:
                for vdd in VDD:
                    found[(design, name, temp, vdd, vout)] = {"untrimmed_ua", "current_ua"}
                found[(design, name, temp, max(VDD), vout)].add("rout_mohm")
    for temp in TEMPS:
        found[("nominal", name, temp, min(VDD), None)] = {"vmid_v"}
        found[("nominal", name, temp, max(VDD), None)] = {"vmid_v", "supply_ua", *compare.BIAS}
    found[("nominal", name, 27, VDD_NOMINAL, VMID)] = {"code"}
    return found


def test_corner_deck_echoes_each_figure_once(corner_text):
    echoed = re.findall(r"^echo (\w+) = ", corner_text, re.M)
    assert len(echoed) == len(set(echoed))
    assert "code" in echoed


def test_corner_deck_loads_its_corner_and_the_four_netlists(corner_text):
    lines = corner_text.splitlines()
    assert any(re.fullmatch(r"\.lib \S+/cornerMOSlv\.lib mos_tt", line) for line in lines)
    assert any(re.fullmatch(r"\.lib \S+/cornerRES\.lib res_wcs", line) for line in lines)
    assert not any(line.startswith(".option seed") for line in lines)
    assert [line for line in lines if line.startswith(".include")] == [
        f".include {path}" for path in (STANDIN.ref, STANDIN.dist, *STANDIN.units.values())]
    assert [line for line in lines if line.startswith("et")] == [f"et{k} t{k} 0 vdd 0 {70 >> k & 1}" for k in range(7)]


def test_corner_deck_holds_the_search_unit_and_a_unit_of_each_design_at_each_vout(corner_text):
    lines = corner_text.splitlines()
    assert "xunit outp held held held vdd 0 0 0 vbn vbc 0 fbdac_unit" in lines
    assert f"vheld held 0 {VMID}" in lines
    for vout, tag in zip(VOUT, ("45", "75")):
        assert f"vheld{tag} h{tag} 0 {vout} ac 0" in lines
        for design, subckt in compare.SUBCKT.items():
            assert f"vo_{design}_{tag} o_{design}_{tag} h{tag} 0" in lines
            assert f"xu_{design}_{tag} o_{design}_{tag} h{tag} h{tag} h{tag} vdd 0 0 0 vbn vbc 0 {subckt}" in lines


def test_corner_figures_read_every_point(corner_text):
    found = compare.corner_figures(corner_log(corner_text), "tt_rwcs")
    assert {point: set(figures) for point, figures in found.items()} == corner_points("tt_rwcs")
    assert found[("nominal", "tt_rwcs", 27, VDD_NOMINAL, VMID)]["code"] == 23.0


def test_corner_figures_by_hand(corner_text):
    text = corner_log(corner_text, current_nominal_45_27_108="2.0125e-05",
                      conductance_cascode_l_min_75_m40_132="4e-07", supply_85_132="5.1e-05", vmid_m40_108="0.61",
                      untrimmed_cascode_l_min_75_85_132="1.93e-05", tail_vsd_27_132="0.19")
    found = compare.corner_figures(text, "tt_rwcs")
    assert found[("nominal", "tt_rwcs", 27, 1.08, 0.45)]["current_ua"] == pytest.approx(20.125)
    assert found[("cascode_l_min", "tt_rwcs", -40, 1.32, 0.75)]["rout_mohm"] == pytest.approx(2.5)
    assert found[("nominal", "tt_rwcs", 85, 1.32, None)]["supply_ua"] == pytest.approx(51.0)
    assert found[("nominal", "tt_rwcs", -40, 1.08, None)]["vmid_v"] == 0.61
    assert found[("cascode_l_min", "tt_rwcs", 85, 1.32, 0.75)]["untrimmed_ua"] == pytest.approx(19.3)
    assert found[("nominal", "tt_rwcs", 27, 1.32, None)]["tail_vsd_v"] == 0.19


@pytest.mark.parametrize("name", ["untrimmed_cascode_l_min_75_m40_132", "current_nominal_45_85_108", "vmid_27_132",
                                  "supply_m40_132", "vbpc_85_132", "tail_vsd_m40_132",
                                  "conductance_cascode_l_min_45_27_132", "current_27_132_temp", "code"])
def test_corner_figures_without_a_figure_fail(corner_text, name):
    with pytest.raises(compare.CompareError, match=f"tt_rwcs: figure {name} was not printed"):
        compare.corner_figures(corner_log(corner_text, **{name: None}), "tt_rwcs")


def test_corner_figures_with_a_garbled_value_fail(corner_text):
    with pytest.raises(compare.CompareError, match="vmid_85_108 has no number"):
        compare.corner_figures(corner_log(corner_text, vmid_85_108="x"), "tt_rwcs")


def test_corner_figures_with_a_figure_printed_twice_fail(corner_text):
    with pytest.raises(compare.CompareError, match="vbc_m40_132 was printed 2 times"):
        compare.corner_figures(corner_log(corner_text) + "vbc_m40_132 = 0.55\n", "tt_rwcs")


@pytest.mark.parametrize("name, reading", [("untrimmed_85_108_temp", "84"), ("current_m40_132_temp", "-39"),
                                           ("current_27_132_temp", "28")])
def test_corner_figures_run_a_degree_off_fail(corner_text, name, reading):
    with pytest.raises(compare.CompareError, match=f"{name.removesuffix('_temp')} was run at {reading} C"):
        compare.corner_figures(corner_log(corner_text, **{name: reading}), "tt_rwcs")


@pytest.mark.parametrize("name", ["current_cascode_l_min_75_85_108", "untrimmed_nominal_45_m40_108",
                                  "current_nominal_75_27_132"])
def test_corner_figures_of_a_unit_without_current_fail(corner_text, name):
    with pytest.raises(compare.CompareError, match="carries no current"):
        compare.corner_figures(corner_log(corner_text, **{name: "0"}), "tt_rwcs")


@pytest.mark.parametrize("value", ["0", "-2e-06"])
def test_corner_figures_of_a_conductance_that_is_not_positive_fail(corner_text, value):
    with pytest.raises(compare.CompareError, match="cascode_l_min tt_rwcs 85 C: output conductance .* not positive"):
        compare.corner_figures(corner_log(corner_text, conductance_cascode_l_min_45_85_132=value), "tt_rwcs")


@pytest.mark.parametrize("code", ["128", "-1", "23.5"])
def test_corner_figures_of_a_code_outside_the_trim_fail(corner_text, code):
    with pytest.raises(compare.CompareError, match="trim code"):
        compare.corner_figures(corner_log(corner_text, code=code), "tt_rwcs")


# the decks of stand-in cells in ngspice

def test_corner_deck_of_stand_in_cells_runs_in_ngspice(tmp_path):
    deck = compare.corner_deck(STANDIN, ("tt", "tt", "typ"), 64, START)
    found = compare.corner_figures(spice.run(deck, tmp_path, "corner"), "tt")

    # the behaviour reference sinks 8.01 uA and 0.1 uA a step, and the unit gives twice that at 27 C and 0.6 V,
    # so code 20 lies nearest 20 uA
    assert found[("nominal", "tt", 27, VDD_NOMINAL, VMID)]["code"] == 20
    unit = 2 * (8.01 + 0.1 * 20)
    assert found[("nominal", "tt", 27, 1.08, 0.45)]["current_ua"] == pytest.approx(unit * (1 - 0.1 * 0.15), rel=1e-5)
    assert found[("cascode_l_min", "tt", -40, 1.32, 0.75)]["current_ua"] == pytest.approx(
        unit * (1 - 0.067) * (1 + 0.3 * 0.15), rel=1e-5)
    assert found[("nominal", "tt", 27, 1.32, 0.75)]["untrimmed_ua"] == pytest.approx(
        2 * (8.01 + 0.1 * 64) * (1 + 0.1 * 0.15), rel=1e-5)
    assert found[("nominal", "tt", 27, 1.32, 0.45)]["rout_mohm"] == pytest.approx(1 / (0.1 * unit), rel=1e-5)
    assert found[("cascode_l_min", "tt", 27, 1.32, 0.45)]["rout_mohm"] == pytest.approx(
        1 / (0.3 * unit), rel=1e-5)
    assert found[("nominal", "tt", 85, 1.32, None)]["master_vsd_v"] == pytest.approx(0.21)
    assert found[("nominal", "tt", -40, 1.08, None)]["vmid_v"] == pytest.approx(0.6)


def test_copies_deck_of_stand_in_cells_gives_each_copy_the_reference_current(tmp_path):
    deck = compare.copies_deck(STANDIN, ("tt", "tt", "typ"), 20, compare.SEED, START, copies=3, units=2)
    spice.run(deck, tmp_path, "copies")
    found = compare.copy_currents(tmp_path, copies=3, units=2)
    unit = 2 * (8.01 + 0.1 * 20) * 1e-6
    for vout in VOUT:
        for design, slope in (("nominal", 0.1), ("cascode_l_min", 0.3)):
            assert found[vout][design] == pytest.approx(np.full((3, 2), unit * (1 + slope * (vout - VMID))), rel=1e-5)


# line figure

def currents(name, low=20.0, high=20.2):
    return {(design, name, temp, vdd, vout): {"current_ua": low if vdd == min(VDD) else high}
            for design in DESIGNS for temp in TEMPS for vdd in VDD for vout in VOUT}


def test_line_figure_by_hand():
    found = currents("tt")
    found[("cascode_l_min", "tt", 85, 1.08, 0.75)] = {"current_ua": 18.0}
    found[("cascode_l_min", "tt", 85, 1.32, 0.75)] = {"current_ua": 18.5}
    lines = compare.line_figures(found, "tt")
    assert set(lines) == {(design, "tt", temp, VDD_NOMINAL, vout) for design in DESIGNS for temp in TEMPS
                          for vout in VOUT}
    assert lines[("nominal", "tt", 27, VDD_NOMINAL, 0.45)]["line_pct_v"] == pytest.approx(100 * 0.2 / (20.0 * 0.24))
    assert lines[("cascode_l_min", "tt", 85, VDD_NOMINAL, 0.75)]["line_pct_v"] == pytest.approx(
        100 * 0.5 / (18.0 * 0.24))


def test_line_figure_is_positive_for_a_current_that_rises_with_the_supply():
    rising = compare.line_figures(currents("ss", 20.0, 20.1), "ss")
    falling = compare.line_figures(currents("ss", 20.1, 20.0), "ss")
    assert all(figures["line_pct_v"] > 0 for figures in rising.values())
    assert all(figures["line_pct_v"] < 0 for figures in falling.values())


# engine side

def test_vmid_by_hand(engine):
    vmid = sizes_file.read_vmid(SIZES)
    ohms = resistors.resistance(vmid, resistors.SHEET_OHM["wcs"], 85)
    assert engine.vmid_volts("tt_rwcs", 85, 12e-6) == pytest.approx(2.5e-6 * 1.2 * ohms, rel=1e-12)


def test_vmid_is_lower_at_the_low_sheet(engine):
    assert engine.vmid_volts("ss_rbcs", 27, 10e-6) < engine.vmid_volts("ss", 27, 10e-6) < \
        engine.vmid_volts("ss_rwcs", 27, 10e-6)


class Curve:
    """A stand-in study whose reference gives the code itself and whose unit current is 2 (base + step code) uA."""

    def __init__(self, base, step):
        self.base, self.step = base, step

    def unit_curve(self, points):
        return {}

    def references(self, cases, codes):
        return {"out": np.asarray(codes, dtype=float)}

    def unit(self, curves, point, amps):
        return 2 * (self.base + self.step * amps) * 1e-6, 0.0


# the cases of the ngspice search in the reference bench, and a current exactly on target at a code the first
# pass reads
@pytest.mark.parametrize("base, step, code", [(8.01, 0.1, 20), (8.09, 0.1, 19), (10.01, 0.1, 0), (2.0, 0.05, 127),
                                              (6.875, 0.1, 31), (6.8, 0.1, 32)])
def test_engine_search_finds_the_code_of_the_bench(monkeypatch, engine, base, step, code):
    monkeypatch.setattr(compare.Engine, "study", lambda self, design, names: Curve(base, step))
    assert engine.search(["tt", "ff_rbcs"]) == {"tt": code, "ff_rbcs": code}


def test_engine_search_of_a_falling_current_fails(monkeypatch, engine):
    monkeypatch.setattr(compare.Engine, "study", lambda self, design, names: Curve(20.0, -0.1))
    with pytest.raises(conditions.SizingError, match="does not rise from code 0"):
        engine.search(["tt"])


# what the comparison builds

def strings_outside_lib_lines(tree):
    """Every string constant of the source but docstrings and the .lib lines of the deck header."""
    skipped = set()
    for node in ast.walk(tree):
        body = getattr(node, "body", None)
        if isinstance(body, list) and body and isinstance(body[0], ast.Expr) and \
                isinstance(body[0].value, ast.Constant) and isinstance(body[0].value.value, str):
            skipped.add(id(body[0].value))
        if isinstance(node, ast.JoinedStr) and node.values and isinstance(node.values[0], ast.Constant) and \
                str(node.values[0].value).startswith(".lib"):
            skipped |= {id(inner) for inner in ast.walk(node)}
    return [node.value for node in ast.walk(tree) if isinstance(node, ast.Constant) and
            isinstance(node.value, str) and id(node) not in skipped]


def test_compare_names_no_device_of_the_design():
    strings = strings_outside_lib_lines(ast.parse(Path(compare.__file__).read_text()))
    assert any("subckt" in text for text in strings)
    for model in kit.DEVICES.values():
        assert not [text for text in strings if model in text], model
    assert not [text for text in strings if re.search(r"(?<![\w.])[wl]\s*=", text)]


def test_build_netlists_gives_the_variant_the_shortest_cascode(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", kit.DEFAULT_KIT)
    files = compare.build_netlists(SIZES, tmp_path)
    assert set(files.units) == set(DESIGNS)
    for path in (files.ref, files.dist, *files.units.values()):
        assert Path(path).is_file()

    nominal = files.units["nominal"].read_text()
    variant = files.units["cascode_l_min"].read_text()
    assert re.search(r"^\.subckt fbdac_unit_cascode_l_min\s", variant, re.M)
    assert not re.search(r"^\.subckt fbdac_unit\s", variant, re.M)
    assert re.search(r"^\.subckt fbdac_unit\s", nominal, re.M)

    def cascode_length(text):
        lines = [line for line in text.splitlines() if line.upper().startswith("XMC ")]
        assert len(lines) == 1
        return float(re.search(r"\bl=([\d.]+)u\b", lines[0]).group(1))

    assert cascode_length(variant) == pytest.approx(devices.L_MIN)
    assert cascode_length(nominal) == pytest.approx(sizes_file.read(SIZES).mc.l)
    assert cascode_length(nominal) != pytest.approx(devices.L_MIN)

    def body(text):
        return [line for line in text.splitlines()
                if not line.startswith(("**", ".subckt")) and not line.upper().startswith("XMC ")]
    assert body(variant) == body(nominal)


# stages of a run and the stop at the first failure

def test_stages_run_the_first_corner_alone_then_the_others_then_the_copies():
    names = [name for name, _, _ in conditions.corners()]
    found = compare.stages()
    assert found[0] == Stage(names[0], (names[0],))
    assert found[1].corners == tuple(names[1:]) and found[1].copies == ()
    assert [(stage.corners, stage.copies) for stage in found[2:]] == [((), (name,)) for name in compare.COPY_CORNERS]
    assert len(found) == 2 + len(compare.COPY_CORNERS)


def measured(name):
    found = currents(name)
    found[("nominal", name, 27, VDD_NOMINAL, VMID)] = {"code": 64.0}
    return found


def copies_measured(name):
    own, shared = compare.split([copy_currents_case()] * compare.DECKS)
    return {(design, name, 27, VDD_NOMINAL, vout): {"own_sigma_pct": own, "shared_sigma_pct": shared}
            for design in DESIGNS for vout in VOUT}


@pytest.fixture
def staged(monkeypatch):
    """compare.run with ngspice, the netlists and the engine replaced. Every corner measures the same figures, and
    every copies run reads the case file. The engine agrees but for the factors in off, by point and figure,
    and it cannot start the corners in refused."""
    state = {"off": {}, "refused": set(), "failing": set(), "batches": []}

    def agree(found):
        return {point: {figure: value * state["off"].get((*point, figure), 1.0) for figure, value in figures.items()}
                for point, figures in found.items()}

    def starts(self, names):
        refused = [name for name in names if name in state["refused"]]
        if refused:
            raise conditions.SizingError(f"no solution at {refused[0]}")
        return {name: START for name in names}

    def corner_figures(self, names):
        if set(names) & state["failing"]:
            raise conditions.SizingError("no unit current")
        return agree({point: figures for name in names for point, figures in measured(name).items()})

    def copies_figures(self, names):
        return agree({point: figures for name in names for point, figures in copies_measured(name).items()})

    def batch(jobs, count):
        state["batches"].append([folder.name for _, folder, _ in jobs])
        return [folder.name for _, folder, _ in jobs]

    def read(text, name):
        assert text == name
        return measured(name)

    monkeypatch.setattr(compare.Engine, "starts", starts)
    monkeypatch.setattr(compare.Engine, "corner_figures", corner_figures)
    monkeypatch.setattr(compare.Engine, "copies_figures", copies_figures)
    monkeypatch.setattr(compare, "build_netlists", lambda sizes, folder: STANDIN)
    monkeypatch.setattr(spice, "batch", batch)
    monkeypatch.setattr(compare, "corner_figures", read)
    monkeypatch.setattr(compare, "copy_currents", lambda folder: {vout: {design: copy_currents_case()
                                                                          for design in DESIGNS} for vout in VOUT})
    return state


def batches(count):
    """Folder names of the first count batches of a whole run."""
    names = [name for name, _, _ in conditions.corners()]
    whole = [names[:1], names[1:]]
    whole += [[f"{name}_copies_{index}" for index in range(compare.DECKS)] for name in compare.COPY_CORNERS]
    return whole[:count]


def test_run_that_agrees_runs_every_stage(staged, tmp_path):
    table, missing, left = compare.run(SIZES, tmp_path, 2)
    assert staged["batches"] == batches(5)
    assert missing == [] and left == []
    assert table and all(row.ok for row in table)
    assert {row.figure for row in table} == {"current_ua", "code", "line_pct_v", "own_sigma_pct", "shared_sigma_pct"}
    assert f"all {len(table)} figures within tolerance" in compare.report(table, missing, left)


@pytest.mark.parametrize("stage, point", [
    (0, ("nominal", "tt", 27, VDD_NOMINAL, VMID, "code")),
    (1, ("cascode_l_min", "fs_rwcs", -40, 1.32, 0.75, "current_ua")),
    (2, ("cascode_l_min", "tt", 27, VDD_NOMINAL, 0.45, "own_sigma_pct")),
    (3, ("nominal", "ss", 27, VDD_NOMINAL, 0.75, "shared_sigma_pct")),
    (4, ("nominal", "ff", 27, VDD_NOMINAL, 0.45, "own_sigma_pct")),
])
def test_run_stops_after_the_stage_that_fails(staged, tmp_path, stage, point):
    staged["off"][point] = 1.3
    table, missing, left = compare.run(SIZES, tmp_path, 2)
    assert staged["batches"] == batches(stage + 1)
    assert missing == []
    assert left == compare.stages()[stage + 1:]
    assert [(row.design, row.corner, row.temp, row.vdd, row.vout, row.figure) for row in table if not row.ok] == [point]

    text = compare.report(table, missing, left)
    assert f"{compare.FAILED} on 1 of {len(table)} figures" in text
    assert ("not run after the first failure: " + ", ".join(stage.name for stage in left) in text) is bool(left)


def test_engine_error_before_the_first_decks_runs_nothing(staged, tmp_path):
    staged["refused"].add("tt")
    table, missing, left = compare.run(SIZES, tmp_path, 2)
    assert staged["batches"] == []
    assert table == [] and missing == ["tt: no solution at tt"]
    assert left == compare.stages()
    assert f"{compare.FAILED}, because the engine gives no figure at 1 point" in compare.report(table, missing, left)


def test_engine_error_before_a_later_stage_keeps_the_rows_before_it(staged, tmp_path):
    staged["refused"].add("ss")
    table, missing, left = compare.run(SIZES, tmp_path, 2)
    assert staged["batches"] == batches(1)
    assert {row.corner for row in table} == {"tt"}
    assert missing == ["the other corners: no solution at ss"]
    assert left == compare.stages()[1:]


def test_engine_error_while_the_decks_run_leaves_the_stage(staged, tmp_path):
    staged["failing"].add("sf")
    table, missing, left = compare.run(SIZES, tmp_path, 2)
    assert staged["batches"] == batches(2)
    assert {row.corner for row in table} == {"tt"}
    assert missing == ["the other corners: no unit current"]
    assert left == compare.stages()[1:]
