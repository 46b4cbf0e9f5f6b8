import stat
from pathlib import Path

import numpy as np
import pytest

from ugram import cli, mapping
from ugram.liberty import write_library
from ugram.results import Cell, Pin, Table, Timing

from test_liberty import CONSTRAINT, FF, PS, delay, header

CASES = Path(__file__).resolve().parent / "cases" / "mapping"


def case(name: str) -> str:
    return (CASES / name).read_text()


def edges(rise: float, fall: float) -> dict[str, Table]:
    return {"cell_rise": delay(rise), "cell_fall": delay(fall), "rise_transition": delay(rise / 2),
            "fall_transition": delay(fall / 2)}


def gate(name: str, area: float, inputs: list[str], output: str, function: str, unate: str,
         rise: float, fall: float) -> Cell:
    pins = [Pin(pin, "input", 1.6 * FF) for pin in inputs]
    timing = [Timing(pin, "combinational", edges(rise, fall), unate) for pin in inputs]
    return Cell(name, area, [*pins, Pin(output, "output", function=function, max_capacitance=20 * FF,
                                         timing=timing)])


def made_up_cells(three_state: bool = True, register: bool = True) -> list[Cell]:
    """Cells of a made-up library. ABC needs at least three cell classes, hence the buffer."""
    constraint = Table([10 * PS, 900 * PS], [10 * PS, 700 * PS], [[60 * PS, 80 * PS], [30 * PS, 60 * PS]],
                       *CONSTRAINT)
    hold = Table([10 * PS, 900 * PS], [10 * PS, 700 * PS], [[-20 * PS, 0.0], [-50 * PS, -20 * PS]], *CONSTRAINT)
    pulse = Table([10 * PS, 900 * PS], [], [200 * PS, 260 * PS], "related_pin_transition")
    dff = Cell("test_dff", 20.0, [
        Pin("CLK", "input", 1.8 * FF, clock=True, max_transition=1.5e-9, timing=[
            Timing("CLK", "min_pulse_width", {"rise_constraint": pulse, "fall_constraint": pulse}),
        ]),
        Pin("D", "input", 1.7 * FF, timing=[
            Timing("CLK", "setup_rising", {"rise_constraint": constraint, "fall_constraint": constraint}),
            Timing("CLK", "hold_rising", {"rise_constraint": hold, "fall_constraint": hold}),
        ]),
        Pin("Q", "output", function="IQ", timing=[Timing("CLK", "rising_edge", edges(300 * PS, 310 * PS),
                                                         "non_unate")]),
    ], ff={"clocked_on": "CLK", "next_state": "D"})
    cells = [
        gate("test_inv", 3.0, ["A"], "Y", "!A", "negative_unate", 30 * PS, 25 * PS),
        gate("test_buf", 3.5, ["A"], "X", "A", "positive_unate", 40 * PS, 35 * PS),
        gate("test_nand2", 4.5, ["A", "B"], "Y", "!(A&B)", "negative_unate", 120 * PS, 80 * PS),
    ]
    if register:
        cells.append(dff)
    if three_state:
        scalar = Table([0.0], [], [0.0])
        disable = {"cell_rise": delay(70 * PS), "cell_fall": delay(75 * PS), "rise_transition": scalar,
                   "fall_transition": scalar}
        cells.append(Cell(mapping.THREE_STATE_CELL, 10.0, [
            Pin("A", "input", 1.6 * FF),
            Pin("TE_B", "input", 2.1 * FF),
            Pin("Z", "output", 2.5 * FF, function="A", three_state="TE_B", timing=[
                Timing("A", "combinational", edges(100 * PS, 100 * PS), "positive_unate"),
                Timing("TE_B", "three_state_enable", edges(100 * PS, 100 * PS), "negative_unate"),
                Timing("TE_B", "three_state_disable", disable, "positive_unate"),
            ]),
        ]))
    return cells


def write_test_library(path: Path, three_state: bool = True, register: bool = True) -> Path:
    write_library(path, "mapping_test", header(), made_up_cells(three_state, register), "pytest")
    return path


# yosys stat

