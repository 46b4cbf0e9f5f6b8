"""Setup and hold of the macro's registered inputs, on the input deck, with the pin check and the slice cross-check."""

from __future__ import annotations

import dataclasses
import itertools
import math
import time
from collections.abc import Callable, Sequence
from dataclasses import dataclass
from pathlib import Path

from ugram import arcs, bisect, input_deck, macro, ngspice, table
from ugram.results import Cell, Pin, Timing

TESTS = ("setup", "hold")

RESULTS = "constraints.json"
CHECKS = "constraint_checks.json"
# the reference pin's tables, saved as soon as they are measured
REFERENCE = "reference.json"


class ConstraintError(Exception):
    pass


def starting_values(timings: list[Timing], test: str) -> Callable[[tuple[float, float]], dict[str, float]]:
    """rise_constraint and fall_constraint of one test at any point, interpolated in another pin's tables."""
    found = [timing for timing in timings if timing.timing_type == f"{test}_rising"]
    if len(found) != 1:
        raise ConstraintError(f"the starting tables hold {len(found)} {test}_rising groups, not one")
    tables = found[0].tables
    for edge in arcs.EDGES:
        if f"{edge}_constraint" not in tables:
            raise ConstraintError(f"the starting {test}_rising has no {edge}_constraint")

    def at(point: tuple[float, float]) -> dict[str, float]:
        return {name: table.interpolate(tables[name].index_1, tables[name].index_2, tables[name].values, *point)
                for name in (f"{edge}_constraint" for edge in arcs.EDGES)}

    return at


def reference_tables(corner: arcs.Corner, deck: Path, variant: str = "hd", rounds: int = 3,
                     tests: tuple[str, ...] = TESTS, pin: str = input_deck.REFERENCE_PIN,
                     start: list[Timing] | None = None) -> tuple[list[Timing], list[str]]:
    """setup_rising and hold_rising of a pin on its deck, on the start grid with refinement.

    Where start holds another pin's tables, each search of the grid starts from a bracket around that pin's
    value at its point.
    """
    bench = input_deck.register(corner, deck, variant, pin)
    timings = []
    notes = []
    for test in tests:
        before = dict(ngspice.TOTALS)
        started = time.monotonic()
        timing, _ = arcs.constraint_table(bench, test, arcs.CONSTRAINT_SLEWS, arcs.CONSTRAINT_SLEWS,
                                          input_deck.LOAD, rounds,
                                          None if start is None else starting_values(start, test))
        timings.append(timing)
        spent = {key: ngspice.TOTALS[key] - before[key] for key in before}
        notes.append(f"{pin} {test}: {spent['points']} transients in {spent['runs']} ngspice "
                     f"runs, {time.monotonic() - started:.0f} s on {ngspice.workers()} workers, "
                     f"{spent['retries']} points again at half the step{ngspice.reused(spent)}")
    return timings, notes


def pin_cell(variant: str, pin: str, timings: list[Timing], notes: list[str]) -> Cell:
    """One pin's own setup_rising, hold_rising or both, saved apart from the other pins."""
    kinds = [timing.timing_type for timing in timings]
    if not kinds or not set(kinds) <= {"hold_rising", "setup_rising"} or len(set(kinds)) != len(kinds):
        raise ConstraintError(f"{pin} holds {sorted(kinds)}, not a setup_rising and a hold_rising")
    return Cell(name=macro.slice_name(variant), area=0.0, pins=[Pin(name=pin, direction="input", timing=timings)],
                notes=list(notes))


def saved_tables(paths: Sequence[Path], pin: str, variant: str = "hd") -> tuple[list[Timing], list[str]]:
    """A pin's setup_rising and hold_rising from saved results, one or both in each, with their notes."""
    from ugram import results

    timings, notes = [], []
    for path in paths:
        saved = results.load(path)
        if saved.name != macro.slice_name(variant):
            raise ConstraintError(f"{path} holds {saved.name}, not {macro.slice_name(variant)}")
        try:
            found = saved.pin(pin)
        except Exception as error:
            raise ConstraintError(f"{path} holds no tables of {pin}") from error
        timings += list(found.timing)
        notes += list(saved.notes)
    kinds = sorted(timing.timing_type for timing in timings)
    if kinds != ["hold_rising", "setup_rising"]:
        where = ", ".join(str(path) for path in paths)
        raise ConstraintError(f"{where} hold {kinds} of {pin}, not one setup_rising and one hold_rising")
    return timings, notes


