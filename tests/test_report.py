import shutil
from pathlib import Path

import numpy as np
import pytest

from ugram import arcs, liberty, report, results
from ugram.kit import Kit
from ugram.results import Cell, Pin, ResultError, Table, Timing

CASES = Path(__file__).parent / "cases" / "report"
CELLS = ["mux2_1", "dfxtp_1"]


@pytest.fixture(scope="module")
def corner() -> arcs.Corner:
    return arcs.Corner.open(Kit.from_environment())


@pytest.fixture
def folder(tmp_path: Path) -> Path:
    target = tmp_path / "results"
    shutil.copytree(CASES, target)
    return target


def written(corner, folder: Path, **options) -> str:
    out = folder.parent / "report.md"
    report.write_report(corner, CELLS, folder, out, **options)
    return out.read_text()


def edit(folder: Path, name: str, change) -> None:
    cell = results.load(folder / f"{name}.json")
    change(cell)
    results.save(cell, folder / f"{name}.json")


def group(cell: Cell, pin: str, related: str, timing_type: str, when: str | None = None) -> Timing:
    return next(t for t in cell.pin(pin).timing
                if t.related_pin == related and t.timing_type == timing_type and t.when == when)


# report of the two cells

def test_names_every_group_and_table(corner, folder):
    text = written(corner, folder)
    assert "`make lib`" in text and "tt_025C_1v80" in text and "/opt/pdk/sky130A" in text
    for name in CELLS:
        cell = results.load(folder / f"{name}.json")
        assert f"## {cell.name}" in text
        for pin in cell.pins:
            for timing in pin.timing:
                when = report.when_label(pin, timing)
                for table in timing.tables:
                    assert f"| {pin.name} | {timing.related_pin} | {timing.timing_type} | {when} | {table} |" in text


def test_slowest_group_is_labelled(corner, folder):
    text = written(corner, folder)
    assert "| X | S | combinational | slowest | cell_rise |" in text
    assert "| Q | CLK | rising_edge | - | cell_rise |" in text


def test_listed_miss_is_shown(corner, folder):
    miss = {"round": 3, "kind": "centre", "x1": 0.2e-9, "x2": 0.01e-12, "quantity": "cell_rise",
            "measured": 101e-12, "interpolated": 110e-12, "ok": False}
    edit(folder, "mux2_1", lambda cell: group(cell, "X", "A0", "combinational").tables["cell_rise"]
         .misses.append(miss))
    text = written(corner, folder)
    assert "| X | A0 | combinational | slowest | cell_rise |" in text
    assert "listed miss (1)" in text
    assert "cell_rise at 0.2 ns, 10 fF: measured 101.0 ps, interpolated 110.0 ps." in text


def test_probe_summary_is_shown(corner, folder):
    summary = {"probes": 120, "measured": 96, "bracket_tests": 24, "final_pass": 40, "final_misses": 0,
               "largest_error": 1.234e-12, "largest_relative_error": 0.0051, "simulated_points": 64}
    edit(folder, "dfxtp_1", lambda cell: group(cell, "Q", "CLK", "rising_edge").tables["cell_fall"]
         .probes.update(summary))
    text = written(corner, folder)
    assert "| cell_fall | 7 x 7 | none | 96 / 24 | 1.23 ps (0.5%) | none |" in text


def test_bracket_table_shows_both_ends(corner, folder):
    cell = results.load(folder / "dfxtp_1.json")
    setup = group(cell, "D", "CLK", "setup_rising").tables["rise_constraint"]
    passing, failing = setup.brackets[0][0]
    text = written(corner, folder)
    assert "#### D from CLK, setup_rising, rise_constraint" in text
    assert f"| 0.01 | {passing * 1e12:.1f} / {failing * 1e12:.1f} |" in text
    assert "The widest bracket is" in text


def test_pin_capacitance_names_state(corner, folder):
    text = written(corner, folder)
    assert "| S | 2.148 | A0=0, A1=1 | 2.127 | A0=0, A1=1 |" in text


# bad inputs

def test_missing_result_names_path(corner, folder):
    (folder / "dfxtp_1.json").unlink()
    with pytest.raises(ResultError, match=str(folder / "dfxtp_1.json")):
        written(corner, folder)


