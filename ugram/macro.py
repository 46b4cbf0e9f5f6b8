"""The bit slice ugram_sram16x1: its netlist, its march and the Verilog model's cycle."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ugram.kit import Kit, KitError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
CELLS = "sram_cells.sp"

ROWS = 4
COLUMNS = 4
ADDRESSES = ROWS * COLUMNS

# the slice's pins in the order of its subcircuit
PORTS = ("CLK", "ADDR[0]", "ADDR[1]", "ADDR[2]", "ADDR[3]", "DIN[0]", "WE", "OE_B", "DOUT[0]", "VPWR", "VGND")

# kit cells of the periphery, by role
KIT_CELLS = ("dfxtp_1", "clkbuf_4", "clkinv_8", "clkbuf_8", "nor3_1", "nand2_1", "inv_1", "mux2_1", "ebufn_2")

# the project's subcircuits and their devices' widths and lengths in um
PROJECT_SUBCKTS = ("ugram_sram_cell", "ugram_precharge", "ugram_write_driver")

BIT_LINE_CAPACITANCE = 1e-12

SUPPLIES = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


class MacroError(Exception):
    pass


def slice_name(variant: str) -> str:
    return f"ugram_sram16x1_{variant}"


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]


def periphery() -> list[Instance]:
    """Every kit cell of the slice with its pins, by the cell's own pin names."""
    instances = [
        Instance("xclock_buffer", "clkbuf_4", {"A": "CLK", "X": "clki"}),
        Instance("xprecharge_clock", "clkinv_8", {"A": "clki", "Y": "pre_b"}),
    ]

    # input registers
    for bit in range(4):
        instances.append(Instance(f"xaddress_{bit}", "dfxtp_1", {"CLK": "clki", "D": f"ADDR[{bit}]", "Q": f"a{bit}_q"}))
        instances.append(Instance(f"xaddress_{bit}_b", "inv_1", {"A": f"a{bit}_q", "Y": f"a{bit}_b"}))
    instances.append(Instance("xdata", "dfxtp_1", {"CLK": "clki", "D": "DIN[0]", "Q": "din_q"}))
    instances.append(Instance("xdata_b", "inv_1", {"A": "din_q", "Y": "din_b"}))
    instances.append(Instance("xwrite_enable", "dfxtp_1", {"CLK": "clki", "D": "WE", "Q": "we_q"}))

    # row decode: row r sees three lows only while it is addressed and CLK is low
    for row in range(ROWS):
        high, low = _select(row >> 1 & 1, 1), _select(row & 1, 0)
        instances.append(Instance(f"xrow_{row}", "nor3_1", {"A": high, "B": low, "C": "clki", "Y": f"row_{row}"}))
        instances.append(Instance(f"xword_line_{row}", "clkbuf_8", {"A": f"row_{row}", "X": f"wl_{row}"}))

    # column write enables, open only while CLK is low in a write
    instances.append(Instance("xwrite_clock", "nand2_1", {"A": "we_q", "B": "pre_b", "Y": "wclk_b"}))
    for column in range(COLUMNS):
        high, low = _select(column >> 1 & 1, 3), _select(column & 1, 2)
        instances.append(Instance(f"xwrite_enable_{column}", "nor3_1",
                                  {"A": high, "B": low, "C": "wclk_b", "Y": f"wen_{column}"}))

    # column select on the registered column bits, so that it holds until the DOUT register samples
    instances += [
        Instance("xcolumn_01", "mux2_1", {"A0": "bl_0", "A1": "bl_1", "S": "a2_q", "X": "column_01"}),
        Instance("xcolumn_23", "mux2_1", {"A0": "bl_2", "A1": "bl_3", "S": "a2_q", "X": "column_23"}),
        Instance("xcolumn", "mux2_1", {"A0": "column_01", "A1": "column_23", "S": "a3_q", "X": "selected"}),
    ]

    # output
    instances += [
        Instance("xdata_out", "dfxtp_1", {"CLK": "clki", "D": "selected", "Q": "dout_q"}),
        Instance("xdriver", "ebufn_2", {"A": "dout_q", "TE_B": "OE_B", "Z": "DOUT[0]"}),
    ]
    return instances


