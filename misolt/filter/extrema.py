"""Picking and polishing the least or greatest of sampled figures."""

import math

import numpy as np
from scipy import optimize


class ExtremumError(ValueError):
    pass


def least(values):
    """(index, value) of the least of a sequence; an empty one or a non-finite value is an error."""
    values = [float(v) for v in values]
    if not values:
        raise ExtremumError("nothing to pick a least value from")
    bad = [k for k, v in enumerate(values) if not math.isfinite(v)]
    if bad:
        raise ExtremumError(f"value {bad[0]} of {len(values)} to pick from is {values[bad[0]]}, not finite")
    index = min(range(len(values)), key=lambda k: values[k])
    return index, values[index]


def greatest(values):
    """(index, value) of the greatest of a sequence; an empty one or a non-finite value is an error."""
    index, value = least([-float(v) for v in values])
    return index, -value


def polish(func, grid, index, sense):
    """(x, func(x)) at the extremum of func next to grid[index]; sense is +1 for a maximum, -1 for a minimum."""
    grid = np.asarray(grid, dtype=float)
    lo = grid[max(index - 1, 0)]
    hi = grid[min(index + 1, len(grid) - 1)]
    if hi <= lo:
        return float(grid[index]), func(grid[index])
    result = optimize.minimize_scalar(lambda x: -sense * func(x), bounds=(lo, hi), method="bounded",
                                      options={"xatol": 1e-12 * max(abs(hi), 1.0)})
    best = max((float(grid[index]), float(result.x)), key=lambda x: sense * func(x))
    return best, func(best)


def greatest_on(func, grid):
    """(x, value) of the greatest of func over a grid, polished between grid points."""
    values = [func(x) for x in grid]
    return polish(func, grid, greatest(values)[0], +1)


def least_on(func, grid):
    """(x, value) of the least of func over a grid, polished between grid points."""
    values = [func(x) for x in grid]
    return polish(func, grid, least(values)[0], -1)
