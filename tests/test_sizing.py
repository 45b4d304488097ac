import math
from dataclasses import replace
from pathlib import Path

import pytest
from scipy.optimize import brentq

from gotbias import sizes, sizing
from gotbias.sizing import Case, Device, Row

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "fbdac.sizes.toml"
COLD_SLOW = Case("ss", -40, 1.08, 0.45, 1.0)


@pytest.fixture(scope="module")
def design():
    return sizing.read(SIZES)


# checks

ITEMS = ["unit MS margin (V)", "unit MC margin (V)", "master MS margin (V)", "master MC margin (V)"]
ITEMS += [f"{item} margin (V)" for item in sizing.SATURATION]


@pytest.mark.parametrize("item", ITEMS)
def test_saturation_margin_just_past_its_bound_fails(item):
    bound = sizing.MARGIN_V
    assert not Row(item, "case", bound - 1e-4, bound, "min").ok
    assert Row(item, "case", bound + 1e-4, bound, "min").ok


def test_rout_and_drop_just_past_their_bounds_fail():
    rout = sizing.ROUT_TARGET * sizing.ROUT_LIMIT_MOHM
    assert not Row("rout (Mohm)", "case", rout - 1e-3, rout, "min").ok
    assert Row("rout (Mohm)", "case", rout + 1e-3, rout, "min").ok
    assert not Row("swapper drop (mV)", "case", sizing.DROP_TARGET_MV + 0.01, sizing.DROP_TARGET_MV, "max").ok
    assert Row("swapper drop (mV)", "case", sizing.DROP_TARGET_MV - 0.01, sizing.DROP_TARGET_MV, "max").ok


def test_every_case_yields_every_check(design):
    found = sizing.case_rows(sizing.chain(design, COLD_SLOW), "ss")
    assert [row.item for row in found][:5] == ITEMS[:4] + ["rout (Mohm)"]
    assert {row.item for row in found} == set(ITEMS) | {"rout (Mohm)", "swapper drop (mV)"}


def test_source_margin_crosses_its_bound_with_the_vbc_diode(design):
    # a shorter vbc diode lowers vbc and the source margin; find where it meets the bound
    def margin(length):
        trial = replace(design, vbc=replace(design.vbc, l=length))
        return sizing.chain(trial, COLD_SLOW).unit["ms"].margin - sizing.MARGIN_V
    edge = brentq(margin, 0.5, design.vbc.l, xtol=1e-4)
    for length, expected in ((edge - 0.02, False), (edge + 0.02, True)):
        trial = replace(design, vbc=replace(design.vbc, l=length))
        found = {row.item: row for row in sizing.case_rows(sizing.chain(trial, COLD_SLOW), "ss")}
        assert found["unit MS margin (V)"].ok is expected


@pytest.mark.parametrize("sense, values", [("min", (0.02, 0.005)), ("max", (5.0, 6.5))])
def test_worst_case_is_picked_in_either_order(sense, values):
    rows = [Row("x", f"case {index}", value, 0.01 if sense == "min" else 7.0, sense)
            for index, value in enumerate(values)]
    expected = rows[1]
    assert sizing.worst(rows) == [expected]
    assert sizing.worst(rows[::-1]) == [expected]


def test_worst_keeps_each_item():
    rows = [Row("a", "one", 0.03, 0.01, "min"), Row("b", "one", 0.02, 0.01, "min"),
            Row("a", "two", 0.015, 0.01, "min")]
    picked = sizing.worst(rows)
    assert [(row.item, row.case) for row in picked] == [("a", "two"), ("b", "one")]
    assert sizing.failures(picked) == []
    assert sizing.failures(rows + [Row("c", "three", 0.0, 0.01, "min")])[0].item == "c"


def test_fault_flag_edges():
    assert sizing.flagged(2.0 * 1.2 - 1e-6, 2.0)
    assert not sizing.flagged(2.0 * 1.2 + 1e-6, 2.0)
    assert sizing.flagged(2.0 * 0.8 + 1e-6, 2.0)
    assert not sizing.flagged(2.0 * 0.8 - 1e-6, 2.0)


