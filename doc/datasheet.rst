VIGIL power-on reset and undervoltage lockout
=============================================

VIGIL holds RST high while VBAT is too low for the microcontroller, releases it once VBAT passes a
rising threshold trimmed to 2.00 V, and asserts it again when VBAT falls below the falling
threshold. It has no reference or divider. A PMOS pull-up chain and a native pull-down
meet on one node. Once RST is released, the pull-down's pinch device turns off as VBAT rises past
about 2.1 V. From 2.4 to 3.6 V the macro draws 3.9 to 4.1 nA at the typical corner and 27 C, leakage
and the small standing currents of the pinch gate's native load and the level chain, and at 2.1 V it
draws 8.7 nA (extracted, the supply-current plot below). Between the rising threshold and 2.1 V, and
inside the hysteresis window after a release, the pinch device still conducts and the supply current
is higher. It runs from VBAT alone and needs no clock, enable or start-up circuit.

The threshold is trimmed once, on the production tester at 27 C, through five static trim pins.
The macro is built in the kit's 5 V (g5v0d10v5) and native devices with poly resistors and MIM
capacitors.

Every figure below names where it comes from. An extracted figure is from the sign-off run, with
the detector, trim array and hysteresis pair simulated from their extracted layouts (capacitance
only) and the filter and driver from their schematics with estimated wire loads. A schematic
figure is from the schematics alone, and a model figure is from the threshold model with its
parameters from block simulations at the same corner. The sign-off run is
``signoff run signoff/vigil.toml`` in the ``.ci/run`` of commit 5978fde. Corners are tt (3.3 V,
27 C), ss_cold (slow, 2.2 V, 0 C, res and cap high) and ff_hot (fast, 3.6 V, 70 C, res and cap
low).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Pin
     - Direction
     - Function
   * - VBAT
     - supply
     - monitored battery supply and the macro's only supply, 0 to 3.6 V
   * - VSS
     - ground
     - ground and substrate
   * - TRIM[4:0]
     - input
     - trim code, static at VSS or VBAT, never left floating while VBAT is present
   * - RST
     - output
     - reset, active high, swings between VSS and VBAT, for a load of up to 1 pF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VBAT
     - 0 to 3.6 V, any ramp from 1 V/s to 1 V/us
   * - Temperature
     - 0 to 70 C
   * - RST load
     - 1 pF
   * - Trim pins
     - tied to VSS or VBAT, or driven from the VBAT domain

Electrical characteristics
--------------------------

Thresholds are taken after the production trim at 27 C, on a 1 V/s ramp from a settled point
below the window. Where a row gives three figures they are the least, the tt figure and the
greatest over the three corners (and over 0, 27 and 70 C where the conditions say so).

