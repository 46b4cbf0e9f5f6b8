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
alter @vclock[pwl] = [ 0.000000000e+00 0.000000000e+00 1.000000000e-10 0.000000000e+00 2.666666667e-10 1.800000000e+00 8.366666667e-10 1.800000000e+00 1.003333333e-09 0.000000000e+00 3.170000000e-09 0.000000000e+00 3.253333333e-09 1.800000000e+00 3.906666667e-09 1.800000000e+00 4.073333333e-09 0.000000000e+00 6.240000000e-09 0.000000000e+00 6.323333333e-09 1.800000000e+00 ]
alter @vdata[pwl] = [ 0.000000000e+00 0.000000000e+00 2.003333333e-09 0.000000000e+00 2.170000000e-09 1.800000000e+00 5.073333333e-09 1.800000000e+00 5.240000000e-09 0.000000000e+00 ]
alter @cload[capacitance] = 9.000000000e-15
delete all
stop after 31096
tran 5.000000000e-12 6.935000000e-09 0 5.000000000e-12
meas tran cell_rise trig v(clk) val=9.000000000e-01 rise=1 td=3.170000000e-09 targ v(q) val=9.000000000e-01 rise=1 td=3.170000000e-09
meas tran rise_transition trig v(q) val=3.600000000e-01 rise=1 td=3.170000000e-09 targ v(q) val=1.440000000e+00 rise=1 td=3.170000000e-09
meas tran rise_reference trig v(clk) val=9.000000000e-01 rise=1 td=3.170000000e-09 targ v(q) val=1.620000000e+00 rise=1 td=3.170000000e-09
meas tran cell_fall trig v(clk) val=9.000000000e-01 rise=1 td=6.240000000e-09 targ v(q) val=9.000000000e-01 fall=1 td=6.240000000e-09
meas tran fall_transition trig v(q) val=1.440000000e+00 fall=1 td=6.240000000e-09 targ v(q) val=3.600000000e-01 fall=1 td=6.240000000e-09
meas tran fall_reference trig v(clk) val=9.000000000e-01 rise=1 td=6.240000000e-09 targ v(q) val=1.800000000e-01 fall=1 td=6.240000000e-09
meas tran settle_first find v(q) at=6.240000000e-09
meas tran settle_last find v(q) at=6.932500000e-09
echo "ugram point 0 end"
destroy all
.endc
.end
