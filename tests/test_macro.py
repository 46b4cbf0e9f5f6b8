import math
import os
import re
import shutil
import sys
from collections import Counter
from pathlib import Path

import pytest

from ugram import arcs, macro, ngspice
from ugram.kit import Kit
from ugram.macro import RELAXED, MacroError, Operation

CASES = Path(__file__).parent / "cases" / "macro"
VDD = 1.8

# kit cells of one slice, by count
SLICE_CELLS = {"dfxtp_1": 7, "inv_1": 5, "clkbuf_4": 1, "clkinv_8": 1, "nor3_1": 8, "clkbuf_8": 4,
               "nand2_1": 1, "mux2_1": 3, "ebufn_2": 1}

# a few operations that change row and column and read both values, as in tests/cases/macro
SHORT_MARCH = [Operation(0, True, 1), Operation(5, True, 0), Operation(0, False, 1), Operation(5, False, 0)]


@pytest.fixture(scope="module")
def kit() -> Kit:
    return Kit.from_environment()


@pytest.fixture(scope="module")
def written(kit, tmp_path_factory) -> Path:
    return macro.write_netlist(kit, tmp_path_factory.mktemp("slice") / "slice.sp")


@pytest.fixture
def cells_deck(tmp_path, monkeypatch) -> Path:
    """A copy of decks/sram_cells.sp in a DECKS folder of its own, for the test to edit."""
    folder = tmp_path / "decks"
    folder.mkdir()
    path = folder / macro.CELLS
    shutil.copy(macro.DECKS / macro.CELLS, path)
    monkeypatch.setattr(macro, "DECKS", folder)
    return path


def edited_kit(tmp_path: Path, edit) -> Kit:
    """The machine's kit, with its cell netlist replaced by an edited copy."""
    kit = Kit.from_environment()
    path = tmp_path / "cells.spice"
    path.write_text(edit(kit.spice_netlist().read_text()))
    kit.spice_netlist = lambda: path
    return kit


def without_subckt(text: str, name: str) -> str:
    pattern = re.compile(rf"^\.subckt {re.escape(name)}\s.*?^\.ends\b[^\n]*\n", re.M | re.S)
    edited, count = pattern.subn("", text)
    assert count == 1
    return edited


def full(cell: str) -> str:
    return f"sky130_fd_sc_hd__{cell}"


# netlist parsing

def statements(text: str) -> list[str]:
    joined: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def parse_netlist(text: str) -> tuple[dict[str, list], list[str]]:
    """Every subcircuit as its ports and body statements, and the statements outside any subcircuit."""
    subckts: dict[str, list] = {}
    outside: list[str] = []
    current = None
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            assert current is None, f"nested .subckt: {statement}"
            assert words[1] not in subckts, f"{words[1]} is defined twice"
            ports = [word for word in words[2:] if "=" not in word]
            current = words[1]
            subckts[current] = [ports, []]
        elif keyword == ".ends":
            assert current is not None and words[1:] in ([], [current]), statement
            current = None
        elif current is None:
            outside.append(statement)
        else:
            subckts[current][1].append(statement)
    assert current is None, f"{current} has no .ends"
    return subckts, outside


def instance(statement: str) -> tuple[str, list[str], str]:
    """Name, nodes and subcircuit of an X line."""
    words = [word for word in statement.split() if "=" not in word]
    return words[0], words[1:-1], words[-1]


# netlist inputs that must fail

@pytest.mark.parametrize("cell", macro.KIT_CELLS)
def test_kit_cell_missing(tmp_path, cell):
    kit = edited_kit(tmp_path, lambda text: without_subckt(text, full(cell)))
    with pytest.raises(MacroError, match=rf"kit cell {full(cell)} of x\w+: .*no subcircuit {full(cell)}"):
        macro.netlist(kit)


