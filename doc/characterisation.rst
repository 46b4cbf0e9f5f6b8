Characterisation
================

ugram measures each Liberty table of a kit cell with transient runs of the
kit's transistor netlist in ngspice 45. A bench drives the inputs with
straight ramps, loads the output with an ideal capacitor and prints its
measures with ``.measure`` statements. Delay and transition tables are
measured at each grid point. Setup, hold and pulse widths are found by
bisection on a pass or fail criterion. Each table is then refined where
interpolation between its points misses a fresh run, and the written library
is judged again at points that no table used.

The cells that ugram describes are listed in ``CELLS`` of ``ugram/arcs.py``
with their logic function, and are characterised with
``ugram characterise``.

Models and netlists
-------------------

Every deck includes the ``tt`` section of
``libs.tech/combined/sky130.lib.spice``, read when the run starts. The
section's ``.param`` lines are copied, and each of its ``.include`` lines is
written with the absolute path of its file. Any other line in the section is
an error. The files are included directly and not through ``.lib``, because
ngspice 45 reads the section through ``.lib`` far more slowly.

The cell comes from ``libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``,
which is included unchanged. The cell is placed as ``x0`` with its ports in
the order of its ``.subckt`` line. VPWR and VPB are connected to the supply,
and VGND and VNB to ground.

The supply voltage and ``.temp`` are taken from the default
``operating_conditions`` of the shipped Liberty file of the corner
(``tt_025C_1v80``). ``.temp`` is set in each deck because ngspice otherwise
simulates at 27 C.

Each run folder holds a ``.spiceinit`` with ``set ngbehavior=hsa`` and
``set ng_nomodcheck``, which ngspice reads before the deck.

.. list-table:: Deck templates in ``decks/``
   :header-rows: 1
   :widths: 30 70

   * - File
     - Content
   * - ``combinational.sp.j2``
     - one input ramped, the side inputs held, the output on a capacitor
   * - ``register.sp.j2``
     - clock and data of a flip-flop, with the clock-to-output measures or
       the capture measures
   * - ``capacitance.sp.j2``
     - one input ramped, the charge of its source integrated
   * - ``three_state.sp.j2``
     - the enable pin of a three-state driver ramped, with the output on a
       capacitor (enable) or held by a source (disable)
   * - ``_control.j2``
     - one thread and the iteration limits
   * - ``_point.j2``
     - one transient with its step limit

Templates are rendered with Jinja2, and an undefined name is an error.

Library conventions
-------------------

The delay and slew thresholds, ``slew_derate_from_library``, the units, the
nominal values, ``voltage_map`` and the operating conditions are read from
the header of the shipped Liberty file of the kit and corner. They are
written unchanged into the header of the output library, so that its tables
compare with the kit's.

Input edges are straight ramps from rail to rail. The portion of a ramp
between the lower and upper slew thresholds lasts the index value times the
derate, so the whole ramp lasts the index value times the derate divided by
the share of the swing between the two thresholds. An edge is placed by its 50% point.
Where two ramps overlap, as in a pulse shorter than its edges, they meet in a
triangle and the 50% points stay in place.

A delay runs from the input's crossing of its input threshold to the output's
crossing of its output threshold, each threshold taken for the direction of
the edge that crosses it. A transition is the time between the slew thresholds of the
output, divided by the derate.

No ``normalized_driver_waveform`` is written. A tool that simulates the
library again therefore drives it with the same straight ramp.

The templates of the kit's headers hold placeholder indices (1 to 7). The
writer therefore writes templates named by their variables and size, and
each table gives its indices in full.

Benches
-------

Combinational arcs
~~~~~~~~~~~~~~~~~~

One run measures both output edges of one input pin, one side state, one
slew and one load. The pin rises and then falls, and the other inputs are
held by DC sources at the levels of the side state. Each level lasts the
whole ramp plus a settling time of 0.3 ns, half the whole ramp and a time per
fF of load. The output must lie within 1% of the supply of its rail at the
end of each level, or the point is an error.

