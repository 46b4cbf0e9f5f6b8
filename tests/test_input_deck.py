from collections import Counter

import pytest

from ugram import input_deck, macro
from ugram.kit import Kit
from ugram.macro import Instance, MacroError

from test_macro import edited_kit, instance, parse_netlist, without_subckt

DECK = "ugram_input_hd"

# kit cells of the ADDR[0] deck by count: the clock path, every register, and the inverter on Q
CELLS = {"clkbuf_4": 1, "clkinv_8": 1, "dfxtp_1": 7, "nor3_1": 4, "nand2_1": 1, "inv_1": 1}


@pytest.fixture(scope="module")
def kit() -> Kit:
    return Kit.from_environment()


@pytest.fixture(scope="module")
def decks(kit) -> dict[str, dict]:
    return {pin: parse_netlist(input_deck.deck_text(kit, pin))[0] for pin in input_deck.PINS}


def by_name(decks, pin: str) -> dict[str, tuple[list[str], str]]:
    return {name: (nodes, cell) for name, nodes, cell in
            (instance(statement) for statement in decks[pin][DECK][1])}


def pins(kit, decks, pin: str, name: str) -> dict[str, str]:
    nodes, cell = by_name(decks, pin)[name]
    return dict(zip(kit.subckt_ports(cell), nodes))


# the slice

def test_every_constrained_pin_drives_exactly_one_register_d():
    for pin in input_deck.PINS:
        reached = [(item.cell, port) for item in macro.periphery() for port, net in item.pins.items() if net == pin]
        assert reached == [("dfxtp_1", "D")], pin
        assert not any(pin in line.split() for line in macro.array()), pin


def test_register_of_a_pin_with_a_second_load(monkeypatch):
    cells = macro.periphery() + [Instance("xextra", "inv_1", {"A": "WE", "Y": "we_b"})]
    monkeypatch.setattr(macro, "periphery", lambda: cells)
    with pytest.raises(MacroError, match="WE must drive exactly one dfxtp_1 D in the slice, but it reaches "
                                         "xwrite_enable \\(dfxtp_1\\), xextra \\(inv_1\\)"):
        input_deck.register_of("WE")


# the written deck

def test_ports_in_order(decks):
    for pin in input_deck.PINS:
        assert decks[pin][DECK][0] == ["CLK", "D", "Q", "VPWR", "VGND"]


def test_cells_of_the_reference_deck(decks):
    kinds = Counter(cell.removeprefix("sky130_fd_sc_hd__") for _, _, cell in
                    (instance(statement) for statement in decks["ADDR[0]"][DECK][1]))
    assert kinds == Counter({**CELLS, "ugram_precharge": 4})


def test_every_slice_cell_on_the_clock_nets_is_in_every_deck(kit, decks):
    slice_body = parse_netlist(macro.netlist(kit))[0]["ugram_sram16x1_hd"][1]
    for pin in input_deck.PINS:
        deck = by_name(decks, pin)
        for name, nodes, cell in (instance(statement) for statement in slice_body if statement[0] in "xX"):
            if set(nodes) & {"clki", "pre_b"}:
                assert deck[name][1] == cell, (pin, name)


@pytest.mark.parametrize("pin, register, q_net, loads", [
    ("ADDR[0]", "xaddress_0", "a0_q", {"xaddress_0_b", "xrow_0", "xrow_2"}),
    ("ADDR[1]", "xaddress_1", "a1_q", {"xaddress_1_b", "xrow_0", "xrow_1"}),
    ("ADDR[2]", "xaddress_2", "a2_q", {"xaddress_2_b", "xwrite_enable_0", "xwrite_enable_2", "xcolumn_01",
                                       "xcolumn_23"}),
    ("ADDR[3]", "xaddress_3", "a3_q", {"xaddress_3_b", "xwrite_enable_0", "xwrite_enable_1", "xcolumn"}),
    ("DIN[0]", "xdata", "din_q", {"xdata_b", "xwrite_0", "xwrite_1", "xwrite_2", "xwrite_3"}),
    ("WE", "xwrite_enable", "we_q", {"xwrite_clock"}),
])
def test_register_d_and_q_loads(kit, decks, pin, register, q_net, loads):
    cells = pins(kit, decks, pin, register)
    assert (cells["CLK"], cells["D"], cells["Q"]) == ("clki", "D", "Q")
    on_q = {name for name, (nodes, _) in by_name(decks, pin).items() if "Q" in nodes and name != register}
    assert on_q == loads

    # D reaches the register only, and Q is nowhere tied
    statements = decks[pin][DECK][1]
    assert sum(statement.split().count("D") for statement in statements) == 1
    assert q_net not in " ".join(statements).split()


