* VIGIL die
rsource supply vbat 1
vbat supply 0 pwl(0 0 3.3e-06 3.3 5.33e-05 3.3)
.control
save v(xdut.filt) i(vbat) v(vbat) v(rst)
tran 2n 5.33e-05 0 5n
wrdata wave.txt v(vbat) v(rst) i(vbat) v(xdut.filt)
.endc
.end
