import ast
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from gotbias import sizes
from gotbias.sizing import (checks, conditions, devices, distribution, engine, matching, predictions, reference,
                            sizes_file, unit, workers)
from gotbias.sizing.checks import Row
from gotbias.sizing.conditions import Batch, Case
from gotbias.sizing.devices import Device

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "fbdac.sizes.toml"
COLD_SLOW = Case("ss", -40, 1.08, 0.45, 1.0)


@pytest.fixture(scope="module")
def design():
    return sizes_file.read(SIZES)


# checks

ITEMS = ["unit MS margin (V)", "unit MC margin (V)", "master MS margin (V)", "master MC margin (V)"]
ITEMS += [f"{item} margin (V)" for item in checks.SATURATION]


@pytest.mark.parametrize("item", ITEMS)
def test_saturation_margin_just_past_its_bound_fails(item):
    bound = checks.MARGIN_V
    assert not Row(item, "case", bound - 1e-4, bound, "min").ok
    assert Row(item, "case", bound + 1e-4, bound, "min").ok


def test_rout_and_drop_just_past_their_bounds_fail():
    rout = checks.ROUT_TARGET * checks.ROUT_LIMIT_MOHM
    assert not Row("rout (Mohm)", "case", rout - 1e-3, rout, "min").ok
    assert Row("rout (Mohm)", "case", rout + 1e-3, rout, "min").ok
    assert not Row("swapper drop (mV)", "case", unit.DROP_TARGET_MV + 0.01, unit.DROP_TARGET_MV, "max").ok
    assert Row("swapper drop (mV)", "case", unit.DROP_TARGET_MV - 0.01, unit.DROP_TARGET_MV, "max").ok


def test_every_case_yields_every_check(design):
    found = checks.case_rows(distribution.chain_at(design, COLD_SLOW), "ss")
    assert [row.item for row in found][:5] == ITEMS[:4] + ["rout (Mohm)"]
    assert {row.item for row in found} == set(ITEMS) | {"rout (Mohm)", "swapper drop (mV)"}


def test_source_margin_crosses_its_bound_with_the_vbc_diode(design):
    # a shorter vbc diode lowers vbc and the source margin; find where it meets the bound
    def margin(length):
        trial = replace(design, vbc=replace(design.vbc, l=length))
        return distribution.chain_at(trial, COLD_SLOW).unit["ms"].margin - checks.MARGIN_V
    edge = brentq(margin, 0.5, design.vbc.l, xtol=1e-4)
    for length, expected in ((edge - 0.02, False), (edge + 0.02, True)):
        trial = replace(design, vbc=replace(design.vbc, l=length))
        found = {row.item: row for row in checks.case_rows(distribution.chain_at(trial, COLD_SLOW), "ss")}
        assert found["unit MS margin (V)"].ok is expected


@pytest.mark.parametrize("sense, values", [("min", (0.02, 0.005)), ("max", (5.0, 6.5))])
def test_worst_case_is_picked_in_either_order(sense, values):
    rows = [Row("x", f"case {index}", value, 0.01 if sense == "min" else 7.0, sense)
            for index, value in enumerate(values)]
    expected = rows[1]
    assert checks.worst(rows) == [expected]
    assert checks.worst(rows[::-1]) == [expected]


def test_worst_keeps_each_item():
    rows = [Row("a", "one", 0.03, 0.01, "min"), Row("b", "one", 0.02, 0.01, "min"),
            Row("a", "two", 0.015, 0.01, "min")]
    picked = checks.worst(rows)
    assert [(row.item, row.case) for row in picked] == [("a", "two"), ("b", "one")]
    assert checks.failures(picked) == []
    assert checks.failures(rows + [Row("c", "three", 0.0, 0.01, "min")])[0].item == "c"


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_swapper_drop_is_picked_in_either_order(monkeypatch, order):
    # fifteen drops rising with the case index, or falling; the greatest names its own case
    drops = np.linspace(1e-3, 8e-3, 15)[::order]
    monkeypatch.setattr(unit, "drop", lambda device, batch, *rest: drops[:len(batch)])
    value, case = unit.swapper_drop_worst(Device("nmos", 30.0, 0.13, 6))
    listed = [(corner, temp) for corner in conditions.mos_corners() for temp in (-40, 27, 85)]
    assert value == pytest.approx(8e-3)
    assert case == listed[int(np.argmax(drops))]


def test_fault_flag_edges():
    assert predictions.flagged(2.0 * 1.2 - 1e-6, 2.0)
    assert not predictions.flagged(2.0 * 1.2 + 1e-6, 2.0)
    assert predictions.flagged(2.0 * 0.8 + 1e-6, 2.0)
    assert not predictions.flagged(2.0 * 0.8 - 1e-6, 2.0)


# corners

def test_corners_come_from_the_locked_limits():
    found = conditions.corners()
    assert len(found) == 15
    assert conditions.mos_corners() == ["tt", "ss", "ff", "sf", "fs"]
    assert ("ss_rbcs", "ss", "bcs") in found