def constraint_cell(variant: str, timings: dict[str, list[Timing]], notes: list[str]) -> Cell:
    """The macro's constrained input pins, each with its setup_rising and hold_rising."""
    pins = []
    for name in input_deck.PINS:
        if name not in timings:
            raise ConstraintError(f"no setup and hold tables for {name}")
        kinds = sorted(timing.timing_type for timing in timings[name])
        if kinds != ["hold_rising", "setup_rising"]:
            raise ConstraintError(f"{name} holds {kinds}, not one setup_rising and one hold_rising")
        pins.append(Pin(name=name, direction="input", timing=list(timings[name])))
    return Cell(name=macro.slice_name(variant), area=0.0, pins=pins, notes=list(notes))


# values at points of a table

Key = tuple[str, str, float, float]

# a point lies on a grid value within this share of it
ON_GRID = 1e-6


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _position(index: list[float], value: float, where: str) -> int:
    for number, grid_value in enumerate(index):
        if abs(grid_value - value) <= ON_GRID * max(abs(grid_value), abs(value)):
            return number
    raise ConstraintError(f"{where}: {value * 1e9:.4g} ns is not on the written index "
                          f"{', '.join(f'{x * 1e9:.4g}' for x in index)} ns")


def table_values(timings: list[Timing], points: Sequence[tuple[float, float]],
                 tests: Sequence[str] = TESTS) -> dict[Key, float]:
    """Grid values of setup and hold, by (test, edge, clock slew, data slew), at points on both indices."""
    found: dict[Key, float] = {}
    by_test = {timing.timing_type: timing for timing in timings}
    for test in tests:
        timing = by_test.get(f"{test}_rising")
        if timing is None:
            raise ConstraintError(f"no {test}_rising among {sorted(by_test)}")
        for edge in arcs.EDGES:
            quantity = f"{edge}_constraint"
            written = timing.tables.get(quantity)
            if written is None:
                raise ConstraintError(f"{test}_rising has no {quantity}")
            for clock_slew, data_slew in points:
                where = f"{test}_rising {quantity}"
                row = _position(written.index_1, clock_slew, f"{where} related_pin_transition")
                column = _position(written.index_2, data_slew, f"{where} constrained_pin_transition")
                value = written.values[row][column]
                if not _is_number(value):
                    raise ConstraintError(f"{where} at ({clock_slew:.4g}, {data_slew:.4g}) s is {value!r}")
                found[(test, edge, clock_slew, data_slew)] = float(value)
    return found


def _point_text(key: Key) -> str:
    test, edge, clock_slew, data_slew = key
    return f"{test} of the data {edge} at clock slew {clock_slew * 1e9:.4g} ns, data slew {data_slew * 1e9:.4g} ns"


def _values(values, name: str) -> dict[Key, float]:
    if not isinstance(values, dict) or not values:
        raise ConstraintError(f"{name}: no values")
    for key, value in values.items():
        if not (isinstance(key, tuple) and len(key) == 4 and key[0] in TESTS and key[1] in arcs.EDGES
                and all(_is_number(slew) and slew > 0 for slew in key[2:])):
            raise ConstraintError(f"{name}: {key!r} is not a (test, edge, clock slew, data slew) point")
        if not _is_number(value):
            raise ConstraintError(f"{name}: {_point_text(key)} is {value!r}, not a time in seconds")
    return values


# the other pins against the reference pin

# (clock slew, data slew) points at which every pin is held to the reference pin
PIN_POINTS = ((0.05e-9, 0.05e-9), (0.15e-9, 0.5e-9), (1.5e-9, 0.01e-9))
PIN_AGREEMENT = 1e-12

# Each search on another pin starts this far on each side of the reference pin's value, so that an agreeing
# pin needs three midpoint rounds; a pin further off widens its bracket.
PIN_SPREAD = 1.5e-12


@dataclass
class Agreement:
    pin: str
    key: Key
    reference: float
    value: float
    bound: float

    @property
    def difference(self) -> float:
        return self.value - self.reference

    @property
    def passed(self) -> bool:
        return abs(self.difference) <= self.bound


def compare_pin(pin: str, reference: dict[Key, float], values: dict[Key, float],
                bound: float = PIN_AGREEMENT) -> list[Agreement]:
    """One pin's setup and hold against the reference pin's at the same points."""
    reference = _values(reference, input_deck.REFERENCE_PIN)
    values = _values(values, pin)
    if set(reference) != set(values):
        missing = sorted(set(reference) ^ set(values))
        raise ConstraintError(f"{pin} and {input_deck.REFERENCE_PIN} differ in their points: "
                              f"{'; '.join(_point_text(key) for key in missing)}")
    return [Agreement(pin, key, reference[key], values[key], bound) for key in reference]


