"""Liberty output of characterised cells, and the reading of written tables.

The writer takes results in seconds and farads and prints them in the units of
the header that the kit's shipped library gives.
"""

from __future__ import annotations

import math
import os
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString, Group

from ugram.results import Cell, Pin, ResultError, Table, Timing


class LibertyError(Exception):
    pass


TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}

TABLE_NAMES = (
    "cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint",
)
PERIOD_TABLES = ("rise_constraint", "fall_constraint")
SLEW_VARIABLES = {"input_net_transition", "related_pin_transition", "constrained_pin_transition"}
LOAD_VARIABLES = {"total_output_net_capacitance"}
TEMPLATE_PREFIXES = {
    ("input_net_transition", "total_output_net_capacitance"): "delay_template",
    ("input_net_transition", None): "delay_template",
    ("related_pin_transition", "constrained_pin_transition"): "constraint_template",
    ("constrained_pin_transition", None): "constraint_template",
    ("related_pin_transition", None): "pulse_template",
}
PG_PINS = (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell"))
FF_ATTRIBUTES = ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2")

BUS_BIT = re.compile(r"^([A-Za-z_]\w*)\[(\d+)\]$")
MEMORY_SUPPLIES = (("VPWR", "primary_power"), ("VGND", "primary_ground"))

HEADER_UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
HEADER_NUMBERS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
)
INDENT = "    "


def time_scale(unit: str) -> float:
    """Seconds per Liberty time unit ("1ns" gives 1e-9)."""
    if unit not in TIME_UNITS:
        raise LibertyError(f"unknown time_unit {unit!r}, expected one of {', '.join(TIME_UNITS)}")
    return TIME_UNITS[unit]


def capacitance_scale(unit: tuple[float, str]) -> float:
    """Farads per Liberty capacitive_load_unit ((1.0, "pf") gives 1e-12)."""
    try:
        value, name = unit
        value = float(value)
    except (TypeError, ValueError) as error:
        raise LibertyError(f"garbled capacitive_load_unit {unit!r}") from error
    if str(name).lower() not in CAPACITANCE_UNITS or not math.isfinite(value) or value <= 0:
        raise LibertyError(f"unknown capacitive_load_unit {unit!r}")
    return value * CAPACITANCE_UNITS[str(name).lower()]


def library_scales(library: Group) -> tuple[float, float]:
    """Seconds per time unit and farads per capacitance unit of a parsed library."""
    units = library.get_attributes("capacitive_load_unit")
    if len(units) != 1:
        raise LibertyError(f"library {_name(library)} has {len(units)} capacitive_load_unit attributes")
    return time_scale(_text(library.get("time_unit"))), capacitance_scale(tuple(_text(v) for v in units[0]))


@dataclass(frozen=True)
class Memory:
    """The memory description of a macro cell, in the manner of the kit's sky130_sram_macros Liberty.

    Each name is a bus whose bits are pins of the cell named bit by bit (ADDR[0]), except the
    clock, which is a plain pin. The data-in bus carries memory_write and the data-out bus
    memory_read, as in the kit's macros, and the cell has only the supply pins of supplies.
    """

    address: str
    clock: str
    data_in: str
    data_out: str
    kind: str = "ram"
    supplies: tuple[tuple[str, str], ...] = MEMORY_SUPPLIES


@dataclass
class _Bus:
    name: str
    pins: list[Pin]

    @property
    def width(self) -> int:
        return len(self.pins)

    @property
    def direction(self) -> str:
        return self.pins[0].direction


# writer

@dataclass
class _Units:
    time: float
    capacitance: float

    def index(self, variable: str, values: list[float], where: str) -> list[float]:
        if variable in SLEW_VARIABLES:
            return [_finite(v, where) / self.time for v in values]
        if variable in LOAD_VARIABLES:
            return [_finite(v, where) / self.capacitance for v in values]
        raise LibertyError(f"{where}: unknown table variable {variable!r}")


@dataclass
class _Template:
    name: str
    variable_1: str
    variable_2: str | None
    index_1: list[float]
    index_2: list[float]


