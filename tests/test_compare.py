import math

import pytest

from ugram import arcs, compare, pulse
from ugram.compare import Comparison, GateError
from ugram.kit import Kit

INDEX = [0.01, 0.05, 0.15, 0.5, 1.5]
PS = 1e-12


@pytest.fixture(scope="module")
def kit_slews() -> list[float]:
    kit = Kit.from_environment()
    slews, _ = kit.table_index("tt_025C_1v80", kit.full_name("mux2_1"), "X")
    return slews


# unseen points

def test_third_first_interval():
    assert compare.third(INDEX, 0) == pytest.approx(0.023333333333, rel=1e-10)


def test_third_last_interval():
    assert compare.third(INDEX, 3) == pytest.approx(0.833333333333, rel=1e-10)


@pytest.mark.parametrize("interval", [-1, 4, 7])
def test_third_outside_index(interval):
    with pytest.raises(GateError, match=f"interval {interval}"):
        compare.third(INDEX, interval)


def test_third_one_value_index():
    with pytest.raises(GateError):
        compare.third([0.01], 0)


def test_unseen_on_index():
    with pytest.raises(GateError, match="0.05"):
        compare.unseen(0.05, INDEX)
    with pytest.raises(GateError, match="0.15"):
        compare.unseen(0.15, [0.02, 0.04], INDEX)


@pytest.mark.parametrize("scale", [1 + 0.9e-6, 1 - 0.9e-6])
def test_unseen_within_tolerance(scale):
    with pytest.raises(GateError):
        compare.unseen(0.05 * scale, INDEX)


@pytest.mark.parametrize("scale", [1 + 1.1e-6, 1 - 1.1e-6])
def test_unseen_just_outside(scale):
    compare.unseen(0.05 * scale, INDEX)


def test_unseen_between_values():
    compare.unseen(compare.third(INDEX, 1), INDEX, [0.02, 0.2])


def test_unseen_garbled_point():
    with pytest.raises(GateError):
        compare.unseen(math.nan, INDEX)


# bounds

def comparison(table: float, fresh: float, bound: float, unit: str = "s") -> Comparison:
    return Comparison("setup rise_constraint", "clock 0.0233 ns, data 0.0233 ns", table, fresh, bound, unit)


@pytest.mark.parametrize("table", [80 * PS, -30 * PS])
def test_constraint_bound(table):
    for side in (1, -1):
        assert comparison(table, table + side * 4.999 * PS, compare.CONSTRAINT_GATE).passed
        assert not comparison(table, table + side * 5.001 * PS, compare.CONSTRAINT_GATE).passed


def test_time_bound_floor_and_percent():
    # the floor wins below 40 ps and the percentage above
    assert compare.time_bound(10 * PS) == pytest.approx(2 * PS)
    assert compare.time_bound(39 * PS) == pytest.approx(2 * PS)
    assert compare.time_bound(60 * PS) == pytest.approx(3 * PS)
    assert compare.time_bound(300 * PS) == pytest.approx(15 * PS)
    assert compare.time_bound(-300 * PS) == pytest.approx(15 * PS)


@pytest.mark.parametrize("value, bound", [(10 * PS, 2 * PS), (300 * PS, 15 * PS)])
def test_time_bound_gate(value, bound):
    for side in (1, -1):
        assert comparison(value + side * bound * 0.999, value, compare.time_bound(value)).passed
        assert not comparison(value + side * bound * 1.001, value, compare.time_bound(value)).passed


def test_capacitance_bound():
    # 5% of 2 fF
    bound = compare.capacitance_bound(2e-15)
    assert bound == pytest.approx(0.1e-15)
    for side in (1, -1):
        assert comparison(2e-15, 2e-15 + side * 0.0999e-15, bound, "F").passed
        assert not comparison(2e-15, 2e-15 + side * 0.1001e-15, bound, "F").passed


