import shutil
import subprocess
from pathlib import Path

import pytest

from ugram import macro, model
from ugram.macro import Operation

CLOCK = macro.RELAXED


def data(operations: list[Operation]) -> list[int]:
    return [operation.data for operation in operations]


def oe_middle(clock: macro.Clock, number: int) -> float:
    """Middle of the OE_B pulse of operation `number`."""
    return macro.edge_time(clock, number + 1) + clock.high + macro.OE_DELAY + macro.OE_WIDTH / 2


def edited_model(tmp_path: Path, old: str, new: str) -> Path:
    text = model.MODEL.read_text()
    assert old in text
    path = tmp_path / "edited.v"
    path.write_text(text.replace(old, new, 1))
    return path


# PWL changes

def test_changes_of_the_march_stimulus():
    operations = [Operation(3, True, 1), Operation(9, True, 0), Operation(3, False, 1)]
    sources = macro.march_stimulus(operations, CLOCK, 1.0)
    initial, found = model.changes(sources["din"])
    assert initial == 1
    moment = macro.edge_time(CLOCK, 0) + CLOCK.high / 2 + macro.STIMULUS_EDGE / 2
    assert found == [(pytest.approx(moment, abs=1e-15), 0)]

    initial, found = model.changes(sources["clk"])
    assert initial == 1
    assert found[1] == (pytest.approx(macro.edge_time(CLOCK, 0) + macro.STIMULUS_EDGE / 2, abs=1e-15), 1)


def test_changes_without_ramps():
    assert model.changes("0.0 1.0") == (1, [])


@pytest.mark.parametrize("text", [
    "",
    "0 0 1e-9",
    "0 0 1e-9 0 1.1e-9 1 2e-9",
    "0 0 1e-9 0 1.1e-9 0.5",
    "0 0 1e-9 1 1.1e-9 0",
    "0 0 1e-9 0 1.1e-9 0",
    "0 0 2e-9 0 2.1e-9 1 1e-9 1 1.1e-9 0",
    "1e-9 0 2e-9 0 2.1e-9 1",
    "0 0 1e-9 0 1.1e-9 one",
])
def test_garbled_pwl_fails(text):
    with pytest.raises(model.ModelError):
        model.changes(text)


# testbench

def test_testbench_times():
    operations = [Operation(0, True, 1, oe_pulse=True), Operation(5, False, 1)]
    text = model.testbench(operations, CLOCK, model.judge_times(operations, CLOCK))

    # absolute time of each statement
    now = 0
    times = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("#"):
            now += int(words[0][1:].rstrip(";"))
            words = words[1:]
        if words:
            times.setdefault(" ".join(words), now)
    assert times['$display("ugram dout 0 %b", DOUT);'] == round(macro.judge_time(CLOCK, 0) * 1e12)
    assert times['$display("ugram dout 1 %b", DOUT);'] == round(macro.judge_time(CLOCK, 1) * 1e12)
    half = macro.STIMULUS_EDGE / 2
    assert times["OE_B = 1'b1;"] == round((macro.edge_time(CLOCK, 1) + CLOCK.high + macro.OE_DELAY + half) * 1e12)
    assert times["ADDR[0] = 1'b1;"] == round((macro.edge_time(CLOCK, 0) + CLOCK.high / 2 + half) * 1e12)


def test_testbench_without_operations_fails():
    with pytest.raises(model.ModelError, match="at least one operation"):
        model.testbench([], CLOCK, [1e-9])


def test_negative_sampling_time_fails():
    with pytest.raises(model.ModelError, match="negative"):
        model.testbench([Operation(1, True, 1)], CLOCK, [-1e-9])


def test_testbench_refuses_a_bad_operation():
    with pytest.raises(model.ModelError, match="address 16"):
        model.testbench([Operation(16, True, 1)], CLOCK, [1e-9])


# parser

def test_parse():
    text = "VCD info: none\nugram dout 0 1\nugram dout 1 0\nugram dout 2 x\nugram dout 3 z\nbench.v:9: $finish called\n"
    assert model.parse(text, 4) == [1, 0, "x", "z"]


def test_parse_fewer_lines_fails():
    with pytest.raises(model.ModelError, match="3 samples printed for 4"):
        model.parse("ugram dout 0 1\nugram dout 1 0\nugram dout 2 1\n", 4)


def test_parse_in_time_order():
    assert model.parse("ugram dout 2 z\nugram dout 0 1\nugram dout 1 0\n", 3) == [1, 0, "z"]


def test_parse_more_lines_fails():
    with pytest.raises(model.ModelError, match="sample 2 is printed twice or is not one of the 2"):
        model.parse("ugram dout 0 1\nugram dout 1 0\nugram dout 2 1\n", 2)


@pytest.mark.parametrize("line", ["ugram dout 1 2", "ugram dout 1", "ugram dout 1 10", "ugram dout one 1",
                                  "ugram dout 1 X"])
def test_parse_garbled_line_fails(line):
    with pytest.raises(model.ModelError, match="garbled"):
        model.parse(f"ugram dout 0 1\n{line}\n", 2)


def test_parse_repeated_sample_fails():
    with pytest.raises(model.ModelError, match="sample 0 is printed twice"):
        model.parse("ugram dout 0 1\nugram dout 0 0\n", 2)


# comparison

OPERATIONS = [Operation(1, True, 1), Operation(6, True, 0), Operation(1, False, 1), Operation(6, False, 0)]


