"""Comparisons of written tables with fresh runs at points the tables never saw."""

from __future__ import annotations

import itertools
import math
import time
from dataclasses import dataclass
from pathlib import Path

from ugram import arcs, liberty, macro, macro_cell, ngspice, output_deck, pulse, table

# grid cells, by interval of each axis, whose one-third points are judged
CONSTRAINT_CELLS = [(0, 0), (1, 2), (2, 1), (0, 3), (3, 0), (3, 3)]
PULSE_INTERVALS = [0, 1, 2, 3]
# the interval of the written period index whose one-third point is judged, besides the last
PERIOD_INTERVAL = 0
CAPACITANCE_INTERVALS = [0, 2, 4, 5]

# slew and load intervals of the disable points, each pair one point; the loads only show that the table is flat
DISABLE_CELLS = [(0, 5), (2, 3), (4, 1), (5, 0)]

CONSTRAINT_GATE = 5e-12
PERCENT_GATE = 5.0
TIME_FLOOR = 2e-12


class GateError(Exception):
    pass


def third(index: list[float], interval: int) -> float:
    if not 0 <= interval < len(index) - 1:
        raise GateError(f"interval {interval} is not inside an index of {len(index)} values")
    return index[interval] + (index[interval + 1] - index[interval]) / 3


def unseen(point: float, *indices: list[float]) -> None:
    """An unseen point must differ from every index value that the tables hold."""
    if not math.isfinite(point):
        raise GateError(f"unseen point {point!r} is not a finite number")
    for index in indices:
        for value in index:
            if abs(point - value) <= 1e-6 * max(abs(point), abs(value)):
                raise GateError(f"point {point:.6g} lies on the written index {list(index)}")


@dataclass
class Comparison:
    figure: str
    where: str
    table: float
    fresh: float
    bound: float
    unit: str

    @property
    def error(self) -> float:
        return abs(self.fresh - self.table)

    @property
    def passed(self) -> bool:
        return self.error <= self.bound


def time_bound(value: float) -> float:
    return max(PERCENT_GATE / 100 * abs(value), TIME_FLOOR)


def capacitance_bound(value: float) -> float:
    return PERCENT_GATE / 100 * abs(value)


def constraint_gate(register: arcs.Register, library, cell: str, data_pin: str, load: float) -> list[Comparison]:
    seconds, _ = liberty.library_scales(library)
    comparisons = []
    searches = []
    expected = []
    for test in ("setup", "hold"):
        for edge in arcs.EDGES:
            index_1, index_2, values = liberty.read_table(library, cell, data_pin, register.clock,
                                                          f"{test}_rising", f"{edge}_constraint")
            index_1 = [x * seconds for x in index_1]
            index_2 = [x * seconds for x in index_2]
            values = [[v * seconds for v in row] for row in values]
            for i, j in CONSTRAINT_CELLS:
                clock_slew, data_slew = third(arcs.CONSTRAINT_SLEWS, i), third(arcs.CONSTRAINT_SLEWS, j)
                unseen(clock_slew, index_1)
                unseen(data_slew, index_2)
                searches.append(arcs.Search(test, edge, clock_slew, data_slew))
                expected.append(table.interpolate(index_1, index_2, values, clock_slew, data_slew))
    # Each search starts from a bracket of the gate's bound around the interpolated value; it steps
    # out where the fresh value lies further away, so the result does not depend on the start.
    for test in ("setup", "hold"):
        chosen = [k for k, search in enumerate(searches) if search.test == test]
        found = arcs.run_searches(register, f"{cell}.gate.{test}", [searches[k] for k in chosen], load,
                                  [expected[k] for k in chosen], CONSTRAINT_GATE)
        for k, bracket in zip(chosen, found):
            search = searches[k]
            comparisons.append(Comparison(
                f"{search.test} {search.edge}_constraint",
                f"clock {search.clock_slew * 1e9:.4f} ns, data {search.data_slew * 1e9:.4f} ns",
                expected[k], bracket.passing, CONSTRAINT_GATE, "s"))
    return comparisons


