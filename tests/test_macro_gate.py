from pathlib import Path

import pytest

from ugram import arcs, cli, compare, liberty, macro_cell, output_deck
from ugram.arcs import Corner
from ugram.compare import GateError
from ugram.kit import Kit
from ugram.liberty import LibertyError

CELL = "ugram_sram16x1_hd"
PS = 1e-12
FF = 1e-15

# DOUT[0] with the driver off, in fF
RISE_CAPACITANCE = 2.98
FALL_CAPACITANCE = 3.01


pytestmark = pytest.mark.usefixtures("no_simulation")


@pytest.fixture(scope="module")
def corner() -> Corner:
    return Corner.open(Kit.from_environment())


@pytest.fixture(scope="module")
def grid(corner) -> tuple[list[float], list[float]]:
    return macro_cell.grid(corner)


@pytest.fixture(scope="module")
def deck(corner, tmp_path_factory) -> Path:
    return output_deck.write_deck(corner.kit, tmp_path_factory.mktemp("deck") / "output_hd.sp")


def points(grid) -> list[tuple[float, float]]:
    slews, loads = grid
    return [(compare.third(slews, i), compare.third(loads, j)) for i, j in compare.DISABLE_CELLS]


# a macro library written by the test, in the layout of ugram's macro Liberty

def row(values) -> str:
    return '"' + ", ".join(f"{value:.7g}" for value in values) + '"'


def disable_table(name: str, slews: list[float], loads: list[float], by_slew) -> str:
    """A table flat across load, or by slew alone where loads is empty, with by_slew(slew) at each slew."""
    if loads:
        values = ", ".join(row([by_slew(slew) / 1e-9] * len(loads)) for slew in slews)
        index_2 = f"  index_2 ({row(load / 1e-12 for load in loads)});\n"
    else:
        values, index_2 = row(by_slew(slew) / 1e-9 for slew in slews), ""
    return (f"{name} ({template(slews, loads)}) {{\n  index_1 ({row(slew / 1e-9 for slew in slews)});\n"
            f"{index_2}  values ({values});\n}}\n")


def template(slews: list[float], loads: list[float]) -> str:
    return f"delay_template_{len(slews)}x{len(loads)}" if loads else f"delay_template_{len(slews)}"


def library_text(grid, rise=lambda slew: 40 * PS, fall=lambda slew: 30 * PS, slews=None, loads=None,
                 drop: str = "", cell: str = CELL, capacitance: dict[str, str] | None = None) -> str:
    """The macro library with the disable tables on the grid (or on slews and loads) and DOUT[0]'s capacitance.

    drop names a line or group to leave out: "cell_fall", "three_state_disable" or "rise_capacitance".
    """
    slews = list(grid[0]) if slews is None else slews
    loads = list(grid[1]) if loads is None else loads
    variable_2 = "  variable_2 : total_output_net_capacitance;\n" if loads else ""
    index_2 = f"  index_2 ({row(load / 1e-12 for load in loads)});\n" if loads else ""
    written = {"rise": f"{RISE_CAPACITANCE / 1000:.7f}", "fall": f"{FALL_CAPACITANCE / 1000:.7f}",
               **(capacitance or {})}
    tables = "".join(disable_table(name, slews, loads, function)
                     for name, function in (("cell_rise", rise), ("cell_fall", fall)) if name != drop)
    disable = ("" if drop == "three_state_disable" else
               f'timing () {{\n  related_pin : "OE_B";\n  timing_type : three_state_disable;\n'
               f"  timing_sense : positive_unate;\n{tables}}}\n")
    capacitances = "".join(f"{edge}_capacitance : {written[edge]};\n" for edge in arcs.EDGES
                           if drop != f"{edge}_capacitance")
    return f"""library ("{CELL}__tt_025C_1v80") {{
time_unit : "1ns";
capacitive_load_unit (1, pf);
lu_table_template ({template(slews, loads)}) {{
  variable_1 : input_net_transition;
{variable_2}  index_1 ({row(slew / 1e-9 for slew in slews)});
{index_2}}}
cell ("{cell}") {{
  pin ("OE_B") {{
    direction : input;
    capacitance : 0.002;
  }}
  bus ("DOUT") {{
    bus_type : bus_0_downto_0;
    direction : output;
    pin ("DOUT[0]") {{
      direction : output;
      capacitance : {(RISE_CAPACITANCE + FALL_CAPACITANCE) / 2000:.7f};
      {capacitances}
      three_state : "OE_B";
      {disable}
    }}
  }}
}}
}}
"""


