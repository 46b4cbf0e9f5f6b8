"""The CI sample: cells and groups rebuilt on the committed grid and put in place of the committed ones."""

from __future__ import annotations

import copy
import dataclasses
import itertools
import json
import math
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path
from time import monotonic

from liberty.types import EscapedString, Group

from ugram import arcs, bisect, liberty, ngspice, results, table
from ugram.results import Cell, Pin, Table, Timing


class SampleError(Exception):
    pass


FULL = "full"

Point = tuple[float, float | None]


@dataclass(frozen=True)
class Entry:
    """One line of the sample list; pin is None for a cell rebuilt in full."""

    variant: str
    cell: str
    kind: str
    pin: str | None = None
    line: int = field(default=0, compare=False)

    @property
    def label(self) -> str:
        return " ".join(word for word in (self.variant, self.cell, self.kind, self.pin) if word)


def parse_entry(text: str) -> Entry | None:
    """The entry of one line, or None for a blank or comment line."""
    words = text.split("#", 1)[0].split()
    if not words:
        return None
    if len(words) == 3 and words[2] == FULL:
        return Entry(words[0], words[1], FULL)
    if len(words) == 4 and FULL not in words[2:]:
        return Entry(*words)
    raise SampleError(f"expected 'library cell full' or 'library cell table pin', got {text.strip()!r}")


# committed library

@dataclass
class Committed:
    name: str
    header: dict
    cells: list[Cell]


LIBRARY_FIXED = {"technology": "cmos", "delay_model": "table_lookup", "bus_naming_style": "%s[%d]"}
PIN_SUPPLIES = {"related_power_pin": "VPWR", "related_ground_pin": "VGND"}
PIN_NUMBERS = {"capacitance": "capacitance", "rise_capacitance": "capacitance",
               "fall_capacitance": "capacitance", "max_capacitance": "capacitance", "max_transition": "time"}
PIN_TEXTS = ("direction", "function", "three_state")
TIMING_TEXTS = ("related_pin", "timing_type", "timing_sense", "when", "sdf_cond")


def _text(value) -> str:
    return value.value if isinstance(value, EscapedString) else str(value)


def _number(value, where: str) -> float:
    if isinstance(value, bool):
        raise SampleError(f"{where}: {value!r} is not a number")
    try:
        number = float(_text(value))
    except ValueError as error:
        raise SampleError(f"{where}: {value!r} is not a number") from error
    if not math.isfinite(number):
        raise SampleError(f"{where}: {value!r} is not a finite number")
    return number


def _numbers(value, where: str) -> list[float]:
    return [_number(item, where) for item in _text(value).split(",")]


def _single(group: Group, where: str) -> dict[str, object]:
    """Simple attributes of a group, each given once."""
    found: dict[str, object] = {}
    for attribute in group.attributes:
        if attribute.name in found:
            raise SampleError(f"{where}: {attribute.name} is given twice")
        found[attribute.name] = attribute.value
    return found


def _unknown(names, known, where: str, what: str) -> None:
    extra = sorted(set(names) - set(known))
    if extra:
        raise SampleError(f"{where}: {what} {', '.join(extra)} cannot be carried over into the built library")


