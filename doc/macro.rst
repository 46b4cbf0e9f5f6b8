The macro
=========

The bit slice ugram_sram16x1_hd is built as a netlist and runs a functional
march over all 16 addresses, and its Verilog model runs the same march.
``make lib`` writes its Liberty cell ``lib/ugram_sram16x1_hd__tt_025C_1v80.lib``
with CLK to DOUT, the three-state arcs of OE_B, the pin capacitances, and
min_pulse_width and minimum_period of CLK, and the cell is a ``[[cell]]`` of
``signoff/ugram_hd.toml``. The pulse widths and the period are searched on
the whole slice, and the gate of ``make check`` runs each written value again
at points that no table used.

Setup and hold of ADDR[3:0], DIN[0] and WE are measured on the input-register
deck by ``make constraints``, which is not a step of ``make lib``. Its run on
the hd slice measured ADDR[0]'s tables and then missed the cross-check with
the whole slice (below), so the committed library holds no
setup_rising or hold_rising group, the model holds no ``$setuphold`` check and
the gate does not run them. They stand on ``signoff/pending`` until they are
written. Until then OpenSTA 3.1.0 does not time the macro's pulse widths and
period either (:ref:`macro-constraints-in-ci`).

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

The timing checks follow the delays. Each takes the largest entry of its
table, so that it holds at every slew, and a check is written only where the
Liberty file holds its group. The limits of the committed model come from
the committed library, whose pulse widths and period are those of the run
given in :ref:`the results of the search <macro-clock-results>`.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - Limit
     - Committed model
   * - ``$setuphold(posedge CLK, posedge PIN, ...)`` and ``negedge PIN``
       for each of ADDR[3:0], DIN[0] and WE
     - the largest rise_constraint (posedge) or fall_constraint (negedge)
       of the pin's setup_rising and hold_rising groups
     - not written, because the library holds no setup or hold
   * - ``$width(posedge CLK, ...)`` and ``$width(negedge CLK, ...)``
     - the largest rise_constraint (high pulse) and fall_constraint (low
       pulse) of min_pulse_width
     - 3.110 and 10.516 ns
   * - ``$period(posedge CLK, ...)``
     - the largest entry of minimum_period
     - 15.113 ns

``tests/test_macro_liberty.py`` checks that the committed model carries the
block that the committed Liberty file gives, and that this table gives the
model's ``$width`` and ``$period`` limits.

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
       larger written. The figures hold once DOUT has moved with the driver
       off. The first rise after DOUT has rested low with the driver off and
       A high draws more, because the node between ebufn_2's pull-up pair
       leaks down while DOUT rests.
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

Setup and hold, and the pulse widths and period, are measured by commands
of their own, each into a results file that holds timing groups of the cell
and nothing else. ``ugram macro-liberty --parts`` adds those groups to the
cell. A part that names another cell or a pin that the cell lacks, carries a
capacitance, or holds a group that the cell already has stops the writer, so
that no result is replaced unseen. ``make lib`` gives it
``build/char/macro_hd/clock.json`` alone, because the setup and hold results
are not written yet.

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

A capture run sets the register with a clock pulse before the measured
edge. On the input deck that pulse ends its fall at least 2 ns
(``input_deck.CLOCK_GAP``) before the ramp of the measured edge begins,
whatever the data ramp, because clkbuf_4 and the cells on CLKI and PRE_B
must first settle from it. In a trial in which the pulse ended 0.38 ns before
the edge, at a 1.5 ns data ramp, CLKI's edge came 5 ps early, which is the
whole bound of a setup entry. The setup and hold tables therefore assume a
settled clock path. The slice's register in the cross-check below keeps the
same gap. The rule does not apply to the pulse-width and period runs, whose
phases are the quantity searched, nor to the kit cells' registers, whose
clock is ideal.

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
the results folder. The tables of ADDR[0] are saved to ``reference.json`` as
soon as they are measured, so that a later stop does not lose them, and
``--reference`` takes such a file instead of measuring them again. The report
gives every entry with its bracketing pair, the pin check and the slice
cross-check.