def test_clean_stat():
    cells = mapping.parse_stat(case("stat_clean.txt"))
    assert cells == {mapping.THREE_STATE_CELL: 4, "test_dff": 4, "test_inv": 16, "test_nand2": 16}
    library = {mapping.THREE_STATE_CELL, "test_dff", "test_inv", "test_nand2", "test_buf"}
    assert mapping.unmapped(cells, library) == []


def test_stat_with_an_internal_register():
    cells = mapping.parse_stat(case("stat_unmapped_dff.txt"))
    assert cells["$_DFF_P_"] == 4
    library = {mapping.THREE_STATE_CELL, "test_dff", "test_inv", "test_nand2", "test_buf"}
    assert mapping.unmapped(cells, library) == ["$_DFF_P_"]


def test_stat_with_a_cell_outside_the_library():
    cells = mapping.parse_stat(case("stat_no_three_state.txt"))
    assert mapping.unmapped(cells, {"test_dff", "test_inv", "test_nand2", "test_buf"}) == [mapping.THREE_STATE_CELL]


def test_generic_stat_without_areas():
    text = case("stat_clean.txt")
    assert "$_NOT_" not in text
    generic = ("=== counter ===\n\n        3 wires\n        3 cells\n        2   $_NOT_\n        1   test_dff\n\n")
    cells = mapping.parse_stat(generic)
    assert cells == {"$_NOT_": 2, "test_dff": 1}
    assert mapping.unmapped(cells, {"test_dff"}) == ["$_NOT_"]


@pytest.mark.parametrize("name, message", [
    ("stat_garbled.txt", "adds up to 24, not to the 40 cells"),
    ("stat_empty.txt", "exactly one module, found 0"),
])
def test_garbled_stat_fails(name, message):
    with pytest.raises(mapping.MappingError, match=message):
        mapping.parse_stat(case(name))


@pytest.mark.parametrize("old, new, message", [
    ("       40      240 cells", "       40      240 cell", "no cell count line"),
    ("        4       80   test_dff", "        4       80   test dff", "unparsed line"),
    ("       16       48   test_inv", "       16       48   test_nand2", "listed twice"),
    ("=== counter ===", "=== counter ===\n=== other ===", "found 2"),
])
def test_damaged_stat_fails(old, new, message):
    text = case("stat_clean.txt")
    assert old in text
    with pytest.raises(mapping.MappingError, match=message):
        mapping.parse_stat(text.replace(old, new, 1))


def test_yosys_warnings_leave_out_abc_notes():
    text = ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").\n'
            "counter.v:18: Warning: Yosys has only limited support for tri-state logic at the moment.\n")
    assert mapping.yosys_warnings(text) == [
        "counter.v:18: Warning: Yosys has only limited support for tri-state logic at the moment."]
    assert mapping.yosys_warnings(text.splitlines()[0]) == []


# library cells

def test_library_cells(tmp_path):
    path = write_test_library(tmp_path / "test.lib")
    assert mapping.library_cells(path) == {"test_inv", "test_buf", "test_nand2", "test_dff",
                                           mapping.THREE_STATE_CELL}


def test_missing_library_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="no Liberty file"):
        mapping.library_cells(tmp_path / "absent.lib")


@pytest.mark.parametrize("text", ["", "library (x) {\n  time_unit : \"1ns\";\n"])
def test_library_without_cells_fails(tmp_path, text):
    path = tmp_path / "empty.lib"
    path.write_text(text)
    with pytest.raises(mapping.MappingError, match="no cell group"):
        mapping.library_cells(path)


# sta log

def test_clean_sta_log():
    timing = mapping.parse_sta(case("sta_clean.txt"))
    assert timing.slacks == {"setup": 7.0518, "hold": 0.6127, "output_max": 7.5322, "output_min": 2.4574,
                             "enable_max": 5.8702, "enable_min": 4.0998}
    assert (timing.worst_max, timing.worst_min) == (5.8702, 0.6127)


