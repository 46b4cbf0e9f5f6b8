"""The measured results of the macro cell ugram_sram16x1: output arcs on the output deck, input pins in place."""

from __future__ import annotations

import dataclasses
import itertools
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ugram import arcs, liberty, macro, ngspice, output_deck
from ugram.results import Cell, Pin

INPUTS = ("CLK", "ADDR[0]", "ADDR[1]", "ADDR[2]", "ADDR[3]", "DIN[0]", "WE", "OE_B")
OUTPUT = "DOUT[0]"
CLOCK = "CLK"
ENABLE = "OE_B"

_jobs = itertools.count()


def grid(corner: arcs.Corner) -> tuple[list[float], list[float]]:
    """The kit's slews and the loads of its ebufn_2 Z tables, in seconds and farads."""
    kit = corner.kit
    slews, loads = kit.table_index(corner.liberty_corner, kit.full_name("ebufn_2"), "Z")
    seconds = liberty.time_scale(corner.liberty["time_unit"])
    farads = liberty.capacitance_scale(corner.liberty["capacitive_load_unit"])
    return [slew * seconds for slew in slews], [load * farads for load in loads]


def side_levels() -> dict[str, int]:
    """Levels of the inputs other than CLK in a read of the deck's address, with the driver on."""
    return {**output_deck.read_inputs(), ENABLE: 0}


def cell_levels(corner: arcs.Corner, level: int) -> list[tuple[str, float]]:
    """.ic voltages that store level in every cell of the slice placed as x0."""
    nodes = []
    for address in range(macro.ADDRESSES):
        for name, stored in (("q", level), ("qb", 1 - level)):
            nodes.append(("x0." + macro.cell_node(address, name).split(".", 1)[1], stored * corner.vdd))
    return nodes


@dataclasses.dataclass
class InputRun:
    """One ngspice job of the in-place capacitance of an input, and the level its probe must show."""

    pin: str
    job: ngspice.Job
    register_level: int | None = None


def input_runs(corner: arcs.Corner, slice_path: Path, slew: float, load: float, variant: str = "hd"
               ) -> list[InputRun]:
    """The jobs of every input's capacitance on the whole slice, one job for each pin and register state.

    Every cell stores 0, and DOUT[0] carries the load. The address, data and write-enable pins are run
    with CLK held at 0 and at 1, and CLK with the other inputs at a read of address 0. OE_B is run with
    the DOUT register holding 0 and holding 1, which it takes from the bit line at one clock edge before
    the measured edges, so every cell stores that level in its run.
    """
    cell = macro.slice_name(variant)
    bench = dataclasses.replace(corner, netlists={**corner.netlists, cell: Path(slice_path)})
    levels = side_levels()
    runs = []
    for pin in INPUTS:
        name = f"{cell}.{pin.lower().replace('[', '').replace(']', '')}.capacitance.{next(_jobs)}"
        if pin == ENABLE:
            sides = [other for other in INPUTS if other not in (pin, CLOCK)]
            for level in (0, 1):
                job = arcs.capacitance_job(bench, cell, pin, sides, [OUTPUT], load, [slew],
                                           states=[{side: levels[side] for side in sides}],
                                           name=f"{name}.q{level}", clock=CLOCK,
                                           initial=cell_levels(corner, level),
                                           probes=[("driver_input", f"x0.{output_deck.DRIVER_INPUT}")])
                runs.append(InputRun(pin, job, level))
            continue
        sides = [other for other in INPUTS if other != pin]
        if pin == CLOCK:
            states = [{side: levels[side] for side in sides}]
        else:
            states = [{side: clock if side == CLOCK else levels[side] for side in sides} for clock in (0, 1)]
        job = arcs.capacitance_job(bench, cell, pin, sides, [OUTPUT], load, [slew], states=states, name=name,
                                   initial=cell_levels(corner, 0))
        runs.append(InputRun(pin, job))
    return runs


def input_capacitance(corner: arcs.Corner, slice_path: Path, slew: float, load: float, variant: str = "hd"
                      ) -> dict[str, list[dict]]:
    """Capacitance entries of every input of the slice, by pin.

    Each job runs on one worker, so that the slice netlist is read once for all points of a pin.
    """
    runs = input_runs(corner, slice_path, slew, load, variant)
    with ThreadPoolExecutor(max_workers=min(ngspice.workers(), len(runs))) as pool:
        results = list(pool.map(lambda run: ngspice.run(run.job, worker_count=1), runs))
    found: dict[str, list[dict]] = {pin: [] for pin in INPUTS}
    for run, values in zip(runs, results):
        for entry in arcs.capacitance_entries(corner, run.job, values):
            if run.register_level is not None:
                output_deck.check_rail(corner, entry["probes"]["driver_input"], run.register_level,
                                       f"{run.job.name}: the DOUT register's output")
                entry["state"] = {**entry["state"], output_deck.DRIVER_INPUT: run.register_level}
            found[run.pin].append(entry)
    return found


def characterise(corner: arcs.Corner, variant: str = "hd", folder: Path | None = None, rounds: int = 3) -> Cell:
    """The macro's measured results, before its Liberty is written; the area is left to the Liberty writer."""
    before = dict(ngspice.TOTALS)
    kit = corner.kit
    folder = Path(folder) if folder is not None else Path("build") / "macro" / variant
    deck = output_deck.write_deck(kit, folder / f"output_{variant}.sp", variant)
    slice_path = macro.write_netlist(kit, folder / f"{macro.slice_name(variant)}.sp", variant)
    slews, loads = grid(corner)
    slew = slews[arcs.CAPACITANCE_SLEW_INDEX]
    notes = [f"CLK to {OUTPUT}, {ENABLE} to {OUTPUT} and the {OUTPUT} capacitance were run on the output deck "
             f"{output_deck.deck_name(variant)}, and the input capacitances on the whole slice netlist"]

    # output arcs on the deck
    output = Pin(name=OUTPUT, direction="output", three_state=ENABLE, max_capacitance=max(loads))
    timing, _ = arcs.clock_to_output_table(output_deck.register(corner, deck, variant), slews, loads, rounds)
    output.timing.append(timing)
    driver = output_deck.driver(corner, deck, variant)
    timing, _, per_farad = arcs.three_state_enable_table(driver, slews, loads, rounds)
    output.timing.append(timing)
    notes.append(f"{ENABLE} to {OUTPUT} enable: runs settle {per_farad * 1e-15 / 1e-12:.1f} ps per fF")
    timing, _ = arcs.three_state_disable_table(driver, slews, loads, rounds)
    output.timing.append(timing)
    arcs.set_capacitance(output, output_deck.dout_capacitance(corner, deck, slew, loads[0], variant))

    # inputs in place
    pins = []
    for name, entries in input_capacitance(corner, slice_path, slew, loads[0], variant).items():
        pin = Pin(name=name, direction="input", clock=name == CLOCK, max_transition=max(slews))
        arcs.set_capacitance(pin, entries)
        pins.append(pin)
    notes.append("input capacitance is the largest over: CLK at 0 and 1 for ADDR, DIN and WE; the DOUT register "
                 "holding 0 and 1 for OE_B; the other inputs at a read of address 0 with OE_B low")

    spent = {key: ngspice.TOTALS[key] - before[key] for key in before}
    notes.append(f"{spent['points']} points in {spent['jobs']} jobs and {spent['runs']} ngspice runs; "
                 f"{spent['retries']} points ran again at half the step after 'timestep too small'"
                 f"{ngspice.reused(spent)}")
    return Cell(name=macro.slice_name(variant), area=0.0, pins=pins + [output], notes=notes)
