from __future__ import annotations

import argparse
import json
import os
import resource
import sys
import time
from dataclasses import asdict, dataclass, field

from ugram import arcs, macro, ngspice, studies
from ugram.kit import Kit, KitError

BENCH = ngspice.ROOT / "build" / "bench"
RUNS = BENCH / "run"
NETLIST = BENCH / "slice_cost" / "ugram_sram16x1_hd.sp"

OPERATIONS = 6
STEPS = (8e-12, 20e-12, 50e-12)

# the run that only reads the netlist and the models
LOAD_STOP = 1e-9
LOAD_STEP = 10e-12


class BenchError(Exception):
    pass


@dataclass
class Run:
    step: float
    retries: int
    simulated: float
    wall: float
    cpu: float
    wall_per_ns: float
    transient_per_ns: float
    cpu_per_ns: float


@dataclass
class Cost:
    operations: int
    clock_high: float
    clock_low: float
    netlist_write: float
    load_wall: float
    load_cpu: float
    runs: list[Run] = field(default_factory=list)
    ngspice: str = ""
    cores: int = 0
    affinity: int = 0


def timed(job: ngspice.Job) -> tuple[dict[str, float], float, float]:
    """The measures of a one-point job on one worker, with its wall time and the CPU time of ngspice.

    The times include every retry at half the step, as they do in a table run.
    """
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    values = ngspice.run(job, worker_count=1, runs=RUNS)[0]
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - children.ru_utime) + (after.ru_stime - children.ru_stime)
    return values, wall, cpu


def measure_cost(steps: tuple[float, ...]) -> Cost:
    corner = arcs.Corner.open(Kit.from_environment())
    start = time.perf_counter()
    macro.write_netlist(corner.kit, NETLIST)
    cost = Cost(operations=OPERATIONS, clock_high=macro.RELAXED.high, clock_low=macro.RELAXED.low,
                netlist_write=time.perf_counter() - start, load_wall=0.0, load_cpu=0.0,
                ngspice=studies.ngspice_version(), cores=os.cpu_count() or 0,
                affinity=len(os.sched_getaffinity(0)))
    operations = macro.march()[:OPERATIONS]

    # netlist and models alone: the same deck, stopped after 1 ns with nothing measured
    job = macro.march_job(corner, NETLIST, operations, step=LOAD_STEP, name="slice_cost.load")
    job.points[0].update(tstop=LOAD_STOP, dout=[], samples=[])
    job.measures = []
    _, cost.load_wall, cost.load_cpu = timed(job)
    if job.retries:
        raise BenchError(f"the 1 ns run needed {job.retries} retries")

    for step in steps:
        job = macro.march_job(corner, NETLIST, operations, step=step, name=f"slice_cost.{step * 1e12:g}ps")
        values, wall, cpu = timed(job)
        levels = [values[name] for name, _ in job.points[0]["dout"]]
        wrong = macro.judge(operations, levels, corner.vdd)
        if wrong:
            raise BenchError(f"job {job.name} read wrong values at operations {wrong}")
        simulated = job.points[0]["tstop"]

        # every ngspice run of the job reads the netlist once
        transient = (simulated - LOAD_STOP) * 1e9
        cost.runs.append(Run(step=step, retries=job.retries, simulated=simulated, wall=wall, cpu=cpu,
                             wall_per_ns=wall / (simulated * 1e9),
                             transient_per_ns=(wall - job.runs * cost.load_wall) / transient,
                             cpu_per_ns=(cpu - job.runs * cost.load_cpu) / transient))
    return cost


def table(cost: Cost) -> str:
    rows = [("step", "retries", "simulated", "wall", "wall per ns", "transient per ns", "cpu per ns")]
    for run in cost.runs:
        rows.append((f"{run.step * 1e12:g} ps", f"{run.retries}", f"{run.simulated * 1e9:.0f} ns",
                     f"{run.wall:.1f} s", f"{run.wall_per_ns:.3f} s", f"{run.transient_per_ns:.3f} s",
                     f"{run.cpu_per_ns:.3f} s"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(text.rjust(width) for text, width in zip(row, widths)) for row in rows]
    lines += [
        "",
        f"netlist write      {cost.netlist_write:.2f} s",
        f"load run (1 ns)    {cost.load_wall:.2f} s wall, {cost.load_cpu:.2f} s cpu",
        f"{cost.ngspice}, {cost.affinity} of {cost.cores} cores",
    ]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="cost of the slice march per simulated ns at each maximum step")
    parser.add_argument("--steps", type=float, nargs="+", default=[step * 1e12 for step in STEPS],
                        help="maximum steps in ps (default 8 20 50)")
    arguments = parser.parse_args(argv)
    try:
        cost = measure_cost(tuple(step * 1e-12 for step in arguments.steps))
    except (BenchError, KitError, macro.MacroError, ngspice.SimulationError, studies.StudyError) as error:
        print(f"slice_cost: {error}", file=sys.stderr)
        return 1
    print(f"{cost.operations} operations of the march at {cost.clock_high * 1e9:g} ns high "
          f"and {cost.clock_low * 1e9:g} ns low, one worker")
    print(table(cost))
    BENCH.mkdir(parents=True, exist_ok=True)
    (BENCH / "slice_cost.json").write_text(json.dumps(asdict(cost), indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
