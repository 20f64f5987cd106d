Design notes
============

VIGIL compares two currents on one high-impedance node, DET. A pull-up chain from VBAT
(a native head diode, the trimmed PMOS unit cells and a native cascode) starts to conduct once
VBAT passes about two PMOS thresholds, and its current then rises by about one e-fold every
115 mV. A native pull-down with its gate at VSS sinks a nearly constant current. The rising
threshold is where the two meet. While RST is high the hysteresis pair adds a second native leg
to the pull-down, so the falling threshold sits below the rising one. Two long-channel inverters
turn DET into TRIP, a 14 MOhm and 90 fF filter gives FILT, and the output driver turns FILT into
RST and HYS.

Every figure below names the script or bench that produced it. Figures from ``signoff sim`` are
schematic simulations of the whole macro at the named corner.

Replacing the p-JFET
--------------------

The zero-IQ pull-down of the source design puts a native NMOS in series with a p-JFET whose gate
sits at VBAT. The JFET is on with its gate near its channel and pinches off as VBAT rises. The
kit has no JFET and no depletion PMOS, so we compared the g5v0d10v5 PMOS connections that could
stand in its place, and a few native-only pull-downs for reference.
``python3 -m vigil.study --plot`` sweeps each candidate against VBAT with DET held at VBAT/2, at
tt and 27 C, ss and 0 C and ff and 70 C, and judges it on the pinch ratio between 1.74 V and
3.3 V (at least 40), the current available for assertion at ss and 0 C, and the pre-trim
temperature coefficient against the detector's own pull-up (at most 0.5 mV/K).

.. image:: detector_study.png

.. list-table:: Pull-down candidates (``python3 -m vigil.study``)
   :header-rows: 1

   * - Candidate
     - I(1.74 V), tt / ss / ff
     - Ratio 1.74 V to 3.3 V
     - Verdict
   * - native floor, gate and source at VSS (0.42/20)
     - 36 pA / 4.1 pA / 377 pA
     - 1.0 / 0.8 / 1.0
     - too weak for assertion and does not pinch
   * - native floor sized for assertion (2/1)
     - 15 nA / 1.9 nA / 125 nA
     - 0.8 / 0.8 / 0.8
     - does not pinch, so 18 nA flows at 3.3 V and tt
   * - native over a diode-connected 5 V NMOS
     - 16 pA / 2.2 pA / 271 pA
     - 0.9 / 0.7 / 0.9
     - three decades weaker, does not pinch
   * - native over a PMOS to VSS (gate VSS, well at VBAT)
     - under 1 pA
     - 0.5
     - the PMOS needs its source near 1 V, so DET cannot be held low
   * - PMOS from DET (gate VSS) over the native
     - 49 pA / 0.6 pA / 2.1 nA
     - rises with VBAT
     - conducts only once DET is above one PMOS threshold
   * - native over a native pinch device whose gate falls once VBAT is good (built)
     - 12 nA / 0.89 nA / 89 nA
     - 23 / 21 / 14
     - the only one that falls with VBAT, but short of 40

A PMOS placed where the JFET sat (source near 0 V, gate at VBAT) never turns on, and a PMOS in
any other place of the DC path either needs DET about 1 V above VSS or turns on with DET. Without
a normally-on p-type device the pull-down can only fall with VBAT if some node falls as VBAT
rises. We built that node from a level shifter (three PMOS diodes from VBAT to LEVEL over a
0.42/20 native sink) that turns on two 5 V NMOS above about 3 V and pulls the gate of a series
native (the pinch device) to VSS. In the window two native followers with their gates at VSS hold
that gate 0.1 to 0.25 V up. The helper paths each carry one native floor current (37 pA at tt,
380 pA at ff and 70 C).

No candidate reaches the 40 times of the plan, so the specification's rule of no bias current in
the good region stays open. At 3.3 V and tt the whole macro draws 1.45 nA
(``signoff sim signoff/vigil.toml iq``), but the pinch engages only near 3 V at tt, and between
the rising threshold and 3 V the pull-down still carries 7 to 15 nA
(``signoff sim signoff/vigil.toml iq_sweep``).

