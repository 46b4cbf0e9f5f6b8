import pytest

from ugram import arcs
from ugram.arcs import ArcError, Corner, Reference, Register, Search

MUX = "(A0&!S) | (A1&S)"
LOAD = 9e-15
VDD = 1.8


def header(lower: float = 20.0, upper: float = 80.0, derate: float = 1.0) -> dict:
    values = {"slew_derate_from_library": derate}
    for edge in arcs.EDGES:
        values.update({f"input_threshold_pct_{edge}": 50.0, f"output_threshold_pct_{edge}": 50.0,
                       f"slew_lower_threshold_pct_{edge}": lower, f"slew_upper_threshold_pct_{edge}": upper})
    return values


def corner(**changes) -> Corner:
    return Corner(kit=None, liberty=header(**changes))


def pairs(text: str) -> list[tuple[float, float]]:
    numbers = [float(word) for word in text.split()]
    assert len(numbers) % 2 == 0, text
    return list(zip(numbers[::2], numbers[1::2]))


def crossings(text: str, level: float = VDD / 2) -> list[tuple[float, str]]:
    """Times and directions where the PWL passes level, by linear interpolation."""
    found = []
    points = pairs(text)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < level <= v1 or v0 > level >= v1:
            found.append((t0 + (level - v0) / (v1 - v0) * (t1 - t0), "rise" if v1 > v0 else "fall"))
    return found


pytestmark = pytest.mark.usefixtures("no_simulation")


# logic

def test_evaluate_mux_truth_table():
    expected = {(0, 0, 0): 0, (0, 0, 1): 0, (0, 1, 0): 0, (0, 1, 1): 1,
                (1, 0, 0): 1, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 1}
    for (a0, a1, s), x in expected.items():
        assert arcs.evaluate(MUX, {"A0": a0, "A1": a1, "S": s}) == x


def test_evaluate_missing_value():
    with pytest.raises(ArcError, match="S"):
        arcs.evaluate(MUX, {"A0": 1, "A1": 0})


def test_evaluate_garbled_function():
    with pytest.raises(ArcError, match="A0"):
        arcs.evaluate("A0 & | S", {"A0": 1, "S": 0})


def test_side_states_data_input():
    states = arcs.side_states(MUX, "A0", ["A0", "A1", "S"])
    assert [state.levels for state in states] == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert [state.sense for state in states] == ["positive_unate", "positive_unate"]


def test_side_states_select():
    states = arcs.side_states(MUX, "S", ["A0", "A1", "S"])
    by_when = {state.when: state.sense for state in states}
    assert by_when == {"A0&!A1": "negative_unate", "!A0&A1": "positive_unate"}


def test_side_states_pin_never_steers():
    with pytest.raises(ArcError, match="S"):
        arcs.side_states("A0&A1", "S", ["A0", "A1", "S"])


# corner

def test_ramp_hd_thresholds():
    # 0.01 ns over 60% of the swing
    assert corner().ramp(0.01e-9) == pytest.approx(0.0166666667e-9, rel=1e-9)
    assert corner().ramp(0.01e-9, "fall") == pytest.approx(0.0166666667e-9, rel=1e-9)


def test_ramp_derate_and_wide_thresholds():
    # 0.3 ns x 0.75 over 80% of the swing
    assert corner(lower=10.0, upper=90.0, derate=0.75).ramp(0.3e-9) == pytest.approx(0.28125e-9, rel=1e-12)


def test_ramp_thresholds_per_edge():
    liberty = header(lower=10.0, upper=90.0)
    liberty.update(slew_lower_threshold_pct_fall=30.0, slew_upper_threshold_pct_fall=70.0)
    both = Corner(kit=None, liberty=liberty)
    assert both.ramp(0.2e-9, "rise") == pytest.approx(0.25e-9, rel=1e-12)
    assert both.ramp(0.2e-9, "fall") == pytest.approx(0.5e-9, rel=1e-12)


def test_ramp_missing_derate():
    liberty = header()
    del liberty["slew_derate_from_library"]
    with pytest.raises(KeyError, match="slew_derate_from_library"):
        Corner(kit=None, liberty=liberty).ramp(0.1e-9)


# waveforms

@pytest.mark.parametrize("initial, first, second", [(0, "rise", "fall"), (1, "fall", "rise")])
@pytest.mark.parametrize("width", [1.0e-9, 0.3e-9, 1e-12])
def test_pwl_crossings_at_events(initial, first, second, width):
    # ramps are 0.5 ns, so the two shorter pulses meet in a triangle
    text = arcs.pwl(corner(), initial, [(1e-9, first), (1e-9 + width, second)], 0.3e-9)
    assert crossings(text) == [(pytest.approx(1e-9, abs=1e-15), first),
                               (pytest.approx(1e-9 + width, abs=1e-15), second)]
    levels = [level for _, level in pairs(text)]
    assert levels[0] == levels[-1] == VDD * initial
    peak = max(levels) if initial == 0 else VDD - min(levels)
    assert VDD / 2 < peak < VDD if width < 0.5e-9 else peak == VDD


def test_pwl_triangle_corner():
    # rise 0.75 to 1.25 ns and fall 1.05 to 1.55 ns meet at 1.15 ns and 80% of the swing
    text = arcs.pwl(corner(), 0, [(1e-9, "rise"), (1.3e-9, "fall")], 0.3e-9)
    assert pairs(text) == [(0.0, 0.0), (pytest.approx(0.75e-9), 0.0), (pytest.approx(1.15e-9), pytest.approx(1.44)),
                           (pytest.approx(1.55e-9), 0.0)]


def test_pwl_per_event_slew():
    text = arcs.pwl(corner(), 0, [(1e-9, "rise", 0.06e-9), (3e-9, "fall"), (5e-9, "rise", 1.2e-9)], 0.12e-9)
    times = [time for time, _ in pairs(text)]
    assert times[2] - times[1] == pytest.approx(0.1e-9)
    assert times[4] - times[3] == pytest.approx(0.2e-9)
    assert times[6] - times[5] == pytest.approx(2.0e-9)
    assert [time for time, _ in crossings(text)] == pytest.approx([1e-9, 3e-9, 5e-9], abs=1e-15)