``make constraints`` runs the command on the hd slice. The search costs
about 25 s per transient at a 1 ps step on the input deck. In that run
ADDR[0]'s refined setup took 125 minutes on 4 workers and its hold about 255
minutes, in two runs joined by the finished-point store. The cross-check with
the whole slice then passed three of its four rows and missed the fourth:
setup of the data fall at a clock slew and a data slew of 0.15 ns is
-70.43 ps on the deck and -69.31 ps on the slice, 1.12 ps apart against the
1 ps bound. No table was written, so the committed library holds no setup or
hold, and CLK is the related pin of no setup or hold check. The deck leaves
out the loads on the outputs of the clock path's cells, because they cost more
than half of each run's time. A search of the same point on the deck with
those loads (``loads`` set in ``input_deck.deck_text``) gave -70.03 ps for the
fall, 0.72 ps from the slice, and moved the rise from -133.06 to -132.70 ps, so
the tables are to be measured again on a deck that meets the cross-check.
DIN[0] and WE differ from ADDR[0] by more than 1 ps at the probe points (WE's
hold fall by 1.46 ps), so each of them must be searched in full; their runs on
the deck without the loads were stopped. A run that was stopped
goes on from the points that it finished, which every job keeps in
``build/run/JOB/finished.json`` (:ref:`job-control`). The setup and hold stand
on ``signoff/pending`` as ``ugram:macro_hd:constraints``, and the cross-check
with the slice as ``ugram:macro_hd:partial_decks``.

Pulse widths and period
-----------------------

min_pulse_width and minimum_period of CLK are searched on the whole slice by
``ugram macro-clock`` (``ugram/macro_clock.py``), because the bit lines set
them. Every run plays one pattern in rows a, b and c of column 0 (addresses
0, 1 and 2) at the clock under test, with every cell starting at 0 through
``.ic``:

.. list-table::
   :header-rows: 1
   :widths: 8 32 60

   * - Step
     - Operation
     - Purpose
   * - 1
     - write 1 to row a (W1@a)
     - leaves BLB at 0 V
   * - 2
     - read the stored 0 of row b (R0@b)
     - BL discharges through one access device, the slowest operation of
       the slice, so the low phase is judged on this read
   * - 3
     - write 0 to row c (W0@c)
     - drives BL to 0 V
   * - 4
     - write 1 over the stored 0 of row c (W1@c)
     - BL must be precharged back from 0 V within one high phase and then
       raised by the cell as it flips, which sets the high phase
   * - 5
     - read row c (R1@c)
     - shows an untaken write
   * - 6
     - read row b again (R0@b)
     - shows a destroyed cell
   * - 7
     - write 1 over the stored 0 of row b (W1@b)
     - follows a read of 0 at the same address, whose BL is still low

A write of 1 shows on DOUT only if BL has risen past the column select's
switching point by the next rising edge, and BL rises from where the high
phase left it. A write of 0 in the column drives BL to 0 V, lower than any
read can discharge it, and at the start of the write of 1 the cell, still
holding 0, first pulls BL further down until BLB falls and the cell flips.
Step 4 is therefore the slowest write of 1, and the high phase is judged on
it. A read of 1 after the same write of 0 starts from the same BL, but its
cell raises BL from the start of the low phase, so it needs less. An access
to another column of the row discharges this column's BL through the
half-selected cell as a read of 0 does.

DOUT shows each operation, a write by its write-through, after the rising
edge that follows the one that captured it. It falls with step 2, rises with
step 4, falls with step 6 and rises with step 7, and CLK to DOUT is measured
at those four edges. The bench refuses a pattern in which a read does not
return what the last write to its address left there, or in which DOUT does
not both rise and fall.

CLK is high at time zero, so that every bit line starts precharged and every
word line is low. It falls after 2 ns and rises 2 ns later to capture step
1, and the write-enable register starts at 0 through ``.ic``, so that this
first low phase cannot write a cell. From that edge on, every phase is the
clock under test, measured between 50% points, and every edge has the slew
under test. The inputs of the next operation change half way through each
high phase. Each level of DOUT is judged against half the supply 0.3 ns
before the ramp of the rising edge after the one that put it on DOUT.

A run works only when every level judged is right and CLK to DOUT at each of
the four edges lies within 5% or 2 ps of the rising_edge table of the
written library, interpolated at the run's clock slew and load. Without the
second condition a search would end where the DOUT register samples near its
metastable point, where every value still reads right but CLK to DOUT is
longer than its table (design-review finding 5). DOUT[0] drives the smallest
load of the DOUT grid (3.25 fF), where CLK to DOUT is shortest, so that a
late capture shows most against its table. ``--macro`` names the library
whose table is read.