def header_of(library: Group, where: str) -> dict:
    """The header of a parsed library in the form that liberty.write_library takes."""
    header: dict = {}
    voltages: dict[str, float] = {}
    units = []
    single: dict[str, object] = {}
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            if not isinstance(attribute.value, list) or len(attribute.value) != 2:
                raise SampleError(f"{where}: garbled voltage_map {attribute.value!r}")
            supply = _text(attribute.value[0])
            if supply in voltages:
                raise SampleError(f"{where}: voltage_map names {supply} twice")
            voltages[supply] = _number(attribute.value[1], f"{where} voltage_map {supply}")
        elif attribute.name == "capacitive_load_unit":
            units.append(attribute.value)
        elif attribute.name in single:
            raise SampleError(f"{where}: {attribute.name} is given twice")
        else:
            single[attribute.name] = attribute.value
    texts = (*liberty.HEADER_UNITS, "default_operating_conditions")
    _unknown(single, (*texts, *liberty.HEADER_NUMBERS, *LIBRARY_FIXED, "default_max_transition"), where,
             "library attribute")
    for name, value in LIBRARY_FIXED.items():
        given = single.get(name)
        if isinstance(given, list):
            given = given[0] if len(given) == 1 else given
        if given is None or _text(given) != value:
            raise SampleError(f"{where}: {name} is {given!r}, not {value!r}")
    for name in texts:
        if name not in single:
            raise SampleError(f"{where}: no {name}")
        header[name] = _text(single[name])
    for name in liberty.HEADER_NUMBERS:
        if name not in single:
            raise SampleError(f"{where}: no {name}")
        header[name] = _number(single[name], f"{where} {name}")
    if len(units) != 1 or len(units[0]) != 2:
        raise SampleError(f"{where}: capacitive_load_unit is missing or garbled")
    header["capacitive_load_unit"] = (_number(units[0][0], f"{where} capacitive_load_unit"), _text(units[0][1]))
    header["voltage_map"] = voltages

    conditions = [group for group in library.get_groups("operating_conditions")
                  if group.args and _text(group.args[0]) == header["default_operating_conditions"]]
    if len(library.get_groups("operating_conditions")) != 1 or len(conditions) != 1:
        raise SampleError(f"{where}: expected one operating_conditions group, "
                          f"named {header['default_operating_conditions']}")
    values = _single(conditions[0], f"{where} operating_conditions")
    _unknown(values, ("process", "temperature", "voltage"), f"{where} operating_conditions", "attribute")
    header["operating_conditions"] = {"name": header["default_operating_conditions"]}
    for name in ("process", "temperature", "voltage"):
        if name not in values:
            raise SampleError(f"{where}: operating_conditions has no {name}")
        header["operating_conditions"][name] = _number(values[name], f"{where} operating_conditions {name}")
    return header


