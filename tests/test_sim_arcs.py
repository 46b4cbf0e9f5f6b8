import dataclasses
import re
from pathlib import Path

import pytest

from ugram import arcs, mapping, ngspice, pulse
from ugram.kit import Kit

pytestmark = pytest.mark.sim

ROOT = Path(__file__).resolve().parent.parent
MUX = "sky130_fd_sc_hd__mux2_1"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
LOAD = 9e-15
CLOCK_SLEW = 0.05e-9
DATA_SLEW = 0.15e-9

# agreement of a run at half the time step
HALF_STEP = 0.5e-12

EPSILON_0 = 8.854e-12
SILICON_DIOXIDE = 3.9


@pytest.fixture(scope="module")
def corner():
    return arcs.Corner.open(Kit.from_environment())


@pytest.fixture(scope="module")
def half(corner):
    return dataclasses.replace(corner, step_scale=0.5)


@pytest.fixture(autouse=True)
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "RUNS", tmp_path / "run")


def gap(first, second) -> float:
    """Distance between two brackets, zero where they overlap."""
    low_1, high_1 = sorted((first.passing, first.failing))
    low_2, high_2 = sorted((second.passing, second.failing))
    return max(0.0, low_2 - high_1, low_1 - high_2)


# finding 3: capture at 10% push-out, at both ends of one bracket

def test_setup_value_captures_and_failing_end_does_not(corner):
    register = arcs.Register(corner, FLOP)
    point = (CLOCK_SLEW, DATA_SLEW)
    values, brackets = arcs.constraint_values(register, "ends", "setup", [point], LOAD)
    bracket = brackets[("rise", *point)]
    value = values[0]["rise_constraint"]

    assert 0 < bracket.passing - bracket.failing < 0.5e-12
    written, failing = register.capture("ends.check", [
        register.capture_point("setup", "rise", *point, value, LOAD),
        register.capture_point("setup", "rise", *point, bracket.failing, LOAD),
    ])
    assert written, f"the written setup {value * 1e12:.2f} ps does not capture within 10% push-out"
    assert not failing, f"the failing end {bracket.failing * 1e12:.2f} ps captures"


def test_push_out_window_is_ten_percent(corner):
    register = arcs.Register(corner, FLOP)
    reference = register.reference(CLOCK_SLEW, LOAD)
    spec = register.capture_point("setup", "rise", CLOCK_SLEW, DATA_SLEW, 1e-9, LOAD)
    test_edge = spec["t_edge"] + corner.ramp(CLOCK_SLEW) / 2
    assert spec["t_deadline"] - test_edge == pytest.approx(1.1 * reference.rise, rel=1e-9)


# finding 8: a run at half the time step for every arc kind

def test_combinational_half_step(corner, half):
    state = arcs.SideState({"A0": 1, "A1": 0}, "negative_unate")
    results = []
    for each in (corner, half):
        context = arcs.combinational_context(each, MUX, "S", "X", state)
        point = arcs.combinational_point(each, CLOCK_SLEW, LOAD, state.sense)
        results.append(arcs.run_combinational(each, f"half.{each.step_scale}", context, [point], False)[0])
    for key in arcs.DELAY_TABLES:
        assert abs(results[0][key] - results[1][key]) <= HALF_STEP, key


def test_clock_to_output_half_step(corner, half):
    results = [arcs.Register(each, FLOP).clock_to_output(f"half.{each.step_scale}", [(CLOCK_SLEW, LOAD)])[0]
               for each in (corner, half)]
    for key in arcs.DELAY_TABLES:
        assert abs(results[0][key] - results[1][key]) <= HALF_STEP, key


@pytest.mark.parametrize("test", ["setup", "hold"])
def test_constraint_bracket_half_step(corner, half, test):
    found = []
    for each in (corner, half):
        register = arcs.Register(each, FLOP)
        _, brackets = arcs.constraint_values(register, f"half.{test}.{each.step_scale}", test,
                                             [(CLOCK_SLEW, DATA_SLEW)], LOAD)
        found.append(brackets[("rise", CLOCK_SLEW, DATA_SLEW)])
    assert gap(*found) <= HALF_STEP, found


def test_pulse_width_bracket_half_step(corner, half):
    found = [arcs.run_searches(arcs.Register(each, FLOP), f"half.pulse.{each.step_scale}",
                               [arcs.Search("pulse_high", "rise", CLOCK_SLEW, arcs.SETTING_SLEW)], LOAD)[0]
             for each in (corner, half)]
    assert gap(*found) <= HALF_STEP, found


# capacitance against gate area

def gate_area(kit: Kit, cell: str, pin: str) -> dict[str, float]:
    """Gate area in square metres of every device whose gate is the pin, by model."""
    text = kit.spice_netlist().read_text()
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S).group(0)
    areas: dict[str, float] = {}
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or fields[2] != pin:
            continue
        sizes = dict(field.split("=") for field in fields[6:])
        width = float(sizes["w"].rstrip("u")) * 1e-12
        length = float(sizes["l"].rstrip("u")) * 1e-12
        areas[fields[5]] = areas.get(fields[5], 0.0) + width * length
    return areas