Sizes
-----

The sizes and their reasons stand beside the devices in ``ip/``. Device currents per square come
from ``make tables`` (``python3 -m vigil.tables``). The native at Vgs = 0 carries 11 nA per um of
width at L = 1 um at tt and 27 C, 1.4 nA at ss and 0 C and 91 nA at ff and 70 C, a spread of 65
times that sets the balance between assertion at ss and current at ff. The 5 V NMOS at L = 1 um
sits in an odd model bin with a 138 mV/decade subthreshold slope, so subthreshold devices use
other lengths.

The trim array adds unit cells (a PMOS diode over a PMOS with its gate at VSS, and a 5 V NMOS
switch on the TB side) to the seven base cells in the detector. Two subthreshold drops per cell
give about 115 mV of trip per e-fold of strength, where one drop gave 52 mV and only 120 mV of
total range. With seven base cells the first step is s ln(8/7), 17 mV at tt and 27 C. The
nominal code is the log middle of the range, code 9. ``make steps-check`` runs the whole step
table at tt and 27 C and prints every step and the reach on each side of code 9.

The glitch filter is nineteen 100 um segments of res_xhigh_po (14 MOhm) and a 5.9 um square MIM
capacitor. The driver's input gates and the FILT clamp add about 0.12 pF, so the time constant is
3.4 us at res and cap high at 0 and 70 C. ngspice drops res_xhigh_po's temperature coefficient: a one-resistor deck at
0, 27 and 70 C gave no change, where a plain resistor with the model card's tc1 of
-2.47e-3/K and tc2 of 2.7e-6 moved by +6.9% and -10.1%. The filter was sized so that both cases
stay in 3 to 4 us with the coefficient applied by hand.

