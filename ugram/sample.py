"""The CI sample: groups of the committed libraries rebuilt and put in place of the committed ones."""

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

from ugram import arcs, bisect, liberty, macro, macro_liberty, ngspice, output_deck, pulse, table
from ugram.results import Cell, Pin, Table, Timing


class SampleError(Exception):
    pass


Point = tuple[float, float | None]

COLUMNS = ("variant", "cell", "group", "pin", "related", "mode")
CAPACITANCE = "capacitance"
GROUPS = ("combinational", "rising_edge", "setup_rising", "hold_rising", "min_pulse_width", "minimum_period",
          "three_state_enable", "three_state_disable", CAPACITANCE)
REFINED = "refined"
GRID = "grid"
MODES = (REFINED, GRID)
NO_PIN = "-"


@dataclass(frozen=True)
class Entry:
    """One line of the sample list: a group held by pin and related to related, which is None for a capacitance."""

    variant: str
    cell: str
    group: str
    pin: str
    related: str | None
    mode: str
    line: int = field(default=0, compare=False)

    @property
    def key(self) -> tuple[str, str, str, str, str | None]:
        """What a line rebuilds, whatever its mode."""
        return self.variant, self.cell, self.group, self.pin, self.related

    @property
    def timing_type(self) -> str | None:
        return None if self.group == CAPACITANCE else self.group

    @property
    def label(self) -> str:
        return " ".join((self.variant, self.cell, self.group, self.pin, self.related or NO_PIN, self.mode))


def parse_entry(text: str) -> Entry | None:
    """The entry of one line, or None for a blank or comment line."""
    words = text.split("#", 1)[0].split()
    if not words:
        return None
    if len(words) != len(COLUMNS):
        raise SampleError(f"expected the {len(COLUMNS)} columns {' '.join(COLUMNS)}, got {text.strip()!r}")
    variant, cell, group, pin, related, mode = words
    if group not in GROUPS:
        raise SampleError(f"unknown group {group}; known: {', '.join(GROUPS)}")
    if mode not in MODES:
        raise SampleError(f"unknown mode {mode}; known: {', '.join(MODES)}")
    if pin == NO_PIN:
        raise SampleError(f"{group} needs the pin that holds it")
    if (group == CAPACITANCE) != (related == NO_PIN):
        raise SampleError(f"a capacitance has no related pin ({NO_PIN}) and every timing group has one, "
                          f"got {group} with {related}")
    return Entry(variant, cell, group, pin, None if related == NO_PIN else related, mode)


# committed library

@dataclass
class Committed:
    name: str
    header: dict
    cells: list[Cell]
    memories: dict[str, liberty.Memory] = field(default_factory=dict)


LIBRARY_FIXED = {"technology": "cmos", "delay_model": "table_lookup", "bus_naming_style": "%s[%d]"}
PIN_SUPPLIES = {"related_power_pin": "VPWR", "related_ground_pin": "VGND"}
PIN_NUMBERS = {"capacitance": "capacitance", "rise_capacitance": "capacitance",
               "fall_capacitance": "capacitance", "max_capacitance": "capacitance", "max_transition": "time"}
