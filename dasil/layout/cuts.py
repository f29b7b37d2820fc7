# ------------------------------------------------------------------------
# cuts.py
# Positions of a centred row of contact or via cuts
# ------------------------------------------------------------------------
import math


def positions(low, high, size, space, grid):
    """Left or lower edges of as many cuts as fit between low and high, centred on the grid."""
    count = max(1, (high - low + space) // (size + space))
    used = count * size + (count - 1) * space
    start = grid * math.floor((low + (high - low - used) // 2) / grid)
    return [start + index * (size + space) for index in range(count)]
