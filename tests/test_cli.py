import json
import shutil
from pathlib import Path

import pytest

from ugram import cli, macro_liberty, results
from ugram.kit import Kit
from ugram.sample import Entry

from test_macro_liberty import macro_cell

ROOT = Path(__file__).resolve().parent.parent
CELLS = "ugram_cells_hd__tt_025C_1v80"
MACRO_LIBRARY = "ugram_sram16x1_hd__tt_025C_1v80"
NS, PF = 1e-9, 1e-12


@pytest.fixture(scope="module")
def committed(tmp_path_factory) -> Path:
    """The committed cell library beside a macro library written with test inputs as its values."""
    folder = tmp_path_factory.mktemp("lib")
    shutil.copy(ROOT / "lib" / f"{CELLS}.lib", folder)
    kit = Kit.from_environment()
    slews, loads = kit.table_index("tt_025C_1v80", "ebufn_2", "Z")
    cell = macro_cell(([slew * NS for slew in slews], [load * PF for load in loads]), constraints=True)
    header = cli.sample.read_committed(folder / f"{CELLS}.lib").header
    macro_liberty.write(kit, header, cell, folder / f"{MACRO_LIBRARY}.lib", "make lib")
    return folder


def write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "ci_sample"
    path.write_text(text)
    return path


def read(tmp_path: Path, committed: Path, text: str):
    return cli.read_sample(write(tmp_path, text), committed)


COMMITTED_LIST = {
    CELLS: [
        Entry("hd", "mux2_1", "combinational", "X", "A0", "refined"),
        Entry("hd", "mux2_1", "combinational", "X", "A1", "refined"),
        Entry("hd", "mux2_1", "combinational", "X", "S", "refined"),
        Entry("hd", "mux2_1", "capacitance", "A0", None, "refined"),
        Entry("hd", "mux2_1", "capacitance", "A1", None, "refined"),
        Entry("hd", "mux2_1", "capacitance", "S", None, "refined"),
        Entry("hd", "dfxtp_1", "rising_edge", "Q", "CLK", "grid"),
        Entry("hd", "dfxtp_1", "setup_rising", "D", "CLK", "grid"),
        Entry("hd", "dfxtp_1", "hold_rising", "D", "CLK", "grid"),
        Entry("hd", "dfxtp_1", "min_pulse_width", "CLK", "CLK", "grid"),
        Entry("hd", "dfxtp_1", "minimum_period", "CLK", "CLK", "grid"),
        Entry("hd", "ebufn_2", "three_state_enable", "Z", "TE_B", "grid"),
        Entry("hd", "ebufn_2", "three_state_disable", "Z", "TE_B", "grid"),
    ],
}


def test_committed_sample_lists_one_table_of_each_arc_kind(committed):
    assert cli.read_sample(ROOT / "signoff" / "ci_sample", committed) == COMMITTED_LIST


def test_committed_sample_against_the_committed_libraries():
    assert cli.read_sample(ROOT / "signoff" / "ci_sample", ROOT / "lib") == COMMITTED_LIST


def test_sample_skips_comments_and_blank_lines(tmp_path, committed):
    listed = read(tmp_path, committed, "# variant cell group pin related mode\n\n"
                                       "hd mux2_1 combinational X S refined  # the select\n"
                                       "hd dfxtp_1 capacitance D - refined # the data input\n")
    assert listed == {CELLS: [Entry("hd", "mux2_1", "combinational", "X", "S", "refined"),
                              Entry("hd", "dfxtp_1", "capacitance", "D", None, "refined")]}
    assert [entry.line for entry in listed[CELLS]] == [3, 4]


@pytest.mark.parametrize("text, message", [
    ("nokit mux2_1 combinational X S refined\n", "unknown library variant nokit"),
    ("hd nocell setup_rising D CLK grid\n", "no description of cell nocell"),
    ("hd ugram_sram16x1_hdll rising_edge DOUT[0] CLK grid\n", "no description of cell ugram_sram16x1_hdll"),
    ("hd mux2_1 full\n", "expected the 6 columns"),
    ("hd dfxtp_1 setup_rising D\n", "expected the 6 columns"),
    ("hd dfxtp_1 falling_edge Q CLK grid\n", "unknown group falling_edge"),
    ("hd dfxtp_1 setup_rising D CLK fast\n", "unknown mode fast"),
    ("hd dfxtp_1 capacitance D CLK refined\n", "a capacitance has no related pin"),
    ("hd dfxtp_1 setup_rising Q CLK grid\n", "setup_rising of dfxtp_1 only on D related to CLK"),
    ("hd mux2_1 setup_rising S CLK grid\n", "rebuilds no setup_rising group of mux2_1"),
    ("hd mux2_1 combinational X S grid\n", "combinational of mux2_1 refined only"),
    ("hd ugram_sram16x1_hd setup_rising ADDR[0] CLK grid\n", "rebuilds no setup_rising group of the macro"),
    ("hd ugram_sram16x1_hd rising_edge DOUT[0] OE_B grid\n", r"only on DOUT\[0\] related to CLK"),
    ("hd ugram_sram16x1_hd rising_edge DOUT[0] CLK refined\n", "rising_edge of the macro ugram_sram16x1_hd grid only"),
    ("hd dfxtp_1 hold_rising D CLK grid\nhd dfxtp_1 hold_rising D CLK grid\n", "listed twice, first on line 1"),
    ("hd dfxtp_1 hold_rising D CLK grid\nhd dfxtp_1 hold_rising D CLK refined\n", "listed twice"),
    ("hd mux2_1 capacitance S - refined\n# other\nhd mux2_1 capacitance S - refined\n", "listed twice, first on line 1"),
    ("# nothing\n", "lists nothing"),
    ("", "lists nothing"),
])
def test_garbled_sample_fails(tmp_path, committed, text, message):
    with pytest.raises(cli.SampleError, match=message):
        read(tmp_path, committed, text)


