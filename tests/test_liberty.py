import copy
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from ugram import results
from ugram.liberty import LibertyError, library_scales, read_library, read_period, read_table, write_library
from ugram.results import Cell, Pin, Table, Timing

PS = 1e-12
FF = 1e-15
SLEWS = [10 * PS, 500 * PS]
LOADS = [0.5 * FF, 5 * FF, 20 * FF]
CONSTRAINT = ("related_pin_transition", "constrained_pin_transition")


def header(time_unit: str = "1ns") -> dict:
    thresholds = {
        f"{kind}_pct_{edge}": percent
        for kind, percent in (("input_threshold", 50.0), ("output_threshold", 50.0),
                              ("slew_lower_threshold", 20.0), ("slew_upper_threshold", 80.0))
        for edge in ("rise", "fall")
    }
    return {
        "time_unit": time_unit, "voltage_unit": "1V", "current_unit": "1mA", "leakage_power_unit": "1nW",
        "pulling_resistance_unit": "1kohm", "capacitive_load_unit": (1.0, "pf"), **thresholds,
        "slew_derate_from_library": 1.0, "nom_process": 1.0, "nom_temperature": 25.0, "nom_voltage": 1.8,
        "default_operating_conditions": "tt_025C_1v80",
        "operating_conditions": {"name": "tt_025C_1v80", "voltage": 1.8, "process": 1.0, "temperature": 25.0},
        "voltage_map": {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0},
    }


def delay(base: float) -> Table:
    return Table(SLEWS, LOADS, [[base + i * 40 * PS + j * 15 * PS for j in range(3)] for i in range(2)])


def constraint(base: float) -> Table:
    return Table([10 * PS, 900 * PS], [10 * PS, 700 * PS], [[base, base + 20 * PS], [base - 30 * PS, base]],
                 *CONSTRAINT)


def period_table() -> Table:
    return Table([10 * PS, 900 * PS], [], [430 * PS, 575 * PS], "related_pin_transition", "")


def rise(base: float) -> dict[str, Table]:
    return {"cell_rise": delay(base), "rise_transition": delay(base / 2)}


