import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gotbias import schematic
from netlists import subcircuits

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "fbdac.sizes.toml"
LIBRARY = ROOT / "xschem"
UNIT = LIBRARY / "fbdac_unit.sch"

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

REF_PORTS = "VDD VSS IREF T0 T1 T2 T3 T4 T5 T6".split()
DIST_PORTS = "VDD VSS IREF VBN VBC".split()
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")


def reference_map():
    """Instance, its [reference.NAME] section, model and nets."""
    found = {
        "P1": ("p1", "pmos", "p1d b VDD VDD"), "P1C": ("p1c", "pmos", "a vcp p1d VDD"),
        "P2": ("p2", "pmos", "p2d b VDD VDD"), "P2C": ("p2c", "pmos", "b vcp p2d VDD"),
        "N1C": ("n1c", "nmos", "a vcn a1 VSS"), "N1": ("n1", "nmos", "a1 a VSS VSS"),
        "N2C": ("n2c", "nmos", "b vcn a2 VSS"), "N2": ("n2", "nmos", "a2 a r1t VSS"),
        "PCB": ("pcb", "pmos", "vcn b VDD VDD"), "NCB": ("ncb", "nmos", "vcn vcn cbr VSS"),
        "NCP": ("ncp", "nmos", "vcp a VSS VSS"), "PCP": ("pcp", "pmos", "vcp vcp cpr VDD"),
        "PW1": ("pullup", "pmos", "w1 VSS VDD VDD"), "NS1": ("sense", "nmos", "w1 a VSS VSS"),
        "NST1": ("start", "nmos", "b w1 a VSS"),
        "Q": ("q", "pmos", "d c VDD VDD"), "MF": ("mf", "pmos", "e d c c"),
        "ND": ("nd", "nmos", "e e VSS VSS"), "NMC": ("nmc", "nmos", "d vcn dm VSS"),
        "NM": ("nm", "nmos", "dm e VSS VSS"),
        "PW2": ("pullup", "pmos", "w2 VSS VDD VDD"), "NS2": ("sense", "nmos", "w2 e VSS VSS"),
        "NST2": ("start", "nmos", "d w2 e VSS"),
        "NOP": ("nop", "nmos", "om a VSS VSS"), "NOC": ("noc", "nmos", "om e VSS VSS"),
        "NCAS": ("ncas", "nmos", "IREF rg om VSS"), "NR": ("nr", "nmos", "rg om VSS VSS"),
        "PR": ("pr", "pmos", "rg b VDD VDD"),
        "R1F": ("r1", "rppd", "r1t r1c0 VSS"), "R2F": ("r2", "rppd", "r2c7 c VSS"),
        "RCB": ("rcb", "rppd", "cbr VSS VSS"), "RCP": ("rcp", "rppd", "VDD cpr VSS"),
    }
    # r1 runs from its fixed part down to VSS and r2 from VDD down to its fixed part, the largest segment first
    for bit in range(7):
        tap = 6 - bit
        r1_low = f"r1c{tap + 1}" if bit else "VSS"
        r2_high = "VDD" if bit == 6 else f"r2c{tap}"
        found |= {
            f"R1S{bit}": (f"r1_{bit}", "rppd", f"r1c{tap} {r1_low} VSS"),
            f"SW1_{bit}": ("switch1", "nmos", f"r1c{tap} T{bit} {r1_low} VSS"),
            f"R2S{bit}": (f"r2_{bit}", "rppd", f"{r2_high} r2c{tap + 1} VSS"),
            f"SW2_{bit}": ("switch2", "pmos", f"r2c{tap + 1} TB{bit} {r2_high} VDD"),
            f"INVP{bit}": ("inverter_p", "pmos", f"TB{bit} T{bit} VDD VDD"),
            f"INVN{bit}": ("inverter_n", "nmos", f"TB{bit} T{bit} VSS VSS"),
        }
    return {name: (f"reference.{part}", kind, None, nets) for name, (part, kind, nets) in found.items()}