@pytest.mark.parametrize("cell, ports, changed", [
    ("mux2_1", "A0 A1 S VGND", "A0 A1 SEL VGND"),
    ("inv_1", "A VGND VNB VPB VPWR Y", "A VGND VPB VPWR Y"),
    ("ebufn_2", "A TE_B VGND", "A TE_B TE VGND"),
])
def test_kit_cell_ports_differ(tmp_path, cell, ports, changed):
    def edit(text: str) -> str:
        line = f".subckt {full(cell)} {ports}"
        assert text.count(line) == 1
        return text.replace(line, f".subckt {full(cell)} {changed}")

    with pytest.raises(MacroError, match=f"kit cell {full(cell)} has ports {changed}.* but the slice connects"):
        macro.netlist(edited_kit(tmp_path, edit))


def test_truncated_kit_netlist(tmp_path, kit):
    text = kit.spice_netlist().read_text()
    starts = {cell: text.index(f".subckt {full(cell)} ") for cell in macro.KIT_CELLS}
    last = max(starts, key=starts.get)

    # the file ends three lines into the body of the slice's last kit cell
    cut = starts[last]
    for _ in range(3):
        cut = text.index("\n", cut) + 1
    kit = edited_kit(tmp_path, lambda text: text[:cut])
    with pytest.raises(MacroError, match=f"subcircuit {full(last)} has no .ends"):
        macro.netlist(kit)


@pytest.mark.parametrize("width, fails", [("0.42", False), ("0.419", True), ("0.36", True)])
def test_access_width_against_bins(kit, cells_deck, width, fails):
    text = cells_deck.read_text()
    assert text.count("w_access=0.7 ") == 1
    cells_deck.write_text(text.replace("w_access=0.7 ", f"w_access={width} "))
    if not fails:
        assert "w_access=0.42 " in macro.netlist(kit)
        return
    metres = re.escape(f"W {float(width) * 1e-6:.6g} m")
    with pytest.raises(MacroError, match=rf"ugram_sram_cell: .*outside the kit's model bins.*{metres} "
                                         r"\(ugram_sram_cell\.xaccess_q"):
        macro.netlist(kit)


@pytest.mark.parametrize("line", [
    "Xaccess_q bl wl q vgnd sky130_fd_pr__nfet_01v8 w=0.36 l={length}",
    "xaccess_q bl wl q vgnd sky130_fd_pr__nfet_01v8\n+ w=0.36 l={length}",
], ids=["upper-case", "continued"])
def test_unread_device_line_fails(kit, cells_deck, line):
    old = "xaccess_q bl wl q vgnd sky130_fd_pr__nfet_01v8 w={w_access} l={length}"
    text = cells_deck.read_text()
    assert text.count(old) == 1
    cells_deck.write_text(text.replace(old, line))
    with pytest.raises(MacroError, match="xaccess_q"):
        macro.netlist(kit)


@pytest.mark.parametrize("name", macro.PROJECT_SUBCKTS)
def test_project_subckt_missing(kit, cells_deck, name):
    cells_deck.write_text(without_subckt(cells_deck.read_text(), name))
    with pytest.raises(MacroError, match=f"lacks the subcircuits {name}$"):
        macro.netlist(kit)


def test_truncated_cells_deck(kit, cells_deck):
    text = cells_deck.read_text()
    cells_deck.write_text(text[:text.index("xdata_bl ")])
    with pytest.raises(MacroError, match=r"sram_cells\.sp:\d+: subcircuit ugram_write_driver has no .ends"):
        macro.netlist(kit)


def test_cells_deck_without_one_ends(kit, cells_deck):
    text = cells_deck.read_text()
    cells_deck.write_text(text.replace(".ends ugram_sram_cell\n", ""))
    with pytest.raises(MacroError, match=r"sram_cells\.sp:\d+: \.subckt inside another"):
        macro.netlist(kit)


def test_cells_deck_absent(kit, cells_deck):
    cells_deck.unlink()
    with pytest.raises(MacroError, match="cannot read .*sram_cells.sp"):
        macro.netlist(kit)


# the written netlist

def test_each_subckt_once(written):
    subckts, outside = parse_netlist(written.read_text())
    kit_cells = [full(cell) for cell in macro.KIT_CELLS]
    assert sorted(subckts) == sorted(kit_cells + list(macro.PROJECT_SUBCKTS) + ["ugram_sram16x1_hd"])
    assert outside == []


