import pytest

from ugram import pulse


class Corner:
    """A corner whose ramps follow the hd kit's thresholds: 20% to 80% at a derate of 1."""

    def ramp(self, slew, edge="rise"):
        return slew / (0.6 if edge == "rise" else 0.5)


def test_full_ramp_takes_the_longer_edge():
    assert pulse.full_ramp(Corner(), 0.6e-9) == pytest.approx(1.2e-9)


def test_bound_is_five_percent_or_two_ps():
    assert pulse.bound(100e-12) == pytest.approx(5e-12)
    assert pulse.bound(39e-12) == pytest.approx(2e-12)
    assert pulse.bound(41e-12) == pytest.approx(2.05e-12)


def test_written_width_is_the_larger():
    assert pulse.Width(100e-12, 90e-12).written == 100e-12
    assert not pulse.Width(100e-12, 90e-12).ramp_set
    assert pulse.Width(100e-12, 110e-12).written == 110e-12
    assert pulse.Width(100e-12, 110e-12).ramp_set


def test_meet_slew_lies_where_the_difference_crosses_zero():
    slews = [0.01e-9, 0.05e-9, 0.15e-9, 0.5e-9]
    functional = [100e-12, 110e-12, 130e-12, 200e-12]
    ramps = [20e-12, 100e-12, 300e-12, 1000e-12]
    found = pulse.meet_slews(slews, functional, ramps)
    # 10 ps above at 0.05 ns, 170 ps below at 0.15 ns
    assert found == [pytest.approx(0.05e-9 + 10 / 180 * 0.1e-9)]


def test_meet_slew_on_a_grid_slew_adds_nothing():
    assert pulse.meet_slews([1e-9, 2e-9, 3e-9], [5e-12, 4e-12, 2e-12], [4e-12, 4e-12, 4e-12]) == []


def test_meet_slews_in_both_directions():
    found = pulse.meet_slews([1e-9, 2e-9, 3e-9], [5e-12, 3e-12, 5e-12], [4e-12, 4e-12, 4e-12])
    assert found == [pytest.approx(1.5e-9), pytest.approx(2.5e-9)]


@pytest.mark.parametrize("slews, widths", [
    ([1e-9], [1e-12]),
    ([1e-9, 2e-9], [1e-12]),
    ([2e-9, 1e-9], [1e-12, 1e-12]),
    ([1e-9, 2e-9], [1e-12, float("nan")]),
    ([1e-9, 2e-9], [1e-12, "1e-12"]),
])
def test_meet_slews_refuses_a_garbled_table(slews, widths):
    with pytest.raises(pulse.PulseError):
        pulse.meet_slews(slews, widths, [1e-12] * len(slews))


def test_probe_verdict_by_the_functional_runs():
    # 100 ps interpolated, bound 5 ps, ramp far below
    assert pulse.probe_verdict(100e-12, 10e-12, True, False)
    assert not pulse.probe_verdict(100e-12, 10e-12, False, False)
    assert not pulse.probe_verdict(100e-12, 10e-12, True, True)
    assert pulse.probe_runs(100e-12, 10e-12) == [pytest.approx(105e-12), pytest.approx(95e-12)]


def test_probe_verdict_where_the_ramp_lies_within_the_bound():
    # the written width is at least the ramp, so the shorter side need not fail
    assert pulse.probe_verdict(100e-12, 96e-12, True, None)
    assert not pulse.probe_verdict(100e-12, 96e-12, False, None)
    assert pulse.probe_runs(100e-12, 96e-12) == [pytest.approx(105e-12)]


def test_probe_verdict_just_past_the_ramp_limit():
    assert not pulse.probe_verdict(100e-12, 105.01e-12, None, None)
    assert pulse.probe_runs(100e-12, 105.01e-12) == []
    assert pulse.probe_verdict(100e-12, 104.99e-12, True, None)


def test_probe_verdict_needs_its_runs():
    with pytest.raises(pulse.PulseError):
        pulse.probe_verdict(100e-12, 10e-12, True, None)
    with pytest.raises(pulse.PulseError):
        pulse.probe_verdict(100e-12, 10e-12, None, False)


def test_split_phases():
    assert pulse.split_phases("high_at_minimum", 10.0, 3.0, 6.0) == (3.0, 7.0)
    assert pulse.split_phases("low_at_minimum", 10.0, 3.0, 6.0) == (4.0, 6.0)
    high, low = pulse.split_phases("duty_of_minima", 12.0, 3.0, 6.0)
    assert (high, low) == (pytest.approx(4.0), pytest.approx(8.0))


@pytest.mark.parametrize("split, period", [("high_at_minimum", 3.0), ("low_at_minimum", 6.0), ("nokind", 10.0),
                                           ("duty_of_minima", -1.0)])
