"""The short report of a characterisation run, in Markdown.

The report states what the run measured and how its tables compare with the
kit's own. It holds no date, so the same results give the same text.
"""

from __future__ import annotations

import json
import math
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.types import EscapedString

from ugram import arcs, liberty
from ugram.results import Cell, Pin, Table, Timing, load
from ugram.table import interpolate


class ReportError(Exception):
    pass


CLASSES = ("delay", "slew", "disable", "setup", "hold", "pulse width", "capacitance")
BRACKETED = ("setup", "hold", "pulse width")
# figures compared in picoseconds: those found by bisection, and disable delays, which pass through zero
ABSOLUTE = (*BRACKETED, "period", "disable")
PERCENT_EDGES = (-30.0, -20.0, -10.0, 0.0, 10.0, 20.0, 30.0)
PS_EDGES = (-100.0, -50.0, -20.0, -5.0, 5.0, 20.0, 50.0, 100.0)

PROBE_KEYS = {"probes", "measured", "bracket_tests", "final_pass", "final_misses", "largest_error",
              "largest_relative_error", "simulated_points"}
MISS_KEYS = {"x1", "x2", "quantity", "measured", "interpolated"}
SLEW_VARIABLES = {"input_net_transition", "related_pin_transition", "constrained_pin_transition"}

# axes of the kit's del_1_7_7, vio_3_3_1 and constraint_3_0_1 templates
KIT_VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "slew": ("input_net_transition", "total_output_net_capacitance"),
    "disable": ("input_net_transition", "total_output_net_capacitance"),
    "setup": ("related_pin_transition", "constrained_pin_transition"),
    "hold": ("related_pin_transition", "constrained_pin_transition"),
    "pulse width": ("related_pin_transition", ""),
}

# relative slack on range ends, for indices that went through a unit conversion
RANGE_SLACK = 1e-9


def figure_class(timing_type: str, table_name: str) -> str:
    if timing_type.startswith("setup"):
        return "setup"
    if timing_type.startswith("hold"):
        return "hold"
    if timing_type == "min_pulse_width":
        return "pulse width"
    if timing_type == "minimum_period":
        return "period"
    if timing_type == "three_state_disable" and table_name in ("cell_rise", "cell_fall"):
        return "disable"
    if table_name in ("cell_rise", "cell_fall"):
        return "delay"
    if table_name in ("rise_transition", "fall_transition"):
        return "slew"
    raise ReportError(f"no figure class for table {table_name} of a {timing_type} group")


def unit_of(figure: str) -> str:
    return "ps" if figure in ABSOLUTE else "%"


def largest(errors: list[float]) -> float:
    """The error of greatest magnitude, with its sign."""
    if not errors:
        raise ReportError("no errors to pick the largest from")
    return max(errors, key=abs)


def histogram(values: list[float], edges: tuple[float, ...], unit: str = "%") -> list[tuple[str, int]]:
    """Counts per bin; a bin holds values from its lower edge up to, but not including, its upper edge."""
    if any(not math.isfinite(value) for value in values):
        raise ReportError(f"histogram input holds a value that is not finite: {values}")
    counts = [0] * (len(edges) + 1)
    for value in values:
        counts[int(np.searchsorted(edges, value, side="right"))] += 1
    space = " " if unit == "ps" else ""
    labels = [f"below {edges[0]:g}{space}{unit}"]
    labels += [f"{low:g} to {high:g}{space}{unit}" for low, high in zip(edges, edges[1:])]
    labels.append(f"{edges[-1]:g}{space}{unit} and above")
    return list(zip(labels, counts))


# kit comparison

@dataclass
class KitComparison:
    pin: str
    related_pin: str
    timing_type: str
    when: str
    sense: str
    table: str
    figure: str
    errors: list[float] = field(default_factory=list)

    @property
    def unit(self) -> str:
        return unit_of(self.figure)


@dataclass
class KitGroup:
    related: list[str]
    timing_type: str
    sense: str | None
    when: str | None
    tables: set[str]


def _text(value) -> str:
    return str(value.value) if isinstance(value, EscapedString) else str(value)


def _single(group, name: str, where: str) -> str | None:
    values = group.get_attributes(name)
    if len(values) > 1:
        raise ReportError(f"{where}: {name} given {len(values)} times in one group")
    return _text(values[0]) if values else None


def _kit_pin(corner: arcs.Corner, cell: str, pin: str):
    group = corner.kit.liberty_cell(corner.liberty_corner, cell)
    found = [g for g in group.get_groups("pin") if any(_text(arg) == pin for arg in g.args)]
    if len(found) > 1:
        raise ReportError(f"kit cell {cell} has {len(found)} pin groups named {pin}")
    return found[0] if found else None


def _kit_groups(corner: arcs.Corner, cell: str, pin: str) -> list[KitGroup]:
    group = _kit_pin(corner, cell, pin)
    if group is None:
        return []
    where = f"kit cell {cell} pin {pin}"
    out = []
    for timing in group.get_groups("timing"):
        related = [word for value in timing.get_attributes("related_pin") for word in _text(value).split()]
        out.append(KitGroup(related, _single(timing, "timing_type", where) or "combinational",
                            _single(timing, "timing_sense", where), _single(timing, "when", where),
                            {table.group_name for table in timing.groups}))
    return out


