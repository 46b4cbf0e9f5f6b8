from __future__ import annotations

import math
from collections.abc import Callable, Sequence
from dataclasses import dataclass, field
from numbers import Real
from typing import TypedDict

import numpy as np


class TableError(Exception):
    pass


@dataclass
class Grid:
    index_1: list[float]
    index_2: list[float] = field(default_factory=list)


Point = tuple[float, float | None]
Measure = Callable[[list[Point]], list[dict[str, float]]]
Within = Callable[[str, float, float], bool]
Check = Callable[[list[tuple[Point, dict[str, float]]]], list[dict[str, bool]]]


class Probe(TypedDict):
    round: int
    kind: str  # centre, edge_1 (along axis 1), edge_2 or interval
    x1: float
    x2: float | None
    quantity: str
    measured: float | None
    interpolated: float
    ok: bool


@dataclass
class Refined:
    index_1: list[float]
    index_2: list[float]
    values: dict[str, np.ndarray]
    initial_1: list[float]
    initial_2: list[float]
    added_by_round: list[tuple[list[float], list[float]]]
    probes: list[Probe]
    simulated: int
    misses: list[Probe]

    @property
    def added_1(self) -> list[float]:
        return sorted(value for added, _ in self.added_by_round for value in added)

    @property
    def added_2(self) -> list[float]:
        return sorted(value for _, added in self.added_by_round for value in added)


def _axis(name: str, index: Sequence[float]) -> np.ndarray:
    axis = np.asarray(index, dtype=float)
    if axis.ndim != 1 or axis.size == 0:
        raise TableError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(axis)):
        raise TableError(f"{name} holds a value that is not finite: {list(index)}")
    if np.any(np.diff(axis) <= 0):
        raise TableError(f"{name} is not strictly increasing: {list(index)}")
    return axis


def _segment(axis: np.ndarray, x: float) -> tuple[int, int, float]:
    """Lower and upper index and fraction, outside the range from the end interval."""
    if axis.size == 1:
        return 0, 0, 0.0
    if x <= axis[0]:
        lower = 0
    elif x >= axis[-1]:
        lower = axis.size - 2
    else:
        lower = int(np.searchsorted(axis, x, side="right")) - 1
    return lower, lower + 1, (x - axis[lower]) / (axis[lower + 1] - axis[lower])


def interpolate(index_1: Sequence[float], index_2: Sequence[float], values, x1: float,
                x2: float | None = None) -> float:
    """Table lookup as OpenSTA does it: bilinear inside, linear from the end interval outside."""
    axis_1 = _axis("index_1", index_1)
    table = np.asarray(values, dtype=float)
    if not math.isfinite(x1) or (x2 is not None and not math.isfinite(x2)):
        raise TableError(f"lookup at ({x1}, {x2}) is not finite")
    low_1, high_1, fraction_1 = _segment(axis_1, x1)

    if len(index_2) == 0:
        if x2 is not None:
            raise TableError("a one-dimensional table takes no x2")
        if table.shape != axis_1.shape:
            raise TableError(f"values of shape {table.shape} do not match index_1 of {axis_1.size}")
        return float((1 - fraction_1) * table[low_1] + fraction_1 * table[high_1])

    axis_2 = _axis("index_2", index_2)
    if x2 is None:
        raise TableError("a two-dimensional table needs x2")
    if table.shape != (axis_1.size, axis_2.size):
        raise TableError(f"values of shape {table.shape} do not match indices of {axis_1.size} by {axis_2.size}")
    low_2, high_2, fraction_2 = _segment(axis_2, x2)
    return float((1 - fraction_1) * (1 - fraction_2) * table[low_1, low_2]
                 + fraction_1 * (1 - fraction_2) * table[high_1, low_2]
                 + fraction_1 * fraction_2 * table[high_1, high_2]
                 + (1 - fraction_1) * fraction_2 * table[low_1, high_2])


def within_delay(pct: float = 5.0, abs_s: float = 2e-12) -> Within:
    def within(quantity: str, probe: float, interpolated: float) -> bool:
        return abs(interpolated - probe) <= max(pct / 100 * abs(probe), abs_s)
    return within


def within_absolute(abs_s: float) -> Within:
    def within(quantity: str, probe: float, interpolated: float) -> bool:
        return abs(interpolated - probe) <= abs_s
    return within