The time per fF is set for each arc by a calibration run at the largest
slew and load of the arc, one per side state, which allows 300 ps per fF.
The slowest output edge of that run needs its delay plus three of its
transitions (between the slew thresholds, before the derate) to settle, and
the arc's runs allow 1.5 times that time per fF of the largest load, and
never less than 30 ps per fF. The weak pull-up of nor3_1 needs about 200 ps
per fF, whereas clkbuf_8 at its largest load of 0.91 pF settles within the
30 ps floor. The report gives the figure of every arc.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Measure
     - Definition
   * - ``cell_rise``
     - from the input edge that makes the output rise to the output's rising
       output threshold
   * - ``cell_fall``
     - from the input edge that makes the output fall to the output's falling
       output threshold
   * - ``rise_transition``, ``fall_transition``
     - output between the slew thresholds, divided by the derate
   * - ``settle_first``, ``settle_last``
     - output voltage at the end of each level

Three-state drivers
~~~~~~~~~~~~~~~~~~~

ebufn_2 drives Z from A while TE_B is low, and Z floats while TE_B is high.
The arc from A to Z is measured as a combinational arc with TE_B held low
and written without ``when``. The output pin carries ``three_state : "TE_B"``.

In an enable run, TE_B starts high and falls at the index slew. A is held
high for the rising table and low for the falling one, and the load starts
at the other rail by an initial condition on Z, which the driver, being off,
leaves in place. Z must lie within 1% of the supply of that rail when TE_B
begins to fall, and within 1% of the new rail at the end of the run. The
delay runs from TE_B's falling input threshold to Z's output threshold and
the transition is measured as in a combinational arc. The run length is
calibrated at the largest slew and load in the same way. The tables are
written as a ``three_state_enable`` group, ``negative_unate``, refined on
both axes like a combinational arc.

In a disable run, a voltage source holds Z at half the supply, so that the
load plays no part, and TE_B starts low and rises at the index slew. The
current that the driver delivers into Z is read from the source just before
TE_B begins to rise. The delay runs from TE_B's rising input threshold until
that current has fallen to 10% of its enabled value, and the current at the
end of the run, 1 ns after TE_B's ramp, must be below that share, or the
point is an error. With A high the driver sources current and Z leaves a
driven 1, which Liberty's ``cell_fall`` holds (1 to Z). With A low it sinks
current and Z leaves a driven 0, held in ``cell_rise`` (0 to Z). The tables
are measured and refined by slew alone, then written on the kit's load index
of Z with each row repeated across the loads, as a ``three_state_disable``
group, ``positive_unate``, with ``rise_transition`` and ``fall_transition``
scalar zero, because a disabled output has no edge of its own.

At slow slews of TE_B the pull-up's current falls to 10% before TE_B reaches
its threshold, so ``cell_fall`` of the disable table is negative there
(about -108 ps at 1.5 ns). This is the value that the definition gives, and
it is written as measured.

Register clock to output
~~~~~~~~~~~~~~~~~~~~~~~~

The clock starts low. A clock pulse with 0.1 ns edges first captures a 0.
Data then rises with a 0.1 ns edge and settles 1 ns before the first measured
clock edge begins. That edge rises at the index slew and the output rises.
The clock falls with a 0.1 ns edge, data falls and settles 1 ns before the
second measured clock edge, and the output falls. The setting edges are fast
so that a slow index slew does not stretch the run. Both timings come from
the clock's rising input threshold.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Measure
     - Definition
   * - ``cell_rise``, ``cell_fall``
     - clock to the output threshold
   * - ``rise_transition``, ``fall_transition``
     - output between the slew thresholds, divided by the derate
   * - ``rise_reference``, ``fall_reference``
     - clock to 90% of the output swing, the settled clock-to-90% time of the
       capture criterion
   * - ``settle_first``, ``settle_last``
     - output voltage before the second measured clock edge and at the end
       of the run, each within 1% of the supply of its rail

The tables are written as a ``rising_edge`` group, ``non_unate``, related to
the clock.

Register capture tests
~~~~~~~~~~~~~~~~~~~~~~

