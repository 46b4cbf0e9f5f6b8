from pathlib import Path

import pytest

from ugram import cli, mapping
from ugram.kit import Kit
from ugram.mapping import MappingError

from test_macro_liberty import CORNER, NS, PF, macro_cell, write_macro

ROOT = Path(__file__).resolve().parent.parent

# Logs of sta/ugram_sram16x4.tcl on libraries written from the test inputs of test_macro_liberty,
# so every delay and slack in them is a test figure: sta_clean.txt without constraints,
# sta_constrained.txt with them, sta_fast_clock.txt at an 11 ns clock and sta_unlinked.txt with
# one slice of an unknown cell.
CASES = Path(__file__).resolve().parent / "cases" / "array"


def case(name: str) -> str:
    return (CASES / name).read_text()


@pytest.fixture(scope="module")
def kit() -> Kit:
    return Kit.from_environment()


@pytest.fixture(scope="module")
def grid(kit: Kit):
    slews, loads = kit.table_index(CORNER, "ebufn_2", "Z")
    return [slew * NS for slew in slews], [load * PF for load in loads]


# the sta log

def test_clean_log():
    timing = mapping.parse_array_sta(case("sta_clean.txt"), constraints=False)
    assert sorted(timing.instances) == [f"slice_{bit}" for bit in range(4)]
    assert timing.slacks == {"clock_max": 16.3882, "clock_min": 3.6018, "enable_max": 14.8382, "enable_min": 4.1335}
    assert (timing.worst_max, timing.worst_min) == (14.8382, 3.6018)


def test_constrained_log():
    timing = mapping.parse_array_sta(case("sta_constrained.txt"), constraints=True)
    assert timing.slacks["setup"] == 17.7770 and timing.slacks["hold"] == 2.0370


def test_setup_expected_but_absent():
    with pytest.raises(MappingError, match=r"section setup reports no path \(ADDR, DIN and WE setup\)"):
        mapping.parse_array_sta(case("sta_clean.txt"), constraints=True)


def test_setup_reported_but_not_expected():
    with pytest.raises(MappingError, match="section setup .* reports a path, but the library has no setup"):
        mapping.parse_array_sta(case("sta_constrained.txt"), constraints=False)


def test_fast_clock_breaks_the_clock_checks():
    with pytest.raises(MappingError, match="breaks the slices' pulse width or period") as caught:
        mapping.parse_array_sta(case("sta_fast_clock.txt"), constraints=True)
    assert "slice_0/CLK                            11.0000   12.0000" in str(caught.value)


def test_unlinked_slice_warns():
    with pytest.raises(MappingError, match="Warning 198: .* module ugram_sram16x1_hdll not found"):
        mapping.parse_array_sta(case("sta_unlinked.txt"), constraints=False)


@pytest.mark.parametrize("old, new, message", [
    ("ugram instance slice_3 ugram_sram16x1_hd ugram_sram16x1_hd__tt_025C_1v80/ugram_sram16x1_hd",
     "ugram instance slice_3 ugram_sram16x1_hdll none", "instance slice_3 of ugram_sram16x1_hdll is linked to none"),
    ("ugram instance slice_3 ugram_sram16x1_hd ugram_sram16x1_hd__tt_025C_1v80/ugram_sram16x1_hd",
     "ugram instance slice_3 ugram_sram16x1_hd other/ugram_sram16x1_hdll", "is linked to other/ugram_sram16x1_hdll"),
    ("ugram instance slice_3 ugram_sram16x1_hd ugram_sram16x1_hd__tt_025C_1v80/ugram_sram16x1_hd\n", "",
     "3 instances for the 4 slices"),
    ("ugram instance slice_3", "ugram instance slice_2", "instance slice_2 is listed twice"),
    ("ugram instance slice_3 ugram_sram16x1_hd", "ugram instance slice_3", "unparsed line in section instances"),
    ("ugram: section check_setup\n", "ugram: section check_setup\nWarning: There is 1 unconstrained endpoint.\n",
     "OpenSTA printed a warning or error"),
    ("ugram: section check_setup\n", "ugram: section check_setup\nThere are 4 unclocked register/latch pins.\n",
     "check_setup reported"),
    ("ugram: section clock_checks\n", "ugram: section clock_checks\nError: no clock\n", "warning or error"),
    ("ugram: section end\n", "", "section end is missing"),
    ("ugram: section hold\nNo paths found.\n", "", "section hold is missing"),
    ("             3.6018   slack (MET)", "            -0.1000   slack (VIOLATED)",
     r"section clock_min \(CLK to DOUT, min\) is violated"),
    ("            16.3882   slack (MET)", "", "section clock_max holds 0 slack lines"),
    ("worst slack min 3.6018", "worst slack min -0.5000", "worst min slack is -0.5 ns"),
    ("worst slack max 14.8382\n", "", "no worst max slack"),
    ("worst slack max 14.8382", "worst slack maximum 14.8382", "unparsed line in section worst"),
])
def test_spoilt_log_fails(old: str, new: str, message: str):
    text = case("sta_clean.txt")
    assert old in text
    with pytest.raises(MappingError, match=message):
        mapping.parse_array_sta(text.replace(old, new, 1), constraints=False)


