import re
from pathlib import Path

import pytest

from gotbias import reference_bench as bench
from gotbias import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
UNIT = ROOT / "build" / "netlist" / "fbdac_unit.spice"


def files(kind: str) -> bench.Netlists:
    unit = UNIT if kind == "standin" else CASES / f"reference_bench_{kind}_unit.spice"
    return bench.Netlists(CASES / f"reference_bench_{kind}_ref.spice", CASES / f"reference_bench_{kind}_dist.spice",
                          unit)


def control(deck: str) -> list:
    return deck[deck.index(".control"):].splitlines()


# dc deck

@pytest.fixture(scope="module")
def dc_deck():
    return bench.dc_deck(files("behaviour"), "ss", "wcs")


def test_dc_deck_loads_both_corners_and_the_three_netlists(dc_deck):
    lines = dc_deck.splitlines()
    assert lines[0].startswith("reference bench")
    assert re.search(r"^\.lib \S+/cornerMOSlv\.lib mos_ss$", dc_deck, re.M)
    assert re.search(r"^\.lib \S+/cornerRES\.lib res_wcs$", dc_deck, re.M)
    for cell in ("ref", "dist", "unit"):
        assert f".include {CASES / f'reference_bench_behaviour_{cell}.spice'}" in lines
    assert "set num_threads=1" in control(dc_deck)


def test_dc_deck_reads_its_own_temperature(dc_deck):
    assert "btemp temp 0 v=temper" in dc_deck.splitlines()
    assert control(dc_deck).count("echo untrimmed_m40_108_temp = $&reading") == 1
    for temp in bench.TEMPS:
        assert f"option temp={temp}" in control(dc_deck)


def test_dc_deck_holds_every_output_and_measures_outp():
    lines = bench.bench("1.2", 0)
    assert "vunit held outp 0" in lines
    assert "xunit outp held held held vdd 0 0 0 vbn vbc 0 fbdac_unit" in lines


def test_dc_deck_alters_every_bit(dc_deck):
    lines = control(dc_deck)
    for k in range(bench.BITS):
        assert f"alter et{k} gain = 1" in lines
        assert f"alter et{k} gain = 0" in lines
    assert not [line for line in lines if line.startswith("alter et") and not line.endswith((" = 0", " = 1"))]


def test_dc_deck_searches_in_an_ngspice_loop(dc_deck):
    lines = control(dc_deck)
    start = lines.index("while bit >= 0")
    loop = lines[start:start + 14]
    assert loop == ["while bit >= 0", "alter et$&bit gain = 1", "op", "let unit = i(vunit)",
                    "echo search_$&bit = $&unit", "if unit < 20.0e-6", "let code = code + weight", "else",
                    "alter et$&bit gain = 0", "end", "destroy all", "let bit = bit - 1", "let weight = weight / 2",
                    "end"]
    assert "if abs(high - 20.0e-6) < abs(low - 20.0e-6)" in lines
    assert "echo code = $&code" in lines


def test_untrimmed_code_is_the_middle(dc_deck):
    assert [line for line in dc_deck.splitlines() if line.startswith("et")] == \
        [f"et{k} t{k} 0 vdd 0 {1 if k == 6 else 0}" for k in range(7)]

    # the bits follow the supply, so the untrimmed points alter nothing but it
    lines = control(dc_deck)
    untrimmed = lines[:next(index for index, line in enumerate(lines) if line.startswith("alter et"))]
    assert sum(line.startswith("echo untrimmed_") and not line.endswith("_temp = $&reading")
               for line in untrimmed) == 9


# start-up deck

def test_startup_deck_ramps_the_supply_and_the_bits_of_the_code():
    deck = bench.startup_deck(files("behaviour"), "ff", "bcs", -40, code=65)
    ramp = "dc 1.08 pwl(0 0 1u 1.08)"
    lines = deck.splitlines()
    assert f"vsup vdd 0 {ramp}" in lines
    assert [line for line in lines if line.startswith("et")] == \
        [f"et{k} t{k} 0 vdd 0 {1 if k in (0, 6) else 0}" for k in range(7)]
    assert ".temp -40" in lines
    assert "tran 20n 12u 0 20n uic" in control(deck)
    assert "meas tran at_read find i(vunit) at=10u" in control(deck)