def _squash(text: str | None) -> str | None:
    return None if text is None else "".join(text.split())


def _match(groups: list[KitGroup], timing: Timing, name: str) -> KitGroup | None:
    """The kit group of the same arc; a `when` group takes the kit's plain group of its sense."""
    candidates = [group for group in groups
                  if timing.related_pin in group.related and group.timing_type == timing.timing_type
                  and name in group.tables
                  and not (timing.timing_sense and group.sense and group.sense != timing.timing_sense)]
    same_when = [group for group in candidates if _squash(group.when) == _squash(timing.when)]
    found = same_when or ([group for group in candidates if group.when is None] if timing.when else [])
    if len(found) > 1:
        raise ReportError(f"{len(found)} kit groups match {timing.related_pin} {timing.timing_type} {name}; "
                          "the comparison cannot choose")
    return found[0] if found else None


def _inside(value: float, index: list[float]) -> bool:
    low, high = min(index), max(index)
    return low - RANGE_SLACK * abs(low) <= value <= high + RANGE_SLACK * abs(high)


def _table_errors(corner: arcs.Corner, cell: str, pin: str, timing: Timing, name: str, ours: Table,
                  kit_group: KitGroup, figure: str) -> list[float]:
    seconds = liberty.time_scale(corner.liberty["time_unit"])
    farads = liberty.capacitance_scale(corner.liberty["capacitive_load_unit"])
    where = f"{cell} pin {pin} from {timing.related_pin} {timing.timing_type} {name}"
    expected = KIT_VARIABLES[figure]
    variables = (ours.variable_1, ours.variable_2 if ours.index_2 else "")
    if variables != expected:
        raise ReportError(f"{where}: ugram's axes are {variables}, the kit's template has {expected}")

    index_1, index_2, rows = corner.kit.kit_table(
        corner.liberty_corner, cell, pin, timing.related_pin, name, when=kit_group.when,
        timing_type=timing.timing_type, timing_sense=kit_group.sense)
    if bool(index_2) != bool(ours.index_2):
        raise ReportError(f"{where}: ugram's table has {1 + bool(ours.index_2)} axes, the kit's "
                          f"{1 + bool(index_2)}")

    def scale(variable: str) -> float:
        return seconds if variable in SLEW_VARIABLES else farads

    axis_1 = [value * scale(ours.variable_1) for value in index_1]
    axis_2 = [value * scale(ours.variable_2) for value in index_2]
    kit_values = [[value * seconds for value in row] for row in rows]
    errors = []
    if axis_2:
        points = [(i, j) for i in range(len(axis_1)) for j in range(len(axis_2))]
    else:
        points = [(0, j) for j in range(len(axis_1))]
    for i, j in points:
        x1, x2 = (axis_1[i], axis_2[j]) if axis_2 else (axis_1[j], None)
        if not _inside(x1, ours.index_1) or (x2 is not None and not _inside(x2, ours.index_2)):
            continue
        value = interpolate(ours.index_1, ours.index_2, ours.values, x1, x2)
        reference = kit_values[i][j]
        if figure in ABSOLUTE:
            errors.append((value - reference) * 1e12)
        elif reference == 0:
            raise ReportError(f"{where}: the kit's value at ({x1:.4g}, {x2}) is zero, so no relative error")
        else:
            errors.append((value - reference) / abs(reference) * 100)
    return errors


def kit_comparison(corner: arcs.Corner, cell: Cell) -> tuple[list[KitComparison], list[str]]:
    """Errors of ugram's tables at the kit's index points, and what the kit has no counterpart of."""
    compared: list[KitComparison] = []
    capacitances: list[KitComparison] = []
    skipped: list[str] = []
    for pin in cell.pins:
        groups = _kit_groups(corner, cell.name, pin.name)
        for timing in pin.timing:
            when = when_label(pin, timing)
            for name, ours in timing.tables.items():
                figure = figure_class(timing.timing_type, name)
                label = f"{pin.name} from {timing.related_pin} {timing.timing_type} {when} {name}"
                if len(ours.index_1) == 1 and not ours.index_2:
                    skipped.append(f"{label} (a scalar, as a disabled output has no edge of its own)")
                    continue
                kit_group = _match(groups, timing, name)
                if kit_group is None:
                    skipped.append(f"{label} (the kit has no timing group of that arc and sense)")
                    continue
                errors = _table_errors(corner, cell.name, pin.name, timing, name, ours, kit_group, figure)
                if not errors:
                    skipped.append(f"{label} (no kit index point lies inside ugram's range)")
                    continue
                compared.append(KitComparison(pin.name, timing.related_pin, timing.timing_type, when,
                                              timing.timing_sense or "-", name, figure, errors))
        capacitances += _capacitance_errors(corner, cell, pin, skipped)
    return compared + capacitances, skipped