def _select(level: int, bit: int) -> str:
    """The address bit whose low level marks the given level of that bit."""
    return f"a{bit}_b" if level else f"a{bit}_q"


def array() -> list[str]:
    """Cells, precharge, write drivers and bit-line capacitors of every column."""
    lines = []
    for column in range(COLUMNS):
        bl, blb = f"bl_{column}", f"blb_{column}"
        lines.append(f"* column {column}")
        lines.append(f"xprecharge_{column} {bl} {blb} pre_b VPWR ugram_precharge")
        lines.append(f"xwrite_{column} {bl} {blb} wen_{column} din_q din_b VGND ugram_write_driver")
        for row in range(ROWS):
            lines.append(f"xcell_{row}_{column} {bl} {blb} wl_{row} VPWR VGND ugram_sram_cell")
        lines.append(f"c{bl} {bl} VGND {BIT_LINE_CAPACITANCE:g}")
        lines.append(f"c{blb} {blb} VGND {BIT_LINE_CAPACITANCE:g}")
    return lines


def cell_node(address: int, node: str) -> str:
    """Hierarchical name of a cell's internal node (q or qb) inside a slice instance xslice."""
    if not 0 <= address < ADDRESSES:
        raise MacroError(f"address {address} is outside 0 to {ADDRESSES - 1}")
    if node not in ("q", "qb"):
        raise MacroError(f"a cell has nodes q and qb, not {node}")
    row, column = address & 3, address >> 2
    return f"xslice.xcell_{row}_{column}.{node}"


def project_subckts(text: str) -> dict[str, str]:
    """The project's subcircuits by name, each from .subckt to .ends."""
    found: dict[str, str] = {}
    lines = text.splitlines()
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if words[:1] == [".subckt"]:
            if start is not None or len(words) < 2:
                raise MacroError(f"{CELLS}:{number + 1}: .subckt inside another or without a name")
            start = number
        elif words[:1] == [".ends"]:
            if start is None:
                raise MacroError(f"{CELLS}:{number + 1}: .ends without .subckt")
            name = lines[start].split()[1]
            found[name] = "\n".join(lines[start:number + 1])
            start = None
    if start is not None:
        raise MacroError(f"{CELLS}:{start + 1}: subcircuit {lines[start].split()[1]} has no .ends")
    missing = [name for name in PROJECT_SUBCKTS if name not in found]
    if missing:
        raise MacroError(f"{DECKS / CELLS} lacks the subcircuits {', '.join(missing)}")
    return found


_DEVICE = re.compile(r"^x\w+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s*(.*)$", re.I)
_DEFAULT = re.compile(r"(\w+)=(\S+)")


def check_bins(kit: Kit, subckts: dict[str, str]) -> None:
    """Every project device must fall into a bin of its model in the kit's models."""
    from ugram import handcalc

    models = handcalc.Models(kit)
    for name, text in subckts.items():
        # join continuation lines, so that sizes given on them are read too
        statements: list[str] = []
        for line in text.splitlines():
            if line.startswith("+") and statements:
                statements[-1] += " " + line[1:]
            else:
                statements.append(line)
        defaults = dict(_DEFAULT.findall(statements[0]))
        for statement in statements[1:]:
            if "sky130_fd_pr__" not in statement or statement.lstrip().startswith("*"):
                continue
            element = statement.split()[0].lower()
            match = _DEVICE.match(statement.strip())
            if not match:
                raise MacroError(f"{name}.{element}: a device line that ugram cannot read: {statement.strip()}")
            sizes = dict(_DEFAULT.findall(match.group(6)))
            parameters = {key.lower(): defaults.get(value.strip("{}"), value) for key, value in sizes.items()}
            device = handcalc.Device(f"{name}.{element}", *match.group(1, 2, 3, 4), match.group(5), parameters)
            try:
                models.transistor(device)
            except (KitError, handcalc.HandError) as error:
                raise MacroError(f"{name}: a device size lies outside the kit's model bins: {error}") from error