def oxide_thickness(kit: Kit, device: str) -> float:
    """toxe of the first bin of the model that the kit's device subcircuit instantiates."""
    models = kit.models_lib().parent / "continuous" / "models_fet.spice"
    text = models.read_text()
    body = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends", text, re.M | re.S).group(0)
    model = re.search(r"^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body, re.M).group(1)
    first = re.search(rf"^\.model\s+{model}\.1\s.*?toxe\s*=\s*(\S+)", text, re.M | re.S)
    return float(first.group(1))


def test_capacitance_against_gate_area(corner):
    areas = gate_area(corner.kit, MUX, "S")
    oxide = {model: oxide_thickness(corner.kit, model) for model in areas}
    assert all(3e-9 < thickness < 6e-9 for thickness in oxide.values()), oxide
    hand = sum(SILICON_DIOXIDE * EPSILON_0 / oxide[model] * area for model, area in areas.items())

    entries = arcs.pin_capacitance(corner, MUX, "S", ["A0", "A1"], ["X"], 0.5e-15, [0.12e-9],
                                   states=[{"A0": 0, "A1": 1}])
    for edge in arcs.EDGES:
        ratio = entries[0][edge] / hand
        assert 0.75 < ratio < 1.33, f"{edge}: {entries[0][edge] * 1e15:.3f} fF against {hand * 1e15:.3f} fF"


# pulse widths

@pytest.fixture(scope="module")
def widths(corner, tmp_path_factory):
    """Written low and high pulse widths of dfxtp_1 at one clock slew, as the characterisation finds them."""
    # a module fixture is set up before the per-test run folder, so it takes its own
    saved = ngspice.RUNS
    ngspice.RUNS = tmp_path_factory.mktemp("run")
    try:
        values, _ = arcs.pulse_width_values(arcs.Register(corner, FLOP), "widths", [CLOCK_SLEW], LOAD)
    finally:
        ngspice.RUNS = saved
    return values[0]["fall_constraint"], values[0]["rise_constraint"]


def test_pulses_thirty_percent_short_fail(corner, widths):
    low, high = widths
    register = arcs.Register(corner, FLOP)
    runs = [register.capture_point(test, edge, CLOCK_SLEW, arcs.SETTING_SLEW, 0.7 * width, LOAD)
            for test, width in (("pulse_high", high), ("pulse_low", low)) for edge in arcs.EDGES]
    outcomes = register.capture("short", runs)
    assert not all(outcomes[:2]), "the high pulse still captures both values 30% short of its written width"
    assert not all(outcomes[2:]), "the low pulse still captures both values 30% short of its written width"


def test_clock_at_both_written_minima_works(corner, widths):
    """Case B2: a high pulse at its written width after a low phase at its own, which follow a long high phase,
    captures both values."""
    low, high = widths
    register = arcs.Register(corner, FLOP)
    outcomes = register.capture("minima", [
        register.capture_point("pulse_high", edge, CLOCK_SLEW, arcs.SETTING_SLEW, high, LOAD, low)
        for edge in arcs.EDGES])
    assert all(outcomes), f"a clock {high * 1e12:.1f} ps high after {low * 1e12:.1f} ps low fails"


def test_period_bracket_half_step(corner, half, widths):
    """One period search at the duty-cycle split, between the sum of the written widths and 80% of it."""
    low, high = widths
    found = []
    for each in (corner, half):
        search = arcs.Search("period", "rise", CLOCK_SLEW, arcs.SETTING_SLEW, split="duty_of_minima",
                             widths=(high, low), ends=(high + low, 0.8 * (high + low)))
        found += arcs.run_searches(arcs.Register(each, FLOP), f"half.period.{each.step_scale}", [search], LOAD)
    assert gap(*found) <= HALF_STEP, found


def test_low_pulse_against_a_second_pattern(corner, widths):
    """The low width found after a high phase at the written high width, not held long."""
    low, high = widths
    register = arcs.Register(corner, FLOP)
    found = arcs.run_searches(register, "second", [
        arcs.Search("pulse_low", edge, CLOCK_SLEW, arcs.SETTING_SLEW, high) for edge in arcs.EDGES], LOAD)
    second = max(bracket.passing for bracket in found)
    assert abs(second - low) <= max(0.05 * low, 2e-12), (
        f"low pulse {low * 1e12:.1f} ps with the high phase held long, {second * 1e12:.1f} ps after a high "
        f"phase of {high * 1e12:.1f} ps")


def written(timing_type: str, table_name: str, slew: float) -> float:
    from ugram import liberty, table

    library = liberty.read_library(ROOT / "lib" / "ugram_cells_hd__tt_025C_1v80.lib")
    seconds, _ = liberty.library_scales(library)
    index, _, values = liberty.read_table(library, FLOP, "CLK", "CLK", timing_type, table_name)
    return table.interpolate([x * seconds for x in index], [], [v * seconds for v in values], slew)


# the fastest slews, a slew where the ramp sets the high width and the low width is functional, and one
# where the ramp sets both
WRITTEN_PERIOD_SLEWS = [0.01e-9, 0.05e-9, 0.08e-9, 0.15e-9]


@pytest.mark.parametrize("slew", WRITTEN_PERIOD_SLEWS)
def test_clock_at_the_written_period_works_at_each_split(corner, slew):
    """A clock at the written minimum_period, split from the written pulse widths as the plan states."""
    high = written("min_pulse_width", "rise_constraint", slew)
    low = written("min_pulse_width", "fall_constraint", slew)
    period = written("minimum_period", "rise_constraint", slew)
    register = arcs.Register(corner, FLOP)
    phases = {split: pulse.split_phases(split, period, high, low)[0] for split in pulse.SPLITS}
    outcomes = register.capture(f"period.{slew}", [
        register.capture_point("period", edge, slew, arcs.SETTING_SLEW, period, LOAD, phases[split])
        for split in pulse.SPLITS for edge in arcs.EDGES])
    failed = [(split, edge) for (split, edge), passed in
              zip([(split, edge) for split in pulse.SPLITS for edge in arcs.EDGES], outcomes) if not passed]
    assert not failed, f"a clock of {period * 1e12:.2f} ps at {slew * 1e9:g} ns fails at {failed}"