def test_garbled_fresh_value_fails():
    assert not comparison(80 * PS, math.nan, compare.CONSTRAINT_GATE).passed


# report

def test_format_gate():
    text = compare.format_gate([comparison(100 * PS, 106 * PS, 5 * PS),
                                Comparison("rise_capacitance A0", "slew 0.0330 ns", 2e-15, 2.05e-15, 0.1e-15, "F")],
                               "sky130_fd_sc_hd__dfxtp_1")
    lines = text.splitlines()
    assert lines[0] == "## sky130_fd_sc_hd__dfxtp_1"
    assert lines[4] == ("| setup rise_constraint | clock 0.0233 ns, data 0.0233 ns | 100.00 ps | 106.00 ps "
                        "| 6.00 ps | 5.00 ps | MISS |")
    assert lines[5] == "| rise_capacitance A0 | slew 0.0330 ns | 2.00 fF | 2.05 fF | 0.05 fF | 0.10 fF | pass |"
    assert text.endswith("\n") and len(lines) == 6


# chosen points

def test_constraint_cells_reach_last_intervals():
    last = len(arcs.CONSTRAINT_SLEWS) - 2
    assert any(i == last for i, _ in compare.CONSTRAINT_CELLS)
    assert any(j == last for _, j in compare.CONSTRAINT_CELLS)


def test_constraint_points_off_grid():
    # three rounds of midpoints reach eighths of each interval
    grid = arcs.CONSTRAINT_SLEWS
    refined = [low + k / 8 * (high - low) for low, high in zip(grid, grid[1:]) for k in range(9)]
    for cell in compare.CONSTRAINT_CELLS:
        for interval in cell:
            point = compare.third(grid, interval)
            compare.unseen(point, grid)
            assert min(abs(point - value) / point for value in refined) > 0.01


def test_pulse_intervals_reach_last_interval():
    last = len(arcs.CONSTRAINT_SLEWS) - 2
    assert last in compare.PULSE_INTERVALS
    for interval in compare.PULSE_INTERVALS:
        compare.unseen(compare.third(arcs.CONSTRAINT_SLEWS, interval), arcs.CONSTRAINT_SLEWS)


def test_capacitance_intervals_inside_kit_slews(kit_slews):
    for interval in compare.CAPACITANCE_INTERVALS:
        compare.unseen(compare.third(kit_slews, interval), kit_slews)
    assert len(kit_slews) - 2 in compare.CAPACITANCE_INTERVALS


# the constraint gate's searches

def test_constraint_gate_starts_each_search_at_the_table(tmp_path, monkeypatch):
    from test_liberty import cells, header

    from ugram import bisect, liberty, table

    path = tmp_path / "test_lib.lib"
    liberty.write_library(path, "test_lib", header(), cells(), "make lib")
    library = liberty.read_library(path)
    calls = []

    def searches(register, name, found, load, guesses=None, spread=None):
        calls.append((found, guesses, spread))
        # a fresh value 3 ps above the table, inside the gate
        return [bisect.Bracket(guess + 3 * PS, guess + 2.6 * PS, 6) for guess in guesses]

    monkeypatch.setattr(arcs, "run_searches", searches)
    register = arcs.Register(None, "test_dff")
    comparisons = compare.constraint_gate(register, library, "test_dff", "D", 5e-15)
    assert len(calls) == 2
    assert all(spread == compare.CONSTRAINT_GATE for _, _, spread in calls)
    found, guesses, _ = calls[0]
    assert found[0].test == "setup" and found[0].edge == "rise"
    index = [10 * PS, 900 * PS]
    values = [[60 * PS, 80 * PS], [30 * PS, 60 * PS]]
    assert guesses[0] == pytest.approx(table.interpolate(index, index, values, found[0].clock_slew,
                                                         found[0].data_slew))
    assert all(comparison.passed for comparison in comparisons)
    assert comparisons[0].error == pytest.approx(3 * PS)


# pulse widths and period