def netlist(kit: Kit, variant: str = "hd") -> str:
    """The self-contained slice: kit subcircuits, the project's subcircuits and the slice itself."""
    try:
        cells_text = (DECKS / CELLS).read_text()
    except OSError as error:
        raise MacroError(f"cannot read {DECKS / CELLS}: {error}") from error
    subckts = project_subckts(cells_text)
    check_bins(kit, subckts)

    lines = [f"* {slice_name(variant)}: one bit slice of the 16-word by 4-bit SRAM",
             f"* generated by ugram.macro from {kit.spice_netlist()} and decks/{CELLS}; not edited by hand", ""]
    body = [f".subckt {slice_name(variant)} {' '.join(PORTS)}"]
    used = []
    for instance in periphery():
        full = kit.full_name(instance.cell)
        try:
            ports = kit.subckt_ports(full)
        except KitError as error:
            raise MacroError(f"kit cell {full} of {instance.name}: {error}") from error
        expected = set(instance.pins) | set(SUPPLIES)
        if set(ports) != expected:
            raise MacroError(f"kit cell {full} has ports {' '.join(ports)}, but the slice connects "
                             f"{' '.join(sorted(expected))}")
        connections = [instance.pins.get(port, SUPPLIES.get(port)) for port in ports]
        body.append(f"{instance.name} {' '.join(connections)} {full}")
        if full not in used:
            used.append(full)
    body += array()
    body.append(f".ends {slice_name(variant)}")

    for full in used:
        lines.append(kit.subckt_text(full).rstrip("\n"))
        lines.append("")
    for name in PROJECT_SUBCKTS:
        lines.append(subckts[name])
        lines.append("")
    lines += body
    return "\n".join(lines) + "\n"


def write_netlist(kit: Kit, path: Path, variant: str = "hd") -> Path:
    text = netlist(kit, variant)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# the march

# addresses in this order change both the row and the column between neighbours
MARCH_ORDER = tuple(5 * k % ADDRESSES for k in range(ADDRESSES))


@dataclass(frozen=True)
class Operation:
    """One cycle's operation: a read, or a write of data. A read's data is the value it must return.

    Where oe_pulse is set, OE_B rises and falls again while the operation's word is on DOUT.
    """

    address: int
    write: bool
    data: int
    oe_pulse: bool = False


def start() -> list[Operation]:
    """Operations that move every input, DOUT and OE_B both ways within the first cycles.

    The first address takes a 1 and then a 0, so that DOUT rises and falls, and OE_B is
    toggled once with DOUT at each value. Writes and reads at the last address, at 5 and at
    10 then make DOUT rise and fall again with every address bit, DIN and WE at both levels
    on the edges where it moves. signoff replays its sequence from power-up to each edge
    that it measures, so these edges come early.
    """
    first, last = MARCH_ORDER[0], ADDRESSES - 1
    return [Operation(first, True, 1, oe_pulse=True), Operation(first, True, 0, oe_pulse=True),
            Operation(last, True, 1), Operation(first, False, 0), Operation(last, False, 1),
            Operation(5, True, 0), Operation(10, True, 1), Operation(5, False, 0), Operation(10, False, 1)]


def describe(operations: list[Operation]) -> str:
    """The operations in words, as W1@0 for a write of 1 to address 0 and R0@0 for a read of 0."""
    return ", ".join(f"{'W' if operation.write else 'R'}{operation.data}@{operation.address}"
                     for operation in operations)


def march() -> list[Operation]:
    """The functional march over all 16 addresses, after the start.

    The march writes 0 everywhere, reads 0 and writes 1 at each address, and reads 1 everywhere.
    """
    operations = start()
    operations += [Operation(address, True, 0) for address in MARCH_ORDER]
    for address in MARCH_ORDER:
        operations += [Operation(address, False, 0), Operation(address, True, 1)]
    operations += [Operation(address, False, 1) for address in MARCH_ORDER]
    check_operations(operations)
    return operations


def check_operations(operations: list[Operation]) -> None:
    """Each read must return what the last write to its address left there."""
    stored: dict[int, int] = {}
    for number, operation in enumerate(operations):
        if not 0 <= operation.address < ADDRESSES or operation.data not in (0, 1):
            raise MacroError(f"operation {number}: address {operation.address} or data {operation.data} is invalid")
        if operation.write:
            stored[operation.address] = operation.data
        elif stored.get(operation.address) != operation.data:
            raise MacroError(f"operation {number} reads {operation.data} at address {operation.address}, "
                             f"which holds {stored.get(operation.address, 'nothing written')}")


