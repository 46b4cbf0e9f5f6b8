import math

import numpy as np
import pytest

from ugram.table import Grid, TableError, interpolate, measure_grid, refine, within_absolute, within_delay

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 7.0, 5.0],
          [6.0, 8.0, 13.0]]


# interpolation

def test_on_grid_points():
    for i, x1 in enumerate(INDEX_1):
        for j, x2 in enumerate(INDEX_2):
            assert interpolate(INDEX_1, INDEX_2, VALUES, x1, x2) == VALUES[i][j]


def test_first_interval_of_both_axes():
    # fractions 0.5 and 0.2 over corners 1, 3, 7, 2
    assert interpolate(INDEX_1, INDEX_2, VALUES, 1.5, 12.0) == pytest.approx(2.5)


def test_last_interval_of_both_axes():
    # fractions 0.25 and 0.75 over corners 7, 8, 13, 5
    assert interpolate(INDEX_1, INDEX_2, VALUES, 2.5, 35.0) == pytest.approx(7.0625)


def test_last_interval_of_each_axis_alone():
    assert interpolate(INDEX_1, INDEX_2, VALUES, 3.0, 15.0) == pytest.approx(0.25 * (3 + 6 + 8 + 7))
    assert interpolate(INDEX_1, INDEX_2, VALUES, 1.5, 30.0) == pytest.approx(0.25 * (2 + 7 + 5 + 4))


def test_extrapolation():
    assert interpolate(INDEX_1, INDEX_2, VALUES, 5.0, 10.0) == pytest.approx(7.5)
    assert interpolate(INDEX_1, INDEX_2, VALUES, 0.0, 10.0) == pytest.approx(-1.0)
    assert interpolate(INDEX_1, INDEX_2, VALUES, 5.0, 50.0) == pytest.approx(21.25)
    assert interpolate(INDEX_1, INDEX_2, VALUES, 1.0, 0.0) == pytest.approx(0.0)


def test_one_dimensional():
    values = [1.0, 3.0, 2.0]
    assert interpolate(INDEX_1, [], values, 3.0) == pytest.approx(2.5)
    assert interpolate(INDEX_1, [], values, 5.0) == pytest.approx(1.5)
    assert interpolate(INDEX_1, [], values, 0.0) == pytest.approx(-1.0)
    assert interpolate(INDEX_1, [], values, 2.0) == 3.0


def test_single_point_axis_is_flat():
    assert interpolate([1.0], [10.0, 20.0], [[1.0, 3.0]], 7.0, 15.0) == pytest.approx(2.0)


@pytest.mark.parametrize("index", [[1.0, 2.0, 2.0], [1.0, 4.0, 2.0], [1.0, math.nan, 4.0], []])
def test_index_not_increasing(index):
    with pytest.raises(TableError):
        interpolate(index, INDEX_2, VALUES, 1.5, 15.0)
    with pytest.raises(TableError):
        interpolate(INDEX_1, index, VALUES, 1.5, 15.0)


def test_shape_and_arguments():
    with pytest.raises(TableError, match="do not match"):
        interpolate(INDEX_1, INDEX_2, [row[:2] for row in VALUES], 1.5, 15.0)
    with pytest.raises(TableError, match="needs x2"):
        interpolate(INDEX_1, INDEX_2, VALUES, 1.5)
    with pytest.raises(TableError, match="takes no x2"):
        interpolate(INDEX_1, [], [1.0, 2.0, 3.0], 1.5, 15.0)
    with pytest.raises(TableError, match="not finite"):
        interpolate(INDEX_1, INDEX_2, VALUES, math.nan, 15.0)


def test_grid():
    assert Grid([1.0, 2.0]).index_2 == []


# bounds

def test_within_delay_relative_bound():
    within = within_delay()
    probe = 100e-12
    assert within("cell_rise", probe, probe * 1.0499)
    assert within("cell_rise", probe, probe * 0.9501)
    assert not within("cell_rise", probe, probe * 1.0501)
    assert not within("cell_rise", probe, probe * 0.9499)