Each delay runs from CLK to a probe source that holds the level DOUT had
before the edge until the edge begins, follows DOUT until its level is
judged, and then takes the new level. The measure therefore finds a crossing
in every run, also where DOUT never moves, and such a run fails on its levels
instead of stopping on a failed measure. The probe blends its three parts
linearly in v(dout), because a switched expression stopped the transient with
"timestep too small".

The runs take a maximum step of 20 ps, the step of the slice's pass-or-fail
runs, and the deck sets ``trtol=1``. With the default truncation tolerance
ngspice stopped with "timestep too small" at the clock edges of this deck,
and the tighter setting ran through at the same cost per simulated ns. A
point that still stops that way runs again at half the step.

Pulse widths
~~~~~~~~~~~~

Each pulse width is searched with the other phase held long, at the relaxed
clock of the march: the high pulse with a 12 ns low phase, and the low pulse
with a 6 ns high phase. The high search starts from 6 ns, which must work,
and 0.5 ns, which must fail, and the low search from 12 ns and 2 ns. A
bracket whose ends do not work and fail as expected stops the run with an
error. Each bracket is halved until it is below a tenth of its bound (5% or
2 ps), and its working end is the functional width. The searches run at the
five slews of the constraint start grid (0.01 to 1.5 ns).

A written width is never shorter than the clock's full ramp at its slew, the
full-ramp rule of the cell library (``ugram/pulse.py``). Where the functional
width and the ramp cross inside an interval, the slew where they meet joins
the index before refinement, and the report marks every entry that the ramp
sets.

The table is then refined by slew. A probe at the middle of each interval is
decided by two runs, at its interpolated value plus its bound, which must
work, and minus its bound, which must fail. Where the ramp lies within the
bound of the interpolation only the first is run, and where it lies above,
the probe misses without a run. Only a probe that misses is searched in full,
from a bracket of its bound around the interpolation, and joins the index.
Refinement stops after three rounds.

Period
~~~~~~

A phase near its minimum can lengthen what the next phase needs, so a clock
at both written widths need not work. minimum_period is therefore searched
at every slew of the written pulse-width index, at three splits of the period
into phases taken from the written widths at that slew.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Split
     - High phase
     - Low phase
   * - ``high_at_minimum``
     - the written high width
     - the rest of the period
   * - ``low_at_minimum``
     - the rest of the period
     - the written low width
   * - ``duty_of_minima``
     - the period times the written high width over the sum of the widths
     - the period times the written low width over the sum of the widths

The ``low_at_minimum`` split is the case of a high phase that follows a low
phase at its minimum, and ``high_at_minimum`` that of a low phase after a
high phase at its minimum.

A clock at the sum of the written widths has the same phases at every split,
so it is run first, once at each slew. Where it works, the sum is the period
at every split and no search is made. Elsewhere each split is bisected
between that sum, which fails, and the larger of the written high width plus
12 ns and 6 ns plus the written low width, which must work. The largest of
the three is written, in the rise_constraint and fall_constraint tables of a
minimum_period group by related_pin_transition, which OpenSTA looks up at the
clock's slew.

The period table is refined as the widths are, with the sum of the written
widths in place of the ramp. A probe run works only where all three splits
work, and a probe whose shorter side lies at or below the sum needs only the
run on its safe side.

``ugram macro-clock`` writes ``clock.json`` and ``clock_checks.json`` (the
load, the step, the held phases, the meet slews and the period at each split
with its bracket) to the results folder, and saves the pulse widths to
``clock_widths.json`` as soon as they are measured. The report gives both
tables with the bracketing pair of every entry and the period at each split.
The committed ``reports/ugram_sram16x1_hd.md`` gives them for the committed
library, with the gate's rows below.

.. _macro-clock-results:

Results
~~~~~~~

The committed library holds the pulse widths and the period of one run of
the command below at commit eb68204 on 8 workers.

.. code-block:: text

   ugram macro-clock --variant hd --results build/char/macro_hd \
       --macro build/macro/hd/ugram_sram16x1_hd_output.lib

