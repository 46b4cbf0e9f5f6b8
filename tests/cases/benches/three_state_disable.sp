* ugram three-state bench: sky130_fd_sc_hd__ebufn_2 te_b to z (disable, a at 0.000000000e+00 V)
* models of the corner
.include /kit/cells.spice
.temp 25.0
.options noinit

vpwr vpwr 0 1.8
vgnd vgnd 0 0
x0 a te_b vgnd vgnd vpwr vpwr z sky130_fd_sc_hd__ebufn_2
venable te_b 0 pwl(0 0 1e-9 0)
vdata a 0 0.000000000e+00
* a source holds the output while the driver turns off
vhold z 0 9.000000000e-01

.control
set num_threads=1
option itl1=500 itl2=200 itl4=100 
* keep only the vectors that the measures read
save v(te_b) vhold#branch
echo "ugram point 0 begin"
alter @venable[pwl] = [ 0.000000000e+00 0.000000000e+00 1.000000000e-10 0.000000000e+00 1.833333333e-10 1.800000000e+00 ]
delete all
stop after 21894
tran 5.000000000e-12 1.183333333e-09 0 5.000000000e-12
meas tran enabled find i(vhold) at=1.000000000e-10
let threshold = enabled * 1.000000000e-01
meas tran delay trig v(te_b) val=9.000000000e-01 rise=1 targ i(vhold) val=$&threshold rise=1 td=1.000000000e-10
meas tran remaining find i(vhold) at=1.180833333e-09
echo "ugram point 0 end"
destroy all
.endc
.end
