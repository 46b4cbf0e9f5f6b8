"""Pulse widths and the minimum period: the full-ramp rule, the bend where the ramp takes over, and the splits."""

from __future__ import annotations

import math
from collections.abc import Callable, Sequence
from dataclasses import dataclass, field

from ugram import bisect, table

# pulse widths and the period are held to 5% or 2 ps, whichever is larger
PERCENT = 5.0
FLOOR = 2e-12

# the three splits of a period: the high phase at its written minimum, the low phase at its
# written minimum, and the duty cycle of the two minima
SPLITS = ("high_at_minimum", "low_at_minimum", "duty_of_minima")


class PulseError(Exception):
    pass


def bound(width: float) -> float:
    return max(PERCENT / 100 * abs(width), FLOOR)


def full_ramp(corner, slew: float) -> float:
    """Time for a clock edge at this slew to cross the whole swing, the longer of its rise and fall."""
    return max(corner.ramp(slew, "rise"), corner.ramp(slew, "fall"))


def _time(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PulseError(f"{what} is {value!r}, not a positive time")
    return float(value)


@dataclass(frozen=True)
class Width:
    """A functional minimum and the clock's full ramp at the same slew."""

    functional: float
    ramp: float

    @property
    def written(self) -> float:
        return max(self.functional, self.ramp)

    @property
    def ramp_set(self) -> bool:
        return self.ramp > self.functional


def meet_slews(slews: Sequence[float], functional: Sequence[float], ramps: Sequence[float]) -> list[float]:
    """Slews strictly inside an interval of the index where the functional width and the ramp cross.

    The difference of the two is taken as linear across each interval. A crossing that falls on
    a grid slew needs no new point.
    """
    if not (len(slews) == len(functional) == len(ramps)) or len(slews) < 2:
        raise PulseError(f"{len(slews)} slews, {len(functional)} widths and {len(ramps)} ramps do not make a table")
    for name, values in (("slew", slews), ("width", functional), ("ramp", ramps)):
        for value in values:
            _time(value, name)
    if any(b <= a for a, b in zip(slews, slews[1:])):
        raise PulseError(f"slews {list(slews)} do not rise")
    found = []
    differences = [f - r for f, r in zip(functional, ramps)]
    for i in range(len(slews) - 1):
        a, b = differences[i], differences[i + 1]
        if a * b < 0:
            share = a / (a - b)
            found.append(slews[i] + share * (slews[i + 1] - slews[i]))
    return found


def probe_verdict(interpolated: float, ramp: float, safe_passed: bool | None, unsafe_passed: bool | None) -> bool:
    """Whether the written width, the larger of the functional minimum and the ramp, lies within the bound.

    safe_passed is the outcome of a run at the interpolated value plus its bound, and
    unsafe_passed that of a run at the value minus its bound. Where the ramp alone decides,
    a run that was not needed may be None.
    """
    _time(interpolated, "interpolated width")
    _time(ramp, "ramp")
    limit = bound(interpolated)
    if ramp > interpolated + limit:
        return False
    if safe_passed is None:
        raise PulseError(f"the run at {interpolated + limit:.6g} s is needed and was not made")
    if ramp >= interpolated - limit:
        return bool(safe_passed)
    if unsafe_passed is None:
        raise PulseError(f"the run at {interpolated - limit:.6g} s is needed and was not made")
    return bool(safe_passed) and not unsafe_passed


def probe_runs(interpolated: float, ramp: float) -> list[float]:
    """The widths that probe_verdict needs simulated: the safe side, and the other where the ramp lies below it."""
    limit = bound(interpolated)
    if ramp > interpolated + limit:
        return []
    if ramp >= interpolated - limit:
        return [interpolated + limit]
    return [interpolated + limit, interpolated - limit]


def split_phases(split: str, period: float, high: float, low: float) -> tuple[float, float]:
    """High and low phase of a clock of this period at one split, from the written minimum widths."""
    _time(period, "period")
    _time(high, "high width")
    _time(low, "low width")
    if split == "high_at_minimum":
        phases = (high, period - high)
    elif split == "low_at_minimum":
        phases = (period - low, low)
    elif split == "duty_of_minima":
        phases = (period * high / (high + low), period * low / (high + low))
    else:
        raise PulseError(f"unknown split {split!r}; the splits are {', '.join(SPLITS)}")
    if min(phases) <= 0:
        raise PulseError(f"a period of {period:.6g} s leaves no {('low', 'high')[phases[0] <= 0]} phase "
                         f"at the split {split}")
    return phases


def largest_split(periods: dict[str, float]) -> tuple[str, float]:
    """The split that needs the longest period, and that period; the first in SPLITS order wins a tie."""
    if sorted(periods) != sorted(SPLITS):
        raise PulseError(f"periods at {sorted(periods)}, expected one at each of {', '.join(SPLITS)}")
    values = {split: _time(periods[split], f"period at {split}") for split in SPLITS}
    split = max(SPLITS, key=lambda name: (values[name], -SPLITS.index(name)))
    return split, values[split]


@dataclass
class Period:
    """The period at one clock slew: the written widths that its splits hold, the value of each split,
    and the bracket of each.

    A split whose period equals the sum of the written widths has no bracket, because a clock at that
    sum works at every split.
    """

    widths: tuple[float, float]
    values: dict[str, float]
    brackets: dict[str, bisect.Bracket | None]

    @property
    def split(self) -> str:
        return largest_split(self.values)[0]

    @property
    def value(self) -> float:
        return largest_split(self.values)[1]

    @property
    def set_by_widths(self) -> bool:
        return self.brackets[self.split] is None


@dataclass
class Widths:
    """A pulse-width or period table by clock slew, with the functional values and the ramps behind it."""

    refined: table.Refined
    functional: dict[tuple[str, float], float] = field(default_factory=dict)
    ramps: dict[float, float] = field(default_factory=dict)
    meets: list[float] = field(default_factory=list)

    def ramp_set(self, quantity: str, slew: float) -> bool:
        return self.ramps[slew] > self.functional[(quantity, slew)]


FunctionalMeasure = Callable[[list[float], list[dict[str, float]] | None], list[dict[str, float]]]
FunctionalCheck = Callable[[list[tuple[float, str, float]]], list[bool]]


def refine_widths(measure: FunctionalMeasure, slews: list[float], ramp: Callable[[float], float],
                  rounds: int = 3, check: FunctionalCheck | None = None) -> Widths:
    """Measures widths by clock slew, writes the larger of each and the ramp, and refines the written table.

    measure takes clock slews, with expected widths where the refinement has them (else None),
    and returns the functional minimum of each quantity at each. The
    slews where a functional width meets the ramp join the index before the refinement starts.
    Where check is given, a probe is decided by runs at its interpolation plus and minus the
    bound (check takes (slew, quantity, width) and says whether that width works), and only a
    probe that misses is measured in full.
    """
    found = Widths(refined=None)

    def functional(points: list[float], expected: list[dict[str, float]] | None = None) -> list[dict[str, float]]:
        results = list(measure(points, expected))
        if len(results) != len(points):
            raise PulseError(f"measure returned {len(results)} results for {len(points)} slews")
        written = []
        for slew, values in zip(points, results):
            found.ramps[slew] = _time(ramp(slew), f"ramp at {slew:.6g} s")
            entry = {}
            for quantity, value in values.items():
                found.functional[(quantity, slew)] = _time(value, f"{quantity} at {slew:.6g} s")
                entry[quantity] = Width(value, found.ramps[slew]).written
            written.append(entry)
        return written

    def written(points: list[table.Point]) -> list[dict[str, float]]:
        return functional([slew for slew, _ in points])

    # the grid, then the bends
    start = sorted(float(slew) for slew in slews)
    first = table.measure_grid(written, start, [])
    meets = set()
    for quantity in first.values:
        meets.update(meet_slews(start, [found.functional[(quantity, slew)] for slew in start],
                                [found.ramps[slew] for slew in start]))
    found.meets = sorted(meets)
    cache = {(slew, None): {quantity: float(first.values[quantity][i]) for quantity in first.values}
             for i, slew in enumerate(start)}

    def cached(points: list[table.Point], expected: list[dict[str, float]] | None = None) -> list[dict[str, float]]:
        guesses = dict(zip(points, expected)) if expected is not None else {}
        wanted = [point for point in points if point not in cache]
        if wanted:
            widths = functional([slew for slew, _ in wanted], [guesses[point] for point in wanted] if guesses else None)
            cache.update(zip(wanted, widths))
        return [cache[point] for point in points]

    def decide(items: list[tuple[table.Point, dict[str, float]]]) -> list[dict[str, bool]]:
        runs = []
        for (slew, _), expected in items:
            ramp_here = _time(ramp(slew), f"ramp at {slew:.6g} s")
            for quantity, value in expected.items():
                runs += [(slew, quantity, width) for width in probe_runs(value, ramp_here)]
        results = list(check(runs)) if runs else []
        if len(results) != len(runs):
            raise PulseError(f"check returned {len(results)} outcomes for {len(runs)} runs")
        outcomes = dict(zip(runs, results))
        verdicts = []
        for (slew, _), expected in items:
            ramp_here = ramp(slew)
            flags = {}
            for quantity, value in expected.items():
                limit = bound(value)
                flags[quantity] = probe_verdict(value, ramp_here, outcomes.get((slew, quantity, value + limit)),
                                                outcomes.get((slew, quantity, value - limit)))
            verdicts.append(flags)
        return verdicts

    within = table.within_delay(PERCENT, FLOOR)
    found.refined = table.refine(cached, sorted(set(start) | meets), [], within, rounds,
                                 check=decide if check is not None else None)
    return found