def test_inverter_on_q_drives_its_rows(kit, decks):
    assert pins(kit, decks, "ADDR[0]", "xaddress_0_b")["Y"] == "a0_b"
    assert [pins(kit, decks, "ADDR[0]", f"xrow_{row}")["B"] for row in range(4)] == ["Q", "a0_b", "Q", "a0_b"]


def test_ties_of_a_read_of_address_0(kit, decks):
    for pin in input_deck.PINS:
        for name in ("xaddress_0", "xaddress_1", "xaddress_2", "xaddress_3", "xdata", "xwrite_enable"):
            expected = "D" if pins(kit, decks, pin, name)["Q"] == "Q" else "VGND"
            assert pins(kit, decks, pin, name)["D"] == expected, (pin, name)
        # the column select drives the DOUT register where it is a load on Q, and the bit lines are high
        expected = "selected" if pin == "ADDR[3]" else "VPWR"
        assert pins(kit, decks, pin, "xdata_out")["D"] == expected, pin
    assert [pins(kit, decks, "ADDR[0]", f"xrow_{row}")["A"] for row in range(4)] == ["a1_q", "a1_q", "VPWR", "VPWR"]


def test_deck_is_self_contained(kit, decks):
    for pin in input_deck.PINS:
        subckts = decks[pin]
        for name, nodes, cell in (instance(statement) for statement in subckts[DECK][1]):
            assert cell in subckts, (pin, name)
            assert len(nodes) == len(subckts[cell][0]), (pin, name)
        assert "include" not in input_deck.deck_text(kit, pin).lower()


def test_loads_on_the_other_outputs_are_open(kit):
    deck = parse_netlist(input_deck.deck_text(kit, "ADDR[0]", loads=True))[0][DECK]
    names = {instance(statement)[0]: instance(statement)[1] for statement in deck[1]}
    assert "xdriver" in names and "xword_line_0" in names
    assert "xword_line_0_x" in names["xword_line_0"]


def test_written_deck_is_the_text(kit, tmp_path):
    path = input_deck.write_deck(kit, input_deck.deck_path(tmp_path / "deck", "DIN[0]"), "DIN[0]")
    assert path.name == "input_hd_din0.sp"
    assert path.read_text() == input_deck.deck_text(kit, "DIN[0]")


# inputs that must fail

@pytest.mark.parametrize("pin", ["OE_B", "CLK", "ADDR[4]", "addr[0]", ""])
def test_unknown_pin(kit, pin):
    with pytest.raises(MacroError, match="no input deck for pin"):
        input_deck.deck_text(kit, pin)


def test_unknown_variant(kit):
    with pytest.raises(MacroError, match="no input deck for variant 'nokit'"):
        input_deck.deck_text(kit, "ADDR[0]", "nokit")


def test_kit_of_another_library():
    with pytest.raises(MacroError, match="from sky130_fd_sc_hd, not sky130_fd_sc_hdll"):
        input_deck.deck_text(Kit.from_environment(library="sky130_fd_sc_hdll"))


@pytest.mark.parametrize("cell", ["dfxtp_1", "inv_1", "clkinv_8"])
def test_kit_cell_missing(tmp_path, cell):
    kit = edited_kit(tmp_path, lambda text: without_subckt(text, f"sky130_fd_sc_hd__{cell}"))
    with pytest.raises(MacroError, match=f"kit cell sky130_fd_sc_hd__{cell} of x\\w+: .*no subcircuit"):
        input_deck.deck_text(kit)


def test_bench_without_deck(tmp_path):
    with pytest.raises(MacroError, match="no input deck at"):
        input_deck.register(None, tmp_path / "missing.sp")


def test_bench_of_an_unknown_pin(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* placeholder\n")
    with pytest.raises(MacroError, match="OE_B has no input register"):
        input_deck.register(None, deck, "hd", "OE_B")


def test_din_settles_longer_than_the_address_pins():
    assert input_deck.SETTLE_EXTRA_BY_PIN["DIN[0]"] > input_deck.SETTLE_EXTRA
    assert set(input_deck.SETTLE_EXTRA_BY_PIN) <= set(input_deck.PINS)