def _capacitance_errors(corner: arcs.Corner, cell: Cell, pin: Pin, skipped: list[str]) -> list[KitComparison]:
    farads = liberty.capacitance_scale(corner.liberty["capacitive_load_unit"])
    group = _kit_pin(corner, cell.name, pin.name)
    out = []
    for name in ("rise_capacitance", "fall_capacitance"):
        ours = getattr(pin, name)
        if ours is None:
            continue
        kit_value = _single(group, name, f"kit cell {cell.name} pin {pin.name}") if group is not None else None
        if kit_value is None:
            skipped.append(f"{pin.name} {name} (the kit gives none)")
            continue
        try:
            reference = float(kit_value) * farads
        except ValueError:
            raise ReportError(f"kit cell {cell.name} pin {pin.name}: garbled {name} {kit_value!r}") from None
        if reference <= 0:
            raise ReportError(f"kit cell {cell.name} pin {pin.name}: {name} is {kit_value}, not positive")
        out.append(KitComparison(pin.name, "-", "-", "-", "-", name, "capacitance",
                                 [(ours - reference) / reference * 100]))
    return out


# formatting

def _escape(text: str) -> str:
    return str(text).replace("|", "\\|")


def _row(cells: list) -> str:
    return "| " + " | ".join(_escape(cell) for cell in cells) + " |"


def _table(header: list[str], rows: list[list]) -> list[str]:
    return [_row(header), "| " + " | ".join("---" for _ in header) + " |", *[_row(row) for row in rows]]


def _ns(values: list[float]) -> str:
    return ", ".join(f"{value * 1e9:.4g}" for value in values) if values else "none"


def _error(value: float, unit: str) -> str:
    return f"{value:+.1f} ps" if unit == "ps" else f"{value:+.1f}%"


def _magnitude(value: float, unit: str) -> str:
    return f"{abs(value):.1f} ps" if unit == "ps" else f"{abs(value):.1f}%"


def when_label(pin: Pin, timing: Timing) -> str:
    if timing.when:
        return timing.when
    if any(other.when and other.related_pin == timing.related_pin for other in pin.timing):
        return "slowest"
    return "-"


def _axis_value(variable: str, value: float | None) -> str:
    if value is None:
        return ""
    if variable in SLEW_VARIABLES:
        return f"{value * 1e9:.4g} ns"
    return f"{value * 1e15:.4g} fF"


def _added(table: Table, where: str) -> str:
    two = bool(table.index_2)
    if table.added_by_round:
        rounds = []
        for number, entry in enumerate(table.added_by_round, 1):
            if not isinstance(entry, list) or len(entry) != 2 or not all(isinstance(axis, list) for axis in entry):
                raise ReportError(f"{where}: garbled added_by_round entry {entry!r}")
            text = f"{_ns(entry[0])} / {_ns(entry[1])}" if two else _ns(entry[0])
            rounds.append(f"{number}: {text}")
        return "; ".join(rounds)
    if table.added_1 or table.added_2:
        text = f"{_ns(table.added_1)} / {_ns(table.added_2)}" if two else _ns(table.added_1)
        return f"{text} (rounds not recorded)"
    return "none"


def _probes(table: Table, figure: str, where: str) -> tuple[str, str]:
    if not table.probes:
        return "not recorded", "not recorded"
    missing = PROBE_KEYS - set(table.probes)
    if missing:
        raise ReportError(f"{where}: probe summary lacks {sorted(missing)}")
    counts = f"{table.probes['measured']} / {table.probes['bracket_tests']}"
    error = table.probes["largest_error"]
    if error is None:
        return counts, "none measured"
    text = f"{error * 1e12:.2f} ps"
    relative = table.probes["largest_relative_error"]
    if figure in ("delay", "slew") and relative is not None:
        text += f" ({relative * 100:.1f}%)"
    return counts, text


def _miss_line(label: str, table: Table, miss: dict, where: str) -> str:
    if not isinstance(miss, dict) or MISS_KEYS - set(miss):
        raise ReportError(f"{where}: garbled miss record {miss!r}")
    point = ", ".join(text for text in (_axis_value(table.variable_1, miss["x1"]),
                                        _axis_value(table.variable_2, miss["x2"])) if text)
    interpolated = f"interpolated {miss['interpolated'] * 1e12:.1f} ps"
    if miss["measured"] is None:
        return f"- {label}, {miss['quantity']} at {point}: failed its bracket test, {interpolated}."
    return f"- {label}, {miss['quantity']} at {point}: measured {miss['measured'] * 1e12:.1f} ps, {interpolated}."


def bracket_pairs(table: Table, where: str) -> np.ndarray:
    """The [passing, failing] pairs of a constraint table, checked against its values."""
    if table.brackets is None:
        raise ReportError(f"{where}: no bracketing pairs")
    try:
        pairs = np.asarray(table.brackets, dtype=float)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: garbled bracketing pairs") from None
    shape = (len(table.index_1), len(table.index_2), 2) if table.index_2 else (len(table.index_1), 2)
    if pairs.shape != shape:
        raise ReportError(f"{where}: bracketing pairs of shape {pairs.shape}, expected {shape}")
    if not np.all(np.isfinite(pairs)):
        raise ReportError(f"{where}: a bracketing pair holds a value that is not finite")
    values = np.asarray(table.values, dtype=float)
    ramp_set = _ramp_set(table, where)
    # an entry that the clock's full ramp sets lies above the passing end of its functional search
    if not np.all(np.where(ramp_set, values > pairs[..., 0], values == pairs[..., 0])):
        raise ReportError(f"{where}: table values are not the passing ends of their brackets, nor above them "
                          "where the ramp sets them")
    return pairs


