import shutil
from pathlib import Path

import pytest

from ugram import handcalc
from ugram.arcs import Corner
from ugram.handcalc import Device, HandError, Models
from ugram.kit import Kit, KitError

CASES = Path(__file__).parent / "cases" / "handcalc"
PLACES = {
    "sky130.lib.spice": "libs.tech/combined/sky130.lib.spice",
    "parameters.spice": "libs.tech/combined/continuous/parameters.spice",
    "devices.spice": "libs.tech/combined/continuous/devices.spice",
    "cells.spice": "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
}
VDD = 1.8


def fake_kit(root: Path, edits: dict[str, str] | None = None) -> Kit:
    """The cases laid out as a kit, with each old text of edits replaced in devices.spice."""
    for case, place in PLACES.items():
        target = root / place
        target.parent.mkdir(parents=True, exist_ok=True)
        text = (CASES / case).read_text()
        if case == "devices.spice":
            for old, new in (edits or {}).items():
                assert old in text, old
                text = text.replace(old, new)
        target.write_text(text)
    return Kit(root)


@pytest.fixture
def kit(tmp_path) -> Kit:
    return fake_kit(tmp_path)


@pytest.fixture
def models(kit) -> Models:
    return Models(kit)


def nfet(width: str, **parameters: str) -> Device:
    return Device("X0", "Z", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8",
                  {"w": width, "l": "150000u", **parameters})


# numbers and expressions

def test_spice_numbers():
    assert handcalc.spice_number("650000u") == pytest.approx(0.65)
    assert handcalc.spice_number("1e+06u") == pytest.approx(1.0)
    assert handcalc.spice_number("2meg") == 2e6
    assert handcalc.spice_number("10pF") == pytest.approx(1e-11)
    for text in ("1.2.3", "u", ""):
        with pytest.raises(ValueError):
            handcalc.spice_number(text)


def test_expressions():
    values = {"ratio": 2.0, "as": 0.5}
    assert handcalc.evaluate("{2.4e-10/ratio}", values.__getitem__) == pytest.approx(1.2e-10)
    assert handcalc.evaluate("{as*2}", values.__getitem__) == 1.0
    assert handcalc.evaluate("1 + 0.5*agauss(0,1,1)", values.__getitem__) == 1.0
    assert handcalc.evaluate("{-sqrt(4)}", values.__getitem__) == -2.0
    for text in ("{2.4e-10 *}", "{2.4e-10//ratio}", "{ratio**2}", "{open(1)}", "2.0e-10.5", "{1/0}", "{ratio"):
        with pytest.raises(ValueError):
            handcalc.evaluate(text, values.__getitem__)


# bins

@pytest.mark.parametrize("low, high, value, inside", [
    (0.55e-6, 1e-6, 0.55e-6, True),
    (0.55e-6, 1e-6, 0.55 * 1e-6, True),
    (0.55e-6, 1e-6, 0.55e-6 - 1e-12, False),
    (0.55e-6, 1e-6, 1e-6 - 1e-12, True),
    (0.55e-6, 1e-6, 1e-6, False),
    (0.55e-6, 1e-6, 1.0 * 1e-6, False),
])
def test_bin_edges(low, high, value, inside):
    assert handcalc.bin_contains(low, high, value) == inside


@pytest.mark.parametrize("width, card", [
    ("550000u", "nmodel.2"),
    ("549999u", "nmodel.1"),
    ("999999u", "nmodel.2"),
])
def test_bin_of_width(models, width, card):
    assert models.transistor(nfet(width)).card.name == card


def test_width_past_last_bin(models):
    with pytest.raises(KitError, match="0 bins of nmodel hold L 1.5e-07 m and W 1e-06 m"):
        models.transistor(nfet("1e+06u"))


def test_bins_overlapping(tmp_path):
    doubled = fake_kit(tmp_path / "doubled", {"wmin = 5.5E-7 wmax = 1E-6": "wmin = 5.4E-7 wmax = 1E-6"})
    with pytest.raises(KitError, match=r"2 bins of nmodel .*nmodel.1, nmodel.2"):
        Models(doubled).transistor(nfet("545000u"))


def test_geometry(models):
    transistor = models.transistor(nfet("650000u"))
    assert transistor.length == pytest.approx(0.15e-6)
    assert transistor.weff == pytest.approx(0.65e-6 - 2 * 2.2e-8)
    assert transistor.weff_cv == transistor.weff_cj == pytest.approx(0.65e-6)
    assert transistor.oxide == pytest.approx(3.9 * handcalc.EPS0 / 4.148e-9 * 0.65e-6 * (0.15e-6 - 2e-8))
    assert transistor.areas == {"drain": 0.0, "source": 0.0}


# missing and garbled inputs

def test_missing_device_model(kit):
    corner = Corner(kit=kit)
    with pytest.raises(KitError, match="no device model sky130_fd_pr__nfet_nokit .*X1"):
        handcalc.off_capacitance(corner, "einvp_1", "Z", {"A": 1, "TE": 0})


def test_missing_cell(kit):
    with pytest.raises(KitError, match="no subcircuit sky130_fd_sc_hd__ebufn_2"):
        handcalc.off_capacitance(Corner(kit=kit), "ebufn_2", "Z", {"A": 1, "TE_B": 1})


