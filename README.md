# VIGIL

VIGIL is a power-on reset and undervoltage lockout hard macro on SKY130 for the battery domain of
our low-power microcontrollers. It holds RST high while VBAT is too low, releases it once VBAT
passes a rising threshold trimmed to 2.00 V on the production tester, and asserts it again when
VBAT falls below the falling threshold. It has no reference or divider. DET is set by a PMOS
pull-up chain that turns on near two PMOS thresholds against a native pull-down. Once RST is
released, the pull-down's pinch device turns off as VBAT rises past about 2.1 V. From 2.4 to 3.6 V
the macro draws 3.9 to 4.1 nA at the typical corner and 27 C, leakage and the small standing
currents of the pinch gate's native load and the level chain, and at 2.1 V it draws 8.7 nA
(``iq_sweep`` in the sign-off run below). Between the rising threshold and 2.1 V, and inside the
hysteresis window after a release, the pinch device still conducts and the supply current is
higher.

Everything is in 5 V (g5v0d10v5) or native (nfet_05v0_nvt) devices, with res_xhigh_po and
res_high_po resistors and cap_mim_m3_1 capacitors. There is no clock and no logic, so there is no
RTL bench or place-and-route flow. The five trim pins drive finger switches directly. The
detector, the trim array and the hysteresis pair are drawn (`layout/core.py`), and the filter and
driver stay schematic.

```
                    VBAT (0 to 3.6 V)
                      |
  TRIM[4:0] --> [ trim array ]==TA,TB==+
                                       |
                [ detector ] --TRIP--> [ glitch filter ] --FILT--> [ output driver ] --> RST (1 pF)
                      |  ==HA,HB==+                                       |
                [ hysteresis pair ] <----------------- HYS ---------------+
                      |
                     VSS
```

| Port | Direction | Function |
|---|---|---|
| VBAT | supply | monitored battery supply, 0 to 3.6 V, and the macro's only supply |
| VSS | ground | ground and substrate |
| TRIM[4:0] | input | trim code, static at VSS or VBAT; must be driven whenever VBAT is present |
| RST | output | reset, active high, referenced to VBAT, drives 1 pF |

## Results

Figures from `signoff run signoff/vigil.toml` in the `.ci/run` of commit 5978fde on a clean clone,
at all three corners (tt at 3.3 V and 27 C, ss_cold at 2.2 V and 0 C, ff_hot at 3.6 V and 70 C),
with each trimmed bench running its own 27 C trim first. The detector, trim array and hysteresis
pair are simulated from their extracted layouts (capacitance only), and the filter and driver from
their schematics with estimated wire loads, which the table's last column calls extracted. The
model's figures come from the threshold model with its parameters from block simulations at the
same corner, against the transistors' own trimmed threshold. Every row still open stands in
`signoff/pending` with its figure, and the whole sign-off report is
`build/signoff/vigil/report.json`. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), has the
electrical characteristics, the threshold spread before trim, the trim procedure and the area,
each figure with its source.

