import pytest

from ugram import arcs, macro, ngspice
from ugram.kit import Kit

pytestmark = pytest.mark.sim


@pytest.fixture(scope="module")
def corner():
    return arcs.Corner.open(Kit.from_environment())


@pytest.fixture(autouse=True)
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "RUNS", tmp_path / "run")


def test_reads_alternate_between_columns(corner, tmp_path):
    # one row, two columns holding different values, read in turn so that the column changes every cycle
    first, second = 0, 4
    operations = [macro.Operation(first, True, 1), macro.Operation(second, True, 0),
                  macro.Operation(first, False, 1), macro.Operation(second, False, 0),
                  macro.Operation(first, False, 1), macro.Operation(second, False, 0)]
    path = macro.write_netlist(corner.kit, tmp_path / "ugram_sram16x1_hd.sp")
    result = macro.run_march(corner, path, operations, name="columns")
    shown = ", ".join(f"{number} ({operations[number].address}: {result.dout[number]:.3f} V for "
                      f"{operations[number].data})" for number in result.wrong)
    assert not result.wrong, f"the slice read a wrong value in the march at operations {shown}"