@dataclass
class _Reader:
    where: str
    time: float
    capacitance: float
    templates: dict[str, Group]

    def index(self, values: list[float], variable: str, where: str) -> list[float]:
        if variable in liberty.SLEW_VARIABLES:
            return [value * self.time for value in values]
        if variable in liberty.LOAD_VARIABLES:
            return [value * self.capacitance for value in values]
        raise SampleError(f"{where}: unknown table variable {variable!r}")

    def table(self, group: Group, where: str) -> Table:
        attributes = _single(group, where)
        _unknown(attributes, ("index_1", "index_2", "values"), where, "table attribute")
        if "values" not in attributes:
            raise SampleError(f"{where}: no values")
        rows = [_numbers(row, where) for row in attributes["values"]]
        name = _text(group.args[0]) if len(group.args) == 1 else ""
        if name == "scalar":
            if len(rows) != 1 or len(rows[0]) != 1 or set(attributes) != {"values"}:
                raise SampleError(f"{where}: a scalar table holds one value and no index")
            # the writer prints a one-point table without an index as a scalar, so the index value is unused
            return Table([0.0], [], [rows[0][0] * self.time], variable_2="")
        if name not in self.templates:
            raise SampleError(f"{where}: template {name!r} is not in the library")
        template = self.templates[name]
        declared = _single(template, f"{self.where} template {name}")
        variable_1 = _text(declared.get("variable_1", ""))
        variable_2 = _text(declared["variable_2"]) if "variable_2" in declared else ""

        def axis(key: str) -> list[float]:
            given = attributes.get(key, declared.get(key))
            if given is None or len(given) != 1:
                raise SampleError(f"{where}: {key} is missing or has more than one row")
            return _numbers(given[0], where)

        index_1 = self.index(axis("index_1"), variable_1, where)
        if not variable_2:
            if len(rows) != 1 or len(rows[0]) != len(index_1):
                raise SampleError(f"{where}: values do not match index_1")
            return Table(index_1, [], [value * self.time for value in rows[0]], variable_1, "")
        index_2 = self.index(axis("index_2"), variable_2, where)
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            raise SampleError(f"{where}: values do not match index_1 and index_2")
        return Table(index_1, index_2, [[value * self.time for value in row] for row in rows], variable_1, variable_2)

    def timing(self, group: Group, where: str) -> Timing:
        attributes = _single(group, where)
        _unknown(attributes, TIMING_TEXTS, where, "timing attribute")
        _unknown([table.group_name for table in group.groups], liberty.TABLE_NAMES, where, "group")
        if "related_pin" not in attributes or "timing_type" not in attributes:
            raise SampleError(f"{where}: a timing group needs related_pin and timing_type")
        texts = {name: _text(attributes[name]) if name in attributes else None for name in TIMING_TEXTS}
        where = f"{where} {texts['related_pin']} {texts['timing_type']}"
        tables: dict[str, Table] = {}
        for table in group.groups:
            if table.group_name in tables:
                raise SampleError(f"{where}: two {table.group_name} tables")
            tables[table.group_name] = self.table(table, f"{where} {table.group_name}")
        return Timing(tables=tables, **texts)

    def pin(self, group: Group, where: str) -> Pin:
        attributes = _single(group, where)
        _unknown(attributes, (*PIN_TEXTS, *PIN_SUPPLIES, *PIN_NUMBERS, "clock"), where, "pin attribute")
        _unknown([timing.group_name for timing in group.groups], ("timing",), where, "group")
        for name, supply in PIN_SUPPLIES.items():
            if _text(attributes.get(name, "")) != supply:
                raise SampleError(f"{where}: {name} is not {supply}")
        if "direction" not in attributes:
            raise SampleError(f"{where}: no direction")
        clock = _text(attributes.get("clock", "false"))
        if clock not in ("true", "false"):
            raise SampleError(f"{where}: clock is {clock!r}")
        scales = {"capacitance": self.capacitance, "time": self.time}
        numbers = {name: _number(attributes[name], f"{where} {name}") * scales[unit]
                   for name, unit in PIN_NUMBERS.items() if name in attributes}
        texts = {name: _text(attributes[name]) for name in PIN_TEXTS if name in attributes}
        timings = [self.timing(timing, f"{where} timing") for timing in group.groups]
        return Pin(name=_text(group.args[0]), clock=clock == "true", timing=timings, **texts, **numbers)

    def cell(self, group: Group) -> Cell:
        name = _text(group.args[0])
        where = f"{self.where} cell {name}"
        attributes = _single(group, where)
        _unknown(attributes, ("area",), where, "cell attribute")
        _unknown([child.group_name for child in group.groups], ("pg_pin", "ff", "pin"), where, "group")
        supplies = [(_text(child.args[0]), _text(_single(child, where).get("pg_type", "")),
                     _text(_single(child, where).get("voltage_name", "")))
                    for child in group.get_groups("pg_pin")]
        if supplies != [(pin, kind, pin) for pin, kind in liberty.PG_PINS]:
            raise SampleError(f"{where}: pg_pin groups differ from the ones the writer gives every cell")
        ff = None
        flops = group.get_groups("ff")
        if len(flops) > 1:
            raise SampleError(f"{where}: {len(flops)} ff groups")
        if flops:
            if [_text(arg) for arg in flops[0].args] != ["IQ", "IQ_N"]:
                raise SampleError(f"{where}: ff is not named (IQ, IQ_N)")
            ff = {key: _text(value) for key, value in _single(flops[0], f"{where} ff").items()}
            _unknown(ff, liberty.FF_ATTRIBUTES, f"{where} ff", "attribute")
        if "area" not in attributes:
            raise SampleError(f"{where}: no area")
        pins = [self.pin(child, f"{where} pin {_text(child.args[0])}") for child in group.get_groups("pin")]
        return Cell(name=name, area=_number(attributes["area"], f"{where} area"), pins=pins, ff=ff)


def read_committed(path: Path) -> Committed:
    """Every cell of a library that ugram wrote, in seconds and farads, with its header."""
    path = Path(path)
    try:
        library = liberty.read_library(path)
        time, capacitance = liberty.library_scales(library)
    except liberty.LibertyError as error:
        raise SampleError(str(error)) from error
    where = str(path)
    _unknown([group.group_name for group in library.groups], ("operating_conditions", "lu_table_template", "cell"),
             where, "group")
    header = header_of(library, where)
    templates = {_text(group.args[0]): group for group in library.get_groups("lu_table_template")}
    reader = _Reader(where, time, capacitance, templates)
    cells = [reader.cell(group) for group in library.get_groups("cell")]
    return Committed(_text(library.args[0]) if library.args else "", header, cells)


def check_header(committed: dict, corner: dict, where: str) -> None:
    """The committed header must be the one that the corner's measurements follow."""
    for key, value in committed.items():
        other = corner.get(key)
        if key == "capacitive_load_unit" and other is not None:
            same = float(value[0]) == float(other[0]) and str(value[1]).lower() == str(other[1]).lower()
        else:
            same = value == other
        if not same:
            raise SampleError(f"{where}: header {key} is {value!r} in the committed library and {other!r} "
                              f"in the kit; rerun make lib")


