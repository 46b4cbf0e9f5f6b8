import pytest

from ugram.bisect import (BisectError, Bracket, BracketError, bisect, fixed_resolution, pulse_resolution,
                          relative_resolution, setup_hold_resolution)


def threshold(limits: list[float], passes_above: bool, calls: list | None = None):
    def evaluate(points):
        if calls is not None:
            calls.append(list(points))
        return [(value >= limits[index]) == passes_above for index, value in points]
    return evaluate


def test_passing_end_above():
    [bracket] = bisect(threshold([0.3137], True), [(1.0, 0.0)], fixed_resolution(0.1))
    assert bracket.failing < 0.3137 <= bracket.passing
    assert bracket.width < 0.01


def test_passing_end_below():
    [bracket] = bisect(threshold([0.3137], False), [(0.0, 1.0)], fixed_resolution(0.1))
    assert bracket.passing < 0.3137 <= bracket.failing
    assert bracket.width < 0.01


def test_searches_side_by_side():
    calls = []
    found = bisect(threshold([0.3, 0.7], True, calls), [(1.0, 0.0), (1.0, 0.5)], fixed_resolution(3.0))
    # widths 1.0 and 0.5 against 0.3: two and one midpoints
    assert calls == [[(0, 1.0), (0, 0.0), (1, 1.0), (1, 0.5)], [(0, 0.5), (1, 0.75)], [(0, 0.25)]]
    assert found == [Bracket(0.5, 0.25, 4), Bracket(0.75, 0.5, 3)]


def test_passing_end_fails():
    with pytest.raises(BracketError, match=r"search 1 .*passing end 1 fails, failing end 0 fails"):
        bisect(threshold([0.3, 2.0], True), [(1.0, 0.0), (1.0, 0.0)], fixed_resolution(0.1))


def test_failing_end_passes():
    with pytest.raises(BracketError, match=r"search 0 .*passing end 1 passes, failing end 0.5 passes"):
        bisect(threshold([0.3], True), [(1.0, 0.5)], fixed_resolution(0.1))


def test_bracket_error_names_both_ends():
    with pytest.raises(BracketError) as caught:
        bisect(threshold([0.3, 0.3], False), [(0.0, 1.0), (1.0, 0.0)], fixed_resolution(0.1))
    assert (caught.value.search, caught.value.passing, caught.value.failing) == (1, 1.0, 0.0)


def test_width_equal_to_resolution_continues():
    # resolution 0.5: width 0.5 after one midpoint is not below it
    [bracket] = bisect(threshold([0.1], True), [(1.0, 0.0)], fixed_resolution(5.0))
    assert bracket == Bracket(0.25, 0.0, 4)


def test_width_just_below_resolution_stops():
    [bracket] = bisect(threshold([0.1], True), [(1.0, 0.0)], fixed_resolution(5.0000001))
    assert bracket == Bracket(0.5, 0.0, 3)


def test_bracket_narrow_from_the_start():
    [bracket] = bisect(threshold([0.1], True), [(1.0, 0.0)], fixed_resolution(10.0001))
    assert bracket == Bracket(1.0, 0.0, 2)


def test_resolution_follows_passing_end():
    # 5% of 1.0 is 0.05 and of 0.05 is 0.0025, so the search ends below 0.00025 near 0.05
    [bracket] = bisect(threshold([0.05], True), [(1.0, 0.0)], relative_resolution(5.0, 1e-9))
    assert bracket.width < 0.00025 <= 2 * bracket.width


def test_relative_resolution_takes_larger_term():
    resolution = relative_resolution(5.0, 2e-12)
    assert resolution(100e-12) == pytest.approx(0.5e-12)
    assert resolution(10e-12) == pytest.approx(0.2e-12)
    assert resolution(-100e-12) == pytest.approx(0.5e-12)
    assert relative_resolution(5.0, 8e-12)(100e-12) == pytest.approx(0.8e-12)


def test_named_resolutions():
    assert setup_hold_resolution(1e-9) == pytest.approx(0.5e-12)
    assert pulse_resolution(1e-9) == pytest.approx(5e-12)
    assert pulse_resolution(20e-12) == pytest.approx(0.2e-12)


def test_wrong_result_count():
    with pytest.raises(BisectError, match="returned 1 results for 2 points"):
        bisect(lambda points: [True], [(1.0, 0.0)], fixed_resolution(0.1))


