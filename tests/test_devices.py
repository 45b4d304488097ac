from pathlib import Path

import pytest

from gotbias import schematic
from netlists import NetlistError, models

CASES = Path(__file__).resolve().parent / "cases"

# the specification's device set, written out here so that a kit entry added elsewhere cannot widen it
ALLOWED = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd"}
CELLS = ("fbdac_unit", "fbdac_bank", "fbdac_ref", "fbdac_dist")


def outside(path):
    """Every device of the netlist whose model is not in the allowed set, as cell.instance model."""
    return [f"{cell}.{name} {model}" for cell, found in models(path).items() for name, model in found.items()
            if model not in ALLOWED]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    return {cell: schematic.netlist(cell, folder / f"{cell}.spice") for cell in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_cell_uses_only_the_allowed_devices(built, cell):
    assert models(built[cell]), cell
    assert outside(built[cell]) == []


def test_bank_counts_the_devices_of_its_units(built):
    found = models(built["fbdac_bank"])
    assert set(found["fbdac_unit"].values()) == {"sg13_lv_nmos"}
    assert found["fbdac_bank"] == {}


def test_capacitor_in_a_netlist_fails():
    assert outside(CASES / "devices_dist_cmim.spice") == ["fbdac_dist.XCM cap_cmim"]


def test_ideal_element_in_a_netlist_fails():
    with pytest.raises(NetlistError, match="not a device of a subcircuit"):
        models(CASES / "devices_unit_ideal_resistor.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="is missing"):
        models(tmp_path / "fbdac_dist.spice")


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
    with pytest.raises(NetlistError, match=message):
        models(path)
