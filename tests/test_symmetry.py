import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from gotbias import sizes
from gotbias.layout import bank, placement, symmetry
from gotbias.layout import primitives as prim
from gotbias.layout.placement import Slot

ROOT = Path(__file__).resolve().parent.parent
SIZES = sizes.read(ROOT / "design" / "fbdac.sizes.toml")


def write(layout, folder, name="bank.gds"):
    path = folder / name
    layout.write(str(path))
    return path


def swapped(first, second):
    slots = placement.common_centroid(8, SIZES.segments, bank.columns_for(SIZES.segments))
    grid = {(slot.row, slot.column): slot.unit for slot in slots}
    grid[first], grid[second] = grid[second], grid[first]
    return [Slot(unit, row, column) for (row, column), unit in grid.items()]


def resized(segments):
    # the same segment drawn in another count
    return dataclasses.replace(SIZES, segments=segments, ms_w=SIZES.ms_w / SIZES.segments * segments)


@pytest.mark.parametrize("segments", sorted({SIZES.segments, 4, 6, 8}))
def test_bank_is_common_centroid(tmp_path, segments):
    unit = resized(segments)
    path = write(bank.build(unit), tmp_path)
    extraction = symmetry.extract(path)
    units, dummies = symmetry.unit_segments(extraction.circuit)
    assert sorted(units) == list(range(8))
    assert all(len(points) == segments * unit.ms_fingers for points in units.values())
    assert symmetry.failures(units, dummies) == []
    assert symmetry.main([str(path)]) == 0


def test_segment_moved_one_pitch_fails(tmp_path):
    path = write(bank.build(SIZES, swapped((0, 0), (0, 1))), tmp_path)
    found = symmetry.check(path)
    moved = {line.split()[1] for line in found if line.startswith("unit")}
    assert moved == {"0", "1"}
    assert symmetry.main([str(path)]) == 1


def test_missing_dummy_fails(tmp_path):
    layout = bank.build(SIZES)
    top = layout.cell("fbdac_bank")
    corner = min((inst for inst in top.each_inst()
                  if layout.cell(inst.cell_index).name.startswith("fbdac_ms_dummy")),
                 key=lambda inst: (inst.bbox().left, inst.bbox().bottom))
    corner.delete()
    found = symmetry.check(write(layout, tmp_path))
    assert "the dummy ring is not complete" in found
    assert any("empty places" in line for line in found)


def test_just_past_the_tolerance():
    units = {0: [(-1.0, 0.0), (1.0, 0.0)], 1: [(-1.0, 1.0), (1.0, -1.0)]}
    ring = [(x, y) for x in (-2.0, -1.0, 0.0, 1.0, 2.0) for y in (-2.0, -1.0, 0.0, 1.0, 2.0)
            if abs(x) == 2.0 or abs(y) == 2.0]
    fill = [(x, y) for x in (-1.0, 0.0, 1.0) for y in (-1.0, 0.0, 1.0)
            if (x, y) not in [(-1.0, 0.0), (1.0, 0.0), (-1.0, 1.0), (1.0, -1.0)]]
    assert symmetry.failures(units, ring + fill) == []
    inside = {0: [(-1.0, 0.0), (1.008, 0.0)], 1: units[1]}
    outside = {0: [(-1.0, 0.0), (1.012, 0.0)], 1: units[1]}
    assert symmetry.failures(inside, ring + fill, tolerance=0.005) == []
    assert symmetry.failures(outside, ring + fill, tolerance=0.005) == [
        "unit 0 centroid is 6 nm off the array centre"]


def test_worst_is_the_larger_in_either_order():
    near = [(0.0, 0.0), (0.2, 0.0)]
    far = [(0.0, 0.0), (0.0, 0.6)]
    for units in ({0: near, 1: far}, {1: far, 0: near}):
        unit, error = placement.worst(placement.offsets(units, (0.0, 0.0)))
        assert unit == 1 and error == pytest.approx(0.3)


def test_missing_or_unlabelled_layout_fails(tmp_path):
    with pytest.raises(symmetry.SymmetryError, match="missing"):
        symmetry.check(tmp_path / "absent.gds")
    assert symmetry.main([str(tmp_path / "absent.gds")]) == 1
    assert symmetry.main([]) == 2

    layout = bank.build(SIZES)
    labels = layout.cell("fbdac_bank").shapes(prim.layer_index(layout, "Metal1.text"))
    for shape in list(labels.each()):
        if shape.text.string == "D3":
            labels.erase(shape)
    with pytest.raises(symmetry.SymmetryError, match="D3"):
        symmetry.check(write(layout, tmp_path))

    empty = db.Layout()
    empty.create_cell("fbdac_bank")
    with pytest.raises(symmetry.SymmetryError):
        symmetry.check(write(empty, tmp_path, "empty.gds"))
