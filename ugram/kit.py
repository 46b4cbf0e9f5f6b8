"""Facts of the PDK, read from the kit's own files at run time.

Grids and library conventions come from here. Table values of the kit are
returned only by `Kit.kit_table`, for comparison with ugram's own tables.
"""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group


class KitError(Exception):
    pass


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

HEADER_TEXTS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "default_operating_conditions",
)
HEADER_NUMBERS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
)

_CELL_START = re.compile(r"\bcell\s*\(")
_LIBERTY_TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', re.S)
_LEF_SIZE = re.compile(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;")


@dataclass
class Subckt:
    ports: list[str]
    line: int
    ended: bool = False


def _text(value: Any, where: str) -> str:
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, str):
        return value
    raise KitError(f"{where}: expected a name or string, found {value!r}")


def _number(value: Any, where: str) -> float:
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    raise KitError(f"{where}: expected a number, found {value!r}")


def _existing(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"{what} {path} does not exist")
    return path


class Kit:
    def __init__(self, root: Path, library: str = "sky130_fd_sc_hd") -> None:
        self.root = Path(root).absolute()
        if not self.root.is_dir():
            raise KitError(f"kit folder {self.root} does not exist")
        self.library = library
        self._subckts: dict[str, list[Subckt]] | None = None
        self._liberty_texts: dict[Path, str] = {}
        self._cells: dict[tuple[str, str], Group] = {}
        self._lef_lines: list[str] | None = None

    @classmethod
    def from_environment(cls, library: str = "sky130_fd_sc_hd") -> Kit:
        values = {}
        for name, default in (("PDK_ROOT", "/opt/pdk"), ("PDK", "sky130A")):
            values[name] = os.environ.get(name, default)
            if not values[name]:
                raise KitError(f"${name} is set but empty")
        return cls(Path(values["PDK_ROOT"]) / values["PDK"], library)

    # paths

    @property
    def library_folder(self) -> Path:
        return self.root / "libs.ref" / self.library

    def models_lib(self, model_set: str = "combined") -> Path:
        """The model library of libs.tech/combined, or of libs.tech/ngspice as a second model set."""
        if model_set not in ("combined", "ngspice"):
            raise KitError(f"unknown model set {model_set!r}; known: combined, ngspice")
        return _existing(self.root / "libs.tech" / model_set / "sky130.lib.spice", "model library")

    def spice_netlist(self) -> Path:
        return _existing(self.library_folder / "spice" / f"{self.library}.spice", "SPICE netlist")

    def liberty_path(self, corner: str = "tt_025C_1v80") -> Path:
        return _existing(self.library_folder / "lib" / f"{self.library}__{corner}.lib", "Liberty file")

    def lef_path(self) -> Path:
        return _existing(self.library_folder / "lef" / f"{self.library}.lef", "LEF file")

    def full_name(self, cell: str) -> str:
        prefix = f"{self.library}__"
        short = cell[len(prefix):] if cell.startswith(prefix) else cell
        if not re.fullmatch(r"[A-Za-z0-9_]+", short) or "__" in short:
            raise KitError(f"{cell!r} is not a cell name of {self.library}")
        return prefix + short

    # corner header

    def corner_header(self, section: str = "tt", model_set: str = "combined") -> str:
        path = self.models_lib(model_set)
        lines = path.read_text().splitlines()
        starts = [n for n, line in enumerate(lines) if _directive(line) == (".lib", [section])]
        if not starts:
            raise KitError(f"{path}: no section .lib {section}")
        if len(starts) > 1:
            raise KitError(f"{path}: section {section} is defined at lines {', '.join(str(n + 1) for n in starts)}")

        header = []
        for number, line in enumerate(lines[starts[0] + 1:], starts[0] + 2):
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            keyword, words = _directive(line)
            if keyword == ".endl" and words in ([], [section]):
                return "\n".join(header) + "\n"
            if keyword == ".param" and words:
                header.append(stripped)
            elif keyword == ".include" and len(words) == 1:
                target = Path(os.path.normpath(path.parent / words[0].strip("\"'")))
                if not target.is_file():
                    raise KitError(f"{path}:{number}: included file {target} does not exist")
                header.append(f".include {target}")
            else:
                raise KitError(f"{path}:{number}: unexpected line in section {section}: {stripped}")
        raise KitError(f"{path}:{starts[0] + 1}: section {section} has no .endl")

    # SPICE netlist

    def subckt_ports(self, cell: str) -> list[str]:
        name = self.full_name(cell)
        return _ports(self.spice_netlist(), self._netlist_index(), name)

    def subckt_text(self, cell: str) -> str:
        """The lines of a cell's subcircuit in the kit's SPICE netlist, from .subckt to .ends."""
        name = self.full_name(cell)
        self.subckt_ports(name)
        lines = self.spice_netlist().read_text().splitlines()
        start = self._netlist_index()[name][0].line - 1
        for number in range(start + 1, len(lines)):
            keyword, _ = _directive(lines[number])
            if keyword == ".ends":
                return "\n".join(lines[start:number + 1]) + "\n"
        raise KitError(f"{self.spice_netlist()}:{start + 1}: subcircuit {name} has no .ends")

    def _netlist_index(self) -> dict[str, list[Subckt]]:
        if self._subckts is None:
            self._subckts = subckt_index(self.spice_netlist())
        return self._subckts

    # Liberty

    def liberty_header(self, corner: str = "tt_025C_1v80") -> dict:
        path = self.liberty_path(corner)
        text = ""
        with path.open() as stream:
            while not (match := _CELL_START.search(text)):
                chunk = stream.read(1 << 16)
                if not chunk:
                    raise KitError(f"{path}: no cell group after the library header")
                text += chunk
        library = _parse(text[:match.start()] + "}\n", f"{path}: library header")

        def attribute(name: str) -> Any:
            values = library.get_attributes(name)
            if len(values) != 1:
                state = "missing" if not values else f"given {len(values)} times"
                raise KitError(f"{path}: library attribute {name} is {state}")
            return values[0]

        header: dict[str, Any] = {}
        for name in HEADER_TEXTS:
            header[name] = _text(attribute(name), f"{path}: {name}")
        for name in HEADER_NUMBERS:
            header[name] = _number(attribute(name), f"{path}: {name}")

        unit = attribute("capacitive_load_unit")
        if not isinstance(unit, list) or len(unit) != 2:
            raise KitError(f"{path}: capacitive_load_unit is garbled: {unit!r}")
        header["capacitive_load_unit"] = (
            _number(unit[0], f"{path}: capacitive_load_unit"),
            _text(unit[1], f"{path}: capacitive_load_unit"),
        )

        default = header["default_operating_conditions"]
        groups = [
            g for g in library.get_groups("operating_conditions") if g.args and _text(g.args[0], str(path)) == default
        ]
        if len(groups) != 1:
            raise KitError(f"{path}: {len(groups)} operating_conditions groups named {default}")
        conditions: dict[str, Any] = {"name": default}
        for name in ("voltage", "process", "temperature"):
            values = groups[0].get_attributes(name)
            if len(values) != 1:
                raise KitError(f"{path}: operating_conditions {default} has {len(values)} {name} attributes")
            conditions[name] = _number(values[0], f"{path}: operating_conditions {name}")
        header["operating_conditions"] = conditions

        voltages: dict[str, float] = {}
        for entry in library.get_attributes("voltage_map"):
            if not isinstance(entry, list) or len(entry) != 2:
                raise KitError(f"{path}: voltage_map entry is garbled: {entry!r}")
            supply = _text(entry[0], f"{path}: voltage_map")
            if supply in voltages:
                raise KitError(f"{path}: voltage_map names {supply} twice")
            voltages[supply] = _number(entry[1], f"{path}: voltage_map {supply}")
        if not voltages:
            raise KitError(f"{path}: library attribute voltage_map is missing")
        header["voltage_map"] = voltages
        return header

    def liberty_cell(self, corner: str, cell: str) -> Group:
        name = self.full_name(cell)
        if (corner, name) in self._cells:
            return self._cells[(corner, name)]
        path = self.liberty_path(corner)
        if path not in self._liberty_texts:
            self._liberty_texts[path] = path.read_text()
        text = self._liberty_texts[path]

        starts = list(re.finditer(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text))
        if not starts:
            raise KitError(f"{path}: no cell {name}")
        if len(starts) > 1:
            raise KitError(f"{path}: cell {name} is defined {len(starts)} times")

        # match braces, skipping strings and comments
        depth = 0
        for token in _LIBERTY_TOKEN.finditer(text, starts[0].end() - 1):
            depth += {"{": 1, "}": -1}.get(token.group(), 0)
            if depth == 0:
                break
        else:
            raise KitError(f"{path}: cell {name} has no closing brace")
        group = _parse(text[starts[0].start():token.end()], f"{path}: cell {name}")
        self._cells[(corner, name)] = group
        return group

    def table_index(self, corner: str, cell: str, pin: str) -> tuple[list[float], list[float]]:
        """Indices shared by every delay and transition table of an output pin.

        Scalar tables (the kit's three_state_disable transitions) have no axes
        and take no part.
        """
        where = f"{self.liberty_path(corner)}: {self.full_name(cell)} pin {pin}"
        seen: list[tuple[str, tuple[list[float], list[float]]]] = []
        for timing in self._pin(corner, cell, pin).get_groups("timing"):
            related = timing.get_attributes("related_pin")
            for table in timing.groups:
                if table.group_name not in TIMING_TABLES or _is_scalar(table):
                    continue
                label = f"{table.group_name} from {', '.join(_text(r, where) for r in related)}"
                index = (_array(table, "index_1", f"{where} {label}"), _array(table, "index_2", f"{where} {label}"))
                if not index[0]:
                    raise KitError(f"{where}: {label} has no index_1")
                if seen and index != seen[0][1]:
                    raise KitError(f"{where}: {label} has indices {index}, unlike {seen[0][0]} with {seen[0][1]}")
                seen.append((label, index))
        if not seen:
            raise KitError(f"{where}: no timing tables")
        return seen[0][1]

    def input_slews(self, corner: str, cell: str, pin: str) -> list[float]:
        return self.table_index(corner, cell, pin)[0]

    def kit_table(
        self,
        corner: str,
        cell: str,
        pin: str,
        related_pin: str,
        table_name: str,
        when: str | None = None,
        timing_type: str | None = None,
        timing_sense: str | None = None,
    ) -> tuple[list[float], list[float], list[list[float]]]:
        """One table of the kit, for comparison only.

        A filter left at None accepts every group. `when` is compared with
        white space removed.
        """
        where = f"{self.liberty_path(corner)}: {self.full_name(cell)} pin {pin}"
        where += f" related pin {related_pin} table {table_name}"
        matches = []
        for timing in self._pin(corner, cell, pin).get_groups("timing"):
            related = [word for value in timing.get_attributes("related_pin") for word in _text(value, where).split()]
            if related_pin not in related:
                continue
            if when is not None and _squash(_optional(timing, "when", where)) != _squash(when):
                continue

            # Liberty takes a timing group without timing_type as combinational
            kind = _optional(timing, "timing_type", where)
            if timing_type is not None and (kind or "combinational") != timing_type:
                continue
            if timing_sense is not None and _optional(timing, "timing_sense", where) != timing_sense:
                continue
            tables = timing.get_groups(table_name)
            if len(tables) > 1:
                raise KitError(f"{where}: {len(tables)} tables in one timing group")
            matches.extend(tables)

        if not matches:
            filters = f"when {when}, timing_type {timing_type}, timing_sense {timing_sense}"
            raise KitError(f"{where}: no such table ({filters})")
        if len(matches) > 1:
            raise KitError(f"{where}: {len(matches)} timing groups match; give when, timing_type or timing_sense")
        table = matches[0]
        index_1, index_2 = _array(table, "index_1", where), _array(table, "index_2", where)
        if not index_1 and not _is_scalar(table):
            raise KitError(f"{where}: table has no index_1")
        values = _rows(table, "values", where)
        shape = (len(index_1), len(index_2)) if index_2 else (1, len(index_1) or 1)
        if [len(row) for row in values] != [shape[1]] * shape[0]:
            raise KitError(f"{where}: values do not match the indices")
        return index_1, index_2, values

    def _pin(self, corner: str, cell: str, pin: str) -> Group:
        group = self.liberty_cell(corner, cell)
        where = f"{self.liberty_path(corner)}: {self.full_name(cell)}"
        pins = [g for g in group.get_groups("pin") if any(_text(a, where) == pin for a in g.args)]
        if len(pins) != 1:
            raise KitError(f"{where}: {len(pins)} pin groups named {pin}")
        return pins[0]

    # LEF

    def cell_area(self, cell: str) -> float:
        name = self.full_name(cell)
        path = self.lef_path()
        if self._lef_lines is None:
            self._lef_lines = path.read_text().splitlines()
        lines = self._lef_lines

        starts = [n for n, line in enumerate(lines) if line.split() == ["MACRO", name]]
        if len(starts) != 1:
            raise KitError(f"{path}: {len(starts)} MACRO {name} entries")
        sizes = []
        for number in range(starts[0] + 1, len(lines)):
            if lines[number].split() == ["END", name]:
                break
            if lines[number].split()[:1] == ["SIZE"]:
                sizes.append(number)
        else:
            raise KitError(f"{path}:{starts[0] + 1}: MACRO {name} has no END")
        if len(sizes) != 1:
            raise KitError(f"{path}:{starts[0] + 1}: MACRO {name} has {len(sizes)} SIZE lines")

        match = _LEF_SIZE.fullmatch(lines[sizes[0]].strip())
        try:
            return float(match[1]) * float(match[2])
        except (TypeError, ValueError):
            raise KitError(f"{path}:{sizes[0] + 1}: garbled SIZE line: {lines[sizes[0]].strip()}") from None