@pytest.mark.parametrize("name, message", [
    ("sta_warning.txt", "Warning: There is 1 input port missing set_input_delay"),
    ("sta_error.txt", "Error: .*syntax error"),
    ("sta_truncated.txt", "section output_min, enable_max, enable_min, worst, end is missing"),
])
def test_sta_log_fails(name, message):
    with pytest.raises(mapping.MappingError, match=message):
        mapping.parse_sta(case(name))


@pytest.mark.parametrize("old, new, message", [
    ("7.0518   slack (MET)", "-0.0001   slack (VIOLATED)", "setup .* violated with slack -0.0001"),
    ("0.6127   slack (MET)", "-0.0001   slack (VIOLATED)", "hold .* violated with slack -0.0001"),
    ("0.6127   slack (MET)", "0.6127   slack (VIOLATED)", "violated"),
    ("worst slack max 5.8702", "worst slack max -0.0001", "worst max slack is -0.0001"),
    ("worst slack min 0.6127", "worst slack min -0.0001", "worst min slack is -0.0001"),
    ("worst slack min 0.6127\n", "", "no worst min slack"),
    ("worst slack min 0.6127", "worst slack min n/a", "unparsed line in section worst"),
    ("ugram: section enable_max\n", "", "section enable_max is missing"),
    ("ugram: section worst\n", "ugram: section worst\nugram: section worst\n", "appears twice"),
    ("ugram: section check_setup\n", "ugram: section check_setup\nUnclocked register/latch pins.\n",
     "check_setup reported"),
])
def test_damaged_sta_log_fails(old, new, message):
    text = case("sta_clean.txt")
    assert old in text
    with pytest.raises(mapping.MappingError, match=message):
        mapping.parse_sta(text.replace(old, new, 1))


def test_zero_slack_passes():
    text = case("sta_clean.txt").replace("0.6127   slack (MET)", "0.0000   slack (MET)", 1)
    text = text.replace("worst slack min 0.6127", "worst slack min 0.0000")
    timing = mapping.parse_sta(text)
    assert timing.slacks["hold"] == 0.0 and timing.worst_min == 0.0


def test_report_without_a_path_fails():
    text = case("sta_clean.txt")
    start = text.index("ugram: section hold\n") + len("ugram: section hold\n")
    end = text.index("ugram: section output_max")
    with pytest.raises(mapping.MappingError, match="section hold reports no path"):
        mapping.parse_sta(text[:start] + "No paths found.\n\n" + text[end:])


def test_three_state_path_must_pass_the_driver():
    text = case("sta_clean.txt")
    with pytest.raises(mapping.MappingError, match="output_max does not pass through"):
        mapping.parse_sta(text, three_state_cell="sky130_fd_sc_hd__ebufn_4")


# tool runs

def fake_tool(folder: Path, name: str, script: str) -> Path:
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mapping.MappingError, match="yosys is not on PATH"):
        mapping.run(write_test_library(tmp_path / "test.lib"), tmp_path / "work")


def test_missing_sta_fails(tmp_path, monkeypatch):
    fake_tool(tmp_path / "bin", "yosys", "exit 0")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(mapping.MappingError, match="sta is not on PATH"):
        mapping.run(write_test_library(tmp_path / "test.lib"), tmp_path / "work")


def test_time_out_fails(tmp_path):
    slow = fake_tool(tmp_path / "bin", "yosys", "exec sleep 30")
    quick = fake_tool(tmp_path / "bin", "sta", "exit 0")
    with pytest.raises(mapping.MappingError, match="yosys did not finish within 0.5 s"):
        mapping.run(write_test_library(tmp_path / "test.lib"), tmp_path / "work", timeout=0.5, yosys=str(slow),
                    sta=str(quick))


def test_yosys_that_writes_nothing_fails(tmp_path):
    silent = fake_tool(tmp_path / "bin", "yosys", "exit 0")
    quick = fake_tool(tmp_path / "bin", "sta", "exit 0")
    with pytest.raises(mapping.MappingError, match="wrote no statistics"):
        mapping.run(write_test_library(tmp_path / "test.lib"), tmp_path / "work", yosys=str(silent),
                    sta=str(quick))


