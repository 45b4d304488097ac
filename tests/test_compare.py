from pathlib import Path

import pytest

from gotbias import compare, spice
from gotbias.sizing import conditions, distribution, predictions, reference, sizes_file
from gotbias.compare import Row

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "fbdac.sizes.toml"


@pytest.mark.parametrize("figure", sorted(compare.TOLERANCE))
def test_ratio_just_past_its_tolerance_fails_on_both_sides(figure):
    tolerance = compare.TOLERANCE[figure]
    for ratio, ok in ((1 + tolerance - 1e-3, True), (1 + tolerance + 1e-3, False),
                      (1 - tolerance + 1e-3, True), (1 - tolerance - 1e-3, False)):
        assert Row("tt", 27, 0.45, figure, ratio * 3.0, 3.0).ok is ok, ratio


def test_report_says_it_failed_only_when_a_figure_is_out():
    good = [Row("tt", 27, 0.45, "current_ua", 20.0, 20.1), Row("tt", -40, 0.45, "rout_mohm", 3.0, 3.2)]
    text = compare.report(good, [])
    assert compare.FAILED not in text
    assert "all 2 figures within tolerance" in text

    bad = good + [Row("ss", 27, 0.75, "sigma_pct", 0.40, 0.30)]
    text = compare.report(bad, [])
    assert f"{compare.FAILED} on 1 of 3 figures" in text
    assert "out of tolerance" in text


def test_a_point_without_prediction_is_a_failure():
    text = compare.report([Row("tt", 27, 0.45, "current_ua", 20.0, 20.0)], ["ff 27 C vout 0.45 V: no solution"])
    assert f"{compare.FAILED} on 1 of 2 figures" in text


def log(nominal_lines, spread_lines):
    nominal = "\n".join(nominal_lines) + "\n"
    spread = "\n".join(spread_lines) + "\n"
    logs = {(corner, temp, "nominal"): nominal for corner in compare.CORNERS for temp in compare.TEMPS}
    logs |= {(corner, compare.TEMP, "mismatch"): spread for corner in compare.CORNERS}
    return logs


def nominal_lines(conductance=3e-7):
    lines = []
    for tag in (45, 75):
        lines += [f"current_0_{tag} = 2.0e-05", f"conductance_{tag} = {conductance}",
                  f"vbc_{tag} = 0.55", f"supply_{tag} = 5.1e-05"]
    return lines


def spread_lines(values):
    return [f"current_{k}_{tag} = {value}" for tag in (45, 75) for k, value in enumerate(values)]


def test_measured_figures_by_hand():
    found = compare.measured(log(nominal_lines(), spread_lines([1.99e-5, 2.01e-5, 2.0e-5])), 3)
    point = found[("tt", 27, 0.45)]
    assert point["current_ua"] == pytest.approx(20.0)
    assert point["vbc_v"] == pytest.approx(0.55)
    assert point["supply_ua"] == pytest.approx(51.0)
    assert "sigma_pct" not in found[("ss", -40, 0.75)]
    assert point["rout_mohm"] == pytest.approx(1 / 3e-7 / 1e6)
    # sample deviation of 19.9, 20.1, 20.0 is 0.1, over a mean of 20.0
    assert point["sigma_pct"] == pytest.approx(0.5)


def test_missing_figure_fails():
    lines = spread_lines([2e-5, 2e-5])[:-1]
    with pytest.raises(spice.SpiceError, match="was not printed"):
        compare.measured(log(nominal_lines(), lines), 2)


def test_garbled_figure_fails():
    with pytest.raises(spice.SpiceError, match="has no number"):
        compare.measured(log(nominal_lines() + ["current_9_45 = x"], spread_lines([2e-5, 2e-5])), 2)


@pytest.mark.parametrize("conductance", ["-3e-07", "0"])
def test_conductance_that_is_not_positive_fails(conductance):
    with pytest.raises(compare.CompareError, match="not positive"):
        compare.measured(log(nominal_lines(conductance), spread_lines([2e-5, 2e-5])), 2)


def test_unit_without_current_fails():
    with pytest.raises(compare.CompareError, match="no current"):
        compare.measured(log(nominal_lines(), spread_lines([2e-5, 0.0])), 2)


def test_engine_that_cannot_predict_is_listed(monkeypatch):
    def refuse(*args, **kwargs):
        raise conditions.SizingError("no solution")
    monkeypatch.setattr(predictions, "predict", refuse)
    table, missing = compare.rows(sizes_file.read(SIZES), {("tt", 85, 0.45): {}})
    assert table == [] and missing == ["tt 85 C vout 0.45 V: no solution"]


def test_netlist_holds_the_sized_devices():
    design = sizes_file.read(SIZES)
    lines = compare.netlist(design, 3)
    sources = [line for line in lines if line.startswith("xms1_")]
    assert len(sources) == design.segments
    assert all(f"l={design.ms.l:.4f}u" in line and "w=5.0000u" in line for line in sources)
    assert sum(line.startswith("vo") for line in lines) == 3
    assert f"iref vbp 0 dc {reference.REFERENCE_UA}u" in lines
    master = [line for line in lines if line.startswith("xpmaster ")]
    assert f"ng={distribution.MIRROR_FINGERS['master']}" in master[0]
