Verification
============

The written library is judged in two ways. ``signoff``, the project's
sign-off, simulates the written models again and judges them against the
limits in ``signoff/``. The project judges by its tests and gate what
``signoff`` leaves to it: constraints, pulse widths, periods, three-state
disable and capacitance away from the grid, the accuracy of the time step,
and its faults. Only a last line of
``SIGNOFF PASS`` is signed off.

Sign-off of the hd configuration
--------------------------------

``signoff/ugram_hd.toml`` includes the locked file
``signoff/ugram_hd.limits.toml``, which sets the kind ``models``, the kit
``sky130hd``, the tt corner at 1.8 V and 25 C, and the limits. The unlocked
file names the libraries ``lib/ugram_cells_hd__tt_025C_1v80.lib`` and
``lib/ugram_sram16x1_hd__tt_025C_1v80.lib``, the nine kit cells
(sky130_fd_sc_hd mux2_1, dfxtp_1, ebufn_2, nor3_1, nand2_1, inv_1, clkbuf_4,
clkbuf_8 and clkinv_8) and the slice ugram_sram16x1_hd, the rebuilt CI
sample and the project's faults. No ``netlist`` key is given for the kit
cells, so ``signoff`` simulates the kit's SPICE netlist, which is the one that
ugram characterises. The slice is a ``[[cell]]`` with the netlist
``build/macro/hd/ugram_sram16x1_hd.sp``, its Verilog model and the march as
its vectors, as the macro page describes.

``signoff`` cannot read the delays of the slice model's ``specify`` block,
whose paths end on the escaped port ``\DOUT[0]``, and fails the item
``ugram_sram16x1_hd/specify`` of its liberty check. The item stands on
``signoff/pending`` with a reason that starts with ``tool:``, and
``tests/test_macro_liberty.py`` stands in for it: the committed model must
carry exactly the block that the committed Liberty file gives, and each
delay is the table entry at the stated point.

.. list-table::
   :header-rows: 1
   :widths: 16 58 26

   * - Check
     - Judged
     - Bound
   * - logic
     - the outputs settle within 10% of a rail as the Liberty function says,
       through every input vector and state
     -
   * - liberty
     - OpenSTA and Yosys read the library, voltage, temperature, pins and
       area agree with the other views, and senses fit the function
     - no warning
   * - arcs
     - each delay and slew table at one grid point, at one point between grid
       points and at any sharp bend, against ngspice with the library's
       thresholds and a straight ramp, and the delay of the slowest side
       state where a group has no ``when``; an enabled three-state output
       starts at the other rail. ``signoff`` does not simulate
       ``three_state_disable``, which the project's gate judges.
     - 5% or 2 ps, whichever is larger
   * - arcs
     - the cell works at each setup, hold and pulse width at one grid point,
       and is disturbed 30% short of it
     -
   * - arcs
     - pin capacitance as charge over swing
     - a factor of 1.35
   * - reference
     - median error of every delay and slew against the kit's shipped tt
       tables
     - 25% on plain netlists
   * - rebuilt
     - the rebuilt CI sample against the committed library
     - 1% or 0.5 ps
   * - fault
     - ``constraint_failing_end``, ``column_select_unregistered`` and
       ``macro_pulse_reads_alone`` are caught
     -

``make signoff`` runs ``signoff/ugram_hd.toml`` and then
``signoff/bitcell.toml``, whose bench and faults the bit-cell page
describes. It keeps each output in ``build/signoff.NAME.out`` and fails
unless each last line is ``SIGNOFF PASS`` or ``SIGNOFF OPEN``. ``SIGNOFF OPEN`` means
that every failure stands on ``signoff/pending``, and is accepted so that
work can go on.

