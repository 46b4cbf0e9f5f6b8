import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from ugram import cli, liberty, macro, macro_liberty, model, results
from ugram.kit import Kit
from ugram.liberty import LibertyError, Memory, read_library, read_table, write_library
from ugram.macro_liberty import MacroLibertyError
from ugram.results import Cell, Pin, Table, Timing

CASES = Path(__file__).parent / "cases"

from test_liberty import CONSTRAINT, header

ROOT = Path(__file__).resolve().parent.parent
NAME = "ugram_sram16x1_hd"
NS, PF, FF = 1e-9, 1e-12, 1e-15
CORNER = "tt_025C_1v80"
CONSTRAINT_SLEWS = [0.01 * NS, 0.05 * NS, 0.15 * NS, 0.5 * NS, 1.5 * NS]

# Every table value below is a test input made up from a formula, never a measured figure.
DELAY_BASE = {"rising_edge": 600e-12, "three_state_enable": 150e-12, "three_state_disable": 80e-12}
SLEW_STEP, LOAD_STEP = 20e-12, 300e-12
FALL_OFFSET = 10e-12


@pytest.fixture(scope="module")
def kit() -> Kit:
    return Kit.from_environment()


@pytest.fixture(scope="module")
def grid(kit: Kit) -> tuple[list[float], list[float]]:
    """The kit's slews and ebufn_2 Z loads in seconds and farads, the grid of the test DOUT tables."""
    slews, loads = kit.table_index(CORNER, "ebufn_2", "Z")
    return [slew * NS for slew in slews], [load * PF for load in loads]


def delay_value(kind: str, edge: str, slew: int, load: int) -> float:
    load_step = 0.0 if kind == "three_state_disable" else LOAD_STEP
    return DELAY_BASE[kind] + (FALL_OFFSET if edge == "fall" else 0.0) + slew * SLEW_STEP + load * load_step


def table(grid, kind: str, edge: str) -> Table:
    slews, loads = grid
    return Table(slews, loads, [[delay_value(kind, edge, i, j) for j in range(len(loads))] for i in range(len(slews))])


def transition(grid) -> Table:
    slews, loads = grid
    return Table(slews, loads, [[40e-12 + 30e-12 * i + 800e-12 * j for j in range(len(loads))]
                                for i in range(len(slews))])


def arc(grid, kind: str) -> dict[str, Table]:
    tables = {"cell_rise": table(grid, kind, "rise"), "cell_fall": table(grid, kind, "fall")}
    if kind == "three_state_disable":
        scalar = Table([0.0], [], [0.0])
        return {**tables, "rise_transition": scalar, "fall_transition": scalar}
    return {**tables, "rise_transition": transition(grid), "fall_transition": transition(grid)}


def constraint(base: float) -> Table:
    size = len(CONSTRAINT_SLEWS)
    return Table(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS,
                 [[base + 5e-12 * i - 3e-12 * j for j in range(size)] for i in range(size)], *CONSTRAINT)


def pulse(values: list[float]) -> Table:
    return Table(CONSTRAINT_SLEWS, [], values, "related_pin_transition")


def macro_cell(grid, constraints: bool = False, high: float = 3 * NS, low: float = 9 * NS,
               period: float = 12 * NS) -> Cell:
    """A results.Cell of the macro as the characterisation hands it over, bit by bit, with test inputs."""
    pins = [Pin("CLK", "input", 2.0 * FF, clock=True)]
    pins += [Pin(f"ADDR[{bit}]", "input", 1.7 * FF) for bit in range(4)]
    pins += [Pin("DIN[0]", "input", 1.75 * FF), Pin("WE", "input", 1.8 * FF), Pin("OE_B", "input", 2.4 * FF)]
    pins.append(Pin("DOUT[0]", "output", 2.6 * FF, three_state="OE_B", max_capacitance=grid[1][-1], timing=[
        Timing("CLK", "rising_edge", arc(grid, "rising_edge"), "non_unate"),
        Timing("OE_B", "three_state_enable", arc(grid, "three_state_enable"), "negative_unate"),
        Timing("OE_B", "three_state_disable", arc(grid, "three_state_disable"), "positive_unate"),
    ]))
    cell = Cell(NAME, 0.0, pins)
    if constraints:
        for pin in cell.pins:
            if pin.name in macro_liberty.CONSTRAINED:
                pin.timing = [
                    Timing("CLK", "setup_rising", {"rise_constraint": constraint(200e-12),
                                                   "fall_constraint": constraint(220e-12)}),
                    Timing("CLK", "hold_rising", {"rise_constraint": constraint(-50e-12),
                                                  "fall_constraint": constraint(-40e-12)}),
                ]
        steps = [10e-12 * i for i in range(len(CONSTRAINT_SLEWS))]
        cell.pin("CLK").timing = [
            Timing("CLK", "min_pulse_width", {"rise_constraint": pulse([high + step for step in steps]),
                                              "fall_constraint": pulse([low + step for step in steps])}),
            Timing("CLK", "minimum_period", {"rise_constraint": pulse([period] * len(steps)),
                                             "fall_constraint": pulse([period] * len(steps))}),
        ]
    return cell