A capture run tests one value of a setup time, a hold time or a pulse width,
and passes or fails by the capture criterion below. In each test the
register is first set to the old value by a clock pulse with 0.1 ns edges,
and the output must move to the new value at the test edge. The test edge
rises at the index clock slew. Except in the low-pulse test, the clock stays
low for at least 0.3 ns between the setting pulse and the test edge. Data is
held at least 0.2 ns clear of the edges that it must not disturb.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Test
     - Stimulus
     - Value
   * - setup
     - One data edge at the data slew moves data to the new value.
     - from the 50% point of data to the 50% point of the clock, positive
       when data changes before the clock
   * - hold
     - A 0.1 ns early data edge sets up the new value, and a late edge at the
       data slew returns data to the old value after the test edge.
     - from the 50% point of the clock to the 50% point of the late edge,
       positive when data changes after the clock
   * - high pulse
     - Data changes with a 0.1 ns edge in the low phase before the test edge.
       The clock rises and falls again at the index slew.
     - high time between the 50% points of the clock
   * - low pulse
     - Data changes with a 0.1 ns edge in the high phase before the low
       pulse. The clock falls and rises at the index slew.
     - low time between the 50% points of the clock
   * - high pulse after a short low phase
     - As the high pulse, with the low phase before it set to a given width
       at the index slew and the data changing in the high phase before that.
     - high time between the 50% points of the clock
   * - low pulse after a short high phase
     - As the low pulse, with the high phase before it set to a given width
       and its rising edge capturing the old value. Data changes with a
       0.01 ns edge half way through that high phase.
     - low time between the 50% points of the clock
   * - period
     - One whole clock period before the test edge and a high phase after
       it, both at the index slew, with the high phases at a given width.
       Data changes with a 0.01 ns edge half way through the first high
       phase.
     - time between the 50% points of the two rising edges
   * - high pulse in a period
     - As the period, with the low phase at a given width.
     - high time between the 50% points of the clock
   * - low pulse in a period
     - As the period, with the high phases at a given width.
     - low time between the 50% points of the clock

The early data edge of a hold run comes in the low phase before the test
edge, at least 0.2 ns after the setting edge has fallen. If it came earlier,
the master latch would hold the new value only briefly and the hold time
would move. The high and low pulse tests hold the other phase long and move
data with a 0.1 ns edge. The two tests with a set phase before the pulse
serve the period runs and the tests of ``tests/test_sim_arcs.py``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Measure
     - Definition
   * - ``before``
     - output at the start of the test edge, which must lie beyond 90% of
       the swing at the old value or the run is an error
   * - ``at_deadline``
     - output at the deadline of the capture criterion
   * - ``low_after``, ``high_after``
     - least and greatest output from the deadline to the end of the run

Setup and hold are written as ``setup_rising`` and ``hold_rising`` groups on
the data pin, with ``rise_constraint`` for rising data and
``fall_constraint`` for falling data. Pulse widths are written as a
``min_pulse_width`` group on the clock, with the high pulse in
``rise_constraint`` and the low pulse in ``fall_constraint``. Each pulse width
is the larger of the searches that capture a 1 and a 0.

Pulse widths and period
~~~~~~~~~~~~~~~~~~~~~~~

Each pulse width is the largest of three searches at each clock slew. The
high and low pulse tests hold the other phase long. The high and low pulses
in a period run the pulse inside a clock period twice, with the other phase
set from the width that the first search found for it (or the clock's full
ramp where that is longer), once lengthened by 0.3 ns and once by its bound
(5% or 2 ps). A written width therefore works alone and inside a period
whose other phase is long or near its own minimum. Both are needed, because
the width that a period needs moves with the other phase in either
direction. In trials of dfxtp_1 at 0.05 ns the low width grew from 130.7 ps
after a 103 ps high phase to 131.6 ps after 150 ps or more, while at 0.01 ns
the high width fell from 98.1 ps after a 132 ps low phase to 97.2 ps after
317 ps or more. The short phase carries its bound because a width found by
bisection lies on its capture threshold. Without it, a period at 0.01 ns
whose low phase lasted the low width found alone captured no 0 with any
high phase up to 4 ns.

Only the largest of these searches is written, so a search stops before its
resolution once it is surely the shorter one. The search of one data edge
stops when its passing end lies below the tested failing end of the other
edge's search at the same slew, and a search inside a period stops when its
passing end lies below the tested failing end of the search with the other
phase held long. The search that sets the written width runs to its
resolution as before, so the written values do not change
(``rivals`` and ``floors`` of ``ugram.bisect.bisect``, tested in
``tests/test_bisect.py``). A rebuild of dfxtp_1's pulse widths by the CI
sample line alone (``ugram sample`` on that one line, 3 workers on a shared
machine) found the same largest change against the committed library,
0.338 ps, as the whole CI sample run before the change.

In the characterisation run that wrote the committed library, the searches
in a period set both widths at 0.01 and 0.05 ns (98.22 ps high and 126.46 ps
low at 0.01 ns, 98.22 ps and 131.83 ps at 0.05 ns), where the library before
it held 97.17, 125.48, 98.14 and 130.85 ps from the searches alone. A clock
that starts at both written widths after a long high phase then captures
both values at 0.05 ns (case B2 of the design review).