def cells(slew: float = 500 * PS) -> list[Cell]:
    tables = {"cell_rise": delay(123.45 * PS), "cell_fall": delay(80 * PS),
              "rise_transition": delay(60 * PS), "fall_transition": delay(50 * PS)}
    nand = Cell("test_nand2", 4.5, [
        Pin("A", "input", 1.5 * FF, 1.4 * FF, 1.6 * FF),
        Pin("B", "input", 1.7 * FF),
        Pin("Y", "output", function="!(A&B)", max_capacitance=20 * FF, timing=[
            Timing("A", "combinational", tables, "negative_unate"),
            Timing("B", "combinational", rise(140 * PS), "negative_unate"),
            Timing("B", "combinational", rise(150 * PS), "negative_unate", "A", "A"),
        ]),
    ])
    nand.pins[2].timing[0].tables["cell_rise"].index_1 = [10 * PS, slew]

    pulse = Table([10 * PS, 900 * PS], [], [200 * PS, 260 * PS], "related_pin_transition")
    clock_to_q = {name: delay(base) for name, base in
                  (("cell_rise", 300 * PS), ("cell_fall", 310 * PS), ("rise_transition", 40 * PS),
                   ("fall_transition", 35 * PS))}
    dff = Cell("test_dff", 20.0, [
        Pin("CLK", "input", 1.8 * FF, clock=True, max_transition=1.5e-9, timing=[
            Timing("CLK", "min_pulse_width", {"rise_constraint": pulse, "fall_constraint": pulse}),
            Timing("CLK", "minimum_period", {"rise_constraint": period_table(), "fall_constraint": period_table()}),
        ]),
        Pin("D", "input", 1.7 * FF, timing=[
            Timing("CLK", "setup_rising", {"rise_constraint": constraint(60 * PS),
                                           "fall_constraint": constraint(90 * PS)}),
            Timing("CLK", "hold_rising", {"rise_constraint": constraint(-20 * PS),
                                          "fall_constraint": constraint(-40 * PS)}),
        ]),
        Pin("Q", "output", function="IQ", timing=[Timing("CLK", "rising_edge", clock_to_q, "non_unate")]),
    ], ff={"clocked_on": "CLK", "next_state": "D"})

    scalar = Table([0.0], [], [0.0])
    disable = {"cell_rise": delay(70 * PS), "cell_fall": delay(75 * PS),
               "rise_transition": scalar, "fall_transition": scalar}
    enable = {name: delay(100 * PS) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    ebuf = Cell("test_ebufn", 10.0, [
        Pin("A", "input", 1.6 * FF),
        Pin("TE_B", "input", 2.1 * FF),
        Pin("Z", "output", 2.5 * FF, function="A", three_state="TE_B", timing=[
            Timing("A", "combinational", enable, "positive_unate"),
            Timing("TE_B", "three_state_enable", enable, "negative_unate"),
            Timing("TE_B", "three_state_disable", disable, "positive_unate"),
        ]),
    ])
    return [nand, dff, ebuf]


@pytest.fixture
def written(tmp_path: Path) -> Path:
    path = tmp_path / "test_lib.lib"
    write_library(path, "test_lib", header(), cells(), "make lib")
    return path


def test_values_and_units(written: Path):
    library = read_library(written)
    index_1, index_2, values = read_table(library, "test_nand2", "Y", "A", "combinational", "cell_rise")
    assert list(index_1) == [0.01, 0.5]
    assert list(index_2) == [0.0005, 0.005, 0.02]
    assert values[0][0] == 0.12345
    assert values[1][2] == pytest.approx(0.19345, abs=1e-9)

    time, capacitance = library_scales(library)
    assert values[0][0] * time == pytest.approx(1.2345e-10, rel=1e-9)
    pin = next(group for group in library.get_groups("cell")[0].get_groups("pin") if group.args[0] == "A")
    assert pin["capacitance"] == 0.0015
    assert pin["capacitance"] * capacitance == pytest.approx(1.5e-15, rel=1e-9)


def test_constraint_and_pulse_tables(written: Path):
    library = read_library(written)
    index_1, index_2, values = read_table(library, "test_dff", "D", "CLK", "hold_rising", "fall_constraint")
    assert list(index_1) == [0.01, 0.9] and list(index_2) == [0.01, 0.7]
    assert values.tolist() == [[-0.04, -0.02], [-0.07, -0.04]]
    index_1, index_2, values = read_table(library, "test_dff", "CLK", "CLK", "min_pulse_width", "rise_constraint")
    assert list(index_1) == [0.01, 0.9] and index_2.size == 0 and values.tolist() == [0.2, 0.26]


def test_minimum_period_round_trip(tmp_path: Path, written: Path):
    text = written.read_text()
    assert text.count("timing_type : minimum_period;") == 1
    index, values = read_period(read_library(written), "test_dff", "CLK")
    assert index.tolist() == [0.01, 0.9] and values.tolist() == [0.43, 0.575]

    dff = cells()[1]
    results.save(dff, tmp_path / "test_dff.json")
    assert results.load(tmp_path / "test_dff.json") == dff


def period_of(library_cells) -> Timing:
    return library_cells[1].pins[0].timing[1]


def scalar_period(library_cells, library_header):
    for name in ("rise_constraint", "fall_constraint"):
        period_of(library_cells).tables[name] = Table([10 * PS], [], [430 * PS], "related_pin_transition", "")


def unequal_period(library_cells, library_header):
    period_of(library_cells).tables["fall_constraint"] = Table([10 * PS, 900 * PS], [], [430 * PS, 576 * PS],
                                                               "related_pin_transition", "")


def lone_period(library_cells, library_header):
    del period_of(library_cells).tables["fall_constraint"]


def period_by_two_slews(library_cells, library_header):
    for name in ("rise_constraint", "fall_constraint"):
        period_of(library_cells).tables[name] = constraint(430 * PS)


@pytest.mark.parametrize("spoil, message", [
    (scalar_period, "written as a scalar, which OpenSTA ignores"),
    (unequal_period, "rise_constraint and fall_constraint hold different periods"),
    (lone_period, "holds exactly rise_constraint and fall_constraint, not rise_constraint"),
    (period_by_two_slews, "by related_pin_transition alone"),
])
def test_bad_period_writes_nothing(tmp_path: Path, spoil, message: str):
    library_cells = cells()
    spoil(library_cells, None)
    with pytest.raises(LibertyError, match=f"cell test_dff pin CLK timing CLK minimum_period.*{message}"):
        write_library(tmp_path / "test_lib.lib", "test_lib", header(), library_cells, "make lib")
    assert list(tmp_path.iterdir()) == []


PERIOD_VALUES = 'values ("0.43, 0.575");'


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("timing_type : minimum_period;", "timing_type : min_period;"),
     "minimum_period.*0 matching timing groups"),
    (lambda text: text.replace(PERIOD_VALUES, 'values ("0.43, 0.5x75");', 1), "garbled number list"),
    (lambda text: text.replace(PERIOD_VALUES, 'values ("0.43, 0.58");', 1), "hold different periods"),
    (lambda text: text.replace("fall_constraint (pulse_template_2) {\n" + " " * 20 + 'index_1 ("0.01, 0.9");\n'
                               + " " * 20 + PERIOD_VALUES, "fall_constraint (scalar) {\n" + " " * 20
                               + 'values ("0.43");'), "fall_constraint: not a table by the clock's slew alone"),
])
def test_bad_period_group_fails_to_read(tmp_path: Path, written: Path, edit, message: str):
    text = written.read_text()
    spoiled = edit(text)
    assert spoiled != text
    path = tmp_path / "spoiled.lib"
    path.write_text(spoiled)
    with pytest.raises(LibertyError, match=message):
        read_period(read_library(path), "test_dff", "CLK")


