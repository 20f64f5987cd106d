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
       Met at all three corners: track_us 7.1 to 8.7 %, track_ms at most 0.11 % (``signoff sim signoff/vigil.toml dynamics``); the pytest case passes.
   * - R2
     - high
     - Binary fingers on a base give a logarithmic trim. From the middle code the reach was lopsided
       (167 mV one way, 55 mV the other) and the first step was 25 mV.
     - The tester code is the log middle of the range, each side's reach covers that side of the
       spread plus two steps, and the largest step is designed to 20 mV.
     - ``make steps`` prints every step and the reach on each side at 27 C, typical.
       Open. The largest step is 19.6 mV at tt and the reach from code 9 is 117 mV down and 119 mV up, but the fast die at 27 C needs 94 mV up, so the two spare steps are missing there, and one mismatch sample at ff_hot is beyond the reach.
   * - R3
     - high
     - A pull-down sized at typical is 6 to 12 times weaker at ss and 0 C, so DET takes 90 to 310 us
       to fall against the 50 us assertion limit.
     - The pull-down is sized at ss and 0 C for the DET swing in 25 us, with DET under 20 fF.
     - ``python3 -m vigil.study`` at three corners and ``dynamics`` (t_assert). Open. t_assert is 12.1 us at tt, 56.6 us at ss_cold and 7.7 us at ff_hot; the study's pinch candidate sinks 0.89 nA at ss and 0 C.
   * - R4
     - high
     - A pull-down that only pinches off by the detector's own state cannot meet the supply current
       and the assertion time together.
     - The pull-down must pinch with VBAT by 40 times, or the best candidate is built and the missed
       rows and the bias-current rule stay open with their figures.
     - ``python3 -m vigil.study``, ``iq``, ``iq_sweep`` and ``dynamics`` (t_assert). Open. No connection pinches 40 times (the built one 14 to 23 times). iq_3v3_typ (1.45 nA) and iq_3v6_hot (14.6 nA) are met, while the pull-down still carries up to 14.9 nA between 2.1 and 2.7 V at tt and t_assert misses at ss_cold.
   * - R5
     - high
     - The 9 to 11 pF coupling capacitor recharges by about 20 pC at release, which a plain last stage
       draws as 27 to 36 uA. Sized at nominal, the coupling tracks only 88.9% at cap low.
     - Coupling sized at cap low with RST's parasitics, a current-limited release edge, and a filter
       capacitor of at most 0.25 pF.
     - ``dynamics`` (ipeak, track_us). Met: ipeak 0.39, 0.25 and 0.94 uA at tt, ss_cold and ff_hot, with the assertion edge slew-limited; track_us met.
   * - R6
     - medium
     - Trimming and judging at the same fast ramp cancels the detector's lag, so a die trimmed to
       2.000 V releases about 25 mV lower at 1 V/s.
     - Trim and threshold are both taken at 1 V/s from a settled point below the window.
     - ``threshold`` (vth_rise). Met on the schematic at the nominal corners; see ``signoff/pending`` for the mismatch samples.
   * - R7
     - medium
     - A model that trims its own predicted trip agrees with the transistors within half a step
       however wrong it is.
     - The model is evaluated at the code that the transistor bench's own trim chose.
     - The model and its bench are not built yet; the row stands on the pending list.
   * - R8
     - medium
     - The threshold's temperature drift had no mechanism, and the budget line needed under
       0.58 mV/K, not 0.6.
     - A pre-trim coefficient of at most 0.5 mV/K at every corner is a target of the first sweep.
     - ``python3 -m vigil.study`` and ``threshold`` at 0, 27 and 70 C. Open. The pre-trim coefficient reaches 0.81 mV/K; after trim the rising threshold holds 1.94 to 2.06 V at every corner and temperature, and the drift stretch row (54 to 83 mV) is missed.
   * - R9
     - medium
     - About 200 runs of up to 2 CPU minutes would take 50 minutes on 8 cores.
     - About 150 runs averaging 45 s or less, the longest under 2 minutes.
     - Every command bench prints ``ngspice_cpu_s``, and ``.ci/run`` prints its wall time.
       A threshold bench run takes 45 to 63 s of CPU for its two ngspice runs, the dynamics bench 127 to 145 s for five. A whole ``.ci/run`` on a clean clone took 802 s of wall time on 8 cores (its last line prints the figure).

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
     - Project row t_assert_deep (``stress``). Still open: 93.5 us at tt and 703 us at ss_cold,
       because the detector's own nodes keep their good-state charge.
   * - 2
     - After a short interruption the coupling capacitor keeps a negative charge on RST, so RST
       lags the next fast ramp.
     - The keeper's latch runs from FEED, which holds up for a few us, so the keeper holds RST at
       VSS while VBAT falls and the capacitor ends the collapse empty.
     - Project row track_restart (``stress``, 10 us, 100 us and 1 ms at 0 V). Fixed: 8.1, 7.3 and
       9.0 % at tt, ss_cold and ff_hot.
   * - 3
     - A fast rise in the good state couples 11 uA into RST against a 350 nA pull-down.
     - A 4/0.5 keeper turns on once RST has fallen below about 50 mV.
     - Project row rst_bump (``stress``). Fixed: at most 0.60 % of VBAT.
   * - 4
     - The pinch criterion and the supply-current rows allow bias current over most of the good
       region.
     - A sweep of the settled current from just above the rising threshold to 3.6 V.
     - Project row iq_good_sweep (``iq_sweep``). Still open: 14.9 nA at 2.7 V, tt.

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
     - PINCH_P1_STATUS
   * - P2
     - medium
     - The two-diode onset lies at 2.19 V at tt with a 0.42/20 drop device, where the floor still
       carries 10.5 to 13 nA at 2.1 V. Below about 2.0 V at ss and 0 C it starts under the step
       of the assertion row.
     - Size the drop device for an onset near 2.04 V at tt, above the falling threshold at every
       corner (lowest at ss and 70 C).
     - PINCH_P2_STATUS
   * - P3
     - medium
     - In the good state at 3.6 V, DET and TB sit near 2.8 V. After a fall to 1.8 V nothing
       removes that 70 fC, which takes 37 to 140 us at the floor's current.
     - A release path from DET into VBAT that conducts once DET is above VBAT.
     - PINCH_P3_STATUS
   * - P4
     - low
     - With the gate at VBAT the pinch no longer starves the floor, so the rising trip moves by
       12 mV at tt, 31 mV at ss and 0 C and 20 mV at ff and 70 C, and the falling trip more.
     - Regenerate the step table, recentre the trim and check its reach.
     - PINCH_P4_STATUS
