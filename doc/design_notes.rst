Design notes
============

VIGIL compares two currents on one high-impedance node, DET. A pull-up chain from VBAT (a
native head diode, a PMOS resistor of about 0.2 MOhm, the trimmed PMOS unit cells and a native cascode) starts
to conduct once VBAT passes about two PMOS thresholds, and its current then rises by about one
e-fold every 150 mV. A native floor with its gate at VSS, in series with a native pinch device,
sinks a nearly constant current in the window. The rising threshold is where the two meet.
While RST is high the hysteresis pair adds a second native leg to the pull-down, so the falling
threshold sits below the rising one. Once the detector has released and VBAT is above the pinch
onset, the pinch device's gate falls to VSS and the pull-down drops to the leakage of two natives
in series. Two inverters turn DET into TRIP, a 14 MOhm and 90 fF filter gives FILT, and the
output driver turns FILT into RST and HYS.

Every figure below names the script or bench that produced it. Figures from ``signoff sim`` are
schematic simulations of the whole macro at the named corner. Figures from ``signoff run`` are
from the ``.ci/run`` of commit bc53fdc, with the detector, trim array and hysteresis pair extracted from
their layouts, unless a section names an earlier run.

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
   * - native over a native pinch device whose gate falls once VBAT is good (first cut)
     - 12 nA / 0.89 nA / 89 nA
     - 23 / 21 / 14
     - the only one that falls with VBAT, but short of 40

A PMOS placed where the JFET sat (source near 0 V, gate at VBAT) never turns on, and a PMOS in
any other place of the DC path either needs DET about 1 V above VSS or turns on with DET. Without
a normally-on p-type device the pull-down can only fall with VBAT if some node falls as VBAT
rises. The first cut built that node from three PMOS diodes over a native sink, with the pinch
device's gate held 0.1 to 0.25 V up by two native followers. It pinched only near 3 V at tt, so
the pull-down still carried 7 to 15 nA between the rising threshold and 3 V, it starved the floor
at ss and 0 C, where the followers left the gate lowest, and its level node kept its charge after
a fast fall for hundreds of microseconds.

The pinch that is built now works as follows.

* LEVEL sits two PMOS diodes below VBAT over a native sink, each of four fingers (0.84/2 and
  0.42/8), so that it follows a falling VBAT (see Assertion). Once it passes a 5 V NMOS
  threshold, the drop device (0.63/2) pulls GATE to VSS. On a slow fall (100 V/s,
  extracted detector) GATE passes 0.2 V at 2.07 V at tt, 2.06 V at ss_cold and 2.01 V at ff_hot,
  160 to 240 mV above each corner's falling threshold; that level is the onset here. Both PMOS
  are of the same type as the pull-up's, so the onset moves with the trip over process and
  temperature.
* TRIP enables the drop device. While RST is asserted the pinch is released whatever LEVEL does,
  so the rising trip never sees the pinch and a fast power-up that lifts LEVEL cannot pinch the
  pull-down early.
* In the window a native load (1.68/4, gate on its source) and a mirror of the upper diode lift
  GATE, so the pinch device is fully on and the floor gets its whole current. This alone
  brought assertion at ss_cold from 49.7 us to 31.8 us in our runs.
* LEVEL and SHIFT have their capacitors to VBAT rather than VSS. On a fast fall both follow VBAT
  down and the drop device lets go at once, which was the cause of the slow deep-drop assertion
  of the first cut (LEVEL stayed near 0.97 V for milliseconds with 8 fF to VSS).
* The enable device sits on GATE, above the drop device. With the enable below, TRIP's falling
  edge pulled the node between the two under VSS, which turned the drop device on hard, and a
  falling trip close to the onset made the pinch chatter.
* GATE has no capacitor of its own, and its devices are drawn together with its track the
  lowest of the channel (Layout), so that it releases within microseconds of a step after a
  descent (Assertion).

In the good state the pull-down is the leakage of the floor and the pinch device in series (0.4 nA
at tt, 5 nA at ff and 70 C), and the pinch's own paths draw the load's current (1.9 nA at tt, 13 nA
at ff and 70 C) and the level chain's (about 0.5 nA at tt and 5 nA at ff and 70 C). The attempts
that led there, with the failure of each, are in the table of design failures below.

Threshold budget
----------------

The rising threshold after trim must stay within 2.00 V plus or minus 60 mV at every corner, over
0 to 70 C and under mismatch. The trim is taken once, at 27 C, so four terms decide whether a die
lands inside: where the untrimmed trip sits at 27 C (corner and mismatch), whether the trim can
reach it, the residual of the trim step, and how far the trimmed trip moves with temperature. We
wrote the budget of the first cut down before resizing anything.

.. list-table:: Threshold budget of the first cut (1 V/s rising trip)
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - Untrimmed trip at 27 C, nominal code 9
     - 2.000 V
     - 2.099 V
     - 1.906 V
   * - Trim reach from code 9 (tt step table)
     - 117 mV down, 119 mV up
     -
     -
   * - Trim residual, half the largest used step
     - 10 mV
     - 10 mV
     - 10 mV
   * - Drift after trim, 0 to 70 C
     - 75 mV
     - 83 mV
     - 54 mV

Mismatch was measured later, on the reworked pull-up with the first cut's pull-down
(``signoff sim signoff/vigil.toml threshold --corner tt --samples 10``, variant with the
pull-up resistor): the untrimmed trip at 27 C has a sigma of 28.9 mV over ten samples
(1.954 to 2.052 V). Most of it comes from the pull-down natives. Their threshold mismatch
(6 mV um over the root of the area, 4.2 mV for the 2/1 floor and 3.5 mV for the 3/1 leg) moves
the pull-down current by a factor, and the trip follows by s/(n UT), about 4.3 times the
threshold error. The PMOS cells add about 9 mV (twelve mV um on sixteen cells of two devices).

Against the 60 mV limit the first cut spent up to 83 mV on drift alone, so the mismatch row could
not close whatever the trim did. The ends of the corner spread (99 mV above and 94 mV below
2.00 V) plus two sigma of mismatch (58 mV) also exceed the reach of 117 and 119 mV. The drift was
therefore the first target, and the spread the second.

Temperature drift
-----------------

The trip is where the pull-up, which rises about one e-fold per 150 mV of VBAT, meets the
pull-down. Both currents grow steeply with temperature, and in the first cut the pull-up grew
faster, so the trip fell by about 1 mV/K at the nominal code. More pull-up fingers make the
coefficient more negative (by s/T per e-fold of strength, about 0.5 mV/K), which is why the
slow dies, which trim to high codes, drifted most.

The source design cancels the native threshold's drift against the pinch-off voltage's (its
section "Threshold voltage calculation"). Our equivalent is a voltage in the pull-up path that
grows with the current at the trip. A resistor of 0.2 to 0.26 MOhm in series with the head adds
I R, and the trip current grows about fifteen times from 0 to 70 C, so the term rises with
temperature where the PMOS thresholds fall. The same term is larger on fast dies (more current),
which trip lowest, so it also narrows the corner spread. The current grows exponentially while
the PMOS term is linear, so too large a resistor bends the curve upward at the hot end.
The resistor was first a res_xhigh_po segment, whose temperature coefficient ngspice drops, and
is now a PMOS (see below). The resistor values in the table are measured with their heads (a
one-resistor ``.op`` at tt and 27 C), and every figure is from the extracted core.

.. list-table:: Drift after trim, 0 to 70 C (``signoff sim signoff/vigil.toml drift``)
   :header-rows: 1

   * - Pull-up top
     - tt
     - ss_cold
     - ff_hot
   * - First cut, no resistor, 2/4 head
     - 75 mV
     - 83 mV
     - 54 mV
   * - 0.56 MOhm, 2/4 head
     - 26 mV
     - out of trim range
     - 86 mV
   * - 0.36 MOhm, 2/2 head
     - 16 mV
     - 50 mV
     - 43 mV
   * - 0.31 MOhm, 2/2 head, 150 fF from TA to VBAT
     - 23 mV
     - 56 mV
     - 27 mV
   * - 0.26 MOhm with the reworked pinch (``signoff run``, commit bc53fdc)
     - 35.3 mV
     - 77.1 mV
     - 24.4 mV
   * - PMOS 0.42/4 above the head, gate on VSS
     - 28.0 mV
     - 74.9 mV
     - 33.3 mV
   * - PMOS 0.42/3.5 above the head
     - not run
     - 78.6 mV
     - 25.1 mV
   * - PMOS 0.42/2 under the head
     - 29.6 mV
     - 73.0 mV
     - 31.7 mV
   * - PMOS 0.42/1.5 under the head
     - not run
     - 80.6 mV
     - 15.9 mV
   * - PMOS 0.42/1.75 under the head (built)
     - 33.3 mV
     - 76.8 mV
     - 23.9 mV

The resistor came down to 0.26 MOhm because of the hysteresis at ff and 70 C. The
stretch row of 20 mV is still missed. What is left is mostly the code dependence: the slow die
trims to code 23 and the fast one to code 1, and their coefficients differ by that alone by about
0.6 mV/K.

The res_xhigh_po segment could settle into its false state (see Simulation settings), so the
resistor is now a 0.42/1.75 PMOS with its gate on VSS, placed under the head diode. It is in
triode at the trip, and its model has no false branch. Its resistance depends on VBAT and on
process in its own way. With the head above it, at 100 nA and 27 C, it is 0.20 MOhm at tt,
0.26 MOhm at ss and 0.16 MOhm at ff with VBAT at 2.0 V, and 0.30 and 0.16 MOhm at tt with VBAT
at 1.8 and 2.2 V (a one-deck ``.op`` of the head and the PMOS at each corner). Its source sits a
head drop (0.35 to 0.45 V) below its n-well on VBAT, so the body effect and the low overdrive
widen its spread between the slow and fast corners. The head's drop falls with temperature, so
at a given VBAT the resistance falls slightly when hot (0.22 to 0.19 MOhm at tt from 0 to 70 C).

A PMOS in the resistor's own place above the head failed. Its resistance rises by about 16 %
from 0 to 70 C, where ngspice keeps res_xhigh_po constant, and its ratio between ss and ff at
2.0 V and 70 C is 1.29, against 1.35 for the resistor between res high and res low. No length
held both the slow and the fast corner at the resistor's drift (4 um and 3.5 um in the table).
Under the head the ratio is 1.51. Between 1.5 and 2 um the ss_cold drift falls by about 15 mV
per um of length and the ff_hot drift rises by about 32 mV per um, so only lengths from about
1.73 to 1.77 um (by linear interpolation) keep both at or below the resistor's figures. The window is narrow, so any change to the head, the
cells or the pull-down needs this length checked again. The resistance is higher at the falling
trip's lower VBAT, which lowers the hysteresis at ff and 70 C from 232.5 to 225.2 mV
(``signoff sim signoff/vigil.toml threshold --corner ff_hot --samples 0``). At the fast corner's
rising trip the PMOS is lower than the segment was (0.16 against 0.22 MOhm), and the peak
current on the 1 V/ms ramp at ff_hot, which falls on the trip's edge, rose from 0.815 to
0.918 uA against 1 uA, and t_assert at ss_cold from 39.5 to 40.3 us
(``signoff sim signoff/vigil.toml dynamics --corner C --samples 0``, both circuits with the new
step table). The model's head sweep takes the PMOS with the head, and at tt the model agrees with
the transistors within 2.37 mV (``signoff sim signoff/vigil.toml model --corner tt --samples 0``).

Assertion
---------