def test_path_outside_the_slices_fails():
    text = case("sta_clean.txt")
    start, end = text.index("ugram: section enable_max"), text.index("ugram: section enable_min")
    section = text[start:end].replace("(ugram_sram16x1_hd)", "(sky130_fd_sc_hd__ebufn_2)")
    with pytest.raises(MappingError, match="section enable_max does not pass through ugram_sram16x1_hd"):
        mapping.parse_array_sta(text[:start] + section + text[end:], constraints=False)


def test_sections_out_of_order_fail():
    text = case("sta_clean.txt")
    start, end = text.index("ugram: section setup"), text.index("ugram: section clock_checks")
    hold = text.index("ugram: section hold")
    swapped = text[:start] + text[hold:end] + text[start:hold] + text[end:]
    with pytest.raises(MappingError, match="are not in the order"):
        mapping.parse_array_sta(swapped, constraints=False)


def test_empty_log_fails():
    with pytest.raises(MappingError, match="section check_setup, instances, .* is missing"):
        mapping.parse_array_sta("", constraints=False)


# runs of Yosys and OpenSTA

@pytest.mark.tools
def test_array_on_a_macro_without_constraints(tmp_path: Path, kit: Kit, grid):
    liberty = write_macro(tmp_path / "macro.lib", macro_cell(grid), kit)
    array = mapping.run_array(liberty, tmp_path / "run")
    assert array.cells == {"ugram_sram16x1_hd": 4}
    assert sorted(array.timing.slacks) == ["clock_max", "clock_min", "enable_max", "enable_min"]
    assert "no setup or hold yet" in mapping.array_summary(array)


@pytest.mark.tools
def test_array_on_a_macro_with_constraints(tmp_path: Path, kit: Kit, grid):
    liberty = write_macro(tmp_path / "macro.lib", macro_cell(grid, constraints=True), kit)
    array = mapping.run_array(liberty, tmp_path / "run")
    assert {"setup", "hold"} <= set(array.timing.slacks)
    assert "| ADDR, DIN and WE setup |" in mapping.array_summary(array)


# The period is written as 12 ns at every clock slew, and the pulse widths (3 and 5 ns at the
# fastest slew) are met by both clocks, so that the period check alone decides.
@pytest.mark.tools
@pytest.mark.parametrize("period, passes", [(12.1, True), (11.9, False)])
def test_clock_just_under_the_period_fails(tmp_path: Path, kit: Kit, grid, period: float, passes: bool):
    cell = macro_cell(grid, constraints=True, high=3 * NS, low=5 * NS, period=12 * NS)
    liberty = write_macro(tmp_path / "macro.lib", cell, kit)
    if passes:
        assert mapping.run_array(liberty, tmp_path / "run", period=period).period == period
    else:
        with pytest.raises(MappingError, match=r"slice_0/CLK\s+11.9000\s+12.0000\s+-0.1000 \(VIOLATED\)"):
            mapping.run_array(liberty, tmp_path / "run", period=period)


