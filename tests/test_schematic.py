import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gotbias import schematic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "fbdac.sizes.toml"
UNIT = ROOT / "xschem" / "fbdac_unit.sch"

BANK_PORTS = ("OUTP OUTN OUTQP OUTQN D0 D1 D2 D3 D4 D5 D6 D7 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 "
              "DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQB0 DQB1 DQB2 DQB3 DQB4 DQB5 DQB6 DQB7 "
              "VBN VBC VSS").split()
UNIT_PORTS = "OUTP OUTN OUTQP OUTQN D DB DQ DQB VBN VBC VSS".split()
UNIT_PINS = {
    "XMS": "S VBN VSS VSS",
    "XMC": "C VBC S VSS",
    "XMP": "OUTP D C VSS",
    "XMN": "OUTN DB C VSS",
    "XMQP": "OUTQP DQ C VSS",
    "XMQN": "OUTQN DQB C VSS",
}


def device_lines(text):
    lines = text.splitlines()
    devices = {}
    name = None
    for index, line in enumerate(lines):
        if line.startswith("C {sg13g2_pr/sg13_lv_nmos.sym}"):
            name = re.search(r"\{name=(\S+)", line).group(1)
            devices[name] = {}
        elif name and line.startswith("}"):
            name = None
        elif name:
            key, _, value = line.partition("=")
            devices[name][key] = (index, value)
    return devices


def expected_sizes(path):
    table = tomllib.loads(Path(path).read_text())["unit"]
    source, cascode, swapper = table["ms"], table["mc"], table["swapper"]
    swap = (swapper["w"], swapper["l"], swapper["fingers"])
    return {
        "MS": (source["w"], source["l"], source["segments"] * source["fingers"]),
        "MC": (cascode["w"], cascode["l"], cascode["fingers"]),
        "MP": swap,
        "MN": swap,
        "MQP": swap,
        "MQN": swap,
    }


def micron(text):
    assert text.endswith("u"), text
    return float(text[:-1])


# annotate

def test_committed_schematic_is_annotated(tmp_path):
    copy = tmp_path / "fbdac_unit.sch"
    shutil.copy(UNIT, copy)
    assert not schematic.annotate(SIZES, copy)
    assert copy.read_text() == UNIT.read_text()


def test_annotate_changes_only_sizes(tmp_path):
    # a size that the case shares with the sizes file would go unwritten and untested
    committed = expected_sizes(SIZES)
    for name, values in expected_sizes(CASES / "schematic_sizes_changed.toml").items():
        shared = [key for key, value, other in zip(("w", "l", "ng"), values, committed[name]) if value == other]
        assert not shared, f"schematic_sizes_changed.toml shares {', '.join(shared)} of {name} with the sizes file"

    copy = tmp_path / "fbdac_unit.sch"
    shutil.copy(UNIT, copy)
    before = copy.read_text()

    assert schematic.annotate(CASES / "schematic_sizes_changed.toml", copy)
    after = copy.read_text()

    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    changed = {index for index, (a, b) in enumerate(zip(old, new)) if a != b}
    devices = device_lines(after)
    size_lines = set()
    for name, (width, length, fingers) in expected_sizes(CASES / "schematic_sizes_changed.toml").items():
        attributes = devices[name]
        assert micron(attributes["w"][1]) == pytest.approx(width)
        assert micron(attributes["l"][1]) == pytest.approx(length)
        assert int(attributes["ng"][1]) == fingers
        assert attributes["m"][1] == "1"
        size_lines |= {attributes[key][0] for key in ("w", "l", "ng")}
    assert changed == size_lines

    assert not schematic.annotate(CASES / "schematic_sizes_changed.toml", copy)
    assert schematic.annotate(SIZES, copy)
    assert copy.read_text() == before


@pytest.mark.parametrize("case, message", [
    ("schematic_sizes_garbled.toml", "not valid TOML"),
    ("schematic_sizes_missing_key.toml", "[unit.mc] has no l"),
    ("schematic_sizes_width_off_grid.toml", "does not split into 4 fingers"),
    ("schematic_sizes_segments_off_grid.toml", "does not split into 4 fingers"),
    ("schematic_sizes_length_off_grid.toml", "off the 5 nm grid"),
    ("schematic_sizes_text_value.toml", "is not a number"),
    ("schematic_sizes_zero_fingers.toml", "must be positive"),
    ("schematic_sizes_fractional_segments.toml", "must be a whole number"),
])
def test_bad_sizes_fail(tmp_path, case, message):
    copy = tmp_path / "fbdac_unit.sch"
    shutil.copy(UNIT, copy)
    with pytest.raises(schematic.SchematicError, match=re.escape(message)):
        schematic.annotate(CASES / case, copy)
    assert copy.read_text() == UNIT.read_text()


def test_missing_sizes_file_fails(tmp_path):
    copy = tmp_path / "fbdac_unit.sch"
    shutil.copy(UNIT, copy)
    assert schematic.main(["annotate", "--sizes", str(tmp_path / "absent.toml"),
                           "--schematic", str(copy)]) == 1
    with pytest.raises(schematic.SchematicError, match="does not exist"):
        schematic.annotate(tmp_path / "absent.toml", copy)


@pytest.mark.parametrize("name", ["MP", "MQN"])
def test_missing_instance_fails(tmp_path, name):
    text = UNIT.read_text()
    assert text.count(f"{{name={name}\n") == 1
    copy = tmp_path / "fbdac_unit.sch"
    copy.write_text(text.replace(f"{{name={name}\n", "{name=M9\n"))
    before = copy.read_text()
    with pytest.raises(schematic.SchematicError, match=f"named {name}$"):
        schematic.annotate(CASES / "schematic_sizes_changed.toml", copy)
    assert copy.read_text() == before