def pulse_gate(register: arcs.Register, library, cell: str, load: float) -> list[Comparison]:
    """min_pulse_width at unseen slews against fresh searches, each the larger of the functional width and the ramp."""
    seconds, _ = liberty.library_scales(library)
    slews = [third(arcs.CONSTRAINT_SLEWS, i) for i in PULSE_INTERVALS]
    fresh, _ = arcs.pulse_width_values(register, f"{cell}.gate.pulse", slews, load)
    comparisons = []
    for quantity in ("rise_constraint", "fall_constraint"):
        index_1, _, values = liberty.read_table(library, cell, register.clock, register.clock,
                                                "min_pulse_width", quantity)
        index_1 = [x * seconds for x in index_1]
        flat = [v * seconds for v in values]
        for slew, measured in zip(slews, fresh):
            unseen(slew, index_1)
            expected = table.interpolate(index_1, [], flat, slew)
            width = pulse.Width(measured[quantity], pulse.full_ramp(register.corner, slew))
            where = f"clock {slew * 1e9:.4f} ns" + (" (ramp)" if width.ramp_set else "")
            comparisons.append(Comparison(f"min_pulse_width {quantity}", where, expected, width.written,
                                          time_bound(width.written), "s"))
    return comparisons


def period_slews(index: list[float]) -> list[float]:
    """Unseen clock slews of a period table: one third across PERIOD_INTERVAL and one in the last interval."""
    if len(index) < 3:
        raise GateError(f"a period table of {len(index)} slews has no interval besides its last")
    return [third(index, PERIOD_INTERVAL), third(index, len(index) - 2)]


def clock_tables(library, cell: str, clock: str) -> tuple[list[float], list[float], dict[str, tuple]]:
    """The period index and values and the min_pulse_width index and values by quantity, in seconds."""
    seconds, _ = liberty.library_scales(library)
    try:
        index, values = liberty.read_period(library, cell, clock)
        widths = {}
        for quantity in ("rise_constraint", "fall_constraint"):
            width_index, _, width_values = liberty.read_table(library, cell, clock, clock, "min_pulse_width",
                                                              quantity)
            widths[quantity] = ([x * seconds for x in width_index], [v * seconds for v in width_values])
    except liberty.LibertyError as error:
        raise GateError(f"{cell}: {error}") from error
    return [x * seconds for x in index], [v * seconds for v in values], widths


def period_gate(register: arcs.Register, library, cell: str, load: float) -> list[Comparison]:
    """minimum_period at unseen slews against fresh searches, held to 5% or 2 ps.

    Each fresh search holds the written pulse widths as the library gives them at its slew.
    """
    index, periods, widths = clock_tables(library, cell, register.clock)
    slews = period_slews(index)
    for slew in slews:
        unseen(slew, index, widths["rise_constraint"][0], widths["fall_constraint"][0])
    written = [tuple(table.interpolate(widths[quantity][0], [], widths[quantity][1], slew)
                     for quantity in ("rise_constraint", "fall_constraint")) for slew in slews]
    fresh = arcs.period_values(register, f"{cell}.gate.period", slews, written, load)
    comparisons = []
    for slew, found in zip(slews, fresh):
        expected = table.interpolate(index, [], periods, slew)
        split = "works at the sum of the written widths" if found.set_by_widths else found.split.replace("_", " ")
        where = f"clock {slew * 1e9:.4f} ns, {split}"
        comparisons.append(Comparison("minimum_period", where, expected, found.value, time_bound(found.value), "s"))
    return comparisons


