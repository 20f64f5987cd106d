* VIGIL hysteresis pair

.subckt hysteresis VBAT VSS HYS HA HB

* extra native leg, switched in while HYS is high
* The leg returns to VSS rather than through the pinch device, so the window
* does not depend on the pinch gate. A native switch keeps the leg on from the
* first few hundred mV of a power-up ramp.
* Leg 2.8/1 sets the window to 149 mV at tt and 27 C, and 124 to 233 mV over the three
* corners and 0 to 70 C. The pull-up resistor adds its drop at the leg's current to the
* window, which is largest at ff and 70 C (3/1 gave 242 mV there with 0.31 MOhm).
* Switch 0.42/2: long enough that its leakage at Vgs = 0 stays near 0.5 nA at tt in the
* good state.
Xon HA HYS LEG VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xleg LEG VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

.ends hysteresis