def test_garbled_json_fails(corner, folder):
    (folder / "dfxtp_1.json").write_text('{"name": "sky130_fd_sc_hd__dfxtp_1", "pins": [')
    with pytest.raises(ResultError, match="not valid JSON"):
        written(corner, folder)


def test_wrong_cell_in_file_fails(corner, folder):
    shutil.copy(folder / "mux2_1.json", folder / "dfxtp_1.json")
    with pytest.raises(report.ReportError, match="holds sky130_fd_sc_hd__mux2_1"):
        written(corner, folder)


def test_garbled_probe_summary_fails(corner, folder):
    edit(folder, "dfxtp_1", lambda cell: group(cell, "Q", "CLK", "rising_edge").tables["cell_rise"]
         .probes.update({"probes": 3}))
    with pytest.raises(report.ReportError, match="probe summary lacks"):
        written(corner, folder)


def test_bracket_that_is_not_the_table_value_fails(corner, folder):
    def change(cell: Cell) -> None:
        group(cell, "D", "CLK", "hold_rising").tables["fall_constraint"].brackets[2][3][0] += 1e-12

    edit(folder, "dfxtp_1", change)
    with pytest.raises(report.ReportError, match="passing ends"):
        written(corner, folder)


def test_missing_brackets_fail(corner, folder):
    def change(cell: Cell) -> None:
        group(cell, "CLK", "CLK", "min_pulse_width").tables["rise_constraint"].brackets = None

    edit(folder, "dfxtp_1", change)
    with pytest.raises(report.ReportError, match="no bracketing pairs"):
        written(corner, folder)


# kit comparison

def kit_tables(corner, scale: float, last_slew: float | None = None) -> tuple[dict, dict, dict]:
    kit = corner.kit
    seconds = liberty.time_scale(corner.liberty["time_unit"])
    farads = liberty.capacitance_scale(corner.liberty["capacitive_load_unit"])

    def table(cell, pin, related, name, timing_type, loads=True) -> Table:
        index_1, index_2, rows = kit.kit_table(corner.liberty_corner, cell, pin, related, name,
                                               timing_type=timing_type)
        index_1 = [x * seconds for x in index_1]
        if last_slew is not None:
            index_1[-1] = last_slew
        if not index_2:
            return Table(index_1, [], [v * seconds * scale for v in rows[0]], variable_1="related_pin_transition",
                         variable_2="")
        index_2 = [x * (farads if loads else seconds) for x in index_2]
        values = [[v * seconds * scale for v in row] for row in rows]
        if loads:
            return Table(index_1, index_2, values)
        return Table(index_1, index_2, values, variable_1="related_pin_transition",
                     variable_2="constrained_pin_transition")

    delays = {name: table("mux2_1", "X", "A0", name, "combinational") for name in arcs.DELAY_TABLES}
    setup = {"rise_constraint": table("dfxtp_1", "D", "CLK", "rise_constraint", "setup_rising", loads=False)}
    pulse = {"fall_constraint": table("dfxtp_1", "CLK", "CLK", "fall_constraint", "min_pulse_width")}
    return delays, setup, pulse


def compared(corner, scale: float, last_slew: float | None = None) -> dict[str, report.KitComparison]:
    delays, setup, pulse = kit_tables(corner, scale, last_slew)
    mux = Cell("sky130_fd_sc_hd__mux2_1", 1.0, [
        Pin("X", "output", timing=[Timing("A0", "combinational", delays, timing_sense="positive_unate")])])
    dff = Cell("sky130_fd_sc_hd__dfxtp_1", 1.0, [
        Pin("CLK", "input", timing=[Timing("CLK", "min_pulse_width", pulse)]),
        Pin("D", "input", timing=[Timing("CLK", "setup_rising", setup)])])
    found = {}
    for cell in (mux, dff):
        items, skipped = report.kit_comparison(corner, cell)
        assert skipped == []
        found.update({item.table if item.figure in ("delay", "slew") else item.figure: item for item in items})
    return found


def test_kit_values_give_no_error(corner):
    found = compared(corner, 1.0)
    for name in arcs.DELAY_TABLES:
        assert found[name].unit == "%" and len(found[name].errors) == 49
        assert found[name].errors == pytest.approx([0.0] * 49, abs=1e-9)
    assert found["setup"].errors == pytest.approx([0.0] * 9, abs=1e-9)
    assert found["pulse width"].errors == pytest.approx([0.0] * 3, abs=1e-9)


