import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from gotbias import kit, sizes
from gotbias.sizing import devices, reference, resistors, sizes_file, study
from gotbias.sizing.conditions import SizingError
from gotbias.sizing.resistors import Resistor

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "fbdac.sizes.toml"
NETLISTS = ROOT / "build" / "netlist"


@pytest.fixture(scope="module")
def trimmed():
    devices.preload()
    return sizes_file.read_reference(SIZES)


def curve(name: str) -> np.ndarray:
    return np.loadtxt(CASES / f"{name}.csv", delimiter=",", comments="#", skiprows=2)[:, 1]


def ngspice(tmp_path: Path, deck: str) -> str:
    loaded = kit.load()
    shutil.copy(loaded.spiceinit, tmp_path / ".spiceinit")
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=loaded.environment())
    assert done.returncode == 0, done.stderr[-400:]
    return done.stdout


def figure(log: str, name: str) -> float:
    lines = [line.split("=")[1] for line in log.splitlines() if line.startswith(f"{name} =")]
    assert len(lines) == 1, f"{name} printed {len(lines)} times"
    return float(lines[0])


# trim search

def test_search_on_a_rising_trim_picks_the_nearer_code():
    unit = curve("trim_rising")
    code = study.search(unit, 20e-6)
    assert unit[code - 1] < 20e-6 < unit[code + 1]
    assert abs(unit[code] - 20e-6) <= min(abs(unit[code - 1] - 20e-6), abs(unit[code + 1] - 20e-6))


def test_search_on_a_falling_trim_picks_the_same_current():
    rising, falling = curve("trim_rising"), curve("trim_falling")
    assert study.search(falling, 20e-6) == study.CODES - 1 - study.search(rising, 20e-6)


@pytest.mark.parametrize("name", ["trim_rising", "trim_falling"])
def test_target_just_inside_the_range_gives_an_end_code(name):
    unit = curve(name)
    assert study.search(unit, unit.min() * 1.0001) == int(np.argmin(unit))
    assert study.search(unit, unit.max() * 0.9999) == int(np.argmax(unit))


@pytest.mark.parametrize("name", ["trim_rising", "trim_falling"])
def test_target_just_outside_the_range_fails(name):
    unit = curve(name)
    for target in (unit.min() * 0.9999, unit.max() * 1.0001):
        with pytest.raises(study.TrimError, match="outside the trim's range"):
            study.search(unit, target)


def test_a_step_the_wrong_way_fails():
    with pytest.raises(study.TrimError, match="does not rise from code 63 to 64"):
        study.search(curve("trim_not_monotonic"), 20e-6)


@pytest.mark.parametrize("bad", [np.full(127, 2e-5), np.r_[np.full(127, 2e-5), np.nan]])
def test_short_or_undefined_curves_fail(bad):
    with pytest.raises(study.TrimError, match="128 finite currents"):
        study.search(bad)


# trim plan and chains

def test_trim_step_from_the_spread_by_hand():
    plan = reference.Plan(r1=1e5, r2=2e5)
    room = np.array([0.8, 1.0, 1.2])
    found = reference.trim_plan(plan, room, 1.0)
    down, up = 1.2 / 0.97 - 1, 1 - 0.8 / 1.03
    assert found.step == pytest.approx((down + up) / 127)
    assert found.code == int(np.ceil(down / found.step))


def test_trim_step_just_past_its_limit_fails():
    # a spread of +-21.30 % needs steps of 0.49980 % at the top code, +-21.31 % of 0.50006 %
    plan = reference.Plan(r1=1e5, r2=2e5)
    assert reference.trim_plan(plan, np.array([1 - 0.2130, 1 + 0.2130]), 1.0).step > 0
    with pytest.raises(SizingError, match="more than 0.5 %"):
        reference.trim_plan(plan, np.array([1 - 0.2131, 1 + 0.2131]), 1.0)


def test_every_code_step_is_one_least_step_at_the_nominal_switch():
    fixed, segments = reference.chain(100e3, 0.0033, 70, 25.0)
    ohms = [float(resistors.resistance(item, 260.0, 27.0)) for item in segments]
    fixed_ohms = float(resistors.resistance(fixed, 260.0, 27.0))

    def total(code):
        return fixed_ohms + sum(25.0 if code >> k & 1 else ohms[k] for k in range(reference.BITS))
    # each length is rounded to the 5 nm grid, 2.5 ohm of rppd 0.5 um wide, and a step moves up to all seven
    steps = [total(code) - total(code + 1) for code in range(127)]
    assert min(steps) == pytest.approx(330.0, abs=9.0) and max(steps) == pytest.approx(330.0, abs=9.0)
    assert total(70) == pytest.approx(100e3, abs=10.0)


# resistors, against the kit's model in ngspice

