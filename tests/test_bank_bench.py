import re
import tomllib
from pathlib import Path

import pytest

from gotbias import spice
from gotbias.sizing import distribution, matching, sizes_file
from gotbias.sizing.conditions import Case

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bank.sp"
SIZES = ROOT / "design" / "fbdac.sizes.toml"
NETLIST = ROOT / "build" / "netlist" / "fbdac_bank.spice"
CASES = ROOT / "tests" / "cases"

REPLICA = {"source": "xreplica_source", "cascode": "xreplica_cascode"}
FIGURES = ("unit_current_ua", "rout_mohm", "swapper_drop_mv", "spread_pct", "own_sigma_pct")
UNIT_AMPS = 20e-6
STRAY_AMPS = 1e-9

# outputs (by their suffix after "out") and gate prefixes of each path
OUTPUTS = {0: ("p", "n"), 1: ("qp", "qn")}
GATES = {0: ("d", "db"), 1: ("dq", "dqb")}


# replica sizes

def replica_sizes(text):
    sizes = {}
    for role, name in REPLICA.items():
        lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
        assert len(lines) == 1, f"{len(lines)} lines for {name} in the bench"
        values = dict(re.findall(r"(\w+)=(\S+)", lines[0]))
        try:
            sizes[role] = (float(values["w"].removesuffix("u")),
                           float(values["l"].removesuffix("u")),
                           int(values["ng"]), int(values["m"]))
        except (KeyError, ValueError) as error:
            raise AssertionError(f"unreadable size on {lines[0]!r}: {error}") from None
    return sizes


def test_replica_has_sizes_of_the_unit():
    table = tomllib.loads(SIZES.read_text())["unit"]
    source, cascode = table["ms"], table["mc"]
    assert replica_sizes(BENCH.read_text()) == {
        "source": (source["w"], source["l"], source["segments"] * source["fingers"], 1),
        "cascode": (cascode["w"], cascode["l"], cascode["fingers"], 1),
    }


@pytest.mark.parametrize("text", [
    "xreplica_source a b 0 0 sg13_lv_nmos w=28u l=5.75u ng=4 m=1\n",
    "xreplica_source a b 0 0 sg13_lv_nmos w=28u l=5.75u ng=4 m=1\n"
    "xreplica_cascode c d a 0 sg13_lv_nmos w=twenty l=1u ng=2 m=1\n",
    "xreplica_source a b 0 0 sg13_lv_nmos w=28u l=5.75u ng=4 m=1\n"
    "xreplica_cascode c d a 0 sg13_lv_nmos w=25u l=1u m=1\n",
])
def test_missing_or_garbled_replica_fails(text):
    with pytest.raises(AssertionError):
        replica_sizes(text)


# bench runs

def circuit(text):
    # the title line and the control block are the bench's own; the rest is the circuit
    body = text.split("\n", 1)[1]
    start = body.index(".control")
    end = body.index(".endc") + len(".endc")
    return body[:start], body[start:end]


def biased(block):
    # the bench's own bias search runs first, so every block sees the replica's vbn
    _, control = circuit(BENCH.read_text())
    prefix = control[: control.index("* bank biased from the replica")]
    return prefix + block.removeprefix(".control\nset num_threads=1\n")


def run_deck(folder, netlist, body, path=0):
    # the path goes after the bench's own default, as signoff writes it, so that it wins
    params = {} if path is None else {"path": path}
    log = spice.run(spice.bench(body, netlist, params=params), folder)
    warnings = [line for line in log.splitlines() if re.search(r"warning", line, re.I)]
    assert not warnings, log[-3000:]
    return log


def figures(log):
    # every figure follows a line naming its unit or its side
    runs, where = [], None
    for line in log.splitlines():
        found = re.match(r"unit (\d) to out(q?[pn]) at (\S+) V$", line)
        found = found or re.match(r"eight units to out(q?[pn]) at (\S+) V$", line)
        found = found or re.match(r"eight units over (their mean) on both sides at 0.45 and 0.75 V$",
                                  line)
        if found:
            where = tuple(int(x) if x.isdigit() else x for x in found.groups())
            continue
        # ngspice's own lines carry ' = ' after words with spaces between them
        named = re.match(r"(\w+) = (.*)$", line)
        if named:
            name, value = named.groups()
            assert name in FIGURES and where, f"unexpected figure line {line!r}"
            runs.append((name, where, float(value)))
    return runs


def by_name(runs, name):
    return {where: value for figure, where, value in runs if figure == name}