@pytest.mark.tools
def test_array_of_an_unknown_cell_fails(tmp_path: Path, kit: Kit, grid):
    liberty = write_macro(tmp_path / "macro.lib", macro_cell(grid), kit)
    netlist = tmp_path / "array.v"
    netlist.write_text(mapping.ARRAY_DESIGN.read_text().replace("    ugram_sram16x1_hd slice_3",
                                                                 "    ugram_sram16x1_hdll slice_3"))
    with pytest.raises(MappingError, match="yosys exited with 1"):
        mapping.run_array(liberty, tmp_path / "run", netlist=netlist)


@pytest.mark.tools
def test_array_with_a_bad_port_fails(tmp_path: Path, kit: Kit, grid):
    liberty = write_macro(tmp_path / "macro.lib", macro_cell(grid), kit)
    netlist = tmp_path / "array.v"
    netlist.write_text(mapping.ARRAY_DESIGN.read_text().replace(".WE(WE), .OE_B(OE_B), .DOUT(DOUT[3])",
                                                                 ".WE(WE), .OE(OE_B), .DOUT(DOUT[3])"))
    with pytest.raises(MappingError, match="yosys exited with 1"):
        mapping.run_array(liberty, tmp_path / "run", netlist=netlist)


def test_library_without_the_slice_fails(tmp_path: Path, kit: Kit, grid):
    liberty = write_macro(tmp_path / "macro.lib", macro_cell(grid), kit)
    other = tmp_path / "other.lib"
    other.write_text(liberty.read_text().replace('cell ("ugram_sram16x1_hd")', 'cell ("ugram_sram16x1_hdll")'))
    with pytest.raises(MappingError, match="0 cell groups named ugram_sram16x1_hd"):
        mapping.run_array(other, tmp_path / "run")


def test_missing_and_garbled_library_fail(tmp_path: Path, kit: Kit, grid):
    with pytest.raises(MappingError, match="no file at"):
        mapping.run_array(tmp_path / "absent.lib", tmp_path / "run")
    liberty = write_macro(tmp_path / "macro.lib", macro_cell(grid), kit)
    cut = tmp_path / "cut.lib"
    cut.write_text(liberty.read_text()[:5000])
    with pytest.raises(MappingError, match="cannot read the slice from"):
        mapping.run_array(cut, tmp_path / "run")


def test_missing_tool_fails(tmp_path: Path, kit: Kit, grid):
    liberty = write_macro(tmp_path / "macro.lib", macro_cell(grid), kit)
    with pytest.raises(MappingError, match="nosta is not on PATH"):
        mapping.run_array(liberty, tmp_path / "run", sta="nosta")


@pytest.mark.tools
def test_array_command(tmp_path: Path, kit: Kit, grid, capsys):
    liberty = write_macro(tmp_path / "macro.lib", macro_cell(grid), kit)
    out = tmp_path / "array" / "hd.md"
    assert cli.main(["array", "--lib", str(liberty), "--out", str(out)]) == 0
    assert "CLK to DOUT, max 16.3882" in capsys.readouterr().out
    assert out.read_text().startswith("# The 16 by 4 array with macro.lib")
    assert (tmp_path / "array" / "hd" / "sta.out").is_file()


@pytest.mark.tools
def test_array_command_on_a_fast_clock(tmp_path: Path, kit: Kit, grid, capsys):
    liberty = write_macro(tmp_path / "macro.lib", macro_cell(grid, constraints=True), kit)
    out = tmp_path / "array" / "hd.md"
    assert cli.main(["array", "--lib", str(liberty), "--out", str(out), "--period", "11"]) == 1
    assert "breaks the slices' pulse width or period" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.tools
def test_array_on_the_committed_macro(tmp_path: Path):
    mapping.run_array(ROOT / "lib" / "ugram_sram16x1_hd__tt_025C_1v80.lib", tmp_path / "run")