def test_blank_in_a_path_fails(tmp_path):
    library = write_test_library(tmp_path / "test.lib")
    with pytest.raises(mapping.MappingError, match="holds a blank"):
        mapping.run(library, tmp_path / "run folder")


def test_map_command_removes_a_stale_summary(tmp_path, capsys):
    out = tmp_path / "hd.md"
    out.write_text("stale")
    status = cli.main(["map", "--lib", str(tmp_path / "absent.lib"), "--out", str(out)])
    assert status == 1
    assert not out.exists()
    assert "no Liberty file" in capsys.readouterr().err


@pytest.mark.tools
def test_library_without_three_state_cell_fails_as_unmapped(tmp_path):
    library = write_test_library(tmp_path / "test.lib", three_state=False)
    with pytest.raises(mapping.MappingError, match=rf"left unmapped cells: {mapping.THREE_STATE_CELL} \(4\)"):
        mapping.run(library, tmp_path / "work")


@pytest.mark.tools
def test_library_without_register_fails(tmp_path):
    library = write_test_library(tmp_path / "test.lib", register=False)
    message = r"yosys exited with 1(.|\n)*\$_SDFFE_PP0P_\) cannot be legalized"
    with pytest.raises(mapping.MappingError, match=message):
        mapping.run(library, tmp_path / "work")


@pytest.mark.tools
def test_missing_library_run_fails(tmp_path, capsys):
    status = cli.main(["map", "--lib", str(tmp_path / "absent.lib"), "--out", str(tmp_path / "hd.md"),
                       "--work", str(tmp_path / "work")])
    assert status == 1
    assert "no Liberty file" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