PIN_TEXTS = ("direction", "function", "three_state")
TIMING_TEXTS = ("related_pin", "timing_type", "timing_sense", "when", "sdf_cond")
MEMORY_FLAGS = ("dont_use", "dont_touch")
MEMORY_ACCESS = {"memory_read": ("address",), "memory_write": ("address", "clocked_on")}
MEMORY_ATTRIBUTES = ("type", "address_width", "word_width")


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
    bus_types: dict[str, int] = field(default_factory=dict)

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

    def bus(self, group: Group, where: str) -> tuple[list[Pin], dict[str, dict[str, str]]]:
        """The bit pins of a bus, and its memory_read and memory_write by name."""
        name = _text(group.args[0])
        where = f"{where} bus {name}"
        attributes = _single(group, where)
        _unknown(attributes, ("bus_type", "direction"), where, "bus attribute")
        _unknown([child.group_name for child in group.groups], ("pin", *MEMORY_ACCESS), where, "group")
        if "bus_type" not in attributes or "direction" not in attributes:
            raise SampleError(f"{where}: a bus needs bus_type and direction")
        bus_type, direction = _text(attributes["bus_type"]), _text(attributes["direction"])
        if bus_type not in self.bus_types:
            raise SampleError(f"{where}: bus_type {bus_type} is not a type of the library")
        pins = [self.pin(child, f"{where} pin {_text(child.args[0])}") for child in group.get_groups("pin")]
        bits = [f"{name}[{bit}]" for bit in range(self.bus_types[bus_type])]
        if [pin.name for pin in pins] != bits:
            raise SampleError(f"{where}: pins {', '.join(pin.name for pin in pins)}, not {', '.join(bits)} "
                              f"as bus_type {bus_type} gives them")
        if any(pin.direction != direction for pin in pins):
            raise SampleError(f"{where}: a bit's direction differs from the bus direction {direction}")

        accesses = {}
        for access, keys in MEMORY_ACCESS.items():
            found = group.get_groups(access)
            if len(found) > 1:
                raise SampleError(f"{where}: {len(found)} {access} groups")
            if found:
                values = _single(found[0], f"{where} {access}")
                _unknown(values, keys, f"{where} {access}", "attribute")
                if set(values) != set(keys):
                    raise SampleError(f"{where}: {access} needs {' and '.join(keys)}")
                accesses[access] = {key: _text(values[key]) for key in keys}
        return pins, accesses

    def memory(self, group: Group, buses: dict[str, list[Pin]], accesses: dict[str, dict[str, dict[str, str]]],
               where: str) -> liberty.Memory:
        """The memory description of a cell, from its memory group and the accesses of its buses."""
        values = _single(group, f"{where} memory")
        _unknown(values, MEMORY_ATTRIBUTES, f"{where} memory", "attribute")
        if set(values) != set(MEMORY_ATTRIBUTES) or group.groups:
            raise SampleError(f"{where}: memory needs {', '.join(MEMORY_ATTRIBUTES)} and holds no group")
        reads = [(bus, given["memory_read"]) for bus, given in accesses.items() if "memory_read" in given]
        writes = [(bus, given["memory_write"]) for bus, given in accesses.items() if "memory_write" in given]
        if len(reads) != 1 or len(writes) != 1:
            raise SampleError(f"{where}: a memory needs one bus with memory_read and one with memory_write")
        (data_out, read), (data_in, write) = reads[0], writes[0]
        if read["address"] != write["address"] or read["address"] not in buses:
            raise SampleError(f"{where}: memory_read and memory_write must both address one bus of the cell")
        memory = liberty.Memory(address=read["address"], clock=write["clocked_on"], data_in=data_in,
                                data_out=data_out, kind=_text(values["type"]))
        widths = {"address_width": len(buses[memory.address]), "word_width": len(buses[memory.data_out])}
        for name, width in widths.items():
            if _number(values[name], f"{where} memory {name}") != width:
                raise SampleError(f"{where}: memory {name} is {values[name]!r}, but its bus has {width} bits")
        return memory

    def cell(self, group: Group) -> tuple[Cell, liberty.Memory | None]:
        name = _text(group.args[0])
        where = f"{self.where} cell {name}"
        attributes = _single(group, where)
        _unknown(attributes, ("area", *MEMORY_FLAGS), where, "cell attribute")
        _unknown([child.group_name for child in group.groups], ("memory", "pg_pin", "ff", "pin", "bus"), where,
                 "group")
        memories = group.get_groups("memory")
        if len(memories) > 1:
            raise SampleError(f"{where}: {len(memories)} memory groups")
        flags = {flag: _text(attributes[flag]) for flag in MEMORY_FLAGS if flag in attributes}
        if memories and flags != {flag: "true" for flag in MEMORY_FLAGS}:
            raise SampleError(f"{where}: a memory cell must have {' and '.join(MEMORY_FLAGS)} true")
        if flags and not memories:
            raise SampleError(f"{where}: {', '.join(flags)} without a memory group")

        supplies = [(_text(child.args[0]), _text(_single(child, where).get("pg_type", "")),
                     _text(_single(child, where).get("voltage_name", "")))
                    for child in group.get_groups("pg_pin")]
        expected = liberty.MEMORY_SUPPLIES if memories else liberty.PG_PINS
        if supplies != [(pin, kind, pin) for pin, kind in expected]:
            raise SampleError(f"{where}: pg_pin groups differ from the ones the writer gives "
                              f"{'a memory' if memories else 'every cell'}")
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

        # pins in file order, each bus by its bits
        pins: list[Pin] = []
        buses: dict[str, list[Pin]] = {}
        accesses: dict[str, dict[str, dict[str, str]]] = {}
        for child in group.groups:
            if child.group_name == "pin":
                pins.append(self.pin(child, f"{where} pin {_text(child.args[0])}"))
            elif child.group_name == "bus":
                bus_name = _text(child.args[0])
                if bus_name in buses:
                    raise SampleError(f"{where}: bus {bus_name} is given twice")
                buses[bus_name], accesses[bus_name] = self.bus(child, where)
                pins += buses[bus_name]
        if any(accesses.values()) and not memories:
            raise SampleError(f"{where}: memory_read or memory_write without a memory group")
        memory = self.memory(memories[0], buses, accesses, where) if memories else None
        return Cell(name=name, area=_number(attributes["area"], f"{where} area"), pins=pins, ff=ff), memory


