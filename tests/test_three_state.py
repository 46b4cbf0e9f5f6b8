import pytest

from ugram import arcs, ngspice
from ugram.arcs import ArcError, Corner, ThreeState
from ugram.results import Pin, Table

from test_arcs import crossings, header

VDD = 1.8
CELL = "sky130_fd_sc_hd__ebufn_2"
LOAD = 10e-15
SLEW = 0.05e-9


def corner(**changes) -> Corner:
    return Corner(kit=None, liberty=header(**changes))


def driver(**changes) -> ThreeState:
    return ThreeState(corner(**changes), CELL, enable="TE_B", data="A", output="Z")


pytestmark = pytest.mark.usefixtures("no_simulation")


@pytest.fixture
def contexts(monkeypatch):
    monkeypatch.setattr(Corner, "context", lambda self, cell: {"cell": cell})


# bench contexts

def test_enable_rise_context(contexts):
    context = driver().context("enable", 1)
    assert context["edge"] == "rise"
    assert context["start_level"] == 0.0
    assert context["data_level"] == VDD
    assert context["slew_first"] == pytest.approx(0.2 * VDD)
    assert context["slew_second"] == pytest.approx(0.8 * VDD)


def test_enable_fall_context(contexts):
    context = driver().context("enable", 0)
    assert context["edge"] == "fall"
    assert context["start_level"] == VDD
    assert context["slew_first"] == pytest.approx(0.8 * VDD)
    assert context["slew_second"] == pytest.approx(0.2 * VDD)


def test_disable_current_sense(contexts):
    # the driver sources current into the held output for data high, so that current falls
    assert driver().context("disable", 1)["current_edge"] == "fall"
    assert driver().context("disable", 0)["current_edge"] == "rise"
    assert driver().context("disable", 1)["hold_level"] == pytest.approx(VDD / 2)


@pytest.mark.parametrize("share", [0.0, 1.0, -0.01, 1.01])
def test_disable_hold_on_or_past_a_rail(contexts, share):
    with pytest.raises(ArcError, match="between the rails"):
        driver().context("disable", 1, share)


@pytest.mark.parametrize("share", [0.001, 0.999])
def test_disable_hold_just_inside_the_rails(contexts, share):
    assert driver().context("disable", 0, share)["hold_level"] == pytest.approx(share * VDD)


def test_unknown_mode(contexts):
    with pytest.raises(ArcError, match="unknown three-state bench mode"):
        driver().context("tristate", 1)


# waveforms

def test_enable_point_falls_once():
    point = driver().enable_point(SLEW, LOAD)
    edges = crossings(point["pwl"])
    assert [edge for _, edge in edges] == ["fall"]
    assert point["pwl"].split()[1] == f"{VDD:.9e}"
    ramp = driver().corner.ramp(SLEW, "fall")
    assert edges[0][0] == pytest.approx(arcs.START + ramp / 2)
    assert point["tstop"] == pytest.approx(arcs.START + ramp + arcs.settle_time(driver().corner, SLEW, LOAD))
    assert point["tmax"] == pytest.approx(SLEW / 10)


def test_disable_point_rises_once():
    point = driver().disable_point(1.5e-9)
    edges = crossings(point["pwl"])
    assert [edge for _, edge in edges] == ["rise"]
    assert point["pwl"].split()[1] == f"{0.0:.9e}"
    assert point["tmax"] == pytest.approx(arcs.MAX_STEP)


# measured values

def enable_results(start=0.0, settled=VDD, transition=60e-12, delay=50e-12):
    def fake(corner, name, deck, context, points, measures, transitions):
        assert deck == "three_state.sp.j2"
        assert transitions == ("transition",)
        rising = name.endswith(".rise")
        return [{"start": start if rising else VDD - start, "settled": settled if rising else VDD - settled,
                 "transition": transition, "delay": delay if rising else 2 * delay} for _ in points]
    return fake


def test_enable_values_map_edges(monkeypatch, contexts):
    monkeypatch.setattr(arcs, "run_edges", enable_results())
    values = driver(derate=0.5).enable_values("enable", [(SLEW, LOAD)])
    assert values == [{"cell_rise": 50e-12, "rise_transition": 120e-12,
                       "cell_fall": 100e-12, "fall_transition": 120e-12}]