def test_pwl_events_leave_no_pulse():
    with pytest.raises(ArcError, match="does not follow|no pulse"):
        arcs.pwl(corner(), 0, [(1e-9, "rise"), (0.4e-9, "fall")], 0.3e-9)


@pytest.mark.parametrize("width", [0.0, -0.1e-9])
def test_pwl_zero_or_negative_pulse(width):
    with pytest.raises(ArcError):
        arcs.pwl(corner(), 0, [(1e-9, "rise"), (1e-9 + width, "fall")], 0.3e-9)


def test_pwl_start_at_time_zero():
    ramp = corner().ramp(0.3e-9)
    assert crossings(arcs.pwl(corner(), 0, [(ramp / 2 * 1.000001, "rise")], 0.3e-9))
    for time in (ramp / 2, 0.0, -1e-9):
        with pytest.raises(ArcError, match="before time zero"):
            arcs.pwl(corner(), 0, [(time, "rise")], 0.3e-9)


def test_pwl_rise_from_high():
    with pytest.raises(ArcError, match="rise"):
        arcs.pwl(corner(), 1, [(1e-9, "rise")], 0.3e-9)
    with pytest.raises(ArcError, match="rise"):
        arcs.pwl(corner(), 0, [(1e-9, "rise"), (2e-9, "rise")], 0.3e-9)


def test_pwl_fall_from_low():
    with pytest.raises(ArcError, match="fall"):
        arcs.pwl(corner(), 0, [(1e-9, "rise"), (2e-9, "fall"), (3e-9, "fall")], 0.3e-9)


def test_pwl_unknown_edge():
    with pytest.raises((ArcError, KeyError), match="up"):
        arcs.pwl(corner(), 1, [(1e-9, "up")], 0.3e-9)


# slowest side state

def state_values(a: tuple[float, float], b: tuple[float, float]) -> dict[str, float]:
    """Delays of states a and b per edge, with transitions that favour the other state."""
    values = {}
    for label, (rise, fall), (rise_transition, fall_transition) in (("a", a, (51e-12, 61e-12)),
                                                                   ("b", b, (52e-12, 62e-12))):
        values.update({f"{label}.cell_rise": rise, f"{label}.cell_fall": fall,
                       f"{label}.rise_transition": rise_transition, f"{label}.fall_transition": fall_transition})
    return values


def test_slowest_a_rise_b_fall():
    merged = arcs.slowest(state_values((120e-12, 90e-12), (110e-12, 95e-12)), ["a", "b"])
    assert merged == {"cell_rise": 120e-12, "rise_transition": 51e-12,
                      "cell_fall": 95e-12, "fall_transition": 62e-12}


def test_slowest_b_rise_a_fall():
    merged = arcs.slowest(state_values((110e-12, 95e-12), (120e-12, 90e-12)), ["a", "b"])
    assert merged == {"cell_rise": 120e-12, "rise_transition": 52e-12,
                      "cell_fall": 95e-12, "fall_transition": 61e-12}


def test_slowest_missing_state():
    values = state_values((110e-12, 95e-12), (120e-12, 90e-12))
    del values["b.cell_fall"]
    with pytest.raises(KeyError, match="b.cell_fall"):
        arcs.slowest(values, ["a", "b"])


# capture benches

REFERENCE = Reference(rise=0.30e-9, fall=0.35e-9, rise_transition=0.05e-9, fall_transition=0.08e-9)

# value captured at the test edge
NEW = {("setup", "rise"): 1, ("setup", "fall"): 0, ("hold", "rise"): 0, ("hold", "fall"): 1,
       ("pulse_high", "rise"): 1, ("pulse_high", "fall"): 0, ("pulse_low", "rise"): 1, ("pulse_low", "fall"): 0}

CAPTURE_CASES = [("setup", 1.0e-9), ("setup", 0.04e-9), ("setup", -0.5e-9),
                 ("hold", 0.5e-9), ("hold", 0.03e-9), ("hold", -1.0e-9),
                 ("pulse_high", 4.0e-9), ("pulse_high", 0.15e-9), ("pulse_high", 1e-12),
                 ("pulse_low", 4.0e-9), ("pulse_low", 0.15e-9), ("pulse_low", 1e-12)]


def register(reference: Reference = REFERENCE, *clock_slews: float) -> Register:
    bench = Register(corner(), "dfxtp_stub")
    for slew in clock_slews or arcs.CONSTRAINT_SLEWS:
        bench.references[(slew, LOAD)] = reference
    return bench


