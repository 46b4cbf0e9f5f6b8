from collections import Counter
from pathlib import Path

import pytest

from ugram import arcs, macro, ngspice, output_deck
from ugram.arcs import ArcError, Corner
from ugram.kit import Kit
from ugram.macro import MacroError

from test_arcs import header
from test_macro import edited_kit, instance, parse_netlist, without_subckt

DECK = "ugram_output_hd"

# kit cells of the deck by count: the clock path and output, then the loads on their outputs
CORE = {"clkbuf_4": 1, "clkinv_8": 1, "dfxtp_1": 7, "nor3_1": 4, "nand2_1": 1, "ebufn_2": 1}
LOADS = {"inv_1": 5, "clkbuf_8": 4, "nor3_1": 4, "mux2_1": 3}


@pytest.fixture(scope="module")
def kit() -> Kit:
    return Kit.from_environment()


@pytest.fixture(scope="module")
def decks(kit) -> dict[bool, dict]:
    """The deck's subcircuits, with and without loads."""
    return {loads: parse_netlist(output_deck.deck_text(kit, loads=loads))[0] for loads in (True, False)}


def body(decks, loads: bool = True) -> list[tuple[str, list[str], str]]:
    return [instance(statement) for statement in decks[loads][DECK][1]]


def by_name(decks, loads: bool = True) -> dict[str, tuple[list[str], str]]:
    return {name: (nodes, cell) for name, nodes, cell in body(decks, loads)}


def pins(kit, name: str, decks, loads: bool = True) -> dict[str, str]:
    """Pin to node of one kit cell instance of the deck."""
    nodes, cell = by_name(decks, loads)[name]
    return dict(zip(kit.subckt_ports(cell), nodes))


# the written deck

def test_ports_in_order(decks):
    assert decks[True][DECK][0] == ["CLK", "D", "OE_B", "DOUT", "VPWR", "VGND"]


@pytest.mark.parametrize("loads", [True, False])
def test_cells_of_the_deck(decks, loads):
    kinds = Counter(cell.removeprefix("sky130_fd_sc_hd__") for _, _, cell in body(decks, loads))
    expected = Counter(CORE)
    if loads:
        expected.update(LOADS)
        expected.update({"ugram_write_driver": 4})
    expected.update({"ugram_precharge": 4})
    assert kinds == expected


@pytest.mark.parametrize("loads", [True, False])
def test_every_slice_cell_on_the_clock_nets_is_in_the_deck(kit, decks, loads):
    slice_body = parse_netlist(macro.netlist(kit))[0]["ugram_sram16x1_hd"][1]
    deck = by_name(decks, loads)
    for name, nodes, cell in (instance(statement) for statement in slice_body if statement[0] in "xX"):
        if set(nodes) & {"clki", "pre_b"}:
            assert deck[name][1] == cell, name
            assert [node for node in nodes if node in ("clki", "pre_b")] == \
                [node for node in deck[name][0] if node in ("clki", "pre_b")], name


def test_output_path(kit, decks):
    assert pins(kit, "xclock_buffer", decks) == {"A": "CLK", "X": "clki", "VGND": "VGND", "VNB": "VGND",
                                                  "VPB": "VPWR", "VPWR": "VPWR"}
    register = pins(kit, "xdata_out", decks)
    assert (register["CLK"], register["D"], register["Q"]) == ("clki", "D", "dout_q")
    driver = pins(kit, "xdriver", decks)
    assert (driver["A"], driver["TE_B"], driver["Z"]) == ("dout_q", "OE_B", "DOUT")


def test_ties_of_a_read_of_address_0(kit, decks):
    for bit in range(4):
        assert pins(kit, f"xaddress_{bit}", decks)["D"] == "VGND"
    assert pins(kit, "xdata", decks)["D"] == "VGND"
    assert pins(kit, "xwrite_enable", decks)["D"] == "VGND"

    # row 0 sees the registered bits, which are low; every other row sees a high input
    assert [pins(kit, f"xrow_{row}", decks)[pin] for row in range(4) for pin in "AB"] == \
        ["a1_q", "a0_q", "a1_q", "VPWR", "VPWR", "a0_q", "VPWR", "VPWR"]
    for column in range(4):
        nodes, cell = by_name(decks)[f"xprecharge_{column}"]
        assert (nodes, cell) == (["VPWR", "VPWR", "pre_b", "VPWR"], "ugram_precharge")


