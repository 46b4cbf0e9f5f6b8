"""CLK to DOUT on the whole slice, held against the output deck and against the sum of the cell tables."""

from __future__ import annotations

import math
from collections.abc import Callable, Sequence
from dataclasses import dataclass, field
from pathlib import Path

from liberty.types import EscapedString

from ugram import arcs, liberty, macro, ngspice, table
from ugram.kit import Kit

DECK = "slice_clock_to_output.sp.j2"

# the slice runs that check table values to 1 ps take this step
SLICE_STEP = 8e-12

# Every read is in row 0, as the output deck's read of address 0 is, so that the row decode on CLKI
# stays where the deck's ties hold it. DOUT rises at the second read and falls at the third. Note that
# the ADDR[2] register moves back to 0 at the rising measured edge.
READS = (macro.Operation(0, False, 0), macro.Operation(4, False, 1), macro.Operation(0, False, 0))

# .ic data: these addresses hold 1 and every other address holds 0
STORED_ONES = frozenset({4})

# The operating point is found with CLK high, so every bit line starts precharged. The first low phase
# only lets the registers take the first read's inputs, and a read that leaves its bit lines high
# (a read of 1) needs no long phases either.
START_HIGH = 2e-9
SHORT = macro.Clock(high=2e-9, low=2e-9)

# clkbuf_4 and dfxtp_1 ahead of the driver, after the clock ramp; arcs.settle_time covers the driver
CHAIN_SETTLE = 1e-9

# cross-check bound on cell_rise and cell_fall; the transitions are reported
AGREEMENT = 1e-12
DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")
QUANTITIES = DELAYS + TRANSITIONS

# cross-check points as (slew, load) indices into the kit's 7 slews and the loads of its ebufn_2 Z tables
CHECK_INDICES = ((0, 0), (3, 3), (6, 6))

# sum check bound, as a share of the slice's own CLK to DOUT
SUM_AGREEMENT = 0.10

# slice nets whose loads the sum takes
CLOCK_NET = "clki"
REGISTER_NET = "dout_q"

STAGES = ("buffer", "register", "driver")

SLICE_MEASURES = [f"{edge}_{name}" for edge in arcs.EDGES
                  for name in ("before", "transition", "clki_transition", "q_transition", *STAGES)]
SLICE_MEASURES += ["cell_rise", "cell_fall", "settled"]


class CrossCheckError(Exception):
    pass


# the slice run

def measured_edges(reads: Sequence[macro.Operation]) -> dict[str, int]:
    """The rising clock edge at which DOUT rises, and the later one at which it falls.

    Edge n+1 puts read n on DOUT, so DOUT moves at edge n+1 where read n differs from read n-1.
    """
    if any(operation.write for operation in reads):
        raise CrossCheckError("the clock-to-output run holds reads only")
    edges: dict[str, int] = {}
    for number in range(1, len(reads)):
        previous, data = reads[number - 1].data, reads[number].data
        if data != previous:
            edge = "rise" if data else "fall"
            if edge in edges:
                raise CrossCheckError(f"DOUT {edge}s twice in the reads {_addresses(reads)}")
            edges[edge] = number + 1
    if set(edges) != set(arcs.EDGES) or edges["rise"] > edges["fall"]:
        raise CrossCheckError(f"the reads {_addresses(reads)} must make DOUT rise once and then fall once")
    if edges["fall"] != len(reads):
        raise CrossCheckError(f"DOUT must fall at the last read of {_addresses(reads)}, so that the run ends there")
    return edges


