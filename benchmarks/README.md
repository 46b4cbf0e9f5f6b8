# Benchmarks

The benchmarks measure speed, which the tests never do. They are run by hand and are not part of `make check` or CI. Each one writes its runs under `build/bench/run` and its result as JSON under `build/bench`.

## Cost of a table point

`point_cost.py` compares the cost of one table point with the bare transient of the same deck. The bench is the mux2_1 S to X arc with A0 at 0 and A1 at 1. The job holds N points (24 by default) drawn with a fixed seed from the kit's 7 slews and the 7 loads of pin X.

| result | meaning |
| --- | --- |
| wall time | wall-clock time of the whole job on one worker, so one ngspice process and one load of the models |
| cost per point | wall time divided by N, which includes rendering, loading, the `alter` commands, the measures and parsing |
| bare transient per point | mean analysis time that ngspice reports with `rusage time` for the same deck |
| load time | wall-clock time of one ngspice run of the deck with no points |
| ratio | cost per point divided by the bare transient per point |
| cpu per point | CPU time of the job (Python and ngspice) divided by N |
| cpu ratio | cpu per point divided by the bare transient per point |

`rusage time` prints the analysis time of the circuit summed over every analysis so far, so the time of each point is the difference between two successive figures. It is the user CPU time of the ngspice process. The CPU ratio is therefore the fairer figure when other runs share the cores. The first analysis also carries the setup of the circuit, and its time is kept in the JSON as `first_analysis`. The benchmark stops with an error if a figure is missing or garbled, if a point fails, or if the job needed a retry, because the table run would then no longer match the bare deck.

Run it from the repository with:

```
.venv/bin/python benchmarks/point_cost.py --points 24
```

It prints the table and writes `build/bench/point_cost.json`.

## Cost of the slice

`slice_cost.py` writes the slice netlist to `build/bench/slice_cost/` and runs the first 6 operations of the march (`macro.march()[:6]`) as one slice transient on one worker, once at each maximum step (8, 20 and 50 ps by default). The clock is the relaxed march clock, so the run simulates 185 ns. A run of the same deck that stops after 1 ns and measures nothing gives the time to read the netlist and the models.

| result | meaning |
| --- | --- |
| wall per ns | wall time of the run divided by the simulated time |
| transient per ns | wall time less that of the 1 ns run, divided by the simulated time less 1 ns |
| cpu per ns | the same with the CPU time of ngspice, which is the fairer figure when other runs share the core |
| netlist write | time of `macro.write_netlist`, which includes the check of the project's devices against the model bins |
| load run | wall and CPU time of the 1 ns run |

A run that stops with "timestep too small" is run again at half the step, as in a table run, and its times include every attempt. The table lists the retries of each run, and each netlist read is subtracted from the transient per ns. The benchmark stops with an error if the march read a wrong value. Run it on one core with:

```
taskset -c 0 .venv/bin/python benchmarks/slice_cost.py
```

It prints the table and writes `build/bench/slice_cost.json`.

## Slice side of the CLK to DOUT cross-check

`slice_crosscheck.py` writes the slice netlist to `build/bench/slice_crosscheck/` and runs `crosscheck.slice_clock_to_output` at the three cross-check points (`crosscheck.check_points`) in one ngspice job at the 8 ps step. It prints the wall and CPU time of the job, the simulated time, the retries at half the step, CLK to DOUT at each point, and the sum check of the middle point against `lib/ugram_cells_hd__tt_025C_1v80.lib`. It exits with 1 if the sum check misses. Run it on one core with:

```
taskset -c 0 .venv/bin/python benchmarks/slice_crosscheck.py
```

It writes `build/bench/slice_crosscheck.json`.
