The macro
=========

The bit slice ugram_sram16x1_hd is built as a netlist and runs a functional
march over all 16 addresses, and its Verilog model runs the same march. Its
Liberty cell ``lib/ugram_sram16x1_hd__tt_025C_1v80.lib`` holds CLK to DOUT,
the three-state arcs of OE_B and the pin capacitances, and the cell is a
``[[cell]]`` of ``signoff/ugram_hd.toml``. Setup, hold, the pulse widths and
min_period are not characterised yet. The later sections of this page hold
the rules that those parts must follow, and each stands on
``signoff/pending`` until the part that carries it runs.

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

``ugram.macro.march`` lists 73 operations. A start of nine comes first
(``ugram.macro.start``): a write of 1 and then of 0 at address 0, with OE_B
raised and lowered once while DOUT holds each value, then a write of 1 to
address 15, reads of 0 and 15, writes of 0 to 5 and 1 to 10, and reads of 5
and 10. DOUT rises and falls four times each in the start, every address bit,
DIN and WE move both ways, and OE_B toggles, because ``signoff`` replays its
vector sequence from power-up to every edge that it measures. The march then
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
ports are the signal pins of the slice: CLK, ADDR[3:0], WE, OE_B, and the
scalar ports ``\DIN[0]`` and ``\DOUT[0]``. The one-bit buses are declared as
ports named by their bit, as the Liberty bus bits and the netlist's ports are,
because ``signoff`` reads a ``[0:0]`` vector port as a scalar named DIN or DOUT
and then finds no Verilog port for the bits DIN[0] and DOUT[0]. An instance
connects them by position or as ``.\DIN[0] (net)``. A netlist that is only
timed (``synth/ugram_sram16x4.v``) connects the Liberty buses as ``.DIN(net)``,
so it does not simulate with the model unchanged. VPWR and VGND are left out,
because the model's behaviour does not depend on them and netlists connect
the slice by its signal pins.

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

The ``specify`` block is written by ``ugram specify`` from the written
Liberty file, between a line that starts ``// generated by ugram`` and
``endspecify``, and the rest of the model is not touched. Each delay is the
table entry at the kit's fourth slew (0.1225 ns) and fourth load of its
ebufn_2 Z tables (10.67 fF), which is a point of the DOUT grid.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Path
     - Delays
   * - ``(posedge CLK => (\DOUT[0] : dout_q))``
     - cell_rise and cell_fall of the rising_edge group
   * - ``(OE_B => \DOUT[0])``
     - t01 and t10 repeat the enable, tz1 and tz0 are the enable's
       cell_rise and cell_fall, and t0z and t1z the disable's cell_rise and
       cell_fall

``tests/test_macro_liberty.py`` checks that the committed model carries the
block that the committed Liberty file gives. The setuphold, width and period
checks follow with the constraint tables.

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

Output deck
-----------

CLK to DOUT, the three-state arcs of OE_B and the DOUT capacitance are
measured on the output deck, not on the whole slice, whose bit lines cost a
transient of about 0.4 s per simulated ns at a 20 ps step.
``ugram.output_deck.write_deck`` writes ``build/macro/hd/ugram_output_hd.sp``,
a self-contained file with the subcircuit ``ugram_output_hd`` (ports CLK, D,
OE_B, DOUT, VPWR and VGND). Its cells are taken from the slice's own instance
list by the nets that they touch, so the deck follows the slice when the
slice changes.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Content
   * - clock path
     - clkbuf_4 from CLK to CLKI, and every cell with an input on CLKI or
       PRE_B: the seven dfxtp_1, clkinv_8, the four row nor3_1, the nand2_1
       and the four ugram_precharge, whose bit lines are held at VPWR
   * - output
     - the DOUT register (dfxtp_1, D from the port) and ebufn_2 (TE_B on OE_B,
       Z on DOUT)
   * - loads
     - the cells that those cells drive in the slice (inv_1, clkbuf_8, the
       write-enable nor3_1, the three mux2_1 and the four write drivers),
       with their own outputs open
   * - ties
     - every other input at its level in a read of address 0 (ADDR, DIN and
       WE at 0), worked out from the cells' functions

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Bench
   * - CLK to DOUT (``rising_edge``)
     - the register bench of the cells with OE_B held low and D settled 1 ns
       before each measured edge, on the kit's 7 slews by the 7 loads of its
       ebufn_2 Z tables, refined as a cell's clock-to-output table
   * - ``three_state_enable`` and ``three_state_disable``
     - the benches of ebufn_2. The clock rises once with a fast edge 1 ns
       before the OE_B edge, so that the DOUT register holds the data level.
       In an enable run a switch holds DOUT at the other rail until 0.1 ns
       before the edge, because A moves while the driver is off and its
       floating internal nodes share charge with DOUT (without the switch
       DOUT sat at -0.142 V and 2.004 V at the edge, and the delays moved by
       14 and 8 ps).
   * - DOUT capacitance
     - charge over swing with OE_B high, the register holding 0 and 1, the
       larger written
   * - input capacitance
     - charge over swing on the whole slice netlist, with CLK at 0 and 1 for
       ADDR, DIN and WE, the DOUT register holding 0 and 1 for OE_B, and the
       other inputs at a read of address 0