The project's own checks
------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Check
     - Where
     - Judgement
   * - unseen-point gate
     - ``ugram gate``, run by ``make gate``
     - setup, hold, pulse widths, three-state disable and pin capacitance
       (ebufn_2's Z with the driver off) of the committed library at points
       that no table used, with the bounds given in :ref:`unseen-point-gate`
   * - half-step runs
     - ``tests/test_sim_arcs.py``
     - mux2_1 S to X, dfxtp_1 CLK to Q, one setup, one hold and one
       pulse-width bracket of dfxtp_1 run again at half the time step
       (``tests/test_sim_arcs.py``), and so do one enable and one disable
       point of ebufn_2 (``tests/test_sim_three_state.py``). Delays and
       transitions must agree within 0.5 ps, and the brackets must lie
       within 0.5 ps of each other.
   * - disable at a second holding voltage
     - ``tests/test_sim_three_state.py``
     - The written disable of ebufn_2 at the kit's third slew (0.0531 ns) is
       compared with a run that holds Z at a third of the supply instead of
       half. Each of ``cell_rise`` and ``cell_fall`` must agree within 20%,
       and the two must come in the same order. The holding level moves the
       delay by 3 to 9% there, and a factor of 2 or swapped edges would put
       the values 35% or more apart.
   * - run length of the largest load
     - ``tests/test_sim_three_state.py``
     - clkbuf_8 at 1.5 ns and its largest kit load (0.91 pF), with the run
       length from its calibration, settles within 1% of each rail, and its
       time step is at most a tenth of its output transition. The same run
       with no time allowed for the load stops at the settled check.
   * - capacitance from gate area
     - ``tests/test_sim_arcs.py``
     - The capacitance of mux2_1 S, with A0 at 0 and A1 at 1, is compared
       with the oxide capacitance of the devices whose gate is S. The hand
       value sums W times L times the permittivity of silicon dioxide over
       the oxide thickness (``toxe``) of the kit's nfet_01v8 and
       pfet_01v8_hvt models. Rise and fall must lie between 0.75 and 1.33
       times the hand value.
   * - three-state capacitance, hand calculation
     - ``tests/test_sim_three_state_capacitance.py``
     - The capacitance of ebufn_2 Z with TE_B at 1, for A at 0 and at 1, is
       compared with a hand value from ``ugram.handcalc``. It sums the
       overlap, fringing and junction charge of every device terminal on Z
       and on the node behind the conducting output pair, and the inversion
       charge of that pair, from the kit's model bins. Rise and fall must lie
       between 0.8 and 1.25 times the hand value.
   * - capture window
     - ``tests/test_sim_arcs.py``
     - The written setup of dfxtp_1 captures and the failing end of its
       bracket does not. The deadline of a capture run lies where the
       capture criterion puts it.
   * - pulse-width second pattern
     - ``tests/test_sim_arcs.py``
     - The low pulse of dfxtp_1 is searched again after a high phase at the
       written high width instead of one held long. It must agree with the
       written low width within 5% or 2 ps.
   * - pulses 30% short
     - ``tests/test_sim_arcs.py``
     - Pulses 30% shorter than the written high and low widths of dfxtp_1
       fail to capture one of the two values.
   * - written indices
     - ``tests/test_indices.py``
     - Each index of each table in the committed library lies inside the
       kit's range for that cell and pin.
   * - Liberty readers
     - ``tests/test_liberty.py``
     - OpenSTA and Yosys read a library written by the writer without a
       warning or error.
   * - bit-cell hand calculations
     - ``tests/test_sim_bitcell.py``
     - The nominal bit-cell bench is compared with an operating point of
       the cell's access and driver nfets in series (``decks/read_divider.sp``,
       run by ``ugram.readcalc``), with the word line, the bit line and the
       driver's gate at VPWR. Read disturb is compared with the node between
       the two devices, and read time with the bit-line capacitance times the
       200 mV separation over the access current, as given in
       :ref:`bit-cell-hand-calculations`.
   * - bit-cell fault sizes
     - ``tests/test_sim_bitcell.py``
     - The nominal bench writes its node above the ``write_taken`` limit, a
       driver of W 0.6 disturbs the low node past the ``read_disturb``
       limit, and a load of W 6.0 with an access device of W 0.42 leaves the
       write untaken. The limits are read from
       ``signoff/bitcell.limits.toml``.
   * - mapping
     - ``ugram map``, run by ``make mapping``
     - Yosys maps ``synth/counter.v`` onto the committed library with no
       unmapped cell, and OpenSTA times the netlist with no warning or
       error, as described in :ref:`mapping-check`.
   * - output deck against the slice
     - ``ugram macro-crosscheck``, run by ``make lib`` before the macro's
       library is written
     - CLK to DOUT of the output deck and of the whole slice at an 8 ps step
       at three points must agree within 1 ps in cell_rise and cell_fall.
       ``tests/test_sim_crosscheck.py`` runs the slice side at the middle
       point.
   * - CLK to DOUT against the cell tables
     - ``ugram macro-crosscheck``
     - At the middle point, CLK to DOUT of the slice must lie within 10% of
       the sum of ugram's clkbuf_4 A to X, dfxtp_1 CLK to Q and ebufn_2 A to
       Z at the slews that the slice shows on CLKI and on the DOUT
       register's Q. In the run that wrote the committed library the sum was
       0.09% (rise) and 0.65% (fall) above the slice.
   * - output deck at half the step
     - ``tests/test_sim_output_deck.py``
     - CLK to DOUT and one clocked enable point of the output deck agree
       within 0.5 ps at half the step, the enable lies within 5% of ebufn_2's
       own table, and a run whose register holds the other level fails.
   * - the macro in the gate
     - ``ugram gate --macro``, run by ``make gate``
     - three_state_disable of OE_B to DOUT[0] at four unseen slews and the
       DOUT[0] capacitance with the driver off at four slews, on the output
       deck
   * - the macro's setup and hold in the gate
     - ``ugram gate --macro LIB --constraints``, not run by ``make`` yet
     - setup_rising and hold_rising of ADDR[3:0], DIN[0] and WE, both data
       edges, at six unseen points of each table on the pin's input deck.
       The register must capture 5 ps on the safe side of the written value
       and must not 5 ps on the other. The committed library holds no setup
       or hold, so neither ``make gate`` nor ``make lib`` gives the flag.
   * - the macro's pulse widths and period in the gate
     - ``ugram gate --macro LIB --clock``, run by ``make gate``
     - The high and low pulse widths and the period at two unseen slews
       each, on the whole slice over the pattern of the macro page. The
       pattern must work 5% or 2 ps on the safe side of the written value
       and fail as far on the other. A period side works only where all
       three splits of the written widths work, and where the floor (the
       clock's full ramp, or the sum of the written widths) lies within the
       bound only the safe side is run. On the committed library every row
       runs both sides. The macro page gives the rows of a run of the gate
       on the committed library (:ref:`macro-constraints-in-ci`).
   * - the macro's clock at a finer step and at its period
     - ``tests/test_sim_macro_clock.py``
     - At 0.15 ns and an 8 ps step, the slice works with the low pulse one
       bisection resolution above the written width and fails two below it.
       A clock at the written period works at each of the three splits,
       with CLK to DOUT within 5% or 2 ps of its table at each edge of DOUT.
       At 0.01 ns, with the written high pulse plus its bound and a 12 ns low
       phase, a write of 1 after two reads of 0 in the column and one after
       a write of 0 in the column must show 1 on DOUT.
   * - OpenSTA's period check
     - ``tests/test_mapping.py``
     - A clock 1 ps under the written period at every slew of the period
       table is a min period violation, and one at the period plus its bound
       is not, with both pulse widths met. For dfxtp_1 the tests must pass.
       For the macro on the 16 by 4 array they are listed misses (strict
       xfail), because OpenSTA 3.1.0 gives the macro's pulse-width and
       period checks a required time of 0 while CLK is the related pin of no
       setup or hold check. The macro's test at the period plus its bound
       also requires OpenSTA's required period to equal the written one.
   * - the 16 by 4 array
     - ``ugram array``, run by ``make array``
     - Yosys reads the macro's library and ``synth/ugram_sram16x4.v``, and
       OpenSTA links and times the array with no warning or error
   * - vectors of the slice
     - ``tests/test_vectors.py``
     - The vectors in ``signoff/ugram_hd.toml`` are those that
       ``ugram vectors`` makes from the march, every operation is captured
       by its own rising edge with its inputs held a whole vector before it,
       and OE_B is raised once with DOUT at each value.
   * - column select
     - ``tests/test_sim_march.py``
     - The slice reads two columns of row 0 in turn without a wrong value,
       and the whole march reads every address correctly and agrees with the
       Verilog model.

Tests marked ``sim`` run ngspice, and tests marked ``tools`` run OpenSTA or
Yosys. ``make test`` runs all of them.

.. _mapping-check:

Mapping check
~~~~~~~~~~~~~

The design ``synth/counter.v`` is a 4-bit counter whose registers drive a
three-state output.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Port
     - Direction
     - Function
   * - ``clock``
     - input
     - the registers capture on the rising edge
   * - ``reset``
     - input
     - synchronous, active high, clears the count
   * - ``enable``
     - input
     - the count advances by one while it is high
   * - ``output_enable_b``
     - input
     - active low, not registered
   * - ``count[3:0]``
     - three-state output
     - the count registers, driven while ``output_enable_b`` is low and
       floating while it is high

``synth/counter_map.tcl`` is a Yosys Tcl script that takes the Liberty file,
the netlist and the statistics file as arguments. It reads the library's
cells as black boxes, synthesises the design, maps the registers with
``dfflibmap`` and the logic with ``abc`` against that library, and turns each
``$_TBUF_`` cell into sky130_fd_sc_hd__ebufn_2 by the techmap file
``synth/tribuf_map.v``, with TE_B driven by the inverted enable. The
statistics are written before Yosys's own check, because a three-state cell
missing from the library makes the check fail and the statistics name the
cell. The design uses ``bufif0`` primitives for its output, because the
Verilog frontend of Yosys warns on every ``z`` constant.

``sta/counter.tcl`` reads the same library and the netlist, sets a 10 ns
clock, input and output delays of 2 ns, transitions of 0.1 ns and a load of
0.01 pF on each output, and reports the worst path of each group below for
max and min, followed by the worst slack over every endpoint.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Section
     - Paths
   * - ``setup``, ``hold``
     - every path to a register D pin
   * - ``output_max``, ``output_min``
     - from the register clock pins through ebufn_2 A to ``count``
   * - ``enable_max``, ``enable_min``
     - from ``output_enable_b`` through ebufn_2 TE_B to ``count``

``ugram map`` runs both tools with a time-out of 300 s each and ``TMPDIR``
set to ``/tmp``, because Yosys's ``abc`` hangs with a long one. It writes the
cell counts and the slack of each section to ``build/mapping/hd.md``, and
fails when:

* ``yosys`` or ``sta`` is not on PATH, or a tool runs past its time-out
* the library is missing or holds no cell group, or Yosys stops on it
* a cell of the mapped design is internal to Yosys (``$_DFF_P_``) or is not a
  cell of the library
* Yosys prints a warning of its own (ABC's notes on the network are left
  out)
* OpenSTA prints any warning or error, ``check_setup`` reports anything, a
  section is missing or reports no path, a three-state section does not pass
  through ebufn_2, or a slack is negative

A library without an inverter and a buffer fails in ``abc``, which needs at
least three classes of combinational cells. On the committed library the
CI run of ``make check`` at the landing of the nine hd cells mapped the
counter onto 4 dfxtp_1, 4 ebufn_2, 12 inv_1, 7 nand2_1 and 6 nor3_1, with a
worst setup slack of 5.826 ns and a worst hold slack of 0.356 ns.

.. _bit-cell-hand-calculations:

Bit-cell hand calculations
~~~~~~~~~~~~~~~~~~~~~~~~~~

In a run of ``tests/test_sim_bitcell.py`` when the check was built, the
operating point on libs.tech/combined at 1.8 V and 25 C put the node
between the access and driver nfets at 137.5 mV with 121.2 µA of access
current, which gives 1 pF times 0.2 V over that current, or 1.650 ns. The
windows are ratios of the bench's figure to the hand value and are set in
``ugram.readcalc.WINDOWS``.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 12 14

   * - Figure
     - Bench
     - Hand calculation
     - Ratio
     - Window
   * - read_disturb_mv
     - 136.8
     - 137.5
     - 0.995
     - 0.95 to 1.05
   * - read_time_ns
     - 1.581
     - 1.650
     - 0.958
     - 0.90 to 1.05

The divider leaves out the load pfet on the low node, which is off, the sag
of the bit line before the node peaks and the word line's coupling into the
node. Each is worth under 1%, so the disturb window is narrow.

The bench's read time is shorter than the hand value because BLB enters the
read about 13 mV below BL. Its precharge after the write has not settled by
29 ns, so the bench needs some 7% less discharge. The access current falls by
under 1% over the 200 mV, and the second half of the word line's ramp, the
precharge pfets that still conduct while PRE_B rises and the device drains on
the bit line lengthen the time by a few percent.

Faults
~~~~~~

Each fault is a patch whose first lines say that it is a deliberate test
bug. ``signoff`` applies it to a copy of the project and runs the named
test, which must fail with the message given.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Fault
     - Change
     - Test and message
   * - ``constraint_failing_end``
     - The setup and hold bisection reports the failing end of each bracket
       as the Liberty value.
     - the capture test of ``tests/test_sim_arcs.py``, "does not capture
       within 10% push-out"
   * - ``read_time_first_crossing``
     - The read_time measure of ``decks/bitslice.sp`` loses its delays, so
       it runs from the word line's rise in the write to the first 200 mV of
       separation, which the write driver makes (0.248 ns).
     - ``test_read_time_matches_access_current`` of
       ``tests/test_sim_bitcell.py``, "read time outside the access-current
       window"
   * - ``column_select_unregistered``
     - The first two column muxes of the slice take the ADDR[2] pin instead
       of its register.
     - ``test_reads_alternate_between_columns`` of
       ``tests/test_sim_march.py``, "the slice read a wrong value in the
       march"
   * - ``macro_pulse_reads_alone``
     - A pulse-width or period run of the slice passes on correct reads
       alone, whatever CLK to DOUT.
     - ``test_correct_reads_with_a_late_dout_fail`` of
       ``tests/test_macro_clock.py``, "CLK to DOUT 8% long passed"

Pulse widths of dfxtp_1 in a clock period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A pulse width of dfxtp_1 searched with the other phase held long fell short of
what a clock period needs. At 0.01 ns a clock at the period written then
failed at two splits, and a clock at both written widths after a long high
phase failed at 0.05 ns (case B2). Each width is now the largest of the search
with the other phase held long and two searches inside a period, and the
period is split from the written widths themselves
(``doc/characterisation.rst``). ``test_clock_at_the_written_period_works_at_each_split``
passes at 0.01, 0.05, 0.08 and 0.15 ns, and ``test_clock_at_both_written_minima_works``
passes, in the runs that wrote the committed library.

The macro in ``make lib``
-------------------------

``make lib`` builds the macro's library after the cell library, the bit-cell
study and the slice march. The pulse-width and period runs are held to CLK to
DOUT, so the output arcs are written alone first and read back by
``ugram macro-clock``. Every step stops ``make lib`` on an error, and a miss
of the gate stops it before the report is written.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Step
     - Command
     - Writes
   * - output arcs
     - ``ugram macro-output --variant hd --results build/char/macro_hd``
     - CLK to DOUT, the three-state arcs and the pin capacitances
   * - output cross-check
     - ``ugram macro-crosscheck --variant hd``
     - ``build/macro/hd/crosscheck.md``, and stops where the output deck
       and the slice differ by more than 1 ps or the sum of the cell tables
       lies more than 10% from the slice
   * - output arcs alone
     - ``ugram macro-liberty`` without parts
     - ``build/macro/hd/ugram_sram16x1_hd_output.lib``
   * - pulse widths and period
     - ``ugram macro-clock --variant hd --results build/char/macro_hd
       --macro build/macro/hd/ugram_sram16x1_hd_output.lib``
     - ``clock_widths.json``, ``clock.json`` and ``clock_checks.json``
   * - macro library
     - ``ugram macro-liberty --parts build/char/macro_hd/clock.json``
     - ``lib/ugram_sram16x1_hd__tt_025C_1v80.lib``
   * - ``specify`` block
     - ``ugram specify --variant hd``
     - the delays and the ``$width`` and ``$period`` checks of
       ``verilog/ugram_sram16x1_hd.v``
   * - gate
     - ``ugram gate --library hd --macro
       lib/ugram_sram16x1_hd__tt_025C_1v80.lib --clock``
     - ``build/gate/macro_hd.md``
   * - report
     - ``ugram macro-report`` with ``--crosscheck``, ``--clock`` and
       ``--gate build/gate/macro_hd.md``
     - ``reports/ugram_sram16x1_hd.md``

Setup and hold are not a step of ``make lib``. ``make constraints`` runs
``ugram macro-constraints --variant hd --results build/char/macro_hd``, which
writes ``reference.json``, ``constraints.json`` and
``constraint_checks.json``, but its run on the hd slice missed the 1 ps
cross-check of the input deck with the whole slice by 0.12 ps at one point,
so no table is written (:doc:`macro`). A run that was stopped goes on from
the points that it finished (:ref:`job-control`). The comment on the target in the ``Makefile`` says
that ``make lib`` is to give ``constraints.json`` to ``--parts``, and the
gate to take ``--constraints``, once the file is written. Until then the
library holds no setup or hold, the ``specify`` block no ``$setuphold``, and
the report no setup and hold section.

CI sample and ``make check``
----------------------------

The full build does not fit the time of CI, so CI rebuilds the sample listed
in ``signoff/ci_sample`` and takes every other group of each library from the
committed file. ``ugram sample`` reads the committed library, puts the
rebuilt cells and groups in place of its own, and writes the result with the
library writer to ``build/lib``. The ``rebuilt`` check of ``signoff`` then
compares the whole built library with the committed one, so that a group
outside the sample is compared with itself.

A line of the list names one table group of a committed library: the
library variant, the cell (a kit cell by its short name, or the macro), the
group (its ``timing_type``, or ``capacitance``), the pin that holds it, the
related pin (``-`` for a capacitance) and the mode. A ``#`` starts a comment.

.. code-block:: text

   hd  mux2_1   combinational  X  S    refined
   hd  dfxtp_1  setup_rising   D  CLK  grid

A ``refined`` line is measured from the kit's grid with refinement, as
``make lib`` measures it. A ``grid`` line is measured at exactly the points of
the committed grid, with no probes and no refinement, and searches start from
the committed value. A combinational line rebuilds every group of that arc
together, the one for each state of the other inputs (``when``) and the one
without, because one run measures them all. Combinational groups and
capacitances are rebuilt refined only.

.. list-table:: Groups of the sample list
   :header-rows: 1
   :widths: 22 30 16 32

   * - Group
     - Held by, related to
     - Mode
     - First bracket of each search
   * - ``combinational``
     - the output, the input
     - refined
     - no search
   * - ``capacitance``
     - the input
     - refined
     - no search
   * - ``rising_edge``
     - the output, the clock
     - grid
     - no search
   * - ``setup_rising``, ``hold_rising``
     - the data pin, the clock
     - grid
     - committed value plus and minus 2.5 ps
   * - ``min_pulse_width``
     - the clock, itself
     - grid
     - committed width plus and minus 5% of it or 2 ps, whichever is larger
   * - ``three_state_enable``
     - the output, the enable
     - grid
     - no search
   * - ``three_state_disable``
     - the output, the enable; measured by slew and spread across the
       committed loads, the scalar transitions kept
     - grid
     - no search

Every arc kind keeps one rebuilt table. The committed list rebuilds the
combinational arcs and the pin capacitances of mux2_1 refined, and CLK to Q,
setup, hold, the pulse widths and the minimum period of dfxtp_1 and the
enable and disable of ebufn_2 on their committed grids. The period line
holds to the pulse widths as the line above it has rebuilt them. The reader accepts the macro's CLK to DOUT (a ``grid``
line of ugram_sram16x1_hd), but the list does not hold it: the rebuild of its
49 points on the output deck took 928 s on 2 cores, and it would add that
to the lane of ``signoff``'s runs of the slice, which took 40.6 of the 42.3
minutes of ``.ci/run`` at 8f7647f, past the 45 minutes that ``make check`` is
planned to. The table is rebuilt by
``make lib`` and held to the slice by ``ugram macro-crosscheck``, and the item
stands on ``signoff/pending``.

