"""Table grids: OpenSTA's bilinear interpolation, the error bound, and refinement of an index grid by midpoints."""

import bisect
from dataclasses import dataclass, field

BOUND_PERCENT = 5.0
BOUND_PS = 2.0

# Share of the bound that one axis may miss by at a midpoint. A cell centre's
# error is close to the sum of the two axes' midpoint errors, so each axis gets
# well under half, which also leaves room for the simulator's own scatter.
AXIS_SHARE = 0.3
MAX_ROUNDS = 5
MAX_INDEX = 24
SIGNIFICANT = 4


# Internal energy has no absolute floor: its bound is 5% of the simulated value alone.
ENERGY_FLOOR = 0.0


def bound(measured, floor=BOUND_PS):
    """The allowed error: 5% of the measured value or the floor (2 ps for a delay or slew), whichever is larger."""
    return max(BOUND_PERCENT / 100 * abs(measured), floor)


def error_ratio(table_value, measured, floor=BOUND_PS):
    """How much of the bound a table value uses up against its measurement (above 1 fails)."""
    allowed = bound(measured, floor)
    if allowed == 0:
        return 0.0 if table_value == measured else float("inf")
    return abs(table_value - measured) / allowed


def _interval(index, value):
    """i such that index[i] <= value <= index[i+1], the first or last interval outside the index."""
    if len(index) < 2:
        return 0
    at = bisect.bisect_right(index, value) - 1
    return min(max(at, 0), len(index) - 2)


def linear(x0, x1, y0, y1, x):
    return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def bilinear(index_1, index_2, values, x, y):
    """A table's value at (x, y), interpolated inside and extrapolated outside from the nearest cell."""
    if len(index_1) == 1 and len(index_2) == 1:
        return values[0][0]
    if len(index_1) == 1:
        j = _interval(index_2, y)
        return linear(index_2[j], index_2[j + 1], values[0][j], values[0][j + 1], y)
    i = _interval(index_1, x)
    if len(index_2) == 1:
        return linear(index_1[i], index_1[i + 1], values[i][0], values[i + 1][0], x)
    j = _interval(index_2, y)
    low = linear(index_2[j], index_2[j + 1], values[i][j], values[i][j + 1], y)
    high = linear(index_2[j], index_2[j + 1], values[i + 1][j], values[i + 1][j + 1], y)
    return linear(index_1[i], index_1[i + 1], low, high, x)


def centres(index_1, index_2):
    """The centre of every grid cell, midpoint in both axes."""
    return [((a + b) / 2, (c + d) / 2) for a, b in zip(index_1, index_1[1:]) for c, d in zip(index_2, index_2[1:])]


def worst(items, key):
    """The item with the largest key; the first of equals."""
    best = None
    for item in items:
        if best is None or key(item) > key(best):
            best = item
    return best


def midpoint(low, high):
    return float(f"{(low + high) / 2:.{SIGNIFICANT}g}")


@dataclass
class Refined:
    index_1: list
    index_2: list
    known: dict
    rounds: int
    settled: bool
    inserted: list = field(default_factory=list)

    def values(self, which):
        """The grid of one measured quantity, rows along index_1."""
        return [[self.known[(x, y)][which] for y in self.index_2] for x in self.index_1]


def refine(index_1, index_2, simulate, share=AXIS_SHARE, rounds=MAX_ROUNDS, limit=MAX_INDEX, floor=BOUND_PS):
    """Add index values until linear interpolation meets each simulated midpoint to share of the bound.

    simulate(points) gives, for each (x, y) point, a tuple of measured values, judged against
    max(5%, floor): ps with the 2 ps floor for delays and slews, fJ with none for energy. A round
    simulates the midpoint of every interval of one axis at every value of the other, inserts
    the midpoints that interpolation misses, then fills the grid points still unknown.
    """
    index_1, index_2 = sorted(index_1), sorted(index_2)
    known = {}
    inserted = []

    def ask(points):
        fresh = [point for point in dict.fromkeys(points) if point not in known]
        if fresh:
            results = simulate(fresh)
            if len(results) != len(fresh):
                raise ValueError(f"simulate gave {len(results)} results for {len(fresh)} points")
            known.update(zip(fresh, (tuple(result) for result in results)))

    def misses(low, middle, high, x_low, x_middle, x_high):
        return any(abs(linear(x_low, x_high, a, b, x_middle) - m) > share * bound(m, floor) for a, m, b in zip(low, middle, high))

    ask([(x, y) for x in index_1 for y in index_2])
    for done in range(rounds):
        middles_1 = [midpoint(a, b) for a, b in zip(index_1, index_1[1:])]
        middles_2 = [midpoint(c, d) for c, d in zip(index_2, index_2[1:])]
        ask([(m, y) for m in middles_1 for y in index_2] + [(x, m) for x in index_1 for m in middles_2])
        wanted_1 = [m for (a, b), m in zip(zip(index_1, index_1[1:]), middles_1) if a < m < b
                    and any(misses(known[(a, y)], known[(m, y)], known[(b, y)], a, m, b) for y in index_2)]
        wanted_2 = [m for (c, d), m in zip(zip(index_2, index_2[1:]), middles_2) if c < m < d
                    and any(misses(known[(x, c)], known[(x, m)], known[(x, d)], c, m, d) for x in index_1)]
        if not wanted_1 and not wanted_2:
            return Refined(index_1, index_2, known, done, True, inserted)
        new_1 = wanted_1[:max(0, limit - len(index_1))]
        new_2 = wanted_2[:max(0, limit - len(index_2))]
        if not new_1 and not new_2:
            return Refined(index_1, index_2, known, done, False, inserted)
        inserted += [("index_1", value) for value in new_1] + [("index_2", value) for value in new_2]
        index_1 = sorted(index_1 + new_1)
        index_2 = sorted(index_2 + new_2)
        ask([(x, y) for x in index_1 for y in index_2])
    return Refined(index_1, index_2, known, rounds, False, inserted)