def bus_types(library: Group, where: str) -> dict[str, int]:
    """Width of every bus type of a library, each of the form that the writer gives it."""
    widths = {}
    for group in library.get_groups("type"):
        name = _text(group.args[0]) if len(group.args) == 1 else ""
        here = f"{where} type {name}"
        values = {key: _text(value) for key, value in _single(group, here).items()}
        try:
            width = int(values.get("bit_width", ""))
        except ValueError as error:
            raise SampleError(f"{here}: bit_width is {values.get('bit_width')!r}") from error
        expected = {"base_type": "array", "data_type": "bit", "bit_width": str(width), "bit_from": str(width - 1),
                    "bit_to": "0", "downto": "true"}
        if values != expected or width < 1 or name != f"bus_{width - 1}_downto_0" or group.groups:
            raise SampleError(f"{here}: not a bus type counting down to bit 0 as ugram writes it")
        if name in widths:
            raise SampleError(f"{here}: given twice")
        widths[name] = width
    return widths


def read_committed(path: Path) -> Committed:
    """Every cell of a library that ugram wrote, in seconds and farads, with its header and memories.

    The library is written again from what was read, and every line after the first comment must come
    out as committed, so that nothing that the reader passes over can be lost from the built library.
    """
    path = Path(path)
    try:
        library = liberty.read_library(path)
        time, capacitance = liberty.library_scales(library)
    except liberty.LibertyError as error:
        raise SampleError(str(error)) from error
    where = str(path)
    _unknown([group.group_name for group in library.groups],
             ("operating_conditions", "lu_table_template", "type", "cell"), where, "group")
    header = header_of(library, where)
    templates = {_text(group.args[0]): group for group in library.get_groups("lu_table_template")}
    reader = _Reader(where, time, capacitance, templates, bus_types(library, where))
    cells, memories = [], {}
    for group in library.get_groups("cell"):
        cell, memory = reader.cell(group)
        cells.append(cell)
        if memory is not None:
            memories[cell.name] = memory
    committed = Committed(_text(library.args[0]) if library.args else "", header, cells, memories)

    try:
        again = liberty.library_text(committed.name, header, cells, "make sample", memories).splitlines()
    except liberty.LibertyError as error:
        raise SampleError(f"{where}: the library cannot be written again from what was read: {error}") from error
    original = path.read_text().splitlines()
    for number, (new, old) in enumerate(itertools.zip_longest(again, original), 1):
        if number > 1 and new != old:
            raise SampleError(f"{where}:{number}: written again from what was read, the line would be {new!r} "
                              f"instead of {old!r}")
    return committed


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


def find_pin(cell: Cell, name: str, where: str) -> Pin:
    found = [pin for pin in cell.pins if pin.name == name]
    if len(found) != 1:
        raise SampleError(f"{where}: the committed cell {cell.name} holds {len(found)} pins named {name}")
    return found[0]


def committed_part(cell: Cell, entry: Entry) -> list[Timing] | Pin:
    """The committed groups that a line names, in file order, or the pin itself for a capacitance."""
    pin = find_pin(cell, entry.pin, entry.label)
    if entry.timing_type is None:
        if pin.capacitance is None:
            raise SampleError(f"{entry.label}: pin {pin.name} of the committed cell {cell.name} has no capacitance")
        return pin
    groups = [timing for timing in pin.timing
              if timing.timing_type == entry.timing_type and timing.related_pin == entry.related]
    if not groups:
        raise SampleError(f"{entry.label}: the committed cell {cell.name} holds no {entry.timing_type} group "
                          f"of pin {entry.pin} related to {entry.related}")
    return groups


def single(groups: list[Timing], entry: Entry) -> Timing:
    if len(groups) != 1:
        raise SampleError(f"{entry.label}: the committed library holds {len(groups)} such groups, "
                          f"and this rebuild takes one")
    return groups[0]


# benches