@pytest.mark.parametrize("code", [-1, 128, 63.5, float("nan"), "64", True])
def test_startup_deck_refuses_a_code_outside_the_trim(code):
    with pytest.raises(bench.BenchError, match="trim code"):
        bench.startup_deck(files("behaviour"), "tt", "typ", 27, code=code)


@pytest.mark.parametrize("process, sheet", [("nokit", "typ"), ("tt", "nokit")])
def test_deck_refuses_an_unknown_corner(process, sheet):
    with pytest.raises(bench.BenchError, match="corner"):
        bench.dc_deck(files("behaviour"), process, sheet)


def test_deck_of_a_missing_netlist_fails(tmp_path):
    listed = bench.netlists(tmp_path, dist=CASES / "reference_bench_behaviour_dist.spice",
                            unit=CASES / "reference_bench_behaviour_unit.spice")
    with pytest.raises(bench.BenchError, match="fbdac_ref.spice is missing"):
        bench.dc_deck(listed, "tt", "typ")


# min-width copy of the reference

def test_min_width_rewrites_both_start_devices_only(tmp_path):
    source = CASES / "reference_bench_start_devices.spice"
    written = bench.min_width(source, tmp_path / "fbdac_ref.spice").read_text().splitlines()
    before = source.read_text().splitlines()
    assert written[2] == "XNST1 b w1 a VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1"
    assert written[5:7] == ["XNST2 d w2 e VSS sg13_lv_nmos", "+ w=0.15u l=1u ng=1 m=1"]
    assert [line for index, line in enumerate(written) if index not in (2, 5, 6)] == \
        [line for index, line in enumerate(before) if index not in (2, 5, 6)]


def test_min_width_without_a_start_device_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="0 instance lines of XNST2"):
        bench.min_width(CASES / "reference_bench_no_start_device.spice", tmp_path / "fbdac_ref.spice")


# parsing

def dc_log(temps=bench.TEMPS, code="82", change=None) -> str:
    figures = {"code": code, "search_below": "1.99e-05", "search_above": "2.003e-05"}
    figures |= {f"search_{k}": "2e-05" for k in range(bench.BITS)}
    names = bench.dc_names(temps)
    for group in ("untrimmed", "trimmed"):
        for name, temp, _, _ in names[group]:
            figures[name] = "2.0012E-05"
            figures[f"{name}_temp"] = str(temp)
    for suffix, _, _, _ in names["bias"]:
        for figure in ("supply", "vmid", "vbn", "vbc", "w1", "w2", "pullup1", "pullup2"):
            figures[f"{figure}_{suffix}"] = "6.1e-05"
    if change:
        change(figures)
    return "\n".join(f"{name} = {value}" for name, value in figures.items()) + \
        "\nTotal analysis time (seconds) = 30.1\nTotal elapsed time (seconds) = 31.2 \n"


def test_dc_log_with_every_figure_reads():
    found = bench.dc_result(dc_log())
    assert found["code"] == 82
    assert found["seconds"] == 31.2
    assert len(found["untrimmed"]) == 9 and len(found["trimmed"]) == 15 and len(found["bias"]) == 6
    assert found["trimmed"][0] == {"temp": -40, "vdd": 1.2, "vout": 0.6, "current_ua": pytest.approx(20.012)}
    assert found["bias"][-1]["vdd"] == 1.32 and found["bias"][-1]["vout"] == 0.75


@pytest.mark.parametrize("name", ["code", "search_below", "untrimmed_m40_108", "trimmed_85_132_75",
                                  "trimmed_27_108_45_temp", "supply_85_132_45", "pullup2_m40_132_75"])
