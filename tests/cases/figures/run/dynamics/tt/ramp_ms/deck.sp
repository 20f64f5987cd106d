* VIGIL die
rsource supply vbat 1
vbat supply 0 pwl(0 0 0.0033 3.3 0.0053 3.3 0.0076 1.0 0.0096 1.0)
.control
save v(xdut.filt) i(vbat) v(vbat) v(rst)
tran 1u 0.0096 0 2u
wrdata wave.txt v(vbat) v(rst) i(vbat) v(xdut.filt)
.endc
.end