def agrees(rows: list[Agreement]) -> bool:
    if not rows:
        raise ConstraintError("a pin check without rows did not run")
    return all(row.passed for row in rows)


def pin_values(corner: arcs.Corner, deck: Path, reference: dict[Key, float], variant: str = "hd",
               name: str = "pin", pin: str = input_deck.REFERENCE_PIN
               ) -> tuple[dict[Key, float], dict[Key, bisect.Bracket]]:
    """Setup and hold on one pin's deck at the points of reference, each search started around its value."""
    return search_values(input_deck.register(corner, deck, variant, pin), reference, name, PIN_SPREAD)


# the slice

# slice runs start with CLK high this long, which covers the fall of the clock before the bench's first edge
START_HIGH = 0.5e-9

# the slice's DOUT[0] carries this capacitor, which the input registers never see
DOUT_LOAD = 1e-15

SLICE_DECK = "slice_capture.sp.j2"


def _pairs(text: str, where: str) -> list[tuple[float, float]]:
    words = text.split()
    try:
        numbers = [float(word) for word in words]
    except ValueError as error:
        raise ConstraintError(f"{where}: a PWL that is not numbers: {text!r}") from error
    if not numbers or len(numbers) % 2:
        raise ConstraintError(f"{where}: a PWL of {len(numbers)} numbers, not time and value pairs")
    pairs = list(zip(numbers[::2], numbers[1::2]))
    if pairs[0][0] != 0.0:
        raise ConstraintError(f"{where}: the PWL starts at {pairs[0][0]} s, not at time zero")
    return pairs


@dataclass
class SliceRegister(arcs.Register):
    """An input register in place in the whole slice, observed at its own Q net inside xslice.

    Every bench of arcs.Register runs here after START_HIGH of CLK high, with the stored data set by .ic.
    """

    pin: str = input_deck.REFERENCE_PIN
    variant: str = "hd"

    def start_high(self, spec: dict) -> dict:
        vdd = self.corner.vdd
        fall = self.corner.ramp(arcs.SETTING_SLEW, "fall")
        if START_HIGH <= fall:
            raise ConstraintError(f"a high start of {START_HIGH:.4g} s is shorter than the fall of the clock")
        clock = _pairs(spec["clock_pwl"], "clock")
        data = _pairs(spec["data_pwl"], "data")
        if abs(clock[0][1]) > arcs.SETTLED * vdd:
            raise ConstraintError("the register bench's clock does not start low")
        shifted = dict(spec)
        shifted["clock_pwl"] = " ".join(f"{ngspice.number(t)} {ngspice.number(v)}" for t, v in
                                        [(0.0, vdd), (START_HIGH - fall, vdd)]
                                        + [(t + START_HIGH, v) for t, v in clock])
        shifted["data_pwl"] = " ".join(f"{ngspice.number(t)} {ngspice.number(v)}" for t, v in
                                       [(0.0, data[0][1])] + [(t + START_HIGH, v) for t, v in data])
        for key in ("t_edge", "t_deadline", "t_rise", "t_fall", "tstop"):
            if key in shifted:
                shifted[key] = shifted[key] + START_HIGH
        return shifted

    def context(self, mode: str) -> dict:
        output, self.output = self.output, "Q"
        try:
            context = super().context(mode)
        finally:
            self.output = output
        levels = input_deck.levels()
        vdd = self.corner.vdd
        cells = []
        for address in range(macro.ADDRESSES):
            cells += [(macro.cell_node(address, "q"), 0.0), (macro.cell_node(address, "qb"), vdd)]
        inputs = [port for port in macro.PORTS if port not in ("CLK", self.pin, "DOUT[0]", *macro.SUPPLIES)]
        context.update(
            output=f"xslice.{output}",
            pin=self.pin,
            levels=[(arcs.node(port), levels[port] * vdd) for port in inputs],
            dout=arcs.node("DOUT[0]"),
            dout_load=DOUT_LOAD,
            cells=cells,
        )
        return context

    def clock_to_output(self, name: str, points: list[tuple[float, float]]) -> list[dict]:
        specs = [self.start_high(self.clock_to_output_point(slew, load)) for slew, load in points]
        results = arcs.run_edges(self.corner, name, SLICE_DECK, self.context("clock_to_output"), specs,
                                 arcs.REGISTER_MEASURES)
        for spec, values in zip(specs, results):
            arcs._check_settled(self.corner, name, spec, values, True)
            for key in ("rise_transition", "fall_transition"):
                values[key] = values[key] / self.corner.derate
            self.references[(spec["slew"], spec["load"])] = arcs.Reference(
                values["rise_reference"], values["fall_reference"], values["rise_transition"],
                values["fall_transition"])
        return results

    def capture(self, name: str, specs: list[dict]) -> list[bool]:
        job = ngspice.Job(name, SLICE_DECK, self.context("capture"), [self.start_high(spec) for spec in specs],
                          arcs.CAPTURE_MEASURES)
        results = ngspice.run(job)
        return [self.captured(spec, values) for spec, values in zip(specs, results)]