The tables are written only after ``ugram macro-crosscheck`` passes. It runs
CLK to DOUT on the whole slice at an 8 ps step at three fixed points (0.01 ns
and 3.25 fF, 0.1225 ns and 10.67 fF, 1.5 ns and 128.2 fF) and on the output
deck at the same points, and cell_rise and cell_fall must agree within 1 ps.
The slice starts from stored data set by ``.ic`` and reads address 0 (a 0),
4 (a 1) and 0 again, all in row 0, with OE_B low. At the middle point it also
compares CLK to DOUT with the sum of ugram's own clkbuf_4, dfxtp_1 CLK to Q
and ebufn_2 A to Z tables at the slews that the slice shows on CLKI and on the
DOUT register's Q and the written pin capacitances on those nets, which must
agree within 10%. ``reports/ugram_sram16x1_hd.md`` gives both tables.

Liberty cell
------------

``ugram macro-liberty`` writes ``lib/ugram_sram16x1_hd__tt_025C_1v80.lib``
with the header of the kit's hd tt file. ADDR, DIN and DOUT are buses of the
types ``bus_3_downto_0`` and ``bus_0_downto_0``. The cell carries a
``memory`` group (ram, address width 4, word width 1), ``memory_write`` on
the DIN bus and ``memory_read`` on the DOUT bus in the manner of the kit's
sky130_sram_macros, ``dont_use`` and ``dont_touch``, and the supply pins VPWR
and VGND. DOUT[0] is a three-state output (``three_state : "OE_B"``) with no
function.

The area is the sum of the kit cells of the slice at the SIZE of their LEF
macros and an estimate for the project's own cells, precharge and write
drivers, which have no layout: each of their devices counts as its gate grown
by 0.5 um on every side, and the bit-line capacitors, which stand in for a
long array, count as nothing. The report gives each part.

``synth/ugram_sram16x4.v`` instantiates four slices as the 16 by 4 array.
``ugram array`` (``make array``) reads the macro file and the array in Yosys
and times the array in OpenSTA (``sta/ugram_sram16x4.tcl``), and fails on any
warning or error of either tool, an instance that does not link, a missing
report section or a negative slack.

Input-register deck, setup and hold
-----------------------------------

Setup and hold of the registered inputs are measured on the input-register
deck. ``ugram.input_deck.write_deck`` writes one deck per pin, with the
subcircuit ``ugram_input_hd`` (ports CLK, D, Q, VPWR and VGND) built from the
slice's instance list as the output deck is.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Content
   * - register
     - the dfxtp_1 whose D is the pin's net; each of ADDR[3:0], DIN[0] and WE
       drives exactly one dfxtp_1 D, which is the pin's whole load
   * - clock path
     - clkbuf_4 and every cell with an input on CLKI or PRE_B, as in the
       output deck
   * - Q load
     - every cell and array device on the register's output net; Q is a port
       so that the bench can judge the capture, and carries no capacitor of
       its own
   * - ties
     - every other input at its level in a read of address 0