def test_limits_without_corners_fail(tmp_path):
    empty = tmp_path / "limits.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(conditions.SizingError, match="no corner"):
        conditions.corners(empty)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = 1\n")
    with pytest.raises(conditions.SizingError):
        conditions.corners(garbled)
    with pytest.raises(conditions.SizingError):
        conditions.corners(tmp_path / "absent.toml")


# solver and batches

def test_root_of_a_cubic_by_hand():
    # x^3 = 2 and x^3 = 3 at two cases: 1.259921 and 1.442250
    batch = Batch([Case("tt", 27), Case("ss", 27)])
    target = np.array([2.0, 3.0])
    root = devices.solve(lambda x: x ** 3 - target, 0.0, 2.0, "cube", batch)
    assert root == pytest.approx([2 ** (1 / 3), 3 ** (1 / 3)], abs=1e-9)


def test_root_without_a_sign_change_names_its_case():
    batch = Batch([Case("tt", 27), Case("ss", 85)])
    with pytest.raises(conditions.SizingError, match="cube at ss 85 C.*no solution between 0 and 1"):
        devices.solve(lambda x: x ** 3 - np.array([0.5, 2.0]), 0.0, 1.0, "cube", batch)


def test_root_of_a_function_without_value_fails():
    batch = Batch([Case("tt", 27)])
    with pytest.raises(conditions.SizingError, match="no value"):
        devices.solve(lambda x: np.where(np.abs(x - 0.5) < 0.1, np.nan, x - 0.7), 0.0, 1.0, "gap", batch)


def test_empty_batch_fails():
    with pytest.raises(conditions.SizingError, match="one case or more"):
        Batch([])


def test_case_gives_the_same_chain_alone_and_in_a_batch(design):
    # each case keeps its own bracket and its own count of fixed-point steps, so the batch around it
    # never moves its figures, which is what lets the workers split the cases
    listed = [COLD_SLOW, Case("ff", 85, 1.32, 0.75, 1.12), Case("tt", 27, 1.2, 0.6, 1.0)]
    together = distribution.chains(design, Batch(listed))
    for case, found in zip(listed, together):
        alone = distribution.chain_at(design, case)
        assert checks.case_rows(alone, case.corner) == checks.case_rows(found, case.corner)
        assert alone.vbn == found.vbn and alone.unit["current"] == found.unit["current"]


def test_checks_are_identical_on_one_and_eight_workers(design):
    found = []
    for count in (1, 8):
        distribution.forget()
        workers.start(count)
        try:
            found.append(checks.rows(design))
        finally:
            workers.stop()
    assert len(found[0]) == len(found[1]) > 1000
    assert found[0] == found[1]


# sizes file

def test_sizes_file_reads_back_as_written(design):
    assert SIZES.read_text() == sizes_file.full_text(design, *sizes_file.read_reference(SIZES))
    assert design.ms.w / design.ms.fingers == devices.FINGER_W


@pytest.mark.parametrize("name, message", [
    ("engine_sizes_no_loop_tail", r"section \[loop.tail\] is missing"),
    ("engine_sizes_garbled", "not valid TOML"),
    ("engine_sizes_text_width", "is not a number"),
    ("engine_sizes_no_vbc_fingers", "has no vbc_fingers"),
    ("engine_sizes_other_reference_fingers", "reference_fingers is not the engine's"),
    ("engine_sizes_half_finger", "does not split"),
    ("engine_sizes_wide_finger", "fingers of 10 um"),
])
def test_missing_or_garbled_sizes_fail(name, message):
    with pytest.raises(sizes.SizesError, match=message):
        sizes_file.read(CASES / f"{name}.toml")


def test_absent_sizes_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="does not exist"):
        sizes_file.read(tmp_path / "absent.toml")


# figures against hand calculations

def test_master_to_unit_ratio_by_hand(design):
    # eight pmos fingers of 2.5 uA feed the master; a unit of the master's width copies 20 uA,
    # and a master of twice the width halves the unit current
    assert devices.MIRROR_FINGERS["master"] * devices.FINGER_UA == pytest.approx(20.0)
    nominal = distribution.chain_at(design, Case("tt", 27, 1.2, 0.6))
    hand = devices.MIRROR_FINGERS["master"] * devices.FINGER_UA * design.ms.w / design.master_ms.w
    assert nominal.unit["current"] * 1e6 == pytest.approx(hand, rel=0.01)

    wide = replace(design, master_ms=Device("nmos", design.master_ms.w * 2, design.master_ms.l,
                                            design.master_ms.fingers * 2))
    halved = distribution.chain_at(wide, Case("tt", 27, 1.2, 0.6))
    assert halved.unit["current"] * 1e6 == pytest.approx(hand / 2, rel=0.03)