@dataclass
class _Writer:
    header: dict
    units: _Units
    templates: dict[tuple, _Template] = field(default_factory=dict)
    slews: list[float] = field(default_factory=list)
    bus_types: dict[int, str] = field(default_factory=dict)

    def table(self, name: str, table: Table, where: str) -> list[str]:
        where = f"{where} table {name}"
        if name not in TABLE_NAMES:
            raise LibertyError(f"{where}: not a Liberty table name")
        try:
            table.check()
        except (ResultError, TypeError) as error:
            raise LibertyError(f"{where}: {error}") from error

        if len(table.index_1) == 1 and not table.index_2:
            value = _finite(table.values[0], where) / self.units.time
            return [f"{name} (scalar) {{", f'{INDENT}values ("{_number(value)}");', "}"]

        variable_2 = table.variable_2 if table.index_2 else None
        index_1 = self.units.index(table.variable_1, table.index_1, where)
        index_2 = self.units.index(variable_2, table.index_2, where) if variable_2 else []
        template = self.template(table.variable_1, variable_2, index_1, index_2, where)
        for variable, index in ((table.variable_1, index_1), (variable_2, index_2)):
            if variable in SLEW_VARIABLES:
                self.slews.extend(index)

        lines = [f"{name} ({template}) {{", f'{INDENT}index_1 ("{_row(index_1)}");']
        if index_2:
            lines.append(f'{INDENT}index_2 ("{_row(index_2)}");')
        rows = table.values if index_2 else [table.values]
        rows = [[_finite(v, where) / self.units.time for v in row] for row in rows]
        quoted = ['"' + _row(row) + '"' for row in rows]
        entries = [f"values ({quoted[0]}", *[INDENT * 2 + row for row in quoted[1:]]]
        lines += _indent([entry + ", \\" for entry in entries[:-1]] + [entries[-1] + ");"])
        return lines + ["}"]

    def template(self, variable_1: str, variable_2: str | None, index_1: list[float], index_2: list[float],
                 where: str) -> str:
        key = (variable_1, variable_2, len(index_1), len(index_2))
        if key not in self.templates:
            prefix = TEMPLATE_PREFIXES.get((variable_1, variable_2))
            if prefix is None:
                raise LibertyError(f"{where}: no template for variables {variable_1}, {variable_2}")
            shape = f"{len(index_1)}x{len(index_2)}" if variable_2 else f"{len(index_1)}"
            self.templates[key] = _Template(f"{prefix}_{shape}", variable_1, variable_2, index_1, index_2)
        return self.templates[key].name

    def timing(self, timing: Timing, names: set[str], where: str) -> list[str]:
        where = f"{where} timing {timing.related_pin} {timing.timing_type}"
        missing = [pin for pin in timing.related_pin.split() if pin not in names]
        if missing or not timing.related_pin.split():
            raise LibertyError(f"{where}: related_pin {timing.related_pin!r} is not a pin of the cell")
        if not timing.tables:
            raise LibertyError(f"{where}: timing group has no tables")

        lines = [f'related_pin : "{timing.related_pin}";', f"timing_type : {timing.timing_type};"]
        if timing.timing_sense:
            lines.append(f"timing_sense : {timing.timing_sense};")
        if timing.when:
            lines.append(f'when : "{timing.when}";')
        if timing.sdf_cond:
            lines.append(f'sdf_cond : "{timing.sdf_cond}";')
        unknown = sorted(set(timing.tables) - set(TABLE_NAMES))
        if unknown:
            raise LibertyError(f"{where} table {unknown[0]}: not a Liberty table name")
        if timing.timing_type == "minimum_period":
            _check_period(timing.tables, where)

        # require each delay table with its transition, because OpenSTA warns of one alone
        for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            if (delay in timing.tables) != (transition in timing.tables):
                raise LibertyError(f"{where}: {delay} and {transition} must be given together")
        for name in TABLE_NAMES:
            if name in timing.tables:
                lines += self.table(name, timing.tables[name], where)
        return ["timing () {", *_indent(lines), "}"]

    def pin(self, pin: Pin, names: set[str], where: str) -> list[str]:
        where = f"{where} pin {pin.name}"
        lines = [f"direction : {pin.direction};", 'related_power_pin : "VPWR";', 'related_ground_pin : "VGND";']
        if pin.capacitance is None and pin.direction in ("input", "inout"):
            raise LibertyError(f"{where}: input pin has no capacitance")
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            value = getattr(pin, name)
            if value is not None:
                lines.append(f"{name} : {_number(_finite(value, f'{where} {name}') / self.units.capacitance)};")
        if pin.clock:
            lines.append("clock : true;")
        if pin.max_transition is not None:
            value = _finite(pin.max_transition, f"{where} max_transition") / self.units.time
            lines.append(f"max_transition : {_number(value)};")
        if pin.function:
            lines.append(f'function : "{pin.function}";')
        if pin.three_state:
            lines.append(f'three_state : "{pin.three_state}";')
        if pin.max_capacitance is not None:
            value = _finite(pin.max_capacitance, f"{where} max_capacitance") / self.units.capacitance
            lines.append(f"max_capacitance : {_number(value)};")
        for timing in pin.timing:
            lines += self.timing(timing, names, where)
        return [f'pin ("{pin.name}") {{', *_indent(lines), "}"]

    def bus_type(self, width: int) -> str:
        if width not in self.bus_types:
            self.bus_types[width] = f"bus_{width - 1}_downto_0"
        return self.bus_types[width]

    def bus(self, bus: _Bus, names: set[str], memory: Memory | None, where: str) -> list[str]:
        lines = [f"bus_type : {self.bus_type(bus.width)};", f"direction : {bus.direction};"]
        if memory and bus.name == memory.data_in:
            lines += ["memory_write () {", f'{INDENT}address : "{memory.address}";',
                      f'{INDENT}clocked_on : "{memory.clock}";', "}"]
        if memory and bus.name == memory.data_out:
            lines += ["memory_read () {", f'{INDENT}address : "{memory.address}";', "}"]
        for pin in bus.pins:
            lines += self.pin(pin, names, where)
        return [f'bus ("{bus.name}") {{', *_indent(lines), "}"]

    def cell(self, cell: Cell, memory: Memory | None = None) -> list[str]:
        where = f"cell {cell.name}"
        names = {pin.name for pin in cell.pins}
        if len(names) != len(cell.pins):
            raise LibertyError(f"{where}: pin names repeat")
        layout = _layout(cell.pins, where)
        lines = []
        if memory is not None:
            lines += _memory(memory, layout, cell.ff, where)
        lines.append(f"area : {_number(_finite(cell.area, f'{where} area'))};")
        for name, kind in (memory.supplies if memory else PG_PINS):
            lines += [f'pg_pin ("{name}") {{', f'{INDENT}voltage_name : "{name}";', f"{INDENT}pg_type : {kind};", "}"]
        if cell.ff is not None:
            unknown = sorted(set(cell.ff) - set(FF_ATTRIBUTES))
            if unknown or not {"clocked_on", "next_state"} <= set(cell.ff):
                raise LibertyError(f"{where}: ff needs clocked_on and next_state, unknown {unknown}")
            lines.append('ff ("IQ", "IQ_N") {')
            lines += [f'{INDENT}{name} : "{cell.ff[name]}";' for name in FF_ATTRIBUTES if name in cell.ff]
            lines.append("}")
        for item in layout:
            lines += self.bus(item, names, memory, where) if isinstance(item, _Bus) else self.pin(item, names, where)
        return [f'cell ("{cell.name}") {{', *_indent(lines), "}"]

    def library(self, name: str, cells: list[Cell], command: str, memories: dict[str, Memory]) -> str:
        unknown = sorted(set(memories) - {cell.name for cell in cells})
        if unknown:
            raise LibertyError(f"library {name}: memory description of {', '.join(unknown)}, which is not a cell of it")
        body = [line for cell in cells for line in self.cell(cell, memories.get(cell.name))]
        if not self.slews:
            raise LibertyError(f"library {name}: no table has a slew index, so default_max_transition is undefined")

        # units and thresholds
        header = self.header
        load_value, load_name = header["capacitive_load_unit"]
        lines = [
            'technology ("cmos");',
            "delay_model : table_lookup;",
            'bus_naming_style : "%s[%d]";',
            *[f'{unit} : "{_header(header, unit, str)}";' for unit in HEADER_UNITS],
            f"capacitive_load_unit ({float(load_value):g}, {str(load_name).lower()});",
            *[f"{key} : {_number(_header(header, key, float))};" for key in HEADER_NUMBERS],
            f"default_max_transition : {_number(max(self.slews))};",
        ]

        # supplies and corner
        voltages = _header(header, "voltage_map", dict)
        missing = [pin for pin, _ in PG_PINS if pin not in voltages]
        if missing:
            raise LibertyError(f"library {name}: voltage_map has no {', '.join(missing)}")
        lines += [f'voltage_map ("{pin}", {_number(_finite(volts, f"voltage_map {pin}"))});'
                  for pin, volts in voltages.items()]

        conditions = _header(header, "operating_conditions", dict)
        default = _header(header, "default_operating_conditions", str)
        try:
            condition_lines = [f"{key} : {_number(_finite(conditions[key], f'operating_conditions {key}'))};"
                               for key in ("process", "temperature", "voltage")]
            condition_name = conditions["name"]
        except KeyError as error:
            raise LibertyError(f"library {name}: operating_conditions has no {error}") from error
        if default != condition_name:
            raise LibertyError(f"library {name}: default_operating_conditions {default!r} is not {condition_name!r}")
        lines += [f'operating_conditions ("{condition_name}") {{', *_indent(condition_lines), "}",
                  f'default_operating_conditions : "{default}";']

        # templates
        for template in self.templates.values():
            lines += [f"lu_table_template ({template.name}) {{", f"{INDENT}variable_1 : {template.variable_1};"]
            if template.variable_2:
                lines.append(f"{INDENT}variable_2 : {template.variable_2};")
            lines.append(f'{INDENT}index_1 ("{_row(template.index_1)}");')
            if template.variable_2:
                lines.append(f'{INDENT}index_2 ("{_row(template.index_2)}");')
            lines.append("}")

        # bus types, every bus counting down to bit 0
        for width, type_name in sorted(self.bus_types.items()):
            lines += [f"type ({type_name}) {{", *_indent([
                "base_type : array;", "data_type : bit;", f"bit_width : {width};", f"bit_from : {width - 1};",
                "bit_to : 0;", "downto : true;"]), "}"]

        comment = [f'/* Generated by ugram with "{command}". */', "/* Do not edit by hand. Rerun the command. */"]
        return "\n".join(comment + [f'library ("{name}") {{', *_indent(lines + body), "}"]) + "\n"


