import dataclasses
from pathlib import Path

import pytest

from ugram import arcs, liberty, macro_cell, ngspice, output_deck, table
from ugram.kit import Kit

pytestmark = pytest.mark.sim

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "ugram_cells_hd__tt_025C_1v80.lib"
DRIVER = "sky130_fd_sc_hd__ebufn_2"

# agreement of a run at half the time step
HALF_STEP = 0.5e-12

# The deck's enable differs from ebufn_2's own table only in what drives A (the DOUT register instead of an
# ideal source). Over the grid of the first macro characterisation the two lay within 2.9% (1.2% at this
# point), so the bound of 5% keeps room over that difference.
ENABLE_BOUND = 0.05


@pytest.fixture(scope="module")
def corner():
    return arcs.Corner.open(Kit.from_environment())


@pytest.fixture(scope="module")
def deck(corner, tmp_path_factory) -> Path:
    return output_deck.write_deck(corner.kit, tmp_path_factory.mktemp("deck") / "output_hd.sp")


@pytest.fixture(scope="module")
def point(corner) -> tuple[float, float]:
    """The kit's fourth slew and fifth load, where DOUT's edges span more than ten time steps."""
    slews, loads = macro_cell.grid(corner)
    return slews[3], loads[4]


@pytest.fixture(autouse=True)
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "RUNS", tmp_path / "run")


def test_clock_to_dout_half_step(corner, deck, point):
    full = output_deck.clock_to_dout(corner, deck, [point])[0]
    fine = output_deck.clock_to_dout(corner, deck, [point], step_scale=0.5)[0]
    assert set(full) == set(arcs.DELAY_TABLES)
    for key in arcs.DELAY_TABLES:
        assert abs(full[key] - fine[key]) <= HALF_STEP, key


def test_enable_through_the_register(corner, deck, point):
    values = output_deck.driver(corner, deck).enable_values("deck.enable", [point])[0]
    half = dataclasses.replace(corner, step_scale=0.5)
    fine = output_deck.driver(half, deck).enable_values("deck.enable.half", [point])[0]
    for key in arcs.DELAY_TABLES:
        assert abs(values[key] - fine[key]) <= HALF_STEP, key

    library = liberty.read_library(LIBRARY)
    seconds, farads = liberty.library_scales(library)
    for quantity in ("cell_rise", "cell_fall"):
        index_1, index_2, written = liberty.read_table(library, DRIVER, "Z", "TE_B", "three_state_enable", quantity)
        cell = table.interpolate([x * seconds for x in index_1], [x * farads for x in index_2],
                                 [[v * seconds for v in row] for row in written], *point)
        assert abs(values[quantity] - cell) <= ENABLE_BOUND * cell, quantity


def test_enable_fails_where_the_register_holds_the_other_level(corner, deck, point, monkeypatch):
    bench = output_deck.driver(corner, deck)
    context = arcs.ThreeState.context

    # the source on D gives the register the level that the run does not expect
    def swapped(self, mode, data_level, *args):
        found = context(self, mode, data_level, *args)
        return dict(found, data_level=corner.vdd * (1 - data_level))
    monkeypatch.setattr(arcs.ThreeState, "context", swapped)
    with pytest.raises((ngspice.SimulationError, arcs.ArcError)):
        bench.enable_values("deck.enable.swapped", [point])
