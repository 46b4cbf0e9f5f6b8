from __future__ import annotations

import argparse
import json
import math
import random
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from ugram import arcs, liberty, measure, ngspice
from ugram.kit import Kit, KitError

BENCH = ngspice.ROOT / "build" / "bench"
RUNS = BENCH / "run"

CELL = "mux2_1"
PIN = "S"
OUTPUT = "X"
SIDE = {"A0": 0, "A1": 1}
SEED = 1

TRAN = re.compile(r"^tran\s")
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)$")


class BenchError(Exception):
    pass


@dataclass
class Cost:
    points: int
    wall_time: float
    cost_per_point: float
    bare_transient_per_point: float
    load_time: float
    ratio: float
    cpu_per_point: float
    cpu_ratio: float
    first_analysis: float
    seed: int
    cell: str
    arc: str


def build_job(count: int) -> ngspice.Job:
    corner = arcs.Corner.open(Kit.from_environment())
    kit = corner.kit
    full = kit.full_name(CELL)
    spec = arcs.CELLS[CELL]
    states = [state for state in arcs.side_states(spec.outputs[OUTPUT], PIN, spec.inputs) if state.levels == SIDE]
    if len(states) != 1:
        raise BenchError(f"{full}: {PIN} does not steer {OUTPUT} with {SIDE}")
    state = states[0]
    context = arcs.combinational_context(corner, full, PIN, OUTPUT, state)

    # kit slew and load grid
    slews, loads = kit.table_index(corner.liberty_corner, full, OUTPUT)
    seconds = liberty.time_scale(corner.liberty["time_unit"])
    farads = liberty.capacitance_scale(corner.liberty["capacitive_load_unit"])
    grid = [(slew * seconds, load * farads) for slew in slews for load in loads]
    if not 1 <= count <= len(grid):
        raise BenchError(f"--points must lie between 1 and {len(grid)} (the kit's grid), not {count}")
    chosen = random.Random(SEED).sample(grid, count)

    points = [arcs.combinational_point(corner, slew, load, state.sense) for slew, load in chosen]
    return ngspice.Job(f"point_cost.{state.label}", "combinational.sp.j2", context, points,
                       arcs.COMBINATIONAL_MEASURES)


def run_ngspice(folder: Path, text: str) -> tuple[str, float]:
    """Runs one deck in a fresh folder, as ugram.ngspice does, and returns its output and wall time."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
    (folder / "deck.sp").write_text(text)
    start = time.perf_counter()
    completed = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", "deck.sp"], cwd=folder,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    wall = time.perf_counter() - start
    (folder / "ngspice.out").write_text(completed.stdout)
    if completed.returncode != 0:
        raise BenchError(f"ngspice exited with {completed.returncode} in {folder}")
    return completed.stdout, wall


def with_rusage(text: str, count: int) -> str:
    lines = text.splitlines(keepends=True)
    out = []
    for line in lines:
        out.append(line)
        if TRAN.match(line):
            out.append("rusage time\n")
    added = len(out) - len(lines)
    if added != count:
        raise BenchError(f"rendered deck holds {added} tran commands for {count} points")
    return "".join(out)


def load_only(text: str) -> str:
    """The deck without points, ended by quit.

    In batch mode ngspice exits with 1 and "no simulations run" after a
    control block that runs no analysis, so the block quits first.
    """
    lines = text.splitlines(keepends=True)
    ends = [index for index, line in enumerate(lines) if line.strip() == ".endc"]
    if len(ends) != 1:
        raise BenchError(f"rendered deck holds {len(ends)} .endc lines, not one")
    lines.insert(ends[0], "quit 0\n")
    return "".join(lines)


def analysis_times(output: str, count: int, where: Path) -> list[float]:
    """Time of each point's analysis, from the running totals that `rusage time` prints."""
    totals: list[float | None] = [None] * count
    point = None
    kept = []
    for number, raw in enumerate(output.splitlines(), start=1):
        line = raw.strip()
        marker = measure.MARKER.match(line)
        if marker:
            point = int(marker[1]) if marker[2] == "begin" else None
        found = ANALYSIS_TIME.match(line)
        if not found:
            kept.append(raw)
            continue
        if point is None or point >= count:
            raise BenchError(f"{where}, line {number}: analysis time outside every point ({raw!r})")
        if totals[point] is not None:
            raise BenchError(f"{where}, line {number}: second analysis time in point {point} ({raw!r})")
        try:
            value = float(found[1])
        except ValueError:
            raise BenchError(f"{where}, line {number}: analysis time is not a number ({raw!r})") from None
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"{where}, line {number}: analysis time {value} is not a finite time")
        totals[point] = value
    missing = [index for index, total in enumerate(totals) if total is None]
    if missing:
        raise BenchError(f"{where}: no analysis time for points {missing}")

    # every measure must be there, so that the bare run did the same work
    try:
        measure.parse("\n".join(kept), [arcs.COMBINATIONAL_MEASURES] * count, job=str(where))
    except measure.MeasureError as error:
        raise BenchError(f"bare run failed: {error}") from error

    # ngspice adds every analysis of a circuit into one total, so each point's time is a difference
    times = []
    previous = 0.0
    for index, total in enumerate(totals):
        if total < previous:
            raise BenchError(f"{where}: analysis total falls from {previous} to {total} at point {index}")
        times.append(total - previous)
        previous = total
    return times


