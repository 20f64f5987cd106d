* VIGIL hysteresis pair

.subckt hysteresis VBAT VSS HYS HA HB

* extra native leg, switched in while HYS is high
Xleg HA VSS LEG VSS sky130_fd_pr__nfet_05v0_nvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xon LEG HYS HB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* After release the PMOS lifts LEG to VBAT, which reverse-biases the native's
* gate and leaves the leg without even its floor current.
Xoff LEG HYS VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends hysteresis
