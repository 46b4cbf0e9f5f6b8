from pathlib import Path

import pytest

from ugram import macro
from ugram.macro import MacroError, MarchResult

VDD = 1.8


def result(operations, levels=None, shift=0.0, wrong=None) -> MarchResult:
    levels = levels or [VDD * operation.data for operation in operations]
    lines = {(line.split(".")[-1], number): 1.0 + shift for number in range(len(operations))
             for line in macro.bit_line_nodes()}
    return MarchResult(levels, lines, wrong or [], {"read_time": 1.6e-9, "read_disturb": 0.137})


def test_steps_agree_within_the_bit_line_bound():
    operations = macro.march()
    comparison = macro.compare_steps(operations, result(operations), result(operations, shift=0.0099), VDD)
    assert comparison.agrees
    assert comparison.largest_bit_line == pytest.approx(0.0099)


@pytest.mark.parametrize("shift", [0.0101, -0.0101])
def test_steps_just_past_the_bit_line_bound(shift):
    operations = macro.march()
    assert not macro.compare_steps(operations, result(operations), result(operations, shift=shift), VDD).agrees


def test_steps_that_read_differently():
    operations = macro.march()
    levels = [VDD * operation.data for operation in operations]
    levels[5] = VDD - levels[5]
    comparison = macro.compare_steps(operations, result(operations), result(operations, levels=levels), VDD)
    assert comparison.differing_reads == [5] and not comparison.agrees


def test_steps_over_different_operations():
    operations = macro.march()
    with pytest.raises(MacroError, match="same operations"):
        macro.compare_steps(operations, result(operations), result(operations[:-1]), VDD)


def test_report_names_steps_and_the_read_in_place():
    operations = macro.march()
    results = {macro.MARCH_STEP: result(operations), macro.FINE_STEP: result(operations, shift=0.002)}
    comparison = macro.compare_steps(operations, results[macro.MARCH_STEP], results[macro.FINE_STEP], VDD)
    text = macro.march_report(operations, macro.RELAXED, results, {macro.MARCH_STEP: 400.0, macro.FINE_STEP: 2000.0},
                              comparison, {"read_time_ns": 1.581, "read_disturb_mv": 136.8}, "make lib",
                              Path("build/macro/hd/ugram_sram16x1_hd.sp"))
    assert "| 50 ps | none |" in text and "| 10 ps | none |" in text
    assert "| read time (ns) | 1.600 | 1.600 | 1.581 |" in text
    assert "2.00 mV" in text and "`make lib`" in text
