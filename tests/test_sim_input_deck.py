import dataclasses
from pathlib import Path

import pytest

from ugram import arcs, input_deck, ngspice
from ugram.kit import Kit

pytestmark = pytest.mark.sim

# agreement of a run at half the time step
HALF_STEP = 0.5e-12

CLOCK_SLEW = 0.15e-9
DATA_SLEW = 0.15e-9

# Both searches start around the setup of a data rise at this point in the first characterisation of the
# deck, so that each needs few rounds; a bracket that misses it grows until it holds the value.
GUESS = -132.7e-12
SPREAD = 1.5e-12


@pytest.fixture(scope="module")
def corner():
    return arcs.Corner.open(Kit.from_environment())


@pytest.fixture(scope="module")
def deck(corner, tmp_path_factory) -> Path:
    return input_deck.write_deck(corner.kit, tmp_path_factory.mktemp("deck") / "input_hd_addr0.sp")


@pytest.fixture(autouse=True)
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "RUNS", tmp_path / "run")


def gap(first, second) -> float:
    """Distance between two brackets, zero where they overlap."""
    low_first, high_first = sorted((first.passing, first.failing))
    low_second, high_second = sorted((second.passing, second.failing))
    return max(0.0, low_second - high_first, low_first - high_second)


def test_setup_bracket_half_step(corner, deck):
    found = []
    for scale in (1.0, 0.5):
        bench = input_deck.register(dataclasses.replace(corner, step_scale=scale), deck)
        found += arcs.run_searches(bench, f"half.setup.{scale}", [arcs.Search("setup", "rise", CLOCK_SLEW, DATA_SLEW)],
                                   input_deck.LOAD, [GUESS], SPREAD)
    assert gap(*found) <= HALF_STEP, found