def test_project_subckts_copied(written):
    text = written.read_text()
    for name, body in macro.project_subckts((macro.DECKS / macro.CELLS).read_text()).items():
        assert text.count(body) == 1, name


def test_slice_ports_in_order(written):
    subckts, _ = parse_netlist(written.read_text())
    assert subckts["ugram_sram16x1_hd"][0] == list(macro.PORTS)


def test_slice_contents(written):
    subckts, _ = parse_netlist(written.read_text())
    body = subckts["ugram_sram16x1_hd"][1]
    instances = [instance(statement) for statement in body if statement[0] in "xX"]
    kinds = Counter(cell for _, _, cell in instances)

    assert {name for name, _, cell in instances if cell == "ugram_sram_cell"} == {
        f"xcell_{row}_{column}" for row in range(macro.ROWS) for column in range(macro.COLUMNS)}
    assert kinds["ugram_sram_cell"] == 16
    assert kinds["ugram_precharge"] == kinds["ugram_write_driver"] == 4
    assert {cell: kinds[full(cell)] for cell in SLICE_CELLS} == SLICE_CELLS

    capacitors = [statement.split() for statement in body if statement[0] in "cC"]
    assert len(capacitors) == 8 == len(body) - len(instances)
    assert sorted(words[1] for words in capacitors) == sorted(f"{side}_{column}" for side in ("bl", "blb")
                                                                for column in range(4))
    for words in capacitors:
        assert len(words) == 4 and words[2] == "VGND"
        assert float(words[3]) == pytest.approx(1e-12, rel=1e-12)


def test_netlist_is_self_contained(written):
    text = written.read_text()
    subckts, _ = parse_netlist(text)
    assert not re.search(r"^\s*\.(include|inc|lib)\b", text, re.M | re.I)
    devices = 0
    for name, (_, body) in subckts.items():
        for statement in body:
            assert statement[0] in "xXcC", f"{name}: {statement}"
            if statement[0] in "cC":
                continue
            element, nodes, cell = instance(statement)
            if cell.startswith("sky130_fd_pr__"):
                devices += 1
                assert len(nodes) == 4, f"{name}.{element}"
            else:
                assert cell in subckts, f"{name}.{element}: {cell} is not defined in the file"
                assert len(nodes) == len(subckts[cell][0]), f"{name}.{element}"
    assert devices > 0


def test_netlist_is_repeatable(kit, written, tmp_path):
    assert macro.write_netlist(kit, tmp_path / "again.sp").read_text() == written.read_text()


# an operating point of the slice with every cell preset

def preset(address: int) -> int:
    """A pattern with both values in every row and every column."""
    return int(address % 3 == 0)


@pytest.mark.sim
def test_operating_point_holds_cells(kit, written, tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "DECKS", CASES)
    monkeypatch.setattr(ngspice, "_environment", None)
    corner = arcs.Corner.open(kit)

    # CLK high keeps every word line low, so the cells hold what .ic set
    inputs = {"clk": 1, "addr0": 0, "addr1": 1, "addr2": 0, "addr3": 1, "din": 1, "we": 1, "oe_b": 0}
    cells, probes = [], []
    for address in range(macro.ADDRESSES):
        for node, level in (("q", preset(address)), ("qb", 1 - preset(address))):
            cells.append((macro.cell_node(address, node), level * corner.vdd))
            probes.append((f"{node}_{address}", macro.cell_node(address, node)))
    context = {
        "slice": macro.slice_name("hd"),
        "header": corner.header_text,
        "netlist": str(written),
        "temp": corner.temp,
        "vdd": corner.vdd,
        "connections": " ".join(inputs) + " dout vpwr vgnd",
        "inputs": [(name, level * corner.vdd) for name, level in inputs.items()],
        "cells": cells,
    }
    point = {"tmax": 10e-12, "tstop": 1e-9, "probes": probes}
    job = ngspice.Job("slice_op", "slice_op.sp.j2", context, [point], [name for name, _ in probes])
    values = ngspice.run(job, 1, runs=tmp_path / "run")[0]

    # a held cell sits at its rail; 1% of the supply tells that from any midway state
    for name, node in probes:
        expected = dict(cells)[node]
        assert values[name] == pytest.approx(expected, abs=0.01 * corner.vdd), name