The specification's step goes from 100 mV above to 100 mV below the falling threshold in 1 us,
and RST must assert within 50 us. At ss and 0 C the floor sinks less than 1 nA, so the time is
spent almost entirely in moving DET. Opening the waveform of the first cut at ss_cold showed why
DET moves so far. In the good state near the threshold DET sits at about VBAT minus one 5 V NMOS
threshold (the switches' gates are on VBAT, and the cascode is fully on, so TB rides on DET), and
the sense inverter, whose PMOS takes its source from TA, switches near (TA - Vtp + Vtn)/2, about
0.5 V. DET had to fall about 0.35 V at 7 mV/us.

Drawing the trim array then made it worse. Its n-well puts 34 fF from TA to VSS, and after the
step that charge drained through the pull-up cells into DET, against the floor (t_assert 56.6 us
on the schematic, 72.5 us with the extracted array). These changes brought it back:

.. list-table:: t_assert at ss_cold (``signoff sim signoff/vigil.toml dynamics --corner ss_cold``)
   :header-rows: 1

   * - Change
     - t_assert
   * - extracted trim array, first-cut detector
     - 72.5 us
   * - 150 fF from TA to VBAT, so that TA follows VBAT instead of feeding DET
     - 63.6 us
   * - sense inverter with a 1/0.5 PMOS and two stacked NMOS, for a switching point nearer DET's
       good-state level
     - 58.9 us
   * - pinch device fully on in the window (the reworked pinch)
     - 34.6 us

A sense PMOS with its source on VBAT cut the time to 23.9 us but drew 816 nA at 3.3 V, because
DET sits only about 1 V below VBAT in the good state. Switching the hysteresis leg from SENSE
instead of HYS gave 31.4 us, but its local snap at the rising trip drew 1.27 uA at ff_hot against
the peak-current limit of 1 uA, so the leg stays on HYS.

The row names no settling time before its step, so the dynamics bench brings VBAT down from vdd
at 1 V/ms to 100 mV above the falling threshold and steps after holds of 10 us, 100 us and 3 ms;
t_assert is the slowest. At ss_cold that hold lies just below the onset, where the drop device
lets go of GATE by one e-fold per 33 mV or so, and after the step only the load lifts GATE. The
load's current falls to a fifth by the time GATE reaches the 0.2 V at which the pinch device
passes the floor (body effect), so the release is set by the load against GATE's capacitance. In
the first drawing GATE's track ran the detector's whole length between TRIP's and FALL's tracks,
18.3 fF of wiring with 6.3 fF of it to TRIP. GATE stood at 0.10 V when the step came 10 us after
the descent, and the step coupled it down to 0.02 V through TRIP and FALL. The extracted detector
asserted in 123.0 us; the schematic detector, in a one-off run of the same stimulus, in 36.4 us.

.. list-table:: t_assert at ss_cold after a 1 V/ms descent, holds of 10 us / 100 us / 3 ms (``signoff sim signoff/vigil.toml dynamics --corner ss_cold``, extracted detector)
   :header-rows: 1

   * - Detector
     - t_assert
     - Current at 2.1 V, tt (``iq_sweep``)
   * - first drawing, 0.84/4 load, 0.42/2 drop, 3.9 fF from GATE to VSS
     - 123.0 / 95.1 / 39.9 us
     - 4.42 nA
   * - GATE's devices together and its track the channel's lowest (4.5 fF of wiring, 0.26 fF of
       it to TRIP)
     - 76.8 / 53.0 / 38.5 us
     - 4.42 nA
   * - and the 1.68/4 load, 0.84/2 drop
     - 53.5 / 43.2 / 38.1 us
     - 7.25 nA
   * - and no capacitor on GATE
     - 48.4 / 42.1 / 38.1 us
     - 7.25 nA
   * - and a 0.63/2 drop (built)
     - 44.4 / 40.2 / 37.8 us
     - 9.03 nA

The rows between the first drawing and the built one ran the same benches on the project, or on
copies of it whose drawn detector differed only in the named devices.

Every variant run lies near one line: a higher onset gives GATE more time on the descent and
costs current between the rising threshold and the onset, and a stronger load costs current at
every VBAT (1.9 nA at tt in the good state, against 0.9 nA). A 2.52/4 load with a 0.84/2 drop gave
42.1 us and 11.1 nA at 2.1 V, over the iq_good_sweep row. Drawing the level chain together as
well halved the wiring on LEVEL and SHIFT and gained 2 us, so it was not kept then. Four mismatch
samples of that detector at ss_cold (``--samples 4``) gave 43.0 to 48.8 us, and their 3 ms
holds 36.6 to 42.3 us. On a plain 1 V/ms fall at ss_cold, RST now passes half of VBAT 70 mV below
the falling threshold, against 107 mV in the first drawing (one-off falls from 2.2 V).

In the ``.ci/run`` of commit f091a3f the good-state current is 3.70 nA at tt (2.78 nA before)
and 32.5 nA at ff_hot and 70 C (26.6 nA), iq_good_sweep 9.03 nA at tt (4.42 nA), model_yield
99.63, 98.13 and 88.63 % at tt, ss_cold and ff_hot (99.37, 96.73 and 87.30 %), and the model's
noise estimate at the trip 99, 109 and 74 uV rms (71, 109 and 71 uV), with the chatter estimate
still zero. Every other row of the sign-off holds as before.

The dynamics bench first brought VBAT down from the corner's own supply only, which at ss_cold is
2.2 V. A battery that comes down from 3.3 or 3.6 V is the same row's case, and there the step
10 us after the descent took 74.3 and 76.3 us at ss_cold. The cause was LEVEL. On a fall the
sink must carry off the charge that LEVEL's and SHIFT's capacitance to VSS gives up, and at ss
and 0 C a single 0.42/8 sink (8.5 pA) hardly outran it at 1 V/ms. The diodes then carried almost
nothing, and LEVEL lagged its settled level further the longer VBAT had been falling: 106 mV at
the step after a descent from 3.3 V, against 35 mV from 2.2 V. The drop held GATE at 0.10 V
instead of 0.23 V, the pinch device was still nearly off, and DET started 170 mV higher.

The level chain now has four fingers of each device: the sink, both diodes, and the bias as two
0.42/10, which carry within 20 % of four 0.42/20 at every corner. The current density, and so
LEVEL's settled level and the onset, stay those of the single devices, while the sink carries
four times the current (34 pA at ss and 0 C). LEVEL now lags by 20 mV at most. The chain draws
about 0.5 nA at tt and 5 nA at ff and 70 C in the good state, which raises the supply current by
0.38 and 3.9 nA (``iq``).

.. list-table:: Slowest step at ss_cold after 1 V/ms descents from 2.2, 3.3 and 3.6 V, holds of 10 us, 100 us and 3 ms (``signoff sim signoff/vigil.toml dynamics``, extracted detector)
   :header-rows: 1

   * - Level chain
     - From 2.2 V
     - From 3.6 V
     - After 3 ms
   * - one finger of each device
     - 44.4 us
     - 76.3 us
     - 37.9 us
   * - four fingers, drawn where the single devices were
     - 45.4 us
     - 47.1 us
     - 40.7 us
   * - four fingers, the natives below their diodes (built)
     - 43.8 us
     - 44.6 us
     - 40.3 us

The first drawing of the fingers spread LEVEL's and SHIFT's tracks along the detector, 5.1 and
7.1 fF to VSS against 2.6 and 3.7 fF before, and lengthened DET's to 12.1 fF. The built one places
GATE's devices under the mirror and the bias and sink fingers after them, the bias under the
diodes, which leaves 6.1 fF on LEVEL, 4.0 fF on SHIFT and 9.2 fF on DET. Nine other orders of the two rows and the capacitors,
each extracted and run on the same steps, took 44.4 to 47.7 us from 3.6 V. The 3 ms holds lost
2.4 us because the four sinks take more of FALL's charge at the step, which weakens the kick on DET.
With the four sinks' sources on VSS the kick kept its charge, but the sag to 50 mV below the falling
threshold at tt waited for LEVEL and took 47 us, so they stay on FALL.

At tt and ff_hot the step takes 12.0 and 7.1 us, at ss and 70 C 13.2 us and at ff and 0 C 10.5 us,
whatever the descent. Four mismatch samples at ss_cold (``--samples 4``) take 40.6 to 51.5 us. The
slowest misses 50 us after descents from 3.3 and 3.6 V and takes 50.0 us from 2.2 V, so the row's
margin of 5 us at the nominal corner is about the spread of mismatch. One-off 1 V/us sags at ss_cold
to 100 mV below the falling threshold now assert after 73 us from 2.2 V and 104 us from 3.3 V,
against 69 and 82 us before, for the same reason as the 3 ms holds.

VBAT may come down at any rate from 1 V/us to 1 V/s, so the dynamics bench also steps 10 us and
100 us after descents at 10 V/ms, 0.1 V/us and 1 V/us from vdd, 3.3 V and 3.6 V. At ss_cold those
steps take 68.3 to 119.5 us, while tt and ff_hot take 13.6 and 7.2 us, ss_cold at 70 C 13.3 us and
ff_hot at 0 C 15.1 us (``signoff sim signoff/vigil.toml dynamics`` on commit 4d6b2e7, with
``--at temp=70`` and ``--at temp=0`` for the last two). The waveforms show three stores of charge
that a fall leaves behind: DET and TB, TA's 90 fF to VSS (the trim array's n-well and its
wiring), and the trim cells' inner nodes, whose pull devices have their gates on VSS. A descent at
1 V/ms gives the pinched pull-down's leakage a millisecond or more to carry that charge off. After
a faster one only the floor, under 1 nA, takes it through DET once the pinch has let go, about
100 us for the fall from 3.6 V. At 10 V/ms the kick hardly acts, because the 1.1 nA that such a
fall draws through its capacitor goes through the 0.42/1 restore diode instead (1.6 nA at ss and
0 C with FALL 0.1 V down, a one-deck ``.op``). At 1 V/us the kick takes DET down with VBAT, but
TA, left 250 mV high, and the cell nodes refill DET within a few microseconds (DET 1.23 V at the
step against 0.99 V after a 1 V/ms descent).

.. list-table:: Step 10 us after a descent at ss_cold, code 13 (one-off runs of the extracted core with the other blocks as in sign-off, and the dynamics bench for the last row)
   :header-rows: 1

   * - Detector
     - 10 V/ms from 3.6 V
     - 1 V/us from 3.6 V
     - 10 V/ms from 2.2 V
     - 1 V/us from 2.2 V
   * - as built: 310 fF on TA, restore 0.42/1, kick capacitor 7.5 um
     - 119.5 us
     - 118.7 us
     - 68.3 us
     - 72.0 us
   * - TA's capacitor five times larger
     - 78.9 us
     - 77.1 us
     - 60.7 us
     -
   * - restore 0.42/4
     - 73.7 us
     - 114.4 us
     - 63.2 us
     -
   * - both
     - 31.6 us
     - 72.2 us
     - 55.5 us
     -
   * - kick capacitor 12 um, restore 0.42/8
     - 17.1 us
     - 51.6 us
     - 45.1 us
     - 49.1 us
   * - and TA's capacitor three times larger
     - 15.9 us
     - 15.2 us
     - 39.1 us
     - 42.6 us
   * - the same with restore 0.42/4 (dynamics bench)
     - 15.7 us
     - 14.8 us
     - 28.8 us
     - 36.5 us

The detectors of the last two rows were also drawn and run through the benches, and neither is
kept. With the 0.42/8 diode the kick's and
the level sinks' leakage held FALL 27 mV above VSS, the onset came down towards the window, and
the step 3 ms after a descent took 44.3 us at ss_cold. With the 0.42/4 diode (commit 7a8f9ac, TA's
capacitor one 21.7 um MIM) t_assert was 36.5, 11.0 and 7.2 us at ss_cold, tt and ff_hot and the
sags bench found no false reset, but in the ``.ci/run`` of commit 2983184 the plateau reached
100 % at ff_hot (a 1 V/us power-up that stops below the rising threshold released RST) and
model_yield at ff_hot fell from 88.23 to 82.9 %. That detector was taken back, and the step after
a fast descent at ss_cold stays on the pending list under t_assert. A kick capacitor of 13 um met
the steps with more margin but reset the die at ss_cold on a 1 V/us sag from 3.3 V to 30 mV above
the falling threshold.

Deep brown-out
--------------

A fast fall from the good state leaves DET where the fall found it. At 3.6 V DET sits about 2.5 V
up, because the trim switches hold TB, and with it DET, a 5 V NMOS threshold below VBAT. After a
1 V/us fall to 0.9 V, DET is left at 1.70 V and TB at 1.46 V at ss_cold, and only the floor, under
1 nA while the pinch gate climbs back, can move that charge. Once DET passes below VBAT the
cascode joins TB to it, so the floor has to empty both. The assertion then took 240.7 us.