def test_within_delay_floor():
    within = within_delay()
    probe = 10e-12
    assert within("cell_rise", probe, probe + 1.99e-12)
    assert within("cell_rise", probe, probe - 1.99e-12)
    assert not within("cell_rise", probe, probe + 2.01e-12)
    assert not within("cell_rise", probe, probe - 2.01e-12)


def test_within_absolute():
    within = within_absolute(2.5e-12)
    assert within("rise_constraint", 50e-12, 52.49e-12)
    assert within("rise_constraint", 50e-12, 47.51e-12)
    assert not within("rise_constraint", 50e-12, 52.51e-12)
    assert not within("rise_constraint", 50e-12, 47.49e-12)


# refinement

class Recorder:
    def __init__(self, function):
        self.function = function
        self.calls: list[list[tuple]] = []

    def __call__(self, points):
        self.calls.append(list(points))
        return [{"cell_rise": self.function(x1, x2), "cell_fall": 2 * self.function(x1, x2)} for x1, x2 in points]


def bent(sharpness: float):
    # exponential along axis 1, linear along axis 2
    return lambda x1, x2: 1e-10 * math.exp(sharpness * x1) * (1 + x2)


def test_refine_adds_axis_1_only():
    recorder = Recorder(bent(1.0))
    result = refine(recorder, [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0], within_delay())
    # a midpoint of exp misses by cosh(0.5) - 1 = 12.8% and, after one halving, by 3.1%
    assert result.added_by_round == [([0.5, 1.5, 2.5], [])]
    assert result.index_1 == [0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0]
    assert result.index_2 == [0.0, 1.0, 2.0]
    assert result.added_1 == [0.5, 1.5, 2.5] and result.added_2 == []
    assert result.initial_1 == [0.0, 1.0, 2.0, 3.0]
    assert result.misses == []
    assert result.values["cell_rise"].shape == (7, 3)
    assert result.values["cell_fall"][1, 2] == pytest.approx(2 * bent(1.0)(0.5, 2.0))


def test_refine_measures_each_point_once():
    recorder = Recorder(bent(1.0))
    result = refine(recorder, [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0], within_delay())
    # grid 12; first probes 9 + 8 + 6; second probes 18 new edges and 12 new centres
    assert [len(call) for call in recorder.calls] == [12, 23, 30]
    measured = [point for call in recorder.calls for point in call]
    assert len(measured) == len(set(measured)) == result.simulated == 65
    # the new row at 0.5 came from the first probes, and its centres' edges on old rows from the cache
    assert all((0.5, x2) in recorder.calls[1] for x2 in result.index_2)
    assert (0.0, 0.5) in recorder.calls[1] and (0.0, 0.5) not in recorder.calls[2]
    assert (0.5, 0.5) in recorder.calls[1] and (0.5, 0.5) not in recorder.calls[2]


def test_refine_probe_records():
    result = refine(Recorder(bent(1.0)), [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0], within_delay())
    first = [probe for probe in result.probes if probe["round"] == 0]
    assert len(first) == 23 * 2
    edge = next(probe for probe in first if probe["kind"] == "edge_1" and probe["quantity"] == "cell_rise"
                and (probe["x1"], probe["x2"]) == (0.5, 0.0))
    assert edge["measured"] == pytest.approx(1e-10 * math.exp(0.5))
    assert edge["interpolated"] == pytest.approx(1e-10 * (1 + math.e) / 2)
    assert not edge["ok"]
    assert all(probe["ok"] for probe in first if probe["kind"] == "edge_2")
    assert all(probe["ok"] for probe in result.probes if probe["round"] == 1)


def test_refine_stops_after_three_rounds_and_lists_misses():
    # exp(8x) still misses by cosh(0.5) - 1 after three halvings
    recorder = Recorder(bent(8.0))
    result = refine(recorder, [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0], within_delay())
    assert len(result.added_by_round) == 3
    assert all(added_2 == [] for _, added_2 in result.added_by_round)
    assert len(result.index_1) == 4 + 3 + 6 + 12
    assert result.misses
    assert {probe["round"] for probe in result.misses} == {3}
    assert {probe["kind"] for probe in result.misses} == {"edge_1", "centre"}
    assert len(recorder.calls) == 5