def test_unit_sigma_by_pelgrom_at_one_point(monkeypatch):
    # 30 x 7.2 um at gm/ID 11.35 with Avt 3.83 mV um and Abeta 0.671 % um:
    # sqrt((11.35 * 0.383) ** 2 + 0.671 ** 2) / sqrt(216) = 4.3991 / 14.697 = 0.2993 %
    monkeypatch.setattr(matching, "coefficients", lambda kind: {"avt_mv_um": 3.83, "abeta_pct_um": 0.671,
                                                                "dl_nm": 0.0})
    assert matching.source_sigma(Device("nmos", 30.0, 7.2, 6), 11.35) == pytest.approx(0.2993, rel=0.002)
    quarter = Device("nmos", 15.0, 3.6, 6)
    assert matching.source_sigma(quarter, 11.35) == pytest.approx(2 * 0.2993, rel=0.002)


def test_budget_total_is_the_root_sum_of_its_parts(design):
    found = {row["temp"]: row for row in predictions.budget(design)}
    cold = found[-40]
    parts = cold["own"] ** 2 * 7 / 8 + cold["residual"] ** 2 + cold["quantisation"] ** 2
    assert cold["total"] == pytest.approx(math.sqrt(parts), rel=1e-12)
    assert cold["residual"] > 0
    assert found[27]["residual"] == 0.0


def test_trim_quantisation_by_hand():
    # 46 % over 127 steps is 0.3622 %, and a uniform error of one step reads step / sqrt(12)
    assert matching.TRIM_STEP_PCT / math.sqrt(12) == pytest.approx(0.10456, rel=1e-3)


def test_swapper_drop_is_ohmic_at_small_current(design):
    # in triode the drop scales with the current it passes
    batch = Batch([Case("tt", 27)])
    full = devices.drop(design.swapper, batch, 20e-6, 1.2, 0.45)[0]
    half = devices.drop(design.swapper, batch, 10e-6, 1.2, 0.45)[0]
    assert half == pytest.approx(full / 2, rel=0.05)


def test_stack_resistance_by_hand():
    # a source of 100 kohm under a cascode of gm 400 uS and gds 10 uS:
    # 100k + (1 + 400u * 100k) / 10u = 4.2 Mohm
    bottom = devices.Op(id=20e-6, gm=0, gds=1e-5, gmb=0, vdsat=0, vgs=0, vds=0, vsb=0)
    top = devices.Op(id=20e-6, gm=4e-4, gds=1e-5, gmb=0, vdsat=0, vgs=0, vds=0, vsb=0)
    assert devices.stack_rout([bottom, top]) == pytest.approx(4.2e6)


@pytest.mark.parametrize("order", [1, -1])
def test_cascode_nearest_its_gm_id_target_is_picked_in_either_order(monkeypatch, order):
    # gm/ID falls with the finger count in one order and rises in the other; 19.2 /V is nearest 19
    listed = np.array([17.0, 18.5, 19.2, 20.5, 22.0] + [30.0] * 35)[::order]
    monkeypatch.setattr(unit, "gate", lambda *args: np.zeros(40))
    monkeypatch.setattr(unit, "op", lambda *args: devices.Op(id=np.ones(40), gm=listed, gds=0, gmb=0, vdsat=0,
                                                              vgs=0, vds=0, vsb=0))
    found = unit.size_cascode(0.8)
    assert found.fingers == int(np.argmax(listed == 19.2)) + 1
    assert found.w == found.fingers * devices.FINGER_W


def test_whole_sizing_is_identical_on_one_and_eight_workers():
    found = []
    for count in (1, 8):
        distribution.forget()
        workers.start(count)
        try:
            found.append(engine.size())
        finally:
            workers.stop()
    assert found[0] == found[1]
    trimmed, plan = reference.size()
    assert sizes_file.full_text(found[0], trimmed, plan.code) == SIZES.read_text()


# module structure

def sizing_imports(folder: Path) -> dict:
    """The gotbias.sizing modules that each module of folder imports, at any depth of its code."""
    graph = {}
    for path in sorted(folder.glob("*.py")):
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom) and node.module == "gotbias.sizing":
                found |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("gotbias.sizing."):
                found.add(node.module.split(".")[2])
            elif isinstance(node, ast.Import):
                found |= {alias.name.split(".")[2] for alias in node.names if alias.name.startswith("gotbias.sizing.")}
        graph[path.stem] = found - {path.stem}
    return graph


def circle(graph: dict) -> list:
    """One chain of imports that comes back to where it started, or an empty list."""
    done = set()

    def visit(name, path):
        if name in path:
            return path[path.index(name):] + [name]
        if name in done or name not in graph:
            return []
        for other in sorted(graph[name]):
            found = visit(other, path + [name])
            if found:
                return found
        done.add(name)
        return []
    for name in sorted(graph):
        found = visit(name, [])
        if found:
            return found
    return []


def test_sizing_modules_import_no_circle():
    assert circle(sizing_imports(ROOT / "gotbias" / "sizing")) == []


def test_an_import_circle_inside_a_function_is_found(tmp_path):
    (tmp_path / "first.py").write_text("from gotbias.sizing import second\n")
    (tmp_path / "second.py").write_text("def late():\n    from gotbias.sizing.first import VALUE\n")
    (tmp_path / "third.py").write_text("import gotbias.sizing.first\n")
    assert circle(sizing_imports(tmp_path)) == ["first", "second", "first"]