The detector has a fast-fall discharge. FALL is a node with 112 fF of MIM (7.5 um square) to
VBAT and a native diode to VSS, so it rests at VSS and is pulled below VSS whenever VBAT falls
quickly. A native 0.42/8 from DET to FALL, with its gate at VSS, then takes charge from DET and TB
into FALL during the fall. The capacitor is about the capacitance of DET and TB together, so DET
follows a fast fall roughly volt for volt and lands near its good-state level at the new VBAT,
a few hundred mV above the sense inverter's switching point. From there the pull-up and the
floor decide as they do on a slow ramp. Inside the window DET climbs back, below the falling
threshold the floor takes it through the switching point, and a deep drop to 0.9 V carries it
below the switching point within the fall. With VBAT steady FALL is at VSS and the kick native
only leaks at Vgs = 0. On a rise FALL is pushed up and the diode returns it at once. After a fall
the diode's own leakage brings it back, and at ss_cold its 0.6 nA outruns the 0.1 nA that a
1 V/ms fall draws through 112 fF, so slow falls leave the kick off.

The level sink has its source on FALL as well. A fast fall therefore empties LEVEL and the drop
lets go of GATE. At tt SHIFT follows, the mirror lifts GATE to VBAT within a microsecond and the
pinch lets go at once, while at ss and 0 C the mirror is weak and GATE climbs through the load
native alone. Where VBAT is still above the pinch onset the two diodes restore LEVEL within a few
microseconds, and the drop pinches the pull-down again. Without this path LEVEL followed only about a third of the fall, the drop held GATE at VSS
for 20 to 60 us, and a sag to 50 mV below the falling threshold at tt waited that long for the
floor. With VBAT steady the sink is the same native at Vgs = 0 as before, so the onset and the
supply current did not move (2.78 nA at tt and 27 C, 26.6 nA at ff_hot and 70 C,
``signoff sim signoff/vigil.toml iq``).

The capacitor is a balance between the two ends of the window at ss_cold, where the pull-up and
the floor carry about a nA and need tens of microseconds to move DET by a few hundred mV. Too much
charge leaves DET below the switching point after a sag inside the window, and the filter passes
TRIP before the pull-up can lift it. Too little leaves DET so far above the switching point after
a sag to just below the falling threshold that the floor needs more than 50 us. One-off sags on
the project's netlists (schematic detector, the other blocks as in sign-off, each corner's trimmed
code) placed the first limit between 9 and 9.5 um at ss_cold and near 12 um at tt, and the second
between 8.5 and 9 um at ss_cold. No size meets both at ss_cold with margin, so the capacitor is
7.5 um, well inside the first limit, and the sag to 50 mV below the falling threshold at ss_cold
stays on the pending list, as it was before.

The sags bench (``false_resets``) sags the trimmed die from the top of the battery's range (3.6 V
at ff_hot) and from the corner's vdd to 50 mV above the rising threshold, to the middle of the
window and to 30 mV above the falling threshold, with 1 V/us and 0.1 V/us edges, held 20 us and
300 us, and counts every sag in which RST rises above 10 % of VBAT. The stress bench's window
sags go from vdd to 50 mV below and above the falling threshold, to the middle and the upper
quarter of the window and to 50 mV above the rising threshold. The lowest is held 60 us and must
assert within 50 us of the falling crossing (``runts_window``).

.. list-table:: Sags (``signoff sim signoff/vigil.toml sags`` and ``stress`` at each corner, extracted detector)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - false_resets, before (kick of 14 um and commit leg)
     - 11
     - 12
     - 0
   * - false_resets
     - 0
     - 0
     - 0
   * - RST peak, window sags of the stress bench (50 mV above the falling threshold to 50 mV above
       the rising one)
     - 0.5 to 0.6 %
     - 0.5 to 8 %
     - 0.5 to 0.6 %
   * - Assertion of the sag to 50 mV below the falling threshold
     - 22.7 us
     - none within 60 us (RST peak 9.7 %)
     - 11.1 us
   * - runts_window
     - 0
     - 1
     - 0

The sags bench also gave 0 at the crossings of temperature, tt at 0 and 70 C, ss_cold at 27 and
70 C and ff_hot at 0 and 27 C (``signoff sim signoff/vigil.toml sags --corner C --at temp=...``).
One-off sags at ss and 0 C with code 13 from 3.3 V to 2.2 V peaked at 0.48 % with 1 V/us edges,
held 20 or 300 us. With 0.1 V/us edges, as the first sag 1 ms after VBAT reached 3.3 V, they
peaked at 25.6 and 26.3 %, although the detector did not trip. KEEP was still at 0.9 V, short of
the latch, and the return lifted the unheld RST through the coupling capacitor. The same sag 2 ms
after reaching 3.3 V peaked at 0.05 %, and the sags bench, whose 0.1 V/us sags come later, does
not see it. The keeper's slow re-arm after a release is on the pending list (keeper_rearm).

At ss_cold the stress bench runs the nominal code (static thresholds 2.066 and 1.928 V), and its
sags start from 2.2 V, so a fall of 0.3 V hardly fires the kick and the floor alone has to carry
DET down against a pull-up only 30 % weaker. One-off sags from 3.3 V at tt with 20 us at the
bottom, at every level from 150 mV below to 20 mV above the rising threshold (code 9, extracted
detector), peaked at 0.5 to 0.6 % of VBAT, so the band of runts just above the rising threshold
that the commit leg left is gone.

What the level decides at ss_cold it decides slowly. A fast sag from the good state to just below
the falling threshold leaves DET at its good-state level, and two things hold it there. TA follows
only about 80 % of the fall through its capacitor, so the pull-up stays strong until TA's excess
has drained through the cells, and the pinch gate is coupled below VSS by the fall and climbs back
only through the load native (0.29 nA, 0.12 nA before it was widened for the assertion after a
descent). One-off sags held 100 us (code 13, extracted detector, the other blocks as in sign-off)
asserted RST after these delays from the falling crossing:

.. list-table:: Fast sags to below the falling threshold at ss_cold (1 V/us)
   :header-rows: 1

   * - Sag
     - Kick of 14 um and commit leg
     - 0.84/4 load, GATE's track along the detector
     - Built
   * - 3.3 V to 100 mV below the falling threshold
     - 10.3 us
     - 89.4 us
     - 81.8 us
   * - 2.2 V to 100 mV below
     - 10.3 us
     - 100.9 us
     - 68.5 us
   * - 3.3 V to 50 mV below
     - 10.0 us
     - none within 100 us
     - 102.5 us

The same sags at tt assert in 19.8 and 22.8 us (100 and 50 mV below) and at ff_hot in 9.5 and
10.8 us. The old kick asserted them quickly only because it emptied DET on every fast fall, which
is what reset the die on sags inside the window. The specification's step, which starts from a
settled VBAT 100 mV above the falling threshold where the pinch has already let go, asserts in
39.9 us at ss_cold (``signoff sim signoff/vigil.toml dynamics --corner ss_cold``, 22.8 us with the
old kick). Three attempts at the slow sags are in the table of design failures, and the case
stays on the pending list under runts_window.

DET at VSS is not yet RST. At 0.9 V the sense PMOS has TA, about 0.75 V at ss_cold, as its
source, so SENSE reaches only that level, near the threshold of a 5 V NMOS. The 0.42/8 output
NMOS could not sink the 80 nA that the filter draws from TRIP there, and with DET already at VSS
TRIP was still at 0.93 V 60 us into a dip from 2.2 V at ss_cold. It is now 2/0.5, and the output
PMOS is 0.42/16 to keep the crowbar at the rising trip near where it was. The filter and driver then took about 40 us at ss_cold: FILT must fall to within about 50 mV of
VSS before the first stage lifts HYS at 0.9 V, DRIVE falls through the native limiter at about
40 nA, and the output PMOS charges RST and its 13 pF coupling in weak inversion. That left
t_assert_deep at 45.1 us and dip_assert at 47.2 us at ss_cold, and 46.96 to 49.46 us over three
mismatch samples. A native 0.42/16 from VBAT to RST with its gate on HYS now lifts RST as soon as
HYS rises, without waiting for DRIVE. At 0.42/8 it fought the keeper while HYS was half-way on the
1 V/ms falling ramp and the peak current at ff_hot rose to 0.997 uA, and at 0.42/16 that edge
peaks at 0.792 uA, under the rising edge's 0.868 uA. With the follower, three mismatch samples at
ss_cold (``signoff sim signoff/vigil.toml stress --corner ss_cold --samples 3``) gave 36.2 to
37.4 us for t_assert_deep and 38.3 to 40.4 us for dip_assert, with no runt.

Dips to 0.9 V now end in one of two ways. A dip long enough to assert holds RST up until VBAT has
recovered and the detector releases. A shorter one leaves TRIP and FILT low when VBAT returns,
so HYS rises with the return and RST gives a full pulse after it (93.9 % of VBAT at its top for
the 5 us dip at tt, 95.8 % at ff_hot). The stress bench counts as a runt every dip after which
RST rises above 10 % of VBAT without reaching 90 % and holding there until VBAT is back above the
rising threshold (``vigil.measure.runts``). A pulse that reaches 90 % only after VBAT is back
counts as a full pulse.

The MOS pull-up resistor brought the dips back to the output stage. With it TA sits at 0.63 V at
0.9 V and ss_cold (0.75 V before), SENSE reaches only that, and TRIP fell from 0.91 to 0.03 V
over 60 us through the 2/0.5 output NMOS in weak inversion. The 60 us dip at ss_cold did
not assert before the return (dip_assert 62.0 us, a lower bound, ``signoff sim
signoff/vigil.toml stress --corner ss_cold`` before this change). A native 0.42/16 beside the
output NMOS sinks the filter's current at any SENSE above about 0.1 V. Its crowbar at the rising trip raised the peak current at ff_hot from 0.868 to 0.948 uA
(``signoff sim signoff/vigil.toml dynamics --corner ff_hot``, peak at VBAT = 2.028 V with TRIP
half-way).

.. list-table:: Deep drop and dips (``signoff sim signoff/vigil.toml stress`` at each corner, extracted core)
   :header-rows: 1

   * - Attempt
     - t_assert_deep tt / ss_cold / ff_hot
     - dip_assert ss_cold
     - Other rows
   * - Native diodes from DET and from TB to VBAT (0.42/4, gates on the nodes), a one-off deep-drop
       transient of the extracted core at ss_cold
     - not asserted within 150 us at ss_cold (DET 1.31 V at the bottom, 0.78 V after 40 us)
     -
     -
   * - A PMOS kick: PEAK held the recent top of VBAT through a native diode, and a PMOS from PEAK
       with its gate on VBAT lifted the gate of a 5 V NMOS on DET; output NMOS 2/0.5 (commit 680dc37)
     - 23.0 / 44.2 / 13.9 us
     - 62.1 us (lower bound, not asserted before the return)
     - ipeak 0.993 uA at ff_hot
   * - FALL below VSS, output PMOS 0.42/16, native follower from HYS to RST
     - 19.5 / 36.5 / 11.8 us
     - 38.6 us, and 62.0 us (lower bound) once merged with the MOS pull-up resistor
     - runts 0 at all three, ipeak 0.868 uA at ff_hot, t_assert 20.1 us at ss_cold (was 39.6 us)
   * - Commit leg on ARM and native 0.42/16 beside the output NMOS (built)
     - 19.4 / 35.2 / 11.8 us
     - 35.6 us
     - runts and runts_window 0 at all three, ipeak 0.948 uA at ff_hot, t_assert 9.6 / 20.4 /
       6.8 us (``signoff sim signoff/vigil.toml dynamics``)
   * - The same with the three-finger trim cells (the ``.ci/run`` of commit c6cbbfe)
     - 19.4 / 35.2 / 11.8 us
     - 35.3 us
     - runts 0 at all three, runts_window 1 at ss_cold (pending), ipeak 0.853 uA at ff_hot,
       t_assert 10.2 / 22.8 / 7.0 us
   * - Kick capacitor 7.5 um square, level sink on FALL, no commit leg (built; ``signoff sim``
       of stress and dynamics at each corner)
     - 19.4 / 35.0 / 12.0 us
     - 35.2 us
     - runts 0 at all three, runts_window 1 at ss_cold (pending), false_resets 0 at all three,
       ipeak 0.871 uA at ff_hot, t_assert 11.6 / 39.9 / 7.1 us