def test_loads_have_open_outputs(kit, decks):
    statements = decks[True][DECK][1]
    for name, cell in (("xaddress_0_b", "Y"), ("xword_line_0", "X"), ("xcolumn", "X"), ("xwrite_enable_3", "Y")):
        node = pins(kit, name, decks)[cell]
        assert node == f"{name}_{cell.lower()}"
        assert sum(statement.split().count(node) for statement in statements) == 1


def test_deck_is_self_contained(kit, decks):
    text = output_deck.deck_text(kit)
    subckts = decks[True]
    assert "include" not in text.lower()
    for name, nodes, cell in body(decks):
        assert cell in subckts, name
        assert len(nodes) == len(subckts[cell][0]), name


def test_written_deck_is_the_text(kit, tmp_path):
    path = output_deck.write_deck(kit, tmp_path / "deck" / "output_hd.sp")
    assert path.read_text() == output_deck.deck_text(kit)


# levels of a read of address 0

def test_read_levels():
    levels = output_deck.read_levels()
    assert {f"a{bit}_q" for bit in range(4)} <= {net for net, level in levels.items() if level == 0}
    assert [levels[f"a{bit}_b"] for bit in range(4)] == [1, 1, 1, 1]
    assert (levels["wclk_b"], levels["we_q"], levels["din_b"]) == (1, 0, 1)
    assert [levels[f"row_{row}"] for row in range(1, 4)] == [0, 0, 0]
    assert [levels[f"wen_{column}"] for column in range(4)] == [0, 0, 0, 0]

    # nets that follow CLK never get a level
    for net in ("CLK", "clki", "pre_b", "row_0", "wl_0", "DOUT[0]"):
        assert net not in levels, net


@pytest.mark.parametrize("function, inputs, value", [
    ("!A&!B&!C", {"A": 1, "B": None, "C": None}, 0),
    ("!A&!B&!C", {"A": 0, "B": 0, "C": None}, None),
    ("(A0&!S) | (A1&S)", {"A0": 1, "A1": 1, "S": None}, 1),
    ("(A0&!S) | (A1&S)", {"A0": 1, "A1": 0, "S": None}, None),
    ("!A | !B", {"A": None, "B": 0}, 1),
])
def test_settled_levels(function, inputs, value):
    assert output_deck.settled(function, inputs) == value


def test_settled_garbled_function():
    with pytest.raises(ArcError, match="garbled"):
        output_deck.settled("A &", {"A": None})


# inputs that must fail

def test_unknown_variant(kit):
    with pytest.raises(MacroError, match="no output deck for variant 'nokit'"):
        output_deck.deck_text(kit, "nokit")


def test_kit_of_another_library():
    with pytest.raises(MacroError, match="from sky130_fd_sc_hd, not sky130_fd_sc_hdll"):
        output_deck.deck_text(Kit.from_environment(library="sky130_fd_sc_hdll"))


@pytest.mark.parametrize("cell", ["dfxtp_1", "ebufn_2", "clkbuf_8"])
def test_kit_cell_missing(tmp_path, cell):
    kit = edited_kit(tmp_path, lambda text: without_subckt(text, f"sky130_fd_sc_hd__{cell}"))
    with pytest.raises(MacroError, match=f"kit cell sky130_fd_sc_hd__{cell} of x\\w+: .*no subcircuit"):
        output_deck.deck_text(kit)


def test_net_without_driver_or_level(kit, monkeypatch):
    levels = output_deck.read_levels()
    del levels["a0_b"]
    monkeypatch.setattr(output_deck, "read_levels", lambda: levels)
    with pytest.raises(MacroError, match="xrow_1.B is on a0_b, which has no driver in the deck and no level"):
        output_deck.deck_text(kit)