@pytest.mark.parametrize("clock_slew, slew", [(0.01e-9, 1.5e-9), (1.5e-9, 0.01e-9)])
@pytest.mark.parametrize("edge", arcs.EDGES)
@pytest.mark.parametrize("test, value", CAPTURE_CASES)
def test_capture_point_waveforms(test, value, edge, clock_slew, slew):
    ramp = corner().ramp
    data_slew = slew if test in ("setup", "hold") else arcs.SETTING_SLEW
    spec = register().capture_point(test, edge, clock_slew, data_slew, value, LOAD)
    clock, data = pairs(spec["clock_pwl"]), pairs(spec["data_pwl"])
    clock_edges, data_edges = crossings(spec["clock_pwl"]), crossings(spec["data_pwl"])
    fast = ramp(arcs.SETTING_SLEW)
    new = NEW[(test, edge)]
    assert spec["new"] == new

    # times and levels
    for points in (clock, data):
        times = [time for time, _ in points]
        assert times[0] == 0.0
        assert all(later > earlier > 0 for earlier, later in zip(times[1:], times[2:])) and times[1] > 0
    assert clock[0][1] == 0.0 and data[0][1] == VDD * (1 - new)
    assert data[-1][1] == VDD * (1 - new if test == "hold" else new)

    # test edge
    test_edge = [time for time, direction in clock_edges if direction == "rise"][-1]
    assert test_edge == pytest.approx(spec["t_edge"] + ramp(clock_slew) / 2, abs=1e-15)
    if test == "setup":
        assert data_edges[-1][0] == pytest.approx(test_edge - value, abs=1e-15)
    elif test == "hold":
        assert data_edges[-1][0] == pytest.approx(test_edge + value, abs=1e-15)
        assert len(data_edges) == 2 and data_edges[0][0] < data_edges[1][0]
    elif test == "pulse_high":
        assert clock_edges[-1] == (pytest.approx(test_edge + value, abs=1e-15), "fall")
    else:
        assert clock_edges[-2] == (pytest.approx(test_edge - value, abs=1e-15), "fall")
    deadline = arcs.PUSH_OUT * (REFERENCE.rise if new else REFERENCE.fall)
    assert spec["t_deadline"] - test_edge == pytest.approx(deadline, abs=1e-15)
    assert spec["tstop"] > spec["t_deadline"]

    # register-setting edge
    assert clock[1][1] == 0.0 and clock[2][1] == VDD and clock[3][1] == VDD
    assert clock[2][0] - clock[1][0] == pytest.approx(fast)
    assert clock[3][0] - clock[2][0] >= arcs.SETTLE_FLOOR + arcs.SETTLE_PER_FARAD * LOAD - 1e-15
    data_moves = data[1][0]
    if test == "hold":
        setting_done = clock[4][0]
        assert clock[4][1] == 0.0
    else:
        setting_done = clock[2][0]
    assert data_moves - setting_done >= arcs.MARGIN - 1e-15

    # time step
    output_edge = REFERENCE.rise_transition if new else REFERENCE.fall_transition
    assert spec["tmax"] <= min(clock_slew, data_slew, arcs.SETTING_SLEW, output_edge) / 10 + 1e-18
    assert spec["tmax"] <= 20e-12


@pytest.mark.parametrize("test, clock_slew, data_slew, reference, tmax", [
    ("setup", 0.01e-9, 0.5e-9, REFERENCE, 1e-12),
    ("hold", 0.5e-9, 0.02e-9, REFERENCE, 2e-12),
    ("setup", 1.5e-9, 1.5e-9, Reference(0.3e-9, 0.3e-9, 0.5e-9, 0.5e-9), 10e-12),
    ("setup", 1.5e-9, 1.5e-9, Reference(0.3e-9, 0.3e-9, 0.04e-9, 0.5e-9), 4e-12),
    ("setup", 1.5e-9, 1.5e-9, Reference(0.3e-9, 0.3e-9, 0.5e-9, 0.04e-9), 10e-12),
    ("pulse_high", 1.5e-9, arcs.SETTING_SLEW, Reference(0.3e-9, 0.3e-9, 0.06e-9, 0.5e-9), 6e-12),
])
def test_capture_point_fastest_edge(test, clock_slew, data_slew, reference, tmax):
    # every case captures a rising output
    spec = register(reference, clock_slew).capture_point(test, "rise" if test != "hold" else "fall",
                                                          clock_slew, data_slew, 0.2e-9, LOAD)
    assert spec["tmax"] == pytest.approx(tmax)


@pytest.mark.parametrize("edge", arcs.EDGES)
def test_high_pulse_after_a_set_low_phase(edge):
    spec = register().capture_point("pulse_high", edge, 0.05e-9, arcs.SETTING_SLEW, 0.15e-9, LOAD, 0.12e-9)
    clock = crossings(spec["clock_pwl"])
    (data_time, data_edge), = crossings(spec["data_pwl"])
    assert [direction for _, direction in clock] == ["rise", "fall", "rise", "fall"]
    assert clock[2][0] - clock[1][0] == pytest.approx(0.12e-9)
    assert clock[3][0] - clock[2][0] == pytest.approx(0.15e-9)
    # data moves while the setting pulse is high, before the low phase opens the master latch
    assert clock[0][0] < data_time < clock[1][0]
    assert data_edge == edge


@pytest.mark.parametrize("edge", arcs.EDGES)
def test_low_pulse_after_a_set_high_phase(edge):
    spec = register().capture_point("pulse_low", edge, 0.05e-9, arcs.SETTING_SLEW, 0.13e-9, LOAD, 0.14e-9)
    clock = crossings(spec["clock_pwl"])
    (data_time, data_edge), = crossings(spec["data_pwl"])
    assert [direction for _, direction in clock] == ["rise", "fall", "rise", "fall", "rise"]
    assert clock[3][0] - clock[2][0] == pytest.approx(0.14e-9)
    assert clock[4][0] - clock[3][0] == pytest.approx(0.13e-9)
    # data moves half way through the set high phase, with a sharp edge
    assert data_time == pytest.approx((clock[2][0] + clock[3][0]) / 2)
    assert spec["tmax"] <= arcs.SHARP_SLEW / 10


def test_low_pulse_after_a_high_phase_too_short_for_its_data_edge():
    ramp = corner().ramp(arcs.SHARP_SLEW)
    register().capture_point("pulse_low", "rise", 0.05e-9, arcs.SETTING_SLEW, 0.13e-9, LOAD, ramp * 1.01)
    with pytest.raises(ArcError, match="no room"):
        register().capture_point("pulse_low", "rise", 0.05e-9, arcs.SETTING_SLEW, 0.13e-9, LOAD, ramp)


def test_other_phase_only_for_pulses():
    with pytest.raises(ArcError, match="no other phase"):
        register().capture_point("setup", "rise", 0.05e-9, 0.05e-9, 0.1e-9, LOAD, 0.1e-9)


def test_capture_point_unknown_test():
    with pytest.raises(ArcError, match="recovery"):
        register().capture_point("recovery", "rise", 0.01e-9, 0.01e-9, 0.1e-9, LOAD)


# capture judgement

HIGH, LOW = 0.9 * VDD, 0.1 * VDD
STEP = 1e-6


def judge(new: int, before: float, at_deadline: float, after: float) -> bool:
    spec = {"test": "setup", "edge": "rise" if new else "fall", "new": new,
            "clock_slew": 0.05e-9, "data_slew": 0.05e-9, "value": 0.1e-9}
    values = {"before": before, "at_deadline": at_deadline,
              "low_after": after if new else 0.0, "high_after": VDD if new else after}
    return register().captured(spec, values)


