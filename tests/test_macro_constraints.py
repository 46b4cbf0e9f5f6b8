import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from ugram import arcs, bisect, compare, input_deck, macro_constraints as constraints
from ugram.arcs import Corner
from ugram.compare import GateError
from ugram.macro_constraints import ConstraintError
from ugram.results import Table, Timing

from test_arcs import header

PS = 1e-12


def points(value: float = 40 * PS) -> dict:
    return {(test, edge, clock_slew, data_slew): value
            for test in constraints.TESTS for edge in arcs.EDGES for clock_slew, data_slew in constraints.PIN_POINTS}


def moved(values: dict, key: tuple, by: float) -> dict:
    return {**values, key: values[key] + by}


KEY = ("hold", "fall", 0.15e-9, 0.5e-9)


# pins against the reference pin

def test_pin_points_lie_inside_the_start_grid():
    assert len(constraints.PIN_POINTS) == 3
    for clock_slew, data_slew in constraints.PIN_POINTS:
        assert clock_slew in arcs.CONSTRAINT_SLEWS and data_slew in arcs.CONSTRAINT_SLEWS


def test_equal_pins_agree():
    rows = constraints.compare_pin("WE", points(), points())
    assert len(rows) == 12 and constraints.agrees(rows)


@pytest.mark.parametrize("by", [0.999 * PS, -0.999 * PS])
def test_pin_just_inside(by):
    assert constraints.agrees(constraints.compare_pin("WE", points(), moved(points(), KEY, by)))


@pytest.mark.parametrize("by", [1.001 * PS, -1.001 * PS])
def test_pin_just_past_in_both_orders(by):
    # the pin later than the reference, and the reference later than the pin
    for reference, value in ((points(), moved(points(), KEY, by)), (moved(points(), KEY, by), points())):
        rows = constraints.compare_pin("DIN[0]", reference, value)
        assert not constraints.agrees(rows)
        assert [row.key for row in rows if not row.passed] == [KEY]


@pytest.mark.parametrize("value, message", [
    (None, "not a time"), (float("nan"), "not a time"), ("40e-12", "not a time"), (True, "not a time")])
def test_pin_garbled_value(value, message):
    with pytest.raises(ConstraintError, match=message):
        constraints.compare_pin("WE", points(), {**points(), KEY: value})


def test_pin_missing_point():
    values = points()
    del values[KEY]
    with pytest.raises(ConstraintError, match="WE and ADDR\\[0\\] differ in their points: hold of the data fall"):
        constraints.compare_pin("WE", points(), values)


@pytest.mark.parametrize("key", [("setup", "up", 1e-10, 1e-10), ("recovery", "rise", 1e-10, 1e-10),
                                 ("setup", "rise", -1e-10, 1e-10), "setup"])
def test_pin_garbled_point(key):
    with pytest.raises(ConstraintError, match="is not a \\(test, edge, clock slew, data slew\\) point"):
        constraints.compare_pin("WE", {**points(), key: 1e-12}, points())


def test_pin_without_values():
    with pytest.raises(ConstraintError, match="no values"):
        constraints.compare_pin("WE", points(), {})
    with pytest.raises(ConstraintError, match="did not run"):
        constraints.agrees([])


# grid values of the tables

def timings(value_of=lambda i, j: 10e-12 * i - 1e-12 * j) -> list[Timing]:
    slews = list(arcs.CONSTRAINT_SLEWS)
    found = []
    for test in constraints.TESTS:
        tables = {f"{edge}_constraint": Table(index_1=slews, index_2=slews,
                                              values=[[value_of(i, j) + (edge == "fall") * 1e-12
                                                       for j in range(5)] for i in range(5)],
                                              variable_1="related_pin_transition",
                                              variable_2="constrained_pin_transition")
                  for edge in arcs.EDGES}
        found.append(Timing(related_pin="CLK", timing_type=f"{test}_rising", tables=tables))
    return found


def test_table_values_on_the_grid():
    found = constraints.table_values(timings(), constraints.PIN_POINTS)
    assert len(found) == 12
    assert math.isclose(found[("hold", "fall", 0.15e-9, 0.5e-9)], 20e-12 - 3e-12 + 1e-12)
    assert math.isclose(found[("setup", "rise", 1.5e-9, 0.01e-9)], 40e-12)


def test_table_value_off_the_grid():
    with pytest.raises(ConstraintError, match="0.1 ns is not on the written index"):
        constraints.table_values(timings(), [(0.1e-9, 0.05e-9)])


def test_table_values_without_hold():
    with pytest.raises(ConstraintError, match="no hold_rising"):
        constraints.table_values(timings()[:1], constraints.PIN_POINTS)