def slice_register(corner: arcs.Corner, netlist_path: Path, pin: str = input_deck.REFERENCE_PIN,
                   variant: str = "hd") -> SliceRegister:
    path = Path(netlist_path)
    if not path.is_file():
        raise ConstraintError(f"no slice netlist at {path}")
    cell = macro.slice_name(variant)
    bench = dataclasses.replace(corner, netlists={**corner.netlists, cell: path})
    q_net = input_deck.register_of(pin).pins["Q"]
    return SliceRegister(bench, cell, clock="CLK", data=pin, output=q_net, settle_extra=input_deck.SETTLE_EXTRA,
                         clock_gap=input_deck.CLOCK_GAP, pin=pin, variant=variant)


# the slice cross-check

# one setup and one hold point of each data edge, on the start grid
CROSS_POINT = (0.15e-9, 0.15e-9)
CROSS_AGREEMENT = 1e-12

# each slice search starts this far on each side of the deck's value
CROSS_SPREAD = 1.5e-12


def compare_slice(deck: dict[Key, float], slice_values: dict[Key, float],
                  bound: float = CROSS_AGREEMENT) -> list[Agreement]:
    """The slice's setup and hold against the input deck's at the same points."""
    deck = _values(deck, "input deck")
    slice_values = _values(slice_values, "slice")
    if set(deck) != set(slice_values):
        missing = sorted(set(deck) ^ set(slice_values))
        raise ConstraintError(f"the slice and the input deck differ in their points: "
                              f"{'; '.join(_point_text(key) for key in missing)}")
    return [Agreement("slice", key, deck[key], slice_values[key], bound) for key in deck]


def require_slice(rows: list[Agreement]) -> None:
    """Stops the writing of the tables unless the slice agrees with the input deck at every point."""
    if not rows:
        raise ConstraintError("the slice cross-check of setup and hold has no rows, so it did not run")
    misses = [row for row in rows if not row.passed]
    if misses:
        shown = "; ".join(f"{_point_text(row.key)}: deck {row.reference * 1e12:.2f} ps, slice "
                          f"{row.value * 1e12:.2f} ps ({row.difference * 1e12:+.2f} ps)" for row in misses)
        raise ConstraintError(f"the input deck misses the slice by more than {rows[0].bound * 1e12:g} ps, so no "
                              f"setup or hold table is written: {shown}")


def search_values(register: arcs.Register, around: dict[Key, float], name: str, spread: float
                  ) -> tuple[dict[Key, float], dict[Key, bisect.Bracket]]:
    """Setup and hold at the points of around, each search started from a bracket of spread on each side of its
    value there, with every search of a round in one ngspice job."""
    keys = sorted(_values(around, "starting values"))
    resolutions = {arcs.resolution(test)(0.0) for test in TESTS}
    if len(resolutions) != 1:
        raise ConstraintError("setup and hold are searched to different resolutions, so they cannot share a run")
    register.references_for(sorted({key[2] for key in keys}), input_deck.LOAD)
    counter = itertools.count()

    def evaluate(items: list[tuple[int, float]]) -> list[bool]:
        specs = [register.capture_point(keys[i][0], keys[i][1], keys[i][2], keys[i][3], value, input_deck.LOAD)
                 for i, value in items]
        return register.capture(f"{name}.{next(counter)}", specs)

    found = bisect.bisect(evaluate, [arcs.SEARCH[key[0]] for key in keys], arcs.resolution(keys[0][0]),
                          guesses=[around[key] for key in keys], spread=spread)
    return ({key: bracket.passing for key, bracket in zip(keys, found)},
            {key: bracket for key, bracket in zip(keys, found)})


# the whole run

def _key_text(key: Key) -> list:
    return [key[0], key[1], key[2], key[3]]


def _rows(rows: list[Agreement], brackets: dict[Key, bisect.Bracket] | None = None) -> list[dict]:
    found = []
    for row in rows:
        entry = {"pin": row.pin, "point": _key_text(row.key), "reference": row.reference, "value": row.value,
                 "bound": row.bound, "passed": row.passed}
        if brackets is not None:
            bracket = brackets[row.key]
            entry["bracket"] = [bracket.passing, bracket.failing]
        found.append(entry)
    return found


