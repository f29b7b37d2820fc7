# ------------------------------------------------------------------------
# cuts.py
# Positions of a centred row of contact or via cuts
# ------------------------------------------------------------------------
import math


def positions(low, high, size, space, grid):
    """Left or lower edges of as many cuts as fit between low and high, centred on the grid."""
    count = max(1, (high - low + space) // (size + space))
    used = count * size + (count - 1) * space

    # The centre is snapped toward zero, so a box and its mirror image about
    # zero get mirrored rows. Flooring it put every row left of its box's
    # centre, a grid step off the mirror where the centre fell between steps.
    twice = low + high
    centre = grid * (abs(twice) // (2 * grid)) * (1 if twice >= 0 else -1)
    start = grid * math.floor((centre - used / 2) / grid)
    return [start + index * (size + space) for index in range(count)]