def _is_time(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def _point_text(slew: float, load: float) -> str:
    return f"clock slew {slew * 1e9:.4g} ns, load {load * 1e15:.4g} fF"


def _addresses(reads: Sequence[macro.Operation]) -> str:
    return ", ".join(f"{operation.address} ({operation.data})" for operation in reads)


def stored(address: int) -> int:
    return int(address in STORED_ONES)


def check_reads(reads: Sequence[macro.Operation]) -> None:
    for number, operation in enumerate(reads):
        if not 0 <= operation.address < macro.ADDRESSES:
            raise CrossCheckError(f"read {number}: address {operation.address} is outside the slice")
        if operation.data != stored(operation.address):
            raise CrossCheckError(f"read {number} expects {operation.data} at address {operation.address}, "
                                  f"which holds {stored(operation.address)}")


def phases(reads: Sequence[macro.Operation], clock: macro.Clock) -> list[tuple[float, float]]:
    """High and low phase before each rising edge, both at the rails between the ramps.

    The phases before edge n+1 belong to read n. A read of a stored 0 discharges its bit line through one
    access device, so it gets the clock's full phases, and every other phase is short.
    """
    found = [(START_HIGH, SHORT.low)]
    for operation in reads:
        found.append((clock.high, clock.low) if operation.data == 0 else (SHORT.high, SHORT.low))
    return found


def input_levels(operation: macro.Operation) -> dict[str, int]:
    levels = {f"addr{bit}": operation.address >> bit & 1 for bit in range(4)}
    levels.update(din=0, we=0, oe_b=0)
    return levels


def driven_inputs(reads: Sequence[macro.Operation]) -> list[str]:
    """Inputs that change during the run; every other input is a DC source."""
    first = input_levels(reads[0])
    return [name for name in first if any(input_levels(operation)[name] != first[name] for operation in reads)]


def slice_point(corner: arcs.Corner, clock_slew: float, load: float, reads: Sequence[macro.Operation] = READS,
                clock: macro.Clock = macro.MEASURING, step: float = SLICE_STEP) -> dict:
    """Sources and measure times of one (clock slew, DOUT load) point.

    CLK starts high. The two measured rising edges take the clock slew under test, and every other clock
    edge takes arcs.SETTING_SLEW. The inputs of read n move half way through the high phase after the
    edge that captured read n-1.
    """
    for name, value in (("clock slew", clock_slew), ("load", load), ("step", step)):
        if not _is_time(value):
            raise CrossCheckError(f"a slice point needs a finite positive {name}, not {value!r}")
    check_reads(reads)
    edges = measured_edges(reads)
    measured = set(edges.values())

    events = []
    starts, ends = [], []
    time = 0.0
    for edge, (high, low) in enumerate(phases(reads, clock)):
        time += high
        fall_ramp = corner.ramp(arcs.SETTING_SLEW, "fall")
        events.append((time + fall_ramp / 2, "fall", arcs.SETTING_SLEW))
        time += fall_ramp + low
        slew = clock_slew if edge in measured else arcs.SETTING_SLEW
        ramp = corner.ramp(slew, "rise")
        starts.append(time)
        events.append((time + ramp / 2, "rise", slew))
        time += ramp
        ends.append(time)

    changes: dict[str, list[tuple[float, int]]] = {name: [] for name in driven_inputs(reads)}
    for number in range(1, len(reads)):
        high = phases(reads, clock)[number][0]
        moment = ends[number - 1] + high / 2
        for name in changes:
            changes[name].append((moment, input_levels(reads[number])[name]))
    first = input_levels(reads[0])
    pwl = [("clk", arcs.pwl(corner, 1, events, clock_slew))]
    pwl += [(name, macro.digital_pwl(first[name], listed, corner.vdd)) for name, listed in changes.items()]

    settle = CHAIN_SETTLE + arcs.settle_time(corner, clock_slew, load)
    return {
        "slew": clock_slew,
        "load": load,
        "pwl": pwl,
        "t_rise": starts[edges["rise"]],
        "t_fall": starts[edges["fall"]],
        "tstop": ends[-1] + settle,
        "tmax": step,
    }


def slice_context(corner: arcs.Corner, netlist_path: Path, reads: Sequence[macro.Operation] = READS,
                  variant: str = "hd") -> dict:
    first = input_levels(reads[0])
    driven = driven_inputs(reads)
    cells = []
    for address in range(macro.ADDRESSES):
        level = stored(address)
        cells += [(macro.cell_node(address, "q"), level * corner.vdd),
                  (macro.cell_node(address, "qb"), (1 - level) * corner.vdd)]
    edges = []
    for edge in arcs.EDGES:
        lower, upper = corner.threshold(f"slew_lower_threshold_pct_{edge}"), corner.threshold(f"slew_upper_threshold_pct_{edge}")
        edges.append({
            "name": edge,
            "input_threshold": corner.threshold(f"input_threshold_pct_{edge}"),
            "output_threshold": corner.threshold(f"output_threshold_pct_{edge}"),
            "slew_first": lower if edge == "rise" else upper,
            "slew_second": upper if edge == "rise" else lower,
        })
    return {
        "slice": macro.slice_name(variant),
        "header": corner.header_text,
        "netlist": str(Path(netlist_path).resolve()),
        "temp": corner.temp,
        "vdd": corner.vdd,
        "connections": "clk addr0 addr1 addr2 addr3 din we oe_b dout vpwr vgnd",
        "levels": [(name, level * corner.vdd) for name, level in first.items() if name not in driven],
        "driven": [(name, first[name] * corner.vdd) for name in driven],
        "cells": cells,
        "edges": edges,
        "clock_threshold": corner.threshold("input_threshold_pct_rise"),
        "clki_output_threshold": corner.threshold("output_threshold_pct_rise"),
        "clki_slew_first": corner.threshold("slew_lower_threshold_pct_rise"),
        "clki_slew_second": corner.threshold("slew_upper_threshold_pct_rise"),
    }


def check_run(corner: arcs.Corner, point: dict, values: dict[str, float],
              reads: Sequence[macro.Operation] = READS) -> None:
    """DOUT must sit at the rail of the read before each measured edge and at the last read's rail at the end.

    A wrong read leaves DOUT at the other rail, and the delays of such a run would belong to some other edge.
    """
    where = f"slice CLK to DOUT at {_point_text(point['slew'], point['load'])}"
    expected = [("rise_before", 0.0, "before the rising edge"), ("fall_before", corner.vdd, "before the falling edge"),
                ("settled", corner.vdd * reads[-1].data, "at the end of the run")]
    for name, level, when in expected:
        if name not in values:
            raise CrossCheckError(f"{where}: the run gave no {name}")
        value = values[name]
        if not isinstance(value, float) or not math.isfinite(value):
            raise CrossCheckError(f"{where}: {name} is {value!r}, not a finite number")
        if abs(value - level) > arcs.SETTLED * corner.vdd:
            raise CrossCheckError(f"{where}: DOUT at {value:.4f} V instead of {level:.2f} V {when}, so a read "
                                  f"of {_addresses(reads)} went wrong or the run is too short")
    for name in SLICE_MEASURES:
        if name.endswith("_before") or name == "settled":
            continue
        if not _is_time(values.get(name)):
            raise CrossCheckError(f"{where}: {name} is {values.get(name)!r}, not a positive time")


def slice_clock_to_output(corner: arcs.Corner, netlist_path: Path, points: Sequence[tuple[float, float]],
                          step: float = SLICE_STEP, name: str = "slice.clock_to_output",
                          reads: Sequence[macro.Operation] = READS, clock: macro.Clock = macro.MEASURING,
                          variant: str = "hd", runs: Path | None = None) -> list[dict[str, float]]:
    """CLK to DOUT[0] of the slice netlist at each (clock slew, load) point, all in one ngspice job.

    Each entry holds cell_rise, cell_fall, rise_transition and fall_transition, and for the sum check the
    CLKI and Q transitions and the three stage delays of each edge. Transitions are divided by the derate.
    """
    if not points:
        raise CrossCheckError("the slice run needs at least one point")
    specs = [slice_point(corner, slew, load, reads, clock, step) for slew, load in points]
    job = ngspice.Job(name, DECK, slice_context(corner, netlist_path, reads, variant), specs, SLICE_MEASURES)
    results = ngspice.run(job, worker_count=1, runs=runs)
    found = []
    for spec, values in zip(specs, results):
        check_run(corner, spec, values, reads)
        entry = dict(values)
        for key in [key for key in entry if key.endswith("transition")]:
            entry[key] = entry[key] / corner.derate
        found.append(entry)
    return found


# the cross-check against the output deck

def check_points(corner: arcs.Corner) -> list[tuple[float, float]]:
    """The fixed (clock slew, load) points: a fast clock with the smallest load, the middle, the slowest clock
    with the largest load, from the kit's slews and the loads of its ebufn_2 Z tables."""
    slews, loads = corner.kit.table_index(corner.liberty_corner, corner.kit.full_name("ebufn_2"), "Z")
    seconds = liberty.time_scale(corner.liberty["time_unit"])
    farads = liberty.capacitance_scale(corner.liberty["capacitive_load_unit"])
    return [(slews[i] * seconds, loads[j] * farads) for i, j in CHECK_INDICES]


@dataclass
class Agreement:
    slew: float
    load: float
    quantity: str
    slice: float
    deck: float
    bound: float | None

    @property
    def difference(self) -> float:
        return self.deck - self.slice

    @property
    def passed(self) -> bool:
        return self.bound is None or abs(self.difference) <= self.bound


@dataclass
class CrossCheck:
    rows: list[Agreement] = field(default_factory=list)

    @property
    def points(self) -> list[tuple[float, float, bool]]:
        """Each point with its result: it passes when both of its delays agree."""
        found: dict[tuple[float, float], bool] = {}
        for row in self.rows:
            key = (row.slew, row.load)
            found[key] = found.get(key, True) and row.passed
        return [(slew, load, passed) for (slew, load), passed in found.items()]

    @property
    def misses(self) -> list[Agreement]:
        return [row for row in self.rows if not row.passed]

    @property
    def passed(self) -> bool:
        return bool(self.rows) and not self.misses

    def markdown(self) -> str:
        lines = ["| clock slew | load | figure | slice | output deck | difference | bound | result |",
                 "| --- | --- | --- | --- | --- | --- | --- | --- |"]
        for row in self.rows:
            bound = f"{row.bound * 1e12:.1f} ps" if row.bound is not None else "reported"
            result = "reported" if row.bound is None else ("pass" if row.passed else "MISS")
            lines.append(f"| {row.slew * 1e9:.4g} ns | {row.load * 1e15:.3g} fF | {row.quantity} | "
                         f"{row.slice * 1e12:.2f} ps | {row.deck * 1e12:.2f} ps | {row.difference * 1e12:+.2f} ps | "
                         f"{bound} | {result} |")
        return "\n".join(lines) + "\n"


def _value(values: Sequence[dict], number: int, quantity: str, side: str, point: tuple[float, float]) -> float:
    where = f"{side} at {_point_text(*point)}"
    if number >= len(values) or not isinstance(values[number], dict):
        raise CrossCheckError(f"{where}: no values for this point")
    if quantity not in values[number]:
        raise CrossCheckError(f"{where}: no {quantity}")
    value = values[number][quantity]
    if not _is_time(value):
        raise CrossCheckError(f"{where}: {quantity} is {value!r}, not a positive time in seconds")
    return float(value)


def compare_values(points: Sequence[tuple[float, float]], slice_values: Sequence[dict],
                   deck_values: Sequence[dict]) -> CrossCheck:
    """cell_rise and cell_fall of the slice and the output deck at each point, within AGREEMENT."""
    if not points:
        raise CrossCheckError("the cross-check needs at least one point")
    for side, values in (("slice", slice_values), ("output deck", deck_values)):
        if len(values) != len(points):
            raise CrossCheckError(f"{side}: {len(values)} entries for {len(points)} points")
    check = CrossCheck()
    for number, point in enumerate(points):
        for quantity in QUANTITIES:
            check.rows.append(Agreement(
                point[0], point[1], quantity,
                _value(slice_values, number, quantity, "slice", point),
                _value(deck_values, number, quantity, "output deck", point),
                AGREEMENT if quantity in DELAYS else None))
    return check


def require_agreement(check: CrossCheck) -> None:
    """Stops the writing of the macro tables unless the output deck agrees with the slice at every point."""
    if not check.rows:
        raise CrossCheckError("the CLK to DOUT cross-check has no rows, so it did not run")
    if check.misses:
        shown = "; ".join(f"{row.quantity} at {_point_text(row.slew, row.load)}: "
                          f"slice {row.slice * 1e12:.2f} ps, output deck {row.deck * 1e12:.2f} ps"
                          for row in check.misses)
        raise CrossCheckError(f"the output deck misses the slice's CLK to DOUT by more than "
                              f"{AGREEMENT * 1e12:g} ps, so no macro table is written: {shown}")


def cross_check(corner: arcs.Corner, netlist_path: Path,
                deck_values: Callable[[list[tuple[float, float]]], list[dict]],
                points: Sequence[tuple[float, float]] | None = None, step: float = SLICE_STEP,
                runs: Path | None = None) -> tuple[CrossCheck, list[dict[str, float]]]:
    """The slice and the output deck at the fixed points; returns the comparison and the slice's values."""
    chosen = list(points) if points is not None else check_points(corner)
    slice_values = slice_clock_to_output(corner, netlist_path, chosen, step=step, runs=runs)
    return compare_values(chosen, slice_values, deck_values(list(chosen))), slice_values


# the sum of the cell tables

def _text(value) -> str:
    return value.value if isinstance(value, EscapedString) else str(value)


def _group(groups, name: str, what: str, where: str):
    found = [group for group in groups if group.args and _text(group.args[0]) == name]
    if len(found) != 1:
        raise CrossCheckError(f"{where}: {len(found)} {what} groups named {name}")
    return found[0]


def _pin(library, cell: str, pin: str):
    where = f"library {_text(library.args[0]) if library.args else ''}"
    cell_group = _group(library.get_groups("cell"), cell, "cell", where)
    return _group(cell_group.get_groups("pin"), pin, "pin", f"{where} cell {cell}"), f"{where} cell {cell} pin {pin}"


def pin_direction(library, cell: str, pin: str) -> str:
    group, where = _pin(library, cell, pin)
    direction = group.get("direction")
    if direction is None:
        raise CrossCheckError(f"{where} has no direction")
    return _text(direction)


def pin_capacitance(library, cell: str, pin: str, edge: str) -> float:
    """Written rise or fall capacitance of one pin, in farads."""
    group, where = _pin(library, cell, pin)
    value = group.get(f"{edge}_capacitance")
    if value is None:
        raise CrossCheckError(f"{where} has no {edge}_capacitance")
    try:
        number = float(_text(value))
    except ValueError as error:
        raise CrossCheckError(f"{where}: {edge}_capacitance {value!r} is not a number") from error
    if not math.isfinite(number) or number <= 0:
        raise CrossCheckError(f"{where}: {edge}_capacitance {number} is not positive")
    _, farads = liberty.library_scales(library)
    return number * farads


def net_capacitance(library, kit: Kit, net: str, edge: str,
                    instances: Sequence[macro.Instance] | None = None) -> float:
    """Sum of the written capacitances of every kit cell input on a slice net, for a rising or falling net.

    The driver's own output pin is not counted, as Liberty's total_output_net_capacitance leaves it out.
    """
    if edge not in arcs.EDGES:
        raise CrossCheckError(f"unknown edge {edge!r}")
    total = 0.0
    loads = 0
    for instance in instances if instances is not None else macro.periphery():
        for pin, connected in instance.pins.items():
            if connected != net:
                continue
            cell = kit.full_name(instance.cell)
            direction = pin_direction(library, cell, pin)
            if direction == "output":
                continue
            if direction != "input":
                raise CrossCheckError(f"{instance.name} ({cell}) pin {pin} on net {net} has direction {direction}")
            total += pin_capacitance(library, cell, pin, edge)
            loads += 1
    if not loads:
        raise CrossCheckError(f"no cell input lies on net {net}")
    return total


@dataclass
class Stage:
    arc: str
    slew: float
    load: float
    table: float
    slice: float


@dataclass
class SumEdge:
    edge: str
    slice: float
    stages: list[Stage]

    @property
    def total(self) -> float:
        return sum(stage.table for stage in self.stages)

    @property
    def error(self) -> float:
        """The sum's departure from the slice, as a share of the slice's value."""
        return (self.total - self.slice) / self.slice

    @property
    def passed(self) -> bool:
        return abs(self.error) <= SUM_AGREEMENT


@dataclass
class SumCheck:
    slew: float
    load: float
    edges: list[SumEdge]

    @property
    def passed(self) -> bool:
        return bool(self.edges) and all(edge.passed for edge in self.edges)

    def markdown(self) -> str:
        lines = [f"CLK to DOUT at clock slew {self.slew * 1e9:.4g} ns and load {self.load * 1e15:.3g} fF, against "
                 "the sum of the cell tables. CLK rises at both edges, so clkbuf_4 A to X is its cell_rise. "
                 "dfxtp_1 CLK to Q and ebufn_2 A to Z take the edge of DOUT.", "",
                 "| DOUT edge | stage | input slew | load | table | slice |",
                 "| --- | --- | --- | --- | --- | --- |"]
        for edge in self.edges:
            for stage in edge.stages:
                lines.append(f"| {edge.edge} | {stage.arc} | {stage.slew * 1e12:.1f} ps | {stage.load * 1e15:.3g} fF | "
                             f"{stage.table * 1e12:.2f} ps | {stage.slice * 1e12:.2f} ps |")
            lines.append(f"| {edge.edge} | sum against CLK to DOUT | | | {edge.total * 1e12:.2f} ps | "
                         f"{edge.slice * 1e12:.2f} ps ({edge.error * 100:+.2f}%, "
                         f"{'pass' if edge.passed else 'MISS'}) |")
        return "\n".join(lines) + "\n"


def _lookup(library, cell: str, pin: str, related: str, timing_type: str, quantity: str,
            slew: float, load: float) -> float:
    seconds, farads = liberty.library_scales(library)
    index_1, index_2, values = liberty.read_table(library, cell, pin, related, timing_type, quantity)
    return table.interpolate(index_1, index_2, values, slew / seconds, load / farads) * seconds


def _positive(values: dict, name: str) -> float:
    value = values.get(name)
    if not _is_time(value):
        raise CrossCheckError(f"the slice's values give {name} as {value!r}, not a positive time")
    return float(value)


def sum_check(library, kit: Kit, point: tuple[float, float], values: dict) -> SumCheck:
    """CLK to DOUT of one slice run against clkbuf_4, dfxtp_1 and ebufn_2 from the library's tables.

    The slews are those that the slice run showed on CLKI and Q, and the loads are the written pin
    capacitances on CLKI and Q, and the DOUT load itself.
    """
    clock_slew, load = point
    buffer, register, driver = (kit.full_name(cell) for cell in ("clkbuf_4", "dfxtp_1", "ebufn_2"))
    clock_load = net_capacitance(library, kit, CLOCK_NET, "rise")
    edges = []
    for edge in arcs.EDGES:
        clki_slew = _positive(values, f"{edge}_clki_transition")
        q_slew = _positive(values, f"{edge}_q_transition")
        q_load = net_capacitance(library, kit, REGISTER_NET, edge)
        stages = [
            Stage("clkbuf_4 A to X cell_rise", clock_slew, clock_load,
                  _lookup(library, buffer, "X", "A", "combinational", "cell_rise", clock_slew, clock_load),
                  _positive(values, f"{edge}_buffer")),
            Stage(f"dfxtp_1 CLK to Q cell_{edge}", clki_slew, q_load,
                  _lookup(library, register, "Q", "CLK", "rising_edge", f"cell_{edge}", clki_slew, q_load),
                  _positive(values, f"{edge}_register")),
            Stage(f"ebufn_2 A to Z cell_{edge}", q_slew, load,
                  _lookup(library, driver, "Z", "A", "combinational", f"cell_{edge}", q_slew, load),
                  _positive(values, f"{edge}_driver")),
        ]
        edges.append(SumEdge(edge, _positive(values, f"cell_{edge}"), stages))
    return SumCheck(clock_slew, load, edges)


def require_sum(check: SumCheck) -> None:
    """Stops the writing of the macro tables unless each DOUT edge lies within SUM_AGREEMENT of the sum."""
    if not check.edges:
        raise CrossCheckError("the CLK to DOUT sum check has no edges, so it did not run")
    misses = [edge for edge in check.edges if not edge.passed]
    if misses:
        shown = "; ".join(f"{edge.edge}: slice {edge.slice * 1e12:.2f} ps, sum {edge.total * 1e12:.2f} ps "
                          f"({edge.error * 100:+.2f}%)" for edge in misses)
        raise CrossCheckError(f"the slice's CLK to DOUT at {_point_text(check.slew, check.load)} is more than "
                              f"{SUM_AGREEMENT * 100:g}% from the sum of the cell tables: {shown}")