def library(tmp_path: Path, grid, **options):
    path = tmp_path / f"{CELL}__tt_025C_1v80.lib"
    path.write_text(library_text(grid, **options))
    return liberty.read_library(path)


# fresh runs on the output deck, stood in for by the test

class Driver:
    def __init__(self, fresh: dict[str, float]):
        self.fresh = fresh
        self.slews = None

    def disable_values(self, name: str, slews: list[float]) -> list[dict[str, float]]:
        self.slews = list(slews)
        return [dict(self.fresh) for _ in slews]


@pytest.fixture
def fresh_disable(monkeypatch):
    """Sets the fresh disable values and records the bench that the gate asked for."""
    calls = []

    def install(cell_rise: float = 40 * PS, cell_fall: float = 30 * PS) -> list:
        def driver(corner, deck, variant="hd"):
            bench = Driver({"cell_rise": cell_rise, "cell_fall": cell_fall})
            calls.append((Path(deck), variant, bench))
            return bench
        monkeypatch.setattr(output_deck, "driver", driver)
        return calls
    return install


@pytest.fixture
def fresh_capacitance(monkeypatch):
    """Sets the fresh DOUT capacitance of the register holding 0 and 1, and records each call."""
    calls = []

    def install(by_level: dict[int, tuple[float, float]] | None = None) -> list:
        by_level = by_level or {0: (2.56 * FF, 2.57 * FF), 1: (RISE_CAPACITANCE * FF, FALL_CAPACITANCE * FF)}

        def dout_capacitance(corner, deck, slew, load, variant="hd"):
            calls.append((Path(deck), slew, load, variant))
            return [{"slew": slew, "state": {"OE_B": 1, "D": level}, "rise": rise, "fall": fall}
                    for level, (rise, fall) in by_level.items()]
        monkeypatch.setattr(output_deck, "dout_capacitance", dout_capacitance)
        return calls
    return install


def rows(comparisons, figure: str) -> list[compare.Comparison]:
    return [item for item in comparisons if item.figure == figure]


# unseen points

def test_disable_points_off_the_grid_and_in_the_last_intervals(grid):
    slews, loads = grid
    chosen = points(grid)
    for slew, load in chosen:
        compare.unseen(slew, slews)
        compare.unseen(load, loads)
    assert max(slew for slew, _ in chosen) > slews[-2]
    assert max(load for _, load in chosen) > loads[-2]


def test_capacitance_slews_off_the_grid_and_in_the_last_interval(grid):
    slews, _ = grid
    chosen = [compare.third(slews, i) for i in compare.CAPACITANCE_INTERVALS]
    for slew in chosen:
        compare.unseen(slew, slews)
    assert max(chosen) > slews[-2]


def test_disable_runs_at_the_unseen_slews_on_the_deck(corner, grid, deck, tmp_path, fresh_disable):
    calls = fresh_disable()
    found = compare.macro_disable_gate(corner, library(tmp_path, grid), deck)
    [(used, variant, bench)] = calls
    assert used == deck and variant == "hd"
    assert bench.slews == pytest.approx([slew for slew, _ in points(grid)])
    assert [item.where for item in rows(found, "three_state_disable cell_rise")] == [
        f"slew {slew * 1e9:.4f} ns, load {load * 1e15:.2f} fF" for slew, load in points(grid)]
    assert len(found) == 2 * len(compare.DISABLE_CELLS) and all(item.passed for item in found)


