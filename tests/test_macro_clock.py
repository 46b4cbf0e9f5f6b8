import math
from pathlib import Path

import pytest

from ugram import arcs, bisect, macro, macro_clock, pulse
from ugram.kit import Kit
from ugram.macro import Clock, Operation
from ugram.macro_clock import ClockError, Verdict

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "ugram_sram16x1_hd__tt_025C_1v80.lib"
NS = 1e-9
PS = 1e-12


@pytest.fixture(scope="module")
def corner() -> arcs.Corner:
    return arcs.Corner.open(Kit.from_environment())


@pytest.fixture(scope="module")
def reference() -> macro_clock.ClockToOutput:
    return macro_clock.ClockToOutput.read(LIBRARY)


@pytest.fixture
def bench(corner, reference, tmp_path) -> macro_clock.SliceClock:
    netlist = tmp_path / "slice.sp"
    netlist.write_text("* stands in for the slice netlist\n")
    return macro_clock.SliceClock(corner, netlist, reference, reference.loads[0])


# the pattern

def test_pattern_reads_a_stored_zero_after_a_write_and_reads_back_each_write():
    macro_clock.check_pattern(macro_clock.PATTERN)
    text = macro.describe(list(macro_clock.PATTERN))
    assert text == "W1@0, R0@1, W0@2, W1@2, R1@2, R0@1, W1@1"
    rows = {operation.address & 3 for operation in macro_clock.PATTERN}
    columns = {operation.address >> 2 for operation in macro_clock.PATTERN}
    assert rows == {0, 1, 2} and columns == {0}


@pytest.mark.parametrize("operations, message", [
    ([], "no operation"),
    ([Operation(1, False, 1)], "reads 1 at address 1, which holds 0"),
    ([Operation(0, True, 1), Operation(0, True, 0), Operation(0, False, 1)], "which holds 0"),
    ([Operation(16, True, 1)], "address 16"),
    ([Operation(0, True, 2)], "data 2"),
])
def test_garbled_pattern_is_refused(operations, message):
    with pytest.raises(ClockError, match=message):
        macro_clock.check_pattern(operations)


def test_pattern_writes_one_right_after_each_cycle_that_discharges_bl():
    # a write of 1 over a stored 0 follows a write of 0 in the column, which drives BL to 0 V, and another
    # follows a read of the 0 at its own address
    stored = {address: 0 for address in range(macro.ADDRESSES)}
    found = set()
    for before, after in zip(macro_clock.PATTERN, macro_clock.PATTERN[1:]):
        stored[before.address] = before.data if before.write else stored[before.address]
        if after.write and after.data and stored[after.address] == 0 and not before.data:
            found.add("write of 0" if before.write else "read of 0 at its address"
                      if before.address == after.address else "read of 0")
    assert {"write of 0", "read of 0 at its address"} <= found


def test_dout_moves_where_consecutive_operations_differ():
    assert macro_clock.dout_edges(macro_clock.PATTERN) == [(2, "fall"), (4, "rise"), (6, "fall"), (7, "rise")]


def test_a_pattern_whose_dout_never_rises_is_refused():
    with pytest.raises(ClockError, match="rise and fall"):
        macro_clock.dout_edges([Operation(0, True, 1), Operation(1, False, 0), Operation(1, False, 0)])


# one run

def test_point_places_phases_between_fifty_percent_points(bench, corner):
    slew, clock = 0.15 * NS, Clock(2.3 * NS, 12 * NS)
    point = bench.point(slew, clock)
    pairs = [tuple(map(float, pair)) for pair in zip(*[iter(dict(point["pwl"])["clk"].split())] * 2)]
    half = corner.vdd / 2
    crossings = []
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if (v0 - half) * (v1 - half) < 0:
            crossings.append(t0 + (half - v0) / (v1 - v0) * (t1 - t0))
    # the start's fall and the first edge, then high and low phases of the clock under test
    assert crossings[0] == pytest.approx(macro_clock.START_HIGH)
    assert crossings[1] - crossings[0] == pytest.approx(macro_clock.FIRST_LOW)
    highs = [b - a for a, b in zip(crossings[1::2], crossings[2::2])]
    lows = [b - a for a, b in zip(crossings[2::2], crossings[3::2])]
    assert highs == pytest.approx([clock.high] * len(highs))
    assert lows == pytest.approx([clock.low] * len(lows))
    assert len(highs) == len(macro_clock.PATTERN) + 1


