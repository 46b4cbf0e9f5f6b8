import re
from pathlib import Path

import pytest

from ugram import arcs, ngspice
from ugram.arcs import ArcError, Corner, Reference, Register, ThreeState
from ugram.kit import Kit, KitError

from test_arcs import crossings, header

CASES = Path(__file__).parent / "cases" / "benches"
VDD = 1.8
FLOP = "sky130_fd_sc_hd__dfxtp_1"
DRIVER = "sky130_fd_sc_hd__ebufn_2"

# a netlist that is not the kit's, with a bus port
NETLIST = """* a subcircuit outside the kit
.subckt macro_part CLK ADDR[0] D Q VPWR VGND
x1 CLK D VGND VGND VPWR VPWR Q sky130_fd_sc_hd__dfxtp_1
.ends macro_part
"""

# what Corner.context gives kit cells in the committed renders of tests/cases/benches
KIT_CONTEXT = {"header": "* models of the corner", "netlist": "/kit/cells.spice", "temp": 25.0, "vdd": VDD}
KIT_PORTS = {FLOP: ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
             DRIVER: ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]}


pytestmark = pytest.mark.usefixtures("no_simulation")


@pytest.fixture
def kit_contexts(monkeypatch):
    def context(self, cell):
        ports = KIT_PORTS[cell]
        return dict(KIT_CONTEXT, cell=cell, ports=ports,
                    connections=" ".join(arcs.POWER_NETS.get(port, port.lower()) for port in ports))
    monkeypatch.setattr(Corner, "context", context)


def corner(**fields) -> Corner:
    return Corner(kit=None, liberty=header(), header_text=KIT_CONTEXT["header"], **fields)


def render(name: str, deck: str, context: dict, points: list[dict]) -> str:
    return ngspice.render(ngspice.Job(name, deck, context, points, []), points)


# bench nodes

@pytest.mark.parametrize("port, name", [("ADDR[0]", "addr0"), ("DOUT[0]", "dout0"), ("TE_B", "te_b"), ("A0", "a0"),
                                        ("VPB", "vpwr"), ("VNB", "vgnd")])
def test_node_names(port, name):
    assert arcs.node(port) == name


@pytest.mark.parametrize("port", ["A-B", "0A", "A.B", ""])
def test_node_name_garbled(port):
    with pytest.raises(ArcError, match="has no bench node name"):
        arcs.node(port)


# context of a subcircuit outside the kit

def test_context_of_another_netlist(tmp_path):
    path = tmp_path / "part.sp"
    path.write_text(NETLIST)
    context = corner(netlists={"macro_part": path}).context("macro_part")
    assert context["cell"] == "macro_part"
    assert context["netlist"] == str(path.resolve())
    assert context["ports"] == ["CLK", "ADDR[0]", "D", "Q", "VPWR", "VGND"]
    assert context["connections"] == "clk addr0 d q vpwr vgnd"


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("macro_part", "other_part"), "no subcircuit macro_part"),
    (NETLIST + NETLIST, "defined at lines 2, 6"),
    (NETLIST.replace(".ends macro_part\n", ""), "has no .ends"),
    (NETLIST.replace("ADDR[0]", "ADDR0 ADDR[0]"), "share a bench node name"),
])
def test_context_of_a_garbled_netlist(tmp_path, text, message):
    path = tmp_path / "part.sp"
    path.write_text(text)
    with pytest.raises((KitError, ArcError), match=message):
        corner(netlists={"macro_part": path}).context("macro_part")


