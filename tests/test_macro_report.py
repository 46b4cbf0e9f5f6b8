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


# the pulse-width and period section, from a search on a model of the slice

class Model:
    """Stands in for the slice: a clock works where the high phase reaches 2.3 ns (plus 0.3 ns after a low phase
    under 12 ns) and the low phase 10.3 ns."""

    def __init__(self, corner):
        from ugram import macro_clock

        self.corner = corner
        self.variant = "hd"
        self.step = macro_clock.STEP
        self.operations = macro_clock.PATTERN
        self.load = 3.25e-15

    @property
    def name(self):
        return "model"

    def run(self, name, runs):
        from ugram.macro_clock import Verdict

        found = []
        for slew, clock in runs:
            high = 2.3e-9 + (0.3e-9 if clock.low < 12e-9 else 0.0)
            found.append(Verdict(slew, clock, [] if clock.high >= high and clock.low >= 10.3e-9 else [3], {}, {}))
        return found


@pytest.fixture(scope="module")
def clock_results(corner, tmp_path_factory):
    import json

    from ugram import macro_clock, results

    folder = tmp_path_factory.mktemp("clock")
    cell, checks = macro_clock.characterise(Model(corner), rounds=1, keep=folder / macro_clock.WIDTHS)
    results.save(cell, folder / macro_clock.RESULTS)
    (folder / macro_clock.CHECKS).write_text(json.dumps(checks))
    return folder / macro_clock.RESULTS, folder / macro_clock.CHECKS


def test_clock_section_gives_widths_periods_and_splits(clock_results):
    text = "\n".join(report.clock_section(*clock_results))
    assert "## Pulse widths and period" in text and "### Period at each split" in text
    # the section's own tables sit one level under its heading
    section = text[text.index("## Pulse widths and period"):]
    assert "\n### Timing tables\n" in section and "\n### Bracketing pairs\n" in section
    assert "\n#### CLK from CLK, min_pulse_width, rise_constraint\n" in section
    assert "low phase held at 12 ns" in text and "high phase held at 6 ns" in text
    assert "min_pulse_width" in text and "minimum_period" in text
    # the period is set by the split with the high phase at its width, which needs a 12 ns low phase
    assert "high at minimum" in text


@pytest.mark.parametrize("key", ["pattern", "load", "step", "long", "periods", "wall"])
def test_clock_section_refuses_checks_without_a_part(clock_results, tmp_path, key):
    import json

    results, checks = clock_results
    data = json.loads(checks.read_text())
    del data[key]
    broken = tmp_path / "checks.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(ReportError, match=f"has no {key}"):
        report.clock_section(results, broken)


def test_clock_section_names_the_pattern_that_was_run(clock_results):
    results, checks = clock_results
    text = "\n".join(report.clock_section(results, checks))
    assert "plays the pattern W1@0, R0@1, W0@2, W1@2, R1@2, R0@1, W1@1, each operation by its address" in text


@pytest.mark.parametrize("pattern", ["", 7, None])
def test_clock_section_refuses_a_garbled_pattern(clock_results, tmp_path, pattern):
    import json

    results, checks = clock_results
    data = json.loads(checks.read_text())
    data["pattern"] = pattern
    broken = tmp_path / "checks.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(ReportError, match="not a list of operations"):
        report.clock_section(results, broken)


def test_clock_section_refuses_missing_or_garbled_checks(clock_results, tmp_path):
    results, _ = clock_results
    with pytest.raises(ReportError, match="no pulse-width and period checks"):
        report.clock_section(results, tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    with pytest.raises(ReportError, match="not valid JSON"):
        report.clock_section(results, garbled)