def write_macro(path: Path, cell: Cell, kit: Kit, command: str = "pytest") -> Path:
    macro_liberty.write(kit, header(), cell, path, command)
    return path


@pytest.fixture(scope="module")
def written(tmp_path_factory, kit, grid) -> Path:
    return write_macro(tmp_path_factory.mktemp("macro") / "macro.lib", macro_cell(grid), kit)


@pytest.fixture(scope="module")
def constrained(tmp_path_factory, kit, grid) -> Path:
    return write_macro(tmp_path_factory.mktemp("macro") / "constrained.lib", macro_cell(grid, True), kit)


def cell_group(path: Path):
    return read_library(path).get_groups("cell")[0]


def named(groups, name: str):
    found = [group for group in groups if liberty._name(group) == name]
    assert len(found) == 1, name
    return found[0]


# the written cell

def test_memory_group_and_attributes(written: Path):
    cell = cell_group(written)
    memory = cell.get_groups("memory")
    assert len(memory) == 1
    assert (str(memory[0]["type"]), memory[0]["address_width"], memory[0]["word_width"]) == ("ram", 4, 1)
    assert str(cell["dont_use"]) == "true" and str(cell["dont_touch"]) == "true"
    assert [liberty._name(group) for group in cell.get_groups("pg_pin")] == ["VPWR", "VGND"]


def test_buses_hold_the_bits_in_order(written: Path):
    cell = cell_group(written)
    order = [(group.group_name, liberty._name(group)) for group in cell.groups if group.group_name in ("pin", "bus")]
    assert order == [("pin", "CLK"), ("bus", "ADDR"), ("bus", "DIN"), ("pin", "WE"), ("pin", "OE_B"),
                     ("bus", "DOUT")]
    address = named(cell.get_groups("bus"), "ADDR")
    assert str(address["bus_type"]) == "bus_3_downto_0" and str(address["direction"]) == "input"
    assert [liberty._name(pin) for pin in address.get_groups("pin")] == [f"ADDR[{bit}]" for bit in range(4)]
    assert str(named(cell.get_groups("bus"), "DOUT")["bus_type"]) == "bus_0_downto_0"


def test_bus_types(written: Path):
    types = {liberty._name(group): group for group in read_library(written).get_groups("type")}
    assert sorted(types) == ["bus_0_downto_0", "bus_3_downto_0"]
    address = types["bus_3_downto_0"]
    assert (address["bit_width"], address["bit_from"], address["bit_to"]) == (4, 3, 0)
    assert str(address["downto"]) == "true" and str(address["base_type"]) == "array"


def test_memory_read_and_write(written: Path):
    buses = cell_group(written).get_groups("bus")
    write_group = named(buses, "DIN").get_groups("memory_write")[0]
    assert (liberty._text(write_group["address"]), liberty._text(write_group["clocked_on"])) == ("ADDR", "CLK")
    read_group = named(buses, "DOUT").get_groups("memory_read")[0]
    assert liberty._text(read_group["address"]) == "ADDR"
    assert not named(buses, "ADDR").get_groups("memory_read") + named(buses, "ADDR").get_groups("memory_write")


def test_three_state_output(written: Path):
    output = named(named(cell_group(written).get_groups("bus"), "DOUT").get_groups("pin"), "DOUT[0]")
    assert liberty._text(output["three_state"]) == "OE_B"
    assert output.get("function") is None
    assert str(output["direction"]) == "output"


def test_tables_read_back(written: Path, grid):
    library = read_library(written)
    index_1, index_2, values = read_table(library, NAME, "DOUT[0]", "CLK", "rising_edge", "cell_fall")
    assert index_1.tolist() == pytest.approx([slew / NS for slew in grid[0]])
    assert values[3][4] == pytest.approx(delay_value("rising_edge", "fall", 3, 4) / NS, abs=1e-7)
    assert liberty.timing_types(library, NAME)["DOUT[0]"] == ["rising_edge", "three_state_enable",
                                                              "three_state_disable"]


def test_area_is_the_slice_area(written: Path, kit: Kit):
    assert cell_group(written)["area"] == pytest.approx(macro_liberty.total_area(macro_liberty.slice_area(kit)),
                                                        abs=1e-6)


def test_library_name_and_comment(written: Path):
    assert read_library(written).args[0] == "ugram_sram16x1_hd__tt_025C_1v80"
    assert written.read_text().splitlines()[0] == '/* Generated by ugram with "pytest". */'


def test_bits_out_of_order_are_sorted(tmp_path: Path, grid, kit: Kit):
    cell = macro_cell(grid)
    cell.pins[1], cell.pins[3] = cell.pins[3], cell.pins[1]
    path = write_macro(tmp_path / "macro.lib", cell, kit)
    address = named(cell_group(path).get_groups("bus"), "ADDR")
    assert [liberty._name(pin) for pin in address.get_groups("pin")] == [f"ADDR[{bit}]" for bit in range(4)]


