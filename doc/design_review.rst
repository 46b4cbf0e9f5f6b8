Design review findings
======================

The plan of ugram was reviewed before the code was written. The first review
found eleven distinct faults, and a second review, done by reading the plan
and the specification, added three cases. A review of the plan's changes
after the first landing added findings 12 to 15. These tables record each
finding, how the design answers it and which test or run covers it. A finding
whose part is not built yet stands on ``signoff/pending`` under
``ugram:design_review:N`` or ``ugram:review_2:N``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kit headers' ``del_1_7_7`` and ``vio_3_3_1`` templates hold
       placeholder indices (1 to 7), so tables read from them would run at
       1 to 7 ns and 1 to 7 pF, outside every kit grid.
     - high
     - Slews come from the kit cell's own tables (0.01 to 1.5 ns), loads from
       each output pin's own kit table, and constraint axes from a fixed list
       inside that range. Templates are written by ugram with the indices of
       its own tables.
     - ``tests/test_indices.py``: every index of every table in the committed
       library lies inside the kit's range for that pin.
   * - 2
     - A path judged by "Q2 still swings" passes a capture that is one cycle
       late, 42% off the true fmax.
     - high
     - A period passes only when Q2 before edge n+2 equals Q1 before edge
       n+1 in each of the last four cycles.
     - Not built yet: the path check and its fault stand on the pending
       list.
   * - 3
     - A capture window of three times clock-to-output accepts 200%
       push-out, so the setup table would promise a clock-to-output that the
       register does not deliver.
     - medium
     - A run captures only when the output passes 90% of its swing no later
       than 1.1 times the settled clock-to-90% time and stays there.
     - ``tests/test_sim_arcs.py``: the written setup of dfxtp_1 captures and
       the failing end of its bracket does not, and the deadline is 1.1 times
       the reference. The fault ``constraint_failing_end`` reports the failing
       end and must be caught there.
   * - 4
     - The hdll CDL holds nfet_01v8 at W 0.36, which libs.tech/combined does
       not bin, so every hdll register stops in ngspice.
     - high
     - Convert such devices to special_nfet_01v8 and hand ``signoff`` the
       converted netlists.
     - Not built yet (hdll library).
   * - 5
     - A min period found on correct operation alone ends where the DOUT
       register samples at its metastable point, 32% to 75% optimistic.
     - high
     - A period or pulse width passes only if CLK to DOUT stays within 5% or
       2 ps of its table.
     - Not built yet (macro).
   * - 6
     - A pull resistor cannot measure disable across the load range.
     - medium
     - Disable is timed to the fall of the driver's current to 10%, with the
       output held at mid-rail by a source, flat across load.
     - For ebufn_2: the unseen-point gate (``ugram gate``) holds the disable
       tables to 5% or 2 ps at four slews and loads the tables never used,
       and ``tests/test_sim_three_state.py`` compares the written disable
       at one slew with a run that holds Z at a third of the supply. The
       macro's DOUT is not built yet.
   * - 7
     - ``signoff`` on a four-column netlist is too slow (91.7 s to read).
     - high
     - The Liberty cell is the bit slice.
     - ``signoff run signoff/ugram_hd.toml`` with the hd slice as a
       ``[[cell]]``: in ``.ci/run`` on a clean clone at a03f5d5, on 2 cores,
       the configuration took 30.4 minutes, of which logic 647 s (the march
       as vectors), arcs 1724 s (214 items, the slice's trials and the kit
       cells') and faults 97 s. A later run of logic and arcs with write
       cycles of one low vector gave logic 503 s.
   * - 8
     - Slice runs of 12 to 33 s and a 50 ps step that moved dfxtp_1 CLK to Q
       by 8.5%.
     - high
     - Partial decks, ``alter`` for every point, and a step of at most a
       tenth of the fastest edge and 20 ps. After a run, a point whose output
       edge is faster than ten steps runs again at a twelfth of that edge.
     - ``tests/test_sim_arcs.py``: runs at half the step agree within 0.5 ps
       for a combinational arc (mux2_1 S to X), CLK to Q of dfxtp_1, a setup
       and a hold bracket and a pulse-width bracket of dfxtp_1.
       ``tests/test_sim_three_state.py`` does the same for the enable and
       disable arcs of ebufn_2, and ``tests/test_sim_output_deck.py`` for CLK
       to DOUT and the clocked enable of the macro's output deck.
       ``ugram macro-crosscheck`` in ``make lib`` holds the output deck to the
       whole slice within 1 ps at three points of each CLK to DOUT edge
       (largest difference 0.41 ps in the run that wrote the committed
       library), and ``tests/test_sim_crosscheck.py`` runs the slice side at
       one point.
   * - 9
     - Probing only cell centres misses setup errors that cancel there.
     - high
     - Probes at every cell centre and edge midpoint, five points per
       constraint axis to start, and a separate list of unseen points for
       the gate.
     - The unseen-point gate (``ugram gate``, run by ``make check``) on every
       setup and hold table of dfxtp_1.
   * - 10
     - The cell-table budget was four times short, and re-measuring whole
       tables each round multiplied the runs.
     - medium
     - Refinement measures only new rows and columns. For constraint tables a
       probe is first decided by two runs at the interpolated value plus and
       minus the bound, and new grid points start their bisection from the
       interpolation. CI rebuilds a fixed sample.
     - The measured time of ``make check``, given in the closing note of
       the work that built the cell library.
   * - 11
     - A bisection to 0.5 ps of a 12 ns period decides on solver noise.
     - medium
     - Each bisection stops below a tenth of its own bound.
     - The bracket widths in ``reports/ugram_cells_hd.md``.

Second review
-------------

The three cases of the second review concern the macro. Read against the
plan, each held, and each is now a rule on the macro page. Case 2 runs on the
hd slice's march. Cases 1 and 3 stand on the pending list until the macro's
pulse-width search and its gate run them.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Case
     - Rule for the macro
   * - 1
     - The pulse-width and period pattern never writes 1 over a stored 0, or
       reads 1, right after a write of 0 in the same column, so a clock at
       the published minimum widths can capture a partly precharged bit
       line.
     - The pattern writes 0 then reads 1, and writes 0 then writes 1 over a
       stored 0, in one column, and checks DOUT after each. The high pulse
       width is also searched with the low phase at its published minimum.
   * - 2
     - No run exercises all 16 addresses or a change of column, and column
       muxes built from the pins switch before the edge.
     - The column muxes take the registered ADDR[3:2]. The ``signoff``
       vector sequence of each variant marches over all 16 addresses with a
       row and a column change between consecutive cycles. For the hd slice
       the march runs in ``tests/test_sim_march.py``, and the fault
       ``column_select_unregistered``, which moves the first two column
       muxes onto the ADDR[2] pin, must make the six-operation read across
       two columns in the same file fail. The vector sequence of
       ``signoff`` waits for the macro's Liberty cell.
   * - 3
     - CI never simulates most committed macro constraints, pulse widths and
       periods.
     - ``make check`` runs every committed macro constraint, pulse width and
       period at its unseen points at the table value plus and minus its
       bound; the safe side must pass and the other must fail.

Review of the changes after the first landing
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - OpenSTA 3.1.0 ignores a ``minimum_period`` group with a scalar
       ``constraint`` and gives no warning. With dfxtp_1's written widths
       (98.1 ps high and 130.9 ps low at a 0.05 ns clock slew), a clock
       100 ps high and 131 ps low passes both pulse-width checks and fails in
       simulation, and no period check is ever made.
     - high
     - The period is a timing group with ``timing_type : minimum_period``
       and tables by clock slew, searched at each pulse-width slew.
     - For dfxtp_1: ``tests/test_mapping.py`` reads the committed cell
       library in OpenSTA with a clock 1 ps under the written period at
       every slew, which must be a min period violation, and at the period
       plus its bound, which must not be, and a library without a period
       check fails. ``test_clock_at_both_written_minima_works`` in
       ``tests/test_sim_arcs.py`` asserts that OpenSTA refuses the clock of
       case B2. The macro's period is not built yet
       (``ugram:design_review:12``).
   * - 13
     - The pulse-width pattern never read a stored 0. Its only 0 on DOUT came
       from a write-through, where the W 8 write drivers pull BL below 0.9 V
       in 0.93 ns, against 7.64 ns for one access device on a read of 0. The
       low pulse and min_period would come out near 2 ns instead of about 9,
       and a clock 3 ns high and 3 ns low would read a stored 0 as 1.
     - high
     - The pattern reads a stored 0 after a write of 1, reads the cell
       written with 1 over a 0, and reads the first 0 again; the low phase
       is judged on the read of 0.
     - Not built yet (macro): ``ugram:design_review:13``.
   * - 14
     - The full-ramp rule puts a bend in the pulse-width table where the
       ramp overtakes the functional width (near 0.06 ns for dfxtp_1). A
       probe at the midpoint of the interval passes by 0.9 ps while the
       unseen point at one third misses by 2.9 ps, and at slow slews the
       "shorter side must fail" test cannot fail, because the circuit works
       far below the ramp.
     - high
     - The slew where the two meet is added to the index; probes and unseen
       points compare with the larger of the functional width and the ramp;
       where the ramp sets the value, the written width is simulated and the
       shorter side is not expected to fail.
     - For dfxtp_1: the committed library holds the meet slews 0.0603 ns
       (high) and 0.0930 ns (low), and ``ugram gate`` compares its pulse
       widths at four unseen slews with the larger of a fresh search and the
       ramp (``make lib`` run of the period work: 178 points, none missed).
       ``tests/test_pulse.py`` tests the meet slew and the probe verdicts.
       The macro's pulse widths are not built yet
       (``ugram:design_review:14``).
   * - 15
     - The CI budget left out ``signoff``'s slice trials on the macro.
     - medium
     - The budget counts them, and the wall time of every stage on 2 cores
       is measured when each macro lands.
     - The stage times of ``.ci/run`` on 2 cores, given in the closing note of
       the hd macro's Liberty cell. On a clean clone at 8f7647f the whole run
       took 42.3 minutes. In the first lane the CI sample took 641 s and
       ``signoff`` on ``ugram_hd`` 30.6 minutes (logic 572 s, arcs 1692 s,
       faults 148 s); in the second the tests took 982 s, and the gate, the
       mapping, the array and ``signoff`` on ``bitcell`` ended 5.6 minutes
       later. An earlier run at a03f5d5, with the steps in one lane beside
       the tests and two low vectors in every cycle, took 48.0 minutes. The
       vector sequence moves DOUT four times each way and every input both
       ways in its first 10 cycles, and write cycles are one vector low, so
       that ``signoff``'s replays stay short.

Cases found while building
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Case
     - Status
   * - B1
     - A hold run whose register-setting clock edge fell after the early
       data edge let the master latch see the new value only briefly, which
       moved the hold of dfxtp_1 by 70 ps at some slews.
     - Fixed: the early data edge of a hold run comes in the low phase
       before the test edge, after the setting edge has fallen. Covered by
       the unit test of the hold waveform in ``tests/test_arcs.py``.
   * - B2
     - The high and low pulse widths of dfxtp_1 are not independent. After a
       low phase at its written width, the high pulse needs about 50% more
       than its written width, which is found with the low phase held long,
       so a clock at both written widths fails in simulation.
     - Answered by dfxtp_1's ``minimum_period``, and still open as
       ``ugram:cells_hd:dfxtp_1_min_period``. OpenSTA refuses a clock at both
       written widths by the written period, while the simulation of that
       clock stays a strict expected failure
       (``test_clock_at_both_written_minima_works``). A clock at the written
       period works at every split at 0.05, 0.08 and 0.15 ns and fails at
       0.01 ns at two splits
       (``test_clock_at_the_written_period_works_at_each_split``, a strict
       expected failure at 0.01 ns). There the written high width lies about
       0.01 ps above its capture threshold, where the output moves by 0.1 mV
       with the low phase before it, and the low width found without a clock
       cycle before the pulse is about 1 ps short of the width that a period
       run needs (126.46 ps against 125.48 ps written).