# corners

def test_corners_come_from_the_locked_limits():
    found = sizing.corners()
    assert len(found) == 15
    assert sizing.mos_corners() == ["tt", "ss", "ff", "sf", "fs"]
    assert ("ss_rbcs", "ss", "bcs") in found


def test_limits_without_corners_fail(tmp_path):
    empty = tmp_path / "limits.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(sizing.SizingError, match="no corner"):
        sizing.corners(empty)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = 1\n")
    with pytest.raises(sizing.SizingError):
        sizing.corners(garbled)
    with pytest.raises(sizing.SizingError):
        sizing.corners(tmp_path / "absent.toml")


# sizes file

def test_sizes_file_reads_back_as_written(design):
    assert SIZES.read_text() == sizing.text(design)
    assert design.ms.w / design.ms.fingers == sizing.FINGER_W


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
        sizing.read(CASES / f"{name}.toml")


def test_absent_sizes_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="does not exist"):
        sizing.read(tmp_path / "absent.toml")


# figures against hand calculations

def test_master_to_unit_ratio_by_hand(design):
    # eight pmos fingers of 2.5 uA feed the master; a unit of the master's width copies 20 uA,
    # and a master of twice the width halves the unit current
    assert sizing.MIRROR_FINGERS["master"] * sizing.FINGER_UA == pytest.approx(20.0)
    nominal = sizing.chain(design, Case("tt", 27, 1.2, 0.6))
    hand = sizing.MIRROR_FINGERS["master"] * sizing.FINGER_UA * design.ms.w / design.master_ms.w
    assert nominal.unit["current"] * 1e6 == pytest.approx(hand, rel=0.01)

    wide = replace(design, master_ms=Device("nmos", design.master_ms.w * 2, design.master_ms.l,
                                            design.master_ms.fingers * 2))
    halved = sizing.chain(wide, Case("tt", 27, 1.2, 0.6))
    assert halved.unit["current"] * 1e6 == pytest.approx(hand / 2, rel=0.03)


def test_unit_sigma_by_pelgrom_at_one_point(monkeypatch):
    # 30 x 7.2 um at gm/ID 11.35 with Avt 3.83 mV um and Abeta 0.671 % um:
    # sqrt((11.35 * 0.383) ** 2 + 0.671 ** 2) / sqrt(216) = 4.3991 / 14.697 = 0.2993 %
    monkeypatch.setattr(sizing, "coefficients", lambda kind: {"avt_mv_um": 3.83, "abeta_pct_um": 0.671})
    assert sizing.own_sigma(Device("nmos", 30.0, 7.2, 6), 11.35) == pytest.approx(0.2993, rel=0.002)
    quarter = Device("nmos", 15.0, 3.6, 6)
    assert sizing.own_sigma(quarter, 11.35) == pytest.approx(2 * 0.2993, rel=0.002)


def test_trim_quantisation_by_hand():
    # 46 % over 127 steps is 0.3622 %, and a uniform error of one step reads step / sqrt(12)
    assert sizing.TRIM_STEP_PCT / math.sqrt(12) == pytest.approx(0.10456, rel=1e-3)


def test_swapper_drop_is_ohmic_at_small_current(design):
    # in triode the drop scales with the current it passes
    full = sizing.drop(design.swapper, "tt", 27, 20e-6, 1.2, 0.45)
    half = sizing.drop(design.swapper, "tt", 27, 10e-6, 1.2, 0.45)
    assert half == pytest.approx(full / 2, rel=0.05)


def test_stack_resistance_by_hand():
    # a source of 100 kohm under a cascode of gm 400 uS and gds 10 uS:
    # 100k + (1 + 400u * 100k) / 10u = 4.2 Mohm
    bottom = sizing.Op(id=20e-6, gm=0, gds=1e-5, gmb=0, vdsat=0, vgs=0, vds=0, vsb=0)
    top = sizing.Op(id=20e-6, gm=4e-4, gds=1e-5, gmb=0, vdsat=0, vgs=0, vds=0, vsb=0)
    assert sizing.stack_rout([bottom, top]) == pytest.approx(4.2e6)