def test_constraints_are_written_in_the_buses(constrained: Path):
    library = read_library(constrained)
    index_1, index_2, values = read_table(library, NAME, "ADDR[2]", "CLK", "hold_rising", "fall_constraint")
    assert index_1.tolist() == pytest.approx([slew / NS for slew in CONSTRAINT_SLEWS])
    assert values[0][0] == pytest.approx(-0.04)
    kinds = liberty.timing_types(library, NAME)
    assert kinds["CLK"] == ["min_pulse_width", "minimum_period"]
    assert kinds["WE"] == ["setup_rising", "hold_rising"]


# bad input to the writer

def bus_gap(cell: Cell):
    cell.pins = [pin for pin in cell.pins if pin.name != "ADDR[1]"]


def bus_repeat(cell: Cell):
    cell.pins[2].name = "ADDR[3]"


def mixed_directions(cell: Cell):
    cell.pins[2].direction = "output"


def pin_and_bus(cell: Cell):
    cell.pins[6].name = "ADDR"


def data_widths(cell: Cell):
    cell.pins.insert(6, Pin("DIN[1]", "input", 1.7 * FF))


def clock_not_clock(cell: Cell):
    cell.pins[0].clock = False


def with_ff(cell: Cell):
    cell.ff = {"clocked_on": "CLK", "next_state": "DIN[0]"}


@pytest.mark.parametrize("spoil, message", [
    (bus_gap, r"bus ADDR: bits \[0, 2, 3\] are not 0 to 2 once each"),
    (bus_repeat, "pin names repeat"),
    (mixed_directions, "bus ADDR: its bits differ in direction"),
    (pin_and_bus, "ADDR is both a pin and a bus"),
    (data_widths, "memory buses DIN and DOUT differ in width"),
    (clock_not_clock, "memory clock CLK is not a clock input pin"),
    (with_ff, "a memory cell has no ff group"),
])
def test_bad_macro_writes_nothing(tmp_path: Path, grid, spoil, message: str):
    cell = macro_cell(grid)
    spoil(cell)
    with pytest.raises(LibertyError, match=message):
        write_library(tmp_path / "macro.lib", "macro", header(), [cell], "pytest",
                      memories={NAME: macro_liberty.MEMORY})
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("memory, message", [
    (Memory("ADDRESS", "CLK", "DIN", "DOUT"), "memory address ADDRESS is not an input bus"),
    (Memory("ADDR", "CLK", "DOUT", "DIN"), "memory data_in DOUT is not an input bus"),
    (Memory("ADDR", "WE", "DIN", "DOUT"), "memory clock WE is not a clock input pin"),
    (Memory("ADDR", "CLK", "DIN", "DOUT", kind="fifo"), "memory type 'fifo' is neither ram nor rom"),
])
def test_bad_memory_description(tmp_path: Path, grid, memory: Memory, message: str):
    with pytest.raises(LibertyError, match=message):
        write_library(tmp_path / "macro.lib", "macro", header(), [macro_cell(grid)], "pytest", memories={NAME: memory})


def test_memory_of_an_absent_cell(tmp_path: Path, grid):
    with pytest.raises(LibertyError, match="memory description of nocell, which is not a cell"):
        write_library(tmp_path / "macro.lib", "macro", header(), [macro_cell(grid)], "pytest",
                      memories={"nocell": macro_liberty.MEMORY})


def test_bus_without_memory_is_a_plain_bus(tmp_path: Path, grid):
    path = tmp_path / "plain.lib"
    write_library(path, "plain", header(), [macro_cell(grid)], "pytest")
    cell = cell_group(path)
    assert not cell.get_groups("memory") and cell.get("dont_use") is None
    assert len(cell.get_groups("pg_pin")) == 4
    assert [liberty._name(group) for group in cell.get_groups("bus")] == ["ADDR", "DIN", "DOUT"]


# the measured results

def test_results_of_the_slice_pass(grid):
    macro_liberty.check_cell(macro_cell(grid))
    macro_liberty.check_cell(macro_cell(grid, constraints=True))


def no_dout_disable(cell: Cell):
    cell.pin("DOUT[0]").timing.pop()


def dout_function(cell: Cell):
    cell.pin("DOUT[0]").function = "IQ"


def dout_not_three_state(cell: Cell):
    cell.pin("DOUT[0]").three_state = None


def missing_capacitance(cell: Cell):
    cell.pin("WE").capacitance = None


def second_clock(cell: Cell):
    cell.pin("WE").clock = True


def stray_arc(cell: Cell):
    cell.pin("OE_B").timing = [Timing("CLK", "setup_rising", {})]


def repeated_setup(cell: Cell):
    cell.pin("WE").timing *= 2


def missing_pin(cell: Cell):
    cell.pins.pop(3)


def extra_pin(cell: Cell):
    cell.pins.append(Pin("CE", "input", 1.7 * FF))