def test_table_value_garbled():
    with pytest.raises(ConstraintError, match="is nan"):
        constraints.table_values(timings(lambda i, j: float("nan")), constraints.PIN_POINTS)


# the slice against the deck

def slice_points(value: float = 40 * PS) -> dict:
    clock_slew, data_slew = constraints.CROSS_POINT
    return {(test, edge, clock_slew, data_slew): value for test in constraints.TESTS for edge in arcs.EDGES}


CROSS_KEY = ("setup", "rise", *constraints.CROSS_POINT)


@pytest.mark.parametrize("by", [0.999 * PS, -0.999 * PS])
def test_slice_just_inside(by):
    rows = constraints.compare_slice(slice_points(), moved(slice_points(), CROSS_KEY, by))
    constraints.require_slice(rows)


@pytest.mark.parametrize("by", [1.001 * PS, -1.001 * PS])
def test_slice_just_past_in_both_orders(by):
    for deck, found in ((slice_points(), moved(slice_points(), CROSS_KEY, by)),
                        (moved(slice_points(), CROSS_KEY, by), slice_points())):
        rows = constraints.compare_slice(deck, found)
        with pytest.raises(ConstraintError, match="misses the slice by more than 1 ps, so no setup or hold table "
                                                  "is written: setup of the data rise at clock slew 0.15 ns, "
                                                  "data slew 0.15 ns"):
            constraints.require_slice(rows)


def test_slice_miss_names_its_difference():
    rows = constraints.compare_slice(slice_points(), moved(slice_points(), CROSS_KEY, 1.5 * PS))
    with pytest.raises(ConstraintError, match="deck 40.00 ps, slice 41.50 ps \\(\\+1.50 ps\\)"):
        constraints.require_slice(rows)


def test_slice_garbled_and_missing():
    with pytest.raises(ConstraintError, match="slice: .* is None"):
        constraints.compare_slice(slice_points(), {**slice_points(), CROSS_KEY: None})
    found = slice_points()
    del found[CROSS_KEY]
    with pytest.raises(ConstraintError, match="differ in their points"):
        constraints.compare_slice(slice_points(), found)
    with pytest.raises(ConstraintError, match="no rows, so it did not run"):
        constraints.require_slice([])


# the slice bench's start with CLK high

def slice_bench() -> constraints.SliceRegister:
    corner = Corner(kit=None, liberty=header())
    return constraints.SliceRegister(corner, "ugram_sram16x1_hd", data="ADDR[0]", output="a0_q")


def test_start_high_shifts_every_time():
    spec = {"clock_pwl": "0 0 1e-9 0 1.1e-9 1.8", "data_pwl": "0 1.8 0.5e-9 1.8 0.6e-9 0",
            "t_edge": 1e-9, "t_deadline": 1.5e-9, "tstop": 2e-9, "tmax": 1e-12}
    shifted = slice_bench().start_high(spec)
    start = constraints.START_HIGH
    clock = [float(word) for word in shifted["clock_pwl"].split()]
    assert clock[:4] == [0.0, 1.8, pytest.approx(start - 0.1e-9 / 0.6), 1.8]
    assert clock[4:] == pytest.approx([start, 0, start + 1e-9, 0, start + 1.1e-9, 1.8])
    data = [float(word) for word in shifted["data_pwl"].split()]
    assert data == pytest.approx([0, 1.8, start, 1.8, start + 0.5e-9, 1.8, start + 0.6e-9, 0])
    for key in ("t_edge", "t_deadline", "tstop"):
        assert shifted[key] == pytest.approx(spec[key] + start)
    assert shifted["tmax"] == spec["tmax"]


@pytest.mark.parametrize("clock, message", [("0 1.8 1e-9 1.8", "does not start low"),
                                            ("1e-10 0 1e-9 0", "not at time zero"),
                                            ("0 0 1e-9", "not time and value pairs"),
                                            ("0 0 1e-9 low", "not numbers")])
def test_start_high_garbled(clock, message):
    with pytest.raises(ConstraintError, match=message):
        slice_bench().start_high({"clock_pwl": clock, "data_pwl": "0 0"})


# the gate's verdict

BOUND = compare.CONSTRAINT_GATE


@pytest.mark.parametrize("test", ["setup", "hold"])
def test_sides_put_the_safe_side_toward_the_pass(test):
    safe, unsafe = compare.constraint_sides(test, 30 * PS)
    assert (safe, unsafe) == (pytest.approx(35 * PS), pytest.approx(25 * PS))


def verdict(test: str, written: float, true: float) -> compare.ConstraintCheck:
    """The gate on a register that captures exactly at and beyond its true setup or hold."""
    sides = compare.constraint_sides(test, written)
    outcomes = [side >= true for side in sides]
    return compare.constraint_checks([(f"{test}_rising rise_constraint", "point", "ADDR[0]", written)], outcomes)[0]


