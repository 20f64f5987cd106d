* VIGIL die (figure test case written by tests/cases/figures/staircase.py)
rsource supply vbat 1
vbat supply 0 pwl(0 0 0.001 2 0.006 2 0.006001 3 0.011001 3)
.control
save v(xdut.filt) i(vbat) v(vbat) v(rst)
tran 10u 0.011001 0 100u
wrdata wave.txt v(vbat) v(rst) i(vbat) v(xdut.filt)
.endc
.end
