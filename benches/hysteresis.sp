* VIGIL hysteresis pair, leg current out of HA with the switch on

* HYS tied to VBAT, so the switch is on
vbat vbat 0 pwl(0 0 20u {vdd*0.6})
vhys hys vbat 0

* HA held at 0.7 V
vha ha 0 0.7

* HB reaches no device, and in the extracted pair it has only wiring capacitance, which leaves
* the operating point singular. It is held at 0 V.
vhb hb 0 0

xdut vbat 0 hys ha hb hysteresis

.save i(vha) v(vbat)
.tran 1u 2m
.meas tran ileg avg par('-i(vha)*1e9') from=1m to=2m
.end
