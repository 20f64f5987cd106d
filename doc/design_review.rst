Design review
=============

The plan was reviewed once before any design work, by reading the requirements and the plan and
working concrete cases by hand from the kit's model parameters. A second reading of the plan added
four more cases. Nothing was simulated in either review. Each finding below names the run that now
covers it and where that run stands.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - R1
     - high
     - FILT starting high while its capacitor returns to VSS. FILT lags on a 1 V/us ramp, the driver
       reads a release and RST falls near 1.5 to 1.9 V. A tracking window that ends at RST's own
       edge would not see it.
     - TRIP and FILT are low in reset and every internal node has a capacitor to the rail it starts
       at. The tracking window ends at the die's static rising threshold.
     - ``dynamics`` (track_us, track_ms) and the early-release case in ``tests/test_measure.py``.
       Met at all three corners: track_us 6.7 to 8.4 %, track_ms at most 0.11 % (``signoff run signoff/vigil.toml``, extracted core); the pytest case passes.
   * - R2
     - high
     - Binary fingers on a base give a logarithmic trim. From the middle code the reach was lopsided
       (167 mV one way, 55 mV the other) and the first step was 25 mV.
     - The tester code is the log middle of the range, each side's reach covers that side of the
       spread plus two steps, and the largest step is designed to 20 mV.
     - ``make steps`` prints every step and the reach on each side at 27 C, typical.
       Open. The largest step is 21.2 mV at tt and the reach from code 9 is 119 mV down and 126 mV up. The fast die at 27 C needs 105 mV up, so the two spare steps are missing there, and in the final run no sample (one in the run before) at ff_hot is beyond the reach.
   * - R3
     - high
     - A pull-down sized at typical is 6 to 12 times weaker at ss and 0 C, so DET takes 90 to 310 us
       to fall against the 50 us assertion limit.
     - The pull-down is sized at ss and 0 C for the DET swing in 25 us, with DET under 20 fF.
     - ``python3 -m vigil.study`` at three corners and ``dynamics`` (t_assert). Met: t_assert is 12.1 us at tt, 39.4 us at ss_cold and 7.7 us at ff_hot (``signoff run signoff/vigil.toml``, extracted core), with the pinch device fully on in the window.
   * - R4
     - high
     - A pull-down that only pinches off by the detector's own state cannot meet the supply current
       and the assertion time together.
     - The pull-down must pinch with VBAT by 40 times, or the best candidate is built and the missed
       rows and the bias-current rule stay open with their figures.
     - ``python3 -m vigil.study``, ``iq``, ``iq_sweep`` and ``dynamics`` (t_assert). Met in the rows, open as a rule. The reworked pinch is off from the onset near 2.0 V, so iq_good_sweep is 4.57 nA at tt, iq_3v3_typ 2.59 nA, iq_3v6_hot 24.3 nA at worst and t_assert met; the pinch gate's load still draws 0.9 nA at tt in the good state (pending, no_bias_current).
   * - R5
     - high
     - The 9 to 11 pF coupling capacitor recharges by about 20 pC at release, which a plain last stage
       draws as 27 to 36 uA. Sized at nominal, the coupling tracks only 88.9% at cap low.
     - Coupling sized at cap low with RST's parasitics, a current-limited release edge, and a filter
       capacitor of at most 0.25 pF.
     - ``dynamics`` (ipeak, track_us). Met: ipeak 0.42, 0.27 and 0.82 uA at tt, ss_cold and ff_hot (``signoff run signoff/vigil.toml``, extracted core); track_us met.
   * - R6
     - medium
     - Trimming and judging at the same fast ramp cancels the detector's lag, so a die trimmed to
       2.000 V releases about 25 mV lower at 1 V/s.
     - Trim and threshold are both taken at 1 V/s from a settled point below the window.
     - ``threshold`` (vth_rise). Met at the nominal corners (1.965 to 2.042 V); the mismatch samples are open, see ``signoff/pending``.
   * - R7
     - medium
     - A model that trims its own predicted trip agrees with the transistors within half a step
       however wrong it is.
     - The model is evaluated at the code that the transistor bench's own trim chose.
     - ``model`` (model_agreement), and the planted fault ``tests/faults/trim_weight.patch``.
       Met: 1.56 mV at tt, and 5.64 and 7.97 mV at ss_cold and ff_hot for the record; the fault
       moves it to 34.3 mV and is caught (``signoff run signoff/vigil.toml`` in the ``.ci/run`` of
       commit bc53fdc, extracted core).
   * - R8
     - medium
     - The threshold's temperature drift had no mechanism, and the budget line needed under
       0.58 mV/K, not 0.6.
     - A pre-trim coefficient of at most 0.5 mV/K at every corner is a target of the first sweep.
     - ``python3 -m vigil.study`` and ``threshold`` at 0, 27 and 70 C. Open. The pull-up resistor brought the post-trim drift to 35, 77 and 24 mV at tt, ss_cold and ff_hot, and the coefficient at the slow die's code is still about -1.1 mV/K; the drift stretch row is missed.
   * - R9
     - medium
     - About 200 runs of up to 2 CPU minutes would take 50 minutes on 8 cores.
     - About 150 runs averaging 45 s or less, the longest under 2 minutes.
     - Every command bench prints ``ngspice_cpu_s``, and ``.ci/run`` prints its wall time.
       The ``.ci/run`` of commit c47b61f on a clean clone took 577 s of wall time on 8 cores (its last line prints the figure), and that of commit 8d97a33, with the same circuits, 417 s. Each made 228 ngspice runs (32 of them for the step table), and the longest took 44 s (the restart ramps of the stress bench). With the model bench, the two circuit faults and the drawn hysteresis pair, the ``.ci/run`` of commit bc53fdc took 835 s and about 300 ngspice runs (262 in the command benches, counting the model's block sweeps and the faults, 32 for the step table and 9 for the drawn blocks' own rows).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by, and status
   * - 1
     - After a fast drop from the good state to 0.9 V the coupling capacitor drags RST below VSS,
       and a pull-up sized for 1.8 V cannot lift it within milliseconds.
     - The keeper holds RST at VSS through the drop, and the output pull-up is a 120/0.5 PMOS
       behind 0.57 MOhm, sized at 0.9 V and slew-limited above.
     - Project row t_assert_deep (``stress``). Still open: 68.2 us at tt and 239.8 us at ss_cold.
       The pinch now releases, and the sense and output stages at 0.9 V are the limit.
   * - 2
     - After a short interruption the coupling capacitor keeps a negative charge on RST, so RST
       lags the next fast ramp.
     - The keeper's latch runs from FEED, which holds up for a few us, so the keeper holds RST at
       VSS while VBAT falls and the capacitor ends the collapse empty.
     - Project row track_restart (``stress``, 10 us, 100 us and 1 ms at 0 V). Fixed: 7.5, 6.8 and
       8.5 % at tt, ss_cold and ff_hot.
   * - 3
     - A fast rise in the good state couples 11 uA into RST against a 350 nA pull-down.
     - A 4/0.5 keeper turns on once RST has fallen below about 50 mV.
     - Project row rst_bump (``stress``). Fixed: at most 0.60 % of VBAT.
   * - 4
     - The pinch criterion and the supply-current rows allow bias current over most of the good
       region.
     - A sweep of the settled current from 2.1 V, about 0.1 V above the rising threshold, to
       3.6 V.
     - Project rows iq_good_sweep and iq_good_sweep_hot (``iq_sweep``). Fixed: 8.73 nA at tt and
       39.8 nA at ff_hot and 70 C, both at 2.1 V (extracted, clean-clone run of commit 5978fde).
       Below 2.1 V the current is not swept.