def test_matching_values():
    assert model.mismatches(OPERATIONS, [1, 0, 1, 0]) == []


def test_unequal_values_in_both_directions():
    assert model.mismatches(OPERATIONS, [1, 0, 0, 0]) == [2]
    assert model.mismatches(OPERATIONS, [1, 0, 1, 1]) == [3]
    assert model.mismatches(OPERATIONS, [0, 1, 1, 0]) == [0, 1]


@pytest.mark.parametrize("value", ["x", "z"])
def test_unknown_value_fails(value):
    with pytest.raises(model.ModelError, match=f"operation 2: DOUT is '{value}' where 1 is expected"):
        model.mismatches(OPERATIONS, [1, 0, value, 0])


def test_value_count_fails():
    with pytest.raises(model.ModelError, match="3 DOUT values for 4 operations"):
        model.mismatches(OPERATIONS, [1, 0, 1])


def test_inconsistent_operations_fail():
    with pytest.raises(macro.MacroError, match="reads 0 at address 1"):
        model.mismatches([Operation(1, True, 1), Operation(1, False, 0)], [1, 1])


# the model in Icarus Verilog

@pytest.mark.tools
def test_march_returns_the_data_of_each_operation(tmp_path):
    operations = macro.march()
    values = model.run(operations, macro.RELAXED, folder=tmp_path / "march")
    assert values == data(operations)
    assert model.mismatches(operations, values) == []


@pytest.mark.tools
def test_sampling_one_edge_early_disagrees_with_the_march(tmp_path):
    operations = macro.march()
    times = model.judge_times(operations, CLOCK, lambda clock, number: macro.judge_time(clock, number - 1))
    values = model.run(operations, CLOCK, times, folder=tmp_path / "early")
    assert values != data(operations)
    assert values == ["x", *data(operations)[:-1]]
    with pytest.raises(model.ModelError, match="operation 0: DOUT is 'x'"):
        model.mismatches(operations, values)


@pytest.mark.tools
def test_output_floats_while_oe_b_is_high(tmp_path):
    operations = [Operation(2, True, 1, oe_pulse=True), Operation(11, True, 0, oe_pulse=True),
                  Operation(2, False, 1), Operation(11, False, 0)]
    times = model.judge_times(operations, CLOCK) + [oe_middle(CLOCK, 0), oe_middle(CLOCK, 1)]
    values = model.run(operations, CLOCK, times, folder=tmp_path / "oe")
    assert values == [1, 0, 1, 0, "z", "z"]


@pytest.mark.tools
def test_read_of_a_word_never_written_is_unknown(tmp_path):
    operations = [Operation(4, True, 1), Operation(9, False, 0), Operation(4, False, 1)]
    assert model.run(operations, CLOCK, folder=tmp_path / "unwritten") == [1, "x", 1]


@pytest.mark.tools
def test_dout_register_starts_unknown(tmp_path):
    operations = [Operation(4, True, 1)]
    times = [macro.judge_time(CLOCK, -1), macro.judge_time(CLOCK, 0)]
    assert model.run(operations, CLOCK, times, folder=tmp_path / "start") == ["x", 1]


@pytest.mark.tools
def test_yosys_reads_the_model():
    tool = shutil.which("yosys")
    assert tool, "yosys is not on PATH"
    script = f"read_verilog {model.MODEL}; hierarchy -check -top ugram_sram16x1_hd; proc; check -assert"
    run = subprocess.run([tool, "-p", script], capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "warning" not in output.lower(), output


# failures of a run

@pytest.mark.tools
def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError, match="iverilog is not on PATH"):
        model.run(OPERATIONS, CLOCK, folder=tmp_path / "run")


@pytest.mark.tools
def test_missing_model_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no Verilog model"):
        model.run(OPERATIONS, CLOCK, folder=tmp_path / "run", model=tmp_path / "absent.v")


@pytest.mark.tools
def test_compile_error_fails(tmp_path):
    text = model.MODEL.read_text()
    broken = tmp_path / "broken.v"
    broken.write_text(text[: len(text) // 2])
    with pytest.raises(model.ModelError, match="iverilog exited with"):
        model.run(OPERATIONS, CLOCK, folder=tmp_path / "run", model=broken)


@pytest.mark.tools
def test_compile_warning_fails(tmp_path):
    narrow = edited_model(tmp_path, "input  wire [3:0] ADDR", "input  wire [2:0] ADDR")
    with pytest.raises(model.ModelError, match="iverilog printed warnings"):
        model.run(OPERATIONS, CLOCK, folder=tmp_path / "run", model=narrow)


@pytest.mark.tools
def test_run_that_ends_early_fails(tmp_path):
    early = edited_model(tmp_path, "endmodule", "initial #50 $finish;\n\nendmodule")
    with pytest.raises(model.ModelError, match="0 samples printed for 4"):
        model.run(OPERATIONS, CLOCK, folder=tmp_path / "run", model=early)


@pytest.mark.tools
def test_run_past_its_time_out_fails(tmp_path):
    endless = edited_model(tmp_path, "endmodule", "reg spin;\ninitial forever spin = !spin;\n\nendmodule")
    with pytest.raises(model.ModelError, match="vvp did not finish within 2 s"):
        model.run(OPERATIONS, CLOCK, folder=tmp_path / "run", model=endless, timeout=2.0)