The run took 54 minutes: the widths 121 slice transients in 1644 s, and the
period 149 transients in 1587 s. No point ran again at half the step, and no
probe of the three tables missed. The output library that it read holds the
committed CLK to DOUT tables. Its results are ``clock.json``,
``clock_checks.json`` and ``clock_widths.json`` in ``build/char/macro_hd``.
The written values are, in ns:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Clock slew
     - High pulse
     - Low pulse
     - Period
   * - 0.01
     - 3.1104
     - 10.2422
     - 15.1134
   * - 0.05
     - 3.1104
     - 10.2422
     - 15.0683
   * - 0.15
     - 3.0996
     - 10.2812
     - 15.0576
   * - 0.5
     - 3.0459
     - 10.3203
     - 14.8894
   * - 1.5
     - 2.8848
     - 10.5156
     - 14.7633

The circuit sets every entry. The functional high width stays above the
clock's full ramp at every slew (2.5 ns at 1.5 ns), so no meet slew joins the
index. The high pulse is set by the write of 1 right after the write of 0
(step 4), and the low pulse by the reads of the stored 0. Every period entry
is that of the ``high_at_minimum`` split: after a high phase at its written
minimum, which was searched with a 12 ns low phase, the pattern needs a low
phase of 11.84 to 12.00 ns, 1.36 to 1.76 ns longer than the written low
pulse. ``clock_checks.json`` gives the period of each split with its bracket.
``low_at_minimum`` lies 1.27 to 1.63 ns and ``duty_of_minima`` 1.02 to
1.35 ns below the written period, and a clock at the sum of the written widths
fails at every slew.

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

.. _macro-constraints-in-ci:

Committed constraints in CI
---------------------------

The gate simulates the committed pulse widths and period of the macro again
at points that no table used, with the table value moved by its bound to
each side, so that a change of the circuit after the library was written
fails CI. The run on the safe side must work and the other must fail.
``ugram gate --macro LIB --clock`` runs them, in ``make gate`` of
``make check`` on the committed library and in ``make lib`` on the library
that it has just written, and its report gives each value with both runs.

The gate runs setup and hold with ``--constraints``, but neither
``make gate`` nor ``make lib`` gives that flag yet, because the committed
library holds no setup_rising or hold_rising group and the gate stops on a
group that it cannot read. The comment on ``make constraints`` in the
``Makefile`` says that both are to take the flag once that target has
written ``constraints.json``.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Flag
     - Values and points
     - Runs
   * - ``--clock``
     - the high and low pulse widths and the period, one third into the
       first and into the last interval of each written index, at slews
       that lie on no index of the three tables
     - on the whole slice over the pattern above, 5% or 2 ps to each side.
       A period's side works only where all three splits of the written
       widths at that slew work.
   * - ``--constraints`` (not given by ``make`` yet)
     - setup_rising and hold_rising of each constrained pin, both data
       edges, at the six (clock slew, data slew) points of the cell
       library's gate
     - on the pin's input deck, 5 ps on the safe side, where the register
       must capture, and 5 ps on the other, where it must not. Pins whose
       tables are equal share one set of runs, on the deck of the first of
       them.

Where the floor of a value (the clock's full ramp for a pulse width, the sum
of the written widths for the period) lies within the bound below it, only
the safe side is run, because the shorter side need not fail there
(design-review finding 14). A value that lies more than its bound below its
floor misses without a run. A library that lacks a group the gate reads, or
an unseen point that lies on a written index, stops the gate before any run,
and a gate that stops leaves no report.

In the committed library the sum of the written widths lies 1.36 to
1.76 ns below the period, more than the period's bound, and the circuit sets
every width, so the gate runs both sides of every row.

The gate of the committed library was run at eb68204 on 6 workers, beside
two other ngspice processes, with the command below, and took 7 minutes.

.. code-block:: text

   ugram gate --library hd --macro lib/ugram_sram16x1_hd__tt_025C_1v80.lib \
       --clock --out build/gate/macro_hd.md

