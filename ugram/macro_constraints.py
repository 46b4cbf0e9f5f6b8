"""Setup and hold of the macro's registered inputs, on the input deck, with the pin check and the slice cross-check."""

from __future__ import annotations

import time
from pathlib import Path

from ugram import arcs, input_deck, macro, ngspice
from ugram.results import Cell, Pin, Timing

TESTS = ("setup", "hold")


class ConstraintError(Exception):
    pass


def reference_tables(corner: arcs.Corner, deck: Path, variant: str = "hd", rounds: int = 3,
                     tests: tuple[str, ...] = TESTS) -> tuple[list[Timing], list[str]]:
    """setup_rising and hold_rising of the reference pin on its deck, on the start grid with refinement."""
    bench = input_deck.register(corner, deck, variant)
    timings = []
    notes = []
    for test in tests:
        before = dict(ngspice.TOTALS)
        started = time.monotonic()
        timing, _ = arcs.constraint_table(bench, test, arcs.CONSTRAINT_SLEWS, arcs.CONSTRAINT_SLEWS,
                                          input_deck.LOAD, rounds)
        timings.append(timing)
        spent = {key: ngspice.TOTALS[key] - before[key] for key in before}
        notes.append(f"{input_deck.REFERENCE_PIN} {test}: {spent['points']} transients in {spent['runs']} ngspice "
                     f"runs, {time.monotonic() - started:.0f} s on {ngspice.workers()} workers, "
                     f"{spent['retries']} points again at half the step")
    return timings, notes


def constraint_cell(variant: str, timings: dict[str, list[Timing]], notes: list[str]) -> Cell:
    """The macro's constrained input pins, each with its setup_rising and hold_rising."""
    pins = []
    for name in input_deck.PINS:
        if name not in timings:
            raise ConstraintError(f"no setup and hold tables for {name}")
        kinds = sorted(timing.timing_type for timing in timings[name])
        if kinds != ["hold_rising", "setup_rising"]:
            raise ConstraintError(f"{name} holds {kinds}, not one setup_rising and one hold_rising")
        pins.append(Pin(name=name, direction="input", timing=list(timings[name])))
    return Cell(name=macro.slice_name(variant), area=0.0, pins=pins, notes=list(notes))
