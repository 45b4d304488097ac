import math
import re
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from gotbias import kit, lookup, mismatch, spice
from gotbias.mismatch import MismatchError
from raw_files import join_raw, split_raw

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
CASES = ROOT / "tests" / "cases"

GATE = np.round(np.arange(round(mismatch.VGMAX / mismatch.STEP) + 1) * mismatch.STEP, 6)
SWEEP = mismatch.gates()
SLOPE = 1.3 * 0.025852
BETA = 1e-4
SIGMA_VT = 3e-3
SIGMA_BETA = 0.01
INSTANCES = 1000


def ekv(gate, vt):
    return BETA * np.log1p(np.exp((gate - vt) / (2 * SLOPE))) ** 2


def bumped(first, second):
    """Weak-inversion current with gm/ID raised by first /V at 0.3 V and second /V at 0.45 V."""
    width = 0.02

    def shape(gate):
        lift = first * np.tanh((gate - 0.3) / width) + second * np.tanh((gate - 0.45) / width)
        return ekv(gate, 0.7) * np.exp(width * lift)
    return shape


def draw(shape, seed, gate=GATE):
    chosen = np.random.default_rng(seed)
    dvt = chosen.normal(0, SIGMA_VT, INSTANCES)
    dbeta = chosen.normal(0, SIGMA_BETA, INSTANCES)
    currents = (1 + dbeta) * shape(gate[:, None] - dvt)
    return dvt, dbeta, currents


# fitted coefficients against the model card

@pytest.mark.parametrize("device", ("nmos", "pmos"))
def test_fitted_avt_matches_the_card(device):
    fitted = mismatch.read(TABLES / "mismatch.csv")[device]["avt_mv_um"]
    card = 1e3 * mismatch.card(device)["delvto"]

    print(f"{device} Avt: fitted {fitted:.4g} mV um, card {card:.4g} mV um, ratio {fitted / card:.4f}")
    assert fitted == pytest.approx(card, rel=0.10)

    written = pd.read_csv(TABLES / "mismatch.csv").set_index("device")
    assert written.loc[device, "card_avt_mv_um"] == pytest.approx(card, rel=1e-5), "mismatch.csv predates the card"


def test_every_geometry_matches_the_card():
    rows = pd.read_csv(TABLES / "mismatch_geometries.csv")
    assert set(rows["device"]) == {"nmos", "pmos"}
    assert {(row.w, row.l) for row in rows.itertuples()} == set(mismatch.GEOMETRIES + mismatch.SHORT)

    for row in rows.itertuples():
        label = f"{row.device} {row.w:g}/{row.l:g}"
        vt, beta = mismatch.card_sigma(row.device, row.w, row.l)
        assert row.card_sigma_vt_mv == pytest.approx(vt, rel=1e-5), label
        assert row.card_sigma_beta_pct == pytest.approx(beta, rel=1e-5), label
        assert row.roll_off_mv_nm == pytest.approx(mismatch.roll_off(row.device, row.l, TABLES), rel=1e-5), label
        if (row.w, row.l) in mismatch.SHORT:
            continue
        assert row.sigma_vt_mv == pytest.approx(row.card_sigma_vt_mv, rel=0.15), label
        assert row.sigma_beta_pct == pytest.approx(row.card_sigma_beta_pct, rel=0.15), label


def test_short_nmos_threshold_adds_the_roll_off_to_the_area_law():
    rows = pd.read_csv(TABLES / "mismatch_geometries.csv")
    short = [row for row in rows.itertuples() if row.device == "nmos" and (row.w, row.l) in mismatch.SHORT]
    assert len(short) == len(mismatch.SHORT)

    dl = 1e9 * mismatch.card("nmos")["dl"]
    for row in short:
        expected = math.sqrt(row.card_sigma_vt_mv**2 + (row.roll_off_mv_nm * dl) ** 2)
        print(f"nmos {row.w:g}/{row.l:g}: sigma vt {row.sigma_vt_mv:.4g} mV, area law {row.card_sigma_vt_mv:.4g} mV, "
              f"with the roll-off {expected:.4g} mV")
        assert row.sigma_vt_mv > row.card_sigma_vt_mv * 1.05
        assert row.sigma_vt_mv == pytest.approx(expected, rel=0.10)