# subcircuits of a SPICE file

def subckt_index(path: Path) -> dict[str, list[Subckt]]:
    """Every subcircuit of a SPICE file by name, with its ports and the line of its .subckt."""
    path = _existing(Path(path), "SPICE netlist")

    # join continuation lines
    statements: list[tuple[int, str]] = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+") and statements:
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:])
        else:
            statements.append((number, line))

    index: dict[str, list[Subckt]] = {}
    open_name: str | None = None
    for number, line in statements:
        keyword, words = _directive(line)
        if keyword == ".subckt":
            if not words:
                raise KitError(f"{path}:{number}: .subckt without a name")
            ports = []
            for word in words[1:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            open_name = words[0]
            index.setdefault(open_name, []).append(Subckt(ports, number))
        elif keyword == ".ends":
            if open_name is None or words not in ([], [open_name]):
                raise KitError(f"{path}:{number}: .ends does not close an open .subckt")
            index[open_name][-1].ended = True
            open_name = None
    return index


def netlist_ports(path: Path, name: str) -> list[str]:
    """Ports of one subcircuit of a SPICE file that is not the kit's own netlist."""
    return _ports(Path(path), subckt_index(path), name)


def _ports(path: Path, index: dict[str, list[Subckt]], name: str) -> list[str]:
    found = index.get(name, [])
    if not found:
        raise KitError(f"{path}: no subcircuit {name}")
    if len(found) > 1:
        raise KitError(f"{path}: subcircuit {name} is defined at lines {', '.join(str(s.line) for s in found)}")
    if not found[0].ended:
        raise KitError(f"{path}:{found[0].line}: subcircuit {name} has no .ends")
    return list(found[0].ports)


def _directive(line: str) -> tuple[str, list[str]]:
    words = line.split()
    return (words[0].lower(), words[1:]) if words else ("", [])


def _parse(text: str, where: str) -> Group:
    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitError(f"{where} does not parse: {error}") from error


def _is_scalar(table: Group) -> bool:
    return bool(table.args) and _text(table.args[0], table.group_name) == "scalar" and "index_1" not in table


def _optional(group: Group, name: str, where: str) -> str | None:
    values = group.get_attributes(name)
    if len(values) > 1:
        raise KitError(f"{where}: {name} given {len(values)} times in one group")
    return _text(values[0], where) if values else None


def _squash(text: str | None) -> str | None:
    return None if text is None else "".join(text.split())


def _rows(group: Group, name: str, where: str) -> list[list[float]]:
    values = group.get_attributes(name)
    if len(values) != 1:
        raise KitError(f"{where}: {name} given {len(values)} times")
    rows = values[0] if isinstance(values[0], list) else [values[0]]
    try:
        return [[float(word) for word in _text(row, where).replace(",", " ").split()] for row in rows]
    except ValueError:
        raise KitError(f"{where}: garbled {name}: {values[0]!r}") from None


def _array(group: Group, name: str, where: str) -> list[float]:
    if name not in group:
        return []
    rows = _rows(group, name, where)
    if len(rows) != 1:
        raise KitError(f"{where}: {name} has {len(rows)} rows")
    return rows[0]