The loads on the outputs of the clock path's other registers are left out.
With them a capture run took 2.5 times as long, and CLK to Q moved by less
than 0.5 ps. The register bench of the deck runs each setting phase 0.5 ns
longer than a kit cell's, for clkbuf_4 ahead of the register, and 1.5 ns
longer for DIN[0], whose register drives the gates of the four write
drivers.

``ugram macro-constraints`` measures ``setup_rising`` and ``hold_rising`` of
ADDR[0] on the 5 by 5 start grid, refined as for dfxtp_1, by bisection on
capture at 10% push-out. It then checks the deck against the whole slice:
one setup and one hold point per data edge, at a clock slew and a data slew
of 0.15 ns, is searched on the slice netlist with the same criterion on the
slice's own register output, starting from stored data set by ``.ic`` with
CLK high, and must agree with the deck within 1 ps, or no table is written.
ADDR[1], ADDR[2], ADDR[3], DIN[0] and WE are then each searched on their own
deck at (0.05, 0.05), (0.15, 0.5) and (1.5, 0.01) ns, and a pin that differs
from ADDR[0] by more than 1 ps at any of them is characterised in full.
Every search of those checks starts 1.5 ps either side of the known value.
The command writes ``constraints.json`` and ``constraint_checks.json`` to
the results folder, and ``ugram macro-liberty --parts`` adds the groups to
the cell. The report gives every entry with its bracketing pair, the pin
check and the slice cross-check.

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

The slice is the ``[[cell]]`` ugram_sram16x1_hd of ``signoff/ugram_hd.toml``,
with the netlist ``build/macro/hd/ugram_sram16x1_hd.sp`` (``make netlist``),
the Verilog model and ``vectors``. Its Liberty states no function for DOUT, so
``signoff`` drives it with the vectors, judges DOUT against the Verilog model
and measures only the arcs that the vectors show. ``ugram vectors`` writes
the march into the configuration between two marker lines, and a test fails
when the committed block differs from the march.

``signoff`` starts every input at 0 and holds each vector for ``step_ns``
(6 ns). A read cycle is one vector with CLK high and two with CLK low, the
relaxed clock of the march, because the bit line of a stored 0 discharges
through one access device. A write cycle has one vector low, because the
write drivers pull a bit line down within a nanosecond, and the shorter
writes shorten every replay. The first vector sets the inputs of operation 0 and the
second raises CLK for a full precharge. The inputs of the next operation
change with the falling edge, a whole high phase after the edge that captured
the last one. Vectors before the word of operation 0 reaches DOUT are not
judged. An operation with an output-enable pulse raises OE_B in the first low
vector of the next cycle, while its word is on DOUT.

``signoff`` measures each CLK to DOUT edge at four occurrences in the
sequence, and each input's capacitance at its first edges, every time from
power-up. The start of the march therefore holds four rises and four falls of
DOUT and an edge of every input within the first 10 cycles. In a trial with a
start of two operations (on a Liberty file with placeholder tables), the later
occurrences fell in the march itself, and its first round of arcs replayed up
to 464 ns from power-up, at about 1 s of transient per simulated ns. With the
start of nine, no trial of that round replayed past 210 ns. The march's decode and
column checks are unchanged: it still reaches all 16 addresses with both
values, with a row and a column change between consecutive cycles.

Committed constraints in CI
---------------------------

``make check`` is to simulate every committed setup, hold, pulse width and
period of the macro at its unseen points, at the table value plus and minus
its bound, and the run on the safe side must pass and the other must fail,
so that a change of the circuit after the library was written fails CI.
``compare.macro_constraint_gate`` does this for setup and hold on the input
decks (``ugram gate --macro LIB --constraints``), with one set of runs for
pins whose tables are equal. The committed library holds no setup, hold,
pulse width or period of the macro yet, so the gate has nothing to run, and
the rows ``ugram:macro_hd:constraints``, ``ugram:macro_hd:pulse_width`` and
``ugram:review_2:3`` stand on the pending list.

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

The whole march of 73 operations at the clock of ``ugram march`` (1682 ns)
took 403 s at 50 ps and 1845 s at 10 ps in the run of ``ugram march`` that
wrote ``reports/ugram_slice_hd.md``, the two on one core each at the same
time, which is 0.24 and 1.10 s per simulated ns with the netlist read
included.