@pytest.mark.parametrize("test", ["setup", "hold"])
@pytest.mark.parametrize("offset", [4.99 * PS, -4.99 * PS, 0.0])
def test_gate_passes_inside_its_bound(test, offset):
    assert verdict(test, 30 * PS, 30 * PS + offset).passed


@pytest.mark.parametrize("test", ["setup", "hold"])
@pytest.mark.parametrize("offset", [5.01 * PS, -5.01 * PS])
def test_gate_fails_just_past_its_bound_in_both_orders(test, offset):
    # a table below the true value, where the safe side does not capture, and above it, where the other side does
    check = verdict(test, 30 * PS, 30 * PS + offset)
    assert not check.passed
    assert check.safe_captured == (offset < 0) and check.unsafe_captured == (offset < 0)


def test_gate_fails_when_neither_or_only_the_unsafe_side_captures():
    entries = [("setup_rising rise_constraint", "p", "ADDR[0]", 1e-11)] * 2
    checks = compare.constraint_checks(entries, [False, False, False, True])
    assert [check.passed for check in checks] == [False, False]


@pytest.mark.parametrize("outcomes, message", [([True], "1 capture outcomes for 1"),
                                               ([True, None], "not a pass or fail"),
                                               ([True, "no"], "not a pass or fail")])
def test_gate_garbled_outcomes(outcomes, message):
    with pytest.raises(GateError, match=message):
        compare.constraint_checks([("setup_rising rise_constraint", "p", "ADDR[0]", 1e-11)], outcomes)


@pytest.mark.parametrize("test, value, bound, message", [("removal", 1e-11, BOUND, "not 'removal'"),
                                                         ("setup", float("inf"), BOUND, "not a finite time"),
                                                         ("hold", None, BOUND, "not a finite time"),
                                                         ("hold", 1e-11, 0.0, "not a positive time")])
def test_gate_sides_garbled(test, value, bound, message):
    with pytest.raises(GateError, match=message):
        compare.constraint_sides(test, value, bound)


def test_gate_points_are_unseen_by_the_start_grid():
    for i, j in compare.CONSTRAINT_CELLS:
        compare.unseen(compare.third(arcs.CONSTRAINT_SLEWS, i), arcs.CONSTRAINT_SLEWS)
        compare.unseen(compare.third(arcs.CONSTRAINT_SLEWS, j), arcs.CONSTRAINT_SLEWS)
    last = len(arcs.CONSTRAINT_SLEWS) - 2
    assert any(i == last for i, _ in compare.CONSTRAINT_CELLS)
    assert any(j == last for _, j in compare.CONSTRAINT_CELLS)


def test_gate_without_library(tmp_path):
    with pytest.raises(Exception, match="missing.lib"):
        compare.macro_constraint_gate(Corner(kit=None, liberty=header()), tmp_path / "missing.lib", tmp_path)


def test_gate_refuses_a_library_without_the_tables(tmp_path):
    # the library of the first macro landing has no setup or hold, so the gate stops before any run
    from ugram import liberty
    from ugram.kit import Kit

    library = Path(__file__).resolve().parent.parent / "lib" / "ugram_sram16x1_hd__tt_025C_1v80.lib"
    corner = arcs.Corner.open(Kit.from_environment())
    with pytest.raises(liberty.LibertyError, match="pin ADDR\\[0\\] timing CLK setup_rising: 0 matching"):
        compare.macro_constraint_gate(corner, library, tmp_path)
    assert not (tmp_path / "input_hd_addr0.sp").exists()


def test_command_with_a_missing_reference(tmp_path, capsys):
    from ugram import cli

    code = cli.main(["macro-constraints", "--results", str(tmp_path / "out"), "--netlists", str(tmp_path / "decks"),
                     "--reference", str(tmp_path / "missing.json")])
    assert code == 1
    assert "no characterisation result at" in capsys.readouterr().err
    assert not (tmp_path / "out" / constraints.RESULTS).exists()


# a pin's own tables, measured apart

def test_saved_pin_tables_read_back(tmp_path):
    from ugram import results

    path = tmp_path / "din.json"
    results.save(constraints.pin_cell("hd", "DIN[0]", timings(), ["DIN[0] setup: 10 transients"]), path)
    found, notes = constraints.saved_tables([path], "DIN[0]")
    assert [timing.timing_type for timing in found] == [timing.timing_type for timing in timings()]
    assert found[0].tables["rise_constraint"].values == timings()[0].tables["rise_constraint"].values
    assert notes == ["DIN[0] setup: 10 transients"]