def test_rppd_resistance_agrees_with_ngspice(tmp_path):
    loaded = kit.load()
    item = Resistor(0.5, 50.0)
    lines = ["rppd against the engine", f".lib {loaded.model_lib('rppd')} res_wcs", "v1 a 0 0.1",
             "xr a 0 0 rppd w=0.5e-6 l=50e-6 b=0 m=1", ".control", "set num_threads=1"]
    for temp in (-40, 85):
        lines += [f"option temp={temp}", "op", "let ohms = -0.1 / i(v1)", f"echo ohms_{temp + 40} = $&ohms"]
    log = ngspice(tmp_path, "\n".join(lines + [".endc", ".end", ""]))
    for temp in (-40, 85):
        assert float(resistors.resistance(item, 286.0, temp)) == pytest.approx(figure(log, f"ohms_{temp + 40}"),
                                                                               rel=1e-3)


def test_drawn_length_is_on_the_grid_and_off_grid_heads_fail():
    found = resistors.drawn(123456.7)
    assert round(found.l / 0.005, 6) == round(found.l / 0.005)
    assert float(resistors.resistance(found, 260.0, 27.0)) == pytest.approx(123456.7, abs=6.0)
    with pytest.raises(SizingError, match="less than the heads"):
        resistors.drawn(100.0)


# the reference model

def test_reference_current_agrees_with_ngspice_at_one_point(tmp_path, trimmed):
    netlist = NETLISTS / "fbdac_ref.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; make netlist builds it")
    design, code = trimmed
    loaded = kit.load()
    bits = [1.2 if code >> k & 1 else 0.0 for k in range(reference.BITS)]
    lines = ["reference against the engine", f".lib {loaded.model_lib('nmos')} mos_ss",
             f".lib {loaded.model_lib('rppd')} res_bcs", f".include {netlist}", "vdd vdd 0 1.2", "vout out 0 0.65"]
    lines += [f"vt{k} t{k} 0 {bits[k]}" for k in range(reference.BITS)]
    lines += ["xref vdd 0 out " + " ".join(f"t{k}" for k in range(reference.BITS)) + " fbdac_ref",
              ".control", "set num_threads=1", "option temp=85", "op", "let amps = -i(vout)",
              "echo current = $&amps", "let node = v(xref.r1t)", "echo r1t = $&node", ".endc", ".end", ""]
    log = ngspice(tmp_path, "\n".join(lines))
    found = reference.evaluate(design, [("ss", "bcs", 85.0, 1.2)], code, vbp=0.65)
    assert found["out"][0] == pytest.approx(figure(log, "current"), rel=0.01)
    assert found["nodes"]["r1t"][0] == pytest.approx(figure(log, "r1t"), abs=1e-3)


def test_slope_cancellation_against_a_hand_calculation(trimmed):
    design, code = trimmed
    found = reference.evaluate(design, [("tt", "typ", temp, 1.2) for temp in (-40.0, 27.0, 85.0)], code)
    ptat, ctat = found["ptat"], found["ctat"]

    # the share of the ptat part that makes the sum flat, from the two parts' own slopes
    slope_ptat = (ptat[2] - ptat[0]) / ptat[1]
    slope_ctat = (ctat[2] - ctat[0]) / ctat[1]
    share = -slope_ctat / (slope_ptat - slope_ctat)
    assert ptat[1] / (ptat[1] + ctat[1]) == pytest.approx(share, abs=0.01)

    # the ptat part goes as n kT/q ln(K) over an rppd, whose body rises by 170 ppm/K
    hand = (358.15 / 233.15) / ((1 + 170e-6 * 58 + 0.4e-6 * 58 ** 2) / (1 - 170e-6 * 67 + 0.4e-6 * 67 ** 2))
    assert ptat[2] / ptat[0] == pytest.approx(hand, rel=0.08)


def test_min_width_start_device_injects_its_width_share(trimmed):
    design, _ = trimmed
    shrunk = reference.min_width_start(design)
    assert shrunk.start.w == reference.MIN_WIDTH_UM and shrunk.start.fingers == 1
    assert replace(shrunk, start=design.start) == design


# sizes file and the study's inputs

def test_reference_reads_back_as_written(trimmed):
    design, code = trimmed
    text = sizes_file.reference_text(design, code, sizes_file.vmid_resistor())
    assert text in SIZES.read_text()