def test_point_on_a_refined_index_fails_before_any_run(corner, grid, tmp_path, deck, fresh_disable):
    # a refinement round that added the point itself leaves it seen
    slews = sorted(grid[0] + [points(grid)[1][0]])
    calls = fresh_disable()
    with pytest.raises(GateError, match="lies on the written index"):
        compare.macro_disable_gate(corner, library(tmp_path, grid, slews=slews), deck)
    assert calls == []


def test_refined_index_off_the_points_passes(corner, grid, tmp_path, deck, fresh_disable):
    slews = sorted(grid[0] + [(grid[0][2] + grid[0][3]) / 2])
    fresh_disable()
    found = compare.macro_disable_gate(corner, library(tmp_path, grid, slews=slews), deck)
    assert all(item.passed for item in found)


# disable against the table

def test_disable_interpolates_the_written_table(corner, grid, tmp_path, deck, fresh_disable):
    # straight in slew, so interpolation is exact between the entries
    fresh_disable(cell_rise=0.0, cell_fall=0.0)
    written = library(tmp_path, grid, rise=lambda slew: 30 * PS + 0.05 * slew, fall=lambda slew: 20 * PS - 0.1 * slew)
    found = compare.macro_disable_gate(corner, written, deck)
    for item, (slew, _) in zip(rows(found, "three_state_disable cell_rise"), points(grid), strict=True):
        assert item.table == pytest.approx(30 * PS + 0.05 * slew, rel=1e-5)
    for item, (slew, _) in zip(rows(found, "three_state_disable cell_fall"), points(grid), strict=True):
        assert item.table == pytest.approx(20 * PS - 0.1 * slew, rel=1e-5)


@pytest.mark.parametrize("fresh", [100 * PS, 10 * PS, -60 * PS])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("quantity", ["cell_rise", "cell_fall"])
def test_disable_just_inside_and_just_past_the_bound(corner, grid, tmp_path, deck, fresh_disable, fresh, side,
                                                     quantity):
    bound = compare.time_bound(fresh)
    other = {"cell_rise": "cell_fall", "cell_fall": "cell_rise"}[quantity]
    fresh_disable(**{quantity: fresh, other: 30 * PS})
    for scale, passed in ((0.999, True), (1.001, False)):
        value = fresh + side * bound * scale
        tables = {"rise": lambda slew: 30 * PS, "fall": lambda slew: 30 * PS}
        tables[quantity.removeprefix("cell_")] = lambda slew: value
        found = compare.macro_disable_gate(corner, library(tmp_path, grid, **tables), deck)
        assert all(item.passed == passed for item in rows(found, f"three_state_disable {quantity}"))
        assert all(item.passed for item in rows(found, f"three_state_disable {other}"))


def test_disable_rows_keep_rise_and_fall_apart(corner, grid, tmp_path, deck, fresh_disable):
    fresh_disable(cell_rise=40 * PS, cell_fall=30 * PS)
    found = compare.macro_disable_gate(corner, library(tmp_path, grid, rise=lambda slew: 30 * PS,
                                                       fall=lambda slew: 40 * PS), deck)
    assert not any(item.passed for item in found)


# capacitance with the driver off

def test_capacitance_runs_at_the_unseen_slews_with_the_written_load(corner, grid, tmp_path, deck, fresh_capacitance):
    calls = fresh_capacitance()
    found = compare.macro_capacitance_gate(corner, library(tmp_path, grid), deck)
    slews, loads = grid
    assert [slew for _, slew, _, _ in calls] == pytest.approx([compare.third(slews, i)
                                                               for i in compare.CAPACITANCE_INTERVALS])
    assert all(used == deck and load == loads[0] and variant == "hd" for used, _, load, variant in calls)
    assert [item.figure for item in found[:2]] == ["rise_capacitance DOUT[0] (driver off)",
                                                   "fall_capacitance DOUT[0] (driver off)"]
    assert len(found) == 2 * len(compare.CAPACITANCE_INTERVALS) and all(item.passed for item in found)