@pytest.mark.tools
def test_garbled_library_run_fails(tmp_path):
    library = write_test_library(tmp_path / "test.lib")
    text = library.read_text()
    library.write_text(text[: len(text) // 2])
    with pytest.raises(mapping.MappingError, match="yosys exited with 1"):
        mapping.run(library, tmp_path / "work")


@pytest.mark.tools
def test_complete_library_maps_and_times(tmp_path):
    library = write_test_library(tmp_path / "test.lib")
    out = tmp_path / "hd.md"
    assert cli.main(["map", "--lib", str(library), "--out", str(out), "--work", str(tmp_path / "work")]) == 0
    text = out.read_text()
    assert f"| {mapping.THREE_STATE_CELL} | 4 |" in text and "| test_dff | 4 |" in text
    assert "| worst hold, every endpoint |" in text
    assert "$" not in text


# clock checks of one clocked cell

CLOCKED = """module clocked (CLK, D, Q);
    input CLK;
    input D;
    output Q;

    test_dff register (.CLK(CLK), .D(D), .Q(Q));
endmodule
"""


def period_library(path: Path, period: bool = True) -> Path:
    cells = made_up_cells(three_state=False)
    if period:
        table = Table([10 * PS, 900 * PS], [], [430 * PS, 575 * PS], "related_pin_transition", "")
        cells[-1].pins[0].timing.append(Timing("CLK", "minimum_period", {"rise_constraint": table,
                                                                         "fall_constraint": table}))
    write_library(path, "clock_test", header(), cells, "pytest")
    return path


def clock_checks(tmp_path: Path, period: float, high: float, slew: float = 0.01, library: bool = True):
    netlist = tmp_path / "clocked.v"
    netlist.write_text(CLOCKED)
    return mapping.run_clock_checks(period_library(tmp_path / "clock_test.lib", library), tmp_path / "sta",
                                    period, high, slew, cell="test_dff", netlist=netlist, top="clocked")


def test_clock_checks_log_with_every_check_violated():
    instances, period, width, violators = mapping.parse_clock_checks(case("clock_checks_violated.txt"),
                                                                     "test_dff", "CLK")
    assert instances == {"register": "clock_test/test_dff"}
    assert period == mapping.ClockCheck("register/CLK", "period", 0.43, 0.3, -0.13, True)
    assert width == mapping.ClockCheck("register/CLK", "high", 0.2, 0.15, -0.05, True)
    assert [(row.check, row.slack) for row in violators] == [("high", -0.05), ("low", -0.05), ("period", -0.13)]


def test_clock_checks_log_with_the_period_alone_violated():
    _, period, width, violators = mapping.parse_clock_checks(case("clock_checks_period.txt"), "test_dff", "CLK")
    assert (period.required, period.actual, period.violated) == (0.43, 0.429, True)
    assert not width.violated and [row.check for row in violators] == ["period"]


def test_clock_checks_log_with_every_check_met():
    _, period, width, violators = mapping.parse_clock_checks(case("clock_checks_met.txt"), "test_dff", "CLK")
    assert (period.required, period.actual, period.slack) == (0.43, 0.4515, 0.0215)
    assert not period.violated and not width.violated and violators == []


@pytest.mark.parametrize("name, old, new, message", [
    ("met", "ugram: section end\n", "Warning: clock_test.lib line 3, unknown attribute.\nugram: section end\n",
     "printed a warning or error"),
    ("met", "ugram: section violators\n", "", "section violators is missing"),
    ("met", "0.4515    0.4300    0.0215 (MET)", "0.4515    0.4300    0.0230 (MET)", "gives slack 0.023"),
    ("met", "0.4515    0.4300    0.0215 (MET)", "0.4515    0.4300    0.0215 (VIOLATED)", "gives slack 0.0215"),
    ("met", "register/CLK                  ", "other/CLK                     ", "checks other/CLK, which is not"),
    ("met", "register/CLK (high)", "register/D (high)", "checks register/D, which is not"),
    ("met", "0.4515    0.4300    0.0215 (MET)", "0.4515    0.4300    n/a", "unparsed line in section checks"),
    ("met", "ugram instance register test_dff clock_test/test_dff", "ugram instance register test_dff none",
     "linked to none"),
    ("met", "ugram instance register test_dff clock_test/test_dff",
     "ugram instance register test_dff2 clock_test/test_dff2", "holds no instance of test_dff"),
    ("period", "ugram: section end\n",
     "register/CLK (high)                     0.2000    0.2145    0.0145 (MET)\nugram: section end\n",
     "unparsed line in section violators"),
    ("period", "-0.0010 (VIOLATED)\n\nugram: section end", "-0.0010 (VIOLATED)\n\nugram: section end\nmore\n",
     "unparsed line after section end"),
])
def test_damaged_clock_checks_log_fails(name: str, old: str, new: str, message: str):
    text = case(f"clock_checks_{name}.txt")
    assert old in text
    with pytest.raises(mapping.MappingError, match=message):
        mapping.parse_clock_checks(text.replace(old, new, 1), "test_dff", "CLK")


def test_clock_checks_log_without_a_period_check_fails():
    with pytest.raises(mapping.MappingError, match="0 min period checks, expected one"):
        mapping.parse_clock_checks(case("clock_checks_no_period.txt"), "test_dff", "CLK")


def test_violation_missing_from_the_violators_fails():
    text = case("clock_checks_period.txt")
    start = text.index("ugram: section violators\n") + len("ugram: section violators\n")
    end = text.index("ugram: section end")
    with pytest.raises(mapping.MappingError, match="worst min period check is violated, but section violators "
                                                   "lists 0"):
        mapping.parse_clock_checks(text[:start] + text[end:], "test_dff", "CLK")


@pytest.mark.parametrize("period, high, message", [
    (0.5, 0.5, "leaves no low phase"),
    (0.0, 0.2, "period is 0.0, not a positive time"),
    (float("nan"), 0.2, "period is nan"),
])
def test_clock_checks_refuse_a_bad_clock(tmp_path, period: float, high: float, message: str):
    with pytest.raises(mapping.MappingError, match=message):
        clock_checks(tmp_path, period, high)


def test_clock_checks_missing_library_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="no file at .*absent.lib"):
        mapping.run_clock_checks(tmp_path / "absent.lib", tmp_path / "sta", 1.0, 0.5, 0.01)


@pytest.mark.tools
def test_clock_just_under_the_period_violates(tmp_path):
    checks = clock_checks(tmp_path, 0.429, 0.2145)
    assert checks.period_violated and not checks.width_violated
    assert checks.worst_period.required == 0.43


@pytest.mark.tools
def test_clock_at_the_period_and_its_bound_passes(tmp_path):
    checks = clock_checks(tmp_path, 0.4515, 0.22575)
    assert not checks.violators and checks.worst_period.required == 0.43


@pytest.mark.tools
def test_period_looked_up_at_the_clock_slew(tmp_path):
    checks = clock_checks(tmp_path, 1.0, 0.5, slew=0.455)
    assert checks.worst_period.required == pytest.approx(0.5025, abs=1e-4)


@pytest.mark.tools
def test_library_without_a_period_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="0 min period checks"):
        clock_checks(tmp_path, 1.0, 0.5, library=False)