# groups of a cell

def find_cell(cells: list[Cell], name: str, where: str) -> Cell:
    found = [cell for cell in cells if cell.name == name]
    if len(found) != 1:
        raise SampleError(f"{where}: the committed library holds {len(found)} cells named {name}")
    return found[0]


def find_group(cell: Cell, pin: str, related: str | None, timing_type: str | None, where: str) -> Timing | Pin:
    """The timing group of a pin, or the pin itself where timing_type is None (its capacitance)."""
    holders = [candidate for candidate in cell.pins if candidate.name == pin]
    if len(holders) != 1:
        raise SampleError(f"{where}: the committed cell {cell.name} holds {len(holders)} pins named {pin}")
    if timing_type is None:
        if holders[0].capacitance is None:
            raise SampleError(f"{where}: pin {pin} of the committed cell {cell.name} has no capacitance")
        return holders[0]
    groups = [timing for timing in holders[0].timing
              if timing.timing_type == timing_type and timing.related_pin == related]
    if len(groups) != 1:
        raise SampleError(f"{where}: the committed cell {cell.name} holds {len(groups)} {timing_type} groups "
                          f"of pin {pin} related to {related}")
    return groups[0]


# rebuilding

@dataclass
class Bench:
    """What the entries of one cell share: the corner, the cell's description and its register."""

    corner: arcs.Corner
    spec: arcs.CellSpec
    cached_register: arcs.Register | None = None

    @property
    def full_name(self) -> str:
        return self.corner.kit.full_name(self.spec.name)

    @property
    def output(self) -> str:
        return next(iter(self.spec.outputs))

    def kit_grid(self) -> tuple[list[float], list[float]]:
        """Slews and loads of the kit's tables of the output pin, in seconds and farads."""
        corner = self.corner
        slews, loads = corner.kit.table_index(corner.liberty_corner, self.full_name, self.output)
        seconds = liberty.time_scale(corner.liberty["time_unit"])
        farads = liberty.capacitance_scale(corner.liberty["capacitive_load_unit"])
        return [slew * seconds for slew in slews], [load * farads for load in loads]

    def register(self) -> arcs.Register:
        if self.spec.clock is None:
            raise SampleError(f"{self.spec.name} has no clock")
        if self.cached_register is None:
            self.cached_register = arcs.Register(self.corner, self.full_name, clock=self.spec.clock,
                                                 data=self.spec.next_state, output=self.output)
        return self.cached_register

    def three_state(self) -> arcs.ThreeState:
        data = [pin for pin in self.spec.inputs if pin != self.spec.enable]
        if self.spec.enable is None or len(data) != 1:
            raise SampleError(f"{self.spec.name} is not a three-state driver with one data input")
        return arcs.ThreeState(self.corner, self.full_name, enable=self.spec.enable, data=data[0],
                               output=self.output)

    def constraint_load(self) -> float:
        return self.kit_grid()[1][arcs.CONSTRAINT_LOAD_INDEX]


def committed_grid(group: Timing, where: str) -> tuple[list[float], list[float]]:
    """The grid that every table of a committed group shares."""
    grids = {(tuple(each.index_1), tuple(each.index_2)) for each in group.tables.values()}
    if len(grids) != 1:
        raise SampleError(f"{where}: the tables of the committed group lie on {len(grids)} grids")
    index_1, index_2 = grids.pop()
    return list(index_1), list(index_2)


def committed_values(group: Timing, index_1: list[float], index_2: list[float]) -> dict[Point, dict[str, float]]:
    if index_2:
        return {(a, b): {name: each.values[i][j] for name, each in group.tables.items()}
                for i, a in enumerate(index_1) for j, b in enumerate(index_2)}
    return {(a, None): {name: each.values[i] for name, each in group.tables.items()}
            for i, a in enumerate(index_1)}


def rebuilt_group(group: Timing, refined: table.Refined, where: str,
                  brackets: dict[tuple[str, Point], bisect.Bracket] | None = None) -> Timing:
    """The committed group with each of its tables taken from the measured grid."""
    tables = {}
    for name, old in group.tables.items():
        if name not in refined.values:
            raise SampleError(f"{where}: the rebuild measured no {name}")
        pairs = None
        if brackets is not None:
            ends = {point: [bracket.passing, bracket.failing] for (quantity, point), bracket in brackets.items()
                    if quantity == name}
            if refined.index_2:
                pairs = [[ends[(a, b)] for b in refined.index_2] for a in refined.index_1]
            else:
                pairs = [ends[(a, None)] for a in refined.index_1]
        tables[name] = arcs._table(refined, name, old.variable_1, old.variable_2, brackets=pairs)
    return dataclasses.replace(group, tables=tables)