def clock_period_on_data(cell: Cell):
    cell.pin("DIN[0]").timing = [Timing("CLK", "minimum_period", {})]


@pytest.mark.parametrize("spoil, message", [
    (no_dout_disable, "pin DOUT\\[0\\]: timing groups"),
    (dout_function, "three_state OE_B and no function"),
    (dout_not_three_state, "three_state OE_B and no function"),
    (missing_capacitance, "pin WE: must be an input with a capacitance"),
    (second_clock, "only CLK is a clock"),
    (stray_arc, "pin OE_B: timing groups"),
    (repeated_setup, "pin WE: timing groups"),
    (missing_pin, "pins CLK, ADDR\\[0\\], ADDR\\[1\\], ADDR\\[3\\]"),
    (extra_pin, "expected CLK"),
    (clock_period_on_data, "pin DIN\\[0\\]: timing groups"),
])
def test_bad_results_fail(grid, spoil, message: str):
    cell = macro_cell(grid, constraints=True)
    spoil(cell)
    with pytest.raises(MacroLibertyError, match=message):
        macro_liberty.check_cell(cell)


def test_results_of_another_variant_fail(grid):
    with pytest.raises(MacroLibertyError, match="the nokit macro is ugram_sram16x1_nokit"):
        macro_liberty.check_cell(macro_cell(grid), "nokit")


# area

def test_device_area():
    assert macro_liberty.device_area(2.0, 0.5) == pytest.approx(3.0 * 1.5)
    assert macro_liberty.device_area(0.5, 0.5) == pytest.approx(1.5 * 1.5)


def test_device_sizes_of_the_decks():
    sizes = macro_liberty.device_sizes((macro.DECKS / macro.CELLS).read_text())
    assert Counter(sizes["ugram_sram_cell"]) == Counter({(0.5, 0.5): 2, (2.0, 0.5): 2, (0.7, 0.5): 2})
    assert sizes["ugram_precharge"] == [(8.0, 0.5)] * 2
    assert sizes["ugram_write_driver"] == [(8.0, 0.5)] * 4


def test_slice_area_sum(kit: Kit):
    parts = macro_liberty.slice_area(kit)
    kit_cells = sum(kit.cell_area(instance.cell) for instance in macro.periphery())

    # (W + 1) by (L + 1) for each device, by hand
    cell = 2 * 1.5 * 1.5 + 2 * 3.0 * 1.5 + 2 * 1.7 * 1.5
    precharge = 2 * 9.0 * 1.5
    write_driver = 4 * 9.0 * 1.5
    assert macro_liberty.total_area(parts) == pytest.approx(kit_cells + 16 * cell + 4 * precharge + 4 * write_driver)
    assert {part.name: part.count for part in parts if part.estimated} == {
        "ugram_sram_cell": 16, "ugram_precharge": 4, "ugram_write_driver": 4}
    assert sum(part.count for part in parts if not part.estimated) == len(macro.periphery())


def test_area_sentence(kit: Kit):
    parts = macro_liberty.slice_area(kit)
    sentence = macro_liberty.area_sentence(parts)
    assert f"{macro_liberty.total_area(parts):.1f} um2" in sentence
    assert "estimate" in sentence and "no layout" in sentence


SUBCKTS = """\
.subckt ugram_sram_cell bl blb wl vpwr vgnd w_access=0.7 length=0.5
xaccess_q bl wl q vgnd sky130_fd_pr__nfet_01v8 w={w_access} l={length}
.ends ugram_sram_cell
.subckt ugram_precharge bl blb pre_b vpwr
xprecharge_bl bl pre_b vpwr vpwr sky130_fd_pr__pfet_01v8 w=8
+ l=0.5
.ends ugram_precharge
.subckt ugram_write_driver bl blb wen din din_b vgnd
xenable_bl bl wen mid_bl vgnd sky130_fd_pr__nfet_01v8 w=8 l=0.5
.ends ugram_write_driver
"""


def test_device_sizes_with_continuation_and_defaults():
    sizes = macro_liberty.device_sizes(SUBCKTS)
    assert sizes == {"ugram_sram_cell": [(0.7, 0.5)], "ugram_precharge": [(8.0, 0.5)],
                     "ugram_write_driver": [(8.0, 0.5)]}


@pytest.mark.parametrize("old, new, message", [
    ("w=8 l=0.5\n.ends ugram_write_driver", "w=8 l=0.5 m=2\n.ends ugram_write_driver", "takes w and l only"),
    ("w={w_access}", "w={w_driver}", "is not a size in um"),
    ("w=8 l=0.5\n.ends ugram_write_driver", "w=-8 l=0.5\n.ends ugram_write_driver", "is not a positive size"),
    ("xenable_bl", "renable_bl", "a line that is not a kit device"),
    ("w=8 l=0.5\n.ends ugram_write_driver", "w=8 l=0.5 nf\n.ends ugram_write_driver", "unparsed parameter 'nf'"),
    (".ends ugram_precharge", "", "subcircuit ugram_precharge has no .ends|inside another"),
])
def test_garbled_subcircuits_fail(old: str, new: str, message: str):
    assert old in SUBCKTS
    with pytest.raises((MacroLibertyError, macro.MacroError), match=message):
        macro_liberty.device_sizes(SUBCKTS.replace(old, new, 1))