def _ramp_set(table: Table, where: str) -> np.ndarray:
    if not table.ramp_set:
        return np.zeros(np.shape(table.values), dtype=bool)
    if table.index_2 or len(table.ramp_set) != len(table.index_1):
        raise ReportError(f"{where}: {len(table.ramp_set)} ramp marks for a table of {len(table.index_1)} slews")
    return np.asarray(table.ramp_set, dtype=bool)


def widest_bracket(pairs: np.ndarray) -> float:
    return float(np.max(np.abs(pairs[..., 0] - pairs[..., 1])))


def _period_section(cell: Cell) -> list[str]:
    lines = []
    for pin in cell.pins:
        for timing in pin.timing:
            if timing.timing_type != "minimum_period":
                continue
            table = timing.tables.get("rise_constraint")
            where = f"{cell.name} pin {pin.name} minimum_period"
            if table is None or table.brackets is None or len(table.splits) != len(table.index_1):
                raise ReportError(f"{where}: no splits or bracketing pairs recorded")
            ramp_set = _ramp_set(table, where)
            rows = []
            for x1, value, split, pair, by_widths in zip(table.index_1, table.values, table.splits, table.brackets,
                                                         ramp_set):
                if by_widths:
                    split, ends = "every split", "works at the sum"
                elif pair[0] != value or pair[1] is None:
                    raise ReportError(f"{where}: the period at {x1 * 1e9:.4g} ns is not the passing end of its "
                                      "bracket")
                else:
                    ends = f"{pair[0] * 1e12:.1f} / {pair[1] * 1e12:.1f}"
                rows.append([f"{x1 * 1e9:.4g}", f"{value * 1e12:.1f}", split.replace("_", " "), ends])
            lines += [f"#### {pin.name} from {timing.related_pin}, minimum_period", "",
                      *_table(["index_1 (ns)", "period (ps)", "largest split", "passing / failing (ps)"], rows), "",
                      "The period is searched at three splits: the high phase at its written pulse width, the "
                      "low phase at its own, and the duty cycle of the two. Each clock is run with a whole period "
                      "before the measured edge and as a clock that starts again after a long high or low phase. "
                      "The largest split is written, and a clock at that period works at the other two. Where a "
                      "clock at the sum of the written widths works, that sum is the period and no search is made. "
                      "rise_constraint and fall_constraint hold the same period.", ""]
    return lines


def _timing_section(cell: Cell) -> list[str]:
    rows = []
    misses = []
    for pin in cell.pins:
        for timing in pin.timing:
            when = when_label(pin, timing)
            for name, table in timing.tables.items():
                where = f"{cell.name} pin {pin.name} from {timing.related_pin} {timing.timing_type} {name}"
                figure = figure_class(timing.timing_type, name)
                grid = f"{len(table.index_1)} x {len(table.index_2)}" if table.index_2 else str(len(table.index_1))
                counts, error = _probes(table, figure, where)
                state = f"listed miss ({len(table.misses)})" if table.misses else "none"
                rows.append([pin.name, timing.related_pin, timing.timing_type, when, name, grid,
                             _added(table, where), counts, error, state])
                label = f"{pin.name} from {timing.related_pin}, {timing.timing_type}, {when}, {name}"
                misses += [_miss_line(label, table, miss, where) for miss in table.misses]
    lines = ["### Timing tables", ""]
    lines += _table(["pin", "related pin", "timing type", "when", "table", "grid", "added by round (ns)",
                     "probes (full / bracket)", "largest probe error", "misses"], rows)
    lines += ["", "Added points are listed by refinement round as index_1 / index_2 values. A group without "
              "`when` beside groups with one holds the slowest of their states. Probes are counted over every "
              "round, as measured in full or decided by a bracket test, and the largest probe error is that "
              "of the last round. \"not recorded\" marks a figure that the result file does not hold.", ""]
    if misses:
        lines += ["Listed misses, which still miss after the last refinement round:", "", *misses, ""]
    else:
        lines += ["No table of this cell has a listed miss.", ""]
    return lines


