* ugram SRAM column subcircuits: the 6T cell, the bit-line precharge and the write drivers
* Widths and lengths are in um, as the device subcircuits of the kit take them.

* 6T cell, Q on BL and QB on BLB
.subckt ugram_sram_cell bl blb wl vpwr vgnd w_load=0.5 w_access=0.7 w_driver=2.0 length=0.5
xload_q q qb vpwr vpwr sky130_fd_pr__pfet_01v8 w={w_load} l={length}
xdriver_q q qb vgnd vgnd sky130_fd_pr__nfet_01v8 w={w_driver} l={length}
xload_qb qb q vpwr vpwr sky130_fd_pr__pfet_01v8 w={w_load} l={length}
xdriver_qb qb q vgnd vgnd sky130_fd_pr__nfet_01v8 w={w_driver} l={length}
xaccess_q bl wl q vgnd sky130_fd_pr__nfet_01v8 w={w_access} l={length}
xaccess_qb blb wl qb vgnd sky130_fd_pr__nfet_01v8 w={w_access} l={length}
.ends ugram_sram_cell

* both bit lines pulled to VPWR while PRE_B is low
.subckt ugram_precharge bl blb pre_b vpwr w=8 length=0.5
xprecharge_bl bl pre_b vpwr vpwr sky130_fd_pr__pfet_01v8 w={w} l={length}
xprecharge_blb blb pre_b vpwr vpwr sky130_fd_pr__pfet_01v8 w={w} l={length}
.ends ugram_precharge

* while WEN is high, DIN pulls BLB low and DIN_B pulls BL low
.subckt ugram_write_driver bl blb wen din din_b vgnd w=8 length=0.5
xenable_bl bl wen mid_bl vgnd sky130_fd_pr__nfet_01v8 w={w} l={length}
xdata_bl mid_bl din_b vgnd vgnd sky130_fd_pr__nfet_01v8 w={w} l={length}
xenable_blb blb wen mid_blb vgnd sky130_fd_pr__nfet_01v8 w={w} l={length}
xdata_blb mid_blb din vgnd vgnd sky130_fd_pr__nfet_01v8 w={w} l={length}
.ends ugram_write_driver
