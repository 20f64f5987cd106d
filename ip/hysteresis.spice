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
* The leg's gate is RISE, which rests at VSS, so the settled window is that of a leg at Vgs = 0.
Xleg LEG RISE VSS VSS sky130_fd_pr__nfet_05v0_nvt w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

* leg gate
* A fast rise couples TB and DET up with VBAT through the trim switches' gates and the cascode's,
* about 0.45 V per volt at ss and 0 C, where the floor and leg sink about 3 nA. A 1 V/us power-up
* to 1.95 V left DET over the sense switching point, and the macro released below the rising
* threshold. RISE's capacitor lifts the leg's gate while VBAT rises, so the leg takes that charge
* as it comes; when VBAT stops, RISE returns to VSS and the level decides.
* 4 by 4 um, about four times the leg's gate, so that RISE takes most of a fast rise until the
* diode below holds it, at about 0.14 V on a 1 V/us rise at ss and 0 C, where the leg then sinks
* 130 nA, sixty times its settled current.
Xcrise RISE VBAT sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* Native diode 0.42/1: leaks about 0.6 nA at ss and 0 C at Vgs = 0, so a 1 V/ms ramp lifts RISE by
* only 1.4 mV there (4 % more leg current, which can only delay the release) and a 1 V/s ramp by
* microvolts, and it returns RISE within a few us after a fast rise.
Xsettle RISE RISE VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends hysteresis
