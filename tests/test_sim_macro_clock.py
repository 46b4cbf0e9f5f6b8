import dataclasses
from pathlib import Path

import pytest

from ugram import arcs, bisect, liberty, macro, macro_clock, ngspice, pulse, table
from ugram.kit import Kit
from ugram.macro import Operation

pytestmark = pytest.mark.sim

LIBRARY = Path(__file__).parent.parent / "lib" / "ugram_sram16x1_hd__tt_025C_1v80.lib"

# a slew of the constraint start grid, where the circuit and not the ramp sets both widths
SLEW = 0.15e-9

# the finer step of the slice's table values and cross-checks
FINE_STEP = 8e-12


@pytest.fixture(scope="module")
def corner():
    return arcs.Corner.open(Kit.from_environment())


@pytest.fixture(scope="module")
def netlist(corner, tmp_path_factory):
    return macro.write_netlist(corner.kit, tmp_path_factory.mktemp("slice") / "ugram_sram16x1_hd.sp")


@pytest.fixture(autouse=True)
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "RUNS", tmp_path / "run")


def written(quantity: str, timing_type: str = "min_pulse_width", slew: float = SLEW) -> float:
    library = liberty.read_library(LIBRARY)
    seconds, _ = liberty.library_scales(library)
    index, _, values = liberty.read_table(library, macro.slice_name("hd"), "CLK", "CLK", timing_type, quantity)
    return table.interpolate([x * seconds for x in index], [], [v * seconds for v in values], slew)


def test_low_pulse_bracket_holds_at_the_finer_step(corner, netlist):
    # the 20 ps search's bracket lies within its resolution below the written width; at 8 ps the slice
    # must work one resolution above it and fail two below it
    width = written("fall_constraint")
    resolution = bisect.pulse_resolution(width)
    bench = macro_clock.slice_clock(corner, netlist, LIBRARY, step=FINE_STEP)
    longer, shorter = bench.run("step", [(SLEW, macro_clock.width_clock("fall_constraint", width + resolution)),
                                         (SLEW, macro_clock.width_clock("fall_constraint", width - 2 * resolution))])
    assert longer.passed, f"{(width + resolution) * 1e9:.4f} ns at {FINE_STEP * 1e12:g} ps: {longer.text()}"
    assert not shorter.passed, f"{(width - 2 * resolution) * 1e9:.4f} ns works at {FINE_STEP * 1e12:g} ps"


def test_clock_at_the_written_period_keeps_clock_to_dout(corner, netlist):
    # finding 5: at the written period, with the phases of the split that set it, every read is right and
    # CLK to DOUT stays within 5% or 2 ps of its table at each edge of DOUT
    high, low = written("rise_constraint"), written("fall_constraint")
    period = written("rise_constraint", "minimum_period")
    bench = macro_clock.slice_clock(corner, netlist, LIBRARY)
    verdicts = bench.run("period", [(SLEW, macro_clock.period_clock(split, period, (high, low)))
                                    for split in pulse.SPLITS])
    for split, verdict in zip(pulse.SPLITS, verdicts):
        assert verdict.passed, f"{split} at {period * 1e9:.4f} ns: {verdict.text()}"
        assert verdict.delays and all(abs(verdict.delays[name] - verdict.tables[name]) <= verdict.bound(name)
                                      for name in verdict.delays)


# Writes of 1 over a stored 0 right after cycles that left column 0's BL low, every cell starting at 0. The
# first history holds BL down for two cycles, through the half-selected cell of address 3 in a write to
# address 15 and then through a read of 0 at the address written; the second drives BL to 0 V with a write
# of 0 in the column. The read at the end only makes DOUT fall, which the bench needs.
DISCHARGED = {
    "two_reads_of_0": (Operation(15, True, 0), Operation(0, False, 0), Operation(0, True, 1), Operation(1, False, 0)),
    "write_of_0": (Operation(1, True, 0), Operation(0, True, 1), Operation(1, False, 0)),
}


@pytest.mark.parametrize("history", list(DISCHARGED))
def test_write_of_one_after_a_discharged_bit_line_at_the_written_high_pulse(corner, netlist, history):
    # at a 0.01 ns clock slew, the written high pulse plus its bound with the low phase held long
    slew = 0.01e-9
    high = written("rise_constraint", slew=slew)
    width = high + pulse.bound(high)
    operations = DISCHARGED[history]
    bench = dataclasses.replace(macro_clock.slice_clock(corner, netlist, LIBRARY), operations=operations)
    verdict, = bench.run(history, [(slew, macro_clock.width_clock("rise_constraint", width))])
    writes_of_1 = [number for number, operation in enumerate(operations) if operation.write and operation.data]
    wrong = sorted(set(verdict.wrong) & set(writes_of_1))
    assert not wrong, (f"{macro.describe(list(operations))} at a {width * 1e9:.4f} ns high pulse: operations "
                       f"{wrong} show DOUT 0 after a write of 1")