A search from such a bracket costs about 6 register transients, against
about 19 from the fixed ends, and halves the bracket to the same resolution
(0.5 ps for setup and hold). The rebuilt value therefore lies within that
resolution of the committed one. A search whose boundary lies outside the
first bracket steps out until it brackets it, so a moved boundary costs time
but is still found.

Reading the list stops with an error on a garbled line, an unknown variant,
cell or kind, a pin that the cell does not have, a group that the committed
library does not hold, a line given twice, a cell listed both in full and by
table, and a list without entries. The committed library is read back in
full, and an attribute or group that the writer does not produce stops the
build instead of being dropped. A rebuilt group whose grid differs from the
committed grid as the file shows it stops the build, because ``rebuilt``
would then compare different points. ``ugram sample`` prints the wall time
of each entry and its largest change against the committed library, and
keeps each rebuilt cell or group as JSON under ``build/char/sample``.

A kind is added to ``KINDS`` in ``ugram/sample.py`` with its timing type,
whether its group is held by the output, and the function that rebuilds the
committed group on its grid.

``make check`` runs its steps in three lanes that share the cores. The first
rebuilds the sample, writes the slice netlist and runs ``signoff`` on
``signoff/ugram_hd.toml``, which keeps a core busy for long stretches of its
slice runs. The second runs the tests. The third runs the gate, the mapping,
the array and ``signoff`` on ``signoff/bitcell.toml``. Each lane stops at its
first failed step. ``make check`` prints the output of the second and third
lanes after the first's and the pending list in any case, and exits non-zero
if a step failed.