@dataclass
class Bench:
    """What the entries of one kit cell share: the corner, the cell's description and its register."""

    corner: arcs.Corner
    spec: arcs.CellSpec
    cached_register: arcs.Register | None = None
    # the cell of the library being rebuilt, with every part rebuilt so far in place
    cell: Cell | None = None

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


@dataclass
class MacroBench:
    """What the entries of the macro share: the corner, the variant and its output deck, written into folder."""

    corner: arcs.Corner
    variant: str
    folder: Path
    spec: None = None
    deck: Path | None = None

    @property
    def full_name(self) -> str:
        return macro.slice_name(self.variant)

    def output_deck(self) -> Path:
        if self.deck is None:
            path = self.folder / f"{output_deck.deck_name(self.variant)}.sp"
            self.deck = output_deck.write_deck(self.corner.kit, path, self.variant)
        return self.deck


def bench_of(corner: arcs.Corner, entry: Entry, folder: Path) -> Bench | MacroBench:
    if entry.cell == macro.slice_name(entry.variant):
        return MacroBench(corner, entry.variant, folder)
    if entry.cell in arcs.CELLS:
        return Bench(corner, arcs.CELLS[entry.cell])
    raise SampleError(f"{entry.label}: ugram has no description of cell {entry.cell}")


# rebuilds on the committed grid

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


def rebuild_clock_to_output(bench: Bench, entry: Entry, groups: list[Timing]) -> list[Timing]:
    group = single(groups, entry)
    slews, loads = committed_grid(group, entry.label)
    register = bench.register()
    counter = itertools.count()

    def measure(points: list[Point]) -> list[dict[str, float]]:
        found = register.clock_to_output(f"sample.{bench.spec.name}.{entry.group}.{next(counter)}", points)
        return [{key: values[key] for key in arcs.DELAY_TABLES} for values in found]

    return [rebuilt_group(group, table.measure_grid(measure, slews, loads), entry.label)]


def rebuild_three_state_enable(bench: Bench, entry: Entry, groups: list[Timing]) -> list[Timing]:
    group = single(groups, entry)
    slews, loads = committed_grid(group, entry.label)
    driver = bench.three_state()
    per_farad = arcs.enable_settle(driver, slews, loads)
    counter = itertools.count()

    def measure(points: list[Point]) -> list[dict[str, float]]:
        return driver.enable_values(f"sample.{bench.spec.name}.{entry.group}.{next(counter)}", points, per_farad)

    return [rebuilt_group(group, table.measure_grid(measure, slews, loads), entry.label)]


def rebuild_three_state_disable(bench: Bench, entry: Entry, groups: list[Timing]) -> list[Timing]:
    """Disable delays on the committed slews, spread across the committed loads; the transitions stay scalar."""
    group = single(groups, entry)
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
        return driver.disable_values(f"sample.{bench.spec.name}.{entry.group}.{next(counter)}",
                                     [point[0] for point in points])

    refined = table.measure_grid(measure, slews, [])
    tables = dict(group.tables)
    for name in delays:
        tables[name] = arcs.flat_table(arcs._table(refined, name, "input_net_transition", ""), loads)
    return [dataclasses.replace(group, tables=tables)]


def lever(committed: float, resolution: float) -> tuple[float, float]:
    """The guess and the spread of a search on the committed grid.

    A search starts from the committed value with a bracket of twice its resolution, so that its
    first two runs are the committed value and that value moved by twice the resolution toward
    failing, which is toward shorter times for every constraint, pulse width and period that ugram
    searches. Where the committed value still passes and the other fails, at most two halvings
    finish the search, about four runs in all. Elsewhere the bracket steps out as every guessed
    search does.
    """
    if not (math.isfinite(committed) and math.isfinite(resolution) and resolution > 0):
        raise SampleError(f"a search from {committed!r} needs a positive resolution, not {resolution!r}")
    return committed - resolution, resolution


def levered(expected: list[dict[str, float]], test: str) -> tuple[list[dict[str, float]], dict[float, float]]:
    """Guesses by lever for every committed value, and the spread of each guess."""
    resolution = arcs.resolution(test)
    guesses, spreads = [], {}
    for entry in expected:
        shifted = {}
        for name, value in entry.items():
            guess, spread = lever(value, resolution(value))
            shifted[name] = guess
            spreads[guess] = spread
        guesses.append(shifted)
    return guesses, spreads