def test_garbled_result():
    with pytest.raises(BisectError, match="not a pass or fail"):
        bisect(lambda points: [True, None], [(1.0, 0.0)], fixed_resolution(0.1))


def test_max_rounds_exceeded():
    # 1.0 halves to 1/8 in three rounds, which is not below 0.125
    with pytest.raises(BisectError, match=r"still open after 3 rounds"):
        bisect(threshold([0.1], True), [(1.0, 0.0)], fixed_resolution(1.25), max_rounds=3)


def test_max_rounds_just_enough():
    [bracket] = bisect(threshold([0.1], True), [(1.0, 0.0)], fixed_resolution(1.25), max_rounds=4)
    assert bracket.steps == 6


def test_ends_must_differ_and_be_finite():
    with pytest.raises(BisectError, match="both ends"):
        bisect(threshold([0.1], True), [(1.0, 1.0)], fixed_resolution(0.1))
    with pytest.raises(BisectError, match="finite"):
        bisect(threshold([0.1], True), [(float("nan"), 0.0)], fixed_resolution(0.1))


def test_resolution_must_be_positive():
    with pytest.raises(BisectError, match="not positive"):
        bisect(threshold([0.1], True), [(1.0, 0.0)], lambda passing: 0.0)


def test_no_searches():
    assert bisect(threshold([], True), [], fixed_resolution(0.1)) == []


# searches started from a guess

def boundary_evaluate(boundaries, upward=True):
    calls = []

    def evaluate(points):
        calls.append(list(points))
        return [(value >= boundaries[index]) if upward else (value <= boundaries[index]) for index, value in points]

    return evaluate, calls


def test_guess_near_the_boundary_takes_fewer_steps():
    evaluate, _ = boundary_evaluate([0.1234e-9])
    guessed = bisect(evaluate, [(1e-9, -0.5e-9)], fixed_resolution(5e-12), guesses=[0.12e-9], spread=10e-12)[0]
    evaluate, _ = boundary_evaluate([0.1234e-9])
    plain = bisect(evaluate, [(1e-9, -0.5e-9)], fixed_resolution(5e-12))[0]
    assert guessed.failing < 0.1234e-9 <= guessed.passing
    assert guessed.width < 0.5e-12
    assert guessed.steps < plain.steps


@pytest.mark.parametrize("guess", [0.5e-9, -0.3e-9])
def test_guess_far_off_steps_out_on_either_side(guess):
    evaluate, _ = boundary_evaluate([0.1e-9])
    bracket = bisect(evaluate, [(1e-9, -0.5e-9)], fixed_resolution(5e-12), guesses=[guess], spread=10e-12)[0]
    assert bracket.failing < 0.1e-9 <= bracket.passing


def test_guess_with_the_passing_end_below():
    evaluate, _ = boundary_evaluate([40e-12], upward=False)
    bracket = bisect(evaluate, [(1e-12, 4e-9)], relative_resolution(5.0, 2e-12), guesses=[50e-12],
                     spread=5e-12)[0]
    assert bracket.passing <= 40e-12 < bracket.failing


def test_guess_outside_the_ends_is_held_inside():
    evaluate, calls = boundary_evaluate([0.2e-9])
    bisect(evaluate, [(1e-9, -0.5e-9)], fixed_resolution(5e-12), guesses=[5e-9], spread=10e-12)
    assert all(-0.5e-9 <= value <= 1e-9 for call in calls for _, value in call)


def test_guessed_search_whose_passing_end_fails():
    evaluate, _ = boundary_evaluate([2e-9])
    with pytest.raises(BracketError):
        bisect(evaluate, [(1e-9, -0.5e-9)], fixed_resolution(5e-12), guesses=[0.5e-9], spread=10e-12)


def test_guessed_search_whose_failing_end_passes():
    evaluate, _ = boundary_evaluate([-1e-9])
    with pytest.raises(BracketError):
        bisect(evaluate, [(1e-9, -0.5e-9)], fixed_resolution(5e-12), guesses=[0.1e-9], spread=10e-12)


def test_guessed_search_that_passes_below_a_fail():
    def evaluate(points):
        # passes only in a window, so a fail lies above a pass
        return [0.09e-9 <= value <= 0.105e-9 for _, value in points]

    with pytest.raises(BracketError):
        bisect(evaluate, [(1e-9, -0.5e-9)], fixed_resolution(5e-12), guesses=[0.1e-9], spread=10e-12)