def library_text(name: str, header: dict, cells: list[Cell], command: str,
                 memories: dict[str, Memory] | None = None) -> str:
    """The text of the library that write_library writes."""
    if not command or "\n" in command or "*/" in command:
        raise LibertyError(f"command {command!r} cannot go in the file's comment")
    units = _Units(time_scale(_header(header, "time_unit", str)),
                   capacitance_scale(_header(header, "capacitive_load_unit", tuple)))
    return _Writer(header, units).library(name, cells, command, memories or {})


def write_library(path: Path, name: str, header: dict, cells: list[Cell], command: str,
                  memories: dict[str, Memory] | None = None) -> None:
    """Writes the cells as one library. A cell named in memories is written as a memory macro."""
    path = Path(path)
    text = library_text(name, header, cells, command, memories)

    # write beside the target and rename, so that a failed write leaves no partial library
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def _check_period(tables: dict[str, Table], where: str) -> None:
    """A minimum_period group holds the period in both constraint tables, by the clock's slew alone.

    OpenSTA 3.1.0 ignores a scalar period without a warning, so a table of one slew, which the
    writer would print as a scalar, is refused.
    """
    if sorted(tables) != sorted(PERIOD_TABLES):
        raise LibertyError(f"{where}: a minimum_period group holds exactly {' and '.join(PERIOD_TABLES)}, "
                           f"not {', '.join(sorted(tables)) or 'no table'}")
    rise, fall = (tables[name] for name in PERIOD_TABLES)
    for name, table in zip(PERIOD_TABLES, (rise, fall)):
        if table.variable_1 != "related_pin_transition" or table.index_2:
            raise LibertyError(f"{where} table {name}: the period is a table by related_pin_transition alone")
        if len(table.index_1) < 2:
            raise LibertyError(f"{where} table {name}: a period at {len(table.index_1)} slew would be written "
                               "as a scalar, which OpenSTA ignores")
    if rise.index_1 != fall.index_1 or rise.values != fall.values:
        raise LibertyError(f"{where}: rise_constraint and fall_constraint hold different periods")