def rebuild_constraint(bench: Bench, entry: Entry, groups: list[Timing]) -> list[Timing]:
    """Setup or hold, each search started from the committed value by lever."""
    group = single(groups, entry)
    test = entry.group.removesuffix("_rising")
    clock_slews, data_slews = committed_grid(group, entry.label)
    register = bench.register()
    load = bench.constraint_load()
    brackets: dict[tuple[str, Point], bisect.Bracket] = {}
    counter = itertools.count()

    def measure(points: list[Point], expected: list[dict[str, float]]) -> list[dict[str, float]]:
        guesses, spreads = levered(expected, test)
        # the resolution of setup and hold is one width for every value
        spread = set(spreads.values())
        if len(spread) != 1:
            raise SampleError(f"{entry.label}: {test} searches at {len(spread)} resolutions")
        values, found = arcs.constraint_values(register, f"sample.{bench.spec.name}.{test}.{next(counter)}", test,
                                               points, load, guesses, spread=spread.pop())
        brackets.update({(f"{edge}_constraint", (clock, data)): bracket
                         for (edge, clock, data), bracket in found.items()})
        return values

    refined = table.measure_grid(measure, clock_slews, data_slews,
                                 committed_values(group, clock_slews, data_slews))
    return [rebuilt_group(group, refined, entry.label, brackets)]


def pulse_spread(width: float) -> float:
    """The pulse-width bound, which is ten times the bisection's resolution."""
    return 10 * arcs.resolution("pulse_high")(width)


def rebuild_pulse_width(bench: Bench, entry: Entry, groups: list[Timing]) -> list[Timing]:
    """High (rise_constraint) and low (fall_constraint) pulse widths, started from the committed widths by lever.

    Each written width is the larger of the functional width and the clock's full ramp, as make lib writes it.
    """
    group = single(groups, entry)
    clock_slews, index_2 = committed_grid(group, entry.label)
    if index_2:
        raise SampleError(f"{entry.label}: a pulse-width table has one axis")
    register = bench.register()
    load = bench.constraint_load()
    brackets: dict[tuple[str, Point], bisect.Bracket] = {}
    ramp_set: dict[tuple[str, float], bool] = {}
    counter = itertools.count()

    def measure(points: list[Point], expected: list[dict[str, float]]) -> list[dict[str, float]]:
        guesses, spreads = levered(expected, "pulse_high")
        slews = [point[0] for point in points]
        values, found = arcs.pulse_width_values(register, f"sample.{bench.spec.name}.pulse.{next(counter)}",
                                                slews, load, guesses, lambda guess: spreads[guess])
        brackets.update({(quantity, (slew, None)): bracket for (quantity, slew), bracket in found.items()})
        written = []
        for slew, entry_values in zip(slews, values):
            widths = {name: pulse.Width(value, pulse.full_ramp(bench.corner, slew))
                      for name, value in entry_values.items()}
            ramp_set.update({(name, slew): width.ramp_set for name, width in widths.items()})
            written.append({name: width.written for name, width in widths.items()})
        return written

    refined = table.measure_grid(measure, clock_slews, [], committed_values(group, clock_slews, []))
    rebuilt = rebuilt_group(group, refined, entry.label, brackets)
    for name, each in rebuilt.tables.items():
        each.ramp_set = [ramp_set[(name, slew)] for slew in each.index_1]
    return [rebuilt]


def cell_widths(bench: Bench, entry: Entry) -> Timing:
    """The min_pulse_width group of the clock in the library as rebuilt so far, which the period holds to."""
    if bench.cell is None:
        raise SampleError(f"{entry.label}: the period needs the cell's pulse widths")
    widths = single([timing for timing in find_pin(bench.cell, entry.pin, entry.label).timing
                     if timing.timing_type == "min_pulse_width" and timing.related_pin == entry.related],
                    dataclasses.replace(entry, group="min_pulse_width"))
    tables = [widths.tables.get(name) for name in ("rise_constraint", "fall_constraint")]
    if None in tables or any(each.index_2 or len(each.index_1) < 2 for each in tables):
        raise SampleError(f"{entry.label}: the cell's min_pulse_width is not a high and a low table by slew")
    return widths


