* ugram pin capacitance bench: sky130_fd_sc_hd__ebufn_2 z
* models of the corner
.include /kit/cells.spice
.temp 25.0
.options noinit

vpwr vpwr 0 1.8
vgnd vgnd 0 0
x0 a te_b vgnd vgnd vpwr vpwr z sky130_fd_sc_hd__ebufn_2
vin z 0 pwl(0 0 1e-9 0)
vside_te_b te_b 0 0
vside_a a 0 0

.control
set num_threads=1
option itl1=500 itl2=200 itl4=100 
* keep only the vectors that the measures read
save vin#branch
echo "ugram point 0 begin"
alter @vin[pwl] = [ 0.000000000e+00 0.000000000e+00 1.000000000e-10 0.000000000e+00 3.000000000e-10 1.800000000e+00 1.790000000e-09 1.800000000e+00 1.990000000e-09 0.000000000e+00 ]
alter vside_te_b dc = 1.800000000e+00
alter vside_a dc = 0.000000000e+00
delete all
stop after 22320
tran 1.200000000e-11 3.480000000e-09 0 1.200000000e-11
meas tran charge_rise integ i(vin) from=1.000000000e-10 to=1.790000000e-09
meas tran charge_fall integ i(vin) from=1.790000000e-09 to=3.474000000e-09
echo "ugram point 0 end"
destroy all
echo "ugram point 1 begin"
alter @vin[pwl] = [ 0.000000000e+00 0.000000000e+00 1.000000000e-10 0.000000000e+00 3.000000000e-10 1.800000000e+00 1.790000000e-09 1.800000000e+00 1.990000000e-09 0.000000000e+00 ]
alter vside_te_b dc = 1.800000000e+00
alter vside_a dc = 1.800000000e+00
delete all
stop after 22320
tran 1.200000000e-11 3.480000000e-09 0 1.200000000e-11
meas tran charge_rise integ i(vin) from=1.000000000e-10 to=1.790000000e-09
meas tran charge_fall integ i(vin) from=1.790000000e-09 to=3.474000000e-09
echo "ugram point 1 end"
destroy all
.endc
.end
