"""Settled supply current on a staircase from 2.1 V to vdd, each level averaged over its last 2 ms.

The staircase starts at 2.1 V, about 0.1 V above the rising threshold, where the pinch device is
mostly off; below 2.1 V, and inside the hysteresis window after a release, it still conducts.
"""

from die import Die
from vigil import measure

die = Die()
vdd = die.vdd
rise, hold = 2.1e-3, 5e-3
levels = [2.1 + k * (vdd - 2.1) / 5 for k in range(5)] + [vdd]

points = [(0, 0), (rise, levels[0]), (rise + hold, levels[0])]
for k, level in enumerate(levels[1:], 1):
    points += [(rise + k * hold + 1e-6, level), (rise + (k + 1) * hold, level)]
stimulus = "pwl(" + " ".join(f"{t:.7g} {v:.6g}" for t, v in points) + ")"
wave = die.run("staircase", stimulus, f"tran 10u {points[-1][0]:.7g} 0 100u")

# Last 2 ms of each level
currents = []
for k, level in enumerate(levels):
    end = rise + (k + 1) * hold
    current = -measure.average(wave["time"], wave["ivbat"], end - 2e-3, end) * 1e9
    print(f"vbat_{k} = {level:.4f}")
    print(f"ivbat_{k} = {current:.4f}")
    currents.append(current)
print(f"ivbat_good_max = {max(currents):.4f}")
die.report_time()