def rebuild_period(bench: Bench, entry: Entry, groups: list[Timing]) -> list[Timing]:
    """minimum_period on its committed slews, from the pulse widths of the library as rebuilt so far, by lever."""
    group = single(groups, entry)
    clock_slews, index_2 = committed_grid(group, entry.label)
    if index_2 or sorted(group.tables) != sorted(liberty.PERIOD_TABLES):
        raise SampleError(f"{entry.label}: a period group holds rise_constraint and fall_constraint by one axis")
    widths = cell_widths(bench, entry)
    tables = [widths.tables[name] for name in ("rise_constraint", "fall_constraint")]
    register = bench.register()
    load = bench.constraint_load()
    periods: dict[float, pulse.Period] = {}
    counter = itertools.count()

    def measure(points: list[Point], expected: list[dict[str, float]]) -> list[dict[str, float]]:
        guesses, spreads = levered([{"period": each["rise_constraint"]} for each in expected], "period")
        slews = [point[0] for point in points]
        written = [tuple(table.interpolate(each.index_1, [], each.values, slew) for each in tables) for slew in slews]
        found = arcs.period_values(register, f"sample.{bench.spec.name}.period.{next(counter)}", slews, written,
                                   load, [guess["period"] for guess in guesses], lambda guess: spreads[guess])
        periods.update(zip(slews, found))
        return [{name: period.value for name in liberty.PERIOD_TABLES} for period in found]

    refined = table.measure_grid(measure, clock_slews, [], committed_values(group, clock_slews, []))
    brackets = {}
    for slew, period in periods.items():
        winner = period.brackets[period.split]
        for name in liberty.PERIOD_TABLES:
            brackets[(name, (slew, None))] = winner if winner is not None else bisect.Bracket(period.value, None, 0)
    rebuilt = rebuilt_group(group, refined, entry.label, brackets)
    for each in rebuilt.tables.values():
        each.ramp_set = [periods[slew].set_by_widths for slew in each.index_1]
        each.splits = [periods[slew].split for slew in each.index_1]
    return [rebuilt]


def rebuild_clock_to_dout(bench: MacroBench, entry: Entry, groups: list[Timing]) -> list[Timing]:
    """CLK to DOUT of the macro on its output deck, at the points of the committed grid."""
    group = single(groups, entry)
    slews, loads = committed_grid(group, entry.label)
    deck = bench.output_deck()

    def measure(points: list[Point]) -> list[dict[str, float]]:
        return output_deck.clock_to_dout(bench.corner, deck, points, variant=bench.variant)

    return [rebuilt_group(group, table.measure_grid(measure, slews, loads), entry.label)]


# rebuilds as make lib measures

def refine_combinational(bench: Bench, entry: Entry, groups: list[Timing]) -> list[Timing]:
    """Every group of one input to the output, the one of each side state and the slowest, from the kit's grid."""
    spec = bench.spec
    slews, loads = bench.kit_grid()
    inputs = [pin for pin in spec.inputs if pin != spec.enable]
    fixed = {spec.enable: 0} if spec.enable else None
    return arcs.combinational_arc(bench.corner, bench.full_name, entry.related, entry.pin, spec.outputs[entry.pin],
                                  inputs, slews, loads, fixed=fixed).timings


def refine_clock_to_output(bench: Bench, entry: Entry, groups: list[Timing]) -> list[Timing]:
    return [arcs.clock_to_output_table(bench.register(), *bench.kit_grid())[0]]


def refine_constraint(bench: Bench, entry: Entry, groups: list[Timing]) -> list[Timing]:
    test = entry.group.removesuffix("_rising")
    return [arcs.constraint_table(bench.register(), test, arcs.CONSTRAINT_SLEWS, arcs.CONSTRAINT_SLEWS,
                                  bench.constraint_load())[0]]


def refine_pulse_width(bench: Bench, entry: Entry, groups: list[Timing]) -> list[Timing]:
    return [arcs.pulse_width_table(bench.register(), arcs.CONSTRAINT_SLEWS, bench.constraint_load())[0]]


def refine_period(bench: Bench, entry: Entry, groups: list[Timing]) -> list[Timing]:
    return [arcs.period_table(bench.register(), cell_widths(bench, entry), bench.constraint_load())[0]]


def refine_three_state_enable(bench: Bench, entry: Entry, groups: list[Timing]) -> list[Timing]:
    return [arcs.three_state_enable_table(bench.three_state(), *bench.kit_grid())[0]]


def refine_three_state_disable(bench: Bench, entry: Entry, groups: list[Timing]) -> list[Timing]:
    return [arcs.three_state_disable_table(bench.three_state(), *bench.kit_grid())[0]]


def refine_capacitance(bench: Bench, entry: Entry, pin: Pin) -> Pin:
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


# kinds

Rebuild = Callable[[Bench | MacroBench, Entry, list[Timing] | Pin], list[Timing] | Pin]


