from __future__ import annotations

import argparse
import json
import os
import resource
import sys
import time

from ugram import arcs, crosscheck, liberty, macro, ngspice, studies
from ugram.kit import Kit, KitError

BENCH = ngspice.ROOT / "build" / "bench"
RUNS = BENCH / "run"
NETLIST = BENCH / "slice_crosscheck" / "ugram_sram16x1_hd.sp"
LIBRARY = ngspice.ROOT / "lib" / "ugram_cells_hd__tt_025C_1v80.lib"

# the sum check runs at the middle point of the cross-check
SUM_POINT = 1


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="the slice side of the CLK to DOUT cross-check, timed, "
                                                 "with the sum check at the middle point")
    parser.parse_args(argv)
    try:
        corner = arcs.Corner.open(Kit.from_environment())
        macro.write_netlist(corner.kit, NETLIST)
        points = crosscheck.check_points(corner)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        retries = ngspice.TOTALS["retries"]
        start = time.perf_counter()
        values = crosscheck.slice_clock_to_output(corner, NETLIST, points, name="slice_crosscheck", runs=RUNS)
        wall = time.perf_counter() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - children.ru_utime) + (after.ru_stime - children.ru_stime)
        retries = ngspice.TOTALS["retries"] - retries
        summed = crosscheck.sum_check(liberty.read_library(LIBRARY), corner.kit, points[SUM_POINT],
                                      values[SUM_POINT])
    except (KitError, macro.MacroError, ngspice.SimulationError, crosscheck.CrossCheckError,
            liberty.LibertyError) as error:
        print(f"slice_crosscheck: {error}", file=sys.stderr)
        return 1

    simulated = sum(crosscheck.slice_point(corner, slew, load)["tstop"] for slew, load in points)
    print(f"{len(points)} points in one ngspice job at a {crosscheck.SLICE_STEP * 1e12:g} ps step: "
          f"{wall:.1f} s wall, {cpu:.1f} s cpu, {simulated * 1e9:.1f} ns simulated, {retries} retries at half the step, "
          f"{studies.ngspice_version()}, {len(os.sched_getaffinity(0))} of {os.cpu_count()} cores")
    print()
    print("| clock slew | load | cell_rise | cell_fall | rise_transition | fall_transition |")
    print("| --- | --- | --- | --- | --- | --- |")
    for (slew, load), entry in zip(points, values):
        print(f"| {slew * 1e9:.4g} ns | {load * 1e15:.4g} fF | " + " | ".join(
            f"{entry[key] * 1e12:.2f} ps" for key in crosscheck.QUANTITIES) + " |")
    print()
    print(summed.markdown())

    BENCH.mkdir(parents=True, exist_ok=True)
    result = {"points": points, "values": values, "wall": wall, "cpu": cpu, "simulated": simulated, "retries": retries,
              "sum": {edge.edge: {"slice": edge.slice, "sum": edge.total, "error": edge.error,
                                  "stages": [vars(stage) for stage in edge.stages]} for edge in summed.edges}}
    (BENCH / "slice_crosscheck.json").write_text(json.dumps(result, indent=2) + "\n")
    return 0 if summed.passed else 1


if __name__ == "__main__":
    sys.exit(main())