def rebuild_clock_to_output(bench: Bench, entry: Entry, group: Timing) -> Timing:
    slews, loads = committed_grid(group, entry.label)
    register = bench.register()
    counter = itertools.count()

    def measure(points: list[Point]) -> list[dict[str, float]]:
        found = register.clock_to_output(f"sample.{bench.spec.name}.{entry.kind}.{next(counter)}", points)
        return [{key: values[key] for key in arcs.DELAY_TABLES} for values in found]

    return rebuilt_group(group, table.measure_grid(measure, slews, loads), entry.label)


def rebuild_three_state_enable(bench: Bench, entry: Entry, group: Timing) -> Timing:
    slews, loads = committed_grid(group, entry.label)
    driver = bench.three_state()
    per_farad = arcs.enable_settle(driver, slews, loads)
    counter = itertools.count()

    def measure(points: list[Point]) -> list[dict[str, float]]:
        return driver.enable_values(f"sample.{bench.spec.name}.{entry.kind}.{next(counter)}", points, per_farad)

    return rebuilt_group(group, table.measure_grid(measure, slews, loads), entry.label)


def rebuild_three_state_disable(bench: Bench, entry: Entry, group: Timing) -> Timing:
    """Disable delays on the committed slews, spread across the committed loads; the transitions stay scalar."""
    delays = {name: group.tables.get(name) for name in ("cell_rise", "cell_fall")}
    if None in delays.values():
        raise SampleError(f"{entry.label}: the committed group lacks cell_rise or cell_fall")
    grids = {(tuple(each.index_1), tuple(each.index_2)) for each in delays.values()}
    if len(grids) != 1:
        raise SampleError(f"{entry.label}: cell_rise and cell_fall of the committed group lie on {len(grids)} grids")
    slews, loads = (list(axis) for axis in grids.pop())
    driver = bench.three_state()
    counter = itertools.count()

    def measure(points: list[Point]) -> list[dict[str, float]]:
        return driver.disable_values(f"sample.{bench.spec.name}.{entry.kind}.{next(counter)}",
                                     [point[0] for point in points])

    refined = table.measure_grid(measure, slews, [])
    tables = dict(group.tables)
    for name in delays:
        tables[name] = arcs.flat_table(arcs._table(refined, name, "input_net_transition", ""), loads)
    return dataclasses.replace(group, tables=tables)


def rebuild_constraint(bench: Bench, entry: Entry, group: Timing) -> Timing:
    """Setup or hold, each search started from a bracket of the refinement bound on both sides of its value."""
    test = entry.kind.removesuffix("_rising")
    clock_slews, data_slews = committed_grid(group, entry.label)
    register = bench.register()
    load = bench.constraint_load()
    brackets: dict[tuple[str, Point], bisect.Bracket] = {}
    counter = itertools.count()

    def measure(points: list[Point], expected: list[dict[str, float]]) -> list[dict[str, float]]:
        values, found = arcs.constraint_values(register, f"sample.{bench.spec.name}.{test}.{next(counter)}", test,
                                               points, load, expected, spread=arcs.CONSTRAINT_BOUND)
        brackets.update({(f"{edge}_constraint", (clock, data)): bracket
                         for (edge, clock, data), bracket in found.items()})
        return values

    refined = table.measure_grid(measure, clock_slews, data_slews,
                                 committed_values(group, clock_slews, data_slews))
    return rebuilt_group(group, refined, entry.label, brackets)


def pulse_spread(width: float) -> float:
    """The pulse-width bound, which is ten times the bisection's resolution."""
    return 10 * arcs.resolution("pulse_high")(width)