def test_array_instance_of_an_unknown_subcircuit(kit, monkeypatch):
    monkeypatch.setattr(macro, "array", lambda: ["xprecharge_0 bl_0 blb_0 pre_b VPWR ugram_keeper"])
    with pytest.raises(MacroError, match="ugram_keeper, which sram_cells.sp does not define"):
        output_deck.deck_text(kit)


# register state

@pytest.mark.parametrize("value, level", [(0.0179, 0), (1.8 - 0.0179, 1), (1.8179, 1), (-0.0179, 0)])
def test_rail_just_inside(value, level):
    output_deck.check_rail(Corner(kit=None, liberty=header()), value, level, "A")


@pytest.mark.parametrize("value, level", [(0.0181, 0), (1.8 - 0.0181, 1), (1.8, 0), (0.0, 1), (1.8181, 1)])
def test_rail_just_past(value, level):
    with pytest.raises(MacroError, match="did not take the data"):
        output_deck.check_rail(Corner(kit=None, liberty=header()), value, level, "A")


@pytest.mark.parametrize("value, level, message", [(None, 0, "did not take"), ("0.0", 0, "did not take"),
                                                   (0.0, 2, "0 or 1, not 2")])
def test_rail_garbled(value, level, message):
    with pytest.raises(MacroError, match=message):
        output_deck.check_rail(Corner(kit=None, liberty=header()), value, level, "A")


# benches on the deck

@pytest.fixture
def written(kit, tmp_path) -> Path:
    return output_deck.write_deck(kit, tmp_path / "output_hd.sp")


def test_register_bench_holds_the_driver_on(kit, written):
    bench = output_deck.register(Corner.open(kit), written)
    context = bench.context("clock_to_output")
    assert context["netlist"] == str(written.resolve())
    assert context["connections"] == "clk d oe_b dout vpwr vgnd"
    assert (context["clock"], context["data"], context["output"]) == ("clk", "d", "dout")
    assert context["sides"] == [("oe_b", 0.0)]


def test_three_state_bench_clocks_the_register(kit, written):
    driver = output_deck.driver(Corner.open(kit), written)
    assert driver.clock == "CLK"
    assert driver.context("enable", 1)["clock"] == "clk"


def test_bench_on_a_missing_deck(kit, tmp_path):
    with pytest.raises(MacroError, match="no output deck at"):
        output_deck.register(Corner.open(kit), tmp_path / "absent.sp")


def test_dout_capacitance_checks_the_register(kit, written, monkeypatch):
    def fake(job, *args, **kwargs):
        # the register holds 1 in both states
        return [{"charge_rise": -3e-15 * 1.8, "charge_fall": 3e-15 * 1.8, "driver_input": 1.8} for _ in job.points]
    monkeypatch.setattr(ngspice, "run", fake)
    with pytest.raises(MacroError, match="D at 0: ebufn_2 A is at 1.8 V instead of 0.00 V"):
        output_deck.dout_capacitance(Corner.open(kit), written, 0.12e-9, 3e-15)


def test_dout_capacitance_states(kit, written, monkeypatch):
    jobs = []

    def fake(job, *args, **kwargs):
        jobs.append(job)
        return [{"charge_rise": -3e-15 * 1.8, "charge_fall": 2e-15 * 1.8, "driver_input": 1.8 * point["levels"]["D"]}
                for point in job.points]
    monkeypatch.setattr(ngspice, "run", fake)
    entries = output_deck.dout_capacitance(Corner.open(kit), written, 0.12e-9, 3e-15)
    assert [entry["state"] for entry in entries] == [{"OE_B": 1, "D": 0}, {"OE_B": 1, "D": 1}]
    assert [(entry["rise"], entry["fall"]) for entry in entries] == [pytest.approx((3e-15, 2e-15))] * 2
    assert jobs[0].context["clock"] == "clk" and jobs[0].context["probes"] == [("driver_input", "x0.dout_q")]