| Row | Limit | tt | Worst of the three corners | Status | From |
|---|---|---|---|---|---|
| function_typ, function: RST edges over 0 V, vdd, 1.0 V, vdd at 1 V/ms | exactly 3 | 3 | 3 at every corner | met | extracted |
| iq_3v3_typ: supply current at 3.3 V, 27 C | at most 10 nA | 4.08 nA | (typical only) | met, stretch 2 nA missed | extracted |
| iq_3v6_hot: supply current at 3.6 V, 70 C | at most 60 nA | 18.0 nA | 36.4 nA (ff_hot) | met | extracted |
| ipeak_ramp: peak current, 1 V/ms up and down | at most 1 uA | 0.58 uA | 0.85 uA (ff_hot) | met | extracted |
| vth_rise: rising threshold after trim, 0, 27, 70 C | 1.94 to 2.06 V | 1.975 to 2.031 V | 1.965 to 2.037 V | met | extracted |
| vth_rise_mismatch: 10 samples at 0 and 70 C | 1.94 to 2.06 V | | 60 runs in 1.961 to 2.042 V | met | extracted |
| hysteresis: after trim, 0, 27, 70 C | 100 to 250 mV | 141 to 196 mV | 135 to 226 mV | met | extracted |
| t_assert: assertion after the 1 us step, 10 us, 100 us and 3 ms after 1 V/ms descents from vdd, 3.3 V and 3.6 V | at most 50 us | 12.0 us | 44.6 us (ss_cold) | met | extracted |
| t_assert: the same step 10 us and 100 us after 10 V/ms, 0.1 V/us and 1 V/us descents (commit 4d6b2e7, signoff sim) | at most 50 us | 13.6 us | 119.5 us (ss_cold) | not met, pending | extracted |
| track_us: RST error, 1 V/us | at most 10 % | 7.5 % | 8.4 % (ff_hot) | met | extracted |
| track_ms: RST error, 1 V/ms | at most 10 % | 0.08 % | 0.54 % (ff_hot) | met | extracted |
| model_agreement: post-trim rising threshold, model against transistors | at most 15 mV | 0.78 mV | 5.24 mV (ss_cold, for the record) | met | model and extracted |
| drift_stretch: post-trim drift, 0 to 70 C | at most 20 mV | 56.2 mV | 71.4 mV (ss_cold) | stretch, missed | extracted |
| t_assert_deep (project): assertion after 3.6 V to 0.9 V at 1 V/us | at most 50 us | 19.5 us | 35.0 us (ss_cold) | met | extracted |
| dip_assert (project): dips from vdd to 0.9 V held 60 us assert before the return | at most 50 us | 19.5 us | 35.2 us (ss_cold) | met | extracted |
| runts (project): runt pulses over dips to 0.9 V of 5, 20 and 60 us | 0 | 0 | 0 at every corner | met | extracted |
| runts_window (project): runts over sags into the window, and the sag below the falling threshold asserting | 0 | 0 | 1 (ss_cold) | open | extracted |
| false_resets (project): sags from 3.3 V (3.6 V at ff_hot) and vdd that stay above the falling threshold, 1 V/us and 0.1 V/us edges, RST above 10 % of VBAT | 0 | 0 | 0 at every corner | met | extracted |
| track_restart (project): tracking after 10 us to 1 ms at 0 V | at most 10 % | 7.5 % | 8.5 % (ff_hot) | met | extracted |
| rst_bump (project): RST after a 1 V/us rise to 3.6 V | at most 10 % | 0.59 % | 0.59 % (ss_cold) | met | extracted |
| plateau (project): RST error from 0.9 V to the end of 20 ms holds at 1.8 V, 1.95 V and 30 mV below the rising threshold, after 1 V/us and 1 V/ms power-ups | at most 10 % | 7.5 % | 8.4 % (ff_hot) | met | extracted |
| iq_good_sweep (project): settled current from 2.1 V to 3.6 V | at most 10 nA | 8.73 nA | (typical only) | met | extracted |
| iq_good_sweep_hot (project): the same at ff_hot, 70 C | at most 60 nA | | 39.8 nA (ff_hot) | met | extracted |
| model_hyst_agreement (project, stretch): hysteresis, model against transistors | at most 10 mV | 0.30 mV | 4.62 mV (ss_cold) | met | model and extracted |
| model_yield (project): 3000 model dies trimmed and inside both windows at 0, 27, 70 C | at least 99.7 % | 99.60 % | 88.23 % (ff_hot) | open | model |

The drawn blocks pass Magic DRC, KLayout DRC and netgen LVS in their own configurations
(`signoff/detector.toml`, `signoff/trim_array.toml`, `signoff/hysteresis.toml`). The trim array
covers 1239 um2, the detector 2994 um2 and the hysteresis pair 136 um2. The filter and
driver are still schematic, estimated at about 46,700 um2 together (the datasheet's area table),
most of it the driver's coupling capacitors and resistors. The design, the threshold budget and
yield, the brown-out paths, the crossings and the failures met on the way are in
`doc/design_notes.rst`, and the reviews with the run that covers each finding in
`doc/design_review.rst`.

## Running it

The project needs the sign-off command `signoff` (on this machine's PATH), ngspice 45, Magic,
netgen and KLayout, the sky130A kit under `$PDK_ROOT` and Python 3 with the packages in
`requirements.txt`. `signoff` judges every figure against the specification's table in
`signoff/vigil.limits.toml`, and only **SIGNOFF PASS** on its last line is signed off. SIGNOFF
OPEN means every failure stands on the pending list.

```
python3 -m pip install -r requirements.txt
make test
```

The first command sets up the Python packages. The second runs pytest, regenerates the trim step
table and the layout into `build/` and runs `signoff run` on each configuration in `signoff/`.
`make` alone runs the main benches at the typical corner and prints their figures. `make steps`
rewrites the committed step table `vigil/steps.csv`, `make layout` draws the core into
`build/layout/`, `make crossings` runs the shortest benches at the crossings of the specification's
ranges (outside CI), `make study` reruns the detector study and its plot, and `make tables` writes
the gm/ID and delay tables into `build/tables/`. `make model-spread` runs the model bench at the
three corners and a few thousand model dies before and after trim (after a sign-off run, whose
mismatch samples it compares), `make figures` redraws the datasheet's plots from the last
sign-off run, and `python3 doc/area.py` prints the blocks' areas. `make mismatch-wide` runs the threshold
bench outside CI on 30 mismatch dies per corner at 0 and 70 C, on a seed other than the sign-off's,
and lists every die's trim code, trips and hysteresis with those refused or beyond the trim's reach.

| Path | Contents |
|---|---|
| `ip/` | one subcircuit per block, and the top level `vigil.spice` |
| `layout/` | the gdstk script of the drawn core |
| `benches/` | testbench decks and command benches |
| `vigil/` | production trim routine, threshold model, measurements, sizing tables, detector study, step table |
| `signoff/` | sign-off configurations, the specification's table, the pending list |
| `tests/` | pytest, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet, design notes, design review, plots and the scripts that draw them |