# the march on the slice

@dataclass(frozen=True)
class Clock:
    high: float
    low: float

    @property
    def period(self) -> float:
        return self.high + self.low


# a clock well above the expected limits of about 3 ns high and 9 ns low, for the march judged on its reads
RELAXED = Clock(high=6e-9, low=12e-9)

# The march that measures a read in place has a high phase long enough for the precharge to bring a
# bit line back from 0 V, so that the read starts from full bit lines, as the bit-cell bench does.
MEASURING = Clock(high=10e-9, low=12e-9)

# the first read of a stored 0, whose read time and disturb the march measures in place
MEASURED_READ = len(start()) + ADDRESSES

STIMULUS_EDGE = 0.1e-9

# DOUT is judged this long before the clock begins to rise
JUDGE_MARGIN = 0.3e-9

# OE_B rises this long into the low phase and stays high for OE_WIDTH
OE_DELAY = 1e-9
OE_WIDTH = 2e-9

# the march is judged on read values only, so it takes the largest step of any slice run
MARCH_STEP = 50e-12


def digital_pwl(initial: int, changes: list[tuple[float, int]], vdd: float) -> str:
    """PWL text of a logic signal that ramps over STIMULUS_EDGE from each change time."""
    from ugram.ngspice import number

    if initial not in (0, 1):
        raise MacroError(f"a logic level is 0 or 1, not {initial!r}")
    level = initial
    pairs = [(0.0, level * vdd)]
    last = 0.0
    for time, value in changes:
        if value not in (0, 1):
            raise MacroError(f"a logic level is 0 or 1, not {value!r}")
        if not math.isfinite(time) or time <= last:
            raise MacroError(f"a change at {time:.6g} s does not follow the one at {last:.6g} s")
        if value != level:
            pairs += [(time, level * vdd), (time + STIMULUS_EDGE, value * vdd)]
            level = value
        last = time + STIMULUS_EDGE
    return " ".join(f"{number(t)} {number(v)}" for t, v in pairs)


def edge_time(clock: Clock, edge: int) -> float:
    """Time at which rising edge `edge` of CLK begins; the clock starts high for a full precharge."""
    return (edge + 1) * clock.period


def march_stimulus(operations: list[Operation], clock: Clock, vdd: float) -> dict[str, str]:
    """PWL text of every input of the slice for a list of operations, the first captured at edge 0."""
    changes: dict[str, list[tuple[float, int]]] = {name: [] for name in
                                                   ("addr0", "addr1", "addr2", "addr3", "din", "we", "oe_b")}
    clock_changes = []
    for edge in range(len(operations) + 3):
        start = edge_time(clock, edge)
        clock_changes += [(start - clock.low, 0), (start, 1)]
    initial = {}
    for number, operation in enumerate(operations):
        levels = {f"addr{bit}": operation.address >> bit & 1 for bit in range(4)}
        levels.update(din=operation.data if operation.write else 0, we=int(operation.write))
        if number == 0:
            initial.update(levels)
        else:
            # inputs move half way through the high phase after the edge that captured the operation before
            moment = edge_time(clock, number - 1) + clock.high / 2
            for name, level in levels.items():
                changes[name].append((moment, level))
        if operation.oe_pulse:
            rise = edge_time(clock, number + 1) + clock.high + OE_DELAY
            changes["oe_b"] += [(rise, 1), (rise + OE_WIDTH, 0)]
    sources = {"clk": digital_pwl(1, clock_changes, vdd)}
    for name, listed in changes.items():
        sources[name] = digital_pwl(initial.get(name, 0), listed, vdd)
    return sources


def judge_time(clock: Clock, number: int) -> float:
    """The word of operation `number` is on DOUT after edge number+1 and is judged just before edge number+2."""
    return edge_time(clock, number + 2) - JUDGE_MARGIN


