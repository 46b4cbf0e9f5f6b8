The macro
=========

The bit slice ugram_sram16x1_hd is built as a netlist and runs a functional
march over all 16 addresses, and its Verilog model runs the same march. Its
Liberty cell, its arcs and its ``signoff`` configuration are not built yet. The later sections of this page hold the
rules that those parts must follow. Each rule stands on ``signoff/pending``
until the part that carries it runs.

Slice netlist
-------------

``ugram.macro.write_netlist`` writes ``build/macro/hd/ugram_sram16x1_hd.sp``.
The file is self-contained: it holds the subcircuits of the kit cells that
the slice uses, copied from the kit's hd SPICE netlist, the project's cell,
precharge and write-driver subcircuits from ``decks/sram_cells.sp``, and the
slice subcircuit with the ports CLK, ADDR[0] to ADDR[3], DIN[0], WE, OE_B,
DOUT[0], VPWR and VGND. VPB and VNB of every kit cell are tied to VPWR and
VGND.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Instances
   * - clock
     - ``xclock_buffer`` (clkbuf_4) makes CLKI from CLK, and
       ``xprecharge_clock`` (clkinv_8) makes PRE_B from CLKI
   * - registers
     - dfxtp_1 on CLKI for ADDR[0] to ADDR[3], DIN[0], WE and DOUT; inv_1
       complements of the four address bits and of DIN_q
   * - row decode
     - ``xrow_R`` (nor3_1 of the two row bits or their complements and
       CLKI) and ``xword_line_R`` (clkbuf_8) drive WL_R
   * - write enable
     - ``xwrite_clock`` (nand2_1 of WE_q and PRE_B) and ``xwrite_enable_C``
       (nor3_1 of the two column bits or their complements and WCLK_B)
   * - array
     - 4 rows by 4 columns of ``ugram_sram_cell``; per column one
       ``ugram_precharge``, one ``ugram_write_driver`` and 1 pF on each bit
       line
   * - column select
     - ``xcolumn_01`` and ``xcolumn_23`` (mux2_1 on A2_q) and ``xcolumn``
       (mux2_1 on A3_q) select BL of the addressed column
   * - output
     - ``xdata_out`` (dfxtp_1) captures the selected bit line, and
       ``xdriver`` (ebufn_2, TE_B on OE_B) drives DOUT[0]

ADDR[1:0] select the row and ADDR[3:2] the column, so cell (row, column)
holds address 4 times column plus row. The writer stops with an error on a
kit cell missing from the kit's netlist, a kit cell whose ports differ from
those the slice connects, a project subcircuit missing from
``decks/sram_cells.sp``, and a device of the project's subcircuits whose width
and length fall into no bin of its model in ``libs.tech/combined``.

Functional march
----------------

``ugram.macro.march`` lists 66 operations. A write of 1 and then of 0 at
address 0 comes first, with OE_B raised and lowered once while DOUT holds
each value, so that DOUT rises and falls and OE_B toggles early in the
sequence, which will become the ``signoff`` vector sequence. The march then
writes 0 to every address, reads 0 and writes 1 at each address, and reads 1
at each, in the order 5k mod 16 (0, 5, 10, 15, 4, ...), in which the row and
the column both change between consecutive addresses.

The slice runs one transient of the whole march at a clock 6 ns high and
12 ns low, with a maximum step of 50 ps. CLK starts high for a full
precharge, and edge n rises at n + 1 periods. The inputs of operation n
change half way through the high phase after edge n - 1. The word of
operation n reaches DOUT after edge n + 1 and is judged against half the
supply 0.3 ns before edge n + 2. Every cell starts at 0 through ``.ic``.

``tests/test_sim_march.py`` runs the march in CI and fails on any wrong read.
The fault ``column_select_unregistered`` (``tests/faults/``) moves the first
two column muxes onto the ADDR[2] pin. The test that catches it writes 1
and 0 into two columns of row 0 and reads them in turn, six operations in
all, so that the column changes every cycle (second review, case 2). It
runs in about a minute, where the whole march takes about eight, and
``signoff`` runs a fault's command twice. ``ugram march``, run by ``make lib``, runs the march
at 50 ps and at 10 ps, requires the same reads and bit lines within 10 mV at
every sampling edge, measures the read time and read disturb of the first
read of a stored 0 (address 0) in place, and writes
``reports/ugram_slice_hd.md`` with the bit-cell bench's figures beside them.
That run uses a clock 10 ns high, long enough for the precharge to bring a
bit line back from 0 V, so that the read measured in place starts from full
bit lines, as the bit-cell bench does. At a 5 ns high phase a trial left a
bit line at 1.42 V after a write of 0.