@pytest.mark.parametrize("larger", [0, 1])
def test_capacitance_takes_the_larger_register_state(corner, grid, tmp_path, deck, fresh_capacitance, larger):
    fresh_capacitance({larger: (3.1 * FF, 3.2 * FF), 1 - larger: (2.0 * FF, 2.1 * FF)})
    found = compare.macro_capacitance_gate(corner, library(tmp_path, grid), deck)
    assert {item.fresh for item in rows(found, "rise_capacitance DOUT[0] (driver off)")} == {3.1 * FF}
    assert {item.fresh for item in rows(found, "fall_capacitance DOUT[0] (driver off)")} == {3.2 * FF}


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_capacitance_just_inside_and_just_past_the_bound(corner, grid, tmp_path, deck, fresh_capacitance, side,
                                                         edge):
    written = {"rise": RISE_CAPACITANCE * FF, "fall": FALL_CAPACITANCE * FF}
    for scale, passed in ((0.999, True), (1.001, False)):
        value = written[edge] * (1 + side * 0.05 * scale)
        fresh = {**written, edge: value}
        fresh_capacitance({0: (1 * FF, 1 * FF), 1: (fresh["rise"], fresh["fall"])})
        found = compare.macro_capacitance_gate(corner, library(tmp_path, grid), deck)
        assert all(item.passed == passed for item in rows(found, f"{edge}_capacitance DOUT[0] (driver off)"))
        assert all(item.passed for item in found if not item.figure.startswith(edge))


# missing or garbled library

@pytest.mark.parametrize("drop, error, message", [
    ("three_state_disable", LibertyError, "0 matching timing groups"),
    ("cell_fall", LibertyError, "0 tables of that name"),
])
def test_missing_disable_group(corner, grid, tmp_path, deck, fresh_disable, drop, error, message):
    calls = fresh_disable()
    with pytest.raises(error, match=message):
        compare.macro_disable_gate(corner, library(tmp_path, grid, drop=drop), deck)
    assert calls == []


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_missing_capacitance(corner, grid, tmp_path, deck, fresh_capacitance, edge):
    calls = fresh_capacitance()
    with pytest.raises(GateError, match=rf"DOUT\[0\] has no {edge}_capacitance"):
        compare.macro_capacitance_gate(corner, library(tmp_path, grid, drop=f"{edge}_capacitance"), deck)
    assert calls == []


@pytest.mark.parametrize("value", ["abc", "-0.003", "0.0"])
def test_garbled_capacitance(corner, grid, tmp_path, deck, fresh_capacitance, value):
    fresh_capacitance()
    with pytest.raises(GateError, match="rise_capacitance"):
        compare.macro_capacitance_gate(corner, library(tmp_path, grid, capacitance={"rise": value}), deck)


def test_other_cell(corner, grid, tmp_path, deck, fresh_disable, fresh_capacitance):
    fresh_disable()
    fresh_capacitance()
    written = library(tmp_path, grid, cell="ugram_sram16x1_hdll")
    with pytest.raises(GateError, match=f"no cell {CELL}"):
        compare.macro_capacitance_gate(corner, written, deck)
    with pytest.raises(LibertyError, match="0 cell groups"):
        compare.macro_disable_gate(corner, written, deck)


def test_disable_table_by_slew_alone(corner, grid, tmp_path, deck, fresh_disable):
    calls = fresh_disable()
    with pytest.raises(GateError, match="not a table by slew and load"):
        compare.macro_disable_gate(corner, library(tmp_path, grid, loads=[]), deck)
    assert calls == []


@pytest.mark.parametrize("drop", ["three_state_disable", "fall_capacitance"])
def test_missing_group_stops_before_any_run(corner, grid, tmp_path, fresh_disable, fresh_capacitance, drop):
    disable = fresh_disable()
    capacitance = fresh_capacitance()
    path = tmp_path / "macro.lib"
    path.write_text(library_text(grid, drop=drop))
    with pytest.raises((GateError, LibertyError)):
        compare.run_macro_gate(corner, path, tmp_path / "deck")
    assert disable == [] and capacitance == []