A written pulse width is never shorter than the clock's full ramp at its
slew, the index value times the derate over the share of the swing between
the slew thresholds (0.1667 ns per 0.1 ns of hd slew), so that the pulse
reaches both rails. Where the functional minimum is shorter, the ramp is
written and the report marks the entry with "(ramp)". The slew at which the
functional width meets the ramp is found by linear interpolation of their
difference between the two grid slews around it, and is added to the index,
because the table bends there. Probes and unseen points compare with the
larger of the two, as the table does. For dfxtp_1 the widths meet at
0.0604 ns (high) and 0.0937 ns (low).

The period is searched at each slew of the pulse-width table, at three
splits of the period between its phases: the high phase at its written
width, the low phase at its written width, and the duty cycle of the two
widths. The phases are split from the written widths themselves, so that a
clock at the written period and any split is a clock that was run. A clock
passes when it captures a 1 and a 0 in three runs: the period test, and the
high pulse after a short low phase and the low pulse after a short high
phase with the phases of the split. The last two stand for a clock that was
stopped high or low and starts again at the period, which the timing checks
of a clock accept as well.

A clock at the sum of the two widths is run first. Where it passes, it is
the period at every split, because the pulse-width checks refuse any
shorter clock. Elsewhere each split that fails there is bisected between
that sum and three times it. A clock at the largest of the three splits is
then run at the other two, and a split that fails there stops the run with
an error, as does a bracket whose passing end fails. In the characterisation
run that wrote the committed library, the sum passed at every slew but
0.01 ns, where the split with the high phase at its written width needed
229.06 ps against a sum of 224.68 ps.

The largest split is written as a timing group on the clock with
``timing_type : minimum_period``, whose ``rise_constraint`` and
``fall_constraint`` tables by ``related_pin_transition`` hold the same
period. OpenSTA 3.1.0 ignores a ``minimum_period`` group with a scalar
``constraint`` without a warning, so the writer refuses a period table of
one slew, and ``tests/test_mapping.py`` reads the written library in OpenSTA
with a clock 1 ps under the written period at each slew, which must be
reported as a violation. The period table is refined by clock slew like the
pulse widths. A probe passes where a clock at its interpolation plus the
bound works at every split and one at its interpolation minus the bound
fails at one or more.

Pin capacitance
~~~~~~~~~~~~~~~

The pin rises and then falls at one slew. Each level is held for the
settling time at the largest slew plus 1 ns. The other inputs are held by DC
sources, and each of their states is run. The output carries the smallest
load of its kit tables.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Measure
     - Definition
   * - ``charge_rise``
     - integral of the source current from the start of the rising ramp to
       the start of the falling ramp
   * - ``charge_fall``
     - integral of the source current from the start of the falling ramp to
       the end of the run

``rise_capacitance`` and ``fall_capacitance`` are the charges divided by the
supply voltage, each the largest over the side states. ``capacitance`` is
their mean.

The three-state output Z of ebufn_2 is measured the same way with the driver
off: Z is the ramped pin, TE_B is held high, A is run at both levels, and no
load is connected.

Capture criterion
-----------------

A capture run passes when the output reaches 90% of its swing to the new
value no later than 1.1 times the settled clock-to-90% time after the 50%
point of the test edge, and does not return past 90% from then to the end of
the run. The settled clock-to-90% time is the reference measure of the
clock-to-output bench at the same clock slew and load. A looser window would
let STA see a clock-to-output delay that the register does not deliver at its
setup time.

Side states and ``when`` groups
-------------------------------

A side state is a state of the other inputs in which the pin steers the
output, so that the output differs between the pin at 0 and at 1. Its sense
is ``positive_unate`` where the output follows the pin and
``negative_unate`` otherwise. All side states are run.

Where an arc has one side state, one timing group without ``when`` is
written. Where it has several, each state gets a group with its ``when``
(for example ``A0&!A1``) and its sense, and one group without ``when`` is
added. For each output edge, that group holds the delay of the slowest state
and the transition of that same state. Its sense is the states' common sense,
or ``non_unate`` where they differ.

Time step
---------

