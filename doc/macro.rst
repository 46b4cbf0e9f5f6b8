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
