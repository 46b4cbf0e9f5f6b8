from pathlib import Path

import pytest

from ugram import arcs, compare, liberty, macro_clock, pulse
from ugram.compare import ClockCheck, GateError
from ugram.kit import Kit
from ugram.macro import Clock
from ugram.macro_clock import Verdict
from ugram.results import Cell, Pin, Table, Timing

CELL = "ugram_sram16x1_hd"
NS = 1e-9

SLEWS = [0.01 * NS, 0.05 * NS, 0.15 * NS, 0.5 * NS, 1.5 * NS]
# least widths of the model slice, every entry different
HIGH = [2.30 * NS, 2.31 * NS, 2.28 * NS, 2.25 * NS, 2.20 * NS]
LOW = [10.30 * NS, 10.32 * NS, 10.35 * NS, 10.40 * NS, 10.50 * NS]


pytestmark = pytest.mark.usefixtures("no_simulation")


@pytest.fixture(scope="module")
def corner() -> arcs.Corner:
    return arcs.Corner.open(Kit.from_environment())


def interpolated(values: list[float], slew: float) -> float:
    from ugram import table
    return table.interpolate(SLEWS, [], values, slew)


class Model:
    """The slice as the gate sees it: a clock works where each phase reaches the model's width at its slew.

    extra lengthens the high phase that a clock needs where its low phase is shorter than 1.2 times the
    least low phase, so that a period at the sum of the widths fails.
    """

    def __init__(self, extra: float = 0.0):
        self.extra = extra
        self.runs = []
        self.step = macro_clock.STEP
        self.operations = macro_clock.PATTERN

    def run(self, name, runs):
        self.runs += list(runs)
        found = []
        for slew, clock in runs:
            high, low = interpolated(HIGH, slew), interpolated(LOW, slew)
            if clock.low < 1.2 * low:
                high += self.extra
            wrong = [] if clock.high >= high and clock.low >= low else [1, 5]
            found.append(Verdict(slew, clock, wrong, {}, {}))
        return found


def written_library(path: Path, corner, high=HIGH, low=LOW, period=None, slews=SLEWS) -> Path:
    def table(values):
        return Table(list(slews), [], list(values), variable_1="related_pin_transition", variable_2="")

    high = [interpolated(high, slew) for slew in slews]
    low = [interpolated(low, slew) for slew in slews]
    written_high = [max(value, pulse.full_ramp(corner, slew)) for value, slew in zip(high, slews)]
    written_low = [max(value, pulse.full_ramp(corner, slew)) for value, slew in zip(low, slews)]
    period = period or [a + b for a, b in zip(written_high, written_low)]
    clock = Pin("CLK", "input", 2e-15, clock=True, timing=[
        Timing("CLK", "min_pulse_width", {"rise_constraint": table(written_high),
                                          "fall_constraint": table(written_low)}),
        Timing("CLK", "minimum_period", {"rise_constraint": table(period), "fall_constraint": table(period)}),
    ])
    liberty.write_library(path, "ugram_test", corner.liberty, [Cell(CELL, 1.0, [clock])], "pytest")
    return path


def gate(monkeypatch, corner, tmp_path, model, **library):
    monkeypatch.setattr(macro_clock, "slice_clock", lambda *args, **kwargs: model)
    path = written_library(tmp_path / "macro.lib", corner, **library)
    return compare.macro_clock_gate(corner, path, tmp_path / "netlists")


def test_gate_passes_a_table_within_its_bound(monkeypatch, corner, tmp_path):
    checks, text = gate(monkeypatch, corner, tmp_path, Model())
    assert [check.figure for check in checks] == ["min_pulse_width rise_constraint"] * 2 + [
        "min_pulse_width fall_constraint"] * 2 + ["minimum_period"] * 2
    assert all(check.passed for check in checks), text
    # the last interval and one third of the first
    assert [check.slew for check in checks[:2]] == [pytest.approx(compare.third(SLEWS, 0)),
                                                     pytest.approx(compare.third(SLEWS, 3))]
    assert "MISS" not in text and "pulse widths and period" in text