Power-up below the rising threshold
-----------------------------------

A battery that comes up fast and settles below the rising threshold must keep RST high for as long
as it stays there. On a fast rise the detector node is not at its level: the trim switches'
gates (at VBAT, or the trim pins at VBAT levels) and the cascode's gate couple TB and DET up with
VBAT, about 0.45 V per volt at ss and 0 C, where the floor and the leg sink only about 3 nA, and
the pinch gate lags the ramp. On the earlier circuit a 1 V/us power-up to 1.95 V left DET at
0.9 V, over the sense switching point; TRIP rose, the drop pinched the pull-down while LEVEL was
still coupled up, the leg went off with HYS, and the false good state held for the whole hold.

The leg's gate is now RISE, a node with a 4 um square capacitor to VBAT and a native diode to VSS.
While VBAT rises fast RISE sits at about 0.14 V (1 V/us, ss and 0 C), and the leg sinks 130 nA
instead of 2.2 nA, so it takes DET's coupled charge as it arrives: DET ends the 1 V/us ramp to
2.007 V at 0.03 V and climbs to its settled 0.62 V, below the switching point, within 100 us
(one-off ramp with the extracted detector). When VBAT stops RISE returns to VSS within a few us.
At 1 V/ms it rises by only 1.4 mV at ss and 0 C (4 % more leg current, a one-deck bench of the
pair, which can only delay the release), so the settled leg and the 1 V/s thresholds are those of
a leg with its gate on VSS. The leg only acts while HYS holds its switch on, so a fast rise in the good
state (a sag's return) is not touched. The plateau bench holds the die at 1.8 V, 1.95 V and 30 mV
below its own rising threshold for 20 ms after power-ups at 1 V/us and 1 V/ms.

.. list-table:: RST error against VBAT from 0.9 V to the end of each 20 ms hold, worst of the six power-ups (``signoff sim signoff/vigil.toml plateau``, extracted core)
   :header-rows: 1

   * - Circuit
     - tt
     - ss_cold
     - ff_hot
     - ss, 70 C
     - ff, 0 C
   * - Leg gate on VSS (before)
     - 7.5 %
     - 100 % (released after each 1 V/us power-up)
     - 8.4 %
     - 6.7 %
     - 8.4 %
   * - Leg gate on RISE (built)
     - 7.5 %
     - 6.7 %
     - 8.4 %
     - 6.7 %
     - 8.4 %

The figures left are the 1 V/us ramp's own tracking near 0.9 V; the 1 V/ms power-ups stay within
0.11 %. With the schematic detector and pair (``signoff sim`` of the dynamics, stress, sags and
function benches at the three corners, before and after), every count stayed, the delays moved
by at most 0.03 us, ipeak at ff_hot went from 0.862 to 0.835 uA and track_ms from 0.26 to
0.14 %, and RST rose higher in the short dips to 0.9 V (the 5 us dip at ss_cold from 96.9 to
99.8 % of VBAT).

In the sign-off runs the model's noise estimate went from 68 to 71 uV rms at tt and from 99 to
109 uV rms at the worst corner (the ``.ci/run`` of commits e45ba96 and c0d665f), and the chatter
estimate stayed at zero.

Sizes
-----

The sizes and their reasons stand beside the devices in ``ip/``. Device currents per square come
from ``make tables`` (``python3 -m vigil.tables``). The native at Vgs = 0 carries 11 nA per um of
width at L = 1 um at tt and 27 C, 1.4 nA at ss and 0 C and 91 nA at ff and 70 C, a spread of 65
times that sets the balance between assertion at ss and current at ff. The 5 V NMOS at L = 1 um
sits in an odd model bin with a 138 mV/decade subthreshold slope, so subthreshold devices use
other lengths. The native's spread between ss and ff also depends on its length: ln(ff/ss) of
the current at Vgs = 0 is 1.71 at L = 0.9 um, 1.59 at 1 um and 1.27 at 2 um (a one-deck ``.op``
at 27 C). The pull-down's process shift partly cancels the pull-up's, so the floor and the leg
stay at L = 1 um. A floor and leg of 4/2 cut their mismatch in half but widened the corner
spread of the untrimmed trip to 240 mV.

The pull-up resistor is a 0.42/1.75 PMOS with its gate on VSS under the head, 0.20 MOhm at tt,
2.0 V and 27 C (see Temperature drift).

The trim array holds seven base cells and the 31 fingers, each cell a PMOS diode over a PMOS with
its gate at VSS, and a 5 V NMOS switch on the TB side. Each of the two PMOS is three 0.42/0.84
fingers (see Trim cell size). Two subthreshold drops per cell and the
head give about 150 mV of trip per e-fold of strength, where one drop gave 52 mV and only 120 mV
of total range. The nominal code is the log middle of the range, code 9. ``make steps`` writes the
step table of the typical die at 27 C (``vigil/steps.csv``): the largest step is 21.2 mV, from
code 0 to 1, and the reach from code 9 is 122 mV down and 127 mV up. The pull-up resistor raised
the sensitivity, so the first step is above the 20 mV we designed for and within the
specification's 25 mV.

The glitch filter is one 1900 um body of res_xhigh_po (14 MOhm) and a 5.9 um square MIM
capacitor. The driver's input gates and the FILT clamp add about 0.12 pF, so the time constant
is 3.4 us at res and cap high at 0 and 70 C. ngspice drops res_xhigh_po's temperature
coefficient: a one-resistor deck at 0, 27 and 70 C gave no change, where a plain resistor with
the model card's tc1 of -2.47e-3/K and tc2 of 2.7e-6 moved by +6.9% and -10.1%. The filter was
sized so that both cases stay in 3 to 4 us with the coefficient applied by hand.

The output driver holds RST up on a fast ramp with 13 pF of MIM from VBAT to RST (11.5 pF at cap
low, nine times RST's load and parasitics). Its pull-down is current-limited by eight 0.42/20
NMOS in series with their gates on VBAT (0.13 to 0.15 uA at 2 V), so the coupling capacitor
recharges slowly at release. A keeper (4/0.5 NMOS) holds RST at VSS once RST has fallen below
about 50 mV. The keeper's latch draws its supply from FEED, which follows VBAT through 5.2 MOhm
of res_high_po, so that on a collapse the keeper still holds RST at VSS and the coupling
capacitor ends the collapse empty.

With VBAT steady, the supply current while RST rises is only the load's share of the charging
current (about 1.15 pF times dRST/dt), because the coupling capacitor returns to VBAT what its
RST plate takes. The assertion pull-up is therefore a 120/0.5 PMOS behind 0.57 MOhm, which caps
that share near 0.35 uA at 1.84 V and still runs in weak inversion at 0.9 V (about 0.6 uA at ss
and 0 C), with a 0.42/2 PMOS beside it for a constant 2 uA near 1.8 V. A native 0.42/16 from
VBAT to RST with its gate on HYS lifts RST at 0.9 V before DRIVE has fallen (see Deep brown-out). DRIVE falls through ten
native 0.42/25 in series with their gates on VBAT, so the big PMOS's gate charge is drawn slowly
and HYS clears the keeper well before the pull-up turns on. A native from FILT to VBAT (gate on
FILT) dumps FILT's charge into VBAT after a fast drop, where the filter would otherwise leave FILT
stranded above VBAT.

Layout
------

``layout/core.py`` draws the trim array, the detector and the hysteresis pair with gdstk into
``build/layout`` (``make layout``), and each drawn block has its own sign-off configuration of
kind analog (``signoff/trim_array.toml``, ``signoff/detector.toml``, ``signoff/hysteresis.toml``)
with Magic and KLayout DRC, netgen LVS and one row on the block alone. The macro's benches
simulate the three blocks from their extracted netlists (capacitance only). The trim array's
groups are counted from its schematic, so the drawing follows the netlist unit for unit.

The trim array is one row of 40 columns, the 38 unit cells and a dummy at each end, in a single
n-well on TA. A column holds the cell's three PMOS fingers side by side, each a strip with the
pull gate below the diode gate, and li joins the three middles and the three drains. The column order is symmetric about the centre, so the groups of bits 1 to 4 share
the array's centroid exactly. Bit 0 (one cell) and the base (seven cells) have odd counts and
take the two centre columns, which leaves them 0.5 and 0.07 columns off. A VSS substrate ring
surrounds the array with a bar between the switches and the n-well, and the n-well has its own
tap ring on TA.

The detector places its natives and NMOS in one row inside a VSS ring, with the floor and the
pinch device side by side and the two stacked sense NMOS under the sense PMOS. Its PMOS sit in
one n-well on VBAT, the pull-up resistor among them. GATE carries a few tenths of a nA at ss and
0 C, so its devices (pinch, load and enable, with the mirror above them) sit together, and its
track is the channel's lowest, beside the substrate ring and away from TRIP and FALL. The level
chain's bias and sink fingers follow GATE's devices from below the diodes, which keeps LEVEL's and
SHIFT's tracks short (see Assertion).

The hysteresis pair is drawn with the detector's machinery: its three natives in one substrate
row inside a VSS ring and RISE's capacitor above them, with a met2 track for each net. HB reaches
no device in the pair, so it gets a short piece of met2 with its label, which LVS matches as an
unconnected port. Its row holds the leg's current out of HA at 0.7 V with HYS on, between 0.82
and 480 nA (2.45 nA at ss_cold, ``signoff run signoff/hysteresis.toml``).

.. image:: core_layout.png

.. list-table:: Drawn blocks (``signoff run`` of ``signoff/trim_array.toml``, ``signoff/detector.toml`` and ``signoff/hysteresis.toml``)
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Extracted wiring
   * - trim array
     - 110.53 by 11.21 um
     - 1239 um2
     - 252 fF, of which 105 fF on TA (77 fF to VSS, mostly n-well)
   * - detector
     - 112.42 by 26.64 um
     - 2994 um2
     - 9.2 fF on DET, 33.6 fF on TA, 32.1 fF on SENSE, 4.4 fF on GATE, 24.2 fF on LEVEL
       (``signoff extract``, the sum of the wiring capacitors on each net)
   * - hysteresis pair
     - 8.89 by 15.26 um
     - 136 um2
     - 7.5 fF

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

res_xhigh_po's body resistance is ``rbody * (1.1228 - 0.1228 * sqrt(1 + (1.304 * abs(V) * Efac)**2))``,
which turns negative above about 900 V across one 100 um segment. A chain of such segments
therefore has a self-consistent false state with its inner joints at plus and minus 1e9 V, and
ngspice can land there without an error. We saw it on a 1 V/s falling ramp at ff and 27 C (RST at
-0.84 V, FILT at 21 V, the supply taking 2.3 mA back, so RST never asserted) and on a rising ramp
at ss and 27 C (RST 1.9 V above VBAT, 0.95 mA back). Two things were done. Every command bench now
saves the top level's inner nets and every net on a res_xhigh_po body, and refuses a waveform with
a node more than 0.75 V outside the rails (above the highest VBAT so far) or with the supply
taking back more charge than 20 pF could have released as VBAT fell, above a 100 nA floor
(``vigil.measure.physical``, tested in ``tests/test_waveform.py``). And the driver's long chains,
whose values are not critical, were replaced: the current limits by stacks of long MOS with their
gates on VBAT, and the pull-up and FEED resistors by res_high_po, whose model is linear. With the
old 15 MOhm chain, forcing two joints to 5 kV at t = 0 gave a lasting runaway; with the new driver
the same forcing dies out. The filter was a chain of nineteen 100 um segments too.
It settled into the false state once, on a mismatch sample at tt and 0 C (FILT at -1.5 V), and
the bench refused the run. The filter is now one body, which has no inner joint that can run
away. A later run found the same state on the 35 um res_xhigh_po segment above the head (TOP at
-100 V on one mismatch sample at ff_hot and 0 C), and the bench refused it. On a short segment the
voltage coefficient turns the resistance non-positive near 100 V, so a single body is no cure
there. 258 um of res_high_po in its place measured that sample at 2.037 V, but a slow-die sample
(ss_cold sample 9) then ran its 27 C trim ramp for more than 5 minutes instead of 25 s, so the
resistor went back to res_xhigh_po. With the hysteresis pair drawn, the same sample no longer
landed in the false state (see Rows left open), but the hazard stayed until the segment was
replaced by a PMOS (see Temperature drift). On the earlier driver one body had raised the peak current at ff_hot to 1.02 uA, and on
the circuit with the res_xhigh_po pull-up it left the peak at 0.81 uA (``signoff sim signoff/vigil.toml dynamics --corner
ff_hot``).

Threshold model
---------------

``vigil/model.py`` predicts the rising and falling trips from the blocks, without simulating the
macro. With DET held at some level v_det, the enabled unit cells carry exactly the pull-down's
current into DET, and the head (the pull-up resistor and the native diode) carries the cells'
current plus what the sense inverter takes from TA:

.. code-block:: text

   sum over enabled cells of finger(v_ta - d_cell, v_det) + disabled cells x idle(v_ta, v_det) = pulldown(v_det)
   head(vbat - d_head, vbat - v_ta) = cells' current + sense(v_ta - d_sense, v_det)

The two lines give the balance VBAT(v_det). The sense inverter's crowbar current flows through the
head, so the balance has a hump, of about the head's drop at that current, where the inverter
switches. On a rising ramp DET follows the balance up to its maximum just past the crowbar's
peak and then jumps. On a falling ramp it follows the balance down to its minimum above the
peak, where the crowbar has fallen to a few nA, and then falls (at tt and 27 C, DET at 0.78 V and
TA at 1.505 V with 3.4 nA in the sense inverter, against 36 nA at the rising trip). Both trips are
therefore folds of the balance, and the crowbar's drop adds to the hysteresis that the leg sets.
The model scans each code's nominal die along DET in 10 mV steps, searches every die in 20 mV
steps from below its code's crowbar peak to past its falling fold, and places the extreme with
two parabolas. The first line is solved for TA by false position and the second for VBAT by
bisection, a few times over, because the pull-down, the sense inverter and the switch gates depend
weakly on VBAT. The d terms are threshold shifts, zero on the nominal die. The trim code enters only
through the set of enabled cells, which the model takes from the design (seven base cells and
groups of 1, 2, 4, 8 and 16), so a trim array drawn with other weights disagrees with it. The
falling trip is the same balance without the hysteresis leg. On a ramp the trip lags by the ramp
rate times DET's time constant (C_DET over the net conductance at DET) plus the delay from TRIP to
RST's release. The assertion is faster than the release, so the falling trip's lag is overstated,
but by about 0.1 mV on a 1 V/s ramp.

Every parameter comes from block simulations that the model bench (``benches/model.py``) runs at
the corner being judged, on the sign-off's own netlists, at 0, 27 and 70 C:

* the detector and hysteresis pair with TA held a drop below VBAT and DET held, swept over VBAT,
  the drop and DET, for the pull-down and the sense inverter's current, with the leg on and TRIP
  held low (rising) and with the leg off and TRIP held high (falling), as on each ramp before its
  trip;
* the detector alone with DET held at TA, which turns the sense inverter off, for the head's
  current against VBAT and the drop;
* the trim array at codes 0 and 1, TA and TB held (TB in 20 mV steps, because the cells lose
  their headroom within 0.1 V near the falling trip), for one enabled and one disabled cell. A
  disabled cell still takes about 1 pA per volt of TB, so code 0 divided by its seven cells read
  a cell up to 7 % low at ss and 0 C;
* DET's capacitance from its admittance at 1 MHz, above the loop through the pinch gate;
* a 2/1 and a 2.8/1 native alone at zero gate voltage, for the gm/I of the floor and the leg;
* the filter and driver with a 1 us step on TRIP, for the delay to RST's release;
* a .noise analysis of the detector, trim array and hysteresis pair at the model's own trip
  point, referred to VBAT.

Currents that vary exponentially are interpolated on their logarithm, the sense current
included. It is taken as the head's current less what reached the held TA, both at the same grid
points, because an interpolation across VBAT of the two large currents would swamp their small
difference, and below 1 pA, where that difference is rounding, it is held at 1 pA.

Mismatch comes from the kit's matching constants (sigma of threshold = A / sqrt(W L), with A =
12 mV um for the 5 V PMOS and 6 mV um for the native). A cell's two PMOS each move TA one for one
at a fixed current, so a cell draws 16.5 mV (two devices of three 0.42/0.84 fingers, 11.7 mV
each). The model bench reads the cell's size from the netlist and sums the widths of its fingers. The head
moves VBAT one for one (3.0 mV). The floor and the leg scale their currents by exp(-gm/I x
shift), and the sense PMOS moves its switching point as a shift of TA would (17 mV). The
trim switches, the pinch device, the leg switch and the resistors are not drawn. The model gives
the trip's sigma by linear propagation, and ``make model-spread`` draws a few thousand dies,
trims each with the production routine and the step table, and evaluates them at 0, 27 and 70 C.

The model bench also prints ``yield``, which the project row model_yield holds to at least 99.7 %
at every corner. It draws 3000 dies from one fixed seed, the same at every corner, trims each from
its untrimmed 27 C trip at the nominal code (lag included) with the production routine and the
step table, and counts the dies that the trim serves and that then keep the rising trip within
1.94 to 2.06 V and the hysteresis (rising minus falling trip of the same die) within 100 to 250 mV
at 0, 27 and 70 C. The served share, the share inside each window and the extreme dies are printed
beside it, and ``make model-spread`` judges its dies with the same code. The model's hysteresis
agrees with the transistors' within 1.7 to 3.5 mV at the three corners (see below), so the
hysteresis window judges its dies as it would judge the transistors. With the falling trip taken
at the TRIP switching point it read 14 to 21 mV low, which lost dies at the 100 mV end and spared
some at the 250 mV end. The yield rose from 83.9 to 98.6 % at tt and from 59.0 to 83.7 % at
ss_cold, and fell from 79.3 to 66.7 % at ff_hot, where 230 mV of nominal hysteresis leaves the
fast dies little room below 250 mV (see the pending list).

.. list-table:: Model against transistors after the 27 C trim (``signoff sim signoff/vigil.toml model --corner CORNER --samples 0 -j 1``, one corner at a time, on commit 890aaf6 for tt and 1602a70 for ss_cold and ff_hot; detector, trim array and hysteresis pair extracted; the transistors' drift from the ``.ci/run`` of commit bc53fdc)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Trim code chosen by the transistors
     - 8
     - 23
     - 1
   * - Rising trip at the corner's temperature, model and transistors
     - 1.9962 and 1.9952 V
     - 2.0375 and 2.0418 V
     - 2.0266 and 2.0302 V
   * - Agreement (model_agreement)
     - 0.96 mV
     - 4.30 mV
     - 3.60 mV
   * - Falling trip, model and transistors
     - 1.8455 and 1.8462 V
     - 1.9172 and 1.9180 V
     - 1.7966 and 1.7976 V
   * - Hysteresis, model and transistors
     - 150.7 and 149.0 mV
     - 120.3 and 123.8 mV
     - 230.0 and 232.5 mV
   * - Hysteresis agreement (model_hyst_agreement)
     - 1.68 mV
     - 3.54 mV
     - 2.59 mV
   * - Drift over 0 to 70 C at that code, model and transistors
     - 36.4 and 35.3 mV
     - 75.4 and 77.1 mV
     - 20.2 and 24.4 mV
   * - Untrimmed sigma at 27 C, linear model
     - 24.7 mV
     - 13.0 mV
     - 19.5 mV
   * - Lag on a 1 V/s ramp
     - 0.10 mV
     - 0.13 mV
     - 0.09 mV
   * - Threshold noise, 1 Hz to the filter's bandwidth (estimate)
     - 71 uV rms
     - 96 uV rms
     - 150 uV rms

The falling trips agree within 1.0 mV at all three corners. Taken at the TRIP switching point
instead of the fold, the falling trip read 12 to 16 mV high, because on a falling ramp that point
lies on the unstable part of the balance, where the crowbar still draws tens of nA through the
head. The transistors' waveform shows the fold: at tt DET drifts from 0.83 to 0.78 V while VBAT
falls by 10 mV, and then drops to VSS within a microsecond, before SENSE has moved. The model's
rising trip now sits 1.0 mV above the transistors' at tt and 4.3 and 3.6 mV below them at ss_cold
and ff_hot. At ss_cold and 0 C the held-DET sweep gives 5.3 nA of crowbar current where the
transistors' ramp draws 6.5 nA at the same VBAT, TA and DET, which accounts for the rest.

The transistors' ten mismatch samples at each corner have an untrimmed sigma of 12.6 mV at 27 C
(``signoff run``, vth_rise_mismatch). A ten-sample sigma has a 95 % range of about 0.7 to 1.8
times its value. The model's linear sigma is 13.0 mV at ss_cold but 24.7 mV at tt, where the
1 mV steps of model_sigma give gains of 1.9 for the cells and 1.2 for the head against the one
for one that a shift of TA or of the head should give. The rising fold at tt sits on a 20 mV grid
point of the detector sweep. This has not been resolved, so the tt sigma should not be trusted.
The yield draws its dies and solves each one, and does not use it.

The lag on 1 V/ms is 88 to 134 mV, nearly all of it the driver's slow, current-limited release
(72 to 152 us from TRIP to RST). The transistors show the same, since RST crosses half of VBAT at
2.095 V on the tt 1 V/ms ramp against a 1.995 V static trip. With at least 100 mV of hysteresis
and under 0.2 mV of noise, Rice's formula gives no chatter on a 1 V/s ramp (the exponent is below
-10^5). The noise figures are estimates from .noise, because ngspice's devices are silent in
transient, and they may read low, because the kit gives a fully-on 5 V NMOS (the trim switches)
a negative thermal noise. They also depend on where the operating point settles near the trip:
the ff_hot figure was 94 uV with the hysteresis pair still schematic.

The planted fault ``tests/faults/trim_weight.patch`` gives the bit 3 group four fingers instead of
eight. The layout script counts the groups from the schematic, so the drawing follows. At tt the
transistors then measure 2.028 V at code 9 and trim to code 12, where fifteen cells conduct and
the table assumes nineteen. They trip at 1.995 V there and the model at 1.957 V, 37.9 mV apart, so
sign-off's model_agreement row catches it (``signoff sim signoff/vigil.toml model --corner tt
--samples 0 -j 1`` on a copy of commit 8cb9998 with the patch applied and ``make layout`` rerun;
34.3 mV in the faults check of ``signoff run`` in the ``.ci/run`` of commit bc53fdc, before the
model took its trips at the folds).

