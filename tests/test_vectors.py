from pathlib import Path

import pytest

from ugram import cli, macro
from ugram.macro import MacroError, Operation

ROOT = Path(__file__).resolve().parent.parent


def parse(vector: str) -> tuple[bool, dict[str, int]]:
    judged = not vector.startswith("? ")
    words = vector.removeprefix("? ").split()
    return judged, {name: int(level) for name, level in (word.split("=") for word in words)}


def replay(vectors: list[str]) -> list[tuple[bool, dict[str, int]]]:
    """The level of every input after each vector, starting from all inputs at 0."""
    levels = {pin: 0 for pin in ("CLK", "OE_B") + macro.SIGNOFF_PINS}
    states = []
    for vector in vectors:
        judged, changes = parse(vector)
        assert set(changes) <= set(levels), vector
        levels.update(changes)
        states.append((judged, dict(levels)))
    return states


def test_each_operation_is_captured_by_its_own_rising_edge():
    operations = macro.march()
    states = replay(macro.signoff_vectors(operations))
    captured = []
    for before, after in zip(states, states[1:]):
        if before[1]["CLK"] == 0 and after[1]["CLK"] == 1:
            inputs = {pin: after[1][pin] for pin in macro.SIGNOFF_PINS}
            # the inputs were already at these levels a whole vector before the edge
            assert inputs == {pin: before[1][pin] for pin in macro.SIGNOFF_PINS}
            captured.append(inputs)
    # the edge that shows the last operation's word captures its inputs again
    expected = [macro.input_levels(operation) for operation in operations]
    assert captured == expected + expected[-1:]


def test_inputs_change_only_while_the_clock_falls_or_is_low():
    states = replay(macro.signoff_vectors(macro.march()))
    for before, after in zip(states, states[1:]):
        moved = [pin for pin in macro.SIGNOFF_PINS if before[1][pin] != after[1][pin]]
        assert not moved or after[1]["CLK"] == 0


def test_a_cycle_is_one_vector_high_and_two_low():
    states = replay(macro.signoff_vectors(macro.march()))
    clock = "".join(str(state[1]["CLK"]) for state in states[1:])
    assert clock == "1" + "001" * len(macro.march()) + "0"
    assert macro.RELAXED.high == pytest.approx(macro.VECTOR_STEP_NS * 1e-9)
    assert macro.RELAXED.low == pytest.approx(2 * macro.VECTOR_STEP_NS * 1e-9)


def test_dout_is_judged_from_the_first_word_on():
    vectors = macro.signoff_vectors(macro.march())
    judged = [parse(vector)[0] for vector in vectors]
    # power-up, the precharge and the cycle of operation 0 are not judged
    assert judged[:5] == [False] * 5 and all(judged[5:])


def test_oe_b_is_raised_once_with_dout_at_each_value():
    operations = macro.march()
    states = replay(macro.signoff_vectors(operations))
    raised = [number for number, (_, levels) in enumerate(states) if levels["OE_B"] == 1]
    assert len(raised) == 2
    # the vector that raises OE_B falls in the cycle after an operation with oe_pulse, whose word is on DOUT
    pulsed = [number for number, operation in enumerate(operations) if operation.oe_pulse]
    assert [(vector - 2) // 3 - 1 for vector in raised] == pulsed
    assert sorted(operations[number].data for number in pulsed) == [0, 1]


def test_vectors_refuse_an_invalid_march():
    with pytest.raises(MacroError, match="reads 1 at address 3"):
        macro.signoff_vectors([Operation(3, False, 1)])


CONFIG = "name = \"x\"\n\n[[cell]]\nname = \"slice\"\n{begin}\nold\n{end}\n[[fault]]\n"


def test_with_vectors_replaces_the_block():
    text = CONFIG.format(begin=macro.VECTORS_BEGIN, end=macro.VECTORS_END)
    updated = macro.with_vectors(text, ["? CLK=1", "CLK=0"])
    assert "old" not in updated and updated.endswith("[[fault]]\n")
    assert '    "? CLK=1",\n' in updated and f"step_ns = {macro.VECTOR_STEP_NS}\n" in updated
    assert macro.with_vectors(updated, ["? CLK=1", "CLK=0"]) == updated


@pytest.mark.parametrize("text", [
    CONFIG.format(begin="", end=macro.VECTORS_END),
    CONFIG.format(begin=macro.VECTORS_BEGIN, end=""),
    CONFIG.format(begin=macro.VECTORS_END, end=macro.VECTORS_BEGIN),
    CONFIG.format(begin=macro.VECTORS_BEGIN, end=macro.VECTORS_END) + macro.VECTORS_BEGIN + "\n",
])
def test_with_vectors_needs_both_markers_in_order(text):
    with pytest.raises(MacroError, match="marker lines"):
        macro.with_vectors(text, ["CLK=1"])


def test_vectors_command_checks_and_writes(tmp_path, capsys):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG.format(begin=macro.VECTORS_BEGIN, end=macro.VECTORS_END))
    assert cli.main(["vectors", "--config", str(path), "--check"]) == 1
    assert "not those of the march" in capsys.readouterr().err
    assert cli.main(["vectors", "--config", str(path)]) == 0
    assert cli.main(["vectors", "--config", str(path), "--check"]) == 0
    assert cli.main(["vectors", "--config", str(tmp_path / "absent.toml")]) == 1


def test_configuration_holds_the_march():
    assert cli.main(["vectors", "--config", str(ROOT / "signoff" / "ugram_hd.toml"), "--check"]) == 0