def capacitance_gate(corner: arcs.Corner, library, spec: arcs.CellSpec) -> list[Comparison]:
    _, farads = liberty.library_scales(library)
    full = corner.kit.full_name(spec.name)
    output = next(iter(spec.outputs))
    slews, loads = corner.kit.table_index(corner.liberty_corner, full, output)
    seconds = liberty.time_scale(corner.liberty["time_unit"])
    kit_farads = liberty.capacitance_scale(corner.liberty["capacitive_load_unit"])
    slews = [slew * seconds for slew in slews]
    chosen = [third(slews, i) for i in CAPACITANCE_INTERVALS]
    cell_group = _cell(library, full)
    comparisons = []
    for pin in spec.inputs:
        written = {}
        for edge in arcs.EDGES:
            value = _pin(cell_group, pin).get(f"{edge}_capacitance")
            if value is None:
                raise GateError(f"{full} {pin} has no {edge}_capacitance")
            written[edge] = float(value) * farads
        sides = [other for other in spec.inputs if other != pin]
        entries = arcs.pin_capacitance(corner, full, pin, sides, [output], loads[0] * kit_farads, chosen,
                                       name=f"{full}.{pin}.gate.capacitance")
        for slew in chosen:
            for edge in arcs.EDGES:
                fresh = max(entry[edge] for entry in entries if entry["slew"] == slew)
                comparisons.append(Comparison(f"{edge}_capacitance {pin}", f"slew {slew * 1e9:.4f} ns",
                                              written[edge], fresh, capacitance_bound(written[edge]), "F"))
    return comparisons


def disable_gate(corner: arcs.Corner, library, spec: arcs.CellSpec) -> list[Comparison]:
    """three_state_disable at unseen slews and loads, against fresh disable runs."""
    seconds, farads = liberty.library_scales(library)
    full = corner.kit.full_name(spec.name)
    output = next(iter(spec.outputs))
    data = [pin for pin in spec.inputs if pin != spec.enable]
    if spec.enable is None or len(data) != 1:
        raise GateError(f"{full} is not a three-state driver with one data input")
    kit_slews, kit_loads = corner.kit.table_index(corner.liberty_corner, full, output)
    kit_seconds = liberty.time_scale(corner.liberty["time_unit"])
    kit_farads = liberty.capacitance_scale(corner.liberty["capacitive_load_unit"])
    kit_slews = [slew * kit_seconds for slew in kit_slews]
    kit_loads = [load * kit_farads for load in kit_loads]
    points = [(third(kit_slews, i), third(kit_loads, j)) for i, j in DISABLE_CELLS]
    driver = arcs.ThreeState(corner, full, enable=spec.enable, data=data[0], output=output)
    fresh = driver.disable_values(f"{full}.gate.disable", [slew for slew, _ in points])
    comparisons = []
    for quantity in ("cell_rise", "cell_fall"):
        index_1, index_2, values = liberty.read_table(library, full, output, spec.enable, "three_state_disable",
                                                      quantity)
        index_1 = [x * seconds for x in index_1]
        index_2 = [x * farads for x in index_2]
        values = [[v * seconds for v in row] for row in values]
        for (slew, load), measured in zip(points, fresh):
            unseen(slew, index_1)
            unseen(load, index_2)
            expected = table.interpolate(index_1, index_2, values, slew, load)
            comparisons.append(Comparison(f"three_state_disable {quantity}",
                                          f"slew {slew * 1e9:.4f} ns, load {load * 1e15:.2f} fF",
                                          expected, measured[quantity], time_bound(measured[quantity]), "s"))
    return comparisons


def off_capacitance_gate(corner: arcs.Corner, library, spec: arcs.CellSpec) -> list[Comparison]:
    """Capacitance of a three-state output with the driver off, at unseen slews."""
    _, farads = liberty.library_scales(library)
    full = corner.kit.full_name(spec.name)
    output = next(iter(spec.outputs))
    data = [pin for pin in spec.inputs if pin != spec.enable]
    slews, _ = corner.kit.table_index(corner.liberty_corner, full, output)
    seconds = liberty.time_scale(corner.liberty["time_unit"])
    chosen = [third([slew * seconds for slew in slews], i) for i in CAPACITANCE_INTERVALS]
    written = {}
    for edge in arcs.EDGES:
        value = _pin(_cell(library, full), output).get(f"{edge}_capacitance")
        if value is None:
            raise GateError(f"{full} {output} has no {edge}_capacitance")
        written[edge] = float(value) * farads
    states = [{spec.enable: 1, **dict(zip(data, levels))} for levels in itertools.product((0, 1), repeat=len(data))]
    entries = arcs.pin_capacitance(corner, full, output, [spec.enable, *data], [], 0.0, chosen, states=states,
                                   name=f"{full}.{output}.gate.capacitance")
    comparisons = []
    for slew in chosen:
        for edge in arcs.EDGES:
            fresh = max(entry[edge] for entry in entries if entry["slew"] == slew)
            comparisons.append(Comparison(f"{edge}_capacitance {output} (driver off)", f"slew {slew * 1e9:.4f} ns",
                                          written[edge], fresh, capacitance_bound(written[edge]), "F"))
    return comparisons


