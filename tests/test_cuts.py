# ------------------------------------------------------------------------
# test_cuts.py
# Tests of the centred cut rows of the layout scripts
# ------------------------------------------------------------------------
import pytest

from dasil.layout import cuts

SIZE, SPACE, GRID = 160, 180, 5


def test_hand_values():
    # 3 cuts use 3 x 160 + 2 x 180 = 840 nm of 1000 nm, so 80 nm is left each side.
    assert cuts.positions(0, 1000, SIZE, SPACE, GRID) == [80, 420, 760]


@pytest.mark.parametrize("width, count", [(840, 3), (839, 2), (500, 2), (499, 1)])
def test_count_just_past_each_fit(width, count):
    found = cuts.positions(0, width, SIZE, SPACE, GRID)
    assert len(found) == count
    assert found[0] >= 0 and found[-1] + SIZE <= width


def test_narrow_box_gets_one_centred_cut():
    # The cut overhangs the box; the callers size their boxes for one cut,
    # and finish.py refuses a stack that is too small.
    assert cuts.positions(0, 100, SIZE, SPACE, GRID) == [-30]


def test_off_grid_edge_snaps_down():
    found = cuts.positions(3, 1003, SIZE, SPACE, GRID)
    assert found == [80, 420, 760]
    assert all(x % GRID == 0 for x in found)


def test_spacing_is_kept():
    found = cuts.positions(-1234, 5678, SIZE, SPACE, GRID)
    assert all(b - a == SIZE + SPACE for a, b in zip(found, found[1:]))


@pytest.mark.parametrize("low, high", [(1005, 2000), (-2000, -1005), (-1005, 2000), (-2000, 1005), (-3, 1003)])
def test_mirror_image_of_a_box_gets_the_mirrored_row(low, high):
    # Where the room left beside the row is an odd count of grid steps (155 nm
    # beside three cuts in 995 nm), its centre falls between grid steps and
    # must be snapped the same way on each side.
    found = cuts.positions(low, high, SIZE, SPACE, GRID)
    image = cuts.positions(-high, -low, SIZE, SPACE, GRID)
    assert sorted(-(x + SIZE) for x in found) == image
    assert found[0] >= low and found[-1] + SIZE <= high
    assert all(x % GRID == 0 for x in found)