@dataclass(frozen=True)
class Kind:
    """The rebuild of a group in each mode, None where ugram does not rebuild it that way."""

    refined: Rebuild | None = None
    grid: Rebuild | None = None


KINDS = {
    "combinational": Kind(refined=refine_combinational),
    "rising_edge": Kind(refined=refine_clock_to_output, grid=rebuild_clock_to_output),
    "setup_rising": Kind(refined=refine_constraint, grid=rebuild_constraint),
    "hold_rising": Kind(refined=refine_constraint, grid=rebuild_constraint),
    "min_pulse_width": Kind(refined=refine_pulse_width, grid=rebuild_pulse_width),
    "minimum_period": Kind(refined=refine_period, grid=rebuild_period),
    "three_state_enable": Kind(refined=refine_three_state_enable, grid=rebuild_three_state_enable),
    "three_state_disable": Kind(refined=refine_three_state_disable, grid=rebuild_three_state_disable),
    CAPACITANCE: Kind(refined=refine_capacitance),
}

MACRO_KINDS = {"rising_edge": Kind(grid=rebuild_clock_to_dout)}
MACRO_PLACES = {"rising_edge": [(macro_liberty.OUTPUT, macro_liberty.CLOCK)]}


def places(group: str, spec: arcs.CellSpec) -> list[tuple[str, str | None]]:
    """The pin and related pin of every group of a kind that ugram measures on a kit cell."""
    output = next(iter(spec.outputs))
    data = [pin for pin in spec.inputs if pin not in (spec.clock, spec.enable)]
    if group == CAPACITANCE:
        return [(pin, None) for pin in spec.inputs]
    if spec.clock is not None:
        return {"rising_edge": [(output, spec.clock)], "setup_rising": [(pin, spec.clock) for pin in data],
                "hold_rising": [(pin, spec.clock) for pin in data],
                "min_pulse_width": [(spec.clock, spec.clock)],
                "minimum_period": [(spec.clock, spec.clock)]}.get(group, [])
    if group == "combinational":
        return [(output, pin) for pin in data]
    if spec.enable is not None and group in ("three_state_enable", "three_state_disable"):
        return [(output, spec.enable)]
    return []


def rebuild_of(entry: Entry, spec: arcs.CellSpec | None) -> Rebuild:
    """How a line is rebuilt, where spec None stands for the macro; a group or mode that ugram lacks is refused."""
    what = spec.name if spec is not None else f"the macro {entry.cell}"
    kinds = KINDS if spec is not None else MACRO_KINDS
    allowed = places(entry.group, spec) if spec is not None else MACRO_PLACES.get(entry.group, [])
    if entry.group not in kinds or not allowed:
        raise SampleError(f"{entry.label}: ugram rebuilds no {entry.group} group of {what}")
    if (entry.pin, entry.related) not in allowed:
        known = ", ".join(f"{pin} related to {related}" if related else pin for pin, related in allowed)
        raise SampleError(f"{entry.label}: ugram rebuilds the {entry.group} of {what} only on {known}")
    rebuild = getattr(kinds[entry.group], entry.mode)
    if rebuild is None:
        modes = [mode for mode in MODES if getattr(kinds[entry.group], mode) is not None]
        raise SampleError(f"{entry.label}: ugram rebuilds the {entry.group} of {what} {' or '.join(modes)} only")
    return rebuild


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


def check_groups(committed: list[Timing], rebuilt: list[Timing], time: float, capacitance: float,
                 where: str) -> None:
    """Rebuilt groups must be the committed ones, one for one and in order, each on its committed grid."""
    conditions = [timing.when for timing in committed]
    if [timing.when for timing in rebuilt] != conditions:
        raise SampleError(f"{where}: rebuilt groups with when {[timing.when for timing in rebuilt]}, "
                          f"not {conditions} as committed")
    for before, after in zip(committed, rebuilt):
        check_grid(before, after, time, capacitance, f"{where} when {before.when}" if before.when else where)


@dataclass
class Rebuilt:
    """What one line measured: the groups that it names, or the pin with its capacitance."""

    entry: Entry
    full_name: str
    found: list[Timing] | Pin


def scales(header: dict) -> tuple[float, float]:
    """Seconds per time unit and farads per capacitance unit of a header."""
    try:
        return liberty.time_scale(header["time_unit"]), liberty.capacitance_scale(header["capacitive_load_unit"])
    except (KeyError, liberty.LibertyError) as error:
        raise SampleError(f"header without usable units: {error}") from error