def test_fitted_nmos_length_sigma_matches_the_card():
    fitted = mismatch.read(TABLES / "mismatch.csv")["nmos"]["dl_nm"]
    card = 1e9 * mismatch.card("nmos")["dl"]

    print(f"nmos sigma of drawn length: fitted {fitted:.4g} nm, card {card:.4g} nm")
    assert fitted == pytest.approx(card, rel=0.25)

    written = pd.read_csv(TABLES / "mismatch.csv").set_index("device")
    assert written.loc["nmos", "card_dl_nm"] == pytest.approx(card, rel=1e-5), "mismatch.csv predates the card"


def test_roll_off_is_the_slope_of_the_table_threshold():
    found = lookup.table("nmos", "tt", 27, TABLES)
    axes = found.axes
    vsb, vgs, vds = (int(np.flatnonzero(np.isclose(axes[name], value))[0])
                     for name, value in (("vsb", 0.0), ("vgs", 0.6), ("vds", 0.6)))
    short, long = (int(np.flatnonzero(np.isclose(axes["l"], value))[0]) for value in (0.13, 0.15))
    vth = found.values["vth"]
    slope = (vth[long, vsb, vgs, vds] - vth[short, vsb, vgs, vds]) / (0.15 - 0.13)

    for index, length in ((short, 0.13), (long, 0.15)):
        between = lookup.interpolate(found, length, 0.0, 0.6, 0.6, ("vth",))["vth"]
        assert between == pytest.approx(vth[index, vsb, vgs, vds], rel=1e-12)
    assert mismatch.roll_off("nmos", 0.13, TABLES) == pytest.approx(slope, rel=1e-9)
    assert mismatch.roll_off("nmos", 0.14, TABLES) == pytest.approx(slope, rel=1e-9)
    assert slope < 0


def test_card_of_an_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        mismatch.card("nmos", "nokit")
    with pytest.raises(MismatchError, match="unknown device"):
        mismatch.card("npn")


# spread on synthetic currents

def test_spread_recovers_known_sigmas():
    dvt, dbeta, currents = draw(lambda gate: ekv(gate, 0.45), seed=1)
    found = mismatch.spread(GATE, currents)

    print(f"sigma vt {found['sigma_vt_mv']:.4f} mV (drawn {1e3 * dvt.std(ddof=1):.4f}), "
          f"sigma beta {found['sigma_beta_pct']:.4f} % (drawn {100 * dbeta.std(ddof=1):.4f})")
    assert found["sigma_vt_mv"] == pytest.approx(1e3 * dvt.std(ddof=1), rel=0.02)
    assert found["sigma_beta_pct"] == pytest.approx(100 * dbeta.std(ddof=1), rel=0.02)
    assert found["sigma_vt_mv"] == pytest.approx(1e3 * SIGMA_VT, rel=0.06)
    assert found["sigma_beta_pct"] == pytest.approx(100 * SIGMA_BETA, rel=0.06)


@pytest.mark.parametrize("first, second, peak", [(20, 15, 0.3), (15, 20, 0.45)])
def test_low_point_follows_the_gm_id_peak(first, second, peak):
    shape = bumped(first, second)
    dvt, dbeta, currents = draw(shape, seed=2)
    found = mismatch.spread(GATE, currents)

    assert found["current_low"] == pytest.approx(shape(np.array(peak)), rel=0.05)
    assert found["gm_id_low"] > 1 / SLOPE + min(first, second)
    assert found["sigma_vt_mv"] == pytest.approx(1e3 * dvt.std(ddof=1), rel=0.02)
    assert found["sigma_beta_pct"] == pytest.approx(100 * dbeta.std(ddof=1), rel=0.02)


# spread on the points of the sweep

