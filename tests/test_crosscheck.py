import math
from pathlib import Path

import pytest

from ugram import arcs, crosscheck, liberty, macro, ngspice
from ugram.crosscheck import CrossCheckError, Stage, SumEdge
from ugram.kit import Kit
from ugram.macro import Instance, Operation

CASES = Path(__file__).parent / "cases" / "crosscheck"
LIBRARY = Path(__file__).parent.parent / "lib" / "ugram_cells_hd__tt_025C_1v80.lib"
PS = 1e-12
FF = 1e-15

POINTS = [(10 * PS, 3.2537 * FF), (122.474 * PS, 10.6732 * FF), (1500 * PS, 128.191 * FF)]


@pytest.fixture(scope="module")
def kit() -> Kit:
    return Kit.from_environment()


@pytest.fixture(scope="module")
def corner(kit) -> arcs.Corner:
    return arcs.Corner.open(kit)


def entry(rise: float = 500 * PS, fall: float = 480 * PS) -> dict:
    return {"cell_rise": rise, "cell_fall": fall, "rise_transition": 130 * PS, "fall_transition": 50 * PS}


def values() -> list[dict]:
    return [entry() for _ in POINTS]


# the cross-check

def test_agreement_within_bound():
    deck = values()
    deck[1]["cell_rise"] += 0.99 * PS
    deck[2]["cell_fall"] -= 0.99 * PS
    check = crosscheck.compare_values(POINTS, values(), deck)
    assert check.passed
    assert [passed for _, _, passed in check.points] == [True, True, True]
    crosscheck.require_agreement(check)


@pytest.mark.parametrize("quantity", crosscheck.DELAYS)
@pytest.mark.parametrize("side", [1, -1])
def test_agreement_just_past_bound(quantity, side):
    # the deck is slower than the slice, and then faster
    deck = values()
    deck[1][quantity] += side * 1.01 * PS
    check = crosscheck.compare_values(POINTS, values(), deck)
    assert not check.passed
    assert [passed for _, _, passed in check.points] == [True, False, True]
    assert [(row.quantity, row.slew) for row in check.misses] == [(quantity, POINTS[1][0])]
    assert "MISS" in check.markdown()
    with pytest.raises(CrossCheckError, match=f"{quantity} at clock slew 0.1225 ns"):
        crosscheck.require_agreement(check)


@pytest.mark.parametrize("side", [1, -1])
def test_slice_on_either_side(side):
    # the same gap with the slice slower, so that the check is symmetric
    slice_values = values()
    slice_values[0]["cell_fall"] += side * 1.01 * PS
    assert not crosscheck.compare_values(POINTS, slice_values, values()).passed


def test_transitions_are_reported():
    deck = values()
    deck[0]["rise_transition"] += 20 * PS
    check = crosscheck.compare_values(POINTS, values(), deck)
    assert check.passed
    row = next(row for row in check.rows if row.quantity == "rise_transition" and row.slew == POINTS[0][0])
    assert row.difference == pytest.approx(20 * PS)
    assert "reported" in check.markdown()


def test_missing_point():
    with pytest.raises(CrossCheckError, match="output deck: 2 entries for 3 points"):
        crosscheck.compare_values(POINTS, values(), values()[:2])
    with pytest.raises(CrossCheckError, match="slice: 4 entries for 3 points"):
        crosscheck.compare_values(POINTS, values() + [entry()], values())


def test_missing_quantity():
    deck = values()
    del deck[2]["cell_fall"]
    with pytest.raises(CrossCheckError, match="output deck at clock slew 1.5 ns, load 128.2 fF: no cell_fall"):
        crosscheck.compare_values(POINTS, values(), deck)


@pytest.mark.parametrize("garbled", [math.nan, math.inf, -480 * PS, 0.0, "480p", None, True])
def test_garbled_value(garbled):
    deck = values()
    deck[1]["cell_fall"] = garbled
    with pytest.raises(CrossCheckError, match="cell_fall is .*, not a positive time"):
        crosscheck.compare_values(POINTS, values(), deck)


def test_no_points():
    with pytest.raises(CrossCheckError):
        crosscheck.compare_values([], [], [])


def test_empty_check_stops_the_tables():
    with pytest.raises(CrossCheckError, match="did not run"):
        crosscheck.require_agreement(crosscheck.CrossCheck())


