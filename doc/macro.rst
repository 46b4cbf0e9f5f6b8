The macro
=========

The macro is not characterised yet. This page describes its Verilog model
and holds the rules that its decks and checks must follow, beyond the design
of the slice itself, so that the parts are built to them. Each rule stands on
``signoff/pending`` until the part that carries it runs.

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