def test_captured_rise():
    assert judge(1, 0.0, HIGH + STEP, HIGH + STEP)
    assert not judge(1, 0.0, HIGH - STEP, HIGH + STEP)
    assert not judge(1, 0.0, HIGH + STEP, HIGH - STEP)


def test_captured_fall():
    assert not judge(0, VDD, LOW + STEP, LOW - STEP)
    assert not judge(0, VDD, LOW - STEP, LOW + STEP)
    assert judge(0, VDD, LOW - STEP, LOW - STEP)


def test_captured_old_value():
    assert judge(1, LOW - STEP, VDD, VDD)
    assert judge(0, HIGH + STEP, 0.0, 0.0)
    with pytest.raises(ArcError, match="did not set the register"):
        judge(1, LOW + STEP, VDD, VDD)
    with pytest.raises(ArcError, match="did not set the register"):
        judge(0, HIGH - STEP, 0.0, 0.0)


def test_captured_missing_measure():
    spec = {"test": "setup", "edge": "rise", "new": 1, "clock_slew": 0.05e-9, "data_slew": 0.05e-9, "value": 0.1e-9}
    with pytest.raises(KeyError, match="at_deadline"):
        register().captured(spec, {"before": 0.0, "low_after": VDD, "high_after": VDD})


# searches

@pytest.fixture
def searched(monkeypatch):
    """Runs searches against a fake capture that passes at and above each search's boundary."""
    calls = []

    def run(searches: list[Search], boundaries: list[float]):
        by_search = {(s.edge, s.clock_slew, s.data_slew): b for s, b in zip(searches, boundaries)}

        def capture(self, name, specs):
            calls.append(name)
            return [spec["value"] >= by_search[(spec["edge"], spec["clock_slew"], spec["data_slew"])]
                    for spec in specs]

        monkeypatch.setattr(Register, "capture", capture)
        monkeypatch.setattr(Register, "references_for", lambda self, slews, load: None)
        return arcs.run_searches(register(), "dfxtp_stub.test", searches, LOAD)

    run.calls = calls
    return run


def test_setup_searches_converge(searched):
    searches = [Search("setup", "rise", 0.01e-9, 0.05e-9), Search("setup", "fall", 0.5e-9, 0.15e-9),
                Search("setup", "rise", 1.5e-9, 0.01e-9)]
    boundaries = [73.1e-12, -211.3e-12, 612.7e-12]
    found = searched(searches, boundaries)
    for bracket, boundary in zip(found, boundaries):
        assert bracket.failing < boundary <= bracket.passing
        assert 0.25e-12 <= bracket.width < 0.5e-12


def test_hold_searches_converge(searched):
    searches = [Search("hold", "rise", 0.05e-9, 0.5e-9), Search("hold", "fall", 0.15e-9, 0.01e-9)]
    boundaries = [-512.3e-12, 31.7e-12]
    for bracket, boundary in zip(searched(searches, boundaries), boundaries):
        assert bracket.failing < boundary <= bracket.passing
        assert bracket.width < 0.5e-12


@pytest.mark.parametrize("test", ["pulse_high", "pulse_low"])
def test_pulse_searches_stop_at_own_bound(searched, test):
    # 2 ps wins at 20 ps, 5% at 300 ps
    searches = [Search(test, "rise", 0.01e-9, arcs.SETTING_SLEW), Search(test, "fall", 0.5e-9, arcs.SETTING_SLEW)]
    boundaries = [20.3e-12, 301.7e-12]
    for bracket, boundary in zip(searched(searches, boundaries), boundaries):
        limit = max(0.05 * bracket.passing, 2e-12) / 10
        assert bracket.failing < boundary <= bracket.passing
        assert limit / 2 <= bracket.width < limit


def test_search_mixing_tests(searched):
    searches = [Search("setup", "rise", 0.01e-9, 0.05e-9), Search("hold", "rise", 0.01e-9, 0.05e-9)]
    with pytest.raises(ArcError, match="hold.*setup"):
        searched(searches, [0.0, 0.0])
    assert searched.calls == []


def test_pulse_widths_from_expected_values_need_a_spread(searched):
    with pytest.raises(ArcError, match="need a spread"):
        arcs.pulse_width_values(register(), "dfxtp_stub.pulse", [0.01e-9], LOAD,
                                expected=[{"rise_constraint": 97e-12, "fall_constraint": 125e-12}])


def phases(spec: dict) -> tuple[float, float]:
    """High and low phase of the clock cycle that a period run or a pulse after a set phase tests."""
    clock = crossings(spec["clock_pwl"])
    if spec["test"] == "pulse_high":
        return clock[3][0] - clock[2][0], clock[2][0] - clock[1][0]
    return clock[3][0] - clock[2][0], clock[4][0] - clock[3][0]


def pulse_capture(monkeypatch, alone: dict, inside, periods: list | None = None):
    """A fake capture of pulse runs.

    A pulse with the other phase held long captures at and above alone[(test, edge)]. A period
    captures where its high phases and its low phase reach their needs, which inside gives by
    (phase, edge), or as inside(phase, edge, other phase) where it is a function.
    """
    def need(phase: str, edge: str, other: float) -> float:
        return inside(phase, edge, other) if callable(inside) else inside[(phase, edge)]

    def capture(self, name, specs):
        outcomes = []
        for spec in specs:
            if spec["test"] == "period":
                high, low = phases(spec)
                if periods is not None:
                    periods.append((name, high, low))
                outcomes.append(high >= need("high", spec["edge"], low) - 1e-15
                                and low >= need("low", spec["edge"], high) - 1e-15)
            else:
                outcomes.append(spec["value"] >= alone[(spec["test"], spec["edge"])])
        return outcomes

    monkeypatch.setattr(Register, "capture", capture)
    monkeypatch.setattr(Register, "references_for", lambda self, slews, load: None)


ALONE = {("pulse_high", "rise"): 97.2e-12, ("pulse_high", "fall"): 60e-12,
         ("pulse_low", "rise"): 110e-12, ("pulse_low", "fall"): 125.5e-12}