def test_refine_rounds_zero_only_probes():
    recorder = Recorder(bent(8.0))
    result = refine(recorder, [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0], within_delay(), rounds=0)
    assert result.added_by_round == [] and result.misses
    assert len(recorder.calls) == 2


def test_measure_grid_measures_the_grid_alone():
    recorder = Recorder(bent(8.0))
    result = measure_grid(recorder, [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0])
    assert recorder.calls == [[(a, b) for a in [0.0, 1.0, 2.0, 3.0] for b in [0.0, 1.0, 2.0]]]
    assert result.probes == [] and result.added_by_round == [] and result.misses == []
    assert result.index_1 == result.initial_1 == [0.0, 1.0, 2.0, 3.0]
    assert result.simulated == 12
    assert result.values["cell_fall"][3, 1] == pytest.approx(2 * bent(8.0)(3.0, 1.0))


def test_measure_grid_one_dimensional():
    recorder = Recorder(lambda x1, x2: 1e-10 * (1 + x1))
    result = measure_grid(recorder, [0.0, 1.0], [])
    assert recorder.calls == [[(0.0, None), (1.0, None)]]
    assert result.index_2 == [] and result.values["cell_rise"].shape == (2,)


def test_measure_grid_hands_expected_values_in_order():
    seen = []

    def measure(points, expected):
        seen.append((list(points), list(expected)))
        return [{"rise_constraint": guess["rise_constraint"] + 1e-12} for guess in expected]

    expected = {(a, b): {"rise_constraint": 10 * a + b} for a in [1.0, 2.0] for b in [5.0, 6.0]}
    result = measure_grid(measure, [1.0, 2.0], [5.0, 6.0], expected)
    assert seen[0][0] == [(1.0, 5.0), (1.0, 6.0), (2.0, 5.0), (2.0, 6.0)]
    assert [guess["rise_constraint"] for guess in seen[0][1]] == [15.0, 16.0, 25.0, 26.0]
    assert result.values["rise_constraint"][1, 0] == pytest.approx(25.0 + 1e-12)


def test_measure_grid_needs_every_expected_value():
    expected = {(1.0, None): {"rise_constraint": 1.0}}
    with pytest.raises(TableError, match="no expected values at 1 grid points"):
        measure_grid(lambda points, guesses: [], [1.0, 2.0], [], expected)


@pytest.mark.parametrize("value", [float("nan"), None, True])
def test_measure_grid_garbled_value(value):
    with pytest.raises(TableError, match="not a finite number"):
        measure_grid(lambda points: [{"cell_rise": value} for _ in points], [1.0, 2.0], [])


def test_measure_grid_count_mismatch():
    with pytest.raises(TableError, match="1 results for 2 points"):
        measure_grid(lambda points: [{"cell_rise": 1.0}], [1.0, 2.0], [])


def test_refine_axis_2():
    recorder = Recorder(lambda x1, x2: 1e-10 * (1 + x1) * math.exp(x2))
    result = refine(recorder, [0.0, 1.0, 2.0], [0.0, 1.0, 2.0, 3.0], within_delay())
    assert result.added_by_round == [([], [0.5, 1.5, 2.5])]
    assert result.misses == []


def probe_error(error_at_half: float, error_at_three_halves: float):
    # flat at 100 ps except the two first-round probes, which sit off by the given share of themselves
    def function(x1, x2):
        if x1 == 0.5:
            return 100e-12 / (1 + error_at_half)
        if x1 == 1.5:
            return 100e-12 / (1 + error_at_three_halves)
        return 100e-12
    return function