def test_sweep_is_fine_across_its_span_and_into_the_top():
    steps = np.diff(SWEEP)
    fine = (SWEEP >= mismatch.FINE[0] - 1e-9) & (SWEEP <= mismatch.FINE[1] + 1e-9)

    assert SWEEP[0] == 0 and SWEEP[-1] == mismatch.VGMAX
    assert np.all(steps > 0)
    assert np.allclose(np.diff(SWEEP[fine]), mismatch.STEP, rtol=0, atol=1e-9)
    assert np.count_nonzero(fine) == round((mismatch.FINE[1] - mismatch.FINE[0]) / mismatch.STEP) + 1
    assert steps[-1] == pytest.approx(mismatch.STEP, abs=1e-9)


@pytest.mark.parametrize("shape", [lambda gate: ekv(gate, 0.45), bumped(20, 0)], ids=["falling", "bumped"])
def test_spread_on_the_sweep_matches_every_step(shape):
    every = mismatch.spread(GATE, draw(shape, seed=5)[2])
    swept = mismatch.spread(SWEEP, draw(shape, seed=5, gate=SWEEP)[2])

    for name, value in every.items():
        assert swept[name] == pytest.approx(value, rel=1e-9), name


@pytest.mark.parametrize("first, second, peak", [(15, 20, 0.45), (20, 15, 0.3)])
def test_hump_above_the_fine_part_fails(first, second, peak):
    shape = bumped(first, second)
    found = mismatch.spread(GATE, draw(shape, seed=6)[2])
    assert found["current_low"] == pytest.approx(shape(np.array(peak)), rel=0.05)

    # the coarse points cannot tell which hump is higher, so both shapes must fail
    with pytest.raises(MismatchError, match=r"gm/ID rises again at 0\.\d+ V, above the fine part"):
        mismatch.spread(SWEEP, draw(shape, seed=6, gate=SWEEP)[2])


def test_crossings_beyond_the_fine_part_fail():
    dvt = np.random.default_rng(7).normal(0, 0.03, INSTANCES)
    currents = ekv(SWEEP[:, None] - dvt, 0.45)

    span = re.escape(f"({mismatch.FINE[0]:.3f} to {mismatch.FINE[1]:.3f} V)")
    with pytest.raises(MismatchError, match=rf"cross the low current from 0\.0\d\d to .* {span}"):
        mismatch.spread(SWEEP, currents)


@pytest.mark.parametrize("keep", [np.s_[:-1], np.r_[:len(SWEEP) - 2, len(SWEEP) - 1]], ids=["short", "coarse"])
def test_sweep_without_its_top_step_fails(keep):
    _, _, currents = draw(lambda gate: ekv(gate, 0.45), seed=8, gate=SWEEP)

    with pytest.raises(MismatchError, match="does not end in a step of 5 mV at 1.2 V"):
        mismatch.spread(SWEEP[keep], currents[keep])


def test_current_that_does_not_rise_fails():
    _, _, currents = draw(lambda gate: ekv(gate, 0.45), seed=3)
    currents[150, 7] = currents[149, 7]

    with pytest.raises(MismatchError, match="instance 7: current does not rise"):
        mismatch.spread(GATE, currents)


def test_zero_current_fails():
    _, _, currents = draw(lambda gate: ekv(gate, 0.45), seed=4)
    currents[0, 5] = 0.0

    with pytest.raises(MismatchError, match="carries no current"):
        mismatch.spread(GATE, currents)


# currents file

RUN_INSTANCES = 3


def run_currents(folder, device):
    spice.run(mismatch.deck(device, 1.0, 1.0, RUN_INSTANCES, mismatch.SEED), folder, "mismatch")
    return folder / mismatch.CURRENTS


@pytest.mark.parametrize("device", ("nmos", "pmos"))
def test_currents_file_reads_as_magnitudes(tmp_path, device):
    gate, currents = mismatch.read_currents(run_currents(tmp_path, device), device, RUN_INSTANCES)

    assert np.allclose(gate, SWEEP, rtol=0, atol=1e-9)
    assert currents.shape == (len(SWEEP), RUN_INSTANCES)
    assert np.all(currents > 0)
    assert np.all(currents[-1] > 1e3 * currents[0])


