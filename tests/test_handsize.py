import math
import os
import re
import runpy
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gotbias import kit, spice

ROOT = Path(__file__).resolve().parents[1]
HANDSIZE = ROOT / "build" / "handsize"
NETLIST = ROOT / "build" / "netlist" / "fbdac_bank.spice"
BENCH = ROOT / "benches" / "bank.sp"
DECKS = ("ms_mismatch", "swapper_drop", "unit_headroom")
CHECKER = ROOT / "sizing" / "check_figures.py"


def handsize(deck):
    return spice.read(HANDSIZE / f"{deck}.out")


# parser

def test_figures_are_read_in_order():
    found = spice.figures("Circuit: x\nunit_ua = 19.9\nspread = 1e-3\nunit_ua = 20.1\n")
    assert found == {"unit_ua": [19.9, 20.1], "spread": [1e-3]}
    assert spice.figure(found, "spread") == 1e-3


@pytest.mark.parametrize("text", ["unit_ua = abc\n", "unit_ua = nan\n", "unit_ua = 1.0.0\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(spice.SpiceError):
        spice.figures(text)


def test_missing_or_repeated_figure_fails(tmp_path):
    found = spice.figures("a = 1\na = 2\n")
    with pytest.raises(spice.SpiceError, match="not printed"):
        spice.figure(found, "b")
    with pytest.raises(spice.SpiceError, match="2 times"):
        spice.figure(found, "a")
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.read(tmp_path / "absent.out")


def test_run_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("broken deck\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n", tmp_path)


# hand-sizing figures against a hand calculation and a second simulation

def model_card(name):
    text = (kit.load().ngspice_models / "sg13g2_moslv_mismatch.lib").read_text()
    match = re.search(rf"\.param\s+{name}\s*=\s*(\S+)", text)
    assert match, f"{name} not in the model card"
    return float(match.group(1))


@pytest.mark.parametrize("prefix", ["ms", "ms_half", "ms_quarter"])
def test_source_sigma_follows_the_area_law(prefix):
    # sigma(I)/I = sqrt((gm/ID Avt)^2 + Abeta^2) / sqrt(W L), with the kit's own coefficients
    found = handsize("ms_mismatch")
    avt = model_card("sg13g2_lv_nmos_delvto_mm")
    abeta = model_card("sg13g2_lv_nmos_factuo_mm")
    gmid = spice.figure(found, f"{prefix}_gmid")
    area = spice.figure(found, f"{prefix}_area_um2")
    expected = math.hypot(gmid * avt, abeta) / math.sqrt(area) * 100
    assert spice.figure(found, f"{prefix}_sigma_pct") == pytest.approx(expected, rel=0.15)
    if prefix == "ms":
        assert spice.figure(found, "ms_sigma_pct_pooled") == pytest.approx(expected, rel=0.05)


def bench_at(folder, corner, temp, vdd):
    body = BENCH.read_text().split("\n", 1)[1]
    log = spice.run(spice.bench(body, NETLIST, corner, temp, vdd), folder)
    unit_zero = log.split("unit 0 to outp at 0.45 V", 1)[1]
    return spice.figures("\n".join(unit_zero.splitlines()[:4]))


def test_swapper_drop_agrees_with_the_bank_bench(tmp_path):
    bench = bench_at(tmp_path, "ss", -40, 1.08)
    hand = spice.figure(handsize("swapper_drop"), "ss_m40_1v08_swapper_drop_mv")
    assert spice.figure(bench, "swapper_drop_mv") == pytest.approx(hand, rel=0.05)
    assert hand <= 10


def test_rout_agrees_with_the_bank_bench(tmp_path):
    bench = bench_at(tmp_path, "tt", 27, 1.08)
    hand = spice.figure(handsize("unit_headroom"), "tt_27_rout_mohm")
    assert spice.figure(bench, "rout_mohm") == pytest.approx(hand, rel=0.15)


# the handsize recipe fails on a bad deck output

@pytest.fixture
def project(tmp_path):
    copy = tmp_path / "project"
    copy.mkdir()
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copytree(ROOT / "sizing", copy / "sizing")
    canned = tmp_path / "canned"
    canned.mkdir()
    for deck in DECKS:
        shutil.copy(HANDSIZE / f"{deck}.out", canned / f"{deck}.out")
    stub = tmp_path / "ngspice"
    stub.write_text('#!/bin/sh\ndeck=$(basename "$2" .sp)\ncat "$CANNED/$deck.out"\nexit ${STUB_EXIT:-0}\n')
    stub.chmod(0o755)
    return copy, canned, stub


def make_handsize(project, **extra):
    copy, canned, stub = project
    env = dict(os.environ, CANNED=str(canned), **extra)
    return subprocess.run(["make", "-C", str(copy), "handsize", f"NGSPICE={stub}", f"PYTHON={sys.executable}"],
                          env=env, capture_output=True, text=True)


def test_recipe_passes_the_real_outputs(project):
    result = make_handsize(project)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("deck, before, after, says", [
    ("ms_mismatch", r"^ms_vgs = .*\n", "", "ms_vgs missing"),
    ("swapper_drop", r"^ss_m40_1v08_swapper_drop_mv = .*$", "ss_m40_1v08_swapper_drop_mv = abc",
     "ss_m40_1v08_swapper_drop_mv missing"),
    ("unit_headroom", r"\Z", "Error: no such vector\n", "ngspice error"),
])
def test_recipe_fails_on_a_bad_output(project, deck, before, after, says):
    _, canned, _ = project
    path = canned / f"{deck}.out"
    text, count = re.subn(before, after, path.read_text(), count=1, flags=re.M)
    assert count == 1
    path.write_text(text)
    result = make_handsize(project)
    assert result.returncode != 0
    assert says in result.stdout + result.stderr


def test_recipe_fails_when_ngspice_exits_non_zero(project):
    result = make_handsize(project, STUB_EXIT="1")
    assert result.returncode != 0
    assert "ngspice exited with an error" in result.stdout + result.stderr


def test_recipe_picks_up_a_new_deck(project):
    copy, canned, _ = project
    (copy / "sizing" / "extra.sp").write_text("* extra\n\n* figures: extra_ua\n\n.end\n")
    (canned / "extra.out").write_text("extra_ua = abc\n")
    result = make_handsize(project)
    assert result.returncode != 0
    assert "handsize: extra: extra_ua missing" in result.stdout


# the figure lists of the decks

def check_figures(folder, figures, output=None):
    deck = folder / "deck.sp"
    deck.write_text(f"* deck\n\n{figures}\n.end\n")
    if output is not None:
        (folder / "deck.out").write_text(output)
    result = subprocess.run([sys.executable, str(CHECKER), str(deck), str(folder / "deck.out")],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_brace_groups_expand_as_a_product():
    listed_figures = runpy.run_path(str(CHECKER))["listed_figures"]
    text = ("* figures: ms_vgs {ss_m40_1v08,tt_27_1v08,ff_85_1v32}_{swapper_drop_mv,\n"
            "* figures:   swapper_vgs}\n")
    assert listed_figures(text) == ([
        "ms_vgs",
        "ss_m40_1v08_swapper_drop_mv", "ss_m40_1v08_swapper_vgs",
        "tt_27_1v08_swapper_drop_mv", "tt_27_1v08_swapper_vgs",
        "ff_85_1v32_swapper_drop_mv", "ff_85_1v32_swapper_vgs",
    ], [])


def test_checker_passes_a_complete_output(tmp_path):
    status, said = check_figures(tmp_path, "* figures: {a,b}_ua", "a_ua = 19.9\nb_ua = -2e-3\n")
    assert status == 0, said


def test_deck_without_figures_fails(tmp_path):
    status, said = check_figures(tmp_path, "* no figure line here", "a_ua = 19.9\n")
    assert status != 0
    assert "lists no figures" in said


@pytest.mark.parametrize("figures, says", [
    ("* figures: {a,b_ua", "unclosed brace"),
    ("* figures: {a,}_ua", "empty name"),
    ("* figures: a}_ua", "closing brace"),
    ("* figures: {a,{b,c}}_ua", "nested brace"),
    ("* figures: a_ua,b_ua", "bad figure name"),
    ("* figures: a_ua a_ua", "listed twice"),
    ("* figures: a_ua\n* figures:", "names nothing"),
])
def test_garbled_figure_line_fails(tmp_path, figures, says):
    status, said = check_figures(tmp_path, figures, "a_ua = 19.9\nb_ua = 20.1\n")
    assert status != 0
    assert says in said


def test_figure_printed_as_text_fails(tmp_path):
    status, said = check_figures(tmp_path, "* figures: a_ua", "a_ua = nan\n")
    assert status != 0
    assert "a_ua missing, 'nan' is not a number" in said


def test_figure_printed_twice_fails(tmp_path):
    status, said = check_figures(tmp_path, "* figures: a_ua", "a_ua = 19.9\na_ua = 20.1\n")
    assert status != 0
    assert "a_ua printed 2 times" in said


def test_ngspice_error_in_the_output_fails(tmp_path):
    status, said = check_figures(tmp_path, "* figures: a_ua", "Error: no such vector unit\na_ua = 19.9\n")
    assert status != 0
    assert "ngspice error" in said


def test_missing_output_fails(tmp_path):
    status, said = check_figures(tmp_path, "* figures: a_ua")
    assert status != 0
    assert "cannot read" in said


# the decks carry the sizes as literal values

def deck_sizes(text, name):
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{len(lines)} lines for {name}"
    values = dict(re.findall(r"(\w+)=(\S+)", lines[0]))
    return float(values["w"].removesuffix("u")), float(values["l"].removesuffix("u")), int(values["ng"])


def test_decks_carry_the_sizes_of_the_sizes_file():
    unit = tomllib.loads((ROOT / "design" / "fbdac.sizes.toml").read_text())["unit"]
    ms, mc, swapper = unit["ms"], unit["mc"], unit["swapper"]
    cell = (ROOT / "sizing" / "unit.cir").read_text()
    assert deck_sizes(cell, "xms") == (ms["w"], ms["l"], ms["segments"] * ms["fingers"])
    assert deck_sizes(cell, "xmc") == (mc["w"], mc["l"], mc["fingers"])
    for name in ("xmp", "xmn"):
        assert deck_sizes(cell, name) == (swapper["w"], swapper["l"], swapper["fingers"])
        assert deck_sizes((ROOT / "sizing" / "swapper.cir").read_text(), name) == (
            swapper["w"], swapper["l"], swapper["fingers"])
    mismatch = (ROOT / "sizing" / "ms_mismatch.sp").read_text()
    assert re.search(rf"^\.param wms={ms['w']:g}u lms={ms['l']:g}u$", mismatch, re.M)
    assert re.search(rf"^xm .* ng={ms['segments'] * ms['fingers']}$", mismatch, re.M)


def test_deck_sizes_fail_on_a_garbled_line():
    with pytest.raises(AssertionError):
        deck_sizes("xms a b 0 0 sg13_lv_nmos w=28u l=5.75u\n", "xmc")
    with pytest.raises(KeyError):
        deck_sizes("xms a b 0 0 sg13_lv_nmos w=28u l=5.75u\n", "xms")