def test_scaled_values_give_positive_error(corner):
    found = compared(corner, 1.10)
    for name in arcs.DELAY_TABLES:
        assert found[name].errors == pytest.approx([10.0] * 49)
    _, setup, _ = kit_tables(corner, 1.0)
    expected = [v * 0.1 * 1e12 for row in setup["rise_constraint"].values for v in row]
    assert found["setup"].unit == "ps"
    assert found["setup"].errors == pytest.approx(expected)


def test_kit_points_outside_range_are_left_out(corner):
    last = 1.5e-9
    assert len(compared(corner, 1.0, last_slew=last * (1 - 1e-6))["cell_rise"].errors) == 42
    assert len(compared(corner, 1.0, last_slew=last * (1 + 1e-6))["cell_rise"].errors) == 49


def test_capacitance_compares_with_kit(corner):
    kit_pin = report._kit_pin(corner, "sky130_fd_sc_hd__mux2_1", "S")
    farads = liberty.capacitance_scale(corner.liberty["capacitive_load_unit"])
    rise = float(kit_pin.get("rise_capacitance")) * farads
    fall = float(kit_pin.get("fall_capacitance")) * farads
    cell = Cell("sky130_fd_sc_hd__mux2_1", 1.0, [Pin("S", "input", rise_capacitance=rise * 1.1,
                                                      fall_capacitance=fall * 0.9)])
    items, _ = report.kit_comparison(corner, cell)
    assert [(item.table, item.figure) for item in items] == [("rise_capacitance", "capacitance"),
                                                             ("fall_capacitance", "capacitance")]
    assert items[0].errors == pytest.approx([10.0]) and items[1].errors == pytest.approx([-10.0])


def test_group_without_kit_sense_is_listed(corner, folder):
    text = written(corner, folder)
    assert "- X from S combinational slowest cell_rise (the kit has no timing group of that arc and sense)" in text


# histograms and picks

def test_histogram_edges():
    counts = dict(report.histogram([-20.0001, -20.0, -19.9999, 29.9999, 30.0, -30.0001], report.PERCENT_EDGES))
    assert counts["below -30%"] == 1
    assert counts["-30 to -20%"] == 1
    assert counts["-20 to -10%"] == 2
    assert counts["20 to 30%"] == 1
    assert counts["30% and above"] == 1
    assert sum(counts.values()) == 6


def test_histogram_ps_edges():
    counts = dict(report.histogram([-5.0001, -5.0, 4.9999, 5.0], report.PS_EDGES, "ps"))
    assert counts["-20 to -5 ps"] == 1 and counts["-5 to 5 ps"] == 2 and counts["5 to 20 ps"] == 1


def test_histogram_rejects_nan():
    with pytest.raises(report.ReportError, match="not finite"):
        report.histogram([1.0, float("nan")], report.PERCENT_EDGES)


def test_largest_keeps_sign_in_either_order():
    assert report.largest([-12.0, 5.0]) == -12.0
    assert report.largest([5.0, -12.0]) == -12.0
    assert report.largest([3.0, -2.0]) == 3.0
    assert report.largest([-2.0, 3.0]) == 3.0


def test_widest_bracket_in_either_order():
    assert report.widest_bracket(np.array([[10e-12, 9e-12], [20e-12, 17e-12]])) == pytest.approx(3e-12)
    assert report.widest_bracket(np.array([[20e-12, 17e-12], [10e-12, 9e-12]])) == pytest.approx(3e-12)


# gate and plots

def test_without_gate_says_not_run(corner, folder):
    assert "The unseen-point gate was not run for this report." in written(corner, folder)
    assert "does not exist" in written(corner, folder, gate=folder / "nogate.md")


def test_gate_body_is_included(corner, folder):
    gate = folder.parent / "gate.md"
    gate.write_text("# Unseen-point gate of lib/x.lib\n\n2 points compared, 0 missed.\n\n## sky130_fd_sc_hd__mux2_1\n")
    text = written(corner, folder, gate=gate)
    assert "## Unseen-point gate" in text and "2 points compared, 0 missed." in text
    assert "### sky130_fd_sc_hd__mux2_1" in text and "# Unseen-point gate of" not in text
    assert "not run" not in text


