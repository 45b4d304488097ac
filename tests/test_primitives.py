import klayout.db as db
import pytest

from gotbias.layout import primitives as prim


LAYOUTS = []


def fresh():
    # klayout drops a layout that python no longer holds, so keep every one
    layout = db.Layout()
    layout.dbu = prim.DBU
    LAYOUTS.append(layout)
    return layout


@pytest.mark.parametrize("kind, w, l, nf", [
    ("nmos", 6.75, 5.5, 1),
    ("nmos", 5.0, 7.6, 1),
    ("nmos", 25.0, 1.0, 5),
    ("nmos", 30.0, 0.13, 6),
    ("nmos", 3.0, 0.5, 3),
    ("pmos", 10.0, 2.0, 2),
    ("pmos", 1.0, 0.13, 1),
])
def test_gate_area_is_w_times_l(kind, w, l, nf):
    device = prim.mos(fresh(), "device", kind, w, l, nf)
    assert prim.gate_area_um2(device.cell) == pytest.approx(w * l, rel=1e-9)


@pytest.mark.parametrize("side", ["left", "right"])
def test_dummy_gate_area(side):
    device = prim.mos(fresh(), "dummy", "nmos", 6.75, 5.5, 1, dummy=side)
    assert prim.gate_area_um2(device.cell) == pytest.approx(6.75 * 5.5)
    assert "D" not in device.terminals


def test_dummy_is_one_metal1_net():
    device = prim.mos(fresh(), "dummy", "nmos", 4.0, 1.0, 2, dummy="left")
    metal = db.Region(device.cell.begin_shapes_rec(prim.layer_index(device.cell.layout(), "Metal1")))
    assert metal.merged().count() == 1


def test_terminals_are_separate():
    device = prim.mos(fresh(), "device", "nmos", 4.0, 1.0, 2)
    metal = db.Region(device.cell.begin_shapes_rec(prim.layer_index(device.cell.layout(), "Metal1")))
    # gate bar, source bar with its strips, one drain strip
    assert metal.merged().count() == 3


def test_bad_requests_fail():
    layout = fresh()
    with pytest.raises(ValueError, match="kind"):
        prim.mos(layout, "a", "npn", 1.0, 1.0)
    with pytest.raises(ValueError, match="under 500"):
        prim.mos(layout, "b", "nmos", 0.4, 1.0)
    with pytest.raises(ValueError, match="minimum"):
        prim.mos(layout, "c", "nmos", 1.0, 0.12)
    with pytest.raises(ValueError, match="grid"):
        prim.mos(layout, "d", "nmos", 1.001, 1.0, 1)
    with pytest.raises(ValueError, match="nf"):
        prim.mos(layout, "e", "nmos", 1.0, 1.0, 0)
    with pytest.raises(ValueError, match="dummy"):
        prim.mos(layout, "f", "nmos", 1.0, 1.0, 1, dummy="up")
    with pytest.raises(ValueError, match="range"):
        prim.mos(layout, "g", "nmos", 25.0, 1.0, 2)
    with pytest.raises(ValueError, match="range"):
        prim.mos(layout, "h", "nmos", 2.0, 10.005, 1)
    prim.mos(layout, "i", "nmos", 20.0, 10.0, 2)


def test_ring_is_one_closed_loop():
    layout = fresh()
    cell = layout.create_cell("ring")
    prim.ring(cell, db.Box(0, 0, 20000, 10000))
    for name in ("Activ", "Metal1", "pSD"):
        region = db.Region(cell.begin_shapes_rec(prim.layer_index(layout, name))).merged()
        assert region.count() == 1
        assert region[0].holes() == 1


def test_nwell_ring_covers_inside():
    layout = fresh()
    cell = layout.create_cell("ring")
    outer = prim.ring(cell, db.Box(0, 0, 8000, 8000), kind="n")
    well = db.Region(cell.begin_shapes_rec(prim.layer_index(layout, "NWell"))).merged()
    assert well.count() == 1 and well[0].holes() == 0
    assert well.bbox().contains(outer.p1) and well.bbox().contains(outer.p2)
    assert db.Region(cell.begin_shapes_rec(prim.layer_index(layout, "pSD"))).is_empty()


def test_tie_too_small_fails():
    cell = fresh().create_cell("tie")
    with pytest.raises(ValueError):
        prim.tie(cell, 0, 0, 200, 1000)
    with pytest.raises(ValueError):
        prim.tie(cell, 0, 0, 1000, 1000, kind="x")


def test_via_stack_pads_meet_areas():
    layout = fresh()
    cell = layout.create_cell("stack")
    pads = prim.via_stack(cell, 0, 0)
    assert pads["Metal1"].area() >= prim.M1_AREA
    assert pads["Metal2"].area() >= prim.M2_AREA
    assert pads["Metal3"].area() >= prim.M2_AREA
    with pytest.raises(ValueError):
        prim.via_stack(cell, 0, 0, bottom="Metal3", top="Metal1")


def test_pin_has_shape_and_label():
    layout = fresh()
    cell = layout.create_cell("pin")
    prim.pin(cell, "Metal2", db.Box(0, 0, 500, 300), "OUTP")
    texts = [shape.text.string for shape in cell.shapes(prim.layer_index(layout, "Metal2.text")).each()]
    assert texts == ["OUTP"]
    assert cell.shapes(prim.layer_index(layout, "Metal2.pin")).size() == 1