HIGH_ROW = "register/CLK (high)                     {}    0.2145   {:>7} ({})"
WIDTH_HEADING = ("                                      Required    Actual\n"
                 "Pin                                      Width     Width     Slack\n")


@pytest.mark.parametrize("verdict, listed", [("MET", False), ("VIOLATED", False), ("VIOLATED", True)])
def test_clock_check_slack_that_rounds_to_zero(verdict: str, listed: bool):
    # OpenSTA prints a slack of a hair below zero as -0.0000, violated, and may leave it off the violators
    zero = HIGH_ROW.format("0.2145", "-0.0000", verdict)
    text = case("clock_checks_period.txt").replace(HIGH_ROW.format("0.2000", "0.0145", "MET"), zero)
    assert zero in text
    if listed:
        text = text.replace("ugram: section end", f"{WIDTH_HEADING}{zero}\n\nugram: section end")
    _, _, width, violators = mapping.parse_clock_checks(text, "test_dff", "CLK")
    assert width.slack == 0.0 and width.violated == (verdict == "VIOLATED")
    assert [row.check for row in violators] == ["period"] + (["high"] if listed else [])


@pytest.mark.parametrize("slack, fails", [("0.0216", False), ("0.0213", True)])
def test_clock_check_slack_rounding(slack: str, fails: bool):
    row = "0.4515    0.4300    {} (MET)"
    text = case("clock_checks_met.txt").replace(row.format("0.0215"), row.format(slack))
    if fails:
        with pytest.raises(mapping.MappingError, match=f"gives slack {slack}"):
            mapping.parse_clock_checks(text, "test_dff", "CLK")
    else:
        assert mapping.parse_clock_checks(text, "test_dff", "CLK")[1].slack == float(slack)


# the committed cell library

COMMITTED = Path(__file__).resolve().parent.parent / "lib" / "ugram_cells_hd__tt_025C_1v80.lib"


def committed_clocks(path: Path = COMMITTED, cell: str = mapping.CLOCK_CELL) -> list[tuple[float, float, float, float]]:
    """Clock slew, written period and written high and low widths of a cell at every slew of its period, in ns."""
    from ugram.liberty import read_library, read_period, read_table

    library = read_library(path)
    index, periods = read_period(library, cell, "CLK")
    widths = [read_table(library, cell, "CLK", "CLK", "min_pulse_width", name)
              for name in ("rise_constraint", "fall_constraint")]
    found = []
    for slew, period in zip(index, periods):
        high, low = (float(np.interp(slew, table_index, values)) for table_index, _, values in widths)
        found.append((float(slew), float(period), high, low))
    return found


@pytest.mark.tools
def test_dfxtp_1_clock_just_under_its_written_period_violates(tmp_path):
    for slew, period, high, low in committed_clocks():
        # 1 ps short of the period, with the spare time split evenly where both pulse widths can be met; a
        # period set by the sum of the widths leaves the low phase 1 ps short as well
        short = period - 0.001
        if short > high + low:
            checks = mapping.run_clock_checks(COMMITTED, tmp_path / "sta", short, high + (short - high - low) / 2,
                                              slew)
            assert not checks.width_violated, (slew, checks)
        else:
            checks = mapping.run_clock_checks(COMMITTED, tmp_path / "sta", short, high, slew)
        assert checks.period_violated, (slew, checks)
        assert checks.worst_period.required == pytest.approx(period, abs=1e-4)


