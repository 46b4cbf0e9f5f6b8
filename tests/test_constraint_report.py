import json
from pathlib import Path

import pytest

from ugram import arcs, input_deck, macro_constraints as constraints, report, results
from ugram.report import ReportError
from ugram.results import Cell, Pin, Table, Timing


def tables() -> list[Timing]:
    slews = list(arcs.CONSTRAINT_SLEWS)
    found = []
    for number, test in enumerate(constraints.TESTS):
        entries = {}
        for edge in arcs.EDGES:
            values = [[(30 + 5 * i - j - 10 * number) * 1e-12 for j in range(5)] for i in range(5)]
            pairs = [[[value, value - 0.4e-12] for value in row] for row in values]
            entries[f"{edge}_constraint"] = Table(index_1=slews, index_2=slews, values=values,
                                                  variable_1="related_pin_transition",
                                                  variable_2="constrained_pin_transition", brackets=pairs)
        found.append(Timing(related_pin="CLK", timing_type=f"{test}_rising", tables=entries))
    return found


def row(pin: str, key: list, reference: float, value: float) -> dict:
    return {"pin": pin, "point": key, "reference": reference, "value": value, "bound": 1e-12,
            "passed": abs(value - reference) <= 1e-12, "bracket": [value, value - 0.3e-12]}


def checks(disagree: str | None = None) -> dict:
    pins = {}
    for pin in input_deck.PINS[1:]:
        moved = 1.5e-12 if pin == disagree else 0.2e-12
        rows = [row(pin, [test, edge, 0.05e-9, 0.05e-9], 30e-12, 30e-12 + moved)
                for test in constraints.TESTS for edge in arcs.EDGES]
        pins[pin] = {"rows": rows, "agrees": pin != disagree}
    rows = [row("slice", [test, edge, 0.15e-9, 0.15e-9], 40e-12, 40.4e-12)
            for test in constraints.TESTS for edge in arcs.EDGES]
    return {"wall": {"reference": 100.0, "slice": 20.0, "pins": 30.0, "total": 150.0},
            "slice": {"rows": rows, "point": [0.15e-9, 0.15e-9],
                      "references": {"deck": {"rise": 481e-12, "fall": 407e-12},
                                     "slice": {"rise": 481.1e-12, "fall": 407.1e-12}}},
            "pins": pins}


def written(tmp_path: Path, data: dict) -> tuple[Path, Path]:
    cell = constraints.constraint_cell("hd", {pin: tables() for pin in input_deck.PINS}, ["a note"])
    results.save(cell, tmp_path / "constraints.json")
    (tmp_path / "checks.json").write_text(json.dumps(data))
    return tmp_path / "constraints.json", tmp_path / "checks.json"


def test_section_holds_tables_pins_and_slice(tmp_path):
    text = "\n".join(report.constraint_section(*written(tmp_path, checks())))
    assert text.startswith("## Setup and hold")
    assert "ADDR[1], ADDR[2], ADDR[3], DIN[0], WE agree with it" in text
    for heading in ("## Timing tables", "## Bracketing pairs", "### ADDR[0] from CLK, setup_rising, rise_constraint",
                    "## Pins against ADDR[0]", "## Input deck against the slice"):
        assert heading in text, heading
    assert "| 0.15 | 30.0 / 29.6 | 29.0 / 28.6 |" in text
    assert "| WE | hold | fall | 0.05 | 0.05 | 30.00 | 30.20 | 30.20 / 29.90 | +0.20 | pass |" in text
    assert "| setup | rise | 0.15 | 0.15 | 40.00 | 40.40 | 40.40 / 40.10 | +0.40 | pass |" in text
    assert "481.00 ps rising" in text


def test_section_names_a_pin_characterised_in_full(tmp_path):
    text = "\n".join(report.constraint_section(*written(tmp_path, checks("DIN[0]"))))
    assert "DIN[0] differ from it and were characterised in full" in text
    assert "### DIN[0] from CLK, hold_rising, fall_constraint" in text
    assert "| DIN[0] | setup | rise | 0.05 | 0.05 | 30.00 | 31.50 | 31.50 / 31.20 | +1.50 | MISS |" in text


def test_section_without_checks(tmp_path):
    found, _ = written(tmp_path, checks())
    with pytest.raises(ReportError, match="run ugram macro-constraints first"):
        report.constraint_section(found, tmp_path / "missing.json")


@pytest.mark.parametrize("edit, message", [
    (lambda data: data.pop("slice"), "has no slice"),
    (lambda data: data["pins"].pop("WE"), "no check of WE"),
    (lambda data: data["slice"]["rows"][0].pop("bracket"), "garbled row"),
    (lambda data: data["slice"]["rows"][0].update(passed=False), "does not follow from its values"),
])
def test_section_garbled_checks(tmp_path, edit, message):
    data = checks()
    edit(data)
    with pytest.raises(ReportError, match=message):
        report.constraint_section(*written(tmp_path, data))


def test_section_not_json(tmp_path):
    found, path = written(tmp_path, checks())
    path.write_text("{")
    with pytest.raises(ReportError, match="not valid JSON"):
        report.constraint_section(found, path)


def test_section_without_a_pin(tmp_path):
    found, path = written(tmp_path, checks())
    cell = results.load(found)
    results.save(Cell(name=cell.name, area=0.0, pins=cell.pins[:-1]), found)
    with pytest.raises(ReportError, match="lacks the pins WE"):
        report.constraint_section(found, path)


def test_constraint_cell_needs_every_pin():
    with pytest.raises(constraints.ConstraintError, match="no setup and hold tables for WE"):
        constraints.constraint_cell("hd", {pin: tables() for pin in input_deck.PINS[:-1]}, [])
    with pytest.raises(constraints.ConstraintError, match="holds \\['setup_rising'\\]"):
        constraints.constraint_cell("hd", {pin: tables()[:1] for pin in input_deck.PINS}, [])


def test_constraint_cell_round_trip(tmp_path):
    found, _ = written(tmp_path, checks())
    cell = results.load(found)
    assert cell.name == "ugram_sram16x1_hd"
    assert [pin.name for pin in cell.pins] == list(input_deck.PINS)
    assert all([timing.related_pin for timing in pin.timing] == ["CLK", "CLK"] for pin in cell.pins)