# march operations

@pytest.mark.parametrize("operations, words", [
    ([Operation(3, False, 0)], "operation 0 reads 0 at address 3, which holds nothing written"),
    ([Operation(3, True, 1), Operation(4, True, 0), Operation(3, False, 0)],
     "operation 2 reads 0 at address 3, which holds 1"),
    ([Operation(3, True, 0), Operation(3, True, 1), Operation(3, False, 0)],
     "operation 2 reads 0 at address 3, which holds 1"),
    ([Operation(16, True, 1)], "address 16"),
    ([Operation(-1, True, 1)], "address -1"),
    ([Operation(3, True, 2)], "data 2"),
    ([Operation(3, True, 1), Operation(3, False, 2)], "operation 1: address 3 or data 2"),
])
def test_invalid_operations(operations, words):
    with pytest.raises(MacroError, match=re.escape(words)):
        macro.check_operations(operations)


def test_valid_operations():
    macro.check_operations([Operation(0, True, 0), Operation(15, True, 1), Operation(15, False, 1),
                            Operation(0, False, 0), Operation(0, True, 1), Operation(0, False, 1)])


def row_column(address: int) -> tuple[int, int]:
    return address & 3, address >> 2


def test_march_operations():
    operations = macro.march()
    begin = len(macro.start())
    assert len(operations) == begin + 64
    macro.check_operations(operations)
    assert [operation.oe_pulse for operation in operations[:3]] == [True, True, False]
    assert not any(operation.oe_pulse for operation in operations[2:])

    # every address is written and read with both values
    part = operations[begin:]
    for address in range(macro.ADDRESSES):
        done = {(operation.write, operation.data) for operation in part if operation.address == address}
        assert done == {(True, 0), (True, 1), (False, 0), (False, 1)}, address


def test_march_changes_row_and_column():
    part = macro.march()[2:]
    assert macro.MEASURED_READ == len(macro.start()) + macro.ADDRESSES
    assert macro.march()[macro.MEASURED_READ] == Operation(0, False, 0)

    # the read and the write of one address in the middle element share a cycle pair
    for first, second in zip(part, part[1:]):
        if first.address == second.address:
            assert (first.write, first.data, second.write, second.data) == (False, 0, True, 1)
            continue
        (row, column), (next_row, next_column) = row_column(first.address), row_column(second.address)
        assert row != next_row and column != next_column, (first, second)


# stimulus

def pwl_pairs(text: str) -> list[tuple[float, float]]:
    values = [float(word) for word in text.split()]
    assert len(values) % 2 == 0
    return list(zip(values[::2], values[1::2]))


def ramps(text: str) -> list[tuple[float, float, float]]:
    """Start, end and final level of every change of a PWL signal."""
    pairs = pwl_pairs(text)
    times = [time for time, _ in pairs]
    assert times == sorted(times) and len(set(times)) == len(times)
    return [(start, end, after) for (start, before), (end, after) in zip(pairs, pairs[1:]) if before != after]


def level_at(text: str, time: float) -> float:
    pairs = pwl_pairs(text)
    for (start, before), (end, after) in zip(pairs, pairs[1:]):
        if start <= time <= end:
            return before + (after - before) * (time - start) / (end - start)
    return pairs[-1][1]


EDGE = macro.STIMULUS_EDGE


@pytest.mark.parametrize("changes", [
    [(2e-9, 1), (1e-9, 0)],
    [(1e-9, 1), (1e-9, 0)],
    [(1e-9, 1), (1e-9 + EDGE, 0)],
    [(0.0, 1)],
], ids=["reversed", "same time", "within one edge", "at zero"])
def test_pwl_changes_out_of_order(changes):
    with pytest.raises(MacroError, match="does not follow"):
        macro.digital_pwl(0, changes, VDD)


