"""Pulse widths and the minimum period of the macro, searched on the whole slice over one column's pattern."""

from __future__ import annotations

import dataclasses
import itertools
import math
import time
from collections.abc import Callable, Sequence
from dataclasses import dataclass, field
from pathlib import Path

from ugram import arcs, bisect, liberty, macro, ngspice, pulse, table
from ugram.macro import Clock, Operation
from ugram.results import Cell, Pin, Table, Timing

DECK = "slice_clock.sp.j2"

RESULTS = "clock.json"
CHECKS = "clock_checks.json"
# the pulse widths, saved as soon as they are measured
WIDTHS = "clock_widths.json"

# rows a, b and c of column 0
A, B, C = 0, 1, 2

# Every cell starts at 0. The pattern writes 1 to a, reads the stored 0 from b, writes 0 to c and then 1 over
# it, reads c, reads b again and writes 1 over its 0. The write of 1 right after the write of 0 starts from BL at
# 0 V and sets the high phase. A read of a stored 0 discharges BL through one access device.
PATTERN = (Operation(A, True, 1), Operation(B, False, 0), Operation(C, True, 0), Operation(C, True, 1),
           Operation(C, False, 1), Operation(B, False, 0), Operation(B, True, 1))

# CLK is high at the operating point, so every bit line starts precharged, and the first low phase only lets
# the registers take the first operation
START_HIGH = 2e-9
FIRST_LOW = 2e-9

# the phase that a pulse-width search holds long
LONG = Clock(high=6e-9, low=12e-9)

# ends of the width searches, passing end first
ENDS = {"high": (LONG.high, 0.5e-9), "low": (LONG.low, 2e-9)}

# min_pulse_width holds the high pulse in rise_constraint and the low pulse in fall_constraint
QUANTITIES = {"rise_constraint": "high", "fall_constraint": "low"}

# pass or fail on read values and CLK to DOUT within 5% takes this step on the slice
STEP = 20e-12

# DOUT is judged this long before the next clock edge begins to rise
JUDGE_MARGIN = macro.JUDGE_MARGIN

INPUTS = ("addr0", "addr1", "addr2", "addr3", "din", "we")

# each part of a probe's window blends into the next over this time
WINDOW_EDGE = 20e-12

# the write enable register starts at 0, so that the first low phase cannot write a cell
WRITE_ENABLE = "xslice.we_q"


class ClockError(Exception):
    pass


