from pathlib import Path

import pytest

from ugram import arcs, cli, report
from ugram.kit import Kit
from ugram.report import ReportError

# results of the hd slice's characterisation, copied from a make lib run for these tests
RESULTS = Path(__file__).parent / "cases" / "macro" / "ugram_sram16x1_hd.json"


@pytest.fixture(scope="module")
def corner():
    return arcs.Corner.open(Kit.from_environment())


@pytest.fixture
def crosscheck(tmp_path):
    path = tmp_path / "crosscheck.md"
    path.write_text("## Output deck against the slice\n\n| clock slew | load |\n| --- | --- |\n")
    return path


def test_report_holds_every_section(corner, crosscheck, tmp_path):
    out = tmp_path / "report.md"
    report.write_macro_report(corner, RESULTS, crosscheck, out, ["The area is 1 um2."], command="pytest")
    text = out.read_text()
    for heading in ("# ugram characterisation of ugram_sram16x1_hd", "## Timing tables", "## Pin capacitance",
                    "## Output deck against the slice", "## Area"):
        assert heading + "\n" in text or heading + " " in text, heading
    assert "| DOUT[0] (driver off) | 2.970 | OE_B=1, D=1 |" in text
    assert "| OE_B | 3.189 |" in text and "dout_q=1" in text
    assert "`pytest`" in text and "The area is 1 um2." in text


def test_report_needs_the_crosscheck(corner, tmp_path):
    with pytest.raises(ReportError, match="no cross-check report"):
        report.write_macro_report(corner, RESULTS, tmp_path / "absent.md", tmp_path / "out.md", [])
    empty = tmp_path / "empty.md"
    empty.write_text("\n")
    with pytest.raises(ReportError, match="is empty"):
        report.write_macro_report(corner, RESULTS, empty, tmp_path / "out.md", [])
    assert not (tmp_path / "out.md").exists()


def test_report_refuses_garbled_results(corner, crosscheck, tmp_path):
    garbled = tmp_path / "ugram_sram16x1_hd.json"
    garbled.write_text(RESULTS.read_text()[:-200])
    with pytest.raises(Exception, match="not valid JSON"):
        report.write_macro_report(corner, garbled, crosscheck, tmp_path / "out.md", [])


def test_report_command(crosscheck, tmp_path, capsys):
    out = tmp_path / "report.md"
    folder = RESULTS.parent
    assert cli.main(["macro-report", "--results", str(folder), "--crosscheck", str(crosscheck), "--out",
                     str(out), "--command", "pytest"]) == 0
    assert "The area of 948.2 um2" in out.read_text()
    assert cli.main(["macro-report", "--results", str(tmp_path), "--crosscheck", str(crosscheck), "--out",
                     str(out)]) == 1
    assert "no characterisation result" in capsys.readouterr().err