The output driver holds RST up on a fast ramp with 13 pF of MIM from VBAT to RST (11.5 pF at cap
low, nine times RST's load and parasitics). Its pull-down is current-limited by 15 MOhm, so the
coupling capacitor recharges at release at VBAT/15 MOhm. A keeper (4/0.5 NMOS) holds RST at VSS
once RST has fallen below about 50 mV. The keeper's latch draws its supply from FEED, which
follows VBAT through 5 MOhm, so that on a collapse the keeper still holds RST at VSS and the
coupling capacitor ends the collapse empty.

With VBAT steady, the supply current while RST rises is only the load's share of the charging
current (about 1.15 pF times dRST/dt), because the coupling capacitor returns to VBAT what its
RST plate takes. The assertion pull-up is therefore a 120/0.5 PMOS behind 0.57 MOhm, which caps
that share near 0.35 uA at 1.84 V and still runs in weak inversion at 0.9 V (about 0.6 uA at ss
and 0 C), with a 0.42/2 PMOS beside it for a constant 2 uA near 1.8 V. DRIVE falls through
4 MOhm, so the big PMOS's gate charge is drawn slowly and HYS clears the keeper well before the
pull-up turns on. A native from FILT to VBAT (gate on FILT) dumps FILT's charge into VBAT after a
fast drop, where the filter would otherwise leave FILT stranded above VBAT.

Simulation settings
-------------------

The design's currents are pA to nA, the order of ngspice's default abstol of 1 pA. With the
default, the falling transition of a 1 V/s ramp settled into a false mid-level (DET, TRIP and HYS
all half-way for 200 mV of VBAT), and in other runs RST jumped 1 V above VBAT at release. Every
bench therefore runs with ``method=gear abstol=1e-15 chgtol=1e-17 reltol=1e-4 trtol=1`` (the
[spice] options of ``signoff/vigil.toml``). With those settings a 1 V/s ramp gives the same trips
at a 400 us step limit as at 100 us, in about 20 s of CPU.

res_xhigh_po's body is an expression of its own voltage, and a Newton step that overshoots can
overflow it ("out of range for ^"). ngspice rejects the step and goes on. The command benches
accept such a run only if its transient reached its stop time, and print the number of events as
``newton_overflows``. This was seen in 5 of 20 mismatch samples of the threshold bench at tt.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first pull-up (a PMOS diode, then a PMOS with its gate at VSS) gave only 120 mV of trim
       range.
     - The trip moved by nVt per e-fold of one device.
     - Unit cells with two drops each.
   * - With the unit cells' wells at VBAT the trip was 2.8 V.
     - Body effect on the upper PMOS.
     - The cells' wells go to TA.
   * - With two level-shift diodes the pinch began at 2.1 V, inside the window.
     - LEVEL rose too early.
     - Three diodes.
   * - A small-signal C_DET first read 177 fF on a single native.
     - \|Z\| includes the conductance of a native at Vgs = 0.
     - C is taken from the imaginary part of the admittance.
   * - The filter's time constant was 5.1 us at res and cap high.
     - The driver's input gates add about 0.1 pF to FILT.
     - The MIM was cut from 9.5 um to 6.6 um square, and to 5.9 um once the wider first stage and
       the FILT clamp had pushed the time constant back to 3.83 us.
   * - The first keeper enable never rose above 0.27 V (ss) to 0.57 V (ff).
     - Its native pull-up had its source on KEEP, so body effect turned it off.
     - A mirrored reference and a latch that compare two natives at the same body condition.
   * - The keeper latch's flip drew 2.25 uA from VBAT at ff and 70 C.
     - A 0.42/4 inverter and KEEP_N's capacitor to VBAT.
     - Long inverter devices on FEED, and a 20 um hold PMOS.
   * - After a 1 V/us rise in the good state RST went to VBAT.
     - FILT lags the rise by about 1.3 V, which turned on the first stage's pull-up.
     - That pull-up draws through 3.7 MOhm, which keeps it weaker than the pull-down stack.
   * - The deep drop took 75.6 us at ss and 0 C with a source for TRIP.
     - A 15 MOhm first-stage resistor and a 30 um output PMOS.
     - 3.7 MOhm, an 8 um first PMOS and a 60 um output PMOS (39.7 us).
   * - Assertion took 596 us at ss and 0 C.
     - GATE's capacitor to VBAT: the 1 us step pulled GATE 0.2 V below VSS, and the followers
       restore it at pA.
     - The capacitor was removed; the pinch device's gate holds GATE.
   * - The window was 55 to 60 mV at ss and 0 C.
     - The hysteresis leg ran through the pinch device, which limits it where GATE is lowest.
     - The leg returns to VSS through a native switch.
   * - The release at ss and 0 C on a 1 V/ms ramp seemed missing.
     - The bench took t = 0 as the release.
     - The bench looks for the release after power-up; the release is at 2.17 V.
   * - At tt the nominal code tripped at 2.044 V, and the slow die was beyond the reach.
     - The unpinched hysteresis leg raised the rising trip.
     - Unit cells of 0.57 um and a 3/1 leg put code 9 at 2.000 V at tt and 27 C.
   * - Assertion drew 47 to 55 uA from VBAT for a fraction of a microsecond.
     - A bare 60/0.5 PMOS charged RST's load in about 20 ns.
     - The slew-limited pull-up described above (0.39 to 0.94 uA peak on the 1 V/ms ramp).
   * - After a fast drop to 0.9 V, RST took 60.1 us at ss and 0 C with TRIP from the detector's
       inverter.
     - FILT stayed near 3 V behind the filter, and the inverter's NMOS has 15 nA at 0.9 V.
     - The native FILT clamp, a 16 um first-stage PMOS and the 120 um pull-up.
   * - The falling transition hung half-way, and RST jumped above VBAT at release.
     - ngspice's default abstol against pA to nA currents.
     - Tighter tolerances in every bench (see above).

Open problems
-------------

The open rows and targets stand in ``signoff/pending`` with their figures. Two of them are worth a
word here. After a fast fall from the good state, DET, TA and the pinch gate keep their charge
and are restored at pA, so assertion after a deep drop takes hundreds of microseconds at tt and
ss. And on a few 1 V/s falling ramps ngspice settles RST at -0.9 V at the moment it should
assert, with a few uA flowing, a state that no device current can hold up for long. The same
decks run twice give identical waveforms, so it is repeatable, but we have not yet settled
whether it is the circuit or the solver.