It compared 22 points and missed none. Its pulse-width and period rows took 20
slice transients in 353 s at a 20 ps step, none again at half the step, and
the three-state disable and DOUT[0] capacitance on the output deck 16
transients in 72 s. The rows of the whole slice came out as follows, in ns.
Operations are counted from 0 in the pattern, so 1 and 5 are the two reads of
the stored 0 and 3 is the write of 1 right after the write of 0.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 20 36

   * - Figure
     - Clock slew
     - Table
     - Safe side
     - Other side
   * - high pulse
     - 0.0233
     - 3.1104
     - 3.2659, works
     - 2.9548, fails (operation 3 reads wrong)
   * - high pulse
     - 0.8333
     - 2.9922
     - 3.1418, works
     - 2.8426, fails (operation 3 reads wrong)
   * - low pulse
     - 0.0233
     - 10.2422
     - 10.7543, works
     - 9.7301, fails (operations 1 and 5 read wrong)
   * - low pulse
     - 0.8333
     - 10.3854
     - 10.9047, works
     - 9.8661, fails (operations 1 and 5 read wrong)
   * - period
     - 0.0233
     - 15.0984
     - 15.8533, works
     - 14.3434, fails (operation 3 reads wrong)
   * - period
     - 0.8333
     - 14.8474
     - 15.5898, works
     - 14.1050, fails (operation 3 reads wrong)

``make check`` also runs these tests of the method on the circuit. The tests
of ``tests/test_sim_macro_clock.py`` read the committed library.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Test
     - Judgement
   * - ``test_low_pulse_bracket_holds_at_the_finer_step``
       (``tests/test_sim_macro_clock.py``)
     - At a 0.15 ns clock slew and an 8 ps step, the slice works with the
       low pulse one bisection resolution above the written width and fails
       two resolutions below it, so the 20 ps search's bracket holds at the
       finer step.
   * - ``test_clock_at_the_written_period_keeps_clock_to_dout``
       (``tests/test_sim_macro_clock.py``)
     - A clock at the written period at 0.15 ns reads every value right at
       each of the three splits, and CLK to DOUT stays within 5% or 2 ps of
       its table at each edge of DOUT.
   * - ``test_write_of_one_after_a_discharged_bit_line_at_the_written_high_pulse``
       (``tests/test_sim_macro_clock.py``)
     - At a 0.01 ns clock slew, with the written high pulse plus its bound
       and a 12 ns low phase, DOUT shows 1 after a write of 1 over a stored 0
       in two histories, every cell starting at 0: W0@15, R0@0, W1@0, in
       which BL is held low through the half-selected cell of address 3 and
       then through the read of 0, and W0@1, W1@0, in which a write of 0
       drives BL to 0 V. A read at the end makes DOUT fall.
   * - ``test_macro_clock_just_under_its_written_period_violates`` and
       ``test_macro_clock_at_its_written_period_and_bound_passes``
       (``tests/test_mapping.py``), listed misses
     - OpenSTA links the four slices of the 16 by 4 array and times it with
       a clock 1 ps under the written period at every slew of the period
       table, with both pulse widths met, and must report a min period
       violation. At the period plus its bound it must report none, and
       OpenSTA's required period must equal the written one.
   * - ``tests/test_macro_clock.py`` and ``tests/test_macro_clock_gate.py``
     - The pattern, the timing and probes of a run, the verdict just inside
       and just past 5% and 2 ps, the searches and splits on a model of the
       slice, and the verdicts of the gate, without ngspice.

The fault ``macro_pulse_reads_alone`` (``tests/faults/``) lets a run pass on
correct reads alone, whatever CLK to DOUT. ``signoff`` applies it and runs
``test_correct_reads_with_a_late_dout_fail`` of ``tests/test_macro_clock.py``,
a run in which every value reads right and CLK to DOUT is 8% long, which must
then fail with "CLK to DOUT 8% long passed".

The two OpenSTA tests are listed misses (strict xfail). OpenSTA 3.1.0 gives a
clock pin's min_pulse_width and minimum_period a required time of 0 unless the
pin is the related pin of a setup or hold check, and a copy of dfxtp_1's
library without its setup and hold groups gives 0 as well. The macro's CLK is
the related pin of no such check until its setup and hold tables are written,
so OpenSTA times neither its pulse widths nor its period, and both tests fail.
The second would pass on a required time of 0 without its last assertion,
which requires OpenSTA's required period to equal the written one. Both stay
listed until the setup and hold tables are written, and because they are
strict, they fail CI once they pass. The miss stands on ``signoff/pending`` as
``ugram:design_review:12``.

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