The maximum time step of a point is a tenth of the fastest edge in the run
and never above 20 ps. An edge here is the portion of an input ramp between
the slew thresholds. Register runs count the 0.1 ns setting edges too, and
capture runs also count the settled output transition of the clock-to-output
bench.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Action
   * - output edge faster than ten steps
     - In combinational and clock-to-output runs, the point runs again with
       a step of a twelfth of that output edge. A point that still fails
       after two such runs is an error.
   * - timestep too small
     - The point runs again at half its step, at most twice, and then is an
       error.
   * - step-count limit
     - ``stop after`` allows 8 time points for each maximum step in the run
       length, plus 20000. A point that reaches it is an error and is not
       run again.
   * - iteration limits
     - ``itl1`` 500, ``itl2`` 200 and ``itl4`` 100.

Grids
-----

The grids come from the kit's cell tables. All delay and transition tables
of an output pin in the shipped library must share one pair of indices, and
scalar tables take no part.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Table
     - index_1
     - index_2
     - Load
   * - delay and transition, clock to output
     - the kit's 7 input slews (0.01 to 1.5 ns)
     - the 7 loads of the output pin's kit tables
     -
   * - setup and hold
     - clock slew 0.01, 0.05, 0.15, 0.5 and 1.5 ns
     - data slew, the same 5 values
     - fourth kit load of the output
   * - pulse widths
     - clock slew, the same 5 values and the slews where a width meets the
       clock's ramp
     -
     - fourth kit load of the output
   * - period
     - the index of the pulse widths
     -
     - fourth kit load of the output
   * - pin capacitance
     - fourth kit slew
     -
     - first kit load of the output

Constraint tables start from 5 points per axis because setup bends sharply
below 0.5 ns.

Refinement
----------

After a table is measured on its grid, a probe is placed at the centre of
every grid cell and at the midpoint of every cell edge (for a pulse-width
table, at the midpoint of each interval). Each probe is compared with
bilinear interpolation of the table.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Tables
     - A probe misses beyond
     - A probe is decided by
   * - delay and transition, each side state and the slowest
     - 5% of the probe value or 2 ps, whichever is larger
     - a run at the probe
   * - pulse widths
     - 5% of the probe value or 2 ps, whichever is larger
     - a bisection at the probe, compared with the larger of the result and
       the ramp
   * - period
     - 5% of the probe value or 2 ps, whichever is larger
     - runs at the interpolation plus and minus the bound at each split
   * - setup and hold
     - 2.5 ps
     - two runs per data edge

For setup and hold, the two runs lie 2.5 ps either side of the interpolated
value. The probe passes when the run on the passing side captures and the
run on the failing side does not. A verdict is kept while the interpolation
at its probe is unchanged.

A probe at an edge midpoint that misses adds its coordinate to the axis
along that edge. A centre that misses adds its coordinate as follows:

* Where probes are measured, it adds to the axis along which interpolation
  between the edge midpoints on either side misses the centre more, and to
  both on a tie.
* In setup and hold tables, it adds to the axis along which an edge midpoint
  of the same cell misses too, and to both where none does.

Only grid points that were not run before are then measured, and the old
ones are kept. In setup and hold tables, the bisection of a new point starts
from a bracket of 10 ps either side of the interpolation of the grid before.
A side that does not pass or fail as it must steps out to three times as
far, up to the search's ends.

Refinement stops after three rounds of new points, and a last probe pass
follows. A probe that still misses in that pass is a listed miss, and the
report lists it with the points added in each round.

Bisection
---------

Each search starts from a passing and a failing end, and both ends are
simulated first. A bracket whose ends do not pass and fail as expected stops
the run with an error that names both ends. Each round then runs the
midpoints of all open searches together in one job, and each search keeps the
half that still brackets the boundary.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 42

   * - Test
     - Passing end
     - Failing end
     - Stops below
   * - setup
     - 1 ns
     - -0.5 ns
     - 0.5 ps
   * - hold
     - 0.5 ns
     - -1 ns
     - 0.5 ps
   * - high and low pulse
     - 4 ns
     - 1 ps
     - max(5% of the passing end, 2 ps) / 10
   * - high pulse in a period
     - 4 ns
     - twice the ramp of the 0.01 ns data edge (33.3 ps for hd)
     - max(5% of the passing end, 2 ps) / 10
   * - low pulse in a period
     - 4 ns
     - 1 ps
     - max(5% of the passing end, 2 ps) / 10
   * - period
     - three times the sum of the written widths
     - the sum of the written widths
     - max(5% of the passing end, 2 ps) / 10