def test_cross_check_passes_the_points_to_the_deck(corner, monkeypatch):
    asked = []

    def slice_side(corner, netlist_path, points, step, runs):
        return [entry() for _ in points]

    def deck_side(points):
        asked.append(points)
        return [entry(rise=501.5 * PS) for _ in points]

    monkeypatch.setattr(crosscheck, "slice_clock_to_output", slice_side)
    check, _ = crosscheck.cross_check(corner, Path("unused.sp"), deck_side)
    assert asked == [crosscheck.check_points(corner)]
    assert [passed for _, _, passed in check.points] == [False, False, False]


def test_check_points(corner, kit):
    slews, loads = kit.table_index("tt_025C_1v80", kit.full_name("ebufn_2"), "Z")
    found = crosscheck.check_points(corner)
    assert found == [pytest.approx((slews[i] * 1e-9, loads[j] * 1e-12), rel=1e-12) for i, j in ((0, 0), (3, 3), (6, 6))]
    assert found[0][0] == min(found)[0] and found[2][1] == max(load for _, load in found)


# the run check

def run_values(corner, **changes) -> dict:
    found = {name: 100 * PS for name in crosscheck.SLICE_MEASURES}
    found.update(rise_before=0.0, fall_before=corner.vdd, settled=0.0)
    found.update(changes)
    return found


def test_run_check_passes(corner):
    point = {"slew": POINTS[0][0], "load": POINTS[0][1]}
    crosscheck.check_run(corner, point, run_values(corner))
    margin = 0.99 * arcs.SETTLED * corner.vdd
    crosscheck.check_run(corner, point, run_values(corner, rise_before=margin, fall_before=corner.vdd - margin,
                                                    settled=-margin))


@pytest.mark.parametrize("name, level, words", [
    ("rise_before", "high", "instead of 0.00 V before the rising edge"),
    ("fall_before", "low", "instead of 1.80 V before the falling edge"),
    ("settled", "high", "instead of 0.00 V at the end of the run"),
])
def test_run_check_rejects_a_wrong_read(corner, name, level, words):
    point = {"slew": POINTS[0][0], "load": POINTS[0][1]}
    value = corner.vdd if level == "high" else 0.0
    with pytest.raises(CrossCheckError, match=words):
        crosscheck.check_run(corner, point, run_values(corner, **{name: value}))


@pytest.mark.parametrize("name, side", [("rise_before", 1), ("fall_before", -1), ("settled", -1)])
def test_run_check_just_past_the_rail(corner, name, side):
    point = {"slew": POINTS[0][0], "load": POINTS[0][1]}
    level = run_values(corner)[name] + side * 1.01 * arcs.SETTLED * corner.vdd
    with pytest.raises(CrossCheckError, match="went wrong"):
        crosscheck.check_run(corner, point, run_values(corner, **{name: level}))


def test_run_check_garbled(corner):
    point = {"slew": POINTS[0][0], "load": POINTS[0][1]}
    with pytest.raises(CrossCheckError, match="fall_before is nan"):
        crosscheck.check_run(corner, point, run_values(corner, fall_before=math.nan))
    with pytest.raises(CrossCheckError, match="rise_q_transition is -1e-12, not a positive time"):
        crosscheck.check_run(corner, point, run_values(corner, rise_q_transition=-PS))
    missing = run_values(corner)
    del missing["settled"]
    with pytest.raises(CrossCheckError, match="no settled"):
        crosscheck.check_run(corner, point, missing)


# the read sequence and its stimulus

def test_measured_edges():
    assert crosscheck.measured_edges(crosscheck.READS) == {"rise": 2, "fall": 3}


@pytest.mark.parametrize("reads, words", [
    ([Operation(0, False, 0), Operation(0, False, 0)], "rise once and then fall once"),
    ([Operation(4, False, 1), Operation(0, False, 0), Operation(4, False, 1)], "rise once and then fall once"),
    ([Operation(0, False, 0), Operation(4, False, 1), Operation(0, False, 0), Operation(0, False, 0)],
     "must fall at the last read"),
    ([Operation(0, True, 0), Operation(4, False, 1), Operation(0, False, 0)], "reads only"),
])
def test_measured_edges_rejected(reads, words):
    with pytest.raises(CrossCheckError, match=words):
        crosscheck.measured_edges(reads)


def test_reads_must_match_the_stored_data():
    with pytest.raises(CrossCheckError, match="read 1 expects 1 at address 8, which holds 0"):
        crosscheck.check_reads([Operation(0, False, 0), Operation(8, False, 1), Operation(0, False, 0)])


def test_every_read_is_in_row_zero():
    assert {operation.address & 3 for operation in crosscheck.READS} == {0}