def distribution_map():
    """Instance, its section, model, finger count (a [mirror] key, a number, or None for the section's own)
    and nets."""
    found = {
        "PREF": ("mirror.source", "pmos", "reference_fingers", "pref IREF VDD VDD"),
        "PCREF": ("mirror.cascode", "pmos", "reference_fingers", "IREF vbpc pref VDD"),
        "PBIAS": ("mirror.bias", "pmos", None, "vbpc vbpc VDD VDD"),
        "SINK": ("mirror.sink", "nmos", None, "vbpc VBN VSS VSS"),
        "PMASTER": ("mirror.source", "pmos", "master_fingers", "pmaster IREF VDD VDD"),
        "PCMASTER": ("mirror.cascode", "pmos", "master_fingers", "dm vbpc pmaster VDD"),
        "PVBC": ("mirror.source", "pmos", "vbc_fingers", "pvbc IREF VDD VDD"),
        "PCVBC": ("mirror.cascode", "pmos", "vbc_fingers", "VBC vbpc pvbc VDD"),
        "PTAIL": ("mirror.source", "pmos", "loop_fingers", "ptail IREF VDD VDD"),
        "PCTAIL": ("mirror.cascode", "pmos", "loop_fingers", "vbt vbpc ptail VDD"),
        "PVMID": ("mirror.source", "pmos", 1, "pvmid IREF VDD VDD"),
        "PCVMID": ("mirror.cascode", "pmos", 1, "vmid vbpc pvmid VDD"),
        "MCM": ("master.mc", "nmos", None, "dm VBC sm VSS"),
        "VBCD": ("vbc.diode", "nmos", None, "VBC VBC xv VSS"),
        "VBCS": ("vbc.source", "nmos", None, "xv VBC VSS VSS"),
        "TD": ("loop.tail_diode", "nmos", None, "vbt vbt VSS VSS"),
        "TAIL": ("loop.tail", "nmos", None, "tail vbt VSS VSS"),
        "A1": ("loop.pair", "nmos", None, "a1 dm ta1 VSS"),
        "A2": ("loop.pair", "nmos", None, "a2 vmid ta2 VSS"),
        "RD1": ("loop.degeneration", "rppd", None, "ta1 tail VSS"),
        "RD2": ("loop.degeneration", "rppd", None, "ta2 tail VSS"),
        "L1": ("loop.load", "pmos", None, "a1 a1 VDD VDD"),
        "L2": ("loop.load", "pmos", None, "a2 a2 VDD VDD"),
        "O1": ("loop.load", "pmos", None, "VBN a1 VDD VDD"),
        "O2": ("loop.load", "pmos", None, "n1 a2 VDD VDD"),
        "N1": ("loop.mirror", "nmos", None, "n1 n1 VSS VSS"),
        "N2": ("loop.mirror", "nmos", None, "VBN n1 VSS VSS"),
        "CM1": ("loop.miller", "pmos", None, "mx dm mx mx"),
        "CM2": ("loop.miller", "pmos", None, "mx VBN mx mx"),
        "RM": ("loop.miller_bias", "rppd", None, "VDD mx VSS"),
        "RMID": ("vmid", "rppd", None, "vmid VSS VSS"),
        "PW3": ("reference.pullup", "pmos", None, "w3 VSS VDD VDD"),
        "NS3": ("master.ms", "nmos", 1, "w3 VBN VSS VSS"),
        "NST3": ("reference.start", "nmos", None, "vbpc w3 VSS VSS"),
    }
    found |= {f"MSM{segment}": ("master.ms", "nmos", "segment", "sm VBN VSS VSS") for segment in range(6)}
    return found


