from itertools import combinations
from math import hypot, isqrt

CSET, CRST, CCM, DUMMY = "CSET", "CRST", "CCM", "DUMMY"
GROUPS = (CSET, CRST, CCM)
NAMES = GROUPS + (DUMMY,)

CENTROID_LIMIT_STEPS = 1.0
# centroids are means of whole grid positions, so a distance of exactly one
# step must not be reported for a rounding error in the last bit
CENTROID_TOLERANCE_STEPS = 1e-9


class PlacementError(Exception):
    pass


def unit_counts(capacitors):
    return {CSET: capacitors.cset_units, CRST: capacitors.crst_units, CCM: capacitors.ccm_units}


def core_shape(units):
    """The most nearly square rows x columns that holds exactly the given number of units."""
    rows = max(rows for rows in range(1, isqrt(units) + 1) if units % rows == 0)
    return rows, units // rows


def partner(row, column, rows, columns):
    return rows - 1 - row, columns - 1 - column


def _interleaved_core(counts, rows, columns):
    core = [[None] * columns for _ in range(rows)]
    centre_free = rows % 2 == 1 and columns % 2 == 1
    odd = [group for group in GROUPS if counts[group] % 2]
    if len(odd) > int(centre_free):
        raise PlacementError(
            f"a {rows} x {columns} core cannot hold {', '.join(odd)} in point-symmetric pairs: "
            f"{'only one group' if centre_free else 'no group'} may have an odd number of units")
    if odd:
        core[rows // 2][columns // 2] = odd[0]

    # each slot takes the group furthest behind its share of the pairs, so
    # that the groups alternate along the rows
    pairs = {group: counts[group] // 2 for group in GROUPS}
    total_pairs = sum(pairs.values())
    placed = dict.fromkeys(GROUPS, 0)
    slots = [(row, column) for row in range(rows) for column in range(columns)
             if (row, column) < partner(row, column, rows, columns)]
    for index, (row, column) in enumerate(slots):
        group = max(GROUPS, key=lambda name: ((index + 1) * pairs[name] - placed[name] * total_pairs,
                                             -GROUPS.index(name)))
        placed[group] += 1
        core[row][column] = group
        mirror_row, mirror_column = partner(row, column, rows, columns)
        core[mirror_row][mirror_column] = group
    return core


def common_centroid(capacitors):
    """Grid of unit names, bottom row first: an interleaved core of point-symmetric
    pairs inside a ring of dummies one unit wide."""
    counts = unit_counts(capacitors)
    rows, columns = core_shape(sum(counts.values()))
    core = _interleaved_core(counts, rows, columns)

    ring = [DUMMY] * (columns + 2)
    grid = [list(ring)] + [[DUMMY, *row, DUMMY] for row in core] + [list(ring)]
    dummies = sum(row.count(DUMMY) for row in grid)
    if dummies != capacitors.dummy_units:
        raise PlacementError(
            f"a ring around the {rows} x {columns} core needs {dummies} dummy units, "
            f"the sizing gives dummy_units = {capacitors.dummy_units}")
    return grid


def _check_grid(grid):
    if not isinstance(grid, (list, tuple)) or not grid:
        raise PlacementError("the grid has no rows")
    width = None
    for row_index, row in enumerate(grid):
        if not isinstance(row, (list, tuple)) or not row:
            raise PlacementError(f"row {row_index} of the grid is empty or not a list")
        if width is None:
            width = len(row)
        elif len(row) != width:
            raise PlacementError(
                f"the grid is not rectangular: row {row_index} has {len(row)} units, row 0 has {width}")
        for column_index, name in enumerate(row):
            if name not in NAMES:
                raise PlacementError(
                    f"unknown unit {name!r} at row {row_index}, column {column_index}; "
                    f"expected one of {', '.join(NAMES)}")
    present = {name for row in grid for name in row}
    missing = [group for group in GROUPS if group not in present]
    if missing:
        raise PlacementError(f"the grid has no {', '.join(missing)} unit")


def centroids(grid):
    """Centroid (x, y) of each group in grid steps, x along a row and y across rows."""
    _check_grid(grid)
    points = {group: [] for group in GROUPS}
    for y, row in enumerate(grid):
        for x, name in enumerate(row):
            if name in points:
                points[name].append((x, y))
    return {group: (sum(x for x, _ in units) / len(units), sum(y for _, y in units) / len(units))
            for group, units in points.items()}


def centroid_offsets(grid, limit_steps=CENTROID_LIMIT_STEPS):
    """One message for each pair of groups whose centroids are further apart than limit_steps, worst first."""
    points = centroids(grid)
    found = []
    for first, second in combinations(GROUPS, 2):
        (x1, y1), (x2, y2) = points[first], points[second]
        distance = hypot(x2 - x1, y2 - y1)
        if distance > limit_steps + CENTROID_TOLERANCE_STEPS:
            found.append((distance, f"{first} and {second} centroids are {distance:.3f} grid steps apart, "
                                    f"more than {limit_steps:g}"))
    found.sort(key=lambda item: -item[0])
    return [message for _, message in found]