.. list-table::
   :header-rows: 1
   :widths: 14 48 38

   * - Step
     - Command
     - Fails when
   * - ``sample``
     - ``ugram sample --list signoff/ci_sample --committed lib``, which
       writes ``build/lib/ugram_cells_hd__tt_025C_1v80.lib``
     - a run or a search fails, or a rebuilt group does not fit the
       committed library
   * - ``netlist``
     - ``ugram netlist``, which writes ``build/macro/hd/ugram_sram16x1_hd.sp``
     - the kit or the project's subcircuits cannot be read
   * - ``signoff``
     - ``signoff run signoff/ugram_hd.toml``, then in the third lane
       ``signoff run signoff/bitcell.toml``
     - the verdict is not PASS or OPEN
   * - ``test``
     - ``.venv/bin/python -m pytest``
     - a test fails
   * - ``gate``
     - ``ugram gate --library hd --lib lib/ugram_cells_hd__tt_025C_1v80.lib
       --macro lib/ugram_sram16x1_hd__tt_025C_1v80.lib --clock``, which
       writes ``build/gate/hd.md``
     - a point misses its bound, or a group that the gate reads is missing
   * - ``mapping``
     - ``ugram map --lib lib/ugram_cells_hd__tt_025C_1v80.lib``, which
       writes ``build/mapping/hd.md``
     - a cell stays unmapped, or Yosys or OpenSTA warns or fails
   * - ``array``
     - ``ugram array --lib lib/ugram_sram16x1_hd__tt_025C_1v80.lib``, which
       writes ``build/array/hd.md``
     - Yosys or OpenSTA warns or fails, or an instance does not link
   * - ``pending``
     - prints ``signoff/pending``
     -

