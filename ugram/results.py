"""Characterisation results, as measured, before they are written as Liberty.

Times are in seconds, capacitances in farads and voltages in volts, so that
every figure keeps the unit that ngspice printed. The Liberty writer converts
to the library's units.
"""

from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path


class ResultError(Exception):
    pass


@dataclass
class Table:
    """One NLDM table; index_2 is empty for a one-dimensional table."""

    index_1: list[float]
    index_2: list[float]
    values: list[list[float]] | list[float]
    variable_1: str = "input_net_transition"
    variable_2: str = "total_output_net_capacitance"
    added_1: list[float] = field(default_factory=list)
    added_2: list[float] = field(default_factory=list)
    brackets: list | None = None
    misses: list[dict] = field(default_factory=list)
    added_by_round: list[list[list[float]]] = field(default_factory=list)
    probes: dict = field(default_factory=dict)
    # pulse widths and periods: entries set by the clock's full ramp (for a period, by the sum of the
    # written widths), the slews where that takes over, and the split that sets each period
    ramp_set: list[bool] = field(default_factory=list)
    meets: list[float] = field(default_factory=list)
    splits: list[str] = field(default_factory=list)

    def check(self) -> None:
        if not self.index_1:
            raise ResultError("table has no index_1")
        if sorted(self.index_1) != list(self.index_1) or len(set(self.index_1)) != len(self.index_1):
            raise ResultError(f"index_1 is not strictly increasing: {self.index_1}")
        if self.index_2:
            if sorted(self.index_2) != list(self.index_2) or len(set(self.index_2)) != len(self.index_2):
                raise ResultError(f"index_2 is not strictly increasing: {self.index_2}")
            if len(self.values) != len(self.index_1) or any(
                len(row) != len(self.index_2) for row in self.values
            ):
                raise ResultError("table values do not match its indices")
        elif len(self.values) != len(self.index_1):
            raise ResultError("table values do not match index_1")


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    tables: dict[str, Table]
    timing_sense: str | None = None
    when: str | None = None
    sdf_cond: str | None = None


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    three_state: str | None = None
    clock: bool = False
    max_capacitance: float | None = None
    max_transition: float | None = None
    timing: list[Timing] = field(default_factory=list)
    capacitance_states: dict[str, float] = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    area: float
    pins: list[Pin]
    ff: dict[str, str] | None = None
    notes: list[str] = field(default_factory=list)

    def pin(self, name: str) -> Pin:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise ResultError(f"{self.name} has no pin {name}")


def _table(data: dict) -> Table:
    table = Table(**data)
    table.check()
    return table


def _timing(data: dict) -> Timing:
    data = dict(data)
    data["tables"] = {name: _table(table) for name, table in data["tables"].items()}
    return Timing(**data)


def _pin(data: dict) -> Pin:
    data = dict(data)
    data["timing"] = [_timing(timing) for timing in data.get("timing", [])]
    return Pin(**data)


def cell_from_dict(data: dict) -> Cell:
    try:
        data = dict(data)
        data["pins"] = [_pin(pin) for pin in data["pins"]]
        return Cell(**data)
    except (KeyError, TypeError) as error:
        raise ResultError(f"garbled cell result: {error}") from error


def save(cell: Cell, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(asdict(cell), indent=1) + "\n")


def load(path: Path) -> Cell:
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"no characterisation result at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultError(f"{path} is not valid JSON: {error}") from error
    return cell_from_dict(data)
