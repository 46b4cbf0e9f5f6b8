* ugram register bench: sky130_fd_sc_hd__dfxtp_1 clk to q
* models of the corner
.include /kit/cells.spice
.temp 25.0
.options noinit

vpwr vpwr 0 1.8
vgnd vgnd 0 0
x0 clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
vclock clk 0 pwl(0 0 1e-9 0)
vdata d 0 pwl(0 0 1e-9 0)
cload q 0 1e-15

.control
set num_threads=1
option itl1=500 itl2=200 itl4=100 
* keep only the vectors that the measures read
save v(clk) v(d) v(q)
echo "ugram point 0 begin"
alter @vclock[pwl] = [ 0.000000000e+00 0.000000000e+00 1.000000000e-10 0.000000000e+00 2.666666667e-10 1.800000000e+00 8.366666667e-10 1.800000000e+00 1.003333333e-09 0.000000000e+00 1.303333333e-09 0.000000000e+00 1.386666667e-09 1.800000000e+00 ]
alter @vdata[pwl] = [ 0.000000000e+00 0.000000000e+00 1.170000000e-09 0.000000000e+00 1.420000000e-09 1.800000000e+00 ]
alter @cload[capacitance] = 9.000000000e-15
delete all
stop after 23592
tran 5.000000000e-12 2.245000000e-09 0 5.000000000e-12
meas tran before find v(q) at=1.303333333e-09
meas tran at_deadline find v(q) at=1.675000000e-09
meas tran low_after min v(q) from=1.675000000e-09 to=2.242500000e-09
meas tran high_after max v(q) from=1.675000000e-09 to=2.242500000e-09
echo "ugram point 0 end"
destroy all
.endc
.end