def _layout(pins: list[Pin], where: str) -> list[Pin | _Bus]:
    """The pins in their order, with the bits of each bus gathered where its first bit stands."""
    layout: list[Pin | _Bus] = []
    buses: dict[str, _Bus] = {}
    for pin in pins:
        match = BUS_BIT.match(pin.name)
        if match is None:
            layout.append(pin)
        elif match.group(1) in buses:
            buses[match.group(1)].pins.append(pin)
        else:
            buses[match.group(1)] = _Bus(match.group(1), [pin])
            layout.append(buses[match.group(1)])

    plain = {pin.name for pin in layout if isinstance(pin, Pin)}
    for name, bus in buses.items():
        if name in plain:
            raise LibertyError(f"{where}: {name} is both a pin and a bus")
        bits = sorted(int(BUS_BIT.match(pin.name).group(2)) for pin in bus.pins)
        if bits != list(range(len(bits))):
            raise LibertyError(f"{where} bus {name}: bits {bits} are not 0 to {len(bits) - 1} once each")
        if len({pin.direction for pin in bus.pins}) != 1:
            raise LibertyError(f"{where} bus {name}: its bits differ in direction")
        bus.pins.sort(key=lambda pin: int(BUS_BIT.match(pin.name).group(2)))
    return layout


def _memory(memory: Memory, layout: list[Pin | _Bus], ff: dict | None, where: str) -> list[str]:
    """The memory group and the attributes that keep synthesis from using or changing the macro."""
    buses = {item.name: item for item in layout if isinstance(item, _Bus)}
    pins = {item.name: item for item in layout if isinstance(item, Pin)}
    for role, name, direction in (("address", memory.address, "input"), ("data_in", memory.data_in, "input"),
                                  ("data_out", memory.data_out, "output")):
        if name not in buses or buses[name].direction != direction:
            raise LibertyError(f"{where}: memory {role} {name} is not an {direction} bus of the cell")
    clock = pins.get(memory.clock)
    if clock is None or not clock.clock or clock.direction != "input":
        raise LibertyError(f"{where}: memory clock {memory.clock} is not a clock input pin of the cell")
    if buses[memory.data_in].width != buses[memory.data_out].width:
        raise LibertyError(f"{where}: memory buses {memory.data_in} and {memory.data_out} differ in width")
    if ff is not None:
        raise LibertyError(f"{where}: a memory cell has no ff group")
    if memory.kind not in ("ram", "rom"):
        raise LibertyError(f"{where}: memory type {memory.kind!r} is neither ram nor rom")
    group = [f"type : {memory.kind};", f"address_width : {buses[memory.address].width};",
             f"word_width : {buses[memory.data_out].width};"]
    return ["memory () {", *_indent(group), "}", "dont_use : true;", "dont_touch : true;"]