def test_point_judges_each_operation_before_the_edge_after_the_one_that_shows_it(bench, corner):
    slew, clock = 0.5 * NS, Clock(3 * NS, 11 * NS)
    point = bench.point(slew, clock)
    edge_0 = macro_clock.START_HIGH + macro_clock.FIRST_LOW
    ramp = corner.ramp(slew, "rise")
    for number, (name, moment) in enumerate(point["judge"]):
        assert name == f"dout_{number}"
        following = edge_0 + (number + 2) * clock.period
        assert moment == pytest.approx(following - ramp / 2 - macro_clock.JUDGE_MARGIN)
    assert point["tstop"] > point["judge"][-1][1]
    assert point["tmax"] == macro_clock.STEP


def test_inputs_move_half_way_through_the_high_phase(bench):
    clock = Clock(2 * NS, 10 * NS)
    point = bench.point(0.05 * NS, clock)
    we = [float(word) for word in dict(point["pwl"])["we"].split()]
    edge_0 = macro_clock.START_HIGH + macro_clock.FIRST_LOW
    # WE falls for the read after the first write, half way through the high phase after edge 0
    assert we[2] == pytest.approx(edge_0 + clock.high / 2)
    assert we[1] == pytest.approx(bench.corner.vdd) and we[5] == pytest.approx(0.0)


def test_probe_windows_open_at_the_edge_and_close_at_the_judge(bench, corner):
    slew, clock = 0.15 * NS, Clock(2.5 * NS, 12 * NS)
    point = bench.point(slew, clock)
    sources = dict(point["pwl"])
    judges = dict(point["judge"])
    edge_0 = macro_clock.START_HIGH + macro_clock.FIRST_LOW
    for delay in point["delays"]:
        number = int(delay["name"].rsplit("_", 1)[1])
        start = [float(word) for word in sources[f"start_{number}"].split()]
        cut = [float(word) for word in sources[f"cut_{number}"].split()]
        assert start[2] == pytest.approx(edge_0 + number * clock.period - corner.ramp(slew) / 2)
        assert delay["start"] == pytest.approx(start[2])
        assert cut[2] == pytest.approx(judges[f"dout_{number - 1}"])


@pytest.mark.parametrize("slew, high, low", [(0.0, 2 * NS, 10 * NS), (0.1 * NS, -1.0, 10 * NS),
                                             (0.1 * NS, 2 * NS, math.nan)])
def test_point_refuses_a_garbled_clock(bench, slew, high, low):
    with pytest.raises(ClockError):
        bench.point(slew, Clock(high, low))


def test_bench_needs_a_netlist(corner, reference, tmp_path):
    with pytest.raises(ClockError, match="no slice netlist"):
        macro_clock.SliceClock(corner, tmp_path / "missing.sp", reference, reference.loads[0])


# the verdict

def verdict(delays: dict[str, float], tables: dict[str, float], wrong: list[int] | None = None) -> Verdict:
    return Verdict(0.1 * NS, Clock(2 * NS, 10 * NS), wrong or [], delays, tables)


@pytest.mark.parametrize("side", [1, -1])
def test_clock_to_dout_just_inside_and_past_five_percent(side):
    table = 500 * PS
    assert verdict({"d": table + side * 0.0499 * table}, {"d": table}).passed
    late = verdict({"d": table + side * 0.0501 * table}, {"d": table})
    assert not late.passed and late.reads_correct and late.late == ["d"]


@pytest.mark.parametrize("side", [1, -1])
def test_clock_to_dout_floor_of_two_ps(side):
    table = 30 * PS
    assert verdict({"d": table + side * 1.99 * PS}, {"d": table}).passed
    assert not verdict({"d": table + side * 2.01 * PS}, {"d": table}).passed


def test_correct_reads_with_a_late_dout_fail():
    # the DOUT register samples near its metastable point: every value is right and CLK to DOUT 8% long
    late = verdict({"clock_to_dout_2": 540 * PS, "clock_to_dout_4": 481 * PS},
                   {"clock_to_dout_2": 500 * PS, "clock_to_dout_4": 480 * PS})
    assert late.reads_correct
    assert not late.passed, "a run with every read correct and CLK to DOUT 8% long passed"
    assert "clock_to_dout_2 540.0 ps" in late.text()


