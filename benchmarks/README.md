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
