"""Supply sags in the good state that stay above the falling threshold, after the production trim.
RST must stay low through each of them, whatever the slew."""

from die import Die, add_sags, pwl
from vigil import measure

die = Die()
code = die.trimmed_code()
rising, falling = die.thresholds("static", code=code)
print(f"vrise_static = {rising:.5f}")
if falling is None:
    raise SystemExit("RST did not assert on the 1 V/s falling ramp, so the falling threshold is unknown")
print(f"vfall_static = {falling:.5f}")

# From the top of the battery's range and from the corner's own supply
levels = {"over": rising + 0.05, "middle": (rising + falling) / 2, "low": falling + 0.03}
starts = sorted({max(3.3, die.vdd), die.vdd}, reverse=True)
total = 0
for start in starts:
    points = [(0, 0), (start * 1e-3, start), (start * 1e-3 + 1e-3, start)]
    cases, windows = [], []
    for rate in (1e6, 1e5):
        for hold in (20e-6, 300e-6):
            names = [f"{name}_{rate / 1e6:g}v_us_{hold * 1e6:.0f}us" for name in levels]
            found, _ = add_sags(points, list(levels.values()), [hold] * len(levels), 0.5e-3, rate)
            cases += names
            windows += found
    wave = die.run(f"from_{start:g}v", pwl(points), f"tran 1u {points[-1][0]:.7g} 0 1u", code=code)
    resets = [measure.false_resets(wave["time"], wave["vbat"], wave["rst"], [window]) for window in windows]
    for name, count in zip(cases, resets):
        if count:
            print(f"note: RST rose above 10 % of VBAT on the sag from {start:g} V, {name}")
    print(f"false_resets_from_{round(start * 1000)}mv = {sum(resets)}")
    total += sum(resets)
print(f"false_resets = {total}")
die.report_time()