def judge(operations: list[Operation], levels: list[float], vdd: float) -> list[int]:
    """Numbers of the operations whose DOUT level lies on the wrong side of half the supply."""
    if len(levels) != len(operations):
        raise MacroError(f"{len(levels)} DOUT levels for {len(operations)} operations")
    wrong = []
    for number, (operation, level) in enumerate(zip(operations, levels)):
        if not isinstance(level, float) or not math.isfinite(level):
            raise MacroError(f"operation {number}: DOUT level {level!r} is not a finite number")
        if (level > vdd / 2) != bool(operation.data):
            wrong.append(number)
    return wrong


@dataclass
class MarchResult:
    dout: list[float]
    bit_lines: dict[tuple[str, int], float]
    wrong: list[int]
    in_place: dict[str, float] | None = None


IN_PLACE_MEASURES = ["read_time", "read_disturb"]


def in_place(operations: list[Operation], number: int, clock: Clock, vdd: float) -> tuple[list, list[str]]:
    """Probes and measures of the read time and read disturb of one read, in the slice itself.

    Read time runs from the word line's 50% point in the operation's low phase to 200 mV
    between the column's bit lines, and read disturb is the highest voltage of the cell's
    lower node in that phase.
    """
    if not 0 <= number < len(operations) or operations[number].write:
        raise MacroError(f"operation {number} is not a read of the march")
    address = operations[number].address
    row, column = address & 3, address >> 2
    start = edge_time(clock, number) + clock.high - STIMULUS_EDGE
    end = edge_time(clock, number + 1)
    q, qb = cell_node(address, "q"), cell_node(address, "qb")
    probes = [("separation", f"abs(v(xslice.bl_{column})-v(xslice.blb_{column}))"),
              ("low_node", f"min(v({q}),v({qb}))")]
    from ugram.ngspice import number as text

    measures = [
        f"meas tran read_time trig v(xslice.wl_{row}) val={text(vdd / 2)} rise=1 td={text(start)} "
        f"targ v(separation) val=0.2 rise=1 td={text(start)}",
        f"meas tran read_disturb max v(low_node) from={text(start)} to={text(end)}",
    ]
    return probes, measures


def bit_line_nodes() -> list[str]:
    return [f"xslice.{side}_{column}" for column in range(COLUMNS) for side in ("bl", "blb")]


def march_job(corner, netlist_path: Path, operations: list[Operation], clock: Clock = RELAXED,
              step: float = MARCH_STEP, name: str = "march", variant: str = "hd",
              measured_read: int | None = None):
    """The ngspice job of one slice transient over the operations, whose one point samples DOUT and the bit lines.

    Where measured_read names a read operation, its read time and read disturb are measured in place.
    """
    from ugram import ngspice

    check_operations(operations)
    probes, extra = in_place(operations, measured_read, clock, corner.vdd) if measured_read is not None else ([], [])
    dout = [(f"dout_{number}", judge_time(clock, number)) for number in range(len(operations))]
    lines = bit_line_nodes()
    samples = [(f"{line.split('.')[-1]}_{number}", line, edge_time(clock, number + 1))
               for number in range(len(operations)) for line in lines]
    point = {"dout": dout, "samples": samples, "tstop": edge_time(clock, len(operations) + 2) + clock.high,
             "tmax": step, "in_place": extra}
    kit_loads = corner.kit.table_index(corner.liberty_corner, corner.kit.full_name("ebufn_2"), "Z")[1]
    from ugram import liberty
    load = kit_loads[3] * liberty.capacitance_scale(corner.liberty["capacitive_load_unit"])
    context = {
        "slice": slice_name(variant),
        "operations": len(operations),
        "period": clock.period,
        "header": corner.header_text,
        "netlist": str(Path(netlist_path).resolve()),
        "temp": corner.temp,
        "vdd": corner.vdd,
        "connections": "clk addr0 addr1 addr2 addr3 din we oe_b dout vpwr vgnd",
        "sources": list(march_stimulus(operations, clock, corner.vdd).items()),
        "load": load,
        "cells": [cell_node(address, "q") for address in range(ADDRESSES)],
        "bit_lines": lines,
        "probes": probes,
        "saved": [],
    }
    measures = [key for key, _ in dout] + [key for key, _, _ in samples] + (IN_PLACE_MEASURES if extra else [])
    return ngspice.Job(name, "slice_march.sp.j2", context, [point], measures)