@pytest.fixture(scope="module", params=[0, 1], ids=["path0", "path1"])
def schematic_run(request, tmp_path_factory):
    log = run_deck(tmp_path_factory.mktemp("bank"), NETLIST, "".join(circuit(BENCH.read_text())),
                   request.param)
    return request.param, figures(log)


def test_bench_prints_every_figure(schematic_run):
    path, runs = schematic_run
    counts = {name: len(by_name(runs, name)) for name in FIGURES}
    assert counts == {"unit_current_ua": 32, "rout_mohm": 32, "swapper_drop_mv": 16,
                      "spread_pct": 4, "own_sigma_pct": 1}
    assert {where[-2] for name, where, _ in runs if name != "own_sigma_pct"} == set(OUTPUTS[path])


def test_bench_defaults_to_the_first_path(tmp_path):
    log = run_deck(tmp_path, NETLIST, "".join(circuit(BENCH.read_text())), path=None)
    assert "unit 0 to outp at 0.45 V" in log.splitlines()
    assert {where[-2] for name, where, _ in figures(log) if name != "own_sigma_pct"} == {"p", "n"}


@pytest.mark.parametrize("path", ["2", "0.5"])
def test_path_other_than_0_or_1_fails(tmp_path, path):
    with pytest.raises(spice.SpiceError):
        run_deck(tmp_path, NETLIST, "".join(circuit(BENCH.read_text())), path)


def test_each_unit_carries_the_replica_current(schematic_run):
    # same devices and gate voltages as the replica, drain 0.15 V off its 0.6 V
    _, runs = schematic_run
    currents = by_name(runs, "unit_current_ua")
    assert len(currents) == 32
    far = {where: value for where, value in currents.items()
           if abs(value - UNIT_AMPS * 1e6) > 0.02 * UNIT_AMPS * 1e6}
    assert not far


def all_to_positive(path):
    gate, gate_bar = GATES[path]
    positive = OUTPUTS[path][0]
    return f""".control
set num_threads=1
let supply = @vsup[dc]
foreach j 0 1 2 3 4 5 6 7
  alter v{gate}$j dc = supply
  alter v{gate_bar}$j dc = 0
end
foreach vout 0.45 0.75
  alter vout dc = $vout
  op
  let total = -i(vout{positive})*1e6
  echo all units to out{positive} at $vout V draw $&total uA
  destroy all
end
.endc
"""


def test_units_add_up_to_the_whole_bank(tmp_path, schematic_run):
    path, runs = schematic_run
    positive = OUTPUTS[path][0]
    netlist, _ = circuit(BENCH.read_text())
    log = run_deck(tmp_path, NETLIST, netlist + biased(all_to_positive(path)), path)
    totals = {float(vout): float(total) for vout, total in
              re.findall(rf"all units to out{positive} at (\S+) V draw (\S+) uA", log)}
    assert set(totals) == {0.45, 0.75}

    currents = by_name(runs, "unit_current_ua")
    for vout, total in totals.items():
        parts = [value for (unit, output, at), value in currents.items()
                 if output == positive and float(at) == vout]
        assert len(parts) == 8
        assert sum(parts) == pytest.approx(total, rel=1e-3)


def test_small_signal_rout_agrees_with_a_tight_step(tmp_path, schematic_run):
    path, runs = schematic_run
    gate, gate_bar = GATES[path]
    positive = OUTPUTS[path][0]
    netlist, _ = circuit(BENCH.read_text())
    unit_zero_to_positive = f""".control
set num_threads=1
let supply = @vsup[dc]
foreach j 1 2 3 4 5 6 7
  alter v{gate}$j dc = 0
  alter v{gate_bar}$j dc = supply
end
alter v{gate}0 dc = supply
alter v{gate_bar}0 dc = 0
option reltol=1e-6 abstol=1e-15
dc vout 0.445 0.455 0.005
let current = -i(vout{positive})
let resistance = 0.01/(current[2] - current[0])/1e6
echo stepped rout $&resistance Mohm
.endc
"""
    log = run_deck(tmp_path, NETLIST, netlist + biased(unit_zero_to_positive), path)
    stepped = float(re.search(r"stepped rout (\S+) Mohm", log).group(1))
    small_signal = by_name(runs, "rout_mohm")[(0, positive, "0.45")]
    print(f"rout of unit 0 at 0.45 V: small-signal {small_signal:.4g} Mohm, tight step {stepped:.4g} Mohm")
    assert small_signal == pytest.approx(stepped, rel=0.1)


