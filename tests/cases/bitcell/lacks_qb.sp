* ugram test case: an RC stand-in for the bit-cell bench that saves every vector of the waveform plots but QB
* ngspice -b -r lacks_qb.raw lacks_qb.sp writes lacks_qb.raw

.subckt ugram_stand_in bl blb wl
rq bl q 10k
cq q 0 50f
rqb blb qb 10k
cqb qb 0 50f
.ends ugram_stand_in

vwl wl 0 pwl(0 0 1n 0 1.1n 1.8 3n 1.8 3.1n 0)
vbl bl 0 1.8
rblb wl blb 1k
cblb blb 0 1p
xcell bl blb wl ugram_stand_in

.save v(bl) v(blb) v(wl) v(xcell.q)
.tran 0.1n 4n

.end
