"""Rising and falling threshold after the production trim, at 1 V/s from a settled point."""

from die import Die

die = Die()
code = die.trimmed_code()
rising, falling = die.thresholds("measure", code=code)
print(f"vrise = {rising:.5f}")
print(f"vfall = {falling:.5f}")
print(f"hyst = {1000 * (rising - falling):.2f}")
die.report_time()