def test_klu_agrees_with_the_default_solver(tmp_path, schematic_run):
    path, runs = schematic_run
    netlist, control = circuit(BENCH.read_text())
    assert "option klu" in control
    default = figures(run_deck(tmp_path, NETLIST, netlist + control.replace("option klu\n", ""),
                               path))
    assert len(default) == len(runs)
    for (name, where, value), (other_name, other_where, other) in zip(runs, default):
        assert (name, where) == (other_name, other_where)
        assert value == pytest.approx(other, rel=1e-4, abs=1e-6)


# current into the outputs of the path that is off, where six units are parked on the n output

PROBE_AFTER = "      let current = -i(v$output$side)\n"
PROBE = """      let drawn_outp = i(voutp)
      let drawn_outn = i(voutn)
      let drawn_outqp = i(voutqp)
      let drawn_outqn = i(voutqn)
      echo drawn outp $&drawn_outp outn $&drawn_outn outqp $&drawn_outqp outqn $&drawn_outqn
"""


def probed(text):
    # every output's current at each operating point of the bench, printed beside its own figures
    assert text.count(PROBE_AFTER) == 1, "the bench's current line has changed"
    return text.replace(PROBE_AFTER, PROBE_AFTER + PROBE)


def drawn(log):
    rows = []
    for line in log.splitlines():
        if not line.startswith("drawn "):
            continue
        words = line.split()
        names, values = words[1::2], words[2::2]
        assert names == ["outp", "outn", "outqp", "outqn"], f"garbled line {line!r}"
        try:
            rows.append({name.removeprefix("out"): float(value)
                         for name, value in zip(names, values)})
        except ValueError:
            raise AssertionError(f"garbled line {line!r}") from None
    assert len(rows) == 32, f"{len(rows)} lines of drawn currents, not 32"
    return rows


def stray(rows, path):
    # greatest current into the p output of the other path, which no unit is steered to
    idle = OUTPUTS[1 - path][0]
    return max(abs(row[idle]) for row in rows)


def run_probed(folder, netlist, path):
    return drawn(run_deck(folder, netlist, "".join(circuit(probed(BENCH.read_text()))), path))


@pytest.mark.parametrize("path", [0, 1])
def test_no_current_reaches_the_other_path(tmp_path, path):
    rows = run_probed(tmp_path, NETLIST, path)
    assert stray(rows, path) < STRAY_AMPS

    # one unit on each output of the path, the other six parked
    for row in rows:
        for name in OUTPUTS[path]:
            assert -row[name] == pytest.approx(UNIT_AMPS, rel=0.02)
        assert -row[OUTPUTS[1 - path][1]] == pytest.approx(6 * UNIT_AMPS, rel=0.02)


@pytest.mark.parametrize("case, path", [
    ("bank_q_gate_on_d.spice", 0),
    ("bank_q_drain_on_outp.spice", 1),
])
def test_stray_current_is_caught(tmp_path, case, path):
    rows = run_probed(tmp_path, CASES / case, path)
    assert stray(rows, path) > 100 * STRAY_AMPS


def drawn_text(path, stray_row=0, first=0.0, second=0.0):
    # 32 lines, with the given currents added to the other path's outputs on one of them
    lines = []
    for row in range(32):
        idle = (first, -1.2e-4 + second) if row == stray_row else (0.0, -1.2e-4)
        own = (-2e-5, -2e-5)
        values = own + idle if path == 0 else idle + own
        lines.append("drawn outp {:g} outn {:g} outqp {:g} outqn {:g}\n".format(*values))
    return "".join(lines)


@pytest.mark.parametrize("path", [0, 1])
@pytest.mark.parametrize("stray_row", [0, 31])
@pytest.mark.parametrize("first, second, passes", [
    (0.9e-9, 0.0, True),
    (-0.9e-9, 5e-6, True),
    (1.1e-9, 0.0, False),
    (-1.1e-9, 0.0, False),
    (1.1e-9, -5e-6, False),
])
def test_stray_limit(path, stray_row, first, second, passes):
    rows = drawn(drawn_text(path, stray_row, first, second))
    assert (stray(rows, path) < STRAY_AMPS) == passes


@pytest.mark.parametrize("text", [
    "".join(drawn_text(0).splitlines(keepends=True)[:31]),
    drawn_text(0).replace("outqn -0.00012\n", "outqn abc\n", 1),
    drawn_text(0).replace("outqp 0 outqn -0.00012\n", "outqn -0.00012 outqp 0\n", 1),
    drawn_text(0).replace(" outqn -0.00012\n", "\n", 1),
])
def test_missing_or_garbled_drawn_currents_fail(text):
    assert text != drawn_text(0)
    with pytest.raises(AssertionError):
        drawn(text)