def expected_size(table, dotted, fingers):
    """(w in um, l in um, ng or None for an rppd) of one instance."""
    entry = table
    for part in dotted.split("."):
        entry = entry[part]
    if "fingers" not in entry:
        return entry["w"], entry["l"], None
    own = entry["fingers"]
    if fingers is None:
        return entry["w"], entry["l"], own
    if fingers == "segment":
        segments = table["unit"]["ms"]["segments"]
        return entry["w"] / segments, entry["l"], own // segments
    count = table["mirror"][fingers] if isinstance(fingers, str) else fingers
    return entry["w"] / own * count, entry["l"], count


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


@pytest.mark.parametrize("cell", ["fbdac_ref", "fbdac_dist"])
def test_committed_sized_cells_are_annotated(tmp_path, cell):
    copy = tmp_path / f"{cell}.sch"
    shutil.copy(LIBRARY / f"{cell}.sch", copy)
    assert not schematic.annotate(SIZES, copy)
    assert copy.read_text() == (LIBRARY / f"{cell}.sch").read_text()


@pytest.mark.parametrize("cell, case, message", [
    ("fbdac_ref", "schematic_reference_garbled.toml", "not valid TOML"),
    ("fbdac_ref", "schematic_reference_missing_section.toml", "section [reference.noc] is missing"),
    ("fbdac_ref", "schematic_reference_missing_key.toml", "[reference.r2_3] has no l"),
    ("fbdac_ref", "schematic_reference_text_value.toml", "[reference.ncas] fingers = '8' is not a number"),
    ("fbdac_ref", "schematic_reference_width_off_grid.toml", "[reference.n2] w = 160.02 um does not split into 32"),
    ("fbdac_ref", "schematic_reference_rppd_width_off_grid.toml", "[reference.rcb] w = 0.502 um is off the 5 nm grid"),
    ("fbdac_ref", "schematic_reference_rppd_length_off_grid.toml",
     "[reference.r1_4] l = 9.357 um is off the 5 nm grid"),
    ("fbdac_dist", "schematic_dist_no_vmid.toml", "section [vmid] is missing"),
    ("fbdac_dist", "schematic_dist_master_segments.toml", "[master.ms] fingers = 4 does not split into 6 segments"),
    ("fbdac_dist", "schematic_dist_no_loop_fingers.toml", "[mirror] has no loop_fingers"),
    ("fbdac_dist", "schematic_dist_no_miller.toml", "section [loop.miller] is missing"),
])
def test_bad_sized_cell_sizes_fail(tmp_path, cell, case, message):
    copy = tmp_path / f"{cell}.sch"
    shutil.copy(LIBRARY / f"{cell}.sch", copy)
    with pytest.raises(schematic.SchematicError, match=re.escape(message)):
        schematic.annotate(CASES / case, copy)
    assert copy.read_text() == (LIBRARY / f"{cell}.sch").read_text()


def test_drawing_script_gives_the_committed_schematics(tmp_path):
    library = tmp_path / "xschem"
    library.mkdir()
    subprocess.run([sys.executable, str(LIBRARY / "draw.py"), str(library)], check=True)
    shutil.copy(UNIT, library)
    schematic.annotate_library(SIZES, library)
    for cell in ("fbdac_ref", "fbdac_dist"):
        assert (library / f"{cell}.sch").read_text() == (LIBRARY / f"{cell}.sch").read_text(), cell


def test_sized_instance_missing_from_schematic_fails(tmp_path):
    text = (LIBRARY / "fbdac_ref.sch").read_text()
    assert text.count("{name=NCAS\n") == 1
    copy = tmp_path / "fbdac_ref.sch"
    copy.write_text(text.replace("{name=NCAS\n", "{name=NCAS2\n"))
    with pytest.raises(schematic.SchematicError, match="no sg13g2_pr/sg13_lv_nmos.sym instance named NCAS$"):
        schematic.annotate(SIZES, copy)


