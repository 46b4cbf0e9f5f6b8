The macro
=========

The macro is not built yet. This page holds the rules that its decks and
checks must follow, beyond the design of the slice itself, so that the parts
are built to them. Each rule stands on ``signoff/pending`` until the part that
carries it runs.

Column select
-------------

The column muxes are driven by the registered address bits ADDR[3:2], taken
from the Q outputs of their dfxtp_1 (hd) or dfrtp_1 (hdll) registers, as the
row decode is. Muxes driven from the pins would switch before the clock edge
and let DOUT capture the next cycle's column.

Pulse-width and period pattern
------------------------------

The slice stimulus that searches min_pulse_width_high, min_pulse_width_low
and min_period writes and reads in one column in this order, and checks DOUT
after each read and each write-through:

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Step
     - Operation
     - Why
   * - 1
     - write 0 into row a
     - leaves BL at 0 V
   * - 2
     - read 1 from row b
     - the read after a write of 0 sees the worst precharge
   * - 3
     - write 0 into row b
     - leaves BL at 0 V again
   * - 4
     - write 1 over the stored 0 of row b
     - the cell must flip from a partly precharged bit line
   * - 5
     - read row a and row b alternately
     - each read follows a precharge of the opposite value

min_pulse_width_high is searched with the low phase at its written minimum,
not held long, because a high phase that follows a short low phase can need
more time. The cell library does not follow this rule for dfxtp_1 yet: near
the written low width the search moved by 30 to 40 ps between neighbouring
clock slews (case B2 of the design review), so the macro's search must be
judged by its own unseen-point gate before it is used.

Vector sequence for ``signoff``
-------------------------------

The macro's ``vectors`` in each ``signoff`` configuration march over all 16
addresses, with a row change and a column change between consecutive cycles,
write and read both values so that DOUT rises and falls after CLK, and toggle
OE_B with DOUT at both values. A decode that maps two addresses to one cell,
or write columns in an order that differs from the read muxes, then fails the
logic check.

Committed constraints in CI
---------------------------

``make check`` simulates every committed setup, hold, pulse width and period
of the macro at its unseen points, at the table value plus and minus its
bound. The run on the safe side must pass and the other must fail, so that a
change of the circuit after the library was written fails CI.

Cost
----

The slice is simulated as one transient of the whole netlist, so its cost
grows with the simulated time over the maximum step.
``benchmarks/slice_cost.py`` measures it on the first 6 operations of the
march at the relaxed clock (5 ns high and 15 ns low), which is 185 ns of
simulated time on one worker. The figures below come from one run of that
script under ``taskset -c 5`` on a machine with 8 cores (``nproc``) and
ngspice-45. Other simulations ran on the other cores during the run, and the
CPU time of ngspice matched its wall time within 1%.

.. list-table::
   :header-rows: 1
   :widths: 20 15 20 45

   * - Maximum step
     - Retries
     - Wall time
     - Transient per simulated ns
   * - 8 ps
     - 1
     - 797.3 s
     - 4.26 s
   * - 20 ps
     - 0
     - 85.1 s
     - 0.428 s
   * - 50 ps
     - 0
     - 44.2 s
     - 0.206 s

The transient per simulated ns leaves out the netlist read. A run of the same
deck that stops after 1 ns takes 6.4 s, most of it to read the netlist and the
models, and writing the netlist takes 0.9 s.

At 8 ps ngspice stopped with "timestep too small" at 68 ns, where OE_B returns
low at the end of the first output-enable pulse (node ``voe_b#branch``). The
run was then repeated at 4 ps, as every point that stops this way is, so the
8 ps figure holds the stopped attempt and a whole run at 4 ps. The runs at 20
and 50 ps needed no retry, and every run read each value correctly.
