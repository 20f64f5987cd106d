* VIGIL trim array, finger current at code 31 against code 0
vbat vbat 0 {vdd}

* TA and TB near their levels at the rising trip, where the fingers run in subthreshold
vta0 ta0 0 1.55
vtb0 tb0 0 0.4
vta31 ta31 0 1.55
vtb31 tb31 0 0.4

xcode0 vbat 0 0 0 0 0 0 ta0 tb0 trim_array
xcode31 vbat 0 vbat vbat vbat vbat vbat ta31 tb31 trim_array

.save i(vtb0) i(vtb31) i(vta0) i(vta31) i(vbat)
.tran 10u 2m
.meas tran i0 avg par('i(vtb0)*1e9') from=1m to=2m
.meas tran i31 avg par('i(vtb31)*1e9') from=1m to=2m
.meas tran ratio param='i31/i0'
.end
