"""The ugram command."""

from __future__ import annotations

import argparse
import dataclasses
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ugram import (arcs, bisect, compare, crosscheck, liberty, macro, macro_cell, macro_liberty, mapping, measure,
                   ngspice, pulse, report, results, sample, studies, table)
from ugram.kit import Kit, KitError
from ugram.macro_clock import ClockError
from ugram.macro_constraints import ConstraintError
from ugram.sample import SampleError

LIBRARIES = {"hd": "sky130_fd_sc_hd"}
LIBERTY_CORNER = "tt_025C_1v80"


def library_name(variant: str) -> str:
    return f"ugram_cells_{variant}__{LIBERTY_CORNER}"


def open_corner(variant: str) -> arcs.Corner:
    if variant not in LIBRARIES:
        raise SystemExit(f"ugram: unknown library variant {variant}; known: {', '.join(LIBRARIES)}")
    kit = Kit.from_environment(library=LIBRARIES[variant])
    return arcs.Corner.open(kit, models="tt", liberty_corner=LIBERTY_CORNER)


def command_characterise(options: argparse.Namespace) -> int:
    corner = open_corner(options.library)
    folder = Path(options.results)
    for name in options.cells:
        cell = arcs.characterise(corner, name, rounds=options.rounds)
        results.save(cell, folder / f"{name}.json")
        print(f"ugram: {cell.name} characterised, results in {folder / (name + '.json')}")
    return 0


def command_liberty(options: argparse.Namespace) -> int:
    corner = open_corner(options.library)
    folder = Path(options.results)
    cells = [results.load(folder / f"{name}.json") for name in options.cells]
    liberty.write_library(Path(options.out), library_name(options.library), corner.liberty, cells,
                          command=options.command)
    print(f"ugram: wrote {options.out} with {len(cells)} cells")
    return 0


def command_macro_liberty(options: argparse.Namespace) -> int:
    corner = open_corner(options.variant)
    name = macro.slice_name(options.variant)
    cell = results.load(Path(options.results) / f"{name}.json")
    cell = macro_liberty.merge(cell, [results.load(Path(path)) for path in options.parts])
    parts = macro_liberty.write(corner.kit, corner.liberty, cell, Path(options.out), options.command,
                                options.variant, LIBERTY_CORNER)
    for part in parts:
        kind = "estimated" if part.estimated else "LEF"
        print(f"ugram: {part.count} x {part.name}, {part.each:.4f} um2 each ({kind})")
    print(f"ugram: {macro_liberty.area_sentence(parts)}")
    print(f"ugram: wrote {options.out} with {name}")
    return 0


def command_macro_crosscheck(options: argparse.Namespace) -> int:
    """The output deck against the whole slice, and CLK to DOUT against the sum of the cell tables."""
    from ugram import crosscheck, output_deck

    corner = open_corner(options.variant)
    folder = Path(options.netlists)
    netlist = macro.write_netlist(corner.kit, folder / f"{macro.slice_name(options.variant)}.sp", options.variant)
    deck = output_deck.write_deck(corner.kit, folder / f"{output_deck.deck_name(options.variant)}.sp", options.variant)
    started = time.monotonic()
    check, slice_values = crosscheck.cross_check(
        corner, netlist, lambda points: output_deck.clock_to_dout(corner, deck, points))
    seconds = time.monotonic() - started
    points = crosscheck.check_points(corner)
    middle = len(points) // 2
    summed = crosscheck.sum_check(liberty.read_library(Path(options.cells)), corner.kit, points[middle],
                                  slice_values[middle])
    text = "\n".join([
        "## Output deck against the slice", "",
        f"CLK to DOUT of the whole slice at a step of {crosscheck.SLICE_STEP * 1e12:g} ps and of the output deck, "
        f"at {len(points)} fixed points ({seconds:.0f} s). cell_rise and cell_fall must agree within "
        f"{crosscheck.AGREEMENT * 1e12:g} ps; transitions are reported.", "",
        check.markdown(),
        "## CLK to DOUT against the cell tables", "",
        summed.markdown()])
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    crosscheck.require_agreement(check)
    crosscheck.require_sum(summed)
    print(f"ugram: the output deck agrees with the slice, and CLK to DOUT with the cell tables; {out}")
    return 0


