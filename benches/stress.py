"""Supply events outside the specification's ramps: a deep fast drop, short interruptions, and a fast
rise after release. Nominal trim code, with this die's own static thresholds."""

import numpy as np

from die import Die, add_sags, pwl
from vigil import measure


def dips(vdd, levels, holds, settle, recovery):
    """PWL stimulus of dips from vdd with 1 V/us edges after a 1 V/ms power-up and a settle, with
    each dip's window (its start to the end of its recovery) and bottom time."""
    points = [(0, 0), (vdd * 1e-3, vdd), (vdd * 1e-3 + settle, vdd)]
    windows, bottoms = add_sags(points, levels, holds, recovery)
    return pwl(points), points[-1][0], windows, bottoms


die = Die()
rising, falling = die.thresholds("static")
print(f"vrise_static = {rising:.5f}")
if falling is None:
    raise SystemExit("RST did not assert on the 1 V/s falling ramp, so the falling threshold is unknown")
print(f"vfall_static = {falling:.5f}")

# Deep drop from 3.6 V to 0.9 V at 1 V/us, RST released
up = 3.6e-3
drop = up + 3e-3
bottom = drop + 2.7e-6
stop = bottom + 1e-3
wave = die.run("deep_drop", f"pwl(0 0 {up:.6g} 3.6 {drop:.6g} 3.6 {bottom:.6g} 0.9 {stop:.6g} 0.9)",
               f"tran 1u {stop:.6g} 0 2u")
crossed = measure.crossings(wave["time"], wave["vbat"], falling, "fall")
try:
    delay = measure.assert_delay(wave["time"], wave["vbat"], wave["rst"], crossed[0])
except measure.MeasureError:
    # Printed as the window's length, a lower bound, so that the row fails with a figure.
    delay = stop - crossed[0]
    print(f"note: RST did not assert within {delay * 1e6:.0f} us of the crossing; t_assert_deep is a lower bound")
print(f"t_assert_deep = {delay * 1e6:.3f}")

# Dips to 0.9 V of 5, 20 and 60 us with 1 V/us edges, each with 2 ms of recovery
vdd = die.vdd
stimulus, stop, windows, bottoms = dips(vdd, (0.9, 0.9, 0.9), (5e-6, 20e-6, 60e-6), 3e-3, 2e-3)
wave = die.run("dips", stimulus, f"tran 1u {stop:.7g} 0 1u")
for hold, (begin, end) in zip((5, 20, 60), windows):
    inside = (wave["time"] >= begin) & (wave["time"] <= end) & (wave["vbat"] >= 0.9)
    peak = np.max(wave["rst"][inside] / wave["vbat"][inside]) * 100
    print(f"dip_{hold}us_rst_peak = {peak:.1f}")
print(f"runts = {measure.runts(wave['time'], wave['vbat'], wave['rst'], windows, rising)}")

# The 60 us dip must assert before VBAT returns
begin, end = windows[-1]
crossed = measure.crossings(wave["time"], wave["vbat"], falling, "fall")
crossed = crossed[(crossed >= begin) & (crossed <= end)][0]
back = bottoms[-1] + 60e-6
try:
    delay = measure.assert_delay(wave["time"], wave["vbat"], wave["rst"], crossed)
except measure.MeasureError:
    delay = None
if delay is None or crossed + delay > back:
    # Printed as the time to the return, a lower bound, so that the row fails with a figure.
    delay = max(delay or 0.0, back - crossed)
    print("note: the 60 us dip did not assert RST before VBAT returned; dip_assert is a lower bound")
print(f"dip_assert = {delay * 1e6:.3f}")

# Sags from vdd into the window with 1 V/us edges, each with 1 ms of recovery. The one below the
# falling threshold is held 60 us and must assert within 50 us, the others are held 20 us.
window = rising - falling
levels = (falling - 0.05, falling + 0.05, falling + window / 2, falling + 0.75 * window, rising + 0.05)
holds = (60e-6, 20e-6, 20e-6, 20e-6, 20e-6)
stimulus, stop, windows, _ = dips(vdd, levels, holds, 1e-3, 1e-3)
wave = die.run("sags", stimulus, f"tran 1u {stop:.7g} 0 1u")
for name, (begin, end) in zip(("below", "above", "middle", "upper", "over"), windows):
    inside = (wave["time"] >= begin) & (wave["time"] <= end)
    peak = np.max(wave["rst"][inside] / wave["vbat"][inside]) * 100
    print(f"sag_{name}_rst_peak = {peak:.1f}")
missed = 0
begin, end = windows[0]
crossed = measure.crossings(wave["time"], wave["vbat"], falling, "fall")
crossed = crossed[(crossed >= begin) & (crossed <= end)][0]
try:
    delay = measure.assert_delay(wave["time"], wave["vbat"], wave["rst"], crossed)
except measure.MeasureError:
    delay = end - crossed
if delay > 50e-6:
    print(f"note: the sag to {levels[0]:.3f} V did not assert RST within 50 us")
    missed = 1
print(f"sag_assert = {delay * 1e6:.3f}")
print(f"runts_window = {measure.runts(wave['time'], wave['vbat'], wave['rst'], windows, rising) + missed}")

# Interruptions to 0 V of 10 us, 100 us and 1 ms, each followed by a 1 V/us return
points, returns = [(0, 0), (3.3e-3, 3.3), (6.3e-3, 3.3)], []
for off in (10e-6, 100e-6, 1e-3):
    start = points[-1][0]
    points += [(start + 3.3e-6, 0), (start + 3.3e-6 + off, 0)]
    returns.append(points[-1][0])
    points += [(points[-1][0] + 3.3e-6, 3.3), (points[-1][0] + 3.3e-6 + 3e-3, 3.3)]
stimulus = "pwl(" + " ".join(f"{t:.7g} {v:.6g}" for t, v in points) + ")"
wave = die.run("restart", stimulus, f"tran 1u {points[-1][0]:.7g} 0 2u")
worst = 0.0
for off, begin in zip((10, 100, 1000), returns):
    window = (wave["time"] >= begin) & (wave["time"] <= begin + 2e-3)
    error = measure.tracking_error(wave["time"][window], wave["vbat"][window], wave["rst"][window], rising)
    print(f"track_restart_{off}us = {error:.3f}")
    worst = max(worst, error)
print(f"track_restart = {worst:.3f}")

# Slow sag to just above the falling threshold, then 1 V/us up to 3.6 V
sag = max(1.9, falling + 0.06)
up = 3.3e-3
low = up + 2e-3 + (3.3 - sag) * 1e-3
kick = low + 2e-3
stop = kick + (3.6 - sag) * 1e-6 + 200e-6
wave = die.run("rise_step", f"pwl(0 0 {up:.6g} 3.3 {up + 2e-3:.6g} 3.3 {low:.6g} {sag:.4f} {kick:.6g} {sag:.4f} "
               f"{kick + (3.6 - sag) * 1e-6:.6g} 3.6 {stop:.6g} 3.6)", f"tran 1u {stop:.6g} 0 2u")
after = wave["time"] >= kick
bump = np.max(wave["rst"][after] / wave["vbat"][after]) * 100
print(f"rst_bump = {bump:.3f}")
die.report_time()