def rebuild_pulse_width(bench: Bench, entry: Entry, group: Timing) -> Timing:
    """High (rise_constraint) and low (fall_constraint) pulse widths, started from the committed widths."""
    clock_slews, index_2 = committed_grid(group, entry.label)
    if index_2:
        raise SampleError(f"{entry.label}: a pulse-width table has one axis")
    register = bench.register()
    load = bench.constraint_load()
    brackets: dict[tuple[str, Point], bisect.Bracket] = {}
    counter = itertools.count()

    def measure(points: list[Point], expected: list[dict[str, float]]) -> list[dict[str, float]]:
        values, found = arcs.pulse_width_values(register, f"sample.{bench.spec.name}.pulse.{next(counter)}",
                                                [point[0] for point in points], load, expected, pulse_spread)
        brackets.update({(quantity, (slew, None)): bracket for (quantity, slew), bracket in found.items()})
        return values

    refined = table.measure_grid(measure, clock_slews, [], committed_values(group, clock_slews, []))
    return rebuilt_group(group, refined, entry.label, brackets)


def rebuild_capacitance(bench: Bench, entry: Entry, pin: Pin) -> Pin:
    """Rise and fall capacitance of an input, the largest over the states of the other inputs."""
    slews, loads = bench.kit_grid()
    sides = [other for other in bench.spec.inputs if other != entry.pin]
    found = arcs.pin_capacitance(bench.corner, bench.full_name, entry.pin, sides, [bench.output], loads[0],
                                 [slews[arcs.CAPACITANCE_SLEW_INDEX]],
                                 name=f"sample.{bench.spec.name}.{entry.pin}.capacitance")
    rise = max(item["rise"] for item in found)
    fall = max(item["fall"] for item in found)
    states = {"_".join(f"{k}{v}" for k, v in item["state"].items()) + f".{edge}": item[edge]
              for item in found for edge in arcs.EDGES}
    return dataclasses.replace(pin, rise_capacitance=rise, fall_capacitance=fall, capacitance=(rise + fall) / 2,
                               capacitance_states=states)


@dataclass(frozen=True)
class Kind:
    """Where the group of an entry lies and how it is rebuilt.

    A group to the output is held by the cell's output and related to the
    named pin; any other group is held by the named pin and related to the
    cell's clock. timing_type None names the pin's capacitance.
    """

    timing_type: str | None
    to_output: bool
    rebuild: Callable[[Bench, Entry, Timing | Pin], Timing | Pin]


KINDS = {
    "rising_edge": Kind("rising_edge", True, rebuild_clock_to_output),
    "setup_rising": Kind("setup_rising", False, rebuild_constraint),
    "hold_rising": Kind("hold_rising", False, rebuild_constraint),
    "min_pulse_width": Kind("min_pulse_width", False, rebuild_pulse_width),
    "three_state_enable": Kind("three_state_enable", True, rebuild_three_state_enable),
    "three_state_disable": Kind("three_state_disable", True, rebuild_three_state_disable),
    "capacitance": Kind(None, False, rebuild_capacitance),
}


def location(entry: Entry, spec: arcs.CellSpec) -> tuple[str, str | None, str | None]:
    """Pin that holds the group of a table entry, its related pin and its timing type."""
    kind = KINDS.get(entry.kind)
    if kind is None:
        raise SampleError(f"unknown timing type {entry.kind}; known: {', '.join(KINDS)} or {FULL}")
    if entry.pin not in spec.inputs:
        raise SampleError(f"{spec.name} has no input pin {entry.pin}; its inputs are {', '.join(spec.inputs)}")
    if kind.timing_type is None:
        return entry.pin, None, None
    if kind.to_output:
        return next(iter(spec.outputs)), entry.pin, kind.timing_type
    if spec.clock is None:
        raise SampleError(f"{spec.name} has no clock, so it has no {kind.timing_type} group")
    return entry.pin, spec.clock, kind.timing_type


# substitution

def _written(values: list[float], variable: str, time: float, capacitance: float) -> list[float]:
    scale = capacitance if variable in liberty.LOAD_VARIABLES else time
    return [round(value / scale, 7) for value in values]


def check_grid(committed: Timing, rebuilt: Timing, time: float, capacitance: float, where: str) -> None:
    """A rebuilt group must hold the committed tables on the committed grid, as the library writes them."""
    for key in ("related_pin", "timing_type", "timing_sense", "when"):
        if getattr(committed, key) != getattr(rebuilt, key):
            raise SampleError(f"{where}: {key} is {getattr(rebuilt, key)!r}, "
                              f"not {getattr(committed, key)!r} as committed")
    if sorted(committed.tables) != sorted(rebuilt.tables):
        raise SampleError(f"{where}: tables {sorted(rebuilt.tables)}, not {sorted(committed.tables)} as committed")
    for name, old in committed.tables.items():
        new = rebuilt.tables[name]
        for axis in ("index_1", "index_2"):
            variable = old.variable_1 if axis == "index_1" else old.variable_2
            if _written(getattr(new, axis), variable, time, capacitance) != \
                    _written(getattr(old, axis), variable, time, capacitance):
                raise SampleError(f"{where} {name}: {axis} {getattr(new, axis)} differs from the committed "
                                  f"{getattr(old, axis)}")


