* VIGIL detector, pull-down current out of DET with the pinch released

* VBAT below the pinch onset at every corner, TA 0.3 V under it
vbat vbat 0 pwl(0 0 20u {vdd*0.4+0.3})
vta ta 0 pwl(0 0 20u {vdd*0.4})

* DET and the cascode's drain both held at 1.0 V, so the cascode carries nothing
vha ha 0 1.0
vtb tb 0 1.0

xdut vbat 0 trip ta tb ha hb detector

.save i(vha) v(vbat)
.tran 1u 2m
.meas tran idown avg par('-i(vha)*1e9') from=1m to=2m
.end