Review of the reworked pinch
----------------------------

The pinch of the pull-down was reworked after the first cut (a PMOS source on the pinch gate,
a two-diode level detector whose node couples to VBAT, and a reset clamp from SENSE). Its plan
was read once more, by hand arithmetic from the kit's parameters and with no simulation, before
the design work. The weak-inversion calculation used there matched the detector study's native
sink currents within 15 %.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - P1
     - high
     - At ss and 0 C a PMOS source of ten sink currents (35 to 41 pA) charges the pinch gate from 0
       to 0.25 V in 21 to 37 us once its junction and wiring charge (0.85 to 1.5 fC) is counted,
       and more after the fall has coupled the gate below VSS. A brown-out to 100 mV below the
       falling threshold then takes 60 to 88 us.
     - At least 0.2 nA of gate pull-up at ss and 0 C, and at most 0.4 fF from the gate to VBAT.
     - GATE is lifted by a native load with its gate on its source (1.68/4, 0.29 nA at ss and 0 C
       at any VBAT), with the mirror only for the window, and has no capacitor of its own (see Y12).
       ``dynamics`` (t_assert, after 10 us, 100 us and 3 ms holds that follow 1 V/ms descents
       from vdd, 3.3 and 3.6 V) 44.6 us at ss_cold, met (Y14). ``stress`` (t_assert_deep) open,
       see repair 4.
   * - P2
     - medium
     - The two-diode onset lies at 2.19 V at tt with a 0.42/20 drop device, where the floor still
       carries 10.5 to 13 nA at 2.1 V. Below about 2.0 V at ss and 0 C it starts under the step
       of the assertion row.
     - Size the drop device for an onset near 2.04 V at tt, above the falling threshold at every
       corner (lowest at ss and 70 C).
     - Two diodes of four 0.84/2 fingers and a 0.63/2 drop against the 1.68/4 load put the onset
       (GATE through 0.2 V on a 100 V/s fall) at 2.07 V at tt, 2.06 V at ss_cold and 2.01 V at
       ff_hot, 160 to 240 mV above the falling threshold. The drop is enabled only once TRIP is
       high, so an onset at the rising trip no longer matters. ``iq_sweep`` 8.73 nA at tt
       (iq_good_sweep), met.
   * - P3
     - medium
     - In the good state at 3.6 V, DET and TB sit near 2.8 V. After a fall to 1.8 V nothing
       removes that 70 fC, which takes 37 to 140 us at the floor's current.
     - A release path from DET into VBAT that conducts once DET is above VBAT.
     - No separate release path was built. The floor removes DET's charge once the pinch lets go,
       and the deep drop is now limited by the sense and output stages at 0.9 V. ``stress``
       (t_assert_deep), open.
   * - P4
     - low
     - With the gate at VBAT the pinch no longer starves the floor, so the rising trip moves by
       12 mV at tt, 31 mV at ss and 0 C and 20 mV at ff and 70 C, and the falling trip more.
     - Regenerate the step table, recentre the trim and check its reach.
     - Fixed. The step table was regenerated (``make steps``), and the floor and leg were resized
       together to recentre the corners. ``threshold`` 1.965 to 2.042 V over the corners and 0 to 70 C.