def macro_tables(library, cell: str) -> dict[str, tuple[list[float], list[float], list[list[float]]]]:
    """The macro's three_state_disable tables of DOUT[0] by quantity, in seconds and farads."""
    seconds, farads = liberty.library_scales(library)
    found = {}
    for quantity in ("cell_rise", "cell_fall"):
        index_1, index_2, values = liberty.read_table(library, cell, macro_cell.OUTPUT, macro_cell.ENABLE,
                                                      "three_state_disable", quantity)
        if index_1.size < 2 or index_2.size < 2:
            raise GateError(f"{cell} {macro_cell.OUTPUT} three_state_disable {quantity} is not a table by slew "
                            f"and load")
        found[quantity] = ([x * seconds for x in index_1], [x * farads for x in index_2],
                           [[v * seconds for v in row] for row in values])
    return found


def written_capacitance(library, cell: str, pin: str) -> dict[str, float]:
    """rise_capacitance and fall_capacitance of a pin, bus bits included, in farads."""
    _, farads = liberty.library_scales(library)
    group = _pin(_cell(library, cell), pin)
    written = {}
    for edge in arcs.EDGES:
        value = group.get(f"{edge}_capacitance")
        if value is None:
            raise GateError(f"{cell} {pin} has no {edge}_capacitance")
        try:
            written[edge] = float(value) * farads
        except (TypeError, ValueError) as error:
            raise GateError(f"{cell} {pin} {edge}_capacitance {value!r} is not a number") from error
        if not math.isfinite(written[edge]) or written[edge] <= 0:
            raise GateError(f"{cell} {pin} {edge}_capacitance {value!r} is not a positive number")
    return written


def macro_disable_gate(corner: arcs.Corner, library, deck: Path, variant: str = "hd") -> list[Comparison]:
    """three_state_disable of OE_B to DOUT[0] at unseen slews and loads, against fresh runs on the output deck."""
    cell = macro.slice_name(variant)
    slews, loads = macro_cell.grid(corner)
    points = [(third(slews, i), third(loads, j)) for i, j in DISABLE_CELLS]
    tables = macro_tables(library, cell)
    for index_1, index_2, _ in tables.values():
        for slew, load in points:
            unseen(slew, index_1)
            unseen(load, index_2)

    driver = output_deck.driver(corner, deck, variant)
    fresh = driver.disable_values(f"{cell}.gate.disable", [slew for slew, _ in points])
    comparisons = []
    for quantity, (index_1, index_2, values) in tables.items():
        for (slew, load), measured in zip(points, fresh, strict=True):
            expected = table.interpolate(index_1, index_2, values, slew, load)
            comparisons.append(Comparison(f"three_state_disable {quantity}",
                                          f"slew {slew * 1e9:.4f} ns, load {load * 1e15:.2f} fF",
                                          expected, measured[quantity], time_bound(measured[quantity]), "s"))
    return comparisons


def macro_capacitance_gate(corner: arcs.Corner, library, deck: Path, variant: str = "hd") -> list[Comparison]:
    """Capacitance of DOUT[0] with the driver off at unseen slews, against fresh runs on the output deck."""
    cell = macro.slice_name(variant)
    slews, loads = macro_cell.grid(corner)
    chosen = [third(slews, i) for i in CAPACITANCE_INTERVALS]
    written = written_capacitance(library, cell, macro_cell.OUTPUT)
    comparisons = []
    for slew in chosen:
        # the written value was run with the smallest load of the grid on DOUT
        entries = output_deck.dout_capacitance(corner, deck, slew, loads[0], variant)
        if not entries:
            raise GateError(f"{cell} {macro_cell.OUTPUT}: no capacitance runs at slew {slew:.4g} s")
        for edge in arcs.EDGES:
            fresh = max(entry[edge] for entry in entries)
            comparisons.append(Comparison(f"{edge}_capacitance {macro_cell.OUTPUT} (driver off)",
                                          f"slew {slew * 1e9:.4f} ns", written[edge], fresh,
                                          capacitance_bound(written[edge]), "F"))
    return comparisons