Crossings
---------

``make crossings`` runs the shortest bench of each block once, outside CI, at the crossings that
the specification's ranges allow: threshold for the detector, trim array and hysteresis pair, and
function for the filter and driver. The first three go through ``signoff sim`` with the
detector and trim array extracted, and the two passive crossings through ``benches/crossings.py``
on the schematic with the kit's header. The run below was made with the MOS pull-up resistor,
before the fast-fall discharge, the commit leg and the three-finger trim cells. A rerun on the
built circuit was started and stopped unfinished to leave the machine to the sign-off, so it
stands on the pending list.

.. list-table:: Crossings (``make crossings CROSSING_CORES=1``, one target at a time)
   :header-rows: 1

   * - Crossing
     - Command
     - Rising threshold
     - Hysteresis
     - RST edges
     - Status
   * - ss at 70 C, 2.2 V
     - ``make crossing-ss_70c``
     - 1.9645 V
     - 167.1 mV
     - 3
     - met
   * - ff at 0 C, 3.6 V
     - ``make crossing-ff_0c``
     - 2.0085 V
     - 144.6 mV
     - 3
     - met
   * - ff at 70 C and 2.2 V (threshold at 0, 27 and 70 C)
     - ``make crossing-ff_70c_2v2``
     - 2.0026 to 2.0265 V
     - 144.6 to 225.2 mV
     - 3
     - met
   * - ss with res and cap low, 0 C, 2.2 V
     - ``make crossing-ss_passives_low``
     - 2.0413 V
     - 122.7 mV
     - 3
     - met
   * - ff with res and cap high, 70 C, 3.6 V
     - ``make crossing-ff_passives_high``
     - 2.0266 V
     - 225.2 mV
     - 3
     - met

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
   * - Post-trim drift of 75 mV at tt and 83 mV at ss_cold, which alone spent the threshold
       budget.
     - The two PMOS thresholds fall faster with temperature than the pull-up's current ratio
       rises, more so at high codes.
     - A resistor above the head, whose drop grows with the trip current (see the drift table).
   * - 305 mV of hysteresis at ff and 70 C.
     - The pull-up resistor adds its drop at the leg's current, which grows steeply when hot.
     - Resistor down to 0.26 MOhm and the leg from 3/1 to 2.8/1 (about 233 mV at ff and 70 C).
   * - t_assert at ss_cold rose from 56.6 to 72.5 us once the trim array was drawn.
     - The array's n-well puts 34 fF on TA, whose charge drained through the pull-up into DET.
     - 150 fF from TA to VBAT.
   * - A sense PMOS sourced from VBAT drew 816 nA at 3.3 V.
     - DET sits only about 1 V below VBAT in the good state.
     - Back to TA, with a wider PMOS and stacked NMOS instead.
   * - 1.27 uA of peak current at ff_hot with the hysteresis leg switched by SENSE.
     - The local loop snapped DET, SENSE and TRIP over in under half a microsecond.
     - The leg stays on HYS (0.69 uA).
   * - A floor and leg of 4/2 moved the fast die's trip by 143 mV and the slow one's by 72 mV.
     - The native's corner spread shrinks with length, so it cancels less of the PMOS spread.
     - Floor and leg stay at L = 1 um.
   * - Pinch gate fed by a mirror of the level chain, LEVEL's capacitor on VBAT: no assertion
       within 400 us after a fall to 0.9 V at ss_cold.
     - The fall coupled GATE to -0.3 V, and the mirror collapsed at 0.9 V.
     - A native load on GATE that does not depend on a node tracking VBAT, and a bias that holds
       SHIFT down to 0.9 V.
   * - Mirror of the upper diode with SHIFT's capacitor on VSS: no assertion after 3.6 V to
       0.9 V or 2.2 V to 1.74 V at ss_cold.
     - SHIFT held by its capacitor recharged LEVEL through the lower diode.
     - Both LEVEL and SHIFT capacitors on VBAT.
   * - With the pinch device fully on, the slow die needed code 31 at 27 C.
     - The floor was no longer starved at ss, which raised the slow die's trip by 18 mV.
     - Floor and leg resized together (2/1 and 2.8/1) to recentre the corners.
   * - With the hysteresis control cut (the planted fault), the threshold bench at ff_hot and
       70 C ran for more than 13 minutes of CPU.
     - A relaxation oscillation with a 0.2 ms period. The falling trip sat inside the pinch onset,
       and TRIP's falling edge pulled the node under the enable below VSS, so the drop device
       pinched the pull-down again.
     - 3.9 fF from GATE to VSS and the enable moved onto GATE. The points at ss_cold then ran in
       12 to 53 s, but tt and ff_hot at 70 C still chatter for minutes without hysteresis, so
       that fault stays open (see Rows left open). The capacitor went again with GATE's short
       track (below).
   * - One mismatch run at ff_hot and 0 C refused, with TOP at -100 V.
     - The 35 um res_xhigh_po above the head settled into its false state.
     - 258 um of res_high_po cured that sample, but slowed another to minutes, so it was not
       kept. The segment is now a 0.42/1.75 PMOS under the head, whose model has no false state.
   * - A PMOS in the pull-up resistor's place above the head gave 33.3 mV of drift at ff_hot
       (4 um), or 78.6 mV at ss_cold (3.5 um).
     - Its resistance rises with temperature, and its spread between ss and ff is no wider than
       the resistor's.
     - The PMOS goes under the head, where the body effect widens that spread, at 1.75 um.
   * - RST at -0.84 V on a falling ramp and 1.9 V above VBAT on a rising one, with no error.
     - res_xhigh_po chains in the driver settled into their false state.
     - Benches refuse such waveforms, and the driver's chains are MOS stacks and res_high_po.
   * - The model bench's head sweep read a negative current at small drops.
     - DET was tied to TA to switch the sense inverter off, so the pull-down drew from TA.
     - DET follows TA through a source of its own, which feeds the pull-down.
   * - The model's sense current swung by tens of nA between VBAT grid points.
     - It was the difference of two large currents, one of them interpolated across VBAT.
     - The detector sweep holds TA a drop below VBAT on the head's own grid, so both currents
       are taken at the same points.
   * - DET's capacitance came out negative at ss_cold and 0 C.
     - At 1 kHz the loop through TRIP, the enable and the pinch gate still answered.
     - The admittance is taken at 1 MHz, above that loop.
   * - 100 model dies took 167 s.
     - Every trip was solved die by die, with a Python loop over the cells.
     - The solver works on all dies at once, so 3000 dies take about 50 s.
   * - RST asserted 240.7 us after a 1 V/us fall from 3.6 V to 0.9 V at ss_cold.
     - DET and TB kept the charge of the good state, and the floor sinks under 1 nA at 0.9 V.
     - FALL, a node coupled to VBAT that a fast fall pulls below VSS, and a native from DET to it.
   * - Native diodes from DET and TB to VBAT left DET at 0.78 V after 40 us.
     - They stop at VBAT, and the sense inverter switches near 0.3 V at 0.9 V.
     - Replaced by the discharge into FALL.
   * - The PMOS kick did not fire on a dip from 2.2 V at ss_cold (dip_assert 62.1 us).
     - PEAK's native diode leaves it 0.34 V below VBAT through body effect, so the fall of 1.3 V
       gave the 5 V PMOS about 0.8 V against a threshold near 1.1 V at 0 C. A wider fire PMOS
       with a weaker bleed only held KICK at 0.2 V in the good state through its leakage.
     - The capacitor-coupled FALL node, which needs no threshold to fire.
   * - With DET at VSS, TRIP was still at 0.93 V after 60 us at 0.9 V and ss_cold.
     - SENSE reaches only TA, about 0.75 V, and the 0.42/8 output NMOS could not sink the filter's
       current there.
     - Output NMOS 2/0.5.
   * - ipeak rose from 0.82 to 0.993 uA at ff_hot with the 2/0.5 output NMOS.
     - The output inverter switched at a lower SENSE, where the 0.42/8 PMOS carried more crowbar.
     - Output PMOS 0.42/16 (0.868 uA).
   * - ipeak reached 0.997 uA at ff_hot with a 0.42/8 follower from HYS to RST.
     - At the assertion on the 1 V/ms ramp HYS rose half-way while the keeper still held RST, so
       the follower drew from VBAT into the keeper.
     - Follower 0.42/16 (0.792 uA on that edge).
   * - The model's falling trip read 12 to 16 mV high, so its hysteresis was 14 to 21 mV low.
     - Both trips were taken where DET reaches the TRIP switching point. On a falling ramp that
       point lies on the unstable part of the balance, above the minimum where the transistors
       fall. A linear interpolation across the 0.1 V steps of VBAT also doubled the crowbar
       current, and code 0 divided by its seven cells read a cell up to 7 % low at ss.
     - Both trips are the folds of the balance VBAT(DET), the sense current is interpolated on
       its logarithm, and the cells come from codes 0 and 1 with TB in 20 mV steps.
   * - The model bench's block sweeps watched no resistor node on the extracted detector.
     - The extraction names the pull-up sky130_fd_pr__res_xhigh_po_0p35, and the bench matched
       only the end of the name.
     - The bench matches the name anywhere.
   * - A 1 V/us sag from 3.3 V to 1.95 V held 20 us gave a 39.3 % runt at tt.
     - The kick empties DET whatever level the fall ends at, and inside the window the pull-up
       restored DET before HYS had engaged the leg. The short HYS pulse cleared the keeper, and
       the return edge coupled the unheld RST up.
     - A commit leg on ARM, coupled from SENSE, holds the detector at the rising threshold while
       HYS comes up (1.95 V then asserts fully).
   * - A native 0.42/16 beside the output NMOS alone (one-off sags at tt, schematic detector) made
       1.95 V clean (0.6 %) but left 1.889 and 1.912 V full.
     - The faster TRIP only moved the band where the low on TRIP ends half-way.
     - Kept for the 0.9 V dips, with the commit leg for the window.
   * - The keeper enable with twelve mirror copies instead of six (schematic driver, one-off sag
       at tt) still gave a 37.0 % runt at 2.007 V.
     - KEEP stays near 0.47 V with RST at 50 mV whatever the copy count, so the keeper stays off.
     - Not built. The band above the rising threshold stays on the pending list.
   * - A keeper clear of 0.42/4 instead of 1/0.5 made the 2.007 V sag clean at tt (0.5 %,
       schematic driver) but raised the peak current at ff_hot to 1.052 uA and track_ms to 2.07 %.
     - On the 1 V/ms falling ramp HYS rises slowly, and the slower clear let the keeper fight the
       follower for longer.
     - Not built.
   * - With the output native at 0.42/25 (peak current 0.915 uA at ff_hot) the sag at ss_cold to
       50 mV below the falling threshold did not assert within its 60 us (RST peak 8 %).
     - The 0.27 V fall from 2.2 V leaves DET at about 0.67 V, at the sense inverter's switching
       point, and with TRIP back high the pinch engaged (HB fell from 0.1 to 0.03 V) before the
       floor took DET down. At 0.42/16 the same sag asserts in 19.6 us, so this case is a race.
     - Output native kept at 0.42/16. The race remains: of three mismatch samples at ss_cold
       (``signoff sim signoff/vigil.toml stress --corner ss_cold --samples 3``) two asserted in
       12.5 and 12.8 us, and sample 1 did not assert within the 60 us (RST peak 7.4 %).
   * - Every sag from 3.3 V that stayed above the falling threshold reset the trimmed die at
       ss_cold, and all but one at tt, with 1 V/us and 0.1 V/us edges (false_resets 12 and 11).
     - The 14 um kick capacitor held twice the charge of DET and TB, so any fall of more than
       about 1 V emptied DET, and the commit leg then held the detector at the rising threshold.
     - Kick capacitor 7.5 um square, so that DET lands near its good-state level and the level
       decides. The commit leg was removed.
   * - With the 7.5 um kick alone a sag from 3.3 V to 50 mV below the falling threshold at tt did
       not assert within its 60 us.
     - LEVEL followed a third of the fall, so the drop held the pinch for tens of microseconds
       while the floor waited.
     - The level sink's source on FALL, so a fast fall empties LEVEL and the pinch lets go (22.7 us).
   * - A kick capacitor of 8 um, with the level sink still on VSS (schematic detector), reset the die at ss_cold on the sags from
       3.3 V to 30 mV above the falling threshold, the middle of the window and 50 mV above the
       rising threshold, and 7 um left the sag to 50 mV below the falling threshold unasserted.
     - At ss_cold the pull-up and floor move DET by only a few hundred mV in 50 us, so the charge
       the kick moves must land DET within that of the switching point.
     - 7.5 um, with the level sink on FALL. The ss_cold assertion of that sag stays pending.
   * - A fast sag at ss_cold from 3.3 V to 100 mV below the falling threshold asserted after
       89 us, and one from 2.2 V after 101 us (extracted detector, one-off sags); 82 and 69 us
       with the 1.68/4 load.
     - TA's excess after the fall keeps the pull-up strong, and the pinch gate, coupled below VSS,
       climbs back on the load alone.
     - Not closed. Pending under runts_window.
   * - A TA spill (a node like FALL with 7 by 7 um to VBAT, a native into it and a 0.42/20 PMOS
       with its gate on VSS above the native) brought the sag from 3.3 V to 61 us, left the one
       from 2.2 V at 104 us, and added 0.1 nA at tt. With a native alone TA fell to 0.67 V on the
       deep drop and the sense PMOS could not lift SENSE at 0.9 V.
     - A fall of 0.4 V hardly moves TA or FALL, so only the large sags gained.
     - Not built.
   * - SHIFT's bias native with its source on FALL, to lift GATE through the mirror after a fall,
       on top of the TA spill (schematic detector), slowed the deep drop at ss_cold from 35 to 46 us and the sag to
       100 mV below from 35 to 48 us.
     - The kick's charge was shared with SHIFT, so DET moved less.
     - Not built.
   * - After a 1 V/us power-up to 1.8 V, 1.95 V or 30 mV below the rising threshold RST fell to
       VSS at ss_cold, for 1.4 ms at 1.8 V and for the whole 20 ms hold above (plateau 100 %).
     - The trim switches' and cascode's gates coupled DET up with VBAT to 0.9 V, over the sense
       switching point, against about 3 nA of floor and leg; TRIP then let the drop pinch the
       pull-down while LEVEL was still coupled up.
     - The leg's gate on RISE, lifted by a 4 um capacitor while VBAT rises fast (plateau 6.7 %).
   * - A 6 um capacitor from DET to TRIP (schematic detector), which holds DET down in reset and
       adds positive feedback at the trips, met the plateau at ss_cold but drew 7.8 uA of peak
       current at ff_hot and slowed t_assert at ss_cold from 32 to 45 us.
     - The falling trip kicked DET below VSS and the sense PMOS drew from TA at full drive, and in
       the good state the capacitor is DET's load to VBAT.
     - Not built.
   * - The step of the assertion row asserted RST after 123.0 us at ss_cold when VBAT had come
       down at 1 V/ms and held 10 us above the falling threshold (95.1 us after 100 us).
     - GATE's track ran the drawn detector's length beside TRIP's and FALL's (18.3 fF), and the
       load lifts GATE at 0.13 nA, a fifth of that by 0.2 V; the step coupled GATE down.
     - GATE's devices together and its track lowest (4.5 fF), a 1.68/4 load, a 0.63/2 drop and no
       capacitor on GATE: 44.4 us (see Assertion).
   * - The pinch device's source on FALL, so that a fast fall opens it whatever GATE does (one-off
       netlist, extracted detector).
     - The floor's current lifted FALL 20 mV over VSS, which starved the sink and the pinch; RST
       never asserted after the step at ss_cold.
     - Not built.
   * - Trim cells of 0.84/1.14 tripped at 2.27 V at code 9, beyond the trim's reach.
     - The longer device's threshold is about 0.1 V higher, so the cell carried a sixth of the
       current.
     - Three 0.42/0.84 fingers per device, which keep the current (see Trim cell size).
   * - Trim cells of 1.68/0.6 drifted by 100 mV from 0 to 70 C at tt after trim.
     - The wide device ran at a quarter of the current density, which makes its drops fall faster
       with temperature.
     - Narrow fingers, whose density stays near the minimum cell's.
   * - The assertion step after a 1 V/ms descent from 3.6 V took 76.3 us at ss_cold (74.3 us from
       3.3 V), where the bench had descended from 2.2 V only (44.4 us).
     - The level sink's 8.5 pA hardly outran what LEVEL's and SHIFT's capacitance to VSS gives up
       at 1 V/ms, so LEVEL lagged 106 mV at the step and the drop held GATE near VSS.
     - Four fingers of each level-chain device at the same current density, the natives below the
       diodes: 44.6 us (see Assertion).
   * - Two fingers of each level-chain device (one-off netlist, extracted detector of commit
       8c5d100 with the fingers added): 45.3 us from 3.3 V at ss_cold.
     - LEVEL still lagged 30 mV.
     - Four fingers.
   * - A node like FALL for the sink alone, with a 6 um capacitor to VBAT and a 0.42/20 native
       diode, so that a descent pulls it below VSS and the sink speeds up (one-off netlists).
     - A native sink starved after every rise, when the node sat 20 to 100 mV above VSS for
       milliseconds (78 us from 2.2 V). A 5 V NMOS sink gave 37 us from 3.3 V, but held the node
       about 0.2 V below VSS for a millisecond after a fall and raised the current at 2.1 V to
       9.3 nA.
     - Not built.
   * - The four sink fingers with their sources on VSS, so that the kick keeps FALL's charge.
     - The sag to 50 mV below the falling threshold at tt waited for LEVEL: 46.6 us against
       23.6 us (stress bench), and 45.5 us for the step from 3.6 V at ss_cold.
     - Not built.
   * - The assertion step 10 us after a descent faster than 1 V/ms takes 68.3 to 119.5 us at
       ss_cold.
     - The fall leaves charge on DET and TB, on TA and on the trim cells' inner nodes, and the
       0.42/1 restore diode takes a 10 V/ms fall's current from the kick.
     - Not closed. Pending under t_assert (see Assertion).
   * - TA's capacitor 21.7 um, the kick capacitor 12 um and a 0.42/8 restore diode.
     - Leakage held FALL 27 mV above VSS and lowered the onset; the step 3 ms after a descent took
       44.3 us at ss_cold.
     - Restore diode 0.42/4.
   * - The same with a 0.42/4 restore diode (commit 7a8f9ac): t_assert 36.5 us at ss_cold.
     - The plateau reached 100 % at ff_hot and model_yield at ff_hot fell to 82.9 % (``.ci/run`` of
       commit 2983184).
     - Not kept.