def test_a_wrong_read_fails_with_every_delay_in_bound():
    found = verdict({"d": 500 * PS}, {"d": 500 * PS}, wrong=[6])
    assert not found.passed and found.text() == "operations 6 read wrong"


def test_judge_reads_each_level_against_half_the_supply(bench, corner):
    point = bench.point(0.15 * NS, Clock(2.5 * NS, 12 * NS))
    levels = [corner.vdd * operation.data for operation in macro_clock.PATTERN]
    values = {name: level for (name, _), level in zip(point["judge"], levels)}
    values.update({delay["name"]: 480 * PS for delay in point["delays"]})
    found = macro_clock.judge(corner, point, values, bench.reference)
    assert found.reads_correct
    values["dout_1"] = 0.51 * corner.vdd
    assert macro_clock.judge(corner, point, values, bench.reference).wrong == [1]
    values["dout_1"] = 0.49 * corner.vdd
    values["dout_3"] = 0.49 * corner.vdd
    assert macro_clock.judge(corner, point, values, bench.reference).wrong == [3]


@pytest.mark.parametrize("name, value", [("dout_2", None), ("dout_2", math.nan), ("clock_to_dout_4", None),
                                         ("clock_to_dout_4", "480p")])
def test_judge_refuses_a_missing_or_garbled_measure(bench, corner, name, value):
    point = bench.point(0.15 * NS, Clock(2.5 * NS, 12 * NS))
    values = {judged: corner.vdd * operation.data
              for (judged, _), operation in zip(point["judge"], macro_clock.PATTERN)}
    values.update({delay["name"]: 480 * PS for delay in point["delays"]})
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(ClockError, match=name):
        macro_clock.judge(corner, point, values, bench.reference)


# CLK to DOUT from the written table

def test_clock_to_output_is_the_written_table(reference):
    # the committed table's corner entries, read back in seconds
    assert reference.value("rise", reference.slews[0], reference.loads[0]) == pytest.approx(
        reference.values["rise"][0][0])
    assert reference.value("fall", reference.slews[-1], reference.loads[-1]) == pytest.approx(
        reference.values["fall"][-1][-1])
    assert 0.3 * NS < reference.value("rise", 0.15 * NS, reference.loads[0]) < 0.7 * NS