@pytest.mark.parametrize("long, short, chosen", [(1e-12, 0.5e-12, "long"), (0.5e-12, 1e-12, "short"),
                                                 (-1e-12, -0.5e-12, "alone")])
def test_pulse_width_is_the_largest_of_three_searches(monkeypatch, long, short, chosen):
    # inside a period each width needs more or less than alone, by how long the other phase lasts
    def inside(phase, edge, other):
        base = {("high", "rise"): 97.2e-12, ("high", "fall"): 50e-12,
                ("low", "rise"): 100e-12, ("low", "fall"): 125.5e-12}[(phase, edge)]
        return base + (long if other > 250e-12 else short) if base > 90e-12 else base

    periods = []
    pulse_capture(monkeypatch, ALONE, inside, periods)
    values, brackets = arcs.pulse_width_values(register(), "dfxtp_stub.pulse", [0.01e-9], LOAD)
    extra = {"long": long, "short": short, "alone": 0.0}[chosen]
    for quantity, width in (("rise_constraint", 97.2e-12), ("fall_constraint", 125.5e-12)):
        bracket = brackets[(quantity, 0.01e-9)]
        assert bracket.failing < width + extra <= bracket.passing == values[0][quantity]
        assert bracket.width < max(0.05 * bracket.passing, 2e-12) / 10

    # the other phase of each period is the width found alone plus LONG_PHASE, or plus its bound
    for label, other in (("long", lambda width: width + arcs.LONG_PHASE), ("short", arcs.held)):
        high_runs = {low for name, high, low in periods if f".period_high.{label}." in name}
        low_runs = {high for name, high, low in periods if f".period_low.{label}." in name}
        assert high_runs and max(high_runs) - min(high_runs) < 1e-15
        assert low_runs and max(low_runs) - min(low_runs) < 1e-15
        assert other(125.5e-12) - 1e-15 <= min(high_runs) < other(125.5e-12 + 0.7e-12)
        assert other(97.2e-12) - 1e-15 <= min(low_runs) < other(97.2e-12 + 0.5e-12)


@pytest.mark.parametrize("past, fails", [(0.0, False), (0.01e-12, True)])
def test_pulse_inside_a_period_holds_the_ramp_plus_its_bound(monkeypatch, past, fails):
    # at 0.5 ns the full ramp (833.3 ps) is longer than either width found alone, so the short other phase
    # of each period is the ramp plus its 5%; a low phase that needs just past it captures with no high phase
    ramp = 0.5e-9 / 0.6
    alone = {key: 300e-12 for key in ALONE}
    inside = {("high", "rise"): 200e-12, ("high", "fall"): 200e-12,
              ("low", "rise"): 400e-12, ("low", "fall"): 1.05 * ramp + past}
    pulse_capture(monkeypatch, alone, inside)
    if fails:
        with pytest.raises(arcs.bisect.BracketError, match="passing end 4e-09 fails"):
            arcs.pulse_width_values(register(), "dfxtp_stub.pulse", [0.5e-9], LOAD)
    else:
        values, _ = arcs.pulse_width_values(register(), "dfxtp_stub.pulse", [0.5e-9], LOAD)
        assert values[0]["fall_constraint"] == pytest.approx(1.05 * ramp, abs=0.1 * 0.05 * 1.05 * ramp)
        assert values[0]["rise_constraint"] == pytest.approx(300e-12, abs=1.5e-12)


@pytest.mark.parametrize("below, fails", [(0.01e-12, True), (-0.01e-12, False)])
def test_high_pulse_inside_a_period_fails_at_twice_the_data_edge(monkeypatch, below, fails):
    # the first high phase holds the sharp data edge, so the search fails at twice its ramp (33.3 ps)
    edge = 2 * corner().ramp(arcs.SHARP_SLEW)
    inside = {("high", "rise"): edge - below, ("high", "fall"): 40e-12,
              ("low", "rise"): 100e-12, ("low", "fall"): 125.5e-12}
    pulse_capture(monkeypatch, ALONE, inside)
    if fails:
        with pytest.raises(arcs.bisect.BracketError, match="failing end 3.33333e-11 passes"):
            arcs.pulse_width_values(register(), "dfxtp_stub.pulse", [0.01e-9], LOAD)
    else:
        values, _ = arcs.pulse_width_values(register(), "dfxtp_stub.pulse", [0.01e-9], LOAD)
        assert values[0]["rise_constraint"] == pytest.approx(97.2e-12, abs=0.5e-12)


@pytest.mark.parametrize("test, high, low", [("period_high", 98e-12, 131.775e-12), ("period_low", 102.06e-12, 126e-12)])
def test_pulse_inside_a_period_waveform(test, high, low):
    search = Search(test, "rise", 0.01e-9, arcs.SETTING_SLEW, 131.775e-12 if test == "period_high" else 102.06e-12)
    run, value, other = search.run(98e-12 if test == "period_high" else 126e-12)
    assert run == "period" and value == pytest.approx(high + low)
    spec = register().capture_point(run, "rise", 0.01e-9, arcs.SETTING_SLEW, value, LOAD, other)
    assert phases(spec) == pytest.approx((high, low), abs=1e-15)


def test_pulse_inside_a_period_needs_its_other_phase_and_ends(searched):
    with pytest.raises(ArcError, match="period_low search at 1e-11 s needs the other phase of its period"):
        Search("period_low", "rise", 0.01e-9, arcs.SETTING_SLEW).run(126e-12)
    with pytest.raises(ArcError, match="a period_high search needs its own ends"):
        searched([Search("period_high", "rise", 0.01e-9, arcs.SETTING_SLEW, 131.8e-12)], [98e-12])


@pytest.mark.parametrize("first, second, chosen", [(97.2e-12, 98.2e-12, 1), (98.2e-12, 97.2e-12, 0),
                                                   (97.2e-12, 97.2e-12, 0)])
def test_larger_bracket_in_either_order(first, second, chosen):
    pair = [arcs.bisect.Bracket(first, first - 0.4e-12, 10), arcs.bisect.Bracket(second, second - 0.3e-12, 11)]
    assert arcs.larger(*pair) is pair[chosen]