def _bracket_section(cell: Cell) -> list[str]:
    lines = []
    for pin in cell.pins:
        for timing in pin.timing:
            for name, table in timing.tables.items():
                if figure_class(timing.timing_type, name) not in BRACKETED:
                    continue
                where = f"{cell.name} pin {pin.name} from {timing.related_pin} {timing.timing_type} {name}"
                pairs = bracket_pairs(table, where)
                lines += [f"#### {pin.name} from {timing.related_pin}, {timing.timing_type}, {name}", "",
                          f"The widest bracket is {widest_bracket(pairs) * 1e12:.2f} ps.", ""]

                def pair(entry) -> str:
                    return f"{entry[0] * 1e12:.1f} / {entry[1] * 1e12:.1f}"

                if table.index_2:
                    rows = [[f"{x1 * 1e9:.4g}", *[pair(entry) for entry in row]]
                            for x1, row in zip(table.index_1, pairs)]
                    header = ["index_1 (ns)", *[f"{x2 * 1e9:.4g}" for x2 in table.index_2]]
                    lines += _table(header, rows) + [""]
                else:
                    ramp_set = _ramp_set(table, where)
                    rows = [[f"{x1 * 1e9:.4g}", pair(entry), f"{value * 1e12:.1f}" + (" (ramp)" if ramp else "")]
                            for x1, entry, value, ramp in zip(table.index_1, pairs, table.values, ramp_set)]
                    header = ["index_1 (ns)", "passing / failing (ps)", "written (ps)"]
                    lines += _table(header, rows) + [""]
                    if any(ramp_set) or table.meets:
                        lines += [f"Entries marked (ramp) hold the clock's full ramp at that slew, which is longer "
                                  f"than the functional minimum. The slews where the two meet "
                                  f"({_ns(table.meets)} ns) were added to the index.", ""]
    lines += _period_section(cell)
    if not lines:
        return []
    intro = ("Each entry gives the passing and the failing end of its bisection in ps. Rows are index_1 "
             "(related_pin_transition) and columns index_2 (constrained_pin_transition), both in ns. The "
             "table holds the passing end.")
    return ["### Bracketing pairs", "", intro, "", *lines]


def _state_text(label: str, names: list[str], where: str) -> str:
    if not label:
        return "no side input"
    pattern = "|".join(re.escape(name) for name in sorted(names, key=len, reverse=True))
    parts = re.findall(rf"({pattern})([01])(?:_|$)", label) if names else []
    if "_".join(f"{name}{level}" for name, level in parts) != label:
        raise ReportError(f"{where}: garbled side-input state {label!r}")
    return ", ".join(f"{name}={level}" for name, level in parts)


def _capacitance_section(cell: Cell) -> list[str]:
    names = [pin.name for pin in cell.pins]
    rows = []
    for pin in cell.pins:
        if pin.direction == "output":
            continue
        where = f"{cell.name} pin {pin.name}"
        row = [pin.name]
        for edge in ("rise", "fall"):
            value = getattr(pin, f"{edge}_capacitance")
            if value is None:
                raise ReportError(f"{where}: no {edge}_capacitance")
            states = [key[:-len(edge) - 1] for key, found in pin.capacitance_states.items()
                      if key.endswith(f".{edge}") and math.isclose(found, value, rel_tol=1e-9)]
            if not states:
                raise ReportError(f"{where}: {edge}_capacitance matches none of its recorded states")
            row += [f"{value * 1e15:.3f}", "; ".join(_state_text(state, names, where) for state in states)]
        rows.append(row)
    if not rows:
        return []
    return ["### Pin capacitance", "", *_table(["pin", "rise (fF)", "rise state", "fall (fF)", "fall state"], rows),
            "", "Each capacitance is the largest over the states of the other inputs, and the state that gave it "
            "is named beside it.", ""]


def _comparison_section(compared: list[KitComparison], skipped: list[str]) -> list[str]:
    rows = [[item.pin, item.related_pin, item.timing_type, item.when, item.sense, item.table, item.figure,
             len(item.errors), _error(statistics.median(item.errors), item.unit),
             _error(largest(item.errors), item.unit)] for item in compared]
    lines = ["### Comparison with the kit", ""]
    lines += _table(["pin", "related pin", "timing type", "when", "sense", "table", "class", "points", "median",
                     "largest"], rows) + [""]
    if skipped:
        lines += ["Not compared:", "", *[f"- {item}" for item in skipped], ""]
    return lines


def _class_section(corner: arcs.Corner, compared: list[KitComparison], plots: Path | None) -> list[str]:
    pooled = {figure: [error for item in compared if item.figure == figure for error in item.errors]
              for figure in CLASSES}
    rows = []
    for figure in CLASSES:
        errors = pooled[figure]
        tables = sum(item.figure == figure for item in compared)
        if errors:
            unit = unit_of(figure)
            rows.append([figure, tables, len(errors), _error(statistics.median(errors), unit),
                         _magnitude(statistics.median(abs(error) for error in errors), unit)])
        else:
            rows.append([figure, 0, 0, "-", "-"])
    intro = (f"ugram's tables are interpolated at every index point of the kit's tables in "
             f"{corner.kit.liberty_path(corner.liberty_corner)} that lies inside ugram's own range, and pin "
             "capacitances are set against the kit's rise_capacitance and fall_capacitance. Delay, slew and "
             "capacitance errors are relative to the kit's value. Setup, hold, pulse width and three-state disable "
             "errors are absolute, in ps, because values near zero make relative errors meaningless. A positive "
             "error means that ugram's value is the larger. The comparison is reported only and is not a gate "
             "of this run.")
    lines = ["## Comparison with the kit by figure class", "", intro, "",
             *_table(["class", "tables", "points", "median", "median magnitude"], rows), "",
             "Each histogram bin holds the errors from its lower edge up to, but not including, its upper edge.",
             ""]
    if plots is not None:
        lines += [f"PNG plots of the histograms are written to {plots}.", ""]
    for figure in CLASSES:
        errors = pooled[figure]
        if not errors:
            continue
        unit = unit_of(figure)
        counts = histogram(errors, PS_EDGES if unit == "ps" else PERCENT_EDGES, unit)
        most = max(count for _, count in counts)
        rows = [[label, count, "#" * math.ceil(30 * count / most) if count else ""] for label, count in counts]
        lines += [f"### {figure}", "", *_table(["error", "points", ""], rows), ""]
        if plots is not None:
            _plot(plots / f"{figure.replace(' ', '_')}.png", figure, counts)
    return lines