def test_refine_just_past_the_bound():
    recorder = Recorder(probe_error(0.0501, 0.0499))
    result = refine(recorder, [0.0, 1.0, 2.0], [], within_delay())
    assert result.added_by_round == [([0.5], [])]
    assert result.index_2 == []
    assert result.values["cell_rise"].shape == (4,)
    assert result.misses == []
    assert recorder.calls[0] == [(0.0, None), (1.0, None), (2.0, None)]


def test_refine_just_inside_the_bound():
    recorder = Recorder(probe_error(0.0499, 0.0499))
    result = refine(recorder, [0.0, 1.0, 2.0], [], within_delay())
    assert result.added_by_round == []
    assert len(recorder.calls) == 2


def test_refine_floor_both_sides():
    # 10 ps probes against 5% are held to the 2 ps floor
    offsets = {0.5: 1.99e-12, 1.5: -1.99e-12, 2.5: 2.01e-12, 3.5: -2.01e-12}

    def measure(points):
        return [{"cell_rise": 10e-12 + offsets.get(x1, 0.0)} for x1, x2 in points]
    result = refine(measure, [0.0, 1.0, 2.0, 3.0, 4.0], [], within_delay(), rounds=0)
    assert [(probe["x1"], probe["ok"]) for probe in result.probes] == [
        (0.5, True), (1.5, True), (2.5, False), (3.5, False)]


def centre_bump(lifted: list[tuple[float, float]]):
    # bilinear, with a miss at the centre and edge probes lifted by 4%, within the bound
    def function(x1, x2):
        base = 1e-10 * (1 + x1) * (1 + x2)
        if (x1, x2) == (0.5, 0.5):
            return base + 1e-10
        return base * 1.04 if (x1, x2) in lifted else base
    return function


def test_centre_names_the_worse_axis():
    # lifting the edges along axis 2 brings the axis-1 line nearer the centre, and the reverse
    grid = [0.0, 1.0], [0.0, 1.0]
    lifted_2 = refine(Recorder(centre_bump([(0.0, 0.5), (1.0, 0.5)])), *grid, within_delay(), rounds=1)
    assert lifted_2.added_by_round[0] == ([], [0.5])
    lifted_1 = refine(Recorder(centre_bump([(0.5, 0.0), (0.5, 1.0)])), *grid, within_delay(), rounds=1)
    assert lifted_1.added_by_round[0] == ([0.5], [])


def test_centre_tie_adds_both_axes():
    result = refine(Recorder(centre_bump([])), [0.0, 1.0], [0.0, 1.0], within_delay(), rounds=1)
    assert result.added_by_round == [([0.5], [0.5])]


def test_refine_measure_count_mismatch():
    with pytest.raises(TableError, match="returned 2 results for 4 points"):
        refine(lambda points: [{"cell_rise": 1.0}] * 2, [0.0, 1.0], [0.0, 1.0], within_delay())


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1e-10", True])
def test_refine_garbled_value(value):
    with pytest.raises(TableError, match="not a finite number"):
        refine(lambda points: [{"cell_rise": value} for _ in points], [0.0, 1.0], [0.0, 1.0], within_delay())


def test_refine_quantities_differ():
    def measure(points):
        return [{"cell_rise": 1.0} if x1 == 0.0 else {"cell_fall": 1.0} for x1, x2 in points]
    with pytest.raises(TableError, match="not \\['cell_rise'\\]"):
        refine(measure, [0.0, 1.0], [0.0, 1.0], within_delay())


def test_refine_needs_two_points_per_axis():
    with pytest.raises(TableError, match="at least two"):
        refine(Recorder(bent(1.0)), [0.0], [0.0, 1.0], within_delay())
    with pytest.raises(TableError, match="at least two"):
        refine(Recorder(bent(1.0)), [0.0, 1.0], [0.0], within_delay())
    with pytest.raises(TableError, match="not strictly increasing"):
        refine(Recorder(bent(1.0)), [1.0, 0.0], [0.0, 1.0], within_delay())


def test_values_are_arrays():
    result = refine(Recorder(bent(1.0)), [0.0, 1.0], [0.0, 1.0], within_delay(), rounds=0)
    assert isinstance(result.values["cell_rise"], np.ndarray)
