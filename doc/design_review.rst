Design review findings
======================

The plan of ugram was reviewed before the code was written. The first review
found eleven distinct faults, and a second review, done by reading the plan
and the specification, added three cases. A review of the plan's changes after
the first landing added findings 12 to 15. These tables record each finding,
how the design answers it and which test or run covers it. A finding whose
part is not built or not yet met stands on ``signoff/pending`` under
``ugram:design_review:N`` or ``ugram:review_2:N``. The committed library now
holds the macro's pulse widths and period, from the run of
``ugram macro-clock`` given in
:ref:`the macro's pulse-width and period results <macro-clock-results>`, so
findings 5, 13 and 14 and second-review case 1 are off the pending list for
the macro. Finding 12 is met for dfxtp_1 and a listed miss for the macro, and
case 3 is met for the pulse widths and period and waits for the macro's setup
and hold. The two tests of ``tests/test_sim_macro_clock.py`` named below read
the committed library, and no run of them on it is quoted here.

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
     - A run of ``ugram macro-clock`` or of ``ugram gate --clock`` works
       only where every value reads right and CLK to DOUT at each of the
       edges of DOUT lies within 5% or 2 ps of the written rising_edge
       table, and the committed widths and period come from such a run
       (``ugram macro-clock`` at eb68204).
       ``test_clock_to_dout_just_inside_and_past_five_percent`` and
       ``test_clock_to_dout_floor_of_two_ps`` in
       ``tests/test_macro_clock.py`` hold that verdict just inside and just
       past 5% and 2 ps, and ``test_correct_reads_with_a_late_dout_fail``
       fails a run in which every value reads right and CLK to DOUT is 8%
       long. The fault ``macro_pulse_reads_alone``
       (``tests/faults/macro_pulse_reads_alone.patch``, a ``[[fault]]`` of
       ``signoff/ugram_hd.toml``) drops the CLK to DOUT condition and must
       make that test fail with "CLK to DOUT 8% long passed".
       ``test_clock_at_the_written_period_keeps_clock_to_dout`` in
       ``tests/test_sim_macro_clock.py`` runs the slice at the committed
       period at 0.15 ns at each split and holds CLK to DOUT within 5% or
       2 ps of its table at every edge of DOUT.
   * - 6
     - A pull resistor cannot measure disable across the load range.
     - medium
     - Disable is timed to the fall of the driver's current to 10%, with the
       output held at mid-rail by a source, flat across load.
     - For ebufn_2: the unseen-point gate (``ugram gate``) holds the disable
       tables to 5% or 2 ps at four slews and loads the tables never used,
       and ``tests/test_sim_three_state.py`` compares the written disable
       at one slew with a run that holds Z at a third of the supply. For
       the macro's DOUT[0] the gate runs the disable tables at four unseen
       slews on the output deck (``ugram gate --macro``).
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
hd slice's march, and cases 1 and 3 on the macro's pulse-width and period
search and its gate. Case 1 is off the pending list, because the committed
library holds the pulse widths and period searched on its pattern. Case 3
stands on it as ``ugram:review_2:3`` until the committed library holds the
macro's setup and hold and the gate of ``make check`` runs them.