@pytest.mark.parametrize("start, settled, message", [
    (0.0181, VDD, "before the enable edge"),
    (0.0, VDD - 0.0181, "the run is too short"),
])
def test_enable_values_just_past_the_settled_limit(monkeypatch, contexts, start, settled, message):
    monkeypatch.setattr(arcs, "run_edges", enable_results(start=start, settled=settled))
    with pytest.raises(ArcError, match=message):
        driver().enable_values("enable", [(SLEW, LOAD)])


def test_enable_values_just_inside_the_settled_limit(monkeypatch, contexts):
    monkeypatch.setattr(arcs, "run_edges", enable_results(start=0.0179, settled=VDD - 0.0179))
    assert driver().enable_values("enable", [(SLEW, LOAD)])[0]["cell_rise"] == 50e-12


def test_enable_values_non_positive_transition(monkeypatch, contexts):
    monkeypatch.setattr(arcs, "run_edges", enable_results(transition=0.0))
    with pytest.raises(ArcError, match="non-positive transition"):
        driver().enable_values("enable", [(SLEW, LOAD)])


def disable_results(enabled=2e-4, remaining=0.0, delays=(30e-12, 40e-12)):
    def fake(job):
        assert job.deck == "three_state.sp.j2"
        high = job.context["data_level"] > 0
        sign = 1.0 if high else -1.0
        return [{"enabled": sign * enabled, "remaining": sign * remaining, "delay": delays[high]}
                for _ in job.points]
    return fake


def test_disable_values_rise_is_zero_to_z(monkeypatch, contexts):
    monkeypatch.setattr(ngspice, "run", disable_results(delays=(30e-12, 40e-12)))
    assert driver().disable_values("disable", [SLEW]) == [{"cell_rise": 30e-12, "cell_fall": 40e-12}]
    monkeypatch.setattr(ngspice, "run", disable_results(delays=(40e-12, 30e-12)))
    assert driver().disable_values("disable", [SLEW]) == [{"cell_rise": 40e-12, "cell_fall": 30e-12}]


def test_disable_values_current_just_below_the_share(monkeypatch, contexts):
    monkeypatch.setattr(ngspice, "run", disable_results(remaining=0.0999 * 2e-4))
    assert driver().disable_values("disable", [SLEW])[0]["cell_rise"] == 30e-12


def test_disable_values_current_at_the_share(monkeypatch, contexts):
    monkeypatch.setattr(ngspice, "run", disable_results(remaining=0.1 * 2e-4))
    with pytest.raises(ArcError, match="did not turn off"):
        driver().disable_values("disable", [SLEW])


@pytest.mark.parametrize("enabled", [-2e-4, 0.0])
def test_disable_values_driver_that_does_not_drive(monkeypatch, contexts, enabled):
    monkeypatch.setattr(ngspice, "run", disable_results(enabled=enabled))
    with pytest.raises(ArcError, match="wrong sign"):
        driver().disable_values("disable", [SLEW])


# tables

def test_flat_table_repeats_across_load():
    slews = Table(index_1=[0.01e-9, 1.5e-9], index_2=[], values=[30e-12, -100e-12], added_1=[1.5e-9])
    flat = arcs.flat_table(slews, [1e-15, 2e-15, 4e-15])
    assert flat.index_2 == [1e-15, 2e-15, 4e-15]
    assert flat.values == [[30e-12] * 3, [-100e-12] * 3]
    assert flat.added_1 == [1.5e-9]
    flat.check()


def test_flat_table_of_a_two_dimensional_table():
    table = Table(index_1=[1.0, 2.0], index_2=[1.0, 2.0], values=[[1.0, 2.0], [3.0, 4.0]])
    with pytest.raises(ArcError, match="slew alone"):
        arcs.flat_table(table, [1e-15, 2e-15])


def test_zero_table_is_scalar():
    table = arcs.zero_table(0.01e-9)
    assert (len(table.index_1), table.index_2, table.values) == (1, [], [0.0])


