import pytest

from ugram import arcs, handcalc, liberty, ngspice
from ugram.kit import Kit

pytestmark = pytest.mark.sim

CELL = "sky130_fd_sc_hd__ebufn_2"
STATES = [{"TE_B": 1, "A": 0}, {"TE_B": 1, "A": 1}]

# Overlap, fringing and junction terms are the model's own expressions. The inversion charge of the
# conducting pair and the share of the node behind it rest on the estimated threshold, leave out the
# capmod 2 charge centroid and surface potential, and stop the node at threshold although subthreshold
# current carries it further during the hold. Those two terms make up 57% (A at 0) and 64% (A at 1) of
# the hand value, so a third either way on them moves it by about a fifth, hence 0.8 to 1.25. The
# window still fails where either estimated term is lost, as well as on a factor of 2.
LOW, HIGH = 0.8, 1.25


@pytest.fixture(scope="module")
def corner():
    return arcs.Corner.open(Kit.from_environment())


@pytest.fixture(autouse=True)
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "RUNS", tmp_path / "run")


def test_z_with_driver_off_against_hand(corner):
    slews, loads = corner.kit.table_index(corner.liberty_corner, CELL, "Z")
    seconds = liberty.time_scale(corner.liberty["time_unit"])
    farads = liberty.capacitance_scale(corner.liberty["capacitive_load_unit"])
    entries = arcs.pin_capacitance(corner, CELL, "Z", ["TE_B", "A"], [], loads[0] * farads,
                                   [slews[arcs.CAPACITANCE_SLEW_INDEX] * seconds], states=STATES)

    models = handcalc.Models(corner.kit, corner.models)
    for entry in entries:
        hand = handcalc.off_capacitance(corner, CELL, "Z", entry["state"], models)
        kinds = ", ".join(f"{kind} {value * 1e15:.3f} fF" for kind, value in hand.by_kind().items())
        for edge in arcs.EDGES:
            ratio = entry[edge] / hand.total
            assert LOW <= ratio <= HIGH, (
                f"A={entry['state']['A']} {edge}: {entry[edge] * 1e15:.3f} fF against {hand.total * 1e15:.3f} fF "
                f"from the hand calculation ({kinds})")