def _plot(path: Path, figure: str, counts: list[tuple[str, int]]) -> None:
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    chart = Figure(figsize=(7, 3.5))
    FigureCanvasAgg(chart)
    axes = chart.add_subplot()
    positions = range(len(counts))
    axes.bar(positions, [count for _, count in counts], color="0.4")
    axes.set_xticks(positions, [label for label, _ in counts], rotation=30, ha="right", fontsize=8)
    axes.set_ylabel("points")
    axes.set_title(f"{figure}: ugram against the kit's tables")
    chart.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    chart.savefig(path, dpi=100)


def _gate_section(gate: Path | None) -> list[str]:
    lines = ["## Unseen-point gate", ""]
    if gate is None:
        return lines + ["The unseen-point gate was not run for this report.", ""]
    gate = Path(gate)
    if not gate.is_file():
        return lines + [f"The unseen-point gate was not run for this report, because {gate} does not exist.", ""]
    body = gate.read_text().strip().splitlines()
    if not body:
        raise ReportError(f"gate report {gate} is empty")

    # the gate's own title gives way to this heading, and its sections move one level down
    if body[0].startswith("# "):
        body = body[1:]
    body = ["#" + line if line.startswith("#") else line for line in body]
    return lines + [f"The gate's report ({gate}) follows.", "", *body, ""]


def write_report(corner: arcs.Corner, cells: list[str], results: Path, out: Path, gate: Path | None = None,
                 plots: Path | None = None, command: str = "make lib") -> None:
    if not cells:
        raise ReportError("no cells to report")
    results = Path(results)
    loaded = []
    for short in cells:
        cell = load(results / f"{short}.json")
        expected = corner.kit.full_name(short)
        if cell.name != expected:
            raise ReportError(f"{results / (short + '.json')} holds {cell.name}, not {expected}")
        loaded.append(cell)

    kit = corner.kit
    full = [cell.name for cell in loaded]
    names = f"{', '.join(full[:-1])} and {full[-1]}" if len(full) > 1 else full[0]
    lines = [
        f"# ugram characterisation of {kit.library} at {corner.liberty_corner}", "",
        f"This report covers the characterisation of {names} with the {corner.models} section of the models in "
        f"{kit.models_lib()}, Liberty corner {corner.liberty_corner}, {corner.vdd:g} V and {corner.temp:g} C. "
        f"The cells were simulated in ngspice from the kit netlist {kit.spice_netlist()}, and their results were "
        f"read from {results}. The report was written by `{command}`.", "",
    ]
    compared_all: list[KitComparison] = []
    for cell in loaded:
        compared, skipped = kit_comparison(corner, cell)
        compared_all += compared
        runs = [f"Simulation: {note}." for note in cell.notes]
        lines += [f"## {cell.name}", "", *([*runs, ""] if runs else []), *_timing_section(cell),
                  *_bracket_section(cell),
                  *_capacitance_section(cell), *_comparison_section(compared, skipped)]
    lines += _class_section(corner, compared_all, Path(plots) if plots is not None else None)
    lines += _gate_section(gate)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip("\n") + "\n")


# the macro

def _macro_capacitance_section(cell: Cell, extra: list[str]) -> list[str]:
    names = [pin.name for pin in cell.pins] + extra
    rows = []
    for pin in cell.pins:
        where = f"{cell.name} pin {pin.name}"
        row = [pin.name + (" (driver off)" if pin.direction == "output" else "")]
        for edge in ("rise", "fall"):
            value = getattr(pin, f"{edge}_capacitance")
            if value is None:
                raise ReportError(f"{where}: no {edge}_capacitance")
            states = [key[:-len(edge) - 1] for key, found in pin.capacitance_states.items()
                      if key.endswith(f".{edge}") and math.isclose(found, value, rel_tol=1e-9)]
            if not states:
                raise ReportError(f"{where}: {edge}_capacitance matches none of its recorded states")
            row += [f"{value * 1e15:.3f}", "; ".join(_state_text(state, names, where) for state in states)]
        rows.append(row)
    return ["## Pin capacitance", "", *_table(["pin", "rise (fF)", "rise state", "fall (fF)", "fall state"], rows),
            "", "Each capacitance is the largest over the states that were run, and the state that gave it is "
            "named beside it. dout_q is the DOUT register's output, which drives ebufn_2 A.", ""]