def place(cells: list[Cell], item: Rebuilt, time: float, capacitance: float) -> None:
    """Puts the rebuilt groups or capacitance of one line in place of the committed ones, in place."""
    entry = item.entry
    cell = find_cell(cells, item.full_name, entry.label)
    old = committed_part(cell, entry)
    if isinstance(old, Pin):
        if not isinstance(item.found, Pin) or item.found.name != old.name:
            raise SampleError(f"{entry.label}: a rebuilt capacitance must come as pin {old.name}")
        for name in ("capacitance", "rise_capacitance", "fall_capacitance", "capacitance_states"):
            setattr(old, name, getattr(item.found, name))
        return
    if not isinstance(item.found, list):
        raise SampleError(f"{entry.label}: a rebuilt timing group must come as a list of groups")
    check_groups(old, item.found, time, capacitance, entry.label)
    pin = find_pin(cell, entry.pin, entry.label)
    positions = [index for index, timing in enumerate(pin.timing) if any(timing is each for each in old)]
    for position, timing in zip(positions, item.found):
        pin.timing[position] = timing


def substitute(committed: Committed, rebuilt: list[Rebuilt]) -> list[Cell]:
    """The committed cells with the rebuilt groups and capacitances put in place of their own."""
    time, capacitance = scales(committed.header)
    cells = copy.deepcopy(committed.cells)
    seen: set[tuple] = set()
    for item in rebuilt:
        key = (item.full_name, item.entry.pin, item.entry.related, item.entry.group)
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


def largest_change(committed: list[Timing] | Pin, rebuilt: list[Timing] | Pin) -> Change:
    """Largest change of any figure between committed and rebuilt groups, or a committed and a rebuilt capacitance."""
    times: list[tuple[float, float]] = []
    capacitances: list[tuple[float, float]] = []

    if isinstance(committed, Pin):
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if getattr(committed, name) is not None:
                if getattr(rebuilt, name, None) is None:
                    raise SampleError(f"pin {committed.name}: no rebuilt {name}")
                capacitances.append((getattr(committed, name), getattr(rebuilt, name)))
    else:
        if len(committed) != len(rebuilt):
            raise SampleError(f"{len(rebuilt)} rebuilt groups against {len(committed)} committed")
        for old, new in zip(committed, rebuilt):
            for name, before in old.tables.items():
                if name not in new.tables:
                    raise SampleError(f"{old.related_pin} {old.timing_type}: no rebuilt {name}")
                flat_old, flat_new = _flat(before.values), _flat(new.tables[name].values)
                if len(flat_old) != len(flat_new):
                    raise SampleError(f"{old.related_pin} {old.timing_type} {name}: {len(flat_new)} values "
                                      f"against {len(flat_old)} committed")
                times.extend(zip(flat_old, flat_new))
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


def result_name(entry: Entry) -> str:
    return ".".join(word for word in (entry.cell, entry.group, entry.pin, entry.related) if word) + ".json"


def rebuild(corner: arcs.Corner, entries: list[Entry], committed: Committed, folder: Path,
            report: Callable[[Outcome], None] | None = None) -> tuple[list[Cell], list[Outcome]]:
    """Runs every entry of one library and returns the committed cells with the rebuilt parts in place.

    Each part is checked against the committed grid as soon as it is measured.
    """
    time_scale, capacitance_scale = scales(committed.header)
    cells = copy.deepcopy(committed.cells)
    benches: dict[str, Bench | MacroBench] = {}
    outcomes = []
    for entry in entries:
        if entry.cell not in benches:
            benches[entry.cell] = bench_of(corner, entry, folder)
        bench = benches[entry.cell]
        run = rebuild_of(entry, bench.spec)
        if isinstance(bench, Bench):
            bench.cell = find_cell(cells, bench.full_name, entry.label)
        started = monotonic()
        before = ngspice.TOTALS["points"]
        old = copy.deepcopy(committed_part(find_cell(cells, bench.full_name, entry.label), entry))
        found = run(bench, entry, old)
        folder.mkdir(parents=True, exist_ok=True)
        saved = dataclasses.asdict(found) if isinstance(found, Pin) else [dataclasses.asdict(each) for each in found]
        (folder / result_name(entry)).write_text(json.dumps(saved, indent=1) + "\n")
        place(cells, Rebuilt(entry, bench.full_name, found), time_scale, capacitance_scale)
        outcome = Outcome(entry, monotonic() - started, ngspice.TOTALS["points"] - before,
                          largest_change(old, found))
        outcomes.append(outcome)
        if report is not None:
            report(outcome)
    return cells, outcomes