def _measured(measure: Measure, points: list[Point], expected: list[dict[str, float]] | None,
              quantities: list[str]) -> list[dict[str, float]]:
    """Results of measure at points, each holding the same finite quantities.

    quantities is filled from the first result where it is empty.
    """
    results = list(measure(points)) if expected is None else list(measure(points, expected))
    if len(results) != len(points):
        raise TableError(f"measure returned {len(results)} results for {len(points)} points")
    out = []
    for point, result in zip(points, results):
        names = sorted(result)
        if not names:
            raise TableError(f"measure returned no quantity at {point}")
        if not quantities:
            quantities.extend(names)
        if names != quantities:
            raise TableError(f"measure returned {names} at {point}, not {quantities}")
        for name, value in result.items():
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                raise TableError(f"{name} at {point} is {value!r}, not a finite number")
        out.append({name: float(value) for name, value in result.items()})
    return out


def measure_grid(measure: Measure, index_1: list[float], index_2: list[float],
                 expected: dict[Point, dict[str, float]] | None = None) -> Refined:
    """Measures a table on its grid alone, with no probes and no added points.

    Where expected values are given for every grid point, measure takes them
    as its second argument, in the order of the points.
    """
    axis_1 = [float(value) for value in _axis("index_1", index_1)]
    axis_2 = [float(value) for value in _axis("index_2", index_2)] if len(index_2) else []
    points: list[Point] = [(a, b) for a in axis_1 for b in axis_2] if axis_2 else [(a, None) for a in axis_1]
    guesses = None
    if expected is not None:
        missing = [point for point in points if point not in expected]
        if missing:
            raise TableError(f"no expected values at {len(missing)} grid points, the first {missing[0]}")
        guesses = [expected[point] for point in points]
    quantities: list[str] = []
    results = _measured(measure, points, guesses, quantities)
    shape = (len(axis_1), len(axis_2)) if axis_2 else (len(axis_1),)
    values = {name: np.array([result[name] for result in results]).reshape(shape) for name in quantities}
    return Refined(index_1=axis_1, index_2=axis_2, values=values, initial_1=list(axis_1), initial_2=list(axis_2),
                   added_by_round=[], probes=[], simulated=len(points), misses=[])


