from pathlib import Path

import pytest

from ugram import arcs, crosscheck, liberty, macro
from ugram.kit import Kit

pytestmark = pytest.mark.sim

LIBRARY = Path(__file__).parent.parent / "lib" / "ugram_cells_hd__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def corner():
    return arcs.Corner.open(Kit.from_environment())


def test_slice_clock_to_output_and_sum(corner, tmp_path):
    # one slice run at the middle point of the cross-check, about a minute at the 8 ps step
    point = crosscheck.check_points(corner)[1]
    netlist = macro.write_netlist(corner.kit, tmp_path / "ugram_sram16x1_hd.sp")
    values = crosscheck.slice_clock_to_output(corner, netlist, [point], runs=tmp_path / "run")[0]

    # the stages measured in the slice add up to CLK to DOUT, as every threshold of the kit is 50%
    for edge in arcs.EDGES:
        stages = sum(values[f"{edge}_{stage}"] for stage in crosscheck.STAGES)
        assert stages == pytest.approx(values[f"cell_{edge}"], abs=0.01e-12)

    check = crosscheck.sum_check(liberty.read_library(LIBRARY), corner.kit, point, values)
    assert check.passed, check.markdown()