def test_context_of_a_missing_netlist(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        corner(netlists={"macro_part": tmp_path / "absent.sp"}).context("macro_part")


def test_kit_cell_context_unchanged_beside_another_netlist(tmp_path):
    kit = Kit.from_environment()
    path = tmp_path / "part.sp"
    path.write_text(NETLIST)
    for each in (Corner(kit=kit), Corner(kit=kit, netlists={"macro_part": path})):
        context = each.context("dfxtp_1")
        assert context["cell"] == FLOP
        assert context["netlist"] == str(kit.spice_netlist())
        assert context["ports"] == KIT_PORTS[FLOP]
        assert context["connections"] == "clk d vgnd vgnd vpwr vpwr q"


# kit cells render as they did before benches took other netlists

def test_kit_register_renders_unchanged(kit_contexts):
    register = Register(corner(), FLOP)
    register.references[(0.05e-9, 9e-15)] = Reference(300e-12, 310e-12, 60e-12, 50e-12)
    assert render("r", "register.sp.j2", register.context("clock_to_output"),
                  [register.clock_to_output_point(0.05e-9, 9e-15)]) == \
        (CASES / "register_clock_to_output.sp").read_text()
    assert render("c", "register.sp.j2", register.context("capture"),
                  [register.capture_point("setup", "rise", 0.05e-9, 0.15e-9, 50e-12, 9e-15)]) == \
        (CASES / "register_capture.sp").read_text()


def test_kit_three_state_renders_unchanged(kit_contexts):
    driver = ThreeState(corner(), DRIVER, enable="TE_B", data="A", output="Z")
    assert render("e", "three_state.sp.j2", driver.context("enable", 1), [driver.enable_point(0.05e-9, 10e-15)]) == \
        (CASES / "three_state_enable.sp").read_text()
    assert render("d", "three_state.sp.j2", driver.context("disable", 0), [driver.disable_point(0.05e-9)]) == \
        (CASES / "three_state_disable.sp").read_text()


def test_kit_capacitance_renders_unchanged(kit_contexts):
    job = arcs.capacitance_job(corner(), DRIVER, "TE_B", ["A"], ["Z"], 3e-15, [0.12e-9])
    assert render(job.name, job.deck, job.context, job.points) == (CASES / "capacitance_input.sp").read_text()
    job = arcs.capacitance_job(corner(), DRIVER, "Z", ["TE_B", "A"], [], 3e-15, [0.12e-9],
                               states=[{"TE_B": 1, "A": 0}, {"TE_B": 1, "A": 1}])
    assert render(job.name, job.deck, job.context, job.points) == (CASES / "capacitance_output.sp").read_text()


# fixed side levels of a register bench

@pytest.mark.parametrize("pin", ["CLK", "D", "Q"])
def test_fixed_level_on_a_pin_the_bench_drives(kit_contexts, pin):
    assert Register(corner(), FLOP).context("capture")["sides"] == []
    with pytest.raises(ArcError, match=f"{pin} is driven by the bench"):
        Register(corner(), FLOP, fixed={pin: 0}).context("capture")


def test_fixed_side_level_lines(tmp_path):
    path = tmp_path / "part.sp"
    path.write_text(NETLIST)
    register = Register(corner(netlists={"macro_part": path}), "macro_part", fixed={"ADDR[0]": 1})
    context = register.context("capture")
    assert context["sides"] == [("addr0", VDD)]
    text = render("c", "register.sp.j2", context, [])
    assert "\nvside_addr0 addr0 0 1.800000000e+00\n" in text
    assert text.count("vside_") == 1


@pytest.mark.parametrize("fixed, message", [
    ({"ADDR[0]": 2}, "0 or 1, not 2"),
    ({"ADDR[0]": -1}, "0 or 1, not -1"),
    ({"OE_B": 0}, "not an input port"),
    ({"VPWR": 1}, "not an input port"),
    ({"Q": 0}, "driven by the bench"),
])
def test_fixed_side_level_refused(tmp_path, fixed, message):
    path = tmp_path / "part.sp"
    path.write_text(NETLIST)
    register = Register(corner(netlists={"macro_part": path}), "macro_part", fixed=fixed)
    with pytest.raises(ArcError, match=message):
        register.context("clock_to_output")


# a three-state driver behind a register

def clocked(**changes) -> ThreeState:
    return ThreeState(corner(), DRIVER, enable="TE_B", data="A", output="Z", clock=changes.get("clock", "CLK"))


def clock_edge(corner_: Corner) -> tuple[float, float]:
    """Start and end of the setting clock edge's ramp."""
    ramp = corner_.ramp(arcs.SETTING_SLEW)
    return arcs.START, arcs.START + ramp


def test_clocked_enable_point_follows_the_register(kit_contexts):
    driver = clocked()
    point = driver.enable_point(0.05e-9, 10e-15)
    _, end = clock_edge(driver.corner)
    assert driver.lead == pytest.approx(end - arcs.START + arcs.REGISTER_SETTLE)
    assert point["t_edge"] == pytest.approx(end + arcs.REGISTER_SETTLE)
    edges = crossings(point["pwl"])
    assert [edge for _, edge in edges] == ["fall"]
    assert edges[0][0] == pytest.approx(point["t_edge"] + driver.corner.ramp(0.05e-9, "fall") / 2)
    assert point["tmax"] == pytest.approx(0.005e-9)

    # a slow enable edge still steps for the fast clock edge
    assert driver.enable_point(1.5e-9, 10e-15)["tmax"] == pytest.approx(arcs.SETTING_SLEW / 10)


def test_clocked_enable_deck(kit_contexts):
    driver = clocked()
    context = driver.context("enable", 1)
    point = driver.enable_point(0.05e-9, 10e-15)
    clock = crossings(context["clock_pwl"])
    release = crossings(context["release_pwl"])
    assert [edge for _, edge in clock] == ["rise"] and [edge for _, edge in release] == ["fall"]
    assert clock[0][0] == pytest.approx(arcs.START + driver.corner.ramp(arcs.SETTING_SLEW) / 2)
    assert release[0][0] == pytest.approx(point["t_edge"] - arcs.HOLD_RELEASE)
    assert release[0][0] + driver.corner.ramp(arcs.SETTING_SLEW) / 2 < point["t_edge"]

    text = render("e", "three_state.sp.j2", context, [point])
    assert re.search(r"^vclock clk 0 pwl\(.+\)$", text, re.M)
    assert re.search(r"^vheld held 0 0.000000000e\+00$", text, re.M)
    assert "\nshold z held release 0 hold\n" in text
    assert ".model hold sw vt=9.000000000e-01" in text


def test_clocked_disable_deck_has_no_switch(kit_contexts):
    driver = clocked()
    text = render("d", "three_state.sp.j2", driver.context("disable", 1), [driver.disable_point(0.05e-9)])
    assert "vclock clk" in text
    assert not re.search(r"^(shold|vheld|vrelease) ", text, re.M)
    assert driver.disable_point(0.05e-9)["t_edge"] == pytest.approx(arcs.START + driver.lead)


@pytest.mark.parametrize("clock", ["TE_B", "A", "Z"])
def test_clock_on_a_pin_of_the_driver(kit_contexts, clock):
    with pytest.raises(ArcError, match=f"the clock {clock} is also"):
        clocked(clock=clock).context("enable", 1)


# a clocked capacitance bench

def test_clocked_capacitance_job(kit_contexts):
    job = arcs.capacitance_job(corner(), DRIVER, "Z", ["TE_B"], [], 3e-15, [0.12e-9], states=[{"TE_B": 1}],
                               clock="A", initial=[("x0.a_27_47#", 1.8)], probes=[("inside", "x0.a_27_47#")])
    point = job.points[0]
    lead = arcs.register_lead(job_corner := corner(), "A")
    assert point["t_rise"] == pytest.approx(arcs.START + lead)
    assert [edge for _, edge in crossings(point["pwl"])] == ["rise", "fall"]
    assert crossings(point["pwl"])[0][0] == pytest.approx(point["t_rise"] + job_corner.ramp(0.12e-9) / 2)
    assert point["tmax"] == pytest.approx(arcs.SETTING_SLEW / 10)
    assert job.measures == arcs.CAPACITANCE_MEASURES + ["inside"]

    text = render(job.name, job.deck, job.context, job.points)
    assert "\nvclock a 0 pwl(" in text
    assert "\n.ic v(x0.a_27_47#)=1.800000000e+00\n" in text
    assert "\nsave vin#branch v(x0.a_27_47#)\n" in text
    assert f"\nmeas tran inside find v(x0.a_27_47#) at={ngspice.number(point['t_rise'])}\n" in text


@pytest.mark.parametrize("clock", ["Z", "TE_B"])
def test_clock_of_a_capacitance_bench_on_a_driven_pin(kit_contexts, clock):
    with pytest.raises(ArcError, match=f"the clock {clock} of a capacitance bench"):
        arcs.capacitance_job(corner(), DRIVER, "Z", ["TE_B"], [], 3e-15, [0.12e-9], clock=clock)


def test_capacitance_state_that_misses_a_side(kit_contexts):
    with pytest.raises(ArcError, match="a state sets"):
        arcs.capacitance_job(corner(), DRIVER, "Z", ["TE_B", "A"], [], 3e-15, [0.12e-9], states=[{"TE_B": 1}])


def test_capacitance_entries_carry_probes(kit_contexts):
    job = arcs.capacitance_job(corner(), DRIVER, "Z", ["TE_B"], [], 3e-15, [0.12e-9], states=[{"TE_B": 1}],
                               probes=[("inside", "x0.a_27_47#")])
    entries = arcs.capacitance_entries(corner(), job, [{"charge_rise": -3.6e-15, "charge_fall": 1.8e-15,
                                                        "inside": 0.5}])
    assert entries == [{"slew": 0.12e-9, "state": {"TE_B": 1}, "rise": pytest.approx(2e-15),
                        "fall": pytest.approx(1e-15), "probes": {"inside": 0.5}}]


@pytest.mark.parametrize("rise, fall", [(3.6e-15, 1.8e-15), (-3.6e-15, -1.8e-15), (0.0, 1.8e-15)])
def test_capacitance_entries_of_the_wrong_sign(kit_contexts, rise, fall):
    job = arcs.capacitance_job(corner(), DRIVER, "Z", ["TE_B"], [], 3e-15, [0.12e-9], states=[{"TE_B": 1}])
    with pytest.raises(ArcError, match="charge of the wrong sign"):
        arcs.capacitance_entries(corner(), job, [{"charge_rise": rise, "charge_fall": fall}])


def test_capacitance_entries_for_other_points(kit_contexts):
    job = arcs.capacitance_job(corner(), DRIVER, "Z", ["TE_B"], [], 3e-15, [0.12e-9], states=[{"TE_B": 1}])
    with pytest.raises(ValueError):
        arcs.capacitance_entries(corner(), job, [])
