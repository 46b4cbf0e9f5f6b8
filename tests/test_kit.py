import shutil
from pathlib import Path

import pytest

from ugram.kit import Kit, KitError

CASES = Path(__file__).parent / "cases" / "kit"
CORNER = "tt_025C_1v80"
PLACES = {
    "sky130.lib.spice": "libs.tech/combined/sky130.lib.spice",
    "present.spice": "libs.tech/combined/continuous/present.spice",
    "cells.spice": "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    "cells.lib": f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{CORNER}.lib",
    "cells.lef": "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
}


@pytest.fixture(scope="module")
def kit() -> Kit:
    return Kit.from_environment()


def fake_kit(root: Path, *cases: str) -> Kit:
    for case in cases:
        target = root / PLACES[case]
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, target)
    return Kit(root)


def line_of(case: str, text: str) -> int:
    return (CASES / case).read_text().splitlines().index(text) + 1


@pytest.fixture
def fake(tmp_path: Path) -> Kit:
    return fake_kit(tmp_path, *PLACES)


# kit folder


def test_environment_names_missing_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="nokit"):
        Kit.from_environment()


def test_environment_rejects_empty_value(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit.from_environment()


def test_missing_files(tmp_path):
    empty = Kit(tmp_path)
    for call in (empty.models_lib, empty.spice_netlist, empty.liberty_path, empty.lef_path):
        with pytest.raises(KitError, match="does not exist"):
            call()
    with pytest.raises(KitError, match="Liberty file"):
        empty.liberty_header(CORNER)
    with pytest.raises(KitError, match="LEF file"):
        empty.cell_area("mux2_1")


# corner header


def test_tt_header(kit):
    lines = kit.corner_header("tt").splitlines()
    parameters = [line for line in lines if line.startswith(".param ")]
    includes = [Path(line.split(None, 1)[1]) for line in lines if line.startswith(".include ")]
    assert len(parameters) == 5 and len(includes) == 13
    assert len(lines) == 18 and lines[:5] == parameters
    assert all(path.is_absolute() and path.is_file() for path in includes)
    assert includes[0].name == "parameters_fet_tt.spice"
    assert includes[-1].name == "res_typical__cap_typical__lin.spice"


def test_missing_section(kit):
    with pytest.raises(KitError, match="nokit"):
        kit.corner_header("nokit")


def test_fake_header(fake):
    present = fake.root / PLACES["present.spice"]
    assert fake.corner_header("good") == (
        f".param corner_factor=1\n.param mismatch_factor=1\n.include {present}\n"
    )


@pytest.mark.parametrize(
    "section, text, message",
    [
        ("unknown", ".option scale=1e-6", "unexpected line"),
        ("absent", ".include continuous/absent.spice", "absent.spice does not exist"),
        ("open", ".lib open", "no .endl"),
    ],
)
def test_garbled_section(fake, section, text, message):
    with pytest.raises(KitError, match=f":{line_of('sky130.lib.spice', text)}: .*{message}"):
        fake.corner_header(section)


def test_doubled_section(fake):
    with pytest.raises(KitError, match="twice is defined at lines"):
        fake.corner_header("twice")


# netlist


def test_mux2_1_ports(kit):
    ports = ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert kit.subckt_ports("mux2_1") == ports
    assert kit.subckt_ports("sky130_fd_sc_hd__mux2_1") == ports


def test_full_name(kit):
    assert kit.full_name("mux2_1") == "sky130_fd_sc_hd__mux2_1"
    assert kit.full_name("sky130_fd_sc_hd__mux2_1") == "sky130_fd_sc_hd__mux2_1"
    for name in ("nokit__mux2_1", "", "mux2 1"):
        with pytest.raises(KitError, match="not a cell name"):
            kit.full_name(name)


def test_continued_ports(fake):
    assert fake.subckt_ports("inv_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert fake.subckt_ports("or2_1") == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]


@pytest.mark.parametrize(
    "cell, message",
    [("nand2_1", "no subcircuit"), ("buf_1", "defined at lines"), ("and2_1", "no .ends")],
)
def test_bad_subckt(fake, cell, message):
    with pytest.raises(KitError, match=message):
        fake.subckt_ports(cell)


# Liberty header


def test_hd_tt_header(kit):
    header = kit.liberty_header(CORNER)
    thresholds = [header[f"{kind}_pct_{edge}"] for kind in (
        "input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold"
    ) for edge in ("rise", "fall")]
    assert thresholds == [50, 50, 50, 50, 20, 20, 80, 80]
    assert header["slew_derate_from_library"] == 1.0
    assert header["capacitive_load_unit"] == (1.0, "pf")
    assert header["time_unit"] == "1ns"
    assert header["operating_conditions"]["name"] == header["default_operating_conditions"]
    assert header["voltage_map"]["VPWR"] == header["nom_voltage"]


def test_missing_header_attribute(fake):
    with pytest.raises(KitError, match="slew_derate_from_library is missing"):
        fake.liberty_header(CORNER)


# Liberty cells


def test_mux2_1_grid(kit):
    slews, loads = kit.table_index(CORNER, "mux2_1", "X")
    assert loads == [0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045]
    assert len(slews) == 7 and slews[0] == 0.01 and slews[-1] == 1.5
    assert kit.input_slews(CORNER, "mux2_1", "X") == slews


def test_loads_are_per_pin(kit):
    mux_slews, mux_loads = kit.table_index(CORNER, "mux2_1", "X")
    flop_slews, flop_loads = kit.table_index(CORNER, "dfxtp_1", "Q")
    assert flop_slews == mux_slews
    assert len(flop_loads) == 7 and flop_loads != mux_loads


def test_scalar_disable_tables_take_no_part(kit):
    slews, loads = kit.table_index(CORNER, "ebufn_2", "Z")
    assert len(slews) == 7 and len(loads) == 7
    table = kit.kit_table(CORNER, "ebufn_2", "Z", "TE_B", "rise_transition", timing_type="three_state_disable")
    assert table[:2] == ([], []) and len(table[2]) == 1 and len(table[2][0]) == 1


def test_pin_without_timing_tables(kit):
    with pytest.raises(KitError, match="no timing tables"):
        kit.table_index(CORNER, "mux2_1", "A0")
    with pytest.raises(KitError, match="pin groups named Y"):
        kit.table_index(CORNER, "mux2_1", "Y")


def test_kit_table_senses(kit):
    with pytest.raises(KitError, match="2 timing groups match"):
        kit.kit_table(CORNER, "mux2_1", "X", "S", "cell_rise")
    positive = kit.kit_table(CORNER, "mux2_1", "X", "S", "cell_rise", timing_sense="positive_unate")
    negative = kit.kit_table(CORNER, "mux2_1", "X", "S", "cell_rise", timing_sense="negative_unate")
    assert positive[:2] == negative[:2] == kit.table_index(CORNER, "mux2_1", "X")
    assert len(positive[2]) == 7 and all(len(row) == 7 for row in positive[2])
    assert positive[2] != negative[2]


def test_kit_table_missing(kit):
    with pytest.raises(KitError, match="mux2_1 pin X related pin A0 table cell_rise: no such table"):
        kit.kit_table(CORNER, "mux2_1", "X", "A0", "cell_rise", timing_type="rising_edge")
    with pytest.raises(KitError, match="related pin CLK table rise_constraint: no such table"):
        kit.kit_table(CORNER, "mux2_1", "X", "CLK", "rise_constraint")


def test_kit_table_when(fake):
    with pytest.raises(KitError, match="2 timing groups match"):
        fake.kit_table(CORNER, "xor2_1", "X", "A", "cell_rise")
    assert fake.kit_table(CORNER, "xor2_1", "X", "A", "cell_rise", when="B")[2] == [[0.1, 0.2], [0.3, 0.4]]
    inverted = fake.kit_table(CORNER, "xor2_1", "X", "A", "cell_rise", when=" ! B", timing_type="combinational")
    assert inverted == ([0.01, 1.5], [0.0005, 0.1], [[0.5, 0.6], [0.7, 0.8]])


def test_unequal_indices(fake):
    with pytest.raises(KitError, match="cell_fall from A has indices"):
        fake.table_index(CORNER, "buf_1", "X")


@pytest.mark.parametrize(
    "cell, message",
    [("nand2_1", "no cell"), ("and2_1", "defined 2 times"), ("or2_1", "no closing brace")],
)
def test_bad_liberty_cell(fake, cell, message):
    with pytest.raises(KitError, match=message):
        fake.liberty_cell(CORNER, cell)


def test_garbled_values(fake):
    with pytest.raises(KitError, match="values do not match"):
        fake.kit_table(CORNER, "inv_1", "Y", "A", "cell_rise")


# LEF


def test_mux2_1_area(kit):
    assert kit.cell_area("mux2_1") == pytest.approx(4.14 * 2.72, abs=1e-9)


def test_fake_area(fake):
    assert fake.cell_area("buf_1") == pytest.approx(1.38 * 2.72, abs=1e-9)


@pytest.mark.parametrize(
    "cell, message",
    [("nand2_1", "0 MACRO"), ("inv_1", "0 SIZE lines"), ("and2_1", "garbled SIZE")],
)
def test_bad_macro(fake, cell, message):
    with pytest.raises(KitError, match=message):
        fake.cell_area(cell)


# second model set

def test_ngspice_model_set_header(kit):
    header = kit.corner_header("tt", "ngspice")
    includes = [line.split()[1] for line in header.splitlines() if line.startswith(".include")]
    assert includes and all(Path(path).is_file() for path in includes)
    assert all("/libs.tech/ngspice/" in path for path in includes)
    assert "/libs.tech/combined/" in kit.corner_header("tt")


def test_unknown_model_set(kit):
    with pytest.raises(KitError, match="unknown model set 'spectre'"):
        kit.models_lib("spectre")


def test_missing_second_model_set(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        Kit(tmp_path).models_lib("ngspice")