def test_scalar_table(written: Path):
    assert "rise_transition (scalar) {" in written.read_text()
    index_1, index_2, values = read_table(read_library(written), "test_ebufn", "Z", "TE_B", "three_state_disable",
                                          "rise_transition")
    assert index_1.size == 0 and index_2.size == 0 and values.tolist() == [0.0]


def test_templates(written: Path):
    templates = [group.args[0] for group in read_library(written).get_groups("lu_table_template")]
    assert templates == ["delay_template_2x3", "pulse_template_2", "constraint_template_2x2"]


@pytest.mark.parametrize("slew, largest", [(1.2e-9, 1.2), (0.6e-9, 0.9)])
def test_default_max_transition(tmp_path: Path, slew: float, largest: float):
    path = tmp_path / "test_lib.lib"
    write_library(path, "test_lib", header(), cells(slew), "make lib")
    assert read_library(path)["default_max_transition"] == largest


def test_when_selection(written: Path):
    library = read_library(written)
    assert read_table(library, "test_nand2", "Y", "B", "combinational", "cell_rise")[2][0][0] == 0.14
    assert read_table(library, "test_nand2", "Y", "B", "combinational", "cell_rise", when="A")[2][0][0] == 0.15
    with pytest.raises(LibertyError, match="0 matching"):
        read_table(library, "test_nand2", "Y", "B", "combinational", "cell_rise", when="!A")


def test_ambiguous_timing(tmp_path: Path):
    library_cells = cells()
    library_cells[0].pins[2].timing[2].when = None
    library_cells[0].pins[2].timing[2].sdf_cond = None
    path = tmp_path / "test_lib.lib"
    write_library(path, "test_lib", header(), library_cells, "make lib")
    with pytest.raises(LibertyError, match="2 matching"):
        read_table(read_library(path), "test_nand2", "Y", "B", "combinational", "cell_rise")


def test_generated_comment(written: Path):
    first = written.read_text().splitlines()[0]
    assert "Generated by ugram" in first and '"make lib"' in first
    assert "edit" in written.read_text().splitlines()[1]


def test_rebuild_is_identical(tmp_path: Path, written: Path):
    again = tmp_path / "again.lib"
    write_library(again, "test_lib", header(), cells(), "make lib")
    assert again.read_bytes() == written.read_bytes()


def nan_value(library_cells, library_header):
    library_cells[0].pins[2].timing[0].tables["cell_fall"].values[1][2] = math.nan


