Bit-cell bench
==============

The bit-cell bench runs one 6T cell of the macro with the column's precharge
and write drivers and 1 pF on each bit line, as the testbench of section L5
of the reference notes (Lab 4: Flip-flop characterization and the 6T SRAM
cell). It writes a 1 over a stored 0, precharges, and reads the cell back.
The subcircuits are the ones that the macro instantiates.

Circuit
-------

``decks/sram_cells.sp`` holds the three subcircuits. Widths and lengths are
in um, as the device subcircuits of the kit take them, and every device is a
sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8 of
``libs.tech/combined``.

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Subcircuit
     - Ports
     - Devices
   * - ``ugram_sram_cell``
     - BL, BLB, WL, VPWR, VGND
     - load pfets W 0.5, driver nfets W 2.0 and access nfets W 0.7, all
       L 0.5. Q lies on the BL side and QB on the BLB side. The widths are
       parameters (``w_load``, ``w_driver``, ``w_access``) with these
       defaults.
   * - ``ugram_precharge``
     - BL, BLB, PRE_B, VPWR
     - one pfet W 8 L 0.5 from VPWR to each bit line, gate PRE_B
   * - ``ugram_write_driver``
     - BL, BLB, WEN, DIN, DIN_B, VGND
     - on each bit line a series pair of nfets W 8 L 0.5, the upper gated
       by WEN, the lower by DIN on BLB and by DIN_B on BL

The bench ``decks/bitslice.sp`` is a plain ngspice deck. It takes the supply
from the parameter ``vdd`` and includes the subcircuits. The cell starts in
the opposite state through ``.ic`` on Q and QB.

.. list-table:: Stimulus (edges of 0.1 ns)
   :header-rows: 1
   :widths: 20 80

   * - Time
     - Operation
   * - 1 to 9 ns
     - PRE_B low: both bit lines are precharged
   * - 10 to 19 ns
     - WL and WEN high with DIN high: BLB is pulled low and Q is written to
       1
   * - 20 to 29 ns
     - PRE_B low again
   * - from 29 ns
     - WL high: the read, to the end of the run at 40 ns

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 24 56 20

   * - Figure
     - Definition
     - Limit
   * - ``read_time_ns``
     - from the word line's 50% point in the read phase to 200 mV between
       the bit lines; both windows of the ``.measure`` open at 28 ns, after
       the write, so that the write driver's separation is never matched
     -
   * - ``read_disturb_mv``
     - the highest voltage of the lower internal node from 29 to 40 ns
     - below 300 mV (row ``read_disturb``)
   * - ``written_node_v``
     - Q at 20 ns, after the write
     - above 1.62 V (row ``write_taken``)

The separation and the lower node are taken as the magnitude of BL minus
BLB and the lower of Q and QB, so that a cell that was not written still
gives a read time and a disturb of the side that it holds.

Runs
----

``ugram.studies.run_bench`` writes the bench into its own folder with the
models of one section of ``sky130.lib.spice``, the subcircuits and any
changed cell widths, and runs ngspice once. A failed or missing measure, an
ngspice error and a missing device model are errors. A run that saves
waveforms runs the deck a second time with a raw file, because ngspice
measures nothing in batch mode with a raw file.

The bench runs on ``libs.tech/combined``, the project's models, and on
``libs.tech/ngspice`` as a second model set beside the notes. The
specification breaks the write with an access width of 0.36, which lies
below the smallest nfet_01v8 bin (W 0.42) of ``libs.tech/combined``, where
ngspice finds no model. On ``libs.tech/combined`` the write fault therefore
uses 0.42, and the exact sizes run on ``libs.tech/ngspice``.

Sign-off
--------

``signoff/bitcell.toml`` includes the locked
``signoff/bitcell.limits.toml`` (kind ``models``, kit ``sky130``, tt at
1.8 V and 25 C, and the rows ``read_disturb`` and ``write_taken`` on the
bench ``bitslice``). The configuration states ``no_liberty``, because the
rows judge the bench's figures. ``signoff`` supplies the models and
temperature and inlines the included subcircuits.

.. list-table:: Faults
   :header-rows: 1
   :widths: 34 40 26

   * - Fault
     - Patch
     - Caught by
   * - ``bitcell_driver_0p6``
     - ``tests/faults/bitcell_driver_0p6.patch``: driver W 0.6
     - row ``read_disturb``
   * - ``bitcell_load_6_access_0p42``
     - ``tests/faults/bitcell_load_6_access_0p42.patch``: load W 6.0 and
       access W 0.42
     - row ``write_taken``
   * - ``read_time_first_crossing``
     - ``tests/faults/read_time_first_crossing.patch``: the read-time
       measure loses its window and matches the write's first crossing
     - the read-time test of ``tests/test_sim_bitcell.py``, which compares
       the read time with the hand calculation

The read time and the read disturb are each compared with an operating
point of the access and driver devices in series, as
:ref:`bit-cell-hand-calculations` describes.

Report
------

``ugram bitcell``, run by ``make lib`` and ``make bitcell``, runs the bench
on both model sets: nominal, driver W 0.6, load W 6.0 with the narrow access
device, load W 6.0 alone and the narrow access device alone, where the
narrow access width is 0.42 on ``libs.tech/combined`` and 0.36 on
``libs.tech/ngspice``. It writes ``reports/ugram_bitcell.md`` with every
figure beside the notes' values, states which runs write on which model
set, and plots the bit lines and both internal nodes of the nominal run and
the two fault runs on ``libs.tech/combined`` from their raw files into
``build/bitcell/plots``. On ``libs.tech/combined`` the load at W 6.0 alone
does not write, unlike the notes' statement in section L7; on
``libs.tech/ngspice`` both single changes write (the run of ``make lib``
that made the committed report).