def test_saved_pin_tables_of_another_pin_or_cell_are_refused(tmp_path):
    from ugram import results

    path = tmp_path / "din.json"
    results.save(constraints.pin_cell("hd", "DIN[0]", timings(), []), path)
    with pytest.raises(ConstraintError, match="no tables of WE"):
        constraints.saved_tables([path], "WE")
    cell = constraints.pin_cell("hd", "DIN[0]", timings(), [])
    cell.name = "nokit_sram"
    results.save(cell, path)
    with pytest.raises(ConstraintError, match="holds nokit_sram"):
        constraints.saved_tables([path], "DIN[0]")


def test_pin_tables_saved_in_two_files_join(tmp_path):
    from ugram import results

    setup, hold = tmp_path / "setup.json", tmp_path / "hold.json"
    results.save(constraints.pin_cell("hd", "DIN[0]", timings()[:1], ["DIN[0] setup"]), setup)
    results.save(constraints.pin_cell("hd", "DIN[0]", timings()[1:], ["DIN[0] hold"]), hold)
    found, notes = constraints.saved_tables([setup, hold], "DIN[0]")
    assert sorted(timing.timing_type for timing in found) == ["hold_rising", "setup_rising"]
    assert notes == ["DIN[0] setup", "DIN[0] hold"]
    with pytest.raises(ConstraintError, match="not one setup_rising and one hold_rising"):
        constraints.saved_tables([setup], "DIN[0]")
    with pytest.raises(ConstraintError, match="not one setup_rising and one hold_rising"):
        constraints.saved_tables([setup, setup, hold], "DIN[0]")


def test_pin_tables_need_setup_or_hold_once():
    with pytest.raises(ConstraintError, match="not a setup_rising and a hold_rising"):
        constraints.pin_cell("hd", "DIN[0]", timings()[:1] * 2, [])
    with pytest.raises(ConstraintError, match="not a setup_rising and a hold_rising"):
        constraints.pin_cell("hd", "DIN[0]", [], [])


def test_saved_tables_missing_or_garbled(tmp_path):
    from ugram.results import ResultError

    with pytest.raises(ResultError):
        constraints.saved_tables([tmp_path / "absent.json"], "DIN[0]")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    with pytest.raises(ResultError):
        constraints.saved_tables([garbled], "DIN[0]")


def test_own_tables_only_for_the_other_pins(tmp_path):
    with pytest.raises(ConstraintError, match="only ADDR\\[1\\]"):
        constraints.characterise(None, tmp_path, own={"ADDR[0]": [tmp_path / "a.json"]})
    with pytest.raises(ConstraintError, match="only ADDR\\[1\\]"):
        constraints.characterise(None, tmp_path, own={"nokit": [tmp_path / "a.json"]})


# searches started around another pin's values

def test_starting_values_interpolate_both_edges_off_the_grid():
    start = constraints.starting_values(timings(), "hold")
    # a third of the way across (0.05, 0.15) and (0.5, 1.5): 10 ps per row less 1 ps per column
    point = (0.05e-9 + 0.1e-9 / 3, 0.5e-9 + 1e-9 / 3)
    found = start(point)
    assert found["rise_constraint"] == pytest.approx(10e-12 * (1 + 1 / 3) - 1e-12 * (3 + 1 / 3))
    assert found["fall_constraint"] == pytest.approx(found["rise_constraint"] + 1e-12)


def test_starting_values_need_the_test_and_both_edges():
    with pytest.raises(ConstraintError, match="0 hold_rising"):
        constraints.starting_values(timings()[:1], "hold")
    broken = timings()
    del broken[1].tables["fall_constraint"]
    with pytest.raises(ConstraintError, match="no fall_constraint"):
        constraints.starting_values(broken, "hold")


def test_grid_searches_start_around_the_starting_values(monkeypatch):
    seen = []

    def values(register, name, test, points, load, expected=None, spread=arcs.GUESS_SPREAD):
        seen.append(expected)
        found = [{"rise_constraint": 1e-12 * k, "fall_constraint": 2e-12 * k} for k in range(len(points))]
        return found, {(edge, *point): bisect.Bracket(0.0, -1e-13, 2) for edge in arcs.EDGES for point in points}

    monkeypatch.setattr(arcs, "constraint_values", values)
    start = constraints.starting_values(timings(), "setup")
    # probes of the finished grid pass: the safe side captures and the other does not
    register = SimpleNamespace(cell="register", clock="CLK", capture_point=lambda *args: {},
                               capture=lambda name, specs: [True, False] * (len(specs) // 2))
    arcs.constraint_table(register, "setup", arcs.CONSTRAINT_SLEWS[:2], arcs.CONSTRAINT_SLEWS[:2], 0.0, rounds=0,
                          start=start)
    grid = [(a, b) for a in arcs.CONSTRAINT_SLEWS[:2] for b in arcs.CONSTRAINT_SLEWS[:2]]
    assert seen[0] == [start(point) for point in grid]