Repairs after the first cut
---------------------------

A rerun of the first cut on a clean clone, with its waveforms opened, found six faults. Each line
names the change and the run that now covers it. Figures marked extracted come from
``signoff run signoff/vigil.toml`` in the ``.ci/run`` of commit 8d97a33, whose circuits this commit
keeps, with the detector and trim array extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Repair
     - Failing case
     - Fix
     - Covered by, and status
   * - 1
     - A falling trip lost at ff_hot and 27 C. RST settled at -0.84 V and the supply took 2.3 mA
       back, because a res_xhigh_po chain of the driver sat in its false state with joints at
       1e9 V, and the bench measured the waveform.
     - Every command bench refuses a waveform with a node outside the rails or the supply taking
       back more charge than the macro's capacitance released. The driver's chains became MOS
       stacks and res_high_po. The hysteresis row now runs at 0, 27 and 70 C.
     - ``tests/test_waveform.py`` and every bench run. Met: the hysteresis row holds 123.8 to 232.6 mV at every corner and at 0, 27 and 70 C, with the falling trip found at each point (extracted core). One mismatch run with the old filter chain was refused as non-physical (tt, 0 C, sample 1), and the filter is one body since.
   * - 2
     - Mismatch row. Besides two samples beyond the trim's reach, four measured samples fell
       outside 1.94 to 2.06 V, mostly through 54 to 83 mV of post-trim drift.
     - The threshold budget was written first (design notes). The pull-up resistor brought the
       drift to 35, 77 and 24 mV at tt, ss_cold and ff_hot. The trim reach was not widened.
     - ``threshold`` with ten samples at each corner. Met in the ``.ci/run`` of commit bc53fdc, with the hysteresis pair drawn too: every die trims and all 60 runs lie in 1.951 to 2.048 V. In the run before, one run was refused as non-physical (ff_hot sample 10 at 0 C, the pull-up resistor's node TOP at -100 V); the design notes (Rows left open) give the model's yield at each corner.
   * - 3
     - Assertion at ss_cold took 56.6 us (72.5 us once the trim array was drawn).
     - 150 fF from TA to VBAT, a stacked sense inverter, and the pinch device fully on in the
       window.
     - ``dynamics``. Met: 39.4 us at ss_cold, 12.1 us at tt and 7.7 us at ff_hot with the detector and trim array extracted. The 35 us aim on the schematic was reached (34.6 us with the detector still schematic).
   * - 4
     - After a fall from 3.6 V to 0.9 V, LEVEL held the pinch for milliseconds (703 us at
       ss_cold).
     - LEVEL and SHIFT have their capacitors to VBAT and the drop device is enabled by TRIP, so
       the pinch releases within 8 us at ss_cold.
     - ``stress`` (t_assert_deep). Open after three attempts: 68.2 us at tt, 239.8 us at ss_cold and 19.3 us at ff_hot. The pinch now releases, and the sense and output stages at 0.9 V are the limit (design notes, Rows left open).
   * - 5
     - 14.9 nA over the good region at tt, because the pinch engaged only near 3 V.
     - A two-diode onset near 2.0 V from the same PMOS as the pull-up, enabled once the detector
       has released.
     - ``iq_sweep`` at tt (iq_good_sweep) and at ff_hot (the project row iq_good_sweep_hot).
       Met: 4.57 nA at tt and 27.0 nA at ff_hot and 70 C (extracted core).
   * - 6
     - Thin margins on vth_rise, track_us and the hysteresis of mismatch samples.
     - Margins were designed where the physics allows. The hysteresis spread between ss and 0 C
       and ff and 70 C is about 1.9 to 1, which leaves no 20 % margin on both ends of 100 to
       250 mV.
     - Margins on the extracted core: vth_rise 18 mV (30 %) at worst, t_assert 10.6 us (21 %), track_us 1.6 % of 10 % (16 %), ipeak 0.18 uA (18 %), hysteresis 23.8 mV (24 %) above 100 mV and 17.4 mV (7 %) below 250 mV. The 20 % is met on vth_rise and t_assert. Tracking at 1 V/us is set by the coupling ratio at cap low against the release charge, which counts in the peak current, and the hysteresis spread of about 1.9 to 1 between ss and 0 C and ff and 70 C leaves no 20 % on both of its limits.

Review of the trim and drift plan
---------------------------------

The threshold's yield at the process extremes called for a new trim plan. It was built on the model
bench at the three corners (commit 848f943, extracted core) and on a one-off deck of natives at zero
gate voltage, with no transistor run of a new scheme. The plan had five parts.

* A. The floor and the leg become parallel 0.42/2 native fingers (about 27 and 38), which cuts their
  mismatch and, because a narrow native spreads more over process, narrows the trip's corner spread.
* B. The pull-up resistor goes, with no resistor in its place, which removes its false state and
  its drop that grows with each corner's own current.
* C. A fixed ratio (the cells' length or the head's size) adds about +40 mV of drift over 0 to 70 C
  at every corner.
* D. The trim stays on the pull-up, on a base of eight cells.
* E. As a fallback, pull-down fingers switched by the complement of the code through five inverters.

The plan was then read by a reviewer who had no part in it, by hand arithmetic from the plan's own
outputs, the model bench's tables and the kit's native model card, with no simulation. One rule
underlies T1 and T2. A die trimmed to 2.000 V at 27 C drifts by the change of its threshold part
V0, plus 0.233 (70 K over 300 K) times 2.000 V less V0(27 C), plus the difference of the two
currents' temperature exponents. The current ratio at 27 C drops out, so any knob that acts through
a ratio and is then recentred with the cell count leaves the trimmed drift unchanged.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - T1
     - high
     - Term C has no mechanism. A cell length or head size that raises the 27 C trip by s ln r and
       is recentred with r times the cells removes the same drift it added. Without C the nominal
       drift is -48, -66 and -31 mV at tt, ss_cold and ff_hot, and the slow corner's 3 sigma die
       reaches 1.938 V at 70 C.
     - A positive drift term needs a drop that grows faster than T (the pull-up resistor's I R at
       the trip current), or a pull-down whose current grows more steeply with temperature.
     - Plan C dropped, and the pull-up resistor kept as the I R term. Drift open on
       ``signoff/pending`` (drift_stretch, drift_corners).
   * - T2
     - high
     - The plan's budget credited A with about 10 mV less trim-induced drift at ss_cold and ff_hot,
       which by the rule above cancels. Corrected, the dies at minus 3 sigma, nominal and plus
       3 sigma span 55 mV of drift (ss -75 mV to ff -20 mV), so no uniform term brings every one
       within 30 mV.
     - Remove the spread of V0 (the thresholds), not of the ratio.
     - Open, on ``signoff/pending`` with the model's yield (model_yield).
   * - T3
     - high
     - Matched at tt and 27 C, the 27 narrow fingers give 1.13 nA at ss and 0 C against 1.75 nA for
       the 2/1 floor (-35 %), and add 27 to 45 % to DET's capacitance. t_assert at ss_cold would
       reach 64 to 71 us against 50 us.
     - Plan A is not built. A narrower spread from the pull-down costs exactly the current that
       assertion needs.
     - ``dynamics`` (t_assert) at ss_cold; the built floor stays 2/1.
   * - T4
     - medium
     - At ff and 70 C the fingers carry 1.41 times the 2/1 floor's current, so the peak current on
       the 1 V/ms ramp goes from 0.82 to about 0.97 uA, and to about 1.2 uA with a floor sized for
       assertion.
     - Size any floor against t_assert at ss and 0 C and ipeak_ramp at ff and 70 C together.
     - ``dynamics`` (ipeak_ramp) at ff_hot; not built.
   * - T5
     - high
     - With base 8, the fast corner's minus 3 sigma die (1.876 V at the nominal code) reaches only
       1.984 V at code 0 and is refused by the trim. A spare code on each side needs the nominal
       placed within about 5 mV, tighter than the model's agreement at ss_cold and ff_hot.
     - Keep base 7, whose centring window is 12 to 16 mV wide on each side, with the largest step
       20.8 mV at ff and 27 C.
     - Base 7 kept. ``model`` (model_yield: dies served by the trim reach at each corner).
   * - T6
     - medium
     - The plan's fast-corner estimate had an arithmetic slip (1.912 V, not 1.924 V), and the native
       table splits the corner shift unevenly, so the spread after A would be 124 mV, not 112 mV.
     - Redo the estimates on which D or E rests.
     - Not built, so no run.
   * - T7
     - high
     - Fallback E makes T3 worse. The slow die trims to code 22, which leaves 21 of 43 floor fingers
       on, half of today's floor at ss and 0 C, while all 43 drains stay on DET. t_assert would be
       about 86 us.
     - E can serve only with a fixed floor sized for assertion and the trimmed fingers beside it.
     - Not built.
   * - T8
     - low
     - Adding leg fingers on the model's word would act on its known error (102.7 mV at ss_cold
       against 123.8 mV on the transistors) and raise the window at ff_hot.
     - Judge the window on transistors.
     - ``threshold`` (hysteresis) at every corner.
   * - T9
     - low
     - One tt step table serves every die. Between codes the model moves the trip 126.3 mV at ff_hot
       against 120.9 mV at tt, so the trim leaves the fast corner's extreme die about 5 mV low.
     - Count the table term in the excursion budget.
     - ``model`` (model_yield uses the tt table on every corner's dies).

Cases worked without a fault: the window at ss and 0 C without the resistor (about 124 mV on the
transistors), the good-state current through a wider floor (set by the pinch device whatever the
floor's width), the drop of a 0.42/0.5 switch at a finger's source (about 1 uV), and the binning of
0.42/2 natives (inside bin 13, no jump at L = 2).

Review of the second trim plan
------------------------------

A second plan kept the binary groups of bits 0 to 3 on a base of seven cells and answered the two
high findings of the first. For the drift, the pull-up resistance grows with the code: five series
segments (r, 2r, 4r, 8r, 16r, r about 22 kOhm) between VBAT and the head, each shunted by a 5 V PMOS
switch on its own trim pin. On the model's dies, a resistance of 0.26 MOhm plus 22 kOhm for each
enabled cell beyond eight brings the worst drift of the nominal and 3 sigma dies at the three corners
from 92 to 31 mV, because the slow dies, which trim to many cells, get the positive I R term they
lack. For the reach, bit 4 switches a second diode-and-pull pair of 2.25 times the width into every
cell, so that the enabled strength runs from 7 to 22 and from 22.75 to 71.5 cells (a ratio of 10.2,
about 370 mV). The reviewer worked the cases from the plan's model data and the kit's model card,
with the production routine's own rules at the codes the hardware can set, and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - U1
     - high
     - The fast corner's minus 3 sigma die needs 5.6 cells, but code 0 holds 7. It trips at 1.961 V
       there and is refused, and so is every ff_hot die below -1.68 sigma (4.7 %).
     - Code 0 at 4.9 cells or fewer, with weaker unit cells. The boost must then reach about 3.8,
       where a boundary step of 25 mV allows 3.72.
     - Not built. ``model`` (model_yield, dies served at each corner).
   * - U2
     - high
     - The switched chain cannot follow the linear fit above code 16, where bits 0 to 3 add 22 kOhm
       per 3.25 cells. The served dies then drift up to 46 mV. Sizing bit 4's segment for the
       average jump makes the tt table rise from code 15 to 16, which the trim routine refuses.
     - Fit the chain at the 32 codes under a monotonic table (about 27 mV worst drift), then
       recheck the peak current at the lower code-0 resistance.
     - Not built.
   * - U3
     - high
     - The 0.945 um boost pair falls in another model bin than the 0.42 um pair. Its corner shift is
       scaled by 1.381 against 1.577, so the boost is 3.59 at ss and 2.95 at ff. At ff code 16 trips
       15 mV above code 15, the slow dies land 8 to 12 mV low, and the binned kt1 adds -10 to
       -12 mV of drift above code 16.
     - Build any boost from copies of the same 0.42/0.57 pair.
     - Not built.
   * - U4
     - medium
     - The I R was added after the fact. The sense PMOS has its body on VBAT, so the drop raises its
       threshold, and the hot I R of the slow 3 sigma die is 15 to 25 mV smaller than superposed.
     - Put the resistance into the model bench's head and detector sweeps.
     - Not built.
   * - U5
     - medium
     - The window grows with the code at 70 C (+24 mV for the slow 3 sigma die at code 23, +15 mV
       for the fast one, to about 248 mV before mismatch).
     - Budget the window at the highest code that each corner uses, at 70 C.
     - Not built.
   * - U6
     - medium
     - A triode PMOS resistor reads 0.909 to 1.142 of its 27 C value over 0 to 70 C and goes as
       1 / (VBAT - \|Vtp\|), which moves the fit. res_high_po changes it by only 1.8 mV.
     - Prefer res_high_po, or refit from a one-device sweep.
     - The fixed pull-up resistor (design notes, Temperature drift).
   * - U7
     - medium
     - Minimum bypass switches have 22 to 33 kOhm, about r, so code 0 carries 0.11 to 0.17 MOhm
       more than the fit.
     - Switches of about a tenth of their segment.
     - Not built.
   * - U8
     - medium
     - The excursion at the codes reaches 40.6 mV before slope mismatch and before the mismatch of
       the cells switched away from the measured code (up to 15 mV sigma for the fast nominal die).
     - Judge the scheme by the model's yield with a draw for every cell.
     - ``model`` (model_yield).
   * - U9
     - medium
     - Bit 4 as a multiplier is not the binary-weighted finger array of the specification.
     - None within the plan. The array stays binary-weighted.
     - Not built.
   * - U10
     - low
     - The largest step at ff and 70 C is 25.5 mV (17.5 mV at 27 C, where the trim acts).
     - State steps at 27 C.
     - Not built.
   * - U11
     - medium
     - The fit rests on a trip current that is largely the sense inverter's crowbar, which the
       deep-drop repair changes, and the boost widens TA's n-well against its 150 fF.
     - Fit any code-dependent resistance after the sense repair.
     - Not built.

Neither plan was built. The trim array stays as it is, and the reach, the drift at each corner's code
and the model's yield stay on ``signoff/pending`` with the figures of the built circuit.

Threshold yield and brown-outs
------------------------------

A review of the built macro (clean clone of commit 848f943) found the faults below. Each line
names the change and the run that now covers it. Figures marked extracted come from
``signoff run signoff/vigil.toml`` in the ``.ci/run`` of commit 5978fde on a clean clone, with the
detector, trim array and hysteresis pair extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Fix
     - Covered by, and status
   * - Y1
     - The mismatch row was met by its draw, not by margin. The model put 99.8, 91.1 and 84.1 % of
       its dies inside 1.94 to 2.06 V over 0 to 70 C at tt, ss_cold and ff_hot, and a second draw
       of 20 dies per process extreme found one fast die beyond the reach and two at 2.062 and
       2.066 V.
     - The model bench prints the yield of 3000 dies (served by the trim, inside both windows at 0,
       27 and 70 C), held by the project row model_yield. The model's trips are the folds of the DET
       balance, so its hysteresis agrees with the transistors. ``make mismatch-wide`` draws 30 dies
       per corner on another seed.
     - ``model`` (model_yield, model_hyst_agreement) and ``make mismatch-wide`` (design notes).
       Open: 99.60, 97.90 and 88.23 % at tt, ss_cold and ff_hot; every die trims and at most 0.03 %
       leave the threshold window, so the losses are the hysteresis window. Hysteresis agreement
       0.30, 4.62 and 1.87 mV (extracted).
   * - Y2
     - Five bits on a base at 21 mV reach about 245 mV against 194 mV of corner spread and
       3 sigma of mismatch, so fast dies fall beyond the reach.
     - Trim cells of three 0.42/0.84 fingers per device. The corner spread at 27 C fell from 192 to
       65 mV and the cells' mismatch by half. Two reviewed plans for a wider trim were not built
       (the two reviews above).
     - ``threshold`` (vth_rise_mismatch): 60 runs in 1.961 to 2.042 V, every die trimmed at codes 4
       to 15 (extracted). The model's trim serves all 3000 dies at every corner. The largest step is
       21.2 mV against the 20 mV design target (pending).
   * - Y3
     - The trip's slope moves with the code, so the slow die trimmed to code 23 drifted 77 mV over
       0 to 70 C.
     - The slow die now trims to code 13, but the larger cells' lower current density made the
       slope more negative at every code.
     - ``drift``. Open: 56.2, 71.4 and 27.2 mV at tt, ss_cold and ff_hot against the 30 mV target
       (drift_corners on the pending list). The design notes give the analysis that bounds it.
   * - Y4
     - After a 1 V/us fall from 3.6 V to 0.9 V at ss_cold DET was stranded 0.8 V above VBAT and
       RST asserted after 240 us.
     - FALL, coupled to VBAT, goes below VSS on a fast fall and a native empties DET and TB into
       it. The output stage sinks the filter's current at 0.9 V (2/0.5 NMOS and a native beside
       it), and a native follower lifts RST as soon as HYS rises.
     - ``stress`` (t_assert_deep). Met: 19.5, 35.0 and 12.0 us (extracted).
   * - Y5
     - A dip to 0.9 V held 100 us at ss and 0 C never asserted, and on the return RST rose to 66 %
       of VBAT, a runt.
     - The repairs of Y4, and the stress bench's dips of 5, 20 and 60 us with the runt measurement
       ``vigil.measure.runts`` (pytest cases for a clean pulse, no pulse, a runt and a missing
       waveform).
     - ``stress`` (dip_assert, runts). Met: dip_assert 19.5, 35.2 and 12.0 us, no runt at any
       corner (extracted).
   * - Y6
     - Fast falls emptied DET, so sags inside the window reset the die.
     - A 7.5 um kick capacitor leaves DET near its good-state level, and LEVEL's sink on FALL releases the pinch.
     - ``sags`` (false_resets) 0 at every corner, was 12.
   * - Y7
     - The 35 um res_xhigh_po above the head reached its false state on one draw (TOP at -100 V).
     - A 0.42/1.75 PMOS with its gate on VSS under the head, whose model has no false branch.
     - ``threshold`` and ``drift`` at every corner. The drift it sets stays as it was (33.3, 76.8
       and 23.9 mV with the minimum cells), and no run of the sign-off was refused (extracted).
   * - Y8
     - ff with res and cap high at 70 C gave 2.0618 V and 253.2 mV, and mismatch samples reached
       95.2 and 253.5 mV of hysteresis.
     - The MOS resistor's drop at the hot, fast end is smaller. The yield row judges the window on
       every model die.
     - ``make crossings`` (design notes, Crossings) and model_yield (Y1).
   * - Y9
     - CI took 1332 s on a shared machine against the 835 s on record and the 30-minute aim.
     - Each bench prints its ngspice runs and CPU time, and ``.ci/run`` prints its wall time.
     - Met. The ``.ci/run`` of commit 5978fde on a clean clone printed 1447 s of wall time on
       8 cores with nothing else running (957 s in the specification's benches, 330 s in the
       faults), against the 1800 s aim; the run of commit e45ba96 had printed 1920 s.
   * - Y10
     - Good-state current of 2.59 nA against the 2 nA stretch row.
     - No change to the pinch for it. The natives added for the brown-outs leak a few tenths of a
       nA, and the load widened for Y12 draws 0.9 nA more.
     - ``iq``. Stretch row missed: 4.08 nA at tt (extracted).
   * - Y11
     - A 1 V/us power-up to 1.95 V released RST at ss_cold.
     - The leg's gate rises with VBAT through a capacitor, and the leg takes DET's coupled charge.
     - ``plateau``: 6.7 to 8.4 %, was 100 % (extracted).
   * - Y12
     - After a 1 V/ms descent and a 10 us hold, the step asserted RST in 123 us at ss_cold.
     - GATE drawn short and lowest, a 1.68/4 load, a 0.63/2 drop, no GATE capacitor.
     - ``dynamics``: 43.8 us from 2.2 V with Y14 (extracted).
   * - Y13
     - Leakage claimed from 2.0 V; the plot read each level's last sample, 1.3 uA on the next
       edge.
     - Statements follow the sweep from 2.1 V; the plot averages each level's last 2 ms.
     - Figure tests: last-sample spike.
   * - Y14
     - After a 1 V/ms descent from 3.6 V the step asserted RST in 76.3 us at ss_cold.
     - Four fingers per level-chain device at equal density, so LEVEL follows the fall.
     - ``dynamics`` from 2.2, 3.3 and 3.6 V: 44.6 us (extracted).
   * - Y15
     - Datasheet: keeper unlatched for 2 ms; 0.8 V sags lift RST to 20 %.
     - The sentence takes keeper_rearm's figures: 3.5 ms, 0.3 V sags at 1 or 0.1 V/us, 11 to 26 %.
     - keeper_rearm (pending), one-off sags; no bench.
   * - Y16
     - A 1 us step 10 us after a 10 V/ms to 1 V/us descent asserts RST in 119.5 us at ss_cold.
     - Larger TA and kick capacitors met it but broke the plateau at ff_hot; not kept.
     - ``dynamics`` at every rate; t_assert pending.