def command_macro_constraints(options: argparse.Namespace) -> int:
    """Setup and hold of the macro's registered inputs, with the slice cross-check and the pin check."""
    import json

    from ugram import macro_constraints

    corner = open_corner(options.variant)
    folder = Path(options.results)
    netlists = Path(options.netlists) if options.netlists else Path("build") / "macro" / options.variant
    own = {}
    for entry in options.own:
        pin, separator, path = entry.partition("=")
        if not separator or not path:
            raise SystemExit(f"ugram: --own takes PIN=PATH, not {entry!r}")
        own.setdefault(pin, []).append(Path(path))
    cell, checks = macro_constraints.characterise(corner, netlists, options.variant, options.rounds,
                                                  Path(options.reference) if options.reference else None,
                                                  folder / macro_constraints.REFERENCE, own)
    results.save(cell, folder / macro_constraints.RESULTS)
    checks_path = folder / macro_constraints.CHECKS
    checks_path.write_text(json.dumps(checks, indent=1) + "\n")
    print(f"ugram: {cell.name} setup and hold in {folder / macro_constraints.RESULTS}, the slice cross-check and "
          f"the pin check in {checks_path}")
    return 0


def command_macro_pin_tables(options: argparse.Namespace) -> int:
    """setup_rising and hold_rising of one registered input on its own deck, saved for macro-constraints --own."""
    from ugram import input_deck, macro_constraints

    corner = open_corner(options.variant)
    folder = Path(options.netlists) if options.netlists else Path("build") / "macro" / options.variant
    deck = input_deck.write_deck(corner.kit, input_deck.deck_path(folder, options.pin, options.variant), options.pin,
                                 options.variant)
    start = None
    if options.start:
        start, _ = macro_constraints.saved_tables([Path(options.start)], input_deck.REFERENCE_PIN, options.variant)
    timings, notes = macro_constraints.reference_tables(corner, deck, options.variant, options.rounds,
                                                        tuple(options.tests), pin=options.pin, start=start)
    if start is not None:
        notes.append(f"the grid searches of {options.pin} started around the values of "
                     f"{input_deck.REFERENCE_PIN} in {options.start}")
    cell = macro_constraints.pin_cell(options.variant, options.pin, timings, notes)
    results.save(cell, Path(options.out))
    print(f"ugram: setup and hold of {options.pin} in {options.out}")
    return 0


def command_macro_clock(options: argparse.Namespace) -> int:
    """min_pulse_width and minimum_period of the macro's CLK, on the whole slice."""
    import json

    from ugram import macro_clock

    corner = open_corner(options.variant)
    folder = Path(options.results)
    netlists = Path(options.netlists) if options.netlists else Path("build") / "macro" / options.variant
    netlist = macro.write_netlist(corner.kit, netlists / f"{macro.slice_name(options.variant)}.sp", options.variant)
    bench = macro_clock.slice_clock(corner, netlist, Path(options.macro), options.variant)
    cell, checks = macro_clock.characterise(bench, options.rounds, folder / macro_clock.WIDTHS)
    results.save(cell, folder / macro_clock.RESULTS)
    checks_path = folder / macro_clock.CHECKS
    checks_path.write_text(json.dumps(checks, indent=1) + "\n")
    print(f"ugram: {cell.name} pulse widths and period in {folder / macro_clock.RESULTS}, their splits in {checks_path}")
    return 0


def command_macro_report(options: argparse.Namespace) -> int:
    corner = open_corner(options.variant)
    parts = macro_liberty.slice_area(corner.kit)
    rows = ["| part | count | area each (um2) | source |", "| --- | --- | --- | --- |"]
    rows += [f"| {part.name} | {part.count} | {part.each:.4f} | {'estimate' if part.estimated else 'LEF SIZE'} |"
             for part in parts]
    area = [macro_liberty.area_sentence(parts), "", *rows]
    name = macro.slice_name(options.variant)
    constraints = None
    if options.constraints:
        from ugram import macro_constraints

        folder = Path(options.constraints)
        constraints = (folder / macro_constraints.RESULTS, folder / macro_constraints.CHECKS)
    clock = None
    if options.clock:
        from ugram import macro_clock

        folder = Path(options.clock)
        clock = (folder / macro_clock.RESULTS, folder / macro_clock.CHECKS)
    report.write_macro_report(corner, Path(options.results) / f"{name}.json", Path(options.crosscheck),
                              Path(options.out), area, Path(options.gate) if options.gate else None,
                              options.command, constraints, clock)
    print(f"ugram: wrote {options.out}")
    return 0