Threshold yield at the process extremes
---------------------------------------

Ten transistor dies per corner met the mismatch row with the minimum trim cells, but the model's
dies showed the tails. Its yield (3000 dies per corner, served by the trim and inside 1.94 to
2.06 V and 100 to 250 mV of hysteresis at 0, 27 and 70 C, ``signoff sim signoff/vigil.toml model``
on commit c7e3d26) was 83.9 % at tt, 59.0 % at ss_cold and 79.3 % at ff_hot against the project's
99.7 %. The trim served every tt die, 98.9 % at ss_cold and 90.7 % at ff_hot. Three limits of that
scheme stood behind these numbers.

The first is the reach. With binary groups summed on one side of the ratio, the trip is
V0 - s ln(B + code u), so the steps shrink with the code, and the whole range is
ln(1 + 31 x) / ln(1 + x) times the largest step, with x = u / B. At a largest step of 20 mV that ratio
is about 13, so the range stops near 260 mV at s = 159 mV. With a corner spread of 194 mV at 27 C,
three sigma of mismatch on each side and a spare step at each end, the dies needed about 333 mV.

The second is the drift. A die trimmed to 2.000 V at 27 C drifts over 0 to 70 C by the change of its
threshold part V0, plus 0.233 (70 K over 300 K) times 2.000 V less its untrimmed V0, plus the
difference of the temperature exponents of the two currents. The current ratio at 27 C drops out,
so a knob that acts through a ratio and is recentred with the cell count leaves the trimmed drift
where it was. Only a drop that grows faster than T adds a positive term, and the pull-up resistor's
I R does that at each corner's own trip current (28 mV over 0 to 70 C at ss_cold against 81 mV at
ff_hot), so the slow and fast dies' drifts stay about 45 mV apart whatever the resistor.