def test_guess_needs_a_spread():
    with pytest.raises(BisectError, match="spread"):
        bisect(lambda points: [True] * len(points), [(1.0, 0.0)], fixed_resolution(5e-12), guesses=[0.5])


def test_spread_per_search():
    evaluate, calls = boundary_evaluate([0.1e-9, 0.3e-9])
    found = bisect(evaluate, [(1e-9, -0.5e-9), (1e-9, -0.5e-9)], fixed_resolution(5e-12),
                   guesses=[0.1e-9, 0.3e-9], spread=[2.5e-12, 20e-12])
    assert sorted(calls[0]) == sorted([(0, 0.1e-9 + 2.5e-12), (0, 0.1e-9 - 2.5e-12),
                                       (1, 0.3e-9 + 20e-12), (1, 0.3e-9 - 20e-12)])
    assert found[0].failing < 0.1e-9 <= found[0].passing
    assert found[1].failing < 0.3e-9 <= found[1].passing


def test_spread_list_of_the_wrong_length():
    with pytest.raises(BisectError, match="1 spreads for 2 searches"):
        bisect(lambda points: [True] * len(points), [(1.0, 0.0), (1.0, 0.0)], fixed_resolution(5e-12),
               guesses=[0.5, 0.5], spread=[0.1])


@pytest.mark.parametrize("width", [0.0, -1e-12, float("nan")])
def test_guessed_search_needs_its_own_positive_spread(width):
    with pytest.raises(BisectError, match="search 1: a guessed search needs a positive spread"):
        bisect(lambda points: [True] * len(points), [(1.0, 0.0), (1.0, 0.0)], fixed_resolution(5e-12),
               guesses=[0.5, 0.5], spread=[0.1, width])


def test_search_without_a_guess_takes_no_spread():
    evaluate, _ = boundary_evaluate([0.1e-9, 0.3e-9])
    found = bisect(evaluate, [(1e-9, -0.5e-9), (1e-9, -0.5e-9)], fixed_resolution(5e-12),
                   guesses=[None, 0.3e-9], spread=[0.0, 10e-12])
    assert found[0].failing < 0.1e-9 <= found[0].passing


def test_guesses_and_ends_mixed():
    evaluate, _ = boundary_evaluate([0.1e-9, 0.3e-9])
    found = bisect(evaluate, [(1e-9, -0.5e-9), (1e-9, -0.5e-9)], fixed_resolution(5e-12),
                   guesses=[None, 0.29e-9], spread=10e-12)
    assert found[0].failing < 0.1e-9 <= found[0].passing
    assert found[1].failing < 0.3e-9 <= found[1].passing


# rivals: only the largest of some searches is wanted

@pytest.mark.parametrize("order", [(97e-12, 60e-12), (60e-12, 97e-12)])
def test_the_shorter_rival_stops_and_the_longer_is_unchanged(order):
    evaluate, calls = boundary_evaluate(list(order))
    found = bisect(evaluate, [(1e-9, 0.0)] * 2, pulse_resolution, rivals=[[1], [0]])
    evaluate, alone_calls = boundary_evaluate(list(order))
    alone = bisect(evaluate, [(1e-9, 0.0)] * 2, pulse_resolution)
    longer, shorter = (0, 1) if order[0] > order[1] else (1, 0)
    assert found[longer] == alone[longer] and found[longer].beaten_by is None
    assert found[shorter].beaten_by == longer
    assert found[shorter].passing >= order[shorter]
    assert found[shorter].passing < found[longer].failing
    assert found[shorter].steps < alone[shorter].steps
    assert sum(map(len, calls)) < sum(map(len, alone_calls))


@pytest.mark.parametrize("order", [(97e-12, 60e-12), (60e-12, 97e-12)])
def test_a_shorter_rival_started_from_the_longer_guess_stops_early(order):
    # the sample starts both edges from the written width, which the longer edge set
    evaluate, calls = boundary_evaluate(list(order))
    found = bisect(evaluate, [(1e-9, 0.0)] * 2, pulse_resolution, guesses=[97e-12, 97e-12], spread=0.5e-12,
                   rivals=[[1], [0]])
    evaluate, alone_calls = boundary_evaluate(list(order))
    alone = bisect(evaluate, [(1e-9, 0.0)] * 2, pulse_resolution, guesses=[97e-12, 97e-12], spread=0.5e-12)
    longer, shorter = (0, 1) if order[0] > order[1] else (1, 0)
    assert found[longer] == alone[longer]
    assert found[shorter].beaten_by == longer and found[shorter].failing == 0.0
    assert len(calls) < len(alone_calls)


