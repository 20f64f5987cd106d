* VIGIL supply current after power-up, nominal trim code 9
.include ../ip/vigil.spice
.param ramp={vdd*1m}
xdut vbat 0 vbat 0 0 vbat 0 rst vigil
cload rst 0 1p
vbat vbat 0 pwl(0 0 {ramp} {vdd})
.option method=gear
.save i(vbat)
.tran 10u 30m 0 100u
.meas tran ivbat avg par('-i(vbat)*1e9') from=25m to=30m
.end