def command_specify(options: argparse.Namespace) -> int:
    corner = open_corner(options.variant)
    slew, load = macro_liberty.specify_point(corner.kit, corner.liberty, LIBERTY_CORNER)
    block = macro_liberty.specify_block(Path(options.lib), macro.slice_name(options.variant), slew, load,
                                        options.command)
    macro_liberty.write_specify(Path(options.model), block)
    print(f"ugram: wrote the specify block of {options.model} from {options.lib}")
    return 0


def command_report(options: argparse.Namespace) -> int:
    corner = open_corner(options.library)
    gate = Path(options.gate) if options.gate else None
    report.write_report(corner, options.cells, Path(options.results), Path(options.out), gate=gate,
                        plots=Path(options.plots), command=options.command)
    print(f"ugram: wrote {options.out}")
    return 0


def sample_library(variant: str, cell: str) -> tuple[str, str]:
    """The library that holds a cell of the sample list, and the cell's name in it."""
    if variant not in LIBRARIES:
        raise SampleError(f"unknown library variant {variant}; known: {', '.join(LIBRARIES)}")
    if cell == macro.slice_name(variant):
        return macro_liberty.library_name(variant, LIBERTY_CORNER), cell
    if cell in arcs.CELLS:
        return library_name(variant), f"{LIBRARIES[variant]}__{cell}"
    raise SampleError(f"ugram has no description of cell {cell}; it knows {', '.join(sorted(arcs.CELLS))} "
                      f"and the macro {macro.slice_name(variant)}")


def read_sample(path: Path, committed: Path = Path("lib")) -> dict[str, list[sample.Entry]]:
    """Entries of the CI sample list by library, each checked against its committed library."""
    if not path.is_file():
        raise SampleError(f"no CI sample list at {path}")
    entries: dict[str, list[sample.Entry]] = {}
    keys: dict[tuple, int] = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        try:
            entry = sample.parse_entry(line)
            if entry is None:
                continue
            entry = dataclasses.replace(entry, line=number)
            library, _ = sample_library(entry.variant, entry.cell)
            sample.rebuild_of(entry, arcs.CELLS.get(entry.cell))
        except SampleError as error:
            raise SampleError(f"{where}: {error}") from error
        if entry.key in keys:
            raise SampleError(f"{where}: {entry.label} is listed twice, first on line {keys[entry.key]}")
        keys[entry.key] = number
        entries.setdefault(library, []).append(entry)
    if not entries:
        raise SampleError(f"{path} lists nothing")

    # every named group must be in the committed library
    for library, listed in entries.items():
        found = sample.read_committed(committed / f"{library}.lib")
        for entry in listed:
            try:
                _, cell = sample_library(entry.variant, entry.cell)
                sample.committed_part(sample.find_cell(found.cells, cell, entry.label), entry)
            except SampleError as error:
                raise SampleError(f"{path}:{entry.line}: {error}") from error
    return entries


def command_sample(options: argparse.Namespace) -> int:
    listed = read_sample(Path(options.list), Path(options.committed))
    started = time.monotonic()
    corners: dict[str, arcs.Corner] = {}
    for name, entries in listed.items():
        variant = entries[0].variant
        if variant not in corners:
            corners[variant] = open_corner(variant)
        corner = corners[variant]
        path = Path(options.committed) / f"{name}.lib"
        committed = sample.read_committed(path)
        if committed.name != name:
            raise SampleError(f"{path} holds library {committed.name}, not {name}")
        sample.check_header(committed.header, corner.liberty, str(path))

        def report(outcome: sample.Outcome) -> None:
            print(f"ugram: {outcome.entry.label}: {outcome.points} points in {outcome.seconds:.1f} s, largest "
                  f"change against the committed library {outcome.change.text}", flush=True)

        cells, outcomes = sample.rebuild(corner, entries, committed, Path(options.results) / variant,
                                         report)
        out = Path(options.out) / f"{name}.lib"
        liberty.write_library(out, name, committed.header, cells, command="make sample",
                              memories=committed.memories)
        print(f"ugram: wrote {out} with {len(outcomes)} rebuilt entries in {sum(o.seconds for o in outcomes):.1f} s",
              flush=True)
    print(f"ugram: sample done in {time.monotonic() - started:.1f} s")
    return 0