The third is the window. Its spread under mismatch comes from the floor and leg natives (about 11 to
14 mV of sigma), while the nominal window spans about 124 to 230 mV over the corners and 0 to 70 C.

Two plans were read by a reviewer before any design work (the design review's reviews of the trim
and drift plan and of the second trim plan). The first made the floor and leg from narrow native
fingers, which narrow the spread by weakening exactly the floor current that assertion needs at ss
and 0 C. The second added a pull-up resistance switched with the code and a boost bit for the
reach, which the switched chain could not follow above code 16, and whose boost was not the
binary-weighted array of the specification. Neither was built.

What was built instead attacks the spread at its source, the PMOS cells. Longer, larger cells
move less between ss and ff, and the native pull-down's opposite shift then cancels more of the
spread (Trim cell size, below). With cells of three 0.42/0.84 fingers the corner spread at 27 C fell
from 192 to 65 mV and the cells' mismatch by half, so every model die trims and the reach is no
longer a limit. What the yield still loses is the hysteresis window and, at the slow corner, the
drift (Rows left open).

Trim cell size
--------------

The trim cells were first minimum 0.42/0.57 PMOS, about 24.5 mV of threshold sigma each. After
the pull-down they were the largest part of the untrimmed trip's sigma, and they also made a die's
steps differ from the step table wherever the trim switched groups away from the nominal code,
which the tester never measures. Every cell device now has four times that gate area, which
halves its sigma.

Area alone is not enough, because the cells must keep two things. Their current at the trip sets
where code 9 trips, which must stay near 2.000 V at tt for the reach to cover both sides. Their
current density sets the temperature coefficient of the two drops, which grows more negative as
the density falls, and the pull-up resistor is sized against the old coefficient. The kit's 5 V
PMOS also has a strong narrow-width effect: in subthreshold a cell of 1.68/0.57 devices carries
only about 1.2 times the current of a 0.42/0.57 cell. We compared cell shapes with a one-deck
``.dc`` of one cell (TA swept, TB at 0.4 V, switch on) at 0, 27 and 70 C, reading TA at one
sixteenth of a 2/1 native's current at Vgs = 0. That deck is not kept in the project. At tt the minimum cell's TA
falls by 102.5 mV from 0 to 70 C. A single 1.68/0.6 device falls by 145.7 mV, because it runs at a
quarter of the density, and cells of three 0.42 fingers fall by 115 to 117 mV (fingers of 0.76
and 0.9 um).

.. list-table:: Cell sizes tried (threshold bench, ``signoff sim signoff/vigil.toml threshold --corner C --samples 0``)
   :header-rows: 1

   * - Cell PMOS
     - Untrimmed trip at code 9, 27 C (tt, ss_cold, ff_hot)
     - Nominal dies after trim
   * - 0.84/1.14, W and L doubled (schematic)
     - 2.268, 2.266 and 2.284 V
     - none trims, because code 31 reaches only 2.151 V
   * - 1.68/0.6 (schematic, 1.68/0.57 gave 1.964, 2.010 and 1.923 V at 27 C)
     - 1.999, 2.042 and 1.963 V
     - 100 mV of drift at tt, and ss_cold at code 15 trips at 1.930 V at 70 C
   * - two 0.88/0.55 in series for each device, eight base cells (extracted core)
     - 2.016, 2.072 and 1.963 V (seven base cells)
     - drift of 54.6, 84.3 and 16.0 mV at tt, ss_cold and ff_hot, and the sign-off's draw of ten
       dies per corner lies in 1.9519 to 2.0591 V, 0.9 mV inside the limit, set by the slow
       corner's drift
   * - three 0.42/0.84 fingers, built (extracted core)
     - 1.999, 2.035 and 1.970 V
     - drift of 55.6 mV at tt (code 9), 70.9 mV at ss_cold (code 13) and 26.4 mV at ff_hot
       (code 6), the same in the drift bench, hysteresis 133.3 to 225.5 mV

Longer cells recentred by width do not work in this kit. At L = 1 um, cells of 0.96, 2 and 4 um
trip at 2.228, 2.256 and 2.229 V at tt (schematic, code 9), because the wider device's higher
threshold cancels its strength, and recentring with five or six copies per device made the drift
-110 to -126 mV at every corner, since the ratio it adds scales with absolute temperature.

The corner spread of the untrimmed trip fell from 192 mV (2.088 to 1.896 V) to 65 mV, because the
longer fingers' thresholds move less between ss and ff. The slow die now trims to code 13
instead of 23, and the fast die to code 6 instead of 1, so both stay in the middle of the table
where the steps are small and few groups change against the nominal code. The price is 22 mV more
drift at tt than the 33.3 mV of the minimum cells. At ss_cold the drift fell from 76.8 to 70.9 mV,
because the lower code outweighs the lower density. The larger cells put 77 fF from TA to VSS
(34 fF before), so Xcta grew from 8.7 to 12.5 um square (310 fF) to keep four times the well,
and t_assert at ss_cold is 22.2 us against 40.3 us before (``signoff sim signoff/vigil.toml
dynamics --corner ss_cold --samples 0``). The step table's largest step is 21.2 mV, and its reach from code 9 is 122 mV down
and 127 mV up.

