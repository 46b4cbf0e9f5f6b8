"""ngspice writes measure errors, the timestep stop and the step-count stop
to stderr. When both streams share one pipe, stdout is block-buffered and
those lines come out ahead of the points, so ngspice must run with
line-buffered stdout (`stdbuf -oL`). A stop or error outside every point is
reported as output out of order and is never moved back into a point.
"""

from __future__ import annotations

import math
import re

MARKER = re.compile(r"^ugram point (\d+) (begin|end)$")

RESULT = re.compile(
    r"^(?P<name>[A-Za-z_][\w.]*)\s*=\s*(?P<value>\S+)"
    r"(?P<extra>(?:\s+(?:targ|trig|at|from|to)=\s*\S+)*)$"
)

# chatter inside a point
CHATTER = (
    re.compile(r"^$"),
    re.compile(r"^Doing analysis at TEMP = \S+ and TNOM = \S+$"),
    re.compile(r"^(Using|Set) (SPARSE 1\.3|KLU) as Direct Linear Solver$"),
    re.compile(r"^Reference value :\s+\S+$"),
    re.compile(r"^No\. of Data Rows : \d+$"),
    re.compile(r"^Note: (Starting (dynamic|true|spice3) gmin stepping"
               r"|(Dynamic|True|spice3) gmin stepping completed"
               r"|Go directly to gmin stepping"
               r"|Starting source stepping|Source stepping completed"
               r"|Transient op started|Transient op finished successfully)$"),
    re.compile(r"^Warning: ((Dynamic|True|spice3) gmin stepping failed|source stepping failed)$"),
    re.compile(r"^Transient operation point converge with \d+ iterations$"),
)

# The initial transient solution table is printed unless `.options noinit` is set.
INITIAL_BEGIN = re.compile(r"^Initial Transient Solution$")
INITIAL_BODY = (
    re.compile(r"^$"),
    re.compile(r"^-+$"),
    re.compile(r"^Node\s+Voltage$"),
    re.compile(r"^-+\s+-+$"),
    re.compile(r"^\S+\s+[-+0-9.eE]+$"),
)

# stop messages
TIMESTEP = re.compile(r"timestep too small", re.IGNORECASE)
OPERATING_POINT_FAILED = re.compile(r"Transient op failed", re.IGNORECASE)
STEP_LIMIT = (
    re.compile(r"^\d+\s*: condition met: stop\s+after \d+$"),
    re.compile(r"^doAnalyses: pause requested$"),
    re.compile(r"^tran simulation interrupted$"),
)

# The title line is skipped because the deck title is free text.
TITLE = re.compile(r"^Circuit: ")

# error words
ERRORS = tuple(
    re.compile(pattern, re.IGNORECASE)
    for pattern in (r"\berror\b", r"\bfailed\b", r"could not find", r"unknown subckt", r"no such",
                    r"\bfatal\b", r"\baborted\b")
)


class MeasureError(Exception):
    def __init__(self, job: str, point: int | None, message: str, line: int | None = None,
                 text: str | None = None):
        where = f"job {job or '(unnamed)'}" + (f", point {point}" if point is not None else "")
        if line is not None:
            where += f", line {line}"
        shown = f" ({text!r})" if text is not None else ""
        super().__init__(f"{where}: {message}{shown}")
        self.job = job
        self.point = point
        self.line = line
        self.reason = message


class TimestepTooSmall(MeasureError):
    pass


class StepLimit(MeasureError):
    pass


def _is_error(text: str) -> bool:
    return any(pattern.search(text) for pattern in ERRORS)


def _is_stop(text: str) -> bool:
    return bool(TIMESTEP.search(text)) or any(pattern.match(text) for pattern in STEP_LIMIT)


