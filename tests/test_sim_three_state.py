import dataclasses
from pathlib import Path

import pytest

from ugram import arcs, liberty, ngspice, table
from ugram.kit import Kit

pytestmark = pytest.mark.sim

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "ugram_cells_hd__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__ebufn_2"
BUFFER = "sky130_fd_sc_hd__clkbuf_8"
SLEW = 0.05e-9
LOAD = 10e-15

# agreement of a run at half the time step
HALF_STEP = 0.5e-12

# the second disable simulation holds the output at a third of the supply instead of half; a bound of 20%
# passes the 3 to 9% that the holding level moves the delay, and fails a factor of 2 or swapped edges,
# whose values lie 35% or more apart at the compared slew
SECOND_HOLD = 1 / 3
SECOND_BOUND = 0.2


@pytest.fixture(scope="module")
def corner():
    return arcs.Corner.open(Kit.from_environment())


@pytest.fixture(scope="module")
def half(corner):
    return dataclasses.replace(corner, step_scale=0.5)


@pytest.fixture(autouse=True)
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "RUNS", tmp_path / "run")


def driver(corner) -> arcs.ThreeState:
    return arcs.ThreeState(corner, CELL, enable="TE_B", data="A", output="Z")


def test_enable_half_step(corner, half):
    full = driver(corner).enable_values("enable.full", [(SLEW, LOAD)])[0]
    fine = driver(half).enable_values("enable.half", [(SLEW, LOAD)])[0]
    for key in arcs.DELAY_TABLES:
        assert abs(full[key] - fine[key]) <= HALF_STEP, key


def test_disable_half_step(corner, half):
    full = driver(corner).disable_values("disable.full", [SLEW])[0]
    fine = driver(half).disable_values("disable.half", [SLEW])[0]
    for key in ("cell_rise", "cell_fall"):
        assert abs(full[key] - fine[key]) <= HALF_STEP, key


def test_disable_against_a_second_holding_voltage(corner):
    library = liberty.read_library(LIBRARY)
    seconds, farads = liberty.library_scales(library)
    slews, _ = corner.kit.table_index(corner.liberty_corner, CELL, "Z")
    slew = slews[2] * liberty.time_scale(corner.liberty["time_unit"])
    second = driver(corner).disable_values("disable.second", [slew], SECOND_HOLD)[0]
    written = {}
    for quantity in ("cell_rise", "cell_fall"):
        index_1, index_2, values = liberty.read_table(library, CELL, "Z", "TE_B", "three_state_disable", quantity)
        written[quantity] = table.interpolate([x * seconds for x in index_1], [x * farads for x in index_2],
                                              [[v * seconds for v in row] for row in values], slew, LOAD)
        assert abs(second[quantity] - written[quantity]) <= SECOND_BOUND * abs(second[quantity]), quantity
    assert (written["cell_rise"] > written["cell_fall"]) == (second["cell_rise"] > second["cell_fall"])


def test_enable_run_too_short_fails(corner, monkeypatch):
    point = driver(corner).enable_point(SLEW, LOAD)
    monkeypatch.setattr(arcs.ThreeState, "enable_point", lambda self, slew, load, per_farad=0:
                        dict(point, tstop=arcs.START + 20e-12))
    with pytest.raises((ngspice.SimulationError, arcs.ArcError)):
        driver(corner).enable_values("enable.short", [(SLEW, LOAD)])


def test_disable_run_too_short_fails(corner, monkeypatch):
    monkeypatch.setattr(arcs, "DISABLE_SETTLE", 1e-12)
    with pytest.raises((ngspice.SimulationError, arcs.ArcError)):
        driver(corner).disable_values("disable.short", [0.01e-9])


def test_largest_load_of_clkbuf_8_settles(corner):
    kit = corner.kit
    slews, loads = kit.table_index(corner.liberty_corner, BUFFER, "X")
    slew = max(slews) * liberty.time_scale(corner.liberty["time_unit"])
    load = max(loads) * liberty.capacitance_scale(corner.liberty["capacitive_load_unit"])
    state = arcs.side_states("A", "A", ["A"])[0]
    context = arcs.combinational_context(corner, BUFFER, "A", "X", state)
    rate = arcs.calibrate_settle(corner, BUFFER, "A", "X", [state], [context], slew, load)
    point = arcs.combinational_point(corner, slew, load, state.sense, rate)
    values = arcs.run_combinational(corner, "clkbuf_8.largest", context, [point], True)[0]
    assert point["tmax"] <= min(values["rise_transition"], values["fall_transition"]) * corner.derate / 10
    # a run that leaves the load no time of its own stops at the settled check
    short = arcs.combinational_point(corner, slew, load, state.sense, 0.0)
    with pytest.raises((arcs.ArcError, ngspice.SimulationError)):
        arcs.run_combinational(corner, "clkbuf_8.short", context, [short], True)