def measure_cost(count: int) -> Cost:
    job = build_job(count)

    # table points, one worker
    # The job's CPU time is kept beside its wall time, because ngspice reports the bare transient in user
    # CPU time and other runs may share the cores.
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = time.process_time()
    start = time.perf_counter()
    ngspice.run(job, worker_count=1, runs=RUNS)
    wall = time.perf_counter() - start
    own = time.process_time() - own
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own + (after.ru_utime - children.ru_utime) + (after.ru_stime - children.ru_stime)
    if job.runs != 1:
        raise BenchError(f"the table run took {job.runs} ngspice runs ({job.retries} retries), "
                         "so it is no longer one load against one bare deck")

    # bare transient and loading alone
    bare_folder = RUNS / "bare"
    output, _ = run_ngspice(bare_folder, with_rusage(ngspice.render(job, job.points), count))
    times = analysis_times(output, count, bare_folder)
    load_folder = RUNS / "load"
    output, load = run_ngspice(load_folder, load_only(ngspice.render(job, [])))
    try:
        measure.parse(output, [], job=str(load_folder))
    except measure.MeasureError as error:
        raise BenchError(f"load run failed: {error}") from error

    bare = sum(times) / count
    if bare <= 0:
        raise BenchError(f"{bare_folder}: ngspice reports no analysis time at all")
    side = ", ".join(f"{name}={level}" for name, level in SIDE.items())
    return Cost(points=count, wall_time=wall, cost_per_point=wall / count, bare_transient_per_point=bare,
                load_time=load, ratio=wall / count / bare, cpu_per_point=cpu / count,
                cpu_ratio=cpu / count / bare, first_analysis=times[0], seed=SEED,
                cell=job.context["cell"], arc=f"{PIN} to {OUTPUT}, {side}")


def table(cost: Cost) -> str:
    rows = [
        ("N", f"{cost.points}"),
        ("wall time", f"{cost.wall_time:.3f} s"),
        ("cost per point", f"{cost.cost_per_point * 1e3:.1f} ms"),
        ("bare transient per point", f"{cost.bare_transient_per_point * 1e3:.1f} ms"),
        ("load time", f"{cost.load_time * 1e3:.1f} ms"),
        ("ratio", f"{cost.ratio:.2f}"),
        ("cpu per point", f"{cost.cpu_per_point * 1e3:.1f} ms"),
        ("cpu ratio", f"{cost.cpu_ratio:.2f}"),
    ]
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"{name:<{width}}  {value:>10}" for name, value in rows)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="cost of one table point against the bare transient")
    parser.add_argument("--points", type=int, default=24, help="points in the job (default 24)")
    arguments = parser.parse_args(argv)
    try:
        cost = measure_cost(arguments.points)
    except (BenchError, KitError, liberty.LibertyError, ngspice.SimulationError, arcs.ArcError) as error:
        print(f"point_cost: {error}", file=sys.stderr)
        return 1
    print(f"{cost.cell} {cost.arc}")
    print(table(cost))
    BENCH.mkdir(parents=True, exist_ok=True)
    (BENCH / "point_cost.json").write_text(json.dumps(asdict(cost), indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