def clocked_library(tmp_path, period: bool = True):
    from ugram import liberty
    from ugram.results import Table, Timing

    from test_liberty import cells, header

    library_cells = cells()
    clock = library_cells[1].pins[0]
    clock.timing[0].tables = {name: Table([10 * PS, 150 * PS, 1500 * PS], [], values, "related_pin_transition", "")
                              for name, values in (("rise_constraint", [100 * PS, 250 * PS, 2500 * PS]),
                                                   ("fall_constraint", [130 * PS, 250 * PS, 2500 * PS]))}
    clock.timing[1].tables = {name: Table([10 * PS, 150 * PS, 1500 * PS], [], [240 * PS, 525 * PS, 5250 * PS],
                                          "related_pin_transition", "")
                              for name in ("rise_constraint", "fall_constraint")}
    if not period:
        del clock.timing[1]
    path = tmp_path / "clocked.lib"
    liberty.write_library(path, "clocked", header(), library_cells, "pytest")
    return liberty.read_library(path)


def stub_register():
    from test_arcs import corner

    return arcs.Register(corner(), "test_dff")


def test_period_slews_first_and_last_interval():
    assert compare.period_slews([0.01, 0.05, 0.15, 1.5]) == pytest.approx([0.07 / 3, 0.6], rel=1e-9)
    with pytest.raises(GateError, match="2 slews has no interval besides its last"):
        compare.period_slews([0.01, 1.5])


def test_period_gate_against_fresh_searches(tmp_path, monkeypatch):
    library = clocked_library(tmp_path)
    asked = []

    def fresh(register, name, slews, widths, load, expected=None, spread=None):
        asked.extend(zip(slews, widths))
        # the first point 5.5% long, just past its bound, the second 4% short
        values = [1.055 * 335 * PS, 0.96 * 2100 * PS]
        return [pulse.Period(pair, {split: value for split in arcs.pulse.SPLITS}, {split: None for split in
                                                                                  arcs.pulse.SPLITS})
                for pair, value in zip(widths, values)]

    monkeypatch.setattr(arcs, "period_values", fresh)
    first, last = compare.period_gate(stub_register(), library, "test_dff", 9e-15)
    assert [slew for slew, _ in asked] == pytest.approx([(10 + 140 / 3) * PS, (150 + 1350 / 3) * PS])
    assert asked[0][1] == pytest.approx((150 * PS, (130 + 120 / 3) * PS))
    assert first.figure == "minimum_period" and not first.passed
    assert first.table == pytest.approx(335 * PS) and last.table == pytest.approx(2100 * PS)
    assert last.passed


def test_period_gate_without_a_period_fails(tmp_path):
    with pytest.raises(GateError, match="test_dff: .*minimum_period.*0 matching timing groups"):
        compare.period_gate(stub_register(), clocked_library(tmp_path, period=False), "test_dff", 9e-15)


def test_pulse_gate_compares_with_the_ramp(tmp_path, monkeypatch):
    library = clocked_library(tmp_path)

    def fresh(register, name, slews, load, expected=None, spread=None):
        return [{"rise_constraint": 90 * PS, "fall_constraint": 120 * PS} for _ in slews], {}

    monkeypatch.setattr(arcs, "pulse_width_values", fresh)
    rows = compare.pulse_gate(stub_register(), library, "test_dff", 9e-15)
    ramps = {row.where: row.fresh for row in rows if row.where.endswith("(ramp)")}
    # the ramp of a 0.0833 ns clock is 139 ps, above both functional widths, and that of 0.0233 ns is 39 ps
    slow = [compare.third(arcs.CONSTRAINT_SLEWS, i) for i in (1, 2, 3)]
    assert ramps == {f"clock {slew * 1e9:.4f} ns (ramp)": pytest.approx(slew / 0.6) for slew in slow}
    assert [row.fresh for row in rows if row.where == "clock 0.0233 ns"] == [90 * PS, 120 * PS]