def run_march(corner, netlist_path: Path, operations: list[Operation], clock: Clock = RELAXED,
              step: float = MARCH_STEP, name: str = "march", variant: str = "hd",
              measured_read: int | None = None) -> MarchResult:
    """One slice transient over the operations, with DOUT and every bit line at each sampling edge."""
    from ugram import ngspice

    job = march_job(corner, netlist_path, operations, clock, step, name, variant, measured_read)
    values = ngspice.run(job, worker_count=1)[0]
    point = job.points[0]
    levels = [values[key] for key, _ in point["dout"]]
    bit_lines = {(key.rsplit("_", 1)[0], int(key.rsplit("_", 1)[1])): values[key] for key, _, _ in point["samples"]}
    found = {key: values[key] for key in IN_PLACE_MEASURES} if point["in_place"] else None
    return MarchResult(levels, bit_lines, judge(operations, levels, corner.vdd), found)


# the march at two steps, for make lib

FINE_STEP = 10e-12
BIT_LINE_AGREEMENT = 10e-3


@dataclass
class StepComparison:
    differing_reads: list[int]
    largest_bit_line: float
    where: tuple[str, int]

    @property
    def agrees(self) -> bool:
        return not self.differing_reads and self.largest_bit_line <= BIT_LINE_AGREEMENT


def compare_steps(operations: list[Operation], coarse: MarchResult, fine: MarchResult, vdd: float) -> StepComparison:
    """Reads that come out differently at the two steps, and the largest bit-line difference at a sampling edge."""
    if len(coarse.dout) != len(operations) or len(fine.dout) != len(operations):
        raise MacroError("the two marches do not cover the same operations")
    if set(coarse.bit_lines) != set(fine.bit_lines) or not coarse.bit_lines:
        raise MacroError("the two marches do not sample the same bit lines")
    differing = [number for number, (a, b) in enumerate(zip(coarse.dout, fine.dout)) if (a > vdd / 2) != (b > vdd / 2)]
    where = max(coarse.bit_lines, key=lambda key: abs(coarse.bit_lines[key] - fine.bit_lines[key]))
    return StepComparison(differing, abs(coarse.bit_lines[where] - fine.bit_lines[where]), where)


def march_report(operations: list[Operation], clock: Clock, results: dict[float, MarchResult],
                 walls: dict[float, float], comparison: StepComparison, bench: dict[str, float],
                 command: str, netlist_path: Path) -> str:
    """The short report of the slice march, with the read measured in place beside the bit-cell bench."""
    stop = edge_time(clock, len(operations) + 2) + clock.high
    lines = [
        "# ugram slice march: ugram_sram16x1_hd",
        "",
        f"The march drives the slice netlist {netlist_path} through {len(operations)} operations at a clock "
        f"{clock.high * 1e9:g} ns high and {clock.low * 1e9:g} ns low: a start of {len(start())} operations "
        f"({describe(start())}, with OE_B raised and lowered once in the cycles that show the first two on DOUT), "
        f"a write of 0 to every "
        f"address, a read of 0 and a write of 1 at each, and a read of 1 at each, in the address order "
        f"{', '.join(str(address) for address in MARCH_ORDER)}. Each word is judged on DOUT against half the "
        f"supply {JUDGE_MARGIN * 1e9:g} ns before the second rising edge after its operation. The report was "
        f"written by `{command}`.",
        "",
        "| maximum step | wrong reads | wall time | seconds per simulated ns |",
        "| --- | --- | --- | --- |",
    ]
    for step in sorted(results, reverse=True):
        wrong = ", ".join(str(number) for number in results[step].wrong) or "none"
        lines.append(f"| {step * 1e12:g} ps | {wrong} | {walls[step]:.0f} s | {walls[step] / (stop * 1e9):.3f} |")
    side, number = comparison.where
    lines += [
        "",
        f"The reads at the two steps {'agree' if not comparison.differing_reads else 'differ at operations ' + ', '.join(map(str, comparison.differing_reads))}. "
        f"The largest bit-line difference at a sampling edge is {comparison.largest_bit_line * 1e3:.2f} mV "
        f"({side} at the edge that ends operation {number}), against {BIT_LINE_AGREEMENT * 1e3:g} mV. The two runs "
        "ran at the same time, on one core each.",
        "",
        "## Read in place",
        "",
        f"Operation {MEASURED_READ} reads the stored 0 at address {operations[MEASURED_READ].address}. Its read time "
        "runs from the word line's 50% point to 200 mV between the column's bit lines, and its read disturb is "
        "the highest voltage of the cell's lower node in that low phase. The bit-cell bench's figures are those "
        "of its nominal run on libs.tech/combined.",
        "",
        "| figure | slice, fine step | slice, march step | bit-cell bench |",
        "| --- | --- | --- | --- |",
    ]
    fine, coarse = results[min(results)], results[max(results)]
    lines.append(f"| read time (ns) | {fine.in_place['read_time'] * 1e9:.3f} | {coarse.in_place['read_time'] * 1e9:.3f} "
                 f"| {bench['read_time_ns']:.3f} |")
    lines.append(f"| read disturb (mV) | {fine.in_place['read_disturb'] * 1e3:.1f} | "
                 f"{coarse.in_place['read_disturb'] * 1e3:.1f} | {bench['read_disturb_mv']:.1f} |")
    return "\n".join(lines) + "\n"