def refine(measure: Measure, index_1: list[float], index_2: list[float], within: Within,
           rounds: int = 3, check: Check | None = None) -> Refined:
    """Measures a table on its grid and adds rows and columns where probes miss interpolation.

    measure takes (x1, x2) points (x2 is None for a one-dimensional table) and
    returns the same quantities at every point. Each call carries every point
    of one step that has not been measured before.

    Where a full measurement is dear (a bisection), check takes probe points
    with their interpolated values and says, per quantity, whether the true
    value lies within the bound of the interpolation. Only a probe that
    misses, and the edge midpoints around a centre that misses, are then
    measured in full, and a probe that meets the bound is recorded without a
    measured value.
    """
    axis_1 = [float(value) for value in _axis("index_1", index_1)]
    axis_2 = [float(value) for value in _axis("index_2", index_2)] if len(index_2) else []
    if len(axis_1) < 2 or len(axis_2) == 1:
        raise TableError("refinement needs at least two points on every axis")
    if rounds < 0:
        raise TableError(f"rounds must not be negative, not {rounds}")
    initial_1, initial_2 = list(axis_1), list(axis_2)
    cache: dict[Point, dict[str, float]] = {}
    quantities: list[str] = []

    def run(points: list[Point], guesses: dict[Point, dict[str, float]] | None = None) -> None:
        wanted = [point for point in dict.fromkeys(points) if point not in cache]
        if not wanted:
            return
        expected = None if guesses is None else [guesses[point] for point in wanted]
        cache.update(zip(wanted, _measured(measure, wanted, expected, quantities)))

    def grid() -> list[Point]:
        if axis_2:
            return [(a, b) for a in axis_1 for b in axis_2]
        return [(a, None) for a in axis_1]

    def values() -> dict[str, np.ndarray]:
        shape = (len(axis_1), len(axis_2)) if axis_2 else (len(axis_1),)
        return {name: np.array([cache[point][name] for point in grid()]).reshape(shape) for name in quantities}

    # grid
    run(grid())
    verdicts: dict[tuple, dict[str, bool]] = {}
    probes: list[Probe] = []
    added: list[tuple[list[float], list[float]]] = []
    misses: list[Probe] = []

    for round_number in range(rounds + 1):
        # probes of the current grid
        cells_1 = list(zip(axis_1, axis_1[1:]))
        cells_2 = list(zip(axis_2, axis_2[1:]))
        if axis_2:
            pass_points = ([("edge_1", ((a + c) / 2, b), None) for a, c in cells_1 for b in axis_2]
                           + [("edge_2", (a, (b + d) / 2), None) for a in axis_1 for b, d in cells_2]
                           + [("centre", ((a + c) / 2, (b + d) / 2), (a, c, b, d))
                              for a, c in cells_1 for b, d in cells_2])
        else:
            pass_points = [("interval", ((a + c) / 2, None), None) for a, c in cells_1]
        table = values()
        checked: dict[Point, dict[str, bool]] = {}
        if check is None:
            run([point for _, point, _ in pass_points])
        else:
            # bracket tests, reused while the interpolation at a probe is unchanged
            expected = {point: {name: interpolate(axis_1, axis_2, table[name], *point) for name in quantities}
                        for point in dict.fromkeys(point for _, point, _ in pass_points)}
            keys = {point: (point, tuple(round(expected[point][name], 18) for name in quantities))
                    for point in expected}
            unknown = [point for point in expected if keys[point] not in verdicts]
            flags = list(check([(point, expected[point]) for point in unknown])) if unknown else []
            if len(flags) != len(unknown):
                raise TableError(f"check returned {len(flags)} results for {len(unknown)} points")
            for point, flag in zip(unknown, flags):
                if sorted(flag) != quantities:
                    raise TableError(f"check returned {sorted(flag)} at {point}, not {quantities}")
                verdicts[keys[point]] = {name: bool(value) for name, value in flag.items()}
            checked = {point: verdicts[keys[point]] for point in expected}

        # verdicts
        new_1: set[float] = set()
        new_2: set[float] = set()
        missed: list[Probe] = []
        for kind, (x1, x2), cell in pass_points:
            for name in quantities:
                interpolated = interpolate(axis_1, axis_2, table[name], x1, x2)
                measured = cache[(x1, x2)][name] if (x1, x2) in cache else None
                if check is not None:
                    ok = checked[(x1, x2)][name]
                else:
                    ok = bool(within(name, measured, interpolated))
                record = Probe(round=round_number, kind=kind, x1=x1, x2=x2, quantity=name,
                               measured=measured, interpolated=interpolated, ok=ok)
                probes.append(record)
                if ok:
                    continue
                missed.append(record)
                if kind in ("edge_1", "interval"):
                    new_1.add(x1)
                elif kind == "edge_2":
                    new_2.add(x2)
                elif check is not None:
                    # a centre fails the axis whose edge midpoints around it miss too, and both where none does
                    a, c, b, d = cell
                    axis_1_misses = not (checked[(x1, b)][name] and checked[(x1, d)][name])
                    axis_2_misses = not (checked[(a, x2)][name] and checked[(c, x2)][name])
                    if axis_1_misses or not axis_2_misses:
                        new_1.add(x1)
                    if axis_2_misses or not axis_1_misses:
                        new_2.add(x2)
                else:
                    # A centre fails the axis whose line through it misses more, and both axes on a tie.
                    a, c, b, d = cell
                    along_1 = (cache[(a, x2)][name] + cache[(c, x2)][name]) / 2
                    along_2 = (cache[(x1, b)][name] + cache[(x1, d)][name]) / 2
                    error_1, error_2 = abs(measured - along_1), abs(measured - along_2)
                    if error_1 >= error_2:
                        new_1.add(x1)
                    if error_2 >= error_1:
                        new_2.add(x2)

        misses = missed
        if not missed or round_number == rounds:
            break

        # Every new row or column runs through probes of this pass, which run() takes from the cache.
        added.append((sorted(new_1), sorted(new_2)))
        previous_1, previous_2 = list(axis_1), list(axis_2)
        axis_1 = sorted(set(axis_1) | new_1)
        axis_2 = sorted(set(axis_2) | new_2)
        if check is None:
            run(grid())
        else:
            # new grid points start their searches from the interpolation of the grid before
            run(grid(), {point: {name: interpolate(previous_1, previous_2, table[name], *point)
                                 for name in quantities} for point in grid()})

    return Refined(index_1=axis_1, index_2=axis_2, values=values(), initial_1=initial_1, initial_2=initial_2,
                   added_by_round=added, probes=probes, simulated=len(cache), misses=misses)
