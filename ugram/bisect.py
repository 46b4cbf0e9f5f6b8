from __future__ import annotations

import math
from collections.abc import Callable
from dataclasses import dataclass

import numpy as np


class BisectError(Exception):
    pass


class BracketError(BisectError):
    def __init__(self, search: int, passing: float, failing: float, passing_passed: bool, failing_passed: bool):
        def outcome(passed: bool) -> str:
            return "passes" if passed else "fails"

        super().__init__(
            f"search {search} does not bracket: passing end {passing:.6g} {outcome(passing_passed)}, "
            f"failing end {failing:.6g} {outcome(failing_passed)}"
        )
        self.search = search
        self.passing = passing
        self.failing = failing


@dataclass
class Bracket:
    passing: float
    failing: float
    steps: int
    # the rival search whose tested failing end lies beyond this passing end (FLOOR for the search's floor);
    # the failing end is then the search's own untested end, and the bracket was left wider than the resolution
    beaten_by: int | None = None

    @property
    def width(self) -> float:
        return abs(self.failing - self.passing)


# beaten_by of a search that fell below its floor
FLOOR = -1


def fixed_resolution(bound: float) -> Callable[[float], float]:
    return lambda passing: bound / 10


def relative_resolution(percent: float, absolute: float) -> Callable[[float], float]:
    return lambda passing: max(percent / 100 * abs(passing), absolute) / 10


# a tenth of each bound
setup_hold_resolution = fixed_resolution(5e-12)
pulse_resolution = relative_resolution(5.0, 2e-12)


Evaluate = Callable[[list[tuple[int, float]]], list[bool]]


def _outcomes(evaluate: Evaluate, points: list[tuple[int, float]]) -> list[bool]:
    results = list(evaluate(points))
    if len(results) != len(points):
        raise BisectError(f"evaluate returned {len(results)} results for {len(points)} points")
    for (index, value), result in zip(points, results):
        if not isinstance(result, (bool, np.bool_)):
            raise BisectError(f"search {index}: evaluate returned {result!r} for {value:.6g}, not a pass or fail")
    return [bool(result) for result in results]


def _done(bracket: Bracket, resolution: Callable[[float], float], index: int) -> bool:
    limit = resolution(bracket.passing)
    if not (math.isfinite(limit) and limit > 0):
        raise BisectError(f"search {index}: resolution {limit!r} at {bracket.passing:.6g} is not positive")
    return bracket.width < limit


def bisect(evaluate: Evaluate,
           searches: list[tuple[float, float]],
           resolution: Callable[[float], float],
           max_rounds: int = 64,
           guesses: list[float | None] | None = None,
           spread: float | list[float] = 0.0,
           rivals: list[list[int]] | None = None,
           floors: list[float | None] | None = None) -> list[Bracket]:
    """Halves every (passing end, failing end) bracket until it is narrower than resolution(passing end).

    evaluate takes (search index, value) pairs, so that it can set up each
    search's own stimulus, and returns True where the point passes. One call
    carries the points of one round for every search.

    A search with a guess starts from guess plus and minus spread instead of
    its ends, and steps out by three times as far on a side that does not
    pass or fail as it must, up to the search's own ends. An end reached that
    way which still does not pass or fail as it must is a BracketError, as is
    a pass found beyond a fail. spread is one width for every search or a
    list with one per search.

    Where only the largest of some searches is wanted, rivals gives each
    search the searches it is compared with. A search stops, beaten, once its
    tested passing end lies beyond a rival's tested failing end (on the
    rival's failing side), because its value is then short of the rival's
    whatever the rest of either search finds. The rival that is not beaten
    runs to the resolution as it would alone. A floor is a failing end tested
    elsewhere (another run's search of a value that competes with this one),
    and beats a search in the same way.
    """
    guesses = list(guesses) if guesses is not None else [None] * len(searches)
    if len(guesses) != len(searches):
        raise BisectError(f"{len(guesses)} guesses for {len(searches)} searches")
    rivals = [list(each) for each in rivals] if rivals is not None else [[] for _ in searches]
    if len(rivals) != len(searches):
        raise BisectError(f"rivals for {len(rivals)} searches, not {len(searches)}")
    floors = list(floors) if floors is not None else [None] * len(searches)
    if len(floors) != len(searches):
        raise BisectError(f"floors for {len(floors)} searches, not {len(searches)}")
    for index, floor in enumerate(floors):
        if floor is not None and not (isinstance(floor, (int, float)) and math.isfinite(floor)):
            raise BisectError(f"search {index}: floor {floor!r} is not a finite value")
    brackets: list[Bracket | None] = []
    limits = []
    for index, (passing, failing) in enumerate(searches):
        if not (math.isfinite(passing) and math.isfinite(failing)):
            raise BisectError(f"search {index}: ends {passing!r} and {failing!r} must be finite")
        if passing == failing:
            raise BisectError(f"search {index}: both ends are {passing:.6g}")
        limits.append((float(passing), float(failing)))
        brackets.append(Bracket(float(passing), float(failing), 0) if guesses[index] is None else None)
    if not limits:
        return []
    for index, others in enumerate(rivals):
        for other in others:
            if not isinstance(other, int) or isinstance(other, bool) or not 0 <= other < len(limits) \
                    or other == index:
                raise BisectError(f"search {index}: rival {other!r} is not another search")
            if (limits[other][0] > limits[other][1]) != (limits[index][0] > limits[index][1]):
                raise BisectError(f"search {index}: rival {other} passes on the other side")
    spreads = list(spread) if isinstance(spread, (list, tuple)) else [spread] * len(searches)
    if len(spreads) != len(searches):
        raise BisectError(f"{len(spreads)} spreads for {len(searches)} searches")
    for index, (guess, width) in enumerate(zip(guesses, spreads)):
        if guess is not None and not (isinstance(width, (int, float)) and math.isfinite(width) and width > 0):
            raise BisectError(f"search {index}: a guessed search needs a positive spread, not {width!r}")

    # both ends of every search without a guess
    ends = [(index, value) for index, bracket in enumerate(brackets) if bracket is not None
            for value in (bracket.passing, bracket.failing)]
    if ends:
        outcomes = iter(_outcomes(evaluate, ends))
        for index, bracket in enumerate(brackets):
            if bracket is None:
                continue
            passed, failed = next(outcomes), next(outcomes)
            bracket.steps = 2
            if not passed or failed:
                raise BracketError(index, bracket.passing, bracket.failing, passed, failed)

    # brackets grown around the guesses
    found = _bracket_guesses(evaluate, limits, guesses, brackets, spreads, max_rounds, rivals, floors)

    # midpoint rounds
    rounds = 0
    while True:
        for index, bracket in enumerate(found):
            if bracket.beaten_by is None:
                fails = {other: None if found[other].beaten_by is not None else found[other].failing
                         for other in rivals[index]}
                bracket.beaten_by = _beaten(limits[index], bracket.passing, fails, floors[index])
        unfinished = [index for index, bracket in enumerate(found)
                      if bracket.beaten_by is None and not _done(bracket, resolution, index)]
        if not unfinished:
            return found
        rounds += 1
        if rounds > max_rounds:
            raise BisectError(f"searches {unfinished} still open after {max_rounds} rounds")
        middles = [(i, (found[i].passing + found[i].failing) / 2) for i in unfinished]
        for (index, middle), passed in zip(middles, _outcomes(evaluate, middles)):
            bracket = found[index]
            if passed:
                bracket.passing = middle
            else:
                bracket.failing = middle
            bracket.steps += 1


