import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from gotbias import bank_figures, spice
from gotbias.sizing import distribution, matching, sizes_file
from gotbias.sizing.conditions import Case

ROOT = Path(__file__).resolve().parents[1]
DECKS = {"bank": ROOT / "benches" / "bank.sp", "bank_mc": ROOT / "benches" / "bank_mc.sp"}
SIZES = ROOT / "design" / "fbdac.sizes.toml"
CONFIG = ROOT / "signoff" / "fbdac.toml"
NETLIST = ROOT / "build" / "netlist" / "fbdac_bank.spice"
CASES = ROOT / "tests" / "cases"

REPLICA = {"source": "xreplica_source", "cascode": "xreplica_cascode"}
GATES = ("d", "db", "dq", "dqb")
OUTPUTS = ("p", "n", "qp", "qn")
UNITS = 8
UNIT_AMPS = 20e-6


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


@pytest.mark.parametrize("deck", DECKS)
def test_replica_has_sizes_of_the_unit(deck):
    table = tomllib.loads(SIZES.read_text())["unit"]
    source, cascode = table["ms"], table["mc"]
    assert replica_sizes(DECKS[deck].read_text()) == {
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


# the schedule of the steps

def circuit(text):
    # the title line and the control block are the bench's own; the rest is the circuit
    body = text.split("\n", 1)[1]
    start = body.index(".control")
    end = body.index(".endc") + len(".endc")
    return body[:start], body[start:end]


def schedule(text):
    """Output index of each unit at each step, [step, unit], from the compose lines of a deck."""
    found = dict(re.findall(r"^compose (\w+) values ((?:\d )+\d)$", text, re.M))
    place = np.full((UNITS, UNITS), -1)
    for output, gate in enumerate(GATES):
        for which in ("first", "second"):
            units = [int(word) for word in found[f"{which}_{gate}"].split()]
            assert len(units) == UNITS
            for step, unit in enumerate(units):
                assert place[step, unit] == -1, f"unit {unit} twice at step {step}"
                place[step, unit] = output
    return place


def table(text):
    """The same, from the table of steps in the deck's comments."""
    rows = re.findall(r"^\* (\d)     (\d) (\d)    (\d) (\d)    (\d) (\d)    (\d) (\d)$", text, re.M)
    assert len(rows) == UNITS
    place = np.full((UNITS, UNITS), -1)
    for row in rows:
        step, *units = (int(word) for word in row)
        for index, unit in enumerate(units):
            place[step, unit] = index // 2
    return place


def starting_gates(text):
    # units whose gate source is at the supply in the netlist, by output
    netlist, _ = circuit(text)
    place = np.full(UNITS, -1)
    for gate, unit in re.findall(r"^v(d|db|dq|dqb)(\d) \S+ 0 \{vdd\}$", netlist, re.M):
        assert place[int(unit)] == -1
        place[int(unit)] = GATES.index(gate)
    return place


@pytest.mark.parametrize("deck", DECKS)
def test_every_unit_is_on_every_output_twice(deck):
    place = schedule(DECKS[deck].read_text())
    assert np.all(place >= 0)
    for unit in range(UNITS):
        assert sorted(place[:, unit]) == [0, 0, 1, 1, 2, 2, 3, 3]
    for output in range(len(OUTPUTS)):
        assert np.all((place == output).sum(axis=1) == 2)
        assert np.linalg.matrix_rank((place == output).astype(float)) == UNITS


@pytest.mark.parametrize("deck", DECKS)
def test_comments_and_netlist_follow_the_schedule(deck):
    text = DECKS[deck].read_text()
    place = schedule(text)
    assert np.array_equal(table(text), place)
    assert np.array_equal(starting_gates(text), place[0])


def test_decks_differ_only_in_their_analyses():
    bank, bank_mc = (circuit(DECKS[name].read_text()) for name in ("bank", "bank_mc"))
    assert bank[0] == bank_mc[0]
    search = "* one row of bank_steps.txt"
    assert bank[1][: bank[1].index(search)] == bank_mc[1][: bank_mc[1].index(search)]


def test_even_cycle_does_not_give_the_units():
    # units paired around a ring of eight, which adds up to the same sums for +a, -a, +a, ...
    place = np.full((UNITS, UNITS), 1)
    for step in range(UNITS):
        place[step, step] = 0
        place[step, (step + 1) % UNITS] = 0
    with pytest.raises(bank_figures.BankError, match="do not give"):
        bank_figures.solve(place, np.ones(UNITS), 0)


# figures from a steps file built from known currents

PLACE = schedule(DECKS["bank"].read_text())
VOUTS = (0.45, 0.75)


def hand_steps(currents, conductances=None, drains=None, supply=1.08):
    """Columns of a steps file built from given unit currents [vout, output, unit] in A."""
    rows = {name: [] for name in bank_figures.columns()}
    if conductances is not None:
        rows.update({name: [] for name in bank_figures.conductance_columns()})
    for index, vout in enumerate(VOUTS):
        for step in range(UNITS):
            rows["v(held)"].append(vout)
            for output, gate in enumerate(GATES):
                for unit in range(UNITS):
                    rows[f"v({gate}{unit})"].append(supply if PLACE[step, unit] == output else 0.0)
            for output, name in enumerate(OUTPUTS):
                on = PLACE[step] == output
                rows[f"i(vout{name})"].append(-currents[index, output, on].sum())
                rows[f"v(out{name})"].append(vout)
                if conductances is not None:
                    rows[f"conductance_{name}"].append(conductances[index, output, on].sum())
            for unit in range(UNITS):
                drain = vout - 0.004 if drains is None else drains[index, unit]
                rows[f"v(xdut.x{unit}.c)"].append(drain)
    return {name: np.array(values) for name, values in rows.items()}


def spread_currents(high, low):
    currents = np.full((2, 4, UNITS), UNIT_AMPS)
    currents[:, :, high] *= 1.01
    currents[:, :, low] *= 0.99
    return currents


def by_name(found, name):
    return {where: value for figure, where, value in found if figure == name}


def test_units_are_solved_from_the_sums():
    rng = np.random.default_rng(5)
    currents = UNIT_AMPS * (1 + 0.01 * rng.standard_normal((2, 4, UNITS)))
    conductances = 3e-7 * (1 + 0.1 * rng.standard_normal((2, 4, UNITS)))
    found = bank_figures.figures(hand_steps(currents, conductances))
    printed = by_name(found, "unit_current_ua")
    rout = by_name(found, "rout_mohm")
    assert len(printed) == len(rout) == 64
    for index, vout in enumerate(VOUTS):
        for output, name in enumerate(OUTPUTS):
            for unit in range(UNITS):
                where = f"unit {unit} to out{name} at {vout:g} V"
                assert printed[where] == pytest.approx(currents[index, output, unit] * 1e6, rel=1e-12)
                assert rout[where] == pytest.approx(1e-6 / conductances[index, output, unit], rel=1e-12)


@pytest.mark.parametrize("high, low", [(2, 5), (5, 2)])
def test_spread_takes_greatest_less_least_in_either_order(high, low):
    found = bank_figures.figures(hand_steps(spread_currents(high, low)))
    spreads = by_name(found, "spread_pct")
    assert len(spreads) == 8
    for spread in spreads.values():
        assert spread == pytest.approx(2.0, rel=1e-9)

    # two units 1 % off the mean of the eight in each of 8 groups, 7 degrees of freedom a group
    own = by_name(found, "own_sigma_pct")
    assert list(own.values()) == [pytest.approx(math.sqrt(2 * 0.01 ** 2 / 7) * 100, rel=1e-9)]


def test_drop_is_output_less_cascode_drain_at_the_low_voltage_only():
    drains = np.array([[0.45 - 0.001 * (unit + 1) for unit in range(UNITS)],
                       [0.75 - 0.001 for _ in range(UNITS)]])
    found = bank_figures.figures(hand_steps(np.full((2, 4, UNITS), UNIT_AMPS), drains=drains))
    drops = [(where, value) for name, where, value in found if name == "swapper_drop_mv"]
    assert len(drops) == 64
    assert all(" at 0.45 V, step " in where for where, _ in drops)
    for where, value in drops:
        unit = int(re.match(r"unit (\d)", where).group(1))
        assert value == pytest.approx(unit + 1, rel=1e-9)


def test_without_conductances_no_rout_is_printed():
    found = bank_figures.figures(hand_steps(np.full((2, 4, UNITS), UNIT_AMPS)))
    assert not by_name(found, "rout_mohm")
    assert len(by_name(found, "unit_current_ua")) == 64


def write_steps(path, steps):
    names = list(steps)
    lines = [" ".join(["scale"] + names)]
    for row in range(len(steps[names[0]])):
        lines.append(" ".join(["0"] + [f"{steps[name][row]:.10e}" for name in names]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_file_is_read_back(tmp_path, capsys):
    steps = hand_steps(spread_currents(1, 6), np.full((2, 4, UNITS), 3e-7))
    file = write_steps(tmp_path / "bank_steps.txt", steps)
    read = bank_figures.read_steps(file)
    assert set(read) == set(steps)
    assert bank_figures.main([str(file)]) == 0
    printed = capsys.readouterr().out
    assert printed.count("unit_current_ua = ") == 64 and printed.count("rout_mohm = ") == 64
    assert "unit 1 to outqn at 0.75 V\nunit_current_ua = 20.2\n" in printed


def garbled(text):
    lines = text.splitlines(keepends=True)
    return [
        "",
        text.replace("v(outqp)", "v(outqq)", 1),
        text.replace(" i(voutp) i(voutn)", " i(voutn) i(voutp)", 1),
        "".join(lines[:-1]),
        "".join(lines + lines[-1:]),
        lines[0] + lines[1].rsplit(" ", 1)[0] + "\n" + "".join(lines[2:]),
        lines[0] + lines[1].replace(" 4.5000000000e-01", " forty", 1) + "".join(lines[2:]),
        lines[0] + lines[1].replace(" 4.5000000000e-01", " nan", 1) + "".join(lines[2:]),
    ]


@pytest.mark.parametrize("case", range(8))
def test_missing_or_garbled_steps_fail(tmp_path, case):
    good = write_steps(tmp_path / "good.txt", hand_steps(np.full((2, 4, UNITS), UNIT_AMPS)))
    text = garbled(good.read_text())[case]
    assert text != good.read_text()
    bad = tmp_path / "bank_steps.txt"
    bad.write_text(text)
    with pytest.raises(bank_figures.BankError):
        bank_figures.figures(bank_figures.read_steps(bad))
    assert bank_figures.main([str(bad)]) == 1


def test_missing_steps_file_fails(tmp_path, monkeypatch):
    with pytest.raises(bank_figures.BankError, match="missing"):
        bank_figures.read_steps(tmp_path / "bank_steps.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bank_figures.main([]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert bank_figures.main([]) == 2


@pytest.mark.parametrize("change", ["two outputs", "no output", "one voltage"])
def test_placement_and_voltages_are_checked(change):
    steps = hand_steps(np.full((2, 4, UNITS), UNIT_AMPS))
    if change == "two outputs":
        steps["v(dq3)"][4] = 1.08
    elif change == "no output":
        steps["v(d0)"][0] = 0.0
    else:
        steps["v(held)"][:] = 0.45
    with pytest.raises(bank_figures.BankError):
        bank_figures.figures(steps)


# bench runs on the schematic netlist

def run_deck(folder, netlist, body, vdd=1.08, seed=None):
    log = spice.run(spice.bench(body, netlist, "tt", 27, vdd, seed=seed), folder)
    warnings = [line for line in log.splitlines() if re.search(r"warning", line, re.I)]
    assert not warnings, log[-3000:]
    return log


def deck_figures(folder, netlist, deck, **options):
    run_deck(folder, netlist, "".join(circuit(DECKS[deck].read_text())), **options)
    return bank_figures.figures(bank_figures.read_steps(folder / bank_figures.STEPS_FILE))


def biased(block):
    # the bench's own bias search runs first, so every block sees the replica's vbn
    _, control = circuit(DECKS["bank"].read_text())
    prefix = control[: control.index("* one row of bank_steps.txt")]
    return prefix + block


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    return deck_figures(tmp_path_factory.mktemp("bank"), NETLIST, "bank")


def test_bench_prints_every_figure(schematic_run):
    counts = {name: len(by_name(schematic_run, name)) for name in
              ("unit_current_ua", "rout_mohm", "swapper_drop_mv", "spread_pct", "own_sigma_pct")}
    assert counts == {"unit_current_ua": 64, "rout_mohm": 64, "swapper_drop_mv": 64,
                      "spread_pct": 8, "own_sigma_pct": 1}


def test_each_unit_carries_the_replica_current(schematic_run):
    # same devices and gate voltages as the replica, drain 0.15 V off its 0.6 V
    currents = by_name(schematic_run, "unit_current_ua")
    far = {where: value for where, value in currents.items()
           if abs(value - UNIT_AMPS * 1e6) > 0.02 * UNIT_AMPS * 1e6}
    assert not far


ALL_TO_POSITIVE = """let supply = @vsup[dc]
save i(voutp)
foreach gate d db dq dqb
  foreach unit 0 1 2 3 4 5 6 7
    alter v$gate$unit dc = 0
  end
end
foreach unit 0 1 2 3 4 5 6 7
  alter vd$unit dc = supply
end
foreach vout 0.45 0.75
  alter vout dc = $vout
  op
  let total = -i(voutp)*1e6
  echo all units to outp at $vout V draw $&total uA
  destroy all
end
.endc
"""


def test_units_add_up_to_the_whole_bank(tmp_path, schematic_run):
    netlist, _ = circuit(DECKS["bank"].read_text())
    log = run_deck(tmp_path, NETLIST, netlist + biased(ALL_TO_POSITIVE))
    totals = {float(vout): float(total) for vout, total in
              re.findall(r"all units to outp at (\S+) V draw (\S+) uA", log)}
    assert set(totals) == set(VOUTS)

    currents = by_name(schematic_run, "unit_current_ua")
    for vout, total in totals.items():
        parts = [currents[f"unit {unit} to outp at {vout:g} V"] for unit in range(UNITS)]
        assert sum(parts) == pytest.approx(total, rel=1e-4)


UNIT_ZERO_ALONE = """let supply = @vsup[dc]
foreach gate d db dq dqb
  foreach unit 0 1 2 3 4 5 6 7
    alter v$gate$unit dc = 0
  end
end
alter vd0 dc = supply
alter vdb1 dc = supply
alter vdb2 dc = supply
alter vdq3 dc = supply
alter vdq4 dc = supply
alter vdqb5 dc = supply
alter vdqb6 dc = supply
alter vdqb7 dc = supply
alter vout dc = 0.45
save all
tf i(voutp) vout
let resistance = 1/abs(transfer_function)/1e6
echo transfer-function rout $&resistance Mohm
.endc
"""


def test_rout_agrees_with_a_transfer_function(tmp_path, schematic_run):
    # unit 0 alone on OUTP and the other seven on the other outputs, all four outputs moved by vout
    netlist, _ = circuit(DECKS["bank"].read_text())
    log = run_deck(tmp_path, NETLIST, netlist + biased(UNIT_ZERO_ALONE))
    transfer = float(re.search(r"transfer-function rout (\S+) Mohm", log).group(1))
    small_signal = by_name(schematic_run, "rout_mohm")["unit 0 to outp at 0.45 V"]
    print(f"rout of unit 0 at 0.45 V: bench {small_signal:.5g} Mohm, tf {transfer:.5g} Mohm")
    assert small_signal == pytest.approx(transfer, rel=0.01)


def test_klu_agrees_with_the_default_solver(tmp_path, schematic_run):
    netlist, control = circuit(DECKS["bank"].read_text())
    assert "option klu" in control
    run_deck(tmp_path, NETLIST, netlist + control.replace("option klu\n", ""))
    default = bank_figures.figures(bank_figures.read_steps(tmp_path / bank_figures.STEPS_FILE))
    assert len(default) == len(schematic_run)
    for (name, where, value), (other_name, other_where, other) in zip(schematic_run, default):
        assert (name, where) == (other_name, other_where)
        assert value == pytest.approx(other, rel=1e-4, abs=1e-6)


def test_lean_deck_agrees_with_the_bench(tmp_path, schematic_run):
    lean = deck_figures(tmp_path, NETLIST, "bank_mc")
    assert not by_name(lean, "rout_mohm")
    full = {(name, where): value for name, where, value in schematic_run if name != "rout_mohm"}
    assert len(lean) == len(full)
    for name, where, value in lean:
        assert value == pytest.approx(full[name, where], rel=1e-5, abs=1e-5)


# miswired and uneven banks

def row_limits():
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    return rows["bank_unit_current"], rows["bank_spread"]


@pytest.mark.parametrize("case", ["bank_q_gate_on_d.spice", "bank_q_drain_on_outp.spice"])
def test_miswired_swapper_fails_the_rows(tmp_path, case):
    current, spread = row_limits()
    found = deck_figures(tmp_path, CASES / case, "bank_mc")
    currents = by_name(found, "unit_current_ua").values()
    outside = [value for value in currents if not current["min"] <= value <= current["max"]]
    wide = [value for value in by_name(found, "spread_pct").values() if value > spread["max"]]
    assert outside and wide


@pytest.mark.parametrize("case, wide, narrow", [
    ("bank_spread_high_first.spice", 1, 6),
    ("bank_spread_low_first.spice", 6, 1),
])
def test_spread_and_drop_follow_each_unit(tmp_path, case, wide, narrow):
    found = deck_figures(tmp_path, CASES / case, "bank_mc")
    currents = by_name(found, "unit_current_ua")
    drops = by_name(found, "swapper_drop_mv")
    spreads = by_name(found, "spread_pct")
    assert len(spreads) == 8
    squares = 0
    for where, spread in spreads.items():
        output, vout = re.match(r"eight units to out(\w+) at (\S+) V$", where).groups()
        group = {unit: currents[f"unit {unit} to out{output} at {vout} V"] for unit in range(UNITS)}
        assert max(group, key=group.get) == wide and min(group, key=group.get) == narrow
        mean = sum(group.values()) / UNITS
        assert spread == pytest.approx((group[wide] - group[narrow]) / mean * 100, rel=1e-6)
        assert spread > 3
        squares += sum((value / mean - 1) ** 2 for value in group.values())

        # the swapper in triode drops in proportion to its unit's current
        if vout == "0.45":
            def drop(unit):
                return [value for at, value in drops.items() if at.startswith(f"unit {unit} to out{output} ")]
            assert min(drop(wide)) > max(drop(narrow))

    # own sigma from the printed currents, and by hand from the spreads: with one unit high, one
    # low and six on the mean, the squares of a group add up to spread^2/2
    own = by_name(found, "own_sigma_pct")
    assert list(own.values()) == [pytest.approx((squares / 56) ** 0.5 * 100, rel=1e-6)]
    by_hand = (sum((spread / 100) ** 2 / 2 for spread in spreads.values()) / 56) ** 0.5 * 100
    assert list(own.values()) == [pytest.approx(by_hand, rel=0.02)]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        run_deck(tmp_path, tmp_path / "fbdac_bank.spice", "".join(circuit(DECKS["bank"].read_text())))


def test_empty_netlist_fails(tmp_path):
    empty = tmp_path / "fbdac_bank.spice"
    empty.write_text("* no cells\n")
    with pytest.raises(spice.SpiceError):
        run_deck(tmp_path, empty, "".join(circuit(DECKS["bank"].read_text())))


# own sigma under mismatch against the engine

SEEDS = range(1, 17)


def own_sigma(folder, seed):
    found = deck_figures(folder, NETLIST, "bank_mc", seed=seed)
    return by_name(found, "own_sigma_pct")["eight units over their mean on all four outputs at both voltages"]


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