def test_garbled_library(corner, grid, tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(library_text(grid)[:-200])
    with pytest.raises(LibertyError, match="not valid Liberty"):
        compare.run_macro_gate(corner, path, tmp_path / "deck")


def test_missing_library(corner, tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        compare.run_macro_gate(corner, tmp_path / "none.lib", tmp_path / "deck")


# the macro's rows in the gate's report

def test_run_macro_gate_writes_the_deck_and_its_rows(corner, grid, tmp_path, fresh_disable, fresh_capacitance):
    disable = fresh_disable()
    capacitance = fresh_capacitance()
    path = tmp_path / "macro.lib"
    path.write_text(library_text(grid))
    found, text = compare.run_macro_gate(corner, path, tmp_path / "deck")
    deck = tmp_path / "deck" / "output_hd.sp"
    assert deck.read_text() == output_deck.deck_text(corner.kit)
    assert {call[0] for call in disable + capacitance} == {deck}
    assert len(found) == 2 * len(compare.CAPACITANCE_INTERVALS) + 2 * len(compare.DISABLE_CELLS)
    lines = text.splitlines()
    assert lines[0] == f"## {CELL}"
    assert lines[4].startswith("| rise_capacitance DOUT[0] (driver off) |")
    assert lines[-1].startswith(f"The rows of {CELL} ran on the output deck ugram_output_hd: 0 transients in 0 ")


def gate(tmp_path: Path, grid, out: Path, **options) -> int:
    path = tmp_path / "macro.lib"
    path.write_text(library_text(grid, **options))
    return cli.main(["gate", "--macro", str(path), "--out", str(out)])


def test_command_passes(grid, tmp_path, fresh_disable, fresh_capacitance):
    fresh_disable()
    fresh_capacitance()
    out = tmp_path / "gate" / "hd.md"
    assert gate(tmp_path, grid, out) == 0
    text = out.read_text()
    assert text.startswith(f"# Unseen-point gate of {tmp_path / 'macro.lib'}\n\n")
    assert "16 points compared, 0 missed." in text and f"## {CELL}" in text
    assert (tmp_path / "gate" / "macro" / "hd" / "output_hd.sp").is_file()


def test_command_fails_on_a_miss(grid, tmp_path, fresh_disable, fresh_capacitance):
    fresh_disable(cell_rise=50 * PS)
    fresh_capacitance()
    out = tmp_path / "gate.md"
    assert gate(tmp_path, grid, out) == 1
    assert "16 points compared, 4 missed." in out.read_text()


def test_command_that_stops_leaves_no_report(grid, tmp_path, fresh_disable, fresh_capacitance, capsys):
    fresh_disable()
    fresh_capacitance()
    out = tmp_path / "gate.md"
    out.write_text("# an older report\n")
    assert gate(tmp_path, grid, out, drop="three_state_disable") == 1
    assert not out.exists()
    assert "0 matching timing groups" in capsys.readouterr().err


def test_command_needs_a_library(tmp_path):
    with pytest.raises(SystemExit, match="--lib, --macro or both"):
        cli.main(["gate", "--out", str(tmp_path / "gate.md")])


# the committed library

def test_committed_library_holds_what_the_gate_reads(grid):
    written = liberty.read_library(Path(__file__).resolve().parent.parent / "lib" / f"{CELL}__tt_025C_1v80.lib")
    tables = compare.macro_tables(written, CELL)
    for index_1, index_2, _ in tables.values():
        for slew, load in points(grid):
            compare.unseen(slew, index_1)
            compare.unseen(load, index_2)
    capacitance = compare.written_capacitance(written, CELL, "DOUT[0]")
    assert all(value > 0 for value in capacitance.values())