def _beaten(limit: tuple[float, float], passing: float, rival_fails: dict[int, float | None],
            floor: float | None = None) -> int | None:
    """FLOOR or the first rival whose tested failing end lies beyond a tested passing end, on its failing side.

    A rival without a tested failing end (None) beats nothing.
    """
    toward = 1.0 if limit[0] > limit[1] else -1.0
    fails = {other: failing for other, failing in rival_fails.items() if failing is not None}
    if floor is not None:
        fails[FLOOR] = floor
    for other, failing in sorted(fails.items()):
        if toward * (failing - passing) > 0:
            return other
    return None


def _bracket_guesses(evaluate: Evaluate, limits: list[tuple[float, float]], guesses: list[float | None],
                     brackets: list[Bracket | None], spreads: list[float], max_rounds: int,
                     rivals: list[list[int]], floors: list[float | None]) -> list[Bracket]:
    passes: dict[int, float] = {}
    fails: dict[int, float] = {}
    steps = {index: 0 for index, bracket in enumerate(brackets) if bracket is None}
    reach = {index: float(spreads[index]) for index in steps}
    beaten: dict[int, int] = {}

    def tested_fail(other: int) -> float | None:
        if other in beaten:
            return None
        if brackets[other] is not None:
            return brackets[other].failing
        return fails.get(other)

    for _ in range(max_rounds):
        for index in steps:
            if index in passes and index not in fails and index not in beaten:
                winner = _beaten(limits[index], passes[index], {other: tested_fail(other) for other in rivals[index]},
                                 floors[index])
                if winner is not None:
                    beaten[index] = winner
        open_searches = [index for index in steps
                         if (index not in passes or index not in fails) and index not in beaten]
        if not open_searches:
            break
        points = []
        for index in open_searches:
            passing, failing = limits[index]
            toward = 1.0 if passing > failing else -1.0
            guess = min(max(guesses[index], min(limits[index])), max(limits[index]))
            if index not in passes:
                value = guess + toward * reach[index]
                points.append((index, passing if toward * (value - passing) >= 0 else value))
            if index not in fails:
                value = guess - toward * reach[index]
                points.append((index, failing if toward * (failing - value) >= 0 else value))
            reach[index] *= 3
        for (index, value), passed in zip(points, _outcomes(evaluate, points)):
            passing, failing = limits[index]
            toward = 1.0 if passing > failing else -1.0
            steps[index] += 1
            if passed:
                if index in fails and toward * (value - fails[index]) <= 0:
                    raise BracketError(index, value, fails[index], True, False)
                if index not in passes or toward * (value - passes[index]) < 0:
                    passes[index] = value
            else:
                if index in passes and toward * (passes[index] - value) <= 0:
                    raise BracketError(index, passes[index], value, True, False)
                if index not in fails or toward * (value - fails[index]) > 0:
                    fails[index] = value
            if value == passing and not passed:
                raise BracketError(index, passing, fails.get(index, failing), False, False)
            if value == failing and passed:
                raise BracketError(index, passes.get(index, passing), failing, True, True)
    else:
        missing = sorted(index for index in steps
                         if (index not in passes or index not in fails) and index not in beaten)
        raise BisectError(f"searches {missing}"
                          f" found no bracket in {max_rounds} rounds")
    out = []
    for index, bracket in enumerate(brackets):
        if bracket is not None:
            out.append(bracket)
        elif index in beaten:
            out.append(Bracket(passes[index], limits[index][1], steps[index], beaten_by=beaten[index]))
        else:
            out.append(Bracket(passes[index], fails[index], steps[index]))
    return out