def test_vmid_resistor_reads_back_as_written():
    assert sizes_file.read_vmid(SIZES) == sizes_file.vmid_resistor()


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("[vmid]", "[mid]"), r"section \[vmid\] is missing"),
    (lambda text: text.replace("[vmid]\nw = ", "[vmid]\nwidth = "), r"\[vmid\] has no w"),
    (lambda text: text.replace("[vmid]\nw = ", "[vmid]\nw = '0.5'\nx = "), r"\[vmid\] w = '0.5' is not a number"),
])
def test_garbled_vmid_sizes_fail(tmp_path, edit, message):
    copy = tmp_path / "sizes.toml"
    copy.write_text(edit(SIZES.read_text()))
    with pytest.raises(sizes.SizesError, match=message):
        sizes_file.read_vmid(copy)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("nominal_code = ", "nominal_code = 1"), "is not a code of 0 to 127"),
    (lambda text: text.replace("nominal_code = ", "former_code = "), "nominal_code = None is not a code"),
    (lambda text: text.replace("[reference.noc]", "[reference.other]"), r"section \[reference.noc\] is missing"),
    (lambda text: text + "\n[[", "not valid TOML"),
])
def test_garbled_reference_sizes_fail(tmp_path, edit, message):
    copy = tmp_path / "sizes.toml"
    copy.write_text(edit(SIZES.read_text()))
    with pytest.raises(sizes.SizesError, match=message):
        sizes_file.read_reference(copy)


def test_study_without_its_netlists_fails(tmp_path, capsys):
    assert study.main(["--netlists", str(tmp_path), "--folder", str(tmp_path / "runs"),
                       "--out", str(tmp_path / "study.rst"), "--workers", "1"]) == 1
    assert "study:" in capsys.readouterr().err
    assert not (tmp_path / "study.rst").exists()


def test_study_with_a_garbled_sizes_file_fails(tmp_path, capsys):
    copy = tmp_path / "sizes.toml"
    copy.write_text(SIZES.read_text().replace("[reference.q]", "[reference.q"))
    assert study.main(["--sizes", str(copy), "--out", str(tmp_path / "study.rst"), "--workers", "1"]) == 1
    assert "not valid TOML" in capsys.readouterr().err


# agreement

def test_a_point_just_past_two_points_disagrees_in_either_order():
    engine = {"untrimmed": {("tt", 27, 1.2): 20.0e-6, ("ss", 27, 1.2): 21.0e-6}}
    bench = {"untrimmed": {("tt", 27, 1.2): 20.0e-6 * (1 - 0.0201), ("ss", 27, 1.2): 21.0e-6 * (1 + 0.0199 * 20 / 21)}}
    rows = study.pairs(engine, bench, "untrimmed")
    assert [key for key, *_, gap in rows if abs(gap) > study.AGREEMENT_PP] == [("tt", 27, 1.2)]
    swapped = study.pairs(bench, engine, "untrimmed")
    assert [key for key, *_, gap in swapped if abs(gap) > study.AGREEMENT_PP] == [("tt", 27, 1.2)]


def test_a_point_that_ngspice_lacks_fails():
    with pytest.raises(ValueError, match="ngspice has no untrimmed figure"):
        study.pairs({"untrimmed": {("tt", 27, 1.2): 2e-5}}, {"untrimmed": {}}, "untrimmed")



@pytest.mark.parametrize("least, fails", [(1e-4, False), (-1e-4, True)])
def test_headroom_just_past_saturation_fails(monkeypatch, trimmed, least, fails):
    design, code = trimmed

    def margins(*_, **__):
        return {"margins": {"n1": np.array([0.05, least, 0.02]), "p1": np.array([0.1, 0.1, 0.1])}}
    monkeypatch.setattr(reference, "evaluate", margins)
    if fails:
        with pytest.raises(SizingError, match="N1 of the reference is 0.1 mV out of saturation at ss_rbcs"):
            reference.check_headroom(design, code)
    else:
        reference.check_headroom(design, code)


def test_sigma_of_an_output_copy_by_hand(trimmed):
    # a shift of the current factor of NOP moves the output by the ptat share of it, and its threshold by
    # that share times its gm/ID, so its part of the untrimmed sigma is known by hand
    from gotbias.sizing import matching
    from gotbias.sizing.devices import op
    design, code = trimmed
    found = reference.evaluate(design, [("tt", "typ", 27.0, 1.08)], code)
    share = found["ptat"][0] / found["out"][0]
    point = op(design.nop, reference.batch_of([("tt", "typ", 27.0, 1.08)]), found["nodes"]["a"],
               found["nodes"]["om"], 0.0)
    sigma_vt, sigma_beta = matching.deviations(design.nop)
    hand = 100 * share * np.hypot(float(point.gm_id[0]) * sigma_vt, sigma_beta)
    sigma = study.sigma_after_trim(design, code)
    assert sigma["devices"]["nop"] == pytest.approx(hand, rel=0.05)


def test_swing_of_the_unit_current_by_hand():
    # 19.9 to 20.2 uA over a forced-on 20 uA is 0.3 uA, 1.5 %
    row = {"least_10_12us_ua": 19.9, "greatest_10_12us_ua": 20.2, "forced_ua": 20.0}
    assert study.swing_pct(row) == pytest.approx(1.5)
    assert study.swing_pct(row | {"least_10_12us_ua": 20.2, "greatest_10_12us_ua": 20.2}) == 0.0