# specify block

def specify(path: Path, grid, kit: Kit) -> str:
    slew, load = macro_liberty.specify_point(kit, header())
    return macro_liberty.specify_block(path, NAME, slew, load, "pytest")


def test_specify_point_is_the_fourth_grid_point(kit: Kit, grid):
    slew, load = macro_liberty.specify_point(kit, header())
    assert (slew, load) == (pytest.approx(grid[0][3]), pytest.approx(grid[1][3]))


def test_specify_delays_are_table_entries(written: Path, grid, kit: Kit):
    text = specify(written, grid, kit)

    def ns(kind: str, edge: str) -> str:
        return f"{delay_value(kind, edge, 3, 3) / NS:.3f}"

    clock = f"(posedge CLK => (DOUT[0] : dout_q)) = ({ns('rising_edge', 'rise')}, {ns('rising_edge', 'fall')});"
    enable = [ns("three_state_enable", edge) for edge in ("rise", "fall")]
    disable = [ns("three_state_disable", edge) for edge in ("rise", "fall")]
    three_state = (f"(OE_B => DOUT[0]) = ({enable[0]}, {enable[1]}, {disable[0]}, {enable[0]}, {disable[1]}, "
                   f"{enable[1]});")
    assert clock in text and three_state in text
    assert f"at {grid[0][3] / NS:g} ns and {grid[1][3] / PF:g} pF" in text
    assert "$setuphold" not in text and "$width" not in text
    assert text.splitlines()[0].startswith(f'{macro_liberty.MARKER} from {written} by "pytest"')


def test_specify_delays_lie_within_their_tables(written: Path, grid, kit: Kit):
    library = read_library(written)
    text = specify(written, grid, kit)
    for related, kinds in (("CLK", ["rising_edge"]), ("OE_B", ["three_state_enable", "three_state_disable"])):
        values = [read_table(library, NAME, "DOUT[0]", related, kind, name)[2]
                  for kind in kinds for name in ("cell_rise", "cell_fall")]
        low, high = min(value.min() for value in values), max(value.max() for value in values)
        line = next(line for line in text.splitlines() if line.strip().startswith(("(posedge CLK", f"({related}")))
        delays = [float(word) for word in re.findall(r"\d+\.\d+", line.split("=", 1)[1])]
        assert delays and all(low <= delay <= high for delay in delays), line


def test_specify_checks_take_the_largest_entries(constrained: Path, grid, kit: Kit):
    text = specify(constrained, grid, kit)
    # largest entries of the test input formulas: base + 5 ps x 4 at the slowest clock and fastest data
    assert "$setuphold(posedge CLK, posedge ADDR[0], 0.220, -0.030);" in text
    assert "$setuphold(posedge CLK, negedge WE, 0.240, -0.020);" in text
    assert "$width(posedge CLK, 3.040);" in text and "$width(negedge CLK, 9.040);" in text
    assert "$period(posedge CLK, 12.000);" in text
    assert text.count("$setuphold") == 2 * len(macro_liberty.CONSTRAINED)


def test_specify_off_the_grid_fails(written: Path, grid):
    with pytest.raises(MacroLibertyError, match="slew 0.1 is not a point of index_1"):
        macro_liberty.specify_block(written, NAME, 0.1e-9, grid[1][3], "pytest")
    with pytest.raises(MacroLibertyError, match="load 0.02 is not a point of index_2"):
        macro_liberty.specify_block(written, NAME, grid[0][3], 0.02e-12, "pytest")


def test_specify_from_a_library_without_the_arc(tmp_path: Path, grid, kit: Kit):
    cell = macro_cell(grid)
    cell.pin("DOUT[0]").timing.pop(1)
    path = tmp_path / "macro.lib"
    write_library(path, "macro", header(), [cell], "pytest", memories={NAME: macro_liberty.MEMORY})
    with pytest.raises(LibertyError, match="0 matching timing groups"):
        specify(path, grid, kit)


def test_specify_from_a_missing_library(tmp_path: Path, grid, kit: Kit):
    with pytest.raises(LibertyError, match="absent.lib"):
        specify(tmp_path / "absent.lib", grid, kit)


