from pathlib import Path

import pytest

from ugram import arcs, ngspice, sample
from ugram.arcs import Register
from ugram.kit import Kit
from ugram.results import Table, Timing
from ugram.sample import Entry

pytestmark = pytest.mark.sim

ROOT = Path(__file__).resolve().parent.parent
FLOP = "sky130_fd_sc_hd__dfxtp_1"
PS = 1e-12

# what the rebuilt check of signoff allows
REBUILT_PERCENT = 1.0
REBUILT_FLOOR = 0.5 * PS


@pytest.fixture(scope="module")
def corner():
    return arcs.Corner.open(Kit.from_environment())


@pytest.fixture(scope="module")
def committed():
    return sample.read_committed(ROOT / "lib" / "ugram_cells_hd__tt_025C_1v80.lib")


@pytest.fixture(autouse=True)
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "RUNS", tmp_path / "run")


@pytest.fixture
def counted(monkeypatch):
    """Counts the capture runs of every search."""
    counts = {}
    original = Register.capture

    def capture(self, name, specs):
        for spec in specs:
            key = (spec["test"], spec["edge"], spec["clock_slew"], spec["data_slew"])
            counts[key] = counts.get(key, 0) + 1
        return original(self, name, specs)

    monkeypatch.setattr(Register, "capture", capture)
    return counts


def one_point(group: Timing, i: int, j: int | None) -> Timing:
    """The committed group cut down to its grid point (i, j)."""
    tables = {}
    for name, each in group.tables.items():
        if j is None:
            tables[name] = Table([each.index_1[i]], [], [each.values[i]], each.variable_1, each.variable_2)
        else:
            tables[name] = Table([each.index_1[i]], [each.index_2[j]], [[each.values[i][j]]], each.variable_1,
                                 each.variable_2)
    return Timing(group.related_pin, group.timing_type, tables, group.timing_sense, group.when)


def entry(pin: str, timing_type: str) -> Entry:
    return Entry("hd", "dfxtp_1", timing_type, pin, "CLK", "grid")


def find(committed, pin: str, timing_type: str) -> Timing:
    (group,) = sample.committed_part(sample.find_cell(committed.cells, FLOP, "test"), entry(pin, timing_type))
    return group


def test_setup_from_the_committed_value_agrees_within_the_resolution(corner, committed, counted):
    old = one_point(find(committed, "D", "setup_rising"), 1, 2)
    bench = sample.Bench(corner, arcs.CELLS["dfxtp_1"])
    (new,) = sample.rebuild_constraint(bench, entry("D", "setup_rising"), [old])
    for name in ("rise_constraint", "fall_constraint"):
        committed_value, value = old.tables[name].values[0][0], new.tables[name].values[0][0]
        passing, failing = new.tables[name].brackets[0][0]
        assert failing < passing == value
        assert abs(value - committed_value) < 0.5 * PS
    # the lever: the committed value and twice the resolution below it, then one or two halvings
    assert len(counted) == 2 and all(count in (3, 4) for count in counted.values()), counted


def test_pulse_widths_from_the_committed_widths_agree_within_the_resolution(corner, committed):
    old = one_point(find(committed, "CLK", "min_pulse_width"), 1, None)
    bench = sample.Bench(corner, arcs.CELLS["dfxtp_1"])
    (new,) = sample.rebuild_pulse_width(bench, entry("CLK", "min_pulse_width"), [old])
    for name in ("rise_constraint", "fall_constraint"):
        committed_value, value = old.tables[name].values[0], new.tables[name].values[0]
        assert abs(value - committed_value) < max(0.05 * committed_value, 2 * PS) / 10


def test_clock_to_output_on_a_committed_point_agrees(corner, committed):
    old = one_point(find(committed, "Q", "rising_edge"), 2, 2)
    bench = sample.Bench(corner, arcs.CELLS["dfxtp_1"])
    (new,) = sample.rebuild_clock_to_output(bench, Entry("hd", "dfxtp_1", "rising_edge", "Q", "CLK", "grid"), [old])
    for name, each in old.tables.items():
        committed_value, value = each.values[0][0], new.tables[name].values[0][0]
        assert abs(value - committed_value) <= max(REBUILT_PERCENT / 100 * committed_value, REBUILT_FLOOR)
