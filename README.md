# VIGIL

VIGIL is a power-on reset and undervoltage lockout hard macro on SKY130 for the battery domain of
our low-power microcontrollers. It holds RST high while VBAT is too low, releases it once VBAT
passes a rising threshold trimmed to 2.00 V on the production tester, and asserts it again when
VBAT falls below the falling threshold. It has no reference, divider or bias branch: DET is set by
a PMOS pull-up chain that turns on near two PMOS thresholds against a native pull-down that is
pinched off above the window. At 3.3 V and typical the whole macro draws 1.45 nA; between the
rising threshold and about 3 V the pull-down is not yet pinched off and carries up to 15 nA, which
stands on the pending list.

Everything is in 5 V (g5v0d10v5) or native (nfet_05v0_nvt) devices, with res_xhigh_po resistors
and cap_mim_m3_1 capacitors. There is no clock and no logic; the five trim pins drive finger
switches directly.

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

Figures on the schematic with estimated wire loads, from `signoff sim signoff/vigil.toml BENCH`
at all three corners (tt at 3.3 V and 27 C, ss_cold at 2.2 V and 0 C, ff_hot at 3.6 V and 70 C)
on this commit's circuits, with each trimmed bench running its own 27 C trim first. Every row
still open stands in `signoff/pending` with its measured value; the full sign-off report of a run
is `build/signoff/vigil/report.json`.

| Row | Specification | tt | Worst of tt, ss_cold, ff_hot | Status |
|---|---|---|---|---|
| function_typ, function: RST edges over 0 V, vdd, 1.0 V, vdd at 1 V/ms | exactly 3 | 3 | 3 at every corner | met |
| iq_3v3_typ: supply current at 3.3 V, 27 C | at most 10 nA | 1.45 nA | (typical only) | met, stretch 2 nA met |
| iq_3v6_hot: supply current at 3.6 V, 70 C | at most 60 nA | 6.3 nA | 14.6 nA (ff_hot) | met |
| ipeak_ramp: peak current, 1 V/ms up and down | at most 1 uA | 0.39 uA | 0.94 uA (ff_hot) | met |
| vth_rise: rising threshold after trim, 0, 27, 70 C | 1.94 to 2.06 V | 1.951 to 2.026 V | 1.947 to 2.031 V | met |
| vth_rise_mismatch: 10 samples at 0 and 70 C | 1.94 to 2.06 V | 1.932 to 2.057 V | one ff_hot sample is beyond the trim's reach | open |
| hysteresis | 100 to 250 mV | 167 mV | 219 mV (ff_hot) | met |
| t_assert: assertion after the 1 us step | at most 50 us | 12.1 us | 56.6 us (ss_cold) | open |
| track_us: RST error, 1 V/us | at most 10 % | 7.8 % | 8.7 % (ff_hot) | met |
| track_ms: RST error, 1 V/ms | at most 10 % | 0.08 % | 0.11 % (ss_cold) | met |
| model_agreement | at most 15 mV | | | model not built |
| drift_stretch: post-trim drift, 0 to 70 C | at most 20 mV | 75 mV | 83 mV (ss_cold) | stretch, missed |
| t_assert_deep (project): assertion after 3.6 V to 0.9 V at 1 V/us | at most 50 us | 93.5 us | 703 us (ss_cold) | open |
| track_restart (project): tracking after 10 us to 1 ms at 0 V | at most 10 % | 8.1 % | 9.0 % (ff_hot) | met |
| rst_bump (project): RST after 1.9 V to 3.6 V at 1 V/us | at most 10 % | 0.60 % | 0.60 % (ss_cold) | met |
| iq_good_sweep (project): settled current from 2.1 V to 3.6 V | at most 10 nA | 14.9 nA | (typical only) | open |

The design, the detector study and the failures met on the way are in `doc/design_notes.rst`,
and the plan review with the run that covers each finding in `doc/design_review.rst`.

## Running it

The project needs the sign-off command `signoff` (on this machine's PATH), ngspice 45, the
sky130A kit under `$PDK_ROOT` and Python 3 with the packages in `requirements.txt`. `signoff`
judges every figure against the specification's table in `signoff/vigil.limits.toml`; only
**SIGNOFF PASS** on its last line is signed off. SIGNOFF OPEN means every failure stands on the
pending list.

```
python3 -m pip install -r requirements.txt
make test
```

The first command sets up the Python packages. The second runs pytest, regenerates the trim step
table into `build/` and runs `signoff run` on each configuration in `signoff/`. `make` alone runs
the main benches at the typical corner and prints their figures; `make steps` rewrites the
committed step table `vigil/steps.csv`, `make study` reruns the detector study and its plot, and
`make tables` writes the gm/ID and delay tables into `build/tables/`.

| Path | Contents |
|---|---|
| `ip/` | one subcircuit per block, and the top level `vigil.spice` |
| `benches/` | testbench decks and command benches |
| `vigil/` | production trim routine, measurements, sizing tables, detector study, step table |
| `signoff/` | sign-off configuration, the specification's table, the pending list |
| `tests/` | pytest, with inputs in `tests/cases/` |
| `doc/` | design notes, design review, plots |