.. list-table::
   :header-rows: 1
   :widths: 26 26 8 8 8 6 18

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Rising threshold
     - after trim, 0, 27 and 70 C
     - 1.965
     - 2.000
     - 2.037
     - V
     - extracted
   * - Rising threshold under mismatch
     - after trim, ten dies per corner, 0 and 70 C
     - 1.961
     -
     - 2.042
     - V
     - extracted, 60 runs
   * - Hysteresis
     - after trim, 0, 27 and 70 C
     - 134.8
     - 154.6
     - 226.3
     - mV
     - extracted
   * - Post-trim drift
     - 0 to 70 C
     - 27.2
     - 56.2
     - 71.4
     - mV
     - extracted
   * - Supply current, good state
     - 3.3 V, tt, 27 C
     -
     - 4.08
     -
     - nA
     - extracted
   * - Supply current, good state
     - 3.6 V, 70 C
     - 8.93
     - 18.0
     - 36.4
     - nA
     - extracted
   * - Supply current, good state
     - largest from 2.1 to 3.6 V, tt at 27 C and ff_hot at 70 C
     -
     - 8.73
     - 39.8
     - nA
     - extracted
   * - Peak supply current
     - 1 V/ms ramp up and down through the window
     - 0.42
     - 0.58
     - 0.85
     - uA
     - extracted
   * - RST assertion delay
     - 1 us step from 100 mV above to 100 mV below the falling threshold, 10 us to 3 ms after a
       1 V/ms descent from vdd, 3.3 V or 3.6 V
     - 7.1
     - 12.0
     - 44.6
     - us
     - extracted
   * - RST assertion delay
     - the same step 10 us after a 10 V/ms to 1 V/us descent; at the slow corner and 0 C it fails
       the 50 us limit
     - 7.2
     - 13.6
     - 119.5
     - us
     - extracted
   * - RST assertion delay
     - 1 V/us fall from 3.6 V to 0.9 V, from the falling threshold
     - 12.0
     - 19.5
     - 35.0
     - us
     - extracted
   * - RST assertion delay
     - dip from vdd to 0.9 V at 1 V/us, held 60 us, from the falling threshold
     - 12.0
     - 19.5
     - 35.2
     - us
     - extracted
   * - Runt pulses on RST
     - dips to 0.9 V of 5, 20 and 60 us from vdd, 1 V/us edges
     -
     - 0
     - 0
     -
     - extracted
   * - False resets on RST
     - sags from 3.3 V (3.6 V at ff_hot) and from vdd that stay above the falling threshold,
       1 V/us and 0.1 V/us edges, held 20 and 300 us
     -
     - 0
     - 0
     -
     - extracted
   * - RST error against VBAT
     - 1 V/us power-up, 0.9 V to the rising threshold
     - 6.7
     - 7.5
     - 8.4
     - %
     - extracted
   * - RST error against VBAT
     - 1 V/ms power-up, 0.9 V to the rising threshold
     - 0.08
     - 0.08
     - 0.54
     - %
     - extracted
   * - RST error against VBAT
     - 1 V/us and 1 V/ms power-ups to 1.8 V, 1.95 V and 30 mV below the rising threshold, 0.9 V
       to the end of a 20 ms hold
     - 6.7
     - 7.5
     - 8.4
     - %
     - extracted
   * - Trim step
     - tt, 27 C, code 0 to 31
     - 3.6
     -
     - 21.2
     - mV
     - schematic, step table
   * - Trim reach from code 9
     - tt, 27 C
     - 122 down
     -
     - 127 up
     - mV
     - schematic, step table
   * - Rising threshold lag
     - 1 V/s ramp
     - 0.09
     - 0.11
     - 0.14
     - mV
     - model
   * - Rising threshold lag
     - 1 V/ms ramp
     - 88
     - 105
     - 138
     - mV
     - model
   * - Threshold noise, referred to VBAT
     - 1 Hz to the filter's bandwidth, at the trip
     - 66
     - 68
     - 109
     - uV rms
     - model, an estimate from .noise
   * - Model against transistors
     - rising threshold after trim
     - 0.78
     - 0.78
     - 5.24
     - mV
     - model and extracted

RST releases about 100 mV above the static threshold on a 1 V/ms power-up, because the driver's
last stage is current-limited to keep the release's supply current low (about 100 us from TRIP to
RST). On a 1 V/us power-up RST follows VBAT to its final level and is released afterwards. A
power-up that stops below the rising threshold holds RST high for as long as VBAT stays there,
at 1 V/us as at 1 V/ms.

A supply sag that stays above the falling threshold leaves RST low, whatever its slew. A fast sag
from the good state to 100 mV below the falling threshold asserts RST within about 20 us at tt and
10 us at ff_hot, but at the slow corner and 0 C only after 73 to 104 us, because the detector starts
from its good-state level and TA keeps the excess of the fall there (one-off 1 V/us sags from 3.3 V
and 2.2 V on the extracted detector). The first assertion delay of the table holds for a step that
comes 10 us, 100 us or 3 ms after VBAT has come down at 1 V/ms from vdd, 3.3 V or 3.6 V to 100 mV
above the falling threshold. At the slow corner and 0 C the step fails when it comes within 10 us
of a descent faster than 1 V/ms, taking 68.3 to 119.5 us (the second row, ``signoff sim
signoff/vigil.toml dynamics`` on commit 4d6b2e7), and after a 100 us hold it asserts in about
41 us. At every other corner and temperature run it asserts within 16 us at any descent rate.
Within about 3.5 ms of a release at the slow corner and 0 C the output keeper has not latched yet, and the return of a sag of 0.3 V or more, at 1 V/us or
0.1 V/us, lifts RST to 11 to 26 % of VBAT for a few tens of microseconds (one-off sags).

The three plots below are drawn by ``doc/figures.py`` (``make figures``) from the run folders of
that sign-off run: the trimmed trip against temperature at the three corners, the supply current
against VBAT from 2.1 V up, each level averaged over its last 2 ms as in the table above, and RST
against VBAT on the two power-up ramps at tt.

.. image:: trip_temperature.png

.. image:: supply_current.png

.. image:: rst_ramps.png

Threshold spread before trim
----------------------------

