* ugram three-state bench: sky130_fd_sc_hd__ebufn_2 te_b to z (enable, a at 1.800000000e+00 V)
* models of the corner
.include /kit/cells.spice
.temp 25.0
.options noinit

vpwr vpwr 0 1.8
vgnd vgnd 0 0
x0 a te_b vgnd vgnd vpwr vpwr z sky130_fd_sc_hd__ebufn_2
venable te_b 0 pwl(0 0 1e-9 0)
vdata a 0 1.800000000e+00
* the load starts at the other rail with the driver off
cload z 0 1e-15
.ic v(z)=0.000000000e+00

.control
set num_threads=1
option itl1=500 itl2=200 itl4=100 
* keep only the vectors that the measures read
save v(te_b) v(z)
echo "ugram point 0 begin"
alter @venable[pwl] = [ 0.000000000e+00 1.800000000e+00 1.000000000e-10 1.800000000e+00 1.833333333e-10 0.000000000e+00 ]
alter @cload[capacitance] = 1.000000000e-14
delete all
stop after 21320
tran 5.000000000e-12 8.250000000e-10 0 5.000000000e-12
meas tran start find v(z) at=1.000000000e-10
meas tran delay trig v(te_b) val=9.000000000e-01 fall=1 targ v(z) val=9.000000000e-01 rise=1 td=1.000000000e-10
meas tran transition trig v(z) val=3.600000000e-01 rise=1 td=1.000000000e-10 targ v(z) val=1.440000000e+00 rise=1 td=1.000000000e-10
meas tran settled find v(z) at=8.225000000e-10
echo "ugram point 0 end"
destroy all
.endc
.end