def _is_time(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


# the pattern

def check_pattern(operations: Sequence[Operation]) -> None:
    """Each read must return what the last write to its address left there, every cell starting at 0."""
    stored = {address: 0 for address in range(macro.ADDRESSES)}
    if not operations:
        raise ClockError("the pattern holds no operation")
    for number, operation in enumerate(operations):
        if not 0 <= operation.address < macro.ADDRESSES or operation.data not in (0, 1):
            raise ClockError(f"operation {number}: address {operation.address} or data {operation.data} is invalid")
        if operation.write:
            stored[operation.address] = operation.data
        elif stored[operation.address] != operation.data:
            raise ClockError(f"operation {number} reads {operation.data} at address {operation.address}, "
                             f"which holds {stored[operation.address]}")


def dout_edges(operations: Sequence[Operation]) -> list[tuple[int, str]]:
    """The rising clock edges at which DOUT moves, with the direction: edge n+1 puts operation n on DOUT."""
    found = []
    for number in range(1, len(operations)):
        before, after = operations[number - 1].data, operations[number].data
        if before != after:
            found.append((number + 1, "rise" if after else "fall"))
    if {edge for _, edge in found} != set(arcs.EDGES):
        raise ClockError("the pattern must make DOUT rise and fall after its first operation")
    return found


# CLK to DOUT from the written table

@dataclass
class ClockToOutput:
    """cell_rise and cell_fall of CLK to DOUT[0] from a written macro library, in seconds and farads."""

    slews: list[float]
    loads: list[float]
    values: dict[str, list[list[float]]]

    @classmethod
    def read(cls, library_path: Path, variant: str = "hd") -> "ClockToOutput":
        library = liberty.read_library(Path(library_path))
        seconds, farads = liberty.library_scales(library)
        values = {}
        index = None
        for edge in arcs.EDGES:
            index_1, index_2, found = liberty.read_table(library, macro.slice_name(variant), "DOUT[0]", "CLK",
                                                         "rising_edge", f"cell_{edge}")
            if index_1.size < 2 or index_2.size < 2:
                raise ClockError(f"{library_path}: CLK to DOUT[0] cell_{edge} is not a table by slew and load")
            here = ([x * seconds for x in index_1], [x * farads for x in index_2])
            if index is not None and here != index:
                raise ClockError(f"{library_path}: cell_rise and cell_fall of CLK to DOUT[0] differ in their indices")
            index = here
            values[edge] = [[v * seconds for v in row] for row in found]
        return cls(index[0], index[1], values)

    def value(self, edge: str, slew: float, load: float) -> float:
        if edge not in self.values:
            raise ClockError(f"CLK to DOUT has no {edge} edge")
        return table.interpolate(self.slews, self.loads, self.values[edge], slew, load)


# one run of the pattern

@dataclass
class Verdict:
    """What one run of the pattern at one clock showed."""

    slew: float
    clock: Clock
    wrong: list[int]
    delays: dict[str, float]
    tables: dict[str, float]

    def bound(self, name: str) -> float:
        return pulse.bound(self.tables[name])

    @property
    def late(self) -> list[str]:
        """Measured DOUT edges whose CLK to DOUT lies outside 5% or 2 ps of the table."""
        return [name for name in self.delays if abs(self.delays[name] - self.tables[name]) > self.bound(name)]

    @property
    def reads_correct(self) -> bool:
        return not self.wrong

    @property
    def passed(self) -> bool:
        return self.reads_correct and not self.late

    def text(self) -> str:
        if self.passed:
            return "works"
        parts = []
        if self.wrong:
            parts.append(f"operations {', '.join(str(number) for number in self.wrong)} read wrong")
        for name in self.late:
            parts.append(f"{name} {self.delays[name] * 1e12:.1f} ps against {self.tables[name] * 1e12:.1f} ps")
        return "; ".join(parts)


def judge(corner: arcs.Corner, point: dict, values: dict[str, float], reference: ClockToOutput,
          operations: Sequence[Operation] = PATTERN) -> Verdict:
    """The verdict of one run: every DOUT value against half the supply, and CLK to DOUT at each edge of DOUT."""
    wrong = []
    for number, (name, _) in enumerate(point["judge"]):
        level = values.get(name)
        if not isinstance(level, float) or not math.isfinite(level):
            raise ClockError(f"{name} is {level!r}, not a DOUT level")
        if (level > corner.vdd / 2) != bool(operations[number].data):
            wrong.append(number)
    delays, tables = {}, {}
    for delay in point["delays"]:
        measured = values.get(delay["name"])
        if not isinstance(measured, float) or not math.isfinite(measured):
            raise ClockError(f"{delay['name']} is {measured!r}, not a CLK to DOUT delay")
        delays[delay["name"]] = measured
        tables[delay["name"]] = reference.value(delay["edge"], point["slew"], point["load"])
    return Verdict(point["slew"], point["clock"], wrong, delays, tables)


@dataclass
class SliceClock:
    """The whole slice run over the pattern at a clock of given phases and slew, DOUT on one load."""

    corner: arcs.Corner
    netlist: Path
    reference: ClockToOutput
    load: float
    variant: str = "hd"
    step: float = STEP
    operations: tuple[Operation, ...] = PATTERN
    _jobs: itertools.count = field(default_factory=itertools.count, repr=False)

    def __post_init__(self) -> None:
        check_pattern(self.operations)
        if not Path(self.netlist).is_file():
            raise ClockError(f"no slice netlist at {self.netlist}")
        if not _is_time(self.step):
            raise ClockError(f"the step {self.step!r} is not a positive time")

    @property
    def name(self) -> str:
        return f"{macro.slice_name(self.variant)}.clock"

    def point(self, slew: float, clock: Clock) -> dict:
        """Sources and measure times of one run; every clock edge takes the slew, and phases run 50% to 50%."""
        corner = self.corner
        for name, value in (("clock slew", slew), ("high phase", clock.high), ("low phase", clock.low)):
            if not _is_time(value):
                raise ClockError(f"a slice clock run needs a positive {name}, not {value!r}")
        count = len(self.operations)
        rise_ramp = corner.ramp(slew, "rise")

        # the clock
        moment = START_HIGH
        events = [(moment, "fall")]
        moment += FIRST_LOW
        rising = [moment]
        events.append((moment, "rise"))
        for number in range(count + 1):
            fall = moment + clock.high
            events.append((fall, "fall"))
            moment = fall + clock.low
            rising.append(moment)
            if number < count:
                events.append((moment, "rise"))
        pwl = [("clk", arcs.pwl(corner, 1, events, slew))]

        # the inputs of operation n move half way through the high phase after edge n-1
        first = self.levels(self.operations[0])
        changes: dict[str, list[tuple[float, int]]] = {name: [] for name in INPUTS}
        for number in range(1, count):
            for name, level in self.levels(self.operations[number]).items():
                changes[name].append((rising[number - 1] + clock.high / 2, level))
        pwl += [(name, macro.digital_pwl(first[name], changes[name], corner.vdd)) for name in INPUTS]

        # DOUT of operation n is judged just before edge n+2
        judges = [rising[number + 2] - rise_ramp / 2 - JUDGE_MARGIN for number in range(count)]
        delays = []
        for edge_number, edge in dout_edges(self.operations):
            start = rising[edge_number] - rise_ramp / 2
            cut = judges[edge_number - 1]
            probe = f"probe_{edge_number}"
            pwl.append((f"start_{edge_number}", self.step_pwl(start)))
            pwl.append((f"cut_{edge_number}", self.step_pwl(cut)))
            delays.append({"name": f"clock_to_dout_{edge_number}", "start": start, "probe": probe,
                           "edge": edge, "threshold": corner.threshold(f"output_threshold_pct_{edge}")})
        return {
            "slew": slew,
            "clock": clock,
            "load": self.load,
            "pwl": pwl,
            "judge": [(f"dout_{number}", moment) for number, moment in enumerate(judges)],
            "delays": delays,
            "tstop": judges[-1] + JUDGE_MARGIN / 2,
            "tmax": self.step,
        }

    @staticmethod
    def step_pwl(moment: float) -> str:
        """A control voltage that ramps from 0 to 1 over WINDOW_EDGE from moment."""
        return " ".join(f"{ngspice.number(t)} {v}" for t, v in
                        ((0.0, 0), (moment, 0), (moment + WINDOW_EDGE, 1)))

    @staticmethod
    def levels(operation: Operation) -> dict[str, int]:
        found = {f"addr{bit}": operation.address >> bit & 1 for bit in range(4)}
        found.update(din=operation.data if operation.write else 0, we=int(operation.write))
        return found

    def probes(self) -> list[dict]:
        corner = self.corner
        found = []
        for edge_number, edge in dout_edges(self.operations):
            old = 0.0 if edge == "rise" else corner.vdd
            found.append({"name": f"probe_{edge_number}", "start": f"start_{edge_number}",
                          "cut": f"cut_{edge_number}", "old": old, "new": corner.vdd - old})
        return found

    def context(self, first: dict) -> dict:
        corner = self.corner
        initial = []
        for address in range(macro.ADDRESSES):
            initial += [(macro.cell_node(address, "q"), 0.0), (macro.cell_node(address, "qb"), corner.vdd)]
        initial.append((WRITE_ENABLE, 0.0))
        return {
            "slice": macro.slice_name(self.variant),
            "operations": macro.describe(list(self.operations)),
            "header": corner.header_text,
            "netlist": str(Path(self.netlist).resolve()),
            "temp": corner.temp,
            "vdd": corner.vdd,
            "connections": "clk addr0 addr1 addr2 addr3 din we oe_b dout vpwr vgnd",
            "first": first["pwl"],
            "load": self.load,
            "probes": self.probes(),
            "initial": initial,
            "clock_threshold": corner.threshold("input_threshold_pct_rise"),
        }

    def run(self, name: str, runs: Sequence[tuple[float, Clock]]) -> list[Verdict]:
        """The verdict of each (clock slew, clock) run, all in one ngspice job."""
        if not runs:
            return []
        points = [self.point(slew, clock) for slew, clock in runs]
        measures = [judged for judged, _ in points[0]["judge"]] + [delay["name"] for delay in points[0]["delays"]]
        job = ngspice.Job(f"{name}.{next(self._jobs)}", DECK, self.context(points[0]), points, measures)
        results = ngspice.run(job)
        return [judge(self.corner, point, values, self.reference, self.operations)
                for point, values in zip(points, results)]


def slice_clock(corner: arcs.Corner, netlist: Path, library_path: Path, variant: str = "hd",
                step: float = STEP) -> SliceClock:
    """The bench on a slice netlist, with CLK to DOUT from the written library at its smallest DOUT load.

    The smallest load gives the shortest CLK to DOUT, against which a late capture of the DOUT register
    shows most.
    """
    reference = ClockToOutput.read(library_path, variant)
    cell = macro.slice_name(variant)
    bench = dataclasses.replace(corner, netlists={**corner.netlists, cell: Path(netlist)})
    return SliceClock(bench, Path(netlist), reference, reference.loads[0], variant, step)


# pulse widths

def width_clock(quantity: str, width: float) -> Clock:
    """The clock of a pulse-width run: the pulse under test, the other phase held long."""
    if quantity not in QUANTITIES:
        raise ClockError(f"a pulse width is one of {', '.join(QUANTITIES)}, not {quantity!r}")
    if QUANTITIES[quantity] == "high":
        return Clock(high=width, low=LONG.low)
    return Clock(high=LONG.high, low=width)


def width_values(bench: SliceClock, name: str, slews: Sequence[float],
                 expected: list[dict[str, float]] | None = None
                 ) -> tuple[list[dict[str, float]], dict[tuple[str, float], bisect.Bracket]]:
    """The least high and low pulse at each clock slew, each with the other phase held long.

    Where expected widths are given, each search starts from a bracket of its bound on each side.
    """
    searches = [(quantity, slew) for quantity in QUANTITIES for slew in slews]
    counter = itertools.count()

    def evaluate(items: list[tuple[int, float]]) -> list[bool]:
        runs = [(searches[i][1], width_clock(searches[i][0], value)) for i, value in items]
        return [verdict.passed for verdict in bench.run(f"{name}.{next(counter)}", runs)]

    ends = [ENDS[QUANTITIES[quantity]] for quantity, _ in searches]
    if expected is None:
        found = bisect.bisect(evaluate, ends, bisect.pulse_resolution)
    else:
        if len(expected) != len(slews):
            raise ClockError(f"{name}: {len(expected)} expected widths for {len(slews)} slews")
        guesses = [expected[slews.index(slew)][quantity] for quantity, slew in searches]
        found = bisect.bisect(evaluate, ends, bisect.pulse_resolution, guesses=guesses,
                              spread=[pulse.bound(guess) for guess in guesses])
    brackets = {search: bracket for search, bracket in zip(searches, found)}
    values = [{quantity: brackets[(quantity, slew)].passing for quantity in QUANTITIES} for slew in slews]
    return values, brackets


def width_works(bench: SliceClock, name: str, runs: Sequence[tuple[float, str, float]]) -> list[bool]:
    """Whether each (clock slew, quantity, width) run works with its other phase held long."""
    return [verdict.passed for verdict in
            bench.run(name, [(slew, width_clock(quantity, width)) for slew, quantity, width in runs])]


def _table(refined, quantity: str, pairs: list) -> Table:
    return arcs._table(refined, quantity, "related_pin_transition", "", brackets=pairs)


def width_table(bench: SliceClock, slews: Sequence[float], rounds: int = 3
                ) -> tuple[Timing, pulse.Widths, dict[tuple[str, float], bisect.Bracket]]:
    """min_pulse_width of CLK by clock slew, under the full-ramp rule, refined with probes decided by runs."""
    counter = itertools.count()
    brackets: dict[tuple[str, float], bisect.Bracket] = {}

    def measure(points: list[float], expected: list[dict[str, float]] | None = None) -> list[dict[str, float]]:
        values, found = width_values(bench, f"{bench.name}.width.{next(counter)}", points, expected)
        brackets.update(found)
        return values

    def check(runs: list[tuple[float, str, float]]) -> list[bool]:
        return width_works(bench, f"{bench.name}.width.check.{next(counter)}", runs)

    found = pulse.refine_widths(measure, list(slews), lambda slew: pulse.full_ramp(bench.corner, slew), rounds,
                                check)
    refined = found.refined
    tables = {}
    for quantity in QUANTITIES:
        pairs = [[brackets[(quantity, slew)].passing, brackets[(quantity, slew)].failing] for slew in refined.index_1]
        tables[quantity] = _table(refined, quantity, pairs)
        tables[quantity].ramp_set = [found.ramp_set(quantity, slew) for slew in refined.index_1]
        tables[quantity].meets = list(found.meets)
    return Timing(related_pin="CLK", timing_type="min_pulse_width", tables=tables), found, brackets


# the period

def period_clock(split: str, period: float, widths: tuple[float, float]) -> Clock:
    return Clock(*pulse.split_phases(split, period, *widths))


def period_ends(widths: tuple[float, float]) -> tuple[float, float]:
    """Passing and failing end of a period search: a clock whose shorter phases are the pulse-width runs' own,
    and the sum of the written widths."""
    high, low = widths
    return max(high + LONG.low, LONG.high + low), high + low


def period_values(bench: SliceClock, name: str, slews: Sequence[float], widths: Sequence[tuple[float, float]],
                  expected: list[float] | None = None) -> list[pulse.Period]:
    """The least period at each clock slew, searched at the three splits of the written widths.

    A clock at the sum of the written widths has the same phases at every split, so it is run once, and
    where it works it is the period at every split. Elsewhere each split is bisected between that sum and
    period_ends, or from a bracket of its bound around an expected period.
    """
    if len(widths) != len(slews):
        raise ClockError(f"{name}: {len(widths)} pairs of widths for {len(slews)} clock slews")
    if expected is not None and len(expected) != len(slews):
        raise ClockError(f"{name}: {len(expected)} expected periods for {len(slews)} clock slews")
    sums = bench.run(f"{name}.sum", [(slew, Clock(*pair)) for slew, pair in zip(slews, widths)])

    searches, guesses = [], []
    for number, (slew, pair, verdict) in enumerate(zip(slews, widths, sums)):
        if verdict.passed:
            continue
        for split in pulse.SPLITS:
            searches.append((number, split))
            guesses.append(None if expected is None else expected[number])
    counter = itertools.count()

    def evaluate(items: list[tuple[int, float]]) -> list[bool]:
        runs = [(slews[searches[i][0]], period_clock(searches[i][1], value, widths[searches[i][0]]))
                for i, value in items]
        return [verdict.passed for verdict in bench.run(f"{name}.split.{next(counter)}", runs)]

    found = []
    if searches:
        ends = [period_ends(widths[number]) for number, _ in searches]
        spreads = [pulse.bound(guess) if guess is not None else 0.0 for guess in guesses]
        found = bisect.bisect(evaluate, ends, bisect.pulse_resolution,
                              guesses=guesses if expected is not None else None,
                              spread=spreads if expected is not None else 0.0)
    by_search = dict(zip(searches, found))

    periods = []
    for number, pair in enumerate(widths):
        values, brackets = {}, {}
        for split in pulse.SPLITS:
            bracket = by_search.get((number, split))
            values[split] = pair[0] + pair[1] if bracket is None else bracket.passing
            brackets[split] = bracket
        periods.append(pulse.Period(tuple(pair), values, brackets))
    return periods


def period_works(bench: SliceClock, name: str, runs: Sequence[tuple[float, float, tuple[float, float]]]
                 ) -> list[bool]:
    """Whether a clock of each (slew, period, written widths) works at all three splits."""
    clocks = [(slew, period_clock(split, period, pair)) for slew, period, pair in runs for split in pulse.SPLITS]
    verdicts = bench.run(name, clocks)
    size = len(pulse.SPLITS)
    return [all(verdict.passed for verdict in verdicts[i * size:(i + 1) * size]) for i in range(len(runs))]


def written_widths(widths: Timing) -> Callable[[float], tuple[float, float]]:
    """The written high and low widths at any clock slew, interpolated as STA looks them up."""
    high, low = widths.tables["rise_constraint"], widths.tables["fall_constraint"]

    def at(slew: float) -> tuple[float, float]:
        return (table.interpolate(high.index_1, [], high.values, slew),
                table.interpolate(low.index_1, [], low.values, slew))

    return at


def period_table(bench: SliceClock, widths: Timing, rounds: int = 3
                 ) -> tuple[Timing, pulse.Widths, dict[float, pulse.Period]]:
    """minimum_period of CLK, searched at each slew of the pulse widths and refined by slew.

    A probe passes where its interpolation plus the bound works at every split and its interpolation
    minus the bound fails at one or more; one whose shorter side lies at or below the sum of the widths
    needs only the first.
    """
    written = written_widths(widths)
    counter = itertools.count()
    periods: dict[float, pulse.Period] = {}

    def measure(slews: list[float], expected: list[dict[str, float]] | None = None) -> list[dict[str, float]]:
        guesses = None if expected is None else [entry["rise_constraint"] for entry in expected]
        found = period_values(bench, f"{bench.name}.period.{next(counter)}", slews,
                              [written(slew) for slew in slews], guesses)
        periods.update(zip(slews, found))
        return [{"rise_constraint": period.value, "fall_constraint": period.value} for period in found]

    def check(runs: list[tuple[float, str, float]]) -> list[bool]:
        # both tables hold the period, so each (slew, period) is run once
        unique = list(dict.fromkeys((slew, value) for slew, _, value in runs))
        outcomes = period_works(bench, f"{bench.name}.period.check.{next(counter)}",
                                [(slew, value, written(slew)) for slew, value in unique])
        verdict = dict(zip(unique, outcomes))
        return [verdict[(slew, value)] for slew, _, value in runs]

    found = pulse.refine_widths(measure, list(widths.tables["rise_constraint"].index_1),
                                lambda slew: sum(written(slew)), rounds, check)
    refined = found.refined
    tables = {}
    for quantity in QUANTITIES:
        entries = [periods[slew] for slew in refined.index_1]
        pairs = [[entry.value, None if entry.set_by_widths else entry.brackets[entry.split].failing]
                 for entry in entries]
        tables[quantity] = _table(refined, quantity, pairs)
        tables[quantity].ramp_set = [entry.set_by_widths for entry in entries]
        tables[quantity].splits = [entry.split for entry in entries]
    # rise_constraint and fall_constraint both hold the period, which OpenSTA looks up at the clock's slew
    return Timing(related_pin="CLK", timing_type="minimum_period", tables=tables), found, periods


# the whole run

def clock_cell(variant: str, timings: list[Timing], notes: list[str]) -> Cell:
    kinds = sorted(timing.timing_type for timing in timings)
    if not set(kinds) <= {"min_pulse_width", "minimum_period"} or len(set(kinds)) != len(kinds) or not kinds:
        raise ClockError(f"the macro's clock pin takes one min_pulse_width and one minimum_period, not {kinds}")
    return Cell(name=macro.slice_name(variant), area=0.0,
                pins=[Pin(name="CLK", direction="input", clock=True, timing=list(timings))], notes=list(notes))


def characterise(bench: SliceClock, rounds: int = 3, keep: Path | None = None
                 ) -> tuple[Cell, dict]:
    """min_pulse_width and minimum_period of the macro's CLK on the whole slice.

    Where keep is given, the widths are saved there as soon as they are measured, so that a later stop does
    not lose them.
    """
    from ugram import results

    started = time.monotonic()
    before = dict(ngspice.TOTALS)
    notes = [f"min_pulse_width and minimum_period were run on the whole slice at a {bench.step * 1e12:g} ps step "
             f"over the pattern {macro.describe(list(bench.operations))} in one column, every cell starting at 0, "
             f"with DOUT[0] on {bench.load * 1e15:.4g} fF; a run works only where every value read is correct "
             f"and CLK to DOUT stays within 5% or 2 ps of its table"]
    widths, found_widths, width_brackets = width_table(bench, arcs.CONSTRAINT_SLEWS, rounds)
    spent = {key: ngspice.TOTALS[key] - before[key] for key in before}
    notes.append(f"min_pulse_width: {spent['points']} slice transients in {spent['runs']} ngspice runs, "
                 f"{time.monotonic() - started:.0f} s on {ngspice.workers()} workers, {spent['retries']} points "
                 f"again at half the step{ngspice.reused(spent)}")
    if keep is not None:
        results.save(clock_cell(bench.variant, [widths], notes), keep)

    stage = time.monotonic()
    middle = dict(ngspice.TOTALS)
    period, found_period, periods = period_table(bench, widths, rounds)
    spent = {key: ngspice.TOTALS[key] - middle[key] for key in middle}
    notes.append(f"minimum_period: {spent['points']} slice transients in {spent['runs']} ngspice runs, "
                 f"{time.monotonic() - stage:.0f} s on {ngspice.workers()} workers, {spent['retries']} points "
                 f"again at half the step{ngspice.reused(spent)}")
    checks = {
        "pattern": macro.describe(list(bench.operations)),
        "load": bench.load,
        "step": bench.step,
        "long": [LONG.high, LONG.low],
        "meets": list(found_widths.meets),
        "periods": {f"{slew:.6e}": {"widths": list(entry.widths), "values": entry.values,
                                    "brackets": {split: None if bracket is None else
                                                 [bracket.passing, bracket.failing]
                                                 for split, bracket in entry.brackets.items()}}
                    for slew, entry in sorted(periods.items())},
        "wall": time.monotonic() - started,
    }
    return clock_cell(bench.variant, [widths, period], notes), checks