Before trim, at 27 C and the nominal code 9, the rising threshold is 2.035 V at ss_cold, 2.000 V at
tt and 1.971 V at ff_hot (extracted). Mismatch adds a sigma of 11.2 to 12.8 mV over the ten
dies at each corner of the sign-off's mismatch draw (extracted). The model, drawing the kit's threshold mismatch
for every device that sets the trip, gives 19.2 mV at tt, 14.2 mV at ss_cold and 17.5 mV at
ff_hot. A sigma from ten dies has a 95 % range of about 0.7 to 1.8 times its value, so the two
agree. The model's distribution of 3000 dies per corner is below, with the transistor dies marked
under it, and the trimmed trips of the same dies over 0, 27 and 70 C on the right.

.. image:: threshold_spread.png

The table and plot below are from the minimum trim cells (commit bf38fd0) and were not rerun
with the three-finger cells.

.. list-table:: Model dies, 3000 at each corner (``make model-spread``, commit bf38fd0)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Untrimmed trip at 27 C, mean and sigma, model
     - 1.9765 V, 19.3 mV
     - 2.0824 V, 18.5 mV
     - 1.8894 V, 19.1 mV
   * - Untrimmed trip at 27 C, mean and sigma, ten transistor dies
     - 1.9789 V, 12.6 mV
     - 2.0822 V, 12.6 mV
     - 1.8887 V, 12.7 mV
   * - Dies that the trim reach serves
     - 100 %
     - 98.7 %
     - 90.6 %
   * - Trimmed trip, 0 to 70 C
     - 1.949 to 2.080 V
     - 1.924 to 2.082 V
     - 1.943 to 2.099 V
   * - Dies within 1.94 to 2.06 V at 0, 27 and 70 C
     - 99.8 %
     - 91.1 %
     - 84.1 %

The model's dies agree with the transistor dies on the mean within 2.4 mV at every corner. The
trim reach of 119 mV down and 126 mV up from code 9 does not serve the fast corner's low tail,
and the slow corner's drift of up to 88 mV over temperature moves some trimmed dies below
1.94 V, so the model expects a yield loss at both extremes of process. The sign-off's own
mismatch samples (ten dies per corner) all trimmed and stayed inside the limits, from 1.951 to
2.048 V.

Trim procedure
--------------

The tester trims every die once, at 27 C:

1. Drive TRIM[4:0] to the nominal code 9 (01001).
2. Hold VBAT at 1.5 V for 5 ms, then ramp it at 1 V/s to 2.35 V.
3. Record the VBAT at which RST falls through half of VBAT. This is the measured rising trip.
4. Turn the measured trip into a code with the production trim routine, which reads the step
   table ``vigil/steps.csv``: ``python3 -m vigil.trim 2.0281``.
5. Program that code into the pins' drivers for the life of the part.

The routine predicts the trip at every code as the measured trip plus the table's offset from
code 9, and picks the code whose prediction lies nearest 2.000 V. A die beyond the table's reach
by more than half an end step is refused (exit status 2), and so is a missing or garbled
measurement. For example, a die that measures 2.0281 V at code 9 sits 27.9 mV above the table's
2.0002 V, so it needs a code whose table entry is near 1.9721 V. Code 12 (1.9751 V) is nearest,
and the routine prints 12.

The step table is ``vigil/steps.csv``, from the tt schematic at 27 C (``make steps``).

.. image:: trim_steps.png

Area
----

The detector, trim array and hysteresis pair are drawn, and their areas are the drawn ones. The
filter and driver are schematic, and their areas are estimates: the footprints of their devices
(gate, resistor body or capacitor plate with room for contacts and spacing), scaled by the ratio
that the drawn blocks show between their drawn area and the same sum (``python3 doc/area.py``).

.. list-table:: Area (``python3 doc/area.py``)
   :header-rows: 1

   * - Block
     - Area
     - From
   * - detector
     - 2994 um2 (112.42 by 26.64 um)
     - drawn
   * - trim array
     - 1239 um2 (110.53 by 11.21 um)
     - drawn
   * - hysteresis pair
     - 136 um2 (8.89 by 15.26 um)
     - drawn
   * - glitch filter
     - 5,064 um2
     - estimate, 2,619 um2 of device footprints times 1.93
   * - output driver
     - 41,636 um2
     - estimate, 21,538 um2 of device footprints times 1.93
   * - total
     - 51,069 um2
     - the drawn blocks and the estimates, without the wiring between blocks

The driver's 12.8 pF of coupling capacitance from VBAT to RST and its resistor chains take most
of the area. They hold RST within 10 % of VBAT on a 1 V/us power-up, when no transistor can yet
conduct.

The drawn core below is written by ``python3 layout/core.py --plot doc/core_layout.png``.

.. image:: core_layout.png