def test_constraint_values_from_expected_values_with_a_spread(monkeypatch):
    boundaries = {"rise": 31.6e-12, "fall": 80.3e-12}
    values = []

    def capture(self, name, specs):
        values.extend(spec["value"] for spec in specs)
        return [spec["value"] >= boundaries[spec["edge"]] for spec in specs]

    monkeypatch.setattr(Register, "capture", capture)
    monkeypatch.setattr(Register, "references_for", lambda self, slews, load: None)
    found, brackets = arcs.constraint_values(register(), "dfxtp_stub.setup", "setup", [(0.01e-9, 0.05e-9)], LOAD,
                                             [{"rise_constraint": 31.7e-12, "fall_constraint": 80.4e-12}],
                                             spread=arcs.CONSTRAINT_BOUND)
    assert sorted(values[:4]) == pytest.approx(sorted([29.2e-12, 34.2e-12, 77.9e-12, 82.9e-12]))
    assert len(values) == 12
    assert found[0]["rise_constraint"] == pytest.approx(31.6e-12, abs=0.5e-12)
    assert brackets[("fall", 0.01e-9, 0.05e-9)].passing == found[0]["fall_constraint"]


def test_pwl_ramps_that_touch_share_one_point():
    ramp = corner().ramp(0.1e-9)
    text = arcs.pwl(corner(), 1, [(1e-9, "fall"), (1e-9 + ramp, "rise")], 0.1e-9)
    times = [time for time, _ in pairs(text)]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert [direction for _, direction in crossings(text)] == ["fall", "rise"]


# period

@pytest.mark.parametrize("clock_slew", [0.01e-9, 1.5e-9])
@pytest.mark.parametrize("edge", arcs.EDGES)
def test_period_waveform_sets_both_phases_before_the_capturing_edge(edge, clock_slew):
    spec = register().capture_point("period", edge, clock_slew, arcs.SETTING_SLEW, 0.23e-9, LOAD, 0.098e-9)
    clock = crossings(spec["clock_pwl"])
    (data_time, data_edge), = crossings(spec["data_pwl"])
    assert [direction for _, direction in clock] == ["rise", "fall", "rise", "fall", "rise", "fall"]
    assert spec["new"] == (1 if edge == "rise" else 0) and data_edge == edge

    # the set-up edge, one high and one low phase, the capturing edge and one high phase
    assert clock[4][0] - clock[2][0] == pytest.approx(0.23e-9, abs=1e-15)
    assert clock[3][0] - clock[2][0] == pytest.approx(0.098e-9, abs=1e-15)
    assert clock[4][0] - clock[3][0] == pytest.approx(0.132e-9, abs=1e-15)
    assert clock[5][0] - clock[4][0] == pytest.approx(0.098e-9, abs=1e-15)
    assert clock[4][0] == pytest.approx(spec["t_edge"] + corner().ramp(clock_slew) / 2, abs=1e-15)

    # the setting pulse ends before the set-up edge, and data moves half way through the first high phase
    assert clock[2][0] - clock[1][0] >= arcs.LOW_EXTRA + corner().ramp(clock_slew) / 2
    assert data_time == pytest.approx((clock[2][0] + clock[3][0]) / 2, abs=1e-15)
    assert spec["tstop"] > max(spec["t_deadline"], clock[5][0])
    assert spec["tmax"] <= arcs.SHARP_SLEW / 10


@pytest.mark.parametrize("high", [0.0, 0.23e-9, None])
def test_period_needs_a_high_phase_inside_it(high):
    with pytest.raises(ArcError, match="needs a high phase inside it"):
        register().capture_point("period", "rise", 0.05e-9, arcs.SETTING_SLEW, 0.23e-9, LOAD, high)


def test_period_high_phase_too_short_for_its_data_edge():
    ramp = corner().ramp(arcs.SHARP_SLEW)
    register().capture_point("period", "rise", 0.05e-9, arcs.SETTING_SLEW, 0.23e-9, LOAD, ramp * 1.01)
    with pytest.raises(ArcError, match="no room"):
        register().capture_point("period", "rise", 0.05e-9, arcs.SETTING_SLEW, 0.23e-9, LOAD, ramp)


def period_capture(monkeypatch, works, calls: list | None = None):
    """A fake capture where works(edge, clock slew, high, low) says whether a period run captures."""
    def capture(self, name, specs):
        if calls is not None:
            calls.append((name, len(specs)))
        return [works(spec["edge"], spec["clock_slew"], *phases(spec)) for spec in specs]

    monkeypatch.setattr(Register, "capture", capture)
    monkeypatch.setattr(Register, "references_for", lambda self, slews, load: None)
    monkeypatch.setattr(Register, "reference", lambda self, slew, load: REFERENCE)


WIDTHS = (100e-12, 130e-12)


def test_period_at_the_sum_of_the_widths(monkeypatch):
    calls = []
    period_capture(monkeypatch, lambda edge, slew, high, low: high >= 100e-12 - 1e-15 and low >= 130e-12 - 1e-15,
                   calls)
    period, = arcs.period_values(register(), "dfxtp_stub.period", [0.05e-9], [WIDTHS], LOAD)
    # each phase is the written width itself
    assert period.widths == WIDTHS
    assert period.values == {split: pytest.approx(230e-12) for split in arcs.pulse.SPLITS}
    assert period.set_by_widths and period.split == "high_at_minimum"
    # the periodic run and the two restarts at each edge
    assert calls == [("dfxtp_stub.period.sum", 6)]


def test_period_just_past_a_written_width_never_closes(monkeypatch):
    # a low phase that needs 0.01 ps more than its written width fails at every period of the split
    # that holds it at that width
    period_capture(monkeypatch, lambda edge, slew, high, low: high >= 100e-12 - 1e-15 and low >= 130.01e-12)
    with pytest.raises(arcs.bisect.BracketError, match="passing end 6.9e-10 fails"):
        arcs.period_values(register(), "dfxtp_stub.period", [0.05e-9], [WIDTHS], LOAD)


