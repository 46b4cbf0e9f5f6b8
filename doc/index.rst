ugram
=====

ugram characterises ugram_sram16x1, one bit slice of a 16-word by 4-bit
synchronous SRAM on sky130A, and the sky130_fd_sc_hd and sky130_fd_sc_hdll
cells that its periphery uses. It writes Liberty files that OpenSTA and Yosys
read. Every table value comes from ngspice runs of the project on the device
models of the PDK.

At present the sky130_fd_sc_hd cell library is built with its nine cells,
and the bit-cell bench runs the 6T cell, precharge and write drivers that
the macro uses. The hd slice's library holds CLK to DOUT, the three-state
arcs of OE_B, the pin capacitances and the pulse widths and period of CLK.
The slice's setup and hold and the hdll variant stand on the pending list.

.. toctree::
   :maxdepth: 2

   characterisation
   bitcell
   verification
   macro
   design_review
