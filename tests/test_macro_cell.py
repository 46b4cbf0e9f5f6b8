from pathlib import Path

import pytest

from ugram import arcs, cli, macro, macro_cell, ngspice, output_deck, results
from ugram.arcs import Corner
from ugram.kit import Kit
from ugram.macro import MacroError
from ugram.results import Table, Timing

SLEW = 0.12e-9
LOAD = 3.25e-15
VDD = 1.8
READ = {"ADDR[0]": 0, "ADDR[1]": 0, "ADDR[2]": 0, "ADDR[3]": 0, "DIN[0]": 0, "WE": 0}


pytestmark = pytest.mark.usefixtures("no_simulation")


@pytest.fixture(scope="module")
def corner() -> Corner:
    return Corner.open(Kit.from_environment())


@pytest.fixture(scope="module")
def slice_path(corner, tmp_path_factory) -> Path:
    return macro.write_netlist(corner.kit, tmp_path_factory.mktemp("slice") / "ugram_sram16x1_hd.sp")


@pytest.fixture(scope="module")
def runs(corner, slice_path) -> list[macro_cell.InputRun]:
    return macro_cell.input_runs(corner, slice_path, SLEW, LOAD)


def test_grid_is_the_ebufn_2_grid(corner):
    slews, loads = macro_cell.grid(corner)
    kit_slews, kit_loads = corner.kit.table_index(corner.liberty_corner, "sky130_fd_sc_hd__ebufn_2", "Z")
    assert slews == pytest.approx([slew * 1e-9 for slew in kit_slews])
    assert loads == pytest.approx([load * 1e-12 for load in kit_loads])
    assert len(slews) == len(loads) == 7


# in-place input capacitance

def test_one_job_per_pin_and_register_state(runs):
    assert [run.pin for run in runs] == list(macro_cell.INPUTS[:-1]) + ["OE_B", "OE_B"]
    assert [run.register_level for run in runs] == [None] * 7 + [0, 1]
    assert len({run.job.name for run in runs}) == len(runs)


def test_side_levels_of_each_pin(runs):
    states = {run.pin: [point["levels"] for point in run.job.points] for run in runs if run.pin != "OE_B"}
    assert states["CLK"] == [{**READ, "OE_B": 0}]
    for pin in ("ADDR[0]", "ADDR[3]", "DIN[0]", "WE"):
        others = {name: level for name, level in READ.items() if name != pin}
        assert states[pin] == [{"CLK": clock, **others, "OE_B": 0} for clock in (0, 1)], pin


def test_every_run_is_on_the_slice_with_the_dout_load(runs, slice_path):
    for run in runs:
        context = run.job.context
        assert context["cell"] == "ugram_sram16x1_hd"
        assert context["netlist"] == str(slice_path.resolve())
        assert context["connections"] == "clk addr0 addr1 addr2 addr3 din0 we oe_b dout0 vpwr vgnd"
        assert context["outputs"] == ["dout0"] and context["load"] == LOAD
        assert [point["slew"] for point in run.job.points] == [SLEW] * len(run.job.points)
        assert len(context["initial"]) == 2 * macro.ADDRESSES


def test_output_enable_runs_clock_the_stored_level(runs):
    for run in runs[-2:]:
        context = run.job.context
        level = run.register_level
        assert context["clock"] == "clk" and "CLK" not in run.job.points[0]["levels"]
        assert context["probes"] == [("driver_input", "x0.dout_q")]
        stored = dict(context["initial"])
        assert stored["x0.xcell_0_0.q"] == VDD * level and stored["x0.xcell_3_3.qb"] == VDD * (1 - level)
    for run in runs[:-2]:
        assert run.job.context["clock"] is None and run.job.context["probes"] == []


def fake_results(register_levels: dict[str, float]):
    """Capacitance of 1 fF per point index, and the DOUT register's output where a job probes it."""
    def run(job, *args, **kwargs):
        assert kwargs.get("worker_count") == 1
        out = []
        for index, _ in enumerate(job.points):
            values = {"charge_rise": -(index + 1) * 1e-15 * VDD, "charge_fall": (2 - index) * 1e-15 * VDD}
            if job.context["probes"]:
                values["driver_input"] = register_levels[job.name[-2:]]
            out.append(values)
        return out
    return run


def test_input_capacitance_by_pin(corner, slice_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_results({"q0": 0.0, "q1": VDD}))
    found = macro_cell.input_capacitance(corner, slice_path, SLEW, LOAD)
    assert list(found) == list(macro_cell.INPUTS)
    assert [len(entries) for entries in found.values()] == [1, 2, 2, 2, 2, 2, 2, 2]
    assert [entry["state"]["dout_q"] for entry in found["OE_B"]] == [0, 1]

    # the largest over the states, in both orders: CLK at 1 gives the larger rise and CLK at 0 the larger fall
    pin = results.Pin(name="ADDR[0]", direction="input")
    arcs.set_capacitance(pin, found["ADDR[0]"])
    assert (pin.rise_capacitance, pin.fall_capacitance) == (pytest.approx(2e-15), pytest.approx(2e-15))