``.ci/run`` runs from a fresh clone. It installs the Debian packages that the
build uses, checks that ngspice, ``sta``, ``yosys`` and ``signoff`` are on
PATH, and runs ``make check``. It makes a fresh folder for HOME where HOME is
empty or not writable.

Pending list
------------

``signoff/pending`` is the one list of unmet figures and of parts that are not
built yet. Each row holds a key and a reason. Keys of the form
``ugram:PART:ITEM`` are the project's own. A row whose reason starts with
``tool:`` says what ``signoff`` did wrong and which of the project's checks
stands in. At present the one such row is
``ugram_hd:liberty:ugram_sram16x1_hd/specify``. CI prints the list, and no
release is cut while it holds a row. ``make lock`` copies the locked files
from ``../shared/lock`` but leaves the pending list alone.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Rows
   * - ``ugram:cells_hdll``
     - the hdll cell library, the conversion of its netlists and its
       ``signoff`` configuration
   * - ``ugram:macro_hd``
     - the setup and hold of ADDR[3:0], DIN[0] and WE
       (``ugram:macro_hd:constraints``), the input-register deck's
       cross-check with the slice (``ugram:macro_hd:partial_decks``) and the
       ``$setuphold`` checks of the Verilog model (``ugram:macro_hd:verilog``)
   * - ``ugram:ci_sample``
     - the macro's CLK to DOUT, which the CI sample does not rebuild
   * - ``ugram:macro_hdll``
     - the hdll macro
   * - ``ugram:path``
     - the path check and its fault
   * - ``ugram:charlib``
     - the CharLib runs on the hd and hdll kit cells
   * - ``ugram:report``
     - the error histograms of the report
   * - ``ugram:mapping``
     - the Yosys mapping with each cell library
   * - ``ugram:design_review``, ``ugram:review_2``
     - findings of the design review that wait for a part not built yet:
       findings 2, 4 and 12 (the macro's half) and second-review case 3 (the
       setup and hold half)