.. list-table::
   :header-rows: 1
   :widths: 4 28 36 32

   * - #
     - Case
     - Rule for the macro
     - Covered by
   * - 1
     - The pulse-width and period pattern never writes 1 over a stored 0, or
       reads 1, right after a write of 0 in the same column, so a clock at
       the published minimum widths can capture a partly precharged bit
       line.
     - The pattern W1@a, R0@b, W0@c, W1@c, R1@c, R0@b, W1@b in rows 0 to 2
       of column 0 writes 1 over a stored 0 right after a write of 0 in the
       column and right after a read of 0 at the same address, reads a
       written 1 back, and DOUT is judged after every operation. Each
       pulse width is searched with the other phase held long, and a high
       phase after a low phase at its written minimum is run by the
       period's ``low_at_minimum`` split.
     - ``test_pattern_reads_a_stored_zero_after_a_write_and_reads_back_each_write``,
       ``test_pattern_writes_one_right_after_each_cycle_that_discharges_bl``
       and ``test_dout_moves_where_consecutive_operations_differ`` in
       ``tests/test_macro_clock.py`` check the pattern and its edges of
       DOUT, and every run of ``ugram macro-clock`` plays it, the committed
       run at eb68204 among them. In that run a clock at the sum of the
       written widths failed at every slew, so every split was searched,
       and ``low_at_minimum`` came out 1.27 to 1.63 ns below the written
       period, which ``high_at_minimum`` set
       (``clock_checks.json``). ``test_period_takes_the_largest_split``
       holds the choice of the largest split on a model of the slice.
       ``ugram gate --clock`` in ``make check`` runs the period at every
       split at two unseen slews (``test_period_needs_every_split`` in
       ``tests/test_macro_clock_gate.py``), and
       ``test_clock_at_the_written_period_keeps_clock_to_dout`` in
       ``tests/test_sim_macro_clock.py`` runs a clock at the committed
       period at each split at 0.15 ns.
   * - 2
     - No run exercises all 16 addresses or a change of column, and column
       muxes built from the pins switch before the edge.
     - The column muxes take the registered ADDR[3:2]. The ``signoff``
       vector sequence of each variant marches over all 16 addresses with a
       row and a column change between consecutive cycles.
     - For the hd slice the march runs in ``tests/test_sim_march.py`` and
       as the vectors of ``signoff/ugram_hd.toml``, and the fault
       ``column_select_unregistered``, which moves the first two column
       muxes onto the ADDR[2] pin, must make the six-operation read across
       two columns in the same file fail.
   * - 3
     - CI never simulates most committed macro constraints, pulse widths and
       periods.
     - ``make check`` runs every committed macro constraint, pulse width and
       period at its unseen points at the table value plus and minus its
       bound. The safe side must pass and the other must fail.
     - ``make gate`` in ``make check`` runs ``ugram gate --macro LIB
       --clock``: the pulse widths and period on the whole slice at two unseen
       slews each, whose verdicts ``tests/test_macro_clock_gate.py`` holds on
       a model of the slice. The setup and hold half is built
       (``--constraints``, on the input decks at six unseen points per table,
       whose verdicts ``test_gate_passes_inside_its_bound`` and
       ``test_gate_fails_just_past_its_bound_in_both_orders`` in
       ``tests/test_macro_constraints.py`` hold just inside and just past
       5 ps), but ``make`` does not give the flag while the committed library
       holds no setup or hold (``ugram:review_2:3``). The gate run of the
       committed library at eb68204 (:ref:`macro-constraints-in-ci`) passed
       every pulse-width and period row on both sides.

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
     - OpenSTA 3.1.0 skips a ``minimum_period`` group whose ``constraint``
       is a scalar, without a warning. At dfxtp_1's written widths for a
       0.05 ns clock slew (98.1 ps high, 130.9 ps low), a clock of 100 ps
       high and 131 ps low meets both pulse-width checks and fails in
       simulation, and OpenSTA makes no period check at all.
     - high
     - The period is written as a timing group with ``timing_type :
       minimum_period`` and tables by clock slew, and is searched at every
       slew of the pulse widths.
     - For dfxtp_1: ``tests/test_mapping.py`` reads the committed cell
       library in OpenSTA with a clock 1 ps under the written period at
       every slew, which must be a min period violation, and at the period
       plus its bound, which must not be, and a library without a period
       check fails; where the period is the sum of the written widths, the
       clock 1 ps under it also misses a pulse width.
       ``test_clock_at_the_written_period_works_at_each_split`` in
       ``tests/test_sim_arcs.py`` runs a clock at the written period at each
       split in simulation. For the macro, a listed miss:
       ``test_macro_clock_just_under_its_written_period_violates`` and
       ``test_macro_clock_at_its_written_period_and_bound_passes`` in
       ``tests/test_mapping.py`` time the 16 by 4 array of four slices with
       the same two clocks at every slew of the macro's period table, and
       the second also requires OpenSTA's required period to equal the
       written one. Both are strict xfail, because OpenSTA 3.1.0 gives a
       clock pin's min_pulse_width and minimum_period a required time of 0
       unless the pin is the related pin of a setup or hold check, and the
       macro's CLK is the related pin of none until its setup and hold
       tables are written (``ugram:design_review:12``).
   * - 13
     - The pulse-width pattern never read a stored 0. DOUT showed 0 only by
       a write-through, in which the W 8 write drivers take BL below 0.9 V
       in 0.93 ns, where a read of 0 through one access device takes
       7.64 ns. The low pulse and min_period would have come out near 2 ns
       instead of about 9 ns, and a clock of 3 ns high and 3 ns low would
       read a stored 0 as 1.
     - high
     - The pattern reads a stored 0 after a write of 1, reads back the cell
       written with 1 over a 0, and reads the first 0 once more, and the
       low phase is judged on the read of 0.
     - ``test_pattern_reads_a_stored_zero_after_a_write_and_reads_back_each_write``
       in ``tests/test_macro_clock.py`` checks that the pattern of
       ``ugram macro-clock`` does so, and the committed low pulse (10.24 to
       10.52 ns) was searched on it. ``ugram gate --clock`` in ``make check``
       runs the written low pulse at two unseen slews at its value minus its
       bound, where the pattern must fail, and its report names the operations
       that read wrong. The gate requires only that the run fail, not which
       operation reads wrong
       (``test_gate_misses_a_low_pulse_written_past_its_bound`` in
       ``tests/test_macro_clock_gate.py``). In the gate run of the committed
       library at eb68204 (:ref:`macro-constraints-in-ci`) the shorter side
       failed at both unseen slews on the two reads of the stored 0.
       ``test_low_pulse_bracket_holds_at_the_finer_step`` in
       ``tests/test_sim_macro_clock.py`` runs the committed low pulse at
       0.15 ns at an 8 ps step, where two resolutions below the written width
       must fail.
   * - 14
     - Under the full-ramp rule the pulse-width table bends where the ramp
       overtakes the functional width (near 0.06 ns for dfxtp_1). A probe
       at the middle of that interval passes by 0.9 ps while the unseen
       point one third across misses by 2.9 ps, and at slow slews the test
       that the shorter side must fail cannot fail, because the circuit
       works far below the ramp.
     - high
     - The slew where the two meet joins the index. Probes and unseen
       points compare with the larger of the functional width and the
       ramp, and where the ramp sets the value, the written width is
       simulated and the shorter side is not expected to fail.
     - For dfxtp_1: the committed library holds the meet slews 0.0604 ns
       (high) and 0.0937 ns (low), and ``ugram gate`` compares its pulse
       widths at four unseen slews with the larger of a fresh search and the
       ramp (``make lib`` run of the period work: 178 points, none missed).
       ``tests/test_pulse.py`` tests the meet slew and the probe verdicts.
       For the macro: ``ugram macro-clock`` applies the same rule through
       ``ugram/pulse.py``, with every probe decided by runs at its
       interpolation plus and minus its bound. In the committed library (run
       at eb68204, no probe missed) the functional widths lie above the ramp
       at every slew, so the index holds no meet slew and no entry is set by
       the ramp. ``ugram gate --clock`` runs each written width at two
       unseen slews, on the safe side alone where the ramp lies within the
       bound (``test_ramp_sets_the_high_pulse_in_the_last_interval`` in
       ``tests/test_macro_clock_gate.py``, on a model of the slice). No
       unseen slew of the committed library is such a case.
   * - 15
     - The CI budget allowed ``signoff`` 12 minutes for three
       configurations. ``signoff`` runs about 52 slice trials for each macro
       variant (CLK to DOUT, the three-state enable and the capacitances,
       each replayed from power-up) and one transient of the whole vector
       sequence, which is 5 to 14 minutes a variant at 12 to 33 s a slice
       transient. With the gate's runs of the macro the sum came to
       65 minutes on 2 cores.
     - medium
     - The budget counts ``signoff``'s trials and the march transient, the
       vector sequence makes DOUT rise and fall and OE_B toggle early, and
       the slice's cost per simulated ns is measured and cut before the
       hdll macro is added.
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
       that ``signoff``'s replays stay short. Since the gate runs the
       macro's pulse widths and period, ``.ci/run`` on 2 cores is over the
       specification's 60 minutes; the row ``ugram:ci:two_cores`` of
       ``signoff/pending`` gives the latest such run and its stage times. The
       gate's setup and hold runs are not part of it yet.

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
     - Fixed: each pulse width of dfxtp_1 is also searched inside a clock
       period, and the larger is written (98.22 ps high and 131.83 ps low at
       0.05 ns in the run that wrote the committed cell library, against
       98.14 ps and 130.85 ps before). A clock at both
       written widths after a long high phase captures both values, which
       ``test_clock_at_both_written_minima_works`` asserts, and a clock at
       the written period works at each split at 0.01, 0.05, 0.08 and
       0.15 ns (``test_clock_at_the_written_period_works_at_each_split``).
   * - B3
     - The pulse-width pattern never wrote 1 right after a cycle that left
       BL low, and such a write read 0 at the written high pulse.
     - Fixed in the pattern. ``tests/test_sim_macro_clock.py`` runs two
       such writes at the written high pulse.