def test_dc_log_without_a_figure_fails(name):
    with pytest.raises(bench.BenchError, match=f"{name} was not printed"):
        bench.dc_result(dc_log(change=lambda figures: figures.pop(name)))


@pytest.mark.parametrize("value", ["2.0O12E-05", "nan"])
def test_dc_log_with_a_garbled_value_fails(value):
    with pytest.raises(bench.BenchError, match="trimmed_85_108_75"):
        bench.dc_result(dc_log(change=lambda figures: figures.update(trimmed_85_108_75=value)))


def test_dc_log_without_elapsed_time_fails():
    with pytest.raises(bench.BenchError, match="no elapsed time"):
        bench.dc_result(dc_log().replace("Total elapsed", "Elapsed"))


@pytest.mark.parametrize("code, ok", [("0", True), ("127", True), ("-1", False), ("128", False), ("82.5", False)])
def test_code_just_past_the_trim_fails(code, ok):
    if ok:
        assert bench.dc_result(dc_log(code=code))["code"] == int(code)
    else:
        with pytest.raises(bench.BenchError, match="trim code"):
            bench.dc_result(dc_log(code=code))


@pytest.mark.parametrize("reading, ok", [(85.009, True), (84.991, True), (85.011, False), (84.989, False)])
def test_temperature_read_back_just_past_its_slack_fails(reading, ok):
    log = dc_log(change=lambda figures: figures.update(trimmed_85_132_45_temp=str(reading)))
    if ok:
        bench.dc_result(log)
    else:
        with pytest.raises(bench.BenchError, match="trimmed_85_132_45 was run at"):
            bench.dc_result(log)


def startup_log(**changes) -> str:
    figures = {"current_10us": "1.9E-05", "current_12us": "1.91E-05", "least_10_12us": "1.89E-05",
               "greatest_10_12us": "1.91E-05", "w1_10us": "0.005", "w2_10us": "0.004",
               "forced": "2E-05", "forced_temp": "27", "reached_90": "1", "rise_90": "2.5E-06"}
    figures |= changes
    text = "\n".join(f"{name} = {value}" for name, value in figures.items() if value is not None)
    return text + "\nTotal elapsed time (seconds) = 2.7\n"


def test_startup_log_reads():
    found = bench.startup_result(startup_log(), 27)
    assert found["reached_pct"] == pytest.approx(95.0)
    assert found["rise_90_us"] == pytest.approx(2.5)
    assert found["seconds"] == 2.7


def test_startup_that_never_rises_has_no_time():
    found = bench.startup_result(startup_log(current_10us="1e-08", reached_90="0", rise_90=None), 27)
    assert found["rise_90_us"] is None
    assert found["reached_pct"] == pytest.approx(0.05)