def _header(header: dict, key: str, kind: type):
    if key not in header:
        raise LibertyError(f"header has no {key}")
    value = header[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LibertyError(f"header {key} is not a number: {value!r}")
        return _finite(value, f"header {key}")
    if not isinstance(value, kind):
        raise LibertyError(f"header {key} is not a {kind.__name__}: {value!r}")
    return value


def _finite(value: float, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: value {value!r} is not a finite number")
    return float(value)


def _number(value: float) -> str:
    # 7 decimals resolve 0.01 ps in ns and 0.001 fF in pF
    text = f"{value:.7f}".rstrip("0")
    text = text + "0" if text.endswith(".") else text
    return "0.0" if text == "-0.0" else text


def _row(values: list[float]) -> str:
    return ", ".join(_number(v) for v in values)


def _indent(lines: list[str]) -> list[str]:
    return [INDENT + line for line in lines]


# reader

def read_library(path: Path) -> Group:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read Liberty file {path}: {error}") from error
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise LibertyError(f"{path} is not valid Liberty: {error}") from error
    if library.group_name != "library":
        raise LibertyError(f"{path} holds a {library.group_name} group, not a library")
    return library


def read_table(library: Group, cell: str, pin: str, related_pin: str, timing_type: str, table_name: str,
               when: str | None = None) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Indices and values of one table in the library's units.

    index_2 is empty for a one-dimensional table, and both indices are empty
    for a scalar table, whose values hold one entry.
    """
    where = f"library {_name(library)} cell {cell}"
    cells = [group for group in library.get_groups("cell") if _name(group) == cell]
    if len(cells) != 1:
        raise LibertyError(f"{where}: {len(cells)} cell groups of that name")

    where = f"{where} pin {pin}"
    pins = [group for group in _pin_groups(cells[0]) if _name(group) == pin]
    if len(pins) != 1:
        raise LibertyError(f"{where}: {len(pins)} pin groups of that name")

    where = f"{where} timing {related_pin} {timing_type}" + (f" when {when}" if when else "")
    timings = [
        group for group in pins[0].get_groups("timing")
        if related_pin in _text(group.get("related_pin", "")).split()
        and _text(group.get("timing_type", "combinational")) == timing_type
        and (None if group.get("when") is None else _text(group.get("when"))) == when
    ]
    if len(timings) != 1:
        raise LibertyError(f"{where}: {len(timings)} matching timing groups")

    where = f"{where} table {table_name}"
    tables = timings[0].get_groups(table_name)
    if len(tables) != 1:
        raise LibertyError(f"{where}: {len(tables)} tables of that name")
    table = tables[0]
    template_name = _name(table)

    if template_name == "scalar":
        values = _values(table, where)
        if len(values) != 1 or len(values[0]) != 1:
            raise LibertyError(f"{where}: scalar table holds {sum(map(len, values))} values")
        return np.array([]), np.array([]), np.array(values[0])

    templates = [group for group in library.get_groups("lu_table_template") if _name(group) == template_name]
    index_1 = _index(table, templates, "index_1", where)
    index_2 = _index(table, templates, "index_2", where)
    if index_1 is None:
        raise LibertyError(f"{where}: no index_1 in the table or its template {template_name}")
    values = _values(table, where)
    if index_2 is None:
        if len(values) != 1 or len(values[0]) != len(index_1):
            raise LibertyError(f"{where}: values do not match index_1")
        return np.array(index_1), np.array([]), np.array(values[0])
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"{where}: values do not match index_1 and index_2")
    return np.array(index_1), np.array(index_2), np.array(values)


def read_period(library: Group, cell: str, pin: str) -> tuple[np.ndarray, np.ndarray]:
    """Clock slews and periods of the minimum_period group of a clock pin, in the library's units.

    The group must hold the same one-axis table in rise_constraint and fall_constraint.
    """
    where = f"library {_name(library)} cell {cell} pin {pin} minimum_period"
    found = {}
    for name in PERIOD_TABLES:
        index_1, index_2, values = read_table(library, cell, pin, pin, "minimum_period", name)
        if index_1.size < 2 or index_2.size:
            raise LibertyError(f"{where} table {name}: not a table by the clock's slew alone "
                               f"({index_1.size} by {index_2.size} points)")
        found[name] = (index_1, values)
    (rise_index, rise), (fall_index, fall) = found.values()
    if rise_index.tolist() != fall_index.tolist() or rise.tolist() != fall.tolist():
        raise LibertyError(f"{where}: rise_constraint and fall_constraint hold different periods")
    return rise_index, rise


def timing_types(library: Group, cell: str) -> dict[str, list[str]]:
    """The timing_type of every timing group of each pin of a cell, bus bits included, in file order."""
    cells = [group for group in library.get_groups("cell") if _name(group) == cell]
    if len(cells) != 1:
        raise LibertyError(f"library {_name(library)}: {len(cells)} cell groups named {cell}")
    return {_name(pin): [_text(timing.get("timing_type", "combinational")) for timing in pin.get_groups("timing")]
            for pin in _pin_groups(cells[0]) if pin.group_name == "pin"}


def _pin_groups(cell: Group):
    for group in cell.groups:
        if group.group_name == "pin":
            yield group
        elif group.group_name == "bus":
            yield group
            yield from group.get_groups("pin")


def _index(table: Group, templates: list[Group], key: str, where: str) -> list[float] | None:
    for group in [table, *templates[:1]]:
        found = group.get_attributes(key)
        if len(found) > 1:
            raise LibertyError(f"{where}: {len(found)} {key} lines")
        if found:
            rows = _rows(found[0], where)
            if len(rows) != 1:
                raise LibertyError(f"{where}: {key} has {len(rows)} rows")
            return rows[0]
    return None


def _values(table: Group, where: str) -> list[list[float]]:
    found = table.get_attributes("values")
    if len(found) != 1:
        raise LibertyError(f"{where}: {len(found)} values lines")
    return _rows(found[0], where)


def _rows(arguments: list, where: str) -> list[list[float]]:
    try:
        return [[float(item) for item in _text(argument).split(",")] for argument in arguments]
    except ValueError as error:
        raise LibertyError(f"{where}: garbled number list: {error}") from error


def _name(group: Group) -> str:
    return _text(group.args[0]) if group.args else ""


def _text(value) -> str:
    return value.value if isinstance(value, EscapedString) else str(value)
