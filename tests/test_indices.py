from pathlib import Path

import pytest

from ugram import liberty
from ugram.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "ugram_cells_hd__tt_025C_1v80.lib"
CORNER = "tt_025C_1v80"

SLEW_VARIABLES = {"input_net_transition", "related_pin_transition", "constrained_pin_transition"}
LOAD_VARIABLES = {"total_output_net_capacitance"}


def index_lines(library):
    """(cell, pin, timing group, table, variable, values) of every index in the library."""
    templates = {str(group.args[0]).strip('"'): group for group in library.get_groups("lu_table_template")}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for table in timing.groups:
                    template = str(table.args[0]).strip('"') if table.args else ""
                    if template == "scalar":
                        continue
                    for axis in ("index_1", "index_2"):
                        values = table.get(axis) or templates[template].get(axis)
                        if values is None:
                            continue
                        variable = str(templates[template].get(f"variable_{axis[-1]}"))
                        numbers = [float(text) for text in str(values[0] if isinstance(values, list) else values)
                                   .strip('"').split(",")]
                        yield (str(cell.args[0]).strip('"'), str(pin.args[0]).strip('"'),
                               str(timing.get("timing_type")), table.group_name, variable, numbers)


def kit_ranges(kit: Kit, cell: str, output: str) -> tuple[tuple[float, float], tuple[float, float]]:
    slews, loads = kit.table_index(CORNER, cell, output)
    return (min(slews), max(slews)), (min(loads), max(loads))


def inside(values: list[float], low: float, high: float) -> bool:
    slack = 1e-6 * high
    return all(low - slack <= value <= high + slack for value in values)


def test_every_written_index_lies_in_the_kit_range():
    library = liberty.read_library(LIBRARY)
    kit = Kit.from_environment()
    outputs = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        outputs[name] = [str(pin.args[0]).strip('"') for pin in cell.get_groups("pin")
                         if str(pin.get("direction")) == "output"]
    checked = 0
    for cell, pin, timing_type, table, variable, values in index_lines(library):
        slew_range, _ = kit_ranges(kit, cell, outputs[cell][0])
        if variable in SLEW_VARIABLES:
            assert inside(values, *slew_range), (cell, pin, timing_type, table, values)
        elif variable in LOAD_VARIABLES:
            _, load_range = kit_ranges(kit, cell, pin)
            assert inside(values, *load_range), (cell, pin, timing_type, table, values)
        else:
            pytest.fail(f"{cell} {pin} {table}: unknown variable {variable}")
        checked += 1
    assert checked > 0


@pytest.mark.parametrize("values, expected", [
    ([0.01, 1.5], True),
    ([0.0099, 1.5], False),
    ([0.01, 1.5002], False),
])
def test_range_check_just_past_each_end(values, expected):
    assert inside(values, 0.01, 1.5) is expected