@pytest.mark.parametrize("levels, which", [({"q0": 0.0181, "q1": VDD}, "q0"), ({"q0": 0.0, "q1": VDD - 0.0181}, "q1")])
def test_input_capacitance_register_that_did_not_take_the_level(corner, slice_path, monkeypatch, levels, which):
    monkeypatch.setattr(ngspice, "run", fake_results(levels))
    with pytest.raises(MacroError, match=f"oe_b.capacitance.\\d+.{which}: the DOUT register's output is at"):
        macro_cell.input_capacitance(corner, slice_path, SLEW, LOAD)


def test_input_capacitance_register_just_inside(corner, slice_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_results({"q0": 0.0179, "q1": VDD - 0.0179}))
    assert len(macro_cell.input_capacitance(corner, slice_path, SLEW, LOAD)["OE_B"]) == 2


# the cell

def fake_table(value: float) -> Table:
    return Table(index_1=[1e-11, 1e-10], index_2=[1e-15, 1e-14], values=[[value] * 2] * 2)


def fake_timing(pin: str, kind: str) -> Timing:
    return Timing(related_pin=pin, timing_type=kind, tables={key: fake_table(1e-10) for key in arcs.DELAY_TABLES})


@pytest.fixture
def measured(corner, tmp_path, monkeypatch):
    """characterise with every measurement replaced by a fixed value."""
    monkeypatch.setattr(macro_cell, "grid", lambda corner: ([1e-11, 1e-10, 2e-10, 5e-10], [1e-15, 1e-14]))
    monkeypatch.setattr(arcs, "clock_to_output_table",
                        lambda register, slews, loads, rounds: (fake_timing(register.clock, "rising_edge"), None))
    monkeypatch.setattr(arcs, "three_state_enable_table",
                        lambda driver, slews, loads, rounds: (fake_timing(driver.enable, "three_state_enable"),
                                                              None, 3e-11 / 1e-15))
    monkeypatch.setattr(arcs, "three_state_disable_table",
                        lambda driver, slews, loads, rounds: (fake_timing(driver.enable, "three_state_disable"),
                                                              None))
    monkeypatch.setattr(output_deck, "dout_capacitance", lambda corner, deck, slew, load, variant:
                        [{"state": {"OE_B": 1, "D": level}, "rise": 3e-15 + level * 1e-16, "fall": 3e-15}
                         for level in (0, 1)])
    monkeypatch.setattr(macro_cell, "input_capacitance", lambda corner, path, slew, load, variant: {
        pin: [{"state": {"X": 0}, "rise": 1e-15, "fall": 1.5e-15}] for pin in macro_cell.INPUTS})
    return macro_cell.characterise(corner, "hd", tmp_path / "macro", rounds=1)


def test_cell_pins(measured, tmp_path):
    assert measured.name == "ugram_sram16x1_hd" and measured.area == 0.0 and measured.ff is None
    assert [pin.name for pin in measured.pins] == ["CLK", "ADDR[0]", "ADDR[1]", "ADDR[2]", "ADDR[3]", "DIN[0]",
                                                   "WE", "OE_B", "DOUT[0]"]
    assert [pin.clock for pin in measured.pins] == [True] + [False] * 8
    assert {pin.direction for pin in measured.pins[:-1]} == {"input"}
    assert all(pin.max_transition == 5e-10 and pin.capacitance == pytest.approx(1.25e-15)
               for pin in measured.pins[:-1])
    assert (tmp_path / "macro" / "output_hd.sp").is_file()
    assert (tmp_path / "macro" / "ugram_sram16x1_hd.sp").is_file()


def test_cell_output(measured):
    output = measured.pin("DOUT[0]")
    assert (output.direction, output.three_state, output.function) == ("output", "OE_B", None)
    assert output.max_capacitance == 1e-14
    assert (output.rise_capacitance, output.fall_capacitance) == (pytest.approx(3.1e-15), pytest.approx(3e-15))
    assert [(timing.related_pin, timing.timing_type) for timing in output.timing] == [
        ("CLK", "rising_edge"), ("OE_B", "three_state_enable"), ("OE_B", "three_state_disable")]


def test_cell_notes_and_saved_result(measured, tmp_path):
    assert any("output deck ugram_output_hd" in note for note in measured.notes)
    assert any("settle 30.0 ps per fF" in note for note in measured.notes)
    assert measured.notes[-1].endswith("after 'timestep too small'")
    results.save(measured, tmp_path / "ugram_sram16x1_hd.json")
    assert results.load(tmp_path / "ugram_sram16x1_hd.json") == measured


def test_command_unknown_variant(tmp_path):
    with pytest.raises(SystemExit, match="unknown library variant nokit"):
        cli.main(["macro-output", "--variant", "nokit", "--results", str(tmp_path)])


def test_command_saves_the_cell(measured, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(macro_cell, "characterise", lambda corner, variant, folder, rounds: measured)
    assert cli.main(["macro-output", "--variant", "hd", "--results", str(tmp_path / "char"),
                     "--netlists", str(tmp_path / "macro")]) == 0
    assert results.load(tmp_path / "char" / "ugram_sram16x1_hd.json") == measured
    assert "ugram_sram16x1_hd characterised" in capsys.readouterr().out


def test_command_reports_a_deck_error(monkeypatch, tmp_path, capsys):
    def fail(corner, variant, folder, rounds):
        raise MacroError("the hd output deck takes its cells from sky130_fd_sc_hd")
    monkeypatch.setattr(macro_cell, "characterise", fail)
    assert cli.main(["macro-output", "--results", str(tmp_path)]) == 1
    assert "ugram: the hd output deck" in capsys.readouterr().err