def linear(a: float, b: float, c: float):
    """A register that needs a * high + b * low >= c, beside the written widths."""
    return lambda high, low: high >= WIDTHS[0] - 1e-15 and low >= WIDTHS[1] - 1e-15 and a * high + b * low >= c


@pytest.mark.parametrize("needs, winner", [((2, 1, 360e-12), "high_at_minimum"), ((1, 2, 400e-12), "low_at_minimum")])
def test_period_takes_the_split_that_needs_the_longest(monkeypatch, needs, winner):
    # a short phase after a short phase needs more, so the splits differ, in both orders
    a, b, c = needs
    high, low = WIDTHS
    periods = {"high_at_minimum": high + (c - a * high) / b, "low_at_minimum": low + (c - b * low) / a,
               "duty_of_minima": c * (high + low) / (a * high + b * low)}
    works = linear(*needs)
    period_capture(monkeypatch, lambda edge, slew, high, low: works(high, low))
    period, = arcs.period_values(register(), "dfxtp_stub.period", [0.05e-9], [WIDTHS], LOAD)
    assert period.split == winner and not period.set_by_widths
    for split, value in periods.items():
        bracket = period.brackets[split]
        limit = max(0.05 * bracket.passing, 2e-12) / 10
        assert bracket.failing < value + 0.1e-12 and value - 0.1e-12 <= bracket.passing, split
        assert bracket.width < limit, split
    assert period.value == period.values[winner] == max(period.values.values())


def test_period_of_one_edge_alone(monkeypatch):
    # the edge that works at the sum is not searched, and the other sets every split
    calls = []
    works = linear(1, 2, 400e-12)
    period_capture(monkeypatch, lambda edge, slew, high, low: edge == "rise" or works(high, low), calls)
    period, = arcs.period_values(register(), "dfxtp_stub.period", [0.05e-9], [WIDTHS], LOAD)
    high, low = WIDTHS
    assert period.values["high_at_minimum"] == pytest.approx(high + (400e-12 - high) / 2, abs=1.3e-12)
    assert period.split == "low_at_minimum"
    assert calls[0] == ("dfxtp_stub.period.sum", 6)
    # three searches of the falling capture alone: both ends, then one midpoint each a round, with three
    # runs to a clock
    assert calls[1][1] == 18 and all(count == 9 for _, count in calls[2:-1])
    # the largest split at every split of the rising capture and at the two other splits of the falling one
    assert calls[-1] == ("dfxtp_stub.period.largest", 15)


def test_period_that_fails_at_the_largest_split_is_an_error(monkeypatch):
    # the low_at_minimum split works from about 245 ps, but fails at the 260 ps that high_at_minimum
    # needs, where its high phase meets its low phase at 130 ps
    works = linear(2, 1, 360e-12)

    def hole(edge, slew, high, low):
        return works(high, low) and not (129.5e-12 <= high <= 132e-12 and abs(low - 130e-12) < 0.01e-12)

    period_capture(monkeypatch, hole)
    with pytest.raises(ArcError, match="does not capture a 1 at the split low_at_minimum, which passed at 2.45"):
        arcs.period_values(register(), "dfxtp_stub.period", [0.05e-9], [WIDTHS], LOAD)


@pytest.mark.parametrize("edge", arcs.EDGES)
def test_period_points_run_the_clock_and_its_restarts(edge):
    runs = arcs.period_points(register(), edge, 0.05e-9, 300e-12, 100e-12, LOAD)
    assert [run["test"] for run in runs] == ["period", "pulse_high", "pulse_low"]
    for run in runs:
        assert phases(run) == pytest.approx((100e-12, 200e-12), abs=1e-15)
        assert run["edge"] == edge and run["clock_slew"] == 0.05e-9
    # each restart holds the phase before its measured cycle long
    high_first, low_first = crossings(runs[1]["clock_pwl"]), crossings(runs[2]["clock_pwl"])
    assert high_first[1][0] - high_first[0][0] > 300e-12
    assert low_first[2][0] - low_first[1][0] > 300e-12


def restart_capture(monkeypatch, needs: dict):
    """A fake capture where each kind of period run needs its own cycle, beside the written widths."""
    def capture(self, name, specs):
        outcomes = []
        for spec in specs:
            high, low = phases(spec)
            outcomes.append(high >= WIDTHS[0] - 1e-15 and low >= WIDTHS[1] - 1e-15
                            and high + low >= needs[spec["test"]] - 1e-15)
        return outcomes

    monkeypatch.setattr(Register, "capture", capture)
    monkeypatch.setattr(Register, "references_for", lambda self, slews, load: None)


@pytest.mark.parametrize("restart", ["pulse_high", "pulse_low"])
def test_period_above_the_sum_where_a_restart_fails(monkeypatch, restart):
    # the periodic clock works at the sum, and one restart needs a cycle 2 ps longer
    needs = {"period": sum(WIDTHS), "pulse_high": sum(WIDTHS), "pulse_low": sum(WIDTHS)}
    needs[restart] = sum(WIDTHS) + 2e-12
    restart_capture(monkeypatch, needs)
    period, = arcs.period_values(register(), "dfxtp_stub.period", [0.05e-9], [WIDTHS], LOAD)
    assert not period.set_by_widths
    for split in arcs.pulse.SPLITS:
        bracket = period.brackets[split]
        assert bracket.failing < sum(WIDTHS) + 2e-12 - 1e-15 and sum(WIDTHS) + 2e-12 - 1e-15 <= bracket.passing
    assert period.value == max(period.values.values())


def test_capture_periods_needs_every_run(monkeypatch):
    # the second restart of the second clock fails
    outcomes = iter([True, True, True, True, True, False])

    def capture(self, name, specs):
        assert len(specs) == 6
        return [next(outcomes) for _ in specs]

    monkeypatch.setattr(Register, "capture", capture)
    clocks = [(0.05e-9, "rise", 300e-12, 100e-12), (0.05e-9, "fall", 300e-12, 100e-12)]
    assert arcs.capture_periods(register(), "dfxtp_stub.periods", clocks, LOAD) == [True, False]
    monkeypatch.setattr(Register, "capture", lambda self, name, specs: pytest.fail("an empty list ran"))
    assert arcs.capture_periods(register(), "dfxtp_stub.periods", [], LOAD) == []