def ramp_at(text: str, start: float) -> float:
    """Length of the PWL ramp that begins at start."""
    numbers = [float(word) for word in text.split()]
    pairs = list(zip(numbers[0::2], numbers[1::2]))
    for (time, _), (after, _) in zip(pairs, pairs[1:]):
        if abs(time - start) < 1e-15:
            return after - time
    raise AssertionError(f"no PWL point at {start}")


def test_slice_point_timeline(corner):
    slew, load = POINTS[2]
    point = crosscheck.slice_point(corner, slew, load)
    sources = dict(point["pwl"])
    assert set(sources) == {"clk", "addr2"}

    # the measured edges take the slew under test, and CLK starts high
    for name in ("t_rise", "t_fall"):
        assert ramp_at(sources["clk"], point[name]) == pytest.approx(corner.ramp(slew), rel=1e-6)
    assert sources["clk"].split()[1] == f"{corner.vdd:.9e}"

    # the read of 0 before the falling edge has the measuring clock's whole low phase
    high_after_rise = point["t_rise"] + corner.ramp(slew) + macro.MEASURING.high
    assert point["t_fall"] == pytest.approx(high_after_rise + corner.ramp(arcs.SETTING_SLEW, "fall")
                                           + macro.MEASURING.low, rel=1e-9)
    assert point["tstop"] > point["t_fall"] + corner.ramp(slew) + crosscheck.CHAIN_SETTLE
    assert point["tmax"] == crosscheck.SLICE_STEP


@pytest.mark.parametrize("slew, load", [(0.0, 1 * FF), (10 * PS, -1 * FF), (math.nan, 1 * FF)])
def test_slice_point_garbled(corner, slew, load):
    with pytest.raises(CrossCheckError, match="finite positive"):
        crosscheck.slice_point(corner, slew, load)


def test_slice_context_stores_the_data(corner, tmp_path):
    context = crosscheck.slice_context(corner, tmp_path / "slice.sp")
    cells = dict(context["cells"])
    assert cells[macro.cell_node(4, "q")] == corner.vdd and cells[macro.cell_node(4, "qb")] == 0.0
    assert cells[macro.cell_node(0, "q")] == 0.0 and cells[macro.cell_node(0, "qb")] == corner.vdd
    assert dict(context["levels"]) == {"addr0": 0.0, "addr1": 0.0, "addr3": 0.0, "din": 0.0, "we": 0.0, "oe_b": 0.0}


def test_deck_renders_every_point(corner, tmp_path):
    specs = [crosscheck.slice_point(corner, slew, load) for slew, load in POINTS]
    job = ngspice.Job("render", crosscheck.DECK, crosscheck.slice_context(corner, tmp_path / "slice.sp"), specs,
                      crosscheck.SLICE_MEASURES)
    text = ngspice.render(job, specs)
    assert text.startswith("* ugram slice clock to output")
    assert "\nvclk clk 0 pwl(" in text and "\nvaddr2 addr2 0 pwl(" in text and "\nvwe we 0 0.0" in text
    assert text.count("alter @vclk[pwl]") == text.count("alter @vaddr2[pwl]") == len(POINTS)
    measured = [line.split()[2] for line in text.splitlines() if line.startswith("meas tran ")]
    assert sorted(measured) == sorted(crosscheck.SLICE_MEASURES * len(POINTS))


# the net-load sum

def test_net_load_of_the_slice(kit):
    library = liberty.read_library(LIBRARY)
    clock = {"clkinv_8": ("A", 1), "dfxtp_1": ("CLK", 7), "nor3_1": ("C", 4)}
    for edge in arcs.EDGES:
        expected = sum(count * crosscheck.pin_capacitance(library, kit.full_name(cell), pin, edge)
                       for cell, (pin, count) in clock.items())
        assert crosscheck.net_capacitance(library, kit, "clki", edge) == pytest.approx(expected, rel=1e-12)
        assert crosscheck.net_capacitance(library, kit, "dout_q", edge) == pytest.approx(
            crosscheck.pin_capacitance(library, kit.full_name("ebufn_2"), "A", edge), rel=1e-12)


def test_net_load_skips_the_driver(kit):
    library = liberty.read_library(CASES / "net.lib")
    instances = [Instance("xdriver", "inv_1", {"A": "in", "Y": "net"}),
                 Instance("xload", "inv_1", {"A": "net", "Y": "out"}),
                 Instance("xbuffer", "ebufn_2", {"A": "net", "TE_B": "oe_b", "Z": "z"})]
    assert crosscheck.net_capacitance(library, kit, "net", "rise", instances) == pytest.approx(3.4 * FF, rel=1e-12)
    assert crosscheck.net_capacitance(library, kit, "net", "fall", instances) == pytest.approx(3.3 * FF, rel=1e-12)