# netlist

def subcircuits(text):
    blocks, name = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        if line.startswith(".subckt"):
            fields = line.split()
            name = fields[1]
            blocks[name] = {"ports": fields[2:], "lines": []}
        elif line.startswith(".ends"):
            name = None
        elif name and line.strip() and not line.startswith("*"):
            blocks[name]["lines"].append(line.split())
    return blocks


@pytest.fixture(scope="module")
def bank_netlist(tmp_path_factory):
    output = tmp_path_factory.mktemp("netlist") / "fbdac_bank.spice"
    schematic.netlist("fbdac_bank", output)
    return output.read_text()


def test_bank_ports_and_units(bank_netlist):
    blocks = subcircuits(bank_netlist)
    assert blocks["fbdac_bank"]["ports"] == BANK_PORTS
    units = blocks["fbdac_bank"]["lines"]
    assert len(units) == 8
    for k, fields in enumerate(units):
        assert fields == [f"X{k}", "OUTP", "OUTN", "OUTQP", "OUTQN", f"D{k}", f"DB{k}",
                          f"DQ{k}", f"DQB{k}", "VBN", "VBC", "VSS", "fbdac_unit"]


def test_unit_devices_follow_sizes(bank_netlist):
    unit = subcircuits(bank_netlist)["fbdac_unit"]
    assert unit["ports"] == UNIT_PORTS
    devices = {fields[0]: fields for fields in unit["lines"]}
    assert sorted(devices) == sorted(UNIT_PINS)
    assert [fields[5] for fields in unit["lines"]] == ["sg13_lv_nmos"] * 6
    for name, (width, length, fingers) in expected_sizes(SIZES).items():
        fields = devices["X" + name]
        assert " ".join(fields[1:5]) == UNIT_PINS["X" + name]
        assert fields[5] == "sg13_lv_nmos"
        parameters = dict(field.split("=") for field in fields[6:])
        assert micron(parameters["w"]) == pytest.approx(width)
        assert micron(parameters["l"]) == pytest.approx(length)
        assert int(parameters["ng"]) == fingers
        assert parameters["m"] == "1"


def test_bank_has_no_ideal_elements(bank_netlist):
    for line in bank_netlist.splitlines():
        word = line.strip().lower()
        assert not word[:1] in ("v", "i", "r", "c", "e"), line
        assert not word.startswith((".lib", ".include", ".inc ", ".control", ".param")), line
        assert "user architecture code" not in word, line


def test_unknown_cell_fails(tmp_path):
    output = tmp_path / "nocell.spice"
    output.write_text("* stale\n")
    result = subprocess.run([sys.executable, "-m", "gotbias.schematic", "netlist", "nocell",
                             str(output)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no schematic" in result.stderr
    assert not output.exists()


def test_netlist_without_pwd_in_the_environment(tmp_path, monkeypatch):
    # a shell started with env -i exports no PWD, which the kit's xschemrc reads
    monkeypatch.delenv("PWD", raising=False)
    output = schematic.netlist("fbdac_unit", tmp_path / "fbdac_unit.spice")
    assert ".subckt fbdac_unit " in output.read_text()


def test_kit_rc_without_pwd_fails_where_the_project_rc_does_not(tmp_path, monkeypatch):
    library = tmp_path / "xschem"
    shutil.copytree(ROOT / "xschem", library)
    rc = library / "xschemrc"
    rc.write_text(re.sub(r"if \{!\[info exists env\(PWD\)\]\} \{\n.*?\n\}\n", "", rc.read_text(), flags=re.S))
    assert "info exists env(PWD)" not in rc.read_text()
    monkeypatch.delenv("PWD", raising=False)
    with pytest.raises(schematic.SchematicError, match="PWD"):
        schematic.netlist("fbdac_unit", tmp_path / "fbdac_unit.spice", library)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("XSCHEM", "noxschem")
    with pytest.raises(schematic.SchematicError, match="not on PATH"):
        schematic.netlist("fbdac_unit", tmp_path / "fbdac_unit.spice")


def test_missing_unit_symbol_fails(tmp_path):
    library = tmp_path / "xschem"
    shutil.copytree(ROOT / "xschem", library)
    (library / "fbdac_unit.sym").unlink()
    output = tmp_path / "fbdac_bank.spice"
    output.write_text("* stale\n")
    with pytest.raises(schematic.SchematicError, match="not found"):
        schematic.netlist("fbdac_bank", output, library)
    assert not output.exists()


def test_symbol_pin_mismatch_fails(tmp_path):
    library = tmp_path / "xschem"
    shutil.copytree(ROOT / "xschem", library)
    symbol = library / "fbdac_unit.sym"
    symbol.write_text(symbol.read_text().replace("name=VBC dir=in", "name=VBX dir=in"))
    with pytest.raises(schematic.SchematicError, match="exited with"):
        schematic.netlist("fbdac_bank", tmp_path / "fbdac_bank.spice", library)


def test_netlist_without_subckt_fails():
    with pytest.raises(schematic.SchematicError, match="no '.subckt fbdac_bank' line"):
        schematic.check_netlist("** sch_path: fbdac_bank.sch\n**.subckt fbdac_bank OUTP\n",
                                "fbdac_bank")
    with pytest.raises(schematic.SchematicError, match="no '.subckt fbdac_bank' line"):
        schematic.check_netlist(".subckt fbdac_bank_x OUTP\n.ends\n", "fbdac_bank")