Column select
-------------

The column muxes are driven by the registered address bits ADDR[3:2], taken
from the Q outputs of their dfxtp_1 (hd) or dfrtp_1 (hdll) registers, as the
row decode is. Muxes driven from the pins would switch before the clock edge
and let DOUT capture the next cycle's column.

Verilog model
-------------

``verilog/ugram_sram16x1_hd.v`` is the behavioural model of the hd slice. Its
ports are the signal pins of the slice (CLK, ADDR[3:0], DIN[0:0], WE, OE_B and
DOUT[0:0]). VPWR and VGND are left out, because the model's behaviour does not
depend on them and netlists connect the slice by its signal pins.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Register
     - Clock
     - Content
   * - ``address_q``, ``data_q``, ``write_q``
     - CLK rising
     - ADDR, DIN[0] and WE of the cycle
   * - ``memory``
     - CLK falling
     - the 16 words, written in the low phase of a write cycle
   * - ``dout_q``
     - CLK rising
     - the word that the previous cycle addressed

Rising edge n captures the operation of cycle n, and a write takes effect
when CLK falls in the same cycle. Rising edge n+1 loads the DOUT register with
the word that cycle n addressed, so DOUT shows a read's stored bit, or a
write's new bit (write-through), one cycle after the operation was captured.
OE_B is not registered. DOUT is driven by a ``bufif0`` primitive while OE_B is
low and floats while it is high, because the Verilog frontend of Yosys warns on
a ``z`` constant. The memory and the DOUT register start as x, so a read of a
word that was never written returns x.

The model has no ``specify`` block yet. Its delays and checks will be taken
from the macro's Liberty tables.

Model test
----------

``ugram.model`` runs the model in Icarus Verilog with the stimulus of the slice
march. For a list of operations and a clock it writes a testbench into its
own run folder (``build/model/march`` by default), compiles it with
``iverilog -g2005`` and runs it with ``vvp``, each within a time-out. Every
input change is taken from ``macro.march_stimulus`` and placed half way along
its ramp. DOUT is printed at ``macro.judge_time`` of each operation, just
before rising edge n+2, or at other given times, and each printed value (0, 1,
x or z) is parsed into a list. A missing tool, a compiler error or warning, a
time-out, a missing, repeated or garbled sample line, and x or z where an
operation's data is expected all fail.

In Icarus Verilog a clock that starts high rises from x at time 0, and the
model's registers take this as an edge. The testbench therefore applies the
first operation's inputs 1 ps later, so that this edge captures only x.

The cases of ``tests/test_model.py`` that run Icarus Verilog are marked
``tools``.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Expected DOUT
   * - ``macro.march()`` at ``macro.RELAXED``
     - the data of every operation, in order, which the slice's march must
       also return
   * - the same march, sampled one edge early (before edge n+1)
     - x, then the data of the operation before, so the comparison fails
   * - middle of each OE_B pulse
     - z
   * - read of a word never written
     - x
   * - just before rising edge 1, after one write
     - x from the DOUT register's power-up state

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
march at the relaxed clock, on one worker. The figures below come from one
run of that script under ``taskset -c 5`` on a machine with 8 cores
(``nproc``) and ngspice-45, made while the relaxed clock was still 5 ns high
and 15 ns low (185 ns of simulated time). The clock is now 6 ns high and
12 ns low, and the script runs with it. Other simulations ran on the other cores during the run, and the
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

The whole march of 66 operations at the clock of ``ugram march`` (1518 ns) took 618 s
at 50 ps and 2179 s at 10 ps in the run of ``ugram march`` that wrote
``reports/ugram_slice_hd.md``, the two on one core each at the same time,
which is 0.41 and 1.43 s per simulated ns with the netlist read included.