def _agreement_rows(rows: list, where: str, with_pin: bool) -> list[list]:
    found = []
    for row in rows:
        if not isinstance(row, dict) or {"point", "reference", "value", "bound", "passed", "bracket"} - set(row):
            raise ReportError(f"{where}: garbled row {row!r}")
        test, edge, clock_slew, data_slew = row["point"]
        bracket = row["bracket"]
        difference = row["value"] - row["reference"]
        if (abs(difference) <= row["bound"]) != row["passed"]:
            raise ReportError(f"{where}: a row whose result does not follow from its values: {row!r}")
        found.append(([row["pin"]] if with_pin else []) + [
            test, edge, f"{clock_slew * 1e9:.4g}", f"{data_slew * 1e9:.4g}", f"{row['reference'] * 1e12:.2f}",
            f"{row['value'] * 1e12:.2f}", f"{bracket[0] * 1e12:.2f} / {bracket[1] * 1e12:.2f}",
            f"{difference * 1e12:+.2f}", "pass" if row["passed"] else "MISS"])
    return found


def constraint_section(results: Path, checks: Path) -> list[str]:
    """Setup and hold of the macro's inputs: tables, brackets, added points, the pin check and the slice cross-check."""
    from ugram import input_deck, macro_constraints

    cell = load(results)
    checks = Path(checks)
    if not checks.is_file():
        raise ReportError(f"no constraint checks at {checks}; run ugram macro-constraints first")
    try:
        data = json.loads(checks.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{checks} is not valid JSON: {error}") from error
    for key in ("slice", "pins", "wall"):
        if key not in data:
            raise ReportError(f"{checks} has no {key}")
    pins = {pin.name: pin for pin in cell.pins}
    missing = [pin for pin in input_deck.PINS if pin not in pins]
    if missing:
        raise ReportError(f"{results} lacks the pins {', '.join(missing)}")
    own = [input_deck.REFERENCE_PIN] + [pin for pin, entry in data["pins"].items() if not entry["agrees"]]
    shared = [pin for pin in input_deck.PINS if pin not in own]
    tables = Cell(name=cell.name, area=cell.area, pins=[pins[name] for name in own])
    wall = data["wall"]

    lines = ["## Setup and hold", "",
             f"setup_rising and hold_rising of {', '.join(input_deck.PINS)} were run on the input deck of each "
             f"pin, which holds the pin's register, the clock path from CLK through clkbuf_4 with every cell on "
             f"CLKI and PRE_B, and the cells on the register's Q. The other inputs are tied at a read of address 0. "
             f"{input_deck.REFERENCE_PIN} was characterised in full. "
             + (f"{', '.join(shared)} agree with it at every check point and carry its tables. " if shared else "")
             + (f"{', '.join(own[1:])} differ from it and were characterised in full. " if own[1:] else "")
             + "Each entry is the passing end of a bisection on capture at 10% push-out of CLK to Q.", ""]
    if "reference" in data:
        lines += [f"The tables of {input_deck.REFERENCE_PIN} were read from {data['reference']}.", ""]
    lines += [*(line[1:] if line.startswith("### ") else line for line in _timing_section(tables))]
    lines += [*(line[1:] if line.startswith("### ") or line.startswith("#### ") else line
                for line in _bracket_section(tables))]

    where = f"{checks} pins"
    rows = []
    for pin in input_deck.PINS:
        if pin == input_deck.REFERENCE_PIN:
            continue
        if pin not in data["pins"]:
            raise ReportError(f"{where}: no check of {pin}")
        rows += _agreement_rows(data["pins"][pin]["rows"], where, True)
    lines += ["## Pins against " + input_deck.REFERENCE_PIN, "",
              f"Every other pin was searched on its own deck at {len(macro_constraints.PIN_POINTS)} fixed points, "
              f"from a bracket of {macro_constraints.PIN_SPREAD * 1e12:g} ps on each side of "
              f"{input_deck.REFERENCE_PIN}'s value, and must agree within "
              f"{macro_constraints.PIN_AGREEMENT * 1e12:g} ps ({wall['pins']:.0f} s).", "",
              *_table(["pin", "test", "data edge", "clock slew (ns)", "data slew (ns)",
                       f"{input_deck.REFERENCE_PIN} (ps)", "pin (ps)", "pin passing / failing (ps)",
                       "difference (ps)", "result"], rows), ""]

    where = f"{checks} slice"
    entry = data["slice"]
    references = entry.get("references", {})
    lines += ["## Input deck against the slice", "",
              f"The {input_deck.REFERENCE_PIN} register was searched in place in the whole slice netlist, at the "
              f"deck's step for each point, with CLK high at time zero and the stored data set by .ic. Each search "
              f"started from a bracket of {macro_constraints.CROSS_SPREAD * 1e12:g} ps on each side of the deck's "
              f"value, and every search of a round ran in one ngspice job ({wall['slice']:.0f} s). Each value must "
              f"agree within {macro_constraints.CROSS_AGREEMENT * 1e12:g} ps.", "",
              *_table(["test", "data edge", "clock slew (ns)", "data slew (ns)", "deck (ps)", "slice (ps)",
                       "slice passing / failing (ps)", "difference (ps)", "result"],
                      _agreement_rows(entry["rows"], where, False)), ""]
    if {"deck", "slice"} <= set(references):
        lines += [f"CLK to 90% of Q with data settled, which sets the push-out deadline, was "
                  f"{references['deck']['rise'] * 1e12:.2f} ps rising and {references['deck']['fall'] * 1e12:.2f} ps "
                  f"falling on the deck, and {references['slice']['rise'] * 1e12:.2f} ps and "
                  f"{references['slice']['fall'] * 1e12:.2f} ps in the slice, at a clock slew of "
                  f"{entry['point'][0] * 1e9:.4g} ns.", ""]
    return lines


def clock_section(results: Path, checks: Path) -> list[str]:
    """min_pulse_width and minimum_period of the macro's CLK: tables, brackets and the period at each split."""
    from ugram import pulse

    cell = load(results)
    checks = Path(checks)
    if not checks.is_file():
        raise ReportError(f"no pulse-width and period checks at {checks}; run ugram macro-clock first")
    try:
        data = json.loads(checks.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{checks} is not valid JSON: {error}") from error
    for key in ("pattern", "load", "step", "long", "periods", "wall"):
        if key not in data:
            raise ReportError(f"{checks} has no {key}")
    if not isinstance(data["pattern"], str) or not data["pattern"]:
        raise ReportError(f"{checks}: the pattern is {data['pattern']!r}, not a list of operations")
    if [pin.name for pin in cell.pins] != ["CLK"]:
        raise ReportError(f"{results} must hold the clock pin alone")

    rows = []
    for slew, entry in sorted(data["periods"].items(), key=lambda item: float(item[0])):
        if set(entry.get("values", {})) != set(pulse.SPLITS) or len(entry.get("widths", [])) != 2:
            raise ReportError(f"{checks}: garbled period at {slew}: {entry!r}")
        cells = []
        for split in pulse.SPLITS:
            bracket = entry["brackets"].get(split)
            value = entry["values"][split]
            cells.append(f"{value * 1e9:.4f}" + ("" if bracket is None else
                                                   f" ({bracket[0] * 1e9:.4f} / {bracket[1] * 1e9:.4f})"))
        high, low = entry["widths"]
        rows.append([f"{float(slew) * 1e9:.4g}", f"{high * 1e9:.4f}", f"{low * 1e9:.4f}", *cells])
    lines = ["## Pulse widths and period", "",
             f"min_pulse_width and minimum_period of CLK were run on the whole slice at a {data['step'] * 1e12:g} ps "
             f"step with DOUT[0] on {data['load'] * 1e15:.4g} fF. Each run starts with CLK high and every cell at 0, "
             f"and plays the pattern {data['pattern']}, each operation by its address, whose ADDR[1:0] selects the row "
             f"and ADDR[3:2] the column. A run "
             f"works only where DOUT holds every value read just before the edge after the one that shows it, and "
             f"CLK to DOUT at each edge of DOUT stays within 5% or 2 ps of the written rising_edge table at the "
             f"same clock slew and load. The high pulse was searched with the low phase held at "
             f"{data['long'][1] * 1e9:g} ns and the low pulse with the high phase held at "
             f"{data['long'][0] * 1e9:g} ns ({data['wall']:.0f} s in all).", "",
             *_timing_section(cell),
             *_bracket_section(cell),
             "### Period at each split", "",
             "Each column gives the least period in ns at that split of the written widths, with the passing and "
             "failing end of its bisection where one was made. Where a clock at the sum of the written widths "
             "works, the sum stands for every split.", "",
             *_table(["clock slew (ns)", "high (ns)", "low (ns)", *[split.replace("_", " ") for split in pulse.SPLITS]],
                     rows), ""]
    return lines


def write_macro_report(corner: arcs.Corner, results: Path, crosscheck: Path, out: Path, area: list[str],
                       gate: Path | None = None, command: str = "make lib",
                       constraints: tuple[Path, Path] | None = None, clock: tuple[Path, Path] | None = None) -> None:
    """The short report of the macro's characterisation, with its cross-checks and the derivation of its area."""
    results = Path(results)
    cell = load(results)
    crosscheck = Path(crosscheck)
    if not crosscheck.is_file():
        raise ReportError(f"no cross-check report at {crosscheck}; run ugram macro-crosscheck first")
    checked = crosscheck.read_text().strip().splitlines()
    if not checked:
        raise ReportError(f"cross-check report {crosscheck} is empty")

    lines = [
        f"# ugram characterisation of {cell.name} at {corner.liberty_corner}", "",
        f"This report covers the bit slice {cell.name} with {corner.kit.library} periphery, with the "
        f"{corner.models} section of the models in {corner.kit.models_lib()}, Liberty corner "
        f"{corner.liberty_corner}, {corner.vdd:g} V and {corner.temp:g} C. Its results were read from {results}. "
        f"The report was written by `{command}`.", "",
        *[f"Simulation: {note}." for note in cell.notes], "",
        *[line[1:] if line.startswith("### ") else line for line in _timing_section(cell)],
        *_macro_capacitance_section(cell, ["dout_q", "D"]),
        *checked, "",
        *(constraint_section(*constraints) if constraints is not None else []),
        *(clock_section(*clock) if clock is not None else []),
        "## Area", "", *area, "",
    ]
    if gate is not None:
        lines += _gate_section(gate)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip("\n") + "\n")