def test_split_phases_refuses_an_empty_phase_or_unknown_split(split, period):
    with pytest.raises(pulse.PulseError):
        pulse.split_phases(split, period, 3.0, 6.0)


@pytest.mark.parametrize("order", [pulse.SPLITS, tuple(reversed(pulse.SPLITS))])
def test_largest_split_in_both_orders(order):
    values = {"high_at_minimum": 10.0, "low_at_minimum": 12.5, "duty_of_minima": 11.0}
    assert pulse.largest_split({split: values[split] for split in order}) == ("low_at_minimum", 12.5)
    values = {"high_at_minimum": 12.5, "low_at_minimum": 10.0, "duty_of_minima": 11.0}
    assert pulse.largest_split({split: values[split] for split in order}) == ("high_at_minimum", 12.5)


def test_largest_split_tie_goes_to_the_first():
    assert pulse.largest_split({"high_at_minimum": 2.0, "low_at_minimum": 2.0, "duty_of_minima": 1.0}) == (
        "high_at_minimum", 2.0)


@pytest.mark.parametrize("periods", [
    {"high_at_minimum": 1.0, "low_at_minimum": 2.0},
    {"high_at_minimum": 1.0, "low_at_minimum": 2.0, "duty_of_minima": float("inf")},
    {"high_at_minimum": 1.0, "low_at_minimum": 2.0, "duty_of_minima": None},
    {"high_at_minimum": 1.0, "low_at_minimum": 2.0, "duty_of_minima": 1.0, "nokind": 3.0},
])
def test_largest_split_refuses_a_missing_or_garbled_period(periods):
    with pytest.raises(pulse.PulseError):
        pulse.largest_split(periods)


def functional_width(slew):
    # made up, bent so that the ramp overtakes it between 0.05 and 0.15 ns
    return 100e-12 + 0.2 * slew


def test_refine_widths_adds_the_meet_slew_and_writes_the_ramp():
    corner = Corner()
    calls = []

    def measure(slews, expected):
        calls.append(list(slews))
        return [{"rise_constraint": functional_width(slew)} for slew in slews]

    found = pulse.refine_widths(measure, [0.01e-9, 0.05e-9, 0.15e-9, 0.5e-9, 1.5e-9],
                                lambda slew: pulse.full_ramp(corner, slew))
    index = found.refined.index_1
    assert len(found.meets) == 1
    meet = found.meets[0]
    assert 0.05e-9 < meet < 0.15e-9
    assert meet in index
    values = dict(zip(index, found.refined.values["rise_constraint"]))
    assert values[1.5e-9] == pytest.approx(pulse.full_ramp(corner, 1.5e-9))
    assert values[0.01e-9] == pytest.approx(functional_width(0.01e-9))
    assert found.ramp_set("rise_constraint", 1.5e-9)
    assert not found.ramp_set("rise_constraint", 0.01e-9)
    # no slew is measured twice
    measured = [slew for call in calls for slew in call]
    assert len(measured) == len(set(measured))
    assert not found.refined.misses


def test_refine_widths_by_check_runs_only_missing_probes():
    corner = Corner()

    def measure(slews, expected):
        return [{"rise_constraint": functional_width(slew)} for slew in slews]

    checked = []

    def check(runs):
        checked.extend(runs)
        return [width >= functional_width(slew) for slew, _, width in runs]

    found = pulse.refine_widths(measure, [0.01e-9, 0.05e-9, 0.15e-9, 0.5e-9, 1.5e-9],
                                lambda slew: pulse.full_ramp(corner, slew), check=check)
    assert checked
    assert not found.refined.misses
    assert all(quantity == "rise_constraint" for _, quantity, _ in checked)


def test_refine_widths_refuses_a_garbled_measure():
    with pytest.raises(pulse.PulseError):
        pulse.refine_widths(lambda slews, expected: [{"rise_constraint": -1.0} for _ in slews], [1e-9, 2e-9],
                            lambda slew: slew)
    with pytest.raises(pulse.PulseError):
        pulse.refine_widths(lambda slews, expected: [], [1e-9, 2e-9], lambda slew: slew)


def test_refine_widths_measures_a_missing_probe_from_its_interpolation():
    def bent(slew):
        return 100e-12 * (1 + (slew / 0.5e-9) ** 2)

    guessed = []

    def measure(slews, expected):
        if expected is not None:
            guessed.extend(expected)
        return [{"fall_constraint": bent(slew)} for slew in slews]

    def check(runs):
        return [width >= bent(slew) for slew, _, width in runs]

    found = pulse.refine_widths(measure, [0.01e-9, 0.5e-9, 1.5e-9], lambda slew: 1e-12, check=check)
    assert 1.0e-9 in found.refined.index_1
    assert guessed and all(set(entry) == {"fall_constraint"} for entry in guessed)