@pytest.mark.parametrize("text", [
    "hd mux2_1 combinational X S refined\nhd dfxtp_1 setup_rising D\n",
    "hd mux2_1 combinational X S refined\nhd dfxtp_1 setup_rising D CLK grid\nhd dfxtp_1 setup_rising D CLK grid\n",
    "hd mux2_1 combinational X S refined\nhd nocell setup_rising D CLK grid\n",
    "hd mux2_1 combinational X S refined\nhd ebufn_2 capacitance Z - refined\n",
])
def test_garbled_line_is_named(tmp_path, committed, text):
    with pytest.raises(cli.SampleError, match=r"ci_sample:[23]: "):
        read(tmp_path, committed, text)


def test_group_missing_from_the_committed_library_fails(tmp_path, committed):
    folder = tmp_path / "lib"
    shutil.copytree(committed, folder)
    library = cli.sample.read_committed(folder / f"{CELLS}.lib")
    data = cli.sample.find_pin(cli.sample.find_cell(library.cells, "sky130_fd_sc_hd__dfxtp_1", "test"), "D", "test")
    data.timing = [timing for timing in data.timing if timing.timing_type != "hold_rising"]
    cli.liberty.write_library(folder / f"{CELLS}.lib", library.name, library.header, library.cells, "make lib")
    path = write(tmp_path, "hd dfxtp_1 setup_rising D CLK grid\nhd dfxtp_1 hold_rising D CLK grid\n")
    with pytest.raises(cli.SampleError, match="ci_sample:2: .*holds no hold_rising group of pin D"):
        cli.read_sample(path, folder)


def test_missing_committed_library_fails(tmp_path, committed):
    with pytest.raises(cli.SampleError, match="cannot read Liberty file"):
        cli.read_sample(write(tmp_path, "hd mux2_1 combinational X S refined\n"), tmp_path)
    folder = tmp_path / "lib"
    folder.mkdir()
    shutil.copy(committed / f"{CELLS}.lib", folder)
    with pytest.raises(cli.SampleError, match=f"cannot read Liberty file .*{MACRO_LIBRARY}.lib"):
        cli.read_sample(write(tmp_path, "hd ugram_sram16x1_hd rising_edge DOUT[0] CLK grid\n"), folder)


def test_missing_sample_fails(tmp_path):
    with pytest.raises(cli.SampleError, match="no CI sample list"):
        cli.read_sample(tmp_path / "absent")


@pytest.mark.parametrize("text, message", [
    ("nokit mux2_1 combinational X S refined\n", "unknown library variant nokit"),
    ("hd dfxtp_1 hold_rising CLK CLK grid\n", "hold_rising of dfxtp_1 only on D related to CLK"),
])
def test_sample_command_stops_before_any_run(tmp_path, capsys, committed, text, message):
    status = cli.main(["sample", "--list", str(write(tmp_path, text)), "--committed", str(committed),
                       "--results", str(tmp_path / "char"), "--out", str(tmp_path / "lib")])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "lib").exists() and not (tmp_path / "char").exists()


def test_unknown_variant_is_a_clear_error():
    with pytest.raises(SystemExit, match="unknown library variant nokit"):
        cli.open_corner("nokit")


def test_liberty_of_a_missing_result_fails_cleanly(tmp_path, capsys):
    status = cli.main(["liberty", "--cells", "mux2_1", "--results", str(tmp_path), "--out",
                       str(tmp_path / "out.lib")])
    assert status == 1
    assert "no characterisation result" in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


def test_liberty_of_a_garbled_result_fails_cleanly(tmp_path, capsys):
    (tmp_path / "mux2_1.json").write_text("{ not json")
    status = cli.main(["liberty", "--cells", "mux2_1", "--results", str(tmp_path), "--out",
                       str(tmp_path / "out.lib")])
    assert status == 1
    assert "not valid JSON" in capsys.readouterr().err


def test_result_with_a_broken_table_fails(tmp_path):
    data = {"name": "x", "area": 1.0, "pins": [{"name": "A", "direction": "input", "timing": [
        {"related_pin": "B", "timing_type": "combinational",
         "tables": {"cell_rise": {"index_1": [2.0, 1.0], "index_2": [], "values": [0.0, 0.0]}}}]}]}
    path = tmp_path / "x.json"
    path.write_text(json.dumps(data))
    with pytest.raises(results.ResultError, match="strictly increasing"):
        results.load(path)