def test_missing_parameter(tmp_path):
    kit = fake_kit(tmp_path, {"cjswgs = 2.4E-10 ": ""})
    with pytest.raises(KitError, match="model nmodel.2 has no parameter cjswgs"):
        handcalc.off_capacitance(Corner(kit=kit), "einvn_1", "Z", {"A": 1, "TE_B": 1})


@pytest.mark.parametrize("old, new", [
    ("cgso = {2E-10/sw_tox_ratio}", "cgso = {2E-10//sw_tox_ratio}"),
    ("mjswgs = 0.7 ", "mjswgs = 0.7.1 "),
    ("+ swx_vth = {sw_vth_shift}", "+ swx_vth = {sw_vth_shift*sw_absent}"),
])
def test_garbled_parameter(tmp_path, old, new):
    kit = fake_kit(tmp_path, {old: new})
    with pytest.raises(KitError, match="garbled|not defined"):
        handcalc.off_capacitance(Corner(kit=kit), "einvn_1", "Z", {"A": 1, "TE_B": 1})


# terms

def test_junction_from_area_and_perimeter(models):
    bare = models.transistor(nfet("650000u"))
    given = models.transistor(nfet("650000u", ad="0.5", pd="3"))

    def stored(capacitance: float, grading: float, potential: float) -> float:
        return potential * capacitance * ((1 + VDD / potential) ** (1 - grading) - 1) / (1 - grading)

    edge = stored(2.4e-10 * 0.65e-6, 0.8, 0.96)
    area = stored(1.35e-3 * 0.5e-12, 0.44, 0.73)
    side = stored(3.7e-11 * (3e-6 - 0.65e-6), 1e-3, 0.2)
    assert handcalc.junction_charge(bare, "drain", 0.0, VDD, 0.0, 25.0) == pytest.approx(edge)
    assert handcalc.junction_charge(given, "drain", 0.0, VDD, 0.0, 25.0) == pytest.approx(edge + area + side)
    assert handcalc.junction_charge(given, "source", 0.0, VDD, 0.0, 25.0) == pytest.approx(edge)
    with pytest.raises(HandError, match="forward-biased"):
        handcalc.junction_charge(bare, "drain", -0.1, VDD, 0.0, 25.0)


def test_overlap(models):
    transistor = models.transistor(nfet("650000u"))
    assert handcalc.overlap(transistor, "drain") == pytest.approx((2e-10 + 1.4e-12) * 0.65e-6)


def test_body_effect_raises_threshold(models):
    for device in (nfet("650000u"), Device("X2", "Z", "A", "pmid", "VPB", "sky130_fd_pr__pfet_01v8_hvt",
                                           {"w": "1e+06u", "l": "150000u"})):
        transistor = models.transistor(device)
        values = [handcalc.threshold(transistor, bias, 25.0) for bias in (0.0, 0.5, 1.0)]
        assert 0.3 < values[0] < values[1] < values[2] < 1.5, values


@pytest.mark.parametrize("spans, joined", [
    ([(0.0, 0.9), (0.0, 1.1)], (0.0, 1.1)),
    ([(0.0, 1.1), (0.0, 0.9)], (0.0, 1.1)),
    ([(0.8, 1.8), (1.0, 1.8)], (0.8, 1.8)),
    ([(1.0, 1.8), (0.8, 1.8)], (0.8, 1.8)),
    ([(0.0, 1.0), (0.9, 1.8)], (0.0, 1.8)),
])
def test_joined_span(spans, joined):
    assert handcalc.joined_span(spans, "mid") == joined


@pytest.mark.parametrize("spans", [[(0.0, 0.5), (1.0, 1.8)], [(1.0, 1.8), (0.0, 0.5)]])
def test_joined_span_with_gap(spans):
    with pytest.raises(HandError, match="floating stretch"):
        handcalc.joined_span(spans, "mid")


# pin with its driver off

@pytest.mark.parametrize("level, follower, device", [(0, "pmid", "X2"), (1, "nmid", "X4")])
def test_follower_of_three_state_inverter(kit, level, follower, device):
    estimate = handcalc.off_capacitance(Corner(kit=kit), "einvn_1", "Z", {"A": level, "TE_B": 1})
    assert set(estimate.swings) == {"Z", follower}
    low, high = estimate.swings[follower]
    assert (low == 0.0 and 0.5 < high < 1.3) if follower == "nmid" else (0.5 < low < 1.3 and high == VDD)
    assert set(estimate.thresholds) == {device}
    kinds = estimate.by_kind()
    assert set(kinds) == {"overlap", "junction", "channel"}
    assert sum(kinds.values()) == pytest.approx(estimate.total)
    assert all(term.capacitance >= 0 for term in estimate.terms)
    assert {term.device for term in estimate.terms} >= {"X2", "X4", "X3" if level == 0 else "X5"}


def test_driver_on(kit):
    with pytest.raises(HandError, match="driver is on"):
        handcalc.off_capacitance(Corner(kit=kit), "einvn_1", "Z", {"A": 0, "TE_B": 0})


def test_input_without_level(kit):
    with pytest.raises(HandError, match="gate A of X2 on Z has no level"):
        handcalc.off_capacitance(Corner(kit=kit), "einvn_1", "Z", {"TE_B": 1})


def test_pin_with_level(kit):
    with pytest.raises(HandError, match="takes no level"):
        handcalc.off_capacitance(Corner(kit=kit), "einvn_1", "Z", {"A": 0, "TE_B": 1, "Z": 1})
