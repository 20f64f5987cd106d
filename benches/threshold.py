"""Rising and falling threshold after the production trim, at 1 V/s from a settled point."""

from die import Die

die = Die()
code = die.trimmed_code()
rising, falling = die.thresholds("measure", code=code)
print(f"vrise = {rising:.5f}")
if falling is not None:
    print(f"vfall = {falling:.5f}")
    print(f"hyst = {1000 * (rising - falling):.2f}")
else:
    print("note: RST did not assert on the falling ramp, so vfall and hyst are not given")
die.report_time()