def test_rivals_that_meet_both_run_to_the_resolution():
    evaluate, _ = boundary_evaluate([80e-12, 80.01e-12])
    found = bisect(evaluate, [(1e-9, 0.0)] * 2, pulse_resolution, rivals=[[1], [0]])
    evaluate, _ = boundary_evaluate([80e-12, 80.01e-12])
    assert found == bisect(evaluate, [(1e-9, 0.0)] * 2, pulse_resolution)
    assert all(bracket.beaten_by is None for bracket in found)


def test_beaten_needs_a_failing_end_strictly_beyond_the_passing_end():
    from ugram.bisect import _beaten

    assert _beaten((1.0, 0.0), 0.5, {1: 0.5}) is None
    assert _beaten((1.0, 0.0), 0.5, {1: 0.5 + 1e-15}) == 1
    # passing end below the failing end: the mirror
    assert _beaten((0.0, 1.0), 0.5, {1: 0.5}) is None
    assert _beaten((0.0, 1.0), 0.5, {1: 0.5 - 1e-15}) == 1
    assert _beaten((1.0, 0.0), 0.5, {}) is None


@pytest.mark.parametrize("rivals, words", [([[0], []], "rival 0 is not another search"),
                                           ([[2], []], "rival 2 is not another search"),
                                           ([[True], []], "rival True is not another search"),
                                           ([[1]], "rivals for 1 searches, not 2")])
def test_garbled_rivals(rivals, words):
    evaluate, calls = boundary_evaluate([0.3, 0.6])
    with pytest.raises(BisectError, match=words):
        bisect(evaluate, [(1.0, 0.0)] * 2, fixed_resolution(0.1), rivals=rivals)
    assert calls == []


def test_rivals_must_pass_on_the_same_side():
    evaluate, calls = boundary_evaluate([0.3, 0.6])
    with pytest.raises(BisectError, match="rival 1 passes on the other side"):
        bisect(evaluate, [(1.0, 0.0), (0.0, 1.0)], fixed_resolution(0.1), rivals=[[1], [0]])
    assert calls == []


@pytest.mark.parametrize("floor, beaten", [(70e-12, True), (59e-12, False), (None, False)])
def test_a_search_below_its_floor_stops(floor, beaten):
    from ugram.bisect import FLOOR

    evaluate, calls = boundary_evaluate([60e-12])
    [found] = bisect(evaluate, [(1e-9, 0.0)], pulse_resolution, guesses=[97e-12], spread=0.5e-12, floors=[floor])
    evaluate, alone_calls = boundary_evaluate([60e-12])
    [alone] = bisect(evaluate, [(1e-9, 0.0)], pulse_resolution, guesses=[97e-12], spread=0.5e-12)
    if beaten:
        assert found.beaten_by == FLOOR and found.passing < floor and len(calls) < len(alone_calls)
    else:
        assert found == alone


@pytest.mark.parametrize("floors, words", [([float("nan")], "floor nan is not a finite value"),
                                           (["0.1"], "floor '0.1' is not a finite value"),
                                           ([0.1, 0.2], "floors for 2 searches, not 1")])
def test_garbled_floors(floors, words):
    evaluate, calls = boundary_evaluate([0.3])
    with pytest.raises(BisectError, match=words):
        bisect(evaluate, [(1.0, 0.0)], fixed_resolution(0.1), floors=floors)
    assert calls == []


def test_beaten_takes_the_floor_and_skips_an_untested_rival():
    from ugram.bisect import FLOOR, _beaten

    assert _beaten((1.0, 0.0), 0.5, {1: None}) is None
    assert _beaten((1.0, 0.0), 0.5, {1: None}, floor=0.6) == FLOOR
    assert _beaten((1.0, 0.0), 0.5, {1: None}, floor=0.5) is None
    # the floor and a rival both beat: the floor is named
    assert _beaten((1.0, 0.0), 0.5, {1: 0.7}, floor=0.6) == FLOOR