def test_clock_to_output_needs_a_table(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text(LIBRARY.read_text().replace("rising_edge", "falling_edge"))
    with pytest.raises(Exception, match="timing"):
        macro_clock.ClockToOutput.read(broken)


def test_clock_to_output_refuses_a_missing_file(tmp_path):
    with pytest.raises(Exception):
        macro_clock.ClockToOutput.read(tmp_path / "missing.lib")


# searches on a model of the slice

class Model:
    """Stands in for the slice: a clock works where both phases reach their least widths at its slew.

    A phase needs extra time where the phase before it is shorter than reach times its own least width,
    as a bit line precharged after a write or a read after a short precharge does.
    """

    def __init__(self, corner, high, low, extra_high=0.0, extra_low=0.0, reach=1.2):
        self.corner = corner
        self.high = high
        self.low = low
        self.extra_high = extra_high
        self.extra_low = extra_low
        self.reach = reach
        self.variant = "hd"
        self.runs = []

    @property
    def name(self):
        return "model"

    def needs(self, slew, clock):
        high = self.high(slew) + (self.extra_high if clock.low < self.reach * self.low(slew) else 0.0)
        low = self.low(slew) + (self.extra_low if clock.high < self.reach * self.high(slew) else 0.0)
        return high, low

    def run(self, name, runs):
        self.runs += list(runs)
        found = []
        for slew, clock in runs:
            high, low = self.needs(slew, clock)
            wrong = [] if clock.high >= high and clock.low >= low else [1]
            found.append(Verdict(slew, clock, wrong, {}, {}))
        return found


def test_width_values_find_each_width_with_the_other_phase_long(corner):
    model = Model(corner, lambda slew: 2.3 * NS + slew, lambda slew: 10.3 * NS + 0.2 * slew)
    slews = [0.01 * NS, 0.5 * NS]
    values, brackets = macro_clock.width_values(model, "widths", slews)
    for slew, entry in zip(slews, values):
        assert model.high(slew) <= entry["rise_constraint"] <= model.high(slew) * 1.005 + 1e-15
        assert model.low(slew) <= entry["fall_constraint"] <= model.low(slew) * 1.005 + 1e-15
        assert brackets[("rise_constraint", slew)].failing < model.high(slew)
    assert {clock.low for _, clock in model.runs if clock.high != macro_clock.LONG.high} == {macro_clock.LONG.low}


def test_width_search_whose_long_end_fails_stops(corner):
    model = Model(corner, lambda slew: 2.3 * NS, lambda slew: 13 * NS)
    with pytest.raises(bisect.BracketError):
        macro_clock.width_values(model, "widths", [0.05 * NS])


def test_width_clock_holds_the_other_phase_long():
    assert macro_clock.width_clock("rise_constraint", 2 * NS) == Clock(2 * NS, macro_clock.LONG.low)
    assert macro_clock.width_clock("fall_constraint", 9 * NS) == Clock(macro_clock.LONG.high, 9 * NS)
    with pytest.raises(ClockError):
        macro_clock.width_clock("constraint", 1 * NS)


def test_period_at_the_sum_of_the_widths_needs_no_search(corner):
    model = Model(corner, lambda slew: 2.3 * NS, lambda slew: 10.3 * NS)
    periods = macro_clock.period_values(model, "period", [0.05 * NS], [(2.4 * NS, 10.4 * NS)])
    assert periods[0].value == pytest.approx(12.8 * NS)
    assert periods[0].set_by_widths
    assert len(model.runs) == 1


@pytest.mark.parametrize("extra_high, extra_low, reach, split, period", [
    # a short low phase lengthens the high phase: with the high phase at its written width the low phase
    # must reach 1.2 times its least width
    (0.3 * NS, 0.0, 1.2, "high_at_minimum", 2.35 * NS + 1.2 * 10.3 * NS),
    # a short high phase lengthens the low phase: with the low phase at its written width the high phase
    # must reach 1.7 times its least width
    (0.0, 1.0 * NS, 1.7, "low_at_minimum", 1.7 * 2.3 * NS + 10.4 * NS),
])
def test_period_takes_the_largest_split(corner, extra_high, extra_low, reach, split, period):
    model = Model(corner, lambda slew: 2.3 * NS, lambda slew: 10.3 * NS, extra_high, extra_low, reach)
    found = macro_clock.period_values(model, "period", [0.05 * NS], [(2.35 * NS, 10.4 * NS)])[0]
    assert not found.set_by_widths
    assert found.split == split
    assert period <= found.value <= period * 1.005
    assert found.value == max(found.values.values())


def test_period_values_refuse_unequal_lists(corner):
    model = Model(corner, lambda slew: 2.3 * NS, lambda slew: 10.3 * NS)
    with pytest.raises(ClockError):
        macro_clock.period_values(model, "period", [0.05 * NS, 0.5 * NS], [(2.4 * NS, 10.4 * NS)])
    with pytest.raises(ClockError):
        macro_clock.period_values(model, "period", [0.05 * NS], [(2.4 * NS, 10.4 * NS)], expected=[1.0, 2.0])


def test_period_ends_hold_the_pulse_runs_own_long_phases():
    passing, failing = macro_clock.period_ends((2.3 * NS, 10.3 * NS))
    assert failing == pytest.approx(12.6 * NS)
    assert passing == pytest.approx(max(2.3 * NS + macro_clock.LONG.low, macro_clock.LONG.high + 10.3 * NS))


def test_clock_cell_takes_only_clock_groups():
    timing = arcs.Timing if hasattr(arcs, "Timing") else None
    from ugram.results import Table, Timing

    table = Table([1e-11, 1e-10], [], [1e-9, 1e-9], variable_1="related_pin_transition", variable_2="")
    widths = Timing("CLK", "min_pulse_width", {"rise_constraint": table, "fall_constraint": table})
    cell = macro_clock.clock_cell("hd", [widths], ["note"])
    assert cell.pins[0].name == "CLK" and cell.pins[0].clock
    with pytest.raises(ClockError):
        macro_clock.clock_cell("hd", [widths, widths], [])
    with pytest.raises(ClockError):
        macro_clock.clock_cell("hd", [Timing("CLK", "setup_rising", {})], [])
    assert timing is None or timing
