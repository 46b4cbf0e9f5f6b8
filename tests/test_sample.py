import copy
import dataclasses
import json
import math
from pathlib import Path

import pytest

from ugram import arcs, liberty, macro_liberty, ngspice, sample
from ugram.arcs import Corner, Reference, Register
from ugram.kit import Kit
from ugram.results import Cell, Pin, Table, Timing
from ugram.sample import Entry, Rebuilt, SampleError

from test_macro_liberty import macro_cell

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lib" / "ugram_cells_hd__tt_025C_1v80.lib"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
MUX = "sky130_fd_sc_hd__mux2_1"
MACRO = "ugram_sram16x1_hd"
PS = 1e-12
NS = 1e-9
PF = 1e-12


@pytest.fixture(autouse=True)
def no_simulation(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a unit test started ngspice")
    monkeypatch.setattr(ngspice, "run", refuse)


@pytest.fixture(scope="module")
def committed() -> sample.Committed:
    return sample.read_committed(COMMITTED)


def fresh(committed: sample.Committed) -> sample.Committed:
    return copy.deepcopy(committed)


def group(committed: sample.Committed, cell: str, pin: str, related: str, timing_type: str) -> Timing:
    entry = Entry("hd", cell, timing_type, pin, related, "grid")
    return sample.single(sample.committed_part(sample.find_cell(committed.cells, cell, "test"), entry), entry)


def edited(tmp_path: Path, old: str, new: str, source: Path = COMMITTED) -> Path:
    text = source.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# entries

@pytest.mark.parametrize("line, entry", [
    ("hd mux2_1 combinational X A0 refined", Entry("hd", "mux2_1", "combinational", "X", "A0", "refined")),
    ("  hd   dfxtp_1   setup_rising   D  CLK grid  # the data pin",
     Entry("hd", "dfxtp_1", "setup_rising", "D", "CLK", "grid")),
    ("hd mux2_1 capacitance S - refined", Entry("hd", "mux2_1", "capacitance", "S", None, "refined")),
    ("hd ugram_sram16x1_hd rising_edge DOUT[0] CLK grid",
     Entry("hd", MACRO, "rising_edge", "DOUT[0]", "CLK", "grid")),
    ("# hd mux2_1 combinational X A0 refined", None),
    ("   ", None),
])
def test_parse_entry(line, entry):
    assert sample.parse_entry(line) == entry


@pytest.mark.parametrize("line, message", [
    ("hd", "expected the 6 columns variant cell group pin related mode"),
    ("hd mux2_1 full", "expected the 6 columns"),
    ("hd dfxtp_1 setup_rising D CLK", "expected the 6 columns"),
    ("hd dfxtp_1 setup_rising D CLK grid refined", "expected the 6 columns"),
    ("hd dfxtp_1 falling_edge Q CLK grid", "unknown group falling_edge"),
    ("hd dfxtp_1 recovery_rising CLK CLK grid", "unknown group recovery_rising"),
    ("hd dfxtp_1 setup_rising D CLK full", "unknown mode full"),
    ("hd dfxtp_1 setup_rising D CLK Grid", "unknown mode Grid"),
    ("hd dfxtp_1 setup_rising - CLK grid", "setup_rising needs the pin that holds it"),
    ("hd dfxtp_1 setup_rising D - grid", "every timing group has one, got setup_rising with -"),
    ("hd mux2_1 capacitance S X refined", "a capacitance has no related pin"),
])
def test_parse_garbled_entry(line, message):
    with pytest.raises(SampleError, match=message):
        sample.parse_entry(line)


def test_entry_label_key_and_line():
    entry = Entry("hd", "dfxtp_1", "hold_rising", "D", "CLK", "grid", line=7)
    assert entry.label == "hd dfxtp_1 hold_rising D CLK grid"
    assert entry == Entry("hd", "dfxtp_1", "hold_rising", "D", "CLK", "grid")
    assert entry.key == Entry("hd", "dfxtp_1", "hold_rising", "D", "CLK", "refined").key
    capacitance = Entry("hd", "mux2_1", "capacitance", "S", None, "refined")
    assert capacitance.label == "hd mux2_1 capacitance S - refined" and capacitance.timing_type is None


# kinds

@pytest.mark.parametrize("cell, group, pin, related, mode, rebuild", [
    ("mux2_1", "combinational", "X", "S", "refined", sample.refine_combinational),
    ("ebufn_2", "combinational", "Z", "A", "refined", sample.refine_combinational),
    ("mux2_1", "capacitance", "A1", None, "refined", sample.refine_capacitance),
    ("dfxtp_1", "capacitance", "CLK", None, "refined", sample.refine_capacitance),
    ("dfxtp_1", "rising_edge", "Q", "CLK", "grid", sample.rebuild_clock_to_output),
    ("dfxtp_1", "rising_edge", "Q", "CLK", "refined", sample.refine_clock_to_output),
    ("dfxtp_1", "setup_rising", "D", "CLK", "grid", sample.rebuild_constraint),
    ("dfxtp_1", "hold_rising", "D", "CLK", "refined", sample.refine_constraint),
    ("dfxtp_1", "min_pulse_width", "CLK", "CLK", "grid", sample.rebuild_pulse_width),
    ("dfxtp_1", "min_pulse_width", "CLK", "CLK", "refined", sample.refine_pulse_width),
    ("dfxtp_1", "minimum_period", "CLK", "CLK", "grid", sample.rebuild_period),
    ("dfxtp_1", "minimum_period", "CLK", "CLK", "refined", sample.refine_period),
    ("ebufn_2", "three_state_enable", "Z", "TE_B", "grid", sample.rebuild_three_state_enable),
    ("ebufn_2", "three_state_disable", "Z", "TE_B", "refined", sample.refine_three_state_disable),
])
def test_rebuild_of_each_kind(cell, group, pin, related, mode, rebuild):
    assert sample.rebuild_of(Entry("hd", cell, group, pin, related, mode), arcs.CELLS[cell]) is rebuild


@pytest.mark.parametrize("entry, message", [
    (Entry("hd", "mux2_1", "setup_rising", "A0", "S", "grid"), "rebuilds no setup_rising group of mux2_1"),
    (Entry("hd", "dfxtp_1", "combinational", "Q", "D", "refined"), "rebuilds no combinational group of dfxtp_1"),
    (Entry("hd", "mux2_1", "three_state_enable", "X", "S", "grid"), "rebuilds no three_state_enable group"),
    (Entry("hd", "dfxtp_1", "setup_rising", "Q", "CLK", "grid"),
     "the setup_rising of dfxtp_1 only on D related to CLK"),
    (Entry("hd", "dfxtp_1", "setup_rising", "D", "D", "grid"), "only on D related to CLK"),
    (Entry("hd", "dfxtp_1", "rising_edge", "Q", "D", "grid"), "only on Q related to CLK"),
    (Entry("hd", "mux2_1", "combinational", "X", "X", "refined"), "only on X related to A0, X related to A1"),
    (Entry("hd", "ebufn_2", "combinational", "Z", "TE_B", "refined"), "only on Z related to A$"),
    (Entry("hd", "mux2_1", "capacitance", "X", None, "refined"), "only on A0, A1, S"),
    (Entry("hd", "mux2_1", "combinational", "X", "A0", "grid"), "combinational of mux2_1 refined only"),
    (Entry("hd", "mux2_1", "capacitance", "S", None, "grid"), "capacitance of mux2_1 refined only"),
    (Entry("hd", "dfxtp_1", "minimum_period", "D", "CLK", "grid"), "minimum_period of dfxtp_1 only on CLK related"),
    (Entry("hd", "mux2_1", "minimum_period", "X", "S", "grid"), "rebuilds no minimum_period group of mux2_1"),
])
def test_rebuild_of_refuses(entry, message):
    with pytest.raises(SampleError, match=message):
        sample.rebuild_of(entry, arcs.CELLS[entry.cell])


def test_every_group_has_a_kind_for_kit_cells():
    assert sorted(sample.KINDS) == sorted(sample.GROUPS)
    for kind in sample.KINDS.values():
        assert kind.refined is not None


# committed library

def test_committed_library_written_back_unchanged(committed, tmp_path):
    out = tmp_path / "built.lib"
    liberty.write_library(out, committed.name, committed.header, committed.cells, command="make sample")
    written, original = out.read_text().splitlines(), COMMITTED.read_text().splitlines()
    assert written[0] == '/* Generated by ugram with "make sample". */'
    assert written[1:] == original[1:]


def test_committed_figures_read_back_in_seconds_and_farads(committed):
    flop = sample.find_cell(committed.cells, FLOP, "test")
    assert flop.ff == {"clocked_on": "CLK", "next_state": "D"}
    assert [pin.name for pin in flop.pins] == ["CLK", "D", "Q"]
    assert flop.pin("CLK").clock and not flop.pin("D").clock
    assert flop.pin("D").capacitance == pytest.approx(0.0010906 * PF)
    assert flop.pin("D").max_transition == pytest.approx(1.5 * NS)
    setup = group(committed, FLOP, "D", "CLK", "setup_rising").tables["rise_constraint"]
    assert setup.variable_1 == "related_pin_transition" and setup.variable_2 == "constrained_pin_transition"
    assert setup.index_1[2] == pytest.approx(0.1 * NS)
    assert setup.values[0][0] == pytest.approx(0.0317383 * NS)
    pulse = group(committed, FLOP, "CLK", "CLK", "min_pulse_width").tables["fall_constraint"]
    assert pulse.index_2 == [] and pulse.values[-1] == pytest.approx(2.5 * NS)
    period = group(committed, FLOP, "CLK", "CLK", "minimum_period").tables["rise_constraint"]
    assert period.index_1 == pulse.index_1 and period.values[0] == pytest.approx(0.2290629 * NS)
    clock = group(committed, FLOP, "Q", "CLK", "rising_edge").tables["cell_rise"]
    assert clock.index_2[1] == pytest.approx(0.0013104 * PF)
    mux = sample.find_cell(committed.cells, MUX, "test")
    assert [timing.when for timing in mux.pin("X").timing[:3]] == ["!A1&!S", "A1&!S", None]


@pytest.mark.parametrize("old, new, message", [
    ("            clock : true;\n", "            clock : true;\n            fanout_load : 1.0;\n",
     "pin attribute fanout_load cannot be carried over"),
    ("                timing_type : hold_rising;\n",
     "                timing_type : hold_rising;\n                fpga_arc_condition : \"D\";\n",
     "timing attribute fpga_arc_condition cannot be carried over"),
    ("        ff (\"IQ\", \"IQ_N\") {\n", "        leakage_power () {\n            value : 1.0;\n        }\n"
                                        "        ff (\"IQ\", \"IQ_N\") {\n", "group leakage_power cannot be carried over"),
    ("    nom_voltage : 1.8;\n", "    nom_voltage : 1.8;\n    in_place_swap_mode : match_footprint;\n",
     "library attribute in_place_swap_mode cannot be carried over"),
    ("    nom_voltage : 1.8;\n", "", "no nom_voltage"),
    ("            related_ground_pin : \"VGND\";\n            function : \"IQ\";",
     "            related_ground_pin : \"VSS\";\n            function : \"IQ\";", "related_ground_pin is not VGND"),
    ("            pg_type : nwell;", "            pg_type : pwell;", "pg_pin groups differ"),
    ("    delay_model : table_lookup;", "    delay_model : polynomial;", "delay_model"),
    ("    voltage_map (\"VSS\", 0.0);", "    voltage_map (\"VPWR\", 0.0);", "voltage_map names VPWR twice"),
    ("    voltage_map (\"VSS\", 0.0);", "    voltage_map (\"VSS\");", "garbled voltage_map"),
    ("            related_pin : \"CLK\";\n                timing_type : setup_rising;",
     "            timing_type : setup_rising;", "needs related_pin and timing_type"),
    ("values (\"0.0982178, 0.0982178, 0.1006437,", "values (\"0.0982178, x0.0982178, 0.1006437,",
     "not valid Liberty|not a number"),
    ("values (\"0.0982178, 0.0982178, 0.1006437,", "values (\"0.0982178, 0.1006437,", "values do not match index_1"),
    ("rise_constraint (pulse_template_7) {", "rise_constraint (pulse_template_8) {",
     "template 'pulse_template_8' is not in the library"),
])
def test_committed_library_that_cannot_be_carried_over(tmp_path, old, new, message):
    with pytest.raises(SampleError, match=message):
        sample.read_committed(edited(tmp_path, old, new))


def test_missing_or_garbled_committed_library(tmp_path):
    with pytest.raises(SampleError, match="cannot read Liberty file"):
        sample.read_committed(tmp_path / "absent.lib")
    (tmp_path / "garbled.lib").write_text("library (x) { cell (y) { area : 1.0;\n")
    with pytest.raises(SampleError, match="not valid Liberty"):
        sample.read_committed(tmp_path / "garbled.lib")


def test_scalar_table_is_carried_over(tmp_path):
    path = edited(tmp_path, "rise_constraint (pulse_template_7) {\n"
                            "                    index_1 (\"0.01, 0.05, 0.0603862, 0.0936812, 0.15, 0.5, 1.5\");\n"
                            "                    values (\"0.0982178, 0.0982178, 0.1006437, 0.1561353, 0.25, "
                            "0.8333333, 2.5\");",
                  "rise_constraint (scalar) {\n                    values (\"0.0982178\");")
    library = sample.read_committed(path)
    pulse = group(library, FLOP, "CLK", "CLK", "min_pulse_width").tables["rise_constraint"]
    assert pulse.values == [pytest.approx(0.0982178 * NS)]
    out = tmp_path / "out.lib"
    liberty.write_library(out, library.name, library.header, library.cells, command="make sample")
    assert out.read_text().splitlines()[1:] == path.read_text().splitlines()[1:]


def test_header_against_the_kit(committed):
    sample.check_header(committed.header, copy.deepcopy(committed.header), "lib")
    other = copy.deepcopy(committed.header)
    other["slew_derate_from_library"] = 0.75
    with pytest.raises(SampleError, match="slew_derate_from_library is 1.0 in the committed library and 0.75"):
        sample.check_header(committed.header, other, "lib")
    other = copy.deepcopy(committed.header)
    del other["voltage_map"]
    with pytest.raises(SampleError, match="voltage_map"):
        sample.check_header(committed.header, other, "lib")


def test_committed_library_that_does_not_come_out_as_written(tmp_path):
    # the parser reads 0.00109060 as the committed 0.0010906, which the writer prints without the last zero
    path = edited(tmp_path, "capacitance : 0.0010906;", "capacitance : 0.00109060;")
    with pytest.raises(SampleError, match=r"edited.lib:\d+: written again from what was read, the line would be "
                                          r"'            capacitance : 0.0010906;'"):
        sample.read_committed(path)


# committed macro library

@pytest.fixture(scope="module")
def kit() -> Kit:
    return Kit.from_environment()


@pytest.fixture(scope="module")
def macro_grid(kit: Kit) -> tuple[list[float], list[float]]:
    """The kit's slews and ebufn_2 Z loads in seconds and farads, the grid of the macro's DOUT tables."""
    slews, loads = kit.table_index("tt_025C_1v80", "ebufn_2", "Z")
    return [slew * NS for slew in slews], [load * PF for load in loads]


@pytest.fixture(scope="module")
def macro_library(tmp_path_factory, kit, committed, macro_grid) -> Path:
    """The macro's library as make lib writes it, with the cell library's header and test inputs as values."""
    path = tmp_path_factory.mktemp("macro") / f"{macro_liberty.library_name('hd')}.lib"
    macro_liberty.write(kit, committed.header, macro_cell(macro_grid, constraints=True), path, "make lib")
    return path


@pytest.fixture(scope="module")
def committed_macro(macro_library) -> sample.Committed:
    return sample.read_committed(macro_library)


def test_macro_library_written_again_byte_for_byte(macro_library, committed_macro, tmp_path):
    again = tmp_path / macro_library.name
    liberty.write_library(again, committed_macro.name, committed_macro.header, committed_macro.cells, "make lib",
                          memories=committed_macro.memories)
    assert again.read_bytes() == macro_library.read_bytes()


def test_macro_read_by_bits_with_its_memory(committed_macro, macro_grid):
    assert committed_macro.name == "ugram_sram16x1_hd__tt_025C_1v80"
    assert committed_macro.memories == {MACRO: macro_liberty.MEMORY}
    (cell,) = committed_macro.cells
    assert [pin.name for pin in cell.pins] == ["CLK", "ADDR[0]", "ADDR[1]", "ADDR[2]", "ADDR[3]", "DIN[0]", "WE",
                                               "OE_B", "DOUT[0]"]
    assert cell.ff is None and cell.area > 0
    dout = cell.pin("DOUT[0]")
    assert (dout.direction, dout.three_state, dout.function) == ("output", "OE_B", None)
    assert [(timing.related_pin, timing.timing_type) for timing in dout.timing] == [
        ("CLK", "rising_edge"), ("OE_B", "three_state_enable"), ("OE_B", "three_state_disable")]
    clock = group(committed_macro, MACRO, "DOUT[0]", "CLK", "rising_edge").tables["cell_fall"]
    assert clock.index_1 == pytest.approx(macro_grid[0]) and clock.index_2 == pytest.approx(macro_grid[1])
    # test inputs: 600 ps, 10 ps more for a fall, 20 ps a slew step and 300 ps a load step
    assert clock.values[2][3] == pytest.approx(600 * PS + 10 * PS + 2 * 20 * PS + 3 * 300 * PS)
    assert cell.pin("DIN[0]").capacitance == pytest.approx(1.75e-15)
    assert [timing.timing_type for timing in cell.pin("ADDR[3]").timing] == ["setup_rising", "hold_rising"]


MEMORY = "        memory () {\n            type : ram;\n            address_width : 4;\n            word_width : 1;\n        }\n"
MEMORY_WRITE = "memory_write () {\n                address : \"ADDR\";\n                clocked_on : \"CLK\";\n            }"
GROUND = "            pg_type : primary_ground;\n        }\n"


@pytest.mark.parametrize("old, new, message", [
    ("            type : ram;\n", "            type : ram;\n            column_address : \"ADDR[3:2]\";\n",
     "memory: attribute column_address cannot be carried over"),
    ("            word_width : 1;\n", "", "memory needs type, address_width, word_width"),
    ("            address_width : 4;", "            address_width : 3;", "memory address_width is 3, but its bus has 4"),
    ("            word_width : 1;", "            word_width : 2;", "memory word_width is 2, but its bus has 1"),
    (MEMORY, MEMORY + MEMORY, "2 memory groups"),
    ("        dont_touch : true;\n", "", "must have dont_use and dont_touch true"),
    ("        dont_use : true;", "        dont_use : false;", "must have dont_use and dont_touch true"),
    ("        dont_use : true;", "        dont_use : true;\n        is_macro_cell : true;",
     "cell attribute is_macro_cell cannot be carried over"),
    (GROUND, GROUND + "        pg_pin (\"VPB\") {\n            voltage_name : \"VPB\";\n            pg_type : nwell;\n"
     "        }\n", "pg_pin groups differ from the ones the writer gives a memory"),
    ("            bus_type : bus_0_downto_0;\n            direction : input;",
     "            bus_type : bus_0_downto_0;\n            direction : input;\n            fanout_load : 1.0;",
     "bus DIN: bus attribute fanout_load cannot be carried over"),
    ("            bus_type : bus_0_downto_0;\n            direction : input;\n",
     "            bus_type : bus_0_downto_0;\n", "bus DIN: a bus needs bus_type and direction"),
    (MEMORY_WRITE, MEMORY_WRITE + "\n            leakage_power () {\n                value : 1.0;\n            }",
     "bus DIN: group leakage_power cannot be carried over"),
    ("                clocked_on : \"CLK\";\n", "", "memory_write needs address and clocked_on"),
    ("                clocked_on : \"CLK\";\n", "                clocked_on : \"CLK\";\n                enable : \"WE\";\n",
     "memory_write: attribute enable cannot be carried over"),
    (MEMORY_WRITE, MEMORY_WRITE + "\n            " + MEMORY_WRITE, "bus DIN: 2 memory_write groups"),
    (MEMORY_WRITE, "", "a memory needs one bus with memory_read and one with memory_write"),
    ("            memory_read () {\n                address : \"ADDR\";",
     "            memory_read () {\n                address : \"DIN\";", "must both address one bus"),
    ("            bus_type : bus_3_downto_0;", "            bus_type : bus_4_downto_0;",
     "bus_type bus_4_downto_0 is not a type of the library"),
    ("            bus_type : bus_3_downto_0;", "            bus_type : bus_0_downto_0;",
     r"bus ADDR: pins ADDR\[0\], ADDR\[1\], ADDR\[2\], ADDR\[3\], not ADDR\[0\] as bus_type"),
    ("            pin (\"ADDR[2]\") {", "            pin (\"ADDR[5]\") {", r"not ADDR\[0\], ADDR\[1\], ADDR\[2\]"),
    ("        downto : true;", "        downto : false;", "type bus_0_downto_0: not a bus type counting down"),
    ("        bit_width : 4;", "        bit_width : x;", "type bus_3_downto_0: bit_width is 'x'"),
    ("    type (bus_0_downto_0) {", "    typo (bus_0_downto_0) {", "group typo cannot be carried over"),
    ("    type (bus_0_downto_0) {", "    type (bus_0_to_0) {", "type bus_0_to_0: not a bus type counting down"),
    ("                direction : output;\n                related_power_pin",
     "                direction : input;\n                related_power_pin",
     "bus DOUT: a bit's direction differs from the bus direction output"),
    (MEMORY, "", "dont_use, dont_touch without a memory group"),
])
def test_macro_library_that_cannot_be_carried_over(tmp_path, macro_library, old, new, message):
    with pytest.raises(SampleError, match=message):
        sample.read_committed(edited(tmp_path, old, new, macro_library))


def test_macro_bus_given_twice_fails(tmp_path, macro_library):
    text = macro_library.read_text()
    start = text.index("        bus (\"DIN\") {")
    end = text.index("        pin (\"WE\") {")
    path = tmp_path / "twice.lib"
    path.write_text(text[:end] + text[start:end] + text[end:])
    with pytest.raises(SampleError, match="bus DIN is given twice"):
        sample.read_committed(path)


def test_macro_accesses_without_memory_group_fail(tmp_path, macro_library):
    text = macro_library.read_text()
    for old in (MEMORY, "        dont_use : true;\n", "        dont_touch : true;\n"):
        assert old in text
        text = text.replace(old, "", 1)
    text = text.replace(GROUND, GROUND + "".join(
        f"        pg_pin (\"{name}\") {{\n            voltage_name : \"{name}\";\n            pg_type : {kind};\n        }}\n"
        for name, kind in (("VPB", "nwell"), ("VNB", "pwell"))), 1)
    path = tmp_path / "plain.lib"
    path.write_text(text)
    with pytest.raises(SampleError, match="memory_read or memory_write without a memory group"):
        sample.read_committed(path)


# substitution

def scaled(timing: Timing, factor: float) -> Timing:
    tables = {}
    for name, each in timing.tables.items():
        values = ([[value * factor for value in row] for row in each.values] if each.index_2
                  else [value * factor for value in each.values])
        tables[name] = dataclasses.replace(each, values=values)
    return dataclasses.replace(timing, tables=tables)


def rebuilt(cell: str, group_name: str, pin: str, related: str | None, found, mode: str = "grid") -> Rebuilt:
    full_name = cell if cell == MACRO else f"sky130_fd_sc_hd__{cell}"
    return Rebuilt(Entry("hd", cell, group_name, pin, related, mode), full_name, found)


def test_replaced_group_carries_the_new_values(committed, tmp_path):
    old = group(committed, FLOP, "D", "CLK", "setup_rising")
    cells = sample.substitute(committed, [rebuilt("dfxtp_1", "setup_rising", "D", "CLK", [scaled(old, 1.02)])])
    out = tmp_path / "built.lib"
    liberty.write_library(out, committed.name, committed.header, cells, command="make sample")
    built = sample.read_committed(out)
    new = group(built, FLOP, "D", "CLK", "setup_rising").tables["fall_constraint"]
    assert new.values[2][3] == pytest.approx(1.02 * old.tables["fall_constraint"].values[2][3], rel=1e-5)
    assert group(built, FLOP, "D", "CLK", "hold_rising") == group(committed, FLOP, "D", "CLK", "hold_rising")
    assert sample.find_cell(built.cells, MUX, "test") == sample.find_cell(committed.cells, MUX, "test")
    # the committed cells stay as they were
    assert group(committed, FLOP, "D", "CLK", "setup_rising") is old
    assert old.tables["fall_constraint"].values[2][3] == pytest.approx(0.194209 * NS)


def combinational_groups(committed, related: str) -> list[Timing]:
    mux = sample.find_cell(committed.cells, MUX, "test")
    return sample.committed_part(mux, Entry("hd", "mux2_1", "combinational", "X", related, "refined"))


def test_replaced_combinational_groups_of_every_state(committed):
    old = combinational_groups(committed, "A1")
    assert [timing.when for timing in old] == ["!A0&S", "A0&S", None]
    new = [scaled(timing, factor) for timing, factor in zip(old, (1.01, 1.02, 1.03))]
    cells = sample.substitute(committed, [rebuilt("mux2_1", "combinational", "X", "A1", new, "refined")])
    timings = sample.find_cell(cells, MUX, "test").pin("X").timing
    assert timings[3:6] == new
    assert timings[:3] == combinational_groups(committed, "A0")
    assert timings[6:] == combinational_groups(committed, "S")


@pytest.mark.parametrize("change, message", [
    (lambda groups: groups[:2], r"rebuilt groups with when \['!A0&S', 'A0&S'\], not \['!A0&S', 'A0&S', None\]"),
    (lambda groups: groups[::-1], "rebuilt groups with when"),
    (lambda groups: [groups[0], dataclasses.replace(groups[1], when="A0&!S"), groups[2]], "rebuilt groups with when"),
    (lambda groups: [groups[0], groups[1], dataclasses.replace(groups[2], timing_sense="negative_unate")],
     "X A1 refined: timing_sense is 'negative_unate', not 'positive_unate'"),
])
def test_rebuilt_combinational_groups_must_be_the_committed_ones(committed, change, message):
    groups = change(copy.deepcopy(combinational_groups(committed, "A1")))
    with pytest.raises(SampleError, match=message):
        sample.substitute(committed, [rebuilt("mux2_1", "combinational", "X", "A1", groups, "refined")])


def test_rebuilt_combinational_group_of_a_state_on_another_grid(committed):
    groups = copy.deepcopy(combinational_groups(committed, "S"))
    groups[1].tables["cell_fall"].index_1[3] *= 1.01
    with pytest.raises(SampleError, match="X S refined when A0&!A1 cell_fall: index_1 .* differs"):
        sample.substitute(committed, [rebuilt("mux2_1", "combinational", "X", "S", groups, "refined")])


def test_replaced_capacitance(committed):
    old = sample.find_cell(committed.cells, FLOP, "test").pin("D")
    new = dataclasses.replace(old, capacitance=2 * PF * 1e-3, rise_capacitance=2.1e-15, fall_capacitance=1.9e-15,
                              timing=[])
    cells = sample.substitute(committed, [rebuilt("dfxtp_1", "capacitance", "D", None, new, "refined")])
    pin = sample.find_cell(cells, FLOP, "test").pin("D")
    assert (pin.capacitance, pin.rise_capacitance, pin.fall_capacitance) == (2e-15, 2.1e-15, 1.9e-15)
    assert pin.timing == old.timing


def test_capacitance_of_another_pin_or_as_groups_fails(committed):
    other = sample.find_cell(committed.cells, FLOP, "test").pin("CLK")
    with pytest.raises(SampleError, match="must come as pin D"):
        sample.substitute(committed, [rebuilt("dfxtp_1", "capacitance", "D", None, other, "refined")])
    hold = group(committed, FLOP, "D", "CLK", "hold_rising")
    with pytest.raises(SampleError, match="must come as pin D"):
        sample.substitute(committed, [rebuilt("dfxtp_1", "capacitance", "D", None, [hold], "refined")])
    pin = sample.find_cell(committed.cells, FLOP, "test").pin("D")
    with pytest.raises(SampleError, match="must come as a list of groups"):
        sample.substitute(committed, [rebuilt("dfxtp_1", "hold_rising", "D", "CLK", pin)])


def test_pin_without_capacitance_fails(committed):
    entry = Entry("hd", "dfxtp_1", "capacitance", "Q", None, "refined")
    with pytest.raises(SampleError, match="pin Q of the committed cell sky130_fd_sc_hd__dfxtp_1 has no capacitance"):
        sample.committed_part(sample.find_cell(committed.cells, FLOP, "test"), entry)


def test_group_missing_from_the_library_fails(committed):
    library = fresh(committed)
    pin = sample.find_cell(library.cells, FLOP, "test").pin("D")
    hold = group(library, FLOP, "D", "CLK", "hold_rising")
    pin.timing = [timing for timing in pin.timing if timing is not hold]
    with pytest.raises(SampleError, match="holds no hold_rising group of pin D related to CLK"):
        sample.substitute(library, [rebuilt("dfxtp_1", "hold_rising", "D", "CLK", [hold])])


def test_cell_or_pin_missing_from_the_library_fails(committed):
    library = fresh(committed)
    library.cells = [cell for cell in library.cells if cell.name != MUX]
    found = combinational_groups(committed, "S")
    with pytest.raises(SampleError, match="holds 0 cells named sky130_fd_sc_hd__mux2_1"):
        sample.substitute(library, [rebuilt("mux2_1", "combinational", "X", "S", found, "refined")])
    with pytest.raises(SampleError, match="holds 0 pins named Y"):
        sample.substitute(committed, [rebuilt("mux2_1", "combinational", "Y", "S", found, "refined")])


def test_grid_rebuild_of_several_committed_groups_fails(committed):
    entry = Entry("hd", "mux2_1", "combinational", "X", "S", "grid")
    with pytest.raises(SampleError, match="holds 3 such groups, and this rebuild takes one"):
        sample.single(combinational_groups(committed, "S"), entry)


@pytest.mark.parametrize("axis, shift, fails", [
    ("index_1", 1e-7 * NS, True),         # one written digit
    ("index_1", -1e-7 * NS, True),
    ("index_2", 1e-7 * NS, True),
    ("index_1", 1e-6 * 1e-7 * NS, False),  # below what the file can show
])
def test_rebuilt_grid_must_be_the_committed_grid(committed, axis, shift, fails):
    old = group(committed, FLOP, "D", "CLK", "setup_rising")
    new = copy.deepcopy(old)
    index = getattr(new.tables["rise_constraint"], axis)
    index[4] += shift
    item = rebuilt("dfxtp_1", "setup_rising", "D", "CLK", [new])
    if fails:
        with pytest.raises(SampleError, match=f"rise_constraint: {axis} .* differs from the committed"):
            sample.substitute(committed, [item])
    else:
        sample.substitute(committed, [item])


def test_rebuilt_grid_of_a_load_axis(committed):
    new = copy.deepcopy(group(committed, FLOP, "Q", "CLK", "rising_edge"))
    new.tables["cell_fall"].index_2[0] += 1e-7 * PF
    with pytest.raises(SampleError, match="cell_fall: index_2 .* differs from the committed"):
        sample.substitute(committed, [rebuilt("dfxtp_1", "rising_edge", "Q", "CLK", [new])])


def test_rebuilt_group_with_other_tables_or_attributes_fails(committed):
    old = group(committed, FLOP, "Q", "CLK", "rising_edge")
    fewer = dataclasses.replace(old, tables={name: old.tables[name] for name in ("cell_rise", "rise_transition")})
    with pytest.raises(SampleError, match="tables .* not .* as committed"):
        sample.substitute(committed, [rebuilt("dfxtp_1", "rising_edge", "Q", "CLK", [fewer])])
    sense = dataclasses.replace(old, timing_sense="positive_unate")
    with pytest.raises(SampleError, match="timing_sense is 'positive_unate', not 'non_unate'"):
        sample.substitute(committed, [rebuilt("dfxtp_1", "rising_edge", "Q", "CLK", [sense])])


def test_group_rebuilt_twice_fails(committed):
    hold = group(committed, FLOP, "D", "CLK", "hold_rising")
    with pytest.raises(SampleError, match="rebuilt twice"):
        sample.substitute(committed, [rebuilt("dfxtp_1", "hold_rising", "D", "CLK", [hold])] * 2)


def test_committed_grid_shared_by_every_table(committed):
    old = copy.deepcopy(group(committed, FLOP, "D", "CLK", "setup_rising"))
    assert sample.committed_grid(old, "test")[0] == old.tables["rise_constraint"].index_1
    old.tables["fall_constraint"].index_2[1] *= 1.1
    with pytest.raises(SampleError, match="lie on 2 grids"):
        sample.committed_grid(old, "test")


def test_replaced_macro_group_keeps_the_memory(committed_macro, tmp_path, macro_library):
    old = group(committed_macro, MACRO, "DOUT[0]", "CLK", "rising_edge")
    cells = sample.substitute(committed_macro, [rebuilt(MACRO, "rising_edge", "DOUT[0]", "CLK", [scaled(old, 1.01)])])
    out = tmp_path / macro_library.name
    liberty.write_library(out, committed_macro.name, committed_macro.header, cells, "make lib",
                          memories=committed_macro.memories)
    built = sample.read_committed(out)
    assert built.memories == committed_macro.memories
    new = group(built, MACRO, "DOUT[0]", "CLK", "rising_edge").tables["cell_rise"]
    assert new.values[6][6] == pytest.approx(1.01 * old.tables["cell_rise"].values[6][6], rel=1e-6)

    # only the values of the rising_edge group differ from the committed file
    written, original = out.read_text().splitlines(), macro_library.read_text().splitlines()
    assert len(written) == len(original)
    changed = [number for number, (line, before) in enumerate(zip(written, original)) if line != before]
    start = next(number for number, line in enumerate(written) if "timing_type : rising_edge;" in line)
    end = next(number for number, line in enumerate(written) if "timing_type : three_state_enable;" in line)
    assert changed and all(start < number < end and "\"" in written[number] for number in changed)
    assert not any("index_" in written[number] for number in changed)


# largest change

def one_table(values: list[float]) -> Timing:
    index = [0.01 * NS * (i + 1) for i in range(len(values))]
    return Timing("CLK", "min_pulse_width", {"rise_constraint": Table(index, [], values, "related_pin_transition", "")})


@pytest.mark.parametrize("order", [1, -1])
def test_largest_change_picks_the_largest_in_either_order(order):
    committed = [100 * PS, 200 * PS, 10 * PS][::order]
    rebuilt = [100.4 * PS, 201 * PS, 10.3 * PS][::order]
    change = sample.largest_change([one_table(committed)], [one_table(rebuilt)])
    assert change.time == pytest.approx(1 * PS)
    assert change.relative == pytest.approx(0.03)
    assert change.capacitance is None
    assert change.text == "1.000 ps, 3.000%"


@pytest.mark.parametrize("order", [1, -1])
def test_largest_change_over_several_groups_in_either_order(order):
    committed = [one_table([100 * PS, 200 * PS]), one_table([50 * PS])][::order]
    rebuilt = [one_table([100.5 * PS, 200 * PS]), one_table([52 * PS])][::order]
    change = sample.largest_change(committed, rebuilt)
    assert change.time == pytest.approx(2 * PS)
    assert change.relative == pytest.approx(0.04)


def test_largest_change_of_a_different_count_of_groups():
    with pytest.raises(SampleError, match="1 rebuilt groups against 2 committed"):
        sample.largest_change([one_table([1 * PS])] * 2, [one_table([1 * PS])])
    with pytest.raises(SampleError, match="1 values against 2 committed"):
        sample.largest_change([one_table([1 * PS, 2 * PS])], [one_table([1 * PS])])


def test_largest_change_of_a_capacitance():
    old = Pin("D", "input", 1.0e-15, 1.1e-15, 0.9e-15)
    new = Pin("D", "input", 1.01e-15, 1.1e-15, 0.95e-15)
    change = sample.largest_change(old, new)
    assert change.capacitance == pytest.approx(0.05e-15) and change.time is None
    assert change.relative == pytest.approx(0.05 / 0.9)


def test_largest_change_from_zero():
    assert sample.largest_change([one_table([0.0])], [one_table([0.0])]).relative == 0.0
    assert math.isinf(sample.largest_change([one_table([0.0])], [one_table([1 * PS])]).relative)


def test_largest_change_of_a_missing_table():
    old = one_table([1 * PS])
    new = dataclasses.replace(old, tables={})
    with pytest.raises(SampleError, match="no rebuilt rise_constraint"):
        sample.largest_change([old], [new])
    with pytest.raises(SampleError, match="no figure to compare"):
        sample.largest_change([], [])


def test_largest_change_of_a_missing_capacitance():
    old = Pin("D", "input", 1.0e-15, 1.1e-15, 0.9e-15)
    with pytest.raises(SampleError, match="pin D: no rebuilt fall_capacitance"):
        sample.largest_change(old, dataclasses.replace(old, fall_capacitance=None))


# rebuilds without ngspice

class FakeKit:
    def full_name(self, cell: str) -> str:
        return cell if cell.startswith("sky130_fd_sc_hd__") else f"sky130_fd_sc_hd__{cell}"

    def table_index(self, corner: str, cell: str, pin: str):
        return [0.01, 0.05, 0.15, 0.5], [0.0005, 0.002, 0.005, 0.009, 0.02]


def bench() -> sample.Bench:
    thresholds = {}
    for edge in arcs.EDGES:
        thresholds.update({f"input_threshold_pct_{edge}": 50.0, f"output_threshold_pct_{edge}": 50.0,
                           f"slew_lower_threshold_pct_{edge}": 20.0, f"slew_upper_threshold_pct_{edge}": 80.0})
    header = {"slew_derate_from_library": 1.0, "time_unit": "1ns", "capacitive_load_unit": (1.0, "pf"),
              **thresholds}
    return sample.Bench(Corner(kit=FakeKit(), liberty=header), arcs.CELLS["dfxtp_1"])


def period_phases(spec: dict) -> tuple[float, float]:
    """High and low phase of the clock cycle that a period run or a pulse after a set phase tests."""
    times = [float(word) for word in spec["clock_pwl"].split()[::2]]
    levels = [float(word) for word in spec["clock_pwl"].split()[1::2]]
    # 50% points of the clock's edges, from the PWL corners
    edges = [t0 + (0.9 - v0) / (v1 - v0) * (t1 - t0) for (t0, v0), (t1, v1)
             in zip(zip(times, levels), zip(times[1:], levels[1:])) if (v0 - 0.9) * (v1 - 0.9) < 0]
    if spec["test"] == "pulse_high":
        return edges[3] - edges[2], edges[2] - edges[1]
    return edges[3] - edges[2], edges[4] - edges[3]


@pytest.fixture
def boundaries(monkeypatch):
    """A fake capture that passes at and above a boundary per (test, edge, clock slew, data slew).

    A period run passes where its high phases reach the boundary of period_high and its low phase that
    of period_low.
    """
    runs = []
    limits = {}

    def passes(spec: dict) -> bool:
        key = (spec["edge"], spec["clock_slew"], spec["data_slew"])
        if spec["test"] == "period":
            high, low = period_phases(spec)
            return high >= limits[("period_high", *key)] - 1e-15 and low >= limits[("period_low", *key)] - 1e-15
        return spec["value"] >= limits[(spec["test"], *key)]

    def capture(self, name, specs):
        runs.extend(specs)
        return [passes(spec) for spec in specs]

    def references_for(self, slews, load):
        for slew in slews:
            self.references[(slew, load)] = Reference(150 * PS, 140 * PS, 30 * PS, 20 * PS)

    monkeypatch.setattr(Register, "capture", capture)
    monkeypatch.setattr(Register, "references_for", references_for)
    limits["runs"] = runs
    return limits


def small_constraint(values_rise, values_fall) -> Timing:
    clock, data = [0.01 * NS, 0.5 * NS], [0.05 * NS, 1.5 * NS]
    names = ("related_pin_transition", "constrained_pin_transition")
    return Timing("CLK", "setup_rising", {"rise_constraint": Table(clock, data, values_rise, *names),
                                          "fall_constraint": Table(clock, data, values_fall, *names)})


def test_constraint_rebuild_starts_from_the_committed_value(boundaries):
    rise = [[31.7 * PS, 45.3 * PS], [8.3 * PS, -12.1 * PS]]
    fall = [[80.4 * PS, 544.8 * PS], [13.4 * PS, 479.2 * PS]]
    committed = small_constraint(rise, fall)
    clock, data = committed.tables["rise_constraint"].index_1, committed.tables["rise_constraint"].index_2
    # each boundary lies just below its committed value, as the passing end of a bisection does
    for name, values in (("rise", rise), ("fall", fall)):
        for i, c in enumerate(clock):
            for j, d in enumerate(data):
                boundaries[("setup", name, c, d)] = values[i][j] - 0.2 * PS
    rebuilt = sample.rebuild_constraint(bench(), Entry("hd", "dfxtp_1", "setup_rising", "D", "CLK", "grid"),
                                         [committed])[0]
    runs = boundaries["runs"]
    # the lever: the committed value and 1 ps below it, twice the resolution, then one or two halvings, as the
    # first halving leaves a bracket of the resolution itself, which rounding puts on either side of it
    assert 8 * 3 <= len(runs) <= 8 * 4
    first = [run for run in runs if (run["edge"], run["clock_slew"], run["data_slew"]) == ("rise", c, d)][:2]
    assert sorted(run["value"] for run in first) == pytest.approx([rise[1][1] - 1.0 * PS, rise[1][1]])
    for name, values in (("rise", rise), ("fall", fall)):
        table = rebuilt.tables[f"{name}_constraint"]
        assert table.index_1 == clock and table.index_2 == data
        for i in range(2):
            for j in range(2):
                passing, failing = table.brackets[i][j]
                assert passing == table.values[i][j]
                assert failing < values[i][j] - 0.2 * PS <= passing <= failing + 0.5 * PS * (1 + 1e-9)
                assert abs(passing - values[i][j]) < 0.5 * PS
    assert table.added_1 == [] and table.added_2 == [] and table.probes["probes"] == 0
    assert (rebuilt.related_pin, rebuilt.timing_type) == ("CLK", "setup_rising")


def test_constraint_rebuild_far_from_the_committed_value_still_brackets(boundaries):
    committed = small_constraint([[-20 * PS, -30 * PS], [-10 * PS, 0.0]], [[-50 * PS, -300 * PS], [10 * PS, -280 * PS]])
    for key_edge, table_name in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
        for i, c in enumerate(committed.tables[table_name].index_1):
            for j, d in enumerate(committed.tables[table_name].index_2):
                boundaries[("hold", key_edge, c, d)] = committed.tables[table_name].values[i][j] + 20 * PS
    committed = dataclasses.replace(committed, timing_type="hold_rising")
    rebuilt = sample.rebuild_constraint(bench(), Entry("hd", "dfxtp_1", "hold_rising", "D", "CLK", "grid"),
                                         [committed])[0]
    assert rebuilt.tables["rise_constraint"].values[0][0] == pytest.approx(0.0, abs=0.5 * PS)
    assert rebuilt.tables["fall_constraint"].values[1][1] == pytest.approx(-260 * PS, abs=0.5 * PS)
    assert len(boundaries["runs"]) > 8 * 6


def test_pulse_rebuild_takes_the_larger_edge_in_either_order(boundaries):
    slews = [0.01 * NS, 0.05 * NS, 0.5 * NS]
    names = ("related_pin_transition", "")
    # at 0.5 ns the clock's full ramp (833.3 ps) is written, above either functional width
    ramp = 0.5 * NS / 0.6
    high, low = [97.2 * PS, 98.1 * PS, ramp], [125.5 * PS, 130.9 * PS, ramp]
    functional_high, functional_low = [97.2 * PS, 98.1 * PS, 175.8 * PS], [125.5 * PS, 130.9 * PS, 348.6 * PS]
    committed = Timing("CLK", "min_pulse_width", {"rise_constraint": Table(slews, [], high, *names),
                                                  "fall_constraint": Table(slews, [], low, *names)})
    setting = arcs.SETTING_SLEW
    for i, slew in enumerate(slews):
        # the edge that sets the width is the rising one at the first slew and the falling one at the others
        wide, narrow = ("rise", "fall") if i == 0 else ("fall", "rise")
        boundaries[("pulse_high", wide, slew, setting)] = functional_high[i] - 0.1 * PS
        boundaries[("pulse_high", narrow, slew, setting)] = functional_high[i] - 30 * PS
        boundaries[("pulse_low", wide, slew, setting)] = functional_low[i] - 0.1 * PS
        boundaries[("pulse_low", narrow, slew, setting)] = functional_low[i] - 30 * PS
        # inside a period either width needs less than alone
        for edge in arcs.EDGES:
            boundaries[("period_high", edge, slew, setting)] = functional_high[i] - 5 * PS
            boundaries[("period_low", edge, slew, setting)] = functional_low[i] - 5 * PS
    rebuilt = sample.rebuild_pulse_width(bench(), Entry("hd", "dfxtp_1", "min_pulse_width", "CLK", "CLK", "grid"),
                                          [committed])[0]
    for name, values, functional in (("rise_constraint", high, functional_high),
                                     ("fall_constraint", low, functional_low)):
        table = rebuilt.tables[name]
        assert table.index_1 == slews and table.index_2 == [] and table.ramp_set == [False, False, True]
        for value, found, written, (passing, failing) in zip(values, functional, table.values, table.brackets):
            bound = max(0.05 * found, 2 * PS)
            assert failing < found - 0.1 * PS <= passing
            assert abs(passing - found) < bound / 10
        assert table.values[:2] == [pair[0] for pair in table.brackets[:2]]
        assert table.values[2] == pytest.approx(ramp)

    # the lever: each search starts at the committed width and twice its resolution below it
    first = [run for run in boundaries["runs"] if run["clock_slew"] == slews[0] and run["test"] == "pulse_low"][:4]
    assert sorted(round(run["value"] / PS, 6) for run in first) == [round(low[0] / PS - 2 * 0.6275, 6)] * 2 + [
        round(low[0] / PS, 6)] * 2


@pytest.mark.parametrize("inside_high, inside_low", [(1 * PS, -5 * PS), (-5 * PS, 1 * PS)])
def test_pulse_rebuild_takes_the_width_inside_a_period_where_larger(boundaries, inside_high, inside_low):
    # at 0.01 ns one width needs 1 ps more inside a period than alone, and the other 5 ps less
    slews = [0.01 * NS, 0.05 * NS]
    names = ("related_pin_transition", "")
    alone_high, alone_low = [97.2 * PS, 98.1 * PS], [125.5 * PS, 130.9 * PS]
    high = [alone_high[0] + max(inside_high, 0.0), alone_high[1]]
    low = [alone_low[0] + max(inside_low, 0.0), alone_low[1]]
    committed = Timing("CLK", "min_pulse_width", {"rise_constraint": Table(slews, [], high, *names),
                                                  "fall_constraint": Table(slews, [], low, *names)})
    setting = arcs.SETTING_SLEW
    for i, slew in enumerate(slews):
        extra_high, extra_low = (inside_high, inside_low) if i == 0 else (-5 * PS, -5 * PS)
        for edge in arcs.EDGES:
            boundaries[("pulse_high", edge, slew, setting)] = alone_high[i]
            boundaries[("pulse_low", edge, slew, setting)] = alone_low[i]
            boundaries[("period_high", edge, slew, setting)] = alone_high[i] + extra_high
            boundaries[("period_low", edge, slew, setting)] = alone_low[i] + extra_low
    rebuilt = sample.rebuild_pulse_width(bench(), Entry("hd", "dfxtp_1", "min_pulse_width", "CLK", "CLK", "grid"),
                                          [committed])[0]
    for name, values in (("rise_constraint", high), ("fall_constraint", low)):
        table = rebuilt.tables[name]
        assert table.ramp_set == [False, False]
        for value, written, (passing, failing) in zip(values, table.values, table.brackets):
            assert failing < value <= passing == written
            assert passing - value < max(0.05 * value, 2 * PS) / 10


def period_group(values: list[float], slews: list[float]) -> Timing:
    names = ("related_pin_transition", "")
    return Timing("CLK", "minimum_period", {name: Table(slews, [], list(values), *names)
                                             for name in ("rise_constraint", "fall_constraint")})


def clocked_bench(high: list[float], low: list[float], slews: list[float]) -> sample.Bench:
    names = ("related_pin_transition", "")
    widths = Timing("CLK", "min_pulse_width", {"rise_constraint": Table(slews, [], high, *names),
                                                "fall_constraint": Table(slews, [], low, *names)})
    each = bench()
    each.cell = Cell("sky130_fd_sc_hd__dfxtp_1", 20.0, [Pin("CLK", "input", 1.8e-15, clock=True, timing=[widths])])
    return each


@pytest.fixture
def period_runs(monkeypatch):
    """A fake capture of period runs: a clock works where its high phase, low phase and period reach
    needs[clock slew]."""
    runs = []
    needs = {}

    def capture(self, name, specs):
        runs.extend(specs)
        outcomes = []
        for spec in specs:
            high, low = period_phases(spec)
            need_high, need_low, need_period = needs[spec["clock_slew"]]
            outcomes.append(high >= need_high - 1e-15 and low >= need_low - 1e-15 and high + low >= need_period - 1e-15)
        return outcomes

    def references_for(self, slews, load):
        for slew in slews:
            self.references[(slew, load)] = Reference(150 * PS, 140 * PS, 30 * PS, 20 * PS)

    monkeypatch.setattr(Register, "capture", capture)
    monkeypatch.setattr(Register, "references_for", references_for)
    needs["runs"] = runs
    return needs


def test_period_rebuild_on_the_committed_slews(period_runs):
    slews = [0.01 * NS, 0.05 * NS]
    high, low = [97.2 * PS, 98.1 * PS], [125.5 * PS, 130.9 * PS]
    written = list(zip(high, low))
    # the first slew works at the sum of the written widths, and the second needs 30 ps more
    period_runs[slews[0]] = (*written[0], sum(written[0]))
    period_runs[slews[1]] = (*written[1], sum(written[1]) + 30 * PS)
    committed = period_group([sum(written[0]), sum(written[1]) + 30 * PS], slews)
    rebuilt, = sample.rebuild_period(clocked_bench(high, low, slews),
                                     Entry("hd", "dfxtp_1", "minimum_period", "CLK", "CLK", "grid"), [committed])
    rise, fall = rebuilt.tables["rise_constraint"], rebuilt.tables["fall_constraint"]
    assert rise.values == fall.values and rise.index_1 == slews
    assert rise.values[0] == pytest.approx(sum(written[0])) and rise.ramp_set == [True, False]
    assert rise.brackets[0] == [rise.values[0], None]
    assert rise.splits == ["high_at_minimum"] * 2
    passing, failing = rise.brackets[1]
    assert failing < sum(written[1]) + 30 * PS <= passing == rise.values[1]

    # the lever: the searches at the second slew start at the committed period and twice its resolution below
    searched = [run["value"] for run in period_runs["runs"]
                if run["clock_slew"] == slews[1] and run["test"] == "period"][2:8]
    resolution = arcs.resolution("period")(committed.tables["rise_constraint"].values[1])
    assert sorted(set(round(value / PS, 6) for value in searched)) == [
        round((committed.tables["rise_constraint"].values[1] - 2 * resolution) / PS, 6),
        round(committed.tables["rise_constraint"].values[1] / PS, 6)]


def test_period_rebuild_needs_the_cell_widths(period_runs):
    committed = period_group([240 * PS, 250 * PS], [0.01 * NS, 0.05 * NS])
    entry = Entry("hd", "dfxtp_1", "minimum_period", "CLK", "CLK", "grid")
    with pytest.raises(SampleError, match="the period needs the cell's pulse widths"):
        sample.rebuild_period(bench(), entry, [committed])
    lone = clocked_bench([97.2 * PS], [125.5 * PS], [0.01 * NS])
    with pytest.raises(SampleError, match="not a high and a low table by slew"):
        sample.rebuild_period(lone, entry, [committed])


def test_lever_moves_toward_failing_by_twice_the_resolution():
    guess, spread = sample.lever(31.7 * PS, 0.5 * PS)
    assert (guess - spread, guess + spread) == pytest.approx((30.7 * PS, 31.7 * PS))
    guesses, spreads = sample.levered([{"rise_constraint": 125.5 * PS, "fall_constraint": 30 * PS}], "pulse_low")
    assert guesses[0] == pytest.approx({"rise_constraint": 124.8725 * PS, "fall_constraint": 29.8 * PS})
    assert sorted(spreads.values()) == pytest.approx([0.2 * PS, 0.6275 * PS])
    for bad in (math.nan, math.inf):
        with pytest.raises(SampleError, match="needs a positive resolution"):
            sample.lever(bad, 0.5 * PS)
    with pytest.raises(SampleError, match="needs a positive resolution"):
        sample.lever(31.7 * PS, 0.0)


def test_pulse_spread_is_the_pulse_bound():
    assert sample.pulse_spread(20 * PS) == pytest.approx(2 * PS)
    assert sample.pulse_spread(100 * PS) == pytest.approx(5 * PS)
    assert sample.pulse_spread(600 * PS) == pytest.approx(30 * PS)


def test_clock_to_output_rebuild_measures_the_committed_grid_only(committed, monkeypatch):
    calls = []

    def clock_to_output(self, name, points):
        calls.append(list(points))
        return [{"cell_rise": 100 * PS + slew, "cell_fall": 90 * PS + slew, "rise_transition": 20 * PS + load * 1e3,
                 "fall_transition": 10 * PS + load * 1e3, "rise_reference": 0.0, "fall_reference": 0.0}
                for slew, load in points]

    monkeypatch.setattr(Register, "clock_to_output", clock_to_output)
    old = group(committed, FLOP, "Q", "CLK", "rising_edge")
    entry = Entry("hd", "dfxtp_1", "rising_edge", "Q", "CLK", "grid")
    (new,) = sample.rebuild_clock_to_output(bench(), entry, [old])
    grid = [(a, b) for a in old.tables["cell_rise"].index_1 for b in old.tables["cell_rise"].index_2]
    assert calls == [grid]
    assert sorted(new.tables) == sorted(old.tables)
    assert new.tables["cell_fall"].values[6][0] == pytest.approx(90 * PS + 1.5 * NS)
    assert new.timing_sense == "non_unate"
    sample.substitute(committed, [rebuilt("dfxtp_1", "rising_edge", "Q", "CLK", [new])])


@pytest.mark.parametrize("order", [1, -1])
def test_capacitance_rebuild_takes_the_largest_state(monkeypatch, order):
    found = [{"slew": 0.5 * NS, "state": {"CLK": 0}, "rise": 1.2e-15, "fall": 0.9e-15},
             {"slew": 0.5 * NS, "state": {"CLK": 1}, "rise": 1.0e-15, "fall": 1.1e-15}][::order]
    asked = []

    def pin_capacitance(corner, cell, pin, sides, outputs, load, slews, states=None, name=None):
        asked.append((cell, pin, sides, outputs, load, slews))
        return found

    monkeypatch.setattr(arcs, "pin_capacitance", pin_capacitance)
    old = Pin("D", "input", 1.0e-15, 1.0e-15, 1.0e-15, max_transition=1.5 * NS)
    new = sample.refine_capacitance(bench(), Entry("hd", "dfxtp_1", "capacitance", "D", None, "refined"), old)
    assert (new.rise_capacitance, new.fall_capacitance) == (1.2e-15, 1.1e-15)
    assert new.capacitance == pytest.approx(1.15e-15)
    assert new.max_transition == 1.5 * NS
    assert asked == [(FLOP, "D", ["CLK"], ["Q"], 0.0005 * PF, [0.5 * NS])]


# rebuilds as make lib measures

KIT_SLEWS = [0.01 * NS, 0.05 * NS, 0.15 * NS, 0.5 * NS]
KIT_LOADS = [0.0005 * PF, 0.002 * PF, 0.005 * PF, 0.009 * PF, 0.02 * PF]


def bench_of(cell: str) -> sample.Bench:
    return dataclasses.replace(bench(), spec=arcs.CELLS[cell])


@pytest.mark.parametrize("cell, related, inputs, fixed", [
    ("mux2_1", "S", ["A0", "A1", "S"], None),
    ("ebufn_2", "A", ["A"], {"TE_B": 0}),
])
def test_refined_combinational_is_the_arc_of_make_lib(monkeypatch, cell, related, inputs, fixed):
    asked = []
    groups = [Timing(related, "combinational", {}, "positive_unate", when) for when in ("A0", None)]

    def combinational_arc(corner, full_name, pin, output, function, given, slews, loads, rounds=3, fixed=None):
        asked.append((full_name, pin, output, function, given, slews, loads, rounds, fixed))
        return arcs.ArcResult(groups, None, [])

    monkeypatch.setattr(arcs, "combinational_arc", combinational_arc)
    spec = arcs.CELLS[cell]
    output = next(iter(spec.outputs))
    entry = Entry("hd", cell, "combinational", output, related, "refined")
    assert sample.refine_combinational(bench_of(cell), entry, []) is groups
    assert asked == [(f"sky130_fd_sc_hd__{cell}", related, output, spec.outputs[output], inputs,
                      pytest.approx(KIT_SLEWS), pytest.approx(KIT_LOADS), 3, fixed)]


def test_refined_kinds_call_the_tables_of_make_lib(monkeypatch):
    asked = {}
    made = Timing("CLK", "made", {})

    def recorder(name, result):
        def record(*args, **kwargs):
            asked[name] = args
            return result
        return record

    monkeypatch.setattr(arcs, "clock_to_output_table", recorder("clock", (made, None)))
    monkeypatch.setattr(arcs, "constraint_table", recorder("constraint", (made, None)))
    monkeypatch.setattr(arcs, "pulse_width_table", recorder("pulse", (made, None)))
    monkeypatch.setattr(arcs, "three_state_enable_table", recorder("enable", (made, None, 1.0)))
    monkeypatch.setattr(arcs, "three_state_disable_table", recorder("disable", (made, None)))
    flop, driver = bench_of("dfxtp_1"), bench_of("ebufn_2")
    load = KIT_LOADS[arcs.CONSTRAINT_LOAD_INDEX]

    assert sample.refine_clock_to_output(flop, Entry("hd", "dfxtp_1", "rising_edge", "Q", "CLK", "refined"), []) \
        == [made]
    assert asked["clock"][0] is flop.register()
    assert asked["clock"][1:] == (pytest.approx(KIT_SLEWS), pytest.approx(KIT_LOADS))
    assert sample.refine_constraint(flop, Entry("hd", "dfxtp_1", "hold_rising", "D", "CLK", "refined"), []) == [made]
    assert asked["constraint"][1:] == ("hold", arcs.CONSTRAINT_SLEWS, arcs.CONSTRAINT_SLEWS, pytest.approx(load))
    assert sample.refine_pulse_width(flop, Entry("hd", "dfxtp_1", "min_pulse_width", "CLK", "CLK", "refined"), []) \
        == [made]
    assert asked["pulse"][1:] == (arcs.CONSTRAINT_SLEWS, pytest.approx(load))
    for name, rebuild in (("enable", sample.refine_three_state_enable),
                          ("disable", sample.refine_three_state_disable)):
        entry = Entry("hd", "ebufn_2", f"three_state_{name}", "Z", "TE_B", "refined")
        assert rebuild(driver, entry, []) == [made]
        three_state = asked[name][0]
        assert (three_state.enable, three_state.data, three_state.output) == ("TE_B", "A", "Z")
        assert asked[name][1:] == (pytest.approx(KIT_SLEWS), pytest.approx(KIT_LOADS))


# the sample of one library

def test_rebuild_runs_each_entry_and_saves_it(committed, tmp_path, monkeypatch):
    old = group(committed, FLOP, "D", "CLK", "hold_rising")
    monkeypatch.setitem(sample.KINDS, "hold_rising",
                        sample.Kind(grid=lambda bench, entry, groups: [scaled(groups[0], 1.001)]))
    monkeypatch.setitem(sample.KINDS, "capacitance", sample.Kind(
        refined=lambda bench, entry, pin: dataclasses.replace(pin, rise_capacitance=1.02 * pin.rise_capacitance)))
    reported = []
    entries = [Entry("hd", "dfxtp_1", "hold_rising", "D", "CLK", "grid"),
               Entry("hd", "dfxtp_1", "capacitance", "D", None, "refined")]
    cells, outcomes = sample.rebuild(bench().corner, entries, committed, tmp_path, reported.append)
    assert reported == outcomes and len(outcomes) == 2
    assert outcomes[0].change.relative == pytest.approx(0.001)
    assert outcomes[1].change.relative == pytest.approx(0.02)
    new = group(sample.Committed("", {}, cells), FLOP, "D", "CLK", "hold_rising")
    assert new.tables["rise_constraint"].values[0][0] == pytest.approx(1.001 * old.tables["rise_constraint"].values[0][0])
    saved = json.loads((tmp_path / "dfxtp_1.hold_rising.D.CLK.json").read_text())
    assert [each["timing_type"] for each in saved] == ["hold_rising"]
    saved = json.loads((tmp_path / "dfxtp_1.capacitance.D.json").read_text())
    assert saved["rise_capacitance"] == pytest.approx(1.02 * 0.0010912 * PF)


def test_rebuild_stops_on_a_grid_that_differs(committed, tmp_path, monkeypatch):
    def shifted(bench, entry, groups):
        moved = copy.deepcopy(groups)
        for each in moved[0].tables.values():
            each.index_1[0] += 1 * PS
        return moved

    monkeypatch.setitem(sample.KINDS, "hold_rising", sample.Kind(grid=shifted))
    with pytest.raises(SampleError, match="index_1 .* differs from the committed"):
        sample.rebuild(bench().corner, [Entry("hd", "dfxtp_1", "hold_rising", "D", "CLK", "grid")], committed,
                       tmp_path)


def test_rebuild_of_an_unknown_cell_or_mode_stops_before_any_run(committed, tmp_path):
    with pytest.raises(SampleError, match="ugram has no description of cell nocell"):
        sample.rebuild(bench().corner, [Entry("hd", "nocell", "hold_rising", "D", "CLK", "grid")], committed,
                       tmp_path)
    with pytest.raises(SampleError, match="combinational of mux2_1 refined only"):
        sample.rebuild(bench().corner, [Entry("hd", "mux2_1", "combinational", "X", "S", "grid")], committed,
                       tmp_path)
    assert not list(tmp_path.iterdir())


def test_scales_of_a_header_without_units(committed):
    assert sample.scales(committed.header) == (NS, PF)
    header = dict(committed.header, time_unit="1fortnight")
    with pytest.raises(SampleError, match="usable units"):
        sample.scales(header)
    header = {key: value for key, value in committed.header.items() if key != "capacitive_load_unit"}
    with pytest.raises(SampleError, match="usable units"):
        sample.scales(header)


def test_three_state_bench_of_a_cell_without_enable():
    bench = sample.Bench(corner=None, spec=arcs.CELLS["mux2_1"])
    with pytest.raises(SampleError, match="not a three-state driver"):
        bench.three_state()


# the macro

def test_rebuild_of_the_macro():
    entry = Entry("hd", MACRO, "rising_edge", "DOUT[0]", "CLK", "grid")
    assert sample.rebuild_of(entry, None) is sample.rebuild_clock_to_dout
    for other, message in ((dataclasses.replace(entry, mode="refined"), "rising_edge of the macro .* grid only"),
                           (dataclasses.replace(entry, related="OE_B"), r"only on DOUT\[0\] related to CLK"),
                           (dataclasses.replace(entry, group="three_state_enable", related="OE_B"),
                            "rebuilds no three_state_enable group of the macro"),
                           (Entry("hd", MACRO, "capacitance", "CLK", None, "refined"),
                            "rebuilds no capacitance group of the macro")):
        with pytest.raises(SampleError, match=message):
            sample.rebuild_of(other, None)


def test_macro_rebuild_measures_the_committed_grid_on_one_deck(committed_macro, macro_library, tmp_path,
                                                              monkeypatch):
    decks, calls = [], []

    def write_deck(kit, path, variant="hd", loads=True):
        decks.append((path, variant))
        return path

    def clock_to_dout(corner, deck, points, step_scale=1.0, variant="hd"):
        calls.append((deck, list(points), step_scale, variant))
        # test inputs, 1% above the committed test inputs
        old = group(committed_macro, MACRO, "DOUT[0]", "CLK", "rising_edge").tables
        rows = {slew: i for i, slew in enumerate(old["cell_rise"].index_1)}
        columns = {load: j for j, load in enumerate(old["cell_rise"].index_2)}
        return [{name: 1.01 * old[name].values[rows[slew]][columns[load]] for name in arcs.DELAY_TABLES}
                for slew, load in points]

    monkeypatch.setattr(sample.output_deck, "write_deck", write_deck)
    monkeypatch.setattr(sample.output_deck, "clock_to_dout", clock_to_dout)
    entry = Entry("hd", MACRO, "rising_edge", "DOUT[0]", "CLK", "grid")
    reported = []
    cells, outcomes = sample.rebuild(bench().corner, [entry], committed_macro, tmp_path, reported.append)

    old = group(committed_macro, MACRO, "DOUT[0]", "CLK", "rising_edge")
    grid = [(a, b) for a in old.tables["cell_rise"].index_1 for b in old.tables["cell_rise"].index_2]
    assert decks == [(tmp_path / "ugram_output_hd.sp", "hd")]
    assert calls == [(tmp_path / "ugram_output_hd.sp", grid, 1.0, "hd")]
    assert reported == outcomes and outcomes[0].change.relative == pytest.approx(0.01)
    assert outcomes[0].points == 0

    new = group(sample.Committed("", {}, cells), MACRO, "DOUT[0]", "CLK", "rising_edge")
    assert new.timing_sense == old.timing_sense
    assert new.tables["fall_transition"].values[3][5] == pytest.approx(1.01 * old.tables["fall_transition"].values[3][5])
    saved = json.loads((tmp_path / "ugram_sram16x1_hd.rising_edge.DOUT[0].CLK.json").read_text())
    assert [each["timing_type"] for each in saved] == ["rising_edge"]

    # the built library keeps the memory and every other group of the macro
    out = tmp_path / macro_library.name
    liberty.write_library(out, committed_macro.name, committed_macro.header, cells, "make sample",
                          memories=committed_macro.memories)
    built = sample.read_committed(out)
    assert built.memories == committed_macro.memories
    for pin, related, timing_type in (("DOUT[0]", "OE_B", "three_state_enable"), ("ADDR[2]", "CLK", "hold_rising"),
                                      ("CLK", "CLK", "minimum_period")):
        assert group(built, MACRO, pin, related, timing_type) == group(committed_macro, MACRO, pin, related,
                                                                       timing_type)


def test_macro_rebuild_of_a_failed_run_stops(committed_macro, tmp_path, monkeypatch):
    def clock_to_dout(corner, deck, points, step_scale=1.0, variant="hd"):
        raise ngspice.SimulationError("ugram_output_hd.clock_to_dout.0", 3, "timestep too small")

    monkeypatch.setattr(sample.output_deck, "write_deck", lambda kit, path, variant="hd", loads=True: path)
    monkeypatch.setattr(sample.output_deck, "clock_to_dout", clock_to_dout)
    entry = Entry("hd", MACRO, "rising_edge", "DOUT[0]", "CLK", "grid")
    with pytest.raises(ngspice.SimulationError, match="timestep too small"):
        sample.rebuild(bench().corner, [entry], committed_macro, tmp_path)
    assert not list(tmp_path.glob("*.json"))