def test_period_that_never_works_fails(monkeypatch):
    period_capture(monkeypatch, lambda edge, slew, high, low: False)
    with pytest.raises(arcs.bisect.BracketError, match="passing end .* fails"):
        arcs.period_values(register(), "dfxtp_stub.period", [0.05e-9], [WIDTHS], LOAD)


def test_period_needs_widths_for_every_slew(monkeypatch):
    period_capture(monkeypatch, lambda edge, slew, high, low: True)
    with pytest.raises(ArcError, match="1 pairs of widths for 2 clock slews"):
        arcs.period_values(register(), "dfxtp_stub.period", [0.01e-9, 0.05e-9], [WIDTHS], LOAD)


def test_period_works_only_at_every_split(monkeypatch):
    period_capture(monkeypatch, lambda edge, slew, high, low: high + low >= 250.5e-12)
    assert arcs.period_works(register(), "dfxtp_stub.check", [(0.05e-9, 250e-12, WIDTHS), (0.05e-9, 251e-12, WIDTHS)],
                             LOAD) == [False, True]


def test_period_works_splits_the_written_widths(monkeypatch):
    # the high phase at its written width, 0.01 ps short of a need at that width, fails only at its own split
    period_capture(monkeypatch, lambda edge, slew, high, low: high >= 100.01e-12 and low >= 130e-12 - 1e-15)
    assert arcs.period_works(register(), "dfxtp_stub.check", [(0.05e-9, 300e-12, WIDTHS)], LOAD) == [False]
    period_capture(monkeypatch, lambda edge, slew, high, low: high >= 99.99e-12 and low >= 130e-12 - 1e-15)
    assert arcs.period_works(register(), "dfxtp_stub.check", [(0.05e-9, 300e-12, WIDTHS)], LOAD) == [True]


def test_period_table_by_slew(monkeypatch):
    from ugram.results import Table, Timing

    slews = arcs.CONSTRAINT_SLEWS
    high = [100e-12 + 200e-3 * slew for slew in slews]
    low = [130e-12 + 300e-3 * slew for slew in slews]
    widths = Timing("CLK", "min_pulse_width", {
        "rise_constraint": Table(list(slews), [], high, "related_pin_transition", ""),
        "fall_constraint": Table(list(slews), [], low, "related_pin_transition", "")})

    # after a low phase less than 30% above its width the high phase needs 20% more than its own, at the
    # fastest slews, so the splits are searched there
    def works(edge, slew, high_phase, low_phase):
        high_width, low_width = 100e-12 + 200e-3 * slew, 130e-12 + 300e-3 * slew
        needed = 1.2 if slew < 0.1e-9 and low_phase < 1.3 * low_width else 1.0
        return high_phase >= needed * high_width - 1e-15 and low_phase >= low_width - 1e-15

    period_capture(monkeypatch, works)
    timing, found, periods = arcs.period_table(register(), widths, LOAD, rounds=1)
    assert timing.timing_type == "minimum_period" and sorted(timing.tables) == ["fall_constraint", "rise_constraint"]
    rise, fall = timing.tables["rise_constraint"], timing.tables["fall_constraint"]
    assert rise.values == fall.values and rise.index_1[:2] == slews[:2]
    assert rise.splits[0] == "duty_of_minima" and not rise.ramp_set[0]
    assert rise.ramp_set[-1] and rise.values[-1] == pytest.approx(high[-1] + low[-1])
    assert rise.brackets[0][0] == rise.values[0] and rise.brackets[-1][1] is None


@pytest.mark.parametrize("split, high, low", [("high_at_minimum", 100e-12, 200e-12),
                                              ("low_at_minimum", 170e-12, 130e-12),
                                              ("duty_of_minima", 300e-12 * 100 / 230, 300e-12 * 130 / 230)])
def test_period_waveform_at_each_split(split, high, low):
    search = Search("period", "fall", 0.05e-9, arcs.SETTING_SLEW, split=split, widths=WIDTHS,
                    ends=(900e-12, 230e-12))
    test, value, other = search.run(300e-12)
    spec = register().capture_point(test, "fall", 0.05e-9, arcs.SETTING_SLEW, value, LOAD, other)
    clock = crossings(spec["clock_pwl"])
    assert clock[3][0] - clock[2][0] == pytest.approx(high, abs=1e-15)
    assert clock[4][0] - clock[3][0] == pytest.approx(low, abs=1e-15)
    assert clock[5][0] - clock[4][0] == pytest.approx(high, abs=1e-15)


def test_period_search_needs_its_split_and_ends(searched):
    with pytest.raises(ArcError, match="needs a split and the written widths"):
        Search("period", "rise", 0.05e-9, arcs.SETTING_SLEW).run(300e-12)
    with pytest.raises(ArcError, match="a period search needs its own ends"):
        searched([Search("period", "rise", 0.05e-9, arcs.SETTING_SLEW, split="duty_of_minima", widths=WIDTHS)],
                 [250e-12])


@pytest.mark.parametrize("test, value", [("setup", 50e-12), ("hold", 20e-12)])
def test_capture_setting_phase_grows_by_the_settle_extra(test, value):
    plain = register().capture_point(test, "rise", 0.05e-9, 0.15e-9, value, LOAD)
    slow = register()
    slow.settle_extra = 1e-9
    longer = slow.capture_point(test, "rise", 0.05e-9, 0.15e-9, value, LOAD)
    setting = [time for time, _ in crossings(plain["clock_pwl"])]
    setting_slow = [time for time, _ in crossings(longer["clock_pwl"])]
    # the setting pulse is 1 ns longer, and the test edge and the run's end move with it
    assert setting_slow[1] - setting_slow[0] == pytest.approx(setting[1] - setting[0] + 1e-9)
    assert longer["tstop"] - longer["t_edge"] == pytest.approx(plain["tstop"] - plain["t_edge"] + 1e-9)