def _timing_key(timing: Timing) -> tuple:
    return timing.related_pin, timing.timing_type, timing.when


def check_cell(committed: Cell, rebuilt: Cell, time: float, capacitance: float) -> None:
    where = f"cell {committed.name}"
    if [pin.name for pin in committed.pins] != [pin.name for pin in rebuilt.pins]:
        raise SampleError(f"{where}: pins {[pin.name for pin in rebuilt.pins]}, "
                          f"not {[pin.name for pin in committed.pins]} as committed")
    for old, new in zip(committed.pins, rebuilt.pins):
        if [_timing_key(timing) for timing in old.timing] != [_timing_key(timing) for timing in new.timing]:
            raise SampleError(f"{where} pin {old.name}: timing groups differ from the committed ones")
        for before, after in zip(old.timing, new.timing):
            check_grid(before, after, time, capacitance,
                       f"{where} pin {old.name} {before.related_pin} {before.timing_type}")


@dataclass
class Rebuilt:
    """What one entry measured: a whole cell, a timing group or a pin with its capacitance."""

    entry: Entry
    full_name: str
    found: Cell | Timing | Pin
    holder: str | None = None
    related: str | None = None
    timing_type: str | None = None


def scales(header: dict) -> tuple[float, float]:
    """Seconds per time unit and farads per capacitance unit of a header."""
    try:
        return liberty.time_scale(header["time_unit"]), liberty.capacitance_scale(header["capacitive_load_unit"])
    except (KeyError, liberty.LibertyError) as error:
        raise SampleError(f"header without usable units: {error}") from error


def place(cells: list[Cell], item: Rebuilt, time: float, capacitance: float) -> None:
    """Puts one rebuilt cell, group or capacitance in place of the committed one, in place."""
    where = item.entry.label
    cell = find_cell(cells, item.full_name, where)
    if isinstance(item.found, Cell):
        check_cell(cell, item.found, time, capacitance)
        cells[next(i for i, each in enumerate(cells) if each is cell)] = item.found
        return
    old = find_group(cell, item.holder, item.related, item.timing_type, where)
    pin = next(candidate for candidate in cell.pins if candidate.name == item.holder)
    if isinstance(item.found, Pin):
        if item.timing_type is not None or item.found.name != pin.name:
            raise SampleError(f"{where}: a rebuilt pin must replace the capacitance of pin {pin.name}")
        for name in ("capacitance", "rise_capacitance", "fall_capacitance", "capacitance_states"):
            setattr(pin, name, getattr(item.found, name))
        return
    check_grid(old, item.found, time, capacitance, where)
    pin.timing[next(i for i, each in enumerate(pin.timing) if each is old)] = item.found


def substitute(committed: Committed, rebuilt: list[Rebuilt]) -> list[Cell]:
    """The committed cells with every rebuilt cell, group and capacitance put in place of its own."""
    time, capacitance = scales(committed.header)
    cells = copy.deepcopy(committed.cells)
    seen: set[tuple] = set()
    for item in rebuilt:
        key = (item.full_name, item.holder, item.related, item.timing_type)
        if key in seen:
            raise SampleError(f"{item.entry.label}: rebuilt twice")
        seen.add(key)
        place(cells, item, time, capacitance)
    return cells


@dataclass
class Change:
    """Largest change of a rebuilt group against the committed one, by unit and relative to the committed figure."""

    time: float | None
    capacitance: float | None
    relative: float

    @property
    def text(self) -> str:
        parts = []
        if self.time is not None:
            parts.append(f"{self.time / 1e-12:.3f} ps")
        if self.capacitance is not None:
            parts.append(f"{self.capacitance / 1e-15:.4f} fF")
        return ", ".join(parts + [f"{100 * self.relative:.3f}%"])