def test_unsized_device_instance_fails(tmp_path):
    text = (LIBRARY / "fbdac_dist.sch").read_text()
    block = re.search(r"^C \{sg13g2_pr/rppd.sym\} .*?\n\}\n", text, re.MULTILINE | re.DOTALL).group(0)
    copy = tmp_path / "fbdac_dist.sch"
    copy.write_text(text + block.replace("name=RMID", "name=RSPARE"))
    with pytest.raises(schematic.SchematicError, match="the sizes give nothing for device instance RSPARE"):
        schematic.annotate(SIZES, copy)


def test_instance_of_the_wrong_device_fails(tmp_path):
    text = (LIBRARY / "fbdac_ref.sch").read_text()
    drawn = re.search(r"^C \{sg13g2_pr/sg13_lv_pmos.sym\}( \S+ \S+ \S+ \S+ \{name=PR\n)", text, re.MULTILINE)
    copy = tmp_path / "fbdac_ref.sch"
    copy.write_text(text.replace(drawn.group(0), "C {sg13g2_pr/sg13_lv_nmos.sym}" + drawn.group(1)))
    with pytest.raises(schematic.SchematicError, match="instance PR is a sg13g2_pr/sg13_lv_nmos.sym, sized as a "
                                                       "sg13g2_pr/sg13_lv_pmos.sym"):
        schematic.annotate(SIZES, copy)


def test_failing_cell_leaves_the_library_alone(tmp_path):
    # the case resizes the unit but has no reference sections
    library = tmp_path / "xschem"
    shutil.copytree(LIBRARY, library)
    before = {path.name: path.read_text() for path in library.glob("*.sch")}
    assert schematic.main(["annotate", "--sizes", str(CASES / "schematic_sizes_changed.toml"),
                           "--library", str(library)]) == 1
    assert {path.name: path.read_text() for path in library.glob("*.sch")} == before


def test_unknown_cell_has_no_sizes(tmp_path):
    copy = tmp_path / "fbdac_bank.sch"
    shutil.copy(LIBRARY / "fbdac_bank.sch", copy)
    with pytest.raises(schematic.SchematicError, match="no sizes map for cell fbdac_bank"):
        schematic.annotate(SIZES, copy)


# netlist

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


@pytest.fixture(scope="module")
def sized_netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    return {cell: schematic.netlist(cell, folder / f"{cell}.spice").read_text()
            for cell in ("fbdac_ref", "fbdac_dist")}


def split_device(fields):
    model = next(index for index, field in enumerate(fields) if field in MODELS)
    return " ".join(fields[1:model]), fields[model], dict(field.split("=") for field in fields[model + 1:])


@pytest.mark.parametrize("cell, ports, expected", [
    ("fbdac_ref", REF_PORTS, reference_map()),
    ("fbdac_dist", DIST_PORTS, distribution_map()),
])
def test_sized_cell_netlist_follows_map_and_sizes(sized_netlists, cell, ports, expected):
    table = tomllib.loads(SIZES.read_text())
    block = subcircuits(sized_netlists[cell])[cell]
    assert block["ports"] == ports
    devices = {fields[0]: fields for fields in block["lines"]}
    assert sorted(devices) == sorted("X" + name for name in expected)
    for name, (dotted, kind, fingers, nets) in expected.items():
        found_nets, model, parameters = split_device(devices["X" + name])
        assert found_nets == nets, name
        width, length, count = expected_size(table, dotted, fingers)
        if kind == "rppd":
            assert model == "rppd", name
            assert float(parameters["w"]) * 1e6 == pytest.approx(width), name
            assert float(parameters["l"]) * 1e6 == pytest.approx(length), name
            assert (parameters["m"], parameters["b"]) == ("1", "0"), name
        else:
            assert model == f"sg13_lv_{kind}", name
            assert micron(parameters["w"]) == pytest.approx(width), name
            assert micron(parameters["l"]) == pytest.approx(length), name
            assert int(parameters["ng"]) == count, name
            assert parameters["m"] == "1", name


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