def test_pwl_change_just_after_an_edge():
    text = macro.digital_pwl(0, [(1e-9, 1), (1e-9 + EDGE * 1.001, 0)], VDD)
    assert [after for _, _, after in ramps(text)] == [VDD, 0.0]


@pytest.mark.parametrize("level", [2, -1, 0.5])
def test_pwl_level_not_logic(level):
    with pytest.raises(MacroError, match="a logic level is 0 or 1"):
        macro.digital_pwl(0, [(1e-9, level)], VDD)


def test_pwl_initial_level_not_logic():
    with pytest.raises(MacroError):
        macro.digital_pwl(2, [(1e-9, 0)], VDD)


def test_pwl_time_not_a_number():
    with pytest.raises(MacroError):
        macro.digital_pwl(0, [(math.nan, 1)], VDD)


def test_pwl_ramp_placement():
    text = macro.digital_pwl(0, [(1e-9, 1), (3e-9, 1), (5e-9, 0)], VDD)
    expected = [(0.0, 0.0), (1e-9, 0.0), (1e-9 + EDGE, VDD), (5e-9, VDD), (5e-9 + EDGE, 0.0)]
    assert pwl_pairs(text) == [pytest.approx(pair, abs=1e-18) for pair in expected]


REGISTERED = ("addr0", "addr1", "addr2", "addr3", "din", "we")


@pytest.fixture(scope="module")
def stimulus() -> dict[str, str]:
    return macro.march_stimulus(macro.march(), RELAXED, VDD)


def rising_edges(stimulus: dict[str, str]) -> list[tuple[float, float]]:
    return [(start, end) for start, end, after in ramps(stimulus["clk"]) if after == VDD]


def test_clock_starts_high(stimulus):
    clock = stimulus["clk"]
    assert pwl_pairs(clock)[0] == (0.0, VDD)
    first = ramps(clock)[0]
    assert first[0] == pytest.approx(RELAXED.high, abs=1e-18) and first[2] == 0.0
    edges = rising_edges(stimulus)
    assert edges[0][0] == pytest.approx(RELAXED.period, abs=1e-18)
    starts = [start for start, _ in edges]
    assert [b - a for a, b in zip(starts, starts[1:])] == pytest.approx([RELAXED.period] * (len(starts) - 1))
    assert len(edges) >= len(macro.march()) + 2


def test_inputs_change_half_way_through_the_high_phase(stimulus):
    edges = rising_edges(stimulus)
    for name in REGISTERED:
        for start, end, _ in ramps(stimulus[name]):
            before = [edge for edge in edges if edge[0] < start]
            after = [edge for edge in edges if edge[0] > start]
            assert before and after, (name, start)
            assert start - before[-1][0] == pytest.approx(RELAXED.high / 2, abs=1e-15), (name, start)

            # hold after the edge that captured the last operation, setup before the next
            assert start - before[-1][1] >= 1e-9 and after[0][0] - end >= 1e-9, (name, start)


def test_inputs_carry_each_operation_to_its_edge(stimulus):
    edges = rising_edges(stimulus)
    for number, operation in enumerate(macro.march()):
        moment = edges[number][0]
        levels = {f"addr{bit}": operation.address >> bit & 1 for bit in range(4)}
        levels.update(we=int(operation.write))
        if operation.write:
            levels.update(din=operation.data)
        for name, level in levels.items():
            assert level_at(stimulus[name], moment) == level * VDD, (number, name)


def test_output_enable_pulses(stimulus):
    operations = macro.march()
    edges = rising_edges(stimulus)
    oe_b = stimulus["oe_b"]
    for number in range(len(operations)):
        assert level_at(oe_b, macro.judge_time(RELAXED, number)) == 0.0, number
    pulses = [start for start, _, after in ramps(oe_b) if after == VDD]
    assert len(pulses) == sum(operation.oe_pulse for operation in operations)
    for start, end, _ in ramps(oe_b):
        assert all(abs(start - edge_start) >= 1e-9 and abs(edge_start - end) >= 1e-9 for edge_start, _ in edges)


# judge

MARGIN = 1e-3


