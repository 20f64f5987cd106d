"""RST edges over a 0 V, vdd, 1.0 V, vdd supply cycle at 1 V/ms, after the production trim."""

from die import Die
from vigil import measure

die = Die()
code = die.trimmed_code()

rate = 1e3
vdd = die.vdd
points = [(0, 0)]
for level in (vdd, 1.0, vdd):
    last_time, last_level = points[-1]
    points.append((last_time + abs(level - last_level) / rate, level))
    points.append((points[-1][0] + 2e-3, level))
stimulus = "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"

wave = die.run("cycle", stimulus, f"tran 1u {points[-1][0]:.6g} 0 10u", code=code)
print(f"edges = {measure.rst_edges(wave['time'], wave['vbat'], wave['rst'])}")
die.report_time()
