import json
from pathlib import Path

import pytest

from ugram import cli, results

ROOT = Path(__file__).resolve().parent.parent


def write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "ci_sample"
    path.write_text(text)
    return path


def test_committed_sample_lists_the_plan_cells():
    assert cli.read_sample(ROOT / "signoff" / "ci_sample") == {"hd": ["mux2_1", "dfxtp_1"]}


def test_sample_skips_comments_and_blank_lines(tmp_path):
    path = write(tmp_path, "# library cell extent\n\nhd mux2_1 full  # the mux\n")
    assert cli.read_sample(path) == {"hd": ["mux2_1"]}


@pytest.mark.parametrize("text, message", [
    ("nokit mux2_1 full\n", "unknown library variant nokit"),
    ("hd nocell full\n", "no description of cell nocell"),
    ("hd mux2_1\n", "expected 'library cell full'"),
    ("hd mux2_1 part\n", "expected 'library cell full'"),
    ("# nothing\n", "lists nothing"),
])
def test_garbled_sample_fails(tmp_path, text, message):
    with pytest.raises(cli.SampleError, match=message):
        cli.read_sample(write(tmp_path, text))


def test_missing_sample_fails(tmp_path):
    with pytest.raises(cli.SampleError, match="no CI sample list"):
        cli.read_sample(tmp_path / "absent")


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