def command_gate(options: argparse.Namespace) -> int:
    if options.lib is None and options.macro is None:
        raise SystemExit("ugram: the gate needs --lib, --macro or both")
    corner = open_corner(options.library)

    # a gate that stops leaves no report behind, so that an older one is never read as this run's
    out = Path(options.out)
    out.unlink(missing_ok=True)
    comparisons = []
    text = []
    if options.lib is not None:
        found, section = compare.run_gate(corner, Path(options.lib), options.cells)
        comparisons += found
        text.append(section)
    if options.macro is not None:
        found, section = compare.run_macro_gate(corner, Path(options.macro), out.parent / "macro" / options.library,
                                                options.library)
        comparisons += found
        text.append(section)
    if options.constraints:
        if options.macro is None:
            raise SystemExit("ugram: the setup and hold gate needs --macro")
        found, section = compare.macro_constraint_gate(corner, Path(options.macro),
                                                       out.parent / "macro" / options.library, options.library)
        comparisons += found
        text.append(section)
    if options.clock:
        if options.macro is None:
            raise SystemExit("ugram: the pulse-width and period gate needs --macro")
        found, section = compare.macro_clock_gate(corner, Path(options.macro), out.parent / "macro" / options.library,
                                                  options.library)
        comparisons += found
        text.append(section)
    misses = [item for item in comparisons if not item.passed]
    summary = (f"{len(comparisons)} points compared, {len(misses)} missed. Bounds: setup and hold 5 ps; "
               f"pulse width, period and three_state_disable 5% or 2 ps; capacitance 5%.\n")
    libraries = " and ".join(path for path in (options.lib, options.macro) if path is not None)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"# Unseen-point gate of {libraries}\n\n{summary}\n" + "\n".join(text))
    print("\n".join(text))
    print(summary)
    return 1 if misses else 0


def command_march(options: argparse.Namespace) -> int:
    corner = open_corner(options.library)
    path = macro.write_netlist(corner.kit, Path(options.netlist), options.library)
    operations = macro.march()
    steps = (macro.MARCH_STEP, macro.FINE_STEP)

    def one(step: float):
        start = time.monotonic()
        result = macro.run_march(corner, path, operations, clock=macro.MEASURING, step=step,
                                 name=f"march.{options.library}.{step * 1e12:g}ps",
                                 variant=options.library, measured_read=macro.MEASURED_READ)
        return result, time.monotonic() - start

    with ThreadPoolExecutor(max_workers=2) as pool:
        done = dict(zip(steps, pool.map(one, steps)))
    results = {step: done[step][0] for step in steps}
    walls = {step: done[step][1] for step in steps}
    comparison = macro.compare_steps(operations, results[steps[0]], results[steps[1]], corner.vdd)
    bench = studies.run_bench(studies.Variant("nominal"), corner.kit, Path(options.netlist).parent / "bench")
    text = macro.march_report(operations, macro.MEASURING, results, walls, comparison, bench.figures,
                              options.command, path)
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    failed = [f"{step * 1e12:g} ps: wrong reads at {results[step].wrong}" for step in steps if results[step].wrong]
    if not comparison.agrees:
        failed.append(f"the steps disagree: reads {comparison.differing_reads}, bit lines "
                      f"{comparison.largest_bit_line * 1e3:.2f} mV")
    if failed:
        print("ugram: the march failed: " + "; ".join(failed), file=sys.stderr)
        return 1
    return 0


def command_macro_output(options: argparse.Namespace) -> int:
    corner = open_corner(options.variant)
    folder = Path(options.netlists) if options.netlists else Path("build") / "macro" / options.variant
    started = time.monotonic()
    cell = macro_cell.characterise(corner, options.variant, folder, rounds=options.rounds)
    path = Path(options.results) / f"{cell.name}.json"
    results.save(cell, path)
    print(f"ugram: {cell.name} characterised in {time.monotonic() - started:.0f} s, results in {path}")
    for note in cell.notes:
        print(f"ugram: {note}")
    return 0


