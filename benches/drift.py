"""Post-trim rising threshold at 0, 27 and 70 C on one die."""

from die import Die

die = Die()
code = die.trimmed_code()
trips = {}
for temp in (0, 27, 70):
    trips[temp], _ = die.thresholds(f"t{temp}", temp=temp, code=code)
    print(f"vrise_{temp}c = {trips[temp]:.5f}")
print(f"drift = {1000 * (max(trips.values()) - min(trips.values())):.2f}")
die.report_time()
