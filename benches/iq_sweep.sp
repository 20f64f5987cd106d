* VIGIL settled supply current from just above the rising threshold to vdd
.include ../ip/vigil.spice
.param step={(vdd-2.1)/5} hold=5m rise=2.1m
xdut vbat 0 vbat 0 0 vbat 0 rst vigil
cload rst 0 1p
vbat vbat 0 pwl(0 0 {rise} 2.1 {rise+hold} 2.1
+ {rise+hold+1u} {2.1+step} {rise+2*hold} {2.1+step}
+ {rise+2*hold+1u} {2.1+2*step} {rise+3*hold} {2.1+2*step}
+ {rise+3*hold+1u} {2.1+3*step} {rise+4*hold} {2.1+3*step}
+ {rise+4*hold+1u} {2.1+4*step} {rise+5*hold} {2.1+4*step}
+ {rise+5*hold+1u} {vdd} {rise+6*hold} {vdd})
.option method=gear
.save i(vbat)
.tran 10u 32.1m 0 100u
.meas tran i0 avg par('-i(vbat)*1e9') from={rise+hold-2m} to={rise+hold}
.meas tran i1 avg par('-i(vbat)*1e9') from={rise+2*hold-2m} to={rise+2*hold}
.meas tran i2 avg par('-i(vbat)*1e9') from={rise+3*hold-2m} to={rise+3*hold}
.meas tran i3 avg par('-i(vbat)*1e9') from={rise+4*hold-2m} to={rise+4*hold}
.meas tran i4 avg par('-i(vbat)*1e9') from={rise+5*hold-2m} to={rise+5*hold}
.meas tran i5 avg par('-i(vbat)*1e9') from={rise+6*hold-2m} to={rise+6*hold}
.meas tran ivbat_good_max param='max(max(max(i0,i1),max(i2,i3)),max(i4,i5))'
.end