def characterise(corner: arcs.Corner, folder: Path, variant: str = "hd", rounds: int = 3,
                 reference: Path | None = None, keep: Path | None = None,
                 own: dict[str, list[Path]] | None = None) -> tuple[Cell, dict]:
    """Setup and hold of every constrained input, with the slice cross-check and the pin check.

    The reference pin's tables come from a saved result where reference is given, and are measured
    otherwise; where keep is given, measured tables are saved there at once, so that a later stop
    does not lose them. A pin that differs from the reference pin takes its own tables from own where
    they are saved there, and is measured otherwise. The slice cross-check runs before any other pin,
    and a miss stops the run.
    """
    own = dict(own or {})
    for pin in own:
        if pin not in input_deck.PINS or pin == input_deck.REFERENCE_PIN:
            raise ConstraintError(f"saved tables of {pin!r}: only {', '.join(input_deck.PINS[1:])} take their own")
    from ugram import results

    folder = Path(folder)
    started = time.monotonic()
    notes = [f"setup and hold were run on the input deck {input_deck.deck_name(variant)} of each pin, with no "
             f"capacitor on Q beyond the slice's own cells"]
    checks: dict = {"wall": {}}
    decks = {pin: input_deck.write_deck(corner.kit, input_deck.deck_path(folder, pin, variant), pin, variant)
             for pin in input_deck.PINS}

    # the reference pin
    if reference is not None:
        saved = results.load(reference)
        reference_pin = saved.pin(input_deck.REFERENCE_PIN)
        timings = list(reference_pin.timing)
        notes += [note for note in saved.notes]
        checks["reference"] = str(reference)
    else:
        timings, more = reference_tables(corner, decks[input_deck.REFERENCE_PIN], variant, rounds)
        notes += more
        if keep is not None:
            results.save(constraint_cell(variant, {pin: timings for pin in input_deck.PINS}, notes), keep)
    checks["wall"]["reference"] = time.monotonic() - started

    # the slice
    stage = time.monotonic()
    netlist = macro.write_netlist(corner.kit, folder / f"{macro.slice_name(variant)}.sp", variant)
    register = slice_register(corner, netlist, input_deck.REFERENCE_PIN, variant)
    deck_values = table_values(timings, [CROSS_POINT])
    found, brackets = search_values(register, deck_values, f"{macro.slice_name(variant)}.constraints",
                                    CROSS_SPREAD)
    rows = compare_slice(deck_values, found)
    deck_references = input_deck.register(corner, decks[input_deck.REFERENCE_PIN], variant)
    deck_references.references_for([CROSS_POINT[0]], input_deck.LOAD)
    references = {}
    for side, bench in (("deck", deck_references), ("slice", register)):
        value = bench.references[(CROSS_POINT[0], input_deck.LOAD)]
        references[side] = {"rise": value.rise, "fall": value.fall}
    checks["slice"] = {"rows": _rows(rows, brackets), "references": references, "point": list(CROSS_POINT)}
    checks["wall"]["slice"] = time.monotonic() - stage
    require_slice(rows)

    # the other pins
    stage = time.monotonic()
    reference_values = table_values(timings, PIN_POINTS)
    by_pin = {input_deck.REFERENCE_PIN: timings}
    checks["pins"] = {}
    for pin in input_deck.PINS:
        if pin == input_deck.REFERENCE_PIN:
            continue
        values, pin_brackets = pin_values(corner, decks[pin], reference_values, variant,
                                          f"{input_deck.deck_name(variant)}.{arcs.node(pin)}", pin)
        pin_rows = compare_pin(pin, reference_values, values)
        same = agrees(pin_rows)
        checks["pins"][pin] = {"rows": _rows(pin_rows, pin_brackets), "agrees": same}
        if same:
            by_pin[pin] = timings
        elif pin in own:
            by_pin[pin], more = saved_tables(own[pin], pin, variant)
            notes += [f"{pin} differs from {input_deck.REFERENCE_PIN} and was characterised in full; its tables "
                      f"were read from {' and '.join(str(path) for path in own[pin])}"] + [
                note for note in more if note.startswith(pin)]
        else:
            by_pin[pin], more = reference_tables(corner, decks[pin], variant, rounds, pin=pin)
            notes += [f"{pin} differs from {input_deck.REFERENCE_PIN} and was characterised in full"] + more
    checks["wall"]["pins"] = time.monotonic() - stage
    checks["wall"]["total"] = time.monotonic() - started
    return constraint_cell(variant, by_pin, notes), checks