def test_empty_gate_fails(corner, folder):
    gate = folder.parent / "gate.md"
    gate.write_text("\n")
    with pytest.raises(report.ReportError, match="empty"):
        written(corner, folder, gate=gate)


def test_plots_are_written(corner, folder):
    plots = folder.parent / "plots"
    text = written(corner, folder, plots=plots)
    # the cases hold no three-state cell, so no disable figure
    for figure in set(report.CLASSES) - {"disable"}:
        path = plots / f"{figure.replace(' ', '_')}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert str(plots) in text


def test_report_is_reproducible(corner, folder):
    assert written(corner, folder) == written(corner, folder)


# three-state driver

def test_disable_is_its_own_class():
    assert report.figure_class("three_state_disable", "cell_rise") == "disable"
    assert report.figure_class("three_state_disable", "cell_fall") == "disable"
    assert report.figure_class("three_state_enable", "cell_rise") == "delay"
    assert report.unit_of("disable") == "ps"


def test_disable_transitions_are_not_compared(corner):
    cell = results.load(CASES / "ebufn_2.json")
    compared, skipped = report.kit_comparison(corner, cell)
    scalars = [item for item in skipped if "three_state_disable" in item and "scalar" in item]
    assert len(scalars) == 2
    disable = [item for item in compared if item.timing_type == "three_state_disable"]
    assert {item.table for item in disable} == {"cell_rise", "cell_fall"}
    assert all(item.figure == "disable" for item in disable)


# pulse widths set by the ramp, and the period

def ramp_and_period(cell: Cell) -> None:
    """The slowest high width set by the clock's ramp, and a period of two slews beside the widths."""
    widths = group(cell, "CLK", "CLK", "min_pulse_width")
    high = widths.tables["rise_constraint"]
    high.values[-1] = high.brackets[-1][0] + 1e-9
    high.ramp_set = [False] * (len(high.index_1) - 1) + [True]
    high.meets = [0.0612e-9]
    slews = high.index_1[:2]
    period = {name: Table(list(slews), [], [240e-12, 262.5e-12], "related_pin_transition", "",
                          brackets=[[240e-12, None], [262.5e-12, 261.3e-12]], ramp_set=[True, False],
                          splits=["high_at_minimum", "low_at_minimum"])
              for name in ("rise_constraint", "fall_constraint")}
    cell.pin("CLK").timing.append(Timing("CLK", "minimum_period", period))


def test_ramp_set_widths_and_the_period_are_shown(corner, folder):
    edit(folder, "dfxtp_1", ramp_and_period)
    text = written(corner, folder)
    cell = results.load(folder / "dfxtp_1.json")
    high = group(cell, "CLK", "CLK", "min_pulse_width").tables["rise_constraint"]
    assert f"| {high.values[-1] * 1e12:.1f} (ramp) |" in text
    assert "(0.0612 ns) were added to the index" in text
    assert "#### CLK from CLK, minimum_period" in text
    assert "| 0.01 | 240.0 | every split | works at the sum |" in text
    assert "| 0.05 | 262.5 | low at minimum | 262.5 / 261.3 |" in text
    assert "| CLK | CLK | minimum_period | - | rise_constraint | 2 |" in text


def test_ramp_mark_on_a_width_below_its_bracket_fails(corner, folder):
    def change(cell: Cell) -> None:
        ramp_and_period(cell)
        high = group(cell, "CLK", "CLK", "min_pulse_width").tables["rise_constraint"]
        high.values[-1] = high.brackets[-1][0] - 1e-12

    edit(folder, "dfxtp_1", change)
    with pytest.raises(report.ReportError, match="nor above them where the ramp sets them"):
        written(corner, folder)


def test_period_without_splits_fails(corner, folder):
    def change(cell: Cell) -> None:
        ramp_and_period(cell)
        group(cell, "CLK", "CLK", "minimum_period").tables["rise_constraint"].splits = []

    edit(folder, "dfxtp_1", change)
    with pytest.raises(report.ReportError, match="minimum_period: no splits or bracketing pairs"):
        written(corner, folder)