def _cell(library, name: str):
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') == name:
            return group
    raise GateError(f"the library has no cell {name}")


def _pin(cell_group, name: str):
    pins = []
    for group in cell_group.groups:
        if group.group_name == "pin":
            pins.append(group)
        elif group.group_name == "bus":
            pins += group.get_groups("pin")
    found = [group for group in pins if str(group.args[0]).strip('"') == name]
    if len(found) != 1:
        raise GateError(f"cell {cell_group.args[0]} has {len(found)} pins named {name}")
    return found[0]


def format_gate(comparisons: list[Comparison], title: str) -> str:
    lines = [f"## {title}", "", "| figure | point | table | fresh run | error | bound | result |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for item in comparisons:
        scale, unit = (1e12, "ps") if item.unit == "s" else (1e15, "fF")
        lines.append(
            f"| {item.figure} | {item.where} | {item.table * scale:.2f} {unit} | {item.fresh * scale:.2f} {unit} | "
            f"{item.error * scale:.2f} {unit} | {item.bound * scale:.2f} {unit} | {'pass' if item.passed else 'MISS'} |"
        )
    return "\n".join(lines) + "\n"


def run_gate(corner: arcs.Corner, library_path: Path, cells: list[str]) -> tuple[list[Comparison], str]:
    library = liberty.read_library(library_path)
    comparisons = []
    text = []
    for name in cells:
        spec = arcs.CELLS[name]
        full = corner.kit.full_name(name)
        found = capacitance_gate(corner, library, spec)
        if spec.enable:
            found += off_capacitance_gate(corner, library, spec)
            found += disable_gate(corner, library, spec)
        if spec.clock:
            output = next(iter(spec.outputs))
            slews, loads = corner.kit.table_index(corner.liberty_corner, full, output)
            seconds = liberty.time_scale(corner.liberty["time_unit"])
            farads = liberty.capacitance_scale(corner.liberty["capacitive_load_unit"])
            register = arcs.Register(corner, full, clock=spec.clock, data=spec.next_state, output=output)
            load = loads[arcs.CONSTRAINT_LOAD_INDEX] * farads
            found += constraint_gate(register, library, full, spec.next_state, load)
            found += pulse_gate(register, library, full, load)
            found += period_gate(register, library, full, load)
        comparisons += found
        text.append(format_gate(found, full))
    return comparisons, "\n".join(text)


def run_macro_gate(corner: arcs.Corner, library_path: Path, deck_folder: Path, variant: str = "hd"
                   ) -> tuple[list[Comparison], str]:
    """The macro's rows: DOUT[0] with the driver off and three_state_disable, on a freshly written output deck."""
    library = liberty.read_library(library_path)
    cell = macro.slice_name(variant)

    # every group is read before the first run, so that a broken library stops the gate at once
    macro_tables(library, cell)
    written_capacitance(library, cell, macro_cell.OUTPUT)

    deck = output_deck.write_deck(corner.kit, Path(deck_folder) / f"output_{variant}.sp", variant)
    before = dict(ngspice.TOTALS)
    started = time.monotonic()
    found = macro_capacitance_gate(corner, library, deck, variant)
    found += macro_disable_gate(corner, library, deck, variant)
    seconds = time.monotonic() - started
    spent = {key: ngspice.TOTALS[key] - before[key] for key in before}
    workers = ngspice.workers()
    note = (f"The rows of {cell} ran on the output deck {output_deck.deck_name(variant)}: {spent['points']} "
            f"transients in {spent['runs']} ngspice runs, {seconds:.0f} s on {workers} "
            f"{'worker' if workers == 1 else 'workers'}, {spent['retries']} points again at half the step{ngspice.reused(spent)}.\n")
    return found, format_gate(found, cell) + "\n" + note


# the macro's setup and hold

@dataclass
class ConstraintCheck:
    """A written setup or hold value, simulated at its bound on the safe side and on the other side."""

    figure: str
    where: str
    pins: str
    table: float
    bound: float
    safe_captured: bool
    unsafe_captured: bool

    @property
    def passed(self) -> bool:
        return self.safe_captured and not self.unsafe_captured


def constraint_sides(test: str, value: float, bound: float = CONSTRAINT_GATE) -> tuple[float, float]:
    """The safe and the unsafe value of a setup or hold time at its bound."""
    if test not in ("setup", "hold"):
        raise GateError(f"a constraint is a setup or a hold, not {test!r}")
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise GateError(f"{test} value {value!r} is not a finite time")
    if not (isinstance(bound, (int, float)) and math.isfinite(bound) and bound > 0):
        raise GateError(f"{test} bound {bound!r} is not a positive time")
    passing, failing = arcs.SEARCH[test]
    toward_pass = 1.0 if passing > failing else -1.0
    return value + toward_pass * bound, value - toward_pass * bound


def constraint_checks(entries: list[tuple[str, str, str, float]], outcomes: list[bool],
                      bound: float = CONSTRAINT_GATE) -> list[ConstraintCheck]:
    """Checks from (figure, point, pins, table value) entries and two capture outcomes each, safe side first."""
    if len(outcomes) != 2 * len(entries):
        raise GateError(f"{len(outcomes)} capture outcomes for {len(entries)} constraint checks")
    for outcome in outcomes:
        if not isinstance(outcome, bool):
            raise GateError(f"a capture outcome is {outcome!r}, not a pass or fail")
    return [ConstraintCheck(figure, where, pins, value, bound, outcomes[2 * k], outcomes[2 * k + 1])
            for k, (figure, where, pins, value) in enumerate(entries)]


def macro_constraint_tables(library, cell: str, pins: tuple[str, ...], tests: tuple[str, ...] = ("setup", "hold")
                            ) -> dict[str, dict[tuple[str, str], tuple[list[float], list[float], list[list[float]]]]]:
    """setup_rising and hold_rising of each constrained input, by (test, edge), in seconds."""
    seconds, _ = liberty.library_scales(library)
    found = {}
    for pin in pins:
        tables = {}
        for test in tests:
            for edge in arcs.EDGES:
                index_1, index_2, values = liberty.read_table(library, cell, pin, macro_cell.CLOCK,
                                                              f"{test}_rising", f"{edge}_constraint")
                if index_1.size < 2 or index_2.size < 2:
                    raise GateError(f"{cell} {pin} {test}_rising {edge}_constraint is not a table by clock and "
                                    f"data slew")
                tables[(test, edge)] = ([x * seconds for x in index_1], [x * seconds for x in index_2],
                                        [[v * seconds for v in row] for row in values])
        found[pin] = tables
    return found


def format_constraint_gate(checks: list[ConstraintCheck], title: str) -> str:
    lines = [f"## {title}", "",
             "| figure | pins | point | table | safe side | captured | other side | captured | result |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for item in checks:
        test = item.figure.split("_", 1)[0]
        safe, unsafe = constraint_sides(test, item.table, item.bound)
        lines.append(f"| {item.figure} | {item.pins} | {item.where} | {item.table * 1e12:.2f} ps | "
                     f"{safe * 1e12:.2f} ps | {'yes' if item.safe_captured else 'no'} | {unsafe * 1e12:.2f} ps | "
                     f"{'yes' if item.unsafe_captured else 'no'} | {'pass' if item.passed else 'MISS'} |")
    return "\n".join(lines) + "\n"


def macro_constraint_gate(corner: arcs.Corner, library_path: Path, deck_folder: Path, variant: str = "hd",
                          tests: tuple[str, ...] = ("setup", "hold")) -> tuple[list[ConstraintCheck], str]:
    """Every written setup and hold table of the macro at its unseen points, on a freshly written input deck.

    Pins whose tables are equal share one set of runs, on the deck of the first of them. tests narrows the
    gate to setup or hold alone.
    """
    from ugram import input_deck

    library = liberty.read_library(library_path)
    cell = macro.slice_name(variant)
    tables = macro_constraint_tables(library, cell, input_deck.PINS, tests)
    points = [(third(arcs.CONSTRAINT_SLEWS, i), third(arcs.CONSTRAINT_SLEWS, j)) for i, j in CONSTRAINT_CELLS]
    groups: list[list[str]] = []
    for pin in input_deck.PINS:
        for group in groups:
            if tables[group[0]] == tables[pin]:
                group.append(pin)
                break
        else:
            groups.append([pin])
    for pin_tables in tables.values():
        for index_1, index_2, _ in pin_tables.values():
            for clock_slew, data_slew in points:
                unseen(clock_slew, index_1)
                unseen(data_slew, index_2)

    before = dict(ngspice.TOTALS)
    started = time.monotonic()
    checks: list[ConstraintCheck] = []
    for group in groups:
        pin = group[0]
        deck = input_deck.write_deck(corner.kit, input_deck.deck_path(Path(deck_folder), pin, variant), pin, variant)
        bench = input_deck.register(corner, deck, variant, pin)
        bench.references_for([clock_slew for clock_slew, _ in points], input_deck.LOAD)
        entries = []
        specs = []
        for (test, edge), (index_1, index_2, values) in tables[pin].items():
            for clock_slew, data_slew in points:
                value = table.interpolate(index_1, index_2, values, clock_slew, data_slew)
                entries.append((f"{test}_rising {edge}_constraint",
                                f"clock {clock_slew * 1e9:.4f} ns, data {data_slew * 1e9:.4f} ns",
                                ", ".join(group), value))
                for side in constraint_sides(test, value):
                    specs.append(bench.capture_point(test, edge, clock_slew, data_slew, side, input_deck.LOAD))
        outcomes = bench.capture(f"{cell}.gate.constraints.{arcs.node(pin)}", specs)
        checks += constraint_checks(entries, outcomes)
    seconds = time.monotonic() - started
    spent = {key: ngspice.TOTALS[key] - before[key] for key in before}
    workers = ngspice.workers()
    note = (f"The {' and '.join(tests)} rows of {cell} ran on the input deck {input_deck.deck_name(variant)} of "
            f"{', '.join(group[0] for group in groups)}: {spent['points']} transients in {spent['runs']} ngspice "
            f"runs, {seconds:.0f} s on {workers} {'worker' if workers == 1 else 'workers'}, {spent['retries']} "
            f"points again at half the step{ngspice.reused(spent)}. Each written value is run {CONSTRAINT_GATE * 1e12:g} ps on its safe "
            f"side, where the register must capture, and {CONSTRAINT_GATE * 1e12:g} ps on the other, where it must "
            f"not.\n")
    return checks, format_constraint_gate(checks, f"{cell} setup and hold") + "\n" + note


# the macro's pulse widths and period

@dataclass
class ClockCheck:
    """A written pulse width or period at an unseen slew, run at its bound on the safe side and on the other.

    floor is what the value may never go below: the clock's full ramp for a width, the sum of the written
    widths for the period. Where the floor lies within the bound, the other side is not run.
    """

    figure: str
    slew: float
    table: float
    floor: float
    safe: list | None
    unsafe: list | None

    @staticmethod
    def works(verdicts: list | None) -> bool | None:
        return None if verdicts is None else all(verdict.passed for verdict in verdicts)

    @property
    def passed(self) -> bool:
        return pulse.probe_verdict(self.table, self.floor, self.works(self.safe), self.works(self.unsafe))


def clock_slews(index: list[float]) -> list[float]:
    """Unseen clock slews of a width or period table: one third across its first interval and its last."""
    if len(index) < 3:
        raise GateError(f"a clock table of {len(index)} slews has no interval besides its last")
    return [third(index, 0), third(index, len(index) - 2)]


def _side_text(verdicts: list | None) -> str:
    if verdicts is None:
        return "not run"
    failing = [verdict.text() for verdict in verdicts if not verdict.passed]
    return "works" if not failing else "fails: " + "; ".join(failing)


def format_clock_gate(checks: list[ClockCheck], title: str) -> str:
    lines = [f"## {title}", "",
             "| figure | clock slew | table | floor | safe side | run | other side | run | result |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for item in checks:
        limit = pulse.bound(item.table)
        lines.append(f"| {item.figure} | {item.slew * 1e9:.4f} ns | {item.table * 1e9:.4f} ns | "
                     f"{item.floor * 1e9:.4f} ns | {(item.table + limit) * 1e9:.4f} ns | {_side_text(item.safe)} | "
                     f"{(item.table - limit) * 1e9:.4f} ns | {_side_text(item.unsafe)} | "
                     f"{'pass' if item.passed else 'MISS'} |")
    return "\n".join(lines) + "\n"


def macro_clock_gate(corner: arcs.Corner, library_path: Path, netlist_folder: Path, variant: str = "hd"
                     ) -> tuple[list[ClockCheck], str]:
    """Every written pulse width and period of the macro at its unseen slews, on the whole slice.

    Each value is run at its bound on the safe side, where the pattern must work, and on the other side,
    where it must not; a period works only where all three splits of the written widths work.
    """
    from ugram import macro_clock

    library = liberty.read_library(library_path)
    cell = macro.slice_name(variant)
    period_index, period_values, widths = clock_tables(library, cell, macro_cell.CLOCK)
    indices = [period_index] + [index for index, _ in widths.values()]

    def written(slew: float) -> tuple[float, float]:
        return tuple(table.interpolate(widths[quantity][0], [], widths[quantity][1], slew)
                     for quantity in macro_clock.QUANTITIES)

    netlist = macro.write_netlist(corner.kit, Path(netlist_folder) / f"{cell}.sp", variant)
    bench = macro_clock.slice_clock(corner, netlist, library_path, variant)

    # every run of the gate
    entries = []
    runs: list[tuple[float, macro.Clock]] = []
    for quantity, (index, values) in widths.items():
        for slew in clock_slews(index):
            unseen(slew, *indices)
            value = table.interpolate(index, [], values, slew)
            floor = pulse.full_ramp(corner, slew)
            sides = []
            for width in pulse.probe_runs(value, floor):
                sides.append(list(range(len(runs), len(runs) + 1)))
                runs.append((slew, macro_clock.width_clock(quantity, width)))
            entries.append((f"min_pulse_width {quantity}", slew, value, floor, sides))
    for slew in clock_slews(period_index):
        unseen(slew, *indices)
        value = table.interpolate(period_index, [], period_values, slew)
        pair = written(slew)
        sides = []
        for period in pulse.probe_runs(value, sum(pair)):
            sides.append(list(range(len(runs), len(runs) + len(pulse.SPLITS))))
            runs += [(slew, macro_clock.period_clock(split, period, pair)) for split in pulse.SPLITS]
        entries.append(("minimum_period", slew, value, sum(pair), sides))

    before = dict(ngspice.TOTALS)
    started = time.monotonic()
    verdicts = bench.run(f"{cell}.gate.clock", runs)
    seconds_spent = time.monotonic() - started
    spent = {key: ngspice.TOTALS[key] - before[key] for key in before}
    checks = []
    for figure, slew, value, floor, sides in entries:
        found = [[verdicts[k] for k in side] for side in sides] + [None, None]
        checks.append(ClockCheck(figure, slew, value, floor, found[0], found[1]))
    workers = ngspice.workers()
    note = (f"The pulse-width and period rows of {cell} ran on the whole slice at a {bench.step * 1e12:g} ps step "
            f"over the pattern {macro.describe(list(bench.operations))}: {spent['points']} transients in "
            f"{spent['runs']} ngspice runs, {seconds_spent:.0f} s on {workers} "
            f"{'worker' if workers == 1 else 'workers'}, {spent['retries']} points again at half the step{ngspice.reused(spent)}. "
            f"Each value is run 5% or 2 ps on its safe side, where the pattern must work, and as far on the other "
            f"side, where it must not; where the floor (the clock's full ramp, or for the period the sum of the "
            f"written widths) lies within the bound, only the safe side is run.\n")
    return checks, format_clock_gate(checks, f"{cell} pulse widths and period") + "\n" + note