def test_ramp_sets_the_high_pulse_in_the_last_interval(monkeypatch, corner, tmp_path):
    # a slew near where the ramp meets the high pulse joins the index, as the refinement adds it
    slews = [0.01 * NS, 0.05 * NS, 0.15 * NS, 1.3 * NS, 1.5 * NS]
    checks, _ = gate(monkeypatch, corner, tmp_path, Model(), slews=slews)
    last = checks[1]
    assert last.floor > last.table - pulse.bound(last.table)
    assert last.unsafe is None and last.passed


@pytest.mark.parametrize("scale, side", [(1.06, "other side works"), (0.94, "safe side fails")])
def test_gate_misses_a_low_pulse_written_past_its_bound(monkeypatch, corner, tmp_path, scale, side):
    checks, text = gate(monkeypatch, corner, tmp_path, Model(), low=[value * scale for value in LOW])
    lows = [check for check in checks if check.figure == "min_pulse_width fall_constraint"]
    assert not any(check.passed for check in lows), side
    assert "MISS" in text


def test_period_needs_every_split(monkeypatch, corner, tmp_path):
    # after a short low phase the high phase needs 0.4 ns more, so the sum of the widths fails
    model = Model(extra=0.4 * NS)
    checks, text = gate(monkeypatch, corner, tmp_path, model)
    periods = [check for check in checks if check.figure == "minimum_period"]
    assert not any(check.passed for check in periods)
    assert "operations 1, 5 read wrong" in text
    # each side of a period runs all three splits
    assert len(periods[0].safe) == len(pulse.SPLITS)


def test_period_past_its_bound_on_either_side_misses(monkeypatch, corner, tmp_path):
    model = Model(extra=0.4 * NS)
    longer = [a + b + 0.4 * NS + 1.2 * c - c for a, b, c in zip(HIGH, LOW, LOW)]
    # a table 1.3 times the period leaves the other side working
    checks, _ = gate(monkeypatch, corner, tmp_path, model, period=[1.3 * value for value in longer])
    assert not any(check.passed for check in checks if check.figure == "minimum_period")


def test_clock_check_verdicts():
    works = [Verdict(0.1 * NS, Clock(2 * NS, 10 * NS), [], {}, {})]
    fails = [Verdict(0.1 * NS, Clock(2 * NS, 10 * NS), [1], {}, {})]
    assert ClockCheck("w", 0.1 * NS, 2 * NS, 0.1 * NS, works, fails).passed
    assert not ClockCheck("w", 0.1 * NS, 2 * NS, 0.1 * NS, fails, fails).passed
    assert not ClockCheck("w", 0.1 * NS, 2 * NS, 0.1 * NS, works, works).passed
    # a floor within the bound needs only the safe side
    assert ClockCheck("w", 0.1 * NS, 2 * NS, 1.95 * NS, works, None).passed
    # a table under its floor by more than the bound is a miss without a run
    assert not ClockCheck("w", 0.1 * NS, 2 * NS, 2.2 * NS, None, None).passed
    with pytest.raises(pulse.PulseError):
        ClockCheck("w", 0.1 * NS, 2 * NS, 0.1 * NS, works, None).passed


def test_clock_slews_need_two_intervals():
    with pytest.raises(GateError):
        compare.clock_slews([0.01 * NS, 0.5 * NS])
    assert compare.clock_slews(SLEWS) == [pytest.approx(compare.third(SLEWS, 0)),
                                          pytest.approx(compare.third(SLEWS, 3))]


def test_gate_refuses_a_library_without_a_period(monkeypatch, corner, tmp_path):
    path = written_library(tmp_path / "macro.lib", corner)
    text = path.read_text()
    start = text.index("timing_type : minimum_period")
    broken = text[:start] + text[start:].replace("minimum_period", "min_period", 1)
    path.write_text(broken)
    monkeypatch.setattr(macro_clock, "slice_clock", lambda *args, **kwargs: Model())
    with pytest.raises((GateError, liberty.LibertyError)):
        compare.macro_clock_gate(corner, path, tmp_path / "netlists")


def test_gate_refuses_a_missing_library(corner, tmp_path):
    with pytest.raises(Exception):
        compare.macro_clock_gate(corner, tmp_path / "missing.lib", tmp_path / "netlists")
