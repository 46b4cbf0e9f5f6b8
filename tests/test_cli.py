import json
from pathlib import Path

import pytest

from ugram import cli, results
from ugram.sample import Entry

ROOT = Path(__file__).resolve().parent.parent


def write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "ci_sample"
    path.write_text(text)
    return path


def read(tmp_path: Path, text: str):
    return cli.read_sample(write(tmp_path, text), ROOT / "lib")


def test_committed_sample_lists_the_plan_cells():
    assert cli.read_sample(ROOT / "signoff" / "ci_sample", ROOT / "lib") == {"hd": [
        Entry("hd", "mux2_1", "full"),
        Entry("hd", "dfxtp_1", "rising_edge", "CLK"),
        Entry("hd", "dfxtp_1", "setup_rising", "D"),
        Entry("hd", "dfxtp_1", "hold_rising", "D"),
        Entry("hd", "dfxtp_1", "min_pulse_width", "CLK"),
        Entry("hd", "ebufn_2", "three_state_enable", "TE_B"),
        Entry("hd", "ebufn_2", "three_state_disable", "TE_B"),
    ]}


def test_sample_skips_comments_and_blank_lines(tmp_path):
    listed = read(tmp_path, "# library cell table pin\n\nhd mux2_1 full  # the mux\n"
                            "hd dfxtp_1 capacitance D # the data input\n")
    assert listed == {"hd": [Entry("hd", "mux2_1", "full"), Entry("hd", "dfxtp_1", "capacitance", "D")]}
    assert [entry.line for entry in listed["hd"]] == [3, 4]


@pytest.mark.parametrize("text, message", [
    ("nokit mux2_1 full\n", "unknown library variant nokit"),
    ("nokit dfxtp_1 setup_rising D\n", "unknown library variant nokit"),
    ("hd nocell full\n", "no description of cell nocell"),
    ("hd nocell setup_rising D\n", "no description of cell nocell"),
    ("hd mux2_1\n", "expected 'library cell full' or 'library cell table pin'"),
    ("hd mux2_1 part\n", "expected 'library cell full'"),
    ("hd dfxtp_1 full CLK\n", "expected 'library cell full'"),
    ("hd dfxtp_1 setup_rising full\n", "expected 'library cell full'"),
    ("hd dfxtp_1 setup_rising D CLK\n", "expected 'library cell full'"),
    ("hd dfxtp_1 falling_edge CLK\n", "unknown timing type falling_edge"),
    ("hd dfxtp_1 setup_falling D\n", "unknown timing type setup_falling"),
    ("hd dfxtp_1 setup_rising Q\n", "has no input pin Q"),
    ("hd mux2_1 setup_rising S\n", "has no clock"),
    ("hd mux2_1 rising_edge S\n", "holds 0 rising_edge groups of pin X related to S"),
    ("hd dfxtp_1 setup_rising CLK\n", "holds 0 setup_rising groups of pin CLK related to CLK"),
    ("hd dfxtp_1 min_pulse_width D\n", "holds 0 min_pulse_width groups of pin D related to CLK"),
    ("hd dfxtp_1 hold_rising D\nhd dfxtp_1 hold_rising D\n", "listed twice"),
    ("hd mux2_1 full\nhd mux2_1 full\n", "listed twice"),
    ("hd dfxtp_1 full\nhd dfxtp_1 hold_rising D\n", "in full and by table at once"),
    ("hd dfxtp_1 hold_rising D\nhd dfxtp_1 full\n", "in full and by table at once"),
    ("# nothing\n", "lists nothing"),
    ("", "lists nothing"),
])
def test_garbled_sample_fails(tmp_path, text, message):
    with pytest.raises(cli.SampleError, match=message):
        read(tmp_path, text)


def test_garbled_line_is_named(tmp_path):
    with pytest.raises(cli.SampleError, match=r"ci_sample:2: "):
        read(tmp_path, "hd mux2_1 full\nhd dfxtp_1 setup_rising\n")


def test_group_missing_from_the_committed_library_fails(tmp_path):
    committed = tmp_path / "lib"
    committed.mkdir()
    text = (ROOT / "lib" / "ugram_cells_hd__tt_025C_1v80.lib").read_text()
    start = text.index("            timing () {\n                related_pin : \"CLK\";\n"
                       "                timing_type : hold_rising;")
    end = text.index("        pin (\"Q\")")
    (committed / "ugram_cells_hd__tt_025C_1v80.lib").write_text(text[:start] + "        }\n" + text[end:])
    path = write(tmp_path, "hd dfxtp_1 setup_rising D\nhd dfxtp_1 hold_rising D\n")
    with pytest.raises(cli.SampleError, match="ci_sample:2: .*holds 0 hold_rising groups of pin D"):
        cli.read_sample(path, committed)


def test_missing_committed_library_fails(tmp_path):
    with pytest.raises(cli.SampleError, match="cannot read Liberty file"):
        cli.read_sample(write(tmp_path, "hd mux2_1 full\n"), tmp_path)


def test_missing_sample_fails(tmp_path):
    with pytest.raises(cli.SampleError, match="no CI sample list"):
        cli.read_sample(tmp_path / "absent")


@pytest.mark.parametrize("text, message", [
    ("nokit mux2_1 full\n", "unknown library variant nokit"),
    ("hd dfxtp_1 hold_rising CLK\n", "holds 0 hold_rising groups"),
])
def test_sample_command_stops_before_any_run(tmp_path, capsys, text, message):
    status = cli.main(["sample", "--list", str(write(tmp_path, text)), "--committed", str(ROOT / "lib"),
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