def test_negative_current_fails(tmp_path):
    file = run_currents(tmp_path, "nmos")
    header, values = split_raw(file)
    values[50, 2] = -values[50, 2]
    join_raw(file, header, values)

    with pytest.raises(MismatchError, match="not positive"):
        mismatch.read_currents(file, "nmos", RUN_INSTANCES)


def test_garbled_currents_file_fails(tmp_path):
    file = run_currents(tmp_path, "nmos")
    file.write_bytes(file.read_bytes()[:-20])

    with pytest.raises(MismatchError, match=f"{re.escape(str(file))}: not a readable raw file"):
        mismatch.read_currents(file, "nmos", RUN_INSTANCES)


def test_short_currents_file_fails(tmp_path):
    file = run_currents(tmp_path, "nmos")
    header, values = split_raw(file)
    join_raw(file, header, values[:-1])

    with pytest.raises(MismatchError, match=f"has {len(SWEEP) - 1} points, expected {len(SWEEP)}"):
        mismatch.read_currents(file, "nmos", RUN_INSTANCES)


def test_currents_file_without_an_instance_fails(tmp_path):
    file = run_currents(tmp_path, "nmos")

    with pytest.raises(MismatchError, match=re.escape("vector @n.xm3.nsg13_lv_nmos[ids] is missing")):
        mismatch.read_currents(file, "nmos", RUN_INSTANCES + 1)
    with pytest.raises(MismatchError, match="is missing"):
        mismatch.read_currents(file, "pmos", RUN_INSTANCES)


def test_gate_off_its_planned_point_fails(tmp_path):
    file = run_currents(tmp_path, "nmos")
    header, values = split_raw(file)
    names = re.findall(rb"^\t\d+\t(\S+)\t", header, re.M)
    values[30, names.index(b"v(g)")] += 0.001
    join_raw(file, header, values)

    with pytest.raises(MismatchError, match=f"gate point 30 is at {SWEEP[30] + 0.001:.6g} V, planned {SWEEP[30]:.6g} V"):
        mismatch.read_currents(file, "nmos", RUN_INSTANCES)


def test_current_that_is_not_finite_fails(tmp_path):
    file = run_currents(tmp_path, "nmos")
    header, values = split_raw(file)
    values[40, 1] = np.inf
    join_raw(file, header, values)

    with pytest.raises(MismatchError, match="not finite"):
        mismatch.read_currents(file, "nmos", RUN_INSTANCES)


def test_missing_currents_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="was not written"):
        mismatch.read_currents(tmp_path / mismatch.CURRENTS, "nmos", RUN_INSTANCES)


def test_deck_of_a_thousand_instances_writes_its_currents(tmp_path):
    # write refuses a list of 1000 vectors and save a line of 1001 words, so the deck must split them.
    # The large pmos is the geometry that fell into gmin and source stepping on a shared gate source
    instances = mismatch.INSTANCES
    log = spice.run(mismatch.deck("pmos", 28.0, 5.75, instances, mismatch.SEED + 5), tmp_path, "mismatch")
    _, currents = mismatch.read_currents(tmp_path / mismatch.CURRENTS, "pmos", instances)

    assert currents.shape == (len(SWEEP), instances)
    assert "too many" not in log
    assert "stepping" not in log


# pelgrom fit

def test_pelgrom_gives_back_the_coefficient():
    geometries = [(1.0, 1.0), (2.0, 2.0), (10.0, 2.0), (28.0, 5.75)]
    sigmas = [3.9 / math.sqrt(w * l) for w, l in geometries]

    assert mismatch.pelgrom(sigmas, geometries) == pytest.approx(3.9, rel=1e-12)


def test_pelgrom_needs_two_geometries():
    with pytest.raises(MismatchError, match="two or more"):
        mismatch.pelgrom([3.9], [(1.0, 1.0)])
    with pytest.raises(MismatchError, match="two or more"):
        mismatch.pelgrom([3.9, 1.95], [(1.0, 1.0)])


@pytest.mark.parametrize("bad", (0.0, -1.0, float("nan")))
def test_pelgrom_rejects_a_sigma_that_is_not_positive(bad):
    with pytest.raises(MismatchError, match="not a positive number"):
        mismatch.pelgrom([3.9, bad], [(1.0, 1.0), (2.0, 2.0)])