@pytest.mark.parametrize("changes, message", [
    ({"rise_90": None}, "rise_90 was not printed"),
    ({"reached_90": "0"}, "never reached"),
    ({"reached_90": "0.5"}, "not 0 or 1"),
    ({"forced": "0"}, "carries 0 A"),
    ({"forced": "-2e-05"}, "carries"),
    ({"w2_10us": None}, "w2_10us was not printed"),
    ({"current_10us": "1.9E-O5"}, "current_10us has no number"),
    ({"forced_temp": "-40"}, "run at -40 C"),
])
def test_startup_log_that_is_short_or_garbled_fails(changes, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.startup_result(startup_log(**changes), 27)


# summary

def test_extremes_in_both_orders():
    cold = {"temp": -40, "vdd": 1.08, "vout": 0.45, "current_ua": 19.6}
    hot = {"temp": 85, "vdd": 1.32, "vout": 0.75, "current_ua": 20.3}
    assert bench.extremes([cold, hot], "current_ua") == (cold, hot)
    assert bench.extremes([hot, cold], "current_ua") == (cold, hot)
    with pytest.raises(bench.BenchError):
        bench.extremes([], "current_ua")


# runs

def behaviour(tmp_path, base: str, step: str) -> bench.Netlists:
    listed = files("behaviour")
    ref = tmp_path / "fbdac_ref.spice"
    ref.write_text(listed.ref.read_text().replace("base=8.01u step=0.1u", f"base={base} step={step}"))
    return bench.Netlists(ref, listed.dist, listed.unit)


# unit current 2 * (base + step * code) at 27 C: the code below 20 uA and the one above it, each nearer in turn,
# and codes past both ends of the trim
@pytest.mark.parametrize("base, step, code", [("8.01u", "0.1u", 20), ("8.09u", "0.1u", 19),
                                              ("10.01u", "0.1u", 0), ("2u", "0.05u", 127)])
def test_search_in_ngspice_finds_the_nearest_code(tmp_path, base, step, code):
    listed = behaviour(tmp_path, base, step)
    log = spice.run(bench.dc_deck(listed, "tt", "typ"), tmp_path / "run", "dc")
    found = bench.dc_result(log)
    assert found["code"] == code
    unit = 2 * (float(base[:-1]) + float(step[:-1]) * code)
    assert found["trimmed"][bench.TEMPS.index(27) * 5]["current_ua"] == pytest.approx(unit, rel=1e-5)
    cold = found["trimmed"][0]
    assert (cold["temp"], cold["current_ua"]) == (-40, pytest.approx(unit * (1 - 0.067), rel=1e-5))
    assert found["untrimmed"][0]["current_ua"] == pytest.approx(2 * (float(base[:-1]) + float(step[:-1]) * 64)
                                                                * (1 - 0.067), rel=1e-5)


def test_startup_run_of_the_behaviour_reads(tmp_path):
    log = spice.run(bench.startup_deck(files("behaviour"), "tt", "typ", 85), tmp_path, "startup")
    found = bench.startup_result(log, 85)
    assert found["forced_ua"] == pytest.approx(2 * (8.01 + 6.4) * (1 + 0.058), rel=1e-5)
    assert found["reached_pct"] == pytest.approx(100, rel=1e-3)
    assert 0 < found["rise_90_us"] < bench.RAMP_US


def test_trim_of_the_standin_at_tt_lands_within_a_step_of_20_ua(tmp_path):
    log = spice.run(bench.dc_deck(files("standin"), "tt", "typ", temps=(27,)), tmp_path, "dc")
    found = bench.dc_result(log, temps=(27,))
    nominal = found["trimmed"][0]
    assert (nominal["temp"], nominal["vdd"], nominal["vout"]) == (27, 1.2, 0.6)
    assert nominal["current_ua"] == pytest.approx(bench.TARGET_UA, rel=0.005)
    assert 0 <= found["code"] < bench.CODES


def test_run_of_one_corner_gives_every_figure(tmp_path):
    corner = ("tt_rwcs", "tt", "wcs")
    result = bench.run(files("behaviour"), tmp_path, workers=2, corners=[corner])
    assert [entry["corner"] for entry in result["dc"]] == ["tt_rwcs"]
    assert result["dc"][0]["code"] == 20
    assert [(entry["variant"], entry["temp"]) for entry in result["startup"]] == \
        [(variant, temp) for variant in bench.VARIANTS for temp in bench.TEMPS]
    copy = (tmp_path / "startup_min_width_tt_rwcs_m40" / "fbdac_ref.spice").read_text()
    assert "XNST1 w1 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1" in copy
    lines = bench.summary(result)
    assert len(lines) == 7
    assert lines[0].startswith("dc tt_rwcs: code 20, untrimmed")
    # the behaviour ignores supply and vout, so the first row of each temperature is named
    assert "trimmed 18.679 uA (-40 C, 1.2 V, vout 0.6 V) to 21.181 uA (85 C, 1.2 V, vout 0.6 V)" in lines[0]


def test_command_line_without_netlists_fails(tmp_path, capsys):
    assert bench.main(["--netlists", str(tmp_path), "--out", str(tmp_path / "out.json")]) == 1
    assert "fbdac_ref.spice is missing" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()