def command_map(options: argparse.Namespace) -> int:
    out = Path(options.out)
    out.unlink(missing_ok=True)
    work = Path(options.work) if options.work else out.with_suffix("")
    result = mapping.run(Path(options.lib), work, timeout=options.timeout)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(mapping.summary(result))
    cells = ", ".join(f"{count} {name}" for name, count in sorted(result.cells.items()))
    print(f"ugram: mapped onto {options.lib}: {cells}")
    print(f"ugram: worst setup slack {result.timing.worst_max:.4f} ns, worst hold slack "
          f"{result.timing.worst_min:.4f} ns, summary in {out}")
    return 0


def command_array(options: argparse.Namespace) -> int:
    out = Path(options.out)
    out.unlink(missing_ok=True)
    work = Path(options.work) if options.work else out.with_suffix("")
    array = mapping.run_array(Path(options.lib), work, timeout=options.timeout, period=options.period)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(mapping.array_summary(array))
    slacks = ", ".join(f"{mapping.ARRAY_REPORTS[name]} {slack:.4f}" for name, slack in array.timing.slacks.items())
    print(f"ugram: the array of {mapping.ARRAY_SLICES} slices linked and timed at {array.period:g} ns: {slacks} (ns)")
    print(f"ugram: summary in {out}")
    return 0


def command_bitcell(options: argparse.Namespace) -> int:
    kit = Kit.from_environment()
    version = studies.ngspice_version()
    started = time.monotonic()
    outcomes = studies.run_study(kit, Path(options.runs))
    seconds = time.monotonic() - started
    for outcome in outcomes:
        figures = ", ".join(f"{name} {outcome.figures[name]:g}" for name in studies.FIGURES)
        print(f"ugram: {outcome.variant.model_set} {outcome.variant.name}: {figures}")
    print(f"ugram: {len(outcomes)} bit-cell runs in {seconds:.1f} s")

    plots = studies.plot_study(outcomes, Path(options.plots))
    write_end = studies.write_fault_end_q(outcomes)
    text = studies.bitcell_report(outcomes, plots, write_end, kit, version, Path(options.runs),
                                  command=options.command)
    studies.write_bitcell_report(Path(options.out), text)
    print(f"ugram: wrote {options.out} and {len(plots)} plots in {options.plots}")
    return 0


def command_netlist(options: argparse.Namespace) -> int:
    corner = open_corner(options.library)
    path = macro.write_netlist(corner.kit, Path(options.out), options.library)
    print(f"ugram: wrote {path}")
    return 0


