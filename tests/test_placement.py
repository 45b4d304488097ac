import pytest

from gotbias.layout import placement
from gotbias.layout.placement import DUMMY, Slot


def test_every_unit_on_centre():
    for units, segments, columns in [(8, 4, 8), (8, 6, 8), (8, 8, 8), (8, 2, 8), (8, 4, 4), (8, 6, 4),
                                     (8, 4, 16), (8, 6, 16), (4, 2, 8)]:
        slots = placement.with_dummies(placement.common_centroid(units, segments, columns))
        assert placement.symmetry_failures(slots, 6.6, 12.4) == []
        assert set(placement.centroid_errors(slots).values()) == {0.0}


@pytest.mark.parametrize("segments", [4, 6, 8])
def test_segment_counts(segments):
    slots = placement.common_centroid(8, segments, 8)
    for unit in range(8):
        assert sum(slot.unit == unit for slot in slots) == segments


def moved(slots, unit, row_step, column_step):
    # move the first segment of a unit one pitch, swapping with whatever sits there
    grid = {(slot.row, slot.column): slot.unit for slot in slots}
    first = next(slot for slot in slots if slot.unit == unit)
    target = (first.row + row_step, first.column + column_step)
    grid[(first.row, first.column)], grid[target] = grid[target], unit
    return [Slot(value, row, column) for (row, column), value in grid.items()]


def test_segment_moved_one_pitch_fails():
    slots = placement.with_dummies(placement.common_centroid(8, 4, 8))
    for row_step, column_step in [(0, 1), (1, 0), (0, -1)]:
        failures = placement.symmetry_failures(moved(slots, 3, row_step, column_step))
        assert any("unit 3" in failure for failure in failures)


def test_segment_moved_into_dummy_ring_fails():
    slots = placement.with_dummies(placement.common_centroid(8, 4, 8))
    failures = placement.symmetry_failures(moved(slots, 0, -1, 0))
    assert "the dummy ring is not complete" in failures


def test_unequal_arrays_in_both_orders():
    wide = placement.common_centroid(8, 4, 8)
    tall = placement.common_centroid(8, 4, 4)
    assert max(slot.row for slot in wide) + 1 == 4
    assert max(slot.row for slot in tall) + 1 == 8
    for first, second in [(wide, tall), (tall, wide)]:
        assert placement.worst_centroid_error(first)[1] == 0.0
        assert placement.worst_centroid_error(second)[1] == 0.0


def test_worst_is_the_larger_in_either_order():
    base = placement.with_dummies(placement.common_centroid(8, 4, 8))
    near = moved(base, 2, 0, 1)
    far = moved(moved(base, 5, 0, 1), 5, 0, 1)
    errors = placement.centroid_errors(far)
    for slots in (near, far):
        unit, error = placement.worst_centroid_error(slots)
        assert error == max(placement.centroid_errors(slots).values())
    assert placement.worst_centroid_error(far)[0] == 5
    assert errors[5] > 0


def test_unequal_pitches_in_both_orders():
    slots = moved(placement.with_dummies(placement.common_centroid(8, 4, 8)), 1, 1, 0)
    along_rows = placement.centroid_errors(slots, 1.0, 3.0)[1]
    along_columns = placement.centroid_errors(slots, 3.0, 1.0)[1]
    assert along_rows == pytest.approx(3.0 / 4)
    assert along_columns == pytest.approx(1.0 / 4)


def test_bad_requests_fail():
    with pytest.raises(ValueError):
        placement.common_centroid(8, 3, 8)
    with pytest.raises(ValueError):
        placement.common_centroid(8, 4, 5)
    with pytest.raises(ValueError):
        placement.common_centroid(0, 2, 8)
    with pytest.raises(ValueError):
        placement.centroid_errors([])


def test_hole_in_grid_is_no_ring():
    slots = placement.with_dummies(placement.common_centroid(8, 2, 8))
    assert placement.dummy_ring_complete(slots)
    missing = [slot for slot in slots if not (slot.row == 0 and slot.column == 3)]
    assert not placement.dummy_ring_complete(missing)
    assert all(slot.unit == DUMMY for slot in slots if slot.row == 0)