# the march as signoff's vector sequence

# Each vector lasts VECTOR_STEP_NS. A cycle is one vector high and two low, the RELAXED clock.
VECTOR_STEP_NS = 6
SIGNOFF_PINS = ("ADDR[0]", "ADDR[1]", "ADDR[2]", "ADDR[3]", "DIN[0]", "WE")


def input_levels(operation: Operation) -> dict[str, int]:
    levels = {f"ADDR[{bit}]": operation.address >> bit & 1 for bit in range(4)}
    levels.update({"DIN[0]": operation.data if operation.write else 0, "WE": int(operation.write)})
    return levels


def signoff_vectors(operations: list[Operation]) -> list[str]:
    """The operations as vectors of `signoff`, which start with every input at 0.

    CLK rises first for a full precharge and captures operation 0. The inputs of the next
    operation change with the falling edge, so they are held a whole high phase after the
    edge that captured the last one. DOUT shows operation n after edge n + 1, and vectors
    before that are not judged (a leading ?). Where an operation has oe_pulse, OE_B is high
    for the first low vector of the next cycle, while that operation's word is on DOUT.
    """
    check_operations(operations)

    def assign(levels: dict[str, int]) -> str:
        return " ".join(f"{pin}={level}" for pin, level in levels.items())

    vectors = ["? " + assign(input_levels(operations[0])), "? CLK=1"]
    for number, operation in enumerate(operations):
        judged = "" if number >= 1 else "? "
        following = assign(input_levels(operations[number + 1])) if number + 1 < len(operations) else ""
        falling = f"CLK=0 {following}".strip()
        if number >= 1 and operations[number - 1].oe_pulse:
            vectors += [f"{judged}{falling} OE_B=1", f"{judged}OE_B=0"]
        else:
            vectors += [f"{judged}{falling}", f"{judged}CLK=0"]
        vectors.append(f"{judged}CLK=1")

    # the last edge shows the last operation's word, judged once more as the clock falls
    vectors.append("CLK=0")
    return vectors


VECTORS_BEGIN = "# vectors of the march, written by `ugram vectors`; not edited by hand"
VECTORS_END = "# end of the vectors of the march"


def vectors_toml(vectors: list[str]) -> str:
    lines = [VECTORS_BEGIN, f"step_ns = {VECTOR_STEP_NS}", "vectors = ["]
    lines += [f'    "{vector}",' for vector in vectors]
    lines += ["]", VECTORS_END]
    return "\n".join(lines) + "\n"


def with_vectors(config: str, vectors: list[str]) -> str:
    """The configuration's text with the block between the two marker lines replaced."""
    lines = config.splitlines(keepends=True)
    begins = [number for number, line in enumerate(lines) if line.rstrip("\n") == VECTORS_BEGIN]
    ends = [number for number, line in enumerate(lines) if line.rstrip("\n") == VECTORS_END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise MacroError("the configuration must hold the vector block's two marker lines once each, in order")
    return "".join(lines[:begins[0]]) + vectors_toml(vectors) + "".join(lines[ends[0] + 1:])