# length fit

def test_length_fit_gives_back_the_sigma():
    slopes = [-1.18065, -0.37965, 0.5]
    excess = [2.0 * abs(slope) for slope in slopes]

    assert mismatch.length_fit(excess, slopes) == pytest.approx(2.0, rel=1e-12)
    assert mismatch.length_fit(excess[:1], slopes[:1]) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("excess, slopes", [([], []), ([2.4, 0.8], [-1.18]), ([2.4], [-1.18, -0.38])])
def test_length_fit_needs_one_slope_for_each_sigma(excess, slopes):
    with pytest.raises(MismatchError, match="one short geometry or more"):
        mismatch.length_fit(excess, slopes)


@pytest.mark.parametrize("excess, slopes", [([2.4, 0.8], [-1.18, 0.0]), ([2.4, 0.8], [-1.18, float("nan")]),
                                            ([2.4, float("nan")], [-1.18, -0.38])])
def test_length_fit_rejects_a_zero_or_missing_slope(excess, slopes):
    with pytest.raises(MismatchError, match="slope of the length fit is zero|slope or sigma of the length fit"):
        mismatch.length_fit(excess, slopes)


# coefficients file

def test_coefficients_read():
    found = mismatch.read(TABLES / "mismatch.csv")
    assert set(found) == {"nmos", "pmos"}
    assert all(value["avt_mv_um"] > 0 and value["abeta_pct_um"] > 0 and value["dl_nm"] >= 0
               for value in found.values())


@pytest.mark.parametrize("case, message", [
    ("mismatch_garbled.csv", "line 2 is garbled"),
    ("mismatch_no_pmos.csv", "has no pmos row"),
    ("mismatch_nmos_twice.csv", "nmos appears twice"),
    ("mismatch_negative_length.csv", "line 2 holds a coefficient that is not positive"),
])
def test_bad_coefficients_file_fails(case, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.read(CASES / case)


def test_missing_coefficients_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="missing"):
        mismatch.read(tmp_path / "mismatch.csv")


# batch runs

def divider(volts):
    return "\n".join([
        f"divider from {volts} V",
        f"v1 a 0 {volts}",
        "r1 a b 1k",
        "r2 b 0 1k",
        ".control",
        "op",
        "let half = v(b)",
        "print half",
        ".endc",
        ".end",
        "",
    ])


def test_batch_returns_logs_in_order(tmp_path):
    jobs = [(divider(2.0), tmp_path / "first", "divider"), (divider(3.0), tmp_path / "second", "divider")]
    logs = spice.batch(jobs, workers=2)

    halves = [spice.figure(spice.figures(log), "half") for log in logs]
    assert halves == pytest.approx([1.0, 1.5])


def test_batch_names_the_failed_share(tmp_path):
    broken = "broken deck\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    jobs = [(divider(2.0), tmp_path / "first", "divider"), (broken, tmp_path / "second", "broken")]

    with pytest.raises(spice.SpiceError, match="1 of 2 runs failed"):
        spice.batch(jobs, workers=2)
    assert (tmp_path / "first" / "divider.out").is_file()


def test_batch_jobs_sharing_a_folder_fail(tmp_path):
    jobs = [(divider(2.0), tmp_path / "run", "first"), (divider(3.0), tmp_path / "other" / ".." / "run", "second")]

    with pytest.raises(spice.SpiceError, match="share a run folder"):
        spice.batch(jobs, workers=2)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("workers", (0, -1, 1.5, True))
def test_batch_needs_a_whole_number_of_workers(tmp_path, workers):
    with pytest.raises(spice.SpiceError, match="whole number"):
        spice.batch([(divider(2.0), tmp_path / "run", "divider")], workers=workers)


def test_run_folder_holds_one_thread_spiceinit(tmp_path):
    spice.batch([(divider(2.0), tmp_path / "run", "divider")], workers=1)
    text = (tmp_path / "run" / ".spiceinit").read_text()

    assert text.startswith(kit.load().spiceinit.read_text())
    assert text.splitlines()[-1] == "set num_threads=1"