def test_model_gains_the_block_and_keeps_the_rest(written: Path, grid, kit: Kit):
    original = (CASES / "model" / "vector_ports.v").read_text()
    block = specify(written, grid, kit)
    text = macro_liberty.with_specify(original, block)
    lines = text.splitlines()
    start = lines.index("    specify")
    assert lines[start - 1].strip().startswith(macro_liberty.MARKER)
    assert lines[start + 1:].index("    endspecify") < lines[start + 1:].index("endmodule")

    # the rest of the model is unchanged, and a second run replaces the block
    end = lines.index("    endspecify")
    assert "\n".join(lines[:start - 1] + lines[end + 2:]) + "\n" == original
    assert macro_liberty.with_specify(text, block) == text
    other = block.replace("specify\n", "specify\n    // changed\n", 1)
    assert "// changed" in macro_liberty.with_specify(text, other)
    assert macro_liberty.with_specify(text, other).splitlines().count("    specify") == 1


@pytest.mark.parametrize("old, new, message", [
    ("\nendmodule", "\n    specify\n    endspecify\n\nendmodule", "was not written by ugram"),
    ("\nendmodule", "\nendmodule\nmodule other;\nendmodule", "exactly one module"),
    ("\nendmodule", "\n", "exactly one module"),
])
def test_model_with_a_foreign_block_is_left_alone(written: Path, grid, kit: Kit, old, new, message):
    text = model.MODEL.read_text().replace(old, new)
    with pytest.raises(MacroLibertyError, match=message):
        macro_liberty.with_specify(text, specify(written, grid, kit))


def test_model_block_without_its_end(written: Path, grid, kit: Kit):
    text = macro_liberty.with_specify(model.MODEL.read_text(), specify(written, grid, kit))
    with pytest.raises(MacroLibertyError, match="no endspecify"):
        macro_liberty.with_specify(text.replace("    endspecify\n", ""), specify(written, grid, kit))


VECTOR_PORTS = """\
    input  wire [0:0] DIN,
    input  wire       WE,
    input  wire       OE_B,
    output wire [0:0] DOUT
);
"""


def port_form(form: str) -> str:
    """The model with its one-bit buses declared as vectors, escaped names or port expressions."""
    text = (CASES / "model" / "vector_ports.v").read_text()
    assert VECTOR_PORTS in text and "DIN[0];" in text and "(DOUT[0]," in text
    if form == "vector":
        return text
    if form == "escaped":
        ports = VECTOR_PORTS.replace("[0:0] DIN,", "\\DIN[0] ,").replace("[0:0] DOUT", "\\DOUT[0] ")
        return text.replace(VECTOR_PORTS, ports).replace("DIN[0];", "\\DIN[0] ;").replace("(DOUT[0],", "(\\DOUT[0] ,")
    header = text[text.index("module "):text.index(");\n") + 3]
    declared = ("module ugram_sram16x1_hd (CLK, ADDR, .\\DIN[0] (DIN), WE, OE_B, .\\DOUT[0] (DOUT));\n\n"
                "    input  wire       CLK;\n    input  wire [3:0] ADDR;\n    input  wire       DIN;\n"
                "    input  wire       WE;\n    input  wire       OE_B;\n    output wire       DOUT;\n")
    return text.replace(header, declared).replace("DIN[0];", "DIN;").replace("(DOUT[0],", "(DOUT,")


def test_terminals_of_each_port_form():
    assert macro_liberty.terminals(model.MODEL.read_text()) == {"DIN[0]": "\\DIN[0] ", "DOUT[0]": "\\DOUT[0] "}
    assert macro_liberty.terminals(port_form("vector")) == {}
    assert macro_liberty.terminals(port_form("escaped")) == {"DIN[0]": "\\DIN[0] ", "DOUT[0]": "\\DOUT[0] "}
    assert macro_liberty.terminals(port_form("expression")) == {"DIN[0]": "DIN", "DOUT[0]": "DOUT"}


def test_model_without_a_header_fails(written: Path, grid, kit: Kit):
    with pytest.raises(MacroLibertyError, match="no module header"):
        macro_liberty.with_specify("module ugram_sram16x1_hd;\nendmodule\n", specify(written, grid, kit))


@pytest.mark.tools
@pytest.mark.parametrize("form, clock_path, din", [
    ("vector", "(posedge CLK => (DOUT[0] : dout_q))", "negedge DIN[0],"),
    ("escaped", "(posedge CLK => (\\DOUT[0]  : dout_q))", "negedge \\DIN[0] ,"),
    ("expression", "(posedge CLK => (DOUT : dout_q))", "negedge DIN,"),
])
def test_block_follows_the_port_form(tmp_path: Path, constrained: Path, grid, kit: Kit, form, clock_path, din):
    path = tmp_path / "ugram_sram16x1_hd.v"
    path.write_text(port_form(form))
    macro_liberty.write_specify(path, specify(constrained, grid, kit))
    text = path.read_text()
    assert clock_path in text and din in text and "posedge ADDR[3]," in text
    tool = shutil.which("iverilog")
    assert tool, "iverilog is not on PATH"
    run = subprocess.run([tool, "-g2005", "-Wall", "-o", str(tmp_path / "model.vvp"), str(path)], capture_output=True,
                         text=True)
    assert run.returncode == 0 and not (run.stdout + run.stderr).strip(), run.stdout + run.stderr