def test_probe_needs_the_sweep_line():
    with pytest.raises(AssertionError):
        probed(BENCH.read_text().replace(PROBE_AFTER, "      let current = -i(voutp)\n"))


# spread

@pytest.mark.parametrize("path", [0, 1])
@pytest.mark.parametrize("case, wide, narrow", [
    ("bank_spread_high_first.spice", 1, 6),
    ("bank_spread_low_first.spice", 6, 1),
])
def test_spread_and_drop_follow_each_unit(tmp_path, case, wide, narrow, path):
    runs = figures(run_deck(tmp_path, CASES / case, "".join(circuit(BENCH.read_text())), path))
    currents = by_name(runs, "unit_current_ua")
    drops = by_name(runs, "swapper_drop_mv")
    spreads = by_name(runs, "spread_pct")
    assert len(spreads) == 4
    assert {output for output, _ in spreads} == set(OUTPUTS[path])
    for (output, vout), spread in spreads.items():
        group = {unit: value for (unit, at_output, at), value in currents.items()
                 if at_output == output and at == vout}
        assert max(group, key=group.get) == wide and min(group, key=group.get) == narrow
        expected = (group[wide] - group[narrow]) / (sum(group.values()) / 8) * 100
        assert spread == pytest.approx(expected, rel=1e-3)
        assert spread > 3

        # the swapper in triode drops in proportion to its unit's current
        if vout == "0.45":
            assert drops[(wide, output, vout)] > drops[(narrow, output, vout)]

    # own sigma from the printed currents, and by hand from the spreads: with one unit a high
    # and one a low and six on the mean, the squares of a group add up to spread^2/2
    squares = 0
    for (output, vout) in spreads:
        group = [value for (unit, at_output, at), value in currents.items()
                 if at_output == output and at == vout]
        mean = sum(group) / 8
        squares += sum((value / mean - 1) ** 2 for value in group)
    own = by_name(runs, "own_sigma_pct")[("their mean",)]
    assert own == pytest.approx((squares / 28) ** 0.5 * 100, rel=1e-3)
    by_hand = (sum((spread / 100) ** 2 / 2 for spread in spreads.values()) / 28) ** 0.5 * 100
    assert own == pytest.approx(by_hand, rel=0.02)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        run_deck(tmp_path, tmp_path / "fbdac_bank.spice", "".join(circuit(BENCH.read_text())))


def test_empty_netlist_fails(tmp_path):
    empty = tmp_path / "fbdac_bank.spice"
    empty.write_text("* no cells\n")
    with pytest.raises(spice.SpiceError):
        run_deck(tmp_path, empty, "".join(circuit(BENCH.read_text())))


# own sigma under mismatch against the engine

SEEDS = range(1, 17)


def own_sigma(folder, seed):
    body = "".join(circuit(BENCH.read_text()))
    deck = spice.bench(body, NETLIST, "tt", 27, 1.08, params={"path": 0}, seed=seed)
    return spice.figure(spice.figures(spice.run(deck, folder)), "own_sigma_pct")


def test_own_sigma_agrees_with_the_engine(tmp_path):
    # the sample standard deviation of eight units reads about 0.965 of the unit's own sigma,
    # which the engine gives from the sensitivities of the unit's own devices at its operating point
    samples = [own_sigma(tmp_path / f"seed{seed}", seed) for seed in SEEDS]

    design = sizes_file.read(SIZES)
    point = distribution.chain_at(design, Case("tt", 27, 1.08, 0.6))
    engine = float(matching.chain_spread(design, [point]).sigma_pct("own")[0])
    mean = sum(samples) / len(samples)
    print(f"own sigma {mean:.4g} % from {len(samples)} samples, engine {engine:.4g} % x 0.965")
    assert mean == pytest.approx(0.965 * engine, rel=0.2)

    # fixed seeds repeat their draw, and different seeds differ
    assert own_sigma(tmp_path / "again", SEEDS[0]) == samples[0]
    assert len(set(samples)) == len(samples)


def test_seed_selects_the_mismatch_models():
    plain = spice.bench("", NETLIST, "ss")
    drawn = spice.bench("", NETLIST, "ss", seed=7)
    assert re.search(r"^\.lib \S+ mos_ss$", plain, re.M) and "seed" not in plain
    assert re.search(r"^\.lib \S+ mos_ss_mismatch$", drawn, re.M)
    assert re.search(r"^\.option seed=7$", drawn, re.M)


@pytest.mark.parametrize("seed", [0, -3, "1", 1.5, True])
def test_bad_seed_fails(seed):
    with pytest.raises(spice.SpiceError, match="seed"):
        spice.bench("", NETLIST, seed=seed)