def test_net_load_missing_capacitance(kit):
    library = liberty.read_library(CASES / "net.lib")
    instances = [Instance("xdriver", "inv_1", {"A": "in", "Y": "net"}),
                 Instance("xload", "clkinv_8", {"A": "net", "Y": "out"})]
    assert crosscheck.net_capacitance(library, kit, "net", "rise", instances) == pytest.approx(18.1 * FF, rel=1e-12)
    with pytest.raises(CrossCheckError, match="sky130_fd_sc_hd__clkinv_8 pin A has no fall_capacitance"):
        crosscheck.net_capacitance(library, kit, "net", "fall", instances)


def test_net_load_missing_direction_cell_or_load(kit):
    library = liberty.read_library(CASES / "net.lib")
    with pytest.raises(CrossCheckError, match="pin TE_B has no direction"):
        crosscheck.net_capacitance(library, kit, "oe_b", "rise",
                                   [Instance("xbuffer", "ebufn_2", {"A": "a", "TE_B": "oe_b", "Z": "z"})])
    with pytest.raises(CrossCheckError, match="0 cell groups named sky130_fd_sc_hd__nor3_1"):
        crosscheck.net_capacitance(library, kit, "net", "rise", [Instance("xrow", "nor3_1", {"C": "net"})])
    with pytest.raises(CrossCheckError, match="no cell input lies on net net"):
        crosscheck.net_capacitance(library, kit, "net", "rise", [Instance("xdriver", "inv_1", {"A": "in", "Y": "net"})])


# the sum check

def sum_edge(slice_delay: float, total: float) -> SumEdge:
    stages = [Stage("clkbuf_4 A to X cell_rise", 100 * PS, 35 * FF, total * 0.4, 0.0),
              Stage("dfxtp_1 CLK to Q cell_rise", 90 * PS, 1.3 * FF, total * 0.35, 0.0),
              Stage("ebufn_2 A to Z cell_rise", 20 * PS, 10 * FF, total * 0.25, 0.0)]
    return SumEdge("rise", slice_delay, stages)


@pytest.mark.parametrize("share, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_sum_bound(share, passed):
    edge = sum_edge(500 * PS, share * 500 * PS)
    assert edge.total == pytest.approx(share * 500 * PS, rel=1e-12)
    assert edge.passed is passed
    check = crosscheck.SumCheck(*POINTS[1], [sum_edge(480 * PS, 480 * PS), edge])
    assert check.passed is passed
    if passed:
        crosscheck.require_sum(check)
    else:
        with pytest.raises(CrossCheckError, match=f"more than 10% from the sum .* rise: slice 500.00 ps"):
            crosscheck.require_sum(check)


def test_empty_sum_stops_the_tables():
    with pytest.raises(CrossCheckError, match="did not run"):
        crosscheck.require_sum(crosscheck.SumCheck(*POINTS[1], []))


def slice_values(**changes) -> dict:
    found = {"cell_rise": 535.6 * PS, "cell_fall": 487.0 * PS}
    for edge in arcs.EDGES:
        found.update({f"{edge}_clki_transition": 93.3 * PS, f"{edge}_q_transition": 20 * PS,
                      f"{edge}_buffer": 176 * PS, f"{edge}_register": 200 * PS, f"{edge}_driver": 140 * PS})
    found.update(changes)
    return found


def test_sum_check_on_the_written_tables(kit):
    library = liberty.read_library(LIBRARY)
    check = crosscheck.sum_check(library, kit, POINTS[1], slice_values())
    assert [edge.edge for edge in check.edges] == ["rise", "fall"]
    rise = check.edges[0]
    buffer, register, driver = rise.stages
    assert buffer.load == pytest.approx(crosscheck.net_capacitance(library, kit, "clki", "rise"))
    assert register.slew == 93.3 * PS and driver.slew == 20 * PS and driver.load == POINTS[1][1]
    assert 50 * PS < buffer.table < 500 * PS
    assert "sum against CLK to DOUT" in check.markdown()


@pytest.mark.parametrize("name, value", [("fall_q_transition", None), ("rise_clki_transition", math.nan),
                                         ("cell_fall", -1 * PS)])
def test_sum_check_garbled(kit, name, value):
    library = liberty.read_library(LIBRARY)
    with pytest.raises(CrossCheckError, match=name):
        crosscheck.sum_check(library, kit, POINTS[1], slice_values(**{name: value}))