@pytest.mark.tools
def test_model_with_the_block_runs_in_icarus(tmp_path: Path, constrained: Path, grid, kit: Kit):
    path = tmp_path / "ugram_sram16x1_hd.v"
    path.write_text(model.MODEL.read_text())
    macro_liberty.write_specify(path, specify(constrained, grid, kit))
    assert "$setuphold" in path.read_text()
    operations = [macro.Operation(3, True, 1), macro.Operation(9, True, 0), macro.Operation(3, False, 1),
                  macro.Operation(9, False, 0)]
    values = model.run(operations, folder=tmp_path / "run", model=path)
    assert model.mismatches(operations, values) == []


# the tools read the written library

def tool_output(command: list[str]) -> str:
    tool = shutil.which(command[0])
    assert tool, f"{command[0]} is not on PATH"
    run = subprocess.run([tool, *command[1:]], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    return output


@pytest.mark.tools
@pytest.mark.parametrize("name", ["written", "constrained"])
def test_opensta_reads_the_macro(tmp_path: Path, request, name: str):
    path = request.getfixturevalue(name)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    output = tool_output(["sta", "-no_init", "-no_splash", "-exit", str(script)])
    assert not [line for line in output.splitlines() if re.search("warning|error", line, re.IGNORECASE)], output
    assert "cells 1" in output


@pytest.mark.tools
@pytest.mark.parametrize("name", ["written", "constrained"])
def test_yosys_reads_the_macro(request, name: str):
    path = request.getfixturevalue(name)
    output = tool_output(["yosys", "-p", f"read_liberty -lib {path}"])
    assert not [line for line in output.splitlines() if re.search("warning|error", line, re.IGNORECASE)], output
    assert "Imported 1 cell types from liberty file." in output


@pytest.mark.tools
def test_opensta_warns_on_an_unknown_bus_type(tmp_path: Path, written: Path):
    spoilt = tmp_path / "spoilt.lib"
    spoilt.write_text(written.read_text().replace("bus_type : bus_0_downto_0;", "bus_type : bus_9_downto_0;"))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {spoilt}\n")
    output = tool_output(["sta", "-no_init", "-no_splash", "-exit", str(script)])
    assert "bus_type bus_9_downto_0 not found" in output


# command line

def save_results(folder: Path, cell: Cell) -> Path:
    path = folder / f"{cell.name}.json"
    results.save(cell, path)
    return path


def test_macro_liberty_command(tmp_path: Path, grid, kit: Kit, capsys):
    save_results(tmp_path / "results", macro_cell(grid))
    out = tmp_path / "lib" / "ugram_sram16x1_hd__tt_025C_1v80.lib"
    assert cli.main(["macro-liberty", "--variant", "hd", "--results", str(tmp_path / "results"), "--out", str(out),
                     "--command", "make lib"]) == 0
    printed = capsys.readouterr().out
    assert "7 x sky130_fd_sc_hd__dfxtp_1" in printed and "16 x ugram_sram_cell" in printed
    assert out.read_text().splitlines()[0] == '/* Generated by ugram with "make lib". */'
    cell = cell_group(out)
    assert cell["area"] == pytest.approx(macro_liberty.total_area(macro_liberty.slice_area(kit)), abs=1e-6)
    assert read_library(out).args[0] == "ugram_sram16x1_hd__tt_025C_1v80"


def test_macro_liberty_without_results(tmp_path: Path, capsys):
    assert cli.main(["macro-liberty", "--results", str(tmp_path), "--out", str(tmp_path / "macro.lib")]) == 1
    assert "no characterisation result at" in capsys.readouterr().err
    assert not (tmp_path / "macro.lib").exists()


def test_macro_liberty_with_garbled_results(tmp_path: Path, grid, capsys):
    path = save_results(tmp_path, macro_cell(grid))
    path.write_text(path.read_text()[:-200])
    assert cli.main(["macro-liberty", "--results", str(tmp_path), "--out", str(tmp_path / "macro.lib")]) == 1
    assert "is not valid JSON" in capsys.readouterr().err


def test_macro_liberty_with_wrong_pins(tmp_path: Path, grid, capsys):
    cell = macro_cell(grid)
    cell.pins.pop()
    save_results(tmp_path, cell)
    assert cli.main(["macro-liberty", "--results", str(tmp_path), "--out", str(tmp_path / "macro.lib")]) == 1
    assert "expected CLK" in capsys.readouterr().err


def test_specify_command(tmp_path: Path, written: Path, grid, kit: Kit):
    path = tmp_path / "ugram_sram16x1_hd.v"
    path.write_text(model.MODEL.read_text())
    assert cli.main(["specify", "--lib", str(written), "--model", str(path), "--command", "make lib"]) == 0
    text = path.read_text()
    assert f"{delay_value('rising_edge', 'rise', 3, 3) / NS:.3f}" in text
    assert f'from {written} by "make lib"' in text


def test_specify_command_on_a_foreign_block(tmp_path: Path, written: Path, capsys):
    path = tmp_path / "ugram_sram16x1_hd.v"
    path.write_text(model.MODEL.read_text().replace("\nendmodule", "\n    specify\n    endspecify\nendmodule"))
    before = path.read_text()
    assert cli.main(["specify", "--lib", str(written), "--model", str(path)]) == 1
    assert "was not written by ugram" in capsys.readouterr().err
    assert path.read_text() == before


# the committed files

COMMITTED = ROOT / "lib" / "ugram_sram16x1_hd__tt_025C_1v80.lib"


def test_committed_model_carries_the_committed_specify_block(kit: Kit, monkeypatch):
    monkeypatch.chdir(ROOT)
    slew, load = macro_liberty.specify_point(kit, kit.liberty_header(CORNER))
    block = macro_liberty.specify_block(COMMITTED.relative_to(ROOT), NAME, slew, load, "make lib")
    assert macro_liberty.with_specify(model.MODEL.read_text(), block) == model.MODEL.read_text()


MANUAL = ROOT / "doc" / "macro.rst"


def manual_limit(text: str, check: str) -> str:
    """The "Committed model" entry of the row of the manual's model table whose check starts with check."""
    for row in text.split("\n   * - ")[1:]:
        if row.startswith(f"``{check}"):
            cells = row.split("\n     - ")
            assert len(cells) == 3, f"row {check}: {len(cells)} entries"
            return " ".join(cells[2].split("\n\n")[0].split())
    raise AssertionError(f"doc/macro.rst has no row {check}")


def test_macro_manual_gives_the_committed_model_limits():
    # the manual's table of the model's timing checks gives the limits that the committed model holds
    limits = dict(re.findall(r"\$(width\((?:pos|neg)edge CLK|period\(posedge CLK), (\d+\.\d+)\);",
                             model.MODEL.read_text()))
    assert set(limits) == {"width(posedge CLK", "width(negedge CLK", "period(posedge CLK"}, limits
    text = MANUAL.read_text()
    widths = f"{limits['width(posedge CLK']} and {limits['width(negedge CLK']} ns"
    assert manual_limit(text, "$width(posedge CLK") == widths
    assert manual_limit(text, "$period(posedge CLK") == f"{limits['period(posedge CLK']} ns"


def test_macro_manual_limit_of_a_missing_row():
    with pytest.raises(AssertionError, match=r"no row \$period"):
        manual_limit(MANUAL.read_text().replace("``$period(posedge CLK", "``$period(negedge CLK"), "$period(posedge CLK")


# results measured apart, merged into the cell

def parts_of(grid) -> list[Cell]:
    """The constraint and clock results of the test cell, each as a part that holds only its pins' groups."""
    whole = macro_cell(grid, True)
    constraints = Cell(NAME, 0.0, [Pin(pin.name, "input", timing=pin.timing) for pin in whole.pins
                                   if pin.name in macro_liberty.CONSTRAINED], notes=["constraints"])
    clock = Cell(NAME, 0.0, [Pin("CLK", "input", clock=True, timing=whole.pin("CLK").timing)], notes=["clock"])
    return [constraints, clock]


def test_merge_adds_the_groups_of_each_part(grid):
    merged = macro_liberty.merge(macro_cell(grid), parts_of(grid))
    whole = macro_cell(grid, True)
    for pin in whole.pins:
        assert [(t.timing_type, t.related_pin) for t in merged.pin(pin.name).timing] == [
            (t.timing_type, t.related_pin) for t in pin.timing]
    assert merged.pin("ADDR[1]").capacitance == pytest.approx(1.7 * FF)
    assert merged.notes[-2:] == ["constraints", "clock"]
    macro_liberty.check_cell(merged)


def test_merge_leaves_the_cell_alone(grid):
    cell = macro_cell(grid)
    macro_liberty.merge(cell, parts_of(grid))
    assert cell.pin("CLK").timing == []


def renamed(part: Cell) -> None:
    part.name = "nokit_sram"


def stray_pin(part: Cell) -> None:
    part.pins[0].name = "DIN[1]"


def with_capacitance(part: Cell) -> None:
    part.pins[0].capacitance = 1e-15


def no_timing(part: Cell) -> None:
    part.pins[0].timing = []


@pytest.mark.parametrize("spoil, message", [
    (renamed, "must carry its name"),
    (stray_pin, "has no such pin"),
    (with_capacitance, "timing groups only"),
    (no_timing, "no timing group"),
])
def test_merge_refuses_a_bad_part(grid, spoil, message: str):
    parts = parts_of(grid)
    spoil(parts[0])
    with pytest.raises(MacroLibertyError, match=message):
        macro_liberty.merge(macro_cell(grid), parts)


@pytest.mark.parametrize("order", [0, 1])
def test_merge_refuses_a_group_twice(grid, order: int):
    parts = parts_of(grid)
    parts = [parts[1], parts[1]] if order else [parts[0], parts[0]]
    with pytest.raises(MacroLibertyError, match="is there already"):
        macro_liberty.merge(macro_cell(grid), parts)