@pytest.mark.tools
def test_dfxtp_1_clock_at_its_written_period_and_bound_passes(tmp_path):
    for slew, period, high, low in committed_clocks():
        relaxed = period + max(0.05 * period, 0.002)
        checks = mapping.run_clock_checks(COMMITTED, tmp_path / "sta", relaxed, high + (relaxed - high - low) / 2,
                                          slew)
        assert not checks.violators, (slew, checks)


@pytest.mark.tools
def test_dfxtp_1_clock_at_both_written_pulse_widths_is_timed_at_its_period(tmp_path):
    # a clock at both written widths works in simulation (case B2), and OpenSTA passes it only where the
    # written period is the sum of the widths
    for slew, period, high, low in committed_clocks():
        checks = mapping.run_clock_checks(COMMITTED, tmp_path / "sta", high + low, high, slew)
        assert not checks.width_violated, (slew, checks)
        assert checks.period_violated == (period > high + low + 0.0005), (slew, period, high, low, checks)


# the committed macro library, on the 16 by 4 array of four slices

MACRO = Path(__file__).resolve().parent.parent / "lib" / "ugram_sram16x1_hd__tt_025C_1v80.lib"
ARRAY = Path(__file__).resolve().parent.parent / "synth" / "ugram_sram16x4.v"


# Listed miss: OpenSTA 3.1.0 takes a clock pin's min_pulse_width and minimum_period only where the pin is the
# related pin of a setup or hold check, and gives each a required time of 0 otherwise (a copy of dfxtp_1's
# library without its setup and hold groups gives 0 as well). The macro's setup_rising and hold_rising are not
# written yet (signoff/pending, ugram:macro_hd:constraints), so OpenSTA does not time the macro's period and
# widths and these two tests fail until they are; strict, so that they fail CI once they pass.
OPENSTA_NEEDS_CONSTRAINTS = pytest.mark.xfail(
    strict=True, reason="listed miss: OpenSTA ignores the macro's minimum_period and min_pulse_width while CLK is "
                        "the related pin of no setup or hold check (ugram:design_review:12)")


def macro_clock_checks(tmp_path: Path, period: float, high: float, slew: float) -> mapping.ClockChecks:
    return mapping.run_clock_checks(MACRO, tmp_path / "sta", period, high, slew, cell="ugram_sram16x1_hd",
                                    netlist=ARRAY, top="ugram_sram16x4")


@pytest.mark.tools
@OPENSTA_NEEDS_CONSTRAINTS
def test_macro_clock_just_under_its_written_period_violates(tmp_path):
    clocks = committed_clocks(MACRO, "ugram_sram16x1_hd")
    assert len(clocks) >= 5
    for slew, period, high, low in clocks:
        # 1 ps short of the period, with the spare time split evenly where both pulse widths can be met; a
        # period set by the sum of the widths leaves the low phase 1 ps short as well
        short = period - 0.001
        if short > high + low:
            checks = macro_clock_checks(tmp_path, short, high + (short - high - low) / 2, slew)
            assert not checks.width_violated, (slew, checks)
        else:
            checks = macro_clock_checks(tmp_path, short, high, slew)
        assert len(checks.instances) == 4
        assert checks.period_violated, (slew, checks)
        assert checks.worst_period.required == pytest.approx(period, abs=1e-4)


@pytest.mark.tools
@OPENSTA_NEEDS_CONSTRAINTS
def test_macro_clock_at_its_written_period_and_bound_passes(tmp_path):
    for slew, period, high, low in committed_clocks(MACRO, "ugram_sram16x1_hd"):
        relaxed = period + max(0.05 * period, 0.002)
        checks = macro_clock_checks(tmp_path, relaxed, high + (relaxed - high - low) / 2, slew)
        assert not checks.violators, (slew, checks)
        # a pass only counts where OpenSTA timed the written period rather than a required time of 0
        assert checks.worst_period.required == pytest.approx(period, abs=1e-4), (slew, checks)