class _Point:
    def __init__(self, index: int, expected: list[str], job: str):
        self.index = index
        self.job = job
        self.names = {name.lower(): name for name in expected}
        if len(self.names) != len(expected):
            raise MeasureError(job, index, f"expected names repeat: {expected}")
        self.values: dict[str, float] = {}
        self.stop: MeasureError | None = None
        self.problem: MeasureError | None = None
        self.initial = False

    def fail(self, kind: type[MeasureError], message: str, line: int, text: str) -> None:
        error = kind(self.job, self.index, message, line, text)
        if kind is MeasureError:
            self.problem = self.problem or error
        else:
            self.stop = self.stop or error

    def take(self, line: int, text: str) -> None:
        if self.initial:
            if any(pattern.match(text) for pattern in INITIAL_BODY):
                return
            self.initial = False
        if INITIAL_BEGIN.match(text):
            self.initial = True
            return
        if OPERATING_POINT_FAILED.search(text):
            self.fail(MeasureError, "transient operating point failed", line, text)
            return
        if TIMESTEP.search(text):
            self.fail(TimestepTooSmall, "transient stopped on timestep too small", line, text)
            return
        if any(pattern.match(text) for pattern in STEP_LIMIT):
            self.fail(StepLimit, "transient stopped at the step-count limit", line, text)
            return
        found = RESULT.match(text)
        if found:
            self.result(found, line, text)
            return
        if any(pattern.match(text) for pattern in CHATTER):
            return
        if _is_error(text):
            self.fail(MeasureError, "measure failed" if "meas" in text.lower() else "ngspice error",
                      line, text)
            return
        self.fail(MeasureError, "unparsed line", line, text)

    def result(self, found: re.Match, line: int, text: str) -> None:
        key = found["name"].lower()
        if key not in self.names:
            self.fail(MeasureError, f"unexpected name {found['name']}", line, text)
            return
        name = self.names[key]
        if name in self.values:
            self.fail(MeasureError, f"{name} printed twice", line, text)
            return
        try:
            value = float(found["value"])
        except ValueError:
            self.fail(MeasureError, f"{name} is not a number", line, text)
            return
        if not math.isfinite(value):
            self.fail(MeasureError, f"{name} is not a finite number", line, text)
            return
        self.values[name] = value

    def finish(self, line: int, text: str) -> dict[str, float]:
        if self.stop:
            raise self.stop
        if self.problem:
            raise self.problem
        missing = [name for name in self.names.values() if name not in self.values]
        if missing:
            raise MeasureError(self.job, self.index, f"missing {', '.join(missing)}", line, text)
        return self.values


def parse(text: str, expected: list[list[str]], job: str = "") -> list[dict[str, float]]:
    """The measures of every point, each a dict of exactly the names in expected[i]."""
    results: list[dict[str, float]] = []
    point: _Point | None = None
    number = 0

    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        marker = MARKER.match(line)

        # markers
        if marker:
            index, edge = int(marker[1]), marker[2]
            if edge == "begin":
                if point is not None:
                    raise MeasureError(job, point.index, f"point {index} begins before point {point.index} ends",
                                       number, raw)
                if index != len(results):
                    raise MeasureError(job, index, f"point {index} begins where point {len(results)} should",
                                       number, raw)
                if index >= len(expected):
                    raise MeasureError(job, index, f"only {len(expected)} points are expected", number, raw)
                point = _Point(index, expected[index], job)
            else:
                if point is None or point.index != index:
                    raise MeasureError(job, index, f"end of point {index} without its begin", number, raw)
                results.append(point.finish(number, raw))
                point = None
            continue

        # lines between markers
        if point is not None:
            point.take(number, line)
        elif TITLE.match(line):
            continue
        elif _is_stop(line):
            raise MeasureError(job, None, "stop message outside every point, so ngspice output is out of "
                               "order (stdout must be line-buffered)", number, raw)
        elif _is_error(line):
            raise MeasureError(job, None, "ngspice error outside every point", number, raw)

    if point is not None:
        raise MeasureError(job, point.index, "output ends inside the point", number)
    if len(results) != len(expected):
        raise MeasureError(job, len(results), f"point {len(results)} is missing "
                           f"({len(expected)} expected, {len(results)} found)")
    return results