def largest_change(committed: Cell | Timing | Pin, rebuilt: Cell | Timing | Pin) -> Change:
    """Largest change of any figure between a committed and a rebuilt cell, group or pin capacitance."""
    times: list[tuple[float, float]] = []
    capacitances: list[tuple[float, float]] = []

    def timing_pairs(old: Timing, new: Timing) -> None:
        for name, before in old.tables.items():
            if name not in new.tables:
                raise SampleError(f"{old.related_pin} {old.timing_type}: no rebuilt {name}")
            flat_old, flat_new = _flat(before.values), _flat(new.tables[name].values)
            if len(flat_old) != len(flat_new):
                raise SampleError(f"{old.related_pin} {old.timing_type} {name}: {len(flat_new)} values against "
                                  f"{len(flat_old)} committed")
            times.extend(zip(flat_old, flat_new))

    def pin_pairs(old: Pin, new: Pin) -> None:
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if getattr(old, name) is not None:
                if getattr(new, name) is None:
                    raise SampleError(f"pin {old.name}: no rebuilt {name}")
                capacitances.append((getattr(old, name), getattr(new, name)))

    if isinstance(committed, Cell):
        if [pin.name for pin in committed.pins] != [pin.name for pin in rebuilt.pins]:
            raise SampleError(f"cell {committed.name}: pins differ")
        for old_pin, new_pin in zip(committed.pins, rebuilt.pins):
            pin_pairs(old_pin, new_pin)
            if len(old_pin.timing) != len(new_pin.timing):
                raise SampleError(f"cell {committed.name} pin {old_pin.name}: timing groups differ")
            for old, new in zip(old_pin.timing, new_pin.timing):
                timing_pairs(old, new)
    elif isinstance(committed, Pin):
        pin_pairs(committed, rebuilt)
    else:
        timing_pairs(committed, rebuilt)
    pairs = times + capacitances
    if not pairs:
        raise SampleError("no figure to compare")

    def relative(old: float, new: float) -> float:
        if old == 0:
            return 0.0 if new == 0 else math.inf
        return abs(new - old) / abs(old)

    return Change(time=max((abs(new - old) for old, new in times), default=None),
                  capacitance=max((abs(new - old) for old, new in capacitances), default=None),
                  relative=max(relative(old, new) for old, new in pairs))


def _flat(values) -> list[float]:
    return [float(value) for row in values for value in (row if isinstance(row, list) else [row])]


# the whole sample of one library

@dataclass
class Outcome:
    entry: Entry
    seconds: float
    points: int
    change: Change


def rebuild(corner: arcs.Corner, entries: list[Entry], committed: Committed, folder: Path,
            report: Callable[[Outcome], None] | None = None) -> tuple[list[Cell], list[Outcome]]:
    """Runs every entry of one library and returns the committed cells with the rebuilt parts in place.

    Each part is checked against the committed grid as soon as it is measured.
    """
    time_scale, capacitance_scale = scales(committed.header)
    cells = copy.deepcopy(committed.cells)
    benches: dict[str, Bench] = {}
    outcomes = []
    for entry in entries:
        if entry.cell not in arcs.CELLS:
            raise SampleError(f"{entry.label}: ugram has no description of cell {entry.cell}")
        bench = benches.setdefault(entry.cell, Bench(corner, arcs.CELLS[entry.cell]))
        started = monotonic()
        before = ngspice.TOTALS["points"]
        if entry.kind == FULL:
            old = copy.deepcopy(find_cell(cells, bench.full_name, entry.label))
            found = arcs.characterise(corner, entry.cell)
            item = Rebuilt(entry, bench.full_name, found)
            results.save(found, folder / f"{entry.cell}.json")
        else:
            holder, related, timing_type = location(entry, bench.spec)
            old = copy.deepcopy(find_group(find_cell(cells, bench.full_name, entry.label), holder, related,
                                           timing_type, entry.label))
            found = KINDS[entry.kind].rebuild(bench, entry, old)
            item = Rebuilt(entry, bench.full_name, found, holder, related, timing_type)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{entry.cell}.{entry.kind}.{entry.pin}.json").write_text(
                json.dumps(dataclasses.asdict(found), indent=1) + "\n")
        place(cells, item, time_scale, capacitance_scale)
        outcome = Outcome(entry, monotonic() - started, ngspice.TOTALS["points"] - before,
                          largest_change(old, found))
        outcomes.append(outcome)
        if report is not None:
            report(outcome)
    return cells, outcomes