def command_vectors(options: argparse.Namespace) -> int:
    """Writes the march into the configuration as signoff's vector sequence, or checks that it is there."""
    path = Path(options.config)
    try:
        text = path.read_text()
    except OSError as error:
        raise macro.MacroError(f"cannot read {path}: {error}") from error
    updated = macro.with_vectors(text, macro.signoff_vectors(macro.march()))
    if options.check:
        if updated != text:
            raise macro.MacroError(f"the vectors in {path} are not those of the march; run ugram vectors")
        print(f"ugram: the vectors in {path} are the march's")
        return 0
    path.write_text(updated)
    print(f"ugram: wrote the march's vectors into {path}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="ugram")
    commands = parser.add_subparsers(dest="command_name", required=True)

    characterise = commands.add_parser("characterise", help="measure the tables of kit cells")
    characterise.add_argument("--library", default="hd")
    characterise.add_argument("--cells", nargs="+", default=sorted(arcs.CELLS))
    characterise.add_argument("--rounds", type=int, default=3)
    characterise.add_argument("--results", required=True)
    characterise.set_defaults(run=command_characterise)

    write = commands.add_parser("liberty", help="write the Liberty file of characterised cells")
    write.add_argument("--library", default="hd")
    write.add_argument("--cells", nargs="+", default=sorted(arcs.CELLS))
    write.add_argument("--results", required=True)
    write.add_argument("--out", required=True)
    write.add_argument("--command", default="make lib")
    write.set_defaults(run=command_liberty)

    memory = commands.add_parser("macro-liberty", help="write the Liberty file of the macro from its results")
    memory.add_argument("--variant", default="hd")
    memory.add_argument("--results", required=True)
    memory.add_argument("--out", required=True)
    memory.add_argument("--parts", nargs="*", default=[],
                        help="results measured apart (constraints, clock checks) whose groups join the cell")
    memory.add_argument("--command", default="make lib")
    memory.set_defaults(run=command_macro_liberty)

    specify = commands.add_parser("specify", help="write the Verilog model's specify block from the macro's Liberty")
    specify.add_argument("--variant", default="hd")
    specify.add_argument("--lib", required=True)
    specify.add_argument("--model", required=True)
    specify.add_argument("--command", default="make lib")
    specify.set_defaults(run=command_specify)

    written = commands.add_parser("report", help="write the short report of a characterisation run")
    written.add_argument("--library", default="hd")
    written.add_argument("--cells", nargs="+", default=sorted(arcs.CELLS))
    written.add_argument("--results", required=True)
    written.add_argument("--out", required=True)
    written.add_argument("--gate", default=None)
    written.add_argument("--plots", default="build/report")
    written.add_argument("--command", default="make lib")
    written.set_defaults(run=command_report)

    rebuilt = commands.add_parser("sample", help="rebuild the CI sample")
    rebuilt.add_argument("--list", default="signoff/ci_sample")
    rebuilt.add_argument("--committed", default="lib")
    rebuilt.add_argument("--results", required=True)
    rebuilt.add_argument("--out", required=True)
    rebuilt.set_defaults(run=command_sample)

    gate = commands.add_parser("gate", help="compare a written library with fresh runs at unseen points")
    gate.add_argument("--library", default="hd")
    gate.add_argument("--lib", default=None, help="the cell library")
    gate.add_argument("--macro", default=None, help="the macro library of the same variant")
    gate.add_argument("--constraints", action="store_true",
                      help="also run the macro's setup and hold at their unseen points on the input deck")
    gate.add_argument("--clock", action="store_true",
                      help="also run the macro's pulse widths and period at unseen slews on the whole slice")
    gate.add_argument("--cells", nargs="+", default=sorted(arcs.CELLS))
    gate.add_argument("--out", required=True)
    gate.set_defaults(run=command_gate)

    output = commands.add_parser("macro-output", help="measure the macro's output arcs and pin capacitances")
    output.add_argument("--variant", default="hd")
    output.add_argument("--results", required=True)
    output.add_argument("--netlists", default=None, help="folder of the slice and output deck netlists, "
                        "by default build/macro/VARIANT")
    output.add_argument("--rounds", type=int, default=3)
    output.set_defaults(run=command_macro_output)

    mapped = commands.add_parser("map", help="map the design in synth/ onto a library and time it in OpenSTA")
    mapped.add_argument("--lib", required=True)
    mapped.add_argument("--out", required=True)
    mapped.add_argument("--work", default=None, help="folder of the run, by default --out without its suffix")
    mapped.add_argument("--timeout", type=float, default=mapping.TIMEOUT, help="seconds allowed to each tool")
    mapped.set_defaults(run=command_map)

    array = commands.add_parser("array", help="read the macro and the 16 by 4 array in Yosys and time it in OpenSTA")
    array.add_argument("--lib", required=True)
    array.add_argument("--out", required=True)
    array.add_argument("--work", default=None, help="folder of the run, by default --out without its suffix")
    array.add_argument("--period", type=float, default=mapping.ARRAY_PERIOD, help="clock period in ns")
    array.add_argument("--timeout", type=float, default=mapping.TIMEOUT, help="seconds allowed to each tool")
    array.set_defaults(run=command_array)

    bitcell = commands.add_parser("bitcell", help="run the bit-cell study and write its report")
    bitcell.add_argument("--out", required=True)
    bitcell.add_argument("--plots", required=True)
    bitcell.add_argument("--runs", required=True)
    bitcell.add_argument("--command", default="make lib")
    bitcell.set_defaults(run=command_bitcell)

    walk = commands.add_parser("march", help="run the slice march at the march step and a fine step")
    walk.add_argument("--library", default="hd")
    walk.add_argument("--netlist", default="build/macro/hd/ugram_sram16x1_hd.sp")
    walk.add_argument("--out", required=True)
    walk.add_argument("--command", default="make lib")
    walk.set_defaults(run=command_march)

    crossed = commands.add_parser("macro-crosscheck",
                                  help="check the output deck against the slice and the sum of the cell tables")
    crossed.add_argument("--variant", default="hd")
    crossed.add_argument("--netlists", default="build/macro/hd")
    crossed.add_argument("--cells", default="lib/ugram_cells_hd__tt_025C_1v80.lib")
    crossed.add_argument("--out", required=True)
    crossed.set_defaults(run=command_macro_crosscheck)

    constrained = commands.add_parser("macro-constraints",
                                      help="measure setup and hold of the macro's registered inputs")
    constrained.add_argument("--variant", default="hd")
    constrained.add_argument("--results", required=True)
    constrained.add_argument("--netlists", default=None, help="folder of the slice and input deck netlists, "
                             "by default build/macro/VARIANT")
    constrained.add_argument("--reference", default=None,
                             help="saved tables of ADDR[0] to take instead of measuring them again")
    constrained.add_argument("--own", action="append", default=[], metavar="PIN=PATH",
                             help="saved tables of a pin that differs from ADDR[0], from macro-pin-tables; a pin may take one file of "
                             "setup and one of hold")
    constrained.add_argument("--rounds", type=int, default=3)
    constrained.set_defaults(run=command_macro_constraints)

    pinned = commands.add_parser("macro-pin-tables", help="measure one input pin's own setup and hold tables")
    pinned.add_argument("--variant", default="hd")
    pinned.add_argument("--pin", required=True)
    pinned.add_argument("--out", required=True)
    pinned.add_argument("--netlists", default=None, help="folder of the input deck, by default build/macro/VARIANT")
    pinned.add_argument("--tests", nargs="+", choices=["setup", "hold"], default=["setup", "hold"])
    pinned.add_argument("--start", default=None,
                        help="saved tables of ADDR[0] (reference.json), around whose values the grid searches start")
    pinned.add_argument("--rounds", type=int, default=3)
    pinned.set_defaults(run=command_macro_pin_tables)

    clocked = commands.add_parser("macro-clock", help="measure the macro's pulse widths and period on the slice")
    clocked.add_argument("--variant", default="hd")
    clocked.add_argument("--results", required=True)
    clocked.add_argument("--macro", required=True, help="the macro library whose CLK to DOUT the runs are held to")
    clocked.add_argument("--netlists", default=None, help="folder of the slice netlist, by default build/macro/VARIANT")
    clocked.add_argument("--rounds", type=int, default=3)
    clocked.set_defaults(run=command_macro_clock)

    reported = commands.add_parser("macro-report", help="write the short report of the macro's characterisation")
    reported.add_argument("--variant", default="hd")
    reported.add_argument("--results", required=True)
    reported.add_argument("--crosscheck", required=True)
    reported.add_argument("--clock", default=None,
                          help="folder of the pulse-width and period results and their checks, from macro-clock")
    reported.add_argument("--gate", default=None)
    reported.add_argument("--constraints", default=None,
                          help="folder of the setup and hold results and their checks, from macro-constraints")
    reported.add_argument("--out", required=True)
    reported.add_argument("--command", default="make lib")
    reported.set_defaults(run=command_macro_report)

    netlist = commands.add_parser("netlist", help="write the slice netlist")
    netlist.add_argument("--library", default="hd")
    netlist.add_argument("--out", default="build/macro/hd/ugram_sram16x1_hd.sp")
    netlist.set_defaults(run=command_netlist)

    vectors = commands.add_parser("vectors", help="write the march into a signoff configuration as its vectors")
    vectors.add_argument("--config", required=True)
    vectors.add_argument("--check", action="store_true", help="only check that the configuration holds them")
    vectors.set_defaults(run=command_vectors)

    options = parser.parse_args(argv)
    try:
        return options.run(options)
    except (arcs.ArcError, liberty.LibertyError, results.ResultError, KitError, ngspice.SimulationError,
            measure.MeasureError, bisect.BisectError, table.TableError, SampleError, compare.GateError,
            report.ReportError, mapping.MappingError, macro.MacroError, macro_liberty.MacroLibertyError,
            studies.StudyError, crosscheck.CrossCheckError, ConstraintError, ClockError, pulse.PulseError) as error:
        print(f"ugram: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