# run length

def calibration(rise=(100e-12, 50e-12), fall=(80e-12, 40e-12)) -> dict:
    return {"cell_rise": rise[0], "rise_transition": rise[1], "cell_fall": fall[0], "fall_transition": fall[1]}


def test_settle_rate_takes_the_slower_edge_in_both_orders():
    load = 10e-15
    slow_rise = arcs.settle_rate(corner(), load, [calibration(rise=(500e-12, 400e-12), fall=(100e-12, 50e-12))])
    slow_fall = arcs.settle_rate(corner(), load, [calibration(rise=(100e-12, 50e-12), fall=(500e-12, 400e-12))])
    expected = arcs.SETTLE_MARGIN * (500e-12 + arcs.TAIL_TRANSITIONS * 400e-12) / load
    assert slow_rise == pytest.approx(expected)
    assert slow_fall == pytest.approx(expected)


def test_settle_rate_takes_the_slower_state_in_both_orders():
    load = 10e-15
    slow = calibration(rise=(900e-12, 300e-12))
    fast = calibration()
    assert arcs.settle_rate(corner(), load, [slow, fast]) == arcs.settle_rate(corner(), load, [fast, slow])


def test_settle_rate_counts_the_derate():
    load = 10e-15
    plain = arcs.settle_rate(corner(), load, [calibration(rise=(900e-12, 300e-12))])
    derated = arcs.settle_rate(corner(derate=0.5), load, [calibration(rise=(900e-12, 300e-12))])
    assert derated < plain


def test_settle_rate_never_below_the_floor():
    assert arcs.settle_rate(corner(), 1e-12, [calibration()]) == arcs.SETTLE_PER_FARAD


def test_settle_rate_one_edge_alone():
    load = 10e-15
    entry = {"cell_rise": 900e-12, "rise_transition": 300e-12}
    assert arcs.settle_rate(corner(), load, [entry]) == pytest.approx(
        arcs.SETTLE_MARGIN * (900e-12 + arcs.TAIL_TRANSITIONS * 300e-12) / load)


@pytest.mark.parametrize("load, values, message", [
    (0.0, [calibration()], "positive load"),
    (1e-15, [], "at least one run"),
    (1e-15, [{"delay": 1.0}], "no delay"),
    (1e-15, [calibration(rise=(1e-10, 0.0))], "non-positive rise transition"),
])
def test_settle_rate_bad_input(load, values, message):
    with pytest.raises(ArcError, match=message):
        arcs.settle_rate(corner(), load, values)


# capacitance of a pin over the states of the others

def entries(first: tuple[float, float], second: tuple[float, float]) -> list[dict]:
    return [{"state": {"TE_B": 1, "A": 0}, "rise": first[0], "fall": first[1]},
            {"state": {"TE_B": 1, "A": 1}, "rise": second[0], "fall": second[1]}]


@pytest.mark.parametrize("first, second", [((2e-15, 3e-15), (3e-15, 2e-15)), ((3e-15, 2e-15), (2e-15, 3e-15))])
def test_capacitance_largest_in_both_orders(first, second):
    pin = Pin(name="Z", direction="output")
    arcs.set_capacitance(pin, entries(first, second))
    assert (pin.rise_capacitance, pin.fall_capacitance, pin.capacitance) == (3e-15, 3e-15, 3e-15)
    assert pin.capacitance_states["TE_B1_A0.rise"] == first[0]


def test_capacitance_without_runs():
    with pytest.raises(ArcError, match="no capacitance runs"):
        arcs.set_capacitance(Pin(name="Z", direction="output"), [])


# cell description

def test_fixed_pin_that_is_also_an_input():
    with pytest.raises(ArcError, match="both fixed and inputs"):
        arcs.combinational_arc(corner(), CELL, "A", "Z", "A", ["A", "TE_B"], [SLEW], [LOAD], fixed={"TE_B": 0})


def test_ebufn_description():
    spec = arcs.CELLS["ebufn_2"]
    assert spec.enable == "TE_B"
    assert spec.outputs == {"Z": "A"}
