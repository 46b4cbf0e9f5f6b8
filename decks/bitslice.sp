* ugram bit-cell bench bitslice: write a 1 over a stored 0, precharge, read
.include sram_cells.sp

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* precharge 1 to 9 ns and 20 to 29 ns, write a 1 from 10 to 19 ns, read from 29 ns
vpre_b pre_b 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 9n 0 9.1n {vdd} 20n {vdd} 20.1n 0 29n 0 29.1n {vdd})
vwl wl 0 pwl(0 0 10n 0 10.1n {vdd} 19n {vdd} 19.1n 0 29n 0 29.1n {vdd})
vwen wen 0 pwl(0 0 10n 0 10.1n {vdd} 19n {vdd} 19.1n 0)
vdin din 0 {vdd}
vdin_b din_b 0 0

xcell bl blb wl vpwr vgnd ugram_sram_cell
xprecharge bl blb pre_b vpwr ugram_precharge
xwrite bl blb wen din din_b vgnd ugram_write_driver
cbl bl 0 1p
cblb blb 0 1p

* bit-line separation and the low internal node, whichever side the cell holds
bseparation separation 0 v=abs(v(bl)-v(blb))
blow low 0 v=min(v(xcell.q),v(xcell.qb))

* the cell starts in the opposite state
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.tran 10p 40n

* the windows open after the read phase begins, so that the write's separation is never matched
.meas tran read_time trig v(wl) val={vdd/2} rise=1 td=28n targ v(separation) val=0.2 rise=1 td=28n
.meas tran low_node max v(low) from=29n to=40n
.meas tran written_node_v find v(xcell.q) at=20n
.meas tran read_time_ns param='read_time*1e9'
.meas tran read_disturb_mv param='low_node*1e3'

.end