The threshold model follows the new size through its block sweeps and the kit's matching
constant (``signoff sim signoff/vigil.toml model --corner C --samples 0``). Its cells' term of
the untrimmed sigma fell from 11.7 to 5.5 mV at tt, and the whole sigma from 18.3 to 14.6 mV
(12.1 mV at ss_cold, 13.2 mV at ff_hot). The trim now serves every one of its 3000 dies at each
corner, where it served 98.7 % at ss_cold and 90.6 % at ff_hot, and 100 %, 99.8 % and 100 % of
them stay within 1.94 to 2.06 V at 0, 27 and 70 C (91.1 % and 84.1 % at ss_cold and ff_hot before).
The yield is 89.0 %, 88.5 % and 91.9 % at tt, ss_cold and ff_hot, and what it loses now is the
hysteresis window, which the floor and leg natives set. The model agrees with the transistors
within 0.28 mV at tt, 5.62 mV at ss_cold and 2.27 mV at ff_hot.

Rows left open
--------------

t_assert_deep stayed open after the three attempts below, with the figures of ``signoff run
signoff/vigil.toml`` (the ``.ci/run`` of commit bc53fdc) with the detector, trim array and
hysteresis pair extracted. It is now met by the fast-fall discharge (see Deep brown-out).

.. list-table:: t_assert_deep, RST after a 1 V/us fall from 3.6 V to 0.9 V (at most 50 us)
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
   * - First cut, LEVEL with 8 fF to VSS
     - 93.5 us
     - 703 us
     - 19.1 us
   * - Reworked pinch (LEVEL and SHIFT on VBAT, drop enabled by TRIP), first-cut sense
     - 44.2 us
     - 225 us
     - 15.2 us
   * - Same with the 150 fF on TA and the stacked sense, leg switched by SENSE
     - 27.6 us
     - 96.8 us
     - 14.5 us
   * - Built: leg switched by HYS (the SENSE-switched leg broke the peak-current row)
     - 68.3 us
     - 240.7 us
     - 19.3 us

The pinch now releases within 8 us of the crossing at every corner. What is left is the sense and
output inverters at 0.9 V. TA collapses to about 0.8 V, so the sense PMOS cannot lift SENSE past
the threshold of the 5 V output NMOS at ss and 0 C, and the filter and driver add about 30 us at
that supply. A native beside the output NMOS brought the deep drop at ss_cold to 65 us but added a
0.4 uA crowbar at the rising trip, 1.28 uA of peak current at ff_hot. The built circuit takes
DET's charge into FALL during the fall and gives the output stage a 2/0.5 NMOS with a 0.42/16 PMOS, which
keeps the peak current at 0.868 uA at ff_hot (see Deep brown-out).

The mismatch row (ten samples at each corner, 0 and 70 C) went as follows.

* First cut: two samples beyond the trim's reach at ff_hot, and four measured samples outside
  1.94 to 2.06 V (1.932 to 2.065 V), mostly from 54 to 83 mV of post-trim drift.
* Pull-up resistor of 0.31 MOhm on the first-cut pull-down: the drift fell to 23 to 56 mV, and one
  ff_hot sample (1.871 V before trim) was still beyond the reach. The untrimmed sigma was 28.9 mV
  at tt.
* Built circuit, before the last three changes (one-body filter, GATE capacitor, enable on GATE):
  one die beyond the reach (ff_hot sample 7, 1.859 V before trim, where code 0 gives 1.985 V), one
  measured sample at 1.937 V (ss_cold sample 8 at 70 C, through the slow corner's 77 mV of
  drift), and one run refused as non-physical (tt sample 1 at 0 C, the filter's chain in its false
  state). The untrimmed sigma was 16 to 19 mV.
* Built circuit, hysteresis pair still schematic: every die trims, and 59 measured samples lie in
  1.951 to 2.048 V. One run is refused as non-physical (ff_hot sample 10 at 0 C, TOP at -100 V,
  the pull-up resistor's false state). The untrimmed sigma is 12.6 mV at each corner in this run
  (a different draw from the run before, because the extracted detector changed).
* Built circuit with the hysteresis pair drawn and extracted: every die trims and all 60 runs lie
  in 1.951 to 2.048 V, inside the limits by 11 mV or more, so the row is met (the ``.ci/run`` of commit bc53fdc). ff_hot
  sample 10 at 0 C now measures 2.017 V. Its 2 fF of wiring changed the solver's path on that
  run, not the circuit's behaviour, so the false state of the 35 um segment can still appear on
  another draw, and the bench will then refuse that run again.
* MOS pull-up resistor (``signoff sim signoff/vigil.toml threshold --corner C --samples 10``,
  ff_hot run once for each temperature with ``--at temp=0`` and ``--at temp=70``). The changed
  netlist gives a new draw. The tt dies measure 1.971 to 2.037 V. At ss_cold sample 9 measures
  2.0622 V at 0 C, and the other runs lie in 1.953 to 2.048 V. Its code 16 lies only 20.4 mV
  below its code 9 at 27 C, against 50.3 mV in the tt table (a one-die run of its netlist at both
  codes), so the trim leaves it about 30 mV high. At ff_hot the untrimmed mean
  lies 9 mV below the nominal die. Samples 5 and 9 are beyond the reach (1.8667 and 1.8606 V
  before trim, where code 0 gives 1.9887 and 1.9827 V), and sample 4 measures 2.0725 V at 70 C.
  That die's code 1 lies 138.5 mV above its code 9 at 27 C, against 101.6 mV in the tt table and
  106.6 mV on the nominal ff_hot die (a one-die run of its netlist at both codes), so its bit 3
  group is strong and the trim lands it about 40 mV high. The other seven dies measure 1.986 to
  2.052 V at 0 and 70 C, with 132 to 243 mV of hysteresis. The row is missed on this draw. The MOS resistor
  costs some reach, because its resistance falls as the trip rises. On one schematic die at
  ff_hot and 27 C, code 0 lies 128.3 mV above code 9, against 133.1 mV with res_xhigh_po, and the
  tt table's reach up fell from 126 to 122 mV. With the old table sample 5 would have come
  within half a step of the target, and sample 9 would still be beyond the reach.
* Three-finger trim cells (``signoff sim signoff/vigil.toml threshold --corner
  tt,ss_cold,ff_hot --samples 10``, the sign-off's draw of this netlist, extracted core). Every
  die trims, no run is refused, and all 60 runs lie in 1.9613 to 2.0403 V, so the row is met with
  about 20 mV to spare at each end. The untrimmed sigma at 27 C is 18.3, 17.8 and 19.4 mV on this
  draw, but the corner spread is 65 mV, so the dies trim to codes 6 to 10 at tt, 9 to 15 at
  ss_cold and 3 to 7 at ff_hot, where no die needs much of the reach. The ends are set by drift:
  the lowest trips are tt sample 4 at 70 C (1.9615 V, code 6) and ss_cold sample 1 at 70 C
  (1.9613 V, code 15), and the highest is ss_cold sample 10 at 0 C (2.0403 V, code 10). The
  hysteresis of the same dies spans 113.3 to 253.3 mV (ff_hot sample 4 at 70 C, code 3).

.. list-table:: Mismatch dies with the three-finger trim cells (rising trip after the 27 C trim)
   :header-rows: 1

   * - Corner
     - Untrimmed at 27 C
     - Codes
     - Trip at 0 C
     - Trip at 70 C
   * - tt
     - 1.9640 to 2.0111 V
     - 6 to 10
     - 2.0030 to 2.0336 V
     - 1.9615 to 1.9848 V
   * - ss_cold
     - 2.0003 to 2.0469 V
     - 9 to 15
     - 2.0268 to 2.0403 V
     - 1.9613 to 1.9757 V
   * - ff_hot
     - 1.9335 to 1.9827 V
     - 3 to 7
     - 2.0094 to 2.0356 V
     - 1.9895 to 2.0164 V

With the minimum trim cells the row was met by the ten dies per corner of the run with the
hysteresis pair drawn, and the threshold model put numbers on the tails (``make model-spread``, 3000 dies at each corner, commit bf38fd0). Its dies agree with the ten
transistor dies on the mean within 2.4 mV, with a sigma of 18.5 to 19.3 mV against their
12.6 mV. The trim reach serves every tt die, 98.7 % at ss_cold and 90.6 % at ff_hot, and after
trim 99.8 %, 91.1 % and 84.1 % stay within 1.94 to 2.06 V at 0, 27 and 70 C. The slow corner
loses dies to its drift (up to 88 mV at high codes) and the fast corner to the reach, so a larger
draw would fail the row with this trim array.

With those cells the corner spread at code 9 was 2.089 V (ss_cold) to 1.895 V (ff_hot), and two sigma of mismatch
adds 25 to 35 mV on each side, against a reach of 119 mV down and 126 mV up (117 and 122 mV with
the MOS pull-up resistor), so the tails of the
mismatch can still fall beyond the reach. With binary fingers on
a base the reach is the largest step times ln(1 + 31x)/ln(1 + x), so at a 20 mV step it cannot
pass about 250 mV. Closing the row for good needs, for margin, a smaller spread (the pull-down's process shift cancels
only part of the two PMOS thresholds'), less mismatch in the pull-down natives (four times their
area at the same length halves it), and a slow corner whose drift does not grow with its code.

``make mismatch-wide`` runs the threshold bench outside CI on 30 dies per corner (the make variable
``MISMATCH_SAMPLES``) from seed 7 instead of the sign-off's seed, each trimmed at 27 C and measured
at 0 and 70 C. ``python3 -m vigil.wide`` then lists every die's trim code, untrimmed trip, trips and
hysteresis, and the counts inside both windows, judged as the model's yield judges its dies. A die
that the bench refused (a non-physical waveform or a failed run), that is missing, or that lies
beyond the trim's reach is listed with its reason, and a refused or missing die makes the target
fail. On the built circuit (``make mismatch-wide``, seed 7, 30 dies per corner, commit c6cbbfe,
extracted core) no die was refused and every die trimmed (codes 4 to 11 at tt, 7 to 16 at
ss_cold and 2 to 8 at ff_hot). All 180 trips lie in 1.9577 to 2.0390 V, so every die is inside
1.94 to 2.06 V at 0 and 70 C. The hysteresis spans 118.8 to 224.3 mV at tt, 111.1 to 206.0 mV at
ss_cold and 127.8 to 257.3 mV at ff_hot, and two ff_hot dies leave the window at 70 C (die 70015 at
251.5 mV and die 70030 at 257.3 mV), so 88 of the 90 dies are inside both windows. Those two dies
stand on the pending list.

A planted fault that cuts the hysteresis pair's control (its control tied to VBAT) was tried
first as the second circuit fault. Without hysteresis the detector chatters at its trip on the
1 V/s ramp, and at 70 C ngspice followed the chatter for more than 6 minutes per run at tt and
ff_hot, where the other points took 12 to 69 s. On the first-cut detector the same patch was
caught at all nine points (hysteresis 4 to 31 mV) in 1702 s. A local snap at the trip (the
hysteresis leg switched from SENSE) would end the chatter, but it broke the peak-current row, as
described under Assertion. The second circuit fault is now ``tests/faults/pinch_gate.patch``,
which ties the pinch device's gate to VBAT, as the p-JFET's gate was in the source design, in
the schematic and in the drawing. The pull-down then never pinches off, and iq_3v3_typ reads
22.9 nA at tt against 10 nA (``signoff sim signoff/vigil.toml iq`` on a patched copy, and the
faults check of ``signoff run`` in the ``.ci/run`` of commit bc53fdc).

At the crossings, ff with res and cap high at 70 C gave 2.0618 V and 253.2 mV with the
res_xhigh_po pull-up, just outside the rising-threshold and hysteresis limits, because that
resistor at res high added more drop at the hot, fast end. The MOS resistor does not follow the
res corner, and the same crossing now gives 2.0266 V and 225.2 mV (see Crossings).