def infinite_capacitance(library_cells, library_header):
    library_cells[1].pins[1].capacitance = math.inf


def short_row(library_cells, library_header):
    library_cells[1].pins[2].timing[0].tables["rise_transition"].values[1].pop()


def stray_related_pin(library_cells, library_header):
    library_cells[1].pins[1].timing[0].related_pin = "CK"


def lone_delay(library_cells, library_header):
    del library_cells[2].pins[2].timing[0].tables["fall_transition"]


def unknown_time_unit(library_cells, library_header):
    library_header["time_unit"] = "1fortnight"


def unknown_capacitance_unit(library_cells, library_header):
    library_header["capacitive_load_unit"] = (1.0, "uf")


def missing_header(library_cells, library_header):
    del library_header["slew_derate_from_library"]


@pytest.mark.parametrize("spoil, message", [
    (nan_value, "cell test_nand2 pin Y timing A combinational table cell_fall: value nan"),
    (infinite_capacitance, "cell test_dff pin D capacitance: value inf"),
    (short_row, "cell test_dff pin Q timing CLK rising_edge table rise_transition: table values do not match"),
    (stray_related_pin, "cell test_dff pin D timing CK setup_rising: related_pin 'CK' is not a pin"),
    (lone_delay, "cell test_ebufn pin Z timing A combinational: cell_fall and fall_transition must be given"),
    (unknown_time_unit, "unknown time_unit '1fortnight'"),
    (unknown_capacitance_unit, "unknown capacitive_load_unit"),
    (missing_header, "header has no slew_derate_from_library"),
])
def test_bad_input_writes_nothing(tmp_path: Path, spoil, message: str):
    library_cells, library_header = cells(), copy.deepcopy(header())
    spoil(library_cells, library_header)
    with pytest.raises(LibertyError, match=message):
        write_library(tmp_path / "test_lib.lib", "test_lib", library_header, library_cells, "make lib")
    assert list(tmp_path.iterdir()) == []


def test_failed_rewrite_keeps_old_file(written: Path):
    before = written.read_bytes()
    library_cells = cells()
    library_cells[0].pins[2].timing[0].tables["cell_rise"].values[0][0] = math.nan
    with pytest.raises(LibertyError):
        write_library(written, "test_lib", header(), library_cells, "make lib")
    assert written.read_bytes() == before
    assert [path.name for path in written.parent.iterdir()] == [written.name]


def test_missing_file(tmp_path: Path):
    with pytest.raises(LibertyError, match="absent.lib"):
        read_library(tmp_path / "absent.lib")


def test_garbled_file(tmp_path: Path, written: Path):
    text = written.read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(LibertyError, match="cut.lib"):
        read_library(cut)


def test_garbled_values(tmp_path: Path, written: Path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(written.read_text().replace('values ("0.2, 0.26")', 'values ("0.2, x0.26")'))
    with pytest.raises(LibertyError, match="garbled number list"):
        read_table(read_library(garbled), "test_dff", "CLK", "CLK", "min_pulse_width", "rise_constraint")


def tool_output(command: list[str]) -> str:
    tool = shutil.which(command[0])
    assert tool, f"{command[0]} is not on PATH"
    run = subprocess.run([tool, *command[1:]], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    return output


@pytest.mark.tools
def test_opensta_reads(tmp_path: Path, written: Path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {written}\n")
    output = tool_output(["sta", "-no_init", "-exit", str(script)])
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output


@pytest.mark.tools
def test_yosys_reads(written: Path):
    output = tool_output(["yosys", "-q", "-p", f"read_liberty -lib {written}"])
    assert "warning" not in output.lower() and "error" not in output.lower(), output


def test_committed_cell_library_is_written_again_byte_for_byte(tmp_path: Path):
    from ugram import sample

    committed = Path(__file__).resolve().parent.parent / "lib" / "ugram_cells_hd__tt_025C_1v80.lib"
    library = sample.read_committed(committed)
    again = tmp_path / committed.name
    write_library(again, library.name, library.header, library.cells, "make lib")
    assert again.read_bytes() == committed.read_bytes()