@pytest.mark.parametrize("data, level, wrong", [
    (1, VDD / 2 + MARGIN, False),
    (1, VDD / 2 - MARGIN, True),
    (0, VDD / 2 - MARGIN, False),
    (0, VDD / 2 + MARGIN, True),
])
@pytest.mark.parametrize("first", [True, False], ids=["first", "second"])
def test_judge_near_half_supply(data, level, wrong, first):
    tested = Operation(0, True, data)
    other = Operation(5, True, 1 - data)
    clean = VDD * (1 - data)
    operations, levels = ([tested, other], [level, clean]) if first else ([other, tested], [clean, level])
    place = 0 if first else 1
    assert macro.judge(operations, levels, VDD) == ([place] if wrong else [])


def test_judge_reports_every_wrong_read():
    operations = [Operation(0, True, 1), Operation(0, False, 1), Operation(5, True, 0), Operation(5, False, 0)]
    assert macro.judge(operations, [VDD, 0.0, VDD, 0.0], VDD) == [1, 2]


@pytest.mark.parametrize("count", [3, 5, 0])
def test_judge_level_count(count):
    operations = [Operation(0, True, 1)] * 4
    with pytest.raises(MacroError, match=f"{count} DOUT levels for 4 operations"):
        macro.judge(operations, [VDD] * count, VDD)


@pytest.mark.parametrize("level", [math.nan, None, "1.8"])
def test_judge_level_garbled(level):
    with pytest.raises(MacroError, match="operation 1: DOUT level .* is not a finite number"):
        macro.judge([Operation(0, True, 1), Operation(0, False, 1)], [VDD, level], VDD)


@pytest.mark.parametrize("level", [math.inf, -math.inf])
def test_judge_level_infinite(level):
    with pytest.raises(MacroError):
        macro.judge([Operation(0, True, 1)], [level], VDD)


# run_march on ngspice output, through ugram.ngspice and ugram.measure

FAKE = r'''
import os
import sys

sys.stdout.write(open(os.environ["FAKE_NGSPICE_OUTPUT"]).read())
'''


@pytest.fixture
def fake_march(tmp_path, monkeypatch, kit):
    """run_march on the short march, with an ngspice that prints a case file instead of simulating."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!{sys.executable}\n{FAKE}")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(ngspice, "RUNS", tmp_path / "run")
    corner = arcs.Corner.open(kit)

    def run(case: str) -> macro.MarchResult:
        monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", str(CASES / case))
        return macro.run_march(corner, tmp_path / "slice.sp", SHORT_MARCH, name="short")
    return run


def test_march_output_complete(fake_march, tmp_path):
    result = fake_march("march_complete.txt")
    assert result.dout == [1.8, 9.348034e-09, 1.8, 9.421817e-09]
    assert result.wrong == []
    assert len(result.bit_lines) == 8 * len(SHORT_MARCH)
    assert result.bit_lines[("blb_0", 0)] == -1.712039e-07
    assert result.bit_lines[("bl_3", 3)] == 0.2074802

    deck = (tmp_path / "run" / "short" / "w0" / "deck.sp").read_text()
    for number in range(len(SHORT_MARCH)):
        assert deck.count(f"meas tran dout_{number} find v(dout) at=") == 1


@pytest.mark.parametrize("case, words", [
    ("march_lacks_dout.txt", "missing dout_2"),
    ("march_failed_dout.txt", "measure failed"),
])
def test_march_output_without_one_cycle(fake_march, case, words):
    with pytest.raises(ngspice.SimulationError, match=f"job short, point 0.*{words}"):
        fake_march(case)


def test_start_moves_every_input_both_ways():
    # the inputs are at 0 before the first operation
    operations = macro.start()
    levels = [dict.fromkeys(macro.SIGNOFF_PINS, 0)] + [macro.input_levels(operation) for operation in operations]
    for pin in macro.SIGNOFF_PINS:
        seen = [level[pin] for level in levels]
        assert any(a < b for a, b in zip(seen, seen[1:])) and any(a > b for a, b in zip(seen, seen[1:])), pin
    words = [operation.data for operation in operations]
    assert 0 in words[1:] and 1 in words[1:]
