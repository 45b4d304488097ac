import re
from pathlib import Path

import pytest

from gotbias import schematic

CASES = Path(__file__).resolve().parent / "cases"

# the specification's device set, written out here so that a kit entry added elsewhere cannot widen it
ALLOWED = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd"}
CELLS = ("fbdac_unit", "fbdac_bank", "fbdac_ref", "fbdac_dist")


class DeviceSetError(RuntimeError):
    pass


def devices(path):
    """Model of every device instance in a netlist, by cell and instance; calls of its own cells are left out."""
    path = Path(path)
    if not path.is_file():
        raise DeviceSetError(f"{path} is missing")
    text = re.sub(r"\n\+", " ", path.read_text())
    cells, calls, cell = {}, [], None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt" and cell is None and len(fields) >= 2:
            cell = fields[1]
            cells[cell] = {}
        elif word == ".ends" and cell is not None:
            cell = None
        elif word.startswith("x") and cell is not None:
            names = [field for field in fields[1:] if "=" not in field]
            if len(names) < 2:
                raise DeviceSetError(f"{path}:{number}: no nets and model in {line.strip()!r}")
            calls.append((cell, fields[0], names[-1]))
        else:
            raise DeviceSetError(f"{path}:{number}: not a device of a subcircuit: {line.strip()!r}")
    if cell is not None:
        raise DeviceSetError(f"{path}: subcircuit {cell} has no .ends")
    if not cells:
        raise DeviceSetError(f"{path} holds no subcircuit")
    for owner, name, model in calls:
        if model not in cells:
            cells[owner][name] = model
    return cells


def outside(path):
    """Every device of the netlist whose model is not in the allowed set, as cell.instance model."""
    return [f"{cell}.{name} {model}" for cell, found in devices(path).items() for name, model in found.items()
            if model not in ALLOWED]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    return {cell: schematic.netlist(cell, folder / f"{cell}.spice") for cell in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_cell_uses_only_the_allowed_devices(built, cell):
    assert devices(built[cell]), cell
    assert outside(built[cell]) == []


def test_bank_counts_the_devices_of_its_units(built):
    found = devices(built["fbdac_bank"])
    assert set(found["fbdac_unit"].values()) == {"sg13_lv_nmos"}
    assert found["fbdac_bank"] == {}


def test_capacitor_in_a_netlist_fails():
    assert outside(CASES / "devices_dist_cmim.spice") == ["fbdac_dist.XCM cap_cmim"]


def test_ideal_element_in_a_netlist_fails():
    with pytest.raises(DeviceSetError, match="not a device of a subcircuit"):
        devices(CASES / "devices_unit_ideal_resistor.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DeviceSetError, match="is missing"):
        devices(tmp_path / "fbdac_dist.spice")


@pytest.mark.parametrize("text, message", [
    ("", "holds no subcircuit"),
    ("** only a title\n", "holds no subcircuit"),
    (".subckt fbdac_unit A B\nXMS A B B B sg13_lv_nmos w=5u l=1u\n", "has no .ends"),
    (".subckt fbdac_unit A B\nXMS w=5u l=1u\n.ends\n", "no nets and model"),
    ("XMS A B B B sg13_lv_nmos w=5u l=1u\n", "not a device of a subcircuit"),
    (".subckt fbdac_unit A B\n.param w=5u\n.ends\n", "not a device of a subcircuit"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(DeviceSetError, match=message):
        devices(path)