The failing end of the high pulse in a period leaves room for the data edge
inside the first high phase. The stop is a tenth of each quantity's bound.
The passing end is written to the library, and the report gives both ends of
each entry.

.. _unseen-point-gate:

Unseen-point gate
-----------------

``ugram gate`` compares the written library with fresh runs at points that
neither the grid nor the refinement used. Each point lies one third of the
way across a chosen interval of each axis, and the chosen intervals always
include the last one. A point that lies on a written index is an error.
Fresh setup and hold searches start from a bracket of 5 ps either side of
the interpolated table value and step out where the fresh value lies
further away. Fresh pulse widths and periods are bisected from the search's
ends.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Figure
     - Points
     - Bound
   * - setup and hold, both data edges
     - (clock slew, data slew) at (0.0233, 0.0233), (0.0833, 0.2667),
       (0.2667, 0.0833), (0.0233, 0.8333), (0.8333, 0.0233) and
       (0.8333, 0.8333) ns
     - 5 ps from the interpolated table value
   * - high and low pulse width
     - clock slews 0.0233, 0.0833, 0.2667 and 0.8333 ns, against the larger
       of the fresh functional width and the ramp
     - 5% of the fresh value or 2 ps, whichever is larger
   * - period
     - one third into the first and into the last interval of the written
       index
     - 5% of the fresh value or 2 ps, whichever is larger
   * - rise and fall capacitance of each input, and of a three-state
       output with the driver off
     - the first, third, fifth and sixth intervals of the kit's 7 slews,
       the largest over the side states
     - 5% of the written value
   * - three-state disable, ``cell_rise`` and ``cell_fall``
     - (slew, load) one third into the first and sixth, third and fourth,
       fifth and second, and sixth and first intervals of the kit's slews
       and Z loads; the loads only show that the table is flat
     - 5% of the fresh value or 2 ps, whichever is larger

``make gate`` writes the comparisons to ``build/gate/hd.md`` and fails on a
miss.

.. _job-control:

Job control
-----------

A job is one deck template and the list of its points. Its points are dealt
in turn to the workers, one ngspice process per worker, each in a run folder
of its own. The process reads the netlist and the models once and runs its points
from a ``.control`` block. Each point changes only the sources and the load
capacitor with ``alter``, runs one transient and prints its measures between
two marker lines. ``alterparam`` is not used because its ``reset`` reads the
netlist again.

There is one worker per core, or as many as ``UGRAM_WORKERS`` sets. ngspice
runs with one thread under ``stdbuf -oL -eL``, so that its messages on stderr
stay in order with the markers. A failed measure, a missing value, an
unparsed line, an ngspice error or a non-zero exit status is an error for its
point or job, and never gives a default.

.. list-table:: Files of one worker
   :header-rows: 1
   :widths: 40 60

   * - File
     - Content
   * - ``build/run/JOB/wN/.spiceinit``
     - ngspice settings read before the deck
   * - ``build/run/JOB/wN/deck.sp``
     - the rendered deck with all points of the worker
   * - ``build/run/JOB/wN/ngspice.out``
     - the output of ngspice, stdout and stderr together
   * - ``build/run/JOB/finished.json``
     - the measures of every finished point of the job, kept for all
       workers

The worker folder is emptied before each run, and ``finished.json`` is kept.
When a worker has run all its points to the end, the measures of each are
added to ``finished.json`` under the point's key. The key
is the sha256 of the deck's text before the points, the point's own lines
and the sha256 of every file that this text includes. The deck is rendered
with the point alone for its key, so the key does not depend on the worker
or on the point's place in the deck. A point that ran again at half the
step is kept under the key of the point as the job asked for it.

A job that is run again reads back every point whose key it finds and
simulates only the rest, under any number of workers. A run that was
stopped therefore goes on from its last finished workers, and the points of
a worker that had not ended are run again. A changed included file changes
the key, and a point whose deck includes a missing file gets no key and is
always run. Files that the included files include in turn are not part of
the key. A missing or garbled ``finished.json`` holds no points, and an
entry whose measures are not all numbers is left out. The notes of the
characterisation and of the gate name how many points were read back
(``N points read back from finished runs of the same deck``). The cases of
``tests/test_ngspice.py`` from ``test_finished_points_are_read_back`` to
``test_reused_clause`` test these rules with a stand-in for ngspice.
